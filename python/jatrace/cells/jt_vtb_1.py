"""Layout of jt_vtb_1, the VEE-traced buffer that drives the flip-flop clocks."""

from .. import row
from ..row import Npn, Resistor

# TRANSISTORS
TRANSISTORS = {
    "Q1": Npn("XN", "A", "T"), "Q2": Npn("X", "AN", "T"), "Q3": Npn("T", "VCS", "E1"),
    "Q4": Npn("REF", "REF", "D4"), "Q5": Npn("D4", "VCS", "E5"), "Q6": Npn("D", "D", "VEE"),
    "Q7": Npn("Y", "D", "VEE", nx=2), "Q8": Npn("YN", "D", "VEE", nx=2)}

# RESISTORS  (kind, low end, high end, length, origin y); series pieces meet at a head.
# 8 um pieces fill the height between the rails, so the long resistors are strings of them.
LONG = 1.65                 # origin of an 8 um piece, heads at 1.37 and 9.93 um
RESISTORS = {
    "R1": Resistor("rppd", "VEE", "E1", "1.7u", 3.0),
    "R2": Resistor("rppd", "X", "VCC", "1.85u", 3.0),
    "R3A": Resistor("rppd", "X", "Y1", "8u", LONG), "R3B": Resistor("rppd", "Y2", "Y1", "8u", LONG),
    "R3C": Resistor("rppd", "Y2", "Y3", "8u", LONG), "R3D": Resistor("rppd", "Y4", "Y3", "8u", LONG),
    "R3E": Resistor("rppd", "Y4", "Y", "2.1u", LONG),
    "R6": Resistor("rppd", "XN", "VCC", "1.85u", 3.0),
    "R7A": Resistor("rppd", "XN", "YN1", "8u", LONG), "R7B": Resistor("rppd", "YN2", "YN1", "8u", LONG),
    "R7C": Resistor("rppd", "YN2", "YN3", "8u", LONG), "R7D": Resistor("rppd", "YN4", "YN3", "8u", LONG),
    "R7E": Resistor("rppd", "YN4", "YN", "2.1u", LONG),
    "R5A": Resistor("rppd", "R51", "VCC", "8u", LONG), "R5B": Resistor("rppd", "R51", "REF", "8u", LONG),
    "R8A": Resistor("rppd", "E5", "R81", "8u", LONG), "R8B": Resistor("rppd", "VEE", "R81", "6.15u", 3.5),
    "R4A": Resistor("rppd", "R41", "REF", "8u", LONG), "R4B": Resistor("rppd", "R41", "R42", "8u", LONG),
    "R4C": Resistor("rppd", "R43", "R42", "8u", LONG), "R4D": Resistor("rppd", "R43", "R44", "8u", LONG),
    "R4E": Resistor("rppd", "R45", "R44", "8u", LONG), "R4F": Resistor("rppd", "R45", "R46", "8u", LONG),
    "R4G": Resistor("rppd", "D", "R46", "6.6u", 3.05)}

# Each output string sits between its mirror transistor and the input pair, so X, XN, Y and
# YN stay short. The bias part (R4, R5, Q4, Q5, R8, R1) carries only DC.
ROW = ["Q7", "R3E", "R3D", "R3C", "R3B", "R3A", "R2", "Q2", "Q3", "Q1",
       "R6", "R7A", "R7B", "R7C", "R7D", "R7E", "Q8", "Q6",
       "R4G", "R4F", "R4E", "R4D", "R4C", "R4B", "R4A", "R5B", "R5A", "Q4", "Q5", "R8A", "R8B", "R1"]

TRUNKS = {"A": 2.9, "E5": 2.9, "E1": 3.45, "AN": 4.0,
          "Y": 5.4, "YN": 5.4, "X": 6.0, "XN": 6.0, "T": 6.6, "D4": 6.6, "D": 7.2, "REF": 7.8}
PINS = {"A": ("Q1", "INPUT"), "AN": ("Q2", "INPUT"), "Y": ("Q7", "OUTPUT"), "YN": ("Q8", "OUTPUT")}
DEVICES = TRANSISTORS | RESISTORS

# SPEED-UP CAPACITORS  (MIM origin x, bottom net, top net, x of the bottom drop, island side)
# The plates keep 0.57 um from the Metal5 rails, because their fringe to the rails loads X.
CAP_W, CAP_L = "28u", "5u"
CAP_Y = 3.17                # plate from 2.57 to 8.77 um
CAPS = [(3.15, "X", "Y", "R2", -1), (32.65, "XN", "YN", "R6", 1)]


def floorplan():
    return row.floorplan(ROW, DEVICES)


def build():
    cell, xs, spans = row.build("jt_vtb_1", ROW, DEVICES, TRUNKS, PINS, bias_pins=("VCS",),
                                ties=("R2", "R1"))
    for x, bottom, top, beside, side in CAPS:
        row.speedup_cap(cell, x, CAP_Y, CAP_W, CAP_L, bottom, top, xs[beside] + 1.0, side, TRUNKS, spans)
    row.draw_trunks(cell, TRUNKS, spans)
    return cell, {"width_um": cell.width, "area_um2": round(cell.area, 3), "npn_pitch_um": 5.8}
