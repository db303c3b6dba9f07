#!/usr/bin/env python3
# ==============================================================================
# guard_ring.py   Substrate guard ring around a summing node
# ==============================================================================

import argparse
import math
import sys

import klayout.db as db

from nets import LayoutError, Nets, common_step, read, um, where


def box_text(box):
    return f"{where(box.p1)} to {where(box.p2)}"


def sum_devices(nets, sum_nets):
    """Device shapes with a terminal on the summing nets, by kind."""
    mim = nets.drawn("mim")
    gates = (nets.drawn("gatpoly") - nets.drawn("polyres")) & nets.drawn("activ")
    kinds = {"MIM": db.Region(), "gate": db.Region(), "diffusion": db.Region()}
    for net in sum_nets:
        kinds["MIM"] += nets.shapes(net, "mim") + mim.overlapping(nets.shapes(net, "metal5"))
        kinds["gate"] += gates & nets.shapes(net, "poly")
        kinds["diffusion"] += nets.shapes(net, "diffusion")
    return {kind: region.merged() for kind, region in kinds.items()}


def rings(nets):
    """Every hole of a p+ substrate tap, smallest first, as (ring, hole)."""
    tap = (nets.drawn("activ") & nets.drawn("psd")) - nets.drawn("nwell") - nets.drawn("gatpoly")
    found = []
    for polygon in tap.merged().each():
        for index in range(polygon.holes()):
            found.append((polygon, db.Polygon(list(polygon.each_point_hole(index)))))
    return sorted(found, key=lambda pair: pair[1].area())


def contact_row(nets, ring, hole):
    """Contacts of the ring under Metal1, their pitch, and the row's breaks."""
    row = nets.drawn("cont").inside(db.Region(ring)).inside(nets.drawn("metal1"))
    if row.is_empty():
        return row, None, ["no contact under Metal1"]
    centres = [polygon.bbox().center() for polygon in row.each()]
    pitch = common_step([(point.x, point.y) for point in centres])
    if pitch is None:
        return row, None, ["a single contact"]

    # Each contact grows by half a pitch with cut corners (mode 1), so
    # neighbours whose edges are at most one pitch apart, diagonally too,
    # merge and a closed row becomes a loop around the hole.
    half = math.ceil(pitch / 2)
    loop = row.sized(half, half, 1).merged()
    for polygon in loop.each():
        if polygon.holes() and (db.Region(hole) - db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty():
            return row, pitch, []

    outline = db.Region(db.Polygon(list(ring.each_point_hull())))
    outside = db.Region(outline.bbox().enlarged(10, 10)) - outline
    crossing = (db.Region(ring) - loop).interacting(db.Region(hole).sized(1)).interacting(outside.sized(1))
    breaks = [f"gap near {where(piece.bbox().center())}" for piece in crossing.each()]
    return row, pitch, breaks or ["row does not close"]


def check(gds, cell_name, sum_name, ground_name):
    layout, cell = read(gds, cell_name)
    nets = Nets(layout, cell)
    sum_nets = nets.named(sum_name)
    ground = {net.cluster_id for net in nets.named(ground_name)}
    print(f"cell {cell_name} of {gds}, summing net {sum_name}, ground {ground_name}")

    devices = sum_devices(nets, sum_nets)
    print(f"devices on {sum_name}: " + ", ".join(f"{region.count()} {kind}" for kind, region in devices.items()))
    everything = db.Region()
    for region in devices.values():
        everything += region
    if everything.is_empty():
        raise LayoutError(f"no device has a terminal on {sum_name}")

    candidates = rings(nets)
    if not candidates:
        raise LayoutError(f"no closed p+ substrate ring in {cell_name}")
    enclosing = [number for number, (_, hole) in enumerate(candidates) if (everything - db.Region(hole)).is_empty()]
    if not enclosing:
        best = min(candidates, key=lambda pair: (everything - db.Region(pair[1])).count())
        outside = [f"{kind} at {where(polygon.bbox().center())}" for kind, region in devices.items()
                   for polygon in (region - db.Region(best[1])).each()]
        raise LayoutError(f"{len(outside)} device shape(s) on {sum_name} outside every substrate ring, "
                          f"{', '.join(outside[:3])}")
    ring, hole = candidates[enclosing[0]]
    print(f"ring {enclosing[0] + 1} of {len(candidates)}, the innermost around every {sum_name} device, "
          f"spans {box_text(ring.bbox())}")

    row, pitch, breaks = contact_row(nets, ring, hole)
    if breaks:
        raise LayoutError(f"ring contact row open: {', '.join(breaks)}")
    print(f"contact row closed, {row.count()} contacts at {um(pitch)} um pitch")

    tie = nets.probe("cont", next(row.each()).bbox().center())
    names = sorted(nets.names[tie.cluster_id]) if tie else []
    if tie is None or tie.cluster_id not in ground:
        found = f"labelled {', '.join(names)}" if names else "with no label"
        raise LayoutError(f"ring is on a net {found}, not on {ground_name}")
    print(f"ring tied to {ground_name}")


def main():
    parser = argparse.ArgumentParser(description="Check the substrate guard ring around a summing node.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--sum", required=True, help="net whose devices the ring must enclose")
    parser.add_argument("--ground", default="VSS", help="net the ring must be tied to")
    args = parser.parse_args()
    try:
        check(args.gds, args.cell, args.sum, args.ground)
    except LayoutError as error:
        print(f"guard ring: fail, {error}")
        return 1
    print("guard ring: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
