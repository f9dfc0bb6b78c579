# ==========================================================================================
# test_rtl.py : synthesis and compile of the control logic
# ==========================================================================================

import pathlib
import re
import subprocess

from ringclock.logicrun import RTL, TOP

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / "rtl" / name) for name in RTL]


def test_every_rtl_file_is_listed():
    assert sorted(path.name for path in (ROOT / "rtl").glob("*.sv")) == sorted(RTL)


def test_yosys_synthesises_without_latches(tmp_path):
    script = f"read_slang {' '.join(SOURCES)} --top {TOP}; synth -top {TOP}; check -assert; stat"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    cells = re.search(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 100
    statistics = result.stdout[result.stdout.rindex("Printing statistics"):]
    assert "DLATCH" not in statistics


def test_icarus_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "ctrl.vvp"),
                             "-s", TOP] + SOURCES, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == ""
