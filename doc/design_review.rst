Design review
=============

The plan of the modulator and its supply monitor went through two reviews before any cell was drawn. The first backed its findings with short ngspice runs on the kit's models and changed the plan; the second was done by reading alone. This page keeps each finding in our terms, with what we did about it and the test or run that now covers it. Where nothing covers a finding yet, the row names the part that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - O1
     - A floor current under the V-to-I input cannot give a duty of 0.85 at ff without breaking the crossing at tt and ss.
     - serious
     - No floor current. Above the last crossing the duty is 1, and the jitter bench looks for the V_EA that gives a duty of 0.85.
     - Not yet covered. The sweep and jitter benches at the three corners will cover it.
   * - O2
     - With a mirror of k = 4 the jitter and the supply current cannot both be met.
     - serious
     - k = 1, C_R of about 1.5 pF, and the M1 branch limited to about 1.3 times what ss needs.
     - Partly. ``rrg_core`` has k = 1 and a switch that PWM opens between the fold and the charging mirror once the ramp has crossed, and its sweep rows hold at the three corners (see the transconductor as drawn, below). C_R was drawn at 1.08 pF, not 1.5 pF, to hold duty_low at ss and the supply at ff together, and is 0.86 pF of plates since TH is set during the reset (see the threshold's set and a smaller C_R, below). The jitter bench and the noise budget of the sizing code will cover the rest.
   * - O3
     - The break-before-make swallows a switch pulse shorter than its delay, so the dead time is lost near a duty of 0.85.
     - serious
     - An asymmetric delay cell that passes the turn-off edge at once, and a sweep refined between duties of 0.80 and 0.95.
     - Partly. ``rrg_deadtime`` waits for the other command through ``rrg_delay``, a ``DelayCell`` that passes the turn-off edge at once and delays the turn-on edge, and also through the other gate's output directly. On its extracted netlist with an ideal PWM, pulses down to 1.5 ns high and low give dead times of 1.28 ns to 3.54 ns over the corners and crossings and no overlap (``doc/deadtime.rst``). The dead_rise, dead_fall and overlap rows on the refined sweep of ``rrg_modulator`` will cover the rest.
   * - O4
     - The doubled-ratio fault can only break duty_high at ff, because tt and ss sit at a duty of 1 at the top of the range.
     - minor
     - M1 at L = 0.5 um, and the fault entry expects the catch at ff.
     - Not any more. With the transconductor the pair steers its whole tail away at the top of the range, so the duty there is 1 at every locked corner and the doubled ratio cannot break duty_high (``tests/test_rrg_model.py``, test_doubled_ratio_breaks_duty_high_nowhere). The fault entry stays, open on the pending list with that analysis. The mirror generator draws k = 2 from whole units (``tests/test_mirror.py``).
   * - O5
     - nfet_03v3_nvt has models only up to L = 0.908 um, so a longer native simulates nothing.
     - minor
     - Every model's least and greatest L and W are read from its bins in the kit's model files (``tools/bins.py`` writes ``louver/bins.py``), and a size outside them is refused before drawing.
     - ``tests/test_validation.py`` (test_native_stops_at_0908, test_size_refused) and ``tests/test_bins.py``.
   * - L1
     - A rail-referred V-to-I cannot meet duty_low, duty_high and a crossing at ss at once.
     - serious
     - The crossing at ss is not required (as O1). The sizing code checks the two remaining bounds at the locked corners first.
     - ``tests/test_rrg_model.py`` checks duty_low and duty_high at the three corners by the model, with a case just past each bound. The first extracted core failed it at ss (0.33 against 0.30). The transconductor holds it, and the listed miss of that failure was removed when it passed.
   * - L2
     - trnoise does not repeat under a seed, so the jitter figure would change from run to run.
     - serious
     - White noise goes in as Gaussian trrandom sources, and at least 100 edges are measured.
     - Not yet covered. The noise_sizing row and two jitter runs that must agree will cover it.
   * - L3
     - The ring rule as first written rejects every cell with two tap loops, because p-taps and n-taps share the tap layer.
     - serious
     - The rule separates loops by implant and connectivity before it checks each loop.
     - ``tests/test_ringcheck.py``: test_inverter_rows_pass (a clean cell with an NMOS and a PMOS loop), test_touching_ptap_and_ntap_loops_pass_as_two, test_side_missing_fails, test_strap_gap_on_a_closed_tap_fails, test_device_outside_its_loop_fails, test_deep_nwell_passes, test_deep_nwell_ptap_loop_crossing_its_ntap_loop_fails, test_every_built_cell_passes and the missing and garbled GDS cases (test_cli_*). ``make ringcheck`` runs the rule on every built cell, and the fault ``ring_segment_deleted`` is caught by it alone (``doc/ring_fault.rst``).
   * - L4
     - A native nfet at zero gate-source voltage carries anything from 6 uA to 53 uA over the corners.
     - minor
     - The monitor degenerates the native with a res_xhigh_po resistor.
     - Not yet covered. The power_on bench at the three corners will cover it.
   * - L5
     - ``make lock`` would overwrite the project's pending list with the locked one.
     - minor
     - ``make lock`` runs ``rsync -rl --exclude pending ../shared/lock/ .``.
     - The lock check of every ``signoff run``.
   * - B1
     - The jitter budget does not close with C_R = 1 pF.
     - serious
     - As O2.
     - Partly. C_R is drawn at 0.86 pF of plates in ``rrg_core`` (1.08 pF before TH was set during the reset), which raises the ramp's noise by about 32% at a fixed slope against the 1.51 pF of the budget (see the transconductor as drawn, and the threshold's set and a smaller C_R). The jitter row and the budget test of the sizing code will cover the rest.
   * - B2
     - At ff the ramp core draws over 400 uA at V_EA = 0.30 V, and a mean over the staircase would hide it.
     - serious
     - The branch limit of O2, and supply_ua is the largest average of any one V_EA step.
     - ``rrg_core`` switches the charging mirror off once PWM has fallen, and the supply_current row holds at the three corners and in 30 samples (``doc/crossings.rst``).
   * - B3
     - No floor current works at both ss and ff.
     - serious
     - As O1.
     - As O1.
   * - B4
     - Budgets that close: mirror headroom, dead times with two L = 1 um stages, MIM density, crowbar current, CI time.
     - none
     - None needed.
     - The CI time is held by ``.ci/run``. The rest will be covered by the benches named above.

Second review
-------------

Each case was first run in the shortest form that could show it, on the kit's models and not on any cell of ours. The figures come from ``tools/study.py`` on the decks in ``benches/study/`` at commit 96be1f3:

.. code-block:: sh

   python3 tools/study.py benches/study/m1_temperature.sp --corner ff --temp -40 --vdd 1.65
   python3 tools/study.py benches/study/m1_temperature.sp --corner ff --temp 125 --vdd 1.65
   python3 tools/study.py benches/study/gate_reference.sp --corner ss --temp -40
   python3 tools/study.py benches/study/gate_reference.sp --corner ff --temp 125

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - What the shortest run showed
     - Fix, and what covers it
   * - S1
     - The crossings would only run the step bench, which measures no duty, and ff is only crossed with the hot end at 1.35 V. With fast devices at 125 C and 1.65 V, M1 carries more at V_EA = 1.05 V than at -40 C, so the duty falls below 0.85.
     - The case holds, and is worse than the reviewer estimated. A 4/0.5 um pfet_01v8_lvt with 0.60 V of gate drive carries 9.5 uA at ff and -40 C and 35.7 uA at ff and 125 C, a factor of 3.7, because near threshold the falling threshold outweighs the falling mobility.
     - The row ``cross_ff_hot_duty_high`` (duty_high at ff with 125 C) is in ``signoff/controller.toml`` and stays open on the pending list until the sweep bench exists. The crossings are to run the sweep and power_on benches, not only the shortest bench, and the sizing code's first feasibility check is to include ff at 125 C and 1.65 V.
   * - S2
     - The monitor names no reference and no trip window, and held_off counts pulses only while the monitor says it holds the modulator off, so a monitor that releases too early reads 0.
     - The case holds in kind. A 1/1 um nfet_01v8_lvt diode at 2 uA gives 0.666 V at ss and -40 C and 0.535 V at ff and 125 C, so a divider trip built on it moves by a fifth of the rail, from 1.35 V to about 1.08 V. The reviewer's 0.7 V assumed a wider spread than this one device shows.
     - Not built yet. The monitor is to name its reference and hold its rising trip below 1.35 V and its falling trip above the modulator's lowest working rail, over the corners and mismatch. The power_on bench is to count switch pulses whenever VDD is below that window, whatever PGOOD says. Listed under the held_off and released rows of the pending list.
   * - S3
     - One dead time is held between 1 ns and 4 ns, but the sweep gives a dead time for every cycle and step, and no rule says which one is reported.
     - Nothing to simulate until the dead-time controller exists. The case holds for the plan, which defines one dead time but no reduction.
     - Partly. ``louver/waveform.py`` reduces every dead time of a run to the one furthest from 2 ns by ratio (``dead_worst``), a dead time of zero or below counting as furthest, with tests in both orders and at 0.999 ns and 4.001 ns (``tests/test_waveform.py``). A cycle in which a command does not turn on gives no dead time rather than a zero. The dead_rise and dead_fall rows take it once the sweep bench drives ``rrg_modulator``.
   * - S4
     - The noise_sizing row checks trnoise sources, but the jitter bench injects trrandom sources, which take other parameters, so an error in their sizing would not show.
     - Nothing to simulate until the noise and jitter benches exist. The case holds for the plan.
     - Not built yet. The noise bench is to use the jitter bench's own trrandom sources, sizing code and sample time, run each source alone at a node that it drives, and report the larger error. Listed under the noise_sizing row.

The first ramp core
-------------------

The first drawing of ``rrg_core`` had a bare M1 in place of the transconductor, so that the benches and the duty model had a core to measure. The transconductor replaced it (see below), and this section keeps the first sizes for the record. M1 (pfet_01v8_lvt, four fingers of 2.4/0.5 um) took VEA at its gate and sourced from VDD through a pfet switch (four fingers of 4/0.35 um) that PWMB opened once PWM had fallen. Its drain current folded through an nfet mirror into the pfet charging mirror (both k = 1, two units of two fingers of 4/1 um a side, a dummy at each end), which charged C_R. The reset nfet (four fingers of 2.5/0.15 um) held RAMP at ground while CLKP is high. ``rrg_inv`` was the threshold inverter (nfet two fingers of 1.5/1 um, pfet 0.42/1 um) and two buffer stages gave PWMB and PWM. Every NMOS row sat in the isolated p-well of a deep n-well ring, C_R (2 by 7 units of 7.2 by 7.2 um) sat below the routing, and a p-tap guard ring closed the cell. It passed DRC, LVS, extraction, LEF and the ring rule.

The first sizes were checked on the schematic with the operating-point deck, before any duty bench exists:

.. code-block:: sh

   make
   python3 tools/study.py benches/study/rrg_core_op.sp --corner tt --temp 27 --vdd 1.5
   python3 tools/study.py benches/study/rrg_core_op.sp --corner ss --temp 125 --vdd 1.35
   python3 tools/study.py benches/study/rrg_core_op.sp --corner ff --temp -40 --vdd 1.65
   python3 tools/study.py benches/study/rrg_core_op.sp --corner ff --temp 125 --vdd 1.65
   python3 tools/study.py benches/study/rrg_core_op.sp --corner ss --temp -40 --vdd 1.35

The deck holds RAMP with a source and reads V_th as the RAMP voltage at which PWM falls through VDD/2, and I_CHG as the current into RAMP halfway to V_th. The figures are from commit 9d93281. The duty is our estimate from Eq. 4 of the paper with the reset time added, D = t_CLKP/T + C_R V_th/(I_CHG T), taking C_R as 1.51 pF at tt, 1.73 pF with high capacitors (ss) and 1.31 pF with low ones (ff), from the kit's MIM parameters. No duty was simulated.

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 17 17

   * - Point
     - V_th (V)
     - I_CHG at 0.30 V (uA)
     - I_CHG at 1.05 V (uA)
     - D at 0.30 V (estimate)
     - D at 1.05 V (estimate)
   * - tt, 27 C, 1.50 V
     - 0.556
     - 238
     - 8.35
     - 0.17
     - 1
   * - ss, 125 C, 1.35 V
     - 0.503
     - 142
     - 3.48
     - 0.24
     - 1
   * - ff, -40 C, 1.65 V
     - 0.603
     - 419
     - 29.5
     - 0.12
     - 0.86
   * - ff, 125 C, 1.65 V (crossing)
     - 0.562
     - 362
     - 88.4
     - 0.12
     - 0.31
   * - ss, -40 C, 1.35 V (crossing)
     - 0.529
     - 99.9
     - 0.004
     - 0.33
     - 1

V_th lies in the 0.50 V to 0.60 V that the budget asks at tt, and in 0.41 V to 0.68 V at every point run. At ss, duty_low needs 109 uA, so M1 gives 1.31 times what ss needs. A larger M1 would break duty_high at ff, where the estimate of 0.86 is already close to the 0.85 bound. At the three corners, from the start of the ramp to 90% of V_th, the current into RAMP falls by under 3% at V_EA = 0.30 V and by 6% to 8% at 1.05 V, where the mirrors carry a few microamperes. The charging mirror at L = 1 um copies far more evenly over the ramp than the first 4/0.5 um mirror, whose output fell by about 15% (finding R1). As the plan expects, the bare M1 fails the two crossings run here: ff at 125 C would give a duty near 0.31 at the top of the range (the pending row ``cross_ff_hot_duty_high``), and ss at -40 C a duty near 0.33 at the bottom.

Later findings
--------------

The review of the first cells and the review of the transconductor change raised findings of their own. V5 waits for the monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The first charging mirror (4/0.5 um units) gave 1.40 times its input with its output at 0.05 V and 1.19 times at 0.55 V, so the ramp's current fell by about 15% and the duty model was off.
     - The core's mirrors use 4/1 um units, and the duty model integrates the charging current over the ramp from a table of the current into RAMP against V_EA and V_RAMP, fitted from the extracted core at each corner (``tools/fits.py``).
     - ``tests/test_charge_mirror.py`` runs the charging mirror (now eight 4/1 um fingers a side) at 20 uA at tt, ss and ff and holds its ratio at 0.555 V between 1.0 and 1.1 and its fall from 0.05 V under 8% (1.133 to 1.058 at tt). model_agreement holds at tt, 7.8% on the extracted core (the tt sweep of ``signoff run`` on the tree of 331fe6e against the tables that ``python3 tools/fits.py --netlist build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice`` wrote from it).
   * - V3
     - The supply was judged at the ends of the range, where the worst point lies just below a duty of 1.
     - The sweep fills in 10 mV steps wherever the duty lies between 0.80 and 1, and supply_ua is the largest average of any one step.
     - supply_current on the refined sweep at the three corners and in 30 samples, and the refinement's tests in ``tests/test_sweep.py``. The sizing code sums the supply at every step of the staircase and at every duty from 0.85 to 1 (``tests/test_candidates.py``), and ``tests/test_review_runs.py`` runs the core at ff, -40 C and 1.65 V at a duty of 0.978: 265.5 uA, against 212.6 uA at a duty of 1 (tree of 9b56570).
   * - V1
     - V_R's noise reaches the edge like noise on VEA, and a divider of 10 uA alone gives 24 ps to 29 ps of jitter.
     - V_R is filtered by pfet gate, 2.6 pF at first and about 16 pF (thirty 16/4 um fingers) since the mended charging path.
     - ``tests/test_review_runs.py`` gave 13.2 ps at a duty of 0.85 at tt with 2.6 pF (13.1 per volt through the pair, tree of 9b56570), over the 11.4 ps share, and with 15.6 pF it gives 5.5 ps (13.0 per volt, tree of ffc02f9 with the deck set to the drawn filter), within the share, so ``louver:miss:vr_jitter`` is closed. The jitter bench will judge the edge as a whole.
   * - V2
     - At both ends of a full-range step the pair is saturated, so a slow V_R or tail node reads as settled.
     - The step bench also steps between the points of a duty of 0.4 and 0.85, and from 0.85 to the highest duty that holds, both ways and at two phases of the clock.
     - The step bench (``benches/step.py``). On the core of ffc02f9 the steps between 0.4 and 0.85 settle in at most 1 cycle at tt and ff, and in the 30 samples the worst step takes 2. Before the tail's gate line had its own filter, the move from vea_lo to the 0.4 point took 2 cycles at tt and ff, through a 6 mV kick of the tail's gate, which the full-range steps did not show, since they settle in 1 cycle or less.
   * - V4
     - With five 16/0.5 um units a side the common source sits so high at sf, -40 C and 1.35 V that the tail keeps 8 mV.
     - Eight 16/0.35 um units a side, with the n-well at the rail.
     - ``tests/test_review_runs.py`` gives 0.305 V across the tail at V_EA = 0.30 V and 0.149 V at a duty of 0.85 (tree of 9b56570), and 0.128 V at a duty of 0.85 with eight plates of C_R, which put that duty at a higher V_EA (tree of 50bc098). It stays a listed miss (``louver:miss:tail_room_85``). The sweep at that crossing meets duty_low and duty_high.
   * - K1
     - A step of V_EA into the knee (duty 0.99 to 1) took 3 cycles on the extracted core.
     - A cascode on the fold's output, and a dump diode with a quarter of the gate.
     - The step bench's steps into the knee.
   * - D1
     - Three statements read further than they held: the crossings' supply, READY in mismatch, delay_rise_s2's delay.
     - Each now says where it holds.
     - The README, ``doc/crossings.rst`` and ``doc/deadtime.rst``.
   * - K2
     - A late step into the level of duty 0.9895 took 3 cycles at ss: a weak CLKP nfet left GON, and MIRROR's clamp, alternating.
     - CLKP's nfet in the switch control: two 2/0.15 um fingers.
     - The step bench.


The transconductor's candidates
-------------------------------

Before the transconductor is sized, ``louver/rrg.py`` checks each candidate at the three corners and the twelve crossings, with the resistor corner taken apart from the transistors. A candidate is a pfet_01v8_lvt pair, a tail generator with as many units as duty_low needs at the weakest point, and a V_R (a divider at 0.35 VDD or 0.40 VDD of 50 uA or 70 uA, or 10 uA filtered by 2.6 pF). At each point it checks the feasibility ratio against 3.3, the duty at both ends of the range, 0.15 V across the tail, the supply summed at every duty from 0.85 to 1 (with the tail's gate charge, since the tail is switched at its gate), V_R's share of the jitter (11.4 ps, the 23 ps target less the 20 ps that finding B1 expects of the rest), and whether the doubled ratio can still break duty_high. The device tables come from ngspice DC runs:

.. code-block:: sh

   python3 tools/candidates.py            # writes louver/pair_fits.py, 33 s on 3 workers
   python3 -m louver.rrg candidates       # the table, 168 rows, about 2 minutes

The tail generator is a V_GS/R current: an nfet_01v8_lvt in weak inversion (16 units of 10/1 um at about 20 nA per square) holds its V_GS across a res_xhigh_po resistor (16 um, about 91 kOhm), so that V_GS's fall of about 0.9 mV/K cancels most of the resistor's. Its reference of about 3 uA is mirrored from four units into the tail units. Over the 15 points it spreads 1.33 times (1.80 with the resistor corner apart), better than the 1.7 of the review's tail study. A first sizing with two 20/0.5 um reference units spread 2.6 times, mostly because those units ran so sparsely at fs and 125 C that their copies carried up to twice their current. Tail units of 8/2 um copy 0.88 to 0.94 of their reference with 0.15 V across them, and the tail as a whole spreads 2.05 times, inside the 2.6 that duty_low and the supply row allow together.

No candidate holds at every point (commit c7c75a5). The best rows:

.. list-table::
   :header-rows: 1

   * - Pair
     - Tail
     - V_R
     - Ratio
     - Tail headroom
     - Supply
     - V_R jitter
     - Points missed
   * - five 16/0.5 um a side, n-well at the rail
     - V_GS/R, 426 units of 8/2 um
     - 0.40 VDD, 70 uA
     - 10.0
     - 0.030 V
     - 824 uA
     - 14.6 ps
     - tt, ff, ss and sf at -40 C with both supplies
   * - the same
     - the same
     - 10 uA and 2.6 pF
     - 10.0
     - 0.030 V
     - 758 uA
     - 12.3 ps
     - the same
   * - six 8/0.35 um a side
     - V_GS/R, 766 units of 8/2 um
     - 10 uA and 2.6 pF
     - 1.6
     - none
     - 1.3 mA
     - 11.5 ps
     - most points
   * - any pair
     - resistor-defined, 181 to 383 units
     - any
     - 0.2 to 0.8
     - none
     - 1.7 mA to 2.9 mA
     - 10 ps to 18 ps
     - most points

With the sized tail the feasibility ratio and duty_high hold, and the limit moves to the pair. At fs, 125 C and 1.35 V the pair passes only 108 of 240 uA to the ramp at V_EA = 0.30 V, because the fold diode on the V_EA side (two 4/1 um nfet units) drops enough to take the pfet out of saturation. The tail must then give about 300 uA there, which takes 426 units. They leave only 0.030 V across the tail at -40 C and 1.35 V, and with about 11.5 pC of gate charge a cycle they draw 824 uA in all against the 400 uA row. Their 6,800 um2 of gate is also more than the block's area budget. The next candidates are therefore a fold that keeps the pair in saturation at 1.35 V, smaller tail units at L = 1 um (464 units of 2/1 um cost about 50 uA of gate charge), and a pair of wider units at L = 0.35 um for headroom: at sf, -40 C and 1.35 V, six 16/0.35 um units a side leave exactly 0.15 V where the review's five 16/0.5 um units leave 0.048 V. Note that ngspice on this machine drops the temperature coefficient of the kit's res_xhigh_po body (a 0.35 by 35 um body reads 257.94 kOhm at -40 C and 257.91 kOhm at 125 C), so the tool applies it by hand.

For no candidate can the doubled ratio break duty_high at tt, ss or ff, by the tool's own check. ``tests/test_candidates.py`` keeps the review's candidate and the sized one as listed misses (``louver:miss:transconductor_tail`` and ``louver:miss:transconductor_tail_sized``).

The transconductor as drawn
---------------------------

``rrg_core`` now holds the transconductor. A pfet_01v8_lvt pair of eight 16/0.35 um units a side (drawn as sixteen 8/0.35 um fingers a side in one common-centroid row, n-well at the rail) compares VEA with V_R. The VEA side's drain sinks into the fold, an nfet_01v8_lvt mirror of eight 4/1 um fingers a side, whose output passes an nfet switch that PWM holds on and goes into the charging mirror (pfet_01v8_lvt, eight 4/1 um fingers a side, k = 1), which charges C_R. The V_R side's drain goes to ground. The tail is 64 fingers of 8/1 um in two rows, each finger copying one 8/1 um finger of the reference diode. The reference is the V_GS/R loop of the candidates' study (an nfet_01v8_lvt of sixteen 10/1 um fingers holding its V_GS across 16 um of res_xhigh_po, closed by a second such nfet), about 3.1 uA at tt. V_R comes from a divider of two res_xhigh_po bodies at 0.40 VDD, which draws 7.8 uA at tt, filtered by 320 um2 of pfet gate (about 2.6 pF). EN low parks the tail's gate at VDD and holds RAMP at ground through a second reset nfet. C_R is 10 units of 7.2 by 7.2 um (1.08 pF at tt), and ``rrg_inv`` now has four 1.5/1 um nfet fingers against its 0.42/1 um pfet (0.527 V at tt). The cell is about 31,000 um2, mostly from the single row of instances that the channel router takes. It passes DRC, LVS, extraction, LEF and the ring rule.

The wider folds answer the limit that the first study found. With sixteen 4/1 um fold units the pair stays in saturation at fs, 125 C and 1.35 V, and a pair of eight 16/0.35 um units a side leaves 0.15 V across the tail at sf, -40 C and 1.35 V. The best rows of ``python3 -m louver.rrg candidates`` at commit bd342f1 still miss at a few points, every one of them on the supply or on V_R's share of the jitter:

.. list-table::
   :header-rows: 1

   * - Pair
     - Fold
     - Tail
     - V_R
     - Points missed
   * - eight 16/0.35 um a side
     - 16 units of 4/1 um
     - V_GS/R, 352 units of 4/1 um
     - 0.40 VDD, 70 uA
     - supply 628 uA at fs, 125 C, 1.65 V; V_R's jitter 13.1 ps at tt and 15.3 ps at ff
   * - the same
     - the same
     - V_GS/R, 355 units of 8/2 um
     - 0.40 VDD, 70 uA
     - 0.140 V across the tail at sf, -40 C, 1.35 V; supply 738 uA at ss, -40 C, 1.65 V; V_R's jitter

The study switches the tail at its gate once a cycle. We do not. The reference of about 3 uA has a transconductance near 0.1 mS, so a tail gate of several picofarads would take about 50 ns to settle after every switching, longer than the whole period. The worst supply also lies at a duty near 1, where the tail runs all the time whichever way it is gated. The tail therefore runs while EN is high, and PWM opens the switch between the fold and the charging mirror once the ramp has crossed. ``louver/rrg.py`` takes this as ``gating="fold"`` in its supply sum. ``benches/study/bias_enable.sp`` shows the price, paid once at power-on: after EN rises the tail takes 0.34 us to 0.75 us to come within 1% of its value over the 15 points, because the tail's gate has to be pulled down from VDD by the reference itself. On the core as drawn, whose tail gate line carries about 16 pF of filter, the duty takes up to 4.0 us after EN to settle, and the core's bias-ready timer holds the switches off until then (``doc/deadtime.rst``).

The start-up (``benches/study/bias_startup.sp``) is a copy of the reference diode into a node that a stack of three 0.42/16 um nfets pulls down, with their gates on the reference's gate line so that they weaken once the loop runs, and a 0.42/1 um pfet that lifts the loop's inner node while that node is low. From the zero-current state and on supply ramps of 1 us and 10 us the loop starts at all 15 points, and running it moves the reference by under 0.07%. The pfet that parks the tail's gate is 0.42/4 um, because a pair of 1/0.5 um pfets there leaked enough through the pass gate to take 17% off the reference at fs and 125 C.

The sizes were then set by the sweep itself, on trial copies before each commit (``signoff sim signoff/controller.toml sweep --samples 0 --corner C``, with ``--schematic`` where stated). Three things decided them:

* With the plan's C_R of 14 units (1.51 pF) and a tail of 76 fingers, duty_low held at ss on the schematic (0.253), but the core drew 432 uA at ff. There the tail alone carries about 300 uA, and the fold's copy and the charging mirror each carry I_A from PWM's rise to its fall and a little after, which adds about 100 uA at V_EA = 0.30 V.
* We tried the pair's drain charging C_R through a switch, with no mirrors. That drew only 354 uA at ff, but the pair's drain has to rise to V_th while its gate sits at 0.30 V, so at ss and -40 C the ramp slowed above 0.47 V and the duty at V_EA = 0.30 V reached 0.33. It also needed a break-before-make to ground and a PWM latch against the ramp's kick as the switches changed over. The mirrors stay, as the plan has them, for their headroom.
* On the extracted core, PWM falls well past V_th, because the threshold inverter's devices, 1 um long, slew slowly on a slow ramp: at ss the ramp reached 0.73 V before PWM fell, 3.3 ns after it crossed 0.503 V. With 12 units of C_R and 64 tail fingers the extracted core gave 0.314 at ss. Four nfet fingers in the inverter brought that to 0.294 and 10 units of C_R to 0.259, with 370 uA at ff.

C_R is therefore 1.08 pF instead of the budget's 1.5 pF. At a fixed slope the ramp's kT/C and current noise grow by the square root of 1.51/1.08, about 18%, which the jitter bench will have to show. Note that ngspice also drops the temperature coefficient of the reference's own resistor, so in simulation the reference falls from 3.45 uA at ff and -40 C to 2.47 uA at ss and 125 C, where the kit's tc1 of -2.47e-3/K would raise the body by about 17% at -40 C and lower it by about 22% at 125 C. The supply at ff is therefore read high and the duty at ss low, both on the safe side of the rows.

The core as committed was run in full by ``signoff run signoff/controller.toml`` (see ``doc/crossings.rst`` for its figures and the crossings). The short runs of the review findings are in ``tests/test_review_runs.py``:

* V4, the tail's headroom at sf, -40 C and 1.35 V: 0.290 V at V_EA = 0.30 V, but 0.144 V at the V_EA of a duty of 0.85, under the 0.15 V of the budget (``louver:miss:tail_room_85``). The sweep at that crossing still meets duty_low and duty_high.
* V3, the supply just below a duty of 1 at ff, -40 C and 1.65 V: 286.5 uA at a duty of 0.977 against 232.4 uA at a duty of 1, under 400 uA.
* V1, V_R's noise through the pair at a duty of 0.85 at tt: the pair's sensitivity is 12.7 per volt (a second calculation from two DC points agrees to 0.01%), which gives 12.8 ps of edge jitter from the divider and its 2.6 pF, over the 11.4 ps share (``louver:miss:vr_jitter``). Note that ngspice gives the kit's res_xhigh_po body no noise at all (it is a voltage-dependent behavioural resistor, and only its two heads of about 112 ohm are noisy), so the deck works out the divider's noise by hand.

Review of the core as drawn
---------------------------

A third review worked cases through the core as drawn at commit 9f6e46f, on its extracted netlist at tt and at the crossings. Its four findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - A step of VEA into a duty near 1 creeps for 10 cycles, because the gate between the fold and the charging mirror leaves the ramp a burst of current that depends on PWM's previous low time.
     - The switch opens when PWM falls and closes once PWM has risen and CLKP has fallen. While it is open the fold's output draws its current from the pair's V_R side, which has a diode of its own, and the charging mirror's gate is held at VDD, so every ramp starts from the same state. V_R and the tail's gate line carry about 16 pF each. TH is set while CLKP is high, so PWM rises at the same time in every cycle.
     - The step bench, in ``signoff run signoff/controller.toml``: on a clean clone of ffc02f9, 1 cycle at tt and at ff and 1 to 2 cycles in the 30 samples, while at ss the duty near the top of the range alternated from cycle to cycle through a second mechanism in the threshold inverter. With TH set during the reset and C_R cut to eight plates (see the threshold's set, below), 1 cycle at tt, ss and ff and in every sample, so ``settle`` and ``settle_mc`` are met. The two crossings that missed duty_monotonic through the memory hold (``doc/crossings.rst``).
   * - T2
     - At fs, 125 C and 1.35 V the fold diode takes the pair's V_EA side out of saturation, and duty_low misses at 0.307 with high R and C.
     - The fold is sixteen 16/1 um fingers a side. The sizing code checks the pair's source-drain voltage at vea_lo at every point with the passives apart, against 0.10 V.
     - ``tests/test_review_runs.py`` (test_pair_stays_saturated_at_fs_hot_and_the_low_rail): 0.112 V across the V_EA side and 0.490 V on the fold diode. ``tests/test_candidates.py``: the check just past its bound, and the first fold of 4/1 um fingers failing it. The crossings give duty_min 0.192 at that point (``doc/crossings.rst``).
   * - T3
     - With the tail always on, the supply peaks at vea_lo, not near a duty of 1.
     - The sizing code sums the supply at every step of the staircase, and the tail is trimmed to what duty_low needs.
     - ``tests/test_candidates.py`` (test_drawn_supply_peaks_at_vea_lo). supply_current takes the largest step, and at all 48 crossing points the largest step is V_EA = 0.30 V.
   * - T4
     - The benches to come do not fit CI at 0.68 core-seconds a cycle.
     - A time step chosen by a convergence run, and a budget table.
     - ``doc/budget.rst``: a 1 ns maximum step with reltol 2e-4 holds the duty within 0.002 and the supply within 1 uA at tt, ss and ff, at 0.18 to 0.23 core-seconds a cycle on the core of 4b58ba9, short of the 0.17 target.

The core after the review
-------------------------

The fold was the first thing to change. Its diode sets the pair's drain on the V_EA side, and at fs, 125 C and 1.35 V (a slow lvt nfet against a fast lvt pfet) the drawn fold of eight 4/1 um fingers a side left that side 0.042 V. Eight 16/1 um fingers a side, the review's lever, bring the diode to 0.531 V there and the pair's drop to 0.087 V with nominal passives (0.083 V with high R and C), under the 0.55 V of the plan but short of the 0.10 V that keeps the pfet in saturation, and the charging current still grows by 6% when the fold is doubled again. The core therefore has sixteen 16/1 um fingers a side: 0.490 V on the diode, 0.112 V across the pair, and at least 0.107 V at every one of the 40 points with the passives apart, from ``tests/cases/pair_room.sp`` on the schematic. The fingers stay at 16 um, because a 32 um finger would put its middle beyond the latch-up reach of the ring.

With the pair in saturation at fs the weakest point for duty_low moved to sf, 125 C, 1.35 V with high R and C. The tail was then trimmed from 64 fingers to what that point needs. Trial copies with the eight-finger fold, whose burst is about half as large, gave 0.255 there with 56 fingers and 0.261 with 54, against supplies of 375.8 uA and 365.8 uA at fs, -40 C, 1.65 V with low R and C, so the tail had 58 fingers (two rows of 29), about 0.249 by interpolation. With the sixteen-finger fold the larger burst lowers every duty, to 0.211 at that point, and the supply there is 386.9 uA, down from 414.1 uA. We sized the tail on the smaller burst so that duty_low stays near the goal once the mended charging path removes the burst.

The sizing code in ``louver/rrg.py`` now holds the core as drawn (``DRAWN``, held to ``designs/rrg.py`` by a test) and ``python3 -m louver.rrg drawn`` prints it at every point with the passives apart: the predicted duty at both ends, the pair's drop at vea_lo, the tail's headroom and the largest supply over the staircase. Its tables take the resistor's temperature coefficient by hand, where ngspice drops it, and its duty uses the threshold band of 0.50 V to 0.60 V rather than rrg_inv's own 0.415 V to 0.623 V, so it reads duty_low higher than the sweep (0.295 at sf, -40 C, 1.35 V) and asks 73 tail fingers for a duty of 0.25 where the sweep shows that 58 give 0.211. It flags the tail's headroom at sf, -40 C and 1.35 V at a duty of 0.85 (0.149 V, the listed miss ``louver:miss:tail_room_85``) and V_R's share of the jitter at tt, ss and ff (``louver:miss:vr_jitter``), and no other point.

The charging path after the review
----------------------------------

Finding T1 traced the memory to the switch between the fold and the charging mirror. The first trials showed a second store of memory in the fold's own diode: when the switch opened, the fold's output fell to 0 V, left saturation and took charge from FOLD, and FOLD recovered over a few ns, so the state at the next ramp still depended on PWM's low time. Three arrangements were tried in turn, each on a working tree that was not committed. The figures on the extracted core come from ``signoff sim signoff/controller.toml sweep --samples 0`` and ``signoff sim signoff/controller.toml step --corner C --samples 0``, the others from short transients of the schematic at tt.

1. Closing the switch on CLKP or PWM, with MIRROR clamped to VDD and FOLDOUT to ground while it was open. A step from V_EA = 0.70 V to 0.72 V on the schematic still crept from a duty of 0.806 to 0.852 over four cycles, and FOLD at the start of a cycle moved from 0.424 V to 0.387 V with the duty.
2. Steering FOLDOUT into FOLD while the switch was open, so that the fold's output stayed in saturation. On the schematic the creep was gone below a duty of 0.87. Closing on CLKP or PWM left the clamp no time near a duty of 0.93, where the duty alternated. Closing a few hundred ps after CLKP rose, by an OAI gate and a delayed CLKP, reopened the switch between the end of the reset and PWM's rise, which comes 3.5 ns after CLKP on the extracted core, and duty_min rose to 0.209 at tt. The extracted core then settled in 3 cycles at tt, because FOLD sat about 25 mV lower while the fold's two halves shared one current, and the duty rang from cycle to cycle.
3. Steering FOLDOUT into a diode of its own on the pair's V_R side (DUMP, sixteen 16/1 um fingers like the fold's input), with the switch closed by a NOR of PWMB and CLKP. The fold's diode carries the pair's V_EA current whether the switch is open or not, and the switch closes only after PWM's rise, so the ramp cannot start before PWM is high. This became the core of ffc02f9. A 6 mV kick of the tail's gate line through the tail's overlap on the largest steps (0.30 V to 0.64 V) still took 2 cycles to die, so the gate line and V_R now carry about 16 pF of pfet gate each.

On the core as drawn (commit ffc02f9) the step bench gives 1 cycle at tt and at ff, and 1 to 2 in the 30 samples. duty_min is 0.146 at tt, 0.224 at ss and 0.099 at ff, and the supply at ff is 357.4 uA, against 0.135, 0.207, 0.089 and 345.6 uA before. At vea_lo, where the V_R side carries almost nothing, FOLDOUT falls to near 0 V while the switch is open, and the charge it then takes from MIRROR speeds the start of the ramp. The start is the same in every cycle, so it shows as a shorter duty at the bottom of the range, not as memory.

At ss the drawn core of ffc02f9 held no V_EA above the 0.85 point at a steady duty. Near the top of the range the ramp crosses the threshold just before the reset, TH falls only part of the way before RAMP is pulled down, and rrg_inv's weak pfet then lifts it again from a level that depends on the previous cycle. PWM's rise, and with it the switch's closing and the ramp's start, alternated between about 3.3 ns and 3.8 ns after CLKP, and the duty between 0.87 and 0.91 at V_EA = 0.634 V. At ss, -40 C and 1.35 V the rise alternated between 2.8 ns and 6.1 ns, and the duty between 0.816 and 0.884 at V_EA = 0.60 V.

The threshold's set and a smaller C_R
-------------------------------------

The loop runs from TH's level at the reset, through PWM's rise and the switch, to the next ramp's start and its crossing. Three arrangements that break it were tried on copies of the extracted netlist of ffc02f9, with devices added or gates tied off by hand, by short transients of the deck of ``tools/fits.py`` (6 to 12 periods, the duty of each period and the supply over the last one). None of them was committed.

1. A pfet (two 1/0.35 um fingers) that sets TH to VDD while CLKP is high, driven by an inverter like GATEINV. PWM then rises 0.84 ns after CLKP in every cycle, and at ss, -40 C and 1.35 V the duty at V_EA = 0.60 V holds 0.905 in every cycle. But the high time now starts within the reset, and duty_min at vea_lo rose from 0.147 to 0.204 at tt, 0.225 to 0.277 at ss and 0.100 to 0.155 at ff, and from 0.236 to 0.292 at sf, -40 C and 1.35 V with high R and C, 0.008 under duty_low. The switch also closes as CLKP falls rather than at PWM's late rise, and the supply at fs, -40 C and 1.65 V with low R and C rose from 398.1 uA to 402.0 uA, over the 400 uA row.
2. The switch closed on CLKP alone (the NOR's PWMB inputs tied off), so that the ramp starts as CLKP falls whatever PWM does. No duty alternated, and duty_min fell to 0.124 at tt and 0.081 at sf, -40 C and 1.35 V with high R and C, because PWM still rises late. But the switch then stays closed through PWM's low time, and the supply at fs, -40 C and 1.65 V with low R and C was 661.7 uA.
3. The set of the first, with the switch closed on PWM alone (the NOR's CLKP inputs tied off), so that the charging mirror settles within the reset. The supply at that point was 429.2 uA, from the charging current into the reset switch, and duty_min at tt was still 0.192.

The core takes the first, with C_R cut from ten plates to eight (0.86 pF of plates at nominal), which speeds every ramp by a fifth, pays back the duty that the early rise adds, and shortens the time in which the switch is closed. On the copy with eight plates, duty_min at sf, -40 C and 1.35 V with high R and C was 0.257 and the supply at fs, -40 C and 1.65 V with low R and C 393.7 uA, and the duty at vea_hi at ff, 125 C and 1.65 V was still 1.

On the core as drawn at 50bc098, ``signoff run signoff/controller.toml`` gives settle_cycles of 1 at tt, ss and ff and in each of the 30 samples, so ``settle`` and ``settle_mc`` are met. The top point that the step bench holds is a duty of 0.976 at ss, 0.960 at tt and 0.954 at ff, and 0.951 to 0.970 in the samples. duty_min is 0.181 at tt, 0.240 at ss and 0.140 at ff (0.174 to 0.188 in the samples), and the supply 285.5 uA at tt, 221.6 uA at ss and 353.9 uA at ff (270.4 uA to 305.3 uA in the samples). The crossings are in ``doc/crossings.rst``.

The duty model on the core with TH set
--------------------------------------

With every ramp starting from the same state, the burst of finding T1 is gone from the duty model of ``louver/rrg.py``. What the high time holds beyond the clock pulse and the ramp time is now the switch's closing a gate delay after CLKP falls and the charging mirror's turn-on, as the fold's current pulls MIRROR down from VDD, less PWM's rise within the reset. The turn-on takes about a fixed charge over the fold's current, so the model holds the lag piecewise straight in 1/I through the transient points of ``tools/fits.py``: the fast point, two balance points, the slow point and the top point. The balance points lie 0.05 V below V_R and 0.025 V above it, where the fold's current passes the V_R side's: below V_R the V_R side cannot feed the fold's output while the switch is open, FOLDOUT falls to ground and takes charge from MIRROR as the switch closes, and at tt on the extracted core the lag goes from -1.1 ns at V_EA = 0.55 V to 2.2 ns at 0.60 V. The tables were refitted on the extracted netlist of the tree of commit ca13a14 (a copy of ``build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice`` from ``signoff sim signoff/controller.toml sweep --corner tt --samples 0``) by ``python3 tools/fits.py --netlist build/fits/rrg_core_extracted.spice --workers 7 --keep build/fits/keep``; its DC sweeps at ss and sf, -40 C and 1.65 V took about 85 minutes each. The refit on the core of ffc02f9 had stopped at ss, -40 C and 1.35 V, where the duty alternated; the top point must now hold its duty from one period to the next, and the top duties go down to a DC duty of 0.4. At sf, -40 C and 1.65 V no top duty holds above the slow point, and that corner keeps no top point. The check of the tables against the points between them starts at 5 uA, under which the ramp takes more than two periods and the duty is 1: at fs, 125 C the log-linear table missed by 1.4% at 1.1 uA (1.35 V) and 1.1% at 2.0 uA (1.65 V).

The specification asks the model to agree within 15% at tt. The schematic was the case that missed, and three attempts were made:

1. The tables of the extracted core alone: 50.7% on the schematic (4b58ba9).
2. The capacitance on RAMP of the netlist under test in place of the tables' own (``cap`` of ``rrg.duty``, from the AC runs of the sweep bench): 38.7% on the mended schematic of ffc02f9, with the tables of 4b58ba9.
3. The lag modelled as the switch's closing and the charging mirror's turn-on, refitted on the core with TH set, with the capacitance of the netlist under test: 8.8% on the schematic (``signoff sim signoff/controller.toml sweep --schematic --samples 0``) and 12.3% on the extracted core (``signoff run signoff/controller.toml``), both at tt on the tree of 50bc098, so ``model_agreement`` is met and ``louver:run:prelayout`` is dropped. The extracted core's largest miss is at V_EA = 0.60 V (0.352 against 0.308), between the fast and slow points, where the turn-on bends away from the straight line in 1/I.

On the core with the cascode that bend is the step that the balance points bracket, and the model is within 8.9% of the extracted sweep and 13.7% of the schematic's at tt (``signoff sim signoff/controller.toml sweep``, with and without ``--schematic``, on 0522351, with the tables fitted on ca13a14; 8.8% and 13.8% on ca13a14 itself), so ``model_agreement`` is met before and after extraction.
