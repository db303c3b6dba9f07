# ==============================================================================
# test_spectra.py   Spectrum reading, integration and two-sample weight
# ==============================================================================

import math

import pytest

from erdis import spectra
from erdis.spectra import SpectraError

DELAY_S = 10e-6


def grid(low, high, per_decade=20):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def raw_text(names, rows, complex_values=False):
    lines = ["Title: test", "Date: none", "Plotname: test", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        for index, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

NAMES = ["frequency", "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos", "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_idid",
         "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker", "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker",
         "onoise_n.xdut.xagnd.xrfilter.nr1_body thermal noise", "onoise_spectrum"]


def listing_rows(scale=1.0):
    rows = []
    for frequency in (1.0, 10.0, 100.0):
        thermal, flicker, agnd = 3e-8, 4e-8 / math.sqrt(frequency), 1e-8
        total = math.sqrt(thermal ** 2 + flicker ** 2 + agnd ** 2) * scale
        rows.append([frequency, 99.0, thermal, 0.0, flicker, agnd, total])
    return rows


def test_raw_file_reads_names_and_values(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(NAMES, listing_rows()))
    names, columns = spectra.read_raw(path)
    assert names == NAMES
    assert columns[0] == [1.0, 10.0, 100.0]
    assert columns[4][1] == pytest.approx(4e-8 / math.sqrt(10), rel=1e-12, abs=0)


def test_complex_raw_file(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(raw_text(["frequency", "v(out)"], [[1.0, 2 - 3j], [10.0, -1 + 0.5j]], complex_values=True))
    _, columns = spectra.read_raw(path)
    assert columns[1] == [2 - 3j, -1 + 0.5j]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Values:\n", ""),                       "no Values section"),
    (lambda text: text.replace("No. Variables: 7", "No. Variables: 8"), "does not list its variables"),
    (lambda text: text.rsplit("\t", 1)[0] + "\n",                      "values where"),
    (lambda text: text.replace("3.000000000000000e-08", "3.0e-08x", 1), "unreadable value"),
    (lambda text: text.replace("3.000000000000000e-08", "nan", 1),     "not finite"),
    (lambda text: "",                                                  "no Values section"),
])
def test_garbled_raw_file_is_refused(tmp_path, change, message):
    path = tmp_path / "run.raw"
    path.write_text(change(raw_text(NAMES, listing_rows())))
    with pytest.raises(SpectraError, match=message):
        spectra.read_raw(path)


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(SpectraError, match="cannot read"):
        spectra.read_raw(tmp_path / "absent.raw")


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def test_sources_leave_out_device_totals_and_keep_repeated_names(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(NAMES, listing_rows()))
    total, entries = spectra.sources(*spectra.read_raw(path))
    names = [name for name, _ in entries]
    assert "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos" not in names
    assert names.count("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker") == 2
    assert sum(density[2] for _, density in entries) == pytest.approx(total[2], rel=1e-12, abs=0)


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_sources_that_miss_the_total_are_refused(tmp_path, scale):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(NAMES, listing_rows(scale)))
    with pytest.raises(SpectraError, match="add up"):
        spectra.sources(*spectra.read_raw(path))


def test_sources_within_the_tolerance_pass(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(NAMES, listing_rows(1.004)))
    spectra.sources(*spectra.read_raw(path))


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_source_tolerance_in_power_either_side(tmp_path, ratio, passes):
    # ratio is the sources' power over the listed total, limit 1 % either way.
    path = tmp_path / "run.raw"
    path.write_text(raw_text(NAMES, listing_rows(1 / math.sqrt(ratio))))
    names, columns = spectra.read_raw(path)
    if not passes:
        with pytest.raises(SpectraError, match="add up"):
            spectra.sources(names, columns)
        return
    total, entries = spectra.sources(names, columns)
    assert sum(density[0] for _, density in entries) / total[0] == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("name, kind, part, slow", [
    ("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_flicker",              "flicker", "ota",      True),
    ("onoise_n.xdut.xagnd.xrfilter.nr1_body 1/f noise",            "flicker", "agnd",     True),
    ("onoise_n.xdut.xagnd.xrfilter.nr1_body thermal noise",        "thermal", "agnd",     True),
    ("onoise_n.xdut.xagnd.xrtop.nr1_end 1 parasitic shot noise",   "shot",    "agnd",     True),
    ("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_igs",                  "shot",    "ota",      False),
    ("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_ibd",                  "shot",    "ota",      False),
    ("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_idid",                 "thermal", "ota",      False),
    ("onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_igig",                 "thermal", "ota",      False),
    ("onoise_n.xdut.xswitches.xrr0.nr1_body thermal noise",        "thermal", "switches", False),
    ("onoise_r.xdut.xclockgen.xcshort_1.r1_thermal",               "thermal", "clockgen", False),
    ("onoise_rseries",                                             "thermal", "bench",    False),
])
def test_source_kinds_and_parts(name, kind, part, slow):
    assert spectra.kind(name) == kind
    assert spectra.part(name) == part
    assert spectra.is_slow(name) is slow


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("exponent, expected", [
    (0, 1e-12 * (1e6 - 1)),
    (-1, 1e-12 * math.log(1e6)),
    (-2, 1e-12 * (1 - 1e-6)),
])
def test_band_power_is_exact_for_power_laws(exponent, expected):
    frequency = grid(1, 1e6)
    density = [1e-12 * f ** exponent for f in frequency]
    assert spectra.band_power(frequency, density) == pytest.approx(expected, rel=1e-9, abs=0)


def test_band_power_between_limits():
    frequency = grid(1, 1e6)
    density = [1e-12] * len(frequency)
    assert spectra.band_power(frequency, density, high=25e3) == pytest.approx(1e-12 * (25e3 - 1), rel=1e-9, abs=0)
    assert spectra.band_power(frequency, density, low=1e3, high=25e3) == pytest.approx(1e-12 * 24e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]),
    ([1.0, 1.0, 2.0], [1.0, 1.0, 1.0]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([0.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
])
def test_bad_grid_is_refused(frequency, density):
    with pytest.raises(SpectraError):
        spectra.band_power(frequency, density)


# ------------------------------------------------------------------------------
# Two-sample weight (R14)
# ------------------------------------------------------------------------------

def test_weight_is_four_sine_squared_for_equal_transfers():
    for frequency in (1e3, 25e3, 50e3, 77e3):
        expected = 4 * math.sin(math.pi * frequency * DELAY_S) ** 2
        assert spectra.two_sample_weight(frequency, 1.0, 1.0, DELAY_S) == pytest.approx(expected, rel=1e-12, abs=0)


def test_weight_delays_the_reset_sample():
    # A transfer that leads the integrate one by f dt cancels, one that lags doubles.
    frequency = 12.5e3
    turn = complex(math.cos(2 * math.pi * frequency * DELAY_S), math.sin(2 * math.pi * frequency * DELAY_S))
    assert spectra.two_sample_weight(frequency, 1.0, turn, DELAY_S) == pytest.approx(0.0, abs=1e-12)
    assert spectra.two_sample_weight(frequency, 1.0, -turn, DELAY_S) == pytest.approx(4.0, rel=1e-12)


def test_white_source_in_both_phases_doubles():
    frequency = grid(1, 1e7)
    density = [1e-15] * len(frequency)
    ones = [1.0] * len(frequency)
    static = spectra.band_power(frequency, density)
    weighted = spectra.weighted_power(frequency, density, ones, ones, DELAY_S)
    assert weighted / static == pytest.approx(2.0, rel=0.10)
    assert weighted / static == pytest.approx(2.0, rel=0.01)


def test_flicker_source_keeps_its_logarithm():
    corner = 1e6
    frequency = grid(1, corner)
    coefficient = 1e-12
    density = [coefficient / f for f in frequency]
    ones = [1.0] * len(frequency)
    weighted = spectra.weighted_power(frequency, density, ones, ones, DELAY_S)
    expected = 2 * coefficient * (math.log(2 * math.pi * corner * DELAY_S) + 0.58)
    assert weighted == pytest.approx(expected, rel=0.10, abs=0)
    assert weighted != pytest.approx(2 * expected, rel=0.10, abs=0)
    assert weighted != pytest.approx(spectra.band_power(frequency, density), rel=0.10, abs=0)


def test_weight_matches_a_fine_grid():
    # A low-pass source with unequal transfers, against a grid 200 times finer.
    def case(points):
        frequency = grid(10, 1e7, points)
        density = [1e-14 / (1 + (f / 3e5) ** 2) for f in frequency]
        h_integrate = [29 / complex(1, f / 4e5) for f in frequency]
        h_reset = [28 / complex(1, f / 2e5) for f in frequency]
        return spectra.weighted_power(frequency, density, h_integrate, h_reset, DELAY_S)
    assert case(20) == pytest.approx(case(4000), rel=0.02)


def test_weighted_band_stops_at_its_limit():
    frequency = grid(1, 1e7)
    density = [1e-15] * len(frequency)
    ones = [1.0] * len(frequency)
    low = spectra.weighted_power(frequency, density, ones, ones, DELAY_S, high=25e3)
    # 4 sin^2(pi f dt) integrated from 0 to 25 kHz, in closed form
    expected = 1e-15 * (2 * 25e3 - math.sin(2 * math.pi * 25e3 * DELAY_S) / (math.pi * DELAY_S))
    assert low == pytest.approx(expected, rel=0.01, abs=0)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
# A noise bench's run folder made by the test: flat spectra on one grid, the
# parameters of worst_load and transfers that pass the analog ground alike.

CF_F     = 2e-12
CTOTAL_F = 52.5e-12
VS_V     = 1.2
SUM_V    = 3e-8            # reset_sum density, V/sqrt(Hz)
LOW_HZ   = 1.0
HIGH_HZ  = 1e7
THERMAL  = "onoise_n.xdut.xota.xmp1.nsg13_lv_pmos_idid"


def run_folder(folder, sum_v=SUM_V, sum_grid=None):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = grid(LOW_HZ, HIGH_HZ)
    sum_grid = sum_grid or frequency

    def write(name, names, rows, complex_values=False):
        (folder / name).write_text(raw_text(names, rows, complex_values))

    write(spectra.PARAMETERS, ["v(cf_value)", "v(vs_value)", "v(dt_value)", "v(ctotal_value)"],
          [[CF_F, VS_V, DELAY_S, CTOTAL_F]])
    for name in (spectra.RESET_NOISE, spectra.INTEGRATE_NOISE):
        write(name, ["frequency", THERMAL, "onoise_spectrum"], [[f, 1e-8, 1e-8] for f in frequency])
    write(spectra.RESET_SUM, ["frequency", "onoise_spectrum"], [[f, sum_v] for f in sum_grid])
    write(spectra.RESET_AC, ["frequency", "v(vq)", "v(out)", "v(agnd)"],
          [[f, 1 + 0j, 1 + 0j, 1 + 0j] for f in frequency], complex_values=True)
    write(spectra.INTEGRATE_AC, ["frequency", "v(vq)", "v(out)", "v(agnd)"],
          [[f, 1 + 0j, 1 + 0j, 1 + 0j] for f in frequency], complex_values=True)
    return folder


def test_unweighted_reset_sum_against_a_hand_sum(tmp_path):
    # density^2 * bandwidth * (Ctotal / Cf)^2: 9e-16 * (1e7 - 1) * 26.25^2 = 6.2016e-6 V^2
    terms, _ = spectra.noise(run_folder(tmp_path / "run"))
    hand = SUM_V ** 2 * (HIGH_HZ - LOW_HZ) * (CTOTAL_F / CF_F) ** 2
    assert hand == pytest.approx(6.2016e-6, rel=1e-4, abs=0)
    assert terms["sum_unweighted"] == pytest.approx(hand, rel=1e-9, abs=0)


def test_unweighted_reset_sum_in_femtofarads(tmp_path):
    # sqrt(6.2016e-6 V^2) * Cf / Vs = 4.15 fF
    figures = spectra.figures(run_folder(tmp_path / "run"))
    hand_ff = SUM_V * math.sqrt(HIGH_HZ - LOW_HZ) * CTOTAL_F / VS_V * 1e15
    assert hand_ff == pytest.approx(4.150, rel=1e-3)
    assert figures["reset_unweighted_ff"] == pytest.approx(hand_ff, rel=1e-9)


def test_unweighted_reset_sum_scales_with_density_squared(tmp_path):
    single = spectra.noise(run_folder(tmp_path / "single"))[0]["sum_unweighted"]
    double = spectra.noise(run_folder(tmp_path / "double", 2 * SUM_V))[0]["sum_unweighted"]
    assert double / single == pytest.approx(4.0, rel=1e-9)


def test_reset_sum_on_another_grid_is_refused(tmp_path):
    moved = [f * 1.01 for f in grid(LOW_HZ, HIGH_HZ)]
    with pytest.raises(SpectraError, match="one frequency grid"):
        spectra.noise(run_folder(tmp_path / "run", sum_grid=moved))


def test_missing_reset_sum_is_refused(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / spectra.RESET_SUM).unlink()
    with pytest.raises(SpectraError, match="cannot read"):
        spectra.noise(folder)
