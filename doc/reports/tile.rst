Tile
====

The tile holds mac, tapreg and regfile side by side at mac's height, and is
the block that a filter column instantiates. The host writes the taps and the
trim word into the register file, and the sequencer reads one word in every
6.25 ns sub-interval, which tapreg turns into the MAC's B[3:0] at the next
rising edge of RCLK. This note gives the floorplan, the supplies, the ports
and the power-up order, and the results of the bench tile_window and of the
fault swap_tap_bits.

FIGURES_SOURCE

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
which is 46.66 um tall beside a 101.25 um row, 607 um2 is the left channel
for TRIM, 525 um2 the channel under the register file, and 757 um2 the seam's
columns and the gaps between blocks.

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
ceilings over the tile's extent, and no fill is drawn.

DENSITY_TABLE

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
     - reset of both capacitors to VCM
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
     - read port; RCLK also clocks tapreg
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
   window.

The power-up case with VDDA first and VDDD 100 ns later has not been run. It
is part of the crossings, listed under crossings:* in signoff/pending.

Bench tile_window
-----------------

TILE_WINDOW

Fault swap_tap_bits
-------------------

FAULT

Runs
----

RUNS
