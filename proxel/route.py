"""Track assignment for rows of devices.

Every pin is joined by a vertical Metal2 stub to a horizontal Metal3 track of
its net in the pin's channel. The tracks of a net in different channels are
joined by a Metal4 trunk. A channel is the gap between two rows, but its tracks
may also lie over the devices on either side wherever the stubs find free
columns. A landing pin is a via that comes down from above onto Metal3
anywhere within its window of levels, so its net's track passes over its
column there and it has no stub. Lengths are integers in dbu (nm).
"""

from dataclasses import dataclass

GRID = 5

# Metal3 tracks: 0.2 um wide with 0.29 um via pads, 0.21 um spacing
TRACK_PITCH = 450
TRACK_GAP = 600
MIN_TRACK = 800

# Metal2 stubs: as wide as the 0.29 um via pads, to leave no notch between two pads; 0.21 um spacing
# and 0.144 um2 minimum area
STUB_PITCH = 520
STUB_SPACE = 220
PAD = 100
STUB_HALF_WIDTH = 145
MIN_STUB = 800

# Metal4 trunks
TRUNK_PITCH = 600

# trunk distance in x between a sensitive net and a noisy one
QUIET_PITCH = 2800
# track pitches between a sensitive net's track and any other net's
QUIET_TRACKS = 2

# trunk centre to a keep-out: half a via pad and the Metal4 spacing for wide metal
KEEPOUT_MARGIN = 400

# a trunk's tracks keep this far inside their channels' cores, so that trunks of different nets can share a
# column above one another: the trunk's end beyond its last via, the via pad and the Metal4 spacing
CORE_MARGIN = 300

STEP = 50

# attempts at a channel, each with the batch that last found no level moved to the front
REORDERS = 8


def snap(value):
    """Rounds a length in dbu down to the 5 nm drawing grid."""
    return value // GRID * GRID


@dataclass(frozen=True)
class Pin:
    net: str
    x: int
    y: int
    channel: int
    window: tuple = None

    @property
    def landing(self):
        return self.window is not None


@dataclass(frozen=True)
class Track:
    net: str
    channel: int
    y: int
    left: int
    right: int
    guard: bool = False


@dataclass(frozen=True)
class Stub:
    net: str
    x: int
    bottom: int
    top: int

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x


@dataclass(frozen=True)
class Bridge:
    """Metal2 between two stubs of one net in neighbouring columns."""

    net: str
    left: int
    right: int
    bottom: int
    top: int


class RouteError(ValueError):
    def __init__(self, channel, net):
        super().__init__(f"channel {channel}: no free track for {net}")
        self.channel = channel
        self.net = net


def stub_extent(pin_y, track_y):
    """The Metal2 that joins a pin to its track, both via pads and the minimum length included."""
    bottom, top = min(pin_y, track_y) - PAD, max(pin_y, track_y) + PAD
    if top - bottom < MIN_STUB:
        middle = (bottom + top) // 2
        bottom, top = middle - MIN_STUB // 2, middle + MIN_STUB // 2
    return bottom, top


class Router:
    """Assigns tracks and trunks to the pins of a block.

    `ranges` gives each channel's lowest and highest track position. Where the
    pins of a pair are mirror images of each other in a channel, both nets
    take one level there, or two levels where their tracks overlap (with a
    free level between them for a sensitive pair), with free levels on their
    outer sides; for a pair in `shielded` these carry tracks of the `shield`
    net. Every placement stays mirrored,
    so that the two nets of a pair see the same neighbours. A net named in
    `edges["top"]` or `edges["bottom"]` gets a trunk that runs to that edge
    of the block, so that it can be reached from there on Metal4. No trunk
    crosses a box in `keepouts` (left, bottom, right, top) anywhere between
    the lowest and the highest channel that its net uses.
    """

    def __init__(self, pins, ranges, width, pairs=(), sensitive=(), noisy=(), edges=None, shielded=(), shield="GND",
                 keepouts=(), balanced=()):
        self.pins = list(pins)
        self.ranges = list(ranges)
        self.width = width
        self.pairs = [pair for pair in pairs if pair[0] != pair[1]]
        self.centred = {pair[0] for pair in pairs if pair[0] == pair[1]}
        self.sensitive, self.noisy = set(sensitive), set(noisy)
        self.edges = edges or {}
        self.shielded, self.shield = set(shielded), shield
        self.keepouts = list(keepouts)
        self.balanced = set(balanced)

    def clash(self, one, other):
        return (one in self.sensitive and other in self.noisy) or (one in self.noisy and other in self.sensitive)

    # groups and trunks

    def groups(self):
        groups = {}
        for pin in self.pins:
            groups.setdefault((pin.channel, pin.net), []).append(pin)
        return groups

    def trunks(self, groups):
        """Trunk positions near each net's median pin, kept a trunk pitch apart.

        Nets paired with themselves are placed first, on the centre line, then
        sensitive nets, so that the noisy ones move away from them, and each
        kind in order of its distance from the centre. The two nets
        of a pair are placed together at mirrored positions, at the mean of their
        distances from the centre or as near to it as both positions are free. A
        net paired with itself is placed on the centre line or next to it.
        """
        centre = snap(self.width // 2)
        channels_of = {}
        for channel, net in groups:
            channels_of.setdefault(net, []).append(channel)
        wanted = {}
        edge_nets = {net for nets in self.edges.values() for net in nets}
        for net, channels in channels_of.items():
            if len(channels) < 2 and net not in edge_nets:
                continue
            xs = sorted(pin.x for channel in channels for pin in groups[(channel, net)])
            wanted[net] = snap(xs[len(xs) // 2]) if xs else centre
        pair_of = {}
        for left, right in self.pairs:
            if left in wanted and right in wanted:
                pair_of[left] = pair_of[right] = (left, right)
        taken = []
        reach = {net: self.reach(net, channels_of.get(net, [])) for net in wanted}

        def apart(net, other):
            return reach[net][1] <= reach[other][0] or reach[other][1] <= reach[net][0]

        def free(net, x):
            low, high = reach[net]
            if not STUB_HALF_WIDTH <= x <= self.width - STUB_HALF_WIDTH:
                return False
            if any(left - KEEPOUT_MARGIN < x < right + KEEPOUT_MARGIN and bottom < high and low < top
                   for left, bottom, right, top in self.keepouts):
                return False
            return all(apart(net, other) or abs(x - other_x) >= (QUIET_PITCH if self.clash(net, other) else TRUNK_PITCH)
                       for other, other_x in taken)

        def choices(net, step):
            """Placements to try at a distance `step` from the wanted one, best first."""
            if net in self.centred:
                return [{net: centre + step}, {net: centre - step}]
            left, right = pair_of.get(net, (net, None))
            if right is None:
                outward = 1 if wanted[net] >= centre else -1
                return [{net: wanted[net] + outward * step}, {net: wanted[net] - outward * step}]
            distance = max(snap((abs(wanted[left] - centre) + abs(wanted[right] - centre)) // 2), TRUNK_PITCH // 2)
            return [{left: centre - d, right: centre + d} for d in (distance + step, distance - step)
                    if d >= TRUNK_PITCH // 2]

        placed = {}
        for net in sorted(wanted, key=lambda n: (n not in self.centred, n not in self.sensitive, abs(wanted[n] - centre),
                                                 wanted[n])):
            if net in placed:
                continue
            for step in range(0, self.width, 100):
                found = next((c for c in choices(net, step) if all(free(n, x) for n, x in c.items())), None)
                if found:
                    break
            else:
                raise ValueError(f"no free trunk position for {net}")
            for name, x in found.items():
                taken.append((name, x))
                placed[name] = x
        return placed

    def core(self, channel):
        """The part of a channel's range between the middles of the rows on either side of it."""
        low, high = self.ranges[channel]
        if channel:
            low = (low + self.ranges[channel - 1][1]) // 2
        if channel < len(self.ranges) - 1:
            high = (high + self.ranges[channel + 1][0]) // 2
        return low, high

    def reach(self, net, channels):
        """The lowest and highest point that a trunk of the net may take, from its channels' cores and its edges."""
        lows = [self.core(channel)[0] for channel in channels]
        highs = [self.core(channel)[1] for channel in channels]
        if net in self.edges.get("bottom", ()):
            lows.append(self.ranges[0][0])
        if net in self.edges.get("top", ()):
            highs.append(self.ranges[-1][1])
        return min(lows + highs), max(lows + highs)

    # tracks

    def route(self):
        """Returns (tracks, stubs, vias, trunks).

        Stubs include the Metal2 bridges between stubs of one net that lie
        closer than a stub pitch, vias are the Metal2 to Metal3 via positions,
        and trunks map a net to (x, bottom, top).
        """
        groups = self.groups()
        trunk_x = self.trunks(groups)
        self.tracks, self.stubs, self.vias = [], [], []
        self.obstacles = [Stub(pin.net, pin.x, pin.y - PAD, pin.y + PAD) for pin in self.pins if not pin.landing]
        for channel in range(len(self.ranges)):
            keys = [key for key in groups if key[0] == channel]
            self.place_channel(self.batches(keys, groups), groups, trunk_x)
        trunks = {}
        for net, x in trunk_x.items():
            ys = [track.y for track in self.tracks if track.net == net]
            if net in self.edges.get("bottom", ()):
                ys.append(self.ranges[0][0])
            if net in self.edges.get("top", ()):
                ys.append(self.ranges[-1][1])
            trunks[net] = (x, min(ys), max(ys))
        return [track for track in self.tracks if track.net], self.stubs, self.vias, trunks

    def place_channel(self, batches, groups, trunk_x):
        """Places a channel's batches in order; a batch that finds no level goes first in the next attempt.

        A greedy order can leave a batch between two stubs that it must pass
        above and below at once, so the channel is placed again from scratch
        before it counts as full.
        """
        saved = len(self.tracks), len(self.stubs), len(self.vias)
        failure = None
        for _ in range(REORDERS):
            try:
                for batch in batches:
                    self.place(batch, groups, trunk_x)
                return
            except RouteError as error:
                failure = error
                del self.tracks[saved[0]:], self.stubs[saved[1]:], self.vias[saved[2]:]
                stuck = next(batch for batch in batches if (batch[0][0], batch[0][1]) == (error.channel, error.net))
                if batches[0] is stuck:
                    break
                batches = [stuck] + [batch for batch in batches if batch is not stuck]
        raise failure

    def batches(self, keys, groups):
        """Groups of a channel in the order they are placed.

        Groups with a landing pin come first, because their levels are
        bounded; then mirrored pairs, sensitive nets first, then the rest.
        """
        nets = {net for _, net in keys}
        channel = keys[0][0] if keys else 0

        def loose(net):
            return not any(pin.landing for pin in groups.get((channel, net), ()))

        done, batches = set(), []
        for left, right in sorted(self.pairs, key=lambda pair: (loose(pair[0]), pair[0] not in self.sensitive)):
            if left in nets and right in nets and self.mirrored(groups[(channel, left)], groups[(channel, right)]):
                batches.append([(channel, left), (channel, right)])
                done |= {left, right}
        rest = sorted(nets - done, key=lambda net: (loose(net), net not in self.sensitive, net))
        batches += [[(channel, net)] for net in rest]
        return sorted(batches, key=lambda batch: all(loose(net) for _, net in batch))

    def mirrored(self, left_pins, right_pins):
        """True when one set of pins is the other's mirror image about the centre of the block."""
        left = sorted((self.width - pin.x, pin.y) for pin in left_pins)
        right = sorted((pin.x, pin.y) for pin in right_pins)
        return len(left) == len(right) and all(abs(a[0] - b[0]) <= GRID and a[1] == b[1] for a, b in zip(left, right))

    def span(self, pins, net, trunk_x):
        xs = [pin.x for pin in pins] + ([trunk_x[net]] if net in trunk_x else [])
        left, right = min(xs), max(xs)
        if net in self.balanced:
            left, right = min(left, self.width - right), max(right, self.width - left)
        if right - left < MIN_TRACK:
            middle = snap((left + right) // 2)
            left, right = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
        return left, right

    def place(self, batch, groups, trunk_x):
        """Puts a group, or a mirrored pair of groups, on the cheapest free level."""
        channel = batch[0][0]
        low, high = self.ranges[channel]
        middle = (low + high) // 2
        wanted = [(net, groups[(channel, net)], self.span(groups[(channel, net)], net, trunk_x))
                  for _, net in batch]

        def cost(y, items):
            return sum(abs(y - pin.y) for _, pins, _ in items for pin in pins if not pin.landing), abs(y - middle)

        levels = range(snap(low), high + 1, STEP)
        if any(net in trunk_x for _, net in batch):
            core_low, core_high = self.core(channel)
            levels = [y for y in levels if core_low + CORE_MARGIN <= y <= core_high - CORE_MARGIN]
        places = [(net, pins, span, 0) for net, pins, span in wanted]
        outside = self._pair_levels(channel, wanted, places, trunk_x) if len(wanted) == 2 else []
        windows = [(pin.window[0] - offset, pin.window[1] - offset) for _, pins, _, offset in places for pin in pins
                   if pin.landing]
        levels = [y for y in levels if all(low <= y <= high for low, high in windows)]
        for y in sorted(levels, key=lambda level: cost(level, wanted)):
            if not all(self._fits(net, [pin for pin in pins if not pin.landing], span, y + offset, channel)
                       for net, pins, span, offset in places):
                continue
            if not all(self._fits(net, [], span, y + offset, channel, guard=True) for net, span, offset in outside):
                continue
            if not self._stubs_apart(places, y):
                continue
            for net, pins, span, offset in places:
                self._commit(channel, net, pins, span, y + offset)
            for net, span, offset in outside:
                self.tracks.append(Track(net, channel, y + offset, *span, guard=True))
            return
        raise RouteError(channel, wanted[0][0])

    def _pair_levels(self, channel, items, places, trunk_x):
        """Where a mirrored pair's tracks overlap, moves the right net one level up and returns the outer levels.

        The outer levels are free, or carry the shield net for a pair in `shielded`.
        """
        if not self._overlap(items):
            return []
        (left, _, left_span), (right, right_pins, right_span) = items
        # a sensitive pair keeps an empty level between its two nets and on their outer sides
        quiet = QUIET_TRACKS if left in self.sensitive else 1
        places[1] = (right, right_pins, right_span, TRACK_PITCH * quiet)
        union = (min(left_span[0], right_span[0]), max(left_span[1], right_span[1]))
        guard = ""
        if (left, right) in self.shielded and self.shield in trunk_x:
            guard = self.shield
            union = (min(union[0], trunk_x[guard]), max(union[1], trunk_x[guard]))
        return [(guard, union, -TRACK_PITCH * quiet), (guard, union, 2 * TRACK_PITCH * quiet)]

    @staticmethod
    def _stubs_apart(places, y):
        """True when the stubs of the nets placed together keep the stub pitch or spacing from one another."""
        stubs = [(net, pin.x, *stub_extent(pin.y, y + offset)) for net, pins, _, offset in places for pin in pins
                 if not pin.landing]
        for index, (net, x, bottom, top) in enumerate(stubs):
            for other, other_x, other_bottom, other_top in stubs[index + 1:]:
                if other != net and abs(x - other_x) < STUB_PITCH and bottom < other_top + STUB_SPACE \
                        and other_bottom < top + STUB_SPACE:
                    return False
        return True

    @staticmethod
    def _overlap(items):
        spans = sorted(span for _, _, span in items)
        return any(spans[k + 1][0] < spans[k][1] + TRACK_GAP for k in range(len(spans) - 1))

    def _fits(self, net, pins, span, y, channel=None, guard=False):
        """True when a track of `net` at y keeps its pitch from other tracks and its stubs pass the others.

        A track of the same net in another channel, or a guard track of the
        shield net, keeps the pitch as well, because two vias on one trunk
        would be closer than the via spacing.
        """
        left, right = span
        for track in self.tracks:
            if (track.net == net and track.channel == channel and not (guard or track.guard)) \
                    or track.left >= right + TRACK_GAP \
                    or left >= track.right + TRACK_GAP:
                continue
            # an empty level beside every sensitive track, for less wiring capacitance
            quiet = net in self.sensitive or track.net in self.sensitive
            pitch = TRACK_PITCH * (QUIET_TRACKS if quiet else 1)
            if abs(track.y - y) < pitch:
                return False
        columns = {pin.x for pin in pins}
        for pin in pins:
            bottom, top = stub_extent(pin.y, y)
            for other in self.obstacles + self.stubs:
                if other.net == net and (other.left == other.right == pin.x or other.left in columns):
                    continue
                if max(other.left - pin.x, pin.x - other.right) >= STUB_PITCH:
                    continue
                if bottom < other.top + STUB_SPACE and other.bottom < top + STUB_SPACE:
                    return False
        return True

    def _commit(self, channel, net, pins, span, y):
        """Records the track and its stubs; stubs of the net closer than a pitch share one via and a bridge."""
        self.tracks.append(Track(net, channel, y, *span))
        last = None
        for pin in sorted((pin for pin in pins if not pin.landing), key=lambda p: p.x):
            stub = Stub(net, pin.x, *stub_extent(pin.y, y))
            self.stubs.append(stub)
            if last and pin.x - last.x < STUB_PITCH:
                if pin.x > last.x:
                    self.stubs.append(Bridge(net, last.x, pin.x, max(stub.bottom, last.bottom), min(stub.top, last.top)))
            else:
                self.vias.append((pin.x, y))
            last = stub
