# achene-loop

achene-loop sizes the analog core of an integer-N charge-pump PLL on SKY130 and proves each sizing on a block that it draws, lays out and signs off. The reference design is the clock source of an ultrasound transmit beamformer: a PLL whose 8 to 12 MHz reference is multiplied by 16. Release 1 is `cp_filter`, the charge pump with its capacitance-multiplied loop filter. The first cell built is `cap_multiplier`, which carries the loop filter's large capacitor.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, and the benches held against the specification at every corner. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | Device models (`libs.tech/combined/sky130.lib.spice`), Magic's device generators, xschem symbols |
| ngspice, xschem, Magic, netgen | Tables and benches, schematic netlists, layout |
| Python 3.11 with venv, GNU make | The tool, in `.venv`, with numpy, scipy, sympy, jinja2, spicelib and pytest from PyPI |

## Set-up

Two commands do all the set-up on a fresh machine:

```
make        # the main job on the default design: tables, sizing, schematics, layout, signoff run
make test   # installs what it needs, builds from source, runs the tests and the whole sign-off
```

`.ci/run` calls `make test` from an empty HOME and prints the open items of `signoff/pending` at the end.

## How the flow runs

Each step writes a file that the next one reads.

| Step | Command | Output |
|---|---|---|
| Device tables | `achene-loop tables` | `build/tables/CORNER.npz`: ID/W, gm/ID, gds/ID, Vth, Vdsat, Cgg/W, overlap and junction capacitance of nfet_01v8 and pfet_01v8, and the MiM's capacitance per area |
| Sizing | `achene-loop size` | `design/cp_filter.json` (the design point) and `design/cp_filter.params.spice` (sizes that the benches read) |
| Schematics | `achene-loop schematic` | `xschem/cap_multiplier.sch` and `.sym` |
| Layout parameters | `achene-loop layout` | `design/cp_filter.tcl`, read by `layout/cap_multiplier.tcl` |
| Netlists and GDS | `make build` | `build/xschem/cap_multiplier.spice` and `build/gds/cap_multiplier.gds` |
| Sign-off | `make signoff` | `build/signoff/cp_filter/`, with `spec/table.md` |
| Report | `achene-loop results` | `doc/results.md` from the last sign-off run |

`make design` runs the sizing, schematic and layout-parameter steps, which rewrite committed files. `make build` and `make test` never rewrite them; the test `tests/test_reproduction.py` checks that the generators still make the committed files, so run `make design` and commit after you change a target or the tool.

The corners come from the locked limits file, `signoff/cp_filter.limits.toml`, and are never retyped. `make lock` copies the locked specification from the shared folder; CI never runs it. The tool refuses a kit that is not on the machine, a corner that is not in the limits file, a missing or stale table and a garbled targets file, with a message and without writing anything.

### Tables

One ngspice deck a corner holds both devices at 13 lengths from 0.15 to 8 um and six finger widths from 0.5 to 5 um, swept over VGS (25 mV steps), VDS (50 mV steps) and VSB (0, 0.2 and 0.4 V). The corners run in parallel, one ngspice thread each; `--jobs` sets how many at once (default: the cores). A lookup blends the two nearest finger widths in 1/W. The widths matter because the narrow-width effect is large and not smooth in W: with a 5 um table alone, `tests/test_operating_point.py` found the drain bias of the mirror 35 mV off, through the 0.5 um devices of the bias stacks, and with 0.5, 1.5 and 5 um swept, the 0.9 um case of `tests/test_tables.py` was 5.5 % off in ID. Both pass with six widths. Note that every instance carries both `mult` and `m`: the kit's subcircuits use `mult` only to scale mismatch.

### Sizing the multiplier

The capacitor C runs from VMULT (bottom plate) to node A, the input of the sense unit MN0. MN1, 19 units wide, sinks 19 times the capacitor current from VMULT, so VMULT sees C (M + 1) below the mirror's pole. Both mirrors are low-voltage cascode mirrors: the drains of MN0, MN1 and of the pfet source units sit near 0.15 V, set by bias stacks that replicate the cascodes over a linear-region device. The 19 x I0 source is 15 pfet units plus the trim pfet MPT, four units wide, whose gate is the TRIM input; at the nominal trim voltage, which is the mirror's own gate voltage, MPT carries four units' current.

`achene-loop size` reads `design/targets.toml`. For each unit width in the targets it finds the least I0 on a 0.25 uA grid for which the lag lost at 20 kHz and at 500 kHz together stays within one 30 deg budget at the hot corners and the high-capacitance corners, using the admittance

Y = sC (gm0 (M + 1) + s Ca) / (gm0 + s (C + Ca)) + 1/ro

with gm0, Ca and ro from the tables at the solved bias of every branch. Ca holds the gates of the 20 units, the two cascode drains on node A and a wiring allowance; the wiring allowance (150 fF) and the plates' own coupling (5 % of C) were read from the extracted layout. The least I0 wins, then the widest unit. It then sizes the trim for four sigma of the DC error current predicted from the kit's Vth mismatch coefficients, picks the MiM array (the fewest units of at most 30 um by 30 um, in a near-square grid) and the exact 1:19 common-centroid pattern (MN0 at the centre of a 5 x 5 core, five inner dummies whose offsets sum to zero, and a ring of dummies). The design point is written even when a prediction misses a row; the miss is printed.

With C = 12.2 pF, the default until the loop equations arrive, the committed design point has:

| Item | Value |
|---|---|
| I0 | 5.5 uA |
| Mirror unit (MN0, MN1, dummies) | nfet W = 20 um (4 fingers), L = 0.5 um |
| nfet cascode unit | W = 2 um, L = 0.5 um |
| pfet source unit | W = 12 um (3 fingers), L = 1 um |
| pfet cascode unit | W = 6 um (2 fingers), L = 0.5 um |
| MiM | 9 units of 25.88 um by 25.88 um |
| Trim | 4 pfet units, for a predicted error sigma of 4.0 uA |
| VDD current | 118.8 uA at tt, predicted |

### Layout

`layout/cap_multiplier.tcl` draws the cell with Magic's sky130 device generators from `design/cp_filter.tcl`. The 49 mirror units (MN0, 19 MN1 units and 29 dummies) are one generated cell on a regular grid, every other device is drawn unit by unit, and every transistor has its own tap ring. Each net runs on metal2 tracks in the channels between the rows and on a metal3 trunk at the right edge, where the five ports are labelled. The MiM array sits over the transistors, which use only metal1 and metal2 beneath it.

### Benches

`benches/capmult_ac.sp` holds VMULT at `{vmult}` (0.9 V by default) and prints `ceff_ratio_1k`, Ceff at 1 kHz over a reference cap_mim_m3_1 of the design point's size in the same run, and `phase_lag_min_deg`, the least lag from 20 to 500 kHz. Its post script, `benches/capmult_post.py`, prints `ceff_to_prediction` against the design point's prediction for the corner. Until the charge pump exists, the bias input is fed by an ideal current source in the bench and TRIM is tied to IREF.

## Results

`doc/results.md` holds the spec table of the last committed sign-off run. In that run drc, lvs and pex pass for cap_multiplier, and rows `ceff_ratio`, `ceff_ratio_mc`, `impedance_phase` and `ceff_prediction` are met at all seven corners (the mismatch row at tt over 40 samples). Every other row, cell, fault and view of the specification is open in `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## Tests

`make test` runs pytest on the tools and the generated files:

| File | What it checks |
|---|---|
| `tests/test_tables.py` | Table points (ID, gm, gds, Vth, Vdsat, Cgg) against direct ngspice operating points, one of them between swept widths; the MiM fit against the kit's parameters; a garbled table |
| `tests/test_sizing.py` | The admittance model against ngspice for the unit mirror at ss_hot at 20 and 500 kHz (about 56 deg at 500 kHz with I0 = 3.5 uA); the sizing rejects 3.5 uA and accepts 4.5 to 6 uA there; the admittance, error sigma and systematic error against hand calculations; the choice between two candidates in both orders; the lag budget and the largest MiM side just past their limits |
| `tests/test_operating_point.py` | The predicted bias voltages and VDD current against an ngspice operating point of the schematic at tt and ss_hot |
| `tests/test_pattern.py` | The common centroid, a pattern moved by one position, a missing dummy ring |
| `tests/test_inputs.py` | A missing or stale table, a garbled targets file, an unknown corner, the kit `nokit`, and a design point with M = 9 but 19 MN1 units |
| `tests/test_reproduction.py` | The committed design point, schematics and layout parameters against a fresh run of their generators |
| `tests/test_bench.py` | The bench's measurements on stand-ins of known admittance, one with its least lag at 20 kHz and one at 500 kHz |
| `tests/test_post.py` | The post script of capmult_ac against a hand calculation, and with a missing or garbled input |
| `tests/test_report.py` | `achene-loop results` on a sign-off report written for the test, and on a missing or garbled one |

Test inputs written for the project are in `tests/cases`. A test case that fails stays in as a known miss, marked `xfail` with its reason, and is listed here; it does not fail CI. There are no known misses at present.

## Time budget

Each stage of CI has a budget that leaves the whole run well inside 60 minutes on 2 cores. The measured times come from the two runs below.

| Stage | Budget on 2 cores | 2 cores | 8 cores |
|---|---|---|---|
| Python set-up (`.venv` from PyPI) | 3 min | 59 s | 65 s |
| Tables, 7 corners of 156 devices | 6 min | 232 s | 59 s |
| Netlists and GDS | 1 min | 2 s | 2 s |
| pytest | 3 min | 65 s | 68 s |
| `signoff run`, whole | 5 min | about 110 s | about 40 s |
| Sizing (`make design`, not part of CI) | 2 min | not timed | 22 s |
| CI in all | 20 min | 468 s | 236 s |

## Timed CI runs

Both runs were made on this machine (8 cores, 24 GiB) on 2026-12-20, each on a fresh clone of main, with `bash .ci/run` from an empty HOME.

| Run | Commit | Cores | Time | Result |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` | eb719f4 | 2 | 468 s | 47 tests passed; `SIGNOFF OPEN`, every failure on the pending list |
| `bash .ci/run` | 38459d6 | 8 | 236 s | 50 tests passed; `SIGNOFF OPEN`, every failure on the pending list |

In both clones signoff's lock check had nothing to compare, because the clones were not beside the shared folder; in the working tree `signoff lock` passes. `doc/results.md` is the spec table of the 2-core run.

## Notes

spicelib reads the tables' binary raw files. Left to load its traces lazily, it made a pass over the file for each of the 625 traces (11 s and 8 GB for one 13 MB sweep), so the tool names the traces it wants, which makes spicelib read them in one pass.
