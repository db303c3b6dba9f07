# ==============================================================================
# parts.py   Integrator parts around the OTA, sized by equation
# ==============================================================================

import math

import numpy as np

from erdis import characterise
from erdis import profile as profiles
from erdis import size as sizer
from erdis.layout import caparray as caparray_layout

# Logic on VDDD
LOGIC_L          = 0.13
LOGIC_N_MIN      = 0.5             # um, two contacts wide
LOGIC_P_MIN      = 1.0
LOGIC_EDGE_S     = 2e-9            # 10 to 90 % edge of every clock net
WIRE_F           = 5e-15           # wiring on each clock net

# Clock generator delays, RC into an inverter at VDD/2
NONOVERLAP_S     = 120e-9          # near the geometric centre of 30 and 500 ns
DUMMY_DELAY_S    = 30e-9
NONOVERLAP_RANGE = (profiles.NONOVERLAP_MIN_US * 1e-6, profiles.NONOVERLAP_MAX_US * 1e-6)
DUMMY_RANGE      = (10e-9, 250e-9)
DUMMY_MARGIN_S   = 20e-9
DELAY_CAP_UM     = 26.0
DELAY_R_W        = 0.5

# Cf group select
SELECT_RON_OHM   = 2000.0
SELECT_LEVELS_V  = np.linspace(sizer.SWING_LOW_V, sizer.SWING_HIGH_V, 17)
HOLD_W           = LOGIC_N_MIN

TOP_PORTS = ["VDDA", "VDDD", "VSS", "VEXC", "IBIAS", "CLK", "CFSEL1", "CFSEL0", "EXC", "SUM", "OUT", "AGND"]

PART_PORTS = {
    "ota":      ["VDDA", "VSS", "IBIAS", "AGND", "SUM", "OUT"],
    "agnd":     ["VDDA", "VSS", "AGND"],
    "clockgen": ["VDDD", "VSS", "CLK", "phi1", "phi1d", "phi2", "phi2b"],
    "drivers":  ["VEXC", "VSS", "phi2", "phi2b", "EXC", "refdrv"],
    "caparray": ["SUM", "OUT", "b1", "b2", "b3", "refdrv", "VSS"],
    "cfbank":   ["VDDD", "VSS", "CFSEL1", "CFSEL0", "OUT", "b1", "b2", "b3", "sel1", "sel2", "sel3"],
    "switches": ["VDDD", "VSS", "phi1", "phi1d", "sel1", "sel2", "sel3", "SUM", "OUT"],
}


class Part:
    """Devices, capacitors and resistors of one subcircuit, each with the equation that set it."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.devices, self.capacitors, self.resistors = [], [], []
        self.equations = {}

    def mos(self, name, model, d, g, s, b, width, length, equation):
        entry = {"name": name, "model": model, "d": d, "g": g, "s": s, "b": b,
                 "w": sizer.snap(width), "l": length, "ng": 1}
        self.devices.append(entry)
        self.equations[name] = equation

    def capacitor(self, name, plus, minus, side, units, equation, length=None, rows=None):
        entry = {"name": name, "model": "cap_cmim", "plus": plus, "minus": minus,
                 "w": side, "l": side if length is None else length, "units": units}
        if rows:
            entry["rows"] = rows
        self.capacitors.append(entry)
        self.equations[name] = equation

    def resistor(self, name, p, n, width, length, equation):
        self.resistors.append({"name": name, "model": "rppd", "p": p, "n": n, "b": "VSS",
                               "w": width, "l": sizer.snap(length)})
        self.equations[name] = equation

    def inverter(self, name, a, y, supply, widths, equation):
        wn, wp = widths
        self.mos(f"{name}n", "sg13_lv_nmos", y, a, "VSS", "VSS", wn, LOGIC_L, equation)
        self.mos(f"{name}p", "sg13_lv_pmos", y, a, supply, supply, wp, LOGIC_L, equation)

    def nand(self, name, a, b, y, supply, widths, equation):
        wn, wp = widths
        self.mos(f"{name}na", "sg13_lv_nmos", y, a, f"{name}x", "VSS", 2 * wn, LOGIC_L, equation)
        self.mos(f"{name}nb", "sg13_lv_nmos", f"{name}x", b, "VSS", "VSS", 2 * wn, LOGIC_L, equation)
        self.mos(f"{name}pa", "sg13_lv_pmos", y, a, supply, supply, wp, LOGIC_L, equation)
        self.mos(f"{name}pb", "sg13_lv_pmos", y, b, supply, supply, wp, LOGIC_L, equation)

    def nor(self, name, a, b, y, supply, widths, equation):
        wn, wp = widths
        self.mos(f"{name}na", "sg13_lv_nmos", y, a, "VSS", "VSS", wn, LOGIC_L, equation)
        self.mos(f"{name}nb", "sg13_lv_nmos", y, b, "VSS", "VSS", wn, LOGIC_L, equation)
        self.mos(f"{name}pa", "sg13_lv_pmos", f"{name}x", a, supply, supply, 2 * wp, LOGIC_L, equation)
        self.mos(f"{name}pb", "sg13_lv_pmos", y, b, f"{name}x", supply, 2 * wp, LOGIC_L, equation)

    def record(self, cell):
        return {"cell": cell, "ports": self.ports, "devices": self.devices,
                "capacitors": self.capacitors, "resistors": self.resistors, "equations": self.equations}


# ------------------------------------------------------------------------------
# Device values from the tables
# ------------------------------------------------------------------------------

def on_current(library, corner, model, width):
    """Drain current at |Vgs| = VDD and |Vds| = VDD/2, A."""
    curve = library.tables[corner, model].curves[LOGIC_L]
    return float(np.interp(sizer.VDD, curve["vgs_v"], curve["id_a"])) * width / characterise.WIDTH_UM


def gate_f(library, model, width):
    """Greatest gate capacitance over the corners at |Vgs| = VDD, F."""
    return max(float(np.interp(sizer.VDD, library.tables[corner, model].curves[LOGIC_L]["vgs_v"],
                               library.tables[corner, model].curves[LOGIC_L]["cgg_f"]))
               for corner in library.corners) * width / characterise.WIDTH_UM


def logic_widths(library, load_f):
    """Least NMOS and PMOS widths whose edge C VDD / (2 I) meets LOGIC_EDGE_S at the slowest corner."""
    load = load_f + WIRE_F
    widths = []
    for model, least in (("sg13_lv_nmos", LOGIC_N_MIN), ("sg13_lv_pmos", LOGIC_P_MIN)):
        density = min(on_current(library, corner, model, 1.0) for corner in library.corners)
        need = load * sizer.VDD / (2 * LOGIC_EDGE_S * density)
        widths.append(max(least, math.ceil(need / 0.1 - 1e-9) * 0.1))
    return tuple(sizer.snap(width) for width in widths)


def input_f(library, widths, nand=False):
    """Gate capacitance of one logic input of the given widths."""
    wn, wp = widths
    return gate_f(library, "sg13_lv_nmos", 2 * wn if nand else wn) + gate_f(library, "sg13_lv_pmos", wp)


def edge_text(load_f, widths):
    return (f"least widths for a {LOGIC_EDGE_S * 1e9:g} ns edge, C VDD / (2 Ion) at the slowest corner, "
            f"C = {load_f * 1e15 + WIRE_F * 1e15:.1f} fF, Wn/Wp = {widths[0]:g}/{widths[1]:g} um")


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def array_part(library, unit, units, cref_units, sense):
    """The Cf groups and Cref in one common-centroid grid, ringed by dummies
    with both plates on VSS."""
    unit_ff = library.capacitance_ff("tt", unit, unit)
    part = Part("caparray", PART_PORTS["caparray"])
    unit_text = (f"{units} units of {unit_ff:.1f} fF per {sizer.CF_GROUP_PF:g} pF group, "
                 f"a dropped unit moves the gain by 1/{units - 1}")
    part.capacitor("cf0", "SUM", "OUT", unit, units, unit_text)
    for group in range(1, sizer.CF_GROUPS):
        part.capacitor(f"cf{group}", "SUM", f"b{group}", unit, units, unit_text)
    part.capacitor("cref", "SUM", "refdrv", unit, cref_units,
                   f"2 round(Cref / (2 Cunit)) = 2 round({sense.reference_pf * 1000:g} fF / (2 x {unit_ff:.1f} fF)), "
                   "even so that every unit has its mirror")
    for dummy in caparray_layout.dummy_capacitors(part.capacitors):
        part.capacitor(dummy["name"], dummy["plus"], dummy["minus"], dummy["w"], dummy["units"],
                       "dummy ring around the array, both plates on VSS", length=dummy["l"])
    return part


def size_parts(sense, result, integrator, cell_of):
    """Every part of the integrator but the OTA, and the predicted figures that they set."""
    library = result["library"]
    figures = sizer.Figures()
    minimum = (LOGIC_N_MIN, LOGIC_P_MIN)
    minimum_text = f"minimum logic, Wn/Wp = {LOGIC_N_MIN:g}/{LOGIC_P_MIN:g} um, its load under one NAND input"
    parts = {}

    # Analog ground
    agnd = result["agnd"]
    record = integrator["agnd"]
    part = Part("agnd", PART_PORTS["agnd"])
    divider = record["divider"]
    divider_text = (f"VDD / (2 Idiv) with Idiv = {sizer.DIVIDER_UA:g} uA, "
                    f"{agnd['divider_ohm'] / 2e3:.0f} kOhm at tt")
    part.resistor("rtop", "VDDA", "mid", divider["w"], divider["l"], divider_text)
    part.resistor("rbottom", "mid", "VSS", divider["w"], divider["l"], divider_text)
    part.resistor("rfilter", "mid", "AGND", record["filter_r"]["w"], record["filter_r"]["l"],
                  f"least R C^2 for {agnd['r_ohm'] / 1e6:.2f} MOhm with sqrt((2kT/C)(1 - exp(-T/(2RC))))/beta "
                  f"inside the noise share, shift Ig(INP) R = {agnd['shift_v'] * 1e3:.2f} mV")
    rows = record["filter_c"].get("rows")
    shape = f" in {rows} rows, the least width at the array's height" if rows else ""
    part.capacitor("cfilter", "AGND", "VSS", record["filter_c"]["w"], record["filter_c"]["units"],
                   f"{agnd['units']} units, {agnd['c_pf']:.1f} pF{shape}, chosen with rfilter", rows=rows)
    parts["agnd"] = part

    # Capacitor array
    parts["caparray"] = array_part(library, result["unit_side"], result["cf_units"], result["cref_units"], sense)

    # Cf select gates with their decoder
    part = Part("cfbank", PART_PORTS["cfbank"])
    select_n, select_p, select_ron = select_widths(library)
    select_text = (f"least transmission gate with Ron <= {SELECT_RON_OHM:g} Ohm for OUT from "
                   f"{sizer.SWING_LOW_V:g} to {sizer.SWING_HIGH_V:g} V, 1/(gm_n + gm_p), Vsb = 0; "
                   f"{select_ron:.0f} Ohm")
    hold_text = "bottom plate held at VSS while deselected, Ron Cgroup far under the clock period"
    for group in range(1, sizer.CF_GROUPS):
        bottom = f"b{group}"
        part.mos(f"mns{group}", "sg13_lv_nmos", bottom, f"sel{group}", "OUT", "VSS", select_n, LOGIC_L, select_text)
        part.mos(f"mps{group}", "sg13_lv_pmos", bottom, f"sel{group}b", "OUT", "VDDD", select_p, LOGIC_L,
                 select_text)
        part.mos(f"mnh{group}", "sg13_lv_nmos", bottom, f"sel{group}b", "VSS", "VSS", HOLD_W, LOGIC_L, hold_text)

    # Thermometer decoder: sel1 = CFSEL1 + CFSEL0, sel2 = CFSEL1, sel3 = CFSEL1 CFSEL0
    part.nor("or1", "CFSEL1", "CFSEL0", "sel1b", "VDDD", minimum, minimum_text)
    part.inverter("inv1", "sel1b", "sel1", "VDDD", minimum, minimum_text)
    part.inverter("inv2", "CFSEL1", "sel2b", "VDDD", minimum, minimum_text)
    part.inverter("buf2", "sel2b", "sel2", "VDDD", minimum, minimum_text)
    part.nand("and3", "CFSEL1", "CFSEL0", "sel3b", "VDDD", minimum, minimum_text)
    part.inverter("inv3", "sel3b", "sel3", "VDDD", minimum, minimum_text)
    parts["cfbank"] = part

    # Reset path, dummies and their gating
    switch = integrator["switch"]
    rr = integrator["rr"]
    part = Part("switches", PART_PORTS["switches"])
    switch_load = gate_f(library, "sg13_lv_nmos", switch["w"])
    switch_drive = logic_widths(library, switch_load)
    dummy_load = gate_f(library, "sg13_lv_nmos", switch["dummy_w"])
    dummy_drive = logic_widths(library, dummy_load)
    ron_text = (f"least W with Ron <= {sizer.SWITCH_RON_SHARE:g} Rr_least at every corner, 1/gm at "
                f"Vgs = VDD - AGND, Vsb = 0, because the off current that OUT drives into SUM grows with W")
    rr_text = (f"sqrt(Rr_least Rr_greatest) = {result['rr_ohm'] / 1e3:.1f} kOhm at tt, inside "
               f"{result['window']['least'][1] / 1e3:.0f} to {result['window']['greatest'][1] / 1e3:.0f} kOhm")
    for group in range(sizer.CF_GROUPS):
        enable = "VDDD" if group == 0 else f"sel{group}"
        part.nand(f"nr{group}", "phi1", enable, f"rst{group}b", "VDDD", minimum, minimum_text)
        part.inverter(f"ir{group}", f"rst{group}b", f"rst{group}", "VDDD", switch_drive,
                      edge_text(switch_load, switch_drive))
        part.nand(f"nd{group}", "phi1d", enable, f"dum{group}b", "VDDD", minimum, minimum_text)
        part.inverter(f"id{group}", f"dum{group}b", f"dum{group}", "VDDD", dummy_drive,
                      edge_text(dummy_load, dummy_drive))
        part.mos(f"msw{group}", switch["model"], "SUM", f"rst{group}", f"r{group}", "VSS", switch["w"],
                 switch["l"], ron_text)
        part.mos(f"mdm{group}", switch["model"], "SUM", f"dum{group}", "SUM", "VSS", switch["dummy_w"],
                 switch["l"], "half the switch width, so it takes up the half of the channel charge left on SUM")
        part.resistor(f"rr{group}", f"r{group}", "OUT", rr["w"], rr["l"], rr_text)
    parts["switches"] = part

    # Excitation drivers on VEXC
    driver = integrator["drivers"]
    part = Part("drivers", PART_PORTS["drivers"])
    driver_text = (f"least W with Ron <= {sizer.DRIVER_RON_OHM:g} Ohm at every corner, 1/gm at |Vgs| = VDD, "
                   f"so its noise term stays small")
    part.inverter("iexc", "phi2b", "EXC", "VEXC", (driver["nmos_w"], driver["pmos_w"]), driver_text)
    part.inverter("iref", "phi2", "refdrv", "VEXC", (driver["nmos_w"], driver["pmos_w"]), driver_text)
    parts["drivers"] = part

    # Clock generator
    part = Part("clockgen", PART_PORTS["clockgen"])
    nand_input = input_f(library, minimum, nand=True)
    phi1_load = sizer.CF_GROUPS * nand_input + input_f(library, minimum)
    phi1_drive = logic_widths(library, phi1_load)
    phi1d_drive = logic_widths(library, sizer.CF_GROUPS * nand_input)
    driver_load = input_f(library, (driver["nmos_w"], driver["pmos_w"]))
    phi2_drive = logic_widths(library, driver_load + input_f(library, minimum))
    part.inverter("iclk", "CLK", "clkb", "VDDD", minimum, minimum_text)
    part.inverter("iphi1", "clkb", "phi1", "VDDD", phi1_drive, edge_text(phi1_load, phi1_drive))

    delays = {}
    for name, target, node in (("long", NONOVERLAP_S, "dl"), ("short", DUMMY_DELAY_S, "ds")):
        cap_f = library.capacitance_ff("tt", DELAY_CAP_UM, DELAY_CAP_UM) * 1e-15
        ohms = target / (math.log(2) * cap_f)
        squares = library.squares("tt", ohms)
        text = (f"R = t / (ln 2 C) for {target * 1e9:g} ns with one {DELAY_CAP_UM:g} um cap_cmim unit "
                f"of {cap_f * 1e15:.0f} fF, {ohms / 1e3:.1f} kOhm at tt")
        part.resistor(f"r{name}", "phi1", node, DELAY_R_W, squares * DELAY_R_W, text)
        part.capacitor(f"c{name}", node, "VSS", DELAY_CAP_UM, 1, text)
        delays[name] = {corner: math.log(2) * library.resistance(corner, DELAY_R_W, sizer.snap(squares * DELAY_R_W))
                        * library.capacitance_ff(corner, DELAY_CAP_UM, DELAY_CAP_UM) * 1e-15
                        for corner in library.corners}

    # phi2 = not phi1 delayed, so it rises the non-overlap after phi1 falls and
    # returns the non-overlap after phi1 rises, once the reset path is closed.
    part.inverter("isl", "dl", "dlb", "VDDD", minimum, minimum_text)
    part.inverter("iphi2b", "dlb", "phi2b", "VDDD", phi2_drive, edge_text(driver_load, phi2_drive))
    part.inverter("iphi2", "phi2b", "phi2", "VDDD", phi2_drive, edge_text(driver_load, phi2_drive))
    part.inverter("iss", "ds", "dsb", "VDDD", minimum, minimum_text)
    part.inverter("isd", "dsb", "phi1s", "VDDD", minimum, minimum_text)
    part.nor("nphi1d", "phi1", "phi1s", "phi1d", "VDDD", phi1d_drive,
             edge_text(sizer.CF_GROUPS * nand_input, phi1d_drive))
    parts["clockgen"] = part

    # Predicted timing at its worst corners
    low = min(delays["long"], key=delays["long"].get)
    high = max(delays["long"], key=delays["long"].get)
    figures.add("nonoverlap_least_ns", delays["long"][low] * 1e9, "ns", "ln 2 R C of the long delay", low)
    figures.add("nonoverlap_greatest_ns", delays["long"][high] * 1e9, "ns", "ln 2 R C of the long delay", high)
    low = min(delays["short"], key=delays["short"].get)
    high = max(delays["short"], key=delays["short"].get)
    figures.add("dummy_delay_least_ns", delays["short"][low] * 1e9, "ns", "ln 2 R C of the short delay", low)
    figures.add("dummy_delay_greatest_ns", delays["short"][high] * 1e9, "ns", "ln 2 R C of the short delay", high)
    margins = {corner: delays["long"][corner] - delays["short"][corner] for corner in library.corners}
    corner = min(margins, key=margins.get)
    figures.add("dummy_margin_ns", margins[corner] * 1e9, "ns", "non-overlap less the dummy delay", corner)
    check_timing(delays)
    figures.add("select_ron_ohm", select_ron, "Ohm", "1/(gm_n + gm_p) of the Cf select gate, worst OUT and corner")

    records = {name: part.record(cell_of(name)) for name, part in parts.items()}
    return records, figures


def check_timing(delays):
    for name, (least, greatest) in (("long", NONOVERLAP_RANGE), ("short", DUMMY_RANGE)):
        for corner, value in delays[name].items():
            if not least <= value <= greatest:
                raise sizer.SizeError(f"{name} clock delay of {value * 1e9:.0f} ns at {corner} is outside "
                                      f"{least * 1e9:g} to {greatest * 1e9:g} ns")
    for corner in delays["long"]:
        if delays["long"][corner] - delays["short"][corner] < DUMMY_MARGIN_S:
            raise sizer.SizeError(f"dummy delay ends less than {DUMMY_MARGIN_S * 1e9:g} ns before the "
                                  f"integrating edge at {corner}")


def select_widths(library):
    """Least NMOS and PMOS (1:2) of the Cf select gate with Ron under SELECT_RON_OHM."""
    width = LOGIC_N_MIN
    while width <= 20:
        worst = 0.0
        for corner in library.corners:
            for level in SELECT_LEVELS_V:
                conductance = sum(1 / sizer.switch_on(library, corner, model, vgs, LOGIC_L, w)[0]
                                  for model, vgs, w in (("sg13_lv_nmos", sizer.VDD - level, width),
                                                        ("sg13_lv_pmos", level, 2 * width)))
                worst = max(worst, 1 / conductance)
        if worst <= SELECT_RON_OHM:
            return sizer.snap(width), sizer.snap(2 * width), worst
        width += 0.5
    raise sizer.SizeError(f"no Cf select gate up to 20 um reaches {SELECT_RON_OHM:g} Ohm")
