# ----------------------------------------------------------------------------
# fitted.py : behavioural oscillator and dividers fitted to a corner
# ----------------------------------------------------------------------------
import numpy as np

RATIO = 20
FB_DUTY = 0.4                  # fbdiv's a is high two clocks in five
FB_RAMP = 0.005                # fb edge, in feedback periods (50 ps)


class FitError(ValueError):
    pass


def checked_table(vctrl, frequency):
    """vctrl points and frequencies of one code, rising in both."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise FitError("a tuning table needs two points or more of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise FitError("tuning table holds values that are not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise FitError("vctrl points must rise")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequency does not rise with vctrl: %s" % frequency)
    return vctrl, frequency


def lock_voltage(vctrl, frequency, target):
    """vctrl at which the table crosses target, inside the table."""
    vctrl, frequency = checked_table(vctrl, frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError("%.6g Hz lies outside the table, %.6g to %.6g Hz"
                       % (target, frequency[0], frequency[-1]))
    return float(np.interp(target, frequency, vctrl))


def local_gain(vctrl, frequency, at):
    """Slope of the table's segment that holds at, in Hz/V."""
    vctrl, frequency = checked_table(vctrl, frequency)
    index = int(np.clip(np.searchsorted(vctrl, at) - 1, 0, vctrl.size - 2))
    return float((frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index]))


def start_phase(first_edge, frequency, latency):
    """Oscillator phase in cycles at t = 0, within one feedback period, that
    puts the mid-point of a feedback edge at first_edge."""
    if not (first_edge > latency >= 0 and frequency > 0):
        raise FitError("first edge must follow the latency, and frequency be positive")
    cycles = (first_edge - latency) * frequency
    middle = RATIO * FB_RAMP / 2
    wraps = np.ceil((cycles - middle) / RATIO)
    return float(RATIO * wraps + middle - cycles)


def subcircuit(corner, vctrl, frequency, latency, capacitance, control=None):
    """Text of the fitted block, ports vctrl fb vdd vss.

    The oscillator's phase in cycles is the voltage on a 1 pF integrator
    charged by 1 pF times the table's frequency. The feedback edge is a
    smooth function of that phase, so its timing is interpolated by the
    simulator and not rounded to a time step. The dividers' delay is taken
    to first order as the phase that the oscillator runs in that time.
    control, (ratio, tau_s) of the measured step response, makes the table
    read ratio of vctrl at once and the rest through a lag of tau_s.
    """
    vctrl, frequency = checked_table(vctrl, frequency)
    if not (np.isfinite(latency) and latency >= 0):
        raise FitError("latency must be finite and not negative")
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise FitError("vctrl capacitance must be positive")
    table = ", ".join("%.6g, %.9g" % pair for pair in zip(vctrl, frequency))
    if control is None:
        lines = ["Bcontrol control vss V = V(vctrl,vss)"]
    else:
        ratio, tau = control
        if not (np.isfinite(ratio) and ratio > 0 and np.isfinite(tau) and tau > 0):
            raise FitError("control response needs a positive ratio and time constant")
        lines = ["Blag_in lag_in vss V = V(vctrl,vss)",
                 "Rlag    lag_in lagged 1e3",
                 "Clag    lagged vss %.6g" % (tau / 1e3),
                 "Bcontrol control vss V = %.6g*V(vctrl,vss) + %.6g*V(lagged,vss)" % (ratio, 1 - ratio)]
    return "\n".join([
        "* behavioural oscillator and dividers, a stand-in fitted to the %s transistor runs" % corner,
        ".subckt bfitted vctrl fb vdd vss",
        "Cvaractor vctrl vss %.6g  $ measured vctrl load of the oscillator" % capacitance,
    ] + lines + [
        "Bfreq  vss phase I = 1e-12*pwl(V(control,vss), %s)" % table,
        "Cphase phase vss 1e-12",
        "Rphase phase vss 1e15",
        "Bcount count vss V = (V(phase,vss) - %.6g*pwl(V(control,vss), %s))/%d"
        % (latency, table, RATIO),
        "Bfb    fb vss V = V(vdd,vss)*(min(max((V(count)-floor(V(count)))/%g, 0), 1)"
        " - min(max((V(count)-floor(V(count))-%g)/%g, 0), 1))" % (FB_RAMP, FB_DUTY, FB_RAMP),
        ".ends bfitted",
    ])
