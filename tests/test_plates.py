"""Slit plan and stack of the plates, and the common-centroid cmim array."""

import klayout.db as db
import pytest

from proxel import pdk
from proxel.layers import (METAL3, METAL4, METAL5, METALS, MIM, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA3, VIA4,
                           label, slit)
from proxel.primitives import cap_array, shield_plate

PIXEL_UM2 = 50.0 * 50.0
FENCE_SHARE = 0.078
MINIMUM_RATIO = {METAL5: 0.17, TOPMETAL1: 0.07, TOPMETAL2: 0.07}
MAXIMUM_COVERAGE = {METAL5: 0.60 - FENCE_SHARE, TOPMETAL1: 0.70, TOPMETAL2: 0.70}
SIZES = [36.0, 38.0, 40.0]


def region(boxes):
    return db.Region([box.to_itype(0.001) for box in boxes])


def plate(size):
    return region([db.DBox(0, 0, size, size)])


def area_um2(shapes):
    return shapes.area() / 1e6


# measures

def slit_sizes_met(slits):
    return all(2.8 <= side <= 20.0 for box in slits for side in (box.width(), box.height()))


def enclosure_met(metal, slits, clearance=1.0):
    """Every slit with `clearance` um around it lies on metal, away from the plate's edges and holes."""
    return all((region([box.enlarged(clearance, clearance)]) - metal).is_empty() for box in slits)


def reach_met(metal, slits):
    """No point of the metal lies farther than 15 um from an edge of the metal or of a slit."""
    return (metal - region(slits)).sized(-15000).is_empty()


def ratio_met(metal, slits, minimum):
    return area_um2(region(slits) & metal) >= minimum * area_um2(metal)


def coverage(metal, slits):
    return area_um2(metal - region(slits)) / PIXEL_UM2


# slit plan

@pytest.mark.parametrize('size', SIZES)
def test_slits_are_within_the_slit_sizes(size):
    for metal, slits in shield_plate.slit_plan(size).items():
        assert slits and slit_sizes_met(slits), metal


@pytest.mark.parametrize('size', SIZES)
def test_slits_have_a_micron_of_metal_around(size):
    for metal, slits in shield_plate.slit_plan(size).items():
        assert enclosure_met(plate(size), slits), metal


@pytest.mark.parametrize('size', SIZES)
def test_every_point_is_within_15_um_of_an_edge(size):
    for metal, slits in shield_plate.slit_plan(size).items():
        assert reach_met(plate(size), slits), metal


@pytest.mark.parametrize('size', SIZES)
def test_slit_ratio_of_each_plate(size):
    for metal, slits in shield_plate.slit_plan(size).items():
        assert ratio_met(plate(size), slits, MINIMUM_RATIO[metal]), metal


@pytest.mark.parametrize('size', SIZES)
def test_no_slit_lies_over_another_plates_slit(size):
    plan = {metal: region(slits) for metal, slits in shield_plate.slit_plan(size).items()}
    for first, second in ((METAL5, TOPMETAL1), (METAL5, TOPMETAL2), (TOPMETAL1, TOPMETAL2)):
        assert (plan[first] & plan[second]).is_empty(), (first, second)


@pytest.mark.parametrize('size', SIZES)
def test_coverage_of_the_pixel(size):
    for metal, slits in shield_plate.slit_plan(size).items():
        assert coverage(plate(size), slits) <= MAXIMUM_COVERAGE[metal], metal


def cut_to(slits, ratio, size):
    """The slits with their tops lowered so that they cover `ratio` of the plate."""
    scale = ratio * size * size / sum(box.area() for box in slits)
    return [db.DBox(box.left, box.bottom, box.right, box.bottom + box.height() * scale) for box in slits]


@pytest.mark.parametrize('ratio, met', [(0.169, False), (0.171, True)])
def test_ratio_measure_at_the_metal5_limit(ratio, met):
    slits = cut_to(shield_plate.slit_plan(38.0)[METAL5], ratio, 38.0)
    assert ratio_met(plate(38.0), slits, MINIMUM_RATIO[METAL5]) == met


@pytest.mark.parametrize('side, met', [(2.79, False), (2.8, True), (20.0, True), (20.01, False)])
def test_size_measure_at_the_slit_limits(side, met):
    assert slit_sizes_met([db.DBox(5, 5, 5 + side, 10)]) == met


@pytest.mark.parametrize('gap, met', [(0.99, False), (1.0, True)])
def test_enclosure_measure_at_the_limit(gap, met):
    assert enclosure_met(plate(38.0), [db.DBox(gap, 5, 10, 10)]) == met


def test_reach_measure_flags_a_solid_plate():
    assert not reach_met(plate(38.0), [])


@pytest.mark.parametrize('size', [35.9, 40.1])
def test_plan_refuses_sizes_outside_its_range(size):
    with pytest.raises(ValueError):
        shield_plate.slit_plan(size)


@pytest.mark.parametrize('island', [(1.0, 2.0, 3.0), (5.0, 5.0, 4.0, 8.0)])
def test_plan_refuses_a_garbled_island(island):
    with pytest.raises(ValueError):
        shield_plate.slit_plan(38.0, [island])


def test_slits_keep_clear_of_an_island_hole():
    size = 38.0
    whole = shield_plate.slit_plan(size)[TOPMETAL1]
    corner = whole[0]
    hole = db.DBox(corner.left - 1.0, corner.bottom - 1.0, corner.left + 2.0, corner.bottom + 2.0)
    slits = shield_plate.slit_plan(size, [hole])[TOPMETAL1]
    metal = plate(size) - region([hole])
    assert len(slits) == len(whole) and slits[0] != corner
    assert slit_sizes_met(slits) and enclosure_met(metal, slits)


# stack

def drawn(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec)))


def stack(size=38.0, **options):
    # a cell lives only as long as its layout, so the layout goes back with it
    layout = pdk.new_layout()
    cell, places = shield_plate.stack(layout, 'stack', size, **options)
    return layout, cell, places


@pytest.mark.parametrize('size', SIZES)
def test_stack_with_islands_meets_the_slit_rules(size):
    island = (size / 2 - 2.0, size - 10.0, size / 2 + 2.0, size - 6.0)
    layout, cell, _ = stack(size, islands=[island], via_island=(size - 4.0, 4.0), plate=True)
    for metal in (METAL5, TOPMETAL1, TOPMETAL2):
        metal_region = drawn(cell, metal)
        slits = [polygon.bbox().to_dtype(0.001) for polygon in drawn(cell, slit(metal)).each()]
        assert slit_sizes_met(slits), metal
        assert enclosure_met(metal_region, slits), metal
        assert reach_met(metal_region, slits), metal
        assert ratio_met(plate(size), slits, MINIMUM_RATIO[metal]), metal


def test_stack_keeps_slits_from_the_vias():
    layout, cell, _ = stack(via_island=(34.0, 4.0), plate=True)
    for metal, via, distance in ((METAL5, TOPVIA1, 300), (TOPMETAL1, TOPVIA1, 1000), (TOPMETAL1, TOPVIA2, 1000),
                                 (TOPMETAL2, TOPVIA2, 1000)):
        slits, vias = drawn(cell, slit(metal)), drawn(cell, via)
        assert not vias.is_empty()
        assert (slits & vias.sized(distance)).is_empty(), (metal, via)


def test_stack_refuses_a_hole_at_the_edge():
    with pytest.raises(ValueError):
        stack(islands=[(0.5, 10.0, 3.0, 12.0)])


PLATE_STACK = [METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
ARRAY_STACK = [METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1]


def nets(cell, stack):
    """Names of the nets on the layers of `stack`, bottom up, with slits cut out of the metals and the MIM left out."""
    layout = cell.layout()
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    below = None
    for spec in stack:
        shapes = drawn(cell, spec) - drawn(cell, slit(spec))
        tracer.register(shapes, f'layer{spec[0]}')
        tracer.connect(shapes)
        if spec in METALS:
            texts = tracer.make_text_layer(layout.layer(*label(spec)), f'label{spec[0]}')
            tracer.connect(shapes, texts)
        if below is not None:
            tracer.connect(below, shapes)
        below = shapes
    tracer.extract_netlist()
    circuit = tracer.netlist().circuit_by_name(cell.name)
    return sorted(net.expanded_name() for net in circuit.each_net())


def test_stand_alone_stack_has_shield_and_ground_apart():
    layout = pdk.new_layout()
    cell, spice = shield_plate.build(layout, {'size': 38.0, 'via_island': [34.0, 4.0]})
    assert nets(cell, PLATE_STACK) == ['GND', 'SHIELD']
    assert '.subckt shield_plate SHIELD GND' in spice


def test_plate_column_is_a_third_net():
    layout, cell, places = stack(via_island=(34.0, 4.0), plate=True)
    assert len(nets(cell, PLATE_STACK)) == 3
    assert places['plate_island'].inside(places['plate_top'])


# cap array

GROUPS = [('A', 'TOP', 'A', 2), ('B', 'TOP', 'B', 4)]


def build_array(groups=GROUPS, unit=3.0, dummies=True):
    layout = pdk.new_layout()
    return (layout, *cap_array.array(layout, 'array', groups, unit, dummies))


def test_unit_counts_per_group():
    _, _, devices, _ = build_array()
    units = [device for device in devices if not device.dummy]
    for name, top, bottom, count in GROUPS:
        assert sum(device.nets == {'top': top, 'bottom': bottom} for device in units) == count
    assert all(device.w == device.l == 3.0 for device in devices)


@pytest.mark.parametrize('groups, dummies', [
    (GROUPS, True),
    ([('A', 'T', 'A', 1), ('B', 'T', 'B', 2), ('C', 'T', 'C', 4), ('D', 'T', 'D', 8)], False),
    ([('P', 'TP', 'BP', 4), ('N', 'TN', 'BN', 4)], True),
])
def test_each_group_centroid_is_the_array_centre(groups, dummies):
    layout, cell, _, _ = build_array(groups, dummies=dummies)
    grid = cap_array.arrangement(groups, dummies)
    boxes = [polygon.bbox() for polygon in drawn(cell, MIM).each()]
    columns = sorted({box.left for box in boxes})
    rows = sorted({box.bottom for box in boxes})
    assert (len(rows), len(columns)) == (len(grid), len(grid[0]))
    centre = sum((box for box in boxes), db.Box()).center()
    for name, _, _, count in groups:
        mine = [box for box in boxes if grid[rows.index(box.bottom)][columns.index(box.left)] == name]
        assert len(mine) == count
        x = sum(box.center().x for box in mine) / count
        y = sum(box.center().y for box in mine) / count
        assert abs(x - centre.x) <= 1 and abs(y - centre.y) <= 1, name


def test_ring_of_dummies():
    layout, cell, devices, _ = build_array()
    assert sum(device.dummy for device in devices) == 4 * 5 - 2 * 3
    assert drawn(cell, MIM).count() == 4 * 5
    _, _, devices, _ = build_array(dummies=False)
    assert not any(device.dummy for device in devices)


def test_schematic_repeats_the_instance():
    layout = pdk.new_layout()
    sizes = {'unit': 3.0, 'dummies': True,
             'groups': [{'label': name, 'top': top, 'bottom': bottom, 'units': count} for name, top, bottom, count in GROUPS]}
    _, spice = cap_array.build(layout, sizes)
    lines = [line for line in spice.splitlines() if 'cap_cmim' in line]
    assert len(lines) == 6 and not any(' m=' in line for line in lines)
    assert '.subckt cap_array TOP A B GND' in spice


def test_every_net_has_a_spine():
    _, _, _, reach = build_array()
    assert set(reach) == {'TOP', 'A', 'B', 'GND'}


def test_array_nets_are_apart_and_whole():
    layout, cell, _, _ = build_array()
    assert nets(cell, ARRAY_STACK) == ['A', 'B', 'GND', 'TOP']


@pytest.mark.parametrize('groups', [GROUPS, [('P', 'TP', 'BP', 2), ('N', 'TN', 'BN', 2), ('Q', 'TP', 'BQ', 4)]])
def test_top_plates_are_joined_on_topmetal1(groups):
    layout, cell, _, _ = build_array(groups)
    tops = {top for _, top, _, _ in groups}
    # a dummy's top plate goes down its own TopVia1
    joined = drawn(cell, TOPMETAL1).merged().not_interacting(drawn(cell, TOPVIA1))
    units = drawn(cell, MIM).interacting(joined)
    assert joined.count() == len(tops)
    assert units.count() == sum(count for _, _, _, count in groups)
    assert sorted(units.interacting(db.Region(piece)).count() for piece in joined.each()) == sorted(
        sum(count for _, top, _, count in groups if top == net) for net in tops)


@pytest.mark.parametrize('groups, unit', [
    ([('A', 'TOP', 'A', 0), ('B', 'TOP', 'B', 4)], 3.0),
    ([('A', 'TOP', 'A', 2.0), ('B', 'TOP', 'B', 4)], 3.0),
    ([('A', 'TOP', 'A', 1), ('B', 'TOP', 'B', 1)], 3.0),
    ([('A', 'TOP', 'A', 2), ('A', 'TOP', 'B', 4)], 3.0),
    (GROUPS, 1.135),
    # 1.14 um meets MIM.a, but its 1.2996 um2 falls short of MIM.f
    (GROUPS, 1.14),
    (GROUPS, 75.005),
    ([], 3.0),
    ([('A', 'T1', 'A', 2), ('B', 'T2', 'B', 2), ('C', 'T3', 'C', 2)], 3.0),
    ([('A', 'TOP', 2), ('B', 'TOP', 'B', 4)], 3.0),
])
def test_bad_groups_and_units_are_refused(groups, unit):
    with pytest.raises(ValueError):
        build_array(groups, unit)


def test_smallest_unit_is_drawn():
    _, _, devices, _ = build_array(unit=1.145)
    assert len(devices) == 20
