from functools import cache

import hdl21 as h
from hdl21.external_module import SpiceType

from meridian_mac import design


# KIT DEVICES
@h.paramclass
class Size:
    w = h.Param(dtype=float, desc="width in um")
    l = h.Param(dtype=float, desc="length in um")


# The MOS modules of sky130_hdl21 add area, perimeter and multiplier expressions
# that the Magic extraction does not write, so the kit subcircuits are declared
# here again with w and l only. Each is made once, because the netlister
# refuses two external modules of one name.
@cache
def kit_subckt(model, pins):
    return h.ExternalModule(
        name=model,
        desc=f"{model}, w and l in um",
        port_list=[h.Inout(name=name) for name in pins],
        paramtype=Size,
        spicetype=SpiceType.SUBCKT,
    )


MOS_PINS = ("d", "g", "s", "b")
MIM_PINS = ("c0", "c1")  # top plate (capm) first, then the metal-3 bottom plate


def sized(device):
    """A MOS of design.Mos or a MIM capacitor of design.Plate."""
    pins = MIM_PINS if isinstance(device, design.Plate) else MOS_PINS
    return kit_subckt(device.model, pins)(Size(w=device.w, l=device.l))


def ports(module, names):
    for name in names:
        module.add(h.Inout(name=name))
    return module


# UNIT TRANSCONDUCTOR
UNIT_PORTS = ("A", "B", "OUTP", "OUTN", "VDD", "VSS")


@cache
def gm_unit():
    unit = ports(h.Module(name="gm_unit"), UNIT_PORTS)

    nmos = sized(design.UNIT_NMOS)
    pmos = sized(design.UNIT_PMOS)
    for side, gate, drain in (("a", unit.A, unit.OUTN), ("b", unit.B, unit.OUTP)):
        unit.add(nmos(d=drain, g=gate, s=unit.VSS, b=unit.VSS), name=f"n{side}")
        unit.add(pmos(d=drain, g=gate, s=unit.VDD, b=unit.VDD), name=f"p{side}")

    return unit


# COMMON-CENTROID ROW
ROW_PORTS = (
    tuple(f"A{bit}" for bit in range(design.BITS))
    + tuple(f"B{bit}" for bit in range(design.BITS))
    + ("OUTP", "OUTN", "VCM", "VDD", "VSS")
)


@cache
def gm_row():
    unit = gm_unit()
    row = ports(h.Module(name="gm_row"), ROW_PORTS)

    # Each instance is named by its slot index, so it is netlisted as x0 to x20.
    # Dummies hold their inputs on VSS and their outputs on VDD. Replica units
    # have every input on its own output, all on VCM.
    for slot, entry in enumerate(design.row_slots()):
        if entry == design.DUMMY:
            conns = dict(A=row.VSS, B=row.VSS, OUTP=row.VDD, OUTN=row.VDD)
        elif entry == design.REPLICA:
            conns = dict(A=row.VCM, B=row.VCM, OUTP=row.VCM, OUTN=row.VCM)
        else:
            conns = dict(
                A=getattr(row, f"A{entry}"),
                B=getattr(row, f"B{entry}"),
                OUTP=row.OUTP,
                OUTN=row.OUTN,
            )
        row.add(unit(VDD=row.VDD, VSS=row.VSS, **conns), name=str(slot))

    return row


CELLS = {"gm_unit": gm_unit, "gm_row": gm_row}
