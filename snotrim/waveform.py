"""Times read off transient waveforms."""

import numpy as np

from .bitstream import rising_crossings


class WaveformError(ValueError):
    pass


def clock_edges(time, clock):
    """Times at which the clock crosses half its high level, either way, interpolated."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    threshold = np.max(clock) / 2
    rising = rising_crossings(time, clock, threshold)
    falling = rising_crossings(time, -clock, -threshold)
    return np.sort(np.concatenate([rising, falling]))


def phase_end_samples(time, clock, waveform, lead):
    """The waveform lead seconds before every clock edge, that is at the end of each phase."""
    edges = clock_edges(time, clock)
    instants = edges - lead
    instants = instants[instants >= time[0]]
    if len(instants) < 2:
        raise WaveformError("the clock has fewer than two edges in the record")
    return instants, np.interp(instants, time, np.asarray(waveform, dtype=float))


def ready_time(time, errors, limit):
    """Time after which every error waveform stays within limit.

    The answer is interpolated at the last crossing out of the band. A waveform
    that is still outside at the end of the record raises WaveformError.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveformError("time must hold two or more points in order")
    worst = np.max(np.abs(np.vstack([np.asarray(error, dtype=float) for error in errors])), axis=0)
    if len(worst) != len(time):
        raise WaveformError(f"{len(worst)} error points against {len(time)} times")
    if not np.all(np.isfinite(worst)):
        raise WaveformError("an error waveform holds a value that is not finite")
    if worst[-1] > limit:
        raise WaveformError(f"still {worst[-1]:.4g} from target at the end of the record, limit {limit:.4g}")

    outside = np.flatnonzero(worst > limit)
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    fraction = (worst[last] - limit) / (worst[last] - worst[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))
