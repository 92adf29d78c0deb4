"""ls_stage3: the output cascode, its CB-base bypass bank and the 1:7 base-bias mirror."""

import math

import gdstk

from ls_core import LAYERS, TEXT, label

GRID = 0.005
# TopMetal2 and its cut, which the shared layer table leaves out
LAYERS = dict(LAYERS, TopVia2=133, TopMetal2=134)
VIAS = {
    ("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2",
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def snap(value):
    return round(value / GRID) * GRID


class Sheet:
    """Rectangles, via arrays and stacks on one cell, seen through a mirror in x and/or y and a shift in x."""

    def __init__(self, cell, sign=1, xsign=1, dx=0.0):
        self.cell = cell
        self.sign = sign
        self.xsign = xsign
        self.dx = dx

    def flipped(self):
        return Sheet(self.cell, -self.sign, self.xsign, self.dx)

    def turned(self):
        return Sheet(self.cell, -self.sign, -self.xsign, self.dx)

    def shifted(self, dx):
        return Sheet(self.cell, self.sign, self.xsign, self.dx + dx)

    def point(self, x, y):
        return snap(self.xsign * x + self.dx), snap(self.sign * y)

    def rect(self, layer, x0, y0, x1, y1):
        (x0, y0), (x1, y1) = self.point(x0, y0), self.point(x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer], datatype=0))

    def polygon(self, layer, points):
        self.cell.add(gdstk.Polygon([self.point(x, y) for x, y in points], layer=LAYERS[layer], datatype=0))

    def vias(self, via, x0, y0, x1, y1):
        """A centred array of cuts inside the box, which already holds both enclosures."""
        size, space = {"TopVia1": (0.42, 0.42), "TopVia2": (0.9, 1.06)}.get(via, (0.19, 0.29))
        (x0, y0), (x1, y1) = self.point(x0, y0), self.point(x1, y1)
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
                x = snap(left + i * (size + space))
                y = snap(bottom + j * (size + space))
                self.cell.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)),
                                              layer=LAYERS[via], datatype=0))

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every layer from low to high over the box, with cuts between them."""
        layers = STACK[STACK.index(low):STACK.index(high) + 1]
        for name in layers:
            self.rect(name, x0, y0, x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for lower, upper in zip(layers, layers[1:]):
            inset = {"TopMetal1": 0.42, "TopMetal2": 0.5}.get(upper, 0.06)
            self.vias(VIAS[lower, upper], x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def place(self, device, x, y, reflected=False, rotation=0):
        if self.sign < 0:
            reflected = not reflected
            rotation = -rotation
        if self.xsign < 0:
            reflected = not reflected
            rotation = 180 - rotation
        self.cell.add(gdstk.Reference(device, self.point(x, y), rotation=math.radians(rotation),
                                      x_reflection=reflected))

    def label(self, layer, text, x, y):
        label(self.cell, layer, text, *self.point(x, y))

    def route(self, layer, points, half, diagonal_half):
        """A wire along a centreline of straight and 45 degree legs, mitred at every turn.

        Every offset edge is a line x, y, x - y or x + y equal to a constant on the grid, so the
        corners land on the grid and the 45 degree edges stay exact."""
        points = [self.point(x, y) for x, y in points]
        nm = [(round(x * 1000), round(y * 1000)) for x, y in points]
        h, d = round(half * 1000), round(diagonal_half * 1000)

        def edges(p, q):
            dx, dy = q[0] - p[0], q[1] - p[1]
            sx, sy = (dx > 0) - (dx < 0), (dy > 0) - (dy < 0)
            if sx == 0:            # x = c, left of travel is -sy
                return (1, 0, p[0] - sy * h), (1, 0, p[0] + sy * h)
            if sy == 0:            # y = c, left of travel is +sx
                return (0, 1, p[1] + sx * h), (0, 1, p[1] - sx * h)
            if sx == sy:           # x - y = c, left of travel lowers it
                c = p[0] - p[1]
                return (1, -1, c - sx * d), (1, -1, c + sx * d)
            c = p[0] + p[1]        # x + y = c, left of travel raises it
            return (1, 1, c + sx * d), (1, 1, c - sx * d)

        def cap(p, q):
            return (0, 1, p[1]) if p[0] == q[0] else (1, 0, p[0])

        def meet(a, b):
            det = a[0] * b[1] - a[1] * b[0]
            x = (a[2] * b[1] - a[1] * b[2]) / det
            y = (a[0] * b[2] - a[2] * b[0]) / det
            return x / 1000, y / 1000

        legs = [edges(p, q) for p, q in zip(nm, nm[1:])]
        left = [meet(cap(nm[0], nm[1]), legs[0][0])]
        right = [meet(cap(nm[0], nm[1]), legs[0][1])]
        for one, two in zip(legs, legs[1:]):
            left.append(meet(one[0], two[0]))
            right.append(meet(one[1], two[1]))
        left.append(meet(cap(nm[-1], nm[-2]), legs[-1][0]))
        right.append(meet(cap(nm[-1], nm[-2]), legs[-1][1]))
        outline = [(snap(x), snap(y)) for x, y in left + right[::-1]]
        self.cell.add(gdstk.Polygon(outline, layer=LAYERS[layer], datatype=0))


# quad geometry: two rows at the axis, each CB | CE | CE | CB, both CE pairs in the middle
ROW = 4.8
PITCH = 1.85
CE_X = -15.95           # west CE origin, leaving 3 um between the CE boxes
CB_X = -36.1            # west CB origin, 0.5 um from its CE box
PLATE = 13.0
PLATE_GAP = 1.2
FIELD_GAP = 5.6         # between the p and n plate columns, for the gndb field
LANE = 23.2             # TopMetal2 collector lanes, outside the plate area
EDGE = 27.0             # north and south port edges
# Collector risers sit clear of the plates, given as (pad centre, posts) in each unit's own frame.
# The sides alternate between the inner and the outer spot, so the cp and cn lanes never cross.
INNER, OUTER = (-32.8, (-33.3, -32.3)), (-36.8, (-36.65, -35.65))
RISERS = {"p1": OUTER, "n1": INNER, "p2": INNER, "n2": OUTER}


def ls_stage3(kit):
    # Device sizes. The two ties in parallel make the schematic's 20 um one, and the bleed's
    # segments are its l, with b one fewer.
    sizes = {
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

    # cross-coupled quad, the east units drawn as half turns of the west ones
    frames = {"p1": top, "n1": bottom, "p2": top.turned(), "n2": top.turned().flipped()}
    for name, frame in frames.items():
        unit(frame, ce, cb, name)

    emitter_sheet(top)
    middle_cross(top)
    base_cross(top)
    collectors(top)
    ends(kit, top, sizes)
    plates(kit, top, sizes)
    bias_feed(kit, top, bottom, sizes)

    mirror(kit, top.shifted(SHIFT), bottom.shifted(SHIFT), sizes, EDGE)
    return cell


def unit(sheet, ce, cb, name):
    """One CB and the CE beside it, both upright on the north row west of the axis."""
    sheet.place(cb, CB_X, ROW)
    sheet.place(ce, CE_X, ROW)
    ce_span, cb_span = PITCH * 6, PITCH * 7

    # CE collector to CB emitter
    jog = CE_X - 0.925 - 0.275
    sheet.rect("Metal2", jog - 0.5, ROW + 1.05, CE_X + ce_span + 0.925, ROW + 2.1)
    sheet.vias("Via1", CE_X - 0.825, ROW + 1.045, CE_X + ce_span + 0.825, ROW + 1.435)
    sheet.rect("Metal2", CB_X + cb_span + 0.875, ROW - 0.785, jog, ROW + 2.1)

    # CE emitter band to the emitter sheet
    sheet.vias("Via2", CE_X - 0.865, ROW - 0.725, CE_X + ce_span + 0.865, ROW + 0.71)

    # CB collector posts and pads up to TopMetal2
    centre, posts = RISERS[name]
    for x in posts:
        sheet.vias("Via1", x - 0.1, ROW + 1.045, x + 0.1, ROW + 1.435)
        sheet.stack("Metal2", "Metal5", x - 0.35, ROW + 1.02, x + 0.35, ROW + 2.1)
        sheet.vias("TopVia1", x - 0.21, ROW + 1.4, x + 0.21, ROW + 1.82)
    low, high = min(posts) - 0.63, max(posts) + 0.63
    sheet.rect("TopMetal1", min(low, centre - 1.0), ROW + 0.98, max(high, centre + 1.0), ROW + 3.2)
    sheet.rect("TopMetal2", centre - 1.0, ROW + 0.98, centre + 1.0, ROW + 3.2)
    sheet.vias("TopVia2", centre - 0.5, ROW + 1.48, centre + 0.5, ROW + 2.7)


def emitter_sheet(top):
    """All four CE emitters on one Metal3 sheet, led south to the em port."""
    reach = -CE_X + 0.925
    sheet = gdstk.rectangle((-reach, -(ROW + 0.77)), (reach, ROW + 0.77))
    holes = [gdstk.rectangle(HOP[:2], HOP[2:]), gdstk.rectangle((-3.6, -2.6), (3.6, 2.6))]
    for polygon in gdstk.boolean(sheet, holes, "not", layer=LAYERS["Metal3"], datatype=0):
        top.cell.add(polygon)
    top.rect("Metal3", -9.0, -EDGE, -3.0, -(ROW + 0.77))
    top.stack("Metal3", "TopMetal1", -9.0, -EDGE, -3.0, -EDGE + 2.0)
    top.label("TopMetal1", "em", -6.0, -EDGE + 1.0)


# the em sheet opens here for the midn hop under midp
HOP = (0.9, -1.9, 2.3, 3.9)


def middle_cross(top):
    """midp and midn join their two halves on Metal4 across the emitter sheet, midn dipping to Metal3."""
    bar = ROW + 1.575
    half, diagonal = 0.3, 0.425
    for sign in (1, -1):
        top.stack("Metal2", "Metal4", sign * 5.9, bar - 0.525, sign * 4.3, bar + 0.525)
        top.stack("Metal2", "Metal4", -sign * 11.45, -bar - 0.525, -sign * 9.85, -bar + 0.525)
    top.route("Metal4", [(-5.6, bar), (-4.6, bar), (-4.6 + 2 * bar, -bar), (11.15, -bar)], half, diagonal)
    top.route("Metal4", [(5.6, bar), (4.6, bar), (1.6, bar - 3.0), (1.6, 2.9)], half, diagonal)
    top.stack("Metal3", "Metal4", 1.3, 2.9, 1.9, 3.5)
    top.rect("Metal3", 1.3, -1.5, 1.9, 3.5)
    top.stack("Metal3", "Metal4", 1.3, -1.5, 1.9, -0.9)
    top.route("Metal4", [(1.6, -0.9), (1.6, -1.5), (1.6 - (bar - 1.5), -bar), (-11.15, -bar)], half, diagonal)


def base_cross(top):
    """The CE bases of a side cross the axis in an X on Metal1, bp dipping to Metal2 for the crossing."""
    strap = ROW - 1.14
    reach = 14.0
    turn = 2.8
    top.route("Metal2", [(-turn - 1.0, turn), (-turn, turn), (turn, -turn), (turn + 1.0, -turn)], 0.75, 1.065)
    top.route("Metal1", [(reach, turn), (turn, turn), (-turn, -turn), (-reach, -turn)], 0.75, 1.065)
    for sign in (1, -1):
        top.rect("Metal1", -sign * reach, sign * (turn - 0.75), -sign * (turn - 0.6), sign * (turn + 0.75))
        top.vias("Via1", -sign * (turn + 0.9), sign * (turn - 0.65), -sign * (turn - 0.4), sign * (turn + 0.65))
        for side in (1, -1):
            top.rect("Metal1", side * 6.0, sign * 2.6, side * reach, sign * (strap + 0.12))

    # fill the sharp notch where each lead leaves its X
    top.polygon("Metal2", [(-1.0, 2.065), (-1.0, 3.065), (-2.0, 3.065)])
    top.polygon("Metal1", [(-1.0, -2.065), (-1.0, -3.065), (-2.0, -3.065)])

    # bp north and bn south, each from the centre of its X
    top.rect("Metal2", -1.0, -0.75, 1.0, EDGE)
    top.rect("Metal3", -1.0, ROW + 6.5, 1.0, EDGE - 2.0)
    top.vias("Via2", -0.94, ROW + 6.56, 0.94, EDGE - 2.06)
    # The bp pad steps east past the cp port, because the gndb exit takes the edge west of it.
    top.stack("Metal2", "TopMetal1", 4.0, EDGE - 2.0, 6.0, EDGE)
    top.rect("Metal2", -1.0, EDGE - 2.0, 6.0, EDGE)
    top.label("TopMetal1", "bp", 5.0, EDGE - 1.0)
    top.rect("Metal1", -1.0, -(ROW + 5.0), 1.0, 0.75)
    top.vias("Via1", -0.9, -(ROW + 4.9), 0.9, -(ROW + 4.0))
    top.rect("Metal2", -1.0, -EDGE, 1.0, -(ROW + 4.0))
    top.rect("Metal3", -1.0, -EDGE, 1.0, -(ROW + 6.5))
    top.vias("Via2", -0.94, -EDGE + 2.3, 0.94, -(ROW + 6.56))
    top.stack("Metal2", "TopMetal1", -1.0, -EDGE, 1.0, -EDGE + 2.0)
    top.label("TopMetal1", "bn", 0.0, -EDGE + 1.0)


def collectors(top):
    """cp joins the north-west and south-east CBs, cn the other two, at equal lengths.

    Each net passes under one gndb exit on TopMetal1 along the cell edge, away from the plates."""
    pad = ROW + 2.09
    rise = LANE - (pad + 1.0)
    half, diagonal = 1.0, 1.42
    # both branches of a net add the same leg from the lane to the edge track, so the port stays put
    track = EDGE - 1.0

    # cp to the north lane
    west, east = RISERS["p1"][0], -RISERS["p2"][0]
    west = [(west, pad), (west, pad + 1.0), (west + rise, LANE)]
    east = [(east, -pad), (east, -pad + 1.0), (east - (LANE + pad - 1.0), LANE)]
    port = equal_port(west, east)
    drop = GNDB_NORTH[0] - 3.0
    top.route("TopMetal2", west + [(drop, LANE), (drop, EDGE)], half, diagonal)
    top.rect("TopMetal1", drop - 1.0, LANE - 1.0, drop + 1.0, EDGE)
    top.vias("TopVia2", drop - 0.5, LANE - 0.5, drop + 0.5, EDGE - 0.5)
    top.rect("TopMetal1", drop - 1.0, track - 1.0, port + 1.0, EDGE)
    top.route("TopMetal2", east + [(port, LANE), (port, EDGE)], half, diagonal)
    top.rect("TopMetal1", port - 1.0, LANE - 1.0, port + 1.0, EDGE)
    top.vias("TopVia2", port - 0.5, LANE - 0.5, port + 0.5, EDGE - 0.5)
    top.label("TopMetal1", "cp", port, track)

    # cn to the south lane
    # The north-east branch drops along the east end, clear of the plates.
    west, east = RISERS["n1"][0], -RISERS["n2"][0]
    west = [(west, -pad), (west, -pad - 1.0), (west + rise, -LANE)]
    east = [(east, pad), (east, -LANE)]
    port = equal_port(west, east)
    drop = east[0][0]
    top.route("TopMetal2", west + [(port, -LANE), (port, -EDGE)], half, diagonal)
    top.route("TopMetal2", [(drop, pad), (drop, -EDGE)], half, diagonal)
    top.rect("TopMetal1", drop - 1.0, -EDGE, drop + 1.0, -LANE + 1.0)
    top.vias("TopVia2", drop - 0.5, -EDGE + 0.5, drop + 0.5, -LANE + 0.5)
    top.rect("TopMetal1", port - 1.0, -EDGE, drop + 1.0, -track + 1.0)
    top.rect("TopMetal1", port - 1.0, -EDGE, port + 1.0, -LANE + 1.0)
    top.vias("TopVia2", port - 0.5, -EDGE + 0.5, port + 0.5, -LANE + 0.5)
    top.label("TopMetal1", "cn", port, -track)


def run(points):
    return sum(math.hypot(b[0] - a[0], b[1] - a[1]) for a, b in zip(points, points[1:]))


def equal_port(west, east):
    """The lane x where both branches, each finished along the lane, are equally long."""
    # west + (x - west_end) == east + (east_end - x)
    return snap((run(east) + east[-1][0] - run(west) + west[-1][0]) / 2)


def ends(kit, top, sizes):
    """Ties on the axis at both ends, the damping resistors beside them and the vcb feeds at the west end."""
    tie = rsil(kit, sizes["tie"])
    damping = rsil(kit, sizes["damping"])
    cb_feed = rsil(kit, sizes["cb_feed"])
    strap = (CB_X - 0.975, CB_X + PITCH * 7 + 0.975)
    middle = (strap[0] + strap[1]) / 2
    for sheet in (top, top.turned().flipped()):
        sheet.place(tie, middle - 5.0, -0.5)
        sheet.rect("Metal1", strap[0], 0.57, strap[1], ROW - 1.02)
        sheet.rect("Metal1", strap[0], -0.57, strap[1], -(ROW - 1.02))

        # damping resistor north of the axis, its inner head on the base strap's end
        sheet.place(damping, -41.6, 0.8, rotation=90)
        sheet.rect("Metal1", -41.53, 0.82, strap[0], ROW - 1.02)

        # damped side up to TopMetal1 and along the axis to the plates
        sheet.rect("Metal1", -45.03, 0.82, -44.77, 10.78)
        sheet.vias("Via1", -44.995, 1.0, -44.805, 10.6)
        sheet.stack("Metal2", "TopMetal1", -45.1, 0.9, -43.2, 10.7)
        sheet.rect("TopMetal1", -45.1, -4.1, -29.0, 4.1)

    # vcb feeds, both at the west end
    top.place(cb_feed, -41.6, 11.5, rotation=90)
    top.rect("Metal1", -41.53, 10.78, -41.27, 11.52)
    top.place(cb_feed, -41.6, -2.8, rotation=90)
    top.rect("Metal1", -41.53, -3.78, strap[0], -0.82)
    top.rect("Metal2", -46.2, -2.8, -45.4, 13.5)
    for low, high in ((-2.7, -0.9), (11.6, 13.4)):
        top.vias("Via1", -45.895, low, -45.705, high)
    top.rect("Metal2", -55.6, -0.25, -45.4, 0.25)

    # DC joins of the split bases, cbbn on the lower Metal4 lane
    # Each far CB is bypassed through the tie and damping resistor at its own end, so these
    # lanes carry only base current and stay narrow.
    top.stack("Metal1", "Metal4", -40.6, 1.2, -39.9, 3.4)
    top.rect("Metal4", -40.6, 1.2, -39.9, 10.9)
    top.rect("Metal4", -40.6, 10.4, 38.9, 10.9)
    top.stack("Metal1", "Metal4", -38.9, -3.4, -38.2, -1.2)
    top.rect("Metal4", -38.9, -3.4, -38.2, 9.9)
    top.rect("Metal4", -38.9, 9.4, 40.6, 9.9)
    top.stack("Metal1", "Metal4", 39.9, 1.2, 40.6, 3.4)
    top.rect("Metal4", 39.9, 1.2, 40.6, 9.9)
    top.rect("Metal1", -strap[0], -3.78, 39.3, -0.82)
    top.rect("Metal3", 38.2, -3.4, 38.9, 10.9)
    top.vias("Via3", 38.26, 10.46, 38.84, 10.84)
    top.stack("Metal1", "Metal3", 38.2, -3.4, 38.9, -1.2)


def plates(kit, top, sizes):
    """Twelve bypass plates in four columns over the quad, p west and n east of the gndb field."""
    plate = kit.device("cmim", w=sizes["plate"][0], l=sizes["plate"][1])
    step = PLATE + PLATE_GAP
    columns = [-(FIELD_GAP / 2 + PLATE + step), -(FIELD_GAP / 2 + PLATE), FIELD_GAP / 2, FIELD_GAP / 2 + step]
    rows = [-1.5 * PLATE - PLATE_GAP, -PLATE / 2, PLATE / 2 + PLATE_GAP]
    for x in columns:
        for y in rows:
            top.place(plate, x, y)
    west, east = columns[0], columns[-1] + PLATE
    south, north = rows[0], rows[-1] + PLATE
    top.rect("Metal5", west - 0.6, south - 0.6, east + 0.6, north + 0.6)
    for sign in (1, -1):
        top.rect("TopMetal1", sign * (FIELD_GAP / 2 + 0.2), south + 0.2, sign * (-west - 0.2), north - 0.2)

    # gndb: TopMetal1 strip down the field gap, cut to the Metal5 sheet along its length
    reach = FIELD_GAP / 2 + 0.2 - 1.64
    top.rect("TopMetal1", -reach, south + 0.2, reach, north - 0.2)
    top.vias("TopVia1", -reach + 0.42, south + 0.62, reach - 0.42, north - 0.62)
    gndb_field(top, reach)


# gndb exits on TopMetal2 as (west, east) at the north and south edges
GNDB_NORTH = (-12.5, -2.2)
GNDB_SOUTH = (17.4, 29.8)
# The field keeps 6 um from the cp branch that crosses the n plates, on the line x + y = this.
GNDB_DIAGONAL = 17.0
GNDB_SOUTH_LANE = -16.2
GNDB_WAIST = (-6.0, 8.0)


def gndb_field(top, reach):
    """TopMetal2 over the strip, stitched to it along its length, out to one exit on each port edge."""
    west, east = GNDB_NORTH
    low, high = GNDB_SOUTH
    waist, shoulder = GNDB_WAIST
    top.polygon("TopMetal2", [
        (west, EDGE), (east, EDGE), (east, GNDB_DIAGONAL - east), (high, GNDB_DIAGONAL - high),
        (high, -EDGE), (low, -EDGE), (low, GNDB_SOUTH_LANE), (waist, GNDB_SOUTH_LANE),
        (waist, shoulder), (west, shoulder)])
    top.vias("TopVia2", -reach + 0.5, GNDB_SOUTH_LANE + 0.5, reach - 0.5, GNDB_DIAGONAL - reach - 0.5)
    for x, y in (((west + east) / 2, EDGE - 1.0), ((low + high) / 2, -EDGE + 1.0)):
        top.cell.add(gdstk.Label("gndb", top.point(x, y), layer=LAYERS["TopMetal2"], texttype=TEXT))


# DC lines on Metal2 under the plates, as (low, high) in y, mirrored below the axis
LINES = {"bias": (17.45, 17.75), "refe": (18.0, 18.3), "ibias": (18.55, 18.85), "refb": (19.1, 19.4)}
# Metal3 spines west of the quad join the north and south lines
SPINES = {"bias": -50.0, "refe": -52.0, "refb": -54.0, "ibias": -56.0}
# the spines and the mirror block are drawn in their own coordinates, moved west by this
SHIFT = -13.0
REF_X, REF_Y = -13.0, 12.3


def rsil(kit, size, segments=1):
    if segments == 1:
        return kit.device("rsil", w=size[0], l=size[1])
    return kit.device("rsil", w=size[0], l=size[1], NumberOfSegments=segments,
                      SegmentConnection="Serial", SegmentSpacing="1.6u")


def bias_feed(kit, top, bottom, sizes):
    """Mirror references over the CE pairs, the CE base feeds beside the base leads, and the lines west."""
    single = kit.device("npn13G2", Nx=1)
    ce_feed = rsil(kit, sizes["ce_feed"])
    xr, yr = REF_X, REF_Y
    stops = {"bias": -1.7, "refe": xr + 0.3, "ibias": xr - 2.4, "refb": xr + 2.8}
    for sheet in (top, bottom):
        # reference, upright like the CE pair beside it
        sheet.place(single, xr, yr)
        sheet.vias("Via2", xr - 0.3, yr - 0.6, xr + 0.3, yr + 0.6)
        riser(sheet, "refe", xr, yr - 0.7, 0.3)
        sheet.rect("Metal1", xr - 3.2, yr + 1.01, xr - 0.9, yr + 1.25)
        sheet.stack("Metal1", "Metal3", xr - 3.2, yr + 0.73, xr - 2.4, yr + 1.53)
        riser(sheet, "ibias", xr - 2.8, yr + 0.73)
        sheet.rect("Metal1", xr + 0.9, yr - 1.26, xr + 2.8, yr - 1.02)
        sheet.stack("Metal1", "Metal3", xr + 2.0, yr - 1.55, xr + 2.8, yr - 0.75)
        riser(sheet, "refb", xr + 2.4, yr - 1.55)

        # CE base feed beside the base lead
        sheet.place(ce_feed, -2.2, 12.0)
        sheet.rect("Metal1", -2.18, 11.47, 0.7, 11.93)
        sheet.vias("Via1", 0.0, 11.5, 0.6, 11.9)
        sheet.rect("Metal1", -2.18, 14.91, -1.72, LINES["bias"][1])
        sheet.vias("Via1", -2.045, LINES["bias"][0] + 0.05, -1.855, LINES["bias"][1] - 0.05)

        # lines west to the spines
        west = sheet.shifted(SHIFT)
        for name, (low, high) in LINES.items():
            sheet.rect("Metal2", SPINES[name] + SHIFT - 0.4, low, stops[name], high)
            west.vias("Via2", SPINES[name] - 0.35, low + 0.05, SPINES[name] + 0.35, high - 0.05)
    west = top.shifted(SHIFT)
    for name, x in SPINES.items():
        west.rect("Metal3", x - 0.4, -LINES[name][1], x + 0.4, LINES[name][1])


def riser(sheet, name, x, start, half=0.4):
    """A Metal3 riser from start to its Metal2 line, with the cut at the line."""
    low, high = LINES[name]
    sheet.rect("Metal3", x - half, start, x + half, high)
    sheet.vias("Via2", x - half + 0.05, low + 0.05, x + half - 0.05, high - 0.05)


def mirror(kit, top, bottom, sizes, north):
    """Reference resistors, bleed and buffer west of the quad, the compensation plate at the west edge."""
    ref_emitter = rsil(kit, sizes["ref_emitter"])
    ref_base = rsil(kit, sizes["ref_base"])
    bleed = rsil(kit, sizes["bleed"][:2], segments=sizes["bleed"][2])
    compensation = kit.device("cmim", w=sizes["compensation"][0], l=sizes["compensation"][1])
    single = kit.device("npn13G2", Nx=1)
    tap = kit.device("ptap1", w="3.5u", l="1.5u")
    bleed_west = -131.18
    west = bleed_west - 32.8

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

    # bleed, bias at the east end and vss at the west end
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
