# meridian-mac

meridian-mac is a Python library of SKY130 layout primitives and the mixed-signal blocks built from them. The first release holds a 4-bit inverter-transconductor MAC (tap weights 1, -2, 4 and 8, sign-twisting switch boxes, gm2/gm3 compensation with a 3-bit trim, integration capacitors with reset) and a 16x8 dual-port register file of our own 8T cell, at 1.4 V.

Four cells of the release are built: the MAC (`mac`), the register file (`regfile`), the tap and trim registers between them (`tapreg`), and the tile that holds the three side by side (`tile`). All four pass DRC, LVS and extraction in sign-off, and every bench below runs on their extracted netlists.

`mac` is made of blocks that are cells of their own: the unit transconductor (`gm_unit`); its common-centroid row (`gm_row`, 15 units in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 with four replica units set symmetrically among them to give VCM, a dummy unit at each end, a closed guard ring as the only body tie); the switch boxes (`switch_boxes`, 2^q identical `switch_slice` cells for bit q); the gm2/gm3 compensation with its 3-bit trim (`compensation`, 48 identical `trim_cell` cells); the reset (`reset`); and the three MIM plates, drawn in the top level of `mac`. The bench `mac_gain` chooses the gm3 trim code at each corner and meets the gain and current rows, `mac_inl` meets the INL and DNL rows, and `mac_window` gives the window's offset, gain and reset residue. Both transient benches integrate at the code that the trim search of their own run chooses. The reports are `doc/reports/mac.rst`, `trim.rst`, `window.rst` and `unit_op.rst`.

`regfile` holds 16 words of 8 bits in our own 8T cell, with a write port clocked by WCLK and a read port clocked by RCLK (period 6.25 ns, high for 4.5 ns). `rf_read` meets the read_access row and our own rows read_hold and read_transitions, and `rf_pattern` writes every word, reads it back twice (once with its complement) and meets the pattern row with no bit read wrong. Its periphery stands in two strips beside the array, so it is 61.08 x 92.66 um, no taller than `mac`. The report is `doc/reports/regfile.rst`, with the setup and hold times of its inputs in `regfile_setup_hold.rst`.

`tapreg` loads, at every rising edge of RCLK, the nibble of RDATA that NSEL picked one read earlier onto B[3:0], and loads TRIM[2:0] from the read that TLOAD marks; PRESETN low sets TRIM to 111. `tapreg_taps` plays the 24 taps and the trim load through it with the register file's worst-case RDATA timing and meets our own rows tap_errors and trim_errors. The report is `doc/reports/tapreg.rst`, with the setup and hold times of its inputs in `tapreg_setup_hold.rst`.

`tile` places `mac` on the left, mirrored so that its B inputs face the seam, `tapreg` in the seam and `regfile` on the right, with `mac`'s height of 101.25 um. It is 254.07 x 101.25 um (25,725 um2) against the 30,000 um2 of the area row, and passes DRC with the kit's density ceilings. VDDA feeds the MAC, VDDD feeds tapreg and the register file, and VSS runs from its pin to the MAC and to the digital blocks on separate wires. `tile_window` plays one window of the tap vector out of the register file, through tapreg, into the MAC, and compares it with a second `mac` on ideal taps. The fault `swap_tap_bits`, which swaps B1 and B2 between tapreg and mac, repeats tile_window at four corners, so it runs only with `signoff run signoff/meridian.toml --release` and not in CI. The report is `doc/reports/tile.rst`, which also gives the power-up order.

Everything else of the release is listed in `signoff/pending`, which `make` prints before sign-off.

The MAC's ports are those of the plan, with the buses written bit by bit:

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input around VCM |
| VCM | output | trip point of the replica units in the row |
| B0 to B3 | input | tap code B[3:0] (bit 1 has the weight -2) |
| TRIM0 to TRIM2 | input | gm3 trim code TRIM[2:0] |
| RST | input | shorts OUTP to OUTN and ties both to VCM while high. Drive it at the pin as a sky130_fd_sc_hd__buf_16 for each mac does, or faster. With a buf_4, one reset at ss leaves more than 1 % of the window. |
| OUTP, OUTN | output | integrator outputs |
| VDD, VSS | supply | 1.4 V and ground |

The register file's ports:

| Port | Direction | Description |
|---|---|---|
| WCLK | input | write clock; WE, WADDR and WDATA are taken at its rising edge |
| WE | input | write enable |
| WADDR0 to WADDR3, WDATA0 to WDATA7 | input | write address and data |
| RCLK | input | read clock; RADDR is taken at its rising edge. The read_access row holds for RCLK driven at the pin as by a sky130_fd_sc_hd__buf_16 or clkbuf_16, or faster. With a buf_8 the read at ss takes longer than 4 ns. |
| RADDR0 to RADDR3 | input | read address |
| RDATA0 to RDATA7 | output | read data. In the nominal design it holds the previous word for at least 1 ns after RCLK rises, then changes once to the new word. With mismatch at ss, a bit can pulse before it settles. |
| VDD, VSS | supply | 1.4 V and ground |

The tap and trim registers' ports:

| Port | Direction | Description |
|---|---|---|
| RDATA0 to RDATA7 | input | read data of the register file |
| RCLK | input | read clock; tapreg loads on its rising edge |
| NSEL | input | nibble select, presented with RADDR and taken at the same edge (0 picks bits 3:0) |
| TLOAD | input | presented with RADDR = 15, loads TRIM from that read |
| PRESETN | input | sets TRIM to 111 while low, asynchronously; release it with TLOAD low at the edge before |
| B0 to B3 | output | tap code to the MAC |
| TRIM0 to TRIM2 | output | trim code to the MAC |
| VDD, VSS | supply | 1.4 V and ground |

The tile's ports:

| Port | Direction | Description |
|---|---|---|
| INP, INN, VCM, OUTP, OUTN | as on mac | |
| RST | input | as on mac, with the same drive |
| WCLK, WE, WADDR0 to WADDR3, WDATA0 to WDATA7 | input | write port of the register file |
| RCLK, RADDR0 to RADDR3 | input | read port. RCLK also clocks tapreg and needs the drive given for regfile. |
| NSEL, TLOAD, PRESETN | input | tapreg |
| VDDA, VDDD, VSS | supply | 1.4 V for the MAC, 1.4 V for the register file and tapreg, ground |

B0 to B3 and TRIM0 to TRIM2 are labelled at the MAC's inputs in the tile's top cell, so that benches can probe them.

The rows that sign-off judges on the four cells:

| Row | Cell | Bench | Limit |
|---|---|---|---|
| inl, dnl_nominal | mac | mac_inl | 0.5 LSB at every corner and supply |
| dnl | mac | mac_inl | 0.5 LSB, 3 sigma over 40 samples |
| gain | mac | mac_gain | at least 26 dB |
| current | mac | mac_gain | at most 600 uA |
| reset_residue (own) | mac | mac_window | at most 1 % of the window's charge |
| read_access | regfile | rf_read | at most 4 ns |
| read_hold, read_transitions (own) | regfile | rf_read | at least 1 ns, no extra RDATA edge |
| pattern | regfile | rf_pattern | no bit read wrong |
| regfile_height (own) | regfile | layout | at most 101.25 um, the height of mac |
| tap_errors, trim_errors (own) | tapreg | tapreg_taps | no tap or trim code wrong in any sub-interval |
| area | tile | layout | at most 30,000 um2 |
| tile_tap_errors, tile_trim_errors (own) | tile | tile_window | no tap or trim code wrong at the MAC's inputs in any sub-interval |
| b_skew (own) | tile | tile_window | the B edges at the MAC's inputs within 50 ps at every RCLK edge |
| window_error (own) | tile | tile_window | the tile's window within 1 % of a mac on ideal taps |

## Commands

```
make          # builds every netlist and layout from source, then runs sign-off
make test     # the build, the unit tests and the same sign-off
```

`make build` runs the generators alone, with relative paths. It is the build of every `[[fault]]` entry, because sign-off plants a fault in a copy that still holds the old `build/`.

The first `make` creates two virtual environments from pinned lists:

| Environment | Packages | List |
|---|---|---|
| `.venv` | klayout, numpy, scipy, matplotlib, pytest | `requirements.txt` |
| `.venv-hdl21` | hdl21 7.0.0, sky130-hdl21 7.0.0 | `requirements-hdl21.txt` |

`.venv` is made with `python3`, or with the interpreter given as `make PYTHON=...`. Hdl21 7.0.0 installs only on Python 3.8 to 3.12, and the pinned numpy and pandas of `requirements-hdl21.txt` only on 3.11 and newer, so `.venv-hdl21` needs Python 3.11 or 3.12. It is made with that interpreter if it reports one of these versions, and otherwise with the first of `python3.12` and `python3.11` on `PATH` that runs and reports one. `make` prints which one it took, and stops with a message that names the versions needed if there is none.

The netlist generators run in `.venv-hdl21` because Hdl21 pins its own dependencies. They write `build/spice/CELL.spice`. The layout generators use `klayout.db` with our own primitives and write `build/gds/CELL.gds`. After writing each cell they check on its GDS that diffusion and tap are enclosed by their implant by 0.125 um, but at butting edges (the kit's rules nsd.5a and psd.5a). The kit's KLayout deck that sign-off runs doesn't check this. A cell that fails stops the build with the places, after its GDS is written.

## Tools the project needs

These come with the machine image and are not installed by the project: `signoff`, ngspice 45, Magic, Netgen and KLayout, with the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and fails if one of these tools is missing.

Sign-off is `signoff run signoff/meridian.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make` prints before the run. The specification's limits are in `signoff/meridian.limits.toml`, an exact copy of the locked file.

## Layout

| Folder | Contents |
|---|---|
| `meridian_mac/design.py` | sizes and counts, read by both generators |
| `meridian_mac/netlist/` | Hdl21 generators |
| `meridian_mac/layout/` | layers, primitives (contacts, MOS strips, tap rings, vias, MIM plates), the block generators and the implant check (`implants.py`) |
| `meridian_mac/regfile.py` | the register file's gate kinds and nets, read by both generators |
| `meridian_mac/tapreg.py` | tapreg's gates and nets, in the register file's gate kinds, read by both generators |
| `meridian_mac/tile.py` | the tile's ports and the nets between its blocks, read by both generators |
| `meridian_mac/bench/` | stimulus writers and the readers of bench output that print figures for sign-off |
| `meridian_mac/bench/files.py` | reading of the "name = number" files that decks write, shared by the readers |
| `meridian_mac/bench/stimulus.py`, `measure.py` | the RST and B[3:0] schedules of mac_inl and mac_window; INL, DNL, dynamic error, window gain and reset residue |
| `meridian_mac/bench/trim.py` | the trim-code choice from mac_gain's table, run after each mac_gain run and inside mac_inl and mac_window |
| `meridian_mac/bench/rf_stimulus.py`, `readout.py` | rf_read's schedule; read access, hold and extra transitions from RDATA |
| `meridian_mac/bench/pattern.py` | rf_pattern's schedule and bit errors |
| `meridian_mac/bench/taps.py` | tapreg_taps's schedule, tap and trim errors, and the delays from RCLK to B |
| `meridian_mac/bench/tile_window.py` | tile_window's schedule, the tap and trim errors and B skew at the MAC's inputs, and the window error |
| `meridian_mac/bench/setup_hold.py` | the study bench rf_setup_hold and its figures |
| `benches/` | ngspice decks for sign-off and characterisation |
| `signoff/` | configuration, limits and the pending list; `characterisation.toml` adds the study benches and the crossings for `signoff sim` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted patches |
| `scripts/plot_floorplan.py` | renders regfile's GDS with its floorplan regions to the PNG of its report (`.venv/bin/python scripts/plot_floorplan.py build/gds/regfile.gds doc/reports/regfile_floorplan.png`) |
| `doc/` | design review and reports |
