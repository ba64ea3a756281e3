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
gm_in, gm_fb and cmfb_1. A channel of eight m2 tracks runs above the band, and the integrating
capacitors fill the upper part of the cell.

- Every tail and the two cmfb sinks sit on one row at the bottom, with their gate bars on a
  common nbias line in m2 and their guard rings on the vss rail in m1.
- Every pfet (the transconductor loads, the replicas and the power-down switches) sits on one
  row at the top, with its guard ring on the vdd rail in m1.
- Each net that leaves a block rises in m3 to its own track in the channel. The tracks are, from
  the bottom: pg2_load, pg1_load, en, vcm_ref, mid_n, mid_p, outn, outp.
- The damping pair (two res_high_po_0p69 units of 24.55 um) stands in the input cell's slot
  under its load, with the units joined at the bottom (damp) and each top on one output.
- C1 (21.84 um units) and C2 (27.6 um units) form two rows of four above the channel. Every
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
  With the first drawing the extracted centre fell from 4.03 to 3.80 MHz at tt; it now reads
  4.04 MHz (the model bench's fit of the extracted biquad).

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

Results
-------

Extracted figures use ``parasitics = "c"``. The figures of ``signoff run signoff/biquad.toml``
come from the CI run of commit 5844fa1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - size (width x height)
     - 170.7 x 151.3 um (25,825 um2)
     - ``signoff run signoff/biquad.toml`` (biquad_loop.area_um2)
   * - DRC
     - clean in the kit's KLayout deck and in Magic's full rules
     - the same run
   * - LVS
     - match
     - the same run
   * - extracted wiring
     - 1,199 fF
     - the same run (biquad_loop.wiring_fF)
   * - signal vias with a single cut
     - 0 of 302
     - ``make layout``
   * - cm_stability_1, worst of 10 samples at tt, ss_cold, ff_hot
     - 66.91, 67.16, 66.75 deg (at least 45)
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
made with the first drawing's capacitors (22.9 and 28.55 um units). With the re-centred units the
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
