# ==============================================================================
# cli.py   Command line of Erdis
# ==============================================================================

import argparse
import sys

from erdis import kit, render, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erdis")
    commands = parser.add_subparsers(dest="command", required=True)

    render_command = commands.add_parser("render", help="render netlists, Tcl and benches")
    render_command.add_argument("sizing", help="sizing file, such as seed/ota.yaml")
    render_command.add_argument("--profile", default="worst_load")
    render_command.add_argument("--root", default=".", help="folder that receives designs/ and benches/")

    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            for path in render.render_design(args.sizing, args.root, args.profile):
                print(f"wrote {path}")
    except (render.RenderError, sizing.SizingError, kit.KitError) as error:
        print(f"erdis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
