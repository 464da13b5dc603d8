from functools import cache

import hdl21 as h

from meridian_mac import tapreg

from .gm import ports
from .regfile import gate


@cache
def tap_register():
    top = ports(h.Module(name="tapreg"), tapreg.PORTS)
    nets = {name: getattr(top, name) for name in tapreg.PORTS}

    def net(name):
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]

    supply = dict(VDD=top.VDD, VSS=top.VSS)
    for item in tapreg.gates():
        pins = {pin: net(name) for pin, name in item.pins.items()}
        top.add(gate(item.kind)(**pins, **supply), name=item.name)
    return top


CELLS = {"tapreg": tap_register}
