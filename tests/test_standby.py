# ----------------------------------------------------------------------------
# test_standby.py : known-answer tests of the standby bench and preset reading
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import preset
from bench import standby

VDD = 1.8


# ---------------------------------------------------------------- preset
def test_header_text_at_sets_the_temperature():
    text = "* ss\n.option seed=1\n.temp 27\n.param vdd=1.71\n"
    assert preset.header_text_at(text, 125) == "* ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n"
    with pytest.raises(preset.PresetError):
        preset.header_text_at("* ss\n.param vdd=1.71\n", 125)


def test_bits_order_and_range():
    assert preset.bits(1) == [1, 0, 0, 0, 0]
    assert preset.bits(16) == [0, 0, 0, 0, 1]
    assert preset.bits(13) == [1, 0, 1, 1, 0]
    assert preset.bits(22) == [0, 1, 1, 0, 1]
    for code in (-1, 32, 2.5):
        with pytest.raises(preset.PresetError):
            preset.bits(code)


def test_code_sources_most_significant_last():
    assert preset.code_sources(2, VDD) == ["Vk0     k0 0  0", "Vk1     k1 0  1.8",
                                           "Vk2     k2 0  0", "Vk3     k3 0  0", "Vk4     k4 0  0"]


def test_settled_reads_the_last_window_and_refuses_a_moving_node():
    time = np.linspace(0.0, 2e-6, 2001)
    value = 0.8 + 0.1 * np.exp(-time / 100e-9)
    assert preset.settled(time, value) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(preset.PresetError):
        preset.settled(time, 0.8 + 0.05 * time / 2e-6)
    with pytest.raises(preset.PresetError):
        preset.settled(time[:5], value[:5])


# ---------------------------------------------------------------- drift
def test_final_offset_signed():
    time = np.linspace(0.0, 101e-6, 10101)
    assert standby.final_offset(time, np.full(time.size, 0.873), 0.870, 101e-6) == pytest.approx(3e-3)
    assert standby.final_offset(time, np.full(time.size, 0.867), 0.870, 101e-6) == pytest.approx(-3e-3)
    with pytest.raises(standby.StandbyError):
        standby.final_offset(time[:5000], np.full(5000, 0.87), 0.87, 101e-6)


# ---------------------------------------------------------------- monitor
def triangle(low, high, threshold, delay, turn=5e-6):
    time = np.linspace(0.0, 2 * turn, 200001)
    vctrl = np.where(time < turn, low + (high - low) * time / turn, high - (high - low) * (time - turn) / turn)
    late = np.interp(time - delay, time, vctrl, left=low)
    above = np.where(late > threshold, VDD, 0.0)
    return time, vctrl, above, turn


def test_crossing_levels_and_threshold_error():
    # 80 mV in 5 us is 16 uV/ns, so a 100 ns delay moves each crossing by 1.6 mV
    time, vctrl, above, turn = triangle(0.80, 0.88, 0.843, 100e-9)
    rising, falling = standby.crossing_levels(time, vctrl, above, VDD, turn)
    assert rising == pytest.approx(0.8446, abs=2e-5)
    assert falling == pytest.approx(0.8414, abs=2e-5)
    assert standby.threshold_error(rising, falling, 0.870, 0.058) == pytest.approx(0.002, abs=2e-5)
    with pytest.raises(standby.StandbyError):
        standby.threshold_error(falling, rising, 0.870, 0.058)
    with pytest.raises(standby.StandbyError):
        standby.threshold_error(rising, falling, 0.870, 0.0)


def test_crossing_levels_refuses_wrong_polarity_or_no_decision():
    time, vctrl, above, turn = triangle(0.80, 0.88, 0.843, 100e-9)
    with pytest.raises(standby.StandbyError):
        standby.crossing_levels(time, vctrl, VDD - above, VDD, turn)
    with pytest.raises(standby.StandbyError):
        standby.crossing_levels(time, vctrl, np.zeros(time.size), VDD, turn)


# ---------------------------------------------------------------- figures
def test_kept_error_takes_the_worst_in_both_orders():
    assert standby.kept_error(0.058, [1e-3, -4e-3], [0.5e-3, -0.2e-3]) == pytest.approx(0.0335)
    assert standby.kept_error(0.058, [-4e-3, 1e-3], [-0.2e-3, 0.5e-3]) == pytest.approx(0.0335)
    with pytest.raises(standby.StandbyError):
        standby.kept_error(0.058, [], [0.0])
    with pytest.raises(standby.StandbyError):
        standby.kept_error(0.058, [np.nan], [0.0])
    with pytest.raises(standby.StandbyError):
        standby.kept_error(-0.058, [0.0], [0.0])


def test_largest_keeps_sign():
    assert standby.largest([0.1, -0.3, 0.2]) == -0.3
    assert standby.largest([0.2, -0.3, 0.1][::-1]) == -0.3
    with pytest.raises(standby.StandbyError):
        standby.largest([])


# ---------------------------------------------------------------- monitor session
def test_monitors_set_each_run_and_read_each_crossing(monkeypatch):
    asked = {}

    def run_series(name, body, vectors, steps, analysis):
        asked.update(body=body, steps=steps, analysis=analysis)
        runs = []
        for threshold in (0.843, 0.801):
            time, vctrl, above, _ = triangle(threshold - standby.SWEEP, threshold + standby.SWEEP, threshold, 100e-9)
            runs.append({"time": time, "v(vctrl)": vctrl, "v(above)": above})
        return runs

    monkeypatch.setattr(standby.spice, "run_series", run_series)
    found = standby.monitors(VDD, [(5, 0.843, 27.0), (30, 0.801, 125.0)])
    assert found[0] == pytest.approx((0.8446, 0.8414), abs=2e-5)
    assert found[1] == pytest.approx((0.8026, 0.7994), abs=2e-5)
    first, second = asked["steps"]
    assert first[:5] == ["alter vk%d dc = %g" % (bit, VDD * level) for bit, level in enumerate([1, 0, 1, 0, 0])]
    assert second[:5] == ["alter vk%d dc = %g" % (bit, VDD * level) for bit, level in enumerate([0, 1, 1, 1, 1])]
    assert first[5] == "alter @vvctrl[pwl] = [ %s ]" % standby.triangle(0.843)
    assert second[5:] == ["alter @vvctrl[pwl] = [ %s ]" % standby.triangle(0.801), "option temp = 125"]
    assert first[6] == "option temp = 27"
    assert asked["analysis"] == standby.MONITOR_TRAN and "." + standby.MONITOR_TRAN in asked["body"]


def test_triangle_points():
    points = [float(word) for word in standby.triangle(0.8).split()]
    assert points[1::2] == pytest.approx([0.76, 0.76, 0.84, 0.76])
    assert points[0::2] == pytest.approx([0.0, standby.START, standby.START + standby.RAMP,
                                          standby.START + 2 * standby.RAMP])
