import math
import numbers
from pathlib import Path

import numpy as np

from measure import MeasureError, read_params

BOLTZMANN = 1.380649e-23
BAND = (20.0, 4000.0)
OSR = 128
MIN_BAND_POINTS = 8
MIN_FLAT_POINTS = 3
FLAT_START = 10 * BAND[1]       # flat part searched from a decade above the band
MIN_ALIASES = 50
TAIL_LIMIT = 0.05
SUM_TOLERANCE = 1e-3

# GENERATOR NAMES AND CLASSES
MOS_GENERATORS = {"id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb"}
RESISTOR_GENERATORS = {"thermal", "1overf"}
REFERRALS = ("sampled", "vground")
COUNTED = ("opamp", "switch", "reference")


def ktc_v2(capacitance, temp_c, osr=OSR):
    """Sampled kT/C of a differential integrator, two phases, in band."""
    _require_positive(capacitance=capacitance, osr=osr, kelvin=temp_c + 273.15)
    return 4 * BOLTZMANN * (temp_c + 273.15) / (capacitance * osr)


def band_integral(freq, density_v2, low=BAND[0], high=BAND[1]):
    """Integral of a density over [low, high], power law between points.

    Each segment is integrated as S_i (f/f_i)^alpha, which is exact for a flat and
    for a 1/f density on any grid.
    """
    freq, density_v2 = _check_density(freq, density_v2, positive=True)
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(f"density spans {freq[0]:g} Hz to {freq[-1]:g} Hz, not {low:g} Hz to {high:g} Hz")
    inside = (freq > low) & (freq < high)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points between {low:g} Hz and {high:g} Hz")
    return float(power_between(freq, density_v2, low, high)[0])


def white_level(freq, density_v2, fu):
    """Flat part of the density, its lowest value between FLAT_START and fu.

    Leftover flicker and the rise toward fu both add to the density, so the
    minimum lies closest to the flat part and errs high.
    """
    freq, density_v2 = _check_density(freq, density_v2, positive=True)
    window = (freq >= FLAT_START) & (freq <= fu)
    if np.count_nonzero(window) < MIN_FLAT_POINTS:
        raise MeasureError(f"{np.count_nonzero(window)} points between {FLAT_START:g} Hz and fu {fu:g} Hz")
    return float(np.min(density_v2[window]))


def in_band_gain(a1, frequency, fs):
    """Gain of a delaying integrator a1 z^-1/(1 - z^-1) at `frequency`."""
    _require_positive(a1=a1, frequency=frequency, fs=fs)
    if frequency >= fs / 2:
        raise MeasureError("frequency must lie below fs/2")
    return a1 / abs(2 * math.sin(math.pi * frequency / fs))


# GENERATORS OF A .NOISE RUN


def read_raw(path):
    """Scale and vectors of an ngspice ASCII rawfile holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()

    header = {}
    number = 0
    while number < len(lines) and lines[number].strip() != "Variables:":
        key, _, value = lines[number].partition(":")
        header[key.strip()] = value.strip()
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: no variables")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None

    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: unparsed variable line {line.strip()!r}")
        names.append(fields[1])
    number += 1 + count
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise MeasureError(f"{path}: no values after {count} variables")

    fields = " ".join(lines[number + 1:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    if names[0] != "frequency":
        raise MeasureError(f"{path}: scale {names[0]!r}, expected frequency")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index}


def generators(vectors):
    """(device, kind, density in V/rtHz) of every generator in a noise plot's vectors.

    MOS generators are named onoise.m.DEVICE.GEN and resistor generators onoise_DEVICE_GEN.
    Device totals are skipped. Their squares must add up to onoise_spectrum's, so a generator
    of a kind not known here fails the check instead of being lost.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no onoise_spectrum among the vectors")
    found = []
    for name, density in vectors.items():
        if name.startswith("onoise."):
            device, _, suffix = name[len("onoise."):].rpartition(".")
            known = MOS_GENERATORS
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            device, _, suffix = name[len("onoise_"):].rpartition("_")
            known = RESISTOR_GENERATORS
        else:
            continue
        if not device or suffix not in known:
            continue
        if device[1:2] == ".":
            device = device[2:]
        if np.any(density < 0):
            raise MeasureError(f"{name}: negative density")
        found.append((device, "flicker" if suffix == "1overf" else "thermal", density))
    if not found:
        raise MeasureError("no noise generators among the vectors; was the summary option given?")

    total = np.sum([density ** 2 for _, _, density in found], axis=0)
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(total - spectrum) > SUM_TOLERANCE * spectrum):
        worst = np.max(np.abs(total / spectrum - 1))
        raise MeasureError(f"the generators add up to the output density within {worst:.2%} only")
    return found


def read_classes(path):
    """(path, term, referral) lines of a class file, as (components, term, referral)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    classes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 3 or fields[1] not in REFERRALS:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}")
        term, referral = fields[:2]
        for device in fields[2:]:
            key = tuple(device.split("."))
            if key in classes:
                raise MeasureError(f"{path}:{number}: {device} classed twice")
            classes[key] = (term, referral)
    if not classes:
        raise MeasureError(f"{path}: no classes")
    return classes


def class_of(device, classes):
    """(term, referral) of the longest class path that the device's path starts with."""
    parts = tuple(device.split("."))
    for length in range(len(parts), 0, -1):
        if parts[:length] in classes:
            return classes[parts[:length]]
    raise MeasureError(f"generator of {device} belongs to no class")


# IN-BAND POWER


def power_between(freq, density_v2, low, high):
    """Integral of a density from each low to each high, power law between points, zero taken linearly."""
    freq, density_v2 = np.asarray(freq, dtype=float), np.asarray(density_v2, dtype=float)
    low, high = np.atleast_1d(np.asarray(low, dtype=float)), np.atleast_1d(np.asarray(high, dtype=float))
    if np.any(low < freq[0]) or np.any(high > freq[-1]) or np.any(high < low):
        raise MeasureError(f"an interval lies outside {freq[0]:g} Hz to {freq[-1]:g} Hz")

    whole = _segment_power(freq[:-1], freq[1:], density_v2[:-1], density_v2[1:], freq[1:])
    segments = np.concatenate([[0.0], np.cumsum(whole)])

    def cumulative(x):
        index = np.clip(np.searchsorted(freq, x, side="right") - 1, 0, freq.size - 2)
        return segments[index] + _segment_power(freq[index], freq[index + 1], density_v2[index],
                                                density_v2[index + 1], x)

    return cumulative(high) - cumulative(low)


def _segment_power(start, stop, first, last, x):
    """Power from start to x of segments running from (start, first) to (stop, last)."""
    with np.errstate(divide="ignore", invalid="ignore"):
        alpha = np.log(last / first) / np.log(stop / start)
        ratio = x / start
        near_inverse = np.abs(alpha + 1) < 1e-9
        power = np.where(near_inverse, first * start * np.log(ratio),
                         first * start * (ratio ** (alpha + 1) - 1) / (alpha + 1))
    linear = first * (x - start) + (last - first) / (stop - start) * (x - start) ** 2 / 2
    return np.where((first > 0) & (last > 0), power, linear)


def folded_band_power(freq, density_v2, fs, band=BAND):
    """In-band power of a density sampled once a cycle at fs, every alias in the sweep included.

    Above the sweep the density is carried on as f^-2, and that tail must stay under TAIL_LIMIT
    of the result, so a sweep that stops before the network has cut the density off fails.
    """
    freq, density_v2 = _check_density(freq, density_v2)
    low, high = band
    _require_positive(fs=fs)
    if high >= fs / 2 or freq[0] > low:
        raise MeasureError(f"the sweep from {freq[0]:g} Hz misses the band or the band reaches fs/2")
    aliases = np.arange(1, int((freq[-1] - high) // fs) + 1) * fs
    if aliases.size < MIN_ALIASES:
        raise MeasureError(f"the sweep to {freq[-1]:g} Hz holds {aliases.size} multiples of fs")
    power = float(np.sum(power_between(freq, density_v2, low, high)))
    power += float(np.sum(power_between(freq, density_v2, aliases - high, aliases - low)))
    power += float(np.sum(power_between(freq, density_v2, aliases + low, aliases + high)))

    tail = density_v2[-1] * freq[-1] * 2 * (high - low) / fs
    if tail > TAIL_LIMIT * (power + tail):
        raise MeasureError(f"the density at {freq[-1]:g} Hz leaves {tail / (power + tail):.1%} beyond the sweep")
    return power + tail


def charge_band_power(freq, output_v2, ci, cs, fs, band=BAND):
    """In-band input power of a current into a virtual ground, from its density at the outputs.

    The current integrates on Ci, so it is i = 2 pi f Ci v at the outputs, and each cycle moves
    i/fs of charge, which the input would move through Cs.
    """
    freq, output_v2 = _check_density(freq, output_v2)
    _require_positive(ci=ci, cs=cs, fs=fs)
    inside = (freq > band[0]) & (freq < band[1])
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points between {band[0]:g} Hz and {band[1]:g} Hz")
    input_v2 = output_v2 * (2 * math.pi * freq * ci / (fs * cs)) ** 2
    return float(power_between(freq, input_v2, *band)[0])


def split(sampled, output, classes, *, ci, cs, fs):
    """In-band input power of each (term, kind), V^2.

    sampled and output are (frequency, vectors) of the runs read across Cs1 and at the outputs.
    A generator is taken from the run its referral names.
    """
    groups = {}
    for referral, (freq, vectors) in (("sampled", sampled), ("vground", output)):
        for device, kind, density in generators(vectors):
            term, wanted = class_of(device, classes)
            if wanted != referral:
                continue
            key = (term, kind, referral)
            groups[key] = groups.get(key, 0.0) + density ** 2

    powers = {}
    for (term, kind, referral), density_v2 in groups.items():
        freq = sampled[0] if referral == "sampled" else output[0]
        if referral == "sampled":
            power = folded_band_power(freq, density_v2, fs)
        else:
            power = charge_band_power(freq, density_v2, ci, cs, fs)
        powers[(term, kind)] = powers.get((term, kind), 0.0) + power
    return powers


def estimate(*, sampled, output, classes, fu1, fu2, cs1, ci1, cs2, ci2, fs, temp_c, osr=OSR):
    """Input-referred noise terms and total in uVrms.

    The op-amp's thermal and flicker noise are read across Cs1 and folded at fs, the switch term is
    charge per cycle, and the reference is read across Cs1 like the op-amp. Op-amp noise reaches the
    input 1:1, because each cycle moves Cs1 (vin - vref + vn). int2 takes int1's op-amp terms, its
    thermal part over its own fu, and its terms are divided by int1's gain at the band edge.
    """
    _require_positive(cs1=cs1, ci1=ci1, cs2=cs2, ci2=ci2, fs=fs)
    if not isinstance(temp_c, numbers.Real) or not math.isfinite(temp_c):
        raise MeasureError("temp_c must be a finite number")
    for name, value, low, high in (("cs1", cs1, 10e-15, 1e-9), ("ci1", ci1, 10e-15, 1e-9),
                                   ("cs2", cs2, 10e-15, 1e-9), ("ci2", ci2, 10e-15, 1e-9),
                                   ("fu1", fu1, 10e3, 10e9), ("fu2", fu2, 10e3, 10e9),
                                   ("fs", fs, 10e3, 10e9)):
        _check_range(name, value, low, high)

    powers = split(sampled, output, classes, ci=ci1, cs=cs1, fs=fs)
    for key in (("opamp", "thermal"), ("opamp", "flicker")):
        if key not in powers:
            raise MeasureError(f"no {key[1]} generator of the {key[0]} class")

    def term(name):
        return powers.get((name, "thermal"), 0.0) + powers.get((name, "flicker"), 0.0)

    white1 = powers[("opamp", "thermal")]
    flicker1 = powers[("opamp", "flicker")]
    gain = in_band_gain(cs1 / ci1, BAND[1], fs)
    int2 = (ktc_v2(cs2, temp_c, osr) + flicker1 + white1 * fu2 / fu1) / gain ** 2

    terms = {
        "ktc1": math.sqrt(ktc_v2(cs1, temp_c, osr)) * 1e6,
        "flicker1": math.sqrt(flicker1) * 1e6,
        "white1": math.sqrt(white1) * 1e6,
        "switch1": math.sqrt(term("switch")) * 1e6,
        "reference": math.sqrt(term("reference")) * 1e6,
        "int2": math.sqrt(int2) * 1e6,
    }
    terms["input"] = math.sqrt(sum(value ** 2 for value in terms.values()))

    # reported beside the estimate, never added to it
    terms["network1"] = math.sqrt(term("network")) * 1e6
    terms["bench1"] = math.sqrt(term("bench")) * 1e6
    unknown = {name for name, _ in powers} - set(COUNTED) - {"network", "bench"}
    if unknown:
        raise MeasureError(f"class terms {', '.join(sorted(unknown))} are neither counted nor reported")
    return terms


def model_noise(folder, fu1, fs, osr=OSR):
    """White density (V^2/Hz) and flicker coefficient (V^2, S = K/f) for the behavioural model.

    Both come from the split of the first integrator's noise run in `folder`. The white density is
    the one that, folded over pi/2 fu1, gives the sampled op-amp thermal term, and the flicker
    coefficient spreads the op-amp flicker term as 1/f over the band.
    """
    folder = Path(folder)
    _require_positive(fu1=fu1, fs=fs, osr=osr)
    params = read_params(folder / "params.txt", ("cs1_f", "ci1_f"))
    powers = split(read_raw(folder / "sampled.raw"), read_raw(folder / "output.raw"),
                   read_classes(folder / "classes.txt"), ci=params["ci1_f"], cs=params["cs1_f"], fs=fs)
    white = powers.get(("opamp", "thermal"))
    flicker = powers.get(("opamp", "flicker"))
    if white is None or flicker is None:
        raise MeasureError(f"{folder}: no op-amp generators")
    return white * osr / (math.pi / 2 * fu1), flicker / math.log(BAND[1] / BAND[0])


def _check_density(freq, density_v2, positive=False):
    freq = np.asarray(freq, dtype=float)
    density_v2 = np.asarray(density_v2, dtype=float)
    if freq.ndim != 1 or freq.shape != density_v2.shape or freq.size < 2:
        raise MeasureError("frequency and density must be matching arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density_v2))):
        raise MeasureError("density holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if positive and np.any(density_v2 <= 0):
        raise MeasureError("density must be positive")
    if np.any(density_v2 < 0):
        raise MeasureError("density must not be negative")
    return freq, density_v2


def _require_positive(**values):
    for name, value in values.items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be a positive number, got {value!r}")


def _check_range(name, value, low, high):
    _require_positive(**{name: value})
    if not low <= value <= high:
        raise MeasureError(f"{name} = {value:g} lies outside {low:g} to {high:g}; check its unit")
