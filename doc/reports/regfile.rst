Register file
=============

regfile holds 16 words of 8 bits in our own 8T cell, with a write port
clocked by WCLK and a read port clocked by RCLK. The host writes the taps and
the trim word, and the tap sequencer reads one word in every 6.25 ns
sub-interval. This note describes the circuit and the layout, gives the read
timing at every corner, compares it with a hand estimate, and records the
cost of simulating the block.

Unless a run is named, every figure comes from ``signoff run
signoff/meridian.toml`` of 2026-12-23 (S1 under Runs) on the netlist that
sign-off extracts from the layout with capacitance only.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - WCLK
     - input
     - write clock; WE, WADDR and WDATA are taken at its rising edge
   * - WE
     - input
     - write enable
   * - WADDR[3:0], WDATA[7:0]
     - input
     - write address and data
   * - RCLK
     - input
     - read clock, 6.25 ns period, high for 4.5 ns; RADDR is taken at its
       rising edge
   * - RADDR[3:0]
     - input
     - read address
   * - RDATA[7:0]
     - output
     - read data; holds the previous word for at least 1 ns after RCLK
       rises, then changes once to the new word
   * - VDD, VSS
     - supply
     - 1.4 V and ground

Circuit
-------

The cell is a 6T latch written through two access devices on WBL and WBLB
(gated by WWL) and read through a two-device stack from RBL to ground, gated
by RWL and QB. A stored 0 discharges the precharged RBL, and the read never
reaches the storage nodes. Every device is nfet_01v8 or pfet_01v8 at
0.42/0.15 um. The periphery is drawn from twelve gate kinds of our own
(inverters of 1, 2, 4 and 8 fingers, NAND2, NAND3, NAND2 and NAND3 of two
fingers, NOR2, NOR3, precharge and keeper), whose gates and nets are listed
in meridian_mac/regfile.py and read by both the netlist and the layout
generators.

Read port:

- RADDR goes into NOR latches whose first gates take RCLK itself, so they
  close one gate after RCLK rises and hold while it is high. Buffers carry
  the latch outputs to the predecoders.
- Two 2-to-4 predecoders (the low pair gated by a buffered RCLK) feed one
  NAND2 and driver per row, so RWL is the decoded address gated by RCLK.
- Each column has a precharge device on RBL (on while RCLK is low, from four
  inverters after RCLK so the output latch closes first), a keeper and a
  sense gate. The sense gate is a NAND2 with its inputs joined, which trips
  at 0.75 V at tt.
- A replica column of 16 dummy stacks and one active stack carries the same
  bitline load. Its wordline takes the same gates as a row, and its sense
  gate, ANDed with RCLK, opens the output latches (en). RDATA therefore
  keeps the previous word until the slowest column has settled, changes
  once, and never shows the precharge value, because en falls as soon as
  RCLK falls.

Write port:

- WE, WADDR and WDATA go into NOR latches that take WCLK and wbusy, a
  replica of the write wordline, so they close one gate after WCLK rises and
  open again only once WCLK is low and the wordline has fallen.
- The wordline is a pulse: five NAND2 and inverter stages end it a fixed
  delay after WCLK rises, so it is off well before WCLK falls and the
  latches can take the next word during the whole low phase.
- The write drivers hold WBL and WBLB at the latched data. Only the selected
  row's access devices open, so no column is gated.

The block holds 2,500 transistors: 1,024 in the array, 34 in the replica
column and 1,442 in the periphery.

Layout
------

The layout generator (meridian_mac/layout/regfile.py) places everything in
rows 4.6 um high, neighbours mirrored so that they share rails and taps. The
array is 16 rows of 8 cells and the replica column, with the active replica
in a row of its own above the words, so its wordline crosses every column.
Write row drivers face the array from the left and read row drivers from the
right, in the array's own rows. The read periphery sits below the array and
the write periphery above it. Precharge, keeper and sense of each column sit
in a slice of the column's width right under it, which keeps RBL at 27 to
35 fF. The rest of each port fills rows of control gates, each with an empty
channel row above it for wiring.

Wiring is over the cells (meridian_mac/layout/route.py). Each pin's met1 pad
takes a via and a met2 stub to a met3 track over its own row, so no stub
leaves its row, and a net that joins rows or leaves the block gets one met4
column. The array's bitlines and wordlines are met2 and met1 inside the
cells. Ports are labelled on met4 at the edge of their port (read port at
the bottom, write port at the top), and VDD and VSS on the met2 supply
straps at both sides. The outline is 32.1 um by 249.0 um (with the nwell overhang), or 7,992 um2.

Read timing
-----------

rf_read writes seven words, each one cycle before its read, and then reads
0xAA, 0x55, 0xAA, 0x00, 0x00, 0xFF and 0xFF from words 9, 6, 15, 0, 10, 5
and 12. The first read only sets a known previous word. Every input changes
0.2 ns after its clock's rising edge, and each RDATA is loaded with 5 fF.
``python3 -m meridian_mac.bench.readout`` finds every 50 % crossing of RDATA,
checks the value each read settles on, and prints access_ns (RCLK at 50 % to
the last bit at 50 %), hold_ns (RCLK at 50 % to the first bit that moves) and
extra_transitions.

.. list-table::
   :header-rows: 1

   * - Corner
     - access_ns
     - hold_ns
     - extra_transitions
   * - tt
     - 2.517
     - 2.349
     - 0
   * - ss
     - 3.732
     - 3.442
     - 0
   * - ff_cold
     - 1.768
     - 1.658
     - 0
   * - ff_hot
     - 1.730
     - 1.610
     - 0
   * - tt at 1.2 V
     - 4.001
     - 3.615
     - 0

The row read_access (at most 4 ns) is met with 0.27 ns to spare at ss. Our
own rows read_hold (at least 1 ns) and read_transitions (0) are met at every
corner. The stretch row read_access_1v2 misses by 1 ps at 1.2 V.

Hand estimate
-------------

RDATA follows the replica path, so the estimate follows it: from RCLK
through two buffers, the replica's predecoder gate, its row gate and
wordline driver, the discharge of the replica RBL, the sense gate, the
enable NAND2 and its inverter, and the output latch's two NAND2 stages.
Each gate stage takes the step delay C VDD / 2 I of its load, plus that of
the stage before it for the ramp at its input. C is the extracted wiring of
the net (every capacitor counted to ground) with the gate and drain
capacitance of its devices, and I is the saturation current of one finger
times the drive, divided by the stack height. RBL falls at the read stack's
current less the keeper's, from VDD to the sense gate's trip point.

The device figures come from benches/study/rf_drive_op.sp at tt: 157 uA for
an NMOS finger, 76 uA for a PMOS finger, 53.6 uA for the read stack, 3.7 uA
for the keeper, a trip point of 0.751 V, 1.69 fF for the gate of one
inverter finger and 0.26 fF for the drain of one NMOS finger. The replica
RBL carries 27.7 fF, and its discharge to the trip point takes 0.36 ns. The
whole estimate comes to 2.20 ns against 2.52 ns in rf_read at tt (S1). The
sim test tests/test_access_hand.py repeats the comparison on every run of
``make test`` and fails beyond 35 %, so a factor of 2 either way fails it.

Simulation cost
---------------

A 100 ns transient of the extracted block at tt on one core, with the
rf_read stimulus and both clocks running on (R2), took 1,829 CPU s with
ngspice's defaults (sparse solver, largest step equal to the 10 ps print
step), or 18.3 s per simulated ns. With ``.options klu`` and a largest step
of 100 ps (one clock edge) it took 161 CPU s, or 1.6 s per simulated ns,
including about 7 s of parsing. The register-file decks set this up
themselves, and the MAC decks and the shared options are unchanged.
rf_read also starts from every node at 0 V (uic), which skips the operating
point of 128 cells that would otherwise sit at their metastable point, and
sets trtol=1, vntol=1e-4 and abstol=1e-10.

rf_read at tt on the same extracted netlist (R3) reads:

.. list-table::
   :header-rows: 1

   * - Setup
     - access_ns
     - CPU s
   * - ngspice defaults
     - 2.510
     - 771
   * - KLU, 100 ps largest step
     - 2.552
     - 61
   * - the bench's own (S1)
     - 2.517
     - about 130

The bench's setup reads 0.3 % above the defaults. Its CPU time is half of
270 s for ``signoff sim signoff/meridian.toml rf_read --corner tt -j 1``,
which runs tt at 1.4 V and 1.2 V and extracts the block first.

Weak points
-----------

- The hold time rests on the wiring. On the schematic netlist, with no
  wiring, rf_read holds RDATA for only 0.70 ns at ff_cold and ff_hot and
  reads 1.47 ns at ss (``signoff sim`` with --schematic at each corner,
  2026-12-23), so the schematic alone would fail read_hold. Nine replica
  delay stages give 1.34 ns of hold on the schematic, but would take the
  extracted access at ss past 4 ns. The extracted block is what sign-off
  judges, and it holds for 1.61 ns. A layout with much shorter wires must
  get its replica delay back.
- The replica's predecoder gate takes the read clock on its input nearest the
  output, while the data predecoders take it on the input nearest VSS. The
  replica therefore runs a little ahead of the data rows it copies. No read
  showed an extra transition at any corner, but the margin was not measured.

Setup and hold
--------------

The study bench rf_setup_hold sweeps the edge of each input group at ss, tt
and ff_cold, on the same layout as S1. The method is in the note "Setup and
hold of the register-file inputs". Figures in ns:

.. list-table::
   :header-rows: 1

   * - Input
     - Setup ss
     - Setup tt
     - Setup ff_cold
     - Hold ss
     - Hold tt
     - Hold ff_cold
   * - RADDR[3:0] to RCLK
     - 0.70
     - 0.54
     - 0.44
     - -0.42
     - -0.34
     - -0.26
   * - WE to WCLK
     - 0.86
     - 0.64
     - 0.52
     - -0.64
     - -0.50
     - -0.40
   * - WADDR[3:0] to WCLK
     - 1.00
     - 0.76
     - 0.60
     - -0.56
     - -0.52
     - -0.42
   * - WDATA[7:0] to WCLK
     - 0.94
     - 0.72
     - 0.58
     - -0.60
     - -0.50
     - -0.42

Every hold time is negative, so an input may change at the rising edge or
any time after it. ff_hot, ss_cold and other supplies were not swept.

Changes forced by the extracted block
-------------------------------------

The first periphery (NAND latches enabled through two buffered clock gates,
a wordline held for the whole high phase, four replica delay stages and
every column gate in the control rows) met none of the read rows on the
extracted block. The measurements and fixes are BF-8 to BF-10 in the
project's design review table. They were made with scratch runs of the
extracted block (KLU, 100 ps largest step) at each state of the design, and
only the last state was signed off.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What
   * - S1
     - ``make`` from the project's root (builds, then ``signoff run
       signoff/meridian.toml``), 2026-12-23, 21.1 min wall on 8 cores shared
       with other runs, 97.6 CPU min, SIGNOFF OPEN
   * - R2
     - 100 ns of the extracted block at tt, ngspice 45 on one core, once with
       the defaults and once with KLU and a 100 ps largest step, 2026-12-23
   * - R3
     - rf_read's stimulus at tt on build/extracted/regfile.spice (from
       ``signoff extract signoff/meridian.toml regfile``), ngspice 45 on one
       core, with the defaults and with KLU and a 100 ps largest step,
       2026-12-23
