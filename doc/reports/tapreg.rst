Tap and trim registers
======================

tapreg sits between the register file and the MAC, on the register file's
supply. At every rising edge of RCLK it loads the nibble of RDATA that the
sequencer asked for one read earlier and drives it onto B[3:0], and once,
when TLOAD asks for it, it loads the trim code from word 15 onto TRIM[2:0].
PRESETN low sets the trim code to 111 at once. This note describes the
circuit and the layout, and gives the results of the bench tapreg_taps and
of the fault nsel_latch_only. The setup and hold times of its inputs are in
the note "Setup and hold of the tapreg inputs".

The figures of tapreg_taps come from run T3 and those of the fault from run
T4 (see Runs), both on the netlist that sign-off extracts from the layout
with capacitance only.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RDATA[7:0]
     - input
     - read data of the register file
   * - RCLK
     - input
     - the read clock; tapreg loads on its rising edge
   * - NSEL
     - input
     - nibble select, presented with RADDR and taken at the same edge (0
       picks bits 3:0, 1 picks bits 7:4)
   * - TLOAD
     - input
     - presented with RADDR = 15, loads the trim register from that read
   * - PRESETN
     - input
     - sets the trim register to 111 while low, asynchronously
   * - B[3:0]
     - output
     - tap code to the MAC, driving 1, 2, 4 and 8 switch slices
   * - TRIM[2:0]
     - output
     - trim code to the MAC
   * - VDD, VSS
     - supply
     - 1.4 V and ground

PRESETN must rise while no trim load is due, that is with TLOAD low at the
edge before. Released at the same edge as a load, it races the master latch
closing. In T0, with PRESETN rising 0.2 ns after an edge that loaded the
zero word, the trim master at ss hung between 0.6 and 1.0 V for about 0.7 ns
and two TRIM bits settled at 0 (trim_errors = 2). The bench now releases it
one edge later, where no load is due.

Circuit
-------

tapreg is drawn from the register file's gate kinds (meridian_mac/tapreg.py,
read by both generators). It holds 124 gates, or 512 transistors.

- NSEL and TLOAD each pass through a flip-flop on RCLK. Its first latch is
  the NOR latch of RADDR, transparent while RCLK is low, so the select is
  taken at the same edge and with the same setup and hold as the address.
  Its second latch is a NAND latch transparent while RCLK is high, so the
  select stays valid from just after that edge to just after the next, where
  the word of its read is loaded.
- The nibble multiplexer is three NAND2 per bit.
- The tap register and the trim register are master-slave pairs of NAND
  latches. The masters are open while RCLK is low (on its complement ckb,
  from one inverter of four fingers) and the slaves while RCLK is high (on
  RCLK itself). At the falling edge a slave has closed before its master
  opens, so a word that arrives late in the high phase does not run through
  to B. At the rising edge the master closes one gate after RCLK, ahead of
  the select's own change, which comes through its second latch and the
  multiplexer.
- The trim register feeds its own output back through a multiplexer, so it
  keeps its code unless TLOAD was taken high. Both its latches are forced to
  1 by PRESETN on a NAND3.

B drivers
~~~~~~~~~

B[q] drives 2^q switch slices, and the tile's row b_skew_ps asks that the B
edges of one RCLK edge reach the MAC within 50 ps of each other. Two things
spread them:

- The slave latch moves q two gates after RCLK when it rises and three gates
  after RCLK when it falls, and qb the other way round. With two inverters
  behind q, each sized to its load, every rising B edge led the falling
  edges, by 35 to 110 ps at tt and up to 190 ps at ss.
- A chain sized to its load makes the light bits early, and B0's wire is a
  larger part of its load than any other bit's.

Each chain therefore opens with a NAND whose other inputs are tied to VDD.
Its series pull-down holds back the edge that the latch gives early, and it
slows with the corner much as the latch's own series stack does, so each
bit's rising and falling edges stay within about 25 ps of each other at
every corner. B0 starts from qb and takes a third stage, and the slave latch
of B1 has NAND3 clocked gates with the middle input tied high, which delays
both edges of its q by about 90 ps at tt.

.. list-table::
   :header-rows: 1

   * - Bit
     - Load (switch slices)
     - Slave clocked gates
     - Chain from
     - Chain stages (fingers)
   * - B0
     - 1
     - NAND2
     - qb
     - NAND3 on input B (1), inverter (1), inverter (4)
   * - B1
     - 2
     - NAND3
     - q
     - NAND3 on input B (1), inverter (2)
   * - B2
     - 4
     - NAND2
     - q
     - NAND3 on input C (1), inverter (4)
   * - B3
     - 8
     - NAND2
     - q
     - NAND3 on input C (2), inverter (8)

Input A of a NAND is the transistor next to the output and C the one next
to VSS. Which input takes the chain moves a bit's edges by 10 to 20 ps, and
it was chosen bit by bit on the extracted layout. TRIM has inverters of two
fingers, since it changes only at a trim load.

Layout
------

The layout generator (meridian_mac/layout/tapreg.py) uses the register file's
row grid, gates and wiring, and carries the implant of each rail's tap strip
0.125 um past both side edges as the register file does. tapreg is 10 rows of
4.6 um. The select flip-flops take the three rows at the bottom, next to the
input pins, then each tap bit has a row of its multiplexer, two latches and
driver chain, and each trim bit one row at the top, next to the output pins.
B3's chain leaves no room for its whole multiplexer, so its two input NAND2
sit at the right end of B2's row and at the left end of the first trim row.
Inputs are labelled on met4 at the bottom edge, B and TRIM at the top, and VDD
and VSS on two met2 straps at the left side. tapreg passes DRC, LVS and
extraction in sign-off.

The B and TRIM columns alternate at the right side, so no two B columns are
neighbours. This cuts B0's coupling to the other B wires inside tapreg from
5.4 to 1.0 fF. With the columns side by side, B0's rising edge came up to
40 ps earlier when a neighbour rose with it.

A gate input tied to a rail is taken to it by a met2 stub that ends just
beyond the rail, in the next row, where the route does not look. Next to a
stub of that row it shorts two nets, and LVS fails. The generator therefore
measures every pair of met2 stubs against the met2 space of 0.14 um, mirrors
each gate whose rail stub comes too close, and stops with an error if four
rounds of mirroring leave a clash. The present layout needs no mirrored gate.
It also routes with the fault nsel_latch_only applied, which moves the
select's columns; with both of B3's input NAND2 in the trim row it did not.

.. list-table::
   :header-rows: 1

   * - Width (um)
     - Height (um)
     - Area (um2)
     - Budget (um2)
   * - 26.12
     - 46.66
     - 1,219
     - 800

tapreg misses its budget by 419 um2. Its gates alone fill 183.5 um of row,
or 844 um2 at 4.6 um, before any wiring or strap. The select rows are packed
at the left of their rows and leave 36 to 62 % of their width empty, because
spread out over the row their nets need more than a row's seven tracks. In
the seam tapreg takes 26.12 um of the tile's width, where the register-file
report allowed 7.9 um. The tile is 254.07 x 101.25 um (25,725 um2), inside
the area row (report "Tile").

Bench tapreg_taps
-----------------

tapreg_taps runs the extracted tapreg alone, with RDATA from sources that
keep the old word until 1.0 ns after each rising edge of RCLK, show the
complement of the new word until 4.0 ns and the new word from then on (the
limits of the rows read_hold and read_access), so a register that samples in
between loads a wrong value. The schedule is written by ``python3 -m
meridian_mac.bench.taps stimulus benches/tapreg_taps_stimulus.inc``:

.. list-table::
   :header-rows: 1

   * - Edges
     - Read
     - What it shows
   * - 0 to 2
     - zero words, TLOAD high at the first two
     - PRESETN (low up to just after edge 3) holds TRIM at 111 against two
       trim loads of 000
   * - 3
     - word 15 (0xA5) with TLOAD
     - TRIM becomes 101 at edge 4 and stays there
   * - 4 to 27
     - the 24 taps in order, words 0 to 11 with NSEL alternating
     - B holds tap n in cycle 5 + n

B drives the extracted switch_boxes, the real load of 1, 2, 4 and 8 slices,
and each TRIM output 20 fF. ``python3 -m meridian_mac.bench.taps figures``
samples B and TRIM in the middle of every cycle and counts tap_errors (cycles
whose B is not the tap) and trim_errors (cycles whose TRIM is not 111 up to
the load and 101 after it). A bit counts as wrong unless it lies within 10 %
of the swing from its rail, and a cycle also counts where B or TRIM crosses
mid-rail between its sample and the next edge. The deck measures B3 in the
cycle of tap 12 itself, and the figures fail unless the reader's own sample
agrees within 10 mV. The reader also gives each bit's largest delay from RCLK
to B and the largest spread of the B edges at one RCLK edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_errors
     - trim_errors
     - B0, B1, B2, B3 delay (ns)
     - B skew (ps)
   * - tt
     - 0
     - 0
     - 0.755, 0.733, 0.754, 0.750
     - 21
   * - ss
     - 0
     - 0
     - 1.031, 1.013, 1.040, 1.032
     - 26
   * - ff_cold
     - 0
     - 0
     - 0.559, 0.541, 0.554, 0.557
     - 29
   * - ff_hot
     - 0
     - 0
     - 0.538, 0.532, 0.549, 0.546
     - 15

Our own rows tap_errors and trim_errors (0) are met at every corner. The
logic of the gate list is also played cycle by cycle in tests/test_tapreg.py,
gate by gate as Boolean functions, with the same schedule: the taps in order,
the trim load, the preset against TLOAD, and t1, t0, t3, t2 with the select's
second latch removed.

The B skew is at most 29 ps, at ff_cold, against the 50 ps that the tile's
row b_skew_ps allows at the MAC's inputs. The figure takes only the bits that
move at one edge, which in this schedule pairs B0 with B1 or B2, and B2 with
B3. Over all edges, the earliest and the latest crossing of any bit, rising
or falling, lie 35, 36, 41 and 31 ps apart at tt, ss, ff_cold and ff_hot.
B1's falling edge is the earliest at every corner, about 30 ps ahead of the
other falling edges at ff_cold. The NAND3 clocked gates that delay B1 slow
down with the corner more than the rest of the chain, so they add less at
ff_cold than at ss. In the tile, with 5 to 7 fF more wire on each bit,
tile_window measures 27, 45, 27 and 26 ps at tt, ss, ff_cold and ff_hot at
the MAC's inputs (report "Tile", section Bench tile_window), within the row
at every corner.

Timing against the register file
--------------------------------

The note "Setup and hold of the tapreg inputs" gives every input's setup and
hold at ss, tt and ff_cold. RDATA needs 0.74 ns of setup at ss, where the
register file leaves 2.58 ns before the next edge (6.25 ns less the 3.667 ns
of read_access in S3 of the register-file report), so 1.84 ns to spare. Its
hold is negative at every corner (-0.30 ns at ff_cold), against the 1.622
ns for which the register file keeps the old word at ff_cold, so 1.92 ns to
spare. The delays from RCLK to each B bit are in the table above. The note
was not rerun for the present B drivers, which lie behind the latches whose
setup and hold it gives.

Fault nsel_latch_only
---------------------

tests/faults/nsel_latch_only.patch takes the second latch out of the NSEL and
TLOAD flip-flops, in the gate list that both generators read, so LVS passes.
This is the design that DR-20 of the design review describes. The taps of
each pair play swapped, which shows where the two differ, and TLOAD's load
lands in the wrong cycle at three corners. Sign-off's fault entry runs
tapreg_taps on the patched copy at every corner. With the present B drivers
(T4) it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_errors
     - trim_errors
   * - tt
     - 9
     - 25
   * - ss
     - 10
     - 0
   * - ff_cold
     - 17
     - 25
   * - ff_hot
     - 18
     - 25

On the previous drivers, S4 gave the same counts but 11 tap errors at ss, and
the first run on a patched copy (T2) agreed with S4 at tt and ss.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What
   * - T0
     - ``signoff sim signoff/meridian.toml tapreg_taps --corner
       tt,ss,ff_cold,ff_hot --samples 0`` on the first schedule, with
       PRESETN rising just after edge 2, 2026-12-23, and ngspice 45 on a copy
       of its ss deck saving the trim master's nodes
   * - T1
     - ``signoff sim signoff/meridian.toml tapreg_taps --corner
       tt,ss,ff_cold,ff_hot --samples 0 -j 4`` at commit 4743876,
       2026-12-23, 41 s wall and 2.3 CPU min for the four corners with the
       extraction
   * - S4
     - ``signoff run signoff/meridian.toml`` in the project at commit
       b082b9c, 2026-12-23, 8 cores shared with a unit-test run for its first
       5 minutes, 25.3 min wall, 97.2 CPU min, SIGNOFF OPEN with all eight
       fault entries caught; tapreg_taps took 2.4 summed run minutes and
       nsel_latch_only 2.9
   * - T2
     - ``signoff sim signoff/meridian.toml tapreg_taps --corner tt,ss
       --samples 0 -j 2`` in a copy of the project at commit 4743876 with
       tests/faults/nsel_latch_only.patch applied and ``make build`` run,
       2026-12-23
   * - T3
     - ``signoff sim signoff/meridian.toml tapreg_taps --corner C --samples
       0 --out build/signoff/taps_t3_C`` for C in tt, ss, ff_cold and ff_hot,
       four runs side by side, on the present B drivers (parent commit
       8f8a47b), 2026-12-24, 33 s wall and 2.0 CPU min with the extractions
   * - T4
     - the four runs of T3 in a copy of the project with
       tests/faults/nsel_latch_only.patch applied and ``make build`` run,
       2026-12-24
