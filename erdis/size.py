# ==============================================================================
# size.py   Equation sizer of the charge integrator
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import yaml

from erdis import characterise, kit, profile as profiles
from erdis.leak import Leakage
from erdis.smallsignal import Network, grid

BOLTZMANN = 1.380649e-23


def kt(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Design choices
# ------------------------------------------------------------------------------

VDD               = 1.2
AGND              = VDD / 2
IBIAS_UA          = 5.0
UNIT_UA           = IBIAS_UA / 2   # one finger of the PMOS mirror family
SETTLE_ERROR      = 5e-4           # 0.05 % after the settling window
RESET_LEFT        = 1e-3           # share of the last output left on Cf
GM1_MARGIN        = 1.25           # gm1 over the single-pole need
PM_RESET_MIN      = 45.0
PM_INTEGRATE_MIN  = 60.0
PM_MARGIN         = 5.0
GAIN_MIN          = 2900           # A * beta >= 100 at beta = 0.0345
NOISE_TARGET_FF   = 0.7            # the rest is left to flicker residue and switches
AGND_NOISE_LEAST_FF   = 0.1
AREA_LIMIT_UM2    = 80000.0
AGND_SHIFT_MAX_V  = 5e-3
DROOP_TARGET_UV   = 150.0          # of the droop row's 175 uV, the rest for the switches and AGND
LOAD_PF           = 2.0            # next-stage load on OUT
HEADROOM_MARGIN_V = 0.0            # the model's vdss is the bound itself
SWING_LOW_V       = 0.2            # output stage range
SWING_HIGH_V      = 1.0
INL_POINTS        = 11
DRIVER_RON_OHM    = 1000.0
SWITCH_RON_SHARE  = 0.1            # reset switch Ron against Rr
LEAK_CORNER       = "ff_hot"       # MOS corner of the fast-hot crossing, where the off paths leak most
LEAK_VDD          = 1.14

# Cf bank: four 2 pF groups, one always on (R3), of at most 16 units each
CF_GROUP_PF       = 2.0
CF_GROUPS         = 4
CF_UNITS_MAX      = 16
CF_UNITS_MIN      = 8              # four mirrored pairs, so that a group spreads over both axes
UNIT_GRID_UM      = 0.01           # Magic centres a unit, so its half side lies on the 5 nm grid

# Gain error of the drawn block at bcs, as the sum of its shares (R17)
GAIN_ERROR_BUDGET_PCT = 2.7
ROUTING_ALLOWANCE_FF  = 5.0        # SUM-to-OUT wiring of the top level

CC_MIN_PF         = 4.0
CC_UNIT_UM        = 26.0
CC_UNITS_MAX      = 12

RESISTOR_W_UM     = 1.0
FILTER_W_UM       = 0.5
RR_W_UM           = 0.5
GRID_UM           = 0.005

# Lengths and finger widths of each device role, um
PAIR_LENGTHS      = (1.0, 0.9, 0.8, 0.7, 0.6, 0.5)   # the longest whose gate current meets the droop
PAIR_FINGER       = 4.0
PAIR_GM_ID        = 17.0           # at the worst corner for gm1
MIRROR_L          = 2.0
MIRROR_FINGER     = 6.0
MIRROR_GM_ID      = 13.0
CASCODE_L         = 1.0
CASCODE_FINGER    = 8.0
CASCODE_GM_ID     = 17.0
OUTPUT_L          = 2.0
OUTPUT_FINGER     = 4.0
OUTPUT_GM_ID      = 10.0
SOURCE_L          = 2.0
SOURCE_FINGERS_UM = (2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0)
BIAS_L            = 2.0
BIAS_W            = 2.0
CASCODE_BIAS_WS   = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
SWITCH_L          = 0.13
MINIMUM_SWITCH_W  = 1.0            # so that its half-width dummy is the least finger that the cell writer draws
CASCODE_SLACK_LEAST_V = 0.1      # the mirror and its cascode share about 0.3 V
CASCODE_TIE_V         = 0.005

SIGN_OFF = tuple(kit.CORNERS)
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

class Library:
    """gm/ID tables and passive tables of the sign-off corners."""

    def __init__(self, root, corners=SIGN_OFF):
        self.root = Path(root)
        self.corners = tuple(corners)
        self.tables = {}
        self.passives = {}
        for corner in self.corners:
            for model in kit.TRANSISTORS:
                self.tables[corner, model] = characterise.load_table(
                    characterise.table_path(self.root, corner, model))
            self.passives[corner] = characterise.load_passives(
                characterise.passives_path(self.root, corner))
        if "tt" in self.passives:
            for corner in self.corners:
                ratio = self.passives[corner]["c_area_ff_um2"] / self.passives["tt"]["c_area_ff_um2"]
                if abs(ratio / cap_scale(corner) - 1) > 0.01:
                    raise SizeError(f"{self.root}: MIM area capacitance at {corner} is {ratio:.3f} of tt, "
                                    f"where the sizer scales by {cap_scale(corner)}")

    def point(self, corner, model, length, width, current_ua):
        """Operating point of a device at a drain current, from its ID/W."""
        table = self.tables[corner, model]
        density = current_ua / width
        values = at_density(table, length, density)
        values["id"] = current_ua * 1e-6
        values["gm"] = values["gm_id"] * values["id"]
        values["gds"] = values["gm"] / values["gm_gds"]
        values["cgg"] = values["cgg_f"] * width / characterise.WIDTH_UM
        values["ig"] = values["ig_a"] * width / characterise.WIDTH_UM
        values["width"] = width
        values["length"] = length
        return values

    def density(self, corner, model, length, gm_id):
        return characterise.lookup(self.tables[corner, model], "id_w_ua_um", gm_id, length)

    def capacitance_ff(self, corner, width, length):
        entry = self.passives[corner]
        return entry["c_area_ff_um2"] * width * length + entry["c_edge_ff_um"] * 2 * (width + length)

    def area_ff_um2(self, corner):
        return self.passives[corner]["c_area_ff_um2"]

    def resistance(self, corner, width, length):
        return rppd_ohms(self.passives[corner], width, length)

    def spread(self, corner):
        """rppd resistance at a corner over its value at tt."""
        return self.resistance(corner, 1.0, 100.0) / self.resistance("tt", 1.0, 100.0)

    def squares(self, corner, ohms):
        entry = self.passives[corner]
        return (ohms - entry["r_end_ohm"]) / entry["r_square_ohm"]


def rppd_ohms(passives, width, length):
    """rppd value from one corner's passive table: sheet squares plus one pair of ends."""
    return passives["r_square_ohm"] * length / width + passives["r_end_ohm"]


POINT_COLUMNS = ("gm_id", "gm_gds", "cgg_f", "vgs_v", "vth_v", "vdsat_v", "gamma", "ig_a", "ft_hz")


def at_swept_density(table, length, density):
    side = characterise.branch(table.curves[length])
    densities = side["id_w_ua_um"]
    if len(densities) < 2 or not densities[0] <= density <= densities[-1]:
        raise SizeError(f"{table.path}: ID/W = {density:.4g} uA/um is outside the swept range "
                        f"{densities[0]:.3g} to {densities[-1]:.3g} at L = {length:g} um")
    return {name: float(np.interp(density, densities, side[name])) for name in POINT_COLUMNS}


def at_density(table, length, density):
    """Table values at a current density, between swept L in log L and log value."""
    try:
        return characterise.across_lengths(table, length, lambda swept: at_swept_density(table, swept, density))
    except characterise.TableError as error:
        raise SizeError(str(error)) from error


def worst(values, key=None, least=True):
    """The corner whose value is least (or greatest), and that value."""
    if not values:
        raise SizeError("no corner to choose from")
    pick = min if least else max
    corner = pick(values, key=lambda name: values[name] if key is None else key(values[name]))
    return corner, values[corner]


# ------------------------------------------------------------------------------
# Design record
# ------------------------------------------------------------------------------

class Figures:
    """Predicted figures, each with its equation, unit and corner."""

    def __init__(self):
        self.entries = {}

    def add(self, name, value, unit, equation, corner=None):
        if not math.isfinite(value):
            raise SizeError(f"figure {name} is not finite")
        entry = {"value": float(f"{value:.5g}"), "unit": unit, "equation": equation}
        if corner is not None:
            entry["corner"] = corner
        self.entries[name] = entry
        return value


def fingers(width, finger, even=False):
    count = max(1, math.ceil(width / finger - 1e-9))
    if even and count % 2:
        count += 1
    return count


def device(name, model, d, g, s, b, finger, count, length):
    kit.check_device(model, kit.TRANSISTORS)
    return {"name": name, "model": model, "d": d, "g": g, "s": s, "b": b,
            "w": snap(finger * count), "l": length, "ng": count}


# ------------------------------------------------------------------------------
# Feedback networks
# ------------------------------------------------------------------------------

def cap_scale(corner):
    return CAP_SCALE[kit.CORNERS[corner]["cap"]]


def network_caps(sense, corner, feedback_pf, cin_pf):
    """SUM-side capacitances at a corner, pF. Deselected groups keep their far plates held."""
    scale = cap_scale(corner)
    deselected = (CF_GROUPS * CF_GROUP_PF - feedback_pf) * scale
    total = sense.sense_pf + sense.reference_pf * scale + sense.parasitic_pf + deselected + cin_pf
    return {"cf": feedback_pf * scale, "ctot": total, "cdes": deselected}


def beta(sense, corner, feedback_pf, cin_pf):
    caps = network_caps(sense, corner, feedback_pf, cin_pf)
    return caps["cf"] / (caps["cf"] + caps["ctot"])


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------

class Ota:
    """Device list and operating points of the two-stage Miller OTA."""

    def __init__(self, library, tail_units, pair_w, source_finger, mirror_w, cascode_w,
                 bias_w, out_units, out_w, cc_units, rz_ohm, pair_l, cc_unit_um=CC_UNIT_UM, out_l=OUTPUT_L):
        self.library = library
        self.tail_units = tail_units
        self.pair_w, self.pair_l = pair_w, pair_l
        self.source_finger = source_finger
        self.mirror_w, self.cascode_w, self.bias_w = mirror_w, cascode_w, bias_w
        self.out_units, self.out_w, self.out_l = out_units, out_w, out_l
        self.cc_units, self.cc_unit_um = cc_units, cc_unit_um
        self.rz_ohm = rz_ohm

    def replace(self, **changes):
        names = ("library", "tail_units", "pair_w", "source_finger", "mirror_w", "cascode_w", "bias_w",
                 "out_units", "out_w", "cc_units", "rz_ohm", "pair_l", "cc_unit_um", "out_l")
        return Ota(**{name: changes.get(name, getattr(self, name)) for name in names})

    @property
    def tail_ua(self):
        return self.tail_units * UNIT_UA

    @property
    def branch_ua(self):
        return self.tail_ua / 2

    @property
    def out_ua(self):
        return self.out_units * UNIT_UA

    @property
    def current_ua(self):
        """VDDA plus IBIAS: tail, output, the mirror reference, the cascode bias and IBIAS."""
        return self.tail_ua + self.out_ua + 3 * IBIAS_UA

    def devices(self):
        pair_n = fingers(self.pair_w, PAIR_FINGER, even=True)
        mirror_n = fingers(self.mirror_w, MIRROR_FINGER)
        cascode_n = fingers(self.cascode_w, CASCODE_FINGER)
        out_n = fingers(self.out_w, OUTPUT_FINGER)
        unit = self.source_finger
        return [
            device("mp1",  "sg13_lv_pmos", "d1",    "INN",   "tail", "tail", PAIR_FINGER, pair_n, self.pair_l),
            device("mp2",  "sg13_lv_pmos", "x1",    "INP",   "tail", "tail", PAIR_FINGER, pair_n, self.pair_l),
            device("mp5",  "sg13_lv_pmos", "tail",  "vbp",   "VDDA", "VDDA", unit, self.tail_units, SOURCE_L),
            device("mn3",  "sg13_lv_nmos", "n3",    "d1",    "VSS",  "VSS",  MIRROR_FINGER, mirror_n, MIRROR_L),
            device("mn4",  "sg13_lv_nmos", "n4",    "d1",    "VSS",  "VSS",  MIRROR_FINGER, mirror_n, MIRROR_L),
            device("mn3c", "sg13_lv_nmos", "d1",    "vcn",   "n3",   "VSS",  CASCODE_FINGER, cascode_n, CASCODE_L),
            device("mn4c", "sg13_lv_nmos", "x1",    "vcn",   "n4",   "VSS",  CASCODE_FINGER, cascode_n, CASCODE_L),
            device("mn6",  "sg13_lv_nmos", "OUT",   "x1",    "VSS",  "VSS",  OUTPUT_FINGER, out_n, self.out_l),
            device("mp7",  "sg13_lv_pmos", "OUT",   "vbp",   "VDDA", "VDDA", unit, self.out_units, SOURCE_L),
            device("mnb1", "sg13_lv_nmos", "IBIAS", "IBIAS", "VSS",  "VSS",  BIAS_W, 1, BIAS_L),
            device("mnb2", "sg13_lv_nmos", "vbp",   "IBIAS", "VSS",  "VSS",  BIAS_W, 1, BIAS_L),
            device("mpb1", "sg13_lv_pmos", "vbp",   "vbp",   "VDDA", "VDDA", unit, 2, SOURCE_L),
            device("mpb2", "sg13_lv_pmos", "vcn",   "vbp",   "VDDA", "VDDA", unit, 2, SOURCE_L),
            device("mnb3", "sg13_lv_nmos", "vcn",   "vcn",   "VSS",  "VSS",  self.bias_w, 1, BIAS_L),
        ]

    def currents_ua(self):
        branch = self.branch_ua
        return {"mp1": branch, "mp2": branch, "mp5": self.tail_ua, "mn3": branch, "mn4": branch,
                "mn3c": branch, "mn4c": branch, "mn6": self.out_ua, "mp7": self.out_ua,
                "mnb1": IBIAS_UA, "mnb2": IBIAS_UA, "mpb1": IBIAS_UA, "mpb2": IBIAS_UA,
                "mnb3": IBIAS_UA}

    def points(self, corner):
        currents = self.currents_ua()
        return {entry["name"]: self.library.point(corner, entry["model"], entry["l"], entry["w"],
                                                  currents[entry["name"]])
                for entry in self.devices()}

    def cc_pf(self, corner):
        return self.cc_units * self.library.capacitance_ff(corner, self.cc_unit_um, self.cc_unit_um) / 1000

    def cin_pf(self, corner):
        return self.points(corner)["mp1"]["cgg"] * 1e12

    def capacitors(self):
        return [{"name": "cc", "model": "cap_cmim", "plus": "xz", "minus": "OUT",
                 "w": self.cc_unit_um, "l": self.cc_unit_um, "units": self.cc_units}]

    def resistors(self, corner="tt"):
        squares = self.library.squares(corner, self.rz_ohm)
        if squares <= 1:
            raise SizeError(f"Rz of {self.rz_ohm:.0f} Ohm is under one square of rppd")
        return [{"name": "rz", "model": "rppd", "p": "x1", "n": "xz", "b": "VSS",
                 "w": RESISTOR_W_UM, "l": snap(squares * RESISTOR_W_UM)}]

    def rz_actual(self, corner):
        resistor = self.resistors()[0]
        return self.library.resistance(corner, resistor["w"], resistor["l"])

    # --------------------------------------------------------------------------
    # Small-signal model
    # --------------------------------------------------------------------------

    def stamp(self, network, corner, points, noise_kt, inn="INN", inp="INP", out="OUT"):
        """The OTA into a network. Devices whose gates sit on fixed bias nodes see them as ground."""
        rename = {"INN": inn, "INP": inp, "OUT": out}
        for entry in self.devices():
            nodes = [rename.get(entry[key], entry[key]) for key in ("d", "g", "s")]
            network.mos(entry["name"], *nodes, points[entry["name"]], noise_kt)
        network.resistor("x1", "xz", self.rz_actual(corner), noise_kt, "rz")
        network.capacitor("xz", out, self.cc_pf(corner) * 1e-12)


# ------------------------------------------------------------------------------
# Loop and noise of the OTA in the integrator
# ------------------------------------------------------------------------------

FREQUENCIES = grid(1.0, 1e9, 20)
FIXED = {"VDDA": 0.0, "VSS": 0.0, "INP": 0.0}
BENCH_RDC_OHM = 1e9        # the noise decks' DC path across Cf in the integrate network


def closed_network(ota, corner, caps, feedback_ohm, noise_kt, load_pf=LOAD_PF, rr_noise=True):
    network = Network(FIXED)
    points = ota.points(corner)
    ota.stamp(network, corner, points, noise_kt, inn="SUM")
    network.capacitor("OUT", "SUM", caps["cf"] * 1e-12)
    network.capacitor("SUM", "VSS", caps["ctot"] * 1e-12)
    network.capacitor("OUT", "VSS", load_pf * 1e-12)
    network.resistor("OUT", "SUM", feedback_ohm, noise_kt if rr_noise else None, "rr")
    return network


def loop_gain(ota, corner, caps, feedback_ohm, load_pf=LOAD_PF):
    """Loop gain with the loop broken at the gate of the inverting input."""
    network = Network(dict(FIXED, GATE=1.0))
    points = ota.points(corner)
    ota.stamp(network, corner, points, None, inn="GATE")
    network.capacitor("SUM", "VSS", (caps["ctot"] * 1e-12 + points["mp1"]["cgg"]))
    network.capacitor("OUT", "SUM", caps["cf"] * 1e-12)
    network.capacitor("OUT", "VSS", load_pf * 1e-12)
    network.resistor("OUT", "SUM", feedback_ohm)
    signal, _ = network.solve(FREQUENCIES)
    return -signal["SUM"]


def margins(gain):
    """Unity-gain frequency and phase margin of a loop gain over FREQUENCIES."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise SizeError("loop gain does not cross unity in the swept band")
    index = below[0]
    span = np.log(magnitude[index - 1]) - np.log(magnitude[index])
    weight = np.log(magnitude[index - 1]) / span
    log_f = (1 - weight) * np.log(FREQUENCIES[index - 1]) + weight * np.log(FREQUENCIES[index])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    phase_at = (1 - weight) * phase[index - 1] + weight * phase[index]
    return float(np.exp(log_f)), float(180 + phase_at)


def phase_margins(ota, corner, caps, feedback_ohm, load_pf=LOAD_PF):
    return margins(loop_gain(ota, corner, caps, feedback_ohm, load_pf))


def noise_terms(ota, corner, caps, rr_ohm, noise_kt, rdc_ohm=BENCH_RDC_OHM):
    """Thermal noise power at the end of integration and frozen at the end of reset, V^2.

    The integrate term is v(OUT) with the bench's DC path across Cf, whose own
    noise is left out. The reset term is the weighted difference
    v(SUM) (Ctot + Cf) / Cf - v(OUT) that charge conservation carries into
    the integrate phase when the reset path opens.
    """
    integrate = closed_network(ota, corner, caps, rdc_ohm, noise_kt, rr_noise=False)
    powers = integrate.output_noise(FREQUENCIES, {"OUT": 1.0})
    weight = (caps["ctot"] + caps["cf"]) / caps["cf"]
    reset = closed_network(ota, corner, caps, rr_ohm, noise_kt)
    reset_powers = reset.output_noise(FREQUENCIES, {"SUM": weight, "OUT": -1.0})
    return {
        "integrate_v2": sum(powers.values()),
        "reset_ota_v2": sum(value for label, value in reset_powers.items() if label != "rr"),
        "reset_rr_v2": reset_powers.get("rr", 0.0),
    }


def open_loop_gain(ota, corner):
    network = Network(dict(FIXED, GATE=1.0))
    ota.stamp(network, corner, ota.points(corner), None, inn="GATE")
    network.capacitor("OUT", "VSS", LOAD_PF * 1e-12)
    signal, _ = network.solve(FREQUENCIES[:1])
    return float(abs(signal["OUT"][0]))


# ------------------------------------------------------------------------------
# Sizing steps
# ------------------------------------------------------------------------------

def settle_need(sense, corner, cc_pf, cin_pf):
    """gm1 that gives SETTLE_ERROR within the settling window at one pole, S."""
    window = sense.settle_window_us * 1e-6
    crossover = math.log(1 / SETTLE_ERROR) / window
    return crossover * cc_pf * 1e-12 / beta(sense, corner, sense.feedback_pf, cin_pf)


def pair_size(library, sense, cc_pf, cin_pf, pair_l):
    needs = {corner: GM1_MARGIN * settle_need(sense, corner, cc_pf[corner], cin_pf)
             for corner in library.corners}
    _, need = worst(needs, least=False)
    branch_ua = need / PAIR_GM_ID * 1e6
    units = 2 * math.ceil(branch_ua / UNIT_UA)
    branch_ua = units * UNIT_UA / 2
    widths = {corner: branch_ua / library.density(corner, "sg13_lv_pmos", pair_l, needs[corner] / (branch_ua * 1e-6))
              for corner in library.corners}
    _, width = worst(widths, least=False)
    return units, fingers(width, PAIR_FINGER, even=True) * PAIR_FINGER, needs


def source_finger(library, pair_points):
    """Narrowest PMOS mirror finger whose Vdsat fits under the input pair at every corner."""
    for finger in SOURCE_FINGERS_UM:
        fits = True
        for corner in library.corners:
            headroom = VDD - AGND - pair_points[corner]["vgs_v"] - HEADROOM_MARGIN_V
            point = library.point(corner, "sg13_lv_pmos", SOURCE_L, finger, UNIT_UA)
            fits = fits and point["vdsat_v"] <= headroom
        if fits:
            return finger
    raise SizeError("no PMOS mirror finger leaves the tail in saturation under the input pair")


def width_at(library, corner, model, length, gm_id, current_ua, finger):
    density = library.density(corner, model, length, gm_id)
    return fingers(current_ua / density, finger) * finger


def cascode_bias(library, branch_ua, mirror_w, cascode_w):
    """mnb3 width that centres vcn in the window of the low-voltage cascode.

    The window is Vgs3c + Vdsat3 to Vgs3 + Vgs3c - Vdsat3c. The tables hold
    Vsb = 0, so the cascode's Vgs is read low by its body effect, and of two
    widths within CASCODE_TIE_V of each other the narrower (higher vcn) is kept.
    """
    best = None
    for width in CASCODE_BIAS_WS:
        slack = math.inf
        for corner in library.corners:
            mirror = library.point(corner, "sg13_lv_nmos", MIRROR_L, mirror_w, branch_ua)
            cascode = library.point(corner, "sg13_lv_nmos", CASCODE_L, cascode_w, branch_ua)
            try:
                vcn = library.point(corner, "sg13_lv_nmos", BIAS_L, width, IBIAS_UA)["vgs_v"]
            except SizeError:
                slack = -math.inf
                break
            low = cascode["vgs_v"] + mirror["vdsat_v"]
            high = mirror["vgs_v"] + cascode["vgs_v"] - cascode["vdsat_v"]
            slack = min(slack, vcn - low, high - vcn)
        if best is None or slack > best[1] + CASCODE_TIE_V:
            best = (width, slack)
    if best[1] < -CASCODE_SLACK_LEAST_V:
        raise SizeError(f"no cascode bias width brings vcn within {CASCODE_SLACK_LEAST_V * 1e3:g} mV "
                        f"of the cascode window (best {best[1] * 1e3:.0f} mV)")
    return best


def cf_unit_side(library, unit_ff):
    """Square cap_cmim side whose area and edge give unit_ff at tt."""
    entry = library.passives["tt"]
    area, edge = entry["c_area_ff_um2"], entry["c_edge_ff_um"]
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * unit_ff)) / (2 * area)
    return round(round(side / UNIT_GRID_UM) * UNIT_GRID_UM, 4)


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

def array_candidate(library, sense, units):
    """Unit side and Cref count for a group of this many units. Cref takes an
    even count, because the array pairs every unit with its mirror."""
    side = cf_unit_side(library, CF_GROUP_PF * 1000 / units)
    cref_units = max(2, 2 * round(sense.reference_pf * 1000 / library.capacitance_ff("tt", side, side) / 2))
    return side, cref_units


def check_wiring(library, sense, wiring, path):
    """Each candidate must be the array that these tables and this profile give."""
    for units, entry in wiring.items():
        side, cref_units = array_candidate(library, sense, units)
        if abs(entry["side_um"] - side) > UNIT_GRID_UM / 2 or entry["cref_units"] != cref_units:
            raise SizeError(f"{path}: the array of {units} units was drawn with {entry['side_um']:g} um and "
                            f"{entry['cref_units']} Cref units, where the tables give {side:g} um and "
                            f"{cref_units}; run make array")


def wiring_path(root, profile_name):
    return Path(root) / "array" / profile_name / "wiring.yaml"


def profile_wiring(library, sense, root):
    """The profile's candidate arrays from root/array, checked against the tables."""
    path = wiring_path(root, sense.name)
    wiring = load_wiring(path)
    check_wiring(library, sense, wiring, path)
    return wiring


def load_wiring(path):
    """Candidate arrays with their extracted SUM-to-OUT capacitance, by units per group."""
    try:
        data = yaml.safe_load(Path(path).read_text())
        entries = {}
        for entry in data["candidates"]:
            units = entry["units"]
            if isinstance(units, bool) or not isinstance(units, int):
                raise ValueError(f"units {units!r} is not a whole number")
            if units in entries:
                raise ValueError(f"two candidates of {units} units")
            entries[units] = entry
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: no readable array wiring ({error})") from error
    for units, entry in entries.items():
        for key in ("side_um", "cref_units", "sum_out_ff", "area_um2"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizeError(f"{path}: the array of {units} units has no {key}")
            if value < 0 or (value == 0 and key != "sum_out_ff"):
                raise SizeError(f"{path}: the array of {units} units has {key} {value:g}, not positive")
    if not entries:
        raise SizeError(f"{path}: no candidate array")
    return entries


BUDGET_EQUATIONS = {
    "perimeter":   "C_edge 4 s N / (C_area s^2 N), the MIM perimeter",
    "array":       "extracted SUM-to-OUT capacitance of the drawn array / plate",
    "switches":    "extracted SUM-to-OUT and SUM-to-r0..r3 capacitance of the drawn switches / plate",
    "ota":         "extracted INN-to-OUT capacitance of the drawn OTA / plate",
    "finite_gain": "1 / (A beta), A the least of the loop and swing benches on the drawn OTA",
    "routing":     f"{ROUTING_ALLOWANCE_FF:g} fF of top-level SUM-to-OUT wiring / plate",
}

BUDGET_LINES = [f"gain_budget_{line}_pct" for line in BUDGET_EQUATIONS] + ["gain_budget_pct"]

# Crossings of the sign-off run that the tables do not hold, with the corner
# whose passives and feedback factor they share
CROSSING_PASSIVES = {"ff_hot_low": "tt"}
OUTPUT_LENGTHS  = (2.0, 3.0)       # the output device's L, the lever that raises A beta


def bcs_corner(library):
    return min(library.corners, key=cap_scale)


def couplings_ff(annotation):
    """SUM-to-OUT capacitance of each drawn cell beside the array, fF."""
    return {cell: float(entry["sum_out_ff"]) for cell, entry in annotation["couplings"].items()}


def model_gains(ota):
    swing = [AGND - profiles.SWING_V, AGND + profiles.SWING_V]
    return {corner: float(min(gain_curve(ota, corner, swing))) for corner in ota.library.corners}


def measured(annotation, ota):
    """The annotation measured this OTA: its device lists give its digest."""
    from erdis.annotate import ota_digest
    return annotation["ota"]["digest"] == ota_digest(ota.devices(), ota.capacitors(), ota.resistors())


def drawn_gains(annotation, ota, figure="least_db"):
    """Least gain over the swing at each corner, or with figure="slope_db"
    the gain that sets the transfer slope, with how it was found.

    The annotation's gain stands where it measured this OTA. Any other OTA,
    one raised from it or one that a fault changed, takes the equation's
    gain times the measured over the equation's gain of the measured OTA.
    """
    bench = annotation["ota"]["gain"]
    gains = {corner: 10 ** (bench[corner][figure] / 20) for corner in ota.library.corners}
    what = "the least of the loop and swing benches" if figure == "least_db" else "the swing bench's slope gain"
    if measured(annotation, ota):
        return gains, f"{what} on the drawn OTA"
    model = model_gains(ota)
    return ({corner: model[corner] * 10 ** ((bench[corner][figure] - bench[corner]["equation_db"]) / 20)
             for corner in gains},
            f"the equation's gain times {what} over the equation's gain of the drawn OTA")


def array_budget(library, entry, couplings, gain, beta_value, corner):
    """Shares of the drawn gain error at one corner, %: MIM perimeter, the
    extracted SUM-to-OUT capacitance of each drawn cell, finite gain and
    routing."""
    side, units = entry["side_um"], entry["units"]
    plate = library.area_ff_um2(corner) * side ** 2 * units
    perimeter = library.passives[corner]["c_edge_ff_um"] * 4 * side * units
    lines = {"perimeter": perimeter / plate * 100,
             "array": entry["sum_out_ff"] / plate * 100}
    for cell in ("switches", "ota"):
        if cell not in couplings:
            raise SizeError(f"the gain-error budget has no extracted coupling of the {cell} cell")
        lines[cell] = couplings[cell] / plate * 100
    lines["finite_gain"] = 100 / (gain * beta_value)
    lines["routing"] = ROUTING_ALLOWANCE_FF / plate * 100
    return lines, sum(lines.values())


def sensitivity_at(library, entry, couplings, gain, beta_value, passives):
    """Transfer slope against Vs / Cf_plate - 1, with every extracted
    SUM-to-OUT term and the routing allowance on Cf, at one passive corner."""
    side, units = entry["side_um"], entry["units"]
    extra = entry["sum_out_ff"] + sum(couplings.values()) + ROUTING_ALLOWANCE_FF
    plate = library.area_ff_um2(passives) * side ** 2 * units
    edge = library.passives[passives]["c_edge_ff_um"] * 4 * side * units
    return plate / (plate + edge + extra) / (1 + 1 / (gain * beta_value)) - 1


def drawn_sensitivity(library, entry, couplings, gains, betas):
    """The drawn slope's error at each sign-off corner of the tables."""
    return {corner: sensitivity_at(library, entry, couplings, gains[corner], betas[corner], corner)
            for corner in library.corners}


def crossing_gain(annotation, ota, corner, reference, figure="slope_db"):
    """Measured gain at a crossing that the tables do not hold. Another OTA
    than the measured one scales it by its equation gain at the reference
    corner over the measured OTA's."""
    bench = annotation["ota"]["gain"]
    gain = 10 ** (bench[corner][figure] / 20)
    if measured(annotation, ota):
        return gain
    return gain * model_gains(ota)[reference] / 10 ** (bench[reference]["equation_db"] / 20)


def choose_array(library, sense, wiring, annotation, ota, betas):
    """The array of least drawn area, with the OTA whose gain holds the
    budget at bcs. A beta is raised first, through the output device's L;
    then the unit, through fewer units per group. Returns the OTA, the
    array, its shares and total, the corner and what was raised."""
    corner = bcs_corner(library)
    couplings = couplings_ff(annotation)
    candidates = sorted((entry for units, entry in wiring.items()
                         if CF_UNITS_MIN <= units <= CF_UNITS_MAX and not units % 2),
                        key=lambda entry: (entry["area_um2"], -entry["units"]))
    if not candidates:
        raise SizeError("no candidate capacitor array of an even count within the group's limits")
    least = candidates[0]
    tried = []

    def attempt(trial, entry, label):
        gains, source = drawn_gains(annotation, trial)
        lines, total = array_budget(library, entry, couplings, gains[corner], betas[corner], corner)
        shares = ", ".join(f"{line} {value:.2f}" for line, value in lines.items())
        tried.append(f"{label}: {total:.2f} % ({shares})")
        return (lines, total, gains, source) if total <= GAIN_ERROR_BUDGET_PCT else None

    for length in OUTPUT_LENGTHS:
        if length < ota.out_l:
            continue
        if length == ota.out_l:
            trial, raised = ota, "nothing raised"
        else:
            try:
                trial = size_ota(library, sense, ota.cc_units, out_l=length)[0]
            except SizeError as error:
                tried.append(f"output L {length:g} um: {error}")
                continue
            raised = f"A beta raised, output device L {length:g} um"
        found = attempt(trial, least, f"{least['units']} units, output L {length:g} um")
        if found:
            return (trial, least, *found, corner, raised)
    for entry in sorted(candidates[1:], key=lambda entry: -entry["side_um"]):
        if entry["side_um"] <= least["side_um"]:
            continue
        found = attempt(ota, entry, f"{entry['units']} units, output L {ota.out_l:g} um")
        if found:
            return (ota, entry, *found, corner, f"unit raised to {entry['units']} units of {entry['side_um']:g} um")
    raise SizeError(f"no capacitor array holds the gain error to {GAIN_ERROR_BUDGET_PCT:g} % at {corner}, "
                    f"with A beta raised or with a larger unit than {least['units']} units of {least['side_um']:g} um: "
                    + "; ".join(tried))


def output_stage(library, sense, base):
    """Least output current whose second pole, gain and swing hold at every corner."""
    for units in range(4, 33, 2):
        out_w = width_at(library, "ss_hot", "sg13_lv_nmos", base.get("out_l", OUTPUT_L), OUTPUT_GM_ID,
                         units * UNIT_UA, OUTPUT_FINGER)
        trial = Ota(**dict(base, out_units=units, out_w=out_w, rz_ohm=1.0))
        rz = 1 / trial.points("tt")["mn6"]["gm"]
        trial = Ota(**dict(base, out_units=units, out_w=out_w, rz_ohm=rz))
        if output_stage_holds(library, sense, trial):
            return trial
    raise SizeError("no output current up to 80 uA meets the phase margin, gain and swing")


def output_stage_holds(library, sense, ota):
    for corner in library.corners:
        points = ota.points(corner)
        if points["mn6"]["vdsat_v"] > SWING_LOW_V or points["mp7"]["vdsat_v"] > VDD - SWING_HIGH_V:
            return False
        if open_loop_gain(ota, corner) < GAIN_MIN:
            return False
        cin = points["mp1"]["cgg"] * 1e12
        for feedback in (sense.feedback_pf, CF_GROUPS * CF_GROUP_PF):
            caps = network_caps(sense, corner, feedback, cin)
            _, margin = phase_margins(ota, corner, caps, BENCH_RDC_OHM)
            if margin < PM_INTEGRATE_MIN + PM_MARGIN:
                return False
    return True


def reset_window(library, sense, ota):
    """Least Rr for the reset phase margin and greatest for the discharge of Cf, Ohm at tt."""
    greatest = {}
    for corner in library.corners:
        spread = library.spread(corner)
        cf = sense.feedback_pf * cap_scale(corner) * 1e-12
        greatest[corner] = sense.reset_window_us * 1e-6 / (math.log(1 / RESET_LEFT) * cf * spread)
    high_corner, high = worst(greatest)

    least = {}
    for corner in library.corners:
        spread = library.spread(corner)
        cin = ota.cin_pf(corner)
        caps = network_caps(sense, corner, sense.feedback_pf, cin)
        low_ohm, high_ohm = 10e3, 10e6
        if phase_margins(ota, corner, caps, high_ohm * spread)[1] < PM_RESET_MIN:
            raise SizeError(f"no Rr up to 10 MOhm gives {PM_RESET_MIN:g} deg in reset at {corner}")
        for _ in range(40):
            middle = math.sqrt(low_ohm * high_ohm)
            if phase_margins(ota, corner, caps, middle * spread)[1] >= PM_RESET_MIN:
                high_ohm = middle
            else:
                low_ohm = middle
        least[corner] = high_ohm
    low_corner, low = worst(least, least=False)
    if low >= high:
        raise SizeError(f"reset resistor window is empty: {low / 1e3:.0f} kOhm for the margin "
                        f"at {low_corner}, {high / 1e3:.0f} kOhm for the discharge at {high_corner}")
    return {"least": (low_corner, low), "greatest": (high_corner, high), "nominal": math.sqrt(low * high)}


def droop_uv(sense, corner, pair_point):
    """Output droop at delta-C = 0 from the pair's gate current into SUM, uV."""
    window = sense.half_period_us - sense.settle_window_us - profiles.NONOVERLAP_MIN_US
    return pair_point["ig"] * window * 1e-6 / (sense.feedback_pf * cap_scale(corner) * 1e-12) * 1e6


def pair_length(library, sense, cc_pf):
    """The longest pair L whose gate current keeps the droop under DROOP_TARGET_UV at every corner.

    A longer pair has more gain (R4), but its gate area at a fixed gm grows
    about as L squared, and with it the current into SUM.
    """
    least = None
    for length in PAIR_LENGTHS:
        cin = 0.5
        for _ in range(3):
            tail_units, pair_w, needs = pair_size(library, sense, cc_pf, cin, length)
            branch = tail_units * UNIT_UA / 2
            pair = {corner: library.point(corner, "sg13_lv_pmos", length, pair_w, branch)
                    for corner in library.corners}
            cin = max(point["cgg"] for point in pair.values()) * 1e12
        droop = max(droop_uv(sense, corner, pair[corner]) for corner in library.corners)
        least = droop if least is None else min(least, droop)
        if droop <= DROOP_TARGET_UV:
            return length, tail_units, pair_w, needs, pair, cin
    raise SizeError(f"no input pair L down to {PAIR_LENGTHS[-1]} um keeps the droop under "
                    f"{DROOP_TARGET_UV:g} uV (least {least:.0f} uV)")


def size_ota(library, sense, cc_units, out_l=OUTPUT_L):
    cc = {corner: cc_units * library.capacitance_ff(corner, CC_UNIT_UM, CC_UNIT_UM) / 1000
          for corner in library.corners}
    pair_l, tail_units, pair_w, needs, pair, cin = pair_length(library, sense, cc)
    branch = tail_units * UNIT_UA / 2

    finger = source_finger(library, pair)
    mirror_w = width_at(library, "ss_hot", "sg13_lv_nmos", MIRROR_L, MIRROR_GM_ID, branch, MIRROR_FINGER)
    cascode_w = width_at(library, "ss_hot", "sg13_lv_nmos", CASCODE_L, CASCODE_GM_ID, branch, CASCODE_FINGER)
    bias_w, slack = cascode_bias(library, branch, mirror_w, cascode_w)
    base = dict(library=library, tail_units=tail_units, pair_w=pair_w, pair_l=pair_l, source_finger=finger,
                mirror_w=mirror_w, cascode_w=cascode_w, bias_w=bias_w, cc_units=cc_units, out_l=out_l)
    ota = output_stage(library, sense, base)
    return ota, needs, slack


def noise_budget(library, sense, ota, rr_ohm, agnd, driver_ron, kt_of=kt):
    """Every noise term at every corner, referred to the input in fF."""
    per_corner = {}
    for corner in library.corners:
        temp = kit.CORNERS[corner]["temp"]
        caps = network_caps(sense, corner, sense.feedback_pf, ota.cin_pf(corner))
        spread = library.spread(corner)
        terms = noise_terms(ota, corner, caps, rr_ohm * spread, kt_of(temp))
        b = caps["cf"] / (caps["cf"] + caps["ctot"])
        crossover = phase_margins(ota, corner, caps, BENCH_RDC_OHM)[0]
        scale = caps["cf"] * 1e-12 / sense.excitation_v * 1e15
        drivers = (4 * kt_of(temp) * driver_ron * (sense.sense_pf / caps["cf"]) ** 2
                   * math.pi / 2 * crossover)
        agnd_v2 = 0.0 if agnd is None else agnd_noise_v2(kt_of(temp), agnd, sense) / b ** 2
        entry = dict(terms, drivers_v2=drivers, agnd_v2=agnd_v2)
        entry["total_ff"] = math.sqrt(sum(entry.values())) * scale
        entry["scale_ff_per_v"] = scale
        per_corner[corner] = entry
    return per_corner


def agnd_noise_v2(noise_kt, agnd, sense):
    """Filter noise at AGND as it differs between the two samples, V^2."""
    corner_hz = 1 / (2 * math.pi * agnd["r_ohm"] * agnd["c_pf"] * 1e-12)
    return 2 * noise_kt / (agnd["c_pf"] * 1e-12) * (1 - math.exp(-2 * math.pi * corner_hz * sense.half_period_us * 1e-6))


# ------------------------------------------------------------------------------
# Passive blocks, switches and drivers
# ------------------------------------------------------------------------------

FILTER_UNIT_UM    = 30.0           # plate side where the cell's height is free
FILTER_ROWS       = range(2, 9)    # plate rows tried where it follows the array
FILTER_SIDE_LEAST_UM = 10.0
FILTER_UNITS_MAX  = 120
RESISTOR_PITCH    = 2.0            # meander pitch over resistor width
DIVIDER_UA        = 1.0
PLATE_PITCH_UM    = 1.8            # plate surround on both sides and the space between plates
OTHER_AREA_UM2    = 15000.0        # OTA, switches, drivers, clock generator, guard ring, spacing


def array_height(library, sense, entry):
    """Drawn height of a candidate capacitor array, um."""
    from erdis import parts
    from erdis.layout import caparray_box
    part = parts.array_part(library, entry["side_um"], entry["units"], entry["cref_units"], sense).record("caparray")
    _, bottom, _, top = caparray_box(part)
    return top - bottom


def estimate_area(library, sense, ota, agnd, rr_squares, array):
    parts = {
        "array":   array["area_um2"],
        "cc":      ota.cc_units * (CC_UNIT_UM + PLATE_PITCH_UM) ** 2,
        "agnd":    agnd["area_um2"],
        "rr":      CF_GROUPS * rr_squares * RESISTOR_PITCH * RR_W_UM ** 2,
        "other":   OTHER_AREA_UM2,
    }
    return dict(parts, total=sum(parts.values()))


def drawn_boxes(data):
    """Drawn box (left, bottom, right, top) of every cell, from the Tcl writer."""
    from erdis import layout
    boxes = {"ota": layout.ota_box(data), "caparray": layout.caparray_box(data["parts"]["caparray"])}
    boxes.update({name: layout.part_box(name, data["parts"][name]) for name in layout.PART_WRITERS})
    return boxes


def drawn_area(data):
    """Each cell's drawn box and the floorplan that places them, whose
    bounding box is the block's area."""
    from erdis.layout import floorplan
    boxes = drawn_boxes(data)
    figures = Figures()
    cells = 0.0
    for name, (left, bottom, right, top) in boxes.items():
        cells += figures.add(f"area_{name}_um2", (right - left) * (top - bottom), "um2",
                             f"drawn box of the {name} cell, {right - left:.2f} x {top - bottom:.2f} um")
    try:
        plan = floorplan.integrator(boxes)
    except floorplan.LayoutError as error:
        raise SizeError(str(error)) from None
    width, height = plan.box
    figures.add("area_channels_um2", plan.area_um2 - cells, "um2",
                f"floorplan box less the cells: channels of {floorplan.SUM_CHANNEL:g} um beside SUM, "
                f"{floorplan.LEFT_CHANNEL:g} um on the left, {floorplan.PORT_CHANNEL:g} um for the ports and "
                f"{floorplan.CHANNEL:g} um elsewhere, the {floorplan.RING_WIDTH:g} um guard ring and the edges")
    total = figures.add("area_um2", plan.area_um2, "um2", f"floorplan box, {width:.2f} x {height:.2f} um")
    if total > AREA_LIMIT_UM2:
        raise SizeError(f"the floorplan of the drawn cells takes {total:.0f} um2, over {AREA_LIMIT_UM2:.0f} um2")
    return figures, plan


def filter_resistor(library, sense, noise_kt, c_pf, worst_beta, divider_ohm, allowance_ff):
    """Least filter resistance that holds the AGND noise share with c_pf at bcs, or None."""
    scale = sense.feedback_pf * 1e-12 / sense.excitation_v * 1e15
    smallest = min(cap_scale(corner) for corner in library.corners)
    low, high = 1e3, 1e10
    for _ in range(60):
        middle = math.sqrt(low * high)
        trial = {"r_ohm": middle + divider_ohm / 2, "c_pf": c_pf * smallest}
        if math.sqrt(agnd_noise_v2(noise_kt, trial, sense)) / worst_beta * scale <= allowance_ff:
            high = middle
        else:
            low = middle
    trial = {"r_ohm": high + divider_ohm / 2, "c_pf": c_pf * smallest}
    if math.sqrt(agnd_noise_v2(noise_kt, trial, sense)) / worst_beta * scale > allowance_ff * (1 + 1e-6):
        return None
    return high


def filter_side(height_um, rows):
    """Largest plate side whose rows of plates give the analog ground the array's height."""
    from erdis.layout import agnd as agnd_layout
    step = (height_um - agnd_layout.box_size(0.0, 1, 0)[1]) / rows
    return round(math.floor((step - PLATE_PITCH_UM) / UNIT_GRID_UM + 1e-6) * UNIT_GRID_UM, 4)


def agnd_filter(library, sense, worst_beta, leak_a, allowance_ff, height_um=None):
    """Filter capacitor units and resistor that meet the AGND noise share.

    With the capacitor array's height, the plates take the rows and side that
    give the cell that height, and the narrowest cell is chosen; without it,
    30 um plates of least plate and resistor area.
    """
    from erdis.layout import agnd as agnd_layout
    hot = max(library.corners, key=lambda corner: kit.CORNERS[corner]["temp"])
    noise_kt = kt(kit.CORNERS[hot]["temp"])
    divider_ohm = VDD / (DIVIDER_UA * 1e-6) / 2
    divider_l = snap(library.squares("tt", divider_ohm) * FILTER_W_UM)     # each half of the divider
    if height_um is None:
        shapes = [(FILTER_UNIT_UM, None)]
    else:
        shapes = [(filter_side(height_um, rows), rows) for rows in FILTER_ROWS]
        shapes = [(side, rows) for side, rows in shapes if side >= FILTER_SIDE_LEAST_UM]
    best = None
    for side, rows in shapes:
        for units in range(1, FILTER_UNITS_MAX + 1):
            c_pf = units * library.capacitance_ff("tt", side, side) / 1000
            high = filter_resistor(library, sense, noise_kt, c_pf, worst_beta, divider_ohm, allowance_ff)
            if high is None:
                continue
            squares = library.squares("tt", high) if high > library.passives["tt"]["r_end_ohm"] else 1.0
            if rows is None:
                area = units * (side + PLATE_PITCH_UM) ** 2 + squares * RESISTOR_PITCH * FILTER_W_UM ** 2
            else:
                resistors = [{"w": FILTER_W_UM, "l": divider_l}] * 2 + [{"w": FILTER_W_UM,
                                                                          "l": snap(squares * FILTER_W_UM)}]
                columns = agnd_layout.arrangement(units, rows)
                if columns is None or not agnd_layout.meanders_fit(side, units, rows, resistors):
                    continue
                area = agnd_layout.box_size(side, columns, rows)[0] * height_um
            # Arrangements of one width tie, and the plate nearest 30 um is taken.
            key = (round(area, 3), abs(side - FILTER_UNIT_UM))
            if best is None or key < best["key"]:
                best = {"units": units, "side_um": side, "rows": rows, "c_pf": c_pf, "r_ohm": high,
                        "squares": squares, "area_um2": area, "key": key}
            if rows is not None:
                break
    if best is None:
        raise SizeError(f"no analog-ground filter up to {FILTER_UNITS_MAX} units and 10 GOhm "
                        f"reaches {allowance_ff:.3g} fF"
                        + ("" if height_um is None else f" at the array's height of {height_um:.2f} um"))
    best["divider_ohm"] = 2 * divider_ohm
    best["divider_l"] = divider_l
    best["shift_v"] = leak_a * (best["r_ohm"] + divider_ohm / 2)
    if best["shift_v"] > AGND_SHIFT_MAX_V:
        raise SizeError(f"AGND filter shifts AGND by {best['shift_v'] * 1e3:.1f} mV, over "
                        f"{AGND_SHIFT_MAX_V * 1e3:g} mV")
    return best


def switch_on(library, corner, model, vgs, length, width):
    """On-resistance at small Vds as 1/gm in saturation at the same Vgs, and channel charge."""
    curve = library.tables[corner, model].curves[length]
    gm = float(np.interp(vgs, curve["vgs_v"], curve["gm_s"])) * width / characterise.WIDTH_UM
    cgg = float(np.interp(vgs, curve["vgs_v"], curve["cgg_f"])) * width / characterise.WIDTH_UM
    vth = float(np.interp(vgs, curve["vgs_v"], curve["vth_v"]))
    return 1 / gm, cgg * max(vgs - vth, 0.0)


def size_switch(library, rr_least_ohm):
    width = MINIMUM_SWITCH_W
    while True:
        worst_ron = max(switch_on(library, corner, "sg13_lv_nmos", VDD - AGND, SWITCH_L, width)[0]
                        for corner in library.corners)
        if worst_ron <= SWITCH_RON_SHARE * rr_least_ohm or width > 20:
            break
        width = snap(width * 1.25)
    if worst_ron > SWITCH_RON_SHARE * rr_least_ohm:
        raise SizeError("reset switch cannot reach its on-resistance")
    return width, worst_ron


def size_driver(library, model):
    width = 1.0
    while width <= 200:
        worst_ron = max(switch_on(library, corner, model, VDD, SWITCH_L, width)[0]
                        for corner in library.corners)
        if worst_ron <= DRIVER_RON_OHM:
            return width, worst_ron
        width += 1.0
    raise SizeError(f"{model} driver cannot reach {DRIVER_RON_OHM:g} Ohm")


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def gain_curve(ota, corner, outputs):
    """Open-loop gain at each output voltage, the output devices' gds scaled by their Early voltage."""
    points = ota.points(corner)
    base = open_loop_gain(ota, corner)
    gains = []
    for vout in outputs:
        load = 0.0
        nominal = 0.0
        for name, vds in (("mn6", vout), ("mp7", VDD - vout)):
            point = points[name]
            early = point["id"] / point["gds"] - VDD / 2
            nominal += point["gds"]
            load += point["gds"] * (early + VDD / 2) / (early + vds)
        gains.append(base * nominal / load)
    return np.array(gains)


def transfer_inl(ota, corner, b, swing=profiles.SWING_V):
    """Largest distance from the end-point line over INL_POINTS outputs, share of the span."""
    ideal = np.linspace(-swing, swing, INL_POINTS)
    fine = np.linspace(-1.2 * swing, 1.2 * swing, 481)
    gains = gain_curve(ota, corner, AGND + fine)
    # Input error voltage as the integral of dVout / A along the output
    error = np.concatenate([[0.0], np.cumsum(0.5 * (1 / gains[1:] + 1 / gains[:-1]) * np.diff(fine))])
    error -= np.interp(0.0, fine, error)
    actual = ideal.copy()
    for _ in range(20):
        actual = ideal - np.interp(actual, fine, error) / b
    line = actual[0] + (actual[-1] - actual[0]) * (ideal - ideal[0]) / (ideal[-1] - ideal[0])
    return float(np.max(np.abs(actual - line)) / (2 * swing) * 100)


def settling_error(ota, corner, caps, window_s):
    crossover_hz, _ = phase_margins(ota, corner, caps, BENCH_RDC_OHM)
    return math.exp(-2 * math.pi * crossover_hz * window_s) * 100


# ------------------------------------------------------------------------------
# Whole design
# ------------------------------------------------------------------------------

def design(sense, library, wiring, annotation, kt_of=kt):
    """Size the integrator for a profile; returns the sizing record. wiring
    holds the candidate arrays with their extracted capacitance, annotation
    the drawn cells' couplings and the drawn OTA's gain."""
    figures = Figures()
    caps_at = lambda ota, corner, feedback=None: network_caps(
        sense, corner, sense.feedback_pf if feedback is None else feedback, ota.cin_pf(corner))
    hot = "ss_hot"

    # Cc is the least that leaves the analog-ground filter a share of the noise
    # target and keeps the area inside its limit; the filter is chosen last.
    chosen = None
    least_area = math.inf
    for cc_units in range(math.ceil(CC_MIN_PF / 1.0), CC_UNITS_MAX + 1):
        ota, needs, slack = size_ota(library, sense, cc_units)
        betas = {corner: beta(sense, corner, sense.feedback_pf, ota.cin_pf(corner)) for corner in library.corners}
        array = choose_array(library, sense, wiring, annotation, ota, betas)
        ota = array[0]
        window = reset_window(library, sense, ota)
        _, worst_beta = worst(betas)
        driver_n, ron_n = size_driver(library, "sg13_lv_nmos")
        driver_p, ron_p = size_driver(library, "sg13_lv_pmos")
        driver_ron = max(ron_n, ron_p)
        budget = noise_budget(library, sense, ota, window["nominal"], None, driver_ron, kt_of)
        _, noisiest = worst(budget, key=lambda entry: entry["total_ff"], least=False)
        share = NOISE_TARGET_FF ** 2 - noisiest["total_ff"] ** 2
        if share < AGND_NOISE_LEAST_FF ** 2:
            continue
        leak = max(ota.points(corner)["mp2"]["ig"] for corner in library.corners)
        agnd = agnd_filter(library, sense, worst_beta, leak, math.sqrt(share))
        budget = noise_budget(library, sense, ota, window["nominal"], agnd, driver_ron, kt_of)
        rr_squares = library.squares("tt", window["nominal"])
        area = estimate_area(library, sense, ota, agnd, rr_squares, array[1])
        least_area = min(least_area, area["total"])
        if area["total"] <= AREA_LIMIT_UM2:
            chosen = (ota, needs, slack, window, betas, agnd, driver_n, driver_p, driver_ron, budget, array,
                      (worst_beta, leak, math.sqrt(share)))
            break
    if chosen is None:
        raise SizeError(f"no Miller capacitor up to {CC_UNITS_MAX} units leaves {AGND_NOISE_LEAST_FF} fF "
                        f"of {NOISE_TARGET_FF} fF to the analog ground within {AREA_LIMIT_UM2:.0f} um2 "
                        f"(least area {least_area:.0f} um2)")
    ota, needs, slack, window, betas, agnd, driver_n, driver_p, driver_ron, budget, array, allowance = chosen
    _, array_entry, array_lines, array_total, drawn_gain, gain_source, bcs, raised = array

    # The filter of 30 um plates chose Cc. The drawn filter takes the same
    # noise share with its plates in rows that give it the array's height.
    agnd = agnd_filter(library, sense, *allowance, array_height(library, sense, array_entry))
    budget = noise_budget(library, sense, ota, window["nominal"], agnd, driver_ron, kt_of)
    cf_units = array_entry["units"]
    rr_nominal = window["nominal"]
    rr_squares = library.squares("tt", rr_nominal)
    spread = min(library.spread(corner) for corner in library.corners)
    switch_w, switch_ron = size_switch(library, window["least"][1] * spread)

    # --------------------------------------------------------------------------
    # Feedback factor, settling and stability
    # --------------------------------------------------------------------------
    beta_corner, worst_beta = worst(betas)
    figures.add("beta", worst_beta, "",
                "Cf / (Cf + Cs + Cref + Cp + Cin + Cdes), deselected groups held", beta_corner)
    need_corner, need = worst(needs, least=False)
    figures.add("gm1_need_us", need * 1e6, "uS",
                f"{GM1_MARGIN} * ln(1/{SETTLE_ERROR}) / t_settle * Cc / beta", need_corner)
    gm1 = {corner: ota.points(corner)["mp1"]["gm"] for corner in library.corners}
    gm1_corner, gm1_least = worst(gm1)
    figures.add("gm1_us", gm1_least * 1e6, "uS", "gm/ID(ID/W) * Itail / 2 from the table", gm1_corner)

    window_s = sense.settle_window_us * 1e-6
    errors = {corner: settling_error(ota, corner, caps_at(ota, corner), window_s) for corner in library.corners}
    settle_corner, settle = worst(errors, least=False)
    figures.add("settling_error_pct", settle, "%", "100 exp(-2 pi f_c t_settle), f_c of the loop model",
                settle_corner)

    droops = {corner: droop_uv(sense, corner, ota.points(corner)["mp1"]) for corner in library.corners}
    droop_corner, droop = worst(droops, least=False)
    figures.add("droop_uv", droop, "uV", "Ig(pair) (T/2 - t_settle - least non-overlap) / Cf at the corner",
                droop_corner)

    for phase, feedback_ohm in (("integrate", BENCH_RDC_OHM), ("reset", rr_nominal)):
        for setting, label in ((sense.feedback_pf, ""), (CF_GROUPS * CF_GROUP_PF, "_cf8")):
            groups = setting / CF_GROUP_PF
            resistance = feedback_ohm if phase == "integrate" else feedback_ohm / groups
            results = {corner: phase_margins(ota, corner, bench_caps(sense, setting), resistance)
                       for corner in library.corners}
            corner, (ugf, margin) = worst(results, key=lambda item: item[1])
            figures.add(f"pm_{phase}{label}_deg", margin, "deg",
                        f"180 + arg T at |T| = 1, T of the OTA model with the {phase} network of the loop bench", corner)
            if not label:
                figures.add(f"ugf_{phase}_hz", ugf, "Hz", "|T| = 1 of the same loop", corner)

    # --------------------------------------------------------------------------
    # Gain, linearity and sensitivity
    # --------------------------------------------------------------------------
    gains = {corner: open_loop_gain(ota, corner) for corner in library.corners}
    gain_corner, gain = worst(gains)
    figures.add("dc_gain_db", 20 * math.log10(gain), "dB",
                "gm2/(gds2 + gds4/(gm4c ro4c)) * gm6/(gds6 + gds7) from the table", gain_corner)
    swing_gains = {corner: float(min(gain_curve(ota, corner, [AGND - profiles.SWING_V, AGND + profiles.SWING_V])))
                   for corner in library.corners}
    swing_corner, swing_gain = worst(swing_gains)
    figures.add("gain_min_db", 20 * math.log10(swing_gain), "dB",
                "the same with gds6, gds7 scaled by (VA + 0.6)/(VA + Vds) at AGND +/- 0.35 V", swing_corner)
    for corner, value in swing_gains.items():
        figures.add(f"gain_min_{corner}_db", 20 * math.log10(value), "dB",
                    "the least over AGND +/- 0.35 V at this corner, which the annotation's ratio reads", corner)
    inl = {corner: transfer_inl(ota, corner, betas[corner]) for corner in library.corners}
    inl_corner, inl_worst = worst(inl, least=False)
    figures.add("inl_pct", inl_worst, "%", "end-point INL of Vout = Videal - Vin(Vout)/beta, Vin = integral dVout/A(Vout)",
                inl_corner)

    unit_side = array_entry["side_um"]
    plate = {corner: library.area_ff_um2(corner) * unit_side ** 2 for corner in library.corners}
    edge = {corner: library.passives[corner]["c_edge_ff_um"] * 4 * unit_side for corner in library.corners}
    gain_errors = {corner: plate[corner] / (plate[corner] + edge[corner]) / (1 + 1 / (gains[corner] * betas[corner])) - 1
                   for corner in library.corners}
    error_corner, gain_error = worst(gain_errors, key=abs, least=False)
    figures.add("gain_error_pct", gain_error * 100, "%",
                "Cf_plate / Cf / (1 + 1/(A beta)) - 1, Cf with its edge capacitance, on the schematic",
                error_corner)

    # Drawn gain error: every extracted SUM-to-OUT term and the routing
    # allowance join the plate's edge, and the gain is the drawn OTA's.
    couplings = couplings_ff(annotation)
    slope_gain, slope_source = drawn_gains(annotation, ota, "slope_db")
    drawn_errors = drawn_sensitivity(library, array_entry, couplings, slope_gain, betas)
    for line, value in array_lines.items():
        figures.add(f"gain_budget_{line}_pct", value, "%", BUDGET_EQUATIONS[line], bcs)
    figures.add("gain_budget_pct", array_total, "%",
                f"sum of the {len(array_lines)} shares, at most {GAIN_ERROR_BUDGET_PCT:g} %, with {cf_units} units "
                f"of {unit_side:g} um and output device L {ota.out_l:g} um ({raised})", bcs)
    figures.add("gain_budget_gain_db", 20 * math.log10(drawn_gain[bcs]), "dB", f"A of the budget, {gain_source}", bcs)
    for corner in library.corners:
        figures.add(f"sensitivity_{corner}_pct", drawn_errors[corner] * 100, "%",
                    "Cf_plate / (Cf_plate + C_edge + extracted SUM-to-OUT + routing) / (1 + 1/(A beta)) - 1, "
                    f"A {slope_source}, 1/A the mean over the swing", corner)
    # The fast-hot crossing of the sign-off run: typical passives, and the
    # drawn OTA's gain at ff, 85 C and 1.14 V, where it is least.
    for crossing, reference in CROSSING_PASSIVES.items():
        gain = crossing_gain(annotation, ota, crossing, reference)
        value = sensitivity_at(library, array_entry, couplings, gain, betas[reference], reference)
        figures.add(f"sensitivity_{crossing}_pct", value * 100, "%",
                    f"the same with {reference} passives and beta, A {20 * math.log10(gain):.2f} dB, the swing bench's "
                    f"slope gain at {crossing}; outside the budget, which holds at bcs", crossing)
    figures.add("array_sum_out_ff", array_entry["sum_out_ff"], "fF",
                f"extracted SUM-to-OUT capacitance of the {cf_units}-unit array beyond the plate and edge")
    for cell, value in couplings.items():
        figures.add(f"{cell}_sum_out_ff", value, "fF",
                    f"extracted SUM-to-OUT capacitance of the drawn {cell} cell, from the annotation")

    # --------------------------------------------------------------------------
    # Noise
    # --------------------------------------------------------------------------
    noise_corner, noisiest = worst(budget, key=lambda entry: entry["total_ff"], least=False)
    scale = noisiest["scale_ff_per_v"]
    figures.add("noise_integrate_ff", math.sqrt(noisiest["integrate_v2"]) * scale, "fF",
                "sum 4kT gamma gm |Z(f)|^2 df at OUT, integrate network, times Cf/Vs", noise_corner)
    figures.add("noise_reset_ff", math.sqrt(noisiest["reset_ota_v2"] + noisiest["reset_rr_v2"]) * scale, "fF",
                "the same for v(SUM)(Ctot + Cf)/Cf - v(OUT), reset network with Rr", noise_corner)
    figures.add("noise_rr_ff", math.sqrt(noisiest["reset_rr_v2"]) * scale, "fF",
                "4kT/Rr share of the reset term", noise_corner)
    figures.add("noise_drivers_ff", math.sqrt(noisiest["drivers_v2"]) * scale, "fF",
                "4kT Ron (Cs/Cf)^2 * pi/2 * f_c", noise_corner)
    figures.add("noise_agnd_ff", math.sqrt(noisiest["agnd_v2"]) * scale, "fF",
                "sqrt((2kT/C)(1 - exp(-2 pi fc T/2))) / beta", noise_corner)
    figures.add("noise_ff", noisiest["total_ff"], "fF", "all terms added in power", noise_corner)
    figures.add("dynamic_range_db", 20 * math.log10(sense.full_scale_pf * 1000 / noisiest["total_ff"]), "dB",
                "20 log10(full scale / noise)", noise_corner)
    temp = kit.CORNERS[noise_corner]["temp"]
    caps = caps_at(ota, noise_corner)
    figures.add("ktc_sum_uv", math.sqrt(kt_of(temp) / ((caps["ctot"] + caps["cf"]) * 1e-12)) * 1e6, "uV",
                "sqrt(kT / (Ctot + Cf)), the floor of the reset term", noise_corner)

    # --------------------------------------------------------------------------
    # Reset path, switches, analog ground, current and area
    # --------------------------------------------------------------------------
    figures.add("cascode_slack_mv", slack * 1e3, "mV",
                "least distance of vcn from Vgs3c + Vdsat3 and Vgs3 + Vgs3c - Vdsat3c, Vsb = 0")
    figures.add("rr_least_kohm", window["least"][1] / 1e3, "kOhm",
                f"least Rr for {PM_RESET_MIN:g} deg in reset, beta_r(s) = (1 + s Rr Cf)/(1 + s Rr (Cf + Ctot))",
                window["least"][0])
    figures.add("rr_greatest_kohm", window["greatest"][1] / 1e3, "kOhm",
                "t_reset / (ln(1000) Cf), at the corner's Cf and rppd spread", window["greatest"][0])
    figures.add("rr_kohm", rr_nominal / 1e3, "kOhm", "sqrt(Rr_least Rr_greatest) at tt")
    figures.add("switch_ron_ohm", switch_ron, "Ohm", "1/gm of the NMOS at Vgs = VDD - AGND, Vsb = 0 in the tables", None)
    leakage = Leakage(library.root, LEAK_CORNER)
    agnd_low, out_low = LEAK_VDD / 2, LEAK_VDD / 2 - profiles.SWING_V
    figures.add("reset_leak_pa",
                leakage.out_dependent(switch_w, SWITCH_L, agnd_low, out_low, series=False) * 1e12, "pA",
                f"off reset switch, DC, SUM at {agnd_low:g} V, far end at OUT = {out_low:g} V less at AGND, "
                f"{LEAK_VDD:g} V", LEAK_CORNER)
    figures.add("reset_off_pa", leakage.single(switch_w, SWITCH_L, agnd_low, out_low) * 1e12, "pA",
                f"off reset switch, all that it draws from SUM at OUT = {out_low:g} V, {LEAK_VDD:g} V", LEAK_CORNER)
    _, charge = switch_on(library, "tt", "sg13_lv_nmos", VDD - AGND, SWITCH_L, switch_w)
    figures.add("injection_undummied_mv", charge / 2 / (sense.feedback_pf * 1e-12) * 1e3, "mV",
                "Cgg (Vgs - Vth) / 2 / Cf without the half-width dummy", "tt")
    figures.add("driver_ron_ohm", driver_ron, "Ohm", "1/gm at Vgs = VDD, the weaker of NMOS and PMOS")
    figures.add("agnd_shift_mv", agnd["shift_v"] * 1e3, "mV", "Ig(INP) * (R_filter + R_divider/2)")
    current = ota.current_ua + DIVIDER_UA
    figures.add("ota_current_ua", current, "uA", "Itail + Iout + 2 Ibias + Ibias(IBIAS) + Idivider")

    area = estimate_area(library, sense, ota, agnd, rr_squares, array_entry)
    figures.add("area_estimate_um2", area["total"], "um2",
                "drawn capacitor array + Cc + AGND filter + Rr + allowance for the rest, which chooses Cc")
    cref_units = array_entry["cref_units"]

    # --------------------------------------------------------------------------
    # Faulted figures
    # --------------------------------------------------------------------------
    faulted = Figures()
    short = ota.replace(pair_l=kit.LENGTH_MIN_UM)
    inl_short = {corner: transfer_inl(short, corner, betas[corner]) for corner in library.corners}
    corner, value = worst(inl_short, least=False)
    faulted.add("input_pair_l_min.inl_pct", value, "%", "INL with the input pair at 0.13 um", corner)

    quarter = ota.replace(tail_units=ota.tail_units / 4)
    errors = {corner: settling_error(quarter, corner, caps_at(quarter, corner), window_s)
              for corner in library.corners}
    corner, value = worst(errors, least=False)
    faulted.add("tail_width_quarter.settling_error_pct", value, "%",
                "settling error with a quarter of the tail current", corner)

    dropped = {corner: (1 + drawn_errors[corner]) * cf_units / (cf_units - 1) - 1 for corner in library.corners}
    corner, value = worst(dropped, key=abs, least=False)
    faulted.add("cf_unit_dropped.gain_error_pct", value * 100, "%",
                f"(1 + drawn gain error) * {cf_units}/{cf_units - 1} - 1", corner)

    # One switched group's Rr at a quarter of its length leaves the reset
    # paths at 8 pF at Rr/7 in place of Rr/4. The reset phase only gets
    # faster, so the reset loop's margin is the one row that could see it.
    widest_pf = CF_GROUPS * CF_GROUP_PF
    mixed_ohm = rr_nominal / (CF_GROUPS - 1 + 4)
    margins = {corner: phase_margins(ota, corner, bench_caps(sense, widest_pf), mixed_ohm)[1]
               for corner in library.corners}
    corner, value = worst(margins)
    faulted.add("rr_group_quarter.pm_reset_cf8_deg", value, "deg",
                f"reset margin at {widest_pf:g} pF with one group's Rr at a quarter, Rr/{CF_GROUPS + 3:g} in all",
                corner)

    halved = noise_budget(library, sense, ota, rr_nominal, agnd, driver_ron,
                          lambda temp: kt_of(temp) / 2)
    corner, entry = worst(halved, key=lambda item: item["total_ff"], least=False)
    faulted.add("kt_halved.noise_ff", entry["total_ff"], "fF", "all noise terms with kT / 2", corner)

    return {
        "library": library, "ota": ota, "figures": figures, "faulted": faulted, "rr_ohm": rr_nominal,
        "rr_squares": rr_squares, "unit_side": unit_side, "cref_units": cref_units, "cf_units": cf_units,
        "switch_w": switch_w, "driver": (driver_n, driver_p), "agnd": agnd, "budget": budget,
        "window": window,
    }


def bench_caps(sense, feedback_pf):
    """The loop bench's ideal network: the profile's Cs, Cref and Cp, and no deselected groups."""
    return {"cf": feedback_pf, "ctot": sense.sense_pf + sense.reference_pf + sense.parasitic_pf}


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

PORTS = ["VDDA", "VSS", "IBIAS", "INP", "INN", "OUT"]


def cell_name(base, profile_name):
    """Cells of worst_load keep plain names; every other profile's carry the profile."""
    return base if profile_name == "worst_load" else f"{base}_{profile_name}"


def sizing_path(profile_name, root="."):
    return Path(root) / "designs" / profile_name / "sizing.yaml"


def record(sense, result):
    ota = result["ota"]
    bcs = cap_scale("ff_cold")
    unit = result["unit_side"]
    agnd = result["agnd"]
    driver_n, driver_p = result["driver"]
    data = {
        "kit": kit.KIT,
        "cell": cell_name("ota", sense.name),
        "ports": PORTS,
        "profile": {"name": sense.name, **{field: getattr(sense, field) for field in profiles.FIELDS}},
        "devices": ota.devices(),
        "capacitors": ota.capacitors(),
        "resistors": ota.resistors(),
        "network": {
            "cf_pf": sense.feedback_pf, "cf_max_pf": CF_GROUPS * CF_GROUP_PF,
            "cs_pf": sense.sense_pf, "cref_pf": sense.reference_pf, "cp_pf": sense.parasitic_pf,
            "cload_pf": LOAD_PF, "rr_kohm": round(result["rr_ohm"] / 1e3, 1),
            "rdc_gohm": BENCH_RDC_OHM / 1e9, "ibias_ua": IBIAS_UA,
        },
        "swing": {
            "locked_v": profiles.SWING_V,
            "full_scale_v": round(sense.output_peak_v / bcs, 3),
        },
        "integrator": {
            "cf_unit": {"model": "cap_cmim", "w": unit, "l": unit,
                        "edge_ff_um": result["library"].passives["tt"]["c_edge_ff_um"]},
            "cf_groups": CF_GROUPS,
            "cf_units_per_group": result["cf_units"],
            "cref_units": result["cref_units"],
            "rr": {"model": "rppd", "w": RR_W_UM, "l": snap(result["rr_squares"] * RR_W_UM)},
            "switch": {"model": "sg13_lv_nmos", "w": result["switch_w"], "l": SWITCH_L,
                       "dummy_w": snap(result["switch_w"] / 2)},
            "drivers": {"nmos_w": driver_n, "pmos_w": driver_p, "l": SWITCH_L},
            "agnd": {"divider": {"model": "rppd", "w": FILTER_W_UM, "l": agnd["divider_l"]},
                     "filter_r": {"model": "rppd", "w": FILTER_W_UM, "l": snap(agnd["squares"] * FILTER_W_UM)},
                     "filter_c": {"model": "cap_cmim", "w": agnd["side_um"], "l": agnd["side_um"],
                                  "units": agnd["units"], "rows": agnd["rows"]}},
        },
        "points": points_record(result["ota"]),
        "predicted": result["figures"].entries,
        "faulted": result["faulted"].entries,
    }
    # The parts read this module's constants, so they are imported here.
    from erdis import parts
    data["parts"], figures = parts.size_parts(sense, result, data["integrator"],
                                              lambda base: cell_name(base, sense.name))
    data["top"] = {"cell": cell_name("integrator", sense.name), "ports": parts.TOP_PORTS}
    area, plan = drawn_area(data)
    data["predicted"] = {**data["predicted"], **figures.entries, **area.entries}
    data["floorplan"] = plan.record()
    return data


def points_record(ota):
    """Each device's current and its table values at every sign-off corner."""
    record = {}
    per_corner = {corner: ota.points(corner) for corner in ota.library.corners}
    for entry in ota.devices():
        name = entry["name"]
        values = {"id_ua": round(ota.currents_ua()[name], 4)}
        for corner, points in per_corner.items():
            point = points[name]
            values[f"gm_id_{corner}"] = float(f"{point['gm_id']:.4g}")
            values[f"gm_gds_{corner}"] = float(f"{point['gm_gds']:.4g}")
            values[f"vdsat_{corner}_v"] = float(f"{point['vdsat_v']:.3g}")
        record[name] = values
    return record


class Flow(dict):
    pass


def _flow(dumper, data):
    return dumper.represent_mapping("tag:yaml.org,2002:map", data.items(), flow_style=True)


class Dumper(yaml.SafeDumper):
    pass


Dumper.add_representer(Flow, _flow)


def dump(data, source):
    data = dict(data)
    for group in ("devices", "capacitors", "resistors"):
        data[group] = [Flow(entry) for entry in data[group]]
    for group in ("points", "predicted", "faulted"):
        data[group] = {name: Flow(entry) for name, entry in data[group].items()}
    data["parts"] = {name: dict(part, **{group: [Flow(entry) for entry in part[group]]
                                         for group in ("devices", "capacitors", "resistors")})
                     for name, part in data["parts"].items()}
    head = (f"# sizing.yaml  Generated by erdis size from {source}. Do not edit.\n"
            f"# Widths and lengths in um. Each device's table values are listed at every\n"
            f"# sign-off corner, and every predicted figure carries its equation and the\n"
            f"# corner that is worst for it.\n")
    return head + yaml.dump(data, Dumper=Dumper, sort_keys=False, width=150, allow_unicode=False)


def annotation_path(name, profiles_folder="profiles"):
    """The committed annotation of a profile's drawn cells, beside its profile folder."""
    return Path(profiles_folder).parent / "designs" / name / "annotation.yaml"


def load_annotation(path):
    from erdis import annotate
    try:
        return annotate.load(path)
    except annotate.AnnotationError as error:
        raise SizeError(str(error)) from None


def size_profile(name, root=".", tables="build", profiles_folder="profiles", annotation=None):
    """Size one profile and write designs/NAME/sizing.yaml under root."""
    sense = profiles.load_named(name, profiles_folder)
    library = Library(tables)
    drawn = load_annotation(annotation or annotation_path(name, profiles_folder))
    result = design(sense, library, profile_wiring(library, sense, tables), drawn)
    text = dump(record(sense, result), f"profiles/{name}.yaml")
    path = sizing_path(name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
