from meridian_mac import design, regfile

from . import bitcell, gates, route
from .primitives import IMPLANT_ENCLOSURE, VIA, Drawing, Placed, snap

H = design.RF_ROW_HEIGHT
PITCH = 0.46
EDGE = 4 * PITCH  # supply straps at each side
STRAP = 2 * PITCH  # between a wordline driver and the array
SUPPLY_STRAP = 0.6  # met2
PAD = 0.32


def multiple(value):
    steps = round(value / PITCH)
    if abs(steps * PITCH - value) > 1e-6:
        raise ValueError(f"{value} um is not a multiple of {PITCH} um")
    return steps


class Floorplan:
    """Rows of cells from the bottom. Even rows are drawn as they are, odd rows mirrored about their top
    edge, so neighbours share a rail."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.terminals = []
        self.slots = []  # per row: True where mirrored
        self.cells = []  # (name, x, row, width)
        self.gate_rows = {}

    def new_row(self):
        """A row of cells above the last, sharing its bottom rail with the row below."""
        self.slots.append(not self.slots[-1] if self.slots else False)
        return len(self.slots) - 1

    def bands(self):
        return {row: route.Band(row * H, (row + 1) * H) for row in range(len(self.slots))}

    def rails(self):
        """(y, net) of every rail."""
        found = set()
        for row, slot in enumerate(self.slots):
            found.add((row * H, "VDD" if slot else "VSS"))
            found.add(((row + 1) * H, "VSS" if slot else "VDD"))
        return sorted(found)

    def row_view(self, row, x, mirror_x=False, width=0.0):
        multiple(x)
        y = row * H
        if self.slots[row]:
            return Placed(self.drawing, x + (width if mirror_x else 0), y + H, mirror_x=mirror_x, mirror_y=True)
        return Placed(self.drawing, x + (width if mirror_x else 0), y, mirror_x=mirror_x)

    def gate(self, row, x, gate, mirror_x=False):
        width = gates.WIDTH[gate.kind]
        view = self.row_view(row, x, mirror_x, width)
        block = gates.draw(view, gate.kind)
        self.cells.append((gate.name, x, row, width))
        self.gate_rows.setdefault(gate.name, set()).add(row)
        for pin, net in gate.pins.items():
            x1, y1, x2, y2 = view.box(*block.pins[pin][0][1:])
            point = (snap((x1 + x2) / 2), snap((y1 + y2) / 2))
            if net in ("VDD", "VSS"):
                rail = self.rail_y(row, net)
                self.terminals.append(route.Terminal(net, row, *point, kind="rail", rail_y=rail))
            else:
                self.terminals.append(route.Terminal(net, row, *point))
        return x + width

    def filler(self, row, x, width):
        if width > 0:
            gates.filler(self.row_view(row, x, width=width), width)
        return x + width

    def row_ends(self, width):
        """Carry the implant of each rail's tap strip IMPLANT_ENCLOSURE past both side edges. The strips run
        to the edges, so without this the implant there ends flush with the tap (nsd.5a, psd.5a)."""
        for y, net in self.rails():
            implant = "nsdm" if net == "VDD" else "psdm"
            for x1, x2 in ((-IMPLANT_ENCLOSURE, 0.0), (width, width + IMPLANT_ENCLOSURE)):
                self.drawing.rect(implant, x1, y - gates.IMPLANT_HALF, x2, y + gates.IMPLANT_HALF)

    def rail_y(self, row, net):
        bottom = "VDD" if self.slots[row] else "VSS"
        return row * H if net == bottom else (row + 1) * H


def array_width():
    return (design.RF_BITS + 1) * bitcell.WIDTH


def driver_width():
    return gates.WIDTH["nand2"] + gates.WIDTH["inv2"]


# The periphery stands beside the array, in the array's own rows: the write port in a strip on the
# left, the read port in a strip on the right, a row of gate groups each. An entry names a gate or the
# stem of a group of gates (wdata0 for wdata0_inv to wdata0_outb). Rows count from the bottom of the
# block; the first three hold the column slices under the array, the words follow, then the replica row.
WRITE_STRIP = (
    ("wclk", "we"),
    ("waddr0", "wbusy"),
    ("waddr1",),
    ("waddr2",),
    ("waddr3",),
    ("wpre1_0", "wpre1_1", "wpre1_2"),
    ("wpre1_3", "wpre0_0"),
    ("wpre0_1", "wpre0_2"),
    ("wpre0_3", "wgate"),
    ("wpulse0", "wpulse1", "wpulse2", "wpulse3", "wpulse4"),
    ("wrep",),
) + tuple((f"wdata{bit}", f"wbl{bit}", f"wblb{bit}") for bit in range(design.RF_BITS))
READ_STRIP = (
    ("rdata0", "enable"),
    ("rdata1", "rclk"),
    ("rdata2", "pc"),
    ("rdata3", "rep"),
) + tuple((f"rdata{bit}",) for bit in range(4, design.RF_BITS)) + (
    ("raddr0",),
    ("raddr1",),
    ("raddr2",),
    ("raddr3",),
    ("rpre0_0", "rpre0_1"),
    ("rpre0_2", "rpre0_3"),
    ("rpre1_0", "rpre1_1", "rpre1_2"),
    ("rpre1_3",),
)
WRITE_STRIP_WIDTH = 33 * PITCH
READ_STRIP_WIDTH = 30 * PITCH
SLICE_ROWS = 3  # precharge next to the array, then keeper, then sense
ROWS = SLICE_ROWS + design.RF_WORDS + 1  # the slices, the words and the replica row
FIRST_WORD = SLICE_ROWS
DATA_PORTS_ON_TOP = tuple(f"WDATA{bit}" for bit in range(design.RF_BITS))


def left_array():
    return EDGE + WRITE_STRIP_WIDTH + driver_width() + STRAP


def right_strip():
    return left_array() + array_width() + STRAP + driver_width()


def total_width():
    return right_strip() + READ_STRIP_WIDTH + EDGE


def named(gate, entry):
    return gate.name == entry or gate.name.startswith(entry + "_")


COLUMN_STEMS = ("precharge", "keeper", "sense")


def column_of(gate):
    """The array column whose slice of the periphery holds a gate (0 is the replica), or None."""
    for column, suffix in enumerate(["r"] + [str(bit) for bit in range(design.RF_BITS)]):
        for stem in COLUMN_STEMS:
            if gate.name == f"{stem}{suffix}" or gate.name.startswith(f"{stem}{suffix}_"):
                return column
    return None


def slice_key(gate):
    return next(index for index, stem in enumerate(COLUMN_STEMS) if gate.name.startswith(stem))


def take_rows(gate_list, table, where):
    """The gates of each row of table, in its order. An entry names a gate or the stem of a group of gates,
    and every gate must be taken."""
    left = list(gate_list)
    rows = []
    for entries in table:
        row = []
        for entry in entries:
            found = [gate for gate in left if named(gate, entry)]
            if not found:
                raise ValueError(f"no gate left for {entry} in {where}")
            row += found
            left = [gate for gate in left if gate not in found]
        rows.append(row)
    if left:
        raise ValueError(f"gates in no row of {where}: {', '.join(gate.name for gate in left)}")
    return rows


def strip_rows(write):
    """The gates of one port's strip, row by row from the bottom, as WRITE_STRIP or READ_STRIP lists them."""
    everything, _ = regfile.periphery()
    port = [gate for gate in everything if gate.name.startswith("w") == write and column_of(gate) is None]
    rows = take_rows(port, WRITE_STRIP if write else READ_STRIP, f"the {'write' if write else 'read'} strip")
    if len(rows) > ROWS:
        raise ValueError(f"{len(rows)} strip rows in a block of {ROWS}")
    return rows + [[] for _ in range(ROWS - len(rows))]


def column_slices():
    """Per array column, its slice gates by level: level 0 next to the array."""
    everything, _ = regfile.periphery()
    slices = {column: [] for column in range(design.RF_BITS + 1)}
    for gate in everything:
        column = column_of(gate)
        if column is not None:
            slices[column].append(gate)
    levels = {column: sorted(gate_list, key=slice_key) for column, gate_list in slices.items()}
    for column, gate_list in levels.items():
        if len(gate_list) != SLICE_ROWS:
            raise ValueError(f"column {column}: {len(gate_list)} slice gates, not one for each of {SLICE_ROWS} rows")
    return levels


def spread(plan, row, x0, width, row_gates):
    """Gates placed from x0 with the spare width shared out between them in whole pitches."""
    spare = multiple(snap(width - sum(gates.WIDTH[gate.kind] for gate in row_gates)))
    if spare < 0:
        raise ValueError(f"row {row}: {', '.join(gate.name for gate in row_gates)} are wider than {width} um")
    count = len(row_gates) + 1
    x = x0
    for position, gate in enumerate(row_gates):
        x = plan.filler(row, x, snap(PITCH * (spare * (position + 1) // count - spare * position // count)))
        x = plan.gate(row, x, gate)
    plan.filler(row, x, snap(x0 + width - x))


def slice_row(plan, row, level, slices):
    x = plan.filler(row, EDGE + WRITE_STRIP_WIDTH, driver_width() + STRAP)
    for column in range(design.RF_BITS + 1):
        spread(plan, row, x + column * bitcell.WIDTH, bitcell.WIDTH, [slices[column][level]])
    plan.filler(row, x + array_width(), STRAP + driver_width())


def array_row(plan, row, word, drivers):
    write_gates = [gate for gate in drivers[word] if gate.name.startswith("w")]
    read_gates = [gate for gate in drivers[word] if not gate.name.startswith("w")]
    x = EDGE + WRITE_STRIP_WIDTH
    if write_gates:
        for gate in write_gates:
            x = plan.gate(row, x, gate)
    else:
        x = plan.filler(row, x, driver_width())
    x = plan.filler(row, x, STRAP)

    for column in range(design.RF_BITS + 1):
        view = plan.row_view(row, x)
        if word == design.RF_WORDS:
            bitcell.replica(view, active=True) if column == 0 else bitcell.filler(view)
        elif column == 0:
            bitcell.replica(view, active=False)
        else:
            bitcell.bitcell(view)
        plan.cells.append((f"cell{word}_{column}", x, row, bitcell.WIDTH))
        x += bitcell.WIDTH
    x = plan.filler(row, x, STRAP)

    # read drivers face the array from the right, drawn mirrored
    x_end = right_strip()
    for gate in read_gates:
        x_end -= gates.WIDTH[gate.kind]
        plan.gate(row, snap(x_end), gate, mirror_x=True)
    plan.filler(row, x, snap(x_end - x))

    # wordline straps from the drivers onto the array's tracks
    for net, track_y, pad_x, edge_x in (
        (f"wwl{word}", bitcell.WWL_Y, left_array() - PITCH, left_array()),
        (f"rwl{word}" if word < design.RF_WORDS else "rwlr", bitcell.RWL_Y, left_array() + array_width() + PITCH,
         left_array() + array_width()),
    ):
        if word == design.RF_WORDS and net.startswith("wwl"):
            continue
        view = plan.row_view(row, 0.0)
        y = view.y(track_y)
        plan.drawing.centred("met1", pad_x, y, PAD, PAD)
        plan.drawing.rect("met1", pad_x, y - bitcell.TRACK / 2, edge_x, y + bitcell.TRACK / 2)
        plan.terminals.append(route.Terminal(net, row, pad_x, snap(y)))


def bitline_terminals(plan, write_rows):
    """Read bitlines meet their slices' track in the row of word 0; each write bitline meets its driver
    in the driver's own row, so the pair runs straight in from the strip."""
    driver_row = {gate.name: row for row, row_gates in enumerate(write_rows) for gate in row_gates}
    for column in range(design.RF_BITS + 1):
        x0 = left_array() + column * bitcell.WIDTH
        lines = [("rblr" if column == 0 else f"rbl{column - 1}", bitcell.RBL_X, FIRST_WORD)]
        if column:
            bit = column - 1
            for net, offset in ((f"wbl{bit}", bitcell.WBL_X), (f"wblb{bit}", bitcell.WBLB_X)):
                band = driver_row[net]
                if not FIRST_WORD <= band < FIRST_WORD + design.RF_WORDS:
                    raise ValueError(f"the driver of {net} is in row {band}, beside no word")
                lines.append((net, offset, band))
        for net, offset, band in lines:
            plan.terminals.append(route.Terminal(net, band, snap(x0 + offset), band * H + H / 2, kind="line"))


def floorplan(plan):
    write_rows, read_rows = strip_rows(True), strip_rows(False)
    slices = column_slices()
    drivers = regfile.row_drivers()
    for row in range(ROWS):
        plan.new_row()
        plan.filler(row, 0.0, EDGE)
        spread(plan, row, EDGE, WRITE_STRIP_WIDTH, write_rows[row])
        if row < SLICE_ROWS:
            slice_row(plan, row, SLICE_ROWS - 1 - row, slices)
        else:
            array_row(plan, row, row - FIRST_WORD, drivers)
        spread(plan, row, right_strip(), READ_STRIP_WIDTH, read_rows[row])
        plan.filler(row, right_strip() + READ_STRIP_WIDTH, EDGE)
    bitline_terminals(plan, write_rows)


def supply_straps(drawing, plan, straps):
    """met2 straps at (net, x) over every row, with a via onto each rail of their net and a pin on the first
    strap of each net."""
    top = len(plan.slots) * H
    pinned = set()
    for net, x in straps:
        drawing.rect("met2", x - SUPPLY_STRAP / 2, -0.24, x + SUPPLY_STRAP / 2, top + 0.24)
        for y, rail in plan.rails():
            if rail == net:
                drawing.centred("via", x, y, VIA, VIA)
        if net not in pinned:
            drawing.pin("met2", net, x - SUPPLY_STRAP / 2, -0.24, x + SUPPLY_STRAP / 2, 0.5)
            pinned.add(net)


def regfile_layout():
    drawing = Drawing("regfile")
    plan = Floorplan(drawing)
    width = total_width()
    multiple(width)
    floorplan(plan)
    plan.row_ends(width)

    bands = plan.bands()
    top = snap(ROWS * H + 0.24)
    edges = {port: (top if port in DATA_PORTS_ON_TOP else -0.24) for port in regfile.PORTS if port not in ("VDD", "VSS")}
    # bitline columns drop straight under their lines; predecoder columns stand by the row drivers they feed
    anchors = {terminal.net: terminal.x for terminal in plan.terminals if terminal.kind == "line"}
    outputs = {gate.output: gate for gate in regfile.periphery()[0]}
    for terminal in plan.terminals:
        gate = outputs.get(terminal.net)
        if gate and gate.name.startswith("sense") and terminal.band in plan.gate_rows[gate.name]:
            anchors[terminal.net] = terminal.x  # the sense output rises from its own slice
    for gate in outputs.values():
        if "pre0_" in gate.output or "pre1_" in gate.output:
            if not gate.output.endswith("_b"):
                anchors[gate.output] = EDGE + WRITE_STRIP_WIDTH if gate.output.startswith("w") else right_strip()
    result = route.route(plan.terminals, bands, edges=edges, left=EDGE + PITCH, right=width - EDGE - PITCH,
                         anchors=anchors)
    route.draw(drawing, result)
    for port, y in edges.items():
        x = result.columns[port][0]
        drawing.pin("met4", port, x - route.COLUMN / 2, min(y, y - 0.6 * (y > 0)), x + route.COLUMN / 2, max(y, y + 0.6 * (y < 0)))
    supply_straps(drawing, plan, [("VSS", PITCH), ("VDD", 3 * PITCH), ("VSS", width - PITCH), ("VDD", width - 3 * PITCH)])
    drawing.plan, drawing.route = plan, result
    return drawing


CELLS = {"regfile": regfile_layout}
