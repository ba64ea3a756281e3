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

RESULTS_TABLE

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
