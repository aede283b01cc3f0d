"""One row of npn13G2 and resistors between the rails, wired by Metal2 stubs to Metal3 trunks."""

from dataclasses import dataclass

from . import tech
from .layout import Cell, new_device

NPN_Y = 3.4                 # ring bottom under the VEE rail
EDGE_NPN = 3.35 + 0.25      # ring pSD 0.25 um inside the cell edge
EDGE_RES = 0.48             # resistor body from the cell edge, SalBlock clear of a neighbour
RING_OVERLAP = 0.9          # neighbouring substrate ties share one bar (npnG2.f)
RING_LEFT = 3.35            # pSD of the substrate tie, left of the first emitter
FINGER = 1.85               # emitter pitch of a multi-emitter npn13G2
TRANS_HALF = 2.45           # TRANS beyond the outer emitters
POLY_TO_TRANS = 1.45        # npnG2.d1, d2 and EXTB.c against the ring pSD
RES_PITCH = 1.44
RES_WIDTH = 0.5

# npn13G2 terminals, relative to the first emitter
BASE_Y = -1.14
COLLECTOR_Y = {1: 1.13, 2: 1.24}
EMITTER_PAD_Y = (-0.785, 0.77)
BASE_X = -1.6
EMITTER_X = -0.75
COLLECTOR_X = 0.5
VEE_TAP_Y = 0.5             # emitter strap ends on the VEE rail here

# rppd and rhigh terminals, relative to the PCell origin
HEAD_LOW = -0.28
HEAD_HIGH = 0.28            # above the body
HEAD_M1 = (0.02, 0.48)

TRUNK_WIDTH = 0.2
PIN_X = 2.4
PIN_HALF = 1.5
PIN_SPAN = (2.2, 9.5)       # clear of the rail stack pads on Metal2


@dataclass(frozen=True)
class Npn:
    collector: str
    base: str
    emitter: str
    nx: int = 1

    @property
    def right(self):
        return RING_LEFT + FINGER * (self.nx - 1)

    @property
    def trans_right(self):
        return TRANS_HALF + FINGER * (self.nx - 1)


@dataclass(frozen=True)
class Resistor:
    kind: str
    low: str                # net at the bottom head
    high: str               # net at the top head
    length: str
    y0: float               # origin of the body

    @property
    def top(self):
        return self.y0 + float(self.length[:-1])


class RowError(ValueError):
    pass


def floorplan(row, devices):
    """x of every emitter and resistor body, and the cell width."""
    xs = {}
    previous = None
    for name in row:
        device = devices[name]
        resistor = isinstance(device, Resistor)
        if previous is None:
            x = EDGE_RES if resistor else EDGE_NPN
        elif isinstance(devices[previous], Resistor):
            x = xs[previous] + (RES_PITCH if resistor else RES_WIDTH + POLY_TO_TRANS + TRANS_HALF)
        else:
            last = devices[previous]
            x = xs[previous] + (last.trans_right + POLY_TO_TRANS if resistor
                                else last.right + RING_LEFT - RING_OVERLAP)
        xs[name] = round(x, 3)
        previous = name
    device = devices[previous]
    end = xs[previous] + (RES_WIDTH + EDGE_RES if isinstance(device, Resistor) else device.right + 0.25)
    if sorted(row) != sorted(devices):
        raise RowError("the row and the devices do not name the same devices")
    return xs, tech.snap_up(end)


def build(name, row, devices, trunks, pins, bias_pins=(), ties=()):
    """Draw the row and wire it; returns the cell, the x positions and the trunk spans."""
    xs, width = floorplan(row, devices)
    cell = Cell(name, width)
    cell.frame(bias_pins=bias_pins)
    terminals = []
    npns = {}

    # TRANSISTORS
    for label in row:
        device = devices[label]
        if not isinstance(device, Npn):
            continue
        if device.nx not in npns:
            npns[device.nx] = new_device(cell, "npn13G2", nx=device.nx)
        x = xs[label]
        cell.place(npns[device.nx], x, NPN_Y)
        base_y, collector_y = NPN_Y + BASE_Y, NPN_Y + COLLECTOR_Y[device.nx]
        cell.box("Metal1", x + BASE_X - 0.2, base_y - 0.16, x - 0.9, base_y + 0.16)
        cell.via("Metal1", x + BASE_X, base_y, lower_pad=0)
        cell.via("Metal1", x + COLLECTOR_X, collector_y, lower_pad=0)
        terminals.append((device.collector, x + COLLECTOR_X, collector_y))
        track = tech.TRACKS.get(device.base)
        if track and track.layer == "Metal3":
            cell.vwire("Metal2", x + BASE_X, base_y, track.centre)
            cell.via("Metal2", x + BASE_X, track.centre)
        else:
            terminals.append((device.base, x + BASE_X, base_y))
        if device.emitter == "VEE":
            cell.vwire("Metal2", x, NPN_Y, VEE_TAP_Y)
            cell.via("Metal1", x, VEE_TAP_Y, lower_pad=0)
        elif trunks[device.emitter] < NPN_Y + EMITTER_PAD_Y[1]:
            terminals.append((device.emitter, x, trunks[device.emitter]))
        else:
            terminals.append((device.emitter, x + EMITTER_X, NPN_Y))

    # RESISTORS
    heads = {}
    for label in row:
        device = devices[label]
        if not isinstance(device, Resistor):
            continue
        x = xs[label]
        cell.place(new_device(cell, device.kind, w="0.5u", l=device.length), x, device.y0)
        centre = x + RES_WIDTH / 2
        for net, y in ((device.low, device.y0 + HEAD_LOW), (device.high, device.top + HEAD_HIGH)):
            if net in tech.RAILS:
                rail = tech.RAILS[net][0]
                edge = rail.y1 if net == "VEE" else rail.y0
                cell.box("Metal1", x + HEAD_M1[0], min(y, edge), x + HEAD_M1[1], max(y, edge))
            elif net in trunks:
                cell.via("Metal1", centre, y, lower_pad=0)
                terminals.append((net, centre, y))
            else:
                heads.setdefault(net, []).append((x, y))

    # SERIES LINKS between neighbouring resistor heads at one height
    for net, ends in heads.items():
        if len(ends) != 2 or abs(ends[0][1] - ends[1][1]) > 1e-9:
            raise RowError(f"{name}: net {net} has no trunk and is not two heads at one height")
        (x0, y), (x1, _) = sorted(ends)
        if x1 - x0 > RES_PITCH + 1e-9:
            raise RowError(f"{name}: the heads of {net} are not in neighbouring columns")
        cell.box("Metal1", x0 + HEAD_M1[0], y - 0.15, x1 + HEAD_M1[1], y + 0.15)

    # SUBSTRATE TIES under the VEE rail
    if ties:
        tie = new_device(cell, "ptap1", w="0.78u", l="0.78u")
        for label in ties:
            cell.place(tie, xs[label] - 0.14, tech.VEE_M1.y0 + 0.11)

    # TRUNKS AND STUBS
    # A base on a Metal4 track cannot drop to it, as the Metal3 under it is the VCS track,
    # so it needs a trunk, which the caller joins to the track with track_spur.
    missing = sorted({net for net, _, _ in terminals} - set(trunks))
    if missing:
        raise RowError(f"{name}: {', '.join(missing)} have no trunk")
    spans = {}
    for net, x, y in terminals:
        trunk = trunks[net]
        cell.vwire("Metal2", x, y, trunk)
        cell.via("Metal2", x, trunk)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # PINS on the 0.48 um grid, joined to their trunks
    for net, (beside, direction) in pins.items():
        offset = PIN_X + FINGER * (devices[beside].nx - 1) if isinstance(devices[beside], Npn) else PIN_X
        x = round((xs[beside] + offset) / tech.WIDTH_GRID) * tech.WIDTH_GRID
        y = trunks[net]
        low, high = max(PIN_SPAN[0], y - PIN_HALF), min(PIN_SPAN[1], y + PIN_HALF)
        cell.pin(net, "Metal2", x - tech.WIRE / 2, low, x + tech.WIRE / 2, high, direction=direction)
        cell.via("Metal2", x, y)
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))

    return cell, xs, spans


def draw_trunks(cell, trunks, spans):
    for net, (low, high) in spans.items():
        cell.hwire("Metal3", trunks[net], low, high, width=TRUNK_WIDTH)


def track_spur(cell, net, x, trunks, spans):
    """Via3 on the Metal3 trunk of `net` at x and a Metal4 spur from it onto the net's Metal4 track."""
    track = tech.TRACKS.get(net)
    if track is None or track.layer != "Metal4":
        raise RowError(f"{cell.name}: {net} has no Metal4 track")
    half = tech.WIRE / 2
    if not tech.on_grid(x) or x - half < -1e-9 or x + half > cell.width + 1e-9:
        raise RowError(f"{cell.name}: the spur of {net} at x {x} is off the grid or leaves the cell")

    # Metal3 pad of the via against the Metal3 tracks and the rail stack pads
    level = trunks[net]
    keep_out = {other: (band.y0, band.y1) for other, band in tech.TRACKS.items() if band.layer == "Metal3"}
    for rail, (m1, _) in tech.RAILS.items():
        keep_out[f"{rail} stack"] = (m1.y0 + tech.STACK_MARGIN, m1.y1 - tech.STACK_MARGIN)
    for other, (y0, y1) in keep_out.items():
        gap = max(y0 - (level + half), (level - half) - y1)
        if gap < tech.MIN_SPACE["Metal3"] - 1e-9:
            raise RowError(f"{cell.name}: the via of {net} at y {level} is {gap:.3f} um from the {other} Metal3")

    cell.via("Metal3", x, level)
    cell.vwire("Metal4", x, level, track.centre)
    low, high = spans[net]
    spans[net] = (min(low, x), max(high, x))


# SPEED-UP CAPACITORS
M4_PAD = 0.4                # Metal4 landing pad, over the 0.144 um2 minimum area (M4.d)


def stack(cell, x, y):
    """Via3 and Via4 from a Metal3 trunk up to Metal5."""
    cell.via("Metal3", x, y)
    cell.via("Metal4", x, y)
    cell.box("Metal4", x - M4_PAD / 2, y - M4_PAD / 2, x + M4_PAD / 2, y + M4_PAD / 2)


MIM_PLATE = 0.6             # Metal5 bottom plate beyond the MIM (Mim.b)
MIM_TOP_METAL = (0.53, 0.28)   # TopMetal1 inside the MIM, x and y
ISLAND_GAP = 0.3            # Metal5 island to the bottom plate


def speedup_cap(cell, x, y, w, l, bottom, top, bottom_x, island_side, trunks, spans):
    """cap_cmim with its MIM at (x, y); bottom plate on net `bottom`, top plate on net `top`.

    The bottom plate drops to its trunk at bottom_x. The top plate is strapped in TopMetal1
    to a Metal5 island beside the plate (island_side -1 left, 1 right), which drops to the
    trunk of `top`.
    """
    width, length = float(w[:-1]), float(l[:-1])
    cell.place(new_device(cell, "cmim", w=w, l=l), x, y)
    plate = (x - MIM_PLATE, y - MIM_PLATE, x + width + MIM_PLATE, y + length + MIM_PLATE)
    if plate[1] < tech.VEE_M5.y1 + tech.MIN_SPACE["Metal5"] or plate[3] > tech.VCC_M5.y0 - tech.MIN_SPACE["Metal5"]:
        raise RowError(f"{cell.name}: the MIM plate at y {plate[1]:.3f} to {plate[3]:.3f} leaves the space between the Metal5 rails")

    # bottom plate down to its trunk
    level = trunks[bottom]
    if not plate[0] < bottom_x < plate[2]:
        raise RowError(f"{cell.name}: the drop of {bottom} at x {bottom_x} is not under the plate")
    stack(cell, bottom_x, level)
    low, high = spans[bottom]
    spans[bottom] = (min(low, bottom_x), max(high, bottom_x))

    # top plate through an island beside the plate
    level = trunks[top]
    reach = tech.TOP_VIA / 2 + tech.TOP_VIA_M5
    island = plate[0] - ISLAND_GAP - reach if island_side < 0 else plate[2] + ISLAND_GAP + reach
    inner = (y + MIM_TOP_METAL[1], y + length - MIM_TOP_METAL[1])
    pad = tech.TOP_METAL_WIDTH / 2
    if not inner[0] <= level - pad and level + pad <= inner[1]:
        raise RowError(f"{cell.name}: the trunk of {top} at {level} does not meet the top plate's TopMetal1")
    stack(cell, island, level)
    cell.top_via(island, level)
    if island_side < 0:
        cell.box("TopMetal1", island - pad, level - pad, x + MIM_TOP_METAL[0] + pad, level + pad)
    else:
        cell.box("TopMetal1", x + width - MIM_TOP_METAL[0] - pad, level - pad, island + pad, level + pad)
    low, high = spans[top]
    spans[top] = (min(low, island), max(high, island))
