Unit transconductor operating point
===================================

The unit transconductor gm_unit is a pair of inverters with NMOS nfet_01v8_lvt
0.42/1.0 um and PMOS pfet_01v8_lvt 0.42/0.35 um. Inverter A is driven by A and
drives OUTN, inverter B is driven by B and drives OUTP. The row gm_row holds 15
units, 2^q of them for bit q, on shared outputs. This note gives the operating
point of one inverter at the four corners and the bit and code currents of the
row, and compares them with the sizing table of the plan ("Meridian MAC tile",
section MAC, Transconductor array).

The tables of the first sections come from the schematic netlists written by
the Hdl21 generators (build/spice), with ngspice 45 on the combined SKY130
models, run on 2026-12-22. The last section gives the same benches on the
extracted netlists, from sign-off, with the row's mismatch run. No supply sweep
was run.

Benches
-------

unit_op holds a replica unit with each input on its own output, whose inverter
A sets the trip point V_C. A second unit has its A input and its OUTN output
held at V_C through sources that follow the replica. Its inverter B is switched
off (B on VSS), and the unit has a supply source of its own, so the supply
current is that of inverter A alone plus the leakage of one off NMOS. gm and
gds are small-signal values at the operating point (an AC analysis at 1 Hz with
the stimulus on the input, then on the output).

gm_weights holds gm_row with OUTP and OUTN held at V_C of a replica unit. A
driven bit has A at V_C + 25 mV and B at V_C - 25 mV, and every other input is
parked at V_C. Each bit is driven alone, and then every code is applied with
bit 1 driven crossed, as its switch box connects it. A current is the one that
the row drives out of OUTP less the one it drives out of OUTN, so a bit driven
the normal way gives a positive current. The code currents are placed on the
values -2 to 13 of the tap table, and INL and DNL are taken against the line
through the values -2 and 13, with LSB = (I(13) - I(-2)) / 15.

Operating point at the four corners
-----------------------------------

Each corner was run with ``signoff sim signoff/meridian.toml unit_op --corner
CORNER --schematic -j 1``, where CORNER is tt, ss, ff_cold or ff_hot, at the
supply and temperature of the corner table. The plan's values are rounded to
two or three digits, and gm/gds to a whole number, so the differences below
are within that rounding (the 3.45 % of gm/gds at ff_hot is 12.41 against 12).

.. list-table::
   :header-rows: 1

   * - Corner
     -
     - V_C (V)
     - I (uA)
     - gm (uS)
     - gds (uS)
     - gm/gds
   * - tt
     - this run
     - 0.7568
     - 3.777
     - 42.56
     - 2.142
     - 19.87
   * -
     - plan
     - 0.757
     - 3.8
     - 42.6
     - 2.14
     - 20
   * -
     - difference (%)
     - -0.02
     - -0.60
     - -0.08
     - +0.11
     - -0.66
   * - ss
     - this run
     - 0.7197
     - 2.291
     - 27.79
     - 1.224
     - 22.70
   * -
     - plan
     - 0.72
     - 2.3
     - 27.8
     - 1.22
     - 23
   * -
     - difference (%)
     - -0.04
     - -0.41
     - -0.03
     - +0.35
     - -1.30
   * - ff_cold
     - this run
     - 0.7856
     - 6.023
     - 66.22
     - 3.532
     - 18.75
   * -
     - plan
     - 0.786
     - 6.0
     - 66.2
     - 3.53
     - 19
   * -
     - difference (%)
     - -0.06
     - +0.38
     - +0.03
     - +0.06
     - -1.33
   * - ff_hot
     - this run
     - 0.8354
     - 7.644
     - 56.48
     - 4.550
     - 12.41
   * -
     - plan
     - 0.836
     - 7.6
     - 56.4
     - 4.55
     - 12
   * -
     - difference (%)
     - -0.07
     - +0.58
     - +0.15
     - +0.00
     - +3.45

Note that the NMOS length of 1.0 um lies on the edge between two bins of the
nfet_01v8_lvt model, and that the bin taken depends on how the length is
written in the netlist. The same deck with the sizes written as plain numbers,
where the generators write them in quotes, gives a gm 0.06 % higher at ss,
0.05 % lower at ff_cold, 0.10 % lower at ff_hot and the same at tt. An extracted netlist can
therefore differ from the schematic by this much before any parasitic counts.

Row weights at tt
-----------------

These come from ``signoff sim signoff/meridian.toml gm_weights --corner tt
--schematic -j 1``, whose post step computes INL and DNL from the code
currents.

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - Current (uA)
   * - 0
     - 1
     - 2.1280
   * - 1
     - 2
     - 4.2560
   * - 2
     - 4
     - 8.5121
   * - 3
     - 8
     - 17.024

The LSB is 2.1280 uA. INL and DNL are both 3.8e-10 LSB, which is the
numerical floor. With the outputs held, each code current is a sum of unit
currents, and every unit of the schematic is the same, so only mismatch and
layout can move these figures. The other three corners gave INL and DNL below
4e-10 LSB as well.

Hand comparison
---------------

Each unit of bit 3 has two inverters, and each sees 25 mV. Inverter A (input
at V_C + 25 mV) sinks gm x 25 mV more from OUTN, and inverter B (input at
V_C - 25 mV) sources gm x 25 mV more into OUTP, so the difference OUTP - OUTN
is 2 x gm x 25 mV = gm x 50 mV for one unit. For the eight units of bit 3 at
tt this is 8 x 42.564 uS x 50 mV = 17.026 uA, against the 17.024 uA of the
row, a ratio of 0.99991. The small rest is the third-order term of the
inverters over 25 mV, which the small-signal gm leaves out.

The same comparison runs as the pytest test_msb_current_against_unit_gm (mark
sim). It runs both benches at tt on the schematic and requires a ratio within
15 % of 1, so a factor of 2 or a reversed sign fails it.

On the extracted netlists
-------------------------

``signoff run signoff/meridian.toml`` (2026-12-22, the run that ended SIGNOFF
OPEN for the first commit of the row) ran both benches on Magic's C-only
extraction of gm_unit and gm_row, through the stretch rows unit_gm_over_gds,
row_inl, row_dnl and row_dnl_mismatch. The figures are in
build/signoff/meridian/spec of that run.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_C (V)
     - I (uA)
     - gm (uS)
     - gds (uS)
     - gm/gds
   * - tt
     - 0.7568
     - 3.777
     - 42.56
     - 2.142
     - 19.87
   * - ss
     - 0.7197
     - 2.290
     - 27.81
     - 1.224
     - 22.73
   * - ff_cold
     - 0.7856
     - 6.021
     - 66.19
     - 3.534
     - 18.73
   * - ff_hot
     - 0.8355
     - 7.641
     - 56.43
     - 4.551
     - 12.40

A DC operating point does not see wiring capacitance, so these differ from the
schematic only through the bin edge noted above. The nominal INL and DNL of
the row stay at the numerical floor (at most 6.7e-10 LSB, at ss).

Over 40 fixed-seed mismatch samples at tt, the static DNL of the row (largest
step error of the 16 codes) has a mean of 0.072 LSB and a standard deviation
of 0.044 LSB. Mean plus three sigma is 0.204 LSB and the worst sample is 0.211
LSB, against the plan's estimate of 0.07 LSB sigma and 0.21 LSB at 3 sigma for
the 5 to 6 step. This is the static DNL of the row alone. The specification's
dnl row is measured on the whole MAC by mac_inl in the next step.

At the crossings
----------------

unit_op was also run once on the extracted gm_unit at the crossings of the
plan's operating conditions, with ``signoff sim CONFIG unit_op --corner CORNER
--samples 0 -j 1`` (2026-12-22). CONFIG was a scratch configuration that
includes signoff/meridian.toml and adds these corners. It is not committed,
because the crossings are judged with the MAC's own shortest bench once the MAC
exists. sf and fs were run at 27 °C. R and C do not reach a DC operating point,
so the two runs with the opposite R and C only repeat ss and ff_hot.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - Temperature (°C)
     - V_C (V)
     - I (uA)
     - gm (uS)
     - gds (uS)
     - gm/gds
   * - ss
     - 1.33
     - -40
     - 0.6706
     - 0.906
     - 21.53
     - 0.656
     - 32.8
   * - ff
     - 1.33
     - 85
     - 0.7723
     - 5.683
     - 48.05
     - 3.986
     - 12.06
   * - sf
     - 1.33
     - 27
     - 0.6317
     - 1.997
     - 31.63
     - 1.339
     - 23.6
   * - sf
     - 1.40
     - 27
     - 0.6635
     - 2.616
     - 36.77
     - 1.592
     - 23.1
   * - sf
     - 1.47
     - 27
     - 0.6955
     - 3.329
     - 41.90
     - 1.855
     - 22.6
   * - fs
     - 1.33
     - 27
     - 0.8113
     - 4.060
     - 41.31
     - 2.989
     - 13.8
   * - fs
     - 1.40
     - 27
     - 0.8408
     - 4.855
     - 45.62
     - 3.237
     - 14.1
   * - fs
     - 1.47
     - 27
     - 0.8708
     - 5.732
     - 50.01
     - 3.490
     - 14.3

Two crossings matter for the compensation of the next step. ff at 85 °C and
1.33 V has the lowest gm/gds of all (12.06, against 12.40 at ff_hot), and fs
at 27 °C is nearly as low (13.8 to 14.3) with a trip point 85 mV above tt. The
gm2 - gm3 window of the trim must be worked out at both, and the trim's range
checked there, before the MAC's corners count as closed.
