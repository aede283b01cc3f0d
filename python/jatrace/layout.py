"""Drawing on the jatrace frame: rails, tracks, vias, wires, pins and PCells."""

from collections.abc import Mapping

import klayout.db as db

from . import pcells, tech

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


def _dbu(value):
    return int(round(value / tech.DBU))


class Cell:
    height = tech.PITCH
    row = False

    def __init__(self, name, width):
        if width <= 0 or not tech.on_grid(width, tech.WIDTH_GRID):
            raise ValueError(f"{name}: width {width} is not a multiple of {tech.WIDTH_GRID} um")
        self.name = name
        self.width = width
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pins = {}

    # SHAPES
    def index(self, name, datatype=None):
        number, kind = tech.layer(name, datatype)
        return self.layout.layer(number, kind)

    def box(self, name, x0, y0, x1, y1, datatype=None):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {name} box {x0},{y0},{x1},{y1}")
        self.top.shapes(self.index(name, datatype)).insert(
            db.Box(_dbu(x0), _dbu(y0), _dbu(x1), _dbu(y1)))

    def via(self, lower, x, y, lower_pad=tech.WIRE, upper_pad=tech.WIRE):
        """One via from `lower` to the metal above, with square pads on both."""
        upper = tech.METALS[tech.METALS.index(lower) + 1]
        half = tech.VIA_SIZE / 2
        self.box(tech.VIAS[lower], x - half, y - half, x + half, y + half)
        for metal, pad in ((lower, lower_pad), (upper, upper_pad)):
            if pad:
                self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def vwire(self, metal, x, y0, y1, width=tech.WIRE):
        low, high = min(y0, y1), max(y0, y1)
        self.box(metal, x - width / 2, low - width / 2, x + width / 2, high + width / 2)

    def hwire(self, metal, y, x0, x1, width=tech.WIRE):
        low, high = min(x0, x1), max(x0, x1)
        self.box(metal, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def top_via(self, x, y):
        """TopVia1 on a Metal5 island, with a TopMetal1 pad of the least TopMetal1 width."""
        half = tech.TOP_VIA / 2
        self.box("TopVia1", x - half, y - half, x + half, y + half)
        island = half + tech.TOP_VIA_M5
        self.box("Metal5", x - island, y - island, x + island, y + island)
        pad = tech.TOP_METAL_WIDTH / 2
        self.box("TopMetal1", x - pad, y - pad, x + pad, y + pad)

    # PINS
    def pin(self, net, metal, x0, y0, x1, y1, use="SIGNAL", direction="INOUT", label=True):
        self.box(metal, x0, y0, x1, y1)
        if label:
            self.box(metal, x0, y0, x1, y1, tech.PIN_DATATYPE)
            text = db.Text(net, db.Trans(_dbu((x0 + x1) / 2), _dbu((y0 + y1) / 2)))
            self.top.shapes(self.index(metal, tech.TEXT_DATATYPE)).insert(text)
        self.pins.setdefault(net, {"use": use, "direction": direction, "shapes": []})
        self.pins[net]["shapes"].append((metal, x0, y0, x1, y1))

    # FRAME
    def frame(self, bias_pins=()):
        """Rails, stacks, bias tracks and the boundary; every CML cell carries all of them.

        bias_pins names the tracks that are pins: a mapping gives each its direction, and a
        plain sequence makes them inputs.
        """
        if isinstance(bias_pins, Mapping):
            directions = dict(bias_pins)
        else:
            directions = dict.fromkeys(bias_pins, "INPUT")
        for net, direction in directions.items():
            if net not in tech.TRACKS:
                raise ValueError(f"{self.name}: {net} is not a bias track")
            if direction not in DIRECTIONS:
                raise ValueError(f"{self.name}: bias pin {net} has direction {direction!r}")

        for net, (m1, m5) in tech.RAILS.items():
            use = "POWER" if net == "VCC" else "GROUND"
            self.pin(net, m1.layer, 0, m1.y0, self.width, m1.y1, use=use)
            self.pin(net, m5.layer, 0, m5.y0, self.width, m5.y1, use=use, label=False)
            self.rail_stacks(net, m1)
        for net, track in tech.TRACKS.items():
            if net in directions:
                self.pin(net, track.layer, 0, track.y0, self.width, track.y1, direction=directions[net])
            else:
                self.box(track.layer, 0, track.y0, self.width, track.y1)
        self.box("prBoundary", 0, 0, self.width, tech.PITCH)

    def stack_positions(self):
        count = int(self.width / tech.STACK_SPACING - 1e-9) + 1
        step = self.width / count
        return [round((k + 0.5) * step / tech.COLUMN_GRID) * tech.COLUMN_GRID for k in range(count)]

    def rail_stacks(self, net, rail):
        """2 x 2 via stacks from Metal1 to Metal5 inside the rail, at most STACK_SPACING apart."""
        pad = rail.width - 2 * tech.STACK_MARGIN
        offset = (tech.VIA_SIZE + tech.VIA_SPACE) / 2
        for x in self.stack_positions():
            for metal in tech.METALS[:-1]:
                for dx in (-offset, offset):
                    for dy in (-offset, offset):
                        self.via(metal, x + dx, rail.centre + dy, lower_pad=0, upper_pad=0)
                if metal != "Metal1":
                    self.pin(net, metal, x - pad / 2, rail.centre - pad / 2, x + pad / 2,
                             rail.centre + pad / 2, use=self.pins[net]["use"], label=False)

    # DEVICES
    def place(self, device, x, y, rotation=0, mirror=False):
        """mirror flips the device left to right about its origin before it is turned."""
        trans = db.DCplxTrans(1.0, rotation + (180 if mirror else 0), mirror, x, y)
        self.top.insert(db.DCellInstArray(device.cell_index(), trans))

    def flatten(self):
        self.top.flatten(-1, True)
        self.layout.cleanup()

    def write(self, path):
        self.layout.write(path)

    @property
    def area(self):
        return self.width * tech.PITCH


def new_device(cell, kind, **params):
    makers = {"npn13G2": pcells.npn13g2, "rppd": pcells.rppd, "rhigh": pcells.rhigh,
              "ptap1": pcells.ptap1, "ntap1": pcells.ntap1, "pmos": pcells.pmos, "nmos": pcells.nmos,
              "cmim": pcells.cap_cmim}
    return makers[kind](cell.layout, **params)
