# Verification of cp_filter

`make test` runs the project's own tests and then the whole sign-off, which also plants the specification's faults. This page lists the faults, the tests, the time budget of CI and the timed CI runs.

## Faults

Seven faults of the specification are `[[fault]]` entries in `signoff/cp_filter.toml`. Each patch in `tests/faults` says in its first lines that it is a deliberate test bug, and `signoff run` plants it in a copy of the project, rebuilds and checks that the named item fails.

| Fault | Patch | Build | Must fail |
|---|---|---|---|
| `mirror_ratio_9` | M = 9 in `design/targets.toml` | `make sizing build`: the design point at the committed loop values, schematic, layout parameters, netlist and GDS | row `ceff_ratio` at the corners |
| `mim_via_removed` | one MiM unit drawn without its top-plate via | `make gds` | `lvs` |
| `metal_spacing` | the metal3 trunks of cap_multiplier at a 0.85 um pitch, 0.25 um apart, set in the cell script over the library's rule | `make gds` | `drc` |
| `up_source_half_width` | the UP source MPU sized with half its fingers in `achene_loop/chargepump.py`, its cascode unchanged | `make sizing build` | row `mismatch_0v9` at the corners |
| `up_switch_short` | a metal4 bar joining the trunk of PUD, the UP switch's source, to the trunk of VCTRL, drawn for the charge pump by the library's row-cell procedure | `make gds` | `lvs` |
| `guard_ring_deleted` | the p+ substrate ring left out by the library's row-cell procedure, in the charge pump and the servo alike | `make gds` | the guard-ring check, run by `make guard-ring`, which must print "lack a closed guard ring" |
| `servo_inputs_swapped` | VCTRL and VMULT swapped at every input device of both of the servo's transconductors, the one that drives TRIM and the one that decides the boost, in `achene_loop/servo.py`, which writes the layout's device list, and in `xschem/dc_servo.sch` alike, so that LVS still passes | `make sizing build` | row `servo_recovery`: the UP case from the trim's high end never gets to 1.4 V, and cpf_start counts the transient's 60 ms |

## Tests

`make test` runs pytest on the tools and the generated files:

| File | What it checks |
|---|---|
| `tests/test_tables.py` | Table points (ID, gm, gds, Vth, Vdsat, Cgg and the drain junction's current) against direct ngspice operating points, one of them between swept widths, one below threshold between two VSB grid lines and one at ff_hot; the junction lookup against the full bias at zero gate; the MiM fit against the kit's parameters; a garbled table, and a table swept without the junction current or at fewer VSB points, refused |
| `tests/test_sizing.py` | The admittance model against ngspice for the unit mirror at ss_hot at 20 and 500 kHz (about 56 deg at 500 kHz with I0 = 3.5 uA); the sizing rejects 3.5 uA and accepts 4.5 to 6 uA there; the admittance, the error sigma and the DC error at one point against hand calculations; the choice between two candidates in both orders; the lag budget and the largest MiM side just past their limits; the committed Ceff prediction against C (M + 1) by hand |
| `tests/test_loop.py` | R's temperature factor, which the cpf post scripts apply, against the card by hand at ss_cold and tt; the loop solver against the plan's example by hand (C1, C3, R, zero, pole, 60 deg, and 56.625 deg with the 8 MHz delay) and at the review's joint extreme (40.6 deg); the second-order limit against the dissertation's equations 4.3 and 4.4; R's spread against a hand evaluation of the card, and ngspice's kit resistor against the card at -40 and 125 C; the MiM spread against the card; the worst extreme found in either order; a margin just past each limit and a crossover out of range reported as misses; the largest Icp within a supply budget on either side of a grid point; a targets file without `[loop]` and a design point without loop values; the committed loop values against their limits |
| `tests/test_centroid.py` | The centroid check on arrays drawn for the test by `tests/cases/centroid/draw.py`: the design's pattern, one unit moved by one place (offset against 1/19 by hand), no dummy ring, a hole, the sense and mirror nets met in either order, swapped counts, 18 mirror units, a missing, garbled, cut-off or cell-less GDS and a bad design point; and the built cap_multiplier |
| `tests/test_operating_point.py` | The predicted bias voltages and VDD current against an ngspice operating point of the schematic at tt and ss_hot; the change of the DC error from VMULT = 0.4 to 1.4 V at VDD = 1.62 V against the schematic at tt and ff_hot (within 25 %) |
| `tests/test_source.py` | The uncascoded source at ff_hot, VDD = 1.62 V and VMULT = 1.4 V: the conductance at VMULT (the real part of Y at 20 kHz) from the tool against ngspice on the schematics and against 19 times one unit's gds measured at the bench's own IREF (each within 20 %), and the least lag against ngspice (within 3 deg); a source just either side of the supply rows' limit, and units too small, which the design point lists as a miss; the least lag picked from unequal values in both orders, and from none; the trim's need both ways and from a one-sided error; a trim range just either side of its capacity in each direction, refused past it; a trim that needs every unit, refused; the regulated-cascode check with too little and ample headroom |
| `tests/test_track_post.py` | The post script of cpf_track on waveforms written for the test: the longer settle of two holds in both orders, a current at and just under 10 % of Icp, the part through R scaled by R's temperature factor, a hold that ends above the limit, a state outside the rails, past the bench clamp or off its hold, a missing or garbled file of each kind, a run that ends before the last hold, VDD unset, and the deck's written files against the script's |
| `tests/test_chargepump.py` | The measured Vth mismatch coefficients against the kit's card at L = 4 um; their interpolation in 1/L and a length outside them; a missing or garbled coefficient file; Icp at tt against 10 uA x 13/20 by hand; the sigma against a hand sum over the four devices; a sigma target just under the chosen design's figure, and one out of reach; the worst variance taken corner by corner, with unequal values in both orders; an Icp off the reference finger grid; the committed design point against its own targets |
| `tests/test_chargepump_op.py` | The predicted VCN, VCP, IBIAS and pfet mirror gate voltages, VDD plus IBIAS current and IMULT current against an ngspice operating point of the schematic at tt, ss_hot and ff_cold; at the predicted ends of the buffer's input range (VDD = 1.62 V, ss_cold and tt), each pair's tail at the edge of saturation in ngspice |
| `tests/test_guard_ring.py` | The guard-ring check on layouts drawn for the test by `tests/cases/guard_ring/draw.py`: closed rings; a ring with a 0.2 um gap, just wider than a 0.17 um contact, with the gap's place; a ring around the nfets but not one pfet; one ringed and one unringed nfet in either order; a ring on the wrong net; a cell without transistors; a missing, empty or garbled GDS and an unknown cell; the built charge_pump, and its count of gates against Magic's flat extraction |
| `tests/test_cp_mc_post.py` | The cp_mc generator against the committed deck, and its post script: a hand-computed sigma, ratios just inside and outside 0.8 and 1.2, unequal sigma in both orders, shuffled copies and swapped files, fewer or more than 400 values, a duplicate, a garbled line, a missing file, a wrong-signed current and a missing prediction |
| `tests/test_pattern.py` | The common centroid, a pattern moved by one position, a missing dummy ring |
| `tests/test_inputs.py` | A missing or stale table, a garbled targets file, one without the charge pump's section, an unknown corner, the kit `nokit`, a design point with M = 9 but 19 MN1 units, and a limits row `impedance_phase_supply` without its min, without or with garbled or empty VDD and VMULT values, or missing, which the sizing refuses |
| `tests/test_reproduction.py` | The committed design point (loop, charge pump, servo and top cell included), the sized sheets and symbols of the four cells, and the layout parameters against a fresh run of their generators; the sheets' note and their wires |
| `tests/test_schematic.py` | The size rewrite of the drawn sheets: the committed sheets unchanged by it, new sizes that change only the sized lines, a figure that follows the design point, and a sheet that lacks an instance, has one the design point does not know, draws one twice or as the other kind, has an unknown figure or is missing, which fail; the top sheet's resistor length from the design point, and a top sheet without R1 or with an unknown resistor, which fail |
| `tests/test_bench.py` | The multiplier bench's measurements on stand-ins of known admittance, biased by the charge pump's schematic, one with its least lag at 20 kHz and one at 500 kHz; a mismatch sample's short form, which reads Ceff alone |
| `tests/test_solver.py` | One bench of each kind on the schematics with ngspice's default solver and with KLU, each figure within a stated tolerance: cp_dc (a DC sweep, 1e-4), cpf_dc (the servo's nA points: leak and offset 1 %, supply current 0.2 %), capmult_ac (AC, 1e-5) and cpf_track (a transient, 5 %) |
| `tests/test_cp_benches.py` | The measurements of cp_dc and cp_supply on stand-ins of known currents (`tests/cases/cp_fakes.spice`): the mismatch at 0.9 V and over the range, its sign, Icp and the dummy-node error against hand calculations with the larger source on either side, and the larger supply shift with the two sources in either order; cp_dc's short form for a mismatch sample, which gives the same mismatch, Icp and signed mismatch at 0.9 V and no figure over the range |
| `tests/test_post.py` | The post scripts of capmult_ac and cp_dc against hand calculations, a signed mismatch of either sign, and a missing or garbled input; for cp_dc also Icp just either side of 50 % of the prediction and at the half-width fault's 75 %, a smooth sweep, a point 1.4 % off its neighbours inside and at each end of the UP and the DN sweep and one just either side of 0.2 %, a point that is not positive, a sweep short of a point, and a missing or garbled sweep |
| `tests/test_layout_library.py` | The layout library's placement procedures in tclsh against hand calculations: the rule values on the grid, the contact places along a tap strip (spans of one pitch, one unit more, just room for one contact, and a strip too short), row packing, the stacking of rows with their tracks, tap rows and ring gap, the ring bounds, the trunk columns, the split of mirror devices into units (and an odd finger count, refused), the instances found by name, the interleaving of unit groups in either order, a row just either side of the tap reach, a generated cell read at each of Magic's scales (and another scale, refused); for the top cell, cells placed in a row with unequal boxes, channel tracks of unequal widths, the vias across a track, a MiM array's size and contact places, a MiM unit over 30 um (refused), a cell's ports read from its labels at either scale (a label without a port line left out; a port line without a label, no ports, a garbled label line and a missing file refused), and the box of one cell's units written and read (a cell never placed and a garbled box refused) |
| `tests/test_servo.py` | The servo's predictions against its schematic in ngspice, with IBIAS into the charge pump's reference device and both inputs and TRIM held: the unity-gain frequency against the formula by hand at tt, and against the gain from VCTRL to TRIM at tt and ss_cold (within 25 %); a signal part's current and gm/ID against one device at the same bias (within 15 % and 5 %); the drops across the nfet tail, the nfet pair and the level-shifted diodes at ff_cold with VDD = 1.62 V and VCTRL = 1.4 V (within 40 mV); the offset sigma at tt against a sum of each signal-path device's sensitivity to 1 mV on its gate weighted by its Vth sigma (within 20 %); the systematic offset at tt and ss_cold with VDD = 1.62 V (same sign, within a factor of 1.5), and at ff_hot as a known miss; the trip of each boost decision at tt with VDD = 1.62 V (within 30 %). Also the largest unity gain over VCTRL wherever it lies; the offset budget by hand and just either side of its limit, where the tool reports the miss; the committed design point's own miss; no split that meets the target, and no split or width to try |
| `tests/test_topcell.py` | The top cell's R: the kit's resistor at the committed length read again in ngspice against the loop's R (within 0.1 %), its ends and body per um against the plan's 14.82 kOhm at 10 um, and a probe that prints nothing, refused |
| `tests/test_start.py` | The starts of the top cell's benches (`benches/start.py`): an extracted node's name in the schematic's operating point (a piece of a port's net, of a subcell's net, of a top net), the nodes of a subcircuit with a continuation line, one node a net (the one with the net's own name, else the first piece, in either order), nodesets chosen by point with unequal values, a net missing from the operating point, a missing or garbled listing or netlist, signoff's variables unset, a deck without a start pass; and cpf_dc at tt on the extracted cell from the schematic's operating points with one nodeset a net and no stepping, and from starts 30 mV off every net's value with the same Icp and leak |
| `tests/test_cpf_posts.py` | The post scripts of cpf_dc, cpf_servo and cpf_start: the largest leak, supply current and unity-gain frequency in any order, at either end and in another sweep, Icp as the mean of UP and DN at 0.9 V, the scaling of the part through R by hand, cases just either side of each limit, a crossing by hand and no crossing. For cpf_dc also a diverged state at an UP and at a DN point, VMULT just inside and outside either rail and the bench clamp's band, UP and DN pump currents just inside and outside 20 % of the prediction and with 2 uA through R, a wrong sign, a VDD current that does not flow out of VDD, the offset and its ratio to the predicted sigma by hand with either sign, a missing or garbled points file (a line without its value, a name out of order, a point short, twice or unknown, VCTRL off its point, a point left out) or form, the short form's seven points, each form's points under the other, a missing prediction, and the deck's points and forms against the script's. For both, VDD unset or not a number, and the one bench clamp of cpf_dc, cpf_servo and cpf_track, whose dead band is the post scripts' 0.5 V. For cpf_servo also a step whose state lies outside either rail or past the clamp's band, and a missing or garbled state. For cpf_start a missing, garbled, zero or negative recovery time, and the deck's largest of its four transients |
| `tests/test_report.py` | `achene-loop results` on a sign-off report and cpf_loop records written for the test: the table, both plots, the open loop of the least margin wherever it lies; a missing or garbled report, a run without cpf_loop, and a cpf_loop record without a field, short of an impedance, without its open loop, with a garbled Kvco or margin or without points, each of which fails and writes nothing |
| `tests/test_cpf_loop_post.py` | The post script of cpf_loop: the bench's deck run by ngspice on R, C1 and C3 as plain elements at the loop values (`tests/cases/cpf_loop_ideal.spice`), against the loop step's margin and crossover at 100 MHz/V and 8 MHz, 300 MHz/V and 12 MHz and 200 MHz/V and 8 MHz (within 0.5 deg and 1 %), and at ss_cold and ff_hot, whose R factors move the margin by more than 1.5 deg, against the loop step with R scaled; the rebuilt impedance and the loop step's filter against a hand calculation at 100 kHz; the open loop in the plots' record, unity at the crossover with the margin's phase; a margin 0.1 deg either side of 45 deg, which lands on its side; the least margin at either end of the VCTRL range; an impedance just either side of half and twice the loop step's, and the replica of R just either side of its range; a missing or garbled points, AC or R file, a point short, an UP point of the wrong sign, VMULT outside the rails, unequal frequency columns in one file or sweeps of unequal frequencies at two points, a sweep short of 10 MHz, an inductive point, Kvco, the reference or VDD unset or garbled, and a loop gain that never crosses 1, each of which fails; the deck's points and sweep against the script's |

Test inputs written for the project are in `tests/cases`. A test case that fails stays in as a known miss, marked `xfail` with its reason, and is listed here; it does not fail CI. The known misses:

| Test | Miss |
|---|---|
| `tests/test_start.py::test_extracted_bench_from_starts_30mv_off_needs_no_stepping` | With one nodeset a net, cpf_dc at tt on the extracted cell from starts 30 mV off every net's value needed gmin stepping at one point; with one nodeset a node it needed none. Both give the same Icp and leak. |
| `tests/test_servo.py::test_systematic_offset_against_an_operating_point_hot` | At ff_hot with VDD = 1.62 V and VCTRL = 0.9 V the tool predicts a systematic offset of the servo about 1.5 mV above the schematic's. At 125 C the drain junctions carry 10 to 50 pA each against 30 to 90 pA of signal, and the prediction follows each diode's junction but not every one that ngspice sees. |

## Time budget

Each stage of CI has a budget, and the whole run must end within 60 minutes on 2 cores. The measured times come from the 2-core run at 9db44f2 below: 3,108 s in all. The spec stage is most of it, and the top cell's five benches are most of that. Each of their runs loads the extracted cell of 1,201 devices, about 12,500 resistors and 3,191 capacitors (1.0 to 1.8 GB in ngspice) and solves the schematic pass. Each fresh operating point then takes about 0.3 s plus the `reset` before it, with one nodeset a net (doc/benches.md). The transients of cpf_start and cpf_track take most of their runs. Times of each run from its first file to its last in the same CI run, two runs at a time:

| Bench | Runs | Corner run | Mismatch sample | In all |
|---|---|---|---|---|
| cp_dc | 7 corners and 40 samples | 20.6 s | 1.4 s (short form) | 198 s |
| cp_supply | 7 | 3.2 s | no samples | 23 s |
| capmult_ac | 49 corner and supply points and 40 samples | 3.9 s | 3.1 s (short form) | 313 s |
| cpf_dc | 21 corner and supply points and 40 samples | 23.5 s (15 points) | 12.1 s (short form, 7 points) | 977 s |
| cpf_loop | 30 corner, Kvco and reference points | 14.0 s (5 points, 3 AC runs of 81 points) | no samples | 420 s |
| cpf_servo | 21 corner and supply points | 15.1 s (6 steps) | no samples | 317 s |
| cpf_start | 7 | 44.8 s (four 60 ms transients) | no samples | 313 s |
| cpf_track | 7 | 175.4 s (one 60 ms transient, steps of at most 5 us; two of the seven stopped early) | no samples | 1,228 s |

In all 3,789 s of runs, which the spec stage ran on 2 cores in 2,029 s. In the 2-core run at c292643, with a nodeset on every node, the same benches but cpf_loop took 4,784 s of runs and the spec stage 2,465 s: cpf_dc took 51.6 s a corner run and cpf_servo 31.4 s. cpf_loop runs once for each Kvco and reference of its two rows' `at` at each corner, 30 runs, though its simulation does not depend on either. The room left on 2 cores is about 8 minutes. What would make more: a third core (the spec stage's runs are independent, and signoff runs as many at a time as there are cores); cpf_track with a largest step of 10 or 20 us (158 and 88 s at tt against about 200 s with 5 us, each on one core beside other runs, but it stopped at ss_cold; see doc/benches.md, Known trouble).

| Stage | Budget on 2 cores | 2 cores |
|---|---|---|
| Python set-up (`.venv` from PyPI) | 1 min | 20 s |
| Tables, 7 corners of 156 devices, and the Pelgrom decks | 4 min | 163 s |
| Netlists and GDS | 1 min | 4 s |
| Layout checks, pytest and `signoff run`, whole | 54 min | 2,921 s (pytest 516 s, drc, lvs and pex 135 s, spec 2,029 s, faults 374 s) |
| Loop and sizing (`make design`, not part of CI) | 3 min | about 120 s on 8 cores |
| CI in all | 60 min | 3,108 s |

## Timed CI runs

The runs were made on this machine (8 cores, 24 GiB) on 2026-12-20 to 22, each on a fresh clone of main beside the shared folder, with `bash .ci/run` from an empty HOME and an empty environment but PATH and PDK_ROOT. Other work ran on the other cores during the 2-core runs; the runs at 7afbee6 and 6005217 overlapped, on cores 0 and 1 and on cores 2 and 3, as did the runs at 21f8fd2 and c292643 for 22 minutes, with trial runs of cpf_dc, cpf_servo and cpf_track on the other cores during both, and the bench timings of RC extraction ran on cores 2 and 3 during the run at c4720d5. During the run at 9db44f2 the other six cores held only light work (editing and plotting).

| Run | Commit | Cores | Time | Result |
|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run` | 727f886 | 2 | 1,219 s | 152 tests passed; `SIGNOFF OPEN`, every failure on the pending list; lock and faults pass |
| `bash .ci/run` | 47005fa | 8 | 763 s | 166 tests passed; `SIGNOFF OPEN`, every failure on the pending list; lock and the six faults pass |
| `taskset -c 0,1 bash .ci/run` | 695b52a | 2 | 1,566 s | 176 tests passed; `SIGNOFF OPEN`, every failure on the pending list; lock and the six faults pass |
| `taskset -c 0,1 bash .ci/run` | 7afbee6 | 2 | 2,470 s | 245 tests passed; `SIGNOFF FAIL`: the item `control_leak_mc/schematic` had no pending row; lock and the seven faults pass |
| `taskset -c 2,3 bash .ci/run` | 6005217 | 2 | 2,377 s | 245 tests passed; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass |
| `bash .ci/run` | 77c1bfe | 8 | 1,536 s | 383 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass |
| `taskset -c 0,1 bash .ci/run` | 77c1bfe | 2 | 3,360 s | 383 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass |
| `bash .ci/run` | b9c4dab | 8 | 530 s | 428 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass |
| `taskset -c 0,1 bash .ci/run` | c4720d5 | 2 | 910 s | 435 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; every cell RC, every bench on KLU |
| `taskset -c 0,1 bash .ci/run` | 21f8fd2 | 2 | 4,469 s | 469 tests passed, 1 known miss; `SIGNOFF FAIL`: two mismatch samples of cpf_dc were killed by a `pkill` aimed at trial runs on the other cores, whose pattern matched their command line; spec 3,597 s with cpf_servo at 11 steps; the seven faults pass (450 s) |
| `taskset -c 2,3 bash .ci/run` | c292643 | 2 | 3,401 s | 469 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; cp_filter laid out and extracted with wire resistance |
| `bash .ci/run` | 0513026 | 8 | 1,216 s | 469 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; the same figures as at c292643 within 1.1e-4 of each, but for cpf_track (see doc/benches.md, Known trouble) |
| `taskset -c 0,1 bash .ci/run` | 9db44f2 | 2 | 3,108 s | 520 tests passed, 2 known misses; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; cpf_loop in, one nodeset a net |
| `bash .ci/run` | a335765 | 8 | 1,612 s | 522 tests passed, 2 known misses; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; the same loop margins as at 9db44f2; cpf_track stopped at ff_cold, ss_cold and tt_cold |

`doc/results.md` is the spec table of the 2-core run at 9db44f2, and `doc/loop_impedance.png` and `doc/loop_bode.png` are from the same run; at 77c1bfe the 2-core and 8-core runs wrote the same values. The run at 727f886 had the charge pump without its guard-ring check and faults; the earlier runs at commit 1ff9638, before the charge pump, took 720 s on 2 cores and 474 s on 6.
