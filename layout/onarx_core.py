# ----------------------------------------------------------------------------
# onarx_core.py: placement and wiring of the whole core
# ----------------------------------------------------------------------------
import argparse
import math

import gdstk

from drawing import METAL, PAD, VIA, Drawing

# ---------------------------------------------------------------- rules
# Every wire of this script is at least SPACE from any wire of another net
# on its metal, and enters a block only over one of that block's pins.
SPACE = 0.28
TRACK = 0.8
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}


class Core(Drawing):
    """The core's top cell over the drawn blocks' GDS files."""

    def __init__(self):
        parser = argparse.ArgumentParser()
        parser.add_argument("blocks", help="folder of the drawn blocks' GDS files")
        parser.add_argument("out")
        parser.add_argument("--lef", required=True)
        args = parser.parse_args()
        self.folder, self.out, self.lef = args.blocks, args.out, args.lef
        self.top = gdstk.Cell("onarx_core")
        self.cells = {}
        self.shapes = []        # (level, box, net) of every wire drawn here
        self.allowed = []       # (level, box, net) where a wire may enter a block
        self.blocks = []
        self.pins = []          # (level, name, box) of the core's own pins

    # ------------------------------------------------------------ blocks
    def block(self, name, mode, left, bottom):
        """Place one drawn block with its lower left corner at (left, bottom).
        mode R0, MY (mirrored left to right), MX (mirrored top to bottom) or
        R180 (both)."""
        library = gdstk.read_gds(f"{self.folder}/{name}.gds")
        cell = next(c for c in library.top_level() if c.name == name)
        # every block's device cells get the block's name, so that none clash
        for other in library.cells:
            if other is not cell and not other.name.startswith(name + "_"):
                other.name = f"{name}_{other.name}"
        return Block(self, cell, mode, left, bottom)

    # ------------------------------------------------------------ wires
    def record(self, level, box, net):
        self.shapes.append((level, box, net))

    def line(self, level, width, net, *points):
        self.wire(level, width, *points)
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.record(level, (min(x0, x1) - half, min(y0, y1) - half,
                                max(x0, x1) + half, max(y0, y1) + half), net)

    def box(self, level, net, x0, y0, x1, y1):
        """A plain rectangle of wire, for a turn that must not overshoot."""
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.metal(level, *box)
        self.record(level, box, net)

    def via(self, x, y, low, high, net):
        self.stack(x, y, low, high)
        for level in range(low, high + 1):
            size = PAD[level] / 2
            self.record(level, (x - size, y - size, x + size, y + size), net)

    def core_pin(self, level, name, box):
        self.pin(level, name, *box)
        self.pins.append((level, name, box))

    # ------------------------------------------------------------ checks
    def check(self):
        """Raise on a short, a spacing error or a notch between this script's
        wires, or on a wire that enters a block away from a pin of its own net."""
        errors = []
        by_level = {}
        for level, box, net in self.shapes:
            by_level.setdefault(level, []).append((box, net))
        for level, items in by_level.items():
            items.sort(key=lambda item: item[0][0])
            for k, (box, net) in enumerate(items):
                for other, other_net in items[k + 1:]:
                    if other[0] >= box[2] + SPACE:
                        break
                    apart = gap(box, other)
                    if other_net != net and apart < SPACE:
                        errors.append(f"metal {level}: {net} {fmt(box)} and {other_net} {fmt(other)}")
                    elif other_net == net and 0 < apart < SPACE:
                        errors.append(f"metal {level}: notch in {net} {fmt(box)} {fmt(other)}")
        for level, box, net in self.shapes:
            for placed in self.blocks:
                inside = intersection(box, placed.box)
                if inside is None:
                    continue
                if not any(lvl == level and owner == net and contains(allowed, inside)
                           for lvl, allowed, owner in self.allowed):
                    errors.append(f"metal {level}: {net} {fmt(box)} enters {placed.name}")
        if errors:
            raise SystemExit("onarx_core: wiring errors\n  " + "\n  ".join(errors[:40]))

    # ------------------------------------------------------------ output
    def write_lef(self, size):
        """Abstract with every core pin and an obstruction over the whole
        cell on each metal that the blocks use."""
        width, height = size
        lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                 "MACRO onarx_core", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
                 f"  SIZE {width:.3f} BY {height:.3f} ;"]
        for level, name, box in self.pins:
            use = {"vdd": "POWER", "vddd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
            direction = "OUTPUT" if name in ("outp", "outn") else "INOUT"
            lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                      "    PORT", f"      LAYER {LEF_LAYERS[level]} ;",
                      "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box),
                      "    END", f"  END {name}"]
        lines.append("  OBS")
        for level in sorted(LEF_LAYERS):
            lines += [f"    LAYER {LEF_LAYERS[level]} ;",
                      f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
        lines += ["  END", "END onarx_core", "", "END LIBRARY", ""]
        with open(self.lef, "w") as lef:
            lef.write("\n".join(lines))


class Block:
    """One placed block: its box and its pins in core coordinates."""

    def __init__(self, core, cell, mode, left, bottom):
        (x0, y0), (x1, y1) = cell.bounding_box()
        if mode == "R0":
            origin, rotation, reflect = (left - x0, bottom - y0), 0, False
            self.map = lambda x, y: (x + left - x0, y + bottom - y0)
        elif mode == "MY":
            origin, rotation, reflect = (left + x1, bottom - y0), math.pi, True
            self.map = lambda x, y: (left + x1 - x, y + bottom - y0)
        elif mode == "MX":
            origin, rotation, reflect = (left - x0, bottom + y1), 0, True
            self.map = lambda x, y: (x + left - x0, bottom + y1 - y)
        elif mode == "R180":
            origin, rotation, reflect = (left + x1, bottom + y1), math.pi, False
            self.map = lambda x, y: (left + x1 - x, bottom + y1 - y)
        else:
            raise ValueError(mode)
        core.top.add(gdstk.Reference(cell, origin, rotation, x_reflection=reflect))
        self.name, self.core = cell.name, core
        self.box = (left, bottom, left + x1 - x0, bottom + y1 - y0)
        self.left, self.bottom, self.right, self.top = self.box
        self.pins = {}
        levels = {layer: level for level, layer in METAL.items()}
        for label in cell.labels:
            if label.texttype != 25 or label.layer not in levels:
                continue
            lx, ly = label.origin
            for polygon in cell.polygons:
                (px0, py0), (px1, py1) = polygon.bounding_box()
                if (polygon.layer, polygon.datatype) == (label.layer, 2) \
                        and px0 <= lx <= px1 and py0 <= ly <= py1:
                    a, b = self.map(px0, py0), self.map(px1, py1)
                    box = (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))
                    self.pins.setdefault(label.text, []).append((levels[label.layer], box))
                    break
            else:
                raise SystemExit(f"onarx_core: {cell.name}: pin {label.text} has no pin shape")
        core.blocks.append(self)

    def pin(self, name):
        """Metal and box of a pin that the block has once."""
        if len(self.pins.get(name, [])) != 1:
            raise SystemExit(f"onarx_core: {self.name} has {len(self.pins.get(name, []))} pins {name}")
        return self.pins[name][0]

    def x(self, name):
        level, box = self.pin(name)
        return snap((box[0] + box[2]) / 2)

    def y(self, name):
        level, box = self.pin(name)
        return snap((box[1] + box[3]) / 2)

    def stub(self, name, net, end, width=None, edge=None):
        """A wire out of a pin, on the pin's metal and square to the nearest
        edge of the block, to the coordinate end (a y for a pin on the top
        or bottom edge, an x for a pin on a side). Returns the far point."""
        level, box = self.pin(name)
        x, y = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
        edges = {"bottom": box[1] - self.bottom, "top": self.top - box[3],
                 "left": box[0] - self.left, "right": self.right - box[2]}
        edge = edge or min(edges, key=edges.get)
        if edge in ("bottom", "top"):
            size = width or min(box[2] - box[0], 0.6)
            far = (x, end)
            reach = (box[0], self.bottom, box[2], box[3]) if edge == "bottom" else \
                (box[0], box[1], box[2], self.top)
        else:
            size = width or min(box[3] - box[1], 0.6)
            far = (end, y)
            reach = (self.left, box[1], box[2], box[3]) if edge == "left" else \
                (box[0], box[1], self.right, box[3])
        self.core.allowed.append((level, reach, net))
        self.core.line(level, size, net, (x, y), far)
        return far


def snap(value):
    return round(value / 0.005) * 0.005


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    if dx == 0 and dy == 0:
        return -1
    return math.hypot(dx, dy)


def intersection(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] - 1e-6 and box[1] < box[3] - 1e-6 else None


def contains(outer, inner):
    return (outer[0] - 1e-6 <= inner[0] and outer[1] - 1e-6 <= inner[1]
            and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6)


def fmt(box):
    return "({:.2f} {:.2f} {:.2f} {:.2f})".format(*box)


core = Core()

# ============================================================================
# Floorplan
# ============================================================================
# Columns from the left: the supply spine, boost A, integrator A, half A,
# the output stage with the two range sinks over it, half B, integrator B
# and boost B mirrored, and the lanes of the logic lines. Rows from the
# bottom: the supply rails, the bias mirror and the DAC with a narrow
# column of bottom-edge lines between them, the wiring channel, and the
# halves with the level shifters over their trim pins.
SPINE_VDD, SPINE_VSS = (1.0, 4.0), (5.0, 8.0)
BOTTOM_VSS, BOTTOM_VDD = (1.0, 3.0), (4.0, 6.0)
ROW1 = 8.0
BLOCK_GAP = 4.0
BOOST_GAP = 2.5
TOP_ROW = 10.0
LANE = 1.5

sizes = {}
for name in ("bias_mirror", "test_dac", "level_shifter"):
    library = gdstk.read_gds(f"{core.folder}/{name}.gds")
    (x0, y0), (x1, y1) = next(c for c in library.top_level() if c.name == name).bounding_box()
    sizes[name] = (x1 - x0, y1 - y0)

# channel tracks from the top, under the halves; below them the jogs that
# bring the input and sink-gate lanes into the bottom row's column
# A line that comes down from the halves may share an x with one that comes
# up from the bias mirror only where its track lies higher. Two nets share
# a track where one ends left of the column or the stage and the other
# starts right of it.
TRACKS = [("fastb",), ("fast",), ("vo_a", "vo_b"), ("gate_a", "gate_b"), ("vref_dcr",), ("vrep",),
          ("park",), ("parkb",), ("ib_tia_a",), ("ib_tia_b",), ("ib_dcr_a",), ("ib_dcr_b",),
          ("ib_out",), ("vref_a", "vref_b"), ("vref", "high")]
FIRST_TRACK = 5.0
CHANNEL = FIRST_TRACK + (len(TRACKS) + 1) * TRACK + 2.0
Y2 = snap(ROW1 + max(sizes["bias_mirror"][1], sizes["test_dac"][1]) + CHANNEL)
RAIL_VSS = Y2 - 1.5
RAIL_VDD = Y2 - 3.5
track = {net: snap(Y2 - FIRST_TRACK - k * TRACK) for k, nets in enumerate(TRACKS) for net in nets}
JOG = {"a": snap(Y2 - FIRST_TRACK - len(TRACKS) * TRACK)}
JOG["b"] = snap(JOG["a"] - 1.0)

# ============================================================================
# Halves, integrators, boosts and output stage
# ============================================================================
boost_a = core.block("acq_boost", "MX", TOP_ROW, Y2)
dcr_a = core.block("dcr_integrator", "R0", boost_a.right + BOOST_GAP, Y2)
tia_a = core.block("tia_half", "R0", dcr_a.right + BLOCK_GAP, Y2)
XA = tia_a.right
strip_a = {"in": XA + 2.0, "gate_sink": XA + 3.5, "ib_out": XA + 5.0, "vdd": XA + 6.5}
stage = core.block("output_stage", "MX", XA + 8.5, Y2)
XB = stage.right + 8.5
strip_b = {"in": XB - 2.0, "gate_sink": XB - 3.5, "high": XB - 5.0, "vss": XB - 6.5}
tia_b = core.block("tia_half", "MY", XB, Y2)
dcr_b = core.block("dcr_integrator", "MY", tia_b.right + BLOCK_GAP, Y2)
boost_b = core.block("acq_boost", "R180", dcr_b.right + BOOST_GAP, Y2)

# range sinks over the stage, each beside its half's strip, with the
# stage's outputs jogged between them
SINK_FLOOR = snap(stage.top + 3.5)
range_a = core.block("sink_range", "MY", snap(stage.left - 3.0), SINK_FLOOR)
range_b = core.block("sink_range", "R0", snap(stage.right + 3.0 - (range_a.right - range_a.left)),
                     SINK_FLOOR)

# bottom row: the column of bottom-edge lines between the bias mirror and the DAC
bias = core.block("bias_mirror", "R0", 12.0, ROW1)
COLUMN = ["in_a", "gate_sink_a", "vref_a", "gate_a", "ib_dac", "vref", "ib_dac_cas",
          "gate_b", "vref_b", "gate_sink_b", "in_b"]
column = {net: snap(bias.right + 2.5 + k * LANE) for k, net in enumerate(COLUMN)}
dac = core.block("test_dac", "R0", snap(column["in_b"] + 4.0), ROW1)


def rails(block):
    """A block's supply pins down to the channel's rails."""
    ends = []
    for net, rail in (("vdd", RAIL_VDD), ("vss", RAIL_VSS)):
        far = block.stub(net, net, rail)
        core.via(far[0], rail, 2, 3, net)
        ends.append(far[0])
    return ends


def down(block, pin, net):
    far = block.stub(pin, net, track[net])
    core.via(far[0], track[net], 2, block.pin(pin)[0], net)
    return far[0]


# ---------------------------------------------------------------- halves, integrators and boosts
taps = {net: [] for net in track}
rail_ends = []
for block, half in ((dcr_a, "a"), (dcr_b, "b")):
    rail_ends += rails(block)
    for pin, net in (("sense", f"vo_{half}"), ("ref", "vref_dcr"), ("ibias", f"ib_dcr_{half}"),
                     ("vrep", "vrep"), ("parkb", "parkb"), ("park", "park"), ("gate", f"gate_{half}")):
        taps[net].append(down(block, pin, net))
for block, half in ((tia_a, "a"), (tia_b, "b")):
    rail_ends += rails(block)
    for pin, net in (("ibias", f"ib_tia_{half}"), ("vref", f"vref_{half}"), ("out", f"vo_{half}")):
        taps[net].append(down(block, pin, net))
for block, half in ((boost_a, "a"), (boost_b, "b")):
    rail_ends += rails(block)
    for pin, net in (("sense", f"vo_{half}"), ("ref", "vref_dcr"), ("gate", f"gate_{half}"),
                     ("vrep", "vrep"), ("en", "fast"), ("enb", "fastb"), ("park", "park"),
                     ("parkb", "parkb")):
        taps[net].append(down(block, pin, net))

# ---------------------------------------------------------------- output stage
# Mirrored top to bottom, its inputs face the channel and its outputs the
# top edge. vss leaves at the top beside the outputs and runs down the
# strip on the stage's right, ibias and vdd down the strip on its left.
# The range sinks take vss from the same line.
taps["vo_a"].append(down(stage, "ina", "vo_a"))
taps["vo_b"].append(down(stage, "inb", "vo_b"))
lane = strip_b["vss"]
far = stage.stub("vss", "vss", stage.top + 1.5)
sink_vss = [placed.stub("vss", "vss", far[1])[0] for placed in (range_a, range_b)]
core.line(2, 0.6, "vss", (min(sink_vss), far[1]), (lane, far[1]))
core.via(lane, far[1], 2, 3, "vss")
core.line(3, 0.6, "vss", (lane, far[1]), (lane, RAIL_VSS))
core.via(lane, RAIL_VSS, 2, 3, "vss")
for pin, net, rail in (("ibias", "ib_out", track["ib_out"]), ("vdd", "vdd", RAIL_VDD)):
    lane, y = strip_a[net], stage.y(pin)
    stage.stub(pin, net, lane)
    core.via(lane, y, 2, 3, net)
    core.line(3, 0.6 if net == "vdd" else 0.4, net, (lane, y), (lane, rail))
    core.via(lane, rail, 2, 3, net)
taps["ib_out"].append(strip_a["ib_out"])
# outputs jogged inwards past the range sinks
JOG_OUT = snap(stage.top + 2.8)
for pin, x in (("outp", snap(range_a.right + 1.5)), ("outn", snap(range_b.left - 1.5))):
    far = stage.stub(pin, pin, JOG_OUT)
    core.line(4, 0.4, pin, far, (x, JOG_OUT))

# ---------------------------------------------------------------- inputs and sink gates
# Each input leaves its half on Metal4 at the inner edge and each sink gate
# on Metal2. Both run down their strip beside the output stage and jog
# under the channel's tracks into the column to the bottom edge, half A's
# pair over half B's, and up the strip to the range sink over the stage.
# Over the sinks the en link lies lowest, then the gate and the input.
LINK_EN = snap(range_a.top + 1.0)
LINK_GATE = snap(LINK_EN + 0.8)
LINK_IN = snap(LINK_GATE + 0.9)
for block, strip, sink, half in ((tia_a, strip_a, range_a, "a"), (tia_b, strip_b, range_b, "b")):
    net, lane, y = f"in{half}", column[f"in_{half}"], block.y("in")
    block.stub("in", net, strip["in"])
    core.line(4, 0.6, net, (strip["in"], y), (strip["in"], JOG[half]), (lane, JOG[half]), (lane, 0.3))
    far = sink.stub("in", net, LINK_IN)
    core.via(far[0], LINK_IN, 3, 4, net)
    core.line(4, 0.6, net, (strip["in"], y), (strip["in"], LINK_IN), far)
    net, lane, y = f"gate_sink_{half}", column[f"gate_sink_{half}"], block.y("gate")
    block.stub("gate", net, strip["gate_sink"])
    core.via(strip["gate_sink"], y, 2, 3, net)
    core.line(3, 0.4, net, (strip["gate_sink"], y), (strip["gate_sink"], JOG[half]))
    core.via(strip["gate_sink"], JOG[half], 2, 3, net)
    core.line(2, 0.4, net, (strip["gate_sink"], JOG[half]), (lane, JOG[half]))
    core.via(lane, JOG[half], 2, 3, net)
    core.line(3, 0.4, net, (lane, JOG[half]), (lane, 0.2))
    far = sink.stub("gate", net, LINK_GATE)
    core.line(3, 0.4, net, (strip["gate_sink"], y), (strip["gate_sink"], LINK_GATE), far)

# range enable from the high track up the strip of half B to both sinks
ends = []
for sink in (range_a, range_b):
    far = sink.stub("en", "high", LINK_EN)
    core.via(far[0], LINK_EN, 2, 3, "high")
    ends.append(far[0])
lane = strip_b["high"]
core.via(lane, LINK_EN, 2, 3, "high")
core.line(2, 0.4, "high", (min(ends), LINK_EN), (lane, LINK_EN))
core.line(3, 0.4, "high", (lane, LINK_EN), (lane, track["high"]))
core.via(lane, track["high"], 2, 3, "high")
taps["high"].append(lane)

# op-amp references, integrator outputs and vref down the column
for net in ("vref_a", "gate_a", "vref", "gate_b", "vref_b"):
    x = column[net]
    core.via(x, track[net], 2, 3, net)
    core.line(3, 0.4, net, (x, track[net]), (x, 0.2))
    taps[net].append(x)

# ============================================================================
# Bias mirror and DAC
# ============================================================================
for pin in ("ib_tia_a", "ib_tia_b", "ib_dcr_a", "ib_dcr_b", "ib_out", "vref_dcr", "vrep", "vref"):
    taps[pin].append(down(bias, pin, pin))
for block in (bias, dac):
    for net, rail in (("vdd", BOTTOM_VDD), ("vss", BOTTOM_VSS)):
        far = block.stub(net, net, sum(rail) / 2, edge="bottom")
        core.via(far[0], sum(rail) / 2, 2, 3, net)
bias.stub("iref", "iref", 0.2, width=0.4, edge="bottom")


def fan_out(block, pins):
    """Two close pins on a block's left edge, spread apart before they
    turn: the lower one turns down 1 um out, the upper one up 2 um out, each
    on its own metal. Returns the point where each ends, 1 um from its pin's y."""
    lower, upper = sorted(pins, key=lambda item: block.y(item[0]))
    ends = []
    for (pin, net), reach, step in ((lower, 1.0, -1.0), (upper, 2.0, 1.0)):
        level, box = block.pin(pin)
        x, y = snap(block.left - reach), block.y(pin)
        block.stub(pin, net, x)
        core.box(level, net, x - 0.2, y, x + 0.2, y + step + 0.2 * step)
        ends.append((net, x, snap(y + step), level))
    return ends


# DAC outputs into the input lanes on Metal2, its bias lines across the
# column with a jog on Metal3 in a lane of their own
for net, x, y, level in fan_out(dac, [("outa", "ina"), ("outb", "inb")]):
    lane = column[f"in_{net[-1]}"]
    core.via(x, y, 2, level, net)
    core.line(2, 0.4, net, (x, y), (lane, y))
    core.via(lane, y, 2, 4, net)
for net, x, y, level in fan_out(dac, [("ib", "ib_dac"), ("vcas", "ib_dac_cas")]):
    jog, y0 = column[net], bias.y(net)
    core.line(2, 0.4, net, (x, y), (jog, y))
    core.via(jog, y, 2, 3, net)
    core.line(3, 0.4, net, (jog, y), (jog, y0))
    core.via(jog, y0, 2, 3, net)
    bias.stub(net, net, jog)

# ============================================================================
# Level shifters
# ============================================================================
# One row over the halves' trim pins, each trim shifter straight over its
# switch gates, and the test and mode shifters abutted at the right end
# over boost B.
shift_width, shift_height = sizes["level_shifter"]
Y_SHIFT = snap(max(tia_a.top, tia_b.top) + 2.0)
shifters, inputs = [], []


def shifter(x_output, pin):
    """A level shifter whose outputs sit at x_output, its input the core's pin."""
    library = gdstk.read_gds(f"{core.folder}/level_shifter.gds")
    cell = next(c for c in library.top_level() if c.name == "level_shifter")
    offset = next(label.origin[0] for label in cell.labels if label.text == "y") - cell.bounding_box()[0][0]
    placed = core.block("level_shifter", "R0", snap(x_output - offset), Y_SHIFT)
    shifters.append(placed)
    inputs.append((placed, pin))
    return placed


for block, half in ((tia_a, "a"), (tia_b, "b")):
    for bit in range(4):
        x = block.x(f"t{bit}")
        placed = shifter(x, f"trim_{half}{bit}")
        for output, pin, level in (("y", f"t{bit}", 3), ("yb", f"tb{bit}", 4)):
            net = f"{pin[:-1]}{half}{bit}"
            placed.stub(output, net, block.top)
            core.allowed.append((level, block.pin(pin)[1], net))
            core.line(level, 0.4, net, (x, block.top - 0.3), (x, block.top))

# ---------------------------------------------------------------- test and mode shifters
# Two rows of abutted cells right of integrator B, over boost B: the DAC
# code shifters in the shifter row and the rest in a row under it. The
# lower row's inputs turn left on Metal3 and rise beside integrator B on
# Metal4, and on Metal2 over the supply bridges. Each output turns on a
# Metal2 track under its row into a lane right of boost B, y on Metal4 over
# yb on Metal3, so yb must stop higher. The DAC's lines run down their
# lanes to tracks over the DAC and along them to its logic pins, the mode
# lines stop at their channel tracks, and the DAC's en and enb pins rise on
# to the park tracks.
TEST = [("dac_code4", "code4", "codeb4"), ("dac_code3", "code3", "codeb3"),
        ("dac_code2", "code2", "codeb2"), ("dac_code1", "code1", "codeb1"),
        ("dac_code0", "code0", "codeb0"), ("dac_sel", "sel", "selb"), ("test_en", "en", "enb"),
        ("fast_acq", "fast", "fastb"), ("amb_hi", "high", None)]
UPPER = 5
logic_pins = [name for _, *names in TEST for name in names if name in dac.pins]
start = snap(dcr_b.right + 10.0)
outputs = []
for k, (pin, net, net_b) in enumerate(TEST[:UPPER]):
    outputs.append((shifter(snap(start + shift_width / 2 + k * shift_width), pin), net, net_b))
row_track = {}
for placed, net, net_b in outputs:
    for name in (net, net_b):
        row_track[name] = snap(Y_SHIFT - 2.0 - len(row_track) * TRACK)
lower_inputs = {k: snap(min(row_track.values()) - 0.8 - k * TRACK) for k in range(len(TEST) - UPPER)}
Y_LOWER = snap(min(lower_inputs.values()) - 0.7 - shift_height)
lower = []
for k, (pin, net, net_b) in enumerate(TEST[UPPER:]):
    placed = core.block("level_shifter", "R0", snap(start + k * shift_width), Y_LOWER)
    lower.append((placed, pin))
    outputs.append((placed, net, net_b))
    for name in (net, net_b):
        if name is not None:
            row_track[name] = snap(Y_LOWER - 2.0 - (len(row_track) - 2 * UPPER) * TRACK)
if boost_b.top > min(row_track.values()) - 0.8:
    raise SystemExit("onarx_core: boost B reaches the tracks under the test shifters")

output_xs = [placed.x("y") for placed, _, _ in outputs]
pin_xs = [dac.x(name) for name in logic_pins]
band = {name: snap(dac.top + 1.0 + k * TRACK) for k, name in enumerate(logic_pins)}
bottom = dict(band)
bottom.update({name: track[name] for name in ("fast", "fastb", "high")})
lanes = []
lane = snap(boost_b.right + 1.0)
for placed, net, net_b in outputs:
    while any(abs(lane - other) < 1.0 for other in output_xs + pin_xs):
        lane = snap(lane + 0.1)
    lanes.append(lane)
    pair = [(net, "y", 4 if net_b else 3)] + ([(net_b, "yb", 3)] if net_b else [])
    for name, output, level in pair:
        y, xo = row_track[name], placed.x(output)
        placed.stub(output, name, y)
        core.via(xo, y, 2, placed.pin(output)[0], name)
        core.line(2, 0.4, name, (xo, y), (lane, y))
        core.via(lane, y, 2, level, name)
        core.line(level, 0.4, name, (lane, y), (lane, bottom[name]))
        core.via(lane, bottom[name], 2, level, name)
        if name in band:
            x = dac.x(name)
            core.line(2, 0.4, name, (lane, band[name]), (x, band[name]))
            core.via(x, band[name], 2, 3, name)
        else:
            taps[name].append(lane)
    lane = snap(lane + TRACK)
for name in logic_pins:
    x = dac.x(name)
    net = {"en": "park", "enb": "parkb"}.get(name)
    dac.stub(name, name, track[net] if net else band[name])
    if net:
        core.via(x, track[net], 2, 3, name)
        taps[net].append(x)
# the test-mode lines park both integrators and both boosts
for name, net in (("en", "park"), ("enb", "parkb")):
    core.shapes = [(level, box, net if owner == name else owner) for level, box, owner in core.shapes]
    core.allowed = [(level, box, net if owner == name else owner) for level, box, owner in core.allowed]

RIGHT = snap(max(dac.right, max(placed.right for placed in shifters), max(lanes)) + 1.0)

# ============================================================================
# Tracks, rails and pins
# ============================================================================
for net, xs in taps.items():
    if len(xs) < 2:
        raise SystemExit(f"onarx_core: track {net} has {len(xs)} tap")
    core.line(2, 0.4, net, (min(xs), track[net]), (max(xs), track[net]))
core.line(2, 1.4, "vss", (SPINE_VSS[0], RAIL_VSS), (max(rail_ends), RAIL_VSS))
core.line(2, 1.4, "vdd", (SPINE_VDD[0], RAIL_VDD), (max(rail_ends), RAIL_VDD))
core.line(2, 2.0, "vss", (SPINE_VSS[0], sum(BOTTOM_VSS) / 2), (RIGHT - 1.0, sum(BOTTOM_VSS) / 2))
core.line(2, 2.0, "vdd", (SPINE_VDD[0], sum(BOTTOM_VDD) / 2), (RIGHT - 1.0, sum(BOTTOM_VDD) / 2))

# ---------------------------------------------------------------- supply spine and shifter rails
# Each supply runs up the left edge on Metal3 and ties the bottom rails
# and the channel rails. The shifters' rails join on Metal1 from half A to
# half B, and the test shifters' rails on their own; both groups reach the
# spine over the integrators' top edge, on Metal3 bridges entered on
# Metal2 at the left end of each group. vddd leaves at the top.
groups = [shifters[:8], shifters[8:]]
BRIDGE = {"vss": snap(max(dcr_a.top, dcr_b.top) + 1.2)}
BRIDGE["vdd"] = BRIDGE["vss"] + 1.2
BRIDGE["vddd"] = BRIDGE["vdd"] + 1.2
for net in ("vss", "vdd", "vddd"):
    level, box = shifters[0].pin(net)
    rail, size = snap((box[1] + box[3]) / 2), box[3] - box[1]
    core.allowed += [(level, placed.pin(net)[1], net) for placed in shifters]
    ends = []
    for group in groups:
        offset = {"vss": 1.0, "vdd": 2.5, "vddd": 4.0}[net]
        left = min(placed.left for placed in group) - offset
        core.line(level, size, net, (left, rail), (max(placed.right for placed in group), rail))
        core.via(left, rail, level, 2, net)
        core.line(2, 0.4, net, (left, rail), (left, BRIDGE[net]))
        core.via(left, BRIDGE[net], 2, 3, net)
        ends.append(left)
    spine = {"vss": SPINE_VSS, "vdd": SPINE_VDD}.get(net)
    core.line(3, 0.8, net, (sum(spine) / 2 if spine else min(ends), BRIDGE[net]),
              (max(ends), BRIDGE[net]))
    # the lower row's rails rise to the upper row's at the same left end
    level, box = lower[0][0].pin(net)
    low, left = snap((box[1] + box[3]) / 2), max(ends)
    core.allowed += [(level, placed.pin(net)[1], net) for placed, _ in lower]
    core.line(level, box[3] - box[1], net, (left, low), (max(placed.right for placed, _ in lower), low))
    core.via(left, low, level, 2, net)
    core.line(2, 0.4, net, (left, low), (left, rail))
TOP = snap(BRIDGE["vddd"] + 1.2)
x = min(placed.left for placed in shifters) - 4.0
core.line(3, 0.8, "vddd", (x, BRIDGE["vddd"]), (x, TOP - 0.4))
core.core_pin(3, "vddd", (x - 0.5, TOP - 1.0, x + 0.5, TOP))

for net, spine, bottom, channel in (("vss", SPINE_VSS, BOTTOM_VSS, RAIL_VSS),
                                    ("vdd", SPINE_VDD, BOTTOM_VDD, RAIL_VDD)):
    x, width = sum(spine) / 2, spine[1] - spine[0]
    core.line(3, width, net, (x, width / 2), (x, BRIDGE[net] - width / 2 + 0.4))
    for y in (sum(bottom) / 2, channel):
        for dx in (-1.0, 0.0, 1.0):
            core.via(x + dx, y, 2, 3, net)
    core.core_pin(3, net, (spine[0], 0.0, spine[1], 1.0))

# logic inputs and the stage's outputs up to the top edge
for placed, pin in inputs:
    level, box = placed.pin("a")
    x = placed.x("a")
    placed.stub("a", pin, TOP - 0.2, width=0.4, edge="top")
    core.core_pin(level, pin, (box[0], TOP - 1.0, box[2], TOP))
for k, (placed, pin) in enumerate(lower):
    x, y = snap(dcr_b.right + 5.0 - k), lower_inputs[k]
    far = placed.stub("a", pin, y, width=0.4, edge="top")
    core.via(far[0], y, 2, 3, pin)
    core.line(3, 0.4, pin, far, (x, y))
    core.via(x, y, 3, 4, pin)
    core.line(4, 0.4, pin, (x, y), (x, BRIDGE["vss"] - 1.0))
    core.via(x, BRIDGE["vss"] - 1.0, 2, 4, pin)
    core.line(2, 0.4, pin, (x, BRIDGE["vss"] - 1.0), (x, TOP - 0.2))
    core.core_pin(2, pin, (x - 0.2, TOP - 1.0, x + 0.2, TOP))
for pin, x in (("outp", snap(range_a.right + 1.5)), ("outn", snap(range_b.left - 1.5))):
    core.line(4, 0.4, pin, (x, JOG_OUT), (x, TOP - 0.2))
    core.core_pin(4, pin, (x - 0.2, TOP - 1.0, x + 0.2, TOP))
# ---------------------------------------------------------------- bottom edge pins
for name, level, x in (("ina", 4, column["in_a"]), ("inb", 4, column["in_b"]),
                       ("gate_sink_a", 3, column["gate_sink_a"]),
                       ("gate_sink_b", 3, column["gate_sink_b"]),
                       ("vref_a", 3, column["vref_a"]), ("vref_b", 3, column["vref_b"]),
                       ("gate_a", 3, column["gate_a"]), ("gate_b", 3, column["gate_b"]),
                       ("vref", 3, column["vref"]), ("iref", 3, bias.x("iref"))):
    core.core_pin(level, name, (x - 0.2, 0.0, x + 0.2, 1.0))

core.check()
(x0, y0), (x1, y1) = core.top.bounding_box()
if x0 < -1e-6 or y0 < -1e-6 or y1 > TOP + 1e-6:
    raise SystemExit(f"onarx_core: drawing reaches ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
print(f"onarx_core: {x1:.2f} um by {TOP:.2f} um, {x1 * TOP / 1e6:.4f} mm2")
core.write()
core.write_lef((x1, TOP))
