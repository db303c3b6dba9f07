# ==============================================================================
# test_leak.py   Off-state switch leakage against DC runs
# ==============================================================================

import math
import os

import numpy as np
import pytest

from conftest import ROOT, agrees, assert_close_not_halved
from erdis import characterise, kit, leak, runner

BUILD     = ROOT / "build"
PDK       = "/opt/pdk"
CORNER    = "ff_hot"

# Fast-hot crossing bias
SUPPLY    = 1.14
AGND      = SUPPLY / 2
OUT_LOW   = 0.22
OUT_HIGH  = 0.92
FAR_ENDS  = (OUT_LOW, AGND, OUT_HIGH)

# Reset switch device
WIDTH     = 3.72
LENGTH    = 0.13
TOLERANCE = 0.30

THERMAL_V = leak.BOLTZMANN * (85 + leak.KELVIN) / leak.CHARGE

# The crossing takes the ff MOS models at 85 C with typical passives, which
# no sign-off corner of kit.corner_libs holds, so the deck carries its own.
DC_HEADER = """.lib cornerMOSlv.lib mos_{process}
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp {temp}
"""

SINGLE = """
Vsum{index}  sum{index}  0 {sum_v}
Vfar{index}  far{index}  0 {far_v}
Xone{index}  sum{index}  0 far{index} 0 sg13_lv_nmos w={width}u l={length}u ng=1
"""

PAIR = """
Vpsum{index} psum{index} 0 {sum_v}
Vpfar{index} pfar{index} 0 {far_v}
Xsw{index}   psum{index} 0 mid{index} 0 sg13_lv_nmos w={width}u l={length}u ng=1
Xsr{index}   mid{index}  0 pfar{index} 0 sg13_lv_nmos w={width}u l={length}u ng=1
"""

# Terminal currents come from the sources, because the model swaps its
# drain and source vectors where the channel is reversed.
PRINT = """let single{index} = -i(vsum{index})
let pair{index} = -i(vpsum{index})
let middle{index} = v(mid{index})
print single{index} pair{index} middle{index}
"""


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", PDK)


def dc_run(folder, biases, width=WIDTH, length=LENGTH, corner=CORNER):
    """Current from SUM of one device and of the pair, and the pair's middle node, at each bias."""
    entry = kit.mos_corner(corner)
    circuits, prints = [], []
    for index, (sum_v, far_v) in enumerate(biases):
        values = {"index": index, "sum_v": sum_v, "far_v": far_v, "width": width, "length": length}
        circuits += [SINGLE.format(**values), PAIR.format(**values)]
        prints.append(PRINT.format(index=index))
    deck = ("* reset switch off-state currents\n" + DC_HEADER.format(**entry) + "".join(circuits)
            + "\n.control\nop\n" + "".join(prints) + ".endc\n.end\n")
    figures = runner.parse(runner.execute(runner.prepare(folder), deck), folder)
    return [{"single": figures[f"single{index}"], "pair": figures[f"pair{index}"],
             "middle": figures[f"middle{index}"]} for index in range(len(biases))]


@pytest.fixture(scope="module")
def leakage():
    return leak.Leakage(BUILD, CORNER)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("PDK_ROOT"):
            patch.setenv("PDK_ROOT", PDK)
        results = dc_run(tmp_path_factory.mktemp("leak") / "dc", [(AGND, far) for far in FAR_ENDS])
    return dict(zip(FAR_ENDS, results))


# ------------------------------------------------------------------------------
# Against DC runs at the fast-hot crossing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far_v", FAR_ENDS)
def test_pair_against_dc(leakage, measured, far_v):
    predicted = leakage.pair(WIDTH, LENGTH, AGND, far_v)
    assert_close_not_halved(predicted.current_a, measured[far_v]["pair"], TOLERANCE)
    assert predicted.middle_v == pytest.approx(measured[far_v]["middle"], abs=0.005)


@pytest.mark.parametrize("far_v", FAR_ENDS)
def test_single_device_against_dc(leakage, measured, far_v):
    predicted = leakage.single(WIDTH, LENGTH, AGND, far_v)
    assert_close_not_halved(predicted, measured[far_v]["single"], TOLERANCE)


@pytest.mark.parametrize("series, name", [(True, "pair"), (False, "single")])
def test_out_dependent_part_against_dc(leakage, measured, series, name):
    predicted = leakage.out_dependent(WIDTH, LENGTH, AGND, OUT_LOW, series)
    simulated = measured[OUT_LOW][name] - measured[AGND][name]
    assert_close_not_halved(predicted, simulated, TOLERANCE)


def test_pair_halves_the_out_dependent_part(leakage):
    pair = leakage.out_dependent(WIDTH, LENGTH, AGND, OUT_LOW, series=True)
    single = leakage.out_dependent(WIDTH, LENGTH, AGND, OUT_LOW, series=False)
    assert 0 < pair < single / 2


def test_between_swept_lengths_against_dc(leakage, tmp_path):
    length = 0.15
    simulated = dc_run(tmp_path / "dc", [(AGND, OUT_LOW)], length=length)[0]
    assert_close_not_halved(leakage.single(WIDTH, length, AGND, OUT_LOW), simulated["single"], TOLERANCE)
    assert_close_not_halved(leakage.pair(WIDTH, length, AGND, OUT_LOW).current_a, simulated["pair"],
                            TOLERANCE)


def test_comparison_fails_a_prediction_off_by_two(leakage, measured):
    predicted = leakage.pair(WIDTH, LENGTH, AGND, OUT_LOW).current_a
    simulated = measured[OUT_LOW]["pair"]
    assert agrees(predicted, simulated, TOLERANCE)
    for wrong in (2 * predicted, predicted / 2):
        assert not agrees(wrong, simulated, TOLERANCE)
        with pytest.raises(AssertionError):
            assert_close_not_halved(wrong, simulated, TOLERANCE)


# ------------------------------------------------------------------------------
# Model on a synthetic table
# ------------------------------------------------------------------------------

SLOPE_V  = 0.037      # source e-fold voltage
DIBL     = 1.1        # 1/V
CHANNEL  = 6e-9       # A at source 0 V, drain VDS
EDGE     = 4e-12      # A/V of the terminal current


def synthetic_channel(source_v, vds):
    drain = math.exp(DIBL * (vds - characterise.VDS)) * -math.expm1(-vds / THERMAL_V) \
        / -math.expm1(-characterise.VDS / THERMAL_V)
    return CHANNEL * math.exp(-source_v / SLOPE_V) * drain


def synthetic_table(path, lengths=(0.13, 0.18), change=None):
    """An off table of a separable channel current and a linear terminal current."""
    grid = np.arange(characterise.POINTS) * characterise.VGS_STEP
    rows = []
    for length in lengths:
        scale = 0.13 / length
        for voltage in grid:
            rows.append((length, voltage, EDGE * voltage,
                         scale * synthetic_channel(voltage, characterise.VDS),
                         scale * synthetic_channel(0.0, voltage)))
    if change:
        rows = change(rows)
    characterise.write_off_table(path, CORNER, leak.DEVICE, rows)
    return path


@pytest.fixture
def synthetic(tmp_path):
    synthetic_table(characterise.off_path(tmp_path, CORNER, leak.DEVICE))
    return leak.Leakage(tmp_path, CORNER)


@pytest.mark.parametrize("sum_v, far_v", [(0.57, 0.223), (0.6, 0.004), (0.455, 0.3), (0.57, 0.917)])
def test_single_device_follows_the_separable_model(synthetic, sum_v, far_v):
    if sum_v > far_v:
        channel = synthetic_channel(far_v, sum_v - far_v)
    else:
        channel = -synthetic_channel(sum_v, far_v - sum_v)
    expected = WIDTH / characterise.WIDTH_UM * (EDGE * sum_v + channel)
    assert synthetic.single(WIDTH, LENGTH, sum_v, far_v) == pytest.approx(expected, rel=2e-3, abs=1e-18)


def test_middle_node_balances_the_pair(synthetic):
    result = synthetic.pair(WIDTH, LENGTH, 0.57, 0.22)
    middle = result.middle_v
    into = synthetic_channel(middle, 0.57 - middle) - synthetic_channel(0.22, middle - 0.22)
    assert 0.22 < middle < 0.57
    assert into == pytest.approx(2 * EDGE * middle, rel=1e-3, abs=1e-18)
    drawn = WIDTH / characterise.WIDTH_UM * (EDGE * 0.57 + synthetic_channel(middle, 0.57 - middle))
    assert result.current_a == pytest.approx(drawn, rel=1e-3, abs=1e-18)


def test_current_scales_with_width(synthetic):
    one = synthetic.pair(1.0, LENGTH, 0.57, 0.22).current_a
    assert synthetic.pair(3.0, LENGTH, 0.57, 0.22).current_a == pytest.approx(3 * one, rel=1e-9, abs=1e-20)


def test_no_channel_current_with_equal_ends(synthetic):
    expected = WIDTH / characterise.WIDTH_UM * EDGE * 0.57
    assert synthetic.single(WIDTH, LENGTH, 0.57, 0.57) == pytest.approx(expected, rel=1e-9, abs=1e-20)
    assert synthetic.out_dependent(WIDTH, LENGTH, 0.57, 0.57, series=False) == 0


def test_between_lengths_in_log(synthetic):
    short = synthetic.single(WIDTH, 0.13, 0.57, 0.22)
    long = synthetic.single(WIDTH, 0.18, 0.57, 0.22)
    weight = math.log(0.15 / 0.13) / math.log(0.18 / 0.13)
    expected = math.exp((1 - weight) * math.log(short) + weight * math.log(long))
    assert synthetic.single(WIDTH, 0.15, 0.57, 0.22) == pytest.approx(expected, rel=1e-9, abs=1e-20)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(leak.LeakError, match=r"off/sg13_lv_nmos.csv: cannot read off-state table"):
        leak.Leakage(tmp_path, CORNER)


def test_unknown_corner_is_refused():
    with pytest.raises(leak.LeakError, match="unknown corner 'ff_warm'"):
        leak.Leakage(BUILD, "ff_warm")


@pytest.mark.parametrize("sum_v, far_v, message", [
    (1.25, 0.22, r"SUM at 1.25 V is outside the off table's 0 to 1.2 V"),
    (0.57, -0.05, r"far end at -0.05 V is outside the off table's 0 to 1.2 V"),
    (0.7, 0.9, r"both above 0.6 V, where the off table's source sweep ends"),
])
def test_bias_outside_the_table_is_refused(leakage, sum_v, far_v, message):
    for predict in (leakage.single, leakage.pair):
        with pytest.raises(leak.LeakError, match=message):
            predict(WIDTH, LENGTH, sum_v, far_v)


@pytest.mark.parametrize("length", [0.12, 10.5])
def test_length_outside_the_table_is_refused(leakage, length):
    with pytest.raises(characterise.TableError, match="outside"):
        leakage.pair(WIDTH, length, AGND, OUT_LOW)


def test_width_that_is_not_positive_is_refused(leakage):
    with pytest.raises(leak.LeakError, match="W = 0 um is not positive"):
        leakage.single(0.0, LENGTH, AGND, OUT_LOW)


def test_table_with_a_negative_channel_current_is_refused(tmp_path):
    def negative(rows):
        length, voltage, terminal, source, drain = rows[30]
        rows[30] = (length, voltage, terminal, -source, drain)
        return rows

    path = synthetic_table(tmp_path / "off.csv", change=negative)
    with pytest.raises(leak.LeakError, match="L = 0.13 um has a channel current that is not positive"):
        leak.load_off_table(path)


def test_table_with_a_short_sweep_is_refused(tmp_path):
    path = synthetic_table(tmp_path / "off.csv", change=lambda rows: [row for row in rows if row[1] < 0.9])
    with pytest.raises(leak.LeakError, match="needs distinct v from 0 to 1.2 V"):
        leak.load_off_table(path)


def test_gm_id_table_in_place_of_the_off_table_is_refused():
    with pytest.raises(leak.LeakError, match="header is not l_um,v_v,terminal_a,source_a,drain_a"):
        leak.load_off_table(characterise.table_path(BUILD, CORNER, leak.DEVICE))


# ------------------------------------------------------------------------------
# Off-state sweep of the characteriser
# ------------------------------------------------------------------------------

def off_data(sign, terminal, channel):
    """Raw source currents of the deck for a terminal and a channel current over the grid."""
    grid = np.arange(characterise.POINTS) * characterise.VGS_STEP
    static = [sign * terminal(v) for v in grid]
    raised = [sign * (terminal(v) - channel(v, characterise.VDS)) for v in grid]
    off = {"v-sweep": list(sign * np.tile(grid, 2)), "drain": static + [0.0] * len(grid),
           "source": static + raised}
    drain = {"v-sweep": list(sign * grid), "drain": [0.0] * len(grid),
             "source": [-sign * channel(0.0, v) for v in grid]}
    return off, drain


@pytest.mark.parametrize("device, sign", [("sg13_lv_nmos", 1), ("sg13_lv_pmos", -1)])
def test_off_rows_separate_channel_and_terminal(device, sign):
    off, drain = off_data(sign, lambda v: EDGE * v, synthetic_channel)
    rows = characterise.off_rows(off, drain, device, 0.13, "l0.13")
    length, voltage, terminal, source, channel = rows[22]
    assert (length, voltage) == (0.13, pytest.approx(0.22))
    assert terminal == pytest.approx(EDGE * 0.22, rel=1e-9, abs=1e-20)
    assert source == pytest.approx(synthetic_channel(0.22, characterise.VDS), rel=1e-6, abs=1e-20)
    assert channel == pytest.approx(synthetic_channel(0.0, 0.22), rel=1e-9, abs=1e-20)
    assert math.copysign(1, rows[0][2]) == 1


def test_off_rows_refuse_a_short_sweep():
    off, drain = off_data(1, lambda v: EDGE * v, synthetic_channel)
    off = {name: values[:-1] for name, values in off.items()}
    with pytest.raises(runner.RunError, match=r"l0.13: off.dat has 241 rows, not 242"):
        characterise.off_rows(off, drain, leak.DEVICE, 0.13, "l0.13")


def test_build_tables_match_a_fresh_sweep(tmp_path):
    # A fresh run at one L must give the stored rows of both tables, so the
    # off-state device beside the gm/ID sweep leaves that sweep as it was.
    characterise.characterise(tmp_path, corners=(CORNER,), devices=(leak.DEVICE,), lengths=(LENGTH,),
                              workers=1)
    for path in (characterise.table_path, characterise.off_path):
        fresh = path(tmp_path, CORNER, leak.DEVICE).read_text().splitlines()[2:]
        stored = [line for line in path(BUILD, CORNER, leak.DEVICE).read_text().splitlines()
                  if line.startswith(f"{LENGTH:g},")]
        assert fresh == stored


# ------------------------------------------------------------------------------
# The sizer's figure for the sized reset switch
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: at the sized 1 um the sizer reads 3.21 pA of OUT-dependent leak "
                                       "against 2.36 pA in DC, 36 % high, because the off table is swept at 4 um and "
                                       "scaled by W, which leaves out the narrow device's lower off current")
def test_sized_switch_leak_against_dc(tmp_path):
    from conftest import SIZING
    from erdis import sizing

    design = sizing.load(SIZING)
    switch = design["integrator"]["switch"]
    predicted = design["predicted"]["reset_leak_pa"]
    assert predicted["corner"] == CORNER
    low, middle = dc_run(tmp_path / "dc", [(AGND, OUT_LOW), (AGND, AGND)], width=switch["w"], length=switch["l"])
    simulated_pa = (low["single"] - middle["single"]) * 1e12
    assert_close_not_halved(predicted["value"], simulated_pa, TOLERANCE)
    assert not agrees(-predicted["value"], simulated_pa, TOLERANCE)
