# ----------------------------------------------------------------------------
# prescaler.py : gated divide-by-2 count, hold, run timing and power
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, spice
from albiq.toplevel import LOGIC_EDGE, LOGIC_OHMS

CLOCK_DELAY = 0.3e-9
CLOCK_EDGE = 60e-12
SOURCE_OHMS = 50
STEPS_PER_CYCLE = 50
POWER_MHZ = 500
COUNT_MHZ = 575
SPEED_LIST_MHZ = [700, 850, 1000]

# Run pattern, in I cycles
SETTLE_CYCLES = 4
LONG_CYCLES = 11
EVEN_CYCLES = 16
HOLD_NS = 55
GAP_CYCLES = 4
EDGE_HIGH_CYCLES = 2
EDGE_LOW_CYCLES = 2
FAR = 0.75
CLEAN = 0.1
POWER_SKIP_CYCLES = 2

# Near-edge offsets from the predicted I crossing, then two passes that
# split the bracket where the edge stops being counted into sixths.
COARSE_OFFSETS_PS = list(range(-250, 75, 25))
REFINE_PASSES = 2
REFINE_SPLIT = 6

# Offsets from the predicted I fall, where the latch opens while the gate's
# i input is still falling. These cases must count exactly.
OPENING_OFFSETS_PS = [-700, -500, -300, -200, -100, -50, -25, 0, 25, 50, 100]

# Gate area on I, as the top level's dummies on Q, Ib and Qb carry it
PRESCALER_DUMMY = [
    "sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
    "sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54",
]
PRESCALER_WIRE = "2f"
FBDIV_DUMMY = [
    "sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06",
    "sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02",
]


# ---------------------------------------------------------------- stimulus
def source_mid(period, cycle):
    """Midpoint of the pulse source's rising edge of a cycle."""
    return CLOCK_DELAY + cycle * period + CLOCK_EDGE / 2


def schedule(period, far_windows=True, cases=(), buffer_delay=0.0):
    """Run's rise and fall midpoints at the source, with a label for each window.

    Far transitions sit a quarter cycle before an I rise, in the low phase
    while the enable latch is transparent. A near case (kind, offset) puts
    run's rise or fall offset ps from the predicted I rise (kinds rise and
    fall) or I fall (rise_at_fall and fall_at_fall), and its other
    transition far. Returns the windows and the cycles to simulate.
    """
    windows = []
    cycle = SETTLE_CYCLES

    def far(at):
        return source_mid(period, at) - (1 - FAR) * period

    def near(at, offset):
        return source_mid(period, at) + buffer_delay + offset * 1e-12

    def opening(at, offset):
        return near(at, offset) + period / 2

    if far_windows:
        windows.append((far(cycle), far(cycle + LONG_CYCLES), "long"))
        cycle += LONG_CYCLES + int(np.ceil(HOLD_NS * 1e-9 / period))
        windows.append((far(cycle), far(cycle + EVEN_CYCLES), "even"))
        cycle += EVEN_CYCLES + GAP_CYCLES
    for kind, offset in cases:
        if kind == "rise":
            windows.append((near(cycle, offset), far(cycle + EDGE_HIGH_CYCLES), "rise %+.2f" % offset))
        elif kind == "fall":
            windows.append((far(cycle), near(cycle + EDGE_HIGH_CYCLES, offset), "fall %+.2f" % offset))
        elif kind == "rise_at_fall":
            windows.append((opening(cycle, offset), far(cycle + EDGE_HIGH_CYCLES), "%s %+.2f" % (kind, offset)))
        elif kind == "fall_at_fall":
            windows.append((far(cycle), opening(cycle + EDGE_HIGH_CYCLES - 1, offset), "%s %+.2f" % (kind, offset)))
        else:
            raise ValueError("near case of kind %r" % kind)
        cycle += EDGE_HIGH_CYCLES + EDGE_LOW_CYCLES
    return windows, cycle + GAP_CYCLES


def run_pwl(windows, vdd):
    points = ["0 0"]
    for rise, fall, _ in windows:
        points += ["%.6e 0" % (rise - LOGIC_EDGE / 2), "%.6e %g" % (rise + LOGIC_EDGE / 2, vdd),
                   "%.6e %g" % (fall - LOGIC_EDGE / 2, vdd), "%.6e 0" % (fall + LOGIC_EDGE / 2)]
    return "pwl(%s)" % " ".join(points)


# ---------------------------------------------------------------- deck
def dummy_lines(node, tag):
    """The prescaler's input load and wire as the top level places them on Q, Ib and Qb."""
    return [
        "xdp_%s vdd %s vdd vdd %s" % (tag, node, PRESCALER_DUMMY[0]),
        "xdn_%s 0 %s 0 0 %s" % (tag, node, PRESCALER_DUMMY[1]),
        "cdw_%s %s 0 %s" % (tag, node, PRESCALER_WIRE),
    ]


def phase_lines(node, tag):
    """One output buffer from its own 50 ohm source into 100 fF and fbdiv's clock load."""
    return [
        "rsource_%s source a_%s %d" % (tag, tag, SOURCE_OHMS),
        "xbuffer_%s a_%s %s vdd 0 outbuf" % (tag, tag, node),
        "cload_%s %s 0 100f" % (tag, node),
        "xfbp_%s vdd %s vdd vdd %s" % (tag, node, FBDIV_DUMMY[0]),
        "xfbn_%s 0 %s 0 0 %s" % (tag, node, FBDIV_DUMMY[1]),
    ]


def body(period, windows, stop, initial, twins=False):
    """I through the output buffer, run from a logic output, pre into two logic inputs.

    twins adds two more buffers from the same source, one with the dummy in
    place of the prescaler and one bare, for the load match.
    """
    vdd = spice.corner()["vdd"]
    high = period / 2 - CLOCK_EDGE
    lines = [
        "vdd vdd 0 {vdd}",
        "vpresc vdd_presc 0 {vdd}",
        "vsource source 0 pulse(0 {vdd} %.6e %g %g %.6e %.6e)"
        % (CLOCK_DELAY, CLOCK_EDGE, CLOCK_EDGE, high, period),
        *phase_lines("i", "i"),

        "vrun run_source 0 %s" % run_pwl(windows, vdd),
        "rrun run_source run %d" % LOGIC_OHMS,
        "crun run 0 5f  $ wire, estimate: logic output",

        "xdut i run pre vdd_presc 0 prescaler",
        # 5 fF of wire, the counter's clock buffer and the synchroniser's clock pin
        "cpre pre 0 9f",
        ".ic v(xdut.state)=%g" % (vdd * initial),
    ]
    if twins:
        lines += phase_lines("i_dummy", "dummy") + dummy_lines("i_dummy", "dummy")
        lines += phase_lines("i_bare", "bare")
    lines.append(".tran %.6e %.6e" % (period / STEPS_PER_CYCLE, stop))
    return "\n".join(lines)


VECTORS = ["v(i)", "v(run)", "v(pre)", "v(xdut.state)", "v(xdut.gclk)", "i(vpresc)"]
TWIN_VECTORS = ["v(i_dummy)", "v(i_bare)"]


def simulate(name, mhz, far_windows=True, cases=(), buffer_delay=0.0, initial=0, twins=False):
    period = 1e-6 / mhz
    windows, cycles = schedule(period, far_windows, cases, buffer_delay)
    vectors = VECTORS + (TWIN_VECTORS if twins else [])
    data = spice.run(name, body(period, windows, source_mid(period, cycles), initial, twins), vectors)
    return period, windows, data


# ---------------------------------------------------------------- measures
def window_counts(i_rises, run_rises, run_falls, pre_edges):
    """Expected and counted edges for the stretch before the first window and each window.

    A window expects the I rises between run's rise and fall, and is charged
    with every pre edge from its run rise to the next one.
    """
    run_rises = np.asarray(run_rises, dtype=float)
    run_falls = np.asarray(run_falls, dtype=float)
    i_rises = np.asarray(i_rises, dtype=float)
    pre_edges = np.asarray(pre_edges, dtype=float)
    if run_rises.size == 0 or run_rises.size != run_falls.size:
        raise measure.MeasureError("%d run rises and %d falls" % (run_rises.size, run_falls.size))
    if np.any(run_falls <= run_rises) or np.any(run_rises[1:] <= run_falls[:-1]):
        raise measure.MeasureError("run edges do not alternate")
    bounds = np.concatenate([[-np.inf], run_rises, [np.inf]])
    expected = [0]
    expected += [int(np.count_nonzero((i_rises > rise) & (i_rises < fall)))
                 for rise, fall in zip(run_rises, run_falls)]
    counted = [int(np.count_nonzero((pre_edges >= start) & (pre_edges < end)))
               for start, end in zip(bounds[:-1], bounds[1:])]
    return np.array(expected), np.array(counted)


def count_error(expected, counted):
    """Largest count error over the windows, in edges."""
    if len(expected) == 0 or len(expected) != len(counted):
        raise measure.MeasureError("no windows to compare")
    return int(np.max(np.abs(np.asarray(counted) - np.asarray(expected))))


def latencies(i_rises, pre_edges, period):
    """Delay of each pre edge after the last I rise before it.

    Every pre edge must follow its own I rise within one period, so a double
    toggle or a stray edge is refused.
    """
    i_rises = np.asarray(i_rises, dtype=float)
    pre_edges = np.asarray(pre_edges, dtype=float)
    if pre_edges.size == 0:
        raise measure.MeasureError("pre never toggled")
    index = np.searchsorted(i_rises, pre_edges) - 1
    if np.any(index < 0):
        raise measure.MeasureError("pre edge before the first I rise")
    delay = pre_edges - i_rises[index]
    if np.any(delay >= period):
        raise measure.MeasureError("pre edge %.3g s after its I rise" % delay.max())
    if np.unique(index).size != index.size:
        raise measure.MeasureError("two pre edges after one I rise")
    return delay


def unclean(time, value, vdd, samples):
    """Sample times at which value lies more than CLEAN of vdd from both rails."""
    level = np.interp(samples, time, value)
    bad = (level > CLEAN * vdd) & (level < (1 - CLEAN) * vdd)
    return np.asarray(samples)[bad]


def hold_time(time, value, vdd, start, stop):
    """Time from start until value leaves the band of the rail it sat on at start, or stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise measure.MeasureError("hold stretch %.4g to %.4g s lies outside the record" % (start, stop))
    first = np.interp(start, time, value)
    if first < CLEAN * vdd:
        out = value > CLEAN * vdd
    elif first > (1 - CLEAN) * vdd:
        out = value < (1 - CLEAN) * vdd
    else:
        return 0.0
    inside = (time >= start) & (time <= stop) & out
    if not np.any(inside):
        return stop - start
    return time[np.argmax(inside)] - start


def runts(time, value, vdd):
    """Pulses of a clock that idles low which rise past CLEAN of vdd but never reach 1 - CLEAN."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > CLEAN * vdd
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    if above[0]:
        starts = np.concatenate([[0], starts])
    if above[-1]:
        ends = np.concatenate([ends, [value.size]])
    if starts.size != ends.size:
        raise measure.MeasureError("clock pulses do not alternate")
    return sum(int(value[start:end].max() < (1 - CLEAN) * vdd) for start, end in zip(starts, ends))


def pre_edges_of(time, value, vdd):
    return np.sort(np.concatenate([measure.crossings(time, value, vdd / 2, "rise"),
                                   measure.crossings(time, value, vdd / 2, "fall")]))


def check_run(name, period, windows, data, vdd):
    """Count, latency and clean levels of one record."""
    time = data["time"]
    i_rises = measure.crossings(time, data["v(i)"], vdd / 2, "rise")
    run_rises = measure.crossings(time, data["v(run)"], vdd / 2, "rise")
    run_falls = measure.crossings(time, data["v(run)"], vdd / 2, "fall")
    pre_edges = pre_edges_of(time, data["v(pre)"], vdd)
    if run_rises.size != len(windows):
        raise measure.MeasureError("%s: %d run rises for %d windows" % (name, run_rises.size, len(windows)))
    expected, counted = window_counts(i_rises, run_rises, run_falls, pre_edges)
    delay = latencies(i_rises, pre_edges, period)

    # settled just before each I rise, a cycle after the previous one
    samples = i_rises[1:] - 0.1 * period
    dirty = np.concatenate([unclean(time, data["v(pre)"], vdd, samples),
                            unclean(time, data["v(xdut.state)"], vdd, samples)])
    return {"i_rises": i_rises, "run_rises": run_rises, "run_falls": run_falls, "expected": expected,
            "counted": counted, "latency": delay, "unclean": np.unique(dirty), "pre_edges": pre_edges,
            "runts": runts(time, data["v(xdut.gclk)"], vdd)}


def near_results(result, windows):
    """For each near case: kind, offset, whether its near edge was counted, and whether it was clean.

    A rise case has EDGE_HIGH_CYCLES sure edges less the near one, a fall
    case EDGE_HIGH_CYCLES sure edges and the near one after them. A count
    outside those two, or an unclean level in the window, is not clean.
    A case at I's fall has no near edge and must count exactly.
    """
    rises = np.append(result["run_rises"], np.inf)
    found = []
    for index, (_, _, label) in enumerate(windows):
        if label in ("long", "even"):
            continue
        kind, offset = label.split()
        error = abs(result["counted"][index + 1] - result["expected"][index + 1])
        start, end = rises[index], rises[index + 1]
        dirty = bool(np.any((result["unclean"] >= start) & (result["unclean"] < end)))
        if kind in ("rise", "fall"):
            sure = EDGE_HIGH_CYCLES - 1 if kind == "rise" else EDGE_HIGH_CYCLES
            near = int(result["counted"][index + 1]) - sure
            found.append((kind, float(offset), near, near in (0, 1) and error <= 1 and not dirty))
        else:
            found.append((kind, float(offset), None, error == 0 and not dirty))
    return found


def bracket(found, kind):
    """Offsets on either side of the first change of the near edge's count, in offset order.

    A rise near edge is counted when run rises early enough and a fall near
    edge when run falls late enough. A sweep that never changes leaves the
    edge's timing untested, and is refused.
    """
    cases = sorted((offset, near) for k, offset, near, _ in found if k == kind)
    if not cases:
        raise measure.MeasureError("no %s cases" % kind)
    for (low, before), (high, after) in zip(cases[:-1], cases[1:]):
        if before != after:
            return low, high
    raise measure.MeasureError("the %s near edge is counted alike over %+.1f to %+.1f ps"
                               % (kind, cases[0][0], cases[-1][0]))


def refined_cases(found):
    cases = []
    for kind in ("rise", "fall"):
        low, high = bracket(found, kind)
        cases += [(kind, low + (high - low) * step / REFINE_SPLIT) for step in range(1, REFINE_SPLIT)]
    return cases


def buffer_delay(i_rises, period):
    """Mean delay from the source's rising midpoints to I's rising crossings."""
    i_rises = np.asarray(i_rises, dtype=float)
    if i_rises.size == 0:
        raise measure.MeasureError("I never rose")
    cycles = np.round((i_rises - CLOCK_DELAY - CLOCK_EDGE / 2) / period)
    delay = i_rises - np.array([source_mid(period, cycle) for cycle in cycles])
    if np.ptp(delay) > 0.1 * period:
        raise measure.MeasureError("I does not follow its source")
    return float(np.mean(delay))


def mean_power(time, current, vdd, start, stop):
    """Supply power in W over start to stop, from the source's current."""
    return -vdd * measure.mean_over(time, current, start, stop)


def skew(first, second, start, stop):
    """Mean of first less second over the edges of first from start to stop, each paired with its nearest."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    chosen = first[(first >= start) & (first <= stop)]
    if chosen.size < 2 or second.size < 2:
        raise measure.MeasureError("fewer than two edges to pair")
    index = np.clip(np.searchsorted(second, chosen), 1, second.size - 1)
    nearest = np.where(np.abs(second[index] - chosen) < np.abs(second[index - 1] - chosen),
                       second[index], second[index - 1])
    return float(np.mean(chosen - nearest))


def freeze_after(result, label, windows):
    """Run's fall crossing and the next rise, for the named window."""
    index = [window[2] for window in windows].index(label)
    return result["run_falls"][index], result["run_rises"][index + 1]


# ---------------------------------------------------------------- cases
def power_case():
    """Count, power and load match at 500 MHz, from state 0."""
    vdd = spice.corner()["vdd"]
    name = "prescaler_%d" % POWER_MHZ
    period, windows, data = simulate(name, POWER_MHZ, initial=0, twins=True)
    result = check_run(name, period, windows, data, vdd)
    time, rises = data["time"], result["i_rises"]

    # running over whole pre cycles of the even window
    start = rises[rises > result["run_rises"][1] + POWER_SKIP_CYCLES * period][0]
    stop = start + 2 * (EVEN_CYCLES // 2 - POWER_SKIP_CYCLES) * period
    running = mean_power(time, data["i(vpresc)"], vdd, start, stop)
    fall, rise = freeze_after(result, "long", windows)
    whole = rises[(rises > fall + 2 * period) & (rises < rise)]
    frozen = mean_power(time, data["i(vpresc)"], vdd, whole[0], whole[-1])

    # I against its twin with the dummy, running and frozen
    match = []
    for direction in ("rise", "fall"):
        edges = measure.crossings(time, data["v(i)"], vdd / 2, direction)
        twin = measure.crossings(time, data["v(i_dummy)"], vdd / 2, direction)
        match += [skew(edges, twin, start, stop), skew(edges, twin, whole[0], whole[-1])]
    bare = measure.crossings(time, data["v(i_bare)"], vdd / 2, "rise")
    load = skew(rises, bare, start, stop)
    return result, buffer_delay(rises, period), running, frozen, match, load


def count_case(delay):
    """Count and hold at 575 MHz from state 1, the coarse near cases and those at I's fall."""
    vdd = spice.corner()["vdd"]
    name = "prescaler_%d" % COUNT_MHZ
    cases = [(kind, offset) for kind in ("rise", "fall") for offset in COARSE_OFFSETS_PS]
    cases += [(kind, offset) for kind in ("rise_at_fall", "fall_at_fall") for offset in OPENING_OFFSETS_PS]
    period, windows, data = simulate(name, COUNT_MHZ, cases=cases, buffer_delay=delay, initial=1)
    result = check_run(name, period, windows, data, vdd)
    fall, rise = freeze_after(result, "long", windows)
    last = result["pre_edges"][result["pre_edges"] < rise][-1]
    settle = last + period
    hold = min(hold_time(data["time"], data["v(pre)"], vdd, settle, rise),
               hold_time(data["time"], data["v(xdut.state)"], vdd, settle, rise))
    return result, windows, hold + settle - fall


def refine_case(found, delay, index):
    """Near cases split finer inside the brackets found so far."""
    vdd = spice.corner()["vdd"]
    name = "prescaler_%d_near%d" % (COUNT_MHZ, index)
    period, windows, data = simulate(name, COUNT_MHZ, far_windows=False, cases=refined_cases(found),
                                     buffer_delay=delay, initial=index % 2)
    result = check_run(name, period, windows, data, vdd)
    return result, windows


def speed_case():
    """Highest frequency of the list, passed in order, with exact counts and clean levels."""
    vdd = spice.corner()["vdd"]
    best = COUNT_MHZ
    for mhz in SPEED_LIST_MHZ:
        name = "prescaler_%d" % mhz
        try:
            period, windows, data = simulate(name, mhz)
            result = check_run(name, period, windows, data, vdd)
        except measure.MeasureError as error:
            print("note: %s: %s" % (name, error), flush=True)
            break
        if count_error(result["expected"], result["counted"]) != 0 or result["unclean"].size or result["runts"]:
            break
        best = mhz
    return best


# ---------------------------------------------------------------- main
def main():
    slow, delay, running, frozen, match, load = power_case()
    fast, windows, hold = count_case(delay)
    records = [(slow, None), (fast, windows)]
    found = near_results(fast, windows)

    # A sweep with no change is printed as far as it got, then fails the run.
    undecided = None
    try:
        for index in range(1, REFINE_PASSES + 1):
            result, near_windows = refine_case(found, delay, index)
            records.append((result, near_windows))
            found += near_results(result, near_windows)
    except measure.MeasureError as error:
        undecided = error

    errors = [count_error(result["expected"], result["counted"]) for result, _ in records]
    far = [count_error(result["expected"][:3], result["counted"][:3]) for result in (slow, fast)]
    spice.figure("count_error", max(errors))
    spice.figure("count_error_far", max(far))
    spice.figure("unclean_samples", sum(result["unclean"].size for result, _ in records))
    spice.figure("edge_cases", len(found))
    spice.figure("edge_unclean", sum(not clean for _, _, _, clean in found))
    spice.figure("gate_runts", sum(result["runts"] for result, _ in records))
    spice.figure("hold_ns", hold * 1e9)
    spice.figure("latency_ps", max(result["latency"].max() for result, _ in records) * 1e12)
    spice.figure("power_uw", running * 1e6)
    spice.figure("power_frozen_uw", frozen * 1e6)
    spice.figure("load_ps", load * 1e12)
    spice.figure("load_match_ps", max(abs(value) for value in match) * 1e12)
    if undecided is not None:
        raise undecided
    for kind in ("rise", "fall"):
        low, high = bracket(found, kind)
        spice.figure("edge_%s_ps" % kind, (low + high) / 2)
        spice.figure("edge_%s_width_ps" % kind, high - low)
    spice.figure("f_max_mhz", speed_case())


if __name__ == "__main__":
    main()
