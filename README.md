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

## Datasheet

Ports, operating conditions, the interface requirements (source, inductors
with their Q and self-resonance, reference current, loads), the results at
every corner, the sensitivity error budget and the plots are in the
datasheet, [doc/datasheet.rst](doc/datasheet.rst). The Verilog-A model, its
equations and its fit are in [doc/model.rst](doc/model.rst).

## Results

Every binding row of the specification is met at every corner, on the
extracted rectifier core, op-amp and difference network (capacitance only)
with the balun, tail_inject and bias from their schematics, and so are the
model's rows. The figures at each corner are in the datasheet's results table.
The output step row is judged on converged runs (`make convergence`, table in
`doc/records/convergence.rst`), because CI's step bench does not converge the
rectified DC. Converged, the step is 210.8 mV at the least of every corner and
crossing, at ff, 1.62 V, 85 C, low R and C with IREF 0.9 uA.
The CI run of commit a494443 (`bash .ci/run` on a clean clone, 8 cores)
ended SIGNOFF PASS on all three configurations, with both planted circuit
faults of the detector caught. The two analog configurations judge a drawn block with
the other blocks from their schematics: the offset of
`signoff/rectifier_core.toml` reads 58.1 mV (at most 60) and the phase margin
of `signoff/opamp.toml` 98.2 deg at worst (at least 55). signoff labels the
detector's rows "met on the schematic", because the balun, tail_inject and
bias are schematics.

The offset row is met on its own seed with little margin, and that seed is
the highest of four (`make offset-seeds`, table in
`doc/records/offset_seeds.rst`). A fixed-seed sigma from 50 samples is
uncertain by about 10%, and a change of the extracted device order draws the
mismatch on other devices. The step and the offset share the network gain
(6), so only their ratio can grow. The attempts are in `doc/failures.rst`.

### How the RF benches run

Sensitivity and tail injection are estimates from short runs. The chain from
node A to out is linear at the envelope's frequencies, so each bench runs its
-42 dBm RF transient for 0.25 us only (Gear, 15 ps maximum step, reltol
1e-5) and reads the change of A - B from 0.2 to 0.25 us. A second transient
of the same deck, without RF, draws a 20 nA probe current out of A. The RF
change over the probe's change in the same window, times the probe's settled
out - vref, is the step that the rectified current settles to. That step is
scaled as a square law to 10 dB SNR against the `.noise` output noise from
1 kHz to 1 MHz. Tail injection does the same with and without the injection
capacitors, and its planted fault reruns this bench (0.64 dB on the patched
copy). `make agreement` (table in `doc/records/agreement.rst`, made before
the injection capacitors were resized) compares the short benches with the
5 us runs that they replace. At reltol 1e-5 they agree
within 0.02 dB at tt, 3.3 GHz, ss_cold, 3.9 GHz and ff_hot, 2.7 GHz, and
within 0.015 dB on the injection gain of the design and of its fault. At
reltol 1e-4 the short and the long runs alike read 0.35 to 0.41 dB better
and the injection gain 0.9 dB lower, which is why the former figures (-46.4
dBm, 1.87 dB) differ. Reltol 1e-5 is not converged at ff_hot, 2.7 GHz, where
reltol 1e-7 read -44.67 dBm against -45.65 dBm at 1e-5 on that circuit,
still within the row. The converged figure is the one to design with there.
On the present circuit CI's bench reads -45.85 dBm and the model's
sensitivity record, with the converged drive, -44.95 dBm. A short bench at
reltol 1e-6 would cost about 2.3 times as much at that point, which CI's
budget does not hold.

The step, burst and ook benches are whole-chain transients at Gear 15 ps and
reltol 1e-4, each as long as its settling needs (`make lengths`, table in
`doc/records/lengths.rst`). With Cc of 0.72 pF and C2 of 0.12 pF every -42
and -35 dBm edge settles within 2% about 2.2 us after the edge at ss_cold,
with under 1% of overshoot (3 to 6% and 3.1 us before these were resized;
design failure note "Overshoot designed out of the chain"). The ook bench
runs an idle lead of 0.4 us and then the bits 1-0-1 of 2.6 us, and its SNR
lies within 0.1 dB of the former 16 us pattern at every corner and carrier.
Its setting (Gear, 15 ps, reltol 1e-4) is not converged at -42 dBm and reads
the band edges high, so the datasheet takes the OOK SNR at 2.7 and 3.9 GHz
from the sensitivity rows instead.
The step bench runs 2.9 us and reads within 0.4% of a 5 us run at its own
setting, which leaves the rectified DC unconverged: against the converged
runs it reads the step 6 and 12% low at tt and ss_cold and 0.7% high at
ff_hot. The burst
bench ends 2.4 us after a 2.8 us burst, past the slowest fall of the
crossings (ff with high R and C), with the rise and fall of the 8 us run.

`make convergence` runs the step bench's deck at Gear, reltol 1e-6 and a
3 ps maximum step (a hundredth of the carrier period) for 4.1 us, or 4.7 us
at the two corners that settle slowest, at every corner and crossing. Each
run moves by under 0.1% in its last 0.3 us, and halving the maximum step at
the crossing with the smallest step moves it by 0.15%. A converged step run
costs about 40 minutes of one core, so it stays out of CI. The model bench
calibrates the model's drive to CI's setting from the gate amplitude of its
own transistor runs.

![-42 dBm OOK at 3.3 GHz](doc/ook_tt.png)

The plot is the output of the ook bench at tt and 3.3 GHz from the lengths
record's run on commit ba4dcf5 (extracted blocks): an idle lead of 0.4 us and
the bits 1-0-1 of 2.6 us at -42 dBm.

### Recovery after a strong burst

After a 4 us burst at -30 dBm the envelope is back within 7 mV of its
baseline 2.06, 2.38 and 1.81 us after the burst, with at most 4.8 mV of
undershoot, at tt, ss_cold and ff_hot (`make recovery`, table in
`doc/records/recovery.rst`, extracted), so a weak burst that follows it is
seen. After -20 dBm it undershoots by 36.5, 10.1 and 33.4 mV and takes 4.36,
4.20 and 4.42 us, against the targets of 10 mV and 4 us. The output then
stands at the supply with the op-amp's first stage saturated for about
0.9 us after the burst, and only then slews down, while the summing node is
not held and C2 keeps a charge. Resizing Cc and C2 met the -30 dBm targets
(59.1 mV and 3.10 us at tt before). The six attempts are in
`doc/failures.rst`. A class AB sink alone does not shorten the saturation,
so the next step is an output architecture that keeps the op-amp out of it,
after its review.

## Records

Runs too long for CI are make targets. The Verilog-A model carries the fine
sweeps and the long train: each of its records fits the model at its corner
with the model bench's own fit (block runs with the drawn blocks extracted,
about 150 CPU-seconds) and then runs the compiled model alone, with the
converged drive of the AC sweep. Each runs its benches with
`signoff sim` on a configuration in `records/`, whose stretch rows hold every
recorded figure, and `measure/record_table.py` writes its table in
`doc/records` from the runs' `spec/values.csv`, naming its run. The drawn
blocks are extracted, as in CI; the offset budget and the op-amp headroom
operating points take the schematic, whose instance names they probe. The
injection capacitors were resized in commit c561bc2, and the convergence,
crossings, recovery, budget, compression, inductor self-resonance, model and
datasheet tables were made on that circuit. The agreement and lengths tables
compare settings and run lengths on the circuit before it (commits 9b7bafd
and d7c2b26) and were not made again. The offset seeds, the offset budget and
the supply steps were made before it too. The first two are DC runs, which
the injection capacitors do not reach, and the offset row reads the same
59.3 mV on both circuits.

| Target | What it records | Outcome |
|---|---|---|
| `make agreement` | the short sensitivity and tail injection benches against the 5 us runs, at reltol 1e-4 and 1e-5 | within 0.015 dB at reltol 1e-5; see above |
| `make lengths` | the shortened step, burst and ook benches against their former lengths at every corner | see above |
| `make recovery` | undershoot and recovery after 4 us bursts at -30 and -20 dBm at every corner | -30 dBm targets met, -20 dBm targets missed; see above |
| `make convergence` | the -35 dBm step of CI's bench against converged runs at every corner and crossing | 210.8 mV at the least (ff, 1.62 V, 85 C, IREF 0.9 uA); CI's bench reads 12% low to 1.5% high |
| `make crossings` | every binding row but the OOK rows at ss with low R and C, ff with high R and C, sf and fs at -20 C and 1.62 V, and ff at 1.62 V and 85 C with IREF 1.1 and 0.9 uA | every row met, sensitivity -45.6 dBm at worst (ff with high R and C, 3.9 GHz); the op-amp pair keeps at least 341 mV of vds - vdsat |
| `make supply-steps` | 20 mV supply and 5% IREF steps at ss_cold and ff_hot, power-up at ss_cold | steps within 1.8 mV; power-up settles in 17.2 us against the 20 us target |
| `make offset-seeds` | the offset run on four seeds | pooled 50.4 mV against the 50 mV target |
| `make offset-budget` | each device group's share of the offset from threshold steps (schematic) | led by the main pairs and the tails, 50.9 mV in all against the 48.4 mV of the mismatch run |
| `make inductor-srf` | sensitivity against the inductors' self-resonance | see the interface requirements |
| `make budget` | the sensitivity error budget at ff_hot, 2.7 GHz and tt, 3.3 GHz, and its spread over 20 mismatch samples | closes on the sensitivity within 0.001 dB; see the datasheet |
| `make datasheet-corners`, `make datasheet-ook` | every row of the detector at each of its corners and carriers | the datasheet's results table |
| `make compression` | the transistors' output at -15 dBm at every corner | the output stands at the supply (1401, 1176 and 1625 mV above its baseline at tt, ss_cold and ff_hot) |
| `make model-sensitivity` | the model's sensitivity from 2.5 to 4.1 GHz in 10 MHz steps at every corner, beside the transistors' rows | -44.95 dBm at worst from 2.7 to 3.9 GHz (ff_hot, 2.7 GHz), -43.10 dBm at worst from 2.5 to 4.1 GHz (ff_hot, 2.5 GHz) |
| `make model-transfer` | the model's settled output from -60 to -15 dBm at every corner | no fold-back; clipped near the supply from about -28 dBm |
| `make model-ook` | 1000 seeded bits of 4 us at -42 dBm with seeded output noise, ss_cold, 3.9 GHz | no bit missed by a threshold halfway between the levels; the closest reading 1.7 mV from it |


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

`bash .ci/run` builds everything (the model with OpenVAF), runs the tests
and then `signoff run` on every configuration in `signoff/`, prints the
pending list, the CPU of each configuration's processes and the ngspice run
time of each bench. The run of commit a494443 on a clean clone took 1541 s on
8 cores, within the 1,800 s budget. Its ngspice runs took 8,888 s in all,
within the 10,500 CPU-seconds of the budget with the model, and the
detector's configuration 8,878 CPU-seconds:

| Bench | Runs | ngspice s | Share of the budget |
|---|---|---|---|
| ook | 7 | 4406 | 3000 |
| model (fit and comparison, sequential ngspice runs) | 3 | 1459 | 2500 |
| burst | 3 | 1172 | 1500 |
| step | 3 | 856 | 1000 |
| sensitivity | 9 | 530 | 1000 |
| tail_injection with its fault | 2 | 350 | 400 |
| offset, loop with the C2 fault, power and the analog configurations | 110 | 115 | 1100 |

Without the model the runs took 7,429 s, within the 8,000 CPU-seconds of
that share. The same benches took 8,575 s in the CI run of commit 077923d,
so single runs vary by about 15% between CI runs on this machine
(`signoff/pending`, ci-budget). The longest single run is an ook run of
827 s. ook stays over its share because each run costs about its carrier
frequency times its RF-on time.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells, the source of every block |
| spice | the hand-written top level, `envelope_detector` |
| model | the Verilog-A model of the detector, compiled by OpenVAF |
| layout | Magic scripts of the drawn blocks and the scripts that draw their PNGs |
| benches | ngspice decks of the specification's rows; block, op-amp, rectifier core and record decks below them |
| measure | measurement code run after each bench, the record table formatter, and the plot and run-time scripts |
| records | the sign-off configurations of the records, which run outside CI, and the introductions of their tables |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | design review, design failures, block, op-amp and layout notes, records |
| tests | tests of the measurement and record code; inputs in `tests/cases`, planted faults in `tests/faults` |
