# ==============================================================================
# test_floorplan.py   Placement of the integrator's cells
# ==============================================================================

import pytest

from erdis.layout import floorplan
from erdis.layout.floorplan import Floorplan, Place
from erdis.layout.primitives import LayoutError

# Round boxes, so that every place can be added up by hand
BOXES = {
    "ota":      (0.0, 0.0, 140.0, 90.0),
    "switches": (0.0, 0.0, 150.0, 30.0),
    "clockgen": (0.0, 0.0, 100.0, 25.0),
    "cfbank":   (0.0, 0.0, 20.0, 20.0),
    "drivers":  (0.0, 0.0, 5.0, 15.0),
    "caparray": (0.0, 0.0, 146.0, 155.0),
    "agnd":     (0.0, 0.0, 115.0, 155.0),
}


def test_box_is_the_hand_sum():
    # Width: left channel 8, ring 1, gap 1, column 150 (the switches), SUM
    # channel 10, array 146, gap 1, ring 1, channel 5, analog ground 115, edge 2.
    # Height: port channel 10, ring 1, gap 1, 155, gap 1, ring 1, edge 2.
    plan = floorplan.integrator(BOXES)
    assert plan.box == pytest.approx((440.0, 171.0))
    assert plan.area_um2 == pytest.approx(75240.0)
    assert plan.ring == pytest.approx((8.0, 10.0, 318.0, 169.0))


def test_places_by_hand():
    places = floorplan.integrator(BOXES).places
    hand = {"ota": (10.0, 77.0), "switches": (10.0, 42.0), "clockgen": (10.0, 12.0), "cfbank": (115.0, 12.0),
            "drivers": (140.0, 12.0), "caparray": (170.0, 12.0), "agnd": (323.0, 10.0)}
    for name, (left, bottom) in hand.items():
        assert (places[name].left, places[name].bottom) == pytest.approx((left, bottom)), name
    assert places["ota"].mirrored and not places["switches"].mirrored


def test_taller_array_sets_the_height():
    boxes = dict(BOXES, caparray=(0.0, 0.0, 146.0, 175.0))
    plan = floorplan.integrator(boxes)
    assert plan.box[1] == pytest.approx(191.0)
    assert plan.places["ota"].top == pytest.approx(187.0)


def test_wider_column_sets_the_width():
    # The foot is 100 + 5 + 20 + 5 + 5 = 135 um; a clock generator 30 um wider makes it the widest.
    boxes = dict(BOXES, clockgen=(0.0, 0.0, 130.0, 25.0))
    assert floorplan.integrator(boxes).box[0] == pytest.approx(440.0 + 15.0)


@pytest.mark.parametrize("name", floorplan.CELLS)
def test_cell_without_a_box_fails(name):
    boxes = {cell: box for cell, box in BOXES.items() if cell != name}
    with pytest.raises(LayoutError, match=f"no drawn box of {name}"):
        floorplan.integrator(boxes)


def test_empty_box_fails():
    with pytest.raises(LayoutError, match="the box of cfbank is empty"):
        floorplan.integrator(dict(BOXES, cfbank=(0.0, 0.0, 0.0, 20.0)))


def test_origin_of_a_mirrored_cell():
    place = Place("ota", 10.0, 20.0, 143.52, 88.735, mirrored=True)
    assert place.origin((0.0, -8.83, 143.52, 79.905)) == pytest.approx((153.52, 28.83))
    assert Place("ota", 10.0, 20.0, 143.52, 88.735).origin((0.0, -8.83, 143.52, 79.905)) == pytest.approx((10.0, 28.83))


# ------------------------------------------------------------------------------
# Plans refused
# ------------------------------------------------------------------------------

def placed():
    return list(floorplan.integrator(BOXES).places.values())


def plan_of(places):
    good = floorplan.integrator(BOXES)
    return Floorplan(places, good.ring, good.box)


@pytest.mark.parametrize("first, second", [("switches", "ota"), ("ota", "switches")])
def test_overlapping_cells_are_refused(first, second):
    places = [place for place in placed() if place.name not in (first, second)]
    places += [Place(first, 10.0, 64.0, 150.0, 30.0), Place(second, 10.0, 77.0, 140.0, 90.0)]
    with pytest.raises(LayoutError, match=f"{first} overlaps {second}|{second} overlaps {first}"):
        plan_of(places)


def test_touching_cells_are_kept():
    places = [place for place in placed() if place.name != "switches"]
    places.append(Place("switches", 10.0, 47.0, 150.0, 30.0))
    assert plan_of(places).places["switches"].top == pytest.approx(77.0)


@pytest.mark.parametrize("name", floorplan.CELLS)
def test_cell_missing_from_the_plan_fails(name):
    with pytest.raises(LayoutError, match=f"{name} not placed"):
        plan_of([place for place in placed() if place.name != name])


def test_cell_placed_twice_fails():
    places = placed()
    with pytest.raises(LayoutError, match="placed twice"):
        plan_of(places + [places[0]])


def test_sum_cell_outside_the_ring_fails():
    places = [place for place in placed() if place.name != "ota"]
    places.append(Place("ota", 10.0, 84.0, 140.0, 90.0))
    with pytest.raises(LayoutError, match="ota is not inside the SUM guard ring"):
        plan_of(places)


def test_cell_across_the_ring_fails():
    places = [place for place in placed() if place.name != "agnd"]
    places.append(Place("agnd", 317.5, 10.0, 115.0, 155.0))
    with pytest.raises(LayoutError, match="agnd lies across the SUM guard ring"):
        plan_of(places)


def test_cell_past_the_box_fails():
    places = [place for place in placed() if place.name != "agnd"]
    places.append(Place("agnd", 326.0, 10.0, 115.0, 155.0))
    with pytest.raises(LayoutError, match="agnd reaches past the block's box"):
        plan_of(places)
