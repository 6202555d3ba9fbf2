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
     - ``make crossings`` (ss and ff with opposite passives, sf and fs
       cold at 1.62 V, ff hot at 1.62 V, each at the IREF end that hurts
       it most)
   * - 8
     - A replica node slower than A turns a 10 mV supply dip into a 40 to
       100 mV output excursion, and a late IREF leaves the output railed for
       about 110 us.
     - margin, false wake-ups
     - Main and replica paths are built and filtered alike, CL and CL'
       return to RL's rail, and bias lines are RC-filtered.
     - ``make supply-steps``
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
     - The model's gate drive against carrier is fitted at each corner from
       an AC sweep of the whole detector, 2.5 to 4.1 GHz, and the model's
       A - B at -35 dBm is held to a node-A transistor run at 2.7 and at
       3.9 GHz, within 10%, as rows of their own. The model bench on commit
       f41a47a reads 1.5% and 4.1% at worst.
     - rows model_node_a_2p7g and model_node_a_3p9g of the model bench

Offset budget
-------------

The offset budget is run, not worked by hand. ``make offset-budget`` steps
the threshold of each device (or the sheet resistance of each resistor) in
turn, takes the shift of out - vref, multiplies it by the device's sigma from
the kit's matching constants, and sums each group and then the groups in
quadrature, beside the mismatch run. Its table is
``doc/records/offset_budget.rst``. The main pairs and the tails lead, then
the replica pairs; every other group is under 7 mV at the output.

Review of the first circuit
---------------------------

The landed first circuit was read as at a design review, with runs on the
schematic at ss_cold, ff_hot and the cold crossings. Its findings (C1 to C9)
and those of a review of the revised plan (D1 to D5) are closed by the runs
named below. The figures are in the README's results table and in
``doc/records``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Offset sigma of 59.2, 50.7, 50.1 and 58.6 mV on four seeds; the
       tails make 29% of the output noise power too.
     - no margin on offset_sigma
     - Tails degenerated by 30 kOhm (gm Rs about 0.7) with a 0.5 pF RF
       bypass, load sources degenerated, replica pairs at four times the
       area and the main pairs' current density, network gain re-centred
       to 6.
     - offset row; ``make offset-seeds`` (pooled over four seeds on the
       extracted core, in ``doc/records/offset_seeds.rst``);
       ``make offset-budget``
   * - C2
     - The -35 dBm step at ff_hot falls 4.4% for 5 fF more on each common
       source, and 2 fF was an underestimate.
     - output_step once extracted
     - Wire loads from a first draft of the pair array; every row now runs
       on the extracted core. The RF nets were redrawn for low capacitance
       (common sources 12 fF, gates 13 fF, tail-gate lines 9 fF) and the
       lattice retuned on that core.
     - step row on the extracted core; the attempts are in
       ``doc/failures.rst``
   * - C3
     - CI's Gear 15 ps transients read the -35 dBm step 7% low at tt.
     - figures of record
     - CI keeps its setting where it reads low; the correction is recorded
       per frequency and corner.
     - ``make convergence`` against Gear 2 ps at reltol 1e-5: CI reads low
       except at ff_hot at the band edges; figures and corrections in the
       README
   * - C4
     - The op-amp input pair sat at the edge of triode at ss_cold and in
       triode at sf, -20 C, 1.62 V.
     - offset and gain at the slow corners
     - Op-amp PMOS load made wide and short, nodes A and B lower through
       the load sources' smaller share (see P1).
     - ``make opamp-headroom``; crossings record
   * - C5
     - Inductors with self-capacitance lose 9 dB of gate drive.
     - sensitivity on a real inductor
     - The inductor model has a self-capacitance parameter (0 in the
       rows); the self-resonance needed for at most 1 dB of loss is an
       interface requirement in the README.
     - ``make inductor-srf``
   * - C6
     - A 5% IREF step moved out by 15.9 mV, as much as a -42 dBm burst.
     - false wake-ups
     - The baseline leaves the block as the port vref and the next stage
       reads out - vref.
     - ``make supply-steps``
   * - C7
     - A 20 mV supply step gave -12.6 mV at out; the main and replica gates
       had different bias impedances.
     - false wake-ups
     - Replica gates fed through the same 200 kOhm and 1.3 pF as the main
       gates; op-amp compensation returned for supply rejection.
     - ``make supply-steps``; ``make opamp-supply-step``
   * - C8
     - Start-up of 50 to 80 us at ss_cold through 9.8 pF DC blocks.
     - blind after power-up
     - DC blocks of 1.3 pF (25 x 25 um), and the replica gate capacitors
       with them, with the lattice retuned. At 3.2 pF the bias took 33.7 us.
     - power-up run in ``make supply-steps``
   * - C9
     - The replica added 46% of the output noise power.
     - error budget term over
     - The replica pairs' fourfold area cuts their 1/f noise; the datasheet
       budget is not written yet.
     - pending (datasheet)
   * - D1
     - An RF bypass keeps only the tails' RF steering; their own square law
       falls by 1 + gm Rs, so gm Rs = 2 costs the tail injection row.
     - tail_injection_gain
     - Split measured first (block run at 3.3 GHz): at gm Rs about 2 the
       injection fell from 2.80 to 1.69 dB in the block, so Rs is 30 kOhm
       (gm Rs about 0.7).
     - tail_injection row; the split is in ``doc/failures.rst``
   * - D2
     - An nfet_01v8_lvt op-amp pair lowers the pair's vds further.
     - C4's repair fails
     - No lvt pair.
     - ``make opamp-headroom``
   * - D3
     - CI would reach 75 to 90 minutes with extraction and a model bench of
       six RF transients per corner.
     - CI aim
     - Budget by configuration; the drawn blocks' rows are short (offset
       mismatch run, loop).
     - wall time per bench printed by CI
   * - D4
     - A layout fault that keeps connectivity is not caught.
     - faults check
     - The layout fault is a gate-to-source MIM wired to the wrong pair,
       which LVS catches. The circuit fault that moves the model draws C2
       and C2' at a quarter of their value, which moves the fitted time
       constant; the loop row catches it (42.6 deg at tt against 55), not
       model_agreement.
     - faults checks of ``signoff/rectifier_core.toml`` and
       ``signoff/detector.toml``
   * - D5
     - Gear's damping depends on frequency and corner, so one correction
       over-corrects the band edges.
     - model and datasheet
     - Convergence recorded at 2.7, 3.3 and 3.9 GHz at tt and ff_hot. Its
       references turned out not converged, so the model bench calibrates
       the model's drive to CI's setting instead, from the gate amplitude
       of its own transistor runs at each carrier, and prints the converged
       model beside it.
     - ``make convergence``; model bench

Review of the repairs
---------------------

The repairs were reviewed before they were built, by hand and with
single-device operating points, from the specification and the changed plan
alone. Their rows are numbered P1 to P4, so that E1 to E10 below keep the
numbers of the review of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With A lowered by 135 mV at tt and 165 mV at ss_cold, the op-amp's
       input common mode is about 1.01 V at ss_cold, and the pair keeps
       only 81 mV of vds - vdsat there and 12 mV at sf, -20 C, 1.62 V,
       because the PMOS 4/1 mirror needs 1.14 to 1.17 V of Vsg when cold.
     - op-amp headroom
     - The op-amp's PMOS load was widened and shortened (see
       ``doc/opamp.rst``).
     - ``make opamp-headroom``; crossings record
   * - P2
     - A pfet_01v8 8/8 at 0.25 uA has gm of 3.0 to 4.7 uS, so 0.54 MOhm
       gives gm R of only 1.5 to 2.8; the diode at 1 uA would need R/4.
     - wrong stated figure, small offset cost
     - Every load-source unit, diode units included, has its own 800 um
       resistor (about 0.75 MOhm, gm R about 2.9 at tt); the diode is four
       such units.
     - offset row; ``make offset-budget``
   * - P3
     - A 100 fF bypass against the tail's 15.6 fF Cgs lets the source follow
       the gate by 12%, costing about 0.27 dB of injection.
     - tail_injection_gain
     - Cs of 0.5 pF (16 x 16 um). The block run gave 10.95 against
       11.09 mV for 0.1 and 0.5 pF, a 1.3% difference.
     - tail_injection row
   * - P4
     - vref and out settle with different time constants, so the peak of
       out - vref during a supply or IREF step is about 12 to 14 mV; 4 mV at
       the peak would need about 10 uA more in the op-amp.
     - false wake-ups
     - C2' sits across R2' as C2 across R2. The record gives both the peak
       and the value settled 2 us after the step against 4 mV.
     - ``make supply-steps``

Review of the drawn core and of the plan for its CI
---------------------------------------------------

The drawn core's CI runs and waveforms were read as at a design review, and one reviewer
read the plan for cutting CI by hand. The rows keep the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - CI took 3,557 to 4,609 s on 8 cores and about 20,000 CPU-seconds
       of ngspice, and the injection fault reran a 5 us two-detector
       bench alone.
     - nothing lands on a 2-core machine
     - Sensitivity and tail injection read a 0.25 us RF run against a
       probe current, step runs 3.5 us, burst 6 us and ook 11.5 us. The
       ook bits are set by a 4 to 6% overshoot that takes 3.1 us to
       settle at ss_cold, so ook stays about twice its 3,000 CPU-second
       share. After Cc and C2 were resized ook runs 8.2 us, step 2.9 us and
       burst 5.3 us, and CI (commit 363730b) took 1540 s and 7,574 s of ngspice.
     - CI's printed run time per bench and CPU per configuration
       (.ci/run, measure/walltime.py); ``make lengths``
   * - E2
     - The record runner (measure/records.py, measure/runs.py) started
       signoff, scheduled and retried jobs, parsed its logs and judged
       crossing figures.
     - a runner and judge beside the sign-off
     - Deleted with its tests. Each record is a make target of signoff
       sim calls on records/*.toml, whose stretch rows hold every
       recorded figure, and measure/record_table.py formats
       spec/values.csv.
     - ``make offset-budget``, ``make supply-steps``, ``make agreement``,
       ``make recovery`` and ``make lengths`` regenerated through
       signoff; tests/test_record_table.py
   * - E3
     - After a -30 dBm burst out - vref undershoots by 59 mV at tt and
       stays outside 7 mV for 3.1 us, 122 mV and 4.5 us after -20 dBm.
     - the envelope is not clean after a strong burst
     - The cause is the op-amp's slew: the summing node is not held while
       the output falls, A follows it through R1, and the charge left on
       C2 makes the undershoot. The rectifier's nodes and bias lines are
       back within 0.2 us. At -20 dBm B moves with the op-amp's positive
       input, not with a shared bias line. With Cc of 0.72 pF and C2 of
       0.12 pF, sized for settling and recovery together, every -30 dBm
       target is met (at most 4.8 mV and 2.38 us). After -20 dBm the
       first stage stays saturated for about 0.9 us, and the record reads
       up to 36.5 mV and 4.42 us. A class AB sink alone does not remove
       that time (scratch attempt 6), so the next architecture must keep
       the op-amp out of saturation and waits for its review. Open in
       signoff/pending (recovery).
     - ``make recovery``; design failure notes "Recovery after strong
       bursts"
   * - E4
     - The offset row reads 59.3 mV of 60 on CI's seed and moves with the
       extracted device order.
     - offset_sigma margin
     - The resized Cc and C2 keep every device of the drawn blocks, and
       only the network's extracted order moved: 59.31 mV on the row's
       seed, and 59.35, 44.33, 46.59 and 50.05 mV over four seeds (pooled
       50.41). The recovery attempt that redrew the op-amp read 60.26 mV and
       was not kept.
     - offset row; ``make offset-seeds`` after every redraw
   * - E5
     - A short transient that reads A alone counts A's unheld load and
       bias moves.
     - false pass of sensitivity
     - The benches read A - B from 0.2 to 0.25 us and divide it by the
       change of A - B that a 20 nA probe current out of A makes in the
       same window of a run without RF, times that probe's settled out -
       vref.
     - ``make agreement``
   * - E6
     - The long runs drift with the number of time points at reltol 1e-4.
     - a method judged against a wrong reference
     - At reltol 1e-4 the short benches read 0.37 to 0.41 dB better than
       the long runs at reltol 1e-5, so the short benches run at reltol
       1e-5, where they agree with the long runs within 0.02 dB. At
       ff_hot, 2.7 GHz reltol 1e-5 is itself not converged and reads 0.98
       dB better than reltol 1e-7 (-44.67 dBm, still met), which the README
       states beside CI's figure; the model's sensitivity record reads
       -44.55 dBm there. The record was made again
       after Cc and C2 were resized, and agrees as before (within 0.015
       dB on every point, the gain and the fault).
     - ``make agreement``
   * - E7
     - The budget holds only if every sensitivity point switches and the
       model keeps 2,500 CPU-seconds.
     - the model does not fit
     - Every sensitivity point switched (nine runs about 540 CPU-seconds),
       but ook keeps the total over budget, see E1.
     - CI's printed run time per bench
   * - E8
     - Tail injection is a difference of two sensitivities, so two 0.3 dB
       errors can move it 0.6 dB.
     - false pass or fail of tail_injection_gain and its fault
     - The short gain agrees with the 5 us runs at reltol 1e-5 within
       0.015 dB on the design (2.80 dB) and on the planted fault (0.74
       dB, 0.76 dB below the row), before and after Cc and C2 were
       resized.
     - ``make agreement``
   * - E9
     - A record configuration in signoff/ would put its rows into CI, and
       schematic records need --schematic.
     - records in CI, or records with no figures
     - Record configurations stay in records/. The offset budget and the
       op-amp headroom run with ``signoff sim --schematic``.
     - the record make targets
   * - E10
     - Catalogue inductors of the specified values resonate near 5 to 6
       GHz, far below the 17.4 GHz that the lattice needs.
     - the IP cannot be built with real inductors at the specified
       sensitivity
     - Not addressed yet. The specification's inductor model stands for
       the rows, and the lattice for catalogue inductors is later work.
     - ``make inductor-srf``

Findings from converged runs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The ook bench's setting reads the -42 dBm band-edge steps high, so
       the datasheet's OOK SNR at 2.7 and 3.9 GHz stood up to about 10 dB
       above the sensitivity rows' estimate.
     - false datasheet figures
     - Withdrawn, and taken from the sensitivity rows.
     - sensitivity rows
   * - F2
     - CI's step bench reads the -35 dBm step about 7% high at the fast
       process; converged, the step at ff, 1.62 V, 85 C with 0.9 uA read
       199.9 mV.
     - output_step missed at a crossing
     - Injection capacitors of 11 x 11 um; the row is judged on converged
       runs.
     - ``make convergence``
