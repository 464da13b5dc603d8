Unit transconductor operating point
===================================

The unit transconductor gm_unit is a pair of inverters with NMOS nfet_01v8_lvt
0.42/1.0 um and PMOS pfet_01v8_lvt 0.42/0.45 um. Inverter A is driven by A and
drives OUTN, inverter B is driven by B and drives OUTP. The row gm_row holds 15
units, 2^q of them for bit q, on shared outputs, and four replica units with
every input on its own output, which give VCM. This note gives the operating
point of one inverter at the four corners and at both temperature ends of each
process, the bit and code currents of the row with their mismatch, and the unit
at the crossings of the operating conditions. The figures are compared with
the sizing table of the plan ("Meridian MAC tile", section MAC, Transconductor
array), whose column for PMOS L 0.45 um is the unit described here.

The PMOS was lengthened from 0.35 um to 0.45 um after finding DR-13 of the
design review of the architecture. The last sections give the reason, with
both lengths side by side, and what a longer PMOS would do.

Every run below was made on 2026-12-22 with ngspice 45 on the combined SKY130
models, through ``signoff sim`` from the project's root. With ``--schematic``
the decks use the netlists written by the Hdl21 generators (build/spice).
Without it, signoff extracts gm_unit and gm_row from build/gds with Magic (C
only) and runs the same decks on the extracted netlists. None of these runs is
a sign-off.

Benches
-------

unit_op holds a replica unit with each input on its own output, whose inverter
A sets the trip point V_C. A second unit has its A input and its OUTN output
held at V_C through sources that follow the replica. Its inverter B is switched
off (B on VSS), and the unit has a supply source of its own, so the supply
current is that of inverter A alone plus the leakage of one off NMOS. gm and
gds are small-signal values at the operating point (an AC analysis at 1 Hz with
the stimulus on the input, then on the output).

gm_weights holds gm_row with OUTP and OUTN held at V_C, the trip point that
the row's own replica units give on VCM. (The runs below were made while the
bench took V_C from a separate replica unit, before the replica units joined
the row. On the schematic at tt the bench with the row's replica gives the
same bit currents to five digits, 1.7938, 3.5877, 7.1753 and 14.351 uA, with
``signoff sim signoff/meridian.toml gm_weights --corner tt --schematic
--samples 0 -j 1``, 2026-12-22.) A
driven bit has A at V_C + 25 mV and B at V_C - 25 mV, and every other input is
parked at V_C. Each bit is driven alone, and then every code is applied with
bit 1 driven crossed, as its switch box connects it. A current is the one that
the row drives out of OUTP less the one it drives out of OUTN, so a bit driven
the normal way gives a positive current. The code currents are placed on the
values -2 to 13 of the tap table, and INL and DNL are taken against the line
through the values -2 and 13, with LSB = (I(13) - I(-2)) / 15.

Operating point at the four corners
-----------------------------------

Each corner was run on the schematic with ``signoff sim signoff/meridian.toml
unit_op --corner CORNER --schematic -j 1``, where CORNER is tt, ss, ff_cold or
ff_hot, at the supply and temperature of the corner table (2026-12-22). The
plan gives I, gm and gm/gds for this unit, rounded to three digits, so V_C and
gds have no plan value.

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
     - 0.7124
     - 2.746
     - 35.88
     - 1.117
     - 32.13
   * -
     - plan
     -
     - 2.75
     - 35.9
     -
     - 32.1
   * -
     - difference (%)
     -
     - -0.13
     - -0.05
     -
     - +0.10
   * - ss
     - this run
     - 0.6748
     - 1.631
     - 23.13
     - 0.5727
     - 40.39
   * -
     - plan
     -
     - 1.63
     - 23.1
     -
     - 40.5
   * -
     - difference (%)
     -
     - +0.04
     - +0.15
     -
     - -0.27
   * - ff_cold
     - this run
     - 0.7411
     - 4.366
     - 55.93
     - 1.948
     - 28.72
   * -
     - plan
     -
     - 4.37
     - 55.9
     -
     - 28.7
   * -
     - difference (%)
     -
     - -0.09
     - +0.06
     -
     - +0.07
   * - ff_hot
     - this run
     - 0.7870
     - 6.117
     - 50.69
     - 2.608
     - 19.44
   * -
     - plan
     -
     - 6.12
     - 50.6
     -
     - 19.4
   * -
     - difference (%)
     -
     - -0.04
     - +0.18
     -
     - +0.20

Every figure but two rounds to the plan's value. The gm/gds at ss (40.39
against 40.5) and the gm at ff_hot (50.69 against 50.6) are one step of the
last digit off. On the extracted unit both round to the plan's value, and the
cause is the drain and source junctions (see On the extracted netlists).

The row unit_gm_over_gds (at least 12, stretch) is met at every corner. Its
lowest value is 19.44 at ff_hot, against 12.41 for the first unit.

At the temperature ends
-----------------------

The plan's table gives one inverter at both temperature ends of each process.
These rows come from three schematic runs on 2026-12-22:

- ``signoff sim signoff/meridian.toml unit_op --corner tt --at temp=-40,27,85 --schematic -j 1``
- ``signoff sim signoff/meridian.toml unit_op --corner ss --at temp=-40,85 --schematic -j 1``
- ``signoff sim signoff/meridian.toml unit_op --corner ff_cold --at temp=-40,85 --schematic -j 1``

ff_cold is ff at 1.47 V, so its run at 85 °C differs from ff_hot only in R and
C, which a DC operating point does not see. The rows at a corner's own
temperature repeat the table above to every printed digit.

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - T (°C)
     - I (uA)
     - plan
     - diff. (%)
     - gm (uS)
     - plan
     - diff. (%)
     - gm/gds
     - plan
     - diff. (%)
   * - tt, 1.40 V
     - -40
     - 1.865
     - 1.87
     - -0.26
     - 33.96
     - 34.0
     - -0.13
     - 37.37
     - 37.4
     - -0.08
   * -
     - 27
     - 2.746
     - 2.75
     - -0.13
     - 35.88
     - 35.9
     - -0.05
     - 32.13
     - 32.1
     - +0.10
   * -
     - 85
     - 3.460
     - 3.46
     - -0.01
     - 36.30
     - 36.3
     - -0.01
     - 26.75
     - 26.8
     - -0.18
   * - ss, 1.33 V
     - -40
     - 0.5079
     - 0.51
     - -0.42
     - 14.67
     - 14.7
     - -0.21
     - 52.95
     - 53.0
     - -0.10
   * -
     - 85
     - 1.631
     - 1.63
     - +0.04
     - 23.13
     - 23.1
     - +0.15
     - 40.39
     - 40.5
     - -0.27
   * - ff, 1.47 V
     - -40
     - 4.366
     - 4.37
     - -0.09
     - 55.93
     - 55.9
     - +0.06
     - 28.72
     - 28.7
     - +0.07
   * -
     - 85
     - 6.117
     - 6.12
     - -0.04
     - 50.69
     - 50.6
     - +0.18
     - 19.44
     - 19.4
     - +0.20

gm/gds falls with temperature at every process, and ff at 85 °C is the lowest
of the seven. At ss and -40 °C the inverter draws 0.508 uA with gm/I of 28.9
per volt, the plan's 0.51 uA and 29 per volt.

Row weights at tt
-----------------

These come from ``signoff sim signoff/meridian.toml gm_weights --corner tt
--schematic -j 1`` (2026-12-22), whose post step computes INL and DNL from the
code currents. The same command also ran the 40 mismatch samples (see
Mismatch).

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - Current (uA)
   * - 0
     - 1
     - 1.7938
   * - 1
     - 2
     - 3.5877
   * - 2
     - 4
     - 7.1753
   * - 3
     - 8
     - 14.351

The LSB is 1.7938 uA, 15.7 % below the 2.1280 uA of the first unit, in step
with the unit's gm. INL and DNL are 2.6e-10 and 2.4e-10 LSB, which is the
numerical floor. With the outputs held, each code current is a sum of unit
currents, and every unit of the schematic is the same, so only mismatch and
layout can move these figures.

The other three corners were run nominally, on the schematic and on the
extracted row, with ``signoff sim signoff/meridian.toml gm_weights --corner
CORNER [--schematic] --samples 0 -j 1`` (2026-12-22). The tt row comes from
the run above and its extracted twin (see Mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB, schematic (uA)
     - LSB, extracted (uA)
     - Largest INL or DNL (LSB)
   * - tt
     - 1.7938
     - 1.7938
     - 4.8e-10
   * - ss
     - 1.1565
     - 1.1570
     - 3.7e-10
   * - ff_cold
     - 2.7963
     - 2.7952
     - 3.3e-10
   * - ff_hot
     - 2.5343
     - 2.5321
     - 2.6e-10

Hand comparison
---------------

Each unit of bit 3 has two inverters, and each sees 25 mV. Inverter A (input
at V_C + 25 mV) sinks gm x 25 mV more from OUTN, and inverter B (input at
V_C - 25 mV) sources gm x 25 mV more into OUTP, so the difference OUTP - OUTN
is 2 x gm x 25 mV = gm x 50 mV for one unit. For the eight units of bit 3 at
tt this is 8 x 35.881 uS x 50 mV = 14.352 uA, against the 14.351 uA of the
row, a ratio of 0.99988. The small rest is the third-order term of the
inverters over 25 mV, which the small-signal gm leaves out. The same
comparison gives 0.99982 at ss, 0.99987 at ff_cold and 0.99990 at ff_hot, from
the schematic runs of the two tables above. The extracted row gives the same
14.351 uA at tt.

The comparison also runs as the pytest test_msb_current_against_unit_gm (mark
sim), which runs both benches at tt on the schematic and requires a ratio
within 15 % of 1, so a factor of 2 or a reversed sign fails it. With the
resized unit, ``.venv/bin/python -m pytest -q tests/test_weights_hand.py``
passed (1 passed, 2026-12-22).

On the extracted netlists
-------------------------

The four corners were run on Magic's C-only extraction of gm_unit with
``signoff sim signoff/meridian.toml unit_op --corner CORNER -j 1``
(2026-12-22). The last column compares gm/gds with the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_C (V)
     - I (uA)
     - gm (uS)
     - gds (uS)
     - gm/gds
     - against schematic (%)
   * - tt
     - 0.7124
     - 2.746
     - 35.88
     - 1.117
     - 32.13
     - 0.00
   * - ss
     - 0.6748
     - 1.630
     - 23.14
     - 0.5721
     - 40.45
     - +0.15
   * - ff_cold
     - 0.7412
     - 4.365
     - 55.91
     - 1.949
     - 28.68
     - -0.12
   * - ff_hot
     - 0.7871
     - 6.115
     - 50.65
     - 2.609
     - 19.41
     - -0.13

The temperature ends were run on the extracted unit with the commands of the
schematic table without ``--schematic`` (2026-12-22).

.. list-table::
   :header-rows: 1

   * - Process, VDD
     - T (°C)
     - I (uA)
     - plan
     - diff. (%)
     - gm (uS)
     - plan
     - diff. (%)
     - gm/gds
     - plan
     - diff. (%)
   * - tt, 1.40 V
     - -40
     - 1.865
     - 1.87
     - -0.26
     - 33.96
     - 34.0
     - -0.13
     - 37.37
     - 37.4
     - -0.08
   * -
     - 27
     - 2.746
     - 2.75
     - -0.13
     - 35.88
     - 35.9
     - -0.05
     - 32.13
     - 32.1
     - +0.10
   * -
     - 85
     - 3.460
     - 3.46
     - -0.01
     - 36.30
     - 36.3
     - -0.01
     - 26.75
     - 26.8
     - -0.18
   * - ss, 1.33 V
     - -40
     - 0.5079
     - 0.51
     - -0.41
     - 14.67
     - 14.7
     - -0.19
     - 53.00
     - 53.0
     - +0.01
   * -
     - 85
     - 1.630
     - 1.63
     - +0.01
     - 23.14
     - 23.1
     - +0.19
     - 40.45
     - 40.5
     - -0.11
   * - ff, 1.47 V
     - -40
     - 4.365
     - 4.37
     - -0.11
     - 55.91
     - 55.9
     - +0.02
     - 28.68
     - 28.7
     - -0.06
   * -
     - 85
     - 6.115
     - 6.12
     - -0.07
     - 50.65
     - 50.6
     - +0.09
     - 19.41
     - 19.4
     - +0.07

On the extracted unit every figure rounds to the plan's value. A DC operating
point does not see wiring capacitance, so the small differences from the
schematic come from the devices alone. The extracted netlist gives each device
Magic's drain and source areas and perimeters (ad, as, pd, ps), which the
schematic leaves at the model's default. With those four parameters deleted
from the extracted decks of ss and ff_hot, ngspice gives the schematic's
figures to every printed digit, so the junctions account for the whole
difference. At tt they change nothing that is printed. Writing the schematic's
sizes as plain numbers in place of quoted ones changes nothing at any of the
four corners for this unit.

Mismatch
--------

The 40 fixed-seed mismatch samples of gm_weights at tt were run on the
extracted row with ``signoff sim signoff/meridian.toml gm_weights --corner tt
--samples 40 -j 2`` (2026-12-22). The schematic figures come from the run of
the row weights above. The DNL of a sample is the largest step error of its
16 codes, and row_dnl_mismatch (at most 0.5 LSB, stretch) judges mean plus
three sigma.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Mean DNL (LSB)
     - Sigma (LSB)
     - Mean + 3 sigma (LSB)
     - Worst sample (LSB)
     - Output offset at code 0, sigma (uA)
   * - extracted
     - 0.0758
     - 0.0407
     - 0.198
     - 0.205 (seed 17)
     - 1.61
   * - schematic
     - 0.0750
     - 0.0339
     - 0.177
     - 0.147 (seed 9)
     - 1.55

The two sets of samples are not paired seed by seed (the correlation of their
DNL values is -0.03), so the difference in sigma is within what 40 samples
resolve, about 11 % of sigma. The first unit gave a mean of 0.072 LSB, a sigma
of 0.044 LSB, 0.204 LSB at three sigma and 0.211 LSB worst (extracted, in the
``signoff run signoff/meridian.toml`` of the row's first commit, 2026-12-22),
against the plan's estimate of 0.07 LSB sigma and 0.21 LSB at three sigma.
The resized unit leaves these figures where they were. The LSB itself varies by 0.90 % (sigma)
over the extracted samples.

The output offset is the current OUTP - OUTN with every input at V_C. If the
30 inverters of the row are independent, 1.61 uA is about 0.29 uA per
inverter, against the plan's 0.40 uA for the first unit.

With the four replica units in the row, the draws fall on other devices, and
``signoff run signoff/meridian.toml`` (2026-12-22, on the extracted row of the
commit that drew mac) gives 0.174 LSB for mean plus three sigma. The other
figures of the table were not taken again.

This is the static DNL of the row alone. The specification's dnl row is
measured on the whole MAC by mac_inl in the next step.

At the crossings
----------------

unit_op was also run once on the extracted gm_unit at the crossings of the
plan's operating conditions, with ``signoff sim CONFIG unit_op --corner CORNER
--samples 0 -j 1`` (2026-12-22). CONFIG was a scratch configuration in build/
that includes signoff/meridian.toml and adds these corners. It is not
committed, because the crossings are judged with the MAC's own benches once
the MAC exists. sf and fs were run at 27 °C with nominal R and C.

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
     - 0.6330
     - 0.5079
     - 14.67
     - 0.2768
     - 53.00
   * - ff
     - 1.33
     - 85
     - 0.7264
     - 4.430
     - 42.61
     - 2.198
     - 19.39
   * - sf
     - 1.33
     - 27
     - 0.5886
     - 1.303
     - 24.43
     - 0.6692
     - 36.52
   * - sf
     - 1.40
     - 27
     - 0.6192
     - 1.778
     - 29.33
     - 0.8172
     - 35.90
   * - sf
     - 1.47
     - 27
     - 0.6500
     - 2.342
     - 34.24
     - 0.9737
     - 35.16
   * - fs
     - 1.33
     - 27
     - 0.7695
     - 3.055
     - 35.92
     - 1.523
     - 23.59
   * - fs
     - 1.40
     - 27
     - 0.7980
     - 3.723
     - 40.09
     - 1.693
     - 23.68
   * - fs
     - 1.47
     - 27
     - 0.8268
     - 4.470
     - 44.35
     - 1.868
     - 23.74

The same configuration ran ss at 85 °C with low R and C and ff_hot with high R
and C. Both repeat ss and ff_hot to every printed digit, because R and C do
not reach a DC operating point.

ff at 85 °C and 1.33 V has the lowest gm/gds of all (19.39, against 19.41 at
ff_hot on the same extraction), so the supply hardly moves the ff window of
the trim. fs is no longer close to it (23.6 to 23.7). The trip point spreads
from 0.589 V (sf, 1.33 V) to 0.827 V (fs, 1.47 V), and at 1.40 V fs lies 86 mV
above tt and sf 93 mV below. ss at -40 °C has the least current and the
highest gm/gds. The gm2/gm3 windows of the trim must still be taken at these
crossings with mac_gain before the MAC's corners count as closed.

Why the PMOS is 0.45 um
-----------------------

At ff the first unit (PMOS 0.42/0.35 um) left the trim no code that is stable
at -40 °C and gives 26 dB at 85 °C. Both lengths were run with the three
commands of the temperature ends on the schematic (2026-12-22), the 0.35 um
unit in a copy of the project with only the PMOS length changed. The table
gives ff at 1.47 V.

.. list-table::
   :header-rows: 1

   * - PMOS L (um)
     - Temperature (°C)
     - I (uA)
     - gm (uS)
     - gm/gds
   * - 0.35
     - -40
     - 6.023
     - 66.22
     - 18.75
   * -
     - 85
     - 7.644
     - 56.48
     - 12.41
   * - 0.45
     - -40
     - 4.366
     - 55.93
     - 28.72
   * -
     - 85
     - 6.117
     - 50.69
     - 19.44

With the plan's g_node of 17 gds, r = g_node / gm is 0.907 and 1.370 for the
first unit, which left gm2 - gm3 a window of 0.72 to 0.76 units. The 0.45 um
unit gives r = 0.592 at -40 °C and 0.875 at 85 °C, so with gm2 = 1 unit, 26 dB
at 85 °C needs d of at least 0.225 and stability at -40 °C allows d up to
0.492. The other rows of the 0.35 um run match the plan's column for that
length, and the gm at ff and 85 °C is again one step of the last digit off on
the schematic (56.48 against 56.4).

Other PMOS lengths
------------------

The same three runs were made in two more copies of the project, with the unit
PMOS at 0.42/0.6 um and 0.42/1.0 um (schematic, 2026-12-22). The last column
is the plan's estimate of the gain without compensation at ff and 85 °C, 13 gm
/ (17 gds), which is the gain row under the gm3 = gm2 fault.

.. list-table::
   :header-rows: 1

   * - PMOS L (um)
     - gm at tt (uS)
     - against 0.45 um (%)
     - I at ss, -40 °C (uA)
     - gm/I at ss, -40 °C (1/V)
     - gm/gds at ff, -40 °C
     - gm/gds at ff, 85 °C
     - 13 gm / (17 gds) at ff, 85 °C (dB)
   * - 0.35
     - 42.56
     - +18.6
     - 0.906
     - 23.8
     - 18.75
     - 12.41
     - 19.5
   * - 0.45
     - 35.88
     - 0
     - 0.508
     - 28.9
     - 28.72
     - 19.44
     - 23.4
   * - 0.6
     - 29.77
     - -17.0
     - 0.311
     - 32.6
     - 42.87
     - 29.78
     - 27.2
   * - 1.0
     - 22.30
     - -37.8
     - 0.176
     - 35.6
     - 68.89
     - 49.38
     - 31.5

The measurement follows the plan. At 1.0 um gm/gds at ff and 85 °C is 49.4
(the plan's 50), gm at tt is 38 % lower (the plan's 40 %), and at ss and -40
°C the inverter draws 0.176 uA with gm/I of 35.6 per volt, close to weak
inversion (the plan's 0.18 uA and 36 per volt). 0.6 um lies between and trades
17 % of gm at tt, and 31 % at ss and -40 °C, for about 50 % more gm/gds at ff.
No length is better on every count, so the measurement gives no reason to move
from 0.45 um, and we keep it.

Note that at 0.6 um the estimated gain without compensation at ff and 85 °C
is already above 26 dB. The gm3 = gm2 fault entry expects the gain row to
fail, and by the same estimate from the tables above ff_hot is the only corner
where the 0.45 um unit fails it (23.4 dB, against 26.8 dB at ff_cold and more
elsewhere). A move to 0.6 um or longer would therefore also need that entry
reconsidered.

Not run
-------

- No full ``signoff run``. The extracted figures come from ``signoff sim``,
  which extracts gm_unit and gm_row itself.
- Mismatch was run at tt only, and only for gm_weights. unit_op was not run
  with mismatch.
- The four corners were not swept in supply, apart from the crossings.
- The crossings were run nominally and for unit_op alone. ff at -40 °C and
  1.33 V, ss at 1.47 V, and sf and fs away from 27 °C were not run.
- The PMOS lengths 0.35, 0.6 and 1.0 um were run on the schematic alone,
  without layout, extraction or mismatch, and without gm_weights.
- The trim windows above use the plan's rule with g_node = 17 gds. They were
  not measured, because the gm2/gm3 pair and mac_gain do not exist yet.
