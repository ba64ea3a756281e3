Design failures
===============

Each failure met while building the section, with its cause and the fix. Figures come from
schematic block runs at the corner named, made while designing and not kept in the repository,
except the bench and model notes, which come from ``signoff sim`` runs of their benches at the
corner named.

Bias leaked through a logic pfet in power-down
----------------------------------------------
The first enable buffer used pfet_01v8 at L = 0.15 um. At ff_hot a minimum-length pfet leaks
about 57 nA per um of width, so one inverter took the bias cell to 97 nA with enable low. The
logic pfets now have L = 0.35 um and the cell leaks 0.19 nA at ff_hot.

Beta multiplier moved with the supply
-------------------------------------
The plain constant-gm loop moved 5.6% between 1.62 and 1.98 V. Only 56 mV sits across Rb, so
DIBL in the K devices is a large error term. An nfet cascode on the K devices brought the shift
to 0.56%. A pfet cascode does not fit at 1.62 V with the mirror's VSG.

Replica of the summer drop sat high
-----------------------------------
The first replica drew its current from two W = 5 um units at a drain near 1.4 V and sat 32 mV
above the summer's output common mode at tt. Both DIBL and the model bin of the narrow units
were to blame. The replica now copies the summer branch (an lvt device at half the pair's
current over a single W = 10 um sink), which brings it within 1 to 10 mV.

Unit sinks and wide tails carry different current densities
-----------------------------------------------------------
A tail of N units drawn as one device of W = 5N um sits in another model bin than the W = 5 um
reference and carries 3 to 11% more current per width at the same gate voltage. The replica
now copies the summer's single wide tail, so the two track. The other tails take the offset
into their budgets. Drawing every tail as repeated units of the reference width is left to the
layout of each block.

Start-up bench read trapezoidal ringing as an unsettled current
---------------------------------------------------------------
The supply and start-up ammeters of the startup bench rang at half the time step (a 4 ns period
at 2 ns steps) by up to 8%, so the settling search found no settled current. The bench
integrates with gear. Nothing in the circuit rang.

Two-point .ac sweep returned one point
--------------------------------------
``ac lin 2 3.8e6 4.2e6`` returns a single frequency in ngspice 45, so the level setting of the
im3 bench indexed a scalar. The bench runs one single-point sweep per tone.

A pfet diode could not close the common-mode loop
-------------------------------------------------
The first cmfb summed its sense pairs into a diode-connected pfet that set pgate directly. At the
load current density the pfet_01v8 needs 1.0 to 1.2 V of VSG, which puts pgate at 0.40 V at
ss_cold and 0.70 V at tt, below what the drains of sense pairs gated at 1.3 to 1.5 V can reach.
The replica pfet is now diode-connected through an lvt follower, and a MIM on its drain damps
that local loop.

mult on a kit MOSFET does not multiply its current
--------------------------------------------------
The kit's MOSFET subcircuits use ``mult`` only in the mismatch term. A W = 3.2 um pfet with
``mult=5`` carried one fifth of the current of a 16 um device. Widths are now set with W and
``nf``, and no cell uses ``mult``.

Finger width moved the node common mode
---------------------------------------
A 16 um single-finger pfet load carries 18% less current per um than the 3.2 um replica finger,
and a 25 um single-finger tail 6% more than the 5 um unit. Together they put node 2 of the
biquad 66 mV off its reference. Every load and tail now uses ``nf`` so its fingers match the
device it mirrors.

Half-unit cmfb tails mirrored badly
-----------------------------------
Tails of 2.5 um against the 5 um reference carried an error of their own. Each cmfb pair now
has a whole unit, and the two halves of a sense pair share it through their degeneration
resistors.

Biquad tuned to the phase zero instead of the peak
--------------------------------------------------
The first tuning put the zero of the band-pass phase at 4 MHz. The second integrator is lossy
(about 4.8 degrees of lead), which moves the magnitude peak 5.6% above the phase zero (4.22
against 4.00 MHz). The capacitors are now set for the magnitude peak at 4.0 MHz, and the shape
matches an ideal band-pass of Q = 0.7.

Split tails carry most of the biquad noise
------------------------------------------
Each split tail's noise reaches the output almost in full, and the tails give about 70% of the
biquad's noise power (84 nV/rtHz at the biquad input at tt). Tails of four units lowered this to
74 nV/rtHz but left the feedback cell's tail at 2.6 times its peak signal current at ff_hot,
under the 3 times that linearity needs. The cells keep five units. The section still meets the
noise row because the 12 dB ahead of the biquad divides its share.

Output common mode overshot at wake
-----------------------------------
About 20 ns after the bias came up, the output common mode passed its settled level by 21.2%,
22.8% and 20.2% of its step at tt, ss_cold and ff_hot (peaks of 1.655, 1.494 and 1.808 V against
1.400, 1.296 and 1.505 V), from ``signoff sim signoff/cutwater_image.toml wake --corner C
--samples 0`` on the schematic. Probes of the same deck showed the cause. In power-down the cmfb
switch holds pgate at VDD, which also cuts off the replica pfet, so the sum node drifted down to
between 0.06 and 0.27 V. When nbias returned, the sink pulled pgate down while the level-shift
follower, gated from that low node, was still off. pgate fell to between 0.11 and 0.47 V, and the
loads of the output node drove it up until the replica had recharged sum. A second pfet now
holds sum at VDD in power-down, so the follower controls pgate from the first nanosecond. The
overshoot is under 0.02% at the three corners, the wake time fell by 1 ns, and the phase
margins moved by less than 0.05 degrees. The row ``wake_cm_overshoot`` holds it under 20%.

Core capacitors too close for the MIM rules
-------------------------------------------
The first array had 1.0 um between the bottom plates. The kit's KLayout deck wants 1.2 um
between bottom plates (capm.2b) and Magic wants 1.34 um from a capm to any m3 of another net
(capm.11). Rows are now 1.3 um apart and columns 2.5 um, which also leaves room for the
bottom-plate contacts below (``signoff run signoff/core.toml --only drc,lvs``).

No via2 under a capm
--------------------
The bottom plates were first reached by a via2 from the m2 line under the middle of each unit,
which Magic refuses under a capm (capm.8). Each bottom plate now has a short m3 tongue on its
right edge, outside the capm, and the via2 sits there.

Small fixes for DRC in the core
-------------------------------
The m3 pad in the middle of an m2 to m4 stack was under the 0.24 um2 minimum area (m3.6) and is
now 0.5 um square. A full via1 pad on the tail gate strip came within 0.135 um of the finger
strips (met1.2), so that via has only its cut. A via4 pad 0.23 um from the edge of a dummy
C2's top plate left a sliver of MIM contact under the minimum width, and the dummy via pads now
end 0.7 um inside the plate. Short m3 bridges between the dummy capacitors made narrow notches
(met3.3c) and now run the full height of the dummies.

Tail sources reached vss only through the substrate
---------------------------------------------------
The second tail had its sources tied to its own guard ring only, and signoff's LVS refuses a
device whose net is joined only through the substrate. An m1 strap now joins the two tail
rings, and the vss port sits on it. The ideal wire capacitors of the core schematic were also
refused by LVS and are gone, since extraction now supplies those loads.

Outer phase of each bus saw more ground
---------------------------------------
In the first clean layout every group of four phase wires (spines, tracks and the lines under
and over the capacitor rows) had its two outer wires next to open field, so phases I+ and Q-
carried 10 to 20 fF more capacitance to vss than Q+ and I- (for example 106 against 86 fF on the
middle nodes, ``signoff extract signoff/core.toml core``). Every group now lies between vss guard
wires at the same pitch, spines and stubs have equal lengths, and the order of the lines under
the array turns by one place per row. The totals per phase now agree within 0.8% (600.4 to
600.7 fF on the middle nodes). The tracks and spines still join A to B, B to C and C to D but not
D to A, which is left as it is because the extracted rejection stays within 0.02 dB of the
schematic at every corner.

Extraction costs 0.7 dB of gain
-------------------------------
With the extracted core in the section, gain at 4 MHz falls from 17.53 dB on the schematic to
16.84 dB at tt (``signoff sim signoff/cutwater_image.toml gain --corner tt --samples 0``, with
and without ``--schematic``). No single parasitic dominates: coupling between the middle nodes,
the bottom plates to substrate, the output nodes' coupling and load and the input couplings
each take 0.05 to 0.16 dB. About 0.08 dB comes from Magic counting m4 over m3 inside every MIM
(84 aF/um2, about 4.5% of each unit), which the capm shields in silicon. The gain row keeps
more than 10 dB of margin, so the layout was not changed for it.

LVS compares resistor lengths
-----------------------------
The layout fault was meant to be a resistor length that only the extracted simulation sees.
signoff's LVS merges each series string and compares its length, so a stage-2 row drawn at
the load length fails LVS as well as the irr row (17.55 dB at ss_cold,
``signoff run signoff/core.toml``). The fault is listed twice, once for each check.

Drawn tail fingers and the nf=8 schematic differ at the corners
---------------------------------------------------------------
The drawn tails are eight separate 5 um fingers, which LVS merges and matches with the
schematic's ``w=40 nf=8``. Both carry 78.63 uA (core supply current) at tt, but at ss_cold the
drawn tails carry 1.7% less (55.96 against 56.92 uA) and at ff_hot 1.2% more (107.74 against
106.50 uA), from ``signoff sim signoff/core.toml core_current --corner C`` with and without
``--schematic``. A schematic with eight separate fingers gives the extracted figures exactly, so
the kit's corner models treat one nf=8 device and eight single fingers differently. The summer
schematic now draws each tail as eight instances of the 5 um unit, and the replica sink as two,
and the core supply current of schematic and extraction agree to five figures at the three
corners.

C2 output line left open by the new pitch
-----------------------------------------
Moving the C2 lines to the 3.2 um m5 pitch put the outn_q line 9.6 um above the row centre,
beyond the output spines, which ended 8.0 um above it. LVS found the C2 bottom plate of outn_q
on a net of its own (``signoff run signoff/core.toml --only drc,lvs``). The output spines and
their shields now end 10.4 um above the row centre.

Gate shield drawn on a gate wire
--------------------------------
The first list of summer gate shields started half a pitch late, so one shield lay on the gate
wire of the first I+ half and tied outp_i to vss. LVS reported it as an output net merged into
vss. The shields are now placed 1.5 um before every gate wire and 1.5 um after the last one.

Turned-over MIM units are seen by LVS
-------------------------------------
A planted fault was tried with the four Q+ units of C1 turned over, so that the bottom plate
sits on the input in that phase only. signoff's LVS keeps the top plate first and reports that
inn_i lacks a top plate and carries a bottom plate, and ``signoff extract signoff/core.toml
core`` writes no netlist for a layout that does not match, so the extracted irr row cannot run
on it. The first drawing of the copy also broke capm.2b_a (1.2 um from a MIM bottom plate to
other m3). Magic's flat extraction of the copy moved about 80 fF to vss from the Q+ middle node
to inn_i. The fault was dropped, because LVS already catches the slip.

Shields cost 0.19 dB of extracted gain
--------------------------------------
The vss shields between the phase wires add about 100 fF to every middle node and 25 fF to
every output. The extracted gain at 4 MHz falls from 16.84 to 16.65 dB at tt against 17.53 dB
on the schematic (``signoff sim signoff/cutwater_image.toml gain --corner tt --samples 0``, with
and without ``--schematic``), so extraction now costs 0.88 dB. The gain row keeps more than
10 dB of margin and the rejection moved by 0.02 dB or less, so the shields stay.

Top-plate metal over the capacitors moved the extracted zeros
-------------------------------------------------------------
The kit's generator covers the whole top plate of a MIM with via3 and m4 by default, and the
extraction counts that m4 over the m3 bottom plate again (0.084 fF/um2), so about 57 fF stood in
parallel with every C1 unit and 13 fF with every C2 unit, 4.4% of each. Both zeros moved down
by that much. At the CI corners the rejection did not change (28.61 dB at tt), but at the
passives crossing with ff transistors and res and cap high (RC at 1.33 times nominal) it fell
from 28.59 dB on the schematic to 26.52 dB extracted, from ``signoff sim corners/crossings.toml
irr --corner ff_rc_high --samples 0`` with and without ``--schematic``. Removing only those
eight capacitors from the extracted deck gave 28.60 dB back. Each top plate is now contacted by
a strip a tenth of the unit wide (``ccov 10``). The parallel capacitance fell to 45 fF per C1
phase and 10 fF per C2 (0.9%), and the same run reads 28.22 dB at ff_rc_high and 28.61 dB at tt.
The extracted gain at tt rose from 16.65 to 16.70 dB.

The first model run loaded no model
-----------------------------------
The model bench writes its own ``.spiceinit`` in each run folder. With ``pre_osdi`` there, ngspice
45 reported "no such command" and then "Unknown model type cutwater_image", because ``pre_osdi``
is a command of a deck's ``.control`` block, not of the start-up file. The start-up file now uses
``osdi``, and the bench fails on any "no such command" in a log. The same first run also missed
``vdd`` and ``.temp`` in the model's deck, because only the transistor decks took the corner's
header. Both decks now include it.

A test cleared the model folder
-------------------------------
``tests/corners.test`` builds each fake run in a fresh folder under tcltest's temporary directory,
which is the current directory unless ``-tmpdir`` is given. Run alone from the project's root, the
model record's case named its folder ``model`` and deleted ``model/cutwater_image.va``, twice,
before the cause was seen. The case's folder is now ``model_record``, and the procedure that clears
folders refuses to work in the project's root, so a run without ``-tmpdir`` fails instead.
``tests/all.tcl`` always passes ``-tmpdir build/tests``.

Replica-follower loop of the output node under 45 degrees
----------------------------------------------------------
The stability bench now opens each cmfb's replica-follower loop at its follower gate
(sum_load), where the replica path and the output node's common-mode path through the follower
are both open. The node-1 cmfb reads 43.06, 43.24 and 42.45 degrees at tt, ss_cold and ff_hot
with nominal devices and 41.91 degrees on the worst of 10 samples (ff_hot sample 5), against
45 (``signoff sim signoff/cutwater_image.toml stability --corner tt,ss_cold,ff_hot --samples 10``,
extracted core with schematic biquad and bias). At the crossings it falls to 40.09 degrees
(ss_rc_low, ``signoff sim corners/crossings.toml stability --samples 0``). The node-2 cmfb keeps
at least 62.8 degrees. The loop gain at the node-1 follower gate dips to about -150 degrees near
10 MHz, between the common-mode crossover (24 MHz) and its own (54 MHz at tt).

The compensation MIM does not mend it alone. At tt with nominal devices, MIM widths of 4, 6, 8
(as built), 12 and 16 um gave 41.3, 43.1, 43.1, 41.2 and 39.0 degrees, and the wider ones took
the output node's common-mode margin from 64.9 down to 51.0 degrees. The row replica_stability_1
stays in the pending list until the loop of the node-1 cmfb is changed beyond the size of its
MIM.

A break between the replica drain and the rest of the sum node reads 52.0 to 53.1 degrees at the
three corners once a full turn is taken off its phase (a copy with the reference drains on
sum_load, same command with ``--samples 0``), but that figure is no margin. Such a break leaves
the common-mode loop closed around an open replica, and that loop is unstable on its own. At tt
its loop gain starts at -27 dB, rises to +11.5 dB near 30 MHz and crosses the negative real axis
at -4.8, so it encircles -1 although the closed circuit is stable. The reference drains
therefore stay on sum_drive, and the phase margin procedure gives no margin for a loop gain that
starts below 0 dB.

A res_high_po resistor in series with the compensation MIM now puts a zero near 110 MHz, about
twice the replica loop's crossover. With the resized biquad (node-1 cmfb at load 5) the loop
reads 76.2, 78.0 and 73.9 degrees at tt, ss_cold and ff_hot and at least 70.4 degrees at the
crossings, and the output node's common-mode loop keeps 70.5 degrees or more (``signoff sim
signoff/cutwater_image.toml stability --corner tt,ss_cold,ff_hot --samples 0`` and the same bench
of ``corners/crossings.toml``, extracted core with schematic biquad and bias).

The model's IM3 read 2 dB better than the transistors
-----------------------------------------------------
k3 was fitted to the magnitude of the biquad's worse product alone. With the same k3 in every
transconductor, the loop cells, which see twice the input cell's swing, made most of the model's
product, and it came out about 65 degrees from the transistors' in the biquad's block runs. The
summer's products, which the model gets right in magnitude and phase, then added short of in
phase, and the section read -53.0 against -51.2 dBc at tt (2.6 dB apart at ff_hot). Node 1 now
carries a cubic conductance g3_out, fitted with k3 from both products as complex amplitudes, and
the model bench reads -51.03 against -51.25 dBc at tt.

The worst-point agreement could not see a polyphase fault
---------------------------------------------------------
The fit takes both image zeros from the core run that the irr deck sees, so the model's worst
rejection followed the transistors' to 0.15 dB even with one phase's stage-2 resistor 25% long
(30.23 against 30.38 dB), while the curves parted by 3.13 dB near 5 MHz. The model bench now
holds the whole curve (model_curve_agreement).

A null in the band read as a 17.6 dB disagreement
-------------------------------------------------
The first curve comparison took the difference at every point as it was. At ss_cold the upper
null falls at 4.53 MHz, where the model's rejection reached 74.2 dB and the extracted layout's
56.6 dB, and at ff_hot the lower null gave 15.5 dB. Both curves are now clipped at 50 dB before
the difference is taken, which leaves 0.73 dB at ss_cold.

The results tables marked no failed row
---------------------------------------
The generator read only the figures of a run, so a failed row was printed like a met one, and
the run was named by whatever the command line said. It now reads each row's status from the
run's report.json and the commit that make signoff leaves in the run folder, and stops when
either is missing or the status and the figures disagree.

Noise referred to the quadrature gain read sqrt(2) low
------------------------------------------------------
The noise bench divided the .noise output density by the gain with both channels driven in
quadrature. The mixer's noise reaches the I and Q inputs uncorrelated and adds in power at the
output, while the quadrature signal adds in amplitude, so the figure was the input noise of one
channel over sqrt(2). It read one channel's 8 kOhm source (11.5 nV/rtHz) as 8.15 nV/rtHz. The
bench now takes the gain of each channel alone from its own .ac run, with the other source's ac
at zero, and divides the output density by ``sqrt(|H_I|^2 + |H_Q|^2)``. On this reference the
section reads 54.1, 47.8 and 59.4 nV/rtHz at tt, ss_cold and ff_hot on the extracted core, and
50.2, 44.3 and 55.1 on the schematic (``signoff sim signoff/cutwater_image.toml noise --corner
tt,ss_cold,ff_hot --samples 0``, with and without ``--schematic``). The test ``post-noise-source`` holds a noiseless network behind
the mixer source to 11.516 nV/rtHz.

Noise closed by current, not by impedance
-----------------------------------------
On the per-channel reference the third release missed the noise row by 9 to 14 nV/rtHz. The
polyphase impedance could not help, because the 4 kOhm mixer source takes the gain down with the
noise. Three changes closed it:

- The polyphase stages were swapped, so the 5.625 MHz zero sits on 12 kOhm with 2.36 pF and the
  2.575 MHz zero on 36 kOhm with 1.72 pF. Rejection is unchanged and about 3 nV/rtHz is gained.
- The summer runs 80 uA a pair on 5 kOhm loads with 18 um pair halves, the same load drop at twice
  the current, and the replica follows on four 5 kOhm units.
- The biquad's loop cells, capacitors and damping are scaled by 1.4, and the input cell runs at
  scale 4.2 with less degeneration, so its tails carry less current for the same Gm. Their noise
  reaches the output in full.

The section now reads 38.4, 33.9 and 42.0 nV/rtHz at tt, ss_cold and ff_hot, and 42.4 at worst
over the five crossings (ff_rc_high), at 0.651 mA at tt (``signoff sim
signoff/cutwater_image.toml noise idd --corner tt,ss_cold,ff_hot --samples 0`` and the noise bench
of ``corners/crossings.toml``, extracted core with schematic biquad and bias). The worst
crossing stays 0.4 nV/rtHz above the 42 that we aimed for to leave room for the drawn biquad.

The redrawn core's null floor parted the model's curve by 2.5 dB
-----------------------------------------------------------------
After the redraw the fourth release's CI failed model_curve_agreement at ff_hot with 2.50 dB
against 1.5 (the curves clipped at 50 dB). There the stage-2 null falls at 3.32 MHz, inside the
band. The extracted core's null stops at 51 dB, while the schematic core's passes 65 dB and the
model's has no floor, so near the null the two curves parted by up to 2.5 dB (49.9 against 47.4
dB at 3.26 MHz). Removing the extraction's capacitors class by class in the core run showed the
cause: those to ground alone leave the floor (51.9 dB), those between nets alone do not (63.3
dB). The capacitance that matters lies on the resistor strings' inner nodes, 8 to 23 fF on each,
which makes each resistor an RC line whose through admittance is no longer real, so the stage
cannot cancel the image exactly. The model now draws each resistor as two halves with a body
capacitance at the middle (cb1, cb2), each set from the depth of its null in the core run, 10 and
94 fF at ff_hot. The curve agreement reads 0.064, 0.007 and 0.014 dB at ff_hot, tt and ss_cold,
and the gain agreement 0.045 dB or less (``signoff sim signoff/cutwater_image.toml model --corner
ff_hot,tt,ss_cold --samples 0``, extracted core with schematic biquad and bias). A first cut
that fitted the stages again with the bodies moved 0.19 pF from the output node into the second
body and put the model's gain 0.56 dB above the transistors' at ff_hot, so the stages keep their
body-free values.

The drawn biquad's wiring lowered its centre by 6%
--------------------------------------------------
The first extraction of the drawn biquad put about 0.19 pF on each side of the output node and
0.21 pF on each side of the middle node, beside integrating MIMs of 2.1 and 3.3 pF. The centre
fell from 4.03 to 3.80 MHz at tt, and the flatness at ss_cold from 1.58 to 1.73 dB, where the
centre was already low (``signoff sim signoff/cutwater_image.toml gain model --corner
tt,ss_cold,ff_hot --samples 0`` with the drawn biquad). Each node's MIMs now give up that wiring
(units of 21.84 and 27.6 um for 22.9 and 28.55 um), and the extracted centre reads 4.04 MHz at
tt, with the flatness at 0.99, 1.56 and 0.72 dB at tt, ss_cold and ff_hot. The schematic biquad
alone now centres about 6% high, which is expected: the drawn block is the reference.

A fill marker inside a block emptied its extraction
---------------------------------------------------
Magic's fillblock layer, painted over the whole core so that a chip's fill would keep out,
took the extracted core from 2,809 to 608 fF of capacitance in total, because the extractor
then dropped most of the capacitance to substrate. Image rejection moved by only 0.005 dB at tt,
so the rows would not have shown it. The cells carry no fill marker. Each layout note says how
the chip's fill must treat the block instead.

No layout slip of a resistor length escapes LVS
-----------------------------------------------
The planted layout faults were meant to be slips that LVS cannot see, caught by an extracted row.
signoff's LVS compares the merged length of every resistor and series string within 1%, so a
resistor drawn at another length is always reported. In the biquad no other slip moves the
output node's loop far enough: with a third of the cmfb's degeneration, pm_int1 still reads 56
to 59 degrees extracted, so the biquad's layout fault is caught by LVS alone. In the bias, Rb's
units typed at the whole resistor's length are caught by LVS and by the extracted startup row
(1.08 to 1.67 us), and the fault is planted for both, as the core's is.

The kit's isolation junction leaked through the mixer source
------------------------------------------------------------
The first input switches carried their p-well to deep n-well junction as the kit's diodes
(diode_pw2nd_05v5, then the pw2dn parasitic). In ngspice both read 5.4 uA of reverse current at
0.72 V, which lifted the pins by up to 100 mV through the mixer's 4 kOhm, and pw2nd_05v5 is the
n+ diffusion diode with about 3.5 times the p-well junction's area capacitance. Each junction is
now an estimated capacitance to vdd, the pw2dn junction at 0.72 V reverse on the estimated
p-well (44 fF at 64 um), and the cell says so (schematic block runs at tt).

Tail lines sat below nbias on short mirror fingers
--------------------------------------------------
The first tail lines took their current from pfet fingers of 5/2 and 2.5/1 um, to spare load on
the constant-gm loop's mirror gate, and sat 20 to 40 mV below nbias. Every tail of the 4 MHz
channel was signed off on nbias, so each line now uses the bias mirror's own w=10 l=4 finger,
eight a line into two reference units, and sits within 0.2 mV. A third diode unit slowed the
bias start-up through the added gate load, so each line keeps two (schematic block runs at tt,
ss_cold and ff_hot).

The 4 MHz centre fell 1.7% behind the output switch
---------------------------------------------------
With the pins behind the pfet switch, node 1 of the 4 MHz biquad still sees the 1 pF load at
4 MHz, and also the junctions and overlaps of both output switches, about 0.11 pF a side. The
centre fell 1.7% at every corner and Q rose from 0.693 to 0.702. The C1 units went from 21.84 to
21.21 um, which brings the centre back to 4.040 MHz and Q to 0.691 (extracted biquad, scratch
section with both switches, tt).

Shielding the channel track left vcm_ref coupled to outn
--------------------------------------------------------
A vss track between vcm_ref and mid_n in the biquad's channel brought that coupling from 8.74 to
0.71 fF, but vcm_ref kept 6.4 fF to outn, because most of it came from cmfb_1's vcm_ref riser
running about 80 um beside the outn riser. A vss line between the two risers in each cmfb brings
it to 0.83 fF against 0.49 fF to outp (``signoff extract signoff/biquad.toml biquad_loop``).

The wide biquad's output node came out larger than planned
----------------------------------------------------------
Node 1 of the wide biquad was planned at 1.05 pF. The on output switch adds its channel and
junctions on both sides (about 0.26 pF at 160 um) and the cells about 0.2 pF, so the node is
1.4 to 1.5 pF and Gd rises with it. Node 1 has no MIM of its own, and the output switch went
from 160 to 100 um (86 Ohm at ss_cold, 35 fF on each pin when off). The peak gain reaches +7.4
dB, not the +8 dB of the plan, because the 0p69 degeneration resistor's ends (about 0.6 kOhm)
hold the input cell's gm*Rdeg/2 near 1.4. The chain still has 3.8 dB over the 6 dB of gain_wide
at its worst corner (schematic section runs at tt, ss_cold and ff_hot).

A 0.15 um input pair damped the wide biquad
-------------------------------------------
The wide biquad's input pair at L = 0.15 um had 254 uS of output conductance a device, damping
that does not track the resistor. At L = 0.2 um it is 116 uS, which the damping resistor then
takes into account (schematic block runs at tt).

The wide output node's loops had no margin on the narrow settings
-----------------------------------------------------------------
Node 1's cmfb at the 4 MHz design's settings read 15 degrees on the common-mode loop and 12 on
the replica loop: its loads carry about 40 times the replica current and put 0.95 pF of gate on
pg1, and the follower's pole sat near 180 MHz, close to both crossovers. A stronger follower and
a larger compensation capacitor brought both loops only to 41 to 44 degrees. Running every load
and replica of the wide biquad at L = 0.25 um with the drawn W/L cuts the gate on pg1 to 0.26 pF
and moves the follower's pole far above the crossovers; the loops now read at least 59.6
degrees on 10 mismatch samples at each corner. The short loads add about 55 uS a side on node 1,
which pulled Q to 0.645, so the damping resistor went from 6.4 to 8 um and the node-2 units from
13.2 to 14 um (Q 0.70 and f0 55.6 MHz at tt) (``signoff sim signoff/cutwater_image.toml
stability_wide --corner tt,ss_cold,ff_hot --samples 10``, schematic wide channel).

The wide channel's noise sat on its limit at ff_hot
---------------------------------------------------
Three attempts, each on the section with its wide chain as a schematic at ff_hot
(``signoff sim signoff/cutwater_image.toml noise_wide idd_wide --corner tt,ff_hot --samples 0``):

- With the wide summer at 320 uA on 2.5 kOhm loads, the first integrated section read 50.28
  nV/rtHz against 50. The shares were the wide polyphase 38.4, the wide summer 25.3, the source
  12.6 and the biquad's cells 16 together (``noise_shares_wide`` of ``corners/crossings.toml``).
- The wide biquad's shorter loads changed it to 50.03.
- A 480 uA summer (three load units a side) read 48.96, but put the wide channel at 1.410 mA at
  tt, over its own limit of 1.4.

The summer now runs 400 uA on 2 kOhm a side, five strings of two of the replica's 5 kOhm unit,
so the drop stays 0.4 V. The wide channel reads 49.21 nV/rtHz at ff_hot and 1.332 mA at tt.

``make crossings`` then read 50.88 nV/rtHz at ss_85c_1v62, the slow hot crossing at low supply,
and 50.46 at ff_rc_high.
There the wide polyphase gives 37.8 and the source 12.6, which leaves 30 nV/rtHz for the
summer, the biquad and the switches together, and they take 27.6, 16 and 4.0. A fourth attempt
ran the summer at 480 uA (six strings a side) with the biquad's input cell at scale 7.5 to pay
for it: 50.16 nV/rtHz at ss_85c_1v62 and 48.79 at ff_hot, for 1.385 mA at tt (``signoff sim
corners/crossings.toml noise_wide idd_wide --corner tt,ss_85c_1v62,ff_hot --samples 0``). It
still misses the crossing, so the 400 uA summer stays, and the crossing stands in the pending
list. Closing it needs a lever on the wide network itself, whose share alone is 38 of the 50.

The startup bench lost its enable trigger
-----------------------------------------
Once the loop benches ran the whole section through the fixture, the enable pin sat inside the
fixture behind its 1 kOhm, and the startup deck's ``v(enable)`` named no node, so ngspice stopped
with "no such vector trigger". The deck now reads ``v(xbench.enable)``, the same node as before.

The block configurations lost the core's schematic
--------------------------------------------------
Once every deck took its cells from ``benches/blocks.spice``, the configurations of the drawn
biquad and bias dropped their own list of schematic cells. Those lists had also brought in the
polyphase and summer that the core's schematic instantiates, and the bench list had not, so
every stability run of ``signoff/biquad.toml`` and every startup run of ``signoff/bias.toml``
stopped with "unknown subckt" in the first CI run of this release. The section's configuration
did not show it, because there the core is extracted. The bench list now includes both cells.
