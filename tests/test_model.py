# ----------------------------------------------------------------------------
# test_model.py : known-answer tests of the loop model
# ----------------------------------------------------------------------------
import copy
import importlib.util
import json
import math
import pathlib
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from albiq import control, model
from albiq.model import Loop, ModelError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "model_parameters.json"
BAND = model.JITTER_BAND[1] - model.JITTER_BAND[0]
QUIET = [[1e3, 1e-60], [1e8, 1e-60]]


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its default 1e-12 absolute tolerance, which would pass any time in s."""
    return pytest.approx(expected, rel=rel, abs=abs)


def case():
    return json.loads(CASE.read_text())


def quiet_case(**noise):
    """The test case with every source silent except those given."""
    parameters = case()
    for key in parameters["noise"]:
        parameters["noise"][key] = [[1e3, -400.0], [1e8, -400.0]] if key.startswith("oscillator") else QUIET
    parameters["noise"].update(noise)
    return parameters


def second_order(natural_hz, damping, reference_hz=1e15, ratio=20):
    """Loop with C2 negligible and no delay worth the name, from wn and zeta."""
    c1, pump = 40e-12, 500e-6
    omega = 2 * np.pi * natural_hz
    gain = omega ** 2 * ratio * c1 / pump
    r = 2 * damping / (omega * c1)
    return Loop(reference_hz, ratio, r, c1, 1e-18, gain, pump, pump)


@pytest.fixture
def sequence(monkeypatch):
    """Stand-in for the logic's cold-start count: a fixed 1000 cycles and the lock."""
    calls = []

    def cycles(lock_cycles):
        calls.append(lock_cycles)
        return 1000 + lock_cycles

    monkeypatch.setattr(control, "cold_start_cycles", cycles, raising=False)
    return calls


# ---------------------------------------------------------------- loop
@pytest.mark.parametrize("damping", [0.5, 0.7071, 1.0, 2.0])
def test_second_order_bandwidth_closed_form(damping):
    natural = 1e6
    factor = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(factor + math.sqrt(factor ** 2 + 1))
    assert model.bandwidth_hz(second_order(natural, damping)) == approx(expected, rel=0.01)


def test_third_order_margin_by_hand():
    # C1/C2 = 15 puts the pole 16 times above the zero. Crossover at the
    # geometric mean, four times the zero, makes |G| = 4 Icp K / (N wc^2 Ct).
    r, c1, c2, ratio, pump = 9e3, 30e-12, 2e-12, 20, 500e-6
    zero = 1 / (r * c1)
    crossover = 4 * zero
    gain = ratio * crossover ** 2 * (c1 + c2) / (4 * pump)
    for latency in (0.0, 3e-9):
        loop = Loop(100e6, ratio, r, c1, c2, gain, pump, pump, 0.0, latency)
        delay = 5e-9 + latency
        expected = math.degrees(math.atan(4) - math.atan(0.25) - crossover * delay)
        assert model.crossover_hz(loop) == approx(crossover / (2 * np.pi), rel=1e-6)
        assert model.phase_margin_deg(loop) == approx(expected, abs=0.01)


def test_margin_falls_with_delay():
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    slower = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 3.3e-9)
    assert model.phase_margin_deg(slower) < model.phase_margin_deg(loop)
    assert model.stable(loop)


def test_stability_agrees_with_the_sign_of_the_margin():
    def loop(latency):
        return Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 0.0, latency)
    edge = brentq(lambda latency: model.phase_margin_deg(loop(latency)), 1e-9, 100e-9)
    assert model.stable(loop(0.97 * edge))
    assert not model.stable(loop(1.03 * edge))


def test_bandwidth_rises_with_gain_and_crossover_lies_below():
    low = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 60e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    high = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 95e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    assert model.bandwidth_hz(low) < model.bandwidth_hz(high)
    for loop in (low, high):
        assert 0.5 < model.crossover_hz(loop) / model.bandwidth_hz(loop) < 0.8


def test_pump_current_is_mean_of_up_and_down():
    both = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 400e-6, 500e-6)
    swapped = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 500e-6, 400e-6)
    assert both.pump_a == swapped.pump_a == approx(450e-6)
    assert model.bandwidth_hz(both) == approx(model.bandwidth_hz(swapped))


# ---------------------------------------------------------------- noise
def test_outside_sources_integrate_flat():
    parameters = quiet_case(divider_s2_per_hz=[[1e3, 2e-33], [1e8, 2e-33]],
                            buffer_s2_per_hz=[[1e3, 8e-33], [1e8, 8e-33]])
    open_loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 1e-12, 1e-12)
    total, sources = model.jitter(model.check(parameters), open_loop)
    assert sources["divider"] == approx(math.sqrt(2e-33 * BAND), rel=1e-4)
    assert sources["buffer"] == approx(math.sqrt(8e-33 * BAND), rel=1e-4)
    # The filter resistor can't be silenced.
    assert total == approx(math.sqrt(10e-33 * BAND + sources["resistor"] ** 2), rel=1e-4)


def test_divider_and_buffer_take_the_larger_transfer():
    # Below the bandwidth the loop would suppress I's own path, but not the
    # other phases' buffers. Near the bandwidth I's path sees the peaking.
    parameters = model.check(quiet_case(divider_s2_per_hz=[[1e3, 2e-33], [1e8, 2e-33]],
                                        buffer_s2_per_hz=[[1e3, 8e-33], [1e8, 8e-33]]))
    loop = model.loops(parameters)[2]
    frequency = np.array([1e4, model.bandwidth_hz(loop)])
    peaking = np.abs(model.error_transfer(loop, frequency[1])) ** 2
    assert peaking > 1.05
    density = model.noise_at_output(parameters, loop, frequency)
    assert density["divider"] == approx([2e-33, 2e-33 * peaking])
    assert density["buffer"] == approx([8e-33, 8e-33 * peaking])


def test_reference_noise_bandwidth_of_second_order_loop():
    # Noise bandwidth (wn/2)(zeta + 1/(4 zeta)) from 0 to infinity, less
    # the 10 kHz below the band and the (2 zeta fn)^2/f^2 tail above it.
    natural, damping = 1e6, 0.7
    loop = second_order(natural, damping)
    parameters = model.check(quiet_case(reference_s2_per_hz=[[1e3, 1e-33], [1e8, 1e-33]]))
    omega = 2 * np.pi * natural
    noise_bandwidth = omega / 2 * (damping + 1 / (4 * damping))
    tail = (2 * damping * natural) ** 2 / model.JITTER_BAND[1]
    expected = 1e-33 * (noise_bandwidth - model.JITTER_BAND[0] - tail)
    assert model.jitter(parameters, loop)[1]["reference"] ** 2 == approx(expected, rel=0.005)


def test_oscillator_floor_with_loop_open():
    parameters = model.check(quiet_case(oscillator_dbc_per_hz=[[1e3, -140.0], [1e8, -140.0]]))
    open_loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 1e-12, 1e-12)
    expected = math.sqrt(2 * 1e-14 * BAND) / (2 * np.pi * 2e9)
    assert model.jitter(parameters, open_loop)[1]["oscillator"] == approx(expected, rel=1e-3)


def test_phase_noise_round_trip_and_divide_by_four():
    parameters = model.check(quiet_case(oscillator_dbc_per_hz=[[1e3, -60.0], [1e7, -140.0], [1e8, -140.0]]))
    open_loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 1e-12, 1e-12)
    timing = model.noise_at_output(parameters, open_loop, [1e5, 1e6])["oscillator"]
    assert model.phase_noise_dbc(timing, 2e9) == approx([-100.0, -120.0], abs=0.01)
    assert model.phase_noise_dbc(timing, 500e6) == approx([-112.04, -132.04], abs=0.01)


def test_resistor_noise_with_loop_open():
    # 4kTR through C1 / (Ct + s R C1 C2), then K / (f_osc w) to timing.
    parameters = model.check(quiet_case())
    r, c1, c2, gain = 9e3, 40e-12, 1e-12, 80e6
    open_loop = Loop(100e6, 20, r, c1, c2, gain, 1e-12, 1e-12)
    scale = 4 * model.BOLTZMANN * 300.15 * r * (gain * c1 / (2e9 * (c1 + c2))) ** 2
    pole = (c1 + c2) / (r * c1 * c2)
    low, high = (2 * np.pi * f for f in model.JITTER_BAND)
    area = (1 / low - 1 / high) - (math.atan(high / pole) - math.atan(low / pole)) / pole
    expected = math.sqrt(scale * area / (2 * np.pi))
    assert model.jitter(parameters, open_loop)[1]["resistor"] == approx(expected, rel=1e-3)


def test_pump_and_bias_noise_in_band():
    # Inside the bandwidth a pump current i stands for a PFD error i Tref / Icp.
    parameters = model.check(quiet_case(pump_a2_per_hz=[[1e3, 4e-23], [1e8, 4e-23]],
                                        bias_a2_per_hz=[[1e3, 1e-23], [1e8, 1e-23]]))
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 400e-6, 600e-6, 2.3e-10, 1.3e-9)
    density = model.noise_at_output(parameters, loop, [1e4])
    assert density["pump"][0] == approx(4e-23 * (1e-8 / 500e-6) ** 2, rel=0.01)
    assert density["bias"][0] == approx(1e-23 * (1e-8 / 500e-6) ** 2, rel=0.01)


def test_noisiest_point_is_picked_in_either_order():
    parameters = case()
    noisy = model.noisiest(parameters)
    parameters["operating_points"].reverse()
    again = model.noisiest(parameters)
    totals = [model.jitter(model.check(case()), loop)[0] for loop in model.loops(case())]
    assert noisy[1] == again[1] == approx(max(totals))


# ---------------------------------------------------------------- time domain
@pytest.mark.parametrize("ratio, tau", [(1.0, 0.0), (0.7, 25e-9), (1.3, 8e-9)])
def test_advance_matches_state_space(ratio, tau):
    loop = Loop(100e6, 20, 9e3, 40e-12, 1.2e-12, 80e6, 476e-6, 476e-6,
                control_ratio=ratio, control_tau_s=tau)
    c1, c2, r = loop.c1_f, loop.c2_f, loop.r_ohm
    scale = loop.gain_hz_per_v / loop.oscillator_hz
    lag = 1 / tau if tau else 0.0
    # states v1, vctrl, lagged control, timing, pump current
    matrix = np.array([[-1 / (r * c1), 1 / (r * c1), 0, 0, 0],
                       [1 / (r * c2), -1 / (r * c2), 0, 0, 1 / c2],
                       [0, lag, -lag, 0, 0],
                       [0, -scale * ratio, -scale * (1 - ratio), 0, 0],
                       [0, 0, 0, 0, 0]])
    v1, v2, lagged, timing, current, span = 0.03, -0.02, 0.01, 50e-12, -476e-6, 2e-9
    if not tau:
        matrix[3, 1], matrix[3, 2] = -scale, 0.0
    exact = expm(matrix * span) @ np.array([v1, v2, lagged, timing, current])
    state = model.advance(loop, (c1 * v1 + c2 * v2, v2 - v1, lagged, timing), span, current)
    vctrl = state[0] / (c1 + c2) + c1 / (c1 + c2) * state[1]
    assert vctrl == approx(exact[1], rel=1e-9)
    assert state[3] == approx(exact[3], rel=1e-9)
    if tau:
        assert state[2] == approx(exact[2], rel=1e-9)


def test_control_lag_takes_phase_at_crossover():
    base = Loop(100e6, 20, 9e3, 40e-12, 1.2e-12, 80e6, 476e-6, 476e-6)
    lagging = replace(base, control_ratio=0.75, control_tau_s=20e-9)
    crossover = model.crossover_hz(lagging)
    omega = 2 * np.pi * crossover
    lost = np.degrees(np.arctan(omega * 20e-9) - np.arctan(omega * 0.75 * 20e-9))
    plain = np.degrees(np.angle(model.loop_gain(base, crossover)))
    lagged = np.degrees(np.angle(model.loop_gain(lagging, crossover)))
    assert plain - lagged == approx(lost, rel=1e-6)
    assert model.phase_margin_deg(lagging) < model.phase_margin_deg(base)


def test_pump_segments_late_and_early():
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 500e-6, 400e-6, 200e-12, 1e-9)
    late = np.array(model.pump_segments(loop, 100e-12))
    assert late == approx(np.array([[1e-9, 1.1e-9, 500e-6], [1.1e-9, 1.3e-9, 100e-6]]))
    early = np.array(model.pump_segments(loop, -100e-12))
    assert early == approx(np.array([[0.9e-9, 1e-9, -400e-6], [1e-9, 1.2e-9, 100e-6]]))


@pytest.mark.parametrize("up, down", [(500e-6, 450e-6), (450e-6, 500e-6)])
def test_static_error_from_pump_mismatch(up, down):
    # Net charge per cycle is zero: up (e + tr) = down tr when dn is
    # stronger, up tr = down (tr - e) when up is.
    reset = 230e-12
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, up, down, reset, 1.3e-9)
    times, errors = model.step_response(loop, 100e-12, cycles=1500)
    expected = reset * (down - up) / (up if down > up else down)
    assert model.final_error(errors) == approx(expected, rel=1e-3)


def test_step_matches_continuous_second_order():
    # A loop far below the reference follows the phase-step error response
    # e(t) = e0 exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t).
    natural, damping, start = 200e3, 0.7, 100e-12
    loop = second_order(natural, damping, reference_hz=100e6)
    times, errors = model.step_response(loop, start, cycles=1000)
    omega = 2 * np.pi * natural
    damped = omega * math.sqrt(1 - damping ** 2)
    expected = start * np.exp(-damping * omega * times) * (
        np.cos(damped * times) - damping / math.sqrt(1 - damping ** 2) * np.sin(damped * times))
    assert np.max(np.abs(errors - expected)) < 0.01 * start


def test_late_feedback_is_pulled_in_and_vctrl_error_is_removed():
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    errors = model.step_response(loop, 100e-12, cycles=50)[1]
    assert errors[1] < errors[0]
    errors = model.step_response(loop, -100e-12, cycles=50)[1]
    assert errors[1] > errors[0]
    # vctrl high runs the oscillator fast, so the feedback edges come early.
    errors = model.step_response(loop, 0.0, 0.02, cycles=1500)[1]
    assert errors[5] < 0
    assert abs(model.final_error(errors)) < 1e-15


def test_step_outside_pfd_range_raises():
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    with pytest.raises(ModelError):
        model.step_response(loop, 4.5e-9, cycles=10)


# ---------------------------------------------------------------- settling
def edges(count):
    return 10e-9 * np.arange(count)


def test_settling_of_exponential_decay():
    errors = 100e-12 * 0.8 ** np.arange(60)
    # 100 * 0.8^10 = 10.7 ps is the last edge outside 10 ps.
    assert model.settling_time(edges(60), errors, 10e-12) == approx(110e-9)
    assert model.overshoot_pct(errors) == approx(0.0, abs=1e-3)
    shifted = errors + 5e-12
    assert model.settling_time(edges(60), shifted, 10e-12) == approx(110e-9)
    assert model.overshoot_pct(shifted) == approx(0.0, abs=1e-3)


@pytest.mark.parametrize("ringing", [[100, 40, -30, 20, -12, 8, -5, 3],
                                     [100, 40, -12, 20, -30, 8, -5, 3]])
def test_settling_and_overshoot_of_ringing(ringing):
    errors = np.array(ringing + [0] * 20) * 1e-12
    assert model.settling_time(edges(28), errors, 10e-12) == approx(50e-9)
    assert model.overshoot_pct(errors) == approx(30.0)
    assert model.settling_time(edges(28), -errors, 10e-12) == approx(50e-9)
    assert model.overshoot_pct(-errors) == approx(30.0)


def test_overshoot_is_taken_about_final_value():
    errors = np.array([100, 60, 10, 18, 22] + [20] * 15) * 1e-12
    assert model.overshoot_pct(errors) == approx(12.5)
    assert model.settling_time(edges(20), errors, 10e-12) == approx(30e-9)


def test_settling_about_zero_when_told():
    errors = np.array([100, 40, 15, 12, 12] + [12] * 15) * 1e-12
    assert model.settling_time(edges(20), errors, 10e-12) == approx(20e-9)
    with pytest.raises(ModelError):
        model.settling_time(edges(20), errors, 10e-12, final=0.0)
    assert model.settling_time(edges(20), errors - 5e-12, 10e-12, final=0.0) == approx(30e-9)


def test_settling_refuses_bad_records():
    errors = 100e-12 * 0.8 ** np.arange(30)
    with pytest.raises(ModelError):
        model.settling_time(edges(30), 100e-12 * 0.95 ** np.arange(30) * np.cos(np.arange(30)), 1e-12)
    with pytest.raises(ModelError):
        model.settling_time(edges(29), errors, 10e-12)
    with pytest.raises(ModelError):
        model.settling_time(edges(30)[::-1], errors, 10e-12)
    with pytest.raises(ModelError):
        model.settling_time(edges(30), np.where(errors > 50e-12, np.nan, errors), 10e-12)
    with pytest.raises(ModelError):
        model.settling_time(edges(30), errors, 0.0)
    with pytest.raises(ModelError):
        model.settling_time(edges(5), errors[:5], 10e-12)
    with pytest.raises(ModelError):
        model.overshoot_pct(np.zeros(30))
    with pytest.raises(ModelError):
        model.overshoot_pct(errors[:5])


# ---------------------------------------------------------------- start-up
def test_relock_terms_take_the_longer_of_wait_and_start():
    parameters = case()
    waits = (control.VCO_WAIT_CYCLES * 1e-8, control.PUMP_WAIT_CYCLES * 1e-8)
    parameters["relock"].update(oscillator_start_s=waits[0] + 40e-9, pump_start_s=waits[1] - 40e-9)
    terms = model.relock(parameters)
    assert terms["oscillator"] == approx(waits[0] + 40e-9)
    assert terms["pump"] == approx(waits[1])
    parameters["relock"].update(oscillator_start_s=waits[0] - 40e-9, pump_start_s=waits[1] + 40e-9)
    terms = model.relock(parameters)
    assert terms["oscillator"] == approx(waits[0])
    assert terms["pump"] == approx(waits[1] + 40e-9)
    assert terms["total"] == approx(terms["pump"] + terms["loop"])
    parameters["relock"].update(oscillator_start_s=waits[1] + 90e-9, pump_start_s=waits[1] + 40e-9)
    terms = model.relock(parameters)
    assert terms["total"] == approx(waits[1] + 90e-9 + terms["loop"])


def test_relock_oscillator_term_takes_a_late_settle():
    parameters = case()
    wait = control.VCO_WAIT_CYCLES * 1e-8
    parameters["relock"].update(oscillator_start_s=20e-9, oscillator_settle_s=wait + 70e-9)
    assert model.relock(parameters)["oscillator"] == approx(wait + 70e-9)
    parameters["relock"].update(oscillator_start_s=wait + 70e-9, oscillator_settle_s=20e-9)
    assert model.relock(parameters)["oscillator"] == approx(wait + 70e-9)
    parameters["relock"].update(oscillator_start_s=20e-9, oscillator_settle_s=30e-9)
    assert model.relock(parameters)["oscillator"] == approx(wait)


def test_relock_loop_is_worst_sign_and_point():
    parameters = case()
    start, vctrl, band = 5e-10, 0.05, 1e-11
    slowest = 0.0
    for loop in model.loops(parameters):
        for sign_start in (1, -1):
            for sign_vctrl in (1, -1):
                times, errors = model.step_response(loop, sign_start * start, sign_vctrl * vctrl)
                slowest = max(slowest, model.settling_time(times, errors, band))
    assert model.relock(parameters)["loop"] == approx(1e-8 + slowest)


def test_relock_loop_takes_the_measured_ends():
    parameters = case()
    vctrl, band = 0.05, 1e-11

    def slowest(starts):
        worst = 0.0
        for loop in model.loops(parameters):
            for start in starts:
                for sign in (1, -1):
                    times, errors = model.step_response(loop, start, sign * vctrl)
                    worst = max(worst, model.settling_time(times, errors, band))
        return worst

    parameters["relock"]["start_range_s"] = [-2e-10, 5e-10]
    assert model.relock(parameters)["loop"] == approx(1e-8 + slowest((-2e-10, 5e-10)))
    parameters["relock"]["start_range_s"] = [-5e-10, 2e-10]
    assert model.relock(parameters)["loop"] == approx(1e-8 + slowest((-5e-10, 2e-10)))
    narrow = model.relock(dict(parameters, relock=dict(parameters["relock"], start_range_s=[-1e-10, 1e-10])))
    assert narrow["loop"] < model.relock(parameters)["loop"]


def test_relock_refuses_a_range_beyond_the_worst_error():
    parameters = case()
    for ends in ([-6e-10, 1e-10], [3e-10, -3e-10], [1e-10], "wide", [0.0, float("nan")]):
        parameters["relock"]["start_range_s"] = ends
        with pytest.raises(ModelError):
            model.relock(parameters)


def test_search_residue():
    # half of the 10-count step and one count, of 1280
    assert model.search_residue_hz(2e9) == approx(6 / 1280 * 2e9)


def test_cold_start_uses_the_logic_count(sequence):
    parameters = case()
    terms = model.cold_start(parameters)
    lock_cycles = model.acquisition_cycles(parameters)
    assert sequence == [lock_cycles]
    assert terms["total"] == approx((1000 + lock_cycles) * 1e-8)
    assert terms["lock"] == approx(lock_cycles * 1e-8)
    assert 10 < lock_cycles < control.LOCK_TIMEOUT_CYCLES


def test_cold_start_flag_follows_the_clean_run_and_rail_check(sequence):
    parameters = case()
    lock_cycles = model.acquisition_cycles(parameters)
    terms = model.cold_start(parameters)
    assert terms["flag"] == approx((lock_cycles + control.SYNC_STAGES + 128 + 12) * 1e-8)


def test_cold_start_refuses_a_flag_beyond_the_time_out(sequence, monkeypatch):
    parameters = case()
    lock_cycles = model.acquisition_cycles(parameters)
    monkeypatch.setattr(control, "LOCK_TIMEOUT_CYCLES", control.flag_cycles(lock_cycles) - 1)
    with pytest.raises(ModelError):
        model.cold_start(parameters)
    monkeypatch.setattr(control, "LOCK_TIMEOUT_CYCLES", control.flag_cycles(lock_cycles))
    model.cold_start(parameters)


def test_relock_flag_known_answer():
    parameters = case()
    vctrl = parameters["relock"]["vctrl_error_v"]
    start = parameters["relock"]["start_error_s"]
    slowest = 0.0
    for loop in model.loops(parameters):
        for error in (start, -start):
            for sign in (1, -1):
                times, errors = model.step_response(loop, error, sign * vctrl)
                slowest = max(slowest, model.settling_time(times, errors, 100e-12, final=0.0))
    wake = max(control.VCO_WAIT_CYCLES, control.PUMP_WAIT_CYCLES)
    expected = (wake + round(slowest / 1e-8) + 1 + control.SYNC_STAGES + 128 + 12) * 1e-8
    assert model.relock_flag(parameters) == approx(expected)
    assert model.relock_flag(parameters) > model.relock(parameters)["loop"]


def test_relock_flag_refuses_a_flag_beyond_the_wake_time_out(monkeypatch):
    monkeypatch.setattr(control, "WAKE_TIMEOUT_CYCLES", 140)
    with pytest.raises(ModelError):
        model.relock_flag(case())


def test_cold_start_without_the_logic_count_raises(monkeypatch):
    monkeypatch.delattr(control, "cold_start_cycles", raising=False)
    with pytest.raises(ModelError):
        model.cold_start(case())


# ---------------------------------------------------------------- figures
def test_run_gives_every_figure(sequence):
    figures = model.run(str(CASE))
    names = ["bandwidth_min_mhz", "bandwidth_max_mhz", "crossover_min_mhz", "phase_margin_deg",
             "jitter_ps", "relock_us", "cold_start_us"]
    names += ["jitter_%s_ps" % source for source in model.NOISE_SOURCES]
    names += ["relock_oscillator_us", "relock_pump_us", "relock_loop_us", "cold_start_lock_us",
              "relock_flag_us", "cold_start_flag_us"]
    assert sorted(figures) == sorted(names)
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["bandwidth_min_mhz"] < figures["bandwidth_max_mhz"]
    parts = sum(figures["jitter_%s_ps" % source] ** 2 for source in model.NOISE_SOURCES)
    assert figures["jitter_ps"] == approx(math.sqrt(parts))


def test_run_refuses_an_unstable_point(sequence):
    parameters = case()
    parameters["latency_s"] = 4.5e-9
    parameters["operating_points"][0]["gain_hz_per_v"] = 4e9
    with pytest.raises(ModelError):
        model.run(parameters)


def test_loop_at_interpolates_inside_the_points():
    parameters = case()
    loop = model.loop_at(parameters, 0.625)
    assert loop.gain_hz_per_v == approx(6.5e7)
    assert loop.c2_f == approx(0.7e-12)
    with pytest.raises(ModelError):
        model.loop_at(parameters, 1.3)


# ---------------------------------------------------------------- parameters
def garble(change):
    parameters = case()
    change(parameters)
    return parameters


GARBLED = {
    "missing key":           lambda p: p.pop("r_ohm"),
    "unknown key":           lambda p: p.update(r_ohms=9e3),
    "text for number":       lambda p: p.update(c1_f="40p"),
    "bool for number":       lambda p: p.update(latency_s=True),
    "not finite":            lambda p: p.update(reference_hz=float("nan")),
    "negative resistor":     lambda p: p.update(r_ohm=-9e3),
    "ratio not integer":     lambda p: p.update(ratio=20.5),
    "too few points":        lambda p: p["operating_points"].pop(),
    "negative gain":         lambda p: p["operating_points"][2].update(gain_hz_per_v=-1e7),
    "zero c2":               lambda p: p["operating_points"][2].update(c2_f=0.0),
    "point lacks current":   lambda p: p["operating_points"][1].pop("icp_dn_a"),
    "repeated vctrl":        lambda p: p["operating_points"][1].update(vctrl_v=0.55),
    "noise source missing":  lambda p: p["noise"].pop("bias_a2_per_hz"),
    "noise short of band":   lambda p: p["noise"].update(pump_a2_per_hz=[[1e3, 1e-22], [3e7, 1e-22]]),
    "noise starts late":     lambda p: p["noise"].update(pump_a2_per_hz=[[2e4, 1e-22], [1e8, 1e-22]]),
    "noise out of order":    lambda p: p["noise"].update(buffer_s2_per_hz=[[1e8, 1e-33], [1e3, 1e-33]]),
    "noise not pairs":       lambda p: p["noise"].update(feedback_s2_per_hz=[1e3, 1e-33, 1e8, 1e-33]),
    "negative psd":          lambda p: p["noise"].update(divider_s2_per_hz=[[1e3, -1e-33], [1e8, 1e-33]]),
    "relock lacks term":     lambda p: p["relock"].pop("pump_start_s"),
    "control lacks tau":     lambda p: p["control"].pop("tau_s"),
    "control ratio zero":    lambda p: p["control"].update(ratio=0.0),
    "control lag too long":  lambda p: p["control"].update(tau_s=2e-6),
    "relock lacks settle":   lambda p: p["relock"].pop("oscillator_settle_s"),
    "negative settle":       lambda p: p["relock"].update(oscillator_settle_s=-1e-9),
    "zero band":             lambda p: p["settling"].update(band_s=0.0),
    "latency too long":      lambda p: p.update(latency_s=5e-9),
    "run not text":          lambda p: p.update(run=3),
    "not an object":         lambda p: p.update(relock=[3e-10, 0.04]),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameters_raise(name):
    with pytest.raises(ModelError):
        model.check(garble(GARBLED[name]))


def test_case_file_reads_and_bad_files_raise(tmp_path):
    assert len(model.load(CASE)["operating_points"]) == 5
    with pytest.raises(ModelError):
        model.load(tmp_path / "missing.json")
    bad = tmp_path / "bad.json"
    bad.write_text(CASE.read_text()[:-20])
    with pytest.raises(ModelError):
        model.load(bad)
    with pytest.raises(ModelError):
        model.check([copy.deepcopy(case())])


# ---------------------------------------------------------------- plot
def test_phase_noise_plot_writes_and_refuses_bad_input(tmp_path):
    path = pathlib.Path(__file__).resolve().parent.parent / "doc" / "phase_noise.py"
    spec = importlib.util.spec_from_file_location("phase_noise", path)
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    target = tmp_path / "phase_noise.png"
    plot.draw(CASE, target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ModelError):
        plot.draw(tmp_path / "missing.json", tmp_path / "other.png")


# ---------------------------------------------------------------- loop-only parameters
def test_loop_only_parameters_serve_the_step_response():
    parameters = case()
    for key in ("noise", "relock"):
        parameters.pop(key)
    with pytest.raises(ModelError):
        model.check(parameters)
    checked = model.check(parameters, loop_only=True)
    full = model.check(case())
    vctrl = full["operating_points"][2]["vctrl_v"]
    times, errors = model.step_response(model.loop_at(checked, vctrl), 100e-12, 0.0, 200)
    reference = model.step_response(model.loop_at(full, vctrl), 100e-12, 0.0, 200)[1]
    assert np.array_equal(errors, reference)
    with pytest.raises(ModelError):
        model.check(dict(parameters, settling={}), loop_only=True)


# ---------------------------------------------------------------- static phase
def test_static_phase_moves_the_settled_phase_and_nothing_else():
    # The pump delivers the charge of the error less the static phase, so
    # the response is the zero-offset one to the step from there, moved by it.
    static = -10e-12
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9)
    moved = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9, static)
    errors = model.step_response(moved, 100e-12, cycles=1500)[1]
    reference = model.step_response(loop, 100e-12 - static, cycles=1500)[1]
    assert errors == approx(reference + static, abs=1e-15)
    assert model.final_error(errors) == approx(static, abs=1e-14)


def test_mismatch_phase_matches_the_step_response():
    reset = 230e-12
    for up, down in ((500e-6, 450e-6), (450e-6, 500e-6)):
        loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, up, down, reset, 1.3e-9)
        errors = model.step_response(loop, 100e-12, cycles=1500)[1]
        assert model.final_error(errors) == approx(model.mismatch_phase_s(up, down, reset), rel=1e-3)


def test_static_phase_is_required_and_bounded():
    parameters = case()
    parameters.pop("static_phase_s")
    with pytest.raises(ModelError):
        model.check(parameters)
    with pytest.raises(ModelError):
        model.check(dict(case(), static_phase_s=3e-9))


# ---------------------------------------------------------------- pump answer and settled phase
def test_answer_current_known_answer():
    table = (1.0, 2.0, 3.0)
    assert model.answer_current(table, []) == 0.0
    assert model.answer_current((), [5.0]) == 0.0
    assert model.answer_current(table, [10.0, 100.0]) == approx(100.0 * 1 + 10.0 * 2)
    # older charges than the table answer with its last value
    assert model.answer_current(table, [7.0, 5.0, 10.0, 100.0]) == approx(100 + 20 + 15 + 21)


def test_settled_phase_of_unequal_currents_and_a_static_phase():
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 400e-6, 500e-6, 200e-12, 1e-9, 5e-12)
    expected = 5e-12 + model.mismatch_phase_s(400e-6, 500e-6, 200e-12)
    assert model.settled_phase(loop) == approx(expected, rel=1e-9)
    swapped = replace(loop, icp_up_a=500e-6, icp_dn_a=400e-6)
    assert model.settled_phase(swapped) == approx(5e-12 + model.mismatch_phase_s(500e-6, 400e-6, 200e-12),
                                                  rel=1e-9)
    errors = model.step_response(loop, 80e-12, cycles=1500)[1]
    assert model.final_error(errors) == approx(expected, rel=1e-3)


# ---------------------------------------------------------------- pump charge curve and pulse answer
def curve_loop(**changes):
    return replace(Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 2.3e-10, 1.3e-9), **changes)


def test_a_charge_curve_of_the_pulses_own_charge_leaves_the_response_alone():
    loop = curve_loop()
    points = np.array([-300e-12, -50e-12, 0.0, 50e-12, 300e-12])
    own = tuple(zip(points, 476e-6 * points))
    _, plain = model.step_response(loop, 100e-12, cycles=300)
    _, same = model.step_response(replace(loop, charge_curve=own), 100e-12, cycles=300)
    assert np.allclose(plain, same, rtol=0, atol=1e-18)


def test_charge_curve_sets_the_first_cycle_charge():
    # A filter that is all capacitance and no reset overlap: edge 1 moves by
    # K / f0 times the area of vctrl over the cycle, so doubling the first
    # pulse's charge doubles the move that its lift of vctrl gives.
    pump, error = 400e-6, 100e-12
    loop = Loop(100e6, 20, 1e-6, 40e-12, 1e-12, 80e6, pump, pump, 1e-12)
    points = np.array([-300e-12, 0.0, 300e-12])
    doubled = replace(loop, charge_curve=tuple(zip(points, 2 * pump * points)))
    _, plain = model.step_response(loop, error, cycles=2)
    _, twice = model.step_response(doubled, error, cycles=2)
    move = plain[1] - error
    assert move < 0
    assert twice[1] - error == approx(2 * move, rel=2e-2)


def test_charge_curve_moves_the_settled_phase_to_its_zero():
    loop = curve_loop()
    points = np.array([-300e-12, 0.0, 300e-12])
    shifted = replace(loop, charge_curve=tuple(zip(points, 476e-6 * (points - 7e-12))))
    assert model.settled_phase(shifted) == approx(model.settled_phase(loop) + 7e-12, rel=1e-6)
    errors = model.step_response(shifted, 80e-12, cycles=1500)[1]
    assert model.final_error(errors) == approx(model.settled_phase(shifted), rel=1e-2)


def test_pulse_answer_follows_the_first_cycle_charge():
    # With an answer g per coulomb the second cycle carries g Q, Q the first
    # pulse's charge, and its ramp of vctrl moves edge 2 by
    # K / f0 g Q T^2 / (2 C) against the same loop without it.
    g, error, pump = 2e6, 100e-12, 400e-6
    loop = Loop(100e6, 20, 1e-6, 40e-12, 1e-12, 80e6, pump, pump, pulse_answer=(g,))
    period, total = loop.period, loop.c1_f + loop.c2_f
    _, errors = model.step_response(loop, error, cycles=3)
    _, plain = model.step_response(replace(loop, pulse_answer=()), error, cycles=3)
    assert errors[1] == approx(plain[1], rel=1e-12)
    shift = -loop.gain_hz_per_v / loop.oscillator_hz * g * pump * error * period ** 2 / (2 * total)
    assert errors[2] - plain[2] == approx(shift, rel=1e-6)
    late = model.step_response(replace(loop, pulse_answer=(-g,)), error, cycles=3)[1]
    assert late[2] - plain[2] == approx(-shift, rel=1e-6)


def test_settled_phase_takes_the_held_pulse_answer_on_a_vctrl_error():
    g, vctrl = 0.1e6, 0.01
    loop = Loop(100e6, 20, 9e3, 40e-12, 1e-12, 80e6, 476e-6, 476e-6, 200e-12, 1e-9, pulse_answer=(0.0, g))
    # the loop's net charge, (C1 + C2) (0 - vctrl), answered for good
    held = g * (loop.c1_f + loop.c2_f) * vctrl * loop.period
    assert model.settled_phase(loop, vctrl) == approx(held / 476e-6, rel=1e-9)


def test_check_reads_and_refuses_a_charge_curve_and_a_pulse_answer():
    parameters = case()
    parameters["pump_pulse_answer"] = {"current_a_per_c": [1e6, -2e5]}
    parameters["pump_charge_curve"] = {"offset_s": [-1e-10, 0.0, 1e-10], "charge_c": [-8e-14, 1e-15, 7e-14]}
    checked = model.check(parameters)
    assert checked["pulse_answer"] == (1e6, -2e5)
    assert checked["charge_curve"] == ((-1e-10, -8e-14), (0.0, 1e-15), (1e-10, 7e-14))
    assert model.loops(checked)[0].pulse_answer == (1e6, -2e5)
    assert model.loops(checked)[0].charge_curve == checked["charge_curve"]
    plain = model.check(case())
    assert plain["pulse_answer"] == () and plain["charge_curve"] == ()
    for garbled in ({"current_a_per_c": []}, {"current_a_per_c": [1e6, float("nan")]}, {"current": [1e6]},
                    [1e6]):
        bad = case()
        bad["pump_pulse_answer"] = garbled
        with pytest.raises(ModelError):
            model.check(bad)
    for garbled in ({"offset_s": [0.0, 1e-10], "charge_c": [0.0, 1e-14]},
                    {"offset_s": [-1e-10, 1e-10], "charge_c": [1e-14, -1e-14]},
                    {"offset_s": [1e-10, -1e-10], "charge_c": [-1e-14, 1e-14]},
                    {"offset_s": [-1e-10, 1e-10], "charge_c": [-1e-14]},
                    {"offset_s": [-1e-10, 1e-10], "charge_c": [-1e-14, "x"]},
                    {"offset_s": [-1e-10, 1e-10]}):
        bad = case()
        bad["pump_charge_curve"] = garbled
        with pytest.raises(ModelError):
            model.check(bad)


def test_charge_curve_needs_a_reset_overlap():
    loop = curve_loop(reset_s=0.0, charge_curve=((-1e-10, -5e-14), (1e-10, 5e-14)))
    with pytest.raises(ModelError):
        model.step_response(loop, 100e-12, cycles=3)
