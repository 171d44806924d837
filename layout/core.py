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
SERIES_N_W = 3.0      # inject series transmission gates
SERIES_P_W = 6.0      # drawn as two fingers
SHUNT_N_W = 1.0       # inject shunt transmission gates
SHUNT_P_W = 2.0
PASS_N_L = 0.15
PASS_P_L = 0.35
INV1_N_W = 0.42
INV1_P_W = 0.84
INV2_N_W = 0.84
INV2_P_W = 1.68
INV_L = 0.15
PAIR_W = 5.0          # inject limiter pair and cascode, each drawn as two halves
LIMIT_L = 0.15
TAIL_W = 10.0         # ten fingers of 1 um, five on either side of the pair
TAIL_NF = 10
TAIL_L = 0.5
KEY_W = 4.2           # two halves
LIMIT_R = {"bias": (0.35, 54.0, 6), "load": (1.0, 14.5, 2), "series": (1.0, 7.0, 1)}  # width, length, bars
GB_R = (0.35, 22.0, 4)
GATE_C = 2.5
COUPLE_C = 10.0
GB_C = 5.0
EN_C = 12.25
EN_W = 1.0            # inject reference enable
LEAK_W = 0.42
LEAK_L = 20.0
REN_W = 2.0
REN_L = 0.35
MIRROR_W = 16.0       # eight fingers, rpd and rpo interleaved
MIRROR_L = 2.0
MIRROR_NF = 8
RNC_W = 0.5
RND_W = 1.0
RND_L = 0.5
RNS_W = 0.42

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "met1_label": (68, 5), "met2_label": (69, 5), "met4_label": (71, 5),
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
MIM_GAP = 2.0         # between the capm of two MIMs side by side, for Magic's capm.11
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
    """One transistor of len(nets) - 1 fingers of width, source and drain strips routed to channel.
    A strip or gate whose net the channel does not carry is covered in met1 for local wiring, and a
    strip of net None is left uncontacted, for two gates in series."""
    fingers = len(nets) - 1
    x1 = x0 + (fingers + 1) * SD + fingers * length
    y1 = y0 + width
    below = channel.top < y0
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
    if gate in channel.y:
        sheet.box("met1", stub - STUB / 2, bar[0], x1, bar[1])
        channel.stub(stub, middle, gate)
    else:
        sheet.box("met1", x0, bar[0], x1, bar[1])

    # source and drain strips
    cuts = spread(y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    for k, net in enumerate(nets):
        x = x0 + SD / 2 + k * (SD + length)
        if net is None:
            continue
        for y in cuts:
            sheet.square("licon", x, y, 0.17)
            sheet.square("mcon", x, y, 0.17)
        sheet.box("li", x - 0.085, cuts[0] - 0.165, x + 0.085, cuts[-1] + 0.165)
        if net in channel.y:
            channel.stub(x, cuts[-1] + 0.145 if below else cuts[0] - 0.145, net)
        else:
            sheet.box("met1", x - STUB / 2, cuts[0] - 0.145, x + STUB / 2, cuts[-1] + 0.145)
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
    """Contact head of a poly resistor beyond y_edge (outward +1 up, -1 down), stubbed to channel,
    left in li alone where net is None, and in met1 where the channel does not carry net."""
    far = y_edge + outward * HEAD
    sheet.box("li", x0, y_edge, x0 + width, far)
    slots = spread(x0 + 0.08, x0 + width - 0.08, 0.19, 0.71)
    for x in slots:
        sheet.box("licon", x - 0.095, y_edge + outward * 0.02, x + 0.095, y_edge + outward * 2.02)
    if net is None:
        return
    sheet.box("met1", x0, far - outward * 0.5, x0 + width, far)
    cut_y = far - outward * 0.25
    for x in spread(x0 + 0.09, x0 + width - 0.09, 0.17, 0.36):
        sheet.square("mcon", x, cut_y, 0.17)
    if channel is not None and net in channel.y:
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


def res_chain(sheet, x0, y_end, size, ends, channel, side=1):
    """One resistor of size (width, length, bars) as bars side by side, joined in li alternately at
    the far and the near side. Its first end is at y_end, where the bars hang from (side 1) or stand
    on (side -1); the second is there too for an even number of bars, else at the far side."""
    width, length, bars = size
    far = y_end - side * length / bars
    for k in range(bars):
        x = x0 + k * (width + BAR_GAP)
        sheet.box("polyres", x, min(y_end, far), x + width, max(y_end, far))
        sheet.box("poly", x, min(y_end, far) - HEAD, x + width, max(y_end, far) + HEAD)
        last = k == bars - 1
        near_net = ends[0] if k == 0 else ends[1] if last and bars % 2 == 0 else None
        far_net = ends[1] if last and bars % 2 else None
        res_head(sheet, x, width, y_end, side, near_net, channel)
        res_head(sheet, x, width, far, -side, far_net, channel)
        if k % 2:
            sheet.box("li", x - BAR_GAP, far, x, far - side * HEAD)
        elif k:
            sheet.box("li", x - BAR_GAP, y_end, x, y_end + side * HEAD)
    return x0 + bars * (width + BAR_GAP) - BAR_GAP


def via_stack(sheet, x, y, top):
    """Cuts and pads from met1 up to top (met2, met3 or met4) at (x, y)."""
    for cut, pad, metal in (("via1", 0.15, "met2"), ("via2", 0.2, "met3"), ("via3", 0.2, "met4")):
        sheet.square(cut, x, y, pad)
        sheet.square(metal, x, y, 0.5)
        if metal == top:
            return


def res_bbox(x0, x1, lengths):
    return x0 - 0.2, -HEAD - 0.2, x1 + 0.2, max(lengths) + HEAD + 0.2


def res_markers(sheet, x0, y0, x1, y1):
    for layer in ("rpm", "psdm", "npc"):
        sheet.box(layer, x0, y0, x1, y1)


def mim(sheet, x0, y0, side, top_net, bottom_net, channel, top_channel=None, flip=False):
    """MIM capacitor with its capm corner at (x0, y0), its bottom plate strapped to channel and its top
    plate to top_channel (channel if None). A plate is left for local wiring where its channel is
    None or False. flip swaps the two straps."""
    sheet.box("capm", x0, y0, x0 + side, y0 + side)
    sheet.box("met3", x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    sheet.box("met4", x0, y0, x0 + side, y0 + side)
    for x in spread(x0 + 0.14, x0 + side - 0.14, 0.2, 0.4):
        for y in spread(y0 + 0.14, y0 + side - 0.14, 0.2, 0.4):
            sheet.square("via3", x, y, 0.2)
    near, far = (0.75, 0.25) if flip else (0.25, 0.75)
    if channel:
        channel.strap3(x0 + round(near * side, 2), y0 - 0.2, bottom_net)
    if top_channel is not False and (top_channel or channel):
        (top_channel or channel).strap4(x0 + round(far * side, 2), y0 + 0.5, top_net)


def mim_row(sheet, xc, y0, caps, channel):
    """Caps (side, top net, bottom net) in a row centred on xc."""
    total = sum(side for side, _, _ in caps) + CAP_GAP * (len(caps) - 1)
    x = xc - total / 2
    for side, top_net, bottom_net in caps:
        mim(sheet, x, y0, side, top_net, bottom_net, channel)
        x += side + CAP_GAP
    return y0 + max(side for side, _, _ in caps)


def riser(sheet, x, net, channels):
    """A met3 column at x joining net's first track in each of channels."""
    ys = [channel.nearest(net, x, channel.y[net]) for channel in channels]
    sheet.box("met3", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
    for y in ys:
        sheet.square("via2", x, y, 0.2)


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


def span(nets, length):
    return len(nets) * SD + (len(nets) - 1) * length


def inject_side(rf, sa, sb, key, inverted, driven):
    """Devices of one side from the outside in, as (kind, lvt, width, length, nets, gate): the
    switch nfets and one key chain's nfet, then in the well its pfets and the switch pfets."""
    switches = [(rf, sa, "qd", "qb", True), (sa, "vcm_rf", "qb", "qd", False),
                (rf, sb, "id", "ib", True), (sb, "vcm_rf", "ib", "id", False)]
    outside = [("n", True, SERIES_N_W if series else SHUNT_N_W, PASS_N_L, [a, b], gate) for a, b, gate, _, series in switches]
    outside += [("n", False, INV1_N_W, INV_L, [inverted, "vss"], key),
                ("n", False, INV2_N_W, INV_L, ["vss", driven], inverted)]
    inside = [("p", False, INV1_P_W, INV_L, [inverted, "vdd"], key),
              ("p", False, INV2_P_W, INV_L, ["vdd", driven], inverted)]
    inside += [("p", True, SERIES_P_W / 2, PASS_P_L, [a, b, a], gate) if series else ("p", True, SHUNT_P_W, PASS_P_L, [a, b], gate)
               for a, b, _, gate, series in switches]
    return outside, inside


def limiter(sheet, xc, y_row, tag, key, channel, switch):
    """One limiter about xc: its devices in a row at y_row over channel, the bias resistors and gate
    MIMs over the row, the load and series resistors under the channel and the coupling MIMs under
    them. Gate, drain and y nodes are wired locally, off the channel. The right half mirrors the
    left with p and n swapped. Returns the lowest y drawn."""
    net = {role: role.format(tag) for role in ("h{}_p", "h{}_n", "o{}_p", "o{}_n", "y{}_p", "y{}_n", "l{}_p", "l{}_n")}
    t, tc, ts = f"t{tag}", f"tc{tag}", f"ts{tag}"
    swap = {net["h{}_p"]: net["h{}_n"], net["o{}_n"]: net["o{}_p"]}
    swap |= {b: a for a, b in swap.items()}

    # DEVICES
    # left half from the outside in; the pair drains are the middle strips
    left = [(False, KEY_W / 2, LIMIT_L, ["vss", ts], key),
            (False, TAIL_W / TAIL_NF, TAIL_L, [ts, tc] * (TAIL_NF // 4 + 1), "nc"),
            (True, PAIR_W / 2, LIMIT_L, [tc, t], "gb"),
            (True, PAIR_W / 2, LIMIT_L, [t, net["o{}_n"], t], net["h{}_p"])]
    x = xc - GAP / 2
    for lvt, width, length, nets, gate in left[::-1]:
        x0 = x - span(nets, length)
        mos(sheet, x0, y_row, width, nets, gate, channel, "n", lvt, length)
        mos(sheet, 2 * xc - x, y_row, width, [swap.get(one, one) for one in nets[::-1]], swap.get(gate, gate), channel, "n", lvt, length)
        x = x0 - GAP
    for tap in (x - TAP, 2 * xc - x):  # substrate taps at both ends, for latch-up
        tap_strip(sheet, tap, y_row, tap + TAP, y_row + PAIR_W / 2)
        channel.stub(tap + TAP / 2, y_row + 0.5, "vss")

    # common source of the pair and cascodes, in met2 across the row
    x_tail = GAP / 2 + 3 * SD + 2 * LIMIT_L + GAP + SD / 2  # the cascodes' drains
    sheet.box("met2", xc - x_tail - 0.16, y_row + 0.24, xc + x_tail + 0.16, y_row + 0.56)
    for k in (SD / 2, 2.5 * SD + 2 * LIMIT_L):
        for x in (-x_tail, -GAP / 2 - k, GAP / 2 + k, x_tail):
            sheet.square("via1", xc + x, y_row + 0.4, 0.15)

    # BIAS RESISTORS AND GATE MIMS OVER THE ROW
    # Each gate node is the pair's gate bar and the bias resistor's inner head, both under the
    # gate MIM's bottom plate and joined to it by vias, so the LO sees as little wiring as it can.
    bias = LIMIT_R["bias"]
    y_gate = y_row + PAIR_W / 2 + 0.485
    y_head = y_gate + 1.285  # far end of the bias heads, clear of the gate bars' poly
    y_link = y_head + 0.25
    pitch = bias[0] + BAR_GAP
    for s, gate, port in ((-1, net["h{}_p"], net["l{}_p"]), (1, net["h{}_n"], net["l{}_n"])):
        inner = xc + s * (3.65 + bias[0] / 2)
        outer = inner + s * (bias[2] - 1) * pitch
        res_chain(sheet, min(inner, outer) - bias[0] / 2, y_head + HEAD, bias, (gate, "gb")[::s], None, side=-1)
        via_stack(sheet, outer, y_link, "met3")
        channel.strap3(outer, y_link + 0.25, "gb")
        x_via = xc + s * 1.2
        x_cap = inner - s * (0.3 + GATE_C / 2)
        y_cap = y_gate + 0.3
        mim(sheet, x_cap - GATE_C / 2, y_cap, GATE_C, port, gate, None, top_channel=False)
        sheet.box("met3", x_via - s * 0.375, y_gate - 0.25, inner + s * 0.25, y_link + 0.25)
        via_stack(sheet, x_via, y_gate, "met3")
        via_stack(sheet, inner, y_link, "met3")
        sheet.label("met4_label", port, x_cap, y_cap + GATE_C / 2)
    span_x = 3.65 + bias[2] * pitch - BAR_GAP + 0.2
    res_markers(sheet, xc - span_x, y_head - 0.2, xc + span_x, y_head + 2 * HEAD + bias[1] / bias[2] + 0.2)

    # LOAD AND SERIES RESISTORS UNDER THE CHANNEL, COUPLING MIMS UNDER THEM
    # Each drain is one met1 line straight down across the channel to the joined heads of its
    # load and series resistors; each series resistor's far head takes the coupling MIM's top plate.
    load, series = LIMIT_R["load"], LIMIT_R["series"]
    top = channel.bottom - 1.1 - HEAD
    y_series = top - series[1] / series[2] - HEAD + 0.25
    y_mim = top - load[1] / load[2] - HEAD - 1.35 - COUPLE_C
    for s, drain, y, switched in ((-1, net["o{}_n"], net["y{}_n"], f"s{'a' if tag == 'q' else 'b'}_n"),
                                  (1, net["o{}_p"], net["y{}_p"], f"s{'a' if tag == 'q' else 'b'}_p")):
        x_series = xc + s * (0.6 + series[0] / 2)
        res_chain(sheet, x_series - series[0] / 2, top, series, (drain, y), channel)
        x_load = xc + s * (2.6 + load[0] + BAR_GAP / 2)
        res_chain(sheet, x_load - load[0] - BAR_GAP / 2, top, load, (drain, "vdd")[::s], channel)
        sheet.box("met1", xc + s * 0.6, top + HEAD - 0.5, xc + s * (2.6 + load[0]), top + HEAD)
        x_drain = xc + s * (GAP / 2 + 1.5 * SD + LIMIT_L)
        sheet.box("met1", x_drain - STUB / 2, top + HEAD, x_drain + STUB / 2, y_row + PAIR_W / 2)
        mim(sheet, xc + s * MIM_GAP / 2 - (COUPLE_C if s < 0 else 0), y_mim, COUPLE_C, y, switched, switch, top_channel=False, flip=s > 0)
        via_stack(sheet, x_series, y_series, "met4")
        sheet.box("met4", x_series - 0.25, y_mim + COUPLE_C - 0.2, x_series + 0.25, y_series + 0.25)
    res_markers(sheet, xc - 5.8, top - load[1] / load[2] - HEAD - 0.2, xc + 5.8, top + HEAD + 0.2)
    return y_mim - 0.2


def inject():
    sheet = Sheet("inject")
    pitch = 29.0  # between the two limiters
    left, right = -31.2, 31.2
    x1, x2 = left + TAP + 0.2, right - TAP - 0.2

    # LIMITERS
    # Q on the left and I on the right, alike; each one's own nets share a track, Q's on the left
    l_nets = ["tcq tci", "tsq tsi", "qd id", "vss", "nc", "gb", "vdd"]
    limit = Channel(sheet, 0, l_nets, x1, x2)
    y_row = limit.top + 0.5

    # SWITCHES AND KEY INVERTERS
    # p side from the left, the n side its mirror image about the n-tap at x = 0
    s_nets = ["rf_p", "rf_n", "vcm_rf", "sa_p sb_n", "sa_n", "sb_p", "vss", "qb", "qd", "ib", "id", "key_q key_i", "vdd"]
    bias = LIMIT_R["bias"]
    s_top = y_row + PAIR_W / 2 + 0.485 + 1.285 + 2 * HEAD + bias[1] / bias[2] + 0.7 + TRACK + (len(s_nets) - 1) * PITCH
    switch = Channel(sheet, s_top, s_nets, x1, x2, ports=["rf_p", "rf_n", "vcm_rf", "key_q", "key_i", "vdd"])
    outside, inside = inject_side("rf_p", "sa_p", "sb_p", "key_q", "qb", "qd")
    x, places = 0.0, []
    for k, device in enumerate(outside + inside):
        if k == len(outside):
            x += WELL_GAP
            well_x = x - 0.8
        places.append((x, device))
        x += span(device[4], device[3]) + GAP
    centre = x + TAP / 2
    well_x -= centre
    places = [(x - centre, device) for x, device in places]
    outside, inside = inject_side("rf_n", "sa_n", "sb_n", "key_i", "ib", "id")
    places += [(-x - span(device[4], device[3]), device) for (x, _), device in zip(places, outside + inside)]
    y_base = switch.top + 0.5
    for x, (kind, lvt, size, length, sd, gate) in places:
        mos(sheet, x, y_base, size, sd, gate, switch, kind, lvt, length)
    y_well = y_base + SERIES_P_W / 2 + 1.27
    sheet.box("nwell", well_x, y_base - 0.6, -well_x, y_well)
    tap_strip(sheet, -TAP / 2, y_base, TAP / 2, y_base + 2.0, kind="n")
    switch.stub(0, y_base + 0.5, "vdd")
    y_tap = y_base + SERIES_N_W + 1.07  # substrate tap over the nfets, for latch-up, joined to the ring
    outer, inner = places[0][0] - 0.8, well_x - WELL_GAP
    for xa, xb, ring_x in ((outer, inner, left + TAP), (-inner, -outer, right - TAP)):
        tap_strip(sheet, xa, y_tap, xb, y_tap + TAP)
        sheet.box("met1", min(xa, ring_x), y_tap, max(xb, ring_x), y_tap + TAP)
    ceiling = max(y_tap + TAP, y_well) + 1.0

    for xc, tag, key in ((-pitch / 2, "q", "qd"), (pitch / 2, "i", "id")):
        floor = limiter(sheet, xc, y_row, tag, key, limit, switch)

    # REFERENCE
    # enables and mirror nfets, then in the well the enable pfet and the interleaved mirror pair
    nfets = [(False, EN_W, PASS_N_L, ["en_n", "vss"], "qd"), (False, EN_W, PASS_N_L, ["vss", "en_n"], "id"),
             (False, RNS_W, PASS_N_L, ["nbs", "vss"], "vdd"), (False, RND_W, RND_L, ["nd", "nbs"], "nc"),
             (True, RNC_W, PASS_N_L, ["nc", "nd"], "gb")]
    fingers = ["ib_inj", "ref_s", "gb", "ref_s"] * (MIRROR_NF // 4) + ["ib_inj"]
    pfets = [(False, REN_W, REN_L, ["ref_s", "vdd"], "en_n"), (True, 2 * MIRROR_W / MIRROR_NF, MIRROR_L, fingers, "ib_inj")]
    r_nets = ["ref_s", "ib_inj", "nd", "nbs", "qd id", "en_n", "vss", "gb", "nc", "vdd"]
    mirror_h = 2 * MIRROR_W / MIRROR_NF
    y_ref = floor - 1.0 - mirror_h - 1.27
    ref = Channel(sheet, y_ref - 0.5, r_nets, x1, x2, ports=["ib_inj"])
    total = sum(span(d[3], d[2]) + GAP for d in nfets + pfets) + WELL_GAP + 2 * (TAP + GAP)
    x = x_ref = -total / 2
    for lvt, width, length, nets, gate in nfets:
        mos(sheet, x, y_ref, width, nets, gate, ref, "n", lvt, length)
        x += span(nets, length) + GAP
    tap_strip(sheet, x_ref - 1.6, y_ref + EN_W + 1.07, x - GAP, y_ref + EN_W + 1.07 + TAP)
    ref.stub(x_ref - 1.3, y_ref + EN_W + 1.07 + TAP / 2, "vss")
    x += WELL_GAP
    well = x - 0.8
    taps = [x]
    x += TAP + GAP
    for lvt, width, length, nets, gate in pfets:
        mos(sheet, x, y_ref, width, nets, gate, ref, "p", lvt, length)
        x += span(nets, length) + GAP
    taps.append(x)
    for tap in taps:
        tap_strip(sheet, tap, y_ref, tap + TAP, y_ref + mirror_h, kind="n")
        ref.stub(tap + TAP / 2, y_ref + 0.5, "vdd")
    sheet.box("nwell", well, y_ref - 0.6, x + TAP + 0.8, y_ref + mirror_h + 1.27)

    # leakers in series under the channel, one diffusion with the shared node left uncontacted,
    # and an n-tap strip along them
    y_leak = ref.bottom - 0.5 - LEAK_W
    x_leak = -26.0
    x = mos(sheet, x_leak, y_leak, LEAK_W, ["en_n", None, "vdd"], "vss", ref, "p", False, LEAK_L)
    y_ntap = y_leak - 0.67 - 0.4 - TAP
    tap_strip(sheet, x_leak - 0.3, y_ntap, x + 1.2, y_ntap + TAP, kind="n")
    ref.stub(x + 0.9, y_ntap + TAP / 2, "vdd")
    sheet.box("nwell", x_leak - 0.8, y_ntap - 0.3, x + 1.6, y_leak + LEAK_W + 0.4)

    # gb divider resistor beside them, the enable and gb MIMs under them
    r_top = ref.bottom - 1.1 - HEAD
    x_gb = x + 3.1
    x_end = res_chain(sheet, x_gb, r_top, GB_R, ("gb", "nc"), ref)
    res_markers(sheet, x_gb - 0.2, r_top - GB_R[1] / GB_R[2] - HEAD - 0.2, x_end + 0.2, r_top + HEAD + 0.2)
    y_cap = y_ntap - 1.0 - EN_C
    mim(sheet, -22.0, y_cap, EN_C, "en_n", "vdd", ref)
    mim(sheet, -6.0, y_cap + EN_C - GB_C, GB_C, "gb", "vss", ref)

    # RISERS AND RING
    channels = [switch, limit, ref]
    for x, net in ((-28.6, "vdd"), (-29.4, "qd"), (28.6, "vdd"), (29.4, "id")):
        riser(sheet, x, net, channels)
    for x, net in ((-0.5, "gb"), (0.5, "nc")):
        riser(sheet, x, net, [limit, ref])
    box = (left, y_cap - 0.2 - 1.5 - TAP, right, ceiling + TAP)
    ring(sheet, *box)
    for channel in channels:
        for y in [track for net, track in channel.tracks if net == "vss"]:
            for xa, xb, via in ((left + TAP, left + TAP + 1.0, left + TAP + 0.6), (right - TAP - 1.0, right - TAP, right - TAP - 0.6)):
                sheet.box("met1", xa, y - TRACK / 2, xb, y + TRACK / 2)
                sheet.square("via1", via, y, 0.15)
        channel.finish()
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
