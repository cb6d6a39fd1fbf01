# louver

louver is a Python generator of SKY130 analog layout primitives. Each cell is a typed, frozen dataclass (a MOS row, a current mirror, a tap ring, a MIM array, a threshold inverter, an assembly of placed cells, and later differential pairs, poly resistors and delay cells) that refuses an illegal size before anything is drawn. `make` turns every cell into one SPICE subcircuit, one GDS cell drawn with `klayout.db` on the sky130A layers, and one LEF macro. No kit PCell, kit cell or Magic device generator is used in a cell. `tools/kit_compare.py` runs the kit's Magic generator only to set our rows beside its own for the record.

We prove the generator on a real block: the comparator-less reactive-ramp PWM modulator of a 30 MHz buck controller on a 1.5 V rail, and its supply monitor.

## Set-up

On a machine with the sky130A kit under `$PDK_ROOT`, two commands do all the set-up:

```
make        # builds build/{spice,gds,lef}/CELL.* and merges them into build/louver.*
make test   # runs the tests (pytest)
```

`make ringcheck` holds every built cell to the guard-ring rule of `louver/ringcheck.py`, which extraction cannot see: each tap loop closed on tap and on its li1 strap, nfets in a p-tap loop, pfets in an n-well closed by an n-tap loop, a deep n-well's p-tap loop inside its n-tap loop, and every device inside a loop. It prints `ring open` or `device outside ring` with the cell and place, and fails.

`make prelayout` runs the sweep and step benches on the schematics at tt, ss and ff (`signoff sim signoff/controller.toml sweep --schematic --samples 0`, and the same for `step`). It fails while the sweep prints no dead-time figures, and `.ci/run` lets that stand through `tools/prelayout.py` only for rows that no bench prints yet and that are pending; a measured miss, a crashed bench or a run cut short fails CI. `python -m louver size` prints the duty model's prediction against V_EA at each corner with the modulator gain dD/dV_EA.

`make lock` copies the locked specification from `../shared/lock` without its pending list. `.ci/run` is what CI runs: it installs what it needs, builds, tests, runs the ring rule, prints `signoff/pending` and signs off.

## Sign-off

The project needs the `signoff` command, which runs the kit's KLayout and Magic DRC, Magic-and-netgen LVS, extraction, the LEF checks and the specification's benches, and judges every row of `signoff/controller.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the one list of open items, which CI prints.

```
signoff run signoff/controller.toml
```

## Benches

`signoff` runs each bench once for every corner and mismatch sample, on the extracted netlist. The `sweep` bench steps VEA into `rrg_core` from `vea_lo` to `vea_hi` in 75 mV steps (50 mV with `-D form=full`). Each step is held for two clock periods to settle and three to measure (three and five in the full form). A second run then fills in 10 mV steps inside every interval whose duty reaches between 0.80 and 1. `benches/sweep.py` takes the cell's port order from the netlist's `.subckt` line and holds EN high, and it reads the raw files with `louver/waveform.py`, so no figure comes from a `.meas`. Both benches simulate a copy of the netlist in their run folder in which `louver/netlist.py` has merged the transistors of one subcircuit that share all four nodes, the model and every parameter into one instance with `m` and `mult` set to their number. The kit's models scale mismatch by 1/sqrt(mult), so a merged group draws as its fingers do together, and a transistor whose four nodes are one net is left out. The extracted core's 371 transistors become 113 instances, and a cycle costs about a third as much (`doc/budget.rst`).

| Figure | Meaning |
|---|---|
| `duty_min`, `duty_max` | least and greatest step duty, a step's duty being the mean over its measured periods of the time PWM spends above VDD/2 |
| `duty_drop_max` | largest fall of duty from one step to the next, in rising VEA order, 0 where it never falls |
| `duty_mid` | duty at the step nearest the middle of the VEA range |
| `supply_ua` | largest average VDD current over the measured periods of any one step |
| `model_error_pct` | at tt only, the largest error of `louver/rrg.py` against the steps whose duty is below 1 |

The `step` bench finds its points at its own corner and sample. A DC run gives the static charging current into RAMP over the VEA range, the threshold of rrg_inv and the capacitance on RAMP, and Eq. 4 of the paper with the reset added turns them into estimates of VEA for a ladder of duties. Eq. 4 leaves out the charging mirror's late turn-on after the reset, so one short transient holds every estimate for three cycles, and the bench takes the levels measured nearest a duty of 0.4 and of 0.85, and as the top point the highest level above 0.85 whose cycles all fall and agree within 0.01. Above the top point lies the knee, the least VEA whose duty reaches 0.995. Between a duty of 0.99 and 1 (under 0.5 mV of VEA) RAMP reaches the threshold as CLKP rises, PWM falls just before the reset, within it or not at all, and the duty is most sensitive there to the state in which the charging path starts each ramp. Search transients narrow the knee from the check's levels to within 50 uV, each holding six levels for four cycles. At most two further searches below the knee narrow to within 25 uV the level whose settled duty lies nearest 0.9895, in the middle of the band from 0.989 to 0.990 where a cycle held at a duty of 1 lies more than 0.01 above the final duty; each holds its first level twice, since a run's first hold still reads high from the DC operating point, and five more, for eight cycles each, and reads the last four. CLKP comes from the kit's `sky130_fd_sc_hd__clkinv_4`, driven by a pulse with 50 ps edges, because the clock's edge decides where PWM falls against the reset near a duty of 1. After 30 cycles at `vea_lo` the bench steps VEA between `vea_lo` and `vea_hi`, between the 0.4 and 0.85 points and between the 0.85 and top points, both ways, just after CLKP falls and in the middle of the ramp, with one move from `vea_lo` to the 0.4 point. It then steps from the 0.4 and the 0.85 points into the knee, landing 10 ns and 28 ns after CLKP rises, and back, and from 45 mV below the level of 0.9895 into it, landing 28 ns after CLKP rises. Each step is held for eight whole cycles.

| Figure | Meaning |
|---|---|
| `settle_cycles` | the largest, over every step, of the whole cycles after the step's own cycle before every later cycle's duty lies within 0.01 of the final duty, the mean of the hold's last four cycles. A hold whose last four cycles spread past 0.01 about their mean, or creep by more than 0.005 from one pair to the next, has no final duty, and the bench fails. |
| `duty_top` | the duty of the top point, printed beside the count so that the 30 samples show mismatch acting even where each settles in the same number of cycles; no row reads it |

## Layout of the repository

| Path | Contents |
|---|---|
| `louver/tech.py` | layers, the 5 nm grid, rule values and device limits of sky130A |
| `louver/bins.py` | each model's length and width bins, generated by `tools/bins.py` from the kit |
| `louver/primitives/` | `Mos`, `Mirror`, `DiffPair`, `Ring`, `MimArray`, `Resistor`, `ThresholdInverter` and `DelayCell`, with the shared finger row in `row.py` |
| `louver/assembly.py` | placed instances of other cells, the nets between their pins, explicit wires and via stacks, and `Channels`, which drops met2 from pins to tracks above and below a row |
| `louver/ringcheck.py` | the guard-ring rule, run on a built GDS |
| `louver/writers/` | the SPICE, GDS and LEF writers |
| `louver/ports.py` | the check that LEF pins follow the subcircuit's ports |
| `designs/` | the cells of this release: primitives in `primitives.py`, the ramp core in `rrg.py`, the dead-time controller and its delay in `deadtime.py`, and rows at the edges of what the generator accepts in `edges.py` |
| `louver/waveform.py` | our reader of ngspice raw files, and the duty, supply, dead-time and overlap figures computed from the samples |
| `louver/netlist.py` | the merge of parallel fingers that the benches simulate |
| `louver/rrg.py` | the duty model (Eq. 2 to 4 of the paper with the reset time, and the lag of the switch's closing and the charging mirror's turn-on, straight in 1/I between transient points), on device tables in `louver/rrg_fits.py` that `tools/fits.py` writes, and the sizing code, which checks the transconductor candidates and the core as drawn (`python3 -m louver.rrg candidates` or `drawn`) at every point with the passives apart |
| `benches/` | the signoff benches: `sweep.py` fills `sweep.sp` with a staircase of V_EA and computes the figures, and `step.py` finds its points with `step_dc.sp` and steps V_EA in `step.sp` |
| `benches/study/` | short decks run by `tools/study.py`, among them `rrg_core_op.sp`, the ramp core's operating point, `bias_startup.sp` and `bias_enable.sp`, the tail reference's start-up and enable at one point, and `ready_timer.sp`, READY's rise after EN on the schematic; `deadtime.sp` and `en_rise.sp` are templates that `tools/deadtime.py` and `tools/startup.py` fill |
| `tools/` | `bins.py`, which writes `louver/bins.py`, `study.py`, which runs a deck of `benches/study/` at one corner, `fits.py`, which writes the duty model's tables, `crossings.py`, which runs the sweep at the corner crossings and at every process corner with the passives apart, `candidates.py`, which writes the tables of the transconductor candidates that `python3 -m louver.rrg candidates` compares, `kit_compare.py`, which sets our rows beside the kit's generator, `convergence.py`, which chooses the benches' simulator settings (`doc/budget.rst`), `deadtime.py`, which runs the dead-time controller alone at the corners, the crossings and 30 samples (`doc/deadtime.rst`), `startup.py`, which runs the extracted core from EN's rise at the corners and crossings, and `prelayout.py`, which lets a failing `make prelayout` stand in CI only where signoff ran to its end and every row it missed is pending |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with our inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the CI budget, the crossings, the dead-time controller and its start-up hold, the notes on the finger row and the ring fault and, later, the datasheets |

## Cells

| Cell | What it is |
|---|---|
| `nfet_w042_l015_f1`, `nfet_w1_l015_f2`, `nfet_w2_l05_f3` | nfet_01v8_lvt rows in a p-tap ring |
| `pfet_w042_l035_f1`, `pfet_w2_l05_f4` | pfet_01v8_lvt rows in an n-well closed by an n-tap ring |
| `rrg_mirror` | the ramp generator's charging mirror, pfet_01v8_lvt, k = 1, common centroid |
| `pair_pfet_w4_l035_u4`, `pair_nfet_w2_l05_u2` | differential pairs in one row: four 4/0.35 um pfet_01v8_lvt units a side in common centroid, and two 2/0.5 um nfet_01v8_lvt units a side interdigitated |
| `ring_ptap`, `ring_ntap` | the two tap rings on their own |
| `mim_2x2_w5` | 2 by 2 sky130_fd_pr__cap_mim_m3_1 units of 5 by 5 um on one bottom plate, in a p-tap ring |
| `res_w035_l0705_s5`, `res_w141_l10_s1` | res_xhigh_po strings in a p-tap ring: five 0.35 by 0.705 um segments with four taps (24.9 kOhm at tt, taps at fifths), and one 1.41 by 10 um segment |
| `rrg_inv` | the ramp core's threshold inverter, 0.527 V at tt, an nfet row beside a pfet row, each in its ring |
| `ring_dnw` | the deep n-well ring on its own: a p-tap loop for the isolated p-well inside an n-tap loop on an n-well ring over the deep n-well's edge |
| `rrg_core` | the ramp core: the pfet pair against V_R (a res_xhigh_po divider at 0.40 VDD with about 16 pF of gate), its tail and V_GS/R reference with start-up and enable, the fold mirror with a cascode on its output, the switch that PWM opens and the dump diode that takes the fold's current while it is open, the charging mirror, the reset switches, C_R (0.86 pF of plates), the threshold inverter with the pfet that sets its output while CLKP is high, two buffer stages, and the bias-ready timer that gives READY, its NMOS in a deep n-well |
| `delay_rise_s2` | a `DelayCell` on its own: two stages that pass a falling input at once and delay a rising one by about 10 ns at tt on the schematic; the extracted cell, driven by a kit inverter with no load, delays it by 12.8 ns |
| `rrg_delay` | the dead-time controller's delay: two stages of 0.42/0.65 um slow devices that pass a rising input at once and delay a falling one, loaded by the wiring and the next gates alone |
| `rrg_deadtime` | the dead-time controller: a NOR3 for each switch command, fed by a NAND3 of PWM (or its inverse) with EN and READY, by the other command's gate output and by that output through `rrg_delay`, and two buffer stages for 100 fF on each of SW_T and SW_B, in a p-tap guard ring |
| `edge_*` | rows at the edges of what the generator accepts: dummies at the least length of each model, the tallest rows of 20.2 um fingers that the ring alone keeps within the latch-up reach, and a 1000.005 um wide finger |

A `Mos` row has the ports `D G S B`, a `Mirror` `IN OUT S B` (IN is the diode-connected reference), a `DiffPair` `GA GB DA DB S B`, a `Ring` `B` (a `dnw` ring `B N`, N being the deep n-well's tap), a `MimArray` `TOP BOT B` (top plate first), a `Resistor` `A Z T1 ... B` (the ends, then the taps in order along the string), a `ThresholdInverter` `IN OUT VDD VSS`, and a `DelayCell` `IN OUT VDD VSS`. Dummy fingers have their gates on `S`.

Every source and drain column of a row carries metal1 over its contacts, joined to the source bus below the row or the drain bus above it. The gates are contacted at the top. With an odd finger count the diffusion stops at the last drain and the dummies on that side stand on field oxide, so that no dummy sits beside a drain. A row whose source or drain would lie more than 14.915 um from every contact of its ring (LU.2, LU.3) is refused, because a row has no tap inside its ring. `doc/finger_row.rst` gives the reasons and sets our rows beside the kit's own device generator.

| `rrg_core` port | Function |
|---|---|
| `VEA` | error-amplifier voltage, 0.30 V to 1.05 V; a higher VEA gives less charging current and a longer duty |
| `CLKP` | clock pulse; holds RAMP at ground while high |
| `EN` | high lets the core run; low turns the tail off and holds RAMP at ground |
| `PWM` | high from the clock pulse until the ramp crosses the inverter's threshold |
| `RAMP` | the ramp node, top plate of C_R |
| `READY` | low while EN is low and for a few microseconds after EN rises, until a copy of the reference's current has charged a MOS capacitor past an inverter's threshold, which at the corners and crossings comes after the tail's gate line has settled; in mismatch at ss, -40 C, 1.35 V it can rise before the duty has settled (`doc/deadtime.rst`); high in any operating point with EN high |
| `VDD`, `VSS` | 1.5 V rail and ground; VSS also taps the substrate and the isolated p-well |

| `rrg_deadtime` port | Function |
|---|---|
| `PWM` | the core's PWM; SW_T follows it and SW_B its inverse |
| `EN`, `READY` | both high let the outputs switch; either low holds SW_T and SW_B low |
| `SW_T`, `SW_B` | high-side and low-side switch commands, each rising about 2 ns after the other has fallen (1.3 ns to 3.5 ns on the extracted cell over the corners and crossings, `doc/deadtime.rst`) |
| `VDD`, `VSS` | 1.5 V rail and ground; VSS also taps the substrate |
