"""Raikol core layout: raikol_sink, raikol_sh, raikol_buffers, raikol_bias and the group of eight, drawn with gdstk."""

import math
import sys
from pathlib import Path

import gdstk

# unit sizes and counts
MIRROR_W, MIRROR_L = 3.0, 2.0           # sink and buffer-sink mirror unit
CASCODE_W, CASCODE_L = 4.0, 1.0         # sink cascode unit
SINK_UNITS = 2                          # reference units, and column units
CLAMP_W, CLAMP_L = 3.2, 0.25             # anti-eclipse clamp finger: two pixel followers
CLAMP_SWITCH_W, CLAMP_SWITCH_L = 0.42, 0.15   # the clamp's lvt switch on SHR
PRECHARGE_W, PRECHARGE_L = 0.42, 2.0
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
HOLD_ORDER = "RSSRSRRS"                 # MIM units top to bottom; R on VR, S on VS
MIM_W, MIM_L = 10.4, 11.64              # 2 fF/um2 x 121.1 + 0.19 fF/um x 44.1 = 0.250 pF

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

    def __init__(self, cv, x, islands, ceiling=None, floor=None, order=(), top=None, tracks=True, joined=()):
        """top: the diffusion's top edge, in place of ceiling or floor. tracks=False draws the devices
        and their contacts only (met1 on each contact column and gate head), for routing by hand.
        joined: gate nets whose adjacent heads in an island share one poly bar and one contact, on the
        first head of each run, or on the last where joined maps the net to "last"."""
        joined = joined if isinstance(joined, dict) else dict.fromkeys(joined, "first")
        self.cv, self.columns, self.heads, self.span, self.joined = cv, {}, {}, {}, joined
        sd_nets, gate_nets = [], []
        for kind, w, l, items in islands:
            for k, item in enumerate([items] if kind.endswith("tap") else items):
                net = item[0] if isinstance(item, tuple) else item
                (gate_nets if k % 2 else sd_nets).append(net)
        rank = {net: k for k, net in enumerate(order)}
        sd_nets = sorted(dict.fromkeys(sd_nets), key=lambda net: rank.get(net, len(rank)))
        gate_nets = sorted(dict.fromkeys(gate_nets), key=lambda net: rank.get(net, len(rank) + (net == "VSS")))
        tallest = max(island[1] for island in islands)
        if top is not None:
            pass
        elif ceiling is not None:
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
        self.y1 = max(self.gate.values(), default=top) + TRACK_W / 2
        if high_voltage:
            cv.box(HVI, x - 0.6, bottom - 0.6, self.x1 + 0.6, top + 0.9)
            self.y1 = max(self.y1, top + 0.9)
        if any(one[0] in ("pfet", "hvt") for one in placed):
            cv.box(NWELL, x - 0.4, bottom - 0.4, self.x1 + 0.4, top + 0.4)
        self.yc = top + HEAD
        if not tracks:
            for places in self.columns.values():
                for cx, (m0, m1) in places:
                    cv.box(METAL[M1], cx - 0.145, m0, cx + 0.145, m1)
            for places in self.heads.values():
                for cx, width in places:
                    cv.box(METAL[M1], cx - width / 2, self.yc - 0.16, cx + width / 2, self.yc + 0.16)
            yc = self.yc
            ends = [cx + side * width / 2 for places in self.heads.values() for cx, width in places for side in (-1, 1)]
            if ends:
                cv.box(NPC, min(ends) - 0.1, yc - 0.185, max(ends) + 0.1, yc + 0.185)
            return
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
        previous = None                 # the last gate's net and head centre in this island
        for k, item in enumerate(items):
            if k % 2 == 0:
                self.columns.setdefault(item, []).append((x, contact_column(cv, x, top - w, top)))
                x += CONTACT_TO_GATE
                continue
            net, length = item if isinstance(item, tuple) else (item, l)
            cv.box(POLY, x, top - w - 0.13, x + length, top)
            after = items[k + 2] if k + 2 < len(items) else None
            run_before = net in self.joined and previous is not None and previous[0] == net
            run_after = net in self.joined and (after[0] if isinstance(after, tuple) else after) == net
            if run_after if self.joined.get(net) == "last" else run_before:
                self.bare_head(x + length / 2, length)
            else:
                self.gate_head(net, x + length / 2, length)
            if run_before:
                cv.box(POLY, previous[1], self.top + HEAD - 0.165, x + length / 2, self.top + HEAD + 0.165)
            previous = (net, x + length / 2)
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

    def bare_head(self, cx, length):
        """A head with no contact, which a poly bar joins to its neighbour's."""
        cv, yc = self.cv, self.top + HEAD
        width = max(length, 0.27)
        cv.box(POLY, cx - width / 2, yc - 0.165, cx + width / 2, yc + 0.165)
        cv.box(POLY, cx - length / 2, self.top, cx + length / 2, yc)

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


# the strip at the column pitch: every per-column leaf is this wide, its vertical nets on met3 at
# these x (centre, width) where leaves meet, and its row and sample lines on met2 across it
PITCH = 13.0
EDGE = {"VSS": (0.3, 0.6), "VSS_east": (12.7, 0.6), "VDD": (1.4, 0.8), "NB": (2.6, 0.4), "NC": (3.6, 0.4),
        "FLOOR": (4.6, 0.4), "SHIELD": (5.6, 0.4), "COL": (6.5, 0.4), "VR": (5.8, 0.4), "VS": (7.2, 0.4),
        "OUTR": (5.8, 0.4), "OUTS": (7.2, 0.4), "VDD_PIX": (11.6, 0.8)}
LINE_W = 0.5


class Flipped(Canvas):
    """Draws on another canvas upside down: y becomes axis - y."""

    def __init__(self, canvas, axis):
        self.cell, self.axis = canvas.cell, axis

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0, self.axis - y0, x1, self.axis - y1)


def real(row, y):
    """A height of a row's own frame in the leaf's coordinates."""
    axis = getattr(row.cv, "axis", None)
    return y if axis is None else axis - y


def column(row, net, x):
    """The met1 span of the contact column of a net at x, in the leaf's coordinates."""
    for cx, (m0, m1) in row.columns[net]:
        if abs(cx - x) < 0.01:
            return sorted((real(row, m0), real(row, m1)))
    raise ValueError(f"no {net} contact at x = {x}")


def contacts(row, net):
    return [cx for cx, _ in row.columns[net]]


def heads(row, net):
    return [cx for cx, _ in row.heads[net]]


def drop(cv, row, net, x, y):
    """A met1 riser from the contact column of a net at x to a via1 at height y."""
    y0, y1 = column(row, net, x)
    cv.box(METAL[M1], x - 0.145, min(y - 0.16, y0), x + 0.145, max(y + 0.16, y1))
    cv.centred(CUT[M1], x, y, 0.15)


def lift(cv, row, net, x, y):
    """A met1 riser from the gate head of a net at x to a via1 at height y."""
    assert any(abs(cx - x) < 0.01 for cx in heads(row, net)), f"no {net} head at x = {x}"
    yc = real(row, row.yc)
    cv.box(METAL[M1], x - 0.16, min(y, yc) - 0.16, x + 0.16, max(y, yc) + 0.16)
    cv.centred(CUT[M1], x, y, 0.15)


def tie(cv, row, net, x, outer):
    """A dummy's gate head at x tied in met1 to the contact column of its net at outer, so that all
    its terminals are on one net and LVS drops it (a dummy gated from another net is a MOS capacitor)."""
    assert any(abs(cx - x) < 0.01 for cx in heads(row, net)), f"no {net} head at x = {x}"
    y0, y1 = column(row, net, outer)
    yc = real(row, row.yc)
    edge = y1 if yc > y1 else y0
    cv.box(METAL[M1], min(outer, x) - 0.145, min(edge, yc) - 0.16, max(outer, x) + 0.145, max(edge, yc) + 0.16)


def track(cv, y, *xs):
    """A met2 track at height y, 0.3 past the outermost of the given x."""
    cv.box(METAL[M2], min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)


def line(cv, y):
    """A row or sample line: met2 across the whole strip."""
    cv.box(METAL[M2], 0.0, y - LINE_W / 2, PITCH, y + LINE_W / 2)


def via(cv, x, y, low, high):
    """Cuts from METAL[low] up to METAL[high], a pad on each metal between (met2's wide enough for via2)."""
    for level in range(low, high + 1):
        if level == M2 and high > M2:
            cv.centred(METAL[M2], x, y, 0.37, TRACK_W)
        elif level == M3:
            cv.centred(METAL[M3], x, y, STRAP_W)           # on a met3 track of STRAP_W or wider
        else:
            cv.centred(METAL[level], x, y, PAD[level])
        if level < high:
            cv.centred(CUT[level], x, y, CUT_SIZE[level])


def vertical(cv, net, y0, y1, x=None, level=M3):
    """A vertical track of a net at its strip x (or at x), from y0 to y1."""
    centre, width = EDGE[net] if net in EDGE else (x, STRAP_W)
    centre = centre if x is None else x
    cv.box(METAL[level], centre - width / 2, y0, centre + width / 2, y1)


def edge_rails(cv, height):
    """VSS on met3 along both side edges, the whole height of the leaf."""
    for net in ("VSS", "VSS_east"):
        vertical(cv, net, 0.0, height)


def sink():
    """The column stack (two mirror units under two cascodes), the precharge and the clamp, in a
    13 um strip. COL comes down met3 at x 6.5 from the pixel array and leaves at the bottom edge;
    NB, NC, FLOOR and VDD come up from the bias on their met3 tracks, all left of a VSS shield
    track at x 5.6. No NB or NC metal reaches under COL: each pair of their gates is joined by a
    poly bar at its heads, contacted left of COL, and a VSS track runs over the bars."""
    cv = Canvas("raikol_sink")
    # mirror: two units sharing their tail, a shorted dummy at each end; heads at the bottom
    nb_y, mirror_heads = 0.5, 1.2
    mirror = Row(Flipped(cv, mirror_heads + HEAD), 0.455, [
        ("ptap", MIRROR_W, 0, "VSS"),
        ("nfet", MIRROR_W, MIRROR_L, ["VSS", "VSS", "VSS", "NB", "column_tail", "NB", "VSS", "VSS", "VSS"]),
        ("ptap", MIRROR_W, 0, "VSS")], top=0.0, tracks=False, joined=["NB"])
    mirror_top = mirror_heads + HEAD + MIRROR_W
    vss_y = mirror_top + 0.55
    tail_y = vss_y + TRACK_PITCH
    # cascodes: COL in the middle, the tail outside, a shorted dummy at each end
    cascode_top = tail_y + 0.55 + CASCODE_W
    cascodes = Row(cv, 2.455, [
        ("ptap", CASCODE_W, 0, "VSS"),
        ("nfet", CASCODE_W, CASCODE_L,
         ["column_tail", "column_tail", "column_tail", "NC", "COL", "NC", "column_tail", "column_tail", "column_tail"]),
        ("ptap", CASCODE_W, 0, "VSS")], top=cascode_top, tracks=False, joined=["NC"])
    cascode_heads = cascode_top + HEAD
    nc_y = cascode_heads + TRACK_PITCH
    pre_y = nc_y + TRACK_PITCH
    shr_y = pre_y + TRACK_PITCH
    # clamp switch, clamp and precharge, heads at the bottom
    top_heads = shr_y + TRACK_PITCH
    top_row = Row(Flipped(cv, top_heads + HEAD), 1.0, [
        ("lvt", CLAMP_SWITCH_W, CLAMP_SWITCH_L, ["VDD", "SHR", "clamp_drain"]),
        ("nfet", CLAMP_W, CLAMP_L, ["clamp_drain", "FLOOR", "COL", "FLOOR", "clamp_drain"]),
        ("nfet", PRECHARGE_W, PRECHARGE_L, ["COL", "PRE", "VSS"])], top=0.0, tracks=False, joined=["FLOOR"])
    low_y = top_heads + HEAD + CLAMP_W + 0.55          # clamp drain, precharge source
    high_y = low_y + TRACK_PITCH                        # VDD, COL
    height = snap(high_y + 0.5)

    # mirror
    for x in heads(mirror, "VSS"):
        cv.centred(CUT[M1], x, mirror_heads, 0.15)
    track(cv, mirror_heads, EDGE["VSS"][0], EDGE["VSS_east"][0])
    nb = heads(mirror, "NB")[0]
    lift(cv, mirror, "NB", nb, nb_y)
    track(cv, nb_y, EDGE["NB"][0], nb)
    via(cv, EDGE["NB"][0], nb_y, M2, M3)
    for x in contacts(mirror, "VSS"):
        drop(cv, mirror, "VSS", x, vss_y)
    track(cv, vss_y, EDGE["VSS"][0], EDGE["VSS_east"][0])
    for x in contacts(mirror, "column_tail"):
        drop(cv, mirror, "column_tail", x, tail_y)
    # cascodes
    for x in contacts(cascodes, "column_tail"):
        drop(cv, cascodes, "column_tail", x, tail_y)
    track(cv, tail_y, *contacts(cascodes, "column_tail"))
    for x in contacts(cascodes, "VSS"):
        drop(cv, cascodes, "VSS", x, vss_y)
    tails = contacts(cascodes, "column_tail")
    for x, outer in zip(heads(cascodes, "column_tail"), (tails[0], tails[-1])):
        tie(cv, cascodes, "column_tail", x, outer)
    # a VSS shield over the NC bar, where COL passes
    track(cv, cascode_heads, EDGE["SHIELD"][0], EDGE["VSS_east"][0])
    nc = heads(cascodes, "NC")[0]
    lift(cv, cascodes, "NC", nc, nc_y)
    track(cv, nc_y, EDGE["NC"][0], nc)
    via(cv, EDGE["NC"][0], nc_y, M2, M3)
    col = contacts(cascodes, "COL")[0]
    assert abs(col - EDGE["COL"][0]) < 0.01
    via(cv, col, sum(column(cascodes, "COL", col)) / 2, M1, M3)
    # VSS met2 over the NC gates beside COL, up to the shield track
    for side in (-1, 1):
        cv.box(METAL[M2], col + side * 0.325, cascode_top - CASCODE_W, col + side * 1.2, cascode_heads)
    # clamp switch, clamp, precharge
    shr = heads(top_row, "SHR")[0]
    lift(cv, top_row, "SHR", shr, shr_y)
    line(cv, shr_y)
    pre = heads(top_row, "PRE")[0]
    lift(cv, top_row, "PRE", pre, pre_y)
    line(cv, pre_y)
    floor = heads(top_row, "FLOOR")[0]
    cv.centred(CUT[M1], floor, top_heads, 0.15)
    track(cv, top_heads, floor, EDGE["FLOOR"][0])
    via(cv, EDGE["FLOOR"][0], top_heads, M2, M3)
    for net, y, to in (("clamp_drain", low_y, None), ("VSS", low_y, EDGE["VSS_east"][0]),
                       ("VDD", high_y, EDGE["VDD"][0]), ("COL", high_y, EDGE["COL"][0])):
        xs = contacts(top_row, net)
        for x in xs:
            drop(cv, top_row, net, x, y)
        track(cv, y, *xs, *([to] if to is not None else []))
        if to is not None:
            via(cv, to, y, M2, M3)

    # VSS: rails, the shield and the tracks that tie them
    edge_rails(cv, height)
    for y in (mirror_heads, vss_y):
        for net in ("VSS", "VSS_east", "SHIELD"):
            via(cv, EDGE[net][0], y, M2, M3)
    for net in ("VSS_east", "SHIELD"):
        via(cv, EDGE[net][0], cascode_heads, M2, M3)
    vertical(cv, "SHIELD", 0.0, cascode_heads + 0.2)
    # the bias lines up from the bottom edge, COL through
    vertical(cv, "NB", 0.0, nb_y + 0.2)
    vertical(cv, "NC", 0.0, nc_y + 0.2)
    vertical(cv, "FLOOR", 0.0, top_heads + 0.2)
    vertical(cv, "VDD", 0.0, high_y + 0.2)
    # COL: 0.3 wide over the cascodes' gates, over a VSS met2 strip that ties the mirror's two VSS
    # tracks across its NB gates
    vertical(cv, "COL", 0.0, tail_y)
    cv.box(METAL[M3], EDGE["COL"][0] - 0.15, tail_y, EDGE["COL"][0] + 0.15, cascode_heads)
    vertical(cv, "COL", cascode_heads, height)
    cv.box(METAL[M2], EDGE["COL"][0] - 1.5, mirror_heads, EDGE["COL"][0] + 1.5, vss_y)
    for net in ("VSS", "VDD", "NB", "NC", "FLOOR"):
        cv.label(M3, net, EDGE[net][0], 0.3)
    cv.label(M3, "COL", EDGE["COL"][0], height - 0.3)
    cv.label(M2, "PRE", 0.3, pre_y)
    cv.label(M2, "SHR", 0.3, shr_y)
    return cv


# --- raikol_buffers ----------------------------------------------------------------------------

def follower_row(first, second):
    """A row of the followers: a shorted dummy (its gate tied to VD), a pair of each follower
    sharing its source, and a finger of the drain cascode at the east end, its drain on VDD."""
    pairs = {"R": ["VR", "OUTR", "VR"], "S": ["VS", "OUTS", "VS"]}
    return ["VD", "VD", "VD", *pairs[first], "VD", *pairs[second], "VD", "VDD_PIX", "VDD"]


def tap(cv, x, y0, y1, rail):
    """A ptap column from y0 to y1 at x, tied across in met2 to the VSS rail at x = rail."""
    row = Row(cv, x - 0.25, [("ptap", y1 - y0, 0, "VSS")], top=y1, tracks=False)
    y = (y0 + y1) / 2
    cv.centred(CUT[M1], x, y, 0.15)
    track(cv, y, x, rail)
    via(cv, rail, y, M2, M3)
    return row


def buffers():
    """The two followers in two rows of W 10 fingers, common-centroid (VR's pairs at the top left and
    bottom right), each row ending in a finger of the drain cascode; the enables; the eight mirror
    units in two rows R S S R. VR and VS come down met3 from the top edge onto the upper row's gates;
    VR goes on to the lower row in met4 over VSS, VS in met3, and they cross once, shielded. OUTR
    and OUTS leave at the bottom edge. NC and FLOOR pass through on met3, unused."""
    cv = Canvas("raikol_buffers")
    finger = FOLLOWER_W / FOLLOWER_FINGERS
    dummy_l = 0.5         # the mirror rows' end dummies: four units of L 2 and two dummies fill the strip
    mirror_items = ["SINKR", ("SINKR", dummy_l), "SINKR", "NB", "VSS", "NB", "SINKS", "NB", "VSS", "NB", "SINKR",
                    ("SINKR", dummy_l), "SINKR"]

    # mirror rows, bottom up: the lower one hangs from its heads, the upper one stands on the channel
    low_heads = 0.5
    lower = Row(Flipped(cv, low_heads + HEAD), 0.355, [("nfet", MIRROR_W, MIRROR_L, mirror_items)],
                top=0.0, tracks=False, joined=["NB"])
    levels = [low_heads + HEAD + MIRROR_W + 0.55 + k * TRACK_PITCH for k in range(3)]
    sink_y = dict(zip(("SINKS", "VSS", "SINKR"), levels))
    upper_top = levels[-1] + 0.55 + MIRROR_W
    upper = Row(cv, 0.355, [("nfet", MIRROR_W, MIRROR_L, mirror_items)], top=upper_top, tracks=False,
                joined=["NB"])
    upper_heads = upper_top + HEAD
    # enables, their sinks' track below them, a tap at each side
    feed_y = upper_heads + TRACK_PITCH
    enable_top = feed_y + 0.55 + ENABLE_W
    en_y = enable_top + HEAD
    enable_r = Row(cv, EDGE["OUTR"][0] - 0.795, [("nfet", ENABLE_W, ENABLE_L, ["SINKR", "EN", "OUTR"])],
                   top=enable_top, tracks=False)
    enable_s = Row(cv, EDGE["OUTS"][0] - 0.145, [("nfet", ENABLE_W, ENABLE_L, ["OUTS", "EN", "SINKS"])],
                   top=enable_top, tracks=False)
    for x, rail in ((0.75, EDGE["VSS"][0]), (12.25, EDGE["VSS_east"][0])):
        tap(cv, x, enable_top - ENABLE_W, enable_top, rail)
    # follower rows: the lower one's drain tracks, then the row, its gates, the upper row's tracks
    vdd_y = en_y + TRACK_PITCH
    vd_low = vdd_y + TRACK_PITCH
    follower_low_top = vd_low + 0.55 + finger
    lower_f = Row(cv, 1.155, [("ptap", finger, 0, "VSS"), ("nvt", finger, FOLLOWER_L, follower_row("S", "R"))],
                  top=follower_low_top, tracks=False, joined={"VR": "last", "VS": "last"})
    low_k0 = follower_low_top + HEAD
    low_k1 = low_k0 + TRACK_PITCH
    outr_y = low_k1 + TRACK_PITCH
    outs_y = outr_y + TRACK_PITCH
    vd_high = outs_y + TRACK_PITCH
    follower_high_top = vd_high + 0.55 + finger
    upper_f = Row(cv, 1.155, [("ptap", finger, 0, "VSS"), ("nvt", finger, FOLLOWER_L, follower_row("R", "S"))],
                  top=follower_high_top, tracks=False, joined={"VR": "last", "VS": "first"})
    high_k0 = follower_high_top + HEAD
    high_k1 = high_k0 + TRACK_PITCH
    vs_turn = high_k1 + 0.8                       # VS from met3 to met2, above VR's crossing
    height = snap(vs_turn + 0.5)

    # mirror rows: ties of the dummies, NB up to its met3 track, the shared channel
    for row in (lower, upper):
        sinkr = contacts(row, "SINKR")
        for x, outer in zip(heads(row, "SINKR"), (sinkr[0], sinkr[-1])):
            tie(cv, row, "SINKR", x, outer)
        nb = heads(row, "NB")[0]
        via(cv, nb, real(row, row.yc), M1, M3)
        for net in ("SINKR", "VSS", "SINKS"):
            for x in contacts(row, net):
                drop(cv, row, net, x, sink_y[net])
    track(cv, sink_y["SINKR"], *contacts(upper, "SINKR"))
    track(cv, sink_y["VSS"], EDGE["VSS"][0], EDGE["VSS_east"][0])
    for net in ("VSS", "VSS_east"):
        via(cv, EDGE[net][0], sink_y["VSS"], M2, M3)
    track(cv, sink_y["SINKS"], *contacts(upper, "SINKS"))
    # NSDM out to the strip's edges, where the neighbour's mirror rows meet it
    cv.box(NSDM, 0.0, low_heads + HEAD - 0.2, PITCH, upper_top + 0.2)
    # enables: their sinks down to the mirror's columns, their gates on EN
    for row, net, column_x in ((enable_r, "SINKR", contacts(upper, "SINKR")[0]), (enable_s, "SINKS", 6.5)):
        x = contacts(row, net)[0]
        drop(cv, row, net, x, feed_y)
        drop(cv, upper, net, column_x, feed_y)
        track(cv, feed_y, x, column_x)
        cv.centred(CUT[M1], heads(row, "EN")[0], en_y, 0.15)
    line(cv, en_y)

    # follower rows
    for row in (lower_f, upper_f):
        vd = contacts(row, "VD")
        tie(cv, row, "VD", heads(row, "VD")[0], vd[0])
        # C finger's gate onto VDD_PIX, the tap onto VSS
        c = heads(row, "VDD_PIX")[0]
        k0 = real(row, row.yc)
        cv.centred(CUT[M1], c, k0, 0.15)
        track(cv, k0, c, EDGE["VDD_PIX"][0])
        via(cv, EDGE["VDD_PIX"][0], k0, M2, M3)
    y_vd = {lower_f: vd_low, upper_f: vd_high}
    for row in (lower_f, upper_f):
        xs = contacts(row, "VD")
        for x in xs:
            drop(cv, row, "VD", x, y_vd[row])
        track(cv, y_vd[row], *xs)
        t = contacts(row, "VSS")[0]
        drop(cv, row, "VSS", t, y_vd[row])
        track(cv, y_vd[row], EDGE["VSS"][0], t)
        via(cv, EDGE["VSS"][0], y_vd[row], M2, M3)
    # VD between the rows, on met3 at x 6.5 from column to column; over the upper row it stands
    # between VS's met3 and VR's gates
    mid = {row: sum(column(row, "VD", 6.5)) / 2 for row in (lower_f, upper_f)}
    for row in (lower_f, upper_f):
        via(cv, 6.5, mid[row], M1, M3)
    vertical(cv, None, mid[lower_f], follower_high_top, x=6.5)
    # VDD: both cascode fingers' drains on met3 at x 10.7, the lower one's track to the VDD rail
    vdd_x = contacts(lower_f, "VDD")[0]
    for row in (lower_f, upper_f):
        via(cv, vdd_x, mid[row], M1, M3)
    vertical(cv, None, mid[lower_f], mid[upper_f], x=vdd_x)
    drop(cv, lower_f, "VDD", vdd_x, vdd_y)
    track(cv, vdd_y, EDGE["VDD"][0], vdd_x)
    via(cv, EDGE["VDD"][0], vdd_y, M2, M3)

    # VR and VS onto the upper row's heads, then down to the lower row's
    vr_top, vs_top = EDGE["VR"][0], EDGE["VS"][0]
    assert heads(upper_f, "VR") == [vr_top] and heads(upper_f, "VS") == [vs_top]
    via(cv, vr_top, high_k0, M1, M3)
    via(cv, vs_top, high_k0, M1, M2)
    vs_drop = high_k0 - 0.5                       # VS from met2 down to met3, below the strip
    vertical(cv, "VR", high_k0 - 0.2, height)
    # VR on to the lower row in met4, over the upper row's cascode finger, and all the way over a
    # VSS met3 strip; VS passes under the strip in met2, the one place where VR and VS cross
    vr_x = heads(upper_f, "VDD_PIX")[0]
    via(cv, vr_top, high_k1, M3, M4)
    cv.wire(M4, vr_top, high_k1, vr_x, high_k1, STRAP_W)
    cv.wire(M4, vr_x, low_k1, vr_x, high_k1, STRAP_W)
    vr_low = heads(lower_f, "VR")[0]
    lift(cv, lower_f, "VR", vr_low, low_k1)
    track(cv, low_k1, vr_low, vr_x)
    via(cv, vr_x, low_k1, M2, M4)
    cv.box(METAL[M3], vr_x - 0.2, low_k1 - 0.4, vr_x + 0.2, low_k1 + 0.2)     # via pad, 0.24 um2
    shield_low = low_k1 + 0.5
    cv.box(METAL[M3], vs_top - 0.4, high_k1 - 0.3, vr_x + 0.2, high_k1 + 0.3)
    vertical(cv, None, shield_low, high_k1, x=vr_x)
    track(cv, outr_y, vr_x, EDGE["VSS_east"][0])
    for x in (vr_x, EDGE["VSS_east"][0]):
        via(cv, x, outr_y, M2, M3)
    cv.box(METAL[M2], vs_top - 0.16, vs_drop - 0.16, vs_top + 0.16, vs_turn + 0.16)
    via(cv, vs_top, vs_turn, M2, M3)
    via(cv, vs_top, vs_drop, M2, M3)
    vertical(cv, "VS", vs_turn - 0.2, height)
    vertical(cv, None, low_k1 - 0.2, vs_drop + 0.2, x=vs_top)
    vs_low = heads(lower_f, "VS")[0]
    lift(cv, lower_f, "VS", vs_low, low_k1)
    track(cv, low_k1, vs_low, vs_top)
    via(cv, vs_top, low_k1, M2, M3)

    # OUTR: upper row's source, across to x 7.9 (over the lower row's OUTR source), down, across to
    # x 5.8 inside the enables' span, and down to the bottom edge
    outs_x = 5.3                                   # clear of the FLOOR track
    outr_hi, outs_hi = contacts(upper_f, "OUTR")[0], contacts(upper_f, "OUTS")[0]
    outr_lo, outs_lo = contacts(lower_f, "OUTR")[0], contacts(lower_f, "OUTS")[0]
    assert outr_lo == outs_hi and abs(outs_lo - outr_hi) < 0.01
    drop(cv, upper_f, "OUTR", outr_hi, outr_y)
    track(cv, outr_y, outr_hi, outr_lo)
    via(cv, outr_lo, outr_y, M2, M3)
    via(cv, outr_lo, mid[lower_f], M1, M3)
    jog_r = enable_top - 2.0
    vertical(cv, None, jog_r - 0.185, outr_y + 0.185, x=outr_lo)
    track(cv, jog_r, EDGE["OUTR"][0], outr_lo)
    for x in (EDGE["OUTR"][0], outr_lo):
        via(cv, x, jog_r, M2, M3)
    via(cv, EDGE["OUTR"][0], enable_top - 3.0, M1, M3)
    vertical(cv, "OUTR", 0.0, jog_r + 0.185)
    # OUTS likewise, the other way round
    drop(cv, upper_f, "OUTS", outs_hi, outs_y)
    track(cv, outs_y, outs_x, outs_hi)
    via(cv, outs_x, outs_y, M2, M3)
    cv.centred(CUT[M1], outs_lo, mid[lower_f], 0.15)
    track(cv, mid[lower_f], outs_lo, outs_x)
    via(cv, outs_x, mid[lower_f], M2, M3)
    jog_s = enable_top - 0.6
    vertical(cv, None, jog_s - 0.185, outs_y + 0.185, x=outs_x)
    track(cv, jog_s, outs_x, EDGE["OUTS"][0])
    for x in (outs_x, EDGE["OUTS"][0]):
        via(cv, x, jog_s, M2, M3)
    via(cv, EDGE["OUTS"][0], enable_top - 1.3, M1, M3)
    vertical(cv, "OUTS", 0.0, jog_s + 0.185)

    # rails: VSS at the edges, VDD, NB and VDD_PIX used here, NC and FLOOR passing through
    edge_rails(cv, height)
    for net in ("VDD", "NB", "NC", "FLOOR", "VDD_PIX"):
        vertical(cv, net, 0.0, height)
    for net in ("VSS", "VDD", "NB", "VDD_PIX", "OUTR", "OUTS"):
        cv.label(M3, net, EDGE[net][0], 0.3)
    for net in ("VR", "VS"):
        cv.label(M3, net, EDGE[net][0], height - 0.3)
    cv.label(M2, "EN", 0.3, en_y)
    return cv


# --- raikol_sh ---------------------------------------------------------------------------------

# the strip at the column pitch (design review R17): x centre and width of each met3 track that
# meets the leaf's edges
STRIP_WIDTH = 13.0
EDGE_VSS = 0.6                          # VSS at both sides, the whole height
THROUGH = {"VDD": (1.4, 0.8), "NB": (2.6, 0.4), "NC": (3.6, 0.4), "FLOOR": (4.6, 0.4)}
SH_TOP = {"COL": 6.5, "VSS": 5.6}       # column and its shield at the sink's edge
SH_BOTTOM = {"VR": 5.8, "VS": 7.2, "VDD_PIX": (11.6, 0.8)}

# the pull-up's gate circuit
GATE_L = 0.15                           # fast switches
DETECT_W, DETECT_L = 1.0, 0.25          # fast line detector, lvt
LIMITER_L = 6.0                         # pfet that slows the pull-up's turn-on
DELAY_W, DELAY_L = 3.0, 2.0             # MOS capacitor fingers on the delay node

# both T-switches in one island, the column in the middle, VR's side left (x < 6.5)
SWITCH_ITEMS = ["VR", "SHR", "MIDR", "SHR", "COL", "SHS", "MIDS", "SHS", "VS"]

# the hold array under the switches
MIM_X = 1.3                             # plate from 1.3 to 11.7; VR's strap and shield left of it, VS's right
UNIT_GAP = 0.84
VR_STRAP, VR_SHIELD = 0.35, 1.025       # met4 x centres; VS's mirror them about the strip's centre
STRAP_W4, SHIELD_W4 = 0.4, 0.35

# under the plate: the through-nets packed left, the gate circuits right of them
FLOOR_STEP = 4.2                        # FLOOR's met2 past the natives
PACKED = {"VDD": (0.75, 0.5), "NB": (1.35, 0.3), "NC": (1.85, 0.3), "FLOOR": (2.35, 0.3)}
SUPPLY_X = 3.0                          # VDD_PIX up to the gate circuits and the pull-ups
PASS_X = {"PUS": 3.5, "SHS": 4.0}       # the signal gate circuit's lines past the reset one
GATE_X = 4.3                            # gate circuits' rows
RAIL_X = {"LIM": 10.0, "OFF": 10.5, "LOW": 11.0, "PU": 11.5, "SH": 12.0}   # met1 straps
GROUND_X = 12.65                        # VSS met2 under the plate, tied up to it
RISE_X = {"PU": 12.2, "SH": 12.7}       # the reset circuit's rails past the natives, under the VSS edge
SHIELD_X1 = (4.65, 11.4)                # VSS met1 beside the natives' end contacts


def via1(cv, x, y):
    """A via1 with its met1 and met2 pads."""
    cv.centred(CUT[M1], x, y, 0.15)
    cv.centred(METAL[M1], x, y, 0.26, 0.32)
    cv.centred(METAL[M2], x, y, 0.32, 0.26)


def rail(cv, x, rows, net, extra=()):
    """A met1 strap at x joining a net's met2 tracks in several rows; returns its span."""
    ys = [y for row in rows for y in row.reach(net, x)]
    for y in ys:
        via1(cv, x, y)
    ys += list(extra)
    cv.wire(M1, x, min(ys), x, max(ys), 0.26)
    return min(ys), max(ys)


def mim_unit(cv, x0, y0):
    """A cap_mim_m3_1 unit reached through one met4 bar of via3 across its middle. Met4 over
    the whole plate would add its overlap with the met3 plate to the extracted node, and a
    cross's arms would face the next unit's across the gap."""
    cv.box(CAPM, x0, y0, x0 + MIM_W, y0 + MIM_L)
    xc, yc = x0 + MIM_W / 2, y0 + MIM_L / 2
    across = int((MIM_W / 2 - 0.4) / 0.4 + 1e-6)
    for k in range(-across, across + 1):
        cv.centred(CUT[M3], xc + 0.4 * k, yc, 0.2)
    cv.box(METAL[M4], x0 + 0.235, yc - 0.25, x0 + MIM_W - 0.235, yc + 0.25)


def tap_strip(cv, x, count, ceiling):
    """Substrate taps side by side on one VSS met2 track below them; returns the track's height."""
    top = ceiling - 0.42
    y = top - 0.42 - 0.55
    xs = [x + 0.25 + 0.9 * k for k in range(count)]
    for cx in xs:
        cv.box(TAP, cx - 0.25, top - 0.42, cx + 0.25, top)
        _, m1 = contact_column(cv, cx, top - 0.42, top)
        cv.box(METAL[M1], cx - 0.145, y - 0.16, cx + 0.145, m1)
        cv.centred(CUT[M1], cx, y, 0.15)
    cv.box(PSDM, x - 0.125, top - 0.545, xs[-1] + 0.375, top + 0.125)
    cv.box(METAL[M2], x - 0.05, y - TRACK_W / 2, GROUND_X + 0.2, y + TRACK_W / 2)
    return y


def shield(cv, x, y0, y1):
    """A VSS met4 shield tied down to the met3 plate."""
    cv.box(METAL[M4], x - SHIELD_W4 / 2, y0, x + SHIELD_W4 / 2, y1)
    for y in cuts(y0 + 0.1, y1 - 0.1, 0.2, 1.0):
        cv.centred(CUT[M3], x, y, 0.2)


def hold_array(cv, bottom):
    """Eight units in one column, HOLD_ORDER from the top. Each node's met4 strap runs down its
    own side, with a VSS shield between it and every unit of the other node; a unit's arm
    reaches its strap through the shield's gap. Returns the units' (y0, node)."""
    units = []
    for k, letter in enumerate(HOLD_ORDER):
        y0 = bottom + (len(HOLD_ORDER) - 1 - k) * (MIM_L + UNIT_GAP)
        units.append((y0, "VR" if letter == "R" else "VS"))
        mim_unit(cv, MIM_X, y0)
    for node, strap_x, shield_x, arm_end in (
            ("VR", VR_STRAP, VR_SHIELD, MIM_X + 0.235),
            ("VS", STRIP_WIDTH - VR_STRAP, STRIP_WIDTH - VR_SHIELD, MIM_X + MIM_W - 0.235)):
        run = []
        for y0, owner in units + [(None, node)]:
            if owner == node:
                if run:
                    shield(cv, shield_x, min(run), max(run) + MIM_L)
                run = []
                if y0 is not None:
                    # the arm stops at the strap's outer edge, so that it keeps met4's spacing
                    # to the abutted strip's strap
                    inner = arm_end + (0.25 if arm_end > strap_x else -0.25)
                    outer = strap_x + (STRAP_W4 / 2 if arm_end < strap_x else -STRAP_W4 / 2)
                    cv.box(METAL[M4], outer, y0 + MIM_L / 2 - 0.25, inner, y0 + MIM_L / 2 + 0.25)
            else:
                run.append(y0)
    return units


def gate_circuit(cv, ceiling, side):
    """One switch's pull-up gate: limiter, pfets (NAND pull-ups, delay charge and detector load),
    nfets (NAND stack, delay discharge, lvt detector) and the delay node's MOS capacitors, in
    rows from `ceiling` down; met1 rails on the right join them. Returns the rows."""
    line, off, lim, low, pu, stack = (name + side for name in ("SH", "OFF", "LIM", "LOW", "PU", "STACK"))
    limiter = Row(cv, GATE_X, [
        ("pfet", PULLUP_W, LIMITER_L, ["VDD_PIX", "VSS", lim])], ceiling=ceiling, order=[lim])
    pfets = Row(cv, GATE_X, [
        ("ntap", 1.0, 0, "VDD_PIX"),
        ("hvt", NAND_P_W, GATE_L, ["VDD_PIX", off, pu, low, "VDD_PIX"]),
        ("pfet", PULLUP_W, GATE_L, [off, line, lim, line, low]),
        ("ntap", 1.0, 0, "VDD_PIX")], ceiling=limiter.y0 - 0.6)
    nfets = Row(cv, GATE_X, [
        ("nfet", PULLUP_W, 0, [off, (line, GATE_L), "VSS", (low, GATE_L), stack, (off, 1.0), pu]),
        ("lvt", DETECT_W, DETECT_L, ["VSS", line, low]),
        ("ptap", 1.0, 0, "VSS")], ceiling=pfets.y0 - 0.6)
    delay = Row(cv, GATE_X, [
        ("nfet", DELAY_W, DELAY_L, ["VSS", off, "VSS", off, "VSS"])], ceiling=nfets.y0 - 0.6)
    # one n-well for both pfet rows, tied by the pfets' taps
    cv.box(NWELL, GATE_X - 0.4, pfets.top - 0.4, pfets.x1 + 0.4, limiter.top - PULLUP_W - 0.4)
    rows = [limiter, pfets, nfets, delay]
    rail(cv, RAIL_X["LIM"], rows, lim)
    rail(cv, RAIL_X["OFF"], rows, off)
    rail(cv, RAIL_X["LOW"], rows, low)
    for row in rows:
        row.reach("VDD_PIX", SUPPLY_X)
        row.reach("VSS", GROUND_X - 0.1)
    return rows


def sample_hold():
    """The two T-switches and their pull-ups above the hold array, the gate circuits under its
    plate. From the bottom edge: the exits (VR, VS, VDD_PIX, the through-nets), the array, the
    natives with the sample lines over them, the pull-ups, a VSS guard, the top edge."""
    cv = Canvas("raikol_sh")
    width = STRIP_WIDTH
    edge_top, plate_bottom, low_jog, bottom = 0.85, 1.3, 1.5, 2.25
    units = hold_array(cv, bottom)
    assert units[0][1] == "VR", "VR comes down onto the top unit"
    capm_top = units[0][0] + MIM_L
    plate_top, high_jog = capm_top + 0.95, capm_top + 0.55

    # switches: natives under the sample lines (their gate tracks), pull-ups over them
    natives = Row(cv, 5.15, [("nvt", SWITCH_W, SWITCH_L, SWITCH_ITEMS)], floor=capm_top + 1.5,
                  order=["SHR", "SHS", "MIDR", "MIDS", "COL", "VS", "VR"])
    pullups = Row(cv, 6.0, [
        ("ntap", 1.0, 0, "VDD_PIX"),
        ("pfet", PULLUP_W, PULLUP_L, ["MIDR", "PUR", "VDD_PIX", "PUS", "MIDS"]),
        ("ntap", 1.0, 0, "VDD_PIX")], floor=natives.gate["SHS"] + 0.45,
        order=["VDD_PIX", "MIDR", "MIDS", "PUR", "PUS"])
    guard = pullups.y1 + 0.35
    height = guard + 0.45
    lines = {net: natives.gate[net] for net in ("SHR", "SHS")}
    for net, y in lines.items():
        cv.box(METAL[M2], 0.0, y - 0.25, width, y + 0.25)
        cv.label(M2, net, 0.4, y)
    for net, x in (("MIDR", 7.3), ("MIDS", 9.5)):
        ys = [y for row in (natives, pullups) for y in row.reach(net, x)]
        for y in ys:
            cv.stack(x, y, M2, M3)
        cv.wire(M3, x, min(ys), x, max(ys), STRAP_W)
    # the column from the top edge, its shield tied to the guard
    col_x = SH_TOP["COL"]
    y = natives.reach("COL", col_x)[0]
    cv.stack(col_x, y, M2, M3)
    cv.box(METAL[M3], col_x - 0.2, y, col_x + 0.2, height)
    cv.label(M3, "COL", col_x, height - 0.2)
    cv.box(METAL[M2], 0.15, guard - 0.15, width - 0.15, guard + 0.15)
    for x in (EDGE_VSS / 2, SH_TOP["VSS"], width - EDGE_VSS / 2):
        cv.stack(x, guard, M2, M3)
    # the shield runs beside the column down to where FLOOR leaves met3
    cv.box(METAL[M3], SH_TOP["VSS"] - 0.2, lines["SHR"] - 0.8, SH_TOP["VSS"] + 0.2, height)

    # hold nodes: VR straight down onto the top unit, VS across to its strap
    vr_x = natives.span["VR", natives.sd["VR"]][0] + 0.3
    vs_x = natives.span["VS", natives.sd["VS"]][0] + 0.3
    cv.stack(vr_x, natives.sd["VR"], M2, M4)
    cv.wire(M4, vr_x, natives.sd["VR"], vr_x, units[0][0] + MIM_L / 2, 0.5)
    cv.wire(M4, VR_STRAP, units[0][0] + MIM_L / 2, VR_STRAP, low_jog, STRAP_W4)
    cv.stack(vs_x, natives.sd["VS"], M2, M4)
    cv.wire(M4, vs_x, natives.sd["VS"], vs_x, high_jog, 0.5)
    cv.wire(M4, vs_x, high_jog, width - VR_STRAP, high_jog, STRAP_W4)
    cv.wire(M4, width - VR_STRAP, high_jog, width - VR_STRAP, low_jog, STRAP_W4)
    # VSS met4 between the two descents, tied down to the plate
    cv.box(METAL[M4], 7.9, capm_top + 0.35, 8.3, natives.sd["VS"] + 0.45)
    cv.centred(CUT[M3], 8.1, capm_top + 0.6, 0.2)
    # the exits: each strap turns in over the plate's bottom edge and drops to met3 beside a
    # VSS shield between the two
    for node, strap_x in (("VR", VR_STRAP), ("VS", width - VR_STRAP)):
        x = SH_BOTTOM[node]
        cv.wire(M4, strap_x, low_jog, x, low_jog, STRAP_W4)
        cv.box(METAL[M4], x - 0.2, 0.15, x + 0.2, low_jog)
        cv.centred(CUT[M3], x, 0.35, 0.2)
        cv.box(METAL[M3], x - 0.2, 0.0, x + 0.2, 0.6)
        cv.label(M3, node, x, 0.2)
    middle = (SH_BOTTOM["VR"] + SH_BOTTOM["VS"]) / 2
    cv.box(METAL[M4], middle - 0.165, 0.15, middle + 0.165, low_jog + 0.45)
    cv.box(METAL[M3], middle - 0.165, 0.15, middle + 0.165, 0.9)
    for y in (0.35, low_jog + 0.25):
        cv.centred(CUT[M3], middle, y, 0.2)
    # the plate
    cv.box(METAL[M3], 0.0, plate_bottom, width, plate_top)
    cv.box(METAL[M3], 0.0, 0.0, EDGE_VSS, height)
    cv.box(METAL[M3], width - EDGE_VSS, 0.0, width, height)
    cv.label(M3, "VSS", EDGE_VSS / 2, 0.2)

    # under the plate: a tap strip by the natives, then the two gate circuits
    tapped = tap_strip(cv, 5.3, 6, capm_top - 0.4)
    pack_top = tapped - 0.75
    reset = gate_circuit(cv, pack_top - 4 * 0.6 - 0.6, "R")
    jogs = [reset[-1].y0 - 0.6, reset[-1].y0 - 1.2]
    signal = gate_circuit(cv, jogs[-1] - 0.6, "S")
    supply_jog = signal[-1].y0 - 0.6
    unpack_top = supply_jog - 0.6
    assert unpack_top - 3 * 0.6 > edge_top + 1.0, "no room for the through-nets under the gate circuits"

    # the reset circuit's line and output turn out under the VSS edge below the plate's top and
    # rise there; the signal circuit's cross to the left under the plate and rise past the reset
    # circuit. VSS met1 stands between each end of the natives and the lines that pass it.
    top_rows = [natives, pullups]
    turn = {"SH": capm_top + 0.2, "PU": capm_top + 0.65}
    for name, net, rows, end in (("SH", "SHR", reset, lines["SHR"]), ("PU", "PUR", reset, None)):
        x, out = RAIL_X[name], RISE_X[name]
        rail(cv, x, rows, net, extra=[turn[name]])
        cv.wire(M1, x, turn[name], out, turn[name], 0.26)
        if end is None:
            rail(cv, out, top_rows, net, extra=[turn[name]])
        else:
            cv.wire(M1, out, turn[name], out, end, 0.26)
            via1(cv, out, end)
    for x in SHIELD_X1:
        cv.wire(M1, x, natives.y0, x, guard, 0.3)
        via1(cv, x, guard)
    jog = dict(zip(PASS_X, jogs))
    for net, name in (("PUS", "PU"), ("SHS", "SH")):
        rail(cv, RAIL_X[name], signal, net, extra=[jog[net]])
        cv.wire(M2, RAIL_X[name], jog[net], PASS_X[net], jog[net], 0.32)
        via1(cv, RAIL_X[name], jog[net])
        via1(cv, PASS_X[net], jog[net])
    rail(cv, PASS_X["PUS"], top_rows, "PUS", extra=[jog["PUS"]])
    cv.wire(M1, PASS_X["SHS"], jog["SHS"], PASS_X["SHS"], lines["SHS"], 0.26)
    via1(cv, PASS_X["SHS"], lines["SHS"])

    # VDD_PIX: up from the bottom edge in met2, across under the signal circuit, up in met2 past
    # both circuits, then in met1 past the through-nets' jogs to the pull-ups
    x, w = SH_BOTTOM["VDD_PIX"]
    cv.box(METAL[M3], x - w / 2, 0.0, x + w / 2, edge_top)
    cv.label(M3, "VDD_PIX", x, 0.2)
    cv.stack(x, 0.6, M2, M3)
    cv.wire(M2, x, 0.6, x, supply_jog, 0.4)
    cv.wire(M2, x, supply_jog, SUPPLY_X, supply_jog, 0.4)
    supply_top = pack_top - 4 * 0.6 - 0.1
    cv.wire(M2, SUPPLY_X, supply_jog, SUPPLY_X, supply_top, 0.3)
    via1(cv, SUPPLY_X, supply_top)
    rail(cv, SUPPLY_X, [pullups], "VDD_PIX", extra=[supply_top])
    # VSS under the plate, tied up to it beside the plate's units
    ground = [tapped] + [y for row in reset + signal for y in row.reach("VSS", GROUND_X - 0.1)]
    cv.wire(M2, GROUND_X, min(ground), GROUND_X, max(ground), 0.3)
    for y in cuts(min(ground), max(ground), 0.2, 4.0):
        cv.stack(GROUND_X, y, M2, M3)

    # through-nets: met3 at both edges, met2 under the sample lines and the plate, packed left
    # past the gate circuits
    via_top = lines["SHR"] - 0.6
    for k, (net, (x, w)) in enumerate(THROUGH.items()):
        packed, narrow = PACKED[net]
        down, up = pack_top - 0.6 * k, unpack_top - 0.6 * (len(THROUGH) - 1 - k)
        cv.box(METAL[M3], x - w / 2, via_top, x + w / 2, height)
        cv.stack(x, via_top, M2, M3)
        if net == "FLOOR":
            # FLOOR steps aside from the natives' VR track
            cv.wire(M2, x, via_top, FLOOR_STEP, via_top, 0.37)
            x, w = FLOOR_STEP, 0.3
        cv.box(METAL[M2], x - w / 2, down, x + w / 2, via_top)
        cv.wire(M2, x, down, packed, down, narrow)
        cv.wire(M2, packed, down, packed, up, narrow)
        cv.wire(M2, packed, up, THROUGH[net][0], up, narrow)
        x, w = THROUGH[net]
        cv.box(METAL[M2], x - w / 2, 0.6, x + w / 2, up)
        cv.stack(x, 0.6, M2, M3)
        cv.box(METAL[M3], x - w / 2, 0.0, x + w / 2, edge_top)
    return cv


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


# --- raikol_group ------------------------------------------------------------------------------

STRIP_W, GROUP_STRIPS = 13.0, 8
GROUP_W = STRIP_W * GROUP_STRIPS
# met3 tracks at a strip's bottom edge: net, x centre, width (unmirrored strip)
STRIP_BOTTOM = [("VSS", 0.3, 0.6), ("VDD", 1.4, 0.8), ("NB", 2.6, 0.4), ("NC", 3.6, 0.4), ("FLOOR", 4.6, 0.4),
                ("OUTR", 5.8, 0.4), ("OUTS", 7.2, 0.4), ("VDD_PIX", 11.6, 0.8), ("VSS", 12.7, 0.6)]
COL_X = 6.5
# the band's buses from the top: net, width; BIAS_EN runs the group's whole width as a control line
BUSES = [("VDD_PIX", 0.8), ("VDD", 0.8), ("VSS", 1.2), ("NB", 0.4), ("NC", 0.4), ("FLOOR", 0.4), ("BIAS_EN", 0.5)]
FULL_WIDTH = {"VDD_PIX", "VDD", "VSS", "BIAS_EN"}
LINES = ("PRE", "SHR", "SHS", "EN")


def mirrored(k):
    """Odd strips are mirrored about their centre line, so neighbours' like hold nodes face each other."""
    return k % 2 == 1


def strip(sink_cell, sh_cell, buffers_cell):
    """One channel: the three leaves abutted, buffers at the bottom, each leaf 13 um wide."""
    cell, y = gdstk.Cell("raikol_strip"), 0.0
    heights = []
    for leaf in (buffers_cell, sh_cell, sink_cell):
        (x0, y0), (x1, y1) = leaf.bounding_box()
        assert abs(x1 - x0 - STRIP_W) < 1e-6, f"{leaf.name} is {x1 - x0:.3f} um wide"
        cell.add(gdstk.Reference(leaf, (-x0, y - y0)))
        heights.append(y1 - y0)
        y += y1 - y0
    return cell, heights


def strip_lines(strip_cell):
    """The leaves' labels on the horizontal lines, in the strip's coordinates: (net, metal) to a
    list of places, one a leaf."""
    found = {}
    for reference in strip_cell.references:
        for label in reference.cell.get_labels(depth=0):
            if label.text in LINES:
                x, y = label.origin
                found.setdefault((label.text, METAL.index((label.layer, 20))), []).append(
                    (x + reference.origin[0], y + reference.origin[1]))
    return found


def side_lane(strip_cell, y0, y1, width=0.3):
    """The x nearest the strip's west edge where a met1 wire from y0 to y1 clears every met1 shape."""
    boxes = [polygon.bounding_box() for polygon in strip_cell.get_polygons(layer=METAL[M1][0], datatype=METAL[M1][1])]
    margin = width / 2 + 0.14
    for step in range(60):
        x = 0.1 + width / 2 + 0.05 * step
        if all(x1 <= x - margin or x0 >= x + margin or b1 <= y0 - 0.5 or b0 >= y1 + 0.5
               for (x0, b0), (x1, b1) in boxes):
            return snap(x)
    raise ValueError("no free met1 lane at the strip's west edge")


def group(sink_cell, sh_cell, buffers_cell, bias_cell):
    """raikol_group: eight strips side by side, odd ones mirrored, over a band of buses that
    joins their tracks to the bias below. OUTR and OUTS run down on met4 across the band and
    the bias to the bottom edge; COL arrives at each strip's top edge."""
    top = Canvas("raikol_group")
    strip_cell, heights = strip(sink_cell, sh_cell, buffers_cell)
    lines = strip_lines(strip_cell)
    (_, _), (bias_w, bias_h) = bias_cell.bounding_box()
    assert BIAS_X + bias_w <= GROUP_W
    top.cell.add(gdstk.Reference(bias_cell, (BIAS_X, 0.0)))

    # bus band: OUTR and OUTS step up to met4 under the strips, then the buses, then the bias's ports
    buses, y = {}, bias_h + 0.6
    for net, width in reversed(BUSES):
        buses[net] = (snap(y + width / 2), width)
        y += width + 0.4
    base = snap(y + 0.6)
    for net, (y, width) in buses.items():
        x0, x1 = (0.0, GROUP_W) if net in FULL_WIDTH else (0.5, GROUP_W - 0.5)
        top.box(METAL[M2], x0, y - width / 2, x1, y + width / 2)
    for k in range(GROUP_STRIPS):
        x0 = STRIP_W * k
        if mirrored(k):
            top.cell.add(gdstk.Reference(strip_cell, (x0 + STRIP_W, base), rotation=math.pi, x_reflection=True))
        else:
            top.cell.add(gdstk.Reference(strip_cell, (x0, base)))
        for net, x, width in STRIP_BOTTOM:
            x = x0 + (STRIP_W - x if mirrored(k) else x)
            if net in buses:
                y = buses[net][0]
                top.box(METAL[M3], x - width / 2, y - 0.25, x + width / 2, base)
                for dx in ([0.0] if width < 0.8 else [-0.2, 0.2]):
                    top.stack(x + dx, y, M2, M3)
            else:
                top.box(METAL[M3], x - width / 2, base - 0.55, x + width / 2, base)
                top.stack(x, base - 0.45, M3, M4)
                top.box(METAL[M4], x - width / 2, 0.0, x + width / 2, base - 0.45)
                top.label(M4, f"{net}{k + 1}", x, 0.2)
        top.box(METAL[M3], x0 + COL_X - 0.2, base + sum(heights) - 0.6, x0 + COL_X + 0.2, base + sum(heights))
        top.label(M3, f"COL{k + 1}", x0 + COL_X, base + sum(heights) - 0.2)

    # the bias's ports up to their buses; IREF down to the bottom edge on met4
    for net, x in BIAS_PORTS.items():
        if net == "IREF":
            top.box(METAL[M3], x - 0.2, bias_h - 0.2, x + 0.2, bias_h + 0.5)
            top.stack(x, bias_h + 0.3, M3, M4)
            top.box(METAL[M4], x - 0.2, 0.0, x + 0.2, bias_h + 0.3)
            top.label(M4, net, x, 0.2)
            continue
        y = buses[net][0]
        top.box(METAL[M3], x - 0.2, bias_h - 0.2, x + 0.2, y)
        top.stack(x, y, M2, M3)
    for net in ("VDD", "VDD_PIX", "VSS", "BIAS_EN"):
        top.label(M2, net, 0.4, buses[net][0])

    # the row and sample lines, labelled where strip 0's leaves label them
    for (net, level), places in lines.items():
        x, y = places[0]
        top.centred(METAL[level], x, base + y, 0.3)
        top.label(level, net, x, base + y)

    # the sink's SHR line joined to the sample-and-hold's on met1 at the group's west side
    (_, low), (_, high) = sorted(lines["SHR", M2], key=lambda place: place[1])
    x = side_lane(strip_cell, low, high)
    top.wire(M1, x, base + low, x, base + high, 0.3)
    for y in (low, high):
        top.stack(x, base + y, M1, M2)
    return top


def main(folder="build/gds"):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    leaves = sink(), sample_hold(), buffers(), bias()
    for canvas in leaves:
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(canvas.cell)
        library.write_gds(out / f"{canvas.cell.name}.gds")
    top = group(*(canvas.cell for canvas in leaves))
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(out / f"{top.cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
