"""Behavioural analog side for the logic bench, its cases, and runs of the RTL in Icarus."""

import json
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bafra import trim

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "benches" / "rtl" / "harness.sv"
RESET_BENCH = ROOT / "benches" / "rtl" / "reset_tb.sv"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff", "stack")   # the last encloses the bandwidth stack and window limits

FREF = trim.FREF
PERIOD = 1.0 / FREF
PERIOD_FS = 2_500_000
FS = 1e-15
RAIL = 0.25               # usable differential control, V
FORCED = 0.2              # forced settings, V
FILTER_R = 24e3           # differential, scaled by rscale
FILTER_C = 3.25e-12       # differential, scaled by cscale
LOCK_BUDGET = 3e-6
LOCK_SWING = 0.2          # |dV| a locked loop may need, V
SWEEP_STEP = 0.0025
UNREACHABLE_MARGIN = 0.0005

# Keys of a parameter set that a lock case reads; curvature is optional
LOCK_KEYS = ("band_low_ghz", "band_high_ghz", "rscale", "cscale", "pump_factor", "offset_ps", "trip_up_ps",
             "trip_down_ps", "window_delay_ps", "force_settle_ns", "preset_settle_ns", "bias_settle_ns")

# Register map
DIVIDE, BAND, PUMP, STATUS, RESULT, COUNT_HIGH, COUNT_LOW = range(7)
STATE_NAMES = ["bias", "search", "neighbour", "force_high", "force_low", "check", "trim",
               "acquire", "locked", "fail"]


# PARAMETER SETS

def parameters(corner):
    """One parameter set of tests/cases by corner name."""
    return tomllib.loads((CASES / f"logic_{corner}.toml").read_text())


def band_centres(params):
    return [(low + high) / 2 * 1e9 for low, high in zip(params["band_low_ghz"], params["band_high_ghz"])]


def nearest_band(params, n, scale=1.0):
    """Band whose middle frequency lies nearest N * fref."""
    target = n * FREF
    centres = band_centres(params)
    return min(range(len(centres)), key=lambda band: abs(scale * centres[band] - target))


def band_step(params, band):
    """Relative step from a band to the next one up at dV = 0."""
    centres = band_centres(params)
    upper = min(band + 1, len(centres) - 1)
    lower = upper - 1
    return centres[upper] / centres[lower] - 1


# OSCILLATOR AND LOOP

@dataclass
class Analog:
    """Ring, filter, pump and detector, advanced one reference period at a time.

    The detector's memory keeps the phase error within one fb period either way, so a larger
    error is a cycle slip.
    """
    params: dict
    n: int = 8
    scale: float = 1.0
    drift: float = 1.0
    control: float = 0.0        # capacitor part of dV
    effective: float = 0.0      # dV seen by the ring, with the resistor's part
    phase_error: float = 0.0    # reference periods, fb late positive
    fb_phase: float = 0.0       # fb cycles, a rise at every integer
    pairing: int = 0            # fb cycle the detector pairs with the next reference edge
    bias_time: float = 0.0      # time with pd low
    slips: int = 0
    frequency: float = 0.0

    def tuning(self, band, dv):
        low = self.params["band_low_ghz"][band] * 1e9
        high = self.params["band_high_ghz"][band] * 1e9
        unit = max(-1.0, min(1.0, dv / RAIL))
        shape = unit * (1 + self.params.get("curvature", 0.0) * (1 - unit * unit))
        return self.scale * self.drift * ((low + high) / 2 + (high - low) / 2 * shape)

    def gain(self, band):
        """Hz/V between the forced settings."""
        return (self.tuning(band, FORCED) - self.tuning(band, -FORCED)) / (2 * FORCED)

    def running(self):
        return self.bias_time >= self.params["bias_settle_ns"] * 1e-9

    def step(self, controls):
        """One reference period; returns (fb rises as fs from now, window level at the next edge, ckcnt half period fs)."""
        if controls["pd"]:
            self.bias_time = 0.0
        else:
            self.bias_time += PERIOD
        if not self.running():
            self.frequency = 0.0
            return [], 0, 0

        self.frequency = self.tuning(controls["band"], self.effective)
        advance = self.frequency * PERIOD / self.n
        # fb counts only in acquisition, within a few percent of N * fref, so two rises a period do
        rises = []
        next_rise = math.floor(self.fb_phase) + 1
        while next_rise < self.fb_phase + advance and len(rises) < 2:
            rises.append(round((next_rise - self.fb_phase) / advance * PERIOD_FS))
            next_rise += 1

        # Detector: the next reference edge comes half a period from now
        at_edge = self.fb_phase + advance / 2
        self.pairing += 1
        if controls["hold"]:
            self.pairing = round(at_edge)
        error = self.pairing - at_edge
        if abs(error) > 1:
            self.pairing -= int(math.copysign(1, error))
            self.slips += 1
            error = self.pairing - at_edge
        self.phase_error = error * self.n / self.frequency / PERIOD
        self.fb_phase += advance

        error_time = self.phase_error * PERIOD
        window = 0
        if not controls["hold"]:
            window = int(error_time > self.params["trip_up_ps"] * 1e-12
                         or error_time < -self.params["trip_down_ps"] * 1e-12)

        # Pump and filter
        rscale, cscale = self.params["rscale"], self.params["cscale"]
        current = 0.0
        if not controls["hold"]:
            icp = controls["icp"] * trim.UNIT_A * self.params["pump_factor"] / rscale
            pumped = max(-1.0, min(1.0, self.phase_error + self.params["offset_ps"] * 1e-12 / PERIOD))
            current = icp * pumped
        if controls["preset"] or controls["forcep"] or controls["forcen"]:
            goal = FORCED * (controls["forcep"] - controls["forcen"]) if not controls["preset"] else 0.0
            settle = self.params["preset_settle_ns" if controls["preset"] else "force_settle_ns"] * 1e-9
            # settle times are quoted to 2 mV of a 0.1 V line step, 3.9 time constants
            self.control += (goal - self.control) * (1 - math.exp(-3.9 * PERIOD / settle))
        else:
            self.control += current * PERIOD / (FILTER_C * cscale)
        self.control = max(-RAIL, min(RAIL, self.control))
        self.effective = max(-RAIL, min(RAIL, self.control + current * FILTER_R * rscale))
        half = round(2 / self.frequency / FS) if self.frequency > 0 else 0
        return rises, window, half


# CASES

@dataclass
class Case:
    name: str
    corner: str
    n: int = 8
    scale: float = 1.0
    kind: str = "lock"          # lock, sweep, unreachable, reset, relock, register, drift, rail, override
    cycles: int = 2400          # reference cycles an unreachable target or band is watched
    expect_band: int | None = None
    extra: dict = field(default_factory=dict)
    params: dict | None = None  # the corner's parameter set where not given

    def to_json(self):
        return self.__dict__ | {"params": self.params or parameters(self.corner)}


def sweep_scales(params, n):
    """Oscillator scales that move the target across one band step, in 0.25% steps."""
    band = nearest_band(params, n)
    step = band_step(params, band)
    count = int(math.ceil(step / SWEEP_STEP))
    return [1 - step / 2 + index * SWEEP_STEP for index in range(count + 1)]


def unreachable_scales(params, n):
    """Scales that put N * fref 0.05% above the top band's reach and 0.05% below the bottom band's."""
    target = n * FREF
    top = params["band_high_ghz"][-1] * 1e9
    bottom = params["band_low_ghz"][0] * 1e9
    return {"above": target / (top * (1 + UNREACHABLE_MARGIN)), "below": target / (bottom * (1 - UNREACHABLE_MARGIN))}


def worst_drift_scale(params, n):
    """Of the sweep, the scale whose nearest band leaves the least room for drift."""
    def room(scale):
        model = Analog(params, n=n, scale=scale)
        band = nearest_band(params, n, scale)
        needed = (n * FREF - model.tuning(band, 0.0)) / model.gain(band)
        return RAIL - abs(needed)
    return min(sweep_scales(params, n), key=room)


def cases():
    """Every case of the bench."""
    listed = []
    for corner in CORNERS:
        params = parameters(corner)
        for n in range(6, 11):
            listed.append(Case(f"lock_{corner}_n{n}", corner, n))
        for n in range(6, 11):
            for index, scale in enumerate(sweep_scales(params, n)):
                listed.append(Case(f"sweep_{corner}_n{n}_{index:02d}", corner, n, scale, "sweep"))
        for n in (6, 10):
            for side, scale in unreachable_scales(params, n).items():
                listed.append(Case(f"unreachable_{side}_{corner}_n{n}", corner, n, scale, "unreachable",
                                   expect_band=31 if side == "above" else 0))
        listed.append(Case(f"drift_{corner}_n8", corner, 8, worst_drift_scale(params, 8), "drift"))
    listed += [
        Case("reset_search_tt", "tt", 8, kind="reset", extra={"reset_at": 150}),
        Case("reset_gain_ss", "ss", 10, kind="reset", extra={"reset_at": 500}),
        Case("relock_tt", "tt", 8, kind="relock"),
        Case("relock_ff", "ff", 6, kind="relock"),
        Case("register_tt", "tt", 8, kind="register"),
        Case("override_tt", "tt", 8, kind="override"),
        Case("override_far_tt", "tt", 8, kind="override", extra={"band_offset": 5}),
    ]
    # Loops railed 0.05% short of their target after lock, fast and slow: one slip in 2000 cycles
    for corner in CORNERS:
        for side, name in ((-1, "fast"), (1, "slow")):
            listed.append(Case(f"rail_{name}_{corner}", corner, 8, kind="rail",
                               extra={"beyond": UNREACHABLE_MARGIN, "side": side, "railed_cycles": 4800}))
    return listed


# RUNS

def build(folder):
    """Compile the RTL and the harness for cocotb under Icarus."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, HARNESS], hdl_toplevel="harness", build_dir=folder,
                 timescale=("1fs", "1fs"), build_args=["-g2012"], always=True, log_file=Path(folder) / "build.log")
    return runner


def run(listed, folder, runner=None):
    """Run the cases in one simulation; returns one result a case."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = runner or build(folder)
    case_file, result_file = folder / "cases.json", folder / "results.json"
    case_file.write_text(json.dumps([case.to_json() for case in listed]))
    result_file.unlink(missing_ok=True)
    # The runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"BAFRA_LOGIC_CASES": str(case_file), "BAFRA_LOGIC_RESULTS": str(result_file)}
    runner.test(test_module="bafra.logic_cocotb", hdl_toplevel="harness", build_dir=folder, test_dir=folder,
                extra_env=environment, seed=1, log_file=folder / "cocotb.log")
    if not result_file.exists():
        raise RuntimeError(f"the logic run in {folder} wrote no results")
    results = json.loads(result_file.read_text())
    if len(results) != len(listed):
        raise RuntimeError(f"the logic run finished {len(results)} of {len(listed)} cases")
    return results


def lock_time(params, n=8, scale=1.0, folder=None):
    """Seconds from reset release to locked, from the RTL's own sequence around one parameter set.

    params holds every key of LOCK_KEYS, as a set in tests/cases does.
    """
    case = Case("lock_time", params.get("corner", "tt"), n, scale, params=params)
    result = run([case], folder or ROOT / "build" / "logic" / "lock_time")[0]
    if result["lock_time"] is None:
        raise RuntimeError(f"the RTL did not lock: {'; '.join(result['misses'])}")
    return result["lock_time"]


def reset_test(folder):
    """Outputs unknown (x or z) after reset, from the plain Icarus reset bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL), str(RESET_BENCH)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    (folder / "reset.log").write_text(output)
    counts = [line.split("=")[1] for line in output.splitlines() if line.startswith("unknown_outputs =")]
    if len(counts) != 1:
        raise RuntimeError(f"the reset bench printed no unknown_outputs line:\n{output}")
    return int(counts[0])


def figures(results, unknown):
    """The bench's figures from the case results and the reset test's count."""
    if not results:
        raise ValueError("no case results")
    unreachable = [result for result in results if result["kind"] == "unreachable"]
    locking = [result for result in results if result["kind"] in ("lock", "sweep")]
    locks = [result["lock_time"] for result in locking if result["lock_time"] is not None]
    return {
        "failures": sum(not result["passed"] for result in results),
        "unreachable_caught": int(bool(unreachable) and all(result["passed"] for result in unreachable)),
        "unknown_outputs": unknown,
        "cases": len(results),
        "lock_us_max": max(locks) * 1e6 if locks else -1.0,
        "locked_dv_max": max(abs(result["dv"]) for result in locking) if locking else -1.0,
    }
