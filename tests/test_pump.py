# ----------------------------------------------------------------------------
# test_pump.py : known-answer tests of the pump bench measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq.measure import MeasureError
from bench import pump


# ---------------------------------------------------------------- DC sweeps
def test_sweep_line_covers_the_last_level():
    assert pump.sweep([0.35, 0.45, 0.55]) == ".dc Vvctrl 0.35 0.575 0.1"
    for bad in ([0.35], [0.55, 0.45, 0.35], [0.35, 0.45, 0.65], [0.35, 0.35]):
        with pytest.raises(pump.PumpError):
            pump.sweep(bad)


def test_swept_refuses_a_sweep_that_missed_its_levels():
    levels = np.array([0.35, 0.45, 0.55])
    columns = {"time": levels.copy(), "v(x)": np.array([1.0, 2.0, 3.0])}
    assert pump.swept(columns, levels, "v(x)") == pytest.approx([1.0, 2.0, 3.0])
    with pytest.raises(pump.PumpError):
        pump.swept(columns, np.array([0.35, 0.45, 0.55, 0.65]), "v(x)")
    with pytest.raises(pump.PumpError):
        pump.swept({"time": levels + 0.05, "v(x)": columns["v(x)"]}, levels, "v(x)")
    with pytest.raises(pump.PumpError):
        pump.swept({"time": levels, "v(x)": np.array([1.0, np.nan, 3.0])}, levels, "v(x)")


def fake_sweeps(monkeypatch, values):
    """simulate() replaced by one that returns values[name] over the deck's own levels."""
    decks = {}

    def simulate(name, body, vectors):
        decks[name] = body
        line = [text for text in body.splitlines() if text.startswith(".dc")][0].split()
        first, last, step = (float(word) for word in line[2:5])
        levels = np.round(np.arange(first, last, step), 6)
        columns = {"time": levels}
        columns.update({vector: values[name](levels)[vector] for vector in vectors})
        return columns
    monkeypatch.setattr(pump, "simulate", simulate)
    return decks


def test_pump_current_signs_and_states(monkeypatch):
    # ngspice's i(Vsense) runs from vctrl into the pump: negative while it sources
    decks = fake_sweeps(monkeypatch, {
        "pump_current_up": lambda levels: {"i(Vsense)": -(480e-6 + 1e-5 * levels)},
        "pump_current_down": lambda levels: {"i(Vsense)": 470e-6 - 1e-5 * levels},
    })
    levels, up, down = pump.pump_current(1.8)
    assert levels == pytest.approx(pump.CURRENT_LEVELS)
    assert up == pytest.approx(480e-6 + 1e-5 * levels)
    assert down == pytest.approx(470e-6 - 1e-5 * levels)
    for name, held in (("pump_current_up", {"up": 1.8, "upb": 0, "dn": 0, "dnb": 1.8}),
                       ("pump_current_down", {"up": 0, "upb": 1.8, "dn": 1.8, "dnb": 0})):
        lines = [line.split() for line in decks[name].splitlines()]
        controls = {words[1]: float(words[3]) for words in lines if words and words[0] in ("Vup", "Vupb", "Vdn", "Vdnb")}
        assert controls == held


def test_idle_dump_is_dump_less_vctrl(monkeypatch):
    fake_sweeps(monkeypatch, {"idle_dump": lambda levels: {
        "v(vctrl)": levels, "v(xcp.dump)": levels + np.where(levels > 1.0, -3e-3, 2e-3)}})
    levels, difference = pump.idle_dump(1.8)
    assert levels == pytest.approx(pump.DUMP_LEVELS)
    assert difference == pytest.approx(np.where(levels > 1.0, -3e-3, 2e-3))


def test_before_edges_window():
    time = np.linspace(0.0, 30e-9, 30001)
    # 1 V for 8 ns after each edge at 0, 10 and 20 ns, then 3 V until the next
    value = np.where(np.mod(time, 10e-9) < 8e-9, 1.0, 3.0)
    # window 7.7 to 9.7 ns: 0.3 ns at 1 V and 1.7 ns at 3 V
    assert pump.before_edges(time, value, [10e-9, 20e-9]) == pytest.approx([2.7, 2.7], abs=2e-3)
    assert pump.before_edges(time, value, [20e-9], window=1e-9, guard=0.5e-9) == pytest.approx([3.0])
    with pytest.raises(pump.PumpError):
        pump.before_edges(time, value, [])


def test_largest_keeps_sign_in_both_orders():
    assert pump.largest([1.0, -4.0, 3.0]) == -4.0
    assert pump.largest([3.0, -4.0, 1.0][::-1]) == -4.0
    assert pump.largest([-1.0, 5.0]) == 5.0
    with pytest.raises(pump.PumpError):
        pump.largest([])
    with pytest.raises(pump.PumpError):
        pump.largest([1.0, np.nan])


# ---------------------------------------------------------------- start
def test_settle_time_of_an_exponential():
    enable = 1e-6
    time = np.linspace(0.0, enable + 1.5e-6, 150001)
    current = np.where(time < enable, 0.0, 480e-6 * (1 - np.exp(-(time - enable) / 50e-9)))
    expected = 50e-9 * np.log(10)
    assert pump.settle_time(time, current, enable) == pytest.approx(expected, abs=0.1e-9)
    delayed = np.where(time < enable + 40e-9, 0.0, 480e-6 * (1 - np.exp(-(time - enable - 40e-9) / 50e-9)))
    assert pump.settle_time(time, delayed, enable) == pytest.approx(expected + 40e-9, abs=0.1e-9)


def test_settle_time_refuses_dead_or_garbled_current():
    time = np.linspace(0.0, 3e-6, 3001)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, np.zeros(time.size), 1e-6)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, np.full(time.size, np.nan), 1e-6)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, np.ones(10), 1e-6)


# ---------------------------------------------------------------- oscillator gain
def bank_frequency(code, fixed=3.0e-12, unit=0.03e-12, inductance=2.0e-9):
    return 1.0 / (2 * np.pi * np.sqrt(inductance * (fixed + code * unit)))


@pytest.mark.parametrize("target_code", [0, 3, 7, 11, 15])
def test_code_estimate_finds_the_nearest_code(target_code):
    target = bank_frequency(target_code + 0.2)
    assert pump.code_estimate(bank_frequency(0), bank_frequency(15), target) == target_code


def test_code_estimate_clips_and_refuses_swapped_codes():
    assert pump.code_estimate(bank_frequency(0), bank_frequency(15), bank_frequency(0) * 1.1) == 0
    assert pump.code_estimate(bank_frequency(0), bank_frequency(15), bank_frequency(15) * 0.9) == 15
    with pytest.raises(pump.PumpError):
        pump.code_estimate(bank_frequency(15), bank_frequency(0), 2.0e9)
    with pytest.raises(pump.PumpError):
        pump.code_estimate(np.nan, bank_frequency(15), 2.0e9)


# ---------------------------------------------------------------- spur
def test_period_average_removes_the_tank_tone_only():
    time = np.linspace(0.0, 100e-9, 200001)
    slow = 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    fast = 50e-3 * np.sin(2 * np.pi * 2.0e9 * time)
    smooth = pump.period_average(time, 0.85 + slow + fast, 0.5e-9)
    late = time > 10e-9
    # a 0.5 ns boxcar delays the 100 MHz tone by 0.25 ns and keeps 99.6% of it
    expected = 0.85 + 0.99589 * 1e-3 * np.sin(2 * np.pi * 100e6 * (time - 0.25e-9))
    assert np.max(np.abs(smooth[late] - expected[late])) < 2e-6
    with pytest.raises(pump.PumpError):
        pump.period_average(time, slow, 0.0)
    with pytest.raises(pump.PumpError):
        pump.period_average(time, slow[:-1], 0.5e-9)


# ---------------------------------------------------------------- convergence
@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path


def fake_runs(folder, logs):
    """A run that writes the next log text and returns the stepping it saw."""
    seen = []

    def call():
        header = open(pump.os.environ["SIGNOFF_HEADER"]).read()
        seen.append(header)
        (folder / "deck.log").write_text(logs[len(seen) - 1])
        return len(seen)
    return call, seen


def test_converged_retries_after_the_transient_fallback(corner):
    call, seen = fake_runs(corner, ["Note: Transient op started\n", "Note: spice3 gmin stepping completed\n"])
    assert pump.converged("deck", call) == 2
    assert pump.STEPPING[0] in seen[0] and pump.STEPPING[1] in seen[1]
    assert pump.os.environ["SIGNOFF_HEADER"] == str(corner / "header.spice")


def test_converged_takes_the_first_clean_run(corner):
    call, seen = fake_runs(corner, ["Note: Dynamic gmin stepping completed\n", "unused"])
    assert pump.converged("deck", call) == 1
    assert len(seen) == 1


def test_converged_refuses_two_fallbacks(corner):
    call, _ = fake_runs(corner, ["Note: Transient op started\n"] * 2)
    with pytest.raises(pump.PumpError):
        pump.converged("deck", call)


# ---------------------------------------------------------------- sessions
def fake_session_run(monkeypatch, folder, skip=()):
    """spice.run replaced by one that writes each run's file and returns the last run."""
    seen = {}

    def run(name, body, vectors, extra_includes=(), commands=("run",)):
        seen.update(name=name, body=body, commands=list(commands))
        index = 0
        for line in commands:
            if line == "run":
                index += 1
            elif line.startswith("wrdata ") and index not in skip:
                path = folder / line.split()[1]
                path.write_text("time %s\n0 %d\n1 %d\n" % (" ".join(vectors), index, index))
        return {"time": np.array([0.0, 1.0]), vectors[0]: np.array([index, index], dtype=float)}
    monkeypatch.setattr(pump.spice, "run", run)
    return seen


def test_session_alters_each_later_run_and_reads_its_file(corner, monkeypatch):
    seen = fake_session_run(monkeypatch, corner)
    (corner / "deck_a.dat").write_text("stale")
    runs = [("a", {"Vctrl": 0.3, "Vb0": 1.8}), ("b", {"Vctrl": 0.4, "Vb0": 0.0}), ("c", {"Vctrl": 1.35})]
    waves = pump.session("deck", "body", runs, ["v(x)"])
    assert [waves[label]["v(x)"][0] for label in "abc"] == [1, 2, 3]
    assert seen["commands"] == [
        "run", "wrdata deck_a.dat v(x)", "destroy all",
        "alter @vb0[dc] = 0", "alter @vctrl[dc] = 0.4", "run", "wrdata deck_b.dat v(x)", "destroy all",
        "alter @vctrl[dc] = 1.35", "run"]


def test_session_refuses_a_run_that_wrote_nothing(corner, monkeypatch):
    fake_session_run(monkeypatch, corner, skip=(1,))
    (corner / "deck_a.dat").write_text("time v(x)\n0 9\n1 9\n")
    with pytest.raises(pump.PumpError):
        pump.session("deck", "body", [("a", {"V1": 1.0}), ("b", {"V1": 2.0})], ["v(x)"])
    with pytest.raises(pump.PumpError):
        pump.session("deck", "body", [("a", {"V1": 1.0}), ("a", {"V1": 2.0})], ["v(x)"])
    with pytest.raises(pump.PumpError):
        pump.session("deck", "body", [], ["v(x)"])


# ---------------------------------------------------------------- phase transfer
def transfer_waves(zero, gain, ref_delay=0.2e-9, fb_delay=0.05e-9):
    """ref and fb through fixed delays, mean current into vctrl -gain * (offset - zero) each cycle."""
    reference, feedback = pump.phase_edges()
    time = np.arange(0.0, reference[-1] + pump.LAST_EDGE, 1e-12)
    ref_edges, fb_edges = reference + ref_delay, feedback + fb_delay

    def clock(edges):
        # 60 ps ramps, so each crossing of 0.9 V lies 30 ps after its edge on any grid
        corners = [(0.0, 0.0)]
        for edge in edges:
            corners += [(edge, 0.0), (edge + 60e-12, 1.8),
                        (edge + 0.5 * pump.PERIOD, 1.8), (edge + 0.5 * pump.PERIOD + 60e-12, 0.0)]
        return np.interp(time, *zip(*corners))
    hold = np.zeros(time.size)
    for i in range(reference.size - 1):
        inside = (time >= ref_edges[i] - 2e-9) & (time < ref_edges[i + 1] - 2e-9)
        hold[inside] = gain * (fb_edges[i] - ref_edges[i] - zero)
    ref_wave, fb_wave = clock(ref_edges), clock(fb_edges)
    return {"time": time, "v(ref)": ref_wave, "v(fb)": fb_wave, "i(Vhold)": hold}


def test_transfer_known_answer():
    reference, feedback = pump.phase_edges()
    result = pump.transfer(1.8, transfer_waves(-12e-12, 1e-7 / 1e-12), reference, feedback)
    assert result["static_s"] == pytest.approx(-12e-12, abs=0.1e-12)
    assert result["gain_a"] == pytest.approx(1e-7 / 1e-12 * pump.PERIOD, rel=0.01)
    assert result["skew_s"] == pytest.approx(0.05e-9 - 0.2e-9, abs=0.05e-12)
    late = pump.transfer(1.8, transfer_waves(25e-12, 1e-7 / 1e-12), reference, feedback)
    assert late["static_s"] == pytest.approx(25e-12, abs=0.1e-12)


def test_transfer_refuses_missing_edges():
    reference, feedback = pump.phase_edges()
    waves = transfer_waves(-12e-12, 1e-7 / 1e-12)
    waves["v(fb)"] = np.where(waves["time"] > reference[-3], 0.0, waves["v(fb)"])
    with pytest.raises(pump.PumpError):
        pump.transfer(1.8, waves, reference, feedback)


def test_phase_transfers_keep_each_point_apart(corner, monkeypatch):
    zeros = {"low": -5e-12, "mid": -20e-12, "high": 10e-12}
    seen = {}

    def session(name, body, runs, vectors):
        seen.update(name=name, body=body, runs=runs)
        return {label: transfer_waves(zeros[label], 1e-7 / 1e-12) for label, _ in runs}
    monkeypatch.setattr(pump, "session", session)
    monkeypatch.setattr(pump, "converged", lambda name, call: call())
    result = pump.phase_transfers(1.8, pump.POINTS)
    for label, zero in zeros.items():
        assert result[label]["static_s"] == pytest.approx(zero, abs=0.1e-12)
    assert seen["name"] == "static_phase"
    assert seen["runs"] == [(label, {"Vhold": vctrl, "Vtap": vctrl}) for label, vctrl in pump.POINTS]
    assert "Vhold   vctrl 0  0.35" in seen["body"] and "Vtap    tap   0  0.35" in seen["body"]
    assert pump.phase_transfer(1.8, 0.85, "mid")["static_s"] == pytest.approx(-20e-12, abs=0.1e-12)
    assert seen["name"] == "static_phase_mid"


# ---------------------------------------------------------------- oscillator gain
def tuned_frequency(code, vctrl):
    return bank_frequency(code) * (1 + 0.03 * (vctrl - 0.85) + 0.01 * (vctrl - 0.85) ** 2)


def test_oscillator_gains_pick_codes_and_central_differences(corner, monkeypatch):
    sessions = []

    def frequencies(name, runs):
        sessions.append((name, runs))
        return {label: tuned_frequency(code, vctrl) for label, code, vctrl in runs}
    monkeypatch.setattr(pump, "frequencies", frequencies)
    points = (("low", 0.35), ("high", 1.35))
    gains = pump.oscillator_gains(points)
    assert [name for name, _ in sessions] == ["osc_ends", "osc_gain"]
    assert sessions[0][1] == [("low_code00", 0, 0.35), ("low_code15", 15, 0.35),
                              ("high_code00", 0, 1.35), ("high_code15", 15, 1.35)]
    for label, vctrl in points:
        code = pump.code_estimate(tuned_frequency(0, vctrl), tuned_frequency(15, vctrl))
        expected = (tuned_frequency(code, vctrl + 0.05) - tuned_frequency(code, vctrl - 0.05)) / 0.1
        assert gains[label] == (code, pytest.approx(expected, rel=1e-12))
    assert gains["low"][0] != gains["high"][0]
    assert gains["low"][1] != pytest.approx(gains["high"][1], rel=0.01)


def test_oscillator_sources_put_bit_0_on_vb0(corner):
    assert pump.oscillator_sources(11, 0.4) == {"Vb0": 1.8, "Vb1": 1.8, "Vb2": 0.0, "Vb3": 1.8, "Vctrl": 0.4}
    assert pump.oscillator_sources(1, 0.4)["Vb3"] == 0.0
    with pytest.raises(Exception):
        pump.oscillator_sources(16, 0.4)


def test_frequencies_run_every_point_in_one_session(corner, monkeypatch):
    seen = {}

    def session(name, body, runs, vectors):
        seen.update(name=name, body=body, runs=runs)
        return {label: {"f": 1e9 + values["Vctrl"] * 1e8 + values["Vb0"]} for label, values in runs}
    monkeypatch.setattr(pump, "session", session)
    monkeypatch.setattr(pump, "converged", lambda name, call: call())
    monkeypatch.setattr(pump.oscillator, "summary", lambda waves: {"frequency": waves["f"]})
    result = pump.frequencies("osc_gain", [("a", 3, 0.30), ("b", 12, 0.40)])
    assert result == {"a": pytest.approx(1e9 + 0.3e8 + 1.8), "b": pytest.approx(1e9 + 0.4e8)}
    assert seen["runs"] == [("a", pump.oscillator_sources(3, 0.30)), ("b", pump.oscillator_sources(12, 0.40))]
    lines = seen["body"].splitlines()
    assert "Vb0     b0       0  1.8" in lines and "Vb3     b3       0  0" in lines
    assert "Vctrl   vctrl    0  0.3" in lines


def test_spur_reads_the_ripple_and_dump_after_the_settling_cycles(corner, monkeypatch):
    ripple, tank = 1.2e-3, 1.96e9
    seen = {}

    def session(name, body, runs, vectors):
        seen.update(name=name, body=body, runs=runs)
        stop = float([line for line in body.splitlines() if line.startswith(".tran")][0].split()[2])
        time = np.arange(0.0, stop, 2e-12)
        swing = 0.45 * np.sin(2 * np.pi * tank * time)
        # the tone's size doubles before the first cycle that is read
        size = np.where(time < pump.SPUR_START + pump.SETTLE_CYCLES * pump.PERIOD - 2e-9, 2 * ripple, ripple)
        vctrl = 0.85 + size * np.sin(2 * np.pi * time / pump.PERIOD) + 0.03 * np.sin(2 * np.pi * tank * time)
        phase = np.mod(time - pump.SPUR_START - 0.2e-9, pump.PERIOD)
        ref = np.where((time >= pump.SPUR_START) & (phase < 0.5 * pump.PERIOD), 1.8, 0.0)
        # dump follows the averaged vctrl, 3 mV below it before every edge but
        # one 4 mV above it, and 9 mV above it before an edge that is not read
        lagged = 0.99589 * size * np.sin(2 * np.pi * (time - 0.25e-9) / pump.PERIOD)
        cycle = np.floor((time - pump.SPUR_START - 0.2e-9) / pump.PERIOD)
        offset = np.where(cycle == pump.SETTLE_CYCLES + 2, 4e-3, -3e-3)
        offset = np.where(cycle == -1, 9e-3, offset)
        dump = 0.85 + lagged + np.where(phase > 0.6 * pump.PERIOD, offset, 0.0)
        waves = {"time": time, "v(vctrl)": vctrl, "v(tank_p)": 1.1 + swing / 2, "v(tank_n)": 1.1 - swing / 2,
                 "v(ref)": ref, "v(xcp.dump)": dump}
        # the high point's tone is half the size
        return {label: dict(waves, **({"v(vctrl)": 0.85 + (vctrl - 0.85) / 2} if label == "high" else {}))
                for label, _ in runs}
    monkeypatch.setattr(pump, "session", session)
    monkeypatch.setattr(pump, "converged", lambda name, call: call())
    result = pump.spurs(1.8, [("mid", 0.85, -20e-12, -0.15e-9, 6), ("high", 1.35, 5e-12, -0.15e-9, 11)])
    amplitude, dump = result["mid"]
    # a one-period boxcar keeps 99.6% of the 100 MHz tone
    assert amplitude == pytest.approx(0.99589 * ripple, rel=0.01)
    assert dump == pytest.approx(4e-3, abs=0.05e-3)
    assert result["high"][0] == pytest.approx(0.5 * 0.99589 * ripple, rel=0.01)
    assert seen["name"] == "spur"
    high = dict(seen["runs"])["high"]
    assert high["Vtap"] == 1.35 and [high["Vb%d" % k] for k in range(4)] == [1.8, 1.8, 0.0, 1.8]
    rises = pump.SPUR_START + np.arange(pump.SETTLE_CYCLES + pump.TONE_CYCLES + 1) * pump.PERIOD + 5e-12 + 0.15e-9
    assert high["Vfb"] == pump.stimulus.clock_pwl(rises, 1.8, 0.5 * pump.PERIOD, pump.EDGE)
    assert "Vb0     b0 0  0" in seen["body"] and "Vb1     b1 0  1.8" in seen["body"]
    assert ".ic" not in seen["body"]
    release = pump.SPUR_START - pump.PRESET_LEAD
    assert "Vpreset preset 0  pwl(0 1.8 %.6g 1.8" % release in seen["body"]
    assert 0 < release < pump.SPUR_START


def test_alter_lines_for_dc_and_pwl():
    lines = pump.alter_lines({"Vtap": 0.35, "Vfb": "pwl(0 0 6e-08 0  6.006e-08 1.8)"})
    assert lines == ["alter @vfb[pwl] = [ 0 0 6e-08 0 6.006e-08 1.8 ]", "alter @vtap[dc] = 0.35"]
    with pytest.raises(pump.PumpError):
        pump.alter_lines({"Vfb": "pulse(0 1.8 1n)"})


def test_static_phase_deck_draws_the_spur_decks_pump():
    # mismatch goes to the kit's devices in deck order, so the spur deck's
    # instances must open the static-phase deck in the same order
    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    edges = pump.START + np.arange(3) * pump.PERIOD
    static = instances(pump.loop_front(1.8, edges, edges))
    spur = instances(pump.loop_front(1.8, edges, edges, preset="preset", oscillator_load=False))
    assert static[:len(spur)] == spur and static[len(spur):] == ["Xbias_vco"]
    assert spur.index("Xcp") == len(spur) - 1


def test_window_deck_draws_the_static_phase_decks_pfd():
    # the window deck must open with the same kit instances as the static-phase deck, up to its PFD
    def instances(text):
        return [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    edges = pump.START + np.arange(3) * pump.PERIOD
    static = instances(pump.loop_front(1.8, edges, edges))
    window = instances(pump.window_body(1.8))
    assert window[:window.index("Xpfd") + 1] == static[:static.index("Xpfd") + 1] == ["Xrefbuf", "Xpfd"]


def test_window_margin_takes_the_nearer_edge():
    assert pump.window_margin(130e-12, 120e-12, [-30e-12, -10e-12, 5e-12]) == pytest.approx(90e-12)
    assert pump.window_margin(120e-12, 130e-12, [30e-12]) == pytest.approx(90e-12)
    assert pump.window_margin(130e-12, 120e-12, [30e-12]) == pytest.approx(100e-12)
    assert pump.window_margin(130e-12, 120e-12, [-150e-12]) == pytest.approx(-30e-12)
    for late, early, phases in ((130e-12, 120e-12, []), (130e-12, np.nan, [0.0]), (-1e-12, 120e-12, [0.0]),
                                (130e-12, 120e-12, [np.nan])):
        with pytest.raises(pump.PumpError):
            pump.window_margin(late, early, phases)


def near(expected, rel=1e-9, abs=0.0):
    """pytest.approx without its 1e-12 absolute tolerance, which passes any charge in C."""
    return pytest.approx(expected, rel=rel, abs=abs)


def test_curve_train_places_each_pulse_in_its_window():
    train, pulses = pump.curve_train((10e-12, 30e-12))
    spacing = pump.CURVE_SPACING
    assert train.size == 2 * spacing
    assert np.nonzero(train)[0].tolist() == [spacing - 1, 2 * spacing - 1]
    assert train[spacing - 1] == 10e-12 and train[2 * spacing - 1] == 30e-12
    assert pulses.tolist() == [pump.PULSE_BEFORE + spacing - 1, pump.PULSE_BEFORE + 2 * spacing - 1]


def curve_runs(gain=0.8e-3, rest=3e-12, drift=(2e-15, 0.1e-15), early_gain=None):
    """Window charges and pin offsets of a curve's late and early runs, each
    pulse's charge the gain times its offset from the rest on a drifting base."""
    offsets = np.array([10e-12, 20e-12, 50e-12])
    train, pulses = pump.curve_train(offsets)
    count = pump.PULSE_BEFORE + train.size + 3
    runs = []
    for sign, slope in ((1, gain), (-1, gain if early_gain is None else early_gain)):
        pins = np.full(count, rest)
        pins[pump.PULSE_BEFORE:pump.PULSE_BEFORE + train.size] += sign * train
        charges = drift[0] + drift[1] * np.arange(count)
        charges = charges + slope * (pins - rest)
        runs.append((charges, pins))
    return runs, pulses


def test_curve_points_known_answer():
    runs, pulses = curve_runs()
    points, charges = pump.curve_points(runs[0], runs[1], pulses)
    assert points * 1e12 == near([-47, -17, -7, 3, 13, 23, 53], abs=1e-9)
    # Each pulse is read on the mean of the two windows before it, which the
    # drift leaves 1.5 windows behind, and given the base before the first pulse.
    first = pulses[0]
    base = 2e-15 + 0.1e-15 * (first - 1.5)
    lag = np.where(points == points[3], 0.0, 0.15e-15)
    assert charges == near(base + lag + 0.8e-3 * (points - 3e-12), rel=1e-9)
    # the zero lies between the 10 ps early pulse and the rest
    assert pump.curve_zero((points, charges)) == near(3e-12 - base * 10e-12 / (8e-15 - 0.15e-15), rel=1e-9)


def test_curve_points_keeps_an_uneven_gain_on_each_side():
    runs, pulses = curve_runs(gain=0.8e-3, early_gain=0.6e-3, drift=(2e-15, 0.0))
    points, charges = pump.curve_points(runs[0], runs[1], pulses)
    resting = charges[3]
    assert (charges[-1] - resting) / (points[-1] - points[3]) == near(0.8e-3, rel=1e-9)
    assert (charges[0] - resting) / (points[0] - points[3]) == near(0.6e-3, rel=1e-9)


def test_curve_points_refuses_swapped_or_garbled_runs():
    runs, pulses = curve_runs()
    with pytest.raises(pump.PumpError):
        pump.curve_points(runs[1], runs[0], pulses)
    with pytest.raises(pump.PumpError):
        pump.curve_points(runs[0], (runs[1][0][:-1], runs[1][1][:-1]), pulses)
    with pytest.raises(pump.PumpError):
        pump.curve_points(runs[0], runs[1], [1])
    with pytest.raises(pump.PumpError):
        pump.curve_points(runs[0], runs[1], [runs[0][0].size])
    garbled = runs[0][0].copy()
    garbled[pulses[1]] = np.nan
    with pytest.raises(pump.PumpError):
        pump.curve_points((garbled, runs[0][1]), runs[1], pulses)
    flat = runs[0][0].copy()
    flat[pulses[2]] = flat[pulses[2] - 1]
    with pytest.raises(pump.PumpError):
        pump.curve_points((flat, runs[0][1]), runs[1], pulses)


def test_curve_zero_and_charge():
    curve = (np.array([-20e-12, 0.0, 10e-12, 40e-12]), np.array([-30e-15, -10e-15, 10e-15, 20e-15]))
    assert pump.curve_zero(curve) == near(5e-12, rel=1e-9)
    assert pump.curve_charge(curve, [-10e-12, 25e-12]) == near([-20e-15, 15e-15], rel=1e-9)
    with pytest.raises(pump.PumpError):
        pump.curve_charge(curve, [41e-12])
    with pytest.raises(pump.PumpError):
        pump.curve_zero((curve[0], curve[1] + 40e-15))


def answer_windows(table, charges_of_train, before=pump.PULSE_BEFORE, after=40):
    """Odd window charges of a train whose own charges are given, each later
    window adding the table's answer to every earlier window's charge, the
    last value standing for every older window."""
    count = before + after
    odd = np.zeros(count)
    for k in range(before, count):
        own = charges_of_train[k - before] if k - before < len(charges_of_train) else 0.0
        answer = sum(table[min(j, len(table)) - 1] * odd[k - j] for j in range(1, k - before + 1))
        odd[k] = own + answer * pump.PERIOD
    return odd


def test_pulse_table_recovers_a_known_answer():
    table = np.array([-0.5, 3.0, 2.0, 1.0, 0.4]) * 1e6
    own = 0.75e-3 * np.array([100, 90, 75, 60, 45, 33, 22, 14, 8, 3, -1, -4, -6, -7]) * 1e-12
    odd = answer_windows(table, own)
    response = np.zeros_like(odd)
    response[pump.PULSE_BEFORE + own.size:] = odd[pump.PULSE_BEFORE + own.size:] / pump.PERIOD
    direct = np.zeros_like(odd)
    direct[pump.PULSE_BEFORE:pump.PULSE_BEFORE + own.size] = own
    found = pump.pulse_table(odd, (odd - direct) / pump.PERIOD, table.size)
    assert found == near(table, rel=1e-6)
    # an early train answers the same per coulomb
    assert pump.pulse_table(-odd, -(odd - direct) / pump.PERIOD, table.size) == near(table, rel=1e-6)
    # more lags find the same answer, the extra ones at the held value
    longer = pump.pulse_table(odd, (odd - direct) / pump.PERIOD, table.size + 3)
    assert longer == near(np.concatenate([table, [table[-1]] * 3]), rel=1e-6)


def test_pulse_table_refuses_garbled_windows():
    own = 0.75e-3 * np.array([100, 80, 60, 40, 20]) * 1e-12
    odd = answer_windows([1e6, 0.5e6], own)
    response = np.zeros_like(odd)
    with pytest.raises(pump.PumpError):
        pump.pulse_table(odd[:-1], response, 2)
    with pytest.raises(pump.PumpError):
        pump.pulse_table(np.where(np.arange(odd.size) == 9, np.nan, odd), response, 2)
    with pytest.raises(pump.PumpError):
        pump.pulse_table(np.zeros_like(odd), response, 2)
    early = odd.copy()
    early[0] = 1e-15
    with pytest.raises(pump.PumpError):
        pump.pulse_table(early, response, 2)
    with pytest.raises(pump.PumpError):
        pump.pulse_table(odd, response, 0)
    with pytest.raises(pump.PumpError):
        pump.pulse_table(odd, response, 30)


def test_train_answer_known_answer():
    table = np.array([-0.5, 3.0, 2.0, 1.0]) * 1e6
    zero = 5e-12
    points = np.array([-200, -50, 0, 5, 20, 60, 200]) * 1e-12
    gains = np.where(points < zero, 0.7e-3, 0.9e-3)
    curve = (points, gains * (points - zero))
    offsets = np.array([100, 90, 75, 60, 45, 33, 22, 14, 8, 3, -1, -4, -6, -7]) * 1e-12
    own = 0.5 * (pump.curve_charge(curve, zero + offsets) - pump.curve_charge(curve, zero - offsets))
    assert own[0] == near(0.8e-3 * 100e-12, rel=1e-9)
    odd = answer_windows(table, own, after=60)
    base = 1e-15 * np.arange(odd.size)
    found = pump.train_answer(curve, offsets, base + odd, base - odd, table.size)
    assert found == near(table, rel=1e-6)
    # the runs swapped give the answer of the other sign, so they are refused by the first window's check
    with pytest.raises(pump.PumpError):
        pump.train_answer(curve, offsets, base - odd, base + odd, table.size)
    # a first pulse twice the curve's is refused
    double = odd.copy()
    double[pump.PULSE_BEFORE] *= 2
    with pytest.raises(pump.PumpError):
        pump.train_answer(curve, offsets, base + double, base - double, table.size)
    with pytest.raises(pump.PumpError):
        pump.train_answer(curve, offsets * 3, base + odd, base - odd, table.size)
    with pytest.raises(pump.PumpError):
        pump.train_answer(curve, np.concatenate([[0.0], offsets]), base + odd, base - odd, table.size)
    with pytest.raises(pump.PumpError):
        pump.train_answer(curve, offsets, (base + odd)[:-1], base - odd, table.size)


def reference_waves(vdd, edges, fb_edges=None, step=5e-12):
    time = np.arange(edges[0] - 3e-9, edges[-1] + 3e-9, step)
    ref = np.zeros_like(time)
    for edge in edges:
        ref = np.where((time >= edge - step / 2) & (time < edge + 4e-9), vdd, ref)
    waves = {"time": time, "v(ref)": ref}
    if fb_edges is not None:
        fb = np.zeros_like(time)
        for edge in fb_edges:
            fb = np.where((time >= edge - step / 2) & (time < edge + 4e-9), vdd, fb)
        waves["v(fb)"] = fb
    return waves


def test_window_charges_known_answer():
    vdd, count, c1, c2 = 1.8, 4, 80e-12, 2e-12
    edges = pump.START + 0.3e-9 + pump.PERIOD * np.arange(count)
    waves = reference_waves(vdd, edges)
    time = waves["time"]
    marks = edges - pump.PULSE_LEAD
    # 1 mV on the zero node in the second window, a 20 mV bump on vctrl that lasts past the third mark
    waves["v(xlf.zero)"] = 0.7 + 1e-3 * (time >= marks[1] + 2e-9)
    waves["v(vctrl)"] = 0.7 + 20e-3 * ((time >= marks[2] - 3e-9) & (time < marks[2] + 3e-9))
    charges = pump.window_charges(vdd, waves, count, c1, c2)
    assert charges == near([0.0, c1 * 1e-3 + c2 * 20e-3, -c2 * 20e-3], abs=1e-19)
    with pytest.raises(pump.PumpError):
        pump.window_charges(vdd, waves, count + 1, c1, c2)
    waves["v(vctrl)"] = np.where(time > marks[1], np.nan, waves["v(vctrl)"])
    with pytest.raises(pump.PumpError):
        pump.window_charges(vdd, waves, count, c1, c2)


def test_pin_offsets_known_answer():
    vdd, count = 1.8, 4
    edges = pump.START + 0.3e-9 + pump.PERIOD * np.arange(count)
    offsets = np.array([20e-12, -35e-12, 5e-12, 0.0])
    waves = reference_waves(vdd, edges, edges + offsets, step=1e-12)
    assert pump.pin_offsets(vdd, waves, count) == near(offsets[:-1], abs=1.5e-12)
    with pytest.raises(pump.PumpError):
        pump.pin_offsets(vdd, waves, count - 1)
    far = reference_waves(vdd, edges, edges + np.array([0.0, 3e-9, 0.0, 0.0]), step=1e-12)
    with pytest.raises(pump.PumpError):
        pump.pin_offsets(vdd, far, count)
