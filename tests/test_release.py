# ----------------------------------------------------------------------------
# test_release.py : later releases of one first-edge session
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import release, toplevel

VDD = 1.8
LEVEL = VDD / 2
STEP = 5e-12


def square(time, rises, width, edge=40e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + edge / 2) / edge, 0.0, 1.0)
        value -= np.clip((time - rise - width + edge / 2) / edge, 0.0, 1.0)
    return VDD * value


def trial_waves(release_at, reference_at, first_i, clock_start=0.13e-9, clock_period=0.5e-9, stop=30e-9,
                held_from=None):
    """One later release: div_hold set from held_from, falling at release_at."""
    time = np.arange(0.0, stop, STEP)
    clock = clock_start + np.arange(int(stop / clock_period) + 1) * clock_period
    held_from = release_at - 3e-9 if held_from is None else held_from
    hold = np.where((time >= held_from) & (time < release_at), VDD, 0.0)
    held_high = square(time, [-1e-9], first_i - 0.6e-9 + 1e-9)
    return {"time": time,
            "v(ref)": square(time, [reference_at - 10e-9, reference_at], 4.9e-9),
            "v(i)": held_high + square(time, first_i + np.arange(3) * 2e-9, 1e-9),
            "v(fb)": np.full(time.size, VDD),
            "v(xdut.div_hold)": hold,
            "v(xdut.clk)": square(time, clock, clock_period / 2)}


# ---------------------------------------------------------------- edges of a release
def test_release_edges_reads_the_release_its_reference_and_the_first_i_edge():
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9)
    released, near, first = release.release_edges(waves, LEVEL, 21e-9)
    assert released == pytest.approx(21.7e-9, abs=STEP)
    assert near == pytest.approx(22.45e-9, abs=1e-13)
    assert first == pytest.approx(24.1e-9, abs=1e-13)
    # a reference edge ahead of the release is taken as well, a period back is not
    _, near, _ = release.release_edges(trial_waves(21.7e-9, 21.0e-9, 24.1e-9), LEVEL, 20.5e-9)
    assert near == pytest.approx(21.0e-9, abs=1e-13)


def test_release_edges_refuses_a_stale_or_missing_release():
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9, held_from=21.5e-9)
    with pytest.raises(release.ReleaseError):
        release.release_edges(waves, LEVEL, 21e-9)
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9)
    waves["v(xdut.div_hold)"] = np.where(waves["time"] > 18e-9, VDD, 0.0)
    with pytest.raises(release.ReleaseError):
        release.release_edges(waves, LEVEL, 21e-9)
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9)
    waves["v(ref)"] = np.zeros(waves["time"].size)
    with pytest.raises(release.ReleaseError):
        release.release_edges(waves, LEVEL, 21e-9)
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9)
    waves["v(i)"] = np.full(waves["time"].size, VDD)
    with pytest.raises(release.ReleaseError):
        release.release_edges(waves, LEVEL, 21e-9)


def test_clock_phase_and_period():
    waves = trial_waves(21.7e-9, 22.45e-9, 24.1e-9, clock_start=0.13e-9, clock_period=0.502e-9)
    since, period = release.clock_phase(waves, LEVEL, 11.0e-9)
    rises = 0.13e-9 + np.arange(40) * 0.502e-9
    assert since == pytest.approx(11.0e-9 - rises[rises <= 11.0e-9][-1], abs=1e-13)
    assert period == pytest.approx(0.502e-9, abs=1e-14)
    with pytest.raises(release.ReleaseError):
        release.clock_phase(waves, LEVEL, 2e-9)


# ---------------------------------------------------------------- schedule
def test_release_schedule_lands_on_the_phase_after_the_settling_times():
    period = 0.5007e-9
    for target in (0.045e-9, 0.3e-9, 0.55e-9, 0.9e-9):
        reset, fall, edge = release.release_schedule(24.0e-9, 23.9e-9, period, target)
        assert reset == pytest.approx(24.0e-9 + release.TRIAL_GAP)
        assert fall - reset == pytest.approx(2 * toplevel.LOGIC_EDGE + release.TRIAL_RESET + release.TRIAL_HIGH)
        least = fall + toplevel.REFERENCE_EDGE + release.TRIAL_LOW
        assert least <= edge < least + period
        assert ((edge - 23.9e-9 - target) / period) == pytest.approx(round((edge - 23.9e-9 - target) / period),
                                                                       abs=1e-6)
    with pytest.raises(release.ReleaseError):
        release.release_schedule(24.0e-9, 23.9e-9, 0.0, 0.1e-9)


# ---------------------------------------------------------------- repeat at the wrap
def sawtooth(low, period, jump):
    def error_at(phase):
        offset = (phase / period - jump) % 1.0
        return low + period * (1.0 - offset)
    return error_at


def counted(function):
    calls = []

    def error_at(phase):
        calls.append(phase)
        return function(phase)
    return error_at, calls


def test_sawtooth_range_reads_the_wrap_from_phase_zero():
    own = 500.75e-12
    for jump in (0.2, 0.6, 0.9):
        plain, plain_calls = counted(sawtooth(-240e-12, own, jump))
        again, again_calls = counted(sawtooth(-240e-12, own, jump))
        expected = release.sawtooth_range(plain, 500e-12)
        found = release.sawtooth_range(again, 500e-12, repeat=own)
        assert found[0] == pytest.approx(expected[0], abs=1e-16)
        assert found[1] == pytest.approx(expected[1], abs=1e-16)
        assert 500e-12 not in again_calls
        if 500e-12 in plain_calls:
            assert found[2][500e-12] == pytest.approx(sawtooth(-240e-12, own, jump)(500e-12), abs=1e-16)
            assert len(again_calls) == len(plain_calls) - 1
        else:
            assert again_calls == plain_calls
    # a jump in the last grid step reaches the wrap, one in the first does not
    assert 500e-12 in release.sawtooth_range(sawtooth(-240e-12, own, 0.9), 500e-12)[2]
    assert 500e-12 not in release.sawtooth_range(sawtooth(-240e-12, own, 0.2), 500e-12)[2]


def test_sawtooth_range_refuses_a_period_far_from_the_nominal():
    with pytest.raises(release.ReleaseError):
        release.sawtooth_range(sawtooth(-240e-12, 500e-12, 0.3), 500e-12, repeat=600e-12)


# ---------------------------------------------------------------- first release
def first_release_waves(feedback_at, release_at=11.15e-9, first_i=11.6e-9, clock_period=0.5e-9, stop=40e-9):
    """A fresh start: reference from 1 ns, released by its second edge."""
    time = np.arange(0.0, stop, STEP)
    clock = 0.13e-9 + np.arange(int(stop / clock_period) + 1) * clock_period
    held_high = square(time, [-1e-9], first_i - 0.6e-9 + 1e-9)
    feedback = [] if feedback_at is None else [feedback_at]
    return {"time": time,
            "v(ref)": square(time, 1e-9 + np.arange(4) * 10e-9, 4.9e-9),
            "v(i)": held_high + square(time, first_i + np.arange(15) * 2e-9, 1e-9),
            "v(fb)": square(time, feedback, 4e-9),
            "v(xdut.div_hold)": np.where(time < release_at, VDD, 0.0),
            "v(xdut.clk)": square(time, clock, clock_period / 2)}


class ScriptedSession:
    """Stands in for an ngspice session over fixed waves, stopping where asked."""

    def __init__(self, waves):
        self.full = waves
        self.end = 0
        self.stops = []
        self.closed = False

    def advance(self, *conditions):
        time = self.full["time"]
        held = np.zeros(time.size, dtype=bool)
        for condition in conditions:
            name, value = [word.strip() for word in condition.split(">")]
            series = time if name == "time" else self.full[name]
            held |= series > float(value)
        later = np.nonzero(held & (np.arange(time.size) > self.end))[0]
        self.end = int(later[0]) if later.size else time.size - 1
        self.stops.append(float(time[self.end]))

    def waves(self):
        return {name: values[:self.end + 1] for name, values in self.full.items()}

    def close(self):
        self.closed = True


@pytest.fixture
def scripted(monkeypatch):
    sessions = []

    def start(waves):
        def session(*args, **kwargs):
            sessions.append(ScriptedSession(waves))
            return sessions[-1]
        monkeypatch.setattr(release.spice, "Session", session)
        return sessions

    monkeypatch.setattr(release.spice, "corner", lambda: {"vdd": VDD})
    monkeypatch.setattr(release, "first_edge_body", lambda *args: "")
    monkeypatch.setattr(release, "toplevel_includes", lambda: [])
    return start


def test_first_release_runs_on_to_a_late_feedback_edge(scripted):
    sessions = scripted(first_release_waves(21.3e-9))
    edges = release.FirstEdges(0, 0.9)
    assert edges.error == pytest.approx(0.3e-9, abs=1e-13)
    assert edges.offset == pytest.approx(0.3e-9 - 0.6e-9, abs=1e-13)
    assert edges.period == pytest.approx(0.5e-9, abs=1e-14)
    assert edges(0.0) == edges.error
    # stopped just past the feedback edge, well ahead of EDGE_STOP
    assert 21.3e-9 < sessions[0].stops[-1] < 21.4e-9
    assert len(sessions[0].stops) == 3


def test_first_release_takes_an_early_feedback_edge_without_running_on(scripted):
    sessions = scripted(first_release_waves(20.8e-9))
    edges = release.FirstEdges(0, 0.9)
    assert edges.error == pytest.approx(-0.2e-9, abs=1e-13)
    assert edges.offset == pytest.approx(-0.2e-9 - 0.6e-9, abs=1e-13)
    assert len(sessions[0].stops) == 2
    assert sessions[0].stops[-1] < 21.3e-9


def test_first_release_without_a_feedback_edge_fails_and_closes(scripted):
    sessions = scripted(first_release_waves(None))
    with pytest.raises(release.ReleaseError):
        release.FirstEdges(0, 0.9)
    assert sessions[0].stops[-1] == pytest.approx(release.EDGE_STOP, abs=2 * STEP)
    assert sessions[0].closed
    # a release away from the second reference edge fails as well
    sessions = scripted(first_release_waves(21.3e-9, release_at=14e-9, first_i=14.4e-9))
    with pytest.raises(release.ReleaseError):
        release.FirstEdges(0, 0.9)
    assert sessions[-1].closed
