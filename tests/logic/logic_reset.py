# ==========================================================================================
# logic_reset.py : unknown outputs from reset through one search
# ==========================================================================================

import json
import os

import cocotb
from cocotb.triggers import ReadOnly

from ringclock.logicrun import ENV_RESULTS, ClosedLoop
from logic_bench import plant_params, setting

OUTPUTS = ("bias_en", "ldo_en", "ring_en", "l", "n", "m", "cp_en", "preset", "out_en", "lock",
           "cal_fail", "band", "reg_ready", "reg_fail", "lock_late", "ref_lost", "vreg_lost",
           "reg_rdata")
SEARCH_LIMIT = 2000


class UnknownBits:
    def __init__(self, dut):
        self.dut = dut
        self.bits = set()
        self.tasks = [cocotb.start_soon(self.watch(name)) for name in OUTPUTS]

    def note(self, name, bits):
        for index, bit in enumerate(reversed(bits)):
            if bit not in "01":
                self.bits.add(f"{name.split('.')[-1]}[{index}]")

    def sample(self):
        for name in OUTPUTS:
            self.note(name, str(getattr(self.dut, name).value))

    async def watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await handle.value_change
            await ReadOnly()
            self.note(name, str(handle.value))

    def close(self):
        for task in self.tasks:
            task.cancel()


@cocotb.test()
async def reset_to_search(dut):
    value = setting("cold_start_n12")
    unknown = UnknownBits(dut)
    loop = ClosedLoop(dut, plant_params(value), unknown=unknown.note)
    await loop.start()
    unknown.sample()
    loop.write("ratio", value["ratio"])
    await loop.wait_regulator()
    await loop.run(SEARCH_LIMIT, until=lambda run: not run.last("preset")
                   or run.last("cal_fail"))
    unknown.sample()
    searched = bool(loop.column("ring_en")[-1]) and not loop.last("preset")
    unknown.close()
    with open(os.environ[ENV_RESULTS], "w") as results:
        json.dump({"reset_unknown_bits": len(unknown.bits), "bits": sorted(unknown.bits),
                   "searched": searched}, results)
