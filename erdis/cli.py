# ==============================================================================
# cli.py   Command line of Erdis
# ==============================================================================

import argparse
import sys

from erdis import characterise, compare, crossings, kit, plot, profile, render, runner, size, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erdis")
    commands = parser.add_subparsers(dest="command", required=True)

    render_command = commands.add_parser("render", help="render netlists, Tcl and benches")
    render_command.add_argument("sizing", help="sizing file, such as designs/worst_load/sizing.yaml")
    render_command.add_argument("--profile", default="worst_load")
    render_command.add_argument("--root", default=".", help="folder that receives designs/ and benches/")
    render_command.add_argument("--base", default=".", help="folder that the sizing path is relative to")

    characterise_command = commands.add_parser("characterise", help="gm/ID tables of the MOS devices")
    characterise_command.add_argument("--corner", action="append", help="a MOS corner, repeatable (default: all)")
    characterise_command.add_argument("--device", action="append", help="a MOS device, repeatable (default: both)")
    characterise_command.add_argument("--length", action="append", type=float, help="an L in um, repeatable")
    characterise_command.add_argument("--workers", type=int, default=None, help="parallel runs (default: the cores)")
    characterise_command.add_argument("--root", default="build", help="folder that receives gmid/ and runs/")

    size_command = commands.add_parser("size", help="size the integrator for a sensor profile")
    size_command.add_argument("profile", help="profile name, such as worst_load")
    size_command.add_argument("--root", default=".", help="folder that receives designs/PROFILE/sizing.yaml")
    size_command.add_argument("--tables", default="build", help="folder that holds gmid/")
    size_command.add_argument("--annotation", default=None,
                              help="annotation of the drawn cells (default: designs/PROFILE/annotation.yaml)")

    array_command = commands.add_parser("array", help="draw and extract the candidate capacitor arrays")
    array_command.add_argument("profile", help="profile name, such as worst_load")
    array_command.add_argument("--root", default="build", help="folder that receives array/PROFILE/")
    array_command.add_argument("--tables", default="build", help="folder that holds gmid/")

    compare_command = commands.add_parser("compare", help="predicted figures against ngspice")
    compare_command.add_argument("profile", help="profile name, such as worst_load")
    compare_command.add_argument("--root", default="build", help="folder that receives runs/compare/")
    compare_command.add_argument("--tables", default="build", help="folder that holds gmid/")
    compare_command.add_argument("--workers", type=int, default=None, help="parallel runs (default: the cores)")

    plot_command = commands.add_parser("plot", help="PNG charts of the gm/ID tables")
    plot_command.add_argument("--root", default="build", help="folder that holds gmid/")

    crossings_command = commands.add_parser("crossings", help="benches at the sign-off corners and crossings")
    crossings_command.add_argument("--jobs", type=int, default=None, help="parallel runs (default: the cores)")
    crossings_command.add_argument("--label", default=None,
                                   help="name of the run and its table (default: the short commit)")
    crossings_command.add_argument("--table", default=None, help="table file (default: doc/crossings_LABEL.rst)")

    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            for path in render.render_design(args.sizing, args.root, args.profile, args.base):
                print(f"wrote {path}")
        elif args.command == "characterise":
            paths = characterise.characterise(
                args.root,
                corners=args.corner or tuple(kit.MOS_CORNERS),
                devices=args.device or kit.TRANSISTORS,
                lengths=args.length or characterise.LENGTHS_UM,
                workers=args.workers)
            for path in paths:
                print(f"wrote {path}")
        elif args.command == "size":
            path = size.size_profile(args.profile, args.root, args.tables, annotation=args.annotation)
            print(f"wrote {path}")
            predicted = sizing.load(path)["predicted"]
            listed = [name for name in predicted if name.startswith(("sensitivity_", "area_"))]
            for name in size.BUDGET_LINES + ["gain_budget_gain_db"] + listed:
                entry = predicted[name]
                print(f"  {name:<30}{entry['value']:10.3f} {entry['unit']:<4} {entry['equation']}")
            plan = sizing.load(path)["floorplan"]
            print(f"  floorplan {plan['box_um'][0]:.2f} x {plan['box_um'][1]:.2f} um")
            for name, place in plan["cells"].items():
                print(f"    {name:<10} at ({place['x']:7.2f}, {place['y']:7.2f}), {place['w']:.2f} x {place['h']:.2f} um"
                      + (", mirrored" if place["mirrored"] else ""))
        elif args.command == "array":
            from erdis import array_wiring
            print(f"wrote {array_wiring.study(args.profile, args.root, args.tables)}")
        elif args.command == "compare":
            table = compare.compare(args.profile, args.root, args.tables, args.workers)
            if compare.report(table, sys.stdout):
                return 1
        elif args.command == "plot":
            for path in plot.plot_all(args.root):
                print(f"wrote {path}")
        elif args.command == "crossings":
            label = args.label or crossings.git(".", "rev-parse", "--short", "HEAD")
            print(f"wrote {crossings.study(label, args.jobs, args.table)}")
    except (render.RenderError, sizing.SizingError, kit.KitError, runner.RunError,
            characterise.TableError, profile.ProfileError, size.SizeError, compare.CompareError,
            crossings.CrossingError) as error:
        print(f"erdis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
