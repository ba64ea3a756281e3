# cutwater-image

cutwater-image is the image-reject IF section of a low-IF GNSS L1 receiver on SKY130. It takes
the quadrature mixers' differential I and Q outputs at a 4 MHz IF (2 MHz channel) and hands one
image-free differential channel to the ADC driver. A two-stage passive RC polyphase network
removes the image sequence, an active summer adds its four outputs into one differential
signal, and a low-Q gm-C biquad band-limits the result. A constant-gm reference on the same
poly resistor biases the summer and the biquad, so the biquad centre follows the polyphase poles
over process and temperature. One enable pin takes the whole section down to leakage and wakes
it within a microsecond, for a tracker that sleeps between short position fixes.

```
 inp_i inn_i ──┐   ┌────────────┐  4  ┌─────────┐  2  ┌─────────────────┐
 inp_q inn_q ──┴──►│ polyphase  ├────►│ summer  ├────►│ biquad          ├──► outp outn
                   │ 2 RC stages│     │ 2 lvt   │     │ 2 integrators   │
                   │ zeros 2.575│     │ pairs,  │     │ f0 4 MHz, Q 0.7 │
                   │ 5.625 MHz  │     │ gain 3  │     │ peak +6 dB      │
                   └────────────┘     └────▲────┘     └──▲──────────▲───┘
                   └─────────── core ──────┘             │ nbias    │ vcm_ref
 enable ──────────────────────────►┌─────────────────────┴──────────┴───┐
                                   │ bias: constant-gm, start-up, enable │
                                   │ buffer, power-down, replica of the  │
                                   │ summer drop                         │
                                   └─────────────────────────────────────┘
```

## Results

Figures from `signoff run signoff/cutwater_image.toml` (signoff 1.6c) in the CI run of this
release. The polyphase network and the summer are the drawn core, extracted with capacitance
only, and the biquad and bias are their schematics with estimated wire loads between the blocks.
The tt column is the typical corner (1.8 V, 27 C), with the worst of 20 or 10 mismatch samples
where the row has them. The last column is the worst over tt, ss_cold (ss, 1.62 V, -40 C, res and
cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

| Row | Limit | tt | Worst of three corners |
|---|---|---|---|
| image rejection, 3 to 5 MHz, worst sample | >= 25 dB (stretch 28) | 28.50 dB | 28.47 dB (ff_hot) |
| gain at 4 MHz | >= 6 dB | 16.70 dB | 16.22 dB (ff_hot) |
| gain flatness, 3 to 5 MHz | <= 3 dB | 0.90 dB | 1.46 dB (ss_cold) |
| input noise at 4 MHz | <= 45 nV/rtHz | 38.3 nV/rtHz | 42.0 nV/rtHz (ff_hot) |
| IM3, 2 x 100 mV at the output | <= -36 dBc | -51.2 dBc | -46.1 dBc (ss_cold) |
| wake time | <= 2 us (stretch 1) | 0.46 us | 0.66 us (ss_cold) |
| common-mode overshoot at wake (own row) | <= 20 % | 0.008 % | 0.020 % (ss_cold) |
| power-down current | <= 1 uA | 0.13 nA | 0.95 nA (ff_hot) |
| supply current at 1.8 V, 27 C | <= 0.8 mA | 0.431 mA | tt only |
| function, wanted 3.5 MHz against image 4.5 MHz | >= 25 dB | 31.1 dB | 28.6 dB (ff_hot) |
| common-mode phase margin, output node, worst sample | >= 45 deg | 63.0 deg | 62.8 deg (ss_cold) |
| common-mode phase margin, second node, worst sample | >= 45 deg | 85.5 deg | 85.5 deg (tt) |
| bias start-up, worst case and sample | <= 1 us | 0.45 us | 0.54 us (ss_cold) |
| model against transistors | <= 1.5 dB | not built | listed in `signoff/pending` |

signoff words each of these rows "met on the schematic", because the biquad and the bias are
simulated from their schematics. Its notes name those blocks, and the core in every bench is the
extracted netlist.

The verdict of that run is `SIGNOFF OPEN`: every row is met, and only the model row stays open
until the Verilog-A model exists. The planted faults (start-up device left on, cmfb without its
sum preset) are caught by the startup and wake_cm_overshoot rows.

The drawn core has a configuration of its own, `signoff/core.toml`, which holds it to the image
rejection row on the extracted netlist between the schematic bias and biquad. Its run in the same
CI ends `SIGNOFF PASS`: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS
matched, worst extracted sample 28.47 dB over three corners and 20 samples, and the planted layout
fault (stage-2 resistor row drawn at the load length) caught by LVS and by that row.

Outside CI, `make crossings`, `make findings` and `make montecarlo` run every bench at the five
crossings of process, supply, temperature and passives, the review's corner cases, and 200
mismatch samples of the extracted core at each corner. Every row holds at every crossing, and no
sample of the 600 falls under 28 dB (worst 28.47 dB). The records are in `doc/corners.rst`.

## Core layout

![core layout](doc/core_layout.png)

The core is 179.1 by 208.5 um (37,349 um2, `signoff run signoff/core.toml`). Sixteen C1 units form
a Latin square with every phase's units symmetric about the centre, the four C2 units are
mirrored in a row beneath, dummies close the array, and the resistor rows are interleaved ABCD
DCBA. Every group of phase wires has a vss shield between each two wires. The summer pairs are
split ABBA between their tails. `doc/core_layout.rst` gives the floor plan and the extracted
coupling between phases.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp_i, inn_i | input | I channel from the mixer, 0.9 V common mode |
| inp_q, inn_q | input | Q channel, 90 degrees behind I for the wanted signal |
| outp, outn | output | band-pass output near VDD - 0.4 V, 1 pF load per side |
| enable | input | high to run, low for power-down, CMOS levels on VDD |
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |

## Running it

On a fresh machine of the project's kind (ngspice 45, Magic, Netgen, KLayout, Tcl 8.6 with
tcllib, the SKY130 kit under `PDK_ROOT` and `signoff`):

| Target | What it does |
|---|---|
| `make` | every bench of the section at tt, figures as printed |
| `make test` | the tcltest suite, the core layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core from `layout/core.tcl` into `build/core.gds` |
| `make picture` | redraws `doc/core_layout.png` from that GDS |
| `make crossings` | every bench once at each crossing, table in `doc/corners/` |
| `make findings` | the review's corner cases (rejection at the passives crossings, noise shares, headroom) |
| `make montecarlo` | 200 mismatch samples of irr on the extracted core at each corner |

`.ci/run` installs what is missing and calls `make test`. The last three targets take a few
minutes each on 8 cores and are not part of CI.

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
at the three corners with their mismatch samples, holds each figure to the locked limits in
`signoff/cutwater_image.limits.toml` and `signoff/core.limits.toml`, checks the drawn core's DRC,
LVS and extraction, and plants the faults listed in the configurations. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
`signoff/pending`, which `make test` prints first.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file: polyphase, summer, core, gm_cell, cmfb, biquad, bias, cutwater_image |
| `layout/` | `core.tcl`, the Magic script that draws the core, and the picture generator |
| `benches/` | ngspice decks, one per bench, and the mixer and load fixture they share |
| `scripts/` | Tcl measurement: `measure.tcl` (curves, tones, settling, phase margin, overshoot, headroom, noise shares), `post.tcl` (figures of each bench) and `corners.tcl` (tables of the corner runs) |
| `corners/` | the crossing corners and review benches, kept out of CI |
| `tests/` | tcltest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design review, design-failure notes, core layout and corner records |
