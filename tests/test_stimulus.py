import re
from pathlib import Path

import numpy as np
import pytest

from snotrim.loop import SAMPLE_RATE
from snotrim.stimulus import AMPLITUDE, RECORD, Tone, check, read_include, search, tone_samples

INCLUDE = Path(__file__).resolve().parent.parent / "benches" / "tone_stimulus.inc"


def test_bench_tone_is_coherent_at_minus_6_dbfs():
    tone = read_include(INCLUDE)
    assert tone.bin in (6, 7, 8)
    assert tone.frequency == pytest.approx(tone.bin * SAMPLE_RATE / RECORD, abs=1e-6)
    assert tone.amplitude == pytest.approx(0.25)
    assert "tone_amp = 0.125000" in INCLUDE.read_text()


def test_bench_include_states_its_own_check():
    text = INCLUDE.read_text()
    stated = re.search(r"random draws: 5th percentile (\S+) dB, median (\S+) dB", text)
    assert stated, "the include does not state its check"
    percentile, median, _ = check(read_include(INCLUDE))
    assert percentile == pytest.approx(float(stated.group(1)), abs=0.01)
    assert median == pytest.approx(float(stated.group(2)), abs=0.01)


def test_samples_sit_half_a_period_after_each_edge():
    samples = tone_samples(1e6, 90.0, 0.25, cycles=3)
    time = (np.arange(3) + 0.5) / SAMPLE_RATE
    np.testing.assert_allclose(samples, 0.25 * np.cos(2 * np.pi * 1e6 * time))


def test_incoherent_tone_is_refused():
    with pytest.raises(ValueError, match="not coherent"):
        Tone(500e3, 0.0, AMPLITUDE).bin


def test_search_ranks_bins_in_either_order():
    forward = search(bins=(6, 7), phase_step=45.0)
    backward = search(bins=(7, 6), phase_step=45.0)
    assert forward == backward
    assert forward[0].percentile_db >= forward[1].percentile_db


@pytest.mark.parametrize("text, message", [
    (".param tone_freq = 481250\n.param tone_phase = 166\n", "no tone_amp"),
    (".param tone_freq = 481250\n.param tone_phase = 1x6\n.param tone_amp = 0.125\n", "not a number"),
    (".param tone_freq = 481250\n.param tone_phase = 166\ntone_amp 0.125\n", "unparsed line"),
])
def test_damaged_include_fails(tmp_path, text, message):
    path = tmp_path / "tone.inc"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_include(path)
