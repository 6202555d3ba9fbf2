# lunula-wake

lunula-wake is a microwatt RF envelope detector, hard IP on SKY130 for a radio
SoC. An on-off-keyed burst at -42 dBm anywhere from 2.7 to 3.9 GHz, applied to
its 50 ohm input, gives the SoC's ADC a clean envelope, so that the main
receiver can sleep. It runs from 1.62 to 1.98 V over -20 to 85 C.

There is no LNA. A lumped LC balun gives passive voltage gain into a full-wave
unbalanced source-coupled (USC) rectifier in weak inversion. Part of the input
is injected into the gates of the rectifier's tail sources, each tail driven
opposite to its own pair's small gate, so that the tails' RF current and
their own square law both add to the rectified current. A matched replica with no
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

Every figure below comes from the schematic (no layout is drawn yet), from
the CI run `signoff run signoff/detector.toml` on the committed design, at
the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C, IREF
+10%) and ff_hot (1.98 V, 85 C, low R and C, IREF -10%). The worst corner is
given. Sensitivity is an estimate: the transient step at -42 dBm scaled as a
square law to 10 dB SNR against the `.noise` output noise from 1 kHz to
1 MHz.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| sensitivity | at most -42 dBm | -46.6 dBm | ff_hot, 2.7 GHz | schematic |
| tail_injection_gain | at least 1.5 dB | 2.53 dB, of which 0.19 dB from the lattice's detuning | tt, 3.3 GHz | schematic |
| output_step (-35 dBm, 2 pF) | at least 200 mV | 214.6 mV (300.0 at tt) | ff_hot | schematic |
| offset_sigma (50 samples) | at most 60 mV | 59.2 mV | tt | schematic, mismatch run |
| rise_time (-30 dBm) | at most 3 us | 1.31 us | ss_cold | schematic |
| fall_time (-30 dBm) | at most 3 us | 1.41 us | ss_cold | schematic |
| phase_margin | at least 55 deg | 76.7 deg at 0.68 MHz | ff_hot | schematic |
| supply_power | at most 30 uW | 27.2 uW | tt | schematic |
| function_typical (OOK SNR) | at least 10 dB | 30.1 dB | tt, 3.3 GHz | schematic |
| function (OOK SNR) | at least 10 dB | 19.2 dB | ff_hot, 2.7 GHz | schematic |
| model_agreement | at most 10% | not built | | pending |
| sensitivity_stretch | at most -48 dBm | -52.0 dBm | tt, 3.3 GHz | schematic |
| monotonic_stretch | at most 1 mV | not built | | pending |

The RF transients use Gear integration with a 15 ps maximum step, which
damps the balun's resonance. A 5 ps step gave a 17% larger output step at
-42 dBm, so the RF figures above are conservative.

The offset margin is thin. A sigma from 50 samples is uncertain by about
10%, and the same circuit gave 52.3 mV in an earlier run whose netlist
listed the instances in another order, which moves the fixed-seed draws onto
other devices.

![-42 dBm OOK at 3.3 GHz](doc/ook_tt.png)

The plot is the output of the ook bench at tt and 3.3 GHz from the same CI
run (schematic): the pattern 0-1-0-1 with 4 us bits at -42 dBm.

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
every configuration in `signoff/`, prints the pending list and each bench's
wall time. On 8 cores the run behind the results table took 1624 s
(27 minutes), of which the specification's benches took 1136 s and the
planted fault 480 s. The longest single run is an ook run of 581 s.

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
