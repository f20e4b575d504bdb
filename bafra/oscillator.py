"""Oscillator runs shared by the vco and loop benches: one band at one control voltage."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bafra import decks, measure

BANDS = 32
START_PERIODS = 14        # the divider enters its N cycle within 13 clocks of the .ic start
CLEAN_START_PERIODS = 3   # with the buffers started centred the divider counts from the first clock
WINDOW_PERIODS = 8        # frequency window, after the start
SHORT_START_PERIODS = 2   # the same with an estimate of fb's first edge
SHORT_WINDOW_PERIODS = 7
EDGE_MARGIN = 0.6         # periods kept after fb's second edge is due
STEPS_PER_PERIOD = 50
STEP_MAX = 5e-12          # longer steps stop the run at the start and at the divider's edges
STEP_RETRIES = (1.0, 0.6, 0.36)
FIRST_PERIOD = 300e-12    # estimate used when nothing is known about the band
ESTIMATE_SPREAD = 0.2     # a period this far from its estimate is run again
PROBE_SETTLE, PROBE_STOP = 0.5e-9, 4e-9  # first estimate, two cycles or more down to 0.6 GHz

# Start from a supply ramp, for decks whose operating point is not found. The time origin of such
# a run is put 6 ns after the end of the ramp, where the ring's frequency at ss holds within 0.01%.
RAMP = 20e-9
RAMP_SETTLE = 6e-9
RAMP_KICK = {"p1": 0.05, "n1": 0.0}   # .ic holds at time zero alone, so only the first stage is kicked
NO_OPERATING_POINT = ("initial timepoint", "transient op failed", "gmin stepping failed",
                      "source stepping failed")

# Ring start, one stage high and the next low, so it oscillates at once. Stage 1 starts low, so
# the divider clock starts low as DIVIDER_START assumes. With the clock started high, fb's first
# interval at ff, band 0 held 7 clocks.
RING_START = {"p1": 0.0, "n1": 1.0, "p2": 0.0, "n2": 1.0, "p3": 1.0, "n3": 0.0, "p4": 1.0, "n4": 0.0}

# Buffers on the ring and their coupled inputs (inp, inn), and the share of the swing that reaches a gate.
# The gates self-bias, the taps through 2 Mohm (about 3 ns) and the quadrature buffers through 200 kohm.
BUFFER_INPUTS = {"xq1": ("p1", "n1"), "xq3": ("p3", "n3"), "xt1": ("p1", "n1")}
COUPLING = 0.85

# Divider start: every held node of a state in the N = 8 cycle with clk low, the counter
# and the retiming flop included. Without it the operating point of the dynamic stages
# does not converge, and a partial set costs the operating point a thousand iterations.
DIVIDER_START = {
    "q0": 0, "q1": 0, "q2": 1, "q3": 0, "last": 0, "x1": 1, "xstage2.x": 1, "near": 0, "x4": 1,
    "far": 1, "odd": 0, "xfeedback.y": 1, "xstage1.y": 1, "xstage2.y": 1, "xstage3.y": 1, "xstage4.y": 1,
    "half": 0, "half_x": 1, "xhalf.y": 1, "quarter_x": 1, "xquarter.y": 1,
    "foot": 0, "half_foot": 0, "quarter_foot": 0,
    "xstage1.upper": 1, "xstage3.upper": 1, "xstage4.upper": 1, "xhalf.upper": 1, "xquarter.upper": 1,
    "xstage2.upper": 1, "xstage2.branch": 1, "xstage2.pair": 0, "xfar.upper": 1,
    "xstage1.lower": 0, "xstage2.lower": 0, "xstage3.lower": 0, "xstage4.lower": 0, "xhalf.lower": 0,
    "xquarter.lower": 0, "xfeedback.lower": 0, "xfeedback.join": 0, "xfeedback.odd_leg": 0,
    "xfeedback.ten_leg": 0,
    "xretime.clock_bar": 1, "xretime.clock": 0, "xretime.data_bar": 1, "xretime.master": 1,
    "xretime.master_bar": 0, "xretime.master_keep_p": 1, "xretime.master_keep_n": 1, "xretime.slave": 0,
    "xretime.slave_bar": 1, "xretime.slave_keep_p": 1, "xretime.slave_keep_n": 0,
}
DIVIDER_OUTPUTS = {"fb": 0, "ckcnt": 0}

# Glitch levels: a dip through any of them adds a crossing and breaks the count
LEVELS = (0.2, 0.5, 0.8)


@dataclass
class Oscillation:
    band: int
    dv: float
    frequency: float        # Hz of the ring, 0.0 where it does not oscillate
    oscillates: bool
    divided: bool | None    # fb rises once every N ring cycles; None if the run cannot tell
    counted: bool | None    # the same for ckcnt and 4 cycles
    cpu: float = 0.0        # seconds of ngspice time behind this point
    trip: float | None = None  # buffers' trip point the run started from, V
    feedback: np.ndarray | None = None  # fb's rising edges at vdd/2, s
    ramped: bool = False    # started from a supply ramp, times from RAMP + RAMP_SETTLE
    step_cut: float | None = None  # step that ran where the planned one stopped on "timestep too small", s


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def bias_hint(vdd, prefix="xbias", stand_ins=()):
    """.ic on the bias core near its running point, so the operating point never settles in the zero-current state."""
    if "bias" in stand_ins:
        return []
    return [f".ic v({prefix}.vgn)={0.43 * vdd:.4f} v({prefix}.vgp)={0.47 * vdd:.4f} v({prefix}.degen)={0.22 * vdd:.4f}"]


def start(vdd, prefix="xosc", stand_ins=(), swing=0.25, outputs=(), trip=None):
    """.ic lines that start the ring with a full CML swing and the divider in a legal state.

    Stand-ins take none: the behavioural ring is a phase integrator and the behavioural divider is digital.
    outputs names the nets on the divider's fb and ckcnt ports, where the deck knows them. With trip, the
    self-bias voltage of the buffers' input inverters, each coupled input starts where the ring's start
    puts it in steady state, rather than at its trip point.
    """
    lines = []
    if "ring" not in stand_ins:
        level = {node: vdd - swing * (1.0 - high) for node, high in RING_START.items()}
        lines += [f".ic v({prefix}.{node})={value:.4f}" for node, value in level.items()]
        if trip is not None:
            middle = vdd - swing / 2
            for buffer, (positive, negative) in BUFFER_INPUTS.items():
                for gate, node in (("gate_p", positive), ("gate_n", negative)):
                    lines.append(f".ic v({prefix}.{buffer}.{gate})={trip + COUPLING * (level[node] - middle):.4f}")
    if "divider" not in stand_ins:
        lines += [f".ic v({prefix}.xdiv.{node})={vdd * level:.4f}" for node, level in DIVIDER_START.items()]
        lines += [f".ic v({net})={vdd * DIVIDER_OUTPUTS[port]:.4f}" for port, net in zip(DIVIDER_OUTPUTS, outputs)]
    return lines


# DECK

def clean_from(point, period):
    """Time in a run's written waves from which they are past its start: a clean start's periods after
    the .ic start, counted after the ramp and its settling in a ramped run."""
    origin = RAMP + RAMP_SETTLE if point.ramped else 0.0
    return origin + CLEAN_START_PERIODS * period


def plan(period, clean=False, first_edge=None, n=8, step_max=STEP_MAX):
    """Start of the frequency window, stop time and largest step for a band whose period is about period.

    The ring's frequency is right within a few cycles of the .ic start, but with the buffers started at
    their trip point the divider can take 13 clocks to enter its cycle, so the window opens after that.
    With a clean start and first_edge, an estimate of fb's first rising edge, the run stops once fb's
    second edge is due, so it holds one whole fb period and two ckcnt periods.
    """
    step = min(period / STEPS_PER_PERIOD, step_max)
    if clean and first_edge is not None:
        window = SHORT_START_PERIODS * period
        return window, max(window + SHORT_WINDOW_PERIODS * period, first_edge + (n + EDGE_MARGIN) * period), step
    window = (CLEAN_START_PERIODS if clean else START_PERIODS) * period
    return window, window + WINDOW_PERIODS * period, step


@dataclass
class Reference:
    ring_current: float     # A into ibring
    vbn: float              # V


def deck(includes, vdd, band, dv, n=8, stop=None, step=None, stand_ins=(), trip=None, alters=(), reference=None,
         ramp=False, common_mode=0.0, gmin_first=False):
    """The oscillator deck. With reference, bench sources at the bias block's ring current and vbn
    stand in for the bias block. With ramp, the supply and the control lines rise from 0 V over RAMP
    and the run starts with uic, from a kick on the first ring stage alone. common_mode moves both
    control lines by the same voltage from vdd/2. With gmin_first, the operating point skips its
    direct Newton attempt, which never converges from the .ic start, and goes straight to gmin
    stepping."""
    if stop is None or step is None:
        _, stop, step = plan(FIRST_PERIOD)
    vcm = vdd / 2 + common_mode
    band_nodes = " ".join(rail(bit) for bit in bits(band, 5))
    divide_nodes = " ".join(rail(bit) for bit in bits(n, 4))
    if reference is None:
        bias = ["Xbias 0 vcm vbn ibcp ibring vdd 0 bias", "Rpump ibcp 0 30k"]
        wired = ["ck0", "ck90", "ck180", "ck270", "ckcnt", "fb", "vcm", "vbn", "ibcp", "ibring"]
        hint = bias_hint(vdd, stand_ins=stand_ins)
    else:
        bias = [f"Iring 0 ibring {reference.ring_current:.7g}", f"Vbn vbn 0 {reference.vbn:.7g}"]
        wired = ["ck0", "ck90", "ck180", "ck270", "ckcnt", "fb", "vbn", "ibring"]
        hint = []
    supplies = {"Vdd vdd": vdd, "Vcp vcp": vcm + dv / 2, "Vcn vcn": vcm - dv / 2}
    if ramp:
        sources = [f"{name} 0 pwl(0 0 {RAMP:.4g} {value:.5f})" for name, value in supplies.items()]
        initial = [f".ic v(xosc.{node})={value}" for node, value in RAMP_KICK.items()]
        hint, uic = [], " uic"
    else:
        sources = [f"{name} 0 {value:.5f}" for name, value in supplies.items()]
        initial = start(vdd, stand_ins=stand_ins, outputs=("fb", "ckcnt"), trip=trip)
        uic = ""
    lines = ["* BAFRA oscillator at one band and control voltage", *includes,
             *sources,
             *bias,
             f"Xosc vcp vcn {band_nodes} {divide_nodes} ck0 ck90 ck180 ck270 fb ckcnt vbn ibring vdd 0 oscillator",
             *[f"Cload{index} {node} 0 {{10f*cscale}}" for index, node in enumerate(["ck0", "ck90", "ck180", "ck270"])],
             "Ccount ckcnt 0 {2f*cscale}",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in enumerate(wired)],
             *initial,
             *hint,
             ".options method=trap rshunt=1e12" + (" noopiter" if gmin_first else ""),
             f".tran {step:.3g} {stop:.4g} 0 {step:.3g}{uic}",
             ".control", "set wr_singlescale", "set wr_vecnames", *alters, "run",
             "wrdata oscillator.txt v(ck0) v(fb) v(ckcnt) v(xosc.p1) v(xosc.n1) v(xosc.xt1.gate_p)",
             f"echo {decks.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(includes, folder, vdd):
    """The bias block's ring current and vbn at this corner, from an operating point.

    The bias block drives the ring's own bias cell through a 0 V meter. The ibring node is set by
    that cell's reference diode alone and vbn feeds gates alone, so the band and the rest of the
    oscillator do not change either value.
    """
    vcm = vdd / 2
    lines = ["* BAFRA bias block on the ring's bias cell", *includes,
             f"Vdd vdd 0 {vdd}", f"Vcp vcp 0 {vcm:.5f}", f"Vcn vcn 0 {vcm:.5f}",
             "Xbias 0 vcm vbn ibcp ibring_meter vdd 0 bias",
             "Rpump ibcp 0 30k",
             "Vmeter ibring_meter ibring 0",
             "Xring_bias vcp vcn 0 0 0 0 0 ibring switch cross band0 band1 band2 band3 band4 vdd 0 ring_bias",
             *[f"Cw{index} {node} 0 {{0.15f*cscale*wscale}}" for index, node in
               enumerate(["vcm", "vbn", "ibcp", "ibring", "ibring_meter"])],
             *bias_hint(vdd),
             ".options rshunt=1e12",
             ".control", "op", "print i(vmeter) v(vbn) > reference.txt",
             f"echo {decks.DONE}", ".endc", ".end"]
    decks.run("\n".join(lines) + "\n", folder, "reference")
    values = {}
    for line in (Path(folder) / "reference.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            values[name.strip()] = float(value)
    return Reference(values["i(vmeter)"], values["v(vbn)"])


# DIVISION

def _increasing(edges, name):
    edges = np.asarray(edges, dtype=float).ravel()
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{name} are not finite times in increasing order")
    return edges


def level_edges(time, value, vdd):
    """Rising crossings of value at each glitch level."""
    return [measure.crossings(time, value, level * vdd, "rise") for level in LEVELS]


def bad_spans(cycles, trains, ratio, stop):
    """Spans (from, to) where a divided signal is wrong, and the time from which it is judged.

    The divider may take a few clocks to enter its cycle after the .ic start, so each train is
    judged from the start of its first interval that holds exactly ratio cycles. After that every
    interval must hold ratio cycles, and a train that stops rising before stop is wrong from its
    last edge on. A train that never shows a good interval is wrong over the whole run.
    """
    cycles = _increasing(cycles, "ring cycles")
    if len(cycles) < 2:
        raise measure.MeasureError("a division check needs at least two ring cycles")

    # Intervals are counted in ring periods, not in crossings between the two edges, because a
    # retimed fb edge can land within a picosecond of a ring crossing and be read a cycle short.
    period = float(np.median(np.diff(cycles)))
    spans, judged = [], 0.0
    for train in trains:
        train = _increasing(train, "divided edges")
        counts = [int(round((second - first) / period)) for first, second in zip(train[:-1], train[1:])]
        good = [index for index, count in enumerate(counts) if count == ratio]
        if not good:
            spans.append((0.0, stop))
            continue
        judged = max(judged, float(train[good[0]]))
        spans += [(float(train[index]), float(train[index + 1]))
                  for index in range(good[0], len(counts)) if counts[index] != ratio]
        if ((cycles > train[-1]) & (cycles <= stop)).sum() > ratio:
            spans.append((float(train[-1]), stop))
    return spans, judged


def verdict(spans, judged, start, stop):
    """False when a wrong span touches [start, stop], None when the divider is judged only later."""
    if any(first < stop and second > start for first, second in spans):
        return False
    if judged > stop:
        return None
    return True


# RUNS

class NoOperatingPoint(decks.SimulationError):
    """ngspice found no operating point for the .ic start."""


def _run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip=None, alters=(), reference=None,
         ramp=False, common_mode=0.0, gmin_first=False):
    """One run. A run stopped by a too small time step is made again at a shorter step, since where
    it stops depends on where the steps fall (at ff, band 0 stopped at 5 ps and ran at 3 ps).

    A ramp run lasts RAMP + RAMP_SETTLE longer, and its waves are returned from there on, with that
    time as their origin. Returns the waves, the CPU time and the step that ran.
    """
    before = decks.cpu_seconds()
    origin = RAMP + RAMP_SETTLE if ramp else 0.0
    for attempt in STEP_RETRIES:
        ran = step * attempt
        try:
            decks.run(deck(includes, vdd, band, dv, n, stop=origin + stop, step=ran, stand_ins=stand_ins,
                           trip=trip, alters=alters, reference=reference, ramp=ramp, common_mode=common_mode,
                           gmin_first=gmin_first),
                     folder, "oscillator")
            break
        except decks.SimulationError as error:
            log = (Path(folder) / "oscillator.log").read_text(errors="replace").lower()
            if not ramp and any(text in log for text in NO_OPERATING_POINT):
                raise NoOperatingPoint(str(error)) from error
            if "timestep too small" not in log or attempt == STEP_RETRIES[-1]:
                raise
    waves = measure.read_wrdata(folder / "oscillator.txt")
    if waves["time"][-1] < (origin + stop) * 0.999:
        raise decks.SimulationError(f"{folder}: the run ended at {waves['time'][-1]:.4g} s, "
                                    f"before {origin + stop:.4g} s")
    if ramp:
        kept = waves["time"] >= origin
        waves = {name: values[kept] for name, values in waves.items()}
        waves["time"] = waves["time"] - origin
    return waves, decks.cpu_seconds() - before, ran


def _started_run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip, alters, reference, ramp,
                 common_mode=0.0, gmin_first=False):
    """A run from the .ic start, or from a supply ramp where ramp is set or no operating point is found.
    Returns the waves, the CPU time and whether the run was ramped."""
    if not ramp:
        before = decks.cpu_seconds()
        try:
            waves, cpu, _ = _run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip, alters, reference,
                                 common_mode=common_mode, gmin_first=gmin_first)
            return waves, cpu, False
        except NoOperatingPoint:
            lost = decks.cpu_seconds() - before
    else:
        lost = 0.0
    waves, cpu, _ = _run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip, alters, reference,
                         ramp=True, common_mode=common_mode)
    return waves, cpu + lost, True


def ring_cycles(waves):
    """Rising zero crossings of the first ring stage, one an output cycle."""
    return measure.crossings(waves["time"], waves["v(xosc.p1)"] - waves["v(xosc.n1)"], 0.0, "rise")


def probe(includes, folder, vdd, band, dv, n=8, stand_ins=(), alters=(), reference=None, ramp=False, common_mode=0.0,
          gmin_first=False):
    """A short run for a first estimate of the band's frequency, 0.0 where it does not oscillate.

    It also gives the buffers' trip point, the operating point of a coupled input, or its mean over
    the run where the run started from a ramp. The last value says whether it did.
    """
    waves, cpu, ramped = _started_run(includes, folder, vdd, band, dv, n, stand_ins, PROBE_STOP, STEP_MAX, None,
                                      alters, reference, ramp, common_mode, gmin_first)
    cycles = ring_cycles(waves)
    cycles = cycles[cycles >= PROBE_SETTLE]
    frequency = measure.frequency(cycles) if len(cycles) >= 2 else 0.0
    gate = waves["v(xosc.xt1.gate_p)"]
    trip = float(np.mean(gate[waves["time"] >= PROBE_SETTLE])) if ramped else float(gate[0])
    return frequency, trip, cpu, ramped


def measure_band(includes, folder, vdd, band, dv, n=8, stand_ins=(), period=None, trip=None, alters=(),
                 reference=None, ramp=False, first_edge=None, common_mode=0.0, gmin_first=False,
                 step_max=STEP_MAX):
    """Frequency and division of one band at one control voltage.

    The window and step follow period, an estimate of the band's period, or a short probe run
    where there is none. A band whose period comes out far from the estimate is run again.
    With trip, the buffers start centred and the divider's clock is clean from its first edge.
    A run whose operating point is not found is made again from a supply ramp, as is every run
    with ramp. Times in the result then count from RAMP + RAMP_SETTLE. With first_edge the run is
    shortened to fit fb's first two edges, and a point that fails its count there is run again
    at full length, so a late edge never reads as a divider fault. common_mode shifts both control
    lines together. gmin_first is passed to the deck, and step_max caps the step of every run
    after the probe.
    """
    cpu = 0.0
    if period is None:
        frequency, found, cpu, ramp = probe(includes, folder, vdd, band, dv, n, stand_ins, alters, reference, ramp,
                                            common_mode, gmin_first)
        if frequency <= 0:
            return Oscillation(band, dv, 0.0, False, None, None, cpu, ramped=ramp)
        period = 1 / frequency
        trip = found if trip is None else trip
    for _ in range(2):
        if not ramp:
            window, stop, step = plan(period, trip is not None, first_edge, n, step_max)
            before = decks.cpu_seconds()
            try:
                waves, used, ran = _run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip, alters,
                                        reference, common_mode=common_mode, gmin_first=gmin_first)
            except NoOperatingPoint:
                cpu += decks.cpu_seconds() - before
                ramp = True
        if ramp:
            # After a ramp fb has no known phase, so the run holds a whole fb period wherever it falls
            window, stop, step = plan(period, step_max=step_max)
            waves, used, ran = _run(includes, folder, vdd, band, dv, n, stand_ins, stop, step, trip, alters, reference,
                                    ramp=True, common_mode=common_mode)
        cpu += used
        time = waves["time"]
        cycles = ring_cycles(waves)
        inside = cycles[cycles >= window]
        output = waves["v(ck0)"][time >= window]
        oscillates = bool(len(inside) >= 4 and output.max() - output.min() > 0.8 * vdd)
        if not oscillates:
            return Oscillation(band, dv, 0.0, False, None, None, cpu, trip, ramped=ramp)
        frequency = measure.frequency(inside)
        if abs(frequency * period - 1) <= ESTIMATE_SPREAD:
            break
        period = 1 / frequency

    # The count is judged from the first whole period of N clocks after the start
    fb_spans, fb_judged = bad_spans(cycles, level_edges(time, waves["v(fb)"], vdd), n, stop)
    count_spans, count_judged = bad_spans(cycles, level_edges(time, waves["v(ckcnt)"], vdd), 4, stop)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    result = Oscillation(band, dv, frequency, True, verdict(fb_spans, fb_judged, 0.0, stop),
                         verdict(count_spans, count_judged, 0.0, stop), cpu, trip, feedback, ramp,
                         ran if ran < step else None)
    if first_edge is not None and not ramp and (result.divided is not True or result.counted is not True):
        again = measure_band(includes, folder, vdd, band, dv, n, stand_ins, period, trip, alters, reference, ramp,
                             common_mode=common_mode, gmin_first=gmin_first, step_max=step_max)
        again.cpu += cpu
        return again
    return result
