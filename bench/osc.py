# ----------------------------------------------------------------------------
# osc.py : oscillator tuning curves, gain, swing and vctrl load
# ----------------------------------------------------------------------------
import csv

import numpy as np

from albiq import oscillator, spice

VCTRL = [0.35, 0.6, 0.85, 1.1, 1.35]
MIDDLE = 0.85
TARGET = 2.0e9
SLOPE_STEP = 0.05


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- tuning curves
def tuning_curves():
    table = np.zeros((oscillator.CODES, len(VCTRL)))
    for code in range(oscillator.CODES):
        for column, vctrl in enumerate(VCTRL):
            table[code, column] = oscillator.frequency(code, vctrl, "tune_c%02d_v%03d" % (code, round(vctrl * 100)))
    return table


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl_v", "frequency_hz"])
        for code in range(table.shape[0]):
            for column, vctrl in enumerate(VCTRL):
                writer.writerow([code, vctrl, "%.6e" % table[code, column]])


# ---------------------------------------------------------------- overlap
def overlap_percent(table, middle_column):
    """Least overlap of adjacent codes in percent of their step.

    For each pair the code that is lower at mid-range is called low. The
    overlap is the top of low's range less the bottom of high's range, over
    the difference of their mid-range frequencies. The gain's sign does not
    matter because each range is taken from its own minimum and maximum.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError("tuning table needs two codes or more of finite frequencies")
    worst = None
    for code in range(table.shape[0] - 1):
        pair = (code, code + 1)
        low, high = sorted(pair, key=lambda c: table[c, middle_column])
        step = table[high, middle_column] - table[low, middle_column]
        if step <= 0:
            raise BenchError("codes %d and %d share one frequency at mid-range" % pair)
        overlap = 100.0 * (table[low].max() - table[high].min()) / step
        worst = overlap if worst is None else min(worst, overlap)
    return worst


# ---------------------------------------------------------------- lock point
def lock_point(curve):
    """vctrl at which a tuning curve crosses the target, held inside the range."""
    if np.all(np.diff(curve) > 0):
        return float(np.clip(np.interp(TARGET, curve, VCTRL), VCTRL[0] + SLOPE_STEP, VCTRL[-1] - SLOPE_STEP))
    raise BenchError("tuning curve does not rise with vctrl: %s" % curve)


def main():
    env = spice.corner()

    # curves
    table = tuning_curves()
    write_csv(table, env["dir"] / "osc_tuning.csv")
    middle = VCTRL.index(MIDDLE)
    spice.figure("f_low_ghz", table.min() / 1e9)
    spice.figure("f_high_ghz", table.max() / 1e9)
    spice.figure("overlap_min_pct", overlap_percent(table, middle))

    # gain and swing at lock
    code = int(np.argmin(np.abs(table[:, middle] - TARGET)))
    searched, _ = oscillator.nearest_code(TARGET, MIDDLE)
    if searched != code:
        raise BenchError("nearest_code gives %d, the tuning curves %d" % (searched, code))
    vlock = lock_point(table[code])
    below = oscillator.frequency(code, vlock - SLOPE_STEP, "kvco_below")
    above = oscillator.frequency(code, vlock + SLOPE_STEP, "kvco_above")
    point = oscillator.operating_point(code, vlock, "lock_point")
    print("lock code %d at vctrl %.3f V, %.4f GHz" % (code, vlock, point["frequency"] / 1e9))
    spice.figure("kvco_mhz_per_v", (above - below) / (2 * SLOPE_STEP) / 1e6)
    spice.figure("swing_v", point["swing"])
    spice.figure("power_mw", point["power"] * 1e3)

    # vctrl load
    for label, vctrl in (("low", 0.35), ("mid", 0.85), ("high", 1.35)):
        capacitance = oscillator.vctrl_capacitance(code, vctrl, "cvctrl_%s" % label)
        spice.figure("cvctrl_%s_pf" % label, capacitance * 1e12)


if __name__ == "__main__":
    main()
