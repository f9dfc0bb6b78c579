# ==========================================================================================
# test_capacitance.py : capacitance bench on a small netlist
# ==========================================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from capacitance import (CapacitanceError, read_subcircuits, spice_value,  # noqa: E402
                         total_capacitance)

# filter 150 + 2.5 pF, two inverters of 0.5 fF, three 2 pF decaps, 1 pF on the output
KNOWN_PF = 159.501


def case_files(name):
    folder = CASES / name
    return [folder / "cells.sp"] + sorted((folder / "blocks").glob("*.sp"))


def run_bench(name, tmp_path, netlist=None):
    folder = CASES / name
    return subprocess.run([sys.executable, str(ROOT / "benches" / "capacitance.py"),
                           "--netlist", str(netlist or folder / "cells.sp"),
                           "--blocks", str(folder / "blocks"), "--directory", str(tmp_path)],
                          capture_output=True, text=True)


def test_values_with_suffixes_and_scales():
    assert spice_value("{150p*c_scale}", {"c_scale": 1.2}) == pytest.approx(180e-12)
    assert spice_value("2.5pF") == pytest.approx(2.5e-12)
    assert spice_value("1f") == pytest.approx(1e-15)
    assert spice_value("{6.875k*r_scale}", {"r_scale": 0.8}) == pytest.approx(5500.0)
    assert spice_value("2.6meg") == pytest.approx(2.6e6)
    assert spice_value("1e-12") == pytest.approx(1e-12)


@pytest.mark.parametrize("text", ["150q", "{150p*c_scal}", "1p2", "", "{}", "{2p*}"])
def test_garbled_values_fail(text):
    with pytest.raises(CapacitanceError):
        spice_value(text, {"c_scale": 1.0})


def test_total_counts_every_instance_and_leaves_out_wire_load():
    total, wires, shares = total_capacitance(read_subcircuits(case_files("capacitance")))
    assert total * 1e12 == pytest.approx(KNOWN_PF, abs=1e-6)
    assert wires == 4
    assert len(shares) == 8
    assert ("ringclock.xinv2.Chold", 0.5e-15) in shares


def test_bench_prints_the_total_and_logs_the_area(tmp_path):
    result = run_bench("capacitance", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"total_pf = {KNOWN_PF:.3f}"
    log = (tmp_path / "capacitance.log").read_text()
    assert "area at 10 fF/um^2: 15950 um^2" in log


def test_bench_fails_on_a_garbled_value(tmp_path):
    result = run_bench("capacitance_garbled", tmp_path)
    assert result.returncode != 0
    assert "150q" in result.stderr
    assert "total_pf" not in result.stdout


def test_bench_fails_on_a_missing_file_or_subcircuit(tmp_path):
    result = run_bench("capacitance", tmp_path, netlist=tmp_path / "nothing.sp")
    assert result.returncode != 0
    assert "total_pf" not in result.stdout
    with pytest.raises(CapacitanceError):
        total_capacitance(read_subcircuits(case_files("capacitance")[1:]))
