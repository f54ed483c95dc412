# Benches of cp_filter

Each row of the specification is read by a bench that signoff runs at every corner on the extracted netlists. This page gives what each bench runs and prints, how the top cell's benches start, and what is known about them.

## Decks and figures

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
| `benches/cpf_loop.sp` | cp_filter with both switches off and the servo closed, VCTRL held at 0.4, 0.9 and 1.4 V through a 1e9 H choke that leaves it open in AC, and 1 A of AC current into VCTRL from 1 kHz to 10 MHz at 20 points a decade; UP on and DN on at 0.9 V for Icp. Each point is a fresh operating point. The deck writes V(VCTRL) and V(VMULT) of each AC run, at each point the values that cpf_dc writes (VCTRL, the current into VCTRL, its part through R, VMULT and the VDD current), and R's replica | its post script `benches/cpf_loop_post.py` checks every point as cpf_dc's does, takes Icp at 0.9 V as cpf_dc does, and splits the filter at R: the current through R, (V(VCTRL) - V(VMULT))/R, gives the multiplier's impedance at VMULT and, from the rest of the 1 A, the admittance of C3 and everything else at VCTRL. It joins them again with R times its temperature factor at the corner and forms the open loop Icp Kvco Z(s)/(N s) exp(-s/(2 fref)), with Kvco and fref from the row's `at` (`SIGNOFF_KVCO_MHZ`, `SIGNOFF_FREF_MHZ`) and N from the design point. It prints `phase_margin_deg`, the least over the three VCTRL points, with `crossover_khz` and `least_at_v` there, each point's margin (`margin_040_deg` and so on) and `icp_ua`. The crossover is found on Z interpolated in log magnitude and phase between the AC points. The run fails where the gain does not fall through 1 exactly once in the sweep, and where Z, simulated or rebuilt, is not capacitive (a real part above 0 and an imaginary part below 0) at any point or lies outside half to twice the loop step's filter from 20 to 500 kHz. It writes `cpf_loop.json`, the rebuilt Z and the open loop at each VCTRL with the margins, which `achene-loop results` plots |

The five benches of cp_filter run on its extracted netlist through `benches/start.py`, which signoff runs as each bench's command (Design review findings, finding 31). On the cell extracted with wire resistance, the decks' own starts failed: one operating point of cpf_dc at tt with the deck's six nodesets went through gmin and source stepping for 7 minutes and failed, and on main at 7b427c2 a start from the 57 named nets changed the state that one point settled in by 2.7 % of Icp. So each deck runs twice. First on the schematic, with the corner's models from signoff: there every point converges in well under a second, and the deck's control block, with `start_pass` set, writes each point's operating point. Then on the extracted netlist, with a `.nodeset` on one node of each of its 67 nets off VSS, at the net's voltage at that point, chosen by the deck's parameter `pt`: the node that bears the net's name, or the first of its pieces where wire resistance left none with the bare name. The other pieces of a net follow it through their wire resistance. Each point is a fresh operating point after `reset`. Until commit 905e24e every one of the 3,725 nodes had a nodeset of its own, and each operating point took about 20 times as long, because ngspice searches every node for each nodeset while it loads the matrix. In a trial run of cpf_loop at tt on one core (its extracted netlist and starts from `signoff sim`), an operating point took 5.6 to 6.2 s with a nodeset a node and 0.28 to 0.30 s with one a net, and 81 AC points 7.3 s against 1.7 s, 59 s against 13 s for the whole run, with the same Icp within 2e-5. With one a net, `signoff sim` of cpf_dc, cpf_servo and cpf_start at every corner and supply point gave each row's worst figure within 1.5e-4 of the 2-core CI run at c292643 (2.8464 against 2.8463 % for `control_leak_supply`, 56.333 against 56.334 Hz, 2.0073 against 2.0076 ms), and no operating point needed gmin or source stepping (`start.txt` in each run folder counts them). Starts 30 mV off every net's value, which needed no stepping with a nodeset a node, needed gmin stepping at one point of cpf_dc at tt and then gave the same Icp and leak (a known miss of `tests/test_start.py`). A DC sweep from a converged point to one 50 mV away still needed stepping once in ten points, and UP on and DN on solved from the start of both off at the same VCTRL needed it in 16 of 19 corner and supply runs and 9 of 40 samples (a trial deck, not kept, under `signoff sim`), which is why each point starts afresh from its own. `tests/test_start.py` runs cpf_dc at tt on the extracted cell as signoff does, with no stepping, and again from starts 30 mV off every net's value, alternately up and down: both give the same Icp (6.43686 uA) and leak (0.6916 %, within 1e-5 %). cpf_start ties VCTRL, VMULT and TRIM to their starting values through 1 Ohm in the schematic pass, as `.ic` ties them in the transient's own operating point; cpf_track starts from its sources' values at time 0.

VMULT floats at DC in cpf_dc and cpf_servo. Before these starts, ngspice settled there at stray states, with VMULT volts outside the rails and up to 0.6 A in forward-biased drain junctions of the multiplier, which its own operating-point search accepts: at some points of some corners and samples, a different point for each iteration limit, step, sweep direction and solver. One sample of cpf_dc settled at its first UP point with VMULT at -3.26 V and 0.508 A flowing, and read a leak of 0.00013 % where the true figure was 5.2 %. The decks keep two guards:

- A bench clamp across R (`benches/bench_clamp.spice`, which cpf_dc, cpf_servo and cpf_track include), a behavioural current that is zero within 0.5 V and at most 1 A past it, keeps the search off the strays. With at most 1 mA, as first drawn, sample 14 of cpf_dc at tt settled at VMULT = 3.75 V with 0.53 A from VDD; with 1 A it gave a valid state there. It passes nothing at a valid point, which has a few mV across R, and has no conductance in AC there.
- The post scripts check every state that they read and fail the run rather than print a figure from a stray one: VMULT within the rails and within the clamp's 0.5 V of VCTRL at every point. cpf_dc's post script also checks the pump's own current at every UP and DN point against Icp at the corner in `charge_pump.prediction` of the design point.

cpf_servo takes the servo's loop gain from the imaginary part of Y R, because at VDD = 1.62 V and VMULT = 1.4 V on the hot corners the multiplier leaves about 100 uS at VMULT (row `impedance_phase_supply`), a real part that kept |Y R - 1| above 1 at every frequency, so that the first form of the bench gave no crossing there.

The UP and DN inputs of cp_dc and cp_supply follow the swept VDD through behavioural sources, and one copy of the cell carries both states, so a mismatch sample compares its own two sources. `benches/cp_mc.sp` is written by `benches/cp_mc_deck.py`. It is not in the sign-off configuration: ngspice 45 takes about 0.8 MB for each of the kit's transistors, and Magic extracts one for each finger. With the cell at 137 fingers, 25 copies took 63 s and 2.8 GB and 50 copies 222 s and 5.5 GB on this machine; the cell now has 249 fingers, and 400 copies would need about 80 GB. Row `mismatch_prediction` therefore stays open. The project's own stretch row `mismatch_sigma_samples` stands in for it: the sigma of `mismatch_to_sigma` over the 40 samples of cp_dc, which has about 11 % of sampling error against the 3.5 % of 400 copies.

## Loop margin

cpf_loop measures the filter that the PLL sees. The row `loop_margin` holds 45 deg at every corner and at each end of Kvco (100 and 300 MHz/V) and of the reference (8 and 12 MHz), and `loop_margin_nominal` holds 55 deg at tt and 200 MHz/V. In the 2-core CI run at 9db44f2 the least margin over the three VCTRL points was:

| Corner | 100 MHz/V, 8 MHz | 100 MHz/V, 12 MHz | 300 MHz/V, 8 MHz | 300 MHz/V, 12 MHz | Crossover at 100 and 300 MHz/V |
|---|---|---|---|---|---|
| tt | 64.39 deg | 65.21 deg | 59.70 deg | 61.95 deg | 108 and 300 kHz |
| tt_cold | 65.92 deg | 66.86 deg | 55.06 deg | 57.61 deg | 124 and 340 kHz |
| tt_hot | 59.40 deg | 60.08 deg | 63.58 deg | 65.42 deg | 90 and 245 kHz |
| ss_cold | 65.76 deg | 66.80 deg | 48.58 deg | 51.34 deg | 140 and 367 kHz |
| ss_hot | 63.51 deg | 64.24 deg | 61.71 deg | 63.72 deg | 97 and 268 kHz |
| ff_cold | 63.14 deg | 63.96 deg | 60.39 deg | 62.66 deg | 110 and 303 kHz |
| ff_hot | 53.35 deg | 53.99 deg | 63.48 deg | 65.13 deg | 85 and 220 kHz |

At tt and 200 MHz/V it was 64.24 deg at 8 MHz and 65.79 deg at 12 MHz, with the crossover at 206 kHz. The three VCTRL points differ by at most 0.32 deg (ff_hot at 100 MHz/V); the least lies at 0.4 V except at the hot corners with 100 MHz/V (0.9 V) and at ss_cold with 300 MHz/V and 12 MHz (1.4 V). Icp read 6.424 to 6.447 uA over the corners, 0.8 to 1.2 % under the tool's prediction.

The loop step sized the filter for 45.04 deg at its worst joint extreme: 100 MHz/V, R at 0.679 of its value at tt (ff_hot), the MiM 11.5 % low and Ceff = 16 C. The built block is worst elsewhere, because its Ceff is 20.8 to 21.1 C at every corner (row `ceff_ratio`), not 16 C, and a larger C1 keeps the zero low at ff_hot (53.35 deg there). Its least margin lies at the other end, ss_cold with 300 MHz/V, where R is 1.37 times its value at tt and the crossover highest. The loop step's ideal filter at that corner's R and MiM and a Ceff of 21 C gives 52.29 deg at 369 kHz; cpf_loop reads 48.58 deg at 367 kHz. The AC data of the same runs split the difference. Taken from the current through R, the admittance at VCTRL besides R's branch is 9.95 pF at tt and 11.15 pF at ss_cold near 200 kHz, against C3 = 8.84 pF at tt: the charge pump's switches and buffer, the servo's inputs and the wiring add about 1.1 pF, and its real part is slightly negative (-1.4 to -1.9 uS from 100 kHz to 1 MHz, the buffer's bootstrapped input). The multiplier's own lag is 84 deg at 100 kHz, 80 deg at 200 kHz and 73 deg at 355 kHz. With Icp, R, Ceff and the capacitance at VCTRL as measured, the ideal filter gives 65.24 deg at tt and 200 MHz/V (cpf_loop: 64.24 deg) and 50.74 deg at ss_cold and 300 MHz/V (cpf_loop: 48.58 deg). The capacitance at VCTRL therefore costs 1.1 to 3.9 deg, and the rest, 1.0 to 2.2 deg, is the multiplier's lag and the small real part at VCTRL, which the ideal filter leaves out; both grow with the crossover. The loop step models neither, so at the high-Kvco extremes its margins read 3 to 4 deg optimistic; the low-Kvco extreme that it sizes for is the one where the built block has the most to spare.

At the supply crossings, `signoff sim signoff/cp_filter.toml cpf_loop --corner ss_cold --samples 0 --at vdd=1.62 --at kvco_mhz=100,300 --at fref_mhz=8` (and the same at ff_hot) on commit a335765 gave a least margin of 48.40 deg at ss_cold with 300 MHz/V (VCTRL = 1.4 V) and 53.41 deg at ff_hot with 100 MHz/V, within 0.2 deg of the same points at 1.8 V.

The other figures of this section were taken from the run folders of the CI run at 9db44f2 (`cpf_loop_ac_*`, `cpf_loop_r.txt` and `cpf_loop.json`), with the ideal loop of `achene_loop/loop.py`. `tests/test_cpf_loop_post.py` holds the post script on plain R, C1 and C3 within 0.5 deg of the loop step, which is the hand check of the figure.

## Known trouble

cpf_track on the extracted cp_filter stops at one corner with "Timestep too small" at the DN edge (30.2 ms; trouble with node ibias): at tt_cold in both 2-core CI runs at 21f8fd2 and c292643, and at tt in the 8-core CI run at 0513026, where tt_cold passed (4.10 ms). The RC network that Magic extracts from the same layout differs from run to run (16,928 and 16,917 lines of netlist in the runs at c292643 and 0513026, the devices in the same order), and the corner where the transient stops moved with it. Each other way tried by hand with `benches/start.py` on the extracted netlist of the layout at 21f8fd2 stopped at an edge at another corner: trapezoidal integration with a largest step of 10 or 20 us (ss_cold; at tt it gave 10.21 and 10.16 ms, against 7.78 ms with 5 us in the CI run), Gear integration (tt_cold passed at 4.10 ms; ff_cold, ss_cold and ss_hot stopped), gmin at 1e-15 S (tt_cold 5.66 ms; ff_cold stopped), `.option rshunt=1e12` (tt_cold stopped at once), UP and DN edges of 10 us in place of 1 us (tt_cold stopped), and 1 pF on the bench's IBIAS node (tt_cold with trapezoidal integration stopped; ff_cold with Gear passed at 4.44 ms and with gmin at 1e-15 S stopped). A largest step of 2 us passed tt_cold (5.14 ms) but took 524 s for that one corner, and was not run at the others. The row is a stretch row, so it gates nothing; it stays without a figure at the corners where the transient stops. With one nodeset a net (commit 905e24e on), the transient stopped at the end of the first ramp, where UP falls and VCTRL's ramp ends, again with trouble at node ibias: at ff_cold (0.2464 ms) and tt_cold (0.2756 ms) in the 2-core CI run at 9db44f2, at ff_cold, ss_cold and tt_cold in the 8-core CI run at a335765, and at ff_cold, ff_hot and ss_cold in a `signoff sim` before 9db44f2, each with its own extraction. On the netlist of that `signoff sim` at ff_cold, the run with a nodeset on every node, as before 905e24e, stopped at the same time (0.24637 ms), so the start does not cause it.

