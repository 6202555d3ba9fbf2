# lunula-wake

lunula-wake is a microwatt RF envelope detector, hard IP on SKY130 for a radio
SoC. An on-off-keyed burst at -42 dBm anywhere from 2.7 to 3.9 GHz, applied to
its 50 ohm input, gives the SoC's ADC a clean envelope, so that the main
receiver can sleep. It runs from 1.62 to 1.98 V over -20 to 85 C. The IP holds
no logic. The wake-up comparator with threshold trim is the next release.

There is no LNA. A lumped LC balun gives passive voltage gain into a full-wave
unbalanced source-coupled (USC) rectifier in weak inversion. Part of the input
is injected into the gates of the rectifier's tail sources, each tail driven
opposite to its own pair's small gate, so that the tails' RF current and
their own square law both add to the rectified current. The tails carry a
small source degeneration that is bypassed at RF. A replica with no RF input,
built at four times the pairs' area, sets the baseline, and a two-stage op-amp
wired as a difference amplifier (gain 6) filters the difference and drives
2 pF. The baseline leaves the block as vref, so that the next stage reads the
envelope as out - vref.

```
          lattice_balun        rectifier_core (drawn)              difference_network + opamp (drawn)
 rfin --> L, C (Q = 10) --> inp, inn --> USC pairs 1:3 --> A --R1--+--R2 || C2--+
 50 ohm                       |          tails <-- tail_inject  RL, CL   (-) opamp --> out (2 pF)
                              +--------> (Cinj, antiphase)               (+)
                                         replica, no RF  -------> B --R1'-+--R2' || C2'-- vref
 iref --> bias --> tails, pair gates, loads, op-amp, vref
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, 50 ohm single-ended, 2.7 to 3.9 GHz, DC-blocked inside |
| out | output | envelope into up to 2 pF, baseline about 0.40 V, rises with input power |
| vref | output | the baseline, for the next stage to read out - vref; high impedance, benches load it with 20 fF |
| iref | input | 1 uA reference current sourced into the pin (tolerance 10%) |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |

## Interface requirements

| Item | Requirement |
|---|---|
| Source | 50 ohm, with about 50 fF of routing to rfin |
| Lattice inductors (off the core) | L1 23 nH and L2 12 nH, Q of 10 at 3.3 GHz, self-resonance above 17.4 GHz |
| Reference current | 1 uA into iref, within 10% |
| Loads | out up to 2 pF; vref a gate or buffered input |

The self-resonance comes from `make inductor-srf` (table in
`doc/records/inductor_srf.rst`): at 17.4 GHz the 3.9 GHz drive has lost 1 dB.

## Results

Every figure below comes from the CI run (`bash .ci/run` on a clean clone of
commit 2a7c27c, 8 cores); the CI run of commit b89e94f, with the same
circuit, gave the same figures. The rectifier core, the op-amp and the
difference network are simulated from their extracted layouts (capacitance
only) and the balun, tail_inject and bias from their schematics, at the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C, IREF +10%) and ff_hot
(1.98 V, 85 C, low R and C, IREF -10%). The worst corner is given.
Sensitivity is an estimate: the transient step at -42 dBm scaled as a square
law to 10 dB SNR against the `.noise` output noise from 1 kHz to 1 MHz.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| sensitivity | at most -42 dBm | -46.4 dBm | ss_cold, 3.9 GHz | extracted |
| tail_injection_gain | at least 1.5 dB | 1.87 dB, of which 0.16 dB from the lattice's detuning | tt, 3.3 GHz | extracted |
| output_step (-35 dBm, 2 pF) | at least 200 mV | 215.0 mV (289.5 at tt, 314.9 at ss_cold) | ff_hot | extracted |
| offset_sigma (50 samples) | at most 60 mV | 59.3 mV | tt | extracted, mismatch run |
| rise_time (-30 dBm) | at most 3 us | 1.12 us | ff_hot | extracted |
| fall_time (-30 dBm) | at most 3 us | 1.07 us | ss_cold | extracted |
| phase_margin | at least 55 deg | 86.9 deg at 0.43 MHz | ff_hot | extracted |
| supply_power | at most 30 uW | 27.1 uW | tt | extracted |
| function_typical (OOK SNR) | at least 10 dB | 30.0 dB | tt, 3.3 GHz | extracted |
| function (OOK SNR) | at least 10 dB | 18.8 dB | ss_cold, 3.9 GHz | extracted |
| model_agreement | at most 10% | not built | | pending |
| sensitivity_stretch | at most -48 dBm | -52.0 dBm | tt, 3.3 GHz | extracted |
| monotonic_stretch | at most 1 mV | not built | | pending |
| offset_sigma, `signoff/rectifier_core.toml` | at most 60 mV | 58.1 mV | tt | extracted core, other blocks schematic |
| phase_margin, `signoff/opamp.toml` | at least 55 deg | 87.3 deg | ff_hot | extracted op-amp and network, other blocks schematic |

The offset row is met on its own seed with little margin. Over four seeds of
50 samples the offset is 59.3, 44.3, 46.6 and 50.1 mV, pooled 50.4 mV
(`make offset-seeds`), so the row's seed is the highest of the four. A
fixed-seed sigma from 50 samples is uncertain by about 10%, and a change of
the extracted device order draws the mismatch on other devices. The step and
the offset share the network gain (6), so only their ratio can grow. The
attempts are in `doc/failures.rst`.

The RF transients use Gear integration with a 15 ps maximum step and reltol
1e-4. `make convergence` (commit e50a4d5, extracted, table in
`doc/records/convergence.rst`) compares the -35 dBm step with Gear at 2 ps
and reltol 1e-5, which trapezoidal integration at the same setting matches
to 0.51%. At reltol 1e-4 a finer step alone does not converge: the bias
nodes drift during the burst by an amount that grows with the number of time
points (design failure note "Newton tolerance of the RF transients"). The
correction multiplies CI's step to give the converged one:

| Carrier | tt | ff_hot |
|---|---|---|
| 2.7 GHz | 1.055 | 0.952 |
| 3.3 GHz | 1.079 (1.171 at -42 dBm) | 1.012 |
| 3.9 GHz | 1.037 | 0.945 |

CI reads low (conservative) at tt and at 3.3 GHz, and 5.0 and 5.8% high at
ff_hot at 2.7 and 3.9 GHz. Were the -42 dBm step there as high, those two
sensitivities would read 0.25 dB better than converged; every sensitivity is
at least 4.4 dB inside its limit. At the converged setting the step at
ff_hot, 3.3 GHz is 217.6 mV. Gear 15 ps at reltol 3e-5 reads 3.7% low at
tt, 3.3 GHz in 1.8 times CI's run time, so CI keeps its setting. The model bench takes its drive
correction from this table.

![-42 dBm OOK at 3.3 GHz](doc/ook_tt.png)

The plot is the output of the ook bench at tt and 3.3 GHz from the same CI
run (extracted blocks): the pattern 0-1-0-1 with 4 us bits at -42 dBm.

## Records

Runs too long for CI are make targets whose tables are committed in
`doc/records`, failures included. They ran with the drawn blocks extracted,
as in CI, the convergence record at commit e50a4d5 and the others at
d234e68, with the same circuit; the offset budget and the op-amp headroom
operating points use the schematic, whose instance names they probe.

| Target | What it records | Outcome |
|---|---|---|
| `make convergence` | the -35 and -42 dBm steps at CI's setting (Gear, 15 ps, reltol 1e-4) against Gear at 2 ps and reltol 1e-5 | CI reads low except at ff_hot at the band edges; figures and corrections above |
| `make crossings` | every binding row at ss with low R and C, ff with high R and C, sf and fs at -20 C and 1.62 V, and ff at 1.62 V and 85 C | every row met; the op-amp pair keeps at least 341 mV of vds - vdsat |
| `make supply-steps` | 20 mV supply and 5% IREF steps at ss_cold and ff_hot, power-up at ss_cold | steps within 1.8 mV; power-up settles in 17.1 us against the 20 us target |
| `make offset-seeds` | the offset run on four seeds | pooled 50.4 mV against the 50 mV target |
| `make offset-budget` | each device group's share of the offset from threshold steps (schematic) | led by the main pairs and the tails |
| `make inductor-srf` | sensitivity against the inductors' self-resonance | see the interface requirements |

Block runs of the balun, the rectifier at RF and the op-amp are in
`doc/blocks.rst`, the op-amp's own runs in `doc/opamp.rst`, and the layouts
in `doc/layout.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the
development machines and in CI. Only `SIGNOFF PASS`, the last line of
`signoff run`, means signed off. While rows are still open the run ends with
`SIGNOFF OPEN`, and every open item is listed with its reason in
`signoff/pending`. There are three configurations: `signoff/detector.toml`
(kind models, every row of the specification on the whole detector with the
drawn blocks extracted), and `signoff/rectifier_core.toml` and
`signoff/opamp.toml` (kind analog, DRC, LVS and one row on each drawn block;
the op-amp's configuration also draws and checks the difference network).

## Getting started

On a machine with the EDA tools (ngspice 45, xschem, Magic, netgen, KLayout,
signoff and the sky130A kit under `$PDK_ROOT`), these two commands do all the
set-up, Python packages included:

```
make demo     # -42 dBm OOK burst at 3.3 GHz, typical corner, on the extracted core; plot in build/ook_tt.png
make test     # tests of the measurement and record code
```

`bash .ci/run` builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`, prints the pending list and each bench's
wall time. The run behind the results table took 3557 s on 8 cores, of
which the detector's specification benches took 2258 s and its planted fault,
which reruns the tail injection row, 1272 s. That is past the 30 minute aim,
and the detector's configuration doubles signoff's time-outs. The longest
single run is an ook run of 1218 s. The CI run of b89e94f took 4609 s
(specification 2830 s, fault 1740 s), its first quarter hour sharing the
cores with the last runs of `make convergence`.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, the source of every block |
| spice | the hand-written top level, `envelope_detector` |
| layout | Magic scripts of the drawn blocks and the scripts that draw their PNGs |
| benches | ngspice decks of the specification's rows; block, op-amp, rectifier core and record decks below them |
| measure | measurement and record code run after each bench, with the plot and wall-time scripts |
| records | the sign-off configurations of the records, which run outside CI |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | design review, design failures, block, op-amp and layout notes, records |
| tests | tests of the measurement and record code; inputs in `tests/cases`, planted faults in `tests/faults` |
