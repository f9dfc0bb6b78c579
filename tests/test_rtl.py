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


def ports(sources, tmp_path):
    """Inputs and outputs of the top, by Yosys' reading of the sources."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH, so the ports cannot be read")
    script = (f"read_slang {' '.join(sources)} --top {TOP}; hierarchy -top {TOP}; "
              f"tee -q -o {tmp_path / 'inputs.txt'} select -list {TOP}/i:*; "
              f"tee -q -o {tmp_path / 'outputs.txt'} select -list {TOP}/o:*")
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = [set(re.findall(rf"^{TOP}/(\w+)$", (tmp_path / f"{kind}.txt").read_text(),
                            re.MULTILINE)) for kind in ("inputs", "outputs")]
    return found[0], found[1]


def test_top_takes_wide_and_reports_vreg_lost(tmp_path):
    inputs, outputs = ports(SOURCES, tmp_path)
    assert {"ref_clk", "fb", "rst_n", "vreg_ok", "wide"} <= inputs
    assert {"vreg_lost", "reg_ready", "reg_fail", "cal_fail", "lock", "out_en"} <= outputs
    assert not inputs & outputs


def test_port_reading_fails_on_a_garbled_source(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module ctrl (input logic wide, output logic q);\n    assign q = ;\n"
                      "endmodule\n")
    with pytest.raises(AssertionError):
        ports([str(source)], tmp_path)
