# ----------------------------------------------------------------------------
# test_logic.py : logic bench measurements, plant model and cold-start count
# ----------------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

from albiq import control
from bench import logic
from bench.logic import BenchError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import plant   # noqa: E402
import record  # noqa: E402
from record import TraceError  # noqa: E402

READY = 8


# ---------------------------------------------------------------- cold-start count
def test_cold_start_cycles_known_answer():
    # bias 100, oscillator 20, four windows of 279, pump 25, lock 23,
    # synchroniser 2, clean run 32, ten I/Q decisions of 43
    assert control.search_cycles() == 1116
    assert control.trim_cycles() == 430
    assert control.cold_start_cycles(23) == 1748
    assert control.cold_start_cycles(24) - control.cold_start_cycles(23) == 1


@pytest.mark.parametrize("bad", [0, -3, 2.5, True, "12", None])
def test_cold_start_cycles_refuses_bad_lock_time(bad):
    with pytest.raises((ValueError, TypeError)):
        control.cold_start_cycles(bad)


# ---------------------------------------------------------------- trace measures
def entry(state=0, bias_en=0, div_rst=1, pfd_rst=1, locked=0, flag=0):
    return dict(state=state, bias_en=bias_en, div_rst=div_rst, pfd_rst=pfd_rst, locked=locked, flag=flag)


def synthetic_trace(bias=5, search_release=10, hold=30, release=40, unclean=(1, 2, 3), ready_after=12):
    """bias_en at edge bias, dividers released for the search, held again,
    then released with the PFD; flags unclean at the listed samples."""
    first_clean = max(unclean, default=0) + 1
    lock = release + first_clean + control.SYNC_STAGES + control.LOCK_CLEAN_CYCLES - 1
    ready = lock + ready_after
    trace = []
    for index in range(ready + 5):
        item = entry(bias_en=int(index >= bias))
        if search_release <= index < hold:
            item["div_rst"] = 0
        if index >= release:
            item.update(div_rst=0, pfd_rst=0)
            item["flag"] = int(index - release in unclean)
        item["locked"] = int(index >= lock)
        item["state"] = READY if index >= ready else 5
        trace.append(item)
    return trace, lock, ready


def test_cold_start_measure_known_answer():
    trace, lock, ready = synthetic_trace()
    measured = record.cold_start(trace, READY, control.SYNC_STAGES)
    assert measured["cycles"] == ready - 5
    assert measured["lock_cycles"] == 4
    assert measured["clean_run"] == control.LOCK_CLEAN_CYCLES
    assert measured["release"] == 40


def test_cold_start_measure_clean_from_first_sample():
    trace, _, _ = synthetic_trace(unclean=())
    assert record.cold_start(trace, READY, control.SYNC_STAGES)["lock_cycles"] == 1


def test_cold_start_measure_refuses_bad_traces():
    trace, lock, ready = synthetic_trace()
    with pytest.raises(TraceError):
        record.cold_start([dict(item, bias_en=0) for item in trace], READY, control.SYNC_STAGES)
    with pytest.raises(TraceError):
        swapped = [dict(item, state=READY if index >= lock - 3 else 5) for index, item in enumerate(trace)]
        record.cold_start(swapped, READY, control.SYNC_STAGES)
    with pytest.raises(TraceError):
        record.cold_start([{key: value for key, value in item.items() if key != "flag"} for item in trace],
                          READY, control.SYNC_STAGES)
    with pytest.raises(TraceError):
        record.cold_start([dict(item, pfd_rst=1) for item in trace], READY, control.SYNC_STAGES)


def test_clean_run_start():
    assert record.clean_run_start([1, 1, 0, 0, 0]) == 3
    assert record.clean_run_start([0, 0, 0]) == 1
    assert record.clean_run_start([0, 1, 0]) == 3
    for bad in ([], [0, 0, 1], [0, 2, 0]):
        with pytest.raises(TraceError):
            record.clean_run_start(bad)


def test_rise_fall_and_durations():
    trace = [dict(state=s, bias_en=b) for s, b in [(0, 0), (0, 0), (1, 1), (1, 1), (2, 0), (2, 1)]]
    assert record.rise(trace, "bias_en") == 2
    assert record.rise(trace, "bias_en", 3) == 5
    assert record.fall(trace, "bias_en") == 4
    assert record.durations(trace, 0) == [(0, 2), (1, 2), (2, 2)]
    assert record.states_after(trace, 1, 5) == [0, 1, 2]
    with pytest.raises(TraceError):
        record.rise(trace[:2], "bias_en")


# ---------------------------------------------------------------- plant model
def test_oscillator_steps_and_gain_sign():
    oscillator = plant.Oscillator(position=4.95, overlap=0.2)
    assert oscillator.centre(5) > oscillator.centre(6)
    assert oscillator.centre(5) / oscillator.centre(6) == pytest.approx(1 + 2 / 256)
    assert oscillator.centre(4.95) == pytest.approx(plant.TARGET_HZ)
    assert oscillator.frequency(5, plant.V_MID + 0.1) - oscillator.frequency(5, plant.V_MID) \
        == pytest.approx(7.5e6)
    assert oscillator.nearest_codes()[0] == 5


def test_oscillator_range_follows_overlap():
    for overlap in (0.2, 1.0):
        oscillator = plant.Oscillator(position=7.0, overlap=overlap)
        span = oscillator.frequency(7, 5.0) - oscillator.frequency(7, -5.0)
        assert span == pytest.approx((1.0 + overlap) * (2 / 256) * oscillator.centre(7))
    stiff = plant.Oscillator(position=7.0, stiff_codes=[7])
    assert stiff.frequency(7, 1.2) == stiff.frequency(7, 0.5)


def test_sensor_polarity_chop_and_offset():
    sensor = plant.Sensor(error_deg=1.0, offset_mv=0.0)
    assert sensor.balance() == pytest.approx(12.0)
    sensor.settle(20, 1e6)
    assert sensor.decide(chop=0) == 1
    assert sensor.decide(chop=1) == 0
    sensor.settle(4, 1e6)
    assert sensor.decide(chop=0) == 0
    assert sensor.decide(chop=1) == 1

    # 15 mV of offset moves each run's balance by 3 codes, in opposite ways
    offset = plant.Sensor(error_deg=0.0, offset_mv=15.0)
    offset.settle(18, 1e6)
    assert offset.decide(chop=0) == 1
    assert offset.decide(chop=1) == 1
    offset.settle(14, 1e6)
    assert offset.decide(chop=1) == 1
    assert plant.Sensor(stuck=1).decide(chop=1) == 1


def test_preset_taps():
    assert plant.tap(control.KEEP_MID) == pytest.approx(plant.V_MID)
    assert plant.tap(1) - plant.tap(0) == pytest.approx(1.0 / 32)


# ---------------------------------------------------------------- results of the cocotb run
def write_results(tmp_path, cases, records):
    xml = ['<?xml version="1.0"?><testsuites><testsuite name="t">']
    for name, failed in cases:
        xml.append('<testcase classname="t" name="%s">%s</testcase>'
                   % (name, '<failure message="x" />' if failed else ""))
    xml.append("</testsuite></testsuites>")
    (tmp_path / "cases.xml").write_text("".join(xml))
    (tmp_path / "cases.jsonl").write_text("".join(json.dumps(item) + "\n" for item in records))
    return tmp_path / "cases.xml", tmp_path / "cases.jsonl"


def record_of(name, misses=()):
    return {"case": name, "checks": 3, "misses": list(misses), "notes": []}


def test_tally_counts_misses(tmp_path):
    files = write_results(tmp_path, [("a", False), ("b", True), ("c", True)],
                          [record_of("a"), record_of("b", ["x", "y"]), record_of("c")])
    records = logic.tally(*files)
    assert sorted(records) == ["a", "b", "c"]
    assert [len(records[name]["misses"]) for name in ("a", "b", "c")] == [0, 2, 1]


@pytest.mark.parametrize("cases, records", [
    ([("a", False)], []),
    ([("a", False)], [record_of("a"), record_of("b")]),
    ([("a", False), ("a", False)], [record_of("a")]),
    ([("a", False)], [record_of("a"), record_of("a")]),
    ([("a", False)], [record_of("a", ["missed but passed"])]),
    ([], []),
])
def test_tally_refuses_inconsistent_results(tmp_path, cases, records):
    with pytest.raises(BenchError):
        logic.tally(*write_results(tmp_path, cases, records))


def test_tally_refuses_missing_or_garbled_files(tmp_path):
    xml, jsonl = write_results(tmp_path, [("a", False)], [record_of("a")])
    jsonl.write_text('{"case": "a", "checks": 3}\n')
    with pytest.raises(BenchError):
        logic.tally(xml, jsonl)
    jsonl.write_text("not json\n")
    with pytest.raises(BenchError):
        logic.tally(xml, jsonl)
    xml.write_text("<testsuites><testcase")
    with pytest.raises(BenchError):
        logic.tally(xml, jsonl)
    with pytest.raises(BenchError):
        logic.tally(tmp_path / "none.xml", jsonl)


# ---------------------------------------------------------------- reset test output
def test_parse_reset():
    assert logic.parse_reset("check in reset: 0 unknown output bits\nreset_unknown_outputs = 3\n") == 3
    assert logic.parse_reset("reset_unknown_outputs = 0\n") == 0
    for bad in ("", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 1\nreset_unknown_outputs = 1\n"):
        with pytest.raises(BenchError):
            logic.parse_reset(bad)


# ---------------------------------------------------------------- co-simulation smoke run
def smoke_log(**changes):
    values = {name: level * 1.8 for name, level in logic.SMOKE_EXPECTED_LEVELS.items()}
    values.update({name: (edge + 0.2) * 1e-9 for name, edge in logic.SMOKE_EXPECTED_TIMES_NS.items()})
    values.update(changes)
    lines = ["%-20s=  %e" % (name, value) for name, value in values.items() if value is not None]
    return "\n".join(lines + ["smoke_run_complete"]) + "\n"


def test_parse_smoke_passes_expected_levels():
    assert logic.parse_smoke(smoke_log()) == []


def test_parse_smoke_catches_swapped_bits_and_late_edges():
    assert len(logic.parse_smoke(smoke_log(b0_end=0.0, b3_end=1.8))) == 2
    early = logic.SMOKE_EXPECTED_TIMES_NS["bias_rise"] - 10.0
    assert len(logic.parse_smoke(smoke_log(bias_rise=(early + 0.2) * 1e-9))) == 1
    assert len(logic.parse_smoke(smoke_log(bank_rise=None))) == 1


def test_parse_smoke_refuses_unfinished_run():
    with pytest.raises(BenchError):
        logic.parse_smoke(smoke_log().replace("smoke_run_complete", ""))


def test_cosim_block_order():
    text = logic.cosim_block("/lib/albiq_cosim.so")
    assert len(logic.COSIM_INPUTS) == 22 and len(logic.COSIM_OUTPUTS) == 32
    instance = text[text.index("Aalbiq_ctrl"):text.index("albiq_logic\n")]
    nodes = instance.replace("+", " ").replace("[", " ").replace("]", " ").split()[1:]
    assert nodes[0] == "ref_d" and nodes[21] == "pwdata0_d"
    assert nodes[22] == "bias_en_d" and nodes[28:32] == ["b3_d", "b2_d", "b1_d", "b0_d"]
    assert nodes[-1] == "prdata0_d"
    assert 'simulation="/lib/albiq_cosim.so"' in text


def test_pwl_edges():
    assert logic.pwl([(0, 0), (41, 1)], 1.8) == "pwl(0 0 41n 0 41.1n 1.8)"


def test_build_cosim_refuses_unknown_setting(tmp_path):
    with pytest.raises(BenchError):
        logic.build_cosim(tmp_path, {"LOCK_CLEAN_CYCLES": 4})
    with pytest.raises(BenchError):
        logic.build_cosim(tmp_path, {"BIAS_WAIT_CYCLES": 0})
