"""The comparator's layout, drawn from its design file with the kit's SG13_dev PCells.

KLayout runs this file: klayout -zz -r layout.py -rd design=DESIGN.json -rd gds=OUT.gds
"""

import os
import sys
from collections import Counter
from dataclasses import dataclass, field, replace

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pya  # noqa: E402

from indecomp.comparator import PORTS, Comparator  # noqa: E402
from indecomp.devices import DesignError  # noqa: E402

# layers of the kit, (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL3: (30, 25)}
BOUNDARY = (189, 0)

# lengths in nm, on the kit's 5 nm grid
GRID = 5
CONTACT, CONTACT_PITCH = 160, 340
VIA, VIA_END = 190, 150
WIRE, WIRE_SPACE, WIRE_MIN_LENGTH = 200, 210, 720
WIDE_SPACE = 240
BAR, BAR_SPACE = 260, 180
GATE_STRAP = 300
PAD_REACH = 500
TILE_GAP = 300
TRUNK, TRUNK_SPACE, TRUNK_MIN_LENGTH = 240, 200, 400
CLEARANCE, RING_CLEARANCE, EMPTY_CHANNEL = 300, 800, 600
RING, RING_MARGIN, RING_GAP, WELL_GAP, WELL_OVER, PSD_OVER = 360, 600, 600, 1000, 400, 100
STACK_PITCH = 1500
SUPPLIES = ("vdd", "vss")


class LayoutError(DesignError):
    """A design that this generator can't draw."""


def snap(value):
    return int(round(value / GRID)) * GRID


def microns(value_um):
    return f"{round(value_um, 4):g}u"


@dataclass
class Pin:
    """A terminal bar on Metal1. Its side says whether it faces the channel below its row or above, or ties to the ring."""

    net: str
    bar: pya.Box
    side: str

    @property
    def low(self):
        return self.bar.left + VIA_END

    @property
    def high(self):
        return self.bar.right - VIA_END

    @property
    def y(self):
        return self.bar.center().y


@dataclass
class Device:
    """One PCell instance: a whole device, a part of a folded one, a unit of the input pair or a dummy."""

    name: str
    model: str
    w_um: float
    l_um: float
    ng: int
    gate: str
    drain: str
    source: str
    tied: bool = False


class Tile:
    """A device with its gate strap and its terminals brought out on Metal1 bars.

    The gate pad and the drain bar lie below the diffusion and the source bar above it, so
    that Metal2 stays free over the device and a Via1 can land anywhere along a bar.
    """

    def __init__(self, layout, device):
        self.device = device
        self.flipped = False
        self.turned = False
        kind = "nmos" if device.model.endswith("nmos") else "pmos"
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": microns(device.w_um), "l": microns(device.l_um), "ng": device.ng})
        if self.cell is None:
            raise LayoutError(f"the kit's SG13_dev library has no {kind} PCell; KLAYOUT_PATH must hold the kit's klayout folder")
        self.shapes = []
        self.pins = []
        self.activ = pya.Region(self.cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        self._draw(layout)

    def _boxes(self, layout, layer):
        boxes = {(b.left, b.bottom, b.right, b.top) for b in (s.bbox() for s in self.cell.shapes(layout.layer(*layer)).each())}
        return [pya.Box(*b) for b in sorted(boxes)]

    def _draw(self, layout):
        device, activ = self.device, self.activ
        strips = self._boxes(layout, METAL1)
        fingers = self._boxes(layout, GATPOLY)
        if len(strips) != device.ng + 1 or len(fingers) != device.ng:
            raise LayoutError(f"{device.name}: the PCell drew {len(fingers)} gates and {len(strips)} contact columns for ng = {device.ng}")

        bar_top = min(activ.bottom, min(s.bottom for s in strips)) - BAR_SPACE
        middle = bar_top - BAR // 2
        source_bottom = max(s.top for s in strips) + BAR_SPACE
        left, right = activ.left - PAD_REACH, activ.right + PAD_REACH
        gate_right = strips[1].left - BAR_SPACE

        # gate strap under the bottom bars, contacted under the gate pad
        strap = pya.Box(left, middle - GATE_STRAP // 2, fingers[-1].right, middle + GATE_STRAP // 2)
        self.add(GATPOLY, strap)
        for finger in fingers:
            if finger.bottom > strap.top - 20:
                self.add(GATPOLY, pya.Box(finger.left, strap.top - 20, finger.right, finger.bottom))
        x = left + 70
        while x + CONTACT <= gate_right - 70:
            self.add(CONT, pya.Box(x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2))
            x += CONTACT_PITCH

        # drains down, sources up
        for column, strip in enumerate(strips):
            if column % 2:
                self.add(METAL1, pya.Box(strip.left, bar_top - BAR, strip.right, strip.bottom))
            else:
                self.add(METAL1, pya.Box(strip.left, strip.top, strip.right, source_bottom + BAR))

        # terminal bars
        gate = pya.Box(left, bar_top - BAR, gate_right, bar_top)
        drain = pya.Box(strips[1].left, bar_top - BAR, right, bar_top)
        source = pya.Box(left, source_bottom, right, source_bottom + BAR)
        if device.tied:
            bottom = gate + drain
            for bar in (bottom, source, pya.Box(left, bottom.bottom, left + BAR, source.top)):
                self.add(METAL1, bar)
            self.pins = [Pin(device.source, bottom, "below")]
        elif device.gate == device.drain:
            for bar in (gate + drain, source):
                self.add(METAL1, bar)
            self.pins = [Pin(device.gate, gate + drain, "below"), Pin(device.source, source, "above")]
        else:
            for bar in (gate, drain, source):
                self.add(METAL1, bar)
            self.pins = [Pin(device.gate, gate, "below"), Pin(device.drain, drain, "below"), Pin(device.source, source, "above")]
        self.bbox = pya.Box(left, strap.bottom, right, source.top)

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def flip(self):
        """Draw the tile upside down, its gate and drain bars on top, aligned to the top of its row."""
        self.flipped = True
        self.pins = [Pin(pin.net, pin.bar, {"below": "above", "above": "below"}[pin.side]) for pin in self.pins]
        return self

    def turn(self):
        """Draw the tile mirrored from the way its side of the axis would draw it."""
        self.turned = True
        return self


@dataclass
class Placed:
    tile: Tile
    trans: pya.Trans
    row: int = 0

    @property
    def bbox(self):
        return self.tile.bbox.transformed(self.trans)

    @property
    def activ(self):
        return self.tile.activ.transformed(self.trans)

    @property
    def pins(self):
        return [Pin(pin.net, pin.bar.transformed(self.trans), pin.side) for pin in self.tile.pins]


def oriented(tile, west, edge, outer=False):
    """The transformation that puts tile west or east of the axis with its inner side (or outer side) on edge."""
    mirror = west == tile.turned
    if tile.flipped:
        rotation = pya.Trans.R180 if mirror else pya.Trans.M0
    else:
        rotation = pya.Trans.M90 if mirror else pya.Trans.R0
    trans = pya.Trans(rotation)
    box = tile.bbox.transformed(trans)
    return pya.Trans(edge - (box.right if west != outer else box.left), 0) * trans


@dataclass
class Row:
    """Tiles placed outward from the cell's vertical axis, mirrored on its right.

    A center tile and the pairs come first, so that each pair lies mirrored about the axis. The
    extras follow on whichever side is shorter, and the ends go to the edges of the cell, the first of
    each side at the edge and the next inside it. A row of extras alone is centered as a whole.
    """

    center: object = None
    pairs: list = field(default_factory=list)
    extras: list = field(default_factory=list)
    ends: list = field(default_factory=list)
    open: bool = True

    def arrange(self, half=None):
        placed = []
        if self.center is not None:
            x = -snap(self.center.bbox.width() / 2) - self.center.bbox.left
            placed.append(Placed(self.center, pya.Trans(x, 0)))
            left, right = x + self.center.bbox.left - TILE_GAP, x + self.center.bbox.right + TILE_GAP
        else:
            left, right = -TILE_GAP // 2, TILE_GAP // 2
        for west, east in self.pairs:
            if east is not None:
                placed.append(Placed(east, oriented(east, False, right)))
                right += east.bbox.width() + TILE_GAP
            if west is not None:
                placed.append(Placed(west, oriented(west, True, left)))
                left -= west.bbox.width() + TILE_GAP

        # a tie goes east, or west when only the east has ends, to keep the first extra clear of them
        east_first = any(west is not None for west, _ in self.ends) or all(east is None for _, east in self.ends)
        for tile in self.extras:
            if right < -left or right == -left and east_first:
                placed.append(Placed(tile, oriented(tile, False, right)))
                right += tile.bbox.width() + TILE_GAP
            else:
                placed.append(Placed(tile, oriented(tile, True, left)))
                left -= tile.bbox.width() + TILE_GAP

        # ends stand in list order from the cell's edge inward, and outward from the rest when the row is measured alone
        ends, step = self.ends[::-1], 1
        if half is not None:
            ends, step, left, right = self.ends, -1, -half, half
        for west, east in ends:
            if east is not None:
                placed.append(Placed(east, oriented(east, False, right, outer=half is not None)))
                right += step * (east.bbox.width() + TILE_GAP)
            if west is not None:
                placed.append(Placed(west, oriented(west, True, left, outer=half is not None)))
                left -= step * (west.bbox.width() + TILE_GAP)
        shift = 0
        if self.center is None and not self.pairs and not self.ends:
            shift = -snap((min(p.bbox.left for p in placed) + max(p.bbox.right for p in placed)) / 2)

        # flipped tiles hang from the top of the row
        upright = [p for p in placed if not p.tile.flipped]
        top = max((p.bbox.top for p in upright), default=0)
        placed = [Placed(p.tile, pya.Trans(0, top - p.bbox.top) * p.trans) if p.tile.flipped else p for p in placed]
        bottom = min(p.bbox.bottom for p in placed)
        return [Placed(p.tile, pya.Trans(shift, -bottom) * p.trans) for p in placed]

    def half_width(self):
        return max(max(-p.bbox.left, p.bbox.right) for p in self.arrange())

    def height(self):
        return max(p.bbox.top for p in self.arrange())

    def tiles(self):
        ends = [t for pair in self.ends for t in pair]
        return [tile for tile in [self.center, *(t for pair in self.pairs for t in pair), *self.extras, *ends] if tile is not None]


@dataclass(eq=False)
class Channel:
    """The space between two rows, or between a row and the ring, that holds one Metal1 trunk a net."""

    bottom: int
    top: int
    nets: list
    below: int = CLEARANCE

    def trunk_y(self, net):
        return self.bottom + self.below + TRUNK // 2 + self.nets.index(net) * (TRUNK + TRUNK_SPACE)


def channel_height(count, below=CLEARANCE, above=CLEARANCE):
    return below + above + count * TRUNK + (count - 1) * TRUNK_SPACE if count else EMPTY_CHANNEL


@dataclass
class Spine:
    """A vertical wire from a net's trunk to its next trunk up, or from a supply trunk to the ring of that supply."""

    net: str
    start: Channel
    stop: Channel = None
    ring_y: int = 0

    @property
    def y_from(self):
        return self.start.trunk_y(self.net)

    @property
    def y_to(self):
        return self.stop.trunk_y(self.net) if self.stop else self.ring_y


@dataclass
class Region:
    """Rows of one kind of device inside a tap ring whose net is the region's supply."""

    name: str
    tap: str
    net: str
    rows: list

    def arrange(self, y, half, nets, shy=()):
        """Stack ring edge, channel, row, channel ... ring edge from y upward, and return the top.

        A channel next to the ring that holds a shy net keeps its trunks RING_CLEARANCE from the ring.
        """
        self.channels, self.placed = [], []
        bottom = y
        y += RING
        for index in range(len(self.rows) + 1):
            members = nets.get((self.name, index), set())
            wide = RING_CLEARANCE if members & set(shy) else CLEARANCE
            below = wide if index == 0 else CLEARANCE
            above = wide if index == len(self.rows) else CLEARANCE
            height = channel_height(len(members), below, above)
            self.channels.append(Channel(y, y + height, [], below))
            y += height
            if index < len(self.rows):
                row = self.rows[index].arrange(half)
                self.placed += [Placed(p.tile, pya.Trans(0, y) * p.trans, index) for p in row]
                y += max(p.bbox.top for p in row) - min(p.bbox.bottom for p in row)
        y += RING
        self.outer = pya.Box(-half - RING_MARGIN - RING, bottom, half + RING_MARGIN + RING, y)
        self.inner = self.outer.enlarged(-RING, -RING)
        return y

    def edges(self):
        """The horizontal edges of the ring."""
        return [pya.Box(self.outer.left, self.outer.bottom, self.outer.right, self.inner.bottom),
                pya.Box(self.outer.left, self.inner.top, self.outer.right, self.outer.top)]


def nearest_end(pin, others):
    """The end of the pin's bar nearest the middle of the other terminals of its net, or its middle when there are none."""
    if not others:
        return (pin.low + pin.high) // 2
    middle = sum(other.low + other.high for other in others) / (2 * len(others))
    return min((pin.low, pin.high), key=lambda x: (abs(x - middle), x))


def crowding(bar, net, wires):
    """The net of the first wire that comes closer to a wide bar of another net than WIDE_SPACE, or None."""
    for wire, owner in wires:
        if owner != net and not (wire.right + WIDE_SPACE <= bar.left or wire.left - WIDE_SPACE >= bar.right
                                 or wire.top + WIDE_SPACE <= bar.bottom or wire.bottom - WIDE_SPACE >= bar.top):
            return owner
    return None


class Router:
    """Vertical Metal2 wires, each with a Via1 at both ends, that keep the Metal2 spacing to one another.

    Only the allowed nets may run over a zone.
    """

    def __init__(self, zones=(), allowed=()):
        self.wires = []
        self.vias = []
        self.zones = list(zones)
        self.allowed = set(allowed)

    def span(self, y_from, y_to):
        low, high = min(y_from, y_to) - VIA_END, max(y_from, y_to) + VIA_END
        if high - low < WIRE_MIN_LENGTH:
            grow = snap((WIRE_MIN_LENGTH - (high - low)) / 2 + GRID)
            low, high = low - grow, high + grow
        return low, high

    def find(self, net, low, high, y_from, y_to, prefer):
        """The x nearest to prefer in [low, high] where a wire from y_from to y_to clears every other net's wire."""
        bottom, top = self.span(y_from, y_to)
        blocked = []
        for wire, owner in self.wires:
            if wire.top + WIRE_SPACE <= bottom or wire.bottom - WIRE_SPACE >= top:
                continue
            # a wire of the same net may run along this one where the two overlap, never end short of it
            center = wire.center().x if owner == net and wire.top >= bottom and wire.bottom <= top else None
            blocked.append((wire.left - WIRE_SPACE - WIRE // 2, wire.right + WIRE_SPACE + WIRE // 2, center))
        if net not in self.allowed:
            blocked += [(zone.left - WIRE // 2, zone.right + WIRE // 2, None) for zone in self.zones if zone.top > bottom and zone.bottom < top]
        low, high = -(-low // GRID) * GRID, high // GRID * GRID
        candidates = {low, high, min(max(snap(prefer), low), high)}
        candidates |= {edge for a, b, center in blocked for edge in (a, b, center) if edge is not None}
        good = [x for x in candidates if low <= x <= high and all(not a < x < b or x == center for a, b, center in blocked)]
        if not good:
            return None
        return min(good, key=lambda x: (abs(x - prefer), x))

    def edge(self, net, low, high, y_from, y_to):
        """The free x nearest to either end of [low, high], or None."""
        found = [(abs(x - end), x) for end in (low, high) for x in [self.find(net, low, high, y_from, y_to, end)] if x is not None]
        return min(found)[1] if found else None

    def wire(self, net, x, y_from, y_to, vias=None):
        bottom, top = self.span(y_from, y_to)
        self.wires.append((pya.Box(x - WIRE // 2, bottom, x + WIRE // 2, top), net))
        for y in sorted({y_from, y_to} if vias is None else vias):
            self.vias.append(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


class Generator:
    def __init__(self, design):
        self.design = design
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(design.cell)
        self.roles = {instance.name: instance.role for instance in design.instances()}
        self.decision_nets = {instance.drain for instance in design.instances() if instance.role == "decision"}
        self.regions = self.floorplan()
        self.tie_ends()

    def tile(self, name, device, nets, w_um=None, ng=None, tied=False):
        gate, drain, source = nets
        return Tile(self.layout, Device(name, device.model, w_um or device.w_um, device.l_um, ng or device.ng, gate, drain, source, tied))

    # floorplan

    def floorplan(self):
        instances = {instance.name: instance for instance in self.design.instances()}

        def tile(name):
            instance = instances[name]
            return self.tile(name, instance.device, (instance.gate, instance.drain, instance.source))

        # input pair, common centroid (ABBA over BAAB) with a dummy at each end of each row
        pair = self.design.preamp.pair
        if pair.ng % 4:
            raise LayoutError(f"preamp.pair.ng: {pair.ng} is not a multiple of 4, so the input pair can't be drawn as 4 units a device")
        # the lower row hangs upside down, so that the gates and drains of both rows meet in the channel between them
        def units(flipped):
            made = {}
            for name in ("M1", "M2"):
                instance = instances[name]
                made[name] = self.tile(name, pair, (instance.gate, instance.drain, instance.source), pair.w_um / 4, pair.ng // 4)
            made["dummy"] = self.tile("dummy", pair, ("vss", "vss", "vss"), pair.w_um / pair.ng, 1, tied=True)
            return {name: tile.flip().turn() if flipped else tile for name, tile in made.items()}

        low, high = units(True), units(False)
        pair_rows = [Row(pairs=[(low[name], low[name]) for name in ("M1", "M2", "dummy")], open=False),
                     Row(pairs=[(high[name], high[name]) for name in ("M2", "M1", "dummy")], open=False)]

        # matched devices in fixed rows, the rest packed around them
        # the decision devices hang upside down from the top of the NMOS region and the copies face them across
        # the well gap, because vop and vom are the slowest nodes and every micron of their wiring adds to the
        # delay. A PMOS buffer pair sits beside the copies and an NMOS one beside the decision devices, upside
        # down as they are, with its mirror load beside the copies. The loads and the clamp stand in the top row
        # of the NWell, next to the pair's ring, so that dp and dm drop one row to the gates of the copies.
        pmos_clamp = self.design.clamp.polarity == "p"
        nmos_buffer = self.design.buffer.polarity == "nmos"

        # with a predriver the pair device on vom drives bo, so the buffer and the output stage change sides to
        # keep each pair gate beside the copy on its net
        predriver = self.design.predriver is not None

        def sides(west, east):
            return (east, west) if predriver else (west, east)

        beside = sides(tile("MN1").flip().turn(), tile("MN2").flip().turn()) if nmos_buffer else sides(tile("MN1"), tile("MN2"))
        decision = [(tile("M6").flip().turn(), tile("M7").flip().turn()), (tile("M5").flip(), tile("M8").flip()), beside]

        # the output inverter stands at the cell's edge with its gate inward, and a predriver just inside it with its
        # drain toward that gate, so that bi stays between the two. MIN and MDN hang from the top of their row, which
        # puts bo, bi and out in the channel under the decision row, one row nearer MIP and MDP.
        def output(inverter, driver, hanging=False):
            if not predriver:
                return [(tile(inverter).turn(), None)]
            stage = [tile(inverter).turn(), tile(driver).turn()]
            return [sides(part.flip() if hanging else part, None) for part in stage]

        nmos_rows = [Row(ends=output("MIN", "MDN", hanging=True)), Row(pairs=decision, open=False)]
        pmos_rows = [Row(pairs=[(tile("M3C"), tile("M4C")), sides(tile("MP1").turn(), tile("MP2").turn())], ends=output("MIP", "MDP"), open=False),
                     Row(tile("MC") if pmos_clamp else None, [(tile("M3"), tile("M4"))], open=False)]
        half = max(row.half_width() for row in pair_rows + nmos_rows + pmos_rows)

        # the preamp tail sits above the pair inside its ring, so that the tail node stays short
        self.pack(pair_rows, [instances["MB1"]], half, at=len(pair_rows))

        # ibias comes up the west edge once the output stage has moved east, so MB1 turns its gate to the west
        if predriver:
            for row in pair_rows:
                for part in row.extras:
                    part.turn()

        # with a predriver the bias devices stand beside the output stage or in rows of their own, whichever stacks
        # lower, because the output stage is much shorter than they are
        bias = [instances[name] for name in (["MB0", "MBT"] if nmos_buffer else ["MB0", "MB2"]) + ([] if pmos_clamp else ["MC"])]
        if predriver:
            tiles, trials = self.fold(bias, half), []
            for apart in (False, True):
                rows = [replace(row, extras=list(row.extras)) for row in nmos_rows]
                self.fill(rows, tiles, half, apart=apart)
                trials.append(rows)
            nmos_rows = min(trials, key=lambda rows: sum(row.height() for row in rows))
        else:
            self.pack(nmos_rows, bias, half)
        regions = [Region("nmos", "ptap", "vss", nmos_rows), Region("pmos", "ntap", "vdd", pmos_rows), Region("pair", "ptap", "vss", pair_rows)]

        # the PMOS buffer's tail and the pbias diode go in an NWell of their own under the NMOS region, because
        # wiring on bt costs no delay and anywhere else they would lie between the loads and the copies
        if not nmos_buffer:
            bias_rows = []
            self.pack(bias_rows, [instances[name] for name in ("MBT", "MB3")], half)
            regions.insert(0, Region("bias", "ntap", "vdd", bias_rows))
        return regions

    def pack(self, rows, instances, half, at=0):
        """Fold each device into tiles no wider than the cell, then fill the open rows first fit, adding rows at index at."""
        self.fill(rows, self.fold(instances, half), half, at)

    def fold(self, instances, half):
        """Each device as one tile, or as parts no wider than the cell, the widest first."""
        tiles = []
        for instance in instances:
            device, nets = instance.device, (instance.gate, instance.drain, instance.source)
            whole = self.tile(instance.name, device, nets)
            parts = min(device.ng, -(-whole.bbox.width() // (2 * half - TILE_GAP)))
            if parts <= 1:
                tiles.append(whole)
                continue
            for part in range(parts):
                ng = device.ng // parts + (part < device.ng % parts)
                tiles.append(self.tile(instance.name, device, nets, device.w_um / device.ng * ng, ng))
        tiles.sort(key=lambda tile: -tile.bbox.width())
        return tiles

    def fill(self, rows, tiles, half, at=0, apart=False):
        """Put the tiles first fit in the open rows, or only in rows of their own when apart, adding rows at index at."""
        added = []
        for tile in tiles:
            for row in ([] if apart else [row for row in rows if row.open]) + added:
                row.extras.append(tile)
                if row.half_width() <= half:
                    break
                row.extras.pop()
            else:
                added.append(Row(extras=[tile]))
        rows[at:at] = added

    def channel_nets(self):
        """{(region, channel): nets}: a terminal below its row uses the channel under the row, one above it the channel over it."""
        nets = {}
        for region in self.regions:
            for index, row in enumerate(region.rows):
                for tile in row.tiles():
                    for pin in tile.pins:
                        if pin.side != "ring":
                            nets.setdefault((region.name, index + (pin.side == "above")), set()).add(pin.net)
        return nets

    def tie_ends(self):
        """Tie the supply terminals of the tiles at the row ends sideways to the ring, where that takes the
        supply trunk out of a channel of a decision net."""
        nets = self.channel_nets()
        for region in self.regions:
            uses = Counter(id(tile) for row in region.rows for tile in row.tiles())
            ends = set()
            for row in region.rows:
                placed = row.arrange()
                ends |= {id(min(placed, key=lambda p: p.bbox.left).tile), id(max(placed, key=lambda p: p.bbox.right).tile)}
            for channel in range(len(region.rows) + 1):
                if not nets.get((region.name, channel), set()) & self.decision_nets:
                    continue
                facing = [(tile, pin) for index, row in enumerate(region.rows) for tile in row.tiles() for pin in tile.pins
                          if pin.net == region.net and pin.side != "ring" and index + (pin.side == "above") == channel]
                if facing and all(id(tile) in ends and uses[id(tile)] == 1 for tile, _ in facing):
                    for tile, pin in facing:
                        tile.pins[tile.pins.index(pin)] = Pin(pin.net, pin.bar, "ring")

    def arrange(self, nets):
        half = max(row.half_width() for region in self.regions for row in region.rows)
        y = 0
        for index, region in enumerate(self.regions):
            if index:
                y += WELL_GAP if region.tap != self.regions[index - 1].tap else RING_GAP
            y = region.arrange(y, half, nets, self.decision_nets)

    # routing

    def pins(self):
        """(region, channel, pin) for every terminal."""
        return [(region, region.channels[placed.row + (pin.side == "above")], pin)
                for region in self.regions for placed in region.placed for pin in placed.pins if pin.side != "ring"]

    def spines(self, pins):
        trunks = {}
        for region, channel, pin in pins:
            if pin.net != region.net:
                trunks.setdefault(pin.net, set()).add(channel)
        spines = []
        for net, channels in sorted(trunks.items()):
            chain = sorted(channels, key=lambda channel: channel.bottom)
            if net in SUPPLIES:
                rings = [edge.center().y for region in self.regions if region.net == net for edge in region.edges()]
                spines += [Spine(net, channel, ring_y=min(rings, key=lambda y: abs(y - channel.bottom))) for channel in chain]
            else:
                spines += [Spine(net, low, high) for low, high in zip(chain, chain[1:])]
        return spines

    def order(self, pins, spines):
        """Put each channel's trunks in order, those that lead down lowest, to keep the wires from crossing."""
        lean = {}

        def lead(channel, net, up):
            lean[(channel, net)] = lean.get((channel, net), 0) + (1 if up else -1)

        for _, channel, pin in pins:
            lead(channel, pin.net, pin.y > channel.top)
        for spine in spines:
            lead(spine.start, spine.net, spine.stop is not None or spine.ring_y > spine.start.top)
            if spine.stop:
                lead(spine.stop, spine.net, False)
        for region in self.regions:
            for channel in region.channels:
                members = {net for (owner, net) in lean if owner is channel}
                channel.nets = sorted(members, key=lambda net: (lean[(channel, net)], net))

    def group(self):
        """The zone of the decision group, from its devices to the ring of the copies, with the rows on either side."""
        placed = {role: [(region, p) for region in self.regions for p in region.placed if self.roles.get(p.tile.device.name) == role]
                  for role in ("decision", "copies")}
        if not placed["decision"] or not placed["copies"]:
            raise LayoutError("the floorplan has no decision devices or no current copies to build the decision group around")
        devices = pya.Box()
        for _, p in placed["decision"]:
            devices += p.bbox
        copies_region, copy = placed["copies"][0]
        ring = copies_region.inner.bottom if copies_region.inner.bottom >= devices.top else copies_region.inner.top
        zone = pya.Box(devices.left, min(devices.bottom, ring), devices.right, max(devices.top, ring))

        def row(region, index):
            box = pya.Box()
            for p in region.placed:
                if p.row == index:
                    box += p.bbox
            return box

        decision_region, device = placed["decision"][0]
        rows = sorted([row(decision_region, device.row), row(copies_region, copy.row)], key=lambda box: box.bottom)
        return zone, rows

    def route(self):
        pins = self.pins()
        spines = self.spines(pins)
        self.order(pins, spines)

        # other nets keep their Metal2 off the group and off the decision-net bars of the devices it drives
        zone, (lower, upper) = self.group()
        bars = [pin.bar for _, _, pin in pins if pin.net in self.decision_nets and not zone.contains(pin.bar.center())
                and pin.bar.left >= zone.left and pin.bar.right <= zone.right]
        router = self.router = Router([zone, *bars], self.decision_nets | set(SUPPLIES))
        reach = {}

        # terminals, the least room first
        # a decision-net terminal drops from the end of its bar nearest the net's other terminals
        for region, channel, pin in sorted(pins, key=lambda item: (item[2].high - item[2].low, item[2].net, item[2].bar.left, item[2].bar.bottom)):
            y = channel.trunk_y(pin.net)
            prefer = (pin.low + pin.high) // 2
            if pin.net in self.decision_nets:
                prefer = nearest_end(pin, [other for _, _, other in pins if other.net == pin.net and other is not pin])
            x = router.find(pin.net, pin.low, pin.high, pin.y, y, prefer)
            if x is None:
                raise LayoutError(f"no free Metal2 track from the {pin.net} terminal at ({pin.bar.left / 1000:.2f}, {pin.y / 1000:.2f}) um "
                                  f"to its trunk; the {region.name} rows are too crowded")
            router.wire(pin.net, x, pin.y, y)
            reach.setdefault((channel, pin.net), []).append(x)

        # spines, the longest first, where both trunks already reach
        # spines that only pass the group come last and keep to the edge of the cell, away from its nets
        inner = self.regions[0].inner
        low, high = inner.left + CLEARANCE + VIA_END, inner.right - CLEARANCE - VIA_END

        def passing(spine):
            return spine.net not in SUPPLIES and min(spine.y_from, spine.y_to) < lower.bottom and max(spine.y_from, spine.y_to) > upper.top

        for spine in sorted(spines, key=lambda s: (passing(s), -abs(s.y_to - s.y_from), s.net, s.start.bottom)):
            ends = [(spine.start, spine.net)] + ([(spine.stop, spine.net)] if spine.stop else [])
            xs = [x for end in ends for x in reach[end]]
            prefer = sum(xs) // len(xs)
            x = None
            if passing(spine):
                x = router.edge(spine.net, low, high, spine.y_from, spine.y_to)
            elif spine.stop:
                start, stop = reach[ends[0]], reach[ends[1]]
                shared = max(min(start), min(stop), low), min(max(start), max(stop), high)
                if shared[0] <= shared[1]:
                    x = router.find(spine.net, *shared, spine.y_from, spine.y_to, prefer)
            if x is None:
                x = router.find(spine.net, low, high, spine.y_from, spine.y_to, prefer)
            if x is None:
                raise LayoutError(f"no free Metal2 column for {spine.net} from y = {spine.y_from / 1000:.2f} to {spine.y_to / 1000:.2f} um")
            router.wire(spine.net, x, spine.y_from, spine.y_to)
            for end in ends:
                reach[end].append(x)

        # trunks, those of the region's own supply across to the ring
        self.trunks = []
        for region in self.regions:
            for channel in region.channels:
                for net in channel.nets:
                    y = channel.trunk_y(net)
                    if net == region.net:
                        left, right = region.outer.left, region.outer.right
                    else:
                        left, right = min(reach[(channel, net)]) - VIA_END, max(reach[(channel, net)]) + VIA_END
                        if right - left < TRUNK_MIN_LENGTH:
                            grow = snap((TRUNK_MIN_LENGTH - (right - left)) / 2 + GRID)
                            left, right = left - grow, right + grow
                    self.trunks.append((net, pya.Box(left, y - TRUNK // 2, right, y + TRUNK // 2)))

    # drawing

    def straps(self):
        """Metal3 over every horizontal ring edge, tied down by via stacks wherever Metal2 is free."""
        straps = []

        # rings of one supply are joined in metal by a wide Metal2 bar over a ring side, vdd on the left and vss on
        # the right, because apart they would meet only through the substrate, or not at all in separate wells.
        # The bar reaches out under the NWell's overhang, which costs no area, so that MB1's 48 uA drops under
        # 0.5 mV on its way from the top of the cell to the vss port
        for net, side in zip(SUPPLIES, ("left", "right")):
            rings = [region for region in self.regions if region.net == net]
            if len(rings) < 2:
                continue
            outer, inner = rings[0].outer, rings[0].inner
            x = outer.left + RING // 2 if side == "left" else outer.right - RING // 2
            ys = sorted(edge.center().y for region in rings for edge in region.edges())
            low, high = (outer.left - WELL_OVER, inner.left) if side == "left" else (inner.right, outer.right + WELL_OVER)
            bar = pya.Box(low, ys[0] - VIA_END, high, ys[-1] + VIA_END)
            near = crowding(bar, net, self.router.wires)
            if near is not None:
                raise LayoutError(f"the {net} rings have no free Metal2 column to join them: {near} runs beside the ring")
            self.router.wires.append((bar, net))
            sides = [y for region in rings for y in range(region.inner.bottom + STACK_PITCH // 2, region.inner.top - VIA, STACK_PITCH)]
            for y in sorted(set(ys) | set(sides)):
                self.router.vias.append(pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            for y in ys:
                self.add(VIA2, pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

        for region in self.regions:
            for edge in region.edges():
                y = edge.center().y

                # the Metal2 of a stack reaches inward only, so that nothing sticks out of the ring
                reach = WIRE_MIN_LENGTH - 2 * VIA_END
                inward = y + reach if edge.bottom == region.outer.bottom else y - reach
                # stacks on a grid symmetric about the axis, so that they load vop and vom alike
                stacks = 0
                count = (min(-edge.left, edge.right) - RING - STACK_PITCH // 2) // STACK_PITCH + 1
                offsets = [STACK_PITCH // 2 + step * STACK_PITCH for step in range(count)]
                for x in sorted([-offset for offset in offsets] + offsets):
                    if self.router.find(region.net, x, x, y, inward, x) is not None:
                        self.router.wire(region.net, x, y, inward, vias=[y])
                        self.add(VIA2, pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
                        stacks += 1
                if not stacks:
                    raise LayoutError(f"the {region.net} ring edge at y = {y / 1000:.2f} um has no room for a via stack")
                straps.append((region.net, pya.Box(edge)))
        merged = []
        for net, strap in sorted(straps, key=lambda s: s[1].bottom):
            if merged and merged[-1][0] == net and strap.bottom - merged[-1][1].top <= RING_GAP:
                merged[-1] = (net, merged[-1][1] + strap)
            else:
                merged.append((net, strap))
        for _, strap in merged:
            self.add(METAL3, strap)
        return merged

    def rings(self):
        for region in self.regions:
            outer, inner = region.outer, region.inner
            sides = [*region.edges(), pya.Box(outer.left, inner.bottom, inner.left, inner.top), pya.Box(inner.right, inner.bottom, outer.right, inner.top)]
            for side in sides:
                self.add(ACTIV, side)
                self.add(METAL1, side)
                if region.tap == "ptap":
                    self.add(PSD, side.enlarged(PSD_OVER, PSD_OVER))
            if region.tap == "ntap":
                self.add(NWELL, outer.enlarged(WELL_OVER, WELL_OVER))

            # contacts evenly along each side
            for side in sides:
                horizontal = side.width() > side.height()
                length = side.width() if horizontal else side.height()
                count = max(1, (length - 200 - CONTACT) // CONTACT_PITCH + 1)
                start = snap((length - (count - 1) * CONTACT_PITCH - CONTACT) / 2)
                for step in range(count):
                    offset = start + step * CONTACT_PITCH
                    if horizontal:
                        x, y = side.left + offset, side.center().y - CONTACT // 2
                    else:
                        x, y = side.center().x - CONTACT // 2, side.bottom + offset
                    self.add(CONT, pya.Box(x, y, x + CONTACT, y + CONTACT))

    def implants(self):
        """One pSD box over each row of PMOS, so that the devices' own pSD leaves no gaps between them."""
        for region in self.regions:
            if region.tap != "ntap":
                continue
            for index in range(len(region.rows)):
                activ = pya.Box()
                for placed in region.placed:
                    if placed.row == index:
                        activ += placed.activ
                self.add(PSD, activ.enlarged(180, 300))

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, net, layer, box):
        self.add(PIN[layer], box)
        for text_layer in (PIN[layer], TEXT[layer]):
            self.top.shapes(self.layout.layer(*text_layer)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))

    def draw(self):
        self.arrange(self.channel_nets())
        self.route()
        for region in self.regions:
            for placed in region.placed:
                self.top.insert(pya.CellInstArray(placed.tile.cell.cell_index(), placed.trans))
                for layer, box in placed.tile.shapes:
                    self.add(layer, box.transformed(placed.trans))
                for pin in placed.pins:
                    if pin.side == "ring":
                        bar, ring = pin.bar, region.inner
                        self.add(METAL1, pya.Box(ring.left - RING // 2, bar.bottom, bar.left, bar.top) if bar.center().x < 0
                                 else pya.Box(bar.right, bar.bottom, ring.right + RING // 2, bar.top))
        self.rings()
        self.implants()
        straps = self.straps()
        for box, _ in self.router.wires:
            self.add(METAL2, box)
        for box in self.router.vias:
            self.add(VIA1, box)
        for _, box in self.trunks:
            self.add(METAL1, box)

        # ports
        for port in PORTS:
            if port in SUPPLIES:
                strap = [box for net, box in straps if net == port]
                self.label(port, METAL3, max(strap, key=lambda b: b.top) if port == "vdd" else min(strap, key=lambda b: b.bottom))
                continue
            trunks = [box for net, box in self.trunks if net == port]
            if not trunks:
                raise LayoutError(f"the port {port} has no trunk to carry its label")
            self.label(port, METAL1, max(trunks, key=lambda b: (b.width(), b.bottom)))
        self.add(BOUNDARY, self.top.bbox())

    def write(self, path):
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell_rec(cell.cell_index())
        options = pya.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.write_context_info = False
        self.layout.write(path, options)


def main(design_path, gds_path):
    design = Comparator.load(design_path)
    generator = Generator(design)
    generator.draw()
    generator.write(gds_path)
    box = generator.top.dbbox()
    print(f"{design.cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if "design" in globals():
    try:
        main(globals()["design"], globals()["gds"])
    except KeyError as missing:
        sys.stderr.write(f"indecomp layout: pass -rd {missing.args[0]}=PATH\n")
        sys.exit(2)
    except DesignError as error:
        sys.stderr.write(f"indecomp layout: {error}\n")
        sys.exit(1)
