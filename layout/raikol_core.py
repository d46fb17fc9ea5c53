"""Raikol core layout: raikol_sink, raikol_sh and raikol_buffers, drawn with gdstk."""

import math
import sys
from pathlib import Path

import gdstk

# unit sizes and counts
MIRROR_W, MIRROR_L = 3.0, 2.0           # sink and buffer-sink mirror unit
CASCODE_W, CASCODE_L = 4.0, 1.0         # sink cascode unit
SINK_UNITS = 2                          # reference units, and column units
CLAMP_W, CLAMP_L = 3.2, 0.25             # anti-eclipse clamp finger: two pixel followers
FLOOR_FINGERS = 32                      # floor diode fingers, W 0.42 / L 1
BUFFER_UNITS = 4                        # mirror units a buffer side
FOLLOWER_W, FOLLOWER_L = 40.0, 0.9      # native followers
FOLLOWER_FINGERS = 4                    # equal fingers a follower, in pairs
DRAIN_CASCODE_W, DRAIN_CASCODE_L = 5.0, 0.9   # natives over both followers, gates on VDD_PIX
DRAIN_CASCODE_FINGERS = 4
ENABLE_W, ENABLE_L = 4.0, 0.15
SWITCH_W, SWITCH_L = 2.0, 0.9           # T-switch natives, one finger each
PULLUP_W, PULLUP_L = 0.42, 1.0
NAND_P_W = 1.0                          # the pull-up gate's NAND pfets, hvt
HOLD_PATTERN = ("ABBA", "BAAB")         # MIM units, upper row over lower; A on VR, B on VS
MIM_SIDE = 11.0

# GDS layers
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVI, HVNTM, LVID = (93, 44), (94, 20), (125, 44), (75, 20), (125, 20), (81, 60)
HVTP = (78, 44)
LI, MCON, CAPM = (67, 20), (67, 44), (89, 44)
METAL = [LI, (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]   # li, met1 .. met5
CUT = [MCON, (68, 44), (69, 44), (70, 44), (71, 44)]            # cut from METAL[k] to METAL[k + 1]
CUT_SIZE = [0.17, 0.15, 0.2, 0.2, 0.8]
PAD = [0.33, 0.32, 0.37, 0.5, 0.5, 1.6]                          # smallest pad of each metal
PAD_UNDER_VIA4 = 1.18
M1, M2, M3, M4, M5 = 1, 2, 3, 4, 5

# device row rules
CONTACT_TO_GATE = 0.25                  # contact centre to gate edge
HEAD = 0.32                             # gate contact centre above the diffusion (0.235 to p+)
TRACK_PITCH, TRACK_W = 0.7, 0.32
STRAP_PITCH, STRAP_W = 0.9, 0.4
KINDS = {  # implant and marks: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, nfet_03v3_nvt, taps
    "nfet": (NSDM, ()),
    "lvt": (NSDM, (LVTN,)),
    "pfet": (PSDM, ()),
    "hvt": (PSDM, (HVTP,)),
    "nvt": (NSDM, (LVTN, HVNTM)),   # inside thick oxide (HVI), each gate under LVID
    "ptap": (PSDM, ()),
    "ntap": (NSDM, ()),
}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, w, h=None):
        h = w if h is None else h
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def wire(self, level, x0, y0, x1, y1, width):
        """A straight strap on METAL[level], horizontal or vertical."""
        if abs(y1 - y0) < 1e-9:
            self.box(METAL[level], min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
        else:
            self.box(METAL[level], x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)

    def stack(self, x, y, low, high):
        """A via stack from METAL[low] to METAL[high], with a pad on every metal it touches."""
        for level in range(low, high + 1):
            pad = PAD_UNDER_VIA4 if level == M4 and high == M5 else PAD[level]
            self.centred(METAL[level], x, y, pad)
            if level < high:
                self.centred(CUT[level], x, y, CUT_SIZE[level])

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=5))


def cuts(start, stop, size, space):
    """Centres of as many cuts of a size as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / (size + space) + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * (size + space) / 2
    return [first + k * (size + space) for k in range(count)]


def contact_column(cv, x, y0, y1):
    """Diffusion or tap contacts from y0 to y1 (the diffusion's edges), up to a met1 column; returns the met1 span."""
    licons = cuts(y0 + 0.12, y1 - 0.12, 0.17, 0.17)
    for y in licons:
        cv.centred(LICON, x, y, 0.17)
    cv.box(LI, x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
    mcons = cuts(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.19)
    for y in mcons:
        cv.centred(MCON, x, y, 0.17)
    return mcons[0] - 0.145, mcons[-1] + 0.145


class Row:
    """Islands of diffusion side by side, their tops aligned. An island is (kind, w, l, items): items
    alternate source/drain nets and gates, a gate a net or (net, l); a tap's items are its net.
    Each source/drain net gets a met2 track below the row and each gate net one above; the row
    hangs from `ceiling` or stands on `floor`. A track spans its own contacts until reach() extends it;
    `order` sets the order of the tracks of the nets it names, outward from the row."""

    def __init__(self, cv, x, islands, ceiling=None, floor=None, order=()):
        self.cv, self.columns, self.heads, self.span = cv, {}, {}, {}
        sd_nets, gate_nets = [], []
        for kind, w, l, items in islands:
            for k, item in enumerate([items] if kind.endswith("tap") else items):
                net = item[0] if isinstance(item, tuple) else item
                (gate_nets if k % 2 else sd_nets).append(net)
        rank = {net: k for k, net in enumerate(order)}
        sd_nets = sorted(dict.fromkeys(sd_nets), key=lambda net: rank.get(net, len(rank)))
        gate_nets = sorted(dict.fromkeys(gate_nets), key=lambda net: rank.get(net, len(rank) + (net == "VSS")))
        tallest = max(island[1] for island in islands)
        if ceiling is not None:
            top = ceiling - (HEAD + (len(gate_nets) - 1) * TRACK_PITCH + TRACK_W / 2)
        else:
            top = floor + TRACK_W / 2 + (len(sd_nets) - 1) * TRACK_PITCH + 0.55 + tallest
        bottom = top - tallest
        self.top = top
        self.sd = {net: bottom - 0.55 - k * TRACK_PITCH for k, net in enumerate(sd_nets)}
        self.gate = {net: top + HEAD + k * TRACK_PITCH for k, net in enumerate(gate_nets)}
        high_voltage = any(island[0] == "nvt" for island in islands)
        gap = 0.5 if high_voltage else 0.4
        placed, cursor = [], x
        for kind, w, l, items in islands:
            start = cursor + (gap if placed else 0)
            if kind.endswith("tap"):
                cursor = start + 0.5
                cv.box(TAP, start, top - w, cursor, top)
                self.columns.setdefault(items, []).append((start + 0.25, contact_column(cv, start + 0.25, top - w, top)))
            else:
                cursor = self.mos(kind, w, l, items, start)
            placed.append((kind, start, cursor))
        self.x1 = cursor
        # implants out to the middle of each gap, over the whole row's height
        for k, (kind, start, stop) in enumerate(placed):
            left_edge = (placed[k - 1][2] + start) / 2 if k else start - 0.2
            right_edge = (stop + placed[k + 1][1]) / 2 if k + 1 < len(placed) else stop + 0.2
            cv.box(KINDS[kind][0], left_edge, bottom - 0.2, right_edge, top + 0.2)
        for mark, grow in ((LVTN, 0.18), (HVNTM, 0.185), (HVTP, 0.18)):
            marked = [one for one in placed if mark in KINDS[one[0]][1]]
            if marked:
                cv.box(mark, marked[0][1] - grow, bottom - grow, marked[-1][2] + grow, top + grow)
        self.y0 = min(self.sd.values()) - TRACK_W / 2
        self.y1 = max(self.gate.values()) + TRACK_W / 2
        if high_voltage:
            cv.box(HVI, x - 0.6, bottom - 0.6, self.x1 + 0.6, top + 0.9)
            self.y1 = max(self.y1, top + 0.9)
        if any(one[0] in ("pfet", "hvt") for one in placed):
            cv.box(NWELL, x - 0.4, bottom - 0.4, self.x1 + 0.4, top + 0.4)
        for net, places in self.columns.items():
            y = self.sd[net]
            for cx, (m0, m1) in places:
                cv.box(METAL[M1], cx - 0.145, y - 0.16, cx + 0.145, m1)
                cv.centred(CUT[M1], cx, y, 0.15)
            self.span[net, y] = [min(cx for cx, _ in places) - 0.3, max(cx for cx, _ in places) + 0.3]
        yc = top + HEAD
        ends = [cx + side * width / 2 for places in self.heads.values() for cx, width in places for side in (-1, 1)]
        cv.box(NPC, min(ends) - 0.1, yc - 0.185, max(ends) + 0.1, yc + 0.185)
        for net, places in self.heads.items():
            y = self.gate[net]
            for cx, width in places:
                cv.box(METAL[M1], cx - width / 2, yc - 0.16, cx + width / 2, yc + 0.16)
                cv.box(METAL[M1], cx - 0.16, yc - 0.16, cx + 0.16, y + 0.16)
                cv.centred(CUT[M1], cx, y, 0.15)
            self.span[net, y] = [min(cx for cx, _ in places) - 0.3, max(cx for cx, _ in places) + 0.3]
        for (net, y), (x0, x1) in self.span.items():
            cv.box(METAL[M2], x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

    def mos(self, kind, w, l, items, start):
        cv, top = self.cv, self.top
        x = start + 0.145
        for k, item in enumerate(items):
            if k % 2 == 0:
                self.columns.setdefault(item, []).append((x, contact_column(cv, x, top - w, top)))
                x += CONTACT_TO_GATE
                continue
            net, length = item if isinstance(item, tuple) else (item, l)
            cv.box(POLY, x, top - w - 0.13, x + length, top)
            self.gate_head(net, x + length / 2, length)
            if kind == "nvt":
                cv.box(LVID, x - 0.1, top - w - 0.1, x + length + 0.1, top + 0.1)
            x += length + CONTACT_TO_GATE
        x += 0.145 - CONTACT_TO_GATE
        cv.box(DIFF, start, top - w, x, top)
        return x

    def gate_head(self, net, cx, length):
        cv, yc = self.cv, self.top + HEAD
        width = max(length, 0.27)
        cv.box(POLY, cx - width / 2, yc - 0.165, cx + width / 2, yc + 0.165)
        cv.box(POLY, cx - length / 2, self.top, cx + length / 2, yc)
        licons = cuts(cx - width / 2 + 0.05, cx + width / 2 - 0.05, 0.17, 0.17)
        for x in licons:
            cv.centred(LICON, x, yc, 0.17)
        li0, li1 = licons[0] - 0.165, licons[-1] + 0.165
        cv.box(LI, li0, yc - 0.085, li1, yc + 0.085)
        for x in cuts(li0, li1, 0.17, 0.19):
            cv.centred(MCON, x, yc, 0.17)
        self.heads.setdefault(net, []).append((cx, max(li1 - li0, 0.32)))

    def track(self, net):
        return self.sd[net] if net in self.sd else self.gate[net]

    def reach(self, net, x):
        """Extend a net's tracks to x, for a strap there; returns their heights."""
        ys = []
        for (name, y), (x0, x1) in self.span.items():
            if name == net:
                if x < x0 + 0.3 or x > x1 - 0.3:
                    self.cv.box(METAL[M2], min(x0, x - 0.3), y - TRACK_W / 2, max(x1, x + 0.3), y + TRACK_W / 2)
                    self.span[name, y] = [min(x0, x - 0.3), max(x1, x + 0.3)]
                ys.append(y)
        return ys


def strap(cv, x, rows, net, level=M3):
    """A vertical strap at x joining the tracks of a net in several rows."""
    ys = [y for row in rows for y in row.reach(net, x)]
    for y in ys:
        cv.stack(x, y, M2, level)
    cv.wire(level, x, min(ys), x, max(ys), STRAP_W)
    return min(ys), max(ys)


def abba(count):
    """A, B, B, A, A, B, B, A, ... for count places."""
    return ["AB"[(k + 1) // 2 % 2] for k in range(count)]


def interleave(units, tail_a, tail_b, source, gate):
    """Single-finger units of two devices in the order ABBA ABBA ...: an A and a B share a
    source, two of one device share its tail."""
    letters, tails = abba(2 * units), {"A": tail_a, "B": tail_b}
    items = [tails[letters[0]]]
    for k, letter in enumerate(letters):
        items += [gate, source if k % 2 == 0 else tails[letter]]
    return items


def cascode_islands(units, out_a, tail_a, out_b, tail_b, gate):
    """Cascodes in the same ABBA order as their mirror units: runs of one device share its tail."""
    runs, islands = [], []
    for letter in abba(2 * units):
        if runs and runs[-1][0] == letter:
            runs[-1][1] += 1
        else:
            runs.append([letter, 1])
    for k, (letter, count) in enumerate(runs):
        out, tail = (out_a, tail_a) if letter == "A" else (out_b, tail_b)
        items = [out, gate, tail, gate, out] if count == 2 else [out, gate, tail] if k == 0 else [tail, gate, out]
        islands.append(("nfet", CASCODE_W, CASCODE_L, items))
    return islands


def dummy(kind, w, l):
    return (kind, w, l, ["VSS", "VSS", "VSS"])


def stack_rows(cv, specs, gap=0.8, order=(), x=0.0):
    """Rows one under the other on a common centre line, each hanging `gap` below the one above;
    the widest starts at x."""
    widths = [Row(Canvas("trial"), 0.0, spec, ceiling=0.0).x1 for spec in specs]
    rows, ceiling = [], 0.0
    for spec, width in zip(specs, widths):
        rows.append(Row(cv, snap(x + (max(widths) - width) / 2), spec, ceiling=ceiling, order=order))
        ceiling = rows[-1].y0 - gap
    return rows


def straps(cv, rows, nets, labelled):
    x = max(row.x1 for row in rows) + 1.2
    for net in nets:
        y0, y1 = strap(cv, x, rows, net)
        if net in labelled:
            cv.label(M3, net, x, (y0 + y1) / 2)
        x += STRAP_PITCH
    return x


# --- raikol_sink -------------------------------------------------------------------------------

def floor_diode(fingers):
    """Fingers of the floor diode (W 0.42 / L 1), drains on the clamp's gate, sources on the tail."""
    items = ["floor_tail"]
    for k in range(fingers):
        items += ["clamp_gate", "clamp_gate" if k % 2 == 0 else "floor_tail"]
    return items


def sink():
    cv = Canvas("raikol_sink")
    nets = ["VSS", "NB", "NC", "COL", "reference_tail", "column_tail", "enable_n", "BIAS_EN", "cascode_feed",
            "VDD", "VDD_PIX", "clamp_gate", "clamp_drain", "floor_tail", "floor_top", "enable_pix_n"]
    half = FLOOR_FINGERS // 2
    pixel, pfets, small, floor_a, floor_b, cascodes, mirror = stack_rows(cv, [
        # the floor reference's switch and its enable complement, in VDD_PIX's own n-well
        [("ntap", 2.0, 0, "VDD_PIX"),
         ("pfet", 0.42, 0.5, ["enable_pix_n", "BIAS_EN", "VDD_PIX"]),
         ("hvt", 4.0, 0.15, ["VDD_PIX", "enable_pix_n", "floor_top"]),
         ("ntap", 2.0, 0, "VDD_PIX")],
        [("ntap", 2.0, 0, "VDD"),
         ("pfet", 2.0, 2.0, ["cascode_feed", "cascode_feed", "VDD", "cascode_feed", "NC"]),
         ("pfet", 1.0, 0.5, ["enable_n", "BIAS_EN", "VDD"]),
         ("pfet", 0.42, 0.5, ["cascode_feed", "BIAS_EN", "VDD"]),
         ("pfet", 0.5, 4.0, ["clamp_gate", "cascode_feed", "VDD"]),
         ("ntap", 2.0, 0, "VDD")],
        [("ptap", 4.0, 0, "VSS"),
         ("nfet", 0.42, 0.5, ["enable_n", "BIAS_EN", "VSS", "enable_n", "NB"]),
         ("nfet", 0.42, 0.5, ["NC", "enable_n", "VSS", ("PRE", 2.0), "COL"]),
         ("nfet", 0.42, 0.5, ["clamp_gate", "enable_n", "VSS", "BIAS_EN", "enable_pix_n"]),
         ("nfet", 1.2, 2.0, ["cascode_feed", "NB", "VSS"]),
         ("nfet", 0.42, 0.5, ["floor_tail", "enable_pix_n", "VSS"]),
         ("nfet", 0.5, 4.0, ["NC", "NC", "VSS"]),
         ("lvt", 0.42, 0.15, ["VDD", "SHR", "clamp_drain"]),     # beside the other lvt: one LVTN mark
         ("lvt", 4.0, 0.5, ["IREF", "BIAS_EN", "NB"]),
         ("ptap", 4.0, 0, "VSS")],
        # floor reference: the reference device beside the first half of the diode's fingers
        [("ptap", 0.42, 0, "VSS"),
         ("nfet", 0.42, 1.0, ["floor_top", "floor_top"] + floor_diode(half)),
         ("ptap", 0.42, 0, "VSS")],
        [("ptap", 0.42, 0, "VSS"),
         ("nfet", 0.42, 1.0, floor_diode(half)),
         ("ptap", 0.42, 0, "VSS")],
        [("ptap", CASCODE_W, 0, "VSS"), dummy("nfet", CASCODE_W, CASCODE_L),
         *cascode_islands(SINK_UNITS, "NB", "reference_tail", "COL", "column_tail", "NC"),
         dummy("nfet", CASCODE_W, CASCODE_L),
         ("nfet", CLAMP_W, CLAMP_L, ["clamp_drain", "clamp_gate", "COL", "clamp_gate", "clamp_drain"]),
         ("ptap", CASCODE_W, 0, "VSS")],
        [("ptap", MIRROR_W, 0, "VSS"), dummy("nfet", MIRROR_W, MIRROR_L),
         ("nfet", MIRROR_W, MIRROR_L, interleave(SINK_UNITS, "reference_tail", "column_tail", "VSS", "NB")),
         dummy("nfet", MIRROR_W, MIRROR_L),
         ("nfet", MIRROR_W, MIRROR_L, ["floor_tail", "NB", "VSS"]),
         ("ptap", MIRROR_W, 0, "VSS")]])
    rows = [pixel, pfets, small, floor_a, floor_b, cascodes, mirror]
    straps(cv, rows, nets, ["VSS", "NB", "NC", "COL", "BIAS_EN"])
    for net, row in (("VDD", pfets), ("IREF", small), ("PRE", small), ("SHR", small), ("VDD_PIX", pixel)):
        cv.label(M2, net, row.span[net, row.track(net)][0] + 0.2, row.track(net))
    return cv


# --- raikol_buffers ----------------------------------------------------------------------------

def follower_items():
    """Pairs of fingers sharing a source, in the order ABBA ..., drains on the cascode's VD."""
    items = ["VD"]
    for letter in abba(FOLLOWER_FINGERS):
        gate, source = ("VR", "OUTR") if letter == "A" else ("VS", "OUTS")
        items += [gate, source, gate, "VD"]
    return items


def cascode_items():
    """The drain cascode's fingers, drains on VDD at both ends, gates on VDD_PIX."""
    items = ["VDD"]
    for k in range(DRAIN_CASCODE_FINGERS):
        items += ["VDD_PIX", "VD" if k % 2 == 0 else "VDD"]
    return items


def buffers():
    cv = Canvas("raikol_buffers")
    finger = FOLLOWER_W / FOLLOWER_FINGERS
    nets = ["VSS", "VD", "OUTR", "OUTS", "SINKR", "SINKS"]
    cascode, followers, enables, mirror = stack_rows(cv, [
        [("ptap", DRAIN_CASCODE_W, 0, "VSS"),
         ("nvt", DRAIN_CASCODE_W, DRAIN_CASCODE_L, cascode_items()),
         ("ptap", DRAIN_CASCODE_W, 0, "VSS")],
        [("ptap", finger, 0, "VSS"), dummy("nvt", finger, FOLLOWER_L),
         ("nvt", finger, FOLLOWER_L, follower_items()),
         dummy("nvt", finger, FOLLOWER_L), ("ptap", finger, 0, "VSS")],
        [("ptap", ENABLE_W, 0, "VSS"),
         ("nfet", ENABLE_W, ENABLE_L, ["SINKR", "EN", "OUTR"]),
         ("nfet", ENABLE_W, ENABLE_L, ["OUTS", "EN", "SINKS"]),
         ("ptap", ENABLE_W, 0, "VSS")],
        [("ptap", MIRROR_W, 0, "VSS"), dummy("nfet", MIRROR_W, MIRROR_L),
         ("nfet", MIRROR_W, MIRROR_L, interleave(BUFFER_UNITS, "SINKR", "SINKS", "VSS", "NB")),
         dummy("nfet", MIRROR_W, MIRROR_L), ("ptap", MIRROR_W, 0, "VSS")]],
        # VD between the two sides; VDD next to the cascode, VD between it and the hold nodes
        order=["VR", "VSS", "VS", "OUTR", "VDD", "VD", "OUTS"])
    rows = [cascode, followers, enables, mirror]
    straps(cv, rows, nets, ["VSS", "OUTR", "OUTS"])
    for net, row in (("VDD", cascode), ("VDD_PIX", cascode), ("VR", followers), ("VS", followers),
                     ("EN", enables), ("NB", mirror)):
        cv.label(M2, net, row.span[net, row.track(net)][0] + 0.2, row.track(net))
    return cv


# --- raikol_sh ---------------------------------------------------------------------------------

# the pull-up's gate circuit
GATE_L = 0.15                           # fast switches
DETECT_W, DETECT_L = 1.0, 0.25          # fast line detector, lvt
LIMITER_L = 6.0                         # pfet that slows the pull-up's turn-on
DELAY_W, DELAY_L = 3.0, 2.0             # MOS capacitor fingers on the delay node


def switch():
    """The reset T-switch and its pull-up's gate, centred on x = 0 and standing on y = 0."""
    cv = Canvas("raikol_sh_switch")
    natives = Row(cv, -5.0, [
        ("ptap", SWITCH_W, 0, "VSS"),
        ("nvt", SWITCH_W, SWITCH_L, ["COL", "SHR", "MIDR", "SHR", "VR"]),
        ("ptap", SWITCH_W, 0, "VSS")], floor=0.0, order=["VR", "VSS", "COL", "MIDR"])
    pfets = Row(cv, -7.0, [
        ("ntap", 1.0, 0, "VDD_PIX"),
        ("pfet", PULLUP_W, PULLUP_L, ["MIDR", "PUR", "VDD_PIX"]),
        ("hvt", NAND_P_W, GATE_L, ["VDD_PIX", "OFFR", "PUR", "LOWR", "VDD_PIX"]),
        ("pfet", PULLUP_W, 0, ["VDD_PIX", ("VSS", LIMITER_L), "LIMR", ("SHR", GATE_L), "OFFR"]),
        ("pfet", PULLUP_W, 0, ["LIMR", ("SHR", GATE_L), "LOWR"]),
        ("ntap", 1.0, 0, "VDD_PIX")], floor=natives.y1 + 1.2)
    nfets = Row(cv, -7.0, [
        ("ptap", DELAY_W, 0, "VSS"),
        ("nfet", PULLUP_W, 0, ["OFFR", ("SHR", GATE_L), "VSS", ("LOWR", GATE_L), "STACKR", ("OFFR", 1.0), "PUR"]),
        ("lvt", DETECT_W, DETECT_L, ["VSS", "SHR", "LOWR"]),
        ("nfet", DELAY_W, DELAY_L, ["VSS", "OFFR", "VSS", "OFFR", "VSS"]),
        ("ptap", DELAY_W, 0, "VSS")], floor=pfets.y1 + 1.2)
    rows = [natives, pfets, nfets]
    x = max(row.x1 for row in rows) + 1.5
    for net in ("MIDR", "SHR", "OFFR", "PUR", "LOWR"):
        strap(cv, x, [row for row in rows if net in row.sd or net in row.gate], net)
        x += STRAP_PITCH
    return cv, natives, rows


def mim_unit(cv, x0, y0, arm=0.5):
    """A cap_mim_m3_1 unit whose top plate is reached through a met4 cross of via3 rows: met4
    over the whole plate would add its overlap with the met3 plate to the extracted node."""
    cv.box(CAPM, x0, y0, x0 + MIM_SIDE, y0 + MIM_SIDE)
    xc, yc, edge = x0 + MIM_SIDE / 2, y0 + MIM_SIDE / 2, MIM_SIDE / 2 - 0.235
    grid = [0.4 * k for k in range(-int((edge - 0.165) / 0.4), int((edge - 0.165) / 0.4) + 1)]
    for dx in grid:
        for dy in grid:
            if min(abs(dx), abs(dy)) <= arm / 2 - 0.165:
                cv.centred(CUT[M3], xc + dx, yc + dy, 0.2)
    cv.centred(METAL[M4], xc, yc, arm, 2 * edge)
    cv.centred(METAL[M4], xc, yc, 2 * edge, arm)


class Turned(Canvas):
    """Draws on another canvas turned half a turn about the centre of a width x height box."""

    def __init__(self, canvas, width, height):
        self.cell, self.width, self.height = canvas.cell, width, height

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, self.width - x0, self.height - y0, self.width - x1, self.height - y1)

    def label(self, level, text, x, y):
        super().label(level, text, self.width - x, self.height - y)


def shield(cv, x0, y0, x1, y1):
    """A VSS met4 shield tied down to the met3 plate."""
    cv.wire(M4, x0, y0, x1, y1, 0.4)
    for t in cuts(0, math.hypot(x1 - x0, y1 - y0), 0.2, 1.0):
        f = t / max(math.hypot(x1 - x0, y1 - y0), 1e-9)
        cv.centred(CUT[M3], x0 + f * (x1 - x0), y0 + f * (y1 - y0), 0.2)


def sample_hold():
    """Hold capacitors in HOLD_PATTERN. Each node is strapped by the same code, VS on a canvas
    turned about the array's centre: VR's upper units hang from a bus to the north, and a line
    down the gap left of the centre pair reaches its lower pair, joined across the centre. No
    strap crosses the other node's, and VSS shields stand where a strap passes the other's units."""
    top = Canvas("raikol_sh")
    space, lane, plate = 1.2, 2.6, 2.0          # gaps between units; the two with a line are wider
    columns = len(HOLD_PATTERN[0])
    assert len(HOLD_PATTERN) == 2 and columns % 2 == 0
    near, far = columns // 2 - 1, columns // 2   # the centre pair
    xs = [0.0]
    for col in range(1, columns):
        xs.append(xs[-1] + MIM_SIDE + (lane if col in (near, far + 1) else space))
    width, height = xs[-1] + MIM_SIDE, 2 * MIM_SIDE + space
    cx, cy = width / 2, height / 2
    bus, tab_y, line = height + plate, MIM_SIDE / 2, xs[near] - lane / 2
    # VSS bottom plate under all units
    top.box(METAL[M3], -plate, -plate, width + plate, height + plate)
    for row in range(2):
        for col in range(columns):
            mim_unit(top, xs[col], row * (MIM_SIDE + space))

    sw, natives, switch_rows = switch()
    base = bus + 2.0
    hold = natives.reach("VR", 0.0)[0] + base
    for node, letter in (("VR", "A"), ("VS", "B")):
        cv = top if node == "VR" else Turned(top, width, height)
        # this node's units, seen from its own side: its bus row is the upper one
        mine = [(col, row) for row, letters in enumerate(reversed(HOLD_PATTERN))
                for col, one in enumerate(letters) if one == letter]
        if node == "VS":
            mine = [(columns - 1 - col, 1 - row) for col, row in mine]
        lower = sorted(col for col, row in mine if row == 0)
        assert lower and lower[0] == near and set(lower) <= {near, far}, f"{node}: no strap drawn for {lower}"
        stubs = [xs[col] + MIM_SIDE / 2 for col, row in mine if row == 1]
        for x in stubs:
            cv.wire(M4, x, height - 0.3, x, bus, 0.5)
        cv.wire(M4, min(stubs + [line, cx]), bus, max(stubs + [line, cx]), bus, 0.5)
        cv.wire(M4, line, tab_y, line, bus, 0.5)
        cv.wire(M4, line, tab_y, xs[near] + 0.5, tab_y, 0.5)
        if far in lower:
            cv.wire(M4, xs[near] + MIM_SIDE - 0.5, tab_y, xs[far] + 0.5, tab_y, 0.5)
        # shields: under the bus and beside the line, where the other node's units are
        others = [col for col in range(columns) if (col, 1) not in mine]
        for col in others:
            if col - 1 not in others:
                end = next(k for k in range(col, columns) if k + 1 not in others)
                shield(cv, xs[col] - 0.3, height + 0.6, xs[end] + MIM_SIDE + 0.3, height + 0.6)
        if (near, 1) not in mine:
            shield(cv, line + 0.75, MIM_SIDE + 0.3, line + 0.75, height + 0.6)
        if (near - 1, 0) not in mine:
            shield(cv, line - 0.75, 0.0, line - 0.75, MIM_SIDE)
        # the switch above the bus, and the hold node's drop from its track
        cv.stack(cx, hold, M2, M4)
        cv.wire(M4, cx, bus, cx, hold, 0.5)
        cv.label(M4, node, cx, bus)
    top.cell.add(gdstk.Reference(sw.cell, (cx, base)))
    top.cell.add(gdstk.Reference(sw.cell, (cx, height - base), rotation=math.pi))

    # ties between the two switches: VSS from the plate's west edge, COL further out, VDD_PIX on the east
    def tracks(net, x):
        found = [y + base for row in switch_rows for y in row.reach(net, x - cx)]
        for row in switch_rows:
            row.reach(net, cx - x)   # the turned switch's side
        return found + [height - y for y in found]
    for x, net in ((-plate + 0.2, "VSS"), (-plate - 0.9, "COL"), (width + plate + 0.9, "VDD_PIX")):
        ys = tracks(net, x)
        for y in ys:
            top.stack(x, y, M2, M3)
        top.wire(M3, x, min(ys), x, max(ys), STRAP_W)
    top.label(M3, "VSS", -plate / 2, -plate / 2)
    top.label(M3, "COL", -plate - 0.9, cy)
    top.label(M3, "VDD_PIX", width + plate + 0.9, cy)
    control = cx + natives.span["SHR", natives.gate["SHR"]][0] + 0.2, natives.gate["SHR"] + base
    top.label(M2, "SHR", *control)
    top.label(M2, "SHS", width - control[0], height - control[1])
    top.cell.flatten()
    return top


# --- raikol_bias -------------------------------------------------------------------------------

BIAS_FLOOR_HALF = 16                    # floor diode fingers a row
BUS_PITCH, BUS_W = 0.6, 0.4
# The bias sits BIAS_X from the group's left edge, its ports in the bus band's free windows of
# strips 2 and 4, clear of the strips' tracks; IREF leaves on met4 beside strip 2's outputs.
BIAS_X = 8.0
BIAS_PORTS = {"VSS": 31.6, "VDD_PIX": 32.5, "FLOOR": 33.4, "BIAS_EN": 34.3, "IREF": 35.5,
              "NB": 57.6, "NC": 58.5, "VDD": 59.4}


def diode_fingers(count):
    """Floor diode fingers (W 0.42 / L 1) in pairs sharing a drain on FLOOR, sources on the tail."""
    items = ["floor_tail"]
    for k in range(count):
        items += ["FLOOR", "FLOOR" if k % 2 == 0 else "floor_tail"]
    return items


def bias_columns():
    """Three stacks of rows, left to right: the floor replica, the cascode bias with the enables
    and the reference input, and the reference stack."""
    floor = [
        # VDD_PIX's own n-well: the floor switch and its enable complement
        [("ntap", 2.0, 0, "VDD_PIX"),
         ("pfet", 0.42, 0.5, ["enable_pix_n", "BIAS_EN", "VDD_PIX"]),
         ("hvt", 4.0, 0.15, ["VDD_PIX", "enable_pix_n", "floor_top"]),
         ("ntap", 2.0, 0, "VDD_PIX")],
        [("ptap", 0.42, 0, "VSS"),
         ("nfet", 0.42, 0.5, ["floor_tail", "enable_pix_n", "VSS", "BIAS_EN", "enable_pix_n"]),
         ("ptap", 0.42, 0, "VSS")],
        # the reference beside the first half of the diode's fingers, a dummy at each end
        [("ptap", 0.42, 0, "VSS"),
         ("nfet", 0.42, 1.0, ["floor_top", "VSS", "floor_top", "floor_top"] + diode_fingers(BIAS_FLOOR_HALF)
          + ["VSS", "floor_tail"]),
         ("ptap", 0.42, 0, "VSS")],
        [("ptap", 0.42, 0, "VSS"),
         ("nfet", 0.42, 1.0, ["floor_tail", "VSS"] + diode_fingers(BIAS_FLOOR_HALF) + ["VSS", "floor_tail"]),
         ("ptap", 0.42, 0, "VSS")]]
    cascode_bias = [
        [("ntap", 2.0, 0, "VDD"),
         ("pfet", 2.0, 2.0, ["cascode_feed", "VDD", "cascode_feed", "cascode_feed", "VDD", "cascode_feed", "NC",
                             "VDD", "NC"]),
         ("pfet", 1.0, 0.5, ["enable_n", "BIAS_EN", "VDD"]),
         ("pfet", 0.42, 0.5, ["cascode_feed", "BIAS_EN", "VDD"]),
         ("pfet", 0.5, 4.0, ["FLOOR", "cascode_feed", "VDD"]),
         ("ntap", 2.0, 0, "VDD")],
        [("ptap", 4.0, 0, "VSS"),
         ("nfet", 0.42, 0.5, ["enable_n", "BIAS_EN", "VSS", "enable_n", "NB"]),
         ("nfet", 0.42, 0.5, ["NC", "enable_n", "VSS", "enable_n", "FLOOR"]),
         ("nfet", 1.2, 2.0, ["cascode_feed", "NB", "VSS"]),
         ("nfet", 0.5, 4.0, ["NC", "NC", "VSS"]),
         ("lvt", 4.0, 0.5, ["IREF", "BIAS_EN", "NB"]),
         ("ptap", 4.0, 0, "VSS")]]
    # the two reference units share their tail, the floor's mirror unit beside them
    reference = [
        [("ptap", CASCODE_W, 0, "VSS"),
         ("nfet", CASCODE_W, CASCODE_L, ["NB", "VSS", "NB", "NC", "reference_tail", "NC", "NB", "VSS", "NB"]),
         ("ptap", CASCODE_W, 0, "VSS")],
        [("ptap", MIRROR_W, 0, "VSS"),
         ("nfet", MIRROR_W, MIRROR_L, ["VSS", "VSS", "VSS", "NB", "reference_tail", "NB", "VSS", "NB", "floor_tail",
                                       "VSS", "floor_tail"]),
         ("ptap", MIRROR_W, 0, "VSS")]]
    return [floor, cascode_bias, reference]


def origin(cv, dx, dy):
    """Moves a drawn canvas by dx, dy."""
    for polygon in cv.cell.polygons:
        polygon.translate(dx, dy)
    for label in cv.cell.labels:
        label.origin = (snap(label.origin[0] + dx), snap(label.origin[1] + dy))


def island_nets(island):
    kind, _, _, items = island
    if kind.endswith("tap"):
        return [items]
    return [item[0] if isinstance(item, tuple) else item for item in items]


def row_nets(rows):
    return {net for row in rows for net, _ in row.span}


def bias():
    """raikol_bias: the stacks side by side under a band of met2 buses, each net on a met3 strap
    at the right of its stack. Each port rises from its bus to the top edge at its place in
    BIAS_PORTS, in the group's coordinates."""
    cv = Canvas("raikol_bias")
    columns = bias_columns()
    everywhere = [{net for spec in specs for island in spec for net in island_nets(island)} for specs in columns]
    stacks, x = [], 0.0
    for k, specs in enumerate(columns):
        rows = stack_rows(cv, specs, x=x)
        others = set().union(*(nets for j, nets in enumerate(everywhere) if j != k))
        nets = sorted(row_nets(rows), key=lambda net: (net not in BIAS_PORTS, net))
        tracks = {net: sum(name == net for row in rows for name, _ in row.span) for net in nets}
        joined = [net for net in nets if tracks[net] > 1 or net in BIAS_PORTS or net in others]
        x0 = max(row.x1 for row in rows) + 1.2
        stacks.append((rows, {net: x0 + k * STRAP_PITCH for k, net in enumerate(joined)}))
        x = x0 + (len(joined) - 1) * STRAP_PITCH + 1.5
    left = cv.cell.bounding_box()[0][0]
    places = {net: snap(place - BIAS_X + left) for net, place in BIAS_PORTS.items()}
    straps_x = [sx for _, xs in stacks for sx in xs.values()]
    assert all(abs(place - sx) > STRAP_PITCH - 0.01 for place in places.values() for sx in straps_x), "port on a strap"
    shared = list(BIAS_PORTS) + sorted({net for _, xs in stacks for net in xs
                                         if net not in BIAS_PORTS and sum(net in xs for _, xs in stacks) > 1})
    bus = {net: 0.8 + k * BUS_PITCH for k, net in enumerate(shared)}
    top = 0.8 + len(shared) * BUS_PITCH
    for rows, xs in stacks:
        for net, sx in xs.items():
            ys = [y for row in rows for y in row.reach(net, sx)]
            for y in ys:
                cv.stack(sx, y, M2, M3)
            if net in bus:
                cv.stack(sx, bus[net], M2, M3)
            cv.wire(M3, sx, min(ys), sx, bus.get(net, max(ys)), STRAP_W)
    for net, y in bus.items():
        spots = [xs[net] for _, xs in stacks if net in xs] + ([places[net]] if net in places else [])
        cv.wire(M2, min(spots), y, max(spots), y, BUS_W)
    for net, place in places.items():
        cv.stack(place, bus[net], M2, M3)
        cv.box(METAL[M3], place - STRAP_W / 2, bus[net] - STRAP_W / 2, place + STRAP_W / 2, top)
        cv.label(M3, net, place, top - 0.2)
    (x0, y0), _ = cv.cell.bounding_box()
    origin(cv, -x0, -y0)
    return cv


def main(folder="build/gds"):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for canvas in (sink(), sample_hold(), buffers(), bias()):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(canvas.cell)
        library.write_gds(out / f"{canvas.cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
