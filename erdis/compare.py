# ==============================================================================
# compare.py   Sizer's predicted figures against ngspice runs
# ==============================================================================

import math
from pathlib import Path

from erdis import kit, profile as profiles, render, runner, size, spectra

RATIO_LIMIT = 1.5


class CompareError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def netlist_text(sizing):
    return render.render("ota.spice.j2", sizing=sizing, header=f"{sizing['cell']}.spice  Sizing under comparison")


def rr_drawn(sizing):
    return sizing["integrator"]["rr"]


def jobs(sizing, corners):
    netlist = netlist_text(sizing)
    rendered = render.outputs(sizing, "sizing under comparison", sizing["profile"]["name"])
    benches = {Path(path).stem: text for path, text in rendered.items() if path.suffix == ".sp"}
    integrator = next(text for path, text in rendered.items() if path.name == f"{sizing['top']['cell']}.spice")
    batch = []
    for corner in corners:
        models = runner.deck_header(corner, ())
        batch.append(runner.Job(f"{corner}/operating_point", "ota_op.sp.j2",
                                dict(models=models, netlist=netlist, cell=sizing["cell"], corner=corner,
                                     ibias_ua=size.IBIAS_UA, rdc_ohm=f"{size.BENCH_RDC_OHM:g}")))
        for bench in ("loop", "loop_cf8", "swing", "noise"):
            title, _, body = benches[bench].partition("\n")
            cells = netlist + ("\n" + integrator if bench == "noise" else "")
            batch.append(runner.Job(f"{corner}/{bench}", "bench.sp.j2",
                                    dict(title=title, models=models, netlist=cells, body=body)))
    return batch


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def predictions(sense, sizing, result, corner, kt_of=size.kt):
    """The sizer's figures at one corner, for the networks that the decks hold."""
    ota = result["ota"]
    library = result["library"]
    caps = size.network_caps(sense, corner, sense.feedback_pf, ota.cin_pf(corner))
    rr = library.resistance(corner, rr_drawn(sizing)["w"], rr_drawn(sizing)["l"])
    terms = size.noise_terms(ota, corner, caps, rr, kt_of(kit.CORNERS[corner]["temp"]))
    network = sizing["network"]
    rr_bench = network["rr_kohm"] * 1e3
    figures = {
        "noise_integrate_v2": terms["integrate_v2"],
        "noise_reset_ota_v2": terms["reset_ota_v2"],
        "noise_reset_rr_v2": terms["reset_rr_v2"],
        "noise_drivers_v2": result["budget"][corner]["drivers_v2"],
        "noise_agnd_v2": result["budget"][corner]["agnd_v2"],
        "gm1_us": ota.points(corner)["mp1"]["gm"] * 1e6,
        "ota_current_ua": ota.current_ua,
        "dc_gain": size.open_loop_gain(ota, corner),
        "gain_min": float(min(size.gain_curve(ota, corner, [size.AGND - profiles.SWING_V,
                                                            size.AGND + profiles.SWING_V]))),
    }
    for label, setting in (("", network["cf_pf"]), ("_cf8", network["cf_max_pf"])):
        groups = setting / network["cf_pf"]
        bench = size.bench_caps(sense, setting)
        ugf, margin = size.phase_margins(ota, corner, bench, network["rdc_gohm"] * 1e9)
        figures[f"pm_integrate{label}_deg"] = margin
        if not label:
            figures["ugf_integrate_hz"] = ugf
        ugf, margin = size.phase_margins(ota, corner, bench, rr_bench / groups)
        figures[f"pm_reset{label}_deg"] = margin
        if not label:
            figures["ugf_reset_hz"] = ugf
    return figures


EQUATIONS = {
    "noise_integrate_v2": "sum 4kT gamma gm |Z(f)|^2 df at OUT, integrate network",
    "noise_reset_ota_v2": "the same of the OTA for the charge on SUM over Cf, reset network",
    "noise_reset_rr_v2":  "the same of Rr (4kT/Rr)",
    "noise_drivers_v2":   "4kT Ron (Cs/Cf)^2 pi/2 f_c",
    "noise_agnd_v2":      "(2kT/C)(1 - exp(-2 pi fc T/2)) / beta^2, weighted between the samples",
    "gm1_us":             "gm/ID(ID/W) * Itail/2",
    "ota_current_ua":     "Itail + Iout + 3 Ibias",
    "dc_gain":            "gm2/(gds2 + gds4/(gm4c ro4c)) * gm6/(gds6 + gds7)",
    "gain_min":           "the same with the output gds at AGND +/- 0.35 V",
    "ugf_integrate_hz":   "|T| = 1, OTA model in the integrate network",
    "ugf_reset_hz":       "|T| = 1, OTA model in the reset network",
    "pm_integrate_deg":   "180 + arg T, integrate network",
    "pm_reset_deg":       "180 + arg T, reset network",
    "pm_integrate_cf8_deg": "180 + arg T, integrate network at 8 pF",
    "pm_reset_cf8_deg":   "180 + arg T, reset network at 8 pF",
}

# The terms whose ratio gates the command. The drivers and the analog ground
# are compared and listed, but their equations are first estimates.
NOISE = ("noise_integrate_v2", "noise_reset_ota_v2", "noise_reset_rr_v2")


# Sources of each term in the integrator's noise bench
RESET_RESISTOR = ".xswitches.xrr"


def bench_noise(folder):
    """Thermal power of each sizer term in the integrator's noise bench, V^2 at OUT."""
    powers = {}
    for phase, filename in (("integrate", spectra.INTEGRATE_NOISE), ("reset", spectra.RESET_NOISE)):
        frequency, _, entries = spectra.static_run(folder, filename)

        def share(keep):
            return spectra.band_power(frequency, spectra.summed(
                entries, lambda name: spectra.kind(name) == "thermal" and keep(name), len(frequency)))

        if phase == "integrate":
            powers["noise_integrate_v2"] = share(lambda name: spectra.part(name) == "ota")
        else:
            powers["noise_reset_ota_v2"] = share(lambda name: spectra.part(name) == "ota")
            powers["noise_reset_rr_v2"] = share(lambda name: RESET_RESISTOR in name)
        powers["noise_drivers_v2"] = powers.get("noise_drivers_v2", 0.0) + share(
            lambda name: spectra.part(name) == "drivers")
    terms, _ = spectra.noise(folder)
    powers["noise_agnd_v2"] = terms["agnd"]
    return powers


def simulated(root, corner):
    """Figures of the runs of one corner, read from their logs."""
    folder = Path(root) / corner / "operating_point"
    printed = runner.parse(read_log(folder), folder)
    figures = {"gm1_us": printed_value(printed, "@n.xdut.xmp1.nsg13_lv_pmos[gm]", folder) * 1e6,
               "ota_current_ua": printed_value(printed, "supply_ua", folder)}
    try:
        figures.update(bench_noise(Path(root) / corner / "noise"))
    except spectra.SpectraError as error:
        raise CompareError(f"{root}/{corner}/noise: {error}") from error
    for bench, names in (("loop", ("ugf_integrate_hz", "pm_integrate_deg", "ugf_reset_hz", "pm_reset_deg",
                                   "dc_gain_db")),
                         ("loop_cf8", ("pm_integrate_deg", "pm_reset_deg")),
                         ("swing", ("gain_min_db",))):
        folder = Path(root) / corner / bench
        printed = runner.parse(read_log(folder), folder)
        for name in names:
            value = printed_value(printed, name, folder)
            key = name if bench != "loop_cf8" else name.replace("_deg", "_cf8_deg")
            if key.endswith("_db"):
                key, value = key[:-3], 10 ** (value / 20)
            figures[key] = value
    for name in NOISE:
        if figures[name] <= 0:
            raise CompareError(f"{root}/{corner}: no thermal noise found for {name}")
    return figures


def read_log(folder):
    path = Path(folder) / runner.LOG
    try:
        return path.read_text()
    except OSError as error:
        raise CompareError(f"{folder}: no log: {error}") from error


def printed_value(printed, name, folder):
    if name not in printed:
        raise CompareError(f"{folder}: {name} was not printed")
    return printed[name]


def beyond(ratio, limit=RATIO_LIMIT):
    return not (1 / limit <= ratio <= limit)


def rows(predicted, measured):
    """Each figure with its ratio; both dicts are {corner: {figure: value}}."""
    table = []
    for corner in predicted:
        for name, value in predicted[corner].items():
            if name not in measured[corner]:
                raise CompareError(f"{corner}: {name} has no simulated figure")
            other = measured[corner][name]
            if other == 0 or not math.isfinite(other) or not math.isfinite(value):
                raise CompareError(f"{corner}: {name} has no ratio ({value} against {other})")
            table.append({"corner": corner, "figure": name, "equation": EQUATIONS.get(name, ""),
                          "predicted": value, "simulated": other, "ratio": value / other})
    return table


def report(table, stream):
    width = max(len(row["figure"]) for row in table)
    print(f"{'corner':8} {'figure':{width}} {'predicted':>12} {'ngspice':>12} {'ratio':>7}  equation", file=stream)
    for row in table:
        flag = "  <-- beyond 1.5" if beyond(row["ratio"]) else ""
        print(f"{row['corner']:8} {row['figure']:{width}} {row['predicted']:12.5g} {row['simulated']:12.5g} "
              f"{row['ratio']:7.3f}  {row['equation']}{flag}", file=stream)
    outside = [row for row in table if beyond(row["ratio"])]
    print(file=stream)
    if outside:
        print(f"ratios beyond {RATIO_LIMIT} either way:", file=stream)
        for row in outside:
            print(f"  {row['corner']} {row['figure']}: {row['ratio']:.3f}", file=stream)
    else:
        print(f"no ratio beyond {RATIO_LIMIT} either way", file=stream)
    noisy = [row for row in outside if row["figure"] in NOISE]
    if noisy:
        print(f"noise term beyond {RATIO_LIMIT}: " + ", ".join(f"{row['corner']} {row['figure']}" for row in noisy),
              file=stream)
    return noisy


def compare(name, root="build", tables="build", workers=None, profiles_folder="profiles",
            corners=size.SIGN_OFF):
    """Size the profile again, run the decks, and return the comparison table."""
    sense = profiles.load_named(name, profiles_folder)
    library = size.Library(tables)
    annotation = size.load_annotation(size.annotation_path(name, profiles_folder))
    result = size.design(sense, library, size.profile_wiring(library, sense, tables), annotation)
    sizing = size.record(sense, result)
    folder = Path(root) / "runs" / "compare" / name
    runner.run_all(jobs(sizing, corners), folder, workers)
    predicted = {corner: predictions(sense, sizing, result, corner) for corner in corners}
    measured = {corner: simulated(folder, corner) for corner in corners}
    return rows(predicted, measured)
