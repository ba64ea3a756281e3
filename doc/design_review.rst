Design review
=============

The plan was reviewed before any circuit work by readers who had no part in it, each given only
the requirements and the plan. They worked concrete cases by hand against the kit's model files.
A second reading of the plan added case 12, and a review of the first release added cases 13 to
15. The table keeps each finding, the fix as it is built, and the bench, row, run or test that
covers it. The review of the third release has a table of its own below.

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
     - irr row at three corners with 20 samples; irr at both passives crossings with 20 samples
       (``make findings``, Corners notes).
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
     - Replaced by case 16, which found this reference wrong.
   * - 5
     - Degenerated biquad cells with pfet loads have a noise factor near 8, which takes the total
       to 44 to 46 nV/rtHz at the hot res-high crossing.
     - risks noise
     - Gain placed ahead of the biquad (summer 3, biquad 6 dB), so its share is small.
     - noise row at three corners; noise with each block's share at the hot res-high crossing
       (``make findings``, Corners notes).
   * - 6
     - At ff_hot a tail sized for 0.15 V of VDSAT at ss_cold falls into triode, and at ff, 1.62 V,
       85 C the biquad nodes sit near 0.95 V.
     - risks gain and im3
     - Summer in moderate inversion, tails at or under 0.1 V of VDSAT at ss_cold, split tails in
       the gm_cell, node levels from a replica of the summer load drop.
     - gain and im3 rows at ff_hot; least VDS - VDSAT over the IM3 waveform for every biased
       device at three corners and five crossings, with gain and im3 there (``make findings``,
       Corners notes).
   * - 7
     - One cmfb design for two loops whose loads differ by 2.4 to 2.7 times leaves node 1 near
       29 degrees of phase margin.
     - risks cm_stability_1
     - ``cmfb`` takes a load parameter and node 1's copy is scaled. The margins settle near 65 and
       86 degrees, so the balance target is judged by its purpose, no ringing at wake (case 14).
     - cm_stability_1 and cm_stability_2 rows at three corners with 10 samples; the stability
       bench prints -180 where a loop has no 0 dB crossing; the row wake_cm_overshoot.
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
     - ``signoff/core.toml`` of kind analog holds the extracted core (``layout/core.tcl``, DRC and
       LVS clean, capacitance extracted) to irr of at least 25 dB over the three corners and 20
       samples, and every whole-section bench simulates the extracted core.
     - irr row of ``signoff/core.toml``; its planted fault ``stage2_load_length``; the 200-sample
       record (``make montecarlo``).
   * - 13
     - The summer tails were single 40 um fingers against the 5 um finger of the bias reference,
       and the first release measured 3 to 11% of current per width between those model bins. A
       layout drawn in units would then not match the schematic that LVS compares.
     - risks the summer current and LVS
     - Each tail is eight separate 5 um units, the replica sink two, and each pair device two
       3 um halves for the ABBA placement, as drawn.
     - core supply current of ``signoff/core.toml`` (bench core_current), extracted against
       ``--schematic``: 78.63, 55.96 and 107.74 uA both ways at tt, ss_cold and ff_hot; LVS.
   * - 14
     - About 20 ns after the bias started, the output common mode jumped 20 to 23% past its step
       at wake (1.65 V against 1.40 V settled at tt) and no bench measured it. The cmfb's sum node
       floated low in power-down, so the sink pulled the load gates down before the follower
       could hold them.
     - risks wake, rings at wake
     - A pfet holds the cmfb sum node at VDD in power-down. The wake bench prints the peak and the
       overshoot as a share of the step.
     - row wake_cm_overshoot (at most 20%); planted fault ``cmfb_preset_missing``; tests of the
       overshoot measurement in ``tests/post.test``.
   * - 15
     - The tcltest suite left its temporary folders behind.
     - minor
     - Each test removes what it writes in its cleanup.
     - ``tclsh tests/all.tcl`` leaves ``build/tests`` empty.

Review of the third release
---------------------------
The landed third release was read and run again, and the revised plan checked against the cells
on a nodal model. These cases keep the numbers that the plan's review record gives them, so they
start again at 13.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - The fix of case 4 was wrong. It divided the output density by the quadrature gain, but the
       I and Q inputs carry uncorrelated noise, which adds in power at the output, so that figure
       is the input noise of one channel over sqrt(2). The 8 kOhm source of one channel
       (11.5 nV/rtHz) read 8.15 nV/rtHz, and the section read 54.1, 47.8 and 59.4 nV/rtHz at tt,
       ss_cold and ff_hot against 45.
     - blocks noise at every corner
     - ``vn_nv`` is the .noise output density over ``sqrt(|H_I|^2 + |H_Q|^2)``, each gain from its
       own .ac run in the same deck with the other source's ac at zero, and noise_shares refers
       every block the same way. The design was changed by cases 23 and 24 until the row held.
     - noise row at three corners (38.4, 33.9 and 42.0 nV/rtHz extracted core); 42.4 at worst
       over the crossings; tests ``post-noise-source`` (11.516 nV/rtHz behind a noiseless
       network, unequal gains in both orders), ``post-noise-passive``,
       ``post-noise-unequal-gains``, ``input_noise-equal-gains``.
   * - 14
     - The worst-point agreement of model and transistors followed a stage-2 resistor 25% long
       (30.23 against 30.38 dB), because the fit takes both image nulls from the same core run.
     - weak row
     - The model bench prints the largest difference over the whole 3 to 5 MHz curve, both
       curves clipped at 50 dB. The documents call the worst-point figure a fit residual.
     - row model_curve_agreement (at most 1.5 dB); the resistor case reads 3.13 dB on it. On the
       redrawn core the row first read 2.50 dB at ff_hot, from the resistor strings' body
       capacitance, and reads 0.064 dB since the model carries it (Design failures).
   * - 15
     - Comparing the model with itself, multiplying instead of dividing by the core gain in the
       k3_summer fit, or flipping the sign of c_input passed every test.
     - false pass
     - End-to-end tests of the fit and of the bench's main procedure on a stored tt run
       (``tests/cases/model_run/``). The model's IM3 against the transistors' is a row, and a
       cubic conductance on the biquad's output node, fitted from the complex products, brought
       it from 1.8 to 2.6 dB apart to 0.3 dB or less on the third release's circuits.
     - ``tests/planted.test`` applies each slip to a copy and requires a failure; row
       model_im3_agreement (at most 3 dB).
   * - 16
     - Two card parameters, g_cm and enable_width, took their Verilog-A defaults without a word.
     - documents wrong
     - The bench reads back the card that it writes and stops on a parameter of the .va that is
       missing, unknown or repeated. g_cm and enable_width are named as held fixed, with the
       reason, in the card writer and the model notes.
     - test of a card with one parameter removed (``tests/model.test``).
   * - 17
     - The results tables marked no failed row and named the run by free text.
     - false pass in documents
     - The generator prints each row's status from the run's report.json and the commit that
       ``make signoff`` writes into the run folder, and refuses a folder with no commit or a
       dirty one.
     - ``tests/datasheet.test`` with a missed, a pending and a stretch row in its input.
   * - 18
     - ``make`` failed on a fresh clone, because no bench target drew the core, and labelled
       its runs schematic.
     - newcomer blocked
     - The bench targets depend on ``layout``, and the label names the extracted core.
     - ``make`` in a fresh clone ran every bench at tt and exited 0.
   * - 19
     - The cmfb's replica-follower loops and the constant-gm loop had no stability row. Opened at
       the follower gate, where both the replica path and the common-mode path are open, the
       node-1 loop read 42 to 43 degrees. The review's 52 to 53 degrees came from a break at the
       replica drain alone, which leaves an unstable loop closed and is no margin.
     - check missing, then blocks a row
     - The stability bench opens both loops at the follower gate and the bias loop at its mirror
       gates. A res_high_po resistor in series with the cmfb's compensation MIM puts a zero near
       110 MHz. The margin procedure gives no margin to a loop gain that starts below 0 dB.
     - rows replica_stability_1, replica_stability_2 and bias_loop_stability (10 samples, three
       corners, at least 45 degrees); 73.9 degrees or more nominal on rep1; tests of the five
       loops in ``tests/post.test``.
   * - 20
     - The polyphase wire and via resistance was never extracted. On the third release's core it
       cost 0.6 dB at the hot res-high crossing.
     - risks irr stretch at a crossing
     - ``make passives`` (part of ``make findings``) runs irr with 20 samples at both passives
       crossings on an rc extraction (``corners/passives_rc.toml``) beside the capacitance-only
       one. The unit length was re-centred on the rc result (24.47 um). CI stays capacitance
       only.
     - the rc record in the Corners notes.
   * - 21
     - About 150 single via cuts carried the polyphase, and one open C1 tab left 25.1 dB.
     - yield
     - Every signal via of the redrawn core is an array of at least two cuts.
     - ``make layout`` prints the count of single cuts on signal nets (0 of 226) and fails if it
       is not zero.
   * - 22
     - The biquad's middle node carries a DC offset of sigma 57 mV under mismatch, and IM3 was
       judged on nominal devices alone.
     - margin unknown
     - IM3 runs with 10 mismatch samples at three corners as a row of its own.
     - row im3_mismatch (at most -36 dBc).
   * - 23
     - Halving the polyphase impedance lowers its gain into the 4 kOhm source as much as its
       noise, so the plan's lever made the total worse (55.0 to 66.4 nV/rtHz).
     - wrong lever
     - Impedance kept and stages swapped: the 5.625 MHz zero first on 12 kOhm with 2.36 pF, the
       2.575 MHz zero second on 36 kOhm with 1.72 pF.
     - irr at three corners and at the passives crossings; noise shares.
   * - 24
     - The budget's summer and biquad shares did not follow from the levers listed.
     - budget unreachable as written
     - Paid in current: the summer at 80 uA a pair on 5 kOhm loads with 18 um pair halves, the
       biquad's loop cells, capacitors and damping scaled by 1.4, and the input cell at scale
       4.2 with less degeneration. Supply current is 0.651 mA at tt.
     - noise row at three corners and five crossings; supply_current row.
   * - 25
     - A drawn block's flat extraction has no inner node at which to open its loops.
     - check cannot run once drawn
     - Each loop that a bench opens is broken at a port pair that the parent joins: pg1 and pg2,
       each cmfb's sum_drive and sum_load, and bias_core's loop_drive and loop_load beside
       inject. The drawn biquad_loop and bias_core keep these pins as separate labelled ports,
       and the wrappers biquad and bias join them.
     - rows cm_stability_1 and cm_stability_2, replica_stability_1 and replica_stability_2,
       bias_loop_stability and startup of the section on the three extracted blocks, and the
       locked rows of ``signoff/biquad.toml`` (cm_stability_1) and ``signoff/bias.toml``
       (startup) on each extracted block; signoff's notes name the netlist of each row.
   * - 26
     - With the drawn macro as the only leaf, the loop benches would fall back to schematic
       copies of biquad_loop and bias_core without an error.
     - false pass once the macro is drawn
     - No fix yet. The loop benches must keep the drawn leaves when the section is drawn as one
       macro.
     - the note of signoff's run naming the netlist of each loop row, from the sixth release.

Review of the fifth release and of the wide channel
---------------------------------------------------
The landed fifth release was read and run again in three readings, and the plan of the wide
channel was worked through a nodal model of the pins and operating points of the switches. None
of cases 27 to 35 is a missed row. Cases 36 to 40 changed the plan before the wide channel was
built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 27
     - The model notes stated figures of earlier releases as current (curve difference, null
       depths, IM3, the gm_in fault's tones).
     - documents wrong
     - The comparison and record paragraphs of the model notes are taken from the run of
       ``make fit`` that they name.
     - ``doc/model.rst`` against ``doc/model/fit.rst`` and the CI run.
   * - 28
     - Four figure procedures had no test with a known answer. Emitting the summer's IM3 as the
       section's, or reading the gain at the first grid point, passed every test.
     - false pass possible
     - Known-answer tests for the gain, IM3, function, supply and power-down figures, and for the
       wide channel's band, the mode change and the wide loop files.
     - ``tests/post.test``: both mutations fail three and two cases.
   * - 29
     - The stored model run that the fit tests read was three releases old.
     - tests stale
     - The stored run is taken again from a current tt run of the model bench, and the fit tests'
       constants follow it.
     - ``tests/model.test``, ``tests/fit.test`` and ``tests/planted.test`` on the new run.
   * - 30
     - The highest supply current (ff_hot) was never printed.
     - documents incomplete
     - The idd and idd_wide benches run at the three corners in CI, held as stretch rows
       (supply_current_corners, supply_current_wide_corners) beside the rows at 1.8 V and 27 C.
       The datasheet gives each mode's maximum.
     - the stretch rows in CI's report.
   * - 31
     - A wanted-sequence tone at 10 MHz takes the output node's pfet loads out of saturation at
       about 125 mV per channel at ss, 85 C, 1.62 V, and no limit on blockers was stated.
     - limit not stated
     - A blocker record of each sequence at 10 MHz for the 4 MHz channel and at 25 and 80 MHz for
       the wide channel, at ss_cold and ss_85c_1v62. The datasheet states the largest
       out-of-channel input of each mode that keeps every device in saturation.
     - ``make findings``, ``doc/corners/blockers.rst``.
   * - 32
     - The biquad's rails were 0.40 um of m1 along 170.7 um (about 53 Ohm), never simulated with
       resistance.
     - margin unknown
     - Both rails widened in m1 (vss 2.4 um, vdd 2.8 um, about 9 and 7 Ohm end to end). An rc
       extraction of the biquad at ff_hot drops 6.1 mV on vdd and 2.9 mV on vss inside the block.
     - the rc record in the corners notes.
   * - 33
     - vcm_ref ran beside mid_n and outn: 8.74 against 0.28 fF, and 6.40 against 0.51 fF.
     - minor
     - A vss track between vcm_ref and mid_n in the channel, and a vss line between the vcm_ref
       and outn risers in each cmfb: 0.71 against 0.24 fF and 0.83 against 0.49 fF.
     - ``signoff extract signoff/biquad.toml biquad_loop``, recorded in the biquad layout notes.
   * - 34
     - The wrappers joined the split loop pins with no wire, and the loop decks left out the
       section's wire loads.
     - minor
     - The loop benches run the whole section through the fixture, with wrappers that leave each
       loop open on global nets (``benches/open_loops.spice``), so they carry the section's wire
       loads. Every join carries an estimate (5 fF a biquad join, 10 fF the bias join), in the
       wrappers and in the open wrappers alike.
     - the stability, stability_wide and startup decks.
   * - 35
     - Antenna rules were not run, and the datasheet's lists of mismatch rows were incomplete.
     - documents incomplete
     - The datasheet's list of what was not run names antenna rules, and its lists of mismatch
       rows name every row with samples.
     - the datasheet.
   * - 36
     - The wide summer's gain is (gm/Id) times half its load drop, 3 and not 6, which left the
       wide chain at +4.8 dB against the 6 dB of gain_wide.
     - blocks gain_wide
     - Summer gain 3 on the narrow summer's drop; the wide biquad's input cell carries the rest;
       both networks switched, so the polyphase loses less.
     - gain_wide at three corners and the crossings.
   * - 37
     - A 56 MHz biquad with at least 1.05 pF on node 1 cannot run on 400 uA.
     - blocks supply_current_wide
     - Node 1 has no MIM of its own (the pin load, its switch and the cells give about 1.4 pF), a
       lightly degenerated input cell on a short pair, heavier loop cells and a smaller node 2.
     - supply_current_wide and im3_wide at three corners.
   * - 38
     - With the narrow network fixed on the pins and body-on-vss switches, the wide channel's
       noise reads about 58.5 nV/rtHz on the schematic.
     - blocks noise_wide
     - Both networks behind their own switches, each an nfet_01v8_lvt in an isolated p-well with
       its body on the pin side (64 um for the wide network, 40 um for the narrow one).
     - noise_wide at three corners and the crossings; the narrow noise row.
   * - 39
     - A transmission gate from nbias to a discharged tail line drops nbias to about 40 mV at a
       mode change and restarts the constant-gm loop.
     - risks mode_change and the bias loop
     - Each channel's tail line has its own pfet mirror branch from the constant-gm loop into
       two diode-connected reference units, switched with its channel and held at vss while off
       (``cells/tail_bias.spice``).
     - mode_change in both directions; the startup bench's mode toggle; bias_loop_stability and
       bias_loop_stability_wide.
   * - 40
     - The wide output switch's resistance adds damping that does not track; the wide centre
       tracks 1/R more than 1/RC; the summer's load pole bounds its load capacitance; the input
       switch's resistance is steep about the common mode when its body is on vss.
     - minor
     - The wide output switch is 100 um (86 Ohm at ss_cold); the input pair of the wide biquad is
       short (L = 0.2 um) at about 70 fF a side; the input switches are body-tied.
     - im3_wide; gain_flatness_wide at three corners and the crossings.

Status after the sixth release
------------------------------
The sixth release builds the wide channel as the plan and cases 36 to 40 left it, and repairs cases
27 to 35. Every locked row of the 4 MHz channel holds with the wide channel present and off, and
every own row of the wide channel holds at the three corners with its samples, in the CI run that
the README's results tables name. The wide channel's noise misses its own limit at two hot
crossings of ``make crossings`` and stands in ``signoff/pending`` with its attempts. Case 14's
cover is weaker than it was: a stage-2 resistor 25% long now moves the transistors to 27.38 dB and
the model to 27.18 dB (the model bench at tt on a patched copy of commit 19ce2ac), because the
fitted body capacitance takes in the filled null, so only the transistors' own irr rows would catch
that slip. The model notes say so.

Status after the fifth release
------------------------------
The fifth release draws the biquad and the bias, so every bench of the section runs on three
extracted blocks (the CI run that the README's results table names). Every case keeps its cover,
now on extracted netlists. Noise, IM3 and the loop margins moved by less than their margins
allow, and the drawn biquad was re-centred for its wiring (Corners notes, Drawn biquad and
bias). Each drawn block has its own configuration with a locked row, DRC, LVS and a planted
layout fault, and the circuit faults patch the schematic and the layout script alike.

Status after the third release
------------------------------
The third release changed no cell, so every case stands as after the second release, with the
same figures in the CI run of commit dc10f20 (``signoff run`` on both configurations, each ending
SIGNOFF PASS). It adds the Verilog-A model and its records, which the plan names but the review
did not work through.

- The model agrees with the transistors on the worst image rejection within 0.003 dB and on the
  gain at 4 MHz within 0.032 dB at every corner (model_agreement and model_gain_agreement).
- The model's IM3 at 100 mV per tone reads 1.8 to 2.6 dB better than the transistors', and the
  model carries no noise. Both are written in the datasheet's model section.
- A third planted circuit fault, the biquad's input transconductor at a tenth of its scale, moves
  the model's gain to -1.5 dB and is caught by the model_gain row at every corner.

Status after the second release
-------------------------------
Figures of the section come from ``signoff run signoff/cutwater_image.toml`` in the CI of the
second release, on the extracted core with the schematic biquad and bias, at tt, ss_cold and
ff_hot. Figures at the crossings and of the long mismatch run come from ``make crossings``,
``make findings`` and ``make montecarlo``, recorded in the Corners notes with their commands.

- Cases 1, 2 and 9: worst image rejection 28.47 dB (ff_hot) over the three corners and 20 samples
  each, and at least 28.47 dB over 200 samples at each corner. At the passives crossings the worst of 20
  samples is 28.12 dB (ff_rc_high) and 28.54 dB (ss_rc_low) against the ideal 28.6 dB. The
  first extraction lost 2.1 dB at ff_rc_high to top-plate metal counted across each capacitor,
  which the strip contacts removed.
- Cases 3 and 10: IM3 at most -46.1 dBc (ss_cold). At the crossings it is at most -44.8 dBc
  (ss_rc_low_1v98).
- Cases 4 and 5: input noise at most 42.0 nV/rtHz (ff_hot). At the hot res-high crossing it is 42.0
  nV/rtHz extracted. The biquad gives 26.8 nV/rtHz of it, more than twice its budget, and the
  input cell alone a quarter of the noise power, so the noise row has less margin than the plan
  expected (42.3 nV/rtHz at ss_85c_1v62 against 45).
- Case 6: no tail or load leaves saturation over the IM3 waveform at any corner or crossing. The
  least margins are 73 mV (a gm_2 pfet load at ss_rc_low_1v98), 79 mV (bias cascode, ss_rc_low)
  and 87 mV (K devices, ff_rc_high). Gain is at least 15.4 dB and IM3 at most -44.8 dBc there.
- Cases 7 and 14: phase margins of at least 62.8 and 85.5 degrees over 10 samples at
  each corner. The margins stay about 22 degrees apart, so balance is judged by the overshoot at
  wake, which is at most 0.02% at the three corners and 10.9% at the crossings
  (ff_85c_1v62), against the target of 20%.
- Case 8: start-up within 0.54 us (ss_cold), and both planted circuit faults are caught.
- Case 11: the function rows read 28.6 dB (ff_hot) to 56.2 dB.
- Case 12: ``signoff run signoff/core.toml`` ends SIGNOFF PASS, with the worst extracted sample
  at 28.47 dB. The planted layout fault is caught by LVS and by the irr row (18.18 dB).
- Case 13: the core supply current agrees to five figures between schematic and extraction at
  the three corners.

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
