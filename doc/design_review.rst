Design review findings
======================

The Release 1 plan went through reviews that worked each failing case by hand and with short
ngspice runs: findings 1 to 10 before any cell was drawn, findings 11 to 19 after the first
cap_multiplier had been built, and findings 20 to 31 after the landed cells were run at the supply
crossing and over new mismatch seeds. This page holds the findings that the project has taken up
so far. Findings 11 to 14 are also the four cases of the second
reading of the plan against the specification. This page keeps the findings in the project's terms: what
fails, how much it matters, what the design does about it, and which test or run shows that it
holds. A finding whose cover is marked "not built yet" or "not done yet" has its open item in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The DC error current of the 19 x I0 source against MN1 under mismatch is of the order of
       Icp, so some parts could not lock, and a leak row without mismatch would not show it.
     - Blocks release
     - ``dc_servo`` trims the source through the trim pfet (MPT) until no DC current flows in R.
       The trim pfet is sized for four sigma of the error current predicted from the Vth
       mismatch coefficients of the tool's own ``tt_mm`` runs (3.82 uA) plus the systematic error
       over the supply rows' grid, both ways: three units (finding 20).
     - Row ``control_leak`` (``cpf_dc.leak_pct``) at every corner and row ``control_leak_mc`` over
       40 samples, run on the extracted ``cp_filter``; see the README's results for the figures.
       Not built yet: the Release 2 lock bench.
   * - 2
     - Row 4 fails at 500 kHz at the hot corners with I0 = 3.5 uA (about 56 deg), because gm/ID of
       nfet_01v8 tops out near 17 at 125 C and the gates of the 20 units add to C.
     - Blocks row 4
     - ``achene-loop size`` picks I0 at the hot and high-capacitance corners from the full
       admittance, with Ca from the tables, the cascode and pfet drains and the extracted wiring,
       and one 30 deg budget shared by 20 kHz and 500 kHz, on a 0.5 uA grid of the charge pump's
       reference fingers. At the loop's C it chose I0 = 6.5 uA, which the charge pump's IMULT
       output supplies. The MiM's bottom
       plate is on VMULT.
     - ``tests/test_sizing.py``: ``test_unit_mirror_model_matches_ngspice`` (the model against
       ngspice for the unit mirror at ss_hot, I0 = 3.5 uA, W = 10 um, L = 0.5 um) and
       ``test_sizing_rejects_3u5_and_accepts_about_5u``; row ``impedance_phase`` of
       ``signoff run`` at all seven corners, tt_hot, ss_hot and ff_hot among them.
   * - 3
     - A diode-connected MN0 holds node A near 0.6 V, so MN1's drain cannot be matched to it
       below VMULT = 0.6 V.
     - Blocks a binding row
     - Low-voltage cascode mirrors on both sides hold the drains of MN0 and MN1 (and of the pfet
       units) at about 0.15 V, set by cascode bias stacks that replicate the cascodes.
     - ``tests/test_operating_point.py`` (the predicted drain and cascode bias voltages against an
       ngspice operating point of the schematic at tt and ss_hot); stretch rows
       ``ceff_ratio_range`` and ``impedance_phase_range`` at VMULT = 0.4 and 1.4 V in
       ``signoff run``. Not built yet: the ``cpf_dc`` leak at 0.4 and 1.4 V, and the crossing
       runs at 1.62 V.
   * - 4
     - With a sigma of 0.6 % and 0.5 % systematic mismatch, all 40 samples of row 1 pass only 78 %
       of the time, and a sigma from 40 samples misses 0.8 to 1.2 by chance.
     - Blocks row 1 by chance
     - ``achene-loop size`` searches the source fingers for the least gate area whose predicted
       sigma, from gm/ID in the tables and the Vth coefficients of the tool's own ``tt_mm`` runs, is
       at most (2 % - 0.25 %)/3.7 = 0.473 % at each cold corner. It chose 8 um long fingers,
       5.5 um wide for the nfets (two to each 0.5 uA share) and 10 um for the pfets, and
       predicts 0.472 % at ff_cold. The
       wide-swing cascodes keep the systematic part at 0.9 V at most 0.089 % in ``signoff run``.
       The sigma prediction cannot be judged on 400 copies in one deck: ngspice 45 takes about
       0.8 MB for each of the kit's transistors and Magic extracts one a finger, 249 a copy now
       (with 137 a copy, 25 copies took 63 s and 2.8 GB, 50 copies 222 s and 5.5 GB), so 400
       copies would need about 80 GB.
     - ``signoff run``: rows ``mismatch_0v9`` (at most 0.089 % at ss_cold) and ``mismatch_0v9_mc``
       (at most 0.80 % over 40 samples) are met; the stretch row ``mismatch_sigma_samples``, the
       sigma of the signed mismatch over the 40 samples against the prediction, reads 1.03.
       ``tests/test_chargepump.py``: the measured Vth coefficients against the kit's at L = 4 um,
       and the sigma against a hand sum of the four devices. Not built yet: row
       ``mismatch_prediction`` (cp_mc is written and its post script tested, but does not fit
       ngspice) and ``make mc``.
   * - 5
     - The two design-point faults undo themselves when the design point is regenerated, or are
       stopped by a reproduction check inside the build.
     - Blocks release
     - M = 9 goes into ``design/targets.toml``, and the halved UP source into a patch of
       ``achene_loop/chargepump.py`` that gives MPU half the fingers of MPR and leaves its
       cascode alone. Each fault's build, ``make sizing build``, regenerates the design point with
       ``achene-loop size`` (which takes C and Icp from the committed loop values), the
       schematics, the layout parameters, the netlists and the GDS. The reproduction check runs
       only in pytest on the clean tree (``tests/test_reproduction.py``), and a design point whose
       ratio disagrees with its unit counts is refused. The bench reads the reference MiM size
       from the regenerated ``design/cp_filter.params.spice``.
     - ``signoff run``: fault ``mirror_ratio_9`` fails row ``ceff_ratio`` at all seven corners
       (10.48 to 10.62), and fault ``up_source_half_width`` fails row ``mismatch_0v9`` at all
       seven (66.30 to 66.36 %). ``tests/test_inputs.py``:
       ``test_inconsistent_design_point_is_rejected``.
   * - 6
     - The dummy-branch buffer at ss, -40 C and 1.62 V has a gap from about 0.49 to 0.65 V where
       neither half of a 0.5 um complementary pair conducts.
     - Degrades a stretch row
     - The tables reach 0.15 um, and the tool predicts, at VDD = 1.62 V, the range of VCTRL where
       neither pair's tail is saturated (0.438 to 0.710 V at ss_cold for the chosen buffer). Run,
       the buffer follows across that range anyway, because each pair conducts with its tail
       out of saturation. A 0.15 um pfet pair held the dummy node within 24 to 55 mV at 1.8 V; a
       0.35 um pair with a 0.25 um pfet load and a 1 um nfet load holds it within 10.6 to 20 mV
       at 1.8 V and 49 mV at the crossing, so the 0.35 um pair was kept.
     - ``signoff sim signoff/cp_filter.toml cp_dc --corner ss_cold --at vdd=1.62`` on the
       extracted cell: ``dummy_error_mv`` 45.8 with both switches off over 0.4 to 1.4 V, and
       ``mismatch_range_pct`` 0.48; at ff_hot and 1.62 V, 16.5 mV and 0.99 %. At the seven
       corners at 1.8 V ``signoff run`` gives 10.6 to 20.0 mV. Not built yet: the
       charge-sharing step of ``cpf_tran``.
   * - 7
     - The multiplier's noise current, about 184 pA/sqrt(Hz) at 10 kHz, dominates the loop's
       in-band phase noise.
     - Degrades a stretch row
     - Predict the noise current and the in-band phase noise, and print them beside .noise.
     - Not built yet: ``cpf_noise`` and the Release 2 jitter bench.
   * - 8
     - CI time: about 250 ngspice runs of 5 to 7 s model loading each would not fit 60 minutes on
       2 cores as first planned.
     - Blocks release on 2 cores
     - One ngspice deck a corner for the tables, run in parallel over the cores; the Pelgrom
       decks run beside them; the design faults name the corner rows; a time budget per stage.
       The 400-copy mismatch deck is left out of the configuration (finding 4), because it
       would not fit the machine at all.
     - The time budget and the timed CI runs in doc/verification.md.
   * - 9
     - The MiM for C and C3 needs about 17,500 to 18,000 um2, not 15,000.
     - Degrades the area stretch row
     - Transistors, the servo capacitor and R go under the MiM. In the committed cap_multiplier
       layout, 754 of the 1,371 um2 of diffusion lie under the MiM array, and C3 lies wholly over
       the servo's capacitor in ``cp_filter``. R is not under a MiM: it lies above the charge
       pump, where the cells' heights leave room.
     - ``cp_filter.area_um2`` (stretch): 178,680 um2 in signoff's lvs, against at most 30,000;
       the three cells alone take 138,591 um2, so the row is out of reach at this design point.
   * - 10
     - The phase detector's half-period sampling delay takes the example loop's margin from 60 to
       about 56.5 deg.
     - Cosmetic
     - ``achene-loop loop`` includes the delay, at 8 and 12 MHz. The targets of 55 deg nominal and
       45 deg over the ranges are read from the locked rows ``loop_margin_nominal`` and
       ``loop_margin``.
     - ``tests/test_loop.py``: ``test_example_margin_without_and_with_the_delay`` (60 deg, and
       56.625 deg at 8 MHz against the hand figure of 60 - 3.375 deg). Row
       ``loop_margin_nominal`` on the extracted ``cp_filter``, with the delay: 64.24 deg at 8 MHz
       and 65.79 deg at 12 MHz (the 2-core CI run at 9db44f2).
   * - 11
     - Servo lock-up at a rail: with the trim at an extreme, an input stage that cuts off near a
       rail never moves the trim, while every DC row still passes.
     - Blocks lock
     - A two-sided trim and an input stage that integrates with the right sign from VSS to VDD:
       ``dc_servo`` has an nfet and a pfet input pair, each folded through mirrors to both rails so
       that TRIM can swing below and above its inputs. A five-transistor stage first drawn held
       TRIM at its tail node, 0.87 V with VCTRL at 1.4 V, and the servo could not balance there.
     - Row ``servo_recovery`` (``cpf_start``) at every corner, with the trim preset at either end
       and VCTRL and VMULT at either end of their range, on the schematic of ``cp_filter``; the
       fault ``servo_inputs_swapped`` fails it.
   * - 12
     - No row saw the servo's dynamics, and a fast servo takes about 9 deg of loop margin.
     - Degrades the loop margin
     - Servo tails of about 0.9 nA from IBIAS through unit mirrors, input devices split 12 ways so
       that only a twelfth of each pair's current reaches the output, and a 50 pF pfet MOS
       integrator (100 pF would take 18,000 um2 at the 5.6 fF/um2 of a pfet at this bias).
       ``achene-loop size`` predicts the unity-gain frequency at every corner over VCTRL 0.4 to
       1.4 V with R from its card and takes the smallest split that keeps it under 70 Hz.
     - ``tests/test_servo.py`` (the prediction against a hand calculation at tt, the input pairs'
       gm against weak inversion, and the schematic's AC at tt and ss_cold within 25 %); row
       ``servo_unity_gain`` (``cpf_servo``) on the schematic of ``cp_filter``.
   * - 13
     - At VDD = 1.62 V and VMULT = 1.4 V the cascoded 19 x I0 source has 0.22 V of headroom and
       loses its output resistance.
     - Blocks the crossing
     - The pfet side has no cascode (finding 20). ``achene-loop size`` predicts the least lag at
       every corner with VDD at 1.62 and 1.98 V and VMULT at 0.4 and 1.4 V from the tables, each
       source unit's conductance read at its own VSD, and takes the least gate area that holds
       60 deg with 1.5 deg to spare: 21 units of 100 um by 4 um, 62.68 deg predicted at ff_hot,
       1.62 V, 1.4 V. The trim is sized for the error over the same grid plus four sigma, both
       ways, and checked within the servo's TRIM swing.
     - Row ``impedance_phase_supply`` met after extraction with wire resistance: least 61.83 deg
       (ss_hot, 1.62 V, VMULT 1.4 V), and 65.08 deg at ff_hot, 1.62 V, 1.4 V, where the cascoded
       source gave 15.76 deg (the CI run at b9c4dab). Rows ``ceff_ratio_supply`` (least 20.72) and
       ``control_leak_supply`` on the schematic of cp_filter (at most 2.97 %, ss_hot, 1.62 V) in
       the same run. ``tests/test_source.py``:
       ``test_lag_at_the_crossing_against_ngspice_and_a_hand_calculation``.
   * - 14
     - At the joint extreme (Kvco = 100 MHz/V, R 20 % low, MiM 11.5 % low, Ceff = 16 C) the
       example loop has 40.6 deg of margin.
     - Blocks the 45 deg target
     - ``achene-loop loop`` searches the nominal crossover (100 to 200 kHz in 5 kHz steps) and the
       spread of the zero and pole about it for the least C1 that holds 45 deg at every joint
       extreme and 55 deg at the nominal point. It chose a 200 kHz crossover with the zero and pole
       5.82 times below and above it. At Icp = 6.5 uA this gives C1 = 290.6 pF (C = 13.84 pF),
       R = 15.94 kOhm and C3 = 8.84 pF, with 45.04 deg at the worst extreme. The multiplier's I0
       and the supply follow from that C.
     - ``tests/test_loop.py``: ``test_example_at_the_joint_extreme_of_the_review`` (40.6 deg, zero
       71 kHz, crossover 79 kHz), ``test_worst_extreme_found_in_either_order``,
       ``test_margin_just_past_its_limit_is_a_miss``. Rows ``loop_margin`` and
       ``loop_margin_nominal`` (``cpf_loop`` on the extracted ``cp_filter`` at every corner, the
       2-core CI run at 9db44f2): least 48.58 deg at ss_cold, 300 MHz/V and 8 MHz, and 64.24 deg
       at tt, 200 MHz/V and 8 MHz. The built block is worst at the high-Kvco end, where the loop
       step's ideal filter reads 3 to 4 deg high, because it leaves out the 1.1 pF more at VCTRL
       and the multiplier's own lag (doc/benches.md, Loop margin). ``tests/test_cpf_loop_post.py``:
       the post script on plain R, C1 and C3 against the loop step within 0.5 deg.
   * - 15
     - RC extraction with a tap ring around every transistor makes each AC run about 20 times
       slower.
     - Blocks RC extraction in CI
     - Done. No cell has a tap ring around each transistor: one p+ ring on VSS around the
       nfet rows and one n+ ring on VDD around the pfet rows, with a tap row between each two rows
       and above the last row of each kind, serve the whole cell, and their contacts are single
       cuts at most 10 um apart. Every cell is extracted with ``parasitics = "rc"``; charge_pump's
       benches fit CI since they run on KLU (finding 26). The first RC run found a real fault: each
       mirror device drawn as one block put its reference and outputs at different places on 330 um
       of supply track, and the UP/DOWN mismatch rose from 0.034 % to 1.18 %. The mirror units are
       now interleaved (0.075 %).
     - ``signoff run`` with RC for both cells at commit 0bb048f (all rows of both cells, figures in
       the RC table of doc/layout.md), single runs of cp_dc, cp_supply and capmult_ac timed with each
       extraction, and the timed 2-core CI run. ``tests/test_layout_library.py`` checks the
       contact places against a hand calculation.
   * - 16
     - A servo slewing at 10 to 20 V/s from a wound-up integrator takes 65 to 73 ms to recover.
     - Blocks a row
     - A pfet clamp holds the integrator below VDD - 0.3 to 0.6 V, where the trim still conducts a
       little, and two comparators with a 3:1 input ratio (about 40 mV at 27 C) switch a boost of
       about 33 nA into or out of the integrator (about 660 V/s into 50 pF). With 1.7 nA
       comparator tails the pull-down of the comparator's output moved the trip point past the
       stuck state's Icp R, and the UP case at tt did not recover in 60 ms; with 6.8 nA it takes
       0.47 ms.
     - Row ``servo_recovery`` (``cpf_start``) at every corner on the schematic of ``cp_filter``.
       Not built: the tail-current fault of the finding.
   * - 17
     - ngspice 45 drops the temperature coefficients of res_xhigh_po, so R reads the same at every
       temperature.
     - Blocks a row in silicon
     - ``achene-loop loop`` takes R's spread from the card: the sheet resistance of each res
       corner and the body's tc1 and tc2. The card writes tc1 as -1.47e-3 - 5e-7 rs, which is
       -2.47e-3/K at the nominal 2,000 ohm/sq. The spread is therefore 0.679 (ff_hot) to 1.366
       (ss_cold) times R at tt, wider than the 0.76 to 1.28 of the plan, which took -1.47e-3/K as
       the typical tc1. The loop is sized for the card's spread.
     - ``tests/test_loop.py``: ``test_resistor_spread_against_the_card`` (a hand evaluation of the
       card at ss_cold, ff_hot and tt_hot) and
       ``test_ngspice_drops_the_resistors_temperature_coefficients`` (the kit's resistor moves by
       less than 0.5 % from 27 C to -40 C and 125 C, where the card moves it by more than 10 %).
       ``test_resistor_temperature_factor_against_the_card`` (the factor that the post scripts of
       ``cpf_dc`` and ``cpf_servo`` apply, by hand at ss_cold and tt). ``benches/cpf_dc_post.py``
       divides the current through R by the factor and ``benches/cpf_servo_post.py`` multiplies
       the crossing by it; ``tests/test_cpf_posts.py`` checks both. ``benches/cpf_loop_post.py``
       rebuilds the filter's impedance with R times the factor; ``tests/test_cpf_loop_post.py``
       checks it by hand at 100 kHz and on plain elements at ss_cold and ff_hot, whose factors move
       the margin by more than 1.5 deg.
   * - 18
     - ``cpf_start`` timed from crossing to crossing misses the stuck phase.
     - Blocks a row
     - Time from release, with a transient that ends first counted as a failure.
     - ``benches/cpf_start.sp`` measures from release to the far end of the range, and a 60 ms
       transient that ends first counts as its whole 60 ms, past the row's 50 ms; under the fault
       ``servo_inputs_swapped`` the UP case from the trim's high end never gets there, and row
       ``servo_recovery`` reads 60 ms.
   * - 19
     - A servo sweep at 0.4, 0.9 and 1.4 V misses the overlap of a complementary input pair.
     - Cosmetic
     - Sweep VCTRL in 50 mV steps and print the largest unity-gain frequency.
     - ``cpf_servo`` sweeps VCTRL from 0.4 to 1.4 V in 50 mV steps; ``tests/test_cpf_posts.py``
       checks that its post script takes the largest, wherever it lies.

The four layout faults of the plan are caught as well: ``mim_via_removed`` and
``up_switch_short`` by lvs, ``metal_spacing`` by drc, and ``guard_ring_deleted`` by the project's
guard-ring check (``checks/guard_ring.py``), which extraction cannot stand in for. For the last
one the charge pump's devices carry no tap rings of their own: the guard rings, joined by tap
rows between the rows of devices, are the only taps, so a deleted ring leaves 153 nfet gates
outside any closed ring on VSS.

The servo at the low supply and under mismatch
----------------------------------------------

The landed servo (main at 7b427c2) was run on the schematic of ``cp_filter`` at VDD = 1.62 V and
over a second mismatch seed. The figures below come from ``signoff sim`` on the schematic at
commit 236374d unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 21
     - At VDD = 1.62 V on the cold corners with VCTRL near 1.4 V the nfet pair's tail sat 3 mV under
       its pfet diodes, so the pair passed 13 pA of its 1 nA, and the boost-up comparator's built-in
       offset turned over and sourced into TRIM. VMULT sat 84 to 107 mV below VCTRL (a leak of 60
       to 104 % of Icp), and the servo's unity gain reached 930 Hz at ss_cold.
     - Blocks two rows
     - The nfet pair's pfet diodes are closed through nfet followers, so each diode's drain sits a
       follower's VGS above its gate and the pair keeps about 0.4 V at 1.62 V and 1.4 V. The boost
       decisions come from a second transconductor of the same form. ``achene-loop size`` predicts
       the drop across every pair, diode and sink at 1.62 and 1.98 V over VCTRL, for both
       transconductors, and prints a miss under 4 kT/q; it predicts none.
     - Row ``control_leak_supply``: 4.19 % at most (ss_hot, 1.62 V), 1.79 % at ff_cold, 1.62 V.
       Row ``servo_unity_gain_supply``: 45.4 Hz at most (ss_cold, 1.98 V), 39.6 Hz at ss_cold,
       1.62 V. ``tests/test_servo.py``:
       ``test_headroom_against_an_operating_point_at_the_low_supply`` (ff_cold, 1.62 V,
       VCTRL = 1.4 V, each drop within 40 mV).
   * - 22
     - The servo's offset: sigma 3.4 mV at VCTRL = 0.9 V and 4.2 mV at 1.4 V; one sample of 40 at
       13.3 mV against the 10.4 mV that 10 % of Icp allows at tt. Nothing sized the servo for
       offset.
     - Blocks a row
     - The tool predicts the offset sigma from the measured Vth coefficients and the gm/ID of every
       device in the signal path, and sizes the signal path's width for it (see finding 28). The
       width kept, 3 um, gives 1.82 and 2.41 mV at tt, for three times the first servo's gate area.
     - Row ``control_leak_mc``: 3.90 % at most, sample 31, every one of the 40 samples with a
       value. The offset at 0.9 V over the 40 samples: sigma 1.68 mV against the 1.82 mV
       predicted (stretch row ``servo_offset_sigma_samples``). ``tests/test_servo.py``:
       ``test_offset_sigma_against_a_hand_sum_of_sensitivities_at_tt`` (1 mV on each of the 16
       signal-path gates in turn, weighted by its Vth sigma: 1.93 mV against 1.83 mV predicted).
   * - 23
     - cpf_dc's post script printed a leak of 0.00013 % (met) for a sample that had settled with
       VMULT at -3.26 V at its first UP point, and read Icp as 0.254 A; the true figure was 5.2 %.
       It checked VMULT only with both switches off, and Icp only for sign.
     - Hides a failure
     - cpf_dc writes every point of its six sweeps, and its post script checks each one: VMULT
       within the rails and within 0.5 V of VCTRL, a VDD current out of VDD, and at every UP and
       DN point the pump's own current of the right sign and within 20 % of the predicted Icp.
       Stray states are kept off by a current-limited bench clamp across R and by sweeping again,
       and cpf_servo checks each step's state too (see doc/benches.md).
     - ``tests/test_cpf_posts.py``: diverged states at an UP and a DN point, VMULT just inside and
       outside either rail and the clamp's band, pump currents just inside and outside 20 % on
       both sides, a wrong sign, missing and garbled files. Every point of the 21 corner runs and
       40 samples of cpf_dc was a valid one.
   * - 24
     - The boost-down comparator did not trip at VDD = 1.62 V on the cold corners with
       VCTRL = 0.9 V and VMULT 100 mV below it: its pfet tail had no room above VCTRL.
     - Degrades recovery at the low supply
     - The decisions come from a transconductor with both pairs, so one of them conducts at every
       VCTRL, and each decision is a ratio of its mirror currents (1:3). The tool predicts each
       trip at 1.62 V over VCTRL: 44 to 55 mV either way.
     - ``tests/test_servo.py``: ``test_trip_point_against_a_sweep_at_the_low_supply`` (tt,
       1.62 V, VCTRL = 0.9 V, within 30 %). Row ``servo_recovery``: 1.79 ms at most (ss_hot), and
       cpf_start at 1.62 V: 0.93 ms at ss_cold, 0.77 ms at tt_cold, 0.69 ms at ff_cold, 1.13 ms
       at ff_hot.
   * - 28
     - The offset budget used the nominal R; at ff_hot R is lower, and stray currents into the
       integrator add offset that the budget left out.
     - Blocks a row in silicon
     - The tool sizes for sigma at most (0.1 Icp R_min - largest systematic offset)/4, with R_min
       0.679 times R at tt (ff_hot) from the card and the systematic offset predicted at every
       corner and at 1.62, 1.8 and 1.98 V from the mirrors' output conductance, the drain
       junctions and the off switches and clamp. No width of the five tried meets it: wider
       devices match better, but at 125 C their junctions raise the systematic offset faster
       than the sigma falls. The tool keeps the width with the least four sigmas plus systematic
       offset (3 um: 2.41 mV and 3.59 mV against 0.86 mV allowed) and prints the miss.
     - ``tests/test_servo.py``: ``test_offset_budget_by_hand``,
       ``test_offset_budget_just_either_side_of_its_limit``, and
       ``test_systematic_offset_against_an_operating_point`` at tt and ss_cold; at ff_hot the
       prediction is about 1.5 mV high, a known miss. Not done yet: ``make mc`` at ff_hot over 400
       samples.

The multiplier at the supply crossing
-------------------------------------

The cascoded source of finding 13 was run again on the landed cell (main at 7b427c2) at the
crossing, and its costs without the cascode were worked out before it was removed. The figures
below come from the CI run at b9c4dab unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - At ff_hot, VDD = 1.62 V and VMULT = 1.4 V, extracted: 15.2 deg. The cascodes MPC1 sat in
       triode (VDS 0.081 V against a Vdsat of 0.167 V), the source units at the edge, and about
       100 uS lay at VMULT where 21 uS is allowed.
     - Blocks a row
     - The cascodes MPC0, MPC1 and MPRC and the VCASP bias branch are gone; MPR is a plain diode
       on IREF, MP0 drives node A and the 19 units drive VMULT. Before it takes the uncascoded
       source the tool checks a regulated cascode at every corner and prints why it does not fit
       (the stack needs 228 to 231 mV of Vdsat at the hot corners, and a single-stage amplifier
       with an nfet input cannot reach the cascode's gate, 0.95 to 1.23 V under the sensed node).
       A folded amplifier was not studied. The trim is three units: it must shed 15.72 uA (a
       surplus of 0.45 uA plus four sigma of 3.82 uA) and sheds at least 19.21 uA at the servo's
       clamp.
     - ``tests/test_source.py``: the conductance at VMULT from the tool (16.68 uS) against
       ngspice on the schematics (14.73 uS) and against 19 times one unit's gds (14.10 uS) at
       ff_hot, 1.62 V, 1.4 V, each within 20 %, and the least lag within 3 deg (62.68 against
       64.63 deg); a trim range just past its capacity, refused; a source just short of the row,
       reported as a miss.
   * - 29
     - The uncascoded source leaves several uS at VMULT, so the multiplier is resistive below a
       few kHz, and its DC error moves with VCTRL, which the servo must follow.
     - Degrades the loop below a few kHz and the re-lock
     - Accepted, and printed: the tool predicts 0.6 to 15.9 uS at VMULT from the source, a
       resistive corner of 0.9 to 10 kHz, and a change of the DC error of -2.30 to -2.63 uA from
       VMULT = 0.4 to 1.4 V at VDD = 1.62 V (-1.28 to -1.53 uA at 1.98 V). No regulated cascode
       fits (finding 20).
     - Stretch row ``multiplier_phase_1k`` (``capmult_ac.phase_1k_deg``): 6.4 deg at ff_hot with VDD = 1.62 V and VMULT = 1.4 V, 32 to 50 deg at the other supply points, extracted with wire resistance. Stretch row
       ``servo_tracking`` (``cpf_track.settle_ms``): 2.1 ms (tt) to 12.5 ms (tt_hot) on the schematic of cp_filter. ``tests/test_operating_point.py``:
       ``test_error_swing_over_vmult_against_schematic`` (the change of the error at tt and ff_hot,
       1.62 V, within 25 %: -2.31 against -2.26 uA at tt).

The solver and CI's budget
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 26
     - RC extraction of the charge pump did not fit CI: one cp_dc run with wire resistance took
       about 215 s; with ngspice's KLU solver the same deck took 39 s against 131 s with the
       default Sparse 1.3.
     - Blocks RC extraction in CI
     - ``[spice] options = "klu"`` for every bench, and every cell extracted with wire
       resistance. cp_supply, a sweep of VDD, failed gmin stepping at every point under KLU on the
       RC charge pump (57.7 s at tt); its deck adds 1e12 Ohm from every node to ground, which
       converges in 1.9 s and moves its figure by 0.2 %. cp_dc settled one point of its UP sweep
       at ff_hot 1.4 % under its neighbours under KLU, which read ``mismatch_range`` as 1.44 %
       against 0.092 % with the default solver; its deck sets gmin to 1e-15 S, which puts the point
       on the curve, and its post script fails a point off the line through its neighbours.
     - ``tests/test_solver.py`` (a DC sweep, the servo's nA points, an AC run and a transient,
       each with and without KLU); the charge pump's rows with RC in the 2-core CI run at c4720d5 (``mismatch_0v9`` at most 0.129 %, ``mismatch_range`` at most 1.44 %).
   * - 30
     - The CI budget no longer closed on 2 cores with the charge pump RC: cp_dc's 47 runs alone
       would take about 15 minutes.
     - Blocks CI on a 2-core machine
     - One run of each bench kind timed with KLU on 2 cores (doc/layout.md, RC extraction). The mismatch
       samples of cp_dc and capmult_ac run a short form that holds only the points their rows
       read (a cp_dc sample 0.7 to 1.2 s against 7.9 s for a corner run). Each bench runs a corner
       and supply point in one ngspice process.
     - The 2-core CI run at c4720d5: 910 s in all, the spec stage 427 s against about 440 s
       estimated from the single runs, and the seven faults 146 s.
   * - 31
     - The top cell's benches with wire resistance: cpf_dc at tt with the three cells' RC netlists
       in cp_filter's schematic took 424 s and 1 GB with KLU, because 14 of its 18 operating
       points needed gmin stepping and 5 source stepping; with nodesets on its 57 named nets it
       took 231 s, and the start chose the state of one point (Icp 6.505 against 6.328 uA). On
       the extracted cp_filter, one operating point with the deck's six nodesets failed gmin and
       source stepping after 7 minutes.
     - Blocks CI with cp_filter extracted
     - ``benches/start.py`` runs each of the top cell's decks twice: on the schematic, which
       writes the operating point of every point, and on the extracted cell with a ``.nodeset``
       on one node of each of its 67 nets off VSS, at the net's voltage at that point, chosen by
       the deck's ``pt`` (until 905e24e one on each of its 3,725 nodes, which made each operating
       point about 20 times slower). Each point is a fresh ``op`` after ``reset``: a DC sweep from
       a converged point to the next 50 mV away still needed stepping at one point of ten, and
       UP on and DN on solved from the start of both off at the same VCTRL needed it in 16 of 19
       corner and supply runs and 9 of 40 samples of cpf_dc (a trial deck, not kept, run by
       ``signoff sim``; two runs were stopped unfinished). A mismatch sample of cpf_dc runs
       a short form of 7 points (both off at every VCTRL, and each switch on at 0.9 V) against 15.
     - ``tests/test_start.py``: cpf_dc at tt on the extracted cell with no stepping, and the same
       Icp (to 1e-4) and leak (to 1e-3 %) from starts 30 mV off every net's value, which with one
       nodeset a net needed gmin stepping at one point (a listed known miss). The 2-core CI
       run at c292643: no stepping in any of the 96 runs of cpf_dc, cpf_servo, cpf_start and
       cpf_track, 3,401 s in all. The 2-core CI run at 9db44f2, with one nodeset a net: no
       stepping in any of the 126 runs of cpf_dc, cpf_loop, cpf_servo, cpf_start and cpf_track,
       3,108 s in all (the time budget in doc/verification.md). cpf_track stopped later in its
       transient at ff_cold and tt_cold (doc/benches.md, Known trouble).

