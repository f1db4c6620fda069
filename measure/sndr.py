import math
import numbers
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError

POINTS = 65536
BAND = (20.0, 4000.0)
FULL_SCALE = 0.5                # differential peak, V
SIGNAL_HALF_WIDTH = 2           # bins either side of the tone
DC_BINS = 2                     # bin 0 and its Hann neighbour
PHASE_LIMIT_DEG = 90.0
LEVEL_LIMIT_DB = 1.0
BIN_TOLERANCE = 1e-6            # of a bin, for a tone given in Hz


class Sndr(NamedTuple):
    sndr_db: float
    level_dbfs: float
    gain: float                 # in-phase amplitude over the expected amplitude


def tone_sndr(samples, fs, f_tone, level_dbfs, phase, full_scale=FULL_SCALE):
    """SNDR over BAND of exactly POINTS samples of a tone expected as
    full_scale 10^(level_dbfs/20) sin(2 pi f_tone n / fs + phase), phase in radians.

    A longer record is an error, not cut, because the expected phase holds only
    for the record's own first sample and the caller alone knows which points
    follow the start-up.
    """
    samples = np.asarray(samples, dtype=float)
    _require_finite(fs=fs, f_tone=f_tone, level_dbfs=level_dbfs, phase=phase, full_scale=full_scale)
    if fs <= 0 or full_scale <= 0:
        raise MeasureError("fs and full_scale must be positive")
    if samples.ndim != 1:
        raise MeasureError("samples must be a single record")
    if samples.size != POINTS:
        raise MeasureError(f"{samples.size} samples, exactly {POINTS} are needed")
    if not np.all(np.isfinite(samples)):
        index = int(np.flatnonzero(~np.isfinite(samples))[0])
        raise MeasureError(f"sample {index} is not finite")

    # BINS
    # The signal is the tone bin and two bins either side (the Hann main lobe and a
    # bin of margin). Bins 0 and 1 hold DC and are never counted. The band is bins
    # ceil(20 Hz / df) to floor(4 kHz / df), and every band bin outside the signal
    # is noise or distortion, harmonics included.
    df = fs / POINTS
    position = f_tone / df
    tone = round(position)
    if abs(position - tone) > BIN_TOLERANCE:
        raise MeasureError(f"{f_tone:g} Hz is {position:.4f} bins of {df:g} Hz, not on a bin")
    low = max(math.ceil(BAND[0] / df - BIN_TOLERANCE), DC_BINS)
    high = math.floor(BAND[1] / df + BIN_TOLERANCE)
    if tone - SIGNAL_HALF_WIDTH < low or tone + SIGNAL_HALF_WIDTH > high:
        raise MeasureError(f"{f_tone:g} Hz and its {SIGNAL_HALF_WIDTH} bins either side "
                           f"must lie in bins {low} to {high} ({BAND[0]:g} Hz to {BAND[1]:g} Hz)")

    # SPECTRUM
    # Power is scaled so that a sine of peak A sums to A^2/2 over its bins.
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(POINTS) / POINTS)
    spectrum = np.fft.rfft(samples * window)
    power = 2 * np.abs(spectrum) ** 2 / (POINTS * np.sum(window ** 2))

    signal_bins = np.arange(tone - SIGNAL_HALF_WIDTH, tone + SIGNAL_HALF_WIDTH + 1)
    band_bins = np.arange(low, high + 1)
    noise_bins = np.setdiff1d(band_bins, signal_bins)
    signal = float(np.sum(power[signal_bins]))

    # Noise under the signal bins is left out rather than estimated, so white noise
    # reads 0.09 dB low (250 of the 255 bins at 1 kHz), and a harmonic counts in full.
    noise = float(np.sum(power[noise_bins]))
    if signal <= 0 or noise <= 0:
        raise MeasureError("no power in the signal or in the rest of the band")

    # FIT AGAINST THE EXPECTED TONE
    # A Hann-windowed sine on bin k gives A N/4 e^(j(phase - pi/2)) in bin k.
    expected = full_scale * 10 ** (level_dbfs / 20)
    fitted = spectrum[tone] * 4 / POINTS * np.exp(1j * (np.pi / 2 - phase))
    gain = float(fitted.real / expected)
    error_deg = math.degrees(abs(np.angle(fitted)))
    level = 10 * math.log10(signal / (full_scale ** 2 / 2))

    if abs(level - level_dbfs) > LEVEL_LIMIT_DB:
        raise MeasureError(f"tone reads {level:.2f} dBFS against {level_dbfs:.2f} dBFS expected "
                           f"(limit {LEVEL_LIMIT_DB:g} dB), check the scale")
    if error_deg > PHASE_LIMIT_DEG:
        raise MeasureError(f"tone is {error_deg:.1f} deg from the expected phase "
                           f"(limit {PHASE_LIMIT_DEG:g}), check the bit polarity and sign")
    return Sndr(10 * math.log10(signal / noise), level, gain)


def bit_volts(bits, full_scale=FULL_SCALE):
    """Bit 1 as +full_scale, bit 0 as -full_scale."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits must be a non-empty sequence")
    if bits.dtype.kind not in "biuf":
        raise MeasureError(f"bits of type {bits.dtype} are not numbers")
    bad = (bits != 0) & (bits != 1)
    if np.any(bad):
        index = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"bit {index} is {bits[index]}, not 0 or 1")
    return np.where(bits == 1, full_scale, -full_scale)


def bitstream_sndr(bits, fs, f_tone, level_dbfs, phase, full_scale=FULL_SCALE):
    return tone_sndr(bit_volts(bits, full_scale), fs, f_tone, level_dbfs, phase, full_scale)


def read_bits(path):
    """Bits of a text file of 0 and 1 characters, whitespace ignored."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: byte {error.start} is not text") from None

    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        for column, character in enumerate(line, 1):
            if character in "01":
                bits.append(character == "1")
            elif not character.isspace():
                raise MeasureError(f"{path}:{number}:{column}: {character!r} is not a bit")
    if not bits:
        raise MeasureError(f"{path}: no bits")
    return np.array(bits, dtype=np.int8)


def _require_finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a finite number")
