import numpy as np
import pytest

from snotrim.waveform import WaveformError, clock_edges, phase_end_samples, ready_time


def decay(time, start, tau):
    return start * np.exp(-time / tau)


def test_known_exponential():
    time = np.linspace(0, 3.5e-6, 3501)
    # 0.2 V decaying with 0.3 us enters 25 mV at 0.3 us * ln(8)
    error = decay(time, 0.2, 0.3e-6)
    assert ready_time(time, [error, 0 * error], 0.025) == pytest.approx(0.3e-6 * np.log(8), rel=1e-3)


def test_slower_waveform_decides_in_both_orders():
    time = np.linspace(0, 3.5e-6, 3501)
    fast, slow = decay(time, 0.2, 0.1e-6), decay(time, 0.2, 0.5e-6)
    expected = 0.5e-6 * np.log(8)
    assert ready_time(time, [fast, slow], 0.025) == pytest.approx(expected, rel=1e-3)
    assert ready_time(time, [slow, fast], 0.025) == pytest.approx(expected, rel=1e-3)


def test_sign_of_error_does_not_matter():
    time = np.linspace(0, 3.5e-6, 3501)
    error = -decay(time, 0.2, 0.3e-6)
    assert ready_time(time, [error], 0.025) == pytest.approx(0.3e-6 * np.log(8), rel=1e-3)


def test_late_excursion_counts():
    time = np.linspace(0, 3.5e-6, 3501)
    error = decay(time, 0.2, 0.1e-6)
    error[(time > 2.0e-6) & (time < 2.2e-6)] = 0.05
    assert ready_time(time, [error], 0.025) > 2.19e-6


def test_never_settled_fails():
    time = np.linspace(0, 3.5e-6, 3501)
    with pytest.raises(WaveformError):
        ready_time(time, [decay(time, 0.2, 5e-6)], 0.025)


def test_garbled_input_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        ready_time(time, [np.full(11, np.nan)], 0.025)
    with pytest.raises(WaveformError):
        ready_time(time, [np.zeros(5)], 0.025)


def run_post(folder):
    import os
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(root, "benches", "startup_post.py")],
                          env=environment, capture_output=True, text=True)


def square_clock(time, period):
    return np.where((time % period) < period / 2, 1.2, 0.0)


def test_clock_edges_both_ways():
    time = np.linspace(0, 100e-9, 10001)
    edges = clock_edges(time, square_clock(time, 20e-9))
    assert np.allclose(edges, np.arange(1, 10) * 10e-9, atol=2e-11)


def test_spikes_inside_a_phase_are_not_sampled():
    period = 1 / 70.4e6
    time = np.linspace(0, 3.5e-6, 350001)
    clock = square_clock(time, period)
    error = decay(time, 0.2, 0.3e-6)
    # a 60 mV injection spike 1 ns after every edge
    error = error + 0.06 * ((time % (period / 2)) < 1e-9)
    instants, sampled = phase_end_samples(time, clock, error, 0.5e-9)
    assert ready_time(instants, [sampled], 0.025) == pytest.approx(0.3e-6 * np.log(8), abs=period / 2)
    # read continuously, the spikes would keep it unready to the last cycle
    assert ready_time(time, [error], 0.025) > 3.4e-6


def test_post_prints_ready_time(tmp_path):
    period = 1 / 70.4e6
    time = np.linspace(0, 3.5e-6, 35001)
    first, second = decay(time, 0.2, 0.3e-6), decay(time, 0.1, 0.2e-6)
    rows = np.column_stack([time, first, time, second, time, square_clock(time, period)])
    np.savetxt(tmp_path / "startup.dat", rows)
    result = run_post(tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("ready_us =")[1])
    assert value == pytest.approx(0.3 * np.log(8), abs=period / 2 * 1e6)


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "ready_us" not in result.stdout
