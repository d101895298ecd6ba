"""Row placement and channel routing of kit devices.

A block is a list of rows of devices. Gate pins leave their device upwards and
source, drain and resistor pins downwards on Metal2 stubs, and every net runs on
one Metal3 track in each channel it touches. Nets that touch several channels
are joined by Metal4 trunks over the rows.
"""

from dataclasses import dataclass, field

import klayout.db as db

from proxel import pdk

UM = 1000

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL3_LABEL = (30, 25)
METAL2_LABEL = (10, 25)

# routing pitches in dbu
GRID = 5
STUB_WIDTH = 200
TRACK_WIDTH = 200
TRACK_PITCH = 620
TRUNK_PITCH = 700
CLEARANCE = 700
STUB_CONFLICT = 800
DEVICE_GAP = 300
GATE_BAR_LOW = 120
GATE_BAR_HIGH = 620
TGO_MARGIN = 300
NWELL_MARGIN = 400
RESISTOR_GAP = 600
MIN_TRACK = 800
# a sensitive net's trunk keeps this far from a noisy net's trunk
QUIET_PITCH = 2800


def snap(value):
    """Rounds a length in dbu down to the 5 nm drawing grid."""
    return value // GRID * GRID


def um(value):
    return int(round(value * UM))


def fmt(value):
    """A length in um as the kit's PCells and SPICE take it ('1.5u')."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Device:
    """One kit device of a block, with the nets on its terminals."""

    name: str
    kind: str
    nets: dict
    w: float = 1.0
    l: float = 0.45
    ng: int = 1
    dummy: bool = False

    def spice(self):
        if self.kind in ("nmos", "pmos"):
            model = "sg13_hv_nmos" if self.kind == "nmos" else "sg13_hv_pmos"
            n = self.nets
            text = f"X{self.name} {n['d']} {n['g']} {n['s']} {n['b']} {model} w={fmt(self.w)} l={fmt(self.l)}"
            return text + (f" ng={self.ng}" if self.ng > 1 else "")
        if self.kind == "rhigh":
            n = self.nets
            return f"X{self.name} {n['a']} {n['b']} {n['sub']} rhigh w={fmt(self.w)} l={fmt(self.l)}"
        return None


@dataclass
class Pin:
    net: str
    x: int
    y: int
    up: bool


@dataclass
class Placed:
    device: Device
    cell: db.Cell
    x: int = 0
    y: int = 0
    mirror: bool = False
    pins: list = field(default_factory=list)

    @property
    def trans(self):
        """Places the cell's bounding box with its lower left corner at (x, y)."""
        box = self.cell.bbox()
        if self.mirror:
            return db.Trans(db.Trans.M90, db.Vector(self.x + box.right, self.y - box.bottom))
        return db.Trans(db.Vector(self.x - box.left, self.y - box.bottom))

    def bbox(self):
        return self.cell.bbox().transformed(self.trans)


def nmos(name, d, g, s, w, l, ng=1, b="GND"):
    return Device(name, "nmos", {"d": d, "g": g, "s": s, "b": b}, w, l, ng)


def pmos(name, d, g, s, w, l, ng=1, b="VDD"):
    return Device(name, "pmos", {"d": d, "g": g, "s": s, "b": b}, w, l, ng)


def dummy(name, kind, net, w, l, ng=1):
    device = Device(name, kind, {"d": net, "g": net, "s": net, "b": net}, w, l, ng)
    device.dummy = True
    return device


def rhigh(name, a, b, w, l, sub="GND"):
    return Device(name, "rhigh", {"a": a, "b": b, "sub": sub}, w, l)


def tap(name, kind, net):
    return Device(name, kind, {"t": net}, 1.0, 1.0)


def subckt(name, ports, devices, comment_lines=()):
    lines = [f"* {line}" for line in comment_lines]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [d.spice() for d in devices if d.spice() and not d.dummy]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class Builder:
    """Places rows of devices in one cell and routes their nets."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.rows = []
        self._vias = {}
        self._sensitive, self._noisy, self._pairs = set(), set(), []

    def layer(self, spec):
        return self.layout.layer(*spec)

    def via(self, bottom, top):
        key = (bottom, top)
        if key not in self._vias:
            self._vias[key] = pdk.pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top,
                                        vn_columns=1, vn_rows=1)
        return self._vias[key]

    def put_via(self, bottom, top, x, y):
        self.cell.insert(db.CellInstArray(self.via(bottom, top).cell_index(), db.Trans(db.Point(x, y))))

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    # devices

    def _device_cell(self, device):
        if device.kind in ("nmos", "pmos"):
            pcell = "nmosHV" if device.kind == "nmos" else "pmosHV"
            return pdk.pcell(self.layout, pcell, w=fmt(device.w), l=fmt(device.l), ng=str(device.ng))
        if device.kind == "rhigh":
            return pdk.pcell(self.layout, "rhigh", w=fmt(device.w), l=fmt(device.l))
        if device.kind in ("ptap", "ntap"):
            return pdk.pcell(self.layout, device.kind + "1", w="1u", l="1u")
        raise ValueError(f"unknown device kind {device.kind!r}")

    def _shapes(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        boxes = (it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(index).each())
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def _local_pins(self, device, cell):
        """Pins in the cell's own coordinates, and the gate bar of a MOS device."""
        metal = self._shapes(cell, METAL1)
        pins, bar = [], None
        if device.kind in ("nmos", "pmos"):
            active = max(self._shapes(cell, ACTIV), key=lambda b: b.area())
            strips = sorted({(b.left, b.right) for b in metal if b.bottom >= active.bottom and b.top <= active.top
                             and b.height() == active.height()})
            for index, (left, right) in enumerate(strips):
                net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
                pins.append(Pin(net, (left + right) // 2, active.bottom + 150, False))
            fingers = sorted({(b.left, b.right) for b in self._shapes(cell, GATPOLY)})
            gate_x = (fingers[0][0] + fingers[-1][1]) // 2
            if device.ng % 2 == 0:
                gate_x = (fingers[0][0] + fingers[0][1]) // 2
            gate_y = active.top + (GATE_BAR_LOW + GATE_BAR_HIGH) // 2
            pins.append(Pin(device.nets["g"], gate_x, gate_y, True))
            bar = (fingers, active.top)
        elif device.kind == "rhigh":
            low, high = metal[0], metal[-1]
            if low.bottom > high.bottom:
                low, high = high, low
            pins.append(Pin(device.nets["a"], low.center().x, low.center().y, False))
            pins.append(Pin(device.nets["b"], high.center().x, high.center().y, True))
        else:
            pad = max(metal, key=lambda b: b.area())
            pins.append(Pin(device.nets["t"], pad.center().x, pad.center().y, False))
        return pins, bar

    def _world_pins(self, placed):
        pins, _ = self._local_pins(placed.device, placed.cell)
        moved = []
        for pin in pins:
            point = placed.trans * db.Point(pin.x, pin.y)
            moved.append(Pin(pin.net, point.x, point.y, pin.up))
        return moved

    def _draw_pins(self, placed):
        pins, bar = self._local_pins(placed.device, placed.cell)
        trans = placed.trans

        # gate bar and contact
        if bar:
            fingers, top = bar
            for left, right in fingers:
                self.box_at(trans, GATPOLY, left, top, right, top + GATE_BAR_LOW + 10)
            self.box_at(trans, GATPOLY, fingers[0][0], top + GATE_BAR_LOW, fingers[-1][1], top + GATE_BAR_HIGH)
        world = self._world_pins(placed)
        for pin in world:
            if pin.up and bar:
                self.put_via("GatPoly", "Metal2", pin.x, pin.y)
                self.box(METAL1, pin.x - 200, pin.y - 150, pin.x + 200, pin.y + 150)
            else:
                self.put_via("Metal1", "Metal2", pin.x, pin.y)
        return world

    def box_at(self, trans, spec, left, bottom, right, top):
        box = db.Box(left, bottom, right, top).transformed(trans)
        self.cell.shapes(self.layer(spec)).insert(box)

    def row(self, devices, mirror=False):
        """Adds a row, left to right; with mirror the right half is drawn mirrored."""
        self.rows.append((devices, mirror))

    # placement and routing

    def build(self, labels=(), nwell_rows=(), sensitive=(), noisy=(), pairs=()):
        """Places and routes the rows.

        A sensitive net (a high-impedance node) never takes the track next to a
        noisy one (a node that swings rail to rail), and its Metal4 trunk keeps
        QUIET_PITCH from a noisy trunk. The trunks of each pair of nets (left,
        right) lie mirrored about the centre of the cell.
        """
        channels = len(self.rows) + 1
        self._sensitive, self._noisy = set(sensitive), set(noisy)
        self._pairs = list(pairs)

        # x placement, rows centred on the widest
        placed_rows = []
        for devices, mirror in self.rows:
            x = 0
            placed = []
            half = len(devices) // 2
            for index, device in enumerate(devices):
                cell = self._device_cell(device)
                flip = mirror and index >= len(devices) - half
                placed.append(Placed(device, cell, x, 0, flip))
                gap = RESISTOR_GAP if device.kind == "rhigh" else DEVICE_GAP
                x += cell.bbox().width() + gap
            placed_rows.append(placed)
        width = max(p[-1].bbox().right for p in placed_rows)
        for placed in placed_rows:
            shift = (width - placed[-1].bbox().right) // 2
            for item in placed:
                item.x += shift

        # y placement, channel by channel, with tracks ordered per channel
        y = 0
        channel_nets = []
        for index in range(channels):
            order = self._separate(self._order_or_shift(index, placed_rows))
            channel_nets.append({net: y + CLEARANCE + k * TRACK_PITCH for k, net in enumerate(order) if net})
            y += 2 * CLEARANCE + max(0, len(order) - 1) * TRACK_PITCH
            if index < len(placed_rows):
                placed = placed_rows[index]
                low = min(item.cell.bbox().bottom for item in placed)
                high = max(item.cell.bbox().top for item in placed)
                for item in placed:
                    item.y = y + item.cell.bbox().bottom - low
                y += high - low
        self.height = y

        # instances, pins and stubs
        spans = {}
        for index, placed in enumerate(placed_rows):
            for item in placed:
                self.cell.insert(db.CellInstArray(item.cell.cell_index(), item.trans))
                item.pins = self._draw_pins(item)
                for pin in item.pins:
                    channel = index + 1 if pin.up else index
                    track = channel_nets[channel][pin.net]
                    low, high = sorted((pin.y, track))
                    self.box(METAL2, pin.x - STUB_WIDTH // 2, low, pin.x + STUB_WIDTH // 2, high)
                    self.put_via("Metal2", "Metal3", pin.x, track)
                    spans.setdefault((channel, pin.net), []).append(pin.x)

        # trunks on Metal4 for nets in several channels
        channels_of = {}
        for channel, net in spans:
            channels_of.setdefault(net, []).append(channel)
        trunk_x = self._trunks(spans, channels_of, width)

        # tracks
        for (channel, net), xs in spans.items():
            track = channel_nets[channel][net]
            xs = xs + ([trunk_x[net]] if net in trunk_x else [])
            left, right = min(xs), max(xs)
            if right - left < MIN_TRACK:
                middle = snap((left + right) // 2)
                left, right = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
            self.box(METAL3, left - TRACK_WIDTH // 2, track - TRACK_WIDTH // 2, right + TRACK_WIDTH // 2,
                     track + TRACK_WIDTH // 2)
            if net in trunk_x:
                self.put_via("Metal3", "Metal4", trunk_x[net], track)
        for net, x in trunk_x.items():
            ys = [channel_nets[c][net] for c in channels_of[net]]
            self.box(METAL4, x - STUB_WIDTH // 2, min(ys) - 150, x + STUB_WIDTH // 2, max(ys) + 150)

        # wells and oxide
        for index in nwell_rows:
            region = db.Region([item.bbox() for item in placed_rows[index]])
            self.box(NWELL, *self._bounds(region.sized(NWELL_MARGIN)))
        for placed in placed_rows:
            if any(item.device.kind in ("nmos", "pmos") for item in placed):
                region = db.Region([item.bbox() for item in placed if item.device.kind != "rhigh"])
                self.box(THICKGATEOX, *self._bounds(region.sized(TGO_MARGIN)))

        # port labels on their tracks
        for net in labels:
            for channel in range(channels):
                if (channel, net) in spans:
                    text = db.Text(net, db.Trans(db.Point(min(spans[(channel, net)]), channel_nets[channel][net])))
                    self.cell.shapes(self.layer(METAL3_LABEL)).insert(text)
                    break
            else:
                raise ValueError(f"port {net} has no track to carry its label")
        self.placed_rows = placed_rows
        return self.cell

    def _clash(self, one, other):
        return (one in self._sensitive and other in self._noisy) or (one in self._noisy and other in self._sensitive)

    def _separate(self, order):
        """The track order with an empty track wherever a sensitive net would lie next to a noisy one."""
        spaced = []
        for net in order:
            if spaced and self._clash(spaced[-1], net):
                spaced.append(None)
            spaced.append(net)
        return spaced

    def _trunks(self, spans, channels_of, width):
        """Trunk positions near each net's median pin, kept a trunk pitch apart.

        Nets are placed in order of their distance from the centre. The two nets
        of a pair are placed together at mirrored positions, at the mean of their
        distances from the centre or as near to it as both positions are free. A
        net paired with itself is placed on the centre line or next to it.
        """
        centre = snap(width // 2)
        wanted = {}
        for net, chans in channels_of.items():
            if len(chans) < 2:
                continue
            xs = sorted(x for c in chans for x in spans[(c, net)])
            wanted[net] = snap(xs[len(xs) // 2])
        pair_of = {}
        for left, right in self._pairs:
            if left in wanted and right in wanted:
                pair_of[left] = pair_of[right] = (left, right)
        taken = []

        def free(net, x):
            return all(abs(x - other_x) >= (QUIET_PITCH if self._clash(net, other) else TRUNK_PITCH)
                       for other, other_x in taken)

        def choices(net, step):
            """Placements to try at a distance `step` from the wanted one, best first."""
            left, right = pair_of.get(net, (net, None))
            if right is None:
                outward = 1 if wanted[net] >= centre else -1
                return [{net: wanted[net] + outward * step}, {net: wanted[net] - outward * step}]
            if left == right:
                return [{net: centre + step}, {net: centre - step}]
            distance = max(snap((abs(wanted[left] - centre) + abs(wanted[right] - centre)) // 2), TRUNK_PITCH // 2)
            return [{left: centre - d, right: centre + d} for d in (distance + step, distance - step)
                    if d >= TRUNK_PITCH // 2]

        placed = {}
        for net in sorted(wanted, key=lambda n: (abs(wanted[n] - centre), wanted[n])):
            if net in placed:
                continue
            for step in range(0, width, 100):
                found = next((c for c in choices(net, step) if all(free(n, x) for n, x in c.items())), None)
                if found:
                    break
            else:
                raise ValueError(f"no free trunk position for {net}")
            for name, x in found.items():
                taken.append((name, x))
                placed[name] = x
        return placed

    def _order_or_shift(self, channel, placed_rows):
        """Track order of a channel; shifts the row above it sideways while stubs cross in a cycle."""
        error = None
        for step in range(0, 12):
            offset = (step + 1) // 2 * 250 * (1 if step % 2 else -1)
            if channel < len(placed_rows):
                for item in placed_rows[channel]:
                    item.x += offset
            try:
                return self._channel_order(channel, placed_rows)
            except ValueError as cycle:
                error = cycle
            if channel < len(placed_rows):
                for item in placed_rows[channel]:
                    item.x -= offset
        raise error

    def _track_key(self, net):
        """Sort key that lays the pairs out as a palindrome.

        The left nets come first in the order of the pairs, then the nets of no
        pair, then the right nets in reverse order, so that a net that runs the
        width of the cell has the mirror image of its partner's neighbours. The
        first pair ends up at the edges of the channel.
        """
        for index, (left, right) in enumerate(self._pairs):
            if left == right:
                continue
            if net == left:
                return (0, index, "")
            if net == right:
                return (2, -index, "")
        return (1, 0, net)

    @staticmethod
    def _bounds(region):
        box = region.bbox()
        return box.left, box.bottom, box.right, box.top

    def _pin_columns(self, index, placed_rows, up):
        if index < 0 or index >= len(placed_rows):
            return []
        return [(pin.net, pin.x) for item in placed_rows[index] for pin in self._world_pins(item) if pin.up == up]

    def _channel_order(self, channel, placed_rows):
        """Track order of a channel, bottom first.

        A stub rising from the row below ends on its track and one falling from
        the row above ends on its own, so where two such stubs of different nets
        share a column the rising net must take the lower track. Nets free to go
        anywhere are sorted by _track_key.
        """
        rising = self._pin_columns(channel - 1, placed_rows, True)
        falling = self._pin_columns(channel, placed_rows, False)
        nets = sorted({n for n, _ in rising} | {n for n, _ in falling})
        below = {net: set() for net in nets}
        for net_low, x_low in rising:
            for net_high, x_high in falling:
                if net_low != net_high and abs(x_low - x_high) < STUB_CONFLICT:
                    below[net_high].add(net_low)
        order = []
        remaining = dict(below)
        while remaining:
            ready = sorted((n for n, deps in remaining.items() if not (deps & set(remaining))), key=self._track_key)
            if not ready:
                raise ValueError(f"channel {channel}: stubs of {sorted(remaining)} cross in a cycle")
            order += ready
            for n in ready:
                del remaining[n]
        return order
