Verilog-A model
===============

``model/cutwater_image.va`` is a behavioural model of the section's 4 MHz channel, with the
section's ports less ``wide`` (inp_i, inn_i, inp_q, inn_q, outp, outn, enable, vdd, vss). It holds
the same blocks as that channel's transistor netlist, written as their equations, and it uses ``ddt`` and nothing else of the
analog operators, because OpenVAF builds continuous-time models only. ``make model`` compiles it
with OpenVAF into ``build/cutwater_image.osdi``, which ngspice loads with ``osdi`` in its
``.spiceinit``. A deck places it as an N element with a ``.model`` card of kind
``cutwater_image``. The card is never typed in. The model bench writes it at each corner from
block runs of the transistors, apart from two parameters that are held at fixed values for the
reasons given below.

In this release the model covers the 4 MHz channel only. It has no wide channel, no input or
output switches and no mode logic. The cell that stands in for the section in a deck
(``ngspice::model_cell`` in ``scripts/ngspice.tcl``) takes the ``wide`` pin so that every bench
of the section can place it, and leaves that pin unconnected. A deck that drives ``wide`` high
therefore still sees the 4 MHz channel, and no figure of the wide channel can be taken from the
model.

Equations
---------

Phases are numbered I+, Q+, I-, Q-. For the wanted sequence each phase lags the one before it by
90 degrees.

- Polyphase: each stage connects output k to input k through R and to input k+1 through C, with
  r1, c1 for the first stage and r2, c2 for the second. c_pin, c_mid and c_poly load each input
  pin, each first-stage output and each second-stage output to vss. The last of them holds the
  summer's gate capacitance and the MIM bottom plates. For a pure sequence with rotation
  ρ (-j wanted, +j image) a stage gives U/V = (G + ρ jωC) / (G + jωC + Y_load), so the image
  vanishes at ωRC = 1 whatever the stage drives. Each resistor is drawn as two halves with its
  body capacitance to vss (cb1, cb2) at the middle. The body leaves each null a finite depth,
  about cb/(8C) of the wanted output, as the drawn resistors' do. The deepest grid point of
  each curve is listed in the record below.
- Summer: the pairs turn v_I and v_Q into gm_i f_s(v_I) + gm_q f_s(v_Q) and steer it, with the
  tail current i_summer, between the two loads r_load. Each pair compresses as
  f_s(v) = v - k3_summer v³. c_sum holds each summer output to vss and includes the biquad's
  input capacitance.
- Biquad: a two-integrator loop, node 1 being the output. c_out (per side, without the external
  load) integrates gm_in f(v_sum) - gm_loop f(v_2) - g_damp v_1 - g3_out v_1³, and c_int
  integrates gm_loop f(v_1) - g_int v_2. Every transconductor compresses as f(v) = v - k3 v³.
  The cubic conductance g3_out stands for what compresses on node 1 itself (the loads and outputs
  of three gm cells and the larger cmfb). It is small, but it sets the phase of the biquad's
  products, and with it how they add to the summer's.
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
and the cells as the configuration simulates them, so the core, the biquad and the bias are their
extracted layouts. It runs two block decks and fits every parameter.

The block decks hold the 4 MHz channel's blocks alone. ``benches/model_core.sp`` drives the
core's pins from ideal sources, so the input switches in front of the core are not in its run.
``benches/model_biquad.sp`` loads the biquad (``cells/biquad.spice`` around the extracted
biquad_loop) directly with 1 pF and then 2 pF per side, so the fit sees the biquad without the
pfet output switch that stands between it and the pins in the section. Both decks bias their
block from the bias cell's nbias, where the section feeds the channel's own tail line. The cost
of these omissions in the comparison is given below.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Rule
   * - r1, c1, c_pin
     - core with bias, each pin driven by an ideal source, image sequence from 1 to 10 MHz
       (``benches/model_core.sp``)
     - One null of the image output sets ω1 = 1/(r1 c1) of the first stage, the one at the pins.
       There the first stage's outputs are at ground, so the mean pin admittance is
       1/r1 + jω1 (c1 + c_pin).
   * - r2, c2, c_mid
     - same run
     - At the other null the first stage is peeled off the pin admittance. What is left is the
       second stage's input, 1/r2 + jω2 (c2 + c_mid). Either null can be the first stage's,
       because the stages may come in either order. Both choices give the same network at the
       pins and the output, but only the right one leaves c_pin, c_mid and c_poly at zero or
       above, so the fit tries the lower null first and keeps the first choice that does.
   * - cb1, cb2
     - same run
     - Each body is set so that the model's image over wanted output at its stage's null has
       the run's magnitude, in three rounds of one body after the other. The stages keep the
       values fitted without bodies: fitted again with them, the wanted admittance moves
       capacitance from the output node into the second body, and the gain at 4 MHz rose
       0.5 dB above the transistors' at ff_hot.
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
   * - k3, g3_out
     - same deck, two tones at 3.8 and 4.2 MHz, each near 100 mV at the output
     - Both products (2 f_a - f_b and 2 f_b - f_a) are taken as complex amplitudes against the
       tones of the same window, and the input tones are the output tones taken back through
       the fitted loop. A transconductor adds -k3 (3/4) x_a² x_b* at its output, and node 1 draws
       (3/4) g3_out v_a² v_b*. The loop carries both to the output, so each product is linear in
       k3 and g3_out, and the four real equations are solved by least squares with neither
       coefficient below zero.
   * - out_drop
     - biquad operating point
     - vdd less the output common mode.

A fit of k3 alone to the magnitude of the worse product, as the first model did, matched the
biquad's block IM3 but put its products about 65 degrees away from the transistors' in the
model bench's block runs at every corner. The summer's products then added to them short of in
phase, and the model's section IM3 read 1.8 to 2.6 dB better than the transistors'. With g3_out
both products of each block run are met within 0.6 dB and 0.9 degrees (the block files of the
``make fit`` run at commit 19ce2ac, all three corners), and the section IM3 as the record below
gives it.

Held parameters
---------------

Two parameters of the model are written into every card at fixed values and never fitted:

- g_cm = 1 mS holds each node pair's common mode at vdd - out_drop. No figure of the model reads
  the common mode, and the transistors' common-mode loops have their own stability rows.
- enable_width = 20 mV is the width of the logistic enable step. The model does not follow the
  start-up or the wake, so the transistors give nothing to fit it to.

Both values sit in ``scripts/model.tcl`` with the reason. After writing a card the bench reads it
back and compares it with the parameter declarations of ``model/cutwater_image.va``. A parameter
that the card lacks, which the simulator would silently take from the Verilog-A default, or one
that the model does not declare, stops the bench.

Comparison with the transistors
-------------------------------

After the fit the bench runs two section decks, each once with the model standing in for the
section's cell and once on the transistors:

- ``benches/irr.sp``, the irr deck of the specification, for the rejection from 3 to 5 MHz and
  the gain at 4 MHz.
- ``benches/model_im3.sp``, two tones in the wanted sequence set to 100 mV each at the output
  from the small-signal gain, in one transient of 6 us. The products are taken over the window
  from 1 to 6 us, which holds whole periods of both tones and of both products. The tones are not
  rescaled as in the im3 bench. Both products grow as the product of the two tones, so the figure
  is referred to 100 mV by that product. On the transistors at tt this gives -52.898 dBc
  against -52.904 dBc from the im3 bench, both run at commit 19ce2ac with the three drawn blocks
  extracted.

Any simulation that fails, writes no data or reports an error stops the bench with a non-zero
exit, and signoff then counts its rows as failed. A two-tone run with a tone more than 1 dB from
100 mV is the one exception. A section that compresses that far gives no IM3 to compare, so the
bench prints an IM3 difference of 100 dB, which fails model_im3_agreement, and goes on. With the
planted gm_in fault the model's tones reach only 79.9 mV (tt, commit 19ce2ac with the patch
applied, three extracted blocks), and the gain rows must still see the fault.

The fit takes both image zeros of the polyphase and its stage admittances from the same core
run that the irr deck sees, so the model's worst rejection agrees with the transistors' to a few
thousandths of a dB by construction. That difference (model_agreement) is a fit residual. It
does not show a fault that the model cannot take in. The bench therefore also takes the
rejection at each of the 201 points of the irr deck's grid for both, clips both curves at 50 dB
and prints the largest difference (irr_curve_delta_db). The clip keeps out the depth of a null
that falls inside the band. That depth rests on the resistor bodies and on where the grid falls,
and above 50 dB a mixer would need better than 0.36 degrees and 0.055 dB of I/Q matching for the
polyphase to show at all.

The curve row no longer catches a resistor error of one phase. On a copy of the schematic with
the six xr2_ip units of stage 2 lengthened by 25% (30.59 um), ``signoff sim
signoff/cutwater_image.toml model --corner tt --samples 0 --schematic`` at commit 19ce2ac reads
27.38 dB on the transistors and 27.18 dB on the model, and the curves differ by 0.23 dB, so
model_agreement and model_curve_agreement both pass. The bodies are fitted from the depth of
each null, and the mismatch fills the stage-2 null, so the fit takes it in as a larger body
(cb2 of 237 fF against 97 fF on the extracted layout at tt). A slip of that kind is left to the
irr rows of the transistors.

The switches cost the comparison a little gain and no rejection. Both sit outside the block
decks, in the section's top cell, so the transistors' section carries them and the model does
not. In the ``make fit`` run at commit 19ce2ac the model reads 0.067, 0.312 and 0.001 dB of gain
above the transistors at tt, ss_cold and ff_hot (model_gain_agreement, at most 1 dB), and the
curves differ by 0.008, 0.007 and 0.064 dB (model_curve_agreement, at most 1.5 dB). The irr deck
was rerun on the transistors of that run with the narrow switches replaced by wires in a scratch
copy of the top cell (same commit):

.. list-table::
   :header-rows: 1

   * - Gain at 4 MHz lost to
     - tt
     - ss_cold
     - ff_hot
   * - the narrow output switch (pfet, 40 um)
     - 0.019 dB
     - 0.039 dB
     - 0.022 dB
   * - the narrow input switches (nfet_01v8_lvt, 40 um)
     - 0.049 dB
     - 0.216 dB
     - 0.040 dB
   * - model less transistors, both switches replaced by wires
     - 0.000 dB
     - 0.058 dB
     - -0.061 dB

The output switch works into the 1 pF load only, so it costs at most 0.04 dB. The input switches,
in series with the 4 kOhm mixer source, cost most at ss_cold, where their resistance is highest,
and account for most of the gain difference there. Neither changes the curve difference by more
than 0.016 dB. What is left with both replaced is the fit and the other differences of the block
decks (the tail line and the wire loads of the top cell), within 0.07 dB.

The rows that judge the model are:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_agreement (specification)
     - worst rejection from 3 to 5 MHz, model against transistors
     - at most 1.5 dB
   * - model_curve_agreement
     - largest difference between the two rejection curves, both clipped at 50 dB
     - at most 1.5 dB
   * - model_im3_agreement
     - IM3 with two tones of 100 mV at the output, model against transistors
     - at most 3 dB
   * - model_gain_agreement
     - gain at 4 MHz, model against transistors
     - at most 1 dB
   * - model_irr
     - the model's worst rejection
     - at least 25 dB
   * - model_gain
     - the model's gain at 4 MHz
     - at least 6 dB

All but the first are our own rows in ``signoff/cutwater_image.toml``.

A planted fault (``tests/faults/gm_in_scale_slip.patch``) sets the biquad's input transconductor
at a tenth of its scale. The biquad's block run carries it into gm_in, and the model's gain at
4 MHz falls to 2.78 dB at tt (commit 19ce2ac with the patch applied, three extracted blocks), so
model_gain fails.

Tests
-----

Besides the unit tests of each step, ``tests/model.test`` runs the fit and the bench's main
procedure on the files of one model bench run at tt, kept in ``tests/cases/model_run`` (its
README names the run). ngspice is replaced by a log line there, so every file the bench reads is
the stored one. The fitted card is checked against the block runs by routes that the fit does
not take: the summer's IM3 through the card's transconductances and loads, c_sum from the output
and input admittances, both products of the biquad, and the polyphase rejection at 4 MHz. The
main procedure must read the transistors' rejection from their own run, and a copy with the
transistors' image doubled must read 6.02 dB apart on the worst point and on the whole curve.

``tests/planted.test`` applies three deliberate slips of ``tests/faults/`` to a copy of the
scripts and runs ``tests/model.test`` there:

.. list-table::
   :header-rows: 1

   * - Slip
     - Cases that fail on the copy
   * - the transistors' figures read from the model's run (``model_compared_with_itself``)
     - main-stored, main-transistors-apart
   * - the summer's tones multiplied by the core gain in the k3_summer fit
       (``summer_gain_multiplied``)
     - fit-stored-summer, main-stored
   * - the biquad's input capacitance taken from c_sum (``c_input_sign``)
     - fit-stored-c_sum

Record
------

``make fit`` runs the model bench at tt, ss_cold and ff_hot and writes the table below
(``doc/model/fit.rst``, generated by ``scripts/corners.tcl``), which names the commit and the
command of its run. Beside the bench's printed figures the generator reads both rejection curves
of each corner and lists where they differ most and the highest point of each, so that every
figure of this record comes from one run. It refuses curves whose largest difference is not the
one that the bench printed.

The two image zeros move with the kit's RC product and the biquad's centre follows them, because
the bias is a constant-gm reference on the polyphase resistor. At tt the upper zero lies above
the band, and both curves peak at the 5 MHz edge. At ss_cold the upper null and at ff_hot the
lower null fall inside the band, and the highest grid points there are the nulls. The model's
null depths follow the transistors' closely because the bodies are fitted from them.

.. include:: model/fit.rst
