# ----------------------------------------------------------------------------
# spice.py : ngspice runs for command benches
# ----------------------------------------------------------------------------
import io
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner
def corner():
    """Corner of this run, from the environment that signoff sets."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run under signoff: %s unset" % ", ".join(missing))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }


# ---------------------------------------------------------------- deck
def control(outfile, vectors, commands=("run",)):
    """Batch control block that runs the analysis and writes vectors.

    commands run in place of the deck's own analysis, for an analysis that
    needs its vectors computed before they are written (an .ac's admittance).
    """
    return [
        ".option num_threads=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *commands,
        "wrdata %s %s" % (outfile, " ".join(vectors)),
        ".endc",
        ".end",
    ]


def deck(title, body, vectors, outfile, extra_includes=(), commands=("run",)):
    """Full deck text: corner header, cells, body and a wrdata of vectors."""
    env = corner()
    lines = [
        "* " + title,
        ".include %s" % env["header"],
        ".include %s" % env["netlist"],
    ]
    lines += [".include %s" % (ROOT / path) for path in extra_includes]
    lines += [body]
    lines += control(outfile, vectors, commands)
    return "\n".join(lines) + "\n"


def execute(folder, name, text, vectors, outfile=None):
    """Write a deck, run ngspice on it in folder and return its vectors.

    outfile is the wrdata file to read, name.dat unless given. Raises
    SimulationError on any ngspice error, a missing output file or a vector
    that is absent or not finite.
    """
    folder = pathlib.Path(folder)
    deckfile = folder / ("%s.sp" % name)
    outfile = folder / ("%s.dat" % name) if outfile is None else pathlib.Path(outfile)
    logfile = folder / ("%s.log" % name)
    if outfile.exists():
        outfile.unlink()
    deckfile.write_text(text)
    with open(logfile, "w") as log:
        result = subprocess.run(["ngspice", "-b", deckfile.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, result.returncode, logfile))
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in log_text:
            raise SimulationError("%s: '%s' in %s" % (name, marker, logfile))
    if not outfile.exists():
        raise SimulationError("%s: no output written, see %s" % (name, logfile))
    return read_wrdata(outfile, vectors)


def series_control(name, vectors, steps, analysis):
    """Control block that runs analysis once a step, each after its own
    setting lines, and writes each run's vectors to name_K.dat."""
    lines = [
        ".option num_threads=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for index, settings in enumerate(steps):
        lines += list(settings)
        lines += [analysis, "wrdata %s_%d.dat %s" % (name, index, " ".join(vectors))]
        # A failed analysis then leaves nothing that the next wrdata could write.
        lines.append("destroy all")
    return lines + [".endc", ".end"]


def run_series(name, body, vectors, steps, analysis, extra_includes=()):
    """Run one deck body under several settings in one ngspice session.

    Each step is a list of control lines (alter, option) given before its
    own analysis. The kit's device cards are read once for the session,
    which is most of the cost of a short run. Settings persist from step to
    step, so each step must set every source that any step changes. Returns
    the vectors of each step, in order.
    """
    if not steps:
        raise SimulationError("%s: no steps to run" % name)
    env = corner()
    folder = pathlib.Path(env["dir"])
    outputs = [folder / ("%s_%d.dat" % (name, index)) for index in range(len(steps))]
    for path in outputs:
        if path.exists():
            path.unlink()
    lines = ["* " + name, ".include %s" % env["header"], ".include %s" % env["netlist"]]
    lines += [".include %s" % (ROOT / path) for path in extra_includes]
    lines += [body]
    text = "\n".join(lines + series_control(name, vectors, steps, analysis)) + "\n"
    deckfile = folder / ("%s.sp" % name)
    logfile = folder / ("%s.log" % name)
    deckfile.write_text(text)
    with open(logfile, "w") as log:
        result = subprocess.run(["ngspice", "-b", deckfile.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, result.returncode, logfile))
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in log_text:
            raise SimulationError("%s: '%s' in %s" % (name, marker, logfile))
    found = []
    for path in outputs:
        if not path.exists():
            raise SimulationError("%s: %s was not written, see %s" % (name, path.name, logfile))
        found.append(read_wrdata(path, vectors))
    return found


# ---------------------------------------------------------------- interactive session
# An alter of a long vector answers "too many args" and leaves the old value.
ERROR_MARKERS = ("Error", "error:", "Timestep too small", "singular matrix", "too many args")


# ngspice's last fallback for an operating point is a transient from zero,
# 10 us long by default. On a top-level deck, whose tank rings, that ran for
# over 40 minutes (model bench's first-edge session at ff with the planted
# pump fault, where gmin and source stepping fail). A session keeps the
# default gmin and source stepping, cuts the fallback to 100 steps of 10 ps,
# and refuses a point found that way, because the bias block has not
# started within 1 ns. The first-edge session of that fault found its
# point by gmin stepping once each step was allowed 1000 Newton iterations
# instead of 100 (itl1), which is what ITERATIONS gives every session. With
# both lines the product's pfd and pump benches at ff gave the same figures,
# and its model bench at ff the same but for the first-edge range's upper
# end, 0.014 ps later (signoff sim runs of 2026-12-24).
#
# After divq's resize and refdly's retune, the first-edge session at ff with
# that fault failed gmin and source stepping again even so, and its transient
# fallback settled the bias block's beta multiplier in its other state. A
# shunt of 1e12 Ohm on every node (rshunt, under 2 pA at the rails) lets
# source stepping find the started state, the same as with the earlier
# refdly (first-edge deck of the clean-clone CI run of 2026-12-25).
OPTRAN = "1 1 1 10p 1n 0"
ITERATIONS = "itl1=1000 rshunt=1e12"
FALLBACK = "Transient op started"


# ngspice in pipe mode still echoes every command through readline. Where
# TERM is unset or dumb, readline scrolls a long line sideways and echoes
# it after a carriage return, so the session names a terminal that has
# cursor motion, keeps any user's inputrc out, and splits ngspice's output
# at line feeds only. The echo is then always one line behind the prompt.
PROMPT = re.compile(r"\s*ngspice \d+ ->")
SESSION_TERMINAL = "xterm"


def session_environment():
    """Environment of a session's ngspice, independent of the caller's terminal."""
    environment = dict(os.environ)
    environment["TERM"] = SESSION_TERMINAL
    environment["INPUTRC"] = os.devnull
    return environment


class Session:
    """One ngspice process in pipe mode, driven a command at a time.

    A transient can be stopped, its sources altered and resumed as often as
    a caller needs, with the caller deciding each step from the vectors so
    far. The transcript goes to name.log in the run folder. Use it as a
    context manager, so that ngspice is always ended.
    """

    MARKER = "@@albiq-session-ready@@"

    def __init__(self, name, body, vectors, extra_includes=(), options="num_threads=1"):
        env = corner()
        self.name = name
        self.vectors = list(vectors)
        self.folder = pathlib.Path(env["dir"])
        self.outfile = self.folder / ("%s.dat" % name)
        self.logfile = self.folder / ("%s.log" % name)
        self.started = False
        lines = ["* " + name, ".include %s" % env["header"], ".include %s" % env["netlist"]]
        lines += [".include %s" % (ROOT / path) for path in extra_includes]
        lines += [body, ".option %s" % options, ".end"]
        deckfile = self.folder / ("%s.sp" % name)
        deckfile.write_text("\n".join(lines) + "\n")
        self.log = open(self.logfile, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deckfile.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, env=session_environment())
        self.input = io.TextIOWrapper(self.process.stdin, encoding="utf-8")
        self.output = io.TextIOWrapper(self.process.stdout, encoding="utf-8", errors="replace",
                                       newline="\n")
        self.command("set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                     "option numdgt=12", "option %s" % ITERATIONS, "optran %s" % OPTRAN)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close()

    def command(self, *lines):
        """Send lines, wait until ngspice has done them and return its output."""
        if self.process.poll() is not None:
            raise SimulationError("%s: ngspice has ended, see %s" % (self.name, self.logfile))
        try:
            self.input.write("".join(line + "\n" for line in lines) + "echo %s\n" % self.MARKER)
            self.input.flush()
        except BrokenPipeError:
            raise SimulationError("%s: ngspice has ended, see %s" % (self.name, self.logfile)) from None
        said = []
        while True:
            line = self.output.readline()
            if not line:
                self.log.flush()
                raise SimulationError("%s: ngspice ended before its commands were done, see %s"
                                      % (self.name, self.logfile))
            self.log.write(line)
            if line.strip() == self.MARKER:
                break
            if not PROMPT.match(line):
                said.append(line)
        for marker in ERROR_MARKERS:
            if any(marker in line for line in said):
                self.log.flush()
                raise SimulationError("%s: '%s' from ngspice, see %s" % (self.name, marker, self.logfile))
        return "".join(said)

    def advance(self, *conditions):
        """Run or resume the deck's analysis until any of the stop conditions holds."""
        lines = ["delete all"] + ["stop when %s" % condition for condition in conditions]
        first = not self.started
        lines.append("resume" if self.started else "run")
        self.started = True
        said = self.command(*lines)
        if first and FALLBACK in said:
            self.log.flush()
            raise SimulationError("%s: operating point found only by the transient fallback, see %s"
                                  % (self.name, self.logfile))
        return said

    def waves(self):
        """Every saved vector so far, from the start of the analysis."""
        if self.outfile.exists():
            self.outfile.unlink()
        self.command("wrdata %s %s" % (self.outfile.name, " ".join(self.vectors)))
        if not self.outfile.exists():
            raise SimulationError("%s: no output written, see %s" % (self.name, self.logfile))
        return read_wrdata(self.outfile, self.vectors)

    def close(self):
        if self.process.poll() is None:
            try:
                # the session's time and iteration counts, for the log
                self.input.write("rusage all\nquit\n")
                self.input.flush()
            except BrokenPipeError:
                pass
            self.log.write(self.output.read())
        self.process.wait()
        self.log.close()


def mismatch_sample():
    """True when this run is a mismatch sample, from the corner header."""
    text = pathlib.Path(corner()["header"]).read_text()
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)", text)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise SimulationError("corner header does not say whether mismatch is on")
    return found[0] == "1"


def netlist_text(path, depth=0):
    """Text of a netlist with each .include line replaced by the file it names.

    signoff's cells netlist includes a cell given by its own netlist key (the
    wired divq view) rather than copying it, so the subcircuits it defines
    are only seen through its includes. A missing file is an error.
    """
    path = pathlib.Path(path)
    if depth > 8:
        raise SimulationError("includes nested too deep at %s" % path)
    if not path.exists():
        raise SimulationError("netlist %s does not exist" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", line, flags=re.IGNORECASE)
        if match:
            name = pathlib.Path(match.group(1).strip("\"'"))
            lines.append(netlist_text(name if name.is_absolute() else path.parent / name, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def schematics_missing(cells):
    """Schematic files of the cells that the signoff netlist does not define.

    A configuration that lists one block alone (divq) still needs the blocks
    around it in its benches, and those are taken from netlist/.
    """
    text = netlist_text(corner()["netlist"]).lower()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.MULTILINE))
    paths = []
    for cell in cells:
        if cell.lower() not in defined:
            path = pathlib.Path("netlist") / ("%s.spice" % cell)
            if not (ROOT / path).exists():
                raise SimulationError("no schematic for cell %s" % cell)
            paths.append(str(path))
    return paths


def run(name, body, vectors, extra_includes=(), commands=("run",)):
    """Run one deck of the current corner in its run folder, by default its own analysis."""
    folder = corner()["dir"]
    text = deck(name, body, vectors, "%s.dat" % name, extra_includes, commands)
    return execute(folder, name, text, vectors)


# ---------------------------------------------------------------- output
def read_wrdata(path, vectors):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or len(header) != len(vectors) + 1:
        raise SimulationError("%s: %d columns for %d vectors" % (path, data.shape[1], len(vectors)))
    if not np.all(np.isfinite(data)):
        raise SimulationError("%s: values that are not finite" % path)
    columns = {"time": data[:, 0]}
    for index, name in enumerate(vectors):
        columns[name] = data[:, index + 1]
    return columns


def figure(name, value):
    """Print one figure for signoff, refusing a value that is not finite."""
    value = float(value)
    if not np.isfinite(value):
        raise SimulationError("figure %s is not finite" % name)
    print("%s = %.6g" % (name, value), flush=True)
