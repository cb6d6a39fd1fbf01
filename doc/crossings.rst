Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). Every figure here was made from the tree of commit 9b56570, whose core has the fold of sixteen 16/1 um fingers a side and the tail of 58 fingers of 8/1 um (see the design review, the core after the review of the core as drawn).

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
     - 0.135
     - 1
     - 0
     - 278.2
   * - ss, 1.35 V, 125 C
     - 0.207
     - 1
     - 0
     - 215.6
   * - ff, 1.65 V, -40 C
     - 0.089
     - 1
     - 0
     - 345.6

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and their 30-sample rows at tt hold in every sample (duty_min from 0.126 to 0.143, supply from 256.8 uA to 299.4 uA). The two crossing rows hold too: duty_min is 0.201 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. The duty model (``louver/rrg.py``, refitted to this core) agrees with the sweep at tt within 7.8%.

The planted fault ``ramp_sense_inverted`` is caught by the same run (duty_drop_max from 0.228 to 0.343 at the three corners). With the charging mirror's ratio doubled, duty_max stays 1 at all three corners, because the pair steers its whole tail away at the top of the range, and duty_min only falls (0.084 at tt, 0.127 at ss, 0.056 at ff). That fault still cannot break duty_high and stays open on the pending list.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The first twelve are the crossings of the plan, with the passives following the transistors (high R and C with ss, low with ff, nominal with sf and fs). The other 36 take the passives apart from the transistors: every process corner at both supply ends and both temperature ends, with R and C both high and both low. Four such points are crossings of the first twelve already (ss at -40 C with high R and C, and ff at 125 C with low R and C, at both supplies), so they run once. The runs were made with

.. code-block:: sh

   signoff sim signoff/controller.toml sweep --corner tt --samples 0 --out build/signoff/controller.sim.sweep
   python3 tools/crossings.py build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice --workers 3

duty_max was 1 at every point.

.. list-table::
   :header-rows: 1

   * - Point
     - duty_min
     - duty_drop_max
     - supply_ua
   * - ss, -40 C, 1.35 V
     - 0.201
     - 0
     - 267.4
   * - ss, -40 C, 1.65 V
     - 0.156
     - 0
     - 287.4
   * - ff, 125 C, 1.65 V
     - 0.102
     - 0
     - 276.0
   * - ff, 125 C, 1.35 V
     - 0.126
     - 0
     - 253.1
   * - sf, -40 C, 1.35 V
     - 0.166
     - 0
     - 256.0
   * - sf, -40 C, 1.65 V
     - 0.128
     - 0
     - 278.1
   * - sf, 125 C, 1.35 V
     - 0.173
     - 0
     - 195.9
   * - sf, 125 C, 1.65 V
     - 0.140
     - 0
     - 215.2
   * - fs, -40 C, 1.35 V
     - 0.142
     - 0
     - 323.0
   * - fs, -40 C, 1.65 V
     - 0.112
     - 0
     - 344.9
   * - fs, 125 C, 1.35 V
     - 0.160
     - 0
     - 271.9
   * - fs, 125 C, 1.65 V
     - 0.124
     - 0.017
     - 294.9
   * - tt, -40 C, 1.35 V, R and C high
     - 0.183
     - 0
     - 264.6
   * - tt, -40 C, 1.35 V, R and C low
     - 0.121
     - 0
     - 326.0
   * - tt, 125 C, 1.35 V, R and C high
     - 0.195
     - 0
     - 209.9
   * - tt, 125 C, 1.35 V, R and C low
     - 0.133
     - 0
     - 257.0
   * - tt, -40 C, 1.65 V, R and C high
     - 0.144
     - 0
     - 285.0
   * - tt, -40 C, 1.65 V, R and C low
     - 0.095
     - 0
     - 349.5
   * - tt, 125 C, 1.65 V, R and C high
     - 0.159
     - 0
     - 229.7
   * - tt, 125 C, 1.65 V, R and C low
     - 0.107
     - 0
     - 278.0
   * - ss, -40 C, 1.35 V, R and C low
     - 0.134
     - 0
     - 329.1
   * - ss, 125 C, 1.35 V, R and C high
     - 0.207
     - 0
     - 215.6
   * - ss, 125 C, 1.35 V, R and C low
     - 0.141
     - 0
     - 265.3
   * - ss, -40 C, 1.65 V, R and C low
     - 0.102
     - 0
     - 353.4
   * - ss, 125 C, 1.65 V, R and C high
     - 0.167
     - 0
     - 234.0
   * - ss, 125 C, 1.65 V, R and C low
     - 0.113
     - 0
     - 285.3
   * - ff, -40 C, 1.35 V, R and C high
     - 0.169
     - 0
     - 261.6
   * - ff, -40 C, 1.35 V, R and C low
     - 0.112
     - 0
     - 321.8
   * - ff, 125 C, 1.35 V, R and C high
     - 0.185
     - 0
     - 208.8
   * - ff, -40 C, 1.65 V, R and C high
     - 0.135
     - 0
     - 283.2
   * - ff, -40 C, 1.65 V, R and C low
     - 0.089
     - 0
     - 345.6
   * - ff, 125 C, 1.65 V, R and C high
     - 0.151
     - 0
     - 230.8
   * - sf, -40 C, 1.35 V, R and C high
     - 0.204
     - 0
     - 234.3
   * - sf, -40 C, 1.35 V, R and C low
     - 0.134
     - 0
     - 287.8
   * - sf, 125 C, 1.35 V, R and C high
     - 0.211
     - 0
     - 179.5
   * - sf, 125 C, 1.35 V, R and C low
     - 0.141
     - 0
     - 220.3
   * - sf, -40 C, 1.65 V, R and C high
     - 0.158
     - 0
     - 254.6
   * - sf, -40 C, 1.65 V, R and C low
     - 0.103
     - 0
     - 312.4
   * - sf, 125 C, 1.65 V, R and C high
     - 0.172
     - 0
     - 198.4
   * - sf, 125 C, 1.65 V, R and C low
     - 0.114
     - 0.027
     - 240.4
   * - fs, -40 C, 1.35 V, R and C high
     - 0.173
     - 0
     - 295.1
   * - fs, -40 C, 1.35 V, R and C low
     - 0.116
     - 0
     - 363.4
   * - fs, 125 C, 1.35 V, R and C high
     - 0.192
     - 0
     - 250.1
   * - fs, 125 C, 1.35 V, R and C low
     - 0.133
     - 0
     - 303.8
   * - fs, -40 C, 1.65 V, R and C high
     - 0.137
     - 0
     - 315.9
   * - fs, -40 C, 1.65 V, R and C low
     - 0.091
     - 0
     - 386.9
   * - fs, 125 C, 1.65 V, R and C high
     - 0.150
     - 0
     - 272.7
   * - fs, 125 C, 1.65 V, R and C low
     - 0.103
     - 0
     - 327.7

duty_low and supply_current hold at every point. The weakest point for duty_low is sf, 125 C, 1.35 V with high R and C (0.211), where the slow pfets of the tail meet the hot end and the high resistor. The strongest for the supply is fs, -40 C, 1.65 V with low R and C (386.9 uA), where the fast pfets of the tail meet the cold end and the low resistor. On the core of commit 9f6e46f the same bench gave 0.307 at fs, 125 C, 1.35 V with high R and C, a miss of duty_low, and 414.1 uA at fs, -40 C, 1.65 V with low R and C, a miss of supply_current.

Two points miss duty_monotonic:

* fs, 125 C, 1.65 V: duty_drop_max 0.017. The 10 mV steps rise from 0.635 at V_EA = 0.790 V to 0.914 at 0.800 V and 1 at 0.810 V, and the coarse step at 0.825 V then reads 0.983.
* sf, 125 C, 1.65 V with low R and C: duty_drop_max 0.027, in the same way.

Both are the charging path's memory of finding T1. Near a duty of 1 the duty depends on the step before, because the ramp's burst of current at its start shrinks as PWM's low time shrinks, and the sweep's two settling cycles do not cover the creep. The fine steps, coming from below, lock at 1, while the coarse step after them comes from 0.75 V and reads under 1. They are listed as ``louver:miss:cross_fs_hot_1v65`` and ``louver:miss:cross_sf_hot_1v65_rc_low`` and wait for the mended charging path, which the step bench will judge.

These points stay outside CI. A signoff corner of their own would judge every row there, which the locked pending list does not allow while a row misses, and signoff takes the transistor process only from the locked corners, so the sf and fs points cannot be rows. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
