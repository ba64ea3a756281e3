Core layout
===========

The cell ``core`` holds the two-stage polyphase network and the summer. It is drawn by
``layout/core.tcl`` from the kit's Magic generators and built into ``build/core.gds`` by
``make layout``. ``make picture`` renders the picture below from that GDS.

.. image:: core_layout.png

Floor plan
----------

The capacitor array fills the upper part of the cell. The resistor rows, their tracks and the
summer sit below it, and the two summer loads stand at the lower right.

- C1 is a 4 by 4 Latin square of 25.22 um units. Every phase has one unit in each row and each
  column, and its four units are symmetric about the centre of the array. Every two phases sit
  side by side twice along the rows and twice along the columns.
- The four C2 units (24.14 um) form a row under C1 with each differential pair mirrored about
  the centre line.
- Narrow dummy MIMs close all four sides of the array. Their plates are shorted and tied to vss.
- Every top plate (c0) faces the input side and every bottom plate the middle or output node,
  in all four phases. Each top plate is contacted by a strip a tenth of the unit wide, so little
  m4 lies over the bottom plate.
- Stage 1 (8 units) and stage 2 (16 units) are rows of res_high_po_1p41 interleaved ABCD DCBA,
  with a shorted dummy at each end and the kit's guard ring around each row.
- The summer pairs are split into halves placed ABBA between their two tails (8 fingers of
  5 um each). The loads are side by side between dummies.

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

The extracted coupling between the phase nodes of each stage is below, in fF, in the first
drawing without shields and as drawn now (``signoff extract signoff/core.toml core``, build/extracted/core.spice). A, B, C
and D are I+, Q+, I- and Q-. The total is every capacitance at the node, spread over the four
phases.

.. list-table::
   :header-rows: 1

   * - Node
     - Layout
     - A-B
     - B-C
     - C-D
     - D-A
     - A-C
     - B-D
     - Total per phase
   * - input
     - first drawing
     - 82.2
     - 80.6
     - 82.4
     - 71.9
     - 58.1
     - 58.3
     - 530.0 to 530.4
   * -
     - as drawn
     - 27.3
     - 27.4
     - 27.3
     - 27.1
     - 9.8
     - 9.8
     - 212.1 to 212.5
   * - stage 1 inner node
     - first drawing
     - 2.23
     - 2.23
     - 2.17
     - 0.38
     - 0.43
     - 0.38
     - 5.9 to 6.9
   * -
     - as drawn
     - 0.66
     - 0.66
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 9.5 to 9.9
   * - middle node
     - first drawing
     - 66.9
     - 68.0
     - 67.0
     - 47.7
     - 44.4
     - 44.4
     - 600.4 to 600.7
   * -
     - as drawn
     - 31.0
     - 31.0
     - 31.0
     - 30.6
     - 30.6
     - 30.6
     - 467.1 to 467.6
   * - stage 2 first inner node
     - first drawing
     - 2.86
     - 2.86
     - 2.81
     - 0.38
     - 0.43
     - 0.38
     - 8.2 to 9.3
   * -
     - as drawn
     - 0.66
     - 0.66
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 13.1 to 13.6
   * - stage 2 second inner node
     - first drawing
     - 2.93
     - 2.93
     - 2.88
     - 0.38
     - 0.43
     - 0.38
     - 8.5 to 9.5
   * -
     - as drawn
     - 0.66
     - 0.66
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 13.5 to 13.8
   * - stage 2 third inner node
     - first drawing
     - 3.19
     - 3.18
     - 3.13
     - 0.38
     - 0.43
     - 0.38
     - 9.4 to 10.7
   * -
     - as drawn
     - 0.66
     - 0.66
     - 0.64
     - 0.28
     - 0.31
     - 0.28
     - 15.6 to 16.0
   * - output
     - first drawing
     - 17.9
     - 17.0
     - 17.4
     - 7.1
     - 8.5
     - 8.0
     - 136.0 to 137.0
   * -
     - as drawn
     - 6.94
     - 6.86
     - 6.91
     - 6.61
     - 6.77
     - 6.63
     - 130.5 to 130.8

The middle nodes now couple by 30.6 to 31.0 fF in every pair and the outputs by 6.6 to 6.9 fF.
The totals of the input, middle and output nodes also fell when the top-plate contacts became
strips, because the m4 over each bottom plate had counted as capacitance across the capacitor.
On the small inner nodes, neighbours in the sequence still couple by 0.66 fF against 0.28 fF for
D-A. That comes from the heads of neighbouring resistor units in the ABCD DCBA rows, whose li
and poly leave no room for a shield, and it leaves one phase of each inner node 0.3 to 0.4 fF
lower in total. The shields add about 100 fF to every middle node and 25 fF to every output, in
all four phases alike.

Results
-------

Figures of the drawn core. Extracted figures use ``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Run
   * - size (width x height)
     - 179.1 x 208.5 um (37,349 um2)
     - about 200 x 150 um planned
     - ``signoff run signoff/core.toml``
   * - image rejection, worst of 20 samples at three corners
     - 28.47 dB (ff_hot)
     -
     - ``signoff run signoff/core.toml``
   * - image rejection at tt, ss_cold, ff_hot, no mismatch
     - 28.61, 28.62, 28.61 dB
     - 28.61, 28.62, 28.61 dB
     - ``signoff sim signoff/cutwater_image.toml irr --corner C --samples 0`` with and without ``--schematic``
   * - image rejection at the hot res-high crossing (ff_rc_high), no mismatch
     - 28.22 dB
     - 28.59 dB
     - ``signoff sim corners/crossings.toml irr --corner ff_rc_high --samples 0`` with and without ``--schematic``
   * - gain at 4 MHz, tt
     - 16.70 dB
     - 17.53 dB
     - ``signoff sim signoff/cutwater_image.toml gain --corner tt --samples 0`` with and without ``--schematic``
   * - core supply current (both tails) at tt, ss_cold, ff_hot
     - 78.63, 55.96, 107.74 uA
     - 78.63, 55.96, 107.74 uA
     - ``signoff sim signoff/core.toml core_current --corner C`` with and without ``--schematic``

The core is 25% larger than planned. The array with its dummies spans 131 by 141 um, and the
spines at its sides and the resistor rows, tracks and summer below it make up the rest. The
shields fit in the existing pitches, so the size did not change.

The shields cost 0.19 dB of extracted gain, from the extra capacitance to vss on the middle and
output nodes, and the strip contacts gave 0.05 dB back. At the CI corners the rejection is within
0.01 dB of the schematic. At the hot res-high crossing the 0.9% that still stands across each
capacitor costs 0.4 dB.

The supply current of schematic and extraction agrees at all three corners, because the summer
schematic draws each tail as the eight 5 um units that are drawn.

The planted fault (``tests/faults/stage2_load_length.patch``) draws the stage-2 row with the
load unit's length. ``signoff run signoff/core.toml`` reports it twice: LVS sees the merged
string lengths, and the extracted irr row falls to 18.18 dB at ss_cold.

A second fault was tried and not kept: the four Q+ units of C1 turned over, with the bottom
plate on the input. LVS sees it, because a MIM's top plate comes first, and reports that inn_i
lacks a top plate and has a bottom plate instead. ``signoff extract signoff/core.toml core``
then writes no netlist, so the extracted irr row cannot be run on it. Magic's flat extraction
of that copy moves about 80 fF to vss from the Q+ middle node to inn_i.
