Trim choice and gain of mac
===========================

The gm2/gm3 pair of mac sets the differential output conductance
G_dm = g_node + gm3 - gm2 of each output, and with it the integrator's DC gain
gm13 / G_dm at the full-scale tap code 13. gm3 has 5 + k trim cells at trim
code k and gm2 has 12, so k = 7 is the most stable code and the lowest codes
latch. A code must be chosen for each process and supply that keeps G_dm at
least 10 % of gm2 from -40 °C to 85 °C and gives at least 26 dB at the
corner's temperature. This note gives the windows of the extracted cell, the
chosen code at each corner, its supply current, and the mismatch and supply
runs behind them.

Every run was made on 2026-12-23 with ngspice 45 on the combined SKY130
models, through ``signoff sim`` from the project's root, on the netlist of mac
that sign-off extracts from the layout (capacitance only, as in sign-off). The
runs are listed under Runs at the end and cited as R1 and so on. R1 to R5
were made on the layout with the shielded switch rows and the doubled reset
switches (report "Linearity and window of mac", section Changes to the
layout). R6, R7 and R9 were made before those changes, which moved no DC
figure of R1 in the digits given here; they added 0.11 pF to each output.

Bench mac_gain
--------------

mac_gain holds mac at tap code 13 (B0, B2 and B3 high, B1 low) with RST low
and INP and INN on VCM. A voltage source between OUTP and OUTN holds the
differential output at zero and leaves the common mode free, so the outputs
sit where the array, gm2 and gm3 put them (DR-17). For each trim code at the
corner's own temperature, and for the codes that the search of the next
section asks for at -40 °C and 85 °C, the bench takes a DC operating point and
reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is taken
   * - G_dm (uS)
     - 1 V AC on the differential source, whose current is G_dm / 2 per volt
   * - G_cm (uS)
     - 1 uA AC into each output, whose voltage is 1 uA / G_cm
   * - gm13 (uS)
     - twice the change of the differential source's current when the input
       goes from 0 to 50 mV differential, over 50 mV; this is 13 unit gm
   * - idd (uA)
     - supply current of mac with the input at VCM
   * - C (pF)
     - imaginary part of the differential admittance at 1 MHz, per output,
       at the corner's temperature only

G_dm and G_cm are the real parts at 1 Hz, so the capacitors add nothing to
them, and gm2 = (G_cm - G_dm) / 2. Everything goes into gain_table.txt in the
run's folder. After each run, ``python3 -m meridian_mac.bench.trim`` reads the table
and keeps the code with the highest gain gm13 / G_dm at the corner's
temperature among the codes whose G_dm is at least 10 % of gm2 at all three
temperatures. The search has run the ends of each code that comes before that
one in the order of the choice, so the table decides it. It prints trim_code, gain_db, g_dm_us, g_cm_us and idd_ua for
the rows gain and current, and beside them gm13_us, G_dm and the gain at
both ends, the least G_dm / gm2 (margin_worst) and tau_ns = C / G_dm. A
table in which no code is stable ends the run with a message that names the
best margin, and no figure is printed, so the row fails.

The code choice has its own tests in tests/test_trim.py: a margin 0.1 %
inside and outside 10 % at each temperature, two codes of unequal gain in
both orders, a negative G_dm at either end, a table with no stable code,
missing and garbled lines, a cut or non-UTF-8 table, the table of a real tt
run, and the search order of the next section (the first code asked for, an
unstable end that moves the search on, and a table that can't decide).

Search order
------------

The bench runs every code at the corner's temperature first. The ends,
-40 °C and 85 °C, are then run only for the codes that the choice can take,
in the order in which it takes them: the codes whose G_dm is at least 10 % of
gm2 at the corner's temperature, highest gain first and the higher code on a
tie. The first of them that keeps the margin at both ends is chosen, which is
the code that the full table gives. After each step,
``python3 -m meridian_mac.bench.trim --ngspice`` reads the table so far and
names the next code to run at the ends, or the chosen code, so the order
lives in trim.py alone. The table holds only what was run. The reader takes
such a table, and refuses one in which a code ahead of the chosen one lacks
its ends. mac_inl and mac_window run the same search before their transient.

Each code at each temperature costs three solutions of the operating point:
an AC analysis at 1 Hz, 500 kHz and 1 MHz gives G_dm and C, and its own
operating point (kept with keepopinfo) gives idd, the output common mode and
the current at zero input; a second AC analysis gives G_cm; an operating
point at 50 mV gives gm13. The former search took five at the corner's
temperature and four at each end. The decks use the KLU solver, because the
default one reorders the matrix at every operating point.

With ``--at full_search=1``, mac_gain runs every code at both ends, as the
tables under "Every code at each corner" need. No sign-off row sets it.
At ss this gave the table of the former search line for line.

tests/test_trim.py replays the order on 85 tables of the former full search
(the tt table above and every distinct table of the MAC benches and their
faults in one sign-off run), reveals the ends of a code only when the search
asks for them, and gets the code of the full table every time. The same holds
for 300 drawn tables whose margins sit on and either side of 10 %. Of the 85
tables, 61 needed the ends of one code, 17 of two and 7 of three.

CPU time per run, each pair run on the same idle machine (ngspice with its
calls of trim.py, without signoff's own steps):

.. list-table::
   :header-rows: 1

   * - Run
     - Before (s)
     - After (s)
   * - mac_gain, tt
     - 8.8 and 10.1
     - 2.5 and 2.7
   * - mac_gain, ss
     - 9.4 and 9.4
     - 3.0 and 3.1
   * - mac_gain, tt sample 17
     - 9.9 and 9.6
     - 3.2 and 3.1
   * - mac_inl, tt
     - 17.8 and 18.1
     - 8.3 and 8.2
   * - mac_inl, ss at 1.40 V
     - 19.2 and 18.5
     - 9.4 and 9.1
   * - mac_window, tt
     - 15.0 and 14.8
     - 6.1 and 6.3

About 0.75 s of each run is the loading of the models and the expansion of
the kit's devices in mac. All 143 runs of the three benches (every corner,
supply and sample of ``signoff sim signoff/meridian.toml BENCH -j 2``) took
2,877 CPU s before and 1,041 after. Every figure that they print was the same
before and after to all ten printed digits, but for a few mismatch samples,
where dyn_err_lsb moved by at most 3 × 10^-7 LSB, window_gain and tau_ns by
2 × 10^-6 of their value and reset_residue_pct by 7 × 10^-11 %. The fault
entries drop_msb_unit, drop_msb_unit_dnl and gm3_equals_gm2 gave the same
figures to every digit. We held the changes to 0.001 LSB in INL, DNL and dynamic
error, 0.01 dB in gain and 0.1 % in every other figure, because the catch of
drop_msb_unit rests on 0.0012 LSB.

Two other cuts were measured and not taken:

- A longer largest step of the transient (0.3125, 0.625 and 1.25 ns
  instead of 0.25 ns) moved the INL of mac_inl at tt by 0.0006, 0.0036 and
  0.0070 LSB. The first showed no saving in one pair of runs, and the
  others exceed the bound above.
- The dynamic case (the last 16 of the 67 sub-intervals of mac_inl) takes
  about 1.5 s of each run, although only the run at tt is judged. Its largest
  error is at the sixth of seven steps in 52 of the 54 runs, so a shorter
  alternation would read low.

Result at each corner
---------------------

The chosen code at each corner (R1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code k
     - Gain (dB)
     - G_dm at -40 °C / corner / 85 °C (uS)
     - Least G_dm / gm2
     - gm13 (uS)
     - idd (uA)
     - C (pF)
     - tau (ns)
   * - tt, 1.40 V, 27 °C
     - 3
     - 38.52
     - 3.53 / 5.53 / 8.99
     - 0.113
     - 466.8
     - 112.5
     - 5.52
     - 998
   * - ss, 1.33 V, 85 °C
     - 5
     - 35.64
     - 2.19 / 4.97 / 4.97
     - 0.174
     - 300.9
     - 67.6
     - 6.01
     - 1,209
   * - ff_cold, 1.47 V, -40 °C
     - 2
     - 39.25
     - 7.93 / 7.93 / 20.52
     - 0.152
     - 727.6
     - 177.5
     - 5.06
     - 639
   * - ff_hot, 1.47 V, 85 °C
     - 2
     - 30.12
     - 7.93 / 20.52 / 20.52
     - 0.152
     - 657.6
     - 254.2
     - 5.07
     - 247

The gain row (at least 26 dB) is met with 4.12 dB to spare at ff_hot, and
the current row (at most 600 uA) with 346 uA to spare there. The chosen
codes are those of the schematic study in the report "MAC cell" (section
Trim windows), and the gains agree with it within 0.04 dB, because a DC
operating point does not see the wiring capacitance. The gain at
the other end of the temperature range is 41.95 dB at -40 °C for tt and
34.40 dB at 85 °C, and 38.82 dB at -40 °C for ss. At ff the two corners share
one code, so ff_cold's -40 °C figures are ff_hot's cold end.

The leak time constant tau = C / G_dm is shortest at ff_hot (247 ns), where
the first tap of a 150 ns window keeps exp(-150 / 247) = 0.54 of its charge.

Every code at each corner
-------------------------

The tables below were printed by ``python3 -m meridian_mac.bench.trim --rst`` from
the table of each corner in R1, made before the search of the previous
section; mac_gain now writes such a table only with ``--at full_search=1``. The gain and tau are given only where G_dm at
the corner's temperature is positive, and the idd column is at the corner's
temperature. "Least G_dm / gm2" is taken over the three temperatures.

tt, 1.40 V, 27 °C:

.. list-table::
   :header-rows: 1

   * - Code
     - G_dm at -40 °C (uS)
     - G_dm at the corner (uS)
     - G_dm at 85 °C (uS)
     - Least G_dm / gm2
     - Gain (dB)
     - tau (ns)
     - idd (uA)
     - Status
   * - 0
     - -4.300
     - -3.166
     - -0.003
     - -0.138
     -
     -
     - 111.3
     - unstable
   * - 1
     - -1.689
     - -0.267
     - 2.993
     - -0.054
     -
     -
     - 111.7
     - unstable
   * - 2
     - 0.921
     - 2.633
     - 5.990
     - 0.030
     - 44.97
     - 2093
     - 112.1
     - unstable
   * - 3
     - 3.531
     - 5.533
     - 8.987
     - 0.113
     - 38.52
     - 998
     - 112.5
     - chosen
   * - 4
     - 6.141
     - 8.433
     - 11.985
     - 0.197
     - 34.86
     - 657
     - 112.9
     - stable
   * - 5
     - 8.750
     - 11.333
     - 14.984
     - 0.281
     - 32.29
     - 490
     - 113.3
     - stable
   * - 6
     - 11.359
     - 14.234
     - 17.983
     - 0.365
     - 30.32
     - 391
     - 113.7
     - stable
   * - 7
     - 13.968
     - 17.134
     - 20.983
     - 0.449
     - 28.70
     - 326
     - 114.1
     - stable

ss, 1.33 V, 85 °C:

.. list-table::
   :header-rows: 1

   * - Code
     - G_dm at -40 °C (uS)
     - G_dm at the corner (uS)
     - G_dm at 85 °C (uS)
     - Least G_dm / gm2
     - Gain (dB)
     - tau (ns)
     - idd (uA)
     - Status
   * - 0
     - -3.119
     - -4.886
     - -4.886
     - -0.246
     -
     -
     - 66.3
     - unstable
   * - 1
     - -2.055
     - -2.914
     - -2.914
     - -0.162
     -
     -
     - 66.6
     - unstable
   * - 2
     - -0.991
     - -0.943
     - -0.943
     - -0.078
     -
     -
     - 66.9
     - unstable
   * - 3
     - 0.071
     - 1.029
     - 1.029
     - 0.006
     - 49.32
     - 5818
     - 67.1
     - unstable
   * - 4
     - 1.133
     - 3.001
     - 3.001
     - 0.090
     - 40.02
     - 2000
     - 67.4
     - unstable
   * - 5
     - 2.195
     - 4.973
     - 4.973
     - 0.174
     - 35.64
     - 1209
     - 67.6
     - chosen
   * - 6
     - 3.256
     - 6.946
     - 6.946
     - 0.258
     - 32.73
     - 868
     - 67.9
     - stable
   * - 7
     - 4.316
     - 8.918
     - 8.918
     - 0.342
     - 30.56
     - 677
     - 68.1
     - stable

ff_cold, 1.47 V, -40 °C:

.. list-table::
   :header-rows: 1

   * - Code
     - G_dm at -40 °C (uS)
     - G_dm at the corner (uS)
     - G_dm at 85 °C (uS)
     - Least G_dm / gm2
     - Gain (dB)
     - tau (ns)
     - idd (uA)
     - Status
   * - 0
     - -0.799
     - -0.799
     - 12.613
     - -0.015
     -
     -
     - 176.3
     - unstable
   * - 1
     - 3.565
     - 3.565
     - 16.562
     - 0.068
     - 46.20
     - 1416
     - 176.9
     - unstable
   * - 2
     - 7.928
     - 7.928
     - 20.520
     - 0.152
     - 39.25
     - 639
     - 177.5
     - chosen
   * - 3
     - 12.291
     - 12.291
     - 24.484
     - 0.236
     - 35.45
     - 413
     - 178.1
     - stable
   * - 4
     - 16.654
     - 16.654
     - 28.455
     - 0.320
     - 32.81
     - 306
     - 178.7
     - stable
   * - 5
     - 21.017
     - 21.017
     - 32.431
     - 0.404
     - 30.79
     - 243
     - 179.3
     - stable
   * - 6
     - 25.380
     - 25.380
     - 36.412
     - 0.488
     - 29.15
     - 202
     - 179.9
     - stable
   * - 7
     - 29.743
     - 29.743
     - 40.398
     - 0.571
     - 27.77
     - 173
     - 180.4
     - stable

ff_hot, 1.47 V, 85 °C:

.. list-table::
   :header-rows: 1

   * - Code
     - G_dm at -40 °C (uS)
     - G_dm at the corner (uS)
     - G_dm at 85 °C (uS)
     - Least G_dm / gm2
     - Gain (dB)
     - tau (ns)
     - idd (uA)
     - Status
   * - 0
     - -0.799
     - 12.613
     - 12.613
     - -0.015
     - 34.34
     - 399
     - 252.2
     - unstable
   * - 1
     - 3.565
     - 16.562
     - 16.562
     - 0.068
     - 31.98
     - 305
     - 253.4
     - unstable
   * - 2
     - 7.928
     - 20.520
     - 20.520
     - 0.152
     - 30.12
     - 247
     - 254.2
     - chosen
   * - 3
     - 12.291
     - 24.484
     - 24.484
     - 0.236
     - 28.58
     - 208
     - 255.4
     - stable
   * - 4
     - 16.654
     - 28.455
     - 28.455
     - 0.320
     - 27.28
     - 179
     - 255.9
     - stable
   * - 5
     - 21.017
     - 32.431
     - 32.431
     - 0.404
     - 26.14
     - 158
     - 257.1
     - stable
   * - 6
     - 25.380
     - 36.412
     - 36.412
     - 0.488
     - 25.14
     - 141
     - 257.9
     - stable
   * - 7
     - 29.743
     - 40.398
     - 40.398
     - 0.571
     - 24.24
     - 127
     - 259.0
     - stable

At ss, codes 3 and 4 have a positive G_dm everywhere but fall under the 10 %
rule at -40 °C (0.006 and 0.090). At ff, code 1 would give 31.98 dB at
85 °C but only 0.068 of gm2 at -40 °C.

Hand check at tt
----------------

The figures of one unit inverter and one trim cell at the trip point of a
shorted replica unit, at tt and 27 °C (R7), are:

.. list-table::
   :header-rows: 1

   * - Device
     - I (uA)
     - gm (uS)
     - gds (uS)
   * - unit inverter (unit_op)
     - 2.746
     - 35.88
     - 1.117
   * - trim cell, switched on (trim_cell_op)
     - 0.1823
     - 2.877
     - 0.0202

With code 3, each output carries 15 array inverters, 12 gm2 cells and 8
gm3 cells that conduct. By hand:

- gm13 = 13 × 35.88 = 466.5 uS, against 466.8 uS measured.
- g_node = 15 × 1.117 + 20 × 0.0202 = 17.15 uS, and gm3 - gm2 is
  (8 - 12) × 2.877 = -11.51 uS, so G_dm = 5.65 uS against 5.53 uS measured,
  and G_cm = 17.15 + 20 × 2.877 = 74.68 uS against 74.71 uS.
- The gain 13 gm / G_dm is 466.5 / 5.53 = 84.3 (38.52 dB) with the measured
  G_dm, and 466.5 / 5.65 = 82.6 (38.34 dB) with the hand G_dm, against
  38.52 dB from the bench.
- The current is 38 unit inverters (30 in the array and 8 in the replica
  units) × 2.746 uA plus 40 conducting trim cells × 0.1823 uA, or
  104.4 + 7.3 = 111.7 uA, against 112.5 uA measured. The four cells of the
  finger that is off carry no current, and the dummies and the inverters of
  the switch boxes, trim bits and reset are static.
- C = 5.52 pF per output. The plate is 65.5 × 30.5 um, which the kit's
  model widens by 0.15 um on each side, at 2.0 fF/um2, so 4.02 pF. Most of
  the other 1.50 pF is gate: each output carries the gates of 24 trim cells
  (12 of gm2 and all 12 of gm3), 7.48 um2 each, at most 1.49 pF with the
  oxides of the lvt models (4.15 nm for the NMOS and 4.23 nm for the PMOS).
  The rest is wiring and the diffusions of the reset switches.

The hand G_dm is 2 % above the bench's. The hand figures are taken at the
trip point, while the outputs sit 10 mV below VCM.

Second simulation
-----------------

mac_gain_open (R6) leaves the outputs free and steps the differential input
from -0.5 mV to +0.5 mV around VCM at the chosen code, with two DC operating
points, and divides the change of OUTP - OUTN by 1 mV. This is the gain with
no forcing source and no AC analysis:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - mac_gain (dB)
     - Outputs free (dB)
   * - tt, 3
     - 38.52
     - 38.51
   * - ss, 5
     - 35.64
     - 35.63
   * - ff_cold, 2
     - 39.25
     - 39.25
   * - ff_hot, 2
     - 30.12
     - 30.11

The two agree within 0.02 dB at every corner. A factor of 2 in G_dm or gm13
would show as 6 dB.

Supply at tt
------------

A tile calibrated at 1.40 V keeps its code when its supply moves. Code 3 at
tt, with the supply at 1.33 V and 1.47 V (R5):

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Gain at 27 °C (dB)
     - G_dm at -40 °C / 27 °C / 85 °C (uS)
     - Least G_dm / gm2
     - idd (uA)
   * - 1.33
     - 38.72
     - 3.04 / 4.73 / 7.91
     - 0.124
     - 88.2
   * - 1.40
     - 38.52
     - 3.53 / 5.53 / 8.99
     - 0.113
     - 112.5
   * - 1.47
     - 38.29
     - 4.11 / 6.41 / 10.11
     - 0.108
     - 140.3

Code 3 stays stable and above 38 dB at both supplies. The margin falls as the
supply rises, to 0.108 at 1.47 V. At each supply the bench's own search also
keeps code 3.

Mismatch
--------

Each mismatch sample is one die, and the bench searches its code anew, as the
stretch row gain_mismatch asks. The row runs 40 samples at tt in CI (R2). The
same 40 seeds were run once at ff_hot (R3) and at ss, 1.33 V and -40 °C
(ss_cold, R4), outside CI. Every sample of the three has a stable code and
meets the gain row:

.. list-table::
   :header-rows: 1

   * - Condition
     - Codes found
     - Lowest gain (dB)
     - Least G_dm / gm2
     - Highest idd (uA)
   * - tt (R2)
     - 3 on 38 dies, 4 on 2
     - 35.76 (sample 17, code 4)
     - 0.1021 (sample 1, code 3)
     - 114.7
   * - ff_hot (R3)
     - 2 on all 40
     - 28.07 (sample 9)
     - 0.1344 (sample 26)
     - 257.0
   * - ss_cold (R4)
     - 5 on 36 dies, 4 on 4
     - 38.05 (sample 21, code 5)
     - 0.1023 (sample 13, code 4)
     - 22.0

With the nominal die's code applied to every die instead, ff_hot (code 2)
and ss_cold (code 5) still meet the rule on all 40 dies, with at least 0.134
and 0.128 of gm2. At tt, code 3 falls under the rule on two dies (samples 17
and 26, at 0.095 and 0.092 of gm2), which still have a positive G_dm and at
least 36.95 dB. The search moves them to code 4. The calibration
routine must therefore search each tile rather than apply one code per
corner; its row stays in signoff/pending with that reason. These figures
come from ``python3 -m meridian_mac.bench.trim --code K`` on each sample's table.

Fault gm3_equals_gm2
--------------------

tests/faults/gm3_equals_gm2.patch ties every trim finger on, in the netlist
and in the layout, so that gm3 = gm2 at every code and G_dm = g_node. In
``signoff run signoff/meridian.toml`` (R8) the patched copy gives 24.24 dB at
ff_hot, and the fault is caught by the gain row. The plan expected about
23 dB (13 / r with g_node of 17 unit gds). g_node is about 15.5 unit gds
here (report "MAC cell", section Trim windows), so r is lower and the gain
higher. The figure equals code 7 of the clean cell at ff_hot, which is the
same circuit.

Wire resistance
---------------

Sign-off extracts mac with capacitance only. To see what wire resistance
does to these figures, mac_gain was run once at the four corners on an RC
extraction (R9):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Gain, C / RC (dB)
     - Least G_dm / gm2, C / RC
     - gm13, C / RC (uS)
     - idd, C / RC (uA)
   * - tt, 3
     - 38.52 / 38.71
     - 0.113 / 0.110
     - 466.8 / 459.7
     - 112.5 / 109.9
   * - ss, 5
     - 35.64 / 35.67
     - 0.174 / 0.173
     - 300.9 / 297.9
     - 67.6 / 66.6
   * - ff_cold, 2
     - 39.25 / 39.65
     - 0.152 / 0.145
     - 727.6 / 711.3
     - 177.5 / 171.1
   * - ff_hot, 2
     - 30.12 / 30.05
     - 0.152 / 0.145
     - 657.6 / 643.4
     - 254.2 / 245.7

Every corner keeps its code and its row. The resistance takes 1.5 to 3.6 %
of the current and 1.0 to 2.2 % of gm13, which points to a drop on the supply
nets inside mac, and it costs up to 0.007 of the margin. Where the drop lies
was not traced.

Each run on the RC netlist took about 7 CPU minutes, against about 12 s on
the C netlist, because the extraction holds 13,308 resistors. The RC
extraction therefore stays out of CI (BF-6 of the design review).

Not run
-------

- The crossings other than ss at -40 °C (ff at 1.33 V, sf and fs, ss and ff
  with the opposite R and C) were not run with mac_gain.
- The gain with a VCM forced away from the array's trip point was not run on
  the extracted cell. The mismatch runs above vary VCM and the array
  together, as on a die.
- Mismatch runs were made only at the nominal supply of each corner.
- No transient was run. The leak time constants above are from the
  admittance, and mac_window will measure the leak over a window.

Runs
----

Every run was made on 2026-12-23 from the project's root.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - R1
     - ``signoff sim signoff/meridian.toml mac_gain --samples 0`` (the four
       corners, and tt at 1.2 V for the stretch row gain_1v2)
   * - R2
     - ``signoff sim signoff/meridian.toml mac_gain --corner tt`` (tt, tt at
       1.2 V and the 40 samples of gain_mismatch)
   * - R3
     - ``signoff sim signoff/characterisation.toml mac_gain --corner ff_hot
       --samples 40``
   * - R4
     - ``signoff sim signoff/characterisation.toml mac_gain --corner ss_cold
       --samples 40``
   * - R5
     - ``signoff sim signoff/meridian.toml mac_gain --corner tt --samples 0
       --at vdd=1.33,1.47``
   * - R6
     - ``signoff sim signoff/characterisation.toml mac_gain_open --corner C
       --at trim_code=K`` for tt and 3, ss and 5, ff_cold and 2, ff_hot and 2
   * - R7
     - ``signoff sim signoff/meridian.toml unit_op --samples 0`` and
       ``signoff sim signoff/characterisation.toml trim_cell_op``
   * - R8
     - ``signoff run signoff/meridian.toml``
   * - R9
     - ``signoff sim CONFIG mac_gain --samples 0``, where CONFIG is a copy of
       signoff/meridian.toml with ``parasitics = "rc"`` in the cell entry of
       mac, kept outside the project; made before the layout changes
