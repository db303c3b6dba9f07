# ==============================================================================
# test_characterise.py   gm/ID tables, their lookup and a second simulation
# ==============================================================================

import math
import re

import pytest

from conftest import agrees, assert_close_not_halved
from erdis import characterise, kit, runner

LENGTHS   = (0.13, 1.0, 10.0)
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    root = tmp_path_factory.mktemp("gmid")
    characterise.characterise(root, corners=("tt",), lengths=LENGTHS, workers=4)
    return root


def table(root, device):
    return characterise.load_table(characterise.table_path(root, "tt", device))


# ------------------------------------------------------------------------------
# Limits of the sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length", [0.1299, 10.001])
def test_length_outside_kit_range_is_refused(length):
    with pytest.raises(kit.KitError, match="outside 0.13 to 10.0 um"):
        characterise.jobs(("tt",), kit.TRANSISTORS, (1.0, length))


def test_range_ends_are_accepted():
    names = [job.folder for job in characterise.jobs(("tt",), ("sg13_lv_nmos",), (10.0, 0.13))]
    assert names == ["gmid/tt/sg13_lv_nmos/l0.13", "gmid/tt/sg13_lv_nmos/l10"]


def test_unknown_corner_is_refused():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        characterise.jobs(("tt", "nokit"), kit.TRANSISTORS, (1.0,))


def test_unknown_device_is_refused():
    with pytest.raises(kit.KitError, match="cap_cmim"):
        characterise.jobs(("tt",), ("cap_cmim",), (1.0,))


def test_every_corner_has_a_job():
    jobs = characterise.jobs(tuple(kit.MOS_CORNERS), kit.TRANSISTORS, characterise.LENGTHS_UM)
    assert len(jobs) == 5 * 2 * 13
    assert {job.values["corner"] for job in jobs} == {"tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"}
    hot = next(job for job in jobs if job.values["corner"] == "ff_hot")
    assert (hot.values["process"], hot.values["temp"]) == ("ff", 85)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tables_repeat_byte_for_byte(swept, tmp_path):
    # The module's tables came from four workers; these come from one.
    characterise.characterise(tmp_path, corners=("tt",), lengths=LENGTHS, workers=1)
    for device in kit.TRANSISTORS:
        first = characterise.table_path(swept, "tt", device).read_bytes()
        second = characterise.table_path(tmp_path, "tt", device).read_bytes()
        assert first == second


def test_table_holds_every_length_and_vgs(swept):
    for device in kit.TRANSISTORS:
        loaded = table(swept, device)
        assert loaded.lengths == list(LENGTHS)
        for curve in loaded.curves.values():
            assert len(curve["vgs_v"]) == characterise.POINTS
            assert curve["vgs_v"][-1] == pytest.approx(1.2)


def test_truncated_sweep_names_its_folder():
    rows = characterise.POINTS * characterise.DRAINS
    data = {name: [1e-6] * (rows - 1) for name in ("v-sweep", "id", "gm", "cgg", "vth", "vdsat", "ig")}
    with pytest.raises(runner.RunError, match=r"l1: sweep.dat has 362 rows, not 363"):
        characterise.rows(data, noise_data(), 1.0, 27, "gmid/tt/sg13_lv_nmos/l1")


def test_sweep_without_column_names_its_folder():
    rows = characterise.POINTS * characterise.DRAINS
    data = {name: [1e-6] * rows for name in ("v-sweep", "id", "gm", "vth", "vdsat", "ig")}
    with pytest.raises(runner.RunError, match=r"l1: sweep.dat has no column cgg"):
        characterise.rows(data, noise_data(), 1.0, 27, "gmid/tt/sg13_lv_nmos/l1")


def sweep_data(change=None):
    rows = characterise.POINTS * characterise.DRAINS
    vgs = characterise.np.tile(characterise.np.arange(characterise.POINTS) * characterise.VGS_STEP,
                               characterise.DRAINS)
    drain = characterise.np.repeat([0.98, 1.0, 1.02], characterise.POINTS)
    current = 1e-12 * characterise.np.exp(20 * vgs) * drain
    ratio = 30 - 20 * abs(vgs - 0.1)
    data = {"v-sweep": list(vgs), "id": list(current), "gm": list(ratio * current),
            "cgg": [1e-15] * rows, "vth": [0.4] * rows, "vdsat": [0.1] * rows,
            "ig": [2e-12] * rows}
    if change:
        change(data)
    return data


def noise_data(change=None):
    """White density of gamma = 0.8 over gm of sweep_data at 27 C."""
    vgs = characterise.np.arange(characterise.POINTS) * characterise.VGS_STEP
    gm = (30 - 20 * abs(vgs - 0.1)) * 1e-12 * characterise.np.exp(20 * vgs)
    white = 0.8 * 4 * BOLTZMANN * 300.15 * gm
    data = {"vg_noise": list(vgs), "low": list(white), "white": list(white), "high": list(white)}
    if change:
        change(data)
    return data


def test_clean_sweep_gives_table_rows():
    table = characterise.rows(sweep_data(), noise_data(), 1.0, 27, "l1")
    assert len(table) == characterise.POINTS
    row = dict(zip(characterise.COLUMNS, table[50]))
    assert (row["l_um"], row["vgs_v"]) == (1.0, pytest.approx(0.5))
    assert row["id_a"] == pytest.approx(1e-12 * math.exp(10), rel=1e-6, abs=0)
    assert row["gds_s"] == pytest.approx(row["id_a"], rel=1e-6, abs=0)
    assert row["ig_a"] == 2e-12
    assert row["gamma"] == pytest.approx(0.8)
    assert row["sid_a2_hz"] == pytest.approx(0.8 * 4 * BOLTZMANN * 300.15 * row["gm_s"], rel=1e-6, abs=0)


def test_gamma_takes_the_corner_temperature():
    hot = characterise.rows(sweep_data(), noise_data(), 1.0, 85, "l1")[50]
    assert hot[-1] == pytest.approx(0.8 * 300.15 / 358.15)


def test_negative_gm_far_below_threshold_is_kept():
    def change(data):
        data["gm"][characterise.POINTS] = -1e-13
    table = characterise.rows(sweep_data(change), noise_data(), 1.0, 27, "l1")
    assert table[0][3] == -1e-13
    assert table[0][-1] < 0


@pytest.mark.parametrize("column, index, message", [
    ("gm",  60, "gm or gds is not positive"),
    ("gds", 60, "gm or gds is not positive"),
    ("id",  0,  "drain current or Cgg is not positive"),
    ("cgg", 10, "drain current or Cgg is not positive"),
])
def test_sign_fault_in_sweep_names_its_folder(column, index, message):
    def change(data):
        if column == "gds":
            data["id"][2 * characterise.POINTS + index] = 0.5 * data["id"][index]
        else:
            data[column][characterise.POINTS + index] *= -1
    with pytest.raises(runner.RunError, match=f"l1: .*{message}"):
        characterise.rows(sweep_data(change), noise_data(), 1.0, 27, "gmid/tt/sg13_lv_nmos/l1")


@pytest.mark.parametrize("density, fails", [(1.01e-4, True), (0.99e-4, False)])
def test_leakage_floor_bounds_the_sign_check(density, fails):
    def change(data):
        for block, scale in enumerate((0.98, 1.0, 1.02)):
            data["id"][block * characterise.POINTS + 5] = scale * density * 4e-6
        data["gm"][characterise.POINTS + 5] = -1e-12
    if fails:
        with pytest.raises(runner.RunError, match="gm or gds is not positive above 0.0001 uA/um"):
            characterise.rows(sweep_data(change), noise_data(), 1.0, 27, "l1")
    else:
        assert characterise.rows(sweep_data(change), noise_data(), 1.0, 27, "l1")[5][3] == -1e-12


def test_empty_sweep_is_refused():
    with pytest.raises(kit.KitError, match="no corner, device or L"):
        characterise.jobs(("tt",), (), (1.0,))


# ------------------------------------------------------------------------------
# Drain noise of a sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["low", "high"])
@pytest.mark.parametrize("factor, fails", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_white_spread_over_the_decades_is_bounded(column, factor, fails):
    def change(data):
        data[column][40] *= factor
    if fails:
        with pytest.raises(runner.RunError, match=r"l1: .*changes by 1.0% between 1000 and "
                                                  r"100000 Hz at Vgs = 0.40 V"):
            characterise.rows(sweep_data(), noise_data(change), 1.0, 27, "gmid/tt/sg13_lv_nmos/l1")
    else:
        assert characterise.rows(sweep_data(), noise_data(change), 1.0, 27, "l1")[40][-1] == \
            pytest.approx(0.8)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["white"].__setitem__(3, 0.0),          "white drain noise density is not positive"),
    (lambda data: data["vg_noise"].__setitem__(3, 0.5),       "noise.dat is not ordered"),
    (lambda data: data.pop("high"),                           "noise.dat has no column high"),
    (lambda data: [data[name].pop() for name in list(data)],  "noise.dat has 120 rows, not 121"),
])
def test_faulty_noise_run_names_its_folder(change, message):
    with pytest.raises(runner.RunError, match=f"l1: .*{message}"):
        characterise.rows(sweep_data(), noise_data(change), 1.0, 27, "gmid/tt/sg13_lv_nmos/l1")


def test_zero_gm_leaves_gamma_undefined():
    def change(data):
        data["gm"][characterise.POINTS + 7] = 0.0
    with pytest.raises(runner.RunError, match="gm is zero"):
        characterise.rows(sweep_data(change), noise_data(), 1.0, 27, "l1")


# ------------------------------------------------------------------------------
# Lookup on a small table
# ------------------------------------------------------------------------------
# Two L values with distinct ID/W, so a lookup that takes the wrong L's rows
# is off by a factor of 3. gm/ID rises and then falls, as leakage makes it do
# at the lowest Vgs.

CURVE = [(0.0, 20.0), (0.1, 25.0), (0.2, 24.0), (0.3, 20.0), (0.4, 10.0)]


def small_table(path, lengths):
    rows = []
    for length in lengths:
        scale = 1.0 if length == 0.5 else 3.0
        for vgs, ratio in CURVE:
            rows.append((length, vgs, 1e-6, ratio * 1e-6, 1e-8, 1e-15, ratio,
                         scale * (1 + 10 * vgs), 100.0, 1e9, 0.4, 0.1, 1e-12, 1e-23, 0.8))
    characterise.write_table(path, "tt", "sg13_lv_nmos", rows)
    return characterise.load_table(path)


@pytest.mark.parametrize("lengths", [(0.5, 1.0), (1.0, 0.5)])
def test_lookup_takes_the_rows_of_its_length(tmp_path, lengths):
    loaded = small_table(tmp_path / "small.csv", lengths)
    # gm/ID = 22 lies halfway between Vgs = 0.2 and 0.3 on the falling side
    assert characterise.lookup(loaded, "id_w_ua_um", 22.0, 0.5) == pytest.approx(3.5)
    assert characterise.lookup(loaded, "id_w_ua_um", 22.0, 1.0) == pytest.approx(10.5)
    # Halfway in log L takes the geometric mean
    assert characterise.lookup(loaded, "id_w_ua_um", 22.0, math.sqrt(0.5)) == pytest.approx(
        math.sqrt(3.5 * 10.5))
    assert characterise.lookup(loaded, "vgs_v", 24.5, 1.0) == pytest.approx(0.15)


def test_lookup_between_lengths_is_linear_where_a_value_is_not_positive(tmp_path):
    path = tmp_path / "signs.csv"
    rows = []
    for length, threshold in ((0.5, -0.1), (1.0, 0.3)):
        for vgs, ratio in CURVE:
            rows.append((length, vgs, 1e-6, ratio * 1e-6, 1e-8, 1e-15, ratio,
                         1.0, 100.0, 1e9, threshold, 0.1, 1e-12, 1e-23, 0.8))
    characterise.write_table(path, "tt", "sg13_lv_nmos", rows)
    loaded = characterise.load_table(path)
    assert characterise.lookup(loaded, "vth_v", 22.0, math.sqrt(0.5)) == pytest.approx(0.1)


def test_lookup_refuses_points_outside_the_sweep(tmp_path):
    loaded = small_table(tmp_path / "small.csv", (0.5, 1.0))
    for ratio in (25.01, 9.99):
        with pytest.raises(characterise.TableError, match="outside the swept range"):
            characterise.lookup(loaded, "id_w_ua_um", ratio, 0.75)
    for length in (0.49, 1.01):
        with pytest.raises(characterise.TableError, match="outside the swept range 0.5 to 1 um"):
            characterise.lookup(loaded, "id_w_ua_um", 20.0, length)
    for length in (0.1299, 10.001):
        with pytest.raises(characterise.TableError, match="outside 0.13 to 10.0 um"):
            characterise.lookup(loaded, "id_w_ua_um", 20.0, length)
    with pytest.raises(characterise.TableError, match="no quantity"):
        characterise.lookup(loaded, "gain", 20.0, 0.5)


@pytest.mark.parametrize("ratios, start", [
    ([5.0, 8.0, 7.0, 6.0, 2.0], 1),
    ([5.0, 6.0, 7.0, 9.0, 2.0], 3),
    ([9.0, 5.0, 6.0, 8.0, 2.0], 3),
])
def test_branch_is_the_falling_run_at_high_vgs(ratios, start):
    # The last case has its greatest gm/ID in weak inversion, cut off from
    # strong inversion by a dip, and the branch leaves it out.
    curve = {"gm_id": characterise.np.array(ratios), "vgs_v": characterise.np.arange(5.0)}
    side = characterise.branch(curve)
    assert list(side["gm_id"]) == ratios[start:]
    assert list(side["vgs_v"]) == list(range(start, 5))


@pytest.mark.parametrize("text, message", [
    ("l_um,vgs_v\n1,0\n",                             "header"),
    (",".join(characterise.COLUMNS) + "\n",           "no rows"),
    (",".join(characterise.COLUMNS) + "\n1,0,2\n",    "row 2 has 3 values"),
    (",".join(characterise.COLUMNS) + "\n" + ",".join(["1"] * 14 + ["x"]) + "\n", "not numeric"),
    (",".join(characterise.COLUMNS[:12]) + "\n" + ",".join(["1"] * 12) + "\n", "header"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(characterise.TableError, match=message):
        characterise.load_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.TableError, match="cannot read"):
        characterise.load_table(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Passive tables
# ------------------------------------------------------------------------------
# Two rppd of 10 and 40 squares at 256.917 ohm with 70 ohm of heads, and
# squares of 10 and 30 um at 1.5 fF/um2 and 0.04 fF/um.

MEASURED = {"r_short": [2639.17], "r_long": [10346.68], "c_small": [151.6e-15], "c_large": [1354.8e-15]}
UNIT     = {"r_square_ohm": 256.917, "r_end_ohm": 70.0, "c_area_ff_um2": 1.5, "c_edge_ff_um": 0.04}


def test_passive_values_by_hand():
    values = characterise.passive_values(MEASURED, "passives")
    assert list(values) == list(UNIT)
    for name, value in UNIT.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("name, value, quantity", [
    ("r_long",  2639.0,   "r_square_ohm"),
    ("r_short", 2500.0,   "r_end_ohm"),
    ("c_large", 400e-15,  "c_area_ff_um2"),
    ("c_small", 149e-15,  "c_edge_ff_um"),
])
def test_passive_value_that_is_not_positive_names_its_folder(name, value, quantity):
    with pytest.raises(runner.RunError, match=f"gmid/tt/passives: {quantity} = .* is not positive"):
        characterise.passive_values({**MEASURED, name: [value]}, "gmid/tt/passives")


def test_passive_run_without_column_names_its_folder():
    data = {name: values for name, values in MEASURED.items() if name != "c_small"}
    with pytest.raises(runner.RunError, match="passives: passives.dat has no column c_small"):
        characterise.passive_values(data, "gmid/tt/passives")


def test_passive_table_round_trip(tmp_path):
    path = characterise.passives_path(tmp_path, "ss_hot")
    assert path == tmp_path / "gmid" / "ss_hot" / "passives.csv"
    characterise.write_passives(path, "ss_hot", UNIT)
    assert path.read_text().startswith("# rppd and cap_cmim at ss_hot (res_wcs, cap_wcs, 85 C)")
    assert characterise.load_passives(path) == UNIT


GOOD = ["quantity,value,unit", "r_square_ohm,257,ohm", "r_end_ohm,70,ohm",
        "c_area_ff_um2,1.5,fF/um2", "c_edge_ff_um,0.04,fF/um"]


@pytest.mark.parametrize("lines, message", [
    (["quantity,value"] + GOOD[1:],                        "header is not"),
    (GOOD[:-1],                                            "no c_edge_ff_um"),
    (GOOD + ["r_body_ohm,1,ohm"],                          "unknown quantity 'r_body_ohm'"),
    (GOOD + ["r_end_ohm,70,ohm"],                          "r_end_ohm is given twice"),
    (GOOD[:2] + ["r_end_ohm,seventy,ohm"] + GOOD[3:],      "r_end_ohm is not numeric"),
    (GOOD[:2] + ["r_end_ohm,70"] + GOOD[3:],               "row 3 has 2 fields"),
    (GOOD[:2] + ["r_end_ohm,70,kohm"] + GOOD[3:],          "r_end_ohm is in 'kohm'"),
    (GOOD[:2] + ["r_end_ohm,-70,ohm"] + GOOD[3:],          "not a finite positive number"),
    (GOOD[:2] + ["r_end_ohm,0,ohm"] + GOOD[3:],            "not a finite positive number"),
    (GOOD[:2] + ["r_end_ohm,inf,ohm"] + GOOD[3:],          "not a finite positive number"),
    (GOOD[:2] + ["r_end_ohm,nan,ohm"] + GOOD[3:],          "not a finite positive number"),
    ([],                                                   "header is not"),
])
def test_garbled_passive_table_fails(tmp_path, lines, message):
    path = tmp_path / "passives.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(characterise.TableError, match=f"passives.csv: .*{message}"):
        characterise.load_passives(path)


def test_clean_passive_table_loads(tmp_path):
    path = tmp_path / "passives.csv"
    path.write_text("# header comment\n" + "\n".join(GOOD) + "\n")
    assert characterise.load_passives(path) == {
        "r_square_ohm": 257.0, "r_end_ohm": 70.0, "c_area_ff_um2": 1.5, "c_edge_ff_um": 0.04}


def test_missing_passive_table_fails(tmp_path):
    with pytest.raises(characterise.TableError, match="absent.csv: cannot read"):
        characterise.load_passives(tmp_path / "absent.csv")


def test_passive_runs_only_at_sign_off_corners():
    batch = characterise.passive_jobs(("ss_cold", "tt", "ff_hot", "ff_cold"))
    assert [job.folder for job in batch] == ["gmid/tt/passives", "gmid/ff_cold/passives"]
    assert (batch[1].values["res"], batch[1].values["cap"], batch[1].values["temp"]) == ("bcs", "bcs", -20)


# ------------------------------------------------------------------------------
# Second simulation at one point of each device
# ------------------------------------------------------------------------------
# Separate ngspice runs of the same device, biased at one row of the table.

POINT = {"length": 1.0, "vgs": 0.5}

OPERATING = """{device} at one Vgs
Vg g 0 {vg}
Vd d 0 {vd}
Xdut d g 0 0 {device} w=4u l=1u ng=1
.control
op
let id = {sign} * i(vd)
print id
.endc
.end
"""

MODEL_POINT = """{device} model quantities at one Vgs
Vg g 0 {vg}
Vd d 0 {vd}
Xdut d g 0 0 {device} w=4u l=1u ng=1
.control
save i(vd) @n.xdut.n{device}[vth] @n.xdut.n{device}[vdss]
op
let id = {sign} * i(vd)
let vth = @n.xdut.n{device}[vth]
let vdsat = @n.xdut.n{device}[vdss]
print id vth vdsat
.endc
.end
"""

SMALL_SIGNAL = """{device} small signal
Vg g 0 dc {vg} ac 1
Vd d 0 {vd}
Xdut d g 0 0 {device} w=4u l=1u ng=1
.control
ac lin 1 1meg 1meg
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
print gm cgg
.endc
.end
"""


DRAIN_SIGNAL = """{device} drain small signal
Vg g 0 {vg}
Vd d 0 dc {vd} ac 1
Xdut d g 0 0 {device} w=4u l=1u ng=1
.control
ac lin 1 1k 1k
let gds = abs(real(i(vd)))
print gds
.endc
.end
"""


GATE = """{device} gate current at one Vgs
Vg g 0 {vg}
Vd d 0 {vd}
Xdut d g 0 0 {device} w=4u l=1u ng=1
.control
op
let ig = abs(i(vg))
print ig
.endc
.end
"""

# The drain feeds a noiseless resistor from a supply that puts it at the
# table's Vds. White noise is fitted as A + B/f to the total output noise at
# 1 kHz and 1 MHz, so no noise source is picked by its label.
LOADED = """{device} drain noise into a resistor
Vg    g 0 {vg}
Vdd   s 0 {supply}
Rload s d {load} noisy=0
Iin   0 d dc 0 ac 1
Xdut  d g 0 0 {device} w=4u l=1u ng=1
.control
op
let vds = {sign} * v(d)
print vds
ac lin 1 10k 10k
let transfer = abs(v(d))
print transfer
noise v(d) iin lin 2 1k 1meg
setplot noise1
let low  = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
let white = (1e6 * high - 1e3 * low) / (1e6 - 1e3)
print white
.endc
.end
"""
LOAD_OHM = 10e3

def simulate(template, folder, device, vgs):
    sign = -1 if device == "sg13_lv_pmos" else 1
    deck = folder.parent / f"{folder.name}.sp"
    deck.write_text(template.format(device=device, vg=sign * vgs, vd=sign * 0.6, sign=-sign))
    return runner.run(deck, folder, "tt")


def row(root, device):
    curve = table(root, device).curves[POINT["length"]]
    index = round(POINT["vgs"] / characterise.VGS_STEP)
    assert curve["vgs_v"][index] == pytest.approx(POINT["vgs"])
    return {name: values[index] for name, values in curve.items()}


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_gm_id_against_two_operating_points(swept, tmp_path, device):
    step = 0.005
    low = simulate(OPERATING, tmp_path / "low", device, POINT["vgs"] - step)["id"]
    high = simulate(OPERATING, tmp_path / "high", device, POINT["vgs"] + step)["id"]
    difference = math.log(high / low) / (2 * step)

    assert_close_not_halved(row(swept, device)["gm_id"], difference, 0.02)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_density_and_model_voltages_against_an_operating_point(swept, tmp_path, device):
    figures = simulate(MODEL_POINT, tmp_path / "point", device, POINT["vgs"])
    tabled = row(swept, device)
    assert_close_not_halved(tabled["id_w_ua_um"], figures["id"] / 4e-6, 0.01)
    assert_close_not_halved(tabled["vth_v"], figures["vth"], 0.01)
    assert_close_not_halved(tabled["vdsat_v"], figures["vdsat"], 0.01)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_ft_against_an_ac_run(swept, tmp_path, device):
    figures = simulate(SMALL_SIGNAL, tmp_path / "ac", device, POINT["vgs"])
    frequency = figures["gm"] / (2 * math.pi * figures["cgg"])

    assert_close_not_halved(row(swept, device)["ft_hz"], frequency, 0.10)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_gm_gds_against_ac_runs(swept, tmp_path, device):
    gm = simulate(SMALL_SIGNAL, tmp_path / "gate", device, POINT["vgs"])["gm"]
    gds = simulate(DRAIN_SIGNAL, tmp_path / "drain", device, POINT["vgs"])["gds"]

    assert_close_not_halved(row(swept, device)["gm_gds"], gm / gds, 0.05)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_lookup_between_lengths_against_a_sweep_at_that_length(tmp_path, device):
    characterise.characterise(tmp_path / "ends", corners=("tt",), devices=(device,),
                              lengths=(3.0, 5.0), workers=2)
    characterise.characterise(tmp_path / "middle", corners=("tt",), devices=(device,),
                              lengths=(4.0,), workers=1)
    ends = characterise.load_table(characterise.table_path(tmp_path / "ends", "tt", device))
    middle = characterise.load_table(characterise.table_path(tmp_path / "middle", "tt", device))
    for ratio in (8.0, 15.0, 22.0):
        for quantity in ("id_w_ua_um", "ft_hz", "gm_gds", "vgs_v"):
            between = characterise.lookup(ends, quantity, ratio, 4.0)
            swept = characterise.lookup(middle, quantity, ratio, 4.0)
            assert agrees(between, swept, 0.03), (quantity, ratio, between, swept)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_gate_current_against_an_operating_point(swept, tmp_path, device):
    figures = simulate(GATE, tmp_path / "gate", device, POINT["vgs"])
    assert_close_not_halved(row(swept, device)["ig_a"], figures["ig"], 0.01)


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_white_noise_against_a_resistor_load(swept, tmp_path, device):
    tabled = row(swept, device)
    sign = -1 if device == "sg13_lv_pmos" else 1
    supply = sign * (0.6 + LOAD_OHM * tabled["id_a"])
    deck = tmp_path / "loaded.sp"
    deck.write_text(LOADED.format(device=device, vg=sign * POINT["vgs"], supply=supply,
                                  load=LOAD_OHM, sign=sign))
    figures = runner.run(deck, tmp_path / "loaded", "tt")
    assert figures["vds"] == pytest.approx(0.6, abs=0.01)

    expected = tabled["gamma"] * 4 * BOLTZMANN * 300.15 * tabled["gm_s"] * figures["transfer"] ** 2
    assert_close_not_halved(figures["white"], expected, 0.10)
    assert tabled["sid_a2_hz"] == pytest.approx(
        tabled["gamma"] * 4 * BOLTZMANN * 300.15 * tabled["gm_s"], rel=1e-5, abs=0)


@pytest.fixture(scope="module")
def every_length(tmp_path_factory):
    root = tmp_path_factory.mktemp("every_length")
    characterise.characterise(root, corners=("tt",), workers=4)
    return root


@pytest.mark.parametrize("device", kit.TRANSISTORS)
def test_gamma_is_plausible_in_strong_inversion(every_length, device):
    loaded = table(every_length, device)
    assert loaded.lengths == list(characterise.LENGTHS_UM)
    for length in loaded.lengths:
        gamma = characterise.branch(loaded.curves[length])["gamma"]
        assert 0.3 < gamma.min() and gamma.max() < 3.0, (length, gamma.min(), gamma.max())


# ------------------------------------------------------------------------------
# Passives against the kit and a second simulation
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    root = tmp_path_factory.mktemp("passives")
    written = characterise.characterise(root, corners=("tt", "ss_hot", "ff_hot", "ff_cold"),
                                        devices=("sg13_lv_nmos",), lengths=(1.0,), workers=4)
    return root, written


def unit_values(root, corner):
    return characterise.load_passives(characterise.passives_path(root, corner))


def kit_parameter(library, section, name):
    text = (kit.model_dir() / library).read_text()
    body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL)
    assert body, f"{library} has no section {section}"
    value = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", body.group(1), re.MULTILINE)
    assert value, f"{library} {section} has no {name}"
    return float(value.group(1))


def test_passive_tables_only_at_sign_off_corners(passives):
    root, written = passives
    expected = [characterise.passives_path(root, corner) for corner in ("tt", "ss_hot", "ff_cold")]
    assert [path for path in written if path.name == characterise.PASSIVES] == expected
    assert not characterise.passives_path(root, "ff_hot").exists()


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_sheet_resistance_against_the_kit(passives, corner):
    section = f"res_{kit.CORNERS[corner]['res']}"
    sheet = kit_parameter("cornerRES.lib", section, "rsh_rppd")
    assert_close_not_halved(unit_values(passives[0], corner)["r_square_ohm"], sheet, 0.05)


def test_end_resistance_against_the_kit(passives):
    # rppd has rzspec / W in each of its two heads.
    text = (kit.model_dir() / "resistors_mod.lib").read_text()
    cell = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", text, re.MULTILINE | re.DOTALL)
    assert cell, "resistors_mod.lib has no rppd"
    head = float(re.search(r"rzspec\s*=\s*(\S+)", cell.group(1)).group(1)) / 1e-6
    assert_close_not_halved(unit_values(passives[0], "tt")["r_end_ohm"], 2 * head, 0.05)


def test_capacitance_at_tt(passives):
    values = unit_values(passives[0], "tt")
    assert_close_not_halved(values["c_area_ff_um2"], 1.5, 0.10)
    assert_close_not_halved(values["c_edge_ff_um"], 0.04, 0.10)


@pytest.mark.parametrize("corner, ratio", [("ss_hot", 1.1), ("ff_cold", 0.9)])
def test_capacitance_corners(passives, corner, ratio):
    # The kit scales the area term only, so the edge stays as at tt.
    typical = unit_values(passives[0], "tt")
    values = unit_values(passives[0], corner)
    assert_close_not_halved(values["c_area_ff_um2"] / typical["c_area_ff_um2"], ratio, 0.02)
    assert values["c_edge_ff_um"] / typical["c_edge_ff_um"] == pytest.approx(1.0, abs=0.02)


PASSIVE_POINT = """rppd and cap_cmim of a third size
Vr r 0 dc 0 ac 1
Xr r 0 0 rppd w=1u l=25u
Vc c 0 dc 0 ac 1
Xc c 0 cap_cmim w=5u l=50u
.control
ac lin 1 1k 1k
let resistance  = real(1 / -i(vr))
let capacitance = imag(-i(vc)) / (2 * pi * 1e3)
print resistance capacitance
.endc
.end
"""


def test_third_size_against_a_second_simulation(passives, tmp_path):
    # The edge is 1.2 % of this capacitance and the heads 1.1 % of this
    # resistance, so a factor of 2 in either fails at 0.3 %.
    deck = tmp_path / "third.sp"
    deck.write_text(PASSIVE_POINT)
    figures = runner.run(deck, tmp_path / "third", "tt")
    values = unit_values(passives[0], "tt")

    resistance = values["r_square_ohm"] * 25 + values["r_end_ohm"]
    capacitance = (values["c_area_ff_um2"] * 5 * 50 + values["c_edge_ff_um"] * 2 * (5 + 50)) * 1e-15
    assert agrees(resistance, figures["resistance"], 0.003)
    assert agrees(capacitance, figures["capacitance"], 0.003)
    assert not agrees(resistance + values["r_end_ohm"], figures["resistance"], 0.003)
    assert not agrees(resistance - values["r_end_ohm"], figures["resistance"], 0.003)
    edge = values["c_edge_ff_um"] * 2 * (5 + 50) * 1e-15
    assert not agrees(capacitance + edge, figures["capacitance"], 0.003)
    assert not agrees(capacitance - edge, figures["capacitance"], 0.003)
