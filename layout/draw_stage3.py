"""ls_stage3: the output cascode, its CB-base bypass bank and the 1:7 base-bias mirror."""

import math

import gdstk

from ls_core import LAYERS, label

GRID = 0.005
# TopMetal2 and its cut, which the shared layer table leaves out
LAYERS = dict(LAYERS, TopVia2=133, TopMetal2=134)
VIAS = {
    ("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1",
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """Rectangles, via arrays and stacks on one cell, with an optional mirror about the axis."""

    def __init__(self, cell, sign=1):
        self.cell = cell
        self.sign = sign

    def flipped(self):
        return Sheet(self.cell, -self.sign)

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = self.sign * y0, self.sign * y1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer], datatype=0))

    def polygon(self, layer, points):
        points = [(snap(x), snap(self.sign * y)) for x, y in points]
        self.cell.add(gdstk.Polygon(points, layer=LAYERS[layer], datatype=0))

    def vias(self, via, x0, y0, x1, y1):
        """A centred array of cuts inside the box, which already holds both enclosures."""
        size, space = {"TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06)}.get(via, (0.19, 0.29))
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x0 + x1 - width) / 2)
        bottom = snap((y0 + y1 - height) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(via, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every layer from low to high over the box, with cuts between them."""
        layers = STACK[STACK.index(low):STACK.index(high) + 1]
        for name in layers:
            self.rect(name, x0, y0, x1, y1)
        for lower, upper in zip(layers, layers[1:]):
            inset = 0.42 if upper == "TopMetal1" else 0.06
            self.vias(VIAS[lower, upper], x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def place(self, device, x, y, reflected=False, rotation=0):
        if self.sign < 0:
            reflected = not reflected
            rotation = -rotation
        self.cell.add(gdstk.Reference(device, (snap(x), snap(self.sign * y)),
                                      rotation=math.radians(rotation), x_reflection=reflected))

    def label(self, layer, text, x, y):
        label(self.cell, layer, text, snap(x), snap(self.sign * y))


def band(sheet, layer, x0, x1, half, top, bottom):
    """A 45 degree band from (x0, top) down to (x1, bottom), half wide on each side in x."""
    sheet.polygon(layer, [(x0 - half, top), (x0 + half, top), (x1 + half, bottom), (x1 - half, bottom)])


def ls_stage3(kit):
    # device sizes, one line each; the two ties in parallel make the schematic's 20 um one,
    # and the bleed's segments are its l, with b one fewer
    sizes = {
        "plates_per_side": 6,
        "plate": ("13u", "13u"),
        "damping": ("10u", "3.1u"),
        "tie": ("10u", "1u"),
        "cb_feed": ("2u", "4u"),
        "ce_feed": ("0.5u", "2.84u"),
        "ref_base": ("0.5u", "27.94u"),
        "ref_emitter": ("4u", "16.71u"),
        "bleed": ("0.5u", "33.965u", 42),
        "compensation": ("26u", "26u"),
    }

    cell = gdstk.Cell("ls_stage3")
    top = Sheet(cell)
    bottom = top.flipped()

    ce = kit.device("npn13G2", Nx=7)
    cb = kit.device("npn13G2", Nx=8)
    tie = kit.device("rsil", w=sizes["tie"][0], l=sizes["tie"][1])

    # quad geometry: columns either side of a 14 um channel, CB rows at the axis
    channel = 14.0
    column = channel / 2 + 9.825
    y_cb = 4.83
    y_ce = y_cb + 3.78 + 1.5 + 3.78
    north = y_ce + 5.71
    east = column + 9.825

    # cross-coupled quad: the west column holds p above the axis, the east column n
    for xc, sheet in ((-column, top), (column, top), (-column, bottom), (column, bottom)):
        cascode(sheet, xc, ce, cb, y_ce, y_cb)

    # ties, one at each facing pair of CB base strips
    for xc in (-column, column):
        top.place(tie, xc - 5.0, -0.5)

    cross_channel(top, bottom, column, y_cb, y_ce)

    # emitters: TopMetal1 along both CE rows, joined west of the quad
    for sheet in (top, bottom):
        sheet.rect("TopMetal1", -33.3, y_ce - 1.3, east - 2.0, y_ce + 2.2)
    top.rect("TopMetal1", -33.3, -(y_ce + 2.2), -27.0, north)
    top.label("TopMetal1", "em", -30.15, north - 0.6)

    # RF ports: inputs on the north and south edges, outputs on the east edge
    for sheet, name in ((top, "bp"), (bottom, "bn")):
        sheet.rect("Metal2", -18.0, y_ce + 1.25, -16.0, north)
        sheet.stack("Metal2", "TopMetal1", -18.0, north - 1.7, -16.0, north)
        sheet.label("TopMetal1", name, -17.0, north - 0.5)
    for sheet, name in ((bottom, "cp"), (top, "cn")):
        sheet.rect("TopMetal1", column, y_cb + 0.62, east, y_cb + 2.62)
        sheet.label("TopMetal1", name, east - 0.6, y_cb + 1.42)

    west_region(kit, top, bottom, sizes, y_cb, y_ce, north)
    bank_west = bank(kit, top, bottom, sizes, north)
    mirror(kit, top, bottom, sizes, north, bank_west)
    return cell


def cascode(sheet, xc, ce, cb, y_ce, y_cb):
    """One CB at the axis with its CE outside it, drawn for the half above the axis and mirrored below."""
    x8 = xc - 6.475
    x7 = xc - 5.55
    sheet.place(cb, x8, y_cb)
    sheet.place(ce, x7, y_ce, reflected=True)

    # CB collector: narrow posts up to a TopMetal1 run over the strap
    for post in (0.0, 3.7, 7.4, 11.1, 13.35):
        x = x8 + post
        sheet.vias("Via1", x - 0.1, y_cb + 1.145, x + 0.1, y_cb + 1.335)
        sheet.stack("Metal2", "Metal5", x - 0.35, y_cb + 1.14, x + 0.35, y_cb + 1.94)
        sheet.vias("TopVia1", x - 0.21, y_cb + 1.33, x + 0.21, y_cb + 1.75)
    sheet.rect("TopMetal1", x8 - 0.925, y_cb + 0.62, x8 + 14.2, y_cb + 2.62)

    # CE collector to CB emitter around both ends of the device, so nothing runs beside the CB collector
    for x0, x1 in ((x8 - 3.3, x8 - 1.3), (x8 + 14.2, x8 + 16.2)):
        sheet.rect("Metal2", x0, y_cb - 0.785, x1, y_ce - 1.02)
        sheet.rect("Metal3", x0, y_cb - 0.785, x1, y_ce - 1.02)
        sheet.vias("Via2", x0 + 0.06, y_cb - 0.7, x1 - 0.06, y_ce - 1.1)
        sheet.rect("Metal1", min(x0, x8), y_ce - 1.46, max(x1, x8 + 12.95), y_ce - 1.02)
        sheet.vias("Via1", x0 + 0.06, y_ce - 1.335, x1 - 0.06, y_ce - 1.145)
    sheet.rect("Metal2", x8 - 3.3, y_cb - 0.785, x8 + 16.2, y_cb + 0.77)

    # CE emitter: stacked to the TopMetal1 run along the row
    sheet.stack("Metal2", "Metal5", x7 - 0.925, y_ce - 0.77, x7 + 12.025, y_ce + 0.785)
    sheet.vias("TopVia1", x7 - 0.825, y_ce - 0.67, x7 + 11.925, y_ce + 0.685)

    # CE base: Metal1 widened off the strap, Metal2 run along it
    sheet.rect("Metal1", x7 - 0.975, y_ce + 1.02, x7 + 12.075, y_ce + 1.8)
    sheet.rect("Metal2", x7 - 0.975, y_ce + 1.25, x7 + 12.075, y_ce + 1.8)
    sheet.vias("Via1", x7 - 0.9, y_ce + 1.31, x7 + 12.0, y_ce + 1.74)

    # CB base down to the tie head
    sheet.rect("Metal1", xc - 7.45, 1.0, xc + 7.45, y_cb - 1.02)
    sheet.rect("Metal1", xc - 5.0, 0.57, xc + 5.0, 1.0)


def cross_channel(top, bottom, column, y_cb, y_ce):
    """The p nets join the north-west and south-east units, the n nets the other diagonal."""
    run_low, run_high = y_cb + 0.62, y_cb + 2.62

    # CB collectors: cp crosses on TopMetal1, cn on TopMetal2
    top.rect("TopMetal1", -column + 7.0, run_low, -3.0, run_high)
    bottom.rect("TopMetal1", 3.0, run_low, column - 7.0, run_high)
    band(top, "TopMetal1", -5.5, 5.5, 2.5, 5.5, -5.5)
    bottom.rect("TopMetal1", -column + 7.0, run_low, -3.0, run_high)
    top.rect("TopMetal1", 3.0, run_low, column - 7.0, run_high)
    band(bottom, "TopMetal2", -5.5, 5.5, 2.5, 5.5, -5.5)
    for sheet, x0, x1 in ((bottom, -9.1, -3.0), (top, 3.0, 9.1)):
        sheet.rect("TopMetal2", x0, run_low, x1, run_high)
        sheet.vias("TopVia2", x0 + 0.5, run_low + 0.5, x1 - 0.5, run_high - 0.5)

    # CB bases: cbbp on Metal2, cbbn on Metal1, both turning at the channel's west edge
    top.rect("Metal2", -12.0, 1.2, -5.5, 3.2)
    top.rect("Metal2", -6.5, -3.2, -5.5, 3.2)
    bottom.rect("Metal2", -6.5, 1.2, 12.0, 3.2)
    bottom.vias("Via1", 9.7, 1.3, 11.9, 3.1)
    bottom.rect("Metal1", -column + 7.45, 1.2, -5.5, 3.2)
    top.rect("Metal1", -6.5, -3.2, -5.5, 3.2)
    top.rect("Metal1", -6.5, 1.2, column - 7.45, 3.2)

    # CE collectors: midp by Metal2 then Metal3 at x = 6, midn by Metal2 then Metal3 at x = -6
    top.rect("Metal2", -column + 7.4, 8.8, 6.25, 9.3)
    top.rect("Metal3", 5.75, -9.25, 6.25, 9.3)
    top.vias("Via2", 5.8, 8.85, 6.2, 9.25)
    top.rect("Metal3", 5.75, -9.25, 8.0, -8.75)
    top.rect("Metal2", -column + 7.4, -9.3, -5.75, -8.8)
    top.rect("Metal3", -6.25, -9.3, -5.75, 10.25)
    top.vias("Via2", -6.2, -9.25, -5.8, -8.85)
    top.rect("Metal3", -6.25, 9.75, 8.0, 10.25)

    # CE bases: bp down Metal3 at x = -3.5, bn up Metal3 at x = 3.5, both hopping over midn on Metal4
    base_low, base_high = y_ce + 1.25, y_ce + 1.8
    top.rect("Metal2", -column + 6.5, base_low, -3.25, base_high)
    top.rect("Metal2", 3.25, base_low, column - 6.5, base_high)
    bottom.rect("Metal2", -column + 6.5, base_low, 3.75, base_high)
    for x in (-3.5, 3.5):
        top.vias("Via2", x - 0.2, base_low + 0.06, x + 0.2, base_high - 0.06)
        top.rect("Metal3", x - 0.25, 10.5, x + 0.25, base_high)
        top.rect("Metal3", x - 0.25, -base_high, x + 0.25, 9.5)
        top.rect("Metal4", x - 0.25, 8.9, x + 0.25, 11.1)
        top.vias("Via3", x - 0.2, 8.95, x + 0.2, 9.45)
        top.vias("Via3", x - 0.2, 10.55, x + 0.2, 11.05)
    bottom.vias("Via2", 3.3, base_low + 0.06, 3.7, base_high - 0.06)
    bottom.rect("Metal4", -3.75, base_low, 12.5, base_high)
    bottom.vias("Via3", -3.7, base_low + 0.06, -3.3, base_high - 0.06)
    bottom.stack("Metal2", "Metal4", 10.5, base_low, 12.5, base_high)


# DC lines along the north and south edges, Metal2, as (low, high) in y
LINES = {"bias": (17.45, 17.75), "refe": (18.0, 18.3), "ibias": (18.55, 18.85), "refb": (19.1, 19.4)}
# Metal3 spines under the bank's east column join the north and south lines
SPINES = {"bias": -50.0, "refe": -52.0, "refb": -54.0, "ibias": -56.0}


def microns(text):
    return float(text.rstrip("u"))


def rsil(kit, size, segments=1):
    if segments == 1:
        return kit.device("rsil", w=size[0], l=size[1])
    return kit.device("rsil", w=size[0], l=size[1], NumberOfSegments=segments,
                      SegmentConnection="Serial", SegmentSpacing="1.6u")


def west_region(kit, top, bottom, sizes, y_cb, y_ce, north):
    """CB-base feed and damping, the mirror references, the CE feed resistors and the mirror spines."""
    damping = rsil(kit, sizes["damping"])
    cb_feed = rsil(kit, sizes["cb_feed"])
    ce_feed = rsil(kit, sizes["ce_feed"])
    single = kit.device("npn13G2", Nx=1)
    xr = -30.2

    width, length = (microns(v) for v in sizes["damping"])
    x0 = -30.0 - width
    feed = x0 - 4.0
    head = 0.93 + length + 0.07
    for sheet in (top, bottom):
        # CB base bus to the damping and feed resistors
        sheet.rect("Metal2", -30.0, 0.6, -9.6, 3.2)
        sheet.vias("Via1", -24.1, 1.1, -9.7, 3.1)
        sheet.place(damping, x0, 0.93)
        sheet.place(cb_feed, feed, 0.93)
        sheet.rect("Metal1", feed + 0.02, 0.6, x0 + 0.02, 0.86)
        sheet.vias("Via1", x0 + 0.1, 0.6, -30.1, 0.86)
        sheet.rect("Metal2", x0 + 0.02, 0.6, -30.0, 0.93 + length / 2)

        # damped side of the bypass: Metal5 under the gndb riser to the plate sheet
        sheet.stack("Metal1", "Metal5", x0 + 0.02, head, -30.02, head + 1.53)
        sheet.rect("Metal5", -47.76, 3.3, x0 + 0.02, max(8.0, head + 1.53))
        sheet.rect("TopMetal1", -48.8, 3.2, -45.95, 8.0)
        sheet.vias("TopVia1", -47.66, 3.62, -46.37, 7.58)

        # CB base feed from vcb
        sheet.vias("Via1", feed + 0.55, 5.0, feed + 1.45, 5.26)
        sheet.rect("Metal2", feed + 0.5, -0.25, feed + 1.5, 5.26)

        # mirror reference beside its CE row, same orientation
        sheet.place(single, xr, y_ce, reflected=True)
        low, high = LINES["refe"]
        sheet.vias("Via2", xr - 0.3, y_ce - 0.6, xr + 0.3, y_ce + 0.6)
        sheet.rect("Metal3", xr - 0.3, y_ce - 0.7, xr + 0.3, high)
        sheet.vias("Via2", xr - 0.25, low + 0.05, xr + 0.25, high - 0.05)
        sheet.rect("Metal1", xr - 3.2, y_ce - 1.46, xr - 0.9, y_ce - 1.02)
        sheet.stack("Metal1", "Metal3", xr - 3.2, y_ce - 2.05, xr - 2.4, y_ce - 1.25)
        riser(sheet, "ibias", xr - 2.8, y_ce - 2.05)
        sheet.rect("Metal1", xr + 0.9, y_ce + 1.02, xr + 2.8, y_ce + 1.26)
        sheet.stack("Metal1", "Metal3", xr + 2.0, y_ce + 0.75, xr + 2.8, y_ce + 1.55)
        riser(sheet, "refb", xr + 2.4, y_ce + 0.75)

        # CE base feed, lying along the north edge
        sheet.place(ce_feed, -20.2, 17.9, rotation=90)
        sheet.rect("Metal1", -20.13, 17.92, -17.25, 18.38)
        sheet.vias("Via1", -17.9, 17.97, -17.3, 18.33)
        sheet.rect("Metal1", -24.0, 17.4, -23.11, 18.38)
        sheet.vias("Via1", -23.95, 17.5, -23.2, 17.7)

        # north and south lines, and the spines that join them
        for name, (low, high) in LINES.items():
            ends = {"bias": -23.15, "refe": xr + 0.3, "ibias": xr - 2.4, "refb": xr + 2.8}
            sheet.rect("Metal2", SPINES[name] - 0.4, low, ends[name], high)
            sheet.vias("Via2", SPINES[name] - 0.35, low + 0.05, SPINES[name] + 0.35, high - 0.05)
    for name, x in SPINES.items():
        top.rect("Metal3", x - 0.4, -LINES[name][1], x + 0.4, LINES[name][1])


def riser(sheet, name, x, start):
    """A Metal3 riser from start to its Metal2 line, with the cut at the line."""
    low, high = LINES[name]
    sheet.rect("Metal3", x - 0.4, start, x + 0.4, high)
    sheet.vias("Via2", x - 0.35, low + 0.05, x + 0.35, high - 0.05)


def bank(kit, top, bottom, sizes, north):
    """Bypass plates in one row a side, bottom plates on one Metal5 sheet with the gndb field on the axis."""
    plate = kit.device("cmim", w=sizes["plate"][0], l=sizes["plate"][1])
    size = microns(sizes["plate"][0])
    count = sizes["plates_per_side"]
    pitch = size + 1.2
    east_edge = -48.0
    origins = [east_edge - 0.6 - size - pitch * k for k in range(count)]
    west_edge = origins[-1] - 0.6
    for sheet in (top, bottom):
        for x in origins:
            sheet.place(plate, x, 3.0)
        sheet.rect("TopMetal1", origins[-1] + 0.2, 3.2, origins[0] + size - 0.2, 3.0 + size - 0.2)
    top.rect("Metal5", west_edge, -2.4, east_edge, 2.4)

    # gndb: a TopMetal1 strip over the axis, cut down to the Metal5 sheet, and a riser to the north edge
    top.rect("TopMetal1", west_edge, -1.5, -39.3, 1.5)
    top.vias("TopVia1", west_edge + 0.5, -1.08, east_edge - 0.5, 1.08)
    top.rect("TopMetal1", -44.3, -1.5, -39.3, north)
    top.label("TopMetal1", "gndb", -41.8, north - 0.6)
    return west_edge


def mirror(kit, top, bottom, sizes, north, bank_west):
    """Reference resistors and bleed under the bank, the buffer beside the references, the compensation plate at the west edge."""
    ref_emitter = rsil(kit, sizes["ref_emitter"])
    ref_base = rsil(kit, sizes["ref_base"])
    bleed = rsil(kit, sizes["bleed"][:2], segments=sizes["bleed"][2])
    compensation = kit.device("cmim", w=sizes["compensation"][0], l=sizes["compensation"][1])
    single = kit.device("npn13G2", Nx=1)
    tap = kit.device("ptap1", w="3.5u", l="1.5u")
    bleed_west = -131.18
    west = min(bank_west, bleed_west) - 32.8

    def to_spine(sheet, name, y0, y1):
        x = SPINES[name]
        sheet.stack("Metal1", "Metal3", x - 0.4, y0, x + 0.4, y1)

    # emitter resistor: refe at the top head, vss through a tap at the bottom
    top.place(ref_emitter, -62.0, -8.355)
    top.rect("Metal1", -61.98, 8.425, -51.6, 9.225)
    to_spine(top, "refe", 8.425, 9.225)
    top.place(tap, -61.75, -11.5)
    top.rect("Metal1", -61.5, -10.2, -58.5, -8.425)
    top.stack("Metal1", "Metal4", -61.5, -10.2, -58.5, -8.425)
    top.rect("Metal4", -60.5, -19.4, -59.5, -8.425)

    # base resistor between bias and refb
    top.place(ref_base, -64.0, -13.97)
    top.rect("Metal1", -63.98, 14.04, -53.6, 14.3)
    to_spine(top, "refb", 13.77, 14.57)
    top.rect("Metal1", -63.98, -14.3, -49.6, -14.04)
    to_spine(top, "bias", -14.57, -13.77)

    # bleed under the plates: bias at the east end, vss at the west end
    top.place(bleed, bleed_west + 0.18, -16.98)
    top.rect("Metal1", -65.38, -17.31, -49.6, -17.05)
    to_spine(top, "bias", -17.31, -16.51)
    top.rect("Metal2", -50.4, -17.75, -49.6, -16.51)

    # buffer: vcc to the north edge, ibias and bias to the spines
    top.place(single, -41.0, 11.5)
    top.rect("Metal2", -50.4, 10.8, -40.075, 12.2)
    top.vias("Via2", -50.35, 10.85, -49.65, 12.15)
    top.rect("Metal1", -56.4, 10.24, -40.025, 10.48)
    to_spine(top, "ibias", 9.96, 10.76)
    top.rect("Metal1", -40.1, 12.52, -35.9, 12.96)
    top.stack("Metal1", "Metal3", -36.7, 12.34, -35.9, 13.14)
    top.rect("Metal3", -36.7, 12.34, -35.9, north)
    top.stack("Metal3", "TopMetal1", -37.3, north - 1.7, -35.3, north)
    top.label("TopMetal1", "vcc", -36.3, north - 0.6)

    # compensation plate: ibias on top, vss below
    top.place(compensation, west + 5.0, -13.0)
    top.rect("TopMetal1", west, 2.8, west + 5.4, 12.6)
    top.label("TopMetal1", "ibias", west + 0.6, 7.7)
    top.rect("TopMetal1", west + 14.0, 12.6, west + 18.0, 16.6)
    top.rect("Metal5", west + 14.0, 13.84, west + 18.0, 16.6)
    top.vias("TopVia1", west + 14.42, 14.26, west + 17.58, 16.18)
    top.stack("Metal3", "Metal5", west + 14.0, 13.84, west + 18.0, 16.6)
    top.rect("Metal3", west + 15.6, 13.84, west + 16.4, LINES["ibias"][1])
    top.vias("Via2", west + 15.65, LINES["ibias"][0] + 0.05, west + 16.35, LINES["ibias"][1] - 0.05)
    top.rect("Metal2", west + 15.6, LINES["ibias"][0], SPINES["ibias"], LINES["ibias"][1])

    # vss: the plate's bottom, the bleed's west end and a tap, out on the west edge
    top.rect("Metal5", west, -17.31, west + 4.4, -2.8)
    top.rect("TopMetal1", west, -12.6, west + 3.7, -2.8)
    top.vias("TopVia1", west + 0.42, -12.18, west + 3.28, -3.22)
    top.rect("Metal1", west, -17.31, bleed_west + 0.66, -17.05)
    top.stack("Metal1", "Metal5", west, -17.31, west + 3.0, -15.0)
    top.rect("Metal4", west, -19.4, west + 3.0, -15.0)
    top.rect("Metal4", west, -19.4, -59.5, -18.6)
    top.place(tap, west + 0.25, -19.4)
    top.rect("Metal1", west + 0.5, -18.2, west + 3.5, -17.05)
    top.label("TopMetal1", "vss", west + 0.6, -7.7)

    # vcb along the axis to the west edge
    top.rect("Metal2", west, -0.25, -42.5, 0.25)
    top.stack("Metal2", "TopMetal1", west, -1.0, west + 2.1, 1.0)
    top.label("TopMetal1", "vcb", west + 0.6, 0.0)
