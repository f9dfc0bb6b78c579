# ==========================================================================================
# logicsta.py : control logic mapped to ASAP7 cells and timed in OpenSTA
# ==========================================================================================

import gzip
import os
import pathlib
import re
import shutil
import subprocess

from ringclock.logicrun import RTL, TOP

ROOT = pathlib.Path(__file__).resolve().parent.parent
SDC = ROOT / "rtl" / "ctrl.sdc"
LIBRARIES = {
    "tt": ("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
           "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"),
    "ss": ("asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib",
           "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
           "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz"),
}
IN_LOCK = ("report_checks -from [get_clocks fb_lock] -to [get_clocks ref] -path_delay max "
           "-digits 1")
LATENCY = re.compile(r"^(set fb_latency )([\d.]+)$", re.MULTILINE)
TIMEOUT_S = 300


class TimingError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise TimingError(f"{name} is not on PATH")
    return path


# ------------------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------------------

def libraries(work, corner="tt"):
    """The kit's RVT cell libraries at one corner, unpacked into work."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise TimingError("FLOW_HOME is not set, so the ASAP7 libraries cannot be found")
    if corner not in LIBRARIES:
        raise TimingError(f"no cell libraries for corner {corner}")
    paths = []
    for name in LIBRARIES[corner]:
        source = pathlib.Path(flow) / "platforms" / "asap7" / "lib" / "NLDM" / name
        if not source.is_file():
            raise TimingError(f"cell library {source.name} is missing")
        target = pathlib.Path(work) / name.removesuffix(".gz")
        opener = gzip.open if name.endswith(".gz") else open
        with opener(source, "rb") as packed:
            target.write_bytes(packed.read())
        paths.append(target)
    return paths


def synthesise(work, cells):
    """The RTL mapped by Yosys onto the given cells, as a netlist in work."""
    work = pathlib.Path(work)
    netlist = work / "ctrl.v"
    sources = " ".join(str(ROOT / "rtl" / name) for name in RTL)
    liberty = " ".join(f"-liberty {path}" for path in cells)
    script = (f"read_slang {sources} --top {TOP}; synth -top {TOP} -flatten; "
              f"dfflibmap -liberty {cells[0]}; abc {liberty}; opt_clean -purge; "
              f"hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; "
              f"setundef -zero; write_verilog -noattr {netlist}")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True,
                            text=True, cwd=work, timeout=TIMEOUT_S)
    if result.returncode != 0 or not netlist.is_file():
        raise TimingError("yosys failed: " + result.stdout[-2000:] + result.stderr[-2000:])
    return netlist


# ------------------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------------------

def reports(work, cells, netlist, sdc_text, sections):
    """OpenSTA's output for each labelled command, read with the given constraints."""
    work = pathlib.Path(work)
    sdc = work / "case.sdc"
    sdc.write_text(sdc_text)
    commands = [f"read_liberty {path}" for path in cells]
    commands += [f"read_verilog {netlist}", f"link_design {TOP}", f"read_sdc {sdc}"]
    for label, command in sections.items():
        commands += [f'puts "@@ {label}"', command]
    script = work / "case.tcl"
    script.write_text("\n".join(commands + ["exit"]) + "\n")
    result = subprocess.run([tool("sta"), "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    output = result.stdout + result.stderr
    # the kit's libraries warn about their own timing groups, the constraints must not warn
    if result.returncode != 0 or re.search(r"^(Error|Warning \d+: (?!\S+\.lib line))", output,
                                           re.MULTILINE):
        raise TimingError(output[-2000:])
    found = dict(re.findall(r"^@@ (\w+)\n(.*?)(?=^@@ |\Z)", output, re.MULTILINE | re.DOTALL))
    if sorted(found) != sorted(sections):
        raise TimingError(f"report sections {sorted(found)}")
    return found


def path_slack(report):
    """Slack in ps of the one path in a full-format report."""
    slacks = re.findall(r"^\s*([-\d.]+)\s+slack \((?:MET|VIOLATED)\)\s*$", report, re.MULTILINE)
    if len(slacks) != 1:
        raise TimingError(f"expected one path, found {len(slacks)}")
    return float(slacks[0])


def with_latency(sdc_text, latency_ps):
    """The constraints with fb_lock's source latency replaced."""
    text, count = LATENCY.subn(lambda match: f"{match[1]}{latency_ps:g}", sdc_text)
    if count != 1:
        raise TimingError("the constraints hold no single source latency on fb_lock")
    return text


def in_lock_slack(work, cells, netlist, sdc_text):
    """Setup slack in ps of the worst in-lock path from fb into ref's falling edge."""
    report = reports(work, cells, netlist, sdc_text, {"in_lock": IN_LOCK})["in_lock"]
    if "clock fb_lock (rise edge)" not in report or "clock ref' (rise edge)" not in report:
        raise TimingError("the in-lock path is not launched by fb_lock into ref's falling edge")
    return path_slack(report)
