Corners
=======

CI holds the section to its specification at tt, ss_cold and ff_hot. The specification's ranges
allow other combinations of process, supply, temperature and passives, and a long mismatch run on
image rejection is too slow for every landing. We run both here, outside CI, from make targets.
Each target simulates again and rewrites its own tables in ``doc/corners/``, which are included
below. Each table names the commands that made it and the netlist that they simulated, so a table
always shows the last run of the circuit as it then stood.

The runs recorded here simulate the three drawn blocks (core, biquad and bias) as extracted
(capacitance only), as every whole-section bench of CI does, with estimated wire loads on the
routes between them. Each target builds the layout first.

Crossings
---------
``corners/crossings.toml`` includes the section's configuration (``signoff/cutwater_image.toml``)
and adds five corners and two benches for the review cases. It stays out of ``signoff/`` because CI
runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
     - Case
   * - ss_85c_1v62
     - ss
     - 1.62 V
     - 85 C
     - high
     - slow transistors hot at low supply, with ss_cold's passives
   * - ff_85c_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast transistors hot at low supply, with ff_hot's passives
   * - ff_rc_high
     - ff
     - 1.62 V
     - 85 C
     - high
     - slow passives against fast transistors, RC at 1.332 times nominal
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - fast passives against slow transistors, RC at 0.726 times nominal
   * - ss_rc_low_1v98
     - ss
     - 1.98 V
     - -40 C
     - low
     - as ss_rc_low, at the high supply

The cold passives crossing runs at both ends of the supply. The RC product does not depend on the
supply, but the headroom does, and not one way. At 1.62 V, the supply of ss_cold, the bias cascode
has its least margin. At 1.98 V the pfet loads of the gm_cells keep about 5 mV less and IM3 is 0.5
dB worse (headroom table below). Power-down leakage, which grows with supply,
is negligible at -40 C.

The irr, stability and startup rows run only with mismatch samples, so the crossings
configuration repeats them for nominal devices with the same limits (``irr_nominal``,
``cm_stability_1_nominal``, ``cm_stability_2_nominal``, ``replica_stability_1_nominal``,
``replica_stability_2_nominal``, ``bias_loop_stability_nominal``, ``startup_nominal``, and the
wide channel's ``irr_wide_nominal`` and loop rows). The
function_tt row repeats the function row and is left out of the table. The specification states
the supply current at 1.8 V and 27 C only, so its figure at a crossing is a record rather than a
row that must hold, and the table prints it against the same limit.

``make crossings`` runs every bench of the section once at each crossing, with no mismatch samples,
and judges each row with signoff.

.. include:: corners/crossings.rst

Every row of the specification is met at every crossing, in the run of the table above (commit
2a2301f), and no block stopped working there. The figures over their limits are these:

- The wide channel's noise (an own row) reads 50.88 nV/rtHz at ss_85c_1v62 and 50.46 at
  ff_rc_high against 50, hot with high resistors. It is met at the three corners of CI. Four
  attempts are recorded in the design-failure notes, and the case stands in ``signoff/pending``.
- The supply current, which the specification states at 1.8 V and 27 C only, reaches 0.882 mA
  with wide low and 1.774 mA with wide high at ff_85c_1v62, where the constant-gm reference runs
  on low resistors. With wide high it also reads 1.413 mA at ss_rc_low_1v98. These are records
  against the limits at tt, not rows that must hold there.

The closest figures of the rows that must hold are the 4 MHz noise at ss_85c_1v62 (43.0 against
45 nV/rtHz, and above our own goal of 42, as at ff_rc_high and ff_85c_1v62), the wide channel's
IM3 at ss_rc_low (-37.6 against -36 dBc), the 4 MHz IM3 at ss_rc_low (-46.7 dBc) and the function
rejection at ff_85c_1v62 (28.8 against 25 dB). The common-mode overshoot at wake reaches 9.8% at
ff_85c_1v62 (limit 20%). The wide channel's loops keep at least 60 degrees and the bias loop 90
degrees at every crossing, and a mode change settles within 0.44 us.

The 4 MHz channel beside the wide channel
----------------------------------------
The sixth release puts the 4 MHz chain behind its own input and output switches, hangs its tails
from a tail line of their own, and adds the wide chain on the same pins, off in this mode. The
table holds the 4 MHz figures that these changes can move, at the three corners without mismatch,
before (the fifth release's section on its three extracted blocks, ``signoff sim
signoff/cutwater_image.toml gain irr im3 noise wake --corner tt,ss_cold,ff_hot --samples 0``) and
after (the same command at commit 2a2301f, three extracted blocks and the schematic wide chain,
switches, mode gates and tail lines).

.. list-table::
   :header-rows: 1

   * - Figure
     - Fifth release (tt / ss_cold / ff_hot)
     - Sixth release (tt / ss_cold / ff_hot)
     - Cause of the change
   * - gain at 4 MHz (dB)
     - 20.67 / 19.91 / 20.45
     - 20.57 / 19.64 / 20.36
     - The input switches take 0.05, 0.22 and 0.04 dB and the output switch 0.02 to 0.04 dB.
       The input switch is at its highest resistance at ss_cold (364 Ohm for 40 um).
   * - gain flatness (dB)
     - 0.99 / 1.56 / 0.72
     - 1.00 / 1.58 / 0.70
     - the biquad re-centred for its switches, within 0.02 dB
   * - image rejection, nominal (dB)
     - 28.58 / 28.62 / 28.54
     - 28.58 / 28.63 / 28.54
     - none: a symmetric series switch and a symmetric load on the pins leave the zeros alone
   * - IM3 (dBc)
     - -52.96 / -48.21 / -54.65
     - -52.90 / -47.96 / -54.60
     - the switches' resistance, within 0.25 dB
   * - input noise at 4 MHz (nV/rtHz)
     - 38.36 / 33.79 / 42.03
     - 38.71 / 34.75 / 42.35
     - The input switches' resistance sits in series with the mixer's 4 kOhm, and the off wide
       network and both switches load the pins. The rise is largest at ss_cold, where the switch
       is slowest. Our own goal of 42 nV/rtHz is missed at ff_hot by 0.35.
   * - wake (us)
     - 0.57 / 0.61 / 0.55
     - 0.62 / 0.73 / 0.54
     - The tail line charges from its own mirror branch after enable, 62 to 86 ns later than
       nbias, and the mode gates add their delay to the cmfb enable.

The supply current at tt rose from 0.650 to 0.659 mA, the tail line and its mirror branch. The
constant-gm loop's margin fell from about 97 to 90 degrees, because the two tail lines add 16
mirror fingers to its gate, and the start-up at ss_cold rose from 0.64 us on the worst sample of
the fifth release to 0.76 us nominal, for the same reason.

rc extraction of the biquad at ff_hot
-------------------------------------
The biquad's rails were widened in m1 (vss 2.4 um, vdd 2.8 um, about 9 and 7 Ohm end to end
against 53 Ohm before). A copy of ``signoff/biquad.toml`` with ``parasitics = "rc"`` was run at
ff_hot with the section at its operating point (0.873 mA). The figures below come from that run
and from the capacitance-only extraction that CI uses, both on the drawn biquad at the commit of
the rail change (55180c1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Old rails, rc
     - New rails, rc
     - New rails, capacitance only
   * - worst vdd drop inside the biquad
     - 20.0 mV
     - 6.1 mV
     - not extracted
   * - worst vss rise inside the biquad
     - 8.1 mV
     - 2.9 mV
     - not extracted
   * - pm_int1, int2, rep1, rep2, bias (degrees)
     - not run
     - 67.15, 85.43, 67.28, 76.79, 97.36
     - 67.85, 85.17, 70.13, 77.00, 97.17
   * - gain at 4 MHz and flatness (dB)
     - not run
     - 20.450 and 0.686
     - 20.437 and 0.718

The wire and via resistance costs at most 2.9 degrees of margin (the output node's replica loop)
and moves the gain by 0.013 dB.

Drawn biquad and bias
---------------------
The fifth release draws the biquad and the bias. The table holds the figures that their wiring
can move, at the three corners without mismatch, before (the extracted core with the schematic
biquad and bias, ``signoff sim signoff/cutwater_image.toml stability noise im3 --corner
tt,ss_cold,ff_hot --samples 0`` at commit 6ff72e5) and after (the three extracted blocks, the same
command at commit 99303b1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic biquad and bias, tt, ss_cold, ff_hot
     - Three extracted blocks, tt, ss_cold, ff_hot
   * - input noise (nV/rtHz, at most 45)
     - 38.36, 33.85, 42.00
     - 38.36, 33.79, 42.03
   * - IM3 (dBc, at most -36)
     - -53.01, -48.17, -54.70
     - -52.96, -48.21, -54.65
   * - output node cm loop, pm_int1 (deg, at least 45)
     - 70.83, 71.49, 70.51
     - 68.03, 68.64, 67.65
   * - middle node cm loop, pm_int2 (deg)
     - 86.41, 86.64, 86.36
     - 84.96, 85.30, 84.76
   * - replica loop of cmfb_1, pm_rep1 (deg)
     - 76.22, 78.00, 73.91
     - 72.88, 74.06, 70.93
   * - replica loop of cmfb_2, pm_rep2 (deg)
     - 83.29, 84.24, 81.42
     - 79.21, 80.39, 77.19
   * - constant-gm loop, pm_bias (deg)
     - 97.75, 97.16, 98.18
     - 97.27, 96.71, 97.67

Noise and IM3 moved by less than 0.06 of their units, and the loops lost 0.5 to 4 degrees, the
replica loops the most, from the wiring on their follower nodes. Every move is far inside the
margin to its limit. The drawn biquad's wiring first lowered its centre by 6%, which the
integrating capacitors were re-centred for before these runs (Design failures). At the crossings
the common-mode overshoot at wake rose to 16.5% at ff_85c_1v62 and 10.9% at ss_rc_low (13.9% and
2.7% before), against the 20% limit. That is the closest figure of the drawn blocks.

Review cases
------------
``make findings`` covers the cases of the design review that need corners (cases 2, 5 and 6 of the
Design review, and finding 20). It runs ``make passives`` first, which writes the two tables of
rejection at the passives crossings.

Image rejection at the passives crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The poles are placed for the kit's whole RC spread, so the ideal worst case from 3 to 5 MHz is 28.6
dB at both passives crossings. The irr bench runs there with 20 mismatch samples.

.. include:: corners/passives_irr.rst

The worst sample at ff_rc_high is 28.67 dB and at ss_rc_low 27.93 dB, the one sample of the 40
under the stretch goal of 28 dB (the fifth release read 28.60 and 28.06 dB). The input switches
are slowest at ss_rc_low, and their mismatch puts a different resistance in series with each
phase, which the rotation no longer cancels. With the full m4 cover
that the kit's generator gives each top plate, extraction put 4.4% of every capacitor again in
parallel with it and ff_rc_high read 26.5 dB (a note in the design failures). The top plates are
now contacted by a narrow strip, which leaves 0.9% in parallel.

The same bench on an extraction with wire resistance (``corners/passives_rc.toml``, the core's
configuration with ``parasitics = "rc"``, between the schematic bias and biquad) shows what the joints and wires add. CI stays with capacitance
only. In the third release's drawing, about 150 single via cuts in the signal path took the hot
res-high crossing from 28.12 to 27.51 dB. The redrawn core has two cuts or more at every signal
via (``make layout`` prints the count of single cuts, zero of 226), and the resistor unit length
was re-centred on the rc result.

.. include:: corners/passives_irr_rc.rst

With wire resistance the worst samples read 28.31 dB at ff_rc_high and 28.30 dB at ss_rc_low,
0.36 dB under and 0.37 dB over the capacitance-only figures, so the zeros sit where the
capacitance-only runs put them to within the spread of the two crossings.

Noise shares
~~~~~~~~~~~~
The noise_shares bench is the noise bench with a .noise summary at every point, so ngspice keeps
the output density of every noise generator. The post script groups the generators by block
instance, refers each group to the input as vn_nv is (over the root sum of squares of the two
single-channel gains), and fails unless the groups add up to the total within 1%. The mixer's
4 kOhm resistors are the source group. Generators inside the core that carry no block name of the
schematic (as in an extracted netlist) fall in one core group.

.. include:: corners/noise_shares.rst

The extracted netlist keeps no block names inside the core, so the first table gives the core as
one group. The same bench with ``--schematic`` splits it into the polyphase and the summer.

.. include:: corners/noise_shares_split.rst

Every figure is referred per channel, the output density over the root sum of squares of the two
single-channel gains. At the hot res-high crossing the total is 43.0 nV/rtHz extracted (39.8 on the
schematic), against a limit of 45 and the plan's budget of 39.9 on the schematic. On the schematic
there the source gives 12.6 nV/rtHz (budget 12.6), the polyphase 29.1 (budget 30), the summer 14.8
(budget 13), the three biquad cells with the damping resistor 18.7 (budget 19) and the input
switches 2.0. The summer is over its share by 1.8 nV/rtHz and the polyphase and biquad under
theirs. At ff_hot the polyphase is the largest share, 30.4 nV/rtHz and 59% of the noise power. The
extracted blocks keep no block names inside, so the first table lumps the polyphase and summer into
the core (35.0 nV/rtHz at ff_rc_high) and the biquad's cells into one group (21.4 nV/rtHz, a
quarter of the noise power). The common-mode loops and the bias add nothing that shows, since their
noise reaches the output as common mode. The 4 MHz input switches add 1.1 to 2.7 nV/rtHz and the
output switch 0.4, and the total at ff_rc_high rose from 42.4 to 43.0 nV/rtHz with them.

The wide channel's shares come from the noise_shares_wide bench, the same body at 50 MHz with
``wide`` high, on the wide chain's schematic.

.. include:: corners/noise_shares_wide.rst

The wide polyphase is the largest share at every corner, 31 to 38 nV/rtHz and 55 to 61% of the
noise power, against the plan's passive part of 37.8 with the source. The wide summer gives 21 to
27 and the biquad's cells together 13 to 16, against budgets of 22 and 8. The biquad's share was
not taken apart further in this release. The total at ff_rc_high (50.5 nV/rtHz) is over the own
limit of 50, and the design-failure notes hold the attempts on it.

Headroom over the IM3 waveform
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The headroom bench repeats the im3 bench's stimulus and level setting, so the devices see the
waveform of the IM3 figure, and saves VDS and VDSAT of 59 biased devices through ``@m...[vds]`` and
``[vdsat]``. The post script prints the least VDS - VDSAT of each device over the 5 us window, and
the table gives the least of each group. The summer loads are resistors, so the summer pairs, whose
drains the load drop sets, stand for them. The bench runs with ``--schematic`` because the
extracted core renames its devices. Gain and IM3 come from the gain and im3 rows at the same
corners.

.. include:: corners/headroom.rst

With signal, no tail or load enters triode at any corner or crossing. The least margins are the pfet
load of gm_2 (69 mV at ss_rc_low_1v98, 73 mV at ss_rc_low), the K devices of the bias (85 mV at
ff_rc_high) and the bias cascode (86 mV at ss_rc_low). The summer tails keep at least 183 mV, the
gm_cell tails 293 mV and the cmfb tails 280 mV. The bench runs on the schematic, whose biquad now
carries the capacitors re-centred for the drawn block's wiring, so its centre sits about 6% high
there and the gm_2 loads see a little more swing than in the fourth release (79 mV). The start-up sense device is in triode by design,
because it holds the start-up gate low once the loop runs. Gain is at least 19.7 dB and IM3 at most
-46.6 dBc at these corners.

Out-of-channel tones
~~~~~~~~~~~~~~~~~~~~
``make blockers`` (part of ``make findings``) drives one tone at the same peak level on each
channel's mixer source, in the wanted sequence (Q lagging I) or the image sequence, with the
channel selected by ``wide``. The bench saves VDS and VDSAT of every biased device of that
channel's summer and biquad loop: summer tails and pairs, gm_cell tails, pairs and pfet loads, and
every cmfb device but the two power-down switches (76 devices in the 4 MHz channel, 108 in the wide
one). The input and output switches are switches and are left out, as are the bias and the tail
lines, which carry no signal. The post script prints the least VDS - VDSAT of each device over a
window of whole periods that opens at 2 us (4 MHz channel) or 1 us (wide channel), and the least of
them all with its device. Single runs with the window opening later (4 us for the 4 MHz channel,
2 us for the wide one) gave the same least margin to 0.01 mV at 150 mV and ss_85c_1v62. The 4 MHz
channel takes a tone at 10 MHz and the wide channel tones at 25 and 80 MHz, at ss_cold and
ss_85c_1v62, on a fixed list of levels. The runs take ``--schematic`` because the extracted blocks
rename their devices.

.. include:: corners/blockers.rst

In the 4 MHz channel a wanted-sequence tone at 10 MHz takes the pfet loads of the input gm_cell out
of saturation first. Every device stays in saturation up to 100 mV per channel at ss_cold (18 mV
left) and up to 150 mV at ss_85c_1v62 (8 mV left). The polyphase rejects the image sequence, so an
image-sequence tone at 10 MHz keeps every device in saturation up to 400 mV at both corners. In the
wide channel a wanted-sequence tone at 25 MHz reaches the output with 11 to 12 dB of gain, and the
pfet loads of gm_2 leave saturation between 50 and 100 mV at both corners (18 mV left at 50 mV,
ss_cold). A wanted-sequence tone at 80 MHz takes the input cell's loads out of saturation between
200 and 300 mV at ss_cold (35 mV left at 200 mV) and between 300 and 400 mV at ss_85c_1v62. An
image-sequence tone at either frequency keeps every device in saturation up to 400 mV.

Long mismatch run
-----------------
``make montecarlo`` runs irr with 200 mismatch samples at tt, ss_cold and ff_hot. The configuration
is the make variable ``MC_CONFIG``, which defaults to the section's configuration
(``signoff/cutwater_image.toml``, the three extracted blocks). signoff draws sample N with
seed N, so a rerun repeats the draw, and the table names the worst sample with its seed. The figure
of every sample is read from ``spec/values.csv`` of the run. A sample whose run left no figure
there is recorded as such, counted under every threshold, and makes the target fail.

.. include:: corners/montecarlo.rst

No sample of the 600 falls under 28 dB. The worst is 28.42 dB at ss_cold (seed 58), and the
standard deviation is 0.04 to 0.08 dB, well inside the 0.2 dB that the budget gives to mismatch.
signoff gives sample N the seed N at every corner and so draws the same mismatch at each, which is
why one seed can be the worst at two corners. No sample failed.

The same target runs irr_wide, the wide channel's rejection from 40 to 60 MHz, with 200 samples at
each corner, on the wide chain's schematic beside the three extracted blocks.

.. include:: corners/montecarlo_wide.rst

No sample of the 600 falls under 28 dB either. The worst is 28.67 dB at ff_hot (seed 3), against
an ideal worst of 29.2 dB, and the standard deviation is 0.22 to 0.26 dB. The wide network's
units are smaller than the 4 MHz network's (3 kOhm and 0.76 to 0.80 pF), so mismatch spreads it
more, and each input switch adds its own mismatch in series with a phase.
