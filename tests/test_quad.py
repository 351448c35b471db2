# ----------------------------------------------------------------------------
# test_quad.py : trim, comparator and sensor measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from bench import comparator, divider, sensor

VDD = 1.8


# ---------------------------------------------------------------- trim
def linear_spacings(iq_slope, ibqb_slope, codes=divider.TRIM_CODES):
    return {code: (90.0 + iq_slope * (code - 16), 89.5 + ibqb_slope * (code - 16)) for code in codes}


def test_trim_figures_linear():
    figures = divider.trim_figures(linear_spacings(0.24, 0.2))
    assert figures["trim_iq_slope_deg"] == pytest.approx(0.24)
    assert figures["trim_ibqb_slope_deg"] == pytest.approx(0.2)
    assert figures["trim_slope_ratio"] == pytest.approx(0.2 / 0.24)
    assert figures["trim_range_deg"] == pytest.approx(15 * 0.2)
    assert figures["trim_step_deg"] == pytest.approx(0.24)


def test_trim_figures_worst_in_either_order():
    wide = linear_spacings(0.2, 0.24)
    assert divider.trim_figures(wide)["trim_slope_ratio"] == pytest.approx(1.2)
    assert divider.trim_figures(wide)["trim_step_deg"] == pytest.approx(0.24)
    assert divider.trim_figures(dict(reversed(list(wide.items()))))["trim_range_deg"] == pytest.approx(3.0)


def test_trim_figures_largest_step_at_a_carry():
    spacings = linear_spacings(0.2, 0.2)
    spacings = {code: (iq + (0.3 if code >= 24 else 0.0), ibqb) for code, (iq, ibqb) in spacings.items()}
    assert divider.trim_figures(spacings)["trim_step_deg"] == pytest.approx(0.5)


def test_trim_figures_short_reach_below_mid_code():
    spacings = linear_spacings(0.25, 0.25)
    spacings[0] = (spacings[0][0] + 1.0, spacings[0][1])
    assert divider.trim_figures(spacings)["trim_range_deg"] == pytest.approx(3.0)


def test_trim_figures_refuse_missing_or_garbled():
    spacings = linear_spacings(0.24, 0.24)
    del spacings[31]
    with pytest.raises(divider.DividerError):
        divider.trim_figures(spacings)
    spacings = linear_spacings(0.24, 0.24)
    spacings[8] = (np.nan, 90.0)
    with pytest.raises(divider.DividerError):
        divider.trim_figures(spacings)
    with pytest.raises(divider.DividerError):
        divider.trim_figures(linear_spacings(0.24, 0.24, codes=[0, 16, 31]))
    with pytest.raises(divider.DividerError):
        divider.trim_figures(linear_spacings(0.0, 0.24))


def test_spacing_exact_count():
    time = np.linspace(0.0, 20e-9, 20001)
    first = np.where(np.mod(time, 2e-9) < 1e-9, VDD, 0.0)
    second = np.where(np.mod(time - 0.5e-9, 2e-9) < 1e-9, VDD, 0.0)
    data = {"time": time, "v(i)": first, "v(q)": second}
    assert divider.spacing(data, "i", "q", VDD / 2, 1e-9, "rise", 5) == pytest.approx(0.5e-9, abs=2e-12)
    assert divider.spacing(data, "q", "i", VDD / 2, 1e-9, "rise", 5) == pytest.approx(1.5e-9, abs=2e-12)
    with pytest.raises(divider.DividerError):
        divider.spacing(data, "i", "q", VDD / 2, 1e-9, "rise", 20)


# ---------------------------------------------------------------- comparator
def hysteretic_levels(rows, width_mv, offset_mv=0.0):
    """Decisions of a comparator that needs width_mv beyond its offset to leave its last state."""
    levels, last = [], False
    for input_mv, chop, _, _, _ in rows:
        seen = -input_mv if chop else input_mv
        seen -= offset_mv
        if seen > (width_mv if not last else -width_mv):
            last = True
        elif seen < (-width_mv if last else width_mv):
            last = False
        levels.append(last)
    return np.array(levels)


def test_reversal_known_hysteresis():
    rows = comparator.schedule()
    levels = hysteretic_levels(rows, 1.1)
    for chop in (0, 1):
        assert comparator.reversal_mv(rows, levels, chop, "up") == pytest.approx(1.25)
        assert comparator.reversal_mv(rows, levels, chop, "down") == pytest.approx(1.25)


def test_reversal_offset_splits_the_directions():
    rows = comparator.schedule()
    levels = hysteretic_levels(rows, 0.1, offset_mv=2.1)
    assert comparator.reversal_mv(rows, levels, 0, "up") == pytest.approx(2.5)
    assert comparator.reversal_mv(rows, levels, 0, "down") == pytest.approx(0.25)
    assert comparator.reversal_mv(rows, levels, 1, "up") == pytest.approx(0.25)
    assert comparator.reversal_mv(rows, levels, 1, "down") == pytest.approx(2.5)


def test_reversal_refuses_no_reversal_or_wrong_reference():
    rows = comparator.schedule()
    with pytest.raises(comparator.ComparatorError):
        comparator.reversal_mv(rows, hysteretic_levels(rows, 7.0), 0, "up")
    levels = ~hysteretic_levels(rows, 1.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.reversal_mv(rows, levels, 0, "up")


def test_decisions_sample_inside_strobe_and_refuse_mid_rail():
    count = 4
    time = np.linspace(0.0, count * comparator.DECISION_NS * 1e-9, 40001)
    slot = np.floor(time / (comparator.DECISION_NS * 1e-9)).astype(int)
    cmp = np.where(np.isin(slot, [1, 3]), VDD, 0.0)
    assert list(comparator.decisions(time, cmp, count, VDD)) == [False, True, False, True]
    with pytest.raises(comparator.ComparatorError):
        comparator.decisions(time, np.full(time.size, VDD / 2), count, VDD)
    with pytest.raises(comparator.ComparatorError):
        comparator.decisions(time[: time.size // 2], cmp[: time.size // 2], count, VDD)


# ---------------------------------------------------------------- sensor
def test_settle_time_exponential():
    tau = 50e-9
    starts = np.arange(300) * sensor.PERIOD
    means = 0.1 * (1.0 - np.exp(-starts / tau))
    band = 1e-3
    expected = tau * np.log(0.1 / band)
    settled = sensor.settle_time(means, 0.1, band)
    assert expected <= settled <= expected + sensor.PERIOD
    falling = sensor.settle_time(-means, -0.1, band)
    assert falling == pytest.approx(settled)


def test_settle_time_refuses_unsettled_or_garbled():
    means = np.linspace(0.0, 0.1, 100)
    with pytest.raises(sensor.SensorError):
        sensor.settle_time(means, 0.2, 1e-3)
    with pytest.raises(sensor.SensorError):
        sensor.settle_time(np.where(means > 0.05, np.nan, means), 0.1, 1e-3)
    with pytest.raises(sensor.SensorError):
        sensor.settle_time(means, 0.1, 0.0)


def test_gain_and_its_sign():
    assert sensor.gain_mv_per_deg(-0.0936, 0.0936) == pytest.approx(23.4)
    with pytest.raises(sensor.SensorError):
        sensor.gain_mv_per_deg(0.0936, -0.0936)


def test_period_means_of_a_square_wave():
    time = np.linspace(0.0, 20e-9, 20001)
    value = np.where(np.mod(time, sensor.PERIOD) < 0.5e-9, 1.0, 0.0)
    means = sensor.period_means(time, value, 2e-9, 12e-9)
    assert means.size == 5
    assert means == pytest.approx(np.full(5, 0.25), abs=2e-3)
    with pytest.raises(sensor.SensorError):
        sensor.period_means(time, value, 2e-9, 2.5e-9)


def test_peak_to_peak_of_a_sine_and_refusal():
    time = np.linspace(0.0, 10e-9, 5001)
    value = 0.3 + 2e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert sensor.peak_to_peak(time, value, 2e-9, 8e-9) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(sensor.SensorError):
        sensor.peak_to_peak(time, value, 20e-9, 30e-9)


def test_strobe_pacing_keeps_the_waveform():
    vdd = 1.8
    rows = comparator.schedule()[:3]
    strobe = comparator.waveforms(rows, vdd)[3]
    numbers = [float(word) for word in strobe[len("pwl("):-1].split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    rise = comparator.STROBE_AT_NS * 1e-9
    fall = rise + comparator.STROBE_NS * 1e-9
    edge = comparator.EDGE_PS * 1e-12
    for index in range(len(rows)):
        start = index * comparator.DECISION_NS * 1e-9
        inside = (times >= start + rise - 0.5e-9) & (times <= start + fall + 2e-9)
        assert np.max(np.diff(times[inside])) <= 0.1e-9 * (1 + 1e-6)
        # every point lies on the strobe's own corners
        for time, value in zip(times[inside], values[inside]):
            expected = np.interp(time, start + np.array([rise, rise + edge, fall, fall + edge]), [0, vdd, vdd, 0])
            assert value == pytest.approx(expected, abs=1e-6)
        assert np.count_nonzero((times > start + 1e-9) & (times < start + rise - 0.6e-9)) == 0


def test_trim_settings_set_each_bit_least_first(monkeypatch):
    monkeypatch.setattr(divider, "corner", lambda: {"vdd": 1.8})
    assert divider.trim_settings(16) == ["alter vt0 dc = 0", "alter vt1 dc = 0", "alter vt2 dc = 0",
                                         "alter vt3 dc = 0", "alter vt4 dc = 1.8", "alter vchop dc = 0"]
    assert divider.trim_settings(3)[:3] == ["alter vt0 dc = 1.8", "alter vt1 dc = 1.8", "alter vt2 dc = 0"]
    assert divider.trim_settings(16, chop=1)[-1] == "alter vchop dc = 1.8"


def test_half_step_ratio_is_the_chopped_move_in_codes():
    assert divider.half_step_ratio(0.0, 0.8e-3, -0.4e-3) == pytest.approx(0.5)
    assert divider.half_step_ratio(1e-4, 0.9e-3, -0.5e-3) == pytest.approx(0.75)
    with pytest.raises(divider.DividerError):
        divider.half_step_ratio(0.0, -0.8e-3, -0.4e-3)
