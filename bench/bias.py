# ----------------------------------------------------------------------------
# bias.py : bias block currents, start-up, power and Icp·R
# ----------------------------------------------------------------------------
import os
import re

import numpy as np

from albiq import spice
from albiq.measure import MeasureError

ENABLE_AT = 100e-9
STOP = 2.5e-6
SETTLED = 0.05

# Test resistor of the loop filter's geometry, 4.65 kOhm at tt.
TEST_RESISTOR = "w=1.41 l=19.0"

OUTPUTS = [
    # port         vector       load pfet (diode from vdd)
    ("ibias_cp",   "icp_ua",   "w=15 l=1.6 m=16 mult=16 ad=4.35 as=4.35 pd=30.58 ps=30.58"),
    ("ibias_vco",  "ivco_ua",  "w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"),
    ("ibias_trim", "itrim_ua", "w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"),
    ("ibias_iq",   "iiq_ua",   "w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"),
]


# ---------------------------------------------------------------- deck
def body():
    lines = [
        "vdd vdd 0 {vdd}",
        "ven en 0 pwl(0 0 %g 0 %g {vdd})" % (ENABLE_AT, ENABLE_AT + 100e-12),
        "xdut en %s vdd 0 bias" % " ".join(port for port, _, _ in OUTPUTS),
    ]
    for port, _, load in OUTPUTS:
        lines.append("vmeter_%s vdd load_%s 0" % (port, port))
        lines.append("xload_%s %s %s load_%s load_%s sky130_fd_pr__pfet_01v8 %s"
                     % (port, port, port, port, port, load))

    # test resistor
    lines.append("vtest rtest 0 1")
    lines.append("xtest rtest 0 0 sky130_fd_pr__res_high_po %s" % TEST_RESISTOR)

    lines.append(".tran 1n %g" % STOP)
    return "\n".join(lines)


VECTORS = (["i(vdd)", "i(vtest)"]
           + ["i(vmeter_%s)" % port for port, _, _ in OUTPUTS])


# ---------------------------------------------------------------- measures
def settle_time(time, value):
    """Time from enable until value stays within SETTLED of its final value."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > SETTLED * abs(final))[0]
    if outside.size == 0 or time[outside[-1]] < ENABLE_AT:
        raise MeasureError("output never left its final value after enable")
    if time[outside[-1]] > 0.9 * STOP:
        raise MeasureError("output still moving at the end of the run")
    return time[outside[-1] + 1] - ENABLE_AT


def measure(name):
    return readings(spice.run(name, body(), VECTORS), spice.corner()["vdd"])


def readings(data, vdd):
    """Final output currents, start-up time, own power and Icp·R."""
    time = data["time"]
    currents = {}
    for port, vector, _ in OUTPUTS:
        currents[vector] = data["i(vmeter_%s)" % port]
    loads = sum(currents.values())
    supply = -data["i(vdd)"] - loads
    resistance = -1.0 / data["i(vtest)"][-1]
    if not np.isfinite(resistance) or resistance <= 0:
        raise MeasureError("test resistor reads %g ohm" % resistance)

    final = {vector: value[-1] for vector, value in currents.items()}
    for vector, value in final.items():
        if value <= 0:
            raise MeasureError("%s is %g A, no current" % (vector, value))
    startup = max(settle_time(time, value) for value in currents.values())
    return {
        "final": final,
        "startup": startup,
        "power": supply[-1] * vdd,
        "product": final["icp_ua"] * resistance,
    }


# ---------------------------------------------------------------- typical reference
def typical_header():
    """Header of this run moved to the typical corner, for the Icp·R reference."""
    env = spice.corner()
    text = open(env["header"]).read()
    text = re.sub(r"parameters_fet_\w+\.spice", "parameters_fet_tt.spice", text)
    text = re.sub(r"parameters_res_\w+\.spice", "parameters_res_nom.spice", text)
    text = re.sub(r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice", text)
    text = re.sub(r"corners/\w\w\.spice", "corners/tt.spice", text)
    text = re.sub(r"corners/\w\w/", "corners/tt/", text)
    text = re.sub(r"res_\w+?__cap_\w+?(__lin)?\.spice",
                  lambda match: "res_typical__cap_typical%s.spice" % (match.group(1) or ""), text)
    text = re.sub(r"(?m)^\.temp .*$", ".temp 27", text)
    text = re.sub(r"(?m)^\.param vdd\s*=.*$", ".param vdd=1.8", text)
    for needed in ("parameters_fet_tt", "corners/tt.spice", "res_typical__cap_typical", ".temp 27"):
        if needed not in text:
            raise spice.SimulationError("typical header lacks %s" % needed)
    path = env["dir"] / "typical_header.spice"
    path.write_text(text)
    return path


def typical_product():
    env = spice.corner()
    header = env["header"]
    os.environ["SIGNOFF_HEADER"] = str(typical_header())
    try:
        data = spice.run("bias_typical", body(), VECTORS)
    finally:
        os.environ["SIGNOFF_HEADER"] = header
    current = data["i(vmeter_ibias_cp)"][-1]
    return current * -1.0 / data["i(vtest)"][-1]


# ---------------------------------------------------------------- main
def main():
    result = measure("bias")
    reference = typical_product()
    for vector, value in result["final"].items():
        spice.figure(vector, value * 1e6)
    spice.figure("startup_us", result["startup"] * 1e6)
    spice.figure("power_mw", result["power"] * 1e3)
    spice.figure("icp_r_product_pct", 100.0 * (result["product"] / reference - 1.0))


if __name__ == "__main__":
    main()
