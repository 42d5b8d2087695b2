import math

import numpy as np
import pytest

from snotrim.loop import FULL_SCALE, Loop
from snotrim.sndr import DC_BINS, MeasurementError, band_edge_bin, measure, sndr_db


def sine(amplitude, tone_bin, length, phase=0.4):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / length + phase)


def expected_sndr(amplitude, sigma, noise_bins, length):
    # white noise puts 2 sigma^2 / N of its power in every one-sided bin
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / length))


def test_band_is_bins_1_to_32_of_1024():
    assert band_edge_bin(1024) == 32
    assert band_edge_bin(65536) == 2048
    result = measure(sine(1.0, 7, 1024) + np.random.default_rng(1).normal(0, 1e-3, 1024))
    # bins 2 to 32 without the tone's 6, 7 and 8
    assert result.noise_bins == 28


def test_tone_in_white_noise_of_known_sndr():
    length, amplitude, sigma = 65536, 0.5, 0.01
    record = sine(amplitude, 465, length) + np.random.default_rng(3).normal(0, sigma, length)
    result = measure(record, tone_bin=465)
    assert result.signal_power == pytest.approx(amplitude ** 2 / 2, rel=0.01)
    assert result.sndr_db == pytest.approx(expected_sndr(amplitude, sigma, result.noise_bins, length), abs=0.3)


def test_short_records_average_to_the_known_sndr():
    generator = np.random.default_rng(5)
    amplitude, sigma = 0.25, 0.003
    readings = [measure(sine(amplitude, 7, 1024) + generator.normal(0, sigma, 1024), tone_bin=7)
                for _ in range(64)]
    expected = expected_sndr(amplitude, sigma, readings[0].noise_bins, 1024)
    assert np.mean([reading.sndr_db for reading in readings]) == pytest.approx(expected, abs=0.5)


def test_twice_the_noise_power_reads_3_db_lower():
    generator = np.random.default_rng(9)
    noise = generator.normal(0, 0.01, 65536)
    quiet = sndr_db(sine(0.5, 465, 65536) + noise, tone_bin=465)
    loud = sndr_db(sine(0.5, 465, 65536) + math.sqrt(2) * noise, tone_bin=465)
    assert quiet - loud == pytest.approx(10 * math.log10(2), abs=0.01)


def test_dc_and_its_leakage_stay_out_of_the_noise():
    record = sine(0.25, 7, 1024) + np.random.default_rng(2).normal(0, 0.003, 1024)
    assert sndr_db(record + 0.2) == pytest.approx(sndr_db(record), abs=1e-6)


def test_the_larger_tone_is_found_in_either_order():
    first = sine(0.3, 9, 1024) + sine(0.1, 20, 1024)
    second = sine(0.1, 9, 1024) + sine(0.3, 20, 1024)
    assert measure(first).tone_bin == 9
    assert measure(second).tone_bin == 20


def test_second_order_stream_reads_its_known_sqnr():
    # Without the resonator the loop is exactly Y = X z^-2 + (1 - z^-1)^2 E with
    # E = y*FS - 2*v2, so its in-band noise is known sample by sample.
    length, tone_bin, amplitude = 65536, 448, FULL_SCALE / 2
    x = amplitude * np.sin(2 * np.pi * tone_bin * (np.arange(length) + 0.5) / length + 1.0)
    record = Loop().with_g1(0.0).run(x)
    output = record.y * FULL_SCALE
    shaped = output[2:] - x[:-2]
    spectrum = np.abs(np.fft.rfft(shaped)) ** 2 * 2 / len(shaped) ** 2
    in_band = np.sum(spectrum[1:band_edge_bin(len(shaped)) + 1])
    known = 10 * math.log10((amplitude ** 2 / 2) / in_band)

    assert sndr_db(output, tone_bin=tone_bin) == pytest.approx(known, abs=0.3)

    short = [sndr_db(record.y[start:start + 1024], tone_bin=7) for start in range(0, length, 1024)]
    assert np.mean(short) == pytest.approx(known, abs=1.0)


def test_levels_of_a_bitstream_are_checked():
    record = np.sign(sine(1.0, 7, 1024))
    assert sndr_db(record, levels=(-1, 0, 1)) > 0
    record[100] = 0.5
    with pytest.raises(MeasurementError, match="sample 100"):
        sndr_db(record, levels=(-1, 0, 1))


@pytest.mark.parametrize("record, options", [
    (np.ones(1000), {"length": 1024}),
    (np.r_[np.ones(500), np.nan, np.ones(523)], {}),
    (np.ones((2, 1024)), {}),
    (["1", "0", "x"] * 400, {}),
    (np.ones(100), {}),
    (np.zeros(1024), {}),
    (sine(1.0, 7, 1024), {"tone_bin": DC_BINS}),
    (sine(1.0, 7, 1024), {"tone_bin": 40}),
], ids=["truncated", "nan", "two-dimensional", "text", "too-short", "silent",
        "tone-on-dc", "tone-out-of-band"])
def test_unusable_records_raise(record, options):
    with pytest.raises(MeasurementError):
        measure(record, **options)
