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
     - the baseline, for the next stage to read out - vref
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

The self-resonance is the one at which the worst carrier (3.9 GHz) has lost
1 dB of sensitivity (``make inductor-srf``, ``doc/records/inductor_srf.rst``).
No catalogue chip inductor of these values comes near it: wire-wound 0402
parts of 10 to 12 nH are listed with a minimum self-resonance of 5.5 GHz. At a
6 GHz self-resonance the inductor record shows the gate drive falling 6.3 dB
at 3.3 GHz and 7.9 dB at 3.9 GHz, which puts the worst-case sensitivity near
-38.5 dBm, outside the specification. The IP therefore needs inductors with
little self-capacitance (integrated or custom parts), and a lattice designed
for catalogue inductors is a mode of a later release. Every figure below uses
the specification's inductor model, Q = 10 with no self-capacitance.

Results
-------

RESULTS

Sensitivity error budget
------------------------

BUDGET

Plots
-----

PLOTS

Sensitivity against frequency and output against input power
-------------------------------------------------------------

These come from the Verilog-A model, which carries the fine frequency sweeps
and the power sweep up to -15 dBm (the monotonic_stretch row). The model is
not built yet (``signoff/pending``, items model and
detector:spec:model_agreement), so this section holds no figure. When its
records land, this section takes their tables from ``doc/records`` and their
PNGs: sensitivity from 2.7 to 3.9 GHz at each corner, and the output step
against input power from the sensitivity level to -15 dBm.

Logic
-----

The IP holds no logic. The wake-up comparator with threshold trim behind out
and vref is the next release, so no logic bench, flow, timing check or logic
fault applies to this one.
