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

Figures from `signoff run signoff/cutwater_image.toml` (signoff 1.6c, CI of this release), all on
the schematic with estimated wire loads. The tt column is the typical corner (1.8 V, 27 C), with
the worst of 20 or 10 mismatch samples where the row has them. The last column is the worst
over tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and
cap low). Nothing is extracted yet.

| Row | Limit | tt | Worst of three corners |
|---|---|---|---|
| image rejection, 3 to 5 MHz, worst sample | >= 25 dB (stretch 28) | 28.53 dB | 28.51 dB (ff_hot) |
| gain at 4 MHz | >= 6 dB | 18.17 dB | 17.37 dB (ff_hot) |
| gain flatness, 3 to 5 MHz | <= 3 dB | 0.82 dB | 1.40 dB (ss_cold) |
| input noise at 4 MHz | <= 45 nV/rtHz | 34.5 nV/rtHz | 38.4 nV/rtHz (ff_hot) |
| IM3, 2 x 100 mV at the output | <= -36 dBc | -53.3 dBc | -49.7 dBc (ss_cold) |
| wake time | <= 2 us (stretch 1) | 0.47 us | 0.66 us (ss_cold) |
| power-down current | <= 1 uA | 0.09 nA | 0.89 nA (ff_hot) |
| supply current at 1.8 V, 27 C | <= 0.8 mA | 0.437 mA | tt only |
| function, wanted 3.5 MHz against image 4.5 MHz | >= 25 dB | 30.8 dB | 28.5 dB (ff_hot) |
| common-mode phase margin, output node, worst sample | >= 45 deg | 63.7 deg | 63.6 deg (ss_cold) |
| common-mode phase margin, second node, worst sample | >= 45 deg | 85.6 deg | 85.5 deg (ss_cold) |
| bias start-up, worst case and sample | <= 1 us | 0.45 us | 0.54 us (ss_cold) |
| model against transistors | <= 1.5 dB | not built | listed in `signoff/pending` |

The verdict of that run is `SIGNOFF OPEN`: every row is met except the model row, which waits
for the Verilog-A model. The planted fault (start-up device left on) is caught by the startup
bench at every corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp_i, inn_i | input | I channel from the mixer, 0.9 V common mode |
| inp_q, inn_q | input | Q channel, 90 degrees behind I for the wanted signal |
| outp, outn | output | band-pass output near VDD - 0.4 V, 1 pF load per side |
| enable | input | high to run, low for power-down, CMOS levels on VDD |
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |

## Running it

On a fresh machine of the project's kind (ngspice 45, Tcl 8.6 with tcllib, the SKY130 kit under
`PDK_ROOT` and `signoff`):

```
make          # every bench of the section at tt, figures as printed
make test     # the tcltest suite, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches
at the three corners with their mismatch samples, holds each figure to the locked limits in
`signoff/cutwater_image.limits.toml`, and plants the faults listed in the configuration. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is listed in `signoff/pending`, which `make test` prints first.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file: polyphase, summer, core, gm_cell, cmfb, biquad, bias, cutwater_image |
| `benches/` | ngspice decks, one per bench, and the mixer and load fixture they share |
| `scripts/` | Tcl measurement: `measure.tcl` (curves, tones, settling, phase margin) and `post.tcl` (figures of each bench) |
| `tests/` | tcltest cases of the measurement, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and design-failure notes |
