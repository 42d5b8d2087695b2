import os
from pathlib import Path
import subprocess
import sys

import pytest

from snotrim import trimbench
from snotrim.transfer import ChargeResult

ROOT = Path(__file__).resolve().parent.parent
RHO = (0.02813, 0.02743, 0.02679, 0.02619, 0.02559, 0.02504, 0.02450, 0.02400)


def test_figures_from_known_transfers():
    charge = ChargeResult(RHO, 0.2495, 0.05, 1e-3)
    figures = trimbench.trim_figures(charge, 1.99)
    assert figures["a1a2_eff"] == pytest.approx(0.2495 * 1.99)
    assert figures["a1a2_error_pct"] == pytest.approx(100 * (0.2495 * 1.99 / 0.5 - 1))
    assert figures["g1_code3"] == pytest.approx(0.02619 / 2)
    assert figures["g1_effective_code3"] == pytest.approx(0.02619 * 0.2495 * 1.99)
    # the mid-scale code, 0.02559 / 0.02592 - 1
    assert figures["g1_untrimmed_pct"] == pytest.approx(-1.2731, abs=1e-3)
    assert figures["v1_reset_mv"] == pytest.approx(1.0)
    assert [name for name in figures if name.startswith("rho_code")] == [f"rho_code{code}" for code in range(8)]


def test_deck_takes_the_header_netlist_and_whole_paths(tmp_path):
    text = trimbench.deck_text(ROOT / "benches" / "charge.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* charge:")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert f'.include "{ROOT / "cells" / "int1.spice"}"' in lines
    assert [line.lower() for line in lines].count(".end") == 1 and lines[-1] == ".end"


def test_deck_without_title_fails(tmp_path):
    (tmp_path / "bare.sp").write_text(".include cells/int1.spice\n.end\n")
    with pytest.raises(trimbench.BenchError, match="title"):
        trimbench.deck_text(tmp_path / "bare.sp", "header", "cells")


def deck_folder(tmp_path, body):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "source.sp").write_text("* test deck\n" + body)
    return tmp_path / "source.sp", tmp_path / "header.spice", tmp_path / "cells.spice"


def test_ngspice_failure_fails_the_run(tmp_path):
    source, header, cells = deck_folder(tmp_path, "x1 a 0 nosuchcell\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                                        "wrdata out.dat v(a)\n.endc\n.end\n")
    with pytest.raises(trimbench.BenchError, match="ngspice exited"):
        trimbench.simulate("bad", source, "out.dat", tmp_path, header, cells)


def test_error_in_a_log_fails_the_run(tmp_path):
    # ngspice goes on and exits 0 after an error in the control section
    source, header, cells = deck_folder(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                                        "let x = v(nosuch)\nwrdata out.dat v(a)\n.endc\n.end\n")
    with pytest.raises(trimbench.BenchError, match="ngspice reported"):
        trimbench.simulate("bad", source, "out.dat", tmp_path, header, cells)


def test_run_without_record_fails(tmp_path):
    source, header, cells = deck_folder(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(trimbench.BenchError, match="wrote no out.dat"):
        trimbench.simulate("quiet", source, "out.dat", tmp_path, header, cells)


def test_clean_run_gives_its_record(tmp_path):
    source, header, cells = deck_folder(tmp_path, "v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                                        "wrdata out.dat v(a)\n.endc\n.end\n")
    assert trimbench.simulate("fine", source, "out.dat", tmp_path, header, cells).is_file()


def test_bench_without_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "snotrim.trimbench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "$SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout
