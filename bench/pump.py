# ----------------------------------------------------------------------------
# pump.py : pump current, dump node, static phase, spur, window margin
# ----------------------------------------------------------------------------
import contextlib
import os
import re

import numpy as np

from albiq import measure, oscillator, spice, stimulus
from bench import pfd

PERIOD = 10e-9
EDGE = 60e-12
SOURCE_OHMS = 50
MID = 0.85
TARGET = 2.0e9

# Every deck starts from its operating point with the bias and the pump
# enabled, which is where their start-up ends. A scratch deck at tt
# (schematic) that started them by a transient was within 0.11 mV of it on
# every bias and matching node after 1.19 us, and still settling, so no deck
# simulates the start-up.
START = 20e-9
ENABLE_AT = 20e-9

# The spur run's oscillator is enabled in its operating point as well, so
# its varactor gates start near their running bias. The kick that starts it
# pulls the dump node 7 to 31 mV off vctrl, and back within 3 mV by 28 ns at
# every corner and point (schematic), so the preset lets go of vctrl at 30 ns
# and the first reference edge comes at 40 ns. The ripple is read from the
# second reference cycle on. Over four kick times a quarter of a tank period
# apart, the spur read so spans the same range as when read from the fifth
# cycle after a 60 ns start (tt at every point, ss at the high end, ff at
# mid-range, schematic).
SPUR_START = 40e-9
PRESET_LEAD = 10e-9
KICK_AT = 1e-9
SETTLE_CYCLES = 1
TONE_CYCLES = 5

# Each transient stops this long after the last reference edge that it reads.
LAST_EDGE = 1e-9

# Both ends of the pump's range and its middle, where static phase and spur are run.
POINTS = (("low", 0.35), ("mid", 0.85), ("high", 1.35))
KVCO_STEP = 0.05
CURRENT_LEVELS = np.round(np.arange(0.25, 1.451, 0.1), 3)
DUMP_LEVELS = np.round(np.arange(0.35, 1.351, 0.1), 3)

# ngspice's last fallback for an operating point, a transient from zero, is
# cut to 100 steps of 10 ps. At its default length it ran for over 9 minutes
# on ff decks whose gmin and source stepping fail. A point found that way is
# not trusted, because the bias block has not started within 1 ns, so the
# deck is run again with fixed gmin and source ladders, which converge the ff
# decks that defeat the default stepping (and fail on some ss decks that it
# converges). A deck that needs the fallback both times stops the bench.
STEPPING = ("optran 1 1 1 10p 1n 0", "optran 1 40 40 10p 1n 0")
FALLBACK = spice.FALLBACK


class PumpError(RuntimeError):
    pass


def supplies(vdd):
    return "\n".join([
        "Vdd     vdd  0  %g" % vdd,
        "Vss     vss  0  0",
        "Ven     en   0  %g" % vdd,
        "Vhigh   high 0  %g" % vdd,
        "Vlow    low  0  0",
    ])


def bias(name, consumer, oscillator_load=True):
    """Bias block whose ibias_cp feeds consumer, spare outputs into diode loads."""
    lines = [
        "X%s en %s %s_vco %s_trim %s_iq vdd vss bias" % (name, consumer, name, name, name),
        "X%s_trim %s_trim %s_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        % (name, name, name),
        "X%s_iq   %s_iq   %s_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        % (name, name, name),
    ]
    if oscillator_load:
        lines.insert(1, oscillator_load_line(name))
    return "\n".join(lines)


def oscillator_load_line(name):
    """Diode load in place of the oscillator on the bias block's vco output."""
    return ("X%s_vco  %s_vco  %s_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
            % (name, name, name))


# ---------------------------------------------------------------- convergence
@contextlib.contextmanager
def stepping(control):
    """Runs inside the block use this corner's header with control run first."""
    env = spice.corner()
    path = env["dir"] / "header_stepping.spice"
    path.write_text(open(env["header"]).read().rstrip("\n") + "\n.control\n%s\n.endc\n" % control)
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = env["header"]


def converged(name, call):
    """call() run with each stepping in turn until deck name needs no transient fallback."""
    for control in STEPPING:
        with stepping(control):
            result = call()
        if FALLBACK not in (spice.corner()["dir"] / ("%s.log" % name)).read_text(errors="replace"):
            return result
    raise PumpError("%s: operating point found only by the transient fallback" % name)


def simulate(name, body, vectors):
    return converged(name, lambda: spice.run(name, body, vectors))


# ---------------------------------------------------------------- sessions
def session(name, body, runs, vectors):
    """Waveforms of each run of one deck, all in one ngspice session.

    runs holds (label, values) pairs, values mapping a DC source to its
    value. The body carries the first run's values, and each later run
    alters its sources first, so decks that differ only in source values
    share one parse of the kit's models. Every run but the last writes
    NAME_LABEL.dat, removed beforehand so that no older file is read, and
    the last is the deck's own NAME.dat.
    """
    labels = [label for label, _ in runs]
    if not runs or len(set(labels)) != len(labels):
        raise PumpError("%s: a session needs runs with distinct labels" % name)
    folder = spice.corner()["dir"]
    files = {label: folder / ("%s_%s.dat" % (name, label)) for label in labels[:-1]}
    for path in files.values():
        if path.exists():
            path.unlink()
    commands = []
    for index, (label, values) in enumerate(runs):
        if index:
            commands += alter_lines(values)
        commands.append("run")
        if label in files:
            commands += ["wrdata %s %s" % (files[label].name, " ".join(vectors)), "destroy all"]
    waves = {labels[-1]: spice.run(name, body, vectors, commands=commands)}
    for label, path in files.items():
        if not path.exists():
            raise PumpError("%s: run %s wrote no data" % (name, label))
        waves[label] = spice.read_wrdata(path, vectors)
    return waves


def alter_lines(values):
    """alter commands that set each source's DC value, or its PWL from pwl(...) text."""
    lines = []
    for source, value in sorted(values.items()):
        if isinstance(value, str):
            match = re.fullmatch(r"\s*pwl\(([^()]*)\)\s*", value)
            if not match:
                raise PumpError("%s: cannot alter to %r" % (source, value))
            lines.append("alter @%s[pwl] = [ %s ]" % (source.lower(), " ".join(match.group(1).split())))
        else:
            lines.append("alter @%s[dc] = %.9g" % (source.lower(), value))
    return lines


# ---------------------------------------------------------------- pump current
def pump_current(vdd):
    """Up and down current into a held vctrl at each level, one pump state at a time."""
    levels = CURRENT_LEVELS
    up = -held_current(vdd, "up", levels)
    down = held_current(vdd, "down", levels)
    return levels, up, down


def held_current(vdd, state, levels):
    """Current from vctrl into the pump held in state, by a DC sweep of vctrl."""
    high = {"up": 1, "down": 0}[state]
    levels_of = {"up": high, "upb": 1 - high, "dn": 1 - high, "dnb": high}
    body = "\n".join([
        supplies(vdd),
        "Vvctrl  vctrl 0  %g" % levels[0],
        "Vsense  vctrl vctrl_pump 0",
    ] + ["V%-6s %-4s 0  %g" % (name, name, vdd * levels_of[name]) for name in ("up", "upb", "dn", "dnb")] + [
        bias("bias", "ibias_cp"),
        "Xpump   up upb dn dnb ibias_cp vctrl_pump low low en vdd vss cp",
        sweep(levels),
    ])
    columns = simulate("pump_current_%s" % state, body, ["i(Vsense)"])
    return swept(columns, levels, "i(Vsense)")


def sweep(levels):
    """.dc line that steps Vvctrl over evenly spaced levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or not np.allclose(np.diff(levels), levels[1] - levels[0]) or levels[1] <= levels[0]:
        raise PumpError("a sweep needs two or more rising, evenly spaced levels")
    step = levels[1] - levels[0]
    return ".dc Vvctrl %.6g %.6g %.6g" % (levels[0], levels[-1] + step / 4, step)


def swept(columns, levels, vector):
    """vector of a DC sweep, after checking that the sweep held exactly levels."""
    levels = np.asarray(levels, dtype=float)
    points = np.asarray(columns["time"], dtype=float)
    if points.shape != levels.shape or not np.allclose(points, levels, atol=1e-6):
        raise PumpError("sweep ran %d points, not the %d levels asked for" % (points.size, levels.size))
    values = np.asarray(columns[vector], dtype=float)
    if values.shape != levels.shape or not np.all(np.isfinite(values)):
        raise PumpError("%s is missing or not finite in the sweep" % vector)
    return values


def worst_mismatch(levels, up, down, low=0.35, high=1.35):
    """Up less down over their mean in percent, the largest in size from low to high."""
    levels, up, down = (np.asarray(array, dtype=float) for array in (levels, up, down))
    if not levels.shape == up.shape == down.shape:
        raise PumpError("levels and currents differ in length")
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if not np.any(inside):
        raise PumpError("no pump current between %g and %g V" % (low, high))
    mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
    if not np.all(np.isfinite(mismatch)):
        raise PumpError("pump mismatch is not finite")
    return float(mismatch[np.argmax(np.abs(mismatch))])


def current_range(levels, up, down, centre):
    """Lowest and highest level of the run around centre with both currents within 10%."""
    index = int(np.argmin(np.abs(levels - centre)))
    good = (np.abs(up / up[index] - 1) <= 0.1) & (np.abs(down / down[index] - 1) <= 0.1)
    if not good[index]:
        raise PumpError("pump current at %g V is outside its own range" % centre)
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(levels) - 1 and good[high + 1]:
        high += 1
    return levels[low], levels[high]


# ---------------------------------------------------------------- dump node
def idle_dump(vdd):
    """dump less vctrl in volts at each level from 0.35 to 1.35 V, pump idle."""
    levels = DUMP_LEVELS
    body = "\n".join([
        supplies(vdd),
        "Vvctrl  vctrl 0  %g" % levels[0],
        "Vtap    tap   0  %g" % MID,
        bias("bias", "ibias_cp"),
        "Xcp     low high low high ibias_cp vctrl low tap en vdd vss cp",
        sweep(levels),
    ])
    columns = simulate("idle_dump", body, ["v(vctrl)", "v(xcp.dump)"])
    return levels, swept(columns, levels, "v(xcp.dump)") - swept(columns, levels, "v(vctrl)")


def before_edges(time, value, edges, window=2e-9, guard=0.3e-9):
    """Mean of value over the window that ends guard before each edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1:
        raise PumpError("no edges to measure before")
    return np.array([measure.mean_over(time, value, edge - guard - window, edge - guard)
                     for edge in edges])


def largest(values):
    """The value of largest magnitude, refusing an empty or garbled list."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 1 or not np.all(np.isfinite(values)):
        raise PumpError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


# ---------------------------------------------------------------- phase detector and pump
def loop_front(vdd, reference_rises, feedback_rises, preset="low", oscillator_load=True, start=START):
    """Reference through refbuf, feedback as a real edge, PFD and pump."""
    return "\n".join([
        supplies(vdd),
        "Vrst    rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, start - 5e-9, vdd, start - 5e-9 + 0.2e-9),
        "Vref    ref_source 0  %s" % stimulus.clock_pwl(reference_rises, vdd, 0.5 * PERIOD, EDGE),
        "Rref    ref_source ref_in %g" % SOURCE_OHMS,
        "Vfb     fb_source  0  %s" % stimulus.clock_pwl(feedback_rises, vdd, 0.5 * PERIOD, EDGE),
        "Rfb     fb_source  fb  %g" % SOURCE_OHMS,
        "Cwfb    fb vss 5f $ wire, estimate",
        "Xrefbuf ref_in ref vdd vss refbuf",
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwflags early vss 5f $ wire, estimate: logic input",
        "Cwflag2 late  vss 5f $ wire, estimate: logic input",
        bias("bias", "ibias_cp", oscillator_load=False),
        "Xcp     up upb dn dnb ibias_cp vctrl %s tap en vdd vss cp" % preset,
        # Mismatch is drawn for the kit's devices in deck order, so the load
        # follows the pump, and the static-phase and spur decks of a sample
        # draw the same pump.
        oscillator_load_line("bias") if oscillator_load else "",
    ])


def phase_transfer(vdd, vctrl, label):
    """The PFD and pump's charge against phase error at a held vctrl.

    Mean pump current over each cycle against the fb offset at the PFD
    inputs, fitted by a straight line: static_s is the offset at zero mean
    current, gain_a the charge a cycle for each second of offset (the
    current that a linear loop model takes for the pump), and skew_s the
    source time that puts fb at the crossing, for the spur run.
    """
    return phase_transfers(vdd, [(label, vctrl)], "static_phase_%s" % label)[label]


def phase_transfers(vdd, points, name="static_phase"):
    """phase_transfer() at each (label, vctrl) point, the runs in one session."""
    reference, feedback = phase_edges()
    body = "\n".join([
        loop_front(vdd, reference, feedback),
        "Vhold   vctrl 0  %g" % points[0][1],
        "Vtap    tap   0  %g" % points[0][1],
        ".tran 10p %.6g 0 0.2n" % (reference[-1] + LAST_EDGE),
    ])
    runs = [(label, {"Vhold": vctrl, "Vtap": vctrl}) for label, vctrl in points]
    waves = converged(name, lambda: session(name, body, runs, ["v(ref)", "v(fb)", "i(Vhold)"]))
    return {label: transfer(vdd, waves[label], reference, feedback) for label, _ in points}


OFFSETS = (-90e-12, -45e-12, 0.0, 45e-12, 90e-12)
# fb's source leads by about the refbuf's delay, so that offsets land near zero at the PFD.
REFBUF_SKEW = 0.16e-9
PER_OFFSET = 4


def phase_edges():
    """Source edges of ref and fb, PER_OFFSET cycles at each offset in turn."""
    count = PER_OFFSET * len(OFFSETS)
    reference = START + np.arange(count) * PERIOD
    feedback = np.concatenate([reference[k * PER_OFFSET:(k + 1) * PER_OFFSET] + offset
                               for k, offset in enumerate(OFFSETS)])
    return reference, feedback + REFBUF_SKEW


def transfer(vdd, waves, reference, feedback):
    """static_s, gain_a and skew_s of one phase-transfer run."""
    count = reference.size
    time = waves["time"]
    ref_edges = measure.edges_after(measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"), START)
    fb_edges = measure.edges_after(measure.crossings(time, waves["v(fb)"], vdd / 2, "rise"), START)
    if ref_edges.size != count or fb_edges.size != count:
        raise PumpError("expected %d ref and fb edges, found %d and %d"
                        % (count, ref_edges.size, fb_edges.size))
    measured, current = [], []
    for k in range(len(OFFSETS)):
        for j in range(2, PER_OFFSET):
            i = k * PER_OFFSET + j
            if i + 1 >= count:
                break
            first = ref_edges[i] - 2e-9
            last = ref_edges[i + 1] - 2e-9
            measured.append(fb_edges[i] - ref_edges[i])
            # Current into vctrl from the hold source is -i(Vhold).
            current.append(-measure.mean_over(time, waves["i(Vhold)"], first, last))
    measured = np.array(measured)
    zero = zero_current_offset(measured, current)
    # Current into vctrl is the negative of the fitted current, so the
    # charge a cycle for each second of offset is -slope times the period.
    slope = np.polyfit(measured, current, 1)[0]

    # Source time that puts fb at the crossing, for the spur run.
    skew = float(np.mean(fb_edges[:measured.size] - feedback[:measured.size]
                         - (ref_edges[:measured.size] - reference[:measured.size])))
    return {"static_s": zero, "gain_a": float(-slope * PERIOD), "skew_s": skew}


def zero_current_offset(offsets, currents):
    """fb offset at which a straight-line fit of the mean pump current crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.ndim != 1 or offsets.shape != currents.shape or offsets.size < 2:
        raise PumpError("need two or more offsets, each with one current")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise PumpError("offsets or currents that are not finite")
    if np.ptp(offsets) <= 0:
        raise PumpError("offsets do not spread")
    slope, intercept = np.polyfit(offsets, currents, 1)
    if slope >= 0:
        raise PumpError("mean pump current does not fall as fb comes later")
    zero = -intercept / slope
    if not offsets.min() <= zero <= offsets.max():
        raise PumpError("zero crossing at %.1f ps lies outside the swept offsets" % (zero * 1e12))
    return float(zero)


# ---------------------------------------------------------------- pulse answer
# In the loop each cycle's pulse lifts C2 by tens of mV for about a cycle,
# and the dump follower lags those bumps. A train of pulses then gives more
# charge than the sum of single pulses, by an amount that is not linear in
# the offset, so the loop bench measures the pump on the settling run's own
# deck with fb driven by a source (see the loop bench). These functions read
# its records. Each window's charge into the vctrl node comes from the
# filter's state, C1 on the zero node and C2 on vctrl, and each offset is
# read at the PFD's pins, as the settling run reads its phase error.
PULSE_BEFORE = 4
PULSE_CYCLES = 60
PULSE_LEAD = 1e-9              # s, window start ahead of the PFD's reference edge, near the model's latency
PULSE_GAIN_SPREAD = 0.3        # largest share by which the first pulse's charge may miss the curve
PULSE_STRAY = 1e-3             # largest share of the largest charge in a window before the train
PULSE_LAGS = 20                # the matching amplifier's 0.2 us input low-pass, in reference cycles

# The charge of one pulse with no history is the curve that the model's
# pulses follow. Pulses of rising size come CURVE_SPACING cycles apart, and
# each is read against the drift of the two windows before it.
CURVE_OFFSETS = (10e-12, 20e-12, 35e-12, 50e-12, 70e-12, 100e-12, 130e-12, 170e-12)
CURVE_SPACING = 7


def curve_train(offsets=CURVE_OFFSETS):
    """Source offsets of the curve's train, one a cycle, and its pulses' windows."""
    offsets = np.asarray(offsets, dtype=float)
    train = np.zeros(CURVE_SPACING * offsets.size)
    train[CURVE_SPACING - 1::CURVE_SPACING] = offsets
    return train, PULSE_BEFORE + CURVE_SPACING - 1 + CURVE_SPACING * np.arange(offsets.size)


def curve_points(late, early, pulses):
    """(offsets, charges) from each run's (charges, offsets): at each pulse
    its offset and its window's charge less the mean of the two windows
    before it, plus that mean before the first pulse, which is also the
    charge at the resting offset, the mean offset before it."""
    late = [np.asarray(column, dtype=float) for column in late]
    early = [np.asarray(column, dtype=float) for column in early]
    pulses = np.asarray(pulses, dtype=int)
    if pulses.size < 1 or len({column.size for column in late + early}) != 1:
        raise PumpError("both runs need charges and offsets for the same windows")
    if pulses.min() < 2 or pulses.max() >= late[0].size:
        raise PumpError("a pulse's window or the two before it lie outside the record")
    if not all(np.all(np.isfinite(column)) for column in late + early):
        raise PumpError("window charges or offsets are not finite")

    def beyond(charges):
        return np.array([charges[k] - 0.5 * (charges[k - 1] + charges[k - 2]) for k in pulses])

    first = pulses[0]
    resting = 0.25 * (late[0][first - 1] + late[0][first - 2] + early[0][first - 1] + early[0][first - 2])
    rest = 0.5 * (np.mean(late[1][:first]) + np.mean(early[1][:first]))
    points = np.concatenate([early[1][pulses][::-1], [rest], late[1][pulses]])
    charges = np.concatenate([beyond(early[0])[::-1], [0.0], beyond(late[0])]) + resting
    if np.any(np.diff(points) <= 0):
        raise PumpError("pulse offsets do not rise")
    if np.any(np.diff(charges) <= 0):
        raise PumpError("pulse charge does not rise with the offset")
    return points, charges


def curve_zero(curve):
    """Offset at which the curve's charge crosses zero."""
    points, charges = (np.asarray(column, dtype=float) for column in curve)
    if not charges[0] < 0 < charges[-1]:
        raise PumpError("the charge curve does not cross zero")
    return float(np.interp(0.0, charges, points))


def curve_charge(curve, offsets):
    """Charge of the curve at each offset, which must lie inside it."""
    points, charges = (np.asarray(column, dtype=float) for column in curve)
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets < points[0]) or np.any(offsets > points[-1]):
        raise PumpError("an offset lies outside the charge curve")
    return np.interp(offsets, points, charges)


def train_answer(curve, offsets, late, early, lags=PULSE_LAGS):
    """Extra mean pump current into the filter in each cycle after a cycle's
    charge, per coulomb, from one cycle later on (A/C).

    late and early hold the window charges of a train of offsets from the
    curve's zero, one a cycle from window PULSE_BEFORE on, run late and
    early. The odd part of the curve about its zero gives each pulse's own
    charge, and the rest of the odd part of the windows is the answer.
    """
    offsets = np.asarray(offsets, dtype=float)
    late, early = np.asarray(late, dtype=float), np.asarray(early, dtype=float)
    if offsets.ndim != 1 or offsets.size < 1 or not np.all(np.isfinite(offsets)) or offsets[0] == 0:
        raise PumpError("a pulse train needs finite offsets, the first not zero")
    if late.shape != early.shape or late.size < PULSE_BEFORE + offsets.size:
        raise PumpError("the runs' windows do not hold the train")
    zero = curve_zero(curve)
    odd = 0.5 * (late - early)
    direct = np.zeros(odd.size)
    direct[PULSE_BEFORE:PULSE_BEFORE + offsets.size] = 0.5 * (curve_charge(curve, zero + offsets)
                                                              - curve_charge(curve, zero - offsets))
    if not abs(odd[PULSE_BEFORE] / direct[PULSE_BEFORE] - 1) <= PULSE_GAIN_SPREAD:
        raise PumpError("the first pulse's window holds %.3g C, the curve gives %.3g C"
                        % (odd[PULSE_BEFORE], direct[PULSE_BEFORE]))
    return pulse_table(odd, (odd - direct) / PERIOD, lags)


def window_charges(vdd, waves, count, c1_f, c2_f, start=START):
    """Charge into the vctrl node in each window from PULSE_LEAD ahead of one
    reference edge after start to the same of the next, from C1 on the zero
    node and C2 on vctrl."""
    time = waves["time"]
    edges = measure.edges_after(measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"), start)
    if edges.size != count:
        raise PumpError("expected %d reference edges, found %d" % (count, edges.size))
    marks = edges - PULSE_LEAD
    stored = c1_f * np.interp(marks, time, waves["v(xlf.zero)"]) + c2_f * np.interp(marks, time, waves["v(vctrl)"])
    if not np.all(np.isfinite(stored)):
        raise PumpError("filter state is not finite")
    return np.diff(stored)


def pin_offsets(vdd, waves, count, start=START):
    """fb rise less ref rise at the PFD's pins at each reference edge after
    start but the last, the fb rise being the nearest."""
    time = waves["time"]
    reference = measure.edges_after(measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"), start)
    feedback = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if reference.size != count or feedback.size < 1:
        raise PumpError("expected %d ref edges and fb edges, found %d and %d"
                        % (count, reference.size, feedback.size))
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    offsets = nearest - reference
    if np.any(np.abs(offsets) >= PERIOD / 4):
        raise PumpError("an fb edge lies a quarter period or more from its ref edge")
    return offsets[:-1]


def pulse_table(charges, response, lags):
    """Per-coulomb answer of each later window to a window's charge, fitted
    by least squares to response[k] = sum over j >= 1 of table[j - 1]
    charges[k - j] over every window after the first pulse's, with the last
    of the lags standing for every older window.

    The first pulse's window is the first with more than PULSE_STRAY of the
    largest charge, and its own response is not used. Every later window's
    charge enters the sum, the answer's own included.
    """
    charges = np.asarray(charges, dtype=float)
    response = np.asarray(response, dtype=float)
    if charges.ndim != 1 or charges.shape != response.shape:
        raise PumpError("charges and response must be equal 1-D arrays")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(response))):
        raise PumpError("charges or response are not finite")
    if lags < 1:
        raise PumpError("the answer needs one lag or more")
    size = np.max(np.abs(charges))
    if size == 0.0:
        raise PumpError("no charge reaches the filter")
    first = int(np.argmax(np.abs(charges) > PULSE_STRAY * size))
    if first == 0:
        raise PumpError("charge reaches the filter in the first window, so nothing comes before the pulse")
    windows = np.arange(first + 1, charges.size)
    if windows.size < 2 * lags:
        raise PumpError("only %d windows after the pulse for %d lags" % (windows.size, lags))
    matrix = np.zeros((windows.size, lags))
    for row, k in enumerate(windows):
        for j in range(1, k - first + 1):
            matrix[row, min(j, lags) - 1] += charges[k - j]
    return np.linalg.lstsq(matrix, response[windows], rcond=None)[0]


# ---------------------------------------------------------------- lock window
def window_body(vdd):
    """The static-phase deck's refbuf and PFD alone, for the lock window.

    Mismatch is drawn for the kit's devices in deck order, and loop_front
    has only the refbuf ahead of the PFD, so this deck draws the same PFD
    as the static-phase deck of the sample. Its fb is driven as there.
    """
    quiet = stimulus.clock_pwl([pfd.WINDOW_FIRST], vdd, 0.5 * PERIOD, EDGE)
    return "\n".join([
        supplies(vdd),
        "Vrst    rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, pfd.WINDOW_FIRST - 2e-9, vdd, pfd.WINDOW_FIRST - 1.9e-9),
        "Vref    ref_source 0  %s" % quiet,
        "Rref    ref_source ref_in %g" % SOURCE_OHMS,
        "Vfb     fb_source  0  %s" % quiet,
        "Rfb     fb_source  fb  %g" % SOURCE_OHMS,
        "Cwfb    fb vss 5f $ wire, estimate",
        "Xrefbuf ref_in ref vdd vss refbuf",
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwflags early vss 5f $ wire, estimate: logic input",
        "Cwflag2 late  vss 5f $ wire, estimate: logic input",
        pfd.SWITCH_LOADS,
        ".tran 10p %.6g 0 %g" % (pfd.WINDOW_FIRST + PERIOD, pfd.WINDOW_MAX_STEP),
    ])


def window_margin(late, early, phases):
    """Least distance from any static phase to the window's edges.

    A static phase is fb less ref at the pins, so it must lie between
    -early and late, and the margin is the least of late - phase and
    early + phase over all phases.
    """
    phases = np.asarray(phases, dtype=float).ravel()
    if phases.size < 1 or not np.all(np.isfinite(phases)):
        raise PumpError("no finite static phases to judge")
    if not (np.isfinite(late) and np.isfinite(early) and late > 0 and early > 0):
        raise PumpError("window edges must be finite and positive")
    return float(min(np.min(late - phases), np.min(early + phases)))


# ---------------------------------------------------------------- start
def pump_start(vdd):
    """Time from the pump's enable to 90% of its up and down current, the slower."""
    stop = ENABLE_AT + 1.5e-6
    body = "\n".join([
        supplies(vdd),
        "Vcp_en  cp_en 0  pwl(0 0 %.6g 0 %.6g %g)" % (ENABLE_AT, ENABLE_AT + 0.1e-9, vdd),
        "Vvctrl  vctrl 0  %g" % MID,
        "Vsense_up vctrl vctrl_up 0",
        "Vsense_dn vctrl vctrl_dn 0",
        "",
        "* bias running, then each pump enabled in a held state",
        bias("bias_up", "ibias_up"),
        "Xpump_up high low low high ibias_up vctrl_up low low cp_en vdd vss cp",
        bias("bias_dn", "ibias_dn"),
        "Xpump_dn low high high low ibias_dn vctrl_dn low low cp_en vdd vss cp",
        ".tran 0.5n %.6g 0 1n" % stop,
    ])
    waves = simulate("pump_start", body, ["i(Vsense_up)", "i(Vsense_dn)"])
    time = waves["time"]
    up = settle_time(time, -waves["i(Vsense_up)"], ENABLE_AT)
    down = settle_time(time, waves["i(Vsense_dn)"], ENABLE_AT)
    return max(up, down)


def settle_time(time, current, enable, share=0.9):
    """Time from enable until current first reaches share of its final value."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise PumpError("current waveform is empty or garbled")
    final = measure.mean_over(time, current, time[-1] - 20e-9, time[-1])
    if not final > 0:
        raise PumpError("pump current does not start")
    after = (time >= enable) & (current >= share * final)
    if not np.any(after):
        raise PumpError("pump current never reaches %.0f%% of its final value" % (100 * share))
    return float(time[np.argmax(after)] - enable)


# ---------------------------------------------------------------- oscillator gain
def code_estimate(low_frequency, high_frequency, target=TARGET, codes=oscillator.CODES):
    """Code nearest target from the frequencies of codes 0 and 15 at one vctrl.

    The bank adds equal steps of capacitance, so 1/f^2 is taken as linear in
    the code.
    """
    if not (np.isfinite(low_frequency) and np.isfinite(high_frequency)):
        raise PumpError("code frequencies are not finite")
    if not low_frequency > high_frequency > 0:
        raise PumpError("code 0 must run faster than code %d" % (codes - 1))
    share = (target ** -2 - low_frequency ** -2) / (high_frequency ** -2 - low_frequency ** -2)
    return int(np.clip(np.rint(share * (codes - 1)), 0, codes - 1))


def oscillator_gains(points):
    """(code, gain in Hz/V) at each (label, vctrl) point, for the code nearest 2.0 GHz there.

    Codes 0 and 15 at every point run in one session, and the picked code
    below and above every point in another.
    """
    last = oscillator.CODES - 1
    ends = frequencies("osc_ends", [(run, code, vctrl) for label, vctrl in points
                                    for run, code in (("%s_code00" % label, 0),
                                                      ("%s_code%02d" % (label, last), last))])
    codes = {label: code_estimate(ends["%s_code00" % label], ends["%s_code%02d" % (label, last)])
             for label, _ in points}
    sides = frequencies("osc_gain", [(run, codes[label], vctrl + step) for label, vctrl in points
                                     for run, step in (("%s_below" % label, -KVCO_STEP),
                                                       ("%s_above" % label, KVCO_STEP))])
    return {label: (codes[label], (sides["%s_above" % label] - sides["%s_below" % label]) / (2 * KVCO_STEP))
            for label, _ in points}


def frequencies(name, runs):
    """Oscillator frequency of each (label, code, vctrl) run, held vctrl, in one session."""
    _, code, vctrl = runs[0]
    body = oscillator.body(code, "%g" % vctrl)
    values = [(label, oscillator_sources(code, vctrl)) for label, code, vctrl in runs]
    waves = converged(name, lambda: session(name, body, values, oscillator.VECTORS))
    return {label: oscillator.summary(waves[label])["frequency"] for label, _, _ in runs}


def oscillator_sources(code, vctrl):
    """Values of the oscillator deck's vctrl and bank sources."""
    vdd = spice.corner()["vdd"]
    values = {"Vb%d" % k: vdd * bit for k, bit in enumerate(oscillator.bits(code))}
    values["Vctrl"] = vctrl
    return values


# ---------------------------------------------------------------- spur
def spurs(vdd, runs):
    """Ripple of vctrl at the reference and the dump error at each point, the
    pump at its zero-current offset, all points in one session.

    runs holds (label, vctrl, offset, skew, code) for each point. The ripple
    is taken from vctrl averaged over one oscillator period, since the
    varactors put a large tank-frequency ripple on vctrl that leaks into a
    five-cycle transform. The dump error is the largest mean of dump less
    vctrl in the 2 ns before a reference edge.

    The oscillator is not locked to the reference, so the ripple moves by
    about 1.5 dB either way with the tank's phase at the first reference
    edge (a kick 0.25 ns later at tt, schematic).
    """
    start = SPUR_START
    reference = start + np.arange(SETTLE_CYCLES + TONE_CYCLES + 1) * PERIOD

    def sources(vctrl, offset, skew, code):
        values = {"Vb%d" % k: vdd * bit for k, bit in enumerate(oscillator.bits(code))}
        values["Vtap"] = vctrl
        values["Vfb"] = stimulus.clock_pwl(reference + offset - skew, vdd, 0.5 * PERIOD, EDGE)
        return values

    _, vctrl, offset, skew, code = runs[0]
    first = sources(vctrl, offset, skew, code)
    body = "\n".join([
        loop_front(vdd, reference, reference + offset - skew, preset="preset", oscillator_load=False,
                   start=start),
        "Vtap    tap 0  %g" % vctrl,
        "Xlf     vctrl vss lf",
        "Vcore   vdd_core 0  %g" % vdd,
        "Vb0     b0 0  %g" % first["Vb0"],
        "Vb1     b1 0  %g" % first["Vb1"],
        "Vb2     b2 0  %g" % first["Vb2"],
        "Vb3     b3 0  %g" % first["Vb3"],
        "Venvco  en_vco 0  %g" % vdd,
        "Xvco    tank_p tank_n vctrl b0 b1 b2 b3 bias_vco en_vco vdd_core vss vco",
        "Xcoil   tank_p tank_n vss coil",
        "Cwtank_p tank_p vss 60f $ wire, estimate: vcobuf input",
        "Cwtank_n tank_n vss 60f $ wire, estimate: vcobuf input",
        "* Preset holds vctrl and the filter at the point while the oscillator starts, from the",
        "* operating point on, then lets go before the first edge.",
        "Vpreset preset 0  pwl(0 %g %.6g %g %.6g 0)"
        % (vdd, start - PRESET_LEAD, vdd, start - PRESET_LEAD + 0.2e-9),
        "* A one-shot current kick starts the oscillator, since the simulation has no noise to start it.",
        "Ikick   tank_n tank_p pulse(0 2m %.6g 50p 50p 0.3n 1)" % KICK_AT,
        ".tran 10p %.6g 0 0.1n" % (reference[-1] + LAST_EDGE),
    ])
    values = [(label, sources(vctrl, offset, skew, code)) for label, vctrl, offset, skew, code in runs]
    vectors = ["v(vctrl)", "v(tank_p)", "v(tank_n)", "v(ref)", "v(xcp.dump)"]
    waves = converged("spur", lambda: session("spur", body, values, vectors))
    return {label: spur_figures(vdd, waves[label], start + SETTLE_CYCLES * PERIOD) for label, *_ in runs}


def spur_figures(vdd, waves, first):
    """Ripple and dump error of one spur run, read from the reference edge at first."""
    time = waves["time"]
    swing = waves["v(tank_p)"] - waves["v(tank_n)"]
    if np.ptp(swing[time > first]) < 0.4:
        raise PumpError("oscillator is not running in the spur run")
    tank_edges = measure.edges_after(measure.crossings(time, swing, 0.0, "rise"), first - PERIOD)
    smooth = period_average(time, waves["v(vctrl)"], float(np.mean(np.diff(tank_edges))))
    amplitude = measure.tone_amplitude(time, smooth, 1 / PERIOD, first, TONE_CYCLES)

    ref_edges = measure.edges_after(measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"), first)
    dump = largest(before_edges(time, waves["v(xcp.dump)"] - smooth, ref_edges))
    return amplitude, dump


def period_average(time, value, period):
    """Mean of value over the period that ends at each time point, value itself in the first period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not period > 0 or time.shape != value.shape or time.size < 2:
        raise PumpError("averaging needs a positive period and matching arrays")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    earlier = np.interp(time - period, time, area, left=np.nan)
    average = (area - earlier) / period
    return np.where(np.isfinite(average), average, value)


# ---------------------------------------------------------------- main
def main():
    vdd = spice.corner()["vdd"]
    sample = spice.mismatch_sample()

    # held currents, start and idle dump
    # A mismatch sample is judged on its spur alone, so these run at the corners only.
    dumps = []
    if sample:
        print("mismatch sample: held currents, pump start and idle dump are not run, since no sampled row reads them")
    else:
        levels, up, down = pump_current(vdd)
        centre = int(np.argmin(np.abs(levels - MID)))
        spice.figure("icp_up_ua", up[centre] * 1e6)
        spice.figure("icp_dn_ua", down[centre] * 1e6)
        spice.figure("mismatch_pct", worst_mismatch(levels, up, down))
        low, high = current_range(levels, up, down, MID)
        spice.figure("range_low_v", low)
        spice.figure("range_high_v", high)
        spice.figure("start_ns", pump_start(vdd) * 1e9)
        _, idle = idle_dump(vdd)
        spice.figure("dump_idle_mv", largest(idle) * 1e3)
        dumps.append(largest(idle))

    # dump node switching, static phase and spur at each point
    transfers = phase_transfers(vdd, POINTS)
    gains = oscillator_gains(POINTS)
    ripples = spurs(vdd, [(label, vctrl, transfers[label]["static_s"], transfers[label]["skew_s"], gains[label][0])
                          for label, vctrl in POINTS])
    phases, spurs_dbc = [], []
    for label, vctrl in POINTS:
        offset = transfers[label]["static_s"]
        code, gain = gains[label]
        amplitude, dump = ripples[label]
        level = measure.fm_spur_dbc(amplitude, gain, 1 / PERIOD)
        spice.figure("static_phase_%s_ps" % label, offset * 1e12)
        spice.figure("dump_switching_%s_mv" % label, dump * 1e3)
        spice.figure("bank_code_%s" % label, code)
        spice.figure("kvco_%s_mhz_per_v" % label, gain / 1e6)
        spice.figure("ripple_%s_uv" % label, amplitude * 1e6)
        spice.figure("spur_%s_dbc" % label, level)
        dumps.append(dump)
        phases.append(offset)
        spurs_dbc.append(level)

    spice.figure("dump_error_mv", abs(largest(dumps)) * 1e3)
    spice.figure("static_phase_ps", largest(phases) * 1e12)
    spice.figure("spur_dbc", max(spurs_dbc))

    # lock window of this sample's PFD about its static phases
    late, early = pfd.window_edges("window", window_body(vdd), vdd, REFBUF_SKEW)
    spice.figure("window_late_ps", late * 1e12)
    spice.figure("window_early_ps", early * 1e12)
    spice.figure("window_margin_ps", window_margin(late, early, phases) * 1e12)


if __name__ == "__main__":
    main()
