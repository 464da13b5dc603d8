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

Unless a run is named, every figure comes from ``signoff sim
signoff/meridian.toml tapreg_taps --corner tt,ss,ff_cold,ff_hot --samples 0
-j 4`` at commit 4743876 on 2026-12-23 (T1 under Runs), on the netlist that
sign-off extracts from the layout with capacitance only. The sign-off run S4
gave the same figures to the last digit printed.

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
read by both generators). It holds 123 gates, or 482 transistors.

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

B[q] drives 2^q switch slices, so its driver grows with its load:

.. list-table::
   :header-rows: 1

   * - Bit
     - Load (switch slices)
     - Pre-driver (fingers)
     - Driver (fingers)
   * - B0
     - 1
     - 1
     - 1
   * - B1
     - 2
     - 1
     - 2
   * - B2
     - 4
     - 2
     - 4
   * - B3
     - 8
     - 2
     - 8

Each driver's fingers follow its load, so the last stage sees the same
fan-out on every bit. The pre-drivers take one or two fingers, so that the
slave latch sees at most two inverter fingers. TRIM has inverters of two
fingers, since it changes only at a trim load.

Layout
------

The layout generator (meridian_mac/layout/tapreg.py) uses the register
file's row grid, gates and wiring. tapreg is 10 rows of 4.6 um. The select
flip-flops take the three rows at the bottom, next to the input pins, then
each tap bit has a row of its multiplexer, two latches and drivers, and each
trim bit one row at the top, next to the output pins. Inputs are labelled on
met4 at the bottom edge, B and TRIM at the top, and VDD and VSS on two met2
straps at the left side. tapreg passes DRC, LVS and extraction in sign-off.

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

tapreg misses its budget by 419 um2. Its gates alone fill 177.1 um of row,
or 815 um2 at 4.6 um, before any wiring or strap. The select rows are packed
at the left of their rows and leave 36 to 62 % of their width empty, because
spread out over the row their nets need more than a row's seven tracks. In
the seam tapreg takes 26.12 um of the tile's width, where the register-file
report allowed 7.9 um. The tile outline becomes about 258.9 x 101.25 um
(26,216 um2), still inside the area row.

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
     - 0.660, 0.610, 0.661, 0.681
     - 130
   * - ss
     - 0
     - 0
     - 0.921, 0.843, 0.918, 0.940
     - 222
   * - ff_cold
     - 0
     - 0
     - 0.499, 0.445, 0.480, 0.503
     - 69
   * - ff_hot
     - 0
     - 0
     - 0.478, 0.441, 0.478, 0.493
     - 98

Our own rows tap_errors and trim_errors (0) are met at every corner. The
logic of the gate list is also played cycle by cycle in tests/test_tapreg.py,
gate by gate as Boolean functions, with the same schedule: the taps in order,
the trim load, the preset against TLOAD, and t1, t0, t3, t2 with the select's
second latch removed.

The skew is not yet within the 50 ps that the tile's row b_skew_ps asks at
the MAC's inputs. B1 is the fastest bit at every corner and B3 the slowest,
and the spread holds both the bits' sizes and the difference between rising
and falling edges, since the largest spread is taken over edges where bits
move both ways. tile_window measures it on the tile's own wiring, and the
drivers will be trimmed there.

Timing against the register file
--------------------------------

The note "Setup and hold of the tapreg inputs" gives every input's setup and
hold at ss, tt and ff_cold. RDATA needs 0.74 ns of setup at ss, where the
register file leaves 2.58 ns before the next edge (6.25 ns less the 3.667 ns
of read_access in S3 of the register-file report), so 1.84 ns to spare. Its
hold is negative at every corner (-0.30 ns at ff_cold), against the 1.622
ns for which the register file keeps the old word at ff_cold, so 1.92 ns to
spare. The delays from RCLK to each B bit are in the table above.

Fault nsel_latch_only
---------------------

tests/faults/nsel_latch_only.patch takes the second latch out of the NSEL and
TLOAD flip-flops, in the gate list that both generators read, so LVS passes.
This is the design that DR-20 of the design review describes. The taps of
each pair play swapped, which shows where the two differ, and TLOAD's load
lands in the wrong cycle at three corners. Sign-off's fault entry runs
tapreg_taps on the patched copy at every corner (S4):

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_errors
     - trim_errors
   * - tt
     - 9
     - 25
   * - ss
     - 11
     - 0
   * - ff_cold
     - 17
     - 25
   * - ff_hot
     - 18
     - 25

The first run on a patched copy (T2) gave the same counts at tt and ss.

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
