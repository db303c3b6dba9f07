# ==============================================================================
# runner.py   One ngspice run in its own folder
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from erdis import kit

FIGURE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|not found|singular matrix|timestep too small",
                   re.IGNORECASE)


class RunError(RuntimeError):
    pass


def deck_header(corner, netlists, vdd=1.2):
    libraries = kit.corner_libs(corner)
    lines = [f".param vdd={vdd}", f".temp {kit.CORNERS[corner]['temp']}", *libraries]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner="tt", netlists=()):
    """Run a bench deck with the corner's models and return its printed figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    (folder / "run.sp").write_text(title + "\n" + deck_header(corner, netlists) + body)

    if shutil.which("ngspice") is None:
        raise RunError(f"{folder}: ngspice is not installed")
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root().parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if ERROR.search(line):
            raise RunError(f"{folder}: {line.strip()}")
    return parse(log, folder)


def parse(log, folder="run"):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RunError(f"{folder}: no figure printed")
    return figures
