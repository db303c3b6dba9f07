# ==============================================================================
# floorplan.py   Placement of the integrator's cells and its bounding box
# ==============================================================================

from dataclasses import dataclass

from erdis.layout.primitives import LayoutError, snap

CELLS     = ("ota", "caparray", "switches", "cfbank", "drivers", "clockgen", "agnd")
SUM_CELLS = ("ota", "caparray", "switches")

# Channel and ring widths, um
SUM_CHANNEL  = 10.0   # SUM column to the array: SUM on TopMetal1 between VSS shields, and the bottom-plate nets
CHANNEL      = 5.0    # between cells of the SUM column, and from the ring to the analog ground
RING_WIDTH   = 1.0    # VSS guard ring around every cell with a terminal on SUM
RING_GAP     = 1.0    # cell box to the ring
LEFT_CHANNEL = 8.0    # block edge to the ring beside the OTA's outer pins: OUT, VDDD, phi1, phi1d, sel1 to sel3
PORT_CHANNEL = 10.0   # lower edge of the block, where the ports are labelled, with AGND and VDDA along it
EDGE         = 2.0    # the other edges


@dataclass(frozen=True)
class Place:
    name: str
    left: float
    bottom: float
    width: float
    height: float
    mirrored: bool = False

    @property
    def right(self):
        return self.left + self.width

    @property
    def top(self):
        return self.bottom + self.height

    def overlaps(self, other):
        return (self.left < other.right - 1e-9 and other.left < self.right - 1e-9
                and self.bottom < other.top - 1e-9 and other.bottom < self.top - 1e-9)

    def inside(self, left, bottom, right, top):
        return (self.left >= left - 1e-9 and self.bottom >= bottom - 1e-9
                and self.right <= right + 1e-9 and self.top <= top + 1e-9)

    def origin(self, box):
        """Where the cell's own origin goes, for a cell box (left, bottom, right, top)."""
        x = self.left + box[2] if self.mirrored else self.left - box[0]
        return snap(x), snap(self.bottom - box[1])


class Floorplan:
    """Placed cells, the guard ring around the SUM cells, and the block's box."""

    def __init__(self, places, ring, box):
        self.places = {place.name: place for place in places}
        if len(self.places) != len(places):
            raise LayoutError("floorplan: a cell is placed twice")
        missing = [name for name in CELLS if name not in self.places]
        if missing:
            raise LayoutError(f"floorplan: {', '.join(missing)} not placed")
        extra = [name for name in self.places if name not in CELLS]
        if extra:
            raise LayoutError(f"floorplan: {', '.join(extra)} is no cell of the integrator")
        self.ring, self.box = ring, box
        self.check()

    def check(self):
        names = list(self.places)
        for index, name in enumerate(names):
            for other in names[index + 1:]:
                if self.places[name].overlaps(self.places[other]):
                    raise LayoutError(f"floorplan: {name} overlaps {other}")
        left, bottom, right, top = self.ring
        inner = (left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH)
        outer = Place("ring", left, bottom, right - left, top - bottom)
        for name, place in self.places.items():
            if name in SUM_CELLS and not place.inside(*inner):
                raise LayoutError(f"floorplan: {name} is not inside the SUM guard ring")
            if not place.inside(*inner) and place.overlaps(outer):
                raise LayoutError(f"floorplan: {name} lies across the SUM guard ring")
        for name, place in self.places.items():
            if not place.inside(0.0, 0.0, *self.box):
                raise LayoutError(f"floorplan: {name} reaches past the block's box")

    @property
    def area_um2(self):
        return self.box[0] * self.box[1]

    def lines(self):
        width, height = self.box
        lines = [f"box {width:.2f} x {height:.2f} um, {self.area_um2:.0f} um2"]
        for name, place in self.places.items():
            lines.append(f"{name:<10} at ({place.left:7.2f}, {place.bottom:7.2f}), "
                         f"{place.width:.2f} x {place.height:.2f} um" + (", mirrored" if place.mirrored else ""))
        return lines

    def record(self):
        return {"box_um": [round(value, 3) for value in self.box],
                "ring_um": [round(value, 3) for value in self.ring],
                "cells": {name: {"x": round(place.left, 3), "y": round(place.bottom, 3),
                                 "w": round(place.width, 3), "h": round(place.height, 3),
                                 "mirrored": place.mirrored}
                          for name, place in self.places.items()}}


def integrator(boxes):
    """The integrator's arrangement for cell boxes {name: (left, bottom, right, top)}.

    The SUM column holds the OTA on top, mirrored so that its input pair and
    INN face the array, the switches under it, and the clock generator, the
    Cf select and the drivers at its foot, beside the array's bottom-plate
    pins. The array follows across the SUM channel, and one guard ring holds
    both. The analog ground, as high as the array, stands outside the ring.
    """
    missing = [name for name in CELLS if name not in boxes]
    if missing:
        raise LayoutError(f"floorplan: no drawn box of {', '.join(missing)}")
    size = {name: (right - left, top - bottom) for name, (left, bottom, right, top) in boxes.items()}
    for name, (width, height) in size.items():
        if width <= 0 or height <= 0:
            raise LayoutError(f"floorplan: the box of {name} is empty")
    foot = ("clockgen", "cfbank", "drivers")
    foot_width = sum(size[name][0] for name in foot) + CHANNEL * (len(foot) - 1)
    foot_height = max(size[name][1] for name in foot)
    column_width = max(size["ota"][0], size["switches"][0], foot_width)
    column_height = size["ota"][1] + CHANNEL + size["switches"][1] + CHANNEL + foot_height
    inner_height = max(column_height, size["caparray"][1])

    # SUM column and array inside the ring
    ring_left, ring_bottom = LEFT_CHANNEL, PORT_CHANNEL
    left = ring_left + RING_WIDTH + RING_GAP
    bottom = ring_bottom + RING_WIDTH + RING_GAP
    top = bottom + inner_height
    places = [Place("ota", left, top - size["ota"][1], *size["ota"], mirrored=True)]
    switches_top = top - size["ota"][1] - CHANNEL
    places.append(Place("switches", left, switches_top - size["switches"][1], *size["switches"]))
    x = left
    for name in foot:
        places.append(Place(name, x, bottom, *size[name]))
        x += size[name][0] + CHANNEL
    array_left = left + column_width + SUM_CHANNEL
    places.append(Place("caparray", array_left, top - size["caparray"][1], *size["caparray"]))
    ring = (ring_left, ring_bottom, array_left + size["caparray"][0] + RING_GAP + RING_WIDTH,
            top + RING_GAP + RING_WIDTH)

    # Analog ground outside the ring
    agnd_left = ring[2] + CHANNEL
    places.append(Place("agnd", agnd_left, ring_bottom, *size["agnd"]))
    width = agnd_left + size["agnd"][0] + EDGE
    height = max(ring[3], ring_bottom + size["agnd"][1]) + EDGE
    return Floorplan(places, ring, (width, height))
