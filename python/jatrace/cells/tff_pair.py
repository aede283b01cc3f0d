"""Two abutted jt_tff_1, the trial of rail resistance under "rc" extraction."""

import klayout.db as db

from .. import tech
from ..layout import Cell
from . import jt_tff_1


def build():
    unit, _ = jt_tff_1.build()
    width = 2 * unit.width
    cell = Cell("jt_tff_1_pair", width)
    child = cell.layout.create_cell("jt_tff_1")
    child.copy_tree(unit.top)
    for index in range(2):
        offset = index * unit.width
        cell.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset, 0)))
        for net, spec in unit.pins.items():
            if net in tech.RAILS:
                continue
            metal, x0, y0, x1, y1 = spec["shapes"][0]
            cell.pin(f"{net}{index}", metal, x0 + offset, y0, x1 + offset, y1,
                     direction=spec["direction"])
    for net, (m1, m5) in tech.RAILS.items():
        use = "POWER" if net == "VCC" else "GROUND"
        cell.pin(net, m1.layer, 0, m1.y0, width, m1.y1, use=use)
        cell.pin(net, m5.layer, 0, m5.y0, width, m5.y1, use=use, label=False)
    cell.box("prBoundary", 0, 0, width, tech.PITCH)
    return cell, {"width_um": width, "area_um2": round(cell.area, 3),
                  "npn_pitch_um": jt_tff_1.NPN_PITCH}
