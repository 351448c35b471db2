# ----------------------------------------------------------------------------
# divider.py : quadrature divider speed, duty and trim testbench
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure
from albiq.spice import SimulationError, corner, figure, run, schematics_missing

SWEEP_GHZ = [0.25, 0.5, 1.0, 2.0, 2.3, 2.6, 2.8, 3.0, 3.2, 3.5, 4.0]
STARTS = 2
SEED = 20261
TIMING_GHZ = 2.0

SOURCE_OHM = 150.0       # stands in for the vcobuf output resistance
EDGE_PS = 40.0
LOAD_FF = 100.0
FBDIV_FF = 5.0           # feedback divider clock input, estimate

SETTLE_CYCLES = 4        # output cycles after reset release
MEASURE_CYCLES = 5
PERIOD_TOLERANCE = 0.02
SPACING_TOLERANCE_DEG = 10.0
TRIM_TOLERANCE_DEG = 25.0   # trim ends move Q on purpose

RING_NODES = ["x1", "x2", "x3", "x4", "y1", "y2", "y3", "y4", "n1", "n3a", "n3b"]
OUTPUTS = ["i", "q", "ib", "qb"]
PHASE_DEG = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}


class DividerError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def body(frequency, code, start, points):
    env = corner()
    vdd = env["vdd"]
    period = 1.0 / frequency
    release = max(4.0 * period, 2e-9)
    stop = release + (SETTLE_CYCLES + MEASURE_CYCLES) * 4.0 * period
    edge = EDGE_PS * 1e-12
    high = 0.5 * period - edge
    bits = [(code >> k) & 1 for k in range(5)]

    lines = [
        "* supplies, divq and buffers on their own sources for power",
        "Vdd vdd 0 %g" % vdd,
        "Vdiv vdd_div 0 %g" % vdd,
        "Vbuf vdd_buf 0 %g" % vdd,
        "Vss vss 0 0",
        "",
        "* bias block, unused outputs held at mid-supply",
        "Ven en 0 %g" % vdd,
        "Xbias en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss bias",
        "Vcp ibias_cp 0 %g" % (vdd / 2),
        "Vvco ibias_vco 0 %g" % (vdd / 2),
        "Viq ibias_iq 0 %g" % (vdd / 2),
        "",
        "* trim code",
    ]
    lines += ["Vt%d t%d 0 %g" % (k, k, vdd * bit) for k, bit in enumerate(bits)]
    lines += [
        "Xtrim t0 t1 t2 t3 t4 ibias_trim vbp_i vbn_i vbp_q vbn_q vdd vss trimdac",
        "",
        "* clock through the vcobuf output resistance",
        "Vclk clk_src 0 pulse(0 %g 0 %g %g %g %g)" % (vdd, edge, edge, high, period),
        "Vclkb clkb_src 0 pulse(%g 0 0 %g %g %g %g)" % (vdd, edge, edge, high, period),
        "Rclk clk_src clk %g" % SOURCE_OHM,
        "Rclkb clkb_src clkb %g" % SOURCE_OHM,
        "Cwclk clk 0 15f",
        "Cwclkb clkb 0 15f",
        "",
        "* divider, reset held for the first input cycles",
        "Vrst rst 0 pwl(0 %g %g %g %g 0)" % (vdd, release, vdd, release + 50e-12),
        "Xdiv clk clkb vbp_i vbn_i vbp_q vbn_q rst ri rib rq rqb vdd_div vss divq",
        "",
        "* output buffers, 100 fF each and the feedback divider input on I",
    ]
    for name in OUTPUTS:
        lines.append("Xbuf_%s r%s %s vdd_buf vss outbuf" % (name, name, name))
        lines.append("Cload_%s %s 0 %gf" % (name, name, LOAD_FF))
    lines.append("Cfbdiv i 0 %gf" % FBDIV_FF)
    lines += ["Cdummy_%s %s 0 %gf" % (name, name, FBDIV_FF) for name in OUTPUTS[1:]]

    lines += ["", "* random start of the ring"]
    lines += [".ic " + " ".join("v(xdiv.%s)=%.4f" % (node, value)
                                for node, value in zip(RING_NODES, start))]
    lines += [".tran %g %g 0 %g" % (period / points, stop, period / points)]
    return "\n".join(lines), release, stop


def simulate(name, frequency, code, start, points):
    text, release, stop = body(frequency, code, start, points)
    vectors = ["v(%s)" % name_ for name_ in OUTPUTS]
    vectors += ["v(clkb)", "v(xdiv.y2)", "v(xdiv.y4)", "i(Vdiv)", "i(Vbuf)"]
    data = run(name, text, vectors, extra_includes=schematics_missing(["outbuf", "trimdac", "bias"]))
    settle = release + SETTLE_CYCLES * 4.0 / frequency
    return data, settle, stop


# ---------------------------------------------------------------- checks
def rising(data, name, level, start):
    return measure.edges_after(measure.crossings(data["time"], data["v(%s)" % name], level, "rise"), start)


def divides(data, frequency, level, start, tolerance=SPACING_TOLERANCE_DEG):
    """True when all four phases run at a quarter of the input in order."""
    output_period = 4.0 / frequency
    edges = {}
    for name in OUTPUTS:
        edges[name] = rising(data, name, level, start)
        if edges[name].size < MEASURE_CYCLES - 1:
            return False, "%s has %d edges" % (name, edges[name].size)
        error = np.abs(np.diff(edges[name]) / output_period - 1.0)
        if np.any(error > PERIOD_TOLERANCE):
            return False, "%s period off by %.1f%%" % (name, 100 * error.max())
    for name in OUTPUTS[1:]:
        offsets = np.mod(edges[name][:, None] - edges["i"][None, :], output_period)
        spacing = 360.0 * offsets.min(axis=1) / output_period
        miss = np.abs(spacing - PHASE_DEG[name]).max()
        if miss > tolerance:
            return False, "%s off its phase by %.1f deg" % (name, miss)
    return True, "ok"


def spacing(data, first, second, level, start, direction):
    """Mean delay from each first edge to the next second edge, seconds."""
    a = measure.edges_after(measure.crossings(data["time"], data["v(%s)" % first], level, direction), start)
    b = measure.edges_after(measure.crossings(data["time"], data["v(%s)" % second], level, direction), start)
    if a.size < 2 or b.size < 2:
        raise DividerError("too few %s edges for %s to %s" % (direction, first, second))
    delays = []
    for edge in a:
        later = b[b > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise DividerError("no %s to %s pairs" % (first, second))
    return float(np.mean(delays))


def stage_delay(data, level, start):
    """Slowest clkb rise to launcher output delay, either edge."""
    clock = measure.edges_after(measure.crossings(data["time"], data["v(clkb)"], level, "rise"), start)
    worst = 0.0
    for node in ("v(xdiv.y2)", "v(xdiv.y4)"):
        for direction in ("rise", "fall"):
            edges = measure.edges_after(measure.crossings(data["time"], data[node], level, direction), start)
            if edges.size < 2:
                raise DividerError("%s has too few %s edges" % (node, direction))
            for edge in edges:
                before = clock[clock < edge]
                if before.size:
                    worst = max(worst, edge - before[-1])
    return worst


def passing_range(results, anchor_ghz):
    """Lowest and highest frequency of the unbroken passing run around the anchor."""
    if not results.get(anchor_ghz):
        raise DividerError("does not divide at %.1f GHz" % anchor_ghz)
    ordered = sorted(results)
    anchor = ordered.index(anchor_ghz)
    top = anchor
    while top + 1 < len(ordered) and results[ordered[top + 1]]:
        top += 1
    bottom = anchor
    while bottom > 0 and results[ordered[bottom - 1]]:
        bottom -= 1
    return ordered[bottom], ordered[top]


# ---------------------------------------------------------------- sweep
def main():
    env = corner()
    vdd = env["vdd"]
    level = vdd / 2.0
    rng = np.random.default_rng(SEED)

    results = {}
    for frequency_ghz in SWEEP_GHZ:
        frequency = frequency_ghz * 1e9
        passed = True
        for index in range(STARTS):
            start = rng.uniform(0.0, vdd, len(RING_NODES))
            name = "sweep_%03.0f_%d" % (frequency_ghz * 100, index)
            data, settle, _ = simulate(name, frequency, 16, start, 50)
            ok, reason = divides(data, frequency, level, settle)
            print("%-14s %5.2f GHz start %d: %s" % (name, frequency_ghz, index, reason), flush=True)
            passed = passed and ok
        results[frequency_ghz] = passed

    f_min, f_max = passing_range(results, TIMING_GHZ)
    figure("f_max_ghz", f_max)
    figure("f_min_ghz", f_min)

    # timing at 2.0 GHz, mid-scale trim
    frequency = TIMING_GHZ * 1e9
    start = rng.uniform(0.0, vdd, len(RING_NODES))
    data, settle, stop = simulate("timing_16", frequency, 16, start, 200)
    ok, reason = divides(data, frequency, level, settle)
    if not ok:
        raise DividerError("timing run at mid-scale does not divide: %s" % reason)
    output_period = 4.0 / frequency
    time = data["time"]
    high = {name: measure.high_times(time, data["v(%s)" % name], level, settle) for name in ("i", "q")}
    duties = [100.0 * measure.duty(time, data["v(%s)" % name], level, settle) for name in OUTPUTS]
    window = time >= settle
    divq_mw = -1e3 * vdd * np.trapezoid(data["i(Vdiv)"][window], time[window]) / (time[window][-1] - settle)
    outbuf_mw = -1e3 * vdd * np.trapezoid(data["i(Vbuf)"][window], time[window]) / (time[window][-1] - settle) / 4

    figure("i_high_ps", 1e12 * np.mean(high["i"]))
    figure("q_high_ps", 1e12 * np.mean(high["q"]))
    figure("high_diff_ps", 1e12 * (np.mean(high["i"]) - np.mean(high["q"])))
    figure("duty_min_pct", min(duties))
    figure("duty_max_pct", max(duties))
    figure("iq_spacing_deg", 360.0 * spacing(data, "i", "q", level, settle, "rise") / output_period)
    figure("ibqb_spacing_deg", 360.0 * spacing(data, "ib", "qb", level, settle, "rise") / output_period)
    figure("stage_delay_ps", 1e12 * stage_delay(data, level, settle))
    figure("divq_power_mw", divq_mw)
    figure("outbuf_power_mw", outbuf_mw)

    # trim ends
    shifts = {}
    for code in (0, 31):
        start = rng.uniform(0.0, vdd, len(RING_NODES))
        data, settle, _ = simulate("timing_%02d" % code, frequency, code, start, 200)
        ok, reason = divides(data, frequency, level, settle, TRIM_TOLERANCE_DEG)
        if not ok:
            raise DividerError("trim code %d does not divide: %s" % (code, reason))
        shifts[code] = (spacing(data, "i", "q", level, settle, "rise"),
                        spacing(data, "i", "q", level, settle, "fall"))
    figure("trim_rise_ps", 1e12 * (shifts[31][0] - shifts[0][0]))
    figure("trim_fall_ps", 1e12 * (shifts[31][1] - shifts[0][1]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, DividerError) as error:
        raise SystemExit("divider: %s" % error)
