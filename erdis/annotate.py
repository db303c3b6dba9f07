# ==============================================================================
# annotate.py   Figures of the drawn cells that the sizer reads back
# ==============================================================================

import argparse
import hashlib
import json
import math
import subprocess
import sys
from pathlib import Path

import yaml

from erdis import runner, sizing, wiring

CONFIG      = "signoff/integrator.toml"
EXTRACTED   = "build/extracted"
SIM_OUT     = "build/annotate"
SIM_LIMIT_S = 900
FINISHED    = "Not a sign-off."    # signoff sim's last line once every run is done

# Cells with a terminal on SUM beside the array, whose extracted coupling
# joins the gain-error budget. The array's own comes from its candidates.
CELLS = {
    "switches": {"sum": "SUM", "joined": ("r0", "r1", "r2", "r3")},
    "ota":      {"sum": "INN", "joined": ()},
}

# The loop bench gives the gain at AGND, the swing bench the least over
# OUT = AGND +/- 0.35 V and the gain at both ends and the middle.
GAIN_BENCHES = {"loop": "dc_gain_db", "swing": "gain_min_db"}
SWING_POINTS = ("gain_low_db", "gain_mid_db", "gain_high_db")
GAIN_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot_low")
CROSSINGS    = ("ff_hot_low",)      # corners of the sign-off run that the sizer's tables do not hold


class AnnotationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# OTA identity
# ------------------------------------------------------------------------------

def ota_digest(devices, capacitors, resistors):
    """Short digest of the OTA's device, capacitor and resistor lists."""
    text = json.dumps([devices, capacitors, resistors], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def sizing_digest(data):
    try:
        return ota_digest(data["devices"], data["capacitors"], data["resistors"])
    except KeyError as error:
        raise AnnotationError(f"sizing: no {error.args[0]} list") from None


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def couplings(extracted):
    """SUM-to-OUT and SUM-to-other capacitance of each cell, fF."""
    found = {}
    for cell, entry in CELLS.items():
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise AnnotationError(f"{path}: no extracted {cell} cell")
        try:
            result = wiring.wiring(path, entry["sum"], plates=False, joined=entry["joined"])
        except wiring.WiringError as error:
            raise AnnotationError(f"{cell}: {error}") from None
        found[cell] = {"sum_net": entry["sum"], "sum_out_ff": round(result["out_beyond_ff"], 4),
                       "sum_other_ff": round(result["others_wiring_ff"], 4), "netlist": str(path)}
    return found


def run_benches(config, out, corners=GAIN_CORNERS):
    command = ["signoff", "sim", config, *GAIN_BENCHES, "--corner", ",".join(corners), "-j", "1", "--out", out]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=SIM_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AnnotationError(f"signoff sim did not run: {error}") from None
    # A row that a bench misses, such as the OTA gain at the fast-hot
    # crossing, ends the run with a non-zero code; the figures still stand
    # when the run got to its closing line.
    if result.returncode and FINISHED not in result.stdout:
        raise AnnotationError(f"signoff sim failed ({result.returncode}): "
                              f"{(result.stderr or result.stdout).strip()[-400:]}")


def slope_gain_db(low_db, mid_db, high_db):
    """Gain whose inverse is the mean of 1/A over the swing (Simpson's rule),
    which sets the transfer slope between the ends."""
    inverse = (10 ** (-low_db / 20) + 4 * 10 ** (-mid_db / 20) + 10 ** (-high_db / 20)) / 6
    return -20 * math.log10(inverse)


def read_gains(out, corners=GAIN_CORNERS):
    """Gain at AGND, the least over the swing and the slope's gain at each corner, dB, from the run logs."""
    gains = {}
    for corner in corners:
        entry, points = {}, {}
        for bench, figure in GAIN_BENCHES.items():
            log = Path(out) / "spec" / bench / corner / "run.log"
            try:
                figures = runner.parse(log.read_text(), log)
            except OSError as error:
                raise AnnotationError(f"{log}: {error.strerror or error}") from None
            except runner.RunError as error:
                raise AnnotationError(str(error)) from None
            wanted = (figure, *SWING_POINTS) if bench == "swing" else (figure,)
            for name in wanted:
                if name not in figures:
                    raise AnnotationError(f"{log}: no {name} printed")
            entry[f"{bench}_{figure}"] = round(figures[figure], 4)
            points.update({name: figures[name] for name in wanted[1:]})
        entry["least_db"] = min(entry.values())
        entry["slope_db"] = round(slope_gain_db(*(points[name] for name in SWING_POINTS)), 4)
        gains[corner] = entry
    return gains


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(sizing_path, extracted, gains):
    """The couplings, and the gains with the sizer's equation gain of the
    same OTA beside them, for the ratio that an unmeasured OTA takes."""
    data = sizing.load(sizing_path)
    for corner, entry in gains.items():
        if corner in CROSSINGS:
            continue
        figure = data.get("predicted", {}).get(f"gain_min_{corner}_db")
        if not isinstance(figure, dict) or "value" not in figure:
            raise AnnotationError(f"{sizing_path}: no gain_min_{corner}_db")
        entry["equation_db"] = round(float(figure["value"]), 4)
    return {"ota": {"digest": sizing_digest(data), "gain": gains}, "couplings": couplings(extracted)}


def dump(data, source):
    head = (f"# annotation.yaml  Generated by erdis annotate from {source}. Do not edit.\n"
            "# SUM couplings of the drawn cells beside the array, extracted by signoff and read by\n"
            "# erdis.wiring, and the drawn OTA's gain from the loop and swing benches, in dB.\n")
    return head + yaml.safe_dump(data, sort_keys=False, width=150)


def annotate(profile, root, config=CONFIG, extracted=EXTRACTED, out=SIM_OUT):
    """Measure the drawn cells of a profile and write root/designs/PROFILE/annotation.yaml."""
    folder = Path(root) / "designs" / profile
    sizing_path = folder / "sizing.yaml"
    run_benches(config, out)
    data = record(sizing_path, extracted, read_gains(out))
    path = folder / "annotation.yaml"
    path.write_text(dump(data, f"the cells drawn from designs/{profile}/sizing.yaml"))
    return path


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise AnnotationError(f"{where} is {value!r}, not a finite figure of at least 0")
    return float(value)


def load(path):
    """The annotation of a profile, checked; a missing cell or figure is named."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise AnnotationError(f"{path}: no annotation of the drawn cells ({error.strerror or error}); "
                              "run make annotate") from None
    except yaml.YAMLError as error:
        raise AnnotationError(f"{path}: not YAML ({error})") from None
    if not isinstance(data, dict):
        raise AnnotationError(f"{path}: not a mapping")
    found = data.get("couplings") or {}
    for cell in CELLS:
        entry = found.get(cell)
        if not isinstance(entry, dict):
            raise AnnotationError(f"{path}: no extraction of the {cell} cell")
        for key in ("sum_out_ff", "sum_other_ff"):
            positive(entry.get(key), f"{path}: {cell} {key}")
    ota = data.get("ota")
    if not isinstance(ota, dict) or not isinstance(ota.get("digest"), str):
        raise AnnotationError(f"{path}: no OTA digest")
    gains = ota.get("gain")
    if not isinstance(gains, dict) or not gains:
        raise AnnotationError(f"{path}: no measured OTA gain")
    for corner in GAIN_CORNERS:
        entry = gains.get(corner)
        if not isinstance(entry, dict):
            raise AnnotationError(f"{path}: no measured OTA gain at {corner}")
        least = positive(entry.get("least_db"), f"{path}: OTA least_db at {corner}")
        slope = positive(entry.get("slope_db"), f"{path}: OTA slope_db at {corner}")
        if slope < least - 1e-6:
            raise AnnotationError(f"{path}: OTA slope_db at {corner} is under its least_db")
        if corner not in CROSSINGS:
            positive(entry.get("equation_db"), f"{path}: OTA equation_db at {corner}")
        measured = [positive(entry.get(f"{bench}_{figure}"), f"{path}: OTA {bench} {figure} at {corner}")
                    for bench, figure in GAIN_BENCHES.items()]
        if abs(least - min(measured)) > 1e-6:
            raise AnnotationError(f"{path}: OTA least_db at {corner} is not the least of its benches")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m erdis.annotate",
                                     description="Figures of the drawn cells that the sizer reads back")
    parser.add_argument("profile")
    parser.add_argument("--root", default="build/render", help="folder that holds designs/PROFILE/sizing.yaml")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--out", default=SIM_OUT, help="run folder of the gain benches")
    options = parser.parse_args(argv)
    try:
        path = annotate(options.profile, options.root, options.config, options.extracted, options.out)
        load(path)
    except (AnnotationError, sizing.SizingError) as error:
        print(f"annotate: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    sys.stdout.write(Path(path).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
