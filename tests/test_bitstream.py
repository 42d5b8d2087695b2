import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from record_decks import PERIOD, RESET_CYCLES, run_deck
from snotrim.bitstream import BitstreamError, read_bitstream, read_wrdata

CASES = Path(__file__).parent / "cases"
SHORT_CODES = [1, 0, -1, -1, 0, 1, 0, -1]
VDDD = 1.2


def test_short_record_decodes_every_code():
    stream = read_bitstream(CASES / "short_record.dat", VDDD, len(SHORT_CODES))
    assert list(stream.codes) == SHORT_CODES
    assert stream.reset_release == pytest.approx(1.5 * PERIOD + 50e-12, abs=5e-12)
    # rising edges, half way up their 100 ps ramps, within the record's own time steps
    expected = (np.arange(len(SHORT_CODES)) + 2) * PERIOD + 50e-12
    np.testing.assert_allclose(stream.edges, expected, rtol=0, atol=100e-12)


def test_short_record_matches_its_deck(tmp_path):
    shutil.copy(CASES / "short_record.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "short_record.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    fresh = read_bitstream(tmp_path / "short_record.dat", VDDD, len(SHORT_CODES))
    assert list(fresh.codes) == SHORT_CODES


def test_fewer_edges_than_asked_for_fail():
    # the record ends at 150 ns, after nine edges from the reset release
    assert len(read_bitstream(CASES / "short_record.dat", VDDD, 9).codes) == 9
    with pytest.raises(BitstreamError, match="9 rising clk edges after reset, 10 asked for"):
        read_bitstream(CASES / "short_record.dat", VDDD, 10)


@pytest.mark.parametrize("name, message", [
    ("short_record_truncated.dat", "columns"),
    ("short_record_garbled.dat", "176: unparsed line"),
    ("no_such_record.dat", "no such file"),
])
def test_damaged_records_fail(name, message):
    with pytest.raises(BitstreamError, match=message):
        read_bitstream(CASES / name, VDDD, 4)


def test_empty_record_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(BitstreamError, match="0 data lines"):
        read_bitstream(tmp_path / "empty.dat", VDDD, 1)


def test_vector_name_header_is_accepted(tmp_path):
    header = " time v(clk) time v(rst_n) time v(dout1) time v(dout0)\n"
    (tmp_path / "named.dat").write_text(header + (CASES / "short_record.dat").read_text())
    stream = read_bitstream(tmp_path / "named.dat", VDDD, len(SHORT_CODES))
    assert list(stream.codes) == SHORT_CODES


def test_missing_supply_fails():
    with pytest.raises(BitstreamError, match="not a positive voltage"):
        read_bitstream(CASES / "short_record.dat", float("nan"), 4)


def test_generated_record_with_extra_vector(tmp_path):
    codes = list(np.random.default_rng(11).integers(-1, 2, 40))
    path = run_deck(tmp_path, "extra", codes, vddd=1.08, xin="dc 0.3")
    stream = read_bitstream(path, 1.08, 40, extra_vectors=1)
    assert list(stream.codes) == codes
    np.testing.assert_allclose(stream.extra[0], 0.3)
    time, vectors = read_wrdata(path, 5)
    assert len(vectors) == 5 and len(time) > 40


@pytest.mark.parametrize("level", [0.37, 0.5, 0.83])
def test_level_between_30_and_70_percent_fails(tmp_path, level):
    bits = [(0.0, VDDD)] * 10
    bits[6] = (level * VDDD, VDDD)
    path = run_deck(tmp_path, "unsure", None, bits=bits)
    if 0.3 < level < 0.7:
        with pytest.raises(BitstreamError, match="dout1 reads .* at cycle 6"):
            read_bitstream(path, VDDD, 10)
    else:
        assert read_bitstream(path, VDDD, 10).codes[6] == 1


def test_code_10_fails(tmp_path):
    bits = [(0.0, VDDD)] * 10
    bits[3] = (VDDD, 0.0)
    path = run_deck(tmp_path, "bubble", None, bits=bits)
    with pytest.raises(BitstreamError, match="code 10 at cycle 3"):
        read_bitstream(path, VDDD, 10)


def test_record_without_reset_fails(tmp_path):
    path = run_deck(tmp_path, "no_reset", [0] * 10, reset=False)
    with pytest.raises(BitstreamError, match="never rises"):
        read_bitstream(path, VDDD, 5)


def test_edges_are_counted_from_the_reset_release(tmp_path):
    path = run_deck(tmp_path, "counted", [1, -1, 1, 1, 0])
    stream = read_bitstream(path, VDDD, 5)
    assert stream.edges[0] == pytest.approx(RESET_CYCLES * PERIOD + 50e-12, abs=100e-12)
    assert list(stream.codes) == [1, -1, 1, 1, 0]
