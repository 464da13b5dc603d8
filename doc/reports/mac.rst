MAC cell
========

The cell mac holds one multiply-accumulate column. Its common-centroid row
gm_row carries the 15 units of the four bits, four replica units and one dummy
at each end. The four switch boxes connect the A and B nodes of each bit to
INP and INN, or park them on VCM. The compensation cell holds gm2 and gm3 on
OUTP and OUTN. The reset shorts OUTP to OUTN and ties both to VCM while RST is
high. Each output has a MIM capacitor of about 4 pF to VSS, and VCM has one of
about 2 pF.

gm2 and gm3 are built from one trim cell, an inverter of nfet_01v8_lvt
0.42/14.5 um and pfet_01v8_lvt 0.42/3.3 um with a series switch (nfet_01v8_lvt
0.42/0.15 um, pfet_01v8_lvt 0.42/0.35 um) in each supply path. Per output:

- gm2 is 12 cells, cross-coupled (input on the other output).
- gm3 is 5 cells and three fingers of 1, 2 and 4 cells, self-loaded, with the
  fingers switched by TRIM0, TRIM1 and TRIM2.

gm3 thus has 5 + k cells at trim code k and equals gm2 at k = 7. The cells of
gm2 and of the base of gm3 have their switches tied on, so every cell is the
same. VCM is the common node of the four replica units (8 inverters), each with
both inputs and both outputs on VCM. They are placed in the row symmetrically
about its centre, between the array units, so that their trip point follows
the array's gradient.

Every run in this note was made on 2026-12-22 with ngspice 45 on the combined
SKY130 models, through ``signoff sim`` from the project's root with
``--schematic``, on the netlists that the Hdl21 generators write to
build/spice. None of them is extracted or a sign-off. The layout of mac
(section Layout) passes DRC and LVS; its extracted netlist is judged by
mac_gain in the next part of the work. signoff/characterisation.toml includes
signoff/meridian.toml and adds the corner ss_cold (ss, 1.33 V, -40 °C, high R
and C), the bench mac_windows and five study benches. The runs are listed
under Runs at the end and cited by their number (R1 and so on).

The tables were read from the figures that each run prints. The stability rule
and the choice of code were applied to them before the project had its own
code for that choice. That code, ``python3 -m meridian_mac.bench.trim`` with
its tests, came with mac_gain on the extracted cell (report "Trim choice and
gain of mac"), and every sign-off run of the MAC benches uses it.

Bench mac_windows
-----------------

mac_windows holds mac at tap code 13 (B0, B2 and B3 high, B1 low) with RST
low. A voltage source between OUTP and OUTN holds the differential output at
zero and leaves the common mode free, so the outputs settle where the array,
gm2 and gm3 put them. INP and INN follow VCM through sources of 0 V. The
control block sets TRIM0 to TRIM2 for each code k from 0 to 7 and takes the
operating point, then three AC analyses at 1 Hz:

- 1 V differential on INP and INN with the outputs shorted, whose current
  through the differential source is the full-scale transconductance gm13
- 1 V on the differential source, whose current gives G_dm
- 1 uA into each output, whose voltage gives G_cm

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - g_dm_us_kK
     - G_dm = g_node + gm3 - gm2 of one output (uS)
   * - g_cm_us_kK
     - G_cm = g_node + gm3 + gm2 of one output (uS)
   * - gm2_us_kK
     - (G_cm - G_dm) / 2 (uS)
   * - gain_kK
     - DC gain at code 13, 2 gm13 / G_dm, as a plain ratio, negative where
       G_dm < 0
   * - gm13_us_kK
     - current through the shorted outputs per volt of differential input (uS)
   * - ocm_mv_kK
     - output common mode minus VCM (mV)
   * - idd_ua_kK
     - supply current of the cell (uA)
   * - vcm_v, trip_v
     - VCM, and the trip point of the bench's replica unit (V)

With the parameter vcm_offset at its default of 0, the cell's own replica
drives VCM. Any other value (for example ``--at vcm_offset=0.010``) ties VCM
through 1 mOhm to the trip point of a shorted replica unit in the bench plus
the offset, which stands for a VCM that misses the array's trip point. The
bench replica has its own supply, so idd is the cell's alone. An offset of
exactly zero can't be forced, but in a nominal run the bench replica's trip
point equals the cell's VCM to 0.01 mV.

A code is stable when G_dm is at least 10 % of gm2 at -40 °C and at 85 °C
("Meridian MAC tile", section Output-resistance compensation and trim, and
DR-2 and DR-5 of the design review of the architecture). The gain is given in
dB only where G_dm > 0, at the corner's own temperature: 27 °C for tt, 85 °C
for ss, and both 85 °C and -40 °C for ff, which has the corners ff_hot and
ff_cold. The chosen code is the stable code with the highest gain there.

Trim windows
------------

Each process was run at its supply and at -40 °C, its corner temperature and
85 °C, with the cell's own replica on VCM (R1 to R3). At ff the run at -40 °C
differs from ff_cold only in R and C, which a DC operating point does not see.

tt, 1.40 V (R1):

.. list-table::
   :header-rows: 1

   * - k
     - G_dm, -40 °C (uS)
     - gm2, -40 °C (uS)
     - G_dm / gm2, -40 °C
     - G_dm, 85 °C (uS)
     - gm2, 85 °C (uS)
     - G_dm / gm2, 85 °C
     - gain, 27 °C (dB)
     - stable
   * - 0
     - -4.30
     - 31.12
     - -0.138
     - -2.9e-03
     - 35.93
     - -8.0e-05
     -
     - no
   * - 1
     - -1.69
     - 31.12
     - -0.054
     - 2.99
     - 35.94
     - 0.083
     -
     - no
   * - 2
     - 0.92
     - 31.12
     - 0.030
     - 5.99
     - 35.94
     - 0.167
     - 44.97
     - no
   * - 3
     - 3.53
     - 31.12
     - 0.113
     - 8.99
     - 35.94
     - 0.250
     - 38.52
     - yes
   * - 4
     - 6.14
     - 31.11
     - 0.197
     - 11.99
     - 35.94
     - 0.333
     - 34.86
     - yes
   * - 5
     - 8.75
     - 31.11
     - 0.281
     - 14.98
     - 35.95
     - 0.417
     - 32.29
     - yes
   * - 6
     - 11.36
     - 31.11
     - 0.365
     - 17.98
     - 35.95
     - 0.500
     - 30.32
     - yes
   * - 7
     - 13.97
     - 31.11
     - 0.449
     - 20.98
     - 35.95
     - 0.584
     - 28.70
     - yes

ss, 1.33 V (R2):

.. list-table::
   :header-rows: 1

   * - k
     - G_dm, -40 °C (uS)
     - gm2, -40 °C (uS)
     - G_dm / gm2, -40 °C
     - G_dm, 85 °C (uS)
     - gm2, 85 °C (uS)
     - G_dm / gm2, 85 °C
     - gain, 85 °C (dB)
     - gain, -40 °C (dB)
     - stable
   * - 0
     - -3.12
     - 12.66
     - -0.246
     - -4.88
     - 23.50
     - -0.208
     -
     -
     - no
   * - 1
     - -2.05
     - 12.65
     - -0.162
     - -2.90
     - 23.50
     - -0.124
     -
     -
     - no
   * - 2
     - -0.99
     - 12.65
     - -0.078
     - -0.93
     - 23.50
     - -0.040
     -
     -
     - no
   * - 3
     - 0.07
     - 12.65
     - 0.006
     - 1.04
     - 23.50
     - 0.044
     - 49.24
     - 68.16
     - no
   * - 4
     - 1.14
     - 12.64
     - 0.090
     - 3.01
     - 23.50
     - 0.128
     - 39.99
     - 44.50
     - no
   * - 5
     - 2.20
     - 12.64
     - 0.174
     - 4.98
     - 23.50
     - 0.212
     - 35.62
     - 38.78
     - yes
   * - 6
     - 3.26
     - 12.64
     - 0.258
     - 6.96
     - 23.50
     - 0.296
     - 32.72
     - 35.35
     - yes
   * - 7
     - 4.32
     - 12.64
     - 0.342
     - 8.93
     - 23.50
     - 0.380
     - 30.55
     - 32.91
     - yes

ff, 1.47 V (R3):

.. list-table::
   :header-rows: 1

   * - k
     - G_dm, -40 °C (uS)
     - gm2, -40 °C (uS)
     - G_dm / gm2, -40 °C
     - G_dm, 85 °C (uS)
     - gm2, 85 °C (uS)
     - G_dm / gm2, 85 °C
     - gain, 85 °C (dB)
     - gain, -40 °C (dB)
     - stable
   * - 0
     - -0.82
     - 52.06
     - -0.016
     - 12.60
     - 49.38
     - 0.255
     - 34.36
     -
     - no
   * - 1
     - 3.54
     - 52.06
     - 0.068
     - 16.55
     - 49.39
     - 0.335
     - 31.99
     - 46.26
     - no
   * - 2
     - 7.90
     - 52.05
     - 0.152
     - 20.51
     - 49.41
     - 0.415
     - 30.13
     - 39.29
     - yes
   * - 3
     - 12.27
     - 52.05
     - 0.236
     - 24.47
     - 49.42
     - 0.495
     - 28.60
     - 35.47
     - yes
   * - 4
     - 16.63
     - 52.05
     - 0.319
     - 28.44
     - 49.43
     - 0.575
     - 27.29
     - 32.82
     - yes
   * - 5
     - 20.99
     - 52.05
     - 0.403
     - 32.42
     - 49.44
     - 0.656
     - 26.15
     - 30.80
     - yes
   * - 6
     - 25.36
     - 52.05
     - 0.487
     - 36.40
     - 49.45
     - 0.736
     - 25.15
     - 29.16
     - yes
   * - 7
     - 29.72
     - 52.05
     - 0.571
     - 40.38
     - 49.46
     - 0.816
     - 24.25
     - 27.78
     - yes

The chosen codes at nominal VCM:

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - Code k
     - Gain (dB)
     - G_dm / gm2 at -40 °C
     - G_dm / gm2 at 85 °C
     - idd (uA)
     - OUTP, OUTN less VCM (mV)
   * - tt, 1.40 V
     - 3
     - 38.52 at 27 °C
     - 0.113
     - 0.250
     - 112.5 at 27 °C
     - -10.2 at 27 °C
   * - ss, 1.33 V
     - 5
     - 35.62 at 85 °C, 38.78 at -40 °C
     - 0.174
     - 0.212
     - 67.6 at 85 °C, 20.7 at -40 °C
     - -3.1 at 85 °C, -31.0 at -40 °C
   * - ff, 1.47 V
     - 2
     - 30.13 at 85 °C, 39.29 at -40 °C
     - 0.152
     - 0.415
     - 254.3 at 85 °C, 177.5 at -40 °C
     - +8.5 at 85 °C, -17.6 at -40 °C

Every process has a window, and the cold end bounds it at all three. At tt the
chosen code clears the rule at -40 °C by only 0.013 of gm2, which the
mismatch runs below show to be too little on some dies. The current at k = 7
is 114.1 uA at tt and 259.1 uA at ff_hot, against the 600 uA row.

Against the plan
~~~~~~~~~~~~~~~~

The plan's window table ("Meridian MAC tile", section Output-resistance
compensation and trim) assumes g_node = 17 unit gds and gm2 = 1 unit. From the
ports, r = g_node / gm is G_dm at k = 7 over the unit's gm, and
d = (gm2 - gm3) / gm at code k is (G_dm at k = 7 less G_dm at k) over the
unit's gm. The unit's gm is the schematic figure of "Unit transconductor
operating point", section At the temperature ends. The largest stable d is
(G_dm at k = 7 less 0.1 gm2) over gm, at the end that gives the smaller value.

.. list-table::
   :header-rows: 1

   * - Process, VDD
     -
     - r at -40 °C
     - r at the corner temperature
     - r at 85 °C
     - gm2 / gm at -40 °C
     - largest stable d
     - chosen code, d, gain
   * - tt, 1.40 V
     - measured
     - 0.411
     - 0.478
     - 0.578
     - 0.916
     - 0.320
     - k = 3, d = 0.323, 38.52 dB
   * -
     - plan
     - 0.455
     - 0.530
     - 0.634
     - 1
     - 0.355
     - k = 3, d = 0.32, 35.8 dB
   * - ss, 1.33 V
     - measured
     - 0.294
     - 0.386
     - 0.386
     - 0.861
     - 0.208
     - k = 5, d = 0.171, 35.62 dB
   * -
     - plan
     - 0.321
     - 0.420
     - 0.420
     - 1
     - 0.221
     - k = 5, d = 0.16, 34.0 dB (ideal fingers), k = 6 or 7 (drawn)
   * - ff, 1.47 V
     - measured
     - 0.531
     - 0.531, 0.797
     - 0.797
     - 0.931
     - 0.438
     - k = 2, d = 0.392, 30.13 dB at 85 °C
   * -
     - plan
     - 0.592
     - 0.592, 0.876
     - 0.876
     - 1
     - 0.492
     - k = 1, d = 0.48, 30.3 dB at 85 °C

g_node comes to 15.3 to 15.6 unit gds rather than 17, so r is 8 to 10 % below
the plan at every point and the gain of a given d is higher. The trim cells at
their operating point give 0.072 (ss, -40 °C) to 0.085 (ss, 85 °C) of a unit's
gm each, so gm2 is 0.86 to 1.02 units, and the 10 % rule allows less d than
with gm2 = 1. The step of one code is 0.072 to 0.085 units. At ss the drawn
fingers leave codes 5 to 7 stable, where the plan expected only k = 6 or 7. At
ff the chosen code is k = 2 rather than the plan's k = 1, because the largest
stable d is 0.438 rather than 0.492.

Output common mode
------------------

With VCM on the cell's own replica the outputs do not sit at VCM, even
nominally. The trim cells have their own trip point, which lies below the
unit's at low temperature and slow devices and above it at ff and 85 °C, and
their gm (gm2 and gm3 together, 17 to 24 cells per output) pulls the outputs
towards it. OUTP and OUTN less VCM at the chosen code (R1 to R3):

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - Code k
     - -40 °C (mV)
     - 27 °C (mV)
     - 85 °C (mV)
   * - tt, 1.40 V
     - 3
     - -24.2
     - -10.2
     - +2.1
   * - ss, 1.33 V
     - 5
     - -31.0
     -
     - -3.1
   * - ff, 1.47 V
     - 2
     - -17.6
     -
     - +8.5

Seen from the array, this is the same as VCM standing a little away from the
array's trip point, which takes in the trim cells. mac_vcm_mismatch (below)
measures VCM less that trip point nominally as +1.24 mV at tt (k = 3),
-1.15 mV at ff_hot (k = 2) and +3.51 mV at ss_cold (k = 5) (R4 to R6). The windows above
contain this offset, and the mismatch below comes on top of it.

A VCM that misses the array's trip point moves the outputs' common mode by
about -7 times the miss, and G_dm rises with the output level. The figures
come from mac_windows with VCM forced to plus and minus 3 sigma of the cell's
replica (from the mismatch table below), at the chosen code (R10 to R12):

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - Temperature (°C)
     - VCM offset (mV)
     - Output common mode less trip point (mV)
     - Slope
     - G_dm at -3 sigma, +3 sigma (uS)
   * - tt, 1.40 V
     - -40
     - -11.3, +11.3
     - +60.7, -113.4
     - -7.70
     - 3.81, 3.17
   * -
     - 27
     - -11.3, +11.3
     - +70.2, -92.0
     - -7.17
     - 7.28, 4.53
   * -
     - 85
     - -11.3, +11.3
     - +76.9, -74.4
     - -6.69
     - 12.83, 6.88
   * - ss, 1.33 V
     - -40
     - -13.0, +13.0
     - +61.5, -132.9
     - -7.48
     - 1.85, 1.68
   * -
     - 85
     - -13.0, +13.0
     - +83.2, -89.7
     - -6.65
     - 6.62, 4.24
   * - ff, 1.47 V
     - -40
     - -10.1, +10.1
     - +56.6, -94.2
     - -7.47
     - 9.01, 7.11
   * -
     - 85
     - -10.1, +10.1
     - +70.9, -57.0
     - -6.33
     - 28.19, 15.79

The trip point here is that of the bench's replica unit, so the slope is the
change of the outputs' level over the change of VCM. The response is not
linear over plus and minus 3 sigma, and it bends most at -40 °C.

Replica mismatch
~~~~~~~~~~~~~~~~

mac_vcm_mismatch (benches/study) measures the sigma that applies. The trip
point of the array is the level V at which the outputs draw no current when
VCM, INP, INN, OUTP and OUTN are all held at V. It takes in the 30 array
inverters and the trim cells of the code, at tap code 13, and the bench finds
it by a DC sweep of V in steps of 0.5 mV with linear interpolation. VCM of the
cell's own replica (4 units, 8 inverters) is read first with VCM free. Three
bench replicas, each with its own supply, stand for the other sizes: one
inverter, one unit (2 inverters) and eight units (16 inverters). Each figure
is the replica's level less the array's trip point, and the sigma is taken
over fixed-seed mismatch samples (seeds 1 to N, MC_MM_SWITCH on).

.. list-table::
   :header-rows: 1

   * - Replica
     - tt, k = 3, sigma (mV)
     - ff_hot, k = 2, sigma (mV)
     - ss_cold, k = 5, sigma (mV)
     - 3 sigma at ff_hot, ss_cold (mV)
   * - 1 inverter
     - 8.85
     - 7.98
     - 10.05
     - 23.9, 30.2
   * - 1 unit (2 inverters)
     - 6.13
     - 5.54
     - 6.95
     - 16.6, 20.8
   * - 4 units (8 inverters, the cell's)
     - 3.76
     - 3.35
     - 4.32
     - 10.1, 13.0
   * - 8 units (16 inverters)
     - 2.66
     - 2.39
     - 3.06
     - 7.2, 9.2
   * - the array's trip point alone
     - 1.45
     - 1.29
     - 1.70
     -

These are 200 samples at each corner (R7 to R9). The mean of the cell's
replica less the trip point is +1.40 mV at tt, -1.05 mV at ff_hot and +3.71 mV
at ss_cold, close to the nominal offsets above. The sigma follows
sqrt(1/N + 1/30) of one inverter's to within 10 %. At 200 samples a sigma is
known to about 5 %.

Seeds 1 to 40 were also run at ff_cold (k = 2) and at ss at 85 °C (k = 5)
(R13, R14). Against the same seeds of R8, the cell's replica offset at ff_cold
correlates at 1.000 and its sigma is 1.026 times as large. Against the same
seeds of R9, the figures at ss are 0.995 and 0.968. A die therefore misses the
trip point by about the same number of millivolts at both temperature ends,
and each study below applies one offset at both ends, 3 sigma of the corner
that it names.

VCM at plus and minus 3 sigma
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

mac_windows was run with vcm_offset at plus and minus 3 sigma of each replica
size, at both temperature ends (R10 to R12). The trim code stays the one chosen
at nominal VCM, because the code is set per process and supply. The best
column gives the stable code with the highest gain at that offset, which a
search on the die itself would find.

ff, 1.47 V, code 2, offsets from the sigma at ff_hot:

.. list-table::
   :header-rows: 1

   * - Replica
     - VCM offset (mV)
     - G_dm / gm2 at -40 °C
     - G_dm / gm2 at 85 °C
     - Gain at 85 °C (dB)
     - Gain at -40 °C (dB)
     - Best code at 85 °C
   * - 1 inverter
     - -23.9
     - 0.215
     - 0.929
     - 22.96
     - 35.24
     - k = 1, 23.50 dB
   * -
     - +23.9
     - 0.114
     - 0.241
     - 34.41
     - 41.63
     - k = 2
   * - 1 unit
     - -16.6
     - 0.186
     - 0.726
     - 25.21
     - 36.89
     - k = 1, 26.04 dB
   * -
     - +16.6
     - 0.126
     - 0.269
     - 33.63
     - 40.94
     - k = 2
   * - 4 units
     - -10.1
     - 0.170
     - 0.580
     - 27.22
     - 38.00
     - k = 2
   * -
     - +10.1
     - 0.136
     - 0.311
     - 32.50
     - 40.33
     - k = 2
   * - 8 units
     - -7.2
     - 0.164
     - 0.526
     - 28.10
     - 38.41
     - k = 2
   * -
     - +7.2
     - 0.141
     - 0.336
     - 31.89
     - 40.04
     - k = 2

ss, 1.33 V, code 5, offsets from the sigma at ss_cold:

.. list-table::
   :header-rows: 1

   * - Replica
     - VCM offset (mV)
     - G_dm / gm2 at -40 °C
     - G_dm / gm2 at 85 °C
     - Gain at 85 °C (dB)
     - Gain at -40 °C (dB)
     - Best code at 85 °C
   * - 1 inverter
     - -30.2
     - 0.060
     - 0.492
     - 28.06
     - 42.06
     - k = 6, 26.93 dB
   * -
     - +30.2
     - 0.016
     - 0.159
     - 37.35
     - 54.65
     - k = 6, 33.70 dB
   * - 1 unit
     - -20.8
     - 0.081
     - 0.367
     - 30.92
     - 41.03
     - k = 6, 29.27 dB
   * -
     - +20.8
     - 0.054
     - 0.163
     - 37.49
     - 45.69
     - k = 6, 33.89 dB
   * - 4 units
     - -13.0
     - 0.113
     - 0.292
     - 32.98
     - 39.88
     - k = 5
   * -
     - +13.0
     - 0.109
     - 0.173
     - 37.14
     - 41.49
     - k = 5
   * - 8 units
     - -9.2
     - 0.133
     - 0.263
     - 33.86
     - 39.36
     - k = 5
   * -
     - +9.2
     - 0.140
     - 0.181
     - 36.82
     - 40.13
     - k = 5

tt, 1.40 V, code 3, offsets from the sigma at tt:

.. list-table::
   :header-rows: 1

   * - Replica
     - VCM offset (mV)
     - G_dm / gm2 at -40 °C
     - G_dm / gm2 at 85 °C
     - Gain at 27 °C (dB)
     - Best code at 27 °C
   * - 1 inverter
     - -26.6
     - 0.110
     - 0.653
     - 31.44
     - k = 3
   * -
     - +26.6
     - 0.033
     - 0.154
     - 41.57
     - k = 4, 36.54 dB
   * - 1 unit
     - -18.4
     - 0.115
     - 0.477
     - 34.03
     - k = 3
   * -
     - +18.4
     - 0.078
     - 0.163
     - 41.14
     - k = 4, 36.39 dB
   * - 4 units
     - -11.3
     - 0.117
     - 0.366
     - 35.98
     - k = 3
   * -
     - +11.3
     - 0.101
     - 0.185
     - 40.39
     - k = 3
   * - 8 units
     - -8.0
     - 0.117
     - 0.325
     - 36.79
     - k = 3
   * -
     - +8.0
     - 0.107
     - 0.200
     - 39.92
     - k = 3

A VCM below the trip point raises the outputs, and G_dm with them, which
costs gain when hot. A VCM above it lowers the outputs and with them G_dm at
-40 °C, which costs stability when cold. At ss and -40 °C both directions
lower the ratio, because the outputs already sit 31 mV below VCM there.

With the cell's 4-unit replica the gain at ff_hot stays at 27.22 dB or more
and the rule holds at every process, but at ss and -40 °C it holds with 0.009
to spare (0.109 at +13.0 mV) and at tt with 0.001 (0.101 at +11.3 mV). A
1-unit replica loses the gain row at ff_hot (25.21 dB) and the rule at ss and
at tt. An 8-unit replica keeps 28.10 dB at ff_hot and 0.133 at ss.

Mismatch of the whole cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

As a check on the study with forced offsets, mac_windows was run with the
cell's own replica on VCM over 40 fixed-seed mismatch samples at each process
and both temperature ends (R15 to R17). Each sample is one die at both ends,
and the code is the one chosen at nominal VCM.

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - Code k
     - G_dm / gm2 at -40 °C, mean, sigma, least
     - Dies that fail the rule
     - Gain, mean, sigma, least (dB)
     - Output common mode less VCM, sigma (mV)
   * - tt, 1.40 V
     - 3
     - 0.114, 0.0079, 0.098
     - 1 of 40 (seed 20, at -40 °C)
     - 38.34, 0.61, 37.23 at 27 °C
     - 21.0 at 27 °C
   * - ss, 1.33 V
     - 5
     - 0.169, 0.0165, 0.137
     - none
     - 35.43, 0.56, 34.33 at 85 °C
     - 25.9 at -40 °C
   * - ff, 1.47 V
     - 2
     - 0.153, 0.0068, 0.138
     - none
     - 29.89, 0.68, 28.70 at 85 °C
     - 17.0 at 85 °C

Here every inverter and trim cell has its own mismatch, not only the replica,
so the ratio also moves with gm2 and with the array's gds. The results agree
with the forced offsets. At ff and ss the rule and the gain row hold on every
die, and the mean less 3 sigma of the ratio at ss and -40 °C is 0.120. At tt
the mean of 0.114 less 3 sigma is 0.090, and one die in 40 breaks the rule at
-40 °C with k = 3. A trim search on that die takes k = 4 (35.66 dB at
27 °C), which is what the gain_mismatch row does, since it repeats the search
on each sample. The same search at ss takes k = 4 on 10 of the 40 dies, with
a least gain of 34.33 dB, and k = 2 on every die at ff, with a least gain of
28.70 dB at 85 °C.

Means of holding the common mode
--------------------------------

The plan ("Meridian MAC tile", section Common mode, and DR-17) names three
means. The cell contains the first, with N = 4. The others were run on study
benches, which are never part of the cell:

- mac_cm_pair adds a common-mode pair to mac_windows, 2 self-loaded and 2
  cross-coupled unit inverters per output (4 gm_unit instances) on a supply of
  their own, with the cell's replica on VCM.
- mac_cm_loop adds a slow common-mode loop to mac_windows. It is a behavioural
  element (an ngspice B source with a gain of 1000 and a pole at 10 Hz) that
  drives VCM through 1 mOhm until the outputs' common mode equals the trip
  point of a bench replica unit plus ref_offset, the reference's own error. Its
  output is held between the rails, because below VSS the reset's tie
  switches turn on and give the operating point a second, false solution. For
  the stability rule with the loop held, the bench takes G_cm once more with
  VCM held by a source at the level the loop settled to.

The replicas of 1 and 8 units were run as forced offsets in mac_windows (see
above), since a replica changes only the sigma of VCM and the current. The
pair and the loop were run at plus and minus 3 sigma of the cell's 4-unit
replica, which also serves as the loop's reference (R18 to R23).

.. list-table::
   :header-rows: 1

   * - Means
     - Gain at ff_hot, -3 sigma, +3 sigma (dB)
     - G_dm / gm2 at ss and -40 °C, -3 sigma, +3 sigma
     - Current at tt, ff_hot (uA)
     - Stability rule at the ports
   * - replica of 1 unit (2 inverters)
     - 25.21, 33.63 (k = 2)
     - 0.081, 0.054 (k = 5)
     - 5.49, 12.24
     - unchanged
   * - replica of 4 units (8 inverters), as built
     - 27.22, 32.50 (k = 2)
     - 0.113, 0.109 (k = 5)
     - 21.97, 48.94
     - unchanged
   * - replica of 8 units (16 inverters)
     - 28.10, 31.89 (k = 2)
     - 0.133, 0.140 (k = 5)
     - 43.94, 97.88
     - unchanged
   * - common-mode pair, with the 4-unit replica
     - 24.86, 26.24 (k = 3, 25.61 nominally)
     - 0.096, 0.114 (k = 6)
     - 22.4, 48.4 for the pair
     - gm2 at the ports 3.1 to 3.3 times, g_node 25 to 27 % up
   * - slow loop (behavioural), 4-unit replica as reference
     - 30.88, 30.06 (k = 2)
     - 0.168, 0.152 with the loop held (k = 5)
     - amplifier not designed, none in the model
     - G_cm of 2.2e5 to 8.4e5 uS at 1 Hz, rule not met at any code

The replica currents are those of the bench replicas in R4 and R5, the
current of one unit times N for N = 1 and 4, and the 8-unit group's own. The
cell's replica thus draws 21.97 uA at tt and 48.94 uA at ff_hot, so an 8-unit
replica adds the same again and a 1-unit replica saves three quarters of it.

A replica changes nothing at the ports. Its size sets only the sigma of VCM
against the array's trip point and its current.

The common-mode pair cuts the response of the outputs to VCM to about a third
(at ss and -40 °C with k = 5, the outputs move -35 mV for +13.0 mV of VCM with
the pair, against -102 mV without it). But its cross-coupled half counts as
gm2 at the ports, so (G_cm - G_dm) / 2 at -40 °C is 41 to 163 uS instead of 13
to 52 uS, and the 10 % rule asks for about three times the G_dm. Its gds adds
25 to 27 % to g_node at every process, so r rises by about a quarter, as the
plan expected. With the pair the best stable codes at nominal VCM are k = 4 at
tt (31.10 dB), k = 6 at ss (30.22 dB) and k = 3 at ff (25.61 dB at 85 °C), so
the gain row fails at ff_hot even with VCM on the trip point, and at ss the
rule fails at -3 sigma (0.096).

The loop holds the outputs at its reference, so a reference error of 3 sigma
moves the outputs by 3 sigma (10 to 13 mV) and not by 7 times that. The gain
at ff_hot is 30.06 to 30.88 dB, against 30.13 dB nominally, and with the loop
held the rule gives 0.152 at ss and -40 °C. But at DC, and at the bench's
1 Hz, the loop makes G_cm at the ports 2.2e5 to 8.4e5 uS, so
(G_cm - G_dm) / 2 no longer measures gm2 and the rule reads about 2e-5 at
every code. The rule can only
be judged with the loop held, that is, with a bench that replaces the loop by
its settled VCM, which is the replica's case at that VCM. The loop also needs
an amplifier and a reference of its own, neither of which is designed, so its
current is unknown.

Choice
------

We keep the replica of 4 units (8 inverters) in the row, as built, for
21.97 uA at tt and 48.94 uA at ff_hot. At plus and minus 3 sigma it holds the
gain row at ff_hot (27.22 dB) and the stability rule at every process, with
no change to the ports or to the trim range. The margins are small at ss and
-40 °C (0.109) and at tt (0.101), and in the 40-sample run of the whole cell
k = 3 fails the rule at tt on one die. An 8-unit replica would
raise the margin at ss to 0.133 for another 22 uA at tt and 49 uA at ff_hot.
The common-mode pair fails the gain row at ff_hot and is not used. The loop
gives the best figures but needs circuits that don't exist yet, and the
specification's stability rule can't be judged at its ports.

Switch and reset settling
-------------------------

Two study decks check the transient sizing of the switches (R24, R25):

- switch_settle drives one switch slice into one unit with 3 fF on each
  switch node, its input 25 mV above VCM, and steps its enable. It prints how
  far the node is short of 25 mV 1, 3 and 6 ns after the step.
- reset_residue starts the reset cell with 0.3 V of differential on 4 pF per
  output and VCM from four replica units with 2 pF, and prints the
  differential left after 6.25 ns as a percentage of that at 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch node short by, 1 ns (mV)
     - 3 ns (mV)
     - 6 ns (mV)
     - Reset residue (%)
   * - tt
     - 0.30
     - 1.1e-05
     - 3.4e-06
     - 5.4e-09
   * - ss
     - 2.02
     - 0.0032
     - 5.4e-06
     - 1.9e-04
   * - ff_cold
     - 0.0024
     - 1.4e-06
     - 1.4e-06
     - 2.7e-06
   * - ff_hot
     - 2.7e-04
     - 2.7e-06
     - 2.7e-06
     - 5.0e-09
   * - ss_cold
     - 21.6
     - 9.32
     - 2.66
     - 0.36

At the four corners of the specification a switch node settles within 3 ns
and the reset leaves far less than 1 %. At ss and -40 °C, a crossing, both
transmission gates sit near mid-rail with little overdrive: the switch node is
still 2.7 mV short after 6 ns, so a code change carries over into the next
sub-interval there, and the reset leaves 0.36 %. The design review lists both
(BF-2, BF-3). Since every slice is the same, the lag is common to all bits.
mac_inl misses the INL row at ss and -40 °C, because the reset there leaves
most of each code's charge, so what the lag costs alone is not known
(report "Linearity and window of mac").

Layout
------

mac is drawn by meridian_mac/layout/mac.py from its blocks, each also a cell
of its own that sign-off checks alone. The switch boxes, the row and the reset
stand side by side in one band, with a routing channel on each side of the
row: the switch nodes reach the row's metal-2 buses on metal-3 tracks, and
OUTP, OUTN and VCM reach the reset the same way. The compensation block lies
under the row, mirrored so that its trim pins face right, and its outputs rise
on metal 3 straight into the row's OUTP and OUTN buses. The VCM plate stands
beside it. The two integration plates lie above the band, each fed from its
bus at three points. Metal-4 straps and metal-3 spines at both sides carry VDD
and VSS. All ports are on metal 4 at the outline (OUTP and OUTN at the top,
RST and the trim code at the right, the rest at the left), with VDD and VSS on
the left spines.

``signoff run signoff/meridian.toml`` (2026-12-22, on the commit that drew
mac) passes DRC in Magic's full rules and the KLayout deck, LVS with 443
devices and 15 ports, and extraction with 1,507 fF of wiring capacitance (C
only), for mac and for each block.

Device count and area
---------------------

The figures come from the same run. Areas are outlines.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Area (um2)
   * - gm_row (15 units, 4 replica units, 2 dummies)
     - 84
     - 765
   * - switch_boxes (15 slices)
     - 150
     - 574
   * - compensation (48 trim cells, 3 inverters)
     - 198
     - 2,401
   * - reset
     - 8
     - 296
   * - MIM plates (2 of 65.5 x 30.5 um, 1 of 31.5 x 31.5 um)
     - 3
     - 4,988 of capm
   * - mac
     - 443
     - 14,619 (147.0 x 99.45 um)

The plan budgets 4,000 um2 for the array, switch boxes, compensation and
replica, and 5,600 um2 for the capacitors. The blocks take 4,036 um2 with the
reset, and the plates 4,988 um2, so both lines hold. The outline is
5,600 um2 larger than the two together: the routing channels, the supply
straps and spines, and the space beside the compensation block, whose 75 um
width sets the lower band. The tile's line for spacing and routing is
8,400 um2 for the MAC and the register file together, so mac must shrink
before the tile is drawn (BF-4 of the design review).

Runs
----

Every run was made on 2026-12-22 from the project's root, with the command
``signoff sim signoff/characterisation.toml`` followed by what the table
gives.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench and options
   * - R1
     - ``mac_windows --schematic --corner tt --at temp=-40,27,85 -j 2``
   * - R2
     - ``mac_windows --schematic --corner ss --at temp=-40,85 -j 2``
   * - R3
     - ``mac_windows --schematic --corner ff_hot --at temp=-40,85 -j 2``
   * - R4
     - ``mac_vcm_mismatch --schematic --corner tt --at trim_code=3 -j 1``
   * - R5
     - ``mac_vcm_mismatch --schematic --corner ff_hot --at trim_code=2 -j 1``
   * - R6
     - ``mac_vcm_mismatch --schematic --corner ss_cold --at trim_code=5 -j 1``
   * - R7
     - ``mac_vcm_mismatch --schematic --corner tt --at trim_code=3 --samples 200 -j 2``
   * - R8
     - ``mac_vcm_mismatch --schematic --corner ff_hot --at trim_code=2 --samples 200 -j 2``
   * - R9
     - ``mac_vcm_mismatch --schematic --corner ss_cold --at trim_code=5 --samples 200 -j 2``
   * - R10
     - ``mac_windows --schematic --corner ff_hot --at temp=-40,85 --at
       vcm_offset=-0.0239,-0.0166,-0.0101,-0.0072,0.0072,0.0101,0.0166,0.0239 -j 2``
   * - R11
     - ``mac_windows --schematic --corner ss --at temp=-40,85 --at
       vcm_offset=-0.0302,-0.0208,-0.0130,-0.0092,0.0092,0.0130,0.0208,0.0302 -j 2``
   * - R12
     - ``mac_windows --schematic --corner tt --at temp=-40,27,85 --at
       vcm_offset=-0.0266,-0.0184,-0.0113,-0.0080,0.0080,0.0113,0.0184,0.0266 -j 2``
   * - R13
     - ``mac_vcm_mismatch --schematic --corner ff_cold --at trim_code=2 --samples 40 -j 2``
   * - R14
     - ``mac_vcm_mismatch --schematic --corner ss --at trim_code=5 --samples 40 -j 2``
   * - R15
     - ``mac_windows --schematic --corner tt --at temp=-40,27,85 --samples 40 -j 2``
   * - R16
     - ``mac_windows --schematic --corner ss --at temp=-40,85 --samples 40 -j 2``
   * - R17
     - ``mac_windows --schematic --corner ff_hot --at temp=-40,85 --samples 40 -j 2``
   * - R18
     - ``mac_cm_pair --schematic --corner tt --at temp=-40,27,85 --at vcm_offset=-0.0113,0,0.0113 -j 2``
   * - R19
     - ``mac_cm_pair --schematic --corner ss --at temp=-40,85 --at vcm_offset=-0.0130,0,0.0130 -j 2``
   * - R20
     - ``mac_cm_pair --schematic --corner ff_hot --at temp=-40,85 --at vcm_offset=-0.0101,0,0.0101 -j 2``
   * - R21
     - ``mac_cm_loop --schematic --corner tt --at temp=-40,27,85 --at ref_offset=-0.0113,0,0.0113 -j 2``
   * - R22
     - ``mac_cm_loop --schematic --corner ss --at temp=-40,85 --at ref_offset=-0.0130,0,0.0130 -j 2``
   * - R23
     - ``mac_cm_loop --schematic --corner ff_hot --at temp=-40,85 --at ref_offset=-0.0101,0,0.0101 -j 2``
   * - R24
     - ``switch_settle --schematic --corner tt,ss,ff_cold,ff_hot,ss_cold -j 2``
   * - R25
     - ``reset_residue --schematic --corner tt,ss,ff_cold,ff_hot,ss_cold -j 2``

The offsets of R10 to R12 are 3 sigma of each replica size from R7 to R9,
rounded to 0.1 mV. vcm_offset=0 in R18 to R20 is the unforced case, with the
cell's replica on VCM.

The MIM plates of mac changed shape, at about the same area, after R1 to R3
and R7 had run. R1 to R3 were run again on the later netlist and printed the
same figures to every digit, because neither a DC operating point nor an AC
analysis at 1 Hz sees the capacitors. R7 was not run again.

Not run
-------

- Nothing was run on the extracted netlist of mac. The replica's advantage of
  standing in the row (that it follows the array's gradient) is not in these
  figures, because schematic mismatch has no gradient.
- The crossings other than ss at -40 °C were not run: ff at 1.33 V, sf and fs,
  and ss and ff with the opposite R and C. The trim code is chosen per process
  and supply, so each of them may need a window of its own.
- The trim cell alone (its fraction of a unit and its trip point at the unit's
  trip point) was not measured again. The figures above are taken at the ports,
  at the outputs' own level.
- The common-mode pair was run in one size only (2 + 2 per side), and the pair
  and the loop were not run with mismatch.
- The loop is behavioural. No amplifier or reference for it was designed, and
  its own stability and settling were not studied.
- Transient behaviour (mac_inl, mac_window, the reset and the kick on VCM) is
  not part of this note.
