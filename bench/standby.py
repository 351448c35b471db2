# ----------------------------------------------------------------------------
# standby.py : vctrl drift in standby and the vctrl monitor's threshold
# ----------------------------------------------------------------------------
import numpy as np

from albiq import control, measure, preset, spice

HOT = 125
CODES = (0, control.KEEP_MID, preset.CODES - 1)
BANK = 7
START = 1.0e-6
STANDBY = 100e-6
SWEEP = 40e-3
RAMP = 4e-6


class StandbyError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def controls(vdd, code, preset_level, monitor_level):
    return "\n".join([
        "Vdd     vdd     0  %g" % vdd,
        "Vss     vss     0  0",
        "Vbias   bias_en 0  %g" % vdd,
        "Vpreset preset  0  %s" % preset_level,
        "Vmon    mon_en  0  %s" % monitor_level,
    ] + preset.code_sources(code, vdd))


def blocks():
    """Bias, kept-voltage block and pump as placed at the top level."""
    return "\n".join([
        "Xbias   bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss bias",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xvkeep  k0 k1 k2 k3 k4 preset mon_en vctrl tap above vdd vss vkeep",
        "Cw_above above vss 5f $ wire, estimate: logic input",
    ])


# ---------------------------------------------------------------- drift
def drift(vdd, code, kept):
    """vctrl after 100 us of standby less the kept voltage, at 125 C.

    Pump off, PFD held in reset, oscillator off at a bank code, preset on.
    """
    bank = [(BANK >> bit) & 1 for bit in range(4)]
    body = "\n".join([
        controls(vdd, code, "%g" % vdd, "0"),
        "Vcp_en  cp_en   0  0",
        "Vvco_en vco_en  0  0",
        "Vrst    rst     0  %g" % vdd,
        "Vref    ref     0  0",
        "Vfb     fb_source 0  0",
        "Rfb     fb_source fb 50",
        "Vb0     b0 0  %g" % (vdd * bank[0]),
        "Vb1     b1 0  %g" % (vdd * bank[1]),
        "Vb2     b2 0  %g" % (vdd * bank[2]),
        "Vb3     b3 0  %g" % (vdd * bank[3]),
        blocks(),
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwflags early vss 5f $ wire, estimate: logic input",
        "Cwflag2 late  vss 5f $ wire, estimate: logic input",
        "Xcp     up upb dn dnb ibias_cp vctrl preset tap cp_en vdd vss cp",
        "Xlf     vctrl vss lf",
        "Xvco    tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco vco_en vdd vss vco",
        "Xcoil   tank_p tank_n vss coil",
        "Cwtank_p tank_p vss 60f $ wire, estimate: vcobuf input",
        "Cwtank_n tank_n vss 60f $ wire, estimate: vcobuf input",
        "Cw_vctrl vctrl vss 30f $ wire, estimate",
        ".ic v(vctrl)=%g v(xlf.zero)=%g" % (kept, kept),
        "* Nothing switches once the bias is up, so the step may grow to 0.5 us.",
        ".tran 10n %g 0 0.5u" % (START + STANDBY),
    ])
    name = "drift_code%02d" % code
    with preset.temperature_of(HOT, name):
        waves = spice.run(name, body, ["v(vctrl)", "v(tap)"])
    return final_offset(waves["time"], waves["v(vctrl)"], kept, START + STANDBY)


def final_offset(time, value, reference, stop, window=1e-6):
    """Mean of value over the window before stop, less reference."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < stop * (1 - 1e-9):
        raise StandbyError("run ends before %.3g s" % stop)
    return measure.mean_over(time, value, stop - window, stop) - reference


# ---------------------------------------------------------------- monitor
MONITOR_TRAN = "tran 2n %g" % (START + 2 * RAMP)


def triangle(centre):
    """PWL points of vctrl from centre - 40 mV to centre + 40 mV and back."""
    low, high = centre - SWEEP, centre + SWEEP
    return "0 %g %g %g %g %g %g %g" % (low, START, low, START + RAMP, high, START + 2 * RAMP, low)


def monitors(vdd, points):
    """vctrl at which above switches, rising and falling, at each (code,
    centre, temperature) of points, every run in one session.

    vctrl is a slow triangle about centre volts, so the mean of the two
    crossings cancels the comparator's delay. Each run sets its own code,
    triangle and temperature, which a session keeps from run to run.
    """
    body = "\n".join([
        controls(vdd, points[0][0], "0", "%g" % vdd),
        "Vvctrl  vctrl   0  pwl(%s)" % triangle(points[0][1]),
        blocks(),
        "." + MONITOR_TRAN,
    ])
    steps = []
    for code, centre, temperature in points:
        steps.append(["alter vk%d dc = %g" % (bit, vdd * level) for bit, level in enumerate(preset.bits(code))]
                     + ["alter @vvctrl[pwl] = [ %s ]" % triangle(centre), "option temp = %g" % temperature])
    runs = spice.run_series("monitor", body, ["v(vctrl)", "v(above)"], steps, MONITOR_TRAN)
    return [crossing_levels(waves["time"], waves["v(vctrl)"], waves["v(above)"], vdd, START + RAMP)
            for waves in runs]


def crossing_levels(time, vctrl, above, vdd, turn):
    """vctrl where above rises before turn and where it falls after, one of each."""
    rises = measure.crossings(time, above, vdd / 2, "rise")
    falls = measure.crossings(time, above, vdd / 2, "fall")
    rises, falls = rises[rises < turn], falls[falls > turn]
    if rises.size != 1 or falls.size != 1:
        raise StandbyError("above must rise once as vctrl rises and fall once as it falls,"
                           " found %d and %d" % (rises.size, falls.size))
    return float(np.interp(rises[0], time, vctrl)), float(np.interp(falls[0], time, vctrl))


def threshold_error(rising, falling, kept, step):
    """Mean switching level less the rounding point half a step below the kept tap."""
    if not step > 0:
        raise StandbyError("tap step must be positive")
    if not rising >= falling:
        raise StandbyError("above switches lower on the way up than on the way down")
    return 0.5 * (rising + falling) - (kept - 0.5 * step)


# ---------------------------------------------------------------- kick
def kick(vdd, code, kept):
    """Largest move of vctrl, held only by the filter, while the monitor decides twice.

    The monitor is enabled at code - 1 (above goes high) and, once its soft
    start is over, switched to code + 1 (above goes low).
    """
    lower, upper = (code - 1, code + 1) if 0 < code < preset.CODES - 1 else (0, 2)
    first, second = preset.bits(lower), preset.bits(upper)
    change = START + 0.6e-6
    lines = [
        "Vdd     vdd     0  %g" % vdd,
        "Vss     vss     0  0",
        "Vbias   bias_en 0  %g" % vdd,
        "Vpreset preset  0  0",
        "Vmon    mon_en  0  pwl(0 0 %g 0 %g %g)" % (START, START + 0.1e-9, vdd),
    ]
    for bit in range(control.KEEP_BITS):
        lines.append("Vk%d     k%d 0  pwl(0 %g %g %g %g %g)" % (
            bit, bit, vdd * first[bit], change, vdd * first[bit], change + 0.1e-9, vdd * second[bit]))
    body = "\n".join(lines + [
        blocks(),
        "Xlf     vctrl vss lf",
        "Xc2     vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ stands for the varactors, 1 pF",
        ".ic v(vctrl)=%g v(xlf.zero)=%g" % (kept, kept),
        ".tran 0.1n %g 0 1n" % (change + 0.3e-6),
    ])
    waves = spice.run("kick_code%02d" % code, body, ["v(vctrl)", "v(above)"])
    time = waves["time"]
    if not (np.any(waves["v(above)"][time > START] > 0.9 * vdd)
            and waves["v(above)"][-1] < 0.1 * vdd):
        raise StandbyError("monitor did not decide high then low in the kick run")
    inside = time > START - 10e-9
    return float(np.max(np.abs(waves["v(vctrl)"][inside] - kept)))


# ---------------------------------------------------------------- figures
def kept_error(step, offsets, drifts):
    """Worst vctrl error a kept code allows: half a step, the worst offset and drift."""
    offsets, drifts = np.asarray(offsets, dtype=float), np.asarray(drifts, dtype=float)
    if offsets.size < 1 or drifts.size < 1 or not (
            np.all(np.isfinite(offsets)) and np.all(np.isfinite(drifts)) and step > 0):
        raise StandbyError("kept error needs a positive step, offsets and drifts")
    return 0.5 * step + np.max(np.abs(offsets)) + np.max(np.abs(drifts))


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size < 1 or not np.all(np.isfinite(values)):
        raise StandbyError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def figures(vdd, temperature, with_kick=True):
    """Every standby figure at the corner, in print order, as (name, value).

    with_kick False leaves out the kick run, which the loop model does not use.
    """
    found = []

    # taps
    bottom, top = preset.preset_voltage(0), preset.preset_voltage(preset.CODES - 1)
    step = (top - bottom) / (preset.CODES - 1)
    found += [("tap_low_v", bottom), ("tap_high_v", top), ("tap_step_mv", step * 1e3)]

    # monitor at the corner and hot
    cases = [(label, heat, code) for label, heat in (("corner", temperature), ("hot", HOT)) for code in CODES]
    kept = [preset.preset_voltage(code, heat) for _, heat, code in cases]
    levels = monitors(vdd, [(code, voltage - 0.5 * step, heat) for (_, heat, code), voltage in zip(cases, kept)])
    offsets = []
    for (label, _, code), voltage, (rising, falling) in zip(cases, kept, levels):
        offsets.append(threshold_error(rising, falling, voltage, step))
        found.append(("monitor_offset_%s_code%02d_mv" % (label, code), offsets[-1] * 1e3))
    found.append(("monitor_offset_mv", largest(offsets) * 1e3))
    if with_kick:
        found.append(("monitor_kick_uv",
                      kick(vdd, control.KEEP_MID, preset.preset_voltage(control.KEEP_MID)) * 1e6))

    # standby drift, hot
    drifts = []
    for code in CODES:
        drifts.append(drift(vdd, code, preset.preset_voltage(code, HOT)))
        found.append(("drift_code%02d_mv" % code, drifts[-1] * 1e3))
    found.append(("drift_mv", largest(drifts) * 1e3))
    found.append(("kept_error_mv", kept_error(step, offsets, drifts) * 1e3))
    return found


def main():
    env = spice.corner()
    for name, value in figures(env["vdd"], env["temp"]):
        spice.figure(name, value)


if __name__ == "__main__":
    main()
