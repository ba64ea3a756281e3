Design failures
===============

Each failure met while building the section, with its cause and the fix. Figures come from
schematic runs at the corner named.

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
