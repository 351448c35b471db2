# ----------------------------------------------------------------------------
# test_prescaler.py : known-answer tests of the prescaler bench measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq.measure import MeasureError
from bench import prescaler

VDD = 1.8
PERIOD = 2e-9
STEP = 5e-12
EDGE = 40e-12


# ---------------------------------------------------------------- waveforms
def levels(time, edges, start=0.0):
    """Waveform from start level toggling at each edge, with linear EDGE ramps."""
    value = np.full(time.size, start * VDD)
    state = start
    for edge in edges:
        ramp = np.clip((time - edge + EDGE / 2) / EDGE, 0.0, 1.0)
        value += (1 - 2 * state) * VDD * ramp
        state = 1 - state
    return value


def record(run_edges, latency=0.3e-9, cycles=60, skip=(), double=(), initial=0):
    """I, run, pre and state of an ideal prescaler.

    pre toggles latency after each I rise while run is high at that rise,
    except the rises listed in skip; those in double toggle twice.
    """
    time = np.arange(0.0, cycles * PERIOD, STEP)
    rises = 1e-9 + np.arange(cycles - 1) * PERIOD
    clock = levels(time, np.sort(np.concatenate([rises, rises + PERIOD / 2])))
    run = levels(time, run_edges)
    toggles = []
    for index, rise in enumerate(rises):
        high = np.count_nonzero(np.asarray(run_edges) < rise) % 2 == 1
        if high and index not in skip:
            toggles.append(rise + latency)
            if index in double:
                toggles.append(rise + latency + 0.3e-9)
    pre = levels(time, toggles, initial)
    gate = np.where(run > VDD / 2, clock, 0.0)
    return {"time": time, "v(i)": clock, "v(run)": run, "v(pre)": pre, "v(xdut.state)": pre,
            "v(xdut.gclk)": gate, "i(vpresc)": np.full(time.size, -10e-6)}, rises


RUN = [5.5e-9, 27.5e-9, 40.5e-9, 57.5e-9]
WINDOWS = [(RUN[0], RUN[1], "long"), (RUN[2], RUN[3], "even")]


# ---------------------------------------------------------------- counts
def test_window_counts_known_answer():
    rises = 1e-9 + np.arange(40) * PERIOD
    pre = rises[3:14] + 0.3e-9
    expected, counted = prescaler.window_counts(rises, [6e-9, 40e-9], [28e-9, 50e-9], pre)
    assert list(expected) == [0, 11, 5]
    assert list(counted) == [0, 11, 0]
    assert prescaler.count_error(expected, counted) == 5


def test_window_counts_charges_stray_edges_before_the_first_window():
    rises = 1e-9 + np.arange(20) * PERIOD
    expected, counted = prescaler.window_counts(rises, [6e-9], [12e-9], [2e-9, 7.3e-9, 9.3e-9, 11.3e-9])
    assert list(expected) == [0, 3]
    assert list(counted) == [1, 3]


def test_window_counts_refuses_garbled_run():
    rises = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        prescaler.window_counts(rises, [1e-9, 5e-9], [3e-9], [])
    with pytest.raises(MeasureError):
        prescaler.window_counts(rises, [3e-9], [1e-9], [])
    with pytest.raises(MeasureError):
        prescaler.window_counts(rises, [1e-9, 2e-9], [3e-9, 4e-9], [])
    with pytest.raises(MeasureError):
        prescaler.window_counts(rises, [], [], [])


def test_count_error_either_way():
    assert prescaler.count_error([0, 11, 16], [0, 11, 16]) == 0
    assert prescaler.count_error([0, 11, 16], [0, 12, 16]) == 1
    assert prescaler.count_error([0, 11, 16], [0, 11, 14]) == 2
    assert prescaler.count_error([0, 11, 14], [0, 11, 16]) == 2
    with pytest.raises(MeasureError):
        prescaler.count_error([0, 11], [0, 11, 16])
    with pytest.raises(MeasureError):
        prescaler.count_error([], [])


# ---------------------------------------------------------------- latency
def test_latencies_known_answer_and_refusals():
    rises = np.arange(10) * PERIOD
    delay = prescaler.latencies(rises, rises[2:6] + 0.4e-9, PERIOD)
    assert delay == pytest.approx([0.4e-9] * 4)
    with pytest.raises(MeasureError):
        prescaler.latencies(rises, [rises[2] + 0.3e-9, rises[2] + 0.6e-9], PERIOD)
    with pytest.raises(MeasureError):
        prescaler.latencies(rises + 1e-9, [0.5e-9], PERIOD)
    with pytest.raises(MeasureError):
        prescaler.latencies(rises, [rises[-1] + 2.5e-9], PERIOD)
    with pytest.raises(MeasureError):
        prescaler.latencies(rises, [], PERIOD)


# ---------------------------------------------------------------- levels
def test_unclean_finds_middle_levels_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.1, 0.9, 1.7, 1.8])
    assert list(prescaler.unclean(time, value, VDD, [0.5, 1.5, 2.0, 3.5])) == [1.5, 2.0]


def test_runts_counts_partial_pulses_only():
    time = np.linspace(0.0, 10.0, 1001)
    pulses = np.zeros(time.size)
    for start, height in ((1.0, VDD), (3.0, 0.5 * VDD), (5.0, VDD), (7.0, 0.15 * VDD), (9.0, 0.05 * VDD)):
        pulses = np.where((time > start) & (time < start + 1.0), height, pulses)
    assert prescaler.runts(time, pulses, VDD) == 2
    assert prescaler.runts(time, np.where(time > 9.5, VDD, 0.0), VDD) == 0
    assert prescaler.runts(time, np.where(time < 0.5, 0.5 * VDD, 0.0), VDD) == 1


def test_hold_time_from_either_rail():
    time = np.linspace(0.0, 100e-9, 1001)
    droop = np.where(time < 60e-9, VDD, VDD - 1.0)
    assert prescaler.hold_time(time, droop, VDD, 10e-9, 90e-9) == pytest.approx(50e-9, abs=0.2e-9)
    rise = VDD - droop
    assert prescaler.hold_time(time, rise, VDD, 10e-9, 90e-9) == pytest.approx(50e-9, abs=0.2e-9)
    assert prescaler.hold_time(time, droop, VDD, 10e-9, 50e-9) == pytest.approx(40e-9)
    assert prescaler.hold_time(time, np.full(time.size, VDD / 2), VDD, 10e-9, 50e-9) == 0.0
    with pytest.raises(MeasureError):
        prescaler.hold_time(time, droop, VDD, 50e-9, 120e-9)
    with pytest.raises(MeasureError):
        prescaler.hold_time(time, droop, VDD, 50e-9, 40e-9)


# ---------------------------------------------------------------- whole record
def test_check_run_exact_record():
    data, rises = record(RUN)
    result = prescaler.check_run("test", PERIOD, WINDOWS, data, VDD)
    assert list(result["expected"]) == [0, 11, 9]
    assert list(result["counted"]) == [0, 11, 9]
    assert result["latency"] == pytest.approx(0.3e-9, abs=STEP)
    assert result["unclean"].size == 0
    assert result["runts"] == 0


def test_check_run_counts_a_missed_edge_and_refuses_a_double():
    data, _ = record(RUN, skip=(5,))
    result = prescaler.check_run("test", PERIOD, WINDOWS, data, VDD)
    assert list(result["counted"]) == [0, 10, 9]
    assert prescaler.count_error(result["expected"], result["counted"]) == 1
    data, _ = record(RUN, double=(22,))
    with pytest.raises(MeasureError):
        prescaler.check_run("test", PERIOD, WINDOWS, data, VDD)


def test_check_run_finds_a_level_left_in_the_middle():
    data, rises = record(RUN)
    stuck = (data["time"] > rises[30]) & (data["time"] < rises[33])
    data["v(xdut.state)"] = np.where(stuck, VDD / 2, data["v(xdut.state)"])
    result = prescaler.check_run("test", PERIOD, WINDOWS, data, VDD)
    assert result["unclean"].size == 3


def test_check_run_refuses_a_missing_window():
    data, _ = record(RUN[:2])
    with pytest.raises(MeasureError):
        prescaler.check_run("test", PERIOD, WINDOWS, data, VDD)


# ---------------------------------------------------------------- near cases
def near_windows():
    return [(1e-9, 2e-9, "long"), (3e-9, 4e-9, "rise -50.00"), (5e-9, 6e-9, "rise -25.00"),
            (7e-9, 8e-9, "fall -50.00"), (9e-9, 10e-9, "fall -25.00")]


def near_result(counted, unclean=()):
    return {"run_rises": np.array([1e-9, 3e-9, 5e-9, 7e-9, 9e-9]), "counted": np.array([0] + counted),
            "expected": np.array([0, 11, 2, 1, 2, 3]), "unclean": np.array(unclean)}


def test_near_results_reads_the_near_edge():
    sure = prescaler.EDGE_HIGH_CYCLES
    counted = [11, sure, sure - 1, sure, sure + 1]
    found = prescaler.near_results(near_result(counted), near_windows())
    assert found == [("rise", -50.0, 1, True), ("rise", -25.0, 0, True),
                     ("fall", -50.0, 0, True), ("fall", -25.0, 1, True)]
    assert prescaler.bracket(found, "rise") == (-50.0, -25.0)
    assert prescaler.bracket(found, "fall") == (-50.0, -25.0)


def test_near_results_marks_bad_counts_and_levels():
    sure = prescaler.EDGE_HIGH_CYCLES
    counted = [11, sure + 1, sure - 1, sure, sure + 1]
    found = prescaler.near_results(near_result(counted, unclean=[9.5e-9]), near_windows())
    assert [clean for *_, clean in found] == [False, True, True, False]


def test_near_results_at_the_fall_must_count_exactly():
    windows = [(1e-9, 2e-9, "rise_at_fall -50.00"), (3e-9, 4e-9, "fall_at_fall +25.00")]
    result = {"run_rises": np.array([1e-9, 3e-9]), "counted": np.array([0, 1, 3]),
              "expected": np.array([0, 1, 2]), "unclean": np.array([])}
    found = prescaler.near_results(result, windows)
    assert found == [("rise_at_fall", -50.0, None, True), ("fall_at_fall", 25.0, None, False)]
    with pytest.raises(MeasureError):
        prescaler.bracket(found, "rise")


def test_bracket_refuses_a_sweep_without_a_change():
    found = [("rise", -50.0, 1, True), ("rise", -25.0, 1, True), ("fall", -50.0, 0, True)]
    with pytest.raises(MeasureError):
        prescaler.bracket(found, "rise")
    with pytest.raises(MeasureError):
        prescaler.bracket(found, "fall")


def test_refined_cases_split_each_bracket():
    found = [("rise", -75.0, 1, True), ("rise", -50.0, 0, True), ("rise", -25.0, 0, True),
             ("fall", -200.0, 0, True), ("fall", -150.0, 1, True)]
    cases = prescaler.refined_cases(found)
    rises = [offset for kind, offset in cases if kind == "rise"]
    falls = [offset for kind, offset in cases if kind == "fall"]
    assert rises == pytest.approx(-75.0 + 25.0 * np.arange(1, 6) / 6)
    assert falls == pytest.approx(-200.0 + 50.0 * np.arange(1, 6) / 6)


# ---------------------------------------------------------------- stimulus
def test_schedule_places_far_and_near_transitions():
    period = 1e-6 / 575
    delay = 170e-12
    windows, cycles = prescaler.schedule(period, True, [("rise", -40.0), ("fall", 20.0)], delay)
    assert [label for *_, label in windows] == ["long", "even", "rise -40.00", "fall +20.00"]
    rise, fall, _ = windows[0]
    assert (fall - rise) / period == pytest.approx(prescaler.LONG_CYCLES)
    # a far transition sits a quarter period before the source's rise
    phase = np.mod(rise - prescaler.source_mid(period, 0), period) / period
    assert phase == pytest.approx(prescaler.FAR)
    for near, offset in ((windows[2][0], -40e-12), (windows[3][1], 20e-12)):
        remainder = np.mod(near - delay - prescaler.source_mid(period, 0) - offset, period)
        assert min(remainder, period - remainder) == pytest.approx(0, abs=1e-15)
    assert windows[0][1] + prescaler.HOLD_NS * 1e-9 < windows[1][0]
    assert cycles > (windows[-1][1] - prescaler.CLOCK_DELAY) / period
    with pytest.raises(ValueError):
        prescaler.schedule(period, False, [("middle", 0.0)], delay)


def test_schedule_places_cases_at_the_fall_of_i():
    period = 1e-6 / 575
    delay = 170e-12
    windows, _ = prescaler.schedule(period, False, [("rise_at_fall", -30.0), ("fall_at_fall", 40.0)], delay)
    first = prescaler.source_mid(period, 0) + delay + period / 2
    for near, offset in ((windows[0][0], -30e-12), (windows[1][1], 40e-12)):
        remainder = np.mod(near - first - offset, period)
        assert min(remainder, period - remainder) == pytest.approx(0, abs=1e-15)
    # run rises half a cycle before the first I rise it must count
    assert windows[0][1] - windows[0][0] == pytest.approx(
        (prescaler.EDGE_HIGH_CYCLES - 0.25 - 0.5) * period - delay + 30e-12)


def test_buffer_delay_and_skew():
    period = 2e-9
    mids = np.array([prescaler.source_mid(period, k) for k in range(10)])
    assert prescaler.buffer_delay(mids + 170e-12, period) == pytest.approx(170e-12)
    with pytest.raises(MeasureError):
        prescaler.buffer_delay(np.concatenate([mids[:5] + 170e-12, mids[5:] + 700e-12]), period)
    with pytest.raises(MeasureError):
        prescaler.buffer_delay(np.array([]), period)
    assert prescaler.skew(mids + 1e-12, mids, 0.0, 1.0) == pytest.approx(1e-12)
    assert prescaler.skew(mids, mids + 1e-12, 0.0, 1.0) == pytest.approx(-1e-12)
    assert prescaler.skew(mids + 1e-12, mids, mids[3], mids[6]) == pytest.approx(1e-12)
    with pytest.raises(MeasureError):
        prescaler.skew(mids, mids, 1.0, 2.0)


def test_mean_power_of_a_drawn_current():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.where(np.mod(time, 2e-9) < 1e-9, -40e-6, 0.0)
    power = prescaler.mean_power(time, current, VDD, 0.0, 8e-9)
    assert power == pytest.approx(VDD * 20e-6, rel=0.05)
    assert prescaler.mean_power(time, -current, VDD, 0.0, 8e-9) == pytest.approx(-power)


def test_run_pwl_midpoints():
    text = prescaler.run_pwl([(10e-9, 20e-9, "long")], VDD)
    points = [float(word) for word in text[4:-1].split()]
    times, values = points[0::2], points[1::2]
    assert np.interp(10e-9, times, values) == pytest.approx(VDD / 2)
    assert np.interp(20e-9, times, values) == pytest.approx(VDD / 2)
    assert np.interp(15e-9, times, values) == pytest.approx(VDD)
