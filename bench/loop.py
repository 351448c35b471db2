# ----------------------------------------------------------------------------
# loop.py : settling run, ten transistor cycles and the model
# ----------------------------------------------------------------------------
import resource

import numpy as np

from albiq import measure, oscillator, release, spice, stimulus, toplevel
from bench.behavioural import fitted

TARGET_HZ = 2.0e9
RATIO = 20
GRID = np.round(np.arange(0.35, 1.351, 0.1), 3)
LOCAL_STEP = 0.025             # points each side of the lock voltage
START_ERROR = 100e-12
CYCLES = 10
FB_OHMS = 1000                 # fbdiv's output stage
SOURCE_DELAY = 1.0e-9
TEN_VECTORS = ["v(ref)", "v(fb)", "v(i)", "v(xdut.ri)", "v(xdut.clk)", "v(xdut.pfd_hold)"]
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"]
RULE = toplevel.SettleRule(least=130, chunk=10, limit=300, window=20, tolerance=1e-12)

# The ten cycles start matched to the oscillator, so the tank's frequency
# shift with the simulator's step (about 0.3% between 10 ps and the 17.5 ps
# mean step here) is measured into the reference. Against steps held at
# 10 ps, the late correction moved by 1.3 ps and the latency by 2.4 ps (tt).
TEN_STEP = 20e-12

# The settling run's transistors switch only around the edge pairs, so the
# step is paced near 10 ps within about 1 ns of each reference edge and is
# the simulator's own, up to 200 ps, in between. Against a run at 5 ps
# throughout, its phase record is within 0.35 ps, where one at 10 ps
# throughout was within 0.78 ps and took 3.5 times as long (tt, 1.2 us).
SETTLE_STEP = 200e-12
SETTLE_GATE = "pow(0.5 + 0.5 * cos(%.9g * (time - %.12e)), 32)"


class LoopError(RuntimeError):
    pass


# ---------------------------------------------------------------- tuning table
def tuning_table(code, name="loop_table"):
    """Frequency of one code over the pump's range, with two points beside
    the lock voltage, and the rising stretch that holds 2.0 GHz."""
    points = {float(v): oscillator.frequency(code, v, "%s_%03d" % (name, round(v * 1000)))
              for v in GRID}
    vctrl = np.array(sorted(points))
    frequency = np.array([points[v] for v in vctrl])
    vctrl, frequency = rising_stretch(vctrl, frequency, TARGET_HZ)
    centre = fitted.lock_voltage(vctrl, frequency, TARGET_HZ)
    for v in (centre - LOCAL_STEP, centre + LOCAL_STEP):
        v = float(np.round(v, 4))
        if vctrl[0] < v < vctrl[-1] and v not in points:
            points[v] = oscillator.frequency(code, v, "%s_%04d" % (name, round(v * 10000)))
    vctrl = np.array(sorted(points))
    frequency = np.array([points[v] for v in vctrl])
    return rising_stretch(vctrl, frequency, TARGET_HZ)


def rising_stretch(vctrl, frequency, target):
    """The longest run of points around target over which frequency rises."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size != frequency.size or vctrl.size < 2:
        raise LoopError("tuning table needs two points or more")
    crossing = np.nonzero((frequency[:-1] <= target) & (frequency[1:] >= target))[0]
    if crossing.size < 1:
        raise LoopError("no rising segment of the tuning table holds %.4g Hz" % target)
    low = high = int(crossing[0])
    while low > 0 and frequency[low - 1] < frequency[low]:
        low -= 1
    while high + 1 < frequency.size and frequency[high + 1] > frequency[high]:
        high += 1
    return vctrl[low:high + 1], frequency[low:high + 1]


# ---------------------------------------------------------------- ten transistor cycles
def ten_cycle_body(code, vctrl, vdd):
    levels = toplevel.static_levels(code)
    released = toplevel.let_go(SOURCE_DELAY)
    levels["div_rst"] = toplevel.falling(vdd, released)
    levels["pfd_rst"] = toplevel.falling(vdd, released)
    lines = toplevel.device_lines(vdd, vctrl)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += toplevel.logic_lines(levels, vdd)
    lines += [".save %s" % " ".join(TEN_VECTORS),
              ".tran %.3e %.6e 0 %.3e" % (toplevel.STEP, 250e-9, TEN_STEP)]
    return "\n".join(lines)


def ten_cycles(name, code, vctrl, start_error, fbdiv_delay):
    """Phase errors of the first edge pair and ten more, and the waves."""
    vdd = spice.corner()["vdd"]
    settle = (CYCLES + 0.5) * toplevel.REFERENCE_PERIOD
    waves = toplevel.run_placed(name, ten_cycle_body(code, vctrl, vdd), TEN_VECTORS, settle,
                                SOURCE_DELAY, fbdiv_delay, start_error, match_reference=True)
    half = vdd / 2
    time = waves["time"]
    pfd_release = measure.crossings(time, waves["v(xdut.pfd_hold)"], half, "fall")
    if pfd_release.size != 1:
        raise LoopError("%s: %d PFD releases" % (name, pfd_release.size))
    reference, feedback, errors = toplevel.phase_record(time, waves["v(ref)"], waves["v(fb)"],
                                                        pfd_release[0], half)
    if errors.size < CYCLES + 1:
        raise LoopError("%s: only %d edge pairs" % (name, errors.size))
    early_reference = measure.crossings(time, waves["v(ref)"], half, "rise")
    buffer = buffer_delay(early_reference[early_reference < pfd_release[0]])
    return reference, feedback, errors, waves, buffer


def buffer_delay(reference):
    """Reference buffer delay from the last edge of the unmoved source."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 1:
        raise LoopError("no reference edge ahead of the PFD release")
    period = toplevel.REFERENCE_PERIOD
    index = np.round((reference[-1] - SOURCE_DELAY) / period)
    delay = reference[-1] - (SOURCE_DELAY + index * period + toplevel.REFERENCE_EDGE / 2)
    if not 0 < delay < period / 4:
        raise LoopError("reference buffer delay %.4g s is out of range" % delay)
    return float(delay)


def correction(errors, cycles=CYCLES):
    """Phase error removed over cycles, positive when it shrank toward zero."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1 or not np.all(np.isfinite(errors[:cycles + 1])):
        raise LoopError("fewer than %d finite phase errors" % (cycles + 1))
    if errors[0] == 0:
        raise LoopError("a start with no phase error has no right sign")
    return float(np.sign(errors[0]) * (errors[0] - errors[cycles]))


def cycles_per_feedback(clock_rises, feedback_rises):
    """Clock rises per feedback period, over the whole feedback periods given."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    feedback_rises = np.asarray(feedback_rises, dtype=float)
    if feedback_rises.size < 2:
        raise LoopError("fewer than two feedback edges")
    inside = (clock_rises > feedback_rises[0]) & (clock_rises <= feedback_rises[-1])
    return float(np.count_nonzero(inside)) / (feedback_rises.size - 1)


def worst_ratio(ratios, nominal=RATIO):
    """The ratio furthest from nominal."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 1 or not np.all(np.isfinite(ratios)):
        raise LoopError("no finite divide ratio")
    return float(ratios[np.argmax(np.abs(ratios - nominal))])


def edge_delay(launch, output):
    """Mean delay from each output edge back to the launch edge before it."""
    launch = np.asarray(launch, dtype=float)
    output = np.asarray(output, dtype=float)
    delays = []
    for edge in output:
        before = launch[launch < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise LoopError("fewer than two output edges with a launch edge before them")
    return float(np.mean(delays))


def divider_latency(waves, level, start):
    """clk fall to ring output, ring output to I, and I to feedback, summed."""
    time = waves["time"]

    def edges(vector, direction="rise"):
        return measure.edges_after(measure.crossings(time, waves[vector], level, direction), start)

    ring = edge_delay(edges("v(xdut.clk)", "fall"), edges("v(xdut.ri)"))
    buffer = edge_delay(edges("v(xdut.ri)"), edges("v(i)"))
    divider = edge_delay(edges("v(i)"), edges("v(fb)"))
    return ring + buffer + divider


# ---------------------------------------------------------------- settling run
def settle_body(block, vdd, vctrl, phase, pfd_release, stop, step=SETTLE_STEP, vectors=SETTLE_VECTORS):
    """Transistor refbuf, PFD, pump, filter and bias around the fitted block."""
    high = toplevel.REFERENCE_PERIOD / 2 - toplevel.REFERENCE_EDGE
    first_reference = pfd_release + toplevel.REFERENCE_PERIOD / 2
    gate = SETTLE_GATE % (2 * np.pi / toplevel.REFERENCE_PERIOD, first_reference)
    return "\n".join([block] + toplevel.pacing_lines(gate) + [
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "* logic outputs through their own output resistance",
        "Vl_bias_en l_bias_en 0 %g" % vdd,
        "Rl_bias_en l_bias_en bias_en %d" % toplevel.LOGIC_OHMS,
        "Vl_cp_en   l_cp_en   0 %g" % vdd,
        "Rl_cp_en   l_cp_en   cp_en %d" % toplevel.LOGIC_OHMS,
        "Vl_preset  l_preset  0 0",
        "Rl_preset  l_preset  preset %d" % toplevel.LOGIC_OHMS,
        "Vl_pfd_rst l_pfd_rst 0 %s" % toplevel.falling(vdd, pfd_release),
        "Rl_pfd_rst l_pfd_rst pfd_rst %d" % toplevel.LOGIC_OHMS,
        "* reference through its 50 ohm source and the transistor buffer",
        "Vref ref_src 0 pulse(0 %g %.12e %.4e %.4e %.12e %.12e)"
        % (vdd, SOURCE_DELAY, toplevel.REFERENCE_EDGE, toplevel.REFERENCE_EDGE, high,
           toplevel.REFERENCE_PERIOD),
        "Rref ref_src ref_in %d" % toplevel.REFERENCE_OHMS,
        "Xrefbuf ref_in ref vdd vss  refbuf",
        "Cw_ref  ref 0 25f  $ wire, estimate: refbuf to pfd and retimer",
        "* bias, outputs without a consumer into diode loads",
        "Xbias bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss  bias",
        "Xload_vco  ibias_vco  ibias_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "* phase detector, pump and filter",
        "Xpfd ref fb pfd_rst up upb dn dnb early late vdd vss  pfd",
        "Cw_early early 0 5f  $ wire, estimate: logic input",
        "Cw_late  late  0 5f  $ wire, estimate: logic input",
        "Xcp  up upb dn dnb ibias_cp vctrl preset tap cp_en vdd vss  cp",
        "Vtap tap 0 %.5f  $ kept voltage of the preset path, the start voltage" % vctrl,
        "Xlf  vctrl vss  lf",
        "Cw_vctrl vctrl 0 30f  $ wire, estimate: pump, filter and varactors",
        "Cw_up  up  0 5f  $ wire, estimate",
        "Cw_upb upb 0 5f  $ wire, estimate",
        "Cw_dn  dn  0 5f  $ wire, estimate",
        "Cw_dnb dnb 0 5f  $ wire, estimate",
        "* behavioural oscillator and dividers",
        "Xfit vctrl fb_drive vdd vss  bfitted",
        "Rfb  fb_drive fb %d  $ fbdiv output stage" % FB_OHMS,
        "Cw_fb fb 0 20f  $ wire, estimate: fbdiv to pfd and logic",
        ".ic v(vctrl)=%.5f v(xlf.zero)=%.5f v(xfit.phase)=%.9f" % (vctrl, vctrl, phase),
        ".save %s" % " ".join(vectors),
        ".tran %.3e %.6e 0 %.3e" % (toplevel.STEP, stop, step),
    ])


def settle_commands(first_source, rule=RULE, vdd=None):
    """Run to the first edge pair, then on by the settling rule."""
    vdd = spice.corner()["vdd"] if vdd is None else vdd
    return ["stop when time > %.12e" % first_source,
            "run",
            "let source_edge = %.12e" % first_source] + rule.lines(vdd / 2)


def settling_run(table, latency, capacitance, buffer_delay, control):
    """Behavioural oscillator and dividers, first feedback edge START_ERROR late.

    A short probe finds where the first feedback edge lands behind its
    source resistance and the PFD's input, and the start phase is moved by
    that before the whole run, which goes on until RULE is met.
    """
    env = spice.corner()
    vdd = env["vdd"]
    vctrl, frequency = table
    vlock = fitted.lock_voltage(vctrl, frequency, TARGET_HZ)
    block = fitted.subcircuit(env["name"], vctrl, frequency, latency, capacitance, control)
    first_source = SOURCE_DELAY + toplevel.REFERENCE_PERIOD
    first_reference = first_source + toplevel.REFERENCE_EDGE / 2 + buffer_delay
    phase = fitted.start_phase(first_reference + START_ERROR, TARGET_HZ, latency)
    pfd_release = first_reference - toplevel.REFERENCE_PERIOD / 2

    probe = spice.run("loop_settle_probe", settle_body(block, vdd, vlock, phase, pfd_release,
                                                        first_reference + toplevel.REFERENCE_PERIOD + 1e-9),
                      SETTLE_VECTORS)
    _, _, errors = toplevel.phase_record(probe["time"], probe["v(ref)"], probe["v(fb)"],
                                         pfd_release, vdd / 2)
    phase += (errors[0] - START_ERROR) * TARGET_HZ

    stop = first_source + (RULE.limit + 1) * toplevel.REFERENCE_PERIOD
    waves = spice.run("loop_settle", settle_body(block, vdd, vlock, phase, pfd_release, stop),
                      SETTLE_VECTORS, commands=settle_commands(first_source, RULE, vdd))
    reference, feedback, errors = toplevel.phase_record(
        waves["time"], waves["v(ref)"], waves["v(fb)"], pfd_release, vdd / 2)
    return vlock, reference, feedback, errors, waves


def settled_record(errors, rule=RULE):
    """The rule's settling check on a whole record; raises unless it holds."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < rule.least + 1:
        raise LoopError("only %d edge pairs, %d needed" % (errors.size, rule.least + 1))
    movement = toplevel.settle_movement(errors, rule.window, rule.chunk)
    if abs(movement) >= rule.tolerance:
        raise LoopError("the phase still moves %.3g ps in %d cycles after %d cycles"
                        % (movement * 1e12, rule.chunk, errors.size - 1))
    return movement


def start_vctrl_error(waves, reference, window=RULE.window, vector="v(vctrl)"):
    """vctrl at the first edge pair less its mean over the settled window.

    The run's own settled vctrl is taken, not the tuning table's lock
    voltage, since the fitted oscillator meets 2.0 GHz a little away from
    the table's point (0.07 mV at ss, 3 ppm), and that offset is a
    frequency error the run acquires.
    """
    if len(reference) < window + 1:
        raise LoopError("only %d edge pairs for a settled window of %d" % (len(reference), window))
    time = waves["time"]
    settled = measure.mean_over(time, waves[vector], reference[-window - 1], reference[-1])
    return float(np.interp(reference[0], time, waves[vector])) - settled


# ---------------------------------------------------------------- PFD timing
def reset_overlap(waves, references, feedbacks, level, up="v(xdut.up)", down="v(xdut.dn)"):
    """Mean time up and dn are high together after each edge pair given."""
    from bench import pfd

    time = waves["time"]
    overlaps = []
    for reference, feedback in zip(references, feedbacks):
        up_width, up_rise = pfd.pulse_after(time, waves[up], level, reference - 0.5e-9, reference + 2e-9)
        dn_width, dn_rise = pfd.pulse_after(time, waves[down], level, feedback - 0.5e-9, feedback + 2e-9)
        overlaps.append(pfd.overlap(up_rise, up_width, dn_rise, dn_width))
    if not overlaps:
        raise LoopError("no edge pair for the reset overlap")
    overlaps = np.array(overlaps)
    if not np.all(overlaps > 0):
        raise LoopError("up and dn do not overlap after every edge pair")
    return float(np.mean(overlaps))


# ---------------------------------------------------------------- model
POINT_COUNT = 5                # the model's least number of operating points
START_PASSES = 2               # refinements of the model's start


def table_points(vctrl, frequency, vlock, c2, levels, up, down, count=POINT_COUNT):
    """Operating points at the midpoints of the table's steps nearest vlock.

    Each point's gain is its step's slope and its pump currents are read at
    its vctrl. C2 is the one measured at the lock voltage, because the
    comparison takes the loop at the lock voltage alone.
    """
    vctrl, frequency = fitted.checked_table(vctrl, frequency)
    middles = 0.5 * (vctrl[1:] + vctrl[:-1])
    gains = np.diff(frequency) / np.diff(vctrl)
    if middles.size < count:
        raise LoopError("the table has %d steps, %d needed" % (middles.size, count))
    chosen = np.sort(np.argsort(np.abs(middles - vlock), kind="stable")[:count])
    if not middles[chosen[0]] <= vlock <= middles[chosen[-1]]:
        raise LoopError("the table's steps do not surround %.4f V" % vlock)
    levels = np.asarray(levels, dtype=float)
    if middles[chosen].min() < levels.min() or middles[chosen].max() > levels.max():
        raise LoopError("pump currents do not cover the points")
    return [{"vctrl_v": float(middles[k]), "gain_hz_per_v": float(gains[k]), "c2_f": float(c2),
             "icp_up_a": float(np.interp(middles[k], levels, up)),
             "icp_dn_a": float(np.interp(middles[k], levels, down))} for k in chosen]


def loop_parameters(table, capacitance, response, divider_delay, pfd_delay, reset, label="loop"):
    """The model's loop-only parameters at the lock voltage, checked.

    The pump's held currents and its charge a second of phase error come
    from the pump bench's runs, its charge curve and answer to a train of
    pulses from this bench's stand-in deck, and the vctrl node's load beside
    the oscillator from the model bench's, each at the lock voltage only.
    The oscillator's table, load and control response, the latency and the
    reset overlap are the caller's own.
    """
    from albiq import blocks, model
    from bench import model as model_bench
    from bench import pump

    env = spice.corner()
    vdd = env["vdd"]
    vctrl, frequency = table
    vlock = fitted.lock_voltage(vctrl, frequency, TARGET_HZ)

    levels, up, down = pump.pump_current(vdd)
    held_up, held_down = float(np.interp(vlock, levels, up)), float(np.interp(vlock, levels, down))
    transfer = pump.phase_transfer(vdd, vlock, label)
    pulse_ratio = transfer["gain_a"] / (0.5 * (held_up + held_down))
    node = blocks.vctrl_node_load(vlock, vdd)
    resistance, c1 = blocks.loop_filter(vlock)
    points = table_points(vctrl, frequency, vlock, capacitance + node, levels,
                          np.asarray(up) * pulse_ratio, np.asarray(down) * pulse_ratio)
    static = transfer["static_s"] - model.mismatch_phase_s(held_up * pulse_ratio, held_down * pulse_ratio, reset)
    found = model_bench.loop_parameters(env, resistance, c1, reset, divider_delay, pfd_delay, points, static,
                                        {"ratio": response[0], "tau_s": response[1]})
    c2 = capacitance + node
    curve, shift = pump_curve(capacitance, vlock, c1, c2, label)
    found["pump_charge_curve"] = {"offset_s": [float(value - static) for value in curve[0]],
                                  "charge_c": [float(value) for value in curve[1]]}
    offsets = pulse_train(model.check(found, loop_only=True), vlock)
    answer = pump_answer(capacitance, vlock, c1, c2, curve, shift, offsets, label)
    for name, value in (("pulse_ratio", pulse_ratio), ("c2_node_pf", node * 1e12),
                        ("r_kohm", resistance / 1e3), ("c1_pf", c1 * 1e12),
                        ("static_beyond_mismatch_ps", static * 1e12),
                        ("curve_zero_ps", pump.curve_zero(curve) * 1e12),
                        ("curve_gain_50ps_pct", 100 * curve_gain(curve, 50e-12) / transfer["gain_a"]),
                        ("pulse_answer_first_ua_per_pc", answer[0] * 1e-6),
                        ("pulse_answer_peak_ua_per_pc", answer[np.argmax(np.abs(answer))] * 1e-6),
                        ("pulse_answer_end_ua_per_pc", answer[-1] * 1e-6)):
        spice.figure("model_%s" % name, value)
    found["pump_pulse_answer"] = {"current_a_per_c": [float(value) for value in answer]}
    return model.check(found, loop_only=True)


# ---------------------------------------------------------------- pump's answer
# The pump's charge curve and its answer to a train of pulses are measured
# on the settling run's own deck, with the oscillator replaced by its
# measured vctrl load and fb by a source behind the same output stage. The
# pump bench's front end drives the PFD's pins otherwise. On the schematic at
# ss, against the loop bench's settling run of the scaled filter, that front
# end with the real filter balanced 29 ps of fb earlier at the pins, and this
# deck within 1.4 ps of the run's settled phase.
FB_EDGE = 50e-12               # the fitted block's fb edge, a tenth of an oscillator cycle
PROBE_EDGES = 3


def stand_in(capacitance, rises, vdd):
    """The fitted block's place taken by its vctrl load and an fb source."""
    return "\n".join([
        ".subckt bfitted vctrl fb vdd vss",
        "Cvaractor vctrl vss %.6g  $ measured vctrl load of the oscillator" % capacitance,
        "Rphase phase vss 1e9  $ holds the start phase node that the deck's .ic names",
        "Vfb fb vss %s" % stimulus.clock_pwl(np.asarray(rises) - FB_EDGE / 2, vdd,
                                             0.4 * toplevel.REFERENCE_PERIOD, FB_EDGE),
        ".ends bfitted",
    ])


def pump_run(capacitance, vctrl, c1, c2, train, shift, name, count=None):
    """(window charges, pin offsets) of one run of the stand-in deck, fb
    shift behind the reference source and train added from window
    PULSE_BEFORE on."""
    from bench import pump

    env = spice.corner()
    vdd = env["vdd"]
    count = pump.PULSE_BEFORE + pump.PULSE_CYCLES + 2 if count is None else count
    period = toplevel.REFERENCE_PERIOD
    first_source = SOURCE_DELAY + period
    sources = first_source + toplevel.REFERENCE_EDGE / 2 + period * np.arange(count)
    rises = sources + shift
    train = np.asarray(train, dtype=float)[:max(0, count - pump.PULSE_BEFORE)]
    rises[pump.PULSE_BEFORE:pump.PULSE_BEFORE + train.size] += train
    pfd_release = sources[0] - period / 2
    stop = sources[-1] + period / 2
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlf.zero)"]
    body = settle_body(stand_in(capacitance, rises, vdd), vdd, vctrl, 0.0, pfd_release, stop, vectors=vectors)
    waves = spice.run(name, body, vectors)
    return (pump.window_charges(vdd, waves, count, c1, c2, start=pfd_release),
            pump.pin_offsets(vdd, waves, count, start=pfd_release))


def pump_curve(capacitance, vctrl, c1, c2, label):
    """The pump's charge curve at the pins, and the fb source shift that
    puts fb at its zero.

    A short probe finds the shift that lines the pins up, and the curve's
    train is run about it, late and early.
    """
    from bench import pump

    _, pins = pump_run(capacitance, vctrl, c1, c2, [], 0.0, "%s_pump_probe" % label, PROBE_EDGES)
    shift = -float(np.mean(pins))
    train, pulses = pump.curve_train()
    late = pump_run(capacitance, vctrl, c1, c2, train, shift, "%s_pump_curve_late" % label)
    early = pump_run(capacitance, vctrl, c1, c2, -train, shift, "%s_pump_curve_early" % label)
    curve = pump.curve_points(late, early, pulses)
    rest = 0.5 * (np.mean(late[1][:pulses[0]]) + np.mean(early[1][:pulses[0]]))
    return curve, shift + pump.curve_zero(curve) - rest


def pump_answer(capacitance, vctrl, c1, c2, curve, shift, offsets, label):
    """The pump's answer to a train of offsets about the curve's zero."""
    from bench import pump

    late = pump_run(capacitance, vctrl, c1, c2, offsets, shift, "%s_pump_train_late" % label)
    early = pump_run(capacitance, vctrl, c1, c2, -np.asarray(offsets), shift, "%s_pump_train_early" % label)
    return pump.train_answer(curve, offsets, late[0], early[0])


def curve_gain(curve, offset):
    """Odd part of the charge curve about its zero at offset, per second of offset."""
    from bench import pump

    zero = pump.curve_zero(curve)
    charges = pump.curve_charge(curve, [zero + offset, zero - offset])
    return float(0.5 * (charges[0] - charges[1]) / offset)


def pulse_train(parameters, vctrl, start=START_ERROR, cycles=None):
    """fb offsets from the zero-current offset, one a cycle, that the model
    with its charge curve but without the pump's answer gives after a start
    error of start.

    The pump's answer is measured along the loop's own path, since it is not
    linear in the offset, and the model's path is taken so that nothing is
    drawn from the settling run.
    """
    from albiq import model
    from bench import pump

    cycles = pump.PULSE_CYCLES if cycles is None else cycles
    loop = model.loop_at(model.Parameters(dict(parameters, pulse_answer=())), vctrl)
    settled = model.settled_phase(loop)
    _, errors = model.step_response(loop, settled + start, 0.0, cycles)
    return errors - settled


def model_comparison(parameters, errors, vctrl, frequency_ppm=0.0):
    """The model's settling time and overshoot from the run's own start, and
    the run's, each by the model's definitions on a record as long as the
    run's, with their errors in %.

    The model starts as far from its own settled phase as the run starts
    from its, since the two settled phases differ (the pump bench holds
    vctrl) and a longer step takes longer to enter the band. The start's
    frequency error enters the model as a vctrl error of f_err / Kvco at the
    lock point.
    """
    from albiq import model

    errors = np.asarray(errors, dtype=float)
    period = 1.0 / parameters["reference_hz"]
    times = period * np.arange(errors.size)
    loop = model.loop_at(parameters, vctrl)
    vctrl_error = frequency_ppm * 1e-6 * loop.oscillator_hz / loop.gain_hz_per_v
    # Each record's final phase is its last edges' mean, which a short
    # record takes before the tail has quite gone, so the start is refined
    # against the model's own final phase of the same length.
    step = errors[0] - model.final_error(errors)
    start = step + model.settled_phase(loop, vctrl_error)
    for _ in range(START_PASSES):
        model_times, predicted = model.step_response(loop, start, vctrl_error, errors.size)
        start += step - (start - model.final_error(predicted))
    model_times, predicted = model.step_response(loop, start, vctrl_error, errors.size)
    band = parameters["band_s"]
    figures = {
        "model_vctrl_error_mv": vctrl_error * 1e3,
        "model_start_ps": start * 1e12,
        "model_settled_phase_ps": model.final_error(predicted) * 1e12,
        "run_settling_ns": model.settling_time(times, errors, band) * 1e9,
        "model_settling_ns": model.settling_time(model_times, predicted, band) * 1e9,
        "run_overshoot_pct": model.overshoot_pct(errors),
        "model_overshoot_pct": model.overshoot_pct(predicted),
    }
    figures["settling_error_pct"] = percent_error(figures["model_settling_ns"], figures["run_settling_ns"])
    figures["overshoot_error_pct"] = percent_error(figures["model_overshoot_pct"], figures["run_overshoot_pct"])
    return figures


def percent_error(model_value, run_value):
    """100 (model - run) / run."""
    if not (np.isfinite(model_value) and np.isfinite(run_value)) or run_value == 0:
        raise LoopError("no percent error against a run value of %r" % run_value)
    return float(100.0 * (model_value - run_value) / run_value)


def report_model(compare, *arguments):
    """Print the model's figures, or say plainly why they are missing.

    A record on which a settling time can't be found has none to compare,
    so the two error figures are left out and their rows fail as not
    measured, while the run's own figures still count.
    """
    from albiq.model import ModelError

    try:
        figures = compare(*arguments)
    except ModelError as error:
        print("model: %s, so settling_error_pct and overshoot_error_pct are not printed" % error,
              flush=True)
        return
    for name, value in figures.items():
        spice.figure(name, value)


# ---------------------------------------------------------------- bench
def main():
    env = spice.corner()
    half = env["vdd"] / 2

    # searched code, its tuning table and vctrl load
    preset = toplevel.preset_voltage()
    code, _ = oscillator.nearest_code(TARGET_HZ, preset)
    table = tuning_table(code)
    vlock = fitted.lock_voltage(*table, TARGET_HZ)
    capacitance = oscillator.vctrl_capacitance(code, vlock, "loop_cvctrl")
    spice.figure("bank_code", code)
    spice.figure("vctrl_lock_v", vlock)
    spice.figure("kvco_mhz_per_v", fitted.local_gain(*table, vlock) / 1e6)
    spice.figure("cvctrl_pf", capacitance * 1e12)
    _, control_ratio, control_tau = oscillator.control_response(code, vlock, "loop_control")
    spice.figure("control_ratio", control_ratio)
    spice.figure("control_tau_ns", control_tau * 1e9)

    # Ten transistor cycles, late and early, from the preset voltage with
    # the reference matched to the oscillator there, so each starts in lock.
    fbdiv_delay = release.fbdiv_delay("loop_fbdiv")
    ratios = []
    for label, sign in (("late", 1), ("early", -1)):
        reference, feedback, errors, waves, buffer = ten_cycles("loop_%s" % label, code, preset,
                                                                sign * START_ERROR, fbdiv_delay)
        clock = measure.crossings(waves["time"], waves["v(xdut.clk)"], half, "rise")
        ratios.append(cycles_per_feedback(clock, feedback[:CYCLES + 1]))
        spice.figure("%s_start_ps" % label, errors[0] * 1e12)
        spice.figure("%s_correction_ps" % label, correction(errors) * 1e12)
        spice.figure("%s_reference_mhz" % label, 1e-6 / np.mean(np.diff(reference[:CYCLES + 1])))
    spice.figure("divide_ratio", worst_ratio(ratios))

    # settling run on the fitted block, until it has settled
    latency = divider_latency(waves, half, reference[0])
    vlock, reference, feedback, errors, waves = settling_run(table, latency, capacitance, buffer,
                                                            (control_ratio, control_tau))
    movement = settled_record(errors)
    vctrl_error = start_vctrl_error(waves, reference)
    frequency_ppm = fitted.local_gain(*table, vlock) * vctrl_error / TARGET_HZ * 1e6
    spice.figure("latency_ns", latency * 1e9)
    spice.figure("settle_start_ps", errors[0] * 1e12)
    spice.figure("settle_start_freq_error_ppm", frequency_ppm)
    spice.figure("settle_cycles", errors.size - 1)
    spice.figure("settle_movement_ps", movement * 1e12)
    spice.figure("settle_static_phase_ps", np.mean(errors[-RULE.window:]) * 1e12)
    # The rows' text gives ten cycles; twenty can only give a larger figure.
    spice.figure("settle_wander_ps", measure.wander(errors, RULE.window) * 1e12)
    spice.figure("settle_freq_error_ppm",
                 measure.frequency_error_ppm(feedback, toplevel.REFERENCE_HZ, RULE.window))
    np.savetxt(env["dir"] / "loop_settle_phase.csv", np.column_stack([feedback, errors]),
               delimiter=",", header="fb_edge_s,phase_error_s", comments="")

    # model against the settling run, with the PFD's timing from that run
    fed = feedback[-RULE.window:]
    pfd_delay = edge_delay(fed, measure.edges_after(measure.crossings(waves["time"], waves["v(dn)"], half,
                                                                      "rise"), fed[0]))
    reset = reset_overlap(waves, reference[-RULE.window:], fed, half, "v(up)", "v(dn)")
    spice.figure("latency_pfd_ps", pfd_delay * 1e12)
    spice.figure("reset_pulse_ps", reset * 1e12)
    parameters = loop_parameters(table, capacitance, (control_ratio, control_tau), latency, pfd_delay, reset)
    report_model(model_comparison, parameters, errors, vlock, frequency_ppm)
    spice.figure("cpu_s", cpu_seconds())


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
