# ==============================================================================
# crossings.py   Crossing study runs and their table
# ==============================================================================

import csv
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from erdis import kit

CONFIG    = "signoff/crossings.toml"
BENCHES   = ("loop", "loop_cf8", "swing", "supply", "clocks", "settle", "transfer", "transfer_cf8", "noise")
SIGNOFF   = ("tt", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")
CORNERS   = SIGNOFF + CROSSINGS
NEAR      = 0.10
COLUMNS   = ["row", "where", "value", "unit", "netlist"]
NAME      = re.compile(r"\w[\w.+-]*")
ADDED     = ("lib", "extra_lib", "rcx")

# Kit libraries and the section each corner key selects
LIBRARIES = (
    ("cornerMOSlv.lib", "process", "mos_{}"),
    ("cornerRES.lib",   "res",     "res_{}"),
    ("cornerCAP.lib",   "cap",     "cap_{}"),
)

# Units the benches print, as the table spells them
UNITS = {
    "uA":  "µA",
    "uV":  "µV",
    "mV":  "mV",
    "ns":  "ns",
    "fF":  "fF",
    "%":   "%",
    "dB":  "dB",
    "deg": "°",
}

SECTION    = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
UNMEASURED = re.compile(r"^row (\S+), not measured: (.*)$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration through its includes
# ------------------------------------------------------------------------------

def read_config(path, root="."):
    """Corners by name and [[spec]] rows of a configuration and every file it includes."""
    root = Path(root)
    corners, rows = {}, []
    _read(root, Path(path), corners, rows, (), set())
    return corners, rows


def _read(root, path, corners, rows, parents, seen):
    whole = (root / path).resolve()
    if whole in parents:
        raise CrossingError(f"{path} includes itself")
    if whole in seen:
        return
    seen.add(whole)
    try:
        config = tomllib.loads(whole.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error

    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        _read(root, Path(other), corners, rows, (*parents, whole), seen)

    # A corner named again may only add files to it, as in signoff.
    for entry in config.get("corner", []):
        name = entry.get("name")
        if not name:
            raise CrossingError(f"{path}: a [[corner]] has no name")
        earlier = corners.setdefault(name, {})
        if changed := sorted(key for key in entry.keys() & earlier.keys()
                             if key not in ADDED and entry[key] != earlier[key]):
            raise CrossingError(f"{path}: corner {name} sets {', '.join(changed)} again")
        if added := sorted(key for key in entry.keys() - earlier.keys() if earlier and key not in ADDED):
            raise CrossingError(f"{path}: corner {name} adds {', '.join(added)} to an included corner")
        earlier.update(entry)
    rows.extend(config.get("spec", []))


# ------------------------------------------------------------------------------
# Kit sections
# ------------------------------------------------------------------------------

def sections(path):
    """Names of the .lib sections that a corner library defines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"cannot read the kit library {path}: {error}") from error
    found = {match.group(1) for match in map(SECTION.match, text.splitlines()) if match}
    if not found:
        raise CrossingError(f"{path} defines no .lib section")
    return found


def check_corners(corners, models=None):
    """Refuse every corner that names a library section the kit does not have."""
    models = Path(models) if models is not None else kit.model_dir()
    known = {library: sections(models / library) for library, _, _ in LIBRARIES}
    refused = []
    for name, entry in corners.items():
        if "process" not in entry:
            refused.append(f"corner {name} gives no process")
            continue
        for library, key, pattern in LIBRARIES:
            section = pattern.format(entry.get(key, "typ"))
            if section not in known[library]:
                refused.append(f"corner {name}: {library} has no section {section}")
    if refused:
        raise CrossingError("; ".join(refused))


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limits(self):
        return [bar for bar in (self.minimum, self.maximum) if bar is not None]

    def margin(self, value):
        """Distance to the nearer limit over that limit's magnitude, negative outside."""
        candidates = []
        if self.minimum is not None:
            candidates.append((abs(value - self.minimum), (value - self.minimum) / abs(self.minimum)))
        if self.maximum is not None:
            candidates.append((abs(value - self.maximum), (self.maximum - value) / abs(self.maximum)))
        return min(candidates)[1]

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"≥ {self.minimum:g}"
        return f"≤ {self.maximum:g}"


def study_rows(entries):
    """The rows whose figure comes from one of the study's benches, in configuration order."""
    rows = []
    for entry in entries:
        name, figure = entry.get("name", ""), entry.get("figure", "")
        if figure.split(".", 1)[0] not in BENCHES:
            continue
        unit = entry.get("unit", "")
        if unit not in UNITS:
            raise CrossingError(f"row {name}: unknown unit {unit!r}")
        row = Row(name, figure, unit, entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)))
        if not row.limits:
            raise CrossingError(f"row {name} has no limit")
        if 0 in row.limits:
            raise CrossingError(f"row {name} has a limit of 0, so its margin is not defined")
        rows.append(row)
    if not rows:
        raise CrossingError(f"no row of the configuration uses the benches {', '.join(BENCHES)}")
    return rows


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def read_values(path):
    """{row: {where: [values]}} and {row: unit} from signoff's values.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    if not lines:
        raise CrossingError(f"{path} is empty")

    values, units = {}, {}
    for number, words in enumerate(csv.reader(lines), start=1):
        if number == 1:
            if words != COLUMNS:
                raise CrossingError(f"{path} line 1 is {','.join(words)!r}, not {','.join(COLUMNS)!r}")
            continue
        if len(words) != len(COLUMNS):
            raise CrossingError(f"{path} line {number} has {len(words)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = words
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path} line {number}: {row} at {where} is {text}")
        if not NAME.fullmatch(row) or not where:
            raise CrossingError(f"{path} line {number} names no row or no corner")
        if unit not in UNITS:
            raise CrossingError(f"{path} line {number}: unknown unit {unit!r} of {row}")
        if units.setdefault(row, unit) != unit:
            raise CrossingError(f"{path} line {number}: {row} in {unit}, after {units[row]}")
        if netlist != "schematic":
            raise CrossingError(f"{path} line {number}: {row} at {where} is from the {netlist} netlist, "
                                f"not the schematic")
        values.setdefault(row, {}).setdefault(where, []).append(value)
    return values, units


# ------------------------------------------------------------------------------
# Worst corner and marks
# ------------------------------------------------------------------------------

@dataclass
class Line:
    row: Row
    values: dict = field(default_factory=dict)

    def worst(self, corners=SIGNOFF):
        """(value, corner) of least margin. A tie goes to the corner listed first."""
        return min(((self.values[corner], corner) for corner in corners),
                   key=lambda pair: self.row.margin(pair[0]))

    def mark(self, corner):
        margin = self.row.margin(self.values[corner])
        if margin < 0:
            return "missed"
        if margin <= NEAR:
            return "near"
        return ""


def lines(rows, values, units):
    """A Line for each row, with one value at each of the seven corners."""
    known = {row.name for row in rows}
    if unknown := sorted(set(values) - known):
        raise CrossingError(f"values.csv holds rows that no study bench gives: {', '.join(unknown)}")

    found = []
    for row in rows:
        if row.name not in values:
            raise CrossingError(f"row {row.name} has no value in values.csv")
        if units[row.name] != row.unit:
            raise CrossingError(f"row {row.name} is in {units[row.name]} in values.csv, "
                                f"and in {row.unit} in the configuration")
        at = values[row.name]
        if stray := sorted(set(at) - set(CORNERS)):
            raise CrossingError(f"row {row.name} has values at {', '.join(stray)}, "
                                f"which is none of the study's corners")
        if missing := [corner for corner in CORNERS if corner not in at]:
            raise CrossingError(f"row {row.name} has no value at {', '.join(missing)}")

        # A figure printed more than once at a corner counts at its worst.
        line = Line(row, {corner: min(at[corner], key=row.margin) for corner in CORNERS})
        found.append(line)
    return found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def cell(line, corner):
    mark = line.mark(corner)
    text = number(line.values[corner])
    return f"**{text}** {mark}" if mark else text


def table(found, label, command, commit, changed=(), file_name=None):
    """Text of the generated reStructuredText table."""
    rule = ".. " + "=" * 76
    file_name = file_name or f"crossings_{label}.rst"
    text = [rule, f".. {file_name}   Crossing study table, generated", rule,
            f".. Generated by erdis crossings at commit {commit}. Do not edit.",
            f".. Command: {command[0]}",
            f".. Runs:    {command[1]}"]
    if changed:
        text.append(f".. Files changed from that commit: {', '.join(changed)}")
    text.append("")

    changes = f", with {', '.join(changed)} changed from it," if changed else ""
    sentence = (f"The figures below were simulated on the schematic at commit {commit}{changes} by "
                f"``{command[0]}``. A crossing value in bold is marked missed outside its limit, "
                f"and near when it lies within {NEAR * 100:.0f} % of it.")
    text += [*textwrap.wrap(sentence, 78, break_on_hyphens=False, break_long_words=False), "",
             f".. list-table:: Crossing study, {label}",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Limit",
             "     - Unit",
             "     - Worst sign-off corner",
             *[f"     - {corner}" for corner in CROSSINGS]]
    for line in found:
        row = line.row
        value, corner = line.worst()
        name = f"{row.name} (stretch)" if row.stretch else row.name
        text += [f"   * - {name}",
                 f"     - {row.limit_text()}",
                 f"     - {UNITS[row.unit]}",
                 f"     - {number(value)} ({corner})",
                 *[f"     - {cell(line, crossing)}" for crossing in CROSSINGS]]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def sim_command(label, jobs, config=CONFIG):
    return ["signoff", "sim", config, *BENCHES, "--corner", ",".join(CORNERS), "--schematic",
            "-j", str(jobs), "--out", f"build/crossings/{label}"]


def git(root, *words):
    try:
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"git cannot run: {error}") from error
    if result.returncode != 0:
        raise CrossingError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def simulate(command, root):
    """Run signoff sim, echo its output, and return its exit status and output."""
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True)
    except OSError as error:
        raise CrossingError(f"signoff cannot run: {error}") from error
    output = []
    for text in process.stdout:
        sys.stdout.write(text)
        output.append(text)
    return process.wait(), "".join(output)


def unmeasured(output, log):
    """Fail on the rows that signoff sim reports as not measured, with its first reason."""
    if found := UNMEASURED.findall(output):
        names = ", ".join(name for name, _ in found)
        raise CrossingError(f"signoff sim measured no value for {names}: {found[0][1]}; see {log}")


def judge_exit(status, found, log):
    """signoff sim exits with 1 when a binding row misses at any corner, so that status
    is taken only where the values show such a miss, and 0 only where they show none."""
    missed = [line.row.name for line in found if not line.row.stretch
              and any(line.row.margin(value) < 0 for value in line.values.values())]
    if status == 0 and missed:
        raise CrossingError(f"signoff sim exited with 0, and {', '.join(missed)} miss in values.csv; see {log}")
    if status == 1 and not missed:
        raise CrossingError(f"signoff sim exited with 1, and no binding row misses in values.csv; see {log}")
    if status not in (0, 1):
        raise CrossingError(f"signoff sim exited with {status}; see {log}")


def study(label, jobs=None, table_path=None, root=".", config=CONFIG, models=None):
    """Run the study's benches at every corner and write the table. Returns its path."""
    if not NAME.fullmatch(label):
        raise CrossingError(f"label {label!r} may hold only letters, digits and _ . + -")
    root = Path(root)
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise CrossingError(f"--jobs {jobs}: at least one run must go at a time")
    table_path = Path(table_path or f"doc/crossings_{label}.rst")

    corners, entries = read_config(config, root)
    if missing := [corner for corner in CORNERS if corner not in corners]:
        raise CrossingError(f"{config} and its includes have no corner {', '.join(missing)}")
    check_corners(corners, models)
    rows = study_rows(entries)
    commit = git(root, "rev-parse", "--short", "HEAD")
    changed = git(root, "diff", "--name-only", "HEAD").split()

    # A values.csv left by an earlier run must not stand in for this one.
    command = sim_command(label, jobs, config)
    out = root / "build" / "crossings" / label
    (out / "spec" / "values.csv").unlink(missing_ok=True)
    status, output = simulate(command, root)
    out.mkdir(parents=True, exist_ok=True)
    log = out / "signoff.log"
    log.write_text(output)
    if status not in (0, 1):
        raise CrossingError(f"signoff sim exited with {status}; see {log}")

    unmeasured(output, log)
    found = lines(rows, *read_values(out / "spec" / "values.csv"))
    judge_exit(status, found, log)

    invoked = f"erdis crossings --jobs {jobs} --label {label} --table {table_path}"
    text = table(found, label, (invoked, " ".join(command)), commit, changed, table_path.name)
    target = root / table_path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
