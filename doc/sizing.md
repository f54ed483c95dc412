# Sizing of cp_filter

`achene-loop` sizes the four cells of cp_filter from its own device tables, in the steps of the README's flow. This page gives what each step computes, the values of the committed design point, and the trade-offs that chose them.

## Tables

One ngspice deck a corner holds both devices at 13 lengths from 0.15 to 8 um and six finger widths from 0.5 to 5 um, swept over VGS (25 mV steps), VDS (50 mV steps) and VSB (0 to 1 V in 0.2 V steps, since the servo's nfet pair sits up to about 1 V above its bulk), and record the drain junction's current as well as the small-signal figures. Between grid points the current, gm and gds are blended in log, because they are exponential below threshold: blended linearly across VSB, gm/ID of a 3 um by 8 um nfet at 30 pA read 20 % high. The corners run in parallel, one ngspice thread each; `--jobs` sets how many at once (default: the cores that the process may run on). A lookup blends the two nearest finger widths in 1/W. The widths matter because the narrow-width effect is large and not smooth in W: with a 5 um table alone, `tests/test_operating_point.py` found the drain bias of the mirror 35 mV off, through the 0.5 um devices of the bias stacks, and with 0.5, 1.5 and 5 um swept, the 0.9 um case of `tests/test_tables.py` was 5.5 % off in ID. Both pass with six widths. Note that every instance carries both `mult` and `m`: the kit's subcircuits use `mult` only to scale mismatch.

The same step measures the Vth mismatch coefficients that the sizing uses. Two more decks at the typical corner, with the kit's mismatch switched on (its `tt_mm` section) and a fixed seed, hold 400 copies of each device at six lengths from 0.15 to 8 um, 20 um wide, and read Vth from one operating point. The coefficient is the spread of Vth times sqrt(W L), written to `build/tables/pelgrom.json`; a lookup interpolates it in 1/L. The kit writes its coefficients (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) with geometry factors near 1 for wide, long devices, and `tests/test_chargepump.py` holds the measured figures at L = 4 um within 10 % of the card's (3.361 against 3.305 mV um, and 5.958 against 5.881 mV um, in the run of 2026-12-20). Each coefficient carries about 3.5 % of sampling error.

spicelib reads the tables' binary raw files. Left to load its traces lazily, it made a pass over the file for each of the 625 traces (11 s and 8 GB for one 13 MB sweep), so the tool names the traces it wants, which makes spicelib read them in one pass.

## Loop filter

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

The loop step's filter is ideal: C1 is a plain capacitor and C3 the only capacitance at VCTRL. `cpf_loop` measures the margin on the built filter, which reads 3 to 4 deg under the loop step's at the high-Kvco extremes and has the most to spare at the low-Kvco extreme that the loop step sizes for (doc/benches.md, Loop margin).

## Sizing the multiplier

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

## Sizing the charge pump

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

## Sizing the DC servo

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

The hot tails are about twice the cold ones because of the parts' source junctions. The trips are the largest over VCTRL at 1.62 V. The tool predicts no headroom miss: at 1.62 V the least drop over 4 kT/q is 227 mV for the nfet pair (ff_hot, VCTRL = 1.4 V) and 28 mV for the level-shifted diodes (ss_hot, 0.4 V). The largest systematic offset, 2.92 mV, is at ss_hot, VDD = 1.62 V, VCTRL = 1.4 V. `tests/test_servo.py` holds the predictions against the schematic in ngspice. At 125 C the systematic offset is predicted within about 1.5 mV only, so the test there is a known miss (see doc/verification.md, Tests).

The top cell's zero resistor R is a res_xhigh_po_1p41 of 10.76 um, 15.94 kOhm at tt (the loop's value), from two lengths simulated in ngspice at tt; C3 is six MiM units of 26.99 by 26.99 um. The design point also holds R's temperature factor at each corner, R at the corner's temperature over R at the card's 25 C with the same passives (0.765 at ss_hot to 1.182 at ss_cold), which ngspice 45 leaves out (Design review findings, finding 17) and the post scripts of cpf_dc and cpf_servo apply.

## Schematics

`xschem/cap_multiplier.sch`, `xschem/charge_pump.sch`, `xschem/dc_servo.sch` and `xschem/cp_filter.sch` are wired drawings: the mirrors stand side by side on their gate buses, each source under its cascode, the bias stacks, the switches, the buffer's two input pairs with their mirrors and the four inverters drawn as such. Rails and a few bias nets that cross the sheet are joined by labels. In dc_servo the bias, each transconductor with its folding mirrors, the integrator and clamp, and each comparator with its switched boost stand as stacks joined by wires; cp_filter draws its three cells, R and C3 on wired buses. A text on each sheet says that it was placed once by a script that is not kept and that `achene-loop schematic` writes its sizes and figures. The sheets are edited in xschem from now on. The sheet of cp_filter takes its cells' symbols from `xschem/`, which the Makefile adds to xschem's library path. `achene-loop schematic` rewrites only the W, L, nf and mult of each named transistor (W, L and MF of a MiM, L of the resistor) and the texts marked with an `annotation` key, which carry the design point's bias currents and node voltages at tt. It refuses a sheet that lacks an instance of the design point, has one that the design point does not know, draws one twice or as the other kind of transistor, or has a figure it does not know. The symbols are still generated.
