# ----------------------------------------------------------------------------
# lock.py : whole transistor loop settling from a late feedback edge
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, oscillator, spice

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
START_ERROR = 100e-12          # feedback this much late at the first edge pair
RELEASE = 12e-9                # dividers released; the oscillator has started by then
SETTLE = 1.0e-6                # whole run after the first edge pair; settled within 0.2 ps by then
STEP = 10e-12                  # 50 points an oscillator cycle
TRIM_CODE = 16                 # mid-scale
LOAD = "100f"                  # serializer input on each phase


# ---------------------------------------------------------------- deck
def body(code, vlock, reference_delay, pfd_release, release, stop):
    vdd = spice.corner()["vdd"]
    bank = ["{:.3g}".format(vdd if (code >> bit) & 1 else 0.0) for bit in range(4)]
    trim = ["{:.3g}".format(vdd if (TRIM_CODE >> bit) & 1 else 0.0) for bit in range(5)]
    edge = 100e-12
    high = REFERENCE_PERIOD / 2 - edge
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",

        "* reference through its 50 ohm source",
        "Vref ref_src 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)"
        % (reference_delay, edge, edge, high, REFERENCE_PERIOD),
        "Rref ref_src ref_in 50",

        "* static levels standing in for the control logic",
        "Vbias_en bias_en 0 {vdd}",
        "Vvco_en vco_en 0 {vdd}",
        "Vcp_en cp_en 0 {vdd}",
        "Vpreset preset 0 0",
        "Vpfd_rst pfd_rst 0 pwl(0 {vdd} %.12e {vdd} %.12e 0)" % (pfd_release, pfd_release + 50e-12),
        "Vdiv_rst div_rst 0 pwl(0 {vdd} %.12e {vdd} %.12e 0)" % (release, release + 50e-12),
        "Vchop chop 0 0",
        "Vstrobe strobe 0 0",
        "Vmon_en mon_en 0 0",
        "Rabove above 0 1meg",
    ]
    for bit in range(4):
        lines.append("Vb%d b%d 0 %s" % (bit, bit, bank[bit]))
    for bit in range(5):
        lines.append("Vt%d t%d 0 %s" % (bit, bit, trim[bit]))
    for bit in range(4):
        lines.append("Vk%d k%d 0 %s" % (bit, bit, "{vdd}" if bit == 3 else "0"))
    lines += [
        "* device under test, coil and serializer loads",
        "Xdut ref_in i q ib qb tank_p tank_n bias_en vco_en cp_en preset pfd_rst div_rst"
        " b0 b1 b2 b3 t0 t1 t2 t3 t4 k0 k1 k2 k3 mon_en above"
        " chop strobe ref fb early late cmp vdd vss albiq",
        "Xcoil tank_p tank_n vss coil",
        "Cload_i i 0 %s" % LOAD,
        "Cload_q q 0 %s" % LOAD,
        "Cload_ib ib 0 %s" % LOAD,
        "Cload_qb qb 0 %s" % LOAD,

        "* start near lock with the tank kicked",
        ".ic v(xdut.vctrl)=%.4f v(xdut.xlf.zero)=%.4f v(tank_p)=1.12 v(tank_n)=1.08" % (vlock, vlock),
        ".save v(ref) v(fb) v(xdut.clk) v(xdut.vctrl) i(vdd)",
        ".tran %.3e %.6e 0 %.3e" % (STEP, stop, STEP),
    ]
    return "\n".join(lines)


def run(name, code, vlock, reference_delay, pfd_release, release, stop):
    vectors = ["v(ref)", "v(fb)", "v(xdut.clk)", "v(xdut.vctrl)", "i(vdd)"]
    text = body(code, vlock, reference_delay, pfd_release, release, stop)
    return spice.run(name, text, vectors, extra_includes=["netlist/albiq.spice"])


def quiet_release(wave, near):
    """A release time halfway between two clk crossings, so the ring's reset
    does not end inside a clock edge's window."""
    half = spice.corner()["vdd"] / 2
    rises = measure.crossings(wave["time"], wave["v(xdut.clk)"], half, "rise")
    falls = measure.crossings(wave["time"], wave["v(xdut.clk)"], half, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > near - 2e-9]
    if edges.size < 2:
        raise spice.SimulationError("the oscillator has not started by %.3g s" % near)
    midpoints = 0.5 * (edges[1:] + edges[:-1])
    return float(midpoints[np.argmin(np.abs(midpoints - near))])


# ---------------------------------------------------------------- bench
def main():
    vdd = spice.corner()["vdd"]
    half = vdd / 2

    # bank code and lock voltage
    code, vlock, kvco = oscillator.lock_estimate("lock_kvco")

    # The short oscillator runs miss the divider's load, so the lock voltage
    # is corrected from the feedback period of the whole loop, pfd held reset.
    probe = run("lock_probe", code, vlock, 1e-9, 1.0, RELEASE, RELEASE + 36e-9)
    fb_probe = measure.crossings(probe["time"], probe["v(fb)"], half, "rise")
    if fb_probe.size < 3:
        raise spice.SimulationError("fewer than three feedback edges in the probe run")
    vlock = oscillator.corrected_lock(vlock, measure.frequency(fb_probe[-3:]), kvco)

    # ring released between clk edges
    start = run("lock_start", code, vlock, 1e-9, 1.0, 1.0, RELEASE + 0.5e-9)
    release = quiet_release(start, RELEASE)

    # first feedback edge
    probe = run("lock_edge", code, vlock, 1e-9, 1.0, release, release + 12e-9)
    first_fb = measure.crossings(probe["time"], probe["v(fb)"], half, "rise")
    first_ref = measure.crossings(probe["time"], probe["v(ref)"], half, "rise")
    if first_fb.size < 1 or first_ref.size < 1:
        raise spice.SimulationError("no feedback or reference edge in the probe run")
    buffer_delay = first_ref[0] - (1e-9 + 50e-12)

    # reference placed so its edge leads the first feedback edge by the start error
    target = first_fb[0] - START_ERROR
    reference_delay = target - buffer_delay - 50e-12
    while reference_delay - REFERENCE_PERIOD > 1e-9:
        reference_delay -= REFERENCE_PERIOD
    pfd_release = target - REFERENCE_PERIOD / 2
    stop = target + SETTLE + 1e-9
    wave = run("lock_loop", code, vlock, reference_delay, pfd_release, release, stop)

    # each feedback edge against the reference edge beside it
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    ref = ref[ref > pfd_release]
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    fb = fb[(fb > ref[0] - REFERENCE_PERIOD / 2) & (fb < ref[-1] + REFERENCE_PERIOD / 2)]
    errors = measure.phase_errors(ref, fb)

    # power over the last ten reference cycles
    current = -measure.mean_over(time, wave["i(vdd)"], ref[-11], ref[-1])

    spice.figure("bank_code", code)
    spice.figure("vctrl_start_v", vlock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    spice.figure("start_error_ps", errors[0] * 1e12)
    spice.figure("wander_ps", measure.wander(errors, 10) * 1e12)
    spice.figure("final_error_ps", np.mean(errors[-10:]) * 1e12)
    spice.figure("freq_error_ppm", measure.frequency_error_ppm(fb, REFERENCE_HZ, 10))
    spice.figure("vctrl_end_v", np.interp(ref[-1], time, wave["v(xdut.vctrl)"]))
    spice.figure("power_mw", current * vdd * 1e3)
    np.savetxt(spice.corner()["dir"] / "lock_phase.csv",
               np.column_stack([fb[:errors.size], errors]), delimiter=",",
               header="fb_edge_s,phase_error_s", comments="")


if __name__ == "__main__":
    main()
