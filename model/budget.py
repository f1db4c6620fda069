import math
from dataclasses import dataclass, replace

import numpy as np

from model import kit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON0 = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.7 * EPSILON0

# CONDITIONS
TEMP_C = 70.0
FS = 1.024e6
OSR = 128
BAND = (20.0, 4000.0)
FULL_SCALE = 0.5                # differential peak, V
SIGNAL_DBFS = -6.0
THERMAL_LIMIT_UV = 30.0
NOISE_TARGET_UV = 24.0          # 20 % under the limit
NOISE_AIM_UV = 20.0             # room for the 78 dB stretch
SNDR_LIMIT_DB = 72.0

# CORNERS OF THE NOISE ROW, PROCESS AND MIM
CORNERS = {"tt": ("tt", "nom"), "slow_cold": ("ss", "high"), "fast_hot": ("ff", "low")}

# ALLOWANCES, uVrms
KTC1_ALLOWANCE = 12.5
WHITE1_ALLOWANCE = 14.0         # the aim less kT/C, flicker and int2 at fast_hot

# LOOP
A1 = 0.5                        # Cs1/Ci1
A2 = 0.5                        # Cs2/Ci2
CS2_OVER_CS1 = 0.25
CP = 0.5e-12                    # virtual ground parasitic, pair gates included
CAP_STEP = 0.25e-12
FU_FLOOR = 6.0e6                # 20 % over the 5 MHz row
INT2_FU_RATIO = 0.4 / 0.57      # int2's beta over int1's, as the noise deck scales fu

# OP-AMP
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
TAIL = 24e-6                    # 12 units of 2 uA
PAIR_FINGERS = 4                # a side
PAIR_WIDTH = 25.0               # um, each finger
PAIR_LENGTH = 1.0
LOAD_UNITS = 3                  # a side, and two more in the cmfb diode
MILLER_UNITS = 3
X_NODE_SLOW_COLD = 0.27         # V, set by the output PMOS at 1.4 V (loop deck's .op)
HEADROOM = 0.1                  # V beyond saturation
HEADROOM_GUARD = 0.01           # the model's vdsat is within 5 %
LOAD_STEP = 0.5                 # um, drawing grid of the load search
PAIR_STEP = 2.5                 # um
MILLER_STEP = 0.5               # um
SIZING_ROUNDS = 8

# INVERSION MODEL
# Long-channel BSIM4 in saturation, Id = W ueff Cox Vgsteff (Vgsteff + 2 vt) / (2 Abulk L). The
# constants were fitted, per type, to a sweep of single diode-connected kit devices at 70 C (nfet
# 2 to 16 um wide and 2 to 8 um long at 3 to 5 uA, pfet 10 to 50 um wide and 0.5 to 2 um long at
# 1 to 4 uA, signoff sim at tt and fast_hot, schematic). They give gm/Id and vdsat within 5 % and
# are the same at both process corners, since the corners move only the threshold.
SLOPE = {"n": 1.66, "p": 2.34}             # weak-inversion gm/Id is 1/(n vt)
ABULK = {"n": 1.26, "p": 1.26}
MOBILITY = {"n": 0.0288, "p": 0.00871}     # ueff at 70 C, m^2/Vs
MOBILITY_EXPONENT = {"n": -1.62, "p": -1.01}  # ueff against kelvin, the sweep again at slow_cold, 0 C
BODY_RATIO = {"n": 0.24, "p": 0.28}        # gmbs/gm

# OFF TOP-PLATE SWITCH
# In p2 the p1 top-plate switch is off between a virtual ground and vss. Its channel noise current
# is charge per cycle, referred to the input through 1/(fs Cs1). The current density, A^2/Hz at
# 70 C, comes from a per-generator .noise summary of a copy of the noise deck (signoff sim at each
# corner, schematic).
SWITCH_CURRENT = {"tt": 2.74e-32, "slow_cold": 2.35e-33, "fast_hot": 3.06e-31}

# SAMPLED WHITE NOISE
# The noise bench folds the op-amp's thermal noise across Cs1 over all frequencies. Above fu the
# density rises (the output stage, the battery and the CMFB), so the sampled term exceeds the first
# stage's density folded over pi/2 fu. The budget scales that by the ratio the bench gives for the
# drawn op-amp at each corner (3 x 17.5 um, extracted, signoff sim), and takes the ratio as fixed
# when Cc moves, which errs high for a smaller Cc because only the first stage's part grows with fu.
WHITE_EXCESS = {"tt": 1.83, "slow_cold": 1.80, "fast_hot": 1.81}

# OUTPUT STAGE
PHASE_MARGIN_DEG = 65.0
OUTPUT_GM_OVER_ID = 10.0        # each output device near VSG 1.0 to 1.15 V
X_NODE_CAP = 0.3e-12
OUTPUT_WIRE_CAP = 0.1e-12
IQ_WINDOW = 0.25
IQ_DRAWN = 15e-6                # output-stage Iq a side


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def ktc_v2(capacitance, temp_c, osr):
    """Sampled kT/C of a differential two-phase integrator, in band."""
    if capacitance <= 0 or osr <= 0:
        raise ValueError("capacitance and OSR must be positive")
    return 4 * BOLTZMANN * kelvin(temp_c) / (capacitance * osr)


def folded_white_v2(density_v2, fu, osr):
    """White op-amp noise sampled by a loop of unity-gain frequency fu."""
    if density_v2 < 0 or fu <= 0 or osr <= 0:
        raise ValueError("density must be non-negative, fu and OSR positive")
    return density_v2 * (math.pi / 2) * fu / osr


def band_power_integral(exponent, band=BAND):
    """Integral of f^-exponent over the band."""
    low, high = band
    if math.isclose(exponent, 1.0):
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def in_band_gain(a1, frequency, fs):
    return a1 / abs(2 * math.sin(math.pi * frequency / fs))


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def sndr_db(signal_rms, noise_rms):
    if signal_rms <= 0 or noise_rms <= 0:
        raise ValueError("signal and noise must be positive")
    return 20 * math.log10(signal_rms / noise_rms)


def ceil_to(value, step):
    return math.ceil(value / step - 1e-9) * step


def mim_capacitance(side, cap_corner):
    """One square MIM unit of the given side in um, at the kit's MIM corner."""
    area, shrink = kit.mim_parameters(cap_corner)
    return area * (side + shrink * 1e6) ** 2


# DEVICE NOISE


@dataclass
class Point:
    """Operating point of one device in saturation."""
    current: float
    gm: float
    gmbs: float
    vgsteff: float
    vdseff: float
    abulk: float
    ueff: float


def oxide_capacitance(model):
    return model["epsrox"] * EPSILON0 / model["toxe"]


def effective_size(model, width, length):
    return (width * kit.LENGTH_UNIT - 2 * model["wint"], length * kit.LENGTH_UNIT - 2 * model["lint"])


def operating_point(model, width, length, current, temp_c):
    """Vgsteff from the long-channel current, then gm from dId/dVgsteff dVgsteff/dVgs.

    Vdseff is Vdsat, (Vgsteff + 2 vt)/Abulk.
    """
    if min(width, length, current) <= 0:
        raise ValueError("width, length and current must be positive")
    kind = model["type"]
    vt = thermal_voltage(temp_c)
    abulk = ABULK[kind]
    ueff = MOBILITY[kind] * (kelvin(temp_c) / kelvin(TEMP_C)) ** MOBILITY_EXPONENT[kind]
    weff, leff = effective_size(model, width, length)
    drive = 2 * abulk * current * leff / (weff * ueff * oxide_capacitance(model))
    vgsteff = math.sqrt(vt ** 2 + drive) - vt
    gm = (current * (2 * vgsteff + 2 * vt) / (vgsteff * (vgsteff + 2 * vt))
          * (1 - math.exp(-vgsteff / (SLOPE[kind] * vt))))
    return Point(current=current, gm=gm, gmbs=BODY_RATIO[kind] * gm, vgsteff=vgsteff,
                 vdseff=(vgsteff + 2 * vt) / abulk, abulk=abulk, ueff=ueff)


def trap_charge_density(model, temp_c):
    """BSIM4 N* = vt (Cox + Cdep0 + Cit) / q, with Cdep0 from NDEP at the model's TNOM."""
    tnom = kelvin(model["tnom"])
    vtm0 = BOLTZMANN * tnom / CHARGE
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * vtm0))
    phi = vtm0 * math.log(model["ndep"] / intrinsic) + model["phin"] + 0.4
    depletion = math.sqrt(CHARGE * SILICON_PERMITTIVITY * model["ndep"] * 1e6 / (2 * phi))
    return thermal_voltage(temp_c) / CHARGE * (oxide_capacitance(model) + depletion + model["cit"])


def flicker_current(model, point, width, length, frequency, temp_c):
    """Drain current flicker density of BSIM4 fnoimod 1, A^2/Hz, in saturation (Nl = 0).

    Ssi = q^2 kT Id ueff (NOIA ln(1 + N0/N*) + NOIB N0 + NOIC N0^2/2) / (1e10 f^EF Abulk Cox Lnoise^2)
    Swi = NOIA kT Id^2 / (1e10 f^EF W L N*^2), and the model takes Ssi Swi / (Ssi + Swi).
    Its length-modulation term is left out, which reads the pfet pair 15 % low at L = 1 um.
    """
    if model["fnoimod"] != 1:
        raise kit.KitError(f"{model['model']}: fnoimod {model['fnoimod']:g}, the budget knows 1")
    kt = BOLTZMANN * kelvin(temp_c)
    cox = oxide_capacitance(model)
    weff, leff = effective_size(model, width, length)
    lnoise = leff - 2 * model["lintnoi"]
    nstar = trap_charge_density(model, temp_c)
    n0 = cox * point.vgsteff / CHARGE
    per_hz = 1e10 * frequency ** model["ef"]
    traps = (model["noia"] * math.log(1 + n0 / nstar) + model["noib"] * n0
             + model["noic"] * n0 ** 2 / 2)
    strong = CHARGE ** 2 * kt * point.current * point.ueff * traps / (
        per_hz * point.abulk * cox * lnoise ** 2)
    weak = model["noia"] * kt * point.current ** 2 / (per_hz * weff * leff * nstar ** 2)
    return strong * weak / (strong + weak)


def thermal_current(model, point, temp_c):
    """Channel noise of BSIM4 tnoimod 1, A^2/Hz, with gds neglected beside gm + gmbs.

    Sid = 4kT Vdseff / Id (gm + gmbs)^2 (RNOIA^2 - RNOIB^2)
    """
    if model["tnoimod"] != 1:
        raise kit.KitError(f"{model['model']}: tnoimod {model['tnoimod']:g}, the budget knows 1")
    beta = model["rnoia"]
    theta = min(model["rnoib"], 0.9, 0.9 * beta)
    conductance = point.gm + point.gmbs
    return (4 * BOLTZMANN * kelvin(temp_c) * point.vdseff / point.current
            * conductance ** 2 * (beta ** 2 - theta ** 2))


# IDEAL LOOP


def ideal_loop(inputs):
    """Boser-Wooley loop, coefficients 0.5, references of +-0.5 V. Returns +-0.5 V."""
    x1 = x2 = 0.0
    out = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v = 0.5 if x2 > 0 else -0.5
        out[n] = v
        x1, x2 = x1 + 0.5 * (u - v), x2 + 0.5 * (x1 - v)
    return out


def quantization_noise_rms(points=65536, tone_bin=64, dbfs=SIGNAL_DBFS, settle=1024):
    """In-band noise of the ideal loop with a coherent tone, Hann window."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    n = np.arange(points + settle)
    inputs = amplitude * np.sin(2 * np.pi * tone_bin * n / points)
    out = ideal_loop(inputs)[settle:]

    window = np.hanning(points + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(out * window)) ** 2 * 2 / (points * np.sum(window ** 2))
    resolution = FS / points
    band_bins = np.arange(math.ceil(BAND[0] / resolution), math.floor(BAND[1] / resolution) + 1)
    noise_bins = band_bins[np.abs(band_bins - tone_bin) > 2]
    power = spectrum[noise_bins].sum() * len(band_bins) / len(noise_bins)
    return math.sqrt(power)


# OP-AMP NOISE


@dataclass
class Design:
    cs1: float = 1e-12
    tail: float = TAIL
    pair_width: float = PAIR_WIDTH
    pair_length: float = PAIR_LENGTH
    load_width: float = 6.0
    load_length: float = 6.0
    miller_side: float = 17.5   # um, each of MILLER_UNITS MIM units


def device(name, width, length, current, process, temp_c):
    model = kit.device_parameters(name, process, width, length)
    return model, operating_point(model, width, length, current, temp_c)


def opamp_noise(design, corner, temp_c=TEMP_C):
    """Pair and load densities across Cs1, both sides.

    A side's current noise reaches the pair's gates through that side's gm, and in band the loop
    puts the same voltage on the virtual ground, so v^2 = 2 (fingers Sid_pair + units Sid_load) / gm_side^2.
    """
    process, _ = CORNERS[corner]
    pair_model, pair = device(PFET, design.pair_width, design.pair_length,
                              design.tail / 2 / PAIR_FINGERS, process, temp_c)
    load_model, load = device(NFET, design.load_width, design.load_length,
                              design.tail / 2 / LOAD_UNITS, process, temp_c)
    gm_side = PAIR_FINGERS * pair.gm
    scale = 2 / gm_side ** 2

    def pair_flicker(frequency):
        return PAIR_FINGERS * flicker_current(pair_model, pair, design.pair_width, design.pair_length,
                                              frequency, temp_c)

    def load_flicker(frequency):
        return LOAD_UNITS * flicker_current(load_model, load, design.load_width, design.load_length,
                                            frequency, temp_c)

    # each part falls as f^-EF, so its band power is its 1 Hz density times the band integral
    return {
        "gm_side": gm_side,
        "flicker_pair": scale * pair_flicker(1.0) * band_power_integral(pair_model["ef"]),
        "flicker_load": scale * load_flicker(1.0) * band_power_integral(load_model["ef"]),
        "thermal": scale * (PAIR_FINGERS * thermal_current(pair_model, pair, temp_c)
                            + LOAD_UNITS * thermal_current(load_model, load, temp_c)),
    }


def loop_fu(design, gm_side, cap_corner):
    """int1's unity-gain frequency in p2, beta GBW, with the MIMs at their corner."""
    ci1 = design.cs1 / A1 * mim_scale(cap_corner)
    cs1 = design.cs1 * mim_scale(cap_corner)
    cc = MILLER_UNITS * mim_capacitance(design.miller_side, cap_corner)
    return ci1 / (ci1 + cs1 + CP) * gm_side / (2 * math.pi * cc)


def mim_scale(cap_corner):
    """Ratio of an integrator MIM at a corner to its nominal value (11.03 um units)."""
    return mim_capacitance(11.03, cap_corner) / mim_capacitance(11.03, "nom")


def switch_v2(corner, design):
    """In-band input power of the two off top-plate switches, each current as charge per cycle."""
    _, cap_corner = CORNERS[corner]
    cs1 = design.cs1 * mim_scale(cap_corner)
    return 2 * SWITCH_CURRENT[corner] * (BAND[1] - BAND[0]) / (FS * cs1) ** 2


def noise_terms(design=None, corner="tt", temp=TEMP_C):
    """Input-referred terms in uVrms, split as the noise deck splits them."""
    design = design or Design()
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    _, cap_corner = CORNERS[corner]
    opamp = opamp_noise(design, corner, temp)
    fu1 = loop_fu(design, opamp["gm_side"], cap_corner)

    flicker_v2 = opamp["flicker_pair"] + opamp["flicker_load"]
    white1_v2 = folded_white_v2(opamp["thermal"], fu1, OSR) * WHITE_EXCESS[corner]

    # int2's op-amp density is int1's, over its own fu
    cs2 = design.cs1 * CS2_OVER_CS1
    int2_v2 = (ktc_v2(cs2, temp, OSR) + flicker_v2
               + white1_v2 * INT2_FU_RATIO) / in_band_gain(A1, BAND[1], FS) ** 2

    terms = {
        "ktc1": math.sqrt(ktc_v2(design.cs1, temp, OSR)) * 1e6,
        "flicker1": math.sqrt(flicker_v2) * 1e6,
        "white1": math.sqrt(white1_v2) * 1e6,
        "switch1": math.sqrt(switch_v2(corner, design)) * 1e6,
        "int2": math.sqrt(int2_v2) * 1e6,
    }
    terms["input"] = rss(terms.values())
    terms.update(
        flicker_pair=math.sqrt(opamp["flicker_pair"]) * 1e6,
        flicker_load=math.sqrt(opamp["flicker_load"]) * 1e6,
        white_density_nv=math.sqrt(opamp["thermal"]) * 1e9,
        fu1=fu1, gm_side=opamp["gm_side"])
    return terms


# SIZING


def worst_noise(design):
    return max(noise_terms(design, corner)["input"] for corner in CORNERS)


def load_headroom(design, width, length):
    """Margin of a load beyond saturation at slow_cold, 0 C, where x sits lowest."""
    model = kit.device_parameters(NFET, "ss", width, length)
    point = operating_point(model, width, length, design.tail / 2 / LOAD_UNITS, 0.0)
    return X_NODE_SLOW_COLD - point.vdseff


def load_size(design):
    """Load unit of least gate area within the headroom rule that keeps the worst total within the aim.

    The headroom rule fixes the loads' aspect but not their area, so they take what the aim leaves
    once Cc has its white share. Eight units hang on cmc (six loads
    and the CMFB diode), so the least area also keeps the diode pole of the common-mode loop highest.
    """
    steps = np.arange(1.0, 12.0 + 1e-9, LOAD_STEP)
    units = sorted((width * length, float(width), float(length)) for width in steps for length in steps)
    for _, width, length in units:
        if load_headroom(design, width, length) < HEADROOM + HEADROOM_GUARD:
            continue
        if worst_noise(replace(design, load_width=width, load_length=length)) <= NOISE_AIM_UV:
            return width, length
    raise ValueError("no NMOS load keeps the total within the aim and the headroom")


def miller_size(design):
    """Smallest MIM unit for the sampled white share at fast_hot whose second pole the drawn Iq can
    place, with fu over FU_FLOOR at slow_cold.

    Slew asks for the smallest Cc, so the unit is the least that noise and phase margin allow.
    """
    for side in np.arange(10.0, 30.0 + 1e-9, MILLER_STEP):
        trial = replace(design, miller_side=float(side))
        if noise_terms(trial, "fast_hot")["white1"] > WHITE1_ALLOWANCE:
            continue
        if output_stage(trial)[0] > IQ_DRAWN:
            continue
        if loop_fu_at(trial, "slow_cold", 0.0) < FU_FLOOR:
            raise ValueError(f"a {side} um Miller unit meets the white share but leaves fu under the floor")
        return float(side)
    raise ValueError("no Miller unit meets the white share")


def loop_fu_at(design, corner, temp_c):
    process, cap_corner = CORNERS[corner]
    pair_model, pair = device(PFET, design.pair_width, design.pair_length,
                              design.tail / 2 / PAIR_FINGERS, process, temp_c)
    return loop_fu(design, PAIR_FINGERS * pair.gm, cap_corner)


def output_stage(design):
    """Iq for the phase margin, the second pole placed from int1's fu at fast_hot."""
    fu1 = loop_fu_at(design, "fast_hot", TEMP_C)
    cc = MILLER_UNITS * mim_capacitance(design.miller_side, "nom")
    ci1 = design.cs1 / A1
    load_cap = design.cs1 * CS2_OVER_CS1 + OUTPUT_WIRE_CAP + ci1 * (design.cs1 + CP) / (ci1 + design.cs1 + CP)
    effective_cap = (X_NODE_CAP * cc + X_NODE_CAP * load_cap + cc * load_cap) / cc
    second_pole = fu1 / math.tan(math.radians(90 - PHASE_MARGIN_DEG))
    iq_min = 2 * math.pi * second_pole * effective_cap / (2 * OUTPUT_GM_OVER_ID)
    return iq_min, ceil_to(iq_min / (1 - IQ_WINDOW), 1e-6)


def size(start=None):
    """Cs1 from its kT/C share, then Cc and loads in turn until a round changes nothing.

    Each part's rule reads the other, so the rounds start from `start` (the drawn sizes unless
    given) and stop at the first design that repeats. The pair keeps its drawn finger, because
    read across Cs1 its gate capacitance no longer divides the input, and the worst total then
    falls with every wider finger.
    """
    cs1 = ceil_to(ktc_v2(1.0, TEMP_C, OSR) / (KTC1_ALLOWANCE * 1e-6) ** 2, CAP_STEP)
    design = replace(start or Design(), cs1=cs1, pair_width=PAIR_WIDTH)
    for _ in range(SIZING_ROUNDS):
        previous = design
        design = replace(design, miller_side=miller_size(design))
        design = replace(design, **dict(zip(("load_width", "load_length"), load_size(design))))
        if design == previous:
            break
    else:
        raise ValueError(f"the sizes still move after {SIZING_ROUNDS} rounds")
    iq_min, iq = output_stage(design)
    cc = MILLER_UNITS * mim_capacitance(design.miller_side, "nom")
    return {"design": design, "cs1": cs1, "ci1": cs1 / A1, "cs2": cs1 * CS2_OVER_CS1,
            "ci2": cs1 * CS2_OVER_CS1 / A2, "cc": cc, "tail": design.tail, "iq_min": iq_min, "iq": iq,
            "slew": design.tail / 2 / cc,
            "load_headroom": load_headroom(design, design.load_width, design.load_length),
            "worst": worst_noise(design)}


def part_sizes(design):
    cc = MILLER_UNITS * mim_capacitance(design.miller_side, "nom")
    return {
        "input pair": f"{PAIR_FINGERS} x {design.pair_width:g}/{design.pair_length:g} um a side",
        "NMOS loads": f"{LOAD_UNITS} x {design.load_width:g}/{design.load_length:g} um a side",
        "Cc": f"{MILLER_UNITS} x {design.miller_side:g} um MIM, {cc * 1e12:.2f} pF",
        "slew": f"{design.tail / 2 / cc / 1e6:.1f} V/us a side",
    }


def main():
    drawn = Design()
    sizes = size()
    design = sizes["design"]
    quantization = quantization_noise_rms() * 1e6
    signal_rms = FULL_SCALE * 10 ** (SIGNAL_DBFS / 20) / math.sqrt(2)

    print(f"Noise of the drawn op-amp at {TEMP_C:.0f} C, OSR {OSR}, {BAND[0]:.0f} Hz to {BAND[1]:.0f} Hz, "
          f"input-referred, uVrms")
    columns = list(CORNERS)
    terms = {corner: noise_terms(drawn, corner) for corner in columns}
    rows = [
        ("kT/C of int1", "ktc1"),
        ("op-amp flicker", "flicker1"),
        ("  pair", "flicker_pair"),
        ("  loads", "flicker_load"),
        ("op-amp white, sampled", "white1"),
        ("off top-plate switches", "switch1"),
        ("int2", "int2"),
        ("total", "input"),
    ]
    print(f"  {'term':<26}" + "".join(f"{corner:>11}" for corner in columns))
    for label, key in rows:
        print(f"  {label:<26}" + "".join(f"{terms[corner][key]:11.2f}" for corner in columns))
    print(f"  {'first-stage white, nV/rtHz':<26}" + "".join(f"{terms[c]['white_density_nv']:11.1f}" for c in columns))
    print(f"  {'fu of int1, MHz':<26}" + "".join(f"{terms[c]['fu1'] / 1e6:11.2f}" for c in columns))
    worst = max(terms[corner]["input"] for corner in columns)
    print(f"  worst {worst:.2f} uV against {NOISE_TARGET_UV:.0f} (aim {NOISE_AIM_UV:.0f}, limit {THERMAL_LIMIT_UV:.0f})")
    print(f"  ideal quantization {quantization:.1f} uV, SNDR at {SIGNAL_DBFS:.0f} dBFS "
          f"{sndr_db(signal_rms, rss([worst, quantization]) * 1e-6):.1f} dB, limit {SNDR_LIMIT_DB:.0f} dB")

    print("\nSizes from the budget's rules, the drawn ones in brackets where they differ")
    sized, as_drawn = part_sizes(design), part_sizes(drawn)
    parts = {name: value if value == as_drawn[name] else f"{value} (drawn {as_drawn[name]})"
             for name, value in sized.items()}
    size_rows = [
        ("Cs1, Ci1", f"{sizes['cs1'] * 1e12:.2f} pF, {sizes['ci1'] * 1e12:.2f} pF"),
        ("Cs2, Ci2", f"{sizes['cs2'] * 1e12:.2f} pF, {sizes['ci2'] * 1e12:.2f} pF"),
        ("input pair", parts["input pair"]),
        ("NMOS loads", f"{parts['NMOS loads']}, {sizes['load_headroom'] * 1e3:.0f} mV of vdsat margin at slow_cold"),
        ("Cc", parts["Cc"]),
        ("tail current", f"{sizes['tail'] * 1e6:.0f} uA, slew {parts['slew']}"),
        ("Iq", f"{sizes['iq'] * 1e6:.0f} uA a side ({sizes['iq_min'] * 1e6:.1f} uA for the second pole)"),
        ("worst total", f"{sizes['worst']:.2f} uV"),
    ]
    for name, value in size_rows:
        print(f"  {name:<24}{value}")


if __name__ == "__main__":
    main()
