Register file
=============

regfile holds 16 words of 8 bits in our own 8T cell, with a write port
clocked by WCLK and a read port clocked by RCLK. The host writes the taps and
the trim word, and the tap sequencer reads one word in every 6.25 ns
sub-interval. This note describes the circuit and the layout, gives the read
timing at every corner, shows with a write-then-read pattern that the words
are independent, compares the read with a hand estimate and with a second
simulation, and records the cost of simulating the block.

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
       rising edge. The read_access row holds for RCLK driven at the pin as
       by a sky130_fd_sc_hd__buf_16 or clkbuf_16, or faster. With a buf_8
       the read at ss takes longer than 4 ns.
   * - RADDR[3:0]
     - input
     - read address
   * - RDATA[7:0]
     - output
     - read data. In the nominal design it holds the previous word for at
       least 1 ns after RCLK rises, then changes once to the new word. With
       mismatch at ss, a bit can pulse before it settles.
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
  gate, ANDed with RCLK, opens the output latches (en). In the nominal
  design RDATA therefore keeps the previous word until the slowest column
  has settled, changes once, and does not show the precharge value, because
  en falls as soon as RCLK falls. With mismatch at ss a column can be slower
  than the replica, and its bit can pulse before it settles (see Weak
  points).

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

The layout generator (meridian_mac/layout/regfile.py) places every cell in
rows 4.6 um high, neighbours mirrored so that they share rails and taps. The
tap strip under each rail runs to both side edges, and its implant goes on
0.125 um past them, within the nwell's overhang of 0.18 um, so that the block
alone meets nsd.5a and psd.5a. The block is 20 rows high. The 16 words take
rows 3 to 18, each with its 8 cells and a dummy stack of the replica column,
and the active replica sits alone in row 19, so its wordline crosses every
column. Precharge, keeper and sense of each column sit in rows 2, 1 and 0, in
a slice of the column's width right under it. Write row drivers face the array
from the left and read row drivers from the right, in the array's own rows.

The rest of each port stands beside the array in the same rows, the write
port in a strip 15.18 um wide on the left and the read port in one 13.8 um
wide on the right. Each strip row holds whole gate groups, as WRITE_STRIP and
READ_STRIP list them:

.. list-table::
   :header-rows: 1

   * - Rows
     - Write strip
     - Read strip
   * - 0 to 3
     - WCLK buffers and the WE latch, then the WADDR0 to WADDR2 latches
       (wbusy beside WADDR0)
     - RDATA0 to RDATA3 output latches, beside the enable gate, the RCLK
       buffers, the precharge buffers and the replica predecoder
   * - 4 to 7
     - WADDR3 latch and the predecoders
     - RDATA4 to RDATA7 output latches
   * - 8 to 10
     - the last predecoder with the write gate, the write pulse stages, the
       write replica
     - RADDR0 to RADDR2 latches
   * - 11 to 18
     - WDATA0 to WDATA7, each latch with its two bitline drivers
     - RADDR3 latch in row 11 and the predecoders in rows 12 to 15; rows
       16 to 18 are empty
   * - 19
     - empty
     - empty

Write data bit b sits in row 11 + b, the row of word 8 + b, so its bitline
pair runs on metal 3 from its drivers straight into its column. The output
latches sit at the foot of the read strip, next to the sense gates.

Wiring is over the cells (meridian_mac/layout/route.py). Each pin's met1 pad
takes a via and a met2 stub to a met3 track over its own row, so no stub
leaves its row, and a net that joins rows or leaves the block gets one met4
column. Every row is its own wiring band of seven tracks. The array's
bitlines and wordlines are met2 and met1 inside the cells. Ports are labelled
on met4, WDATA at the top edge and every other signal at the bottom edge, and
VDD and VSS on the met2 supply straps at both sides.

.. figure:: regfile_floorplan.png
   :width: 60%

   regfile as drawn, rendered from build/gds/regfile.gds by
   scripts/plot_floorplan.py, with the generator's regions outlined.

Outline
~~~~~~~

Sign-off measures the outline on the drawn GDS, nwell overhang included
(S3):

.. list-table::
   :header-rows: 1

   * - Layout
     - Width (um)
     - Height (um)
     - Area (um2)
   * - periphery above and below the array (S2)
     - 32.1
     - 249.0
     - 7,992
   * - periphery beside the array (S3)
     - 61.08
     - 92.66
     - 5,660

The own row regfile_height (at most 101.25 um, the MAC's height) keeps the
height from growing back. The old layout spent 17 of its 54 rows on wiring
channels above its control rows. The strips need none, and their gates fill
75 % of the write strip and 56 % of the read strip.

The tile holds mac, tapreg and regfile side by side at the MAC's height of
101.25 um. With the area row's other budgets (tapreg 800 um2, seams, straps
and pins 2,000 um2) this register file allows:

.. list-table::
   :header-rows: 1

   * - Part
     - Width at 101.25 um (um)
     - Area in the tile (um2)
   * - mac, 151.99 x 101.25 um
     - 151.99
     - 15,389
   * - regfile, 61.08 x 92.66 um
     - 61.08
     - 6,184
   * - tapreg
     - 7.90
     - 800
   * - seams, supply straps and pins
     - 19.75
     - 2,000
   * - tile outline
     - 240.7
     - 24,373

That is 5,627 um2 inside the area row (30,000 um2), before the MAC is
compacted. The register file leaves 8.6 um of the tile's height free, and
the tile may place it mirrored, so that the read strip and RDATA face tapreg.

Read bitlines
~~~~~~~~~~~~~

Each RBL runs in its column's met2 through the 16 word rows and takes a
met4 column down to its slice. Its load, from the extracted netlist (wiring
with every capacitor counted to ground, plus the gate and drain capacitance
of its devices at the hand estimate's figures per um), is:

.. list-table::
   :header-rows: 1

   * - Net
     - Periphery above and below (fF)
     - Periphery beside (fF)
   * - rblr (replica)
     - 27.8
     - 25.0
   * - rbl0
     - 32.1
     - 29.3
   * - rbl1
     - 31.4
     - 29.4
   * - rbl2
     - 32.7
     - 29.8
   * - rbl3
     - 32.3
     - 29.9
   * - rbl4
     - 31.3
     - 30.1
   * - rbl5
     - 32.0
     - 30.6
   * - rbl6
     - 32.1
     - 30.3
   * - rbl7
     - 31.3
     - 29.8

The figures come from ``signoff extract signoff/meridian.toml regfile`` at
commits 73c602c (before) and 44f24b3, read by ``net_capacitance`` of
tests/test_access_hand.py (R8). Each bitline is 2.3 to 2.8 fF lighter, all of
it in the wiring. We have not traced which wires account for it. The earlier text
of this note gave 27 to 35 fF for the old layout, which this reading puts at
27.8 to 32.7 fF.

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
     - access_ns, S2
     - access_ns, S3
     - hold_ns, S2
     - hold_ns, S3
   * - tt
     - 2.517
     - 2.487
     - 2.349
     - 2.284
   * - ss
     - 3.732
     - 3.667
     - 3.442
     - 3.353
   * - ff_cold
     - 1.768
     - 1.744
     - 1.658
     - 1.622
   * - ff_hot
     - 1.730
     - 1.717
     - 1.610
     - 1.566
   * - tt at 1.2 V
     - 4.001
     - 3.872
     - 3.615
     - 3.551

S2 ran on the periphery above and below the array, S3 on the periphery
beside it. extra_transitions is 0 in every run of both. The row read_access
(at most 4 ns) is met with 0.33 ns to spare at ss, and our own rows
read_hold (at least 1 ns) and read_transitions (0) at every corner. The
redraw is 1 to 3 % faster everywhere and holds RDATA 1 to 4 % less long, and
the stretch row read_access_1v2 is now met at tt and 1.2 V (3.872 ns). At ss
and 1.2 V, outside CI, rf_read still fails, because RDATA7 has not settled at
the end of the read of word 9 (R9).

These access times hold for the bench's load and clock edge. The 5 fF on
each RDATA stands for tapreg, whose own inputs load RDATA more and lengthen
the read. rf_read ramps RCLK in 0.1 ns, and the read path's first gates
take RCLK itself, so a slower edge delays the whole read. The read_access
row holds for RCLK driven at the pin as by a sky130_fd_sc_hd__buf_16 or
clkbuf_16, or faster, with tapreg on RDATA as in the tile. With a buf_8 the
read at ss takes longer than 4 ns.

Write-then-read pattern
-----------------------

rf_pattern shows that the 16 words are independent and that every cell
stores both values. Every word is given its address in the low nibble and the
address plus one in the high nibble (word 6 holds 0x76), and the bench runs
50 cycles of 6.25 ns with both clocks as in rf_read:

.. list-table::
   :header-rows: 1

   * - Port
     - Cycles
     - Words
   * - write
     - 0 to 15
     - 0 to 15, ascending
   * - read
     - 2 to 16
     - the word written two cycles before (0 to 14)
   * - read
     - 17 to 32
     - 15 to 0, descending
   * - write
     - 18 to 33
     - the complements, 15 to 0, descending
   * - read
     - 33
     - 15 again
   * - read
     - 34 to 49
     - 0 to 15, ascending

No word is read and written in the same cycle. WE is low in cycles 16, 17
and 34 to 49, and there the write port shows the word that the next cycle
reads, with every bit flipped,
so a write that WE does not stop is read back wrong. Every input changes
0.2 ns after its clock's rising edge. Each read is sampled at the next rising
edge of RCLK, where the tap register loads it, and a bit counts as wrong
unless it lies within 10 % of the swing from its rail. ``python3 -m
meridian_mac.bench.pattern figures`` prints bit_errors over the 48 reads and
margin_v, the least distance of a sampled bit from mid-rail on its right side.

The plan's schedule has 49 cycles and no reads in the first pass. A model of
it (meridian_mac/bench/pattern.py, run by tests/test_pattern.py) plants, for
each ordered pair of words, a write to j that also writes n. Every pair is
caught except the 15 pairs (j, j - 1): the first pass leaves word j - 1
holding j's value, but word j - 1 is read back in the cycle that writes the
complement of j, and with the fault that write lands in word j - 1 too. A read
and a write of one word in one cycle return undefined data, so those 15 pairs
rest on chance. The reads of the first pass catch them two cycles after the
write, which costs one cycle. The model also shows the 41-cycle schedule of
the first plan missing 112 pairs, and that the 50 cycles catch a write port
that ignores WE. This is BF-11 of the project's design review table.

.. list-table::
   :header-rows: 1

   * - Corner
     - bit_errors
     - margin_v, S2 (V)
     - margin_v, S3 (V)
   * - tt
     - 0
     - 0.680
     - 0.686
   * - ss
     - 0
     - 0.644
     - 0.653
   * - ff_cold
     - 0
     - 0.720
     - 0.726
   * - ff_hot
     - 0
     - 0.716
     - 0.724
   * - tt at 1.2 V
     - 0
     - 0.582
     - 0.588

The row pattern (no bit wrong) is met at every corner in S2 and in S3, and
the stretch row pattern_1v2 at tt. At 1.2 V the bench was also run at ss,
ff_cold and ff_hot on the periphery above and below the array (R4, outside
CI). ff_cold and ff_hot read every bit right, but ss reads bit 0 of words 2,
6, 10 and 14 wrong in both passes (8 bits). There the read takes 4.5 to 5.2
ns, longer than the 4.5 ns high phase of RCLK, and the output latch closes
first. Words whose low address bits are 10 are the slowest. On the periphery
beside the array ss at 1.2 V reads 7 bits wrong (R9), now one high bit (5,
6 or 7) of each odd word from 1 to 13 in the first pass, where that bit rises
from the word read before. The cause is the same, and it is left to the
corner crossings.

Two of the plan's crossings fail. At ss, 1.33 V and -40 °C, with RDATA
loaded by tapreg and RCLK from a buf_8, a write-then-read pattern of every
word and its complement reads bits wrong, because the read outlasts the 4.5
ns high phase of RCLK and some bits change twice in one read. At sf, 1.33 V
and -40 °C, back-to-back writes fail. Only the first write of a burst lands,
and the other words keep their power-up value, so the tile plays wrong taps.
Both stay under crossings:* in signoff/pending until the crossings are run
as the specification asks.

Faults
~~~~~~

Sign-off plants each fault in a copy of the project and runs rf_pattern on
that copy's extracted netlist at the four corners (S2, and S3 with both
patches drawn again for the new layout):

- open_read_bitline cuts the metal-2 read bitline of bit 3 between the rows
  of words 7 and 8, in the layout alone. LVS fails, and rf_pattern reads
  bit 3 of words 8 to 15 wrong in the complement pass, where the stored 0
  should discharge the bitline: 9 bits at every corner in both runs. The
  cut lies on the row edge between words 7 and 8 in both layouts, and the
  slices still meet the bitline in the row of word 0.
- alias_write_address ties the WADDR3 input of the write predecoders to VDD
  in the schematic and the layout, so every write also lands in the word
  eight addresses away. DRC and LVS pass, and rf_pattern reads 66 bits wrong
  at every corner in both runs.

The first runs of the two patched copies, at tt alone (R5), gave the same
counts.

Second simulation
~~~~~~~~~~~~~~~~~

Word 6 is read by both benches: rf_pattern reads 0x76 after 0x87 in cycle
26, and rf_read reads 0x55 after 0xAA. ``python3 -m
meridian_mac.bench.pattern compare`` checks that each RDATA column moves as
the read asks in both runs, and that a column moving the same way in both
crosses 50 % at the same time within 0.1 ns. A bit order taken the wrong way
or a read one cycle late fails both checks (tests/test_pattern.py). At tt
(R6):

.. list-table::
   :header-rows: 1

   * - Column
     - rf_pattern (ns after RCLK)
     - rf_read (ns after RCLK)
   * - RDATA4
     - 2.390 rising
     - 2.381 rising
   * - RDATA6
     - 2.392 rising
     - 2.386 rising
   * - RDATA7
     - 2.494 falling
     - 2.477 falling

RDATA0 falls in rf_pattern and rises in rf_read, and RDATA5 the other way,
as the words ask. The benches agree within 17 ps.

Simulation setup
~~~~~~~~~~~~~~~~

rf_pattern sets up the simulation as rf_read does (KLU, vntol=1e-4,
abstol=1e-10, a largest step of 100 ps, start from 0 V), but with trtol at 7
instead of 1 and reltol at 3e-3 instead of 1e-3, because its figure is a
count of wrong bits. The first four rows below ran side by side at tt on the
extracted block, one core each, and the last alone (R7):

.. list-table::
   :header-rows: 1

   * - Setup
     - bit_errors
     - margin_v (V)
     - CPU s
     - Word 6 against rf_read
   * - trtol=1
     - 0
     - 0.6801
     - 364
     - within 25 ps
   * - trtol=7
     - 0
     - 0.6804
     - 210
     - within 18 ps
   * - trtol=7, 200 ps largest step
     - 0
     - 0.6801
     - 188
     - within 58 ps
   * - trtol=7, reltol=3e-3 (the bench)
     - 0
     - 0.6797
     - 189
     - within 17 ps
   * - trtol=7, 200 ps and reltol=3e-3
     - 0
     - 0.6806
     - 156
     - 137 ps off

Run again side by side, trtol=7 took 279 CPU s and the bench's setup 250 s.
Four more setups (reltol=2e-3, vntol=1e-3, abstol=1e-9, trtol=10) gave the
same count and moved word 6 by 23 ps at most, but none was faster than
trtol=7 alone when run four at a time. Every sampled bit sits within 20 mV of
its rail with each setup, since RDATA has settled long before the next edge
samples it.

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
  judges, and it holds for 1.61 ns (S2) and, with the periphery beside the
  array, 1.57 ns (S3). A layout with much shorter wires must get its
  replica delay back.
- The replica's predecoder gate takes the read clock on its input nearest the
  output, while the data predecoders take it on the input nearest VSS. The
  replica therefore runs a little ahead of the data rows it copies, and its
  margin was not measured. The nominal design showed no extra transition at
  any corner. With mismatch at ss the replica can open the output latches
  before a slower column has discharged, so a bit that stays 0 passes the
  precharged level first and pulses high before it settles. In the cases
  seen the pulse ended while RCLK was still high, when tapreg's master latch
  is closed, so tapreg took the settled word.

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
   * - S2
     - ``env -i HOME= PATH=/usr/bin:/usr/local/bin:/bin:/root/.pyenv/shims
       bash .ci/run`` on a fresh clone at commit b600f76, which runs
       ``signoff run signoff/meridian.toml`` after the unit tests,
       2026-12-23, SIGNOFF OPEN
   * - R4
     - ``signoff sim signoff/meridian.toml rf_pattern --samples 0`` with
       ``--corner tt -j 1`` and with ``--corner ss,ff_cold,ff_hot -j 3``,
       each corner at its own supply and at 1.2 V, at commit 8405e2f,
       2026-12-23
   * - R5
     - ``signoff sim signoff/meridian.toml rf_pattern --corner tt --samples 0
       --at vdd=1.4 -j 1`` in two copies of the project, each with one fault
       patch applied and ``make build`` run, 2026-12-23
   * - R6
     - ``python3 -m meridian_mac.bench.pattern compare`` on the run of R7 with
       the bench's setup and on rf_read at tt from ``signoff run signoff/meridian.toml`` at
       commit 77cbf5c, whose register file is the one of this note
   * - R7
     - the deck that signoff wrote for rf_pattern at tt in R4, with the
       committed stimulus, run by ngspice 45 on one core with signoff's
       start-up file (one thread), once for each setup, 2026-12-23
   * - S3
     - ``signoff run signoff/meridian.toml`` in the project at commit
       44f24b3 (periphery beside the array), 2026-12-23, 8 cores with
       nothing else running, 24.9 min wall, 88.6 CPU min, SIGNOFF OPEN
       with all seven fault entries caught
   * - R8
     - ``signoff extract signoff/meridian.toml regfile`` in clones at
       73c602c and 44f24b3, read by ``net_capacitance`` of
       tests/test_access_hand.py, 2026-12-23
   * - R9
     - ``signoff sim signoff/meridian.toml rf_read rf_pattern --corner ss
       --at vdd=1.2 --samples 0 -j 2`` at commit 44f24b3, 2026-12-23

