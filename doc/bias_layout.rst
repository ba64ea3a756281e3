Bias layout
===========

The cell ``bias_core`` holds the constant-gm reference with its cascode and pfet mirror, the
res_high_po source resistor Rb, the start-up circuit, the enable buffer, the replica that sets
vcm_ref and the power-down switches. It is drawn by ``layout/bias.tcl`` from the kit's Magic
generators and built into ``build/bias_core.gds`` by ``make layout``. ``make picture`` renders
the picture below from that GDS.

.. image:: bias_layout.png

Floor plan
----------

The nfets sit in one p-tap ring at the lower left, the two resistor rows to its right, and the
pfets in one n-well with its n-tap ring across the top of the cell.

- The reference array fills the middle of the nfet ring, with the cascode and the replica's lvt
  device to its right and a row of small nfets above it (the enable inverters, the start-up device,
  the power-down switches and the cascode-bias diode).
- Rb is four series units of res_high_po_1p41 in one row between two shorted dummies, with the
  source at the top of the first unit. The row hangs from its top heads, which sit on the source
  track, so it grows downward if its length changes.
- The replica's four load units stand in a second row between dummies. Every unit is the
  summer's load unit as ``layout/core.tcl`` draws it: the same generator, 1.41 um by 20.5 um, the
  same contacts and the same orientation.
- The pfet mirror is one row of twelve fingers along the top. The small pfets (enable inverters,
  loop switch and the long start-up pull-up) stand in a row below it.
- The enable inverters stand above one another, nfet under pfet, so each of enable, enable_b,
  en and enb runs straight up in m3 from the nfet to the pfet. nbias, loop_drive and vcn also run
  straight up in m3 from the nfet ring to their tracks over the mirror. Three m2 tracks between
  the two rings carry kick, enb and vcm_ref sideways.

Matching
--------

- The unit reference and the four K devices form the upper row of the array, K1 K2 REF K3 K4,
  with a dummy at each end. The K devices have their centroid on the reference. The lower row
  holds the four replica sinks and the start-up sense unit in the same pattern, with the sense
  unit in the middle. All fourteen units are 5 um by 1 um, face the same way and share one gate
  band between the rows.
- The cascode stands beside the array in the same ring.
- The mirror row is D A A B B C C B B A A D, where A is the side on nbias, B the side on
  loop_drive, C the cascode feed and D a dummy with its gate on vdd. A, B and C have their
  centroids at the centre of the row. Sources share the strips between the pairs.
- Each resistor row has a shorted dummy at both ends and the kit's guard ring around it.

The schematic names the devices as they are drawn, so LVS matches them and both netlists use
the same model bins. The mirror sides and the cascode feed are 10 um fingers, and Rb is four
units of 10.45 um. Every unit carries its own end resistance, so the four units together are
41.8 um long, 3.6 um shorter than the single 45.4 um device that they replace. That keeps Rb
within 0.2% of its old value at tt, ss_cold and ff_hot.

Vias and ports
--------------

Every via of a signal or supply connection has two cuts or more. ``make layout`` counts these
vias and fails on any with a single cut: 0 of 106. Single cuts appear only where a dummy is tied
to its row's vss track.

The ports are labelled in the top cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Label on
   * - enable, en, enb, nbias, loop_drive
     - m3, on the vertical runs between the nfet ring and the well
   * - loop_load
     - m3, on the run from the loop switch to the mirror gates
   * - vcm_ref
     - m2, on its track between the two rings
   * - inject
     - m2, on the drain of the start-up device
   * - vdd
     - m1, on the n-tap ring
   * - vss
     - m1, on the p-tap ring

inject, loop_drive and loop_load stay separate ports, which the parent joins. A bench opens the
constant-gm loop between loop_drive and loop_load.

Metal fill
----------

The block was extracted and simulated without fill. Every wire of the block is on m1 to m3, and
the loop nodes (nbias, loop_load, vcn and kick) are high-impedance, so fill on those layers adds
capacitance that slows the start-up. Fill on m1 to m3 must stay out of the block's outline.
Diffusion and poly fill must stay out as well, because they would break the symmetry of the
array, the mirror row and the resistor rows. If the chip needs fill over the block, m4 and m5 are
the layers to use, because the block draws nothing there, and the startup row must then be rerun
on the filled layout.

Faults
------

The planted layout fault (``tests/faults/rb_unit_length.patch``) types each Rb unit at 45.4 um,
the length of the whole resistor before it was split, in the layout script alone. LVS compares
the merged length of the series string and reports 181.6 um against 41.8 um. We found no slip of
Rb's length that LVS misses, so the fault is planted twice, as the core's is: once for LVS and
once for the extracted startup row, which it fails at every corner.

The planted circuit fault (``tests/faults/startup_left_on.patch``) gates the start-up device by
en instead of kick, in the schematic and the layout script alike. LVS matches on the patched
copy, and the startup bench prints 1000 because the start-up device keeps carrying current.

Results
-------

Extracted figures use ``parasitics = "c"``. The startup row runs with the core, the biquad and
the rest of the section as schematics around the extracted bias. The figures of
``signoff run signoff/bias.toml`` come from the CI run of commit 5844fa1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - size (width x height)
     - 54.3 x 47.1 um (2,561 um2)
     - ``signoff run signoff/bias.toml`` (bias_core.area_um2)
   * - DRC (kit's KLayout deck and Magic's full rules), LVS
     - clean, match
     - ``signoff run signoff/bias.toml``
   * - start-up time, worst of 10 samples, tt, ss_cold, ff_hot, extracted
     - 0.5705, 0.6725, 0.4895 us
     - ``signoff run signoff/bias.toml``
   * - start-up time, no mismatch, tt, ss_cold, ff_hot, extracted
     - 0.5495, 0.6415, 0.4745 us
     - ``signoff sim signoff/bias.toml startup --corner tt,ss_cold,ff_hot --samples 0``
   * - start-up time, no mismatch, tt, ss_cold, ff_hot, schematic
     - 0.4985, 0.5525, 0.4385 us
     - the same with ``--schematic``
   * - Rb fault, startup row
     - 1.08 to 1.67 us, all 30 samples above 1 us
     - ``signoff run signoff/bias.toml`` (faults)

The extracted bias starts 8 to 16% later than its schematic at the same corner. Its wiring adds
45 fF to loop_load, 27 fF to nbias and 15 fF each to vcn and loop_drive
(``signoff extract signoff/bias.toml bias_core``).

The section's own configuration simulates all three blocks extracted. At tt without mismatch it
reads (``signoff sim signoff/cutwater_image.toml startup idd stability --corner tt --samples 0``,
three extracted blocks, against the same run with the biquad and bias as schematics before they
were drawn):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Three extracted blocks
     - Schematic biquad and bias
   * - start-up time (startup)
     - 0.5375 us
     - 0.4995 us
   * - supply current (idd)
     - 0.650 mA
     - 0.651 mA
   * - phase margin of the constant-gm loop (stability)
     - 97.3 deg at 4.86 MHz
     - 97.8 deg at 4.94 MHz
