# ==============================================================================
# leak.py   Off-state current drawn from SUM by the reset switches
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from erdis import characterise, kit

DEVICE       = "sg13_lv_nmos"
BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
KELVIN       = 273.15

# Bias range of the off table
TERMINAL_MAX = characterise.VDD                      # every terminal, V
SOURCE_MAX   = characterise.VDD - characterise.VDS   # lower channel terminal, V

# Middle node of the series pair
MIDDLE_TOLERANCE_V = 1e-9
MIDDLE_STEPS       = 100


class LeakError(characterise.TableError):
    pass


# ------------------------------------------------------------------------------
# Off table
# ------------------------------------------------------------------------------

@dataclass
class OffTable:
    path: Path
    curves: dict          # L in um: {column: array over v}

    @property
    def lengths(self):
        return sorted(self.curves)


def load_off_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LeakError(f"{path}: cannot read off-state table: {error}; "
                        f"erdis characterise writes it") from error
    lines = [line for line in lines if line and not line.startswith("#")]
    columns = characterise.OFF_COLUMNS
    if not lines or tuple(lines[0].split(",")) != columns:
        raise LeakError(f"{path}: header is not {','.join(columns)}")
    if len(lines) < 3:
        raise LeakError(f"{path}: too few rows")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(columns):
            raise LeakError(f"{path}: row {number} has {len(words)} values, not {len(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LeakError(f"{path}: row {number} is not numeric: {line}") from None
        if not all(math.isfinite(value) for value in row):
            raise LeakError(f"{path}: row {number} is not finite: {line}")
        values.setdefault(row[0], []).append(row)

    curves = {}
    for length, rows in values.items():
        data = np.array(sorted(rows, key=lambda row: row[1]))
        curve = {name: data[:, index] for index, name in enumerate(columns)}
        grid = curve["v_v"]
        if np.any(np.diff(grid) <= 0) or abs(grid[0]) > 1e-9 or grid[-1] < TERMINAL_MAX - 1e-9:
            raise LeakError(f"{path}: L = {length:g} um needs distinct v from 0 to {TERMINAL_MAX:g} V")
        used = grid <= SOURCE_MAX + 1e-9
        if np.any(curve["source_a"][used] <= 0) or np.any(curve["drain_a"][1:] <= 0):
            raise LeakError(f"{path}: L = {length:g} um has a channel current that is not positive")
        curves[length] = curve
    return OffTable(path, curves)


# ------------------------------------------------------------------------------
# Device currents at one swept L
# ------------------------------------------------------------------------------

def terminal_current(curve, voltage):
    """Current drawn into one drain or source at a voltage, gate and bulk at 0 V, W of the table."""
    return float(np.interp(voltage, curve["v_v"], curve["terminal_a"]))


def drain_factor(curve, vds, thermal_v):
    """Channel current at source 0 V against Vds, over its value at the table's VDS."""
    grid, current = curve["v_v"][1:], curve["drain_a"][1:]

    # Dividing out 1 - exp(-Vds/Ut) leaves a smooth DIBL term, which is
    # interpolated in log and held flat below the first step.
    smooth = np.log(current / -np.expm1(-grid / thermal_v))
    at = math.exp(float(np.interp(vds, grid, smooth))) * -math.expm1(-vds / thermal_v)
    reference = math.exp(float(np.interp(characterise.VDS, grid, smooth))) \
        * -math.expm1(-characterise.VDS / thermal_v)
    return at / reference


def channel_current(curve, high_v, low_v, thermal_v):
    """I = S(Vs) D(Vds) / D(VDS): source and drain parts of the table's channel current, separable."""
    if high_v <= low_v:
        return 0.0
    used = curve["v_v"] <= SOURCE_MAX + 1e-9
    source = math.exp(float(np.interp(low_v, curve["v_v"][used], np.log(curve["source_a"][used]))))
    return source * drain_factor(curve, high_v - low_v, thermal_v)


def channel_into(curve, node_v, end_v, thermal_v):
    """Channel current flowing into node from end, either way round."""
    if end_v >= node_v:
        return channel_current(curve, end_v, node_v, thermal_v)
    return -channel_current(curve, node_v, end_v, thermal_v)


def single_at(curve, sum_v, far_v, thermal_v):
    """Current drawn from SUM by one device of the table's W."""
    return terminal_current(curve, sum_v) - channel_into(curve, sum_v, far_v, thermal_v)


def pair_at(curve, sum_v, far_v, thermal_v):
    """Current drawn from SUM by the series pair and its middle voltage, W of the table."""

    def into_middle(middle_v):
        return (channel_into(curve, middle_v, sum_v, thermal_v)
                + channel_into(curve, middle_v, far_v, thermal_v)
                - 2 * terminal_current(curve, middle_v))

    # Current into the middle node falls as it rises, from the channels alone
    # at 0 V to the two terminal currents alone at the higher end.
    low, high = 0.0, min(max(sum_v, far_v), SOURCE_MAX)
    if into_middle(high) > 0:
        raise LeakError(f"the middle node of the pair would rise above {SOURCE_MAX:g} V, "
                        f"where the off table's source sweep ends")
    for _ in range(MIDDLE_STEPS):
        if high - low <= MIDDLE_TOLERANCE_V:
            break
        middle = (low + high) / 2
        if into_middle(middle) > 0:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    current = terminal_current(curve, sum_v) - channel_into(curve, sum_v, middle, thermal_v)
    return {"current_a": current, "middle_v": middle}


# ------------------------------------------------------------------------------
# Reset switch leakage at a corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    current_a: float      # drawn from SUM
    middle_v: float


class Leakage:
    """Off-state current of sg13_lv_nmos reset switches from the off table of one MOS corner."""

    def __init__(self, root, corner):
        try:
            entry = kit.mos_corner(corner)
        except kit.KitError as error:
            raise LeakError(str(error)) from error
        self.corner = corner
        self.table = load_off_table(characterise.off_path(root, corner, DEVICE))
        self.thermal_v = BOLTZMANN * (entry["temp"] + KELVIN) / CHARGE

    def check_bias(self, sum_v, far_v):
        for name, voltage in (("SUM", sum_v), ("far end", far_v)):
            if not 0 <= voltage <= TERMINAL_MAX:
                raise LeakError(f"{self.table.path}: {name} at {voltage:g} V is outside the off "
                                f"table's 0 to {TERMINAL_MAX:g} V")
        if min(sum_v, far_v) > SOURCE_MAX:
            raise LeakError(f"{self.table.path}: SUM at {sum_v:g} V and the far end at {far_v:g} V are "
                            f"both above {SOURCE_MAX:g} V, where the off table's source sweep ends")

    def scaled(self, width_um, length_um, evaluate):
        if not width_um > 0:
            raise LeakError(f"W = {width_um:g} um is not positive")
        values = characterise.across_lengths(
            self.table, length_um, lambda length: evaluate(self.table.curves[length]))
        return width_um / characterise.WIDTH_UM, values

    def single(self, width_um, length_um, sum_v, far_v):
        """Current in A drawn from SUM by one off device between SUM and the far end."""
        self.check_bias(sum_v, far_v)
        scale, current = self.scaled(
            width_um, length_um, lambda curve: single_at(curve, sum_v, far_v, self.thermal_v))
        return scale * current

    def pair(self, width_um, length_um, sum_v, far_v):
        """Current drawn from SUM by two off devices in series, middle node floating."""
        self.check_bias(sum_v, far_v)
        scale, values = self.scaled(
            width_um, length_um, lambda curve: pair_at(curve, sum_v, far_v, self.thermal_v))
        return Pair(current_a=scale * values["current_a"], middle_v=values["middle_v"])

    def current(self, width_um, length_um, sum_v, far_v, series=True):
        if series:
            return self.pair(width_um, length_um, sum_v, far_v).current_a
        return self.single(width_um, length_um, sum_v, far_v)

    def out_dependent(self, width_um, length_um, agnd_v, out_v, series=True):
        """Current drawn from SUM with the far end at out_v less that with it at AGND."""
        return (self.current(width_um, length_um, agnd_v, out_v, series)
                - self.current(width_um, length_um, agnd_v, agnd_v, series))
