# lunula-wake

lunula-wake is a microwatt RF envelope detector, hard IP on SKY130 for a radio
SoC. An on-off-keyed burst at -42 dBm anywhere from 2.7 to 3.9 GHz, applied to
its 50 ohm input, gives the SoC's ADC a clean envelope, so that the main
receiver can sleep. It runs from 1.62 to 1.98 V over -20 to 85 C.

There is no LNA. A lumped LC balun gives passive voltage gain into a full-wave
unbalanced source-coupled (USC) rectifier in weak inversion. Part of the input
is injected into the gates of the rectifier's tail sources, which adds the
tails' own square-law term to the rectified current. A matched replica with no
RF input sets the baseline, and a two-stage Miller op-amp wired as a
difference amplifier filters the difference and drives 2 pF.

```
          lattice_balun        rectifier_core                      difference_network + opamp
 rfin --> L, C (Q = 10) --> inp, inn --> USC pairs 1:3 --> A --R1--+--R2 || C2--+
 50 ohm                       |          tails <-- tail_inject  RL, CL   (-) opamp --> out (2 pF)
                              +--------> (Cinj, antiphase)               (+)
                                         replica, no RF  -------> B --R1'-+--R2' || C2'-- vbase
 iref --> bias --> tails, pair gates, loads, op-amp, vbase
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm single-ended, 2.7 to 3.9 GHz, DC-blocked inside |
| out | output | envelope into up to 2 pF, baseline about 0.41 V, rises with input power |
| iref | input | 1 uA reference current sourced into the pin (tolerance 10%) |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on the
development machines and in CI. Only `SIGNOFF PASS`, the last line of
`signoff run`, means signed off. While rows are still open the run ends with
`SIGNOFF OPEN`, and every open item is listed with its reason in
`signoff/pending`.

## Getting started

On a fresh machine with the EDA tools (ngspice 45, xschem, signoff and the
sky130A kit under `$PDK_ROOT`):

```
python3 -m pip install numpy scipy pytest matplotlib
make demo     # -42 dBm OOK burst at 3.3 GHz, typical corner; plot in build/ook_tt.png
make test     # tests of the measurement code and the schematic generators
```

`bash .ci/run` builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, and in `cells/generate` the scripts that wrote the generated ones |
| spice | the hand-written top level, `envelope_detector` |
| benches | ngspice decks of the specification's rows, and block decks in `benches/blocks` |
| measure | measurement code run after each bench, with the plot and wall-time scripts |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design failures and block notes |
| tests | tests of the measurement code; inputs in `tests/cases` |
