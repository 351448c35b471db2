# ----------------------------------------------------------------------------
# swap.py : behavioural loop with transistor blocks swapped in
# ----------------------------------------------------------------------------
import sys

import numpy as np

from albiq import measure, oscillator, spice
from bench.behavioural.run import distinct_times

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
REFERENCE_EDGE = 100e-12
START_ERROR = 100e-12
START_BAND = (50e-12, 150e-12)
INCLUDES = ["bench/behavioural/blocks.spice", "bench/behavioural/bridges.spice"]
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)"]

# Stage settings. The behavioural oscillator feeds a sine to an adc_bridge,
# so its stages keep about the 1 ps step of the behavioural loop, and the
# transistor clock with its 25 ps edges takes about 2 ps. The steps are kept
# off whole picoseconds on purpose. On a 1 ps grid the XSPICE event times
# (time point plus model delays) land a few ulps from analog time points,
# and the step forced onto them fails as a timestep too small.
STAGES = {
    "a": {"refbuf": False, "pfd": False, "oscillator": False,
          "hold": 0.0, "settle": 400e-9, "step": 0.9973e-12},
    "b": {"refbuf": True, "pfd": True, "oscillator": False,
          "hold": 5e-9, "settle": 400e-9, "step": 0.9973e-12},
    "c": {"refbuf": True, "pfd": True, "oscillator": True,
          "hold": 20e-9, "settle": 400e-9, "step": 1.9973e-12},
}


class SwapError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def body(stage, vdd, reference_delay, release, stop, vlock=0.85, code=0):
    """Deck body of one stage, reference edge and PFD release placed."""
    setting = STAGES[stage]
    high = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    lines = [
        "* supplies and static controls",
        "Vdd      vdd      0  %g" % vdd,
        "Vss      vss      0  0",
        "Vbias_en bias_en  0  %g" % vdd,
        "Vcp_en   cp_en    0  %g" % vdd,
        "Vvco_en  vco_en   0  %g" % vdd,
        "Vpreset  preset   0  0",
        "",
        "* reference through its 50 ohm source",
        "Vref ref_src 0 pulse(0 %g %.6e %.3e %.3e %.6e %.6e)"
        % (vdd, reference_delay, REFERENCE_EDGE, REFERENCE_EDGE, high, REFERENCE_PERIOD),
    ]

    if setting["refbuf"]:
        lines += [
            "Rref     ref_src  ref_in  50",
            "Xrefbuf  ref_in   ref     vdd vss  refbuf",
            "Cw_ref   ref      0       10f  $ wire, estimate: refbuf to pfd",
        ]
    else:
        lines += [
            "Rref     ref_src  ref     50",
            "Cref     ref      0       20f  $ bpfd input, estimate",
        ]

    lines += [
        "",
        "* bias, outputs without a consumer into diode loads",
        "Xbias    bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss  bias",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    if not setting["oscillator"]:
        lines.append("Xload_vco  ibias_vco  ibias_vco  vdd vdd "
                     "sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58")

    lines += ["", "* phase detector"]
    if setting["pfd"]:
        lines += [
            "Vpfd_rst pfd_rst 0 pwl(0 %g %.12e %g %.12e 0)" % (vdd, release, vdd, release + 50e-12),
            "Xpfd     ref fb pfd_rst up upb dn dnb early late vdd vss  pfd",
            "Cw_early early 0 5f  $ wire, estimate: lock logic input",
            "Cw_late  late  0 5f  $ wire, estimate: lock logic input",
        ]
    else:
        lines += [
            "Xpfd     ref fb up dn  bpfd",
            "Xupb     up upb vdd vss  complement",
            "Xdnb     dn dnb vdd vss  complement",
        ]

    lines += [
        "",
        "* pump and filter",
        "Xcp      up upb dn dnb ibias_cp vctrl preset vss cp_en vdd vss  cp",
        "Xlf      vctrl vss  lf",
        "Cw_vctrl vctrl 0 30f  $ wire, estimate: pump, filter and varactors",
        "Cw_up    up    0 5f   $ wire, estimate",
        "Cw_upb   upb   0 5f   $ wire, estimate",
        "Cw_dn    dn    0 5f   $ wire, estimate",
        "Cw_dnb   dnb   0 5f   $ wire, estimate",
        "",
        "* oscillator",
    ]
    if setting["oscillator"]:
        # clk enters bdiv4 through its own adc_bridge, which sees a crossing
        # only at an accepted time point. Each feedback edge is therefore up
        # to one step late, and the phase errors come in whole steps.
        bank = ["%g" % (vdd if (code >> bit) & 1 else 0.0) for bit in range(4)]
        lines += ["Vb%d b%d 0 %s" % (bit, bit, bank[bit]) for bit in range(4)]
        lines += [
            "Xvco     tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco vco_en vdd vss  vco",
            "Xcoil    tank_p tank_n vss  coil",
            "Xvcobuf  tank_p tank_n clk clkb vco_en vdd vss  vcobuf",
            "Cload_clk  clk  0 %g  $ divq clock input, estimate" % oscillator.CLOCK_LOAD,
            "Cload_clkb clkb 0 %g  $ divq clock input, estimate" % oscillator.CLOCK_LOAD,
            "Xdiv4    clk i q  bdiv4",
        ]
        lines.append(oscillator.start_kick())
        start = []
    else:
        # The bvco model has no input load, so the varactors' share of vctrl
        # is placed here at the plan's C2.
        lines += [
            "Cvaractor vctrl 0 1.0p",
            "Xvco     vctrl out vdd vss  bvco f0=2.0e9 v0=0.85 kvco=75e6",
            "Xdiv4    out i q  bdiv4",
        ]
        start = ["v(xvco.phase)=0.25"]

    lines += [
        "Xdiv5    i fb  bdiv5",
        "Ci       i  0 5f",
        "Cq       q  0 5f",
        "Cw_fb    fb 0 20f  $ wire, estimate: fbdiv to pfd and logic",
        "",
        "* start",
        ".ic v(vctrl)=%.4f v(xlf.zero)=%.4f %s" % (vlock, vlock, " ".join(start)),
        ".save %s" % " ".join(VECTORS),
        ".tran %.3e %.6e 0 %.3e" % (setting["step"], stop, setting["step"]),
    ]
    return "\n".join(lines)


def off_grid(stop, step):
    """Stop time half a step off the step grid.

    A stop time on the grid can leave a last step of a rounding residual
    (about 1e-24 s), which ngspice reports as a timestep too small.
    """
    return (np.floor(stop / step) + 0.5) * step


def simulate(name, stage, vdd, reference_delay, release, stop, vlock, code):
    stop = off_grid(stop, STAGES[stage]["step"])
    text = body(stage, vdd, reference_delay, release, stop, vlock, code)
    return distinct_times(spice.run(name, text, VECTORS, extra_includes=INCLUDES))


# ---------------------------------------------------------------- placement
def reference_delay(target, buffer_delay, edge=REFERENCE_EDGE, period=REFERENCE_PERIOD):
    """Source delay that puts a reference edge at target on the PFD input.

    The delay is brought into the first period, and at least one edge time
    from zero so the pulse source starts low.
    """
    values = (target, buffer_delay, edge, period)
    if not all(np.isfinite(value) for value in values):
        raise SwapError("placement values must be finite")
    if not (period > 0 and edge >= 0 and buffer_delay >= 0):
        raise SwapError("period, edge and buffer delay must not be negative")
    delay = target - buffer_delay - edge / 2
    if delay < edge:
        raise SwapError("target %.4g s is too early for the reference" % target)
    while delay - period >= edge:
        delay -= period
    return delay


def first_edge_after(edges, start):
    later = measure.edges_after(edges, start)
    if later.size < 1:
        raise SwapError("no edge after %.4g s" % start)
    return float(later[0])


# ---------------------------------------------------------------- measures
def paired_errors(reference, feedback, start):
    """Phase errors of feedback edges against reference edges from start on.

    Each reference edge from start must have exactly one feedback edge
    within half a period of it, so a missing edge or a slipped cycle raises.
    """
    reference = measure.edges_after(reference, start)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 11:
        raise SwapError("only %d reference edges after %.4g s" % (reference.size, start))
    if not np.all(np.isfinite(feedback)):
        raise SwapError("feedback edges that are not finite")
    feedback = feedback[(feedback >= reference[0] - REFERENCE_PERIOD / 2)
                        & (feedback < reference[-1] + REFERENCE_PERIOD / 2)]
    windows = np.searchsorted(reference - REFERENCE_PERIOD / 2, feedback, side="right") - 1
    counts = np.bincount(windows, minlength=reference.size)
    if np.any(counts != 1):
        slot = int(np.nonzero(counts != 1)[0][0])
        raise SwapError("%d feedback edges beside reference edge %d at %.4g s"
                        % (counts[slot], slot, reference[slot]))
    return feedback, measure.phase_errors(reference, feedback)


def phase_record(time, ref_wave, fb_wave, start, threshold):
    """Reference edges from start, their feedback edges and phase errors."""
    reference = measure.crossings(time, ref_wave, threshold, "rise")
    feedback = measure.crossings(time, fb_wave, threshold, "rise")
    feedback, errors = paired_errors(reference, feedback, start)
    return measure.edges_after(reference, start), feedback, errors


def figures(time, ref_wave, fb_wave, vctrl_wave, start, threshold):
    """Start error, wander, frequency error and final vctrl of one run."""
    reference, feedback, errors = phase_record(time, ref_wave, fb_wave, start, threshold)
    # vctrl is averaged over the last reference cycle, because a sample at
    # an edge falls inside a pump pulse and its ripple.
    return {
        "start_error_ps": errors[0] * 1e12,
        "wander_ps": measure.wander(errors, 10) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(feedback, REFERENCE_HZ, 10),
        "vctrl_final_v": measure.mean_over(time, vctrl_wave, reference[-2], reference[-1]),
    }


# ---------------------------------------------------------------- stages
def lock_point(stage):
    """Bank code, start vctrl and gain of the stage's oscillator."""
    if not STAGES[stage]["oscillator"]:
        return 0, 0.85, 75e6
    return oscillator.lock_estimate("swap_kvco")


def corrected_vctrl(probe, vlock, kvco, threshold, ratio=20):
    """Start vctrl moved by the frequency error of the last feedback period."""
    feedback = measure.crossings(probe["time"], probe["v(fb)"], threshold, "rise")
    if feedback.size < 3:
        raise SwapError("fewer than three feedback edges in the probe")
    try:
        return oscillator.corrected_lock(vlock, measure.frequency(feedback[-2:]), kvco,
                                         REFERENCE_HZ, ratio)
    except oscillator.OscillatorError as error:
        raise SwapError(str(error)) from error


def run_stage(stage):
    setting = STAGES[stage]
    vdd = spice.corner()["vdd"]
    half = vdd / 2
    code, vlock, kvco = lock_point(stage)

    # probe with the PFD held, for the buffer delay and the feedback edges
    probe_delay = setting["hold"] + 3e-9
    probe_stop = setting["hold"] + REFERENCE_PERIOD + 1e-9
    probe = simulate("swap_%s_probe" % stage, stage, vdd, probe_delay, 1.0,
                     probe_stop, vlock, code)

    # The oscillator start-up lifts vctrl by about 80 mV through the
    # varactors while the PFD is held, so the start vctrl is corrected from
    # the probe's last feedback period and the probe is repeated.
    if setting["oscillator"]:
        vlock = corrected_vctrl(probe, vlock, kvco, half)
        probe = simulate("swap_%s_probe2" % stage, stage, vdd, probe_delay, 1.0,
                         probe_stop, vlock, code)
    probe_ref = measure.crossings(probe["time"], probe["v(ref)"], half, "rise")
    probe_fb = measure.crossings(probe["time"], probe["v(fb)"], half, "rise")
    buffer_delay = first_edge_after(probe_ref, 0.0) - (probe_delay + REFERENCE_EDGE / 2)
    target = first_edge_after(probe_fb, setting["hold"]) - START_ERROR

    # loop from the late start
    delay = reference_delay(target, buffer_delay)
    release = target - REFERENCE_PERIOD / 2
    stop = target + setting["settle"] + 1e-9
    wave = simulate("swap_%s_loop" % stage, stage, vdd, delay, release, stop, vlock, code)
    start = target - REFERENCE_PERIOD / 4
    result = figures(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(vctrl)"], start, half)

    # phase record for the settling plot
    _, feedback, errors = phase_record(wave["time"], wave["v(ref)"], wave["v(fb)"], start, half)
    np.savetxt(spice.corner()["dir"] / ("swap_%s_phase.csv" % stage),
               np.column_stack([feedback, errors]), delimiter=",",
               header="fb_edge_s,phase_error_s", comments="")

    low, high = START_BAND
    if not low < result["start_error_ps"] * 1e-12 < high:
        raise SwapError("stage %s start error %.1f ps, not about 100 ps late"
                        % (stage, result["start_error_ps"]))
    if setting["oscillator"]:
        spice.figure("%s_bank_code" % stage, code)
        spice.figure("%s_vctrl_start_v" % stage, vlock)
    for name, value in result.items():
        spice.figure("%s_%s" % (stage, name), value)


def main(arguments):
    if not arguments or any(stage not in STAGES for stage in arguments):
        raise SystemExit("usage: python3 -m bench.behavioural.swap STAGE... (%s)"
                         % " ".join(sorted(STAGES)))
    for stage in arguments:
        run_stage(stage)


if __name__ == "__main__":
    main(sys.argv[1:])
