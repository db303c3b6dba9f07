# ==============================================================================
# wiring.py   Capacitance on SUM beyond the MIM plate terms
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from erdis import kit, sizing

MIM       = "cap_cmim"
SUM       = "SUM"
OUT       = "OUT"
LISTED    = ("OUT", "b1", "b2", "b3", "refdrv", "VSS")
GROUND    = ("0", "gnd")
PIECE     = "__"            # signoff extract names a net's pieces NET__PIECE
SIZING    = "designs/worst_load/sizing.yaml"

# A drawn unit may differ from the sized one by Magic's grid (9.075 um is
# drawn as 9.08 um); the LVS tolerance is used.
UNIT_TOLERANCE = 0.01

SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class WiringError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit model
# ------------------------------------------------------------------------------

def model_densities(folder=None):
    """Plate and perimeter densities of cap_cmim at tt, in fF/um2 and fF/um.

    The kit's cmim_core takes w and l in um (w/sf), so CJ is in F/um2 and
    CJSW in F/um although both read like SI values.
    """
    try:
        folder = Path(folder) if folder else kit.model_dir()
        corners = (folder / "cornerCAP.lib").read_text()
        models = (folder / "capacitors_mod.lib").read_text()
    except (OSError, kit.KitError) as error:
        raise WiringError(f"cannot read the kit's capacitor models: {error}") from None
    section = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    area = section and re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", section[1], re.IGNORECASE | re.MULTILINE)
    core = re.search(r"^\.model\s+cmim_core\s+c\s*\(([^)]*)\)", models, re.IGNORECASE | re.MULTILINE)
    edge = core and re.search(r"\bcjsw\s*=\s*(\S+)", core[1], re.IGNORECASE)
    values = [number(match[1]) if match else None for match in (area, edge)]
    if None in values:
        raise WiringError(f"{folder}: no plain cap_carea in cap_typ or CJSW in cmim_core")
    return values[0] * 1e15, values[1] * 1e15


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float
    count: int
    line: int


@dataclass
class Netlist:
    path: Path
    ports: list = field(default_factory=list)
    units: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)


def number(word):
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match[1]) * SCALES[(match[2] or "").lower()]


def logical_lines(text, path):
    """Lines with their continuations joined, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path}: line {index}: a continuation with nothing to continue")
            lines[-1][1].append(line[1:])
        elif line and not line.startswith("*"):
            lines.append((index, [line]))
    return [(index, " ".join(parts)) for index, parts in lines]


def words_of(line):
    # Magic ends a floating node's capacitor with '**FLOATING', with or without '$'.
    words = []
    for word in line.split():
        if word.startswith(("$", ";", "**")):
            break
        words.append(word)
    return words


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: cannot read: {error.strerror or error}") from None
    netlist, state = Netlist(path), "outside"

    def node(name):
        return netlist.nodes.setdefault(name.lower(), name)

    def refuse(index, line, why):
        raise WiringError(f"{path}: line {index}: {why}: {line[:100]}")

    for index, line in logical_lines(text, path):
        words = words_of(line)
        if not words:
            continue
        head = words[0].lower()

        # Cards
        if head.startswith("."):
            if head == ".subckt" and state != "outside":
                refuse(index, line, "a second subcircuit (the netlist must be flat)")
            elif head == ".subckt" and len(words) >= 2:
                netlist.ports = [node(word) for word in words[2:]]
                state = "inside"
            elif head == ".ends" and state == "inside":
                state = "ended"
            elif head == ".end" or head == ".global":
                pass
            else:
                refuse(index, line, "a card that is not read")
            continue
        if state == "ended":
            refuse(index, line, "an element after .ends")

        # Capacitors and wire resistors
        if head[0] in "cr":
            value = number(words[3]) if len(words) == 4 else None
            if value is None:
                refuse(index, line, "not NAME NODE NODE VALUE")
            a, b = node(words[1]), node(words[2])
            # A resistor to node 0 (signoff's Rfloat and Rsubstrate) gives a net
            # its DC path in ngspice and joins no pieces.
            if head[0] == "c":
                netlist.capacitors.append((a, b, value * 1e15, index))
            elif a.lower() not in GROUND and b.lower() not in GROUND:
                netlist.wires.append((a, b, index))
            continue

        # Devices
        if head[0] != "x":
            refuse(index, line, "no element that is read (X, C or R)")
        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        if first < 3 or any("=" not in word for word in words[first:]):
            refuse(index, line, "not NAME NODES MODEL KEY=VALUE")
        nodes = [node(word) for word in words[1:first - 1]]
        if words[first - 1].lower() != MIM:
            continue
        values = dict(word.lower().split("=", 1) for word in words[first:])
        w_m, l_m = number(values.get("w", "")), number(values.get("l", ""))
        count = number(values.get("m", "1"))
        if len(nodes) != 2 or not w_m or not l_m or w_m <= 0 or l_m <= 0:
            refuse(index, line, f"a {MIM} needs two nodes and positive w and l")
        if count is None or count < 1 or count != int(count):
            refuse(index, line, f"a {MIM} multiplier must be a whole number")
        netlist.units.append(Unit(words[0], *nodes, w_m * 1e6, l_m * 1e6, int(count), index))
    if state == "inside":
        raise WiringError(f"{path}: .subckt without .ends")
    return netlist


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def place(netlist):
    """{node: net}. Resistors join a net's pieces; each group holds exactly one plain net name."""
    parent = {key: key for key in netlist.nodes}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for a, b, _ in netlist.wires:
        parent[root(a.lower())] = root(b.lower())
    groups = defaultdict(list)
    for key in netlist.nodes:
        groups[root(key)].append(netlist.nodes[key])

    net_of = {}
    for members in groups.values():
        named = sorted(name for name in members if PIECE not in name)
        if len(named) > 1:
            raise WiringError(f"{netlist.path}: resistors join the nets {', '.join(named)}")
        if not named:
            raise WiringError(f"{netlist.path}: node {min(members)} is wired to no named net")
        for name in members:
            stem = name.split(PIECE, 1)[0]
            if PIECE in name and stem.lower() != named[0].lower():
                raise WiringError(f"{netlist.path}: node {name} is wired to {named[0]}")
            net_of[name] = named[0]
    return net_of


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def wiring(path, sum_net=SUM, unit=None, densities=None, out_net=OUT, plates=True, joined=()):
    """Capacitance between SUM and every other net beyond the cap_cmim plate terms, in fF.

    unit is the sized (w, l) in um that every unit on SUM must be. densities
    is (plate fF/um2, perimeter fF/um), the kit's tt values unless given.
    Without plates a cell may hold no unit on SUM. joined names nets that
    sit at OUT through a resistor while the charge is integrated, so their
    capacitance to SUM adds to SUM-to-OUT.
    """
    netlist = read_netlist(path)
    net_of = place(netlist)
    nets = {net.lower(): net for net in net_of.values()}
    if sum_net.lower() not in nets:
        raise WiringError(f"{path}: no net {sum_net}")
    if out_net.lower() not in nets:
        raise WiringError(f"{path}: no net {out_net}")
    sum_net, out_net = nets[sum_net.lower()], nets[out_net.lower()]
    missing = [name for name in joined if name.lower() not in nets]
    if missing:
        raise WiringError(f"{path}: no net {', '.join(missing)}")
    joined = [nets[name.lower()] for name in joined]
    if sum_net in joined or out_net in joined:
        raise WiringError(f"{path}: {sum_net} and {out_net} cannot be joined to {out_net}")
    plate_density, edge_density = densities or model_densities()

    rows = defaultdict(lambda: {"units": 0, "plate_ff": 0.0, "perimeter_ff": 0.0, "wiring_ff": 0.0})

    # Units on SUM
    for one in netlist.units:
        top, bottom = net_of[one.top], net_of[one.bottom]
        if sum_net not in (top, bottom):
            continue
        if top == bottom:
            raise WiringError(f"{path}: line {one.line}: {one.name} has both plates on {sum_net}")
        if bottom == sum_net:
            raise WiringError(f"{path}: line {one.line}: {one.name} has {sum_net} on its bottom plate")
        if unit and any(abs(drawn / sized - 1) > UNIT_TOLERANCE for drawn, sized in zip((one.w_um, one.l_um), unit)):
            raise WiringError(f"{path}: line {one.line}: {one.name} is {one.w_um:g} x {one.l_um:g} um, "
                              f"not the sized unit of {unit[0]:g} x {unit[1]:g} um")
        row = rows[bottom]
        row["units"] += one.count
        row["plate_ff"] += one.count * plate_density * one.w_um * one.l_um
        row["perimeter_ff"] += one.count * edge_density * 2 * (one.w_um + one.l_um)
    if not rows and plates:
        raise WiringError(f"{path}: no {MIM} has its top plate on {sum_net}")

    # Extracted capacitors on SUM
    for a, b, femtofarads, _ in netlist.capacitors:
        a, b = net_of[a], net_of[b]
        if a != b and sum_net in (a, b):
            rows[b if a == sum_net else a]["wiring_ff"] += femtofarads

    # Listed nets first, then the rest by size
    listed = [nets[name.lower()] for name in LISTED if name.lower() in nets and nets[name.lower()] != sum_net]
    listed += [name for name in joined if name not in listed]
    rest = sorted((name for name in rows if name not in listed),
                  key=lambda name: (-rows[name]["perimeter_ff"] - rows[name]["wiring_ff"], name))
    ordered = {name: dict(rows[name]) for name in [*listed, *rest]}
    for row in ordered.values():
        row["beyond_ff"] = row["perimeter_ff"] + row["wiring_ff"]
        row["per_unit_ff"] = row["beyond_ff"] / row["units"] if row["units"] else None
    others = [row for name, row in ordered.items() if name != out_net and name not in joined]
    return {"netlist": str(path), "sum": sum_net, "out": out_net, "joined": joined,
            "plate_ff_um2": plate_density, "edge_ff_um": edge_density, "unit_um": unit,
            "nets": ordered,
            "out_beyond_ff": ordered[out_net]["beyond_ff"] + sum(ordered[name]["beyond_ff"] for name in joined),
            "others_beyond_ff": sum(row["beyond_ff"] for row in others),
            "others_wiring_ff": sum(row["wiring_ff"] for row in others)}


def sized_unit(path):
    try:
        entry = sizing.load(path)["integrator"]["cf_unit"]
        unit = (float(entry["w"]), float(entry["l"]))
    except sizing.SizingError as error:
        raise WiringError(str(error)) from None
    except (KeyError, TypeError, ValueError):
        raise WiringError(f"{path}: no integrator.cf_unit with w and l") from None
    if min(unit) <= 0:
        raise WiringError(f"{path}: the cf_unit size is not positive")
    return unit


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    sum_net, out_net, unit = result["sum"], result["out"], result["unit_um"]
    width = max(len(name) for name in [*result["nets"], "net"]) + 2
    lines = [f"{sum_net} of {result['netlist']}",
             f"{MIM} at tt: {result['plate_ff_um2']:g} fF/um2 plate, {result['edge_ff_um']:g} fF/um perimeter"
             + (f", unit {unit[0]:g} x {unit[1]:g} um" if unit else ""),
             "",
             f"{'net':<{width}}{'units':>6}{'plate_fF':>12}{'perimeter_fF':>14}{'wiring_fF':>12}"
             f"{'beyond_fF':>12}{'per_unit_fF':>13}"]
    for name, row in result["nets"].items():
        per_unit = f"{row['per_unit_ff']:.4f}" if row["per_unit_ff"] is not None else "-"
        lines.append(f"{name:<{width}}{row['units']:>6}{row['plate_ff']:>12.3f}{row['perimeter_ff']:>14.4f}"
                     f"{row['wiring_ff']:>12.4f}{row['beyond_ff']:>12.4f}{per_unit:>13}")
    through = f" and {', '.join(result['joined'])}" if result["joined"] else ""
    totals = [(f"{sum_net} to {out_net}{through} beyond the plate term", result["out_beyond_ff"]),
              (f"{sum_net} to every other net beyond the plate terms", result["others_beyond_ff"]),
              (f"{sum_net} wiring to every other net", result["others_wiring_ff"])]
    label = max(len(text) for text, _ in totals) + 2
    lines += ["", *(f"{text:<{label}}{value:>12.4f} fF" for text, value in totals)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erdis.wiring",
                                     description="Capacitance on SUM beyond the cap_cmim plate terms")
    parser.add_argument("netlist")
    parser.add_argument("--sum", default=SUM, help="the summing net (default SUM)")
    parser.add_argument("--sizing", default=SIZING, help=f"sizing with the cf_unit (default {SIZING})")
    parser.add_argument("--no-plates", action="store_true", help="the cell may hold no unit on SUM")
    parser.add_argument("--joined", default="", help="nets at OUT through a resistor, comma separated")
    options = parser.parse_args(argv)
    joined = [name for name in options.joined.split(",") if name]
    try:
        result = wiring(options.netlist, options.sum, sized_unit(options.sizing),
                        plates=not options.no_plates, joined=joined)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
