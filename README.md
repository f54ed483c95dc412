# achene-loop

achene-loop sizes the analog core of an integer-N charge-pump PLL on SKY130 and proves each sizing on a block that it draws, lays out and signs off. The reference design is the clock source of an ultrasound transmit beamformer: a PLL whose 8 to 12 MHz reference is multiplied by 16. Release 1 is `cp_filter`, the charge pump with its capacitance-multiplied loop filter. Its four cells are laid out: `cap_multiplier`, which carries the loop filter's large capacitor, `charge_pump`, which also biases the multiplier, `dc_servo`, which holds the multiplier's DC error current at zero, and the top cell `cp_filter`, which places the three with the loop filter's R and C3.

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

`doc/results.md` holds the spec table of the 2-core CI run at commit c292643 (see Timed CI runs). In that run drc, lvs and pex pass for all four cells, each extracted with wire resistance, and every row of cp_filter runs on its extracted netlist. The charge pump's rows are met at all seven corners: `mismatch_0v9` (at most 0.129 %, at ss_cold), `mismatch_0v9_mc` (at most 0.93 % over 40 samples), `mismatch_range` (at most 0.192 %, at ff_cold), `supply_sensitivity` (at most 0.071 %) and `icp_prediction` (1.0001 to 1.0008). The multiplier, biased by the charge pump, meets `ceff_ratio` (least 20.81), `ceff_ratio_mc` (least 20.34), `impedance_phase` (worst lag 61.97 deg at ss_hot), `ceff_prediction` (0.991 to 1.007), `ceff_ratio_range`, `impedance_phase_range` (61.88 deg at ss_hot, VMULT 0.4 V), `ceff_ratio_supply` (least 20.72) and `impedance_phase_supply` (least 61.83 deg at ss_hot with VDD = 1.62 V and VMULT = 1.4 V). Its lag at 1 kHz (stretch row `multiplier_phase_1k`) is 6.4 deg at ff_hot with VDD = 1.62 V and VMULT = 1.4 V and 32 to 50 deg at the supply points with more headroom: below a few kHz the uncascoded source makes the multiplier resistive (Design review findings, finding 29). On the extracted cp_filter these rows are met: `supply_current` (at most 193.5 uA, ff_hot), `control_leak` (at most 2.05 %, ff_hot), `control_leak_supply` (at most 2.85 %, ss_hot with VDD = 1.62 V), `control_leak_mc` (at most 6.26 %, sample 39, all 40 samples with a value), `servo_unity_gain` (at most 56.3 Hz, ss_cold), `servo_unity_gain_supply` (at most 60.2 Hz, ss_cold with VDD = 1.98 V) and `servo_recovery` (at most 2.01 ms, ss_hot). On the schematic the same rows read 194.2 uA, 2.06 %, 2.97 %, 4.46 %, 56.8 Hz, 60.6 Hz and 2.02 ms (2-core CI run at c4720d5); the leak over the samples moved because the mismatch draws follow the netlist's device order, which the layout changed. After a step of VCTRL across the range the current through R falls under 10 % of Icp within 4.4 to 9.2 ms at six corners (stretch row `servo_tracking`, slowest at tt_hot; the figure is good to about 1.5 ms, see Benches). At tt_cold the transient stops at the DN edge with "Timestep too small" (trouble with node ibias), so the row has no figure there (at tt in the 8-core run at 0513026, from another extraction of the same layout); the other ways tried each stopped at another corner (see Notes). The stretch row `area` reads 178,675 um2 against at most 30,000. The servo's offset over the 40 samples has a sigma of 1.16 times the tool's prediction at tt (stretch row `servo_offset_sigma_samples`). `mismatch_prediction` has no bench in the configuration; its stand-in, the stretch row `mismatch_sigma_samples`, reads 0.936. `loop_margin` and `loop_margin_nominal` have no bench yet. All seven faults are caught. Every row, cell, fault and view of the specification that is not met or not built is open in `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`, which is not a sign-off.
