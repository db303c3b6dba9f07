#!/usr/bin/env python3
# ==============================================================================
# centroid.py   Common-centroid offsets of the MIM array groups
# ==============================================================================

import argparse
import math
import sys

import klayout.db as db

from nets import LayoutError, Nets, common_step, read, where


def units(gds, cell_name, groups, ground="VSS"):
    """Active MIM units as (group, box) in dbu, dummies on ground left out."""
    layout, cell = read(gds, cell_name)
    nets = Nets(layout, cell)
    found = []
    for polygon in nets.drawn("mim").each():
        centre = polygon.bbox().center()
        plate = nets.probe("metal5", centre)
        if plate is None:
            raise LayoutError(f"MIM unit at {where(centre)} has no Metal5 plate under its centre")
        names = sorted(nets.names[plate.cluster_id])
        if not names:
            raise LayoutError(f"plate of the unit at {where(centre)} reaches no labelled net")
        if len(names) > 1:
            raise LayoutError(f"plate of the unit at {where(centre)} joins {' and '.join(names)}")
        if names[0] == ground:
            continue
        if names[0] not in groups:
            raise LayoutError(f"unit at {where(centre)} is on {names[0]}, which is not a listed group")
        found.append((names[0], polygon.bbox()))
    return found, layout.dbu


def centroids(gds, cell_name, groups, ground="VSS"):
    """Group centroids, array centre and unit pitch, all in um."""
    found, dbu = units(gds, cell_name, groups, ground)
    if len(found) < 2:
        raise LayoutError(f"{len(found)} active unit(s) in {cell_name}, too few to measure a pitch")
    empty = [group for group in groups if not any(unit[0] == group for unit in found)]
    if empty:
        raise LayoutError(f"no units in group {', '.join(empty)}")

    pitch = common_step([(box.center().x, box.center().y) for _, box in found])
    if not pitch:
        raise LayoutError(f"MIM units of {cell_name} overlap, no pitch can be measured")
    extent = db.Box()
    for _, box in found:
        extent += box
    centre = ((extent.left + extent.right) / 2 * dbu, (extent.bottom + extent.top) / 2 * dbu)
    result = {}
    for group in groups:
        members = [((box.left + box.right) / 2, (box.bottom + box.top) / 2) for name, box in found if name == group]
        result[group] = {"units": len(members),
                         "x": sum(x for x, _ in members) / len(members) * dbu,
                         "y": sum(y for _, y in members) / len(members) * dbu}
    return {"centre": centre, "pitch": pitch * dbu, "groups": result}


def main():
    parser = argparse.ArgumentParser(description="Check the common-centroid offsets of a MIM array.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--groups", required=True, help="bottom-plate nets, comma separated")
    parser.add_argument("--ground", default="VSS", help="bottom-plate net of the dummies")
    parser.add_argument("--limit", type=float, default=0.25, help="largest offset in unit pitches")
    args = parser.parse_args()
    groups = args.groups.split(",")
    if not all(groups) or len(set(groups)) < len(groups) or not args.limit > 0:
        parser.error("groups must be distinct and non-empty, and the limit positive")

    try:
        measured = centroids(args.gds, args.cell, groups, args.ground)
    except LayoutError as error:
        print(f"centroid: fail, {error}")
        return 1
    pitch = measured["pitch"]
    centre_x, centre_y = measured["centre"]
    limit = args.limit * pitch
    print(f"cell {args.cell} of {args.gds}")
    print(f"array centre ({centre_x:.3f}, {centre_y:.3f}) um, unit pitch {pitch:.3f} um, "
          f"limit {args.limit:g} pitch = {limit:.3f} um")
    print(f"{'group':<10}{'units':>6}{'dx um':>10}{'dy um':>10}{'offset um':>12}")
    offsets = {}
    for group, entry in measured["groups"].items():
        dx, dy = entry["x"] - centre_x, entry["y"] - centre_y
        offsets[group] = math.hypot(dx, dy)
        print(f"{group:<10}{entry['units']:>6}{dx:>10.3f}{dy:>10.3f}{offsets[group]:>12.3f}")

    worst = max(groups, key=lambda group: offsets[group])
    print(f"worst group {worst}, {offsets[worst]:.3f} um = {offsets[worst] / pitch:.3f} pitch")
    if offsets[worst] > limit:
        over = [group for group in groups if offsets[group] > limit]
        print(f"centroid: fail, {', '.join(over)} over {limit:.3f} um")
        return 1
    print("centroid: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
