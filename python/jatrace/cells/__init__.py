"""Layout generators, one module per cell."""

from . import jt_tff_1

GENERATORS = {"jt_tff_1": jt_tff_1.build}
