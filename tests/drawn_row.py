from meridian_mac import design
from meridian_mac.layout import gm

from gds import region


class DrawnRowError(AssertionError):
    pass






def unit_strips(layout, cell):
    """NMOS strips of the unit transconductor's exact size, left to right, in dbu."""
    columns = gm.unit_columns()
    length = round(columns["length"] / layout.dbu)
    width = round(design.UNIT_NMOS.w / layout.dbu)
    diff = region(layout, cell, "diff") & region(layout, cell, "nsdm")
    found = [polygon.bbox() for polygon in diff.each()
             if polygon.is_box() and polygon.bbox().width() == length and polygon.bbox().height() == width]
    return sorted(found, key=lambda box: box.left)


def slot_order(layout, cell):
    """What each slot of the drawn row is wired as, read from the vias that land on its metal-2 buses.

    A slot whose gates land on A<q> and B<q> and whose drains land on OUTN and OUTP is bit q, one whose four
    lines land on VCM is a replica, and one with no via on any bus is a dummy. Anything else is an error.
    """
    strips = unit_strips(layout, cell)
    if not strips:
        raise DrawnRowError("no unit transconductor strip in the layout")
    rows = gm.unit_rows(len(gm.ROW_BUSES))
    origin = strips[0].bottom - round(rows["n_diff"] / layout.dbu)
    if any(strip.bottom != strips[0].bottom for strip in strips):
        raise DrawnRowError("the unit strips are not in one row")
    bus_at = {origin + round(y / layout.dbu): net for net, y in zip(gm.ROW_BUSES, rows["buses"])}
    columns = gm.unit_columns()
    lines = {key: round(columns[key] / layout.dbu) for key in ("gate_a", "gate_b", "drain_a", "drain_b")}

    vias = [polygon.bbox().center() for polygon in region(layout, cell, "via").each()]
    order = []
    for strip in strips:
        wired = {}
        for key, offset in lines.items():
            x = strip.left + offset
            nets = [bus_at[via.y] for via in vias if via.x == x and via.y in bus_at]
            if len(nets) > 1:
                raise DrawnRowError(f"line {key} of the slot at x = {strip.left * layout.dbu} um lands on {nets}")
            wired[key] = nets[0] if nets else None
        order.append(classify(wired, strip.left * layout.dbu))
    return tuple(order)


def classify(wired, x):
    if not any(wired.values()):
        return design.DUMMY
    if set(wired.values()) == {"VCM"}:
        return design.REPLICA
    for bit in range(design.BITS):
        if wired == {"gate_a": f"A{bit}", "gate_b": f"B{bit}", "drain_a": "OUTN", "drain_b": "OUTP"}:
            return bit
    raise DrawnRowError(f"the slot at x = {x} um is wired as {wired}")


def centroids(order):
    """Centroid of each entry's slots, in slots from the row's centre."""
    centre = (len(order) - 1) / 2
    found = {}
    for entry in set(order):
        places = [index for index, other in enumerate(order) if other == entry]
        found[entry] = sum(places) / len(places) - centre
    return found
