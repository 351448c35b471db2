# ----------------------------------------------------------------------------
# test_spice.py : wrdata reading, corner environment and figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from albiq import spice
from albiq.spice import SimulationError

NEEDED = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
          "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


@pytest.fixture
def bare(monkeypatch):
    for name in NEEDED + ["SIGNOFF_PROCESS", "SIGNOFF_SEED"]:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# ---------------------------------------------------------------- wrdata
def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time             v(ref)           v(fb)\n"
                    " 0.000000000e+00  1.800000000e+00  0.000000000e+00\n"
                    " 1.000000000e-10  9.000000000e-01  2.500000000e-01\n"
                    " 2.000000000e-10  0.000000000e+00  1.800000000e+00\n")
    columns = spice.read_wrdata(path, ["v(ref)", "v(fb)"])
    assert set(columns) == {"time", "v(ref)", "v(fb)"}
    assert columns["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert columns["v(ref)"] == pytest.approx([1.8, 0.9, 0.0])
    assert columns["v(fb)"] == pytest.approx([0.0, 0.25, 1.8])


def test_read_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time  v(ref)\n 0.0  1.8\n 1e-10  0.9\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["v(ref)", "v(fb)"])

    path = tmp_path / "ragged.dat"
    path.write_text(" time  v(ref)  v(fb)\n 0.0  1.8\n 1e-10  0.9\n")
    with pytest.raises((SimulationError, ValueError)):
        spice.read_wrdata(path, ["v(ref)", "v(fb)"])


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_read_wrdata_not_finite(tmp_path, bad):
    path = tmp_path / "bad.dat"
    path.write_text(" time  v(ref)\n 0.0  1.8\n 1e-10  %s\n" % bad)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["v(ref)"])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_empty_or_missing(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text(" time  v(ref)\n")
    with pytest.raises((SimulationError, ValueError)):
        spice.read_wrdata(path, ["v(ref)"])
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "absent.dat", ["v(ref)"])


# ---------------------------------------------------------------- corner
def test_corner_unset_raises(bare):
    with pytest.raises(SimulationError):
        spice.corner()


@pytest.mark.parametrize("missing", NEEDED)
def test_corner_one_unset_raises(bare, tmp_path, missing):
    values = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
              "SIGNOFF_NETLIST": "netlist.spice"}
    for name, value in values.items():
        if name != missing:
            bare.setenv(name, value)
    with pytest.raises(SimulationError, match=missing):
        spice.corner()


def test_corner_read(bare, tmp_path):
    bare.setenv("SIGNOFF_CORNER", "ss")
    bare.setenv("SIGNOFF_VDD", "1.71")
    bare.setenv("SIGNOFF_TEMP", "125")
    bare.setenv("SIGNOFF_DIR", str(tmp_path))
    bare.setenv("SIGNOFF_HEADER", "header.spice")
    bare.setenv("SIGNOFF_NETLIST", "netlist.spice")
    env = spice.corner()
    assert env["name"] == "ss"
    assert env["vdd"] == pytest.approx(1.71)
    assert env["temp"] == pytest.approx(125.0)
    assert env["dir"] == tmp_path


def test_run_outside_signoff_raises(bare):
    with pytest.raises(SimulationError):
        spice.run("nothing", "", ["v(a)"])


# ---------------------------------------------------------------- figure
def test_figure_prints(capsys):
    spice.figure("wander_ps", 1.25)
    assert capsys.readouterr().out == "wander_ps = 1.25\n"


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf, "nan"])
def test_figure_refuses_not_finite(capsys, bad):
    with pytest.raises(SimulationError):
        spice.figure("wander_ps", bad)
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------- mismatch sample
def test_mismatch_sample_read_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    monkeypatch.setattr(spice, "corner", lambda: {"header": str(header)})
    header.write_text("* corner\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n")
    assert spice.mismatch_sample() is True
    header.write_text("* corner\n.param MC_MM_SWITCH=0\n")
    assert spice.mismatch_sample() is False


def test_mismatch_sample_refuses_an_unclear_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    monkeypatch.setattr(spice, "corner", lambda: {"header": str(header)})
    for text in ("* corner\n", ".param MC_MM_SWITCH=2\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n"):
        header.write_text(text)
        with pytest.raises(spice.SimulationError):
            spice.mismatch_sample()


# ---------------------------------------------------------------- runs in one session
def test_series_control_sets_each_step_before_its_analysis():
    lines = spice.series_control("sweep", ["v(out)"], [["alter v1 dc = 1"], ["alter v1 dc = 2", "option temp = 125"]],
                                 "op")
    body = lines[lines.index(".control") + 1:lines.index(".endc")]
    first = body.index("alter v1 dc = 1")
    second = body.index("alter v1 dc = 2")
    assert body[first + 1:first + 4] == ["op", "wrdata sweep_0.dat v(out)", "destroy all"]
    assert body[second + 1:second + 5] == ["option temp = 125", "op", "wrdata sweep_1.dat v(out)", "destroy all"]
    assert "set num_threads=1" in body and lines[-1] == ".end"


@pytest.fixture
def session(bare, tmp_path):
    (tmp_path / "header.spice").write_text("* no kit\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))):
        bare.setenv(name, value)
    return tmp_path


DIVIDER = "V1 top 0 dc 1\nR1 top out 3k\nR2 out 0 1k\n"


def test_run_series_known_divider(session):
    steps = [["alter v1 dc = %g" % value] for value in (1.0, 2.0, 0.4)]
    found = spice.run_series("divider", DIVIDER, ["v(out)"], steps, "op")
    assert [float(run["v(out)"][0]) for run in found] == pytest.approx([0.25, 0.5, 0.1])


def test_run_series_fails_on_a_bad_step(session):
    steps = [["alter v1 dc = 1"], ["alter nosuch dc = 2"]]
    with pytest.raises(SimulationError):
        spice.run_series("garbled", DIVIDER, ["v(out)"], steps, "op")
    with pytest.raises(SimulationError):
        spice.run_series("empty", DIVIDER, ["v(out)"], [], "op")


# ---------------------------------------------------------------- interactive session
CHARGE = "V1 a 0 pulse(0 1 1n 10p 10p 4.99n 10n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 30n 0 10p"
PWL_CHARGE = CHARGE.replace("pulse(0 1 1n 10p 10p 4.99n 10n)", "pwl(0 0 1n 1)")


def test_session_stops_alters_and_resumes(session):
    with spice.Session("charge", CHARGE, ["v(a)", "v(b)"]) as run:
        run.advance("time > 3e-9")
        waves = run.waves()
        assert waves["time"][-1] == pytest.approx(3e-9, abs=20e-12)
        # 2 ns into a 1 ns time constant from 0 V
        assert waves["v(b)"][-1] == pytest.approx(1 - np.exp(-2.0), abs=0.02)
        # the source now falls at 4 ns, then the first stop condition met ends the run
        run.command("alter @v1[pulse] = [ 1 0 4n 10p 10p 2n 1 ]")
        run.advance("v(b) < 0.5", "time > 20e-9")
        waves = run.waves()
        assert np.all(np.diff(waves["time"]) > 0)
        peak = float(np.interp(4e-9, waves["time"], waves["v(b)"]))
        assert peak == pytest.approx(1 - np.exp(-3.0), abs=0.02)
        assert waves["time"][-1] == pytest.approx(4e-9 + 1e-9 * np.log(peak / 0.5), abs=30e-12)


def test_session_fails_on_an_error_and_on_a_lost_process(session):
    with spice.Session("charge", CHARGE, ["v(b)"]) as run:
        with pytest.raises(SimulationError):
            run.command("alter @nosuch[pulse] = [ 0 1 ]")
    with spice.Session("charge", PWL_CHARGE, ["v(b)"]) as run:
        long_pwl = " ".join("%.12e %.6f" % (index * 1e-9, index % 2) for index in range(600))
        with pytest.raises(SimulationError):
            run.command("alter @v1[pwl] = [ %s ]" % long_pwl)
    run = spice.Session("charge", CHARGE, ["v(b)"])
    run.process.kill()
    run.process.wait()
    with pytest.raises(SimulationError):
        run.advance("time > 3e-9")
    run.close()
    with pytest.raises(SimulationError):
        with spice.Session("charge", CHARGE, ["v(nosuch)"]) as run:
            run.advance("time > 3e-9")
            run.waves()


# A long alter line comes back from readline scrolled behind a carriage
# return where the terminal has no cursor motion.
SCROLLED_PWL = " ".join("%de-12 %g" % (index, 0.001 * index) for index in range(60))


@pytest.mark.parametrize("terminal", [None, "dumb", "xterm"])
def test_session_does_not_depend_on_the_callers_terminal(session, monkeypatch, terminal):
    if terminal is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", terminal)
    with spice.Session("charge", PWL_CHARGE, ["v(a)"]) as run:
        assert run.command("alter @v1[pwl] = [ %s ]" % SCROLLED_PWL) == ""
        run.advance("time > 50e-12")
        assert run.waves()["v(a)"][-1] == pytest.approx(0.05, abs=0.003)


def test_session_reads_a_scrolled_echo_as_the_prompt(session, monkeypatch):
    monkeypatch.setattr(spice, "SESSION_TERMINAL", "dumb")
    with spice.Session("charge", PWL_CHARGE, ["v(a)"]) as run:
        assert run.command("alter @v1[pwl] = [ %s ]" % SCROLLED_PWL) == ""
        run.log.flush()
        assert b"\r<" in run.logfile.read_bytes()
        with pytest.raises(SimulationError):
            run.command("alter @nosuch[pwl] = [ %s ]" % SCROLLED_PWL)
