"""Layout of div23_cml, the first CML 2/3 cell: writes build/gds/div23_cml.gds.

Run from the project's root with the kit's KLayout Python: $PYTHON_EXE layout/div23_cml.py

Floor plan: two wiring channels, each between two rows of devices that face it. The top
channel serves the divide-by-2 core: the first latch and the middle followers above it, the
second latch and the output followers below it. The bottom channel serves the swallow logic:
the third latch above it, the p threshold block and the fourth latch below it, so that the
third latch's outputs cross straight to the fourth latch's inputs. Every device terminal is
brought to its channel on a vertical Metal2 stub (Metal4 for the MIM plates) and joins its net
on a horizontal Metal3 track there; the nets that both channels carry (clock, middle level,
fourth latch outputs, bias and supplies) climb from one channel to the other on Metal4 risers
over the two inner rows. Track slots and riser places are chosen by hand.

Devices: npn13G2 is the kit's fixed cell from sg13g2_pr.gds (its generator draws GDS that the
DRC deck refuses); rppd (with its EXTBlock), cap_cmim and ptap1 come from the kit's PCells.
"""

import os
import pathlib
import sys

KLAYOUT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path.insert(0, str(KLAYOUT / "python"))
sys.path.insert(0, str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"))

import klayout.db as db  # noqa: E402
import pya  # noqa: E402,F401  (the kit's PCell library registers through pya)
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "div23_cml.gds"
PRIMITIVES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

# layers (GDS layer, datatype)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
M3_PIN, M3_TEXT = (30, 2), (30, 25)

PITCH = 1.0        # um, channel track pitch: 0.3 um Metal3 and 0.7 um space, which cuts the
                   # coupling of neighbouring tracks to less than half of that at 0.3 um
STUB = 0.3         # um, Metal2 and Metal4 stub width
NPN = 7.2          # um, npn13G2 slot: its 6.7 um cell and 0.5 um between substrate rings
GAP = 0.6          # um, channel edge to the rows' outlines

# --- placement ------------------------------------------------------------------------------
# A row's items are (name, kind, x, nets): npn nets = (collector, base, emitter); res nets =
# (w, l, near end net, far end net); a tap ties the substrate to vss. x is in um.


def row(devices, start):
    """Places devices left to right from start, each in its slot."""
    items, x = [], start
    for name, kind, nets in devices:
        if kind == "npn":
            items.append((name, "npn", x + NPN / 2, nets))
            x += NPN
        elif kind == "res":
            items.append((name, "res", x + 0.5, nets))
            x += nets[0] + 2.6
        else:
            items.append((name, "tap", x + 0.4, ()))
            x += 2.0
    return items


def npn(name, c, b, e):
    return (name, "npn", (c, b, e))


def res(name, w, l, near, far):
    return (name, "res", (w, l, near, far))


def tap(name):
    return (name, "tap", None)


# Each latch is mirrored about its tail: a pair's two devices stand at equal distances from the
# tail, its two loads at the latch's two ends.
# First latch (top row): its top pair takes the fourth latch's outputs, its middle pair the
# middle level; the loads at its ends sit next to the collectors they load.
FIRST = [
    tap("tap_a0"),
    res("xfirst_load_p", 1.0, 2.17, "first_p", "vdd33"),
    npn("xfirst_top_high", "first_p", "fourth_p", "first_upper"),
    npn("xfirst_middle_high", "first_p", "second_middle_p", "first_sense"),
    npn("xfirst_hold_n", "first_p", "first_n", "first_hold"),
    npn("xfirst_clock_sense", "first_sense", "ckn", "first_tail"),
    npn("xfirst_tail.a", "first_tail", "vb_cml", "first_emitter"),
    res("xfirst_degeneration", 2.0, 2.0, "first_emitter", "vss"),
    npn("xfirst_tail.b", "first_tail", "vb_cml", "first_emitter"),
    npn("xfirst_clock_hold", "first_hold", "ckp", "first_tail"),
    npn("xfirst_hold_p", "first_n", "first_p", "first_hold"),
    npn("xfirst_middle_low", "first_upper", "second_middle_n", "first_sense"),
    npn("xfirst_top_low", "first_n", "fourth_n", "first_upper"),
    res("xfirst_load_n", 1.0, 2.17, "first_n", "vdd33"),
    tap("tap_a1"),
]
# Second latch (row under the first, across the top channel): first_p and first_n cross the
# channel to its data pair; its outputs go to the middle followers at the left.
SECOND = [
    res("xsecond_load_p", 1.0, 2.17, "second_p", "vdd33"),
    npn("xsecond_data_n", "second_p", "first_n", "second_sense"),
    npn("xsecond_hold_n", "second_p", "second_n", "second_hold"),
    npn("xsecond_clock_sense", "second_sense", "ckp", "second_tail"),
    npn("xsecond_tail.a", "second_tail", "vb_cml", "second_emitter"),
    res("xsecond_degeneration", 2.0, 2.0, "second_emitter", "vss"),
    npn("xsecond_tail.b", "second_tail", "vb_cml", "second_emitter"),
    npn("xsecond_clock_hold", "second_hold", "ckn", "second_tail"),
    npn("xsecond_hold_p", "second_n", "second_p", "second_hold"),
    npn("xsecond_data_p", "second_n", "first_p", "second_sense"),
    res("xsecond_load_n", 1.0, 2.17, "second_n", "vdd33"),
    tap("tap_a2"),
]
# Output followers (left of the second latch): they take the middle level from the followers
# above them and drive op and on; each follower beside its sink, the two sides mirrored.
OUTPUT = [
    npn("xout_follower_p", "vdd33", "second_middle_p", "op"),
    npn("xout_sink_p", "op", "vb_cml", "out_sink_p"),
    res("xout_sink_degeneration_p", 1.0, 2.0, "out_sink_p", "vss"),
    res("xout_sink_degeneration_n", 1.0, 2.0, "out_sink_n", "vss"),
    npn("xout_sink_n", "on", "vb_cml", "out_sink_n"),
    npn("xout_follower_n", "vdd33", "second_middle_n", "on"),
    tap("tap_a3"),
]
# The static p threshold block: its long resistors hang below the bottom row and its MIM
# filters lie over them.
THRESHOLD = [
    tap("tap_b0"),
    res("xp_drop", 0.5, 48.0, "p_middle", "p_sink_collector"),
    res("xp_sink_degeneration", 1.0, 30.0, "p_sink", "vss"),
    npn("xp_sink", "p_sink_collector", "vb_cml", "p_sink"),
    npn("xp_follower", "vdd33", "p", "p_middle"),
    npn("xreference_follower", "vdd33", "reference", "reference_middle"),
    npn("xreference_sink", "reference_sink_collector", "vb_cml", "reference_sink"),
    res("xreference_sink_degeneration", 1.0, 30.0, "reference_sink", "vss"),
    res("xreference_drop", 0.5, 48.0, "reference_middle", "reference_sink_collector"),
    res("xreference_p", 0.5, 19.0, "fourth_p", "reference"),
    res("xreference_n", 0.5, 19.0, "fourth_n", "reference"),
    tap("tap_b1"),
]
# Fourth latch (bottom row, right of the threshold block, whose reference resistors hang
# from fourth_p and fourth_n beside it): its top pair under the third latch's outputs.
FOURTH = [
    res("xfourth_load_p", 1.0, 4.48, "fourth_p", "vdd33"),
    npn("xfourth_top_low", "fourth_p", "mon", "fourth_upper"),
    npn("xfourth_middle_low", "fourth_p", "reference_middle", "fourth_sense"),
    npn("xfourth_hold_n", "fourth_p", "fourth_n", "fourth_hold"),
    npn("xfourth_clock_sense", "fourth_sense", "ckp", "fourth_tail"),
    npn("xfourth_tail", "fourth_tail", "vb_cml", "fourth_emitter"),
    res("xfourth_degeneration", 1.0, 2.0, "fourth_emitter", "vss"),
    npn("xfourth_clock_hold", "fourth_hold", "ckn", "fourth_tail"),
    npn("xfourth_hold_p", "fourth_n", "fourth_p", "fourth_hold"),
    npn("xfourth_middle_high", "fourth_upper", "p_middle", "fourth_sense"),
    npn("xfourth_top_high", "fourth_n", "mop", "fourth_upper"),
    res("xfourth_load_n", 1.0, 4.48, "fourth_n", "vdd33"),
    tap("tap_b2"),
]
# Third latch (row above the bottom channel, over the fourth latch): mop and mon cross the
# channel straight down to the fourth latch's top pair.
THIRD = [
    res("xthird_load_p", 1.0, 4.48, "mop", "vdd33"),
    npn("xthird_top_low", "mop", "min", "third_upper"),
    npn("xthird_middle_low", "mop", "second_middle_n", "third_sense"),
    npn("xthird_hold_n", "mop", "mon", "third_hold"),
    npn("xthird_clock_sense", "third_sense", "ckn", "third_tail"),
    npn("xthird_tail", "third_tail", "vb_cml", "third_emitter"),
    res("xthird_degeneration", 1.0, 2.0, "third_emitter", "vss"),
    npn("xthird_clock_hold", "third_hold", "ckp", "third_tail"),
    npn("xthird_hold_p", "mon", "mop", "third_hold"),
    npn("xthird_middle_high", "third_upper", "second_middle_p", "third_sense"),
    npn("xthird_top_high", "mon", "mip", "third_upper"),
    res("xthird_load_n", 1.0, 4.48, "mon", "vdd33"),
    tap("tap_b3"),
]
# Middle followers (top row, left of the first latch): each follower beside its sink, the two
# sides mirrored; their 11.4 um drops stand at the outer ends, where the top row has room.
MIDDLE = [
    tap("tap_b4"),
    res("xmiddle_drop_p", 1.0, 11.4, "second_middle_p", "middle_collector_p"),
    npn("xmiddle_follower_p", "vdd33", "second_p", "second_middle_p"),
    npn("xmiddle_sink_p", "middle_collector_p", "vb_cml", "middle_sink_p"),
    res("xmiddle_sink_degeneration_p", 1.0, 2.0, "middle_sink_p", "vss"),
    res("xmiddle_sink_degeneration_n", 1.0, 2.0, "middle_sink_n", "vss"),
    npn("xmiddle_sink_n", "middle_collector_n", "vb_cml", "middle_sink_n"),
    npn("xmiddle_follower_n", "vdd33", "second_n", "second_middle_n"),
    res("xmiddle_drop_n", 1.0, 11.4, "second_middle_n", "middle_collector_n"),
]

X_B1 = 11.5    # um: the second latch under the first, where no stub meets one from above
X_A2 = 47.0    # um: the third latch over the fourth, likewise

# Rows: (channel, side, devices, x of the first slot); side +1 above the channel, -1 below.
# Top channel: the middle followers, then the first latch, above; the output followers, then the
# second latch under the first, below. Bottom channel: the third latch above; the threshold
# block, then the fourth latch under the third, below.
ROWS = {
    "A1": (1, 1, row(MIDDLE + FIRST, 0.0)),
    "B1": (1, -1, row(OUTPUT + SECOND, X_B1)),
    "A2": (2, 1, row(THIRD, X_A2)),
    "B2": (2, -1, row(THRESHOLD + FOURTH, 0.0)),
}

# MIM filters of the threshold block: (name, size um, top-plate net, x, y of the MIM's lower
# left corner; the bottom channel's lower edge is y = 0). They lie over the long resistors of
# that block, below its transistors; the bottom plates go to vss.
MIMS = [
    ("xreference_filter", 5.0, "reference", 29.0, -16.0),
    ("xreference_middle_filter", 4.0, "reference_middle", 40.0, -16.0),
    ("xp_filter", 4.0, "p_middle", 29.0, -26.0),
]

# Metal4 risers between the channels: net -> x, near the middle of the net's two tracks
RISERS = {
    "vss": 20.0,
    "vb_cml": 50.0,
    "fourth_p": 57.6,
    "second_middle_p": 62.4,
    "second_middle_n": 65.6,
    "vdd33": 70.0,
    "ckn": 84.4,
    "ckp": 88.0,
    "fourth_n": 126.6,
}

# Track slots of each channel, from its upper edge; nets whose spans do not overlap share a
# slot. The upper row's nets take the upper slots, the lower row's the lower ones, and the
# nets of both rows the middle, with the supplies and bias between the fast nets of the two
# rows; the two nets of a differential pair stand apart, except the clock pair, side by side
# for about 16 um in the top channel.
SLOTS = {
    1: {
        "first_upper": 0, "middle_collector_p": 0, "middle_sink_n": 0,
        "first_sense": 1, "middle_sink_p": 1, "middle_collector_n": 1,
        "first_hold": 2,
        "first_tail": 3,
        "first_emitter": 4,
        "first_p": 5, "fourth_n": 5,
        "second_p": 6,
        "second_middle_p": 7, "ckp": 7,
        "fourth_p": 8, "ckn": 8,
        "vb_cml": 9,
        "vdd33": 10,
        "vss": 11,
        "second_middle_n": 12,
        "second_n": 13,
        "first_n": 14,
        "second_emitter": 15,
        "second_tail": 16,
        "second_hold": 17, "out_sink_p": 17, "out_sink_n": 17,
        "second_sense": 18, "op": 18, "on": 18,
    },
    2: {
        "second_middle_p": 0, "min": 0, "mip": 0,
        "second_middle_n": 1, "third_hold": 1,
        "third_upper": 2,
        "third_sense": 3,
        "third_tail": 4,
        "third_emitter": 5,
        "mop": 6,
        "ckp": 7,
        "fourth_p": 8,
        "vb_cml": 9,
        "vdd33": 10,
        "vss": 11,
        "fourth_n": 12,
        "ckn": 13,
        "mon": 14,
        "fourth_emitter": 15,
        "p_middle": 16,
        "fourth_tail": 17, "reference_sink": 17,
        "fourth_hold": 18, "reference_middle": 18,
        "fourth_sense": 19, "p_sink": 19, "reference_sink_collector": 19,
        "fourth_upper": 20, "p_sink_collector": 20, "p": 20, "reference": 20,
    },
}
SLOT_COUNT = {channel: max(slots.values()) + 1 for channel, slots in SLOTS.items()}
HEIGHT = {channel: count * PITCH for channel, count in SLOT_COUNT.items()}
# channel 2 from y = 0; channel 1 above the two inner rows (npn13G2 cells 7.11 um tall)
BOTTOM = {2: 0.0, 1: HEIGHT[2] + 2 * GAP + 2 * 7.11 + 0.6}
PORTS = ("vdd33", "vss", "ckp", "ckn", "mip", "min", "p", "op", "on", "mop", "mon", "vb_cml")


def track_y(channel, net):
    """Centre of a net's track in a channel."""
    return BOTTOM[channel] + HEIGHT[channel] - PITCH * (SLOTS[channel][net] + 0.5)


def track_width(net):
    """0.3 um for a signal, 0.4 um for the supplies."""
    return 0.4 if net in ("vdd33", "vss") else 0.3


def row_edge(channel, side):
    """y of a row's outline edge at its channel."""
    return BOTTOM[channel] + HEIGHT[channel] + GAP if side > 0 else BOTTOM[channel] - GAP


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(str(PRIMITIVES))
        self.top = self.layout.create_cell("div23_cml")
        self.npn = self.layout.cell("npn13G2")
        self.stubs = []   # (net, layer, box) of every stub, for the spacing check below

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, layer, x, y, size=0.19):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def wire(self, net, x, y0, y1, layer):
        """A vertical wire from y0 to y1, with 0.15 um beyond each end for its vias."""
        low, high = min(y0, y1) - 0.15, max(y0, y1) + 0.15
        self.box(layer, x - STUB / 2, low, x + STUB / 2, high)
        self.stubs.append((net, layer, (x - STUB / 2, low, x + STUB / 2, high)))

    def stub(self, channel, net, x, y, layer=M2):
        """A vertical stub from (x, y) to the net's track, with its via onto Metal3."""
        ty = track_y(channel, net)
        self.wire(net, x, y, ty, layer)
        self.via(V2 if layer == M2 else V3, x, ty)
        return (channel, net, x)

    def npn13g2(self, channel, side, x, nets):
        """The kit's npn13G2 cell centred at x. Above a channel as drawn, below it mirrored, so
        that the emitter and base face the channel. Collector and base leave on Metal1 to
        either side of the emitter's Metal2 pad and drop on Metal2 stubs."""
        c, b, e = nets
        y = row_edge(channel, side) + side * 3.33
        trans = db.DTrans(db.DTrans.R0 if side > 0 else db.DTrans.M0, x, y)
        self.top.insert(db.DCellInstArray(self.npn.cell_index(), trans))
        yc, yb = y + side * 1.14, y - side * 1.13
        self.box(M1, x - 2.25, yc - 0.12, x - 0.5, yc + 0.12)
        self.via(V1, x - 2.0, yc)
        self.box(M1, x + 0.5, yb - 0.12, x + 2.25, yb + 0.12)
        self.via(V1, x + 2.0, yb)
        return [self.stub(channel, c, x - 2.0, yc), self.stub(channel, e, x, y), self.stub(channel, b, x + 2.0, yb)]

    def rppd(self, channel, side, x, params):
        """A straight rppd PCell (its EXTBlock included); the near end drops straight to the
        channel, the far end jogs on Metal2 to a stub beside the body."""
        w, l, near, far = params
        edge = row_edge(channel, side)
        y0 = edge + 0.61 if side > 0 else edge - 0.61 - l
        self.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}, x, y0)
        near_y = y0 - 0.28 if side > 0 else y0 + l + 0.28
        far_y = y0 + l + 0.28 if side > 0 else y0 - 0.28
        xm, xf = x + w / 2, x + w + 0.9
        self.via(V1, xm, near_y)
        self.via(V1, xm, far_y)
        self.box(M2, xm - 0.15, far_y - 0.15, xf + 0.15, far_y + 0.15)
        return [self.stub(channel, near, xm, near_y), self.stub(channel, far, xf, far_y)]

    def ptap(self, channel, side, x):
        """A 1 um substrate tie to vss."""
        edge = row_edge(channel, side)
        y0 = edge + 0.1 if side > 0 else edge - 1.1
        self.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y0)
        self.via(V1, x + 0.5, y0 + 0.5)
        return [self.stub(channel, "vss", x + 0.5, y0 + 0.5)]

    def cmim(self, size, net, x, y):
        """cap_cmim with its top plate (TopMetal1) led out to a Metal5 island through TopVia1,
        and its bottom plate (Metal5) through a tab; both drop to the bottom channel on Metal4."""
        self.pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
        ym = y + size / 2
        # bottom plate: a Metal5 tab to the left, Via4 to a Metal4 stub to vss
        self.box(M5, x - 2.0, ym - 0.5, x - 0.6, ym + 0.5)
        self.via(V4, x - 1.5, ym)
        self.box(M4, x - 1.8, ym - 0.3, x - 1.2, ym + 0.3)
        # top plate: a TopMetal1 strap to the right, TopVia1 to a Metal5 island clear of the plate
        self.box(TM1, x + size - 1.0, ym - 0.82, x + size + 2.2, ym + 0.82)
        self.box(M5, x + size + 0.9, ym - 0.5, x + size + 3.0, ym + 0.5)
        self.via(TV1, x + size + 1.4, ym, 0.42)
        self.via(V4, x + size + 2.6, ym)
        self.box(M4, x + size + 2.3, ym - 0.3, x + size + 2.9, ym + 0.3)
        return [self.stub(2, "vss", x - 1.5, ym, M4), self.stub(2, net, x + size + 2.6, ym, M4)]

    def riser(self, net, x):
        """A Metal4 riser from the net's track in the bottom channel to its track in the top one."""
        y2, y1 = track_y(2, net), track_y(1, net)
        self.wire(net, x, y2, y1, M4)
        self.via(V3, x, y2)
        self.via(V3, x, y1)
        return [(2, net, x), (1, net, x)]


def check_spacing(stubs, space=0.21):
    """Stubs of different nets on one layer must keep the metal space, and stubs of one net
    may overlap where they meet on a track but leave no notch; a layout that breaks this is a
    placement error in this script."""
    bad = []
    for i, (net_a, layer_a, a) in enumerate(stubs):
        for net_b, layer_b, b in stubs[i + 1:]:
            if layer_a != layer_b:
                continue
            dx = max(a[0] - b[2], b[0] - a[2])
            dy = max(a[1] - b[3], b[1] - a[3])
            if net_a == net_b and (dx < 0 and abs(a[0] - b[0]) < 1e-6 or dy > space):
                continue
            if dx < space and dy < space:
                bad.append(f"stubs of {net_a} and {net_b} collide near x = {a[0]:.2f}, y = {a[1]:.2f}")
    if bad:
        raise SystemExit("\n".join(bad))


def terminals(drawing):
    """Draws every device and riser; returns (channel, net, x) of every stub's track end."""
    found = []
    for channel, side, items in ROWS.values():
        for name, kind, x, nets in items:
            if kind == "npn":
                found += drawing.npn13g2(channel, side, x, nets)
            elif kind == "res":
                found += drawing.rppd(channel, side, x, nets)
            else:
                found += drawing.ptap(channel, side, x)
    for name, size, net, x, y in MIMS:
        found += drawing.cmim(size, net, x, y)
    for net, x in RISERS.items():
        found += drawing.riser(net, x)
    return found


def main():
    drawing = Drawing()
    found = terminals(drawing)
    check_spacing(drawing.stubs)

    # one Metal3 track a net and channel over the span of its stubs; tracks sharing a slot
    # must not touch
    spans = {}
    for channel, net, x in found:
        low, high = spans.get((channel, net), (x, x))
        spans[(channel, net)] = (min(low, x), max(high, x))
    taken = {}
    labelled = set()
    for (channel, net), (low, high) in sorted(spans.items()):
        if net not in SLOTS[channel]:
            raise SystemExit(f"net {net} has no track slot in channel {channel}")
        slot = (channel, SLOTS[channel][net])
        for other, (a, b) in taken.get(slot, []):
            if not (high + 0.7 < a or low - 0.7 > b):
                raise SystemExit(f"tracks of {net} and {other} overlap in channel {channel}")
        taken.setdefault(slot, []).append((net, (low, high)))
        y, half = track_y(channel, net), track_width(net) / 2
        if high - low < 0.6:
            # a net with one stub: the track still meets Metal3's least area
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        drawing.box(M3, low - 0.2, y - half, high + 0.2, y + half)
        if net in PORTS and net not in labelled:
            # the port: its track as a Metal3 pin, labelled at its middle
            labelled.add(net)
            drawing.box(M3_PIN, low - 0.2, y - half, high + 0.2, y + half)
            text = db.DText(net, db.DTrans((low + high) / 2, y))
            drawing.top.shapes(drawing.layout.layer(*M3_TEXT)).insert(text)
    missing = set(PORTS) - labelled
    if missing:
        raise SystemExit(f"ports without a track: {sorted(missing)}")

    # keep only the top cell and what it uses, then write
    used = set(drawing.top.called_cells()) | {drawing.top.cell_index()}
    for cell in list(drawing.layout.each_cell()):
        if cell.cell_index() not in used:
            drawing.layout.delete_cell(cell.cell_index())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUT))
    box = drawing.top.dbbox()
    print(f"{OUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, "
          f"{sum(1 for _ in drawing.top.each_inst())} instances")


if __name__ == "__main__":
    main()
