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
) + tuple((f"mux{bit}", f"tapm{bit}", f"taps{bit}", f"bpre{bit}", f"bdrive{bit}") for bit in range(tapreg.TAP_BITS)) + tuple(
    (f"tmux{bit}", f"trimm{bit}", f"trims{bit}", f"tdrive{bit}") for bit in range(tapreg.TRIM_BITS))
PACKED_ROWS = 3
WIDTH = 51 * PITCH  # the widest row, B3's
RIGHT_EDGE = PITCH  # the supply straps are all on the left
OUTPUTS_ON_TOP = tapreg.OUTPUTS


def total_width():
    return EDGE + WIDTH + RIGHT_EDGE


def rows():
    return take_rows(tapreg.gates(), ROWS, "tapreg")


def tapreg_layout():
    drawing = Drawing("tapreg")
    plan = Floorplan(drawing)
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

    top = snap(len(plan.slots) * H + 0.24)
    edges = {port: (top if port in OUTPUTS_ON_TOP else -0.24) for port in tapreg.PORTS if port not in ("VDD", "VSS")}
    result = route.route(plan.terminals, plan.bands(), edges=edges, left=EDGE + PITCH, right=width - RIGHT_EDGE - PITCH)
    route.draw(drawing, result)
    for port, y in edges.items():
        x = result.columns[port][0]
        drawing.pin("met4", port, x - route.COLUMN / 2, min(y, y - 0.6 * (y > 0)), x + route.COLUMN / 2, max(y, y + 0.6 * (y < 0)))
    supply_straps(drawing, plan, [("VSS", PITCH), ("VDD", 3 * PITCH)])
    drawing.plan, drawing.route = plan, result
    return drawing


CELLS = {"tapreg": tapreg_layout}
