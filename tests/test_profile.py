# ==============================================================================
# test_profile.py   Sensor profiles and their refusals
# ==============================================================================

import math
from pathlib import Path

import pytest
import yaml

from erdis import profile
from erdis.profile import FIELDS, ProfileError

FOLDER = Path(__file__).resolve().parent.parent / "profiles"

# Sense, full scale, reference, parasitic, feedback, clock, Vs, supply
TABLE = {
    "worst_load": (10.0, 1.166, 10.0,  30.0, 2.0, 50.0, 1.2,   1.2),
    "baro":       (8.0,  1.5,   8.75,  10.0, 2.0, 50.0, 0.933, 1.2),
    "humidity":   (6.0,  0.25,  6.125, 10.0, 2.0, 50.0, 1.2,   1.2),
    "accel":      (0.8,  0.16,  0.88,  10.0, 2.0, 50.0, 1.2,   1.2),
}

# Vs times half the full scale over Cf = 2 pF
PEAKS_V = {
    "worst_load": 1.2 * 0.583 / 2,
    "baro":       0.933 * 0.75 / 2,
    "humidity":   1.2 * 0.125 / 2,
    "accel":      1.2 * 0.08 / 2,
}

CAPACITANCES = ("sense_pf", "full_scale_pf", "reference_pf", "parasitic_pf", "feedback_pf")


def worst_load():
    return dict(zip(FIELDS, TABLE["worst_load"]))


def write(folder, changes=None, drop=None, name="trial"):
    data = {**worst_load(), **(changes or {})}
    data.pop(drop, None)
    path = folder / f"{name}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, field=None):
    with pytest.raises(ProfileError) as caught:
        profile.load(path)
    message = str(caught.value)
    assert str(path) in message
    if field is not None:
        assert f": {field}: " in message
    return message


# ------------------------------------------------------------------------------
# Shipped profiles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", TABLE)
def test_shipped_profile_holds_table_values(name):
    loaded = profile.load_named(name, FOLDER)
    assert loaded.name == name
    assert tuple(getattr(loaded, field) for field in FIELDS) == TABLE[name]


@pytest.mark.parametrize("name, rounded", [("worst_load", 0.3498), ("baro", 0.3499),
                                           ("humidity", 0.075), ("accel", 0.048)])
def test_output_peak_matches_hand_calculation(name, rounded):
    peak = profile.load_named(name, FOLDER).output_peak_v
    assert peak == pytest.approx(PEAKS_V[name], abs=1e-12)
    assert round(peak, 4) == rounded


def test_worst_load_timing_and_gain():
    loaded = profile.load_named("worst_load", FOLDER)
    assert loaded.period_us == pytest.approx(20.0)
    assert loaded.half_period_us == pytest.approx(10.0)
    assert loaded.settle_window_us == pytest.approx(5.0)
    assert loaded.reset_window_us == pytest.approx(9.5)
    assert loaded.delta_max_pf == pytest.approx(0.583)
    assert loaded.sensitivity_v_per_pf == pytest.approx(0.6)


@pytest.mark.parametrize("clock_khz, settle_us", [(50.0, 5.0), (100.0, 4.5)])
def test_settle_window_takes_the_lesser_time(clock_khz, settle_us):
    # Built directly, because check refuses the 100 kHz clock
    values = {**worst_load(), "clock_khz": clock_khz}
    assert profile.Profile(name="trial", **values).settle_window_us == pytest.approx(settle_us)


def test_path_for_and_missing_name():
    assert profile.path_for("baro") == Path("profiles") / "baro.yaml"
    message = str(pytest.raises(ProfileError, profile.load_named, "nokit", FOLDER).value)
    assert "nokit" in message
    for name in TABLE:
        assert name in message


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("clock_khz", [90.90, 1000 / 11, 50, 1.0])
def test_clock_inside_settling_limit_is_accepted(tmp_path, clock_khz):
    assert profile.load(write(tmp_path, {"clock_khz": clock_khz})).clock_khz == clock_khz


@pytest.mark.parametrize("clock_khz", [90.92, 100.0, 0.0, -50.0])
def test_clock_past_settling_limit_is_refused(tmp_path, clock_khz):
    refused(write(tmp_path, {"clock_khz": clock_khz}), "clock_khz")


def test_output_peak_at_swing_is_accepted(tmp_path):
    loaded = profile.load(write(tmp_path, {"full_scale_pf": 7 / 6}))
    assert loaded.output_peak_v == pytest.approx(0.35, abs=1e-12)


def test_output_peak_past_swing_is_refused(tmp_path):
    message = refused(write(tmp_path, {"full_scale_pf": 1.167}), "full_scale_pf")
    assert "0.3501 V" in message


@pytest.mark.parametrize("excitation_v", [1.2, 0.001])
def test_excitation_up_to_supply_is_accepted(tmp_path, excitation_v):
    assert profile.load(write(tmp_path, {"excitation_v": excitation_v})).excitation_v == excitation_v


@pytest.mark.parametrize("excitation_v", [1.201, 0.0, -1.2])
def test_excitation_past_supply_or_not_positive_is_refused(tmp_path, excitation_v):
    refused(write(tmp_path, {"excitation_v": excitation_v}), "excitation_v")


@pytest.mark.parametrize("supply_v", [1.199, 1.201, 3.3, 0.0])
def test_supply_other_than_design_is_refused(tmp_path, supply_v):
    refused(write(tmp_path, {"supply_v": supply_v, "excitation_v": 0.5}), "supply_v")


@pytest.mark.parametrize("field", [name for name in CAPACITANCES if name != "feedback_pf"])
def test_small_capacitance_is_accepted(tmp_path, field):
    assert getattr(profile.load(write(tmp_path, {field: 1e-6})), field) == 1e-6


@pytest.mark.parametrize("value", [0.0, -1.0])
@pytest.mark.parametrize("field", CAPACITANCES)
def test_capacitance_not_positive_is_refused(tmp_path, field, value):
    assert "above zero" in refused(write(tmp_path, {field: value}), field)


@pytest.mark.parametrize("feedback_pf", [2.0, 4.0, 6.0, 8.0])
def test_bank_setting_is_accepted(tmp_path, feedback_pf):
    loaded = profile.load(write(tmp_path, {"feedback_pf": feedback_pf}))
    assert loaded.output_peak_v == pytest.approx(1.2 * 0.583 / feedback_pf, abs=1e-12)


@pytest.mark.parametrize("feedback_pf", [3.0, 8.001, 1.999])
def test_feedback_outside_bank_is_refused(tmp_path, feedback_pf):
    refused(write(tmp_path, {"feedback_pf": feedback_pf}), "feedback_pf")


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field", FIELDS)
def test_missing_field_is_refused(tmp_path, field):
    assert "missing" in refused(write(tmp_path, drop=field), field)


@pytest.mark.parametrize("field", FIELDS)
def test_null_field_is_refused(tmp_path, field):
    assert "no value" in refused(write(tmp_path, {field: None}), field)


def test_misspelt_field_is_refused(tmp_path):
    path = write(tmp_path, {"feedbak_pf": 2.0}, drop="feedback_pf")
    assert "unknown" in refused(path, "feedbak_pf")


def test_extra_field_is_refused(tmp_path):
    refused(write(tmp_path, {"gain_db": 20.0}), "gain_db")


@pytest.mark.parametrize("value", ["fifty", "1.2", True, False, [1.2], math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("field", ["sense_pf", "clock_khz", "excitation_v"])
def test_value_not_a_finite_number_is_refused(tmp_path, field, value):
    refused(write(tmp_path, {field: value}), field)


def test_whole_numbers_are_read_as_floats(tmp_path):
    loaded = profile.load(write(tmp_path, {"clock_khz": 50, "sense_pf": 10}))
    assert isinstance(loaded.clock_khz, float) and isinstance(loaded.sense_pf, float)
    assert loaded.name == "trial"


@pytest.mark.parametrize("text", ["sense_pf: [10.0\n", "", "# comment only\n",
                                  "- 10.0\n- 1.166\n", "10.0\n"])
def test_file_that_is_not_a_profile_is_refused(tmp_path, text):
    path = tmp_path / "trial.yaml"
    path.write_text(text)
    refused(path)


def test_binary_file_is_refused(tmp_path):
    path = tmp_path / "trial.yaml"
    path.write_bytes(b"\xff\xfe\x00sense_pf")
    refused(path)


def test_missing_file_is_refused(tmp_path):
    assert "cannot read" in refused(tmp_path / "absent.yaml")


def test_check_refuses_a_list():
    with pytest.raises(ProfileError, match="trial.yaml: profile must be a mapping"):
        profile.check([10.0], "trial.yaml")


def test_refusal_writes_nothing(tmp_path):
    path = write(tmp_path, {"feedback_pf": 3.0})
    before = {entry: entry.stat().st_mtime_ns for entry in tmp_path.rglob("*")}
    contents = path.read_bytes()
    refused(path, "feedback_pf")
    after = {entry: entry.stat().st_mtime_ns for entry in tmp_path.rglob("*")}
    assert after == before
    assert path.read_bytes() == contents
