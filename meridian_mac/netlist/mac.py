from functools import cache

import hdl21 as h

from meridian_mac import design

from .gm import gm_row, ports, sized


# SMALL CELLS
@cache
def inverter(name, nmos, pmos):
    cell = ports(h.Module(name=name), ("A", "Y", "VDD", "VSS"))
    cell.add(sized(nmos)(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS), name="n")
    cell.add(sized(pmos)(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD), name="p")
    return cell


def local_inverter():
    """The inverter that makes the complement of a switch's enable, in the switch slices and the trim."""
    return inverter("local_inv", design.LOCAL_INV_NMOS, design.LOCAL_INV_PMOS)


@cache
def tgate():
    gate = ports(h.Module(name="tgate"), ("A", "Z", "EN", "ENB", "VDD", "VSS"))
    gate.add(sized(design.TGATE_NMOS)(d=gate.Z, g=gate.EN, s=gate.A, b=gate.VSS), name="n")
    gate.add(sized(design.TGATE_PMOS)(d=gate.Z, g=gate.ENB, s=gate.A, b=gate.VDD), name="p")
    return gate


SLICE_PORTS = ("INA", "INB", "VCM", "EN", "SA", "SB", "VDD", "VSS")


@cache
def switch_slice():
    """One unit of a bit's switch box: SA follows INA and SB follows INB while EN is high, both sit on VCM otherwise."""
    cell = ports(h.Module(name="switch_slice"), SLICE_PORTS)
    cell.add(h.Signal(name="ENB"))
    local = local_inverter()
    gate = tgate()
    supply = dict(VDD=cell.VDD, VSS=cell.VSS)
    cell.add(local(A=cell.EN, Y=cell.ENB, **supply), name="inv")
    cell.add(gate(A=cell.INA, Z=cell.SA, EN=cell.EN, ENB=cell.ENB, **supply), name="ina")
    cell.add(gate(A=cell.VCM, Z=cell.SA, EN=cell.ENB, ENB=cell.EN, **supply), name="parka")
    cell.add(gate(A=cell.INB, Z=cell.SB, EN=cell.EN, ENB=cell.ENB, **supply), name="inb")
    cell.add(gate(A=cell.VCM, Z=cell.SB, EN=cell.ENB, ENB=cell.EN, **supply), name="parkb")
    return cell


TRIM_CELL_PORTS = ("IN", "OUT", "EN", "ENB", "VDD", "VSS")


@cache
def trim_cell():
    """A fraction of a unit inverter whose supplies are cut while EN is low."""
    cell = ports(h.Module(name="trim_cell"), TRIM_CELL_PORTS)
    cell.add(h.Signal(name="SN"))
    cell.add(h.Signal(name="SP"))
    cell.add(sized(design.TRIM_NMOS)(d=cell.OUT, g=cell.IN, s=cell.SN, b=cell.VSS), name="n")
    cell.add(sized(design.TRIM_PMOS)(d=cell.OUT, g=cell.IN, s=cell.SP, b=cell.VDD), name="p")
    cell.add(sized(design.TRIM_SWITCH_NMOS)(d=cell.SN, g=cell.EN, s=cell.VSS, b=cell.VSS), name="sn")
    cell.add(sized(design.TRIM_SWITCH_PMOS)(d=cell.SP, g=cell.ENB, s=cell.VDD, b=cell.VDD), name="sp")
    return cell


# SWITCH BOXES
BOX_PORTS = (
    ("INP", "INN", "VCM")
    + tuple(f"B{bit}" for bit in range(design.BITS))
    + tuple(f"S{side}{bit}" for side in "AB" for bit in range(design.BITS))
    + ("VDD", "VSS")
)


@cache
def switch_boxes():
    """The four boxes: bit q drives SAq and SBq through 2^q slices. Bit 1 takes the inputs crossed."""
    cell = ports(h.Module(name="switch_boxes"), BOX_PORTS)
    net = lambda name: getattr(cell, name)
    box = switch_slice()
    for bit in range(design.BITS):
        ina, inb = (cell.INN, cell.INP) if design.BIT_SIGN[bit] < 0 else (cell.INP, cell.INN)
        for index in range(design.slices(bit)):
            cell.add(
                box(INA=ina, INB=inb, VCM=cell.VCM, EN=net(f"B{bit}"), SA=net(f"SA{bit}"), SB=net(f"SB{bit}"),
                    VDD=cell.VDD, VSS=cell.VSS),
                name=f"sw{bit}_{index}",
            )
    return cell


# GM2 AND GM3
COMPENSATION_PORTS = ("OUTP", "OUTN") + tuple(f"TRIM{bit}" for bit in range(design.TRIM_BITS)) + ("VDD", "VSS")


@cache
def compensation():
    """gm2 cross-coupled and gm3 self-loaded on OUTP and OUTN, gm3 trimmed by TRIM[2:0].

    gm2 and the always-on part of gm3 keep their switches, tied on, so that every cell is the same.
    """
    cell = ports(h.Module(name="compensation"), COMPENSATION_PORTS)
    net = lambda name: getattr(cell, name)
    supply = dict(VDD=cell.VDD, VSS=cell.VSS)
    for bit in range(design.TRIM_BITS):
        cell.add(h.Signal(name=f"TRIMB{bit}"))
    trim = trim_cell()
    trim_inv = local_inverter()
    for bit in range(design.TRIM_BITS):
        cell.add(trim_inv(A=net(f"TRIM{bit}"), Y=net(f"TRIMB{bit}"), **supply), name=f"inv{bit}")
    on = dict(EN=cell.VDD, ENB=cell.VSS)
    for side, out, other in (("p", cell.OUTP, cell.OUTN), ("n", cell.OUTN, cell.OUTP)):
        for index in range(design.GM2_CELLS):
            cell.add(trim(IN=other, OUT=out, **on, **supply), name=f"gm2{side}_{index}")
        for index in range(design.GM3_BASE_CELLS):
            cell.add(trim(IN=out, OUT=out, **on, **supply), name=f"gm3{side}_{index}")
        for bit, count in enumerate(design.TRIM_FINGER_CELLS):
            switched = dict(EN=net(f"TRIM{bit}"), ENB=net(f"TRIMB{bit}"))
            for index in range(count):
                cell.add(trim(IN=out, OUT=out, **switched, **supply), name=f"gm3{side}_t{bit}_{index}")
    return cell


# RESET
RESET_PORTS = ("OUTP", "OUTN", "VCM", "RST", "VDD", "VSS")


@cache
def reset():
    """While RST is high, OUTP is shorted to OUTN and both are tied to VCM."""
    cell = ports(h.Module(name="reset"), RESET_PORTS)
    cell.add(h.Signal(name="RSTB"))
    reset_inv = inverter("reset_inv", design.RESET_INV_NMOS, design.RESET_INV_PMOS)
    cell.add(reset_inv(A=cell.RST, Y=cell.RSTB, VDD=cell.VDD, VSS=cell.VSS), name="inv")
    switches = (("short", cell.OUTP, cell.OUTN, design.RESET_SHORT_NMOS, design.RESET_SHORT_PMOS),
                ("tiep", cell.OUTP, cell.VCM, design.RESET_TIE_NMOS, design.RESET_TIE_PMOS),
                ("tien", cell.OUTN, cell.VCM, design.RESET_TIE_NMOS, design.RESET_TIE_PMOS))
    for name, one, two, nmos, pmos in switches:
        cell.add(sized(nmos)(d=one, g=cell.RST, s=two, b=cell.VSS), name=f"{name}_n")
        cell.add(sized(pmos)(d=one, g=cell.RSTB, s=two, b=cell.VDD), name=f"{name}_p")
    return cell


# MAC
MAC_PORTS = (
    ("INP", "INN", "VCM")
    + tuple(f"B{bit}" for bit in range(design.BITS))
    + tuple(f"TRIM{bit}" for bit in range(design.TRIM_BITS))
    + ("RST", "OUTP", "OUTN", "VDD", "VSS")
)


@cache
def mac():
    top = ports(h.Module(name="mac"), MAC_PORTS)
    supply = dict(VDD=top.VDD, VSS=top.VSS)
    net = lambda name: getattr(top, name)
    switched = {f"S{side}{bit}": top.add(h.Signal(name=f"S{side}{bit}")) for side in "AB" for bit in range(design.BITS)}
    outputs = dict(OUTP=top.OUTP, OUTN=top.OUTN)

    row_inputs = {name[1:]: signal for name, signal in switched.items()}
    top.add(gm_row()(**row_inputs, **outputs, VCM=top.VCM, **supply), name="row")
    codes = {f"B{bit}": net(f"B{bit}") for bit in range(design.BITS)}
    top.add(switch_boxes()(INP=top.INP, INN=top.INN, VCM=top.VCM, **codes, **switched, **supply), name="boxes")
    trims = {f"TRIM{bit}": net(f"TRIM{bit}") for bit in range(design.TRIM_BITS)}
    top.add(compensation()(**outputs, **trims, **supply), name="comp")
    top.add(reset()(**outputs, VCM=top.VCM, RST=top.RST, **supply), name="reset")

    top.add(sized(design.INTEGRATION_CAP)(c0=top.OUTP, c1=top.VSS), name="cint_p")
    top.add(sized(design.INTEGRATION_CAP)(c0=top.OUTN, c1=top.VSS), name="cint_n")
    top.add(sized(design.VCM_CAP)(c0=top.VCM, c1=top.VSS), name="cvcm")
    return top


CELLS = {
    "switch_slice": switch_slice,
    "switch_boxes": switch_boxes,
    "trim_cell": trim_cell,
    "compensation": compensation,
    "reset": reset,
    "mac": mac,
}
