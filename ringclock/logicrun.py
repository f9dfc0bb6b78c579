# ==========================================================================================
# logicrun.py : control logic in Icarus, closed around the plant
# ==========================================================================================

import heapq
import json
import os
import pathlib
import sys
import tempfile

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ringclock.plant import Plant, checked_params

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["reset_sync.sv", "synchroniser.sv", "fb_counter.sv", "watchdog.sv", "window_counter.sv",
       "sequencer.sv", "registers.sv", "ctrl.sv"]
TOP = "ctrl"

FEMTO = 1e15
CONTROLS = ("ring_en", "l", "n", "m", "cp_en", "preset", "out_en", "lock", "cal_fail", "band",
            "reg_ready", "bias_en", "ldo_en", "reg_fail", "lock_late", "ref_lost", "vreg_lost")
ADDRESS = {"ratio": 0, "divide": 1, "band": 2, "status": 3, "events": 4}

RELEASE_CYCLES = 3
VREG_OK_AFTER_S = 20e-6
LOCK_TIMEOUT_S = 40e-6
ENV_PARAMS = "RINGCLOCK_LOGIC_PARAMS"
ENV_RATIOS = "RINGCLOCK_LOGIC_RATIOS"
ENV_RESULTS = "RINGCLOCK_LOGIC_RESULTS"


class LogicRunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------------------

class ClosedLoop:
    """Drives ref, fb, wide and vreg_ok of the logic, one plant cycle at a time.

    Each cycle is computed at the falling edge of ref before its rising edge, from the
    controls held at that moment, so fb edges up to half a period early can be placed.
    vreg_ok rises vreg_ok_after_s after ldo_en and falls with it, or never with None.
    vreg_ok_pattern replaces that rise by levels at given seconds after ldo_en rises.
    """

    # one regulator per simulation, the last loop started owns it
    regulator_task = None

    def __init__(self, dut, params, fb_skew_s=0.0, fb_jitter_s=0.0, seed=1, probes=(),
                 unknown=None, vreg_ok_after_s=VREG_OK_AFTER_S, vreg_ok_pattern=None):
        self.dut = dut
        if vreg_ok_pattern is None:
            vreg_ok_pattern = [] if vreg_ok_after_s is None else [(vreg_ok_after_s, 1)]
        times = [time for time, _ in vreg_ok_pattern]
        if any(time <= 0 for time in times) or times != sorted(set(times)):
            raise LogicRunError("vreg_ok pattern times must rise from above zero")
        self.vreg_ok_pattern = [(round(time * FEMTO), int(bool(level)))
                                for time, level in vreg_ok_pattern]
        self.reference = True
        self.fb_dead = False
        self.sagged = None
        self.unknown = unknown
        self.period = round(FEMTO / params["fref_hz"])
        self.origin = round(get_sim_time("fs"))
        self.plant = Plant(params, fb_skew_s, fb_jitter_s, seed,
                           start_s=(self.origin + self.period) / FEMTO)
        self.cycles = 0
        self.events = []
        self.order = 0
        self.writes = []
        self.writing = False
        self.fb = dut.fb
        self.wide = dut.wide
        self.ref = dut.ref_clk
        self.raw = [getattr(dut, name)._handle for name in CONTROLS]
        self.raw += [probe._handle for probe in probes]
        self.trace = []
        self.vctrl = []

    @property
    def now(self):
        return round(get_sim_time("fs"))

    def last(self, name):
        return self.trace[-1][CONTROLS.index(name)]

    def column(self, name):
        index = CONTROLS.index(name)
        return [row[index] for row in self.trace]

    def write(self, register, value):
        self.writes.append((ADDRESS[register], value))

    # signals
    def read_controls(self):
        # The raw bit strings are read because building a LogicArray for every output on
        # every cycle takes half the run time.
        values = []
        for handle in self.raw:
            bits = handle.get_signal_val_binstr()
            try:
                values.append(int(bits, 2))
            except ValueError:
                if self.unknown is None:
                    raise LogicRunError(f"{handle.get_name_string()} reads {bits} at "
                                        f"{self.now} fs") from None
                self.unknown(handle.get_name_string(), bits)
                values.append(int("".join(bit if bit in "01" else "0" for bit in bits), 2))
        return tuple(values)

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.wide.value = 0
        dut.rst_n.value = 0
        dut.vreg_ok.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        if ClosedLoop.regulator_task is not None:
            ClosedLoop.regulator_task.cancel()
        ClosedLoop.regulator_task = cocotb.start_soon(self.regulator())
        await Timer(self.period // 2, unit="fs")
        await self.run(reset_cycles)
        dut.rst_n.value = 1
        await self.run(RELEASE_CYCLES)

    async def regulator(self):
        ldo_en = self.dut.ldo_en
        while True:
            await RisingEdge(ldo_en)
            enabled = self.now
            for time, level in self.vreg_ok_pattern:
                due = Timer(enabled + time - self.now, unit="fs")
                if await First(due, FallingEdge(ldo_en)) is not due:
                    break
                self.dut.vreg_ok.value = level
            else:
                await FallingEdge(ldo_en)
            self.dut.vreg_ok.value = 0

    def brown_out(self, ring_scale):
        """vreg_ok low from this falling edge, with the ring's table scaled as a sagging vreg
        would slow it, until recover() is called."""
        if self.sagged is not None:
            raise LogicRunError("a brown-out is already under way")
        self.sagged = self.plant.freq
        self.dut.vreg_ok.value = 0
        self.plant.retune(self.sagged * ring_scale)

    def recover(self):
        """vreg_ok high again and the ring's own table back."""
        if self.sagged is None:
            raise LogicRunError("no brown-out to recover from")
        self.plant.retune(self.sagged)
        self.sagged = None
        self.dut.vreg_ok.value = 1

    async def reset(self, cycles):
        """Hold rst_n low for whole cycles from this falling edge, then release it."""
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(RELEASE_CYCLES)

    def stop_feedback(self):
        """Hold fb low at the logic and the detector from now on, as a dead divider would."""
        self.fb_dead = True
        self.plant.divider_dead = True
        self.events = [event for event in self.events if event[2] is not self.fb]
        heapq.heapify(self.events)
        self.fb.value = Immediate(0)

    async def stop_reference(self, cycles):
        """Hold ref low for whole cycles while the ring and the detector run on."""
        self.reference = False
        await self.run(cycles)
        self.reference = True

    async def wait_regulator(self):
        """Run the regulator wait on a plain clock up to reg_ready or reg_fail, then resume.

        The ring is off and C1 is preset all through the wait, so the plant has nothing to
        compute and only its time moves on.
        """
        await self.run(8, until=lambda run: run.last("preset") and not run.writes
                       and not run.writing)
        if self.events or self.writes or self.last("ring_en") or not self.last("preset"):
            raise LogicRunError("regulator wait entered with the ring running or C1 free")
        if self.last("reg_ready") or self.last("reg_fail"):
            return
        clock = Clock(self.dut.ref_clk, self.period, unit="fs")
        clock.start(start_high=False)
        await First(RisingEdge(self.dut.reg_ready), RisingEdge(self.dut.reg_fail))
        clock.stop()
        if (self.now - self.origin) % self.period:
            raise LogicRunError("plain clock left the reference grid")
        opened = (self.now - self.origin) // self.period - 1
        self.trace.extend([self.trace[-1]] * (opened + 1 - len(self.trace)))
        self.vctrl.extend([self.vctrl[-1]] * (opened + 1 - len(self.vctrl)))
        self.cycles = opened + 1
        self.plant.time = (self.origin + (self.cycles + 1) * self.period) / FEMTO
        self.plant.filter.hold(self.plant.params["vpre_v"])
        await Timer(self.period // 2, unit="fs")

    def push(self, time, signal, value):
        self.order += 1
        heapq.heappush(self.events, (time, self.order, signal, value))

    async def run(self, cycles, until=None):
        """Run whole cycles; stop early once until(self) is true. Returns cycles run."""
        for count in range(cycles):
            await self.step()
            if until is not None and until(self):
                return count + 1
        return cycles

    async def step(self):
        dut = self.dut
        controls = self.read_controls()
        self.trace.append(controls)
        self.vctrl.append(self.plant.filter.v)

        # register port, changed on the falling edge
        if self.writing:
            dut.reg_we.value = 0
            self.writing = False
        if self.writes and self.reference:
            address, value = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_we.value = 1
            self.writing = True
        self.ref.value = Immediate(0)

        # next cycle of the plant
        now = self.now
        ring_en, band, ratio, _, cp_en, preset = controls[:6]
        rise = self.origin + (self.cycles + 1) * self.period
        edges = self.plant.cycle(ring_en, band, ratio, cp_en, preset, self.reference)
        if not self.fb_dead:
            for time, level in edges:
                self.push(max(round(time * FEMTO), now + 1), self.fb, level)
        for time, level in self.plant.wide_changes:
            self.push(max(round(time * FEMTO), now + 1), self.wide, int(level))
        self.plant.wide_changes.clear()
        if self.reference:
            self.push(rise, self.ref, 1)
        self.cycles += 1

        # events up to the next falling edge
        fall = rise + self.period // 2
        events = self.events
        while events and events[0][0] < fall:
            time, _, signal, value = heapq.heappop(events)
            if time > now:
                await Timer(time - now, unit="fs")
                now = time
            # written at once, so that no extra read-write callback is taken per edge
            signal.value = Immediate(value)
        await Timer(fall - now, unit="fs")


# ------------------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------------------

def first_cycle(values, after=0):
    for index in range(after, len(values)):
        if values[index]:
            return index
    return None


async def lock_time_from_reset(dut, params, ratio):
    """Seconds from regulator ready to lock and the band held at lock, or None and None."""
    loop = ClosedLoop(dut, params)
    await loop.start()
    loop.write("ratio", ratio)
    await loop.wait_regulator()
    await loop.run(1)
    ready = first_cycle(loop.column("reg_ready"))
    if ready is None:
        raise LogicRunError("regulator wait never ended")
    limit = round(LOCK_TIMEOUT_S * params["fref_hz"])
    await loop.run(limit, until=lambda run: run.last("lock") or run.last("cal_fail"))
    locked = first_cycle(loop.column("lock"), ready)
    if locked is None:
        return None, None
    band, length = loop.column("band")[locked], loop.column("l")[locked]
    if band != length:
        raise LogicRunError(f"ratio {ratio}: lock with band register {band} but L = {length}")
    return (locked - ready) / params["fref_hz"], band


@cocotb.test()
async def lock_time(dut):
    params = json.loads(pathlib.Path(os.environ[ENV_PARAMS]).read_text())
    ratios = [int(ratio) for ratio in os.environ[ENV_RATIOS].split(",")]
    results = {}
    for ratio in ratios:
        seconds, band = await lock_time_from_reset(dut, params, ratio)
        results[str(ratio)] = {"lock_us": None if seconds is None else round(seconds * 1e6, 6),
                               "band": band}
    pathlib.Path(os.environ[ENV_RESULTS]).write_text(json.dumps(results))


# ------------------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------------------

def build(build_dir, parameters=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel=TOP,
                 build_dir=build_dir, build_args=["-g2012"], parameters=parameters or {},
                 always=True, log_file=pathlib.Path(build_dir) / "build.log")
    return runner


def run_module(runner, build_dir, module, environment, log_name):
    """Run one cocotb module and raise unless every test in it passed."""
    results_xml = pathlib.Path(build_dir) / f"{log_name}.xml"
    if results_xml.exists():
        results_xml.unlink()
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT / "tests" / "logic"), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                extra_env=environment, results_xml=str(results_xml), seed=1,
                log_file=pathlib.Path(build_dir) / f"{log_name}.log")
    if not results_xml.exists():
        raise LogicRunError(f"{module} wrote no results")
    text = results_xml.read_text()
    if "<testcase" not in text or "<failure" in text or "<error" in text:
        raise LogicRunError(f"{module} did not pass, see {log_name}.log in {build_dir}")


def lock_runs(params, ratios=range(6, 13), workdir=None):
    """For each ratio, the lock time in microseconds from regulator ready and the band that
    the logic holds at lock, both None when it never locks."""
    checked_params(params)
    ratios = [int(ratio) for ratio in ratios]
    if not ratios or any(not 6 <= ratio <= 12 for ratio in ratios):
        raise LogicRunError("ratios must lie within 6 to 12")
    workdir = pathlib.Path(workdir or tempfile.mkdtemp(prefix="logicrun-"))
    build_dir = workdir / "logic_build"
    build_dir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "logic_params.json"
    results_path = workdir / "logic_lock_time.json"
    params_path.write_text(json.dumps(params, default=lambda value: value.tolist()))
    if results_path.exists():
        results_path.unlink()

    runner = build(build_dir)
    run_module(runner, build_dir, "ringclock.logicrun",
               {ENV_PARAMS: str(params_path), ENV_RATIOS: ",".join(map(str, ratios)),
                ENV_RESULTS: str(results_path)}, "lock_time")
    if not results_path.exists():
        raise LogicRunError("lock-time run wrote no results")
    results = json.loads(results_path.read_text())
    if sorted(results) != sorted(str(ratio) for ratio in ratios):
        raise LogicRunError("lock-time run did not cover every ratio")
    runs = {}
    for ratio in ratios:
        entry = results[str(ratio)]
        if not isinstance(entry, dict) or set(entry) != {"lock_us", "band"}:
            raise LogicRunError(f"lock-time run gave {entry!r} for ratio {ratio}")
        if (entry["lock_us"] is None) != (entry["band"] is None):
            raise LogicRunError(f"ratio {ratio}: a lock time without a band or the reverse")
        runs[ratio] = (entry["lock_us"], entry["band"])
    return runs


def lock_time_us(params, ratios=range(6, 13), workdir=None):
    """Lock time in microseconds from regulator ready, for each ratio, or None."""
    return {ratio: time for ratio, (time, _) in lock_runs(params, ratios, workdir).items()}
