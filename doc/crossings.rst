Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). Every figure here was made from the tree of commit 50bc098, whose core sets TH while CLKP is high and has eight plates of C_R (see the design review, the threshold's set and a smaller C_R).

At the three corners
--------------------

From ``signoff run signoff/controller.toml``, on the netlists that signoff extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_min
     - duty_max
     - duty_drop_max
     - supply_ua
   * - tt, 1.50 V, 27 C
     - 0.181
     - 1
     - 0
     - 285.5
   * - ss, 1.35 V, 125 C
     - 0.240
     - 1
     - 0
     - 221.6
   * - ff, 1.65 V, -40 C
     - 0.140
     - 1
     - 0
     - 353.9

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and so do the two crossing rows: duty_min is 0.242 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. Their 30-sample rows at tt hold in every sample in the same run (duty_min from 0.174 to 0.188, supply from 270.4 uA to 305.3 uA). The duty model is in the design review.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The first twelve are the crossings of the plan, with the passives following the transistors (high R and C with ss, low with ff, nominal with sf and fs). The other 36 take the passives apart from the transistors: every process corner at both supply ends and both temperature ends, with R and C both high and both low. Four such points are crossings of the first twelve already (ss at -40 C with high R and C, and ff at 125 C with low R and C, at both supplies), so they run once. The runs were made with

.. code-block:: sh

   signoff run signoff/controller.toml
   cp build/signoff/controller/spec/sweep/tt/cells.spice build/crossings/cells_tt.spice
   python3 tools/crossings.py build/crossings/cells_tt.spice --workers 2 --work build/crossings/runs

and took 14.1 minutes on two workers, on a machine busy with other runs. They ran on the working tree that became 50bc098 before the sweep bench's stop moved a quarter period past its last cycle, a change that leaves the figures at the three corners the same to six digits in ``signoff run signoff/controller.toml`` at 50bc098. duty_max was 1 at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_min
     - duty_drop_max
     - supply_ua
   * - ss, -40 C, 1.35 V
     - 0.242
     - 0
     - 274.5
   * - ss, -40 C, 1.65 V
     - 0.199
     - 0
     - 295.8
   * - ff, 125 C, 1.65 V
     - 0.150
     - 0
     - 288.0
   * - ff, 125 C, 1.35 V
     - 0.175
     - 0
     - 263.3
   * - sf, -40 C, 1.35 V
     - 0.222
     - 0
     - 264.7
   * - sf, -40 C, 1.65 V
     - 0.182
     - 0
     - 287.6
   * - sf, 125 C, 1.35 V
     - 0.223
     - 0
     - 202.6
   * - sf, 125 C, 1.65 V
     - 0.188
     - 0
     - 222.9
   * - fs, -40 C, 1.35 V
     - 0.184
     - 0
     - 329.4
   * - fs, -40 C, 1.65 V
     - 0.155
     - 0
     - 352.3
   * - fs, 125 C, 1.35 V
     - 0.200
     - 0
     - 283.9
   * - fs, 125 C, 1.65 V
     - 0.165
     - 0
     - 309.5
   * - tt, -40 C, 1.35 V, R and C high
     - 0.227
     - 0
     - 270.6
   * - tt, -40 C, 1.35 V, R and C low
     - 0.173
     - 0
     - 334.6
   * - tt, 125 C, 1.35 V, R and C high
     - 0.232
     - 0
     - 215.8
   * - tt, 125 C, 1.35 V, R and C low
     - 0.181
     - 0
     - 265.1
   * - tt, -40 C, 1.65 V, R and C high
     - 0.188
     - 0
     - 292.2
   * - tt, -40 C, 1.65 V, R and C low
     - 0.147
     - 0
     - 359.3
   * - tt, 125 C, 1.65 V, R and C high
     - 0.195
     - 0
     - 236.9
   * - tt, 125 C, 1.65 V, R and C low
     - 0.155
     - 0
     - 287.5
   * - ss, -40 C, 1.35 V, R and C low
     - 0.183
     - 0
     - 339.4
   * - ss, 125 C, 1.35 V, R and C high
     - 0.240
     - 0
     - 221.6
   * - ss, 125 C, 1.35 V, R and C low
     - 0.186
     - 0
     - 273.9
   * - ss, -40 C, 1.65 V, R and C low
     - 0.153
     - 0
     - 364.8
   * - ss, 125 C, 1.65 V, R and C high
     - 0.202
     - 0
     - 241.1
   * - ss, 125 C, 1.65 V, R and C low
     - 0.159
     - 0
     - 295.1
   * - ff, -40 C, 1.35 V, R and C high
     - 0.213
     - 0
     - 266.7
   * - ff, -40 C, 1.35 V, R and C low
     - 0.165
     - 0
     - 329.3
   * - ff, 125 C, 1.35 V, R and C high
     - 0.224
     - 0
     - 216.9
   * - ff, -40 C, 1.65 V, R and C high
     - 0.178
     - 0
     - 289.3
   * - ff, -40 C, 1.65 V, R and C low
     - 0.140
     - 0
     - 353.9
   * - ff, 125 C, 1.65 V, R and C high
     - 0.189
     - 0
     - 240.7
   * - sf, -40 C, 1.35 V, R and C high
     - 0.257
     - 0
     - 241.7
   * - sf, -40 C, 1.35 V, R and C low
     - 0.193
     - 0
     - 298.0
   * - sf, 125 C, 1.35 V, R and C high
     - 0.255
     - 0
     - 185.2
   * - sf, 125 C, 1.35 V, R and C low
     - 0.195
     - 0
     - 228.2
   * - sf, -40 C, 1.65 V, R and C high
     - 0.208
     - 0
     - 262.9
   * - sf, -40 C, 1.65 V, R and C low
     - 0.160
     - 0
     - 323.2
   * - sf, 125 C, 1.65 V, R and C high
     - 0.213
     - 0
     - 205.0
   * - sf, 125 C, 1.65 V, R and C low
     - 0.167
     - 0
     - 249.1
   * - fs, -40 C, 1.35 V, R and C high
     - 0.209
     - 0
     - 300.2
   * - fs, -40 C, 1.35 V, R and C low
     - 0.162
     - 0
     - 371.2
   * - fs, 125 C, 1.35 V, R and C high
     - 0.226
     - 0
     - 261.2
   * - fs, 125 C, 1.35 V, R and C low
     - 0.178
     - 0
     - 316.9
   * - fs, -40 C, 1.65 V, R and C high
     - 0.175
     - 0
     - 322.1
   * - fs, -40 C, 1.65 V, R and C low
     - 0.138
     - 0
     - 395.6
   * - fs, 125 C, 1.65 V, R and C high
     - 0.185
     - 0
     - 286.2
   * - fs, 125 C, 1.65 V, R and C low
     - 0.148
     - 0
     - 343.4

Every row holds at every point. The weakest point for duty_low is sf, -40 C, 1.35 V with high R and C (0.257), and the highest supply is at fs, -40 C, 1.65 V with low R and C (395.6 uA), 4.4 uA under the 400 uA row. duty_drop_max stays under 1e-14 everywhere.

These points stay outside CI. A signoff corner of their own would judge every row there, which the locked pending list does not allow while a row misses, and signoff takes the transistor process only from the locked corners, so the sf and fs points cannot be rows. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
