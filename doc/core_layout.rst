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
  column, and its four units are symmetric about the centre of the array.
- The four C2 units (24.14 um) form a row under C1 with each differential pair mirrored about
  the centre line.
- Narrow dummy MIMs close all four sides of the array. Their plates are shorted and tied to vss.
- Every top plate (c0) faces the input side and every bottom plate the middle or output node,
  in all four phases.
- Stage 1 (8 units) and stage 2 (16 units) are rows of res_high_po_1p41 interleaved ABCD DCBA,
  with a shorted dummy at each end and the kit's guard ring around each row.
- The summer pairs are split into halves placed ABBA between their two tails (8 fingers of
  5 um each). The loads are side by side between dummies.

Phase symmetry
--------------

Each phase node reaches its devices through a group of four equal wires: lines under and over
every capacitor row, spines at the sides of the array and horizontal tracks above and below
the resistor rows. Every line, spine and track of a group has the same length and crosses the
same stubs. Each group lies between vss guard wires at its own pitch, and the order of the
lines under and over the array turns by one place from row to row. The extracted totals per
phase agree within 0.8%.

The tracks and spines still place A next to B, B next to C and C next to D, but never D next to
A, so the middle nodes couple by 67 to 68 fF to their neighbours in that order and by 48 fF
from D to A. All extracted parasitics together move the rejection by less than 0.02 dB from the
schematic, so this was left.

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
     - 28.50 dB (ff_hot)
     -
     - ``signoff run signoff/core.toml``
   * - image rejection at tt, ss_cold, ff_hot, no mismatch
     - 28.60, 28.61, 28.59 dB
     - 28.61, 28.62, 28.61 dB
     - ``signoff sim signoff/cutwater_image.toml irr --corner C --samples 0`` with and without ``--schematic``
   * - gain at 4 MHz, tt
     - 16.84 dB
     - 17.53 dB
     - ``signoff sim signoff/cutwater_image.toml gain --corner tt --samples 0`` with and without ``--schematic``
   * - core supply current (both tails) at tt, ss_cold, ff_hot
     - 78.63, 55.96, 107.74 uA
     - 78.63, 56.92, 106.50 uA
     - ``signoff sim signoff/core.toml core_current --corner C`` with and without ``--schematic``

The core is 25% larger than planned. The array with its dummies spans 131 by 141 um, and the
spines at its sides and the resistor rows, tracks and summer below it make up the rest.

The supply current is the same at tt. At the other corners the kit's models treat the
schematic's single ``w=40 nf=8`` tail and the eight drawn 5 um fingers differently by 1 to 2%.
A schematic with eight separate fingers gives exactly the extracted figures.

The planted fault (``tests/faults/stage2_load_length.patch``) draws the stage-2 row with the
load unit's length. ``signoff run signoff/core.toml`` reports it twice: LVS sees the merged
string lengths, and the extracted irr row falls to 17.55 dB at ss_cold.
