# ----------------------------------------------------------------------------
# lock.py : whole transistor loop from preset codes and voltages
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, oscillator, release, spice, toplevel

TARGET_HZ = 2.0e9
START_ERROR = 100e-12          # feedback late at the first edge pair
CYCLES = 10
SETTLE = 380e-9                # after the first edge pair: lock takes 32 clean cycles and two to sync
SOURCE_DELAY = 1.0e-9
VECTORS = ["v(ref)", "v(fb)", "v(xdut.vctrl)", "v(xdut.pfd_hold)", "i(vdd)"]


class LockError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def static_body(code, vctrl, vdd):
    """Bench sources in place of the logic: everything on, vctrl preset until
    the logic's div_rst and pfd_rst fall after the first reference edge."""
    released = SOURCE_DELAY + toplevel.REFERENCE_EDGE + release.LOGIC_DELAY
    levels = toplevel.static_levels(code)
    levels["preset"] = "pwl(0 %g %.12e %g %.12e 0)" % (vdd, released, vdd, released + toplevel.LOGIC_EDGE)
    levels["div_rst"] = toplevel.falling(vdd, released)
    levels["pfd_rst"] = toplevel.falling(vdd, released)
    lines = toplevel.device_lines(vdd, vctrl)
    lines += toplevel.reference_lines(SOURCE_DELAY, vdd)
    lines += toplevel.logic_lines(levels, vdd)
    lines += [".save %s" % " ".join(VECTORS),
              ".tran %.3e %.6e 0 %.3e" % (toplevel.STEP, 2 * SETTLE, toplevel.STEP)]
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
    print("logic: bench sources stand in for albiq_ctrl, so no lock flag is read", flush=True)
    waves = toplevel.run_placed("lock_loop", static_body(code, preset, vdd), VECTORS, SETTLE,
                                SOURCE_DELAY, fbdiv_delay, START_ERROR, match_reference=True)
    reference, feedback, errors, figures = settled_figures(waves, vdd)
    for name, value in figures.items():
        spice.figure(name, value)
    np.savetxt(env["dir"] / "lock_phase.csv", np.column_stack([feedback, errors]),
               delimiter=",", header="fb_edge_s,phase_error_s", comments="")


if __name__ == "__main__":
    main()
