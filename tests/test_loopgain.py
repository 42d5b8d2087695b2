import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snotrim.loopgain import (LoopGainError, Sweep, amplifier_gain_db, loop_gain, margin, middlebrook,
                              read_wrdata)

ROOT = Path(__file__).resolve().parent.parent
TWOPOLE = ROOT / "tests" / "cases" / "twopole.sp"
STATES = (1, 2, 3, 4)


def deck_parameters(text):
    values = {}
    for line in re.findall(r"(?m)^\.param (.*)$", text):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            values[name] = value
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    numbers = {}
    for name, value in values.items():
        match = re.fullmatch(r"([\d.]+)(meg|[fpnumkg]?)", value)
        numbers[name] = float(match[1]) * suffix.get(match[2], 1)
    return numbers


def run_twopole(folder, **changes):
    """Run the two-pole deck, with some parameters changed, and return its three sweeps and values."""
    text = TWOPOLE.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    (folder / "twopole.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "twopole.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = {kind: read_wrdata(folder / f"twopole_{kind}.txt") for kind in ("v", "i", "naive")}
    return runs, deck_parameters(text)


def analytic_loop_gain(frequency, p):
    """Return ratio of the two-stage amplifier with the network's loading, from its element values."""
    s = 2j * np.pi * frequency
    y_sum = s * (p["cs"] + p["cp"]) + 1 / (s * p["lsum"])
    beta = s * p["ci"] / (s * p["ci"] + y_sum)
    z_network = 1 / (s * p["ci"]) + 1 / y_sum
    z1 = 1 / (1 / p["r1"] + s * p["c1"])
    z_out = 1 / (1 / p["r2"] + s * p["c2"] + 1 / z_network)
    return p["gm1"] * z1 * p["gm2"] * z_out * beta


@pytest.fixture(scope="module")
def twopole(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twopole")
    return folder, *run_twopole(folder)


@pytest.fixture(scope="module")
def twopole_low_margin(tmp_path_factory):
    """The same loop with a second pole about half as far out."""
    folder = tmp_path_factory.mktemp("twopole_low")
    return folder, *run_twopole(folder, c2="830f")


def test_double_injection_reads_the_known_margin(twopole):
    _, runs, parameters = twopole
    measured = margin(runs["v"].frequency, loop_gain(runs["v"], runs["i"]))
    expected = margin(runs["v"].frequency, analytic_loop_gain(runs["v"].frequency, parameters))
    assert 55 < expected.phase_margin_deg < 65
    assert abs(measured.phase_margin_deg - expected.phase_margin_deg) < 2
    assert measured.crossover_hz == pytest.approx(expected.crossover_hz, rel=0.03)
    assert measured.peak_gain_db == pytest.approx(expected.peak_gain_db, abs=0.2)


def test_a_naive_break_reads_high(twopole):
    _, runs, parameters = twopole
    naive = runs["naive"].vectors
    naive_margin = margin(runs["naive"].frequency, -naive["va"] / naive["vb"])
    true_margin = margin(runs["v"].frequency, analytic_loop_gain(runs["v"].frequency, parameters))
    assert naive_margin.phase_margin_deg > true_margin.phase_margin_deg + 8


def test_amplifier_gain_is_the_stage_gains(twopole):
    _, runs, p = twopole
    expected = 20 * math.log10(p["gm1"] * p["r1"] * p["gm2"] * p["r2"])
    assert amplifier_gain_db(runs["v"]) == pytest.approx(expected, abs=0.1)


def test_a_swapped_current_sign_is_caught(twopole):
    _, runs, parameters = twopole
    current = runs["i"]
    flipped = Sweep(current.frequency, {**current.vectors, "ib": -current.vectors["ib"]})
    expected = margin(runs["v"].frequency, analytic_loop_gain(runs["v"].frequency, parameters))
    try:
        wrong = margin(current.frequency, loop_gain(runs["v"], flipped)).phase_margin_deg
    except LoopGainError:
        return
    assert abs(wrong - expected.phase_margin_deg) > 10


def test_a_swapped_voltage_sign_is_caught(twopole):
    _, runs, _ = twopole
    voltage = runs["v"]
    flipped = Sweep(voltage.frequency, {**voltage.vectors, "va": -voltage.vectors["va"]})
    with pytest.raises(LoopGainError, match="not negative feedback"):
        margin(voltage.frequency, loop_gain(flipped, runs["i"]))


def test_middlebrook_combines_both_loadings():
    # a = 100, r = Z_A / Z_B = 0.5: Tv = a + r, Ti = (1 + a) / r, T = a / (1 + r)
    assert middlebrook(100.5, 202.0) == pytest.approx(100 / 1.5)


def single_pole_pair(frequency, crossings):
    """A loop gain with a flat shelf, so that it falls through 1 twice with chosen phases."""
    gain = np.where(frequency < 1e6, 10.0, np.where(frequency < 1e8, 0.5, np.where(frequency < 1e9, 2.0, 0.1)))
    phase = np.where(frequency < 1e7, crossings[0] - 180.0, crossings[1] - 180.0)
    phase = np.where(frequency < 1e5, 0.0, phase)
    return gain * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_margin_keeps_the_worst_crossing(first, second):
    frequency = np.logspace(3, 10, 141)
    result = margin(frequency, single_pole_pair(frequency, (first, second)))
    assert result.phase_margin_deg == pytest.approx(min(first, second), abs=1e-6)
    assert 0.89e6 <= result.crossover_hz <= 1e6


def poles_below_the_sweep(frequency):
    """A negative-feedback loop with two poles under 1 kHz and a zero that lifts its phase before it crosses."""
    s = 2j * np.pi * frequency
    return 3e7 * (1 + s / (2 * np.pi * 1e5)) / ((1 + s / (2 * np.pi * 300)) * (1 + s / (2 * np.pi * 3e3))
                                                  * (1 + s / (2 * np.pi * 1e8)))


def test_a_loop_still_falling_at_the_first_frequency_is_judged():
    from_one_hertz = np.logspace(0, 10, 201)
    expected = margin(from_one_hertz, poles_below_the_sweep(from_one_hertz))
    frequency = np.logspace(3, 10, 141)
    gain = poles_below_the_sweep(frequency)
    assert abs(np.degrees(np.angle(gain[0]))) > 80
    found = margin(frequency, gain)
    assert found.phase_margin_deg == pytest.approx(expected.phase_margin_deg, abs=0.5)
    assert found.crossover_hz == pytest.approx(expected.crossover_hz, rel=0.01)
    with pytest.raises(LoopGainError, match="not negative feedback"):
        margin(frequency, -gain)


def test_a_loop_below_one_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(LoopGainError, match="never crosses 1"):
        margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LoopGainError, match="No such file"):
        read_wrdata(tmp_path / "loop1_s1_m1_i1.txt")


def test_garbled_line_fails(twopole, tmp_path):
    folder = twopole[0]
    lines = (folder / "twopole_v.txt").read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("".join(lines))
    with pytest.raises(LoopGainError, match="not a number"):
        read_wrdata(tmp_path / "bad.txt")


def test_file_cut_within_a_line_fails(twopole, tmp_path):
    text = (twopole[0] / "twopole_v.txt").read_text()
    cut = text.index("\n", len(text) // 2) - 20
    (tmp_path / "short.txt").write_text(text[:cut])
    with pytest.raises(LoopGainError, match="columns"):
        read_wrdata(tmp_path / "short.txt")


def test_file_cut_at_a_line_fails(twopole, tmp_path):
    lines = (twopole[0] / "twopole_v.txt").read_text().splitlines(keepends=True)
    (tmp_path / "short.txt").write_text("".join(lines[:len(lines) // 2]))
    assert len(read_wrdata(tmp_path / "short.txt").frequency) == len(lines) // 2 - 1
    with pytest.raises(LoopGainError, match="sweep runs from"):
        read_wrdata(tmp_path / "short.txt", span=(1e3, 1e10))


def test_wrong_vectors_fail(twopole, tmp_path):
    text = (twopole[0] / "twopole_v.txt").read_text()
    (tmp_path / "other.txt").write_text(text.replace(" ib ", " ix ", 2))
    with pytest.raises(LoopGainError, match="header"):
        read_wrdata(tmp_path / "other.txt")


# The post script on bench-like folders made of two-pole runs

def fill_folder(folder, bench, sources):
    """Copy a two-pole run pair into every state and mode of a loop bench; sources maps (state, mode) to a run folder."""
    folder.mkdir(exist_ok=True)
    for state in STATES:
        for mode in (1, 0):
            source = sources[(state, mode)]
            shutil.copy(source / "twopole_v.txt", folder / f"{bench}_s{state}_m{mode}_i1.txt")
            shutil.copy(source / "twopole_i.txt", folder / f"{bench}_s{state}_m{mode}_i2.txt")


def post(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run(["python3", "benches/loop_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def reference_margins(twopole, twopole_low_margin):
    good = margin(twopole[1]["v"].frequency, loop_gain(twopole[1]["v"], twopole[1]["i"])).phase_margin_deg
    low = margin(twopole_low_margin[1]["v"].frequency,
                 loop_gain(twopole_low_margin[1]["v"], twopole_low_margin[1]["i"])).phase_margin_deg
    assert low < good - 10
    return good, low


def test_post_prints_loop1_figures(twopole, twopole_low_margin, tmp_path):
    good, low = reference_margins(twopole, twopole_low_margin)
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    sources[(2, 1)] = twopole_low_margin[0]
    fill_folder(tmp_path / "run", "loop1", sources)
    code, figures, error = post(tmp_path / "run")
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(good, abs=0.01)
    assert figures["pm_hold_deg"] == pytest.approx(low, abs=0.01)
    assert figures["gain_db"] == pytest.approx(amplifier_gain_db(twopole[1]["v"]), abs=0.01)


@pytest.mark.parametrize("low_state", [1, 2, 3, 4])
def test_post_loop2_keeps_the_worst_loop(twopole, twopole_low_margin, tmp_path, low_state):
    good, low = reference_margins(twopole, twopole_low_margin)
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    # reset shorts the outputs, so its own loop is the common-mode one
    sources[(low_state, 1 if low_state <= 2 else 0)] = twopole_low_margin[0]
    fill_folder(tmp_path / "run", "loop2", sources)
    code, figures, error = post(tmp_path / "run")
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(low, abs=0.01)
    if low_state >= 3:
        assert figures["pm_reset_deg"] == pytest.approx(low, abs=0.01)
        assert figures["cm_pm_deg"] == pytest.approx(low, abs=0.01)


@pytest.mark.parametrize("low_state", [1, 4])
def test_post_keeps_the_worst_common_mode_loop(twopole, twopole_low_margin, tmp_path, low_state):
    good, low = reference_margins(twopole, twopole_low_margin)
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    sources[(low_state, 0)] = twopole_low_margin[0]
    fill_folder(tmp_path / "run", "loop1", sources)
    code, figures, error = post(tmp_path / "run")
    assert code == 0, error
    assert figures["cm_pm_deg"] == pytest.approx(low, abs=0.01)
    assert figures["pm_deg"] == pytest.approx(good, abs=0.01)


def flip_voltage_run(path):
    """Negate va in a written run, so that its loop reads as positive feedback."""
    lines = path.read_text().splitlines(keepends=True)
    rows = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[1:3] = [str(-float(value)) for value in values[1:3]]
        rows.append(" ".join(values) + "\n")
    path.write_text("".join(rows))


def test_post_names_a_loop_it_cannot_judge_and_keeps_the_rest(twopole, tmp_path):
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    fill_folder(tmp_path / "run", "loop1", sources)
    flip_voltage_run(tmp_path / "run" / "loop1_s1_m0_i1.txt")
    code, figures, error = post(tmp_path / "run")
    assert code == 0, error
    good = margin(twopole[1]["v"].frequency, loop_gain(twopole[1]["v"], twopole[1]["i"])).phase_margin_deg
    assert figures["pm_deg"] == pytest.approx(good, abs=0.01)
    assert figures["pm_hold_deg"] == pytest.approx(good, abs=0.01)
    assert figures["cm_pm_hold_deg"] == pytest.approx(good, abs=0.01)
    assert "gain_db" in figures and "pm_reset_deg" in figures
    assert "cm_pm_int_deg" not in figures and "cm_pm_deg" not in figures
    stdout = subprocess.run(["python3", "benches/loop_post.py"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")}).stdout
    assert "not judged, common-mode loop in integration" in stdout


@pytest.mark.parametrize("state, figure", [(3, "pm_int_deg"), (2, "cm_pm_reset1_deg")])
def test_post_loop2_leaves_out_a_worst_it_cannot_form(twopole, tmp_path, state, figure):
    sources = {(each, mode): twopole[0] for each in STATES for mode in (1, 0)}
    fill_folder(tmp_path / "run", "loop2", sources)
    mode = 0 if state == 3 else 1
    flip_voltage_run(tmp_path / "run" / f"loop2_s{state}_m{mode}_i1.txt")
    code, figures, error = post(tmp_path / "run")
    assert code == 0, error
    assert "pm_deg" not in figures
    assert figure in figures


def test_post_fails_on_a_missing_run(twopole, tmp_path):
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    fill_folder(tmp_path / "run", "loop1", sources)
    (tmp_path / "run" / "loop1_s3_m0_i2.txt").unlink()
    code, figures, error = post(tmp_path / "run")
    assert code != 0
    assert "pm_deg" not in figures
    assert "No such file" in error


def test_post_fails_on_a_garbled_run(twopole, tmp_path):
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    fill_folder(tmp_path / "run", "loop2", sources)
    path = tmp_path / "run" / "loop2_s1_m1_i1.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[50] = "Warning: singular matrix: check node o2p\n"
    path.write_text("".join(lines))
    code, figures, error = post(tmp_path / "run")
    assert code != 0
    assert "pm_deg" not in figures


def test_post_fails_on_a_short_run(twopole, tmp_path):
    sources = {(state, mode): twopole[0] for state in STATES for mode in (1, 0)}
    fill_folder(tmp_path / "run", "loop1", sources)
    path = tmp_path / "run" / "loop1_s4_m0_i1.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:100]))
    code, figures, error = post(tmp_path / "run")
    assert code != 0
    assert "sweep runs from" in error


def test_post_fails_without_runs(tmp_path):
    code, figures, error = post(tmp_path)
    assert code != 0
    assert "no loop bench" in error


def instance_nodes(text, name, cells=("ota", "ota2")):
    match = re.search(rf"(?m)^{name} (.*) ({'|'.join(cells)})$", text)
    assert match, name
    return match[1].split()


def test_benches_break_the_cell_at_its_sense_pins():
    """Both OTA cells split their loop at outp/outn (output stage) and senp/senn (CMFB sense), the wrappers join
    them, and the loop benches join them only through their injection sources."""
    ports = {}
    for cell in ("ota", "ota2"):
        netlist = (ROOT / "build" / "cells" / f"{cell}.spice").read_text()
        body = re.search(rf"(?ms)^\.subckt {cell} (.*?)$(.*?)^\.ends", netlist)
        ports[cell] = body[1].split()
        assert ports[cell][4:8] == ["outp", "outn", "senp", "senn"]
        core = next(line.split()[1:] for line in body[2].splitlines() if " ota_core" in line)
        cmfb = next(line.split()[1:] for line in body[2].splitlines() if line.rstrip().endswith(" ota_cmfb"))
        assert core[4:6] == ["outp", "outn"]
        assert cmfb[2:4] == ["senp", "senn"]
        assert not {"senp", "senn"} & set(core)
        assert not {"outp", "outn"} & set(cmfb)
    assert ports["ota"] == ports["ota2"]

    for wrapper in ("int1", "int2"):
        nodes = instance_nodes((ROOT / "cells" / f"{wrapper}.spice").read_text(), "xota")
        assert nodes[4:6] == nodes[6:8], wrapper

    for bench, name in (("loop1", "xota1"), ("loop2", "xota2")):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        nodes = instance_nodes(deck, name)
        for output, sense in zip(nodes[4:6], nodes[6:8]):
            assert output != sense
            series = re.search(rf"(?m)^vinj\w* (\S+) {output} ", deck)
            assert series, output
            assert re.search(rf"(?m)^vsense\w* {series[1]} {sense} 0$", deck)
