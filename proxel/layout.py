"""Row placement and channel routing of kit devices.

A block is a list of rows of devices. Gate pins leave their device upwards and
source, drain and resistor pins downwards on Metal2 stubs, and every net runs on
one Metal3 track in each channel it touches. Nets that touch several channels
are joined by Metal2 trunks right of the rows.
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
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL3_LABEL = (30, 25)
METAL2_LABEL = (10, 25)

# routing pitches in dbu
STUB_WIDTH = 200
TRACK_WIDTH = 200
TRACK_PITCH = 620
TRUNK_PITCH = 900
CLEARANCE = 700
STUB_CONFLICT = 800
DEVICE_GAP = 300
GATE_BAR_LOW = 120
GATE_BAR_HIGH = 620
TGO_MARGIN = 300
NWELL_MARGIN = 400
RESISTOR_GAP = 600
MIN_TRACK = 800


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
    pins: list = field(default_factory=list)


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

    def _pins(self, placed):
        device, cell = placed.device, placed.cell
        metal = self._shapes(cell, METAL1)
        pins = []
        if device.kind in ("nmos", "pmos"):
            active = max(self._shapes(cell, ACTIV), key=lambda b: b.area())
            strips = sorted({(b.left, b.right) for b in metal if b.bottom >= active.bottom and b.top <= active.top
                             and b.height() == active.height()})
            for index, (left, right) in enumerate(strips):
                net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
                pins.append(Pin(net, (left + right) // 2, active.bottom + 150, False))
            fingers = [b for b in self._shapes(cell, GATPOLY)]
            fingers = sorted({(b.left, b.right) for b in fingers})
            x0, x1 = fingers[0][0], fingers[-1][1]
            top = active.top
            placed.gate_bar = db.Box(x0, top + GATE_BAR_LOW, x1, top + GATE_BAR_HIGH)
            for left, right in fingers:
                self.box(GATPOLY, placed.x + left, placed.y + top, placed.x + right, placed.y + top + GATE_BAR_LOW + 10)
            self.box(GATPOLY, placed.x + x0, placed.y + top + GATE_BAR_LOW, placed.x + x1, placed.y + top + GATE_BAR_HIGH)
            gate_x = (x0 + x1) // 2
            if device.ng % 2 == 0 and len(fingers) > 1:
                gate_x = (fingers[0][0] + fingers[0][1]) // 2
            gate_y = top + (GATE_BAR_LOW + GATE_BAR_HIGH) // 2
            self.put_via("GatPoly", "Metal2", placed.x + gate_x, placed.y + gate_y)
            self.box(METAL1, placed.x + gate_x - 200, placed.y + gate_y - 150,
                     placed.x + gate_x + 200, placed.y + gate_y + 150)
            pins.append(Pin(device.nets["g"], gate_x, gate_y, True))
        elif device.kind == "rhigh":
            low, high = metal[0], metal[-1]
            if low.bottom > high.bottom:
                low, high = high, low
            pins.append(Pin(device.nets["a"], low.center().x, low.center().y, False))
            pins.append(Pin(device.nets["b"], high.center().x, high.center().y, True))
        else:
            pad = max(metal, key=lambda b: b.area())
            pins.append(Pin(device.nets["t"], pad.center().x, pad.center().y, False))
        for pin in pins:
            pin.x += placed.x
            pin.y += placed.y
            if device.kind != "nmos" and device.kind != "pmos" or not pin.up:
                self.put_via("Metal1", "Metal2", pin.x, pin.y)
        return pins

    def row(self, devices):
        self.rows.append(devices)

    # placement and routing

    def build(self, labels=(), nwell_rows=()):
        layout = self.layout
        channels = len(self.rows) + 1
        placed_rows = []
        cells = [[self._device_cell(d) for d in row] for row in self.rows]

        # widths and heights
        row_boxes = []
        for row_cells in cells:
            height_low = min(c.bbox().bottom for c in row_cells)
            height_high = max(c.bbox().top for c in row_cells)
            row_boxes.append((height_low, height_high))

        # nets by channel, filled in as rows are placed, then channels sized
        placed_rows = []
        for devices, row_cells in zip(self.rows, cells):
            x = 0
            placed = []
            for device, cell in zip(devices, row_cells):
                box = cell.bbox()
                placed.append(Placed(device, cell, x - box.left, 0))
                x += box.width() + (RESISTOR_GAP if device.kind == "rhigh" else DEVICE_GAP)
            placed_rows.append(placed)

        width = max(p[-1].x + p[-1].cell.bbox().right for p in placed_rows)
        for placed in placed_rows:
            row_width = placed[-1].x + placed[-1].cell.bbox().right
            shift = (width - row_width) // 2
            for item in placed:
                item.x += shift

        # vertical positions, channel by channel
        y = 0
        channel_nets = [dict() for _ in range(channels)]
        track_y = [None] * channels
        for index, placed in enumerate(placed_rows):
            below = self._channel_order(index, placed_rows)
            track_y[index] = [y + CLEARANCE + k * TRACK_PITCH for k in range(len(below))]
            channel_nets[index] = {net: track_y[index][k] for k, net in enumerate(below)}
            y += 2 * CLEARANCE + max(0, len(below) - 1) * TRACK_PITCH
            low, high = row_boxes[index]
            for item in placed:
                item.y = y - low
            y += high - low
        top = self._channel_order(len(placed_rows), placed_rows)
        track_y[-1] = [y + CLEARANCE + k * TRACK_PITCH for k in range(len(top))]
        channel_nets[-1] = {net: track_y[-1][k] for k, net in enumerate(top)}
        height = y + 2 * CLEARANCE + max(0, len(top) - 1) * TRACK_PITCH

        # instances and pins
        for placed in placed_rows:
            for item in placed:
                self.cell.insert(db.CellInstArray(item.cell.cell_index(), db.Trans(db.Point(item.x, item.y))))
                item.pins = self._pins(item)

        # stubs and tracks
        spans = {}
        for index, placed in enumerate(placed_rows):
            for item in placed:
                for pin in item.pins:
                    channel = index + 1 if pin.up else index
                    ty = channel_nets[channel][pin.net]
                    low, high = sorted((pin.y, ty))
                    self.box(METAL2, pin.x - STUB_WIDTH // 2, low, pin.x + STUB_WIDTH // 2, high)
                    self.put_via("Metal2", "Metal3", pin.x, ty)
                    spans.setdefault((channel, pin.net), []).append(pin.x)

        # trunks for nets in several channels
        channels_of = {}
        for channel, net in spans:
            channels_of.setdefault(net, []).append(channel)
        trunk_nets = sorted(net for net, chans in channels_of.items() if len(chans) > 1)
        trunk_x = {net: width + CLEARANCE + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
        for (channel, net), xs in spans.items():
            ty = channel_nets[channel][net]
            left, right = min(xs), max(xs)
            if right - left < MIN_TRACK:
                middle = (left + right) // 2
                left, right = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
            if net in trunk_x:
                right = trunk_x[net]
                self.put_via("Metal2", "Metal3", right, ty)
            self.box(METAL3, left - TRACK_WIDTH // 2, ty - TRACK_WIDTH // 2, right + TRACK_WIDTH // 2, ty + TRACK_WIDTH // 2)
        for net, x in trunk_x.items():
            ys = [channel_nets[c][net] for c in channels_of[net]]
            self.box(METAL2, x - STUB_WIDTH // 2, min(ys), x + STUB_WIDTH // 2, max(ys))

        # wells and oxide
        total_width = width + (CLEARANCE + len(trunk_nets) * TRUNK_PITCH if trunk_nets else 0)
        for index in nwell_rows:
            placed = placed_rows[index]
            boxes = [item.cell.bbox().moved(db.Vector(item.x, item.y)) for item in placed]
            region = db.Region()
            for item, box in zip(placed, boxes):
                region.insert(box)
            self.box(NWELL, *self._bounds(region.sized(NWELL_MARGIN)))
        hv_region = db.Region()
        for placed in placed_rows:
            for item in placed:
                if item.device.kind in ("nmos", "pmos"):
                    hv_region.insert(item.cell.bbox().moved(db.Vector(item.x, item.y)))
        if not hv_region.is_empty():
            for index, placed in enumerate(placed_rows):
                boxes = db.Region()
                for item in placed:
                    if item.device.kind in ("nmos", "pmos", "ptap", "ntap"):
                        boxes.insert(item.cell.bbox().moved(db.Vector(item.x, item.y)))
                if any(item.device.kind in ("nmos", "pmos") for item in placed):
                    self.box(THICKGATEOX, *self._bounds(boxes.sized(TGO_MARGIN)))

        # port labels on their tracks
        for net in labels:
            for channel in range(channels):
                if net in channel_nets[channel] and (channel, net) in spans:
                    ty = channel_nets[channel][net]
                    x = min(spans[(channel, net)])
                    text = db.Text(net, db.Trans(db.Point(x, ty)))
                    self.cell.shapes(self.layer(METAL3_LABEL)).insert(text)
                    break
            else:
                raise ValueError(f"port {net} has no track to carry its label")
        self.placed_rows = placed_rows
        return self.cell

    @staticmethod
    def _bounds(region):
        box = region.bbox()
        return box.left, box.bottom, box.right, box.top

    def _pin_columns(self, index, placed_rows, up):
        """Pins of row `index` entering their channel, before placement in y."""
        if index < 0 or index >= len(placed_rows):
            return []
        columns = []
        for item in placed_rows[index]:
            cell = item.cell
            for pin in self._pin_preview(item):
                if pin.up == up:
                    columns.append((pin.net, pin.x + item.x))
        return columns

    def _pin_preview(self, item):
        device, cell = item.device, item.cell
        metal = self._shapes(cell, METAL1)
        pins = []
        if device.kind in ("nmos", "pmos"):
            active = max(self._shapes(cell, ACTIV), key=lambda b: b.area())
            strips = sorted({(b.left, b.right) for b in metal if b.bottom >= active.bottom and b.top <= active.top
                             and b.height() == active.height()})
            for index, (left, right) in enumerate(strips):
                net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
                pins.append(Pin(net, (left + right) // 2, 0, False))
            fingers = sorted({(b.left, b.right) for b in self._shapes(cell, GATPOLY)})
            gate_x = (fingers[0][0] + fingers[-1][1]) // 2
            if device.ng % 2 == 0 and len(fingers) > 1:
                gate_x = (fingers[0][0] + fingers[0][1]) // 2
            pins.append(Pin(device.nets["g"], gate_x, 0, True))
        elif device.kind == "rhigh":
            pins.append(Pin(device.nets["a"], metal[0].center().x, 0, False))
            pins.append(Pin(device.nets["b"], metal[0].center().x, 0, True))
        else:
            pad = max(metal, key=lambda b: b.area())
            pins.append(Pin(device.nets["t"], pad.center().x, 0, False))
        return pins

    def _channel_order(self, channel, placed_rows):
        """Track order of a channel, bottom first.

        A stub rising from the row below ends on its track and one falling from
        the row above ends on its own, so where two such stubs of different nets
        share a column the rising net must take the lower track.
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
            ready = sorted(n for n, deps in remaining.items() if not (deps & set(remaining)))
            if not ready:
                raise ValueError(f"channel {channel}: stubs of {sorted(remaining)} cross in a cycle")
            order += ready
            for n in ready:
                del remaining[n]
        return order
