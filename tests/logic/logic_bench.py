# ==========================================================================================
# logic_bench.py : self-checking cases of the control logic
# ==========================================================================================

import json
import os
import pathlib
import traceback

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

from ringclock.logicrun import ADDRESS, CONTROLS, ENV_RESULTS, ClosedLoop, first_cycle
from ringclock.plant import band_table, offset_table, search_bands

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())

WINDOW            = 32
PRESET_WAIT       = 128
REGULATOR_WAIT    = 10000
REGULATOR_TIMEOUT = 10000
LOCK_LIMIT_S      = 3e-6
LOCK_BUDGET       = 750
VREG_OK_CYCLES    = 16
ACQUIRE_LIMIT     = 15
SETTLE_S          = 2e-6
PHASE_LIMIT_S     = 20e-12
STOP_DETECT_S     = 0.2e-6
VCTRL_LOW         = 0.15
VCTRL_HIGH        = 0.45
ACQUISITIONS      = 3
FREE_RUN_LIMIT_S  = 20e-6
BROWN_OUT_DETECT  = 4
SEARCH_TRIALS     = 5
MEASURE           = len(CONTROLS)
WIDE              = MEASURE + 1
VREG_OK           = MEASURE + 2


# ------------------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------------------

class Record:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.state = None

    def check(self, label, ok, detail=""):
        self.checks.append({"check": label, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    def save(self):
        with open(os.environ[ENV_RESULTS], "a") as results:
            entry = {"case": self.name, "checks": self.checks}
            if self.state is not None:
                entry["state"] = self.state
            results.write(json.dumps(entry) + "\n")


def case(function):
    """Register a case as a cocotb test that records its checks and never raises."""

    async def wrapper(dut):
        records = [Record(function.__name__)]
        try:
            extra = await function(dut, records[0])
            records += extra or []
            for record in records:
                record.check("ran to its end", True)
        except Exception:
            for record in records:
                record.check("ran to its end", False, traceback.format_exc(limit=3))
        for record in records:
            record.save()

    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__qualname__
    return cocotb.test()(wrapper)


# ------------------------------------------------------------------------------------------
# Plant set-up
# ------------------------------------------------------------------------------------------

def plant_params(setting):
    ring = CASES["rings"][setting["ring"]]
    params = dict(CASES["plant"])
    params["freq_hz"] = band_table(np.array(ring["de_ps"]) * 1e-12,
                                   np.array(ring["fs_ps"]) * 1e-12).tolist()
    if "icp_unit_a" in setting:
        params["icp_unit_a"] = setting["icp_unit_a"]
    return params


def bracketed(freq_hz, params, ratio):
    counts = search_bands(freq_hz, params, ratio, WINDOW)[2]
    return bool(np.any(np.abs(counts - WINDOW) <= 1))


# ------------------------------------------------------------------------------------------
# Edge watch
# ------------------------------------------------------------------------------------------

def level(handle):
    """Value of a signal, with an unknown bit read as 1 so that it counts against the logic."""
    value = handle.value
    return int(value) if value.is_resolvable else 1

class Watch:
    """Checks on the edges themselves, which a once-a-cycle trace cannot resolve."""

    def __init__(self, dut, period_fs):
        self.dut = dut
        self.period = period_fs
        self.band_changes = 0
        self.band_while_running = []
        self.divide_changes = 0
        self.divide_while_enabled = []
        self.ring_low_since = 0
        self.ring_pulse_open = False
        self.pulse_widths = []
        self.trials = 0
        self.trials_without_pulse = []
        self.out_en_low_since = 0
        self.pulsed = not level(dut.ring_en)
        self.search_windows = []
        self.tasks = [cocotb.start_soon(task()) for task in
                      (self.band, self.ring_enable, self.trial, self.divide, self.output,
                       self.window)]

    def now(self):
        return round(cocotb.utils.get_sim_time("fs"))

    async def band(self):
        while True:
            await self.dut.l.value_change
            await ReadOnly()
            if not level(self.dut.rst_n):
                continue
            self.band_changes += 1
            if level(self.dut.ring_en) or self.ring_low_since >= self.now():
                self.band_while_running.append(self.now())

    async def ring_enable(self):
        while True:
            await self.dut.ring_en.value_change
            await ReadOnly()
            if level(self.dut.ring_en):
                if self.ring_pulse_open:
                    self.pulse_widths.append(self.now() - self.ring_low_since)
                self.ring_pulse_open = False
            else:
                # a fall by reset, into a failed state or at a loss of vreg_ok is not a
                # trial's pulse
                self.ring_low_since = self.now()
                self.ring_pulse_open = (level(self.dut.rst_n) and not level(self.dut.cal_fail)
                                        and level(self.dut.reg_ready))
                self.pulsed = True

    async def trial(self):
        while True:
            await self.dut.u_sequencer.measure.value_change
            await ReadOnly()
            if level(self.dut.u_sequencer.measure):
                self.trials += 1
                if not self.pulsed:
                    self.trials_without_pulse.append(self.now())
                self.pulsed = False

    async def window(self):
        while True:
            await self.dut.u_window.done.value_change
            await ReadOnly()
            if level(self.dut.u_window.done) and level(self.dut.preset):
                self.search_windows.append((level(self.dut.l),
                                            level(self.dut.u_window.count)))

    async def output(self):
        while True:
            await self.dut.out_en.value_change
            await ReadOnly()
            if not level(self.dut.out_en):
                self.out_en_low_since = self.now()

    async def divide(self):
        while True:
            await self.dut.m.value_change
            await ReadOnly()
            if not level(self.dut.rst_n):
                continue
            self.divide_changes += 1
            if level(self.dut.out_en) or self.out_en_low_since >= self.now():
                self.divide_while_enabled.append(self.now())

    def close(self, record, searched=True):
        for task in self.tasks:
            task.cancel()
        record.check("L changes only while ring_en is low", not self.band_while_running,
                     f"{self.band_changes} changes, running at {self.band_while_running[:3]} fs")
        if searched:
            record.check("ring_en pulsed low before every trial",
                         self.trials > 0 and not self.trials_without_pulse,
                         f"{self.trials} trials, unpulsed at {self.trials_without_pulse[:3]} fs")
        else:
            record.check("no trial started", self.trials == 0, f"{self.trials} trials")
        wrong = [width for width in self.pulse_widths if width != self.period]
        record.check("ring_en pulses last one reference cycle", not wrong,
                     f"{len(self.pulse_widths)} pulses, widths {wrong[:3]} fs")
        record.check("m changes only while out_en is low", not self.divide_while_enabled,
                     f"{self.divide_changes} changes, "
                     f"enabled at {self.divide_while_enabled[:3]} fs")


# ------------------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------------------

async def cold_start(dut, params, ratio, writes=(), **options):
    loop = ClosedLoop(dut, params, probes=(dut.u_sequencer.measure, dut.wide, dut.vreg_ok),
                      **options)
    await loop.start()
    watch = Watch(dut, loop.period)
    loop.write("ratio", ratio)
    for register, value in writes:
        loop.write(register, value)
    await loop.wait_regulator()
    await loop.run(1)
    return loop, watch


def cycles_of(loop, seconds):
    return round(seconds * loop.plant.params["fref_hz"])


async def run_until(loop, name, seconds, value=1):
    await loop.run(cycles_of(loop, seconds), until=lambda run: run.last(name) == value)
    return loop.last(name) == value


def phase_error(loop):
    """Last detector fb edge against the nearest reference edge, in seconds."""
    period = 1.0 / loop.plant.params["fref_hz"]
    offset = (loop.plant.fb_edges[-1] - loop.plant.ref_edges[0]) % period
    return offset - period if offset > period / 2 else offset


def check_band(loop, record, ratio, band=None):
    """The locked band against the plant's own table, or against the written override."""
    kept = loop.last("band")
    if band is not None:
        return record.check("keeps the written band", kept == band and loop.last("l") == band,
                            f"band {kept}, l {loop.last('l')}, written {band}")
    nearest, allowed, counts = search_bands(loop.plant.freq, loop.plant.params, ratio, WINDOW)
    return record.check("keeps the band nearest N fref by the plant's table",
                        kept in allowed and loop.last("l") == kept,
                        f"band {kept}, l {loop.last('l')}, nearest {nearest} at "
                        f"{counts[nearest]:.2f} counts, allowed {allowed}")


async def lock_and_settle(loop, watch, record, ratio, start=None, limit=LOCK_LIMIT_S,
                          band=None):
    """Run to lock from the given cycle, let the loop settle, and check the locked state.

    From regulator ready, lock_late must match the lock time. After a restart request
    the timer starts with the search, so a lock within the limit must leave it clear.
    """
    ready = start is None
    start = first_cycle(loop.column("reg_ready")) if ready else start
    locked = await run_until(loop, "lock", limit + 1e-6)
    lock_cycle = len(loop.trace) - 1
    seconds = (lock_cycle - start) / loop.plant.params["fref_hz"]
    record.check(f"locks within {limit * 1e6:.2f} us", locked and seconds <= limit,
                 f"{seconds * 1e6:.3f} us")
    if not locked:
        return False
    late = lock_cycle - start > LOCK_BUDGET if ready else False
    record.check("lock_late matches the lock time", loop.last("lock_late") == late,
                 f"lock_late {loop.last('lock_late')} at {lock_cycle - start} cycles")
    check_band(loop, record, ratio, band)
    await loop.run(cycles_of(loop, SETTLE_S))
    held = all(loop.column("lock")[lock_cycle:])
    record.check("holds lock while settling", held)
    vctrl = loop.plant.filter.v
    record.check("locked vctrl within 0.15 to 0.45 V", VCTRL_LOW <= vctrl <= VCTRL_HIGH,
                 f"{vctrl:.4f} V")
    error = phase_error(loop)
    record.check("fb phase within 20 ps", abs(error) <= PHASE_LIMIT_S, f"{error * 1e12:.2f} ps")
    record.check("pump on, preset off, output on",
                 loop.last("cp_en") and not loop.last("preset") and loop.last("out_en"))
    record.check("n carries the ratio", loop.last("n") == ratio, f"n {loop.last('n')}")
    return held


def preset_before_window(loop, start):
    """Cycles of preset high before the first window that opens after start."""
    preset = loop.column("preset")
    windows = [row[MEASURE] for row in loop.trace]
    closed = first_cycle([not value for value in windows], start)
    opened = None if closed is None else first_cycle(windows, closed)
    if opened is None:
        return 0
    count = 0
    for index in range(opened - 1, -1, -1):
        if not preset[index]:
            break
        count += 1
    return count


def acquisition_lengths(loop, start=0):
    """Cycles that preset stays released in each acquisition after start."""
    preset = loop.column("preset")
    lengths = []
    run = 0
    for value in preset[start:]:
        if not value:
            run += 1
        elif run:
            lengths.append(run)
            run = 0
    return lengths + ([run] if run else [])


def fits_limit(cycles):
    """A failed acquisition takes its windows plus the wait for the ring's first edges."""
    return ACQUIRE_LIMIT * WINDOW <= cycles <= ACQUIRE_LIMIT * WINDOW + 8


async def read_register(loop, register):
    loop.dut.reg_addr.value = ADDRESS[register]
    await loop.run(1)
    return int(loop.dut.reg_rdata.value)


def false_locks(loop, dead=False):
    """Lock assertions while the ring is not phase-locked.

    With the pump dead every assertion is false. Otherwise an assertion is false when the
    detector's wide flag rises during it while vreg_ok has stayed high, so that a lock
    dropped by a brown-out is not held against the logic.
    """
    lock = loop.column("lock")
    wide = [row[WIDE] for row in loop.trace]
    good = [row[VREG_OK] for row in loop.trace]
    count = 0
    index = 0
    while index < len(lock):
        if not lock[index]:
            index += 1
            continue
        end = index
        while end < len(lock) and lock[end]:
            end += 1
        if dead:
            count += 1
        else:
            for cycle in range(index, end):
                if not good[cycle]:
                    break
                if wide[cycle]:
                    count += 1
                    break
        index = end
    return count


def end_state(loop, record, dead=False):
    """The status at the end of a case and its false locks, kept with its record."""
    record.state = {name: int(loop.last(name)) for name in ("cal_fail", "reg_fail", "out_en",
                                                           "lock", "reg_ready")}
    record.state["false_locks"] = false_locks(loop, dead)
    record.check("no false lock", record.state["false_locks"] == 0,
                 f"{record.state['false_locks']} false locks")


async def fails_without_a_loop(loop, watch, record):
    """A ring that runs free must end in cal_fail with the output off and no lock."""
    ready = first_cycle(loop.column("reg_ready"))
    failed = await run_until(loop, "cal_fail", FREE_RUN_LIMIT_S)
    seconds = (len(loop.trace) - ready) / loop.plant.params["fref_hz"]
    record.check("cal_fail set", failed, f"{seconds * 1e6:.2f} us after reg_ready")
    preset = loop.column("preset")
    releases = sum(1 for index in range(1, len(preset)) if preset[index - 1] and not preset[index])
    record.check("three acquisitions tried", releases == ACQUISITIONS, f"{releases} tried")
    await loop.run(cycles_of(loop, 2e-6))
    record.check("cal_fail held, reg_fail clear",
                 loop.last("cal_fail") and not loop.last("reg_fail"))
    record.check("output never enabled", not any(loop.column("out_en")),
                 f"{sum(loop.column('out_en'))} cycles enabled")
    record.check("never locked", not any(loop.column("lock")),
                 f"{sum(loop.column('lock'))} cycles locked")
    record.check("ring and pump off, preset held",
                 not loop.last("ring_en") and not loop.last("cp_en") and loop.last("preset"))
    end_state(loop, record, dead=True)
    watch.close(record)


# ------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------

def setting(name):
    return CASES["cases"][name]


async def plain_lock(dut, record, name):
    value = setting(name)
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    watch.close(record)
    return loop, watch


@case
async def cold_start_n6(dut, record):
    await plain_lock(dut, record, "cold_start_n6")


@case
async def cold_start_n12(dut, record):
    await plain_lock(dut, record, "cold_start_n12")


@case
async def ring_enable_pulses(dut, record):
    loop, watch = await plain_lock(dut, record, "ring_enable_pulses")
    record.check("five trials and one acquisition, each after ring_en was low",
                 watch.trials == SEARCH_TRIALS + 1
                 and len(watch.pulse_widths) == SEARCH_TRIALS,
                 f"{watch.trials} windows started, {len(watch.pulse_widths)} pulses")


@case
async def end_band_fast(dut, record):
    await plain_lock(dut, record, "end_band_fast")


@case
async def end_band_slow(dut, record):
    await plain_lock(dut, record, "end_band_slow")


@case
async def neighbour_below(dut, record):
    await plain_lock(dut, record, "neighbour_below")


@case
async def neighbour_above(dut, record):
    await plain_lock(dut, record, "neighbour_above")


@case
async def half_reference_trial(dut, record):
    await plain_lock(dut, record, "half_reference_trial")


@case
async def ratio_change(dut, record):
    value = setting("ratio_change")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    loop.write("ratio", value["new_ratio"])
    changed = len(loop.trace)
    dropped = await run_until(loop, "lock", 0.1e-6, value=0)
    record.check("lock released on a new ratio", dropped)
    await lock_and_settle(loop, watch, record, value["new_ratio"], start=changed,
                          limit=LOCK_LIMIT_S + PRESET_WAIT * 4e-9)
    record.check("preset held for the C1 wait before the first window",
                 preset_before_window(loop, changed) >= PRESET_WAIT,
                 f"{preset_before_window(loop, changed)} cycles")
    watch.close(record)


@case
async def band_override(dut, record):
    value = setting("band_override")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"],
                                   writes=[("band", 0x10 | value["band"])])
    await lock_and_settle(loop, watch, record, value["ratio"], band=value["band"])
    record.check("no search, the acquisition is the first window",
                 watch.trials == 1 and not watch.search_windows,
                 f"{watch.trials} windows started, {len(watch.pulse_widths)} pulses")
    watch.close(record)


@case
async def loss_and_relock(dut, record):
    value = setting("loss_and_relock")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    moved = np.array(params["freq_hz"]) * value["ring_scale"]
    loop.plant.retune(moved)
    stepped = len(loop.trace)
    lost = await run_until(loop, "lock", 1e-6, value=0)
    record.check("loses lock after the ring moves", lost)
    record.check("output off once lock is lost", not loop.last("out_en"))
    await lock_and_settle(loop, watch, record, value["ratio"], start=stepped,
                          limit=LOCK_LIMIT_S + 1e-6)
    record.check("preset held for the C1 wait before the first window",
                 preset_before_window(loop, stepped) >= PRESET_WAIT,
                 f"{preset_before_window(loop, stepped)} cycles")
    watch.close(record)


@case
async def out_of_range_cal_fail(dut, record):
    value = setting("out_of_range_cal_fail")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    failed = await run_until(loop, "cal_fail", LOCK_LIMIT_S)
    record.check("cal_fail set when no band brackets the target", failed)
    record.check("the plant has no band within one count of W",
                 not bracketed(loop.plant.freq, params, value["ratio"]))
    await loop.run(cycles_of(loop, 5e-6))
    record.check("cal_fail held", loop.last("cal_fail"))
    record.check("output never enabled", not any(loop.column("out_en")))
    record.check("never locked", not any(loop.column("lock")))
    record.check("status register shows cal_fail", await read_register(loop, "status") & 0x2)
    watch.close(record)


@case
async def failed_acquisitions(dut, record):
    value = setting("failed_acquisitions")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    failed = await run_until(loop, "cal_fail", 60e-6)
    record.check("cal_fail set after failed acquisitions", failed)
    preset = loop.column("preset")
    releases = sum(1 for index in range(1, len(preset)) if preset[index - 1] and not preset[index])
    record.check("three acquisitions tried", releases == ACQUISITIONS, f"{releases} tried")
    lengths = acquisition_lengths(loop)
    record.check(f"each acquisition gives up after {ACQUIRE_LIMIT} windows",
                 len(lengths) == ACQUISITIONS and all(fits_limit(length) for length in lengths),
                 f"{lengths} cycles with preset released")
    await loop.run(cycles_of(loop, 2e-6))
    record.check("output never enabled", not any(loop.column("out_en")))
    record.check("never locked", not any(loop.column("lock")))
    watch.close(record)


@case
async def edge_skew(dut, record):
    value = setting("edge_skew")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"],
                                   fb_skew_s=value["skews_ps"][0] * 1e-12,
                                   fb_jitter_s=value["jitter_ps"] * 1e-12, seed=value["seed"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    records = []
    for skew in value["skews_ps"]:
        name = f"edge_skew_{'m' if skew < 0 else 'p'}{abs(skew)}ps"
        segment = Record(name)
        loop.plant.skew = skew * 1e-12
        start = len(loop.trace)
        await loop.run(value["windows"] * WINDOW, until=lambda run: not run.last("lock"))
        held = all(loop.column("lock")[start:])
        segment.check(f"holds lock over {value['windows']} windows",
                      held and len(loop.trace) - start == value["windows"] * WINDOW,
                      f"{(len(loop.trace) - start) // WINDOW} windows")
        records.append(segment)
    watch.close(record)
    return records


@case
async def off_frequency(dut, record):
    value = setting("off_frequency")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"],
                                   fb_jitter_s=value["jitter_ps"] * 1e-12, seed=value["seed"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    flat = value["ratio"] * params["fref_hz"] * (1 + value["offset"])
    loop.plant.retune(np.full(np.shape(params["freq_hz"]), flat))
    lost = await run_until(loop, "lock", 3 * WINDOW * 4e-9, value=0)
    record.check("loses lock within three windows at 1/W off", lost)
    watch.close(record)


@case
async def output_divider_change(dut, record):
    value = setting("output_divider_change")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    locked = len(loop.trace)
    loop.write("divide", value["divide"])
    await loop.run(8)
    record.check("m follows the register", loop.last("m") == value["divide"],
                 f"m {loop.last('m')}")
    record.check("output enabled again", loop.last("out_en"))
    record.check("lock held across the change", all(loop.column("lock")[locked:]))
    record.check("output gated during the change", not all(loop.column("out_en")[locked:]))
    watch.close(record)


@case
async def register_access(dut, record):
    value = setting("register_access")
    params = plant_params(value)
    loop = ClosedLoop(dut, params, probes=(dut.u_sequencer.measure,))
    await loop.start()
    watch = Watch(dut, loop.period)
    reads = {}
    for register, written, expected in (("ratio", 3, 6), ("ratio", 15, 12),
                                        ("ratio", value["ratio"], value["ratio"]),
                                        ("divide", 2, 2), ("band", 0x05, 0x05),
                                        ("band", 0x00, 0x00), ("divide", 0, 0)):
        loop.write(register, written)
        await loop.run(2)
        reads[f"{register} {written}"] = (await read_register(loop, register), expected)
    status = await read_register(loop, "status")
    record.check("written values read back, ratio held within 6 to 12",
                 all(read == expected for read, expected in reads.values()), reads)
    record.check("status before ready is all zero", status == 0, f"{status:#04x}")
    await loop.wait_regulator()
    await loop.run(1)
    await lock_and_settle(loop, watch, record, value["ratio"])
    status = await read_register(loop, "status")
    expected = (loop.last("band") << 4) | 0x4 | 0x1
    record.check("status shows band, ready and lock", status == expected,
                 f"{status:#04x} against {expected:#04x}")
    watch.close(record)


@case
async def fast_end_cal_fail(dut, record):
    value = setting("fast_end_cal_fail")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    failed = await run_until(loop, "cal_fail", LOCK_LIMIT_S)
    record.check("cal_fail set when even band 0 is short of the target", failed)
    record.check("the plant has no band within one count of W",
                 not bracketed(loop.plant.freq, params, value["ratio"]))
    tried = [band for band, _ in watch.search_windows]
    record.check("search ends on bands 1 and 0", tried[-2:] == [1, 0] and len(tried) == 5,
                 f"bands tried {tried}")
    await loop.run(cycles_of(loop, 2e-6))
    record.check("cal_fail held", loop.last("cal_fail"))
    record.check("output never enabled", not any(loop.column("out_en")))
    record.check("never locked", not any(loop.column("lock")))
    record.check("ring and pump off, preset held",
                 not loop.last("ring_en") and not loop.last("cp_en") and loop.last("preset"))
    watch.close(record)


@case
async def dead_feedback(dut, record):
    value = setting("dead_feedback")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    searched = len(watch.search_windows)
    loop.stop_feedback()
    lost = await run_until(loop, "lock", 2 * WINDOW * 4e-9, value=0)
    record.check("loses lock within two windows of fb stopping", lost)
    record.check("output off once lock is lost", not loop.last("out_en"))
    failed = await run_until(loop, "cal_fail", LOCK_LIMIT_S)
    record.check("cal_fail set after a search that counts nothing", failed)
    counts = [count for _, count in watch.search_windows[searched:]]
    record.check("every search window reads 0", len(counts) == SEARCH_TRIALS
                 and not any(counts), f"counts {counts}")
    await loop.run(cycles_of(loop, 1e-6))
    record.check("never locked again, output held off",
                 not loop.last("lock") and not loop.last("out_en") and loop.last("cal_fail"))
    watch.close(record)


@case
async def reset_while_running(dut, record):
    value = setting("reset_while_running")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    held = len(loop.trace)
    await loop.reset(value["reset_cycles"])
    during = loop.trace[held + 1:held + value["reset_cycles"]]
    expected = {"ring_en": 0, "l": 0, "n": 12, "m": 0, "cp_en": 0, "preset": 1, "out_en": 0,
                "lock": 0, "cal_fail": 0, "band": 0, "reg_ready": 0, "bias_en": 0,
                "ldo_en": 0, "reg_fail": 0, "lock_late": 0, "ref_lost": 0,
                "vreg_lost": 0}
    wrong = {name: row[CONTROLS.index(name)] for row in during for name, reset in
             expected.items() if row[CONTROLS.index(name)] != reset}
    record.check("every output at its reset value while rst_n is low", during and not wrong,
                 f"{wrong}")
    record.check("vreg_ok falls with ldo_en", not int(dut.vreg_ok.value))
    await loop.wait_regulator()
    await loop.run(1)
    ready = first_cycle(loop.column("reg_ready"), held + value["reset_cycles"])
    record.check("regulator ready again after the counted wait",
                 ready is not None and ready - held >= REGULATOR_WAIT,
                 f"{None if ready is None else ready - held} cycles")
    if ready is not None:
        await lock_and_settle(loop, watch, record, value["ratio"], start=ready)
    watch.close(record)


@case
async def reference_stopped(dut, record):
    value = setting("reference_stopped")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    rises = []

    async def rising(name):
        while True:
            await RisingEdge(getattr(dut, name))
            rises.append((name, round(cocotb.utils.get_sim_time("fs"))))

    tasks = [cocotb.start_soon(rising(name)) for name in ("lock", "out_en")]
    stopped = len(loop.trace)
    vctrl = loop.plant.filter.v
    await loop.stop_reference(cycles_of(loop, value["stop_s"]))
    returned = len(loop.trace)
    detected = first_cycle([not row for row in loop.column("out_en")], stopped)
    delay = None if detected is None else (detected - stopped) / params["fref_hz"]
    record.check(f"lock and out_en drop within {STOP_DETECT_S * 1e6:.1f} us of ref stopping",
                 delay is not None and delay <= STOP_DETECT_S
                 and not loop.trace[detected][CONTROLS.index("lock")],
                 f"{None if delay is None else round(delay * 1e9, 1)} ns")
    record.check("lock and out_en held low while ref is stopped",
                 detected is not None and not any(loop.column("out_en")[detected:returned])
                 and not any(loop.column("lock")[detected:returned]))
    record.check("the detector pumps vctrl down while ref is stopped",
                 loop.plant.filter.v < vctrl - 0.05,
                 f"{vctrl:.3f} to {loop.plant.filter.v:.3f} V")
    await lock_and_settle(loop, watch, record, value["ratio"], start=returned,
                          limit=LOCK_LIMIT_S + PRESET_WAIT * 4e-9)
    relocked = first_cycle(loop.column("lock"), returned)
    for task in tasks:
        task.cancel()
    relock_time = None if relocked is None else relocked * loop.period + loop.origin
    early = [rise for rise in rises if relock_time is None or rise[1] < relock_time - loop.period]
    record.check("lock and out_en stay low from the stop to the relock", not early,
                 f"rises at {early[:3]} fs")
    events = await read_register(loop, "events")
    record.check("EVENTS shows ref_lost and no late lock", events == 0x2, f"{events:#04x}")
    watch.close(record)


@case
async def regulator_never_ready(dut, record):
    value = setting("regulator_never_ready")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"], vreg_ok_after_s=None)
    enabled = first_cycle(loop.column("ldo_en"))
    failed = first_cycle(loop.column("reg_fail"))
    record.check("reg_fail set at the end of the timeout",
                 failed is not None and enabled is not None
                 and abs(failed - enabled - REGULATOR_WAIT - REGULATOR_TIMEOUT) <= 2,
                 f"{None if failed is None else failed - enabled} cycles after ldo_en")
    loop.write("ratio", value["ratio"])
    await loop.run(cycles_of(loop, 2e-6))
    record.check("a RATIO write does not start a search", not any(loop.column("ring_en")))
    record.check("never ready, never locked, output never enabled",
                 not any(loop.column("reg_ready")) and not any(loop.column("lock"))
                 and not any(loop.column("out_en")))
    status = await read_register(loop, "status")
    record.check("STATUS shows reg_fail alone", status == 0x08, f"{status:#04x}")
    end_state(loop, record)
    watch.close(record, searched=False)


@case
async def regulator_late(dut, record):
    value = setting("regulator_late")
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"],
                                   vreg_ok_after_s=value["vreg_ok_after_s"])
    enabled = first_cycle(loop.column("ldo_en"))
    ready = first_cycle(loop.column("reg_ready"))
    after = round(value["vreg_ok_after_s"] * params["fref_hz"])
    record.check("reg_ready waits for the synchronised vreg_ok",
                 ready is not None and enabled is not None
                 and after <= ready - enabled <= after + VREG_OK_CYCLES + 4,
                 f"{None if ready is None else ready - enabled} cycles after ldo_en, "
                 f"vreg_ok at {after}")
    await lock_and_settle(loop, watch, record, value["ratio"])
    watch.close(record)


async def slow_lock(dut, record, name):
    value = setting(name)
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    ready = first_cycle(loop.column("reg_ready"))
    locked = await run_until(loop, "lock", 15e-6)
    cycles = len(loop.trace) - 1 - ready
    record.check("locks after the 3 us budget", locked and cycles > LOCK_BUDGET,
                 f"{cycles / params['fref_hz'] * 1e6:.3f} us")
    record.check("lock_late set", loop.last("lock_late"))
    lengths = acquisition_lengths(loop, ready)
    record.check(f"earlier acquisitions give up after {ACQUIRE_LIMIT} windows",
                 len(lengths) >= 2 and all(fits_limit(length) for length in lengths[:-1]),
                 f"{lengths} cycles with preset released")
    if locked:
        check_band(loop, record, value["ratio"])
    events = await read_register(loop, "events")
    record.check("EVENTS shows lock_late", events == 0x1, f"{events:#04x}")
    watch.close(record)


@case
async def slow_acquisition(dut, record):
    await slow_lock(dut, record, "slow_acquisition")


@case
async def slow_acquisition_late(dut, record):
    await slow_lock(dut, record, "slow_acquisition_late")


@case
async def dead_pump(dut, record):
    value = setting("dead_pump")
    params = plant_params(value)
    records = []
    for ratio in value["ratios"]:
        segment = Record(f"dead_pump_n{ratio}")
        loop, watch = await cold_start(dut, params, ratio)
        await fails_without_a_loop(loop, watch, segment)
        records.append(segment)
    record.check("every ratio run", len(records) == len(value["ratios"]))
    return records


@case
async def kept_band_off(dut, record):
    value = setting("kept_band_off")
    params = plant_params(value)
    records = []
    for fraction in value["fractions"]:
        segment = Record(f"kept_band_off_{fraction * 100:g}pct".replace(".", "p"))
        moved = dict(params, freq_hz=offset_table(params["freq_hz"], params, value["ratio"],
                                                  WINDOW, fraction).tolist())
        loop, watch = await cold_start(dut, moved, value["ratio"])
        nearest = search_bands(moved["freq_hz"], moved, value["ratio"], WINDOW)[0]
        await fails_without_a_loop(loop, watch, segment)
        segment.check("kept the band nearest N fref", loop.last("band") == nearest,
                      f"band {loop.last('band')}, nearest {nearest}")
        records.append(segment)
    record.check("every offset run", len(records) == len(value["fractions"]))
    return records


@case
async def vreg_ok_single_pulse(dut, record):
    value = setting("vreg_ok_single_pulse")
    params = plant_params(value)
    rise = value["pulse_at_s"]
    samples = []

    async def sampled():
        while True:
            await RisingEdge(dut.vreg_ok_sync)
            samples.append(round(cocotb.utils.get_sim_time("fs")))

    task = cocotb.start_soon(sampled())
    loop, watch = await cold_start(dut, params, value["ratio"],
                                   vreg_ok_pattern=[(rise, 1), (rise + value["pulse_s"], 0)])
    task.cancel()
    record.check("the pulse reached the logic as one synchronised high cycle",
                 len(samples) == 1, f"{len(samples)} rises")
    enabled = first_cycle(loop.column("ldo_en"))
    failed = first_cycle(loop.column("reg_fail"))
    record.check("reg_fail set at the end of the timeout",
                 failed is not None and enabled is not None
                 and abs(failed - enabled - REGULATOR_WAIT - REGULATOR_TIMEOUT) <= 2,
                 f"{None if failed is None else failed - enabled} cycles after ldo_en")
    await loop.run(cycles_of(loop, 2e-6))
    record.check("never ready, no trial, output never enabled",
                 not any(loop.column("reg_ready")) and not any(loop.column("ring_en"))
                 and not any(loop.column("out_en")) and not any(loop.column("lock")))
    status = await read_register(loop, "status")
    record.check("STATUS shows reg_fail alone", status == 0x08, f"{status:#04x}")
    end_state(loop, record)
    watch.close(record, searched=False)


async def brown_out(dut, record, name):
    value = setting(name)
    params = plant_params(value)
    loop, watch = await cold_start(dut, params, value["ratio"])
    await lock_and_settle(loop, watch, record, value["ratio"])
    fell = len(loop.trace)
    cycles = cycles_of(loop, value["seconds"])
    loop.brown_out(value["ring_scale"])
    await loop.run(cycles // 2)
    status = await read_register(loop, "status")
    record.check("STATUS blames the regulator, not calibration", status & 0x0F == 0,
                 f"{status:#04x} halfway through")
    await loop.run(cycles - cycles // 2 - 1)
    loop.recover()
    restored = len(loop.trace)
    lost = first_cycle([not row for row in loop.column("lock")], fell)
    record.check(f"lock and out_en drop within {BROWN_OUT_DETECT} cycles of vreg_ok",
                 lost is not None and lost - fell <= BROWN_OUT_DETECT
                 and not loop.trace[lost][CONTROLS.index("out_en")],
                 f"{None if lost is None else lost - fell} cycles")
    during = loop.trace[fell + BROWN_OUT_DETECT:restored]
    held = {name: sum(row[CONTROLS.index(name)] for row in during)
            for name in ("lock", "out_en", "reg_ready", "ring_en", "cp_en", "cal_fail",
                         "reg_fail")}
    record.check("ring, pump, lock, output and reg_ready off while vreg_ok is low",
                 not any(held.values()) and all(row[CONTROLS.index("preset")] for row in during),
                 f"cycles high {held}")
    ready = first_cycle(loop.column("reg_ready"), restored)
    if ready is None:
        await run_until(loop, "reg_ready", (VREG_OK_CYCLES + PRESET_WAIT + 8) * 4e-9)
        ready = first_cycle(loop.column("reg_ready"), restored)
    record.check("reg_ready again once vreg_ok has held",
                 ready is not None and ready - restored >= VREG_OK_CYCLES,
                 f"{None if ready is None else ready - restored} cycles after vreg_ok")
    if ready is not None:
        await lock_and_settle(loop, watch, record, value["ratio"], start=ready)
    events = await read_register(loop, "events")
    record.check("EVENTS shows vreg_lost alone", events == 0x4, f"{events:#04x}")
    record.check("never failed", not any(loop.column("cal_fail"))
                 and not any(loop.column("reg_fail")))
    end_state(loop, record)
    watch.close(record)


@case
async def brown_out_1us(dut, record):
    await brown_out(dut, record, "brown_out_1us")


@case
async def brown_out_100us(dut, record):
    await brown_out(dut, record, "brown_out_100us")
