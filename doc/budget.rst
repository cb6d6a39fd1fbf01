CI budget
=========

CI must end within 60 minutes on two cores, and we keep it under 54. The benches' cost is counted in simulated clock cycles of 33.3 ns. At the settings below a cycle of the extracted ``rrg_core`` cost 0.18 to 0.23 core-seconds on the core of 4b58ba9, and 0.32 to 0.49 on the mended core on a busy machine. Every issue that adds a bench updates both tables here from a clean clone on two cores.

Simulator settings
------------------

The sweep and step benches run ``tran`` with a maximum step of 1 ns, no forced time step, and ``.option reltol=2e-4``. These are the cheapest settings at which halving the maximum step moved no step's duty by more than 0.002 and no supply figure by more than 1 uA, at tt, ss and ff. They were chosen by

``python3 tools/convergence.py NETLIST 2n:1e-3 2n:2e-4 1n:1e-3 1n:2e-4 0.5n:1e-4 --workers 6 --edge``

and ``python3 tools/convergence.py NETLIST 1.5n:2e-4 1n:3e-4 1n:5e-4 --workers 3``, where NETLIST is the tt netlist that ``signoff sim signoff/controller.toml sweep --corner tt --samples 0`` extracted from commit 4b58ba9 (the core before the mend of the charging path), with the convergence tool of this change in the working tree. Each row compares the short staircase at the setting with the same run at half the maximum step. The cost is one thread on a machine that ran six such runs at once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Max step
     - reltol
     - Cycles
     - Core-s a cycle
     - Duty moved
     - Supply moved (uA)
     - Verdict
   * - tt
     - 2 ns
     - 1e-3
     - 85
     - 0.134
     - 0.0300
     - 3.2
     - moves
   * - tt
     - 2 ns
     - 2e-4
     - 85
     - 0.181
     - 0.0133
     - 1.0
     - moves
   * - tt
     - 1.5 ns
     - 2e-4
     - 85
     - 0.198
     - 0.0032
     - 0.4
     - moves
   * - tt
     - 1 ns
     - 1e-3
     - 85
     - 0.142
     - 0.0138
     - 2.4
     - moves
   * - tt
     - 1 ns
     - 5e-4
     - 85
     - 0.181
     - 0.0053
     - 1.6
     - moves
   * - tt
     - 1 ns
     - 3e-4
     - 85
     - 0.196
     - 0.0021
     - 0.9
     - moves
   * - tt
     - **1 ns**
     - **2e-4**
     - 85
     - 0.208
     - 0.0008
     - 0.2
     - holds
   * - tt
     - 0.5 ns
     - 1e-4
     - 85
     - 0.304
     - 0.0007
     - 0.1
     - holds
   * - ss
     - 2 ns
     - 2e-4
     - 90
     - 0.172
     - 0.0023
     - 1.0
     - moves
   * - ss
     - 1.5 ns
     - 2e-4
     - 90
     - 0.170
     - 0.0015
     - 0.3
     - holds
   * - ss
     - 1 ns
     - 3e-4
     - 90
     - 0.148
     - 0.0016
     - 0.3
     - holds
   * - ss
     - **1 ns**
     - **2e-4**
     - 90
     - 0.180
     - 0.0008
     - 0.2
     - holds
   * - ff
     - 1.5 ns
     - 2e-4
     - 85
     - 0.236
     - 0.0032
     - 0.5
     - moves
   * - ff
     - 1 ns
     - 3e-4
     - 85
     - 0.241
     - 0.0037
     - 0.7
     - moves
   * - ff
     - **1 ns**
     - **2e-4**
     - 85
     - 0.228
     - 0.0016
     - 0.4
     - holds
   * - ff
     - 0.5 ns
     - 1e-4
     - 85
     - 0.291
     - 0.0012
     - 0.1
     - holds

The chosen setting was checked again on the core that sets TH during the reset and has eight plates of C_R, with ``python3 tools/convergence.py NETLIST 1n:2e-4 --workers 4``, where NETLIST is the tt netlist that ``signoff run signoff/controller.toml`` extracted from the tree of commit 50bc098 (``build/signoff/controller/spec/sweep/tt/cells.spice``), with the sweep deck as it stood before its stop moved a quarter period past the last cycle. It still holds at all three corners: the duty moved by 0.0007 at tt, 0.0011 at ss and 0.0008 at ff, and the supply by 0.3 uA, 0.2 uA and 0.2 uA, at 0.31 to 0.40 core-seconds a cycle on a machine that ran eight or more processes on eight cores.

The same command with ``--edge`` also held a noiseless edge at the step of the highest duty up to 0.85 for 100 cycles after 30 of warm-up. On that core no setting held it under 1 ps at all three corners: at 1 ns and 2e-4 the rms was 1.8 ps at tt, 9.0 ps at ss and 30.9 ps at ff, and 0.5 ns with 1e-4 gave 1.2 ps, 6.7 ps and 0.6 ps. The core of 4b58ba9 carried the charging path's memory (finding T1 of the review), which moves the edge from cycle to cycle by itself, so these figures do not separate the simulator's noise from the circuit's. The edge criterion has to be run again on the mended core before the jitter bench takes its settings.

The target of 0.17 core-seconds a cycle is not reached: the chosen settings cost 0.18 to 0.23 on the core of 4b58ba9, against 0.68 with the forced 50 ps step.

Benches
-------

The cost a cycle is each bench's own ``cost:`` lines on the extracted core of commit ffc02f9, from ``signoff sim signoff/controller.toml sweep --samples 0`` and ``signoff sim signoff/controller.toml step --corner tt --samples 30 -j 1``, on a machine that ran eight to ten such processes on eight cores at the time, which inflates the figures. The step bench's chain costs more a cycle than the sweep, because every step of VEA is an edge of 0.2 ns that the simulator must follow.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles a run
     - Runs in CI
     - Core-s a cycle
   * - ``sweep``
     - 55 coarse, and 30 to 65 fine
     - 35 (3 corners, 2 crossing rows, 30 samples), 3 on the schematics and 6 under the faults
     - 0.32 to 0.49
   * - ``step``
     - 42 in the check and 147 in the chain
     - 33 (3 corners, 30 samples) and 3 on the schematics
     - 0.32 to 0.40

Stages of .ci/run
-----------------

Measured on a clean clone of ffc02f9 beside ``../shared`` with ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``, which took 45.2 minutes. The wall minutes of the first four stages come from the time stamps of the run's output, and the signoff checks are the seconds that signoff reports for each. signoff runs some checks side by side, so its checks add up to more than the 34.7 wall minutes that it took.

.. list-table::
   :header-rows: 1

   * - Stage
     - Minutes
   * - pip, and ``make -j2`` of every cell
     - 1.0
   * - ``make test`` (pytest on both cores)
     - 5.5
   * - ``make ringcheck``
     - 0.1
   * - ``make prelayout`` (sweep and step on the schematics at tt, ss and ff)
     - 4.0
   * - signoff: DRC
     - 1.5
   * - signoff: extraction
     - 2.1
   * - signoff: LVS
     - 2.1
   * - signoff: spec (sweep 35 runs, step 33 runs)
     - 32.2
   * - signoff: faults (two sweeps at three corners, and the ring rule)
     - 4.8

The clean clone of 99c9481, with the step bench's levels moved off CLKP's edge, took 49.6 minutes with the same command: spec 2061 s, faults 312 s, DRC 80 s, extraction and LVS 110 s each, and pytest 323 s. The core of this tree, with TH set during the reset and eight plates of C_R, runs the same benches with the same cycles; on a machine shared with other runs its spec took 746 s on eight cores (``signoff run signoff/controller.toml``, tree of 50bc098), and 1052 s in an earlier run of the same core beside the refit of the duty model.

The step bench takes about 18 of the spec's 32 minutes. The jitter, noise and power_on benches and the whole modulator do not fit in the 9 minutes left under 54 at these costs, so the next benches need a cheaper cycle or fewer cycles, and the sweep's 35 runs and the step's 33 are the first place to look.
