# ----------------------------------------------------------------------------
# test_blocks.py : known-answer tests of the model bench's measures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from albiq import blocks
from albiq.blocks import BlockError
from bench import model

NETLIST = """
* two cells
.subckt inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-up
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw y vss 2f $ wire, estimate
.ends inv
.subckt pair in out vdd vss
Xfirst in mid vdd vss inv
Xsecond mid out vdd vss inv
Rtie mid spare 1k
.ends pair
"""


# ---------------------------------------------------------------- netlists
def test_subcircuits_ports_and_nodes():
    cells = blocks.subcircuits(NETLIST)
    assert set(cells) == {"inv", "pair"}
    assert cells["inv"][0] == ["a", "y", "vdd", "vss"]
    ports, inner = blocks.block_nodes(cells, "pair")
    assert ports == ["in", "out", "vdd", "vss"]
    assert inner == ["mid", "spare"]
    assert blocks.block_nodes(cells, "inv")[1] == []


def test_instance_nets_maps_ports():
    cells = blocks.subcircuits(NETLIST)
    child, nets = blocks.instance_nets(cells, "pair", "Xsecond")
    assert child == "inv"
    assert nets == {"a": "mid", "y": "out", "vdd": "vdd", "vss": "vss"}
    with pytest.raises(BlockError):
        blocks.instance_nets(cells, "pair", "Xthird")


def test_netlist_reader_refuses_unknown():
    cells = blocks.subcircuits(NETLIST)
    with pytest.raises(BlockError):
        blocks.element_nodes(["Q1", "c", "b", "e", "npn"], cells)
    with pytest.raises(BlockError):
        blocks.block_nodes(cells, "nokit_cell")


def test_spice_number():
    assert blocks.spice_number("2.0n") == pytest.approx(2.0e-9)
    assert blocks.spice_number("40f") == pytest.approx(40e-15)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("2.513") == pytest.approx(2.513)
    with pytest.raises(BlockError):
        blocks.spice_number("two")


def test_without_analysis():
    text = "Vdd vdd 0 1.8\n.ic v(a)=1\n.TRAN 1p 1n\nXdut a vdd dut"
    assert blocks.without_analysis(text) == "Vdd vdd 0 1.8\nXdut a vdd dut"


# ---------------------------------------------------------------- tables
def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_table_keeps_first_of_repeated_names(tmp_path):
    path = write(tmp_path, "t.dat", " frequency frequency onoise_spectrum\n 1e3 1e3 2e-9\n 1e4 1e4 1e-9\n")
    table = blocks.read_table(path)
    assert table["frequency"] == pytest.approx([1e3, 1e4])
    assert table["onoise_spectrum"] == pytest.approx([2e-9, 1e-9])


def test_read_table_refuses_bad_files(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "missing.dat")
    with pytest.raises(BlockError):
        blocks.read_table(write(tmp_path, "nan.dat", " frequency x\n 1e3 nan\n"))
    with pytest.raises((BlockError, ValueError)):
        blocks.read_table(write(tmp_path, "short.dat", " frequency x y\n 1e3 1\n"))


def noise_table(first=3e-10, second=4e-10, total=5e-10):
    ones = np.ones(2)
    return {
        "frequency": np.array([1e3, 1e4]),
        "onoise_spectrum": total * ones,
        "onoise.m.xcp.xsink.msky130_fd_pr__nfet_01v8": first * ones,
        "onoise.m.xcp.xsink.msky130_fd_pr__nfet_01v8.1overf": 0.2e-10 * ones,
        "onoise.m.xcp.xsink.msky130_fd_pr__nfet_01v8.id": 0.3e-10 * ones,
        "onoise_r.xbias.xrdegen.rbody": second * ones,
        "onoise_r.xbias.xrdegen.rbody_thermal": second * ones,
    }


def test_contributions_keeps_device_totals():
    devices = blocks.contributions(noise_table())
    assert len(devices) == 2
    assert blocks.group_sum(devices, ["xbias"]) == pytest.approx(16e-20 * np.ones(2))
    assert blocks.group_sum(devices, ["xcp"]) == pytest.approx(9e-20 * np.ones(2))
    with pytest.raises(BlockError):
        blocks.group_sum(devices, ["xvco"])


def test_contributions_must_add_up():
    with pytest.raises(BlockError):
        blocks.contributions(noise_table(total=7e-10))
    table = noise_table()
    del table["onoise_spectrum"]
    with pytest.raises(BlockError):
        blocks.contributions(table)


def test_device_path():
    assert blocks.device_path("onoise.m.xbias.xcopy.msky130_fd_pr__pfet_01v8") == ["xbias", "xcopy"]
    assert blocks.device_path("onoise_r.xcoil.rloss") == ["xcoil"]
    with pytest.raises(BlockError):
        blocks.device_path("onoise_r1")


# ---------------------------------------------------------------- spectra
def test_psd_at_log_log():
    frequency = np.array([1e3, 1e6])
    spectrum = np.array([1e-18, 1e-21])
    assert blocks.psd_at(frequency, spectrum, [1e4, 1e5]) == pytest.approx([1e-19, 1e-20])
    assert blocks.psd_at(frequency, spectrum, [10.0])[0] == pytest.approx(1e-18)
    assert blocks.psd_at(frequency, spectrum, [2e6])[0] == 0.0
    with pytest.raises(BlockError):
        blocks.psd_at(frequency, -spectrum, [1e4])
    with pytest.raises(BlockError):
        blocks.psd_at(frequency[::-1], spectrum, [1e4])


def test_sampled_psd_white_and_narrow():
    frequency = np.logspace(3, 12, 91)
    white = np.full(frequency.size, 1e-20)
    window, rate = 200e-12, 100e6
    found = blocks.sampled_psd([1e5, 1e6], frequency, white, window, rate)
    assert found == pytest.approx(1e-20 / (window * rate), rel=0.03)

    # a spectrum that ends far below the rate passes unchanged
    narrow = np.logspace(3, 6, 31)
    found = blocks.sampled_psd([1e4], narrow, np.full(narrow.size, 1e-20), window, rate)
    assert found[0] == pytest.approx(1e-20, rel=1e-3)


def test_gated_current_duty_and_square():
    frequency = np.logspace(3, 12, 91)
    window, rate = 250e-12, 100e6
    duty = window * rate
    white = blocks.gated_current_psd([1e5], frequency, np.full(frequency.size, 1e-20), window, rate)
    assert white[0] == pytest.approx(duty * 1e-20, rel=0.03)
    narrow = np.logspace(3, 6, 31)
    slow = blocks.gated_current_psd([1e4], narrow, np.full(narrow.size, 1e-20), window, rate)
    assert slow[0] == pytest.approx(duty ** 2 * 1e-20, rel=1e-3)
    with pytest.raises(BlockError):
        blocks.gated_current_psd([1e4], narrow, np.full(narrow.size, 1e-20), 0.0, rate)


def test_edge_timing_from_white_current():
    # variance of the crossing is S window / (2 I^2), spread over half the rate
    frequency = np.logspace(3, 13, 101)
    spectrum = np.full(frequency.size, 4e-23)
    window, current, rate = 30e-12, 200e-6, 500e6
    variance = 4e-23 * window / (2 * current ** 2)
    found = blocks.edge_timing_psd([1e6], frequency, spectrum, window, current, rate)
    assert found[0] == pytest.approx(variance / (rate / 2), rel=0.05)
    charge = blocks.spectrum_variance(frequency, spectrum, window)
    assert charge / current ** 2 == pytest.approx(variance, rel=0.05)
    with pytest.raises(BlockError):
        blocks.edge_timing_psd([1e6], frequency, spectrum, window, -current, rate)


def test_model_grid_and_pairs():
    grid = blocks.model_grid()
    assert grid[0] == pytest.approx(1e3)
    assert grid[-1] == pytest.approx(100e6)
    assert blocks.pairs([1.0, 2.0], [3.0, 4.0]) == [[1.0, 3.0], [2.0, 4.0]]


# ---------------------------------------------------------------- edges
def ramps():
    time = np.linspace(0, 10e-9, 1001)
    value = 1.8 * np.clip(np.abs(((time - 0.5e-9) % 4e-9) - 2e-9) / 0.5e-9 - 1.0, 0, 1)
    return time, value


def test_edge_state_last_crossing_and_slope():
    time = np.linspace(0.0, 1e-9, 101)
    rising = 1.8 * time / 1e-9
    at, slew = blocks.edge_state(time, rising, 0.9, "rise", 0.0, 1e-9)
    assert at == pytest.approx(0.5e-9)
    assert slew == pytest.approx(1.8e9)
    at, slew = blocks.edge_state(time, 1.8 - rising, 0.9, "fall", 0.0, 1e-9)
    assert at == pytest.approx(0.5e-9)
    assert slew == pytest.approx(1.8e9)
    with pytest.raises(BlockError):
        blocks.edge_state(time, rising, 0.9, "fall", 0.0, 1e-9)
    with pytest.raises(BlockError):
        blocks.edge_state(time, rising, 0.9, "rise", 0.6e-9, 1e-9)


def test_edge_state_picks_latest_in_window():
    time, value = ramps()
    rises = blocks.measure.crossings(time, value, 0.9, "rise")
    at, _ = blocks.edge_state(time, value, 0.9, "rise", 0.0, 9e-9)
    assert at == pytest.approx(rises[rises <= 9e-9][-1])
    at, _ = blocks.edge_state(time, value, 0.9, "rise", 0.0, rises[1] - 1e-12)
    assert at == pytest.approx(rises[0])


def test_values_at():
    waves = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 3.0])}
    assert blocks.values_at(waves, ["v(a)"], 1.5) == {"v(a)": pytest.approx(2.0)}


def test_last_before():
    assert blocks.last_before([1.0, 2.0, 3.0], 2.5) == 2.0
    assert blocks.last_before([3.0, 1.0, 2.0][::-1], 2.5) == 2.0
    with pytest.raises(BlockError):
        blocks.last_before([1.0, 2.0], 0.5)


def test_walk_path_back_from_the_end():
    time = np.linspace(0.0, 2e-9, 2001)
    waves = {"time": time,
             "a": np.where(time > 0.3e-9, 0.0, 1.8),
             "b": np.where(time > 0.5e-9, 1.8, 0.0),
             "c": np.where((time > 0.7e-9) & (time < 1.5e-9), 0.0, 1.8)}
    states = blocks.walk_path(waves, [("a", "fall"), ("b", "rise"), ("c", "rise")], 1.4e-9, 1.6e-9, 0.9)
    assert [at for at, _ in states] == pytest.approx([300e-12, 500e-12, 1500e-12], abs=1e-12)
    with pytest.raises(BlockError):
        blocks.walk_path(waves, [("a", "rise"), ("c", "rise")], 1.4e-9, 1.6e-9, 0.9)


# ---------------------------------------------------------------- kicks
def kicked(steps, tail=2e-9, settle_share=0.3, period=0.5e-9, count=400):
    crossings = np.arange(count) * period + 1e-9
    kicks = 5e-9 + np.arange(len(steps)) * (8.05 * period)
    shifted = crossings.copy()
    for kick, step in zip(kicks, steps):
        after = crossings > kick
        shifted += np.where(after, step * (1 - settle_share * np.exp(-(crossings - kick) / tail)), 0.0)
    return shifted, kicks


def test_kick_shifts_recovers_steps_both_signs():
    steps = np.array([0.6e-12, -0.3e-12, 0.1e-12, -0.5e-12, 0.4e-12, 0.0, 0.2e-12, -0.1e-12])
    crossings, kicks = kicked(steps)
    found, period = blocks.kick_shifts(crossings, kicks)
    assert period == pytest.approx(0.5e-9, rel=1e-6)
    assert found == pytest.approx(steps, abs=0.01e-12)
    found, _ = blocks.kick_shifts(*kicked(steps[::-1]))
    assert found == pytest.approx(steps[::-1], abs=0.01e-12)


def test_kick_shifts_refuses_bad_input():
    crossings, kicks = kicked([0.1e-12, 0.2e-12])
    with pytest.raises(BlockError):
        blocks.kick_shifts(crossings[:8], kicks)
    with pytest.raises(BlockError):
        blocks.kick_shifts(crossings, kicks[::-1])
    with pytest.raises(BlockError):
        blocks.kick_shifts(crossings, np.array([0.0, 1e-9]))


def test_kick_phases():
    crossings = np.arange(10) * 0.5e-9
    kicks = np.array([1.125e-9, 2.4e-9])
    assert blocks.kick_phases(crossings, kicks, 0.5e-9) == pytest.approx([0.5 * np.pi, 1.6 * np.pi])


def test_fourier_fit_known_series():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = blocks.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([1.0, 2.0, 0.0, 0.0, -0.5], abs=1e-9)
    assert blocks.fourier_value(coefficients, [0.0, np.pi]) == pytest.approx([3.0, -1.0])
    with pytest.raises(BlockError):
        blocks.fourier_fit(phases[:6], values[:6])


def test_phase_noise_dc_and_spread():
    count = 16
    phases = 2 * np.pi * np.arange(count) / count
    frequency = np.logspace(3, 10, 8)
    white = [(frequency, np.full(frequency.size, 1e-22))] * count
    at = np.array([1e6])

    # constant sensitivity: all of it acts at low frequency
    found = blocks.phase_noise(at, 2e9, np.full(count, 1e11), {"d": white}, {})
    assert found[0] == pytest.approx(1e22 * 1e-22 / (2 * np.pi * 1e6) ** 2)

    # cosine sensitivity: no DC part, half its square acts through the carrier
    cosine = 1e11 * np.cos(phases)
    found = blocks.phase_noise(at, 2e9, cosine, {"d": white}, {})
    assert found[0] == pytest.approx(0.5 * 1e22 * 1e-22 / (2 * np.pi * 1e6) ** 2)

    # a source steered with the cosine's sign gets a DC part of 2/pi
    signs = np.sign(np.cos(phases + 1e-9))
    found = blocks.phase_noise(at, 2e9, cosine, {"d": white}, {"d": signs})
    expected = ((2 / np.pi) ** 2 + 0.5 - (2 / np.pi) ** 2) * 1e22 * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert found[0] == pytest.approx(expected, rel=0.02)
    with pytest.raises(BlockError):
        blocks.phase_noise(at, 2e9, cosine, {"d": white[:3]}, {})


def test_dbc():
    assert blocks.dbc([2e-10]) == pytest.approx([-100.0])


# ---------------------------------------------------------------- start-up
def growth(final=1.0, first=1e-3, rate=1e9, enable=1e-9, stop=40e-9, period=0.5e-9):
    time = np.arange(0.0, stop, period / 40)
    grow = np.minimum(final, first * np.exp(rate * np.clip(time - enable, 0, None)))
    amplitude = np.where(time < enable, 0.0, grow)
    return time, amplitude * np.sin(2 * np.pi * time / period)


def test_start_time_from_floor():
    rate, final, first, floor = 1e9, 1.0, 1e-3, 1e-5
    time, value = growth(final, first, rate)
    centres, peaks = blocks.envelope(time, value, 0.5e-9)
    found, fitted = blocks.start_time(centres, peaks, 1e-9, floor)
    assert fitted == pytest.approx(rate, rel=0.01)
    expected = math.log(0.9 * final / floor) / rate
    assert found == pytest.approx(expected, abs=0.5e-9)


def test_start_time_refuses_dead_or_short_runs():
    time, value = growth(stop=3e-9)
    centres, peaks = blocks.envelope(time, value, 0.5e-9)
    with pytest.raises(BlockError):
        blocks.start_time(centres, peaks, 1e-9, 1e-5)
    time, value = growth(rate=1e7)
    centres, peaks = blocks.envelope(time, value, 0.5e-9)
    with pytest.raises(BlockError):
        blocks.start_time(centres, peaks, 1e-9, 1e-5)


# ---------------------------------------------------------------- filter
def test_series_rc_both_orders():
    frequency = np.array([1e4, 1e6])
    impedance = 9e3 + 1 / (2j * np.pi * frequency * 40e-12)
    assert blocks.series_rc(frequency, impedance) == pytest.approx((9e3, 40e-12))
    assert blocks.series_rc(frequency[::-1], impedance[::-1]) == pytest.approx((9e3, 40e-12))


def test_series_rc_refuses_other_networks():
    frequency = np.array([1e4, 1e6])
    parallel = 1 / (1 / 9e3 + 2j * np.pi * frequency * 40e-12)
    with pytest.raises(BlockError):
        blocks.series_rc(frequency, parallel)
    with pytest.raises(BlockError):
        blocks.series_rc(frequency[:1], parallel[:1])
    with pytest.raises(BlockError):
        blocks.series_rc(frequency, np.array([9e3 + 1j, np.nan]))


# ---------------------------------------------------------------- operating points
def test_lock_voltage_interpolates():
    voltages = np.array([0.4, 0.5, 0.6, 0.7])
    frequencies = np.array([1.97e9, 1.99e9, 2.01e9, 2.03e9])
    assert blocks.lock_voltage(voltages, frequencies) == pytest.approx(0.55)
    with pytest.raises(BlockError):
        blocks.lock_voltage(voltages, frequencies + 0.1e9)
    with pytest.raises(BlockError):
        blocks.lock_voltage(voltages, np.array([1.99e9, 2.01e9, 1.99e9, 2.01e9]))
    with pytest.raises(BlockError):
        blocks.lock_voltage(voltages, np.array([1.99e9, np.nan, 2.01e9, 2.03e9]))


# ---------------------------------------------------------------- reset pulse
def pulses(up_start, up_width, dn_start, dn_width):
    time = np.linspace(0.0, 4e-9, 4001)
    up = np.where((time >= up_start) & (time < up_start + up_width), 1.8, 0.0)
    dn = np.where((time >= dn_start) & (time < dn_start + dn_width), 1.8, 0.0)
    return {"time": time, "v(xdut.up)": up, "v(xdut.dn)": dn}


def test_reset_pulse_either_edge_first():
    waves = pulses(1.0e-9, 0.5e-9, 1.3e-9, 0.2e-9)
    found = model.reset_pulse(waves, {"reference": 1.0e-9, "fb": 1.3e-9}, 1.8)
    assert found == pytest.approx(0.2e-9, abs=2e-12)
    waves = pulses(1.3e-9, 0.2e-9, 1.0e-9, 0.5e-9)
    found = model.reset_pulse(waves, {"reference": 1.3e-9, "fb": 1.0e-9}, 1.8)
    assert found == pytest.approx(0.2e-9, abs=2e-12)


def test_reset_pulse_needs_both_pulses():
    waves = pulses(1.0e-9, 0.5e-9, 3.9e-9, 0.05e-9)
    with pytest.raises(Exception):
        model.reset_pulse(waves, {"reference": 1.0e-9, "fb": 1.3e-9}, 1.8)


# ---------------------------------------------------------------- operating points
def fake_capacitance(code, vctrl, name):
    return 1e-12 + 0.5e-12 * vctrl


def fake_capacitances(code, points, name):
    return [fake_capacitance(code, vctrl, name) for vctrl in points]


def test_operating_points_from_a_finer_curve(monkeypatch):
    monkeypatch.setattr(blocks.oscillator, "vctrl_capacitances", fake_capacitances)
    voltages = np.round(np.arange(0.35, 1.351, 0.05), 3)
    frequencies = 1.95e9 + 80e6 * voltages + 20e6 * voltages ** 2
    levels = np.array([0.25, 1.45])
    points, used, _ = blocks.operating_points(3, 0.52, 0.88, 0.1, [0.52, 0.7, 0.88], levels,
                                              [480e-6, 480e-6], [470e-6, 470e-6],
                                              curve=(voltages, frequencies))
    assert used[0] == 0.5 and used[-1] == 0.9
    middles = [point["vctrl_v"] for point in points]
    assert middles[0] == pytest.approx(0.525, abs=1e-9) and middles[-1] == pytest.approx(0.875, abs=1e-9)
    for point in points:
        assert point["gain_hz_per_v"] == pytest.approx(80e6 + 40e6 * point["vctrl_v"], rel=1e-6)
        assert point["c2_f"] == pytest.approx(fake_capacitance(3, point["vctrl_v"], ""), rel=1e-6)
        assert point["icp_up_a"] == 480e-6 and point["icp_dn_a"] == 470e-6


def test_operating_points_refuse_a_curve_that_misses_the_range(monkeypatch):
    monkeypatch.setattr(blocks.oscillator, "vctrl_capacitances", fake_capacitances)
    voltages = np.array([0.35, 0.4, 0.45])
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(3, 0.8, 1.0, 0.1, [0.8, 1.0], [0.25, 1.45], [1, 1], [1, 1],
                                curve=(voltages, 2e9 + 1e8 * voltages))
    with pytest.raises(blocks.BlockError):
        blocks.operating_points(3, 0.35, 0.45, 0.1, [0.4], [0.25, 1.45], [1, 1], [1, 1],
                                curve=(voltages[::-1], 2e9 + 1e8 * voltages))


# ---------------------------------------------------------------- bank switches in .noise
VCO_TEXT = """
.subckt other a b
R1 a b 1k
.ends other
.subckt vco tank_p tank_n vctrl b0 b1 b2 b3 ibias en vdd vss
Xb0_switch  plate0_p  b0  plate0_n  vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 $ bit 0
Xb2_switch  plate2_p  b2  plate2_n  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 $ bit 2
Xb2_down_p  plate2_p  b2  vss       vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco
"""


def test_switch_noise_vco_turns_on_switches_off_and_shunts_them():
    text = blocks.switch_noise_vco(VCO_TEXT, {2: 0.5})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt vco_noise tank_p")
    assert lines[-1] == ".ends vco_noise"
    switch = next(line for line in lines if line.lower().startswith("xb2_switch"))
    assert switch.split()[1:5] == ["plate2_p", "vss", "plate2_n", "vss"]
    assert "Rb2_channel plate2_p plate2_n 2" in lines
    untouched = next(line for line in lines if line.lower().startswith("xb0_switch"))
    assert untouched.split()[2] == "b0"
    assert "other" not in text and "Rb0_channel" not in text


def test_switch_noise_vco_with_no_switch_on_is_the_cell():
    text = blocks.switch_noise_vco(VCO_TEXT, {})
    assert "_channel" not in text
    assert text.count("_switch") == 2


def test_switch_noise_vco_refuses_missing_parts():
    with pytest.raises(BlockError):
        blocks.switch_noise_vco(VCO_TEXT, {3: 1.0})
    with pytest.raises(BlockError):
        blocks.switch_noise_vco(".subckt other a b\n.ends other\n", {})


def test_wire_estimate_reads_the_top_level():
    assert blocks.wire_estimate("Cw_vctrl") == pytest.approx(30e-15)
    assert blocks.wire_estimate("cw_tap") == pytest.approx(10e-15)
    with pytest.raises(blocks.BlockError):
        blocks.wire_estimate("Cw_nowhere")


# ---------------------------------------------------------------- noise in one session
@pytest.fixture
def kitless(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* no kit\n.temp 27\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))):
        monkeypatch.setenv(name, value)
    return tmp_path


def test_noise_series_known_divider(kitless):
    body = "V1 top 0 dc 1 ac 1\nR1 top out 1k\nR2 out 0 1k\n"
    runs = blocks.noise_series("divider_noise", body, "v(out)", "V1", ["v(out)"],
                               [["alter r2 = 1k"], ["alter r2 = 3k"]], devices=True, start=1e3, stop=1e6)
    four_kt = 4 * blocks.BOLTZMANN * (27 + blocks.KELVIN)
    for (frequency, spectrum, devices, op), lower, parallel in zip(runs, (1e3, 3e3), (500.0, 750.0)):
        assert op["v(out)"] == pytest.approx(lower / (1e3 + lower), rel=1e-6)
        assert spectrum == pytest.approx(np.full(frequency.size, four_kt * parallel), rel=1e-3)
        assert sum(devices.values()) == pytest.approx(spectrum, rel=1e-3)
    single = blocks.noise_run("divider_alone", body, "v(out)", "V1", ["v(out)"], start=1e3, stop=1e6)
    assert single[1] == pytest.approx(runs[0][1], rel=1e-9)


def test_noise_series_refuses_no_steps_and_a_bad_step(kitless):
    body = "V1 top 0 dc 1 ac 1\nR1 top out 1k\nR2 out 0 1k\n"
    with pytest.raises(blocks.BlockError):
        blocks.noise_series("none", body, "v(out)", "V1", ["v(out)"], [])
    with pytest.raises((blocks.BlockError, blocks.spice.SimulationError)):
        blocks.noise_series("bad", body, "v(out)", "V1", ["v(out)"], [[], ["alter nosuch = 1"]])


def test_noise_series_output_and_source_a_step(kitless):
    # two dividers, 1k over 1k and 1k over 3k, each read at its own output
    body = ("V1 top 0 dc 1 ac 1\nR1 top a 1k\nR2 a 0 1k\n"
            "V2 high 0 dc 1 ac 1\nR3 high b 1k\nR4 b 0 3k\n")
    runs = blocks.noise_series("pair_noise", body, ["v(a)", "v(b)"], ["V1", "V2"], ["v(a)", "v(b)"],
                               [[], []], start=1e3, stop=1e6)
    four_kt = 4 * blocks.BOLTZMANN * (27 + blocks.KELVIN)
    assert runs[0][1] == pytest.approx(np.full(runs[0][0].size, four_kt * 500.0), rel=1e-3)
    assert runs[1][1] == pytest.approx(np.full(runs[1][0].size, four_kt * 750.0), rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.noise_series("short", body, ["v(a)"], ["V1", "V2"], ["v(a)"], [[], []])


def test_frozen_edges_hold_every_node_and_read_each_drive(kitless):
    # A resistor between the output node and a held supply drives the node
    # with (supply - node) / R. White noise 4kT/R through the window gives
    # the known rms timing error sqrt(4kT/R / (2 window)) * window / current.
    leg = ".subckt leg a y\nR1 a y 10k\n.ends\n"
    (kitless / "netlist.spice").write_text(leg)
    cells = blocks.subcircuits(leg)
    four_kt = 4 * blocks.BOLTZMANN * (27 + blocks.KELVIN)
    edges = [({"a": 1.8, "y": 0.9}, "y", "rise", 1e9, 100e6), ({"a": 0.0, "y": 0.6}, "y", "fall", 4e9, 100e6)]
    found = blocks.frozen_edges("leg", cells, "leg", edges, 1.8)
    for (timing, per_edge), (values, _, _, slew, _) in zip(found, edges):
        current = abs(values["a"] - values["y"]) / 10e3
        window = 0.9 / slew
        assert per_edge == pytest.approx(np.sqrt(four_kt / 10e3 / 2 / window) * window / current, rel=0.03)
    assert abs(found[0][1] - found[1][1]) > 0.2 * found[0][1]
    with pytest.raises(blocks.BlockError):
        blocks.frozen_edges("leg", cells, "leg", [({"a": 1.8, "y": 0.9}, "y", "fall", 1e9, 100e6)], 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.frozen_edges("leg", cells, "leg", [({"y": 0.9}, "y", "rise", 1e9, 100e6)], 1.8)
