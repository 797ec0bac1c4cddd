"""Draws the read decoder, rdecoder, on sky130A layers with gdstk."""

import argparse
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# RULES IN USE
# Region and gate pitch are wider than the rules need, so that a gate's local interconnect
# strip can run up over the gate to any track, between the source and drain strips.
CONTACT = 0.17
REGION = 0.55
TAP_WIDTH = 0.41
TAP_HEIGHT = 0.53
DIFF_SPACE = 0.27
WELL_TO_NDIFF = 0.34
WELL_OVER_PDIFF = 0.18
IMPLANT_OVER_DIFF = 0.125
PAD_TO_DIFF = 0.235
TRACK_WIDTH = 0.23
RAIL = 0.24
VIA_PAD = (0.32, 0.26)
LINE_WIDTH = 0.26
LINE_PITCH = 0.7
# Only the wordlines come within this of the edge that the array abuts, and the array keeps
# the same, so the VDDP and VDDAO wells keep their spacing and no rail meets the other's.
EDGE_CLEARANCE = 0.7

# STRIPS
# Every strip draws its diffusion in one band with gate contacts below it, vss along its
# bottom edge and vddp along its top edge, and met1 tracks across it.
DIFF_BOTTOM = 0.80
ROW_HEIGHT = 2.72
ROW_TALLEST = 1.65
# WLEN takes the track next to the gate contacts, since it reaches two gates in every row,
# and the track above it stays empty left of the drivers, away from the predecode inputs.
ROW_TRACKS = {"wlen": 0.56, "pa": 1.36, "wl": 1.36, "wl_n": 1.76, "clamp": 1.76, "pb": 2.16}
# Group strips are not held to the row pitch, so their devices take fewer, taller fingers
# and the strips stay short.
GROUP_HEIGHT = 4.4
GROUP_PITCH = 4.7
GROUP_TALLEST = 3.0
GROUP_TRACK_Y = [0.56 + 0.4 * k for k in range(8)]


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon(cell, x, y):
    square(cell, MCON, x, y, CONTACT)
    box(cell, MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via(cell, x, y):
    square(cell, VIA, x, y, 0.15)
    box(cell, MET1, x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
    box(cell, MET2, x - LINE_WIDTH / 2, y - 0.16, x + LINE_WIDTH / 2, y + 0.16)


class Strip:
    """One band of devices between a vss rail and a vddp rail, with met1 tracks across it."""

    def __init__(self, name, height, tallest, tracks, shared_rails=False):
        self.cell = gdstk.Cell(name)
        self.height = height
        self.tallest = tallest
        self.shared_rails = shared_rails
        self.rail_contact = 0.0 if shared_rails else 0.12
        self.tracks = tracks
        self.x = 0.0
        self.pieces = []
        self.spans = {}
        self.gates = {}
        self.kind = None

    # TRACKS AND RAILS

    def reach(self, net, x, y_low, y_high):
        """Covers contacts at x from y_low to y_high and carries them to the net's rail or track."""
        box(self.cell, LI, x - 0.085, y_low, x + 0.085, y_high)
        if net == "vss":
            box(self.cell, LI, x - 0.085, self.rail_contact - 0.085, x + 0.085, y_high)
            mcon(self.cell, x, self.rail_contact)
            return
        if net == "vddp":
            box(self.cell, LI, x - 0.085, y_low, x + 0.085, self.height - self.rail_contact + 0.085)
            mcon(self.cell, x, self.height - self.rail_contact)
            return
        if net not in self.tracks:
            return
        y = self.tracks[net]
        box(self.cell, LI, x - 0.085, min(y_low, y - 0.085), x + 0.085, max(y_high, y + 0.085))
        mcon(self.cell, x, y)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def extend(self, net, x):
        """Stretches a track to x, where the level above may drop a via."""
        low, high = self.spans[net]
        self.spans[net] = (min(low, x), max(high, x))

    # DEVICES

    def start(self, kind):
        if self.kind is None:
            pass
        elif self.kind != kind:
            self.x += WELL_TO_NDIFF + WELL_OVER_PDIFF
        else:
            self.x += DIFF_SPACE
        self.kind = kind

    def tap(self, kind):
        """A substrate tap (kind n) or a well tap (kind p), tied to its rail."""
        self.start(kind)
        x0 = self.x
        box(self.cell, TAP, x0, DIFF_BOTTOM, x0 + TAP_WIDTH, DIFF_BOTTOM + TAP_HEIGHT)
        centre = x0 + TAP_WIDTH / 2
        square(self.cell, LICON, centre, DIFF_BOTTOM + TAP_HEIGHT / 2, CONTACT)
        y = DIFF_BOTTOM + TAP_HEIGHT / 2
        self.reach("vss" if kind == "n" else "vddp", centre, y - 0.165, y + 0.165)
        self.x = x0 + TAP_WIDTH
        self.pieces.append((kind, "tap", x0, self.x))

    def device(self, kind, width, gates, regions, length=0.15):
        """One diffusion with its gates in a row; regions are the nets between and beside them."""
        assert len(regions) == len(gates) + 1 and width <= self.tallest + 1e-9
        self.start(kind)
        x0 = self.x
        top = DIFF_BOTTOM + width
        count = int((width - 0.12 - CONTACT) / (2 * CONTACT) + 1e-9) + 1
        first = snap(DIFF_BOTTOM + width / 2 - (count - 1) * CONTACT)
        x = x0
        for index, net in enumerate(regions):
            centre = x + REGION / 2
            for k in range(count):
                square(self.cell, LICON, centre, first + 2 * CONTACT * k, CONTACT)
            self.reach(net, centre, first - 0.165, first + 2 * CONTACT * (count - 1) + 0.165)
            x += REGION
            if index == len(gates):
                break

            # gate, with its contact below the diffusion
            gate = x + length / 2
            pad_top = DIFF_BOTTOM - PAD_TO_DIFF + 0.08
            box(self.cell, POLY, x, pad_top - 0.33, x + length, top + 0.13)
            half = max(length, 0.27) / 2
            box(self.cell, POLY, gate - half, pad_top - 0.33, gate + half, pad_top)
            square(self.cell, LICON, gate, pad_top - 0.165, CONTACT)
            box(self.cell, NPC, gate - half - 0.05, pad_top - 0.35, gate + half + 0.05, pad_top + 0.02)
            self.reach(gates[index], gate, pad_top - 0.33, pad_top)
            self.gates.setdefault(gates[index], []).append(gate)
            x += length
        box(self.cell, DIFF, x0, DIFF_BOTTOM, x, top)
        self.x = x
        self.pieces.append((kind, "device", x0, x))

    # FINISH

    def finish(self, well_full_height=False, well_to_vddp=False, clearance=0.0):
        """Draws implants, wells, rails and tracks, and returns the strip's width.

        With a clearance, the strip's right edge lies that far beyond its last implant, the
        rails stop that far short of it, and only tracks stretched to the edge reach it.
        """
        if clearance:
            width = snap(self.x + IMPLANT_OVER_DIFF + clearance)
        else:
            width = snap(self.x + 0.4)
        low, high = DIFF_BOTTOM - 0.18, DIFF_BOTTOM + self.tallest + 0.18

        # implants, split halfway between pieces of other kinds
        # In mirrored rows they run to the cell edge, to merge with the neighbour's.
        bottom, top = (0, self.height) if self.shared_rails else (low, high)
        for index, (kind, what, x0, x1) in enumerate(self.pieces):
            before = self.pieces[index - 1] if index else None
            after = self.pieces[index + 1] if index + 1 < len(self.pieces) else None
            left = (before[3] + x0) / 2 if before else x0 - IMPLANT_OVER_DIFF
            right_edge = (x1 + after[2]) / 2 if after else x1 + IMPLANT_OVER_DIFF
            n_implant = (kind == "n") == (what == "device")
            box(self.cell, NSDM if n_implant else PSDM, left, bottom, right_edge, top)

        # well over each run of p pieces
        runs = []
        for kind, _, x0, x1 in self.pieces:
            if kind == "p" and runs and runs[-1][2]:
                runs[-1][1] = x1
            else:
                runs.append([x0, x1, kind == "p"])
        for x0, x1, is_p in runs:
            if is_p:
                bottom, top = (0, self.height) if well_full_height else (low, self.height if well_to_vddp else high)
                box(self.cell, NWELL, x0 - WELL_OVER_PDIFF, bottom, x1 + WELL_OVER_PDIFF, top)

        # A shared rail sits on the cell edge, half in the mirrored neighbour.
        reach = RAIL if self.shared_rails else 0
        box(self.cell, MET1, 0, -reach, width - clearance, RAIL)
        box(self.cell, MET1, 0, self.height - RAIL, width - clearance, self.height + reach)
        for net, (x0, x1) in self.spans.items():
            y = self.tracks[net]
            box(self.cell, MET1, x0 - 0.145, y - TRACK_WIDTH / 2, x1 + 0.145, y + TRACK_WIDTH / 2)
            for other, (u0, u1) in self.spans.items():
                if other != net and self.tracks[other] == y and u0 < x1 + 0.43 and x0 < u1 + 0.43:
                    raise ValueError(f"{self.cell.name}: tracks {net} and {other} overlap")
        self.width = width
        if clearance:
            self.check_edge(width - clearance)
        return width

    def check_edge(self, limit):
        """Stops if anything but a met1 track passes limit."""
        tracks = {round(self.tracks[net] - TRACK_WIDTH / 2, 3) for net in self.spans}
        for polygon in self.cell.polygons:
            (_, y0), (x1, _) = polygon.bounding_box()
            if x1 > limit + 1e-6 and not ((polygon.layer, polygon.datatype) == MET1 and round(y0, 3) in tracks):
                raise ValueError(f"{self.cell.name}: layer {polygon.layer}/{polygon.datatype} reaches x = {x1:.3f}, past {limit:.3f}")


# CELLS

def row_cell(bus):
    """One row: the NAND3 row gate, the wordline driver and the wordline clamp.

    The wordline alone reaches the right edge, on met1 at the row's middle, where the
    array's read wordline meets it.
    """
    strip = Strip("row", ROW_HEIGHT, ROW_TALLEST, ROW_TRACKS, shared_rails=True)
    strip.x = bus
    strip.tap("n")
    strip.device("n", 1.26, ["pa", "pb", "wlen"], ["vss", "mid1", "mid2", "wl_n"])  # row_nand3 stack
    strip.device("p", 1.09, ["wlen"], ["wl_n", "vddp"])  # row_nand3 pull-up that releases the wordline
    strip.device("p", 0.42, ["pb", "pa"], ["wl_n", "vddp", "wl_n"])  # row_nand3 pull-ups, minimum
    strip.device("p", 1.325, ["wl_n"] * 3, ["vddp", "wl", "vddp", "wl"])  # 3.98 um row_driver
    strip.tap("p")
    strip.device("n", 0.995, ["wl_n"] * 2, ["vss", "wl", "vss"])  # 1.99 um row_driver
    strip.device("n", 0.42, ["clamp"], ["wl", "vss"])  # wl_clamp
    strip.tap("n")
    strip.extend("wl", snap(strip.x + IMPLANT_OVER_DIFF + EDGE_CLEARANCE) - 0.145)
    strip.finish(well_full_height=True, clearance=EDGE_CLEARANCE)
    return strip


def line_cell():
    """One predecode line: dynamic node, keeper, buffer and line driver."""
    tracks = dict(zip(["ax", "ay", "ph", "foot", "line", "pre_n", "buffer", "out"], GROUP_TRACK_Y))
    strip = Strip("predecode_line", GROUP_HEIGHT, GROUP_TALLEST, tracks)
    strip.tap("n")
    strip.device("n", 1.0, ["ph"], ["vss", "foot"])  # foot
    strip.device("n", 1.0, ["ax", "ay"], ["line", "foot", "line"])  # the two mismatch branches
    strip.device("n", 0.42, ["line"], ["vss", "buffer"])  # line_buffer, skewed toward its rise
    strip.tap("p")
    strip.device("p", 0.42, ["pre_n"], ["vddp", "line"])  # precharge
    strip.device("p", 0.42, ["buffer"], ["line", "vddp"], length=1.0)  # long-channel keeper
    strip.device("p", 1.455, ["line"] * 2, ["vddp", "buffer", "vddp"])  # 2.91 um line_buffer
    strip.device("p", 1.0, ["buffer"], ["vddp", "out"])  # line_driver, skewed toward its fall
    strip.device("n", 1.9, ["buffer"], ["out", "vss"])  # line_driver
    strip.tap("n")
    return strip


def enable_cell():
    """The replica sense and the row enable gate and driver, then the replica load by the columns."""
    tracks = dict(zip(["rep", "done", "en", "ph", "mid2", "mid1", "wlen_n", "wlen"], GROUP_TRACK_Y))
    strip = Strip("row_enable", GROUP_HEIGHT, GROUP_TALLEST, tracks)
    strip.tap("n")
    strip.device("n", 1.26, ["rep"], ["vss", "done"])  # replica_sense, next to the gate it drives
    strip.device("n", 1.745, ["done", "en", "ph", "ph", "en", "done"],
                 ["wlen_n", "mid2", "mid1", "vss", "mid1", "mid2", "wlen_n"])  # 3.49 um wlen_nand3 stack, folded
    strip.tap("p")
    strip.device("p", 1.37, ["done", "en"], ["wlen_n", "vddp", "wlen_n"])  # wlen_nand3, half width where ph ends the phase first
    strip.device("p", 2.74, ["ph"], ["wlen_n", "vddp"])  # wlen_nand3
    strip.device("p", 2.52, ["rep"], ["vddp", "done"])  # replica_sense
    strip.device("p", 2.35, ["wlen_n"] * 4, ["vddp", "wlen"] * 2 + ["vddp"])  # 9.4 um wlen_driver
    strip.device("p", 0.42, ["rep"] * 4, ["vddp"] * 5)  # four row gate inputs of load
    strip.tap("p")
    strip.device("n", 2.075, ["wlen_n"] * 2, ["wlen", "vss", "wlen"])  # 4.15 um wlen_driver
    strip.device("n", 1.26, ["rep"] * 4, ["vss"] * 5)  # four row gate inputs of load
    strip.tap("n")
    return strip


# FLOOR PLAN
# The strips stand in one stack left of the rows and within their height. The eight
# predecode lines go in mirrored pairs that share their vddp rail and well, which is what
# lets the stack fit. Each group B line sits as near as it can to the four rows that it
# selects, so its column spans little more than those rows, and the four share one track.
# Each group A line reaches a row in every quarter anyway and fills a place between. The
# row enable and the replica line take no address and go on top, so the literals stay
# short. Every input enters at the bottom edge. The supplies, then ph and pre_n, run
# nearest the strips, since they reach every strip.

INPUTS = ["en", "a0", "a0b", "a1", "a1b", "a2", "a2b", "a3", "a3b", "pre_n", "ph", "vss", "vddp"]
COLUMNS = ["pb", "replica", "pa0", "pa1", "pa2", "pa3", "wlen"]
LITERALS = [("", ""), ("b", ""), ("", "b"), ("b", "b")]
STACK = [("pb0", "pa0"), ("pa1", "pb1"), ("pa2", "pa3"), ("pb2", "pb3"), ("enable",), ("replica",)]
# Facing vss edges stand a met1 space apart, which leaves their wells 1.38 um apart. A
# vddp edge facing a vss edge keeps GROUP_PITCH.
VSS_EDGE_GAP = 0.14

# Strip outputs cross the rows' bus region on met1 only at these heights within a row,
# halfway between the row's own tracks, where no rail or stub of any row can meet them.
CROSSINGS = [0.96, 1.76]


def links(name):
    """The input lines and columns that one strip's tracks meet."""
    if name == "enable":
        return {"en": "en", "ph": "ph", "rep": "replica", "wlen": "wlen"}
    if name == "replica":
        return {"ax": "vddp", "ay": "vss", "ph": "ph", "pre_n": "pre_n", "out": "replica"}
    low, high = ("0", "1") if name[1] == "a" else ("2", "3")
    first, second = LITERALS[int(name[2])]
    return {"ax": f"a{low}{first}", "ay": f"a{high}{second}", "ph": "ph", "pre_n": "pre_n", "out": name}


def column_of(net):
    return "pb" if net.startswith("pb") else net


def stack(top):
    """Each strip's name, lower edge and mirroring, with the stack's top edge at top."""
    placed, y = [], 0.0
    for item in STACK:
        if placed:
            y += VSS_EDGE_GAP if placed[-1][2] else GROUP_PITCH - GROUP_HEIGHT
        placed.append((item[0], y, False))
        y += GROUP_HEIGHT
        if len(item) == 2:
            # the pair's two vddp rails lie on one another
            y -= RAIL
            placed.append((item[1], y, True))
            y += GROUP_HEIGHT
    return [(name, snap(y0 + top - y), mirrored) for name, y0, mirrored in placed]


def crossing(y0, y):
    """The crossing height nearest y, a track and a space clear of the rails of the strip at y0."""
    clear = RAIL + 0.14 + TRACK_WIDTH
    low, high = y0 + clear, y0 + GROUP_HEIGHT - clear
    heights = [ROW_HEIGHT * n + local for n in range(-1, 20) for local in CROSSINGS]
    return min((h for h in heights if low <= h <= high), key=lambda h: abs(h - y))


def draw():
    library = gdstk.Library("abalone_file", unit=1e-6, precision=5e-9)
    top = gdstk.Cell("rdecoder")
    line, enable = line_cell(), enable_cell()
    for strip, outputs in ((line, ["out"]), (enable, ["rep", "wlen"])):
        for net in ("ax", "ay", "ph", "pre_n", "en"):
            if net in strip.tracks:
                strip.extend(net, 0.145)
        for net in outputs:
            strip.extend(net, snap(strip.x + 0.4) - 0.145)
    line.finish(well_to_vddp=True)
    enable.finish()

    # columns left to right
    # Input lines, the strips, two jogs, then the row cell, whose bus region holds the
    # supply straps and the columns.
    x_input = {name: 0.3 + LINE_PITCH * k for k, name in enumerate(INPUTS)}
    group_x = x_input[INPUTS[-1]] + 0.6
    x_jog = {"rep": group_x + enable.width + 0.4}
    x_jog["out"] = x_jog["wlen"] = x_jog["rep"] + 0.6
    row_x = x_jog["out"] + 0.5
    x_strap = {"vddp": row_x + 0.5, "vss": row_x + 0.5 + LINE_PITCH}
    x_column = {name: x_strap["vss"] + LINE_PITCH * (k + 1) for k, name in enumerate(COLUMNS)}
    row = row_cell(x_column[COLUMNS[-1]] + 0.6 - row_x)
    library.add(line.cell, enable.cell, row.cell, top)
    rows_top = 16 * ROW_HEIGHT
    reach = {}

    def meet(name, y):
        low, high = reach.get(name, (y, y))
        reach[name] = (min(low, y), max(high, y))

    # rows, mirrored in pairs so that neighbours share a rail
    # Each row's inputs reach left only as far as their own columns.
    clamp_x = row_x + row.gates["clamp"][0]
    for k in range(16):
        y0 = ROW_HEIGHT * k
        at = place(top, row.cell, (row_x, y0), ROW_HEIGHT, mirrored=k % 2 == 1)
        for net, column in (("pa", f"pa{k % 4}"), ("pb", f"pb{k // 4}"), ("wlen", "wlen")):
            x, y = x_column[column_of(column)], at(ROW_TRACKS[net])
            start = row_x + row.spans[net][0]
            box(top, MET1, x - 0.16, y - TRACK_WIDTH / 2, start, y + TRACK_WIDTH / 2)
            via(top, x, y)
            meet(column, y)
        via(top, clamp_x, at(ROW_TRACKS["clamp"]))
        label(top, f"wl{k}", row_x + row.width - 0.2, at(ROW_TRACKS["wl"]), MET1_LABEL)
    for k in range(17):
        via(top, x_strap["vss" if k % 2 == 0 else "vddp"], ROW_HEIGHT * k)

    # strips, each output jogged on met1 to a crossing height
    # The stack ends where the via pads on its top rail end level with row 15's rail.
    placed = stack(rows_top + RAIL - (VIA_PAD[0] / 2 - RAIL / 2))
    rails = {}
    for name, y0, mirrored in placed:
        strip = enable if name == "enable" else line
        at = place(top, strip.cell, (group_x, y0), GROUP_HEIGHT, mirrored)
        for net in ("vss", "vddp"):
            y = at(RAIL / 2 if net == "vss" else GROUP_HEIGHT - RAIL / 2)
            rails.setdefault(net, set()).add(y)
        for net, target in links(name).items():
            y = at(strip.tracks[net])
            if target in x_input:
                box(top, MET1, x_input[target] - 0.16, y - TRACK_WIDTH / 2, group_x + 0.5, y + TRACK_WIDTH / 2)
                via(top, x_input[target], y)
                meet(target, y)
                continue
            jog = x_jog[net]
            low, high = reach.get(target, (y, y))
            cross = crossing(y0, min(max(y, low), high))
            x = x_column[column_of(target)]
            box(top, MET1, group_x + strip.width - 0.5, y - TRACK_WIDTH / 2, jog + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
            box(top, MET1, jog - TRACK_WIDTH / 2, min(y, cross) - TRACK_WIDTH / 2, jog + TRACK_WIDTH / 2, max(y, cross) + TRACK_WIDTH / 2)
            box(top, MET1, jog - TRACK_WIDTH / 2, cross - TRACK_WIDTH / 2, x + 0.16, cross + TRACK_WIDTH / 2)
            via(top, x, cross)
            meet(target, cross)

    # strip rails to their input lines
    # Rails that face across VSS_EDGE_GAP take one via, with the gap filled beside it.
    for net, heights in rails.items():
        heights = sorted(heights)
        while heights:
            low = high = heights.pop(0)
            if heights and heights[0] - low < RAIL + VSS_EDGE_GAP + 1e-6:
                high = heights.pop(0)
            box(top, MET1, x_input[net] - 0.16, low - RAIL / 2, group_x + 0.5, high + RAIL / 2)
            via(top, x_input[net], (low + high) / 2)
            meet(net, (low + high) / 2)

    # supplies between the strips and the rows
    # The bottom strip's vss rail runs on into row 0's. The top strip's vddp rail climbs to
    # met2 short of the rows, since row 15's vss rail lies beside it there, and meets the
    # vddp strap, which stands left of the vss strap for that reason.
    bottom_rail = placed[0][1] + RAIL / 2
    top_rail = placed[-1][1] + GROUP_HEIGHT - RAIL / 2
    box(top, MET1, group_x + line.width - 0.5, bottom_rail - RAIL / 2, row_x + 0.5, bottom_rail + RAIL / 2)
    box(top, MET1, group_x + line.width - 0.5, top_rail - RAIL / 2, row_x - 0.3 + 0.16, top_rail + RAIL / 2)
    via(top, row_x - 0.3, top_rail)
    box(top, MET2, row_x - 0.3, top_rail - LINE_WIDTH / 2, x_strap["vddp"], top_rail + LINE_WIDTH / 2)
    for net, x in x_strap.items():
        box(top, MET2, x - LINE_WIDTH / 2, -0.16, x + LINE_WIDTH / 2, (top_rail if net == "vddp" else rows_top) + 0.16)

    # input lines from their labels at the bottom edge to their last via
    for name, x in x_input.items():
        box(top, MET2, x - LINE_WIDTH / 2, -RAIL, x + LINE_WIDTH / 2, reach.pop(name)[1] + 0.16)
        label(top, name, x, 0.3 - RAIL, MET2_LABEL)

    # columns and the clamp line
    # The replica column runs on down the rows until it is as long as the longest
    # predecode column, so WLEN waits for the slowest line.
    longest = max(high - low for name, (low, high) in reach.items() if name[:2] in ("pa", "pb"))
    low, high = reach["replica"]
    reach["replica"] = (min(low, high - longest), high)
    for name, (low, high) in reach.items():
        x = x_column[column_of(name)]
        box(top, MET2, x - LINE_WIDTH / 2, low - 0.16, x + LINE_WIDTH / 2, high + 0.16)
    box(top, MET2, clamp_x - LINE_WIDTH / 2, -RAIL, clamp_x + LINE_WIDTH / 2, rows_top)
    label(top, "clamp", clamp_x, 0.3 - RAIL, MET2_LABEL)
    return library


def place(top, cell, origin, height, mirrored):
    """Places cell with its bottom edge at origin, flipped about its middle if mirrored.

    Returns the map from a height inside the cell to the same point's height in top.
    """
    x, y0 = origin
    if mirrored:
        top.add(gdstk.Reference(cell, (x, y0 + height), x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y0)))
    return lambda local: y0 + (height - local if mirrored else local)


def label(cell, text, x, y, layer):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/rdecoder.gds")
    arguments = parser.parse_args()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(arguments.out)


if __name__ == "__main__":
    main()
