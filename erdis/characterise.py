# ==============================================================================
# characterise.py   gm/ID tables of the kit's MOS devices
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from erdis import kit, runner

LENGTHS_UM    = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 5.0, 7.0, 10.0)
WIDTH_UM      = 4.0      # one finger, as wide as the seed OTA's
VDD           = 1.2
VDS           = VDD / 2
VGS_STEP      = 0.01
VDS_STEP      = 0.02
POINTS        = round(VDD / VGS_STEP) + 1
DRAINS        = 3
LEAKAGE_UA_UM = 1e-4     # ID/W under which gm and gds may take any sign

TEMPLATE = "gmid.sp.j2"
SWEEP    = "sweep.dat"

COLUMNS = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id",
           "id_w_ua_um", "gm_gds", "ft_hz", "vth_v", "vdsat_v")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def job(corner, device, length_um):
    entry = kit.mos_corner(corner)
    kit.check_device(device, kit.TRANSISTORS)
    kit.check_length(length_um)
    sign = -1 if device == "sg13_lv_pmos" else 1
    sweep = {
        "sign":     number(-sign),
        "vd":       number(sign * VDS),
        "vg_stop":  number(sign * VDD),
        "vg_step":  number(sign * VGS_STEP),
        "vd_start": number(sign * (VDS - VDS_STEP)),
        "vd_stop":  number(sign * (VDS + VDS_STEP)),
        "vd_step":  number(sign * VDS_STEP),
    }
    values = {"device": device, "corner": corner, "process": entry["process"],
              "temp": entry["temp"], "length_um": length_um, "width_um": WIDTH_UM,
              "sweep": sweep}
    return runner.Job(folder=f"gmid/{corner}/{device}/l{length_um:g}", template=TEMPLATE,
                      values=values, outputs={SWEEP: POINTS * DRAINS})


def jobs(corners, devices, lengths):
    batch = [job(corner, device, length)
             for corner in corners for device in devices for length in sorted(lengths)]
    if not batch:
        raise kit.KitError("no corner, device or L to sweep")
    return batch


def rows(data, length_um, folder):
    """Table rows of one sweep: the middle drain voltage, gds from the outer two."""
    missing = [name for name in ("v-sweep", "id", "gm", "cgg", "vth", "vdsat") if name not in data]
    if missing:
        raise runner.RunError(f"{folder}: {SWEEP} has no column {', '.join(missing)}")
    scale = np.abs(np.array(data["v-sweep"], dtype=float))
    if scale.size != POINTS * DRAINS:
        raise runner.RunError(f"{folder}: {SWEEP} has {scale.size} rows, not {POINTS * DRAINS}")
    expected = np.tile(np.arange(POINTS) * VGS_STEP, DRAINS)
    if np.max(np.abs(scale - expected)) > VGS_STEP / 100:
        raise runner.RunError(f"{folder}: {SWEEP} is not ordered as the sweep")

    def block(name, index):
        return np.array(data[name][index * POINTS:(index + 1) * POINTS], dtype=float)

    current = block("id", 1)
    gds = (block("id", 2) - block("id", 0)) / (2 * VDS_STEP)
    gm = block("gm", 1)
    cgg = block("cgg", 1)
    if np.any(current <= 0) or np.any(cgg <= 0) or np.any(gds == 0):
        raise runner.RunError(f"{folder}: a drain current or Cgg is not positive, or gds is zero")

    # Under the leakage floor the model may give a negative gm or gds (the
    # cold PMOS at Vgs = 0 does), and those points are kept as given.
    conducting = current / WIDTH_UM * 1e6 >= LEAKAGE_UA_UM
    if np.any(gm[conducting] <= 0) or np.any(gds[conducting] <= 0):
        raise runner.RunError(f"{folder}: gm or gds is not positive above {LEAKAGE_UA_UM:g} uA/um")

    table = []
    for index in range(POINTS):
        table.append((
            length_um,
            index * VGS_STEP,
            current[index],
            gm[index],
            gds[index],
            cgg[index],
            gm[index] / current[index],
            current[index] / WIDTH_UM * 1e6,
            gm[index] / gds[index],
            gm[index] / (2 * math.pi * cgg[index]),
            block("vth", 1)[index],
            block("vdsat", 1)[index],
        ))
    return table


def table_path(root, corner, device):
    return Path(root) / "gmid" / corner / f"{device}.csv"


def characterise(root="build", corners=tuple(kit.MOS_CORNERS), devices=kit.TRANSISTORS,
                 lengths=LENGTHS_UM, workers=None):
    """Sweep every device at every corner and L, and write one table each."""
    batch = jobs(corners, devices, lengths)
    results = runner.run_all(batch, Path(root) / "runs", workers)

    tables = {}
    for entry, result in zip(batch, results):
        values = entry.values
        key = (values["corner"], values["device"])
        folder = Path(root) / "runs" / entry.folder
        tables.setdefault(key, []).extend(rows(result[SWEEP], values["length_um"], folder))

    written = []
    for (corner, device), table in tables.items():
        path = table_path(root, corner, device)
        write_table(path, corner, device, table)
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def write_table(path, corner, device, table):
    entry = kit.mos_corner(corner)
    lines = [f"# {device} at {corner} ({entry['process']}, {entry['temp']} C), W = {WIDTH_UM:g} um, "
             f"Vds = {VDS:g} V. Generated by erdis characterise. Do not edit.",
             ",".join(COLUMNS)]
    for row in table:
        length, vgs, *rest = row
        lines.append(",".join([f"{length:g}", f"{vgs:.3f}", *(f"{value:.6e}" for value in rest)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


@dataclass
class Table:
    path: Path
    curves: dict          # L in um: {column: array over Vgs}

    @property
    def lengths(self):
        return sorted(self.curves)


def load_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read table: {error}") from error
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")

    columns = {name: {} for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}: row {number} has {len(words)} values, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}: row {number} is not finite: {line}")
        for name, value in zip(COLUMNS, values):
            columns[name].setdefault(values[0], []).append(value)

    curves = {}
    for length in columns["l_um"]:
        curve = {name: np.array(columns[name][length]) for name in COLUMNS}
        order = np.argsort(curve["vgs_v"], kind="stable")
        curve = {name: values[order] for name, values in curve.items()}
        if len(curve["vgs_v"]) < 2 or np.any(np.diff(curve["vgs_v"]) <= 0):
            raise TableError(f"{path}: L = {length:g} um needs distinct Vgs points")
        curves[length] = curve
    return Table(path, curves)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def falling_start(ratio):
    """First index of the run at the high-Vgs end over which gm/ID falls."""
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    return start


def branch(curve):
    """The strong-inversion side of one L, where gm/ID falls as Vgs rises."""
    start = falling_start(curve["gm_id"])
    return {name: values[start:] for name, values in curve.items()}


def at_gm_id(table, length, quantity, gm_id):
    side = branch(table.curves[length])
    ratio = side["gm_id"]
    if len(ratio) < 2 or not ratio[-1] <= gm_id <= ratio[0]:
        raise TableError(f"{table.path}: gm/ID = {gm_id:g} is outside the swept range "
                         f"{ratio[-1]:.3g} to {ratio[0]:.3g} at L = {length:g} um")
    return float(np.interp(gm_id, ratio[::-1], side[quantity][::-1]))


def lookup(table, quantity, gm_id, length_um):
    """A column of the table at a gm/ID and L, between swept L in log L and log value."""
    if quantity not in COLUMNS or quantity in ("l_um", "gm_id"):
        raise TableError(f"{table.path}: no quantity '{quantity}'")
    try:
        kit.check_length(length_um)
    except kit.KitError as error:
        raise TableError(f"{table.path}: {error}") from error

    lengths = table.lengths
    for length in lengths:
        if math.isclose(length, length_um, rel_tol=1e-9):
            return at_gm_id(table, length, quantity, gm_id)
    if not lengths[0] < length_um < lengths[-1]:
        raise TableError(f"{table.path}: L = {length_um:g} um is outside the swept range "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")
    upper = next(index for index, length in enumerate(lengths) if length > length_um)
    short, long = lengths[upper - 1], lengths[upper]
    low = at_gm_id(table, short, quantity, gm_id)
    high = at_gm_id(table, long, quantity, gm_id)

    # fT goes nearly as 1/L^2 and ID/W as 1/L, so a straight line in L
    # between 3 and 5 um overstates fT at 4 um by a fifth.
    weight = math.log(length_um / short) / math.log(long / short)
    if low > 0 and high > 0:
        return math.exp((1 - weight) * math.log(low) + weight * math.log(high))
    return (1 - weight) * low + weight * high
