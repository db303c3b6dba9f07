# ==============================================================================
# plot.py   gm/ID charts of the characterised MOS tables
# ==============================================================================

from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib import ticker

from erdis import characterise

SIZE_IN = (15.0, 4.6)
DPI     = 120
COLOURS = "viridis"


# ------------------------------------------------------------------------------
# One table
# ------------------------------------------------------------------------------

def gmid_plot(table_path, png_path):
    """Draw gm/ID, gm/gds and fT of one device at one corner, one line per L."""
    table_path = Path(table_path)
    table = characterise.load_table(table_path)
    corner = table_path.parent.name
    device = table_path.stem

    figure, (density, gain, speed) = plt.subplots(1, 3, figsize=SIZE_IN)
    try:
        shades = plt.get_cmap(COLOURS)(np.linspace(0.0, 0.9, len(table.lengths)))
        for length, colour in zip(table.lengths, shades):
            curve = table.curves[length]
            strong = characterise.branch(curve)
            label = f"L = {length:g} um"
            density.plot(curve["id_w_ua_um"], curve["gm_id"], color=colour, label=label)
            gain.plot(strong["gm_id"], strong["gm_gds"], color=colour, label=label)
            speed.plot(strong["gm_id"], strong["ft_hz"] / 1e9, color=colour, label=label)

        density.set_xscale("log")
        density.set_xlabel("ID/W (uA/um)")
        density.set_ylabel("gm/ID (1/V)")

        gain.set_yscale("log")
        gain.yaxis.set_major_formatter(ticker.LogFormatter())
        gain.yaxis.set_minor_formatter(ticker.LogFormatter(labelOnlyBase=False))
        gain.set_xlabel("gm/ID (1/V)")
        gain.set_ylabel("gm/gds")

        speed.set_yscale("log")
        speed.set_xlabel("gm/ID (1/V)")
        speed.set_ylabel("fT (GHz)")

        for axes in (density, gain, speed):
            axes.grid(True, which="both", alpha=0.3)
        figure.legend(*speed.get_legend_handles_labels(), loc="center right", fontsize="small")
        figure.suptitle(f"{device} at {corner}")
        figure.subplots_adjust(left=0.05, right=0.9, bottom=0.12, top=0.9, wspace=0.25)

        png_path = Path(png_path)
        png_path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(png_path, dpi=DPI)
    finally:
        plt.close(figure)
    return png_path


# ------------------------------------------------------------------------------
# Every table under a root
# ------------------------------------------------------------------------------

def plot_all(root):
    """Draw each ROOT/gmid/CORNER/DEVICE.csv into a PNG of the same name beside it."""
    tables = sorted(path for path in Path(root).glob("gmid/*/*.csv")
                    if path.name != characterise.PASSIVES)
    if not tables:
        raise characterise.TableError(f"{Path(root) / 'gmid'}: no table to plot")
    return sorted(gmid_plot(path, path.with_suffix(".png")) for path in tables)
