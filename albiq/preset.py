# ----------------------------------------------------------------------------
# preset.py : vctrl preset voltage from the kept-voltage DAC
# ----------------------------------------------------------------------------
import contextlib
import os
import re

import numpy as np

from albiq import control, measure, spice

CODES = 1 << control.KEEP_BITS
SETTLE = 2.0e-6
CELLS = ["vkeep", "cp", "bias"]


class PresetError(RuntimeError):
    pass


def bits(code):
    if int(code) != code or not 0 <= code < CODES:
        raise PresetError("preset code %r outside 0..%d" % (code, CODES - 1))
    return [(int(code) >> k) & 1 for k in range(control.KEEP_BITS)]


# ---------------------------------------------------------------- temperature
def header_text_at(text, temperature):
    """Corner header text with its .temp line set to temperature."""
    if not re.search(r"(?m)^\.temp\s", text):
        raise PresetError("corner header has no .temp line")
    return re.sub(r"(?m)^\.temp\s.*$", ".temp %g" % temperature, text)


@contextlib.contextmanager
def temperature_of(temperature, tag):
    """Runs inside the block use this corner's header at another temperature."""
    if temperature is None:
        yield
        return
    env = spice.corner()
    path = env["dir"] / ("header_%s.spice" % tag)
    path.write_text(header_text_at(open(env["header"]).read(), temperature))
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = env["header"]


# ---------------------------------------------------------------- deck
def code_sources(code, vdd):
    return ["Vk%d     k%d 0  %g" % (bit, bit, vdd * level) for bit, level in enumerate(bits(code))]


def body(code, vdd):
    """Bias running, pump disabled, preset on at code and the monitor off."""
    return "\n".join([
        "Vdd     vdd     0  %g" % vdd,
        "Vss     vss     0  0",
        "Vbias   bias_en 0  %g" % vdd,
        "Vpreset preset  0  %g" % vdd,
        "Vmon    mon_en  0  0",
        "Vlow    low     0  0",
        "Vhigh   high    0  %g" % vdd,
    ] + code_sources(code, vdd) + [
        "Xbias   bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss bias",
        "Xload_vco  ibias_vco  ibias_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xvkeep  k0 k1 k2 k3 k4 preset mon_en vctrl tap above vdd vss vkeep",
        "Cw_above above vss 5f $ wire, estimate: logic input",
        "Xcp     low high low high ibias_cp vctrl preset tap low vdd vss cp",
        ".tran 5n %g" % SETTLE,
    ])


# ---------------------------------------------------------------- voltage
_found = {}


def preset_voltage(code, temperature=None):
    """vctrl in volts with preset on at code, at this corner (or temperature in C).

    A short run of the bias, the kept-voltage DAC and the disabled pump. A
    code is run once a temperature in each process, since the standby
    figures ask for the same taps several times.
    """
    env = spice.corner()
    heat = env["temp"] if temperature is None else float(temperature)
    key = (env["header"], int(code), heat)
    if key not in _found:
        text = body(code, env["vdd"])
        name = "preset_code%02d" % code
        if heat != env["temp"]:
            name += "_%gc" % heat
        with temperature_of(None if heat == env["temp"] else heat, name):
            waves = spice.run(name, text, ["v(vctrl)", "v(tap)"],
                              extra_includes=spice.schematics_missing(CELLS))
        _found[key] = settled(waves["time"], waves["v(vctrl)"])
    return _found[key]


def settled(time, value, window=50e-9, tolerance=1e-4):
    """Mean of the last window of value, refusing one still moving by tolerance volts."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] - time[0] < 2 * window:
        raise PresetError("run too short to judge settling")
    last = measure.mean_over(time, value, time[-1] - window, time[-1])
    before = measure.mean_over(time, value, time[-1] - 2 * window, time[-1] - window)
    if abs(last - before) > tolerance:
        raise PresetError("preset voltage still moving: %.4f then %.4f V" % (before, last))
    return float(last)
