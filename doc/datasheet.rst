lunula-wake envelope detector
=============================

lunula-wake is a microwatt RF envelope detector, hard IP on SKY130 for a radio
SoC. It turns an on-off-keyed burst at -42 dBm, anywhere from 2.7 to 3.9 GHz,
into a baseband envelope for the SoC's ADC, so that the main receiver can sleep.
There is no LNA. A lumped LC lattice balun gives passive voltage gain into a
full-wave unbalanced source-coupled rectifier in weak inversion (pairs 1:3),
and part of the input is injected into the gates of the rectifier's tail
sources through two capacitors. A replica rectifier with no RF input sets the
baseline, and a two-stage Miller op-amp wired as a difference amplifier
(gain 6) filters the difference and drives 2 pF. The baseline leaves the block
as vref, so that the next stage reads the envelope as out - vref. Every bias
comes from the 1 uA reference current through mirrors.

The rectifier core, the op-amp and the difference network are drawn and are
simulated from their extracted layouts. The balun, the injection capacitors
and the bias block are simulated from their schematics, and the balun's two
inductors stay off the chip.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm single-ended, 2.7 to 3.9 GHz, DC-blocked inside
   * - out
     - output
     - envelope, baseline about 0.40 V, rises with input power
   * - vref
     - output
     - the baseline, for the next stage to read out - vref (high impedance)
   * - iref
     - input
     - reference current sourced into the pin
   * - vdd
     - supply
     -
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C

The corners of the results below pair the process with the supply,
temperature, passives and IREF that hurt it: tt (1.8 V, 27 C), ss_cold
(1.62 V, -20 C, high R and C, IREF +10%) and ff_hot (1.98 V, 85 C, low R and
C, IREF -10%). The crossings of these ranges are in
``doc/records/crossings.rst``.

Interface requirements
----------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - Source
     - 50 ohm, with about 50 fF of routing to rfin. The SoC owns the pad and its ESD.
   * - Lattice inductors
     - L1 23 nH and L2 12 nH, Q of 10 at 3.3 GHz (series resistance 47.7 and
       24.9 ohm), self-resonance above 17.4 GHz
   * - Reference current
     - 1 uA into iref, within 10%
   * - Load on out
     - the ADC's input, up to 2 pF
   * - Load on vref
     - a gate or a buffered ADC input (the benches use 20 fF)

The self-resonance is set by the worst carrier (3.9 GHz), which loses 1 dB of
sensitivity at 17.2 GHz in the AC sweep of ``make inductor-srf`` at tt
(commit c561bc2, table in ``doc/records/inductor_srf.rst``), so 17.4 GHz
holds it with a little margin. No catalogue chip
inductor of these values comes near it. The review of the drawn core (finding
E10) found wire-wound 0402 parts of 10 to 12 nH listed with a self-resonance
of 5.5 GHz at least, and, from the inductor record's sweep, about -38.5 dBm of
worst-case sensitivity at a 6 GHz self-resonance, outside the specification.
The IP therefore needs inductors with little self-capacitance, and a lattice
designed for catalogue inductors is later work. Every figure below uses the
specification's inductor model, Q = 10 with no self-capacitance.

Results
-------

Every figure below is from ``make datasheet-corners`` and ``make
datasheet-ook`` on commit c561bc2, except the output step and the rows marked
"model bench". These targets run each bench of ``signoff/detector.toml`` with
``signoff sim`` at the corners and carriers of its rows, as CI does, and
``doc/records/corners.rst`` holds their table. The output step is the
converged run of ``make convergence`` on the same commit
(``doc/records/convergence.rst``), because CI's step bench (Gear, 15 ps,
reltol 1e-4) leaves the rectified DC unconverged. It reads the step 6 and 12%
low at tt and ss_cold and 0.7% high at ff_hot. The
rectifier core, the op-amp and the difference network are their extracted
layouts (capacitance only) and the balun, tail_inject and bias their
schematics. Sensitivity and tail injection are estimates from ``.noise`` and
the probe-scaled 0.25 us RF run (README, "How the RF benches run"), and the
OOK SNR takes its noise from ``.noise`` as well.

.. list-table:: Results, extracted drawn blocks
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Sensitivity, 2.7 GHz
     - at most -42 dBm
     - -47.7
     - -49.6
     - -45.9
   * - Sensitivity, 3.3 GHz
     - at most -42 dBm
     - -52.0
     - -52.2
     - -50.9
   * - Sensitivity, 3.9 GHz
     - at most -42 dBm
     - -46.4
     - -46.3
     - -46.3
   * - Tail injection gain, 3.3 GHz
     - at least 1.5 dB
     - 2.86 (0.57 from the lattice's detuning)
     - \-
     - \-
   * - Output step, -35 dBm, 3.3 GHz, 2 pF (converged)
     - at least 200 mV
     - 308.9
     - 347.0
     - 214.4
   * - Offset sigma, 50 samples, before trim
     - at most 60 mV
     - 59.3
     - \-
     - \-
   * - Rise time, -30 dBm, 10 to 90%
     - at most 3 us
     - 1.32
     - 1.48
     - 1.12
   * - Fall time, -30 dBm, 90 to 10%
     - at most 3 us
     - 1.14
     - 1.34
     - 1.00
   * - Phase margin, 2 pF
     - at least 55 deg
     - 103.7 (1.07 MHz)
     - 102.3 (1.50 MHz)
     - 98.0 (0.74 MHz)
   * - Supply power, no RF, 1.8 V, 27 C
     - at most 30 uW
     - 27.1
     - \-
     - \-
   * - OOK SNR, -42 dBm, 3.3 GHz
     - at least 10 dB
     - 30.7
     - \-
     - \-
   * - OOK SNR, -42 dBm, 2.7 GHz
     - at least 10 dB
     - withdrawn
     - withdrawn
     - withdrawn
   * - OOK SNR, -42 dBm, 3.9 GHz
     - at least 10 dB
     - withdrawn
     - withdrawn
     - withdrawn
   * - Model agreement, -35 dBm step (model bench)
     - at most 10%
     - 6.17
     - 5.84
     - 5.13
   * - Model against node A, -35 dBm, 2.7 GHz (model bench)
     - at most 10%
     - 1.45
     - 0.65
     - 1.14
   * - Model against node A, -35 dBm, 3.9 GHz (model bench)
     - at most 10%
     - 4.62
     - 3.83
     - 4.90
   * - Model fold-back up to -15 dBm, stretch (model bench)
     - at most 1 mV
     - 0
     - 0
     - 0

The ook bench's setting (Gear, 15 ps, reltol 1e-4) is not converged at
-42 dBm and reads the band edges high, so the OOK SNR there is withdrawn. The
sensitivity rows give it: 10 dB plus twice the margin in dB.

A dash marks a corner at which the row is not specified (the offset is a
mismatch run at typical, supply power is specified at 1.8 V and 27 C, and
tail injection at typical). The idle output sits at 0.399 V at tt (power run), with nodes A and B at
1.364 and 1.365 V. The smallest converged output step of every corner and
crossing is 210.8 mV, at ff, 1.62 V, 85 C, low R and C with IREF 0.9 uA
(halving the maximum step moves it by -0.15%). The sensitivity at ff_hot,
2.7 GHz is the row's worst case. Its reltol of 1e-5 is not converged there:
on the circuit before the injection capacitors were resized, the same bench
read -45.65 dBm at reltol 1e-5 and -44.67 dBm at reltol 1e-7 (``make
agreement``, table in ``doc/records/agreement.rst`` on commit 9b7bafd), still
within the row, and the resize moved the reltol 1e-5 figure by 0.2 dB. The offset row is met on its seed with little margin, and over four seeds it pools
to 50.4 mV (``doc/records/offset_seeds.rst``). The stretch row of -48 dBm at
3.3 GHz, typical, reads -52.0 dBm. The crossings of the corners are in
``doc/records/crossings.rst`` and the recovery after strong bursts, whose
-20 dBm targets are missed, in ``doc/records/recovery.rst``.

Sensitivity error budget
------------------------

The sensitivity is split at the worst corner and carrier of the CI run
(ff_hot, 2.7 GHz) and at typical, 3.3 GHz, by ``make budget`` (table and
method in ``doc/records/budget.rst``, runs on commit c561bc2). Each column
builds the sensitivity up from an ideal detector, which receives every watt of
available power in its rectifier core and sees only the core's own noise.
Losses then add in dB, and each noise term adds 10 log10 of the rms noise
ratio, in the order of the table. The extracted core renumbers its devices, so
there the whole core is the ideal detector's noise, and the schematic runs
split it between the main path, the replica and the core's bias.

.. list-table:: Sensitivity budget at -42 dBm (dBm for the first and last rows, dB between)
   :header-rows: 1

   * - Term
     - ff_hot, 2.7 GHz, extracted
     - ff_hot, 2.7 GHz, schematic
     - tt, 3.3 GHz, extracted
     - tt, 3.3 GHz, schematic
   * - Ideal detector
     - -62.64
     - -63.88
     - -63.33
     - -65.12
   * - Mismatch at rfin
     - 6.84
     - 9.73
     - 0.02
     - 1.71
   * - Inductor loss (Q = 10)
     - 8.82
     - 7.63
     - 10.40
     - 9.35
   * - Gate feed resistors
     - 0.87
     - 0.86
     - 0.69
     - 0.66
   * - Replica noise
     - in the ideal
     - 1.22
     - in the ideal
     - 1.15
   * - Amplifier and bias noise
     - 0.26
     - 0.26
     - 0.19
     - 0.19
   * - Source and balun resistor noise
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Sum of the terms
     - -45.85
     - -44.19
     - -52.03
     - -52.06
   * - Sensitivity read by the same run
     - -45.85
     - -44.19
     - -52.03
     - -52.06

Every column closes within 0.001 dB, because the devices' noise, each
integrated by ngspice over 1 kHz to 1 MHz, adds up to the output noise that
the sensitivity bench integrates. The ideal detector is derived from the run's
own step, so this closure shows that every device is counted exactly once. It
does not test the matching loss, which comes from an AC run at the operating
point. The transient's gate drive at -42 dBm lies within 0.13 dB (in
sensitivity) of the AC run's in every column. The extracted figures equal the
results table's (-45.9 and -52.0 dBm).

We read the budget as follows.

- The matching loss is the largest term, 16.5 dB at ff_hot, 2.7 GHz and
  11.1 dB at typical, 3.3 GHz, extracted. The core's input is about 65 kOhm
  differential (25.3 mV of gate drive in the AC run for -53.1 dBm delivered,
  tt, extracted), so the lattice's loaded Q is high and Q = 10 inductors burn
  9 to 10.5 dB of what enters, against the 1.0 dB of the plan's budget. At
  the band edge the single resonance adds 6.8 dB of mismatch.
- The feed resistors that bring vg to the gates (res_high_po, 220 um) take
  another 0.7 to 0.9 dB, which the plan's budget does not hold.
- The rectifier itself is far better than the plan assumed. Behind a lossless
  lattice (the ideal plus the mismatch) it reads -55.8 dBm at ff_hot,
  2.7 GHz and -63.3 dBm at typical, 3.3 GHz, extracted, against the plan's
  -47.5 dBm at the worst band edge. That margin pays for the inductor loss.
- The replica's noise costs 1.22 and 1.15 dB on the schematic, against the
  1.0 dB that the plan gives to the replica's noise and mismatch together.
  The main and replica paths hold 57% and 43% of the core's noise power at
  ff_hot (main pairs 1.07 mV rms at out, tails 0.62 mV, load 0.34 mV; replica
  pairs 0.86 mV, tails 0.62 mV, load 0.34 mV). The extracted core's noise
  (1.70 mV) is within 0.03 dB of the schematic core's, so the split carries
  over to the extracted figures.
- The amplifier, the network and every bias cost 0.19 to 0.26 dB, inside the
  plan's 0.5 dB. The 50 ohm source, the IREF source and the balun's resistors
  add nothing that shows at two decimals (11 uV rms at out, against 1.8 mV).
  The balun's DC blocks keep its series resistors' noise from the gates at
  baseband.

Mismatch moves the sensitivity very little. Over 20 mismatch samples at
typical, 3.3 GHz (extracted, seed 0) the sensitivity has a sigma of 0.037 dB,
while the probe-scaled step spreads by 2.8% and the output noise by 2.4%
(sigma over mean). The sensitivity spreads far less than either, so the two
move together, as they would through the gain from node A to out that they
share. The offset that mismatch makes (the offset row) shifts the baseline
without changing the step over the noise.
The replica's mismatch therefore enters the budget through the sensitivity's
spread, which is negligible, and the replica's share is its own noise. The
mismatch run draws every device of the detector, so the replica's part of
the 0.037 dB can only be smaller.

Plots
-----

The loop gain of the whole detector, broken at the op-amp output, at the
three corners, from the loop runs of ``make datasheet-corners`` (commit
c561bc2, extracted op-amp and network):

.. image:: loop.png

The offset of the 50 mismatch samples of the offset row (tt, seed 0,
extracted core), from the offset runs of ``make datasheet-corners`` (commit
c561bc2):

.. image:: offset_histogram.png

The sensitivity budget above, as a waterfall from the ideal detector, from the
runs of ``make budget`` (commit c561bc2):

.. image:: budget.png

The output of the ook bench at tt and 3.3 GHz (extracted blocks), from the
lengths record's run on commit ba4dcf5: an idle lead of 0.4 us and the bits
1-0-1 of 2.6 us at -42 dBm.

.. image:: ook_tt.png

``make datasheet-plots`` draws the first three from the runs named above, and
their titles give the commit on which they were drawn. The
layouts of the drawn blocks, from ``make rectifier-core-png``, ``make
opamp-png`` and ``make difference-network-png`` (notes in ``doc/layout.rst``
and ``doc/opamp.rst``):

.. image:: rectifier_core_layout.png

.. image:: opamp_layout.png

.. image:: difference_network_layout.png

Sensitivity against frequency and output against input power
-------------------------------------------------------------

These come from the Verilog-A model (``doc/model.rst``), which carries the
fine frequency sweeps and the power sweep up to -15 dBm. Each record fits the
model at its corner from that corner's block runs, with the drawn blocks
extracted, and runs it with the converged drive of the AC sweep. The rows
marked "model bench" in the results table come from the model bench of
``signoff/detector.toml`` (``signoff sim signoff/detector.toml model`` on
commit c561bc2). Its model has its drive calibrated to CI's transient setting
and reads 5.1 to 6.2% below the transistors' step, against the 10% of the
row.

Sensitivity against carrier from ``make model-sensitivity`` (table in
``doc/records/model_sensitivity.rst``, runs on commit c561bc2). The poorest
point from 2.7 to 3.9 GHz is -44.95 dBm at ff_hot, 2.7 GHz, and from 2.5 to
4.1 GHz -43.10 dBm at ff_hot, 2.5 GHz:

.. image:: records/model_sensitivity.png

Settled out - vref against input power at 3.3 GHz from ``make
model-transfer`` (table in ``doc/records/model_transfer.rst``, runs on commit
c561bc2). The output is monotonic at every corner and clips near the supply
from about -28 dBm. The transistors at -15 dBm (``make compression``, table in
``doc/records/compression.rst``, extracted) stand at the supply, and their
rise above the baseline lies within 1 mV of the model's rise (its level less
its offset) at each corner:

.. image:: records/model_transfer.png

A train of 1000 seeded bits of 4 us at -42 dBm with seeded output noise, at
ss_cold and 3.9 GHz (``make model-ook``, table in
``doc/records/model_ook.rst``). By the sensitivity rows the lowest OOK SNR of
the transistors is at ff_hot, 2.7 GHz. A threshold halfway
between the levels misses no bit, which bounds the miss rate to about 3e-3:

.. image:: records/model_ook.png

Logic
-----

The IP holds no logic. The wake-up comparator with threshold trim behind out
and vref is the next release, so no logic bench, flow, timing check or logic
fault applies to this one.
