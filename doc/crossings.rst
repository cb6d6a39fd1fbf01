Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). This core still has the bare M1 whose source is the rail, so the figures below show the spread that the transconductor issue has to take out. Every figure here was made from the tree of commit e0bd031.

At the three corners
--------------------

From ``signoff run signoff/controller.toml``, on the netlist that signoff extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_min
     - duty_max
     - duty_drop_max
     - supply_ua
   * - tt, 1.50 V, 27 C
     - 0.200
     - 1
     - 0
     - 162.0
   * - ss, 1.35 V, 125 C
     - 0.332
     - 1
     - 0
     - 158.7
   * - ff, 1.65 V, -40 C
     - 0.113
     - 1
     - 0
     - 164.6

duty_high, duty_monotonic and supply_current hold at all three corners, and their 30-sample rows at tt hold in every sample (duty_min from 0.196 to 0.205, supply from 160.6 uA to 163.5 uA). duty_low misses at ss. There the M1 branch gives 142 uA into 1.87 pF on RAMP, which is C_R with the extracted routing and the devices on the node. On a trial copy, an M1 21% wider only brought the figure to 0.307, so the branch needs more than a wider M1. We left the core as it is, because the transconductor issue replaces this branch. The duty model (``louver/rrg.py``) agrees with the sweep at tt within 2.08%, and ``python -m louver size`` predicts 0.331 at ss for V_EA = 0.30 V.

The two planted faults are caught by the rows that they guard. With the charging mirror's ratio doubled, duty_max falls to 0.613 at ff. With V_EA driving the fold mirror directly, duty_drop_max rises to 0.427 at tt.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The passives follow the transistors as at the locked corners (high R and C with ss, low with ff), and they are nominal with sf and fs. The runs were made with

.. code-block:: sh

   signoff run signoff/controller.toml
   python3 tools/crossings.py build/signoff/controller/spec/sweep/tt/cells.spice --workers 4

.. list-table::
   :header-rows: 1

   * - Crossing
     - duty_min
     - duty_max
     - supply_ua
     - Misses
   * - ss, 1.35 V, -40 C
     - 0.462
     - 1
     - 150.9
     - duty_low
   * - ss, 1.65 V, -40 C
     - 0.202
     - 1
     - 183.5
     -
   * - ff, 1.65 V, 125 C
     - 0.128
     - 0.391
     - 194.8
     - duty_high
   * - ff, 1.35 V, 125 C
     - 0.193
     - 1
     - 157.1
     -
   * - sf, 1.35 V, -40 C
     - 0.450
     - 1
     - 124.7
     - duty_low
   * - sf, 1.65 V, -40 C
     - 0.186
     - 1
     - 156.7
     -
   * - sf, 1.35 V, 125 C
     - 0.290
     - 1
     - 136.8
     -
   * - sf, 1.65 V, 125 C
     - 0.177
     - 0.967
     - 170.6
     -
   * - fs, 1.35 V, -40 C
     - 0.242
     - 1
     - 157.5
     -
   * - fs, 1.65 V, -40 C
     - 0.131
     - 0.935
     - 188.9
     -
   * - fs, 1.35 V, 125 C
     - 0.229
     - 1
     - 185.0
     -
   * - fs, 1.65 V, 125 C
     - 0.150
     - 0.417
     - 228.3
     - duty_high

duty_drop_max was 0 at every crossing, within rounding. Four crossings miss, all in the way that the plan expects of a rail-referred M1. At the cold end and 1.35 V, M1's gate drive at V_EA = 0.30 V is too small (100 uA at ss against 142 uA at 125 C), and at the hot end and 1.65 V it carries too much at V_EA = 1.05 V (88.6 uA at ff against 29.7 uA at -40 C).

The two ss and ff misses are rows of their own in ``signoff/controller.toml``, ``cross_ss_cold_duty_low`` and ``cross_ff_hot_duty_high``, pending with these figures. The sf and fs misses cannot be rows yet. signoff takes the transistor process only from the locked corners, and a row's ``at`` sets only the supply, the temperature and parameters: a trial row with ``at = {process = "sf"}`` ran the ss models. They stand in the reason of ``louver:study:crossings`` instead. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
