from functools import cache

import hdl21 as h

from meridian_mac import tapreg

from .gm import ports
from .regfile import place_gates


@cache
def tap_register():
    top = ports(h.Module(name="tapreg"), tapreg.PORTS)
    place_gates(top, tapreg.PORTS, tapreg.gates())
    return top


CELLS = {"tapreg": tap_register}
