Design review
=============

This is the project's record of the findings raised against the plan and of
how each one is covered. The first table holds the findings DR-1 to DR-24 of
the design review of the architecture. The second holds four cases of a later
review of the plan, SR-1 to SR-4. The third holds the cases that our own
measurements of the built cells raised against the plan, BF-1 onwards.

The status refers to step 4 of the plan's order of work. The tile holds
mac, tapreg and regfile side by side (254.07 x 101.25 um, 25,725 um2 against
the area row's 30,000), passes DRC with the density rules, LVS and
extraction, and on its extracted netlist tile_window meets the own rows
tile_tap_errors, tile_trim_errors, b_skew and window_error at every corner,
with the release fault swap_tap_bits caught (report "Tile"). Before it, regfile was redrawn with its periphery beside the array (61.08 x 92.66
um), so that it is no taller than mac, and tapreg was built: it passes DRC,
LVS and extraction, tapreg_taps meets the own rows tap_errors and
trim_errors, and the fault nsel_latch_only is caught. The cell regfile (our own 8T
cell in a 16x8 array with its periphery) passes DRC, LVS and extraction and
meets the own row regfile_height. On its extracted netlist rf_read meets the
row read_access and the own rows read_hold and read_transitions, and
rf_pattern meets the row pattern, with the faults open_read_bitline and
alias_write_address. In step 2 the cell
mac (the row with its replica units, the switch boxes, the gm2/gm3
compensation with its trim, the reset and the capacitors) passes DRC, LVS and
extraction, and on its extracted netlist the benches mac_gain, mac_inl and
mac_window meet the rows gain, current, inl, dnl, dnl_nominal and the own row
reset_residue, with the faults gm3_equals_gm2 and drop_msb_unit. Step 1 built
the skeleton, the primitives, gm_unit and gm_row, the unit_op and gm_weights
benches and the guard-ring fault. An open finding names the step of that
order that will cover it.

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
     - Covered in step 2. tests/faults/drop_msb_unit.patch turns the MSB unit
       left of the row's centre into a dummy. In sign-off the dnl_nominal
       entry reads 0.947 to 0.989 LSB at all 12 corners and supplies. The inl
       entry is caught at one point only (0.5012 LSB at ff_cold and 1.47 V,
       the other 11 from 0.479), as this finding foresaw (report "Linearity
       and window of mac", section Faults).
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
     - Covered at the four corners on the extracted mac in step 2. mac_gain
       measures every code at -40 °C, the corner's temperature and 85 °C,
       and meridian_mac.bench.trim keeps a code only if G_dm is at least 10 % of
       gm2 at all three. At ff, code 1 (31.98 dB at 85 °C) has 0.068 of gm2
       at -40 °C and is refused, and code 2 is kept with G_dm of 7.93 uS at
       -40 °C and 20.52 uS at 85 °C (report "Trim choice and gain of mac",
       R1). The crossings other than ss at -40 °C stay open for step 7.
   * - DR-3
     - No trim value at power-up
     - Word 15 has no reset. A random trim word latches the pair for 3 of the
       8 codes at tt and 4 of the 8 at ss, and nothing set the earlier
       "k = 7 after reset".
     - degrades margin
     - Trim register in tapreg, preset to 111 by PRESETN (never by RST) and
       loaded from word 15 by TLOAD.
     - tapreg power-up case and the tile bench
     - Covered in tapreg: both latches of each trim bit are forced to 1 by
       PRESETN on a NAND3, and the trim register loads only from a read
       taken with TLOAD. tapreg_taps holds PRESETN low over two trim loads
       of 000 and reads 111 until word 15 is loaded with TLOAD, then 101, with
       trim_errors = 0 at every corner (T1 of the tap-register report). The
       power-up case with split supplies is still to run with the crossings
       (DR-23).
   * - DR-4
     - Switch settling depends on the code
     - With equal gates in every switch box, bit 3 settles with tau = 0.6 ns
       and bit 0 with 0.075 ns. At the 5 to 6 transition 0.44 LSB of charge
       moves into the next sub-interval, more than a uniform delay would move.
     - degrades margin
     - The gates of bit q are 2^q unit gates, so every switch node has the
       same time constant.
     - mac_inl alternating case and the stretch row dynamic
     - Sizes drawn in step 2: bit q has 2^q identical switch slices (cells
       switch_slice and switch_boxes), each of four transmission gates of
       NMOS 0.84/0.15 um and PMOS 0.84/0.35 um and its own inverter for the
       complement. On the extracted mac the stretch row dynamic reads 0.098
       LSB at tt, and mac_inl prints 0.070 to 0.129 LSB at the four corners
       and three supplies. The wiring of the switch nodes does not scale with
       the bit (26 fF on SA0 for one slice, 61 fF on SA3 for eight), so bit 0
       still integrates 2.7 % less per unit than bit 3 at tt; the INL stays
       at 0.029 LSB there (report "Linearity and window of mac"). Step 7
       runs the crossings.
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
     - Covered in step 2. mac_gain writes G_dm and G_cm of every code at
       each temperature, meridian_mac.bench.trim takes gm2 = (G_cm - G_dm) / 2
       there and gives a gain in dB only where G_dm > 0, so no logarithm is
       taken in ngspice. tests/test_trim.py holds margins 0.1 % inside and
       outside 10 % at each temperature, unequal gains in both orders, a
       negative G_dm at either end, a table with no stable code (which fails
       with a message and prints no figure) and missing and garbled lines.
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
     - Covered for the register file in step 3, open for the tile in step 4.
       The output latches open on a replica bitline and close as soon as
       RCLK falls, before precharge starts. rf_read reads 0x00 and 0xFF
       twice each from different words. In sign-off RDATA holds the previous
       word for at least 1.61 ns (ff_hot), changes once at every corner
       (read_transitions 0) and is valid within 3.73 ns (ss) against the
       4 ns row (report "Register file", S1).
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
     - Measured in step 2 and missed. Over 40 samples at tt the parked
       window ends with a sigma of 37.9 mV (5.52 pF per output), and the
       stretch row window_offset reads 118.7 mV against 30 mV (report
       "Linearity and window of mac", section Window). Removal by a parked
       window stays for the datasheet in step 6.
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
     - Covered in every step. The figures are entered under `CI time`_. At the
       end of step 3 rf_pattern has 50 cycles (BF-11) and runs at five points
       and in two fault entries of four corners each, and the whole sign-off
       sums 104 run minutes on 8 cores (DR-21).
   * - DR-11
     - The integrator leaks much of the window
     - At ff_hot G_dm = 14.8 uS on 4 pF gives tau = 240 ns, so the first tap
       keeps 0.54 of its charge at the end of the window. G_dm rises further
       with swing.
     - degrades margin
     - Window gain and tau reported per corner. The gain row stays at 26 dB,
       and the barker row judges the result.
     - mac_window and barker
     - mac_window reports the window gain and tau at the chosen code of
       each corner: 0.931 and 998 ns at tt, 0.940 and 1,209 ns at ss, 0.896
       and 639 ns at ff_cold, 0.749 and 247 ns at ff_hot (report "Linearity
       and window of mac"). Open for barker in step 7.
   * - DR-12
     - The capacitor area line is short
     - A square 4 pF plate is 44.6 um wide, but capm.6 limits the short side
       to 40 um and capm.10 keeps plates off device edges. The two plates need
       about 4,540 um2 against a budget of 4,000 um2.
     - minor
     - Budget of 4,600 um2, with the plates placed beside the devices.
     - DRC of the capacitors and the area row
     - Drawn in step 2: each integration plate is 65.5 x 30.5 um (about
       4.0 pF, short side 30.5 um) and the VCM plate 31.5 x 31.5 um (about
       2.0 pF), 4,988 um2 of capm in all, with nothing under them. DRC of mac
       passes in Magic's full rules and the KLayout deck, and
       tests/test_layout_mac.py checks the short sides and the empty space
       under the plates from the drawn GDS. In step 4 the register file was
       redrawn with its periphery beside the array. Sign-off measured it at
       61.08 x 92.66 um (5,660 um2) in run S3 of the register-file report
       (``signoff run signoff/meridian.toml`` at 44f24b3, 2026-12-23), with
       mac at 151.99 x 101.25 um. With tapreg's 800 um2 and 2,000 um2 of
       seams the tile comes to about 240.7 x 101.25 um (24,373 um2). The
       area row stays open until the tile is drawn.
   * - DR-13
     - The trim cannot hold the gain at ff without losing stability when cold
     - With the first unit (PMOS 0.42/0.35 um) at ff and 1.47 V, r = g_node /
       gm is 0.908 at -40 °C and 1.372 at 85 °C. 26 dB at 85 °C needs
       gm2 - gm3 of at least 0.722 units and stability at -40 °C at most
       0.758, a window of 0.036 units against trim steps of 0.15.
     - blocks a requirement
     - Unit PMOS 0.42/0.45 um, gm2 = 1 unit, gm3 trimmed in steps of 0.08
       units down to gm2.
     - unit_op at the temperature ends, mac_gain with the trim table, and the
       gm3 fault
     - Unit resized in step 2. unit_op at both temperature ends of every
       process reproduces the plan's 0.45 um column within 0.3 % (report
       "Unit transconductor operating point", sections At the temperature ends
       and Why the PMOS is 0.45 um), with gm/gds of 28.7 and 19.4 at ff,
       -40 and 85 °C. The windows of the drawn compensation are in the report
       "MAC cell", section Trim windows. mac_gain and the gm3 fault are the
       next part of step 2.
   * - DR-14
     - The reset cannot drive the outputs through VCM
     - The replica's output conductance is about one unit gm (36 uS at tt),
       so it charges 2 x 4 pF with tau of about 220 ns, against a 6.25 ns
       reset slot.
     - degrades margin
     - The reset shorts OUTP to OUTN and clears the differential charge
       through the switch alone; VCM only holds the outputs and gets about
       2 pF of decoupling. The residue after a full-scale window stays below
       1 %.
     - mac_window residue and its own row
     - Drawn in step 2 (cell reset): a short switch of NMOS 40/0.15 um and
       PMOS 40/0.35 um and two ties to VCM of half that width, and a 2.0 pF
       VCM plate. VCM now comes from eight replica inverters in the row, so
       its output conductance is about eight unit gm. On the extracted mac
       the 40 um short left 1.89 % at ss, so the switches were doubled in
       step 2 (BF-3). The own row reset_residue now reads at most 0.097 % (ss).
       At ss and -40 °C, a crossing, 16 % is left (listed under crossings:*).
   * - DR-15
     - The trim range leaves ss with no stable code once the fingers are drawn
     - Drawn as series stacks, the fingers give 0.76 of their nominal gm at ss
       and -40 °C and 0.90 at ff and 85 °C, so that at ss and -40 °C with
       k = 7 no code meets the 10 % rule.
     - blocks a requirement
     - The trim runs down to gm3 = gm2; gm2, the base and the fingers of gm3
       are built from one trim cell; the windows are taken from the drawn
       cells with their switches.
     - unit_op and mac_gain on the drawn fingers at ss and -40 °C, and the
       trim table
     - Covered on the schematic in step 2, with a change of the plan's split
       (BF-1): one long-device trim cell, gm2 = 12 cells, gm3 = 5 + k cells.
       Every process has a code that is stable at both temperature ends with
       at least 26 dB at its corner temperature: k = 3 at tt (38.52 dB), k = 5
       at ss (35.62 dB at 85 °C) and k = 2 at ff (30.13 dB at 85 °C, 39.29 dB
       at -40 °C), in the report "MAC cell", section Trim windows. On the
       extracted mac, mac_gain finds the same codes stable (3 to 7 at tt, 5
       to 7 at ss, 2 to 7 at ff) and keeps 3, 5 and 2 with 38.52, 35.64,
       39.25 and 30.12 dB at tt, ss, ff_cold and ff_hot (report "Trim choice
       and gain of mac", R1). The rows gain and current are met in sign-off.
   * - DR-16
     - The CI estimate leaves out the fault runs
     - The open-bitline and aliased-write entries repeat rf_pattern at four
       corners, about 41 CPU minutes each, and the MAC faults about 5, so the
       total is about 190 CPU minutes, 95 on 2 cores.
     - blocks a requirement
     - Fault runs counted in the budget. The register-file rate is measured on
       the real extracted deck, and its decks get their own cheaper setup.
     - CPU minutes per bench and per fault in every closing note
     - Covered in step 3. On the extracted regfile a 100 ns transient takes
       18.3 CPU s per simulated ns with ngspice's defaults and 1.6 s with KLU
       and a 100 ps largest step, which the register-file decks set
       themselves (report "Register file", R2). rf_pattern runs at trtol=7,
       210 CPU s for 315 ns at tt against 364 s at trtol=1, with the same
       count (R7 there). It runs at five points, and each of its two fault
       entries repeats it at four corners. The CPU minutes of every bench and
       fault entry are under `CI time`_.
   * - DR-17
     - The output common mode follows VCM errors with a gain of about -7
     - 15 units per side take VCM as input against a G_cm of about 2.3 unit
       gm. A 20 mV difference between VCM and the array's trip point takes
       the gain at ff_hot from 30.2 to 25.0 dB. One replica inverter
       mismatches the array by about 9 mV sigma.
     - degrades margin
     - The gain row and the stability rule must hold with VCM 3 sigma off the
       array's trip point: a replica of several units in the row, a
       common-mode pair, or a slow common-mode loop.
     - mac_gain with free common mode, the stretch row gain_mismatch, and 40
       mismatch samples of mac_gain at ff_hot and ss -40 °C with the
       crossings
     - Replica of four units (eight inverters) placed symmetrically in the
       row, chosen in step 2 by schematic simulation (report "MAC cell",
       sections Output common mode and Means of holding the common mode).
       Measured over 200 samples, 3 sigma of VCM less the array's trip point
       is 10.1 mV at ff_hot and 13.0 mV at ss and -40 °C. With VCM that far
       off, the code chosen at nominal VCM keeps 27.22 dB at ff_hot and
       G_dm / gm2 of at least 0.109 at ss and -40 °C and 0.101 at tt. A
       1-unit replica loses the gain row (25.21 dB), and a common-mode pair
       loses it even at nominal VCM (25.61 dB) because its cross-coupled half
       counts as gm2 at the ports. In 40 samples of the whole cell one die at
       tt fails the rule at -40 °C with k = 3; a search on that die takes
       k = 4 (35.66 dB). On the extracted mac, mac_gain forces only the
       differential output and searches the code of each mismatch sample.
       Every one of 40 samples has a stable code and at least 26 dB: lowest
       35.76 dB at tt (the stretch row gain_mismatch, in CI), 28.07 dB at
       ff_hot and 38.05 dB at ss and -40 °C (report "Trim choice and gain of
       mac", section Mismatch). With one code per corner instead, two tt
       dies fall to 0.092 and 0.095 of gm2 under code 3, so the calibration
       must search each tile; that stays open under calibration:* in
       signoff/pending. In the tile (step 4) the MAC keeps its replica and
       its own VCM, with INP, INN and VCM brought out through the seam.
       tile_window gives the tile's window within 0.39 to 0.89 % of a
       second mac on ideal taps at every corner (runs W2 and R1 of the
       report "Tile"). The 40 samples at ff_hot and ss and -40 °C stay with
       the crossings.
   * - DR-18
     - rf_pattern misses half of the writes that also reach another word
     - Of the 240 ordered pairs, the 41-cycle schedule misses 116.
     - degrades margin
     - 49 cycles: write ascending, read descending, write complements
       descending, read ascending, with the address in the low nibble and the
       address plus one in the high nibble.
     - Unit test of the schedule against every aliased pair, and the
       alias_write_address fault
     - Covered in step 3, with one cycle more than the plan (BF-11).
       tests/test_pattern.py runs a model of the schedule with each of the
       240 ordered pairs planted and finds every one, and finds 112 missed by
       the first plan's 41 cycles (116 in this finding, whose four pairs of
       complement and word come from other word values). On the extracted
       regfile, rf_pattern reads no bit wrong at the four corners, and the
       fault alias_write_address reads 66 bits wrong at tt (report "Register
       file", section Write-then-read pattern).
   * - DR-19
     - The dynamic error and the reset residue measure the wrong thing
     - Against static steps taken from reset, an ideal leaky integrator at
       ff_hot reports step errors of +0.16 to -0.91 LSB with no switching
       error at all. A reset that meets 1 % in mac_inl leaves 2.9 % after a
       full window.
     - minor
     - Each dynamic step is predicted from the static charge and the output
       level at its start, with the leak of the measured G_dm and C. The
       residue is taken after the full-scale window of mac_window.
     - mac_inl dynamic case and mac_window residue
     - Covered in step 2. tests/test_inl.py runs an ideal leaky integrator
       through the mac_inl schedule and the dynamic error reads zero; the
       same steps judged without the leak read over 0.05 LSB. The residue is
       taken after the window of the tap vector in mac_window (report
       "Linearity and window of mac").
   * - DR-20
     - NSEL and TLOAD change before the edge that uses them
     - Latched like RADDR, NSEL is shown again while RCLK is low, so at edge
       n + 1 the tap register takes the nibble that the next tap asks for.
       The taps play t1, t0, t3, t2, and TLOAD never reaches the trim
       register, which stays at 111; at ff_hot the tile then runs at d = 0
       with 23.4 dB against 26.
     - blocks a requirement
     - NSEL and TLOAD each pass through a flip-flop on RCLK. The tap
       register's hold time stays below the flip-flop's clock to output plus
       the multiplexer. Benches store the trim code 101. The planned fault
       becomes the latch without its second half.
     - tapreg_taps at every corner, and the fault nsel_latch_only
     - Covered in tapreg. tapreg_taps plays all 24 taps in order with
       tap_errors = 0 at every corner (T1 of the tap-register report), with
       RDATA that holds the old word only to 1.0 ns after each edge. The
       fault nsel_latch_only, the latch without its second half in both
       schematic and layout, passes LVS and gives tap_errors = 9 at tt and 11
       at ss (T2), and 9 to 18 at the four corners in sign-off (S4), the
       pairs played swapped as found here. The setup and hold
       of RDATA, NSEL and TLOAD are in the note "Setup and hold of the tapreg
       inputs": the tap register holds 0.81 to 1.37 ns inside the clock to
       output of the select flip-flop and multiplexer.
   * - DR-21
     - The CI estimate is far past its line once rf_pattern and the tile come
     - At step 3 the sign-off summed 80 CPU minutes on a quiet machine and
       136 on a busy one before rf_pattern, with rf_read at 1.9 to 2.7 CPU s
       per simulated ns, and the benches and faults still to come add 170 to
       240 CPU minutes at those rates.
     - blocks a requirement
     - A trim search that checks the temperature ends only for the codes it
       is about to choose, rf_pattern at trtol=7, tapreg_taps on tapreg
       alone, and swap_tap_bits as a release fault.
     - CPU minutes per bench and fault and the 8-core wall time in every
       closing note
     - Covered at the end of step 3 for today's blocks. The trim search runs
       the temperature ends only for the codes that the choice takes, and the
       MAC decks use KLU (report "Trim choice and gain of mac", section Search
       order). rf_pattern runs at trtol=7 and reltol=3e-3. Summed run minutes
       of the sign-off S2 (``.ci/run`` on a fresh clone of b600f76, 8 cores,
       nothing else running, 2026-12-23):

       .. list-table::
          :header-rows: 1

          * - Bench or fault entry
            - Runs
            - Summed minutes
          * - mac_inl
            - 54
            - 8.5
          * - mac_window
            - 44
            - 4.9
          * - mac_gain
            - 45
            - 2.1
          * - rf_read
            - 5
            - 7.5
          * - rf_pattern
            - 5
            - 20.9
          * - gm_weights and unit_op
            - 48
            - 0.3
          * - drop_msb_unit and drop_msb_unit_dnl
            - 24
            - 5.3
          * - gm3_equals_gm2
            - 4
            - 0.3
          * - open_read_bitline_pattern
            - 4
            - 25.6
          * - alias_write_address
            - 4
            - 29.0
          * - in all
            - 237
            - 104.3

       The MAC benches and their three fault entries summed 21.0 minutes,
       against 45.7 in ``make`` on a fresh clone of 4c14f70, the same
       sign-off before the search change, on the same machine with at most one
       other simulation beside it (54 % less). .ci/run took 28.0 min wall. The
       two pattern fault entries each run their four corners one after
       another (signoff gives each entry one core), so their 1,029 s after
       the 400 s of the spec check set the 8-core wall time. The same
       .ci/run on a fresh clone of a718ba7, held to 2 cores by taskset, took
       54.3 min wall and 103.5 CPU min (3.7 min of unit tests, the spec check
       27.1 min, the faults 22.7 min), under the 60-minute limit by 5.7 min.
       The steps to come must find their time in this margin or cut more.
       After the register file was redrawn beside its array, ``signoff run
       signoff/meridian.toml`` at 44f24b3 (S3 of the register-file report,
       8 cores, nothing else running) took 24.9 min wall and 88.6 CPU min,
       with 109.9 summed run minutes: rf_read 8.0, rf_pattern 21.9,
       open_read_bitline_pattern 26.3 and alias_write_address 30.7, the
       rest within 1 minute of S2. With tapreg, ``signoff run`` at b082b9c (S4 of the tap-register
       report) took 25.3 min wall and 97.2 CPU min. tapreg_taps adds 2.4
       summed run minutes and its fault nsel_latch_only 2.9.
   * - DR-22
     - No bench sees the B skew under its real load
     - B3 drives eight switch slices and B0 one. With equal minimum drivers
       B3 lags B0 by 196 ps falling and 269 ps rising at ss, which moves
       0.35 LSB at the 5 to 6 step. A bench of regfile and tapreg alone drives
       no switch box, and a window at constant input cannot see skew.
     - degrades margin
     - B drivers sized to their loads; tile_window measures b_skew_ps at the
       MAC's B inputs, labelled in the tile's top cell, with an own row of
       50 ps.
     - tile_window b_skew_ps at every corner
     - Covered in step 4. With drivers of 1, 2, 4 and 8 fingers the B edges
       at the MAC's inputs in the tile spread by 85 to 203 ps (run W0 of the
       report "Tile"), mostly because the slave latch's q falls one gate
       later than it rises. Each chain now opens with a tied-high NAND3 that
       holds back the early edge, B0 starts from qb through three stages,
       and B1's slave has NAND3 clocked gates (report "Tap and trim
       registers", section B drivers). tapreg was mirrored in the tile and
       the B wires interleaved with TRIM, which took the tile's own wiring
       on each B net from 9 to 10 fF down to 5 to 7 fF. b_skew_ps is then
       27, 45, 27 and 26 ps at tt, ss, ff_cold and ff_hot (W2), within the
       50 ps row at every corner, with 5 ps to spare at ss.
   * - DR-23
     - Split supplies power the MAC up at its least stable trim code
     - With VDDA up and VDDD not, TRIM[2:0] sit at 0 V, which is k = 0 and
       d = 0.56. r - d is then -0.03 at tt and 27 °C and -0.24 at ss and
       -40 °C, so G_dm is negative and the integrator latches until VDDD and
       PRESETN arrive.
     - minor
     - The datasheet asks for VDDD no later than VDDA, PRESETN low until both
       are up, and RST after that. The trim's sense is kept, because the MAC
       is signed off with it.
     - A power-up case with VDDA first and VDDD 100 ns later, run with the
       crossings
     - The power-up order is in the report "Tile", section Power-up (step
       4). The power-up case has not been run. It stays open under
       crossings:* in signoff/pending (step 7).
   * - DR-24
     - The density rules were read as floors, and capm2 as unchecked
     - The kit's density deck flags li1 and metal 1 to 4 above 60 % and
       metal 5 above 76 % of the tile's extent, with no minimum and no
       windows. The plan drew fill to reach a 40 % floor that does not
       exist. The KLayout deck that sign-off runs holds cap2m.1 to cap2m.11.
     - minor
     - No fill. Every layer stays under its ceiling, and stacked plates are
       drawn to the cap2m rules of both decks.
     - drc of the tile with density = true
     - Covered in step 4. The tile passes drc with density = true and no
       fill (run R1 of the report "Tile"). The deck gives li1 7.4 %, metal 1
       9.1 %, metal 2 8.9 %, metal 3 27.1 %, metal 4 27.3 % and metal 5
       3.0 % of the tile's extent. The plates are not stacked yet, so no
       capm2 is drawn.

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
     - Covered in step 3 by the 50-cycle schedule of DR-18 and BF-11. The
       fault alias_write_address makes the write decoder ignore WADDR3 in the
       schematic and the layout alike; DRC and LVS pass on it, and rf_pattern
       reads 66 bits wrong at tt. It is a [[fault]] entry on spec:pattern.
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
     - Covered for rf_read in step 3, rf_pattern comes in the next step.
       Every input goes into a NOR latch that takes its port clock in its
       first gates, so it closes one gate after the rising edge and holds
       while the clock is high (BF-8). rf_read changes every input 0.2 ns
       after its edge. The sweep of rf_setup_hold gives negative hold times
       for every input at ss, tt and ff_cold and setup times of at most
       1.00 ns (report "Setup and hold of the register-file inputs").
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
     - Partly covered in tapreg. The port table states that NSEL and TLOAD are
       presented with RADDR and taken at the same edge, and each passes a
       flip-flop on RCLK, so the select of read n is applied at edge n + 1,
       where the word of read n is loaded. tapreg_taps plays the 24 taps
       through tapreg to B[3:0] in order (T1 of the tap-register report). The
       register file's own transistors are not in that bench, and the run of
       the taps from the register file itself is tile_window's.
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
     - Covered in step 2. mac_inl reads the output at every sub-interval
       boundary and judges each step of the alternating case against the
       settled third sub-interval of its static code, in LSBs of 6.25 ns.
       The stretch row dynamic reads 0.098 LSB at tt.

Findings from the built cells
-----------------------------

These are the cases in which our own runs of the built cells contradicted the
plan or showed something it did not foresee. The run is named with each. BF-2
and BF-3 come from the study decks switch_settle and reset_residue, run on the
schematics with ``signoff sim signoff/characterisation.toml switch_settle
reset_residue --schematic --corner tt,ss,ff_cold,ff_hot,ss_cold -j 2``
(2026-12-22), where ss_cold is ss at 1.33 V and -40 °C.

.. list-table::
   :header-rows: 1
   :widths: 5 12 32 28 9 14

   * - No.
     - Title
     - Case and run
     - Fix
     - Severity
     - Status
   * - BF-1
     - A long-device trim cell tracks the unit, so the plan's split changes
     - The plan expected fractional fingers to track the unit badly (0.76 of
       nominal at ss and -40 °C, 0.90 at ff and 85 °C for a stack). One
       inverter of NMOS 0.42/14.5 um and PMOS 0.42/3.3 um gave 0.0757 of a
       unit's gm at ss and -40 °C, 0.0802 at tt and 27 °C and 0.0815 at ff and
       85 °C, so within 6 % of its tt value everywhere, with a gds of about
       0.5 % of a unit's gm. Its trip point lies 36 mV below the unit's at ss
       and -40 °C and 7 mV above at ff and 85 °C.
     - The trim cell is that inverter with a series switch in each supply
       path. gm2 is 12 cells (0.96 unit at tt), gm3 is 5 + k cells, so one
       step is 0.08 unit and k = 7 gives gm3 = gm2 exactly, as the plan asks;
       gm2 is 0.96 unit instead of 1 because 0.08 unit does not divide 1.
     - degrades margin
     - Drawn in step 2 (cells trim_cell and compensation). The windows are in
       the report "MAC cell", section Trim windows.
   * - BF-2
     - The switch nodes settle slowly at ss and -40 °C
     - Transmission gates pass a level near mid-rail, where both devices have
       little overdrive. One slice of the drawn sizes driving one unit and
       3 fF of wiring, with its input 25 mV above VCM and its enable stepped,
       settles within 0.3 mV of 25 mV 1 ns after the step at tt, ff_cold and
       ff_hot and within 0.01 mV 3 ns after it at ss (85 °C), but at ss and
       -40 °C (a crossing) it is still 2.7 mV short 6 ns after the step. In an
       earlier run of our own, outside sign-off, gates of twice the width left
       0.4 mV there, with a larger kick at the edge.
     - None yet. All slices have the same time constant (DR-4), so the lag is
       a delay common to every bit; mac_inl at the crossings judges whether
       it costs INL or dynamic error there.
     - degrades margin
     - Open, listed under crossings:* in signoff/pending, for the crossing runs
       of step 7.
   * - BF-3
     - The reset switches must be wide
     - For the same reason the reset's switches are weak at the outputs' level.
       With the drawn sizes (short switch NMOS 40/0.15 um and PMOS 40/0.35 um,
       ties of half that width) and 4 pF on each output, a differential of
       0.3 V falls to 0.0002 % in 6.25 ns at ss (85 °C), below 1e-5 % at tt,
       ff_cold and ff_hot, and to 0.36 % at ss and -40 °C. In an earlier run
       of our own, outside sign-off, two thirds of the width (26.9 um) left
       1.4 % at ss and -40 °C.
     - On the extracted mac, where each output carries 5.9 pF at ss, the
       40 um short left 1.89 % of a window of the tap vector at ss in
       mac_window. The short is now NMOS 80/0.15 um and PMOS 80/0.35 um and
       each tie half that, which leaves 0.097 % (sign-off, report "Linearity
       and window of mac"). The reset cell grew from 296 to 471 um2.
     - minor
     - Covered at the four corners by the own row reset_residue. At ss and
       -40 °C (a crossing) 16 % is left, listed under crossings:*.
   * - BF-4
     - mac is larger than the plan's lines for it
     - The outline of mac is 147.0 x 99.45 um, 14,619 um2 (sign-off's area
       figure, 2026-12-22), against 4,000 um2 for the array, switch boxes,
       compensation and replica and 5,600 um2 for the capacitors. The blocks
       themselves take 4,036 um2 (row 765, switch boxes 574, compensation
       2,401, reset 296) and the plates 4,988 um2 of capm. The rest is the
       routing channels, the supply straps and spines, and space left beside
       the compensation block.
     - None yet. The floorplan can lose about a tenth by moving the reset
       under the band, and more by giving the compensation block a squarer
       shape. The shielded switch rows (BF-7) and the doubled reset (BF-3)
       took mac to 15,389 um2 (sign-off, 2026-12-23).
     - degrades margin
     - Open, for the tile and its area row in step 4
   * - BF-5
     - Each output carries 5.4 pF, not 4 pF
     - The plan counts only the MIM plate on each output. mac_gain measures
       5.41 pF per output at tt (4.96 pF at ff, 5.90 pF at ss with high C)
       on the extracted cell (report "Trim choice and gain of mac", R1). The
       plate gives 4.02 pF, and most of the rest is the gates of the 24 trim
       cells on each output (12 of gm2 and 12 of gm3, 7.48 um2 each, at most
       1.49 pF).
     - None needed for the gain, which does not depend on C. The charge per
       LSB in volts, the window peak (0.22 V at tt in the plan) and the
       offset in volts shrink by about 4 / 5.4, and the leak time constant
       C / G_dm grows by the same ratio (242 ns at ff_hot). mac_inl and
       mac_window measure these on the real node.
     - minor
     - Measured in step 2. With the wider reset the node is 5.52 pF at tt.
       mac_inl reads an LSB of 3.87 mV over 12.5 ns at tt and mac_window a
       window of 107.8 mV with tau of 998 ns (report "Linearity and window
       of mac").
   * - BF-6
     - Wire resistance lowers the MAC's current, and an RC extraction is too
       slow for CI
     - Sign-off extracts mac with capacitance only. With wire resistance as
       well (13,308 resistors), mac_gain gives 1.5 to 3.6 % less supply
       current and 1.0 to 2.2 % less gm13 at the four corners, and the least
       G_dm / gm2 at ff falls from 0.152 to 0.145. Every corner keeps its
       code and meets the gain and current rows (30.05 dB at ff_hot). One
       mac_gain run takes about 7 CPU minutes on that netlist, against about
       12 s (report "Trim choice and gain of mac", section Wire resistance,
       R9).
     - The C-only extraction stays in sign-off for mac_gain. The drop on the
       supply nets is to be traced in the layout, and mac_inl, whose switch
       settling depends on wire resistance, needs its own decision.
     - degrades margin
     - Open, step 2 (mac_inl) and step 4 (tile)
   * - BF-7
     - B lines kick one side of a switch-node pair
     - The first extracted runs of mac_inl gave 0.67 LSB of DNL at ss and
       1.33 V. Each B line ran beside one switch node of some bit (B2 3.0 fF
       to SA2 and 0.57 fF to SB2, B0 2.7 fF to SB2), so each edge kicked one
       side of a pair alone, and the bits moved the output by up to 0.57 mV
       with no input. Without those 26 capacitors the same netlist gave
       0.044 LSB of DNL at tt.
     - In the switch rows each B line lies between VCM and a VCM shield bus,
       and the buses mirror about the middle of the row, which
       check_box_rows enforces. The boxes grew from 574 to 623 um2.
     - blocks a requirement
     - Covered in step 2. inl, dnl_nominal and dnl are met in sign-off, at
       most 0.058, 0.078 and 0.207 (3 sigma) LSB (report "Linearity and
       window of mac").
   * - BF-8
     - The input latches close too late for inputs that change after the
       edge
     - The first extracted regfile had NAND latches enabled through an
       inverter, a NAND2 and a 4-finger inverter after WCLK. At tt the enable
       fell 0.56 ns after WCLK rose, but WDATA and WADDR change 0.2 ns after
       the edge, so the first write took part of the next word, and rf_read
       read 0x75 for 0xAA (scratch run of the extracted block at tt,
       2026-12-23). RADDR had the same path.
     - Every input latch is made of NOR gates that take the port clock in
       their first gates, so it closes one gate after the rising edge.
       Buffers carry its outputs, because the NOR pull-ups alone left WADDR1
       settling 0.73 ns after the next edge at 1.2 V.
     - blocks a requirement
     - Covered in step 3. rf_read reads every word right at every corner
       and at 1.2 V (S1), and every hold time of rf_setup_hold is negative
       (report "Setup and hold of the register-file inputs").
   * - BF-9
     - The write latches open too late to take the next word
     - With the write wordline held for the whole high phase, the latches
       could open only after its replica (wbusy) had fallen, 1.19 ns after
       WCLK fell at tt and 1.58 ns at ss. Of the 1.75 ns low phase that left
       0.56 ns and 0.17 ns for a latch to take the new word, and rf_read read
       word 6 wrong at tt and ss (scratch runs of the extracted block,
       2026-12-23).
     - The wordline is a pulse. Five NAND2 and inverter stages end it a fixed
       delay after WCLK rises, each clearing as soon as WCLK falls, so the
       wordline is off before WCLK falls and the latches open at once. wbusy
       still keeps them shut while the wordline is on.
     - blocks a requirement
     - Covered in step 3. rf_read reads every word right at every corner
       (S1), and the setup time of the write inputs is at most 1.00 ns at
       ss.
   * - BF-10
     - The read is too slow with routed bitlines
     - With every column gate in the control rows, each RBL carried 32 to
       35 fF of wiring, and with four replica delay stages the access was
       3.9 ns at tt. At ss the enable never opened before RCLK fell (scratch
       runs of the extracted block, 2026-12-23).
     - Precharge, keeper and sense sit in a slice under their own column.
       The sense gate is a NAND2 with its inputs joined, which trips at
       0.75 V. The predecoders, the enable and the read clock got 4- and
       8-finger drivers. The replica delay went from four stages to none,
       since the extracted path alone holds RDATA for 1.6 ns.
     - blocks a requirement
     - Covered in step 3. read_access is 3.73 ns at ss and read_hold at
       least 1.61 ns (S1, report "Register file").
   * - BF-11
     - The plan's rf_pattern leaves 15 aliased writes to a read of undefined
       data
     - A model of the plan's 49 cycles with each ordered pair (j, n) planted
       as a write to j that also writes n catches 225 of the 240 pairs. For
       the 15 pairs (j, j - 1), the first pass leaves word j - 1 holding j's
       value, but word j - 1 is read back in the cycle that writes the
       complement of j, which with the fault also writes word j - 1. A read
       and a write of one word in one cycle return undefined data, so the
       catch rests on chance (tests/test_pattern.py, 2026-12-23). A search of
       the plan's four passes, each ascending or descending and starting at
       any cycle up to 48, found none that catches all 240 in fewer than 64
       cycles.
     - The read port, idle in the plan's first pass, reads back in cycles 2 to
       16 the word written two cycles before. The later passes move one cycle
       on, so the bench has 50 cycles and 48 judged reads, and the model
       catches all 240 pairs and a write port that ignores WE.
     - degrades margin
     - Covered in step 3 (report "Register file", section Write-then-read
       pattern).
   * - BF-12
     - The drivers balanced in tapreg_taps miss the skew row in the tile
     - With the tied-NAND3 chains, tapreg_taps gave b_skew_ps of 21 to 29
       ps, but the first tile put 9 to 10 fF more wire on each B net, the
       rising edges slowed more than the falling ones, and tile_window gave
       71 ps at ss (run W1 of the report "Tile").
     - tapreg is mirrored in the tile, so that its outputs leave next to the
       seam, and a TRIM wire stands between every two B wires. The tile's
       own wiring on each B net fell to 5 to 7 fF.
     - blocks a requirement
     - Covered in step 4. b_skew_ps is 27, 45, 27 and 26 ps at tt, ss,
       ff_cold and ff_hot (R1 of the report "Tile").
   * - BF-13
     - With wire resistance the tile's window misses the 1 % of window_error
     - tile_window at tt on the tile extracted with R and C gives the
       window 1.78 % short of a reference mac extracted with C only,
       against 0.72 % with C only. The windows already differ by 1.55 mV
       when RST falls (run RC of the report "Tile").
     - Not chosen yet. A run with the reference mac also extracted with R
       and C is to separate the MAC's own resistance from the B wires and
       the shared VSS.
     - degrades margin
     - Open, with the crossings (step 7); listed under crossings:* in
       signoff/pending.
   * - BF-14
     - Read and reset rows need fast RCLK and RST edges
     - A buf_8 on RCLK or a buf_4 on RST misses its row at ss. Mismatch
       pulses RDATA, and two cold crossings fail.
     - Drives named in port tables
     - degrades margin
     - Crossings open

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
   * - 2, the cell mac
     - 1.10 (8 cores), 1.30 (2 cores)
     - 1.03
     - ``env -i HOME= PATH=/usr/bin:... bash .ci/run`` on a fresh clone of
       08e2cee with /usr/bin first on PATH and an empty HOME, 66 s wall on 8
       cores including both virtual environments (.venv-hdl21 on
       /usr/bin/python3.11), and 78 s with the run held to 2 cores by
       taskset. ``signoff run signoff/meridian.toml`` alone took 19.4 s wall,
       51.1 s user and 11.0 s system. No bench of mac runs in CI yet. All
       runs were made on 2026-12-22.
   * - 2, mac_gain, mac_inl and mac_window
     - 14.5 (8 cores), 39.7 (2 cores)
     - 57.7
     - ``signoff run signoff/meridian.toml`` took 10.8 min wall on 8 cores,
       55.1 min user and 2.7 min system (2026-12-23). Summed run times, eight
       at a time: mac_inl 22.7 min over 54 runs, mac_window 15.4 over 44,
       mac_gain 9.2 over 45, the dropped-MSB fault entries 17.9 over 24 and
       the gm3 entry 1.3. The 2-core estimate of the sign-off run is 29 min.
       ``env -i HOME= PATH=/usr/bin:... bash .ci/run`` on a fresh clone took
       14.5 min wall on 8 cores (0a239e7) and 39.7 min held to 2 cores by
       taskset (8454728), both with an empty HOME, on 2026-12-23.
   * - 3, regfile and rf_read
     - 19.8 (8 cores)
     - 97.6
     - ``env -i HOME= PATH=/usr/bin:... bash .ci/run`` on a fresh clone of
       d26eb59 took 1,185 s wall on 8 cores with an empty HOME
       (2026-12-23), 612 tests and SIGNOFF OPEN; other simulations shared
       the machine for part of it. ``make`` (S1 of the report "Register
       file") took 21.1 min wall and 97.6 CPU min, also on a shared machine.
       Summed run times in that CI run: mac_inl 37.0 min over 54 runs,
       mac_window 18.3 over 44, mac_gain 10.2 over 45, rf_read 9.2 over 5,
       the dropped-MSB entries 20.5 over 24 and the gm3 entry 1.7. One
       rf_read run takes about 130 CPU s alone, so rf_read adds about 11 CPU
       min to the 57.7 of step 2, and the 2-core estimate of the sign-off run
       is about 35 min. No 2-core run was made.
   * - 3, rf_pattern and the cheaper trim search
     - 28.0 (8 cores), 54.3 (2 cores)
     - 103.5 (2 cores)
     - ``env -i HOME= PATH=/usr/bin:/usr/local/bin:/bin:/root/.pyenv/shims
       bash .ci/run`` on a fresh clone of b600f76 took 1,678 s wall on 8
       cores with an empty HOME and nothing else running (2026-12-23), 793
       tests in 212 s and SIGNOFF OPEN with every fault entry caught; the
       sign-off's spec check took 400 s and its faults 1,029 s. The summed
       minutes per bench and fault entry are in DR-21. Held to 2 cores by
       taskset, the same .ci/run on a fresh clone of a718ba7 took 54.3 min
       wall and 103.5 CPU min.
   * - 4, the tile and tile_window
     - 30.8 (8 cores)
     - 132.4 (R1, with the release fault)
     - ``env -i HOME= PATH=/usr/bin:/usr/local/bin:/bin:/root/.pyenv/shims
       bash .ci/run`` on a fresh clone of 36c4a32 took 1,846 s wall on 8
       cores with an empty HOME, 107.0 CPU min, 1,056 tests in 199 s and
       SIGNOFF PASS with all eight CI fault entries caught (2026-12-24); the
       sign-off's spec check took 728 s and its faults 885 s. Summed run
       minutes there: tile_window 23.5 over 4 runs, rf_pattern 21.1,
       mac_inl 9.5, rf_read 7.4, mac_window 5.7, mac_gain 2.4, tapreg_taps
       2.2, alias_write_address 24.9, open_read_bitline_pattern 21.6, the
       rest 7.7, 126.0 in all. One run of tile_window on the tile extracted
       with R and C beside it took one core. ``signoff run
       signoff/meridian.toml --release`` (R1 of the report "Tile") took
       36.8 min wall and 132.4 CPU min, with swap_tap_bits 35.0 summed run
       minutes.
