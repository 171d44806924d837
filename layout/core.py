"""Draws the switching core (mixer_quad, lo_rccr, inject) from sky130A layers."""

import os
import sys
from pathlib import Path

import klayout.db as db

# DEVICE SIZES (um), as in cells/*.spice
SWITCH_W = 19.98      # mixer_quad, each switch: six fingers of 3.33 um
SWITCH_NF = 3
SWITCH_L = 0.15
ARM_R_W = 2.0         # lo_rccr ri and rq
ARM_R_L = 13.66
BIAS_R_W = 0.35       # lo_rccr rb
BIAS_R_L = 53.5
SHUNT_C = 3.78        # lo_rccr ci, side of the square
SERIES_C = 5.57       # lo_rccr cq
PATH_R_W = 0.35       # inject ra and rb
PIN_R_L = 23.2        # inject ra
GATE_R_L = 13.36      # inject rb
PATH_C = 2.24         # inject ca and cb
PASS_N_W = 1.0        # inject transmission gates
PASS_N_L = 0.15
PASS_P_W = 2.0
PASS_P_L = 0.35
INV1_N_W = 0.42
INV1_P_W = 0.84
INV2_N_W = 0.84
INV2_P_W = 1.68
INV_L = 0.15

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met2_label": (69, 5),
}

# RULES AND PITCHES (um)
SD = 0.29             # contacted source or drain strip
GAP = 1.0             # between transistors, and room for the gate stub
TRACK = 0.5           # met2 track width
PITCH = 1.0           # met2 track pitch
STUB = 0.26           # met1 stub width
HEAD = 2.1            # poly resistor head beyond the polyres marker
BAR_GAP = 1.0
CAP_GAP = 2.5
CAP_CLEAR = 2.0       # capm to the nearest met3 pad
TAP = 0.41
WELL_GAP = 1.6        # extra room on either side of an n-well edge


def grid(value):
    return int(round(value / 0.005)) * 5


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def write(self, path):
        self.layout.write(str(path))


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size as fit between start and stop at pitch, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


class Channel:
    """Horizontal met2 tracks, one per net (vss may repeat as a shield), fed by met1 stubs and
    met3 or met4 straps. Two nets may share a track, written "left right": each then covers only
    its own connections, and a port runs on to its end of the channel."""

    def __init__(self, sheet, top, nets, x1, x2, ports=()):
        self.sheet, self.x1, self.x2, self.ports = sheet, x1, x2, ports
        rows = [entry.split() for entry in nets]
        self.tracks = [(net, top - TRACK / 2 - k * PITCH) for k, row in enumerate(rows) for net in row]
        self.shared = {net: side for row in rows if len(row) > 1 for net, side in zip(row, ("left", "right"))}
        self.reach = {net: [] for net in self.shared}
        self.y = {net: y for net, y in self.tracks[::-1]}
        self.top, self.bottom = top, top - TRACK - (len(rows) - 1) * PITCH

    def nearest(self, net, x, y):
        if net in self.reach:
            self.reach[net].append(x)
        return min((abs(track - y), track) for name, track in self.tracks if name == net)[1]

    def stub(self, x, y, net, width=STUB):
        track = self.nearest(net, x, y)
        far = track - TRACK / 2 if y > track else track + TRACK / 2
        self.sheet.box("met1", x - width / 2, y, x + width / 2, far)
        self.sheet.square("via1", x, track, 0.15)

    def strap3(self, x, y, net):
        track = self.nearest(net, x, y)
        far = track - TRACK / 2 if y > track else track + TRACK / 2
        self.sheet.box("met3", x - 0.25, y, x + 0.25, far)
        self.sheet.square("via2", x, track, 0.2)

    def strap4(self, x, y, net):
        track = self.nearest(net, x, y)
        far = track - TRACK / 2 if y > track else track + TRACK / 2
        self.sheet.box("met4", x - 0.25, y, x + 0.25, far)
        self.sheet.square("via3", x, track, 0.2)
        self.sheet.square("met3", x, track, 0.5)
        self.sheet.square("via2", x, track, 0.2)

    def finish(self):
        labelled = set()
        for net, y in self.tracks:
            x1, x2 = self.x1, self.x2
            if net in self.shared:
                x1, x2 = min(self.reach[net]) - 0.4, max(self.reach[net]) + 0.4
                if net in self.ports:
                    x1, x2 = (self.x1, x2) if self.shared[net] == "left" else (x1, self.x2)
            self.sheet.box("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
            if net in self.ports and net not in labelled:
                self.sheet.label("met2_label", net, x1 + 0.3 if x1 == self.x1 else x2 - 0.3, y)
                labelled.add(net)


# DEVICES
def mos(sheet, x0, y0, width, nets, gate, channel, kind="n", lvt=False, length=SWITCH_L):
    """One transistor of len(nets) - 1 fingers of width, source and drain strips routed to channel."""
    fingers = len(nets) - 1
    x1 = x0 + (fingers + 1) * SD + fingers * length
    y1 = y0 + width
    below = channel.y[nets[0]] < y0
    sheet.box("diff", x0, y0, x1, y1)
    sheet.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        sheet.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # gate fingers and bar, on the side away from the channel
    bar = (y1 + 0.3, y1 + 0.67) if below else (y0 - 0.67, y0 - 0.3)
    for k in range(fingers):
        left = x0 + SD + k * (SD + length)
        sheet.box("poly", left, y0 - 0.13 if below else bar[0], left + length, bar[1] if below else y1 + 0.13)
    sheet.box("poly", x0, bar[0], x1, bar[1])
    sheet.box("npc", x0 - 0.1, bar[0] - 0.05, x1 + 0.1, bar[1] + 0.05)
    sheet.box("li", x0, bar[0], x1, bar[1])
    middle = (bar[0] + bar[1]) / 2
    for x in spread(x0 + 0.1, x1 - 0.1, 0.17, 0.36):
        sheet.square("licon", x, middle, 0.17)
        sheet.square("mcon", x, middle, 0.17)
    stub = x0 - GAP / 2
    sheet.box("met1", stub - STUB / 2, bar[0], x1, bar[1])
    channel.stub(stub, middle, gate)

    # source and drain strips
    cuts = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    for k, net in enumerate(nets):
        x = x0 + SD / 2 + k * (SD + length)
        for y in cuts:
            sheet.square("licon", x, y, 0.17)
            sheet.square("mcon", x, y, 0.17)
        sheet.box("li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        channel.stub(x, cuts[-1] + 0.145 if below else cuts[0] - 0.145, net)
    return x1


def tap_strip(sheet, x0, y0, x1, y1, kind="p"):
    """A contacted tap rectangle with li and met1 over it."""
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box("li", x0, y0, x1, y1)
    sheet.box("met1", x0, y0, x1, y1)
    along_x = x1 - x0 > y1 - y0
    for t in spread((x0 if along_x else y0) + 0.12, (x1 if along_x else y1) - 0.12, 0.17, 0.36):
        x, y = (t, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, t)
        sheet.square("licon", x, y, 0.17)
        sheet.square("mcon", x, y, 0.17)


def ring(sheet, x0, y0, x1, y1, net="vss"):
    """Substrate tap ring, labelled on met1."""
    tap_strip(sheet, x0, y0, x1, y0 + TAP)
    tap_strip(sheet, x0, y1 - TAP, x1, y1)
    tap_strip(sheet, x0, y0 + TAP + 0.3, x0 + TAP, y1 - TAP - 0.3)
    tap_strip(sheet, x1 - TAP, y0 + TAP + 0.3, x1, y1 - TAP - 0.3)
    for x, xa in ((x0, x0 + TAP), (x1 - TAP, x1)):
        sheet.box("met1", x, y0, xa, y1)
        sheet.box("li", x, y0, xa, y1)
        sheet.box("psdm", x - 0.125, y0 - 0.125, xa + 0.125, y1 + 0.125)
    sheet.label("met1_label", net, x0 + TAP / 2, (y0 + y1) / 2)


def res_head(sheet, x0, width, y_edge, outward, net, channel):
    """Contact head of a poly resistor beyond y_edge (outward +1 up, -1 down), stubbed to channel."""
    far = y_edge + outward * HEAD
    sheet.box("li", x0, y_edge, x0 + width, far)
    sheet.box("met1", x0, far - outward * 0.5, x0 + width, far)
    slots = spread(x0 + 0.08, x0 + width - 0.08, 0.19, 0.71)
    for x in slots:
        sheet.box("licon", x - 0.095, y_edge + outward * 0.02, x + 0.095, y_edge + outward * 2.02)
    cut_y = far - outward * 0.25
    for x in spread(x0 + 0.09, x0 + width - 0.09, 0.17, 0.36):
        sheet.square("mcon", x, cut_y, 0.17)
    channel.stub(x0 + width / 2, cut_y, net, min(width, STUB))


def res_bar(sheet, x0, width, length, top_net, bottom_net, top, bottom):
    """One poly resistor segment, marker from y=0 to length, heads to the two channels."""
    sheet.box("polyres", x0, 0, x0 + width, length)
    sheet.box("poly", x0, -HEAD, x0 + width, length + HEAD)
    res_head(sheet, x0, width, length, 1, top_net, top)
    res_head(sheet, x0, width, 0, -1, bottom_net, bottom)


def res_array(sheet, x0, order, sizes, ends, top, bottom):
    """Each resistor as two series segments, which join in the bottom channel. The first
    segment in order meets the resistor's first end at the top, the second its second end."""
    seen, x = set(), x0
    for name in order:
        width, length = sizes[name]
        res_bar(sheet, x, width, length / 2, ends[name][name in seen], f"{name}_mid", top, bottom)
        seen.add(name)
        x += width + BAR_GAP
    return x - BAR_GAP


def res_bbox(x0, x1, lengths):
    return x0 - 0.2, -HEAD - 0.2, x1 + 0.2, max(lengths) + HEAD + 0.2


def res_markers(sheet, x0, y0, x1, y1):
    for layer in ("rpm", "psdm", "npc"):
        sheet.box(layer, x0, y0, x1, y1)


def mim(sheet, x0, y0, side, top_net, bottom_net, channel):
    """MIM capacitor with its capm corner at (x0, y0), strapped down to channel."""
    sheet.box("capm", x0, y0, x0 + side, y0 + side)
    sheet.box("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    sheet.box("met4", x0, y0, x0 + side, y0 + side)
    for x in spread(x0 + 0.14, x0 + side - 0.14, 0.2, 0.4):
        for y in spread(y0 + 0.14, y0 + side - 0.14, 0.2, 0.4):
            sheet.square("via3", x, y, 0.2)
    channel.strap3(x0 + round(0.25 * side, 2), y0 - 0.2, bottom_net)
    channel.strap4(x0 + round(0.75 * side, 2), y0 + 0.5, top_net)


def mim_row(sheet, xc, y0, caps, channel):
    """Caps (side, top net, bottom net) in a row centred on xc."""
    total = sum(side for side, _, _ in caps) + CAP_GAP * (len(caps) - 1)
    x = xc - total / 2
    for side, top_net, bottom_net in caps:
        mim(sheet, x, y0, side, top_net, bottom_net, channel)
        x += side + CAP_GAP
    return y0 + max(side for side, _, _ in caps)


# CELLS
def mixer_quad():
    sheet = Sheet("mixer_quad")
    finger = round(SWITCH_W / (2 * SWITCH_NF), 2)  # on the 10 nm grid, so the cuts centre on the 5 nm grid
    span = (SWITCH_NF + 1) * SD + SWITCH_NF * SWITCH_L
    switches = {"m1": ("rf_p", "bb_p", "lo_p"), "m2": ("rf_n", "bb_n", "lo_p"),
                "m3": ("rf_p", "bb_n", "lo_n"), "m4": ("rf_n", "bb_p", "lo_n")}
    # each switch is drawn as two halves of SWITCH_NF fingers, one in each row, about a common centre
    rows = (["m1", "m2", "m3", "m4"], ["m4", "m3", "m2", "m1"])
    nets = ["rf_p", "bb_p", "lo_p", "lo_n", "bb_n", "rf_n"]  # p and n mirrored, so are their neighbours
    width = 4 * span + 3 * GAP
    x_straps = 0.8 * len(nets)
    left, right = -GAP - x_straps, width + x_straps
    clear = 0.8
    upper = Channel(sheet, 0, nets, left - 0.5, right + 0.5, ports=nets)
    lower = Channel(sheet, upper.bottom - 0.6, nets[::-1], left - 0.5, right + 0.5)
    for row, (channel, y0) in enumerate(((upper, upper.top + clear), (lower, lower.bottom - clear - finger))):
        for slot, name in enumerate(rows[row]):
            rf, bb, lo = switches[name]
            x0 = slot * (span + GAP)
            mos(sheet, x0, y0, finger, [rf, bb] * ((SWITCH_NF + 1) // 2) + [rf] * (SWITCH_NF % 2 == 0), lo, channel, lvt=True)

    # join the two channels at both ends
    for k, net in enumerate(nets):
        for x in (left + 0.4 + k * 0.8, right - 0.4 - k * 0.8):
            sheet.box("met3", x - 0.25, upper.y[net] + 0.25, x + 0.25, lower.y[net] - 0.25)
            sheet.square("via2", x, upper.y[net], 0.2)
            sheet.square("via2", x, lower.y[net], 0.2)
    upper.finish()
    lower.finish()
    top = upper.top + clear + finger + 0.67 + 1.0
    bottom = lower.bottom - clear - finger - 0.67 - 1.0
    ring(sheet, left - 1.5, bottom - TAP, right + 1.5, top + TAP)
    return sheet


def lo_rccr():
    sheet = Sheet("lo_rccr")
    sizes = {"ri_p": (ARM_R_W, ARM_R_L), "ri_n": (ARM_R_W, ARM_R_L), "rq_p": (ARM_R_W, ARM_R_L),
             "rq_n": (ARM_R_W, ARM_R_L), "rb_p": (BIAS_R_W, BIAS_R_L), "rb_n": (BIAS_R_W, BIAS_R_L)}
    ends = {"ri_p": ("lo_p", "li_p"), "ri_n": ("lo_n", "li_n"), "rq_p": ("lq_p", "vb_lo"),
            "rq_n": ("lq_n", "vb_lo"), "rb_p": ("lo_p", "vb_lo"), "rb_n": ("vb_lo", "lo_n")}
    arms = ["ri_p", "rq_p", "ri_n", "rq_n"]
    order = ["rb_p", "rb_p"] + arms + arms[::-1] + ["rb_n", "rb_n"]  # interdigitated
    lengths = [sizes[name][1] / 2 for name in order]
    width = sum(sizes[name][0] for name in order) + BAR_GAP * (len(order) - 1)
    nets = ["li_p", "lq_p", "lo_p", "vb_lo", "lo_n", "lq_n", "li_n"]  # p and n mirrored
    links = [f"{name}_mid" for name in dict.fromkeys(order)]
    top = Channel(sheet, max(lengths) + HEAD + 0.6 + len(nets) * PITCH, nets, -1.0, width + 1.0, ports=nets)
    bottom = Channel(sheet, -HEAD - 0.6, links, -1.0, width + 1.0)
    x1 = res_array(sheet, 0, order, sizes, ends, top, bottom)
    res_markers(sheet, *res_bbox(0, x1, lengths))
    caps = [(SERIES_C, "lo_p", "lq_p"), (SHUNT_C, "li_p", "li_n"), (SERIES_C, "lo_n", "lq_n")]
    cap_top = mim_row(sheet, width / 2, top.top + CAP_CLEAR, caps, top)
    top.finish()
    bottom.finish()
    ring(sheet, -3.0, bottom.bottom - 1.5, width + 3.0, cap_top + 1.5)
    return sheet


def inject_side(rf, sa, sb, key, inverted, driven):
    """Devices of one side from the outside in, as (kind, lvt, width, length, nets, gate): the
    switch nfets and one key chain's nfet, then in the well its pfets and the switch pfets."""
    switches = [(rf, sa, "qd", "qb"), (sa, "vcm_rf", "qb", "qd"), (rf, sb, "id", "ib"), (sb, "vcm_rf", "ib", "id")]
    outside = [("n", True, PASS_N_W, PASS_N_L, [a, b], gate) for a, b, gate, _ in switches]
    outside += [("n", False, INV1_N_W, INV_L, [inverted, "vss"], key),
                ("n", False, INV2_N_W, INV_L, ["vss", driven], inverted)]
    inside = [("p", False, INV1_P_W, INV_L, [inverted, "vdd"], key),
              ("p", False, INV2_P_W, INV_L, ["vdd", driven], inverted)]
    inside += [("p", True, PASS_P_W, PASS_P_L, [a, b], gate) for a, b, _, gate in switches]
    return outside, inside


def inject():
    sheet = Sheet("inject")
    sizes = {name: (PATH_R_W, PIN_R_L if name.startswith("ra") else GATE_R_L)
             for name in ("ra_p", "rb_p1", "rb_p2", "ra_n", "rb_n1", "rb_n2")}
    ends = {"ra_p": ("lo_p", "ya_p"), "rb_p1": ("li_p", "yb_p1"), "rb_p2": ("lq_n", "yb_p2"),
            "ra_n": ("lo_n", "ya_n"), "rb_n1": ("li_n", "yb_n1"), "rb_n2": ("lq_p", "yb_n2")}
    order = ["ra_p", "rb_p1", "rb_p2", "rb_p2", "rb_p1", "ra_p"]  # common centroid on each side
    mirrored = [name.replace("_p", "_n") for name in order[::-1]]
    lengths = [PIN_R_L / 2, GATE_R_L / 2]
    res_width = len(order) * PATH_R_W + (len(order) - 1) * BAR_GAP

    # p side from the left, the n side its mirror image about the n-tap
    outside, inside = inject_side("rf_p", "sa_p", "sb_p", "key_q", "qb", "qd")
    x, places = 0.5, []
    for k, device in enumerate(outside + inside):
        if k == len(outside):
            x += WELL_GAP
            well_x = x - 0.8
        places.append((x, device))
        x += 2 * SD + device[3] + GAP
    centre = x + TAP / 2
    outside, inside = inject_side("rf_n", "sa_n", "sb_n", "key_i", "ib", "id")
    places += [(2 * centre - x - 2 * SD - device[3], device) for (x, _), device in zip(places, outside + inside)]
    width = 2 * centre
    left, right = -3.0, width + 3.0

    # switches on the RF tracks, resistors and MIMs under the LO tracks
    # A p net and its n twin share one track, so each couples alike into rf_p and rf_n and what
    # leaks through stays common mode.
    nets = ["rf_p", "rf_n", "vcm_rf", "sa_p sa_n", "sb_p sb_n", "vss", "qb", "qd", "ib", "id", "key_q key_i", "vdd",
            "vss", "lo_p lo_n", "li_p li_n", "lq_n lq_p", "ya_p ya_n", "yb_p1 yb_n1", "yb_p2 yb_n2"]
    ports = ["lo_p", "lo_n", "li_p", "li_n", "lq_p", "lq_n", "rf_p", "rf_n", "key_i", "key_q", "vcm_rf", "vdd"]
    top = Channel(sheet, max(lengths) + HEAD + 0.6 + len(nets) * PITCH, nets, left + TAP + 0.2, right - TAP - 0.2,
                  ports=ports)
    bottoms = []
    for x0, names in ((0, order), (width - res_width, mirrored)):
        links = [f"{name}_mid" for name in dict.fromkeys(names)]
        bottom = Channel(sheet, -HEAD - 0.6, links, x0 - 1.0, x0 + res_width + 1.0)
        x1 = res_array(sheet, x0, names, sizes, ends, top, bottom)
        res_markers(sheet, *res_bbox(x0, x1, lengths))
        bottoms.append(bottom)

    # MIMs beside the resistors, so the y nodes stay short
    cap_row = 3 * PATH_C + 2 * CAP_GAP
    y_cap = top.bottom - CAP_CLEAR - PATH_C
    caps = [(PATH_C, "ya_p", "sa_p"), (PATH_C, "yb_p1", "sb_p"), (PATH_C, "yb_p2", "sb_p")]
    mim_row(sheet, res_width + 1.0 + cap_row / 2, y_cap, caps, top)
    caps = [(PATH_C, "yb_n2", "sb_n"), (PATH_C, "yb_n1", "sb_n"), (PATH_C, "ya_n", "sa_n")]
    mim_row(sheet, width - res_width - 1.0 - cap_row / 2, y_cap, caps, top)

    y_base = top.top + 0.5
    for x, (kind, lvt, size, length, sd, gate) in places:
        mos(sheet, x, y_base, size, sd, gate, top, kind, lvt, length)

    # wells and taps
    y_well = y_base + PASS_P_W + 1.27
    box = (left, bottoms[0].bottom - 1.5, right, y_well + 0.5 + TAP)
    sheet.box("nwell", well_x, y_base - 0.6, width - well_x, y_well)
    tap_strip(sheet, centre - TAP / 2, y_base, centre + TAP / 2, y_base + 2.0, kind="n")
    top.stub(centre, y_base + 0.5, "vdd")
    y_tap = y_base + PASS_N_W + 1.07  # substrate tap over the nfets, for latch-up
    for x1, x2 in ((places[0][0] - 0.8, well_x - WELL_GAP), (width - well_x + WELL_GAP, width - places[0][0] + 0.8)):
        tap_strip(sheet, x1, y_tap, x2, y_tap + TAP)
        strap = x1 if x1 < centre else x2 - TAP
        sheet.box("met1", strap, y_tap, strap + TAP, box[3])

    # ring to the vss tracks at both ends of the channel
    ring(sheet, *box)
    for y in [track for net, track in top.tracks if net == "vss"]:
        for x1, x2, via in ((left + TAP, left + TAP + 1.0, left + TAP + 0.6), (right - TAP - 1.0, right - TAP, right - TAP - 0.6)):
            sheet.box("met1", x1, y - TRACK / 2, x2, y + TRACK / 2)
            sheet.square("via1", via, y, 0.15)
    top.finish()
    for bottom in bottoms:
        bottom.finish()
    return sheet


def picture(paths, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 5000
    merged = Path(png).with_suffix(".gds")
    layout.write(str(merged))
    view.load_layout(str(merged))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 500)
    merged.unlink()


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for draw in (mixer_quad, lo_rccr, inject):
        sheet = draw()
        written.append(folder / f"{sheet.cell.name}.gds")
        sheet.write(written[-1])
    if len(sys.argv) > 2:
        picture(written, sys.argv[2])
