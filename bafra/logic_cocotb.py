"""cocotb cases of the logic bench: the RTL in Icarus with its loops closed around bafra.logic.Analog."""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from bafra import logic, trim

OUTPUTS = ["band", "icp", "nd", "preset", "forcep", "forcen", "hold", "pd", "locked", "cal_fail"]
RESET_VALUES = {"band": 16, "icp": 30, "nd": 8, "preset": 1, "forcep": 0, "forcen": 0, "hold": 1, "pd": 1,
                "locked": 0, "cal_fail": 0}
SETTLED_CYCLES = 100      # cycles held in lock before the checks
TRIM_TOLERANCE = 0.06     # code against the model's own gain: counting and settling errors
LOCK_CYCLES = 32
DRIFT_CYCLES = 2000       # 5 us a drift ramp, far faster than any thermal drift


def level(handle):
    value = handle.value
    try:
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
    except ValueError:
        return None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.written = {}
        self.model = None
        self.cycle_count = 0
        self.release = None
        self.misses = []
        self.lock_rises = 0
        self.lock_falls = 0
        self.first_lock = None
        self.was_locked = 0
        self.outputs = {}
        self.windows = []

    def write(self, name, value):
        if self.written.get(name) != value:
            getattr(self.dut, name).value = value
            self.written[name] = value

    def miss(self, text):
        if text not in self.misses:
            self.misses.append(text)

    async def cycle(self):
        """One reference period: read the outputs, check them, step the model and schedule its edges."""
        await FallingEdge(self.dut.clk)
        self.cycle_count += 1
        outputs = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
        self.outputs = outputs
        released = self.release is not None and self.cycle_count - self.release > 2
        if released and None in outputs.values():
            self.miss("unknown output after reset: " + ", ".join(name for name, value in outputs.items() if value is None))
            return
        if None in outputs.values():
            outputs = dict(RESET_VALUES)
        self.monitor(outputs)

        self.model.n = outputs["nd"]
        rises, window, half = self.model.step(outputs)
        self.windows = self.windows[-LOCK_CYCLES - 1:] + [window]
        self.write("ckcnt_half", half)
        self.write("window_next", window)
        if rises:
            self.write("fb_rise0", rises[0])
            self.write("fb_rise1", rises[-1])
            self.write("fb_width", round(self.model.n / self.model.frequency / 2 / logic.FS))
            self.write("fb_rises", len(rises))
            self.write("fb_go", 1 - self.written.get("fb_go", 0))

    def monitor(self, outputs):
        if (outputs["preset"] or outputs["forcep"] or outputs["forcen"]) and not outputs["hold"]:
            self.miss("hold low during preset or force")
        if outputs["forcep"] and outputs["forcen"]:
            self.miss("both forced settings at once")
        if outputs["preset"] and (outputs["forcep"] or outputs["forcen"]):
            self.miss("preset together with force")
        if outputs["locked"] and outputs["hold"]:
            self.miss("locked while the detector is held")
        if outputs["locked"] and not self.was_locked:
            self.lock_rises += 1
            # The two levels written last have not reached the lock rule yet, so the 32 before them must be clear
            if len(self.windows) <= LOCK_CYCLES + 1 or any(self.windows[-LOCK_CYCLES - 2:-2]):
                self.miss("lock asserted within 32 cycles of a window flag")
            if self.first_lock is None and self.release is not None:
                self.first_lock = (self.cycle_count - self.release - 0.5) * logic.PERIOD
        if self.was_locked and not outputs["locked"]:
            self.lock_falls += 1
        self.was_locked = outputs["locked"]

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def until_locked(self, limit):
        for _ in range(limit):
            await self.cycle()
            if self.outputs.get("locked"):
                return True
        return False

    async def register_write(self, address, data):
        self.write("address", address)
        self.write("write_data", data)
        self.write("write_enable", 1)
        await self.cycle()
        self.write("write_enable", 0)
        await self.cycle()

    async def register_read(self, address):
        self.write("address", address)
        await self.cycle()
        return level(self.dut.read_data)

    async def reset(self, params, cycles=4):
        self.write("rst_n", 0)
        self.write("window_delay", round(params["window_delay_ps"] * 1000))
        await self.cycles(cycles)
        for name, expected in RESET_VALUES.items():
            if self.outputs.get(name) != expected:
                self.miss(f"{name} is {self.outputs.get(name)} in reset, not {expected}")
        self.write("rst_n", 1)
        self.release = self.cycle_count
        self.first_lock = None
        self.lock_rises = self.lock_falls = 0
        # the register port waits out the two cycles of the reset synchroniser
        await self.cycles(3)


# CHECKS

async def locked_checks(bench, case, pump_override=None):
    """Lock within the budget, then hold it, with the register readings and the trim rule."""
    limit = round(logic.LOCK_BUDGET / logic.PERIOD) - (bench.cycle_count - bench.release)
    if not await bench.until_locked(limit):
        state = (await bench.register_read(logic.STATUS)) & 0xF
        bench.miss(f"no lock within {logic.LOCK_BUDGET * 1e6:.1f} us: state {logic.STATE_NAMES[state]}, "
                   f"ring {bench.model.frequency / 1e9:.4f} GHz, dV {bench.model.effective:.3f} V")
        return
    falls = bench.lock_falls
    await bench.cycles(SETTLED_CYCLES)
    if bench.lock_falls != falls:
        bench.miss("lock lost while settled")
    if abs(bench.model.effective) > logic.LOCK_SWING:
        bench.miss(f"locked at dV {bench.model.effective:.3f} V, beyond {logic.LOCK_SWING} V")
    status = await bench.register_read(logic.STATUS)
    result = await bench.register_read(logic.RESULT)
    high = await bench.register_read(logic.COUNT_HIGH)
    low = await bench.register_read(logic.COUNT_LOW)
    if status & 0xF != 8 or not status & 0x10 or status & 0x20:
        bench.miss(f"status 0x{status:04x} does not read locked")
    if result & 0x1F != bench.outputs["band"] or (result >> 8) & 0x3F != bench.outputs["icp"]:
        bench.miss(f"result 0x{result:04x} does not match band {bench.outputs['band']} and icp {bench.outputs['icp']}")
    if bench.outputs["nd"] != case["n"]:
        bench.miss(f"nd is {bench.outputs['nd']}, not {case['n']}")
    if pump_override is not None:
        if bench.outputs["icp"] != pump_override:
            bench.miss(f"icp {bench.outputs['icp']} ignores the override {pump_override}")
        return
    if high <= low:
        bench.miss(f"forced counts {high} and {low} do not rise")
        return
    if bench.outputs["icp"] != trim.counted_code(case["n"], high - low):
        bench.miss(f"icp {bench.outputs['icp']} against {trim.counted_code(case['n'], high - low)} from the counts")
    ideal = trim.ideal_code(case["n"], bench.model.gain(bench.outputs["band"]))
    if abs(bench.outputs["icp"] - ideal) > max(1.0, TRIM_TOLERANCE * ideal):
        bench.miss(f"icp {bench.outputs['icp']} against {ideal:.2f} from the model's gain")


async def never_locks(bench, cycles):
    for _ in range(cycles):
        await bench.cycle()
    if bench.lock_rises:
        bench.miss(f"locked {bench.lock_rises} times")


async def ramp_drift(bench, goal, cycles):
    start = bench.model.drift
    for index in range(1, cycles + 1):
        bench.model.drift = start + (goal - start) * index / cycles
        await bench.cycle()


# CASES

async def run_case(bench, case):
    params = case["params"]
    bench.model = logic.Analog(params, n=8, scale=case["scale"])
    bench.misses = []
    await bench.reset(params)
    kind = case["kind"]

    if kind == "register":
        for refused in (5, 11, 0, 15, 0x107):
            await bench.register_write(logic.DIVIDE, refused)
            status = await bench.register_read(logic.STATUS)
            divide = await bench.register_read(logic.DIVIDE)
            if not status & 0x40 or divide != 8 or bench.outputs["nd"] != 8:
                bench.miss(f"N of {refused} not refused (status 0x{status:04x}, N {divide}, nd {bench.outputs['nd']})")
        await bench.register_write(logic.DIVIDE, case["n"] - 1)
        case = case | {"n": case["n"] - 1}
        if (await bench.register_read(logic.STATUS)) & 0x40:
            bench.miss("n_refused not cleared by an accepted N")
    elif case["n"] != 8:
        await bench.register_write(logic.DIVIDE, case["n"])

    if kind == "reset":
        await bench.cycles(case["extra"]["reset_at"])
        await bench.reset(params)
        if case["n"] != 8:
            await bench.register_write(logic.DIVIDE, case["n"])
        await locked_checks(bench, case)
    elif kind == "unreachable":
        await never_locks(bench, case["cycles"])
        if not bench.outputs["cal_fail"]:
            bench.miss("cal_fail not asserted")
        if bench.outputs["band"] != case["expect_band"]:
            bench.miss(f"band {bench.outputs['band']} held, not the nearest {case['expect_band']}")
    elif kind == "override":
        # A band well away from the target must end in cal_fail with the override kept
        band = logic.nearest_band(params, case["n"], case["scale"]) + case["extra"].get("band_offset", 0)
        await bench.register_write(logic.BAND, 0x80 | band)
        await bench.register_write(logic.PUMP, 0x80 | 25)
        await bench.register_write(logic.DIVIDE, case["n"])
        restart = bench.cycle_count
        bench.release = restart
        while not bench.outputs["locked"] and bench.cycle_count - restart < case["cycles"]:
            await bench.cycle()
            if bench.outputs["band"] != band:
                bench.miss(f"band {bench.outputs['band']} moved off the override {band}")
        if case["extra"].get("band_offset"):
            if bench.lock_rises or not bench.outputs["cal_fail"]:
                bench.miss(f"override band {band} out of reach without cal_fail, or locked")
        else:
            await locked_checks(bench, case, pump_override=25)
    else:
        await locked_checks(bench, case)

    if kind == "relock" and not bench.misses:
        bench.model.fb_phase += 0.4
        falls = bench.lock_falls
        await bench.cycles(12)
        if bench.lock_falls == falls:
            bench.miss("no loss of lock after a 1 ns phase step")
        if not await bench.until_locked(400):
            bench.miss("no relock within 1 us of the phase step")
    elif kind == "drift" and not bench.misses:
        falls = bench.lock_falls
        await ramp_drift(bench, 1 + params["drift_hot"], DRIFT_CYCLES)
        await ramp_drift(bench, 1 + params["drift_supply"], DRIFT_CYCLES)
        await bench.cycles(100)
        if bench.lock_falls != falls:
            bench.miss(f"lock lost over the drift (dV {bench.model.effective:.3f} V)")
        if abs(bench.model.effective) >= logic.RAIL - 1e-3:
            bench.miss("control railed over the drift")
    elif kind == "rail" and not bench.misses:
        falls = bench.lock_falls
        # The ring drifts until the rail leaves it short of the target, fast or slow
        beyond = case["extra"].get("beyond", 0.005)
        side = case["extra"].get("side", -1)
        reach = bench.model.tuning(bench.outputs["band"], side * logic.RAIL) / bench.model.drift
        await ramp_drift(bench, (1 - side * beyond) * case["n"] * logic.FREF / reach, 400)
        rises = bench.lock_rises
        await bench.cycles(case["extra"].get("railed_cycles", 400))
        if bench.lock_falls == falls:
            bench.miss("a railed loop kept lock")
        if bench.lock_rises != rises or bench.outputs["locked"]:
            bench.miss("a railed loop asserted lock again")

    return {"name": case["name"], "kind": kind, "corner": case["corner"], "n": case["n"], "scale": case["scale"],
            "passed": not bench.misses, "misses": bench.misses, "lock_time": bench.first_lock,
            "dv": bench.model.effective, "band": bench.outputs.get("band"), "icp": bench.outputs.get("icp"),
            "slips": bench.model.slips}


@cocotb.test()
async def logic_cases(dut):
    with open(os.environ["BAFRA_LOGIC_CASES"]) as handle:
        listed = json.load(handle)
    bench = Bench(dut)
    results = []
    for case in listed:
        results.append(await run_case(bench, case))
    with open(os.environ["BAFRA_LOGIC_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
