Block runs
==========

These runs are made at the typical corner with plain ngspice and the block
decks in ``benches/blocks``. The figures below are from ``make balun-drive``
and ``make rectifier-rf`` on the extracted rectifier core of commit c561bc2,
and from ``make opamp-loop`` on the first circuit's schematic; each target
prints its figures and keeps its log in ``build/blocks``.

Balun drive
-----------

The balun alone is driven from 50 ohm with 50 fF of routing and loaded by the
extracted rectifier core and tail_inject at their operating point (AC
analysis). The drive is the differential gate amplitude for -42 dBm of
available power.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Drive (mV)
     - Drive without Cinj (mV)
     - S11 (dB)
   * - 2.7 GHz
     - 14.4
     - 11.6
     - -1.4
   * - 3.3 GHz
     - 25.3
     - 23.3
     - -23.4
   * - 3.9 GHz
     - 13.5
     - 22.6
     - -1.6

The lattice into a capacitive gate is one resonance, so the band edges get
about 5 dB less drive than the centre (design review finding 4). The lattice
was tuned on the extracted core for the most drive at 3.3 GHz that kept at
least 14 mV at both band edges with the former injection capacitors of
8.5 um, with the inductor loss at Q = 10 (L1 23 nH, L2 12 nH, C1 6.0 x
6.0 um, DC blocks 25 x 25 um). The capacitors of 11 um load the gates more
and leave 13.5 mV at 3.9 GHz. A shunt
inductor across the rectifier inputs did not help in the first circuit's
search and was left out. Removing the injection capacitors retunes the
lattice, which the tail injection row reports as its detuning share.

Rectifier at RF
---------------

The extracted rectifier core with tail_inject is driven through the balun at
3.3 GHz and, as the quasi-static reference, at 100 MHz with the same gate
drive. The figure is the change of the current into node A.

.. list-table::
   :header-rows: 1

   * - Input
     - Drive (mV)
     - Rectified, 3.3 GHz (nA)
     - Rectified, 100 MHz (nA)
   * - -42 dBm
     - 23.8
     - 19.2
     - 10.2
   * - -35 dBm
     - 53.4
     - 89.7
     - 50.7

The conversion at 3.3 GHz is 2.5 to 2.7 dB better than at 100 MHz, not 4 dB
worse as design review finding 1 feared for an unheld common source. The
gate-to-source MIM capacitors (1 x 1 um per unit) hold the source only
partly at RF, so the tails' injected RF current steers the pairs, and with
each tail driven opposite to its own pair's small gate this term adds at A.
The first circuit's schematic core gave 140.7 nA at -35 dBm. The extracted
wiring and source junctions, the lower drive into the extracted gates and the
tail degeneration take it to 89.7 nA; the first extracted layout, with 28 fF
on each tail-gate line and 16 fF on each common source, gave 69.9 nA.

These transients use Gear integration with a 15 ps maximum step, which damps
the balun's resonance, so these figures are low rather than high. The same
runs with the former injection capacitors of 8.5 um gave 89.2 nA at -35 dBm,
so this setting hides most of what the larger capacitors add, which the
converged step runs show (design failure note "Output step at the fast
process, 85 C and 1.62 V").

Op-amp loop
-----------

The op-amp and difference network (gain 6) with stand-ins for nodes A and B
(1 MOhm, 0.15 pF) and 2 pF at the output: phase margin 96 degrees at a
0.48 MHz crossover, 45 dB of DC loop gain, 10-90% rise and fall of 1.02 and
0.95 us for a step at A, recovery from the rail in 2.49 us, and 565 uV rms of
output noise from 1 kHz to 1 MHz. The op-amp draws 3.8 uA. The whole
detector's loop is in the datasheet's results table.

Kit check of res_high_po
------------------------

``make res-high-po`` runs one 0.35 x 501.6 um unit, the unit of the
difference network. It gives 489.5, 500.0 and 516.8 kOhm at -20, 27 and
85 C, so the model carries its temperature coefficient in ngspice, and
91.04 nV/sqrt(Hz) of noise at 27 C, equal to 4kTR of that resistance, so it
makes thermal noise.
