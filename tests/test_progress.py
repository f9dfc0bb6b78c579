# ==========================================================================================
# test_progress.py : stage lines and the figure table
# ==========================================================================================

import io
import re
import resource
import types

import pytest

from ringclock import progress

LIMITS = """
[[spec]]
name   = "bandwidth_low"
figure = "model.bw_min_mhz"
min    = 3
unit   = "MHz"

[[spec]]
name   = "bandwidth_high"
figure = "model.bw_max_mhz"
max    = 20
unit   = "MHz"

[[spec]]
name    = "reference_spur"
figure  = "loop.spur_dbc"
max     = -35
unit    = "dBc"
corners = ["ss_hot"]
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def cells(line):
    return tuple(re.split(r"\s{2,}", line.strip()))


# ------------------------------------------------------------------------------------------
# CPU so far
# ------------------------------------------------------------------------------------------

def test_cpu_adds_own_and_children_user_and_system():
    times = {resource.RUSAGE_SELF: (1.0, 2.0), resource.RUSAGE_CHILDREN: (4.0, 8.0)}

    def usage(who):
        user, system = times[who]
        return types.SimpleNamespace(ru_utime=user, ru_stime=system)

    assert progress.cpu_seconds(usage) == 15.0


def test_stage_line_names_the_part_and_both_times():
    assert progress.stage_line("ring table at 2 ps", 154.4, 81.6) == \
        "  ring table at 2 ps done: 154 s of CPU and 82 s of wall time so far"


def test_stage_prints_at_once():
    stream = io.StringIO()
    progress.stage("pump sweep", stream)
    assert re.fullmatch(r"  pump sweep done: \d+ s of CPU and \d+ s of wall time so far\n",
                        stream.getvalue())


# ------------------------------------------------------------------------------------------
# Figures beside their limits
# ------------------------------------------------------------------------------------------

def test_each_figure_gets_its_own_bound(limits):
    lines = progress.figure_lines({"bw_min_mhz": 6.20298, "bw_max_mhz": 13.2164, "pm": 66.6},
                                  progress.bench_limits("model", limits))
    rows = [cells(line) for line in lines]
    assert rows[0] == ("figure", "value", "row", "limit")
    assert ("bw_min_mhz", "6.20298", "bandwidth_low", "at least 3 MHz") in rows
    assert ("bw_max_mhz", "13.2164", "bandwidth_high", "at most 20 MHz") in rows
    assert ("pm", "66.6", "-", "no row") in rows


def test_a_row_held_at_one_corner_says_so(limits):
    lines = progress.figure_lines({"spur_dbc": -79.2}, progress.bench_limits("loop", limits))
    assert cells(lines[1]) == ("spur_dbc", "-79.2", "reference_spur", "at most -35 dBc, ss_hot only")


def test_show_prints_the_table(limits):
    stream = io.StringIO()
    assert progress.show("model", {"bw_max_mhz": 13.2}, limits, stream)
    assert "at most 20 MHz" in stream.getvalue()


@pytest.mark.parametrize("text", ["[[spec]\nname = 1\n",
                                  '[[spec]]\nname = "x"\nfigure = "model.a"\nunit = "s"\n',
                                  '[[spec]]\nname = "x"\nfigure = "model.a"\nmax = "ten"\n',
                                  '[[spec]]\nname = "x"\nfigure = "jitter.a"\nmax = 4\n'])
def test_garbled_or_foreign_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(progress.ProgressError):
        progress.bench_limits("model", path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(progress.ProgressError):
        progress.bench_limits("model", tmp_path / "absent.toml")


def test_show_reports_unreadable_limits_without_raising(tmp_path):
    stream = io.StringIO()
    assert not progress.show("model", {"bw_max_mhz": 13.2}, tmp_path / "absent.toml", stream)
    assert stream.getvalue().startswith("  limits not shown: cannot read the limits")


def test_a_figure_that_is_no_number_fails(limits):
    with pytest.raises(progress.ProgressError):
        progress.figure_lines({"bw_max_mhz": "13.2"}, progress.bench_limits("model", limits))


def test_the_locked_limits_give_the_make_benches_their_rows():
    for bench, figure in (("model", "lock_time_us"), ("jitter", "rj_rms_ps")):
        assert figure in progress.bench_limits(bench)
