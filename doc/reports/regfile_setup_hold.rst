Setup and hold of the register-file inputs
==========================================

regfile takes RADDR at the rising edge of RCLK, and WE, WADDR and WDATA at
the rising edge of WCLK. Each input has a NOR latch that is transparent while
its clock is low, and the write latches also wait for the replica of the
write wordline (wbusy) before they open again. This note gives the setup and
hold time of each input group at ss, tt and ff_cold, for the port table that
SR-2 asks for.

The setup time is the least time from the change of an input to the 50 %
point of its clock for which the new level is still taken. The hold time is
the least time after that point for which the input must stay, so that the
old level is still taken when it changes then. A negative hold time means
that the input may change that long before the edge.

Every figure comes from the study bench rf_setup_hold, run once per corner on
2026-12-23 with ngspice 45 through ``signoff sim`` on the netlist that
sign-off extracts from the layout (capacitance only). The runs are listed
under Runs at the end and cited as R1 to R3. Their layout was drawn with no
stages in the read replica's delay (REPLICA_DELAY_STAGES = 0 in
meridian_mac/design.py). The replica sets when the output latch opens, so
the figures must be run again on a layout with another replica delay.

Bench
-----

The deck benches/study/rf_setup_hold.sp is written by
``python3 -m meridian_mac.bench.setup_hold deck benches/study/rf_setup_hold.sp``,
and tests/test_setup_hold.py holds the committed deck to it. RCLK and WCLK
rise together at 2.0 ns and 8.25 ns, are high for 4.5 ns and have 0.1 ns
edges. The run stops at 13.5 ns, with ``.options klu`` and
``.tran 10p 13.5n 0 100p``. The outputs RDATA are loaded with 5 fF, as in
rf_read. Before the run, ``.ic`` sets Q and QB of every cell so that word w
holds w × 0x11 (0x00, 0x11, ..., 0xFF).

Each bus has three levels. It changes from the first to the second at the
first edge plus its delay, and to the third at the second edge plus its
delay. The bus under test gets the swept delay. Every other bus changes
2.5 ns after each edge, while the clocks are high and its latches are
closed.

.. list-table::
   :header-rows: 1

   * - Group
     - RADDR
     - WE
     - WADDR
     - WDATA
   * - RADDR
     - 5, 10, 5 (swept)
     - 0
     - 0
     - 0x00
   * - WE
     - 0
     - 1, 0, 1 (swept)
     - 5, then 10
     - 0xAA, then 0x55
   * - WADDR
     - 0
     - 1
     - 5, 10, 5 (swept)
     - 0x0F, then 0xF0
   * - WDATA
     - 0
     - 1
     - 5
     - 0x55, 0xAA, 0x55 (swept)

Words 5 and 10 differ in every address bit and hold 0x55 and 0xAA, so every
bit of the bus under test changes at both edges, once in each direction. The
write port writes nothing while RADDR is under test, and the read port reads
word 0, which is never written, while a write input is under test.

A setup sweep at offset s changes the bus s before each edge and expects the
new level to be taken. A hold sweep at offset h changes it h after each edge
and expects the old level. The expected result is that of an ideal register
file that takes every input at the clock's 50 % point. After each edge, from
4.6 ns (just after the clock falls) to the next edge or the end of the run,
Q of all 128 cells and every RDATA bit must lie within 10 % of the supply
from the expected rail. A read is judged by the word that RDATA holds once
RCLK has fallen and the output latch is closed. A read whose address comes
late still passes if RDATA settles on the right word before RCLK falls. Its
access time is not judged here, because the rows read_access and
read_transitions of rf_read cover it.

The generator checks that, at both edges of every group, the result
expected of a setup sweep and that of a hold sweep differ on every data bit,
so a bit that takes the wrong level shows. Every cell is judged, and the
data of the WADDR group (0x0F and 0xF0) is no word's preset, so a write into
a third word shows as well.

Search
------

The .control section runs the eight sweeps in turn. Each sets its bus with
alterparam, then runs reset, run and the check for every offset. A setup
sweep starts at 500 ps and a hold sweep at -500 ps. From there the offset
moves in steps of 100 ps towards the boundary (down while it passes, up
while it fails), within -1500 ps to 1500 ps. Once the result changes, the
search steps down in 20 ps from the last coarse offset that passed and stops
at the first fail. For every offset the deck prints a line such as::

    sweep waddr_setup 740 fail 4 0 4 2 0 4 0 2

with the number of wrong samples of each data bit, in Q and RDATA, over both
edges. Any wrong sample fails the offset, so the worst bit decides.

After the run, ``python3 -m meridian_mac.bench.setup_hold figures "$SIGNOFF_DIR"``
reads these lines from run.log and prints raddr_setup_ns, raddr_hold_ns,
we_setup_ns, we_hold_ns, waddr_setup_ns, waddr_hold_ns, wdata_setup_ns and
wdata_hold_ns. Each figure is the least offset that passed while every larger
offset of its sweep passed too. The script prints no figure and exits 1 if a
sweep is missing, if a line is garbled or contradicts its counts, if the
safest offset of a sweep failed or its least safe offset passed (no boundary
in the range), or if the last pass and the first fail are more than 25 ps
apart.

Results
-------

Figures in ns, from R1 (ss), R2 (tt) and R3 (ff_cold). Each is the last
offset that passed, on a 20 ps grid near the boundary, so it errs by less
than 20 ps towards the safe side.

.. list-table::
   :header-rows: 1

   * - Input
     - Clock
     - Setup ss
     - Setup tt
     - Setup ff_cold
     - Hold ss
     - Hold tt
     - Hold ff_cold
   * - RADDR[3:0]
     - RCLK
     - 0.70
     - 0.54
     - 0.44
     - -0.42
     - -0.34
     - -0.26
   * - WE
     - WCLK
     - 0.86
     - 0.64
     - 0.52
     - -0.64
     - -0.50
     - -0.40
   * - WADDR[3:0]
     - WCLK
     - 1.00
     - 0.76
     - 0.60
     - -0.56
     - -0.52
     - -0.42
   * - WDATA[7:0]
     - WCLK
     - 0.94
     - 0.72
     - 0.58
     - -0.60
     - -0.50
     - -0.42

Over the three corners, we propose that the port table give a setup time of
0.70 ns for RADDR and 1.00 ns for the write inputs, and a hold time of
-0.26 ns for RADDR and -0.40 ns for the write inputs (the least negative
value of each group).

What the figures show:

- Every hold time is negative. The latches are slow to take a new level, so
  an input that changes up to 0.26 ns to 0.64 ns before the edge (by input
  and corner) still gives the old level when the latch closes. The inputs
  may therefore change at the rising edge or at any time after it, which is
  what SR-2 needs for a host clocked on the rising edge.
- The setup time must be met from the previous edge. With the 0.2 ns input
  delay of rf_read, a change leaves more than 6 ns before the next edge.
- Between the setup and the hold boundary, neither level is taken. This
  window is widest for WADDR at ss (0.44 ns) and narrowest for WE at
  ff_cold (0.12 ns).
- At the setup boundary of RADDR, RDATA3 and RDATA7 are the first bits to go
  wrong at all three corners. With the words preset as above, that is the
  word whose fourth address bit is still the old one, so RADDR3 is the last
  bit to be taken.

Not run
-------

- The corners ff_hot and ss_cold were not run, nor any supply other than
  each corner's own.
- No mismatch samples were run, and every figure is of the nominal netlist.
- The schematic netlist was not run.
- RADDR was swept with the write port idle (WE low), so a read and a write of
  the same cycle were not combined in these sweeps.

Runs
----

Every run was made on 2026-12-23 from the project's root. CPU time is that
of the whole command (extraction, the ngspice run and the post script), as
given by /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Offsets run
     - CPU time
   * - R1
     - ``signoff sim signoff/characterisation.toml rf_setup_hold --corner ss
       --out build/scratch/setup_hold/run_ss``
     - 49
     - 1003 s
   * - R2
     - ``signoff sim signoff/characterisation.toml rf_setup_hold --corner tt
       --out build/scratch/setup_hold/run_tt``
     - 44
     - 942 s
   * - R3
     - ``signoff sim signoff/characterisation.toml rf_setup_hold --corner
       ff_cold --out build/scratch/setup_hold/run_ff_cold``
     - 38
     - 855 s
