Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). Every figure here was made from the tree of commit ffc02f9, whose core has the mended charging path (see the design review, the charging path after the review).

At the three corners
--------------------

From ``signoff sim signoff/controller.toml sweep --samples 0``, on the netlists that signoff extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - duty_min
     - duty_max
     - duty_drop_max
     - supply_ua
   * - tt, 1.50 V, 27 C
     - 0.146
     - 1
     - 0
     - 288.2
   * - ss, 1.35 V, 125 C
     - 0.224
     - 1
     - 0
     - 225.3
   * - ff, 1.65 V, -40 C
     - 0.099
     - 1
     - 0
     - 357.4

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and so do the two crossing rows: duty_min is 0.224 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. Their 30-sample rows at tt hold in every sample in ``signoff run signoff/controller.toml`` on a clean clone of the same commit (duty_min from 0.139 to 0.152, supply from 273.6 uA to 310.4 uA). The duty model (``louver/rrg.py``) still holds the tables fitted to the core of 4b58ba9 and misses the mended core by 32.1% at tt, so model_agreement is pending again.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The first twelve are the crossings of the plan, with the passives following the transistors (high R and C with ss, low with ff, nominal with sf and fs). The other 36 take the passives apart from the transistors: every process corner at both supply ends and both temperature ends, with R and C both high and both low. Four such points are crossings of the first twelve already (ss at -40 C with high R and C, and ff at 125 C with low R and C, at both supplies), so they run once. The runs were made with

.. code-block:: sh

   signoff sim signoff/controller.toml sweep --samples 0 --out build/signoff/sweep_new
   python3 tools/crossings.py build/signoff/sweep_new/spec/sweep/tt/cells.spice --workers 3

and took 8.9 minutes on three workers. duty_max was 1 at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_min
     - duty_drop_max
     - supply_ua
   * - ss, -40 C, 1.35 V
     - 0.224
     - 0
     - 278.8
   * - ss, -40 C, 1.65 V
     - 0.170
     - 0
     - 299.4
   * - ff, 125 C, 1.65 V
     - 0.107
     - 0
     - 291.5
   * - ff, 125 C, 1.35 V
     - 0.137
     - 0
     - 265.5
   * - sf, -40 C, 1.35 V
     - 0.194
     - 0
     - 267.1
   * - sf, -40 C, 1.65 V
     - 0.146
     - 0
     - 290.2
   * - sf, 125 C, 1.35 V
     - 0.193
     - 0
     - 205.0
   * - sf, 125 C, 1.65 V
     - 0.151
     - 0
     - 226.3
   * - fs, -40 C, 1.35 V
     - 0.154
     - 0
     - 332.9
   * - fs, -40 C, 1.65 V
     - 0.118
     - 0
     - 356.1
   * - fs, 125 C, 1.35 V
     - 0.173
     - 0
     - 286.6
   * - fs, 125 C, 1.65 V
     - 0.128
     - 0
     - 312.3
   * - tt, -40 C, 1.35 V, R and C high
     - 0.203
     - 0
     - 274.6
   * - tt, -40 C, 1.35 V, R and C low
     - 0.139
     - 0
     - 336.6
   * - tt, 125 C, 1.35 V, R and C high
     - 0.209
     - 0
     - 219.7
   * - tt, 125 C, 1.35 V, R and C low
     - 0.146
     - 0
     - 267.2
   * - tt, -40 C, 1.65 V, R and C high
     - 0.155
     - 0
     - 296.3
   * - tt, -40 C, 1.65 V, R and C low
     - 0.105
     - 0
     - 361.0
   * - tt, 125 C, 1.65 V, R and C high
     - 0.164
     - 0
     - 241.8
   * - tt, 125 C, 1.65 V, R and C low
     - 0.113
     - 0
     - 290.3
   * - ss, -40 C, 1.35 V, R and C low
     - 0.154
     - 0
     - 341.3
   * - ss, 125 C, 1.35 V, R and C high
     - 0.224
     - 0
     - 225.3
   * - ss, 125 C, 1.35 V, R and C low
     - 0.158
     - 0
     - 275.5
   * - ss, -40 C, 1.65 V, R and C low
     - 0.115
     - 0
     - 366.1
   * - ss, 125 C, 1.65 V, R and C high
     - 0.173
     - 0
     - 245.2
   * - ss, 125 C, 1.65 V, R and C low
     - 0.121
     - 0
     - 297.0
   * - ff, -40 C, 1.35 V, R and C high
     - 0.184
     - 0
     - 270.7
   * - ff, -40 C, 1.35 V, R and C low
     - 0.126
     - 0
     - 331.2
   * - ff, 125 C, 1.35 V, R and C high
     - 0.197
     - 0
     - 221.0
   * - ff, -40 C, 1.65 V, R and C high
     - 0.146
     - 0
     - 295.0
   * - ff, -40 C, 1.65 V, R and C low
     - 0.099
     - 0
     - 357.4
   * - ff, 125 C, 1.65 V, R and C high
     - 0.154
     - 0
     - 246.1
   * - sf, -40 C, 1.35 V, R and C high
     - 0.235
     - 0
     - 245.1
   * - sf, -40 C, 1.35 V, R and C low
     - 0.159
     - 0
     - 299.2
   * - sf, 125 C, 1.35 V, R and C high
     - 0.234
     - 0
     - 188.7
   * - sf, 125 C, 1.35 V, R and C low
     - 0.160
     - 0
     - 229.6
   * - sf, -40 C, 1.65 V, R and C high
     - 0.177
     - 0
     - 266.6
   * - sf, -40 C, 1.65 V, R and C low
     - 0.119
     - 0
     - 324.6
   * - sf, 125 C, 1.65 V, R and C high
     - 0.183
     - 0
     - 209.5
   * - sf, 125 C, 1.65 V, R and C low
     - 0.125
     - 0
     - 251.6
   * - fs, -40 C, 1.35 V, R and C high
     - 0.186
     - 0
     - 304.8
   * - fs, -40 C, 1.35 V, R and C low
     - 0.128
     - 0
     - 373.5
   * - fs, 125 C, 1.35 V, R and C high
     - 0.205
     - 0
     - 264.5
   * - fs, 125 C, 1.35 V, R and C low
     - 0.145
     - 0
     - 318.6
   * - fs, -40 C, 1.65 V, R and C high
     - 0.143
     - 0
     - 327.2
   * - fs, -40 C, 1.65 V, R and C low
     - 0.097
     - 0
     - 398.2
   * - fs, 125 C, 1.65 V, R and C high
     - 0.154
     - 0
     - 289.9
   * - fs, 125 C, 1.65 V, R and C low
     - 0.107
     - 0
     - 345.1

Every row holds at every point. The weakest point for duty_low is sf, -40 C, 1.35 V with high R and C (0.235), and the highest supply is at fs, -40 C, 1.65 V with low R and C (398.2 uA), 1.8 uA under the 400 uA row. The two points that missed duty_monotonic through the charging path's memory (fs, 125 C, 1.65 V with nominal passives, and sf, 125 C, 1.65 V with low R and C) now hold, with duty_drop_max under 1e-14.

These points stay outside CI. A signoff corner of their own would judge every row there, which the locked pending list does not allow while a row misses, and signoff takes the transistor process only from the locked corners, so the sf and fs points cannot be rows. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
