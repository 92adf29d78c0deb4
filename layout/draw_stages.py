"""ls_stage1 and ls_stage2: the input and middle cascodes, drawn from the kit's PCells."""

import math

import gdstk

from ls_core import LAYERS, label, place, rect

# Device sizes as in the schematics. Bent resistors are (w, l per segment, bends), with l as the
# PCell draws it.
SIZES = {
    "ls_stage1": {
        "plates_a_side": 4, "plate": 13.0, "damp": (10.0, 3.1), "tie": (20.0, 1.0), "cb_feed": (2.0, 6.0),
        "ce_nx": 10, "cb_nx": 8, "feed": (0.5, 20.885, 1), "refb": (0.5, 21.175, 9),
        "refe": (4.0, 23.92), "bleed": (0.5, 36.635, 38), "comp": 26.0,
    },
    "ls_stage2": {
        "plates_a_side": 4, "plate": 13.0, "damp": (10.0, 3.1), "tie": (20.0, 1.0), "cb_feed": (2.0, 6.0),
        "ce_nx": 10, "cb_nx": 8, "feed": (0.5, 17.70, 0), "refb": (0.5, 18.235, 4),
        "refe": (4.0, 20.98), "bleed": (0.5, 36.635, 38), "comp": 26.0,
    },
}

# cut size, pitch, and the enclosure kept by the metals below and above
CUTS = {
    "Via1": (0.19, 0.48, 0.06, 0.06), "Via2": (0.19, 0.48, 0.06, 0.06), "Via3": (0.19, 0.48, 0.06, 0.06),
    "Via4": (0.19, 0.48, 0.06, 0.06), "TopVia1": (0.42, 0.9, 0.12, 0.45),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]

ROW = 4.8           # pair rows sit this far from the axis
CP_LEAD = 0.8       # Metal1 collector lead, kept narrow for its capacitance
CP_PORT = 1.8
BASE_LEAD = 2.9     # lower edge of the CE base lead
PITCH = 1.85        # npn13G2 finger pitch
SEGMENT_PITCH = 0.86   # segments' EXTBlock edges touch, so they merge


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- drawing helpers

class Sheet:
    """The cell under construction, with via arrays and stacks on top of ls_core's rect."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((_grid(x0), _grid(x1)))
        y0, y1 = sorted((_grid(y0), _grid(y1)))
        rect(self.cell, layer, x0, y0, x1, y1)

    def cuts(self, cut, x0, y0, x1, y1, mx=None, my=None):
        size, pitch, lower, upper = CUTS[cut]
        margin = max(lower, upper)
        mx = margin if mx is None else mx
        my = margin if my is None else my
        x0, x1 = min(x0, x1) + mx, max(x0, x1) - mx
        y0, y1 = min(y0, y1) + my, max(y0, y1) - my
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no room for {cut} in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        sx = _grid((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = _grid((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                rect(self.cell, cut, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, bottom, top, draw_bottom=True, my=None):
        """Metal on every layer from bottom to top over one rectangle, with full via arrays."""
        first, last = STACK.index(bottom), STACK.index(top)
        for index in range(first, last + 1, 2):
            if index > first or draw_bottom:
                self.rect(STACK[index], x0, y0, x1, y1)
        for index in range(first + 1, last, 2):
            self.cuts(STACK[index], x0, y0, x1, y1, my=None if STACK[index] == "TopVia1" else my)

    def label(self, layer, text, x, y):
        label(self.cell, layer, text, x, y)


def _grid(value):
    return round(value * 200) / 200


class Npn:
    """Terminal rectangles of one placed npn13G2; mirrored devices are reflected about their own x axis."""

    def __init__(self, sheet, kit, nx, x, y, mirror=False):
        self.nx, self.x, self.y, self.mirror = nx, x, y, mirror
        place(sheet.cell, kit.device("npn13G2", Nx=nx), x, y, x_reflection=mirror)
        span = PITCH * (nx - 1)
        collector_top = 1.46 if nx > 1 else 1.25
        collector_bottom = 1.02 if nx > 1 else 1.01
        self.local = {
            "c": (-0.925, collector_bottom, span + 0.925, collector_top),
            "b": (-0.975, -1.26, span + 0.975, -1.02),
            "e": (-0.925, -0.785, span + 0.925, 0.77),
            "box": (-3.35, -3.33, span + 3.35, 3.78),
        }

    def __getitem__(self, key):
        x0, y0, x1, y1 = self.local[key]
        if self.mirror:
            y0, y1 = -y1, -y0
        return self.x + x0, self.y + y0, self.x + x1, self.y + y1


class Resistor:
    """An rsil, straight or bent into segments, turned so its segments run along y (turn=0) or x (turn=90)."""

    def __init__(self, sheet, kit, w, l, bends=0, x=0.0, y=0.0, turn=0, mirror=False):
        params = {"w": um(w), "l": um(l)}
        if bends:
            params.update(NumberOfSegments=bends + 1, SegmentConnection="Serial", SegmentSpacing=um(SEGMENT_PITCH))
        device = kit.device("rsil", **params)
        place(sheet.cell, device, x, y, rotation=math.radians(turn), x_reflection=mirror)
        self.w, self.l, self.bends, self.x, self.y, self.turn, self.mirror = w, l, bends, x, y, turn, mirror
        last = bends * SEGMENT_PITCH
        # the first segment's lower contact, and the free contact of the last segment
        self.ends_local = [(0.02, -0.33, w - 0.02, -0.07)]
        if bends % 2:
            self.ends_local.append((last + 0.02, -0.33, last + w - 0.02, -0.07))
        else:
            self.ends_local.append((last + 0.02, l + 0.07, last + w - 0.02, l + 0.33))
        self.box_local = (-0.18, -0.53, last + w + 0.18, l + 0.53)

    def _map(self, box):
        x0, y0, x1, y1 = box
        if self.mirror:
            y0, y1 = -y1, -y0
        if self.turn == 0:
            return self.x + x0, self.y + y0, self.x + x1, self.y + y1
        if self.turn == 90:      # (u, v) -> (-v, u)
            return self.x - y1, self.y + x0, self.x - y0, self.y + x1
        if self.turn == -90:     # (u, v) -> (v, -u)
            return self.x + y0, self.y - x1, self.x + y1, self.y - x0
        raise ValueError(self.turn)

    def end(self, index):
        return self._map(self.ends_local[index])

    @property
    def box(self):
        return self._map(self.box_local)


# ---------------------------------------------------------------- the cell

def _cascode(kit, name, common_emitter):
    size = SIZES[name]
    sheet = Sheet(name)
    plate = size["plate"]
    ce_span = PITCH * (size["ce_nx"] - 1)
    cb_span = PITCH * (size["cb_nx"] - 1)

    # pair placement: CE west, CB east, p above the axis and n mirrored below
    xce = 7.75
    xcb = xce + ce_span + 3.35 + 0.5 + 3.35
    ce = {"p": Npn(sheet, kit, size["ce_nx"], xce, ROW), "n": Npn(sheet, kit, size["ce_nx"], xce, -ROW, True)}
    cb = {"p": Npn(sheet, kit, size["cb_nx"], xcb, ROW), "n": Npn(sheet, kit, size["cb_nx"], xcb, -ROW, True)}
    east = cb["p"]["box"][2] + 1.6          # west side of the east port column
    port_w = 2.0

    # CB base tie on the axis, its contacts joined to the base straps by a solid Metal1 fill
    tie_w, tie_l = size["tie"]
    tie_x = xcb + cb_span / 2 - tie_w / 2
    Resistor(sheet, kit, tie_w, tie_l, x=tie_x, y=-tie_l / 2)
    contact = (tie_l / 2 + 0.07, tie_l / 2 + 0.33)
    for side, s in (("p", 1), ("n", -1)):
        base = cb[side]["b"]
        sheet.rect("Metal1", tie_x + 0.02, s * contact[0], base[2], s * (ROW - 1.02))

    # sizes of the bypass block: two columns of plates a side, split by the feed-through gap
    rows = math.ceil(size["plates_a_side"] / 2)
    gap_col, gap_row = 3.6, 1.2
    mim_east = east - 1.64 - 0.2 - 0.06
    columns = [mim_east - 2 * plate - gap_col, mim_east - plate]
    row_y = [0.7 + k * (plate + gap_row) for k in range(rows)]
    hole_x = (columns[0] + plate + 0.6, columns[1] - 0.6)
    hole_mid = (hole_x[0] + hole_x[1]) / 2
    sheet_box = (columns[0] - 0.6, -(row_y[-1] + plate + 0.6), mim_east + 0.6, row_y[-1] + plate + 0.6)

    damp_w, damp_l = size["damp"]
    cbf_w, cbf_l = size["cb_feed"]
    damp_y = cb["p"]["box"][3] + 0.92
    damp_x = hole_mid - damp_w / 2
    cbf_x = damp_x - 0.72 - cbf_w
    vcb_x = (cbf_x + 0.9, cbf_x + 1.7)
    holes = []
    for side, s in (("p", 1), ("n", -1)):
        # damping resistor and CB base feed above the CB device
        damp = Resistor(sheet, kit, damp_w, damp_l, x=damp_x, y=damp_y if s > 0 else -damp_y - damp_l)
        feed = Resistor(sheet, kit, cbf_w, cbf_l, x=cbf_x, y=damp_y if s > 0 else -damp_y - cbf_l)
        near = 0 if s > 0 else 1
        far = 1 - near
        inner_damp, inner_feed = damp.end(near), feed.end(near)
        sheet.rect("Metal1", inner_feed[0], inner_damp[1], inner_damp[2], inner_damp[3])

        # base to damping resistor, over the west end of the CB device
        cross = (cb["p"]["box"][0] + 0.35, cb["p"]["box"][0] + 2.15)
        low = (s * 1.0, s * 3.3)
        sheet.stack(cross[0], min(low), cross[1], max(low), "Metal1", "Metal3", draw_bottom=False)
        top_pad = (inner_damp[1], inner_damp[3])
        sheet.rect("Metal3", cross[0], min(low), cross[1], max(top_pad) if s > 0 else min(top_pad))
        sheet.rect("Metal2", cross[0], top_pad[0], cross[1], top_pad[1])
        sheet.cuts("Via1", cross[0], top_pad[0], cross[1], top_pad[1], mx=0.06, my=0.035)
        sheet.cuts("Via2", cross[0], top_pad[0], cross[1], top_pad[1], mx=0.06, my=0.035)
        sheet.rect("Metal3", cross[0], top_pad[0], cross[1], top_pad[1])

        # damped node up through the hole in the return sheet to the plates' top plates
        outer = damp.end(far)
        pad_y = (outer[1] + outer[3]) / 2
        pad = (hole_mid - 0.6, pad_y - 0.6, hole_mid + 0.6, pad_y + 0.6)
        sheet.rect("Metal1", pad[0], outer[1], pad[2], outer[3])
        sheet.cuts("Via1", pad[0], outer[1], pad[2], outer[3], mx=0.06, my=0.035)
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            sheet.rect(metal, *pad)
        for cut in ("Via2", "Via3", "Via4"):
            sheet.cuts(cut, pad[0], pad[1], pad[2], pad[3])
        sheet.cuts("TopVia1", pad[0], pad[1], pad[2], pad[3], mx=0.39, my=0.39)
        holes.append((hole_x[0], pad[1] - 0.6, hole_x[1], pad[3] + 0.6))

        # CB base feed to the vcb strap
        vcb_end = feed.end(far)
        sheet.stack(vcb_x[0], vcb_end[1], vcb_x[1], vcb_end[3], "Metal1", "Metal3", draw_bottom=False, my=0.035)

        # plates, top plates joined on TopMetal1
        for k in range(size["plates_a_side"]):
            column, row = columns[k % 2], row_y[k // 2]
            y0 = row if s > 0 else -row - plate
            place(sheet.cell, kit.device("cmim", w=um(plate), l=um(plate)), column, y0)
        y_in, y_out = s * (row_y[0] + 0.2), s * (row_y[-1] + plate - 0.2)
        sheet.rect("TopMetal1", columns[0] + 0.2, y_in, mim_east - 0.2, y_out)

    sheet.rect("Metal3", vcb_x[0], -damp_y - cbf_l - 0.4, vcb_x[1], damp_y + cbf_l + 0.4)
    sheet.label("Metal3", "vcb", (vcb_x[0] + vcb_x[1]) / 2, 0.0)

    # return sheet on Metal5 with the two feed-through holes, and its via field at the east edge
    _sheet_with_holes(sheet, "Metal5", sheet_box, holes)
    # the field reaches up to TopMetal1 spacing from the collector ports
    reach = ROW + 1.02 - 1.64 - 0.02
    gndb = (east, -reach, east + CP_PORT, reach)
    sheet.rect("Metal5", sheet_box[2] - 0.1, gndb[1], gndb[2], gndb[3])
    sheet.rect("TopMetal1", *gndb)
    sheet.cuts("TopVia1", *gndb, mx=0.45, my=0.45)
    sheet.label("TopMetal1", "gndb", east + CP_PORT / 2, 0.0)

    for side, s in (("p", 1), ("n", -1)):
        _cascode_side(sheet, ce[side], cb[side], s, east, port_w, common_emitter)

    if common_emitter:
        # both emitter bands under one Metal3 sheet, led out on the axis
        band = ce["p"]["e"]
        sheet.rect("Metal3", band[0], -band[3], band[2], band[3])
        sheet.rect("Metal2", 0.2, -1.5, band[0] + 0.1, 1.5)
        sheet.rect("Metal3", 0.2, -1.5, band[0] + 0.1, 1.5)
        sheet.cuts("Via2", 0.2, -1.5, port_w, 1.5)
        sheet.stack(0.2, -1.2, port_w, 1.2, "Metal3", "TopMetal1", draw_bottom=False)
        sheet.label("TopMetal1", "em", 0.2 + port_w / 2, 0.0)

    _mirror(sheet, kit, size, ce)
    return sheet.cell


def _sheet_with_holes(sheet, layer, box, holes):
    """A rectangle with rectangular holes, drawn as strips between the holes."""
    x0, y0, x1, y1 = box
    region = gdstk.rectangle((x0, y0), (x1, y1))
    cut = [gdstk.rectangle((h[0], h[1]), (h[2], h[3])) for h in holes]
    for polygon in gdstk.boolean(region, cut, "not", layer=LAYERS[layer], datatype=0):
        sheet.cell.add(polygon)


def _cascode_side(sheet, ce, cb, s, east, port_w, common_emitter):
    """Leads of one side: CE collector to CB emitter, CB collector east, CE base and emitter west."""
    def span(a, b):
        return (min(a, b), max(a, b))

    # CE collector to CB emitter: Metal2 over the collector strap, down into the CB emitter band
    c = ce["c"]
    y_strap = span(s * (ROW + 1.02), s * (ROW + 1.46))
    y_over = span(s * (ROW + 1.05), s * (ROW + 2.1))
    sheet.cuts("Via1", c[0] + 0.1, y_strap[0], c[2] - 0.1, y_strap[1], mx=0.06, my=0.06)
    jog_x = ce["e"][2] + 0.275
    cb_band = cb["e"]
    sheet.rect("Metal2", c[0], y_over[0], jog_x + 0.5, y_over[1])
    sheet.rect("Metal2", jog_x, cb_band[1] if s > 0 else y_over[0], cb_band[0] + 0.05,
               y_over[1] if s > 0 else cb_band[3])

    # CB collector: the strap itself runs east to the port stack, widened past the device
    cc = cb["c"]
    lead = span(s * (ROW + 1.02), s * (ROW + 1.02 + CP_LEAD))
    sheet.rect("Metal1", cc[2] - 0.5, lead[0], east + 0.5, lead[1])
    port = span(s * (ROW + 1.02), s * (ROW + 1.02 + CP_PORT))
    sheet.stack(east, port[0], east + CP_PORT, port[1], "Metal1", "TopMetal1")
    sheet.label("TopMetal1", "cp" if s > 0 else "cn", east + CP_PORT / 2, (port[0] + port[1]) / 2)

    # CE emitter band strapped on Metal3
    band = ce["e"]
    sheet.rect("Metal3", band[0], band[1], band[2], band[3])
    sheet.cuts("Via2", band[0], band[1], band[2], band[3])

    # CE base west to the port, on Metal2 over the strap's west end
    b = ce["b"]
    lead_y = span(s * BASE_LEAD, s * (ROW - 1.04))
    sheet.rect("Metal2", 0.2, lead_y[0], b[0] + 1.3, lead_y[1])
    sheet.cuts("Via1", b[0], b[1], b[0] + 1.3, b[3], mx=0.06, my=0.025)
    if common_emitter:
        port = span(s * BASE_LEAD, s * 5.1)
        sheet.stack(0.2, port[0], port_w, port[1], "Metal2", "TopMetal1")
    else:
        port = span(s * 1.0, s * 2.8)
        sheet.rect("Metal2", 0.2, min(port[0], lead_y[0]), port_w, max(port[1], lead_y[1]))
        sheet.stack(0.2, port[0], port_w, port[1], "Metal2", "TopMetal1", draw_bottom=False)
    sheet.label("TopMetal1", "bp" if s > 0 else "bn", 0.2 + port_w / 2, (port[0] + port[1]) / 2)

    if not common_emitter:
        # CE emitter west to its own port on Metal3, clear of the base lead
        sheet.rect("Metal3", 0.2, band[1], band[0] + 0.1, band[3])
        port = span(s * (ROW - 0.2), s * (ROW + 1.6))
        reach = span(band[1] if s > 0 else band[3], s * (ROW + 1.6))
        sheet.stack(0.2, reach[0], port_w, reach[1], "Metal3", "Metal5")
        sheet.rect("TopMetal1", 0.2, port[0], port_w, port[1])
        sheet.cuts("TopVia1", 0.2, port[0], port_w, port[1], mx=0.45, my=0.45)
        sheet.label("TopMetal1", "ep" if s > 0 else "en", 0.2 + port_w / 2, (port[0] + port[1]) / 2)


STRAPS = {"bias": (2.35, 2.75), "refb": (3.0, 3.4), "refe": (3.65, 4.05), "ibias": (4.3, 4.7)}


def _mirror(sheet, kit, size, ce):
    """The 1:5 base bias: references beside the CE devices, buffer, resistors and compensation plate."""
    xce = ce["p"].x
    reach = {net: [] for net in STRAPS}

    def to_strap(net, y0, y1, x_end, contact=None):
        """A Metal3 stub from a strap at one height to x_end, landing on a Metal1 contact if given."""
        x0, x1 = STRAPS[net]
        if contact is not None:
            x_end = contact[2] + 0.05
            sheet.rect("Metal2", contact[0] - 0.2, contact[1], contact[2] + 0.05, contact[3])
            sheet.cuts("Via1", *contact, mx=min(0.06, (contact[2] - contact[0] - 0.19) / 2),
                       my=min(0.06, (contact[3] - contact[1] - 0.19) / 2))
            low, high = max(y0, contact[1]), min(y1, contact[3])
            sheet.cuts("Via2", contact[0], low, contact[2], high,
                       mx=min(0.06, (contact[2] - contact[0] - 0.19) / 2), my=min(0.06, (high - low - 0.19) / 2))
        sheet.rect("Metal3", x0, y0, x_end, y1)
        sheet.cuts("Via3", x0, y0, x1, y1, mx=0.06, my=min(0.06, (y1 - y0 - 0.19) / 2))
        reach[net] += [y0, y1]

    def down_to_metal1(box):
        """Via1 and Via2 on a narrow Metal1 strap, with a Metal2 pad of the same size."""
        sheet.rect("Metal2", *box)
        for cut in ("Via1", "Via2"):
            sheet.cuts(cut, *box, mx=0.06, my=min(0.06, (box[3] - box[1] - 0.19) / 2))

    # references, one beside each CE device and oriented alike, and the buffer
    ref_y = ROW + 3.78 + 0.4 + 3.33
    refs = {"p": Npn(sheet, kit, 1, xce, ref_y), "n": Npn(sheet, kit, 1, xce, -ref_y, True)}
    buffer = Npn(sheet, kit, 1, xce + 7.1, ref_y)
    for side, ref in refs.items():
        b, e, c = ref["b"], ref["e"], ref["c"]
        pad = (b[0] + 0.2, b[1], b[0] + 1.1, b[3])
        down_to_metal1(pad)
        to_strap("refb", b[1], b[3], pad[2])
        mid = (e[1] + e[3]) / 2
        sheet.rect("Metal3", STRAPS["refe"][0], mid - 0.3, e[0] + 1.2, mid + 0.3)
        sheet.cuts("Via2", e[0] + 0.1, mid - 0.3, e[0] + 1.2, mid + 0.3)
        to_strap("refe", mid - 0.3, mid + 0.3, e[0] + 1.2)
        pad = (c[0] + 0.2, c[1], c[0] + 1.1, c[3])
        down_to_metal1(pad)
        to_strap("ibias", c[1], c[3], pad[2] if side == "n" else buffer.x - 2.25)

    # buffer base from ibias, emitter to bias over Metal5, collector is vcc
    b, e, c = buffer["b"], buffer["e"], buffer["c"]
    turn = buffer.x - 2.25
    ref_c = refs["p"]["c"]
    sheet.rect("Metal3", turn - 0.4, b[1], turn, ref_c[3])
    sheet.rect("Metal3", turn - 0.4, b[1], b[0] + 1.1, b[3])
    down_to_metal1((b[0] + 0.2, b[1], b[0] + 1.1, b[3]))
    mid = (e[1] + e[3]) / 2
    sheet.rect("Metal5", STRAPS["bias"][0], mid - 0.3, e[2] - 0.35, mid + 0.3)
    sheet.cuts("Via4", STRAPS["bias"][0], mid - 0.3, STRAPS["bias"][1], mid + 0.3)
    sheet.rect("Metal4", STRAPS["bias"][0], mid - 0.3, STRAPS["bias"][1], mid + 0.3)
    sheet.stack(e[0] + 0.35, mid - 0.3, e[2] - 0.35, mid + 0.3, "Metal2", "Metal5", draw_bottom=False)
    reach["bias"] += [mid - 0.3, mid + 0.3]
    sheet.label("Metal1", "vcc", (c[0] + c[2]) / 2, (c[1] + c[3]) / 2)

    # base feed resistors from bias to each CE base
    w, l, bends = size["feed"]
    bent = bends > 0
    fx, fy = (2.4, 1.9) if bent else (3.4, BASE_LEAD + 0.45)
    for side, s in (("p", 1), ("n", -1)):
        feed = Resistor(sheet, kit, w, l, bends, x=fx, y=s * fy, mirror=s < 0)
        base_end, bias_end = (feed.end(1), feed.end(0)) if bent else (feed.end(0), feed.end(1))
        if bent:
            tab = (base_end[0] - 0.12, min(base_end[1], s * BASE_LEAD) - 0.12 * (s > 0),
                   base_end[2] + 0.12, max(base_end[3], s * BASE_LEAD) + 0.12 * (s < 0))
            sheet.rect("Metal2", *tab)
        sheet.cuts("Via1", *base_end, mx=0.06, my=0.035)
        if bent:
            pad = (bias_end[0] - 0.12, bias_end[1] - 0.12, bias_end[2] + 0.07, bias_end[3] + 0.12)
            for metal in ("Metal1", "Metal2", "Metal3"):
                sheet.rect(metal, *pad)
            sheet.cuts("Via1", *pad)
            sheet.cuts("Via2", *pad)
            sheet.cuts("Via3", STRAPS["bias"][0], pad[1], STRAPS["bias"][1], pad[3])
            reach["bias"] += [pad[1], pad[3]]
        else:
            to_strap("bias", bias_end[1], bias_end[3], bias_end[2], contact=bias_end)

    # reference base resistor, folded above the references
    w, l, bends = size["refb"]
    refb = Resistor(sheet, kit, w, l, bends, x=xce - 2.35, y=27.0, turn=-90)
    for net, end in (("bias", refb.end(0)), ("refb", refb.end(1))):
        to_strap(net, end[1], end[3], end[2], contact=end)

    # reference emitter resistor below the n reference, its far end on vss
    w, l = size["refe"]
    refe = Resistor(sheet, kit, w, l, x=xce - 2.35, y=-ref_y - 3.78 - 1.2, turn=-90)
    end = refe.end(0)
    mid = (end[1] + end[3]) / 2
    to_strap("refe", mid - 0.3, mid + 0.3, end[2], contact=end)
    vss_end = refe.end(1)
    spine = (vss_end[0] - 0.3, vss_end[2] + 0.3)
    sheet.rect("Metal1", spine[0], vss_end[1], spine[1], vss_end[3])
    sheet.cuts("Via1", spine[0], vss_end[1], spine[1], vss_end[3])

    # bleed resistor along the south edge, with the compensation plate over it
    w, l, bends = size["bleed"]
    top = -28.5 - 0.9
    bleed = Resistor(sheet, kit, w, l, bends, x=xce - 2.35, y=top, turn=-90)
    end = bleed.end(0)
    to_strap("bias", end[1], end[3], end[2], contact=end)

    comp = size["comp"]
    comp_x, comp_y = xce + 0.25, top - 0.35 - comp
    place(sheet.cell, kit.device("cmim", w=um(comp), l=um(comp)), comp_x, comp_y)
    bridge = (STRAPS["ibias"][0], comp_y + comp - 2.1, STRAPS["ibias"][0] + 2.0, comp_y + comp - 0.5)
    sheet.rect("Metal4", *bridge)
    sheet.rect("Metal5", *bridge)
    sheet.cuts("Via4", *bridge)
    sheet.cuts("TopVia1", *bridge, mx=0.39, my=0.39)
    sheet.rect("TopMetal1", bridge[0] + 0.3, bridge[1] - 0.2, comp_x + 0.5, bridge[3] + 0.2)
    reach["ibias"] += [bridge[1], bridge[3]]

    # vss: a Metal2 spine from the emitter resistor through the plate's bottom plate to the tap
    far = bleed.end(1)
    tap = kit.device("ptap1", w="2u", l="2u")
    tap_x, tap_y = far[2] + 0.8, (far[1] + far[3]) / 2 - 1.0
    place(sheet.cell, tap, tap_x, tap_y)
    sheet.rect("Metal1", far[0], far[1], tap_x + 1.0, far[3])
    sheet.rect("Metal2", spine[0], tap_y + 0.4, tap_x + 1.6, tap_y + 1.6)
    sheet.cuts("Via1", tap_x + 0.4, tap_y + 0.4, tap_x + 1.6, tap_y + 1.6)
    sheet.rect("Metal2", spine[0], tap_y + 0.4, spine[1], vss_end[3])
    plate_join = (spine[0], comp_y + comp - 1.2, spine[1], comp_y + comp + 0.4)
    sheet.stack(*plate_join, "Metal2", "Metal5", draw_bottom=False)
    sheet.label("Metal1", "vss", tap_x + 1.0, tap_y + 1.0)

    # the four straps in the west column
    for net, (x0, x1) in STRAPS.items():
        sheet.rect("Metal4", x0, min(reach[net]), x1, max(reach[net]))
    sheet.label("Metal4", "ibias", sum(STRAPS["ibias"]) / 2, -20.0)


def ls_stage1(kit):
    return _cascode(kit, "ls_stage1", common_emitter=False)


def ls_stage2(kit):
    return _cascode(kit, "ls_stage2", common_emitter=True)
