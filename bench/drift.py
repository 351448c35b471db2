# ----------------------------------------------------------------------------
# drift.py : lock voltage after a bank search at the other temperature
# ----------------------------------------------------------------------------
import numpy as np

from albiq import oscillator, spice

COLD = -40.0
HOT = 125.0
TARGET = 2.0e9
MIDDLE = 0.85
RANGE = (0.35, 1.35)


class DriftError(RuntimeError):
    pass


# ---------------------------------------------------------------- runs
def frequency(code, vctrl, temperature, name):
    """Frequency at a held vctrl and bank code, at a temperature of its own."""
    text = oscillator.body(code, "%g" % vctrl) + "\n.temp %g" % temperature
    return oscillator.summary(spice.run(name, text, oscillator.VECTORS))["frequency"]


def search(temperature, label):
    """Code nearest the target at mid-range, by the same search as nearest_code."""
    def frequency_of(code):
        return frequency(code, MIDDLE, temperature, "%s_code%02d" % (label, code))

    return oscillator.search_code(frequency_of, TARGET)[0]


# ---------------------------------------------------------------- measure
def lock_voltage(vctrl, frequencies, target=TARGET):
    """vctrl at which a tuning curve meets target.

    Outside the measured points the end slope is extended, so a lock point
    beyond the pump's range is reported as a voltage and not clipped.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.size < 2 or vctrl.shape != frequencies.shape:
        raise DriftError("need two or more points of equal length")
    if np.any(np.diff(frequencies) <= 0):
        raise DriftError("tuning curve does not rise with vctrl: %s" % frequencies)
    if target < frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (vctrl[1] - vctrl[0])
        return float(vctrl[0] + (target - frequencies[0]) / slope)
    if target > frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (vctrl[-1] - vctrl[-2])
        return float(vctrl[-1] + (target - frequencies[-1]) / slope)
    return float(np.interp(target, frequencies, vctrl))


def main():
    points = [RANGE[0], MIDDLE, RANGE[1]]
    for searched, used, label in ((COLD, HOT, "hot"), (HOT, COLD, "cold")):
        code = search(searched, "search_%s" % label)
        curve = [frequency(code, v, used, "curve_%s_%03d" % (label, round(v * 100))) for v in points]
        spice.figure("code_%s" % label, code)
        spice.figure("vctrl_%s_v" % label, lock_voltage(points, curve))


if __name__ == "__main__":
    main()
