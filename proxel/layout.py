"""Kit devices of a block, and the drawing of their rows and routes.

A block is a list of rows of devices. Gate pins face the channel above a row
(below it, for a flipped row) and source, drain and tap pins the other one.
Capacitors lie over the rows in mirrored pairs, each centred on a level of a
channel. proxel.place puts the rows and proxel.route their tracks; this module
draws both.
"""

from dataclasses import dataclass

import klayout.db as db

from proxel import pdk, place, route
from proxel.layers import ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, THICKGATEOX, TOPMETAL1, label

UM = 1000

METAL3_LABEL = label(METAL3)
METAL4_LABEL = label(METAL4)

GATE_BAR_LOW = 120
GATE_BAR_HIGH = 620
TGO_MARGIN = 300
NWELL_MARGIN = 400

# rows of hv devices keep this apart, for the N-well and thick oxide rules
ROW_GAP = 1000
MAX_WIDENINGS = 80

# ring corner vias closer than this in both directions would break V4.a or V4.b
CORNER_CLEARANCE = 600

# NW.d1 and NW.f1: the N-well keeps this from N+ and P+ active of the rows beside it
NWELL_SPACE = 620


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
        if self.kind == "cmim":
            n = self.nets
            return f"X{self.name} {n['top']} {n['bottom']} cap_cmim w={fmt(self.w)} l={fmt(self.l)}"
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


def cmim(name, top, bottom, w, l):
    """A MIM capacitor: TopMetal1 plate on `top`, Metal5 plate on `bottom`."""
    return Device(name, "cmim", {"top": top, "bottom": bottom}, w, l)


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
        self.capacitor_pairs = []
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

    def capacitor_pair(self, left, right, channel, inset, island, along="gap", guarded=True):
        """Adds two cmim devices mirrored about the centre, the left one `inset` from the left edge.

        The bottom plates' and ground plates' tracks run in `channel`. The
        capacitors are centred on the middle of its gap between the rows, or
        they sit "low" or "high" in it, with the ground plate's edge on the
        middle of the row below or above, where the trunks of the next
        channel begin. `island` is "inner" or "outer" for the top plate's
        island beside the ring, or the channel in which the island lands
        below or above the capacitor.
        """
        if island not in ("inner", "outer") and not isinstance(island, int):
            raise ValueError(f"{left.name}: island must be inner, outer or a channel, not {island!r}")
        if along not in ("gap", "low", "high"):
            raise ValueError(f"{left.name}: along must be gap, low or high, not {along!r}")
        self.capacitor_pairs.append((left, right, channel, inset, island, along, guarded))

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

    def build(self, labels=(), nwell_rows=(), sensitive=(), noisy=(), pairs=(), edges=None, shielded=(), balanced=()):
        """Places, routes and draws the rows.

        A sensitive net (a high-impedance node) keeps an empty track from
        every other net's track, and a trunk distance of route.QUIET_PITCH
        from a noisy one (a node that swings rail to rail). The trunks of
        each pair of nets (left, right) lie mirrored about the centre of the
        cell. A port named in `edges["top"]`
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

        gaps = self._well_gaps(rows, [0] + [ROW_GAP] * (len(rows) - 1) + [0], nwell_rows)
        failure = None
        for _ in range(MAX_WIDENINGS):
            extents, height = place.stack(rows, gaps)
            capacitors = self._capacitors(extents, height, width)
            pins = self._pins(rows) + [pin for placed in capacitors for pin in self._capacitor_pins(*placed)]
            ranges = [self._range(extents, height, c) for c in range(len(rows) + 1)]
            keepouts = [(box.left, box.bottom, box.right, box.top) for item, _, _ in capacitors
                        for box in item.keepouts()]
            router = route.Router(pins, ranges, width, pairs, sensitive, noisy, edges, shielded, keepouts=keepouts,
                                  balanced=balanced)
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
        self._draw_capacitors(self._landed(capacitors, tracks))
        self._draw_routes(tracks, stubs, vias, trunks)
        self._draw_wells(rows, nwell_rows)
        self._draw_labels(labels, tracks, trunks, edges or {})
        return self.cell

    @staticmethod
    def _well_gaps(rows, gaps, nwell_rows):
        """Widens each gap between a well row and a row without one until the well clears the other row."""
        gaps = list(gaps)
        for channel in range(1, len(rows)):
            below, above = channel - 1, channel
            if (below in nwell_rows) == (above in nwell_rows):
                continue
            well, other = (below, above) if below in nwell_rows else (above, below)
            place.stack(rows, gaps)
            well_box = db.Region([item.outline() for item in rows[well]]).sized(NWELL_MARGIN).bbox()
            other_box = db.Region([item.outline() for item in rows[other]]).bbox()
            space = other_box.bottom - well_box.top if well == below else well_box.bottom - other_box.top
            if space < NWELL_SPACE:
                gaps[channel] += route.snap(NWELL_SPACE - space + route.GRID - 1)
        return gaps

    def _capacitors(self, extents, height, width):
        """Each pair's capacitors at their nominal places, with the islands' windows and channels."""
        placed = []
        for left, right, channel, inset, island, along, guarded in self.capacitor_pairs:
            probe = place.Capacitor(left, 0, 0, (0, 0))
            low, high = place.core(extents, height, channel)
            y = {"gap": place.level(extents, height, channel), "low": low - probe.ring[1].bottom,
                 "high": high - probe.ring[1].top}[along]
            probe = place.Capacitor(left, 0, y, (0, y))
            x = inset - probe.ring[1].left
            ring = probe.ring[1].moved(x, 0)
            if island in ("inner", "outer"):
                spot = (place.beside(ring, 1 if island == "inner" else -1), y)
                window, island_channel = (ring.bottom, ring.top), channel
            else:
                low, high = self._range(extents, height, island)
                clear = place.ISLAND_SPACE + place.ISLAND_HALF
                window = (low, ring.bottom - clear) if low < y else (ring.top + clear, high)
                spot, island_channel = (x, (window[0] + window[1]) // 2), island
            item = place.Capacitor(left, x, y, spot, window, guarded=guarded)
            placed += [(item, channel, island_channel), (place.mirrored(item, right, width), channel, island_channel)]
        return placed

    @staticmethod
    def _range(extents, height, channel):
        return extents[channel - 1][0] if channel else 0, extents[channel][1] if channel < len(extents) else height

    def _capacitor_pins(self, item, channel, island_channel):
        """Landing pins of the bottom plate's via, the ground plate's via and the island."""
        nets = item.device.nets
        bottom, ground = item.bottom_via, item.ground_via
        x, y = item.island
        pins = [route.Pin(nets["bottom"], bottom.x, bottom.y, channel, item.bottom_window()),
                route.Pin(nets["top"], x, y, island_channel, item.island_window)]
        if item.guarded:
            pins.append(route.Pin("GND", ground.x, ground.y, channel, item.ground_window()))
        return pins

    @staticmethod
    def _landed(capacitors, tracks):
        """Moves each capacitor's vias to the levels of the tracks that the router gave them."""
        levels = {(track.net, track.channel): track.y for track in tracks if not track.guard}
        for item, channel, island_channel in capacitors:
            nets = item.device.nets
            item.bottom = levels[(nets["bottom"], channel)]
            item.ground = levels[("GND", channel)] if item.guarded else item.y
            item.island = (item.island[0], levels[(nets["top"], island_channel)])
            item.check()
        return [item for item, _, _ in capacitors]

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
                        # a narrow device's contact strip and the via's pad together fall short of M1.d
                        self.put_via("Metal1", "Metal2", point.x, point.y)
                        self.box(METAL1, point.x - 145, point.y - 160, point.x + 145, point.y + 160)

    def _draw_capacitors(self, capacitors):
        corners = []
        for item in capacitors:
            mim = item.mim
            cell = pdk.pcell(self.layout, "cmim", w=fmt(item.device.w), l=fmt(item.device.l))
            self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(mim.left, mim.bottom))))

            # top plate to its island
            top = db.Region()
            for strip in item.top_strips:
                top.insert(strip)
            self.cell.shapes(self.layer(TOPMETAL1)).insert(top.merged())
            x, y = item.island
            self.put_via("Metal3", "Metal5", x, y)
            self.put_via("Metal5", "TopMetal1", x, y)
            self.box(METAL4, x - place.PAD_HALF, y - place.PAD_HALF, x + place.PAD_HALF, y + place.PAD_HALF)

            if item.guarded:
                self._draw_guard(item, corners)

            via = item.bottom_via
            self.put_via("Metal3", "Metal5", via.x, via.y)
            self.box(METAL4, via.x - place.PAD_HALF, via.y - place.PAD_HALF, via.x + place.PAD_HALF,
                     via.y + place.PAD_HALF)

    def _draw_guard(self, item, corners):
        """The grounded ring over a grounded Metal4 plate, open only where the bottom plate's via goes down."""
        inner, outer = item.ring
        self.cell.shapes(self.layer(METAL5)).insert(db.Region(outer) - db.Region(inner))
        self.cell.shapes(self.layer(METAL4)).insert(db.Region(outer) - db.Region(item.hole))
        middle = (inner.left - outer.left) // 2
        for corner_x in (outer.left + middle, outer.right - middle):
            for corner_y in (outer.bottom + middle, outer.top - middle):
                # rings that overlap share their corners, and two vias there would merge into one too wide
                if all(abs(corner_x - x) >= CORNER_CLEARANCE or abs(corner_y - y) >= CORNER_CLEARANCE
                       for x, y in corners):
                    self.put_via("Metal4", "Metal5", corner_x, corner_y)
                    corners.append((corner_x, corner_y))
        ground = item.ground_via
        self.put_via("Metal3", "Metal4", ground.x, ground.y)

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
        # neighbouring well rows share one well, which also fills the channel between them
        wells = []
        for index in sorted(nwell_rows):
            box = db.Region([item.outline() for item in rows[index]]).sized(NWELL_MARGIN).bbox()
            if wells and wells[-1][0] == index - 1:
                box = box + wells[-1][1]
                wells.pop()
            wells.append((index, box))
        for _, box in wells:
            self.box(NWELL, box.left, box.bottom, box.right, box.top)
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
