#!/usr/bin/env python3
# ==============================================================================
# nofill.py   Fill exclusion over a summing node and its devices
# ==============================================================================

import argparse
import sys

import klayout.db as db

from nets import LAYERS, LayoutError, Nets, read, where

MARGIN = 1.0    # um of cover beyond each shape's bounding box

# The kit's Activ filler keeps 0.42 um from drawn Activ (AFil.c1) and 1.1 um
# from GatPoly and contacts; its GatPoly filler keeps 1.1 um from all three.
# Over the devices themselves no cover can be drawn, because Magic cuts the
# drawn Activ and GatPoly of a cell's instances with it, so the least of
# those distances around the drawn device layers counts as cover.
FEOL_KEEPOUT = 0.42

# Kit name, drawn layer, no-fill layer
METALS = (
    ("Metal1",    "metal1",    (8, 23)),
    ("Metal2",    "metal2",    (10, 23)),
    ("Metal3",    "metal3",    (30, 23)),
    ("Metal4",    "metal4",    (50, 23)),
    ("Metal5",    "metal5",    (67, 23)),
    ("TopMetal1", "topmetal1", (126, 23)),
    ("TopMetal2", "topmetal2", (134, 23)),
)
DEVICES = (
    ("Activ",     "activ",     (1, 23)),
    ("GatPoly",   "gatpoly",   (5, 23)),
)
PIN = 2         # pin purpose of each metal
METAL_TITLES = {title for title, _, _ in METALS}


def box_text(box):
    return f"{where(box.p1)} to {where(box.p2)}"


def layer_region(nets, pair, merged=True):
    region = db.Region(nets.cell.begin_shapes_rec(nets.layout.layer(*pair)))
    if not merged:
        region.merged_semantics = False
    return region


def drawn_box(layout, cell):
    """Bounding box of the cell's drawn layers, no-fill layers left out."""
    box = db.Box()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 23:
            box += cell.bbox(index)
    return box


def grown(region, margin, edge):
    """Bounding box of every polygon of the region, grown by the margin. With
    the cell's edge given, a side on that edge, where a pin is, grows no
    further; the level above carries the cover on."""
    boxes = db.Region()
    edge = edge or db.Box(-2 ** 30, -2 ** 30, 2 ** 30, 2 ** 30)
    for polygon in region.each():
        box = polygon.bbox()
        boxes.insert(db.Box(box.left if box.left <= edge.left else box.left - margin,
                            box.bottom if box.bottom <= edge.bottom else box.bottom - margin,
                            box.right if box.right >= edge.right else box.right + margin,
                            box.top if box.top >= edge.top else box.top + margin))
    return boxes


def shapes_on(nets, net_list):
    """Shapes that the cover must reach, as (kind, region), the MOS kinds
    apart, and the gates on the net."""
    net_shapes = {}
    for name in ("mim", "poly", *(drawn for _, drawn, _ in METALS)):
        net_shapes[name] = db.Region()
        for net in net_list:
            net_shapes[name] += nets.shapes(net, name)
        net_shapes[name].merged_semantics = False

    # MIM units and their bottom plates
    found = [("MIM", net_shapes["mim"])]
    found.append(("plate", layer_region(nets, LAYERS["metal5"], merged=False).overlapping(net_shapes["mim"])))

    # MOS with the gate on the net, each diffusion whole
    gates = nets.drawn("activ") & net_shapes["poly"]
    devices = [("diffusion", nets.drawn("activ").interacting(gates)),
               ("poly", net_shapes["poly"].merged().interacting(gates))]

    # Net metal and its pins, shape by shape
    for title, drawn, _ in METALS:
        pins = layer_region(nets, (LAYERS[drawn][0], PIN), merged=False).interacting(net_shapes[drawn])
        found += [(title, net_shapes[drawn]), (f"{title} pin", pins)]
    return found, devices, gates


def overlay_covers(path, cell_name):
    """No-fill layers of the cover GDS that the cell writer draws apart, in
    the cell's coordinates."""
    layout, cell = read(path, f"{cell_name}_nofill")
    covers = {}
    for title, _, pair in METALS + DEVICES:
        # Copied polygon by polygon, so the region outlives the layout it was read from
        covers[title] = db.Region(list(db.Region(cell.begin_shapes_rec(layout.layer(*pair))).each()))
    return covers


def check(gds, cell_name, sum_name, cover=None):
    """Uncovered pieces as (layer, area in um², box), layer by layer."""
    layout, cell = read(gds, cell_name)
    nets = Nets(layout, cell)
    net_list = nets.named(sum_name)
    print(f"cell {cell_name} of {gds}, net {sum_name}, cover {MARGIN:.3f} um beyond each shape"
          + (f", cover from {cover}" if cover else ""))

    covers = {title: layer_region(nets, pair) for title, _, pair in METALS + DEVICES}
    if cover:
        for title, region in overlay_covers(cover, cell_name).items():
            covers[title] = covers[title] + region
    if all(region.is_empty() for region in covers.values()):
        pairs = ", ".join(f"{number}/{datatype}" for _, _, (number, datatype) in METALS + DEVICES)
        raise LayoutError(f"no no-fill cover in {cell_name}, nothing on {pairs}")

    found, devices, gates = shapes_on(nets, net_list)
    counts = {kind: region.count() for kind, region in found + devices}
    metal = sum(counts[title] + counts[f"{title} pin"] for title, _, _ in METALS)
    print(f"found on {sum_name}: {counts['MIM']} MIM on {counts['plate']} plate shapes, "
          f"{gates.count()} gate in {counts['diffusion']} diffusion, {metal} metal and pin shapes")
    if not sum(counts.values()):
        raise LayoutError(f"no shape found on {sum_name}")

    # Protected area, on every metal and on Activ and GatPoly around MOS
    margin = round(MARGIN / layout.dbu)
    edge = drawn_box(layout, cell)
    everything, device_area = db.Region(), db.Region()
    for kind, region in found + devices:
        everything += grown(region, margin, edge if kind.split()[0] in METAL_TITLES else None)
    for _, region in devices:
        device_area += grown(region, margin, None)
    everything.merge()
    device_area.merge()

    print(f"protected area spans {box_text(everything.bbox())}")

    keepout = round(FEOL_KEEPOUT / layout.dbu)
    device_layers = (nets.drawn("activ") + nets.drawn("gatpoly") + nets.drawn("cont")).sized(keepout)
    misses = []
    checked = [(title, covers[title] + nets.drawn(drawn), everything) for title, drawn, _ in METALS]
    if not device_area.is_empty():
        checked += [(title, covers[title] + device_layers, device_area) for title, _, _ in DEVICES]
    for title, covered, required in checked:
        uncovered = required - covered
        pieces = sorted(uncovered.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        misses += [(title, polygon.area() * layout.dbu ** 2, polygon.bbox()) for polygon in pieces]
    return misses


def main():
    parser = argparse.ArgumentParser(description="Check the no-fill cover over a summing node and its devices.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--sum", required=True, help="net whose shapes the cover must reach")
    parser.add_argument("--cover", help="GDS of the cover drawn apart, with the cell CELL_nofill")
    args = parser.parse_args()
    try:
        misses = check(args.gds, args.cell, args.sum, args.cover)
    except LayoutError as error:
        print(f"no-fill: fail, {error}")
        return 1
    for title, area, box in misses:
        print(f"{title} uncovered, {area:.4f} um² within {box_text(box)}")
    if misses:
        layers = ", ".join(dict.fromkeys(title for title, _, _ in misses))
        print(f"no-fill: fail, {len(misses)} uncovered piece(s) on {layers}")
        return 1
    print("no-fill: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
