# ----------------------------------------------------------------------------
# pfd.py : reset pulse, lock-sense flags and window, wake from reset
# ----------------------------------------------------------------------------
import re

import numpy as np

from albiq import measure, spice, stimulus

PERIOD = 10e-9
EDGE = 60e-12
SOURCE_OHMS = 50
START = 1.2e-6
MID = 0.85
CYCLES = 4
FLAG_READ = 3e-9
OFFSET_TOLERANCE = 15e-12

# Segments of CYCLES reference cycles each, with the fb offset at the PFD inputs.
SEGMENTS = [("zero", 0.0), ("late_500", 500e-12), ("early_500", -500e-12),
            ("late_100", 100e-12), ("early_100", -100e-12)]
WAKE = [("wake_early", -400e-12), ("wake_late", 400e-12)]
HOLD_CYCLES = 4


class PfdError(RuntimeError):
    pass


# ---------------------------------------------------------------- stimulus
def schedule():
    """Reference and feedback source edges, rst pulses and the cycles to read."""
    reference, feedback, marks = [], [], {}
    cycle = 0
    for name, offset in SEGMENTS:
        marks[name] = (cycle, offset)
        for k in range(CYCLES):
            reference.append(START + (cycle + k) * PERIOD)
            feedback.append(START + (cycle + k) * PERIOD + offset)
        cycle += CYCLES
    holds = []
    for name, offset in WAKE:
        # rst is held while the reference runs and fb is stopped, then released
        # half a reference cycle before the first feedback edge.
        for k in range(HOLD_CYCLES + 2):
            reference.append(START + (cycle + k) * PERIOD)
        first = START + (cycle + HOLD_CYCLES) * PERIOD + offset
        feedback += [first, first + PERIOD]
        holds.append((START + cycle * PERIOD - 2e-9, first - 0.5 * PERIOD))
        marks[name] = (cycle + HOLD_CYCLES, offset)
        cycle += HOLD_CYCLES + 2
    return np.array(reference), np.array(feedback), holds, marks, cycle


def rst_pwl(holds, vdd):
    points = ["0 %g" % vdd, "%.6g %g" % (START - 5e-9, vdd), "%.6g 0" % (START - 5e-9 + 0.1e-9)]
    for first, last in holds:
        points += ["%.6g 0" % first, "%.6g %g" % (first + 0.1e-9, vdd),
                   "%.6g %g" % (last, vdd), "%.6g 0" % (last + 0.1e-9)]
    return "pwl(%s)" % " ".join(points)


def deck(vdd):
    reference, feedback, holds, marks, cycles = schedule()
    body = "\n".join([
        "Vdd     vdd  0  %g" % vdd,
        "Vss     vss  0  0",
        "Ven     en   0  pwl(0 0 10n %g)" % vdd,
        "Vlow    low  0  0",
        "Vrst    rst  0  %s" % rst_pwl(holds, vdd),
        "",
        "* reference through refbuf, feedback through a twin so its edge and delay are real",
        "Vref    ref_source 0  %s" % stimulus.clock_pwl(reference, vdd, 0.5 * PERIOD, EDGE),
        "Rref    ref_source ref_in %g" % SOURCE_OHMS,
        "Xrefbuf ref_in ref vdd vss refbuf",
        "Vfb     fb_source  0  %s" % stimulus.clock_pwl(feedback, vdd, 0.5 * PERIOD, EDGE),
        "Rfb     fb_source  fb_in %g" % SOURCE_OHMS,
        "Xfbdrive fb_in fb vdd vss refbuf",
        "",
        "* detector, pump and filter",
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwearly early vss 5f $ wire, estimate: logic input",
        "Cwlate  late  vss 5f $ wire, estimate: logic input",
        "Xbias   en ibias_cp bias_vco bias_trim bias_iq vdd vss bias",
        "Xload_vco  bias_vco  bias_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xload_trim bias_trim bias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   bias_iq   bias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xcp     up upb dn dnb ibias_cp vctrl low low en vdd vss cp",
        "Xlf     vctrl vss lf",
        "Cvaractor vctrl vss 1p $ oscillator varactor load, estimate",
        ".ic v(vctrl)=%g v(xlf.zero)=%g" % (MID, MID),
        ".tran 10p %.6g 0 0.2n" % (START + cycles * PERIOD + 0.37e-9),
    ])
    return body, reference, marks


# ---------------------------------------------------------------- lock window
# Every trial is one short transient in a single ngspice session, with fb
# placed at a source offset from ref in each cycle, and its flags read
# WINDOW_READ after the later edge.
WINDOW_FIRST = 3e-9
WINDOW_READ = FLAG_READ
WINDOW_BRACKET = (36e-12, 292e-12)
WINDOW_STEP = 2e-12

# Against a 5 ps limit on the time step, 10 ps put both edges in the same
# 2 ps at tt and ss, 20 ps moved them by 3 to 4 ps and 0.2 ns by up to 12 ps
# (schematic). Breakpoints every 10 ps around the edges with a 50 ps limit
# elsewhere still moved an edge by 2 ps at ss, and so did trial cycles of
# 4 ns, so the trials keep the reference period and the 10 ps limit.
WINDOW_MAX_STEP = 10e-12

# Each PFD output drives one pump switch and half of its twin's dummy.
SWITCH_LOADS = "\n".join([
    "Xload_up  vdd up  vdd vdd sky130_fd_pr__pfet_01v8 w=44.04 l=0.15 nf=12 ad=7.45 as=7.45 pd=55.4 ps=55.4 $ pump switch gates on up",
    "Xload_upb vdd upb vdd vdd sky130_fd_pr__pfet_01v8 w=44.04 l=0.15 nf=12 ad=7.45 as=7.45 pd=55.4 ps=55.4 $ pump switch gates on upb",
    "Xload_dn  vss dn  vss vss sky130_fd_pr__nfet_01v8 w=22.02 l=0.15 nf=6 ad=4.26 as=4.26 pd=31.7 ps=31.7 $ pump switch gates on dn",
    "Xload_dnb vss dnb vss vss sky130_fd_pr__nfet_01v8 w=22.02 l=0.15 nf=6 ad=4.26 as=4.26 pd=31.7 ps=31.7 $ pump switch gates on dnb",
])


def window_body(vdd):
    """PFD alone, ref and fb each through a refbuf as in the main deck."""
    quiet = stimulus.clock_pwl([WINDOW_FIRST], vdd, 0.5 * PERIOD, EDGE)
    return "\n".join([
        "Vdd     vdd  0  %g" % vdd,
        "Vss     vss  0  0",
        "Vrst    rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, WINDOW_FIRST - 2e-9, vdd, WINDOW_FIRST - 1.9e-9),
        "Vref    ref_source 0  %s" % quiet,
        "Rref    ref_source ref_in %g" % SOURCE_OHMS,
        "Xrefbuf ref_in ref vdd vss refbuf",
        "Vfb     fb_source  0  %s" % quiet,
        "Rfb     fb_source  fb_in %g" % SOURCE_OHMS,
        "Xfbdrive fb_in fb vdd vss refbuf",
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwearly early vss 5f $ wire, estimate: logic input",
        "Cwlate  late  vss 5f $ wire, estimate: logic input",
        SWITCH_LOADS,
        ".tran 10p %.6g 0 %g" % (WINDOW_FIRST + PERIOD, WINDOW_MAX_STEP),
    ])


def trial_sources(vdd, offsets, skew=0.0):
    """alter lines for the ref and fb sources, one cycle for each fb offset,
    fb's source moved later by skew to meet ref's extra delay to the pins."""
    reference = WINDOW_FIRST + PERIOD * np.arange(len(offsets))
    feedback = reference + np.asarray(offsets, dtype=float) + skew
    lines = []
    for name, rises in (("vref", reference), ("vfb", feedback)):
        text = stimulus.clock_pwl(rises, vdd, 0.5 * PERIOD, EDGE)
        lines.append("alter @%s[pwl] = [ %s ]" % (name, text[4:-1]))
    return lines, reference


def trial_flags(waves, vdd, count):
    """(pin offset, late, early) of each of count cycles of one trial."""
    time = waves["time"]
    half = vdd / 2
    ref_edges = measure.crossings(time, waves["v(ref)"], half, "rise")
    fb_edges = measure.crossings(time, waves["v(fb)"], half, "rise")
    if ref_edges.size != count or fb_edges.size != count:
        raise PfdError("trial of %d cycles has %d ref and %d fb edges" % (count, ref_edges.size, fb_edges.size))
    cycles = []
    for ref_edge, fb_edge in zip(ref_edges, fb_edges):
        at = max(ref_edge, fb_edge) + WINDOW_READ
        cycles.append((float(fb_edge - ref_edge), flag(time, waves["v(late)"], at, vdd, strict=False),
                       flag(time, waves["v(early)"], at, vdd, strict=False)))
    return cycles


def window_trials(name, body, vdd, skew=0.0):
    """Run function of one session: offsets in, trial_flags out."""
    vectors = ["v(ref)", "v(fb)", "v(late)", "v(early)"]
    session = spice.Session(name, body, vectors)

    def trial(offsets):
        lines, reference = trial_sources(vdd, offsets, skew)
        stop = reference[-1] + max(0.0, offsets[-1] + skew) + WINDOW_READ + 0.2e-9
        said = session.command(*lines)
        if said.strip():
            raise PfdError("ngspice refused the trial's sources: %s" % said.strip()[-200:])
        session.command("tran 10p %.6g 0 %g" % (stop, WINDOW_MAX_STEP))
        waves = session.waves()
        session.command("destroy all")
        return trial_flags(waves, vdd, len(offsets))

    return session, trial


def bisect_window(trial, bracket=WINDOW_BRACKET, step=WINDOW_STEP):
    """Late and early window edges in seconds at the PFD's pins.

    Each edge is the pin offset of the smallest source offset found to read
    unclean, once the source offsets that read clean and unclean lie within
    step of each other. Both sides are bisected in the same trials, and an
    edge that no trial has bounded from both sides is refused.

    A flag read between 20% and 80% of the supply (None) has not decided: the
    offset lies on the flip-flop's aperture, where the dynamic stage holds a
    level between the rails (tt mismatch sample 5 read 1.41 V). It is taken
    as unclean for the flag under test, which can only narrow the window
    found; on the flag not under test it is refused like a set flag.
    """
    sides = {name: {"clean": bracket[0], "unclean": bracket[1], "pin": None, "tested": set()}
             for name in ("late", "early")}
    while any(side["unclean"] - side["clean"] > step for side in sides.values()):
        middle = {name: 0.5 * (side["clean"] + side["unclean"]) for name, side in sides.items()}
        late, early = led(trial, [middle["late"], -middle["early"]])
        if late[2] != 0 or early[1] != 0:
            raise PfdError("flag on the wrong side: late trial %s, early trial %s" % (late, early))
        for name, cycle, unclean in (("late", late, late[1] != 0), ("early", early, early[2] != 0)):
            side = sides[name]
            if unclean:
                side.update(unclean=middle[name], pin=abs(cycle[0]))
                side["tested"].add("unclean")
            else:
                side["clean"] = middle[name]
                side["tested"].add("clean")
    for name, side in sides.items():
        if side["tested"] != {"clean", "unclean"}:
            raise PfdError("%s edge lies outside %.0f to %.0f ps" % (name, bracket[0] * 1e12, bracket[1] * 1e12))
    return sides["late"]["pin"], sides["early"]["pin"]


def led(trial, offsets):
    """Flags of each offset's cycle, after one cycle at zero offset.

    Read in the first cycle after the operating point, the late edge came
    8 ps early (tt, schematic), so the trial starts with a cycle that is not
    read. Each flip-flop then samples after a clean cycle of its own,
    as in lock, because a cycle set to read one flag leaves the other clean.
    """
    cycles = trial([0.0] + list(offsets))
    if cycles[0][1:] != (0, 0):
        raise PfdError("the cycle at zero offset reads unclean: %s" % (cycles[0],))
    return cycles[1:]


def window_edges(name, body, vdd, skew=0.0, bracket=WINDOW_BRACKET):
    session, trial = window_trials(name, body, vdd, skew)
    with session:
        return bisect_window(trial, bracket)


# ---------------------------------------------------------------- measures
def pulse_after(time, value, level, start, stop):
    """Width of the first high pulse that starts in [start, stop), or 0 if none."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        return 0.0, None
    falls = measure.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise PfdError("pulse at %.4g s never ends" % rises[0])
    return float(falls[0] - rises[0]), float(rises[0])


def flag(time, value, at, vdd, strict=True):
    """1 or 0 for a level beyond 80% or 20% of the supply; between them an
    error, or None (undecided) where strict is False."""
    level = float(np.interp(at, time, value))
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    if not strict:
        return None
    raise PfdError("flag reads %.3f V at %.4g s, neither 0 nor 1" % (level, at))


def edge_near(edges, target):
    """The edge nearest target, which must lie within 1 ns of it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise PfdError("no edges near %.4g s" % target)
    index = np.argmin(np.abs(edges - target))
    if abs(edges[index] - target) > 1e-9:
        raise PfdError("no edge within 1 ns of %.4g s" % target)
    return edges[index]


def overlap(up_rise, up_width, dn_rise, dn_width):
    """Time both pulses are high together."""
    if up_rise is None or dn_rise is None:
        raise PfdError("no up or dn pulse at zero phase error")
    return min(up_rise + up_width, dn_rise + dn_width) - max(up_rise, dn_rise)


def main():
    env = spice.corner()
    vdd = env["vdd"]
    body, reference, marks = deck(vdd)
    waves = spice.run("pfd", body, ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(early)", "v(late)"])
    time = waves["time"]
    half = vdd / 2
    ref_edges = measure.crossings(time, waves["v(ref)"], half, "rise")
    fb_edges = measure.crossings(time, waves["v(fb)"], half, "rise")

    def check_offset(cycle, offset):
        ref_edge = edge_near(ref_edges, reference[0] + cycle * PERIOD + 0.2e-9)
        fb_edge = edge_near(fb_edges, ref_edge + offset)
        if abs(fb_edge - ref_edge - offset) > OFFSET_TOLERANCE:
            raise PfdError("fb offset %.1f ps where %.1f ps was meant"
                           % ((fb_edge - ref_edge) * 1e12, offset * 1e12))
        return ref_edge, fb_edge

    # reset pulse at zero phase error
    cycle, offset = marks["zero"]
    ref_edge, fb_edge = check_offset(cycle + CYCLES - 1, offset)
    up_width, up_rise = pulse_after(time, waves["v(up)"], half, ref_edge - 0.5e-9, ref_edge + 2e-9)
    dn_width, dn_rise = pulse_after(time, waves["v(dn)"], half, fb_edge - 0.5e-9, fb_edge + 2e-9)
    spice.figure("reset_pulse_ps", overlap(up_rise, up_width, dn_rise, dn_width) * 1e12)

    # lock-sense flags, read in the last cycle of each segment
    flags = {}
    for name in ("late_500", "early_500", "late_100", "early_100"):
        cycle, offset = marks[name]
        ref_edge, fb_edge = check_offset(cycle + CYCLES - 1, offset)
        at = max(ref_edge, fb_edge) + FLAG_READ
        flags[name] = (flag(time, waves["v(late)"], at, vdd), flag(time, waves["v(early)"], at, vdd))
    spice.figure("late_500ps", flags["late_500"][0])
    spice.figure("early_500ps", flags["early_500"][1])
    clean = all(late == 0 and early == 0 for late, early in (flags["late_100"], flags["early_100"]))
    spice.figure("clean_100ps", 1 if clean else 0)

    # window edges by bisection
    late, early = window_edges("window", window_body(vdd), vdd)
    spice.figure("window_late_ps", late * 1e12)
    spice.figure("window_early_ps", early * 1e12)

    # wake from rst, pulses of the first cycle less the reset pulse
    for name, _ in WAKE:
        cycle, offset = marks[name]
        ref_edge, fb_edge = check_offset(cycle, offset)
        first = min(ref_edge, fb_edge) - 0.5e-9
        up, _ = pulse_after(time, waves["v(up)"], half, first, first + 0.5 * PERIOD)
        dn, _ = pulse_after(time, waves["v(dn)"], half, first, first + 0.5 * PERIOD)
        spice.figure("%s_up_ps" % name, (up - up_width) * 1e12)
        spice.figure("%s_dn_ps" % name, (dn - dn_width) * 1e12)


if __name__ == "__main__":
    main()
