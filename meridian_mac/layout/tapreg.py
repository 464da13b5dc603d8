from meridian_mac import tapreg

from . import route
from .primitives import Drawing, snap
from .regfile import EDGE, H, PITCH, Floorplan, multiple, spread, supply_straps, take_rows

# Rows from the bottom, each a list of gates or gate groups, as in the register file's strips. The select
# flip-flops sit next to the inputs at the bottom edge, the trim register next to the outputs at the top.
# Their rows are packed from the left, since spread out their wiring needs more than a row's seven tracks.
ROWS = (
    ("tloadm", "clock"),
    ("tloads",),
    ("nselm", "nsels"),
) + tuple((f"mux{bit}", f"tapm{bit}", f"taps{bit}", f"bdrive{bit}") for bit in range(tapreg.TAP_BITS)) + tuple(
    (f"tmux{bit}", f"trimm{bit}", f"trims{bit}", f"tdrive{bit}") for bit in range(tapreg.TRIM_BITS))
PACKED_ROWS = 3
# B3's driver chain leaves no room in its row for the whole multiplexer, so two of its gates sit at the near
# ends of the rows on either side. Both in the row above would need eight tracks there once the fault
# nsel_latch_only moves the select's columns.
MOVED = {"mux3_low": (5, "right"), "mux3_high": (7, "left")}
WIDTH = 51 * PITCH  # the widest row, B0's
RIGHT_EDGE = PITCH  # the supply straps are all on the left
OUTPUTS_ON_TOP = tapreg.OUTPUTS
# B and TRIM columns alternate at the right edge, so that no two B columns are neighbours
OUTPUT_COLUMNS = ("B3", "TRIM2", "B2", "TRIM1", "B0", "TRIM0", "B1")
MET2_SPACE = 0.14
MIRROR_TRIES = 4


def total_width():
    return EDGE + WIDTH + RIGHT_EDGE


def rows():
    found = take_rows(tapreg.gates(), ROWS, "tapreg")
    moved = [gate for row in found for gate in row if gate.name in MOVED]
    found = [[gate for gate in row if gate.name not in MOVED] for row in found]
    for gate in moved:
        row, side = MOVED[gate.name]
        found[row].insert(0 if side == "left" else len(found[row]), gate)
    return found


class MirroringFloorplan(Floorplan):
    """A floor plan that draws the gates named in mirrored the other way round."""

    def __init__(self, drawing, mirrored):
        super().__init__(drawing)
        self.mirrored = mirrored

    def gate(self, row, x, gate, mirror_x=False):
        return super().gate(row, x, gate, mirror_x or gate.name in self.mirrored)


def clashes(result):
    """Pairs of met2 stubs of two nets closer than the met2 space. The route keeps the stubs of a row apart,
    but a stub down to a rail ends beyond it, in the next row."""
    found = []
    stubs = sorted(result.stubs, key=lambda stub: stub[1])
    for index, (net, x, low, high, _) in enumerate(stubs):
        for other in stubs[index + 1:]:
            if other[1] - x >= route.STUB + MET2_SPACE - 1e-6:
                break
            gap = max(other[2] - high, low - other[3]) - 2 * route.STUB_END
            if other[0] != net and gap < MET2_SPACE - 1e-6:
                found.append(((net, x, low, high), other[:4]))
    return found


def rail_gates(plan, found):
    """The gates whose rail stubs take part in the clashes."""
    names = set()
    for pair in found:
        for net, x, low, high in pair:
            for terminal in plan.terminals:
                if terminal.kind == "rail" and terminal.x == x and low <= terminal.y <= high:
                    names |= {name for name, left, row, width in plan.cells
                              if row == terminal.band and left <= x <= left + width}
    return names


def draw(mirrored):
    drawing = Drawing("tapreg")
    plan = MirroringFloorplan(drawing, mirrored)
    width = total_width()
    multiple(width)
    for row_gates in rows():
        row = plan.new_row()
        plan.filler(row, 0.0, EDGE)
        if row < PACKED_ROWS:
            x = EDGE
            for gate in row_gates:
                x = plan.gate(row, x, gate)
            plan.filler(row, x, snap(EDGE + WIDTH - x))
        else:
            spread(plan, row, EDGE, WIDTH, row_gates)
        plan.filler(row, EDGE + WIDTH, RIGHT_EDGE)
    plan.row_ends(width)

    top = snap(len(plan.slots) * H + 0.24)
    edges = {port: (top if port in OUTPUTS_ON_TOP else -0.24) for port in tapreg.PORTS if port not in ("VDD", "VSS")}
    right = width - RIGHT_EDGE - PITCH
    last = snap(EDGE + PITCH + (right - EDGE - PITCH) // route.COLUMN_PITCH * route.COLUMN_PITCH)
    anchors = {net: snap(last - (len(OUTPUT_COLUMNS) - 1 - index) * route.COLUMN_PITCH)
               for index, net in enumerate(OUTPUT_COLUMNS)}
    result = route.route(plan.terminals, plan.bands(), edges=edges, left=EDGE + PITCH, right=right, anchors=anchors)
    return drawing, plan, result, edges


def tapreg_layout():
    # A gate whose rail stub meets a stub of the next row is mirrored, which moves its tied pins across the cell
    mirrored = set()
    for _ in range(MIRROR_TRIES + 1):
        drawing, plan, result, edges = draw(mirrored)
        found = clashes(result)
        if not found:
            break
        mirrored ^= rail_gates(plan, found)
    else:
        raise route.RouteError(f"met2 stubs closer than {MET2_SPACE} um: {found[0]}")

    route.draw(drawing, result)
    for port, y in edges.items():
        x = result.columns[port][0]
        drawing.pin("met4", port, x - route.COLUMN / 2, min(y, y - 0.6 * (y > 0)), x + route.COLUMN / 2, max(y, y + 0.6 * (y < 0)))
    supply_straps(drawing, plan, [("VSS", PITCH), ("VDD", 3 * PITCH)])
    drawing.plan, drawing.route = plan, result
    return drawing


CELLS = {"tapreg": tapreg_layout}
