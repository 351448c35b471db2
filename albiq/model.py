# ----------------------------------------------------------------------------
# model.py : phase-domain loop model, noise, settling and start-up
# ----------------------------------------------------------------------------
import json
import math
import numbers
import pathlib
from dataclasses import dataclass, replace

import control as ct
import numpy as np
from scipy.optimize import brentq

from albiq import control

# ---------------------------------------------------------------- parameters
# The model bench measures the blocks at one corner and writes them as one
# JSON object. Every value is in SI units.
#
#   corner                 text         tt, ss or ff
#   temperature_c          C            sets 4kTR of the filter resistor
#   vdd                    V
#   reference_hz           Hz           100e6
#   ratio                  integer      oscillator cycles a reference cycle (20)
#   r_ohm, c1_f            Ohm, F       filter at the corner
#   pfd_reset_s            s            up and dn overlap at zero error
#   latency_s              s            divider and pump delay beyond the PFD's sampling
#   static_phase_s         s            static phase of the PFD and pump beyond what their up and dn
#                                       currents' mismatch gives (switch timing, charge injection)
#   control                object:      oscillator's frequency response to vctrl at the lock point
#       ratio                           part of the step that comes at once
#       tau_s                s          time constant of the rest
#   operating_points       list         at least 5 across the vctrl range in use:
#       vctrl_v              V
#       gain_hz_per_v        Hz/V       oscillator gain, must be positive
#       c2_f                 F          vctrl node capacitance with the oscillator running
#       icp_up_a, icp_dn_a   A          pump currents at vctrl, as the PFD's pulses deliver them
#   noise                  lists of [frequency_hz, psd] covering 10 kHz to 40 MHz:
#       pump_a2_per_hz       A^2/Hz     pump and PFD, cycle-averaged, at the pump output
#       bias_a2_per_hz       A^2/Hz     bias noise carried into the pump current
#       reference_s2_per_hz  s^2/Hz     refbuf and refdly timing jitter at the PFD input
#       feedback_s2_per_hz   s^2/Hz     fbdiv timing jitter at the PFD input
#       divider_s2_per_hz    s^2/Hz     divq timing jitter at its output
#       buffer_s2_per_hz     s^2/Hz     outbuf timing jitter at its output
#       oscillator_dbc_per_hz  dBc/Hz   free-running single-sideband phase noise at 2.0 GHz
#   relock                 object:
#       start_error_s        s          first feedback edge less its reference edge after wake, worst magnitude
#       start_range_s        [s, s]     optional, least and greatest of that error over every reference phase
#       vctrl_error_v        V          vctrl error left by standby, either sign
#       oscillator_start_s   s          vco_en to a full swing
#       oscillator_settle_s  s          vco_en to the clock's settled frequency and phase
#       pump_start_s         s          cp_en to 90% of the pump current
#   settling               object:
#       band_s               s          settling band about the final phase
#   pump_pulse_answer      object:      optional, the pump's own response to its pulses at the lock point
#       current_a_per_c      list         extra mean pump current into vctrl in each later reference
#                                       cycle, per coulomb that reached the filter in one cycle, one
#                                       cycle after it first; the last value holds beyond the list
#   pump_charge_curve      object:      optional, the pump's charge a cycle against phase error
#       offset_s             list         error beyond the static phase, rising through zero
#       charge_c             list         charge into vctrl in that edge pair's cycle; it takes the
#                                       place of the pulses' net charge, and the end values'
#                                       difference from it holds beyond the list
#   run                    text         optional, names the bench run for plots
#   stand_ins              list         optional, values that were not measured
#
# Every PSD is one-sided.

NOISE_SOURCES = ("pump", "bias", "resistor", "reference", "feedback",
                 "oscillator", "divider", "buffer")
NOISE_KEYS = {
    "pump":       "pump_a2_per_hz",
    "bias":       "bias_a2_per_hz",
    "reference":  "reference_s2_per_hz",
    "feedback":   "feedback_s2_per_hz",
    "divider":    "divider_s2_per_hz",
    "buffer":     "buffer_s2_per_hz",
    "oscillator": "oscillator_dbc_per_hz",
}
POINT_KEYS = ("vctrl_v", "gain_hz_per_v", "c2_f", "icp_up_a", "icp_dn_a")
RELOCK_KEYS = ("start_error_s", "vctrl_error_v", "oscillator_start_s", "oscillator_settle_s",
               "pump_start_s")
TOP_KEYS = ("corner", "temperature_c", "vdd", "reference_hz", "ratio", "r_ohm", "c1_f",
            "pfd_reset_s", "latency_s", "static_phase_s", "control", "operating_points", "noise",
            "relock", "settling")
OPTIONAL_KEYS = ("run", "stand_ins", "pump_pulse_answer", "pump_charge_curve")
ANSWER_LIMIT = 1000               # cycles of the pump's answer and points of its charge curve
MIN_POINTS = 5
CONTROL_KEYS = ("ratio", "tau_s")
CONTROL_TAU_LIMIT = 1e-6            # s, a lag beyond this would need more than one pole

JITTER_BAND      = (10e3, 40e6)     # Hz, integration band of the jitter row
JITTER_POINTS    = 4000
BOLTZMANN        = 1.380649e-23
LOCK_WINDOW_S    = 100e-12          # narrowest early/late window of the corners (100 to 160 ps)
RECORD_CYCLES    = 2000             # longest time-domain run, 20 us
TAIL_CYCLES      = 10               # edges that give the final phase


class ModelError(ValueError):
    pass


class Parameters(dict):
    """Parameters that check() has read, with each noise spectrum as arrays."""


def _number(value, name, low=None, strict=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError("%s is %r, not a number" % (name, value))
    value = float(value)
    if not math.isfinite(value):
        raise ModelError("%s is not finite" % name)
    if low is not None and (value <= low if strict else value < low):
        raise ModelError("%s = %g must be %s %g" % (name, value, ">" if strict else ">=", low))
    return value


def _object(value, name, keys, optional=()):
    if not isinstance(value, dict):
        raise ModelError("%s must be an object" % name)
    missing = [key for key in keys if key not in value]
    if missing:
        raise ModelError("%s lacks %s" % (name, ", ".join(missing)))
    unknown = [key for key in value if key not in keys and key not in optional]
    if unknown:
        raise ModelError("%s has unknown keys %s" % (name, ", ".join(sorted(unknown))))
    return value


def _spectrum(pairs, name, decibels=False):
    if not isinstance(pairs, list) or len(pairs) < 2:
        raise ModelError("noise %s needs two [frequency, psd] pairs or more" % name)
    frequency = []
    density = []
    for index, pair in enumerate(pairs):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ModelError("noise %s entry %d is not a [frequency, psd] pair" % (name, index))
        frequency.append(_number(pair[0], "noise %s frequency" % name, low=0.0))
        if decibels:
            density.append(_number(pair[1], "noise %s level" % name))
        else:
            density.append(_number(pair[1], "noise %s psd" % name, low=0.0))
    frequency = np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("noise %s frequencies must rise strictly" % name)
    if frequency[0] > JITTER_BAND[0] or frequency[-1] < JITTER_BAND[1]:
        raise ModelError("noise %s covers %g to %g Hz, not %g to %g Hz"
                         % (name, frequency[0], frequency[-1], *JITTER_BAND))
    return frequency, np.array(density)


LOOP_ONLY_OMITS = ("noise", "relock")


def check(parameters, loop_only=False):
    """Parameters read and checked, with the noise as arrays and the points sorted by vctrl.

    loop_only accepts a set without noise and relock, which serves the step
    response and the loop's own figures but not run().
    """
    keys = tuple(key for key in TOP_KEYS if not (loop_only and key in LOOP_ONLY_OMITS))
    top = _object(parameters, "parameters", keys, OPTIONAL_KEYS)
    if not isinstance(top["corner"], str) or not top["corner"]:
        raise ModelError("corner must be a name")
    ratio = top["ratio"]
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or ratio < 1:
        raise ModelError("ratio is %r, not a positive integer" % ratio)
    checked = Parameters({
        "corner":        top["corner"],
        "temperature_c": _number(top["temperature_c"], "temperature_c", low=-273.15),
        "vdd":           _number(top["vdd"], "vdd", low=0.0),
        "reference_hz":  _number(top["reference_hz"], "reference_hz", low=0.0),
        "ratio":         int(ratio),
        "r_ohm":         _number(top["r_ohm"], "r_ohm", low=0.0),
        "c1_f":          _number(top["c1_f"], "c1_f", low=0.0),
        "pfd_reset_s":   _number(top["pfd_reset_s"], "pfd_reset_s", low=0.0, strict=False),
        "latency_s":     _number(top["latency_s"], "latency_s", low=0.0, strict=False),
        "static_phase_s": _number(top["static_phase_s"], "static_phase_s"),
        "run":           top.get("run", ""),
        "stand_ins":     top.get("stand_ins", []),
    })
    if not isinstance(checked["run"], str):
        raise ModelError("run must be text")
    if not isinstance(checked["stand_ins"], list) or not all(isinstance(item, str) for item in checked["stand_ins"]):
        raise ModelError("stand_ins must be a list of text")
    period = 1.0 / checked["reference_hz"]
    if checked["latency_s"] + checked["pfd_reset_s"] >= period / 2:
        raise ModelError("latency and reset overlap take half a reference period or more")
    if abs(checked["static_phase_s"]) >= period / 4:
        raise ModelError("static phase %.3g s is a quarter of a reference period or more"
                         % checked["static_phase_s"])

    # oscillator's control response
    response = _object(top["control"], "control", CONTROL_KEYS)
    checked["control_ratio"] = _number(response["ratio"], "control.ratio", low=0.0)
    checked["control_tau_s"] = _number(response["tau_s"], "control.tau_s", low=0.0, strict=False)
    if checked["control_ratio"] > 2.0 or checked["control_tau_s"] >= CONTROL_TAU_LIMIT:
        raise ModelError("control response (ratio %g, tau %.3g s) is outside what the model takes"
                         % (checked["control_ratio"], checked["control_tau_s"]))

    # pump's answer to its pulses and its charge curve
    checked["pulse_answer"] = ()
    if "pump_pulse_answer" in top:
        answer = _object(top["pump_pulse_answer"], "pump_pulse_answer", ("current_a_per_c",))
        table = answer["current_a_per_c"]
        if not isinstance(table, list) or not 1 <= len(table) <= ANSWER_LIMIT:
            raise ModelError("pump_pulse_answer.current_a_per_c needs 1 to %d values" % ANSWER_LIMIT)
        checked["pulse_answer"] = tuple(_number(value, "pump_pulse_answer.current_a_per_c[%d]" % index)
                                        for index, value in enumerate(table))
    checked["charge_curve"] = ()
    if "pump_charge_curve" in top:
        curve = _object(top["pump_charge_curve"], "pump_charge_curve", ("offset_s", "charge_c"))
        offsets, charges = curve["offset_s"], curve["charge_c"]
        if not (isinstance(offsets, list) and isinstance(charges, list)
                and 2 <= len(offsets) == len(charges) <= ANSWER_LIMIT):
            raise ModelError("pump_charge_curve needs 2 to %d offsets, each with a charge" % ANSWER_LIMIT)
        offsets = [_number(value, "pump_charge_curve.offset_s[%d]" % index) for index, value in enumerate(offsets)]
        charges = [_number(value, "pump_charge_curve.charge_c[%d]" % index) for index, value in enumerate(charges)]
        if np.any(np.diff(offsets) <= 0) or not offsets[0] < 0 < offsets[-1]:
            raise ModelError("pump_charge_curve.offset_s must rise strictly through zero")
        if np.any(np.diff(charges) <= 0):
            raise ModelError("pump_charge_curve.charge_c must rise with the offset")
        checked["charge_curve"] = tuple(zip(offsets, charges))

    # operating points
    points = top["operating_points"]
    if not isinstance(points, list) or len(points) < MIN_POINTS:
        raise ModelError("operating_points needs at least %d entries" % MIN_POINTS)
    rows = []
    for index, point in enumerate(points):
        label = "operating_points[%d]" % index
        _object(point, label, POINT_KEYS)
        row = {key: _number(point[key], "%s.%s" % (label, key)) for key in POINT_KEYS}
        for key in POINT_KEYS[1:]:
            if row[key] <= 0:
                raise ModelError("%s.%s = %g must be positive" % (label, key, row[key]))
        rows.append(row)
    rows.sort(key=lambda row: row["vctrl_v"])
    if np.any(np.diff([row["vctrl_v"] for row in rows]) <= 0):
        raise ModelError("operating_points repeat a vctrl")
    checked["operating_points"] = rows

    settling = _object(top["settling"], "settling", ("band_s",))
    checked["band_s"] = _number(settling["band_s"], "settling.band_s", low=0.0)
    if loop_only:
        return checked

    # noise
    noise = _object(top["noise"], "noise", tuple(NOISE_KEYS.values()))
    checked["noise"] = {source: _spectrum(noise[key], key, decibels=(source == "oscillator"))
                        for source, key in NOISE_KEYS.items()}

    # relock and settling
    relock = _object(top["relock"], "relock", RELOCK_KEYS, optional=("start_range_s",))
    checked["relock"] = {
        "start_error_s":      _number(relock["start_error_s"], "relock.start_error_s"),
        "vctrl_error_v":      abs(_number(relock["vctrl_error_v"], "relock.vctrl_error_v")),
        "oscillator_start_s": _number(relock["oscillator_start_s"], "relock.oscillator_start_s", low=0.0, strict=False),
        "oscillator_settle_s": _number(relock["oscillator_settle_s"], "relock.oscillator_settle_s",
                                       low=0.0, strict=False),
        "pump_start_s":       _number(relock["pump_start_s"], "relock.pump_start_s", low=0.0, strict=False),
    }
    start = checked["relock"]["start_error_s"]
    if "start_range_s" in relock:
        ends = relock["start_range_s"]
        if not isinstance(ends, (list, tuple)) or len(ends) != 2:
            raise ModelError("relock.start_range_s must be [least, greatest]")
        low = _number(ends[0], "relock.start_range_s[0]")
        high = _number(ends[1], "relock.start_range_s[1]")
        if not low <= high or max(abs(low), abs(high)) > start * (1 + 1e-9):
            raise ModelError("relock.start_range_s %r does not lie within start_error_s %g" % (ends, start))
        checked["relock"]["start_errors_s"] = (low, high)
    else:
        checked["relock"]["start_errors_s"] = (start, -start)
    return checked


def load(path):
    """Checked parameters from a JSON file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError("can't read %s: %s" % (path, error)) from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError("%s is not JSON: %s" % (path, error)) from None
    return check(parameters)


def _checked(parameters):
    if isinstance(parameters, (str, pathlib.Path)):
        return load(parameters)
    if isinstance(parameters, Parameters):
        return parameters
    return check(parameters)


# ---------------------------------------------------------------- loop
@dataclass(frozen=True)
class Loop:
    reference_hz: float
    ratio: int
    r_ohm: float
    c1_f: float
    c2_f: float
    gain_hz_per_v: float
    icp_up_a: float
    icp_dn_a: float
    reset_s: float = 0.0
    latency_s: float = 0.0
    static_s: float = 0.0
    control_ratio: float = 1.0
    control_tau_s: float = 0.0
    pulse_answer: tuple = ()
    charge_curve: tuple = ()

    @property
    def period(self):
        return 1.0 / self.reference_hz

    @property
    def oscillator_hz(self):
        return self.reference_hz * self.ratio

    @property
    def pump_a(self):
        return 0.5 * (self.icp_up_a + self.icp_dn_a)

    @property
    def delay_s(self):
        """PFD sampling (half a reference period) and latency, as one pure delay."""
        return 0.5 * self.period + self.latency_s


def _loop(parameters, point):
    return Loop(parameters["reference_hz"], parameters["ratio"], parameters["r_ohm"],
                parameters["c1_f"], point["c2_f"], point["gain_hz_per_v"],
                point["icp_up_a"], point["icp_dn_a"], parameters["pfd_reset_s"],
                parameters["latency_s"], parameters["static_phase_s"],
                parameters["control_ratio"], parameters["control_tau_s"],
                tuple(parameters.get("pulse_answer", ())),
                tuple(parameters.get("charge_curve", ())))


def loops(parameters):
    """One loop for each operating point, in order of vctrl."""
    parameters = _checked(parameters)
    return [_loop(parameters, point) for point in parameters["operating_points"]]


def loop_at(parameters, vctrl):
    """Loop at a vctrl inside the operating points, each quantity interpolated linearly."""
    parameters = _checked(parameters)
    points = parameters["operating_points"]
    voltages = [point["vctrl_v"] for point in points]
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise ModelError("vctrl %.3f V lies outside the operating points, %.3f to %.3f V"
                         % (vctrl, voltages[0], voltages[-1]))
    point = {key: float(np.interp(vctrl, voltages, [point[key] for point in points]))
             for key in POINT_KEYS}
    return _loop(parameters, point)


S = ct.tf("s")


def filter_impedance(loop):
    """Z(s): R in series with C1, the pair in parallel with C2."""
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    series = c1 * c2 / (c1 + c2)
    return (1 + S * r * c1) / (S * (c1 + c2) * (1 + S * r * series))


def control_transfer(loop):
    """Oscillator's frequency over its DC gain: part at once, the rest after a lag.

    The varactor's gates follow vctrl in part through their MIMs and return
    through the gate resistors and taps, so a step of vctrl moves the
    frequency by ratio of its final change at once.
    """
    tau = loop.control_tau_s
    return (1 + S * loop.control_ratio * tau) / (1 + S * tau)


def open_loop(loop):
    """G(s) without its delay: Icp Z(s) Kvco H(s) / (N s), pump current the mean of up and dn."""
    return (loop.pump_a * filter_impedance(loop) * loop.gain_hz_per_v * control_transfer(loop)
            / (loop.ratio * S))


def resistor_transfer(loop):
    """vctrl over the filter resistor's noise voltage, pump open."""
    r, c1, c2 = loop.r_ohm, loop.c1_f, loop.c2_f
    return c1 / (c1 + c2 + S * r * c1 * c2)


def _at(system, frequency):
    return np.asarray(system(2j * np.pi * np.asarray(frequency, dtype=float)), dtype=complex)


def loop_gain(loop, frequency):
    """G(j 2 pi f), its delay taken as exact phase."""
    frequency = np.asarray(frequency, dtype=float)
    return _at(open_loop(loop), frequency) * np.exp(-2j * np.pi * frequency * loop.delay_s)


def jitter_transfer(loop, frequency):
    """Output timing over reference timing: G / (1 + G)."""
    gain = loop_gain(loop, frequency)
    return gain / (1 + gain)


def error_transfer(loop, frequency):
    """Output timing over a disturbance inside the loop: 1 / (1 + G)."""
    return 1 / (1 + loop_gain(loop, frequency))


def crossover_hz(loop):
    """Open-loop unity-gain frequency."""
    def excess(log_frequency):
        return np.log(abs(loop_gain(loop, 10.0 ** log_frequency)))
    low, high = 0.0, math.log10(loop.oscillator_hz)
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("open-loop gain does not cross unity between 1 Hz and %g Hz" % 10.0 ** high)
    return 10.0 ** brentq(excess, low, high, xtol=1e-9)


def phase_margin_deg(loop):
    crossover = crossover_hz(loop)
    frequency = np.geomspace(crossover * 1e-4, crossover, 2001)
    phase = np.unwrap(np.angle(loop_gain(loop, frequency)))
    # A type-2 loop starts at -180 degrees, so the unwrapped phase must too.
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return float(180.0 + np.degrees(phase[-1]))


def bandwidth_hz(loop):
    """-3 dB frequency of the jitter transfer, the first fall through 1/sqrt(2)."""
    def excess(log_frequency):
        return abs(jitter_transfer(loop, 10.0 ** log_frequency)) ** 2 - 0.5
    grid = np.linspace(0.0, math.log10(loop.reference_hz / 2), 4001)
    level = np.abs(jitter_transfer(loop, 10.0 ** grid)) ** 2 - 0.5
    below = np.nonzero(level < 0)[0]
    if level[0] <= 0 or below.size == 0:
        raise ModelError("jitter transfer has no -3 dB point below half the reference")
    index = below[0]
    return 10.0 ** brentq(excess, grid[index - 1], grid[index], xtol=1e-10)


def stable(loop):
    """Closed loop stable with the delay as a 6th-order Pade approximant."""
    # Poles are found with time in reference periods, because polynomial
    # roots in seconds lose their precision to coefficients 1e50 apart.
    unit = loop.period
    scaled = replace(loop, reference_hz=loop.reference_hz * unit, c1_f=loop.c1_f / unit,
                     c2_f=loop.c2_f / unit, gain_hz_per_v=loop.gain_hz_per_v * unit,
                     latency_s=loop.latency_s / unit, reset_s=loop.reset_s / unit,
                     control_tau_s=loop.control_tau_s / unit)
    numerator, denominator = ct.pade(scaled.delay_s, 6)
    closed = ct.feedback(open_loop(scaled) * ct.tf(numerator, denominator), 1)
    return bool(np.all(np.real(ct.poles(closed)) < 0))


# ---------------------------------------------------------------- noise
def _density(spectrum, frequency, decibels=False):
    known, value = spectrum
    log_frequency = np.log10(frequency)
    if decibels:
        return 10.0 ** (np.interp(log_frequency, np.log10(known), value) / 10.0)
    return 10.0 ** np.interp(log_frequency, np.log10(known), np.log10(value))


def noise_at_output(parameters, loop, frequency):
    """Timing PSD of I in s^2/Hz from each source, one-sided."""
    parameters = _checked(parameters)
    noise = parameters["noise"]
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    closed = np.abs(jitter_transfer(loop, frequency)) ** 2
    high_pass = np.abs(error_transfer(loop, frequency)) ** 2

    # A cycle-averaged pump current i stands for a PFD error of i Tref / Icp.
    pump_scale = (loop.period / loop.pump_a) ** 2

    # The resistor's 4kTR reaches vctrl through the filter, then the
    # oscillator integrates it as a frequency error.
    kelvin = parameters["temperature_c"] + 273.15
    resistor = (4 * BOLTZMANN * kelvin * loop.r_ohm
                * np.abs(_at(resistor_transfer(loop) * control_transfer(loop), frequency)) ** 2
                * (loop.gain_hz_per_v / (loop.oscillator_hz * omega)) ** 2)

    oscillator = (2 * _density(noise["oscillator"], frequency, decibels=True)
                  / (2 * np.pi * loop.oscillator_hz) ** 2)

    # divq and outbuf jitter is inside the loop for I, which clocks fbdiv,
    # but outside it for the buffers of Q, Ib and Qb. The larger of the two
    # transfers is taken at each frequency, so the figure bounds every phase.
    either = np.maximum(1.0, high_pass)

    return {
        "pump":       _density(noise["pump"], frequency) * pump_scale * closed,
        "bias":       _density(noise["bias"], frequency) * pump_scale * closed,
        "resistor":   resistor * high_pass,
        "reference":  _density(noise["reference"], frequency) * closed,
        "feedback":   _density(noise["feedback"], frequency) * closed,
        "oscillator": oscillator * high_pass,
        "divider":    _density(noise["divider"], frequency) * either,
        "buffer":     _density(noise["buffer"], frequency) * either,
    }


def jitter(parameters, loop, band=JITTER_BAND):
    """RMS timing jitter of I in s over band, in total and by source (model estimate)."""
    frequency = np.geomspace(band[0], band[1], JITTER_POINTS)
    densities = noise_at_output(parameters, loop, frequency)
    variance = {source: float(np.trapezoid(density, frequency)) for source, density in densities.items()}
    total = math.sqrt(sum(variance.values()))
    return total, {source: math.sqrt(value) for source, value in variance.items()}


def noisiest(parameters):
    """(loop, total, sources) of the operating point with the most jitter."""
    parameters = _checked(parameters)
    estimates = [(loop, *jitter(parameters, loop)) for loop in loops(parameters)]
    return max(estimates, key=lambda estimate: estimate[1])


def phase_noise_dbc(timing_psd, frequency_hz):
    """Single-sideband phase noise in dBc/Hz of a clock at frequency_hz from its timing PSD."""
    return 10.0 * np.log10(0.5 * (2 * np.pi * frequency_hz) ** 2 * np.asarray(timing_psd))


# ---------------------------------------------------------------- time domain
def advance(loop, state, span, current):
    """Filter, oscillator control and feedback timing after span seconds of a
    constant pump current.

    state is (charge on C1 and C2, vctrl less the C1 voltage, lagged part of
    the oscillator's control, feedback timing), all as deviations from lock.
    A positive timing is a late edge. Over the span vctrl is a + b t +
    c exp(-t/pole), so the lag, a first-order response to it, and both
    integrals have closed forms.
    """
    charge, across, lagged, timing = state
    total = loop.c1_f + loop.c2_f
    pole = loop.r_ohm * loop.c1_f * loop.c2_f / total
    final = current * pole / loop.c2_f
    decay = math.exp(-span / pole)
    level = (charge + loop.c1_f * final) / total
    slope = current / total
    tail = loop.c1_f / total * (across - final)
    vctrl_area = level * span + 0.5 * slope * span ** 2 + tail * pole * (1.0 - decay)

    ratio, tau = loop.control_ratio, loop.control_tau_s
    if ratio == 1.0 or tau == 0.0:
        control_area = vctrl_area
        lagged = level + slope * span + tail * decay
    else:
        if abs(pole - tau) < 1e-9 * pole:
            tau = pole * (1 + 1e-9)
        lag = math.exp(-span / tau)
        share = pole / (pole - tau)
        lagged_end = (lagged * lag + level * (1 - lag) + slope * (span - tau * (1 - lag))
                      + tail * share * (decay - lag))
        lagged_area = (lagged * tau * (1 - lag) + level * (span - tau * (1 - lag))
                       + slope * (0.5 * span ** 2 - tau * span + tau ** 2 * (1 - lag))
                       + tail * share * (pole * (1 - decay) - tau * (1 - lag)))
        control_area = ratio * vctrl_area + (1 - ratio) * lagged_area
        lagged = lagged_end
    return (charge + current * span,
            final + (across - final) * decay,
            lagged,
            timing - loop.gain_hz_per_v / loop.oscillator_hz * control_area)


def mismatch_phase_s(icp_up_a, icp_dn_a, reset_s):
    """Static phase that unequal up and dn currents give: zero net charge a
    cycle, up (e + reset) = dn reset with dn stronger, up reset = dn (reset - e)
    with up stronger."""
    if not (icp_up_a > 0 and icp_dn_a > 0 and reset_s >= 0):
        raise ModelError("pump currents must be positive and the reset not negative")
    return reset_s * (icp_dn_a - icp_up_a) / min(icp_up_a, icp_dn_a)


def pump_segments(loop, error):
    """(start, stop, current) of the pump after an edge pair, from the reference edge.

    up runs from the reference edge and dn from the feedback edge until the
    reset, which follows the later edge by the reset overlap.
    """
    reset = max(0.0, error) + loop.reset_s
    marks = sorted({0.0, min(0.0, error), error, reset})
    segments = []
    for start, stop in zip(marks[:-1], marks[1:]):
        middle = 0.5 * (start + stop)
        current = loop.icp_up_a * (0.0 <= middle < reset) - loop.icp_dn_a * (error <= middle < reset)
        if stop > start and current != 0.0:
            segments.append((start + loop.latency_s, stop + loop.latency_s, current))
    return segments


def curve_charge(loop, beyond):
    """Charge that the charge curve adds to the pulses' own at an error
    beyond the static phase, held at its ends' value outside the curve."""
    if not loop.charge_curve:
        return 0.0
    offsets, charges = (np.array(column, dtype=float) for column in zip(*loop.charge_curve))
    inside = min(max(beyond, offsets[0]), offsets[-1])
    own = sum((stop - start) * current for start, stop, current in pump_segments(loop, inside))
    return float(np.interp(inside, offsets, charges)) - own


def overlaid(segments, extra):
    """Segments with one more (start, stop, current) added on top, as
    segments that do not overlap."""
    pieces = list(segments) + [extra]
    marks = sorted({mark for start, stop, _ in pieces for mark in (start, stop)})
    merged = []
    for start, stop in zip(marks[:-1], marks[1:]):
        middle = 0.5 * (start + stop)
        current = sum(flow for low, high, flow in pieces if low <= middle < high)
        if stop > start and current != 0.0:
            merged.append((start, stop, current))
    return merged


def answer_current(table, charges):
    """Extra pump current from the pulse answer table and the charges into
    the filter of the cycles so far, the latest last.

    table[j] answers a charge j + 1 cycles back, and its last value holds
    for every older charge.
    """
    if not table or not charges:
        return 0.0
    recent = np.asarray(charges, dtype=float)[::-1]
    count = min(recent.size, len(table))
    current = float(np.dot(np.asarray(table[:count], dtype=float), recent[:count]))
    if recent.size > count:
        current += table[-1] * float(np.sum(recent[count:]))
    return current


def settled_phase(loop, vctrl_error_v=0.0):
    """Phase error at which a cycle's pump charge is zero once locked.

    Beyond that, the pulse answer's held value still answers the charge that
    takes out the start's vctrl error, since the loop ends at the lock voltage.
    """
    held = 0.0
    if loop.pulse_answer:
        held = loop.pulse_answer[-1] * (loop.c1_f + loop.c2_f) * -vctrl_error_v * loop.period

    def charge(error):
        segments = pump_segments(loop, error - loop.static_s)
        return (held + curve_charge(loop, error - loop.static_s)
                + sum((stop - start) * current for start, stop, current in segments))

    span = loop.period / 2 - loop.latency_s - loop.reset_s
    low, high = loop.static_s - span, loop.static_s + span
    if not charge(low) < 0 < charge(high):
        raise ModelError("the pump's charge a cycle does not change sign across the PFD's range")
    return float(brentq(charge, low, high, xtol=1e-18))


def step_response(loop, phase_error_s, vctrl_error_v=0.0, cycles=RECORD_CYCLES):
    """(reference edge times, phase errors) after a start with the given errors.

    The phase error is the feedback edge less its reference edge. The pump
    pulses of each edge pair are integrated exactly, so the PFD's sampling
    needs no delay term here. Beyond the currents' mismatch, the pump
    delivers the charge of the error less the static phase, so the loop
    settles on the sum of the two.

    With a pulse answer table the pump adds a current, held over each cycle,
    that answers the earlier cycles' charge into the filter.
    """
    period = loop.period
    state = ((loop.c1_f + loop.c2_f) * vctrl_error_v, 0.0, vctrl_error_v, float(phase_error_s))
    times = period * np.arange(cycles)
    errors = np.empty(cycles)
    charges = []
    for cycle in range(cycles):
        error = state[3]
        if not -period / 2 < error < period / 2 - loop.latency_s - loop.reset_s:
            raise ModelError("phase error %.3g s at edge %d leaves the PFD's linear range" % (error, cycle))
        errors[cycle] = error
        extra = answer_current(loop.pulse_answer, charges)

        # Feedback earlier than the latency would start the pump before this
        # edge, so its pulses are moved to start at the edge with their charge kept.
        segments = pump_segments(loop, error - loop.static_s)
        shift = max(0.0, -segments[0][0]) if segments else 0.0

        # The curve's charge flows over the reset overlap from the pulses' start.
        added = curve_charge(loop, error - loop.static_s)
        if added:
            if not loop.reset_s > 0:
                raise ModelError("a charge curve needs a reset overlap to deliver its charge over")
            begin = segments[0][0] if segments else loop.latency_s
            segments = overlaid(segments, (begin, begin + loop.reset_s, added / loop.reset_s))
        now = 0.0
        charge = extra * period
        for start, stop, current in segments:
            start, stop = start + shift, stop + shift
            charge += (stop - start) * current
            state = advance(loop, state, start - now, extra)
            state = advance(loop, state, stop - start, current + extra)
            now = stop
        state = advance(loop, state, period - now, extra)
        charges.append(charge)
    return times, errors


# ---------------------------------------------------------------- settling
def _record(times, errors, tail):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise ModelError("edge times and errors must be equal 1-D arrays")
    if times.size < tail + 1:
        raise ModelError("a record needs more than %d edges" % tail)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ModelError("edge times or errors are not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError("edge times must rise strictly")
    return times, errors


def final_error(errors, tail=TAIL_CYCLES):
    """Mean of the last tail errors, taken as the settled phase."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < tail:
        raise ModelError("fewer than %d errors" % tail)
    return float(np.mean(errors[-tail:]))


def settling_time(times, errors, band, final=None, tail=TAIL_CYCLES):
    """Time from the first edge pair to the first edge after which the error stays in band.

    The band is taken about final, by default the mean of the last tail
    errors. A record that is still outside the band in its last tail edges
    has not settled and raises.
    """
    times, errors = _record(times, errors, tail)
    if not (np.isfinite(band) and band > 0):
        raise ModelError("settling band must be positive")
    final = final_error(errors, tail) if final is None else float(final)
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= errors.size - tail:
        raise ModelError("error still leaves the %.3g s band in the last %d edges" % (band, tail))
    return float(times[outside[-1] + 1] - times[0])


def overshoot_pct(errors, final=None, tail=TAIL_CYCLES):
    """Largest excursion past final against the initial error, in percent of it."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < tail + 1 or not np.all(np.isfinite(errors)):
        raise ModelError("overshoot needs more than %d finite errors" % tail)
    final = final_error(errors, tail) if final is None else float(final)
    initial = errors[0] - final
    if initial == 0.0:
        raise ModelError("initial error equals the final error")
    excursion = -np.sign(initial) * (errors - final)
    return float(max(0.0, excursion.max()) / abs(initial) * 100.0)


# ---------------------------------------------------------------- start-up
def worst_settling(loops_in_use, start_errors, vctrl_errors, band, final=None):
    """(settling time, loop, start error, vctrl error) of the slowest case."""
    worst = None
    for loop in loops_in_use:
        for start in start_errors:
            for vctrl in vctrl_errors:
                times, errors = step_response(loop, start, vctrl)
                settle = settling_time(times, errors, band, final)
                if worst is None or settle > worst[0]:
                    worst = (settle, loop, start, vctrl)
    return worst


def relock(parameters):
    """Relock from standby with kept codes, each term in s.

    The logic waits its own count of cycles for the oscillator and the
    pump, so each term is the longer of that wait and the measured start.
    The oscillator's start is the later of its full swing and its settled
    frequency, since the varactor's gates settle after the enable.
    Both start together on wake, so only the longer of the two counts.
    The loop term runs from release: one reference period to the first
    aligned edge pair, then settling from either end of the first-edge
    error's range over the reference phase (plus and minus its worst
    magnitude where no range is given) and the vctrl error of either sign.
    """
    parameters = _checked(parameters)
    period = 1.0 / parameters["reference_hz"]
    terms = parameters["relock"]
    vctrl = terms["vctrl_error_v"]
    settle = worst_settling(loops(parameters), terms["start_errors_s"], (vctrl, -vctrl), parameters["band_s"])[0]
    oscillator = max(terms["oscillator_start_s"], terms["oscillator_settle_s"],
                     control.VCO_WAIT_CYCLES * period)
    pump = max(terms["pump_start_s"], control.PUMP_WAIT_CYCLES * period)
    loop = period + settle
    return {"oscillator": oscillator, "pump": pump, "loop": loop, "total": max(oscillator, pump) + loop}


def search_residue_hz(oscillator_hz):
    """Oscillator error left by the bank search: half a step and one count."""
    counts = control.STEP_COUNTS / 2 + 1
    return counts / control.TARGET_COUNT * oscillator_hz


def acquisition_cycles(parameters):
    """Reference cycles from release until every later edge pair is inside the lock window.

    The loop starts from the preset vctrl, off the lock point by the search
    residue at each point's gain, and from the first-edge error.
    """
    parameters = _checked(parameters)
    starts = parameters["relock"]["start_errors_s"]
    worst = 0
    for loop in loops(parameters):
        vctrl = search_residue_hz(loop.oscillator_hz) / loop.gain_hz_per_v
        settle = worst_settling([loop], starts, (vctrl, -vctrl), LOCK_WINDOW_S, final=0.0)[0]
        worst = max(worst, int(round(settle / loop.period)))
    return worst + 1


def flag_cycles(lock_cycles, timeout):
    """Cycles from the release to the lock flag, held under the logic's time-out."""
    count = getattr(control, "flag_cycles", None)
    if count is None:
        raise ModelError("albiq.control.flag_cycles is missing, so the time to the flag can't be counted")
    cycles = count(lock_cycles)
    if cycles > timeout:
        raise ModelError("the lock flag comes %d cycles after the release, beyond the logic's time-out of %d"
                         % (cycles, timeout))
    return cycles


def cold_start(parameters):
    """Cold start in s, from the logic's sequence and the model's acquisition.

    The path is the one that the logic takes with the target between two
    codes: four search windows, lock on the searched code, the rail check
    and both I/Q searches.
    """
    parameters = _checked(parameters)
    sequence = getattr(control, "cold_start_cycles", None)
    if sequence is None:
        raise ModelError("albiq.control.cold_start_cycles is missing, so the cold start can't be counted")
    lock_cycles = acquisition_cycles(parameters)
    flag = flag_cycles(lock_cycles, control.LOCK_TIMEOUT_CYCLES)
    cycles = sequence(lock_cycles)
    return {"lock": lock_cycles / parameters["reference_hz"],
            "flag": flag / parameters["reference_hz"],
            "total": cycles / parameters["reference_hz"]}


def relock_flag(parameters):
    """Time from the end of standby to the lock flag, in s.

    The logic waits its oscillator and pump start, then releases the loop
    from the first-edge error and the kept vctrl error. The flag follows the
    loop's entry into the early/late window by the clean run and the rail
    check. The relock row itself is judged on the phase, not the flag.
    """
    parameters = _checked(parameters)
    period = 1.0 / parameters["reference_hz"]
    terms = parameters["relock"]
    vctrl = terms["vctrl_error_v"]
    settle = worst_settling(loops(parameters), terms["start_errors_s"], (vctrl, -vctrl), LOCK_WINDOW_S, final=0.0)[0]
    lock_cycles = int(round(settle / period)) + 1
    wake = max(control.VCO_WAIT_CYCLES, control.PUMP_WAIT_CYCLES)
    return (wake + flag_cycles(lock_cycles, control.WAKE_TIMEOUT_CYCLES)) * period


# ---------------------------------------------------------------- figures
def run(parameters):
    """Every model figure of one corner, as printed by the model bench."""
    parameters = _checked(parameters)
    in_use = loops(parameters)
    for loop in in_use:
        if not stable(loop):
            raise ModelError("closed loop unstable at gain %.3g Hz/V, C2 %.3g F" % (loop.gain_hz_per_v, loop.c2_f))
    bandwidths = [bandwidth_hz(loop) for loop in in_use]
    crossovers = [crossover_hz(loop) for loop in in_use]
    margins = [phase_margin_deg(loop) for loop in in_use]

    total, sources = noisiest(parameters)[1:]

    relock_terms = relock(parameters)
    start_terms = cold_start(parameters)
    relock_flag_s = relock_flag(parameters)

    figures = {
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "crossover_min_mhz": min(crossovers) / 1e6,
        "phase_margin_deg":  min(margins),
        "jitter_ps":         total * 1e12,
    }
    for source in NOISE_SOURCES:
        figures["jitter_%s_ps" % source] = sources[source] * 1e12
    figures["relock_us"] = relock_terms["total"] * 1e6
    for term in ("oscillator", "pump", "loop"):
        figures["relock_%s_us" % term] = relock_terms[term] * 1e6
    figures["relock_flag_us"] = relock_flag_s * 1e6
    figures["cold_start_us"] = start_terms["total"] * 1e6
    figures["cold_start_lock_us"] = start_terms["lock"] * 1e6
    figures["cold_start_flag_us"] = start_terms["flag"] * 1e6
    return figures
