Linearity and window of mac
===========================

mac integrates the differential input onto its two output capacitors with a
transconductance set by the tap code. This note gives how closely the charge
follows the code (INL and DNL over the 16 codes), the error when the code
changes every sub-interval, and what a whole 150 ns window does: the offset
with every input parked, the charge of a window of the tap vector, and what
the reset leaves of it. It also records two changes that these benches forced
on the layout.

Every figure below comes from ``signoff run signoff/meridian.toml`` of
2026-12-23 (S1 under Runs) on the netlist that sign-off extracts from the
layout with capacitance only, unless a run is named.

Benches
-------

Both benches first run the trim search of mac_gain (benches/trim_search.ngs)
and take the code that ``python3 -m meridian_mac.bench.trim`` chooses, so each
corner, supply and mismatch sample integrates at its own trim code. The deck
then opens the source that held the outputs together, applies 50 mV
differential around VCM and runs the transient. RST and B[3:0] are PWL
sources written by ``python3 -m meridian_mac.bench.stimulus`` with 0.1 ns edges on
the 6.25 ns grid. The transient takes steps of at most 0.25 ns at reltol
1e-3. The differential output at every boundary goes to boundaries.txt, and
``python3 -m meridian_mac.bench.measure`` works out the figures after the run.

mac_inl resets for two sub-intervals, then integrates each of the 16 codes for
12.5 ns after a 6.25 ns reset. The codes run in the value order 13, -2, 12,
-1, ..., 6, 5, so that high and low alternate and a reset that leaves part of
the previous charge shows as INL. The output at the end of each integration
is the code's charge (C cancels). INL and DNL are taken against the line
through values -2 and 13, with LSB = (Q(13) - Q(-2)) / 15. After the 16 codes
come three sub-intervals of code 5, three of code 6 and eight that alternate
between 5 and 6, each group after a reset. Each alternating step is compared
with the settled static step of its code (the third sub-interval of its
static group), moved to the step's own starting level with the leak factor
exp(-6.25 ns G_dm / C) of the chosen code. The error is given in LSBs of
6.25 ns (half the 12.5 ns LSB), and dyn_err_lsb is the largest. The unit test
tests/test_inl.py runs an ideal leaky integrator through the same schedule,
and the figure reads zero.

mac_window resets, then integrates 23 sub-intervals with every bit parked
(the 24th, tap 0, is the window's reset), resets, integrates the tap vector,
and resets once more. The tap vector is a raised cosine with a roll-off of
0.25, sampled at the start of each sub-interval with its peak on sub-interval
12, scaled to 13 and rounded (meridian_mac.design.tap_values):

    0, 1, 1, 1, 0, -1, -2, -2, 0, 4, 8, 12, 13, 12, 8, 4, 0, -2, -2, -1, 0, 1, 1, 1

Its magnitudes add up to 77 and its values to 57. The roll-off is our
choice; the reference study may change it. The bench reports:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - offset_mv
     - output at the end of the parked window
   * - window_mv
     - output at the end of the tap window
   * - window_gain
     - window_mv over the ideal sum, 57 × (gm13 / 13) × 50 mV × 6.25 ns / C,
       with gm13 and C of the chosen code from the trim search
   * - tau_ns
     - C / G_dm of the chosen code
   * - reset_residue_pct
     - output left after the next 6.25 ns reset, in % of window_mv

The project's own binding row reset_residue holds the residue to 1 %.

INL and DNL
-----------

The rows inl and dnl_nominal are met at every corner and supply with at
least 0.42 LSB to spare (S1):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Code k
     - LSB (mV)
     - INL (LSB)
     - DNL (LSB)
     - Dynamic error (LSB)
   * - tt
     - 1.33
     - 3
     - 3.347
     - 0.055
     - 0.062
     - 0.070
   * - tt
     - 1.40
     - 3
     - 3.872
     - 0.029
     - 0.044
     - 0.098
   * - tt
     - 1.47
     - 3
     - 4.397
     - 0.022
     - 0.035
     - 0.122
   * - ss
     - 1.33
     - 5
     - 2.235
     - 0.052
     - 0.078
     - 0.101
   * - ss
     - 1.40
     - 5
     - 2.582
     - 0.040
     - 0.062
     - 0.106
   * - ss
     - 1.47
     - 5
     - 2.927
     - 0.030
     - 0.044
     - 0.129
   * - ff_cold
     - 1.33
     - 2
     - 4.992
     - 0.058
     - 0.053
     - 0.074
   * - ff_cold
     - 1.40
     - 2
     - 5.830
     - 0.029
     - 0.036
     - 0.097
   * - ff_cold
     - 1.47
     - 2
     - 6.674
     - 0.018
     - 0.023
     - 0.111
   * - ff_hot
     - 1.33
     - 2
     - 4.970
     - 0.020
     - 0.026
     - 0.075
   * - ff_hot
     - 1.40
     - 2
     - 5.445
     - 0.012
     - 0.019
     - 0.098
   * - ff_hot
     - 1.47
     - 2
     - 5.922
     - 0.009
     - 0.013
     - 0.117

The stretch row inl_1v2 reads 0.134 LSB at tt and 1.2 V (DNL 0.126 LSB,
dynamic error 0.151 LSB).

The dnl row, 3 sigma of the DNL over 40 fixed-seed mismatch samples at tt,
reads 0.207 LSB against 0.5 (S1). The samples have a DNL of 0.088 LSB on
average with a sigma of 0.040 LSB. The worst sample (13) reads 0.195 LSB of
DNL and 0.099 LSB of INL.

The stretch row dynamic reads 0.098 LSB at tt. At the other corners and
supplies mac_inl prints 0.070 to 0.129 LSB (all of S1).

Window
------

At the chosen code of each corner (S1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code k
     - window_mv
     - window_gain
     - tau (ns)
     - Residue (%)
     - Parked offset (mV)
   * - tt
     - 3
     - 107.8
     - 0.931
     - 998
     - 0.0005
     - 0.067
   * - ss
     - 5
     - 64.4
     - 0.940
     - 1,209
     - 0.097
     - 0.045
   * - ff_cold
     - 2
     - 176.5
     - 0.896
     - 639
     - 0.0003
     - 0.079
   * - ff_hot
     - 2
     - 133.3
     - 0.749
     - 247
     - 0.0003
     - 0.020

The reset_residue row is met with a tenfold margin at ss and much more
elsewhere, with the bench's 0.1 ns RST edge. At ss the reset needs nearly
the whole sub-interval at full gate drive, so a slower edge leaves more.
The row holds for RST driven at the pin as by a sky130_fd_sc_hd__buf_16 for
each mac, or faster. With a buf_4, one reset at ss leaves more than 1 % of
the window.

The window gain is the leak of the integrator: at ff_hot a constant charge
over the window keeps about exp(-75 ns / 247 ns) = 0.74 of itself, and the
bench reads 0.749.

The parked offset of the nominal cell is under 0.1 mV. Over 40 mismatch
samples at tt it has a mean of 5.1 mV and a sigma of 37.9 mV, and the
stretch row window_offset (3 sigma, at most 30 mV) reads 118.7 mV and is
missed. The worst sample (23) ends the parked window at -77.8 mV. This is the
offset that DR-7 foresaw (75 mV at 1 sigma with 4 pF in the plan's count).
The unit was sized in step 1 for the DNL, and the offset is to be removed by
a parked window, as the datasheet will say. No change was made for it here.

Hand check
----------

At tt the chosen code is 3 and C is 5.52 pF per output (trim search of the
mac_inl run at tt in S1). With unit_op's gm of 35.88 uS, code 13 over 12.5 ns
at 50 mV differential should give 13 × 35.88 uS × 50 mV × 12.5 ns / 5.52 pF
= 52.8 mV. mac_inl reads 50.39 mV, or 0.954 of it. The leak takes 0.6 % over
the 12.5 ns, and the rest is the switch nodes' settling after each code is
set. The sign is that of the input, and a factor of 2 in C or gm would show.

Second simulation
-----------------

mac_inl_fine (R1) is mac_inl at tt with reltol 1e-5 and steps of at most
50 ps, against 1e-3 and 0.25 ns in sign-off. It chose the same code and read
an INL of 0.034 LSB, a DNL of 0.047 LSB and a dynamic error of 0.107 LSB,
against 0.029, 0.044 and 0.098 LSB in S1. The charge of each of the 16 codes
differs by at most 0.013 LSB between the two. The numerical error of the
sign-off setting is thus under 0.05 LSB in every figure.

Changes to the layout
---------------------

The first extracted runs of mac_inl (R2) failed dnl_nominal at ss (0.667 LSB
at 1.33 V, 0.519 LSB at 1.40 V) and came close at tt and 1.33 V (0.485 LSB). The
charge per unit of each bit was 3.40, 3.85, 4.11 and 3.93 mV at tt and
1.40 V, where the schematic gives 4.45 mV for all four. With zero input the
bits still moved the output by -0.46, +0.23, +0.57 and -0.22 mV, so most of
the error did not scale with the signal. The extraction showed each B line
running beside one switch node of some bit: B2 had 3.0 fF to SA2 and 0.57 fF
to SB2, B0 2.7 fF to SB2, B1 1.3 fF to SA1, B3 1.1 fF to SB1. Every edge of a
B line then kicked one side of a pair alone. Taking the 26 capacitors between
the B lines and the switch nodes out of the extracted netlist, and nothing
else, gave 0.032 LSB of INL and 0.044 LSB of DNL at tt. The switch rows now
put each B line between VCM and a VCM shield bus, and the buses mirror about
the middle of the row; check_box_rows refuses any other order. The boxes grew
from 574 to 623 um2.

A sign-off run made before the change left 1.89 % of the tap window after
the reset at ss. The reset switches were doubled (short 80 um, ties 40 um), which gives
0.097 % (S1). The reset cell grew from 296 to 471 um2, and mac from 14,619 to
15,389 um2. The reset's residue also reached into mac_inl, whose INL at ss
and 1.33 V fell from 0.118 LSB (R2, after the switch-row change) to 0.052 LSB
(S1) with the wider switches.

Faults
------

tests/faults/drop_msb_unit.patch turns the MSB unit left of the row's centre
into a dummy, in the netlist and the layout. Both entries are caught in S1:

- spec:dnl_nominal reads 0.947 to 0.989 LSB at all 12 corners and supplies.
- spec:inl reads 0.479 to 0.501 LSB, and the catch rests on one point,
  ff_cold at 1.47 V, where it reads 0.5012 LSB. This is the case of DR-1:
  the fault gives 0.500 LSB by itself, and the clean cell's own residual
  decides. It is caught now, but a small change of the clean cell can hide it.

Crossing seen
-------------

At ss, 1.33 V and -40 °C (the crossing ss_cold of
signoff/characterisation.toml, R3), mac_window leaves 16.2 % after the reset
even with the doubled switches, and 4.2 mV of the first reset's residue shows
as offset. Both transmission gates of the reset have little overdrive at
mid-rail there. mac_inl's sequence, with one reset between codes, misses the
INL row at this crossing, because each reset leaves most of the code's
charge. Both are listed under crossings:* in signoff/pending for step 7.

CPU time
--------

S1 took 10.8 minutes wall on 8 cores, 55.1 minutes user and 2.7 minutes
system, so 57.7 CPU minutes. Summing the wall time of each run (eight at a
time, so a little above CPU time), mac_inl took 22.7 minutes over 54 runs,
mac_window 15.4 over 44, mac_gain 9.2 over 45, the two dropped-MSB entries
17.9 over 24 runs of mac_inl and the gm3 entry 1.3. On 2 cores the sign-off
run is estimated at 29 minutes.

Not run
-------

- No mac_inl or mac_window run on an RC extraction.
- The crossings other than ss_cold were not run with these benches.
- Mismatch was run at tt only, as the rows ask.
- The dynamic case was judged only for codes 5 and 6.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - S1
     - ``signoff run signoff/meridian.toml`` at commit b3d8dd6
   * - R1
     - ``signoff sim signoff/characterisation.toml mac_inl_fine --corner tt --samples 0``
   * - R2
     - ``signoff sim signoff/meridian.toml mac_inl --samples 0`` before the
       switch-row and reset changes; ngspice on the tt run's deck with the
       B-line capacitors taken out of its extracted netlist by hand; and
       ``signoff sim signoff/meridian.toml mac_inl --corner tt,ss --samples 0
       --at vdd=1.33,1.4`` after the switch-row change alone
   * - R3
     - ``signoff sim signoff/characterisation.toml mac_window --corner
       ss,ss_cold,tt,ff_hot --samples 0 --at vdd=1.33,1.47``
