import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 1.024e6
FULL_SCALE = 0.5                # differential reference vrefp - vrefn, V
COEFFICIENT = 0.5               # a1 = b1 = a2 = b2 = Cs/Ci
BAND = (20.0, 4000.0)

# Ratio accuracy of integrated capacitors with matching techniques, better than 1 %: the thesis on
# low-voltage class-AB stages and a band-pass sigma-delta modulator (translated title), chapter 4,
# section 4.3.2, coefficient sensitivity. It is taken here as the sigma of each capacitor.
CAPACITOR_SIGMA = 0.01


@dataclass(frozen=True)
class Integrator:
    cs: float                           # sampling capacitor, F
    ci: float                           # integrating capacitor, F
    gain_db: float = math.inf           # op-amp DC gain in this integrator
    fu_hz: float = math.inf             # loop unity-gain frequency in the integration phase
    slew_pos: float = math.inf          # differential V/s, rising and falling output
    slew_neg: float = math.inf
    window_s: float = 440e-9            # integration window, p2d rising to p2 falling
    swing: float = math.inf             # differential output peak, V
    tail_share: float = 0.0             # share of each step that settles with tail_tau_s
    tail_tau_s: float = 0.0


@dataclass(frozen=True)
class Parameters:
    int1: Integrator = Integrator(cs=1e-12, ci=2e-12)
    int2: Integrator = Integrator(cs=0.25e-12, ci=0.5e-12)
    temp_c: float = 27.0
    kt_noise: bool = True
    white_v2_hz: float = 0.0            # op-amp input white density, V^2/Hz
    flicker_v2: float = 0.0             # op-amp flicker, S(f) = flicker_v2 / f
    comparator_offset: float = 0.0      # trip point at the second integrator's output, V
    comparator_hysteresis: float = 0.0  # upward trip point less the downward one, V
    capacitor_sigma: float = 0.0
    fs: float = FS
    vref: float = FULL_SCALE

    @staticmethod
    def ideal():
        return Parameters(kt_noise=False)


@dataclass
class Run:
    bits: np.ndarray                    # 1 where the input is read positive
    v1: np.ndarray                      # integrator outputs at the start of each cycle
    v2: np.ndarray


def settle(start, step, stage):
    """Output at the end of the integration window for a wanted step.

    Slewing at the direction's slew rate until the remaining error is slew x tau, then a
    single-pole exponential with tau = 1 / (2 pi fu). A share of the step settles with the slow
    tail's own time constant from the start of the window.
    """
    return start + step - step_error(step, stage, stage.window_s)


def step_error(step, stage, window):
    """Part of a wanted step still missing `window` after the integration phase starts."""
    tail = 0.0
    if stage.tail_share and stage.tail_tau_s > 0:
        tail = step * stage.tail_share * math.exp(-window / stage.tail_tau_s)
    if math.isinf(stage.fu_hz):
        return tail
    tau = 1.0 / (2 * math.pi * stage.fu_hz)
    slew = stage.slew_pos if step > 0 else stage.slew_neg
    size = abs(step)
    if size <= slew * tau:
        return step * math.exp(-window / tau) + tail
    slewing = size / slew - tau
    sign = 1.0 if step > 0 else -1.0
    if slewing >= window:
        return step - sign * slew * window
    return sign * slew * tau * math.exp(-(window - slewing) / tau) + tail


def clip(value, swing):
    return min(max(value, -swing), swing)


def leak_and_gain(stage, coefficient):
    """Pole and gain of a delaying integrator whose op-amp has a finite DC gain."""
    if math.isinf(stage.gain_db):
        return 1.0, coefficient
    inverse = 10 ** (-stage.gain_db / 20)
    pole = (1 + inverse) / (1 + (1 + coefficient) * inverse)
    return pole, coefficient / (1 + (1 + coefficient) * inverse)


def flicker_sequence(count, density, fs, rng):
    """Seeded noise of one-sided density `density / f` from bin 1 of a count-point record."""
    if density <= 0:
        return np.zeros(count)
    length = 1 << (int(count) - 1).bit_length()
    freq = np.fft.rfftfreq(length, 1 / fs)
    amplitude = np.zeros(freq.size)
    amplitude[1:] = np.sqrt(density / freq[1:] * fs * length / 2)
    spectrum = amplitude * (rng.standard_normal(freq.size) + 1j * rng.standard_normal(freq.size)) / math.sqrt(2)
    spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum, length)[:count]


def simulate(vin, params=None, seed=0, state=(0.0, 0.0, 0)):
    """Bitstream of the loop for differential input samples `vin`, one a cycle.

    Cycle n: the comparator decides on v2[n] at the start of p1, both integrators sample in p1
    and integrate in p2 against the DAC level of that bit, so
        v1[n+1] = p1 v1[n] + g1 (vin[n] - vref d[n]) and v2[n+1] = p2 v2[n] + g2 (v1[n] - vref d[n]),
    with the noise of int1 added to vin and that of int2 to v1. `state` is (v1, v2, last bit).
    """
    params = params or Parameters()
    vin = np.asarray(vin, dtype=float)
    count = vin.size
    rng = np.random.default_rng(seed)

    # CAPACITOR MISMATCH
    ratios = []
    for stage in (params.int1, params.int2):
        draw = 1 + params.capacitor_sigma * rng.standard_normal(2)
        ratios.append(stage.cs / stage.ci * draw[0] / draw[1])

    # NOISE AT EACH INTEGRATOR'S INPUT
    kelvin = params.temp_c + 273.15
    noise1 = np.zeros(count)
    noise2 = np.zeros(count)
    if params.kt_noise:
        noise1 += math.sqrt(4 * BOLTZMANN * kelvin / params.int1.cs) * rng.standard_normal(count)
        noise2 += math.sqrt(4 * BOLTZMANN * kelvin / params.int2.cs) * rng.standard_normal(count)
    if params.white_v2_hz > 0:
        # white density folded over the loop's noise bandwidth, pi/2 fu
        for noise, stage in ((noise1, params.int1), (noise2, params.int2)):
            noise += math.sqrt(params.white_v2_hz * math.pi / 2 * stage.fu_hz) * rng.standard_normal(count)
    if params.flicker_v2 > 0:
        noise1 += flicker_sequence(count, params.flicker_v2, params.fs, rng)
        noise2 += flicker_sequence(count, params.flicker_v2, params.fs, rng)

    pole1, gain1 = leak_and_gain(params.int1, ratios[0])
    pole2, gain2 = leak_and_gain(params.int2, ratios[1])
    threshold_half = params.comparator_hysteresis / 2
    offset = params.comparator_offset
    vref = params.vref

    bits = np.zeros(count, dtype=np.uint8)
    v1_trace = np.zeros(count)
    v2_trace = np.zeros(count)
    v1, v2, last = float(state[0]), float(state[1]), int(state[2])
    for n in range(count):
        v1_trace[n] = v1
        v2_trace[n] = v2

        # COMPARATOR
        threshold = offset + (threshold_half if last == 0 else -threshold_half)
        bit = 1 if v2 > threshold else 0
        dac = vref if bit else -vref

        # INTEGRATORS
        step1 = gain1 * (vin[n] + noise1[n] - dac)
        step2 = gain2 * (v1 + noise2[n] - dac)
        v1_next = clip(settle(pole1 * v1, step1, params.int1), params.int1.swing)
        v2 = clip(settle(pole2 * v2, step2, params.int2), params.int2.swing)
        v1 = v1_next
        bits[n] = bit
        last = bit
    return Run(bits=bits, v1=v1_trace, v2=v2_trace)


def replay(vin, bits, v1, v2, params):
    """Each integrator's output one cycle on, stepped from the given outputs with the given bits.

    Cycle n starts from v1[n] and v2[n] and takes the step of bit[n], so the result holds the
    model's v1[n+1] and v2[n+1]. No noise or mismatch is drawn.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(bits)
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    pole1, gain1 = leak_and_gain(params.int1, params.int1.cs / params.int1.ci)
    pole2, gain2 = leak_and_gain(params.int2, params.int2.cs / params.int2.ci)
    next1 = np.zeros(bits.size)
    next2 = np.zeros(bits.size)
    for n in range(bits.size):
        dac = params.vref if bits[n] else -params.vref
        next1[n] = clip(settle(pole1 * v1[n], gain1 * (vin[n] - dac), params.int1), params.int1.swing)
        next2[n] = clip(settle(pole2 * v2[n], gain2 * (v1[n] - dac), params.int2), params.int2.swing)
    return next1, next2


def quiet(params):
    """The model as a transistor transient sees it, without device noise or capacitor mismatch."""
    return replace(params, kt_noise=False, white_v2_hz=0.0, flicker_v2=0.0, capacitor_sigma=0.0)


def trajectory(params, bits, v1, v2, vin):
    """RMS and largest difference, in mV, of the model's outputs from the transistors'.

    `bits` holds the decisions of the compared cycles, and v1 and v2 the transistors' outputs at
    the start of each of those cycles and of the one after. Each cycle the model steps from the
    transistors' own outputs with their own bit.
    """
    bits = np.asarray(bits)
    v1 = np.asarray(v1, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    count = bits.size
    if v1.size != count + 1 or v2.size != count + 1:
        raise ValueError(f"{count} bits need {count + 1} outputs of each integrator")
    model1, model2 = replay(np.full(count, vin), bits, v1[:count], v2[:count], quiet(params))
    miss1 = (model1 - v1[1:]) * 1e3
    miss2 = (model2 - v2[1:]) * 1e3
    return {
        "traj_v1_rms_mv": float(np.sqrt(np.mean(miss1 ** 2))),
        "traj_v1_max_mv": float(np.max(np.abs(miss1))),
        "traj_v2_rms_mv": float(np.sqrt(np.mean(miss2 ** 2))),
        "traj_v2_max_mv": float(np.max(np.abs(miss2))),
    }


def tone(count, amplitude, frequency=1000.0, fs=FS, phase=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * frequency * n / fs + phase)


def with_mismatch(params, sigma=CAPACITOR_SIGMA):
    return replace(params, capacitor_sigma=sigma)
