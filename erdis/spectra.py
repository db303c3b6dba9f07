# ==============================================================================
# spectra.py   Noise per sample from the noise bench's spectra
# ==============================================================================
# Runs as the noise bench's post script (python3 -m erdis.spectra) with the
# machine's Python, so it imports nothing outside the standard library.

import cmath
import math
import os
import re
import sys
from pathlib import Path

FLICKER = re.compile(r"flicker|1/f|1overf")
SHOT    = re.compile(r"_i[gb][ds]$|shot")

SLOW_PART   = "agnd"        # the analog ground is sampled in both phases
LOW_BAND_HZ = 25e3
TOLERANCE   = 1e-2          # sources against the total density

# Files that the noise bench writes into its run folder
RESET_NOISE     = "reset_noise.raw"
RESET_SUM       = "reset_sum.raw"
RESET_AC        = "reset_ac.raw"
INTEGRATE_NOISE = "integrate_noise.raw"
INTEGRATE_AC    = "integrate_ac.raw"
PARAMETERS      = "noise_parameters.raw"

# Turn of the two-sample weight over one grid interval, in radians, up to
# which the weight is taken at the grid points. Past it the weight turns too
# fast, and its oscillating part is integrated in closed form.
RESOLVED_RAD = 0.5


class SpectraError(ValueError):
    pass


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and columns of an ASCII raw file with one plot; complex values as complex."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpectraError(f"{path}: cannot read: {error}") from None
    head, found, body = text.partition("Values:\n")
    if not found:
        raise SpectraError(f"{path}: not an ASCII raw file (no Values section)")
    names, points, count, complex_values = [], None, None, False
    for line in head.splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("Flags:"):
            complex_values = "complex" in line
        elif line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) < 4:
                raise SpectraError(f"{path}: unreadable variable line: {line.strip()}")
            names.append(fields[2])
    if points is None or count is None or count != len(names) or not names:
        raise SpectraError(f"{path}: the header does not list its variables")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise SpectraError(f"{path}: {len(tokens)} values where {points} points of {count} were expected")
    columns = [[] for _ in names]
    position = 0
    for _ in range(points):
        position += 1
        for values in columns:
            values.append(number(tokens[position], complex_values, path))
            position += 1
    return names, columns


def number(token, complex_values, path):
    try:
        if complex_values:
            real, imaginary = token.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
    except ValueError:
        raise SpectraError(f"{path}: unreadable value '{token}'") from None
    if not cmath.isfinite(value):
        raise SpectraError(f"{path}: a value is not finite ('{token}')")
    return value


def column(names, columns, name, path=""):
    if name not in names:
        raise SpectraError(f"{path}: no vector {name}")
    return columns[names.index(name)]


# ------------------------------------------------------------------------------
# Sources of a noise listing
# ------------------------------------------------------------------------------

def kind(name):
    if FLICKER.search(name):
        return "flicker"
    if SHOT.search(name):
        return "shot"
    return "thermal"


def part(name):
    """The integrator part that a source lies in, or 'bench' outside the block."""
    path = name[len("onoise_"):].split(".")
    if len(path) > 2 and path[1] == "xdut":
        return path[2][1:] if path[2].startswith("x") else path[2]
    return "bench"


def is_slow(name):
    return part(name) == SLOW_PART or kind(name) == "flicker"


def sources(names, columns, path=""):
    """Power density of every noise source, V^2/Hz, checked against the total.

    ngspice lists a total for each device beside its sources; a name that
    prefixes another name is such a total and is left out. Two sources can
    share a name (the PSP flicker label is listed twice), so each is kept.
    """
    total = [value ** 2 for value in column(names, columns, "onoise_spectrum", path)]
    listed = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not listed:
        raise SpectraError(f"{path}: the listing holds no noise sources")
    prefixes = {name for name in listed for other in listed if other.startswith(name + "_")}
    entries = [(name, [value ** 2 for value in columns[index]])
               for index, name in enumerate(names) if name in listed and name not in prefixes]
    for point, expected in enumerate(total):
        summed = sum(density[point] for _, density in entries)
        if abs(summed - expected) > TOLERANCE * expected:
            raise SpectraError(f"{path}: the sources add up to {summed:.4g} V^2/Hz against the total "
                               f"{expected:.4g} at point {point}")
    return total, entries


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def band_power(frequency, density, low=None, high=None):
    """Integral of a power density over frequency, V^2.

    Between two points the density is taken as a power law, which is exact
    for white, 1/f and 1/f^2 spectra; where a value is not positive the
    interval is integrated by the trapezoid rule.
    """
    check_grid(frequency, density)
    power = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        s1, s2 = density[index], density[index + 1]
        f1, f2, s1, s2 = clipped(f1, f2, s1, s2, low, high)
        if f2 <= f1:
            continue
        if s1 > 0 and s2 > 0 and s1 != s2:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                power += s1 * f1 * math.log(f2 / f1)
            else:
                power += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
        else:
            power += 0.5 * (s1 + s2) * (f2 - f1)
    return power


def clipped(f1, f2, s1, s2, low, high):
    """An interval cut to [low, high], with its end densities interpolated linearly."""
    def at(frequency):
        return s1 + (s2 - s1) * (frequency - f1) / (f2 - f1)
    if low is not None and f1 < low < f2:
        f1, s1 = low, at(low)
    if high is not None and f1 < high < f2:
        f2, s2 = high, at(high)
    if (low is not None and f2 <= low) or (high is not None and f1 >= high):
        return f1, f1, s1, s1
    return f1, f2, s1, s2


def check_grid(frequency, *values):
    if len(frequency) < 2:
        raise SpectraError("a spectrum needs at least two points")
    if any(f2 <= f1 for f1, f2 in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise SpectraError("the frequencies must be positive and rising")
    for value in values:
        if len(value) != len(frequency):
            raise SpectraError("a spectrum and its frequencies differ in length")


def two_sample_weight(frequency, h_integrate, h_reset, delay_s):
    """|H_int - H_rst exp(-j 2 pi f dt)|^2 at one frequency."""
    return abs(h_integrate - h_reset * cmath.exp(-2j * math.pi * frequency * delay_s)) ** 2


def weighted_power(frequency, density, h_integrate, h_reset, delay_s, high=None):
    """Power of a source sampled in both phases, dt apart, V^2.

    density is the source referred to the node whose transfers to the two
    samples are h_integrate and h_reset. Where the weight turns slowly
    against the grid it is taken at each point and integrated in log f.
    Elsewhere |a|^2 + |b|^2 is integrated with linear interpolation and the
    cross term 2 Re(a b* exp(j w f)) in closed form over each interval, with
    a b* density interpolated linearly.
    """
    check_grid(frequency, density, h_integrate, h_reset)
    omega = 2 * math.pi * delay_s
    power = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        if high is not None and f1 >= high:
            break
        points = [(f1, density[index], h_integrate[index], h_reset[index]),
                  (f2, density[index + 1], h_integrate[index + 1], h_reset[index + 1])]
        if high is not None and f2 > high:
            fraction = (high - f1) / (f2 - f1)
            points[1] = (high, *(start + (end - start) * fraction
                                 for start, end in zip(points[0][1:], points[1][1:])))
            f2 = high
        width = f2 - f1
        if omega * width <= RESOLVED_RAD:
            values = [s * two_sample_weight(f, a, b, delay_s) * f for f, s, a, b in points]
            power += 0.5 * (values[0] + values[1]) * math.log(f2 / f1)
            continue
        (_, s1, a1, b1), (_, s2, a2, b2) = points
        power += 0.5 * (s1 * (abs(a1) ** 2 + abs(b1) ** 2) + s2 * (abs(a2) ** 2 + abs(b2) ** 2)) * width
        g1, g2 = s1 * a1 * b1.conjugate(), s2 * a2 * b2.conjugate()
        power -= 2 * oscillating(g1, g2, f1, width, omega).real
    return power


def oscillating(g1, g2, start, width, omega):
    """Integral of g(f) exp(j omega f) over [start, start + width], g linear from g1 to g2."""
    turn = cmath.exp(1j * omega * width)
    first = (turn - 1) / (1j * omega)
    second = turn * (width / (1j * omega) + 1 / omega ** 2) - 1 / omega ** 2
    return cmath.exp(1j * omega * start) * (g1 * first + (g2 - g1) / width * second)


# ------------------------------------------------------------------------------
# Noise per sample
# ------------------------------------------------------------------------------

def parameters(folder):
    names, columns = read_raw(Path(folder) / PARAMETERS)
    values = {}
    for name, key in (("v(cf_value)", "cf_f"), ("v(vs_value)", "vs_v"), ("v(dt_value)", "dt_s"),
                      ("v(ctotal_value)", "ctotal_f")):
        value = column(names, columns, name, PARAMETERS)[0]
        if not value > 0:
            raise SpectraError(f"{folder}: {name} is not positive")
        values[key] = value
    return values


def transfer(folder, filename, output):
    names, columns = read_raw(Path(folder) / filename)
    frequency = [value.real for value in column(names, columns, "frequency", filename)]
    out = column(names, columns, output, filename)
    node = column(names, columns, "v(agnd)", filename)
    if any(value == 0 for value in node):
        raise SpectraError(f"{folder}/{filename}: the analog ground does not move under its test current")
    return frequency, [o / a for o, a in zip(out, node)]


def static_run(folder, filename):
    names, columns = read_raw(Path(folder) / filename)
    frequency = column(names, columns, "frequency", filename)
    total, entries = sources(names, columns, filename)
    return frequency, total, entries


def same_grid(first, second, what):
    if len(first) != len(second) or any(abs(a - b) > 1e-6 * a for a, b in zip(first, second)):
        raise SpectraError(f"{what}: the runs do not share one frequency grid")


def summed(entries, keep, length):
    density = [0.0] * length
    for name, values in entries:
        if keep(name):
            density = [a + b for a, b in zip(density, values)]
    return density


def noise(folder):
    """Every term of the noise per sample, in V^2 at OUT, and the referral to fF."""
    folder = Path(folder)
    values = parameters(folder)
    frequency, reset_total, reset_entries = static_run(folder, RESET_NOISE)
    grid, integrate_total, integrate_entries = static_run(folder, INTEGRATE_NOISE)
    same_grid(frequency, grid, folder)
    grid, h_reset = transfer(folder, RESET_AC, "v(vq)")
    same_grid(frequency, grid, folder)
    grid, h_integrate = transfer(folder, INTEGRATE_AC, "v(out)")
    same_grid(frequency, grid, folder)
    names, columns = read_raw(folder / RESET_SUM)
    same_grid(frequency, column(names, columns, "frequency", RESET_SUM), folder)
    sum_density = [value ** 2 for value in column(names, columns, "onoise_spectrum", RESET_SUM)]
    length = len(frequency)

    terms = {}
    for phase, total, entries in (("reset", reset_total, reset_entries),
                                  ("integrate", integrate_total, integrate_entries)):
        slow = summed(entries, is_slow, length)
        white = [a - b for a, b in zip(total, slow)]
        terms[phase] = band_power(frequency, white)
        for name in sorted({part(name) for name, _ in entries} - {SLOW_PART}):
            density = summed(entries, lambda source, name=name: part(source) == name and not is_slow(source),
                             length)
            terms[f"{phase}_{name}"] = band_power(frequency, density)
            terms[f"{phase}_{name}_thermal"] = band_power(frequency, summed(
                entries, lambda source, name=name: part(source) == name and kind(source) == "thermal",
                length))

    # Both-phase sources are referred to AGND through the reset transfer,
    # where they enter the OTA with the analog ground.
    gain = [abs(h) ** 2 for h in h_reset]
    for label, keep in (("agnd", lambda name: part(name) == SLOW_PART),
                        ("flicker", lambda name: part(name) != SLOW_PART and kind(name) == "flicker")):
        referred = [s / g for s, g in zip(summed(reset_entries, keep, length), gain)]
        terms[label] = weighted_power(frequency, referred, h_integrate, h_reset, values["dt_s"])
        terms[f"{label}_low"] = weighted_power(frequency, referred, h_integrate, h_reset, values["dt_s"],
                                               high=LOW_BAND_HZ)
    terms["sum_unweighted"] = band_power(frequency, sum_density) * (values["ctotal_f"] / values["cf_f"]) ** 2
    return terms, values


def femtofarads(power_v2, values):
    return math.sqrt(max(power_v2, 0.0)) * values["cf_f"] / values["vs_v"] * 1e15


def figures(folder):
    terms, values = noise(folder)
    total = terms["reset"] + terms["integrate"] + terms["agnd"] + terms["flicker"]
    result = {"input_ff": femtofarads(total, values),
              "reset_ff": femtofarads(terms["reset"], values),
              "integrate_ff": femtofarads(terms["integrate"], values),
              "agnd_ff": femtofarads(terms["agnd"], values),
              "flicker_ff": femtofarads(terms["flicker"], values),
              "low_band_ff": femtofarads(terms["agnd_low"] + terms["flicker_low"], values),
              "reset_unweighted_ff": femtofarads(terms["sum_unweighted"], values)}
    for name, power in terms.items():
        phase, _, rest = name.partition("_")
        if phase in ("reset", "integrate") and rest and not rest.endswith("thermal"):
            result[f"{name}_ff"] = femtofarads(power, values)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("spectra: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except SpectraError as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
