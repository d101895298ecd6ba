"""Kit devices of a block, and the drawing of their rows and routes.

A block is a list of rows of devices. Gate pins face the channel above a row
(below it, for a flipped row) and source, drain and tap pins the other one.
proxel.place puts the rows and proxel.route their tracks; this module draws both.
"""

from dataclasses import dataclass

import klayout.db as db

from proxel import pdk, place, route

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
METAL4_LABEL = (50, 25)

GATE_BAR_LOW = 120
GATE_BAR_HIGH = 620
TGO_MARGIN = 300
NWELL_MARGIN = 400

# rows of hv devices keep this apart, for the N-well and thick oxide rules
ROW_GAP = 1000
MAX_WIDENINGS = 80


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
    """Places rows of devices in one cell, routes their nets and draws both."""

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

    def box_at(self, trans, spec, left, bottom, right, top):
        box = db.Box(left, bottom, right, top).transformed(trans)
        self.cell.shapes(self.layer(spec)).insert(box)

    def row(self, devices, mirror=False, flip=False):
        """Adds a row, left to right; with mirror the right half is drawn mirrored, with flip the gates face down."""
        self.rows.append((devices, mirror, flip))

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
        """Pins (net, x, y, gate) in the cell's own coordinates, and the gate bar of a MOS device."""
        metal = self._shapes(cell, METAL1)
        pins, bar = [], None
        if device.kind in ("nmos", "pmos"):
            active = max(self._shapes(cell, ACTIV), key=lambda b: b.area())
            strips = sorted({(b.left, b.right) for b in metal if b.bottom >= active.bottom and b.top <= active.top
                             and b.height() == active.height()})
            for index, (left, right) in enumerate(strips):
                net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
                pins.append((net, (left + right) // 2, active.bottom + 150, False))
            fingers = sorted({(b.left, b.right) for b in self._shapes(cell, GATPOLY)})
            gate_x = (fingers[0][0] + fingers[-1][1]) // 2
            if device.ng % 2 == 0:
                gate_x = (fingers[0][0] + fingers[0][1]) // 2
            gate_y = active.top + (GATE_BAR_LOW + GATE_BAR_HIGH) // 2
            pins.append((device.nets["g"], gate_x, gate_y, True))
            bar = (fingers, active.top)
        elif device.kind == "rhigh":
            low, high = metal[0], metal[-1]
            if low.bottom > high.bottom:
                low, high = high, low
            pins.append((device.nets["a"], low.center().x, low.center().y, False))
            pins.append((device.nets["b"], high.center().x, high.center().y, True))
        else:
            pad = max(metal, key=lambda b: b.area())
            pins.append((device.nets["t"], pad.center().x, pad.center().y, False))
        return pins, bar

    def _body(self, device, cell):
        """The cell's extent without its N-well and thick oxide, which the block draws whole, and with the gate bar."""
        region = db.Region()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) not in (NWELL, THICKGATEOX):
                region.insert(db.Region(cell.begin_shapes_rec(index)).bbox())
        _, bar = self._local_pins(device, cell)
        if bar:
            fingers, top = bar
            region.insert(db.Box(fingers[0][0], top, fingers[-1][1], top + GATE_BAR_HIGH))
        return region.bbox()

    # placement, routing, drawing

    def build(self, labels=(), nwell_rows=(), sensitive=(), noisy=(), pairs=(), edges=None, shielded=()):
        """Places, routes and draws the rows.

        A sensitive net (a high-impedance node) keeps an empty track and a
        trunk distance of route.QUIET_PITCH from a noisy one (a node that swings
        rail to rail). The trunks of each pair of nets (left, right) lie
        mirrored about the centre of the cell. A port named in `edges["top"]`
        or `edges["bottom"]` has a Metal4 trunk to that edge and its label on
        the trunk's end; every other port is labelled on its lowest track.
        Where the tracks of a pair in `shielded` overlap, GND tracks lie on
        both outer sides.
        """
        rows = []
        for devices, mirror, flip in self.rows:
            half = len(devices) // 2
            row = []
            for index, device in enumerate(devices):
                cell = self._device_cell(device)
                turned = mirror and index >= len(devices) - half
                row.append(place.Placed(device, cell, self._body(device, cell), mirror=turned, flip=flip))
            rows.append(row)
        width = place.centre(rows)

        gaps = [0] + [ROW_GAP] * (len(rows) - 1) + [0]
        failure = None
        for _ in range(MAX_WIDENINGS):
            extents, height = place.stack(rows, gaps)
            pins = self._pins(rows)
            ranges = [(extents[c - 1][0] if c else 0, extents[c][1] if c < len(rows) else height)
                      for c in range(len(rows) + 1)]
            router = route.Router(pins, ranges, width, pairs, sensitive, noisy, edges, shielded)
            try:
                tracks, stubs, vias, trunks = router.route()
                break
            except route.RouteError as error:
                gaps[error.channel] += route.TRACK_PITCH
                failure = error
        else:
            raise failure
        self.gaps, self.height, self.width = gaps, height, width

        self._draw_devices(rows)
        self._draw_routes(tracks, stubs, vias, trunks)
        self._draw_wells(rows, nwell_rows)
        self._draw_labels(labels, tracks, trunks, edges or {})
        return self.cell

    def _pins(self, rows):
        pins = []
        for index, row in enumerate(rows):
            for item in row:
                local, _ = self._local_pins(item.device, item.cell)
                for net, x, y, gate in local:
                    point = item.trans * db.Point(x, y)
                    channel = index + 1 if gate != item.flip else index
                    pins.append(route.Pin(net, point.x, point.y, channel))
        return pins

    def _draw_devices(self, rows):
        for row in rows:
            for item in row:
                trans = item.trans
                self.cell.insert(db.CellInstArray(item.cell.cell_index(), trans))
                local, bar = self._local_pins(item.device, item.cell)
                if bar:
                    fingers, top = bar
                    for left, right in fingers:
                        self.box_at(trans, GATPOLY, left, top, right, top + GATE_BAR_LOW + 10)
                    self.box_at(trans, GATPOLY, fingers[0][0], top + GATE_BAR_LOW, fingers[-1][1],
                                top + GATE_BAR_HIGH)
                for net, x, y, gate in local:
                    point = trans * db.Point(x, y)
                    if gate and bar:
                        self.put_via("GatPoly", "Metal2", point.x, point.y)
                        self.box(METAL1, point.x - 200, point.y - 150, point.x + 200, point.y + 150)
                    else:
                        self.put_via("Metal1", "Metal2", point.x, point.y)

    def _draw_routes(self, tracks, stubs, vias, trunks):
        for stub in stubs:
            self.box(METAL2, stub.left - route.STUB_HALF_WIDTH, stub.bottom, stub.right + route.STUB_HALF_WIDTH,
                     stub.top)
        for x, y in vias:
            self.put_via("Metal2", "Metal3", x, y)
        half = route.PAD
        for track in tracks:
            self.box(METAL3, track.left - half, track.y - half, track.right + half, track.y + half)
            if track.net in trunks:
                self.put_via("Metal3", "Metal4", trunks[track.net][0], track.y)
        for x, bottom, top in trunks.values():
            self.box(METAL4, x - half, bottom - 150, x + half, top + 150)

    def _draw_wells(self, rows, nwell_rows):
        for index in nwell_rows:
            region = db.Region([item.outline() for item in rows[index]])
            self.box(NWELL, *self._bounds(region.sized(NWELL_MARGIN)))
        # one oxide box over all rows, because rows closer than the oxide spacing rule must merge
        region = db.Region([item.outline() for row in rows for item in row if item.device.kind != "rhigh"])
        if not region.is_empty():
            self.box(THICKGATEOX, *self._bounds(region.sized(TGO_MARGIN)))

    def _draw_labels(self, labels, tracks, trunks, edges):
        for net in labels:
            if net in edges.get("top", ()) or net in edges.get("bottom", ()):
                x, bottom, top = trunks[net]
                y = top if net in edges.get("top", ()) else bottom
                self.cell.shapes(self.layer(METAL4_LABEL)).insert(db.Text(net, db.Trans(db.Point(x, y))))
                continue
            found = [t for t in tracks if t.net == net]
            if not found:
                raise ValueError(f"port {net} has no track to carry its label")
            track = min(found, key=lambda t: (t.channel, t.y))
            self.cell.shapes(self.layer(METAL3_LABEL)).insert(db.Text(net, db.Trans(db.Point(track.left, track.y))))

    @staticmethod
    def _bounds(region):
        box = region.bbox()
        return box.left, box.bottom, box.right, box.top
