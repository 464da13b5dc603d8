from dataclasses import dataclass, field

from .primitives import VIA, VIA2, VIA3, snap

# Over-the-cell wiring of gate rows. A pin's met1 pad is taken up by via1 and a met2 stub to a
# met3 track over its own row, so no stub ever leaves its row. A net that joins rows, or leaves the
# block, gets one met4 column with via3 onto its track in every row it touches.

STUB = 0.28  # met2, wide enough to enclose via1 and via2 without pads
STUB_PITCH = 0.46
TRACK = 0.34  # met3 and met4, enclosing via2 and via3
TRACK_SPACE = 0.3
TRACK_PITCH = 0.66
COLUMN = 0.34
COLUMN_PITCH = 0.66
TRACK_END = 0.2  # met3 and met4 beyond the last via centre
STUB_END = 0.185  # met2 beyond a via centre
TRACK_MARGIN = 0.32  # first track centre above a band's bottom edge
TRACK_AREA = 0.25  # met3 minimum area is 0.24 um2


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """A point of a net in one band. kind "pin" is a met1 pad taken up by via1 and a stub, "line" is a
    met2 line that already passes the point at every height of the band, so only via2 is dropped, and
    "rail" ties a pin to the met1 rail at rail_y through a stub with via1 at both ends."""

    net: str
    band: int
    x: float
    y: float
    kind: str = "pin"
    rail_y: float = None


@dataclass
class Band:
    bottom: float
    top: float

    def tracks(self):
        count = int((self.top - self.bottom - 2 * TRACK_MARGIN + 1e-9) // TRACK_PITCH) + 1
        return [snap(self.bottom + TRACK_MARGIN + index * TRACK_PITCH) for index in range(count)]


@dataclass
class Route:
    tracks: dict = field(default_factory=dict)  # (net, band) -> (y, x1, x2)
    columns: dict = field(default_factory=dict)  # net -> (x, y1, y2)
    stubs: list = field(default_factory=list)  # (net, x, y1, y2, [(cut, y), ...])
    vias3: list = field(default_factory=list)  # (net, x, y)
    edges: dict = field(default_factory=dict)  # net -> y where its column leaves the block


def span(values):
    return min(values), max(values)


def choose_columns(nets, bands, edges, left, right, anchors=None):
    """One met4 x for each net that touches several bands or the bottom edge, nearest its anchor or the
    median of its terminals."""
    anchors = anchors or {}
    wanted = {}
    for net, terminals in nets.items():
        used = {terminal.band for terminal in terminals}
        if len(used) > 1 or net in edges:
            low, high = bands[min(used)].bottom, bands[max(used)].top
            if net in edges:
                low, high = min(low, edges[net]), max(high, edges[net])
            wanted[net] = (low, high, sorted(terminal.x for terminal in terminals))

    slots = [snap(left + index * COLUMN_PITCH) for index in range(int((right - left) // COLUMN_PITCH) + 1)]
    taken = {}
    columns = {}
    for net, (low, high, xs) in sorted(wanted.items(), key=lambda item: item[1][0] - item[1][1]):
        centre = anchors.get(net, xs[len(xs) // 2])
        for slot in sorted(slots, key=lambda slot: (abs(slot - centre), slot)):
            if all(high <= other_low or low >= other_high for other_low, other_high in taken.get(slot, [])):
                taken.setdefault(slot, []).append((low, high))
                columns[net] = (slot, low, high)
                break
        else:
            raise RouteError(f"no met4 column left for {net}")
    return columns


def assign_tracks(band_index, band, intervals):
    """Left-edge packing of (net, x1, x2) onto the band's tracks."""
    tracks = band.tracks()
    last = [None] * len(tracks)
    placed = {}
    for net, x1, x2 in sorted(intervals, key=lambda item: (item[1], item[2], item[0])):
        for index, end in enumerate(last):
            if end is None or x1 - TRACK_END >= end + TRACK_END + TRACK_SPACE:
                last[index] = x2
                placed[(net, band_index)] = (tracks[index], x1, x2)
                break
        else:
            crowded = sorted(net for net, a, b in intervals if a <= x1 <= b)
            raise RouteError(f"band {band_index}: more than {len(tracks)} tracks needed at x = {x1} ({', '.join(crowded)})")
    return placed


def check_stubs(terminals):
    by_band = {}
    for terminal in terminals:
        if terminal.kind in ("pin", "rail"):
            by_band.setdefault(terminal.band, []).append(terminal)
    for band, points in by_band.items():
        points.sort(key=lambda terminal: terminal.x)
        for first, second in zip(points, points[1:]):
            if second.x - first.x < STUB_PITCH - 1e-6:
                raise RouteError(f"band {band}: stubs of {first.net} and {second.net} at x = {first.x} and "
                                 f"{second.x} are closer than {STUB_PITCH} um")


def route(terminals, bands, edges=None, left=0.0, right=None, anchors=None):
    """Tracks, stubs and columns for every net of terminals. edges gives the y at which a net leaves the
    block on its column. Terminals of kind "rail" are stubbed straight to their rail and take no track."""
    edges = edges or {}
    check_stubs(terminals)
    result = Route()
    nets = {}
    for terminal in terminals:
        if terminal.kind == "rail":
            continue
        nets.setdefault(terminal.net, []).append(terminal)
    missing = sorted(set(edges) - set(nets))
    if missing:
        raise RouteError(f"edge nets with no terminal: {', '.join(missing)}")
    for net, points in nets.items():
        if len(points) == 1 and net not in edges:
            raise RouteError(f"net {net} has a single terminal")

    right = right if right is not None else max(terminal.x for terminal in terminals)
    result.columns = choose_columns(nets, bands, edges, left, right, anchors)
    result.edges = dict(edges)

    for index, band in (bands.items() if isinstance(bands, dict) else enumerate(bands)):
        intervals = []
        for net, points in nets.items():
            here = [terminal.x for terminal in points if terminal.band == index]
            if not here:
                continue
            if net in result.columns:
                here.append(result.columns[net][0])
            x1, x2 = span(here)
            short = TRACK_AREA / TRACK - (x2 - x1 + 2 * TRACK_END)
            if short > 0:
                x1, x2 = snap(x1 - short / 2 - 0.005), snap(x2 + short / 2 + 0.005)
            intervals.append((net, x1, x2))
        result.tracks.update(assign_tracks(index, band, intervals))

    for terminal in terminals:
        if terminal.kind == "rail":
            result.stubs.append((terminal.net, terminal.x, *span((terminal.y, terminal.rail_y)),
                                 [("via", terminal.y), ("via", terminal.rail_y)]))
            continue
        y = result.tracks[(terminal.net, terminal.band)][0]
        if terminal.kind == "pin":
            result.stubs.append((terminal.net, terminal.x, *span((terminal.y, y)), [("via", terminal.y), ("via2", y)]))
        else:
            result.stubs.append((terminal.net, terminal.x, y, y, [("via2", y)]))
    for (net, band), (y, _, _) in result.tracks.items():
        if net in result.columns:
            result.vias3.append((net, result.columns[net][0], y))
    return result


def draw(view, result):
    for (net, band), (y, x1, x2) in result.tracks.items():
        view.rect("met3", x1 - TRACK_END, y - TRACK / 2, x2 + TRACK_END, y + TRACK / 2)
    for net, x, y1, y2, cuts in result.stubs:
        view.rect("met2", x - STUB / 2, y1 - STUB_END, x + STUB / 2, y2 + STUB_END)
        for cut, y in cuts:
            size = VIA if cut == "via" else VIA2
            view.centred(cut, x, y, size, size)
    heights = {}
    for net, _, y in result.vias3:
        heights.setdefault(net, []).append(y)
    for net, (x, _, _) in result.columns.items():
        low, high = min(heights[net]) - TRACK_END, max(heights[net]) + TRACK_END
        if net in result.edges:
            low, high = min(low, result.edges[net]), max(high, result.edges[net])
        view.rect("met4", x - COLUMN / 2, low, x + COLUMN / 2, high)
    for net, x, y in result.vias3:
        view.centred("via3", x, y, VIA3, VIA3)
