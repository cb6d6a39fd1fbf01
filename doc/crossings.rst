Duty against V_EA, at the corners and their crossings
======================================================

The sweep bench steps VEA into the extracted ``rrg_core`` from 0.30 V to 1.05 V at 30 MHz and measures the duty of PWM at each step (see the README for the bench). The core now holds the transconductor referred to V_R (see the design review), and every figure here was made from the tree of commit 331fe6e.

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
     - 0.164
     - 1
     - 0
     - 296.3
   * - ss, 1.35 V, 125 C
     - 0.259
     - 1
     - 0
     - 227.5
   * - ff, 1.65 V, -40 C
     - 0.111
     - 1
     - 0
     - 369.9

duty_low, duty_high, duty_monotonic and supply_current hold at all three corners, and their 30-sample rows at tt hold in every sample (duty_min from 0.151 to 0.172, supply from 281.0 uA to 329.2 uA). The two crossing rows hold too: duty_min is 0.218 at ss, -40 C and 1.35 V, and duty_max is 1 at ff, 125 C and 1.65 V. The least margins are on duty_low at ss (0.041) and on the supply at ff (30 uA), which is where the choice of C_R and of the tail's size came from (see the design review). The duty model (``louver/rrg.py``, refitted to this core) agrees with the sweep at tt within 7.8%.

Both planted faults of the sweep were run by the same ``signoff run``. With V_R's side feeding the fold, duty_drop_max rises to 0.268 at tt, 0.173 at ss and 0.258 at ff, so duty_monotonic fails at every corner. With the charging mirror's ratio doubled, duty_max stays 1 at all three corners, because the pair steers its whole tail away at the top of the range, and duty_min only falls (0.111 at tt, 0.172 at ss, 0.075 at ff). That fault can no longer break duty_high, and it stays open on the pending list.

At the crossings
----------------

Each crossing runs the same bench on the netlist that signoff extracted for tt, with the kit's models for that crossing. The passives follow the transistors as at the locked corners (high R and C with ss, low with ff), and they are nominal with sf and fs. The runs were made with

.. code-block:: sh

   signoff sim signoff/controller.toml sweep --corner tt --samples 0 --out build/signoff/controller.sim.sweep
   python3 tools/crossings.py build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice --workers 3

.. list-table::
   :header-rows: 1

   * - Crossing
     - duty_min
     - duty_max
     - supply_ua
   * - ss, v.35 V, -40 C
     - 0.218
     - 1
     - 285.3
   * - ss, v.65 V, -40 C
     - 0.182
     - 1
     - 306.5
   * - ff, v.65 V, 125 C
     - 0.145
     - 1
     - 289.5
   * - ff, v.35 V, 125 C
     - 0.183
     - 1
     - 265.2
   * - sf, v.35 V, -40 C
     - 0.184
     - 1
     - 273.7
   * - sf, v.65 V, -40 C
     - 0.153
     - 1
     - 297.1
   * - sf, v.35 V, 125 C
     - 0.223
     - 1
     - 206.9
   * - sf, v.65 V, 125 C
     - 0.192
     - 1
     - 226.3
   * - fs, v.35 V, -40 C
     - 0.166
     - 1
     - 344.8
   * - fs, v.65 V, -40 C
     - 0.137
     - 1
     - 368.1
   * - fs, v.35 V, 125 C
     - 0.259
     - 1
     - 281.7
   * - fs, v.65 V, 125 C
     - 0.181
     - 1
     - 307.8

duty_drop_max was 0 at every crossing, within rounding, and no crossing misses a row. The least margin is on duty_low at fs, 125 C and 1.35 V (0.259), where the slow pfets of the pair and the tail meet the hot end, and on the supply at fs, -40 C and 1.65 V (368.1 uA), where the reference runs highest. The first core with a bare M1 missed four of these crossings.

The two crossing rows of ``signoff/controller.toml``, ``cross_ss_cold_duty_low`` and ``cross_ff_hot_duty_high``, are judged by every ``signoff run`` and now hold. The sf and fs crossings still cannot be rows, because signoff takes the transistor process only from the locked corners and a row's ``at`` sets only the supply, the temperature and parameters. The power_on bench, which the plan also runs at every crossing, waits for the supply monitor.
