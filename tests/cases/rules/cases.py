#!/usr/bin/env python3
# ==============================================================================
# cases.py   Layout cases written for the layout check tests
# ==============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

RULES = Path(__file__).resolve().parents[3] / "rules"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "mim": (36, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
}
TEXT = {"metal1": (8, 25), "metal3": (30, 25), "metal4": (50, 25), "topmetal1": (126, 25)}
PIN = {"metal1": (8, 2), "metal3": (30, 2), "topmetal1": (126, 2)}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
NOFILL = 23

NETS = ("OUT", "b1", "b2", "b3", "refdrv", "VSS")

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

SIDE          = 4.0     # MIM side
SURROUND      = 0.6     # Metal5 plate beyond the MIM
TOP_INSET     = 0.2     # TopMetal1 inside the MIM
TRACK_STEP    = 0.88    # Metal4 track spacing under a row
TRACK_WIDTH   = 0.3
BUS_STEP      = 0.8     # Metal3 bus spacing at the left edge
BUS_WIDTH     = 0.3
VIA           = 0.2
CONTACT       = 0.16
CONTACT_PITCH = 0.34
RING_WIDTH    = 0.3
PSD_SURROUND  = 0.14
STRAP         = 1.0     # TopMetal1 row strap and spine width


class Drawing:
    def __init__(self, layout=None, cell=None, name="caparray"):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(name)
        self.layout, self.cell = layout, cell

    def box(self, layer, left, bottom, right, top, pair=None):
        index = self.layout.layer(*(pair or LAYERS[layer]))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))
        if layer in PIN:
            self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN[layer])

    def ring(self, left, bottom, right, top, width, layer):
        outer = db.Region(db.DBox(left - width / 2, bottom - width / 2, right + width / 2, top + width / 2)
                          .to_itype(self.layout.dbu))
        inner = db.Region(db.DBox(left + width / 2, bottom + width / 2, right - width / 2, top - width / 2)
                          .to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(outer - inner)

    def stack(self, x, y, lowest, highest):
        """Via and pad stack at one point between two metals of the list below."""
        order = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
                 "topvia1", "topmetal1"]
        for layer in order[order.index(lowest):order.index(highest) + 1]:
            self.square(layer, x, y, VIA if "via" in layer else 0.5)


# ------------------------------------------------------------------------------
# Synthetic array
# ------------------------------------------------------------------------------

def array(spec):
    """A MIM array of the given rows, top row first, in its guard rings."""
    pitch, spine = spec.get("pitch", 7.0), spec.get("spine", 2.0)
    rows = [row.split() for row in spec["rows"]]
    columns = len(rows[0])
    drawing = Drawing()

    def x_of(column):
        return column * pitch + (spine if column >= columns // 2 else 0.0)

    plate = SIDE / 2 + SURROUND
    left_plate = -plate
    bus_x = {net: left_plate - 1.0 - k * BUS_STEP for k, net in enumerate(NETS)}
    track_offset = {net: (k - (len(NETS) - 1) / 2) * TRACK_STEP for k, net in enumerate(NETS)}
    spine_x = x_of(columns // 2 - 1) + (pitch + spine) / 2
    right = x_of(columns - 1) + plate
    bottom_row = -plate

    # Units, tracks and straps
    active_rows = []
    for number, row in enumerate(rows):
        y = (len(rows) - 1 - number) * pitch
        for net in NETS:
            track_y = y + track_offset[net]
            drawing.box("metal4", bus_x[net] - VIA, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
            drawing.square("via3", bus_x[net], track_y, VIA)
        active = [x_of(column) for column, net in enumerate(row) if net not in (".", "VSS")]
        for column, net in enumerate(row):
            if net == ".":
                continue
            x = x_of(column)
            drawing.square("mim", x, y, SIDE)
            drawing.square("metal5", x, y, SIDE + 2 * SURROUND)
            drawing.square("topmetal1", x, y, SIDE - 2 * TOP_INSET)
            drawing.square("vmim", x, y, 0.4)
            drawing.square("via4", x - SIDE / 2 - SURROUND / 2, y + track_offset[net], VIA)
        if active:
            active_rows.append(y)
            drawing.box("topmetal1", min(active + [spine_x]), y - STRAP / 2, max(active + [spine_x]), y + STRAP / 2)

    # Buses, spine and labels
    top_y = (len(rows) - 1) * pitch + plate
    bus_bottom = bottom_row - 1.0
    extent = [min(bus_x.values()) - BUS_WIDTH, bus_bottom, right, top_y + 1.0]
    rings = spec.get("rings", [])
    for net in NETS:
        ties = [ring_box(extent, ring)[1] for ring in rings if ring.get("tie", "VSS") == net]
        low = min([bus_bottom] + ties)
        drawing.box("metal3", bus_x[net] - BUS_WIDTH / 2, low, bus_x[net] + BUS_WIDTH / 2, top_y)
        if net not in spec.get("unlabelled", []):
            drawing.label("metal3", net, bus_x[net], bus_bottom + 0.2)
    spine_top = top_y + 0.5
    if spec.get("outside"):
        outermost = max((ring_box(extent, ring) for ring in rings), key=lambda box: box[3])
        stray_y = outermost[3] + 3.0 + SIDE / 2
        drawing.square("mim", spine_x, stray_y, SIDE)
        drawing.square("metal5", spine_x, stray_y, SIDE + 2 * SURROUND)
        drawing.square("topmetal1", spine_x, stray_y, SIDE - 2 * TOP_INSET)
        drawing.square("vmim", spine_x, stray_y, 0.4)
        spine_top = stray_y
    drawing.box("topmetal1", spine_x - STRAP / 2, min(active_rows), spine_x + STRAP / 2, spine_top)
    if "SUM" not in spec.get("unlabelled", []):
        drawing.label("topmetal1", "SUM", spine_x, spine_top - 0.3)

    # Guard rings
    for ring in rings:
        left, bottom, right_edge, top = ring_box(extent, ring)
        guard_ring(drawing, left, bottom, right_edge, top, ring)
        tie = ring.get("tie", "VSS")
        drawing.square("via1", bus_x[tie], bottom, VIA)
        drawing.square("metal2", bus_x[tie], bottom, 0.5)
        drawing.square("via2", bus_x[tie], bottom, VIA)

    # Small floating rings beside the array, around nothing on SUM
    for left, bottom in spec.get("small_rings", []):
        side = 6 * CONTACT_PITCH
        guard_ring(drawing, left, bottom, left + side, bottom + side, {})
    return drawing


def ring_box(extent, ring):
    """Ring centre line, margin beyond the extent, sides whole contact pitches."""
    margin = ring.get("margin", 3.0)
    left, bottom = extent[0] - margin, extent[1] - margin
    steps_x = math.ceil((extent[2] + margin - left) / CONTACT_PITCH)
    steps_y = math.ceil((extent[3] + margin - bottom) / CONTACT_PITCH)
    return left, bottom, left + steps_x * CONTACT_PITCH, bottom + steps_y * CONTACT_PITCH


def guard_ring(drawing, left, bottom, right, top, ring):
    """p+ tap ring with one contact every pitch, counted from the lower left
    corner along the bottom side."""
    drawing.ring(left, bottom, right, top, RING_WIDTH, "activ")
    drawing.ring(left, bottom, right, top, RING_WIDTH + 2 * PSD_SURROUND, "psd")
    drawing.ring(left, bottom, right, top, RING_WIDTH, "metal1")
    steps_x = round((right - left) / CONTACT_PITCH)
    steps_y = round((top - bottom) / CONTACT_PITCH)
    points = [(left + k * CONTACT_PITCH, bottom) for k in range(steps_x)]
    points += [(right, bottom + k * CONTACT_PITCH) for k in range(steps_y)]
    points += [(right - k * CONTACT_PITCH, top) for k in range(steps_x)]
    points += [(left, top - k * CONTACT_PITCH) for k in range(steps_y)]
    shift = dict([ring["shift"]]) if "shift" in ring else {}
    for index, (x, y) in enumerate(points):
        if index == ring.get("drop"):
            continue
        drawing.square("cont", x + shift.get(index, 0.0), y, CONTACT)
    if ring.get("open"):
        cut = db.Region(db.DBox(right - 1.0, (bottom + top) / 2 - 0.5, right + 1.0, (bottom + top) / 2 + 0.5)
                        .to_itype(drawing.layout.dbu))
        for layer in ("activ", "psd", "metal1", "cont"):
            shapes = drawing.cell.shapes(drawing.layout.layer(*LAYERS[layer]))
            remaining = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(remaining)


# ------------------------------------------------------------------------------
# Synthetic transistor
# ------------------------------------------------------------------------------

def transistor():
    """One NMOS finger whose gate is labelled SUM on Metal1."""
    drawing = Drawing(name="mos")
    drawing.box("activ", 0.0, 0.0, 2.0, 1.0)
    drawing.box("nsd", -0.2, -0.2, 2.2, 1.2)
    drawing.box("gatpoly", 0.9, -0.4, 1.1, 1.8)
    drawing.box("gatpoly", 0.8, 1.4, 1.2, 1.8)
    drawing.box("metal1", 0.8, 1.4, 1.2, 1.8)
    drawing.square("cont", 1.0, 1.6, CONTACT)
    drawing.label("metal1", "SUM", 1.0, 1.6)
    for x in (0.4, 1.6):
        drawing.square("cont", x, 0.5, CONTACT)
        drawing.square("metal1", x, 0.5, 0.4)
    return drawing


# ------------------------------------------------------------------------------
# Edits of a real layout
# ------------------------------------------------------------------------------

def substrate_ring(layout, cell):
    def drawn(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    tap = (drawn("activ") & drawn("psd")) - drawn("gatpoly")
    rings = [polygon for polygon in tap.each() if polygon.holes()]
    if not rings:
        sys.exit("no substrate ring to edit")
    return min(rings, key=lambda polygon: polygon.bbox().area())


def drop_ring_contact(layout, cell, _):
    """Remove the ring contact nearest the middle of its bottom side."""
    ring = substrate_ring(layout, cell)
    target = db.Point(ring.bbox().center().x, ring.bbox().bottom)
    shapes = cell.shapes(layout.layer(*LAYERS["cont"]))
    inside = [shape for shape in shapes.each() if ring.inside(shape.bbox().center())]
    nearest = min(inside, key=lambda shape: shape.bbox().center().distance(target))
    print(f"removed contact at {nearest.bbox().center()}")
    shapes.erase(nearest)


def drop_ring_tie(layout, cell, _):
    """Remove every Via1 over the ring, which leaves it on Metal1 alone."""
    ring = db.Region(substrate_ring(layout, cell))
    shapes = cell.shapes(layout.layer(*LAYERS["via1"]))
    doomed = [shape for shape in shapes.each() if not (db.Region(shape.bbox()) & ring).is_empty()]
    if not doomed:
        sys.exit("no Via1 over the ring")
    for shape in doomed:
        shapes.erase(shape)


def diffusion_under(layout, cell, name):
    """n+ diffusion with a contact and via stack under the label of that net."""
    for layer, pair in TEXT.items():
        index = layout.find_layer(*pair)
        texts = [shape for shape in cell.shapes(index).each(db.Shapes.STexts)] if index is not None else []
        for shape in texts:
            if shape.text_string == name:
                point = shape.text_dpos
                drawing = Drawing(layout, cell)
                drawing.stack(point.x, point.y, "metal1", layer)
                drawing.square("cont", point.x, point.y, CONTACT)
                drawing.square("activ", point.x, point.y, 0.6)
                drawing.square("nsd", point.x, point.y, 0.9)
                return
    sys.exit(f"no label {name}")


def drop_label(layout, cell, name):
    """Remove every text of that name."""
    removed = 0
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in [shape for shape in shapes.each(db.Shapes.STexts) if shape.text_string == name]:
            shapes.erase(shape)
            removed += 1
    if not removed:
        sys.exit(f"no label {name}")


def swap_edge(layout, cell, pair):
    """Swap the Via4 drops of a unit of group A and a unit of group B on the
    edge of the active array, the two farthest apart."""
    sys.path.insert(0, str(RULES))
    import nets

    groups = pair.split(",")
    connectivity = nets.Nets(layout, cell)
    plates = connectivity.drawn("metal5")
    units = []
    for polygon in connectivity.drawn("mim").each():
        centre = polygon.bbox().center()
        names = connectivity.names[connectivity.probe("metal5", centre).cluster_id]
        if names and "VSS" not in names:
            units.append((sorted(names)[0], centre))
    xs = {point.x for _, point in units}
    ys = {point.y for _, point in units}

    def on_edge(point):
        return point.x in (min(xs), max(xs)) or point.y in (min(ys), max(ys))

    firsts = [point for name, point in units if name == groups[0]]
    seconds = [point for name, point in units if name == groups[1] and on_edge(point)]
    if not firsts or not seconds:
        sys.exit(f"no unit of {groups[0]}, or none of {groups[1]} on the edge")
    first, second = max(((a, b) for a in firsts for b in seconds), key=lambda pair: pair[0].distance(pair[1]))
    shapes = cell.shapes(layout.layer(*LAYERS["via4"]))

    def drops(point):
        plate = plates.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        found = [shape for shape in shapes.each() if plate.covering(db.Region(shape.bbox())).count()]
        heights = {shape.bbox().center().y for shape in found}
        if not found or len(heights) != 1:
            sys.exit(f"unit at {point} has {len(found)} Via4 drops on {len(heights)} tracks")
        return found, heights.pop() - point.y

    first_drops, first_offset = drops(first)
    second_drops, second_offset = drops(second)
    for shape in first_drops:
        shape.transform(db.Trans(0, second_offset - first_offset))
    for shape in second_drops:
        shape.transform(db.Trans(0, first_offset - second_offset))
    print(f"swapped {groups[0]} at {first} with {groups[1]} at {second}")


def cover(layout, cell, argument):
    """No-fill cover as Magic writes it: one box over everything on a net,
    grown by the margin and cut back on one side, with holes where the cell's
    own shapes are. Any cover the cell already has is removed first."""
    sys.path.insert(0, str(RULES))
    import nets

    spec = json.loads(argument)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == NOFILL:
            cell.shapes(index).clear()
    layers = spec.get("layers", METALS)
    if not layers:
        return

    # Net shapes, MIM plates and whole diffusions under its gates
    connectivity = nets.Nets(layout, cell)
    reach, capacitors, gates = db.Region(), db.Region(), db.Region()
    for net in connectivity.named(spec["net"]):
        for name in ("poly", *METALS):
            reach += connectivity.shapes(net, name)
        capacitors += connectivity.shapes(net, "mim")
        gates += connectivity.shapes(net, "poly") & connectivity.drawn("activ")
    reach += capacitors + connectivity.drawn("metal5").overlapping(capacitors)
    reach += connectivity.drawn("activ").interacting(gates)

    margin = round(spec.get("margin", 1.0) / layout.dbu)
    box = reach.bbox().enlarged(margin, margin)
    side, amount = spec.get("cut", [None, 0.0])
    cut = round(amount / layout.dbu)
    box = db.Box(box.left + cut * (side == "left"), box.bottom + cut * (side == "bottom"),
                 box.right - cut * (side == "right"), box.top - cut * (side == "top"))
    for name in layers:
        number = nets.LAYERS[name][0]
        cell.shapes(layout.layer(number, NOFILL)).insert(db.Region(box) - connectivity.drawn(name))


EDITS = {"drop-ring-contact": drop_ring_contact, "drop-ring-tie": drop_ring_tie,
         "diffusion-under": diffusion_under, "drop-label": drop_label, "swap-edge": swap_edge,
         "cover": cover}


def main():
    parser = argparse.ArgumentParser(description="Write a layout case for the check tests.")
    commands = parser.add_subparsers(dest="command", required=True)
    synthetic = commands.add_parser("array")
    synthetic.add_argument("spec", help="JSON description of the array")
    synthetic.add_argument("output")
    commands.add_parser("mos").add_argument("output")
    edit = commands.add_parser("edit")
    edit.add_argument("operation", choices=sorted(EDITS))
    edit.add_argument("source")
    edit.add_argument("cell")
    edit.add_argument("output")
    edit.add_argument("argument", nargs="?")
    args = parser.parse_args()

    if args.command == "array":
        with open(args.spec) as handle:
            drawing = array(json.load(handle))
        drawing.layout.write(args.output)
        return
    if args.command == "mos":
        transistor().layout.write(args.output)
        return
    layout = db.Layout()
    layout.read(args.source)
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"no cell {args.cell}")
    cell.flatten(True)
    EDITS[args.operation](layout, cell, args.argument)
    layout.write(args.output)


if __name__ == "__main__":
    main()
