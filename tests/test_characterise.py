# ==============================================================================
# test_characterise.py   gm/ID tables, their lookup and a second simulation
# ==============================================================================

import math

import pytest

from erdis import characterise, kit, runner

LENGTHS = (0.13, 1.0, 10.0)


def agrees(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def assert_close_not_halved(value, reference, tolerance):
    assert agrees(value, reference, tolerance)
    assert not agrees(2 * value, reference, tolerance)
    assert not agrees(value / 2, reference, tolerance)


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
    data = {name: [1e-6] * (rows - 1) for name in ("v-sweep", "id", "gm", "cgg", "vth", "vdsat")}
    with pytest.raises(runner.RunError, match=r"l1: sweep.dat has 362 rows, not 363"):
        characterise.rows(data, 1.0, "gmid/tt/sg13_lv_nmos/l1")


def test_sweep_without_column_names_its_folder():
    rows = characterise.POINTS * characterise.DRAINS
    data = {name: [1e-6] * rows for name in ("v-sweep", "id", "gm", "vth", "vdsat")}
    with pytest.raises(runner.RunError, match=r"l1: sweep.dat has no column cgg"):
        characterise.rows(data, 1.0, "gmid/tt/sg13_lv_nmos/l1")


def sweep_data(change=None):
    rows = characterise.POINTS * characterise.DRAINS
    vgs = characterise.np.tile(characterise.np.arange(characterise.POINTS) * characterise.VGS_STEP,
                               characterise.DRAINS)
    drain = characterise.np.repeat([0.98, 1.0, 1.02], characterise.POINTS)
    current = 1e-12 * characterise.np.exp(20 * vgs) * drain
    ratio = 30 - 20 * abs(vgs - 0.1)
    data = {"v-sweep": list(vgs), "id": list(current), "gm": list(ratio * current),
            "cgg": [1e-15] * rows, "vth": [0.4] * rows, "vdsat": [0.1] * rows}
    if change:
        change(data)
    return data


def test_clean_sweep_gives_table_rows():
    table = characterise.rows(sweep_data(), 1.0, "l1")
    assert len(table) == characterise.POINTS
    length, vgs, current, gm, gds, *_ = table[50]
    assert (length, vgs) == (1.0, pytest.approx(0.5))
    assert current == pytest.approx(1e-12 * math.exp(10))
    assert gds == pytest.approx(current)


def test_negative_gm_far_below_threshold_is_kept():
    def change(data):
        data["gm"][characterise.POINTS] = -1e-13
    table = characterise.rows(sweep_data(change), 1.0, "l1")
    assert table[0][3] == -1e-13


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
        characterise.rows(sweep_data(change), 1.0, "gmid/tt/sg13_lv_nmos/l1")


@pytest.mark.parametrize("density, fails", [(1.01e-4, True), (0.99e-4, False)])
def test_leakage_floor_bounds_the_sign_check(density, fails):
    def change(data):
        for block, scale in enumerate((0.98, 1.0, 1.02)):
            data["id"][block * characterise.POINTS + 5] = scale * density * 4e-6
        data["gm"][characterise.POINTS + 5] = -1e-12
    if fails:
        with pytest.raises(runner.RunError, match="gm or gds is not positive above 0.0001 uA/um"):
            characterise.rows(sweep_data(change), 1.0, "l1")
    else:
        assert characterise.rows(sweep_data(change), 1.0, "l1")[5][3] == -1e-12


def test_empty_sweep_is_refused():
    with pytest.raises(kit.KitError, match="no corner, device or L"):
        characterise.jobs(("tt",), (), (1.0,))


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
                         scale * (1 + 10 * vgs), 100.0, 1e9, 0.4, 0.1))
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
                         1.0, 100.0, 1e9, threshold, 0.1))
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
    (",".join(characterise.COLUMNS) + "\n" + ",".join(["1"] * 11 + ["x"]) + "\n", "not numeric"),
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
