# ----------------------------------------------------------------------------
# pump.py : pump current, static phase error and reference spur
# ----------------------------------------------------------------------------
import numpy as np

from albiq import measure, oscillator, spice, stimulus

PERIOD = 10e-9
EDGE = 60e-12
SOURCE_OHMS = 50
START = 1.2e-6
MID = 0.85
NOMINAL_CURRENT = 480e-6


class PumpError(RuntimeError):
    pass


def supplies(vdd):
    return "\n".join([
        "Vdd     vdd  0  %g" % vdd,
        "Vss     vss  0  0",
        "Ven     en   0  pwl(0 0 10n %g)" % vdd,
        "Vhigh   high 0  %g" % vdd,
        "Vlow    low  0  0",
    ])


def bias(name, consumer, oscillator_load=True):
    """Bias block whose ibias_cp feeds consumer, spare outputs into diode loads."""
    lines = [
        "X%s en %s %s_vco %s_trim %s_iq vdd vss bias" % (name, consumer, name, name, name),
        "X%s_vco  %s_vco  %s_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        % (name, name, name),
        "X%s_trim %s_trim %s_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        % (name, name, name),
        "X%s_iq   %s_iq   %s_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        % (name, name, name),
    ]
    if not oscillator_load:
        lines.pop(1)
    return "\n".join(lines)


# ---------------------------------------------------------------- pump current
def pump_current(vdd):
    """Up and down current into a held vctrl, one pump held in each state."""
    levels = np.round(np.arange(0.25, 1.451, 0.1), 3)
    hold = 40e-9
    points = ["0 %g" % levels[0]]
    for k, level in enumerate(levels):
        points += ["%.6g %g" % (START + k * hold, level),
                   "%.6g %g" % (START + (k + 1) * hold - 0.2e-9, level)]
    body = "\n".join([
        supplies(vdd),
        "Vvctrl  vctrl 0  pwl(%s)" % " ".join(points),
        "Vsense_up vctrl vctrl_up 0",
        "Vsense_dn vctrl vctrl_dn 0",
        "",
        "* pump held up",
        bias("bias_up", "ibias_up"),
        "Xpump_up high low low high ibias_up vctrl_up low en vdd vss cp",
        "",
        "* pump held down",
        bias("bias_dn", "ibias_dn"),
        "Xpump_dn low high high low ibias_dn vctrl_dn low en vdd vss cp",
        ".tran 0.5n %.6g" % (START + len(levels) * hold + 0.37e-9),
    ])
    waves = spice.run("pump_current", body, ["i(Vsense_up)", "i(Vsense_dn)"])
    up, down = held_currents(waves, len(levels), hold)
    return levels, up, down


def held_currents(waves, count, hold):
    """Up and down pump current over the last 9 ns of each held level."""
    time = waves["time"]
    up, down = [], []
    for k in range(count):
        first = START + (k + 1) * hold - 10e-9
        last = START + (k + 1) * hold - 1e-9
        # Current into vctrl_up from the sense source is i(Vsense_up) with ngspice's sign flipped.
        up.append(-measure.mean_over(time, waves["i(Vsense_up)"], first, last))
        down.append(measure.mean_over(time, waves["i(Vsense_dn)"], first, last))
    return np.array(up), np.array(down)


def worst_mismatch(levels, up, down, low=0.35, high=1.35):
    """Up less down over their mean in percent, the largest in size from low to high."""
    levels, up, down = (np.asarray(array, dtype=float) for array in (levels, up, down))
    if not levels.shape == up.shape == down.shape:
        raise PumpError("levels and currents differ in length")
    inside = (levels >= low - 1e-9) & (levels <= high + 1e-9)
    if not np.any(inside):
        raise PumpError("no pump current between %g and %g V" % (low, high))
    mismatch = 200 * (up[inside] - down[inside]) / (up[inside] + down[inside])
    if not np.all(np.isfinite(mismatch)):
        raise PumpError("pump mismatch is not finite")
    return float(mismatch[np.argmax(np.abs(mismatch))])


def current_range(levels, up, down, centre):
    """Lowest and highest level of the run around centre with both currents within 10%."""
    index = int(np.argmin(np.abs(levels - centre)))
    good = (np.abs(up / up[index] - 1) <= 0.1) & (np.abs(down / down[index] - 1) <= 0.1)
    if not good[index]:
        raise PumpError("pump current at %g V is outside its own range" % centre)
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(levels) - 1 and good[high + 1]:
        high += 1
    return levels[low], levels[high]


# ---------------------------------------------------------------- phase detector and pump
def loop_front(vdd, reference_rises, feedback_rises, preset="low", oscillator_load=True):
    """Reference through refbuf, feedback as a real edge, PFD and pump."""
    return "\n".join([
        supplies(vdd),
        "Vrst    rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, START - 5e-9, vdd, START - 5e-9 + 0.2e-9),
        "Vref    ref_source 0  %s" % stimulus.clock_pwl(reference_rises, vdd, 0.5 * PERIOD, EDGE),
        "Rref    ref_source ref_in %g" % SOURCE_OHMS,
        "Vfb     fb_source  0  %s" % stimulus.clock_pwl(feedback_rises, vdd, 0.5 * PERIOD, EDGE),
        "Rfb     fb_source  fb  %g" % SOURCE_OHMS,
        "Cwfb    fb vss 5f $ wire, estimate",
        "Xrefbuf ref_in ref vdd vss refbuf",
        "Xpfd    ref fb rst up upb dn dnb early late vdd vss pfd",
        "Cwflags early vss 5f $ wire, estimate: logic input",
        "Cwflag2 late  vss 5f $ wire, estimate: logic input",
        bias("bias", "ibias_cp", oscillator_load),
        "Xcp     up upb dn dnb ibias_cp vctrl %s en vdd vss cp" % preset,
    ])


def static_phase(vdd):
    """Offset of fb after ref at the PFD inputs where the mean pump current is zero."""
    offsets = [-90e-12, -45e-12, 0.0, 45e-12, 90e-12]
    per_offset = 4
    count = per_offset * len(offsets)
    reference = START + np.arange(count) * PERIOD
    feedback = np.concatenate([reference[k * per_offset:(k + 1) * per_offset] + offset
                               for k, offset in enumerate(offsets)])
    # The refbuf's delay is matched roughly so the offsets land near zero at the PFD.
    feedback = feedback + 0.16e-9
    body = "\n".join([
        loop_front(vdd, reference, feedback),
        "Vhold   vctrl 0  %g" % MID,
        ".tran 10p %.6g 0 0.2n" % (START + (count + 0.5) * PERIOD + 0.37e-9),
    ])
    waves = spice.run("static_phase", body, ["v(ref)", "v(fb)", "i(Vhold)"])
    time = waves["time"]
    ref_edges = measure.edges_after(measure.crossings(time, waves["v(ref)"], vdd / 2, "rise"), START)
    fb_edges = measure.edges_after(measure.crossings(time, waves["v(fb)"], vdd / 2, "rise"), START)
    if ref_edges.size != count or fb_edges.size != count:
        raise PumpError("expected %d ref and fb edges, found %d and %d"
                        % (count, ref_edges.size, fb_edges.size))
    measured, current = [], []
    for k in range(len(offsets)):
        for j in range(2, per_offset):
            i = k * per_offset + j
            if i + 1 >= count:
                break
            first = ref_edges[i] - 2e-9
            last = ref_edges[i + 1] - 2e-9
            measured.append(fb_edges[i] - ref_edges[i])
            # Current into vctrl from the hold source is -i(Vhold).
            current.append(-measure.mean_over(time, waves["i(Vhold)"], first, last))
    measured = np.array(measured)
    zero = zero_current_offset(measured, current)

    # Source time that puts fb at the crossing, for the spur run.
    skew = float(np.mean(fb_edges[:measured.size] - feedback[:measured.size]
                         - (ref_edges[:measured.size] - reference[:measured.size])))
    return zero, skew


def zero_current_offset(offsets, currents):
    """fb offset at which a straight-line fit of the mean pump current crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if offsets.ndim != 1 or offsets.shape != currents.shape or offsets.size < 2:
        raise PumpError("need two or more offsets, each with one current")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(currents))):
        raise PumpError("offsets or currents that are not finite")
    if np.ptp(offsets) <= 0:
        raise PumpError("offsets do not spread")
    slope, intercept = np.polyfit(offsets, currents, 1)
    if slope >= 0:
        raise PumpError("mean pump current does not fall as fb comes later")
    zero = -intercept / slope
    if not offsets.min() <= zero <= offsets.max():
        raise PumpError("zero crossing at %.1f ps lies outside the swept offsets" % (zero * 1e12))
    return float(zero)


# ---------------------------------------------------------------- spur
def spur(vdd, offset, skew, code):
    """Ripple of vctrl at the reference with the filter and the running oscillator."""
    cycles = 10
    start = START
    reference = start + np.arange(cycles) * PERIOD
    feedback = reference + offset - skew
    levels = oscillator.bits(code)
    body = "\n".join([
        loop_front(vdd, reference, feedback, preset="preset", oscillator_load=False),
        "Xlf     vctrl vss lf",
        "Vcore   vdd_core 0  %g" % vdd,
        "Vb0     b0 0  %g" % (vdd * levels[0]),
        "Vb1     b1 0  %g" % (vdd * levels[1]),
        "Vb2     b2 0  %g" % (vdd * levels[2]),
        "Vb3     b3 0  %g" % (vdd * levels[3]),
        "* The oscillator is enabled only shortly before the reference starts, to keep the run short.",
        "Venvco  en_vco 0  pwl(0 0 %.6g 0 %.6g %g)" % (start - 60e-9, start - 60e-9 + 1e-9, vdd),
        "Xvco    tank_p tank_n vctrl b0 b1 b2 b3 bias_vco en_vco vdd_core vss vco",
        "Xcoil   tank_p tank_n vss coil",
        "Cwtank_p tank_p vss 60f $ wire, estimate: vcobuf input",
        "Cwtank_n tank_n vss 60f $ wire, estimate: vcobuf input",
        "* Preset holds vctrl at mid-range while the bias starts, then lets go before the first edge.",
        "Vpreset preset 0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, start - 20e-9, vdd, start - 20e-9 + 0.2e-9),
        "* A one-shot current kick starts the oscillator once its bias is up, since the",
        "* simulation has no noise to start it.",
        "Ikick   tank_n tank_p pulse(0 2m %.6g 50p 50p 0.3n 1)" % (start - 40e-9),
        ".ic v(vctrl)=%g v(xlf.zero)=%g" % (MID, MID),
        ".tran 10p %.6g 0 0.1n" % (start + cycles * PERIOD + 0.37e-9),
    ])
    waves = spice.run("spur", body, ["v(vctrl)", "v(tank_p)", "v(tank_n)"])
    time = waves["time"]
    first = start + 4 * PERIOD
    amplitude = measure.tone_amplitude(time, waves["v(vctrl)"], 1 / PERIOD, first, cycles - 5)
    swing = waves["v(tank_p)"][time > first] - waves["v(tank_n)"][time > first]
    if swing.max() - swing.min() < 0.4:
        raise PumpError("oscillator is not running in the spur run")
    return amplitude


# ---------------------------------------------------------------- main
def main():
    env = spice.corner()
    vdd = env["vdd"]

    levels, up, down = pump_current(vdd)
    centre = int(np.argmin(np.abs(levels - MID)))
    spice.figure("icp_up_ua", up[centre] * 1e6)
    spice.figure("icp_dn_ua", down[centre] * 1e6)
    spice.figure("mismatch_pct", worst_mismatch(levels, up, down))
    low, high = current_range(levels, up, down, MID)
    spice.figure("range_low_v", low)
    spice.figure("range_high_v", high)

    offset, skew = static_phase(vdd)
    spice.figure("static_phase_ps", offset * 1e12)

    code, _ = oscillator.nearest_code(2.0e9, MID)
    low_frequency = oscillator.frequency(code, MID - 0.05, "kvco_low")
    high_frequency = oscillator.frequency(code, MID + 0.05, "kvco_high")
    kvco = (high_frequency - low_frequency) / 0.1
    spice.figure("kvco_mhz_per_v", kvco / 1e6)

    spice.figure("bank_code", code)
    amplitude = spur(vdd, offset, skew, code)
    spice.figure("ripple_uv", amplitude * 1e6)
    spice.figure("spur_dbc", measure.fm_spur_dbc(amplitude, kvco, 1 / PERIOD))


if __name__ == "__main__":
    main()
