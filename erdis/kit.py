# ==============================================================================
# kit.py   Process kit names, paths and sign-off corners
# ==============================================================================

import os
from pathlib import Path

KIT = "ihp-sg13g2"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Drawn gate length range of the low-voltage MOS devices, um
LENGTH_MIN_UM = 0.13
LENGTH_MAX_UM = 10.0

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      {"process": "tt", "temp": 27,  "res": "typ", "cap": "typ"},
    "ss_hot":  {"process": "ss", "temp": 85,  "res": "wcs", "cap": "wcs"},
    "ff_cold": {"process": "ff", "temp": -20, "res": "bcs", "cap": "bcs"},
}

# MOS process and temperature of the crossing study, beside the sign-off ones
CROSSINGS = {
    "ss_cold": {"process": "ss", "temp": -20},
    "ff_hot":  {"process": "ff", "temp": 85},
}

MOS_CORNERS = {name: {"process": entry["process"], "temp": entry["temp"]}
               for name, entry in {**CORNERS, **CROSSINGS}.items()}


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown process kit '{name}': Erdis supports {KIT} only")
    return name


def check_device(model, allowed=DEVICES):
    if model not in allowed:
        raise KitError(f"device '{model}' is not one of {', '.join(allowed)}")
    return model


def check_length(length_um):
    # A small tolerance keeps 0.13 from failing on its binary rounding.
    if not LENGTH_MIN_UM - 1e-9 <= length_um <= LENGTH_MAX_UM + 1e-9:
        raise KitError(f"L = {length_um} um is outside {LENGTH_MIN_UM} to {LENGTH_MAX_UM} um")
    return length_um


def mos_corner(name):
    if name not in MOS_CORNERS:
        raise KitError(f"unknown corner '{name}': the kit's MOS corners here are "
                       f"{', '.join(MOS_CORNERS)}")
    return MOS_CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def spiceinit():
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def model_dir():
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


def corner_libs(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}'")
    entry = CORNERS[corner]
    return [
        f".lib cornerMOSlv.lib mos_{entry['process']}",
        f".lib cornerCAP.lib cap_{entry['cap']}",
        f".lib cornerRES.lib res_{entry['res']}",
    ]
