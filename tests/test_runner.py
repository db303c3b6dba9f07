# ==============================================================================
# test_runner.py   Single ngspice runs and their figures
# ==============================================================================

import pytest

from erdis import runner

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
