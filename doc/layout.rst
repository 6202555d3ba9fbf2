Layout
======

Rectifier core
--------------

The rectifier core is drawn by ``layout/rectifier_core.tcl``. The script places
the kit's generated devices (single transistor fingers, resistor segments and
MIMs) and wires them itself. ``make layout`` writes
``build/layout/rectifier_core.gds``, and ``make rectifier-core-png`` draws
``doc/rectifier_core_layout.png`` from it. Every size is a variable at the top
of the script.

The block is built from the bottom up as follows:

- the pair-gate bias row (MG1 to MG4 and MG0) and three resistor banks: the
  tail degeneration, the tail-gate feed RI1 to RI4 with RT0, and the pair-gate
  feed RG0, RGA and RGB;
- the pair array, with the tail row in its middle, the inp and inn lanes right
  of it, the 16 gate-to-source MIMs beside their rows and the vgra and vgrb
  lanes right of the MIMs;
- the load sources in two pfet rows;
- RL and RL' interdigitated, with the six load degeneration resistors beside
  them.

Most bias nets run on an m3 bus left of the devices, one lane a net. The bias
MIMs (the four tail bypass capacitors, CT0, CG0, CGA and CGB) stand in a column
left of the bus, with their bottom plates on a vss spine.

Matching
~~~~~~~~

- Each pair has its own row. The small device's two fingers sit in the middle
  and each large device's two fingers mirror about them, so every device of the
  pair shares the row's centroid. Odd fingers are flipped, so that every device
  has one finger of each orientation and sources face sources. The fingers
  stand at the generator's own pitch for nf > 1 (1.29 um in the main rows),
  so that neighbouring fingers share their source and drain strips.
- The main rows sit next to the tail row and the replica rows outside them
  (C, A, tails, B, D), and every row is centred on the same line. A linear
  gradient across the rows then moves main and replica alike, and the main
  common sources, which carry RF, get the shortest climbs from their tails.
  The replica rows are wider because their devices are 10/2.
- The tail row interleaves the four tails and MT0 about its centre
  (T0 C D A B B A D C T0). The main tails stand in the middle, so that their
  drains climb into the main rows.
- MLA and MLB are cross-coupled over the two load rows, next to the a and b
  lanes. Each diode MP0 to MP3 keeps its own centroid in the middle of the rows.
- RL and RL' are interleaved A B B A, and the other banks spread each
  resistor's segments in alternating order (A B C C B A ...).
- Each row ends in a dummy gate on both sides. The dummy gates are poly only,
  contacted and tied to the row's tap, and stand at least 0.6 um off the end
  finger's diffusion. A dummy transistor would cost simulation time (see
  below).

Wiring
~~~~~~

The RF nets (tga, tgb, s1, s2, inp and inn) are drawn for low capacitance to
RF ground. In the extraction, a wire's fringe capacitance to the substrate is
about 0.08 fF per um of length on every metal layer, so length counts far
more than layer or width. Every coupling to vss, vdd, a replica net or a tail
source loads the balun, and only the coupling of a common source to its own
pair's gates is harmless, because it adds to the gate-to-source MIMs.

Each tail drain climbs on m3 straight to its pair's source bar, and the source
bar runs on to the pair's four MIMs. The four MIMs of a row share one m3
bottom plate, the row's source net, and stand 3 um apart. The pair fingers
carry no m1 on their strips, only li, with an mcon under each via1, and each
finger keeps only the gate contact that is wired. The main source, vdd and
gate bars are of minimum width.

The a and b nets do not use the bus. They rise on two short lanes beside the
small devices' drains, 4.4 um apart, and reach MLA and MLB, the first segments
of RL and RL', and CLA and CLB. In an earlier draft that took a and b along the
bus, each carried 38 fF of wiring.

The tail gates tga and tgb carry the RF input in antiphase from the injection
capacitors outside the core, so a capacitance between them loads the balun at
about twice its value. Their layout is as follows:

- Their lanes are the first two of the bus, next to the array, with two empty
  lanes between them and two between tgb and vdd. No supply bar runs beside
  them.
- In the tail row, tga leaves above the row and tgb below it, on
  minimum-width bars. The replica tail gates run 1.8 um and more below tgb.
- The tail-gate feed is flipped, so that its terminals leave from the head
  next to the core. The tga and tgb lanes end there instead of running the
  height of the bank. RI1 and RI2 take the outer tracks of that head, spread
  2.25 um apart.

The inp and inn lanes right of the array are 2.4 um apart, and the replica gate
lanes vgra and vgrb run right of the MIMs, away from them. In both main rows the
m4 bars of inp to its MIMs take the side towards the tail row, so the inp lane
ends between rows A and B.

Long resistors are drawn as series segments joined in m2 (about 200 um for RL
and the load degeneration, 55 um for the bias resistors). LVS merges the
series segments and compares the total length. The long segments make the
block tall, because they keep the extracted core's inner nodes few (see below).

Figures
~~~~~~~

The figures below come from the extracted layout of commit 858b082
(parasitics ``c``), through ``signoff extract signoff/rectifier_core.toml
rectifier_core`` and ``signoff run signoff/rectifier_core.toml``. A net's
wiring capacitance is the sum of its coupling capacitances to all other nets in
the netlist that signoff extracts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Devices in the extracted netlist
     - 149: 64 transistor fingers, 26 MIMs, 59 resistor segments
   * - Wiring capacitance of s1, s2, s1r, s2r
     - 12.3, 11.5, 15.6, 15.1 fF
   * - Of that, to nets other than inp and inn
     - 9.0 fF (s1), 8.1 fF (s2)
   * - Wiring capacitance of a, b
     - 13.1, 18.2 fF
   * - Wiring capacitance of inp, inn
     - 13.2, 13.1 fF
   * - Of that, to vss
     - 4.5 fF (inp), 5.1 fF (inn)
   * - Coupling between inp and inn
     - 1.1 fF
   * - Wiring capacitance of tga, tgb
     - 8.8, 8.5 fF
   * - Of that, to vss and to their own tail's source
     - 4.1 and 0.5 fF (tga), 3.0 and 0.4 fF (tgb)
   * - Coupling between tga and tgb
     - 0.7 fF
   * - Largest coupling of tga, tgb to any other net
     - 1.0 fF (tga to ibt), 1.0 fF (tgb to tgbr)
   * - Wiring capacitance of the whole cell
     - 1006 fF
   * - Area of the bounding box
     - 42 780 um2
   * - Wall time of the run, on 8 cores shared with other runs
     - 13 to 15 s

The offset row's figure, from this configuration, is in the README's results
table. It moves with the extracted netlist's device list: the same
schematic gave 43.4 mV on the layout of commit 7046777 and 48.2 mV with 110 um
load resistor segments (commit 2b8e0d1), because the fixed-seed mismatch draws
then land on other devices. The drafts leading to commit 858b082 gave 58.6,
51.6 and 51.9 mV with the same schematic.

The wall time moves with the load of the shared machine. Runs of the
configuration on commit a64239a took 40 and 47 s.

The main common sources carry 3.7 to 3.8 fF of their wiring to vdd and vss,
and 1.0 to 1.2 fF to their own tail's source, mostly between the tail's own
strips.
Neighbouring fingers share their strips, so a common source carries four
source strips (2.9 um2), as the schematic's two-finger devices do, against
eight on the layout of commit a64239a.

On the extracted netlist of commit 858b082, ``make rectifier-rf`` gave
82.2 nA of rectified current at 52.9 mV of drive (3.3 GHz, -35 dBm), or
0.0293 nA/mV2, against 69.9 nA at 51.9 mV (0.0259 nA/mV2) on the layout of
commit a64239a, both with the same balun schematic.

Simulation time
~~~~~~~~~~~~~~~

The extracted core is slower to simulate than its schematic. The runs below
are plain ngspice runs of the -35 dBm step deck at tt (one thread, 0.1 us of
transient, Gear with a 15 ps maximum step), with the schematics of the other
blocks. The machine was shared with other runs, so the times move by about
10%.

.. list-table::
   :header-rows: 1

   * - Rectifier core in the deck
     - Transient analysis time
   * - Schematic
     - 1.5 to 1.8 s
   * - Layout of commit 7046777 (about 200 um load resistor segments)
     - 3.4 s
   * - Layout of commit 2b8e0d1 (110 um segments)
     - 4.5 to 4.6 s
   * - The same, with each resistor's segments merged into one
     - 2.8 to 2.9 s

The inner nodes of the segmented resistors, with their wiring capacitors, cost
more than anything else, so RL and the load degeneration now use segments of
about 200 um. Most of what is left comes from the split
fingers (64 instances against the schematic's 32) and the other wiring
capacitors. An earlier draft with dummy transistors at the row ends took
longer again, so the rows end in dummy gates. Against the schematic runs made
beside it, the layout of commit 7046777 takes 2.2 times as long, still well
above the fifth that the CI budget counts for extraction on the RF rows.

Planted fault
~~~~~~~~~~~~~

``tests/faults/replica_tail_on_main_source.patch`` lists the replica tail MC5
with drain s1 instead of s1r in the script's tail table, so both of its fingers
climb to main pair A's source bar. The layout still passes DRC, and LVS refuses
it: main pair A then has two tails and replica pair C none. On the layout of
commit 858b082 the s1 bar, stretched to the replica tail's climb, also meets
row A's vss tie. The fault is a
``[[fault]]`` of ``signoff/rectifier_core.toml`` with ``fails = "lvs"``, and its
build rebuilds the GDS.

Difference network
------------------

The difference network is drawn by ``layout/difference_network.tcl`` as one
row of 30 res_high_po strips (0.35 x 501.6 um, 0.9 um pitch), one strip for
each unit of the schematic, with C2 and C2' under the row (6.5 x 9.0 um since
commit 45bf2ee; the figures below were taken with 6.5 x 6.5 um). ``make layout``
writes ``build/layout/difference_network.gds``, and
``make difference-network-png`` draws ``doc/difference_network_layout.png``.
The row is 500 um tall, so the PNG shows only its lower end: the heads, the
terminals and the two MIMs. The cell is drawn on its own, to sit beside the
op-amp at the top level.

Matching
~~~~~~~~

The strips are ordered as follows, from left to right (A is a unit of R2, B of
R2', M of R1, P of R1', D a dummy)::

    D B A A B B A A B B A A B M P P M B A A B B A A B B A A B D

- The row is mirrored about its middle, so every resistor has its centroid
  there and a linear gradient across the row cancels in R2/R1 and in R2'/R1'
  alike. R2 and R2' alternate in pairs, and R1 and R1' take the four middle
  strips.
- Every unit spans the full height of the row, so a gradient along the strips
  is common to all of them.
- The end strips are dummies. Both their heads are tied to a p-tap column on
  each side of the row, which is the cell's vss, so LVS drops them as shorted.
  An m1 bar over the top heads joins the two columns.

Wiring
~~~~~~

The units of a string are joined in m2 over the strips' m1 heads, on tracks
0.45 um apart. Jumpers alternate between the top and bottom heads, so every
string starts and ends at the bottom. Each string runs outward from the middle
and crosses the row once, at the bottom, on a track of its own. This keeps the
summing nodes short: the inm and inp bars each run 1.8 um along the track
next to the body, and drop on m3 lanes to the top plates (m4) of C2 and C2'. out and
vbase leave the last strips of R2 and R2' on lower tracks and drop onto the
bottom plates (m3). a and b leave on the lowest tracks to the row's edges,
where they are labelled on m2.

The m3 lanes of inm and inp end 1.4 um above the bottom plates and step onto
the top plates in m4. A MIM needs 1.34 um from its capm to unrelated m3 and
1.2 um from its bottom plate to other m3, which is also why C2' sits 1.44 um
from C2's bottom plate.

Figures
~~~~~~~

The figures below come from the network of commit e50c27c and the op-amp of
commit 925188e, on the extracted layouts (parasitics ``c``). DRC, LVS and the
phase margin come from ``signoff run`` and ``signoff sim`` on a configuration that differs from
``signoff/opamp.toml`` only in listing difference_network beside opamp, with
the schematic's estimated wire loads (CW1 to CW3) taken out, and in a loop
deck without the network's schematic. A net's wiring capacitance is the sum
of its coupling capacitances in ``build/extracted/difference_network.spice``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC (KLayout deck and Magic)
     - no violation
   * - LVS
     - 30 devices and 7 ports match
   * - Devices in the extracted netlist
     - 32: 28 resistor units, 2 dummies, 2 MIMs
   * - Wiring capacitance of inm, inp, out
     - 7.6, 7.7, 9.0 fF (schematic estimates 10, 10, 40 fF)
   * - Of that, between inm and out, and between inp and vbase
     - 4.4 fF each, in parallel with C2 and C2'
   * - Wiring capacitance of the whole cell
     - 56.1 fF
   * - Area of the bounding box
     - 16 635 um2

Magic extracts 4.2 fF between the plates of a lone 6.5 x 6.5 um MIM from the
kit's generator, where the top plate overhangs the bottom plate, so nearly all
of the 4.4 fF comes with the device and not with the wiring. The MIM model
has a perimeter term of its own, so this may count part of the same fringe
twice. It adds 5% to C2 and C2' alike.

The phase margin of the op-amp loop at each corner of the row, with the
network's schematic (and its estimated wire loads) and with its extracted
layout, the op-amp extracted in both:

.. list-table::
   :header-rows: 1

   * - Corner
     - Network schematic
     - Network extracted
   * - tt
     - 94.0 deg
     - 95.2 deg
   * - ss_cold
     - 104.5 deg
     - 107.7 deg
   * - ff_hot
     - 87.5 deg
     - 87.3 deg
