from functools import cache

import hdl21 as h

from meridian_mac import design, regfile

from .gm import ports, sized

SUPPLY = ("VDD", "VSS")


# PERIPHERY GATES
# Series stacks run from the output down: the first input is nearest Y, the last nearest VSS.
def inverter(cell, fingers):
    for finger in range(fingers):
        cell.add(sized(design.GATE_NMOS)(d=cell.Y, g=cell.A, s=cell.VSS, b=cell.VSS), name=f"n{finger}")
        cell.add(sized(design.GATE_PMOS)(d=cell.Y, g=cell.A, s=cell.VDD, b=cell.VDD), name=f"p{finger}")


def stack_gate(cell, inputs, series, parallel, fingers=1):
    """A NAND (series NMOS to VSS) or a NOR (series PMOS to VDD). series and parallel are (device, rail,
    name prefix). Each finger is a whole stack of its own, as drawn; the stacks share no inner node."""
    (series_mos, series_rail, series_name), (parallel_mos, parallel_rail, parallel_name) = series, parallel
    for finger in range(fingers):
        suffix = str(finger) if fingers > 1 else ""
        top = cell.Y
        for index, pin in enumerate(inputs):
            gate = getattr(cell, pin)
            rail = getattr(cell, series_rail)
            bottom = rail if index == len(inputs) - 1 else cell.add(h.Signal(name=f"stack{index}{suffix}"))
            cell.add(sized(series_mos)(d=top, g=gate, s=bottom, b=rail), name=f"{series_name}{pin.lower()}{suffix}")
            other = getattr(cell, parallel_rail)
            cell.add(sized(parallel_mos)(d=cell.Y, g=gate, s=other, b=other), name=f"{parallel_name}{pin.lower()}{suffix}")
            top = bottom


NAND = ((design.GATE_NMOS, "VSS", "n"), (design.GATE_PMOS, "VDD", "p"))
NOR = ((design.GATE_PMOS, "VDD", "p"), (design.GATE_NMOS, "VSS", "n"))


def pull_up(cell, mos):
    cell.add(sized(mos)(d=cell.D, g=cell.G, s=cell.VDD, b=cell.VDD), name="p")


@cache
def gate(kind):
    pins = regfile.KINDS[kind]
    cell = ports(h.Module(name=f"rf_{kind}"), pins + SUPPLY)
    if kind.startswith("inv"):
        inverter(cell, regfile.FINGERS[kind])
    elif kind.startswith("nand"):
        stack_gate(cell, pins[:-1], *NAND, regfile.FINGERS[kind])
    elif kind.startswith("nor"):
        stack_gate(cell, pins[:-1], *NOR)
    elif kind == "precharge":
        pull_up(cell, design.PRECHARGE_PMOS)
    elif kind == "keeper":
        pull_up(cell, design.KEEPER_PMOS)
    else:
        raise ValueError(f"no schematic for gate kind {kind}")
    return cell


# ARRAY CELLS
BITCELL_PORTS = ("WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS")
REPLICA_PORTS = ("RWL", "RBL", "VDD", "VSS")


def read_stack(cell, upper_gate, lower_gate):
    stack = cell.add(h.Signal(name="STACK"))
    cell.add(sized(design.CELL_READ)(d=cell.RBL, g=upper_gate, s=stack, b=cell.VSS), name="read")
    cell.add(sized(design.CELL_READ)(d=stack, g=lower_gate, s=cell.VSS, b=cell.VSS), name="read_pd")


@cache
def bitcell():
    cell = ports(h.Module(name="rf_bitcell"), BITCELL_PORTS)
    q = cell.add(h.Signal(name="Q"))
    qb = cell.add(h.Signal(name="QB"))
    for side, node, other, line in (("q", q, qb, cell.WBL), ("qb", qb, q, cell.WBLB)):
        cell.add(sized(design.CELL_PULL_DOWN)(d=node, g=other, s=cell.VSS, b=cell.VSS), name=f"pd_{side}")
        cell.add(sized(design.CELL_PULL_UP)(d=node, g=other, s=cell.VDD, b=cell.VDD), name=f"pu_{side}")
        cell.add(sized(design.CELL_ACCESS)(d=line, g=cell.WWL, s=node, b=cell.VSS), name=f"access_{side}")
    read_stack(cell, cell.RWL, qb)
    return cell


@cache
def replica(active):
    """The read stack alone with its lower gate on VDD; a dummy holds its upper gate on VSS and leaves RWL open."""
    cell = ports(h.Module(name="rf_replica" if active else "rf_replica_dummy"), REPLICA_PORTS)
    read_stack(cell, cell.RWL if active else cell.VSS, cell.VDD)
    return cell


# REGISTER FILE
def place_gates(top, port_names, gate_list):
    """Every gate of gate_list in top, on nets named as in the list. Returns the function that gives a net by
    name, made on first use."""
    nets = {name: getattr(top, name) for name in port_names}

    def net(name):
        if name not in nets:
            nets[name] = top.add(h.Signal(name=name))
        return nets[name]

    supply = dict(VDD=top.VDD, VSS=top.VSS)
    for item in gate_list:
        pins = {pin: net(name) for pin, name in item.pins.items()}
        top.add(gate(item.kind)(**pins, **supply), name=item.name)
    return net


@cache
def register_file():
    top = ports(h.Module(name="regfile"), regfile.PORTS)
    net = place_gates(top, regfile.PORTS, regfile.all_gates())
    supply = dict(VDD=top.VDD, VSS=top.VSS)

    cell = bitcell()
    for row in range(design.RF_WORDS):
        for bit in range(design.RF_BITS):
            lines = dict(WWL=net(f"wwl{row}"), RWL=net(f"rwl{row}"), WBL=net(f"wbl{bit}"), WBLB=net(f"wblb{bit}"),
                         RBL=net(f"rbl{bit}"))
            top.add(cell(**lines, **supply), name=f"bit{row}_{bit}")
        top.add(replica(active=False)(RWL=net(f"rwl{row}"), RBL=net("rblr"), **supply), name=f"replica{row}")
    top.add(replica(active=True)(RWL=net("rwlr"), RBL=net("rblr"), **supply), name=f"replica{regfile.REPLICA_ROW}")
    return top


CELLS = {"regfile": register_file}
