# ==============================================================================
# test_compare.py   Ratios, report and the kt_halved fault
# ==============================================================================

import io
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from erdis import compare
from erdis.compare import CompareError

PATCH   = ROOT / "tests" / "faults" / "kt_halved.patch"


def row(figure, ratio, corner="tt"):
    return {"corner": corner, "figure": figure, "equation": "", "predicted": ratio, "simulated": 1.0,
            "ratio": ratio}


# ------------------------------------------------------------------------------
# Ratios and report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, outside", [
    (1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True), (1.5, False), (1 / 1.5, False)])
def test_ratio_limit_both_ways(ratio, outside):
    assert compare.beyond(ratio) is outside


@pytest.mark.parametrize("predicted, simulated, ratio", [(3.0, 2.0, 1.5), (2.0, 3.0, 2 / 3), (-3.0, 2.0, -1.5)])
def test_ratio_is_predicted_over_simulated(predicted, simulated, ratio):
    table = compare.rows({"tt": {"gm1_us": predicted}}, {"tt": {"gm1_us": simulated}})
    assert table[0]["ratio"] == pytest.approx(ratio, rel=1e-12, abs=0)
    assert table[0]["equation"] == compare.EQUATIONS["gm1_us"]


@pytest.mark.parametrize("measured, message", [
    ({"tt": {"dc_gain": 5000.0}},                  "gm1_us has no simulated figure"),
    ({"tt": {"gm1_us": 0.0}},                      "gm1_us has no ratio"),
    ({"tt": {"gm1_us": float("nan")}},             "gm1_us has no ratio"),
])
def test_rows_refuse_a_missing_or_zero_figure(measured, message):
    with pytest.raises(CompareError, match=f"tt: {message}"):
        compare.rows({"tt": {"gm1_us": 400.0}}, measured)


@pytest.mark.parametrize("table, noisy", [
    ([row("noise_integrate_v2", 1.0), row("gain_min", 1.8)],                 []),
    ([row("noise_drivers_v2", 0.3), row("noise_agnd_v2", 1.6)],              []),
    ([row("noise_integrate_v2", 1.49), row("noise_reset_rr_v2", 1 / 1.49)],  []),
    ([row("noise_integrate_v2", 1.51), row("gm1_us", 1.0)],                  ["noise_integrate_v2"]),
    ([row("noise_reset_ota_v2", 1 / 1.51), row("noise_reset_rr_v2", 0.5)],   ["noise_reset_ota_v2",
                                                                              "noise_reset_rr_v2"]),
])
def test_report_names_noise_terms_beyond_the_limit(table, noisy):
    stream = io.StringIO()
    returned = compare.report(table, stream)
    text = stream.getvalue()
    assert [entry["figure"] for entry in returned] == noisy
    assert ("noise term beyond 1.5" in text) == bool(noisy)
    for name in noisy:
        assert re.search(rf"noise term beyond 1\.5: .*tt {name}", text)
    flagged = [line for line in text.splitlines() if line.endswith("<-- beyond 1.5")]
    assert len(flagged) == sum(compare.beyond(entry["ratio"]) for entry in table)


# ------------------------------------------------------------------------------
# kt_halved fault in a copy
# ------------------------------------------------------------------------------

def copy_project(target):
    # Bytecode stays behind, because any process that imports a changed module
    # writes it through a temporary file, and one that vanishes mid-copy fails
    # copytree.
    def ignore(folder, names):
        skipped = ["__pycache__"]
        if os.path.samefile(folder, ROOT):
            skipped += [".venv", ".git"]
        elif os.path.samefile(folder, ROOT / "build"):
            skipped += ["runs", "signoff", "gmid"]
        return [name for name in names if name in skipped]

    shutil.copytree(ROOT, target, ignore=ignore, symlinks=True)
    (target / "build" / "gmid").symlink_to(ROOT / "build" / "gmid")
    return target


def start_compare(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    command = [sys.executable, "-m", "erdis.cli", "compare", "worst_load",
               "--root", str(copy / "build"), "--tables", str(copy / "build"), "--workers", "2"]
    return subprocess.Popen(command, cwd=copy, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """Exit code and output of erdis compare in a faulted and a clean copy, run side by side."""
    faulted = copy_project(tmp_path_factory.mktemp("faulted") / "main")
    clean = copy_project(tmp_path_factory.mktemp("clean") / "main")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=faulted, check=True, capture_output=True)
    runs = {"faulted": start_compare(faulted), "clean": start_compare(clean)}
    return {name: (process.communicate()[0], process.returncode) for name, process in runs.items()}


def noise_ratios(output, figures=compare.NOISE):
    ratios = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) > 4 and words[1] in figures:
            ratios[words[0], words[1]] = float(words[4])
    return ratios


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_kt_halved_is_caught(compared):
    output, code = compared["faulted"]
    assert code == 1, output
    assert "noise term beyond 1.5" in output
    ratios = noise_ratios(output)
    assert len(ratios) == 9
    assert all(ratio < 1 / 1.5 for ratio in ratios.values()), ratios


def test_clean_copy_passes_with_noise_ratios_near_one(compared):
    output, code = compared["clean"]
    assert code == 0, output
    assert "noise term beyond" not in output
    ratios = noise_ratios(output)
    assert {figure for _, figure in ratios} == set(compare.NOISE)
    assert {corner for corner, _ in ratios} == {"tt", "ss_hot", "ff_cold"}
    assert all(0.67 <= ratio <= 1.33 for ratio in ratios.values()), ratios


def figure_ratios(output, figure):
    return [float(line.split()[4]) for line in output.splitlines()
            if len(line.split()) > 4 and line.split()[1] == figure]


@pytest.mark.xfail(strict=True, reason="listed miss: the sizer reads the gain over the output swing 1.67 to "
                                       "1.92 times high, because the tables hold gds at Vds = 0.6 V only and the "
                                       "NMOS mirror and its cascode run at 0.15 to 0.2 V")
def test_swing_gain_within_the_ratio_limit(compared):
    ratios = figure_ratios(compared["clean"][0], "gain_min")
    assert len(ratios) == 3
    assert all(not compare.beyond(ratio) for ratio in ratios), ratios


def test_loop_figures_within_the_ratio_limit(compared):
    output = compared["clean"][0]
    for figure in ("ugf_integrate_hz", "pm_integrate_deg", "pm_reset_deg", "pm_integrate_cf8_deg",
                   "pm_reset_cf8_deg", "dc_gain", "gm1_us", "ota_current_ua"):
        ratios = figure_ratios(output, figure)
        assert len(ratios) == 3, figure
        assert all(not compare.beyond(ratio) for ratio in ratios), (figure, ratios)
