# ==============================================================================
# reset_variants.py   Settle bench over reset-path variants
# ==============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from erdis import crossings

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = Path("designs/worst_load/integrator.spice")
CONFIG  = Path("signoff/integrator.toml")
STUDY   = Path("signoff/crossings.toml")
COPIED  = ("designs/worst_load", "benches/worst_load", "signoff")
OUTPUT  = ROOT / "build" / "reset_variants"
CORNERS = "ff_cold,ff_hot_low"
ROWS    = ("settling", "settling_full", "droop")

# Name, kind, width and length of each device on the path, um. Kinds: a single
# switch, the series pair, and the pair with its middle node clamped while off
# to AGND or to the divider's mid node of the agnd cell.
VARIANTS = (
    ("single_w3.72", "single", 3.72, 0.13),
    ("single_l0.5", "single", 3.72, 0.5),
    ("single_l1", "single", 3.72, 1.0),
    ("single_w1", "single", 1.0, 0.13),
    ("single_w0.5", "single", 0.5, 0.13),
    ("clamp_agnd", "agnd", 3.72, 0.13),
    ("clamp_mid_w1", "mid", 1.0, 0.13),
    ("pair_w2", "pair", 2.0, 0.13),
    ("pair_w2.98", "pair", 2.98, 0.13),
    ("pair_w3.72", "pair", 3.72, 0.13),
    ("pair_w4.65", "pair", 4.65, 0.13),
    ("pair_w7.26", "pair", 7.26, 0.13),
)

PATH = re.compile(r"^Xmsw(\d) SUM (rst\d) (r\d) VSS sg13_lv_nmos w=\S+ l=\S+ ng=1\n"
                  r"Xmdm\d SUM (dum\d) SUM VSS sg13_lv_nmos w=\S+ l=\S+ ng=1$", re.MULTILINE)
SWITCHES = "switches VDDD VSS phi1 phi1d sel1 sel2 sel3 SUM OUT"


class VariantError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------

def replaced(text, old, new, count=1):
    if text.count(old) != count:
        raise VariantError(f"'{old}' occurs {text.count(old)} times, not {count}")
    return text.replace(old, new)


def variant_netlist(text, kind, width, length):
    """The integrator netlist with every reset path of one variant."""
    def path(match):
        group, gate, far, dummy = match.groups()
        middle = f"m{group}"
        size = f"w={width:g}u l={length:g}u ng=1"
        dummy_line = f"Xmdm{group} SUM {dummy} SUM VSS sg13_lv_nmos w={width / 2:g}u l={length:g}u ng=1"
        if kind == "single":
            return f"Xmsw{group} SUM {gate} {far} VSS sg13_lv_nmos {size}\n{dummy_line}"
        lines = [f"Xmsw{group} SUM {gate} {middle} VSS sg13_lv_nmos {size}",
                 f"Xmsr{group} {middle} {gate} {far} VSS sg13_lv_nmos {size}"]
        if kind in ("agnd", "mid"):
            lines.append(f"Xmcl{group} {middle} {gate}b CLAMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1")
        return "\n".join([*lines, dummy_line])

    edited, count = PATH.subn(path, text)
    if count != 4:
        raise VariantError(f"{count} reset paths found, not 4")
    if kind in ("agnd", "mid"):
        edited = replaced(edited, f".subckt {SWITCHES}\n", f".subckt {SWITCHES} CLAMP\n")
        clamp = "AGND" if kind == "agnd" else "agmid"
        edited = replaced(edited, "sel3 SUM OUT switches\n", f"sel3 SUM OUT {clamp} switches\n")
    if kind == "mid":
        edited = replaced(edited, ".subckt agnd VDDA VSS AGND\n", ".subckt agnd VDDA VSS AGND mid\n")
        edited = replaced(edited, "Xagnd VDDA VSS AGND agnd\n", "Xagnd VDDA VSS AGND agmid agnd\n")
    return edited


def variant_config(text, kind):
    if kind in ("agnd", "mid"):
        text = replaced(text, f'ports     = "{SWITCHES[9:]}"', f'ports     = "{SWITCHES[9:]} CLAMP"')
    if kind == "mid":
        text = replaced(text, 'ports     = "VDDA VSS AGND"', 'ports     = "VDDA VSS AGND mid"')
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(name, kind, width, length):
    folder = OUTPUT / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part)
    (folder / NETLIST).write_text(variant_netlist((ROOT / NETLIST).read_text(), kind, width, length))
    (folder / CONFIG).write_text(variant_config((ROOT / CONFIG).read_text(), kind))
    if kind != "single":
        # The settle bench reads the far node of the switch on SUM, a pair's middle node.
        deck = folder / "benches/worst_load/settle.sp"
        text = deck.read_text()
        for group in range(4):
            text = text.replace(f"v(xdut.xswitches.r{group})", f"v(xdut.xswitches.m{group})")
        deck.write_text(text)
    return folder


def simulate(folder, corners):
    command = ["signoff", "sim", str(STUDY), "settle", "--corner", corners, "--schematic", "-j", "1",
               "--out", "build/run"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    # signoff sim exits with 1 where a row misses, which a variant may do.
    if result.returncode not in (0, 1):
        raise VariantError(f"{folder.name}: signoff sim exited with {result.returncode}, see {folder / 'sim.log'}")
    values, _ = crossings.read_values(folder / "build" / "run" / "spec" / "values.csv")
    figures = {}
    for row in ROWS:
        for corner in corners.split(","):
            if corner not in values.get(row, {}):
                raise VariantError(f"{folder.name}: no {row} at {corner}")
            figures[row, corner] = max(values[row][corner])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settle bench over reset-path variants")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--only", help="variant names, with commas between them")
    args = parser.parse_args(argv)
    chosen = [variant for variant in VARIANTS if not args.only or variant[0] in args.only.split(",")]
    if not chosen:
        raise SystemExit(f"no variant named {args.only}")
    folders = [prepare(*variant) for variant in chosen]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda folder: simulate(folder, args.corners), folders))

    corners = args.corners.split(",")
    print(f"{'variant':<14}" + "".join(f"  {row + ' ' + corner:>26}" for row in ROWS for corner in corners))
    for (name, *_), figures in zip(chosen, results):
        print(f"{name:<14}" + "".join(f"  {figures[row, corner]:>26.4g}" for row in ROWS for corner in corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
