* A deck that prints no figure
{lib}
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
