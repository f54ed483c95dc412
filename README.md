# achene-loop

achene-loop sizes the analog core of an integer-N charge-pump PLL on SKY130 and proves each sizing on a block that it draws, lays out and signs off. The reference design is the clock source of an ultrasound transmit beamformer: a PLL whose 8 to 12 MHz reference is multiplied by 16. Release 1 is `cp_filter`, the charge pump with its capacitance-multiplied loop filter. Its four cells are laid out: `cap_multiplier`, which carries the loop filter's large capacitor, `charge_pump`, which also biases the multiplier, `dc_servo`, which holds the multiplier's DC error current at zero, and the top cell `cp_filter`, which places the three with the loop filter's R and C3.

## The block

cp_filter takes UP and DN from a phase-frequency detector and drives the VCO's control node VCTRL. The charge pump sources or sinks Icp into VCTRL. The loop filter is R in series with the multiplied capacitor C1 = (M + 1) C at VMULT, with C3 from VCTRL to ground, and the DC servo holds the multiplier's DC error current at zero so that no DC current flows in R. The committed design point (`design/cp_filter.json`, from `make design` on 2026-12-21; doc/sizing.md) has:

| Item | Value |
|---|---|
| Icp | 6.5 uA, 13/20 of IBIAS |
| R | 15.94 kOhm, res_xhigh_po_1p41 |
| C1 = Ceff | 290.6 pF: a MiM C of 13.84 pF multiplied by M + 1 = 20 (21.0 predicted with the plates' own coupling) |
| C3 | 8.84 pF of MiM |
| Zero, crossover and pole at 200 MHz/V | 34.4 kHz, 200 kHz and 1164 kHz |
| Supply current, VDD plus IBIAS | 193.5 uA at most over the corners (measured) |

## What you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, and the benches held against the specification at every corner. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | Device models (`libs.tech/combined/sky130.lib.spice`), Magic's device generators, xschem symbols |
| ngspice, xschem, Magic, netgen | Tables and benches, schematic netlists, layout |
| Python 3.11 with venv, GNU make | The tool, in `.venv`, with numpy, scipy, sympy, jinja2, spicelib, klayout, matplotlib and pytest from PyPI |
| tclsh (Debian package `tcl`) | The tests of the layout library's placement procedures, which run them without Magic; `.ci/run` installs it where it is missing, as it does make |

## Set-up

Two commands do all the set-up on a fresh machine:

```
make        # the main job on the default design: tables, loop, sizing, schematics, layout, checks, signoff run
make test   # installs what it needs, builds from source, runs the tests and the whole sign-off
```

`.ci/run` calls `make test` from an empty HOME and prints the open items of `signoff/pending` at the end.

## How the flow runs

Each step writes a file that the next one reads.

| Step | Command | Output |
|---|---|---|
| Device tables | `achene-loop tables` | `build/tables/CORNER.npz`: ID/W, gm/ID, gds/ID, Vth, Vdsat, Cgg/W, overlap and junction capacitance and the drain junction's current of nfet_01v8 and pfet_01v8, and the MiM's capacitance per area; `build/tables/pelgrom.json`: the Vth mismatch coefficients from the tool's own mismatch runs |
| Loop | `achene-loop loop` | Icp, C1, R, C3, the zero, pole, crossover and margins over the ranges, and the supply current, written into the design point `design/cp_filter.json` |
| Sizing | `achene-loop size` | the rest of `design/cp_filter.json` (the multiplier at the C of the loop values, the charge pump under the key `charge_pump` at the loop's Icp, the DC servo under `dc_servo`, and R and C3 of the top cell under `cp_filter`), and `design/cp_filter.params.spice` (sizes that the benches read) |
| Schematics | `achene-loop schematic` | the sizes and figures in the drawn sheets `xschem/cap_multiplier.sch`, `xschem/charge_pump.sch`, `xschem/dc_servo.sch` and `xschem/cp_filter.sch`, and their symbols `.sym` |
| Layout parameters | `achene-loop layout` | `design/cp_filter.tcl`, read by `layout/cap_multiplier.tcl`, `layout/charge_pump.tcl` and `layout/dc_servo.tcl` |
| Netlists and GDS | `make build` | `build/xschem/CELL.spice` for the four cells and `build/gds/CELL.gds` for the three that are laid out |
| Layout checks | `make checks` | the common-centroid check of the mirror array, `checks/centroid.py`, and the guard-ring check of the charge pump, `checks/guard_ring.py`, on the built GDS |
| Sign-off | `make signoff` | `build/signoff/cp_filter/`, with `spec/table.md` |
| Report | `achene-loop results` | `doc/results.md`, the spec table of the last sign-off run, and the loop filter's plots `doc/loop_impedance.png` and `doc/loop_bode.png` from its cpf_loop runs |

`make design` runs the loop, sizing, schematic and layout-parameter steps, which rewrite committed files; `make sizing` runs all but the loop step, which is how a fault's build regenerates the design point. `make build` and `make test` never rewrite them; the test `tests/test_reproduction.py` checks that the generators still make the committed files, so run `make design` and commit after you change a target or the tool.

The corners, and the Kvco and reference ranges, margins, least Ceff ratio and supply limit that the loop step holds, come from the locked limits file, `signoff/cp_filter.limits.toml`, and are never retyped. `make lock` copies the locked specification from the shared folder; CI never runs it. The tool refuses a kit that is not on the machine, a corner that is not in the limits file, a missing or stale table and a garbled targets file, with a message and without writing anything.

## Ports

### Ports of cp_filter

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IBIAS | input | current | 10 uA sunk | reference current into the charge pump's diode-connected mirror |
| UP | input | 1.8 V CMOS | VSS to VDD | high sources Icp into VCTRL |
| DN | input | 1.8 V CMOS | VSS to VDD | high sinks Icp from VCTRL |
| VCTRL | output | node | 0.4 to 1.4 V | the loop filter node that drives the VCO |
| VMULT | analog | node | 0.4 to 1.4 V | the multiplied-capacitor node, for test |

Each port is labelled on a metal3 pin that reaches the cell's top edge, at the right end of the routing channel, in the order of the table from the left, 1.4 um apart.

### Ports of charge_pump

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IBIAS | input | current | 10 uA sunk | reference current into the diode-connected mirror |
| UP | input | 1.8 V CMOS | VSS to VDD | high sources Icp into VCTRL |
| DN | input | 1.8 V CMOS | VSS to VDD | high sinks Icp from VCTRL |
| VCTRL | output | current | 0.4 to 1.4 V | the loop filter node |
| IMULT | output | current | 6.5 uA sunk, above about 0.3 V | bias of cap_multiplier, into its IREF pin |

### Ports of cap_multiplier

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IREF | input | current | I0 (6.5 uA) sunk, 0.60 to 0.89 V at VDD = 1.8 V (predicted at the seven corners), and 0.18 V lower at 1.62 V | the pfet mirror's diode; the charge pump's IMULT sinks I0 from it |
| TRIM | input | voltage | near the IREF voltage | gate of the trim pfet MPT, from the DC servo; the benches tie it to IREF |
| VMULT | analog | node | 0.4 to 1.4 V | the multiplied capacitor, R's far end in cp_filter |

### Ports of dc_servo

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IBIAS | input | voltage | the charge pump's IBIAS node, about 0.56 V at tt | gate of the servo's bias units, which mirror the charge pump's reference |
| VCTRL | input | voltage | VSS to VDD | the loop filter node, one end of R |
| VMULT | input | voltage | VSS to VDD | the multiplied capacitor, R's other end |
| TRIM | output | voltage | about 0 V to VDD - 0.3 V | the integrator, to the multiplier's trim pfets |

## Results

The figures below come from the 2-core CI run at commit 9db44f2 (`bash .ci/run` on a clean clone), in which drc, lvs and pex pass for all four cells, each extracted with wire resistance, and every row of cp_filter runs on its extracted netlist at the seven corners of the locked limits. `doc/results.md` holds that run's whole spec table. The verdict is `SIGNOFF OPEN`, which is not a sign-off: every row, cell, fault and view of the specification that is not met or not built is open in `signoff/pending` with its reason.

| Row | Limit | Worst on the extracted cell | Where |
|---|---|---|---|
| `mismatch_0v9`, UP/DOWN mismatch at VCTRL = 0.9 V | at most 2 % | 0.129 % | ss_cold |
| `mismatch_0v9_mc`, the same over 40 samples | at most 2 % | 0.934 % | sample 33 |
| `mismatch_range`, over VCTRL = 0.4 to 1.4 V | at most 5 % | 0.192 % | ff_cold |
| `supply_sensitivity`, VDD 1.62 to 1.98 V | at most 5 % | 0.071 % | ff_cold |
| `icp_prediction` | 0.8 to 1.2 | 1.0001 to 1.0008 | tt_hot |
| `ceff_ratio`, Ceff at 1 kHz over C | at least 16 | 20.81 | ss_cold |
| `ceff_ratio_mc`, the same over 40 samples | at least 16 | 20.34 | sample 40 |
| `ceff_ratio_range` and `ceff_ratio_supply` | at least 16 | 20.72 | ss_cold, VMULT = 0.4 V |
| `impedance_phase`, lag from 20 to 500 kHz | at least 60 deg | 61.97 deg | ss_hot |
| `impedance_phase_range` | at least 60 deg | 61.88 deg | ss_hot, VMULT = 0.4 V |
| `impedance_phase_supply` | at least 60 deg | 61.83 deg | ss_hot, VDD = 1.62 V, VMULT = 1.4 V |
| `ceff_prediction` | 0.8 to 1.2 | 0.991 to 1.007 | ss_cold |
| `supply_current`, VDD plus IBIAS | at most 250 uA | 193.5 uA | ff_hot |
| `control_leak`, DC current into VCTRL, servo closed | at most 10 % of Icp | 2.05 % | ff_hot |
| `control_leak_supply` | at most 10 % of Icp | 2.85 % | ss_hot, VDD = 1.62 V |
| `control_leak_mc`, over 40 samples | at most 10 % of Icp | 6.26 % | sample 39 |
| `servo_unity_gain` | at most 100 Hz | 56.3 Hz | ss_cold |
| `servo_unity_gain_supply` | at most 100 Hz | 60.2 Hz | ss_cold, VDD = 1.98 V |
| `servo_recovery` | at most 50 ms | 2.01 ms | ss_hot |
| `loop_margin`, Kvco 100 to 300 MHz/V, reference 8 to 12 MHz | at least 45 deg | 48.58 deg | ss_cold, 300 MHz/V, 8 MHz, VCTRL = 0.4 V |
| `loop_margin_nominal`, 200 MHz/V at tt | at least 55 deg | 64.24 deg | 8 MHz |
| `mismatch_prediction`, 400 copies in one deck | 0.8 to 1.2 | not measured | does not fit ngspice's memory; the stand-in over 40 samples reads 0.936 |

The stretch rows: `area` reads 178,675 um2 against at most 30,000; `multiplier_phase_1k` reads 6.4 deg at ff_hot with VDD = 1.62 V and VMULT = 1.4 V and up to 49.7 deg elsewhere, because below a few kHz the uncascoded source makes the multiplier resistive (doc/sizing.md); `servo_tracking` reads 3.9 to 9.2 ms at five corners, and its transient stopped at ff_cold and tt_cold (doc/benches.md, Known trouble); `charge_sharing_step`, `output_noise` and `supply_ripple` have no bench yet. All seven faults of the specification are caught.

### Loop filter

The filter's impedance at VCTRL at tt, measured by cpf_loop on the extracted cell with the servo closed and R at its card's temperature factor, against the loop step's ideal R, C1 and C3:

![Impedance of cp_filter at VCTRL at tt](doc/loop_impedance.png)

Below about 20 kHz the multiplier turns resistive, so the phase rises above the ideal filter's -90 deg. About 1.1 pF more than C3 sits at VCTRL (the charge pump's switches and buffer, the servo's inputs and the wiring), which lowers the pole, and the multiplier's own lag falls from 84 deg at 100 kHz to 73 deg at 355 kHz; the phase peak lies about 1.5 deg under the ideal filter's. The open loop at the least margin of all 30 corner, Kvco and reference points:

![Open loop at the least margin](doc/loop_bode.png)

The least margin sits at the highest crossover, ss_cold with 300 MHz/V, where R is 1.37 times its value at tt and the half-period delay at 8 MHz costs 8.3 deg at 367 kHz. The loop step's ideal filter gives 52.3 deg there; the capacitance at VCTRL and the multiplier's lag take the rest (doc/benches.md, Loop margin). `achene-loop results` writes both plots from the last sign-off run.

## Further documents

| Document | Contents |
|---|---|
| `doc/sizing.md` | the device tables, the loop step and the sizing of each cell, with the committed design point's values |
| `doc/layout.md` | how each cell is drawn, RC extraction and its cost, the centroid and guard-ring checks |
| `doc/benches.md` | what each bench runs and prints, the starts of the top cell's benches, the loop margin study and known trouble |
| `doc/verification.md` | the faults, the tests and their known misses, the time budget of CI and the timed CI runs |
| `doc/design_review.rst` | the design review's findings with the test or run that covers each |
| `doc/results.md` | the spec table of the last recorded sign-off run, written by `achene-loop results` |
