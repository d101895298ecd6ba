"""Via fence and guard ring, drawn in memory."""

import klayout.db as db
import pytest

from proxel import layers, pdk
from proxel.build import load_sizes
from proxel.layout import um
from proxel.primitives import guard_ring, via_fence
from proxel.primitives.via_fence import PITCH, POST_LINE, SPACE, STRIP, Opening

SIZES = load_sizes()

# one layout for the module, which keeps every drawn cell alive
LAYOUT = pdk.new_layout()


def region(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def centres(cell, spec):
    return {shape.bbox().center() for shape in region(cell, spec).each()}


def nets(cell, conductors, labelled):
    """Names of the nets that the conductors form, joined bottom up, with the port text on `labelled`."""
    layout = cell.layout()
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = [tracer.make_layer(layout.layer(*spec), f'layer{index}') for index, spec in enumerate(conductors)]
    for region in drawn:
        tracer.connect(region)
    for lower, upper in zip(drawn, drawn[1:]):
        tracer.connect(lower, upper)
    text = tracer.make_text_layer(layout.layer(*layers.label(labelled)), 'text')
    tracer.connect(drawn[conductors.index(labelled)], text)
    tracer.extract_netlist()
    return sorted(net.expanded_name() for net in tracer.netlist().circuit_by_name(cell.name).each_net())


def plain_ring(width=20.0, height=20.0, openings=()):
    return via_fence.ring(LAYOUT, 'fence', width, height, openings)


def ring_line(width, height):
    """Every point of the post line at the pitch, counted from the lower left corner (dbu)."""
    line, pitch = um(POST_LINE), um(PITCH)
    right, top = um(width) - line, um(height) - line
    points = {db.Point(x, y) for x in range(line, right + 1, pitch) for y in (line, top)}
    return points | {db.Point(x, y) for y in range(line, top + 1, pitch) for x in (line, right)}


# fence vias

@pytest.mark.parametrize('width, height', [(20.0, 20.0), (12.5, 30.0)])
def test_fence_has_a_via_every_pitch_along_the_ring(width, height):
    cell = plain_ring(width, height)
    perimeter = 2 * (width - 2 * POST_LINE) + 2 * (height - 2 * POST_LINE)
    for via in via_fence.VIAS:
        found = centres(cell, via)
        assert found == ring_line(width, height)
        assert len(found) == round(perimeter / PITCH)


def test_side_off_the_pitch_keeps_the_pitch_from_both_corners():
    cell = plain_ring(20.3, 20.0)
    bottom = sorted(point.x for point in centres(cell, layers.VIA1) if point.y == um(POST_LINE))
    steps = [high - low for low, high in zip(bottom, bottom[1:])]
    assert bottom[0] == um(POST_LINE) and bottom[-1] == um(20.3 - POST_LINE)
    middle = steps.index(max(steps))
    assert set(steps[:middle] + steps[middle + 1:]) == {um(PITCH)}
    assert max(steps) - um(via_fence.VIA) >= um(via_fence.VIA_SPACE)


@pytest.mark.parametrize('metal', via_fence.CROSSING)
def test_opening_removes_only_the_vias_next_to_its_metal(metal):
    whole = plain_ring()
    cut = plain_ring(openings=[Opening('bottom', 7.25, 0.3, metal)])
    level = via_fence.METALS.index(metal)
    for index, via in enumerate(via_fence.VIAS):
        removed = centres(whole, via) - centres(cut, via)
        assert centres(cut, via) <= centres(whole, via)
        if index in (level - 1, level):
            assert removed and all(abs(point.x - um(7.25)) < um(1.0) for point in removed)
        else:
            assert not removed


def test_posts_beside_an_opening_keep_every_via():
    cell = plain_ring(openings=[Opening('top', 10.0, 0.2, layers.METAL3)])
    top = um(20.0 - POST_LINE)
    beside = {db.Point(um(9.5), top), db.Point(um(10.5), top)}
    for via in via_fence.VIAS:
        assert beside <= centres(cell, via)


# stand-alone fence

@pytest.fixture(scope='module')
def fence():
    cell, spice = via_fence.build(LAYOUT, SIZES['via_fence'])
    return cell, spice


def test_fence_opening_leaves_a_gap_of_the_wire_and_two_spaces(fence):
    cell, _ = fence
    sizes = SIZES['via_fence']
    height = um(sizes['height'])
    for left in (0, um(sizes['width'] - STRIP)):
        side = db.Region(db.Box(left, um(STRIP), left + um(STRIP), height - um(STRIP)))
        gaps = list((side - region(cell, layers.METAL3)).each())
        assert len(gaps) == 1
        assert gaps[0].bbox().height() == um(sizes['opening_width'] + 2 * SPACE)
        assert gaps[0].bbox().center().y == um(sizes['opening_offset'])


def test_fence_keeps_the_other_metals_closed(fence):
    cell, _ = fence
    for metal in via_fence.METALS:
        pieces = list(region(cell, metal).merged().each())
        if metal == layers.METAL3:
            assert len(pieces) == 2
        else:
            assert len(pieces) == 1 and pieces[0].holes() == 1


def test_fence_drops_vias_only_under_and_over_the_cut(fence):
    cell, _ = fence
    full = len(ring_line(20.0, 20.0))
    counts = [len(centres(cell, via)) for via in via_fence.VIAS]
    assert counts[0] == counts[3] == full
    assert counts[1] == counts[2] < full


def test_fence_labels_ground_on_metal5(fence):
    cell, spice = fence
    texts = [shape.text for shape in cell.shapes(cell.layout().layer(*layers.label(layers.METAL5))).each()]
    assert [text.string for text in texts] == ['GND']
    assert region(cell, layers.METAL5).interacting(db.Region(db.Box(texts[0].trans.disp, texts[0].trans.disp)
                                                              .enlarged(1, 1))).count() == 1
    assert spice.split() == ['.subckt', 'via_fence', 'GND', '.ends']


def test_fence_is_one_ground_net(fence):
    # signoff's LVS refuses a schematic without devices, so the drawn wiring is traced here
    cell, _ = fence
    stack = [layer for pair in zip(via_fence.METALS, via_fence.VIAS) for layer in pair] + [layers.METAL5]
    assert nets(cell, stack, layers.METAL5) == ['GND']


def test_line_is_one_side_of_the_ring():
    cell = via_fence.line(LAYOUT, 'side', 10.0, [Opening('bottom', 5.0, 0.2, layers.METAL2)])
    assert region(cell, layers.METAL1).bbox() == db.Box(0, 0, um(10.0), um(STRIP))
    assert len(centres(cell, layers.VIA3)) == 19
    assert len(centres(cell, layers.VIA1)) == len(centres(cell, layers.VIA2)) == 18
    assert region(cell, layers.METAL2).count() == 2


# fence arguments

@pytest.mark.parametrize('width, height', [(-20.0, 20.0), (20.0, -1.0), (2.0, 20.0)])
def test_fence_refuses_a_bad_size(width, height):
    with pytest.raises(ValueError):
        plain_ring(width, height)


@pytest.mark.parametrize('metal', [layers.METAL1, layers.METAL5, 'Metal1', 'Metal5'])
def test_fence_refuses_an_opening_on_the_outer_metals(metal):
    with pytest.raises(ValueError, match='Metal2, Metal3 or Metal4'):
        plain_ring(openings=[Opening('left', 10.0, 0.2, metal)])


def test_fence_takes_a_metal_by_name():
    by_name = plain_ring(openings=[Opening('left', 10.0, 0.2, 'Metal3')])
    by_layer = plain_ring(openings=[Opening('left', 10.0, 0.2, layers.METAL3)])
    assert (region(by_name, layers.METAL3) ^ region(by_layer, layers.METAL3)).is_empty()


def test_fence_takes_an_opening_at_the_end_of_the_edge():
    # 20 um less the 1 um corner strip less half the wire and its space
    plain_ring(openings=[Opening('right', 18.66, 0.2, layers.METAL3)])


@pytest.mark.parametrize('offset', [18.665, 25.0, 1.0])
def test_fence_refuses_an_opening_past_the_edge(offset):
    with pytest.raises(ValueError, match='past'):
        plain_ring(openings=[Opening('right', offset, 0.2, layers.METAL3)])


def test_fence_refuses_an_unknown_edge_and_a_side_edge_on_a_line():
    with pytest.raises(ValueError):
        plain_ring(openings=[Opening('middle', 10.0, 0.2, layers.METAL3)])
    with pytest.raises(ValueError):
        via_fence.line(LAYOUT, 'side', 10.0, [Opening('left', 5.0, 0.2, layers.METAL3)])


def test_fence_refuses_openings_that_leave_a_piece_without_a_via():
    openings = [Opening('bottom', 10.0, 0.2, layers.METAL3), Opening('bottom', 10.9, 0.2, layers.METAL3)]
    with pytest.raises(ValueError, match='Metal3 piece'):
        plain_ring(openings=openings)


# guard ring

@pytest.fixture(scope='module')
def ptap():
    cell, spice = guard_ring.build(LAYOUT, SIZES['guard_ring'])
    return cell, spice


def closed(cell):
    pieces = list(region(cell, layers.ACTIV).merged().each())
    return len(pieces) == 1 and pieces[0].holes() == 1


def test_ptap_ring_is_closed_and_contacted_everywhere(ptap):
    cell, spice = ptap
    assert closed(cell)
    active = region(cell, layers.ACTIV)
    assert (active - region(cell, layers.CONT).sized(um(6.0))).is_empty()
    assert (region(cell, layers.METAL1) ^ active).is_empty()
    assert spice.split() == ['.subckt', 'guard_ring', 'GND', '.ends']


def test_ptap_ring_is_one_ground_net(ptap):
    cell, _ = ptap
    assert nets(cell, [layers.ACTIV, layers.CONT, layers.METAL1], layers.METAL1) == ['GND']


def test_ptap_ring_contacts_sit_at_the_contact_pitch(ptap):
    cell, _ = ptap
    bottom = sorted(shape.bbox().center().x for shape in region(cell, layers.CONT).each()
                    if shape.bbox().center().y < 0)
    steps = [high - low for low, high in zip(bottom, bottom[1:])]
    pitch = um(guard_ring.CONTACT + guard_ring.CONTACT_SPACE)
    assert sorted(steps)[-2] == pitch and max(steps) < 2 * pitch


def test_ptap_ring_has_its_implant_and_no_well(ptap):
    cell, _ = ptap
    active = region(cell, layers.ACTIV)
    assert (active.sized(um(guard_ring.PSD_ENCLOSURE)) - region(cell, layers.PSD)).is_empty()
    assert region(cell, layers.NWELL).is_empty()


def test_ptap_ring_lies_outside_its_box(ptap):
    cell, _ = ptap
    sizes = SIZES['guard_ring']
    shape = guard_ring.outline(sizes['width'], sizes['height'], sizes['ring'])
    layout = cell.layout()
    assert region(cell, layers.ACTIV).bbox().to_dtype(layout.dbu) == shape.outer
    assert (region(cell, layers.ACTIV) & db.Region(shape.inner.to_itype(layout.dbu))).is_empty()


def test_ntap_ring_is_closed_in_its_well():
    cell = guard_ring.ring(LAYOUT, 'ntap', 'ntap', 8.0, 4.0)
    assert closed(cell)
    active = region(cell, layers.ACTIV)
    assert (active.sized(um(guard_ring.NWELL_ENCLOSURE)) - region(cell, layers.NWELL)).is_empty()
    assert region(cell, layers.PSD).is_empty()
    assert (active - region(cell, layers.CONT).sized(um(6.0))).is_empty()


@pytest.mark.parametrize('kind', ['nokit', 'ptap1', ''])
def test_guard_ring_refuses_an_unknown_kind(kind):
    with pytest.raises(ValueError):
        guard_ring.ring(LAYOUT, 'ring', kind, 10.0, 6.0)


def test_guard_ring_takes_the_narrowest_ring_that_holds_a_contact():
    cell = guard_ring.ring(LAYOUT, 'narrow', 'ptap', 10.0, 6.0, 0.3)
    assert closed(cell)


@pytest.mark.parametrize('width, height, ring', [(-10.0, 6.0, 0.6), (10.0, 0.0, 0.6), (10.0, 6.0, 0.295)])
def test_guard_ring_refuses_a_bad_size(width, height, ring):
    with pytest.raises(ValueError):
        guard_ring.ring(LAYOUT, 'ring', 'ptap', width, height, ring)
