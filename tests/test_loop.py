# ----------------------------------------------------------------------------
# test_loop.py : release, top-level deck and loop bench measures
# ----------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from albiq import release, toplevel
from albiq.measure import MeasureError
from bench import lock, loop, pump
from bench.behavioural import fitted

VDD = 1.8
PERIOD = 10e-9


def pulses(rises, stop, width=4.9e-9, edge=50e-12, step=5e-12):
    """0 to VDD pulses with linear edges, each rising at a time of rises."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0.0, 1.0)
        down = np.clip((time - rise - width + edge / 2) / edge, 0.0, 1.0)
        value += up - down
    return time, VDD * value


# ---------------------------------------------------------------- levels
def test_code_bits_least_significant_first():
    assert toplevel.code_bits("b", 6, 4) == [("b0", 0), ("b1", 1), ("b2", 1), ("b3", 0)]
    assert toplevel.code_bits("t", 1, 5)[0] == ("t0", 1)
    for bad in (16, -1, 2.5):
        with pytest.raises(toplevel.DeckError):
            toplevel.code_bits("b", bad, 4)


def test_static_levels_cover_every_output():
    levels = toplevel.static_levels(9, trim=3)
    assert set(levels) == set(toplevel.LOGIC_OUTPUTS)
    assert [levels["b%d" % bit] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels["t%d" % bit] for bit in range(5)] == [1, 1, 0, 0, 0]
    assert levels["div_rst"] == 1 and levels["pfd_rst"] == 1 and levels["preset"] == 0


def test_logic_lines_refuse_missing_and_unknown():
    levels = toplevel.static_levels(7)
    lines = toplevel.logic_lines(levels, VDD)
    assert any(line.split()[:2] == ["Vl_b0", "l_b0"] and line.endswith("1.8") for line in lines)
    assert any(line.split() == ["Rl_b3", "l_b3", "b3", "1000"] for line in lines)
    del levels["chop"]
    with pytest.raises(toplevel.DeckError):
        toplevel.logic_lines(levels, VDD)
    levels = toplevel.static_levels(7)
    levels["clk"] = 1
    with pytest.raises(toplevel.DeckError):
        toplevel.logic_lines(levels, VDD)


def test_placed_control_moves_the_reference_once():
    lines = toplevel.placed_control("x.dat", ["v(fb)"], VDD, 1e-9, 0.25e-9, 100e-12, 50e-9)
    text = "\n".join(lines)
    assert text.count("alter @vref[pulse]") == 1
    assert "stop when time > 5.0000e-09" in text and "stop when v(xdut.pfd_hold) < 0.9" in text
    assert "feedback_first - (1.000000000000e-10)" in text
    assert "let feedback_first = i_third + (i_third - i_first) + 2.500000000000e-10" in text
    early = "\n".join(toplevel.placed_control("x.dat", ["v(fb)"], VDD, 1e-9, 0.25e-9, -100e-12, 50e-9))
    assert "feedback_first - (-1.000000000000e-10)" in early
    matched = "\n".join(toplevel.placed_control("x.dat", ["v(fb)"], VDD, 1e-9, 0.25e-9, 0, 50e-9, True))
    assert "5 * (i_third - i_first) / 2" in matched
    assert "let stop_at = source_edge + 5.000000000000e-08" in text and "set xtrtol=7" in text
    ruled = "\n".join(toplevel.placed_control("x.dat", ["v(fb)"], VDD, 1e-9, 0.25e-9, 100e-12, None,
                                               rule=toplevel.SettleRule(flag="v(locked)")))
    assert "let stop_at = source_edge +" in ruled and "while verdict eq 0" in ruled
    assert ruled.index("alter @vref[pulse]") < ruled.index("while verdict eq 0") < ruled.index("wrdata x.dat")
    assert "let new_period = 1.000000000000e-08" in ruled


# ---------------------------------------------------------------- settling rule
def test_settle_rule_checks_thirty_pairs_each_chunk():
    lines = toplevel.SettleRule(flag="v(locked)").lines(0.9)
    text = "\n".join(lines)
    for index in range(1, 31):
        assert "meas tran edge_ref when v(ref)=0.9 rise=%d td=$&window_start" % index in text
        assert "meas tran edge_fb when v(fb)=0.9 rise=%d td=$&window_start" % index in text
    assert "rise=31" not in text
    assert text.count("let sum_old = sum_old") == 20 and text.count("let sum_new = sum_new") == 20
    assert "(checked_cycles - 29.5) * 1.000000000000e-08" in text
    assert "let checked_cycles = 130" in text and "checked_cycles ge 300" in text
    assert "abs(movement) < 1.0000e-12" in text and "v(locked)[length(time) - 1]" in text
    plain = "\n".join(toplevel.SettleRule().lines(0.9))
    assert "let flag_level = 1.8" in plain


def test_settle_rule_refuses_a_rule_that_does_not_fit():
    with pytest.raises(toplevel.DeckError):
        toplevel.SettleRule(chunk=20, window=20)
    with pytest.raises(toplevel.DeckError):
        toplevel.SettleRule(least=25)
    with pytest.raises(toplevel.DeckError):
        toplevel.SettleRule(limit=100)
    with pytest.raises(toplevel.DeckError):
        toplevel.SettleRule(tolerance=0.0)


def test_settle_movement_of_a_ramp_and_a_decay():
    cycles = np.arange(60)
    assert toplevel.settle_movement(3e-12 + 0.05e-12 * cycles) == pytest.approx(0.5e-12, abs=1e-18)
    assert toplevel.settle_movement(3e-12 - 0.2e-12 * cycles) == pytest.approx(-2e-12, abs=1e-18)
    alternating = -20e-12 + 0.3e-12 * (-1.0) ** cycles
    assert toplevel.settle_movement(alternating) == pytest.approx(0.0, abs=1e-18)
    decay = 100e-12 * np.exp(-cycles / 43.0)
    expected = np.mean(decay[-20:]) - np.mean(decay[-30:-10])
    assert toplevel.settle_movement(decay) == pytest.approx(expected, abs=1e-18)
    assert toplevel.settle_movement(decay) < 0


def test_settle_movement_refuses_short_or_garbled_records():
    with pytest.raises(MeasureError):
        toplevel.settle_movement(np.zeros(29))
    errors = np.zeros(40)
    errors[-3] = np.nan
    with pytest.raises(MeasureError):
        toplevel.settle_movement(errors)


def test_pacing_sines_are_a_third_of_a_turn_apart():
    lines = toplevel.pacing_lines("1 - V(x) / 1.8")
    sources = [line for line in lines if line.startswith("Bpace")]
    assert len(sources) == 3 and sum(line.startswith("Cpace") for line in lines) == 3
    assert all("(1 - V(x) / 1.8) * sin(%.9g * time" % (2 * np.pi * toplevel.PACE_HZ) in line for line in sources)
    assert sources[1].endswith("+ %.9g)" % (2 * np.pi / 3))


# ---------------------------------------------------------------- phase record
def test_phase_record_known_errors():
    reference = 1e-9 + np.arange(12) * PERIOD
    offsets = np.linspace(100e-12, -20e-12, 12)
    time, ref_wave = pulses(reference, 125e-9)
    _, fb_wave = pulses(reference + offsets, 125e-9)
    kept, feedback, errors = toplevel.phase_record(time, ref_wave, fb_wave, 0.5e-9, VDD / 2)
    assert kept == pytest.approx(reference, abs=1e-14)
    assert errors == pytest.approx(offsets, abs=1e-14)
    _, swapped, negative = toplevel.phase_record(time, fb_wave, ref_wave, 0.5e-9, VDD / 2)
    assert negative == pytest.approx(-offsets, abs=1e-14)


def test_phase_record_refuses_missing_and_extra_edges():
    reference = 1e-9 + np.arange(12) * PERIOD
    time, ref_wave = pulses(reference, 125e-9)
    _, missing = pulses(np.delete(reference, 5) + 50e-12, 125e-9)
    with pytest.raises(MeasureError):
        toplevel.phase_record(time, ref_wave, missing, 0.5e-9, VDD / 2)
    _, extra = pulses(np.sort(np.append(reference, reference[5] + 3e-9)) + 50e-12, 125e-9, width=1e-9)
    with pytest.raises(MeasureError):
        toplevel.phase_record(time, ref_wave, extra, 0.5e-9, VDD / 2)


# ---------------------------------------------------------------- first edge
def release_waves(release_at, first_feedback, stop=30e-9):
    reference = 1e-9 + np.arange(3) * PERIOD
    time, ref_wave = pulses(reference, stop)
    _, fb_wave = pulses([first_feedback], stop, width=4e-9)
    _, i_wave = pulses(first_feedback - 0.25e-9 - np.arange(5)[::-1] * 2e-9, stop, width=1e-9)
    hold = np.where(time < release_at, VDD, 0.0)
    return {"time": time, "v(ref)": ref_wave, "v(fb)": fb_wave, "v(i)": i_wave,
            "v(xdut.div_hold)": hold}


def test_first_edge_late_and_early():
    error, delay, period = release.first_edge(release_waves(11.3e-9, 21.14e-9), VDD / 2)
    assert error == pytest.approx(140e-12, abs=1e-13)
    assert delay == pytest.approx(0.25e-9, abs=1e-13)
    assert period == pytest.approx(0.5e-9, abs=1e-13)
    error, _, _ = release.first_edge(release_waves(11.3e-9, 20.7e-9), VDD / 2)
    assert error == pytest.approx(-300e-12, abs=1e-13)


def test_first_edge_refuses_a_missing_release():
    waves = release_waves(11.3e-9, 21.14e-9)
    waves["v(xdut.div_hold)"] = np.full(waves["time"].size, VDD)
    with pytest.raises(release.ReleaseError):
        release.first_edge(waves, VDD / 2)
    waves = release_waves(11.3e-9, 21.14e-9)
    waves["v(fb)"] = np.zeros(waves["time"].size)
    with pytest.raises(release.ReleaseError):
        release.first_edge(waves, VDD / 2)


# ---------------------------------------------------------------- frequency settling
def drifting_edges(offset, tau, stop=650e-9, period=0.5e-9, enable=2e-9):
    """Clock edges whose fractional frequency error offset decays with tau."""
    ideal = enable + np.arange(int(stop / period)) * period
    elapsed = ideal - enable
    return ideal - offset * tau * (1 - np.exp(-elapsed / tau))


def test_frequency_settling_of_a_decaying_offset():
    expected = 30e-9 * np.log(0.01 * 30e-9 / 1e-12)
    for offset in (0.01, -0.01):
        settle = release.frequency_settling(drifting_edges(offset, 30e-9), 2e-9)
        assert settle == pytest.approx(expected, abs=1e-9)
    slower = release.frequency_settling(drifting_edges(0.01, 60e-9), 2e-9)
    assert slower == pytest.approx(60e-9 * np.log(0.01 * 60e-9 / 1e-12), rel=0.03)
    assert release.frequency_settling(drifting_edges(0.0, 30e-9), 2e-9) == 0.0


def test_frequency_settling_refuses_a_run_that_ends_drifting():
    with pytest.raises(release.ReleaseError):
        release.frequency_settling(drifting_edges(0.01, 300e-9), 2e-9)
    with pytest.raises(release.ReleaseError):
        release.frequency_settling(drifting_edges(0.01, 30e-9)[:20], 2e-9)
    edges = drifting_edges(0.01, 30e-9)
    edges[100] = np.nan
    with pytest.raises(release.ReleaseError):
        release.frequency_settling(edges, 2e-9)
    with pytest.raises(release.ReleaseError):
        release.frequency_settling(edges[::-1], 2e-9)


def sawtooth(low, period=500e-12, jump=0.37):
    """First-edge error of a release path whose jump sits at jump of a period,
    falling one for one with the phase and lying in [low, low + period)."""
    def error_at(phase):
        offset = (phase / period - jump) % 1.0
        return low + period * (1.0 - offset)
    return error_at


def test_sawtooth_range_finds_the_ends():
    for low in (-260e-12, -100e-12, 40e-12):
        for jump in (0.05, 0.37, 0.62, 0.97):
            found_low, found_high, samples = release.sawtooth_range(sawtooth(low, jump=jump), 500e-12)
            assert low - 16e-12 <= found_low <= low
            assert low + 500e-12 <= found_high <= low + 500e-12 + 16e-12
            assert len(samples) <= release.PHASES + release.BISECTIONS + 1


def test_sawtooth_range_follows_a_shift_and_the_step_count():
    low, high, _ = release.sawtooth_range(sawtooth(-250e-12), 500e-12)
    later_low, later_high, _ = release.sawtooth_range(sawtooth(-150e-12), 500e-12)
    assert later_low - low == pytest.approx(100e-12, abs=1e-15)
    assert later_high - high == pytest.approx(100e-12, abs=1e-15)
    coarse = release.sawtooth_range(sawtooth(-250e-12), 500e-12, bisections=1)
    assert coarse[1] - coarse[0] > high - low + 90e-12


def test_sawtooth_range_refuses_bad_input():
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(lambda phase: 0.0, 500e-12)
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(lambda phase: float("nan"), 500e-12)
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(lambda phase: 2 * sawtooth(0.0)(phase), 500e-12)
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(lambda phase: -sawtooth(0.0)(phase), 500e-12)
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(sawtooth(0.0), 500e-12, phases=1)


def test_clocked_delay_known_answer():
    clock_rises = 1e-9 + np.arange(20) * 2e-9
    time, clock = pulses(clock_rises, 42e-9, width=1e-9)
    _, output = pulses(clock_rises[2::5] + 0.3e-9, 42e-9, width=4e-9)
    assert release.clocked_delay(time, clock, output, VDD / 2) == pytest.approx(0.3e-9, abs=1e-13)
    with pytest.raises(release.ReleaseError):
        release.clocked_delay(time, clock, np.zeros(time.size), VDD / 2)


def growing_tank(tau, final=0.8, enable=2e-9, stop=150e-9, step=10e-12):
    time = np.arange(0.0, stop, step)
    envelope = final * np.clip(1 - np.exp(-(time - enable) / tau), 0.0, None)
    swing = envelope * np.sin(2 * np.pi * 2e9 * time)
    return time, 1.1 + swing / 2, 1.1 - swing / 2


def test_start_time_tracks_the_envelope():
    time, tank_p, tank_n = growing_tank(10e-9)
    expected = 10e-9 * np.log(10)
    assert release.start_time(time, tank_p, tank_n, 2e-9) == pytest.approx(expected, abs=0.6e-9)
    time, tank_p, tank_n = growing_tank(20e-9)
    assert release.start_time(time, tank_p, tank_n, 2e-9) == pytest.approx(2 * expected, abs=0.6e-9)


def test_start_time_refuses_a_dead_tank():
    time = np.arange(0.0, 150e-9, 10e-12)
    flat = np.full(time.size, 1.1)
    with pytest.raises(release.ReleaseError):
        release.start_time(time, flat, flat, 2e-9)
    with pytest.raises(release.ReleaseError):
        release.start_time(time, flat, flat[:-1], 2e-9)


# ---------------------------------------------------------------- fitted block
TABLE = ([0.45, 0.65, 0.85, 1.05], [1.97e9, 1.985e9, 2.0e9, 2.02e9])


def test_lock_voltage_and_gain():
    assert fitted.lock_voltage(*TABLE, 2.0e9) == pytest.approx(0.85)
    assert fitted.lock_voltage(*TABLE, 2.01e9) == pytest.approx(0.95)
    assert fitted.local_gain(*TABLE, 0.9) == pytest.approx(100e6)
    assert fitted.local_gain(*TABLE, 0.5) == pytest.approx(75e6)
    with pytest.raises(fitted.FitError):
        fitted.lock_voltage(*TABLE, 2.1e9)
    with pytest.raises(fitted.FitError):
        fitted.lock_voltage(TABLE[0], TABLE[1][::-1], 2.0e9)
    with pytest.raises(fitted.FitError):
        fitted.lock_voltage(TABLE[0][:1], TABLE[1][:1], 2.0e9)


def test_start_phase_places_the_edge():
    phase = fitted.start_phase(11e-9, 2.0e9, 1e-9)
    assert 0 <= phase < fitted.RATIO
    count = (phase + 2.0e9 * 11e-9 - 1e-9 * 2.0e9) / fitted.RATIO
    assert count - np.floor(count) == pytest.approx(fitted.FB_RAMP / 2, abs=1e-9)
    with pytest.raises(fitted.FitError):
        fitted.start_phase(1e-9, 2.0e9, 2e-9)


def printed_values(tmp_path, deck, names):
    """Run a deck in ngspice and read the values it prints as 'name = value'."""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            values[parts[0]] = float(parts[2])
    assert sorted(values) == sorted(names), result.stdout + result.stderr
    return values


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_fitted_block_divides_by_twenty(tmp_path):
    block = fitted.subcircuit("tt", TABLE[0], TABLE[1], 1e-9, 1e-12)
    phase = fitted.start_phase(11e-9, 2.0e9, 1e-9)
    deck = "\n".join([
        "* fitted block alone",
        block,
        "Vdd vdd 0 1.8",
        "Vctrl vctrl 0 0.85",
        "Xfit vctrl fb vdd 0 bfitted",
        ".ic v(xfit.phase)=%.9f" % phase,
        ".tran 10p 52n 0 10p",
        ".control",
        "run",
        "meas tran first when v(fb)=0.9 rise=2",
        "meas tran last when v(fb)=0.9 rise=5",
        "print first last",
        ".endc",
        ".end",
    ])
    values = printed_values(tmp_path, deck, ("first", "last"))
    assert values["first"] == pytest.approx(11e-9, abs=0.5e-12)
    assert (values["last"] - values["first"]) / 3 == pytest.approx(10e-9, abs=0.5e-12)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_fitted_block_lags_a_vctrl_step(tmp_path):
    # 0.1 V up at 100 MHz/V: half the 10 MHz step through a 20 ns lag leaves
    # 0.5 * 10 MHz * 20 ns = 0.1 cycle behind the block without the lag.
    phases = {}
    for label, control in (("plain", None), ("lagged", (0.5, 20e-9))):
        block = fitted.subcircuit("tt", TABLE[0], TABLE[1], 1e-9, 1e-12, control)
        deck = "\n".join([
            "* fitted block, vctrl step",
            block,
            "Vdd vdd 0 1.8",
            "Vctrl vctrl 0 pwl(0 0.85 10n 0.85 10.1n 0.95)",
            "Xfit vctrl fb vdd 0 bfitted",
            ".ic v(xfit.phase)=0",
            ".tran 10p 300n 0 10p",
            ".control",
            "run",
            "meas tran end find v(xfit.phase) at=300n",
            "print end",
            ".endc",
            ".end",
        ])
        phases[label] = printed_values(tmp_path, deck, ("end",))["end"]
    assert phases["plain"] - phases["lagged"] == pytest.approx(0.1, abs=0.002)


def test_subcircuit_refuses_a_bad_fit():
    with pytest.raises(fitted.FitError):
        fitted.subcircuit("tt", TABLE[0], TABLE[1], -1e-9, 1e-12)
    with pytest.raises(fitted.FitError):
        fitted.subcircuit("tt", TABLE[0], TABLE[1], 1e-9, 0.0)
    with pytest.raises(fitted.FitError):
        fitted.subcircuit("tt", TABLE[0], [2.0e9, 1.99e9, 2.0e9, 2.02e9], 1e-9, 1e-12)
    with pytest.raises(fitted.FitError):
        fitted.subcircuit("tt", TABLE[0], TABLE[1], 1e-9, 1e-12, (0.0, 20e-9))
    with pytest.raises(fitted.FitError):
        fitted.subcircuit("tt", TABLE[0], TABLE[1], 1e-9, 1e-12, (0.7, -1e-9))


# ---------------------------------------------------------------- loop bench
def test_rising_stretch_keeps_the_monotonic_part():
    vctrl = [0.35, 0.45, 0.55, 0.65, 0.75, 0.85]
    frequency = [1.99e9, 1.98e9, 1.99e9, 2.0e9, 2.01e9, 2.005e9]
    kept_v, kept_f = loop.rising_stretch(vctrl, frequency, 2.0e9)
    assert list(kept_v) == [0.45, 0.55, 0.65, 0.75]
    assert list(kept_f) == [1.98e9, 1.99e9, 2.0e9, 2.01e9]
    with pytest.raises(loop.LoopError):
        loop.rising_stretch(vctrl, frequency, 2.1e9)


def test_correction_sign_both_ways():
    assert loop.correction([100e-12] + [80e-12] * 9 + [40e-12]) == pytest.approx(60e-12)
    assert loop.correction([-100e-12] + [-80e-12] * 9 + [-30e-12]) == pytest.approx(70e-12)
    assert loop.correction([100e-12] + [0.0] * 9 + [130e-12]) == pytest.approx(-30e-12)
    assert loop.correction([-100e-12] + [0.0] * 9 + [-130e-12]) == pytest.approx(-30e-12)
    with pytest.raises(loop.LoopError):
        loop.correction([100e-12] * 5)
    with pytest.raises(loop.LoopError):
        loop.correction([0.0] * 11)


def test_cycles_per_feedback_counts_clock_edges():
    clock = np.arange(0, 400) * 0.5e-9 + 0.1e-9
    feedback = np.arange(0, 11) * 10e-9 + 0.3e-9
    assert loop.cycles_per_feedback(clock, feedback) == pytest.approx(20.0)
    assert loop.cycles_per_feedback(clock[::2], feedback) == pytest.approx(10.0)
    assert loop.cycles_per_feedback(np.delete(clock, 50), feedback) == pytest.approx(19.9)
    with pytest.raises(loop.LoopError):
        loop.cycles_per_feedback(clock, feedback[:1])


def test_worst_ratio_both_orders():
    assert loop.worst_ratio([20.0, 19.9]) == pytest.approx(19.9)
    assert loop.worst_ratio([19.9, 20.0]) == pytest.approx(19.9)
    assert loop.worst_ratio([20.05, 19.99]) == pytest.approx(20.05)
    with pytest.raises(loop.LoopError):
        loop.worst_ratio([])


def test_edge_delay_takes_the_launch_before():
    launch = np.arange(10) * 1e-9
    assert loop.edge_delay(launch, launch[1:] + 0.3e-9) == pytest.approx(0.3e-9)
    assert loop.edge_delay(launch, launch[::2] + 0.7e-9) == pytest.approx(0.7e-9)
    with pytest.raises(loop.LoopError):
        loop.edge_delay(launch + 5e-9, launch[:2])


def test_buffer_delay_from_the_unmoved_source():
    edges = loop.SOURCE_DELAY + np.arange(2) * PERIOD + 50e-12 + 0.22e-9
    assert loop.buffer_delay(edges) == pytest.approx(0.22e-9, abs=1e-15)
    with pytest.raises(loop.LoopError):
        loop.buffer_delay([])
    with pytest.raises(loop.LoopError):
        loop.buffer_delay(edges - 0.5e-9)


def test_percent_error_model_against_run():
    assert loop.percent_error(120.0, 100.0) == pytest.approx(20.0)
    assert loop.percent_error(100.0, 120.0) == pytest.approx(-16.6667, abs=1e-3)
    with pytest.raises(loop.LoopError):
        loop.percent_error(1.0, 0.0)
    with pytest.raises(loop.LoopError):
        loop.percent_error(np.nan, 1.0)


# ---------------------------------------------------------------- lock bench
def lock_waves(offsets, current=-6e-3, vctrl=0.8, released=26.3e-9, flag_at=0.9e-6, clock_ppm=500.0):
    """A whole-loop record: reference every 10 ns from 31.3 ns, feedback
    offsets from it, the logic's flag rising at flag_at and a tank 2 GHz off
    by clock_ppm ahead of the first edge pair."""
    reference = 31.3e-9 + np.arange(offsets.size) * PERIOD
    stop = reference[-1] + 6e-9
    time, ref_wave = pulses(reference, stop, step=10e-12)
    _, fb_wave = pulses(reference + offsets, stop, step=10e-12)
    clock_period = 0.5e-9 / (1 + clock_ppm * 1e-6)
    clock_rises = reference[0] - 0.1e-9 - np.arange(60)[::-1] * clock_period
    # steps of the slow pre-release stretch, which the window must leave out
    clock_rises[:40] -= np.linspace(0.3e-9, 0.0, 40)
    _, clock = pulses(clock_rises, stop, width=clock_period / 2, edge=20e-12, step=10e-12)
    return {"time": time, "v(ref)": ref_wave, "v(fb)": fb_wave,
            "v(tank_p)": clock, "v(tank_n)": np.full(time.size, VDD / 2),
            "v(xdut.vctrl)": np.full(time.size, vctrl),
            "v(xdut.pfd_hold)": np.where(time < released, VDD, 0.0),
            "v(xdut.div_hold)": np.where(time < released - 5e-9, VDD, 0.0),
            "v(locked)": np.where(time < flag_at, 0.0, VDD),
            "i(vdd)": np.full(time.size, current)}


def settled_offsets(count=151, slope=0.05e-12):
    cycles = np.arange(count)
    return -20e-12 + 120e-12 * np.exp(-cycles / 15.0) + 0.3e-12 * (-1.0) ** cycles + slope * cycles


def test_lock_figures_known_answer():
    offsets = settled_offsets()
    _, _, errors, figures = lock.settled_figures(lock_waves(offsets), VDD)
    assert errors == pytest.approx(offsets, abs=2e-14)
    assert figures["start_error_ps"] == pytest.approx(offsets[0] * 1e12, abs=0.02)
    assert figures["start_freq_error_ppm"] == pytest.approx(500.0, abs=5.0)
    assert figures["wander_ps"] == pytest.approx(np.ptp(offsets[-20:]) * 1e12, abs=0.03)
    assert figures["static_phase_ps"] == pytest.approx(np.mean(offsets[-20:]) * 1e12, abs=0.02)
    assert figures["settle_movement_ps"] == pytest.approx(0.5, abs=0.02)
    assert figures["freq_error_ppm"] == pytest.approx(-5.0, abs=0.2)
    assert figures["power_mw"] == pytest.approx(10.8, abs=1e-6)
    assert figures["vctrl_start_v"] == pytest.approx(0.8) and figures["vctrl_end_v"] == pytest.approx(0.8)
    assert figures["lock_detect"] == 1 and figures["run_cycles"] == 150
    assert figures["flag_ns"] == pytest.approx(900 - 26.3, abs=0.02)


def test_lock_figures_report_a_missing_flag_and_a_slow_clock():
    waves = lock_waves(settled_offsets(slope=-0.05e-12), flag_at=9.0, clock_ppm=-300.0)
    _, _, _, figures = lock.settled_figures(waves, VDD)
    assert figures["lock_detect"] == 0 and "flag_ns" not in figures
    assert figures["freq_error_ppm"] == pytest.approx(5.0, abs=0.2)
    assert figures["start_freq_error_ppm"] == pytest.approx(-300.0, abs=5.0)


def test_lock_figures_refuse_unsettled_short_or_unreleased_records():
    with pytest.raises(lock.LockError):
        lock.settled_figures(lock_waves(settled_offsets(slope=0.2e-12)), VDD)
    with pytest.raises(lock.LockError):
        lock.settled_figures(lock_waves(settled_offsets(count=100)), VDD)
    waves = lock_waves(settled_offsets())
    waves["v(xdut.pfd_hold)"] = np.full(waves["time"].size, VDD)
    with pytest.raises(lock.LockError):
        lock.settled_figures(waves, VDD)


def test_start_frequency_refuses_a_stopped_clock():
    waves = lock_waves(settled_offsets())
    with pytest.raises(lock.LockError):
        lock.start_frequency_ppm(waves["time"], np.zeros(waves["time"].size), 22.3e-9, 31.3e-9, 0.0)


def test_flag_at_edges():
    time = np.linspace(0, 10e-9, 101)
    flag = np.where(time < 5e-9, 0.0, VDD)
    assert list(lock.flag_at_edges(time, flag, [1e-9, 4.9e-9, 5.2e-9, 9e-9], VDD / 2)) == [0, 0, 1, 1]


# ---------------------------------------------------------------- co-simulated logic
def fake_logic():
    outputs = (["run", "bias_en", "vco_en", "cp_en", "preset", "pfd_rst", "div_rst"]
               + ["b%d" % bit for bit in range(3, -1, -1)]
               + ["t%d" % bit for bit in range(4, -1, -1)]
               + ["k%d" % bit for bit in range(4, -1, -1)]
               + ["mon_en", "chop", "strobe", "locked"]
               + ["prdata%d" % bit for bit in range(7, -1, -1)])

    def cosim_block(library, vdd):
        return "\n".join([".model albiq_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p)",
                          "Aalbiq_ctrl [a_d] [%s] albiq_logic" % " ".join(n + "_d" for n in outputs),
                          "Aalbiq_out [%s]" % " ".join(n + "_d" for n in outputs),
                          "+ [%s] albiq_dac" % " ".join(outputs)])

    return type("Logic", (), {"COSIM_OUTPUTS": outputs, "cosim_block": staticmethod(cosim_block)})


def bridge_nodes(lines, instance):
    line = lines[lines.index(next(line for line in lines if line.startswith(instance + " "))) + 1]
    return line.strip("+ ").split("]")[0].strip("[").split()


def test_cosim_lines_take_ip_pins_through_resistors():
    lines = lock.cosim_lines(fake_logic(), "lib.so", VDD)
    nodes = bridge_nodes(lines, "Aalbiq_out")
    assert nodes[:5] == ["l_run", "l_bias_en", "l_vco_en", "l_cp_en", "l_preset"]
    assert "locked" in nodes and "l_locked" not in nodes and "l_div_rst" not in nodes
    assert bridge_nodes(lines, "Aalbiq_held") == ["l_pfd_rst", "l_div_rst"]
    assert any(line.split() == ["Rl_div_rst", "l_div_rst", "div_rst", "1000"] for line in lines)
    assert sum(line.startswith("Rl_") for line in lines) == len(toplevel.LOGIC_OUTPUTS)
    assert ".model albiq_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0 t_rise=100p)" in lines
    assert ".model albiq_dac_held dac_bridge(out_low=0 out_high=1.8 out_undef=1.8 t_rise=100p)" in lines


def test_cosim_lines_refuse_another_interface():
    logic = fake_logic()
    logic.COSIM_OUTPUTS = [name for name in logic.COSIM_OUTPUTS if name != "chop"]
    with pytest.raises(lock.LockError):
        lock.cosim_lines(logic, "lib.so", VDD)
    logic = fake_logic()
    logic.cosim_block = staticmethod(lambda library, vdd: "Aalbiq_out [x_d]\n+ [x] albiq_dac")
    with pytest.raises(lock.LockError):
        lock.cosim_lines(logic, "lib.so", VDD)


def test_tuning_table_adds_points_beside_the_lock_voltage(monkeypatch):
    asked = []

    def frequency(code, vctrl, name):
        asked.append(round(vctrl, 4))
        return 1.96e9 + 80e6 * (vctrl - 0.35) - 40e6 * max(0.0, vctrl - 1.1)

    monkeypatch.setattr(loop.oscillator, "frequency", frequency)
    vctrl, table = loop.tuning_table(7)
    lock_voltage = 0.35 + 40e6 / 80e6
    assert round(lock_voltage - loop.LOCAL_STEP, 4) in asked
    assert round(lock_voltage + loop.LOCAL_STEP, 4) in asked
    assert fitted.lock_voltage(vctrl, table, 2.0e9) == pytest.approx(lock_voltage)
    assert np.all(np.diff(table) > 0)


def test_divider_latency_sums_the_chain():
    period = 0.5e-9
    clock_falls = 0.3e-9 + np.arange(120) * period
    ring = clock_falls[3::4] + 0.2e-9
    buffer = ring + 0.1e-9
    feedback = buffer[4::5] + 0.3e-9
    stop = 62e-9
    time, clk = pulses(clock_falls - period / 2, stop, width=period / 2, edge=20e-12, step=2e-12)
    _, ri = pulses(ring, stop, width=1e-9, edge=20e-12, step=2e-12)
    _, i = pulses(buffer, stop, width=1e-9, edge=20e-12, step=2e-12)
    _, fb = pulses(feedback, stop, width=4e-9, edge=20e-12, step=2e-12)
    waves = {"time": time, "v(xdut.clk)": clk, "v(xdut.ri)": ri, "v(i)": i, "v(fb)": fb}
    assert loop.divider_latency(waves, VDD / 2, 1e-9) == pytest.approx(0.6e-9, abs=1e-12)


def chain_waves():
    period = 0.5e-9
    clock_falls = 0.3e-9 + np.arange(120) * period
    ring = clock_falls[3::4] + 0.2e-9
    buffer = ring + 0.1e-9
    feedback = buffer[4::5] + 0.3e-9
    stop = 62e-9
    time, clk = pulses(clock_falls - period / 2, stop, width=period / 2, edge=20e-12, step=2e-12)
    _, ri = pulses(ring, stop, width=1e-9, edge=20e-12, step=2e-12)
    _, i = pulses(buffer, stop, width=1e-9, edge=20e-12, step=2e-12)
    _, fb = pulses(feedback, stop, width=4e-9, edge=20e-12, step=2e-12)
    _, dn = pulses(feedback + 80e-12, stop, width=0.3e-9, edge=20e-12, step=2e-12)
    tank = -np.sin(2 * np.pi * (time - (clock_falls[0] - 50e-12)) / period)
    return {"time": time, "v(xdut.clk)": clk, "v(xdut.ri)": ri, "v(i)": i, "v(fb)": fb,
            "v(xdut.dn)": dn, "v(tank_p)": 1.1 + tank / 2, "v(tank_n)": 1.1 - tank / 2}


def test_lock_latency_from_tank_to_dn():
    divider, pfd = lock.loop_latency(chain_waves(), VDD / 2, 1e-9)
    assert divider == pytest.approx(0.65e-9, abs=2e-12)
    assert pfd == pytest.approx(80e-12, abs=1e-12)


def test_reset_overlap_known_answer():
    references = 11e-9 + np.arange(4) * PERIOD
    stop = 55e-9
    time, up = pulses(references, stop, width=0.3e-9, edge=20e-12, step=2e-12)
    _, down = pulses(references + 50e-12, stop, width=0.25e-9, edge=20e-12, step=2e-12)
    waves = {"time": time, "v(xdut.up)": up, "v(xdut.dn)": down}
    assert loop.reset_overlap(waves, references, references + 50e-12, VDD / 2) == pytest.approx(0.25e-9, abs=1e-12)
    _, late = pulses(references + 0.5e-9, stop, width=0.25e-9, edge=20e-12, step=2e-12)
    waves["v(xdut.dn)"] = late
    with pytest.raises((loop.LoopError, ValueError)):
        loop.reset_overlap(waves, references, references + 0.5e-9, VDD / 2)


def test_settled_record_holds_the_rule():
    cycles = np.arange(140)
    assert loop.settled_record(-10e-12 + 0.05e-12 * cycles) == pytest.approx(0.5e-12, abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.settled_record(-10e-12 + 0.2e-12 * cycles)
    with pytest.raises(loop.LoopError):
        loop.settled_record(np.zeros(100))


def test_table_points_nearest_the_lock_voltage():
    vctrl = np.array([0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.8554, 0.9054, 0.95, 1.05, 1.15])
    frequency = 1.95e9 + 60e6 * (vctrl - 0.35) + 20e6 * (vctrl - 0.35) ** 2
    levels = np.linspace(0.25, 1.45, 13)
    up = 480e-6 + 10e-6 * (levels - 0.85)
    down = 470e-6 - 10e-6 * (levels - 0.85)
    points = loop.table_points(vctrl, frequency, 0.8804, 1.9e-12, levels, up, down)
    middles = [point["vctrl_v"] for point in points]
    assert middles == pytest.approx([0.8, 0.8527, 0.8804, 0.9277, 1.0])
    assert points[2]["gain_hz_per_v"] == pytest.approx((frequency[7] - frequency[6]) / 0.05)
    assert points[0]["icp_up_a"] == pytest.approx(480e-6 - 0.5e-6)
    assert points[0]["icp_dn_a"] == pytest.approx(470e-6 + 0.5e-6)
    assert all(point["c2_f"] == 1.9e-12 for point in points)
    with pytest.raises(loop.LoopError):
        loop.table_points(vctrl, frequency, 1.12, 1.9e-12, levels, up, down)
    with pytest.raises(loop.LoopError):
        loop.table_points(vctrl[:5], frequency[:5], 0.6, 1.9e-12, levels, up, down)


def checked_parameters():
    from albiq import model
    import json
    case = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "model_parameters.json").read_text())
    return model, model.check(case)


def test_model_comparison_takes_the_start_frequency_as_a_vctrl_error():
    model, parameters = checked_parameters()
    voltages = [point["vctrl_v"] for point in parameters["operating_points"]]
    vctrl = 0.5 * (voltages[1] + voltages[2])
    loop_ = model.loop_at(parameters, vctrl)
    ppm = 700.0
    vctrl_error = ppm * 1e-6 * loop_.oscillator_hz / loop_.gain_hz_per_v
    _, errors = model.step_response(loop_, 100e-12, vctrl_error, 150)
    figures = loop.model_comparison(parameters, errors, vctrl, ppm)
    assert figures["model_vctrl_error_mv"] == pytest.approx(vctrl_error * 1e3)
    assert figures["model_vctrl_error_mv"] > 0
    assert figures["settling_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_error_pct"] == pytest.approx(0.0, abs=1e-4)
    wrong = loop.model_comparison(parameters, errors, vctrl, -ppm)
    assert abs(wrong["overshoot_error_pct"]) > 20 or abs(wrong["settling_error_pct"]) > 20


def test_model_comparison_starts_the_model_as_far_from_its_settled_phase():
    from dataclasses import replace

    model, parameters = checked_parameters()
    voltages = [point["vctrl_v"] for point in parameters["operating_points"]]
    vctrl = 0.5 * (voltages[1] + voltages[2])
    loop_ = model.loop_at(parameters, vctrl)
    offset = 16e-12
    run = replace(loop_, static_s=loop_.static_s + offset)
    _, errors = model.step_response(run, 100e-12, 0.0, 150)
    figures = loop.model_comparison(parameters, errors, vctrl)
    settled = model.final_error(errors)
    assert figures["model_start_ps"] == pytest.approx((100e-12 - offset) * 1e12, rel=1e-6)
    assert figures["model_settled_phase_ps"] == pytest.approx((settled - offset) * 1e12, rel=1e-6)
    assert figures["settling_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overshoot_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_report_model_leaves_out_an_unsettled_run(capsys):
    from albiq.model import ModelError

    def unsettled(*arguments):
        raise ModelError("error still leaves the 1e-11 s band in the last 10 edges")

    loop.report_model(unsettled, [1.0])
    out = capsys.readouterr().out
    assert "not printed" in out and "settling_error_pct =" not in out

    def broken(*arguments):
        raise loop.LoopError("settling run never settled")

    with pytest.raises(loop.LoopError):
        loop.report_model(broken, [1.0])


def test_start_vctrl_error_against_the_settled_window():
    reference = PERIOD * np.arange(41)
    time = np.linspace(0.0, reference[-1], 4001)
    vctrl = 0.75 + 2e-3 * np.exp(-time / 50e-9) - 0.85e-3 * (time > 0)
    waves = {"time": time, "v(vctrl)": vctrl}
    error = loop.start_vctrl_error(waves, reference, window=20)
    assert error == pytest.approx(0.75 + 2e-3 - (0.75 - 0.85e-3), abs=2e-5)
    falling = {"time": time, "v(vctrl)": 0.75 - 1e-3 * (time > 0)}
    assert loop.start_vctrl_error(falling, reference, window=20) == pytest.approx(1e-3, abs=1e-6)
    with pytest.raises(loop.LoopError):
        loop.start_vctrl_error(waves, reference[:10], window=20)


# ---------------------------------------------------------------- pump's answer
def test_stand_in_holds_the_load_and_the_feedback_edges():
    rises = np.array([11.05e-9, 21.08e-9])
    text = loop.stand_in(1.6e-12, rises, VDD)
    lines = text.splitlines()
    assert lines[0] == ".subckt bfitted vctrl fb vdd vss" and lines[-1] == ".ends bfitted"
    assert any(line.startswith("Cvaractor vctrl vss 1.6e-12") for line in lines)
    source = next(line for line in lines if line.startswith("Vfb fb vss pwl("))
    values = [float(value) for value in source[source.index("(") + 1:source.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    # each edge is centred on its rise time
    for rise in rises:
        start = times.index(pytest.approx(rise - loop.FB_EDGE / 2, abs=1e-15))
        assert levels[start] == 0 and levels[start + 1] == VDD
        assert times[start + 1] - times[start] == pytest.approx(loop.FB_EDGE, abs=1e-15)


def test_pulse_train_is_the_model_path_from_its_own_settled_phase():
    model, parameters = checked_parameters()
    voltages = [point["vctrl_v"] for point in parameters["operating_points"]]
    vctrl = 0.5 * (voltages[1] + voltages[2])
    offsets = loop.pulse_train(parameters, vctrl, 100e-12, 40)
    assert offsets.size == 40
    assert offsets[0] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert 0 < offsets[1] < offsets[0]
    loop_ = model.loop_at(parameters, vctrl)
    _, errors = model.step_response(loop_, model.settled_phase(loop_) - 50e-12, 0.0, 40)
    early = loop.pulse_train(parameters, vctrl, -50e-12, 40)
    assert early == pytest.approx(errors - model.settled_phase(loop_), rel=1e-9, abs=1e-18)
    # an answer in the parameters is left out of the path
    answered = model.Parameters(dict(parameters, pulse_answer=(5e6,)))
    assert loop.pulse_train(answered, vctrl, -50e-12, 40) == pytest.approx(early, rel=1e-12, abs=0)


def test_curve_gain_is_the_odd_part_about_the_zero():
    points = np.array([-200e-12, 0.0, 10e-12, 200e-12])
    charges = np.array([-0.7e-3 * 210e-12, -0.7e-3 * 10e-12, 0.0, 0.9e-3 * 190e-12])
    assert loop.curve_gain((points, charges), 50e-12) == pytest.approx(0.8e-3, rel=1e-9, abs=0)
    with pytest.raises(pump.PumpError):
        loop.curve_gain((points, charges), 250e-12)
