# ----------------------------------------------------------------------------
# sensor.py : I/Q sensor gain, settling and comparator polarity
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure
from albiq.spice import SimulationError, corner, figure, run

PERIOD = 2e-9              # 500 MHz phases
EDGE_PS = 40.0
SOURCE_OHM = 200.0         # logic-style driver ahead of each output buffer
LOAD_FF = 100.0

NARROW_DEG = 86.0
WIDE_DEG = 94.0            # an 8 degree step either way about 90
FIRST_NS = 400.0           # starts near its final value from .ic
SEGMENT_NS = 600.0         # settling took 322 ns at ss (schematic, sensor bench of 2026-12-23)
BAND_DEG = 0.05
STROBE_NS = 5.0
STROBE_BEFORE_NS = 20.0    # strobe this long before each segment ends


class SensorError(RuntimeError):
    pass


# ---------------------------------------------------------------- sequence
def clock_pwl(rises, vdd, high, edge):
    """Clock PWL with 8 significant digits, since 6 round edges past 1 us to 10 ps."""
    points = ["0 0"]
    for rise in rises:
        points += ["%.7e 0" % rise, "%.7e %g" % (rise + edge, vdd),
                   "%.7e %g" % (rise + high, vdd), "%.7e 0" % (rise + high + edge)]
    return "pwl(%s)" % " ".join(points)


def segments():
    """Start time and I-to-Q spacing of each segment, and the run's end."""
    starts = [0.0, FIRST_NS * 1e-9, (FIRST_NS + SEGMENT_NS) * 1e-9]
    spacings = [NARROW_DEG, WIDE_DEG, NARROW_DEG]
    return starts, spacings, starts[-1] + SEGMENT_NS * 1e-9


def rising_edges(delay_deg_at, stop):
    """Rising edges of a 500 MHz phase whose delay after I follows delay_deg_at(t)."""
    edges = []
    cycle = 0
    while True:
        base = cycle * PERIOD
        edge = base + PERIOD * delay_deg_at(base) / 360.0
        if edge + PERIOD > stop:
            return edges
        edges.append(edge + 1e-9)
        cycle += 1


def body(vdd):
    starts, spacings, stop = segments()

    def spacing_at(time):
        return spacings[np.searchsorted(starts, time, side="right") - 1]

    delays = {
        "i": lambda time: 0.0,
        "q": spacing_at,
        "ib": lambda time: 180.0,
        "qb": lambda time: 180.0 + spacing_at(time),
    }
    edge = EDGE_PS * 1e-12
    lines = ["Vdd vdd 0 %g" % vdd, "", "* four phases, each through an output buffer into 100 fF"]
    for name, delay in delays.items():
        rises = rising_edges(delay, stop)
        lines.append("V%s %s_src 0 %s" % (name, name, clock_pwl(rises, vdd, PERIOD / 2.0, edge)))
        lines.append("R%s %s_src %s_in %g" % (name, name, name, SOURCE_OHM))
        lines.append("Xbuf_%s %s_in %s vdd 0 outbuf" % (name, name, name))
        lines.append("Cload_%s %s 0 %gf" % (name, name, LOAD_FF))

    strobes = [start + (SEGMENT_NS - STROBE_BEFORE_NS) * 1e-9 for start in starts[1:]]
    strobes.insert(0, (FIRST_NS - STROBE_BEFORE_NS) * 1e-9)
    points = ["0 0"]
    for time in strobes:
        points += ["%.6g 0" % time, "%.6g %g" % (time + edge, vdd),
                   "%.6g %g" % (time + STROBE_NS * 1e-9, vdd), "%.6g 0" % (time + STROBE_NS * 1e-9 + edge)]
    lines += [
        "",
        "* comparator strobed once near the end of each segment, chop low",
        "Vchop chop 0 0",
        "Vstrobe strobe_src 0 pwl(%s)" % " ".join(points),
        "Rstrobe strobe_src strobe 500",
        "Xiqs i q ib qb chop strobe cmp ibias vdd 0 iqsense",
        "Ibias ibias 0 20u",
        "",
        "* filter started at the narrow spacing's level to save run time",
    ]
    level = vdd * NARROW_DEG / 180.0
    lines.append(".ic v(xiqs.xor_f1)=%.4f v(xiqs.xor_f)=%.4f v(xiqs.xnor_f1)=%.4f v(xiqs.xnor_f)=%.4f"
                 % (level, level, vdd - level, vdd - level))
    lines.append(".tran 5p %g 0 20p" % stop)
    return "\n".join(lines), strobes


# ---------------------------------------------------------------- measures
def period_means(time, value, start, stop):
    """Average of value over each whole output period from start to stop."""
    count = int(round((stop - start) / PERIOD))
    if count < 1:
        raise SensorError("window holds no whole period")
    return np.array([measure.mean_over(time, value, start + k * PERIOD, start + (k + 1) * PERIOD)
                     for k in range(count)])


def settle_time(means, final, band):
    """Time from the first period until the period means stay within band of final."""
    means = np.asarray(means, dtype=float)
    if means.size < 2 or not np.all(np.isfinite(means)) or not band > 0:
        raise SensorError("settling needs finite period means and a positive band")
    outside = np.nonzero(np.abs(means - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= means.size - 5:
        raise SensorError("still outside the band at the end of the segment")
    return (outside[-1] + 1) * PERIOD


def peak_to_peak(time, value, start, stop):
    """Largest minus smallest value from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(value[inside])):
        raise SensorError("too few finite points for the ripple")
    return float(value[inside].max() - value[inside].min())


def gain_mv_per_deg(narrow_v, wide_v):
    """Difference voltage change per degree of I-to-Q spacing."""
    gain = 1e3 * (wide_v - narrow_v) / (WIDE_DEG - NARROW_DEG)
    if not (np.isfinite(gain) and gain > 0):
        raise SensorError("sensor output does not rise with the spacing (%.4g mV/deg)" % gain)
    return gain


# ---------------------------------------------------------------- main
def main():
    vdd = corner()["vdd"]
    text, strobes = body(vdd)
    data = run("sensor", text, ["v(xiqs.xor_f)", "v(xiqs.xnor_f)", "v(cmp)"])
    time = data["time"]
    difference = data["v(xiqs.xor_f)"] - data["v(xiqs.xnor_f)"]
    starts, spacings, stop = segments()

    # final levels from the last 20 ns before each strobe
    finals = [measure.mean_over(time, difference, strobe - 20e-9, strobe) for strobe in strobes]
    gain = gain_mv_per_deg(finals[0], finals[1])
    band = 1e-3 * gain * BAND_DEG

    settles = []
    for index in (1, 2):
        means = period_means(time, difference, starts[index], strobes[index])
        settles.append(settle_time(means, finals[index], band))
    print("settling: %.1f ns to the wide spacing, %.1f ns back" % (1e9 * settles[0], 1e9 * settles[1]))

    # cmp read just before each strobe falls
    levels = np.interp([strobe + 0.9 * STROBE_NS * 1e-9 for strobe in strobes], time, data["v(cmp)"])
    for level in levels:
        if abs(level - vdd / 2.0) < 0.4 * vdd:
            raise SensorError("comparator output %.3f V is undecided" % level)
    high = levels > vdd / 2.0
    for spacing, state in zip(spacings, high):
        print("spacing %.0f deg, chop low: cmp %s" % (spacing, "high" if state else "low"))
    if high[0] == high[1] or high[1] == high[2]:
        raise SensorError("comparator does not follow the 8 degree step")

    ripple = max(peak_to_peak(time, difference, strobe - 20e-9, strobe) for strobe in strobes)
    figure("gain_mv_per_deg", gain)
    figure("ripple_deg", 1e3 * ripple / gain)
    figure("settle_ns", 1e9 * max(settles))
    figure("cmp_high_when_wide", 1.0 if high[1] else 0.0)
    figure("wide_mv", 1e3 * finals[1])
    figure("narrow_mv", 1e3 * finals[0])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, SensorError) as error:
        raise SystemExit("sensor: %s" % error)
