# ----------------------------------------------------------------------------
# release.py : first-edge error and oscillator start on transistors
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, oscillator, spice, toplevel

SOURCE_DELAY = 1.0e-9
OSCILLATOR_PERIOD = 0.5e-9
PHASES = 2                     # first reference phases over one oscillator period
BISECTIONS = 4                 # halvings of the phase step that holds the jump
SAWTOOTH_TOLERANCE = 80e-12    # a sample's distance from the sawtooth's slope
EDGE_STOP = 24e-9              # latest end of the first release's run
TRIAL_GAP = 50e-12
TRIAL_RESET = 0.3e-9           # div_rst high, which sets the retimer and the ring at once
TRIAL_HIGH = 0.5e-9            # reference high after div_rst falls, latch 1 takes it in
TRIAL_LOW = 1.5e-9             # reference low ahead of the release edge
TRIAL_LIMIT = 8e-9             # longest run of one later release
PLACEMENT_TOLERANCE = 3e-12
CLOCK_EDGES = 10
FBDIV_PERIOD = 2e-9
FBDIV_EDGE = 60e-12
FBDIV_RELEASE = 5e-9
START_STEP = 10e-12
START_STOP = 150e-9
START_ENABLE = 2e-9
START_SHARE = 0.9              # start is the tank swing at 90% of its final value
# Settled by 186, 242 and 142 ns at tt, ss and ff, inside the pump's 250 ns
# wait, so the relock time does not see it. Against a 650 ns run, the fit over
# the last tenth of a 450 ns run moved the settling time by 2.5, 0.5 and 4 ns,
# single clock edges crossing the band (schematic, model bench, 2026-12-24).
SETTLE_STOP = 450e-9
SETTLE_BAND = 1e-12            # clock edges within this of their final line
SETTLE_FIT = 0.1               # last share of the edges that sets the final line
COIL_IMBALANCE = "1f"


class ReleaseError(RuntimeError):
    pass


# ---------------------------------------------------------------- first edge
def first_edge_body(code, vctrl, vdd, stop):
    """Top level with the PFD held, dividers released by the retimer.

    The reference and div_rst are pulse sources, so that a session can move
    them while it runs: div_rst falls after the first reference edge and
    the second releases the dividers.
    """
    levels = toplevel.static_levels(code)
    levels["div_rst"] = "pulse(%g 0 %.12e %.4e %.4e 1 2)" % (
        vdd, SOURCE_DELAY + toplevel.REFERENCE_EDGE + toplevel.LOGIC_DELAY, toplevel.LOGIC_EDGE, toplevel.LOGIC_EDGE)
    lines = toplevel.device_lines(vdd, vctrl)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += toplevel.logic_lines(levels, vdd)
    lines += [".save %s" % " ".join(FIRST_EDGE_VECTORS),
              ".tran %.3e %.6e 0 %.3e" % (toplevel.STEP, stop, toplevel.STEP)]
    return "\n".join(lines)


FIRST_EDGE_VECTORS = ["v(ref)", "v(fb)", "v(i)", "v(xdut.div_hold)", "v(xdut.clk)"]


def first_edge(waves, level):
    """First feedback edge less the PFD's reference edge one period after release.

    The PFD takes the reference through a replica of the divider path, so
    its copy of the release edge may come after the release itself. The
    aligned edge is therefore the first one more than half a period after
    the release. Also returns the delay from the I rise that clocked that
    feedback edge, and the oscillator period from the I edges.
    """
    time = waves["time"]
    released = measure.crossings(time, waves["v(xdut.div_hold)"], level, "fall")
    if released.size != 1:
        raise ReleaseError("%d divider releases, one expected" % released.size)
    reference = measure.crossings(time, waves["v(ref)"], level, "rise")
    feedback = measure.crossings(time, waves["v(fb)"], level, "rise")
    rises = measure.crossings(time, waves["v(i)"], level, "rise")
    half = toplevel.REFERENCE_PERIOD / 2
    after = reference[reference > released[0] + half]
    feedback = feedback[feedback > released[0]]
    if after.size < 1 or feedback.size < 1:
        raise ReleaseError("no aligned reference edge or feedback edge after the release")
    before = reference[reference < after[0] - half]
    if before.size < 1:
        raise ReleaseError("no reference edge a period ahead of the aligned one")
    period = after[0] - before[-1]
    if abs(period - toplevel.REFERENCE_PERIOD) > 0.05 * toplevel.REFERENCE_PERIOD:
        raise ReleaseError("reference edges %.4g s apart around the release" % period)
    clocked = rises[(rises > released[0]) & (rises < feedback[0])]
    if clocked.size < 2:
        raise ReleaseError("fewer than two I edges ahead of the first feedback edge")
    return (float(feedback[0] - after[0]), float(feedback[0] - clocked[-1]),
            float(np.mean(np.diff(clocked))) / 4)


def release_edges(waves, level, since):
    """Release, the PFD's reference edge that comes with it and the first I
    rise after it, for the one release after since.

    div_hold must be set at since, so that the release is a fresh one.
    """
    time = waves["time"]
    if np.interp(since, time, waves["v(xdut.div_hold)"]) < level:
        raise ReleaseError("the dividers are not held at %.4g s" % since)
    released = measure.crossings(time, waves["v(xdut.div_hold)"], level, "fall")
    released = released[released > since]
    if released.size != 1:
        raise ReleaseError("%d divider releases after %.4g s, one expected" % (released.size, since))
    reference = measure.crossings(time, waves["v(ref)"], level, "rise")
    quarter = toplevel.REFERENCE_PERIOD / 4
    near = reference[np.abs(reference - released[0]) < quarter]
    if near.size != 1:
        raise ReleaseError("%d reference edges beside the release at %.4g s, one expected"
                           % (near.size, released[0]))
    rises = measure.crossings(time, waves["v(i)"], level, "rise")
    rises = rises[rises > released[0]]
    if rises.size < 1:
        raise ReleaseError("no I edge after the release at %.4g s" % released[0])
    return float(released[0]), float(near[0]), float(rises[0])


def clock_phase(waves, level, at, count=CLOCK_EDGES):
    """Time from the last clk rise up to at, and the mean clk period of the
    count periods before that rise."""
    rises = measure.crossings(waves["time"], waves["v(xdut.clk)"], level, "rise")
    rises = rises[rises <= at]
    if rises.size < count + 1:
        raise ReleaseError("fewer than %d clk edges before %.4g s" % (count + 1, at))
    return float(at - rises[-1]), float(np.mean(np.diff(rises[-count - 1:])))


def release_schedule(now, last, period, target):
    """div_rst's rise, the reference's fall and its release edge for a new
    release after now.

    last is the latest clk rise and period the clock's, so that the release
    edge lands target after a clk rise, the earliest such time that leaves
    the retimer its setting times.
    """
    if not period > 0:
        raise ReleaseError("clock period must be positive")
    reset = now + TRIAL_GAP
    fall = reset + 2 * toplevel.LOGIC_EDGE + TRIAL_RESET + TRIAL_HIGH
    count = np.ceil((fall + toplevel.REFERENCE_EDGE + TRIAL_LOW - last - target) / period)
    return reset, fall, float(last + count * period + target)


class FirstEdges:
    """First-edge error at any reference phase, every release in one session.

    The first release is the one a fresh start gives: the reference starts
    at SOURCE_DELAY, the second reference edge releases the dividers, and
    the run goes on to the first feedback edge. Each later phase is a new
    release of the same running top level. div_rst resets the dividers,
    the reference falls, and its next rising edge is placed at the phase
    asked for against the oscillator's clock, counted from where the first
    release edge fell. That run stops at the first I edge, since the
    feedback edge follows it by the same delay as in the first release
    (within 0.6 ps over fresh runs at ss and ff). Against a fresh run at
    each phase the errors agreed within 0.9 ps, the oscillator having
    drifted by up to 0.3 ps a period over the session (schematic runs of
    2026-12-23).
    """

    def __init__(self, code, vctrl, name="first_edge", trials=PHASES + BISECTIONS + 1):
        self.vdd = spice.corner()["vdd"]
        self.level = self.vdd / 2
        stop = EDGE_STOP + trials * TRIAL_LIMIT
        # KLU took a fifth off the top level's time against SPARSE with the
        # same first-edge error to 0.01 ps (schematic, ss, 2026-12-23). The
        # deck runs no .noise, which KLU breaks.
        self.session = spice.Session(name, first_edge_body(code, vctrl, self.vdd, stop), FIRST_EDGE_VECTORS,
                                     extra_includes=toplevel_includes(), options="num_threads=1 klu")
        self.trials = trials
        self.samples = 0
        try:
            # release and first I edge, then on to the aligned reference
            # edge and the first feedback edge, whichever comes later
            source = SOURCE_DELAY + toplevel.REFERENCE_PERIOD
            self.session.advance("time > %.6e" % (source + toplevel.REFERENCE_PERIOD / 2))
            released, near, first = release_edges(self.session.waves(), self.level, source)
            if not 0 < released - source < toplevel.REFERENCE_PERIOD / 4:
                raise ReleaseError("the dividers were not released by the reference edge at %.4g s" % source)
            self.session.advance("time > %.6e" % (near + toplevel.REFERENCE_PERIOD + 2 * toplevel.REFERENCE_EDGE))
            self.waves = self.session.waves()
            feedback = measure.crossings(self.waves["time"], self.waves["v(fb)"], self.level, "rise")
            if not np.any(feedback > released):
                self.session.advance("v(fb) > %g" % self.level, "time > %.6e" % EDGE_STOP)
                self.waves = self.session.waves()
            self.error, _, _ = first_edge(self.waves, self.level)
            self.offset = self.error - (first - near)
            self.phase, _ = clock_phase(self.waves, self.level, source)
            time = self.waves["time"]
            feedback = measure.crossings(time, self.waves["v(fb)"], self.level, "rise")
            clock = measure.crossings(time, self.waves["v(xdut.clk)"], self.level, "rise")
            self.period = float(np.mean(np.diff(clock[(clock > released) & (clock < feedback[-1])])))
        except Exception:
            self.session.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.session.close()

    def __call__(self, phase):
        if phase == 0:
            return self.error
        if self.samples >= self.trials:
            raise ReleaseError("more than %d releases asked of one session" % self.trials)
        self.samples += 1
        return self.trial(phase)

    def trial(self, phase):
        """First-edge error of a new release at phase."""
        vdd, level = self.vdd, self.level
        now = float(self.waves["time"][-1])
        since, period = clock_phase(self.waves, level, now)
        target = self.phase + phase
        reset, fall, edge = release_schedule(now, now - since, period, target)
        limit = edge + TRIAL_LIMIT
        self.session.command(
            "alter @vl_div_rst[pulse] = [ 0 %g %.12e %.4e %.4e %.4e 1 ]"
            % (vdd, reset, toplevel.LOGIC_EDGE, toplevel.LOGIC_EDGE, TRIAL_RESET),
            "alter @vref[pulse] = [ %g 0 %.12e %.4e %.4e %.12e 1 ]"
            % (vdd, fall, toplevel.REFERENCE_EDGE, toplevel.REFERENCE_EDGE, edge - fall - toplevel.REFERENCE_EDGE))
        self.session.advance("time > %.12e" % edge)
        # I is held high until the ring runs, so its first fall and rise
        # after the release edge bracket the first I edge.
        self.session.advance("v(i) < %g" % level, "time > %.12e" % limit)
        self.session.advance("v(i) > %g" % level, "time > %.12e" % limit)
        self.waves = self.session.waves()
        _, near, first = release_edges(self.waves, level, edge)
        placed, local = clock_phase(self.waves, level, edge)
        miss = (placed - target + local / 2) % local - local / 2
        if abs(miss) > PLACEMENT_TOLERANCE:
            raise ReleaseError("reference edge placed %.3g s off its phase" % miss)
        # The error falls one for one with the phase, so a release placed
        # late by miss is read back to the phase asked for.
        return self.offset + (first - near) + miss


def sawtooth_range(error_at, period=OSCILLATOR_PERIOD, phases=PHASES, bisections=BISECTIONS,
                   tolerance=SAWTOOTH_TOLERANCE, repeat=None):
    """Least and greatest first-edge error over every reference phase, and the samples.

    The first feedback edge comes one oscillator period later each time the
    release passes a clock edge, so the error falls one for one with the
    reference phase and jumps up by a period once a period. error_at(phase)
    gives the error at one phase. The phases start period/phases apart, and
    the step that holds the jump is halved bisections times. The true ends
    lie at most that last step beyond the two samples beside the jump.

    repeat, the oscillator's own period when it is known, lets the phase
    of one whole period be read from phase 0 instead of being run: that
    release comes repeat - period earlier against the clock, so its error is
    larger by as much.
    """
    if phases < 2 or bisections < 0 or not period > 0:
        raise ReleaseError("two phases or more and a positive period are needed")
    if repeat is not None and not abs(repeat - period) < 0.1 * period:
        raise ReleaseError("oscillator period %.4g s is not within 10%% of %.4g s" % (repeat, period))
    samples = {}

    def sample(phase):
        if phase not in samples:
            if repeat is not None and abs(phase - period) < 1e-6 * period:
                samples[phase] = sample(0.0) + repeat - period
                return samples[phase]
            value = float(error_at(phase))
            if not np.isfinite(value):
                raise ReleaseError("first-edge error at phase %.4g s is not finite" % phase)
            samples[phase] = value
        return samples[phase]

    spacing = period / phases
    grid = [index * spacing for index in range(phases)]
    values = [sample(phase) for phase in grid]

    # one step of the grid, the wrap included, holds the jump
    jumps = []
    for index in range(phases):
        after = values[index + 1] if index + 1 < phases else values[0]
        rise = after - values[index]
        if abs(rise - (period - spacing)) <= tolerance:
            jumps.append(index)
        elif abs(rise + spacing) > tolerance:
            raise ReleaseError("first-edge errors %.4g and %.4g s are off the sawtooth" % (values[index], after))
    if len(jumps) != 1:
        raise ReleaseError("%d jumps in one oscillator period, one expected" % len(jumps))
    low_phase = grid[jumps[0]]
    high_phase = low_phase + spacing
    low_value, high_value = values[jumps[0]], sample(high_phase)

    # halve the step around the jump
    for _ in range(bisections):
        middle = 0.5 * (low_phase + high_phase)
        value = sample(middle)
        off_low = abs(value - (low_value - (middle - low_phase)))
        off_high = abs(value - (high_value + (high_phase - middle)))
        if min(off_low, off_high) > tolerance:
            raise ReleaseError("first-edge error %.4g s at phase %.4g s is off the sawtooth" % (value, middle))
        if off_low <= off_high:
            low_phase, low_value = middle, value
        else:
            high_phase, high_value = middle, value

    width = high_phase - low_phase
    found = np.array(list(samples.values()))
    low = min(found.min(), low_value - width)
    high = max(found.max(), high_value + width)
    if high - low > period + 2 * tolerance:
        raise ReleaseError("first-edge errors spread %.4g s, over one oscillator period" % (high - low))
    return float(low), float(high), dict(sorted(samples.items()))


def toplevel_includes():
    return ["netlist/albiq.spice"] + spice.schematics_missing(["retime", "refdly"])


# ---------------------------------------------------------------- fbdiv delay
def fbdiv_delay_body(vdd):
    high = FBDIV_PERIOD / 2 - FBDIV_EDGE
    stop = FBDIV_RELEASE + 9 * 5 * FBDIV_PERIOD
    return "\n".join([
        "Vdd vdd 0 %g" % vdd,
        "* I from a clock source through the output buffer into 100 fF",
        "Vclock source 0 pulse(0 %g 0.3n %g %g %g %g)" % (vdd, FBDIV_EDGE, FBDIV_EDGE, high, FBDIV_PERIOD),
        "Rclock source a 50",
        "Xbuffer a i vdd 0 outbuf",
        "Cload i 0 100f",
        "Vreset reset_source 0 %s" % toplevel.falling(vdd, FBDIV_RELEASE),
        "Rreset reset_source rst 200",
        "Xdivider i rst fb vdd 0 fbdiv",
        "Cfb fb 0 30f  $ wire and PFD input, estimate",
        ".tran %g %g 0 %g" % (FBDIV_PERIOD / 200, stop, FBDIV_PERIOD / 200),
    ])


def fbdiv_delay(name="fbdiv_delay"):
    """Delay from an I rise to the feedback rise it clocks, mean of the run."""
    vdd = spice.corner()["vdd"]
    waves = spice.run(name, fbdiv_delay_body(vdd), ["v(i)", "v(fb)"])
    return clocked_delay(waves["time"], waves["v(i)"], waves["v(fb)"], vdd / 2)


def clocked_delay(time, clock, output, level):
    """Mean delay from each output rise back to the clock rise before it."""
    clock_rises = measure.crossings(time, clock, level, "rise")
    output_rises = measure.crossings(time, output, level, "rise")
    if output_rises.size < 2:
        raise ReleaseError("fewer than two output rises")
    delays = []
    for rise in output_rises:
        before = clock_rises[clock_rises < rise]
        if before.size < 1:
            raise ReleaseError("an output rise with no clock rise before it")
        delays.append(rise - before[-1])
    delays = np.array(delays)
    if np.ptp(delays) > 0.1 * np.median(np.diff(clock_rises)):
        raise ReleaseError("output delays vary by %.3g s" % np.ptp(delays))
    return float(np.mean(delays))


# ---------------------------------------------------------------- oscillator start
def start_body(code, vctrl, vdd, stop=START_STOP):
    """Bias, oscillator, coil and buffer, vco_en rising at START_ENABLE.

    A symmetric tank in ngspice never leaves its balanced state, so the coil's
    ends carry 1 fF of imbalance, which the enable's common-mode step turns
    into a differential kick of about 0.1 mV, the size of the tank's own
    thermal noise.
    """
    levels = ["%g" % (vdd * bit) for bit in oscillator.bits(code)]
    return "\n".join([
        "Vdd   vdd   0  %g" % vdd,
        "Vbias bias_en 0 %g" % vdd,
        "Ven   en    0  %s" % "pwl(0 0 %.4e 0 %.4e %g)" % (START_ENABLE, START_ENABLE + toplevel.LOGIC_EDGE, vdd),
        "Vctrl vctrl 0  %g" % vctrl,
        "Vb0   b0    0  %s" % levels[0],
        "Vb1   b1    0  %s" % levels[1],
        "Vb2   b2    0  %s" % levels[2],
        "Vb3   b3    0  %s" % levels[3],
        "Xbias bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd 0  bias",
        "Xload_cp   ibias_cp   ibias_cp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xvco  tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco en vdd 0  vco",
        "Xcoil tank_p tank_n 0  coil",
        "Cimbalance tank_p 0 %s  $ coil end mismatch, starts the tank" % COIL_IMBALANCE,
        "Xvcobuf tank_p tank_n clk clkb en vdd 0  vcobuf",
        "Cw_clk  clk  0 %g  $ wire, estimate: divq clock input" % oscillator.CLOCK_LOAD,
        "Cw_clkb clkb 0 %g  $ wire, estimate: divq clock input" % oscillator.CLOCK_LOAD,
        ".tran %g %g 0 %g" % (START_STEP, stop, START_STEP),
    ])


def start_time(time, tank_p, tank_n, enable_at):
    """Time from enable to the tank's swing reaching START_SHARE of its end value.

    The swing is the peak of |tank_p - tank_n| in each window of 0.5 ns,
    and the end value is the mean over the last tenth of the run.
    """
    time = np.asarray(time, dtype=float)
    tank_p = np.asarray(tank_p, dtype=float)
    tank_n = np.asarray(tank_n, dtype=float)
    if time.size < 2 or tank_p.shape != time.shape or tank_n.shape != time.shape:
        raise ReleaseError("tank waveforms are garbled")
    differential = np.abs(tank_p - tank_n)
    if not np.all(np.isfinite(differential)):
        raise ReleaseError("tank waveforms hold values that are not finite")
    edges = np.arange(time[0], time[-1], 0.5e-9)
    if edges.size < 20:
        raise ReleaseError("run too short for a start time")
    slot = np.searchsorted(edges, time, side="right") - 1
    peaks = np.zeros(edges.size)
    np.maximum.at(peaks, slot, differential)
    final = np.mean(peaks[-max(2, edges.size // 10):-1])
    if final < 0.1:
        raise ReleaseError("the oscillator has not started, swing %.3g V" % final)
    reached = np.nonzero((peaks >= START_SHARE * final) & (edges >= enable_at))[0]
    if reached.size < 1:
        raise ReleaseError("the swing never reached %.0f%% of its end value" % (100 * START_SHARE))
    return float(edges[reached[0]] + 0.5e-9 - enable_at)


def oscillator_start(code, vctrl, name="vco_start"):
    vdd = spice.corner()["vdd"]
    waves = spice.run(name, start_body(code, vctrl, vdd), ["v(tank_p)", "v(tank_n)"])
    return start_time(waves["time"], waves["v(tank_p)"], waves["v(tank_n)"],
                      START_ENABLE + toplevel.LOGIC_EDGE / 2)


def frequency_settling(edges, enable_at, band=SETTLE_BAND, share=SETTLE_FIT):
    """Time from enable until every later clock edge lies within band of the
    line through the last share of the edges, the final period and phase.

    What is left outside the band after that time is the phase that the
    oscillator's own drift still puts on the loop. The fitted edges must
    themselves lie well inside the band, or the run ended before settling.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 40 or not np.all(np.isfinite(edges)):
        raise ReleaseError("too few clock edges to fit a final period")
    if np.any(np.diff(edges) <= 0):
        raise ReleaseError("clock edges must rise strictly")
    count = int(edges.size * share)
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index[-count:], edges[-count:], 1)
    residual = edges - (slope * index + intercept)
    if np.max(np.abs(residual[-count:])) > band / 2:
        raise ReleaseError("the clock is still drifting at the end of the run, %.3g s off its line"
                           % np.max(np.abs(residual[-count:])))
    outside = np.nonzero(np.abs(residual) > band)[0]
    last = edges[outside[-1]] if outside.size else edges[0]
    return float(max(0.0, last - enable_at))


def frequency_settle(code, vctrl, name="vco_settle"):
    """vco_en to the clock's settled frequency and phase, on transistors."""
    vdd = spice.corner()["vdd"]
    waves = spice.run(name, start_body(code, vctrl, vdd, SETTLE_STOP + START_ENABLE), ["v(clk)"])
    enable = START_ENABLE + toplevel.LOGIC_EDGE / 2
    edges = measure.crossings(waves["time"], waves["v(clk)"], vdd / 2, "rise")
    return frequency_settling(edges[edges > enable + 20e-9], enable)


# ---------------------------------------------------------------- model bench entries
def operating_point(code=None, vctrl=None):
    """The searched code at the preset voltage, unless both are given."""
    if vctrl is None:
        vctrl = toplevel.preset_voltage()
    if code is None:
        code, _ = oscillator.nearest_code(vctrl=vctrl)
    return code, vctrl


def first_edge_range(code=None, vctrl=None):
    """(least, greatest) first-edge error in seconds at this corner, and the samples."""
    code, vctrl = operating_point(code, vctrl)
    with FirstEdges(code, vctrl) as errors:
        return sawtooth_range(errors, repeat=errors.period)


def oscillator_start_s(code=None, vctrl=None):
    """Oscillator start from vco_en in seconds at this corner."""
    code, vctrl = operating_point(code, vctrl)
    return oscillator_start(code, vctrl)
