# ----------------------------------------------------------------------------
# run.py : behavioural loop run and phase measurements
# ----------------------------------------------------------------------------
import pathlib
import sys
import tempfile

import numpy as np

from albiq import measure
from albiq.spice import control, execute, figure

HERE = pathlib.Path(__file__).resolve().parent
VECTORS = ["v(ref)", "v(fb)", "v(vctrl)"]
REFERENCE = 100e6
THRESHOLD = 0.9
TOLERANCE = 10e-12


def deck(outfile):
    lines = [
        "* Albiq behavioural PLL, waveforms for measurement",
        ".include %s" % (HERE / "pll.spice"),
    ]
    return "\n".join(lines + control(outfile, VECTORS)) + "\n"


def simulate(folder):
    return execute(folder, "loop_wave", deck("loop_wave.dat"), VECTORS)


def distinct_times(columns):
    # XSPICE events repeat a time point in the output, so the last row of
    # each repeated time is kept.
    keep = np.append(np.diff(columns["time"]) > 0, True)
    return {name: values[keep] for name, values in columns.items()}


def settling(feedback, errors):
    outside = np.nonzero(np.abs(errors) > TOLERANCE)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= errors.size - 10:
        raise measure.MeasureError("phase error still over %.0f ps at the end"
                                   % (TOLERANCE * 1e12))
    return feedback[outside[-1] + 1] - feedback[0]


def main():
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else None
    with tempfile.TemporaryDirectory(prefix="behavioural_") as scratch:
        columns = distinct_times(simulate(folder or pathlib.Path(scratch)))

    time = columns["time"]
    reference = measure.crossings(time, columns["v(ref)"], THRESHOLD, "rise")
    feedback = measure.crossings(time, columns["v(fb)"], THRESHOLD, "rise")
    errors = measure.phase_errors(reference, feedback)

    initial = errors[0]
    if not 50e-12 < initial < 150e-12:
        raise measure.MeasureError("start error %.1f ps, not about 100 ps late"
                                   % (initial * 1e12))
    overshoot = max(0.0, -errors.min())

    figure("initial_error_ps", initial * 1e12)
    figure("wander_ps", measure.wander(errors) * 1e12)
    figure("freq_error_ppm", measure.frequency_error_ppm(feedback, REFERENCE))
    figure("settle_ns", settling(feedback, errors) * 1e9)
    figure("overshoot_ps", overshoot * 1e12)
    figure("overshoot_pct", 100.0 * overshoot / initial)
    figure("vctrl_final_v", columns["v(vctrl)"][-1])


if __name__ == "__main__":
    main()
