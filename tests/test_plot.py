# ==============================================================================
# test_plot.py   gm/ID charts drawn from table files
# ==============================================================================

import math

import numpy as np
import pytest

from erdis import characterise, plot

PNG = b"\x89PNG\r\n\x1a\n"


def synthetic_rows(lengths=(0.13, 1.0)):
    """EKV-like curves, enough for gm/ID to rise and then fall with Vgs."""
    rows = []
    thermal = 0.0259
    slope = 1.3
    vth = 0.4
    for length in lengths:
        for vgs in np.arange(0.0, 1.21, 0.05):
            overdrive = (vgs - vth) / (2 * slope * thermal)
            soft = math.log1p(math.exp(overdrive))
            current = 1e-6 / length * soft ** 2 + 1e-12
            gm = 1e-6 / length * soft / (slope * thermal) / (1 + math.exp(-overdrive))
            gds = current / (10 * length)
            cgg = 4e-15 * length
            rows.append((length, vgs, current, gm, gds, cgg, gm / current,
                         current / characterise.WIDTH_UM * 1e6, gm / gds,
                         gm / (2 * math.pi * cgg), vth, 0.1, 1e-12,
                         0.8 * 4 * 1.380649e-23 * 300.15 * gm, 0.8))
    return rows


@pytest.fixture
def table(tmp_path):
    path = characterise.table_path(tmp_path, "tt", "sg13_lv_nmos")
    characterise.write_table(path, "tt", "sg13_lv_nmos", synthetic_rows())
    return path


def test_plot_writes_png(table, tmp_path):
    chart = plot.gmid_plot(table, tmp_path / "chart.png")
    assert chart == tmp_path / "chart.png"
    assert chart.read_bytes().startswith(PNG)


def test_plot_all_writes_beside_tables(table, tmp_path):
    assert plot.plot_all(tmp_path) == [table.with_suffix(".png")]
    assert table.with_suffix(".png").read_bytes().startswith(PNG)


def test_plot_all_leaves_the_passive_table_out(table, tmp_path):
    passives = characterise.passives_path(tmp_path, "tt")
    characterise.write_passives(passives, "tt", {"r_square_ohm": 257.0, "r_end_ohm": 70.0,
                                                 "c_area_ff_um2": 1.5, "c_edge_ff_um": 0.04})
    assert plot.plot_all(tmp_path) == [table.with_suffix(".png")]
    assert not passives.with_suffix(".png").exists()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "gmid" / "tt" / "sg13_lv_nmos.csv"
    path.parent.mkdir(parents=True)
    path.write_text(",".join(characterise.COLUMNS) + "\n0.13,0.000,not a number\n")
    with pytest.raises(characterise.TableError, match="row 2"):
        plot.gmid_plot(path, tmp_path / "chart.png")
    assert not (tmp_path / "chart.png").exists()


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.TableError, match="cannot read"):
        plot.gmid_plot(tmp_path / "gmid" / "tt" / "sg13_lv_nmos.csv", tmp_path / "chart.png")


def test_plot_all_without_tables_fails(tmp_path):
    with pytest.raises(characterise.TableError, match="no table to plot"):
        plot.plot_all(tmp_path)
