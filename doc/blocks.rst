Block runs
==========

These runs were made before and during sizing, on the schematic at the
typical corner, with plain ngspice and the block decks in ``benches/blocks``.
The figures below are from ``make balun-drive``, ``make rectifier-rf`` and
``make opamp-loop`` on the cells as committed; each target prints them and
keeps its log in ``build/blocks``.

Balun drive
-----------

The balun alone is driven from 50 ohm with 50 fF of routing and loaded by the
real rectifier core and tail_inject at their operating point (AC analysis).
The drive is the differential gate amplitude for -42 dBm of available power.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Drive (mV)
     - Drive without Cinj (mV)
     - S11 (dB)
   * - 2.7 GHz
     - 15.9
     - 13.2
     - -1.4
   * - 3.3 GHz
     - 27.6
     - 25.3
     - -17.9
   * - 3.9 GHz
     - 15.9
     - 22.9
     - -2.1

The lattice into a capacitive gate is one resonance, so the band edges get
4.8 dB less drive than the centre. This is design review finding 4. The
balun values were chosen by a differential-evolution search (fixed seed) for
the best worst-case drive over the band, with the inductor loss at Q = 10. A
shunt inductor across the rectifier inputs did not help in that search and
was left out. Removing the injection capacitors retunes the lattice, which
the tail injection row reports as its detuning share.

Rectifier at RF
---------------

The rectifier core with tail_inject is driven differentially through the
balun at 3.3 GHz and, as the quasi-static reference, at 100 MHz with the same
gate drive. The figure is the change of the current into node A.

.. list-table::
   :header-rows: 1

   * - Input
     - Drive (mV)
     - Rectified, 3.3 GHz (nA)
     - Rectified, 100 MHz (nA)
   * - -42 dBm
     - 26.4
     - 27.8
     - 16.1
   * - -35 dBm
     - 59.0
     - 140.7
     - 79.5

The conversion at 3.3 GHz is 2.3 to 2.5 dB better than at 100 MHz, not 4 dB
worse as design review finding 1 feared for an unheld common source. The
gate-to-source MIM capacitors (1 x 1 um per unit) hold the source only
partly at RF, so the tails' injected RF current steers the pairs, and with
each tail driven opposite to its own pair's small gate this term adds at A.
It is weaker at 100 MHz, where the pair's source conductance takes the
tails' RF current.

These transients use Gear integration with a 15 ps maximum step. A step of
5 ps gave a 17% larger output step at -42 dBm in the whole detector, because
Gear damps the balun's resonance, so these figures are low rather than high.

Op-amp loop
-----------

The op-amp and difference network (gain 4) with stand-ins for nodes A and B
(1 MOhm, 0.15 pF) and 2 pF at the output: phase margin 86 degrees at a
0.70 MHz crossover, 67 dB of DC loop gain, 10-90% rise and fall of 1.10 and
1.07 us for a 150 mV step at A, recovery from the rail in 1.99 us, and
396 uV rms of output noise from 1 kHz to 1 MHz. The op-amp's two stages draw
3.7 uA. The whole detector's loop is in the results table of the README.

Kit check of res_high_po
------------------------

``make res-high-po`` runs one 0.35 x 501.6 um unit, the unit of the
difference network. It gives 489.5, 500.0 and 516.8 kOhm at -20, 27 and
85 C, so the model carries its temperature coefficient in ngspice, and
91.04 nV/sqrt(Hz) of noise at 27 C, equal to 4kTR of that resistance, so it
makes thermal noise.
