Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). Every figure here was made from the tree of commit 0522351, whose core has a cascode on the fold's output, 56 tail fingers and two 2/0.15 um fingers on CLKP in the switch control (see the design review, findings K1 and K2).

At the three corners
--------------------

From ``signoff sim signoff/controller.toml sweep``, on the netlists that signoff extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_min
     - duty_max
     - duty_drop_max
     - supply_ua
   * - tt, 1.50 V, 27 C
     - 0.174
     - 1
     - 0
     - 284.0
   * - ss, 1.35 V, 125 C
     - 0.221
     - 1
     - 0
     - 222.0
   * - ff, 1.65 V, -40 C
     - 0.142
     - 1
     - 0
     - 351.2

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and so do the two crossing rows: duty_min is 0.231 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. Their 30-sample rows at tt hold in every sample in the same run (duty_min from 0.165 to 0.183, supply from 263.2 uA to 302.4 uA). The duty model is in the design review.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The first twelve are the crossings of the plan, with the passives following the transistors (high R and C with ss, low with ff, nominal with sf and fs). The other 36 take the passives apart from the transistors: every process corner at both supply ends and both temperature ends, with R and C both high and both low. Four such points are crossings of the first twelve already (ss at -40 C with high R and C, and ff at 125 C with low R and C, at both supplies), so they run once. The runs were made with

.. code-block:: sh

   signoff sim signoff/controller.toml sweep
   cp build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice build/crossings/cells_tt.spice
   python3 tools/crossings.py build/crossings/cells_tt.spice --workers 3 --work build/crossings/runs

and took 3.9 minutes on three workers, beside other runs on the machine's other cores. duty_max was 1 at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_min
     - duty_drop_max
     - supply_ua
   * - ss, -40 C, 1.35 V
     - 0.231
     - 0
     - 273.4
   * - ss, -40 C, 1.65 V
     - 0.199
     - 0
     - 293.7
   * - ff, 125 C, 1.65 V
     - 0.151
     - 0
     - 288.1
   * - ff, 125 C, 1.35 V
     - 0.168
     - 0
     - 263.8
   * - sf, -40 C, 1.35 V
     - 0.214
     - 0
     - 263.7
   * - sf, -40 C, 1.65 V
     - 0.183
     - 0
     - 285.6
   * - sf, 125 C, 1.35 V
     - 0.210
     - 0
     - 202.7
   * - sf, 125 C, 1.65 V
     - 0.187
     - 0
     - 222.3
   * - fs, -40 C, 1.35 V
     - 0.176
     - 0
     - 327.3
   * - fs, -40 C, 1.65 V
     - 0.157
     - 0
     - 349.6
   * - fs, 125 C, 1.35 V
     - 0.186
     - 0
     - 285.6
   * - fs, 125 C, 1.65 V
     - 0.161
     - 0
     - 310.5
   * - tt, -40 C, 1.35 V, R and C high
     - 0.221
     - 0
     - 269.1
   * - tt, -40 C, 1.35 V, R and C low
     - 0.166
     - 0
     - 333.3
   * - tt, 125 C, 1.35 V, R and C high
     - 0.222
     - 0
     - 215.6
   * - tt, 125 C, 1.35 V, R and C low
     - 0.169
     - 0
     - 265.9
   * - tt, -40 C, 1.65 V, R and C high
     - 0.195
     - 0
     - 290.0
   * - tt, -40 C, 1.65 V, R and C low
     - 0.144
     - 0
     - 356.5
   * - tt, 125 C, 1.65 V, R and C high
     - 0.198
     - 0
     - 236.3
   * - tt, 125 C, 1.65 V, R and C low
     - 0.149
     - 0
     - 287.1
   * - ss, -40 C, 1.35 V, R and C low
     - 0.178
     - 0
     - 337.9
   * - ss, 125 C, 1.35 V, R and C high
     - 0.222
     - 0
     - 222.0
   * - ss, 125 C, 1.35 V, R and C low
     - 0.175
     - 0
     - 275.6
   * - ss, -40 C, 1.65 V, R and C low
     - 0.146
     - 0
     - 362.5
   * - ss, 125 C, 1.65 V, R and C high
     - 0.195
     - 0
     - 240.7
   * - ss, 125 C, 1.65 V, R and C low
     - 0.148
     - 0
     - 295.6
   * - ff, -40 C, 1.35 V, R and C high
     - 0.215
     - 0
     - 264.8
   * - ff, -40 C, 1.35 V, R and C low
     - 0.159
     - 0
     - 327.2
   * - ff, 125 C, 1.35 V, R and C high
     - 0.225
     - 0
     - 217.3
   * - ff, -40 C, 1.65 V, R and C high
     - 0.192
     - 0
     - 287.1
   * - ff, -40 C, 1.65 V, R and C low
     - 0.142
     - 0
     - 351.2
   * - ff, 125 C, 1.65 V, R and C high
     - 0.201
     - 0
     - 241.0
   * - sf, -40 C, 1.35 V, R and C high
     - 0.249
     - 0
     - 240.5
   * - sf, -40 C, 1.35 V, R and C low
     - 0.187
     - 0
     - 296.8
   * - sf, 125 C, 1.35 V, R and C high
     - 0.246
     - 0
     - 185.0
   * - sf, 125 C, 1.35 V, R and C low
     - 0.183
     - 0
     - 228.7
   * - sf, -40 C, 1.65 V, R and C high
     - 0.215
     - 0
     - 261.1
   * - sf, -40 C, 1.65 V, R and C low
     - 0.156
     - 0
     - 321.1
   * - sf, 125 C, 1.65 V, R and C high
     - 0.218
     - 0
     - 204.4
   * - sf, 125 C, 1.65 V, R and C low
     - 0.161
     - 0
     - 248.7
   * - fs, -40 C, 1.35 V, R and C high
     - 0.205
     - 0
     - 298.1
   * - fs, -40 C, 1.35 V, R and C low
     - 0.154
     - 0
     - 369.2
   * - fs, 125 C, 1.35 V, R and C high
     - 0.214
     - 0
     - 262.5
   * - fs, 125 C, 1.35 V, R and C low
     - 0.164
     - 0
     - 319.1
   * - fs, -40 C, 1.65 V, R and C high
     - 0.183
     - 0
     - 319.6
   * - fs, -40 C, 1.65 V, R and C low
     - 0.136
     - 0
     - 392.5
   * - fs, 125 C, 1.65 V, R and C high
     - 0.185
     - 0
     - 287.0
   * - fs, 125 C, 1.65 V, R and C low
     - 0.141
     - 0
     - 344.8

The figures are ``rrg_core``'s alone, and each of the core's rows holds at every point. The weakest point for duty_low is sf, -40 C, 1.35 V with high R and C (0.249). The core's highest supply is at fs, -40 C, 1.65 V with low R and C (392.5 uA). The supply row is the modulator's, and with ``rrg_deadtime`` driving 100 fF on each command the modulator exceeds 400 uA at that point. duty_drop_max stays under 1e-14 everywhere.

These points stay outside CI. A signoff corner of their own would judge every row there, which the locked pending list does not allow while a row misses, and signoff takes the transistor process only from the locked corners, so the sf and fs points cannot be rows. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
