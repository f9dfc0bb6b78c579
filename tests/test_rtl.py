# ==========================================================================================
# test_rtl.py : synthesis and compile of the control logic
# ==========================================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

from ringclock.logicrun import RTL, TOP

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / "rtl" / name) for name in RTL]


def synthesise(sources, tmp_path):
    """Yosys statistics of the synthesised design; a missing yosys is a failure."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH, so the logic cannot be synthesised")
    script = f"read_slang {' '.join(sources)} --top {TOP}; synth -top {TOP}; check -assert; stat"
    result = subprocess.run([yosys, "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "End of script." in result.stdout
    return result.stdout[result.stdout.rindex("Printing statistics"):]


def latches(statistics):
    return sum(int(count) for count, _ in
               re.findall(r"^\s+(\d+)\s+(\$_?\w*[Ll][Aa][Tt][Cc][Hh]\w*)\s*$", statistics,
                          re.MULTILINE))


def test_every_rtl_file_is_listed():
    assert sorted(path.name for path in (ROOT / "rtl").glob("*.sv")) == sorted(RTL)


def test_yosys_synthesises_without_latches(tmp_path):
    statistics = synthesise(SOURCES, tmp_path)
    cells = re.search(r"^\s+(\d+) cells$", statistics, re.MULTILINE)
    assert cells and int(cells.group(1)) > 100
    assert re.search(r"^\s+\d+\s+\$_DFF", statistics, re.MULTILINE)
    assert latches(statistics) == 0


def test_latch_count_sees_an_inferred_latch(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module ctrl (input logic g, input logic d, output logic q);\n"
                      "    always_latch if (g) q = d;\n"
                      "endmodule\n")
    assert latches(synthesise([str(source)], tmp_path)) == 1


def test_icarus_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "ctrl.vvp"),
                             "-s", TOP] + SOURCES, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == ""
