cutwater-image datasheet
========================

cutwater-image is the image-reject IF section of a low-IF GNSS L1 receiver on SKY130. It takes
the quadrature mixers' differential I and Q outputs and hands one image-free differential channel
to the ADC driver, in one of two modes on the same pins. With ``wide`` low it passes the 2 MHz
channel at a 4 MHz IF, and with ``wide`` high a 20 MHz channel at a 50 MHz IF. In each mode a
two-stage passive RC polyphase network removes the image sequence, and an active summer adds its
four outputs into one differential signal. A low-Q gm-C biquad band-limits the summer's output,
and a constant-gm reference on the same poly resistor biases both summers and both biquads. One
enable pin takes the whole section down to leakage, and the section wakes within a microsecond,
for a tracker that sleeps between short position fixes.

Its main figure is image rejection from 3 to 5 MHz, at least 25 dB at every corner on the worst
mismatch sample, untrimmed, with the core extracted from its layout. The wide channel holds the
project's own limit of 25 dB from 40 to 60 MHz in the same way, on its schematic.

::

                    ┌────────┐  ┌──────────────┐ 4 ┌────────┐ 2 ┌──────────────────┐  ┌──────┐
    inp_i inn_i ──┬►│ nfet   ├─►│ polyphase    ├──►│ summer ├──►│ biquad_loop      ├─►│ pfet ├──┬─► outp
    inp_q inn_q   │ │ switch │  │ zeros 2.575, │   │ gain   │   │ f0 4 MHz, Q 0.7, │  │      │  │   outn
                  │ └────────┘  │ 5.625 MHz    │   │ 3.6    │   │ peak +8 dB       │  └──────┘  │
                  │             └──── core ────┴───┴────────┘   └──────────────────┘            │
                  │ ┌────────┐  ┌──────────────┐ 4 ┌────────┐ 2 ┌──────────────────┐  ┌──────┐  │
                  └►│ nfet   ├─►│ wide         ├──►│ wide   ├──►│ wide biquad      ├─►│ pfet ├──┘
                    │ switch │  │ polyphase    │   │ summer │   │ f0 56 MHz, Q 0.7 │  │      │
                    └────────┘  │ zeros 33, 70 │   │ gain 3 │   │                  │  └──────┘
                                └──────────────┘   └────────┘   └──────────────────┘
    enable ─►┌──────────────────────────────┐ nbias_narrow, nbias_wide, vcm_ref
    wide ───►│ bias, mode gates, tail lines ├──────────────────────────────────────► both chains
             └──────────────────────────────┘

The 4 MHz chain is drawn as three blocks, each extracted in every bench: the core (the polyphase
network and the summer, a common-centroid array of 173.3 by 218.7 um), the biquad (170.7 by 153.6
um) and the bias (54.3 by 47.1 um). Their layout notes give the floor plans and the matching. The
wide chain, the input and output switches, the mode gates and the tail lines are schematics with
estimated wire loads in this release.

.. image:: core_layout.png
   :width: 320

.. image:: biquad_layout.png
   :width: 320

.. image:: bias_layout.png
   :width: 160

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp_i, inn_i
     - input
     - I channel from the mixer, 0.9 V common mode
   * - inp_q, inn_q
     - input
     - Q channel, 90 degrees behind I for the wanted signal
   * - outp, outn
     - output
     - band-pass output at the summer's output common mode, near VDD - 0.4 V
   * - enable
     - input
     - high to run, low for power-down, CMOS levels on VDD
   * - wide
     - input
     - high for the 20 MHz channel at 50 MHz IF, low for the 2 MHz channel at 4 MHz, CMOS levels
       on VDD
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

Every figure in this datasheet is taken with the section between the source and load below. The
mixer's own 4 kOhm is inside every gain and noise figure.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - input drive
     - 4 kOhm and 1 pF to vss per pin, at 0.9 V common mode
   * - wanted signal
     - Q lagging I by 90 degrees, 3 to 5 MHz with wide low and 40 to 60 MHz with wide high (the
       image has Q leading)
   * - output load
     - 1 pF to vss per side
   * - enable and wide drive
     - through 1 kOhm each, 1 ns edge

Gain refers to the differential source voltage of one channel, with the other channel driven in
quadrature at equal amplitude. Input noise is referred to each channel's own differential source,
because the mixer's noise reaches I and Q uncorrelated. It is the output density over
``sqrt(|H_I|^2 + |H_Q|^2)``, with each gain taken with that channel alone, so a noiseless section
reads the 11.5 nV/rtHz of one channel's 8 kOhm.

The results are judged at three corners. The passives move with the transistors at the two
extremes, so ss_cold has the largest RC product and ff_hot the smallest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Results
-------

The table holds every row of the specification and our own rows, each against its limit. The tt
column is the typical corner, and the last column is the worst of tt, ss_cold and ff_hot with the
place where it occurs. Rows with mismatch samples give the worst sample: 20 for image rejection
(irr, irr_stretch and the core configuration's irr), and 10 for the common-mode loops
(cm_stability_1 and _2, and the biquad configuration's cm_stability_1), the replica-follower
loops (replica_stability_1 and _2), the constant-gm loop (bias_loop_stability), the start-up
(startup, and the bias configuration's startup) and IM3 (im3_mismatch). The status column is the run's own verdict on
each row (met, missed, or pending when the row stands in the pending list). A stretch row is
printed and gates nothing, and its status says whether the goal was met. The run column names
the commit that the run was made from.

In every bench of the section the core, the biquad and the bias are their extracted netlists
(capacitance only), with estimated wire loads on the routes between the blocks. The last three
rows are the drawn blocks' own configurations. Each holds one block's extracted netlist to one
limit between the schematics of the other two, and checks its DRC and LVS.

.. results: begin, generated by make datasheet

Generated by ``make datasheet`` from the signoff run of commit a36d10c. Rerun it rather than edit the table.

+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| Row                                      | Limit          | tt           | Worst of tt, ss_cold,      | Status           | Source                 | Run                |
|                                          |                |              | ff_hot                     |                  |                        |                    |
+==========================================+================+==============+============================+==================+========================+====================+
| image rejection, worst from 3 to 5 MHz,  | at least 25 dB | 28.53 dB     | 28.48 dB (ff_hot sample 3) | met              | three extracted blocks | signoff run of     |
| on the worst mismatch sample, untrimmed  |                |              |                            |                  |                        | commit a36d10c     |
| (irr)                                    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| gain at 4 MHz from one channel's source  | at least 6 dB  | 20.57 dB     | 19.64 dB (ss_cold)         | met              | three extracted blocks | signoff run of     |
| voltage, quadrature drive (gain)         |                |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| largest departure of the gain from its 4 | at most 3 dB   | 0.9980 dB    | 1.581 dB (ss_cold)         | met              | three extracted blocks | signoff run of     |
| MHz value, 3 to 5 MHz (gain_flatness)    |                |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| input noise at 4 MHz, differential, from | at most 45     | 38.71        | 42.35 nV/rtHz (ff_hot)     | met              | three extracted blocks | signoff run of     |
| .noise (noise)                           | nV/rtHz        | nV/rtHz      |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| third-order intermodulation, tones at    | at most -36    | -52.90 dBc   | -47.96 dBc (ss_cold)       | met              | three extracted blocks | signoff run of     |
| 3.8 and 4.2 MHz, each 100 mV peak        | dBc            |              |                            |                  |                        | commit a36d10c     |
| differential at the output (im3)         |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| time after enable until a 4 MHz tone is  | at most 2 us   | 0.6245 us    | 0.7305 us (ss_cold)        | met              | three extracted blocks | signoff run of     |
| within 1 dB of its settled amplitude and |                |              |                            |                  |                        | commit a36d10c     |
| the common mode within 20 mV (wake)      |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| supply current with enable low           | at most 1 uA   | 0.0004672 uA | 0.004371 uA (ff_hot)       | met              | three extracted blocks | signoff run of     |
| (powerdown_current)                      |                |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| supply current at 1.8 V and 27 C         | at most 0.8 mA | 0.6594 mA    | 0.6594 mA (tt only)        | met              | three extracted blocks | signoff run of     |
| (supply_current)                         |                |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| transient of the whole section, wanted   | at least 25 dB | 30.83 dB     | 30.83 dB (tt only)         | met              | three extracted blocks | signoff run of     |
| tone at 3.5 MHz against image tone at    |                |              |                            |                  |                        | commit a36d10c     |
| 4.5 MHz (function_tt)                    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| transient of the whole section, wanted   | at least 25 dB | 30.83 dB     | 28.81 dB (ff_hot)          | met              | three extracted blocks | signoff run of     |
| tone at 3.5 MHz against image tone at    |                |              |                            |                  |                        | commit a36d10c     |
| 4.5 MHz (function)                       |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the common-mode loop of  | at least 45    | 69.97 deg    | 69.97 deg (tt sample 10)   | met              | three extracted blocks | signoff run of     |
| the first integrator (output) node       | deg            |              |                            |                  |                        | commit a36d10c     |
| (cm_stability_1)                         |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the common-mode loop of  | at least 45    | 83.23 deg    | 83.23 deg (tt sample 7)    | met              | three extracted blocks | signoff run of     |
| the second integrator node               | deg            |              |                            |                  |                        | commit a36d10c     |
| (cm_stability_2)                         |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| constant-gm reference within 5% of its   | at most 1 us   | 0.6415 us    | 0.7975 us (ss_cold sample  | met              | three extracted blocks | signoff run of     |
| final current after enable or supply     |                |              | 5)                         |                  |                        | commit a36d10c     |
| ramp, from the all-off state (startup)   |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| worst image rejection from 3 to 5 MHz,   | at most 1.5 dB | 0.005105 dB  | 0.007186 dB (ff_hot)       | met              | model against          | signoff run of     |
| Verilog-A model against transistors at   |                |              |                            |                  | transistors            | commit a36d10c     |
| the same corner (model_agreement)        |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| image rejection stretch goal             | at least 28 dB | 28.53 dB     | 28.48 dB (ff_hot sample 3) | met (stretch)    | three extracted blocks | signoff run of     |
| (irr_stretch)                            | (stretch)      |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| wake time stretch goal (wake_stretch)    | at most 1 us   | 0.6245 us    | 0.7305 us (ss_cold)        | met (stretch)    | three extracted blocks | signoff run of     |
|                                          | (stretch)      |              |                            |                  |                        | commit a36d10c     |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| output common-mode overshoot at enable,  | at most 20 %   | 0.01643 %    | 0.04133 % (ss_cold)        | met              | three extracted blocks | signoff run of     |
| as a share of its step from power-down   | (own)          |              |                            |                  |                        | commit a36d10c     |
| to the long settle (wake_cm_overshoot)   |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| image rejection of the Verilog-A model,  | at least 25 dB | 28.58 dB     | 28.53 dB (ff_hot)          | met              | Verilog-A model fitted | signoff run of     |
| worst from 3 to 5 MHz, held to the       | (own)          |              |                            |                  | at the corner          | commit a36d10c     |
| specification's irr limit (model_irr)    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| gain of the Verilog-A model at 4 MHz,    | at least 6 dB  | 20.63 dB     | 19.95 dB (ss_cold)         | met              | Verilog-A model fitted | signoff run of     |
| held to the specification's gain limit   | (own)          |              |                            |                  | at the corner          | commit a36d10c     |
| (model_gain)                             |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| gain at 4 MHz, Verilog-A model against   | at most 1 dB   | 0.06738 dB   | 0.3123 dB (ss_cold)        | met              | model against          | signoff run of     |
| transistors at the same corner           | (own)          |              |                            |                  | transistors            | commit a36d10c     |
| (model_gain_agreement)                   |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the replica-follower     | at least 45    | 72.50 deg    | 70.82 deg (ff_hot sample   | met              | three extracted blocks | signoff run of     |
| loop of the output node's cmfb, opened   | deg (own)      |              | 10)                        |                  |                        | commit a36d10c     |
| at its follower gate                     |                |              |                            |                  |                        |                    |
| (replica_stability_1)                    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the replica-follower     | at least 45    | 76.23 deg    | 74.51 deg (ff_hot sample   | met              | three extracted blocks | signoff run of     |
| loop of the second node's cmfb, opened   | deg (own)      |              | 5)                         |                  |                        | commit a36d10c     |
| at its follower gate                     |                |              |                            |                  |                        |                    |
| (replica_stability_2)                    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the constant-gm loop of  | at least 45    | 90.37 deg    | 90.37 deg (tt sample 8)    | met              | three extracted blocks | signoff run of     |
| the bias, opened at its pfet mirror      | deg (own)      |              |                            |                  |                        | commit a36d10c     |
| gates (bias_loop_stability)              |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| third-order intermodulation as in the    | at most -36    | -50.45 dBc   | -45.22 dBc (ss_cold sample | met              | three extracted blocks | signoff run of     |
| im3 row, on the worst of 10 mismatch     | dBc (own)      |              | 5)                         |                  |                        | commit a36d10c     |
| samples (im3_mismatch)                   |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| largest difference in image rejection    | at most 1.5 dB | 0.006851 dB  | 0.06430 dB (ff_hot)        | met              | model against          | signoff run of     |
| from 3 to 5 MHz over the whole curve,    | (own)          |              |                            |                  | transistors            | commit a36d10c     |
| both clipped at 50 dB, Verilog-A model   |                |              |                            |                  |                        |                    |
| against transistors at the same corner   |                |              |                            |                  |                        |                    |
| (model_curve_agreement)                  |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| IM3 with two tones of 100 mV at the      | at most 3 dB   | 0.2037 dB    | 0.3545 dB (ff_hot)         | met              | model against          | signoff run of     |
| output, Verilog-A model against          | (own)          |              |                            |                  | transistors            | commit a36d10c     |
| transistors at the same corner           |                |              |                            |                  |                        |                    |
| (model_im3_agreement)                    |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| supply current of the 4 MHz channel at   | at most 0.8 mA | 0.6594 mA    | 0.9055 mA (ff_hot)         | missed (stretch) | three extracted blocks | signoff run of     |
| each corner, a record beside the row at  | (stretch)      |              |                            |                  |                        | commit a36d10c     |
| 1.8 V and 27 C (supply_current_corners)  | (own)          |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| image rejection of the extracted core    | at least 25 dB | 28.55 dB     | 28.47 dB (ss_cold sample   | met              | extracted core,        | signoff run of     |
| (polyphase and summer), worst from 3 to  |                |              | 13)                        |                  | schematic biquad and   | commit a36d10c     |
| 5 MHz, on the worst mismatch sample,     |                |              |                            |                  | bias                   |                    |
| untrimmed (irr, core configuration)      |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the common-mode loop of  | at least 45    | 69.67 deg    | 69.67 deg (tt sample 6)    | met              | extracted biquad,      | signoff run of     |
| the first integrator (output) node,      | deg            |              |                            |                  | schematic core and     | commit a36d10c     |
| extracted biquad (cm_stability_1, biquad |                |              |                            |                  | bias                   |                    |
| configuration)                           |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| constant-gm reference within 5% of its   | at most 1 us   | 0.6415 us    | 0.7965 us (ss_cold sample  | met              | extracted bias,        | signoff run of     |
| final current after enable or supply     |                |              | 5)                         |                  | schematic core and     | commit a36d10c     |
| ramp, from the all-off state, extracted  |                |              |                            |                  | biquad                 |                    |
| bias (startup, bias configuration)       |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+

.. results: end

Wide channel
------------

The wide channel's rows are the project's own, with the limits of the plan, marked (own). They
run on the wide chain's schematic beside the three extracted blocks of the 4 MHz chain, which are
present and off. The rows with samples take 20 (irr_wide) or 10 (the four loop margins and the
bias loop) mismatch samples at each corner.

.. wide results: begin, generated by make datasheet

Generated by ``make datasheet`` from the signoff run of commit a36d10c. Rerun it rather than edit the table.

+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| Row                                      | Limit          | tt           | Worst of tt, ss_cold,      | Status           | Source                 | Run                |
|                                          |                |              | ff_hot                     |                  |                        |                    |
+==========================================+================+==============+============================+==================+========================+====================+
| image rejection of the wide channel,     | at least 25 dB | 28.69 dB     | 28.67 dB (ff_hot sample 3) | met              | wide channel           | signoff run of     |
| worst from 40 to 60 MHz, on the worst    | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| mismatch sample, untrimmed (irr_wide)    |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| image rejection goal of the wide channel | at least 28 dB | 28.69 dB     | 28.67 dB (ff_hot sample 3) | met (stretch)    | wide channel           | signoff run of     |
| (irr_wide_stretch)                       | (stretch)      |              |                            |                  | schematic, three       | commit a36d10c     |
|                                          | (own)          |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| gain of the wide channel at 50 MHz from  | at least 6 dB  | 10.50 dB     | 9.790 dB (ff_hot)          | met              | wide channel           | signoff run of     |
| one channel's source voltage, quadrature | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| drive (gain_wide)                        |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| largest departure of the wide channel's  | at most 3 dB   | 1.110 dB     | 1.550 dB (ss_cold)         | met              | wide channel           | signoff run of     |
| gain from its 50 MHz value, 40 to 60 MHz | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| (gain_flatness_wide)                     |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| input noise of the wide channel at 50    | at most 50     | 45.12        | 49.21 nV/rtHz (ff_hot)     | met              | wide channel           | signoff run of     |
| MHz per channel, from .noise             | nV/rtHz (own)  | nV/rtHz      |                            |                  | schematic, three       | commit a36d10c     |
| (noise_wide)                             |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| third-order intermodulation of the wide  | at most -36    | -45.51 dBc   | -41.96 dBc (ss_cold)       | met              | wide channel           | signoff run of     |
| channel, tones at 47.5 and 52.5 MHz,     | dBc (own)      |              |                            |                  | schematic, three       | commit a36d10c     |
| each 100 mV peak differential at the     |                |              |                            |                  | extracted blocks       |                    |
| output (im3_wide)                        |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| time after enable with wide high until a | at most 2 us   | 0.6111 us    | 0.7143 us (ss_cold)        | met              | wide channel           | signoff run of     |
| 50 MHz tone is within 1 dB of its        | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| settled amplitude and the common mode    |                |              |                            |                  | extracted blocks       |                    |
| within 20 mV (wake_wide)                 |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| time after wide changes, the worse of    | at most 2 us   | 0.4235 us    | 0.5505 us (ss_cold)        | met              | wide channel           | signoff run of     |
| both directions, until the incoming      | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| channel's tone is within 1 dB and its    |                |              |                            |                  | extracted blocks       |                    |
| common mode within 20 mV, its nodes      |                |              |                            |                  |                        |                    |
| starting at vss (mode_change)            |                |              |                            |                  |                        |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| transient of the whole section with wide | at least 25 dB | 32.68 dB     | 29.89 dB (ff_hot)          | met              | wide channel           | signoff run of     |
| high, wanted tone at 43.75 MHz against   | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
| image tone at 56.25 MHz (function_wide)  |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the common-mode loop of  | at least 45    | 59.53 deg    | 58.97 deg (ff_hot sample   | met              | wide channel           | signoff run of     |
| the wide biquad's output node            | deg (own)      |              | 10)                        |                  | schematic, three       | commit a36d10c     |
| (cm_stability_wide_1)                    |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the common-mode loop of  | at least 45    | 63.88 deg    | 63.13 deg (ff_hot sample   | met              | wide channel           | signoff run of     |
| the wide biquad's second node            | deg (own)      |              | 4)                         |                  | schematic, three       | commit a36d10c     |
| (cm_stability_wide_2)                    |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the replica-follower     | at least 45    | 65.27 deg    | 63.67 deg (ff_hot sample   | met              | wide channel           | signoff run of     |
| loop of the wide biquad's output-node    | deg (own)      |              | 10)                        |                  | schematic, three       | commit a36d10c     |
| cmfb (replica_stability_wide_1)          |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the replica-follower     | at least 45    | 70.83 deg    | 68.65 deg (ff_hot sample   | met              | wide channel           | signoff run of     |
| loop of the wide biquad's second-node    | deg (own)      |              | 4)                         |                  | schematic, three       | commit a36d10c     |
| cmfb (replica_stability_wide_2)          |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| phase margin of the constant-gm loop     | at least 45    | 90.37 deg    | 90.37 deg (tt sample 8)    | met              | wide channel           | signoff run of     |
| with wide high, opened at its pfet       | deg (own)      |              |                            |                  | schematic, three       | commit a36d10c     |
| mirror gates (bias_loop_stability_wide)  |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| supply current with wide high at 1.8 V   | at most 1.4 mA | 1.332 mA     | 1.332 mA (tt only)         | met              | wide channel           | signoff run of     |
| and 27 C (supply_current_wide)           | (own)          |              |                            |                  | schematic, three       | commit a36d10c     |
|                                          |                |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+
| supply current with wide high at each    | at most 1.4 mA | 1.332 mA     | 1.819 mA (ff_hot)          | missed (stretch) | wide channel           | signoff run of     |
| corner, a record beside the row at 1.8 V | (stretch)      |              |                            |                  | schematic, three       | commit a36d10c     |
| and 27 C (supply_current_wide_corners)   | (own)          |              |                            |                  | extracted blocks       |                    |
+------------------------------------------+----------------+--------------+----------------------------+------------------+------------------------+--------------------+

.. wide results: end

Supply current
--------------

The specification states the supply current at 1.8 V and 27 C. The idd and idd_wide benches also
run at ss_cold and ff_hot in CI, as stretch rows (supply_current_corners and
supply_current_wide_corners) that print each corner beside the rows at tt. The constant-gm
reference sets its current as 1/R^2 times a ratio of device sizes, so the current is highest
where the poly resistors are at their low end.

.. list-table::
   :header-rows: 1

   * - Mode
     - tt
     - ss_cold
     - ff_hot (highest)
   * - wide low (4 MHz channel)
     - 0.659 mA
     - 0.468 mA
     - 0.906 mA
   * - wide high (wide channel)
     - 1.332 mA
     - 0.958 mA
     - 1.819 mA

These are the nominal runs of ``signoff sim signoff/cutwater_image.toml idd idd_wide --corner
tt,ss_cold,ff_hot --samples 0`` at commit 2a2301f, the same circuits as the results tables. At the
crossings of ``make crossings`` the highest is at ff_85c_1v62 (0.882 and 1.774 mA).

Out-of-channel inputs
---------------------

The largest out-of-channel tone that keeps every biased device of the selected channel in
saturation was recorded on the schematic at ss_cold and at ss, 85 C, 1.62 V, with the tone at 25,
50, 100, 150, 200, 300 and 400 mV peak per channel at the input (``make blockers``, the corners
notes). Limits between the listed levels were not resolved.

.. list-table::
   :header-rows: 1

   * - Mode
     - Tone
     - Wanted sequence
     - Image sequence
   * - wide low
     - 10 MHz
     - 100 mV (the biquad's input-cell loads, ss_cold)
     - at least 400 mV
   * - wide high
     - 25 MHz
     - 50 mV (the second integrator's cell loads)
     - at least 400 mV
   * - wide high
     - 80 MHz
     - 200 mV (the input-cell loads, ss_cold)
     - at least 400 mV

A wanted-sequence tone passes the polyphase network and is gained up by the summer and the biquad
before the band-pass rolls it off, so it sets each mode's limit. The image sequence is rejected
ahead of the first active stage.

Curves
------

The curves come from ``make plots``, which runs each bench again with ``signoff sim`` at nominal
devices (no mismatch samples) and draws it with gnuplot. Every curve of the 4 MHz channel is of
the three extracted blocks, and every curve of the wide channel of its schematic beside them.

.. figure:: plots/irr_vs_frequency.png

   Image rejection against frequency at tt, ss_cold and ff_hot (``make plots``, bench irr,
   ``signoff sim signoff/cutwater_image.toml irr --corner tt,ss_cold,ff_hot --samples 0``).

The rejection has its floor near 28.5 dB at every corner and peaks where a polyphase zero falls in
the band. The zeros move with the RC product, so at ss_cold the 5.625 MHz zero comes down to about
4.59 MHz and at ff_hot the 2.575 MHz zero rises to about 3.32 MHz. The second stage's null stops
near 51 dB, because its long resistor strings carry about 95 fF of body capacitance, and the first
stage's, on short strings, passes 70 dB.

.. figure:: plots/gain_vs_frequency.png

   Gain against frequency from 1 to 10 MHz at tt, ss_cold and ff_hot (``make plots``, bench
   gain_sweep of ``scripts/plots/plots.toml``, the gain bench with a wider sweep,
   ``--corner tt,ss_cold,ff_hot --samples 0``). The grey band is 3 to 5 MHz.

.. figure:: plots/irr_wide_vs_frequency.png

   Image rejection of the wide channel against frequency at tt, ss_cold and ff_hot (``make
   plots``, bench irr_wide, ``signoff sim signoff/cutwater_image.toml irr_wide --corner
   tt,ss_cold,ff_hot --samples 0``, wide chain schematic).

The wide channel's rejection has its floor near 29.2 dB. At tt both zeros (33 and 70 MHz) lie
outside the band. At ss_cold the 70 MHz zero comes down to about 55 MHz, and at ff_hot the 33 MHz
zero rises to about 41 MHz.

.. figure:: plots/gain_wide_vs_frequency.png

   Gain of the wide channel from 40 to 60 MHz at tt, ss_cold and ff_hot (``make plots``, bench
   gain_wide, ``signoff sim signoff/cutwater_image.toml gain_wide --corner tt,ss_cold,ff_hot
   --samples 0``, wide chain schematic).

The wide gain falls toward 60 MHz at tt and ss_cold, because the mixer source's pole near 40 MHz
tilts the network's output and the biquad's centre falls to 47 MHz at ss_cold.

.. figure:: plots/wake.png

   Wake from power-down at tt, with enable rising at 1 us and a 4 MHz wanted tone at the input
   (``make plots``, bench wake, ``signoff sim signoff/cutwater_image.toml wake --corner
   tt,ss_cold,ff_hot --samples 0``, drawn at tt). The tone is scaled to 100 mV peak differential at
   the settled output.

.. figure:: plots/irr_vs_mixer_error.png

   Image rejection against mixer gain error and phase error at tt, ss_cold and ff_hot, from the
   Verilog-A model, with the closed form of a mixer error alone (``make plots``, from
   ``doc/sweeps/mixer_gain.csv`` and ``doc/sweeps/mixer_phase.csv`` of ``make sweeps``).

The section's rejection adds to the mixer's own I/Q error. On the model, every corner holds the
specification's 25 dB from -0.6 to +0.7 dB of gain error and from -2.0 to +4.0 degrees of phase
error (a positive error moves the wanted tone's Q from -90 toward 0 degrees). A positive phase
error first cancels the polyphase's own residual, which is mostly a phase error, so the curve is
not symmetric. At +1 dB, -1 dB, +5 and -5 degrees the transistor section at tt reads within
0.01 dB of the model. The model-sweep notes hold the tables and their runs.

Moving the technique to SKY130
------------------------------

The two-stage polyphase network with a summer follows "Design of a 0.18 um CMOS multi-band
compatible low power GNSS receiver RF frontend" (section 3.3) and "Design and Implementation Of
Low Power CMOS Radio Receiver" (section IV b). Three things change on SKY130, each for a reason of
the kit.

Polyphase zeros placed for the kit's RC spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reference adds a margin of ±25% for the on-chip RC time constant (section 3.3), and the
second reaches 30 dB over a ±20% spread (section IV b). The network here is built of res_high_po
and cap_mim_m3_1, whose RC product moves from 0.726 to 1.332 times nominal over the specified
process, supply and temperature (ss with res and cap low at -40 C up to ff with res and cap high
at 85 C). That range is wider than ±25% and lopsided about nominal (-27% and +33%).

We place the two zeros at 5.625 and 2.575 MHz (R1 = 12 kOhm, C1 = 2.36 pF in the first stage,
R2 = 36 kOhm, C2 = 1.72 pF in the second) for that whole range. The ideal worst case from 3 to 5 MHz is then 28.6 dB at every
corner and crossing. Zeros placed for ±25% would give 30.1 dB at the three corners but 26.5 dB at
the hot crossing with slow passives. The higher zero comes first, on the lower resistance, and R2
is three times R1 so that the second stage loads the first lightly. In that order the polyphase
gives about 3 nV/rtHz less input noise than with the lower zero first, the rejection is the same
at every RC, and 9 pF of MIM are saved (Design failures notes). The image rejection curve above
shows the zeros moving with RC while the floor holds.

Low-Q gm-C biquad after the summer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IF band-pass is a two-integrator gm-C loop centred at 4 MHz with a Q of 0.7. Its centre
moves with RC over the same 0.726 to 1.332 range, and a Q of 0.7 keeps the gain from 3 to 5 MHz
within -1.7 and +1.2 dB of its 4 MHz value by calculation, against the specification's 3 dB. The
gain_flatness row holds this at every corner. The damping is a res_high_po resistor across the
output node, so it costs no current and tracks the transconductors.

The biquad carries about 8 dB of peak gain (8.2 dB at tt, fitted from its block run) and the
summer a gain of 3.6 (11.1 dB). The peak gain sits in the biquad rather than the summer because it
halves the summer's swing, which the summer's IM3 needs at ss_cold, where the constant-gm bias
lowers the summer current. With the gain split of the plan's first draft, IM3 reached -36.1 dBc
there (Design review, case 3). The summer's gain ahead of the biquad divides the biquad's noise
when it is referred to the input. The drawn biquad gives 21.4 of the 43.0 nV/rtHz at the hot
res-high crossing (about a quarter of the noise power), and its cells and damping 18.7 nV/rtHz on
the schematic against a budget of 19 (Corners notes, sixth release).

Transconductors biased from the polyphase resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A beta multiplier of nfet_01v8 with K = 4 and a res_high_po source resistor sets gm = 1/Rb for its
reference device, and mirrors feed the summer tails, the gm_cell tails and the common-mode replica.
The gm_cells are degenerated by res_high_po and the integrating capacitors are cap_mim_m3_1, the
two devices of the polyphase network. The biquad centre therefore moves as 1/RC with the polyphase
zeros over process and temperature, and the band-pass stays over the band that the polyphase
rejects. The summer gain gm·RL is a ratio of like devices under the same bias and holds over
corners. The gain curves above show the centre moving with the corners, from near 3 MHz at ss_cold
to above 4 MHz at ff_hot.

The wide channel
----------------

The multi-band front end of the first reference runs a 20 MHz channel near 50 MHz IF beside the
2 MHz channel, each with its own polyphase set, selected by switches ("Design of a 0.18 um CMOS
multi-band compatible low power GNSS receiver RF frontend", section 2). We add the same second
channel on the same pins, selected by ``wide``. The 4 MHz chain keeps its drawn blocks and every
locked row, with the wide chain present and off.

Both networks behind switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each polyphase network reaches the four pins through its own four switches, on in its own mode.
A network left on the pins loads the other one: with the 4 MHz network fixed there, the wide
channel's passive noise alone reads about 47 nV/rtHz on a nodal model at 85 C against about 38
with both switched (Design review, case 38). A series switch does not move the image zeros,
because the rejection of a rotationally symmetric network does not depend on a symmetric source
impedance.

At the 0.9 V input common mode the body effect rules an nfet switch. A 40 um nfet_01v8_lvt with
its body on vss reads 2.9 kOhm at ss_cold, and the same device with its body tied to its pin side
379 Ohm (kit operating points). Every input switch is therefore an nfet_01v8_lvt in an isolated
p-well on deep n-well, its body on the pin. The wide network's switches are 64 um (147 Ohm at ss,
85 C, 1.62 V) and the 4 MHz network's 40 um (234 Ohm), because the 4 MHz network has four times
the impedance and a smaller off switch loads the pins less in the wide mode. The p-well to deep
n-well junction of each switch is in the netlist as an estimated capacitance to vdd (44 fF at
64 um), because the kit's junction diodes read 5.4 uA of reverse current in ngspice (Design
failures notes). The switch gates follow ``wide`` alone, not enable, so the selected network stays
on the pins in power-down and the 4 MHz wake is unchanged.

pfet output switches
~~~~~~~~~~~~~~~~~~~~

Each biquad reaches outp and outn through its own pfet_01v8 series switch, on in its own mode.
The output common mode sits near VDD - 0.4 V, where a pfet with its gate on vss has 1.1 to 1.5 V
of drive at every corner and an nfet almost none. The wide channel's switch is 100 um, 86 Ohm at
ss_cold, 53 Ohm at tt and 40 Ohm at ff_hot, because its resistance in series with the pin load adds
damping that does not track. The 4 MHz channel's is 20 um (431 Ohm at ss_cold), which the 1 pF
load does not notice at 4 MHz. Each switch puts 7 fF (20 um) or 35 fF (100 um) on each pin when
off. Each biquad keeps its capacitors, its damping and its cmfb sense on its own side of its switch,
and the drawn biquad's integrating capacitors were re-centred for the switches (Design failures
notes).

Wide polyphase and summer
~~~~~~~~~~~~~~~~~~~~~~~~~

The wide network has the 4 MHz network's rotation and stage order: the 70 MHz zero first on
3 kOhm with 0.758 pF, the 33 MHz zero second on 6 kOhm with 0.804 pF. Over the kit's RC range of
0.726 to 1.332 its ideal worst rejection from 40 to 60 MHz is 29.2 dB. The mixer's 4 kOhm and
1 pF per pin put a pole near 40 MHz inside the band, which tilts the network's output by about
1.6 dB across it.

The wide summer is two nfet_01v8_lvt pairs (48 um by 0.25 um a device) on their own res_high_po
loads, each load carrying one device of each pair. Each load is five strings of two of the
replica's 5 kOhm unit, 2 kOhm at 200 uA, so the drop is the 4 MHz summer's 0.4 V and both chains
sit at the common mode that vcm_ref copies. The gain is (gm/Id) times half the drop, about 3. Its
current, 400 uA, is set by noise: each nV/rtHz at its input costs about 2.9 nV/rtHz per channel
behind the network's loss.

Wide biquad
~~~~~~~~~~~

The wide biquad is the 4 MHz loop's topology from the same gm_cell and cmfb cells, centred at
55.6 MHz at tt with a Q of 0.70, moving to 47.4 and 66.9 MHz at ss_cold and ff_hot. The centre sits
above 50 MHz because the source pole tilts the network's output. Node 1, the output node in front
of its switch, carries the pin load through the switch and the cells' own capacitance, about
1.4 pF, so it has no MIM of its own. Its damping is a res_high_po resistor on its own side of the
switch. The input cell runs a short pair (L = 0.2 um) with light degeneration. The 0p69
degeneration resistor's ends hold its gm*Rdeg/2 near 1.4, so the peak gain is +7.4 dB rather than
the plan's +8. Every load and replica runs at L = 0.25 um with the drawn cell's W/L, which keeps
the gate on node 1's load line at 0.26 pF and both common-mode loops and both replica loops at 59.6
degrees or more on 10 mismatch samples (Design failures notes).

Mode gates and tail lines
~~~~~~~~~~~~~~~~~~~~~~~~~

The mode cell is static CMOS with no state. It makes en_narrow = enable and not wide, en_wide =
enable and wide, and the two switch-gate lines from wide alone. Each channel's tails hang from a
line of their own, set by two diode-connected reference units fed by eight fingers of the
constant-gm loop's pfet mirror, switched on with the channel and held at vss while it is off. A
transmission gate from nbias would join the discharged 3.4 pF of a channel's tails to nbias's
0.2 pF and force the constant-gm loop to restart at every mode change (Design review, case 39).
The lines add 16 fingers to the mirror gate, which takes the constant-gm loop's margin from 97 to
90 degrees, and each line sits within 0.2 mV of nbias.

Budgets as built
~~~~~~~~~~~~~~~~

Nominal runs of ``signoff sim signoff/cutwater_image.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0`` at commit 2a2301f, wide chain schematic beside the three extracted blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan budget
     - As built, tt
     - Worst of three corners
   * - supply current with wide high (own limit 1.4 mA at tt)
     - 1.04 to 1.12 mA
     - 1.332 mA (summer 400 uA, biquad about 896 uA)
     - 1.819 mA at ff_hot
   * - input noise at 50 MHz per channel (own limit 50 nV/rtHz)
     - 44.5 nV/rtHz at 85 C
     - 45.1 nV/rtHz
     - 49.2 nV/rtHz at ff_hot
   * - gain at 50 MHz (own limit 6 dB)
     - +11 dB
     - 10.5 dB
     - 9.8 dB at ff_hot
   * - image rejection, 40 to 60 MHz, nominal (own limit 25 dB)
     - 28 dB with parasitics
     - 29.25 dB
     - 29.24 dB at ff_hot
   * - IM3, tones at 47.5 and 52.5 MHz (own limit -36 dBc)
     - not budgeted
     - -45.5 dBc
     - -42.0 dBc at ss_cold

The supply current misses the plan's budget because the wide biquad's output node came out at
about 1.4 pF, not 1.05 pF, and because the summer runs 400 uA rather than 320 uA to bring the noise
under 50 nV/rtHz at ff_hot. It meets the 1.4 mA limit but not the goal of 1.2 mA. The noise misses
the goal of 45 nV/rtHz at every corner but ss_cold. The noise notes in the corners records split it
by block.

Power-down and wake
-------------------

With enable low, every pfet gate is pulled to VDD and every nfet gate to VSS, and each supply
path is opened by a standard-Vt device at VGS = 0. The logic pfets of the enable buffer use
L = 0.35 um, because a minimum-length pfet_01v8 leaks about 57 nA per um of width at ff_hot. The
powerdown_current row gives the supply current with enable low, taken from a transient with the
inputs at 0.9 V.

When enable rises, a start-up device injects current into the constant-gm loop only while the
loop is off, and enable disables it. The startup row covers an enable edge, supply ramps of 1 us
and 20 us with enable tied to VDD, and a 20 ns low glitch on enable. It judges the final current
against the same corner's current with the start-up device cut off.

The wake row is the time after enable until a 4 MHz tone is within 1 dB of its settled amplitude
and the common mode within 20 mV of its long settle. Each cmfb has a pfet that holds its sum node
at VDD in power-down, so the follower keeps the load gates high when the bias returns. Without
that preset the sum node floated low and the output common mode jumped 20 to 23% past its step at
wake. The wake_cm_overshoot row holds the overshoot, and a planted fault that removes the preset
is caught by it. Note that the output common mode dips toward vss for about 30 ns, about 0.15 us
after enable, before it rises to its settled level (wake curve above). The overshoot row counts
only the excursion past the settled level.

Verilog-A model
---------------

A Verilog-A model of the 4 MHz channel (``model/cutwater_image.va``) is delivered for system runs
that are too long for transistors, such as the image rejection against mixer error above. It has
no wide channel in this release, and the ``wide`` pin of its wrapper is left unconnected. It is
written for OpenVAF with ``ddt`` only, and ``make model`` compiles it to
``build/cutwater_image.osdi``. In ngspice it is loaded with ``osdi`` in ``.spiceinit`` and placed
as an N element with the ports in the order of the port table and a ``.model`` card of kind
``cutwater_image``.

The model holds the same blocks as the transistors, written as their equations: both polyphase
stages with the four-phase rotation and the parasitic capacitance at each node, the summer's two
transconductances into the shared loads with separate I and Q gains, the biquad's two-integrator
loop, a third-order term in every transconductor and a cubic conductance on the output node, and
the output common mode. Its parameters are never typed in, apart from two that are held fixed
because no figure of the model depends on them. The model bench runs the core and the biquad as
blocks at each corner on the same netlists as every other bench, fits the card, and compares the
model with the transistors on the same irr deck and on a short two-tone run. The Verilog-A model
notes give the equations and the fitting rules.

.. list-table:: Model against transistors, ``make fit`` (``signoff sim signoff/cutwater_image.toml
   model --corner tt,ss_cold,ff_hot --samples 0``), three extracted blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - image rejection, 3 to 5 MHz, model
     - 28.58 dB
     - 28.62 dB
     - 28.53 dB
   * - image rejection, 3 to 5 MHz, transistors
     - 28.58 dB
     - 28.62 dB
     - 28.54 dB
   * - largest difference between the rejection curves, both clipped at 50 dB
     - 0.007 dB
     - 0.014 dB
     - 0.064 dB
   * - gain at 4 MHz, model
     - 20.62 dB
     - 19.88 dB
     - 20.39 dB
   * - gain at 4 MHz, transistors
     - 20.67 dB
     - 19.91 dB
     - 20.45 dB
   * - IM3 with two tones of 100 mV at the output, model
     - -52.72 dBc
     - -48.23 dBc
     - -54.26 dBc
   * - IM3 with two tones of 100 mV at the output, transistors
     - -52.97 dBc
     - -48.24 dBc
     - -54.65 dBc

The worst-point agreement of the specification (model_agreement) is a fit residual. The fit
takes both image zeros from the same core run that the irr deck sees, so the two worst points
agree to a few thousandths of a dB by construction, and a polyphase fault that the model cannot
take in moves both alike. We therefore hold the whole curve too (model_curve_agreement, at most
1.5 dB at every point of the 201-point grid). It reads 0.064 dB at worst, at ff_hot, where a
null of the polyphase falls inside the band; the model draws each polyphase resistor with its body
capacitance, which gives its nulls the extracted core's finite depth. With one phase's stage-2
resistor 25% long in the schematic, model_agreement reads 0.15 dB and passes, while the curves
part by 3.13 dB. The model's IM3 at 100 mV per tone is within 0.40 dB of the transistors'
(model_im3_agreement, at most 3 dB), and the gain within 0.06 dB. Every one of these is a row of each CI run, with two more of our own
that hold the model itself to the specification's rejection and gain limits. Note the limits of
the model:

- It carries no noise, so it cannot stand in for the transistors in a noise budget.
- With enable low its outputs stay at their common mode, while the transistors' fall to about
  0.2 V. It does not reproduce the bias start-up or the wake transient.

.. figure:: plots/im3_vs_level.png

   IM3 against output level per tone from the model at tt, ss_cold and ff_hot, with the
   transistor section's figure at 100 mV (``make sweeps``, ``make plots``). The model-sweep notes
   give the tables and the runs.

Corner closure
--------------

The corners are closed outside CI, and the Corners notes keep the records with the commands that
made them. The sixth release ran them again on the circuits of the results tables (the 4 MHz chain
on its three extracted blocks, the wide chain on its schematic), except the headroom and blocker
runs, which need the schematic's device names.

- Every bench of both channels ran once at five crossings of process, supply, temperature and
  passives (ss_85c_1v62, ff_85c_1v62, ff_rc_high, ss_rc_low, ss_rc_low_1v98). Every row of the
  specification was met at every crossing. The closest figures were the 4 MHz noise at
  ss_85c_1v62 (43.0 against 45 nV/rtHz) and the function rejection at ff_85c_1v62 (28.8 against
  25 dB). The wide channel's own noise row was missed at ss_85c_1v62 and ff_rc_high (50.88 and
  50.46 against 50 nV/rtHz), and its IM3 came closest at ss_rc_low (-37.6 against -36 dBc). The
  supply current, which the specification states at 1.8 V and 27 C only, reached 0.882 mA with
  wide low and 1.774 mA with wide high at ff_85c_1v62.
- At the two passives crossings the worst of 20 mismatch samples was 28.67 dB (ff_rc_high) and
  27.93 dB (ss_rc_low) with capacitance extracted, and 28.31 and 28.30 dB with the core's wire
  resistance as well.
- The irr and irr_wide benches ran 200 mismatch samples at each of tt, ss_cold and ff_hot. No
  sample of the 1,200 fell under 28 dB. The worst were 28.42 dB (4 MHz, ss_cold, seed 58) and
  28.67 dB (wide, ff_hot, seed 3).
- Over the 4 MHz IM3 waveform, no tail or load left saturation at any corner or crossing
  (schematic run). The least margin was 69 mV, on a pfet load of gm_2 at ss_rc_low_1v98.
- The largest out-of-channel inputs are in their own section above.

What was not run
----------------

- No silicon has been measured. Every figure is a simulation.
- ngspice has no periodic noise analysis. The section has no clock, so the noise row comes from
  .noise at the operating point. Noise with a large signal or a blocker present was not simulated.
- The section is not drawn as one macro. The three blocks are extracted, and the routes between
  them are estimated wire loads. CI extracts capacitance only; wire resistance was extracted for
  the rejection at the two passives crossings alone, on the core.
- No metal fill was drawn or extracted. Each layout note says how a chip's fill must treat the
  block.
- Supply rejection, input common-mode range and loads other than 1 pF were not simulated. Every
  bench drives the inputs at 0.9 V common mode.
- Mismatch samples are run only for the rows listed with the results: image rejection of both
  channels, every common-mode, replica-follower and constant-gm loop margin of both channels, the
  start-up and the 4 MHz IM3. Every other row is taken at nominal devices, and so are the curves.
- Antenna rules were not run. signoff does not check antennas, and no antenna check was run on
  this release's drawings. The review of the fifth release found Magic's antenna check clean on
  its three drawn blocks.
- The wide channel is a schematic with estimated wire loads, and its switches, mode gates and
  tail lines too. The isolation junction of each input switch is an estimated capacitance.
- The wide channel has no Verilog-A model, so its figures have no model comparison.
- The channel that is off floats: its switches are open and its tails and loads are off. In the
  im3 and im3_wide benches ngspice found the operating point only by its transient fallback, as
  signoff notes. Each transient then settles the active channel before its measuring window.
- The crossings, the review cases, the 200-sample record and the model sweeps are make targets
  (``make crossings``, ``make findings``, ``make montecarlo``, ``make sweeps``) and are not part of
  each CI run.
- The model carries no noise, so it cannot stand in for the transistors in a noise budget.

References
----------

- Design of a 0.18 um CMOS multi-band compatible low power GNSS receiver RF frontend, section 3.3
  (polyphase stages and the ±25% RC margin).
- Design and Implementation Of Low Power CMOS Radio Receiver, section II, equation (1) (image
  rejection against I/Q gain and phase error), and section IV b (two-stage passive polyphase over
  an RC spread).
