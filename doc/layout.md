# Layout of cp_filter

The three cells and the top cell are drawn by Magic Tcl scripts from the layout parameters of the design point, and every cell is extracted with wire resistance. This page gives how each cell is drawn, what the extraction costs and changes, and the two layout checks that extraction cannot see.

## Layout

The procedures that the cells use are in `layout/library.tcl`, which each cell script sources after naming its cell: reading the layout parameters, the rule values in one table, generating and saving a device, the net order and device lists, packing and stacking rows with their channels, placing them, the guard rings and tap rows, the trunks and the port labels, `draw_row_cell`, which draws a cell of rows in its two rings from its device lists, MiM arrays for the top cell, and the top cell's placement of subcells in a row, its channel tracks and its pins. Each cell script keeps its own device list, net order, placement and ports. The library reads each generated device at its file's own scale: Magic writes a cell whose coordinates are all even in lambda without a `magscale` line, and the library once read such a cell (a 0.75 by 4 um nfet) at half its size and placed it over its neighbour, which drc and lvs caught. `layout/cap_multiplier.tcl` draws the cell with Magic's sky130 device generators from `design/cp_filter.tcl`. The 49 mirror units (MN0, 19 MN1 units and 29 dummies) are one generated cell on a regular grid and every other device is drawn unit by unit. No transistor has a tap ring of its own: as in the charge pump, a p+ ring on VSS surrounds the nfet rows and an n+ ring in the n-well on VDD the pfet rows, with a tap row between each two rows. Each net runs on metal2 tracks in the channels between the rows and on a metal3 trunk at the right edge, where the five ports are labelled. The MiM array sits over the transistors, which use only metal1 and metal2 beneath it. The cell is 126 by 298 um (37,707 um2 in signoff's lvs at the present design point): each of the 21 pfet units, 100 um in 20 fingers 4 um long, fills a row of its own, so the pfet rows, not the MiM, now set the cell's size. The cell with the cascoded source was 115 by 119 um. With the shared rings the worst lag at ss_hot moved from 63.30 to 63.29 deg in that earlier cell (`signoff sim signoff/cp_filter.toml capmult_ac --corner ss_hot`, capacitance only). Every laid-out cell is extracted with wire resistance; see RC extraction below.

`layout/dc_servo.tcl` splits the 50 pF capacitor into units of five fingers and draws the cell with the library's `draw_row_cell`, as `layout/charge_pump.tcl` does: the devices packed into rows, the rows stacked with their channels, the two guard rings and tap rows, one metal3 trunk a net and the port labels. The cell is 217 by 259 um (`make build` at the present design point; signoff's lvs gives 56,160 um2). It writes the box of its capacitor's units to `build/mag/dc_servo.capacitor`, for the top cell's MiM.

`layout/charge_pump.tcl` splits the 8 um long mirror sources into units of two fingers, one share of the reference current each, and interleaves the units of each mirror's reference and outputs along the rows (`interleave` in the library): MNR, MND, MNP, MNM, MNX and MNB in the nfet rows, MPR and MPU in the pfet rows. Drawn as one block each, they sat at different places along 330 um of supply track, and the first run with wire resistance gave a systematic UP/DOWN mismatch of 1.18 % at tt against 0.034 % with capacitance only, from drops of up to 2.4 mV on VSS and 1.3 mV on VDD; interleaved, it gives 0.075 % (single runs of cp_dc at tt on the two extracted netlists). It then packs the nfets into eight rows and the pfets into four, routed the same way. A p+ substrate ring tied to VSS surrounds the nfet rows and an n+ ring in an n-well tied to VDD surrounds the pfet rows, and a tap row crosses each ring between two rows of devices and joins its sides, so each row of devices sits in a closed ring of its own. The rings and tap rows are drawn in tap and local interconnect only, so the metal1 legs and the metal2 tracks cross them. Their contacts are single cuts spread at most 10 um apart (`contact_places`), not a cut every 0.34 um as the device generator draws its own rings: each contact is a node of the RC network, and a ladder of them along every strip made most of the first RC netlist. The kit's latch-up rules (LU.2 and LU.3) want every diffusion within 15 um of a tap contact, which is why the source fingers are at most 10 um wide, and why the last row of each kind has a tap row right above it, under its gate tracks: without it, Magic's full rules found 94 diffusion points of the top nfet and pfet rows out of reach. A row whose top would lie more than 10 um above the last tap row, because of the diffusion tracks under it, also gets a tap row of its own right under it, which its legs cross on metal1: the servo re-sized for the uncascoded multiplier source had an nfet row 18 diffusion points out of reach (Magic's LU.2). The cell is 206 by 217 um (44,724 um2), most of it the 8 um long sources that the mismatch needs. Magic finds no DRC error when it writes the cell.

`layout/cp_filter.tcl` places the three cells' saved views as subcells in a row, 4 um apart: charge_pump, dc_servo and cap_multiplier, bottoms aligned (`row_origins`). A routing channel above the row holds one metal2 track a net (IREF, TRIM, VMULT, VCTRL, DN, UP, IBIAS, VSS and VDD from the bottom, the supplies 2 um wide), and each port of a cell rises to its net's track on metal3 from its label at the top of the cell's trunk (`read_mag_ports`, `channel_tracks`, `draw_channel`). C3, six MiM units of 26.99 um in three columns and two rows, lies over the servo, centred on the box of its capacitor's units, wholly over them: its 88 by 58 um cover about a quarter of that box, 162 by 126 um. Its bottom plates join on metal3 and rise to VSS, its top plates join on metal4 stripes and a bus above the array and rise to VCTRL; the script stops if the array, its bus or the columns above them would meet the servo's metal3, which lies only in its trunks at its right. R, the kit's res_xhigh_po_1p41 at the design point's length, lies above the charge pump, each end on a via stack to its track. Each of the seven ports is labelled on a metal3 pin from its track to the top edge, at the right end of the channel. The channel and the empty room above the two lower cells make the cell 568 by 315 um. Cell areas from signoff's lvs (the 2-core CI run at 9db44f2, the same as at c292643):

| Cell | Size | Area |
|---|---|---|
| `cap_multiplier` | 126 by 298 um | 37,707 um2 |
| `charge_pump` | 206 by 217 um | 44,724 um2 |
| `dc_servo` | 217 by 259 um | 56,160 um2 |
| `cp_filter` | 568 by 315 um | 178,675 um2 |

The stretch row `area` asks for at most 30,000 um2 for cp_filter; the three cells alone take 138,591 um2, most of it the 8 um long sources of the charge pump, the 21 pfet units of the multiplier and the servo's 50 pF capacitor, so the row is far out of reach at this design point and is printed as unmet.

## RC extraction

Every laid-out cell is extracted with wire resistance (`parasitics = "rc"` in `signoff/cp_filter.toml`), and every bench runs on ngspice's KLU solver (`[spice] options = "klu"`), which ngspice 45 here is built with but does not use unless told (Design review findings, finding 26). With the default solver (Sparse 1.3) the charge pump's benches were 5 to 15 times slower with wire resistance than with capacitance only: the bodies of its 249 fingers sit on the tap rows and n-well, and with their resistance the supply nets couple every device, which left ngspice a matrix with 32,562 fill-ins against 4,516 with the supply nets made ideal (a probe of the netlist with ring contacts 30 um apart), and about twice the gmin stepping. The RC run found a real fault, which is now mended: with each mirror device drawn as one block, the UP/DOWN mismatch at tt was 1.18 % with RC against 0.034 % with capacitance only, from drops of up to 2.4 mV along 330 um of supply track; with the mirror units interleaved it is 0.075 %.

`tests/test_solver.py` runs one bench of each kind at one corner on the schematics with and without KLU: cp_dc (a DC sweep) agreed to 4e-8, capmult_ac (AC) to 1e-10, cpf_dc's leak and offset (the servo's nA operating points) to 1e-5, and cpf_track's settling (a transient) exactly. cpf_dc's supply current, the largest over the 18 points of the deck of that time, moved by 0.07 %: at VCTRL = 0.65 V the two solvers settled the VDD current 0.13 to 0.26 uA apart. Two benches do not take KLU as they are. cp_dc, on the charge pump extracted with RC, settled one point of its UP sweep at ff_hot 1.4 % under its neighbours (VCTRL = 0.85 V), which read `mismatch_range_pct` as 1.44 % against 0.092 % with the default solver; with ngspice's gmin at 1e-15 S in place of 1e-12 S the point lies on the curve, at the same speed, and `mismatch_0v9_pct` at tt moves by 2e-4 of itself, so its deck sets it, and its post script checks every point against its neighbours. cp_supply sweeps VDD, and on the charge pump extracted with RC, KLU failed gmin stepping at every VDD point and fell back to source stepping (57.7 s at tt against 8.6 s with Sparse). Its deck therefore adds `.option rshunt=1e12`, 1e12 Ohm from every node to ground (under 2 pA a node), which let KLU converge at every point in 1.9 s and moved `supply_shift_pct` at tt from 0.05162 to 0.05174 %. cp_dc, where the same shunts gave no speed and moved the mismatch by 0.6 %, has none.

One run of each bench kind at tt on 2 cores with every cell RC and KLU, from `taskset -c 2,3 signoff sim signoff/cp_filter.toml BENCH --corner tt --samples 0` (and `--samples 2` for the sampled benches, whose corner run is the one shown) at commit c4720d5, timed from each run's deck to its log, while the 2-core CI run of the same commit used cores 0 and 1:

| Bench | Corner run | Mismatch sample | Runs in `signoff run` | Estimate on 2 cores |
|---|---|---|---|---|
| cp_dc | 11.0 s | 0.6 to 0.8 s (short form) | 7 corners and 40 samples | 53 s |
| cp_supply | 1.9 s (with the shunts; 57.7 s without) | no samples | 7 | 7 s |
| capmult_ac | 2.7 s | 2.2 s (short form) | 49 corner and supply points and 40 samples | 110 s |
| cpf_dc | 4.9 s | 4.5 to 4.9 s | 21 corner and supply points and 40 samples | 145 s |
| cpf_servo | 10.0 s | no samples | 21 | 105 s |
| cpf_start | 1.5 s | no samples | 7 | 5 s |
| cpf_track | 4.8 s | no samples | 7 | 17 s |

In all, about 440 s of spec runs on 2 cores at tt's pace, against 1,937 s for the spec stage of the 2-core CI run at 77c1bfe, with the charge pump at capacitance only and the default solver.

The mismatch samples of cp_dc and capmult_ac run a short form, chosen in the deck by the kit's `MC_MM_SWITCH`, which signoff sets to 1 for a sample. A cp_dc sample solves UP on and DN on at VCTRL = 0.9 V alone: its rows (`mismatch_0v9_mc` and the stretch row `mismatch_sigma_samples`) read the mismatch at 0.9 V, so it leaves out the sweeps over 0.4 to 1.4 V and the dummy node with both off, which rows `mismatch_range` and the buffer's figure read at the corners only. A capmult_ac sample leaves out the 25-point sweep of the lag from 20 to 500 kHz, which no sampled row reads (`ceff_ratio_mc` reads Ceff at 1 kHz). cpf_dc's samples run a short form too (since 21f8fd2, with cp_filter extracted): `control_leak_mc` reads the leak at every point with both off, and the UP and DN points at 0.9 V that give Icp, so a sample solves those 7 points of the 15. Each bench runs all the points of one corner and supply point in one ngspice process; signoff runs each supply and VMULT point of a row's `at` as its own run.

Resistor counts of the extracted netlists, and one run of each bench on one core at tt (capmult_ac at ss_hot) with other runs on the other cores, all with the default solver. "Before" is the state before RC extraction came in (commit 8ea30a6); "now" is the layout at 0bb048f, with the cascoded multiplier source. The cap_multiplier count before is the plan's, from a trial with a ring around every transistor, not rerun here. Without its source cascode, the present cap_multiplier has 6,296 resistors (21 pfet units of 20 fingers each) and charge_pump 2,546.

| Cell or bench | Capacitance only, before | RC, before | Capacitance only, now | RC, now |
|---|---|---|---|---|
| charge_pump resistors | 0 | 11,245 | 0 | 2,698 |
| cap_multiplier resistors | 0 | 14,908 (the plan's trial) | 0 | 2,950 |
| dc_servo resistors | no cell | no cell | 0 | 2,990 (first layout) |
| cp_dc, 63 points | 4.7 s | about 12 min | 14.1 s | 215 s |
| cp_supply, 14 points | not timed | not run | 5.2 s | 43.5 s |
| capmult_ac, 1 + 481 points before, 1 + 25 now | 10.2 s | 31 s (a trial with both cells RC) | 5.6 s | 12.7 s with the charge pump at capacitance only, 37.3 s with both RC |

capmult_ac now takes 25 AC points from 20 to 500 kHz: the least lag lies at an end of the band, and at ss_hot, tt_cold, and ss_hot and ff_hot at VDD = 1.62 V and VMULT = 1.4 V, 25 points and 481 gave the same figure to seven digits.

Worst figure of each row met with each extraction. "Capacitance only" is the 2-core CI run at 695b52a, before the layout changes that brought in RC extraction; "both RC" is a `signoff run` with both cells RC at commit 0bb048f; both ran on the default solver. "Every cell RC" is the 2-core CI run at c4720d5, on KLU, with the multiplier without its source cascode and the re-sized servo, so its multiplier figures are of another design.

| Row | Capacitance only (695b52a) | Both cells RC (0bb048f) | Every cell RC, KLU (c4720d5) |
|---|---|---|---|
| mismatch_0v9 | 0.089 % (ss_cold) | 0.124 % (ss_cold) | 0.129 % (ss_cold) |
| mismatch_0v9_mc | 0.80 % (sample 23) | 1.04 % (sample 2) | 0.93 % (sample 33) |
| mismatch_range | 0.144 % (ff_cold) | 0.185 % (ff_cold) | 1.44 % (ff_hot) |
| supply_sensitivity | 0.058 % (ff_cold) | 0.069 % (ff_cold) | 0.071 % (ff_cold) |
| icp_prediction | 0.9995 (ss_cold) to 1.0000 | 1.0000 to 1.0008 | 1.0001 to 1.0008 (tt_hot) |
| ceff_ratio | 20.95 (ss_cold) | 20.80 (ss_cold) | 20.81 (ss_cold) |
| ceff_ratio_mc | 20.08 (sample 37) | 19.77 (sample 39) | 20.34 (sample 40) |
| impedance_phase | 63.29 deg (ss_hot) | 62.53 deg (ss_hot) | 61.97 deg (ss_hot) |
| ceff_prediction | 1.011 (ff_hot) | 0.990 (ss_cold) | 0.991 (ss_cold) |
| ceff_ratio_range | 20.89 (ss_cold, VMULT 0.4 V) | 20.73 (ss_cold, VMULT 0.4 V) | 20.72 (ss_cold, VMULT 0.4 V) |
| impedance_phase_range | 63.20 deg (ss_hot, VMULT 1.4 V) | 62.42 deg (ss_hot, VMULT 1.4 V) | 61.88 deg (ss_hot, VMULT 0.4 V) |
| ceff_ratio_supply | 20.89 (ss_cold, 1.62 V, VMULT 0.4 V) | 20.73 (ss_cold, 1.62 V, VMULT 0.4 V) | 20.72 (ss_cold, 1.98 V, VMULT 0.4 V) |
| impedance_phase_supply (not met in the first two) | 18.3 deg (ff_hot, 1.62 V, VMULT 1.4 V) | 15.2 deg (the same point) | 61.83 deg (ss_hot, 1.62 V, VMULT 1.4 V), met |
| mismatch_sigma_samples (stretch) | 1.025 | 0.886 | 0.936 |

The first two runs had the cascoded multiplier source. Without it, impedance_phase_supply is met with cap_multiplier extracted with RC (see the README, Results).

## Centroid check

`checks/centroid.py` reads the built GDS with KLayout's Python module, not the pattern in the design point. It extracts the transistors and nets from the layers, groups the fingers of each unit by their diffusion, and takes as mirror units the nfets of the design point's unit size. A unit whose gate, drain and source share one net is a dummy. The others must form two groups by drain net, of 1 and M units, which are MN0 and MN1 whatever order they are found in. It then finds the grid pitch from the unit centres and prints the array as it found it, with the centroid offset of MN1 from MN0 in pitches.

```
.venv/bin/python checks/centroid.py build/gds/cap_multiplier.gds --design design/cp_filter.json
```

It fails when either offset is above 0.02 pitch (one MN1 unit moved by one place shifts the centroid by 1/19 = 0.053 pitch), when a place of the outer ring holds no dummy or a place inside holds no unit, and when the counts or nets disagree with the design point. It exits 1 on a failed check and 2 on a file it cannot read. `make checks` runs it, and `make test` runs `make checks`.

## Guard-ring check

`checks/guard_ring.py` reads the built GDS of charge_pump with KLayout's Python module. It finds every transistor gate (one a finger) from the layers, the p+ and n+ tap shapes with the openings that each closes, and the net of each tap shape from the labels, and it fails unless every nfet gate lies inside a closed opening of p+ tap on VSS and every pfet gate inside a closed opening of n+ tap on VDD that lies wholly in the n-well holding the gate. A ring with a gap closes no opening. For a gate that no ring closes, the check closes the tap by 2 um and prints the gaps that this fills, with their coordinates.

```
.venv/bin/python checks/guard_ring.py build/gds/charge_pump.gds
```

It prints the gates and rings that it found and each miss, and exits 1 on a miss and 2 on a file it cannot read. `make checks` and `make guard-ring` run it, and `make test` runs `make checks`. Its count of gates (153 nfet and 96 pfet) equals the count of transistors in Magic's flat extraction of the same GDS.
