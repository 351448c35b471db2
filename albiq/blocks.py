# ----------------------------------------------------------------------------
# blocks.py : block measurements for the loop model
# ----------------------------------------------------------------------------
import math
import pathlib
import re

import numpy as np

from albiq import control, measure, oscillator, spice, stimulus

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

TARGET_HZ = control.REFERENCE_HZ * control.RATIO
REFERENCE_PERIOD = 1.0 / control.REFERENCE_HZ

# model grid and .noise ranges
GRID_START = 1e3
GRID_STOP = 100e6
GRID_PER_DECADE = 5
NOISE_STOP = 1e12
NOISE_PER_DECADE = 5

PSD_FLOOR = 1e-60

MOSFET_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                "rbps", "rbsb", "rd", "rg", "rs"}


class BlockError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlists
def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in a netlist text."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def element_nodes(words, known):
    """Nodes of one element line; known holds the subcircuit and model names."""
    kind = words[0][0].lower()
    if kind in "rclvi":
        return [word.lower() for word in words[1:3]]
    if kind == "x":
        nodes = []
        for word in words[1:]:
            if "=" in word or word.lower() in known or word.lower().startswith("sky130_fd_pr__"):
                break
            nodes.append(word.lower())
        return nodes
    raise BlockError("element %s is of a kind the node reader does not know" % words[0])


def block_nodes(cells, name):
    """Ports and inner nodes of one subcircuit."""
    if name not in cells:
        raise BlockError("no subcircuit %s" % name)
    ports, elements = cells[name]
    inner = []
    for words in elements:
        for node in element_nodes(words, cells):
            if node not in ports and node not in inner and node != "0":
                inner.append(node)
    return ports, inner


def instance_nets(cells, parent, instance):
    """{port: net} of one instance line inside parent."""
    ports, elements = cells[parent]
    for words in elements:
        if words[0].lower() == instance.lower():
            nodes = element_nodes(words, cells)
            child = words[len(nodes) + 1].lower()
            child_ports = cells[child][0]
            if len(child_ports) != len(nodes):
                raise BlockError("%s has %d nets for %d ports" % (instance, len(nodes), len(child_ports)))
            return child, dict(zip(child_ports, nodes))
    raise BlockError("no instance %s in %s" % (instance, parent))


# ---------------------------------------------------------------- tables
def read_table(path):
    """Named columns of a wrdata file; a repeated name keeps its first column."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockError("%s was not written" % path)
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise BlockError("%s: %d columns under %d names" % (path, data.shape[1], len(names)))
    if not np.all(np.isfinite(data)):
        raise BlockError("%s holds values that are not finite" % path)
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def contributions(table):
    """{device: output PSD} from a noise1 table, checked against the total.

    ngspice writes each device's total beside its parts (flicker, channel,
    terminal resistances). Only the totals are kept, and their sum must give
    the output spectrum, which catches a lost device or a negative part.
    """
    if "onoise_spectrum" not in table:
        raise BlockError("no onoise_spectrum in the noise table")
    total = table["onoise_spectrum"] ** 2
    devices = {}
    for name, column in table.items():
        if name == "onoise_spectrum" or not re.match(r"onoise[._]", name):
            continue
        if name.endswith("_1overf") or name.endswith("_thermal"):
            continue
        if name.startswith("onoise.") and name.rsplit(".", 1)[1] in MOSFET_PARTS:
            continue
        devices[name] = column ** 2
    if not devices:
        raise BlockError("noise table holds no device contributions")
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.02, atol=0):
        worst = np.max(np.abs(summed / total - 1))
        raise BlockError("device contributions miss the total by %.1f%%" % (100 * worst))
    return devices


def device_path(name):
    """Instance path of a noise contribution, e.g. ['xbias', 'xcopy']."""
    body = re.sub(r"^onoise[._]", "", name)
    parts = body.split(".")
    if len(parts) < 3:
        raise BlockError("unexpected device name %s" % name)
    return [part.lower() for part in parts[1:-1]]


def group_sum(devices, prefix):
    """Sum of the contributions whose instance path starts with prefix."""
    prefix = [part.lower() for part in prefix]
    chosen = [psd for name, psd in devices.items() if device_path(name)[:len(prefix)] == prefix]
    if not chosen:
        raise BlockError("no device under %s" % ".".join(prefix))
    return sum(chosen)


# ---------------------------------------------------------------- spectra
def model_grid():
    decades = math.log10(GRID_STOP / GRID_START)
    count = int(round(decades * GRID_PER_DECADE)) + 1
    return np.logspace(math.log10(GRID_START), math.log10(GRID_STOP), count)


def psd_at(frequency, spectrum, at):
    """Log-log interpolation of a PSD; flat below the first point, zero above the last.

    A device that is off can give exactly zero, which is kept as a floor far
    below any noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise BlockError("a spectrum needs two or more points of equal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BlockError("spectrum frequencies must be positive and rising")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise BlockError("a PSD must be finite and not negative")
    at = np.asarray(at, dtype=float)
    inside = np.exp(np.interp(np.log(np.clip(at, frequency[0], frequency[-1])),
                              np.log(frequency), np.log(np.maximum(spectrum, PSD_FLOOR))))
    return np.where(at > frequency[-1] * (1 + 1e-9), 0.0, inside)


def sampled_psd(at, frequency, spectrum, window, rate):
    """PSD of a noise averaged over a window and sampled once a period.

    Sum over aliases m of S(|f - m rate|) sinc^2((f - m rate) window). A
    white spectrum gives S / (window rate); a spectrum well below the rate
    passes as S. Multiply by (window rate)^2 for a gated current, or by
    (window / current)^2 for edge timing.
    """
    if not (window > 0 and rate > 0):
        raise BlockError("window and rate must be positive")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    top = int(np.ceil(np.max(frequency) / rate)) + 1
    aliases = np.arange(-top, top + 1)
    shifted = at[:, None] - aliases[None, :] * rate
    values = psd_at(frequency, spectrum, np.abs(shifted))
    return np.sum(values * np.sinc(shifted * window) ** 2, axis=1)


def gated_current_psd(at, frequency, spectrum, window, rate):
    """Baseband PSD of a current passed only during a window once a period."""
    return (window * rate) ** 2 * sampled_psd(at, frequency, spectrum, window, rate)


def edge_timing_psd(at, frequency, spectrum, window, current, rate):
    """Timing PSD of an edge from the noise current on its node, s^2/Hz.

    The node moves half the supply in window at the drive current, so a
    charge error q moves the crossing by q / current.
    """
    if not current > 0:
        raise BlockError("edge drive current must be positive")
    return (window / current) ** 2 * sampled_psd(at, frequency, spectrum, window, rate)


def pairs(frequency, spectrum):
    return [[float(f), float(s)] for f, s in zip(frequency, spectrum)]


# ---------------------------------------------------------------- edges
def edge_state(time, value, level, direction, after, before):
    """(time, slew) of the last crossing of level inside (after, before].

    The slew is the secant across the crossing's own simulator step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = measure.crossings(time, value, level, direction)
    edges = edges[(edges > after) & (edges <= before)]
    if edges.size == 0:
        raise BlockError("no %s crossing between %.4g and %.4g s" % (direction, after, before))
    at = float(edges[-1])
    index = int(np.searchsorted(time, at))
    index = min(max(index, 1), time.size - 1)
    slew = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    if direction == "fall":
        slew = -slew
    if not slew > 0:
        raise BlockError("crossing at %.4g s has no %s slope" % (at, direction))
    return at, float(slew)


def last_before(edges, at):
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < at]
    if earlier.size == 0:
        raise BlockError("no edge before %.4g s" % at)
    return float(earlier.max())


def values_at(waves, names, at):
    return {name: float(np.interp(at, waves["time"], waves[name])) for name in names}


# ---------------------------------------------------------------- kicks
def kick_shifts(crossings, kicks, tails=(0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9)):
    """Timing shift that each kick leaves on a run of crossings.

    Each kick gives a step at once and a part that settles with a time
    constant shared by all kicks (the amplitude's own recovery). The shifts
    come from one least-squares fit with the period and a slow drift, for
    the time constant of least residual. Positive means later crossings.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or crossings.size < 3 * (2 * kicks.size + 3):
        raise BlockError("too few crossings for %d kicks" % kicks.size)
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise BlockError("crossings and kicks must rise strictly")
    if kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise BlockError("kicks must fall inside the crossings")
    index = np.arange(crossings.size, dtype=float)
    scale = index[-1]
    best = None
    for tail in tails:
        columns = [np.ones_like(index), index, (index / scale) ** 2]
        for kick in kicks:
            after = crossings > kick
            elapsed = np.where(after, crossings - kick, 0.0)
            columns.append(after.astype(float))
            columns.append(np.where(after, 1.0 - np.exp(-elapsed / tail), 0.0))
        matrix = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(matrix, crossings - crossings[0], rcond=None)
        if rank < matrix.shape[1]:
            raise BlockError("kick fit is singular; kicks too close together")
        residual = float(np.sum((matrix @ solution - crossings + crossings[0]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution)
    solution = best[1]
    period = solution[1]
    steps = solution[3::2] + solution[4::2]
    return steps, float(period)


def kick_phases(crossings, kicks, period):
    """Phase of each kick after the rising crossing before it, radians."""
    phases = []
    for kick in kicks:
        phases.append(2 * np.pi * ((kick - last_before(crossings, kick)) / period % 1.0))
    return np.array(phases)


def fourier_fit(phases, values, order=4):
    """Coefficients of a Fourier series fitted to samples over one cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * order + 2:
        raise BlockError("need %d or more samples for order %d" % (2 * order + 2, order))
    columns = [np.ones_like(phases)]
    for k in range(1, order + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    coefficients, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank < len(columns):
        raise BlockError("kick phases do not spread over the cycle")
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    order = (len(coefficients) - 1) // 2
    value = np.full(phases.shape, coefficients[0])
    for k in range(1, order + 1):
        value = value + coefficients[2 * k - 1] * np.cos(k * phases) + coefficients[2 * k] * np.sin(k * phases)
    return value


def phase_noise(at, carrier, sensitivity, devices, steered):
    """Phase PSD S_phi (rad^2/Hz) at offsets at, from the cycle's noise.

    sensitivity holds the phase shift per charge (rad/C) at each bias point
    of the cycle, evenly spaced. devices maps each device to a list of
    (frequency, PSD of its current into the tank) at those points; steered
    maps it to +1 or -1 per point where its current reaches the tank
    through the switching pair, else to None. Per device, the DC part of the
    effective sensitivity takes the low-frequency noise and the rest takes
    the noise at the carrier.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    count = sensitivity.size
    total = np.zeros(at.shape)
    for name, points in devices.items():
        if len(points) != count:
            raise BlockError("%s has %d bias points for %d sensitivities" % (name, len(points), count))
        sign = steered.get(name)
        sign = np.ones(count) if sign is None else np.asarray(sign, dtype=float)
        low = np.array([np.sqrt(psd_at(f, s, at)) for f, s in points])
        high = np.array([np.sqrt(psd_at(f, s, [carrier])[0]) for f, s in points])
        weight = (sensitivity * sign)[:, None]
        dc_low = np.mean(weight * low, axis=0)
        dc_high = np.mean(weight[:, 0] * high)
        spread = np.mean((sensitivity * high) ** 2) - dc_high ** 2
        total += dc_low ** 2 + max(spread, 0.0)
    return total / (2 * np.pi * at) ** 2


def dbc(phase_psd):
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


# ---------------------------------------------------------------- start-up
def envelope(time, value, period):
    """Peak of |value| in each whole period: (centre times, peaks)."""
    time = np.asarray(time, dtype=float)
    value = np.abs(np.asarray(value, dtype=float))
    edges = np.arange(time[0], time[-1] - period, period)
    centres, peaks = [], []
    for start in edges:
        inside = (time >= start) & (time < start + period)
        if np.count_nonzero(inside) < 4:
            raise BlockError("fewer than four points a period in the start-up run")
        centres.append(start + period / 2)
        peaks.append(value[inside].max())
    return np.array(centres), np.array(peaks)


def start_time(centres, peaks, enable, floor, share=0.9):
    """Time from enable to share of the final amplitude, started from floor.

    The run starts from a kick larger than the tank's thermal noise, so the
    exponential growth fitted between 0.1 and 10% of the final amplitude is
    carried back from the kick's amplitude down to floor. At ff the swing
    grows about threefold a period, so a narrower window holds too few.
    """
    centres = np.asarray(centres, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if centres.size < 10 or centres.shape != peaks.shape:
        raise BlockError("start-up envelope is too short")
    final = np.median(peaks[-max(3, peaks.size // 10):])
    reached = np.nonzero(peaks >= share * final)[0]
    if reached.size == 0 or reached[0] == 0:
        raise BlockError("oscillator does not reach %.0f%% of its amplitude" % (100 * share))
    growing = np.nonzero((peaks > 0.001 * final) & (peaks < 0.1 * final)
                         & (np.arange(peaks.size) < reached[0]))[0]
    if growing.size < 3:
        raise BlockError("too few periods of exponential growth to fit")
    rate, intercept = np.polyfit(centres[growing], np.log(peaks[growing]), 1)
    if not rate > 0:
        raise BlockError("start-up envelope does not grow")
    first = np.nonzero(centres > enable)[0]
    kick_amplitude = math.exp(intercept + rate * centres[first[0]])
    extra = max(0.0, math.log(kick_amplitude / floor) / rate)
    return float(centres[reached[0]] - enable + extra), float(rate)


# ---------------------------------------------------------------- filter
def series_rc(frequency, impedance):
    """(R, C) of a series RC from its impedance at two or more frequencies.

    Each frequency must give the same R and C within 2%, or the network is
    not the series RC that the model takes it for.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 2 or frequency.shape != impedance.shape:
        raise BlockError("need two or more impedance points")
    if not np.all(np.isfinite(impedance)):
        raise BlockError("impedance that is not finite")
    resistance = impedance.real
    capacitance = -1.0 / (2 * np.pi * frequency * impedance.imag)
    if np.any(resistance <= 0) or np.any(capacitance <= 0):
        raise BlockError("impedance is not a series RC")
    for values, label in ((resistance, "R"), (capacitance, "C")):
        if np.ptp(values) > 0.02 * np.mean(values):
            raise BlockError("%s moves by %.1f%% with frequency" % (label, 100 * np.ptp(values) / np.mean(values)))
    return float(np.mean(resistance)), float(np.mean(capacitance))


# ---------------------------------------------------------------- decks
def spice_number(text):
    """Value of a SPICE number with an engineering suffix (2.0n, 40f, 9k)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise BlockError("%r is not a SPICE number" % text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def cells():
    """Every subcircuit that the run's decks can use."""
    text = spice.netlist_text(spice.corner()["netlist"])
    for path in ("netlist/albiq.spice", "netlist/coil.spice"):
        text += "\n" + (spice.ROOT / path).read_text()
    return subcircuits(text)


def without_analysis(text):
    """Deck body with its .ic and .tran lines taken out."""
    return "\n".join(line for line in text.splitlines()
                     if not re.match(r"\s*\.(ic|tran)\b", line, flags=re.IGNORECASE))


def noise_run(name, body, output, source, op_vectors, devices=False,
              start=GRID_START, stop=NOISE_STOP):
    """Operating point and .noise of one deck body.

    Returns (frequency, output PSD, device PSDs or None, op values). The
    sparse solver is set, because .noise does not work with KLU.
    """
    return noise_series(name, body, output, source, op_vectors, [[]], devices, start, stop)[0]


def noise_series(name, body, output, source, op_vectors, steps, devices=False,
                 start=GRID_START, stop=NOISE_STOP):
    """noise_run() once a step of control lines (alter), all in one session.

    output and source are one name for every step or a list of one a step.
    """
    env = spice.corner()
    folder = env["dir"]
    if not steps:
        raise BlockError("%s: no steps to run" % name)
    outputs = [output] * len(steps) if isinstance(output, str) else list(output)
    sources = [source] * len(steps) if isinstance(source, str) else list(source)
    if len(outputs) != len(steps) or len(sources) != len(steps):
        raise BlockError("%s: %d outputs and %d sources for %d steps" % (name, len(outputs), len(sources), len(steps)))
    files = []
    for index in range(len(steps)):
        tag = name if len(steps) == 1 else "%s_%d" % (name, index)
        files.append((tag, folder / ("%s_op.dat" % tag), folder / ("%s_devices.dat" % tag)))
    for tag, *extras in files:
        for path in extras + [folder / ("%s.dat" % tag)]:
            if path.exists():
                path.unlink()
    summary = " 1" if devices else ""
    control = [
        ".option num_threads=1",
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for settings, (tag, op_file, device_file), out, into in zip(steps, files, outputs, sources):
        control += list(settings)
        control += [
            "op",
            "wrdata %s %s" % (op_file.name, " ".join(op_vectors)),
            "noise %s %s dec %d %g %g%s" % (out, into, NOISE_PER_DECADE, start, stop, summary),
            "setplot noise1",
        ]
        if devices:
            control.append("wrdata %s all" % device_file.name)
        control.append("wrdata %s.dat onoise_spectrum" % tag)
        # Plot names start again from op1 and noise1 once every plot is gone.
        control.append("destroy all")
    control += [".endc", ".end"]
    lines = ["* " + name, ".include %s" % env["header"], ".include %s" % env["netlist"]]
    text = "\n".join(lines + [body] + control) + "\n"
    spice.execute(folder, name, text, ["onoise_spectrum"], outfile=folder / ("%s.dat" % files[0][0]))
    found = []
    for tag, op_file, device_file in files:
        spectrum_file = folder / ("%s.dat" % tag)
        if not spectrum_file.exists():
            raise BlockError("%s was not written" % spectrum_file)
        columns = spice.read_wrdata(spectrum_file, ["onoise_spectrum"])
        frequency = columns["time"]
        spectrum = columns["onoise_spectrum"] ** 2
        operating = read_table(op_file)
        values = {}
        for vector in op_vectors:
            if vector.lower() not in {key.lower() for key in operating}:
                raise BlockError("%s: %s missing from the operating point" % (tag, vector))
            values[vector] = float(next(column for key, column in operating.items()
                                        if key.lower() == vector.lower())[0])
        parts = contributions(read_table(device_file)) if devices else None
        found.append((frequency, spectrum, parts, values))
    return found


def held_node(target, value):
    """Lines that hold target at value and read its current as v(out) in A."""
    return "\n".join([
        "Vsense %s held 0" % target,
        "Vhold held 0 dc %.6g ac 1" % value,
        "Hout out 0 Vsense 1",
    ])


# ---------------------------------------------------------------- frozen edges
def frozen_edges(name, library, cell, edges, vdd):
    """Timing PSD and rms per edge that each switching node adds to its edge.

    edges holds (values, node, direction, slew, rate) for nodes of one cell.
    For each, every other node of the cell is held at its value at the
    crossing, so the node's own devices are at the bias point of the edge.
    Their noise current, integrated over the time the node takes to move
    half the supply and divided by the drive current, is the timing error.
    Every node is held by its own source and its current read through its
    own sense source, so that one deck serves every edge, each a step of one
    session with the sources set to that edge's values.
    """
    ports, inner = block_nodes(library, cell)
    labels = ports + inner
    tags = {label: re.sub(r"\W", "_", label) for label in labels}
    lines = ["Xblock %s %s" % (" ".join(ports), cell)]
    steps, outputs, sources = [], [], []
    for values, node, _, _, _ in edges:
        missing = [label for label in labels if label not in values]
        if missing:
            raise BlockError("%s: no value for nodes %s of %s" % (name, ", ".join(missing), cell))
        steps.append(["alter vhold_%s dc = %.6g" % (tags[label], values[label]) for label in labels])
        outputs.append("v(out_%s)" % tags[node])
        sources.append("Vhold_%s" % tags[node])
    first = edges[0][0]
    for label in labels:
        target = label if label in ports else "xblock.%s" % label
        lines += ["Vsense_%s %s held_%s 0" % (tags[label], target, tags[label]),
                  "Vhold_%s held_%s 0 dc %.6g ac 1" % (tags[label], tags[label], first[label]),
                  "Hout_%s out_%s 0 Vsense_%s 1" % (tags[label], tags[label], tags[label])]
    runs = noise_series(name, "\n".join(lines), outputs, sources,
                        ["i(Vsense_%s)" % tags[label] for label in labels], steps)
    grid = model_grid()
    found = []
    for (frequency, spectrum, _, op), (_, node, direction, slew, rate) in zip(runs, edges):
        current = op["i(Vsense_%s)" % tags[node]] * (1 if direction == "rise" else -1)
        if not current > 0:
            raise BlockError("%s: the devices on %s do not drive its %s edge (%.3g A)"
                             % (name, node, direction, current))
        window = 0.5 * vdd / slew
        timing = edge_timing_psd(grid, frequency, spectrum, window, current, rate)
        found.append((timing, math.sqrt(spectrum_variance(frequency, spectrum, window)) / current))
    return found


def spectrum_variance(frequency, spectrum, window):
    """Variance of the charge that a noise current moves in window, C^2."""
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 2000)
    weight = (window * np.sinc(grid * window)) ** 2
    return float(np.trapezoid(psd_at(frequency, spectrum, grid) * weight, grid))


# ---------------------------------------------------------------- operating points
def lock_voltage(voltages, frequencies, target=TARGET_HZ):
    """vctrl at which a rising tuning curve meets target, inside the curve."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or voltages.shape != frequencies.shape:
        raise BlockError("need two or more tuning points of equal length")
    if not np.all(np.isfinite(frequencies)):
        raise BlockError("tuning curve holds frequencies that are not finite")
    above = np.nonzero(np.diff(np.sign(frequencies - target)) > 0)[0]
    if above.size != 1:
        raise BlockError("tuning curve crosses %.4g GHz rising %d times" % (target / 1e9, above.size))
    k = above[0]
    share = (target - frequencies[k]) / (frequencies[k + 1] - frequencies[k])
    return float(voltages[k] + share * (voltages[k + 1] - voltages[k]))


def operating_points(code, low, high, step, capacitance_points, pump_levels, pump_up, pump_down, curve=None):
    """Gain, vctrl load and pump currents at the midpoints of a vctrl sweep.

    The gain at each midpoint is the slope between its two neighbours, so a
    flat or falling stretch shows as it is. curve, a (vctrl, frequency) pair
    already run on a finer grid, takes the place of new runs; its points that
    reach into low..high are used.
    """
    if curve is None:
        voltages = np.round(np.arange(low - step / 2, high + step / 2 + 1e-9, step), 4)
        frequencies = oscillator.Frequencies("point_f").curve(code, voltages)
    else:
        voltages, frequencies = (np.asarray(values, dtype=float) for values in curve)
        if voltages.shape != frequencies.shape or voltages.size < 2 or np.any(np.diff(voltages) <= 0):
            raise BlockError("curve needs rising vctrl points, one frequency each")
        inside = np.nonzero((voltages[1:] > low - 1e-9) & (voltages[:-1] < high + 1e-9))[0]
        if inside.size == 0:
            raise BlockError("curve does not reach %.2f to %.2f V" % (low, high))
        keep = np.arange(inside[0], inside[-1] + 2)
        voltages, frequencies = voltages[keep], frequencies[keep]
    middles = 0.5 * (voltages[1:] + voltages[:-1])
    gains = np.diff(frequencies) / np.diff(voltages)
    loads = np.array(oscillator.vctrl_capacitances(code, list(capacitance_points), "point_c"))
    c2 = np.interp(middles, capacitance_points, loads)
    pump_levels = np.asarray(pump_levels, dtype=float)
    if middles.min() < pump_levels.min() - 1e-9 or middles.max() > pump_levels.max() + 1e-9:
        raise BlockError("pump currents do not cover %.2f to %.2f V" % (middles.min(), middles.max()))
    up = np.interp(middles, pump_levels, pump_up)
    down = np.interp(middles, pump_levels, pump_down)
    points = [{"vctrl_v": float(v), "gain_hz_per_v": float(g), "c2_f": float(c),
               "icp_up_a": float(u), "icp_dn_a": float(d)}
              for v, g, c, u, d in zip(middles, gains, c2, up, down)]
    return points, voltages, frequencies


# ---------------------------------------------------------------- vctrl node
NODE_LOAD_HZ = 5e6            # near the loop's crossover and C2's pole


def wire_estimate(name, path="netlist/albiq.spice"):
    """Value of the top level's wire estimate capacitor name, in F."""
    for line in (spice.ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() == name.lower():
            return spice_number(words[3])
    raise BlockError("%s has no capacitor %s" % (path, name))


def vctrl_node_load(vctrl, vdd, keep=control.KEEP_MID):
    """Capacitance on vctrl beside the oscillator's, in F.

    The pump is on with up and dn low, as between pulses, vkeep has preset
    and the monitor off at the kept code, and the top level's wire estimate
    on vctrl is added. The value is read at NODE_LOAD_HZ from a small-signal
    run.
    """
    levels = {"k%d" % bit: vdd * ((keep >> bit) & 1) for bit in range(control.KEEP_BITS)}
    body = "\n".join([
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "Ven en 0 %g" % vdd,
        "Xbias en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss bias",
        "Xload_vco  ibias_vco  ibias_vco  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58",
        "Xload_trim ibias_trim ibias_trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xload_iq   ibias_iq   ibias_iq   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vup up 0 0",
        "Vupb upb 0 %g" % vdd,
        "Vdn dn 0 0",
        "Vdnb dnb 0 %g" % vdd,
        "Vpreset preset 0 0",
        "Vmon mon_en 0 0",
    ] + ["V%s %s 0 %g" % (name, name, value) for name, value in sorted(levels.items())] + [
        "Xcp up upb dn dnb ibias_cp vctrl preset tap en vdd vss cp",
        "Xvkeep k0 k1 k2 k3 k4 preset mon_en vctrl tap above vdd vss vkeep",
        "Cw_tap tap vss %g" % wire_estimate("Cw_tap"),
        "Rabove above 0 1meg",
        "Vtest vctrl 0 dc %.6g ac 1" % vctrl,
    ])
    columns = spice.run("vctrl_node_ac", body, ["yreal", "yimag"],
                        commands=["ac lin 1 %g %g" % (NODE_LOAD_HZ, NODE_LOAD_HZ),
                                  "let yreal = real(-i(Vtest))",
                                  "let yimag = imag(-i(Vtest))"])
    load = float(columns["yimag"][0] / (2 * math.pi * NODE_LOAD_HZ)) + wire_estimate("Cw_vctrl")
    if not (np.isfinite(load) and load > 0):
        raise BlockError("vctrl node load %r is not positive" % load)
    return load


# ---------------------------------------------------------------- loop filter
def loop_filter(vctrl):
    """R and C1 of the filter at the corner, from its impedance at 10 kHz and 1 MHz."""
    body = "\n".join([
        "Vtest vctrl 0 dc %.6g ac 1" % vctrl,
        "Xlf vctrl 0 lf",
    ])
    columns = spice.run("filter_ac", body, ["zreal", "zimag"],
                        commands=["ac dec 1 10k 1meg",
                                  "let zreal = real(-1 / i(Vtest))",
                                  "let zimag = imag(-1 / i(Vtest))"])
    return series_rc(columns["time"], columns["zreal"] + 1j * columns["zimag"])


# ---------------------------------------------------------------- chain run
TOP_PINS = ("ref_in i q ib qb tank_p tank_n bias_en vco_en cp_en preset pfd_rst div_rst "
            "b0 b1 b2 b3 t0 t1 t2 t3 t4 k0 k1 k2 k3 k4 mon_en above chop strobe run pre "
            "ref fb early late cmp vdd vss").split()
TRIM_MID = 16
LOAD = 100e-15
SOURCE_OHMS = 50
REFERENCE_EDGE = 100e-12
# The chain run gives bias points and slews, not edge times. Against 5 ps,
# this step moved each path's edge noise by 3.5% or less, the divider latency
# by 1.5 ps, the PFD's by 0.3 ps and the reset pulse by 0.6 ps at ss and ff
# (schematic runs of 2026-12-23). 5 ps had moved them by 2.2% and 0.5 ps
# against 2.5 ps.
CHAIN_STEP = 10e-12
CHAIN_RELEASE = 1e-9
CHAIN_SAVE = 20e-9
CHAIN_STOP = 30.5e-9       # the ring's release latches put the feedback edge near 29 ns at ss
CHAIN_KICK = 0.3e-9        # after vco_en rises at 0.1 ns

# Each path is walked back from its last node, one crossing at a time.
PATHS = {
    "refbuf": ("xrefbuf", [("trig", "fall"), ("ref", "rise")]),
    "refdly": ("xrefdly", [("c1", "fall"), ("c2", "rise"), ("c3", "rise"), ("y3", "fall"), ("hold", "rise"),
                           ("d7", "rise"), ("y7", "fall"), ("x2", "fall"), ("y2", "rise"), ("r2", "fall"),
                           ("t2", "rise"), ("ia", "fall"), ("i", "rise"), ("mid", "fall"), ("out", "rise"),
                           ("ay", "fall"), ("aa", "rise"), ("fbb", "fall"), ("y", "rise")]),
    "pfd_up": ("xpfd", [("ref_set_b", "fall"), ("ref_pass", "fall"), ("up", "rise")]),
    "pfd_dn": ("xpfd", [("fb_set_b", "fall"), ("fb_pass", "fall"), ("dn", "rise")]),
    "vcobuf": ("xvcobuf", [("first_p", "rise"), ("second_p", "fall"), ("clkb", "rise")]),
    "divq": ("xdivq", [("x2", "fall"), ("y2", "rise"), ("ia", "fall"), ("i", "rise")]),
    "outbuf": ("xbuf_i", [("mid", "fall"), ("y", "rise")]),
    "fbdiv": ("xfbdiv", [("a_y", "fall"), ("a", "rise"), ("fbb", "fall"), ("fb", "rise")]),
}


def top_vector(library, instance, label):
    """Vector of a node of an instance inside the top level, as the chain run names it."""
    child, nets = instance_nets(library, "albiq", instance)
    if label in nets:
        net = nets[label]
        return "v(%s)" % (net if net in TOP_PINS else "xdut.%s" % net)
    return "v(xdut.%s.%s)" % (instance, label)


def chain_vectors(library):
    vectors = ["v(tank_p)", "v(tank_n)", "v(ref)", "v(fb)", "v(i)", "v(xdut.up)", "v(xdut.dn)"]
    for instance, _ in PATHS.values():
        child, _ = instance_nets(library, "albiq", instance)
        ports, inner = block_nodes(library, child)
        for label in ports + inner:
            vector = top_vector(library, instance, label)
            if vector not in vectors:
                vectors.append(vector)
    return vectors


def chain_body(code, vctrl, vdd, reference_rises):
    bits = oscillator.bits(code)
    trim = [(TRIM_MID >> k) & 1 for k in range(5)]
    pfd_release = reference_rises[0] - 3e-9
    lines = [
        "Vdd      vdd      0  %g" % vdd,
        "Vss      vss      0  0",
        "",
        "* reference through its source impedance",
        "Vref     ref_src  0  %s" % stimulus.clock_pwl(reference_rises, vdd, 0.5 * REFERENCE_PERIOD,
                                                  REFERENCE_EDGE),
        "Rref     ref_src  ref_in  %g" % SOURCE_OHMS,
        "",
        "* control levels, pump off so vctrl keeps its start value",
        "Vbias_en bias_en  0  %g" % vdd,
        "* The oscillator is enabled just after the operating point, which fails",
        "* to converge with it running at ff.",
        "Vvco_en  vco_en   0  pwl(0 0 0.1n %g)" % vdd,
        "Vcp_en   cp_en    0  0",
        "Vpreset  preset   0  0",
        "Vpfd_rst pfd_rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, pfd_release, vdd, pfd_release + 50e-12),
        "Vdiv_rst div_rst  0  pwl(0 %g %.6g %g %.6g 0)" % (vdd, CHAIN_RELEASE, vdd, CHAIN_RELEASE + 50e-12),
        "Vmon_en  mon_en   0  0",
        "Rabove   above    0  1meg",
        "Vchop    chop     0  0",
        "Vstrobe  strobe   0  0",
        "Vrun     run      0  0",
        "Cpre     pre      0  4f",
    ]
    lines += ["Vb%d       b%d       0  %g" % (k, k, vdd * bit) for k, bit in enumerate(bits)]
    lines += ["Vt%d       t%d       0  %g" % (k, k, vdd * bit) for k, bit in enumerate(trim)]
    lines += ["Vk%d       k%d       0  0" % (k, k) for k in range(control.KEEP_BITS)]
    lines += [
        "",
        "* top level, coil and serializer loads",
        "Xdut %s albiq" % " ".join(TOP_PINS),
        "Xcoil    tank_p tank_n vss coil",
    ]
    lines += ["Cload_%s %s 0 %g" % (name, name, LOAD) for name in ("i", "q", "ib", "qb")]
    lines += [
        oscillator.start_kick(CHAIN_KICK),
        ".ic v(xdut.vctrl)=%.4f v(xdut.xlf.zero)=%.4f" % (vctrl, vctrl),
        "* KLU took a fifth off this run against SPARSE, its vectors within 25 mV",
        "* (schematic, ss, 2026-12-23). The deck runs no .noise, which KLU breaks.",
        ".option klu",
        ".tran %g %g %g %g" % (CHAIN_STEP, CHAIN_STOP, CHAIN_SAVE, CHAIN_STEP),
    ]
    return "\n".join(lines)


def chain_run(code, vctrl, vdd, library):
    """Oscillator through the dividers to fb, and the reference to the PFD.

    The reference edges are placed about where the feedback edges land, so
    the PFD works near zero error while the pump stays off.
    """
    # The retimer lets the dividers go on the second reference edge after
    # div_rst falls, and the first feedback edge lands about one reference
    # period later, near the third edge. That edge pair is measured.
    first_reference = CHAIN_RELEASE + 6.5e-9
    rises = [first_reference + k * REFERENCE_PERIOD for k in range(3)]
    vectors = chain_vectors(library)
    waves = spice.run("chain", chain_body(code, vctrl, vdd, rises), vectors,
                      extra_includes=["netlist/albiq.spice"])
    return waves


def walk_path(waves, vectors, end_after, end_before, level):
    """Crossing (time, slew) of each node of a path, walked back from its end."""
    states = [None] * len(vectors)
    after, before = end_after, end_before
    for index in range(len(vectors) - 1, -1, -1):
        vector, direction = vectors[index]
        at, slew = edge_state(waves["time"], waves[vector], level, direction, after, before)
        states[index] = (at, slew)
        after, before = at - 1e-9, at
    return states


def chain_edges(waves, vdd, library):
    """Crossings of every path in the cycle of one feedback edge.

    The feedback path is walked back from fb to the tank crossing that
    launched it, through fbdiv, the I buffer, divq and vcobuf. The PFD's
    paths start at the reference and feedback edges of that cycle.
    """
    level = vdd / 2
    time = waves["time"]
    paths = {}

    def vectors(path):
        instance, nodes = PATHS[path]
        return [(top_vector(library, instance, label), direction) for label, direction in nodes]

    fb_edges = measure.crossings(time, waves["v(fb)"], level, "rise")
    fb_edges = fb_edges[fb_edges > CHAIN_SAVE + 3e-9]
    if fb_edges.size == 0:
        raise BlockError("no feedback edge in the chain run")
    fb = float(fb_edges[0])
    paths["fbdiv"] = walk_path(waves, vectors("fbdiv"), fb - 1e-12, fb + 1e-12, level)
    start = paths["fbdiv"][0][0]
    paths["outbuf"] = walk_path(waves, vectors("outbuf"), start - 1e-9, start, level)
    start = paths["outbuf"][0][0]
    paths["divq"] = walk_path(waves, vectors("divq"), start - 1e-9, start, level)
    start = paths["divq"][0][0]
    paths["vcobuf"] = walk_path(waves, vectors("vcobuf"), start - 1e-9, start, level)
    start = paths["vcobuf"][0][0]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    launch, _ = edge_state(time, tank, 0.0, "fall", start - 1e-9, start)

    dn_edges = measure.crossings(time, waves["v(xdut.dn)"], level, "rise")
    dn = dn_edges[dn_edges > fb]
    if dn.size == 0:
        raise BlockError("no dn edge after the feedback edge")
    paths["pfd_dn"] = walk_path(waves, vectors("pfd_dn"), fb, float(dn[0]), level)
    ref_edges = measure.crossings(time, waves["v(ref)"], level, "rise")
    near = ref_edges[np.abs(ref_edges - fb) < 2e-9]
    if near.size != 1:
        raise BlockError("%d reference edges within 2 ns of the feedback edge" % near.size)
    reference = float(near[0])
    paths["refdly"] = walk_path(waves, vectors("refdly"), reference - 1e-12, reference + 1e-12, level)
    start = paths["refdly"][0][0]
    paths["refbuf"] = walk_path(waves, vectors("refbuf"), start - 1e-9, start, level)
    up_edges = measure.crossings(time, waves["v(xdut.up)"], level, "rise")
    up = up_edges[up_edges > reference]
    if up.size == 0:
        raise BlockError("no up edge after the reference edge")
    paths["pfd_up"] = walk_path(waves, vectors("pfd_up"), reference, float(up[0]), level)
    return {"paths": paths, "fb": fb, "launch": launch, "reference": reference,
            "dn": paths["pfd_dn"][-1][0], "up": paths["pfd_up"][-1][0]}


def path_noise(waves, edges, library, vdd):
    """Timing PSD and rms per edge of each path, summed over its nodes.

    The edges of paths through the same instance run in one session.
    """
    cases = {}
    for path, (instance, nodes) in PATHS.items():
        child, _ = instance_nets(library, "albiq", instance)
        ports, inner = block_nodes(library, child)
        rate = control.REFERENCE_HZ if path in ("refbuf", "refdly", "pfd_up", "pfd_dn", "fbdiv") else TARGET_HZ / 4
        vectors = {name: top_vector(library, instance, name) for name in ports + inner}
        for (label, direction), (at, slew) in zip(nodes, edges["paths"][path]):
            found = values_at(waves, list(vectors.values()), at)
            values = {name: found[vector] for name, vector in vectors.items()}
            cases.setdefault((instance, child), []).append((path, (values, label, direction, slew, rate)))
    results = {path: (np.zeros(model_grid().size), 0.0) for path in PATHS}
    for (instance, child), items in cases.items():
        found = frozen_edges("frozen_%s" % instance, library, child, [edge for _, edge in items], vdd)
        for (path, _), (timing, per_edge) in zip(items, found):
            total, variance = results[path]
            results[path] = (total + timing, variance + per_edge ** 2)
    return {path: (total, math.sqrt(variance)) for path, (total, variance) in results.items()}


# ---------------------------------------------------------------- pump noise
PUMP_STATES = {"on": ("vdd", "0", "vdd", "0"), "idle": ("0", "vdd", "0", "vdd")}


def pump_noise(vctrl, vdd, bias_lines, window, rate):
    """Pump and bias noise current into vctrl, gated by the cycle's states.

    Both switches conduct for the reset pulse (window) and neither for the
    rest of the period. Each state's spectrum passes only while that state
    lasts, so noise slower than the reference counts by the square of its
    share of the period and wideband noise by the share itself. The plain
    average of the states' spectra by their time is returned as well, for
    comparison, since it overstates the slow noise.
    """
    period = 1.0 / rate
    if not 0 < window < period:
        raise BlockError("reset pulse %.3g s is not inside the period" % window)
    grid = model_grid()
    pump_psd = np.zeros(grid.size)
    bias_psd = np.zeros(grid.size)
    averaged = np.zeros(grid.size)
    for state, (up, upb, dn, dnb) in PUMP_STATES.items():
        body = "\n".join([
            "Vdd  vdd  0  %g" % vdd,
            "Vss  vss  0  0",
            "Ven  en   0  %g" % vdd,
            "Vlow low  0  0",
            bias_lines,
            "Xcp  %s %s %s %s ibias_cp vctrl low low en vdd vss cp" % (up, upb, dn, dnb),
            held_node("vctrl", vctrl),
        ])
        frequency, total, devices, _ = noise_run("pump_%s" % state, body, "v(out)", "Vhold",
                                                 ["i(Vsense)"], devices=True)
        bias = group_sum(devices, ["xbias"])
        share = window if state == "on" else period - window
        pump_psd += gated_current_psd(grid, frequency, total - bias, share, rate)
        bias_psd += gated_current_psd(grid, frequency, bias, share, rate)
        averaged += share * rate * psd_at(frequency, total, grid)
    return pump_psd, bias_psd, averaged


# ---------------------------------------------------------------- oscillator noise
KICKS = 20
KICK_SPACING = 8
KICK_CHARGE = 30e-15
KICK_WIDTH = 10e-12
ISF_SETTLE = 12e-9
ISF_STEP = 2.5e-12
BIAS_POINTS = 16
TAIL_STEP = 100e-6


def differential_crossings(waves):
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    return measure.crossings(waves["time"], tank, 0.0, "rise")


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in times:
        points += ["%.9g 0" % (centre - KICK_WIDTH / 2), "%.9g %g" % (centre, peak),
                   "%.9g 0" % (centre + KICK_WIDTH / 2)]
    return "Ikick tank_n tank_p pwl(%s)" % " ".join(points)


def sensitivity_run(code, vctrl, vdd):
    """Phase shift per charge against the phase of the kick, from one run.

    Small charges are put across the tank at evenly stepped phases, far
    enough apart for each to settle. Returns the kick phases, the
    sensitivity (rad/C, positive advances the phase), the crossings and the
    period.
    """
    period = 1.0 / TARGET_HZ
    times = ISF_SETTLE + np.arange(KICKS) * (KICK_SPACING + 1.0 / KICKS) * period
    stop = times[-1] + KICK_SPACING * period + 1e-9
    text = "\n".join([
        without_analysis(oscillator.body(code, "%g" % vctrl)),
        kick_source(times),
        ".tran %g %g %g %g" % (ISF_STEP, stop, ISF_SETTLE - 4e-9, ISF_STEP),
    ])
    waves = spice.run("isf", text, ["v(tank_p)", "v(tank_n)"])
    crossings = differential_crossings(waves)
    shifts, measured = kick_shifts(crossings, times)
    phases = kick_phases(crossings, times, measured)
    sensitivity = -2 * np.pi * shifts / measured / KICK_CHARGE
    return phases, sensitivity, crossings, measured, waves


def noise_core(code, vctrl):
    """Oscillator deck for .noise, without vcobuf and its clock loads.

    vcobuf's noise is counted with the divider path's edges, and its fully-on
    foot switches read NaN thermal noise at ff and -40 C, the kit's trap. The
    bank's fully-on switches fall into the same trap, so the deck takes its
    oscillator from switch_noise_vco() (see there).
    """
    kept, dropped = [], 0
    for line in without_analysis(oscillator.body(code, "%g" % vctrl)).splitlines():
        words = line.split()
        if words and words[0].lower() in ("xvcobuf", "cw_clk", "cw_clkb"):
            dropped += 1
            continue
        if words and words[0].lower() == "xvco":
            if words[-1].lower() != "vco":
                raise BlockError("oscillator instance does not end in its cell name")
            line = " ".join(words[:-1] + [NOISE_VCO])
        kept.append(line)
    if dropped != 3:
        raise BlockError("oscillator deck has %d of vcobuf's three lines" % dropped)
    return "\n".join(kept)


# ---------------------------------------------------------------- bank switches in .noise
# A fully-on bank switch sits at exactly zero drain-source voltage, where the
# kit's model gives NaN channel noise at ff and -40 C. Its channel noise there
# is 4kT times its own conductance (gamma = 1 at vds = 0), so the noise decks
# turn each on switch off, keeping its junction and overlap capacitance, and
# shunt it by a resistor of that conductance, read from the operating point.
NOISE_VCO = "vco_noise"
SWITCH_DEVICE = "m.xvco.xb%d_switch.msky130_fd_pr__nfet_01v8"


def switch_conductances(code, vctrl):
    """Zero-bias conductance (S) of each bank switch that the code turns on."""
    on = [bit for bit in range(4) if (code >> bit) & 1]
    if not on:
        return {}
    name = "bank_switch_op"
    vectors = ["@%s[gds]" % (SWITCH_DEVICE % bit) for bit in on]
    probes = ["@%s[vds]" % (SWITCH_DEVICE % bit) for bit in on]
    lines = ["* " + name, ".include %s" % spice.corner()["header"], ".include %s" % spice.corner()["netlist"],
             without_analysis(oscillator.body(code, "%g" % vctrl)),
             ".option num_threads=1", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=12", "op"]
    lines += ["let g%d = %s" % (bit, vector) for bit, vector in zip(on, vectors)]
    lines += ["let v%d = %s" % (bit, probe) for bit, probe in zip(on, probes)]
    names = ["g%d" % bit for bit in on] + ["v%d" % bit for bit in on]
    lines += ["wrdata %s.dat %s" % (name, " ".join(names)), ".endc", ".end"]
    columns = spice.execute(spice.corner()["dir"], name, "\n".join(lines) + "\n", names)
    found = {}
    for bit in on:
        conductance = float(columns["g%d" % bit][0])
        if abs(float(columns["v%d" % bit][0])) > 1e-3:
            raise BlockError("bank switch %d is not at zero drain-source voltage" % bit)
        if not conductance > 0:
            raise BlockError("bank switch %d has no on-conductance" % bit)
        found[bit] = conductance
    return found


def switch_noise_vco(netlist_text, conductances):
    """vco_noise: vco with each on switch off and shunted by its conductance."""
    match = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise BlockError("netlist has no vco subcircuit")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"(?i)^\.subckt\s+vco\b", ".subckt %s" % NOISE_VCO, lines[0])
    lines[-1] = ".ends %s" % NOISE_VCO
    replaced = set()
    out = []
    for line in lines:
        words = line.split()
        found = re.match(r"(?i)^xb(\d)_switch$", words[0]) if words else None
        if found and int(found.group(1)) in conductances:
            bit = int(found.group(1))
            drain, source, bulk = words[1], words[3], words[4]
            out.append(" ".join([words[0], drain, bulk, source] + words[4:]))
            out.append("Rb%d_channel %s %s %.6g" % (bit, drain, source, 1.0 / conductances[bit]))
            replaced.add(bit)
        else:
            out.append(line)
    if replaced != set(conductances):
        raise BlockError("vco has no switch line for bits %s" % sorted(set(conductances) - replaced))
    return "\n".join(out)


def tank_hold(vp, vn):
    return "\n".join([
        "Vsense_p tank_p held_p 0",
        "Vhold_p  held_p 0 dc %.6g ac 1" % vp,
        "Vsense_n tank_n held_n 0",
        "Vhold_n  held_n 0 dc %.6g" % vn,
    ])


def steered_devices(names, library):
    """Devices whose noise reaches the tank only through the switching pair."""
    tank = {"tank_p", "tank_n"}
    _, vco_elements = library["vco"]
    touching = {words[0].lower() for words in vco_elements
                if tank & set(element_nodes(words, library))}
    steered = set()
    for name in names:
        path = device_path(name)
        if path[0] in ("xcoil", "xvcobuf"):
            continue
        if path[0] == "xvco" and len(path) > 1 and path[1] in touching:
            continue
        steered.add(name)
    return steered


def oscillator_noise(code, vctrl, vdd, library):
    """Free-running phase noise (dBc/Hz on the model grid) and its parts."""
    phases, sensitivity, crossings, period, waves = sensitivity_run(code, vctrl, vdd)
    coefficients = fourier_fit(phases, sensitivity)

    # bias points over the last whole period before the kicks
    first = last_before(crossings, ISF_SETTLE - period)
    points = first + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    at_points = fourier_value(coefficients, 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS)
    netlist = pathlib.Path(spice.corner()["netlist"]).read_text()
    base = switch_noise_vco(netlist, switch_conductances(code, vctrl)) + "\n" + noise_core(code, vctrl)
    holds = [(float(np.interp(at, waves["time"], waves["v(tank_p)"])),
              float(np.interp(at, waves["time"], waves["v(tank_n)"]))) for at in points]
    body = "\n".join([base, tank_hold(*holds[0]),
                      "Hdiff_p out  half Vsense_p 0.5",
                      "Hdiff_n half 0    Vsense_n -0.5"])
    steps = [["alter vhold_p dc = %.6g" % vp, "alter vhold_n dc = %.6g" % vn] for vp, vn in holds]
    runs = noise_series("osc_noise", body, "v(out)", "Vhold_p", ["v(xvco.tail)"], steps,
                        devices=True, stop=10e9)
    devices, signs = {}, []
    for (vp, vn), (frequency, _, found, _) in zip(holds, runs):
        for name, psd in found.items():
            devices.setdefault(name, []).append((frequency, psd))
        signs.append(1.0 if vp >= vn else -1.0)
    tail_value = runs[0][3]["v(xvco.tail)"]
    tank_zero = holds[0]
    steered = {name: signs for name in steered_devices(devices, library)}
    grid = model_grid()
    carrier = 1.0 / period
    direct = phase_noise(grid, carrier, at_points, devices, steered)

    # tail current noise through the amplitude
    body = "\n".join([base, tank_hold(*tank_zero), held_node("xvco.tail", tail_value)])
    frequency, _, found, _ = noise_run("osc_tail", body, "v(out)", "Vhold", ["i(Vsense)"],
                                       devices=True, stop=10e9)
    tail = sum(psd for name, psd in found.items() if name in steered_devices([name], library))
    slope = tail_sensitivity(code, vctrl)
    through_tail = slope ** 2 * psd_at(frequency, tail, grid) / grid ** 2
    return {
        "dbc": dbc(direct + through_tail),
        "direct_dbc": dbc(direct),
        "tail_dbc": dbc(through_tail),
        "carrier": carrier,
        "sensitivity_rms": float(np.sqrt(np.mean(at_points ** 2))),
        "sensitivity_dc": float(coefficients[0]),
        "tail_hz_per_a": slope,
    }


def tail_sensitivity(code, vctrl):
    """Oscillator frequency change per ampere of extra tail current."""
    text = oscillator.body(code, "%g" % vctrl) + "\nIextra xvco.tail 0 dc %g" % TAIL_STEP
    steps = [["alter iextra dc = %g" % (sign * TAIL_STEP)] for sign in (1, -1)]
    runs = spice.run_series("tail", text, oscillator.VECTORS, steps, oscillator.TRAN)
    found = [oscillator.summary(waves)["frequency"] for waves in runs]
    return (found[0] - found[1]) / (2 * TAIL_STEP)


# ---------------------------------------------------------------- start-up
START_ENABLE = 1e-9
# The start time is read in 0.5 ns windows. A run cut at 50 ns gave the same
# time as one of 60 ns at tt, ss and ff. At 40 ns the end swing, still coming
# down from its overshoot, moved the tt time one window later (schematic runs
# of 2026-12-23).
START_STOP = 50e-9
START_STEP = 5e-12
START_KICK = 1e-15


def coil_inductance(library):
    for words in library["coil"][1]:
        if words[0].lower().startswith("l"):
            return spice_number(words[3])
    raise BlockError("coil subcircuit has no inductor")


def oscillator_start(code, vctrl, vdd, library, temperature):
    """Time from vco_en to 90% of the tank's final swing, from thermal noise."""
    text = oscillator.body(code, "%g" % vctrl, START_STOP, kick=False)
    lines = []
    for line in without_analysis(text).splitlines():
        if line.lower().startswith("xvco "):
            words = line.split()
            words[library["vco"][0].index("en") + 1] = "en_vco"
            line = " ".join(words)
        lines.append(line)
    if not any(" en_vco " in line for line in lines):
        raise BlockError("oscillator deck has no enable to take over")
    lines += [
        "Ven_vco en_vco 0 pwl(0 0 %.6g 0 %.6g %g)" % (START_ENABLE, START_ENABLE + 100e-12, vdd),
        "Istart tank_n tank_p pwl(0 0 %.6g 0 %.6g %g %.6g 0)"
        % (START_ENABLE + 0.2e-9, START_ENABLE + 0.2e-9 + KICK_WIDTH / 2,
           2 * START_KICK / KICK_WIDTH, START_ENABLE + 0.2e-9 + KICK_WIDTH),
        ".tran %g %g 0 %g" % (START_STEP, START_STOP, START_STEP),
    ]
    waves = spice.run("start", "\n".join(lines), ["v(tank_p)", "v(tank_n)"])
    centres, peaks = envelope(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 1.0 / TARGET_HZ)
    capacitance = 1.0 / ((2 * np.pi * TARGET_HZ) ** 2 * coil_inductance(library))
    floor = math.sqrt(2 * BOLTZMANN * (temperature + KELVIN) / capacitance)
    return start_time(centres, peaks, START_ENABLE, floor)
