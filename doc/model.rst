Verilog-A model
===============

The model (``model/envelope_detector.va``, module ``envelope_detector_model``,
ports ``env``, ``out``, ``vref`` and ``vss``) takes the open-circuit EMF
amplitude of the 50 ohm source on ``env``, in volts peak, so that the
available power is V(env)^2 / 400 W. The carrier is a parameter. OpenVAF
compiles it into ``build/model/envelope_detector.osdi`` (``make model``, part
of ``make all``), and a deck loads it with ``pre_osdi``.

Equations
---------

The model follows the chain block by block:

- Gate drive: ``vg = drive_cal * drive_peak * (fin/drive_f0)^drive_tilt * V(env) / sqrt(1 + drive_q^2 (fin/drive_f0 - drive_f0/fin)^2)``.
- Rectifier: ``A - B = conv_gain * vg^2`` below the knee, saturating at
  ``conv_gain * conv_knee^2`` with the sharpness ``conv_order``.
- Difference amplifier: ``chain_gain * (A - B)``, clipped at ``out_swing``
  with the sharpness ``out_order``, through one pole ``tau``.
- Output: ``out = vref_dc + offset`` plus that rise, and ``vref = vref_dc``.
- Noise: a white and a 1/f source on the pole's node, so that the time
  constant shapes them as it shapes the signal.

Both bends are monotonic, so the output cannot fold back at any input. A - B
falls under RF, so conv_gain and chain_gain are both negative and their
product is positive.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Taken from
   * - drive_peak, drive_f0, drive_q, drive_tilt
     - V/V, Hz, 1, 1
     - AC sweep of the whole detector at its operating point, |inp - inn| per volt of EMF, 2.5 to 4.1 GHz
   * - drive_cal
     - 1
     - 1 for the converged drive; the bench's comparison sets it to CI's transient drive over the AC drive
   * - conv_gain, conv_knee, conv_order
     - V/V^2, V, 1
     - node-A transient at 3.3 GHz, levels of -50 to -15 dBm, summing node and output held at their operating point
   * - chain_gain, out_swing, out_order
     - V/V, V, 1
     - DC sweep of a probe current out of A in the whole detector without RF
   * - tau
     - s
     - 10-90% rise of out - vref for a 20 nA probe step, over ln 9
   * - vref_dc, offset
     - V
     - the same run before the probe step
   * - noise_white, noise_flicker
     - V^2/Hz, V^2
     - ``.noise`` at out, fitted through the pole and scaled to the chain's rms noise from 1 kHz to 1 MHz

The plain resonance, the square law with a soft knee and a tanh clip were
tried first and missed the transistors, as the design failure notes record.

Model bench
-----------

The command bench ``model`` of ``signoff/detector.toml`` runs
``python3 -m measure.model_bench`` once a corner. It writes its decks into the
run folder with the corner's header and cells, runs ngspice on them one after
another, fits, and writes ``model_parameters.json``. Any ngspice error, a run
over 600 s or a fit outside its tolerance (drive 3%, conversion 10%) fails the
bench. Other tools reuse ``fit_corner`` (block runs and fit) and ``compare``
(the transistor transients and the model) from ``measure.model_bench``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
     - CPU at tt (s)
   * - chain
     - AC sweep, DC probe sweep, probe step, ``.noise``; whole detector
     - 6.1
   * - staircase
     - node A at 3.3 GHz, 40 ns without RF and 70 ns at each level, Gear 15 ps, reltol 1e-5
     - 132.8
   * - edges
     - node A at -35 dBm, 2.7 and 3.9 GHz, as the staircase
     - 66.8
   * - chain_step
     - ``benches/step.sp`` at 3.3 GHz, keeping the gate drive
     - 312.6
   * - model
     - the compiled model on the step bench's loads: power sweep, step, ``.noise``
     - 0.1

Node A settles with a single time constant of about 40 ns, so each level is
carried to its settled value from the means of its last three 10 ns windows.
A level that moves by a growing or alternating amount is refused.

CI's transients (Gear, 15 ps) damp the balun's resonance, so the bench
calibrates the model's drive to CI's setting. drive_cal at 3.3 GHz is the
gate amplitude of the step run over the AC drive for the same EMF, and at 2.7
and 3.9 GHz that of the node-A runs. The comparison uses the calibrated model
and prints the converged one (drive_cal = 1) beside it.

Results
-------

Runs of ``signoff sim signoff/detector.toml model -j 3`` on commit c561bc2,
with the rectifier core, op-amp and difference network extracted and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - -35 dBm step, transistors (mV)
     - 289.3
     - 306.0
     - 215.9
   * - -35 dBm step, model with CI's drive (mV)
     - 271.4
     - 288.1
     - 204.9
   * - step_error_pct, limit 10
     - 6.17
     - 5.84
     - 5.13
   * - -35 dBm step, converged model (mV)
     - 304.2
     - 340.9
     - 213.1
   * - A - B error at 2.7 GHz (%)
     - 1.45
     - 0.65
     - 1.14
   * - A - B error at 3.9 GHz (%)
     - 4.62
     - 3.83
     - 4.90
   * - drive_cal at 2.7, 3.3, 3.9 GHz
     - 1.003, 0.945, 0.984
     - 1.003, 0.919, 0.983
     - 1.003, 0.980, 0.977
   * - fold-back up to -15 dBm (mV)
     - 0
     - 0
     - 0
   * - rms noise 1 kHz to 1 MHz, chain and model (uV)
     - 1940, 1940
     - 2044, 2044
     - 1805, 1805
   * - bench CPU (s)
     - 456
     - 449
     - 458

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - drive_peak
     - 5.026
     - 4.899
     - 5.111
   * - drive_f0 (GHz)
     - 3.286
     - 3.177
     - 3.386
   * - drive_q
     - 4.112
     - 3.954
     - 4.278
   * - drive_tilt
     - -0.441
     - -0.405
     - -0.479
   * - conv_gain (V/V^2)
     - -16.24
     - -21.55
     - -11.23
   * - conv_knee (V)
     - 0.242
     - 0.181
     - 0.327
   * - conv_order
     - 3.34
     - 2.50
     - 3.74
   * - chain_gain
     - -5.939
     - -5.952
     - -5.900
   * - out_swing (V)
     - 1.401
     - 1.176
     - 1.625
   * - out_order
     - 40
     - 40
     - 40
   * - tau (us)
     - 0.544
     - 0.627
     - 0.477
   * - vref_dc (V)
     - 0.3934
     - 0.4373
     - 0.3480
   * - offset (mV)
     - 5.73
     - 6.80
     - 7.33
   * - noise_white (V^2/Hz)
     - 5.47e-12
     - 4.88e-12
     - 5.35e-12
   * - noise_flicker (V^2)
     - 3.04e-7
     - 4.63e-7
     - 1.80e-7

The op-amp clips abruptly at the supply, so the fitted out_order stops at its
bound of 40 at every corner.

The model with CI's drive reads 5.1 to 6.2% below CI's step at every corner,
although its drive is that of the same run. Before the injection capacitors
were resized (commit c561bc2) it read 7 to 8.5% below. We split the 7.0% at
tt of that circuit with two node-A runs at -35 dBm and 3.3 GHz made outside
the bench with its decks (tt, the code of commit f41a47a): one of 110 ns at
reltol 1e-4 and one of 0.8 us at reltol 1e-4.

- The 70 ns levels read A - B about 1.5% low. A - B goes on rising slowly
  after the first time constant (46.42 mV carried from 70 ns, 47.12 mV
  after 0.4 us at reltol 1e-4). Levels of 100 ns would gain only 0.6%.
- A node-A run at reltol 1e-4, the step bench's setting, reads A - B about
  2% higher per volt squared of gate drive than one at reltol 1e-5.
- The step run's settled output over chain_gain is 48.94 mV of A - B at a
  gate drive of 54.44 mV, 3.9% more than the settled node-A run at the same
  reltol and drive (47.12 mV at 54.45 mV). We have not found the cause.
- The conversion fit reads 1.1% high at -35 dBm, and the model's step is
  0.5% short of its settled value where the step bench reads it.

The long runs of the agreement record also read the sensitivity 0.35 to
0.41 dB better at reltol 1e-4 than at 1e-5, so CI's step figure is high in
the rectifier by about as much as its damped drive reads low. On the
present circuit the converged model (drive_cal = 1) reads 304.2, 340.9 and
213.1 mV at tt, ss_cold and ff_hot, within 1.5, 1.8 and 0.6% of the
converged transistor runs of ``make convergence`` (308.9, 347.0 and
214.4 mV), while CI's step lies 6.3 and 11.8% below those at tt and ss_cold
and 0.7% above at ff_hot.
