# ==============================================================================
# extracted_parts.py   Settle bench with the extracted switches cell
# ==============================================================================

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

from erdis import kit, runner, wiring

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "worst_load" / "settle.sp"
OTA       = ROOT / "designs" / "worst_load" / "ota.spice"
NETLIST   = ROOT / "designs" / "worst_load" / "integrator.spice"
EXTRACTED = ROOT / "build" / "extracted" / "switches.spice"
LAYOUT    = ROOT / "build" / "gds" / "worst_load" / "switches.gds"
OUTPUT    = ROOT / "build" / "extracted_parts"

CELL      = "switches"
CORNER    = "tt"
TOLERANCE = 0.10
GATED     = ("droop_uv", "error_pct", "error_full_pct")
SETTING   = "pre_layout=0"

# The bench reads device currents inside the switches instance by name.
PROBE = re.compile(r"@n\.xdut\.xswitches\.(\w+)\.", re.IGNORECASE)
PRINT = re.compile(r"^\s*print\s+(.+)$", re.IGNORECASE | re.MULTILINE)
SWAPS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class PartsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def read(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise PartsError(f"{path}: cannot read the {what}: {error.strerror or error}") from None


def cell_span(lines, name, path):
    """First and last line index of the one definition of a subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise PartsError(f"{path}: {len(starts)} definitions of subcircuit {name}, not 1")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return start, index
    raise PartsError(f"{path}: subcircuit {name} has no .ends")


def read_cell(text, name, path):
    """Ports and body lines of a subcircuit, continuations joined."""
    lines = text.splitlines()
    start, end = cell_span(lines, name, path)
    try:
        logical = wiring.logical_lines("\n".join(lines[start:end]), path)
    except wiring.WiringError as error:
        raise PartsError(str(error)) from None
    ports = logical[0][1].split()[2:]
    body = [line for _, line in logical[1:]]
    return ports, body


def device(line):
    """Name, nodes, model and parameters of an X instance line."""
    words = wiring.words_of(line)
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return positional[0], positional[1:-1], positional[-1], parameters


# ------------------------------------------------------------------------------
# Extracted cell
# ------------------------------------------------------------------------------

def probed(deck_text):
    return sorted({name.lower() for name in PROBE.findall(deck_text)})


def swap_side(parameter):
    key, value = parameter.split("=", 1)
    return f"{SWAPS.get(key.lower(), key)}={value}"


def rename_probed(extracted, schematic, names, path):
    """Give the probed devices their schematic names and drain-source order."""
    # Magic numbers the devices and picks drain and source freely. The bench
    # reads [ide] as the current from SUM, so each probed device takes its
    # schematic name and drain net, with its junction terms swapped along.
    drawn = {}
    for line in schematic:
        if line[0].lower() == "x":
            name, nodes, model, _ = device(line)
            drawn[name.lower()] = (name, nodes, model)

    taken = {device(line)[0].lower() for line in extracted if line[0].lower() == "x"}
    lines = list(extracted)
    for name in names:
        if name not in drawn:
            raise PartsError(f"the bench probes {name}, which the schematic {CELL} cell does not hold")
        spelled, (drain, gate, source, bulk), model = drawn[name]
        if name in taken:
            raise PartsError(f"{path}: an extracted device is already named {spelled}")

        # Match by model, gate, bulk and the drain-source pair
        key = (model.lower(), gate.lower(), bulk.lower(), sorted([drain.lower(), source.lower()]))
        matches = []
        for index, line in enumerate(lines):
            if line[0].lower() != "x":
                continue
            _, nodes, other, _ = device(line)
            if len(nodes) == 4 and (other.lower(), nodes[1].lower(), nodes[3].lower(),
                                    sorted([nodes[0].lower(), nodes[2].lower()])) == key:
                matches.append(index)
        if len(matches) != 1:
            raise PartsError(f"{path}: {len(matches)} extracted devices match {spelled} "
                             f"({model}, gate {gate}, {drain}-{source}), not 1")

        # Drain on the schematic's drain net, junction terms following it
        index = matches[0]
        _, nodes, other, parameters = device(lines[index])
        if nodes[0].lower() != drain.lower():
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
            parameters = [swap_side(word) for word in parameters]
        lines[index] = " ".join([spelled, *nodes, other, *parameters])
    return lines


def extracted_netlist(netlist_text, extracted_text, deck_text, netlist_path, extracted_path):
    """The integrator netlist with the extracted switches cell in place."""
    ports, schematic = read_cell(netlist_text, CELL, netlist_path)
    drawn_ports, extracted = read_cell(extracted_text, CELL, extracted_path)
    if [port.lower() for port in drawn_ports] != [port.lower() for port in ports]:
        raise PartsError(f"{extracted_path}: ports {' '.join(drawn_ports)} differ from the "
                         f"schematic's {' '.join(ports)}")
    if not any(line[0].lower() == "x" for line in extracted):
        raise PartsError(f"{extracted_path}: the {CELL} cell holds no device")

    body = rename_probed(extracted, schematic, probed(deck_text), extracted_path)
    block = [f"* {CELL}, extracted from the layout; probed devices carry their schematic names",
             f".subckt {CELL} {' '.join(ports)}", *body, f".ends {CELL}"]

    lines = netlist_text.splitlines()
    start, end = cell_span(lines, CELL, netlist_path)
    return "\n".join(lines[:start] + block + lines[end + 1:]) + "\n"


# ------------------------------------------------------------------------------
# Schematic cell with the layout model setting
# ------------------------------------------------------------------------------

def with_setting(line):
    """A MOS instance line with pre_layout=0 in place of any pre_layout value."""
    name, nodes, model, parameters = device(line)
    kept = [word for word in parameters if word.split("=", 1)[0].lower() != "pre_layout"]
    return " ".join([name, *nodes, model, *kept, SETTING])


def layout_model_netlist(netlist_text, netlist_path):
    """The integrator netlist with pre_layout=0 on every MOS of the switches cell."""
    # Magic writes pre_layout=0 on every extracted MOS, which shortens the
    # model's gate overlap. This copy isolates that setting from the drawing.
    lines = netlist_text.splitlines()
    start, end = cell_span(lines, CELL, netlist_path)
    edited, count, index = lines[:start + 1], 0, start + 1
    while index < end:
        group = [lines[index]]
        while index + len(group) < end and lines[index + len(group)].lstrip().startswith("+"):
            group.append(lines[index + len(group)])
        joined = " ".join([group[0].strip()] + [line.strip()[1:] for line in group[1:]])
        if joined[:1].lower() == "x" and device(joined)[2].lower() in kit.TRANSISTORS:
            edited.append(with_setting(joined))
            count += 1
        else:
            edited.extend(group)
        index += len(group)
    if count == 0:
        raise PartsError(f"{netlist_path}: the {CELL} cell holds no MOS")
    return "\n".join(edited + lines[end:]) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def printed(deck_text):
    names = [word for match in PRINT.findall(deck_text) for word in match.split()]
    if not names:
        raise PartsError(f"{DECK.name} prints no figure")
    return names


def ratio_of(value, reference):
    if value is None or reference is None:
        return None
    if reference == 0:
        return 1.0 if value == 0 else None
    return value / reference


def compare(schematic, extracted, names, model=None, gated=GATED, tolerance=TOLERANCE):
    """Rows of every figure, and the failures of the gated ones and of missing figures."""
    model = {} if model is None else model
    rows, failures = [], []
    for name in [*names, *(name for name in gated if name not in names)]:
        gate = name in gated
        reference, value = schematic.get(name), extracted.get(name)
        ratio = ratio_of(value, reference)
        rows.append((name, gate, reference, value, ratio, model.get(name), ratio_of(value, model.get(name))))

        missing = [label for label, figures in (("schematic", schematic), ("extracted", extracted))
                   if name not in figures]
        if missing:
            failures.append(f"{name} is missing from the {' and '.join(missing)} run")
        elif gate and (ratio is None or abs(ratio - 1) > tolerance):
            failures.append(f"{name} is {value:g} against {reference:g}, outside {100 * tolerance:g} %")
    return rows, failures


def table(rows):
    def cell(value, form):
        return f"{'-':>14s}" if value is None else format(value, form)

    lines = [f"{'figure':<24s}{'gated':>6s}{'schematic':>14s}{'extracted':>14s}{'ratio':>14s}"
             f"{SETTING:>14s}{'ratio':>14s}"]
    for name, gate, reference, value, ratio, model, model_ratio in rows:
        lines.append(f"{name:<24s}{'yes' if gate else 'no':>6s}{cell(reference, '14.6g')}"
                     f"{cell(value, '14.6g')}{cell(ratio, '14.4f')}{cell(model, '14.6g')}"
                     f"{cell(model_ratio, '14.4f')}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setup(folder, deck_text, ota_text, netlist_text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK.name).write_text(deck_text)
    (folder / OTA.name).write_text(ota_text)
    (folder / NETLIST.name).write_text(netlist_text)
    return folder


def simulate(folder):
    start = time.perf_counter()
    figures = runner.run(folder / DECK.name, folder / "run", CORNER, [folder / OTA.name, folder / NETLIST.name])
    return figures, time.perf_counter() - start


def check_current(extracted, layout):
    if not extracted.is_file():
        raise PartsError(f"{extracted}: no extracted netlist; run signoff extract signoff/integrator.toml {CELL}")
    if not layout.is_file():
        raise PartsError(f"{layout}: no layout of the {CELL} cell")
    if extracted.stat().st_mtime < layout.stat().st_mtime:
        raise PartsError(f"{extracted} is older than {layout}; run signoff extract "
                         f"signoff/integrator.toml {CELL} again")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Run the settle bench at {CORNER} with the schematic {CELL} cell, with the "
                    f"extracted one and with the schematic one at {SETTING}, and gate "
                    f"{', '.join(GATED)} of the extracted run within {100 * TOLERANCE:g} % of the "
                    f"schematic run.")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="extracted netlist of the cell (default: %(default)s)")
    parser.add_argument("--layout", type=Path, default=LAYOUT,
                        help="layout that the netlist must not be older than (default: %(default)s)")
    parser.add_argument("--output", type=Path, default=OUTPUT,
                        help="folder of the three runs (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        # Inputs
        check_current(args.extracted, args.layout)
        deck_text = read(DECK, "settle bench")
        ota_text = read(OTA, "OTA netlist")
        netlist_text = read(NETLIST, "integrator netlist")
        extracted_text = read(args.extracted, "extracted netlist")
        names = printed(deck_text)
        swapped = extracted_netlist(netlist_text, extracted_text, deck_text, NETLIST, args.extracted)
        modelled = layout_model_netlist(netlist_text, NETLIST)

        # Runs, one after another
        folders = {label: setup(args.output / label, deck_text, ota_text, text)
                   for label, text in (("schematic", netlist_text), ("extracted", swapped),
                                       ("pre_layout", modelled))}
        figures, times = {}, {}
        for label, folder in folders.items():
            figures[label], times[label] = simulate(folder)
    except (PartsError, runner.RunError, kit.KitError) as error:
        print(f"extracted_parts: {error}", file=sys.stderr)
        return 1

    rows, failures = compare(figures["schematic"], figures["extracted"], names, figures["pre_layout"])
    print(table(rows))
    print()
    for label, seconds in times.items():
        print(f"{label + ' run':<24s}{seconds:14.1f} s")
    print()

    # Ungated figures outside the tolerance are listed only
    for name, gate, _, _, ratio, _, _ in rows:
        if not gate and ratio is not None and abs(ratio - 1) > TOLERANCE:
            print(f"not gated: {name} ratio {ratio:.4f} outside {100 * TOLERANCE:g} %")
    for failure in failures:
        print(f"extracted_parts: {failure}", file=sys.stderr)
    if failures:
        print(f"FAIL: {len(failures)} of the checks failed, listed on stderr")
        return 1
    print(f"PASS: {len(GATED)} gated figures within {100 * TOLERANCE:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
