Op-amp
======

The op-amp is a two-stage Miller amplifier with an NMOS input pair, a PMOS
mirror load and a PMOS common-source second stage. The difference network
around it sets the gain of 4. Cc does not connect to the first stage's output
x1 directly. It returns through a common-gate nfet_01v8_lvt (MC) whose source
y is held by a 0.5 uA sink, so the Miller current still reaches x1 but x1 is
not tied to out above the loop crossover. Every bias comes from ib through
4/4 sink units.

Design
------

The pair's drain-source voltage is the mirror's level less the pair's common
source, vdd - Vsg(load) - (CM - Vgs(pair)). On the slow PMOS corner at -20 C a
pfet_01v8 of 4/1 needs almost 1.0 V of Vsg at 0.5 uA, so with 1.62 V and an
input of 1.30 V the pair of the first circuit was in triode. The load is now
short (0.2 um, lower threshold) and wide (weak inversion), which gives back
about 0.3 V. The second stage M6 runs at the same current density as the
load, so that x1 sits at the level of d1 and the mirror sees no systematic
error from the output conductance of its short devices.

A supply step reaches out through the second stage. With Cc from x1 to out,
the second stage behaves as a follower of vdd between the loop crossover and
its own pole, and out followed a 20 mV step by 12 to 13 mV. With Cc returned
through MC, x1 is held to vdd by the gate capacitance of M6, so the current of
M6 does not change during the step. What is left is the gate-drain and
drain-well capacitance of M6 from vdd to out, which grows with the width of
M6. Since M6 follows the load at equal density, this sets an upper bound on
the load's area, and the load's area sets the offset. The sizes below balance
the two. The common gate also makes the nulling resistor unnecessary.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (W/L, um)
     - Current
     - Reason
   * - M1, M2
     - 10/2, 2 fingers
     - 0.5 uA each
     - 0.85 mV of pair mismatch, weak inversion
   * - M3
     - 80/0.2, 2 fingers
     - 0.5 uA
     - low Vsg for the pair's headroom
   * - M4
     - 160/0.2, 4 fingers
     - 1.0 uA
     - M2 and the MC branch
   * - M6
     - 400/0.2, 8 fingers
     - 2.5 uA
     - five times M3 at the same density
   * - MC
     - 20/0.5 lvt, 2 fingers
     - 0.5 uA
     - common gate for Cc, y about 100 mV over the vdsat of MY
   * - M8, M5, MY, M7
     - 4/4 units: 2, 2, 1 and 5
     - 1, 1, 0.5 and 2.5 uA
     - bias from ib, tail, MC branch, output sink
   * - CC
     - 22 x 16.4 MIM, 0.72 pF
     -
     - crossover near 1 MHz, with C2 a step settled within 2% in 2.2 us

Results
-------

The input common mode is checked from 0.95 to 1.30 V, the range expected
once nodes A and B sit 165 mV lower. The network gain may go from 4 to 6, so
the loop, supply and burst figures are given for both. The gain-6 network
(R2 of 6 MOhm, C2 of 0.09 pF) and the other blocks' schematics are those of
the working tree at the time of each run, all with a Cc of 0.99 pF. Cc and
C2 were resized for settling and recovery in commits 4fbdadf and 45bf2ee
(0.72 and 0.12 pF, see the design failure note "Overshoot designed out of
the chain"). On that design ``signoff run signoff/opamp.toml`` gives a
phase margin of 98.2 deg at worst (ff_hot) and 103.5 deg at best, and the
whole detector 98.0 deg at ff_hot (``signoff sim signoff/detector.toml
loop``, extracted), and ``make opamp-supply-step`` gives a supply step share
at gain 6 of 1.19 and 1.52 mV on the schematic and 1.49 and 1.86 mV
extracted (ss_cold, ff_hot). The rest of the table below was not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Netlist
     - Run
   * - Pair vds - vdsat, worst over 0.95 to 1.30 V (at 1.30 V)
     - 249 mV ss_cold, 181 mV sf, 355 mV fs (-20 C, 1.62 V)
     - schematic
     - ``make opamp-headroom``
   * - Pair vds - vdsat at 0.95 V
     - 541, 474, 648 mV
     - schematic
     - ``make opamp-headroom``
   * - Supply step share, out - vref, gain 4
     - 1.09 mV ss_cold, 1.45 mV ff_hot
     - schematic
     - ``make opamp-supply-step``
   * - Supply step share, gain 4
     - 1.38 mV ss_cold, 1.79 mV ff_hot
     - extracted
     - ``make opamp-supply-step``
   * - Supply step share, gain 6
     - 1.23 and 1.53 mV; 1.47 and 1.84 mV extracted
     - both
     - ``make opamp-supply-step``
   * - Input offset sigma, 50 samples at tt
     - 1.92 mV (mean -1.05 mV)
     - schematic
     - ``make opamp-offset``
   * - Supply current without ib
     - 3.75 uA tt, 4.09 uA ss_cold
     - schematic
     - ``make opamp-loop``, ``make opamp-headroom``
   * - Phase margin, whole detector, gain 4
     - 99.6 deg tt, 105.2 deg ss_cold, 94.9 deg ff_hot
     - schematic
     - ``signoff sim signoff/detector.toml loop``
   * - Phase margin, whole detector, gain 6
     - 96.8 deg tt (0.52 MHz), 108.1 deg ss_cold, 89.4 deg ff_hot
     - schematic
     - ``signoff sim signoff/detector.toml loop``
   * - Phase margin, whole detector, gain 6
     - 94.0 deg tt (0.49 MHz), 104.5 deg ss_cold, 87.5 deg ff_hot
     - extracted
     - ``signoff run signoff/opamp.toml``
   * - Rise and fall, -30 dBm burst, gain 4
     - 1.58 and 1.22 us ss_cold, 1.05 and 0.92 us ff_hot
     - schematic
     - ``signoff sim signoff/detector.toml burst``

The offset sigma times 1 + G is 9.6 mV at the output for a gain of 4 and
13.4 mV for a gain of 6. The supply step figures are the op-amp and network
share only, with stand-ins for nodes A and B whose carrier capacitors return
to vdd as in the core. The whole detector, run by ``make supply-steps`` with
the gain-6 network, moved out - vref by 1.10 mV at ss_cold and 1.44 mV at
ff_hot for the same step.

Layout
------

``layout/opamp.tcl`` places the kit's generated devices in three rows and
wires them itself: m1 for the device strips and gate bars, one m2 bar a net
inside each row, and one m3 lane a net. The lanes run between the two NMOS
rows on the left and the PMOS row on the right.

- PMOS row: M6 M4 M3 M4 M6. The mirror has 40 um fingers in two-finger
  units, M4 M3 M4, so that M3 and M4 share the row's centroid. M6 has 50 um
  fingers, four on each side of the mirror, at the same current density as
  the mirror. There are no dummies. N-taps run along both sides and the top,
  because the middle of a 50 um finger is otherwise more than 15 um from a
  tap (LU.3). Sources and drains are contacted on li only, with m1 just at
  the vias, because m1 strips of vdd beside those of out doubled the out-vdd
  wiring capacitance (66 against 28 fF) and the supply step.
- Pair row: M1 M2 M2 M1 between two dummy gates, MC beside it, p-taps at
  both sides. The dummy gates are poly over field tied to vss, so the outer
  fingers see the same gate pitch as the inner ones without adding a device.
- Sink row: the ten 4/4 units on a vss rail over a p-tap strip, with M7 at
  both ends. M7 needs no matching, so the row has no dummies.
- Cc above the NMOS rows, left of the lanes, with its bottom plate on y,
  the leftmost lane. The kit's generator ties the bottom plate to an m4
  column along the cap's right side, so the top plate is reached from out
  over the top of the cap.

The fingers are wide because every transistor of the extracted op-amp costs
time at each step of the detector's RF transients. The schematic has the
same finger counts, so its simulation sees the same finger width.

``make layout`` writes ``build/layout/opamp.gds`` and ``make opamp-png``
redraws ``doc/opamp_layout.png`` with ``layout/layout_png.py``.
``signoff run signoff/opamp.toml`` on commit a8d0d7a ends in SIGNOFF PASS:
no DRC errors, LVS matched, and the phase margin met at tt, ss_cold and
ff_hot on the extracted op-amp.

.. list-table::
   :header-rows: 1

   * - Extracted op-amp
     - Commit dd1edf0 (10 um fingers)
     - Commit a8d0d7a
   * - Transistors
     - 92 (72 PMOS, 20 NMOS)
     - 30 (14 PMOS, 16 NMOS)
   * - MIM capacitors, wiring capacitors
     - 1, 44
     - 1, 42
   * - Phase margin, tt, ss_cold, ff_hot
     - 94.0, 104.5, 87.5 deg
     - 94.0, 104.5, 87.5 deg
   * - Supply step share, gain 4, ss_cold, ff_hot
     - 1.47, 1.84 mV
     - 1.46, 1.83 mV
   * - Transient analysis time, op-amp alone
     - 23.8 s
     - 7.4 s
   * - Cell area
     - 3486 um2
     - 4882 um2

The supply step figures come from the deck of ``make opamp-supply-step``
on each extracted netlist, with the other blocks' schematics of commit
a8d0d7a. The transient time is from a plain ngspice run of the extracted
op-amp alone as a follower into 2 pF at tt, 1 us of Gear transient with a
15 ps maximum step (one thread, on a machine shared with other runs). The
50 um fingers make the PMOS row tall, and the cell's bounding box grows by
40%.

.. image:: opamp_layout.png
