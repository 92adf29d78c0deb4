"""ls_cbbias: the CB base followers and their shared bias, placed from the kit's PCells."""

import math
from collections import defaultdict

import gdstk

from ls_core import LAYERS, label, place, rect

# Metal stack, cuts between neighbours: (cut, size, space, margin below, margin above)
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [("Via1", 0.19, 0.22, 0.06, 0.06), ("Via2", 0.19, 0.22, 0.06, 0.06), ("Via3", 0.19, 0.22, 0.06, 0.06),
        ("Via4", 0.19, 0.22, 0.06, 0.06), ("TopVia1", 0.42, 0.42, 0.12, 0.45)]
PAD = {"TopMetal1": 1.64}
OTHER = {"ThickGateOx": 44, "EXTBlock": 111}  # not among the shared layer names

# Rows of HBTs, as the y of their emitters
ROW_F, ROW_K, ROW_P = 15.5, 25.0, 34.5
PITCH = 1.85  # emitter pitch of npn13G2

# Rails and horizontal buses
VCC_Y = (-2.6, -0.4)
GATE_Y = (10.25, 10.51)
DRAIN_Y = (10.9, 11.5)
TAP_Y = 19.9
VSS_Y = 20.4

# Channel tracks on Metal4 between the rows and the resistor block
TRACKS = ["iref", "vss", "nxd", "nein", "nek1", "n1", "nb1", "nek2", "n2", "nb2", "nek3", "n3", "nb3"]
TRACK_Y0, TRACK_PITCH = 39.5, 0.9
TAPS = defaultdict(list)  # x of every lane that lands on a track

# Resistor block: rsil stripes 0.5 um wide on a 1 um pitch
BLOCK_Y, BLOCK_X = 52.5, 46.0
BEND = 2 / 1.85 * 0.51 + 0.18  # the model's extra length a bend, in um


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
    if layer in LAYERS:
        rect(cell, layer, x0, y0, x1, y1)
    else:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=OTHER[layer], datatype=0))


def hbar(cell, layer, x0, x1, y, width):
    box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vbar(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def cuts(count_span, size, space):
    count = max(1, int((count_span + space) / (size + space) + 1e-9))
    pitch = size + space
    return [(k - (count - 1) / 2) * pitch for k in range(count)]


def via(cell, x, y, low, high, width=0.0, height=0.0):
    """Cut arrays from metal low to metal high inside a width x height field, with pads on every metal between."""
    first, last = STACK.index(low), STACK.index(high)
    extent = {}
    for level in range(first, last):
        name, size, space, below, above = CUTS[level]
        margin = max(below, above)
        xs = cuts(width - 2 * margin, size, space)
        ys = cuts(height - 2 * margin, size, space)
        if len(xs) > 3 and len(ys) > 3:
            xs = cuts(width - 2 * margin, size, space + 0.07)
        for dx in xs:
            for dy in ys:
                box(cell, name, x + dx - size / 2, y + dy - size / 2, x + dx + size / 2, y + dy + size / 2)
        span_x = xs[-1] - xs[0] + size
        span_y = ys[-1] - ys[0] + size
        for metal, edge in ((STACK[level], below), (STACK[level + 1], above)):
            old = extent.get(metal, (0, 0))
            extent[metal] = (max(old[0], span_x + 2 * edge), max(old[1], span_y + 2 * edge))
    for metal, (w, h) in extent.items():
        least = PAD.get(metal, 0.42)
        w, h = max(w, width, least), max(h, height, least)
        box(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


class Npn:
    """One npn13G2 and where its terminals are: collector and base straps on Metal1, emitters on Metal2."""

    def __init__(self, cell, kit, nx, x, y):
        place(cell, kit.device("npn13G2", Nx=nx), x, y)
        self.x, self.y, self.nx = x, y, nx
        self.right = x + (nx - 1) * PITCH
        self.middle = (x + self.right) / 2
        top = 1.25 if nx == 1 else 1.46
        bottom = 1.01 if nx == 1 else 1.02
        self.c = (x - 0.925, y + bottom, self.right + 0.925, y + top)
        self.b = (x - 0.975, y - 1.26, self.right + 0.975, y - 1.02)
        self.e = (x - 0.925, y - 0.785, self.right + 0.925, y + 0.77)
        self.c_y = (self.c[1] + self.c[3]) / 2
        self.b_y = (self.b[1] + self.b[3]) / 2

    def strap(self, cell, which, x):
        """Carries the collector or base strap on Metal1 out to x."""
        x0, y0, x1, y1 = self.c if which == "c" else self.b
        box(cell, "Metal1", min(x0, x), y0, max(x1, x), y1)

    def drop(self, cell, which, x, y):
        """Strap out to x, then a Metal1 leg to y (clear of the emitter Metal2)."""
        self.strap(cell, which, x)
        strap_y = self.c_y if which == "c" else self.b_y
        vbar(cell, "Metal1", x, strap_y, y, 0.4)

    def emitter_up(self, cell, x, high, width=0.42):
        """Cuts from the emitter Metal2 up to metal high at x."""
        via(cell, x, self.y, "Metal2", high, width, 1.2)


class Pmos:
    """One sg13_hv_pmos PCell with its gate poly strapped on top, sources down to vcc and drains up on Metal2."""

    def __init__(self, cell, kit, w, ng, x):
        place(cell, kit.device("pmosHV", w=f"{w}u", l="1u", ng=ng), x, 0)
        self.x, self.ng = x, ng
        self.width = ng * 1.38 + 0.3
        self.strips = [x + 0.15 + k * 1.38 for k in range(ng + 1)]
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

        box(cell, "GatPoly", x + 0.34, 10.15, x + 0.34 + (ng - 1) * 1.38 + 1.0, 10.60)
        for k in range(ng):
            middle = x + 0.84 + k * 1.38
            box(cell, "Cont", middle - 0.08, 10.30, middle + 0.08, 10.46)
        for strip in self.sources:
            box(cell, "Metal1", strip - 0.08, VCC_Y[1] - 0.05, strip + 0.08, 0.1)

    def drains_to_gate(self, cell):
        for strip in self.drains:
            box(cell, "Metal1", strip - 0.08, 9.9, strip + 0.08, GATE_Y[0] + 0.05)

    def drains_to_bar(self, cell):
        for strip in self.drains:
            box(cell, "Metal1", strip - 0.145, 0.0, strip + 0.145, 10.0)
            box(cell, "Metal2", strip - 0.145, 0.1, strip + 0.145, DRAIN_Y[1])
            y = 0.3
            while y + 0.19 <= 9.75:
                box(cell, "Via1", strip - 0.095, y, strip + 0.095, y + 0.19)
                y += 0.41
        box(cell, "Metal2", self.drains[0] - 0.145, DRAIN_Y[0], self.drains[-1] + 0.145, DRAIN_Y[1])


def track(name):
    return TRACK_Y0 + TRACKS.index(name) * TRACK_PITCH


def to_track(cell, x, y, name, width=0.5):
    """A Metal3 lane from (x, y) to the net's track, with the cut onto the Metal4 track."""
    TAPS[name].append(x)
    top = track(name)
    vbar(cell, "Metal3", x, min(y, top), max(y, top), width)
    via(cell, x, top, "Metal3", "Metal4")


def stack(cell, kit, x, stage, qf_nx, pull_downs, rpd_l):
    """One shunt-regulated follower stack, its pull-up at x on the pmos row."""
    mpu = Pmos(cell, kit, 350, 35, x)
    mpu.drains_to_bar(cell)
    drain_y = sum(DRAIN_Y) / 2

    # follower row
    qsh = Npn(cell, kit, 1, x + 3.35, ROW_F)
    qfr = Npn(cell, kit, 1, x + 10.65, ROW_F)
    qf = Npn(cell, kit, qf_nx, x + 17.95, ROW_F)

    qsh.drop(cell, "c", x + 1.35, drain_y)
    via(cell, x + 1.35, drain_y, "Metal1", "Metal2")
    qfr.strap(cell, "c", x + 8.65)
    qfr.drop(cell, "b", x + 8.65, qfr.c_y)
    vbar(cell, "Metal1", x + 8.65, drain_y, qfr.c_y, 0.4)
    via(cell, x + 8.65, drain_y, "Metal1", "Metal2")
    qf.drop(cell, "b", x + 15.95, drain_y)
    via(cell, x + 15.95, drain_y, "Metal1", "Metal2")

    # qf collector to vcc
    vcc_x = qf.c[2] + 1.5
    qf.strap(cell, "c", vcc_x + 0.5)
    box(cell, "Metal1", vcc_x - 0.5, qf.c[1], vcc_x + 0.5, qf.c_y + 1.1)
    via(cell, vcc_x, qf.c_y + 0.5, "Metal1", "Metal3", 1.0, 1.2)
    vbar(cell, "Metal3", vcc_x, sum(VCC_Y) / 2, qf.c_y + 1.1, 1.0)

    # pull-down row
    pd = [Npn(cell, kit, 4, x + 17.95 + k * 12.75, ROW_K) for k in range(pull_downs)]
    for left, right in zip(pd, pd[1:]):
        box(cell, "Metal1", left.c[2], left.c[1], right.c[0], left.c[3])
        box(cell, "Metal1", left.b[2], left.b[1], right.b[0], left.b[3])

    # vcb: follower emitter, pull-down collectors, and the port lead on TopMetal1
    vcb_x = x + 20.7
    qf.emitter_up(cell, qf.middle, "Metal3", qf.e[2] - qf.e[0] - 0.8)
    via(cell, vcb_x, ROW_F, "Metal3", "TopMetal1", 2.4, 1.2)
    for q in pd:
        via(cell, q.middle, q.c_y, "Metal1", "Metal3", 3.0)
    hbar(cell, "Metal3", vcb_x - 0.5, pd[-1].middle + 1.5, pd[0].c_y, 0.42)
    vbar(cell, "Metal3", vcb_x, ROW_F, pd[0].c_y, 1.0)
    box(cell, "TopMetal1", vcb_x - 1.5, VCC_Y[0] - 0.8, vcb_x + 1.5, ROW_F + 0.82)
    label(cell, "TopMetal1", f"vcb{stage}", vcb_x, VCC_Y[0] - 0.3)

    # pull-down emitter resistors
    rpd = kit.device("rppd", w="4u", l=f"{rpd_l}u")
    rpd_y = 22.4
    spots = [x + 6.0, x + 40.5]
    for k, (q, rx) in enumerate(zip(pd, spots)):
        place(cell, rpd, rx, rpd_y)
        head_y = rpd_y + rpd_l + 0.28
        box(cell, "Metal1", rx + 0.02, TAP_Y + 0.5, rx + 3.98, rpd_y - 0.13)
        if k == 0:
            lane = x + 14.75
            box(cell, "Metal2", lane - 0.4, q.e[1], q.e[0], q.e[3])
            vbar(cell, "Metal2", lane, q.e[1], head_y + 0.2, 0.8)
            hbar(cell, "Metal2", rx + 0.5, lane + 0.4, head_y, 0.42)
            via(cell, rx + 2.0, head_y, "Metal1", "Metal2", 3.0, 0.0)
        else:
            lane = q.e[2] + 1.5
            box(cell, "Metal2", q.e[2], q.e[1], lane + 0.4, q.e[3])
            vbar(cell, "Metal2", lane, q.e[1], head_y + 0.2, 0.8)
            hbar(cell, "Metal2", lane - 0.4, rx + 3.5, head_y, 0.42)
            via(cell, rx + 2.0, head_y, "Metal1", "Metal2", 3.0, 0.0)

    # feedback plate, its top plate down to the pull-up drains
    plate_x = (x + 46.0) if pull_downs > 1 else (qf.right + 3.35 + 1.65)
    place(cell, kit.device("cmim", w="20u", l="20u"), plate_x, 14.0)
    fb_x = min(plate_x + 10.0, x + 48.1)
    via(cell, fb_x, drain_y, "Metal2", "TopMetal1")
    box(cell, "TopMetal1", fb_x - 1.5, drain_y - 0.82, fb_x + 1.5, 14.0 + 2.0)

    # sink row
    qk = Npn(cell, kit, 1, x + 3.35, ROW_P)
    qx = Npn(cell, kit, 2, x + 10.65, ROW_P)

    # n: replica emitter, pull-down bases, extra sink, offset resistor
    n_x = x + 10.65
    qfr.emitter_up(cell, n_x, "Metal3")
    pd[0].strap(cell, "b", n_x - 0.2)
    via(cell, n_x, pd[0].b_y, "Metal1", "Metal3")
    via(cell, n_x, qx.c_y, "Metal1", "Metal3")
    to_track(cell, n_x, ROW_F, f"n{stage}")

    # nb: shunt base, sink collector, offset resistor
    nb_x = x + 5.0
    qsh.drop(cell, "b", nb_x, ROW_F - 1.9)
    via(cell, nb_x, ROW_F - 1.9, "Metal1", "Metal3")
    qk.drop(cell, "c", nb_x, ROW_P + 1.75)
    via(cell, nb_x, ROW_P + 1.75, "Metal1", "Metal3")
    to_track(cell, nb_x, ROW_F - 1.9, f"nb{stage}")

    # nek: sink emitter to rk
    qk.emitter_up(cell, x + 3.35, "Metal3")
    to_track(cell, x + 3.35, ROW_P, f"nek{stage}")

    # sink and extra sink bases
    qk.drop(cell, "b", x + 1.2, ROW_P - 1.9)
    via(cell, x + 1.2, ROW_P - 1.9, "Metal1", "Metal3")
    to_track(cell, x + 1.2, ROW_P - 1.9, "iref")
    qx.drop(cell, "b", x + 14.0, ROW_P - 1.9)
    via(cell, x + 14.0, ROW_P - 1.9, "Metal1", "Metal3")
    to_track(cell, x + 14.0, ROW_P - 1.9, "nxd")

    # grounded emitters down to the vss bus
    qsh.emitter_up(cell, x + 3.35, "Metal3")
    vbar(cell, "Metal3", x + 3.35, ROW_F, VSS_Y, 0.5)
    via(cell, x + 3.35, VSS_Y, "Metal3", "Metal4")
    qx.emitter_up(cell, x + 12.5, "Metal3")
    vbar(cell, "Metal3", x + 12.5, VSS_Y, ROW_P, 0.5)
    via(cell, x + 12.5, VSS_Y, "Metal3", "Metal4")

    # substrate ties under the vss bus
    width = 64.0 if pull_downs > 1 else 48.0
    place(cell, kit.device("ptap1", w=f"{width}u", l="1u"), x, TAP_Y)
    for dx in (7.5, 17.0, 24.0, 30.0, 40.0) + ((52.0, 60.0) if pull_downs > 1 else ()):
        via(cell, x + dx, VSS_Y, "Metal1", "Metal4", 1.6, 0.8)
    return mpu


def bias(cell, kit):
    """Input mirror, pull-up bias and the extra-sink driver, on the left of the stacks."""
    mpb = Pmos(cell, kit, 50, 5, 0.0)
    mpb.drains_to_gate(cell)
    mpx = Pmos(cell, kit, 100, 10, 9.2)
    mpx.drains_to_bar(cell)
    drain_y = sum(DRAIN_Y) / 2

    # qpb: collector onto the gate strap, base to iref, emitter to rhigh
    qpb = Npn(cell, kit, 1, 3.35, ROW_F)
    qpb.drop(cell, "c", 1.35, sum(GATE_Y) / 2)
    qpb.drop(cell, "b", 5.0, ROW_F - 1.9)
    via(cell, 5.0, ROW_F - 1.9, "Metal1", "Metal3")
    to_track(cell, 5.0, ROW_F - 1.9, "iref")

    rpb_y = 22.6
    place(cell, kit.device("rhigh", w="2u", l="4.4u"), 2.35, rpb_y)
    box(cell, "Metal1", 2.37, TAP_Y + 0.5, 4.33, rpb_y - 0.15)
    qpb.emitter_up(cell, 3.35, "Metal3")
    head_y = rpb_y + 4.4 + 0.28
    vbar(cell, "Metal3", 3.35, ROW_F, head_y, 0.5)
    via(cell, 3.35, head_y, "Metal1", "Metal3", 1.2, 0.0)

    # qxd: diode on the mpx drains, emitter to vss
    qxd = Npn(cell, kit, 2, 14.0, ROW_F)
    qxd.strap(cell, "c", 12.0)
    qxd.drop(cell, "b", 12.0, qxd.c_y)
    vbar(cell, "Metal1", 12.0, drain_y, qxd.c_y, 0.4)
    via(cell, 12.0, drain_y, "Metal1", "Metal2")
    qxd.emitter_up(cell, qxd.middle, "Metal3")
    vbar(cell, "Metal3", qxd.middle, ROW_F, VSS_Y, 0.5)
    via(cell, qxd.middle, VSS_Y, "Metal3", "Metal4")
    via(cell, 21.0, drain_y, "Metal2", "Metal3")
    to_track(cell, 21.0, drain_y, "nxd")

    # qin: diode on iref, emitter to rin
    qin = Npn(cell, kit, 2, 8.0, ROW_P)
    qin.strap(cell, "c", 5.0)
    qin.drop(cell, "b", 5.0, qin.c_y)
    via(cell, 5.0, qin.b_y, "Metal1", "Metal3")
    qin.emitter_up(cell, qin.middle, "Metal3")
    to_track(cell, qin.middle, ROW_P, "nein")

    # ties and the vss bus down to the channel's vss track
    place(cell, kit.device("ptap1", w="23u", l="1u"), 0.0, TAP_Y)
    for x in (8.0, 17.5):
        via(cell, x, VSS_Y, "Metal1", "Metal4", 1.6, 0.8)
    vbar(cell, "Metal3", 23.5, VSS_Y, track("vss"), 0.8)
    via(cell, 23.5, VSS_Y, "Metal3", "Metal4", 0.8, 0.6)
    via(cell, 23.5, track("vss"), "Metal3", "Metal4", 0.8, 0.4)
    return [mpb, mpx]


def stripe_length(total, count):
    """The l of each of count stripes that the schematic's l and b give, for an effective length total."""
    return round(round((total - (count - 1) * BEND) / count / 0.005) * 0.005, 3)


def resistors(cell, kit, lengths):
    """The ratioed rsil resistors in one block of equal stripes, terminals fanned out at both ends."""
    left_x = BLOCK_X
    right_x = BLOCK_X + 107.0
    # The PCell joins its stripes through contact heads, and each joint reads about 0.6 um longer
    # in extraction than the model's bend. Stripes near 107 um keep that under 0.5 % of every resistor.
    order = [  # name, stripes, side, terminal nets from the first to the last stripe
        ("rk1", 2, "left", ("vss", "nek1")),
        ("roff1", 4, "left", ("n1", "nb1")),
        ("rin", 1, "left", ("nein", "vss")),
        ("rk2", 2, "left", ("vss", "nek2")),
        ("roff2", 4, "right", ("n2", "nb2")),
        ("rk3", 2, "right", ("nek3", "vss")),
        ("roff3", 4, "right", ("n3", "nb3")),
    ]
    ends = {"left": [], "right": []}
    stripe = 0
    for name, count, side, nets in order:
        length = stripe_length(lengths[name], count)
        device = kit.device("rsil", w="0.5u", l=f"{length}u", NumberOfSegments=count,
                            SegmentConnection="Serial", SegmentSpacing="1u")
        low = BLOCK_Y + stripe + 0.25
        high = low + count - 1
        if side == "left":
            place(cell, device, left_x, BLOCK_Y + stripe + count - 0.5, rotation=-math.pi / 2)
            ends["left"].append((high, nets[0]))
            if count > 1:
                ends["left"].append((low, nets[1]))
            else:
                ends["right"].append((low, nets[1]))
        else:
            place(cell, device, right_x, BLOCK_Y + stripe, rotation=math.pi / 2)
            ends["right"].append((low, nets[0]))
            ends["right"].append((high, nets[1]))
        stripe += count

    # One EXTBlock over the stripes: the PCells' own, 0.14 um apart on this pitch, would break EXTB.b.
    longest = max(stripe_length(lengths[name], count) for name, count, _, _ in order)
    box(cell, "EXTBlock", left_x - 0.53, BLOCK_Y - 0.18, right_x + 0.53, BLOCK_Y + stripe - 0.5 + 0.18)
    box(cell, "EXTBlock", right_x - longest - 0.53, BLOCK_Y - 0.18, left_x + longest + 0.53, BLOCK_Y + stripe - 0.5 + 0.18)

    for side, terminals in ends.items():
        for k, (y, net) in enumerate(sorted(terminals)):
            if side == "left":
                head, x = left_x - 0.2, left_x - 1.2 - k * 0.9
            else:
                head, x = right_x + 0.2, right_x + 1.2 + k * 0.9
            hbar(cell, "Metal1", head, x, y, 0.46)
            via(cell, x, y, "Metal1", "Metal3")
            to_track(cell, x, y, net, 0.4)


def ls_cbbias(kit):
    cell = gdstk.Cell("ls_cbbias")
    TAPS.clear()
    lengths = {"rin": 107, "rk1": 214, "rk2": 214, "rk3": 214, "roff1": 425, "roff2": 434, "roff3": 425}
    columns = [(27.0, 1, 4, 1, 7.6), (80.0, 2, 4, 1, 6.7), (133.0, 3, 10, 2, 6.7)]

    pmos = bias(cell, kit)
    for x, stage, qf_nx, pull_downs, rpd_l in columns:
        pmos.append(stack(cell, kit, x, stage, qf_nx, pull_downs, rpd_l))
    resistors(cell, kit, lengths)

    # pmos row: gate strap, NWell with its tie, thick oxide, vcc rail
    left, right = -0.8, pmos[-1].x + pmos[-1].width + 0.8
    box(cell, "Metal1", left, GATE_Y[0], right - 0.6, GATE_Y[1])
    box(cell, "NWell", -0.62, VCC_Y[0] - 0.3, pmos[-1].x + pmos[-1].width + 0.62, 10.62)
    box(cell, "ThickGateOx", -0.62, -0.62, pmos[-1].x + pmos[-1].width + 0.62, 10.62)
    for device in pmos:
        place(cell, kit.device("ntap1", w=f"{round(device.width, 2)}u", l="1u"), device.x, VCC_Y[0] + 0.3)
    for metal in STACK[:5]:
        box(cell, metal, left, VCC_Y[0], right, VCC_Y[1])
    x = left + 1.0
    while x < right - 1.0:
        via(cell, x, sum(VCC_Y) / 2, "Metal1", "Metal5", 0.8, 1.6)
        x += 4.0

    # vss bus and the channel tracks
    for metal in ("Metal4", "Metal5"):
        box(cell, metal, left, VSS_Y - 0.5, right + 16.0, VSS_Y + 0.5)
    x = left + 1.0
    while x < right + 15.0:
        via(cell, x, VSS_Y, "Metal4", "Metal5", 0.8, 0.6)
        x += 4.0
    TAPS["iref"].append(left + 0.3)
    TAPS["vss"].append(23.5)
    for name in TRACKS:
        xs = TAPS[name]
        hbar(cell, "Metal4", min(xs) - 0.3, max(xs) + 0.3, track(name), 0.4)

    label(cell, "Metal3", "vcc", left + 0.3, sum(VCC_Y) / 2)
    label(cell, "Metal4", "vss", left + 0.3, VSS_Y)
    label(cell, "Metal4", "iref", left + 0.3, track("iref"))
    return cell
