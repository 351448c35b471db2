# ----------------------------------------------------------------------------
# oscillator.py : oscillator runs, frequency, gain and vctrl capacitance
# ----------------------------------------------------------------------------
import numpy as np

from albiq import control, measure, preset, spice

CODES = 16
SETTLE = 4.0e-9
STOP = 10.0e-9
STEP = 10.0e-12
KICK_CURRENT = 2e-3         # 0.6 pC, about 0.2 V across the tank
KICK_WIDTH = 0.3e-9
KICK_DELAY = 50e-12
CLOCK_LOAD = 40e-15
CONTROL_STEP = 0.02         # V, small against the C-V's curvature
CONTROL_AT = 130e-9         # the start's common-mode step has settled by then
CONTROL_STOP = 380e-9
CONTROL_EDGE = 0.5e-9
CONTROL_WINDOW = 5e-9       # frequency windows of the step response
CONTROL_TIME_STEP = 5e-12   # see control_response()
CONTROL_FIT_ERROR = 0.02    # largest rms misfit, share of the final change


class OscillatorError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def bits(code):
    if int(code) != code or not 0 <= code < CODES:
        raise OscillatorError("bank code %r outside 0..%d" % (code, CODES - 1))
    return [(int(code) >> k) & 1 for k in range(4)]


def body(code, vctrl_source, stop=STOP, temperature=None, kick=True, step=STEP):
    """Bias, oscillator, coil and loaded buffer with vctrl from a bench source.

    vctrl_source is the value part of the Vctrl source line (a DC value or
    a PWL). The core has its own supply source (Vcore) for its power. A
    temperature other than the corner's is set with .temp. kick False leaves
    the start to the caller.
    """
    vdd = spice.corner()["vdd"]
    levels = ["%g" % (vdd * bit) for bit in bits(code)]
    return "\n".join([
        "* supplies and controls",
        "Vdd     vdd      0  %g" % vdd,
        "Vcore   vdd_core 0  %g" % vdd,
        "Ven     en       0  %g" % vdd,
        "Vctrl   vctrl    0  %s" % vctrl_source,
        "Vb0     b0       0  %s" % levels[0],
        "Vb1     b1       0  %s" % levels[1],
        "Vb2     b2       0  %s" % levels[2],
        "Vb3     b3       0  %s" % levels[3],
        "",
        "* bias, spare outputs into consumer-like diode loads",
        "Xbias   en ibias_cp ibias_vco ibias_trim ibias_iq vdd 0  bias",
        "Xload_cp   ibias_cp   ibias_cp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* oscillator and buffer",
        "Xvco    tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco en vdd_core 0  vco",
        "Xcoil   tank_p tank_n 0  coil",
        "Xvcobuf tank_p tank_n clk clkb en vdd 0  vcobuf",
        "Cw_clk  clk  0  %g  $ wire, estimate: divq clock input" % CLOCK_LOAD,
        "Cw_clkb clkb 0  %g  $ wire, estimate: divq clock input" % CLOCK_LOAD,
        "",
        "* start-up kick",
        start_kick() if kick else "",
        ".tran %g %g 0 %g" % (step, stop, step),
    ] + ([] if temperature is None else [".temp %g" % temperature]))


def start_kick(delay=KICK_DELAY, name="Istart"):
    """One-shot current across the tank that starts the oscillator.

    A transient has no noise to start it. An .ic across the coil, a DC short,
    made the operating point fail at -40 C and left ff decks in their
    transient operating point, so the tank is kicked by a bench source after
    the operating point instead.
    """
    return "%s tank_n tank_p pulse(0 %g %.6g 20p 20p %g 1)" % (name, KICK_CURRENT, delay, KICK_WIDTH)


VECTORS = ["v(clk)", "v(tank_p)", "v(tank_n)", "i(Vcore)", "i(Vctrl)"]


def simulate(code, vctrl_source, name, stop=STOP, temperature=None):
    return spice.run(name, body(code, vctrl_source, stop, temperature), VECTORS)


# ---------------------------------------------------------------- measures
def clock_edges(waves, start=SETTLE):
    """Rising clk edges after start-up, checked for a full-swing clock."""
    vdd = spice.corner()["vdd"]
    time = waves["time"]
    clock = waves["v(clk)"]
    late = time >= start
    if clock[late].max() - clock[late].min() < 0.8 * vdd:
        raise OscillatorError("clk does not swing rail to rail after start-up")
    edges = measure.edges_after(measure.crossings(time, clock, vdd / 2, "rise"), start)
    if edges.size < 8:
        raise OscillatorError("only %d clk edges after start-up" % edges.size)
    return edges


def summary(waves, start=SETTLE):
    """Frequency and core power over whole cycles, swing over their second half."""
    edges = clock_edges(waves, start)
    time = waves["time"]
    first, last = edges[0], edges[-1]
    inside = (time >= 0.5 * (first + last)) & (time <= last)
    differential = waves["v(tank_p)"][inside] - waves["v(tank_n)"][inside]
    vdd = spice.corner()["vdd"]
    return {
        "frequency": measure.frequency(edges),
        "swing": float((differential.max() - differential.min()) / 2),
        "power": -vdd * measure.mean_over(time, waves["i(Vcore)"], first, last),
    }


# ---------------------------------------------------------------- runs
def frequency(code, vctrl, name, temperature=None):
    """Oscillation frequency in Hz on clk at a held vctrl and bank code."""
    return summary(simulate(code, "%g" % vctrl, name, temperature=temperature))["frequency"]


# ---------------------------------------------------------------- runs in one session
TRAN = "tran %g %g 0 %g" % (STEP, STOP, STEP)


def settings(code, temperature=None, vctrl=None, ramp=None):
    """Control lines that set the bank code, the temperature and vctrl.

    vctrl is a held value, or ramp a (low, high) pair for the PWL of
    vctrl_capacitance(). A session uses one kind only, since an altered
    PWL would outlast a later DC value. A temperature of None leaves the
    session's own, since each change recomputes every device's model.
    """
    vdd = spice.corner()["vdd"]
    lines = ["alter vb%d dc = %g" % (bit, vdd * level) for bit, level in enumerate(bits(code))]
    if temperature is not None:
        lines.append("option temp = %g" % temperature)
    if ramp is None:
        lines.append("alter vctrl dc = %g" % vctrl)
    else:
        lines.append("alter @vctrl[pwl] = [ %s ]" % ramp_points(*ramp))
    return lines


def ramp_points(start_value, end_value, start=SETTLE, stop=STOP):
    return "0 %g %g %g %g %g" % (start_value, start, start_value, stop, end_value)


def frequency_series(points, name):
    """Summary of each (code, vctrl, temperature) point, in one session a temperature.

    A temperature of None is the corner's own. The summaries come back in
    the order asked.
    """
    own = spice.corner()["temp"]
    heats = [own if temperature is None else float(temperature) for _, _, temperature in points]
    summaries = [None] * len(points)
    groups = sorted(set(heats), key=lambda heat: (heat != own, heat))
    for number, heat in enumerate(groups):
        order = [k for k in range(len(points)) if heats[k] == heat]
        first_code, first_vctrl, _ = points[order[0]]
        steps = [settings(points[k][0], vctrl=points[k][1]) for k in order]
        if heat != own:
            steps[0].append("option temp = %g" % heat)
        text = operating_guess(first_code, first_vctrl, heat) + body(first_code, "%g" % first_vctrl)
        label = name if len(groups) == 1 else "%s_%d" % (name, number)
        for k, waves in zip(order, spice.run_series(label, text, VECTORS, steps, TRAN)):
            summaries[k] = summary(waves)
    return summaries


# ---------------------------------------------------------------- operating point guess
# The oscillator deck's operating point needs gmin stepping at every corner,
# and at ff and -40 C that fails, as does source stepping, so ngspice falls
# back to its transient operating point, which costs about as much as the
# 10 ns run itself. Each session therefore starts its operating points from
# one converged point by .nodeset. On the ff deck of code 3 at 0.85 V the run
# fell from 2.5 to 1.4 s, the tank's start moved by 16 uV and the frequency by
# 52 Hz (schematic, 2026-12-23).
_guesses = {}


def nodeset(values, held):
    """.nodeset line of the node voltages, leaving out held and inner device nodes."""
    kept = ["v(%s)=%.9g" % (node, value) for node, value in sorted(values.items())
            if "#" not in node and node.lower() not in held]
    if not kept:
        raise OscillatorError("no node voltages to start from")
    return ".nodeset " + " ".join(kept) + "\n"


def operating_guess(code, vctrl, temperature):
    """.nodeset text of the oscillator deck's operating point at code and
    vctrl, run once a corner and temperature."""
    env = spice.corner()
    key = (env["header"], float(temperature))
    if key not in _guesses:
        name = "guess_t%+04d" % round(temperature)
        text = body(code, "%g" % vctrl)
        held_text = "\n".join([line for line in text.splitlines() if not line.startswith(".tran")]
                              + [".temp %g" % temperature])
        nodes = env["dir"] / ("%s_nodes.txt" % name)
        if nodes.exists():
            nodes.unlink()
        deck = spice.deck(name, held_text, ["v(tank_p)"], "%s.dat" % name,
                          commands=["op", "print all > %s" % nodes.name])
        spice.execute(env["dir"], name, deck, ["v(tank_p)"])
        held = {line.split()[1].lower() for line in text.splitlines() if line[:1] in "Vv" and len(line.split()) > 2}
        _guesses[key] = nodeset(read_print(nodes), held)
    return _guesses[key]


def read_print(path):
    """{name: value} of an ngspice 'print all' listing of an operating point."""
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        try:
            values[words[0].strip()] = float(words[1])
        except ValueError:
            raise OscillatorError("%s: unreadable line %r" % (path, line)) from None
    if not values:
        raise OscillatorError("%s holds no operating point" % path)
    return values


class Frequencies:
    """Frequencies kept by code, vctrl and temperature, each point run once.

    Points asked for together that are not known yet are run in one
    session, which saves reading the kit's device cards for each.
    """

    def __init__(self, name):
        self.name = name
        self.known = {}
        self.own = spice.corner()["temp"]
        self.sessions = 0

    def key(self, code, vctrl, temperature=None):
        return (int(code), round(float(vctrl), 6), float(self.own if temperature is None else temperature))

    def run(self, points):
        """Frequencies of a list of (code, vctrl, temperature) points, in order."""
        keys = [self.key(*point) for point in points]
        missing = list(dict.fromkeys(key for key in keys if key not in self.known))
        if missing:
            label = "%s%02d" % (self.name, self.sessions)
            self.sessions += 1
            for key, found in zip(missing, frequency_series(missing, label)):
                self.known[key] = found["frequency"]
        return [self.known[key] for key in keys]

    def __call__(self, code, vctrl, temperature=None):
        return self.run([(code, vctrl, temperature)])[0]

    def curve(self, code, grid, temperature=None):
        return np.array(self.run([(code, v, temperature) for v in grid]))

    def has(self, code, grid, temperature=None):
        return all(self.key(code, v, temperature) in self.known for v in grid)


def operating_point(code, vctrl, name):
    """Frequency, swing and core power at a held vctrl and bank code."""
    return summary(simulate(code, "%g" % vctrl, name))


def nearest_code(target=2.0e9, vctrl=None):
    """(code, frequency) of the code whose frequency at vctrl is nearest target.

    A higher code adds bank capacitance and lowers the frequency, so the
    binary search keeps the highest code still at or above the target and
    then compares it with its lower neighbour. vctrl defaults to the preset.
    """
    vctrl = preset_voltage() if vctrl is None else vctrl
    return search_code(lambda code: frequency(code, vctrl, "nearest_code%02d" % code), target)


def search_code(frequency_of, target, together=None):
    """(code, frequency) nearest target, frequency_of(code) asked once a code.

    together(codes), when given, is asked first for the last comparison's
    codes, so that a caller can run them in one session.
    """
    found = {}

    def at(code):
        if code not in found:
            found[code] = frequency_of(code)
        return found[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if at(trial) >= target:
            code = trial
    candidates = [c for c in (code - 1, code, code + 1) if 0 <= c < CODES]
    if together is not None:
        found.update((c, value) for c, value in zip(candidates, together(candidates)))
    best = min(candidates, key=lambda c: abs(at(c) - target))
    return best, at(best)


def window_count(frequency, error=0):
    """I cycles that albiq_ctrl counts in one window, off by error.

    The count of a window is the cycles of I (the oscillator divided by 4)
    over WINDOW_CYCLES reference cycles, rounded, and the window's ends may
    add or drop one, which error stands for.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise OscillatorError("frequency %r is not positive" % frequency)
    if error not in (-1, 0, 1):
        raise OscillatorError("count error %r is not -1, 0 or 1" % error)
    quarter = control.RATIO // control.FEEDBACK_RATIO
    cycles = frequency / quarter * control.WINDOW_CYCLES / control.REFERENCE_HZ
    return int(round(cycles)) + error


def count_search(count_of):
    """Bank code that albiq_ctrl's search ends on, given count_of(code).

    The same rule as the logic: a binary search from the middle code that
    keeps a bit while the count is above the target, then a move to the
    neighbour on the target's side when the last count is off by more than
    half a nominal step. A count equal to the target ends the search on that
    code. Returns (code, failed), failed as search_fail.
    """
    target = control.TARGET_COUNT
    step = control.STEP_COUNTS
    code = 1 << (control.BANK_BITS - 1)
    for bit in range(control.BANK_BITS - 1, -1, -1):
        count = count_of(code)
        fast = count > target
        if count == target:
            return code, False
        if bit:
            code = (code if fast else code & ~(1 << bit)) | (1 << (bit - 1))
    offset = abs(count - target)
    neighbour_valid = code != (CODES - 1 if fast else 0)
    move = neighbour_valid and 2 * offset > step
    if move:
        code = code + 1 if fast else code - 1
        residue = abs(offset - step)
    else:
        residue = offset
    return code, 5 * residue > 3 * step


def count_search_codes(frequency_of):
    """Every code the count search can end on, a count off either way."""
    codes = set()
    for error in (-1, 0, 1):
        code, failed = count_search(lambda c: window_count(frequency_of(c), error))
        if failed:
            raise OscillatorError("bank search fails with a count error of %+d" % error)
        codes.add(code)
    return sorted(codes)


# ---------------------------------------------------------------- lock point
PUMP_RANGE = (0.35, 1.35)


def lock_estimate(name, target=2.0e9, vctrl=None, step=0.10):
    """(code, vctrl, gain) for the code nearest target and its lock voltage.

    The gain comes from one more run step volts above vctrl, which defaults
    to the preset. The lock voltage is held inside the pump's range.
    """
    vctrl = preset_voltage() if vctrl is None else vctrl
    code, f_mid = nearest_code(target=target, vctrl=vctrl)
    f_high = frequency(code, vctrl + step, name)
    gain = (f_high - f_mid) / step
    if gain <= 0:
        raise OscillatorError("oscillator gain is not positive: %.3g Hz/V" % gain)
    return code, float(np.clip(vctrl + (target - f_mid) / gain, *PUMP_RANGE)), gain


def corrected_lock(vctrl, feedback_hz, gain, reference_hz=100e6, ratio=20):
    """Lock voltage moved by the oscillator's error, seen at the feedback divider."""
    if not gain > 0:
        raise OscillatorError("oscillator gain must be positive")
    if not (np.isfinite(feedback_hz) and feedback_hz > 0):
        raise OscillatorError("feedback frequency %r is not positive" % feedback_hz)
    error = (reference_hz - feedback_hz) * ratio
    return float(np.clip(vctrl + error / gain, *PUMP_RANGE))


def vctrl_capacitance(code, vctrl, name, sweep=0.1):
    """Capacitance of the vctrl node in F with the oscillator running.

    vctrl is ramped slowly through the point, once up and once down, and
    C = I / (dV/dt) from the mean source current over whole cycles. The
    difference of the two runs cancels currents that do not follow the ramp.
    """
    return vctrl_capacitances(code, [vctrl], name, sweep)[0]


def vctrl_capacitances(code, points, name, sweep=0.1):
    """vctrl_capacitance() at each of points, every ramp run in one session."""
    ramps = []
    for vctrl in points:
        for direction in (1, -1):
            ramps.append((vctrl - direction * sweep / 2, vctrl + direction * sweep / 2))
    steps = [settings(code, ramp=ramp) for ramp in ramps]
    text = operating_guess(code, points[0], spice.corner()["temp"]) + body(code, "pwl(%s)" % ramp_points(*ramps[0]))
    runs = spice.run_series(name, text, VECTORS, steps, TRAN)
    slope = sweep / (STOP - SETTLE)
    currents = [ramp_current(waves, SETTLE) for waves in runs]
    return [ramp_capacitance(currents[2 * k], currents[2 * k + 1], slope) for k in range(len(points))]


def ramp_current(waves, start=SETTLE):
    """Mean current into vctrl over whole clk cycles after start."""
    edges = clock_edges(waves, start)
    # Current into the circuit from the source is -i(Vctrl).
    return -measure.mean_over(waves["time"], waves["i(Vctrl)"], edges[0], edges[-1])


def ramp_capacitance(rising, falling, slope):
    """C from the mean currents of a rising and a falling ramp of slope V/s."""
    if not slope > 0:
        raise OscillatorError("ramp slope must be positive")
    capacitance = (rising - falling) / (2 * slope)
    if not np.isfinite(capacitance) or capacitance <= 0:
        raise OscillatorError("vctrl capacitance %r is not positive" % capacitance)
    return capacitance


# ---------------------------------------------------------------- gain window
# Bandwidth and phase margin hold in the loop model only for gains in this window.
GAIN_MIN = 60e6
GAIN_MAX = 95e6

COUNT = 2.0e9 / 256
COLD = -40.0
HOT = 125.0
FINE = 0.05
DRIFT_STEP = 0.10


_preset = {}


def preset_voltage():
    """vctrl held by the preset during the bank search, from a run of the DAC.

    The search holds the kept-voltage DAC at its middle code. The run takes a
    few seconds, so it is made once a corner and process.
    """
    corner = spice.corner()["name"]
    if corner not in _preset:
        _preset[corner] = preset.preset_voltage(control.KEEP_MID)
    return _preset[corner]


def points(step, extra=(), low=PUMP_RANGE[0], high=PUMP_RANGE[1]):
    """vctrl points from low to high in steps, with extra points added."""
    count = int(round((high - low) / step))
    grid = [round(low + k * (high - low) / count, 6) for k in range(count + 1)]
    return sorted(set(grid) | {round(float(value), 6) for value in extra})


# ---------------------------------------------------------------- curve measures
def checked_curve(vctrl, frequencies):
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequencies.shape or vctrl.size < 2:
        raise OscillatorError("a tuning curve needs two or more points of equal length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequencies))):
        raise OscillatorError("tuning curve holds values that are not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise OscillatorError("vctrl points must rise strictly")
    return vctrl, frequencies


def local_gains(vctrl, frequencies):
    """Gain in Hz/V between each pair of adjacent points."""
    vctrl, frequencies = checked_curve(vctrl, frequencies)
    return np.diff(frequencies) / np.diff(vctrl)


def gain_between(vctrl, frequencies, low, high):
    """(least, greatest) local gain of the steps that reach into low..high."""
    vctrl, frequencies = checked_curve(vctrl, frequencies)
    if not high > low:
        raise OscillatorError("range %.3f to %.3f V is empty" % (low, high))
    gains = local_gains(vctrl, frequencies)
    inside = (vctrl[1:] > low) & (vctrl[:-1] < high)
    if not inside.any():
        raise OscillatorError("no measured step inside %.3f to %.3f V" % (low, high))
    return float(gains[inside].min()), float(gains[inside].max())


def crossing_voltage(vctrl, frequencies, target):
    """vctrl at which a rising tuning curve meets target.

    Beyond the measured points the end step's slope is extended, so a
    crossing outside the pump's range is reported where it would lie.
    """
    vctrl, frequencies = checked_curve(vctrl, frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise OscillatorError("tuning curve does not rise with vctrl")
    if target < frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (vctrl[1] - vctrl[0])
        return float(vctrl[0] + (target - frequencies[0]) / slope)
    if target > frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (vctrl[-1] - vctrl[-2])
        return float(vctrl[-1] + (target - frequencies[-1]) / slope)
    return float(np.interp(target, frequencies, vctrl))


# ---------------------------------------------------------------- range in use
def use_window(centre, slower, faster):
    """(low, high) frequency that the search can leave for the loop to reach.

    centre is the picked code's frequency at the preset voltage, and slower
    and faster are its neighbours there (None past the end of the bank).
    The target lies within half the spacing to either neighbour, and the
    count's resolution adds one count on each side.
    """
    down = None if slower is None else centre - slower
    up = None if faster is None else faster - centre
    if down is None and up is None:
        raise OscillatorError("a code needs one neighbour or more")
    down = up if down is None else down
    up = down if up is None else up
    if not (down > 0 and up > 0):
        raise OscillatorError("neighbours at %r and %r do not bracket %r" % (slower, faster, centre))
    return centre - down / 2 - COUNT, centre + up / 2 + COUNT


def use_range(vctrl, frequencies, slower, faster, ends=(), target=2.0e9, preset=None):
    """Range of vctrl in use for the picked code.

    vctrl and frequencies are the code's curve at the corner, and ends holds
    (vctrl, frequencies) of the same code at the other temperature ends. The
    span of the search window is widened by the lock voltage's drift to each
    end.
    """
    preset = preset_voltage() if preset is None else preset
    vctrl, frequencies = checked_curve(vctrl, frequencies)
    if not vctrl[0] <= preset <= vctrl[-1]:
        raise OscillatorError("preset voltage %.3f V lies outside the curve" % preset)
    centre = float(np.interp(preset, vctrl, frequencies))
    bottom, top = use_window(centre, slower, faster)
    lock = crossing_voltage(vctrl, frequencies, target)
    drift = [crossing_voltage(end_vctrl, end_frequencies, target) - lock
             for end_vctrl, end_frequencies in ends]
    return {
        "low": crossing_voltage(vctrl, frequencies, bottom) + min([0.0] + drift),
        "high": crossing_voltage(vctrl, frequencies, top) + max([0.0] + drift),
        "lock": lock,
        "drift": drift,
        "window": (bottom, top),
    }


def temperature_ends():
    """Ends of the temperature range other than the corner's own."""
    own = spice.corner()["temp"]
    return [end for end in (COLD, HOT) if end != own]


def range_in_use(name, step=FINE, drift_step=DRIFT_STEP, runs=None, near_lock=False):
    """Picked code and its range in use at this corner, from its own runs.

    runs, a Frequencies, may hold points that a bench has simulated
    already. The curves at the corner and at the other temperature ends
    are run in one session. near_lock True runs each end's curve only
    where it meets 2.0 GHz (end_crossing()), which gives the same range,
    and then "end_vctrl" holds each end's own points.
    """
    runs = Frequencies(name) if runs is None else runs
    own = spice.corner()["temp"]
    preset = preset_voltage()
    code, centre = search_code(lambda c: runs(c, preset, own), 2.0e9,
                               lambda codes: runs.run([(c, preset, own) for c in codes]))
    slower = runs(code + 1, preset, own) if code + 1 < CODES else None
    faster = runs(code - 1, preset, own) if code > 0 else None

    grid = points(step, [preset])
    end_grid = points(drift_step, [preset])
    others = temperature_ends()
    if near_lock:
        curve = list(runs.curve(code, grid, own))
        lock = crossing_voltage(grid, curve, 2.0e9)
        found = {end: end_crossing(lambda voltages, end=end: runs.curve(code, voltages, end), end_grid, lock)
                 for end in others}
        end_vctrl = {end: voltages for end, (voltages, _) in found.items()}
        ends = {end: list(values) for end, (_, values) in found.items()}
        pairs = list(found.values())
    else:
        runs.run([(code, v, own) for v in grid] + [(code, v, end) for end in others for v in end_grid])
        curve = list(runs.curve(code, grid, own))
        end_vctrl = end_grid
        ends = {end: list(runs.curve(code, end_grid, end)) for end in others}
        pairs = [(end_grid, values) for values in ends.values()]

    result = use_range(grid, curve, slower, faster, pairs, preset=preset)
    result.update({"code": code, "vctrl": grid, "frequencies": curve,
                   "end_vctrl": end_vctrl, "ends": ends})
    return result


def end_crossing(curve_at, grid, start, target=2.0e9):
    """(points, frequencies) of grid enough to place target's crossing as the
    whole curve would.

    curve_at(points) gives the frequencies. The two points around start
    are run first, then two more at a time toward the crossing, until a pair
    of adjacent points holds it or the walk reaches an end of grid, where
    crossing_voltage() extends the end pair just as it would on the whole
    curve.
    """
    grid = sorted(float(value) for value in grid)
    if len(grid) < 2:
        raise OscillatorError("a curve needs two points or more")
    upper = int(np.clip(np.searchsorted(grid, start, side="right"), 1, len(grid) - 1))
    low, high = upper - 1, upper
    while True:
        chosen = grid[low:high + 1]
        values = list(curve_at(chosen))
        if target < values[0] and low > 0:
            low = max(0, low - 2)
        elif target > values[-1] and high < len(grid) - 1:
            high = min(len(grid) - 1, high + 2)
        else:
            return chosen, values


# ---------------------------------------------------------------- control response
def step_response_fit(edges, step_at, step_end):
    """Final change, part at once and time constant of the frequency after a
    vctrl step, from the clock's rising edges.

    The frequency is taken over windows of CONTROL_WINDOW, each placed at
    its middle, since single periods carry the simulator's time-step
    scatter. The change from the mean over the 20 ns before the step is
    fitted with F (1 - (1 - ratio) exp(-(t - step_at) / tau)) from the end
    of the step on.
    """
    from scipy.optimize import curve_fit

    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 100 or not np.all(np.isfinite(edges)):
        raise OscillatorError("too few clock edges for a step response")
    if np.any(np.diff(edges) <= 0):
        raise OscillatorError("clock edges must rise strictly")
    before = edges[(edges > step_at - 20e-9) & (edges < step_at)]
    if before.size < 10 or edges[-1] < step_end + 10 * CONTROL_WINDOW:
        raise OscillatorError("the record does not cover the step")
    baseline = measure.frequency(before)
    starts = np.arange(step_end, edges[-1] - CONTROL_WINDOW, CONTROL_WINDOW)
    middle, change = [], []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + CONTROL_WINDOW)]
        if inside.size < 3:
            raise OscillatorError("fewer than three clock edges in a window")
        middle.append(0.5 * (inside[0] + inside[-1]))
        change.append(measure.frequency(inside) - baseline)
    elapsed = np.array(middle) - step_at
    change = np.array(change)

    def response(t, final, ratio, tau):
        return final * (1 - (1 - ratio) * np.exp(-t / tau))

    final0 = np.mean(change[-3:])
    if not final0 > 0:
        raise OscillatorError("the frequency did not rise with vctrl")
    ratio0 = change[0] / final0
    try:
        (final, ratio, tau), _ = curve_fit(response, elapsed, change,
                                           p0=(final0, min(max(ratio0, 0.1), 1.9), 20e-9),
                                           bounds=((0.0, 0.05, 0.1e-9), (np.inf, 2.0, 1e-6)))
    except (RuntimeError, ValueError) as error:
        raise OscillatorError("step response fit failed: %s" % error) from None
    misfit = np.sqrt(np.mean((change - response(elapsed, final, ratio, tau)) ** 2))
    if misfit > CONTROL_FIT_ERROR * final:
        raise OscillatorError("step response misfit %.3g Hz rms against a change of %.3g Hz" % (misfit, final))
    if elapsed[-1] < 5 * tau:
        raise OscillatorError("step response record %.3g s is under five time constants of %.3g s"
                              % (elapsed[-1], tau))
    return float(final), float(ratio), float(tau)


def control_response(code, vctrl, name="control_step"):
    """Oscillator's response to a small vctrl step at a bank code.

    Returns the gain (Hz/V) of the final change, the part that comes at once
    and the time constant of the rest.
    """
    source = "pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (vctrl, CONTROL_AT, vctrl, CONTROL_AT + CONTROL_EDGE,
                                                 vctrl + CONTROL_STEP)
    # At the 10 ps step the clock edges scatter by about 0.1 ps, which reads as
    # 2.8% of a 20 mV step's change at ss with the wider vcobuf and fails the
    # fit. 5 ps leaves 0.7%.
    waves = spice.run(name, body(code, source, CONTROL_STOP, step=CONTROL_TIME_STEP), ["v(clk)"])
    vdd = spice.corner()["vdd"]
    edges = measure.crossings(waves["time"], waves["v(clk)"], vdd / 2, "rise")
    final, ratio, tau = step_response_fit(edges[edges > SETTLE], CONTROL_AT + CONTROL_EDGE / 2,
                                          CONTROL_AT + CONTROL_EDGE)
    return final / CONTROL_STEP, ratio, tau
