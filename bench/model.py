# ----------------------------------------------------------------------------
# model.py : block measurements at the corner, then the loop model
# ----------------------------------------------------------------------------
import json
import resource
import time

import numpy as np

from albiq import blocks, control, measure, oscillator, release, spice
from albiq import model as phase_model
from bench import pfd, pump, standby

POINT_STEP = 0.1
LOAD_COUNT = 5

SETTLING_BAND = 10e-12

RUN = ("model bench at %s on schematic blocks; noise is an estimate from .noise at the cycle's bias"
       " points, edge noise from each switching node's current over its edge, and the oscillator"
       " from 20 charge kicks in one transient with .noise at 16 points of its cycle")
STAND_INS = []

MODEL_FIGURES = ["bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg", "crossover_min_mhz",
                 "jitter_ps", "relock_us", "cold_start_us",
                 "jitter_oscillator_ps", "jitter_pump_ps", "jitter_bias_ps", "jitter_resistor_ps",
                 "jitter_reference_ps", "jitter_feedback_ps", "jitter_divider_ps", "jitter_buffer_ps"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------- PFD
def reset_pulse(waves, edges, vdd):
    """Overlap of up and dn in the chain run's cycle, by the pfd bench's measures."""
    half = vdd / 2
    time = waves["time"]
    up_width, up_rise = pfd.pulse_after(time, waves["v(xdut.up)"], half,
                                        edges["reference"] - 0.5e-9, edges["reference"] + 2e-9)
    dn_width, dn_rise = pfd.pulse_after(time, waves["v(xdut.dn)"], half,
                                        edges["fb"] - 0.5e-9, edges["fb"] + 2e-9)
    return pfd.overlap(up_rise, up_width, dn_rise, dn_width)


# ---------------------------------------------------------------- filter
def least_c1_over_c2(capacitance, points):
    """C1 over the largest C2 among the operating points."""
    loads = np.array([point["c2_f"] for point in points], dtype=float)
    if loads.size < 1 or not np.all(np.isfinite(loads)) or loads.min() <= 0 or not capacitance > 0:
        raise blocks.BlockError("C1/C2 needs C1 and a positive C2 at every operating point")
    return float(capacitance / loads.max())


# ---------------------------------------------------------------- main
def parameters(noise=True, report=spice.figure):
    """The model's parameters measured at this corner, each figure reported.

    noise False measures the loop's own quantities alone (operating points,
    filter, reset pulse and latency), for the step response, and leaves out
    noise and relock.
    """
    env = spice.corner()
    vdd = env["vdd"]
    library = blocks.cells()
    grid = blocks.model_grid()

    # operating points over the range in use
    use = oscillator.range_in_use("use", near_lock=True)
    code, low, high = use["code"], use["low"], use["high"]
    print("range in use %.3f to %.3f V on code %d" % (low, high, code))
    report("use_low_v", low)
    report("use_high_v", high)
    loads = np.round(np.linspace(low, high, LOAD_COUNT), 3)
    levels, up, down = pump.pump_current(vdd)
    points, voltages, frequencies = blocks.operating_points(
        code, low, high, POINT_STEP, loads, levels, up, down, curve=(use["vctrl"], use["frequencies"]))
    vlock = blocks.lock_voltage(voltages, frequencies)
    gains = np.array([point["gain_hz_per_v"] for point in points])
    loads = np.array([point["c2_f"] for point in points])
    icp = 0.5 * (np.interp(vlock, levels, up) + np.interp(vlock, levels, down))

    # The loop sees the pump through the PFD's pulses, whose charge for each
    # second of phase error came out 11 to 14% above the held currents at the
    # three corners (model bench runs of 2026-12-23). Each point's held
    # currents are scaled by that ratio at the lock voltage.
    transfer = pump.phase_transfer(vdd, vlock, "model")
    pulse_ratio = transfer["gain_a"] / icp
    # C2 is the whole vctrl node: the oscillator's load at each point and
    # the pump, vkeep and wire beside it.
    node = blocks.vctrl_node_load(vlock, vdd)
    for point in points:
        point["icp_up_a"] *= pulse_ratio
        point["icp_dn_a"] *= pulse_ratio
        point["c2_f"] += node
    report("bank_code", code)
    report("vctrl_lock_v", vlock)
    report("gain_min_mhz_per_v", gains.min() / 1e6)
    report("gain_max_mhz_per_v", gains.max() / 1e6)
    report("c2_node_pf", node * 1e12)
    report("c2_min_pf", loads.min() * 1e12 + node * 1e12)
    report("c2_max_pf", loads.max() * 1e12 + node * 1e12)
    report("icp_lock_ua", icp * 1e6)
    report("icp_pulse_lock_ua", transfer["gain_a"] * 1e6)
    report("pulse_ratio", pulse_ratio)
    report("static_phase_ps", transfer["static_s"] * 1e12)

    # filter
    resistance, capacitance = blocks.loop_filter(vlock)
    report("r_kohm", resistance / 1e3)
    report("c1_pf", capacitance * 1e12)
    report("c1_c2_min", least_c1_over_c2(capacitance, points))

    # The varactor's gates follow a vctrl step in part and come back through
    # their resistors and taps, so the frequency moves in two parts.
    step_gain, control_ratio, control_tau = oscillator.control_response(code, vlock)
    response = {"ratio": control_ratio, "tau_s": control_tau}
    report("control_step_gain_mhz_per_v", step_gain / 1e6)
    report("control_ratio", control_ratio)
    report("control_tau_ns", control_tau * 1e9)

    # chain from the tank to fb, reference to the PFD
    waves = blocks.chain_run(code, vlock, vdd, library)
    edges = blocks.chain_edges(waves, vdd, library)
    pulse = reset_pulse(waves, edges, vdd)
    divider_delay = edges["fb"] - edges["launch"]
    pfd_delay = edges["dn"] - edges["fb"]
    report("reset_pulse_ps", pulse * 1e12)
    report("latency_divider_ps", divider_delay * 1e12)
    report("latency_pfd_ps", pfd_delay * 1e12)
    report("latency_ns", (divider_delay + pfd_delay) * 1e9)

    # The model adds the static phase of the currents' mismatch itself, so
    # it takes the rest of the measured static phase.
    static = transfer["static_s"] - phase_model.mismatch_phase_s(
        np.interp(vlock, levels, up) * pulse_ratio, np.interp(vlock, levels, down) * pulse_ratio, pulse)
    report("static_beyond_mismatch_ps", static * 1e12)

    if not noise:
        return loop_parameters(env, resistance, capacitance, pulse, divider_delay, pfd_delay, points,
                               static, response)

    # edge noise, estimates from .noise at each node's crossing
    print("noise figures are estimates from .noise at the cycle's bias points and from charge kicks,"
          " since ngspice has no periodic noise analysis")
    timing = blocks.path_noise(waves, edges, library, vdd)
    for path, (_, per_edge) in timing.items():
        report("edge_%s_fs" % path, per_edge * 1e15)
    reference = timing["refbuf"][0] + timing["refdly"][0]
    feedback = timing["fbdiv"][0]
    divider = timing["vcobuf"][0] + timing["divq"][0]
    buffer = timing["outbuf"][0]
    pfd_current = (transfer["gain_a"] * control.REFERENCE_HZ) ** 2 * (timing["pfd_up"][0] + timing["pfd_dn"][0])

    # pump and bias noise, estimates gated by the reset pulse
    pump_psd, bias_psd, averaged = blocks.pump_noise(vlock, vdd, pump.bias("bias", "ibias_cp"), pulse,
                                                     control.REFERENCE_HZ)
    pump_psd = pump_psd + pfd_current
    at_1mhz = int(np.argmin(np.abs(grid - 1e6)))
    report("pump_noise_1mhz_pa", np.sqrt(pump_psd[at_1mhz]) * 1e12)
    report("pump_noise_average_1mhz_pa", np.sqrt(averaged[at_1mhz]) * 1e12)
    report("pfd_noise_1mhz_pa", np.sqrt(pfd_current[at_1mhz]) * 1e12)
    report("bias_noise_1mhz_pa", np.sqrt(bias_psd[at_1mhz]) * 1e12)

    # oscillator phase noise, estimate from kicks and .noise over the cycle
    noise = blocks.oscillator_noise(code, vlock, vdd, library)
    report("osc_noise_1mhz_dbc", noise["dbc"][at_1mhz])
    report("osc_noise_tail_1mhz_dbc", noise["tail_dbc"][at_1mhz])
    report("osc_sensitivity_rms_grad_per_c", noise["sensitivity_rms"] / 1e9)
    report("osc_tail_mhz_per_ma", noise["tail_hz_per_a"] / 1e9)

    # relock inputs
    start, rate = blocks.oscillator_start(code, vlock, vdd, library, env["temp"])
    report("osc_start_ns", start * 1e9)
    settle = release.frequency_settle(code, vlock)
    report("osc_settle_ns", settle * 1e9)
    pump_start = pump.pump_start(vdd)
    report("pump_start_ns", pump_start * 1e9)
    kept_error = dict(standby.figures(vdd, env["temp"], with_kick=False))["kept_error_mv"] * 1e-3
    report("kept_error_mv", kept_error * 1e3)
    # first feedback edge against the PFD's reference after the retimed
    # release, top level with the PFD held, its ends over every reference phase
    start_low, start_high, _ = release.first_edge_range(code, vlock)
    start_error = max(abs(start_low), abs(start_high))
    report("start_error_low_ps", start_low * 1e12)
    report("start_error_high_ps", start_high * 1e12)
    report("start_error_ps", start_error * 1e12)

    found = {
        "corner": env["name"],
        "temperature_c": env["temp"],
        "vdd": vdd,
        "reference_hz": control.REFERENCE_HZ,
        "ratio": control.RATIO,
        "r_ohm": resistance,
        "c1_f": capacitance,
        "pfd_reset_s": pulse,
        "latency_s": divider_delay + pfd_delay,
        "static_phase_s": static,
        "control": response,
        "operating_points": points,
        "noise": {
            "pump_a2_per_hz": blocks.pairs(grid, pump_psd),
            "bias_a2_per_hz": blocks.pairs(grid, bias_psd),
            "reference_s2_per_hz": blocks.pairs(grid, reference),
            "feedback_s2_per_hz": blocks.pairs(grid, feedback),
            "divider_s2_per_hz": blocks.pairs(grid, divider),
            "buffer_s2_per_hz": blocks.pairs(grid, buffer),
            "oscillator_dbc_per_hz": blocks.pairs(grid, noise["dbc"]),
        },
        "relock": {
            "start_error_s": start_error,
            "start_range_s": [start_low, start_high],
            "vctrl_error_v": kept_error,
            "oscillator_start_s": start,
            "oscillator_settle_s": settle,
            "pump_start_s": pump_start,
        },
        "settling": {"band_s": SETTLING_BAND},
        "run": RUN % env["name"],
        "stand_ins": STAND_INS,
    }
    return found


def loop_parameters(env, resistance, capacitance, pulse, divider_delay, pfd_delay, points, static, response):
    """The loop-only parameter set (albiq.model.check with loop_only)."""
    return {
        "corner": env["name"],
        "temperature_c": env["temp"],
        "vdd": env["vdd"],
        "reference_hz": control.REFERENCE_HZ,
        "ratio": control.RATIO,
        "r_ohm": resistance,
        "c1_f": capacitance,
        "pfd_reset_s": pulse,
        "latency_s": divider_delay + pfd_delay,
        "static_phase_s": static,
        "control": response,
        "operating_points": points,
        "settling": {"band_s": SETTLING_BAND},
        "run": RUN % env["name"],
    }


def main():
    started = time.monotonic()
    env = spice.corner()
    measured = parameters()
    path = env["dir"] / "model_parameters.json"
    path.write_text(json.dumps(measured, indent=2) + "\n")
    print("parameters written to %s" % path)
    spice.figure("measure_cpu_s", cpu_seconds())
    print("measurements took %.0f s of wall time" % (time.monotonic() - started))

    # loop model
    try:
        from albiq import model
    except ImportError as error:
        raise SystemExit("model: the loop model is not there yet (%s); parameters are in %s" % (error, path))
    results = model.run(path)
    missing = [name for name in MODEL_FIGURES if name not in results]
    if missing:
        raise SystemExit("model: run() gave no %s" % ", ".join(missing))
    for name, value in sorted(results.items()):
        spice.figure(name, value)
    spice.figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, oscillator.OscillatorError,
            blocks.BlockError, pump.PumpError, pfd.PfdError, release.ReleaseError) as error:
        raise SystemExit("model: %s" % error)
