# ----------------------------------------------------------------------------
# test_measure.py : known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import measure
from albiq.measure import MeasureError


def square(period, duty, cycles, delay=0.0, points=200, edge=None):
    """Trapezoid clock between 0 and 1, first rising edge centred on delay."""
    edge = period / 50.0 if edge is None else edge
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = np.mod(time - delay + edge / 2.0, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    return time, rise - fall


# ---------------------------------------------------------------- crossings
def test_crossings_ramp_interpolates():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 0.2, 1.0, 1.2])
    assert measure.crossings(time, value, 0.6) == pytest.approx([2.0], abs=1e-12)
    assert measure.crossings(time, value, 0.1) == pytest.approx([0.5], abs=1e-12)
    assert measure.crossings(time, value, 0.6, "fall").size == 0


def test_crossings_rise_and_fall_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_square_wave_edges():
    time, value = square(1e-9, 0.3, 5, delay=0.2e-9)
    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")
    assert rises == pytest.approx(0.2e-9 + np.arange(5) * 1e-9, abs=1e-15)
    assert falls == pytest.approx(0.5e-9 + np.arange(5) * 1e-9, abs=1e-15)


def test_crossings_refuses_bad_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings(time, [0.0, 1.0, 0.0], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)


# ---------------------------------------------------------------- periods
def test_periods_and_frequency():
    edges = np.array([1.0, 3.0, 4.0, 7.0])
    assert measure.periods(edges) == pytest.approx([2.0, 1.0, 3.0])
    assert measure.frequency(edges) == pytest.approx(0.5)
    time, value = square(2e-9, 0.5, 20)
    rises = measure.crossings(time, value, 0.5)
    assert measure.frequency(rises) == pytest.approx(500e6, rel=1e-9)


def test_periods_need_two_edges():
    for function in (measure.periods, measure.frequency):
        with pytest.raises(MeasureError):
            function([1.0])
        with pytest.raises(MeasureError):
            function([])


def test_edges_after():
    assert measure.edges_after([1.0, 2.0, 3.0], 2.0) == pytest.approx([2.0, 3.0])


# ---------------------------------------------------------------- duty
def test_duty_thirty_percent():
    time, value = square(1e-9, 0.3, 10)
    assert measure.duty(time, value, 0.5) == pytest.approx(0.30, abs=1e-9)
    assert measure.duty(time, 1.0 - value, 0.5) == pytest.approx(0.70, abs=1e-9)


def test_duty_after_start():
    time, first = square(1e-9, 0.5, 10)
    _, second = square(1e-9, 0.3, 10)
    value = np.where(time < 5e-9, first, second)
    assert measure.duty(time, value, 0.5, start=5e-9) == pytest.approx(0.30, abs=1e-9)


def test_duty_needs_two_rises():
    time, value = square(1e-9, 0.3, 10)
    with pytest.raises(MeasureError):
        measure.duty(time, value, 0.5, start=9e-9)
    with pytest.raises(MeasureError):
        measure.duty(time, value, 2.0)


def test_high_times():
    time, value = square(1e-9, 0.3, 6, delay=0.2e-9)
    high = measure.high_times(time, value, 0.5)
    assert high.size == 6
    assert high == pytest.approx(0.3e-9, abs=1e-15)
    low = measure.high_times(time, 1.0 - value, 0.5)
    assert low == pytest.approx(0.7e-9, abs=1e-15)


def test_high_times_without_edges_raises():
    time, value = square(1e-9, 0.3, 6)
    with pytest.raises(MeasureError):
        measure.high_times(time, value, 2.0)
    with pytest.raises(MeasureError):
        measure.high_times(time, value, 0.5, start=10e-9)


# ---------------------------------------------------------------- phase
def test_phase_errors_sign():
    reference = np.arange(5) * 10e-9
    late = measure.phase_errors(reference, reference + 100e-12)
    early = measure.phase_errors(reference, reference - 100e-12)
    assert late == pytest.approx(100e-12, abs=1e-18)
    assert early == pytest.approx(-100e-12, abs=1e-18)


def test_phase_errors_nearest_edge():
    reference = np.array([0.0, 10.0, 20.0])
    errors = measure.phase_errors(reference, [13.0, 17.0, 8.0, 2.0, -1.0, 21.0])
    assert errors == pytest.approx([3.0, -3.0, -2.0, 2.0, -1.0, 1.0])


def test_phase_errors_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1.0])
    with pytest.raises(MeasureError):
        measure.phase_errors([1.0], [])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 20.0, 10.0], [5.0])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, np.nan, 20.0], [5.0])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 10.0], [np.nan])


def test_wander_peak_to_peak_both_orders():
    rising = np.concatenate([np.full(5, 50.0), np.linspace(-3.0, 4.0, 10)])
    falling = np.concatenate([np.full(5, 50.0), np.linspace(4.0, -3.0, 10)])
    assert measure.wander(rising) == pytest.approx(7.0)
    assert measure.wander(falling) == pytest.approx(7.0)
    assert measure.wander(np.array([1.0, -2.0, 0.5]), count=3) == pytest.approx(3.0)
    assert measure.wander(np.array([-2.0, 1.0, 0.5]), count=3) == pytest.approx(3.0)


def test_wander_uses_the_tail_only():
    errors = np.concatenate([[100.0], np.zeros(10)])
    assert measure.wander(errors) == 0.0
    assert measure.wander(errors, count=11) == pytest.approx(100.0)


def test_wander_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.wander(np.zeros(9))
    with pytest.raises(MeasureError):
        measure.wander(np.array([0.0] * 9 + [np.nan]))


# ---------------------------------------------------------------- frequency error
def test_frequency_error_ppm_sign_and_size():
    target = 100e6
    fast = np.arange(12) / (target * (1.0 + 100e-6))
    slow = np.arange(12) / (target * (1.0 - 250e-6))
    assert measure.frequency_error_ppm(fast, target) == pytest.approx(100.0, abs=1e-6)
    assert measure.frequency_error_ppm(slow, target) == pytest.approx(-250.0, abs=1e-6)


def test_frequency_error_ppm_uses_last_periods():
    target = 100e6
    start = np.arange(20) / (target * 1.01)
    tail = start[-1] + np.arange(1, 11) / target
    edges = np.concatenate([start, tail])
    assert measure.frequency_error_ppm(edges, target) == pytest.approx(0.0, abs=1e-6)
    assert measure.frequency_error_ppm(edges, target, count=29) > 5000.0


def test_frequency_error_ppm_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.arange(10) * 1e-8, 100e6)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.append(np.arange(10) * 1e-8, np.nan), 100e6)
    with pytest.raises(MeasureError):
        measure.frequency_error_ppm(np.arange(11) * 1e-8, 0.0)


# ---------------------------------------------------------------- spectra
def uneven_grid(stop, points, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def test_tone_amplitude_uneven_grid():
    frequency = 25e6
    time = uneven_grid(10 / frequency, 20000)
    value = (0.3 * np.sin(2 * np.pi * frequency * time + 0.4)
             + 0.05 * np.sin(2 * np.pi * 3 * frequency * time) + 0.9)
    amplitude = measure.tone_amplitude(time, value, frequency, 2 / frequency, 6)
    assert amplitude == pytest.approx(0.3, rel=2e-3)
    harmonic = measure.tone_amplitude(time, value, 3 * frequency, 1 / frequency, 12)
    assert harmonic == pytest.approx(0.05, rel=5e-3)


def test_tone_amplitude_window_outside_data():
    frequency = 25e6
    time = uneven_grid(10 / frequency, 2000)
    value = np.sin(2 * np.pi * frequency * time)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, value, frequency, 5 / frequency, 6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, value, frequency, -1 / frequency, 2)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, value, 0.0, 0.0, 2)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, value, frequency, 0.0, 0)


def test_fm_spur_closed_form():
    # beta = 75 MHz/V * 1 mV / 100 MHz = 7.5e-4, sideband beta/2
    assert measure.fm_spur_dbc(1e-3, 75e6, 100e6) == pytest.approx(-68.519, abs=1e-3)
    assert measure.fm_spur_dbc(1e-3, -75e6, 100e6) == pytest.approx(-68.519, abs=1e-3)
    assert measure.fm_spur_dbc(2e-3, 75e6, 100e6) == pytest.approx(-62.498, abs=1e-3)


def test_fm_spur_matches_modulated_tone():
    carrier, modulation, beta = 10.0, 1.0, 0.02
    time = np.linspace(0.0, 2.0, 40001)
    value = np.cos(2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * modulation * time))
    sideband = measure.tone_amplitude(time, value, carrier + modulation, 0.0, 11)
    main = measure.tone_amplitude(time, value, carrier, 0.0, 10)
    measured = 20 * np.log10(sideband / main)
    assert measure.fm_spur_dbc(beta, modulation, modulation) == pytest.approx(measured, abs=0.01)


def test_fm_spur_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(0.0, 75e6, 100e6)
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(-1e-3, 75e6, 100e6)
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(np.nan, 75e6, 100e6)
    with pytest.raises(MeasureError):
        measure.fm_spur_dbc(1e-3, 75e6, 0.0)
