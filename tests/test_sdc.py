# ==========================================================================================
# test_sdc.py : crossing constraints of the logic in OpenSTA
# ==========================================================================================

import pathlib
import re

import pytest

from ringclock import logicsta

ROOT = pathlib.Path(__file__).resolve().parent.parent
SDC = ROOT / "rtl" / "ctrl.sdc"
CROSSING_ENDPOINTS  = 9
MEASURED_LATENCY_PS = 50
LONG_LATENCY_PS     = 1800
FAILING_LATENCY_PS  = 2000


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The RTL mapped by Yosys onto the ASAP7 RVT cells at TT, with the libraries used."""
    work = tmp_path_factory.mktemp("sdc")
    cells = logicsta.libraries(work, "tt")
    return work, cells, logicsta.synthesise(work, cells)


def timing(mapped, sdc_text):
    """OpenSTA's reports of the crossings and the reference paths, by section."""
    sections = {}
    for label, path_from, path_to, delay in (("fb_ref_max", "fb", "ref", "max"),
                                             ("fb_ref_min", "fb", "ref", "min"),
                                             ("ref_fb", "ref", "fb", "min_max")):
        sections[label] = (f"report_checks -from [get_clocks {path_from}] "
                           f"-to [get_clocks {path_to}] -path_delay {delay} -format end "
                           f"-group_path_count 100")
    sections["ref_ref"] = ("report_checks -from [get_clocks ref] -to [get_clocks ref] "
                           "-path_delay max -group_path_count 20 -digits 0")
    try:
        return logicsta.reports(*mapped, sdc_text, sections)
    except logicsta.TimingError as error:
        raise RuntimeError(str(error)) from error


def in_lock(mapped, latency_ps):
    return logicsta.in_lock_slack(*mapped, logicsta.with_latency(SDC.read_text(), latency_ps))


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


# ------------------------------------------------------------------------------------------
# In-lock window
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    """The same mapping onto the SS cells, the corner where the in-lock window is tightest."""
    work = tmp_path_factory.mktemp("sdc_ss")
    cells = logicsta.libraries(work, "ss")
    return work, cells, logicsta.synthesise(work, cells)


def test_in_lock_path_meets_at_the_measured_latency(mapped, slow):
    assert f"set fb_latency {MEASURED_LATENCY_PS}\n" in SDC.read_text()
    assert logicsta.in_lock_slack(*mapped, SDC.read_text()) > 1000
    assert logicsta.in_lock_slack(*slow, SDC.read_text()) > 1000


def test_in_lock_slack_carries_the_derated_latency(mapped):
    near, far = in_lock(mapped, MEASURED_LATENCY_PS), in_lock(mapped, LONG_LATENCY_PS)
    assert near - far == pytest.approx(1.05 * (LONG_LATENCY_PS - MEASURED_LATENCY_PS), abs=0.2)


def test_a_long_latency_fails_the_in_lock_path(mapped, slow):
    assert in_lock(slow, LONG_LATENCY_PS) < 0
    assert in_lock(mapped, FAILING_LATENCY_PS) < 0


def test_in_lock_report_fails_without_its_clock(mapped):
    text = SDC.read_text()
    start = text.index("create_clock -name fb_lock")
    end = text.index("set_false_path -from [get_clocks ref] -to [get_clocks fb_lock]")
    stripped = text[:start] + text[end:].split("\n", 1)[1]
    with pytest.raises(logicsta.TimingError):
        logicsta.in_lock_slack(*mapped, stripped)


def test_slack_reading_needs_exactly_one_path():
    met = "  1971.7   data required time\n         92.5   slack (MET)\n"
    violated = "        -12.3   slack (VIOLATED)\n"
    assert logicsta.path_slack(met) == 92.5
    assert logicsta.path_slack(violated) == -12.3
    with pytest.raises(logicsta.TimingError):
        logicsta.path_slack(met + violated)
    with pytest.raises(logicsta.TimingError):
        logicsta.path_slack("No paths found.\n")


def test_latency_is_replaced_once_or_refused():
    text = "set fb_latency 50\n"
    assert logicsta.with_latency(text, 1800) == "set fb_latency 1800\n"
    with pytest.raises(logicsta.TimingError):
        logicsta.with_latency("create_clock -name ref -period 4000 [get_ports ref_clk]\n", 1800)
    with pytest.raises(logicsta.TimingError):
        logicsta.with_latency(text + text, 1800)
