Core layout
===========

The cell ``core`` holds the two-stage polyphase network and the summer. It is drawn by
``layout/core.tcl`` from the kit's Magic generators and built into ``build/core.gds`` by
``make layout``. ``make picture`` renders the picture below from that GDS.

.. image:: core_layout.png

Floor plan
----------

The capacitor array fills the upper part of the cell. The resistor rows, their tracks and the
summer sit below it, and the two summer loads stand at the lower right. The fourth release swapped
the stages for noise: the 5.625 MHz zero is now first, on 12 kOhm with 2.36 pF, and the 2.575 MHz
zero second, on 36 kOhm with 1.72 pF.

- C1 is a 4 by 4 Latin square of 17 um units (0.59 pF, four a phase). Every phase has one unit in
  each row and each column, and its four units are symmetric about the centre of the array. Every
  two phases sit side by side twice along the rows and twice along the columns.
- The eight C2 units (20.55 um, 0.86 pF, two a phase) form two rows under C1. Each row mirrors
  every differential pair about the centre line, and the second row is the first turned over, so
  each phase's two units are symmetric about the centre of the C2 rows.
- Narrow dummy MIMs close all four sides of the array. Their plates are shorted and tied to vss.
- Every top plate (c0) faces the input side and every bottom plate the middle or output node,
  in all four phases. Each top plate is contacted by a strip a tenth of the unit wide, so little
  m4 lies over the bottom plate.
- Stage 1 (8 units, two a phase) and stage 2 (24 units, six a phase) are rows of
  res_high_po_1p41 at l = 24.47 um interleaved ABCD DCBA, with a shorted dummy at each end and the
  kit's guard ring around each row. The unit length was re-centred on the rc extraction.
- The summer pairs are split into 18 um halves placed ABBA between their two tails (8 fingers of
  5 um each, 80 uA a pair). The two 5 kOhm loads are side by side between dummies.
- Every via in the signal path has two cuts or more. ``make layout`` counts the signal vias of
  the polyphase and the summer and prints the single cuts among them: 0 of 226.

Phase symmetry
--------------

Each phase node reaches its devices through lines under and over every capacitor row, spines
at the sides of the array, horizontal tracks above and below the resistor rows, the stubs of
the resistor units and the gate wires of the summer. Every phase has the same set of wires, of
the same lengths and with the same crossings.

No phase wire runs beside another phase. A vss shield stands between every two wires of a group
and outside the outer ones, at the same distance on both sides:

- m2 shields 0.3 um wide at the half slots of the tracks, 0.25 um from each track;
- m3 and m4 shields between and beside the spines;
- m2 shields midway between the m2 lines of every capacitor row and outside the outer ones;
- m1 shields 0.2 um wide between the stubs of every two resistor units, down into the gaps
  between their heads, and between the summer's gate wires;
- in the C2 row, which cannot turn, m5 shields between the m5 lines at the 3.2 um pitch of m5,
  and m3 shields between the bottom plates of the mirrored C2 units.

The m5 lines over the four C1 rows carry the inputs and are not shielded, because m5 has no
room for them. Their order turns by one place from row to row, so every input lies beside each
of its two neighbours in the sequence three times.

The extracted coupling between the phase nodes of each stage is below, in fF, as drawn in the
fourth release (the core's extraction of ``signoff sim signoff/cutwater_image.toml model --corner
ff_hot --samples 0``, summed per pair of nets). A, B, C and D are I+, Q+, I- and Q-. The total is
every capacitance at the node, spread over the four phases. The first drawing of the third
release, without shields, coupled neighbouring inputs by 72 to 82 fF and neighbouring middle nodes
by 48 to 68 fF.

.. list-table::
   :header-rows: 1

   * - Node
     - A-B
     - B-C
     - C-D
     - D-A
     - A-C
     - B-D
     - Total per phase
   * - input
     - 24.71
     - 24.82
     - 24.81
     - 24.50
     - 7.82
     - 7.92
     - 181.5 to 181.8
   * - stage 1 inner node
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 9.6 to 10.0
   * - middle node
     - 21.48
     - 21.83
     - 21.47
     - 20.50
     - 20.93
     - 20.92
     - 353.2 to 356.6
   * - stage 2 inner node 1
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 17.3 to 17.8
   * - stage 2 inner node 2
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 17.7 to 18.0
   * - stage 2 inner node 3
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 19.8 to 20.2
   * - stage 2 inner node 4
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 25.7 to 26.2
   * - stage 2 inner node 5
     - 0.67
     - 0.67
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 22.3 to 22.7
   * - output
     - 11.02
     - 11.41
     - 10.96
     - 9.90
     - 11.52
     - 11.27
     - 183.3 to 184.8

The inputs couple by 24.5 to 24.8 fF in every neighbouring pair and the outputs by 9.9 to 11.5
fF. The middle and output nodes' D-A pairs are about 1 fF lower than the others, where the ring
of four closes across the array. On the small inner nodes of the resistor strings, neighbours in
the sequence couple by 0.66 fF against 0.28 fF for D-A. That comes from the heads of neighbouring
resistor units in the ABCD DCBA rows, whose li and poly leave no room for a shield. These inner
nodes carry 10 to 26 fF to ground each, the body of each resistor string. That body makes every
resistor an RC line whose through admittance is not real, so a stage cannot null the image
exactly: the extracted core's nulls stop near 51 dB, where the schematic's pass 65 dB (the model
carries the body as cb1 and cb2, Verilog-A model notes). Rejection from 3 to 5 MHz is set at the
band's edges, far from the nulls, and does not move.

Metal fill
----------

The core must be kept free of a chip's metal fill. Over the capacitor array m3 covers about 86%
of the area, and there is no poly, li or m1, so a density fill would place its shapes in the
gaps between the phase lines and the shields. Each shape would add capacitance to the phases
near it and not to the others. The top level must draw a fill-blocking marker over the whole
cell, or a keep-out of its outline, for every layer from poly to m5.

The marker is not drawn inside the cell. Painted there (Magic's fillblock, written as the kit's
fill-obstruction layers), it also took Magic's extraction of the cell from 2,809 to 608 fF in
total, because the extractor then dropped most of the capacitance to substrate, and the
extracted netlist no longer described the core.

Results
-------

Figures of the drawn core. Extracted figures use ``parasitics = "c"``. None of these runs has
mismatch samples, apart from the configuration's own run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Run
   * - size (width x height)
     - 173.3 x 218.7 um (37,900 um2)
     - about 200 x 150 um planned
     - ``signoff run signoff/core.toml`` (core.area_um2)
   * - image rejection at tt, ss_cold, ff_hot, no mismatch
     - 28.58, 28.62, 28.54 dB
     - 28.58, 28.62, 28.54 dB
     - ``signoff sim signoff/cutwater_image.toml irr gain --corner tt,ss_cold,ff_hot --samples 0`` with and without ``--schematic``
   * - image rejection at the hot res-high crossing (ff_rc_high), no mismatch
     - 28.72 dB
     - 28.69 dB
     - ``signoff sim corners/crossings.toml irr --corner ff_rc_high --samples 0`` with and without ``--schematic``
   * - gain at 4 MHz, tt, ss_cold, ff_hot
     - 20.70, 19.92, 20.49 dB
     - 21.85, 21.06, 21.63 dB
     - the same runs as the rejection
   * - core supply current (both tails and the replica) at tt, ss_cold, ff_hot
     - 0.159, 0.113, 0.218 mA
     - not run
     - ``signoff sim signoff/core.toml core_current --corner tt,ss_cold,ff_hot --samples 0``

The worst image rejection of the configuration's 20 samples at three corners is in the results
tables of the README and the datasheet, and the 200-sample record in the corner records.

The core is about as large as the third release's (37,349 um2) and 26% larger than planned. The
array with its dummies and the spines at its sides take the upper part, and the resistor rows,
tracks and summer below it the rest.

The extracted core gives 1.15 dB less gain at tt than the schematic, from the capacitance that the
shields, spines and array add to the middle and output nodes, against 0.83 dB in the third
release, whose middle nodes carried less. At the CI corners and at ff_rc_high the rejection is
within 0.04 dB of the schematic.

The planted layout fault (``tests/faults/polyphase_load_length.patch``) types the polyphase unit
at the summer load's length in the layout script alone. ``signoff run signoff/core.toml`` reports
it twice: LVS sees the string lengths, and the extracted irr row falls at ff_hot.

An earlier fault was tried and not kept: the four Q+ units of C1 turned over, with the bottom
plate on the input. LVS sees it, because a MIM's top plate comes first, and reports that inn_i
lacks a top plate and has a bottom plate instead. ``signoff extract signoff/core.toml core``
then writes no netlist, so the extracted irr row cannot be run on it. Magic's flat extraction
of that copy moves about 80 fF to vss from the Q+ middle node to inn_i.
