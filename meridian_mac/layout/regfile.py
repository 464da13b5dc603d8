from meridian_mac import design, regfile

from . import bitcell, gates, route
from .primitives import VIA, Drawing, Placed, snap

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
    """Rows from the bottom: the periphery rows, then the words, then the replica row. Even rows are
    drawn as they are, odd rows mirrored about their top edge, so neighbours share a rail."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.terminals = []
        self.slots = []  # per row: None for an empty channel, else True where mirrored
        self.cells = []  # (name, x, row, width)
        self.gate_rows = {}

    def new_row(self):
        """A row of cells above the last; it shares its bottom rail with a row of cells right below."""
        below = self.slots[-1] if self.slots else None
        self.slots.append(False if below is None else not below)
        return len(self.slots) - 1

    def new_channel(self):
        self.slots.append(None)
        return len(self.slots) - 1

    def bands(self):
        bands = {}
        for row, slot in enumerate(self.slots):
            if slot is not None:
                extra = H if row + 1 < len(self.slots) and self.slots[row + 1] is None else 0.0
                bands[row] = route.Band(row * H, (row + 1) * H + extra)
        return bands

    def rails(self):
        """(y, net) of every rail."""
        found = set()
        for row, slot in enumerate(self.slots):
            if slot is not None:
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

    def rail_y(self, row, net):
        bottom = "VDD" if self.slots[row] else "VSS"
        return row * H if net == bottom else (row + 1) * H


def array_width():
    return (design.RF_BITS + 1) * bitcell.WIDTH


def driver_width():
    return gates.WIDTH["nand2"] + gates.WIDTH["inv2"]


def total_width():
    return EDGE + driver_width() + STRAP + array_width() + STRAP + driver_width() + EDGE


WRITE_PREFIXES = ("w", "we_")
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


def groups(gate_list):
    """Runs of gates that share the stem of their names (one latch, one predecoder), kept in a row."""
    runs = []
    for gate in gate_list:
        stem = gate.name.split("_")[0]
        if runs and runs[-1][0] == stem:
            runs[-1][1].append(gate)
        else:
            runs.append((stem, [gate]))
    return [run for _, run in runs]


def fill(gate_list, width):
    """Gates in their order, in rows of at most width, a group split only where it alone is
    wider than that. Every other row runs backwards, so one row's end sits over the next one's start."""
    rows, current, used = [], [], 0.0
    for run in groups(gate_list):
        size = sum(gates.WIDTH[gate.kind] for gate in run)
        if current and used + size > width + 1e-6:
            rows.append(current)
            current, used = [], 0.0
        for gate in run:
            step = gates.WIDTH[gate.kind]
            if step > width + 1e-6:
                raise ValueError(f"{gate.name} ({step} um) is wider than its {width} um row")
            if current and used + step > width + 1e-6:
                rows.append(current)
                current, used = [], 0.0
            current.append(gate)
            used += step
    if current:
        rows.append(current)
    return [row if index % 2 == 0 else row[::-1] for index, row in enumerate(rows)]


def spread(plan, row, x0, width, row_gates):
    """Gates placed from x0 with the spare width shared out between them in whole pitches."""
    spare = multiple(snap(width - sum(gates.WIDTH[gate.kind] for gate in row_gates)))
    count = len(row_gates) + 1
    x = x0
    for position, gate in enumerate(row_gates):
        x = plan.filler(row, x, snap(PITCH * (spare * (position + 1) // count - spare * position // count)))
        x = plan.gate(row, x, gate)
    plan.filler(row, x, snap(x0 + width - x))


def port_gates(write):
    """The periphery gates of one port, split into control gates and the column slices."""
    everything, _ = regfile.periphery()
    control, slices = [], {column: [] for column in range(design.RF_BITS + 1)}
    for gate in everything:
        if gate.name.startswith(WRITE_PREFIXES) != write:
            continue
        column = column_of(gate)
        if column is None:
            control.append(gate)
        else:
            slices[column].append(gate)

    # the low-address predecoders together, then the high ones, so each address net spans one group
    def group(gate):
        for index, stem in enumerate(("rpre0", "rpre1", "wpre0", "wpre1")):
            if gate.name.startswith(stem):
                return index % 2 + 1
        return 0 if control.index(gate) < first_predecoder else 3
    first_predecoder = next(index for index, gate in enumerate(control) if "pre0_" in gate.name or "pre1_" in gate.name)
    return sorted(control, key=group), slices


def periphery(plan, write, width):
    """Control rows away from the array and column slices, each as wide as a bitcell, beside it. The
    read port sits below the array, the write port above it. Returns the rows used."""
    control, slices = port_gates(write)
    control_rows = fill(control, snap(width - 2 * EDGE))
    slice_rows = {column: fill(sorted(gate_list, key=slice_key), bitcell.WIDTH)
                  for column, gate_list in slices.items()}
    depth = max((len(rows) for rows in slice_rows.values()), default=0)
    left_array = EDGE + driver_width() + STRAP

    def control_row(row, row_gates):
        plan.filler(row, 0.0, EDGE)
        spread(plan, row, EDGE, snap(width - 2 * EDGE), row_gates)
        plan.filler(row, width - EDGE, EDGE)

    def slice_row(row, level):
        plan.filler(row, 0.0, left_array)
        for column, rows in slice_rows.items():
            spread(plan, row, left_array + column * bitcell.WIDTH, bitcell.WIDTH, rows[level] if level < len(rows) else [])
        plan.filler(row, left_array + array_width(), snap(width - left_array - array_width()))

    # slice level 0 is the one next to the array; every control row gets a channel above it
    if write:
        for level in range(depth):
            slice_row(plan.new_row(), level)
        for row_gates in control_rows:
            control_row(plan.new_row(), row_gates)
            plan.new_channel()
    else:
        for row_gates in reversed(control_rows):
            control_row(plan.new_row(), row_gates)
            plan.new_channel()
        for level in range(depth):
            slice_row(plan.new_row(), depth - 1 - level)


def array_rows(plan):
    width = total_width()
    drivers = regfile.row_drivers()
    left_array = EDGE + driver_width() + STRAP
    right_array = left_array + array_width()
    first_row = len(plan.slots)
    for word in range(design.RF_WORDS + 1):
        row = plan.new_row()
        x = plan.filler(row, 0.0, EDGE)
        write_gates = [gate for gate in drivers[word] if gate.name.startswith("w")]
        read_gates = [gate for gate in drivers[word] if not gate.name.startswith("w")]
        if write_gates:
            for gate in write_gates:
                x = plan.gate(row, x, gate)
        else:
            x = plan.filler(row, x, driver_width())
        x = plan.filler(row, x, STRAP)

        for column in range(design.RF_BITS + 1):
            view = plan.row_view(row, x)
            if word == design.RF_WORDS:
                block = bitcell.replica(view, active=True) if column == 0 else bitcell.filler(view)
            elif column == 0:
                block = bitcell.replica(view, active=False)
            else:
                block = bitcell.bitcell(view)
            plan.cells.append((f"cell{word}_{column}", x, row, bitcell.WIDTH))
            x += bitcell.WIDTH
        x = plan.filler(row, x, STRAP)

        # read drivers face the array from the right, drawn mirrored
        x_end = width - EDGE
        for gate in read_gates:
            x_end -= gates.WIDTH[gate.kind]
            plan.gate(row, snap(x_end), gate, mirror_x=True)
        plan.filler(row, x, snap(x_end - x))
        plan.filler(row, width - EDGE, EDGE)

        # wordline straps from the drivers onto the array's tracks
        for net, track_y, pad_x, edge_x in (
            (f"wwl{word}", bitcell.WWL_Y, left_array - PITCH, left_array),
            (f"rwl{word}" if word < design.RF_WORDS else "rwlr", bitcell.RWL_Y, right_array + PITCH, right_array),
        ):
            if word == design.RF_WORDS and net.startswith("wwl"):
                continue
            view = plan.row_view(row, 0.0)
            y = view.y(track_y)
            thickness = bitcell.TRACK
            plan.drawing.centred("met1", pad_x, y, PAD, PAD)
            plan.drawing.rect("met1", pad_x, y - thickness / 2, edge_x, y + thickness / 2)
            plan.terminals.append(route.Terminal(net, row, pad_x, snap(y)))

    # read bitlines leave through the bottom word's band, write bitlines through the top word's
    for column in range(design.RF_BITS + 1):
        x0 = left_array + column * bitcell.WIDTH
        lines = [("rblr" if column == 0 else f"rbl{column - 1}", bitcell.RBL_X, first_row)]
        if column:
            top = first_row + design.RF_WORDS - 1
            lines += [(f"wbl{column - 1}", bitcell.WBL_X, top), (f"wblb{column - 1}", bitcell.WBLB_X, top)]
        for net, offset, band in lines:
            plan.terminals.append(route.Terminal(net, band, snap(x0 + offset), band * H + H / 2, kind="line"))


def supply_straps(drawing, plan, width):
    top = len(plan.slots) * H
    for net, x in (("VSS", PITCH), ("VDD", 3 * PITCH), ("VSS", width - PITCH), ("VDD", width - 3 * PITCH)):
        drawing.rect("met2", x - SUPPLY_STRAP / 2, -0.24, x + SUPPLY_STRAP / 2, top + 0.24)
        for y, rail in plan.rails():
            if rail == net:
                drawing.centred("via", x, y, VIA, VIA)
    for net, x in (("VSS", PITCH), ("VDD", 3 * PITCH)):
        drawing.pin("met2", net, x - SUPPLY_STRAP / 2, -0.24, x + SUPPLY_STRAP / 2, 0.5)


def regfile_layout():
    drawing = Drawing("regfile")
    plan = Floorplan(drawing)
    width = total_width()
    multiple(width)
    periphery(plan, False, width)
    array_rows(plan)
    periphery(plan, True, width)
    total_rows = len(plan.slots)

    bands = plan.bands()
    top = snap(total_rows * H + 0.24)
    edges = {port: (top if port.startswith("W") else -0.24) for port in regfile.PORTS if port not in ("VDD", "VSS")}
    # bitline columns drop straight under their lines, predecoder columns rise from their drivers
    anchors = {terminal.net: terminal.x for terminal in plan.terminals if terminal.kind == "line"}
    drivers = {gate.output: gate for gate in regfile.periphery()[0]}
    for terminal in plan.terminals:
        gate = drivers.get(terminal.net)
        if gate and ("pre0_" in terminal.net or "pre1_" in terminal.net or terminal.net.startswith("rep_delay")) \
                and terminal.band in plan.gate_rows.get(gate.name, ()):
            anchors[terminal.net] = terminal.x
    result = route.route(plan.terminals, bands, edges=edges, left=EDGE + PITCH, right=width - EDGE - PITCH,
                         anchors=anchors)
    route.draw(drawing, result)
    for port, y in edges.items():
        x = result.columns[port][0]
        drawing.pin("met4", port, x - route.COLUMN / 2, min(y, y - 0.6 * (y > 0)), x + route.COLUMN / 2, max(y, y + 0.6 * (y < 0)))
    supply_straps(drawing, plan, width)
    drawing.plan, drawing.route = plan, result
    return drawing


CELLS = {"regfile": regfile_layout}
