Verilog-A model
===============

``model/cutwater_image.va`` is a behavioural model of the whole section with the section's ports
(inp_i, inn_i, inp_q, inn_q, outp, outn, enable, vdd, vss). It holds the same blocks as the
transistor netlist, written as their equations, and it uses ``ddt`` and nothing else of the
analog operators, because OpenVAF builds continuous-time models only. ``make model`` compiles it
with OpenVAF into ``build/cutwater_image.osdi``, which ngspice loads with ``osdi`` in its
``.spiceinit``. A deck places it as an N element with a ``.model`` card of kind
``cutwater_image``. The card is never typed in. The model bench writes it at each corner from
block runs of the transistors.

Equations
---------

Phases are numbered I+, Q+, I-, Q-. For the wanted sequence each phase lags the one before it by
90 degrees.

- Polyphase: each stage connects output k to input k through R and to input k+1 through C, with
  r1, c1 for the first stage and r2, c2 for the second. c_pin, c_mid and c_poly load each input
  pin, each first-stage output and each second-stage output to vss. The last of them holds the
  summer's gate capacitance and the MIM bottom plates. For a pure sequence with rotation
  ρ (-j wanted, +j image) a stage gives U/V = (G + ρ jωC) / (G + jωC + Y_load), so the image
  vanishes at ωRC = 1 whatever the stage drives.
- Summer: the pairs turn v_I and v_Q into gm_i f_s(v_I) + gm_q f_s(v_Q) and steer it, with the
  tail current i_summer, between the two loads r_load. Each pair compresses as
  f_s(v) = v - k3_summer v³. c_sum holds each summer output to vss and includes the biquad's
  input capacitance.
- Biquad: a two-integrator loop, node 1 being the output. c_out (per side, without the external
  load) integrates gm_in f(v_sum) - gm_loop f(v_2) - g_damp v_1, and c_int integrates
  gm_loop f(v_1) - g_int v_2. Every transconductor compresses as f(v) = v - k3 v³.
- Output common mode: each node pair is held at vdd - out_drop by a conductance on its mean
  value, which leaves the differential signal free.
- Enable: a logistic step at vdd/2 scales every transconductance and the summer's tail. With
  enable low the model's outputs stay at their common mode and carry no signal, while the
  transistors' outputs fall to about 0.2 V (the wake curve of the datasheet). The model does not
  reproduce the bias start-up or the wake transient.

The model has no noise sources.

Fitting
-------

The ``model`` bench (``scripts/model.tcl`` with the fitting in ``scripts/fit.tcl``) is a command
bench of ``signoff/cutwater_image.toml``. signoff runs it at each corner with the corner's models
and the cells as the configuration simulates them, so the core is the extracted layout and the
biquad, gm_cell, cmfb and bias are schematics. It runs two block decks and fits every parameter.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Rule
   * - r1, c1, c_pin
     - core with bias, each pin driven by an ideal source, image sequence from 1 to 10 MHz
       (``benches/model_core.sp``)
     - The image output's lower null sets ω1 = 1/(r1 c1). There the first stage's outputs are at
       ground, so the mean pin admittance is 1/r1 + jω1 (c1 + c_pin).
   * - r2, c2, c_mid
     - same run
     - At the upper null the first stage is peeled off the pin admittance. What is left is the
       second stage's input, 1/r2 + jω2 (c2 + c_mid).
   * - c_poly
     - same deck, wanted sequence
     - Both stages are peeled off the pin admittance at every point from 3 to 5 MHz, and the
       imaginary part of what is left is averaged.
   * - gm_i, gm_q
     - same deck, one channel at a time at 10 kHz
     - The core's gain from each channel alone, over r_load.
   * - r_load, c_sum, i_summer
     - same deck, 1 A differential into the summer outputs at 4 MHz, and the operating point
     - The output admittance is (1 + jω r_load c_sum)/(2 r_load). i_summer sets the measured
       output common mode.
   * - k3_summer
     - same deck, two tones at 3.8 and 4.2 MHz in the wanted sequence, each near 50 mV at the
       summer output
     - Both pairs see the same sequence, so their products add as the tones do and the IM3 is
       (3/4) k3_summer a b, where a and b are the tones at each pair's input (the measured output
       through the fitted polyphase and the measured core gain).
   * - c_out, g_damp, gm_loop, gm_in, c_int, g_int
     - biquad with bias, driven differentially at the summer's measured common mode from 1 to
       12 MHz, with 1 pF and then 2 pF per output side (``benches/model_biquad.sp``)
     - Linear least squares on the two node equations over both loads. The load step separates
       the node capacitance from the transconductances. Both loop cells are taken as equal.
   * - c_sum (added part)
     - same run
     - The biquad's input capacitance at 4 MHz joins the summer's own.
   * - k3
     - same deck, two tones at 3.8 and 4.2 MHz, each near 100 mV at the output
     - The measured IM3 against the closed form of the fitted loop. Each cell adds
       -k3 (3/4) x_a² x_b* at 2 f_a - f_b, which the linear loop carries to the output, so IM3
       scales with k3.
   * - out_drop
     - biquad operating point
     - vdd less the output common mode.

The bench then runs ``benches/irr.sp`` twice, once with the model standing in for the section's
cell and once on the transistors, and prints the worst image rejection from 3 to 5 MHz and the
gain at 4 MHz of each, with their differences. Any simulation that fails, writes no data or
reports an error stops the bench with a non-zero exit, and signoff then counts its rows as
failed.

The rows that judge the model are the specification's model_agreement (image rejection within
1.5 dB of the transistors) and three of our own: model_gain_agreement (gain within 1 dB),
model_irr (the model's rejection at least the specification's 25 dB) and model_gain (the model's
gain at least the specification's 6 dB). All four hold at every corner.

A planted fault (``tests/faults/gm_in_scale_slip.patch``) sets the biquad's input transconductor
at a tenth of its scale. The biquad's block run carries it into gm_in, the model's gain at 4 MHz
falls to about -1.5 dB at tt and model_gain fails.

Record
------

``make fit`` runs the model bench at the three corners and writes the table below. The two
image zeros move with the kit's RC product and the biquad's centre follows them, because the
bias is a constant-gm reference on the polyphase resistor.

.. include:: model/fit.rst
