# ==========================================================================================
# test_sdc.py : crossing constraints of the logic in OpenSTA
# ==========================================================================================

import gzip
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from ringclock.logicrun import RTL, TOP

ROOT = pathlib.Path(__file__).resolve().parent.parent
SDC = ROOT / "rtl" / "ctrl.sdc"
LIBRARIES = ("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
             "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
             "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
CROSSING_ENDPOINTS = 9


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The RTL mapped by Yosys onto the ASAP7 RVT cells at TT, with the libraries used."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        pytest.fail("FLOW_HOME is not set, so the ASAP7 libraries cannot be found")
    work = tmp_path_factory.mktemp("sdc")
    libraries = []
    for name in LIBRARIES:
        source = pathlib.Path(flow) / "platforms" / "asap7" / "lib" / "NLDM" / name
        target = work / name.removesuffix(".gz")
        opener = gzip.open if name.endswith(".gz") else open
        with opener(source, "rb") as packed:
            target.write_bytes(packed.read())
        libraries.append(target)
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL)
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    script = (f"read_slang {sources} --top {TOP}; synth -top {TOP} -flatten; "
              f"dfflibmap -liberty {libraries[0]}; abc {liberty}; opt_clean -purge; "
              f"hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; "
              f"setundef -zero; write_verilog -noattr {work / 'ctrl.v'}")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True,
                            text=True, cwd=work, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return work, libraries


def timing(mapped, sdc_text):
    """OpenSTA's reports of the crossings and the reference paths, by section."""
    work, libraries = mapped
    sdc = work / "case.sdc"
    sdc.write_text(sdc_text)
    commands = [f"read_liberty {path}" for path in libraries]
    commands += [f"read_verilog {work / 'ctrl.v'}", f"link_design {TOP}", f"read_sdc {sdc}"]
    for label, path_from, path_to, delay in (("fb_ref_max", "fb", "ref", "max"),
                                             ("fb_ref_min", "fb", "ref", "min"),
                                             ("ref_fb", "ref", "fb", "min_max")):
        commands += [f'puts "@@ {label}"',
                     f"report_checks -from [get_clocks {path_from}] -to [get_clocks {path_to}] "
                     f"-path_delay {delay} -format end -group_path_count 100"]
    commands += ['puts "@@ ref_ref"',
                 "report_checks -from [get_clocks ref] -to [get_clocks ref] -path_delay max "
                 "-group_path_count 20 -digits 0", "exit"]
    script = work / "case.tcl"
    script.write_text("\n".join(commands) + "\n")
    result = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    # the kit's libraries warn about their own timing groups, the constraints must not warn
    if result.returncode != 0 or re.search(r"^(Error|Warning \d+: (?!\S+\.lib line))", output,
                                           re.MULTILINE):
        raise RuntimeError(output[-2000:])
    sections = dict(re.findall(r"^@@ (\w+)\n(.*?)(?=^@@ |\Z)", output, re.MULTILINE | re.DOTALL))
    if sorted(sections) != ["fb_ref_max", "fb_ref_min", "ref_fb", "ref_ref"]:
        raise RuntimeError(f"report sections {sorted(sections)}")
    return sections


def bounded(report):
    """(required, slack) of each endpoint in an end-format report."""
    return [(float(required), float(slack)) for required, slack in
            re.findall(r"^\S+/D \(\S+\)\s+([-\d.]+)\s+[-\d.]+\s+([-\d.]+) \((?:MET|VIOLATED)\)",
                       report, re.MULTILINE)]


def test_gray_bus_and_watchdog_flag_are_bounded_to_1ns(mapped):
    endpoints = bounded(timing(mapped, SDC.read_text())["fb_ref_max"])
    assert len(endpoints) == CROSSING_ENDPOINTS
    assert all(900 < required <= 1000 and slack > 0 for required, slack in endpoints)


def test_no_hold_and_no_ref_to_fb_path_is_timed(mapped):
    sections = timing(mapped, SDC.read_text())
    assert "No paths found" in sections["fb_ref_min"]
    assert "No paths found" in sections["ref_fb"]


def test_falling_edge_windows_are_timed_over_half_a_period(mapped):
    report = timing(mapped, SDC.read_text())["ref_ref"]
    assert re.search(r"^\s+2000\s+2000\s+clock ref' \(rise edge\)\n.*?"
                     r"^\s+4000\s+4000\s+clock ref \(rise edge\)", report,
                     re.MULTILINE | re.DOTALL)


def test_plain_asynchronous_groups_would_drop_the_bound(mapped):
    text = SDC.read_text()
    assert "-allow_paths " in text
    sections = timing(mapped, text.replace("-allow_paths ", ""))
    assert bounded(sections["fb_ref_max"]) == []


def test_a_garbled_constraint_fails(mapped):
    with pytest.raises(RuntimeError):
        timing(mapped, SDC.read_text() + "set_max_delay -from [get_clocks nokit] 1000\n")
