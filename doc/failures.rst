Design failures
===============

Each failure met during design, with its cause and the fix. Figures are from
schematic simulations at the corner named.

Rectifier and balun
-------------------

Pair gate bias above the mirror's compliance at ss_cold
   The ibg pin sat at 1.293 V at 1.62 V supply, above the vdd - 0.35 V that
   the bias block's pfet mirror needs. Two standard-threshold diodes were
   stacked. The bottom diode is now an nfet_01v8_lvt, which gives 1.18 V.

Tail gate capacitance cancelled the injection
   Tails of 10/1 have about 44 fF of gate capacitance. With Cinj this added
   52 fF at each input and cost about 1.7 dB of gate drive, as much as the
   injection gained. The tails are now 10/0.5 (about 22 fF) with a Cinj of
   150 fF.

Slow drift of the megohm nodes in RF transients
   With the default trapezoidal integration the bias lines, vg and node A
   drifted by tens of nA equivalent over a few microseconds at 3.3 GHz, and
   results changed when a second circuit shared the deck. Every RF deck now
   runs Gear integration with reltol 1e-4, and the bias filter resistors
   were cut from 240 kOhm to about 50 kOhm.

Averaged drain current depended on the time step
   An average of the RF drain current over a window moved with the step
   size. The rectifier block deck now reads the settled step of
   v(b) - v(a) and divides it by the impedance at A from an AC run.

CL pole too low
   A 3 x 3 um CL put the RL-CL pole at 4.3 MHz, below five times the loop
   crossover. A 2 x 2 um CL gives 5.07 MHz, which leaves no margin for the
   extracted body capacitance of RL.

Tail injection of 1.08 dB in the first cut
   With 2.2 x 2.2 um gate-to-source MIMs the sources held at RF, so only
   the tails' own square law was left, and the coupling loss through Cinj
   took it below the 1.5 dB row (1.08 dB in the whole detector). The MIMs
   were shrunk to 1 x 1 um, which lets the tails' RF current steer the
   pairs, and the injection capacitors were moved so that each tail is
   driven opposite to its own pair's small gate. With the old orientation
   this term subtracts (-3.85 dB at equal drive in a block run with 10/2
   tails). 2.53 dB now.

Step against offset
   The output step and the offset share the transimpedance from A to out,
   so their ratio is set by the rectified current over the mismatch
   current. The first cut gave 58 nA at ff_hot against 27 nA of mismatch,
   so no gain met both the 200 mV step at every corner and the 60 mV
   sigma. Smaller gate-to-source MIMs (more drive), longer loads and the
   injection fix raised the current to 99 nA at the same mismatch. The
   network gain went from 2.5 to 4 and RL from 1.0 to 1.1 MOhm, which puts
   the step at 214.7 mV at ff_hot and the sigma at 52.3 mV. Attempts that
   did not help: pairs on nfet_01v8_lvt (mismatch), pairs of 5/0.5, N = 4
   (injection), and larger tails (their gate capacitance costs drive).

ngspice deck traps
   A node named ``gt`` parses as an operator, ``$&vec[i]`` fails inside
   echo, and ``reset`` drops the save list. Nodes were renamed, values are
   copied with ``let`` first, and the save list is given again after a reset.

Tail degeneration against tail injection
   The rectifier-only run at 3.3 GHz (tt, through the balun, settled
   B - A with and without tail_inject) split the injection. With the tails
   undegenerated the -42 dBm step was 14.26 mV with injection and 7.49 mV
   without (2.80 dB). With 87 kOhm in each tail source (gm Rs about 2)
   and a 0.5 pF bypass it fell to 11.09 mV (1.69 dB), and with 130 kOhm
   to 10.80 mV (1.58 dB), which would leave the whole detector near or
   under the 1.5 dB row. About two thirds of the injection is the tails'
   own square law, which the degeneration divides, so the tails take
   30 kOhm (gm Rs about 0.7). A bypass of 0.1 pF instead of 0.5 pF cost
   1.3% of the step.

Larger pairs detune the balun
   Pair units of 5/2 (twice the area, for 1/sqrt(2) of the mismatch)
   added so much gate capacitance that the -35 dBm step fell from 73 to
   9 mV in the block run. Retuning the lattice for them left 12 mV of
   worst in-band drive against 15.2 mV, a net loss in step over offset.
   The main pairs stay 5/1. The replica, which takes no RF, got the
   larger units instead (10/2, four times the area at the same current
   density), which took the offset from 37.3 to 32.2 mV at a gain of 4.

Wire loads from the draft pair array
   The first draft of the pair array gave 12.3 fF on each common source
   and 18 to 19 fF on the gates, against the 2 and 5 fF estimated. At a
   gain of 4 the -35 dBm step fell from 256 to 158 mV at tt (168 to 128 mV
   at ff_hot). Retuning the lattice for the gate load (L1 21.5 nH, L2
   10.3 nH) recovered the drive (25.9 mV at 3.3 GHz, 15.2 mV at the band
   edges) and the step to 196 mV at tt and 143 mV at ff_hot.

Step over offset after the repairs
   The step and the offset share the gain, so only their ratio counts.
   With the draft wire loads it is 143 mV at ff_hot over 32.2 mV (4.4),
   where the targets of 230 mV and 48 mV need 4.8. The gain of 6 puts the
   figures near 215 and 48 mV on the schematic.

Balun detuned by the extracted core
   The lattice tuned for the draft wire loads gave 18.5, 20.5 and 10.7 mV
   of gate drive at 2.7, 3.3 and 3.9 GHz into the extracted core
   (``make balun-drive``), against 15.2, 25.9 and 15.2 mV into the draft.
   The extracted gates carry more than the draft's wiring: the tail-gate
   lines, each loaded through its injection capacitor, coupled to each
   other by 10.7 fF in antiphase. The tail-gate lines were separated by a
   vss lane (0.1 fF left) and the lattice was retuned on the extracted
   core (L1 18.0 nH, L2 9.3 nH).

Output step at ff_hot on the extracted core
   The -35 dBm step at ff_hot misses the 200 mV row on the extracted core.
   The attempts, each a whole-detector step run at ff_hot, 3.3 GHz:

   1. Tails degenerated (gm Rs about 0.7), load sources degenerated, replica
      pairs at four times the area, gain 6, on the schematic with the draft
      wire loads: 214.8 mV, offset 48.4 mV on the row's seed (schematic).
   2. The same circuit on the extracted core, with the lattice retuned on
      it: 155.4 mV. The rectified current at -35 dBm is 69.9 nA against
      140.7 nA in the first circuit (``make rectifier-rf``); the extracted
      gates take 14% of the drive power and the common sources, with twice
      the source junction of the schematic and 16 fF of wiring, most of the
      rest.
   3. Gain 7 with the tail-gate lines decoupled: 189.2 mV, but the offset
      rose to 63.8 mV on the row's seed, over its 60 mV row.

   4. The RF nets redrawn for low capacitance (tail-gate lines 28 to 9 fF,
      common sources 16 to 12 fF, gates 19 to 13 fF, one source strip for
      two fingers) and the lattice retuned on that core (L1 23 nH, L2
      12 nH, C1 6.0 x 6.0 um, DC blocks 25 x 25 um). The rectified current
      at -35 dBm rose from 69.9 to 89.2 nA (``make rectifier-rf``), and the
      step at ff_hot to 215.0 mV at gain 6 (``signoff sim
      signoff/detector.toml step --corner ff_hot`` on commit fd46a99), which
      meets the row. The offset row reads 59.3 mV on its seed on the same
      commit, against 44.3 to 50.1 mV on the other three seeds.

   Two more levers were tried on the extracted core of 858b082 with the
   lattice retuned for each, in block runs of the rectifier at 3.3 GHz and
   -35 dBm with the netlist edited. Main pair devices of half the width
   raised the drive from 54.6 to 63.1 mV but the rectified current only
   from 89.2 to 102.2 nA, since -35 dBm then sits past the square-law
   region, while the main pairs' share of the offset grows by the square
   root of 2. Doubling the tail degeneration cut the rectified current to
   65.6 nA, for about 11% less offset. Neither helps the step over the
   offset, so the pairs stay 5/1 and the tails 30 kOhm.

   The design's targets of 220 mV at ff_hot and of 50 mV for the offset
   pooled over four seeds stay missed after these attempts. The best
   figures are 215.0 mV in the CI run of commit 2a7c27c (217.6 mV at the
   converged setting of ``make convergence``, commit e50a4d5) and
   50.42 mV (``make offset-seeds``, commit d234e68), both extracted. The
   rows themselves, 200 mV and 60 mV, are met.

Output step at the fast process, 85 C and 1.62 V
   CI's step bench (Gear, 15 ps, reltol 1e-4, read at 2.9 us) reads the
   -35 dBm step about 7% high at the fast process, and the sizing above
   aimed at its 215 mV at ff_hot. On commit d03ed24 the step_setting deck at
   Gear, reltol 1e-6 and 4.1 us read 199.88 mV at ff, 1.62 V, 85 C, low R
   and C with IREF 0.9 uA at a 3 ps maximum step (200.40 mV at 6 ps), under
   the 200 mV row, and 203.92 mV at ff_hot at 6 ps. The crossings record had
   run ff at 1.62 V and 85 C only
   with 1.1 uA. Part of the loss at 1.62 V is the bias block: MN1's drain
   follows vdd, so with an exact 0.9 uA the tail current is 1.9% lower at
   1.62 V than at 1.98 V. A cascode there would hold the tail current at its
   level at 1.8 V, which lowers ff_hot about as much as it raises the
   crossing, so it was not built.

   The offset row leaves no room for more network gain, so the repair had
   to raise the rectified current at -35 dBm without adding mismatch
   current at A. Short probe-scaled runs at ff_hot, 3.3 GHz (the sensitivity
   bench's method at -35 dBm, with 0.25 us of RF at reltol 1e-6 and 6 ps;
   203.44 mV on the unchanged circuit against 203.92 mV from the long run),
   on copies of the netlists:

   .. list-table::
      :header-rows: 1

      * - Change
        - Step at ff_hot (mV)
      * - none
        - 203.44
      * - gate feed resistors of 660 um instead of 220 um
        - 204.44
      * - injection capacitors of 7 um instead of 8.5 um
        - 191.38
      * - injection capacitors of 10 um
        - 211.05
      * - injection capacitors of 11 um
        - 214.59
      * - injection capacitors of 12 um
        - 217.20
      * - injection capacitors of 13.5 um
        - 220.19

   Larger injection capacitors raise the -35 dBm step by far more than the
   -42 dBm sensitivity, and they carry no DC current, so the offset does not
   move. The injection capacitors are now 11 x 11 um (commit c561bc2). The
   sensitivity bench moved by 0.2 to 0.3 dB for the better at 2.7 GHz and by
   up to 0.14 dB for the worse at 3.9 GHz, and the recovery record by under
   1%. Converged (``make convergence`` on that commit), the step reads
   210.8 mV at the crossing (210.5 mV with the maximum step halved) and
   214.4, 308.9 and 347.0 mV at ff_hot, tt and ss_cold, and 244.4 mV or more
   at the other crossings. CI's bench reads 215.9 mV at ff_hot, only 0.7%
   high now, and 6 and 12% low at tt and ss_cold. Its setting hides most of
   the gain: CI's ff_hot figure moved from 215.6 to 215.9 mV.

Supply power against the 24 uW aim
   Halving the pfet reference branch (MN1 1/4, MP0 2/4) cut the supply to
   18.7 uW at tt, because the narrow MN1 carried well under half of IREF,
   and every bias line fell with it (node A rose to 1.51 V). Halving only
   the baseline line (MP4 2/4 with RB doubled) gave 26.4 uW but raised the
   baseline to 0.52 V, past the 0.5 V of the port table, because the
   network's return current also flows in RB. Both were reverted; the
   supply stays near 27.1 uW. The larger savings need the core's diodes
   halved with their lines, which was left for a later layout pass.

Op-amp and difference network
-----------------------------

Clip recovery of 3.4 us at typical
   With Cc at 1.5 pF and a 2 uA sink, recovery from the rail was slew
   limited, because the 1 uA tail charged Cc and the sink had to supply both
   the 2 pF load and the Cc current. The sink is now three units and the
   driver six copies of the mirror load, with Cc at 1.0 pF (2.0 us).

Recovery of 2.89 us at the passives-against-transistors crossing
   At ff, 85 C, 1.62 V with high R and C the R2 C2 decay took most of the
   3 us. C2 went from 0.25 to 0.21 pF and Cc from 1.0 to 0.82 pF, which
   gives 2.17 us there and a 1.02 MHz crossover at typical.

Integrated noise printed empty
   ngspice 45 skips plot numbers, so ``setplot noise2`` did not reach the
   integrated noise. The bench reads ``onoise_total`` from the current plot
   right after the analysis.

Input pair in triode at the cold slow corners
   With the 4/1 PMOS load, vds - vdsat of the pair at a 1.30 V input was
   -108 mV at ss_cold, -183 mV at sf and -39 mV at fs (-20 C, 1.62 V), from
   ``benches/opamp/headroom.sp`` on the first circuit's op-amp, because a
   pfet_01v8 of that size needs almost 1.0 V of Vsg there. Loads of 40/1
   still gave -73 mV at sf, and 0.15 um loads gave the margin but a 6 mV
   systematic input error. The load is now 80/0.2 with the second stage at
   the same density, which gives 181 mV at sf.

Supply step through the Miller capacitor
   A 20 mV step on vdd moved out - vref by 12.5 mV at ss_cold and 13.4 mV at
   ff_hot (``benches/opamp/supply_step.sp`` on the first circuit's op-amp),
   because Cc ties x1 to out and the second stage then follows vdd above the
   loop crossover. A capacitor from x1 to vdd and a split-length load left it
   at 12.2 mV. Cc now returns into x1 through the common gate MC, which gives
   1.09 and 1.45 mV, and the nulling resistor is gone.

Offset against supply rejection
   The first circuit's op-amp has an input offset sigma of 2.71 mV (50
   samples of ``benches/opamp/offset.sp``), 13.5 mV at the output with a gain
   of 4. In 40-sample runs a 120/0.2 load brought it to 1.6 mV, but the
   supply step rose to 1.65 and 1.94 mV on the schematic and 2.30 and
   2.65 mV extracted, because M6 grows with the load and its gate-drain and
   drain-well capacitance couples vdd into out. An 80/0.2 load with 4/4 sink
   units and a Cc of 0.99 pF gives 1.92 mV of offset sigma, and 1.52 and
   1.97 mV of supply step extracted.

Latch-up distance in the wide PMOS row
   With 50 um fingers and an n-tap only above the PMOS row, ``signoff run
   signoff/opamp.toml`` failed DRC with 19 LU.3 errors (p-diffusion more than
   15 um from an n-tap) in the middle of the row. N-taps now also run along
   both sides of the row.

Compensation capacitor shorted to y
   With Cc moved left of the lanes, LVS found out and y as one net. The m4
   wire to the top plate crossed the m4 column by which the kit's generator
   ties the bottom plate to m4 along the cap's right side. The wire now
   reaches the top plate over the top of the cap.

Benches
-------

Supply value inside the control block
   ``{vdd}`` is not expanded inside ``.control``, so the power bench's
   expression failed. The bench now measures the supply node's voltage.

Column names in post commands
   Post commands run through the shell, which read ``v(out_with)`` as a
   subshell. The names are quoted in the configuration.

Noise analysis with a save list
   A ``.save`` line leaves ``.noise`` with no data in ngspice 45. The decks
   give the save list in the control block and clear it with
   ``delete all`` before the noise analysis, and read the spectrum with
   ``setplot previous`` because plot numbers are not dependable.

Time step of the RF transients
   With Gear and the default reltol the -35 dBm step read 144 mV against
   108 mV with reltol 1e-4 (first cut, typical). Reltol 2e-5 moved the
   -42 dBm step by only 0.6%, but a 5 ps maximum step raised it by 17%,
   because Gear damps the balun's resonance. CI keeps 15 ps and reltol
   1e-4 for its run time, so its RF figures are conservative.

Newton tolerance of the RF transients
   On the extracted core the -35 dBm step at tt, 3.3 GHz did not settle
   with a finer step at reltol 1e-4: the 5 us runs of
   benches/records/step_setting.sp read 289.5 mV at Gear 15 ps, 391.4 at
   5 ps, 456.2 at 2 ps and 380.4 at 1 ps, and trapezoidal 400.4, 507.1 and
   406.1 mV at 5, 2 and 1 ps (commits d234e68 and cede050). The gate drive
   was the same in the runs at 5 ps and below (inp 79.7 to 80.1 mV peak to
   peak), so their spread is not the balun's damping. Copies of that deck
   that also saved the bias nodes, run for 1 us on cede050, showed vg
   rising by 0.4, 3.1, 5.1 and 6.7 mV during the burst at Gear 15, 5 and
   2 ps and trapezoidal 2 ps, and the tail bias ibt by 0.1 to 2.2 mV,
   against 0.03 mV in a copy of the rectifier block run (ideal bias
   sources, 300 ns), whose rectified step moved by only 2.5% from 5 ps
   down to 0.5 ps. The
   drift grows with the number of time points, as an error left by each
   Newton solve and summed on the microsecond bias filters would. With
   reltol 1e-5 the same 1 us runs read 217.5, 216.9, 218.9 and 218.9 mV
   (Gear 15, 5, 2 ps, trapezoidal 2 ps) and vg moved by 0.1 mV. Tightening
   abstol, vntol or chgtol alone at reltol 1e-4 gave 207.7, 201.3 and
   225.3 mV; reltol 3e-5 alone gave 215.5 mV. The convergence record
   therefore takes Gear 2 ps at reltol 1e-5 as its reference, checked by
   trapezoidal integration at the same setting. The drift under
   trapezoidal integration in the first cut's decks (above) fits the same
   cause. Against that reference (``make convergence`` on commit e50a4d5)
   CI's setting reads the step high at ff_hot at 2.7 and 3.9 GHz, so the
   note above holds that CI's figures are conservative only at tt and at
   3.3 GHz.

Baseline window of the burst benches
   The post took a tenth of the on-time as its baseline window, longer
   than the 100 ns before the burst. The window is now given as 90 ns.

A planted fault that the design did not fail
   A carrier capacitor CL drawn 20 x 20 um instead of 2 x 2 um was tried as
   the planted fault on the loop row. It raised the phase margin instead,
   because C2 across R2 sets the loop and node A's pole only makes A a
   better AC ground. The planted fault is now the injection capacitors
   drawn to the wrong tails, which the tail injection row catches
   (0.97 dB).

Rectifier core layout
---------------------

Figures from ``signoff extract`` and ``signoff run`` on drafts of
``layout/rectifier_core.tcl``, extracted layout.

Load-row taps inside the fingers
   The row taps sat a fixed 1.4 um from the end fingers, which is inside a
   pfet of 8 um length. The tap diffusion made stray transistors and one load
   row's well had no vdd (LVS). The taps now sit 0.9 um beyond the gate, so
   their place follows the gate length.

MIM plates near other m3
   The 1 x 1 um gate-to-source MIMs stood 3.4 um apart and 1 um from the gate
   lanes, against 1.2 um from a bottom plate and 1.34 um from a capacitor to
   other m3 (capm.2b_a in KLayout's deck, capm.11 in Magic's). They are now
   4.2 um apart with 1.3 um of clearance, and the bias MIMs keep the same
   clearance from the bus.

Wiring on a and b
   With a and b on the bus left of the array and their bars between the
   degeneration source bars of the load rows, each carried 38 fF of wiring,
   19 fF of it between a and b. They now run on two short lanes beside the
   small devices' drains, 2.65 um apart, with MLA and MLB, RL's first
   segments and CLA, CLB next to them (14.7 and 19.4 fF).

Simulation time of the extracted core
   A draft with 55 um load resistor segments and dummy transistors made the
   -35 dBm step deck 3.4 times slower than the schematic core. Dummy gates of
   floating poly were slower still, because each one became a net with only
   capacitors on it. The rows now end in poly dummy gates tied to their taps,
   and RL and the load degeneration use segments of about 200 um (2.2
   times the schematic core's time).

Gate-to-source MIMs closer than 3 um
   At 2.4 um apart, each MIM's top-plate strap fell on its neighbour's capm
   and via3 (capm.4 and via3 rules), and LVS found inp and inn shorted. At
   3 um with a bottom plate each, the plates stood under 0.3 um apart (m3.2).
   The four MIMs of a row now stand 3 um apart on one common bottom plate.

Gate lanes moved in with the shorter rows
   With the fingers at 1.29 um, the inp, vgra, inn and vgrb lanes moved left
   of the replica rows' last fingers, whose gate bar ended at its lane and
   left one finger's gate open (LVS). The replica gate lanes now run right of
   the MIMs, and their bars cross the whole row.

b lane on a main tail's climb
   Moving the main tails to the middle of the tail row put one main tail's
   drain climb on the b lane, 2.65 um from a (LVS short). The b lane is now
   4.4 um from a, between the main and replica tails' climbs.

Minimum-width source bars on the replica rows
   The 0.14 um source bar left notches under 0.14 um between the via pads of
   the replica rows (m2.2). The replica rows keep 0.26 um source bars.

vdd bar beside the small-device gate
   Moving the main rows' vdd bar to 0.6 um above the source bar took 0.2 to
   0.3 fF off inp and inn but added 0.2 fF to s1, past its 9 fF target, so
   it was not kept.

inp and inn above their 12 fF target
   The gate nets end at 13.2 and 13.1 fF. Most of it is fringe to the
   substrate, about 0.08 fF per um on every metal layer, on some 65 um of
   wire a net: the gate bars across the rows, the lanes between rows A and
   B, and the m4 bars to the MIMs. A shorter path needs the MIMs placed
   along the lanes, which was not tried.

Records
-------

Met while building the records of doc/records, on the schematic.

A missed row read as a failed run
   signoff sim exits with status 1 when a row misses its limit, as the
   sigma of one seed's three-sample check did. The record took that for a
   failed run and dropped its figure. A run now counts as failed only when
   signoff reports an error, or exits non-zero without a missed row.

Operating points solved to 1 uV
   The offset budget compares operating points before and after each step.
   At ngspice's default vntol of 1 uV, a device that moves nothing read
   1.7 uV the same way for both signs, and the sign check refused it. The
   budget deck now solves to reltol 1e-7 and vntol 0.1 nV, and shifts below
   1 uV are not checked for sign.

A minus sign inside an ngspice variable name
   In the budget's control section, ``let stepped = $value-0.001`` was read
   as the variable ``value-0.001``. The operators now stand between spaces.

The self-capacitance as a bench parameter
   signoff refuses a parameter that the deck itself never uses, and the
   sensitivity bench leaves ``inductor_cpar1`` and ``inductor_cpar2`` to
   the top level. The self-resonance check now runs
   benches/records/sensitivity_cpar.sp, the same bench with the two values
   as its own parameters.

The configuration changed under a running record
   The full run of the records took the shared configuration from its tree
   at each start, and 12 crossing runs and the self-resonance check failed
   when that tree gained a layout key for rectifier_core. The record runner
   then gained a retry that refused a tree no longer at the run's commit.
   That runner has since been replaced: each record is a make target of
   ``signoff sim`` calls, so a failed run is made again by running the
   target again on one tree.

Short sensitivity benches
-------------------------

The sensitivity and tail injection benches read the change of A - B in a short RF run and
scale it by a probe current out of A in a run without RF. The figures below are on the
extracted core, with the balun, tail_inject and bias from their schematics, as in CI.

The short RF run at reltol 1e-4
   The first short benches ran their RF transient at the long benches' setting (Gear, 15 ps,
   reltol 1e-4). Read from 0.5 to 0.6 us, the sensitivity at ss_cold, 3.9 GHz was -46.43 dBm
   (19.51 mV) against -46.01 dBm (17.71 mV) from the 5 us run at reltol 1e-5, and at tt, 3.3
   GHz -52.04 dBm (66.82 mV) against -51.67 dBm (61.40 mV), 0.42 and 0.37 dB better than the
   reference (``signoff sim signoff/detector.toml sensitivity`` on commit 99da358, and
   ``signoff sim records/agreement.toml sensitivity_setting --at tmax=15p --at rtol=1e-5``
   on ec7b016). Read from 0.2 to 0.25 us, the tail injection gain was 1.90 dB against 2.78
   dB (``make agreement`` runs tail_short_ci_tt and tail_long_ref_tt, commit 17890a1). At
   ff_hot, 2.7 GHz, the worst point at reltol 1e-5, the short run at reltol 1e-4 read -49.72
   dBm and the 5 us run at reltol 1e-4 -49.64 dBm, against -45.38 dBm from the 5 us run at
   reltol 1e-5 (runs sens_short_ci_ff_hot, sens_long_ci_ff_hot and sens_long_ref_ff_hot of
   ``make agreement``, commits 17890a1 to 65fdd84 with the same decks). The method itself
   held: the A - B of the 5 us reference runs, scaled by the same probe, gave 17.78 mV at
   0.58 us and 17.75 mV at 4.9 us after the burst's start at ss_cold, and 61.45 and 61.46 mV
   at tt, so no slow part of the rectified current had to be carried. The error is the
   Newton tolerance of the short run itself. The short benches now run at reltol 1e-5 and
   stop at 0.25 us, which costs about as much as 0.6 us at reltol 1e-4 (60.4 against 53.6 s
   of analysis at tt, 3.3 GHz).

Tail injection over its CPU budget at 0.3 us
   With the RF run at reltol 1e-5 to 0.3 us and the read window at 0.25 to 0.3 us, the tail
   injection bench took 209.7 s of ngspice analysis on the design and 216.0 s on the fault,
   426 s against 400 (commit 4054e33). The 5 us reference runs scaled by the probe move by
   less than 0.01 dB of gain between windows ending at 0.25 and 0.3 us, so the RF run now
   stops at 0.25 us and reads from 0.2 us.

The Gear 2 ps reference at -42 dBm
   The convergence record's reference (Gear 2 ps, reltol 1e-5) reads the -42 dBm step at tt,
   3.3 GHz as 77.85 mV. The short sensitivity bench at that setting read 78.42 mV, but
   60.92 mV at Gear 5 ps, 61.43 mV at 15 ps, and 60.66 and 60.51 mV at 15 and 2 ps with
   reltol 1e-6 (``signoff sim records/agreement.toml sensitivity_probe_setting --corner tt
   --at fin=3.3g --at rtol=R --at tmax=T`` on commit 17890a1). Gear 2 ps at reltol 1e-5 is
   therefore not converged at -42 dBm, and the correction of 1.171 taken from it reads the
   step about 28% high. The agreement record takes Gear 15 ps at reltol 1e-5 as its
   reference, within 1.5% of both runs at reltol 1e-6. The -35 dBm corrections of the
   convergence record come from the same setting and should be checked at reltol 1e-6.

Reltol 1e-5 at ff_hot, 2.7 GHz
   Reltol 1e-5 is not converged at every point. At ff_hot, 2.7 GHz the short sensitivity
   bench read a 13.23 mV step (-45.40 dBm) at reltol 1e-5, 10.77 mV (-44.50 dBm) at 1e-6 and
   10.56 mV (-44.42 dBm) at 1e-7, so the CI bench and the 5 us reference (-45.38 dBm) both
   read 0.98 dB better than converged there. At ss_cold, 3.9 GHz reltol 1e-6 moved the
   figure by 0.02 dB and at tt, 3.3 GHz by 0.06 dB (runs check_sens_short_* of ``make
   agreement``, commit 7eda124). The row stays met (-44.42 dBm against -42). A short bench at
   reltol 1e-6 costs about 2.3 times as much at ff_hot, which does not fit 1,000 CPU-seconds
   for nine runs at 0.25 us, so this is open.

Run lengths and simulation cost
-------------------------------

Met while cutting the ook, step and burst benches to CI's CPU budget, on the
extracted core (rectifier_core, opamp and difference_network from their
layouts), one ngspice run a core. CPU is ngspice's ``rusage`` analysis time,
which matched the process's CPU within 1%. The runs are those of the lengths
record (doc/records/lengths.rst, commits d3ad05e to 4fe8d55) and of scratch
copies of the step bench cut to 0.5 us at tt, 3.3 GHz (commit d3ad05e).

Cheaper options for the extracted transients
   A 0.5 us copy of the step bench at tt, 3.3 GHz cost 38.9 s extracted
   against 14.3 s on the schematic, with the same 55,400 time points and
   137,000 Newton iterations. The extracted netlist lists every finger as
   an instance (102 MOS against 50, 727 equations against 389), so the
   matrix load takes 2.4 times and the factorization 4.1 times as long.
   ``.option bypass=1`` moved the output at 0.5 us by -5.4% with no fewer
   points, and ``trtol=10`` saved 12% of the points but moved it by -4.0%.
   Neither is kept. KLU saves only about 2% against Sparse 1.3, and a deck
   that switches to ``option sparse`` with ``reset`` after its transient
   still runs ``.noise`` under KLU, which refuses it. Merging parallel
   fingers at extraction would cut the load time, and is not a setting of
   the decks.

OOK bits shorter than the overshoot
   Every -42 dBm edge overshoots by 4.0 to 5.9%, about 2 us after the edge,
   and is back within 2% of its settled step 2.4 us (ff_hot) to 3.1 us
   (ss_cold) after it. The undershoot of one edge adds to the next step, so
   bits of 2 us would read the steps up to 10.3% high at ss_cold and bits of
   3.5 us 2.3% high, by superposition of the step response of the 16 us
   run, and the 11.5 us runs read exactly what that predicted. The bench
   takes 3.7 us bits (1.3% high at ss_cold). Its seven runs took 6,264
   CPU-seconds against a budget of 3,000 (16 us runs 7,536), because with the RF on the
   step is held near a thirtieth of a carrier period, so each run costs
   about its carrier frequency times its RF-on time. The bits can only
   shorten once the overshoot is designed out of the chain, or the cost per
   time point falls.

Step bench read before the overshoot has decayed
   The -35 dBm step peaks 3.1% (ff_hot) to 5.4% (ss_cold) above its
   settled value about 2 us after the edge. A 3.0 us run reads it 3.6% high at
   ss_cold, so the bench runs 3.5 us (1.6% high at ss_cold, 0.07% at
   ff_hot, where the row's margin is smallest). Its three runs took 1,053
   CPU-seconds against 1,000, and 942 at the cost per time point of the
   5 us runs, made while the machine was less loaded. The burst bench ends
   2 us after its burst (1,530 CPU-seconds against 1,500, or 1,395 at the
   8 us runs' cost per point), with the same rise and fall.

Overshoot designed out of the chain (commits 4fbdadf and 45bf2ee)
   The overshoot is the chain's own, not the rectifier's. A 20 nA probe
   step out of A with no RF, in scratch copies of the extracted netlist
   (not committed) run with signoff's ngspice set-up, overshot 4.5% at tt and 5.4% at ss_cold and
   settled within 2% in 2.66 and 3.04 us, as the -42 dBm RF steps did. A
   sweep of Cc and C2 (with C2' equal to it) on that probe step at the three
   corners gave:

   .. list-table::
      :header-rows: 1

      * - Cc, C2 (MIM side, um)
        - Overshoot, ss_cold
        - Within 2%, ss_cold / tt / ff_hot (us)
      * - 22, 6.5 (design)
        - 5.4%
        - 3.04 / 2.66 / 2.31
      * - 22, 7.5
        - 0.9%
        - 2.14 / 1.93 / 1.79
      * - 22, 8
        - 0.1%
        - 2.64 / 2.35 / 2.14
      * - 19, 7.5
        - 0.9%
        - 2.02 / 1.79 / 1.61
      * - 16, 7.25
        - 1.5%
        - 1.72 / 1.50 / 1.32
      * - 16, 7
        - 2.6%
        - 2.59 / 2.16 / 1.78

   A larger C2 damps the overshoot and a smaller Cc speeds the loop. Cc of
   19 um with C2 of 7.5 um (drawn as 22 x 16.4 and 6.5 x 8.65 um, commit
   4fbdadf) settled the -42 dBm RF step within 2% in 2.00, 1.76 and 1.58 us
   (ss_cold, tt, ff_hot; 3.10, 2.68 and 2.37 us before), with a whole-detector
   phase margin of 97.2 deg at worst and 7% less output noise (2.08 against
   2.23 mV rms at ss_cold). 16 and 7.25 um settle faster but leave the
   overshoot within 0.5% of the 2% band.

   The same two capacitors set the recovery after a strong burst. A probe
   current out of A for 4 us stands in for the rectified current of a burst
   (260 nA reads as the -30 dBm burst and 2 uA rails the output as -20 dBm
   does; on the design of commit a256bad it read 51.9 mV and 3.04 us at tt
   against the record's 59.1 mV and 3.10 us). With Cc drawn 22 x 16.4 um:

   .. list-table::
      :header-rows: 1

      * - C2 (um)
        - Within 2%, step, ss_cold
        - -30 dBm, tt / ss_cold
        - -20 dBm, tt
      * - 6.5 x 6.5, Cc 22 x 22 (before)
        - 3.04 us
        - 51.9 mV, 3.04 us / 57.9 mV, 3.42 us
        - 122.1 mV, 4.45 us
      * - 6.5 x 8.65
        - 2.05 us
        - 6.5 mV, 1.87 us / 7.6 mV, 3.09 us
        - 56.3 mV, 4.38 us
      * - 6.5 x 9.0
        - 2.20 us
        - 3.5 mV, 2.04 us / 4.4 mV, 2.34 us
        - 37.1 mV, 4.37 us
      * - 6.5 x 9.5
        - 2.42 us
        - 1.1 mV, 2.30 us / 1.6 mV, 2.65 us
        - 19.5 mV, 4.25 us

   A smaller Cc (22 x 12 or 22 x 10 um) with C2 of 6.5 x 9.5 um reads 42 and
   59 mV after the -20 dBm stand-in, so the op-amp's speed does not help
   there. We took C2 of 6.5 x 9.0 um (commit 45bf2ee): every -30 dBm
   stand-in is within the targets (3.0 mV and 1.77 us at ff_hot), and the
   ook bits need 2.6 us. After the -20 dBm stand-in it reads 37.1, 10.3 and
   33.8 mV, and 4.37, 4.21 and 4.42 us. The device count and order of every
   drawn block except the network's two capacitors stay as they were, and
   the offset row reads 59.31 mV on its seed.

Burst bench too short at a crossing (commit ba4dcf5)
   With the faster settling the burst bench was cut to a burst of 0.1 to
   2.9 us and a 4.8 us run, checked at tt, ss_cold and ff_hot. The crossings
   record then found no 10% crossing of the fall at ff with high R and C:
   the -30 dBm output stands at 1.19 V there and slews down at about
   0.45 V/us, so it was still 19 mV above the 10% level at 4.8 us. The run
   now ends at 5.3 us.

Scratch runs without signoff's ngspice set-up
   The first sweep ran copies of the decks in plain ngspice, without the
   ``.spiceinit`` that signoff writes (``ngbehavior=hsa`` among others). The
   extracted netlists then simulate a different circuit: the design showed
   30% peaking at 210 kHz and a 22% probe-step overshoot, and a retune to Cc
   of 0.52 pF and C2 of 0.2 pF looked clean. Run under signoff it had a
   61 deg phase margin and a 2.7 us rise at ss_cold, and settled only after
   4.8 us. It was taken out before it was committed, and every scratch
   folder now gets a copy of signoff's ``.spiceinit``.

Recovery after strong bursts
----------------------------

Figures from the recovery record (``records/recovery.toml``, deck
``benches/records/recovery.sp``, a 4 us burst at 3.3 GHz) on the extracted
rectifier core, op-amp and network, at tt unless named. Diagnostic copies
of the deck or of the extracted op-amp were run through ``signoff sim`` with
scratch configurations that were not committed.

Undershoot after the burst (commit a256bad)
   After -30 dBm, out - vref fell 59.1 mV below its baseline and stayed
   within 7 mV only 3.10 us after the burst (66.9 mV and 3.49 us at
   ss_cold). After -20 dBm it read 122.1 mV and 4.45 us (105.5 mV and
   4.39 us at ss_cold). While the output fell, the op-amp's inputs stood up
   to 78 mV apart for about 1.5 us, and A rose 44 mV with the summing node
   through R1. Every node of the rectifier (s1, s2, ta, tb, tga, tgb,
   tline, vg, inp, inn) and the bias lines were back within 0.2 us of the
   burst's end. With both op-amp inputs held by 1 uF in a copy of the deck,
   A - B stayed at -148.6 mV through the burst and returned to its baseline
   within 0.2 us, with no undershoot at all. The memory is the charge that
   the unheld summing node leaves on C2, not the rectifier.

Sag during the burst
   The output also slews on the way up, at about 0.5 V/us, because MY's
   0.5 uA must take Cc's current while MC is off. The summing node sat
   31 mV low 1 us into the burst and 16 mV low at 2 us, which pulled A down
   through R1, so A - B read -164.9 mV at 1 us and -149.2 mV at 3 us. In the
   held copy it was -148.6 mV throughout. At -20 dBm the output stops at the
   supply, the summing node falls 590 mV and A 922 mV, and the fully
   steered input pair pulls the op-amp's positive input, and B with it, by
   up to 73 mV. That is the replica's movement at -20 dBm, not a shared
   bias line.

More sink current alone
   A copy of the extracted op-amp with 25 sink units (12.5 uA at M7) fell
   barely faster and undershot by 41.0 mV (settling 2.98 us). The fall is
   also limited inside the op-amp: Cc's current reaches x1 only through MC,
   at most twice the tail current less MY's current, about 1.3 uA into
   0.99 pF.

Attempt 1: Cc of 0.49 pF, MY doubled, six M7 units
   63.1 mV at -30 dBm. M4 gives x1 only the current of M2 and MY together,
   so the extra 0.5 uA of MY shifted the baseline of out - vref to 110 mV.

Attempt 2: Cc of 0.49 pF, one M8 unit, eight M7 units
   The op-amp's reference was halved (bias pfet MP3 of 2/4) into one M8
   unit, which pays for part of the larger sink. 46.7 mV and 2.38 us at
   -30 dBm, with the fall still at about 1 V/us.

Attempt 3: the same with C2 and C2' of 7.3 um
   The envelope pole moves from 0.5 to 0.6 us, so the output no longer
   has to fall faster than the op-amp can. 8.4 mV and 2.38 us at -30 dBm
   in the scratch run. Built as commit 9e625cc, the record at tt read 7.4 mV
   and 2.28 us after -30 dBm and 17.4 mV and 3.35 us after -20 dBm, and
   the phase margin 84.8 deg at worst (ss_cold). The 2/4 pfet gave 0.63 uA,
   not 0.5, so the supply read 31.6 uW at tt against the 30 uW limit.

Attempt 4: reference from a 4/7.5 pfet and Cc of 0.40 pF (commit 45e69d3)
   The reference read 0.50 uA and the supply 28.9 uW at tt, the phase
   margin 75.2 deg at worst (ss_cold) and the output step 215.6 mV at
   ff_hot. The recovery record read, for -30 and -20 dBm:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Undershoot, -30 dBm
        - Settling, -30 dBm
        - Undershoot, -20 dBm
        - Settling, -20 dBm
      * - tt
        - 7.9 mV
        - 2.33 us
        - 34.4 mV
        - 3.46 us
      * - ss_cold
        - 10.3 mV
        - 2.96 us
        - 14.2 mV
        - 3.81 us
      * - ff_hot
        - 4.7 mV
        - 1.35 us
        - 117.2 mV
        - 3.41 us

   After -20 dBm the output stays at the supply for about 0.9 us while C2
   loses the charge of the saturation, then falls 1.4 to 1.6 V at 1.3 to
   1.4 V/us with the summing node up to 200 mV off. The offset row then
   read 60.3 mV on its seed (``signoff sim signoff/detector.toml offset
   --corner tt --samples 50``), over the 60 mV limit, so attempts 3 and 4
   were taken out again and the design is that of commit a256bad.

Attempt 5: Cc of 0.72 pF and C2 of 6.5 x 9.0 um (commit 45bf2ee)
   Sized for the step's settling and for this recovery together (note
   "Overshoot designed out of the chain"), with the op-amp's bias and
   devices unchanged, so the supply and the offset stay where they were.
   The probe stand-in met the -30 dBm targets at every corner and read 37.1,
   10.3 and 33.8 mV and 4.37, 4.21 and 4.42 us after -20 dBm. The recovery
   record on this design (doc/records/recovery.rst) reads 3.9, 4.9 and
   2.0 mV and 2.06, 2.38 and 1.81 us after -30 dBm (tt, ss_cold, ff_hot),
   every target met, and 36.4, 10.1 and 33.3 mV and 4.36, 4.19 and 4.41 us
   after -20 dBm, every target missed.

Attempt 6: a class AB sink, scratch only
   In a scratch copy of the extracted op-amp the five M7 units took their
   gate from a node coupled to x1 by 0.3 or 0.6 pF and fed from the bias
   line through 50 MOhm (a quasi-floating gate), so that the sink follows
   the first stage during a fall. After the -20 dBm stand-in at tt the
   undershoot fell from 37.1 to 13.6 mV, but the output still stood at the
   supply for 0.9 us after the burst and took 4.60 us to settle (4.37 us
   without). The step settled as before (2.19 us at ss_cold). The time at
   the supply is the first stage's saturation: A sits about 0.9 V low at
   the burst's end and the loop is open until the summing node crosses the
   positive input again. A faster sink does not shorten that.

Next step
   Sizing does not reach the targets after -20 dBm within the 30 uW row:
   the output would have to fall about 3 V/us from the supply, and a class A
   sink into 2 pF does not give that at the currents the row allows. An
   output stage whose sink follows the first stage (class AB) changes the
   architecture and goes to review first. A C2 of 7.3 um with a faster
   op-amp also needs the offset budget to be recovered elsewhere, since the
   offset row has no margin left. Attempt 6 shows that the sink alone
   leaves the saturation time, so the next architecture must also keep the
   op-amp out of saturation at the supply, for example with a feedback clamp
   that holds the summing node when the output nears the rail. Either
   change goes to review first.

Verilog-A model
---------------

Plain resonance for the gate drive
   The drive per volt of EMF from the AC sweep of the whole detector at its
   operating point (2.5 to 4.1 GHz, extracted core, tt) falls faster above
   the resonance than below it, and a single resonance
   drive_peak / sqrt(1 + q^2 (f/f0 - f0/f)^2) missed it by 6.1%. A factor
   (f/f0)^drive_tilt was added to the model, which brings the worst error
   to 0.74% (tilt -0.45).

Square law with a soft knee
   The conversion gain * vg^2 / sqrt(1 + (vg/knee)^2) keeps growing above
   the knee, while A - B stops near 0.95 V at tt and 0.66 V at ss_cold
   because node A runs out of headroom. At ss_cold the fit over the node-A
   levels from -50 to -21 dBm missed the -28 dBm level by 16.3%. The
   conversion now saturates at conv_gain * conv_knee^2 with a fitted
   sharpness conv_order, and misses no level by more than 3.6%.

A tanh clip for the output
   The op-amp clips abruptly at the supply, so a tanh through the DC
   transfer (probe current into A) read 1.3% low at a 0.3 V rise and 5.4%
   low at 0.6 V. The clip now has a fitted order (out_order), which the fit
   takes to its bound of 40 at tt, within 1.2 mV everywhere.

Least-squares output pole
   A single pole fitted by least squares to the probe step (0.79 us at tt)
   left the model 4% short of its settled value where the step bench reads
   it, because the chain's response has a delay and then settles faster
   than one pole. The time constant is now the one whose 10-90% rise equals
   the chain's (0.54 us at tt).

Records on the model
--------------------

Level sweep one point short
   A DC sweep of the model's EMF from zero to the -42 dBm amplitude in two
   steps of half that amplitude stopped after the midpoint, because the
   sum of the steps rounded above the stop value. This was seen in a
   scratch deck before the records ran. The records now sweep a normalised
   level from 0 to 1 in halves, which are exact in binary, through a
   voltage gain equal to the amplitude, and refuse a sweep of any other
   three points.

OOK train refused at 2.1 ms
   The OOK record's run on commit 7b779cc (``make model-ook``, ss_cold)
   failed: wrdata writes nine significant digits by default, so two time
   points about 10 ns apart at 2.1104 ms printed alike and the waveform
   reader refused the file as not strictly increasing. The same train on
   commit 29f5ad2 had not met such a pair. The record decks now set
   ``numdgt`` to 15 (commit 5cde14a).

Sensitivity budget
------------------

Inductor loss against the plan's 1.0 dB
   The plan's budget gave the Q = 10 inductors 1.0 dB. The budget record
   (``make budget``, ``doc/records/budget.rst``) reads 8.8 dB at ff_hot,
   2.7 GHz and 10.4 dB at tt, 3.3 GHz on the extracted core, because the
   core's input is about 65 kOhm differential and the lattice's loaded Q is
   high. The feed resistors add 0.7 to 0.9 dB that the plan did not hold, and
   the replica's noise 1.15 to 1.22 dB against its 1.0 dB. The sensitivity
   row is still met (-45.9 dBm at worst), because the rectifier behind a
   lossless lattice reads -55.8 dBm at the worst band edge against the plan's
   -47.5 dBm. The next step is a lattice for a lower transformation ratio or
   inductors of higher Q. Neither was run here, and either changes the
   interface table, so it goes to review first.

ac lin 2 makes one point
   ngspice 45 runs ``ac lin 2 F1 F2`` at F1 alone and ``ac lin 3`` with
   ``$&`` vectors as its limits at 0 Hz. The budget bench puts its carrier
   AC run on a ``.ac lin 3 {fin} {1.01*fin}`` line, started by ``run``, and
   reads the first point.
