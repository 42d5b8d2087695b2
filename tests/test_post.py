import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from record_decks import PERIOD, RESET_CYCLES, run_deck
from snotrim.loop import FULL_SCALE, SAMPLE_RATE, Loop
from snotrim.sndr import sndr_db
from snotrim.stimulus import CYCLES, RECORD, read_include

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "tone_stimulus.inc"


def post(script, folder, vddd="1.2"):
    """Run a post script the way signoff does, and return its exit code and figures."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vddd is not None:
        environment["SIGNOFF_VDDD"] = vddd
    done = subprocess.run(["python3", f"benches/{script}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.MULTILINE))
    return done.returncode, figures, done.stderr


def truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 3] = "Warning: singular matrix: check node dout1\n"
    path.write_text("".join(lines))


def tone_input(tone):
    n = np.arange(CYCLES)
    return tone.amplitude * np.sin(2 * np.pi * tone.frequency * (n + 0.5) / SAMPLE_RATE
                                   + tone.phase * np.pi / 180)


@pytest.fixture
def tone_folder(tmp_path):
    """A record of the loop without its resonator, so it differs from the ideal loop."""
    tone = read_include(STIMULUS)
    codes = Loop().with_g1(0.0).run(tone_input(tone)).y
    delay = RESET_CYCLES * PERIOD
    xin = f"sin(0 {tone.amplitude / FULL_SCALE} {tone.frequency} {delay:.12e} 0 {tone.phase})"
    run_deck(tmp_path, "tone", list(codes) + [0] * 4, xin=xin)
    return tmp_path, codes


def test_tone_post_reads_the_record_and_the_ideal_loop(tone_folder):
    folder, codes = tone_folder
    tone = read_include(STIMULUS)
    status, figures, errors = post("tone_post.py", folder)
    assert status == 0, errors

    assert figures["sndr_db"] == pytest.approx(sndr_db(codes[-RECORD:], tone_bin=tone.bin), abs=1e-3)
    ideal = Loop().run(tone_input(tone)).y
    assert figures["ideal_sndr_db"] == pytest.approx(sndr_db(ideal[-RECORD:], tone_bin=tone.bin), abs=1e-3)
    assert figures["ideal_sndr_db"] - figures["sndr_db"] > 3


def test_tone_post_refuses_a_stimulus_out_of_step(tmp_path):
    tone = read_include(STIMULUS)
    codes = Loop().run(tone_input(tone)).y
    xin = f"sin(0 {tone.amplitude / FULL_SCALE} {tone.frequency} 0 0 {tone.phase})"
    run_deck(tmp_path, "tone", list(codes) + [0] * 4, xin=xin)
    status, figures, errors = post("tone_post.py", tmp_path)
    assert status != 0 and "sndr_db" not in figures
    assert "input tone reads" in errors


@pytest.mark.parametrize("damage", [truncate, garble])
def test_tone_post_fails_on_a_damaged_record(tone_folder, damage):
    folder, _ = tone_folder
    damage(folder / "tone.dat")
    status, figures, _ = post("tone_post.py", folder)
    assert status != 0 and not figures


def test_tone_post_fails_without_its_inputs(tone_folder, tmp_path_factory):
    folder, _ = tone_folder
    assert post("tone_post.py", folder, vddd=None)[0] != 0
    assert post("tone_post.py", None)[0] != 0
    assert post("tone_post.py", tmp_path_factory.mktemp("empty"))[0] != 0


@pytest.fixture
def dc_folder(tmp_path):
    # +1 before the window and -1 after it, so a window a cycle off reads otherwise
    window = list(np.random.default_rng(21).integers(-1, 2, 128))
    window[0] = window[-1] = 0
    codes = [1] * 32 + window + [-1] * 10
    run_deck(tmp_path, "dc", codes, xin="dc 0.3")
    return tmp_path, codes


def test_dc_post_averages_128_cycles_after_32(dc_folder):
    folder, codes = dc_folder
    status, figures, errors = post("dc_post.py", folder)
    assert status == 0, errors
    expected = np.mean(codes[32:160])
    assert figures["mean_fs"] == pytest.approx(expected, abs=1e-5)
    assert figures["mean_error_fs"] == pytest.approx(abs(expected - 0.3), abs=1e-5)
    assert np.mean(codes[31:159]) != expected and np.mean(codes[33:161]) != expected


@pytest.mark.parametrize("damage", [truncate, garble])
def test_dc_post_fails_on_a_damaged_record(dc_folder, damage):
    folder, _ = dc_folder
    damage(folder / "dc.dat")
    status, figures, _ = post("dc_post.py", folder)
    assert status != 0 and not figures


def test_dc_post_needs_the_input_vector(tmp_path):
    run_deck(tmp_path, "dc", [0] * 170)
    status, figures, errors = post("dc_post.py", tmp_path)
    assert status != 0 and "vectors expected" in errors
