# ==============================================================================
# caparray.py   Common-centroid array of the Cf and Cref units
# ==============================================================================

import math
from dataclasses import dataclass

from erdis.layout.primitives import (
    DIFFUSION_END, END, IMPLANT_GROWTH, NOFILL_MARGIN, PLATE_SPACE, PLATE_SURROUND, SIDE, TOP_STRAP, TOP_VIA, VIA,
    Cells, LayoutError, Piece, Script, cell_script, number, ring)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

SPINE_GAP        = 3.4     # spine and 1.64 um of TopMetal1 space to the dummies' top plates
DUMMY_MIM        = 5.0     # dummy MIM across the ring
TAB_REACH        = 1.1     # dummy tab beyond its plate
TAB_VIA          = 0.6     # plate edge to the tab's TopVia1 centre
TAB_TOP          = 1.4     # TopMetal1 of the tab beyond the plate
TOP_SPACE        = 1.64    # TopMetal1 space, dummy tabs to the SUM strap
TRACK_WIDTH      = 0.3
TRACK_PITCH      = 1.1
TRACK_START      = 1.0     # plate bottom to the first track centre
VIA4_INSET       = 0.3     # plate edge to its via centre, in the surround
BUS_WIDTH        = 0.4
BUS_PITCH        = 1.0
BUS_MARGIN       = 2.0     # dummy plate to the nearest bus
RING_MARGIN      = 2.0     # outermost drawn metal to the guard ring centre line
PIN_REACH        = 1.5     # guard ring centre line to a pin's outer edge
PIN_SIZE         = 0.4
MIM_CONTACT_SURROUND = 0.2 # MIM edge to the generator's contact region

BOTTOM_NETS = ["OUT", "b1", "b2", "b3", "refdrv", "VSS"]
TRACK_ORDER = ["OUT", "VSS", "b1", "VSS", "b2", "VSS", "b3", "VSS", "refdrv"]   # VSS shields between the others
GROUND = "VSS"
SUM = "SUM"
MOST_COLUMNS = 24
EDGE_WEIGHT = 4            # the grid edge repels a Cf group as a unit two places off would


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    group: str
    net: str
    x: float
    y: float
    width: float
    height: float


def groups_of(part):
    """Active groups on SUM in netlist order, with their unit side."""
    groups = [cap for cap in part["capacitors"] if cap["plus"] == SUM]
    if not groups:
        raise LayoutError("caparray: no capacitor on SUM")
    sides = {(cap["w"], cap["l"]) for cap in groups}
    if len(sides) != 1 or groups[0]["w"] != groups[0]["l"]:
        raise LayoutError("caparray: every group on SUM needs the same square unit")
    for cap in groups:
        if cap["minus"] not in BOTTOM_NETS or cap["minus"] == GROUND:
            raise LayoutError(f"caparray: {cap['name']} has its bottom plate on {cap['minus']}")
        if cap["units"] % 2:
            raise LayoutError(f"caparray: {cap['name']} has {cap['units']} units, and only an even count "
                              "splits into pairs about the centre")
    return groups, groups[0]["w"]


def shape(total):
    """Rows and an even count of columns holding exactly the active units, nearest to square."""
    best = None
    for columns in range(2, MOST_COLUMNS + 1, 2):
        if total % columns:
            continue
        rows = total // columns
        score = (abs(math.log(rows / columns)), -columns)
        if best is None or score < best[0]:
            best = (score, rows, columns)
    if best is None:
        raise LayoutError(f"caparray: {total} units fill no grid with an even column count up to {MOST_COLUMNS}")
    return best[1], best[2]


def placement(rows, columns, counts):
    """Group of every grid place. Each place pairs with its mirror through the
    centre, so every group's centroid is the array's centre. The Cf groups take
    turns at the free pair farthest from their own units and from the edge of
    the grid, so they spread through the middle, and Cref fills the rest."""
    grid = {}
    pairs = [(i, j) for i in range(rows) for j in range(columns) if (i, j) < (rows - 1 - i, columns - 1 - j)]
    left = {group: count // 2 for group, count in counts.items()}
    reference = max(left, key=lambda group: (left[group], group))
    turns = [group for group in counts if group != reference]

    def distance(place, group):
        i, j = place
        edge = min(i + 0.5, rows - 0.5 - i, j + 0.5, columns - 0.5 - j)
        nearest = EDGE_WEIGHT * edge ** 2
        for (row, column), owner in grid.items():
            if owner == group:
                nearest = min(nearest, (i - row) ** 2 + (j - column) ** 2)
        return nearest

    while any(left[group] for group in turns):
        for group in turns:
            if not left[group]:
                continue
            free = [place for place in pairs if place not in grid]
            if not free:
                raise LayoutError("caparray: the groups hold more units than the grid")
            place = max(free, key=lambda spot: (distance(spot, group), -pairs.index(spot)))
            grid[place] = group
            grid[(rows - 1 - place[0], columns - 1 - place[1])] = group
            left[group] -= 1
    for place in pairs:
        if place not in grid:
            grid[place] = reference
            grid[(rows - 1 - place[0], columns - 1 - place[1])] = reference
            left[reference] -= 1
    if left[reference]:
        raise LayoutError("caparray: the reference group does not fill the grid")
    return grid


class Plan:
    """Unit, dummy and track positions; the array centre is the origin."""

    def __init__(self, part):
        self.groups, self.side = groups_of(part)
        counts = {cap["name"]: cap["units"] for cap in self.groups}
        self.nets = {cap["name"]: cap["minus"] for cap in self.groups}
        self.rows, self.columns = shape(sum(counts.values()))
        self.grid = placement(self.rows, self.columns, counts)

        plate = self.side + 2 * PLATE_SURROUND
        step = plate + PLATE_SPACE
        spread = SPINE_GAP - PLATE_SPACE
        half = self.columns / 2
        self.xs = [(j - half + 0.5) * step + (spread / 2 if j >= half else -spread / 2) for j in range(self.columns)]
        self.ys = [(i - (self.rows - 1) / 2) * step for i in range(self.rows)]
        self.pitch = step
        reach = self.side / 2 + 2 * PLATE_SURROUND + PLATE_SPACE + DUMMY_MIM / 2
        self.dummy_x = (self.xs[0] - reach, self.xs[-1] + reach)
        self.dummy_y = (self.ys[0] - reach, self.ys[-1] + reach)
        self.check_dummies(part)

        self.units = []
        for (i, j), group in sorted(self.grid.items()):
            self.units.append(Unit(group, self.nets[group], self.xs[j], self.ys[i], self.side, self.side))
        self.dummies = []
        for x in self.dummy_x:
            for y in self.ys:
                self.dummies.append(Unit("dummy_side", GROUND, x, y, DUMMY_MIM, self.side))
        for y in self.dummy_y:
            for x in self.xs:
                self.dummies.append(Unit("dummy_end", GROUND, x, y, self.side, DUMMY_MIM))
            for x in self.dummy_x:
                self.dummies.append(Unit("dummy_corner", GROUND, x, y, DUMMY_MIM, DUMMY_MIM))

        # Buses left of the dummy ring, the SUM strap above it, the guard ring around everything
        dummy_plate = DUMMY_MIM / 2 + PLATE_SURROUND
        self.plates = (self.dummy_x[0] - dummy_plate, self.dummy_y[0] - dummy_plate,
                       self.dummy_x[1] + dummy_plate, self.dummy_y[1] + dummy_plate)
        self.bus_x = {net: self.plates[0] - BUS_MARGIN - k * BUS_PITCH
                      for k, net in enumerate(reversed(BOTTOM_NETS))}
        self.sum_y = self.plates[3] + TAB_TOP + TOP_SPACE + TOP_STRAP / 2
        strap_top = self.sum_y + TOP_STRAP / 2
        self.ring = (min(self.bus_x.values()) - BUS_WIDTH / 2 - RING_MARGIN,
                     self.plates[1] - TAB_TOP - RING_MARGIN,
                     self.plates[2] + TAB_TOP + RING_MARGIN,
                     strap_top + RING_MARGIN)
        self.pin_x = self.ring[0] - PIN_REACH
        self.pin_y = self.ring[1] - PIN_REACH

        # No-fill cover over the units, their tabs, the buses and the SUM strap and pin
        self.nofill = (self.pin_x - NOFILL_MARGIN, self.pin_y - NOFILL_MARGIN,
                       self.plates[2] + TAB_TOP + NOFILL_MARGIN, strap_top + NOFILL_MARGIN)
        edge = DIFFUSION_END + IMPLANT_GROWTH
        self.bounds = (self.pin_x, self.pin_y, self.ring[2] + edge, self.ring[3] + edge)

    def check_dummies(self, part):
        expected = {"dummy_side": (2 * self.rows, DUMMY_MIM, self.side),
                    "dummy_end": (2 * self.columns, self.side, DUMMY_MIM),
                    "dummy_corner": (4, DUMMY_MIM, DUMMY_MIM)}
        found = {cap["name"]: cap for cap in part["capacitors"] if cap["plus"] != SUM}
        for name, (units, width, length) in expected.items():
            cap = found.pop(name, None)
            if cap is None:
                raise LayoutError(f"caparray: no {name} capacitor in the part")
            if (cap["units"], cap["w"], cap["l"]) != (units, width, length) or cap["plus"] != GROUND \
                    or cap["minus"] != GROUND:
                raise LayoutError(f"caparray: {name} must be {units} units of {width:g} x {length:g} um "
                                  f"on {GROUND}, not {cap['units']} of {cap['w']:g} x {cap['l']:g} um "
                                  f"on {cap['plus']} and {cap['minus']}")
        if found:
            raise LayoutError(f"caparray: capacitors off SUM that are no dummy: {', '.join(sorted(found))}")

    def area_um2(self):
        left, bottom, right, top = self.bounds
        return (right - left) * (top - bottom)

    def tracks(self, y, height):
        """Nets and centres of the tracks under one row, from its plate bottom."""
        bottom = y - height / 2 - PLATE_SURROUND
        if height < self.side:
            return [(GROUND, y)]
        return [(net, bottom + TRACK_START + k * TRACK_PITCH) for k, net in enumerate(TRACK_ORDER)]

    def drop(self, unit):
        """Centre of the track that a unit's plate drops to."""
        return next(track_y for net, track_y in self.tracks(unit.y, unit.height) if net == unit.net)

    def rows_with_tracks(self):
        rows = [(y, DUMMY_MIM) for y in self.dummy_y[:1]] + [(y, self.side) for y in self.ys] \
            + [(y, DUMMY_MIM) for y in self.dummy_y[1:]]
        return [(y, height, self.tracks(y, height)) for y, height in rows]

    def centroid(self, group):
        units = [unit for unit in self.units if unit.group == group]
        return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def dummy_capacitors(part_capacitors):
    """The three dummy entries that the plan of these groups needs."""
    groups, side = groups_of({"capacitors": part_capacitors})
    rows, columns = shape(sum(cap["units"] for cap in groups))
    return [{"name": "dummy_side", "model": "cap_cmim", "plus": GROUND, "minus": GROUND,
             "w": DUMMY_MIM, "l": side, "units": 2 * rows},
            {"name": "dummy_end", "model": "cap_cmim", "plus": GROUND, "minus": GROUND,
             "w": side, "l": DUMMY_MIM, "units": 2 * columns},
            {"name": "dummy_corner", "model": "cap_cmim", "plus": GROUND, "minus": GROUND,
             "w": DUMMY_MIM, "l": DUMMY_MIM, "units": 4}]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def cover(width):
    """Contact coverage, in % of the MIM width, that leaves one TopMetal1
    stripe of the least width down the unit's middle. TopMetal1 over the
    whole MIM would couple SUM to the plate's surround along every edge."""
    return min(100, math.ceil(100 * TOP_STRAP / (width - 2 * MIM_CONTACT_SURROUND)))


class Drawing:
    def __init__(self, plan):
        self.plan = plan
        self.script = Script()
        self.cells = Cells()
        self.pieces = []

    def units(self):
        plan, count = self.plan, {}
        for unit in plan.units + plan.dummies:
            parameters = [("w", number(unit.width)), ("l", number(unit.height)), ("nx", 1), ("ny", 1),
                          ("ccov", cover(unit.width)), ("bconnect", 1), ("tconnect", 1), ("doports", 0)]
            count[unit.group] = count.get(unit.group, 0) + 1
            self.pieces.append(Piece(self.cells.get("cap_cmim", parameters), f"{unit.group}_{count[unit.group]}",
                                     unit.x, unit.y))

    def bottom_plates(self):
        """Each plate drops to its net's track in its left surround."""
        plan, script = self.plan, self.script
        script.section("Bottom plate tracks")
        right = plan.plates[2] - VIA4_INSET + VIA / 2 + END
        for y, height, tracks in plan.rows_with_tracks():
            for net, track_y in tracks:
                start = plan.bus_x[net] - VIA / 2 - END
                script.rect("m4", start, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
                script.via("via3", plan.bus_x[net], track_y)
        # Two vias a plate, one in each side of its surround, so that one
        # open via leaves no unit floating.
        script.section("Bottom plate vias")
        for unit in plan.units + plan.dummies:
            reach = unit.width / 2 + PLATE_SURROUND - VIA4_INSET
            for x in (unit.x - reach, unit.x + reach):
                script.via("via4", x, plan.drop(unit))

    def buses(self):
        plan, script = self.plan, self.script
        script.section("Bottom plate buses")
        tops = {}
        for _, _, tracks in plan.rows_with_tracks():
            for net, track_y in tracks:
                tops[net] = max(tops.get(net, -math.inf), track_y)
        for net, x in plan.bus_x.items():
            script.rect("m3", x - BUS_WIDTH / 2, plan.pin_y, x + BUS_WIDTH / 2, tops[net] + VIA / 2 + END)

    def top_plates(self):
        """Row straps on the spine, which turns at the top into the SUM strap
        along the top of the dummy ring to the left edge."""
        plan, script = self.plan, self.script
        script.section("Top plates")
        half = TOP_STRAP / 2
        for y in plan.ys:
            script.rect("m6", plan.xs[0], y - half, plan.xs[-1], y + half)
        script.rect("m6", -half, plan.ys[0] - half, half, plan.sum_y + half)
        script.section(f"{SUM} strap")
        script.rect("m6", plan.pin_x, plan.sum_y - half, half, plan.sum_y + half)

    def dummy_ties(self):
        """Each dummy's top plate goes to its own bottom plate outward of the array."""
        self.script.section("Dummy ties")
        for unit in self.plan.dummies:
            if unit.group == "dummy_side":
                self.tie(unit, (1.0 if unit.x > 0 else -1.0, 0.0))
            else:
                self.tie(unit, (0.0, 1.0 if unit.y > 0 else -1.0))

    def tie(self, unit, direction):
        script = self.script
        dx, dy = direction
        half = TOP_STRAP / 2
        if dx:
            edge = unit.x + dx * (unit.width / 2 + PLATE_SURROUND)
            via_x, via_y = edge + dx * TAB_VIA, unit.y
            script.rect("m5", edge - dx * 0.2, unit.y - half, edge + dx * TAB_REACH, unit.y + half)
            script.rect("m6", unit.x, unit.y - half, edge + dx * TAB_TOP, unit.y + half)
        else:
            edge = unit.y + dy * (unit.height / 2 + PLATE_SURROUND)
            via_x, via_y = unit.x, edge + dy * TAB_VIA
            script.rect("m5", unit.x - half, edge - dy * 0.2, unit.x + half, edge + dy * TAB_REACH)
            script.rect("m6", unit.x - half, unit.y, unit.x + half, edge + dy * TAB_TOP)
        script.via("via5", via_x, via_y, TOP_VIA)

    def guard_ring(self):
        plan, script = self.plan, self.script
        script.section("Guard ring")
        ring(script, "psc", "psd", *plan.ring)
        x, y = plan.bus_x[GROUND], plan.ring[1]
        script.rect("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        script.via("via1", x, y)
        script.rect("m2", x - VIA / 2 - END, y - VIA / 2 - SIDE, x + VIA / 2 + END + 0.75, y + VIA / 2 + SIDE)
        script.via("via2", x, y)

    def pins(self):
        plan, script = self.plan, self.script
        script.section("Ports")
        for net, x in plan.bus_x.items():
            script.pin(net, "m3", x - BUS_WIDTH / 2, plan.pin_y, x + BUS_WIDTH / 2, plan.pin_y + PIN_SIZE)
        half = TOP_STRAP / 2
        script.pin(SUM, "m6", plan.pin_x, plan.sum_y - half, plan.pin_x + TOP_STRAP, plan.sum_y + half)

    def draw(self):
        self.script.nofill(*self.plan.nofill)
        self.units()
        self.bottom_plates()
        self.buses()
        self.top_plates()
        self.dummy_ties()
        self.guard_ring()
        self.pins()


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def caparray_box(part):
    """Drawn bounding box (left, bottom, right, top) in um."""
    return Plan(part).bounds


def caparray_tcl(part, source, kit_name, profile="worst_load"):
    if sorted(part.get("ports", [])) != sorted([SUM, *BOTTOM_NETS]):
        raise LayoutError(f"caparray: ports must be {SUM} and {', '.join(BOTTOM_NETS)}")
    drawing = Drawing(Plan(part))
    drawing.draw()
    return cell_script(part["cell"], source, kit_name, profile, drawing.cells,
                       [piece.line() for piece in drawing.pieces], drawing.script)
