# ==============================================================================
# profile.py   Sensor profile loader and checks
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

SUPPLY_V          = 1.2
FEEDBACK_PF       = (2.0, 4.0, 6.0, 8.0)
SWING_V           = 0.35     # largest output either way around AGND
SETTLE_US         = 5.0      # settling window after the integrating edge
NONOVERLAP_MAX_US = 0.5      # greatest non-overlap of the clock generator
NONOVERLAP_MIN_US = 0.03     # least non-overlap, which ends the droop window
TOLERANCE         = 1e-9

FIELDS = ("sense_pf", "full_scale_pf", "reference_pf", "parasitic_pf",
          "feedback_pf", "clock_khz", "excitation_v", "supply_v")

CAPACITANCES = ("sense_pf", "full_scale_pf", "reference_pf", "parasitic_pf", "feedback_pf")


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name:          str
    sense_pf:      float
    full_scale_pf: float
    reference_pf:  float
    parasitic_pf:  float
    feedback_pf:   float
    clock_khz:     float
    excitation_v:  float
    supply_v:      float

    @property
    def period_us(self):
        return 1000.0 / self.clock_khz

    @property
    def half_period_us(self):
        return self.period_us / 2

    @property
    def reset_window_us(self):
        return self.half_period_us - NONOVERLAP_MAX_US

    @property
    def settle_window_us(self):
        return min(SETTLE_US, self.reset_window_us)

    @property
    def delta_max_pf(self):
        return self.full_scale_pf / 2

    @property
    def output_peak_v(self):
        return self.excitation_v * self.delta_max_pf / self.feedback_pf

    @property
    def sensitivity_v_per_pf(self):
        return self.excitation_v / self.feedback_pf


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def path_for(name, folder="profiles"):
    return Path(folder) / f"{name}.yaml"


def names(folder="profiles"):
    return sorted(path.stem for path in Path(folder).glob("*.yaml"))


def load_named(name, folder="profiles"):
    path = path_for(name, folder)
    if not path.is_file():
        shipped = ", ".join(names(folder)) or "none"
        raise ProfileError(f"{path}: no profile named '{name}', {folder} holds {shipped}")
    return load(path)


def load(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise ProfileError(f"{path}: cannot read profile: {error}") from error
    return check(data, path)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def refuse(path, field, reason):
    raise ProfileError(f"{path}: {field}: {reason}")


def number(data, path, field):
    if field not in data:
        refuse(path, field, "missing")
    if data[field] is None:
        refuse(path, field, "has no value")
    value = data[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        refuse(path, field, f"must be a number, not {value!r}")
    if not math.isfinite(value):
        refuse(path, field, f"must be finite, not {value!r}")
    return float(value)


def check(data, path="profile"):
    path = Path(path)
    if not isinstance(data, dict):
        kind = "empty" if data is None else f"a {type(data).__name__}"
        raise ProfileError(f"{path}: profile must be a mapping of fields, not {kind}")

    for field in data:
        if field not in FIELDS:
            refuse(path, field, f"unknown field, the fields are {', '.join(FIELDS)}")
    values = {field: number(data, path, field) for field in FIELDS}

    # Capacitances and supply
    for field in CAPACITANCES:
        if values[field] <= 0:
            refuse(path, field, f"{values[field]:g} pF must be above zero")
    if abs(values["supply_v"] - SUPPLY_V) > TOLERANCE:
        refuse(path, "supply_v", f"{values['supply_v']:g} V, the integrator is designed for {SUPPLY_V:g} V only")
    if values["excitation_v"] <= 0:
        refuse(path, "excitation_v", f"{values['excitation_v']:g} V must be above zero")
    if values["excitation_v"] > values["supply_v"] + TOLERANCE:
        refuse(path, "excitation_v", f"{values['excitation_v']:g} V is above the {values['supply_v']:g} V supply")
    if not any(abs(values["feedback_pf"] - step) <= TOLERANCE for step in FEEDBACK_PF):
        steps = ", ".join(f"{step:g}" for step in FEEDBACK_PF[:-1]) + f" or {FEEDBACK_PF[-1]:g}"
        refuse(path, "feedback_pf", f"{values['feedback_pf']:g} pF, the bank selects only {steps} pF")

    # Clock and output swing
    if values["clock_khz"] <= 0:
        refuse(path, "clock_khz", f"{values['clock_khz']:g} kHz must be above zero")
    profile = Profile(name=path.stem, **values)
    if profile.reset_window_us < SETTLE_US - TOLERANCE:
        refuse(path, "clock_khz",
               f"{profile.clock_khz:g} kHz leaves {profile.reset_window_us:.4g} us after the "
               f"{NONOVERLAP_MAX_US:g} us non-overlap, under the {SETTLE_US:g} us settling window")
    if profile.output_peak_v > SWING_V + TOLERANCE:
        refuse(path, "full_scale_pf",
               f"{profile.full_scale_pf:g} pF drives the output {profile.output_peak_v:.4g} V from AGND "
               f"at Cf = {profile.feedback_pf:g} pF, past the {SWING_V:g} V swing")
    return profile
