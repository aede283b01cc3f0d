import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"
BUFFER, REFERENCE = "jt_vtb_1", "jt_ref_1"
SCHEMATIC = CELLS / f"{BUFFER}.spice"
REFERENCE_SCHEMATIC = CELLS / f"{REFERENCE}.spice"

# RPPD MODEL
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}   # ohm/sq by res corner
END = 35e-6                 # ohm m, each end
SHEET_TC = (170e-6, 0.4e-6)
END_TC = -950e-6
MODEL_TNOM = 27.0
KAPPA = 1.85
HEAD_SPACE = 0.18e-6        # the kit's default ps

# The kit's subcircuit widens w by 6 nm and its r3_cmc model adds its own xw of 6 nm on top,
# so ngspice simulates w + 12 nm. Both are applied here to match the simulated values.
SUBCIRCUIT_WIDENING = 0.006e-6
MODEL_WIDENING = 0.006e-6

# BIAS POINT
VBE = 0.79                  # V, npn13G2 at 100 uA and 25 C
VBE_TC = -0.9e-3            # V/K, the slope of the locked vcs values, which follow Vbe
VRE = 0.25                  # VCS above Vbe when no vcs is given
VCC = 1.95                  # V, middle of the 1.8 to 2.1 V tracking sweep
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# STRINGS AND MIRROR
# Each group is one series chain between two nets of its schematic, or pieces in parallel.
CHAINS = {
    BUFFER: {"R2": ("VCC", "X"), "R3": ("X", "Y"), "R6": ("VCC", "XN"), "R7": ("XN", "YN"),
             "RE7": ("E7", "VEE"), "RE8": ("E8", "VEE")},
    REFERENCE: {"R4": ("REF", "VMB"), "R5": ("VCC", "REF"), "R8": ("E5", "VEE")},
}
PARALLEL = {BUFFER: {}, REFERENCE: {"RE6": ("E6", "VEE")}}
DIODE, MIRRORS = "Q6", ("Q7", "Q8")
MATCH = 1e-9                # relative difference allowed between the two strings
GROUP = re.compile(r"(RE?\d+)[A-Z]*")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class SchematicError(ValueError):
    """A schematic that equation (12) can't be taken from."""


@dataclass(frozen=True)
class Equation12:
    resistance: dict        # ohm by group
    ratio: float
    vbe: float
    offset: float           # V0 = R5 I3
    current: float          # I_ref
    diode: float            # rd
    slope: float

    def describe(self):
        r = self.resistance
        return "\n".join([
            *(f"{name} = {value:.1f} ohm" for name, value in r.items()),
            f"mirror ratio m = {self.ratio:g}",
            f"Vbe = {self.vbe:.4f} V, V0 = {self.offset:.4f} V, I_ref = {self.current * 1e6:.3f} uA, rd = {self.diode:.1f} ohm",
            f"dVOH/dVEE = m (R2 + R3) (1 - R5/R8 (1 - dVCS/dVEE)) / (R4 + R5 + RE6 + rd) = {self.slope:.5f}",
        ])


# PARSING
def number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise SchematicError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def instances(path, cell=BUFFER):
    """{name: (nets, model, {parameter: text})} of every subcircuit instance in the cell."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path} can't be read: {error.strerror}") from None

    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    found, inside = {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            parameters = {}
            for word in words[len(plain):]:
                if "=" not in word:
                    raise SchematicError(f"{path}: {words[0]} has {word!r} among its parameters")
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            if len(plain) < 3:
                raise SchematicError(f"{path}: {words[0]} has no nets or no model")
            found[words[0][1:].upper()] = (plain[1:-1], plain[-1].lower(), parameters)
    if not inside:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    return found


# RESISTANCE
def rppd(name, parameters, temperature, sheet):
    where = f"rppd {name}"
    for key in ("w", "l"):
        if key not in parameters:
            raise SchematicError(f"{where} has no {key}")
    width, length = number(parameters["w"], where), number(parameters["l"], where)
    bends = number(parameters.get("b", "0"), where)
    head = number(parameters.get("ps", str(HEAD_SPACE)), where)
    parallel = number(parameters.get("m", "1"), where)
    if width <= 0 or length <= 0 or parallel < 1 or bends < 0:
        raise SchematicError(f"{where} has w {width:g}, l {length:g}, b {bends:g} and m {parallel:g}")

    drawn = width + SUBCIRCUIT_WIDENING
    span = (bends + 1) * length + (2 / KAPPA * drawn + head) * bends
    rise = temperature - MODEL_TNOM
    body = sheet * span / (drawn + MODEL_WIDENING) * (1 + SHEET_TC[0] * rise + SHEET_TC[1] * rise ** 2)
    ends = 2 * END / width * (1 + END_TC * rise)
    return (body + ends) / parallel


def chain(group, members, start, stop):
    """The members in series order from start to stop, or an error naming the gap."""
    order, net, left = [], start, dict(members)
    while net != stop:
        following = [name for name, (ends, _) in left.items() if net in ends]
        if len(following) != 1:
            missing = "no" if not following else "more than one"
            raise SchematicError(f"{group}: {missing} resistor of the group continues from net {net} towards {stop}, "
                                 f"so a resistor is missing or misconnected")
        name = following[0]
        ends, _ = left.pop(name)
        order.append(name)
        net = ends[1] if ends[0] == net else ends[0]
    if left:
        raise SchematicError(f"{group}: {', '.join(sorted(left))} lie outside the chain from {start} to {stop}")
    return order


def resistances(found, temperature, sheet, cell=BUFFER):
    chains, parallel = CHAINS[cell], PARALLEL[cell]
    groups = {group: {} for group in (*chains, *parallel)}
    for name, (nets, model, parameters) in found.items():
        if model != "rppd":
            continue
        match = GROUP.fullmatch(name)
        if match and match[1] in groups:
            if len(nets) < 2:
                raise SchematicError(f"rppd {name} has fewer than two nets")
            groups[match[1]][name] = ((nets[0].upper(), nets[1].upper()), rppd(name, parameters, temperature, sheet))

    values = {}
    for group in groups:
        if not groups[group]:
            raise SchematicError(f"{group} is missing: no rppd named {group} or {group}A, {group}B and so on")
    for group, (start, stop) in chains.items():
        values[group] = sum(groups[group][name][1] for name in chain(group, groups[group], start, stop))
    for group, ends in parallel.items():
        wrong = sorted(name for name, (nets, _) in groups[group].items() if set(nets) != set(ends))
        if wrong:
            raise SchematicError(f"{group}: {', '.join(wrong)} do not lie between {ends[0]} and {ends[1]}")
        values[group] = 1 / sum(1 / value for _, value in groups[group].values())
    return values


# MIRROR
def mirror_ratio(buffer, reference, r):
    """Nx of a buffer mirror over Nx of the reference diode, which RE6 over RE7 must repeat."""
    sizes = {}
    for name, found in ((DIODE, reference), *((mirror, buffer) for mirror in MIRRORS)):
        if name not in found or found[name][1] != "npn13g2":
            raise SchematicError(f"{name} is missing or is not an npn13G2")
        parameters = found[name][2]
        sizes[name] = tuple(number(parameters.get(key, "1"), name) for key in ("nx", "le", "we"))

    # The ratio is taken from Nx alone, so the emitters must be the same size.
    for name in MIRRORS:
        if sizes[name][1:] != sizes[DIODE][1:]:
            raise SchematicError(f"{name} has le and we {sizes[name][1:]} and {DIODE} {sizes[DIODE][1:]}, so Nx alone is not the ratio")
    if sizes[MIRRORS[0]] != sizes[MIRRORS[1]]:
        raise SchematicError(f"{MIRRORS[0]} and {MIRRORS[1]} differ, so the two strings get different currents")
    if abs(r["RE7"] - r["RE8"]) > MATCH * r["RE7"]:
        raise SchematicError(f"RE7 is {r['RE7']:.1f} ohm and RE8 {r['RE8']:.1f} ohm, so the two mirrors differ")
    ratio = sizes[MIRRORS[0]][0] / sizes[DIODE][0]

    # With RE6/RE7 equal to the emitter ratio, diode and mirror run at one current density.
    if abs(r["RE6"] / r["RE7"] - ratio) > 1e-6 * ratio:
        raise SchematicError(f"RE6/RE7 is {r['RE6'] / r['RE7']:.4f} and the emitter ratio {ratio:g}, so the mirror ratio is not set")
    return ratio


# EQUATION (12)
def vbe_at(temperature):
    return VBE + VBE_TC * (temperature - 25.0)


def evaluate(schematic=SCHEMATIC, temperature=25.0, vcc=VCC, vcs=None, sheet=SHEET["typ"],
             reference=REFERENCE_SCHEMATIC, degeneration=True, vcs_slope=1.0):
    """Our equation (12), R2, R3 and RE7 from the buffer and R4, R5 and RE6 from the reference.

    vcs_slope is dVCS/dVEE in the paper's convention. Below 1, VCS and with it V0 = R5 I3 rise
    with VCC, which is the first term of the paper's equation (11). degeneration=False leaves
    RE6 out, as the form of the first buffer did.
    """
    buffer, bias = instances(schematic, BUFFER), instances(reference, REFERENCE)
    r = resistances(buffer, temperature, sheet, BUFFER) | resistances(bias, temperature, sheet, REFERENCE)
    for near, far in (("R2", "R6"), ("R3", "R7")):
        if abs(r[near] - r[far]) > MATCH * r[near]:
            raise SchematicError(f"{near} is {r[near]:.1f} ohm and {far} {r[far]:.1f} ohm, so the two strings differ")
    ratio = mirror_ratio(buffer, bias, r)

    # VCS traces VEE, so I3 and V0 do not move with VCC. Only Q6's Vbe does, through rd.
    vbe = vbe_at(temperature)
    vcs = vbe + VRE if vcs is None else vcs
    offset = r["R5"] * (vcs - vbe) / r["R8"]
    current = (vcc - offset - vbe) / (r["R4"] + r["R5"] + r["RE6"])
    if vcs <= vbe or current <= 0:
        raise SchematicError(f"with VCS {vcs:.3f} V, Vbe {vbe:.3f} V and VCC {vcc:.3f} V the mirror carries no current")
    diode = BOLTZMANN * (temperature + 273.15) / CHARGE / current
    emitter = r["RE6"] if degeneration else 0.0
    offset_rise = r["R5"] / r["R8"] * (1 - vcs_slope)
    slope = ratio * (r["R2"] + r["R3"]) * (1 - offset_rise) / (r["R4"] + r["R5"] + emitter + diode)
    kept = ("R2", "R3", "RE7", "R4", "R5", "R8", "RE6")
    return Equation12({group: r[group] for group in kept}, ratio, vbe, offset, current, diode, slope)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="dVOH/dVEE of jt_vtb_1 by our equation (12)")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC))
    parser.add_argument("--reference", default=str(REFERENCE_SCHEMATIC))
    parser.add_argument("--temperature", type=float, default=25.0, help="C")
    parser.add_argument("--vcc", type=float, default=VCC, help="V, where rd is taken")
    parser.add_argument("--vcs", type=float, help="V, default Vbe + 0.25 V")
    parser.add_argument("--res", choices=sorted(SHEET), default="typ")
    parser.add_argument("--vcs-slope", type=float, default=1.0, help="dVCS/dVEE, paper convention")
    options = parser.parse_args(arguments)
    try:
        found = evaluate(options.schematic, options.temperature, options.vcc, options.vcs, SHEET[options.res],
                         options.reference, vcs_slope=options.vcs_slope)
    except SchematicError as error:
        print(f"equation (12): {error}", file=sys.stderr)
        return 1
    print(found.describe())
    return 0


if __name__ == "__main__":
    sys.exit(main())
