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
- the pair array, with the tail row in its middle, the 16 gate-to-source MIMs
  beside their rows and the lanes of inp, inn, vgra and vgrb between them;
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
  has one finger of each orientation and sources face sources.
- The main rows sit next to the tail row and the replica rows outside them
  (C, A, tails, B, D), and every row is centred on the same line. A linear
  gradient across the rows then moves main and replica alike, and the main
  common sources, which carry RF, get the shortest climbs from their tails.
  The replica rows are wider because their devices are 10/2.
- The tail row interleaves the four tails and MT0 about its centre
  (T0 A C B D D B C A T0).
- MLA and MLB are cross-coupled over the two load rows, next to the a and b
  lanes. Each diode MP0 to MP3 keeps its own centroid in the middle of the rows.
- RL and RL' are interleaved A B B A, and the other banks spread each
  resistor's segments in alternating order (A B C C B A ...).
- Each row ends in a dummy gate on both sides. The dummy gates are poly only,
  contacted and tied to the row's tap. Every finger has its own diffusion, so a
  dummy transistor would add nothing at the diffusion edge, and it would cost
  simulation time (see below).

Wiring
~~~~~~

Each tail drain climbs on m3 straight to its pair's source bar, and the source
bar runs on to the pair's four MIMs, whose bottom plates sit on it. The a and b
nets do not use the bus. They rise on two short lanes beside the small devices'
drains, 2.65 um apart, and reach MLA and MLB, the first segments of RL and RL',
and CLA and CLB. In an earlier draft that took a and b along the bus, each
carried 38 fF of wiring.

Long resistors are drawn as series segments joined in m2 (about 200 um for RL
and the load degeneration, 55 um for the bias resistors). LVS merges the
series segments and compares the total length. The long segments make the
block tall, because they keep the extracted core's inner nodes few (see below).

Figures
~~~~~~~

The figures below come from ``signoff run signoff/rectifier_core.toml`` on
commit 7046777, on the extracted layout (parasitics ``c``). A net's wiring
capacitance is the sum of its coupling capacitances to all other nets in the
netlist that signoff extracts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Devices in the extracted netlist
     - 149: 64 transistor fingers, 26 MIMs, 59 resistor segments
   * - Wiring capacitance of s1, s2, s1r, s2r
     - 15.8, 15.6, 20.1, 21.0 fF
   * - Wiring capacitance of a, b
     - 14.7, 19.4 fF
   * - Wiring capacitance of inp, inn
     - 19.0, 19.8 fF
   * - Wiring capacitance of the whole cell
     - 1238 fF
   * - Area of the bounding box
     - 45 228 um2
   * - offset_sigma (50 samples, tt)
     - 43.4 mV, against 48.4 mV on the schematic
   * - Wall time of the run, on 8 cores shared with other runs
     - 32 s (23 s on the layout of commit 9c93e01)

The offset figure moves with the extracted netlist's device list: the same
schematic gave 48.2 mV with 110 um load resistor segments (commit 2b8e0d1),
because the fixed-seed mismatch draws then land on other devices.

The common-source nets carry 6.5 to 8 fF of their wiring to vdd and vss. The
rest couples to their own pair's gates (4 fF on the main pairs, 6 fF on the
replica pairs), to the neighbouring row's source where a replica tail's drain
climbs past it (1.9 fF between s1 and s1r), to the drain and bias bars of the
array, and to the tail row. Each finger also has its own source junction, so
a common source carries eight of them, twice the area of the schematic's
two-finger devices.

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
it: main pair A then has two tails and replica pair C none. The fault is a
``[[fault]]`` of ``signoff/rectifier_core.toml`` with ``fails = "lvs"``, and its
build rebuilds the GDS.
