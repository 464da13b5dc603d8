# meridian-mac

meridian-mac is a Python library of SKY130 layout primitives and the mixed-signal blocks built from them. The first release holds a 4-bit inverter-transconductor MAC (tap weights 1, -2, 4 and 8, sign-twisting switch boxes, gm2/gm3 compensation with a 3-bit trim, integration capacitors with reset) and a 16x8 dual-port register file of our own 8T cell, at 1.4 V.

What is built so far is the cell `mac` with its blocks, each also a cell of its own: the unit transconductor (`gm_unit`); its common-centroid row (`gm_row`, 15 units in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 with four replica units set symmetrically among them to give VCM, a dummy unit at each end, a closed guard ring as the only body tie); the switch boxes (`switch_boxes`, 2^q identical `switch_slice` cells for bit q); the gm2/gm3 compensation with its 3-bit trim (`compensation`, 48 identical `trim_cell` cells); the reset (`reset`); and the three MIM plates, drawn in the top level of `mac`. They pass DRC, LVS and extraction in sign-off. On the extracted `mac`, the bench `mac_gain` chooses the gm3 trim code at each corner and meets the gain and current rows, `mac_inl` meets the INL and DNL rows, and `mac_window` gives the window's offset, gain and reset residue. Both transient benches integrate at the code that the trim search of their own run chooses. Everything else of the release is listed in `signoff/pending`.

The MAC's ports are those of the plan, with the buses written bit by bit:

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | differential input around VCM |
| VCM | output | trip point of the replica units in the row |
| B0 to B3 | input | tap code B[3:0] (bit 1 has the weight -2) |
| TRIM0 to TRIM2 | input | gm3 trim code TRIM[2:0] |
| RST | input | shorts OUTP to OUTN and ties both to VCM while high |
| OUTP, OUTN | output | integrator outputs |
| VDD, VSS | supply | 1.4 V and ground |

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

The netlist generators run in `.venv-hdl21` because Hdl21 pins its own dependencies. They write `build/spice/CELL.spice`. The layout generators use `klayout.db` with our own primitives and write `build/gds/CELL.gds`.

## Tools the project needs

These come with the machine image and are not installed by the project: `signoff`, ngspice 45, Magic, Netgen and KLayout, with the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and fails if one of these tools is missing.

Sign-off is `signoff run signoff/meridian.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `make` prints before the run. The specification's limits are in `signoff/meridian.limits.toml`, an exact copy of the locked file.

## Layout

| Folder | Contents |
|---|---|
| `meridian_mac/design.py` | sizes and counts, read by both generators |
| `meridian_mac/netlist/` | Hdl21 generators |
| `meridian_mac/layout/` | layers, primitives (contacts, MOS strips, tap rings, vias, MIM plates) and the block generators |
| `meridian_mac/bench/measure.py` | reading of bench output; INL, DNL, dynamic error, window gain and reset residue |
| `meridian_mac/bench/stimulus.py` | the RST and B[3:0] schedules of mac_inl and mac_window, written to `benches/*_stimulus.inc` |
| `meridian_mac/bench/trim.py` | the trim-code choice from mac_gain's table, run after each mac_gain run |
| `benches/` | ngspice decks for sign-off and characterisation |
| `signoff/` | configuration, limits and the pending list; `characterisation.toml` adds the study benches and the crossings for `signoff sim` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted patches |
| `doc/` | design review and reports |
