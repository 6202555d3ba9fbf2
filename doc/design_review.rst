Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a failing case worked by
hand, with its severity, the change that answers it and the run that covers
it. No limit of the specification was eased. A second set of cases (R1 and
R2) came later from another reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At 1 uA the pair's common source has a conductance of about 39 uS,
       the admittance of 2 fF at 3.3 GHz. A 10 fF source node puts a pole
       near 0.6 GHz and the quasi-static conversion drops by about 4 dB.
     - blocks sensitivity and output_step
     - Each gate is tied to its pair's common source by MIM capacitors in
       the ratio 1:N, and the source junction is kept small. With the
       injection below, 3.3 GHz now converts 2.3 dB better than 100 MHz.
     - ``make rectifier-rf`` (100 MHz against 3.3 GHz), sensitivity and
       step benches
   * - 2
     - Tail injection that relies on the tail's RF current steering the
       pair gives 0.0 to 0.3 dB, against 1.5 dB.
     - blocks tail_injection_gain
     - The case held for the first cut (1.08 dB). The gate-to-source MIMs
       were then shrunk to 1 x 1 um, so the tails' RF current steers the
       pairs again, and each tail is driven opposite to its own pair's
       small gate, where this term adds to the tail's square law. Node A is
       fed by the small drains. 2.53 dB at typical.
     - tail_injection bench, which also prints the share due to the
       lattice's detuning
   * - 3
     - With R1 taken from node A, node A's RL-CL pole and the megohm
       network's body capacitance sit inside the op-amp loop, giving 18 to
       39 degrees of phase margin.
     - blocks phase_margin
     - CL only removes the carrier and its pole stays above five times the
       crossover. The envelope filter is C2 across R2, which also cancels
       the summing-node pole. Crossover near 1 MHz.
     - loop bench on the whole detector, broken at the op-amp output
   * - 4
     - A two-inductor lattice into a capacitive gate is one resonance. The
       gate drive at the band edges is 5 to 6 dB below that at 3.3 GHz.
     - blocks sensitivity and function at 2.7 and 3.9 GHz
     - Budget from the worst in-band drive. A third inductor across the
       rectifier inputs is allowed, and the tails may double within the
       power row.
     - ``make balun-drive`` at the three frequencies, loaded by the core;
       sensitivity and function rows
   * - 5
     - Offset over step is the mismatch current at A over the rectified
       current at -35 dBm, whatever G and RL are. Four small pairs alone
       give 34 to 90 mV.
     - blocks offset_sigma
     - Pairs on nfet_01v8, -35 dBm near the compression knee, budget split
       by term (see below). No output servo, because the replica sets the
       baseline and the row is before trim.
     - offset bench (50 samples)
   * - 6
     - A 0.2 V baseline over a 0.1 V floor clips about 2 of 50 samples, and
       the clipped estimate reads 4% low.
     - false pass of offset_sigma
     - Baseline of at least 0.35 V. The offset measurement fails any sample
       whose output lies within 50 mV of a rail.
     - offset bench; ``tests/test_measure_offset.py``
   * - 7
     - A rise of 2.2 us at typical reaches 3.0 us with fast transistors,
       85 C, high passives and IREF at 0.9, a crossing that no CI corner
       shows.
     - margin on rise_time and fall_time
     - Typical target of 1.9 us including the C2 pole.
     - crossings run (not built yet, on the pending list)
   * - 8
     - A replica node slower than A turns a 10 mV supply dip into a 40 to
       100 mV output excursion, and a late IREF leaves the output railed for
       about 110 us.
     - margin, false wake-ups
     - Main and replica paths are built and filtered alike, CL and CL'
       return to RL's rail, and bias lines are RC-filtered.
     - supply and IREF step runs (not built yet, on the pending list)
   * - 9
     - ngspice keeps its maximum step through idle bits, so the CPU budget
       grows with simulated time, and extraction adds devices.
     - CI time
     - Benches are budgeted by simulated time, ook uses 0-1-0-1 with 4 us
       bits, and the fault sits on a short row.
     - wall time of each bench, printed by CI
   * - R1
     - With the tail's RF current absorbed by the gate-to-source
       capacitors, the injection ratio is 1 + 1/(4(1-p)(1-2p)) with
       p = 1/(N+1): 1.49 dB at N = 6 and less for larger N, before any
       coupling loss.
     - blocks tail_injection_gain
     - N = 3 and Cinj about seven times the tail's gate capacitance. The
       first cut still gave 1.08 dB, because the capacitors take most of
       the tails' RF current as the case says. The fix is that of finding 2.
     - tail_injection bench
   * - R2
     - A model with no frequency response gives the same step at 3.9 GHz as
       at 3.3 GHz and still passes an agreement row checked only at
       3.3 GHz.
     - false pass of model_agreement
     - The model is not built yet. Its gate drive against frequency must be
       fitted from an AC sweep of the balun loaded by the rectifier at each
       corner, and it must also be checked against the sensitivity runs at
       2.7 and 3.9 GHz.
     - on the pending list with the model

Offset budget
-------------

Offset over step is the mismatch current at A over the rectified current,
whatever the transimpedance, so each term is given as a current at A and as
its share at ``out`` through the 2.13 MOhm from A to ``out`` at typical (the
-35 dBm step of 300 mV over the 140.7 nA of ``make rectifier-rf``). Only the
total comes from a mismatch run. The terms are hand analysis from the device
areas, with Avt of 3.4 mV um for nfet_01v8 and about 4.5 mV um for
pfet_01v8, and were not run one at a time.

.. list-table::
   :header-rows: 1

   * - Term
     - Current at A (nA, 1 sigma)
     - At out (mV)
     - Source
   * - Four pairs, main against replica
     - 15.0
     - 32
     - hand analysis
   * - Four tails, share p = 1/4 to A
     - 16.7
     - 36
     - hand analysis
   * - Two load sources (8/8, 0.4 uA)
     - 3.7
     - 8
     - hand analysis
   * - RL against RL'
     - 0.6
     - 1
     - hand analysis
   * - Op-amp, input offset 1.9 mV times (1 + G)
     -
     - 10
     - hand analysis
   * - Network ratio times the common mode
     -
     - 2
     - hand analysis
   * - Root sum of squares
     - 
     - 50
     - hand analysis
   * - Whole detector, 50 samples
     - 27.8
     - 59.2
     - mismatch run, offset bench at tt

A sigma from 50 samples is uncertain by about 10%. An earlier run of the
same circuit, whose netlist listed the instances in another order, gave
52.3 mV. The tails and the pairs dominate, so they are where the margin
must come from.
