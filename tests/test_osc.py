# ----------------------------------------------------------------------------
# test_osc.py : known-answer tests of the tuning-curve measures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import control, oscillator
from albiq.oscillator import OscillatorError
from bench import drift, osc

FINE = np.round(np.arange(0.35, 1.3501, 0.05), 6)


def line(centre, gain=80e6, grid=FINE, preset=0.85):
    return centre + gain * (np.asarray(grid) - preset)


def bank(count=4, spacing=40e6, gain=80e6):
    return [(FINE, line(2.1e9 - spacing * code, gain)) for code in range(count)]


# ---------------------------------------------------------------- points and gains
def test_points_grid_and_extra():
    assert oscillator.points(0.25) == [0.35, 0.6, 0.85, 1.1, 1.35]
    assert oscillator.points(0.25, [0.81]) == [0.35, 0.6, 0.81, 0.85, 1.1, 1.35]
    assert len(oscillator.points(0.05)) == 21


def test_local_gains_known_slopes():
    gains = oscillator.local_gains([0.35, 0.4, 0.5], [2.0e9, 2.004e9, 2.005e9])
    assert gains == pytest.approx([80e6, 10e6])


def test_local_gains_refuse_bad_curves():
    with pytest.raises(OscillatorError):
        oscillator.local_gains([0.4, 0.35], [2.0e9, 2.1e9])
    with pytest.raises(OscillatorError):
        oscillator.local_gains([0.35, 0.4], [2.0e9, np.nan])
    with pytest.raises(OscillatorError):
        oscillator.local_gains([0.35], [2.0e9])
    with pytest.raises(OscillatorError):
        oscillator.local_gains([0.35, 0.4, 0.45], [2.0e9, 2.1e9])


def test_gain_between_takes_steps_reaching_the_range():
    grid = [0.35, 0.45, 0.55, 0.65]
    curve = [2.0e9, 2.007e9, 2.016e9, 2.021e9]
    assert oscillator.gain_between(grid, curve, 0.46, 0.54) == pytest.approx((90e6, 90e6))
    assert oscillator.gain_between(grid, curve, 0.40, 0.60) == pytest.approx((50e6, 90e6))
    assert oscillator.gain_between(grid, curve[::-1], 0.40, 0.60)[0] == pytest.approx(-90e6)
    with pytest.raises(OscillatorError):
        oscillator.gain_between(grid, curve, 0.70, 0.80)
    with pytest.raises(OscillatorError):
        oscillator.gain_between(grid, curve, 0.50, 0.50)


# ---------------------------------------------------------------- crossing
def test_crossing_inside():
    assert oscillator.crossing_voltage([0.35, 0.85, 1.35], [1.9e9, 2.0e9, 2.1e9], 2.0e9) == pytest.approx(0.85)
    assert oscillator.crossing_voltage([0.35, 0.85, 1.35], [1.9e9, 1.95e9, 2.1e9], 2.0e9) == pytest.approx(1.0167, abs=1e-3)


def test_crossing_extends_beyond_range():
    # 100 MHz/V at both ends: 2.0 GHz lies 0.5 V beyond either end
    assert oscillator.crossing_voltage([0.35, 0.85, 1.35], [2.05e9, 2.10e9, 2.15e9], 2.0e9) == pytest.approx(-0.15)
    assert oscillator.crossing_voltage([0.35, 0.85, 1.35], [1.85e9, 1.90e9, 1.95e9], 2.0e9) == pytest.approx(1.85)


def test_crossing_refuses_falling_or_flat_curve():
    with pytest.raises(OscillatorError):
        oscillator.crossing_voltage([0.35, 0.85, 1.35], [2.1e9, 2.0e9, 1.9e9], 2.0e9)
    with pytest.raises(OscillatorError):
        oscillator.crossing_voltage([0.35, 0.85, 1.35], [1.9e9, 2.0e9, 2.0e9], 2.0e9)
    with pytest.raises(OscillatorError):
        oscillator.crossing_voltage([0.35, 0.85], [1.9e9, 2.0e9, 2.1e9], 2.0e9)


# ---------------------------------------------------------------- range in use
def test_use_window_uneven_neighbours():
    count = 2.0e9 / 256
    bottom, top = oscillator.use_window(2.0e9, 1.97e9, 2.05e9)
    assert bottom == pytest.approx(2.0e9 - 15e6 - count)
    assert top == pytest.approx(2.0e9 + 25e6 + count)


def test_use_window_at_the_end_of_the_bank():
    count = 2.0e9 / 256
    assert oscillator.use_window(2.0e9, None, 2.04e9) == pytest.approx((2.0e9 - 20e6 - count, 2.0e9 + 20e6 + count))
    assert oscillator.use_window(2.0e9, 1.97e9, None) == pytest.approx((2.0e9 - 15e6 - count, 2.0e9 + 15e6 + count))
    with pytest.raises(OscillatorError):
        oscillator.use_window(2.0e9, None, None)
    with pytest.raises(OscillatorError):
        oscillator.use_window(2.0e9, 2.04e9, 1.97e9)


def test_use_range_known_answer():
    # 100 MHz/V through 2.0 GHz at 0.85 V, neighbours 30 MHz either side
    curve = line(2.0e9, 100e6)
    count = 2.0e9 / 256
    result = oscillator.use_range(FINE, curve, 1.97e9, 2.03e9, preset=0.85)
    assert result["lock"] == pytest.approx(0.85)
    assert result["low"] == pytest.approx(0.85 - (15e6 + count) / 100e6)
    assert result["high"] == pytest.approx(0.85 + (15e6 + count) / 100e6)
    assert result["drift"] == []


def test_use_range_widened_by_drift_each_way():
    curve = line(2.0e9, 100e6)
    plain = oscillator.use_range(FINE, curve, 1.97e9, 2.03e9, preset=0.85)
    # 10 MHz slower when hot: lock 0.1 V higher; 20 MHz faster when cold: 0.2 V lower
    hot = (FINE, curve - 10e6)
    cold = (FINE, curve + 20e6)
    for ends in ([hot, cold], [cold, hot]):
        result = oscillator.use_range(FINE, curve, 1.97e9, 2.03e9, ends, preset=0.85)
        assert sorted(result["drift"]) == pytest.approx([-0.2, 0.1])
        assert result["low"] == pytest.approx(plain["low"] - 0.2)
        assert result["high"] == pytest.approx(plain["high"] + 0.1)


def test_use_range_refuses_bad_input():
    curve = line(2.0e9, 100e6)
    with pytest.raises(OscillatorError):
        oscillator.use_range(FINE, curve, 1.97e9, 2.03e9, preset=1.5)
    with pytest.raises(OscillatorError):
        oscillator.use_range(FINE, curve[::-1], 1.97e9, 2.03e9, preset=0.85)
    garbled = curve.copy()
    garbled[4] = np.nan
    with pytest.raises(OscillatorError):
        oscillator.use_range(FINE, garbled, 1.97e9, 2.03e9, preset=0.85)


def test_preset_voltage_runs_the_dac_once_at_the_search_code(monkeypatch):
    asked = []

    def fake(code, temperature=None):
        asked.append(code)
        return 0.868

    monkeypatch.setattr(oscillator.preset, "preset_voltage", fake)
    monkeypatch.setattr(oscillator.spice, "corner", lambda: {"name": "test_corner"})
    monkeypatch.setattr(oscillator, "_preset", {})
    assert oscillator.preset_voltage() == 0.868
    assert oscillator.preset_voltage() == 0.868
    assert asked == [control.KEEP_MID]


def test_preset_taps_run_once_a_code_and_temperature(monkeypatch, tmp_path):
    from albiq import preset
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n")
    corner = {"temp": 125.0, "vdd": 1.71, "header": str(header), "dir": tmp_path}
    monkeypatch.setattr(preset.spice, "corner", lambda: corner)
    monkeypatch.setattr(preset.spice, "schematics_missing", lambda cells: [])
    monkeypatch.setattr(preset, "_found", {})
    runs = []

    def fake_run(name, text, vectors, extra_includes=()):
        runs.append(name)
        code = int(name[len("preset_code"):len("preset_code") + 2])
        time = np.linspace(0, preset.SETTLE, 401)
        return {"time": time, "v(vctrl)": np.full(time.size, 0.4 + 0.05 * code + ("_" in name[12:]) * 0.01)}

    monkeypatch.setattr(preset.spice, "run", fake_run)
    assert preset.preset_voltage(8) == pytest.approx(0.8)
    assert preset.preset_voltage(8, 125) == pytest.approx(0.8)
    assert preset.preset_voltage(3, -40) == pytest.approx(0.56)
    assert preset.preset_voltage(3) == pytest.approx(0.55)
    assert preset.preset_voltage(3, -40) == pytest.approx(0.56)
    assert runs == ["preset_code08", "preset_code03_-40c", "preset_code03"]


def test_gain_window_order():
    assert 0 < oscillator.GAIN_MIN < oscillator.GAIN_MAX


# ---------------------------------------------------------------- overlap
def test_usable_span_skips_flat_stretch():
    curve = line(2.0e9)
    flat = np.where(FINE > 1.1, line(2.0e9)[FINE <= 1.1][-1], curve)
    assert osc.usable_span(FINE, curve) == pytest.approx((2.0e9 - 40e6, 2.0e9 + 40e6))
    assert osc.usable_span(FINE, flat) == pytest.approx((2.0e9 - 40e6, 2.0e9 + 20e6))


def test_usable_span_takes_the_widest_stretch():
    gains = np.full(FINE.size - 1, 80e6)
    gains[3] = 10e6
    curve = 2.0e9 + np.concatenate([[0.0], np.cumsum(gains * 0.05)])
    bottom, top = osc.usable_span(FINE, curve)
    assert bottom == pytest.approx(curve[4])
    assert top == pytest.approx(curve[-1])


def test_usable_span_none_below_window():
    assert osc.usable_span(FINE, line(2.0e9, 30e6)) is None


def test_overlap_even_bank():
    # every code spans 80 MHz, steps are 40 MHz: overlap 100%
    assert osc.overlap_percent(bank(), 0.85) == pytest.approx(100.0)
    assert osc.overlap_percent(bank()[::-1], 0.85) == pytest.approx(100.0)


def test_overlap_least_pair_in_both_orders():
    curves = bank()
    curves[3] = (FINE, line(2.1e9 - 40e6 * 2 - 60e6))
    assert osc.overlap_percent(curves, 0.85) == pytest.approx(100.0 * 20 / 60)
    assert osc.overlap_percent(curves[::-1], 0.85) == pytest.approx(100.0 * 20 / 60)


def test_overlap_lowered_by_flat_stretch():
    curves = bank()
    vctrl, curve = curves[2]
    top = curve[FINE <= 1.1][-1]
    curves[2] = (vctrl, np.where(FINE > 1.1, top + 1e5 * (FINE - 1.1), curve))
    # code 2 now tops out 20 MHz lower, so its pair with code 1 overlaps by 20 of 40 MHz
    assert osc.overlap_percent(curves, 0.85) == pytest.approx(50.0)


def test_overlap_counts_gain_below_window_as_unusable():
    curves = bank()
    assert osc.overlap_percent(curves, 0.85, gain_min=79e6) == pytest.approx(100.0)
    # no code reaches the window, so each counts as a point one step from the next
    assert osc.overlap_percent(curves, 0.85, gain_min=81e6) == pytest.approx(-100.0)
    curves[1] = (FINE, line(2.1e9 - 40e6, 30e6))
    # code 1 shrinks to its preset point: code 0 reaches down 40 MHz to it, code 2 up 40 MHz
    assert osc.overlap_percent(curves, 0.85) == pytest.approx(0.0)


def test_overlap_refuses_bad_input():
    curves = bank()
    with pytest.raises(osc.BenchError):
        osc.overlap_percent(curves[:1], 0.85)
    with pytest.raises(osc.BenchError):
        osc.overlap_percent([curves[0], curves[0]], 0.85)
    garbled = curves[1][1].copy()
    garbled[5] = np.nan
    with pytest.raises(OscillatorError):
        osc.overlap_percent([curves[0], (FINE, garbled)], 0.85)


def test_lock_gain_picks_the_step_holding_the_lock():
    grid = [0.35, 0.45, 0.55]
    curve = [2.0e9, 2.007e9, 2.016e9]
    assert osc.lock_gain(grid, curve, 0.40) == pytest.approx(70e6)
    assert osc.lock_gain(grid, curve, 0.50) == pytest.approx(90e6)
    assert osc.lock_gain(grid, curve, 0.55) == pytest.approx(90e6)
    with pytest.raises(osc.BenchError):
        osc.lock_gain(grid, curve, 0.6)


# ---------------------------------------------------------------- drift
def test_end_gains_over_both_ends():
    grid = [0.35, 0.45, 0.55, 0.65]
    cold = [2.0e9, 2.007e9, 2.015e9, 2.024e9]
    hot = [1.99e9, 1.996e9, 2.006e9, 2.0155e9]
    assert drift.end_gains(grid, [cold, hot], 0.36, 0.64) == pytest.approx((60e6, 100e6))
    assert drift.end_gains(grid, [hot, cold], 0.36, 0.64) == pytest.approx((60e6, 100e6))
    with pytest.raises(drift.DriftError):
        drift.end_gains(grid, [], 0.36, 0.64)


def fake_series(asked):
    def series(points, name):
        asked.append(list(points))
        return [{"frequency": 2.4e9 - 0.05e9 * code + 80e6 * vctrl + 1e5 * temperature}
                for code, vctrl, temperature in points]
    return series


def test_drift_runs_each_point_once(monkeypatch):
    monkeypatch.setattr(oscillator, "preset_voltage", lambda: 0.85)
    monkeypatch.setattr(oscillator.spice, "corner", lambda: {"temp": 27.0})
    asked = []
    monkeypatch.setattr(oscillator, "frequency_series", fake_series(asked))
    runs = drift.Frequencies()
    # the fake bank's 50 MHz step is 32 counts, so the pick from code 9's
    # count of 1289 moves to code 10 on the logic's 10-count step
    assert runs.search(-40.0) == [10]
    assert not runs.has(8, [0.35, 0.85], -40.0)
    runs.curve(8, [0.35, 0.85], -40.0)
    assert runs.has(8, [0.35, 0.85], -40.0)
    every = [point for session in asked for point in session]
    assert len(every) == len(set(every))


def test_frequencies_run_new_points_together(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "corner", lambda: {"temp": 27.0})
    asked = []
    monkeypatch.setattr(oscillator, "frequency_series", fake_series(asked))
    runs = oscillator.Frequencies("test")
    first = runs.run([(3, 0.5, None), (3, 0.6, None), (3, 0.5, 125.0)])
    assert first == pytest.approx([2.25e9 + 40e6 + 2.7e6, 2.25e9 + 48e6 + 2.7e6, 2.25e9 + 40e6 + 12.5e6])
    assert asked == [[(3, 0.5, 27.0), (3, 0.6, 27.0), (3, 0.5, 125.0)]]

    # known points, the corner's own temperature given or not, are not run again
    again = runs.curve(3, [0.6, 0.5, 0.7], 27.0)
    assert again[:2] == pytest.approx(first[1::-1])
    assert asked[1] == [(3, 0.7, 27.0)]
    assert runs(3, 0.7) == again[2]
    assert len(asked) == 2


def test_frequency_series_groups_temperatures_and_keeps_the_order(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "corner", lambda: {"temp": 27.0, "vdd": 1.8})
    monkeypatch.setattr(oscillator, "operating_guess", lambda code, vctrl, heat: "")
    sessions = []

    def fake_run(name, text, vectors, steps, analysis):
        sessions.append(steps)
        return [{"step": (len(sessions) - 1, k)} for k in range(len(steps))]

    monkeypatch.setattr(oscillator.spice, "run_series", fake_run)
    monkeypatch.setattr(oscillator, "summary", lambda waves: waves["step"])
    points = [(8, 0.5, 125.0), (8, 0.6, None), (3, 0.7, -40.0), (8, 0.7, 27.0), (8, 0.9, 125.0)]
    found = oscillator.frequency_series(points, "test")
    # own temperature first, then -40 and 125, a session each
    assert found == [(2, 0), (0, 0), (1, 0), (0, 1), (2, 1)]
    temperatures = [[[line for line in step if line.startswith("option temp")] for step in steps]
                    for steps in sessions]
    assert temperatures == [[[], []], [["option temp = -40"]], [["option temp = 125"], []]]
    assert "alter vctrl dc = 0.6" in sessions[0][0] and "alter vb0 dc = 1.8" in sessions[1][0]
    assert "alter vb3 dc = 1.8" in sessions[0][0] and "alter vb3 dc = 0" in sessions[1][0]


def test_search_code_asks_the_last_codes_together():
    together = []
    frequency_of = falling_bank()

    def batch(codes):
        together.append(codes)
        return [frequency_of(c) for c in codes]

    assert oscillator.search_code(frequency_of, 2.0e9)[0] == 4
    code, found = oscillator.search_code(frequency_of, 2.0e9, batch)
    assert code == 4 and found == pytest.approx(frequency_of(4))
    assert together == [[2, 3, 4]]


# ---------------------------------------------------------------- count search
def falling_bank(step=2.0e9 * 0.0078, top=2.06e9):
    """Frequencies of a bank that falls by step a code from top."""
    return lambda code: top - code * step


def test_window_count_known_answer():
    # I at a quarter of the oscillator over 2.56 us
    assert oscillator.window_count(2.0e9) == 1280
    assert oscillator.window_count(2.0e9 * 1.01) == 1293
    assert oscillator.window_count(2.0e9, -1) == 1279
    assert oscillator.window_count(2.0e9, 1) == 1281


def test_count_search_ends_on_a_tie():
    counts = {8: 1300, 12: 1280, 14: 1250}
    asked = []

    def count_of(code):
        asked.append(code)
        return counts[code]
    assert oscillator.count_search(count_of) == (12, False)
    assert asked == [8, 12]


def test_window_count_refuses_bad_input():
    for frequency in (0.0, -1.0, float("nan")):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.window_count(frequency)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.window_count(2.0e9, 2)


def test_count_search_picks_the_code_nearest_the_target():
    frequency_of = falling_bank()
    code, failed = oscillator.count_search(lambda c: oscillator.window_count(frequency_of(c)))
    exact = min(range(16), key=lambda c: abs(frequency_of(c) - 2.0e9))
    assert not failed
    assert abs(code - exact) <= 1
    assert abs(frequency_of(code) - 2.0e9) < 2.0e9 * 0.0078 * 1.5


def test_count_search_follows_the_bank_both_ways():
    low = oscillator.count_search(lambda c: oscillator.window_count(falling_bank(top=2.02e9)(c)))[0]
    high = oscillator.count_search(lambda c: oscillator.window_count(falling_bank(top=2.10e9)(c)))[0]
    assert low < high


def test_count_search_fails_when_every_code_is_fast():
    code, failed = oscillator.count_search(lambda c: oscillator.window_count(falling_bank(top=2.5e9)(c)))
    assert failed and code == 15


def test_count_search_fails_when_every_code_is_slow():
    code, failed = oscillator.count_search(lambda c: oscillator.window_count(falling_bank(top=1.7e9)(c)))
    assert failed and code == 0


def test_count_search_codes_cover_a_count_either_way():
    codes = oscillator.count_search_codes(falling_bank(top=2.0e9 + 7.5 * 2.0e9 * 0.0078 + 4e6))
    assert 1 <= len(codes) <= 3
    assert codes == sorted(codes)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.count_search_codes(falling_bank(top=2.5e9))


# ---------------------------------------------------------------- control response
def stepped_edges(final, ratio, tau, base=2.0e9, step_at=150e-9, stop=330e-9):
    """Rising edges of a clock whose frequency steps by final at step_at,
    ratio of it at once and the rest with time constant tau."""
    time = np.arange(0.0, stop, 1e-12)
    elapsed = np.clip(time - step_at, 0.0, None)
    frequency = base + np.where(time > step_at, final * (1 - (1 - ratio) * np.exp(-elapsed / tau)), 0.0)
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * 1e-12)])
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]))
    return np.interp(whole, cycles, time)


@pytest.mark.parametrize("ratio, tau", [(0.7, 20e-9), (0.4, 30e-9), (1.2, 10e-9)])
def test_step_response_fit_known_answer(ratio, tau):
    final, found_ratio, found_tau = oscillator.step_response_fit(stepped_edges(1.6e6, ratio, tau),
                                                                 150e-9, 150.5e-9)
    assert final == pytest.approx(1.6e6, rel=0.01)
    assert found_ratio == pytest.approx(ratio, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.03)


def test_step_response_fit_refuses_bad_records():
    edges = stepped_edges(1.6e6, 0.7, 20e-9)
    with pytest.raises(OscillatorError):
        oscillator.step_response_fit(stepped_edges(-1.6e6, 0.7, 20e-9), 150e-9, 150.5e-9)
    with pytest.raises(OscillatorError):
        oscillator.step_response_fit(stepped_edges(1.6e6, 0.3, 80e-9), 150e-9, 150.5e-9)
    with pytest.raises(OscillatorError):
        oscillator.step_response_fit(edges[:50], 150e-9, 150.5e-9)
    with pytest.raises(OscillatorError):
        oscillator.step_response_fit(edges[edges < 160e-9], 150e-9, 150.5e-9)
    garbled = edges.copy()
    garbled[300] = np.nan
    with pytest.raises(OscillatorError):
        oscillator.step_response_fit(garbled, 150e-9, 150.5e-9)


# ---------------------------------------------------------------- operating point guess
def test_nodeset_keeps_free_circuit_nodes(tmp_path):
    listing = tmp_path / "nodes.txt"
    listing.write_text("b0 = 1.890000000000e+00\nclk = 1.865310861040e+00\n"
                       "m.xbias.xcopy.msky130_fd_pr__pfet_01v8#body = 1.2\nvdd#branch = -3.1e-03\n"
                       "vctrl = 8.500000000000e-01\nxvco.tail = 2.135e-01\n")
    values = oscillator.read_print(listing)
    assert values["clk"] == pytest.approx(1.86531086104) and values["vdd#branch"] == pytest.approx(-3.1e-3)
    line = oscillator.nodeset(values, {"vctrl", "b0"})
    assert line == ".nodeset v(clk)=1.86531086 v(xvco.tail)=0.2135\n"


def test_nodeset_refuses_garbled_or_empty_listings(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("clk = one point eight\n")
    with pytest.raises(OscillatorError):
        oscillator.read_print(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(OscillatorError):
        oscillator.read_print(empty)
    with pytest.raises(OscillatorError):
        oscillator.nodeset({"vctrl": 0.85, "vdd#branch": 1e-3}, {"vctrl"})


# ---------------------------------------------------------------- end curves near the lock point
DRIFT = oscillator.points(oscillator.DRIFT_STEP, [0.85])


def bent(crossing):
    """A rising, curved tuning line through 2.0 GHz at crossing."""
    def curve_at(voltages):
        voltages = np.asarray(voltages, dtype=float)
        asked.append(list(voltages))
        return 2.0e9 + 80e6 * (voltages - crossing) + 30e6 * (voltages - crossing) ** 2 * np.sign(voltages - crossing)
    asked = []
    return curve_at, asked


@pytest.mark.parametrize("crossing", [0.81, 0.87, 0.62, 1.12, 1.31, 0.2, 1.6])
def test_end_crossing_places_the_crossing_as_the_whole_curve(crossing):
    curve_at, asked = bent(crossing)
    whole = oscillator.crossing_voltage(DRIFT, curve_at(DRIFT), 2.0e9)
    asked.clear()
    chosen, values = oscillator.end_crossing(curve_at, DRIFT, 0.85)
    assert oscillator.crossing_voltage(chosen, values, 2.0e9) == pytest.approx(whole, abs=1e-12)
    assert whole == pytest.approx(crossing, abs=0.02) or not 0.35 <= crossing <= 1.35
    assert all(np.diff(chosen) > 0) and set(chosen) <= set(DRIFT)
    points = [point for run in asked for point in run]
    assert len(set(points)) < len(DRIFT) or crossing in (0.2, 1.6)
    if 0.85 <= crossing < 0.95:
        assert len(asked) == 1 and len(points) == 2
    else:
        assert len(asked) > 1


def test_end_crossing_refuses_a_single_point():
    with pytest.raises(OscillatorError):
        oscillator.end_crossing(lambda voltages: [2.0e9] * len(voltages), [0.85], 0.85)


def test_range_in_use_near_lock_gives_the_whole_range(monkeypatch):
    monkeypatch.setattr(oscillator, "preset_voltage", lambda: 0.85)
    monkeypatch.setattr(oscillator.spice, "corner", lambda: {"temp": 27.0})

    def series(asked):
        def run(points, name):
            asked.append(list(points))
            return [{"frequency": 2.45e9 - 0.05e9 * code + 80e6 * vctrl - 10e6 * vctrl ** 2 - 3e5 * temperature}
                    for code, vctrl, temperature in points]
        return run

    whole_asked, near_asked = [], []
    monkeypatch.setattr(oscillator, "frequency_series", series(whole_asked))
    whole = oscillator.range_in_use("test")
    monkeypatch.setattr(oscillator, "frequency_series", series(near_asked))
    near = oscillator.range_in_use("test", near_lock=True)
    assert near["code"] == whole["code"]
    for key in ("low", "high", "lock"):
        assert near[key] == pytest.approx(whole[key], abs=1e-12)
    assert near["drift"] == pytest.approx(whole["drift"], abs=1e-12)
    assert near["drift"][0] < 0 < near["drift"][1]
    assert near["frequencies"] == pytest.approx(whole["frequencies"])
    ends = [point for run in near_asked for point in run if point[2] != 27.0]
    assert 0 < len(ends) < len([point for run in whole_asked for point in run if point[2] != 27.0])
