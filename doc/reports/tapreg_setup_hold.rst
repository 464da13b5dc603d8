Setup and hold of the tapreg inputs
===================================

tapreg takes all of its inputs at the rising edge of RCLK. NSEL and TLOAD
each pass through a NOR latch that is transparent while RCLK is low, as
RADDR does in the register file, and then a NAND latch that is transparent
while RCLK is high. At each edge the 4-bit tap register loads the nibble of
RDATA that the NSEL of the previous edge picks (0 for bits 3:0, 1 for bits
7:4) and drives B[3:0]. The 3-bit trim register loads RDATA[2:0] at an edge
if TLOAD was high at the previous edge, and PRESETN low sets it to 111. Both
registers have a master latch on the complement of RCLK and a slave latch on
RCLK. This note gives the setup and hold time of each input group at ss, tt
and ff_cold, and the margins that the register file and the sequencer leave
around them.

The definitions are those of the report "Setup and hold of the
register-file inputs". The setup time is the least time from the change of
an input to RCLK at 50 % for which the new level is still taken. The hold
time is the least time after that point for which the input must stay, so
that the old level is still taken when it changes then. A negative hold
time means that the input may change that long before the edge.

Every figure comes from the study bench tapreg_setup_hold, run at each
corner on 2026-12-23 with ngspice 45 through ``signoff sim`` on the netlist
that sign-off extracts from the layout (capacitance only), or from its deck
run once more at tt with other probes. The runs are listed under Runs at the
end and cited as T1 to T3. The cell and its layout are those of commit
4743876.

Bench
-----

The deck benches/study/tapreg_setup_hold.sp is written by
``python3 -m meridian_mac.bench.tap_setup_hold deck benches/study/tapreg_setup_hold.sp``,
and tests/test_tap_setup_hold.py holds the committed deck to it. The
generator takes its search, sources and parser from the register-file
bench. RCLK rises at 2.0, 8.25, 14.5 and 20.75 ns (edges 0 to 3), is high
for 4.5 ns and has 0.1 ns edges. The run stops at 26 ns, with
``.options klu`` and ``.tran 10p 26n 0 100p``. B[3:0] drive a switch_boxes
cell with its analog ports at mid-supply, as in tapreg_taps, and each TRIM
bit drives 20 fF. PRESETN is low until 4.5 ns.

Edge 0 loads the NSEL and TLOAD flip-flops and is not judged. PRESETN holds
TRIM at 111 through it. RDATA is split into its two nibbles, and each of the
four buses (RDATA[3:0], RDATA[7:4], NSEL, TLOAD) has three levels. A bus
changes from the first to the second at edge 1 plus its delay, and to the
third at edge 2 plus its delay. The bus under test gets the swept delay.
Every other bus changes 2.5 ns after each edge, while RCLK is high and its
latches are closed.

.. list-table::
   :header-rows: 1

   * - Group
     - RDATA[3:0]
     - RDATA[7:4]
     - NSEL
     - TLOAD
     - Judged
   * - Tap, low nibble
     - 0x5, 0xA, 0x5 (swept)
     - 0xA, 0x5, 0xA
     - 0
     - 0
     - B
   * - Tap, high nibble
     - 0xA, 0x5, 0xA
     - 0x5, 0xA, 0x5 (swept)
     - 1
     - 0
     - B
   * - Trim
     - 0x5, 0xA, 0x5 (swept)
     - 0xA
     - 1
     - 1
     - TRIM
   * - NSEL
     - 0x5
     - 0xA
     - 0, 1, 0 (swept)
     - 0
     - B
   * - TLOAD
     - 0xF, 0x0, 0xF
     - 0xA
     - 1
     - 0, 1, 0 (swept); 1, 0, 1 in the hold sweep
     - TRIM

In the tap groups the nibble that is not selected is the complement of the
one that is. In the trim and TLOAD groups NSEL selects a constant high
nibble, so B holds still while RDATA[2:0] moves. NSEL and TLOAD show at B
and TRIM one edge after they are taken, so their two changes are judged
after edges 2 and 3. The TLOAD hold sweep has its own levels. With 0, 1, 0
there, the trim register would load 111 over a kept 111 at edge 3, and the
second change would not show.

A setup sweep at offset s changes the bus s before edges 1 and 2 and expects
the new level to be taken. A hold sweep at offset h changes it h after them
and expects the old level. The expected result is that of an ideal cell that
takes every input at the 50 % point of RCLK. After each of edges 1 to 3,
from 4.6 ns (just after RCLK falls and the slave latches close) to the next
edge or the end of the run, every bit of B and TRIM must lie within 10 % of
the supply from the expected rail. The generator checks that a wrong level
taken at either change would show on every bit of the group's judged
register. The outputs of the other register are judged as well, and must
hold their expected values.

In the NSEL group, the NSEL flip-flop changes its output just after the edge
at which the tap register loads with the select of the edge before. The tap
register must be closed before that change reaches its D through the
multiplexer. A lost race shows as a wrong B after that same edge, so every
run of the NSEL group also judges it.

Search
------

The search is that of the register-file bench. The ten sweeps run in turn.
A setup sweep starts at 500 ps and a hold sweep at -500 ps. The offset moves
in steps of 100 ps towards the boundary within -1500 ps to 1500 ps, and once
the result changes it steps down in 20 ps from the last coarse offset that
passed and stops at the first fail. For every offset the deck prints a line
such as::

    sweep tap_low_setup 520 fail 1 0 0 0 0 0 0

with the number of wrong samples of B0 to B3 and TRIM0 to TRIM2 over the
three judged edges. Any wrong sample fails the offset.

The sweeps of the tap and NSEL groups also print a line such as::

    path nsel_hold -300 920 1080 900 1080

with one delay in ps for each bit of the tap register, measured on the
10 ps grid of the run. In the tap groups it is the greatest delay from the
RDATA bit at 50 % to D of its tap bit at 50 % over the two changes. In the
NSEL group it is the least delay from RCLK at 50 % to the first 50 %
crossing of D over edges 1 to 3, which is the path through the NSEL
flip-flop and the multiplexer. A node that does not cross 50 % in its
window reads 999999.

After the run, ``python3 -m meridian_mac.bench.tap_setup_hold figures "$SIGNOFF_DIR"``
reads these lines from run.log and prints a setup and a hold figure for
each group (tap_low, tap_high, trim, nsel, tload, as NAME_setup_ns and
NAME_hold_ns), each the least offset that passed while every larger offset
of its sweep passed too. It also prints three figures of the select path:

- select_to_d_ns, the least NSEL path delay over the passing runs of both
  NSEL sweeps and over all four bits
- rdata_to_d_ns, the greatest RDATA path delay over the passing runs of the
  four tap sweeps
- select_hold_margin_ns, select_to_d_ns less rdata_to_d_ns and less the
  larger of tap_low_hold_ns and tap_high_hold_ns

The script prints no figure and exits 1 if a sweep is missing, if a line is
garbled or contradicts its counts, if a sweep has no boundary in the range,
if the last pass and the first fail are more than 25 ps apart, or if a run
of the tap or NSEL groups has no path line, or passes with a D that does not
move.

Results
-------

Figures in ns, from T1, as are those under Margins. Each is the last offset
that passed, on a 20 ps grid near the boundary, so it errs by less than
20 ps towards the safe side. T2 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Input
     - Register
     - Setup ss
     - Setup tt
     - Setup ff_cold
     - Hold ss
     - Hold tt
     - Hold ff_cold
   * - RDATA[3:0], NSEL = 0
     - tap
     - 0.74
     - 0.54
     - 0.42
     - -0.54
     - -0.40
     - -0.30
   * - RDATA[7:4], NSEL = 1
     - tap
     - 0.70
     - 0.50
     - 0.38
     - -0.56
     - -0.40
     - -0.30
   * - RDATA[2:0], TLOAD = 1
     - trim
     - 0.74
     - 0.54
     - 0.42
     - -0.56
     - -0.42
     - -0.32
   * - NSEL
     - tap (one edge later)
     - 0.60
     - 0.48
     - 0.38
     - -0.46
     - -0.36
     - -0.30
   * - TLOAD
     - trim (one edge later)
     - 0.60
     - 0.48
     - 0.38
     - -0.48
     - -0.38
     - -0.30

Over the three corners, we propose that the port table give a setup time of
0.74 ns and a hold time of -0.30 ns for RDATA, and a setup time of 0.60 ns
and a hold time of -0.30 ns for NSEL and TLOAD. The table must also state
that NSEL and TLOAD apply to the load at the next edge.

Margins
-------

RDATA carries the word read at the edge before, so the register file leaves
6.25 ns less its read access time before the edge at which tapreg loads it,
and holds it for its read hold time after that edge. Both come from the
report "Register file", section Read timing, run S3 (access_ns and
hold_ns). The RDATA figures below are the largest of the three RDATA groups.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_access
     - Time left
     - RDATA setup
     - Setup margin
     - read_hold
     - RDATA hold
     - Hold margin
   * - ss
     - 3.667
     - 2.583
     - 0.74
     - 1.84
     - 3.353
     - -0.54
     - 3.89
   * - tt
     - 2.487
     - 3.763
     - 0.54
     - 3.22
     - 2.284
     - -0.40
     - 2.68
   * - ff_cold
     - 1.744
     - 4.506
     - 0.42
     - 4.09
     - 1.622
     - -0.30
     - 1.92

The smallest RDATA margins are the setup at ss (1.84 ns) and the hold at
ff_cold (1.92 ns). Neither figure includes any skew of RCLK between the
register file and tapreg.

The sequencer presents NSEL and TLOAD 0.2 ns after an edge, so they come
6.05 ns before the edge that takes them, against a setup time of at most
0.60 ns. They stay 0.2 ns after the edge before, against hold times of
-0.48 ns to -0.30 ns, which leaves 0.50 ns at ff_cold and more elsewhere.

The hold of the tap register must also be met by its own select. The select
path is the delay from RCLK to D through the NSEL flip-flop and the
multiplexer. The hold of the tap register at D is its RDATA hold plus the
delay from RDATA to D.

.. list-table::
   :header-rows: 1

   * - Corner
     - Select path
     - RDATA to D
     - Tap hold at D
     - Margin
   * - ss
     - 1.17
     - 0.34
     - -0.20
     - 1.37
   * - tt
     - 0.90
     - 0.26
     - -0.14
     - 1.04
   * - ff_cold
     - 0.71
     - 0.20
     - -0.10
     - 0.81

The select reaches D at least 0.81 ns after the last moment at which D may
change, and every run of the NSEL group that passed shows the old nibble at
B after the edge at which the select changes. The select path lengthens
near the boundaries of the NSEL sweeps (up to 1.41 ns at tt), where the NOR
latch is still settling when RCLK rises. At tt, with NSEL 0.8 ns before the
edge, the output of the NOR latch crosses 50 % 0.04 ns before RCLK and the
NSEL flip-flop's output 0.62 ns after it. With NSEL 0.5 ns before the edge
they cross 0.28 ns and 0.97 ns after RCLK (T3). The least value is the one
that bounds the hold, and it is also the one of normal operation, in which
NSEL settles 6 ns before the edge.

What the figures show:

- Every hold time is negative, so every input may change at the rising edge
  or at any time after it.
- Between the setup and the hold boundary, neither level is taken. This
  window is 0.08 ns to 0.20 ns wide, by input and corner, and widest for
  RDATA[3:0] at ss.
- The TLOAD flip-flop races the trim register in the same way as NSEL races
  the tap register. The TLOAD group judges it at every offset, but its delay
  was not measured.

Not run
-------

- The corners ff_hot and ss_cold were not run, nor any supply other than
  each corner's own.
- No mismatch samples were run, and every figure is of the nominal netlist.
- The schematic netlist was not run.
- RDATA was driven by ideal 0.1 ns ramps, not by the register file, and the
  two cells were not simulated together.
- The timing of PRESETN was not characterised.
- The clock-to-output delay of B and TRIM was not judged. A run passes if
  they settle on the right level by 4.6 ns after the edge.

Runs
----

Every run was made on 2026-12-23 from the project's root. For T1 and T2,
CPU and wall time are those of the whole command (extraction, the three
ngspice runs in parallel and the post script), as given by /usr/bin/time.
Two earlier trials of the deck at tt, one with a single offset for each
sweep and one of a tap_low hold case with the latch nets probed, gave no
figure in this note.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Offsets run (ss, tt, ff_cold)
     - CPU time
     - Wall time
   * - T1
     - ``signoff sim signoff/characterisation.toml tapreg_setup_hold
       --corner ss,tt,ff_cold --samples 0 -j 3 --out /work/runs/tsh``
     - 55, 47, 48
     - 476 s
     - 170 s
   * - T2
     - the command of T1 with ``--out /work/runs/tsh2``, after the layouts
       were built again; the extracted netlists of tapreg and switch_boxes
       are the same as in T1
     - 55, 47, 48
     - 432 s
     - 162 s
   * - T3
     - ngspice 45 on the deck that T1 wrote for tt, with its .control
       section replaced by one run of the NSEL setup case with NSEL 0.8 ns
       and then 0.5 ns before each edge, saving the nets of the NSEL
       flip-flop and of D
     - 2, at tt
     - not timed
     - not timed
