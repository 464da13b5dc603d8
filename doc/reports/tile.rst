Tile
====

The tile holds mac, tapreg and regfile side by side at mac's height, and is
the block that a filter column instantiates. The host writes the taps and the
trim word into the register file, and the sequencer reads one word in every
6.25 ns sub-interval, which tapreg turns into the MAC's B[3:0] at the next
rising edge of RCLK. This note gives the floorplan, the supplies, the ports
and the power-up order, and the results of the bench tile_window and of the
fault swap_tap_bits.

Unless a run is named, every figure comes from the run R1 (under Runs),
``signoff run signoff/meridian.toml --release`` at commit 953b786, on the
netlists that sign-off extracts from the layouts with capacitance only.

Floorplan
---------

The layout generator (meridian_mac/layout/tile.py) copies the drawn shapes of
the three blocks into one flat top cell, without their own labels, and wires
them there. The nets between the blocks are named in meridian_mac/tile.py,
which the schematic generator (meridian_mac/netlist/tile.py) reads too.

- mac is placed on the left, mirrored, so that its B inputs, INP, INN and VCM
  face the seam, and its TRIM and RST pins face the left edge.
- tapreg stands in the seam with its bottom on the register file's bottom
  edge, mirrored, so that its B and TRIM outputs leave its top edge next to
  the seam. regfile stands on the right, mirrored, so that its read port
  faces tapreg.
- RDATA and RCLK cross to tapreg on met3 tracks in the 8.59 um channel under
  regfile and tapreg. Every other input of the two blocks runs straight down
  on its met4 column to a pin at the bottom edge, and WDATA leaves regfile's
  top edge, which is the tile's.
- B and TRIM leave tapreg's top edge on met4 and run left on met3 to ten
  columns in the seam, with INP, VCM and INN nearest the MAC, then B and TRIM
  in turn, so that a static TRIM wire stands between every two B wires. A
  wire whose column is nearer the MAC lies higher, so no wire crosses another
  column. Each B column turns onto the MAC's pin on met4.
- TRIM crosses over the MAC on metal 5, at 21.6, 24.8 and 28.0 um, to a 6 um
  channel at the left edge, where it climbs on met4 to the MAC's TRIM pins.
  TRIM changes only at a trim load, so its coupling into the MAC is static.
- RST is extended to the left edge. OUTP and OUTN keep mac's pins at the top
  edge.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
     - Plan's budget (um2)
   * - mac
     - 151.99 x 101.25
     - 15,389
     - 15,400
   * - regfile
     - 61.08 x 92.66
     - 5,660
     - 9,000
   * - tapreg
     - 26.12 x 46.66
     - 1,219
     - 800
   * - left channel, seam, channel under the row, spaces
     -
     - 3,457
     - 2,000
   * - tile outline
     - 254.07 x 101.25
     - 25,725
     - 27,200 (the row allows 30,000)

The outline meets the area row with 4,275 um2 to spare. tapreg is over its
budget by 419 um2 (report "Tap and trim registers", section Layout), and the
spaces by 1,457 um2. Of these, 1,427 um2 is the seam above and below tapreg,
which is 46.66 um tall beside a 101.25 um row, 757 um2 the seam's ten
columns, 607 um2 the left channel for TRIM, 525 um2 the channel under the
register file and 142 um2 the gap between tapreg and regfile.

Supplies
--------

VDDA feeds the MAC and VDDD feeds tapreg and the register file. One VSS
serves both, because two grounds that both tap the substrate are shorted.

- VDDA and VSS are mac's own supply spines on met3, run down to pins at the
  bottom edge.
- The digital VSS leaves the VSS pin on a met2 bus of its own, 1 um wide, to
  the VSS straps of tapreg and regfile, so the register file's return current
  does not flow in the MAC's ground wiring.
- VDDD has its own pin and a met3 bus under the row to the VDD straps of
  tapreg and regfile.

tapreg and regfile are fed at the straps on their left side. regfile's rails
join its straps on both sides, so the right-hand straps carry current across
the rows.

Density
-------

Sign-off runs the kit's density rules on the tile (density = true). They are
ceilings over the tile's extent, and no fill is drawn. The coverage below is
one less the clear-area density that the deck prints in R1's log.

.. list-table::
   :header-rows: 1

   * - Layer
     - Covered (% of the tile's extent)
     - Ceiling (%)
   * - li1
     - 7.4
     - 60
   * - metal 1
     - 9.1
     - 60
   * - metal 2
     - 8.9
     - 60
   * - metal 3
     - 27.1
     - 60
   * - metal 4
     - 27.3
     - 60
   * - metal 5
     - 3.0
     - 76

Metal 3 and 4 carry the MIM plates, 4,988 um2 of capm, with their straps,
and still stay under half of the ceiling. The plates are not stacked, so no
capm2 is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Where
     - Description
   * - INP, INN, VCM
     - as on mac
     - bottom edge, met3
     - differential input and the replica's VCM
   * - RST
     - input
     - left edge, met4
     - reset of both capacitors to VCM. Drive it at the pin as a
       sky130_fd_sc_hd__buf_16 for each tile does, or faster. With a
       buf_4, one reset at ss leaves more than 1 % of the window.
   * - OUTP, OUTN
     - output
     - top edge, met4
     - integrator outputs
   * - WCLK, WE, WADDR[3:0]
     - input
     - bottom edge, met4
     - write port of the register file
   * - WDATA[7:0]
     - input
     - top edge, met4
     - write data
   * - RCLK, RADDR[3:0]
     - input
     - bottom edge, met4
     - read port; RCLK also clocks tapreg. The read_access row holds for
       RCLK driven at the pin as by a sky130_fd_sc_hd__buf_16 or clkbuf_16,
       or faster. With a buf_8 the read at ss takes longer than 4 ns.
   * - NSEL, TLOAD, PRESETN
     - input
     - bottom edge, met4
     - tapreg
   * - VDDA, VDDD, VSS
     - supply
     - bottom edge, met3
     - 1.4 V for the MAC, 1.4 V for the register file and tapreg, ground

B0 to B3 and TRIM0 to TRIM2 are labelled on met4 at the MAC's inputs in the
top cell, without pin shapes, so they are nets of the extracted tile and not
ports. The timing of every input is that of its block (reports "Register
file", "Setup and hold of the register-file inputs", "Tap and trim registers"
and "Setup and hold of the tapreg inputs").

Power-up
--------

When VDDA is up and VDDD is not, TRIM[2:0] sit at 0 V, which is the least
stable trim code, and the integrator can latch until VDDD and PRESETN arrive.
The tile must therefore be powered up in this order:

1. VDDD no later than VDDA.
2. PRESETN held low until both supplies are up, which sets TRIM to 111.
3. PRESETN released at an RCLK edge with no trim load due (TLOAD low at the
   edge before).
4. RST high after that, for at least one sub-interval, before the first
   window. RST must be driven at the pin as by a sky130_fd_sc_hd__buf_16,
   or faster. With a buf_4, one sub-interval of reset at ss does not clear
   what the MAC integrated before it, and the first window misses
   window_error.

The power-up case with VDDA first and VDDD 100 ns later has not been run. It
is part of the crossings, listed under crossings:* in signoff/pending.

Bench tile_window
-----------------

tile_window runs the extracted tile with a second, extracted mac as the
reference. Its schedule is written by ``python3 -m meridian_mac.bench.tile_window
stimulus benches/tile_window_stimulus.inc``:

.. list-table::
   :header-rows: 1

   * - Edges
     - Read
     - What it shows
   * - 0 and 1
     - word 12 (zero)
     - PRESETN is low up to just after edge 1 and holds TRIM at 111
   * - 2
     - word 15 (0xA5) with TLOAD
     - TRIM becomes 101 at edge 3
   * - 3 to 26
     - the 24 taps, words 0 to 11 with NSEL alternating
     - B holds tap n in cycle n + 4, and cycles 4 to 27 are the window

- The register file's words are put in place with .ic on the storage nodes of
  every cell, and the operating point holds them. The first RCLK edges settle
  the latches that the operating point leaves undecided.
- RST is high from the start to the end of cycle 4, the window's first
  sub-interval, whose tap is 0. Both macs integrate 50 mV differential around
  their own VCM, and the window is read at edge 28.
- The reference mac gets the same RST, B from ideal sources that change on
  the RCLK edges, and TRIM at 101.
- ``python3 -m meridian_mac.bench.tile_window figures`` samples B and TRIM
  at the MAC's inputs (the nets labelled in the top cell) in the middle of
  each cycle, as tapreg_taps does. It gives tap_errors over the 24 taps,
  trim_errors over cycles 0 to 27, b_skew_ps as the largest spread of the
  mid-rail crossings of the bits that one RCLK edge moves (edges 2 to 27),
  and window_error_pct as the difference of the two windows against the
  reference window. The deck measures the tile's window itself, and the
  figures fail unless the reader's own sample agrees within 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_errors
     - trim_errors
     - B0, B1, B2, B3 delay (ns)
     - b_skew_ps
     - Tile / reference window (mV)
     - window_error_pct
   * - tt
     - 0
     - 0
     - 0.760, 0.761, 0.770, 0.760
     - 27.0
     - 98.93 / 99.65
     - 0.72
   * - ss
     - 0
     - 0
     - 1.039, 1.049, 1.062, 1.043
     - 44.9
     - 63.85 / 64.43
     - 0.89
   * - ff_cold
     - 0
     - 0
     - 0.567, 0.568, 0.569, 0.565
     - 26.8
     - 145.12 / 146.03
     - 0.63
   * - ff_hot
     - 0
     - 0
     - 0.542, 0.551, 0.563, 0.554
     - 25.5
     - 112.06 / 112.50
     - 0.39

All four rows are met at every corner. b_skew_ps has 5 ps to spare at ss,
and window_error_pct 0.11 % there.

The tile's window is smaller than the reference's at every corner. Sampled
at every boundary, the difference follows the tap vector. It grows while the
taps rise towards the peak and shrinks while they fall, because B reaches the
MAC 0.54 to 1.06 ns after the RCLK edge where the reference's ideal B
switches, and at ss it reaches -3.2 mV at edge 17. A delay alone would leave
only the last tap's share at the end, about -0.2 mV at ss, and the rest
(-0.4 mV at ss) comes from the rising steps of the taps losing more than the
falling steps give back. At the MAC's inputs B1 to B3 rise in 0.29 to 0.56 ns
(10 to 90 %) and fall in 0.13 to 0.28 ns, where the reference's ideal B takes
0.08 ns, and B rises 10 to 40 ps later than it falls at ss. Faster B edges
are the means to more margin here.

How we got there
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - B drivers and wiring
     - b_skew_ps (tt, ss, ff_cold, ff_hot)
     - window_error_pct
   * - W0
     - drivers of 1, 2, 4 and 8 fingers; tapreg not mirrored, B wires side by
       side
     - 113, 203, 98, 85
     - 0.45, 0.05, 0.83, 0.16
   * - W1
     - tied-NAND3 chains balanced in tapreg_taps; wiring as W0
     - 47, 71, 34, 39
     - 0.79, 0.95, 0.70, 0.41
   * - W2
     - as W1; tapreg mirrored, B interleaved with TRIM in the seam
     - 27, 45, 27, 26
     - 0.72, 0.89, 0.63, 0.39

- In W0 the falling B edges lagged the rising ones by up to 190 ps at ss,
  because the slave latch's q falls one gate later than it rises (report
  "Tap and trim registers", section B drivers).
- The chains of W1 were balanced in tapreg_taps, where B sees only tapreg's
  and the switch boxes' wiring. The tile added 9 to 10 fF to each B net, the
  rising edges slowed more than the falling ones, and ss missed the row.
- In W2 tapreg is mirrored, so that its outputs leave its top edge next to
  the seam, and TRIM wires stand between the B wires. The tile's own wiring
  on each B net fell to 5 to 7 fF, and the B-to-B coupling to under 1 fF per
  pair.
- We tried ten more chain variants in tapreg_taps with the tile's wiring
  added as lumped capacitors (a scratch copy of the deck, not committed):
  other NAND inputs, NAND2 or doubled NAND3 first stages, and NAND2 clocked
  gates in B1's slave. The first stages and the clocked gates moved a bit's
  edges by 40 to 100 ps, too far either way, and the NAND inputs by 10 to 25
  ps. With the wiring of W2 the best of them gave 40.6 ps at ss against 41.2
  ps for W1's chains, so the chains were kept.

Cost: a run is 5.3 CPU minutes at tt and up to 7.3 at ss, on one core each,
and ngspice holds 2.8 GB for it. tile_window at four corners took 24.8
summed run minutes in R1, and swap_tap_bits 35.0, which is why the fault runs
only with ``--release``.

The rows of the tile are judged on a tile extracted with capacitance only, so
its supply and ground wiring is ideal. The bench tile_window_rc of
signoff/characterisation.toml runs the same deck at tt on the tile extracted
with R and C, to show how much of the register file's switching reaches the
MAC through the shared VSS. It needs 85 minutes, more than the 30 that a run
is given by default, so the bench allows 180. Run RC gave:

.. list-table::
   :header-rows: 1

   * - Extraction of the tile
     - tap_errors
     - trim_errors
     - B0, B1, B2, B3 delay (ns)
     - b_skew_ps
     - Tile / reference window (mV)
     - window_error_signed_pct
   * - C (R1)
     - 0
     - 0
     - 0.760, 0.761, 0.770, 0.760
     - 27.0
     - 98.93 / 99.65
     - -0.72
   * - R and C (RC)
     - 0
     - 0
     - 0.841, 0.829, 0.846, 0.852
     - 28.5
     - 97.87 / 99.64
     - -1.78

With R and C the tile's window falls 1.78 % short of the reference, outside
the 1 % of our own row. The reference mac in RC is extracted with C only, so
the difference holds the MAC's own wire resistance and that of the B wires
as well as the shared VSS. Sampled at every boundary, the two windows already
differ by 1.55 mV when RST falls (0.03 mV with C only), so the reset through
resistive wiring is one part of it. Which part is the register file's
switching is not separated yet. The case is BF-13 of the design review and
stays under crossings:* in signoff/pending. A second run with the reference
mac also extracted with R and C is the next step.


Fault swap_tap_bits
-------------------

tests/faults/swap_tap_bits.patch exchanges B1 and B2 in the table of
meridian_mac/tile.py that names which tapreg output drives each of the MAC's
B inputs. Both generators read it, so the schematic and the layout of the
patched tile agree and LVS cannot see the swap. The entry fails spec:tile_tap_errors and
is a release fault, since it repeats tile_window at four corners. It ran once,
in R1:

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_errors
     - trim_errors
     - window_error_signed_pct
   * - tt
     - 11
     - 0
     - +9.76
   * - ss
     - 11
     - 0
     - +9.66
   * - ff_cold
     - 11
     - 0
     - +10.23
   * - ff_hot
     - 11
     - 0
     - +11.72

The 11 wrong taps are those with b1 and b2 unequal (taps 5, 6, 7, 9, 11, 12,
13, 15, 17, 18 and 19), and the reader names each of them.

The window error is also the hand check of window_error_pct. With b1 and b2
exchanged the codes of -1, -2, 4, 12 and 13 give 5, 4, -2, 10 and 11, so
the 24 taps sum to 63 instead of 57, and the window should be larger by 6 /
57 = 10.5 %. At tt the run gives +9.76 %, and the clean tile's own -0.72 %
accounts for most of the difference. tests/test_tile_window.py holds the tt
figures (tests/cases/tile_window/swap_tap_bits_tt.txt) and requires them
within 25 % of the hand figure, which a factor of 2 or a swapped sign would
miss.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - What
   * - W0
     - ``signoff sim signoff/meridian.toml tile_window --corner tt`` and
       ``--corner ss,ff_cold,ff_hot -j 3`` on the first tile, with tapreg's
       drivers of 1, 2, 4 and 8 fingers, 2026-12-24, 5.8 min wall at tt
   * - W1
     - ``signoff sim signoff/meridian.toml tile_window --corner
       tt,ss,ff_cold,ff_hot -j 4`` with the tied-NAND3 chains and the first
       wiring, 2026-12-24, 7.3 min wall, 26.8 CPU min
   * - W2
     - the same command on the final tile, 2026-12-24; its figures equal
       R1's
   * - R1
     - ``signoff run signoff/meridian.toml --release --out build/signoff/release``
       in the project at commit 953b786, 2026-12-24, 8 cores with one run of
       RC beside it, 36.8 min wall, 132.4 CPU min, 164.0 summed run minutes
       (tile_window 24.8, swap_tap_bits 35.0), SIGNOFF PASS with all nine
       fault entries caught
   * - RC
     - ``signoff sim signoff/characterisation.toml tile_window_rc --corner
       tt`` in a copy of the working tree with the design of commit 953b786,
       2026-12-24, 85.4 min wall on one core

