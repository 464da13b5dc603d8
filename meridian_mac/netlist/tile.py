from functools import cache

import hdl21 as h

from meridian_mac import tapreg, tile

from .gm import ports
from .mac import MAC_PORTS, mac
from .regfile import register_file
from .tapreg import tap_register


@cache
def tile_cell():
    tile.check()
    top = ports(h.Module(name="tile"), tile.PORTS)
    inner = {name: top.add(h.Signal(name=name)) for name in tuple(tile.B_SOURCES) + tile.TRIM_NETS + tile.RDATA_NETS}
    net = lambda name: inner[name] if name in inner else getattr(top, name)

    # MAC ON VDDA
    mac_pins = {name: net(name) for name in MAC_PORTS if name not in ("VDD", "VSS")}
    top.add(mac()(**mac_pins, VDD=top.VDDA, VSS=top.VSS), name="mac")

    # TAPREG AND REGISTER FILE ON VDDD
    driven = {source: net(b_input) for b_input, source in tile.B_SOURCES.items()}
    tap_pins = {name: driven.get(name) or net(name) for name in tapreg.PORTS if name not in ("VDD", "VSS")}
    top.add(tap_register()(**tap_pins, VDD=top.VDDD, VSS=top.VSS), name="tapreg")
    file_pins = {name: net(name) for name in tile.WRITE_PORTS + tile.READ_PORTS + tile.RDATA_NETS}
    top.add(register_file()(**file_pins, VDD=top.VDDD, VSS=top.VSS), name="regfile")
    return top


CELLS = {"tile": tile_cell}
