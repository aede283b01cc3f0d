"""Layout of jt_tff_1, the LSG master-slave toggle flip-flop."""

from .. import tech
from ..layout import Cell, new_device

NPN_PITCH = 5.8             # substrate ties of neighbours overlap (npnG2.f)
NPN_Y = 3.4                 # ring bottom under the VEE rail
EDGE_NPN = 3.6              # emitter from the cell edge
EDGE_RES = 0.48             # resistor body from the cell edge, SalBlock clear of a neighbour
TRANS_HALF = 2.45           # TRANS half width of npn13G2
POLY_TO_TRANS = 1.45        # npnG2.d1, d2 and EXTB.c against the ring pSD
RES_PITCH = 1.44
RES_WIDTH = 0.5

# npn13G2 terminals, relative to the emitter centre
BASE_Y = -1.14
COLLECTOR_Y = 1.13
EMITTER_PAD_Y = (-0.785, 0.77)
BASE_X = -1.6
EMITTER_X = -0.75
COLLECTOR_X = 0.5
PIN_X = 2.4
PIN_HALF = 1.5
PIN_SPAN = (2.2, 9.5)       # clear of the rail stack pads on Metal2
TRUNK_WIDTH = 0.2

# rppd and rhigh terminals, relative to the PCell origin
HEAD_LOW = -0.28
HEAD_HIGH = 0.28            # above the body
HEAD_M1 = (0.02, 0.48)

# TRANSISTORS  (name, collector, base, emitter)
TRANSISTORS = {
    "Q1": ("MN", "QN", "MDE"), "Q2": ("M", "Q", "MDE"), "Q3": ("MN", "M", "MHE"),
    "Q4": ("M", "MN", "MHE"), "Q5": ("MDE", "CLKN", "ME"), "Q6": ("MHE", "CLK", "ME"),
    "Q7": ("QN", "M", "SDE"), "Q8": ("Q", "MN", "SDE"), "Q9": ("QN", "Q", "SHE"),
    "Q10": ("Q", "QN", "SHE"), "Q11": ("SDE", "CLK", "SE"), "Q12": ("SHE", "CLKN", "SE")}

# RESISTORS  (name: kind, low end, high end, length, origin y); a rail end is drawn to the rail.
# The keep-alive R4 and R8 is rhigh because about 24 kOhm keeps the held swing: with 4.2 kOhm
# of rppd the holding latch kept only 21 mV at ss, as its data input always opposes it.
RESISTORS = {
    "R1": ("rppd", "M", "VCC", "5.55u", 3.0), "R2": ("rppd", "MN", "VCC", "5.55u", 3.0),
    "R3": ("rppd", "VEE", "ME", "4.55u", 3.0), "R4": ("rhigh", "MDE", "MHE", "8u", 1.65),
    "R5": ("rppd", "Q", "VCC", "5.55u", 3.0), "R6": ("rppd", "QN", "VCC", "5.55u", 3.0),
    "R7": ("rppd", "VEE", "SE", "4.55u", 3.0), "R8": ("rhigh", "SDE", "SHE", "8u", 1.65)}

# The clock pairs sit at the ends and the upper pairs of both latches meet at the loads in
# the middle, so Q, QN, M and MN, which load the slowest nodes, stay short.
ROW = ["R3", "R4", "Q5", "Q6", "Q4", "Q3", "Q1", "Q2", "R1", "R2", "R5", "R6",
       "Q8", "Q7", "Q10", "Q9", "Q12", "Q11", "R8", "R7"]

# Nets that switch in opposite directions never run on neighbouring trunks, to keep their
# coupling out of the delay (Q follows M, so Q opposes MN). MDE must lie under MHE, and SDE
# under SHE, for the keep-alive stubs.
TRUNKS = {"ME": 2.9, "SE": 2.9, "CLK": 3.6,
          "M": 5.0, "Q": 5.6, "MDE": 6.2, "SDE": 6.2, "MHE": 6.8, "SHE": 6.8,
          "QN": 7.4, "MN": 8.0, "CLKN": 9.0}
OPPOSED = [("Q", "QN"), ("M", "MN"), ("CLK", "CLKN"), ("Q", "MN"), ("QN", "M")]
PINS = {"CLKN": "Q5", "CLK": "Q6", "QN": "Q7", "Q": "Q10"}


def floorplan():
    """x of every emitter and resistor body, and the cell width."""
    xs = {}
    previous = None
    for name in ROW:
        resistor = name in RESISTORS
        if previous is None:
            x = EDGE_RES if resistor else EDGE_NPN
        elif previous in RESISTORS:
            x = xs[previous] + (RES_PITCH if resistor else RES_WIDTH + POLY_TO_TRANS + TRANS_HALF)
        else:
            x = xs[previous] + (TRANS_HALF + POLY_TO_TRANS if resistor else NPN_PITCH)
        xs[name] = round(x, 3)
        previous = name
    last = xs[previous] + (RES_WIDTH + EDGE_RES if previous in RESISTORS else EDGE_NPN)
    return xs, tech.snap_up(last)


def build():
    xs, width = floorplan()
    cell = Cell("jt_tff_1", width)
    cell.frame()
    npn = new_device(cell, "npn13G2", nx=1)
    terminals = []

    # TRANSISTORS
    for name, (collector, base, emitter) in TRANSISTORS.items():
        x = xs[name]
        cell.place(npn, x, NPN_Y)
        cell.box("Metal1", x + BASE_X - 0.2, NPN_Y + BASE_Y - 0.16, x - 0.9, NPN_Y + BASE_Y + 0.16)
        cell.via("Metal1", x + BASE_X, NPN_Y + BASE_Y, lower_pad=0)
        cell.via("Metal1", x + COLLECTOR_X, NPN_Y + COLLECTOR_Y, lower_pad=0)
        terminals += [(base, x + BASE_X, NPN_Y + BASE_Y),
                      (collector, x + COLLECTOR_X, NPN_Y + COLLECTOR_Y)]
        if TRUNKS[emitter] < NPN_Y + EMITTER_PAD_Y[1]:
            terminals.append((emitter, x, TRUNKS[emitter]))
        else:
            terminals.append((emitter, x + EMITTER_X, NPN_Y))

    # RESISTORS
    for name, (kind, low, high, length, y0) in RESISTORS.items():
        x = xs[name]
        device = new_device(cell, kind, w="0.5u", l=length)
        cell.place(device, x, y0)
        top = y0 + float(length[:-1])
        centre = x + RES_WIDTH / 2
        for net, y in ((low, y0 + HEAD_LOW), (high, top + HEAD_HIGH)):
            if net in tech.RAILS:
                rail = tech.RAILS[net][0]
                edge = rail.y1 if net == "VEE" else rail.y0
                cell.box("Metal1", x + HEAD_M1[0], min(y, edge), x + HEAD_M1[1], max(y, edge))
            else:
                cell.via("Metal1", centre, y, lower_pad=0)
                terminals.append((net, centre, y))

    # SUBSTRATE TIES under the VEE rail
    tie = new_device(cell, "ptap1", w="0.78u", l="0.78u")
    for name in ("R3", "R7"):
        cell.place(tie, xs[name] - 0.14, tech.VEE_M1.y0 + 0.11)

    # TRUNKS AND STUBS
    spans = {}
    for net, x, y in terminals:
        trunk = TRUNKS[net]
        cell.vwire("Metal2", x, y, trunk)
        cell.via("Metal2", x, trunk)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # PINS on the 0.48 um grid, joined to their trunks
    for net, beside in PINS.items():
        x = round((xs[beside] + PIN_X) / tech.WIDTH_GRID) * tech.WIDTH_GRID
        y = TRUNKS[net]
        low, high = max(PIN_SPAN[0], y - PIN_HALF), min(PIN_SPAN[1], y + PIN_HALF)
        cell.pin(net, "Metal2", x - tech.WIRE / 2, low, x + tech.WIRE / 2, high,
                 direction="OUTPUT" if net.startswith("Q") else "INPUT")
        cell.via("Metal2", x, TRUNKS[net])
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))

    for net, (low, high) in spans.items():
        cell.hwire("Metal3", TRUNKS[net], low, high, width=TRUNK_WIDTH)

    return cell, {"width_um": width, "area_um2": round(cell.area, 3), "npn_pitch_um": NPN_PITCH}
