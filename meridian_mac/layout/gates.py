import math
from dataclasses import dataclass, field, replace

from .. import design, regfile
from .primitives import (
    DIFF_LICON_ENCLOSURE, GATE_LICON_SPACE, GRID, IMPLANT_ENCLOSURE, LI_LICON_ENCLOSURE_END, LICON, MCON,
    MET1_MCON_ENCLOSURE, NPC_LICON_ENCLOSURE, NWELL_ENCLOSURE, POLY_ENDCAP, POLY_LICON_ENCLOSURE,
    POLY_LICON_ENCLOSURE_END, TAP_WIDTH, Block, contact_column, poly_contact, snap, standalone,
)

# ROW TEMPLATE (um)
HEIGHT = design.RF_ROW_HEIGHT
TRACK = 0.46  # cell width step; tap contacts and pin points sit in the middle of a track
RAIL = 0.48
WELL_OVER_RAIL = 0.5  # nwell above the VDD rail's centre line, merged with the mirrored row's
PIN_PAD = 0.32
ROW_GRID = 0.05

# RULES (um)
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
LICON_SPACE = 0.17
LI_SPACE = 0.17
MCON_SPACE = 0.19
MET1_SPACE = 0.14
NPC_SPACE = 0.27
DIFF_LICON_END = 0.04  # diffusion beyond the outermost contact of a strip, along the strip
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235

TAP_HALF = TAP_WIDTH / 2
IMPLANT_HALF = TAP_HALF + IMPLANT_ENCLOSURE
CONTACT_LI_HALF = LICON / 2 + LI_LICON_ENCLOSURE_END  # half the long side of a contact's li
STRIP_LI_OVERHANG = LI_LICON_ENCLOSURE_END - DIFF_LICON_ENCLOSURE  # li beyond a strip's diffusion
POLY_PAD_HALF = LICON / 2 + POLY_LICON_ENCLOSURE
NPC_HALF = LICON / 2 + NPC_LICON_ENCLOSURE
MCON_SLACK = (PIN_PAD - MCON) / 2 - MET1_MCON_ENCLOSURE  # how far an mcon may sit off its pin point
POLY_PAD_TALL = LICON + 2 * POLY_LICON_ENCLOSURE_END
JOG_PITCH = snap(LICON + LI_SPACE)
CONTACT_TO_JOG = snap(CONTACT_LI_HALF + LI_SPACE + LICON / 2)  # poly contact centre to a jog passing it


def half_space(space):
    return round(math.ceil(space / 2 / GRID - 1e-9) * GRID, 3)


# clearance from a cell's side edges for every shape but rails, taps, implants and nwell
EDGE = {
    "diff": half_space(DIFF_SPACE),
    "poly": half_space(POLY_SPACE),
    "licon": half_space(LICON_SPACE),
    "li": half_space(LI_SPACE),
    "mcon": half_space(MCON_SPACE),
    "met1": half_space(MET1_SPACE),
    "npc": half_space(NPC_SPACE),
}

FIRST_CONTACT = snap(EDGE["diff"] + DIFF_LICON_END + LICON / 2)
OUTER_CONTACT = snap(EDGE["npc"] + NPC_HALF)  # poly contact beside the first gate, seen from the nearer edge


def up(value, step=ROW_GRID):
    return snap(math.ceil(round(value / step, 6)) * step)


def beyond(value, limit):
    return value > limit + 1e-6


def track(index):
    return snap(TRACK / 2 + index * TRACK)


def cell_width(diff_right):
    return snap(math.ceil(round((diff_right + EDGE["diff"]) / TRACK, 6)) * TRACK)


# FRAME
@dataclass(frozen=True)
class Frame:
    n_bottom: float
    n_top: float
    p_top: float
    p_bottom: float  # of the gates' PMOS strip
    p_lowest: float  # of the widest PMOS of any kind
    n_implant_top: float
    p_implant_bottom: float
    well_bottom: float
    low: float  # lower pin row
    high: float  # upper pin row
    nand2_jog: float
    nand3_jogs: tuple


def row_frame():
    """Heights shared by every kind, from the device sizes of the REGISTER FILE section."""
    p_widest = max(device.w for device in (design.GATE_PMOS, design.PRECHARGE_PMOS, design.KEEPER_PMOS))
    n_bottom = snap(TAP_HALF + DIFF_SPACE)
    n_top = snap(n_bottom + design.GATE_NMOS.w)
    p_top = snap(HEIGHT - TAP_HALF - DIFF_SPACE)
    p_bottom = snap(p_top - design.GATE_PMOS.w)
    p_lowest = snap(p_top - p_widest)

    # the lower pin row clears the NMOS source li; a jog between the rows clears both rows' contact li
    low = up(max(n_top + STRIP_LI_OVERHANG + LI_SPACE + CONTACT_LI_HALF, n_top + POLY_CONTACT_TO_DIFF + LICON / 2))
    step = up(CONTACT_LI_HALF + LI_SPACE + LICON / 2)
    high = snap(low + 2 * step)
    jogs = (snap(low + step), snap(high + step))
    if beyond(jogs[1] + LICON / 2 + LI_SPACE, p_bottom - STRIP_LI_OVERHANG):
        raise ValueError(f"the strips leave no room for the pin rows and jogs between y = {n_top} and {p_bottom} um")
    if beyond(high + LICON / 2 + POLY_CONTACT_TO_PDIFF, p_lowest):
        raise ValueError(f"an upper-row poly contact comes within {POLY_CONTACT_TO_PDIFF} um of the PMOS at {p_lowest} um")

    return Frame(
        n_bottom=n_bottom, n_top=n_top, p_top=p_top, p_bottom=p_bottom, p_lowest=p_lowest,
        n_implant_top=snap(n_top + IMPLANT_ENCLOSURE), p_implant_bottom=snap(p_lowest - IMPLANT_ENCLOSURE),
        well_bottom=snap(p_lowest - NWELL_ENCLOSURE), low=low, high=high,
        nand2_jog=snap(n_top + STRIP_LI_OVERHANG + LICON / 2), nand3_jogs=jogs,
    )


# PLANS
@dataclass(frozen=True)
class Input:
    licon_x: float
    y: float
    pin_x: float


@dataclass(frozen=True)
class Plan:
    width: float
    columns: tuple  # contact column x, left to right
    gates: tuple  # (x, input pin) per gate, left to right
    length: float  # gate length
    inputs: dict  # pin -> Input
    output: str
    output_column: float
    output_pin: tuple  # (x, y)
    jogs: dict = field(default_factory=dict)  # name -> y, for the kinds whose heights are not in the frame
    contacts: tuple = ()  # (input pin, x, y) of poly contacts beyond each input's own

    @property
    def pins(self):
        points = {name: (item.pin_x, item.y) for name, item in self.inputs.items()}
        points[self.output] = self.output_pin
        return points


def contact_pitch(length):
    """Contact to contact across one gate, the contacts at their least spacing from it."""
    return snap(LICON + 2 * GATE_LICON_SPACE + length)


def columns(count, pitch):
    return tuple(snap(FIRST_CONTACT + index * pitch) for index in range(count))


def right_edge(columns):
    return snap(columns[-1] + LICON / 2 + DIFF_LICON_END)


def gate_length():
    return max(design.GATE_NMOS.l, design.GATE_PMOS.l)


def inverter_plan(frame, fingers):
    length = gate_length()
    pitch = contact_pitch(length)
    xs = columns(fingers + 1, pitch)
    width = max(cell_width(right_edge(xs)), 2 * TRACK)
    gates = tuple((snap(x + pitch / 2), "A") for x in xs[:-1])
    inputs = {"A": Input(OUTER_CONTACT, frame.low, track(0))}
    return Plan(width, xs, gates, length, inputs, "Y", xs[1], (track(1), frame.high))


def nand_plan(frame, count, names=None):
    """Gate 0 sits next to the VSS contact and takes the last input; A sits next to the output contact."""
    if count not in (2, 3):
        raise ValueError(f"no NAND of {count} inputs")
    length = gate_length()
    pitch = contact_pitch(length)
    xs = columns(count + 1, pitch)
    width = cell_width(right_edge(xs))
    names = names or regfile.KINDS[f"nand{count}"][:-1]
    gates = tuple((snap(x + pitch / 2), names[count - 1 - index]) for index, x in enumerate(xs[:-1]))
    if count == 2:
        inputs = {gates[0][1]: Input(OUTER_CONTACT, frame.low, track(0)),
                  gates[1][1]: Input(snap(width - OUTER_CONTACT), frame.high, snap(width - TRACK / 2))}
        return Plan(width, xs, gates, length, inputs, "Y", xs[1], (track(1), frame.low))
    inputs = {gates[0][1]: Input(OUTER_CONTACT, frame.low, track(0)),
              gates[1][1]: Input(gates[1][0], frame.low, track(1)),
              gates[2][1]: Input(gates[2][0], frame.high, track(2))}
    return Plan(width, xs, gates, length, inputs, "Y", xs[3], (track(3), frame.low))


def lowest_jog(frame):
    """The lowest jog that may pass over a contacted NMOS column."""
    return snap(frame.n_top + STRIP_LI_OVERHANG + LI_SPACE + LICON / 2)


def highest_jog(frame):
    """The highest jog that may pass under a contacted PMOS column."""
    return snap(frame.p_bottom - STRIP_LI_OVERHANG - LI_SPACE - LICON / 2)


def nearest_track(width, x):
    return min((track(index) for index in range(round(width / TRACK))), key=lambda centre: (abs(centre - x), centre))


def nor_plan(frame, count):
    """The NAND's gate order, with the series stack in the PMOS: gate 0 sits next to the VDD contact and takes
    the last input, A sits next to the output contact."""
    if count not in (2, 3):
        raise ValueError(f"no NOR of {count} inputs")
    names = regfile.KINDS[f"nor{count}"][:-1]
    if count == 2:
        jog = snap(frame.p_bottom - STRIP_LI_OVERHANG - LICON / 2)
        return replace(nand_plan(frame, 2, names), jogs={"upper": jog})

    # The output takes columns 1 and 3 up to the PMOS output contact. B's contact sits above the upper jog,
    # where column 1 carries no li, and A's between the jogs, where column 3 carries none.
    length = gate_length()
    pitch = contact_pitch(length)
    xs = columns(4, pitch)
    width = cell_width(right_edge(xs))
    gates = tuple((snap(x + pitch / 2), names[2 - index]) for index, x in enumerate(xs[:-1]))
    lower = lowest_jog(frame)
    a_row = up(lower + CONTACT_TO_JOG)
    upper = snap(a_row + CONTACT_TO_JOG)
    b_row = up(upper + CONTACT_TO_JOG)
    if beyond(b_row + LICON / 2 + POLY_CONTACT_TO_PDIFF, frame.p_bottom):
        raise ValueError(f"nor3: the poly contact at y = {b_row} um comes within {POLY_CONTACT_TO_PDIFF} um of "
                         f"the PMOS at {frame.p_bottom} um")
    inputs = {gates[0][1]: Input(OUTER_CONTACT, frame.low, track(0)),
              gates[1][1]: Input(gates[1][0], b_row, track(2)),
              gates[2][1]: Input(gates[2][0], a_row, track(3))}
    return Plan(width, xs, gates, length, inputs, "Y", xs[1], (track(1), frame.low),
                jogs={"lower": lower, "upper": upper})


def doubled_nand_plan(frame, count):
    """Two NAND stacks mirrored about one VSS contact, their output contacts at the cell's sides. Gates run
    A, B, C, C, B, A, and the inner nodes of the two stacks are not joined.

    The output rises on the right side only, so A's right contact needs the last column set out beyond the
    pitch. The inputs nest between the output's lower and upper jogs, A's jog lowest, and the innermost input
    has one contact on a poly bar between its two gates."""
    if count not in (2, 3):
        raise ValueError(f"no doubled NAND of {count} inputs")
    names = regfile.KINDS[f"nand{count}x2"][:-1]
    outer = names[0]
    inner = names[-1]
    length = gate_length()
    pitch = contact_pitch(length)
    standard = columns(2 * count + 1, pitch)
    gates = tuple((snap(x + pitch / 2), name) for x, name in zip(standard, names + names[::-1]))
    second = snap(gates[-2][0] + length / 2 + POLY_SPACE + POLY_PAD_HALF)
    xs = standard[:-1] + (max(standard[-1], snap(second + LICON + LI_SPACE)),)
    width = cell_width(right_edge(xs))

    # HEIGHTS
    lower = lowest_jog(frame)
    jogs = {"lower": lower, outer: snap(lower + JOG_PITCH)}
    rows = {outer: up(lower + CONTACT_TO_JOG)}
    below = jogs[outer]
    if count == 3:
        middle = names[1]
        jogs[middle] = snap(below + JOG_PITCH)
        # B's right pad must clear A's right pad, which sits less than a poly space beside it
        rows[middle] = up(max(below + CONTACT_TO_JOG, rows[outer] + POLY_PAD_TALL + POLY_SPACE))
        below = jogs[middle]
    rows[inner] = up(below + CONTACT_TO_JOG)
    jogs["upper"] = snap(max(rows.values()) + CONTACT_TO_JOG)
    if beyond(jogs["upper"], highest_jog(frame)):
        raise ValueError(f"nand{count}x2: the strips leave no room for the input jogs between y = {frame.n_top} "
                         f"and {frame.p_bottom} um")

    inputs = {outer: Input(OUTER_CONTACT, rows[outer], track(0))}
    contacts = [(outer, second, rows[outer])]
    if count == 3:
        inputs[middle] = Input(gates[1][0], rows[middle], track(1))
        contacts.append((middle, gates[-2][0], rows[middle]))
    inputs[inner] = Input(xs[count], rows[inner], nearest_track(width, xs[count]))
    output = (nearest_track(width, xs[-1]), rows[outer])
    return Plan(width, xs, gates, length, inputs, "Y", xs[-1], output, jogs=jogs, contacts=tuple(contacts))


def precharge_plan(frame):
    device = design.PRECHARGE_PMOS
    pitch = contact_pitch(device.l)
    xs = columns(2, pitch)
    width = max(cell_width(right_edge(xs)), 2 * TRACK)
    gates = ((snap(xs[0] + pitch / 2), "G"),)
    inputs = {"G": Input(OUTER_CONTACT, frame.high, track(0))}
    return Plan(width, xs, gates, device.l, inputs, "D", xs[1], (track(1), frame.high))


def keeper_plan(frame):
    """The gate contact sits on the track nearest the middle of the long gate, or beside it if the gate is too
    short to hold the pad."""
    device = design.KEEPER_PMOS
    xs = (FIRST_CONTACT, snap(FIRST_CONTACT + LICON + 2 * GATE_LICON_SPACE + device.l))
    width = cell_width(right_edge(xs))
    centre = snap((xs[0] + xs[1]) / 2)
    tracks = [track(index) for index in range(round(width / TRACK))]
    nearest = min(tracks, key=lambda x: (abs(x - centre), x))
    if abs(nearest - centre) + POLY_PAD_HALF <= device.l / 2 + 1e-6:
        contact = Input(nearest, frame.high, nearest)
    else:
        contact = Input(OUTER_CONTACT, frame.high, track(0))
    drain_pin = min((x for x in tracks if abs(x - contact.pin_x) >= TRACK - 1e-6), key=lambda x: abs(x - xs[1]))
    return Plan(width, xs, ((centre, "G"),), device.l, {"G": contact}, "D", xs[1], (drain_pin, frame.high))


def plan(kind, frame=None):
    frame = frame or row_frame()
    if kind not in regfile.KINDS:
        raise ValueError(f"no gate kind {kind!r}; kinds are {', '.join(regfile.KINDS)}")
    if kind.startswith("inv"):
        return inverter_plan(frame, regfile.FINGERS[kind])
    count = len(regfile.KINDS[kind]) - 1
    fingers = regfile.FINGERS.get(kind)
    if kind.startswith("nand") and fingers == 1:
        return nand_plan(frame, count)
    if kind.startswith("nand") and fingers == 2:
        return doubled_nand_plan(frame, count)
    if kind.startswith("nor") and fingers == 1:
        return nor_plan(frame, count)
    if kind == "precharge":
        return precharge_plan(frame)
    if kind == "keeper":
        return keeper_plan(frame)
    raise ValueError(f"no layout for gate kind {kind}")


# ROWS
def rails(view, width, frame):
    """Rails, tap strips, implant bands and nwell of one row, over the full width."""
    if width <= 0 or abs(width / TRACK - round(width / TRACK)) > 1e-6:
        raise ValueError(f"a row cell of {width} um is not a whole number of {TRACK} um tracks")
    for y, implant in ((0.0, "psdm"), (HEIGHT, "nsdm")):
        view.rect("met1", 0.0, y - RAIL / 2, width, y + RAIL / 2)
        view.rect("tap", 0.0, y - TAP_HALF, width, y + TAP_HALF)
        view.rect(implant, 0.0, y - IMPLANT_HALF, width, y + IMPLANT_HALF)
        view.rect("li", 0.0, y - LICON / 2, width, y + LICON / 2)
        for index in range(round(width / TRACK)):
            view.centred("licon", track(index), y, LICON, LICON)
            view.centred("mcon", track(index), y, MCON, MCON)
    view.rect("nsdm", 0.0, IMPLANT_HALF, width, frame.n_implant_top)
    view.rect("psdm", 0.0, frame.p_implant_bottom, width, HEIGHT - IMPLANT_HALF)

    # The nwell overhangs both side edges, so that it still encloses the n+ tap and the PMOS at the ends of
    # a row. Within a row it merges with the neighbours'.
    view.rect("nwell", -NWELL_ENCLOSURE, frame.well_bottom, width + NWELL_ENCLOSURE, HEIGHT + WELL_OVER_RAIL)


def rail_pins(block, width):
    block.add("VDD", "met1", 0.0, HEIGHT - RAIL / 2, width, HEIGHT + RAIL / 2)
    block.add("VSS", "met1", 0.0, -RAIL / 2, width, RAIL / 2)


def filler(view, width):
    rails(view, width, row_frame())
    block = Block("rf_filler", (0.0, 0.0, snap(width), HEIGHT))
    rail_pins(block, snap(width))
    return block


# DEVICES
def strip(view, xs, y1, y2, nets):
    """One diffusion strip under its gates, contacted at the columns named in nets. Supply columns are taken
    to their rail on li; returns the bottom and top of the contact li of every other column."""
    view.rect("diff", xs[0] - LICON / 2 - DIFF_LICON_END, y1, xs[-1] + LICON / 2 + DIFF_LICON_END, y2)
    ends = {}
    for x, net in nets.items():
        centres = contact_column(view, x, y1, y2, DIFF_LICON_ENCLOSURE, LICON + LICON_SPACE)
        if net == "VSS":
            li_column(view, x, 0.0, centres[0])
        elif net == "VDD":
            li_column(view, x, centres[-1], HEIGHT)
        else:
            ends[x] = (snap(centres[0] - CONTACT_LI_HALF), snap(centres[-1] + CONTACT_LI_HALF))
    return ends


def gate_poly(view, x, length, y1, y2):
    view.rect("poly", x - length / 2, y1, x + length / 2, y2)


def cmos_gate(view, frame, x):
    """A gate over both strips of a logic gate, each part at its own device's length."""
    n, p = design.GATE_NMOS, design.GATE_PMOS
    gate_poly(view, x, n.l, frame.n_bottom - POLY_ENDCAP, frame.n_top + POLY_ENDCAP)
    gate_poly(view, x, p.l, frame.p_bottom - POLY_ENDCAP, frame.p_top + POLY_ENDCAP)
    gate_poly(view, x, min(n.l, p.l), frame.n_top, frame.p_bottom)


def li_column(view, x, y1, y2):
    view.rect("li", x - LICON / 2, y1, x + LICON / 2, y2)


def li_jog(view, x1, x2, y):
    view.rect("li", x1 - LICON / 2, y - LICON / 2, x2 + LICON / 2, y + LICON / 2)


# PINS
def pad(view, x, y, li_x):
    """The met1 pin pad at (x, y) and its mcon, as near li_x as the pad allows. Returns the mcon's x."""
    mcon_x = snap(min(max(li_x, x - MCON_SLACK), x + MCON_SLACK))
    view.centred("mcon", mcon_x, y, MCON, MCON)
    view.centred("met1", x, y, PIN_PAD, PIN_PAD)
    view.rect("li", min(li_x, mcon_x) - LICON / 2, y - CONTACT_LI_HALF, max(li_x, mcon_x) + LICON / 2,
              y + CONTACT_LI_HALF)
    return mcon_x


def input_contact(view, item):
    poly_contact(view, item.licon_x, item.y, metal1=False)
    pad(view, item.pin_x, item.y, item.licon_x)


def bridge_npc(view, inputs):
    """One npc box over every poly contact of the cell, so that no two npc openings sit closer than allowed."""
    xs = [item.licon_x for item in inputs]
    ys = [item.y for item in inputs]
    view.rect("npc", min(xs) - NPC_HALF, min(ys) - NPC_HALF, max(xs) + NPC_HALF, max(ys) + NPC_HALF)


def pin_box(x, y):
    return ("met1", snap(x - PIN_PAD / 2), snap(y - PIN_PAD / 2), snap(x + PIN_PAD / 2), snap(y + PIN_PAD / 2))


# KINDS
def draw_inverter(view, frame, plan):
    xs = plan.columns
    drains = list(xs[1::2])
    n_ends = strip(view, xs, frame.n_bottom, frame.n_top, {x: "Y" if x in drains else "VSS" for x in xs})
    p_ends = strip(view, xs, frame.p_bottom, frame.p_top, {x: "Y" if x in drains else "VDD" for x in xs})

    for x in drains:
        li_column(view, x, n_ends[x][0], p_ends[x][1])
    if len(drains) > 1:
        li_jog(view, drains[0], drains[-1], frame.high)

    for x, _ in plan.gates:
        cmos_gate(view, frame, x)

    # one bar from the contact pad across every finger
    item = plan.inputs["A"]
    half = LICON / 2 + POLY_LICON_ENCLOSURE_END
    view.rect("poly", item.licon_x - POLY_PAD_HALF, item.y - half, plan.gates[-1][0] + plan.length / 2, item.y + half)
    input_contact(view, item)
    bridge_npc(view, plan.inputs.values())
    pad(view, *plan.output_pin, plan.output_column)


def draw_nand(view, frame, plan):
    xs = plan.columns
    n_ends = strip(view, xs, frame.n_bottom, frame.n_top, {xs[0]: "VSS", xs[-1]: "Y"})
    p_ends = strip(view, xs, frame.p_bottom, frame.p_top,
                   {x: ("Y" if index % 2 else "VDD") for index, x in enumerate(xs)})

    # OUTPUT
    # The output crosses the middle on the columns that leave each gate contact's neighbours free of li.
    if len(xs) == 3:
        jog = frame.nand2_jog
        li_column(view, xs[2], n_ends[xs[2]][0], jog)
        li_jog(view, xs[1], xs[2], jog)
        li_column(view, xs[1], jog, p_ends[xs[1]][1])
    else:
        lower, upper = frame.nand3_jogs
        li_column(view, xs[3], n_ends[xs[3]][0], lower)
        li_jog(view, xs[1], xs[3], lower)
        li_column(view, xs[1], lower, p_ends[xs[1]][1])
        li_jog(view, xs[1], xs[3], upper)
        li_column(view, xs[3], upper, p_ends[xs[3]][1])

    single_gates(view, frame, plan)


def single_gates(view, frame, plan):
    """One gate for each input, its poly contact beside or on it, and the pin pads."""
    for x, _ in plan.gates:
        cmos_gate(view, frame, x)
    for x, name in plan.gates:
        item = plan.inputs[name]
        join_contact(view, x, plan.length, item.licon_x, item.y)
        input_contact(view, item)
    bridge_npc(view, plan.inputs.values())
    pad(view, *plan.output_pin, plan.output_column)


def join_contact(view, x, length, licon_x, y):
    """Poly from the gate at x to a poly contact pad beside it."""
    if licon_x != x:
        half = POLY_PAD_TALL / 2
        view.rect("poly", min(licon_x - POLY_PAD_HALF, x - length / 2), y - half,
                  max(licon_x + POLY_PAD_HALF, x + length / 2), y + half)


def draw_nor(view, frame, plan):
    xs = plan.columns
    n_ends = strip(view, xs, frame.n_bottom, frame.n_top,
                   {x: ("Y" if index % 2 else "VSS") for index, x in enumerate(xs)})
    p_ends = strip(view, xs, frame.p_bottom, frame.p_top, {xs[0]: "VDD", xs[-1]: "Y"})

    # OUTPUT
    upper = plan.jogs["upper"]
    if len(xs) == 4:
        lower = plan.jogs["lower"]
        li_column(view, xs[3], n_ends[xs[3]][0], lower)
        li_jog(view, xs[1], xs[3], lower)
    li_column(view, xs[1], n_ends[xs[1]][0], upper)
    li_jog(view, xs[1], xs[-1], upper)
    li_column(view, xs[-1], upper, p_ends[xs[-1]][1])

    single_gates(view, frame, plan)


def draw_doubled_nand(view, frame, plan):
    xs = plan.columns
    count = len(plan.gates) // 2
    n_ends = strip(view, xs, frame.n_bottom, frame.n_top, {xs[0]: "Y", xs[count]: "VSS", xs[-1]: "Y"})
    p_ends = strip(view, xs, frame.p_bottom, frame.p_top,
                   {x: ("Y" if index % 2 else "VDD") for index, x in enumerate(xs)})

    # OUTPUT
    lower, upper = plan.jogs["lower"], plan.jogs["upper"]
    li_column(view, xs[0], n_ends[xs[0]][0], lower)
    li_jog(view, xs[0], xs[-1], lower)
    li_column(view, xs[-1], n_ends[xs[-1]][0], upper)
    li_jog(view, xs[1], xs[-1], upper)
    for x in xs[1::2]:
        li_column(view, x, upper, p_ends[x][1])

    # GATES
    for x, _ in plan.gates:
        cmos_gate(view, frame, x)

    # OUTER INPUTS
    # the pin's contact drives the left gate and the second contact the right one, joined by a jog below
    for index, (name, x, y) in enumerate(plan.contacts):
        item = plan.inputs[name]
        join_contact(view, plan.gates[index][0], plan.length, item.licon_x, item.y)
        join_contact(view, plan.gates[-1 - index][0], plan.length, x, y)
        input_contact(view, item)
        poly_contact(view, x, y, metal1=False)
        jog = plan.jogs[name]
        li_column(view, item.licon_x, jog, item.y)
        li_column(view, x, jog, y)
        li_jog(view, item.licon_x, x, jog)

    # INNER INPUT
    item = plan.inputs[plan.gates[count][1]]
    left, right = plan.gates[count - 1][0], plan.gates[count][0]
    view.rect("poly", left - plan.length / 2, item.y - POLY_PAD_TALL / 2, right + plan.length / 2,
              item.y + POLY_PAD_TALL / 2)
    input_contact(view, item)

    bridge_npc(view, list(plan.inputs.values()) + [Input(x, y, x) for _, x, y in plan.contacts])
    pad(view, *plan.output_pin, plan.output_column)


def draw_pull_up(view, frame, plan, device):
    """A single PMOS from VDD to D, gated from a poly contact on the upper pin row."""
    xs = plan.columns
    bottom = snap(frame.p_top - device.w)
    ends = strip(view, xs, bottom, frame.p_top, {xs[0]: "VDD", xs[1]: "D"})
    li_column(view, xs[1], plan.output_pin[1], ends[xs[1]][1])

    x = plan.gates[0][0]
    item = plan.inputs["G"]
    half = LICON / 2 + POLY_LICON_ENCLOSURE_END
    gate_poly(view, x, device.l, bottom - POLY_ENDCAP, frame.p_top + POLY_ENDCAP)
    if item.licon_x - POLY_PAD_HALF >= x - device.l / 2 and item.licon_x + POLY_PAD_HALF <= x + device.l / 2:
        view.rect("poly", item.licon_x - POLY_PAD_HALF, item.y - half, item.licon_x + POLY_PAD_HALF,
                  bottom - POLY_ENDCAP)
    else:
        gate_poly(view, x, device.l, item.y - half, bottom - POLY_ENDCAP)
        view.rect("poly", min(item.licon_x - POLY_PAD_HALF, x - device.l / 2), item.y - half,
                  max(item.licon_x + POLY_PAD_HALF, x + device.l / 2), item.y + half)
    input_contact(view, item)
    bridge_npc(view, plan.inputs.values())
    pad(view, *plan.output_pin, plan.output_column)


def draw(view, kind):
    """One gate of the register file's periphery in its own row coordinates."""
    shared = row_frame()
    layout = plan(kind, shared)
    rails(view, layout.width, shared)
    if kind.startswith("inv"):
        draw_inverter(view, shared, layout)
    elif kind.startswith("nand"):
        (draw_nand if regfile.FINGERS[kind] == 1 else draw_doubled_nand)(view, shared, layout)
    elif kind.startswith("nor"):
        draw_nor(view, shared, layout)
    else:
        draw_pull_up(view, shared, layout, design.PRECHARGE_PMOS if kind == "precharge" else design.KEEPER_PMOS)

    block = Block(f"rf_{kind}", (0.0, 0.0, layout.width, HEIGHT))
    for name in regfile.KINDS[kind]:
        block.pins[name] = [pin_box(*layout.pins[name])]
    rail_pins(block, layout.width)
    return block


WIDTH = {kind: plan(kind).width for kind in regfile.KINDS}
PIN_POINTS = {kind: {name: plan(kind).pins[name] for name in regfile.KINDS[kind]} for kind in regfile.KINDS}

CELLS = {f"rf_{kind}": (lambda kind=kind: standalone(lambda drawing: draw(drawing, kind), f"rf_{kind}"))
         for kind in regfile.KINDS}
