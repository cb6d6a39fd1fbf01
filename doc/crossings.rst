Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). Every figure here was made from the tree of commit ca13a14, whose core has a cascode on the fold's output and 56 tail fingers (see the design review, finding K1).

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
     - 283.7
   * - ss, 1.35 V, 125 C
     - 0.218
     - 1
     - 0
     - 221.3
   * - ff, 1.65 V, -40 C
     - 0.142
     - 1
     - 0
     - 351.0

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and so do the two crossing rows: duty_min is 0.230 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. Their 30-sample rows at tt hold in every sample in the same run (duty_min from 0.164 to 0.183, supply from 262.8 uA to 302.2 uA). The duty model is in the design review.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The first twelve are the crossings of the plan, with the passives following the transistors (high R and C with ss, low with ff, nominal with sf and fs). The other 36 take the passives apart from the transistors: every process corner at both supply ends and both temperature ends, with R and C both high and both low. Four such points are crossings of the first twelve already (ss at -40 C with high R and C, and ff at 125 C with low R and C, at both supplies), so they run once. The runs were made with

.. code-block:: sh

   signoff sim signoff/controller.toml sweep
   cp build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice build/crossings/cells_tt.spice
   python3 tools/crossings.py build/crossings/cells_tt.spice --workers 2 --work build/crossings/runs

and took 12.0 minutes on two workers, beside other runs on the machine's other cores. duty_max was 1 at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_min
     - duty_drop_max
     - supply_ua
   * - ss, -40 C, 1.35 V
     - 0.230
     - 0
     - 273.1
   * - ss, -40 C, 1.65 V
     - 0.198
     - 0
     - 293.4
   * - ff, 125 C, 1.65 V
     - 0.150
     - 0
     - 288.2
   * - ff, 125 C, 1.35 V
     - 0.167
     - 0
     - 263.5
   * - sf, -40 C, 1.35 V
     - 0.213
     - 0
     - 263.5
   * - sf, -40 C, 1.65 V
     - 0.183
     - 0
     - 285.4
   * - sf, 125 C, 1.35 V
     - 0.209
     - 0
     - 202.4
   * - sf, 125 C, 1.65 V
     - 0.186
     - 0
     - 222.3
   * - fs, -40 C, 1.35 V
     - 0.176
     - 0
     - 327.0
   * - fs, -40 C, 1.65 V
     - 0.156
     - 0
     - 349.4
   * - fs, 125 C, 1.35 V
     - 0.183
     - 0
     - 284.8
   * - fs, 125 C, 1.65 V
     - 0.160
     - 0
     - 310.1
   * - tt, -40 C, 1.35 V, R and C high
     - 0.221
     - 0
     - 268.9
   * - tt, -40 C, 1.35 V, R and C low
     - 0.165
     - 0
     - 333.1
   * - tt, 125 C, 1.35 V, R and C high
     - 0.220
     - 0
     - 215.2
   * - tt, 125 C, 1.35 V, R and C low
     - 0.168
     - 0
     - 265.4
   * - tt, -40 C, 1.65 V, R and C high
     - 0.195
     - 0
     - 289.8
   * - tt, -40 C, 1.65 V, R and C low
     - 0.143
     - 0
     - 356.3
   * - tt, 125 C, 1.65 V, R and C high
     - 0.197
     - 0
     - 236.2
   * - tt, 125 C, 1.65 V, R and C low
     - 0.148
     - 0
     - 287.1
   * - ss, -40 C, 1.35 V, R and C low
     - 0.177
     - 0
     - 337.6
   * - ss, 125 C, 1.35 V, R and C high
     - 0.218
     - 0
     - 221.3
   * - ss, 125 C, 1.35 V, R and C low
     - 0.172
     - 0
     - 274.9
   * - ss, -40 C, 1.65 V, R and C low
     - 0.145
     - 0
     - 362.3
   * - ss, 125 C, 1.65 V, R and C high
     - 0.194
     - 0
     - 240.5
   * - ss, 125 C, 1.65 V, R and C low
     - 0.147
     - 0
     - 295.4
   * - ff, -40 C, 1.35 V, R and C high
     - 0.215
     - 0
     - 264.6
   * - ff, -40 C, 1.35 V, R and C low
     - 0.158
     - 0
     - 326.9
   * - ff, 125 C, 1.35 V, R and C high
     - 0.224
     - 0
     - 217.0
   * - ff, -40 C, 1.65 V, R and C high
     - 0.192
     - 0
     - 287.0
   * - ff, -40 C, 1.65 V, R and C low
     - 0.142
     - 0
     - 351.0
   * - ff, 125 C, 1.65 V, R and C high
     - 0.201
     - 0
     - 241.2
   * - sf, -40 C, 1.35 V, R and C high
     - 0.248
     - 0
     - 240.3
   * - sf, -40 C, 1.35 V, R and C low
     - 0.186
     - 0
     - 296.6
   * - sf, 125 C, 1.35 V, R and C high
     - 0.244
     - 0
     - 184.8
   * - sf, 125 C, 1.35 V, R and C low
     - 0.181
     - 0
     - 228.3
   * - sf, -40 C, 1.65 V, R and C high
     - 0.215
     - 0
     - 261.0
   * - sf, -40 C, 1.65 V, R and C low
     - 0.156
     - 0
     - 321.0
   * - sf, 125 C, 1.65 V, R and C high
     - 0.217
     - 0
     - 204.4
   * - sf, 125 C, 1.65 V, R and C low
     - 0.160
     - 0
     - 248.6
   * - fs, -40 C, 1.35 V, R and C high
     - 0.204
     - 0
     - 297.8
   * - fs, -40 C, 1.35 V, R and C low
     - 0.153
     - 0
     - 368.9
   * - fs, 125 C, 1.35 V, R and C high
     - 0.211
     - 0
     - 261.8
   * - fs, 125 C, 1.35 V, R and C low
     - 0.162
     - 0
     - 318.5
   * - fs, -40 C, 1.65 V, R and C high
     - 0.182
     - 0
     - 319.3
   * - fs, -40 C, 1.65 V, R and C low
     - 0.135
     - 0
     - 392.3
   * - fs, 125 C, 1.65 V, R and C high
     - 0.184
     - 0
     - 286.8
   * - fs, 125 C, 1.65 V, R and C low
     - 0.140
     - 0
     - 344.5

The figures are ``rrg_core``'s alone, and each of the core's rows holds at every point. The weakest point for duty_low is sf, -40 C, 1.35 V with high R and C (0.248). The core's highest supply is at fs, -40 C, 1.65 V with low R and C (392.3 uA). The supply row is the modulator's, and with ``rrg_deadtime`` driving 100 fF on each command the modulator exceeds 400 uA at that point. duty_drop_max stays under 1e-14 everywhere.

These points stay outside CI. A signoff corner of their own would judge every row there, which the locked pending list does not allow while a row misses, and signoff takes the transistor process only from the locked corners, so the sf and fs points cannot be rows. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
