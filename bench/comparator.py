# ----------------------------------------------------------------------------
# comparator.py : I/Q comparator memory after a large decision
# ----------------------------------------------------------------------------
import numpy as np

from albiq.spice import SimulationError, corner, figure, run

REFERENCE_MV = 20.0
SWEEP_MV = np.concatenate([np.arange(1, 9) * 0.25, np.arange(5, 13) * 0.5])   # 0.25 to 6 mV
DECISION_NS = 100.0        # input settles 6 time constants of its source
STROBE_AT_NS = 90.0
STROBE_NS = 5.0
SAMPLE_NS = 4.5            # after the strobe rises, before it falls
EDGE_PS = 50.0
CONTROL_OHM = 500.0        # logic output driving strobe and chop
PACE_NS = 0.1              # time points through each strobe
PACE_BEFORE_NS = 0.5
PACE_AFTER_NS = 2.0        # after the strobe falls
RAIL_FRACTION = 0.1


class ComparatorError(RuntimeError):
    pass


# ---------------------------------------------------------------- sequence
def schedule():
    """Input of every decision in mV, with its chop level and role.

    Each trial is a reference decision at -20 mV (up) or +20 mV (down) and
    then a small input of the other sign.
    """
    rows = []
    for chop in (0, 1):
        for direction, sign in (("up", 1.0), ("down", -1.0)):
            for size in SWEEP_MV:
                rows.append((-sign * REFERENCE_MV, chop, direction, size, "reference"))
                rows.append((sign * size, chop, direction, size, "trial"))
    return rows


def pwl(points):
    return "pwl(%s)" % " ".join("%.9g %.9g" % point for point in points)


def waveforms(rows, vdd):
    """PWL texts for the two inputs, chop and strobe."""
    common = vdd / 2.0
    edge = EDGE_PS * 1e-12
    plus, minus, chop_points, strobe = [], [], [], [(0.0, 0.0)]
    for index, (input_mv, chop, _, _, _) in enumerate(rows):
        start = index * DECISION_NS * 1e-9
        half = 0.5e-3 * input_mv
        plus += [(start + 1e-9, common + half), (start + DECISION_NS * 1e-9, common + half)]
        minus += [(start + 1e-9, common - half), (start + DECISION_NS * 1e-9, common - half)]
        chop_points += [(start + 1e-9, vdd * chop), (start + DECISION_NS * 1e-9, vdd * chop)]
        rise = start + STROBE_AT_NS * 1e-9
        fall = rise + STROBE_NS * 1e-9
        strobe += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    first = [(0.0, common)]
    return (pwl(first + plus), pwl(first + minus), pwl([(0.0, 0.0)] + chop_points), pwl(paced(strobe)))


def paced(points):
    """Strobe PWL points with more on the same line, PACE_NS apart, through each strobe.

    ngspice lands a time point on every PWL point, so the step is held fine
    through each decision and may grow while the inputs settle.
    """
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    extra = []
    for index in range(1, len(points), 4):
        rise, fall = points[index][0], points[index + 3][0]
        for time in np.arange(rise - PACE_BEFORE_NS * 1e-9, fall + PACE_AFTER_NS * 1e-9, PACE_NS * 1e-9):
            if np.min(np.abs(times - time)) > 1e-12:
                extra.append((float(time), float(np.interp(time, times, values))))
    return sorted(points + extra)


def body(rows, vdd):
    # Hold the step to 0.1 ns through each strobe and tighten the tolerances.
    # With a 1 ns step the regeneration was integrated wrongly, and the default
    # reltol of 1e-3 left about 1.5 mV of false memory from one decision to the
    # next. Between strobes the step may grow to 1 ns: at ss this gave the same
    # 128 decisions as a 0.1 ns step everywhere, with cmp's edges within 5 ps.
    plus, minus, chop, strobe = waveforms(rows, vdd)
    stop = len(rows) * DECISION_NS * 1e-9
    return "\n".join([
        "Vdd vdd 0 %g" % vdd,
        "",
        "* filter output sections as source impedances: 30 kOhm and 0.5 pF each",
        "Vplus plus_src 0 %s" % plus,
        "Vminus minus_src 0 %s" % minus,
        "Xrplus plus_src inp 0 sky130_fd_pr__res_high_po w=1.41 l=128",
        "Xrminus minus_src inm 0 sky130_fd_pr__res_high_po w=1.41 l=128",
        "Xcplus inp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "Xcminus inm 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8",
        "",
        "* chop and strobe from the logic",
        "Vchop chop_src 0 %s" % chop,
        "Vstrobe strobe_src 0 %s" % strobe,
        "Rchop chop_src chop %g" % CONTROL_OHM,
        "Rstrobe strobe_src strobe %g" % CONTROL_OHM,
        "",
        "Xcomp inp inm chop strobe cmp vdd 0 iqcomp",
        "Cload cmp 0 5f",
        ".option reltol=1e-5 vntol=1e-8",
        ".tran 0.02n %g 0 1n" % stop,
    ])


# ---------------------------------------------------------------- decisions
def decisions(time, cmp, count, vdd):
    """Level of cmp inside each strobe, True for high; refuses a level between rails."""
    time = np.asarray(time, dtype=float)
    cmp = np.asarray(cmp, dtype=float)
    samples = (np.arange(count) * DECISION_NS + STROBE_AT_NS + SAMPLE_NS) * 1e-9
    if time.size < 2 or samples[-1] > time[-1]:
        raise ComparatorError("run ends before the last decision")
    levels = np.interp(samples, time, cmp)
    undecided = np.abs(levels - vdd / 2.0) > (0.5 - RAIL_FRACTION) * vdd
    if not np.all(undecided):
        first = int(np.nonzero(~undecided)[0][0])
        raise ComparatorError("decision %d is undecided at %.3f V" % (first, levels[first]))
    return levels > vdd / 2.0


def reversal_mv(rows, levels, chop, direction):
    """Smallest trial size from which every larger trial reverses its reference."""
    sizes, reversed_ = [], []
    for index in range(0, len(rows), 2):
        reference, trial = rows[index], rows[index + 1]
        if reference[1] != chop or reference[2] != direction:
            continue
        expected = (reference[0] > 0) != bool(chop)
        if levels[index] != expected:
            raise ComparatorError("chop %d %s: reference decision at %+g mV is wrong"
                                  % (chop, direction, reference[0]))
        sizes.append(trial[3])
        reversed_.append(levels[index + 1] != levels[index])
    if not sizes:
        raise ComparatorError("no trials for chop %d %s" % (chop, direction))
    order = np.argsort(sizes)
    sizes = np.asarray(sizes)[order]
    reversed_ = np.asarray(reversed_)[order]
    if not reversed_[-1]:
        raise ComparatorError("chop %d %s: no reversal up to %g mV" % (chop, direction, sizes[-1]))
    held = np.nonzero(~reversed_)[0]
    return float(sizes[0] if held.size == 0 else sizes[held[-1] + 1])


# ---------------------------------------------------------------- main
def main():
    vdd = corner()["vdd"]
    rows = schedule()
    data = run("comparator", body(rows, vdd), ["v(cmp)"])
    levels = decisions(data["time"], data["v(cmp)"], len(rows), vdd)
    worst = {}
    for direction in ("up", "down"):
        for chop in (0, 1):
            value = reversal_mv(rows, levels, chop, direction)
            print("chop %d, %s: reverses from %.2f mV" % (chop, direction, value), flush=True)
            worst[direction] = max(worst.get(direction, 0.0), value)
    figure("reverse_up_mv", worst["up"])
    figure("reverse_down_mv", worst["down"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ComparatorError) as error:
        raise SystemExit("comparator: %s" % error)
