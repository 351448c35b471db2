# ----------------------------------------------------------------------------
# measure.py : edges, periods, duty and phase from waveforms
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


# ---------------------------------------------------------------- edges
def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise" or "fall".
    """
    time, value = _check(time, value)
    if direction not in ("rise", "fall"):
        raise MeasureError("direction must be rise or fall")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_after(edges, start):
    edges = np.asarray(edges, dtype=float)
    return edges[edges >= start]


# ---------------------------------------------------------------- periods
def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    if not np.all(np.isfinite(edges)) or edges[-1] <= edges[0]:
        raise MeasureError("edges must be finite and rising")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start=0.0):
    """Mean high fraction over whole cycles that begin after start."""
    rises = edges_after(crossings(time, value, level, "rise"), start)
    falls = edges_after(crossings(time, value, level, "fall"), start)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError("edges do not alternate")
    high = falls - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))


def high_times(time, value, level, start=0.0):
    """Each whole high time that begins after start."""
    rises = edges_after(crossings(time, value, level, "rise"), start)
    falls = edges_after(crossings(time, value, level, "fall"), start)
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count < 1:
        raise MeasureError("no whole high time")
    high = falls[:count] - rises[:count]
    if np.any(high <= 0):
        raise MeasureError("edges do not alternate")
    return high


# ---------------------------------------------------------------- phase
def phase_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, for each feedback edge.

    Positive means the feedback is late.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 1 or feedback.size < 1:
        raise MeasureError("no edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("edges that are not finite")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError("reference edges must rise strictly")
    position = np.searchsorted(reference, feedback)
    before = reference[np.clip(position - 1, 0, reference.size - 1)]
    after = reference[np.clip(position, 0, reference.size - 1)]
    late = feedback - before
    early = feedback - after
    return np.where(np.abs(late) <= np.abs(early), late, early)


def wander(errors, count=10):
    """Peak-to-peak of the last count phase errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasureError("fewer than %d phase errors" % count)
    tail = errors[-count:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("phase errors that are not finite")
    return float(tail.max() - tail.min())


def frequency_error_ppm(edges, target, count=10):
    """Frequency error of the last count periods against target, in ppm."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < count + 1:
        raise MeasureError("fewer than %d periods" % count)
    if not (np.isfinite(target) and target > 0):
        raise MeasureError("target frequency must be positive")
    measured = frequency(edges[-(count + 1):])
    return float((measured / target - 1.0) * 1e6)


# ---------------------------------------------------------------- spectra
def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start.

    The waveform is resampled uniformly, 64 points a cycle, before the
    Fourier sum, so uneven simulator steps do not weight the result.
    """
    time, value = _check(time, value)
    if frequency <= 0 or cycles < 1:
        raise MeasureError("frequency and cycles must be positive")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    count = 64 * int(cycles)
    grid = start + np.arange(count) * (stop - start) / count
    sampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2.0 * np.abs(np.mean(sampled * phasor)))


def fm_spur_dbc(amplitude, gain, modulation):
    """First sideband of a tone frequency-modulated by a sine.

    amplitude in V on the control node, gain in Hz/V, modulation in Hz.
    Narrow-band: each sideband is beta/2 of the carrier.
    """
    if not modulation > 0:
        raise MeasureError("modulation frequency must be positive")
    beta = abs(gain) * amplitude / modulation
    if not (np.isfinite(beta) and beta > 0):
        raise MeasureError("no modulation to measure")
    return float(20.0 * np.log10(beta / 2.0))


# ---------------------------------------------------------------- averages
def mean_over(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal."""
    time, value = _check(time, value)
    if not stop > start:
        raise MeasureError("stop must follow start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    sampled = np.interp(grid, time, value)
    area = np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(grid))
    return float(area / (stop - start))
