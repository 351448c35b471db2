# ----------------------------------------------------------------------------
# pfd.py : reset pulse, lock-sense flags and wake from reset
# ----------------------------------------------------------------------------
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


def flag(time, value, at, vdd):
    level = float(np.interp(at, time, value))
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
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
