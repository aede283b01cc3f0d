"""Layout of jt_cml2cmos_out_1, the CoreSite output cell of the CML-to-CMOS converter."""

from .. import coresite
from ..coresite import RowCell
from ..layout import new_device
from ..pcells import microns

NAME = "jt_cml2cmos_out_1"
WIDTH = 10.08               # 21 sites

# RESISTORS, bodies along x from RES_X; (kind, length, body bottom)
RES_X = 1.0                 # EXTBlock 0.39 um from the left side, 0.31 past a neighbour's p+ band
# RP and RN share one SalBlock, 0.18 um of poly apart; RN keeps its SalBlock 0.23 um under the
# tap strip that a flipped row above shares with this one (Sal.d).
RESISTORS = {"RT": ("rhigh", 2.7, 0.70), "RP": ("rppd", 4.5, 2.02), "RN": ("rppd", 4.5, 2.70)}
RES_WIDTH = 0.5
HEAD = 0.28                 # head contact centre beyond the body end
HEAD_M1 = 0.15              # half of the head's Metal1 along the body

# MOS ROWS, PCell origins at the lower left of their Activ
NMOS_Y = 0.48               # gates 0.3 um over the p+ of the tap strip (pSD.j)
PMOS_Y = 2.25
MOS_X = 6.65                # p+ of the PMOS row 0.31 um clear of the rppd EXTBlock
STRIPS = (0.15, 0.66)       # source and drain strip centres, l = 0.13
GATE = 0.405
GATE_HALF = 0.065
STRIP_HALF = 0.08
POLY_END = 0.18             # gate poly beyond the Activ
OVERLAP = 0.01              # drawn poly laps onto the PCell's gate end
COLUMN = 1.11               # inverter to pair, 0.3 um between Activs
PAIR = 1.02                 # M2 to M1, the Act.b space

# GATE CONTACTS
CONTACT = 0.16
POLY_PAD = 0.3
M1_PAD = (0.29, 0.34)       # Via1 on it keeps 0.05 of Metal1, and it holds the 0.09 um2 of M1.d
PAIR_GATES_Y = 1.43         # 0.18 of Metal1 above the source plate
INVERTER_GATE_Y = 1.55
MIRROR_BAR_Y = 1.95         # the D bar under the PMOS gates

# DEVICES: (kind, w, x offset from MOS_X, row, left strip net, gate net, right strip net)
DEVICES = {
    "M6": ("nmos", "0.35u", 0.0, NMOS_Y, "Y", "X", "VSS"),
    "M5": ("pmos", "0.7u", 0.0, PMOS_Y, "Y", "X", "VDD"),
    "M2": ("nmos", "0.6u", COLUMN, NMOS_Y, "X", "P", "S"),
    "M4": ("pmos", "0.53u", COLUMN, PMOS_Y, "X", "D", "VDD"),
    "M1": ("nmos", "0.6u", COLUMN + PAIR, NMOS_Y, "S", "N", "D"),
    "M3": ("pmos", "0.3u", COLUMN + PAIR, PMOS_Y, "VDD", "D", "D"),
}

WIRE = 0.3
RAIL_Y = {"VSS": 0.0, "VDD": coresite.HEIGHT}


def place_resistor(cell, name):
    kind, length, y = RESISTORS[name]
    device = new_device(cell, kind, w=f"{RES_WIDTH}u", l=f"{length:g}u")
    cell.place(device, RES_X, y + RES_WIDTH, rotation=270)
    centre = y + RES_WIDTH / 2
    return (RES_X - HEAD, centre), (RES_X + length + HEAD, centre)


def build():
    cell = RowCell(NAME, WIDTH)
    cell.frame(pmos_psd=[(MOS_X - 0.2, WIDTH)])

    # RESISTORS
    heads = {name: place_resistor(cell, name) for name in RESISTORS}
    (rt_left, rt_right), (rp_left, rp_right), (rn_left, rn_right) = heads["RT"], heads["RP"], heads["RN"]
    cell.box("Metal1", rt_left[0] - HEAD_M1, 0.0, rt_left[0] + HEAD_M1, rt_left[1])
    cell.box("Metal1", rp_left[0] - HEAD_M1, rp_left[1], rp_left[0] + HEAD_M1, coresite.HEIGHT)

    # MOS
    strips = {}
    gates = {}
    for name, (kind, w, dx, y, left, gate, right) in DEVICES.items():
        x = MOS_X + dx
        cell.place(new_device(cell, kind, w=w, l="0.13u"), x, y)
        top = y + microns(w)
        for net, offset in zip((left, right), STRIPS):
            strips.setdefault(net, []).append((x + offset, y, top))
        gates[name] = (x + GATE, y, top)

    # SUPPLY STRAPS
    for net in ("VSS", "VDD"):
        for x, y0, y1 in strips[net]:
            cell.box("Metal1", x - STRIP_HALF, min(y0, RAIL_Y[net]), x + STRIP_HALF, max(y1, RAIL_Y[net]))

    # Y, the output column, widened for the router's via
    (x, y0, _), (_, _, y1) = sorted(strips["Y"], key=lambda strip: strip[1])
    cell.pin("Y", "Metal1", x - WIRE / 2, y0, x + WIRE / 2, y1, direction="OUTPUT")

    # X and D, each from its NMOS drain to its PMOS drain
    for net in ("X", "D"):
        (x, y0, _), (_, _, y1) = sorted(strips[net], key=lambda strip: strip[1])
        cell.box("Metal1", x - STRIP_HALF, y0, x + STRIP_HALF, y1)

    # S, the shared source plate of the pair, to the tail resistor in Metal2
    (s2, sy0, sy1), (s1, _, _) = sorted(strips["S"])
    cell.box("Metal1", s2 - STRIP_HALF, sy0, s1 + STRIP_HALF, sy1)
    plate = ((s2 + s1) / 2, sy0 + 0.18)
    cell.via("Metal1", *plate, lower_pad=0)
    cell.via("Metal1", *rt_right, lower_pad=0)
    cell.vwire("Metal2", rt_right[0], rt_right[1], plate[1])
    cell.hwire("Metal2", plate[1], rt_right[0], plate[0])

    # PAIR GATES, each jogged over its own source column: P over M2's, N over M1's
    for name, column in (("M2", s2), ("M1", s1)):
        gx, _, top = gates[name]
        gate_pad(cell, gx, top + POLY_END, column, PAIR_GATES_Y)

    # INVERTER GATE, one poly from M6 to M5, contacted over the VSS column
    (nx, _, ntop), (_, pbottom, _) = gates["M6"], gates["M5"]
    cell.box("GatPoly", nx - GATE_HALF, ntop + POLY_END, nx + GATE_HALF, pbottom - POLY_END)
    (vss_x, _, _), = strips["VSS"]
    gate_pad(cell, nx, INVERTER_GATE_Y, vss_x, INVERTER_GATE_Y)
    (x_x, _, _), _ = sorted(strips["X"], key=lambda strip: strip[1])
    cell.box("Metal1", vss_x - M1_PAD[0] / 2, INVERTER_GATE_Y - M1_PAD[0] / 2, x_x + STRIP_HALF,
             INVERTER_GATE_Y + M1_PAD[0] / 2)

    # MIRROR GATES, M4 and M3 joined by a bar under the PMOS row, contacted on the D column
    (m4x, m4y, _), (m3x, _, _) = gates["M4"], gates["M3"]
    (d_x, _, _), _ = sorted(strips["D"], key=lambda strip: strip[1])
    half = POLY_PAD / 2
    cell.box("GatPoly", m4x - GATE_HALF, MIRROR_BAR_Y - half, d_x + half, MIRROR_BAR_Y + half)
    for gx in (m4x, m3x):
        cell.box("GatPoly", gx - GATE_HALF, MIRROR_BAR_Y, gx + GATE_HALF, m4y - POLY_END + OVERLAP)
    cell.box("Cont", d_x - CONTACT / 2, MIRROR_BAR_Y - CONTACT / 2, d_x + CONTACT / 2, MIRROR_BAR_Y + CONTACT / 2)

    # P AND N in Metal2 from the gate pads to the resistor heads, labelled as pins there
    for net, column, head in (("P", s2, rp_right), ("N", s1, rn_right)):
        cell.via("Metal1", column, PAIR_GATES_Y, lower_pad=0)
        cell.via("Metal1", *head, lower_pad=0)
        cell.vwire("Metal2", column, PAIR_GATES_Y, head[1])
        half = WIRE / 2
        cell.pin(net, "Metal2", head[0] - half, head[1] - half, column + half, head[1] + half, direction="INPUT")

    report = {"width_um": cell.width, "area_um2": round(cell.area, 3), "sites": round(cell.width / coresite.SITE_WIDTH)}
    return cell, report


def gate_pad(cell, gate_x, from_y, pad_x, pad_y):
    """Gate poly from (gate_x, from_y) to a contact at (pad_x, pad_y), with its Metal1 pad."""
    half = POLY_PAD / 2
    if abs(from_y - pad_y) > 1e-9:
        low, high = sorted((from_y - OVERLAP, pad_y))
        cell.box("GatPoly", gate_x - GATE_HALF, low, gate_x + GATE_HALF, high)
    cell.box("GatPoly", min(gate_x - GATE_HALF, pad_x - half), pad_y - half,
             max(gate_x + GATE_HALF, pad_x + half), pad_y + half)
    cell.box("Cont", pad_x - CONTACT / 2, pad_y - CONTACT / 2, pad_x + CONTACT / 2, pad_y + CONTACT / 2)
    width, height = M1_PAD
    cell.box("Metal1", pad_x - width / 2, pad_y - height / 2, pad_x + width / 2, pad_y + height / 2)
