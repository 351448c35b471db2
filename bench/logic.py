# ----------------------------------------------------------------------------
# logic.py : albiq_ctrl bench, reset test, lint, synthesis, co-simulation
# ----------------------------------------------------------------------------
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "albiq_ctrl.sv"
WRAPPER = ROOT / "rtl" / "albiq_cosim.v"
TESTBENCH = ROOT / "tb"
RESET_TB = TESTBENCH / "albiq_reset_tb.sv"
TOOLS = ["iverilog", "vvp", "verilator", "yosys", "ngspice", "g++", "make"]
SEED = 1

# ---------------------------------------------------------------- co-simulation pins
# Order of the wrapper's vectors, most significant bit first. The names are
# the top level's nodes where it has them. run has its own output port,
# which Verilator lists ahead of out_vec.
COSIM_INPUTS = (["ref", "rst_n", "standby", "pre", "early", "late", "cmp", "above",
                 "psel", "penable", "pwrite"]
                + ["paddr%d" % bit for bit in range(2, -1, -1)]
                + ["pwdata%d" % bit for bit in range(7, -1, -1)])
COSIM_OUTPUTS = (["run"]
                 + ["bias_en", "vco_en", "cp_en", "preset", "pfd_rst", "div_rst"]
                 + ["b%d" % bit for bit in range(3, -1, -1)]
                 + ["t%d" % bit for bit in range(4, -1, -1)]
                 + ["k%d" % bit for bit in range(4, -1, -1)]
                 + ["mon_en", "chop", "strobe", "locked"]
                 + ["prdata%d" % bit for bit in range(7, -1, -1)])
COSIM_DELAY = "100p"
BRIDGE_EDGE = "100p"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- folders and tools
def work_folder():
    """$SIGNOFF_DIR under signoff, build/logic when run by hand."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("missing tools: %s" % ", ".join(missing))


def run(command, folder, log_name, env=None):
    """Run a tool in folder with its output in a log; returns (code, text)."""
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=env)
    return result.returncode, log.read_text(errors="replace")


# ---------------------------------------------------------------- cocotb cases
def run_cases(folder):
    """Build albiq_ctrl in Icarus, run every cocotb case, return their records."""
    from cocotb_tools.runner import get_runner

    build = folder / "icarus"
    results = folder / "cases.jsonl"
    xml = folder / "cases.xml"
    for path in (results, xml):
        if path.exists():
            path.unlink()
    if str(TESTBENCH) not in sys.path:
        sys.path.insert(0, str(TESTBENCH))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    os.environ["ALBIQ_LOGIC_RESULTS"] = str(results)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="albiq_ctrl", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "icarus_build.log")
        runner.test(test_module="test_albiq_ctrl", hdl_toplevel="albiq_ctrl", build_dir=build,
                    test_dir=folder, results_xml=str(xml), seed=SEED, log_file=folder / "cases.log")
    except SystemExit as error:
        raise BenchError("cocotb run ended with exit %s" % error.code)
    except subprocess.CalledProcessError as error:
        raise BenchError("Icarus build failed: %s" % error)
    return tally(xml, results)


def tally(xml, results):
    """Cases from the cocotb results and the bench's own records.

    Every case in the results file must have one record and the other way
    round. A case that failed without a recorded miss counts one failure.
    """
    xml, results = pathlib.Path(xml), pathlib.Path(results)
    if not xml.exists() or not results.exists():
        raise BenchError("no results from the cocotb run")
    try:
        cases = ElementTree.parse(xml).getroot().iter("testcase")
        outcome = {}
        for element in cases:
            name = element.get("name")
            if not name or name in outcome:
                raise BenchError("results file: case name missing or repeated")
            failed = any(child.tag in ("failure", "error") for child in element)
            skipped = any(child.tag == "skipped" for child in element)
            outcome[name] = failed or skipped
    except ElementTree.ParseError as error:
        raise BenchError("results file unreadable: %s" % error)
    records = {}
    for number, line in enumerate(results.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            name, checks, misses = entry["case"], int(entry["checks"]), list(entry["misses"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError("record %d unreadable: %s" % (number, error))
        if name in records:
            raise BenchError("case %s recorded twice" % name)
        records[name] = {"checks": checks, "misses": misses, "notes": list(entry.get("notes", []))}
    if not outcome:
        raise BenchError("no cases ran")
    if set(records) != set(outcome):
        raise BenchError("cases without records: %s, records without cases: %s"
                         % (sorted(set(outcome) - set(records)), sorted(set(records) - set(outcome))))
    for name, failed in outcome.items():
        record = records[name]
        if failed and not record["misses"]:
            record["misses"].append("failed in cocotb without a recorded check")
        if record["misses"] and not failed:
            raise BenchError("case %s has misses but passed in cocotb" % name)
    return records


# ---------------------------------------------------------------- reset test
def reset_test(folder):
    """Unknown output bits of albiq_ctrl after reset, from the Icarus test."""
    code, text = run(["iverilog", "-g2012", "-o", "reset.vvp", str(RTL), str(RESET_TB)], folder, "reset_build.log")
    if code != 0:
        raise BenchError("reset test build failed, see reset_build.log")
    code, text = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    if code != 0:
        raise BenchError("reset test ended with exit %d, see reset.log" % code)
    return parse_reset(text)


def parse_reset(text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("reset test printed %d results" % len(found))
    return int(found[0])


# ---------------------------------------------------------------- lint and synthesis
def lint(folder):
    """Verilator lint of the controller and of the co-simulation wrapper."""
    misses = []
    for name, files, top in (("albiq_ctrl", [RTL], "albiq_ctrl"),
                             ("albiq_cosim", [RTL, WRAPPER], "albiq_cosim")):
        command = ["verilator", "--lint-only", "-Wall", "--top-module", top] + [str(path) for path in files]
        code, text = run(command, folder, "lint_%s.log" % name)
        messages = [line for line in text.splitlines() if line.startswith(("%Warning", "%Error"))]
        if code != 0 and not messages:
            raise BenchError("Verilator stopped without a message, see lint_%s.log" % name)
        misses += ["lint %s: %s" % (name, message) for message in messages]
    return misses


def synthesis(folder):
    """Yosys generic synthesis: no latch, no check problem, a non-empty netlist."""
    script = "\n".join([
        "read_slang %s" % RTL,
        "synth -top albiq_ctrl",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*",
        "select -assert-min 50 t:$_DFF*",
        "tee -o %s stat" % (folder / "synthesis_stat.txt"),
    ]) + "\n"
    (folder / "synthesis.ys").write_text(script)
    stat = folder / "synthesis_stat.txt"
    if stat.exists():
        stat.unlink()
    code, text = run(["yosys", "-q", "-s", "synthesis.ys"], folder, "synthesis.log")
    if code != 0:
        errors = [line for line in text.splitlines() if "ERROR" in line]
        if not errors:
            raise BenchError("Yosys ended with exit %d without an error line, see synthesis.log" % code)
        return ["synthesis: %s" % line.strip() for line in errors]
    if not stat.exists() or "albiq_ctrl" not in stat.read_text():
        raise BenchError("Yosys wrote no statistics")
    return []


# ---------------------------------------------------------------- co-simulation build
def build_cosim(folder, parameters=None):
    """Build albiq_cosim.so for d_cosim in folder and return its path.

    parameters are the wrapper's start-up waits (BIAS_WAIT_CYCLES,
    VCO_WAIT_CYCLES, PUMP_WAIT_CYCLES) for a run from preset operating points.
    """
    allowed = {"BIAS_WAIT_CYCLES", "VCO_WAIT_CYCLES", "PUMP_WAIT_CYCLES"}
    overrides = []
    for name, value in sorted((parameters or {}).items()):
        if name not in allowed or int(value) != value or value < 1:
            raise BenchError("albiq_cosim has no setting %s=%r" % (name, value))
        overrides.append("-G%s=%d" % (name, value))

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vlnggen = pathlib.Path(shutil.which("ngspice") or "ngspice").parent.parent \
        / "share" / "ngspice" / "scripts" / "vlnggen"
    if not vlnggen.exists():
        raise BenchError("no vlnggen at %s" % vlnggen)
    library = folder / "albiq_cosim.so"
    for path in [library] + list(folder.glob("*.h")):
        path.unlink(missing_ok=True)
    shutil.rmtree(folder / "albiq_cosim_obj_dir", ignore_errors=True)
    command = ["ngspice", str(vlnggen)] + (["--"] + overrides if overrides else []) + [str(RTL), str(WRAPPER)]
    code, text = run(command, folder, "cosim_build.log")

    # vlnggen quits with exit 0 when Verilator or the compiler fails
    if code != 0 or not library.exists() or "%Error" in text:
        raise BenchError("co-simulation build failed, see %s" % (folder / "cosim_build.log"))
    return library


def cosim_block(library, vdd="{vdd}"):
    """Bridges and the d_cosim instance of albiq_ctrl, on the top level's nodes.

    Digital nodes carry the suffix _d. Logic inputs are sampled at vdd/2 and
    outputs switch in 100 ps, 100 ps after the clock edge.
    """
    half = "{%s/2}" % vdd.strip("{}") if vdd.startswith("{") else "%g" % (float(vdd) / 2)
    inputs = " ".join(COSIM_INPUTS)
    inputs_d = " ".join(name + "_d" for name in COSIM_INPUTS)
    outputs = " ".join(COSIM_OUTPUTS)
    outputs_d = " ".join(name + "_d" for name in COSIM_OUTPUTS)
    return "\n".join([
        ".model albiq_adc adc_bridge(in_low=%s in_high=%s rise_delay=1p fall_delay=1p)" % (half, half),
        ".model albiq_dac dac_bridge(out_low=0 out_high=%s out_undef=%s input_load=1f t_rise=%s t_fall=%s)"
        % (vdd, half, BRIDGE_EDGE, BRIDGE_EDGE),
        '.model albiq_logic d_cosim(simulation="%s" delay=%s)' % (library, COSIM_DELAY),
        "Aalbiq_in [%s]\n+ [%s] albiq_adc" % (inputs, inputs_d),
        "Aalbiq_ctrl [%s]\n+ [%s] albiq_logic" % (inputs_d, outputs_d),
        "Aalbiq_out [%s]\n+ [%s] albiq_dac" % (outputs_d, outputs),
    ])


# ---------------------------------------------------------------- co-simulation smoke run
PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_TRANSFER_NS = 101.0
TRANSFER_NS = 3 * PERIOD_NS
READ_START_NS = FIRST_TRANSFER_NS + 2 * TRANSFER_NS


def pwl(transitions, vdd):
    """PWL text from (time_ns, level) with 100 ps edges."""
    points = ["0 %g" % (vdd * transitions[0][1])]
    level = transitions[0][1]
    for time, new in transitions[1:]:
        points.append("%gn %g" % (time, vdd * level))
        points.append("%gn %g" % (time + EDGE_NS, vdd * new))
        level = new
    return "pwl(%s)" % " ".join(points)


def apb_writes(transfers):
    """Bus levels for transfers of (address, data or None); each takes two
    cycles and starts 1 ns after a clock rising edge."""
    waves = {name: [(0, 0)] for name in COSIM_INPUTS[8:]}
    start = FIRST_TRANSFER_NS
    for address, data in transfers:
        levels = {"psel": 1, "pwrite": int(data is not None)}
        levels.update({"paddr%d" % bit: (address >> bit) & 1 for bit in range(3)})
        levels.update({"pwdata%d" % bit: ((data or 0) >> bit) & 1 for bit in range(8)})
        for name, level in levels.items():
            waves[name].append((start, level))
        waves["penable"].append((start + PERIOD_NS, 1))
        for name in ["psel", "penable", "pwrite"]:
            waves[name].append((start + 2 * PERIOD_NS, 0))
        start += TRANSFER_NS
    return waves


def smoke_deck(library, vdd=1.8):
    """Reset, BANK and CTRL writes and a BANK read through the bridges, then
    the first count window of the loop, which raises run."""
    clock_high = PERIOD_NS / 2 - EDGE_NS
    lines = [
        "* albiq_cosim smoke run",
        ".option num_threads=1",
        ".param vdd=%g" % vdd,
        "Vref ref 0 pulse(0 {vdd} 5n %gn %gn %gn %gn)" % (EDGE_NS, EDGE_NS, clock_high, PERIOD_NS),
        "Vrst rst_n 0 %s" % pwl([(0, 0), (41, 1)], vdd),
    ]
    for name in ["standby", "pre", "early", "late", "cmp", "above"]:
        lines.append("V%s %s 0 0" % (name, name))
    for name, wave in apb_writes([(1, 0x03), (0, 0x09), (1, None)]).items():
        lines.append("V%s %s 0 %s" % (name, name, pwl(wave, vdd)))
    lines += [
        cosim_block(library),
        ".tran 10p 230n",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran bias_rise when v(bias_en)=%g rise=1" % (vdd / 2),
        "meas tran bank_rise when v(b0)=%g rise=1" % (vdd / 2),
        "meas tran prdata_rise when v(prdata0)=%g rise=1 td=%gn" % (vdd / 2, READ_START_NS - 2),
        "meas tran run_rise when v(run)=%g rise=1" % (vdd / 2),
    ]
    for name in ["run", "bias_en", "div_rst", "pfd_rst", "vco_en", "b3", "b2", "b1", "b0", "t4", "t0",
                 "k4", "k3", "k0", "mon_en"]:
        lines.append("meas tran %s_end find v(%s) at=225n" % (name, name))
    lines += [
        "meas tran prdata1_read find v(prdata1) at=%gn" % (READ_START_NS + 12),
        "meas tran prdata2_read find v(prdata2) at=%gn" % (READ_START_NS + 12),
        "echo smoke_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# The library is built with one-cycle start-up waits, so the loop closes
# before the end, run is high in its first window, and the monitor is on at
# the low rail tap.
SMOKE_WAITS = {"BIAS_WAIT_CYCLES": 1, "VCO_WAIT_CYCLES": 1, "PUMP_WAIT_CYCLES": 1}
SMOKE_EXPECTED_LEVELS = {
    "run_end": 1, "bias_en_end": 1, "div_rst_end": 0, "pfd_rst_end": 0, "vco_en_end": 1,
    "b3_end": 0, "b2_end": 0, "b1_end": 1, "b0_end": 1,
    "t4_end": 1, "t0_end": 0, "k4_end": 0, "k3_end": 0, "k0_end": 1,
    "mon_en_end": 1,
    "prdata1_read": 1, "prdata2_read": 0,
}

# CTRL is written at the second transfer's access edge, bias_en follows one
# edge later, and prdata follows psel of the read. run rises five edges after
# bias_en (vco, pump, lock, window arm, window open).
SMOKE_EXPECTED_TIMES_NS = {
    "bank_rise": FIRST_TRANSFER_NS + 3 * PERIOD_NS + 14,
    "bias_rise": FIRST_TRANSFER_NS + 4 * PERIOD_NS + 14,
    "run_rise": FIRST_TRANSFER_NS + 9 * PERIOD_NS + 14,
    "prdata_rise": READ_START_NS,
}


def parse_smoke(text, vdd=1.8):
    """Misses of the smoke run from its measures. A failed measure is a miss,
    and a run that did not reach its end fails the bench."""
    if "smoke_run_complete" not in text:
        raise BenchError("smoke run did not finish")
    values = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE):
        values[name.lower()] = float(number)
    misses = []
    for name, level in SMOKE_EXPECTED_LEVELS.items():
        if name not in values:
            misses.append("cosim_smoke: measure %s failed" % name)
        elif abs(values[name] - level * vdd) > 0.1 * vdd:
            misses.append("cosim_smoke: %s %.3f V, expected %d" % (name, values[name], level))
    for name, edge in SMOKE_EXPECTED_TIMES_NS.items():
        if name not in values:
            misses.append("cosim_smoke: measure %s failed" % name)
        elif not 0 < values[name] * 1e9 - edge < 0.5:
            misses.append("cosim_smoke: %s at %.3f ns, expected just after %.0f ns"
                          % (name, values[name] * 1e9, edge))
    return misses


def smoke(folder):
    folder = pathlib.Path(folder)
    library = build_cosim(folder / "cosim", SMOKE_WAITS)
    deck = folder / "cosim_smoke.sp"
    deck.write_text(smoke_deck(library))
    code, text = run(["ngspice", "-b", deck.name], folder, "cosim_smoke.log")
    if code != 0:
        raise BenchError("smoke run ended with exit %d, see cosim_smoke.log" % code)
    return parse_smoke(text)


# ---------------------------------------------------------------- main
def main():
    check_tools()
    folder = work_folder()

    records = run_cases(folder)
    smoke_misses = smoke(folder)
    records["cosim_smoke"] = {"checks": len(SMOKE_EXPECTED_LEVELS) + len(SMOKE_EXPECTED_TIMES_NS),
                              "misses": smoke_misses, "notes": []}
    unknown = reset_test(folder)
    other_misses = lint(folder) + synthesis(folder)

    failures = sum(len(record["misses"]) for record in records.values()) + len(other_misses)
    for name, record in sorted(records.items()):
        for miss in record["misses"]:
            print("miss %s: %s" % (name, miss))
        for note in record["notes"]:
            print("note %s: %s" % (name, note))
    for miss in other_misses:
        print("miss %s" % miss)
    print("cases run: %s" % " ".join(sorted(records)))
    print("failures = %d" % failures)
    print("cases = %d" % len(records))
    print("reset_unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print("logic bench: %s" % error, file=sys.stderr)
        sys.exit(1)
