# ----------------------------------------------------------------------------
# test_pump.py : known-answer tests of the pump bench measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq.measure import MeasureError
from bench import pump


# ---------------------------------------------------------------- stimulus
def test_staircase_holds_then_ramps():
    text = pump.staircase([0.35, 0.45], 300e-9, start=1e-6, ramp=20e-9)
    assert text == "pwl(0 0.35 1e-06 0.35 1.3e-06 0.35 1.32e-06 0.45 1.6e-06 0.45)"


# ---------------------------------------------------------------- dump node
def held_waves(offsets, hold):
    time = np.linspace(0.0, pump.START + len(offsets) * hold, 400001)
    index = np.clip(np.floor((time - pump.START) / hold).astype(int), 0, len(offsets) - 1)
    vctrl = 0.35 + 0.1 * index
    return {"time": time, "v(vctrl)": vctrl, "v(xcp.dump)": vctrl + np.asarray(offsets)[index]}


def test_held_difference_per_level():
    waves = held_waves([2e-3, -3e-3, 0.5e-3], pump.HOLD)
    assert pump.held_difference(waves, 3, pump.HOLD) == pytest.approx([2e-3, -3e-3, 0.5e-3], abs=1e-6)
    with pytest.raises(MeasureError):
        pump.held_difference(waves, 4, pump.HOLD)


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


def test_held_states_alternate_up_then_down():
    states = pump.held_states(2, 1e-6, 1.8)
    start = pump.START
    assert states["up"] == "pwl(0 1.8 %g 1.8 %g 0 %g 0 %g 1.8 %g 1.8 %g 0 %g 0 %g 1.8)" % (
        start + 0.5e-6, start + 0.5e-6 + 0.1e-9, start + 1e-6, start + 1e-6 + 0.1e-9,
        start + 1.5e-6, start + 1.5e-6 + 0.1e-9, start + 2e-6, start + 2e-6 + 0.1e-9)
    assert states["dnb"] == states["up"]
    assert states["dn"] == states["upb"]
    assert states["dn"].startswith("pwl(0 0 ")
