# ----------------------------------------------------------------------------
# lock.py : whole transistor loop from preset codes and voltages
# ----------------------------------------------------------------------------
import re
import resource

import numpy as np

from albiq import control, measure, oscillator, release, spice, toplevel
from bench import logic, loop
from bench.behavioural import fitted

TARGET_HZ = 2.0e9
START_ERROR = 100e-12          # feedback late at the first edge pair
SOURCE_DELAY = 1.0e-9
MODEL_CORNER = "tt"
RESET_NS = 41                  # rst_n low, from the logic's smoke run
CTRL_START = 0x19              # enable, bank_override, trim_override
PACE_SETTLE = 1e-9             # steps are paced near 10 ps this long after the dividers' release
LOGIC_LOADS = ["locked"] + ["prdata%d" % bit for bit in range(8)]
RESET_HIGH = ["div_rst", "pfd_rst"]

# The run stops once the mean of its last 20 errors has moved by less than
# 1 ps over 100 ns and the logic's flag is high, but not before 130 cycles
# (three time constants of the closed loop's slow tail, about 430 ns). A
# run that reaches 300 cycles first fails.
RULE = toplevel.SettleRule(least=130, chunk=10, limit=300, window=20, tolerance=1e-12, flag="v(locked)")

# The logic's bias wait is shortened for this bench alone (the product keeps
# 100 cycles): 500 ns covers the bias start-up, 0.39 us at tt and ss in the
# bias bench. The oscillator and pump waits stay as in the product.
COSIM_WAITS = {"BIAS_WAIT_CYCLES": 50}

# Once the dividers are let go the step is paced near 10 ps, the step of the
# tuning runs: trapezoidal integration slows an LC tank by (w h)^2 / 12,
# 0.13% at 10 ps, so the simulator's own steps (a mean of 18 to 31 ps before
# the release at ff and ss) would move the oscillator by 0.3 to 1% against
# the bank code's tables. Until then nothing is measured, and the steps are
# the simulator's own up to 1 ns.
MAX_STEP = 1e-9
PACE_GATE = "1 - V(xdut.div_hold) / %g"

VECTORS = ["v(ref)", "v(fb)", "v(xdut.vctrl)", "v(xdut.pfd_hold)", "v(xdut.div_hold)", "i(vdd)", "v(locked)",
           "v(xdut.clk)", "v(xdut.ri)", "v(i)", "v(tank_p)", "v(tank_n)", "v(xdut.up)", "v(xdut.dn)"]


class LockError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def cosim_lines(logic, library, vdd):
    """Bridges and albiq_ctrl as the logic bench gives them, with each output
    that drives an IP pin taken through its own output resistance.

    Until the logic's first evaluation the output bridges give the logic's
    reset levels (div_rst and pfd_rst high, every other output low) instead
    of half the supply, so the start holds no enable at mid-rail.
    """
    block = logic.cosim_block(str(library), "%g" % vdd).splitlines()
    outputs = list(logic.COSIM_OUTPUTS)
    driven = [name for name in outputs if name in toplevel.LOGIC_OUTPUTS]
    if sorted(driven) != sorted(toplevel.LOGIC_OUTPUTS):
        raise LockError("the logic's outputs do not match the top level's pins")
    expected = ["Aalbiq_out [%s]" % " ".join(name + "_d" for name in outputs),
                "+ [%s] albiq_dac" % " ".join(outputs)]
    models = [index for index, line in enumerate(block) if line.startswith(".model albiq_dac ")]
    if block[-2:] != expected or len(models) != 1 or not re.search(r"out_undef=\S+", block[models[0]]):
        raise LockError("the logic's output bridge is not the one this bench rewires")

    low = re.sub(r"out_undef=\S+", "out_undef=0", block[models[0]])
    high = re.sub(r"out_undef=\S+", "out_undef=%g" % vdd, block[models[0]]).replace("albiq_dac", "albiq_dac_held", 1)
    block[models[0]] = low
    held = [name for name in outputs if name in RESET_HIGH]
    rest = [name for name in outputs if name not in RESET_HIGH]

    def node(name):
        return "l_" + name if name in toplevel.LOGIC_OUTPUTS else name

    lines = ["* albiq_ctrl, co-simulated"] + block[:-2] + [high]
    lines += ["Aalbiq_out [%s]" % " ".join(name + "_d" for name in rest),
              "+ [%s] albiq_dac" % " ".join(node(name) for name in rest),
              "Aalbiq_held [%s]" % " ".join(name + "_d" for name in held),
              "+ [%s] albiq_dac_held" % " ".join(node(name) for name in held)]
    lines += ["Rl_%-8s l_%-8s %-8s %d" % (name, name, name, toplevel.LOGIC_OHMS)
              for name in toplevel.LOGIC_OUTPUTS]
    lines += ["Cl_%-8s %-8s 0 5f  $ bench load on a logic output" % (name, name) for name in LOGIC_LOADS]
    return lines


def register_lines(logic, code, vdd):
    """Reset, then APB writes of BANK, TRIM and CTRL from bench sources."""
    lines = ["* reset and register writes from bench sources",
             "Vrst_n rst_n 0 %s" % logic.pwl([(0, 0), (RESET_NS, 1)], vdd),
             "Vstandby standby 0 0"]
    writes = [(1, code), (2, toplevel.TRIM_MID), (0, CTRL_START)]
    for name, wave in logic.apb_writes(writes).items():
        lines.append("V%s %s 0 %s" % (name, name, logic.pwl(wave, vdd)))
    return lines, (logic.FIRST_TRANSFER_NS + len(writes) * logic.TRANSFER_NS) * 1e-9


def cosim_body(logic, library, code, vctrl, vdd):
    """The logic's own sequence from reset: bias, oscillator with vctrl
    preset, pump, then the release."""
    registers, enabled = register_lines(logic, code, vdd)
    waits = COSIM_WAITS["BIAS_WAIT_CYCLES"] + control.VCO_WAIT_CYCLES + control.PUMP_WAIT_CYCLES
    stop = enabled + (waits + RULE.limit + 20) * toplevel.REFERENCE_PERIOD
    lines = toplevel.device_lines(vdd, vctrl, tank_ic=False)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += cosim_lines(logic, library, vdd)
    lines += registers
    lines += toplevel.pacing_lines(PACE_GATE % vdd)
    # The operating point with the co-simulated logic in it did not converge
    # at ff, so the run starts from the .ic values with every other node at
    # 0, a power-up in which the bridges hold the logic's reset levels.
    lines += [".save %s" % " ".join(VECTORS),
              ".tran %.3e %.6e 0 %.3e uic" % (toplevel.STEP, stop, MAX_STEP)]
    return "\n".join(lines)


# ---------------------------------------------------------------- measures
def settled_figures(waves, vdd, rule=RULE):
    """Phase record from the PFD release and the figures of its settled end.

    The settled end is the last rule.window edge pairs, over which the
    wander, the static phase, the frequency against 100 MHz and the power
    are taken. A record that is too short or unsettled raises, and the flag
    is reported as it is at the end.
    """
    time = waves["time"]
    half = vdd / 2
    released = measure.crossings(time, waves["v(xdut.pfd_hold)"], half, "fall")
    if released.size != 1:
        raise LockError("%d PFD releases in the run" % released.size)
    reference, feedback, errors = toplevel.phase_record(time, waves["v(ref)"], waves["v(fb)"],
                                                        released[0], half)
    if errors.size < rule.least + 1:
        raise LockError("only %d edge pairs after the release, %d needed" % (errors.size, rule.least + 1))
    movement = toplevel.settle_movement(errors, rule.window, rule.chunk)
    if abs(movement) >= rule.tolerance:
        raise LockError("the phase still moves %.3g ps in %d cycles after %d cycles"
                        % (movement * 1e12, rule.chunk, errors.size - 1))
    window = rule.window
    start = reference[-window - 1]
    current = -measure.mean_over(time, waves["i(vdd)"], start, reference[-1])
    flag = waves["v(locked)"]
    rises = measure.crossings(time, flag, half, "rise")
    dividers = measure.crossings(time, waves["v(xdut.div_hold)"], half, "fall")
    if dividers.size != 1:
        raise LockError("%d divider releases in the run" % dividers.size)
    figures = {
        "start_error_ps": errors[0] * 1e12,
        "start_freq_error_ppm": start_frequency_ppm(time, waves["v(tank_p)"] - waves["v(tank_n)"],
                                                    dividers[0] + PACE_SETTLE, reference[0], 0.0),
        "vctrl_start_v": float(np.interp(reference[0], time, waves["v(xdut.vctrl)"])),
        # The row's text gives ten cycles; the peak-to-peak of twenty can
        # only be larger.
        "wander_ps": measure.wander(errors, window) * 1e12,
        "static_phase_ps": float(np.mean(errors[-window:])) * 1e12,
        "settle_movement_ps": movement * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(feedback, toplevel.REFERENCE_HZ, window),
        "vctrl_end_v": measure.mean_over(time, waves["v(xdut.vctrl)"], start, reference[-1]),
        "power_mw": current * vdd * 1e3,
        "lock_detect": 1 if flag[-1] > half else 0,
        "run_cycles": errors.size - 1,
    }
    if figures["lock_detect"]:
        figures["flag_ns"] = (rises[-1] - released[0]) * 1e9
    return reference, feedback, errors, figures


def start_frequency_ppm(time, tank, start, first_pair, level):
    """Oscillator frequency against TARGET_HZ from start to the first edge pair.

    The tank's own crossings are taken, because the clock buffer's delay
    moves as the dividers start to load it. The window opens once the step
    is paced near 10 ps: the simulator's own steps of about 25 ps before
    that slow the tank by about 1%, which is numerical and not the preset's
    error.
    """
    edges = measure.crossings(time, tank, level, "rise")
    edges = edges[(edges > start) & (edges <= first_pair)]
    if edges.size < 0.8 * (first_pair - start) * TARGET_HZ or edges.size < 8:
        raise LockError("only %d tank crossings ahead of the first edge pair" % edges.size)
    return float((measure.frequency(edges) / TARGET_HZ - 1.0) * 1e6)


def flag_at_edges(time, flag, edges, level):
    """1 where the flag is high at each edge, else 0."""
    return (np.interp(edges, time, flag) > level).astype(int)


def loop_latency(waves, level, start):
    """Tank crossing to fb and fb to dn, the model's latency, over the record after start."""
    time = waves["time"]
    tank = measure.edges_after(measure.crossings(time, waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "fall"),
                               start)
    clock = measure.edges_after(measure.crossings(time, waves["v(xdut.clk)"], level, "fall"), start)
    feedback = measure.edges_after(measure.crossings(time, waves["v(fb)"], level, "rise"), start)
    down = measure.edges_after(measure.crossings(time, waves["v(xdut.dn)"], level, "rise"), start)
    buffer = loop.edge_delay(tank, clock)
    divider = loop.divider_latency(waves, level, start)
    pfd = loop.edge_delay(feedback, down)
    return buffer + divider, pfd


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------- bench
def main():
    env = spice.corner()
    vdd = env["vdd"]

    # codes and voltages the logic would preset
    preset = toplevel.preset_voltage()
    code, _ = oscillator.nearest_code(TARGET_HZ, preset)
    fbdiv_delay = release.fbdiv_delay("lock_fbdiv")
    spice.figure("bank_code", code)
    spice.figure("vctrl_preset_v", preset)

    # Whole loop with the logic co-simulated. Only the reference's first
    # edge is placed, START_ERROR ahead of the first feedback edge; its
    # period stays 10 ns, so the loop acquires the preset's frequency error.
    library = logic.build_cosim(env["dir"] / "cosim", COSIM_WAITS)
    body = cosim_body(logic, library, code, preset, vdd)
    waves = toplevel.run_placed("lock_loop", body, VECTORS, None, SOURCE_DELAY, fbdiv_delay,
                                START_ERROR, rule=RULE)
    reference, feedback, errors, figures = settled_figures(waves, vdd)
    for name, value in figures.items():
        spice.figure(name, value)
    locked = flag_at_edges(waves["time"], waves["v(locked)"], feedback, vdd / 2)
    np.savetxt(env["dir"] / "lock_phase.csv", np.column_stack([feedback, errors, locked]),
               delimiter=",", header="fb_edge_s,phase_error_s,locked", comments="", fmt=["%.12e", "%.6e", "%d"])

    # model on the same record, from the run's own start, latency and reset
    if env["name"] == MODEL_CORNER:
        settled = reference[-RULE.window - 1]
        divider, pfd = loop_latency(waves, vdd / 2, settled)
        reset = loop.reset_overlap(waves, reference[-RULE.window:], feedback[-RULE.window:], vdd / 2)
        spice.figure("latency_divider_ps", divider * 1e12)
        spice.figure("latency_pfd_ps", pfd * 1e12)
        spice.figure("reset_pulse_ps", reset * 1e12)
        table = loop.tuning_table(code, "lock_table")
        vlock = fitted.lock_voltage(*table, TARGET_HZ)
        capacitance = oscillator.vctrl_capacitance(code, vlock, "lock_cvctrl")
        _, ratio, tau = oscillator.control_response(code, vlock, "lock_control")
        parameters = loop.loop_parameters(table, capacitance, (ratio, tau), divider, pfd, reset, "lock")
        loop.report_model(loop.model_comparison, parameters, errors, figures["vctrl_end_v"],
                          figures["start_freq_error_ppm"])
    spice.figure("cpu_s", cpu_seconds())
    if not figures["lock_detect"]:
        raise LockError("the logic's lock flag is low at the end of the run")


if __name__ == "__main__":
    main()
