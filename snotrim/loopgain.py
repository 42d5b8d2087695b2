"""Loop gain by double injection, with its crossover and phase margin."""

from dataclasses import dataclass
import math

import numpy as np

COLUMNS = ("va", "vb", "ia", "ib", "vs")
SHORTEST_SWEEP = 10
# Where its gain peaks, a negative-feedback loop is near 0 degrees.
PEAK_PHASE_LIMIT = 45.0
# Bode's gain-phase relation: a minimum-phase loop falling at 20 dB a decade carries -90 degrees.
DEGREES_PER_DB_DECADE = 90.0 / 20.0


class LoopGainError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    vectors: dict


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    phase_margin_deg: float
    peak_gain_db: float


def read_wrdata(path, names=COLUMNS, span=None):
    """One AC run written by wrdata with wr_singlescale and wr_vecnames: frequency, then re and im of each vector.

    With span = (first, last), the sweep must start and end at those frequencies, so a file cut short fails.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopGainError(f"{path}: {error.strerror}") from None

    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise LoopGainError(f"{path}: header {' '.join(header) or '(empty)'} is not {' '.join(expected)}")
    if len(rows) < SHORTEST_SWEEP:
        raise LoopGainError(f"{path}: {len(rows)} frequencies, fewer than {SHORTEST_SWEEP}")
    if any(len(row) != len(expected) for row in rows):
        raise LoopGainError(f"{path}: a row does not have {len(expected)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise LoopGainError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path}: a value is not finite")

    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError(f"{path}: the frequencies do not rise")
    if span and not (math.isclose(frequency[0], span[0], rel_tol=1e-6) and math.isclose(frequency[-1], span[1], rel_tol=1e-6)):
        raise LoopGainError(f"{path}: the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                            f"not from {span[0]:.4g} to {span[1]:.4g} Hz")
    vectors = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}
    return Sweep(frequency, vectors)


def middlebrook(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(voltage_run, current_run):
    """T over frequency, loaded on both sides, from the two injection runs at one break.

    The series source sits between the driving side A and the loaded side B. The voltage run gives
    Tv = -vA/vB, and the current run, which injects into B, gives Ti = -iA/iB with iA flowing out of A
    and iB on into the network. T then follows from Middlebrook's general feedback theorem.
    """
    if not np.array_equal(voltage_run.frequency, current_run.frequency):
        raise LoopGainError("the two injection runs have different frequencies")
    v, c = voltage_run.vectors, current_run.vectors
    if np.any(v["vb"] == 0) or np.any(c["ib"] == 0):
        raise LoopGainError("an injection run has no signal on the network side")
    tv = -v["va"] / v["vb"]
    ti = -c["ia"] / c["ib"]
    return middlebrook(tv, ti)


def peak_phase(frequency, magnitude, phase, peak):
    """The loop's phase at its peak with the share of its slope there taken off.

    A peak inside the sweep is flat. A loop whose poles lie below the sweep (the CMFB keepers at slow_cold)
    peaks at the first frequency while still falling, and its phase there is mostly that of the fall.
    """
    first, last = max(peak - 1, 0), min(peak + 1, len(frequency) - 1)
    decades = math.log10(frequency[last] / frequency[first])
    slope = 20 * math.log10(magnitude[last] / magnitude[first]) / decades
    return phase[peak] - DEGREES_PER_DB_DECADE * slope


def margin(frequency, gain):
    """Crossover and phase margin of a loop gain T, taken at every fall of |T| through 1 and the worst kept."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # Leakage at the summing nodes lowers the gain at the low end when hot, so judge the sign at the peak.
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise LoopGainError(f"the loop gain peaks at {magnitude[peak]:.3g}, so it never crosses 1")
    # The phase is known only to whole turns, so it is taken as the one that puts the peak nearest 0.
    sign_phase = peak_phase(frequency, magnitude, phase, peak)
    turns = round(sign_phase / 360.0)
    phase = phase - 360.0 * turns
    sign_phase -= 360.0 * turns
    if abs(sign_phase) > PEAK_PHASE_LIMIT:
        raise LoopGainError(f"the loop gain has {phase[peak]:.0f} degrees at its peak ({frequency[peak]:.3g} Hz), "
                            "so the loop is not negative feedback there (an injection sign may be swapped)")

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise LoopGainError(f"|T| stays above 1 up to {frequency[-1]:.3g} Hz")

    crossings = []
    for k in falls:
        # interpolate in log frequency against log |T|
        share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        at = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
        crossings.append((at, 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    worst = min(crossings, key=lambda crossing: crossing[1])
    return Margin(crossover_hz=crossings[0][0], phase_margin_deg=worst[1],
                  peak_gain_db=20 * math.log10(magnitude[peak]))


def amplifier_gain_db(voltage_run):
    """Gain from the OTA inputs to its outputs at the low end of a voltage-injection run, load included."""
    v = voltage_run.vectors
    if v["vs"][0] == 0:
        raise LoopGainError("the summing nodes carry no signal")
    return 20 * math.log10(abs(v["va"][0] / v["vs"][0]))
