# ----------------------------------------------------------------------------
# divider.py : quadrature divider speed, duty and trim testbench
# ----------------------------------------------------------------------------
import sys

import numpy as np

from albiq import measure
from albiq.spice import SimulationError, corner, figure, run, run_series, schematics_missing

SWEEP_GHZ = [0.5, 1.0, 2.0, 2.3, 2.6, 2.7, 2.8, 2.9, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6, 4.0]
STARTS = 2                # at TIMING_GHZ, one start elsewhere
SEED = 20261
TIMING_GHZ = 2.0

SOURCE_OHM = 150.0       # stands in for the vcobuf output resistance
EDGE_PS = 40.0
LOAD_FF = 100.0
FB_WIRE_FF = 20.0        # fbdiv output to the pfd, as in albiq.spice
PRE_LOAD_FF = 9.0        # prescaler output wire and the logic's two inputs

SETTLE_CYCLES = 4        # output cycles after reset release
SWEEP_SETTLE_CYCLES = 2
MEASURE_CYCLES = 5
TRIM_SETTLE_CYCLES = 2   # the trim sits outside the ring, so its runs can be short
TRIM_MEASURE_CYCLES = 6
TRIM_POINTS = 100
FBDIV_RATIO = 5          # the feedback divider's load on I repeats every five cycles
PERIOD_TOLERANCE = 0.02
SPACING_TOLERANCE_DEG = 10.0

TRIM_CODES = [0, 1, 7, 8, 15, 16, 23, 24, 30, 31]   # both ends and the major carries
MID_CODE = 16
LAST_CODE = 31

RING_NODES = ["x1", "x2", "x3", "x4", "y1", "y2", "y3", "y4", "n1"]
SENSOR_NODES = ["xor_f1", "xor_f", "xnor_f1", "xnor_f"]
OUTPUTS = ["i", "q", "ib", "qb"]
PHASE_DEG = {"i": 0.0, "q": 90.0, "ib": 180.0, "qb": 270.0}


class DividerError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def body(frequency, code, start, points, settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES):
    env = corner()
    vdd = env["vdd"]
    period = 1.0 / frequency
    release = max(4.0 * period, 2e-9)
    stop = release + (settle_cycles + measure_cycles) * 4.0 * period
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
        "",
        "* trim code",
    ]
    lines += ["Vt%d t%d 0 %g" % (k, k, vdd * bit) for k, bit in enumerate(bits)]
    lines += [
        "Xtrim t0 t1 t2 t3 t4 chop ibias_trim vbp_i vbn_i vbp_q vbn_q vdd vss trimdac",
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
        "* output buffers into 100 fF",
    ]
    for name in OUTPUTS:
        lines.append("Xbuf_%s r%s %s vdd_buf vss outbuf" % (name, name, name))
        lines.append("Cload_%s %s 0 %gf" % (name, name, LOAD_FF))
    lines += [
        "",
        "* top-level loads: feedback divider and prescaler on I, their matching dummies, the I/Q sensor",
        "Xfbdiv i rst fb vdd vss fbdiv",
        "Cwfb fb 0 %gf" % FB_WIRE_FF,
        "Vrun run 0 %g  $ counting, as in lock" % vdd,
        "Xpresc i run pre vdd vss prescaler",
        "Cwpre pre 0 %gf" % PRE_LOAD_FF,
    ]
    for name in OUTPUTS[1:]:
        lines.append("Xdum_%sp vdd %s vdd vdd sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06"
                     % (name, name))
        lines.append("Xdum_%sn vss %s vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02"
                     % (name, name))
        lines.append("Xdum_p%sp vdd %s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62"
                     % (name, name))
        lines.append("Xdum_p%sn vss %s vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54"
                     % (name, name))
        lines.append("Cw_p%s %s 0 2f" % (name, name))
    lines += [
        "Vchop chop 0 0",
        "Vstrobe strobe 0 0",
        "Xiqs i q ib qb chop strobe cmp ibias_iq vdd vss iqsense",
    ]
    lines += ["", "* random start of the ring"]
    lines += [".ic " + " ".join("v(xdiv.%s)=%.4f" % (node, value)
                                for node, value in zip(RING_NODES, start))]
    lines += [
        "",
        "* The sensor filter starts at its settled level. Left to the operating",
        "* point it starts at a rail set by the random start, and the XOR gates'",
        "* load on the phases then differs from run to run by up to 1 ps.",
        ".ic " + " ".join("v(xiqs.%s)=%.4f" % (node, vdd / 2) for node in SENSOR_NODES),
    ]
    lines += [".tran %g %g 0 %g" % (period / points, stop, period / points)]
    return "\n".join(lines), release, stop


VECTORS = ["v(%s)" % name for name in OUTPUTS] + ["v(clkb)", "v(xdiv.y2)", "v(xdiv.y4)", "i(Vdiv)", "i(Vbuf)"]
CELLS = ["outbuf", "trimdac", "bias", "fbdiv", "iqsense", "prescaler"]


def simulate(name, frequency, code, start, points, settle_cycles=SETTLE_CYCLES, measure_cycles=MEASURE_CYCLES):
    text, release, stop = body(frequency, code, start, points, settle_cycles, measure_cycles)
    data = run(name, text, VECTORS, extra_includes=schematics_missing(CELLS))
    settle = release + settle_cycles * 4.0 / frequency
    return data, settle, stop


def trim_settings(code, chop=0):
    vdd = corner()["vdd"]
    return ["alter vt%d dc = %g" % (k, vdd * ((code >> k) & 1)) for k in range(5)] + ["alter vchop dc = %g" % (vdd * chop)]


def simulate_codes(name, frequency, codes, start, points, settle_cycles, measure_cycles):
    """simulate() at each (code, chop) setting from one start, all in one ngspice session."""
    text, release, stop = body(frequency, codes[0][0], start, points, settle_cycles, measure_cycles)
    lines = text.splitlines()
    analysis = [line for line in lines if line.startswith(".tran ")]
    if len(analysis) != 1:
        raise DividerError("divider deck has %d .tran lines" % len(analysis))
    text = "\n".join(line for line in lines if not line.startswith(".tran "))
    runs = run_series(name, text, VECTORS, [trim_settings(code, chop) for code, chop in codes], analysis[0][1:],
                      extra_includes=schematics_missing(CELLS))
    settle = release + settle_cycles * 4.0 / frequency
    return [(data, settle, stop) for data in runs]


# ---------------------------------------------------------------- checks
def rising(data, name, level, start):
    return measure.edges_after(measure.crossings(data["time"], data["v(%s)" % name], level, "rise"), start)


def divides(data, frequency, level, start, tolerance=SPACING_TOLERANCE_DEG, cycles=MEASURE_CYCLES):
    """True when all four phases run at a quarter of the input in order."""
    output_period = 4.0 / frequency
    edges = {}
    for name in OUTPUTS:
        edges[name] = rising(data, name, level, start)
        if edges[name].size < cycles - 1:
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


def spacing(data, first, second, level, start, direction, count=None):
    """Mean delay from each first edge to the next second edge, seconds.

    With count, exactly the first count delays are averaged.
    """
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
    if count is not None:
        if len(delays) < count:
            raise DividerError("%d %s to %s pairs, %d needed" % (len(delays), first, second, count))
        delays = delays[:count]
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


def figure_spacing(data, first, second, level, start, output_period, count=None):
    return 360.0 * spacing(data, first, second, level, start, "rise", count) / output_period


def trim_figures(spacings):
    """Slopes, ratio, reach and largest step of the trim, in degrees.

    spacings maps a code to its (I-to-Q, Ib-to-Qb) rising-edge spacings. The
    reach is the smaller move either side of mid-code on either spacing, and
    the step is the largest move between adjacent measured codes.
    """
    for code in (0, MID_CODE, LAST_CODE):
        if code not in spacings:
            raise DividerError("trim code %d was not measured" % code)
    table = {}
    for code, pair in spacings.items():
        values = np.asarray(pair, dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)):
            raise DividerError("trim code %d has no finite pair of spacings" % code)
        table[int(code)] = values
    slopes = (table[LAST_CODE] - table[0]) / LAST_CODE
    if slopes[0] == 0.0:
        raise DividerError("I-to-Q spacing does not move with the code")
    reach = np.minimum(table[LAST_CODE] - table[MID_CODE], table[MID_CODE] - table[0])
    codes = sorted(table)
    steps = [np.abs(table[high] - table[low]).max() for low, high in zip(codes, codes[1:]) if high - low == 1]
    if not steps:
        raise DividerError("no adjacent codes were measured")
    return {
        "trim_iq_slope_deg": slopes[0],
        "trim_ibqb_slope_deg": slopes[1],
        "trim_slope_ratio": slopes[1] / slopes[0],
        "trim_range_deg": reach.min(),
        "trim_step_deg": max(steps),
    }


DAC_NODES = ["vbn_i", "vbn_q"]


def dac_body(vdd):
    lines = [
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "Ven en 0 %g" % vdd,
        "Xbias en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss bias",
        "Vcp ibias_cp 0 %g" % (vdd / 2),
        "Vvco ibias_vco 0 %g" % (vdd / 2),
        "Viq ibias_iq 0 %g" % (vdd / 2),
        "Vchop chop 0 0",
        "Vsweep sweep 0 0",
    ]
    lines += ["Vt%d t%d 0 0" % (k, k) for k in range(5)]
    lines.append("Xtrim t0 t1 t2 t3 t4 chop ibias_trim vbp_i vbn_i vbp_q vbn_q vdd vss trimdac")
    return "\n".join(lines)


def half_step_ratio(mid, above, chopped):
    """Move of the DAC's side difference from chop low to high at mid code, in steps of one code there.

    Arguments are the side difference at mid code, one code above, and at mid
    code with chop high.
    """
    step = above - mid
    if step <= 0.0:
        raise DividerError("one code up does not move current to the I side")
    return (mid - chopped) / step


def dac_half_step():
    """half_step_ratio() from the DAC's operating points.

    Half a step is about 0.15 ps of spacing, near the resolution of the
    transient runs. The side difference is vbn_i less vbn_q, linear in the
    side currents over so small a move.
    """
    vdd = corner()["vdd"]
    settings = [(MID_CODE, 0), (MID_CODE + 1, 0), (MID_CODE, 1)]
    vectors = ["v(%s)" % node for node in DAC_NODES]
    runs = run_series("dac", dac_body(vdd), vectors, [trim_settings(code, chop) for code, chop in settings],
                      "dc vsweep 0 0 1", extra_includes=schematics_missing(["trimdac", "bias"]))
    return half_step_ratio(*[float(data["v(vbn_i)"][0] - data["v(vbn_q)"][0]) for data in runs])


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


def timing_figures(data, level, settle, output_period):
    """Figures of the mid-code run: high times, duty, spacings, stage delay, power."""
    time = data["time"]
    vdd = 2.0 * level
    high = {}
    for name in ("i", "q"):
        high[name] = measure.high_times(time, data["v(%s)" % name], level, settle)
        if high[name].size < FBDIV_RATIO:
            raise DividerError("%d whole high times of %s, %d needed" % (high[name].size, name, FBDIV_RATIO))
        high[name] = high[name][:FBDIV_RATIO]
    duties = [100.0 * measure.duty(time, data["v(%s)" % name], level, settle) for name in OUTPUTS]
    window = time >= settle
    span = time[window][-1] - settle
    divq_mw = -1e3 * vdd * np.trapezoid(data["i(Vdiv)"][window], time[window]) / span
    outbuf_mw = -1e3 * vdd * np.trapezoid(data["i(Vbuf)"][window], time[window]) / span / 4

    figure("i_high_ps", 1e12 * np.mean(high["i"]))
    figure("q_high_ps", 1e12 * np.mean(high["q"]))
    figure("high_diff_ps", 1e12 * (np.mean(high["i"]) - np.mean(high["q"])))
    figure("duty_min_pct", min(duties))
    figure("duty_max_pct", max(duties))
    figure("iq_spacing_deg", figure_spacing(data, "i", "q", level, settle, output_period, FBDIV_RATIO))
    figure("ibqb_spacing_deg", figure_spacing(data, "ib", "qb", level, settle, output_period, FBDIV_RATIO))
    figure("stage_delay_ps", 1e12 * stage_delay(data, level, settle))
    figure("divq_power_mw", divq_mw)
    figure("outbuf_power_mw", outbuf_mw)


# ---------------------------------------------------------------- main
def main(speed_only=False):
    env = corner()
    vdd = env["vdd"]
    level = vdd / 2.0
    rng = np.random.default_rng(SEED)

    # f_max is the top of the unbroken passing run, so the sweep stops at the
    # first miss above the timing frequency. Every point still draws its
    # starts, so the trim runs start alike whatever f_max is.
    results = {}
    for frequency_ghz in SWEEP_GHZ:
        frequency = frequency_ghz * 1e9
        starts = [rng.uniform(0.0, vdd, len(RING_NODES)) for _ in range(STARTS if frequency_ghz == TIMING_GHZ else 1)]
        if frequency_ghz > TIMING_GHZ and not all(results[f] for f in results if f > TIMING_GHZ):
            print("%-14s %5.2f GHz: not run, above the first miss" % ("", frequency_ghz), flush=True)
            continue
        passed = True
        for index, start in enumerate(starts):
            name = "sweep_%03.0f_%d" % (frequency_ghz * 100, index)
            data, settle, _ = simulate(name, frequency, MID_CODE, start, 50, SWEEP_SETTLE_CYCLES)
            ok, reason = divides(data, frequency, level, settle)
            print("%-14s %5.2f GHz start %d: %s" % (name, frequency_ghz, index, reason), flush=True)
            passed = passed and ok
        results[frequency_ghz] = passed

    f_min, f_max = passing_range(results, TIMING_GHZ)
    figure("f_max_ghz", f_max)
    figure("f_min_ghz", f_min)
    if speed_only:
        print("speed only: the trim, duty and timing runs belong to the albiq configuration's divider bench")
        return

    # trim steps at 2.0 GHz, ends and major carries, all from one start;
    # the mid-code run gives the timing figures too
    frequency = TIMING_GHZ * 1e9
    output_period = 4.0 / frequency
    spacings = {}
    edges = {}
    start = rng.uniform(0.0, vdd, len(RING_NODES))
    settings = [(code, 0) for code in TRIM_CODES]
    runs = simulate_codes("trim", frequency, settings, start, TRIM_POINTS, TRIM_SETTLE_CYCLES, TRIM_MEASURE_CYCLES)
    for (code, chop), (data, settle, _) in zip(settings, runs):
        ok, reason = divides(data, frequency, level, settle, cycles=TRIM_MEASURE_CYCLES)
        if not ok:
            raise DividerError("trim code %d, chop %d, does not divide: %s" % (code, chop, reason))
        pair = (figure_spacing(data, "i", "q", level, settle, output_period, FBDIV_RATIO),
                figure_spacing(data, "ib", "qb", level, settle, output_period, FBDIV_RATIO))
        if code == MID_CODE:
            timing_figures(data, level, settle, output_period)
        spacings[code] = pair
        if code in (0, LAST_CODE):
            edges[code] = (spacing(data, "i", "q", level, settle, "rise", FBDIV_RATIO),
                           spacing(data, "i", "q", level, settle, "fall", FBDIV_RATIO))
    for code in sorted(spacings):
        print("trim code %2d: I-to-Q %.3f deg, Ib-to-Qb %.3f deg" % ((code,) + spacings[code]), flush=True)

    trims = trim_figures(spacings)
    for name, value in trims.items():
        figure(name, value)
    figure("trim_half_step_ratio", dac_half_step())
    figure("trim_rise_ps", 1e12 * (edges[LAST_CODE][0] - edges[0][0]))
    figure("trim_fall_ps", 1e12 * (edges[LAST_CODE][1] - edges[0][1]))


if __name__ == "__main__":
    try:
        main(speed_only=sys.argv[1:] == ["--speed-only"])
    except (SimulationError, measure.MeasureError, DividerError) as error:
        raise SystemExit("divider: %s" % error)
