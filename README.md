# achene-loop

achene-loop sizes the analog core of an integer-N charge-pump PLL on SKY130 and proves each sizing on a block that it draws, lays out and signs off. The reference design is the clock source of an ultrasound transmit beamformer: a PLL whose 8 to 12 MHz reference is multiplied by 16. Release 1 is `cp_filter`, the charge pump with its capacitance-multiplied loop filter. Its four cells are laid out: `cap_multiplier`, which carries the loop filter's large capacitor, `charge_pump`, which also biases the multiplier, `dc_servo`, which holds the multiplier's DC error current at zero, and the top cell `cp_filter`, which places the three with the loop filter's R and C3.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off: DRC, LVS, extraction, and the benches held against the specification at every corner. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | Device models (`libs.tech/combined/sky130.lib.spice`), Magic's device generators, xschem symbols |
| ngspice, xschem, Magic, netgen | Tables and benches, schematic netlists, layout |
| Python 3.11 with venv, GNU make | The tool, in `.venv`, with numpy, scipy, sympy, jinja2, spicelib, klayout and pytest from PyPI |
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
| Report | `achene-loop results` | `doc/results.md` from the last sign-off run |

`make design` runs the loop, sizing, schematic and layout-parameter steps, which rewrite committed files; `make sizing` runs all but the loop step, which is how a fault's build regenerates the design point. `make build` and `make test` never rewrite them; the test `tests/test_reproduction.py` checks that the generators still make the committed files, so run `make design` and commit after you change a target or the tool.

The corners, and the Kvco and reference ranges, margins, least Ceff ratio and supply limit that the loop step holds, come from the locked limits file, `signoff/cp_filter.limits.toml`, and are never retyped. `make lock` copies the locked specification from the shared folder; CI never runs it. The tool refuses a kit that is not on the machine, a corner that is not in the limits file, a missing or stale table and a garbled targets file, with a message and without writing anything.

### Tables

One ngspice deck a corner holds both devices at 13 lengths from 0.15 to 8 um and six finger widths from 0.5 to 5 um, swept over VGS (25 mV steps), VDS (50 mV steps) and VSB (0 to 1 V in 0.2 V steps, since the servo's nfet pair sits up to about 1 V above its bulk), and record the drain junction's current as well as the small-signal figures. Between grid points the current, gm and gds are blended in log, because they are exponential below threshold: blended linearly across VSB, gm/ID of a 3 um by 8 um nfet at 30 pA read 20 % high. The corners run in parallel, one ngspice thread each; `--jobs` sets how many at once (default: the cores that the process may run on). A lookup blends the two nearest finger widths in 1/W. The widths matter because the narrow-width effect is large and not smooth in W: with a 5 um table alone, `tests/test_operating_point.py` found the drain bias of the mirror 35 mV off, through the 0.5 um devices of the bias stacks, and with 0.5, 1.5 and 5 um swept, the 0.9 um case of `tests/test_tables.py` was 5.5 % off in ID. Both pass with six widths. Note that every instance carries both `mult` and `m`: the kit's subcircuits use `mult` only to scale mismatch.

The same step measures the Vth mismatch coefficients that the sizing uses. Two more decks at the typical corner, with the kit's mismatch switched on (its `tt_mm` section) and a fixed seed, hold 400 copies of each device at six lengths from 0.15 to 8 um, 20 um wide, and read Vth from one operating point. The coefficient is the spread of Vth times sqrt(W L), written to `build/tables/pelgrom.json`; a lookup interpolates it in 1/L. The kit writes its coefficients (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) with geometry factors near 1 for wide, long devices, and `tests/test_chargepump.py` holds the measured figures at L = 4 um within 10 % of the card's (3.361 against 3.305 mV um, and 5.958 against 5.881 mV um, in the run of 2026-12-20). Each coefficient carries about 3.5 % of sampling error.

### Loop filter

The loop is the third-order charge-pump loop: R in series with C1 = Ceff, the multiplied capacitor, and C3 from VCTRL to ground, with the open-loop gain Icp Kvco Z(s)/(N s) for Kvco in Hz/V and the phase detector's half-period delay exp(-s/(2 fref)). `achene_loop/loop.py` writes it in sympy. Without C3 its closed-loop poles give the damping and natural frequency of equations 4.3 and 4.4 of the HIFU catheter dissertation (Section 4.2), which a test checks symbolically. For a crossover fc at the nominal Kvco with the zero at fc/x and the pole at fc x, sympy solves the unit-gain condition for the total capacitance, which gives

C1 = Icp Kvco (x^2 - 1)/(N wc^2 x), C3 = Icp Kvco/(N wc^2 x), R = N wc x^2/(Icp Kvco (x^2 - 1)).

`achene-loop loop` then works in three steps:

1. Shape. Over crossovers from 100 to 200 kHz in 5 kHz steps it finds the least spread x (0.01 steps) that holds 55 deg at the nominal point (200 MHz/V, at 8 and 12 MHz) and 45 deg at every joint extreme of Kvco (100 and 300 MHz/V), the reference (8 and 12 MHz), R, the MiM and the multiplier's Ceff ratio (from 16 to its highest predicted value). The nominal zero and every crossover must also stay in the multiplier's band of 20 to 500 kHz. Of these it keeps the shape with the least C1. The shape does not depend on Icp, because C1 and C3 scale with it and R with its inverse.
2. Spreads. R's spread comes from the res_xhigh_po card: the sheet resistance of each res corner and the body's tc1 and tc2 at each corner's temperature, because ngspice 45 drops those coefficients from the kit's subcircuit. The MiM's spread comes from the tables' fit of the cap_mim_m3_1 model at each corner.
3. Icp. For each probed Icp on a 0.5 uA grid from 4 to 10 uA it sizes the multiplier at C = C1/Ceff ratio and adds the plan's figures for the cells not sized yet (IBIAS 10 uA, the buffer 40 uA, the servo 1 uA and the charge pump's branches at 6 Icp). It keeps the largest Icp whose total stays 15 uA under the 250 uA of row 6, because the charge pump's noise and the static phase error from any leak fall relative to Icp. It repeats while the multiplier's predicted Ceff ratio or MiM unit moves the spreads.

The committed loop values, from `make design` on 2026-12-21 (`design/cp_filter.json`, key `loop`):

| Item | Value |
|---|---|
| Icp | 6.5 uA |
| C1 = Ceff | 290.6 pF, from C = 13.84 pF at a predicted Ceff ratio of 21.0 |
| R | 15.94 kOhm |
| C3 | 8.84 pF (6 MiM units of 26.99 um) |
| Zero, crossover, pole at 200 MHz/V | 34.4 kHz, 200 kHz, 1164 kHz |
| Margin at the nominal point | 66.0 deg at 8 MHz, 67.5 deg at 12 MHz |
| R over the corners, from the card | 0.679 (ff_hot) to 1.366 (ss_cold) times R at tt |
| MiM over the corners | 0.884 to 1.122 times its value at tt |
| Worst joint extreme | 45.04 deg at 100 MHz/V, 8 MHz, R x0.679, MiM x0.884, Ceff = 16 C (crossover 88 kHz, zero 75 kHz) |
| Highest crossover over the extremes | 382 kHz, at 300 MHz/V with R x1.366 and the MiM low |
| Supply current, predicted | 228.6 uA at Icp = 6.5 uA, of which the multiplier takes 138.6 uA. The next step, 7 uA, would need 242.3 uA |

The least C1 puts the worst extreme on the 45 deg limit with nothing to spare, and the crossover at the top of its range, since C1 falls as 1/fc^2. The card's R spread is wider than the 0.76 to 1.28 of the plan: the card writes tc1 as -1.47e-3 - 5e-7 rs, which is -2.47e-3/K at the nominal 2,000 ohm/sq, where the plan took -1.47e-3/K. With the wider spread the zero and pole sit 5.82 times either side of the crossover, not the 3.73 of a 60 deg loop, and C1 at 150 kHz would have been 60 % above the plan's example. `achene-loop loop` prints the margin at every joint extreme and writes them under `loop.table`.

### Sizing the multiplier

The capacitor C runs from VMULT (bottom plate) to node A, the input of the sense unit MN0. MN1, 19 units wide, sinks 19 times the capacitor current from VMULT, so VMULT sees C (M + 1) below the mirror's pole. The nfet mirror is a low-voltage cascode mirror: the drains of MN0 and MN1 sit near 0.15 V, set by a bias stack that replicates the cascode over a linear-region device. The pfet side has no cascode (Design review findings, findings 13 and 20): the reference diode MPR on IREF, the unit MP0 into node A and the 19 x I0 source drive their drains directly, because at VDD = 1.62 V and VMULT = 1.4 V only 0.22 V is left for the source, and the first, cascoded source lost its output resistance there (a least lag of 15.76 deg at ff_hot, extracted). The 19 x I0 source is 16 pfet units plus the trim pfet MPT, three units wide, whose gate is the TRIM input; at the nominal trim voltage, which is the mirror's own gate voltage, MPT carries three units' current.

`achene-loop size` reads `design/targets.toml` and takes C from the loop values in the design point (`--loop` names another design point). For each unit width in the targets it finds the least I0 on a 0.5 uA grid, a whole number of the charge pump's reference fingers (IBIAS over 20), which mirror it, for which the lag lost at 20 kHz and at 500 kHz together stays within one 30 deg budget at the hot corners and the high-capacitance corners, using the admittance

Y = sC (gm0 (M + 1) + s Ca) / (gm0 + s (C + Ca)) + 1/ro

with gm0, Ca and ro from the tables at the solved bias of every branch. Ca holds the gates of the 20 units, the drains of MC0 and MP0 on node A and a wiring allowance; the wiring allowance (150 fF) and the plates' own coupling (5 % of C) were read from an earlier extracted layout. The least I0 wins, then the widest unit.

The pfet source unit is the least gate area, over lengths of 1, 2 and 4 um and W/L from 10 to 80, whose least lag over every corner at VDD = 1.62 and 1.98 V and VMULT = 0.4 and 1.4 V (the values of row `impedance_phase_supply`, read from the limits file) holds the row's 60 deg with 1.5 deg to spare for the extracted wiring. Each unit's conductance is read from the tables at its own VSD, so a unit near the edge of saturation at 0.22 V is seen as such. Before it takes an uncascoded source, the tool checks a regulated cascode (a cascode over the source unit with an amplifier holding the node between them) at every corner, and prints why it does not fit: the stack needs 228 to 231 mV of Vdsat in the 220 mV at the hot corners, and at every corner the cascode's gate lies 0.95 to 1.23 V under the node that the amplifier senses, while a single-stage amplifier with an nfet input pair (the only input that reaches within a Vdsat of VDD) can put its output only 0.59 to 0.77 V under it. A folded amplifier, which could, was not studied. The uncascoded source has costs that rows 3 and 4 do not see (finding 29), and the tool prints them: 0.6 to 15.9 uS at VMULT from the source, so the multiplier is resistive below 0.9 to 10 kHz, with a lag at 1 kHz of 5.7 deg at ff_hot, 1.62 V and 1.4 V; and a DC error that moves by -2.30 to -2.63 uA from VMULT = 0.4 to 1.4 V at VDD = 1.62 V (-1.28 to -1.53 uA at 1.98 V), which the servo must follow (stretch row `servo_tracking`, bench `cpf_track`).

The trim is sized for the DC error over the same grid plus four sigma of its random part, both ways. The error at the nominal TRIM is the source units' current at their VSD less MN1's, from the tables: from +0.45 uA (surplus, ss_cold, 1.62 V, VMULT 0.4 V) to -2.41 uA (deficit, ff_hot, 1.62 V, VMULT 1.4 V), with a sigma of 3.82 uA from the measured Vth mismatch coefficients. The trim must shed 15.72 uA and add 17.69 uA; three units shed it with the trim off. Once the servo is sized, the tool checks the range within the TRIM swing that the servo allows, at every corner and supply point: up to the servo's clamp, where the clamp pfet carries the larger boost current (the trim then sheds at least 19.21 uA, 3.49 uA to spare at ss_hot, 1.62 V, VMULT 1.4 V), and down to 0.3 V, where the servo's nfet outputs still pull (it adds at least 85 uA). It refuses a trim whose range falls short either way, and a trim that would need every unit of the source.

It then picks the MiM array (the fewest units of at most 30 um by 30 um, in a near-square grid) and the exact 1:19 common-centroid pattern (MN0 at the centre of a 5 x 5 core, five inner dummies whose offsets sum to zero, and a ring of dummies). The design point is written even when a prediction misses a row; the miss is printed.

At the loop's C = 13.84 pF the committed design point, from `make design` on 2026-12-21, has:

| Item | Value |
|---|---|
| I0 | 6.5 uA |
| Mirror unit (MN0, MN1, dummies) | nfet W = 20 um (4 fingers), L = 0.5 um |
| nfet cascode unit | W = 2.5 um, L = 0.5 um |
| pfet unit (MPR, MP0, MP1, MPT) | W = 100 um (20 fingers), L = 4 um, no cascode |
| MiM | 9 units of 27.58 um by 27.58 um |
| Trim | 3 pfet units, for a predicted error sigma of 3.82 uA |
| Least lag over the supply rows, predicted | 62.68 deg (ff_hot, VDD = 1.62 V, VMULT = 1.4 V) |
| VDD current | 138.3 uA at tt, predicted with the servo balancing the source |

### Sizing the charge pump

IBIAS (10 uA) is sunk into the reference MNR, 20 shares of 0.5 uA (two nfet fingers a share) whose gate is the IBIAS node itself, with the cascode MNRC between them (a wide-swing cascode mirror). The DOWN source MND and MNP, which sets the UP side's reference, are 13 shares of the same fingers, so Icp = 13/20 of IBIAS; MNP's current feeds the wide-swing pfet reference MPR, and the UP source MPU is a copy of MPR. A fourth output, MNM, sinks the multiplier's I0 from its IREF pin through its own cascode, so the multiplier is biased by this reference mirror and I0 sits on the same 0.5 uA grid. Every output has a cascode, and the cascode gates VCN and VCP come from bias stacks of the kind used in the multiplier. The nfet stack is fed through a small pfet mirror from an nfet copy of the reference, not from the pfet mirror's gate, because a loop through the pfet mirror (VCN sets MNP's current, which sets the gate that feeds VCN) has a second operating point with no current, and ngspice settled there at ss_hot in the first schematic.

The UP and DOWN currents are steered by pfet and nfet switches (W = 2 um and 1 um, L = 0.15 um), one to VCTRL and one to the dummy node VDM. Two inverters on each input make the complement and the true signal with one inverter delay between them. A buffer holds VDM at VCTRL: an nfet pair into a pfet mirror and a pfet pair into an nfet mirror, both outputs on VDM, with 10 uA tails taken from the pfet mirror's gate (the nfet tail through a diode branch) and an nfet and a pfet MOS capacitor on VDM.

The four devices that the UP and DOWN currents do not share, MND, MNP, MPR and MPU, set the random mismatch; MNR is common to both. `achene-loop size` searches source fingers (L from 1 to 8 um, widths on a 0.5 um grid up to 10 um, one to three nfet fingers to a share, and 8 to 32 pfet fingers) for the least gate area of the whole nfet mirror and the two pfet sources whose sigma at each cold corner, the sum over the four devices of (gm/ID sigma(Vth))^2, stays within (2 % - 0.25 %)/3.7 = 0.473 %, while Vdsat stays 50 mV under the 0.2 V drop across each source at the hot corners. It then solves the bias of every branch at every corner with the tables and predicts Icp, the systematic mismatch at 0.9 V and at the ends of 0.4 to 1.4 V, the sigma at each corner, the VDD and IBIAS current, and the range of VCTRL over which each input pair of the buffer keeps its tail in saturation at VDD = 1.62 V. From `make design` on 2026-12-20:

| Item | Value |
|---|---|
| Source fingers | nfet 5.5 um by 8 um, two to a share (40 in MNR, 26 in MND, MNP and MNM), pfet 10 um by 8 um (32 in MPR and in MPU) |
| Gate area of the four mismatch devices | 2 x 1,144 um2 of nfet and 2 x 2,560 um2 of pfet |
| Cascodes | nfet 0.5 um per finger (MNDC 6.5/0.5), pfet 16/0.5 |
| Predicted Icp | 6.500 to 6.503 uA over the corners |
| Predicted systematic mismatch | at most 0.049 % at 0.9 V, at most 0.150 % over 0.4 to 1.4 V |
| Predicted sigma of the mismatch | 0.472 % at ff_cold (target 0.473 %), 0.386 % at tt |
| Predicted VDD plus IBIAS current | 38.5 to 49.8 uA |

The tool prints a miss for the buffer at the cold corners and tt with VDD = 1.62 V: there is a range of VCTRL (0.438 to 0.710 V at ss_cold) where neither pair's tail is saturated. Simulated, the buffer still follows. With both switches off and VCTRL from 0.4 to 1.4 V, the largest abs(VDM - VCTRL) of the extracted cell is 10.6 to 20.0 mV at the seven corners in `signoff run`, and 45.8 mV at ss_cold and 16.5 mV at ff_hot with VDD = 1.62 V (`signoff sim signoff/cp_filter.toml cp_dc --corner ss_cold --at vdd=1.62`). The pfet pair is 0.35 um long, not the 0.15 um of the plan: with 0.15 um its drain-induced shift gave 24 to 55 mV at 1.8 V. cp_dc prints the figure as `dummy_error_mv`; the charge-sharing step that it affects is measured at cp_filter level, which is not built yet.

### Sizing the DC servo

`dc_servo` senses VCTRL against VMULT and drives TRIM, the gate of the multiplier's three trim pfets (MPT), through a 50 pF pfet MOS capacitor to VDD. It has an nfet and a pfet input pair, so that it keeps the right sign from VSS to VDD (Design review findings, finding 11). Each pair's two drain currents are folded through mirrors to both rails, one into TRIM and one out of it, so TRIM can swing below and above its inputs. Every current comes from IBIAS through unit devices 1 um by 8 um: one nfet unit on the IBIAS gate feeds a pfet diode of 40 units, and one pfet unit of that feeds an nfet diode, so the tails carry about 0.9 nA. Each input device is split into 8 parts, one to the mirrors and seven to a rail, which lowers gm_s eightfold at the same tail current.

The nfet pair's pfet diodes (MLP1, MLP3) are closed through nfet source followers (MF1, MF2), so that each diode's drain sits a follower's VGS above its gate. The pair then keeps about 0.4 V across it at VDD = 1.62 V with VCTRL at 1.4 V. With plain diodes its drains sat at VDD - VSG, 3 mV above its tail on the cold corners, and the pair passed 13 pA of its 1 nA (Design review findings, finding 21). The followers are wide and short (12 um by 0.5 um), so that the diodes keep 4 kT/q across them at 125 C.

A pfet clamp holds TRIM below VDD - 0.3 to 0.6 V, where the trim still conducts a little. While VMULT - VCTRL is beyond about 30 to 55 mV, a boost of about 35 nA is switched into TRIM (VMULT high) or out of it (VMULT low), so that a servo wound to a limit recovers within the row's 50 ms (Design review findings, finding 16). The two decisions come from a second transconductor of the first's form, with whole pairs at about 2 nA a side and its own followers, whose mirror currents are copied onto two nodes in a 1:3 ratio. A node that crosses mid-supply flips an inverter, which drives the boost switch. The first design took its decisions from two single-pair comparators. The nfet one turned over at VDD = 1.62 V on the cold corners and sourced into TRIM against the loop, and the pfet one had no headroom above VCTRL = 0.9 V there (Design review findings, finding 24). Copies of the first transconductor's own pA currents were tried next, and the drain junctions held the up decision low at 125 C.

The signal path is sized for offset. The input parts and the six mirror devices of each path are 3 um by 8 um, nfets and pfets alike. Wider pfets would match better, but their drain junctions on TRIM outweigh the nfets' at 125 C.

`achene-loop size` predicts, at every corner:

- The loop's unity-gain frequency gm_s g_t R / (2 pi C_int) over VCTRL from 0.4 to 1.4 V in 50 mV steps, at the corner's supply and at 1.62 and 1.98 V. gm_s comes from both pairs, each tail solved against its pair (so a pair near its rail carries less) and fed by the parts' source junctions as well, which at 125 C carry as much as the tail. g_t is that of the trim units at the nominal trim voltage, C_int comes from the tables at that bias, and R from its card at the corner. The tool takes the smallest split of the input devices that keeps the largest under 70 Hz (the row allows 100).
- The drop across each pair, its level-shifted diodes and the followers' sinks at 1.62 and 1.98 V over VCTRL, for both transconductors, wherever the pair conducts (its tail passes a tenth of its saturated current). A drop under 4 kT/q is printed as a miss. A tail that leaves saturation where the other pair takes over is not a miss, but a VCTRL where neither tail is saturated is.
- The trip point of each boost decision at 1.62 V over VCTRL, from the split of the decision pairs in weak inversion and the copies' drain junctions. A decision that never trips, or trips under four offset sigmas plus the systematic offset or over 0.9 times the stuck state's Icp R, is a miss.
- The offset sigma at VCTRL = 0.9 and 1.4 V, from the measured Vth mismatch coefficients and gm/ID of every device in the signal path. Each load counts as its Vth sigma times the ratio of its gm/ID to the input pair's, and where both pairs conduct their offsets add in proportion to their gm.
- The systematic offset at VDD = 1.62, 1.8 and 1.98 V at the five points of cpf_dc. It is the stray current into TRIM with no input, over gm_s. The stray current comes from the mirrors' output conductance at the drops of each side (from the tables), the drain junctions of every diode and of TRIM's own devices (from the junction current that the tables record), and the off currents of both boost switches and the clamp.

The tool then takes the narrowest signal-path width, from 1, 2, 3, 4 and 6 um, whose largest offset sigma is at most (0.1 Icp R_min - largest systematic offset)/4, with R_min the least R of the corners from its card. That is 0.679 times R at tt (ff_hot), so 10 % of Icp across it is 7.03 mV. Where no width meets it, the tool keeps the one with the least four sigmas plus systematic offset and prints the miss. That happens now. Wider devices match better, but their junctions raise the systematic offset at 125 C faster than their sigma falls:

| Width, um | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|
| Split of the input devices | 8 | 8 | 8 | 8 | 8 |
| Offset sigma, largest, mV | 3.85 | 2.83 | 2.36 | 2.08 | 1.73 |
| Systematic offset, largest, mV | 6.72 | 4.62 | 2.92 | 5.35 | 8.91 |
| Sigma allowed, mV | 0.08 | 0.60 | 1.03 | 0.42 | -0.47 |

At 3 um the offset sigma is 1.81 mV at VCTRL = 0.9 V and 2.36 mV at 1.4 V at tt, against 3.4 and 4.2 mV for the first servo (Design review findings, finding 22), for 1,056 um2 of gate in the signal path with the inputs' dump parts, 2.2 times the first servo's 480 um2. With three trim units of the uncascoded source (g_t 236 to 360 uS) the unity-gain target is met with the inputs split 8 ways, where the cascoded source's four units needed 12. The pfet mirrors carry most of the variance at 1.4 V, where the pfet pair is off. From `make design` on 2026-12-21:

| Corner | Largest unity gain, Hz (at VCTRL) | At 1.62 / 1.98 V, Hz | C_int, pF | g_t, uS | Tails n/p, nA | Trips up/down at 1.62 V, mV | Offset sigma at 0.9 / 1.4 V, mV |
|---|---|---|---|---|---|---|---|
| tt | 40.9 (0.95 V) | 40.1 / 41.6 | 48.5 | 293 | 0.80 / 0.77 | 45 / -45 | 1.81 / 2.36 |
| tt_cold | 63.2 (0.85 V) | 61.5 / 64.5 | 52.7 | 358 | 0.83 / 0.77 | 47 / -47 | 1.70 / 1.99 |
| ss_cold | 65.0 (0.85 V) | 63.3 / 66.4 | 52.8 | 358 | 0.73 / 0.68 | 49 / -49 | 1.71 / 2.00 |
| ff_cold | 60.2 (0.85 V) | 58.6 / 61.5 | 52.7 | 360 | 0.94 / 0.87 | 45 / -45 | 1.70 / 1.98 |
| tt_hot | 36.3 (1.05 V) | 35.9 / 36.7 | 43.9 | 237 | 1.33 / 1.17 | 55 / -55 | 1.85 / 2.26 |
| ss_hot | 38.1 (1.05 V) | 37.7 / 38.5 | 44.0 | 236 | 1.25 / 1.09 | 55 / -55 | 1.85 / 2.29 |
| ff_hot | 33.7 (1.05 V) | 33.4 / 34.1 | 43.9 | 238 | 1.42 / 1.25 | 55 / -55 | 1.85 / 2.23 |

The hot tails are about twice the cold ones because of the parts' source junctions. The trips are the largest over VCTRL at 1.62 V. The tool predicts no headroom miss: at 1.62 V the least drop over 4 kT/q is 227 mV for the nfet pair (ff_hot, VCTRL = 1.4 V) and 28 mV for the level-shifted diodes (ss_hot, 0.4 V). The largest systematic offset, 2.92 mV, is at ss_hot, VDD = 1.62 V, VCTRL = 1.4 V. `tests/test_servo.py` holds the predictions against the schematic in ngspice. At 125 C the systematic offset is predicted within about 1.5 mV only, so the test there is a known miss (see Tests).

The top cell's zero resistor R is a res_xhigh_po_1p41 of 10.76 um, 15.94 kOhm at tt (the loop's value), from two lengths simulated in ngspice at tt; C3 is six MiM units of 26.99 by 26.99 um. The design point also holds R's temperature factor at each corner, R at the corner's temperature over R at the card's 25 C with the same passives (0.765 at ss_hot to 1.182 at ss_cold), which ngspice 45 leaves out (Design review findings, finding 17) and the post scripts of cpf_dc and cpf_servo apply.

### Schematics

`xschem/cap_multiplier.sch`, `xschem/charge_pump.sch`, `xschem/dc_servo.sch` and `xschem/cp_filter.sch` are wired drawings: the mirrors stand side by side on their gate buses, each source under its cascode, the bias stacks, the switches, the buffer's two input pairs with their mirrors and the four inverters drawn as such. Rails and a few bias nets that cross the sheet are joined by labels. In dc_servo the bias, each transconductor with its folding mirrors, the integrator and clamp, and each comparator with its switched boost stand as stacks joined by wires; cp_filter draws its three cells, R and C3 on wired buses. A text on each sheet says that it was placed once by a script that is not kept and that `achene-loop schematic` writes its sizes and figures. The sheets are edited in xschem from now on. The sheet of cp_filter takes its cells' symbols from `xschem/`, which the Makefile adds to xschem's library path. `achene-loop schematic` rewrites only the W, L, nf and mult of each named transistor (W, L and MF of a MiM, L of the resistor) and the texts marked with an `annotation` key, which carry the design point's bias currents and node voltages at tt. It refuses a sheet that lacks an instance of the design point, has one that the design point does not know, draws one twice or as the other kind of transistor, or has a figure it does not know. The symbols are still generated.

### Ports of cap_multiplier

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IREF | input | current | I0 (6.5 uA) sunk, 0.60 to 0.89 V at VDD = 1.8 V (predicted at the seven corners), and 0.18 V lower at 1.62 V | the pfet mirror's diode; the charge pump's IMULT sinks I0 from it |
| TRIM | input | voltage | near the IREF voltage | gate of the trim pfet MPT, from the DC servo; the benches tie it to IREF |
| VMULT | analog | node | 0.4 to 1.4 V | the multiplied capacitor, R's far end in cp_filter |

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

### Ports of dc_servo

| Port | Direction | Type | Range | Purpose |
|---|---|---|---|---|
| VDD | supply | power | 1.62 to 1.98 V | supply |
| VSS | supply | ground | 0 V | ground and substrate |
| IBIAS | input | voltage | the charge pump's IBIAS node, about 0.56 V at tt | gate of the servo's bias units, which mirror the charge pump's reference |
| VCTRL | input | voltage | VSS to VDD | the loop filter node, one end of R |
| VMULT | input | voltage | VSS to VDD | the multiplied capacitor, R's other end |
| TRIM | output | voltage | about 0 V to VDD - 0.3 V | the integrator, to the multiplier's trim pfets |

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

### Layout

The procedures that the cells use are in `layout/library.tcl`, which each cell script sources after naming its cell: reading the layout parameters, the rule values in one table, generating and saving a device, the net order and device lists, packing and stacking rows with their channels, placing them, the guard rings and tap rows, the trunks and the port labels, `draw_row_cell`, which draws a cell of rows in its two rings from its device lists, MiM arrays for the top cell, and the top cell's placement of subcells in a row, its channel tracks and its pins. Each cell script keeps its own device list, net order, placement and ports. The library reads each generated device at its file's own scale: Magic writes a cell whose coordinates are all even in lambda without a `magscale` line, and the library once read such a cell (a 0.75 by 4 um nfet) at half its size and placed it over its neighbour, which drc and lvs caught. `layout/cap_multiplier.tcl` draws the cell with Magic's sky130 device generators from `design/cp_filter.tcl`. The 49 mirror units (MN0, 19 MN1 units and 29 dummies) are one generated cell on a regular grid and every other device is drawn unit by unit. No transistor has a tap ring of its own: as in the charge pump, a p+ ring on VSS surrounds the nfet rows and an n+ ring in the n-well on VDD the pfet rows, with a tap row between each two rows. Each net runs on metal2 tracks in the channels between the rows and on a metal3 trunk at the right edge, where the five ports are labelled. The MiM array sits over the transistors, which use only metal1 and metal2 beneath it. The cell is 126 by 298 um (37,707 um2 in signoff's lvs at the present design point): each of the 21 pfet units, 100 um in 20 fingers 4 um long, fills a row of its own, so the pfet rows, not the MiM, now set the cell's size. The cell with the cascoded source was 115 by 119 um. With the shared rings the worst lag at ss_hot moved from 63.30 to 63.29 deg in that earlier cell (`signoff sim signoff/cp_filter.toml capmult_ac --corner ss_hot`, capacitance only). Every laid-out cell is extracted with wire resistance; see RC extraction below.

`layout/dc_servo.tcl` splits the 50 pF capacitor into units of five fingers and draws the cell with the library's `draw_row_cell`, as `layout/charge_pump.tcl` does: the devices packed into rows, the rows stacked with their channels, the two guard rings and tap rows, one metal3 trunk a net and the port labels. The cell is 217 by 259 um (`make build` at the present design point; signoff's lvs gives 56,160 um2). It writes the box of its capacitor's units to `build/mag/dc_servo.capacitor`, for the top cell's MiM.

`layout/charge_pump.tcl` splits the 8 um long mirror sources into units of two fingers, one share of the reference current each, and interleaves the units of each mirror's reference and outputs along the rows (`interleave` in the library): MNR, MND, MNP, MNM, MNX and MNB in the nfet rows, MPR and MPU in the pfet rows. Drawn as one block each, they sat at different places along 330 um of supply track, and the first run with wire resistance gave a systematic UP/DOWN mismatch of 1.18 % at tt against 0.034 % with capacitance only, from drops of up to 2.4 mV on VSS and 1.3 mV on VDD; interleaved, it gives 0.075 % (single runs of cp_dc at tt on the two extracted netlists). It then packs the nfets into eight rows and the pfets into four, routed the same way. A p+ substrate ring tied to VSS surrounds the nfet rows and an n+ ring in an n-well tied to VDD surrounds the pfet rows, and a tap row crosses each ring between two rows of devices and joins its sides, so each row of devices sits in a closed ring of its own. The rings and tap rows are drawn in tap and local interconnect only, so the metal1 legs and the metal2 tracks cross them. Their contacts are single cuts spread at most 10 um apart (`contact_places`), not a cut every 0.34 um as the device generator draws its own rings: each contact is a node of the RC network, and a ladder of them along every strip made most of the first RC netlist. The kit's latch-up rules (LU.2 and LU.3) want every diffusion within 15 um of a tap contact, which is why the source fingers are at most 10 um wide, and why the last row of each kind has a tap row right above it, under its gate tracks: without it, Magic's full rules found 94 diffusion points of the top nfet and pfet rows out of reach. A row whose top would lie more than 10 um above the last tap row, because of the diffusion tracks under it, also gets a tap row of its own right under it, which its legs cross on metal1: the servo re-sized for the uncascoded multiplier source had an nfet row 18 diffusion points out of reach (Magic's LU.2). The cell is 206 by 217 um (44,724 um2), most of it the 8 um long sources that the mismatch needs. Magic finds no DRC error when it writes the cell.

`layout/cp_filter.tcl` places the three cells' saved views as subcells in a row, 4 um apart: charge_pump, dc_servo and cap_multiplier, bottoms aligned (`row_origins`). A routing channel above the row holds one metal2 track a net (IREF, TRIM, VMULT, VCTRL, DN, UP, IBIAS, VSS and VDD from the bottom, the supplies 2 um wide), and each port of a cell rises to its net's track on metal3 from its label at the top of the cell's trunk (`read_mag_ports`, `channel_tracks`, `draw_channel`). C3, six MiM units of 26.99 um in three columns and two rows, lies over the servo, centred on the box of its capacitor's units, wholly over them: its 88 by 58 um cover about a quarter of that box, 162 by 126 um. Its bottom plates join on metal3 and rise to VSS, its top plates join on metal4 stripes and a bus above the array and rise to VCTRL; the script stops if the array, its bus or the columns above them would meet the servo's metal3, which lies only in its trunks at its right. R, the kit's res_xhigh_po_1p41 at the design point's length, lies above the charge pump, each end on a via stack to its track. Each of the seven ports is labelled on a metal3 pin from its track to the top edge, at the right end of the channel. The channel and the empty room above the two lower cells make the cell 568 by 315 um. Cell areas from signoff's lvs (2-core CI run below):

| Cell | Size | Area |
|---|---|---|
| `cap_multiplier` | 126 by 298 um | 37,707 um2 |
| `charge_pump` | 206 by 217 um | 44,724 um2 |
| `dc_servo` | 217 by 259 um | 56,160 um2 |
| `cp_filter` | 568 by 315 um | 178,680 um2 |

The stretch row `area` asks for at most 30,000 um2 for cp_filter; the three cells alone take 138,591 um2, most of it the 8 um long sources of the charge pump, the 21 pfet units of the multiplier and the servo's 50 pF capacitor, so the row is far out of reach at this design point and is printed as unmet.

### RC extraction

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

The first two runs had the cascoded multiplier source. Without it, impedance_phase_supply is met with cap_multiplier extracted with RC (see Results).

### Benches

`benches/capmult_ac.sp` holds VMULT at `{vmult}` (0.9 V by default) and prints `ceff_ratio_1k`, Ceff at 1 kHz over a reference cap_mim_m3_1 of the design point's size in the same run, `phase_1k_deg`, the lag at 1 kHz (stretch row `multiplier_phase_1k`; under 45 deg the multiplier is resistive there), and `phase_lag_min_deg`, the least lag from 20 to 500 kHz. Its post script, `benches/prediction_post.py`, prints `ceff_to_prediction` against the design point's prediction for the corner. The multiplier's bias comes from the extracted charge_pump's IMULT output, with IBIAS from the bench's current source and both switches off, and TRIM is tied to IREF.

| Bench | What it runs | Figures |
|---|---|---|
| `benches/cp_dc.sp` | one charge_pump, VCTRL swept from 0.4 to 1.4 V in 50 mV steps with UP on, with DN on, and with both off; a mismatch sample solves UP on and DN on at 0.9 V alone | `mismatch_0v9_pct` (abs(Iup - Idn) at 0.9 V over Icp), `mismatch_range_pct` (the largest over the sweep, over Icp at 0.9 V), `dummy_error_mv` (the largest abs(VDM - VCTRL) with both off); its post script `benches/cp_dc_post.py` checks Icp within 50 % of the prediction (a state check: the fault `up_source_half_width` moves it by 25 % and must still print its mismatch) and, for a corner run, every point of the UP and DN sweeps positive and within 0.2 % of the line through its neighbours, and prints `icp_to_prediction` and `mismatch_to_sigma` (the signed mismatch over the predicted sigma) |
| `benches/cp_supply.sp` | VDD swept from 1.62 to 1.98 V in 60 mV steps at VCTRL = 0.9 V, UP on and then DN on | `supply_shift_pct`, the larger change of the UP or DOWN current from its value at 1.8 V |
| `benches/cp_mc.sp` | 400 copies of charge_pump in one deck, UP on and then DN on at VCTRL = 0.9 V | its post script `benches/cp_mc_post.py` prints `sigma_ratio`, the sigma of the 400 signed mismatches over the predicted sigma |
| `benches/cpf_dc.sp` | cp_filter with VCTRL held at 0.4 to 1.4 V in 0.25 V steps, both off, UP on and DN on, VMULT floating behind R so that the servo balances at each point: 15 points, each a fresh operating point. A mismatch sample runs a short form of 7 points, both off at every VCTRL and each switch on at 0.9 V, the points that its rows read. The deck writes VCTRL, the current into VCTRL, its part through R, VMULT and the VDD current at every point | its post script `benches/cpf_dc_post.py` checks every point and then prints `supply_current_ua` (VDD, which feeds the IBIAS source too, the largest over every point), `leak_pct`, the largest current into VCTRL with both off over Icp at 0.9 V, with the part through R divided by R's temperature factor, `offset_mv`, VMULT - VCTRL with both off at 0.9 V, and `offset_to_sigma`, that offset over the tool's predicted offset sigma at tt. The run fails with no figure at a point with VMULT outside 0 to VDD or more than 0.5 V from VCTRL, or a VDD current that does not flow out of VDD, at a point with UP or DN on whose pump current (the current into VCTRL less the part through R) has the wrong sign or lies more than 20 % from the corner's predicted Icp, and when the points differ from those of its form (full or short) |
| `benches/cpf_servo.sp` | cp_filter with VCTRL held at each 0.2 V step from 0.4 to 1.4 V and an AC current into VMULT, 5 points a decade from 5 to 500 Hz. VMULT floats, so each step's operating point is the servo's balance, and the AC run follows it. Near its largest the unity gain is flat over VCTRL: on the extracted cell at every corner and supply point the largest over 0.1 V steps lay within 0.4 % of the largest over 50 mV steps (`signoff sim` of cpf_servo with C3 at the servo's top edge, its first place, before 21f8fd2), and the largest over 0.2 V steps within 1.35 % of the largest over 0.1 V steps (the 2-core CI run at 21f8fd2), against a limit of 100 Hz and figures under 61 Hz. Below the zero the admittance at VMULT is Y = 1/R + G + 1/(s L) + s Ceff, where the servo acts as the inductance L = C_int/(gm_s g_t) and G is what the multiplier leaves; the servo's loop gain R/(wL) is the imaginary part of Y R less w Ceff R, which is under 1 % of it near the crossing | its post script `benches/cpf_servo_post.py` checks each step's operating point (VMULT within the rails and within 0.5 V of VCTRL) and prints `unity_gain_hz`, the largest crossing of the loop gain through 1 times R's temperature factor, and the VCTRL where it lies |
| `benches/cpf_start.sp` | cp_filter from VCTRL = VMULT = 0.4 V with UP held on and from 1.4 V with DN held on, TRIM preset at 0.05 V, where the trim pfets conduct most, and at 1.5 V (VDD - 0.3 V at 1.8 V), above the clamp, where they are off: four 60 ms transients, each timed from release until VCTRL passes the far end of 0.4 to 1.4 V | `travel_ms`, the longest time from release to VCTRL passing the far end, which the deck writes and `benches/cpf_start_post.py` prints; a transient that ends first counts as its whole 60 ms, past the row's 50 ms, never as a small number |
| `benches/cpf_track.sp` | cp_filter with the servo closed and VCTRL held by a voltage source, as a PLL in lock holds it: at 0.4 V, ramped to 1.4 V with UP on at the pump's own slew (Icp over C1 + C3, so the pump carries the ramp), held 30 ms, ramped back with DN on and held 30 ms. The deck writes VCTRL, VMULT and the current of R's replica | its post script `benches/cpf_track_post.py` checks every point (VMULT within the rails and the bench clamp's band, VCTRL at its level through each hold, R's replica within 50 % of R) and prints `settle_ms`, the longer time from the end of a ramp until the current through R, divided by R's temperature factor, stays under 10 % of the corner's predicted Icp (stretch row `servo_tracking`). A hold that ends above that fails the run. The figure moves with the transient's largest step (at tt 2.10, 3.55, 2.73 and 2.44 ms with 20, 5, 1 and 0.5 us; the deck takes 5 us), because the servo's boost fires during the ramp; read it to about 1.5 ms |

The four benches of cp_filter run on its extracted netlist through `benches/start.py`, which signoff runs as each bench's command (Design review findings, finding 31). On the cell extracted with wire resistance, the decks' own starts failed: one operating point of cpf_dc at tt with the deck's six nodesets went through gmin and source stepping for 7 minutes and failed, and on main at 7b427c2 a start from the 57 named nets changed the state that one point settled in by 2.7 % of Icp. So each deck runs twice. First on the schematic, with the corner's models from signoff: there every point converges in well under a second, and the deck's control block, with `start_pass` set, writes each point's operating point. Then on the extracted netlist, with a `.nodeset` on each of its 3,723 nodes off VSS (whose pieces start at 0 V, their value): each piece that wire resistance split off a net starts at its net's voltage at that point, chosen by the deck's parameter `pt`, and each point is a fresh operating point after `reset`. No operating point needed gmin or source stepping in the 96 runs of the four benches in the 2-core CI run at c292643 (`start.txt` in each run folder counts them, and the log of cpf_track at tt_cold, whose transient stopped later at a switch edge; see Notes). A DC sweep from a converged point to one 50 mV away still needed stepping once in ten points, and UP on and DN on solved from the start of both off at the same VCTRL needed it in 16 of 19 corner and supply runs and 9 of 40 samples (a trial deck, not kept, under `signoff sim`), which is why each point starts afresh from its own. `tests/test_start.py` runs cpf_dc at tt on the extracted cell as signoff does and again from starts 30 mV off every net's value, alternately up and down: both need no stepping and give the same Icp (6.43686 uA) and leak (0.6916 %, within 4e-5 %). cpf_start ties VCTRL, VMULT and TRIM to their starting values through 1 Ohm in the schematic pass, as `.ic` ties them in the transient's own operating point; cpf_track starts from its sources' values at time 0.

VMULT floats at DC in cpf_dc and cpf_servo. Before these starts, ngspice settled there at stray states, with VMULT volts outside the rails and up to 0.6 A in forward-biased drain junctions of the multiplier, which its own operating-point search accepts: at some points of some corners and samples, a different point for each iteration limit, step, sweep direction and solver. One sample of cpf_dc settled at its first UP point with VMULT at -3.26 V and 0.508 A flowing, and read a leak of 0.00013 % where the true figure was 5.2 %. The decks keep two guards:

- A bench clamp across R (`benches/bench_clamp.spice`, which cpf_dc, cpf_servo and cpf_track include), a behavioural current that is zero within 0.5 V and at most 1 A past it, keeps the search off the strays. With at most 1 mA, as first drawn, sample 14 of cpf_dc at tt settled at VMULT = 3.75 V with 0.53 A from VDD; with 1 A it gave a valid state there. It passes nothing at a valid point, which has a few mV across R, and has no conductance in AC there.
- The post scripts check every state that they read and fail the run rather than print a figure from a stray one: VMULT within the rails and within the clamp's 0.5 V of VCTRL at every point. cpf_dc's post script also checks the pump's own current at every UP and DN point against Icp at the corner in `charge_pump.prediction` of the design point.

cpf_servo takes the servo's loop gain from the imaginary part of Y R, because at VDD = 1.62 V and VMULT = 1.4 V on the hot corners the multiplier leaves about 100 uS at VMULT (row `impedance_phase_supply`), a real part that kept |Y R - 1| above 1 at every frequency, so that the first form of the bench gave no crossing there.

The UP and DN inputs of cp_dc and cp_supply follow the swept VDD through behavioural sources, and one copy of the cell carries both states, so a mismatch sample compares its own two sources. `benches/cp_mc.sp` is written by `benches/cp_mc_deck.py`. It is not in the sign-off configuration: ngspice 45 takes about 0.8 MB for each of the kit's transistors, and Magic extracts one for each finger. With the cell at 137 fingers, 25 copies took 63 s and 2.8 GB and 50 copies 222 s and 5.5 GB on this machine; the cell now has 249 fingers, and 400 copies would need about 80 GB. Row `mismatch_prediction` therefore stays open. The project's own stretch row `mismatch_sigma_samples` stands in for it: the sigma of `mismatch_to_sigma` over the 40 samples of cp_dc, which has about 11 % of sampling error against the 3.5 % of 400 copies.

### Centroid check

`checks/centroid.py` reads the built GDS with KLayout's Python module, not the pattern in the design point. It extracts the transistors and nets from the layers, groups the fingers of each unit by their diffusion, and takes as mirror units the nfets of the design point's unit size. A unit whose gate, drain and source share one net is a dummy. The others must form two groups by drain net, of 1 and M units, which are MN0 and MN1 whatever order they are found in. It then finds the grid pitch from the unit centres and prints the array as it found it, with the centroid offset of MN1 from MN0 in pitches.

```
.venv/bin/python checks/centroid.py build/gds/cap_multiplier.gds --design design/cp_filter.json
```

It fails when either offset is above 0.02 pitch (one MN1 unit moved by one place shifts the centroid by 1/19 = 0.053 pitch), when a place of the outer ring holds no dummy or a place inside holds no unit, and when the counts or nets disagree with the design point. It exits 1 on a failed check and 2 on a file it cannot read. `make checks` runs it, and `make test` runs `make checks`.

### Guard-ring check

`checks/guard_ring.py` reads the built GDS of charge_pump with KLayout's Python module. It finds every transistor gate (one a finger) from the layers, the p+ and n+ tap shapes with the openings that each closes, and the net of each tap shape from the labels, and it fails unless every nfet gate lies inside a closed opening of p+ tap on VSS and every pfet gate inside a closed opening of n+ tap on VDD that lies wholly in the n-well holding the gate. A ring with a gap closes no opening. For a gate that no ring closes, the check closes the tap by 2 um and prints the gaps that this fills, with their coordinates.

```
.venv/bin/python checks/guard_ring.py build/gds/charge_pump.gds
```

It prints the gates and rings that it found and each miss, and exits 1 on a miss and 2 on a file it cannot read. `make checks` and `make guard-ring` run it, and `make test` runs `make checks`. Its count of gates (153 nfet and 96 pfet) equals the count of transistors in Magic's flat extraction of the same GDS.

### Faults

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

## Results

`doc/results.md` holds the spec table of the 2-core CI run at commit c292643 (see Timed CI runs). In that run drc, lvs and pex pass for all four cells, each extracted with wire resistance, and every row of cp_filter runs on its extracted netlist. The charge pump's rows are met at all seven corners: `mismatch_0v9` (at most 0.129 %, at ss_cold), `mismatch_0v9_mc` (at most 0.93 % over 40 samples), `mismatch_range` (at most 0.192 %, at ff_cold), `supply_sensitivity` (at most 0.071 %) and `icp_prediction` (1.0001 to 1.0008). The multiplier, biased by the charge pump, meets `ceff_ratio` (least 20.81), `ceff_ratio_mc` (least 20.34), `impedance_phase` (worst lag 61.97 deg at ss_hot), `ceff_prediction` (0.991 to 1.007), `ceff_ratio_range`, `impedance_phase_range` (61.88 deg at ss_hot, VMULT 0.4 V), `ceff_ratio_supply` (least 20.72) and `impedance_phase_supply` (least 61.83 deg at ss_hot with VDD = 1.62 V and VMULT = 1.4 V). Its lag at 1 kHz (stretch row `multiplier_phase_1k`) is 6.4 deg at ff_hot with VDD = 1.62 V and VMULT = 1.4 V and 32 to 50 deg at the supply points with more headroom: below a few kHz the uncascoded source makes the multiplier resistive (Design review findings, finding 29). On the extracted cp_filter these rows are met: `supply_current` (at most 193.5 uA, ff_hot), `control_leak` (at most 2.05 %, ff_hot), `control_leak_supply` (at most 2.85 %, ss_hot with VDD = 1.62 V), `control_leak_mc` (at most 6.26 %, sample 39, all 40 samples with a value), `servo_unity_gain` (at most 56.3 Hz, ss_cold), `servo_unity_gain_supply` (at most 60.2 Hz, ss_cold with VDD = 1.98 V) and `servo_recovery` (at most 2.01 ms, ss_hot). On the schematic the same rows read 194.2 uA, 2.06 %, 2.97 %, 4.46 %, 56.8 Hz, 60.6 Hz and 2.02 ms (2-core CI run at c4720d5); the leak over the samples moved because the mismatch draws follow the netlist's device order, which the layout changed. After a step of VCTRL across the range the current through R falls under 10 % of Icp within 4.4 to 9.2 ms at six corners (stretch row `servo_tracking`, slowest at tt_hot; the figure is good to about 1.5 ms, see Benches). At tt_cold the transient stops at the DN edge with "Timestep too small" (trouble with node ibias), so the row has no figure there (at tt in the 8-core run at 0513026, from another extraction of the same layout); the other ways tried each stopped at another corner (see Notes). The stretch row `area` reads 178,675 um2 against at most 30,000. The servo's offset over the 40 samples has a sigma of 1.16 times the tool's prediction at tt (stretch row `servo_offset_sigma_samples`). `mismatch_prediction` has no bench in the configuration; its stand-in, the stretch row `mismatch_sigma_samples`, reads 0.936. `loop_margin` and `loop_margin_nominal` have no bench yet. All seven faults are caught. Every row, cell, fault and view of the specification that is not met or not built is open in `signoff/pending` with its reason, so the verdict is `SIGNOFF OPEN`, which is not a sign-off.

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
| `tests/test_start.py` | The starts of the top cell's benches (`benches/start.py`): an extracted node's name in the schematic's operating point (a piece of a port's net, of a subcell's net, of a top net), the nodes of a subcircuit with a continuation line, nodesets chosen by point with unequal values, a net missing from the operating point, a missing or garbled listing or netlist, signoff's variables unset, a deck without a start pass; and cpf_dc at tt on the extracted cell, from the schematic's operating points and from starts 30 mV off every net's value, with no stepping and the same Icp and leak |
| `tests/test_cpf_posts.py` | The post scripts of cpf_dc, cpf_servo and cpf_start: the largest leak, supply current and unity-gain frequency in any order, at either end and in another sweep, Icp as the mean of UP and DN at 0.9 V, the scaling of the part through R by hand, cases just either side of each limit, a crossing by hand and no crossing. For cpf_dc also a diverged state at an UP and at a DN point, VMULT just inside and outside either rail and the bench clamp's band, UP and DN pump currents just inside and outside 20 % of the prediction and with 2 uA through R, a wrong sign, a VDD current that does not flow out of VDD, the offset and its ratio to the predicted sigma by hand with either sign, a missing or garbled points file (a line without its value, a name out of order, a point short, twice or unknown, VCTRL off its point, a point left out) or form, the short form's seven points, each form's points under the other, a missing prediction, and the deck's points and forms against the script's. For both, VDD unset or not a number, and the one bench clamp of cpf_dc, cpf_servo and cpf_track, whose dead band is the post scripts' 0.5 V. For cpf_servo also a step whose state lies outside either rail or past the clamp's band, and a missing or garbled state. For cpf_start a missing, garbled, zero or negative recovery time, and the deck's largest of its four transients |
| `tests/test_report.py` | `achene-loop results` on a sign-off report written for the test, and on a missing or garbled one |

Test inputs written for the project are in `tests/cases`. A test case that fails stays in as a known miss, marked `xfail` with its reason, and is listed here; it does not fail CI. The known misses:

| Test | Miss |
|---|---|
| `tests/test_servo.py::test_systematic_offset_against_an_operating_point_hot` | At ff_hot with VDD = 1.62 V and VCTRL = 0.9 V the tool predicts a systematic offset of the servo about 1.5 mV above the schematic's. At 125 C the drain junctions carry 10 to 50 pA each against 30 to 90 pA of signal, and the prediction follows each diode's junction but not every one that ngspice sees. |

## Time budget

Each stage of CI has a budget, and the whole run must end within 60 minutes on 2 cores. The measured times come from the 2-core run at c292643 below, the first with cp_filter laid out and extracted with wire resistance: 3,401 s in all. The spec stage is most of it, and the top cell's four benches are most of that. Each of their runs loads the extracted cell of 1,201 devices, 12,532 resistors and 3,191 capacitors (1.0 to 1.8 GB in ngspice), solves the schematic pass, and then spends about 2.5 s on each fresh operating point, most of it in `reset`. Times of each run from its first file to its last in the same CI run, two runs at a time:

| Bench | Runs | Corner run | Mismatch sample | In all |
|---|---|---|---|---|
| cp_dc | 7 corners and 40 samples | 18.6 s | 1.4 s (short form) | 184 s |
| cp_supply | 7 | 3.2 s | no samples | 22 s |
| capmult_ac | 49 corner and supply points and 40 samples | 3.8 s | 3.2 s (short form) | 315 s |
| cpf_dc | 21 corner and supply points and 40 samples | 51.6 s (15 points) | 20.6 s (short form, 7 points) | 1,907 s |
| cpf_servo | 21 corner and supply points | 31.4 s (6 steps) | no samples | 659 s |
| cpf_start | 7 | 51.3 s (four 60 ms transients) | no samples | 359 s |
| cpf_track | 7 | 191.2 s (one 60 ms transient, steps of at most 5 us) | no samples | 1,338 s |

In all 4,784 s of runs, which the spec stage ran on 2 cores in 2,465 s. With 11 steps, cpf_servo took 80.3 s a run in the 2-core run at 21f8fd2, which took about 73 minutes in all with other work on the machine's other cores (see Timed CI runs). The room left on 2 cores is about 3 minutes. What would make more: a third core (the spec stage's runs are independent, and signoff runs as many at a time as there are cores); cpf_track with a largest step of 10 or 20 us (158 and 88 s at tt against about 200 s with 5 us, each on one core beside other runs, but it stopped at ss_cold; see Notes); a start that reaches the next point without `reset`, which ngspice does not offer for nodesets.

| Stage | Budget on 2 cores | 2 cores |
|---|---|---|
| Python set-up (`.venv` from PyPI) | 1 min | 24 s |
| Tables, 7 corners of 156 devices, and the Pelgrom decks | 4 min | 156 s |
| Netlists and GDS | 1 min | 4 s |
| Layout checks, pytest and `signoff run`, whole | 54 min | 3,217 s (pytest 431 s, drc, lvs and pex 138 s, spec 2,465 s, faults 319 s) |
| Loop and sizing (`make design`, not part of CI) | 3 min | about 120 s on 8 cores |
| CI in all | 60 min | 3,401 s |

## Timed CI runs

The runs were made on this machine (8 cores, 24 GiB) on 2026-12-20 and 21, each on a fresh clone of main beside the shared folder, with `bash .ci/run` from an empty HOME and an empty environment but PATH and PDK_ROOT. Other work ran on the other cores during the 2-core runs; the runs at 7afbee6 and 6005217 overlapped, on cores 0 and 1 and on cores 2 and 3, as did the runs at 21f8fd2 and c292643 for 22 minutes, with trial runs of cpf_dc, cpf_servo and cpf_track on the other cores during both, and the bench timings of RC extraction ran on cores 2 and 3 during the run at c4720d5.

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
| `bash .ci/run` | 0513026 | 8 | 1,216 s | 469 tests passed, 1 known miss; `SIGNOFF OPEN`, every failure on the pending list; lock and the seven faults pass; the same figures as at c292643 within 1.1e-4 of each, but for cpf_track (see Notes) |

`doc/results.md` is the spec table of the 2-core run at c292643; at 77c1bfe the 2-core and 8-core runs wrote the same values. The run at 727f886 had the charge pump without its guard-ring check and faults; the earlier runs at commit 1ff9638, before the charge pump, took 720 s on 2 cores and 474 s on 6.

## Notes

cpf_track on the extracted cp_filter stops at one corner with "Timestep too small" at the DN edge (30.2 ms; trouble with node ibias): at tt_cold in both 2-core CI runs at 21f8fd2 and c292643, and at tt in the 8-core CI run at 0513026, where tt_cold passed (4.10 ms). The RC network that Magic extracts from the same layout differs from run to run (16,928 and 16,917 lines of netlist in the runs at c292643 and 0513026, the devices in the same order), and the corner where the transient stops moved with it. Each other way tried by hand with `benches/start.py` on the extracted netlist of the layout at 21f8fd2 stopped at an edge at another corner: trapezoidal integration with a largest step of 10 or 20 us (ss_cold; at tt it gave 10.21 and 10.16 ms, against 7.78 ms with 5 us in the CI run), Gear integration (tt_cold passed at 4.10 ms; ff_cold, ss_cold and ss_hot stopped), gmin at 1e-15 S (tt_cold 5.66 ms; ff_cold stopped), `.option rshunt=1e12` (tt_cold stopped at once), UP and DN edges of 10 us in place of 1 us (tt_cold stopped), and 1 pF on the bench's IBIAS node (tt_cold with trapezoidal integration stopped; ff_cold with Gear passed at 4.44 ms and with gmin at 1e-15 S stopped). A largest step of 2 us passed tt_cold (5.14 ms) but took 524 s for that one corner, and was not run at the others. The row is a stretch row, so it gates nothing; it stays without a figure at tt_cold.

spicelib reads the tables' binary raw files. Left to load its traces lazily, it made a pass over the file for each of the 625 traces (11 s and 8 GB for one 13 MB sweep), so the tool names the traces it wants, which makes spicelib read them in one pass.
