# ----------------------------------------------------------------------------
# drift.py : lock voltage and gain across the temperature range
# ----------------------------------------------------------------------------
import numpy as np

from albiq import oscillator, spice

COLD = oscillator.COLD
HOT = oscillator.HOT
TARGET = 2.0e9


class DriftError(RuntimeError):
    pass


# ---------------------------------------------------------------- runs
class Frequencies(oscillator.Frequencies):
    """Frequency at a held vctrl, code and temperature, each run once."""

    def __init__(self):
        super().__init__("drift")

    def search(self, temperature):
        """Codes the logic's count search can end on at the preset voltage."""
        preset = oscillator.preset_voltage()
        return oscillator.count_search_codes(lambda code: self(code, preset, temperature))


# ---------------------------------------------------------------- measure
def end_gains(grid, ends, low, high):
    """Least and greatest local gain over low..high of every end's curve."""
    if not ends:
        raise DriftError("no curve at a temperature end")
    bounds = [oscillator.gain_between(grid, curve, low, high) for curve in ends]
    return min(b[0] for b in bounds), max(b[1] for b in bounds)


def main():
    runs = Frequencies()
    preset = oscillator.preset_voltage()
    grid = oscillator.points(oscillator.DRIFT_STEP, [preset])
    coarse = oscillator.points(0.25, [preset])

    # gain at both ends over the corner's range in use
    use = oscillator.range_in_use("use", step=oscillator.DRIFT_STEP, runs=runs)
    print("range in use %.3f to %.3f V, code %d" % (use["low"], use["high"], use["code"]))
    runs.run([(use["code"], v, end) for end in (COLD, HOT) for v in grid])
    ends = [runs.curve(use["code"], grid, end) for end in (COLD, HOT)]
    least, greatest = end_gains(grid, ends, use["low"], use["high"])
    spice.figure("gain_min_mhz_per_v", least / 1e6)
    spice.figure("gain_max_mhz_per_v", greatest / 1e6)

    # code searched at one end, used at the other
    # Each code that a count off by one either way can pick is tried, and the
    # lock voltage furthest from the preset is kept.
    # A curve not run already for the range in use takes 0.25 V points to save time.
    cases = []
    for searched, used, label in ((COLD, HOT, "hot"), (HOT, COLD, "cold")):
        tries = []
        for code in runs.search(searched):
            tries.append((code, grid if runs.has(code, grid, used) else coarse))
        cases.append((searched, used, label, tries))
    runs.run([(code, v, used) for _, used, _, tries in cases for code, points in tries for v in points])

    for searched, used, label, tries in cases:
        worst = None
        for code, points in tries:
            vlock = oscillator.crossing_voltage(points, runs.curve(code, points, used), TARGET)
            print("searched at %+.0f C: code %d locks at %.3f V at %+.0f C" % (searched, code, vlock, used))
            if worst is None or abs(vlock - preset) > abs(worst[1] - preset):
                worst = (code, vlock)
        spice.figure("code_%s" % label, worst[0])
        spice.figure("vctrl_%s_v" % label, worst[1])

if __name__ == "__main__":
    main()
