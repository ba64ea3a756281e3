Design failures
===============

Each failure met while building the section, with its cause and the fix. Figures come from
schematic block runs at the corner named, made while designing and not kept in the repository,
except the two bench failures, which come from ``signoff sim`` runs of the benches at tt.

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
