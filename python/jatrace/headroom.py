import math
from dataclasses import dataclass

SATURATION = 0.4            # forward Vbc allowed on the lower transistor
SINGLE_ENDED_SWING = 0.3    # V1, upper inputs compared with VBB
FLOOR = 1.8                 # bottom of the VCC range
CONDUCTING = 0.55           # least Vbe of a transistor counted as on
RESOLVED = 0.1              # least base difference of a pair that has switched
SETTLED = 1e-4              # largest drift of a node over the second half of a settling run



@dataclass(frozen=True)
class Stack:
    name: str
    vbe_upper: float
    vbe_clock: float
    vre: float
    input_swing: float = None   # difference of the upper pair's bases

    def eq2(self, swing=SINGLE_ENDED_SWING):
        return eq2(self.vbe_upper, self.vbe_clock, self.vre, swing)


def _volts(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite voltage")
    return float(value)


def eq2(vbe_upper, vbe_lower, vre, swing=SINGLE_ENDED_SWING):
    parts = [_volts(name, value) for name, value in
             (("Vbe,upper", vbe_upper), ("Vbe,lower", vbe_lower), ("VRE", vre), ("V1", swing))]
    vbe_upper, vbe_lower, vre, swing = parts
    if swing < 0:
        raise ValueError(f"V1 is {swing} V")
    return swing / 2 + vbe_upper + vbe_lower + vre - SATURATION


def margin(vs_min):
    return FLOOR - vs_min


def stack(name, bases, upper, clock, emitter):
    """The conducting path of one latch: the upper pair's bases and common node, the clock base and the emitter node."""
    high, low = max(bases), min(bases)
    if high - low < RESOLVED:
        raise ValueError(f"{name}: the upper pair's bases differ by {1000 * (high - low):.0f} mV, so the latch has not switched")
    found = Stack(name, high - upper, clock - emitter, emitter, high - low)
    for label, value in (("upper", found.vbe_upper), ("clock", found.vbe_clock)):
        if value < CONDUCTING:
            raise ValueError(f"{name}: Vbe of the {label} transistor is {1000 * value:.0f} mV, so it is not the one that is on")
    if found.vre <= 0:
        raise ValueError(f"{name}: VRE is {1000 * found.vre:.0f} mV")
    return found


def worst(stacks):
    if not stacks:
        raise ValueError("no conducting path to judge")
    return max(stacks, key=lambda one: one.eq2())


def settled(early, late):
    if not late or early.keys() != late.keys():
        raise ValueError("the two samples of the settling run hold different nodes")
    drift = {node: abs(late[node] - early[node]) for node in late}
    node = max(drift, key=drift.get)
    if drift[node] > SETTLED:
        raise ValueError(f"{node} moved {1000 * drift[node]:.2f} mV over the second half of the run, so it has not settled")
    return late
