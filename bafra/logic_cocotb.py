"""cocotb cases of the logic bench: the RTL in Icarus with its loops closed around bafra.logic.Analog."""

import json
import os
from fractions import Fraction

import cocotb
from cocotb.triggers import FallingEdge

from bafra import logic, trim

OUTPUTS = ["band", "icp", "nd", "preset", "forcep", "forcen", "hold", "pd", "locked", "cal_fail"]
RESET_VALUES = {"band": 16, "icp": 30, "nd": 8, "preset": 1, "forcep": 0, "forcen": 0, "hold": 1, "pd": 1,
                "locked": 0, "cal_fail": 0}
SETTLED_CYCLES = 100      # cycles held in lock before the checks
TRIM_TOLERANCE = 0.06     # code against the model's own gain: counting and settling errors
LOCK_CYCLES = 32
DRIFT_CYCLES = 8000       # 20 us a drift ramp, far faster than any thermal drift

# Recovery rules, stated here and not read from the RTL
CALIBRATIONS = 3          # in a row without lock before cal_fail
ACQUIRE_CYCLES = 1024     # acquisition without lock before a new calibration
SLIP_CYCLES = 3           # from the period whose fb count steps to the edge where lock falls and hold rises
LOSS_CYCLES = 3           # from the period that sends the fourth flag in eight to the edge where lock falls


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
        self.previous = {}
        self.flags = []           # window levels forced high on top of the model's, one a cycle
        self.count_steps = []     # cycles whose period carries no fb rise or two while the detector runs
        self.hold_rises = []
        self.hold_falls = []
        self.fail_rises = []
        self.loss_cycles = []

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
        if self.flags:
            window |= self.flags.pop(0)
        if len(rises) != 1 and self.model.frequency and not outputs["hold"]:
            self.count_steps.append(self.cycle_count)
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
        if self.previous and outputs["hold"] != self.previous["hold"]:
            (self.hold_rises if outputs["hold"] else self.hold_falls).append(self.cycle_count)
        if outputs["cal_fail"] and not self.previous.get("cal_fail", 1):
            self.fail_rises.append(self.cycle_count)
        for name in ("nd", "band"):
            if name in self.previous and outputs[name] != self.previous[name] \
                    and not (outputs["hold"] and self.previous["hold"]):
                self.miss(f"{name} changed from {self.previous[name]} to {outputs[name]} while the detector ran")
        self.previous = outputs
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
            self.loss_cycles.append(self.cycle_count)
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
        self.previous = {}
        self.flags, self.count_steps = [], []
        self.hold_rises, self.hold_falls, self.fail_rises, self.loss_cycles = [], [], [], []
        self.write("window_delay", round(params["window_delay_ps"] * 1000))
        await self.cycles(cycles)
        for name, expected in RESET_VALUES.items():
            if self.outputs.get(name) != expected:
                self.miss(f"{name} is {self.outputs.get(name)} in reset, not {expected}")
        self.write("rst_n", 1)
        self.restarted()
        # the register port waits out the two cycles of the reset synchroniser
        await self.cycles(3)

    def restarted(self):
        """Lock time and lock counts start again from this cycle."""
        self.release = self.cycle_count
        self.first_lock = None
        self.lock_rises = self.lock_falls = 0


# CHECKS

async def locked_checks(bench, case, pump_override=None, recalibrated=False, gain_check=True):
    """Lock within the budget, then hold it, with the register readings and the trim rule."""
    budget = case["extra"].get("budget", logic.LOCK_BUDGET)
    limit = round(budget / logic.PERIOD) - (bench.cycle_count - bench.release)
    if not await bench.until_locked(limit):
        state = (await bench.register_read(logic.STATUS)) & 0xF
        bench.miss(f"no lock within {budget * 1e6:.2f} us: state {logic.STATE_NAMES[state]}, "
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
    if status & 0xF != logic.LOCKED_STATE or not status & logic.STATUS_LOCKED or status & logic.STATUS_FAIL:
        bench.miss(f"status 0x{status:04x} does not read locked")
    if bool(status & logic.STATUS_RECALIBRATED) != recalibrated:
        bench.miss(f"status 0x{status:04x} does not read {'' if recalibrated else 'not '}recalibrated")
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
    exact = trim.NOMINAL_COUNTS * case["n"] / (trim.NOMINAL_N * (high - low))
    if bool(status & logic.STATUS_CLAMPED) != (exact + Fraction(1, 2) >= trim.CODE_MAX + 1 or exact < Fraction(1, 2)):
        bench.miss(f"status 0x{status:04x} misreports the clamp of the pump code {float(exact):.2f}")
    # The ring's gain keeps moving after a calibration in the middle of a drift
    if status & logic.STATUS_CLAMPED or not gain_check:
        return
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


async def write_in_lock(bench, address, data):
    """A register write that restarts calibration: lock and the detector must let go at its own edge."""
    was_locked = bench.outputs["locked"]
    nd = bench.outputs["nd"]
    bench.write("address", address)
    bench.write("write_data", data)
    bench.write("write_enable", 1)
    await bench.cycle()
    bench.write("write_enable", 0)
    if was_locked and (bench.outputs["locked"] or not bench.outputs["hold"]):
        bench.miss(f"locked {bench.outputs['locked']} and hold {bench.outputs['hold']} after the write's edge")
    if bench.outputs["nd"] != nd:
        bench.miss("nd changed at the write's own edge")
    bench.restarted()


async def status_read(bench):
    return await bench.register_read(logic.STATUS)


async def slip_in_lock(bench, case, step):
    """A phase step beyond half a period in lock: the fb count steps, and lock must fall and calibration
    start at one edge, SLIP_CYCLES after the period that carried the step, then lock again."""
    bench.count_steps = []
    bench.model.shift(step)
    start = bench.cycle_count
    while bench.outputs["locked"] and not bench.outputs["hold"] and bench.cycle_count - start < ACQUIRE_CYCLES + 8:
        await bench.cycle()
    if not bench.count_steps:
        bench.miss(f"a phase step of {step} cycles moved no fb count")
        return False
    after = bench.cycle_count - bench.count_steps[0]
    if bench.outputs["locked"] or not bench.outputs["hold"]:
        bench.miss(f"locked {bench.outputs['locked']} and hold {bench.outputs['hold']} {after} cycles after a slip in lock")
        return False
    if after != SLIP_CYCLES:
        bench.miss(f"lock fell and calibration started {after} cycles after a slip in lock, not {SLIP_CYCLES}")
    bench.restarted()
    await locked_checks(bench, case, recalibrated=True)
    return not bench.misses


# CASES

async def run_case(bench, case):
    params = case["params"]
    bench.model = logic.Analog(params, n=8, scale=case["scale"])
    bench.misses = []
    await bench.reset(params)
    kind = case["kind"]
    extra = case["extra"]

    if kind == "register":
        for refused in (5, 11, 0, 15, 0x107):
            await bench.register_write(logic.DIVIDE, refused)
            status = await status_read(bench)
            divide = await bench.register_read(logic.DIVIDE)
            if not status & logic.STATUS_REFUSED or divide != 8 or bench.outputs["nd"] != 8:
                bench.miss(f"N of {refused} not refused (status 0x{status:04x}, N {divide}, nd {bench.outputs['nd']})")
        await bench.register_write(logic.DIVIDE, case["n"] - 1)
        case = case | {"n": case["n"] - 1}
        if (await status_read(bench)) & logic.STATUS_REFUSED:
            bench.miss("n_refused not cleared by an accepted N")
    elif kind == "rewrite":
        if extra["from_n"] != 8:
            await bench.register_write(logic.DIVIDE, extra["from_n"])
    elif case["n"] != 8:
        await bench.register_write(logic.DIVIDE, case["n"])

    if kind == "reset":
        await bench.cycles(extra["reset_at"])
        await bench.reset(params)
        if case["n"] != 8:
            await bench.register_write(logic.DIVIDE, case["n"])
        await locked_checks(bench, case)
    elif kind in ("unreachable", "edge_outside"):
        await never_locks(bench, case["cycles"])
        if not bench.outputs["cal_fail"]:
            bench.miss("cal_fail not asserted")
        if bench.outputs["band"] != case["expect_band"]:
            bench.miss(f"band {bench.outputs['band']} held, not {case['expect_band']}")
    elif kind == "override":
        # A band well away from the target must end in cal_fail with the override kept
        band = logic.nearest_band(params, case["n"], case["scale"]) + extra.get("band_offset", 0)
        await bench.register_write(logic.BAND, 0x80 | band)
        await bench.register_write(logic.PUMP, 0x80 | 25)
        await bench.register_write(logic.DIVIDE, case["n"])
        bench.restarted()
        restart = bench.cycle_count
        while not bench.outputs["locked"] and bench.cycle_count - restart < case["cycles"]:
            await bench.cycle()
            if bench.outputs["band"] != band:
                bench.miss(f"band {bench.outputs['band']} moved off the override {band}")
        if extra.get("band_offset"):
            if bench.lock_rises or not bench.outputs["cal_fail"]:
                bench.miss(f"override band {band} out of reach without cal_fail, or locked")
        else:
            await locked_checks(bench, case, pump_override=25)
    elif kind == "override_during":
        # Written part way through calibration, the override restarts it on the written band
        await bench.cycles(extra["write_at"])
        band = case["expect_band"]
        await write_in_lock(bench, logic.BAND, 0x80 | band)
        settled = bench.cycle_count + logic.sequencer_parameters()["BIAS_CYCLES"]
        while not bench.outputs["locked"] and bench.cycle_count - bench.release < case["cycles"]:
            await bench.cycle()
            if bench.cycle_count > settled and bench.outputs["band"] != band:
                bench.miss(f"band {bench.outputs['band']} moved off the override {band}")
        await locked_checks(bench, case)
    elif kind == "rewrite":
        await locked_checks(bench, case | {"n": extra["from_n"]})
        if not bench.misses:
            await write_in_lock(bench, logic.DIVIDE, case["n"])
            await locked_checks(bench, case)
    elif kind == "stuck":
        # A window flag that never clears: every acquisition times out, and the third ends in cal_fail
        await never_locks(bench, case["cycles"])
        status = await status_read(bench)
        if not bench.outputs["cal_fail"] or not status & logic.STATUS_RECALIBRATED:
            bench.miss(f"status 0x{status:04x}: no cal_fail or no recalibration after lock never came")
        lengths = [rise - fall for fall, rise in zip(bench.hold_falls, bench.hold_rises)]
        if len(bench.hold_falls) != CALIBRATIONS or lengths != [ACQUIRE_CYCLES] * CALIBRATIONS:
            bench.miss(f"acquisitions of {lengths} cycles before cal_fail, not {CALIBRATIONS} of {ACQUIRE_CYCLES}")
        if bench.fail_rises[:1] != bench.hold_rises[-1:]:
            bench.miss(f"cal_fail rose at {bench.fail_rises}, not as the last acquisition ended")
    else:
        await locked_checks(bench, case)
        if case.get("expect_band") is not None and bench.outputs["band"] != case["expect_band"]:
            bench.miss(f"locked on band {bench.outputs['band']}, not {case['expect_band']}")

    if kind == "relock" and not bench.misses:
        bench.model.shift(0.4)
        falls = bench.lock_falls
        await bench.cycles(12)
        if bench.lock_falls == falls:
            bench.miss("no loss of lock after a 1 ns phase step")
        if not await bench.until_locked(400):
            bench.miss("no relock within 1 us of the phase step")
        elif (await status_read(bench)) & logic.STATUS_RECALIBRATED:
            bench.miss("a phase step within the detector's range started a calibration")
    elif kind == "slip" and not bench.misses:
        # Late and early steps in turn. Each lock clears the count of calibrations, so a third slip must
        # not end in cal_fail.
        for step in extra["steps"]:
            if not await slip_in_lock(bench, case, step):
                break
    elif kind == "loss" and not bench.misses:
        # Window flags forced in lock. Three in every eight must keep lock, and a fourth within eight
        # must lose it LOSS_CYCLES later. With the flag clear again the loop locks without a calibration.
        falls, calibrations = bench.lock_falls, len(bench.hold_rises)
        bench.flags = [1, 1, 1, 0, 0, 0, 0, 0] * 12
        await bench.cycles(len(bench.flags))
        if bench.lock_falls != falls:
            bench.miss("lock lost with three flagged cycles in eight")
        else:
            bench.flags = [1, 1, 1, 0, 0, 0, 0, 1]
            fourth = bench.cycle_count + len(bench.flags)
            while bench.outputs["locked"] and bench.cycle_count - fourth < 2 * LOSS_CYCLES:
                await bench.cycle()
            if bench.outputs["locked"]:
                bench.miss("lock kept with four flagged cycles in eight")
            elif bench.cycle_count - fourth != LOSS_CYCLES:
                bench.miss(f"lock fell {bench.cycle_count - fourth} cycles after the fourth flag, not {LOSS_CYCLES}")
            elif not await bench.until_locked(LOCK_CYCLES + 8):
                bench.miss("no lock again after the flags cleared")
            elif len(bench.hold_rises) != calibrations or (await status_read(bench)) & logic.STATUS_RECALIBRATED:
                bench.miss("a loss of lock by the window flag started a calibration")
    elif kind == "drift" and not bench.misses:
        # The band ends move as measured over the temperature range. Within the reserve lock must
        # hold; beyond it the loop may slip once, calibrate again and lock.
        # A calibration lasts microseconds and a thermal drift far longer, so the ramp waits while one runs.
        falls = bench.lock_falls
        low, high = extra["drifts"]
        index = 0
        calibrated = False
        while index < DRIFT_CYCLES and not bench.outputs["cal_fail"]:
            if bench.outputs["hold"]:
                calibrated = True
            else:
                index += 1
                bench.model.drift_low, bench.model.drift_high = low * index / DRIFT_CYCLES, high * index / DRIFT_CYCLES
            await bench.cycle()
        await bench.cycles(100)
        held = bench.lock_falls == falls
        if extra.get("hold"):
            if not held:
                bench.miss(f"lock lost over a drift within the reserve (dV {bench.model.effective:.3f} V)")
            if abs(bench.model.effective) >= logic.RAIL - 1e-3:
                bench.miss("control railed over a drift within the reserve")
        elif not held:
            bench.restarted()
            await locked_checks(bench, case, recalibrated=calibrated, gain_check=False)
        extra = extra | {"held": held}
    elif kind == "rail" and not bench.misses:
        # The ring drifts until the rail leaves it short of the target, fast or slow. The loop must lose
        # lock, calibrate again at its first slip or at the acquisition limit, whichever comes first, and
        # lock on another band. The limit counts from the cycle after lock fell, when acquisition begins.
        falls = bench.lock_falls
        bench.count_steps = []
        band = bench.outputs["band"]
        side = extra["side"]
        reach = bench.model.tuning(band, side * logic.RAIL) / bench.model.drift
        await ramp_drift(bench, (1 - side * extra["beyond"]) * case["n"] * logic.FREF / reach, 400)
        start = bench.cycle_count
        while bench.cycle_count - start < extra["railed_cycles"]:
            await bench.cycle()
            if bench.lock_falls != falls and bench.outputs["hold"]:
                break
        if bench.lock_falls == falls:
            bench.miss("a railed loop kept lock")
        elif not bench.outputs["hold"]:
            bench.miss(f"no calibration within {extra['railed_cycles']} cycles of the rail")
        elif bench.cycle_count != (due := min([bench.loss_cycles[-1] + ACQUIRE_CYCLES + 1]
                                              + [step + SLIP_CYCLES for step in bench.count_steps[:1]])):
            bench.miss(f"calibration started at cycle {bench.cycle_count}, not at {due}, the first of the slip "
                       f"and the acquisition limit")
        else:
            bench.restarted()
            await locked_checks(bench, case, recalibrated=True)
            if bench.outputs["band"] == band:
                bench.miss(f"locked again on the railed band {band}")

    return {"name": case["name"], "kind": kind, "corner": case["corner"], "n": case["n"], "scale": case["scale"],
            "passed": not bench.misses, "misses": bench.misses, "lock_time": bench.first_lock,
            "dv": bench.model.effective, "band": bench.outputs.get("band"), "icp": bench.outputs.get("icp"),
            "slips": bench.model.slips, "held": extra.get("held")}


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
