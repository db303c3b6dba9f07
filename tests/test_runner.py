# ==============================================================================
# test_runner.py   Single ngspice runs and their figures
# ==============================================================================

import pytest

from conftest import ROOT
from erdis import characterise, render, runner

DECK = """runner check
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_run_reads_printed_figure(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    figures = runner.run(deck, tmp_path / "run", "tt")
    assert figures["half"] == pytest.approx(0.9, rel=1e-6)


def test_ngspice_error_fails_with_folder(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(DECK.replace("R2 b 0 3k", "X2 b 0 no_such_cell"))
    with pytest.raises(runner.RunError, match="run"):
        runner.run(deck, tmp_path / "run", "tt")


def test_no_figure_fails():
    with pytest.raises(runner.RunError, match="no figure"):
        runner.parse("Doing analysis at TEMP = 27\n", "folder")


def test_garbled_value_is_not_read():
    with pytest.raises(runner.RunError, match="no figure"):
        runner.parse("gain = 1.2.3e\n", "folder")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="ngspice is not installed"):
        runner.run(deck, tmp_path / "run", "tt")


def test_unknown_corner_fails(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK)
    with pytest.raises(Exception, match="nokit"):
        runner.run(deck, tmp_path / "run", "nokit")


# ------------------------------------------------------------------------------
# Batches
# ------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def divider(folder, points=5, rows=5, lower="3k"):
    return runner.Job(folder=folder, template="divider_sweep.sp.j2",
                      values={"points": points, "lower": lower}, outputs={"sweep.dat": rows})


def test_batch_returns_results_in_job_order(tmp_path):
    jobs = [divider(f"run{index}", lower=f"{index + 1}k") for index in range(6)]
    results = runner.run_all(jobs, tmp_path, workers=3, templates=CASES)
    for index, result in enumerate(results):
        ratio = (index + 1) / (index + 2)
        assert result["sweep.dat"]["half"][-1] == pytest.approx(0.4 * ratio, rel=1e-6)
    init = (tmp_path / "run0" / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init and "optran 1 1 1 0 0 0" in init


def test_batch_same_for_any_worker_count(tmp_path):
    jobs = [divider(f"run{index}", lower=f"{index + 1}k") for index in range(4)]
    one = runner.run_all(jobs, tmp_path / "one", workers=1, templates=CASES)
    four = runner.run_all(jobs, tmp_path / "four", workers=4, templates=CASES)
    assert one == four


def test_truncated_output_names_its_folder(tmp_path):
    jobs = [divider("good"), divider("short", points=4, rows=5)]
    with pytest.raises(runner.RunError, match="short: sweep.dat has 4 rows, not 5"):
        runner.run_all(jobs, tmp_path, workers=2, templates=CASES)


def test_first_failure_in_job_order_is_reported(tmp_path):
    jobs = [divider("fine"), divider("second", rows=6), divider("third", rows=7)]
    with pytest.raises(runner.RunError, match=r"second: .*\(1 more failed\)"):
        runner.run_all(jobs, tmp_path, workers=3, templates=CASES)


def test_missing_output_names_its_folder(tmp_path):
    job = runner.Job(folder="quiet", template="divider_sweep.sp.j2",
                     values={"points": 3, "lower": "1k"}, outputs={"other.dat": 3})
    with pytest.raises(runner.RunError, match="quiet: no output other.dat"):
        runner.run_all([job], tmp_path, templates=CASES)


def test_ngspice_error_in_batch_names_its_folder(tmp_path):
    with pytest.raises(runner.RunError, match="broken"):
        runner.run_all([divider("broken", lower="no_such_value")], tmp_path, templates=CASES)


def test_batch_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="lonely: ngspice is not installed"):
        runner.run_all([divider("lonely")], tmp_path, templates=CASES)


def test_shared_folder_is_refused(tmp_path):
    with pytest.raises(runner.RunError, match="share"):
        runner.run_all([divider("same"), divider("same")], tmp_path, templates=CASES)


@pytest.mark.parametrize("text, message", [
    ("",                                "is empty"),
    ("v-sweep half\n0.0 0.0\n0.1\n",    "line 3 has 1 values, not 2"),
    ("v-sweep half\n0.0 0.0\n0.1 0.x\n", "'0.x' is not a number"),
    ("v-sweep half\n0.0 nan\n",         "line 2: nan"),
    ("v-sweep half\n",                  "no rows"),
])
def test_garbled_data_names_its_folder(tmp_path, text, message):
    path = tmp_path / "garbled" / "sweep.dat"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(runner.RunError, match=f"garbled: .*{message}"):
        runner.read_data(path)


def test_sweep_that_cannot_converge_fails_at_once(tmp_path):
    # An abstol of 1e-15 leaves the long PMOS at ss_cold without an operating
    # point, which used to run on in transient op.
    templates = tmp_path / "templates"
    templates.mkdir()
    text = (render.TEMPLATES / characterise.TEMPLATE).read_text()
    assert "abstol=1e-13" in text
    (templates / characterise.TEMPLATE).write_text(text.replace("abstol=1e-13", "abstol=1e-15"))
    job = characterise.job("ss_cold", "sg13_lv_pmos", 10.0)
    with pytest.raises(runner.RunError, match="l10: "):
        runner.run_all([job], tmp_path / "runs", templates=templates)


@pytest.mark.parametrize("control, message", [
    ("print nosuch",              "not available"),
    ("nosuchcommand 3",           "no such command"),
    ("let z = ln(0 * v(b))\nprint z", "z = -inf"),
])
def test_control_failure_is_caught(tmp_path, control, message):
    deck = tmp_path / "control.sp"
    deck.write_text(DECK.replace("print half", f"print half\n{control}"))
    with pytest.raises(runner.RunError, match=message):
        runner.run(deck, tmp_path / "run", "tt")


def test_job_missing_a_value_names_its_folder(tmp_path):
    job = runner.Job(folder="unfilled", template="divider_sweep.sp.j2", values={"points": 3},
                     outputs={"sweep.dat": 3})
    with pytest.raises(runner.RunError, match="unfilled: .*lower"):
        runner.run_all([job], tmp_path, templates=CASES)
