"""Behavioural analog side for the logic bench, its cases, and runs of the RTL in Icarus."""

import json
import math
import re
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
SEQUENCER = ROOT / "rtl" / "bafra_sequencer.sv"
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
START_BUDGET = 2.65e-6    # lock at the top of band 31's reach at ss, started from +0.2 V
START_DEPTH = 0.0055      # that target's depth inside the reach, beyond the count's resolution
LOCK_SWING = 0.2          # |dV| a locked loop may need, V
SHAPE_DV = (-0.25, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25)   # V, a band's measured shape
SWEEP_STEP = 0.0025
UNREACHABLE_MARGIN = 0.0005
EDGE_MARGIN = 0.001       # targets this far beyond the count's resolution, inside and outside the reach
SLIP_STEP = 0.6           # fb cycles, a phase step beyond the half period that the slip check sees

# Keys of a parameter set that a lock case reads; curvature is optional
LOCK_KEYS = ("band_low_ghz", "band_high_ghz", "rscale", "cscale", "pump_factor", "offset_ps", "trip_up_ps",
             "trip_down_ps", "window_delay_ps", "force_settle_ns", "preset_settle_ns", "bias_settle_ns")

# Register map
DIVIDE, BAND, PUMP, STATUS, RESULT, COUNT_HIGH, COUNT_LOW = range(7)
STATE_NAMES = ["bias", "search", "neighbour", "force_high", "force_low", "check", "trim",
               "acquire", "locked", "fail"]
LOCKED_STATE = STATE_NAMES.index("locked")
STATUS_LOCKED, STATUS_FAIL, STATUS_REFUSED, STATUS_RECALIBRATED, STATUS_CLAMPED = (1 << bit for bit in range(4, 9))


def sequencer_parameters():
    """Default parameters of the sequencer, read from its RTL."""
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", SEQUENCER.read_text())}
    for name in ("SPAN_UP", "SPAN_DOWN", "RESERVE_UP", "RESERVE_DOWN", "ACQUIRE_LIMIT", "RETRIES", "BIAS_CYCLES"):
        if name not in found:
            raise ValueError(f"{SEQUENCER.name} states no {name}")
    return found


# PARAMETER SETS

def parameters(corner):
    """One parameter set of tests/cases by corner name."""
    return tomllib.loads((CASES / f"logic_{corner}.toml").read_text())


def band_centres(params):
    """Each band's frequency at dV = 0, where the search counts it."""
    model = Analog(params)
    return [model.tuning(band, 0.0) for band in range(len(params["band_low_ghz"]))]


def shape(params, band):
    """Shares of the band's span at the dV of SHAPE_DV, from the measured band nearest below and above; a
    straight line where the set has none."""
    if "shape" not in params:
        return [(dv + RAIL) / (2 * RAIL) for dv in SHAPE_DV]
    bands, shares = params["shape_bands"], params["shape"]
    if band <= bands[0]:
        return shares[0]
    if band >= bands[-1]:
        return shares[-1]
    upper = next(index for index, entry in enumerate(bands) if entry >= band)
    fraction = (band - bands[upper - 1]) / (bands[upper] - bands[upper - 1])
    return [low + fraction * (high - low) for low, high in zip(shares[upper - 1], shares[upper])]


def nearest_band(params, n, scale=1.0):
    """Band whose frequency at dV = 0 lies nearest N * fref."""
    target = n * FREF
    centres = band_centres(params)
    return min(range(len(centres)), key=lambda band: abs(scale * centres[band] - target))


def band_step(params, band):
    """Relative step from a band to the next one up at dV = 0."""
    centres = band_centres(params)
    upper = min(band + 1, len(centres) - 1)
    lower = upper - 1
    return centres[upper] / centres[lower] - 1


def limits(params, band, scale=1.0):
    """The band's forced counts less the drift reserves, with the lowest sixteenth of their span left out, as
    frequencies: the sequencer's reach check."""
    rtl = sequencer_parameters()
    model = Analog(params, scale=scale)
    low, high = model.tuning(band, -FORCED), model.tuning(band, FORCED)
    return (low + (high - low) / 16) * (1 + rtl["RESERVE_UP"] / 1024), high * (1 - rtl["RESERVE_DOWN"] / 1024)


def accepted(params, n, band, scale=1.0):
    """True when N * fref lies inside the band's limits."""
    low, high = limits(params, band, scale)
    return low <= n * FREF <= high


def calibrates(params, n, scale=1.0):
    """True when N * fref lies inside the limits of the band the sequencer forces by more than one count."""
    low, high = limits(params, room_band(params, n, scale), scale)
    margin = reach_resolution(n)
    return low * (1 + margin) <= n * FREF <= high * (1 - margin)


def bracket(params, n, scale=1.0):
    """The pair of neighbouring bands whose dV = 0 frequencies bracket N * fref."""
    model = Analog(params, scale=scale)
    target = n * FREF
    below = [band for band in range(len(params["band_low_ghz"])) if model.tuning(band, 0.0) < target]
    lower = min(max(below, default=0), len(params["band_low_ghz"]) - 2)
    return lower, lower + 1


def room_band(params, n, scale=1.0):
    """Of the bracketing pair, the band the sequencer forces: the one with more room inside its
    stated span less the drift reserves, counted exactly."""
    rtl = sequencer_parameters()
    model = Analog(params, scale=scale)
    target = n * FREF
    up = (1 + rtl["SPAN_UP"] / 1024) * (1 - rtl["RESERVE_DOWN"] / 1024)
    down = (1 - rtl["SPAN_DOWN"] / 1024) * (1 + rtl["RESERVE_UP"] / 1024)

    def room(band):
        centre = model.tuning(band, 0.0)
        return min(centre * up - target, target - centre * down)

    lower, upper = bracket(params, n, scale)
    return upper if room(upper) > room(lower) else lower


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
    drift_low: float = 0.0      # relative move of the band's low end, dV = -0.25 V
    drift_high: float = 0.0     # relative move of its high end
    control: float = 0.0        # capacitor part of dV
    effective: float = 0.0      # dV seen by the ring, with the resistor's part
    phase_error: float = 0.0    # reference periods, fb late positive
    fb_phase: float = 0.0       # fb cycles, a rise at every integer
    pairing: int = 0            # fb cycle the detector pairs with the next reference edge
    bias_time: float = 0.0      # time with pd low
    slips: int = 0
    frequency: float = 0.0
    jump: float = 0.0           # fb cycles to add over the next period, early positive

    def tuning(self, band, dv):
        low = self.params["band_low_ghz"][band] * 1e9 * (1 + self.drift_low)
        high = self.params["band_high_ghz"][band] * 1e9 * (1 + self.drift_high)
        # Straight between the measured points of the band's shape
        dv = max(-RAIL, min(RAIL, dv))
        shares = shape(self.params, band)
        index = min(max(next((entry for entry, point in enumerate(SHAPE_DV) if point >= dv), 1), 1), len(SHAPE_DV) - 1)
        fraction = (dv - SHAPE_DV[index - 1]) / (SHAPE_DV[index] - SHAPE_DV[index - 1])
        unit = 2 * (shares[index - 1] + fraction * (shares[index] - shares[index - 1])) - 1
        shape_bowed = unit * (1 + self.params.get("curvature", 0.0) * (1 - unit * unit))
        return self.scale * self.drift * ((low + high) / 2 + (high - low) / 2 * shape_bowed)

    def gain(self, band):
        """Hz/V between the forced settings."""
        return (self.tuning(band, FORCED) - self.tuning(band, -FORCED)) / (2 * FORCED)

    def running(self):
        return self.bias_time >= self.params["bias_settle_ns"] * 1e-9

    def shift(self, cycles):
        """Step fb's phase by the given fb cycles, early positive, over the next reference period.

        Spreading the step over a period keeps every fb edge and pulse whole, so a step beyond half a
        period moves the fb count as a real one would.
        """
        self.jump += cycles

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
        advance = self.frequency * PERIOD / self.n + self.jump
        self.jump = 0.0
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
    kind: str = "lock"          # how the bench drives the case; see logic_cocotb.run_case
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


def end_drifts(params, band, direction):
    """Band-end moves over the temperature range at the measured band nearest the given one: the low and
    high ends at the start and at the end of the drift, against the set; direction is cold_to_hot or hot_to_cold."""
    measured = params["drift_bands"]
    index = min(range(len(measured)), key=lambda entry: abs(measured[entry] - band))
    low_start, low_end, high_start, high_end = params[f"drift_{direction}"][index]
    return (low_start, high_start), (low_end, high_end)


def drift_case(params, corner, n, direction):
    """A drift case: the set moved to the start temperature, its worst sweep scale, and the end moves
    that take it to the other extreme."""
    (low_start, high_start), (low_end, high_end) = end_drifts(params, nearest_band(params, n), direction)
    start = derived(params, corner,
                    band_low_ghz=[low * (1 + low_start) for low in params["band_low_ghz"]],
                    band_high_ghz=[high * (1 + high_start) for high in params["band_high_ghz"]])
    drifts = ((1 + low_end) / (1 + low_start) - 1, (1 + high_end) / (1 + high_start) - 1)
    return start, worst_drift_scale(start, n, drifts), drifts


def worst_drift_scale(params, n, drifts):
    """Of the sweep's scales that calibrate, the one whose band leaves the loop nearest its rail after the band
    ends move."""
    def needed(scale):
        band = room_band(params, n, scale)
        model = Analog(params, n=n, scale=scale, drift_low=drifts[0], drift_high=drifts[1])
        return abs((n * FREF - model.tuning(band, 0.0)) / model.gain(band))
    calibrating = [scale for scale in sweep_scales(params, n) if calibrates(params, n, scale)]
    return max(calibrating, key=needed)


def within_reserve(drifts):
    """End drifts scaled down until the harmful move of each end fits the sequencer's reserve."""
    rtl = sequencer_parameters()
    low, high = drifts
    harmful = max(low / (rtl["RESERVE_UP"] / 1024), -high / (rtl["RESERVE_DOWN"] / 1024), 1.0)
    return low / harmful, high / harmful


def reach_resolution(n):
    """Largest relative error of a forced count: one count of the window."""
    return 1 / (trim.GAIN_WINDOW * n / 4)


def edge_scales(params, n):
    """Scales that put N * fref inside and outside the reach with its reserve, at the top of the top band and
    the bottom of the bottom band, by EDGE_MARGIN beyond the reach's count resolution."""
    top = len(params["band_low_ghz"]) - 1
    target = n * FREF
    margin = EDGE_MARGIN + reach_resolution(n)
    high = limits(params, top)[1]
    low = limits(params, 0)[0]
    return {("top", "inside"): target / (high * (1 - margin)), ("top", "outside"): target / (high * (1 + margin)),
            ("bottom", "inside"): target / (low * (1 + margin)), ("bottom", "outside"): target / (low * (1 - margin))}


def step_scales(params, n):
    """Scales at which the band with the nearer count fails the reach check and its neighbour passes."""
    found = []
    for scale in sweep_scales(params, n):
        nearest = nearest_band(params, n, scale)
        chosen = room_band(params, n, scale)
        if chosen != nearest and not accepted(params, n, nearest, scale) and accepted(params, n, chosen, scale):
            found.append(scale)
    return found


def derived(params, corner, **changes):
    """A parameter set made from another, with some keys changed."""
    return params | {"corner": corner} | changes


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
        for n in (6, 10):
            for direction in ("cold_to_hot", "hot_to_cold"):
                start, scale, drifts = drift_case(params, corner, n, direction)
                listed.append(Case(f"drift_{direction}_{corner}_n{n}", corner, n, scale, "drift",
                                   extra={"drifts": drifts}, params=start))
                listed.append(Case(f"drift_reserve_{direction}_{corner}_n{n}", corner, n, scale, "drift",
                                   extra={"drifts": within_reserve(drifts), "hold": True}, params=start))
        for n in range(6, 11):
            for index, scale in enumerate(step_scales(params, n)):
                listed.append(Case(f"step_{corner}_n{n}_{index:02d}", corner, n, scale, "step",
                                   expect_band=room_band(params, n, scale)))
        if corner == "ss":
            for n in (6, 10):
                scale = n * FREF / (limits(params, 31)[1] * (1 - reach_resolution(n) - START_DEPTH))
                listed.append(Case(f"start_top_ss_n{n}", corner, n, scale, expect_band=31,
                                   extra={"budget": START_BUDGET}))
        if corner != "stack":
            for edge, n in (("top", 10), ("bottom", 6)):
                for side in ("inside", "outside"):
                    scale = edge_scales(params, n)[(edge, side)]
                    listed.append(Case(f"edge_{edge}_{side}_{corner}_n{n}", corner, n, scale, f"edge_{side}",
                                       expect_band=31 if edge == "top" else 0))
    for corner in ("tt", "ss"):
        for n in range(6, 11):
            listed.append(Case(f"rewrite_{corner}_n{n}", corner, n, kind="rewrite",
                               extra={"from_n": 8 if n != 8 else 10}))
    listed += [
        Case("reset_search_tt", "tt", 8, kind="reset", extra={"reset_at": 150}),
        Case("reset_gain_ss", "ss", 10, kind="reset", extra={"reset_at": 500}),
        Case("relock_tt", "tt", 8, kind="relock"),
        Case("relock_ff", "ff", 6, kind="relock"),
        Case("register_tt", "tt", 8, kind="register"),
        Case("override_tt", "tt", 8, kind="override"),
        Case("override_far_tt", "tt", 8, kind="override", extra={"band_offset": 5}),
        Case("override_search_tt", "tt", 8, kind="override_during", extra={"write_at": 80},
             expect_band=room_band(parameters("tt"), 8)),
        Case("override_force_ss", "ss", 8, kind="override_during", extra={"write_at": 400},
             expect_band=room_band(parameters("ss"), 8)),
        Case("stuck_window_tt", "tt", 8, kind="stuck", cycles=8000,
             params=derived(parameters("tt"), "tt", offset_ps=60.0, trip_up_ps=1.0, trip_down_ps=1.0)),
        Case("clamp_tt", "tt", 8, clamp_parameters(parameters("tt"))[1], "clamp",
             params=clamp_parameters(parameters("tt"))[0]),
    ]
    # Recovery: slips in lock, late and early, and window flags forced in lock
    for corner, n, first in (("tt", 8, -1), ("ss", 10, 1)):
        listed.append(Case(f"slip_{corner}_n{n}", corner, n, kind="slip",
                           extra={"steps": [first * SLIP_STEP, -first * SLIP_STEP, first * SLIP_STEP]}))
        listed.append(Case(f"loss_{corner}_n{n}", corner, n, kind="loss"))
    # Loops railed 0.05% short of their target after lock, fast and slow: lock lost, then calibration again
    for corner in CORNERS:
        for side, name in ((-1, "fast"), (1, "slow")):
            listed.append(Case(f"rail_{name}_{corner}", corner, 8, kind="rail",
                               extra={"beyond": UNREACHABLE_MARGIN, "side": side, "railed_cycles": 4800}))
    return listed


def clamp_parameters(params, n=8, code=64.5):
    """The set with every band's span narrowed about its middle until the trim would need the given code,
    and the ring scale that puts N * fref in the middle of the nearest band's reach with its reserves."""
    band = nearest_band(params, n)
    factor = trim.ideal_code(n, Analog(params, n=n).gain(band)) / code
    centres = [(low + high) / 2 * 1e9 for low, high in zip(params["band_low_ghz"], params["band_high_ghz"])]
    halves = [(high - low) / 2 * factor for low, high in zip(params["band_low_ghz"], params["band_high_ghz"])]
    narrowed = derived(params, params.get("corner", "tt"),
                       band_low_ghz=[(centre - half * 1e9) / 1e9 for centre, half in zip(centres, halves)],
                       band_high_ghz=[(centre + half * 1e9) / 1e9 for centre, half in zip(centres, halves)])
    middle = sum(limits(narrowed, band)) / 2
    return narrowed, n * FREF / middle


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
    locking = [result for result in results if result["kind"] in ("lock", "sweep", "step", "edge_inside")]
    locks = [result["lock_time"] for result in locking if result["lock_time"] is not None]
    # Full-range drifts may end in a calibration; how many held lock is informational
    drifted = [result for result in results if result["kind"] == "drift" and result.get("held") is not None
               and not result["name"].startswith("drift_reserve")]
    found = {
        "failures": sum(not result["passed"] for result in results),
        "unreachable_caught": int(bool(unreachable) and all(result["passed"] for result in unreachable)),
        "unknown_outputs": unknown,
        "cases": len(results),
        "drift_cases": len(drifted),
        "drift_held": sum(bool(result["held"]) for result in drifted),
    }
    # A figure with no case behind it is left out rather than printed as a stand-in
    if locks:
        found["lock_us_max"] = max(locks) * 1e6
    if locking:
        found["locked_dv_max"] = max(abs(result["dv"]) for result in locking)
    return found
