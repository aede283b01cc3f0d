"""Frame of a CoreSite row cell, which abuts sg13g2_stdcell cells in every flip."""

from . import tech
from .layout import Cell

HEIGHT = 3.78               # one CoreSite row
SITE = "CoreSite"
SITE_WIDTH = 0.48

# RAILS, centred on the bottom and top edges as in the kit's rows
VSS_RAIL = tech.Band("Metal1", -0.22, 0.22)
VDD_RAIL = tech.Band("Metal1", HEIGHT - 0.22, HEIGHT + 0.22)

# WELL AND IMPLANTS at the edges that a neighbour shares
NWELL = (1.75, HEIGHT + 0.39)
NWELL_BEYOND = 0.24         # past the left and right sides
PSD_BEYOND = 0.07
PMOS_PSD = (1.76, 3.6)      # p+ band of the PMOS row

# TAP STRIPS under the rails, contacted on the site grid
PTAP = tech.Band("Activ", -0.15, 0.15)
PTAP_PSD = tech.Band("pSD", -0.18, 0.18)
NTAP = tech.Band("Activ", HEIGHT - 0.15, HEIGHT + 0.15)
CONTACT = 0.16
CONTACT_OFFSET = 0.16       # left edge of the first contact; the pitch is the site width


class RowCell(Cell):
    """A cell of whole CoreSite sites with the VDD and VSS rails, the n-well and both tap strips."""

    height = HEIGHT
    row = True

    def frame(self, pmos_psd=None):
        """Rails as pins, tap strips, n-well, the p+ band and the boundary.

        pmos_psd lists the (x0, x1) spans of the p+ band, which by default runs across the
        cell. A span that meets a side continues past it as a neighbour's band does."""
        for net, rail, use in (("VSS", VSS_RAIL, "GROUND"), ("VDD", VDD_RAIL, "POWER")):
            self.pin(net, rail.layer, 0, rail.y0, self.width, rail.y1, use=use)

        # TAPS
        self.box("pSD", -PSD_BEYOND, PTAP_PSD.y0, self.width + PSD_BEYOND, PTAP_PSD.y1)
        for strip in (PTAP, NTAP):
            self.box("Activ", 0, strip.y0, self.width, strip.y1)
            for x in self.tap_contacts():
                self.box("Cont", x, strip.centre - CONTACT / 2, x + CONTACT, strip.centre + CONTACT / 2)

        # WELL AND P+ BAND
        self.box("NWell", -NWELL_BEYOND, NWELL[0], self.width + NWELL_BEYOND, NWELL[1])
        for x0, x1 in (pmos_psd if pmos_psd is not None else [(0, self.width)]):
            left = -PSD_BEYOND if x0 <= 0 else x0
            right = self.width + PSD_BEYOND if x1 >= self.width else x1
            self.box("pSD", left, PMOS_PSD[0], right, PMOS_PSD[1])
        self.box("prBoundary", 0, 0, self.width, HEIGHT)

    def tap_contacts(self):
        """Left edges of the tap contacts, one a site."""
        return [round(CONTACT_OFFSET + SITE_WIDTH * k, 3) for k in range(round(self.width / SITE_WIDTH))]

    @property
    def area(self):
        return self.width * HEIGHT
