import math

import numpy as np
import pytest

from snotrim.loop import BANDWIDTH, FULL_SCALE, G1_DESIGN, Loop, g1_for_zero, zero_frequency
from snotrim.sndr import measure

LONG = 65536
NEAR_500_KHZ = (465, 467)
PHASES = (0.0, 1.0)


def tone(amplitude, tone_bin, phase, length=LONG):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * tone_bin * (n + 0.5) / length + phase)


def sixth_dbfs_runs(loop):
    inputs = np.array([tone(FULL_SCALE / 2, k, phase) for k in NEAR_500_KHZ for phase in PHASES])
    record = loop.run(inputs)
    bins = [k for k in NEAR_500_KHZ for _ in PHASES]
    sndr = [measure(row.astype(float), tone_bin=k).sndr_db for row, k in zip(record.y, bins)]
    return record, np.array(sndr)


@pytest.fixture(scope="module")
def design_runs():
    return sixth_dbfs_runs(Loop())


def test_design_zero_sits_at_band_edge_over_root_three():
    assert G1_DESIGN == pytest.approx(0.01296, abs=1e-5)
    assert zero_frequency(G1_DESIGN) == pytest.approx(BANDWIDTH / math.sqrt(3), abs=1.0)
    assert zero_frequency(g1_for_zero(1.0e6)) == pytest.approx(1.0e6)
    assert Loop().g1 == pytest.approx(G1_DESIGN)
    assert Loop().with_g1(0.02).resonator == pytest.approx(0.01)


@pytest.mark.parametrize("g1", [G1_DESIGN, 0.0])
def test_output_follows_stf_and_ntf_exactly(g1):
    # With e = y*FS - 2*v2: (z^2 + g1) Y = X + ((z - 1)^2 + g1) E, for every sample.
    loop = Loop().with_g1(g1)
    x = tone(0.25, 7, 0.3, 2000)
    record = loop.run(x)
    out = record.y * FULL_SCALE
    error = out - 2 * record.v2
    left = out[2:] + g1 * out[:-2]
    right = x[:-2] + error[2:] - 2 * error[1:-1] + (1 + g1) * error[:-2]
    np.testing.assert_allclose(left, right, atol=1e-12)


def test_quantizer_thresholds_in_both_directions():
    loop = Loop()
    levels = np.array([-0.2, -0.126, -0.124, 0.0, 0.124, 0.126, 0.2])
    assert list(loop.quantize(levels)) == [-1, -1, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_dc_gain_is_one_over_one_plus_g1(level):
    for g1 in (G1_DESIGN, 0.0):
        record = Loop().with_g1(g1).run(np.full(20000, level * FULL_SCALE))
        assert np.mean(record.y[1000:]) == pytest.approx(level / (1 + g1), abs=5e-4)


def test_sqnr_at_minus_6_dbfs_near_500_khz(design_runs):
    _, sndr = design_runs
    assert 51.4 <= np.mean(sndr) <= 51.8
    assert np.all((sndr > 51.0) & (sndr < 52.3))


def test_resonator_is_worth_about_4_db(design_runs):
    _, with_resonator = design_runs
    _, without = sixth_dbfs_runs(Loop().with_g1(0.0))
    assert 46.8 <= np.mean(without) <= 48.3
    assert np.mean(with_resonator) - np.mean(without) > 3.0


def test_state_peaks_at_minus_6_dbfs(design_runs):
    record, _ = design_runs
    assert np.max(np.abs(record.v1)) / FULL_SCALE == pytest.approx(0.50, abs=0.02)
    assert np.max(np.abs(record.v2)) / FULL_SCALE == pytest.approx(0.99, abs=0.03)


def test_runs_in_a_batch_match_single_runs():
    inputs = np.array([tone(0.25, 7, phase, 1088) for phase in (0.0, 0.5, 2.0)])
    batch = Loop().run(inputs)
    for row, x in enumerate(inputs):
        single = Loop().run(x)
        np.testing.assert_array_equal(batch.y[row], single.y)
        np.testing.assert_array_equal(batch.v2[row], single.v2)


@pytest.mark.parametrize("bad", [[], [0.1, float("nan"), 0.2], [0.1, float("inf")]])
def test_bad_input_is_refused(bad):
    with pytest.raises(ValueError):
        Loop().run(bad)


def test_loop_is_odd_symmetric_from_reset():
    x = tone(0.25, 7, 0.3, 1088)
    np.testing.assert_array_equal(Loop().run(-x).y, -Loop().run(x).y)
