# ----------------------------------------------------------------------------
# divq_mismatch.py : one mismatch sample of divq's spacings and duty
# ----------------------------------------------------------------------------
import resource
import sys

import numpy as np

from albiq import measure
from albiq.spice import SimulationError, corner, figure, run, schematics_missing
from bench.divider import DividerError, figure_spacing

FREQUENCY = 2.0e9
SOURCE_OHM = 150.0
EDGE_PS = 40.0
LOAD_FF = 100.0
CODE = 16
POINTS = 100             # time points an input period at most
SETTLE_CYCLES = 4        # output cycles after reset release
MEASURE_CYCLES = 6

OUTPUTS = ["i", "q", "ib", "qb"]
VECTORS = ["v(%s)" % name for name in OUTPUTS]
CELLS = ["outbuf", "trimdac", "bias"]


# ---------------------------------------------------------------- deck
def body(vdd):
    period = 1.0 / FREQUENCY
    release = 4.0 * period
    stop = release + (SETTLE_CYCLES + MEASURE_CYCLES) * 4.0 * period
    edge = EDGE_PS * 1e-12
    high = 0.5 * period - edge
    lines = [
        "Vdd vdd 0 %g" % vdd,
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
    lines += ["Vt%d t%d 0 %g" % (k, k, vdd * ((CODE >> k) & 1)) for k in range(5)]
    lines += [
        "Vchop chop 0 0",
        "Xtrim t0 t1 t2 t3 t4 chop ibias_trim vbp_i vbn_i vbp_q vbn_q vdd vss trimdac",
        "",
        "* clock through the vcobuf output resistance",
        "Vclk clk_src 0 pulse(0 %g 0 %g %g %g %g)" % (vdd, edge, edge, high, period),
        "Vclkb clkb_src 0 pulse(%g 0 0 %g %g %g %g)" % (vdd, edge, edge, high, period),
        "Rclk clk_src clk %g" % SOURCE_OHM,
        "Rclkb clkb_src clkb %g" % SOURCE_OHM,
        "",
        "Vrst rst 0 pwl(0 %g %g %g %g 0)" % (vdd, release, vdd, release + 50e-12),
        "Xdiv clk clkb vbp_i vbn_i vbp_q vbn_q rst ri rib rq rqb vdd vss divq",
        "",
    ]
    for name in OUTPUTS:
        lines.append("Xbuf_%s r%s %s vdd vss outbuf" % (name, name, name))
        lines.append("Cload_%s %s 0 %gf" % (name, name, LOAD_FF))
    lines.append(".tran %g %g 0 %g" % (period / POINTS, stop, period / POINTS))
    settle = release + SETTLE_CYCLES * 4.0 * period
    return "\n".join(lines), settle


# ---------------------------------------------------------------- figures
def figures(data, level, settle):
    """Spacings in degrees and duty cycles in percent of one sample's run."""
    output_period = 4.0 / FREQUENCY
    count = MEASURE_CYCLES - 1
    iq = figure_spacing(data, "i", "q", level, settle, output_period, count)
    ibqb = figure_spacing(data, "ib", "qb", level, settle, output_period, count)
    found = {
        "iq_spacing_deg": iq,
        "ibqb_spacing_deg": ibqb,
        "spacing_diff_deg": ibqb - iq,
        "spacing_mean_deg": 0.5 * (iq + ibqb),
    }
    for name in OUTPUTS:
        found["duty_%s_pct" % name] = 100.0 * measure.duty(data["time"], data["v(%s)" % name], level, settle)
    return found


def main():
    vdd = corner()["vdd"]
    text, settle = body(vdd)
    data = run("divq_mismatch", text, VECTORS, extra_includes=schematics_missing(CELLS))
    for name, value in figures(data, vdd / 2.0, settle).items():
        figure(name, value)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("cpu_s", sum(item.ru_utime + item.ru_stime for item in usage))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, DividerError) as error:
        sys.exit("divq_mismatch: %s" % error)
