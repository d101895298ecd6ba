"""Track assignment, row placement and the drawing of small blocks and the comparator."""

import klayout.db as db
import pytest

from proxel import layout as lay
from proxel import pdk, place, route
from proxel.blocks import comparator
from proxel.build import load_sizes
from proxel.route import Pin, Router, Track


def router(pins, ranges=((0, 20000),), width=20000, **options):
    return Router(pins, ranges, width, **options)


def level(tracks, net, channel=0):
    return next(t.y for t in tracks if t.net == net and t.channel == channel)


# tracks

@pytest.mark.parametrize('first, second', [('OP', 'Q1'), ('Q1', 'OP'), ('OP', 'GND'), ('GND', 'OP')])
def test_sensitive_track_keeps_an_empty_track_from_any_other(first, second):
    # both nets want the same level over the same columns; either may be placed first, and a GND track
    # keeps the same distance as a noisy one, for less wiring capacitance on the high-impedance node
    pins = [Pin(first, 5000, 10000, 0), Pin(first, 9000, 10000, 0),
            Pin(second, 6000, 10000, 0), Pin(second, 8000, 10000, 0)]
    tracks, _, _, _ = router(pins, sensitive={'OP'}, noisy={'Q1'}).route()
    assert abs(level(tracks, first) - level(tracks, second)) >= route.QUIET_TRACKS * route.TRACK_PITCH


def test_quiet_tracks_keep_the_plain_pitch():
    pins = [Pin('VB', 5000, 10000, 0), Pin('VB', 9000, 10000, 0),
            Pin('GND', 6000, 10000, 0), Pin('GND', 8000, 10000, 0)]
    tracks, _, _, _ = router(pins, sensitive={'OP'}, noisy={'Q1'}).route()
    distance = abs(level(tracks, 'VB') - level(tracks, 'GND'))
    assert route.TRACK_PITCH <= distance < route.QUIET_TRACKS * route.TRACK_PITCH


def two_nets_in_a_row(gap):
    """A's track ends at 4000 and B's begins `gap` further on, both wanting level 10000."""
    return [Pin('A', 1000, 10000, 0), Pin('A', 4000, 10000, 0),
            Pin('B', 4000 + gap, 10000, 0), Pin('B', 8000 + gap, 10000, 0)]


def test_tracks_a_gap_apart_share_a_level():
    tracks, _, _, _ = router(two_nets_in_a_row(route.TRACK_GAP)).route()
    assert level(tracks, 'A') == level(tracks, 'B')


def test_tracks_just_closer_than_the_gap_take_two_levels():
    tracks, _, _, _ = router(two_nets_in_a_row(route.TRACK_GAP - route.GRID)).route()
    assert abs(level(tracks, 'A') - level(tracks, 'B')) >= route.TRACK_PITCH


def test_mirrored_pair_with_apart_spans_shares_a_level():
    pins = [Pin('ON', 2000, 10000, 0), Pin('ON', 5000, 10400, 0),
            Pin('OP', 15000, 10400, 0), Pin('OP', 18000, 10000, 0)]
    tracks, _, _, _ = router(pins, pairs=[('ON', 'OP')]).route()
    assert level(tracks, 'ON') == level(tracks, 'OP')


def crossed_pair(shift=0):
    """Q1 and Q2 cross the centre of a 20 um block as mirror images; Q2 moves by `shift`."""
    return [Pin('Q1', 6000, 10000, 0), Pin('Q1', 12000, 10000, 0),
            Pin('Q2', 8000 + shift, 10000, 0), Pin('Q2', 14000 + shift, 10000, 0),
            Pin('GND', 1000, 2000, 0), Pin('GND', 19000, 2000, 0), Pin('GND', 10000, 19000, 1)]


TWO = ((0, 20000), (18000, 20000))


def test_crossed_sensitive_pair_keeps_an_empty_level_between_and_beside_it():
    tracks, _, _, _ = router(crossed_pair(), TWO, pairs=[('Q1', 'Q2')], shielded=[('Q1', 'Q2')],
                             sensitive={'Q1', 'Q2'}).route()
    low, high = sorted((level(tracks, 'Q1'), level(tracks, 'Q2')))
    quiet = route.QUIET_TRACKS * route.TRACK_PITCH
    assert high - low == quiet
    shields = sorted(t.y for t in tracks if t.net == 'GND' and t.channel == 0 and t.y != 2000)
    assert shields == [low - quiet, high + quiet]


def test_crossed_pair_takes_neighbouring_levels_between_shields():
    tracks, _, _, _ = router(crossed_pair(), TWO, pairs=[('Q1', 'Q2')], shielded=[('Q1', 'Q2')]).route()
    low, high = sorted((level(tracks, 'Q1'), level(tracks, 'Q2')))
    assert high - low == route.TRACK_PITCH
    shields = sorted(t.y for t in tracks if t.net == 'GND' and t.channel == 0 and t.y != 2000)
    assert shields == [low - route.TRACK_PITCH, high + route.TRACK_PITCH]


def test_crossed_pair_without_shields_keeps_its_outer_levels_free():
    tracks, _, _, _ = router(crossed_pair(), TWO, pairs=[('Q1', 'Q2')]).route()
    low, high = sorted((level(tracks, 'Q1'), level(tracks, 'Q2')))
    others = [t.y for t in tracks if t.net not in ('Q1', 'Q2') and t.channel == 0]
    assert all(abs(y - low) > route.TRACK_PITCH and abs(y - high) > route.TRACK_PITCH for y in others)


def test_pair_that_is_no_mirror_image_gets_no_shields():
    # Q2 lies one grid step off the mirror image of Q1, so the pair is placed net by net
    tracks, _, _, _ = router(crossed_pair(shift=2 * route.GRID), TWO, pairs=[('Q1', 'Q2')],
                             shielded=[('Q1', 'Q2')]).route()
    assert [t.y for t in tracks if t.net == 'GND' and t.channel == 0] == [2000]


def router_with(track):
    """A router that has placed `track` and nothing else."""
    placed = router([])
    placed.tracks, placed.stubs, placed.obstacles = [track], [], []
    return placed


KEPT = {'other channel': (Track('A', 1, 5000, 0, 4000), 'A', False),
        'guard placed': (Track('GND', 0, 5000, 0, 4000, guard=True), 'GND', False),
        'guard to place': (Track('GND', 0, 5000, 0, 4000), 'GND', True)}


@pytest.mark.parametrize('case', KEPT)
@pytest.mark.parametrize('distance, fits', [(route.TRACK_PITCH - route.GRID, False), (route.TRACK_PITCH, True)])
def test_own_net_keeps_the_pitch_in_another_channel_and_beside_a_guard(case, distance, fits):
    track, net, guard = KEPT[case]
    assert router_with(track)._fits(net, [], (0, 4000), 5000 + distance, channel=0, guard=guard) is fits


def test_own_net_in_the_same_channel_needs_no_pitch():
    placed = router_with(Track('A', 0, 5000, 0, 4000))
    assert placed._fits('A', [], (0, 4000), 5000 + route.TRACK_PITCH - route.GRID, channel=0)


@pytest.mark.parametrize('xs', [(2000, 6000), (13000, 17000)])
def test_balanced_track_reaches_as_far_on_both_sides_of_the_centre(xs):
    pins = [Pin('SHARE', x, 1000, 0) for x in xs]
    tracks, _, _, _ = router(pins, balanced={'SHARE'}).route()
    track = next(t for t in tracks if t.net == 'SHARE')
    assert 10000 - track.left == track.right - 10000
    assert track.left <= min(xs) and max(xs) <= track.right


# stubs

def crossing(distance):
    """Net A's pin lies below B's pin in a column `distance` to the side; A must reach a level above B."""
    return [Pin('A', 5000, 2000, 0), Pin('A', 9000, 9000, 0), Pin('B', 5000 + distance, 5000, 0),
            Pin('B', 1000 + distance, 5000, 0)]


def stub_of(stubs, net, x):
    return next(s for s in stubs if s.net == net and s.left == s.right == x)


def test_stub_passes_a_pin_one_pitch_to_the_side():
    tracks, stubs, _, _ = router(crossing(route.STUB_PITCH), ranges=((8000, 9000),)).route()
    stub = stub_of(stubs, 'A', 5000)
    assert stub.bottom < 5000 < stub.top


def test_stub_never_passes_a_pin_just_inside_the_pitch():
    with pytest.raises(route.RouteError) as raised:
        router(crossing(route.STUB_PITCH - route.GRID), ranges=((8000, 9000),)).route()
    assert raised.value.channel == 0


def stacked(gap):
    """A's stub rises to a level at 3000 in the column where B's pin lies `gap` above the stub's end."""
    top = 3000 + route.PAD
    return [Pin('A', 5000, 1000, 0), Pin('B', 5000, top + gap + route.PAD, 1)]


def test_stub_ends_the_spacing_below_another_pin():
    tracks, _, _, _ = router(stacked(route.STUB_SPACE), ranges=((3000, 3000), (9000, 9000))).route()
    assert level(tracks, 'A') == 3000


def test_stub_never_ends_just_inside_the_spacing():
    with pytest.raises(route.RouteError):
        router(stacked(route.STUB_SPACE - route.GRID), ranges=((3000, 3000), (9000, 9000))).route()


@pytest.mark.parametrize('pin_y', [3000, 3000 + route.MIN_STUB])
def test_short_stub_is_stretched_to_the_minimum_length(pin_y):
    bottom, top = route.stub_extent(pin_y, 3000 + route.MIN_STUB)
    assert top - bottom >= route.MIN_STUB


def test_stubs_of_one_net_closer_than_a_pitch_share_a_via_and_a_bridge():
    pins = [Pin('A', 5000, 2000, 0), Pin('A', 5350, 8000, 0)]
    _, stubs, vias, _ = router(pins).route()
    bridges = [s for s in stubs if isinstance(s, route.Bridge)]
    assert len(vias) == 1
    assert len(bridges) == 1 and (bridges[0].left, bridges[0].right) == (5000, 5350)


def test_no_level_left_is_an_error_naming_the_channel():
    pins = [Pin('A', 5000, 2000, 1), Pin('B', 5000, 2000, 1)]
    with pytest.raises(route.RouteError) as raised:
        router(pins, ranges=((0, 20000), (2000, 2000))).route()
    assert raised.value.channel == 1


def mirrored_crossing(distance):
    """A mirrored pair whose tracks overlap, so B takes the level above A.

    At x = 15000 B's stub rises from the lower row past A's level while A's
    stub comes down from the upper row `distance` to the left.
    """
    return [Pin('A', 5000, 1000, 0), Pin('A', 15000 - distance, 9000, 0),
            Pin('B', 15000, 1000, 0), Pin('B', 5000 + distance, 9000, 0)]


def test_stubs_of_a_mirrored_pair_pass_each_other_one_pitch_apart():
    tracks, _, _, _ = router(mirrored_crossing(route.STUB_PITCH), ranges=((2000, 8000),),
                             pairs=[('A', 'B')]).route()
    assert level(tracks, 'B') - level(tracks, 'A') == route.TRACK_PITCH


@pytest.mark.parametrize('distance', [0, route.STUB_PITCH - route.GRID])
def test_stubs_of_a_mirrored_pair_never_overlap_each_other(distance):
    with pytest.raises(route.RouteError) as raised:
        router(mirrored_crossing(distance), ranges=((2000, 8000),), pairs=[('A', 'B')]).route()
    assert raised.value.channel == 0


# trunks

def in_two_channels(nets):
    return [Pin(net, x, 1000 + 5000 * channel, channel) for net, x in nets.items() for channel in (0, 1)]


RANGES = ((0, 3000), (5000, 8000))


@pytest.mark.parametrize('sensitive_x, noisy_x', [(10000, 10600), (10600, 10000)])
def test_trunks_of_sensitive_and_noisy_nets_keep_apart(sensitive_x, noisy_x):
    pins = in_two_channels({'OP': sensitive_x, 'Q1': noisy_x})
    _, _, _, trunks = router(pins, RANGES, sensitive={'OP'}, noisy={'Q1'}).route()
    assert abs(trunks['OP'][0] - trunks['Q1'][0]) >= route.QUIET_PITCH


def test_trunks_of_quiet_nets_keep_the_plain_pitch():
    # the pins lie just a stub pitch apart, closer than the trunk pitch
    pins = in_two_channels({'OP': 10000, 'GND': 10000 + route.STUB_PITCH})
    _, _, _, trunks = router(pins, RANGES, sensitive={'OP'}, noisy={'Q1'}).route()
    assert route.TRUNK_PITCH <= abs(trunks['OP'][0] - trunks['GND'][0]) < route.QUIET_PITCH


@pytest.mark.parametrize('left_x, right_x', [(7000, 12500), (9000, 16000)])
def test_pair_trunks_mirror_about_the_centre(left_x, right_x):
    pins = in_two_channels({'ON': left_x, 'OP': right_x})
    _, _, _, trunks = router(pins, RANGES, pairs=[('ON', 'OP')]).route()
    assert trunks['ON'][0] + trunks['OP'][0] == 20000
    assert trunks['ON'][0] < trunks['OP'][0]


def test_net_paired_with_itself_lies_on_the_centre_line():
    pins = in_two_channels({'STROBE': 13000})
    _, _, _, trunks = router(pins, RANGES, pairs=[('STROBE', 'STROBE')]).route()
    assert trunks['STROBE'][0] == 10000


def test_net_paired_with_itself_takes_the_centre_before_a_sensitive_net():
    # OP wants the centre line too, and a sensitive net is otherwise placed first
    pins = in_two_channels({'OP': 10000, 'STROBE': 13000})
    _, _, _, trunks = router(pins, RANGES, pairs=[('STROBE', 'STROBE')], sensitive={'OP'}).route()
    assert trunks['STROBE'][0] == 10000
    assert abs(trunks['OP'][0] - 10000) >= route.TRUNK_PITCH


def test_trunks_lie_on_the_drawing_grid():
    pins = in_two_channels({'ON': 7003, 'OP': 12998, 'GND': 10001})
    _, _, _, trunks = router(pins, RANGES, width=20001, pairs=[('ON', 'OP')]).route()
    assert all(x % route.GRID == 0 for x, _, _ in trunks.values())


def test_edge_net_in_one_channel_gets_a_trunk_to_its_edge():
    pins = [Pin('VB', 4000, 1000, 0), Pin('VB', 6000, 1000, 0)]
    _, _, _, trunks = router(pins, RANGES, edges={'top': ['VB']}).route()
    assert trunks['VB'][2] == 8000


# placement

class Item:
    def __init__(self, width, reach=(0, 1000), kind='nmos'):
        self.device = type('Device', (), {'kind': kind})()
        self.body = db.Box(0, reach[0], width, reach[1])
        self.x, self.baseline = 0, 0

    def bbox(self):
        return self.body.moved(self.x, 0)

    def reach(self):
        return self.body.bottom, self.body.top


@pytest.mark.parametrize('widths', [(3000, 8000), (8000, 3000)])
def test_rows_are_centred_on_the_widest(widths):
    rows = [[Item(widths[0])], [Item(widths[1])]]
    width = place.centre(rows)
    assert width == 8000
    narrow = rows[widths.index(3000)][0]
    assert narrow.x == (8000 - 3000) // 2


@pytest.mark.parametrize('kinds, gap', [(('nmos', 'nmos'), place.DEVICE_GAP), (('pmos', 'nmos'), place.DEVICE_GAP),
                                        (('nmos', 'pmos'), place.DEVICE_GAP), (('pmos', 'pmos'), 0)])
def test_devices_of_a_row_keep_the_device_gap_and_pmos_abut(kinds, gap):
    row = [Item(1000, kind=kinds[0]), Item(2000, kind=kinds[1])]
    place.line_up(row)
    assert row[1].x - row[0].bbox().right == gap


@pytest.mark.parametrize('reaches', [((-500, 1000), (0, 3000)), ((0, 3000), (-500, 1000))])
def test_stacked_rows_keep_their_gaps(reaches):
    rows = [[Item(1000, reaches[0])], [Item(1000, reaches[1])]]
    extents, height = place.stack(rows, [100, 700, 200])
    assert extents[0][0] == 100
    assert extents[1][0] - extents[0][1] == 700
    assert height == extents[1][1] + 200


# drawn blocks

def block(kinds, nwell_rows):
    """Two MOS devices a row, one row of each kind in `kinds`, bottom first.

    The layout is returned with the cell, because the cell is destroyed with
    the layout once nothing holds it.
    """
    layout = pdk.new_layout()
    builder = lay.Builder(layout, 'wells')
    for index, kind in enumerate(kinds):
        make = lay.nmos if kind == 'nmos' else lay.pmos
        builder.row([make(f'M{index}A', f'D{index}', f'G{index}', 'S', 1.0, 0.45),
                     make(f'M{index}B', 'S', f'G{index}', f'D{index}', 1.0, 0.45)])
    return layout, builder.build(nwell_rows=nwell_rows)


def outlines(cell, pcell):
    return [inst.bbox() for inst in cell.each_inst() if inst.cell.basic_name() == pcell]


def top_shapes(cell, spec):
    return list(cell.shapes(cell.layout().layer(*spec)).each())


@pytest.mark.parametrize('kinds, nwell_rows', [(('nmos', 'pmos'), (1,)), (('pmos', 'nmos'), (0,))])
def test_nwell_clears_the_nmos_row_by_the_well_spacing(kinds, nwell_rows):
    _, cell = block(kinds, nwell_rows)
    wells = [shape.bbox() for shape in top_shapes(cell, lay.NWELL)]
    nmos = db.Region(outlines(cell, 'nmosHV')).bbox()
    assert len(wells) == 1
    assert max(nmos.bottom - wells[0].top, wells[0].bottom - nmos.top) >= lay.NWELL_SPACE


def test_neighbouring_pmos_rows_share_one_nwell():
    _, cell = block(('pmos', 'pmos'), (0, 1))
    wells = [shape.bbox() for shape in top_shapes(cell, lay.NWELL)]
    assert len(wells) == 1
    assert all(box.inside(wells[0]) for box in outlines(cell, 'pmosHV'))


@pytest.fixture(scope='module')
def drawn_comparator():
    """The comparator's layout and cell, with the router and result of its last routing attempt."""
    attempts = []
    routed = Router.route

    def record(self):
        result = routed(self)
        attempts.append((self, result))
        return result

    layout = pdk.new_layout()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(Router, 'route', record)
        cell, _ = comparator.build(layout, load_sizes()['comparator'])
    final, (_, _, _, trunks) = attempts[-1]
    return layout, cell, final, trunks


def test_only_guarded_capacitors_get_a_ring_and_a_ground_plate(drawn_comparator):
    # CA and CB are guarded and made at the sample size, CCA and CCB are not
    _, cell, final, _ = drawn_comparator
    assert len([pin for pin in final.pins if pin.net == 'GND' and pin.landing]) == 2
    sample = lay.fmt(load_sizes()['comparator']['caps']['sample'])
    mims = [(inst.bbox(), inst.cell.pcell_parameters_by_name()['w'] == sample) for inst in cell.each_inst()
            if inst.cell.basic_name() == 'cmim']
    assert sorted(guarded for _, guarded in mims) == [False, False, True, True]
    for spec in (lay.METAL5, lay.METAL4):
        frames = [shape.bbox() for shape in top_shapes(cell, spec) if shape.is_polygon() and shape.polygon.holes()]
        assert len(frames) == 2
        for mim, guarded in mims:
            assert any(mim.inside(frame) for frame in frames) is guarded


def test_ring_corner_vias_keep_the_corner_clearance(drawn_comparator):
    _, cell, _, _ = drawn_comparator
    corners = []
    for inst in cell.each_inst():
        parameters = inst.cell.pcell_parameters_by_name()
        if inst.cell.basic_name() == 'via_stack' and parameters['b_layer'] == 'Metal4' \
                and parameters['t_layer'] == 'Metal5':
            corners.append(inst.trans.disp)
    assert corners
    for index, corner in enumerate(corners):
        for other in corners[index + 1:]:
            assert abs(corner.x - other.x) >= lay.CORNER_CLEARANCE or abs(corner.y - other.y) >= lay.CORNER_CLEARANCE


SENSITIVE_PAIRS = [pair for pair in comparator.PAIRS if set(pair) <= set(comparator.SENSITIVE)]


@pytest.mark.parametrize('left, right', SENSITIVE_PAIRS)
def test_sensitive_pair_trunks_of_the_comparator_mirror_about_the_centre(drawn_comparator, left, right):
    _, cell, final, trunks = drawn_comparator
    assert (left in trunks) == (right in trunks)
    if left not in trunks:
        return
    assert trunks[left][0] + trunks[right][0] == 2 * route.snap(final.width // 2)
    drawn = {shape.bbox() for shape in top_shapes(cell, lay.METAL4) if shape.is_box()}
    for x, bottom, top in (trunks[left], trunks[right]):
        assert db.Box(x - route.PAD, bottom - 150, x + route.PAD, top + 150) in drawn


def test_noisy_stubs_keep_clear_of_the_comparators_two_level_pairs(drawn_comparator):
    # a stub that ends beside one level of a pair and not the other couples unequally into its two nets
    _, _, final, _ = drawn_comparator
    quiet = route.QUIET_TRACKS * route.TRACK_PITCH
    tracks = [track for track in final.tracks if not track.guard]
    bands = 0
    for left, right in SENSITIVE_PAIRS:
        for channel in range(len(final.ranges)):
            own = [track for track in tracks if track.net in (left, right) and track.channel == channel]
            if len(own) != 2 or own[0].y == own[1].y:
                continue
            bands += 1
            low, high = sorted(track.y for track in own)
            start, end = min(track.left for track in own), max(track.right for track in own)
            for stub in final.stubs:
                if stub.net in comparator.NOISY and start <= stub.left <= end:
                    assert stub.top <= low - quiet or stub.bottom >= high + quiet, (left, channel, stub)
    assert bands


def test_share_n_trunk_lies_on_the_comparators_centre_line(drawn_comparator):
    # SHARE_N's edge at the sampling instant reaches both stages' auto-zero switches
    _, _, final, trunks = drawn_comparator
    assert trunks['SHARE_N'][0] == route.snap(final.width // 2)


@pytest.mark.parametrize('guarded', [True, False])
def test_trunks_keep_off_the_ground_ring_or_only_the_plate_of_an_unguarded_capacitor(guarded):
    item = place.Capacitor(lay.cmim('C', 'T', 'B', 2.0, 2.0), 10000, 10000, (15000, 10000), guarded=guarded)
    assert item.keepouts()[0] == (item.ring[1] if guarded else item.plate)
    assert item.plate.inside(item.keepouts()[0]) and item.plate != item.ring[1]
