Design review
=============

The plan was reviewed before any circuit work by readers who had no part in it, each given only
the requirements and the plan. They worked concrete cases by hand against the kit's model files.
A second reading of the plan added case 12. The table keeps each finding, the fix as it is built
in the first release, and the bench, row or test that covers it. Where the covering run needs the
corners, mismatch samples or crossings of the second release, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A polyphase rotation taking each capacitor from the previous input phase puts both zeros on
       the wanted sequence (about -28 dB of wanted gain).
     - blocks irr, gain
     - Each output takes its capacitor from the input that lags it by 90 degrees for the wanted
       signal (I+ from Q+, Q+ from I-, I- from Q-, Q- from I+), the same in both stages
       (``cells/polyphase.spice``).
     - irr and gain rows; the wanted and image sequences of the irr bench; the passive-network
       case of ``tests/post.test``.
   * - 2
     - Zeros placed for a 25% RC spread leave 26.5 dB at 5 MHz in the hot passives crossing, where
       the kit's RC reaches 1.332 times nominal.
     - blocks irr at a crossing
     - Zeros at 2.575 and 5.625 MHz (R1 = 12 kOhm, C1 = 5.15 pF, R2 = 24 kOhm, C2 = 1.18 pF),
       placed for the kit's spread of 0.726 to 1.332.
     - irr row at three corners with 20 samples. The passives crossings run with the second
       release.
   * - 3
     - IM3 at ss_cold, where the constant-gm bias lowers the summer current, reaches -36.1 dBc
       with the gain split of the plan's first draft.
     - risks im3
     - Summer gain 3 in moderate inversion and 6 dB of peak gain in the biquad, so each summer
       pair sees about 12 mV per tone.
     - im3 row at three corners; the im3 bench also prints ``im3_summer_dbc``.
   * - 4
     - The input-referred figure of .noise uses the I-only gain, half the quadrature gain, so the
       passive network alone reads 45.5 instead of 22.8 nV/rtHz.
     - blocks noise through the bench
     - ``vn_nv`` is the .noise output density over the quadrature gain of an .ac run in the same
       deck. Both gains and the raw density are printed.
     - noise row; test ``post-noise-passive`` runs the polyphase alone and checks a ratio of 2.00.
   * - 5
     - Degenerated biquad cells with pfet loads have a noise factor near 8, which takes the total
       to 44 to 46 nV/rtHz at the hot res-high crossing.
     - risks noise
     - Gain placed ahead of the biquad (summer 3, biquad 6 dB), so its share is small.
     - noise row at three corners. The hot res-high crossing runs with the second release.
   * - 6
     - At ff_hot a tail sized for 0.15 V of VDSAT at ss_cold falls into triode, and at ff, 1.62 V,
       85 C the biquad nodes sit near 0.95 V.
     - risks gain and im3
     - Summer in moderate inversion, tails at or under 0.1 V of VDSAT at ss_cold, split tails in
       the gm_cell, node levels from a replica of the summer load drop.
     - gain and im3 rows at ff_hot. The headroom sweep over the IM3 waveform and the hot 1.62 V
       crossing run with the second release.
   * - 7
     - One cmfb design for two loops whose loads differ by 2.4 to 2.7 times leaves node 1 near
       29 degrees of phase margin.
     - risks cm_stability_1
     - ``cmfb`` takes a load parameter and node 1's copy is scaled.
     - cm_stability_1 and cm_stability_2 rows at three corners with 10 samples; the stability
       bench prints -180 where a loop has no 0 dB crossing.
   * - 8
     - A start-up device left on raises every current by 27 to 74% and still passes a start-up
       bench that judges the bias against its own final value. A dead bias passes wake in 0 us.
     - false pass on startup and wake
     - The startup bench compares each case's final current with a reference taken with the
       start-up path cut off (0.95 to 1.05), requires under 1% in the start-up device, and covers
       an enable edge, 1 us and 20 us supply ramps and a 20 ns enable glitch. The wake bench
       checks its settled amplitude against the .ac value (0.5 dB) and its common mode against a
       long settle (20 mV).
     - startup row; the planted fault ``startup_left_on``; tests ``post-startup-left-on``,
       ``post-startup-high`` and ``post-wake-dead``.
   * - 9
     - A log sweep of 20 points a decade has four points in band and reads the rejection up to
       3.4 dB high when the minimum sits at a band edge.
     - false pass on irr
     - irr, gain and noise use .ac lin 201 from 3 to 5 MHz. The measurement refuses any other grid.
     - tests ``rejection_min-at-3MHz``, ``rejection_min-at-5MHz``, ``check_grid-missing-edge``,
       ``check_grid-log`` and ``post-irr-missing-5MHz``.
   * - 10
     - IM3 levels set from the small-signal gain read about 0.8 dB optimistic under compression.
     - false pass on im3 near the limit
     - Both tones are measured in one coherent 5 us window, the input is rescaled once and the
       run repeated, and 0 is printed if a tone is then more than 0.1 dB off 100 mV.
     - test ``im3-cubic`` against the closed form of a cubic stage within 0.1 dB.
   * - 11
     - The function tones at 3.5 and 4.5 MHz sit away from the band edges and read 33 to 45 dB.
     - minor
     - No change. The function rows show the section working in the time domain with both
       sequences present, and irr carries the in-band worst case.
     - function rows at three corners beside the irr figures.
   * - 12
     - No planned row holds the extracted core to the image-rejection limit. The irr row of the
       models configuration simulates the schematic core, so a layout that loses 4 dB to
       coupling between phases would still pass.
     - blocks the extracted figure
     - Not built yet. With the core layout, ``signoff/core.toml`` of kind analog will hold the
       extracted core to irr of at least 25 dB over the three corners and 20 samples, and the
       whole-section benches will simulate the extracted core.
     - Listed in ``signoff/pending`` under ``core_analog``.

Status after the first release
------------------------------
Figures from ``signoff run signoff/cutwater_image.toml`` in the CI of the first release, on the
schematic at tt, ss_cold and ff_hot.

- Cases 1, 2 and 9: worst image rejection 28.51 dB over the three corners and 20 samples each.
- Cases 3 and 10: IM3 at most -49.7 dBc (ss_cold). Both tones land within 0.1 dB of 100 mV.
- Cases 4 and 5: input noise at most 38.4 nV/rtHz (ff_hot). The passive-network test reads a
  ratio of 2.00.
- Case 6: gain at least 17.4 dB and IM3 as above at ff_hot. The headroom sweep is still open.
- Case 7: phase margins of at least 63.6 and 85.5 degrees over 10 samples at each corner. The two
  margins differ by about 20 degrees, not the 5 degrees the fix aimed at, and the common-mode
  overshoot at wake has no bench yet. Both stand in ``signoff/pending`` under
  ``cm_loop_balance``.
- Case 8: start-up within 0.54 us, and the planted fault is caught at every corner.
- Case 11: the function rows read 28.5 to 54.4 dB.
- Case 12: open until the core is drawn.
