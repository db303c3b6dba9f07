# ==============================================================================
# resistors.py   Drawn rppd values against the sizer's
# ==============================================================================

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from erdis import characterise, kit, sizing, wiring
from erdis.size import rppd_ohms

MODEL     = "rppd"
CORNER    = "tt"
TOLERANCE = 2.0            # percent of the sizer's value
SIZING    = "designs/worst_load/sizing.yaml"
TABLES    = "build"
GROUND    = wiring.GROUND
PIECE     = wiring.PIECE

# Bend terms of the kit's rppd subcircuit (resistors_mod.lib), um
KAPPA          = 1.85
WIDTH_GROWTH   = 0.006
BEND_SPACING   = 0.18

# Width terms of the same model: the subcircuit and r3_cmc (xw) each widen
# the body by 6 nm, and each end has rzspec / w of contact resistance.
MODEL_GROWTH   = 0.012     # um
END_OHM_UM     = 35.0      # ohm um, each end

# Analog ground: the filter resistor's far net, the sizer's shift figure and
# the limit of the shift from the input pair's gate current
FILTERED       = "AGND"
SHIFT_FIGURE   = "agnd_shift_mv"
SHIFT_MAX_MV   = 5.0
SHIFT_CORNERS  = ("tt", "ss_hot", "ff_cold")

TERMINALS = {"devices": ("d", "g", "s", "b"), "capacitors": ("plus", "minus"),
             "resistors": ("p", "n", "b")}


class ResistorError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def kit_resistance(sheet, width, length):
    """rppd value as the kit's model gives it at 27 C, in ohm. The sizer's
    table is measured at 1 um, where the two agree, and at 0.5 um the model
    reads about 1 % less for long bodies."""
    return sheet * length / (width + MODEL_GROWTH) + 2 * END_OHM_UM / width


def bent_length(length, width, bends, spacing=BEND_SPACING):
    """Effective length of an rppd with bends, as the kit model counts it, um."""
    return (bends + 1) * length + (2 / KAPPA * (width + WIDTH_GROWTH) + spacing) * bends


def sheet_resistance(corner=CORNER, folder=None):
    """rsh_rppd of the kit's cornerRES.lib at a sign-off corner, ohm per square."""
    if corner not in kit.CORNERS:
        raise ResistorError(f"unknown corner '{corner}'")
    section = f"res_{kit.CORNERS[corner]['res']}"
    try:
        path = (Path(folder) if folder else kit.model_dir()) / "cornerRES.lib"
        text = path.read_text()
    except (OSError, kit.KitError) as error:
        raise ResistorError(f"cannot read the kit's resistor corners: {error}") from None
    block = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    value = block and re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", block[1], re.IGNORECASE | re.MULTILINE)
    sheet = wiring.number(value[1]) if value else None
    if not sheet or sheet <= 0:
        raise ResistorError(f"{path}: no plain positive rsh_rppd in {section}")
    return sheet


def load_table(root, corner=CORNER):
    try:
        return characterise.load_passives(characterise.passives_path(root, corner))
    except characterise.TableError as error:
        raise ResistorError(str(error)) from None


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(eq=False)
class Element:
    name: str
    ends: tuple
    line: int
    ohms: float = None          # wire
    width: float = None         # rppd segment, um
    length: float = None        # effective, with its bends
    count: int = 1

    @property
    def segment(self):
        return self.width is not None

    def other(self, node):
        return self.ends[1] if node == self.ends[0] else self.ends[0]

    def value(self, passives):
        if not self.segment:
            return self.ohms
        return rppd_ohms(passives, self.width, self.length) / self.count

    def model_value(self, sheet):
        if not self.segment:
            return self.ohms
        return kit_resistance(sheet, self.width, self.length) / self.count

    def squares(self):
        return self.length / self.width / self.count if self.segment else 0.0


@dataclass
class Netlist:
    path: Path
    cell: str = None
    elements: list = field(default_factory=list)
    incident: dict = field(default_factory=lambda: defaultdict(list))
    others: dict = field(default_factory=lambda: defaultdict(int))
    names: dict = field(default_factory=dict)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise ResistorError(f"{path}: no extracted netlist")
    try:
        text = path.read_text()
        lines = wiring.logical_lines(text, path)
    except OSError as error:
        raise ResistorError(f"{path}: cannot read: {error.strerror or error}") from None
    except wiring.WiringError as error:
        raise ResistorError(str(error)) from None
    netlist, state = Netlist(path), "outside"

    def node(name):
        key = name.lower()
        netlist.names.setdefault(key, name)
        return key

    def refuse(index, line, why):
        raise ResistorError(f"{path}: line {index}: {why}: {line[:100]}")

    for index, line in lines:
        words = wiring.words_of(line)
        if not words:
            continue
        head = words[0].lower()

        # Cards
        if head.startswith("."):
            if head == ".subckt" and state == "outside" and len(words) >= 2:
                netlist.cell = words[1]
                for word in words[2:]:
                    node(word)
                state = "inside"
            elif head == ".subckt":
                refuse(index, line, "a second subcircuit (the netlist must be flat)")
            elif head == ".ends" and state == "inside":
                state = "ended"
            elif head in (".end", ".global"):
                pass
            else:
                refuse(index, line, "a card that is not read")
            continue
        if state != "inside":
            refuse(index, line, "an element outside the subcircuit")

        # Parasitic capacitors and wire resistors
        if head[0] in "cr":
            value = wiring.number(words[3]) if len(words) == 4 else None
            if value is None or value < 0:
                refuse(index, line, "not NAME NODE NODE VALUE")
            a, b = node(words[1]), node(words[2])
            # Capacitors and signoff's resistors to node 0 carry no current along a net.
            if head[0] == "r" and a not in GROUND and b not in GROUND:
                add(netlist, Element(words[0], (a, b), index, ohms=value))
            continue

        # Devices
        if head[0] != "x":
            refuse(index, line, "no element that is read (X, C or R)")
        first = next((n for n, word in enumerate(words) if "=" in word), len(words))
        if first < 3 or any(word.count("=") != 1 for word in words[first:]):
            refuse(index, line, "not NAME NODES MODEL KEY=VALUE")
        nodes = [node(word) for word in words[1:first - 1]]
        if words[first - 1].lower() != MODEL:
            for key in nodes:
                netlist.others[key] += 1
            continue
        segment = read_segment(words, first, nodes, lambda why: refuse(index, line, why))
        add(netlist, Element(words[0], tuple(nodes[:2]), index, **segment))
        netlist.others[nodes[2]] += 1

    if state == "outside":
        raise ResistorError(f"{path}: no .subckt")
    if state == "inside":
        raise ResistorError(f"{path}: .subckt without .ends")
    return netlist


def read_segment(words, first, nodes, refuse):
    """Width, effective length and multiplier of one rppd line, um."""
    values = {}
    for word in words[first:]:
        key, text = word.lower().split("=", 1)
        values[key] = wiring.number(text)
        if values[key] is None:
            refuse(f"{key} is not a number")
    if len(nodes) != 3:
        refuse(f"an {MODEL} needs three nodes (p, n and body), not {len(nodes)}")
    if not values.get("w") or not values.get("l") or values["w"] <= 0 or values["l"] <= 0:
        refuse(f"an {MODEL} needs positive w and l")
    bends, count = values.get("b", 0), values.get("m", 1)
    if bends < 0 or bends != int(bends):
        refuse(f"the bend count b of an {MODEL} must be a whole number")
    if count < 1 or count != int(count):
        refuse(f"the multiplier m of an {MODEL} must be a whole number")
    spacing = values.get("ps", BEND_SPACING * 1e-6) * 1e6
    width, length = values["w"] * 1e6, values["l"] * 1e6
    return {"width": width, "length": bent_length(length, width, int(bends), spacing), "count": int(count)}


def add(netlist, element):
    netlist.elements.append(element)
    for key in element.ends:
        netlist.incident[key].append(element)


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

@dataclass
class Walk:
    elements: list
    end: str
    stop: str = None          # why an inner node ends the walk


def stem(key):
    return key.split(PIECE, 1)[0]


def schematic_nets(part):
    nets = {str(port).lower() for port in part["ports"]}
    for group, fields in TERMINALS.items():
        nets |= {str(entry[name]).lower() for entry in part[group] for name in fields}
    return nets


def walk(netlist, start, element, nets):
    """Follow resistive elements from start across inner nodes of the drawing."""
    elements, node = [element], start
    while True:
        node = element.other(node)
        if stem(node) in nets or node in GROUND:
            return Walk(elements, node)
        incident, others = netlist.incident.get(node, []), netlist.others.get(node, 0)
        if len(incident) == 1 and not others:
            return Walk(elements, node, "is open")
        if len(incident) > 2:
            return Walk(elements, node, f"branches to {len(incident)} resistive elements")
        if others:
            return Walk(elements, node, f"touches {others} device terminal{'s' if others > 1 else ''}")
        element = incident[1] if incident[0] is element else incident[0]
        if element in elements:
            return Walk(elements, node, "closes a loop")
        elements.append(element)


def chain(netlist, record, nets):
    """The one series path of rppd segments and wires from net p to net n."""
    name, p, n = record["name"], str(record["p"]).lower(), str(record["n"]).lower()
    label = f"{name} ({record['p']} to {record['n']})"
    starts = [key for key in netlist.incident if stem(key) == p]
    if not any(stem(key) == p for key in netlist.names):
        raise ResistorError(f"{netlist.path}: {label}: no net {record['p']}")

    walks = [walk(netlist, start, element, nets) for start in starts for element in netlist.incident[start]]
    found = [entry for entry in walks if entry.stop is None and stem(entry.end) == n]
    if len(found) > 1:
        firsts = ", ".join(entry.elements[0].name for entry in found)
        raise ResistorError(f"{netlist.path}: {label}: {len(found)} paths join the nets, from {firsts}")
    if found and not any(element.segment for element in found[0].elements):
        raise ResistorError(f"{netlist.path}: {label}: only wire resistors join the nets")
    if found:
        return found[0].elements

    stops = [f"at {netlist.names[entry.end]}, which {entry.stop}" for entry in walks if entry.stop]
    reached = sorted({netlist.names[entry.end] for entry in walks if not entry.stop and stem(entry.end) != p})
    if reached:
        stops.append(f"at {', '.join(reached)}")
    detail = f"; walks from {record['p']} end {'; '.join(stops)}" if stops else f"; {record['p']} touches no resistor"
    raise ResistorError(f"{netlist.path}: {label}: no chain of {MODEL} segments joins the nets{detail}")


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def part_record(data, part, path):
    parts = data.get("parts") or {}
    if part in parts:
        return parts[part]
    if part == data.get("cell"):
        return data
    raise ResistorError(f"{path}: no part {part} (parts are {', '.join([data['cell'], *parts])})")


def check(netlist_path, sizing_path=SIZING, part=None, tables=TABLES, tolerance=TOLERANCE, model_tolerance=None):
    """Drawn rppd values of a part beside the sizer's, at tt. The drawn value
    takes the sizer's table, so that only the drawing differs; the model
    value takes the kit's formula, as ngspice reads the segments, and is held
    to model_tolerance when it is given."""
    for value in (tolerance, model_tolerance):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise ResistorError(f"the tolerance must be a positive percentage, not {value:g}")
    try:
        data = sizing.load(sizing_path)
    except sizing.SizingError as error:
        raise ResistorError(str(error)) from None
    part = part or data["cell"]
    record = part_record(data, part, sizing_path)
    resistors = [entry for entry in record["resistors"] if entry["model"] == MODEL]
    if not resistors:
        raise ResistorError(f"{sizing_path}: part {part} has no {MODEL} resistor to check")
    pairs = defaultdict(list)
    for entry in resistors:
        pairs[frozenset((str(entry["p"]).lower(), str(entry["n"]).lower()))].append(entry["name"])
    for names in pairs.values():
        if len(names) > 1:
            raise ResistorError(f"{sizing_path}: {' and '.join(names)} join the same nets, so their "
                                f"drawn chains cannot be told apart")

    netlist = read_netlist(netlist_path)
    passives = load_table(tables)
    if netlist.cell.lower() != str(record["cell"]).lower():
        raise ResistorError(f"{netlist_path}: holds cell {netlist.cell}, not {record['cell']}")

    sheet = sheet_resistance(CORNER)
    nets = schematic_nets(record)
    rows, claimed = {}, set()
    for entry in resistors:
        elements = chain(netlist, entry, nets)
        claimed.update(id(element) for element in elements)
        segments = [element for element in elements if element.segment]
        drawn = sum(element.value(passives) for element in elements)
        sized = rppd_ohms(passives, entry["w"], entry["l"])
        error = drawn / sized - 1
        model = sum(element.model_value(sheet) for element in elements)
        model_error = model / sized - 1
        rows[entry["name"]] = {
            "p": str(entry["p"]), "n": str(entry["n"]),
            "segments": len(segments), "wires": len(elements) - len(segments),
            "wire_ohm": sum(element.ohms for element in elements if not element.segment),
            "drawn_squares": sum(element.squares() for element in segments),
            "sized_squares": entry["l"] / entry["w"],
            "drawn_ohm": drawn, "sized_ohm": sized, "error": error,
            "model_ohm": model, "model_error": model_error,
            "passes": abs(error) <= tolerance / 100
            and (model_tolerance is None or abs(model_error) <= model_tolerance / 100),
        }
        rows[entry["name"]]["elements"] = elements
    worst = max(rows, key=lambda name: abs(rows[name]["error"]))
    loose = [element.name for element in netlist.elements if element.segment and id(element) not in claimed]
    result = {"netlist": str(netlist_path), "part": part, "cell": netlist.cell,
              "table": str(characterise.passives_path(tables, CORNER)), "passives": passives,
              "tolerance": tolerance, "model_tolerance": model_tolerance, "sheet": sheet,
              "rows": rows, "worst": worst,
              "failed": [name for name, row in rows.items() if not row["passes"]], "loose": loose}
    if any(FILTERED in (row["p"], row["n"]) for row in rows.values()):
        result["ground"] = ground_shift(rows, data, tables, passives)
        if result["ground"]["worst_mv"] > SHIFT_MAX_MV:
            result["failed"].append(FILTERED)
    return result


def divider_resistance(rows, value):
    """Filter resistor from AGND plus the divider's two halves in parallel."""
    filters = [row for row in rows.values() if FILTERED in (row["p"], row["n"])]
    if len(filters) != 1:
        raise ResistorError(f"{len(filters)} resistors reach {FILTERED}, where one filter resistor is drawn")
    middle = filters[0]["n"] if filters[0]["p"] == FILTERED else filters[0]["p"]
    halves = [row for row in rows.values() if row is not filters[0] and middle in (row["p"], row["n"])]
    if len(halves) != 2:
        raise ResistorError(f"{len(halves)} resistors reach the divider node {middle}, not 2")
    one, two = (value(row) for row in halves)
    return value(filters[0]) + one * two / (one + two)


def ground_shift(rows, data, tables, passives):
    """DC resistance from AGND to the divider at each corner, and the AGND
    shift from the gate current that the sizer's figure implies. Each
    resistor takes its model value at tt, scaled by the tables' spread."""
    figure = (data.get("predicted") or {}).get(SHIFT_FIGURE)
    if not figure or not figure.get("value"):
        raise ResistorError(f"the sizing has no {SHIFT_FIGURE} figure")
    sized = divider_resistance(rows, lambda row: row["sized_ohm"])
    current = figure["value"] * 1e-3 / sized
    drawn = {}
    for corner in SHIFT_CORNERS:
        table = load_table(tables, corner)
        spread = lambda row: (sum(element.value(table) for element in row["elements"])
                              / sum(element.value(passives) for element in row["elements"]))
        drawn[corner] = divider_resistance(rows, lambda row: row["model_ohm"] * spread(row))
    worst = max(drawn, key=drawn.get)
    return {"sized_ohm": sized, "drawn_ohm": drawn, "current_a": current, "worst": worst,
            "worst_mv": current * drawn[worst] * 1e3, "sized_mv": figure["value"]}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    passives, tolerance = result["passives"], result["tolerance"]
    model_tolerance = result["model_tolerance"]
    lines = [f"{MODEL} of part {result['part']} in {result['netlist']} at {CORNER}",
             f"drawn: the sizer's table, {passives['r_square_ohm']:.3f} ohm per square, "
             f"{passives['r_end_ohm']:.3f} ohm "
             f"of ends per segment ({result['table']}), tolerance {tolerance:g} %",
             f"model: the kit's formula, {result['sheet']:g} ohm per square over w + {MODEL_GROWTH:g} um, "
             f"{END_OHM_UM:g} ohm um at each end, "
             + (f"tolerance {model_tolerance:g} %" if model_tolerance is not None else "not held to a tolerance"),
             ""]
    texts = [text for name, row in result["rows"].items() for text in (name, row["p"], row["n"])]
    width = max(len(text) for text in [*texts, "resistor"]) + 2
    lines.append(f"{'resistor':<{width}}{'p':<{width}}{'n':<{width}}{'segments':>9}{'wire_ohm':>10}"
                 f"{'drawn_sq':>11}{'sized_sq':>11}{'drawn_ohm':>13}{'sized_ohm':>13}{'error_%':>9}"
                 f"{'model_ohm':>13}{'model_%':>9}  result")
    for name, row in result["rows"].items():
        lines.append(f"{name:<{width}}{row['p']:<{width}}{row['n']:<{width}}{row['segments']:>9}"
                     f"{row['wire_ohm']:>10.2f}{row['drawn_squares']:>11.2f}{row['sized_squares']:>11.2f}"
                     f"{row['drawn_ohm']:>13.1f}{row['sized_ohm']:>13.1f}{100 * row['error']:>+9.3f}"
                     f"{row['model_ohm']:>13.1f}{100 * row['model_error']:>+9.3f}  "
                     f"{'pass' if row['passes'] else 'FAIL'}")
    lines.append("")
    if result["loose"]:
        lines.append(f"{MODEL} segments on no resistor of the part: {', '.join(result['loose'])}")
    worst = result["rows"][result["worst"]]
    lines.append(f"worst {result['worst']} at {100 * worst['error']:+.3f} %")
    for name in result["failed"]:
        if name not in result["rows"]:
            continue
        row = result["rows"][name]
        if abs(row["error"]) > tolerance / 100:
            lines.append(f"{name} is drawn {100 * abs(row['error']):.3f} % {'above' if row['error'] > 0 else 'below'} "
                         f"the sizer's value, beyond {tolerance:g} %")
        if model_tolerance is not None and abs(row["model_error"]) > model_tolerance / 100:
            lines.append(f"{name} reads {100 * abs(row['model_error']):.3f} % "
                         f"{'above' if row['model_error'] > 0 else 'below'} the sizer's value in the kit's model, "
                         f"beyond {model_tolerance:g} %")
    if not result["failed"]:
        lines.append(f"every {MODEL} resistor is within {tolerance:g} % of the sizer's value")
    if "ground" in result:
        ground = result["ground"]
        lines += ["", f"DC resistance from {FILTERED} to the divider, the filter resistor and both halves "
                      f"in parallel: {ground['sized_ohm'] / 1e6:.4f} MOhm sized at {CORNER}"]
        for corner, ohms in ground["drawn_ohm"].items():
            shift = ground["current_a"] * ohms * 1e3
            lines.append(f"  drawn at {corner:<8} {ohms / 1e6:.4f} MOhm, shift {shift:.3f} mV")
        lines.append(f"{FILTERED} shift {ground['worst_mv']:.3f} mV at {ground['worst']} from "
                     f"{ground['current_a'] * 1e12:.1f} pA of gate current (sizer {ground['sized_mv']:.3f} mV "
                     f"at {CORNER}), limit {SHIFT_MAX_MV:g} mV: "
                     f"{'FAIL' if ground['worst_mv'] > SHIFT_MAX_MV else 'pass'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erdis.resistors",
                                     description="Drawn rppd values against the sizer's at tt")
    parser.add_argument("netlist", help="extracted netlist of the part")
    parser.add_argument("--sizing", default=SIZING, help=f"sizing file (default {SIZING})")
    parser.add_argument("--part", required=True, help="part of the sizing, or its top cell")
    parser.add_argument("--tables", default=TABLES, help=f"characterised tables (default {TABLES})")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE,
                        help=f"allowed difference in percent (default {TOLERANCE:g})")
    parser.add_argument("--model-tolerance", type=float, default=None,
                        help="allowed difference of the kit model's value in percent (default: printed only)")
    options = parser.parse_args(argv)
    try:
        result = check(options.netlist, options.sizing, options.part, options.tables, options.tolerance,
                       options.model_tolerance)
    except ResistorError as error:
        print(f"resistors: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result))
    return 1 if result["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
