Biquad layout
=============

The cell ``biquad_loop`` holds the three transconductors, the two common-mode feedback cells,
the damping pair and the four integrating capacitor pairs of the biquad. It is drawn by
``layout/biquad.tcl`` from the kit's Magic generators and built into ``build/biquad_loop.gds``
by ``make layout``, next to the core. ``make picture`` renders the picture below from that GDS.

.. image:: biquad_layout.png

Floor plan
----------

The active devices stand in one band along the bottom of the cell, in the order cmfb_2, gm_2,
gm_in, gm_fb and cmfb_1. A channel of nine m2 tracks runs above the band, and the integrating
capacitors fill the upper part of the cell.

- Every tail and the two cmfb sinks sit on one row at the bottom, with their gate bars on a
  common nbias line in m2 and their guard rings on the vss rail in m1.
- Every pfet (the transconductor loads, the replicas and the power-down switches) sits on one
  row at the top, with its guard ring on the vdd rail in m1.
- The vss rail is 2.4 um of m1 down to the cell's bottom edge. The vdd rail is 2.8 um of m1 and
  runs on under the two lowest tracks. They measure about 9 and 7 Ohm end to end.
- Each net that leaves a block rises in m3 to its own track in the channel. The tracks are, from
  the bottom: pg2_load, pg1_load, en, vcm_ref, a vss shield, mid_n, mid_p, outn, outp. The shield
  is tied to the vss straps at both edges of the cell.
- In each cmfb the vcm_ref riser and the out_n riser run side by side up to the channel. A vss
  line in m3 between them rises to the capacitors' sheet.
- The damping pair (two res_high_po_0p69 units of 24.55 um) stands in the input cell's slot
  under its load, with the units joined at the bottom (damp) and each top on one output.
- C1 (21.21 um units) and C2 (27.6 um units) form two rows of four above the channel. Every
  top plate drops to its track in m4, and the C2 drops pass between the C1 units.

The band is as tall as cmfb_2's degeneration units (60 um) and cmfb_1's right column (sink,
level shift, the two 8 by 20 um compensation MIMs and their resistor). The loop cells need
about 57 um and the input cell about 37 um, so much of the band above them holds only risers.
A denser plan would have to fold those resistors or put the compensation MIMs side by side.

Matching
--------

- Each transconductor places its pair as halves p_a n_a R n_b p_b, with the degeneration
  resistor on the cell's axis between the halves. Drains use the outer strip of each half and
  sources the inner one, so the two sides are mirror images.
- The split tails and the split loads are each one generated device with twice the fingers of
  a side. Their drain strips alternate between the p and the n side. With an odd finger count
  per side (7 in the loop cells, 21 in the input cell) the mirror about the axis maps every p
  finger onto an n finger.
- gm_fb and gm_2 are drawn by the same procedure in the same orientation, and each stands
  between the input cell and a cmfb.
- In each cmfb the sense and reference devices form a cross-coupled quad. sense_p and ref_n sit
  on top with their gates up, ref_p and sense_n below with their gates down, so both sense
  devices share a centroid with both references. The four degeneration units stand in two
  pairs beside the quad, and their tops are level with the gap between its rows. The two tails
  are interleaved like the transconductors' tails.
- Each capacitor row is placed p_a n_a n_b p_b, so the p and n units of a node sit side by side
  and share a centroid. Every bottom plate lies on one m3 sheet on vss, and every top plate
  (c0) is on its signal node.
- The pair halves, the quad devices and the level shifts have no ring of their own. The rings
  of the resistors and tails beside them tie the substrate.

Every gate of a pair half or quad device has a second contact of two cuts, because the kit's
contact at L = 0.5 um holds one. Every via on a signal net has at least two cuts. ``make
layout`` counts them and stops unless the count of single cuts is zero.

Ports
-----

Every port of the schematic is labelled on metal in the top cell. The split loop pins stay
separate, and the parent (``biquad``) joins them.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - inp, inn
     - m3
     - tops of the input cell's gate risers, at the bottom of the channel
   * - outp, outn, pg1_load, pg2_load, en, vcm_ref
     - m2
     - left ends of their channel tracks
   * - pg1_drive, pg2_drive
     - m3
     - each cmfb's pgate riser, under the vdd row
   * - sum1_drive, sum2_drive
     - m3
     - each cmfb's sum riser, under the vdd row
   * - sum1_load, sum2_load
     - m2
     - the gate contact of each cmfb's level shift
   * - nbias
     - m2
     - left end of the nbias line
   * - vdd, vss
     - m1
     - left ends of the vdd and vss rails

Schematic changes for LVS
-------------------------

Two changes keep the schematic in step with the drawing, and a third re-centres the biquad on
its extraction.

- Each transconductor side (xpair_p, xpair_n) has nf=2, because it is drawn as two separate
  halves. The model then sees the halves' finger width.
- Each cmfb's compensation MIM is split into xcomp_a and xcomp_b (w = 8 um, l = 4*load um),
  because the kit's generator draws no side over 30 um.
- The integrating MIMs give up the wiring that the drawn block adds, about 0.19 pF a side on the
  output node and 0.21 pF on the middle node (units of 21.84 and 27.6 um for 22.9 and 28.55 um).
  With the first drawing the extracted centre fell from 4.03 to 3.80 MHz at tt; it then read
  4.04 MHz (the model bench's fit of the extracted biquad).
- Node 1 also gives up the junctions of the two output switches on the pins (about 0.11 pF a
  side), which it sees through its own switch. Its units are 21.21 um, as described under Output
  switches below.

We ran ``signoff sim signoff/cutwater_image.toml stability noise gain --corner tt --samples 0``
before and after the first two changes, on the schematic biquad.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
   * - gain at 4 MHz
     - 20.702 dB
     - 20.703 dB
   * - input noise
     - 38.361 nV/rtHz
     - 38.360 nV/rtHz
   * - pm_int1
     - 70.83 deg
     - 70.79 deg
   * - pm_rep2
     - 83.29 deg
     - 83.63 deg

The replica loop of node 2 moved most, because the two 8 by 4 um units carry 2.3% more
capacitance than one 8 by 8 um unit, from their longer perimeter. The other figures in the
table moved by less than 0.1%.

Output switches
---------------

In this release the biquad reaches outp and outn through its own pfet series switch
(``cells/output_switch.spice``, width 20 um in 2 fingers, gate on vss in the narrow mode). The
wide channel's switch (width 160 um in 16 fingers, gate on vdd) sits on the same pins and is off.
The 1 pF pin load stays on node 1 at 4 MHz, because the switch reads a few hundred Ohm, but node 1
now also carries the junctions and overlaps of both switches. With the fifth release's capacitors
the centre fell by 1.7% at every corner and Q rose from 0.693 to 0.702 at tt. A 0.1 pF step of
the pin load puts node 1 at 3.23 pF a side, so the switches add about 0.11 pF. C1 gives this up,
with units of 21.21 um for 21.84 um (1.80 pF a side for 1.91). Node 2 is unchanged.

The centre, Q and peak gain below are those of the extracted biquad alone, driven at its inputs
and read at the pins, with 1 pF on each pin.

.. list-table::
   :header-rows: 1

   * - Case
     - Centre at tt, ss_cold, ff_hot
     - Q at tt
     - Peak gain at tt
   * - fifth release, load on node 1
     - 4.040, 3.354, 5.000 MHz
     - 0.693
     - 8.21 dB
   * - switches, 21.84 um units
     - 3.973, 3.299, 4.916 MHz
     - 0.702
     - 8.18 dB
   * - switches, 21.21 um units
     - 4.040, 3.357, 4.996 MHz
     - 0.691
     - 8.19 dB

We compared the section with the fifth release on three extracted blocks at each corner, with
``signoff sim`` and no mismatch. The section with switches is a scratch copy of
``cells/cutwater_image.spice`` with both switches between the biquad and the pins, and the
project's benches run on it. Its stability deck carries the same switches. The figures are given
at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fifth release
     - With switches, re-centred
   * - gain at 4 MHz (dB)
     - 20.665, 19.909, 20.446
     - 20.652, 19.895, 20.437
   * - gain flatness (dB)
     - 0.992, 1.564, 0.723
     - 0.990, 1.556, 0.718
   * - image rejection, worst from 3 to 5 MHz (dB)
     - 28.583, 28.624, 28.542
     - 28.583, 28.624, 28.542
   * - IM3 (dBc)
     - -52.96, -48.21, -54.65
     - -52.93, -48.07, -54.63
   * - input noise (nV/rtHz)
     - 38.364, 33.794, 42.025
     - 38.366, 33.796, 42.026
   * - wake (us)
     - 0.569, 0.606, 0.548
     - 0.572, 0.612, 0.550
   * - pm_int1 (deg)
     - 68.03, 68.64, 67.65
     - 69.49, 70.22, 69.21
   * - pm_int2 (deg)
     - 84.96, 85.30, 84.76
     - 85.30, 85.59, 85.15
   * - pm_rep1 (deg)
     - 72.88, 74.06, 70.93
     - 73.33, 74.58, 71.38
   * - pm_rep2 (deg)
     - 79.21, 80.39, 77.19
     - 79.09, 80.29, 77.02
   * - pm_bias (deg)
     - 97.27, 96.71, 97.67
     - 97.27, 96.72, 97.67

The 0.013 dB of gain lost at the peak comes from the switch's resistance in series with the pin
load, which adds a little damping. The same resistance gives the output node's common-mode loop
about 1.5 degrees, with the fifth release's capacitors as well as with the new ones.

Supply rails and vcm_ref
------------------------

The rails were 0.40 um of m1 with no strap, about 53 Ohm end to end. We widened both in m1,
where the cell has room beside them. An rc extraction (a copy of ``signoff/biquad.toml`` with
``parasitics = "rc"``) shows the effect at ff_hot, the corner with the highest current. The drop is
the largest difference between the port and any piece of the rail net inside the biquad, in the
section with switches at its operating point (0.873 mA from vdd).

.. list-table::
   :header-rows: 1

   * - Figure at ff_hot
     - 0.40 um rails, rc
     - Widened rails, rc
     - Widened rails, c
   * - worst vdd drop inside the biquad
     - 20.0 mV
     - 6.1 mV
     - n/a
   * - worst vss rise inside the biquad
     - 8.1 mV
     - 2.9 mV
     - n/a
   * - pm_int1, pm_int2 (deg)
     - not run
     - 67.15, 85.43
     - 67.85, 85.17
   * - pm_rep1, pm_rep2 (deg)
     - not run
     - 67.28, 76.79
     - 70.13, 77.00
   * - section gain at 4 MHz, flatness (dB)
     - not run
     - 20.450, 0.686
     - 20.437, 0.718

The loop margins come from the project's stability bench on the biquad's own configuration (1 pF
directly on the outputs), and the gain from the section with switches. The replica loop of node 1
loses about 3 degrees to the wire resistance and keeps 22 degrees of margin.

vcm_ref ran beside mid_n in the channel and beside the out_n risers in both cmfbs. A vss track
now lies between vcm_ref and mid_n, and a vss line in m3 between the risers. The couplings of
vcm_ref from ``signoff extract signoff/biquad.toml biquad_loop``:

.. list-table::
   :header-rows: 1

   * - To
     - Before
     - After
   * - mid_n, mid_p
     - 8.74, 0.28 fF
     - 0.71, 0.24 fF
   * - outn, outp
     - 6.40, 0.51 fF
     - 0.83, 0.49 fF

vcm_ref now carries 27.8 fF to vss for 10.6 fF before. Its coupling to en (7.2 fF) is
unchanged.

Results
-------

Extracted figures use ``parasitics = "c"``. The figures of ``signoff run signoff/biquad.toml``
come from a run on the drawing with the widened rails and the shields.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - size (width x height)
     - 170.7 x 153.6 um (26,221 um2)
     - ``signoff run signoff/biquad.toml`` (biquad_loop.area_um2)
   * - DRC
     - clean in the kit's KLayout deck and in Magic's full rules
     - the same run
   * - LVS
     - match
     - the same run
   * - extracted wiring
     - 1,231 fF
     - the same run (biquad_loop.wiring_fF)
   * - signal vias with a single cut
     - 0 of 302
     - ``make layout``
   * - cm_stability_1, worst of 10 samples at tt, ss_cold, ff_hot
     - 67.13, 67.34, 67.02 deg (at least 45)
     - ``signoff run signoff/biquad.toml``, extracted

The loops of the stability bench without mismatch, extracted and schematic, from ``signoff sim
signoff/biquad.toml stability --corner tt,ss_cold,ff_hot --samples 0`` with and without
``--schematic``, in degrees:

.. list-table::
   :header-rows: 1

   * - Loop
     - Extracted tt, ss_cold, ff_hot
     - Schematic tt, ss_cold, ff_hot
   * - int1 (output node)
     - 69.20, 69.83, 68.79
     - 70.80, 71.44, 70.50
   * - int2 (middle node)
     - 85.52, 85.84, 85.35
     - 86.32, 86.49, 86.33
   * - rep1
     - 73.91, 75.17, 71.91
     - 76.25, 78.06, 73.92
   * - rep2
     - 79.69, 80.87, 77.68
     - 83.63, 84.79, 81.54

The extracted loops lose 1 to 4 degrees, and the replica loops lose the most. These runs were
made with the first drawing's capacitors (22.9 and 28.55 um units) and rails. With the re-centred units the
section on three extracted blocks reads pm_int1 68.03, 68.64 and 67.65 degrees at tt, ss_cold and
ff_hot (``signoff sim signoff/cutwater_image.toml stability --corner tt,ss_cold,ff_hot
--samples 0``), and the Corners notes compare the section's noise, IM3 and loops with the fourth
release.

Layout fault
------------

``tests/faults/cmfb_degeneration_length.patch`` types the cmfb's degeneration length as the
compensation resistor's (20/load um for 60/load um) in the layout script alone. LVS reports the
resistor lengths, and the fault is listed with ``fails = "lvs"``. The extracted cm_stability_1
row cannot catch it. With a third of the degeneration, pm_int1 still reads 57.35, 58.63 and 56.21
degrees at tt, ss_cold and ff_hot without mismatch (``signoff sim signoff/biquad.toml stability``
on the patched copy).

We looked for a slip that LVS cannot see and the row can. LVS compares every resistor's length,
so a resistor drawn at another length is always seen. Splitting a resistor into series units
passes LVS, but only raises its resistance, and more degeneration or more compensation
resistance gives the output node's loop more margin. Fingers of another width pass LVS too, and
moved pm_int1 by less than 5 degrees in schematic trials. In the same trials 2 pF more on
sum1_drive took pm_int1 to 42.6 degrees at tt, while 2 pF on pg1_load left 56.7 degrees. No
plausible slip of the drawing adds that much.

Metal fill
----------

The block uses m1 to m4, and m5 is free. The extracted figures were taken without fill, so a
chip's metal fill must keep out of the block's boundary on every layer. Fill beside the channel
tracks and the m4 drops would add capacitance on the output and middle nodes, and fill over the
array would couple to the top plates.
