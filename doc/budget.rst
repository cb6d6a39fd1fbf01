CI budget
=========

CI must end within 60 minutes on two cores, and we keep it under 54. The benches' cost is counted in simulated clock cycles of 33.3 ns. At the settings below, with the parallel fingers merged, a cycle of the extracted ``rrg_core`` costs 0.15 to 0.21 core-seconds in the sweep bench and 0.17 to 0.19 in the step bench on two cores of this machine, whose speed varied by about 40% between the clean clones below. Every issue that adds a bench updates both tables here from a clean clone on two cores.

Simulator settings
------------------

The sweep and step benches run ``tran`` with a maximum step of 1 ns, no forced time step, and ``.option reltol=2e-4``. These are the cheapest settings at which halving the maximum step moved no step's duty by more than 0.002 and no supply figure by more than 1 uA, at tt, ss and ff. They were chosen by

``python3 tools/convergence.py NETLIST 2n:1e-3 2n:2e-4 1n:1e-3 1n:2e-4 0.5n:1e-4 --workers 6 --edge``

and ``python3 tools/convergence.py NETLIST 1.5n:2e-4 1n:3e-4 1n:5e-4 --workers 3``, where NETLIST is the tt netlist that ``signoff sim signoff/controller.toml sweep --corner tt --samples 0`` extracted from commit 4b58ba9 (the core before the mend of the charging path), with the convergence tool of this change in the working tree. Each row compares the short staircase at the setting with the same run at half the maximum step. The cost is one thread on a machine that ran six such runs at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Max step
     - reltol
     - Cycles
     - Core-s a cycle
     - Duty moved
     - Supply moved (uA)
     - Verdict
   * - tt
     - 2 ns
     - 1e-3
     - 85
     - 0.134
     - 0.0300
     - 3.2
     - moves
   * - tt
     - 2 ns
     - 2e-4
     - 85
     - 0.181
     - 0.0133
     - 1.0
     - moves
   * - tt
     - 1.5 ns
     - 2e-4
     - 85
     - 0.198
     - 0.0032
     - 0.4
     - moves
   * - tt
     - 1 ns
     - 1e-3
     - 85
     - 0.142
     - 0.0138
     - 2.4
     - moves
   * - tt
     - 1 ns
     - 5e-4
     - 85
     - 0.181
     - 0.0053
     - 1.6
     - moves
   * - tt
     - 1 ns
     - 3e-4
     - 85
     - 0.196
     - 0.0021
     - 0.9
     - moves
   * - tt
     - **1 ns**
     - **2e-4**
     - 85
     - 0.208
     - 0.0008
     - 0.2
     - holds
   * - tt
     - 0.5 ns
     - 1e-4
     - 85
     - 0.304
     - 0.0007
     - 0.1
     - holds
   * - ss
     - 2 ns
     - 2e-4
     - 90
     - 0.172
     - 0.0023
     - 1.0
     - moves
   * - ss
     - 1.5 ns
     - 2e-4
     - 90
     - 0.170
     - 0.0015
     - 0.3
     - holds
   * - ss
     - 1 ns
     - 3e-4
     - 90
     - 0.148
     - 0.0016
     - 0.3
     - holds
   * - ss
     - **1 ns**
     - **2e-4**
     - 90
     - 0.180
     - 0.0008
     - 0.2
     - holds
   * - ff
     - 1.5 ns
     - 2e-4
     - 85
     - 0.236
     - 0.0032
     - 0.5
     - moves
   * - ff
     - 1 ns
     - 3e-4
     - 85
     - 0.241
     - 0.0037
     - 0.7
     - moves
   * - ff
     - **1 ns**
     - **2e-4**
     - 85
     - 0.228
     - 0.0016
     - 0.4
     - holds
   * - ff
     - 0.5 ns
     - 1e-4
     - 85
     - 0.291
     - 0.0012
     - 0.1
     - holds

The chosen setting was checked again on the core that sets TH during the reset and has eight plates of C_R, with ``python3 tools/convergence.py NETLIST 1n:2e-4 --workers 4``, where NETLIST is the tt netlist that ``signoff run signoff/controller.toml`` extracted from the tree of commit 50bc098 (``build/signoff/controller/spec/sweep/tt/cells.spice``), with the sweep deck as it stood before its stop moved a quarter period past the last cycle. It still holds at all three corners: the duty moved by 0.0007 at tt, 0.0011 at ss and 0.0008 at ff, and the supply by 0.3 uA, 0.2 uA and 0.2 uA, at 0.31 to 0.40 core-seconds a cycle on a machine that ran eight or more processes on eight cores.

The same command with ``--edge`` also held a noiseless edge at the step of the highest duty up to 0.85 for 100 cycles after 30 of warm-up. On that core no setting held it under 1 ps at all three corners: at 1 ns and 2e-4 the rms was 1.8 ps at tt, 9.0 ps at ss and 30.9 ps at ff, and 0.5 ns with 1e-4 gave 1.2 ps, 6.7 ps and 0.6 ps. The core of 4b58ba9 carried the charging path's memory (finding T1 of the review), which moves the edge from cycle to cycle by itself, so these figures do not separate the simulator's noise from the circuit's. The edge criterion has to be run again on the mended core before the jitter bench takes its settings.

Merged fingers
--------------

Most of a cycle's cost was the evaluation of the transistors, and most transistors are fingers of one device: the extracted core of b219def holds 320 of them, among them two MOS filters of 30 fingers each, with 1635 equations. From commit 16a5d30 both benches simulate a copy of the netlist in which ``louver/netlist.py`` has merged the transistors of one subcircuit that share all four nodes, the model and every parameter into one instance with ``m`` and ``mult`` set to their number, and left out the eleven whose four nodes are one net. That leaves 93 instances. The check transient of the step bench at tt took 15.5 core-seconds before and 4.8 after, and no cycle's duty moved by more than 0.0003. The kit's models scale mismatch by 1/sqrt(mult), so a merged group draws as its fingers do together; ``tests/test_netlist.py`` holds 60 copies of a 16-finger array to that, merged and apart. ngspice's KLU solver saved a further 6% to 10% on the unmerged netlist and was left out.

The chosen setting was checked once more on the merged netlist, with ``python3 tools/convergence.py NETLIST 2n:2e-4 1.5n:2e-4 1n:3e-4 1n:2e-4 --workers 5``, where NETLIST is the netlist that ``signoff sim signoff/controller.toml step`` extracted from the core of b219def, with the tree of 16a5d30. 1 ns with 2e-4 still holds at all three corners: the duty moved by 0.0006 at tt, 0.0011 at ss and 0.0008 at ff, and the supply by 0.1 uA, 0.2 uA and 0.2 uA, at 0.11 to 0.14 core-seconds a cycle on a machine running five such runs. 1.5 ns with 2e-4 and 1 ns with 3e-4 also hold, at 5% to 10% less cost, and were not taken.

The noiseless edge was held again on this core, which no longer carries the charging path's memory, with ``--edge`` and the settings 1n:2e-4, 0.5n:1e-4 and 0.25n:5e-5. No setting holds it under 1 ps at all three corners: the rms was 3.5 ps, 2.7 ps and 2.6 ps at tt, ss and ff at 1 ns and 2e-4, 1.7 ps, 1.9 ps and 3.1 ps at 0.5 ns and 1e-4, and 1.10 ps, 1.04 ps and 1.07 ps at 0.25 ns and 5e-5. The jitter bench must therefore choose its own settings, or a criterion for the edge that the 30 ps row allows, when it is built.

The target of 0.17 core-seconds a cycle was met in CI on two cores at 6d0e003: 0.121 core-seconds a cycle in the sweep bench (0.098 to 0.187 over its runs) and 0.137 in the step bench (0.111 to 0.201), against 0.68 with the forced 50 ps step. In the clean clone of 77f5fda, with the machine's other cores busy for part of the run, it was not met (0.239 and 0.232). In the clean clone of 0d565d7, with the other cores idle, it was met: 0.148 in the sweep bench and 0.166 in the step bench. In the one of 8b35992 below, also with the other cores idle, it is not: 0.209 in the sweep bench (0.145 to 0.302) and 0.187 in the step bench (0.128 to 0.266).

Benches
-------

The cost a cycle is each bench's own ``cost:`` lines in the signoff run of the clean clone of 8b35992 below, on two cores. The step bench's chain costs more a cycle than the sweep, because every step of VEA is an edge of 0.2 ns that the simulator must follow.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles a run
     - Runs in CI
     - Cycles in CI
     - Core-s a cycle
   * - ``sweep``
     - 55 coarse, and 30 to 65 fine
     - 35 (3 corners, 2 crossing rows, 30 samples), 3 on the schematics and 6 under the faults
     - 3110 in the spec stage
     - 0.209
   * - ``step``
     - 42 in the check, 72 or 96 in the knee's search (at most 144), 56 or 112 in the search for the level of 0.9895 and 228 in the chain
     - 33 (3 corners, 30 samples) and 3 on the schematics
     - 13,942 in the spec stage
     - 0.187

Stages of .ci/run
-----------------

Measured on a clean clone of 8b35992 beside ``../shared`` with ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, which took 57.1 minutes (3424 s) and ended ``SIGNOFF OPEN`` with exit status 0, while the machine's other six cores were idle. That is over the 54 minutes that we keep, and under the 60 of CI. The wall minutes come from the time stamps of the run's files and pytest's own count; the signoff checks are the seconds that signoff reports for each, and it runs some of them side by side, so they add up to more than its 41.9 wall minutes. The machine ran slower than in the two clean clones an hour and two hours earlier, also with idle cores: the same tests took 10.7 minutes here, 8.3 in the clone of e065f0a (59.2 minutes in all, with 3207 more step cycles) and 6.8 in the clone of 0d565d7 (51.5 minutes, with those cycles). CI of 85283db on its own machine took 1407 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - Minutes
   * - pip, and ``make -j2`` of every cell
     - 1.7
   * - ``make test`` (pytest, one worker on each of the two cores)
     - 10.7
   * - ``make ringcheck`` and ``make prelayout`` (sweep and step on the schematics at tt, ss and ff)
     - 2.8
   * - signoff: DRC
     - 2.6
   * - signoff: extraction
     - 3.4
   * - signoff: LVS
     - 3.4
   * - signoff: spec (sweep 35 runs, step 33 runs)
     - 35.1
   * - signoff: faults (two sweeps at three corners, and the ring rule)
     - 6.8

The clean clone of b219def, before the fingers were merged, took 52.0 minutes with the same command, 36.0 of them in the spec stage; the one of ffc02f9 took 45.2. The clean clone of 179dac7, which adds ``rrg_delay``, ``rrg_deadtime`` and ``delay_rise_s2`` and the core's READY timer, took 28.6 minutes with the same command (pytest 346 s, DRC 119 s, extraction and LVS 153 s each, spec 929 s, faults 290 s), while other runs used the machine's other cores. At 8b35992 the run is 3.1 minutes over the 54 on this machine at its slower speed: the spec stage's benches, 13,942 step cycles and 3110 sweep cycles, must cost less before the modulator and the jitter, noise and power_on benches are added.
