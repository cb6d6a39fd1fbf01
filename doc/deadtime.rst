Dead-time controller
====================

``rrg_deadtime`` turns the core's PWM into the two switch commands, SW_T for the high-side switch and SW_B for the low-side one. Each command comes from a NOR3 gate and two inverters, the second of which drives the 100 fF of the bench's ``cload``. A gate may turn its command on only when three inputs are low: PWM (or its inverse) gated with EN and READY, the other gate's output, and that output again through ``rrg_delay``. The delay passes the other gate's rise at once and delays its fall, so each command rises about 2 ns after the other has fallen at tt. A pulse of one command shorter than the delay still holds the other off for the whole delay, which is what finding O3 of the plan's review asks for near a duty of 0.85, where PWM is low for only 2 ns to 6 ns.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices (W/L in um, lvt)
     - Function
   * - ``PWMINV``
     - nfet 0.84/0.15, pfet 1.68/0.35
     - PWMB, the inverse of PWM
   * - ``GT``, ``GB``
     - NAND3, nfets 1.26/0.15 in series, pfets 0.84/0.35
     - PWMBH = NAND(PWM, EN, READY) for the SW_T gate, PWMH = NAND(PWMB, EN, READY) for the SW_B gate
   * - ``NT``, ``PT``, ``NB``, ``PB``
     - NOR3, nfets 0.84/0.15, pfets 3.0/0.35 in series
     - TRAW = NOR(PWMBH, BRAW, DB) and BRAW = NOR(PWMH, TRAW, DT)
   * - ``DELAYT``, ``DELAYB``
     - ``rrg_delay``: two stages of 0.42/0.65 slow devices and 1.0/0.15 and 2.0/0.35 fast devices, with no capacitor of its own
     - DT and DB, TRAW and BRAW with their falls delayed
   * - ``BUFT1``, ``BUFB1``
     - nfet 1.0/0.15, pfet 2.0/0.35
     - first buffer stage
   * - ``BUFT2``, ``BUFB2``
     - nfet 3.0/0.15, pfet 6.0/0.35
     - SW_T and SW_B into 100 fF

EN low or READY low drives both NAND3 outputs high, so both commands are held low whatever PWM does.

Sized on the layout
-------------------

The delay was first sized on the schematic, with 0.42/1.1 um slow devices and a 1/1 um MOS capacitor on each stage output, which put the dead times between 1.24 ns (ff) and 3.20 ns (ss) there. The netlist that signoff extracted from that cell (the clean-clone CI run of 179dac7) gave 4.27 ns at tt, 6.99 ns at ss and 2.63 ns at ff with the same study. Once extracted, each stage output carries about 25 fF of wiring, diffusion and gate (the wiring alone is about 10 fF inside the delay and 14 fF on DT and DB), more than twice the load that the schematic gives it. The delay is therefore sized on the extracted cell: the capacitors are gone and the slow devices are 0.65 um long. On the schematic the same cell now gives dead times of only 0.47 ns (ff) to 1.25 ns (ss), 0.75 ns at tt, because about two thirds of each dead time on the layout comes from wiring that the schematic does not hold. The schematic is still held to a break before the make with equal sides (``tests/test_deadtime.py``), and the rows to the extracted cell.

Study
-----

``tools/deadtime.py`` runs ``benches/study/deadtime.sp`` with an ideal PWM of 15 cycles at 30 MHz, high for 10, 1.5, 2, 2.5, 3, 4, 6, 16.7, 27.3, 29.3, 30.3, 30.8, 31.3, 31.8 and 10 ns with 0.1 ns edges, EN and READY high, and 100 fF on each output. It reads the dead times and overlaps with ``louver/waveform.py`` from the second period on and reduces each to the dead time furthest from 2 ns by ratio (finding S3). A cycle in which one command does not turn on at all, because the PWM pulse was shorter than the dead time, gives no dead time for that edge. The figures below are from

``python3 tools/deadtime.py NETLIST --samples 30 --workers 4``

where NETLIST is the netlist that ``signoff run signoff/controller.toml --only pex`` extracted from ``rrg_deadtime`` in the tree of commit e7765f9, at the three corners, the plan's twelve crossings and 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Point
     - dead_rise (ns)
     - dead_fall (ns)
     - overlap (ns)
   * - tt
     - 2.163
     - 2.155
     - 0
   * - ss (125 C, 1.35 V)
     - 3.497
     - 3.541
     - 0
   * - ff (-40 C, 1.65 V)
     - 1.277
     - 1.289
     - 0
   * - ss, -40 C, 1.35 V
     - 3.280
     - 3.291
     - 0
   * - ss, -40 C, 1.65 V
     - 2.104
     - 2.116
     - 0
   * - ff, 125 C, 1.65 V
     - 1.731
     - 1.745
     - 0
   * - ff, 125 C, 1.35 V
     - 2.348
     - 2.351
     - 0
   * - sf, -40 C, 1.35 V
     - 2.933
     - 3.005
     - 0
   * - sf, -40 C, 1.65 V
     - 1.847
     - 1.831
     - 0
   * - sf, 125 C, 1.35 V
     - 3.027
     - 3.214
     - 0
   * - sf, 125 C, 1.65 V
     - 2.188
     - 2.318
     - 0
   * - fs, -40 C, 1.35 V
     - 2.226
     - 2.249
     - 0
   * - fs, -40 C, 1.65 V
     - 1.479
     - 1.457
     - 0
   * - fs, 125 C, 1.35 V
     - 2.860
     - 3.120
     - 0
   * - fs, 125 C, 1.65 V
     - 2.142
     - 2.152
     - 0
   * - 30 samples at tt
     - 2.003 to 2.269
     - 2.002 to 2.230
     - 0

Every dead time lies between 1.28 ns (ff) and 3.54 ns (ss), and no cycle has both commands above 10% of VDD. The ss corner comes within 0.46 ns of the 4 ns limit and ff within 0.28 ns of the 1 ns limit, and by ratio ss is the further from 2 ns. The same command on the schematic (``build/spice/rrg_deadtime.spice``) gives 0.471 ns at ff, 0.748 ns at tt and 1.245 ns at ss, with no overlap anywhere.

This is the controller alone with an ideal PWM. The rows ``dead_rise``, ``dead_fall`` and ``overlap`` are judged by signoff once the sweep bench drives ``rrg_modulator``, with the core's own PWM and the wiring between the two blocks.

The direct input
----------------

The first version fed each NOR3 only through the other command's delay, taken after the buffers. On the schematic it held at tt, ss and ff, but at four crossings a PWM pulse just longer than the dead time made the two commands overlap. At ss, -40 C and 1.35 V with PWM high for 3 ns, SW_T's gate had already started to rise when PWM fell, SW_T rose 0.1 ns after PWM's fall for 0.27 ns, and SW_B, whose gate saw PWM low and the delayed SW_T still low, rose 0.15 ns after SW_T fell and overlapped it by 0.11 ns above 10% of VDD. The fast edge of the delay was 0.3 ns behind the gate that it had to stop. Each NOR3 now also takes the other gate's output directly, and each delay takes that output instead of the buffered command, so a turn-on that is under way blocks the other side before any delay. With the direct input no point of the study overlaps.

Start-up after EN
-----------------

After EN rises the core's tail gate line, about 16 pF of gate, is pulled down from VDD by the V_GS/R reference itself. Until it settles, the charging current is too small for the ramp to reach the threshold, so PWM stays high for whole cycles, and SW_T would be held on. ``tools/startup.py`` shows how long this lasts on the extracted core: over the three corners and the twelve crossings, at V_EA of 0.30 V and 0.60 V, PWM stays high for up to 86 whole cycles (ss, -40 C, 1.35 V, V_EA 0.60 V), and the duty comes within 0.01 of its final value and stays there 1.3 us to 4.0 us after EN rises. Nearer the top of the range the count of whole cycles grows without limit, since the final duty itself reaches 1 there (above V_EA of about 0.7 V at ss and several crossings).

The controller therefore holds both commands low until READY rises. READY comes from a bias-ready timer in the core: a 1/1 um copy of the reference's 8/1 um diode, with its gate on the reference's gate line, charges twenty 8/4 um nfet capacitors (about 5.4 pF) from EN's rise, an nfet on ENB holds them at ground while EN is low, and two inverters square the crossing. The timer's current has the same origin as the current that slews the tail's gate line, so the two times move together over most of the corners, though not closely enough to spare a margin at the slowest crossing (below).

A count of CLKP cycles was the other way. It needs about 120 cycles at the slowest point, so seven flip-flops and their reset, and its latches come out of a DC operating point in either state. Every bench that holds EN high from the start (the sweep and step benches among them) would then either start from an unknown state or wait the whole count before the first measured cycle, which the budget of ``doc/budget.rst`` does not allow. The timer's node settles at VDD in any operating point with EN high, so READY is high there and the benches see no hold.

The table is from ``python3 tools/startup.py NETLIST --workers 2 --vea 0.3 0.6``, where NETLIST is the netlist that ``signoff sim signoff/controller.toml sweep`` extracted for tt from the tree of commit 0522351. Each run holds VEA, raises EN at 100 ns with CLKP running, and counts cycles from the first CLKP edge after EN. "Settled" is the first cycle from which every duty stays within 0.01 of the mean of the last four of 180 cycles, given in microseconds after EN's rise; READY is its rise through VDD/2.

.. list-table::
   :header-rows: 1

   * - Point
     - Whole cycles at duty 1, V_EA 0.30 / 0.60 V
     - Settled (us), 0.30 / 0.60 V
     - READY (us)
   * - tt
     - 20 / 26
     - 1.80 / 2.10
     - 4.25
   * - ss (125 C, 1.35 V)
     - 28 / 56
     - 2.80 / 3.57
     - 6.03
   * - ff (-40 C, 1.65 V)
     - 15 / 16
     - 1.27 / 1.37
     - 3.20
   * - ss, -40 C, 1.35 V
     - 40 / 86
     - 3.07 / 4.03
     - 4.25
   * - ss, -40 C, 1.65 V
     - 31 / 33
     - 2.00 / 2.10
     - 4.55
   * - ff, 125 C, 1.65 V
     - 4 / 6
     - 1.60 / 1.83
     - 4.46
   * - ff, 125 C, 1.35 V
     - 5 / 20
     - 1.80 / 2.50
     - 4.21
   * - sf, -40 C, 1.35 V
     - 37 / 50
     - 1.97 / 2.23
     - 3.63
   * - sf, -40 C, 1.65 V
     - 32 / 34
     - 1.87 / 1.93
     - 3.87
   * - sf, 125 C, 1.35 V
     - 29 / 57
     - 2.97 / 3.73
     - 5.49
   * - sf, 125 C, 1.65 V
     - 23 / 26
     - 2.60 / 2.90
     - 5.76
   * - fs, -40 C, 1.35 V
     - 17 / 26
     - 1.43 / 1.83
     - 3.71
   * - fs, -40 C, 1.65 V
     - 14 / 16
     - 1.30 / 1.43
     - 3.87
   * - fs, 125 C, 1.35 V
     - 3 / 19
     - 1.73 / 2.40
     - 4.71
   * - fs, 125 C, 1.65 V
     - 2 / 4
     - 1.57 / 1.90
     - 4.96

READY rises after the duty has settled at every point, by 0.22 us at the least (ss, -40 C, 1.35 V, V_EA 0.60 V) and by 1.1 us or more everywhere else. With twelve fingers of capacitor instead of twenty, READY rose 0.9 us too early at that crossing, where the reference is slowest against the timer, so the timer was lengthened there and the other points simply wait longer, 6.0 us at the most. At V_EA of 0.80 V the same tool on the core before the timer (``python3 tools/startup.py NETLIST --workers 2``, NETLIST extracted from b219def) settled at ff and at four crossings within 3.8 us, inside READY at each of them, and reached a final duty of 1 at the other ten. In mismatch at ss, -40 C, 1.35 V, READY can rise before the duty has settled. The power_on bench, which is to report the duty of the first cycles after release, does not exist yet.
