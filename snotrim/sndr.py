"""In-band SNDR of a modulator's output record."""

from dataclasses import dataclass
import math

import numpy as np

from .loop import BANDWIDTH, SAMPLE_RATE

# Hann leaks DC into bins 0 and 1, and a coherent tone into exactly k-1..k+1
DC_BINS = 2
TONE_HALF_WIDTH = 1
SHORTEST_RECORD = 256


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class SndrResult:
    sndr_db: float
    tone_bin: int
    band_edge: int
    signal_power: float
    noise_power: float
    noise_bins: int


def hann(length):
    """Periodic Hann window, whose coherent tone fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def band_edge_bin(length, bandwidth=BANDWIDTH, sample_rate=SAMPLE_RATE):
    return int(math.floor(length * bandwidth / sample_rate + 1e-9))


def power_spectrum(record):
    """One-sided spectrum scaled so that bins add up to mean-square power."""
    window = hann(len(record))
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2
    return 2 * spectrum / (len(record) * np.sum(window ** 2))


def measure(record, tone_bin=None, length=None, levels=None,
            bandwidth=BANDWIDTH, sample_rate=SAMPLE_RATE):
    """SNDR over bins 1 to the band edge, with DC and the tone's main lobe kept out of the noise.

    The tone must be coherent. Without tone_bin, the largest in-band bin above
    DC is taken. A record of the wrong length, with a value that is not finite
    or not among the given levels, or without a tone, raises MeasurementError.
    """
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"record is not numeric: {error}") from None
    if record.ndim != 1:
        raise MeasurementError(f"record must be one-dimensional, not of shape {record.shape}")
    if length is not None and len(record) != length:
        raise MeasurementError(f"record holds {len(record)} samples, {length} expected")
    if len(record) < SHORTEST_RECORD:
        raise MeasurementError(f"record of {len(record)} samples is shorter than {SHORTEST_RECORD}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a value that is not finite")
    if levels is not None:
        stray = ~np.isin(record, np.asarray(levels, dtype=float))
        if np.any(stray):
            index = int(np.argmax(stray))
            raise MeasurementError(f"sample {index} reads {record[index]}, not one of {list(levels)}")

    band_edge = band_edge_bin(len(record), bandwidth, sample_rate)
    power = power_spectrum(record)

    lowest_tone = DC_BINS + TONE_HALF_WIDTH
    highest_tone = band_edge - TONE_HALF_WIDTH
    if tone_bin is None:
        tone_bin = lowest_tone + int(np.argmax(power[lowest_tone:highest_tone + 1]))
    if not lowest_tone <= tone_bin <= highest_tone:
        raise MeasurementError(f"tone bin {tone_bin} lies outside bins {lowest_tone} to {highest_tone}")

    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    in_noise = np.zeros(len(power), dtype=bool)
    in_noise[DC_BINS:band_edge + 1] = True
    in_noise[tone] = False

    signal_power = float(np.sum(power[tone]))
    noise_power = float(np.sum(power[in_noise]))
    if signal_power <= 0 or noise_power <= 0:
        raise MeasurementError(f"signal {signal_power:g} and noise {noise_power:g} must both be positive")

    return SndrResult(
        sndr_db=10 * math.log10(signal_power / noise_power),
        tone_bin=int(tone_bin),
        band_edge=band_edge,
        signal_power=signal_power,
        noise_power=noise_power,
        noise_bins=int(np.count_nonzero(in_noise)),
    )


def sndr_db(record, **options):
    return measure(record, **options).sndr_db
