Design review
=============

This is the project's record of the findings raised against the plan and of
how each one is covered. The first table holds the findings DR-1 to DR-12 of
the design review of the architecture. The second holds four cases of a later
review of the plan, SR-1 to SR-4.

The status refers to step 1 of the plan's order of work (the skeleton, the
layout primitives, the unit transconductor gm_unit and the common-centroid row
gm_row with dummies and guard ring, their DRC, LVS and extraction in sign-off,
the unit_op and gm_weights benches, and the guard-ring fault). An open finding
names the step of that order that will cover it.

Plan review findings
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 9 22 12 10

   * - No.
     - Title
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
     - Status
   * - DR-1
     - Dropped-MSB fault sits on the INL limit
     - With one of the eight MSB units removed the weights are 1, -2, 4 and 7.
       The endpoint LSB becomes 14/15 of a unit, and the INL is +0.500 LSB at
       code 5 and -0.500 LSB at code 6. If the clean row's MSB group comes out
       0.5 % heavy after extraction, the faulty row reads 0.481 LSB and passes
       the 0.5 LSB row.
     - blocks a requirement
     - Binding row dnl_nominal (DNL of the nominal design at every corner and
       supply, at most 0.5 LSB) with a fault entry of its own, where the fault
       reads -1.0 LSB. The fault entry on spec:inl stays and is listed as a
       miss if the fault survives it.
     - drop_msb_unit fault entries on spec:inl and spec:dnl_nominal
     - Open, step 2
   * - DR-2
     - A trim code chosen hot latches cold
     - At ff the highest gain at 85 °C is given by k = 1 (33.6 dB). The same
       part at -40 °C has G = 60.1 - 1.10 × 66.2 = -12.7 uS, and the
       integrator latches.
     - degrades margin
     - The code is chosen per process and supply and must be stable at both
       -40 °C and 85 °C.
     - mac_gain, which prints G_dm at both temperature ends for the chosen
       code, and the crossing runs
     - Open, step 2 (mac_gain) and step 7 (crossings)
   * - DR-3
     - No trim value at power-up
     - Word 15 has no reset. A random trim word latches the pair for 3 of the
       8 codes at tt and 4 of the 8 at ss, and nothing set the earlier
       "k = 7 after reset".
     - degrades margin
     - Trim register in tapreg, preset to 111 by PRESETN (never by RST) and
       loaded from word 15 by TLOAD.
     - tapreg power-up case and the tile bench
     - Open, step 4
   * - DR-4
     - Switch settling depends on the code
     - With equal gates in every switch box, bit 3 settles with tau = 0.6 ns
       and bit 0 with 0.075 ns. At the 5 to 6 transition 0.44 LSB of charge
       moves into the next sub-interval, more than a uniform delay would move.
     - degrades margin
     - The gates of bit q are 2^q unit gates, so every switch node has the
       same time constant.
     - mac_inl alternating case and the stretch row dynamic
     - Open, step 2 (mac_inl, dynamic at tt) and step 7 (other corners). The
       figure is defined by SR-4.
   * - DR-5
     - The gain bench cannot see its own stability rule, and a negative G
       stops the run
     - With the outputs forced the bench sees only G_dm = g_node + gm3 - gm2
       and G_cm = g_node + gm3 + gm2, so a margin of 10 % of g_node cannot be
       evaluated. At tt codes 0 to 2 give G < 0, and 20 log10 of a negative
       value is an ngspice error.
     - blocks a requirement
     - A code is stable when G_dm is at least 10 % of gm2, with
       gm2 = (G_cm - G_dm) / 2. The gain in dB is taken only where G_dm > 0.
     - mac_gain and unit tests of the code selection (both orders, negative
       G, garbled output)
     - Open, step 2
   * - DR-6
     - The precharge value reaches RDATA, and the read does not fit a 50 %
       clock
     - A stored 0 reads as 1 until RBL has discharged. A tap of value 0
       (0010) shows as 1111 (value 13) for up to 3.5 ns of a 6 ns cycle. At
       50 % duty the output latch closes at 3.0 ns, before a 3.5 ns read that
       still meets the 4 ns row.
     - blocks a requirement
     - RCLK period of 6.25 ns, high for at least 4.5 ns. RDATA holds the old
       word for 1 ns after RCLK rises and then changes once. The tap register
       loads at the sub-interval boundary, and the word for tap n + 1 is read
       during sub-interval n.
     - rf_read with repeated 0x00 and 0xFF, and the tile bench
     - Open, step 3 (rf_read) and step 4 (tile)
   * - DR-7
     - The window offset fills the output range
     - An offset of 0.40 uA (1 sigma) per inverter adds up to 2.4 uA
       differentially, which is 75 mV after 150 ns on 4 pF at tt and 226 mV
       at 3 sigma against a 256 mV peak. At ff_cold a 3-sigma node ends
       0.38 V above VCM, where gds has doubled and the integrator is lost.
     - degrades margin
     - Offset reported over 40 samples, with the stretch row window_offset
       (30 mV at 3 sigma). The unit is sized for offset as well as DNL. The
       datasheet gives removal of the offset with a parked window.
     - mac_window over 40 samples
     - Open, step 2 (mac_window) and step 6 (datasheet)
   * - DR-8
     - Faults run on a stale build, or start sign-off inside sign-off
     - The fault patches change the generators, but the copy in which a patch
       is planted still holds the old build/. With build = "make" every fault
       would start a whole sign-off, with its own faults, inside the copy.
     - blocks a requirement
     - ``make build`` runs the generators alone with relative paths and is
       the build of every [[fault]] entry.
     - Every [[fault]] entry, first the guard-ring fault
     - Covered in step 1. Every [[fault]] entry of signoff/meridian.toml is
       built with ``make build``, and the first entry is the guard-ring fault.
   * - DR-9
     - A 6 ns grid cannot carry the six-column rotation
     - With 25 sub-intervals of 6 ns, a stagger of one symbol is 25/6 = 4.17
       sub-intervals and 4.17 taps, and the 150 ns window leaves no
       sub-interval for the reset.
     - blocks the next release
     - L = 24 sub-intervals of 6.25 ns, a stagger of four sub-intervals (two
       words), and the reset in the first sub-interval, whose tap falls on a
       zero crossing. The reference study reports 24 and 25 taps (the filter
       of "A Mixed-Signal Matched-Filter Design and Simulation", section 4,
       has 25).
     - Reference study and the next release
     - Open, step 5 (study) and step 8 (rotation)
   * - DR-10
     - CI cannot end in 60 minutes on 2 cores
     - The first draft needed about 308 CPU minutes of simulation (68 mac_inl
       runs at 1.5 min, 12 rf_pattern runs at 15.7 min and the rest), or
       154 minutes on 2 cores before DRC, LVS and extraction.
     - blocks a requirement
     - One polarity and 12.5 ns per code in mac_inl, overlapped writes and
       reads in rf_pattern (34 cycles), C-only extraction of the register
       file, stretch rows at tt in CI and reltol set only in the MAC decks.
       About 100 CPU minutes remain.
     - Measured wall time of .ci/run and CPU minutes of the sign-off run in
       every closing note
     - Covered in every step. The figures are entered under `CI time`_.
   * - DR-11
     - The integrator leaks much of the window
     - At ff_hot G_dm = 14.8 uS on 4 pF gives tau = 240 ns, so the first tap
       keeps 0.54 of its charge at the end of the window. G_dm rises further
       with swing.
     - degrades margin
     - Window gain and tau reported per corner. The gain row stays at 26 dB,
       and the barker row judges the result.
     - mac_window and barker
     - Open, step 2 (mac_window) and step 7 (barker)
   * - DR-12
     - The capacitor area line is short
     - A square 4 pF plate is 44.6 um wide, but capm.6 limits the short side
       to 40 um and capm.10 keeps plates off device edges. The two plates need
       about 4,540 um2 against a budget of 4,000 um2.
     - minor
     - Budget of 4,600 um2, with the plates placed beside the devices.
     - DRC of the capacitors and the area row
     - Open, step 2 (DRC) and step 4 (area)

Second review of the plan
-------------------------

A second review of the plan was filed as an issue. It worked from the plan
alone and ran no simulation. We checked each case against the plan by
reasoning and entered it below. The rule is what the part must meet when it is
built, and the fix suggested by the review is one way to meet it.

.. list-table::
   :header-rows: 1
   :widths: 5 12 32 28 9 14

   * - No.
     - Title
     - Failing case
     - Rule for the part
     - Severity
     - Status
   * - SR-1
     - rf_pattern passes a register file whose words overwrite each other
     - Suppose the write decoder ignores WADDR[3], so every write also lands
       in the word eight addresses away. Because rf_pattern reads each word
       one cycle after its own write, the partner's write always comes later,
       and bit_errors stays 0 at every corner. LVS passes as well, since the
       schematic carries the same fault. In use, tap words 8 to 11 would
       destroy words 0 to 3 and the trim word would destroy word 7.
     - rf_pattern must prove 16 independent words. Each word is read back at
       least nine cycles after its own write, with the two passes back to
       back (41 cycles), so that word 0 is read after word 8 has been written
       and a write that also reaches another word is seen. The bench grows
       from 34 to 41 cycles, which counts against the CI time.
     - blocks a requirement
     - Not built yet, listed in signoff/pending
   * - SR-2
     - Addresses are not held while the clock is high
     - RWL is the decoded address gated by RCLK, with no address latch and no
       stated hold time. A sequencer clocked on the rising edge of RCLK
       changes RADDR just after the edge, so RWL 3 opens and then RWL 4.
       RBL is not precharged again until RCLK falls, and RDATA mixes the two
       words. On the write side a host clocked on the rising edge of WCLK
       writes the new data into the old address. Benches that change
       addresses only while the clocks are low do not see either case.
     - The register file must hold RADDR for the whole time RCLK is high, and
       WE, WADDR and WDATA for the whole time WCLK is high, and its port
       table must give their setup and hold times to the rising edge. rf_read
       and rf_pattern must change these inputs just after the rising edge.
     - blocks a requirement
     - Not built yet, listed in signoff/pending
   * - SR-3
     - The nibble select has no defined cycle
     - The sequencer sets RADDR and the nibble select together before each
       RCLK edge. At edge n tapreg loads the word that was read since edge
       n - 1, but with the select meant for edge n. Taps 0 to 3 then reach
       B[3:0] in the order 1, 0, 3, 2.
     - The tapreg port table must state the edge at which the nibble select
       is sampled. The select must be sampled together with RADDR and applied
       one cycle later, when that word is loaded. A bench must play all 24
       taps from the register file through tapreg to B[3:0] and check their
       order.
     - blocks a requirement
     - Not built yet, listed in signoff/pending
   * - SR-4
     - dyn_err_lsb halves or cancels the error it is meant to catch
     - mac_inl takes its LSB from 12.5 ns integrations, which span two
       sub-intervals. An error of 0.44 LSB confined to one sub-interval
       therefore reads as 0.22 LSB. When a 5, 6, 5 sequence is compared on
       its total charge, the charge lost at one transition returns at the
       next and the error cancels.
     - dyn_err_lsb must bound the error within each sub-interval. The charge
       is read at every sub-interval boundary, each 6.25 ns step is compared
       with the static charge of its code over 6.25 ns in LSBs of 6.25 ns,
       and the figure is the largest absolute error. The static charge is
       taken from a settled sub-interval, not the first one after reset, so
       that the start-up is not counted as switching error.
     - degrades margin
     - Not built yet, listed in signoff/pending

CI time
-------

The measured wall time of .ci/run and the CPU minutes of the sign-off run are
entered here for each step, with the run that made them (command, machine and
number of cores).

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 52

   * - Step
     - .ci/run wall time (min)
     - Sign-off CPU time (min)
     - Run
   * - 1
     - 0.87
     - 0.62
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 8 cores, 52 s wall
       including both virtual environments. ``signoff run
       signoff/meridian.toml`` alone took 11.5 s wall, 29.7 s user and 7.7 s
       system, with the 40 mismatch samples of row_dnl_mismatch and the
       guard-ring fault. Both runs were made on 2026-12-22. No 2-core run was
       made.
