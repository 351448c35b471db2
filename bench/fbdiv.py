# ----------------------------------------------------------------------------
# fbdiv.py : feedback divider release latency, ratio, duty and speed
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, spice

LATENCY_CYCLES = 5
RELEASE = 20e-9
CLOCK_DELAY = 0.3e-9
CLOCK_EDGE = 60e-12
SPEED_LIST_MHZ = [500, 600, 700, 800, 900, 1000, 1100, 1200]
SPEED_FB_CYCLES = 8


# ---------------------------------------------------------------- deck
def body(period, release, stop, step):
    """I from a pulse source through the output buffer into 100 fF and the divider."""
    high = period / 2 - CLOCK_EDGE
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vsource source 0 pulse(0 {vdd} %g %g %g %g %g)"
        % (CLOCK_DELAY, CLOCK_EDGE, CLOCK_EDGE, high, period),
        "rsource source a 50",
        "xbuffer a clk vdd 0 outbuf",
        "cload clk 0 100f",

        # Reset from a logic cell, about 200 ohm of drive.
        "vreset reset_source 0 pwl(0 {vdd} %g {vdd} %g 0)" % (release, release + 100e-12),
        "rreset reset_source rst 200",

        "xdivider clk rst fb vdd 0 fbdiv",
        "cfb fb 0 10f",
        ".tran %g %g" % (step, stop),
    ])


def run(name, period, release, stop, step):
    vdd = spice.corner()["vdd"]
    data = spice.run(name, body(period, release, stop, step), ["v(clk)", "v(rst)", "v(fb)"])
    return edges(name, data, vdd)


def edges(name, data, vdd):
    """clk rises, the reset release and fb edges, checked for a clean release."""
    time = data["time"]
    clock = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    release_at = measure.crossings(time, data["v(rst)"], vdd / 2, "fall")
    fb_rise = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    fb_fall = measure.crossings(time, data["v(fb)"], vdd / 2, "fall")
    if release_at.size != 1:
        raise measure.MeasureError("%s: %d reset releases" % (name, release_at.size))
    if np.any(fb_rise < release_at[0]) or np.any(fb_fall < release_at[0]):
        raise measure.MeasureError("%s: fb moved while held in reset" % name)
    if fb_rise.size < 3:
        raise measure.MeasureError("%s: %d fb rising edges after release" % (name, fb_rise.size))
    return clock, release_at[0], fb_rise, fb_fall


# ---------------------------------------------------------------- measures
def edges_per_cycle(clock, fb_rise):
    """Clock rising edges in each fb period."""
    counts = []
    for start, end in zip(fb_rise[:-1], fb_rise[1:]):
        counts.append(np.count_nonzero((clock > start) & (clock <= end)))
    return np.array(counts)


def release_case():
    period = 2e-9
    clock, release, fb_rise, fb_fall = run("fbdiv_release", period, RELEASE,
                                           RELEASE + 7 * 5 * period, period / 200)
    latency_cycles = latency(clock, release, fb_rise)
    return latency_cycles, fb_rise[0] - release, divide_ratio(clock, fb_rise), fb_duty(fb_rise, fb_fall)


def latency(clock, release, fb_rise):
    """clk rises between the reset release and the first fb rise, which must be LATENCY_CYCLES."""
    if len(fb_rise) == 0:
        raise measure.MeasureError("no fb edge after release")
    latency_cycles = np.count_nonzero((clock > release) & (clock < fb_rise[0]))
    if latency_cycles != LATENCY_CYCLES:
        raise measure.MeasureError("first fb edge after %d clk edges, %d intended"
                                   % (latency_cycles, LATENCY_CYCLES))
    return latency_cycles


def divide_ratio(clock, fb_rise):
    """Mean fb period over mean clk period."""
    return np.mean(measure.periods(fb_rise)) / np.mean(measure.periods(clock))


def fb_duty(fb_rise, fb_fall):
    """Mean high time over mean period, from whole cycles."""
    highs = []
    for rise in fb_rise[:-1]:
        later = fb_fall[fb_fall > rise]
        if later.size == 0:
            raise measure.MeasureError("fb rise with no fall after it")
        highs.append(later[0] - rise)
    return 100.0 * np.mean(highs) / np.mean(measure.periods(fb_rise))


def speed_case():
    """Highest frequency of the list, passed in order, with exactly five edges a cycle."""
    best = None
    for mhz in SPEED_LIST_MHZ:
        period = 1e-6 / mhz
        release = 5e-9
        stop = release + (SPEED_FB_CYCLES + 2) * 5 * period
        try:
            clock, _, fb_rise, _ = run("fbdiv_%d" % mhz, period, release, stop, period / 50)
        except measure.MeasureError:
            break
        counts = edges_per_cycle(clock, fb_rise[1:])
        if counts.size < SPEED_FB_CYCLES - 2 or np.any(counts != 5):
            break
        best = mhz
    if best is None:
        raise measure.MeasureError("divider fails at %d MHz" % SPEED_LIST_MHZ[0])
    return best


# ---------------------------------------------------------------- main
def main():
    latency_cycles, latency, ratio, duty = release_case()
    spice.figure("latency_cycles", latency_cycles)
    spice.figure("latency_ps", latency * 1e12)
    spice.figure("divide_ratio", ratio)
    spice.figure("fb_duty_pct", duty)
    spice.figure("f_max_mhz", speed_case())


if __name__ == "__main__":
    main()
