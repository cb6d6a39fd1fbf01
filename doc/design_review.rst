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
     - Partly. ``rrg_mirror`` is drawn at k = 1 and signed off for drawing in every CI run. The jitter and sweep benches and the noise budget of the sizing code will cover the rest.
   * - O3
     - The break-before-make swallows a switch pulse shorter than its delay, so the dead time is lost near a duty of 0.85.
     - serious
     - An asymmetric delay cell that passes the turn-off edge at once, and a sweep refined between duties of 0.80 and 0.95.
     - Not yet covered. The dead_rise, dead_fall and overlap rows on the refined sweep will cover it.
   * - O4
     - The doubled-ratio fault can only break duty_high at ff, because tt and ss sit at a duty of 1 at the top of the range.
     - minor
     - M1 at L = 0.5 um, and the fault entry expects the catch at ff.
     - Not yet covered. The fault entry ``mirror_ratio_doubled`` will. The mirror generator already draws k = 2 from whole units (``tests/test_mirror.py``).
   * - O5
     - nfet_03v3_nvt has models only up to L = 0.908 um, so a longer native simulates nothing.
     - minor
     - Every model's least and greatest L and W are read from its bins in the kit's model files (``tools/bins.py`` writes ``louver/bins.py``), and a size outside them is refused before drawing.
     - ``tests/test_validation.py`` (test_native_stops_at_0908, test_size_refused) and ``tests/test_bins.py``.
   * - L1
     - A rail-referred V-to-I cannot meet duty_low, duty_high and a crossing at ss at once.
     - serious
     - The crossing at ss is not required (as O1). The sizing code checks the two remaining bounds at the locked corners first.
     - Not yet covered. The test of the sizing code at the three corners will cover it.
   * - L2
     - trnoise does not repeat under a seed, so the jitter figure would change from run to run.
     - serious
     - White noise goes in as Gaussian trrandom sources, and at least 100 edges are measured.
     - Not yet covered. The noise_sizing row and two jitter runs that must agree will cover it.
   * - L3
     - The ring rule as first written rejects every cell with two tap loops, because p-taps and n-taps share the tap layer.
     - serious
     - The rule separates loops by implant and connectivity before it checks each loop.
     - Not yet covered. The ring-rule tests of ``louver/ringcheck.py`` will. Until then ``tests/test_rings.py`` holds each single-loop ring to one polygon with one hole on tap, li1 and met1.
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
     - Not yet covered. The jitter row and the budget test of the sizing code will cover it.
   * - B2
     - At ff the ramp core draws over 400 uA at V_EA = 0.30 V, and a mean over the staircase would hide it.
     - serious
     - The branch limit of O2, and supply_ua is the largest average of any one V_EA step.
     - Not yet covered. The supply_current row at ff will cover it.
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
     - Not built yet. The waveform code is to report, over every cycle and step, the dead time furthest from 2 ns by ratio (the greatest of the absolute value of ln(t / 2 ns)), with tests in both orders. Listed under the dead_rise, dead_fall and waveform reader rows.
   * - S4
     - The noise_sizing row checks trnoise sources, but the jitter bench injects trrandom sources, which take other parameters, so an error in their sizing would not show.
     - Nothing to simulate until the noise and jitter benches exist. The case holds for the plan.
     - Not built yet. The noise bench is to use the jitter bench's own trrandom sources, sizing code and sample time, run each source alone at a node that it drives, and report the larger error. Listed under the noise_sizing row.
