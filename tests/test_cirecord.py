# ==========================================================================================
# test_cirecord.py : record of a CI run from a trimmed report
# ==========================================================================================

import json
import os
import pathlib
import re
import shutil

import pytest

from ringclock import cirecord

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "cirecord"
LIMITS = CASE / "limits.toml"


def fake_git(changed=()):
    return lambda exclude: ("0123456789abcdef0123456789abcdef01234567", list(changed))


def copy_case(tmp_path):
    folder = tmp_path / "ringclock-w1"
    shutil.copytree(CASE, folder)
    return folder


def record(folder, tmp_path, timing=None, git=None):
    output = tmp_path / "ci-run.txt"
    lines = cirecord.write_record(folder, LIMITS, output, timing or tmp_path / "absent.txt",
                                  git or fake_git())
    assert output.read_text().splitlines() == lines
    return lines


def cells(line):
    return tuple(re.split(r"\s{2,}", line.strip()))


def section(lines, heading):
    start = lines.index(heading)
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"^\d\. ", lines[index])), len(lines))
    return lines[start:end]


# ------------------------------------------------------------------------------------------
# Known report
# ------------------------------------------------------------------------------------------

def test_known_report_gives_the_figure_table(tmp_path):
    lines = record(CASE, tmp_path)
    assert "make ci-record" in lines[0]
    figures = [cells(line) for line in section(lines, "2. Figures")]
    assert ("regulator_settle", "startup.vreg_settle_us", "ff_cold", "17.8269", "us", "<= 20",
            "pass") in figures
    assert ("preset_charge", "startup.preset_c1_us", "ss_hot", "0.195322", "us", "<= 0.25",
            "pass") in figures
    assert ("logic_cases", "logic.cases", "tt", "21", "-", ">= 10", "pass") in figures
    assert sum(1 for row in figures if row[0] == "capacitance") == 3


def test_rows_without_a_value_keep_their_status(tmp_path):
    rows = [cells(line) for line in section(record(CASE, tmp_path), "3. Rows without a value")]
    assert ("ring_fmin", "fail", "there is no [[bench]] named ring yet") in rows
    assert ("supply_jitter", "pending", "there is no [[bench]] named supply yet") in rows


def test_run_section_names_commit_verdict_and_untimed_run(tmp_path):
    run = dict(cells(line)[:2] for line in section(record(CASE, tmp_path), "1. Run")[4:]
               if len(cells(line)) >= 2)
    assert run["commit"] == "0123456789abcdef0123456789abcdef01234567"
    assert run["tree"] == "clean"
    assert run["verdict"] == "FAIL"
    assert run["whole run"] == "the run was not timed (absent.txt is absent)"


def test_changed_tree_is_listed(tmp_path):
    lines = record(CASE, tmp_path, git=fake_git(["benches/duty.py"]))
    assert any(cells(line) == ("tree", "1 paths differ from the commit") for line in lines)
    assert "Paths that differ: benches/duty.py." in lines


def test_bench_cpu_from_the_logs(tmp_path):
    rows = [cells(line) for line in section(record(CASE, tmp_path), "5. Bench CPU")]
    assert ("spec", "logic", "tt", "21.9") in rows
    assert ("fault logic_window_rising_edge", "logic", "tt", "10.5") in rows
    assert ("spec", "startup", "ss_hot", "not printed") in rows


# ------------------------------------------------------------------------------------------
# CPU lines and the run's time
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, seconds", [
    ("ring: ngspice cpu 723 s (user and system), wall 400 s\n", 723.0),
    ("[bench] CPU: band choice 190 s, band fit 600 s, total 2200 s\n", 2200.0),
    ("fmin_ghz = 1.0\nchild cpu time 788.4 s\n", 788.4),
    ("duty: 136.2 s of ngspice CPU at tt\n", 136.2),
    ("cpu time of the simulations: 21.4 s\n", 21.4),
    ("child cpu time 10.0 s\nchild cpu time 30.0 s\n", 30.0),
    ("total_pf = 497.000\n", None),
])
def test_cpu_line_of_each_bench(text, seconds):
    assert cirecord.bench_cpu(text) == seconds


def test_timed_run(tmp_path):
    timing = tmp_path / "ci-time.txt"
    timing.write_text("Command exited with non-zero status 2\nuser_s 9000.5\nsystem_s 60.0\n"
                      "wall_s 2400.0\nexit 2\n")
    run = dict(cells(line)[:2] for line in section(record(CASE, tmp_path, timing), "1. Run")[4:]
               if len(cells(line)) >= 2)
    assert run["whole run"] == ("9060 s of CPU (151.0 CPU minutes, 9000 s user and 60 s system), "
                                "2400 s wall, make test exit 2")


def test_timing_older_than_the_report_is_not_this_run(tmp_path):
    folder = copy_case(tmp_path)
    timing = tmp_path / "ci-time.txt"
    timing.write_text("user_s 1\nsystem_s 1\nwall_s 1\nexit 0\n")
    report = folder / "report.json"
    os.utime(timing, (report.stat().st_mtime - 60,) * 2)
    assert cirecord.load_timing(timing, report)[0] is None


@pytest.mark.parametrize("text", ["user_s 1\nsystem_s 1\nwall_s 1\n",
                                  "user_s 1\nsystem_s x\nwall_s 1\nexit 0\n",
                                  "user 1\nsystem_s 1\nwall_s 1\nexit 0\n"])
def test_garbled_timing_fails(tmp_path, text):
    timing = tmp_path / "ci-time.txt"
    timing.write_text(text)
    with pytest.raises(cirecord.RecordError):
        record(CASE, tmp_path, timing)


# ------------------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------------------

def run_main(folder, tmp_path):
    output = tmp_path / "ci-run.txt"
    code = cirecord.main(["--report", str(folder), "--config", str(LIMITS),
                          "--timing", str(tmp_path / "absent.txt"), "--output", str(output)])
    return code, output


def test_missing_report_fails(tmp_path, capsys):
    code, output = run_main(tmp_path / "nothing", tmp_path)
    assert code == 1 and not output.exists()
    assert "no report" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    text = (folder / "report.json").read_text()
    (folder / "report.json").write_text(text[: len(text) // 2])
    code, output = run_main(folder, tmp_path)
    assert code == 1 and not output.exists()
    assert "is not JSON" in capsys.readouterr().err


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


@pytest.mark.parametrize("change", [
    lambda report: report["checks"]["spec"]["figures"]["spec.capacitance"].pop("value"),
    lambda report: report["checks"]["spec"]["figures"]["spec.capacitance"].update(value=None),
    lambda report: report["figures"].update({"spec.capacitance": None}),
])
def test_figure_without_its_value_fails(tmp_path, change):
    folder = copy_case(tmp_path)
    edit_report(folder, change)
    assert run_main(folder, tmp_path)[0] == 1


def test_report_without_figures_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_report(folder, lambda report: report.update(figures={}))
    assert run_main(folder, tmp_path)[0] == 1


def test_report_without_verdict_fails(tmp_path):
    folder = copy_case(tmp_path)
    edit_report(folder, lambda report: report.pop("verdict"))
    assert run_main(folder, tmp_path)[0] == 1


@pytest.mark.parametrize("line", ["capacitance,tt,lots,pF,schematic",
                                  "capacitance,tt,497.0",
                                  "capacitance,tt,nan,pF,schematic"])
def test_garbled_values_fail(tmp_path, line):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    assert run_main(folder, tmp_path)[0] == 1


def test_missing_values_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    assert run_main(folder, tmp_path)[0] == 1


def test_machine_paths_are_made_neutral():
    text = f"see {cirecord.ROOT}/build/signoff/ringclock-w1/spec/ring/tt/command.log"
    assert cirecord.neutral(text) == "see build/signoff/ringclock-w1/spec/ring/tt/command.log"


def test_values_of_a_row_the_report_lacks_fail(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "ring_fmax,tt,4.27,GHz,schematic\n")
    assert run_main(folder, tmp_path)[0] == 1


# ------------------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------------------

def test_printed_figures_by_bench_and_corner(tmp_path):
    rows = [cells(line) for line in section(record(CASE, tmp_path), "6. Printed figures")]
    header = next(row for row in rows if row[0] == "bench")
    assert header == ("bench", "figure", "tt", "ss_hot")
    assert ("startup", "preset_c1_us", "-", "0.195322") in rows
    assert ("startup", "vreg_final_v", "-", "0.56929") in rows
    assert ("logic", "cases", "21", "-") in rows
    assert not any(row[0] == "logic" and row[1] == "case" for row in rows)


def test_last_printed_value_of_a_name_wins():
    assert cirecord.bench_figures("band = 2\nband = 1\nnote: band = 3 here\n", "log") == \
        {"band": "1"}


@pytest.mark.parametrize("line", ["vreg_ok_delay_ns = 1.2.3", "wide_threshold_ps = nan",
                                  "total_pf = lots"])
def test_garbled_printed_figure_fails(tmp_path, line):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "startup" / "ss_hot" / "command.log"
    log.write_text(log.read_text() + line + "\n")
    assert run_main(folder, tmp_path)[0] == 1


def test_missing_bench_log_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "spec" / "startup" / "ss_hot" / "command.log").unlink()
    code, output = run_main(folder, tmp_path)
    assert code == 1 and not output.exists()
    assert "startup at ss_hot left no command.log" in capsys.readouterr().err


TT_LOG     = "model bench at tt\nlock_time_us = 1.456\npm_min_deg = 66.6\n"
SS_HOT_LOG = "model bench at ss_hot\nlock_time_us = 1.452\npm_min_deg = 68.6\n"


@pytest.mark.parametrize("logs", [
    [("model", "tt", TT_LOG), ("model", "ss_hot", SS_HOT_LOG)],
    [("model", "ss_hot", SS_HOT_LOG), ("model", "tt", TT_LOG)],
])
def test_two_corners_in_either_order(logs):
    table, corners = cirecord.figure_table(logs)
    assert sorted(corners) == ["ss_hot", "tt"]
    assert table == {("model", "lock_time_us"): {"tt": "1.456", "ss_hot": "1.452"},
                     ("model", "pm_min_deg"): {"tt": "66.6", "ss_hot": "68.6"}}


def test_one_bench_and_corner_given_twice_fails():
    with pytest.raises(cirecord.RecordError):
        cirecord.figure_table([("model", "tt", TT_LOG), ("model", "tt", TT_LOG)])
