"""Placement of the kit's SG13_dev PCells with checked parameters."""

import os
import re
import shutil
import sys
import tempfile

import klayout.db as db

LIBRARY = "SG13_dev"

# parameter limits from the kit's PCell code and layout rules
NPN_LE = "0.9u"             # npn13G2.a fixes the emitter length
NPN_WE = "0.07u"
NPN_NX = range(1, 11)
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5
RHIGH_MIN_W = 0.5
RHIGH_MIN_L = 0.96
PTAP_MIN = 0.78
NTAP_MIN_W = 1.0            # signoff help drawn asks this for NBL.a
NTAP_MIN_L = 0.78
CMIM_MIN = 1.14
MOS_MIN_W = 0.15            # per finger, both thin-oxide devices
MOS_MIN_L = 0.13
MOS_CONTACTED = 0.3         # narrower fingers lose their contacts unless on a 10 nm grid
GRID = 0.005


class PCellError(ValueError):
    pass


def load_library():
    """Load SG13_dev from $PDK_ROOT, the way the kit's autorun macro does."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PCellError("PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(python):
        raise PCellError(f"no ihp-sg13g2 KLayout library under {root}")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)

    # The library writes each preprocessed module under a fixed name in the temporary folder
    # and deletes it after import, so two builds at once remove each other's files. Each
    # process therefore imports it with a temporary folder of its own.
    shared, private = tempfile.tempdir, tempfile.mkdtemp(prefix="sg13g2_pycells_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(LIBRARY) is None:
        raise PCellError(f"{LIBRARY} did not register")


def microns(text):
    """'0.9u' -> 0.9; anything else is refused."""
    if not isinstance(text, str):
        raise PCellError(f"length {text!r} must be a string such as '0.5u'")
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*u\s*", text)
    if not match:
        raise PCellError(f"length {text!r} is not in microns, such as '0.5u'")
    return float(match.group(1))


def _variant(layout, name, params):
    load_library()
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise PCellError(f"{LIBRARY} has no PCell {name}")
    return cell


def npn13g2(layout, nx=1):
    if not isinstance(nx, int) or nx not in NPN_NX:
        raise PCellError(f"npn13G2 Nx={nx!r} is outside 1 to 10")
    return _variant(layout, "npn13G2", {"Nx": nx, "le": NPN_LE, "we": NPN_WE})


def _off_grid(value, grid=GRID):
    return abs(round(value / grid) * grid - value) > 1e-9


def _resistor(layout, kind, w, l, min_w, min_l):
    width, length = microns(w), microns(l)
    if width < min_w or length < min_l:
        raise PCellError(f"{kind} w={w} l={l} is under the {min_w} x {min_l} um minimum")
    if _off_grid(width) or _off_grid(length):
        raise PCellError(f"{kind} w={w} l={l} is off the 5 nm grid")
    return _variant(layout, kind, {"w": w, "l": l, "b": 0, "ps": "0.18u"})


def rppd(layout, w, l):
    return _resistor(layout, "rppd", w, l, RPPD_MIN_W, RPPD_MIN_L)


def rhigh(layout, w, l):
    return _resistor(layout, "rhigh", w, l, RHIGH_MIN_W, RHIGH_MIN_L)


def ptap1(layout, w, l):
    width, length = microns(w), microns(l)
    if width < PTAP_MIN or length < PTAP_MIN:
        raise PCellError(f"ptap1 w={w} l={l} is under the {PTAP_MIN} um minimum")
    return _variant(layout, "ptap1", {"w": w, "l": l, "Calculate": "w,l,A"})


def ntap1(layout, w, l):
    width, length = microns(w), microns(l)
    if width < NTAP_MIN_W - 1e-9 or length < NTAP_MIN_L - 1e-9:
        raise PCellError(f"ntap1 w={w} l={l} is under the {NTAP_MIN_W} x {NTAP_MIN_L} um minimum")
    if _off_grid(width) or _off_grid(length):
        raise PCellError(f"ntap1 w={w} l={l} is off the 5 nm grid")
    return _variant(layout, "ntap1", {"w": w, "l": l, "Calculate": "w,l,A"})


def _mos(layout, kind, w, l, ng):
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise PCellError(f"{kind} ng={ng!r} is not a whole number of gates")
    width, length = microns(w), microns(l)
    finger = width / ng
    if finger < MOS_MIN_W - 1e-9 or length < MOS_MIN_L - 1e-9:
        raise PCellError(f"{kind} w={w} l={l} ng={ng} is under the {MOS_MIN_W} x {MOS_MIN_L} um minimum finger")
    if _off_grid(finger) or _off_grid(length):
        raise PCellError(f"{kind} w={w} l={l} ng={ng} puts a finger off the 5 nm grid")
    if finger < MOS_CONTACTED - 1e-9 and _off_grid(finger, 2 * GRID):
        raise PCellError(f"{kind} w={w} ng={ng}: a finger under {MOS_CONTACTED} um must be a multiple of 10 nm")
    return _variant(layout, kind, {"w": w, "l": l, "ng": ng})


def pmos(layout, w, l, ng=1):
    """sg13_lv_pmos; w is the total width, shared equally by ng gates."""
    return _mos(layout, "pmos", w, l, ng)


def nmos(layout, w, l, ng=1):
    """sg13_lv_nmos; w is the total width, shared equally by ng gates."""
    return _mos(layout, "nmos", w, l, ng)


def cap_cmim(layout, w, l):
    width, length = microns(w), microns(l)
    if width < CMIM_MIN or length < CMIM_MIN:
        raise PCellError(f"cmim w={w} l={l} is under the {CMIM_MIN} um minimum")
    return _variant(layout, "cmim", {"w": w, "l": l, "Calculate": "w&l"})


def resistor_ohms(cell):
    """Nominal resistance that the PCell writes on its label."""
    text_layer = cell.layout().find_layer(63, 0)
    if text_layer is not None:
        for shape in cell.each_shape(text_layer):
            if shape.is_text():
                match = re.search(r"r=([0-9.eE+-]+)", shape.text_string)
                if match:
                    return float(match.group(1))
    raise PCellError(f"{cell.name} carries no resistance label")
