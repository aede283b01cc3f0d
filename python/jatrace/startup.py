"""Supply ramps of the start-up bench and the levels its final operating point is held to."""

import math
import tomllib
from pathlib import Path

from .bench import BenchError

RISE_SHARE = 1e-3           # largest step while the supply rises, as a share of the ramp
WINDOW_STEP = 0.2e-9        # largest step in the settling window
WINDOW = 1e-6               # settling window after the ramp
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "jatrace.limits.toml"


# STEPS
def max_step(ramp):
    """The transient's own step limit. The finer of the two limits is kept by breakpoints."""
    if not math.isfinite(ramp) or ramp <= 0:
        raise BenchError(f"a ramp of {ramp} s is not a time")
    return max(ramp * RISE_SHARE, WINDOW_STEP)


def breakpoints(ramp, window=WINDOW):
    """Times that hold the step to RISE_SHARE of the ramp while it rises and to WINDOW_STEP after it."""
    step = max_step(ramp)
    if window <= 0:
        raise BenchError(f"a settling window of {window} s is empty")
    marks = []
    if ramp * RISE_SHARE < step:
        count = round(1 / RISE_SHARE)
        marks += [ramp * index / count for index in range(1, count + 1)]
    else:
        marks.append(ramp)
    if WINDOW_STEP < step:
        count = math.ceil(window / WINDOW_STEP)
        marks += [ramp + index * WINDOW_STEP for index in range(1, count + 1)]
    else:
        marks.append(ramp + window)
    return marks


def marker_source(marks):
    """A PWL source on a node of its own whose corners fall on every mark; ngspice steps onto each corner."""
    if not marks or any(later <= earlier for earlier, later in zip(marks, marks[1:])) or marks[0] <= 0:
        raise BenchError("the step marks must be positive and rise")
    points = " ".join(f"{moment:.12e} {index % 2}" for index, moment in enumerate(marks, start=1))
    return f"vmark mark 0 pwl(0 0 {points})\nrmark mark 0 1k"


# LOCKED LEVELS
def locked(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None


def vcs_at(temperature, limits):
    """The locked vcs of the corner run at this temperature, which is the level the reference must give there."""
    levels = {}
    for corner in limits.get("corner", []):
        try:
            levels.setdefault(float(corner["temp"]), set()).add(float(corner["params"]["vcs"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"corner {corner.get('name', '?')} has no temp or vcs") from None
    if temperature not in levels:
        raise BenchError(f"no locked corner runs at {temperature:g} C, so VCS has no level to meet there")
    if len(levels[temperature]) != 1:
        raise BenchError(f"the corners at {temperature:g} C lock different vcs values")
    return levels[temperature].pop()


def row_limits(name, limits):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            if "min" not in row or "max" not in row:
                raise BenchError(f"row {name} has no min and max")
            return float(row["min"]), float(row["max"])
    raise BenchError(f"no row {name} in the limits")
