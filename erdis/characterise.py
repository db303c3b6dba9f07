# ==============================================================================
# characterise.py   gm/ID and passive tables of the kit's devices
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

# Drain noise
NOISE_HZ      = 1e4      # and a decade either side, to see that it is white
WHITE_SPREAD  = 0.01
BOLTZMANN     = 1.380649e-23
KELVIN        = 273.15

# Off state, gate and bulk grounded
OFF_DRAINS    = 2        # drain at the source voltage, then VDS above it

# Passives
RESISTOR      = {"width": 1.0, "short": 10.0, "long": 40.0}   # rppd, um
CAPACITOR     = {"small": 10.0, "large": 30.0}                # cap_cmim sides, um
PASSIVE_HZ    = 1e3

TEMPLATE         = "gmid.sp.j2"
PASSIVE_TEMPLATE = "passives.sp.j2"
SWEEP            = "sweep.dat"
NOISE            = "noise.dat"
PASSIVE_DATA     = "passives.dat"
PASSIVES         = "passives.csv"
OFF              = "off.dat"
OFF_DRAIN        = "offdrain.dat"
OFF_FOLDER       = "off"

COLUMNS = ("l_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f", "gm_id",
           "id_w_ua_um", "gm_gds", "ft_hz", "vth_v", "vdsat_v",
           "ig_a", "sid_a2_hz", "gamma")

OFF_COLUMNS = ("l_um", "v_v", "terminal_a", "source_a", "drain_a")

PASSIVE_UNITS = {
    "r_square_ohm":  "ohm",
    "r_end_ohm":     "ohm",
    "c_area_ff_um2": "fF/um2",
    "c_edge_ff_um":  "fF/um",
}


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
    noise = {
        "points": POINTS,
        "step":   number(sign * VGS_STEP),
        "low":    number(NOISE_HZ / 10),
        "high":   number(NOISE_HZ * 10),
    }
    off = {
        "stop": number(sign * VDD),
        "step": number(sign * VGS_STEP),
        "vds":  number(sign * VDS),
    }
    values = {"device": device, "corner": corner, "process": entry["process"],
              "temp": entry["temp"], "length_um": length_um, "width_um": WIDTH_UM,
              "sweep": sweep, "noise": noise, "off": off}
    return runner.Job(folder=f"gmid/{corner}/{device}/l{length_um:g}", template=TEMPLATE,
                      values=values, outputs={SWEEP: POINTS * DRAINS, NOISE: POINTS,
                                              OFF: POINTS * OFF_DRAINS, OFF_DRAIN: POINTS})


def jobs(corners, devices, lengths):
    batch = [job(corner, device, length)
             for corner in corners for device in devices for length in sorted(lengths)]
    if not batch:
        raise kit.KitError("no corner, device or L to sweep")
    return batch


def check_columns(data, names, rows, name, folder):
    missing = [column for column in names if column not in data]
    if missing:
        raise runner.RunError(f"{folder}: {name} has no column {', '.join(missing)}")
    count = len(data[names[0]])
    if count != rows:
        raise runner.RunError(f"{folder}: {name} has {count} rows, not {rows}")


def white_noise(noise, gm, temp_c, folder):
    """White drain noise density and gamma at every Vgs."""
    check_columns(noise, ("vg_noise", "low", "white", "high"), POINTS, NOISE, folder)
    gate = np.abs(np.array(noise["vg_noise"], dtype=float))
    if np.max(np.abs(gate - np.arange(POINTS) * VGS_STEP)) > VGS_STEP / 100:
        raise runner.RunError(f"{folder}: {NOISE} is not ordered as the sweep")

    low, white, high = (np.array(noise[name], dtype=float) for name in ("low", "white", "high"))
    if np.any(white <= 0):
        raise runner.RunError(f"{folder}: a white drain noise density is not positive")
    spread = np.maximum(np.abs(low / white - 1), np.abs(high / white - 1))
    worst = int(np.argmax(spread))
    if spread[worst] > WHITE_SPREAD:
        raise runner.RunError(
            f"{folder}: drain noise less flicker changes by {spread[worst]:.1%} between "
            f"{NOISE_HZ / 10:g} and {NOISE_HZ * 10:g} Hz at Vgs = {gate[worst]:.2f} V")

    if np.any(gm == 0):
        raise runner.RunError(f"{folder}: gm is zero, so gamma is not defined")
    return white, white / (4 * BOLTZMANN * (temp_c + KELVIN) * gm)


def rows(sweep, noise, length_um, temp_c, folder):
    """Table rows of one run: the middle drain voltage, gds from the outer two."""
    check_columns(sweep, ("v-sweep", "id", "gm", "cgg", "vth", "vdsat", "ig"),
                  POINTS * DRAINS, SWEEP, folder)
    scale = np.abs(np.array(sweep["v-sweep"], dtype=float))
    expected = np.tile(np.arange(POINTS) * VGS_STEP, DRAINS)
    if np.max(np.abs(scale - expected)) > VGS_STEP / 100:
        raise runner.RunError(f"{folder}: {SWEEP} is not ordered as the sweep")

    def block(name, index):
        return np.array(sweep[name][index * POINTS:(index + 1) * POINTS], dtype=float)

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

    density, gamma = white_noise(noise, gm, temp_c, folder)
    gate = block("ig", 1)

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
            gate[index],
            density[index],
            gamma[index],
        ))
    return table


def off_rows(off, drain_sweep, device, length_um, folder):
    """Off-state rows of one run: terminal, source-swept and drain-swept channel currents."""
    check_columns(off, ("v-sweep", "drain", "source"), POINTS * OFF_DRAINS, OFF, folder)
    check_columns(drain_sweep, ("v-sweep", "drain", "source"), POINTS, OFF_DRAIN, folder)
    grid = np.arange(POINTS) * VGS_STEP
    for name, data, count in ((OFF, off, OFF_DRAINS), (OFF_DRAIN, drain_sweep, 1)):
        scale = np.abs(np.array(data["v-sweep"], dtype=float))
        if np.max(np.abs(scale - np.tile(grid, count))) > VGS_STEP / 100:
            raise runner.RunError(f"{folder}: {name} is not ordered as the sweep")

    # A PMOS is swept below its grounded gate and bulk, so its currents are
    # negated to read as the NMOS ones, drawn into the terminal.
    sign = -1 if device == "sg13_lv_pmos" else 1
    drain = sign * np.array(off["drain"], dtype=float)
    source = sign * np.array(off["source"], dtype=float)
    terminal = drain[:POINTS]
    channel_source = terminal - source[POINTS:]
    channel_drain = -sign * np.array(drain_sweep["source"], dtype=float)
    if np.any(channel_drain[1:] <= 0):
        raise runner.RunError(f"{folder}: an off-state channel current with the source at 0 V "
                              f"is not positive")
    # Adding 0.0 turns the -0.0 of the points at 0 V into 0.0.
    return [(length_um, grid[index], terminal[index] + 0.0, channel_source[index] + 0.0,
             channel_drain[index] + 0.0) for index in range(POINTS)]


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def passive_jobs(corners):
    """One run of rppd and cap_cmim at each sign-off corner among corners."""
    batch = []
    for corner in corners:
        if corner not in kit.CORNERS:
            continue
        entry = kit.CORNERS[corner]
        values = {"corner": corner, "res": entry["res"], "cap": entry["cap"],
                  "temp": entry["temp"], "resistor": RESISTOR, "capacitor": CAPACITOR,
                  "frequency": number(PASSIVE_HZ)}
        batch.append(runner.Job(folder=f"gmid/{corner}/passives", template=PASSIVE_TEMPLATE,
                                values=values, outputs={PASSIVE_DATA: 1}))
    return batch


def passive_values(data, folder):
    """Sheet and end resistance of rppd, area and edge capacitance of cap_cmim."""
    names = ("r_short", "r_long", "c_small", "c_large")
    check_columns(data, names, 1, PASSIVE_DATA, folder)
    r_short, r_long, c_small, c_large = (float(data[name][0]) for name in names)

    # Per square of drawn width, so R = r_square * L / W + r_end at W = 1 um
    width, short, long = RESISTOR["width"], RESISTOR["short"], RESISTOR["long"]
    r_square = width * (r_long - r_short) / (long - short)
    r_end = r_short - r_square * short / width

    # C = area * side^2 + edge * 4 side, solved for the two squares
    small, large = CAPACITOR["small"], CAPACITOR["large"]
    c_small, c_large = c_small * 1e15, c_large * 1e15
    area = (c_large / large - c_small / small) / (large - small)
    edge = (c_small - area * small ** 2) / (4 * small)

    values = {"r_square_ohm": r_square, "r_end_ohm": r_end,
              "c_area_ff_um2": area, "c_edge_ff_um": edge}
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise runner.RunError(f"{folder}: {name} = {value:g} is not positive")
    return values


# ------------------------------------------------------------------------------
# Whole characterisation
# ------------------------------------------------------------------------------

def table_path(root, corner, device):
    return Path(root) / "gmid" / corner / f"{device}.csv"


def passives_path(root, corner):
    return Path(root) / "gmid" / corner / PASSIVES


def off_path(root, corner, device):
    # Apart from the gm/ID tables, so that the charts and their readers pass it by
    return Path(root) / "gmid" / corner / OFF_FOLDER / f"{device}.csv"


def characterise(root="build", corners=tuple(kit.MOS_CORNERS), devices=kit.TRANSISTORS,
                 lengths=LENGTHS_UM, workers=None):
    """Sweep every device at every corner and L, measure the passives at the
    sign-off corners, and write one table each."""
    sweeps = jobs(corners, devices, lengths)
    passives = passive_jobs(corners)
    results = runner.run_all(sweeps + passives, Path(root) / "runs", workers)

    tables, off_tables = {}, {}
    for entry, result in zip(sweeps, results):
        values = entry.values
        key = (values["corner"], values["device"])
        folder = Path(root) / "runs" / entry.folder
        tables.setdefault(key, []).extend(
            rows(result[SWEEP], result[NOISE], values["length_um"], values["temp"], folder))
        off_tables.setdefault(key, []).extend(
            off_rows(result[OFF], result[OFF_DRAIN], values["device"], values["length_um"], folder))

    written = []
    for (corner, device), table in tables.items():
        path = table_path(root, corner, device)
        write_table(path, corner, device, table)
        written.append(path)
    for (corner, device), table in off_tables.items():
        path = off_path(root, corner, device)
        write_off_table(path, corner, device, table)
        written.append(path)

    for entry, result in zip(passives, results[len(sweeps):]):
        corner = entry.values["corner"]
        folder = Path(root) / "runs" / entry.folder
        path = passives_path(root, corner)
        write_passives(path, corner, passive_values(result[PASSIVE_DATA], folder))
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def write_table(path, corner, device, table):
    entry = kit.mos_corner(corner)
    lines = [f"# {device} at {corner} ({entry['process']}, {entry['temp']} C), W = {WIDTH_UM:g} um, "
             f"Vds = {VDS:g} V, white drain noise at {NOISE_HZ:g} Hz. "
             f"Generated by erdis characterise. Do not edit.",
             ",".join(COLUMNS)]
    for row in table:
        length, vgs, *rest = row
        lines.append(",".join([f"{length:g}", f"{vgs:.3f}", *(f"{value:.6e}" for value in rest)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_off_table(path, corner, device, table):
    entry = kit.mos_corner(corner)
    side = "below" if device == "sg13_lv_pmos" else "above"
    lines = [f"# {device} at {corner} ({entry['process']}, {entry['temp']} C), W = {WIDTH_UM:g} um, "
             f"gate and bulk at 0 V, v_v {side} them. terminal_a is drawn by a drain or source at v_v with the other "
             f"at v_v too, source_a is the channel current with the source at v_v and the drain "
             f"{VDS:g} V further, drain_a with the drain at v_v and the source at 0 V. "
             f"Generated by erdis characterise. Do not edit.",
             ",".join(OFF_COLUMNS)]
    for length, voltage, *rest in table:
        lines.append(",".join([f"{length:g}", f"{voltage:.3f}", *(f"{value:.9e}" for value in rest)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_passives(path, corner, values):
    entry = kit.CORNERS[corner]
    lines = [f"# rppd and cap_cmim at {corner} (res_{entry['res']}, cap_{entry['cap']}, "
             f"{entry['temp']} C), rppd W = {RESISTOR['width']:g} um. "
             f"Generated by erdis characterise. Do not edit.",
             "quantity,value,unit"]
    lines += [f"{name},{values[name]:.6e},{unit}" for name, unit in PASSIVE_UNITS.items()]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load_passives(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read passive table: {error}") from error
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0] != "quantity,value,unit":
        raise TableError(f"{path}: header is not quantity,value,unit")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != 3:
            raise TableError(f"{path}: row {number} has {len(words)} fields, not 3")
        name, word, unit = words
        if name not in PASSIVE_UNITS:
            raise TableError(f"{path}: unknown quantity '{name}'")
        if name in values:
            raise TableError(f"{path}: {name} is given twice")
        if unit != PASSIVE_UNITS[name]:
            raise TableError(f"{path}: {name} is in '{unit}', not {PASSIVE_UNITS[name]}")
        try:
            value = float(word)
        except ValueError:
            raise TableError(f"{path}: {name} is not numeric: {word}") from None
        if not (math.isfinite(value) and value > 0):
            raise TableError(f"{path}: {name} = {word} is not a finite positive number")
        values[name] = value

    missing = [name for name in PASSIVE_UNITS if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return values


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


def across_lengths(table, length_um, evaluate):
    """evaluate(L) at a swept L, or between the two swept L around it in log L and log value.

    evaluate returns a number or a mapping of numbers.
    """
    try:
        kit.check_length(length_um)
    except kit.KitError as error:
        raise TableError(f"{table.path}: {error}") from error

    lengths = table.lengths
    for length in lengths:
        if math.isclose(length, length_um, rel_tol=1e-9):
            return evaluate(length)
    if not lengths[0] < length_um < lengths[-1]:
        raise TableError(f"{table.path}: L = {length_um:g} um is outside the swept range "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")
    upper = next(index for index, length in enumerate(lengths) if length > length_um)
    short, long = lengths[upper - 1], lengths[upper]
    weight = math.log(length_um / short) / math.log(long / short)

    # fT goes nearly as 1/L^2 and ID/W as 1/L, so a straight line in L
    # between 3 and 5 um overstates fT at 4 um by a fifth.
    def blend(low, high):
        if low > 0 and high > 0:
            return math.exp((1 - weight) * math.log(low) + weight * math.log(high))
        return (1 - weight) * low + weight * high

    low, high = evaluate(short), evaluate(long)
    if isinstance(low, dict):
        return {name: blend(low[name], high[name]) for name in low}
    return blend(low, high)


def lookup(table, quantity, gm_id, length_um):
    """A column of the table at a gm/ID and L, between swept L in log L and log value."""
    if quantity not in COLUMNS or quantity in ("l_um", "gm_id"):
        raise TableError(f"{table.path}: no quantity '{quantity}'")
    return across_lengths(table, length_um, lambda length: at_gm_id(table, length, quantity, gm_id))
