# ----------------------------------------------------------------------------
# test_benches.py : known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import measure, oscillator, stimulus
from albiq.measure import MeasureError
from bench import bias, divider, fbdiv, pfd, pump

VDD = 1.8


@pytest.fixture
def corner(monkeypatch, tmp_path):
    """Corner environment without the kit, for measures that read vdd."""
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27",
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
              "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return monkeypatch


def square(period, cycles, delay=0.0, duty=0.5, points=200, high=VDD):
    """Trapezoid clock from 0 to high, first rising edge centred on delay."""
    edge = period / 50.0
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = np.mod(time - delay + edge / 2.0, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    return time, high * (rise - fall)


# ---------------------------------------------------------------- averages
def test_mean_over_ramp_and_constant():
    time = np.array([0.0, 1.0, 2.5, 4.0, 10.0])
    assert measure.mean_over(time, 2.0 * time, 2.0, 6.0) == pytest.approx(8.0)
    assert measure.mean_over(time, np.full(5, -3.0), 0.3, 9.7) == pytest.approx(-3.0)


def test_mean_over_square_wave():
    time, value = square(1e-9, 10, duty=0.3, high=1.0)
    assert measure.mean_over(time, value, 2e-9, 7e-9) == pytest.approx(0.3, abs=1e-6)


def test_mean_over_refuses_bad_input():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, 5.0, 5.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, 6.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, -1.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time, 2.0, 11.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, np.where(time > 4, np.nan, time), 2.0, 6.0)
    with pytest.raises(MeasureError):
        measure.mean_over(time, time[:-1], 2.0, 6.0)


# ---------------------------------------------------------------- stimulus
def test_clock_pwl_points():
    text = stimulus.clock_pwl([1e-9, 3e-9], 1.8, 0.5e-9, 60e-12)
    assert text == ("pwl(0 0 1e-09 0 1.06e-09 1.8 1.5e-09 1.8 1.56e-09 0"
                    " 3e-09 0 3.06e-09 1.8 3.5e-09 1.8 3.56e-09 0)")


# ---------------------------------------------------------------- oscillator
def oscillator_waves(frequency=2.0e9, cycles=20, tank=0.3, current=-2e-3, clock=VDD):
    time, clk = square(1 / frequency, cycles, delay=0.1 / frequency, high=clock)
    sine = np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(clk)": clk,
            "v(tank_p)": 0.9 + tank * sine, "v(tank_n)": 0.9 - tank * sine,
            "i(Vcore)": np.full(time.size, current), "i(Vctrl)": np.full(time.size, -5e-6)}


def test_summary_frequency_swing_power(corner):
    point = oscillator.summary(oscillator_waves(), start=1e-9)
    assert point["frequency"] == pytest.approx(2.0e9, rel=1e-9)
    assert point["swing"] == pytest.approx(0.6, rel=1e-3)
    assert point["power"] == pytest.approx(3.6e-3)
    slow = oscillator.summary(oscillator_waves(frequency=1.0e9), start=1e-9)
    assert slow["frequency"] == pytest.approx(1.0e9, rel=1e-9)


def test_clock_edges_refuses_weak_or_short_clock(corner):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.clock_edges(oscillator_waves(clock=0.5 * VDD), start=1e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.clock_edges(oscillator_waves(cycles=8), start=1e-9)
    with pytest.raises(KeyError):
        oscillator.clock_edges({"time": np.arange(3.0)}, start=0.0)


def test_ramp_current_sign(corner):
    assert oscillator.ramp_current(oscillator_waves(), start=1e-9) == pytest.approx(5e-6)


def test_ramp_capacitance():
    slope = 0.1 / 6e-9
    assert oscillator.ramp_capacitance(1.2e-6, -0.8e-6, slope) == pytest.approx(60e-15, abs=1e-20)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ramp_capacitance(-0.8e-6, 1.2e-6, slope)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ramp_capacitance(1.2e-6, -0.8e-6, 0.0)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ramp_capacitance(np.nan, -0.8e-6, slope)


@pytest.mark.parametrize("target, expected", [(2.0e9, 8), (2.02e9, 8), (2.04e9, 7),
                                              (3.0e9, 0), (1.0e9, 15)])
def test_nearest_code_search(monkeypatch, target, expected):
    asked = []

    def fake(code, vctrl, name):
        asked.append(code)
        return 2.4e9 - 0.05e9 * code

    monkeypatch.setattr(oscillator, "frequency", fake)
    code, frequency = oscillator.nearest_code(target, 0.85)
    assert code == expected
    assert frequency == pytest.approx(2.4e9 - 0.05e9 * expected)
    assert len(asked) == len(set(asked))


def test_bits_refuses_bad_code():
    assert oscillator.bits(6) == [0, 1, 1, 0]
    for code in (-1, 16, 1.5):
        with pytest.raises(oscillator.OscillatorError):
            oscillator.bits(code)


# ---------------------------------------------------------------- pump
def test_zero_current_offset():
    offsets = np.array([-90e-12, -45e-12, 0.0, 45e-12, 90e-12])
    currents = -2e-6 / 1e-12 * (offsets + 12e-12) * 1e-12
    assert pump.zero_current_offset(offsets, currents) == pytest.approx(-12e-12, abs=1e-16)
    assert pump.zero_current_offset(offsets[::-1], currents[::-1]) == pytest.approx(-12e-12, abs=1e-16)


def test_zero_current_offset_refuses_bad_input():
    offsets = np.array([-90e-12, -45e-12, 0.0, 45e-12, 90e-12])
    currents = -1e4 * (offsets + 12e-12)
    with pytest.raises(pump.PumpError):
        pump.zero_current_offset(offsets, -currents)
    with pytest.raises(pump.PumpError):
        pump.zero_current_offset(offsets, currents + 2e-6)
    with pytest.raises(pump.PumpError):
        pump.zero_current_offset(offsets, currents[:-1])
    with pytest.raises(pump.PumpError):
        pump.zero_current_offset(offsets, np.where(offsets > 0, np.nan, currents))
    with pytest.raises(pump.PumpError):
        pump.zero_current_offset([], [])


def test_worst_mismatch_signed_in_both_orders():
    levels = np.round(np.arange(0.25, 1.451, 0.1), 3)
    up = np.full(levels.size, 480e-6)
    down = np.full(levels.size, 480e-6)
    up[1], down[1] = 490e-6, 470e-6
    up[5], down[5] = 460e-6, 500e-6
    up[0], down[0] = 600e-6, 300e-6
    assert pump.worst_mismatch(levels, up, down) == pytest.approx(-200 * 40 / 960)
    assert pump.worst_mismatch(levels, down, up) == pytest.approx(200 * 40 / 960)
    up[1], down[1] = 510e-6, 450e-6
    assert pump.worst_mismatch(levels, up, down) == pytest.approx(200 * 60 / 960)


def test_worst_mismatch_refuses_bad_input():
    levels = np.array([0.45, 0.85, 1.25])
    with pytest.raises(pump.PumpError):
        pump.worst_mismatch(levels, np.ones(3), np.ones(2))
    with pytest.raises(pump.PumpError):
        pump.worst_mismatch(levels, np.array([1.0, np.nan, 1.0]), np.ones(3))
    with pytest.raises(pump.PumpError):
        pump.worst_mismatch(np.array([0.25, 1.45]), np.ones(2), np.ones(2))


def test_current_range_around_centre():
    levels = np.round(np.arange(0.25, 1.451, 0.1), 3)
    up = np.full(levels.size, 480e-6)
    down = np.full(levels.size, 480e-6)
    up[1] = 420e-6
    down[11] = 540e-6
    assert pump.current_range(levels, up, down, 0.85) == pytest.approx((0.45, 1.25))
    assert pump.current_range(levels, down[::-1], up[::-1], 0.85) == pytest.approx((0.45, 1.25))
    up[6] = 300e-6
    assert pump.current_range(levels, up, down, 0.85) == pytest.approx((0.85, 0.85))
    up[6] = np.nan
    with pytest.raises(pump.PumpError):
        pump.current_range(levels, up, down, 0.85)


# ---------------------------------------------------------------- pfd
def test_pulse_after_width_and_absence():
    time = np.linspace(0.0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 1.3e-9), VDD, 0.0)
    width, rise = pfd.pulse_after(time, value, VDD / 2, 0.5e-9, 2e-9)
    assert width == pytest.approx(0.3e-9, abs=2e-12)
    assert rise == pytest.approx(1e-9, abs=2e-12)
    assert pfd.pulse_after(time, value, VDD / 2, 2e-9, 3e-9) == (0.0, None)
    with pytest.raises(pfd.PfdError):
        pfd.pulse_after(time, np.where(time > 1e-9, VDD, 0.0), VDD / 2, 0.5e-9, 2e-9)


def test_flag_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, VDD, 0.5 * VDD, 0.1])
    assert pfd.flag(time, value, 1.0, VDD) == 1
    assert pfd.flag(time, value, 3.0, VDD) == 0
    with pytest.raises(pfd.PfdError):
        pfd.flag(time, value, 2.0, VDD)
    assert pfd.flag(time, value, 2.0, VDD, strict=False) is None


def test_edge_near():
    edges = np.array([10e-9, 20e-9, 30e-9])
    assert pfd.edge_near(edges, 20.4e-9) == 20e-9
    assert pfd.edge_near(edges, 29.6e-9) == 30e-9
    with pytest.raises(pfd.PfdError):
        pfd.edge_near(edges, 25e-9)
    with pytest.raises(pfd.PfdError):
        pfd.edge_near(np.array([]), 25e-9)


def test_overlap_in_both_orders():
    assert pfd.overlap(100e-12, 200e-12, 150e-12, 200e-12) == pytest.approx(150e-12, abs=1e-16)
    assert pfd.overlap(150e-12, 200e-12, 100e-12, 200e-12) == pytest.approx(150e-12, abs=1e-16)
    assert pfd.overlap(100e-12, 300e-12, 150e-12, 100e-12) == pytest.approx(100e-12, abs=1e-16)
    with pytest.raises(pfd.PfdError):
        pfd.overlap(None, 0.0, 150e-12, 200e-12)


def edge_trial(late_edge, early_edge, skew=3e-12, log=None):
    """Fake trial: a cycle reads late past late_edge and early past early_edge, at the pins."""
    def trial(offsets):
        if log is not None:
            log.append(list(offsets))
        cycles = []
        for offset in offsets:
            pin = offset + skew
            cycles.append((pin, int(pin >= late_edge), int(-pin >= early_edge)))
        return cycles
    return trial


@pytest.mark.parametrize("late_edge, early_edge", [(131.3e-12, 117.7e-12), (117.7e-12, 131.3e-12)])
def test_bisect_window_finds_each_edge_within_a_step(late_edge, early_edge):
    log = []
    late, early = pfd.bisect_window(edge_trial(late_edge, early_edge, log=log))
    assert late_edge <= late <= late_edge + pfd.WINDOW_STEP
    assert early_edge <= early <= early_edge + pfd.WINDOW_STEP
    assert all(offsets[0] == 0.0 and len(offsets) == 3 for offsets in log)
    assert len(log) == 7


def test_bisect_window_takes_an_undecided_flag_as_unclean():
    """A flag on the flip-flop's aperture (None) narrows the window found."""
    base = edge_trial(131.3e-12, 117.7e-12)

    def trial(offsets):
        cycles = base(offsets)
        return [(pin, None if 125e-12 <= pin < 131.3e-12 else late, early) for pin, late, early in cycles]
    late, early = pfd.bisect_window(trial)
    assert 125e-12 <= late <= 125e-12 + pfd.WINDOW_STEP


def test_bisect_window_refuses_an_undecided_flag_not_under_test():
    base = edge_trial(131.3e-12, 117.7e-12)

    def trial(offsets):
        return [(pin, late, None if pin > 0 else early) for pin, late, early in base(offsets)]
    with pytest.raises(pfd.PfdError):
        pfd.bisect_window(trial)


def test_bisect_window_refuses_an_edge_outside_the_bracket():
    with pytest.raises(pfd.PfdError):
        pfd.bisect_window(edge_trial(400e-12, 120e-12))
    with pytest.raises(pfd.PfdError):
        pfd.bisect_window(edge_trial(120e-12, 20e-12))


def test_bisect_window_refuses_flags_on_the_wrong_side():
    def swapped(offsets):
        return [(pin, flags[1], flags[0]) for pin, *flags in edge_trial(130e-12, 130e-12)(offsets)]
    with pytest.raises(pfd.PfdError):
        pfd.bisect_window(swapped)


def test_led_drops_the_first_cycle_and_refuses_it_unclean():
    assert pfd.led(edge_trial(130e-12, 130e-12, skew=0.0), [150e-12, -50e-12]) == [
        (150e-12, 1, 0), (-50e-12, 0, 0)]
    with pytest.raises(pfd.PfdError):
        pfd.led(edge_trial(130e-12, 130e-12, skew=200e-12), [0.0])


def test_trial_sources_one_cycle_an_offset():
    lines, reference = pfd.trial_sources(VDD, [0.0, 140e-12, -120e-12])
    assert reference == pytest.approx(pfd.WINDOW_FIRST + pfd.PERIOD * np.arange(3))
    assert lines[0].startswith("alter @vref[pwl] = [ 0 0 ") and lines[1].startswith("alter @vfb[pwl] = [ 0 0 ")
    fb = [float(word) for word in lines[1].split("[")[2].split("]")[0].split()]
    rises = fb[2::8]
    assert rises == pytest.approx(reference + np.array([0.0, 140e-12, -120e-12]), abs=1e-15)
    lines, _ = pfd.trial_sources(VDD, [0.0, 140e-12], skew=160e-12)
    fb = [float(word) for word in lines[1].split("[")[2].split("]")[0].split()]
    assert fb[2::8] == pytest.approx(reference[:2] + np.array([160e-12, 300e-12]), abs=1e-15)


def test_trial_flags_signs_and_levels():
    time = np.linspace(0.0, 30e-9, 30001)
    offsets = [0.0, 150e-12, -140e-12]
    reference = 3e-9 + 10e-9 * np.arange(3)
    ref = sum(np.where((time > edge) & (time < edge + 5e-9), VDD, 0.0) for edge in reference)
    fb = sum(np.where((time > edge + offset) & (time < edge + offset + 5e-9), VDD, 0.0)
             for edge, offset in zip(reference, offsets))
    late = np.where((time > 14e-9) & (time < 22e-9), VDD, 0.0)
    early = np.where(time > 24e-9, VDD, 0.0)
    waves = {"time": time, "v(ref)": ref, "v(fb)": fb, "v(late)": late, "v(early)": early}
    cycles = pfd.trial_flags(waves, VDD, 3)
    assert [cycle[1:] for cycle in cycles] == [(0, 0), (1, 0), (0, 1)]
    assert [cycle[0] for cycle in cycles] == pytest.approx(offsets, abs=2e-12)
    with pytest.raises(pfd.PfdError):
        pfd.trial_flags(waves, VDD, 4)


# ---------------------------------------------------------------- fbdiv
def fbdiv_edges(period=2e-9, release=20.5e-9, first=30.1e-9, count=5):
    clock = np.arange(40) * period
    rises = first + np.arange(count) * 5 * period
    return clock, release, rises, rises + 0.4 * 5 * period


def test_latency_and_ratio():
    clock, release, rises, falls = fbdiv_edges()
    assert fbdiv.latency(clock, release, rises) == 5
    assert fbdiv.divide_ratio(clock, rises) == pytest.approx(5.0)
    assert fbdiv.divide_ratio(clock, rises[::2]) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        fbdiv.latency(*fbdiv_edges(first=28.1e-9)[:3])
    with pytest.raises(MeasureError):
        fbdiv.latency(*fbdiv_edges(first=32.1e-9)[:3])
    with pytest.raises(MeasureError):
        fbdiv.latency(clock, release, np.array([]))
    with pytest.raises(MeasureError):
        fbdiv.divide_ratio(clock[:1], rises)


def test_fb_duty_edge_order():
    _, _, rises, falls = fbdiv_edges()
    assert fbdiv.fb_duty(rises, falls) == pytest.approx(40.0)
    assert fbdiv.fb_duty(falls, rises + 10e-9) == pytest.approx(60.0)
    with pytest.raises(MeasureError):
        fbdiv.fb_duty(rises, falls[:-2])


def test_edges_per_cycle():
    clock, _, rises, _ = fbdiv_edges()
    assert list(fbdiv.edges_per_cycle(clock, rises)) == [5] * 4
    assert list(fbdiv.edges_per_cycle(clock, rises[::2])) == [10] * 2


def fbdiv_data(fb_start=25e-9, resets=1):
    time, clock = square(2e-9, 40)
    fb = np.where((time >= fb_start) & (np.mod(time - fb_start, 10e-9) < 4e-9), VDD, 0.0)
    reset = np.where(time < 20e-9, VDD, 0.0)
    if resets == 2:
        reset = np.where((time > 40e-9) & (time < 45e-9), VDD, reset)
    return {"time": time, "v(clk)": clock, "v(rst)": reset, "v(fb)": fb}


def test_edges_checks_release():
    clock, release, rises, falls = fbdiv.edges("test", fbdiv_data(), VDD)
    assert release == pytest.approx(20e-9, abs=0.1e-9)
    assert rises[0] == pytest.approx(25e-9, abs=10e-12)
    assert np.diff(rises) == pytest.approx(10e-9, abs=10e-12)
    assert falls - rises[:falls.size] == pytest.approx(4e-9, abs=10e-12)
    assert clock.size == 39
    with pytest.raises(MeasureError):
        fbdiv.edges("test", fbdiv_data(resets=2), VDD)
    with pytest.raises(MeasureError):
        fbdiv.edges("test", fbdiv_data(fb_start=15e-9), VDD)
    with pytest.raises(MeasureError):
        fbdiv.edges("test", fbdiv_data(fb_start=70e-9), VDD)


# ---------------------------------------------------------------- divider
def divider_data(order=("i", "q", "ib", "qb"), output_period=2e-9, cycles=8):
    data = {}
    for quarter, name in enumerate(order):
        time, value = square(output_period, cycles, delay=(0.1 + quarter / 4) * output_period)
        data["time"] = time
        data["v(%s)" % name] = value
    return data


def test_divides_order_and_period():
    frequency = 2.0e9
    assert divider.divides(divider_data(), frequency, VDD / 2, 0.0)[0]
    assert not divider.divides(divider_data(("i", "qb", "ib", "q")), frequency, VDD / 2, 0.0)[0]
    assert not divider.divides(divider_data(output_period=2.2e-9), frequency, VDD / 2, 0.0)[0]
    assert not divider.divides(divider_data(cycles=3), frequency, VDD / 2, 0.0)[0]


def test_spacing_both_ways():
    data = divider_data()
    assert divider.spacing(data, "i", "q", VDD / 2, 0.0, "rise") == pytest.approx(0.5e-9, abs=1e-13)
    assert divider.spacing(data, "q", "i", VDD / 2, 0.0, "rise") == pytest.approx(1.5e-9, abs=1e-13)
    assert divider.spacing(data, "i", "ib", VDD / 2, 0.0, "fall") == pytest.approx(1.0e-9, abs=1e-13)
    with pytest.raises(divider.DividerError):
        divider.spacing(data, "i", "q", VDD / 2, 15e-9, "rise")


@pytest.mark.parametrize("slow", ["v(xdiv.y2)", "v(xdiv.y4)"])
def test_stage_delay_takes_the_slowest(slow):
    time, clock = square(0.5e-9, 16)
    data = {"time": time, "v(clkb)": clock}
    for node in ("v(xdiv.y2)", "v(xdiv.y4)"):
        delay = 80e-12 if node == slow else 30e-12
        _, data[node] = square(2e-9, 4, delay=delay, points=800)
    assert divider.stage_delay(data, VDD / 2, 0.0) == pytest.approx(80e-12, abs=1e-13)
    data[slow] = np.zeros(time.size)
    with pytest.raises(divider.DividerError):
        divider.stage_delay(data, VDD / 2, 0.0)


def test_passing_range():
    results = {0.25: False, 0.5: True, 1.0: True, 2.0: True, 2.3: True, 2.6: False, 3.0: True}
    assert divider.passing_range(results, 2.0) == (0.5, 2.3)
    results[0.25] = True
    assert divider.passing_range(results, 2.0) == (0.25, 2.3)
    results[2.0] = False
    with pytest.raises(divider.DividerError):
        divider.passing_range(results, 2.0)
    with pytest.raises(divider.DividerError):
        divider.passing_range({1.0: True}, 2.0)


# ---------------------------------------------------------------- bias
def settling(time, final, tau):
    return np.where(time < bias.ENABLE_AT, 0.0, final * (1 - np.exp(-(time - bias.ENABLE_AT) / tau)))


def test_settle_time_exponential():
    time = np.linspace(0.0, bias.STOP, 25001)
    expected = 100e-9 * np.log(1 / bias.SETTLED)
    assert bias.settle_time(time, settling(time, 40e-6, 100e-9)) == pytest.approx(expected, abs=0.2e-9)
    assert bias.settle_time(time, settling(time, -40e-6, 200e-9)) == pytest.approx(2 * expected, abs=0.2e-9)
    with pytest.raises(MeasureError):
        bias.settle_time(time, np.full(time.size, 40e-6))
    with pytest.raises(MeasureError):
        bias.settle_time(time, settling(time, 40e-6, 3e-6))


def test_readings():
    time = np.linspace(0.0, bias.STOP, 2501)
    finals = {"ibias_cp": 40e-6, "ibias_vco": 100e-6, "ibias_trim": 20e-6, "ibias_iq": 20e-6}
    taus = {"ibias_cp": 50e-9, "ibias_vco": 200e-9, "ibias_trim": 50e-9, "ibias_iq": 50e-9}
    data = {"time": time}
    for port, final in finals.items():
        data["i(vmeter_%s)" % port] = settling(time, final, taus[port])
    data["i(vdd)"] = -(sum(data["i(vmeter_%s)" % port] for port in finals) + 50e-6)
    data["i(vtest)"] = np.full(time.size, -1 / 9000.0)
    result = bias.readings(data, VDD)
    assert result["final"]["icp_ua"] == pytest.approx(40e-6, rel=1e-6)
    assert result["final"]["ivco_ua"] == pytest.approx(100e-6, rel=1e-4)
    assert result["power"] == pytest.approx(90e-6, rel=1e-6)
    assert result["product"] == pytest.approx(0.36, rel=1e-6)
    assert result["startup"] == pytest.approx(200e-9 * np.log(1 / bias.SETTLED), abs=1.1e-9)

    data["i(vtest)"] = -data["i(vtest)"]
    with pytest.raises(MeasureError):
        bias.readings(data, VDD)
    data["i(vtest)"] = -data["i(vtest)"]
    data["i(vmeter_ibias_iq)"] = np.zeros(time.size)
    with pytest.raises(MeasureError):
        bias.readings(data, VDD)




# ---------------------------------------------------------------- lock point
def test_lock_estimate_known_answer(monkeypatch):
    monkeypatch.setattr(oscillator, "preset_voltage", lambda: 0.85)
    # code 7 runs at 1.99 GHz at 0.85 V and 80 MHz/V, so 2.0 GHz needs 0.975 V
    monkeypatch.setattr(oscillator, "nearest_code", lambda target, vctrl: (7, 1.99e9))
    monkeypatch.setattr(oscillator, "frequency", lambda code, vctrl, name: 1.99e9 + (vctrl - 0.85) * 80e6)
    code, vlock, gain = oscillator.lock_estimate("probe")
    assert code == 7
    assert gain == pytest.approx(80e6)
    assert vlock == pytest.approx(0.975)


def test_lock_estimate_refuses_negative_gain(monkeypatch):
    monkeypatch.setattr(oscillator, "preset_voltage", lambda: 0.85)
    monkeypatch.setattr(oscillator, "nearest_code", lambda target, vctrl: (7, 2.01e9))
    monkeypatch.setattr(oscillator, "frequency", lambda code, vctrl, name: 2.01e9 - (vctrl - 0.85) * 80e6)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.lock_estimate("probe")


def test_corrected_lock_sign_and_size():
    # feedback 0.4% fast: the oscillator is 8 MHz fast, 0.1 V too high at 80 MHz/V
    assert oscillator.corrected_lock(0.85, 100.4e6, 80e6) == pytest.approx(0.75)
    assert oscillator.corrected_lock(0.85, 99.6e6, 80e6) == pytest.approx(0.95)
    assert oscillator.corrected_lock(0.40, 101e6, 80e6) == pytest.approx(0.35)


def test_corrected_lock_refuses_bad_input():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.corrected_lock(0.85, 100e6, 0.0)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.corrected_lock(0.85, float("nan"), 80e6)
