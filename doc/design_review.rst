Design review findings
======================

The Release 1 plan went through a review that worked each failing case by hand and with short
ngspice runs before any cell was drawn. This page keeps the findings in the project's terms: what
fails, how much it matters, what the design does about it, and which test or run shows that it
holds. A finding whose cover is marked "not built yet" has its open item in ``signoff/pending``.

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
       The trim pfet is sized now, for four sigma of the error current predicted from the kit's
       Vth mismatch coefficients.
     - Not built yet: ``cpf_dc.leak_pct`` at every corner and over 40 samples, and the Release 2
       lock bench.
   * - 2
     - Row 4 fails at 500 kHz at the hot corners with I0 = 3.5 uA (about 56 deg), because gm/ID of
       nfet_01v8 tops out near 17 at 125 C and the gates of the 20 units add to C.
     - Blocks row 4
     - ``achene-loop size`` picks I0 at the hot and high-capacitance corners from the full
       admittance, with Ca from the tables, the cascode and pfet drains and the extracted wiring,
       and one 30 deg budget shared by 20 kHz and 500 kHz. It chose I0 = 5.5 uA. The MiM's bottom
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
     - Size the charge pump for a sigma of at most (2 % - systematic)/3.7 at the cold corners;
       judge the sigma prediction on 400 copies in one deck.
     - Not built yet: rows ``mismatch_0v9_mc`` and ``mismatch_prediction``, and ``make mc``.
   * - 5
     - The two design-point faults undo themselves when the design point is regenerated, or are
       stopped by a reproduction check inside the build.
     - Blocks release
     - The reproduction check runs only in pytest on the clean tree
       (``tests/test_reproduction.py``); the build never runs it. A design point whose ratio
       disagrees with its unit counts is refused.
     - ``tests/test_inputs.py``: ``test_inconsistent_design_point_is_rejected``. Not built yet: the
       fault entries themselves.
   * - 6
     - The dummy-branch buffer at ss, -40 C and 1.62 V has a gap from about 0.49 to 0.65 V where
       neither half of a 0.5 um complementary pair conducts.
     - Degrades a stretch row
     - The tables reach 0.15 um for a minimum-length input pair.
     - Not built yet: the crossing run at ss, -40 C, 1.62 V.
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
     - One ngspice deck a corner for the tables, run in parallel over the cores; the design faults
       name the corner rows; a time budget per stage.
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
     - The loop solver includes the delay; targets of 55 deg nominal and 45 deg over the ranges.
     - Not built yet: the loop solver and its test.
