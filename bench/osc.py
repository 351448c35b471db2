# ----------------------------------------------------------------------------
# osc.py : oscillator tuning curves, gain, swing and vctrl load
# ----------------------------------------------------------------------------
import csv

import numpy as np

from albiq import oscillator, spice

TARGET = 2.0e9


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- overlap
def usable_span(vctrl, frequencies, gain_min=oscillator.GAIN_MIN):
    """(bottom, top) frequency of the widest stretch with gain of gain_min or more.

    None when no step of the curve reaches gain_min.
    """
    gains = oscillator.local_gains(vctrl, frequencies)
    frequencies = np.asarray(frequencies, dtype=float)
    best = None
    start = None
    for index, good in enumerate(list(gains >= gain_min) + [False]):
        if good and start is None:
            start = index
        if not good and start is not None:
            span = (frequencies[start], frequencies[index])
            if best is None or span[1] - span[0] > best[1] - best[0]:
                best = span
            start = None
    if best is None:
        return None
    return float(best[0]), float(best[1])


def overlap_percent(curves, preset, gain_min=oscillator.GAIN_MIN):
    """Least overlap of adjacent codes in percent of their step.

    curves holds (vctrl, frequencies) for each code in order. For each pair
    the code that is slower at the preset voltage is called low. Only the
    stretch of each curve whose gain is at least gain_min counts, and the
    overlap is the top of low's stretch less the bottom of high's, over the
    difference of their frequencies at the preset voltage. A code with no
    such stretch counts as a point at its preset frequency.
    """
    if len(curves) < 2:
        raise BenchError("overlap needs two codes or more")
    centres = [float(np.interp(preset, *oscillator.checked_curve(vctrl, frequencies)))
               for vctrl, frequencies in curves]
    spans = [usable_span(vctrl, frequencies, gain_min) or (centre, centre)
             for (vctrl, frequencies), centre in zip(curves, centres)]
    worst = None
    for code in range(len(curves) - 1):
        low, high = sorted((code, code + 1), key=lambda c: centres[c])
        step = centres[high] - centres[low]
        if step <= 0:
            raise BenchError("codes %d and %d share one frequency at the preset" % (code, code + 1))
        overlap = 100.0 * (spans[low][1] - spans[high][0]) / step
        worst = overlap if worst is None else min(worst, overlap)
    return worst


def lock_gain(vctrl, frequencies, lock):
    """Gain of the measured step that holds the lock voltage."""
    vctrl, frequencies = oscillator.checked_curve(vctrl, frequencies)
    if not vctrl[0] <= lock <= vctrl[-1]:
        raise BenchError("lock voltage %.3f V lies outside the curve" % lock)
    index = min(int(np.searchsorted(vctrl, lock, side="right")) - 1, vctrl.size - 2)
    return float(oscillator.local_gains(vctrl, frequencies)[index])


# ---------------------------------------------------------------- runs
class Curves(oscillator.Frequencies):
    """Frequencies run once each and kept by code, vctrl and temperature."""

    def __init__(self):
        super().__init__("tune")

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["code", "vctrl_v", "temperature_c", "frequency_hz"])
            for (code, vctrl, temperature), value in sorted(self.known.items()):
                writer.writerow([code, vctrl, temperature, "%.6e" % value])


def main():
    env = spice.corner()
    preset = oscillator.preset_voltage()
    runs = Curves()

    # every code on coarse points
    coarse = oscillator.points(0.25, [preset])
    centres = runs.run([(code, preset, None) for code in range(oscillator.CODES)])
    code, _ = oscillator.search_code(lambda c: centres[c], TARGET)
    nearest = int(np.argmin(np.abs(np.array(centres) - TARGET)))
    if code != nearest:
        raise BenchError("the search picks code %d, the curves %d" % (code, nearest))

    # the picked code and its neighbours on fine points
    fine = oscillator.points(oscillator.FINE, [preset])
    grids = {}
    for c in range(oscillator.CODES):
        grids[c] = fine if abs(c - code) <= 1 else coarse
    runs.run([(c, v, None) for c in range(oscillator.CODES) for v in grids[c]])
    curves = [(grids[c], runs.curve(c, grids[c])) for c in range(oscillator.CODES)]
    runs.write_csv(env["dir"] / "osc_tuning.csv")

    everything = np.concatenate([frequencies for _, frequencies in curves])
    spice.figure("f_low_ghz", everything.min() / 1e9)
    spice.figure("f_high_ghz", everything.max() / 1e9)
    spice.figure("overlap_min_pct", overlap_percent(curves, preset))
    neighbours = [c for c in (code - 1, code, code + 1) if 0 <= c < oscillator.CODES]
    spice.figure("gain_local_min_mhz_per_v",
                 min(oscillator.local_gains(*curves[c]).min() for c in neighbours) / 1e6)

    # range in use
    use = oscillator.range_in_use("use", runs=runs)
    runs.write_csv(env["dir"] / "osc_tuning.csv")
    if use["code"] != code:
        raise BenchError("range_in_use picks code %d, the bench %d" % (use["code"], code))
    spice.figure("use_low_v", use["low"])
    spice.figure("use_high_v", use["high"])
    least, greatest = oscillator.gain_between(fine, curves[code][1], use["low"], use["high"])
    spice.figure("gain_use_min_mhz_per_v", least / 1e6)
    spice.figure("gain_use_max_mhz_per_v", greatest / 1e6)

    # lock point
    lock = use["lock"]
    if not oscillator.PUMP_RANGE[0] <= lock <= oscillator.PUMP_RANGE[1]:
        raise BenchError("code %d reaches the target only at %.3f V" % (code, lock))
    point = oscillator.operating_point(code, lock, "lock_point")
    print("lock code %d at vctrl %.3f V, %.4f GHz" % (code, lock, point["frequency"] / 1e9))
    spice.figure("code", code)
    spice.figure("lock_v", lock)
    spice.figure("kvco_mhz_per_v", lock_gain(fine, curves[code][1], lock) / 1e6)
    spice.figure("swing_v", point["swing"])
    spice.figure("power_mw", point["power"] * 1e3)

    # vctrl load
    labels = ("low", "mid", "high")
    capacitances = oscillator.vctrl_capacitances(
        code, [oscillator.PUMP_RANGE[0], preset, oscillator.PUMP_RANGE[1]], "cvctrl")
    for label, capacitance in zip(labels, capacitances):
        spice.figure("cvctrl_%s_pf" % label, capacitance * 1e12)


if __name__ == "__main__":
    main()
