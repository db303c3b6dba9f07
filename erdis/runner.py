# ==============================================================================
# runner.py   ngspice runs, each in its own folder, shared among the cores
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from erdis import kit, render

FIGURE     = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NOT_FINITE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]]*)\s*=\s*[-+]?(inf|nan)\w*\s*$", re.IGNORECASE)
ERROR      = re.compile(r"^\s*(error|fatal)\b|could not find|not found|singular matrix|timestep too small"
                        r"|no such command|is not available|no such vector", re.IGNORECASE)

DECK = "run.sp"
LOG  = "run.log"


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def prepare(folder):
    """Empty the run folder and put the kit's .spiceinit in it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # Each run gets one thread, so the pool alone shares the cores. Transient
    # op is off, so an operating point that Newton, gmin and source stepping
    # cannot find fails at once. With it on, a sweep that did not converge
    # ran on for minutes.
    init = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\noptran 1 1 1 0 0 0\n")
    return folder


def execute(folder, text, outputs=()):
    """Run a deck in a prepared folder and return the ngspice log."""
    folder = Path(folder)
    (folder / DECK).write_text(text)
    if shutil.which("ngspice") is None:
        raise RunError(f"{folder}: ngspice is not installed")

    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root().parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if ERROR.search(line):
            raise RunError(f"{folder}: {line.strip()}")

    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise RunError(f"{folder}: no output {name}")
    return log


def deck_header(corner, netlists, vdd=1.2):
    libraries = kit.corner_libs(corner)
    lines = [f".param vdd={vdd}", f".temp {kit.CORNERS[corner]['temp']}", *libraries]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner="tt", netlists=()):
    """Run a bench deck with the corner's models and return its printed figures."""
    header = deck_header(corner, netlists)
    folder = prepare(folder)
    title, _, body = Path(deck).read_text().partition("\n")
    return parse(execute(folder, title + "\n" + header + body), folder)


def parse(log, folder="run"):
    figures = {}
    for line in log.splitlines():
        if NOT_FINITE.match(line):
            raise RunError(f"{folder}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RunError(f"{folder}: no figure printed")
    return figures


def read_data(path, rows=None):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    folder = path.parent
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{folder}: cannot read {path.name}: {error}") from error
    if not lines:
        raise RunError(f"{folder}: {path.name} is empty")

    names = lines[0].split()
    values = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RunError(f"{folder}: {path.name} line {number} has {len(words)} values, "
                           f"not {len(names)}")
        for column, word in zip(values, words):
            try:
                value = float(word)
            except ValueError:
                raise RunError(f"{folder}: {path.name} line {number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{folder}: {path.name} line {number}: {word}")
            column.append(value)

    count = len(lines) - 1
    if rows is not None and count != rows:
        raise RunError(f"{folder}: {path.name} has {count} rows, not {rows}")
    if count == 0:
        raise RunError(f"{folder}: {path.name} has no rows")
    return dict(zip(names, values))


# ------------------------------------------------------------------------------
# Batches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """A deck rendered from a template into root/folder, with its wrdata outputs."""
    folder: str
    template: str
    values: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)   # file name: expected row count or None


def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_job(job, root, templates=render.TEMPLATES):
    folder = Path(root) / job.folder
    try:
        text = render.render(job.template, folder=templates, **job.values)
        prepare(folder)
    except (render.RenderError, kit.KitError) as error:
        raise RunError(f"{folder}: {error}") from error
    execute(folder, text, tuple(job.outputs))
    return {name: read_data(folder / name, rows) for name, rows in job.outputs.items()}


def run_all(jobs, root, workers=None, templates=render.TEMPLATES):
    """Run every job and return their outputs in the order of the jobs."""
    jobs = list(jobs)
    folders = [job.folder for job in jobs]
    if len(set(folders)) != len(folders):
        raise RunError("two jobs share a run folder")
    workers = default_workers() if workers is None else workers
    if workers < 1:
        raise RunError(f"{workers} workers cannot run anything")

    def attempt(job):
        try:
            return run_job(job, root, templates), None
        except RunError as error:
            return None, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(attempt, jobs))

    # Every run ends before an error is raised, and the first failure in job
    # order is the one reported, so the report does not depend on the workers.
    failures = [error for _, error in outcomes if error is not None]
    if failures:
        more = f" ({len(failures) - 1} more failed)" if len(failures) > 1 else ""
        raise RunError(f"{failures[0]}{more}")
    return [result for result, _ in outcomes]
