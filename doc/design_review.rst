Design review findings
======================

The Release 1 plan went through three reviews that worked each failing case by hand and with
short ngspice runs: findings 1 to 10 before any cell was drawn, and findings 11 to 19 after the
first cap_multiplier had been built. Findings 11 to 14 are also the four cases of the second
reading of the plan against the specification. This page keeps the findings in the project's terms: what
fails, how much it matters, what the design does about it, and which test or run shows that it
holds. A finding whose cover is marked "not built yet" or "not done yet" has its open item in
``signoff/pending`` or in the README's list of open work.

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
       The trim pfet is sized now, for four sigma of the error current predicted from the Vth
       mismatch coefficients of the tool's own ``tt_mm`` runs (4.99 uA, four units).
     - Not built yet: ``cpf_dc.leak_pct`` at every corner and over 40 samples, and the Release 2
       lock bench.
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
     - The time budget and the timed CI runs in the README.
   * - 9
     - The MiM for C and C3 needs about 17,500 to 18,000 um2, not 15,000.
     - Degrades the area stretch row
     - Transistors, the servo capacitor and R go under the MiM. In the committed cap_multiplier
       layout, 754 of the 1,371 um2 of diffusion lie under the MiM array.
     - Not built yet: ``cp_filter.area_um2``.
   * - 10
     - The phase detector's half-period sampling delay takes the example loop's margin from 60 to
       about 56.5 deg.
     - Cosmetic
     - ``achene-loop loop`` includes the delay, at 8 and 12 MHz. The targets of 55 deg nominal and
       45 deg over the ranges are read from the locked rows ``loop_margin_nominal`` and
       ``loop_margin``.
     - ``tests/test_loop.py``: ``test_example_margin_without_and_with_the_delay`` (60 deg, and
       56.625 deg at 8 MHz against the hand figure of 60 - 3.375 deg). Not built yet: row
       ``loop_margin_nominal`` on the built filter.
   * - 11
     - Servo lock-up at a rail: with the trim at an extreme, an input stage that cuts off near a
       rail never moves the trim, while every DC row still passes.
     - Blocks lock
     - A two-sided trim and an input stage that integrates with the right sign from VSS to VDD.
     - Not built yet: row ``servo_recovery``.
   * - 12
     - No row saw the servo's dynamics, and a fast servo takes about 9 deg of loop margin.
     - Degrades the loop margin
     - Servo bias of a few nA and a 100 pF MOS integrator, sized for 100 Hz.
     - Not built yet: row ``servo_unity_gain``.
   * - 13
     - At VDD = 1.62 V and VMULT = 1.4 V the cascoded 19 x I0 source has 0.22 V of headroom and
       loses its output resistance.
     - Blocks the crossing
     - Not fixed yet. The multiplier was re-sized at the loop's C with the same cascoded source.
     - ``signoff run``, with the multiplier biased by the charge pump: row ``ceff_ratio_supply``
       is met (least 20.89), row ``impedance_phase_supply`` is not (least lag 18.3 deg at ff_hot,
       VDD = 1.62 V, VMULT = 1.4 V) and stays in ``signoff/pending``.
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
       ``test_margin_just_past_its_limit_is_a_miss``. Not built yet: row ``loop_margin``.
   * - 15
     - RC extraction with a tap ring around every transistor makes each AC run about 20 times
       slower.
     - Blocks RC extraction in CI
     - Done in part. Neither cell has a tap ring around each transistor now: one p+ ring on VSS
       around the nfet rows and one n+ ring on VDD around the pfet rows, with a tap row between
       each two rows, serve the whole cell. Both cells are still extracted with capacitance only.
       A trial of charge_pump with ``parasitics = "rc"`` gave 11,245 resistors, from 0.3 ohm to
       1e15 ohm, 7,808 of them on VSS and 2,101 on VDD (the rings and tap rows), and one cp_dc run
       at tt took 12 minutes, against about 5 s with capacitance only, with ngspice falling back
       to gmin stepping at most points.
     - ``signoff run``: drc, lvs and pex pass for both cells with the shared rings, and the worst
       lag at ss_hot moved from 63.30 to 63.29 deg. Not done yet: RC extraction and the timed
       2-core CI run with it.
   * - 16
     - A servo slewing at 10 to 20 V/s from a wound-up integrator takes 65 to 73 ms to recover.
     - Blocks a row
     - An integrator clamped to the trim's conducting range, and a slew boost above about 40 mV
       across R.
     - Not built yet: row ``servo_recovery`` and its tail-current fault.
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
       Not built yet: the R correction in the post scripts of ``cpf_loop`` and ``cpf_dc``.
   * - 18
     - ``cpf_start`` timed from crossing to crossing misses the stuck phase.
     - Blocks a row
     - Time from release, with a transient that ends first counted as a failure.
     - Not built yet: row ``servo_recovery``.
   * - 19
     - A servo sweep at 0.4, 0.9 and 1.4 V misses the overlap of a complementary input pair.
     - Cosmetic
     - Sweep VCTRL in 50 mV steps and print the largest unity-gain frequency.
     - Not built yet: row ``servo_unity_gain``.

The four layout faults of the plan are caught as well: ``mim_via_removed`` and
``up_switch_short`` by lvs, ``metal_spacing`` by drc, and ``guard_ring_deleted`` by the project's
guard-ring check (``checks/guard_ring.py``), which extraction cannot stand in for. For the last
one the charge pump's devices carry no tap rings of their own: the guard rings, joined by tap
rows between the rows of devices, are the only taps, so a deleted ring leaves 153 nfet gates
outside any closed ring on VSS.
