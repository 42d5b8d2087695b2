import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "int1_rho.sp"
STANDIN = ROOT / "tests" / "cases" / "rho_standin.sp"
DESIGN = 0.02592
CODES = (0, 3, 4, 7)


def set_params(text, changes):
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    return text


def run_bench(folder, bench=None, **changes):
    """Run benches/int1_rho.sp on the ideal stand-ins, with some parameters of either changed."""
    (folder / "standin.sp").write_text(set_params(STANDIN.read_text(), changes))
    deck = re.sub(r"(?m)^\.include cells/.*\n", "", BENCH.read_text())
    deck = set_params(deck, bench or {})
    deck = deck.replace(".option ", ".include standin.sp\n.option ", 1)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return figures, done.stdout + done.stderr


def expected_rho(code, cs=250e-15, c1=32e-15, c2=32e-15, c3=76e-15):
    return c1 * c2 / (c1 + c2 + c3 + 4e-15 * code) / cs


def test_known_network(tmp_path):
    figures, log = run_bench(tmp_path)
    for code in CODES:
        assert figures[f"rho_code{code}"] == pytest.approx(expected_rho(code), rel=2e-3), log
    low, high = expected_rho(0), expected_rho(7)
    assert figures["rho_range_pct"] == pytest.approx(100 * (low - DESIGN) / (low - high), abs=0.5)
    step = (1 / high - 1 / low) / 7
    assert figures["c3_change_units"] == pytest.approx((1 / DESIGN - 1 / low) / step - 3.5, abs=0.05)
    middle = 100 * (expected_rho(3) - expected_rho(4)) / DESIGN
    assert figures["step34_pct"] == pytest.approx(middle, rel=0.02)
    assert "rho_code1" not in figures


def test_all_codes(tmp_path):
    figures, log = run_bench(tmp_path, bench={"all_codes": 1})
    for code in range(8):
        assert figures[f"rho_code{code}"] == pytest.approx(expected_rho(code), rel=2e-3), log
    for low in (0, 1, 2, 4, 5, 6):
        step = 100 * (expected_rho(low) - expected_rho(low + 1)) / DESIGN
        assert figures[f"step{low}{low + 1}_pct"] == pytest.approx(step, rel=0.02)


def test_half_the_sampling_capacitor_doubles_rho(tmp_path):
    figures, log = run_bench(tmp_path, cs="125f")
    assert figures["rho_code0"] == pytest.approx(expected_rho(0, cs=125e-15), rel=2e-3), log


def test_shunt_moves_the_design_value_out_of_either_end(tmp_path):
    figures, _ = run_bench(tmp_path, c3="60f")
    assert figures["rho_range_pct"] > 100
    figures, _ = run_bench(tmp_path, c3="100f")
    assert figures["rho_range_pct"] < 0


def test_wrong_second_integrator_output_reads_negative(tmp_path):
    figures, _ = run_bench(tmp_path, polarity=-1)
    assert all(figures[f"rho_code{code}"] < 0 for code in CODES)
    assert not 0 <= figures["rho_range_pct"] <= 100


def test_trim_that_never_switches_fails_the_range(tmp_path):
    figures, log = run_bench(tmp_path, stuck=1)
    assert figures["rho_code0"] == pytest.approx(figures["rho_code7"], rel=1e-4)
    reach = figures.get("rho_range_pct", math.nan)
    assert not 0 <= reach <= 100, log
