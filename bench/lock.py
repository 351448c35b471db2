# ----------------------------------------------------------------------------
# lock.py : whole transistor loop from preset codes and voltages
# ----------------------------------------------------------------------------
import re

import numpy as np

from albiq import control, measure, oscillator, release, spice, toplevel
from bench import loop

TARGET_HZ = 2.0e9
START_ERROR = 100e-12          # feedback late at the first edge pair
CYCLES = 10
SETTLE = 380e-9                # after the first edge pair: lock takes 32 clean cycles and two to sync
SOURCE_DELAY = 1.0e-9
MODEL_CORNER = "tt"
VECTORS = ["v(ref)", "v(fb)", "v(xdut.vctrl)", "v(xdut.pfd_hold)", "i(vdd)"]
RESET_NS = 41                  # rst_n low, from the logic's smoke run
CTRL_START = 0x19              # enable, bank_override, trim_override
MAX_STEP = 1e-9                # while the oscillator is off; 10 ps pacing while it runs
LOGIC_LOADS = ["locked"] + ["prdata%d" % bit for bit in range(8)]
RESET_HIGH = ["div_rst", "pfd_rst"]
# The logic's bias wait is shortened for this bench alone (the product keeps
# 100 cycles): 500 ns covers the bias start-up, 0.39 us at tt and ss in the
# bias bench. The oscillator and pump waits stay as in the product.
COSIM_WAITS = {"BIAS_WAIT_CYCLES": 50}


class LockError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def static_body(code, vctrl, vdd):
    """Bench sources in place of the logic: everything on from the start with
    vctrl at the preset voltage, the dividers and PFD let go a few periods in."""
    released = toplevel.let_go(SOURCE_DELAY)
    levels = toplevel.static_levels(code)
    levels["div_rst"] = toplevel.falling(vdd, released)
    levels["pfd_rst"] = toplevel.falling(vdd, released)
    lines = toplevel.device_lines(vdd, vctrl)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += toplevel.logic_lines(levels, vdd)
    lines += [".save %s" % " ".join(VECTORS),
              ".tran %.3e %.6e 0 %.3e" % (toplevel.STEP, 2 * SETTLE, toplevel.STEP)]
    return "\n".join(lines)


def logic_bench():
    """The logic's bench module, which builds and places the co-simulation,
    or None while the logic is not in the project."""
    try:
        from bench import logic
    except ImportError:
        return None
    return logic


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


def pacing_lines(vdd):
    """A digital clock whose events force the simulator's time points.

    Its half period is 10 ps once the dividers run, the 50 points an
    oscillator cycle that the loop's frequency needs, 20 ps while the
    oscillator runs with the dividers held (nothing is measured then, and
    the logic keeps that state for 450 ns), and it is idle while the
    oscillator is off, so the long bias wait runs on the simulator's own
    steps.
    """
    return ["* time step pacing",
            "Bpace pace_ctrl 0 V = V(vco_en)/%g + 1 - V(xdut.div_hold)/%g" % (vdd, vdd),
            "Apace pace_ctrl pace_d pace",
            ".model pace d_osc (cntl_array=[0 0.4 0.6 1.4 1.6 2.2]"
            " freq_array=[1e6 1e6 25e9 25e9 50e9 50e9]"
            " duty_cycle=0.5 init_phase=0 rise_delay=1e-15 fall_delay=1e-15)"]


def cosim_body(logic, library, code, vctrl, vdd):
    """The logic's own sequence from reset: bias, oscillator with vctrl
    preset, pump, then the release."""
    registers, enabled = register_lines(logic, code, vdd)
    waits = COSIM_WAITS["BIAS_WAIT_CYCLES"] + control.VCO_WAIT_CYCLES + control.PUMP_WAIT_CYCLES
    stop = enabled + (waits + 10) * toplevel.REFERENCE_PERIOD + 2 * SETTLE
    lines = toplevel.device_lines(vdd, vctrl, tank_ic=False)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += cosim_lines(logic, library, vdd)
    lines += registers
    lines += pacing_lines(vdd)
    # The operating point with the co-simulated logic in it did not converge
    # at ff, so the run starts from the .ic values with every other node at
    # 0, a power-up in which the bridges hold the logic's reset levels.
    lines += [".save %s v(locked)" % " ".join(VECTORS),
              ".tran %.3e %.6e 0 %.3e uic" % (toplevel.STEP, stop, MAX_STEP)]
    return "\n".join(lines)


# ---------------------------------------------------------------- measures
def settled_figures(waves, vdd):
    """Phase record from the PFD release, wander, frequency and power of the
    last CYCLES reference cycles."""
    time = waves["time"]
    half = vdd / 2
    released = measure.crossings(time, waves["v(xdut.pfd_hold)"], half, "fall")
    if released.size != 1:
        raise LockError("%d PFD releases in the run" % released.size)
    reference, feedback, errors = toplevel.phase_record(time, waves["v(ref)"], waves["v(fb)"],
                                                        released[0], half)
    if errors.size < CYCLES + 1:
        raise LockError("only %d edge pairs after the release" % errors.size)
    current = -measure.mean_over(time, waves["i(vdd)"], reference[-CYCLES - 1], reference[-1])
    return reference, feedback, errors, {
        "start_error_ps": errors[0] * 1e12,
        "wander_ps": measure.wander(errors, CYCLES) * 1e12,
        "final_error_ps": float(np.mean(errors[-CYCLES:])) * 1e12,
        "freq_error_ppm": relative_frequency_ppm(feedback, reference, CYCLES),
        "reference_mhz": 1e-6 * CYCLES / (reference[-1] - reference[-CYCLES - 1]),
        "vctrl_end_v": measure.mean_over(time, waves["v(xdut.vctrl)"], reference[-2], reference[-1]),
        "power_mw": current * vdd * 1e3,
    }


def relative_frequency_ppm(feedback, reference, count=CYCLES):
    """Feedback frequency against the reference's over the last count periods."""
    feedback = np.asarray(feedback, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if feedback.size < count + 1 or reference.size < count + 1:
        raise LockError("fewer than %d periods" % count)
    span_fb = feedback[-1] - feedback[-count - 1]
    span_ref = reference[-1] - reference[-count - 1]
    if not (span_fb > 0 and span_ref > 0):
        raise LockError("edges must rise")
    return float((span_ref / span_fb - 1.0) * 1e6)


# ---------------------------------------------------------------- bench
def main():
    env = spice.corner()
    vdd = env["vdd"]

    # codes and voltages the logic would preset
    preset = toplevel.preset_voltage()
    code, _ = oscillator.nearest_code(TARGET_HZ, preset)
    fbdiv_delay = release.fbdiv_delay("lock_fbdiv")
    spice.figure("bank_code", code)
    spice.figure("vctrl_start_v", preset)

    # Whole loop, first edge pair placed START_ERROR late. The reference is
    # matched to the oscillator at the preset voltage when the PFD is let go,
    # so the start is a phase step alone and not the frequency step that the
    # bank search's residue would add.
    logic = logic_bench()
    vectors = list(VECTORS)
    if logic is None:
        print("logic: bench sources stand in for albiq_ctrl, so no lock flag is read", flush=True)
        body = static_body(code, preset, vdd)
    else:
        library = logic.build_cosim(env["dir"] / "cosim", COSIM_WAITS)
        body = cosim_body(logic, library, code, preset, vdd)
        vectors.append("v(locked)")
    waves = toplevel.run_placed("lock_loop", body, vectors, SETTLE, SOURCE_DELAY, fbdiv_delay,
                                START_ERROR, match_reference=True)
    reference, feedback, errors, figures = settled_figures(waves, vdd)
    if logic is not None:
        figures["lock_detect"] = 1 if waves["v(locked)"][-1] > vdd / 2 else 0
    for name, value in figures.items():
        spice.figure(name, value)
    np.savetxt(env["dir"] / "lock_phase.csv", np.column_stack([feedback, errors]),
               delimiter=",", header="fb_edge_s,phase_error_s", comments="")

    # model on the same start, at the typical corner
    # The noise part of the model bench is left out, since it adds minutes
    # to the longest run and the comparison does not use it.
    if env["name"] == MODEL_CORNER:
        loop.report_model(loop.model_comparison, errors, figures["vctrl_end_v"], 0.0, False)


if __name__ == "__main__":
    main()
