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
    # synchroniser 2, clean run 128, rail check 12, ten I/Q decisions of 43
    assert control.search_cycles() == 1116
    assert control.trim_cycles() == 430
    assert control.rail_check_cycles() == 12
    assert control.flag_cycles(23) == 165
    assert control.cold_start_cycles(23) == 1856
    assert control.cold_start_cycles(24) - control.cold_start_cycles(23) == 1


def test_keep_cycles_known_answer():
    # 60 cycles of monitor start, then five decisions of 4 + 2
    assert control.keep_cycles() == 90
    assert control.MONITOR_START_CYCLES / control.REFERENCE_HZ >= 2 * plant.MONITOR_START_PS * 1e-12


def test_clean_run_outlasts_the_monitor_start():
    # the rail check's first decision follows mon_en by the clean run at least
    assert control.SYNC_STAGES + control.LOCK_CLEAN_CYCLES >= control.MONITOR_START_CYCLES


def test_slip_bound_of_the_lock_rule():
    # 2 W / M at the widest window, 160 ps, is 2.5 ps a cycle
    assert 2 * 160 / control.LOCK_CLEAN_CYCLES == 2.5
    assert control.TARGET_COUNT == control.WINDOW_CYCLES * control.RATIO // 4
    assert control.STEP_COUNTS == round(0.008 * control.TARGET_COUNT - 0.24)


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_rail_taps_keep_the_lock_points_in_use(vdd):
    # monitor taps of vkeep: 13 + k units of 61 with mon_en high
    low = plant.monitor_tap(control.RAIL_LOW_TAP, vdd)
    high = plant.monitor_tap(control.RAIL_HIGH_TAP, vdd)
    assert 0.35 + 0.09 < low < 0.57 - 0.07
    assert 1.17 + 0.03 < high < 1.35 - 0.015


@pytest.mark.parametrize("bad", [0, -3, 2.5, True, "12", None])
def test_flag_cycles_refuses_bad_lock_time(bad):
    with pytest.raises((ValueError, TypeError)):
        control.flag_cycles(bad)


@pytest.mark.parametrize("bad", [0, -3, 2.5, True, "12", None])
def test_cold_start_cycles_refuses_bad_lock_time(bad):
    with pytest.raises((ValueError, TypeError)):
        control.cold_start_cycles(bad)


# ---------------------------------------------------------------- trace measures
def entry(state=0, bias_en=0, div_rst=1, pfd_rst=1, locked=0, flag=0):
    return dict(state=state, bias_en=bias_en, div_rst=div_rst, pfd_rst=pfd_rst, locked=locked, flag=flag)


CHECK = control.rail_check_cycles()


def synthetic_trace(bias=5, search_release=10, hold=30, release=40, unclean=(1, 2, 3), ready_after=12):
    """bias_en at edge bias, dividers released for the search, held again,
    then released with the PFD; flags unclean at the listed samples."""
    first_clean = max(unclean, default=0) + 1
    lock = release + first_clean + control.SYNC_STAGES + control.LOCK_CLEAN_CYCLES + CHECK - 1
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
    measured = record.cold_start(trace, READY, control.SYNC_STAGES, CHECK)
    assert measured["cycles"] == ready - 5
    assert measured["lock_cycles"] == 4
    assert measured["clean_run"] == control.LOCK_CLEAN_CYCLES
    assert measured["release"] == 40

    # without the rail check the clean run reads 12 cycles long
    assert record.cold_start(trace, READY, control.SYNC_STAGES)["clean_run"] == control.LOCK_CLEAN_CYCLES + CHECK


def test_cold_start_measure_clean_from_first_sample():
    trace, _, _ = synthetic_trace(unclean=())
    assert record.cold_start(trace, READY, control.SYNC_STAGES, CHECK)["lock_cycles"] == 1


def test_cold_start_measure_refuses_unclean_rail_check():
    trace, lock, _ = synthetic_trace()
    trace[lock - control.SYNC_STAGES - 3]["flag"] = 1
    with pytest.raises(TraceError):
        record.cold_start(trace, READY, control.SYNC_STAGES, CHECK)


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
    with pytest.raises(TraceError):
        record.cold_start(trace[:lock - 100], READY, control.SYNC_STAGES, CHECK)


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
    assert oscillator.centre(5) / oscillator.centre(6) == pytest.approx(1.008)
    assert oscillator.centre(4.95) == pytest.approx(plant.TARGET_HZ)
    assert oscillator.frequency(5, plant.V_MID + 0.1) - oscillator.frequency(5, plant.V_MID) \
        == pytest.approx(7.5e6)
    assert oscillator.nearest_codes()[0] == 5


def test_oscillator_range_follows_overlap():
    for overlap in (0.2, 1.0):
        oscillator = plant.Oscillator(position=7.0, overlap=overlap)
        span = oscillator.frequency(7, 5.0) - oscillator.frequency(7, -5.0)
        assert span == pytest.approx((1.0 + overlap) * 0.008 * oscillator.centre(7))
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


def test_preset_and_monitor_taps():
    # vkeep: 61 string units, tap k at 13.5 + k with preset on, 13 + k with mon_en
    assert plant.tap(control.KEEP_MID) == pytest.approx(1.8 * 29.5 / 61)
    assert plant.V_MID == plant.tap(control.KEEP_MID)
    assert plant.tap(1) - plant.tap(0) == pytest.approx(1.8 / 61)
    assert plant.tap(5) - plant.monitor_tap(5) == pytest.approx(0.9 / 61)
    assert plant.monitor_tap(30, 1.71) == pytest.approx(1.71 * 43 / 61)


def monitor_answers(vctrl, keep, cycles, enabled_from=0):
    """above after each reference period, mon_en high from enabled_from on."""
    model = plant.Plant(hold_vctrl=vctrl)
    answers = []
    for index in range(cycles):
        pins = dict(window_pins(0), preset=0, keep=keep, mon_en=int(index >= enabled_from))
        for _, pin, level in model.interval(pins):
            if pin == "above":
                model.above_pin = level
        answers.append(getattr(model, "above_pin", 0))
    return answers


def test_plant_monitor_wrong_until_started():
    # 0.3 us of wrong answers after mon_en, read 2 ns after each edge
    start = round(plant.MONITOR_START_PS / plant.PERIOD_PS)
    above = monitor_answers(plant.monitor_tap(20) + 0.01, 20, 60, enabled_from=5)
    assert above[:5] == [0] * 5
    assert above[5:5 + start] == [0] * start
    assert above[5 + start:] == [1] * (60 - 5 - start)
    below = monitor_answers(plant.monitor_tap(20) - 0.01, 20, 60, enabled_from=5)
    assert below[:5] == [0] * 5
    assert below[5:5 + start] == [1] * start
    assert below[5 + start:] == [0] * (60 - 5 - start)


def trace_of(mon_en, keep):
    return [dict(mon_en=level, keep=code) for level, code in zip(mon_en, keep)]


def test_monitor_lead_known_answer():
    trace = trace_of([0, 0, 1, 1, 1, 1, 1, 0], [16, 16, 16, 3, 3, 30, 30, 30])
    assert record.monitor_lead(trace, 0, lambda entry: entry["keep"] == 30) == 3
    assert record.monitor_lead(trace, 0, lambda entry: entry["keep"] == 3) == 1


def test_monitor_lead_refuses_gaps_and_missing_decisions():
    gap = trace_of([0, 1, 0, 1, 1], [16, 3, 3, 3, 30])
    with pytest.raises(TraceError):
        record.monitor_lead(gap, 0, lambda entry: entry["keep"] == 30)
    never = trace_of([0, 1, 1, 1], [16, 3, 3, 3])
    with pytest.raises(TraceError):
        record.monitor_lead(never, 0, lambda entry: entry["keep"] == 30)
    with pytest.raises(TraceError):
        record.monitor_lead(trace_of([0, 0, 0], [3, 3, 30]), 0, lambda entry: entry["keep"] == 30)
    with pytest.raises(TraceError):
        record.monitor_lead([dict(keep=3)] * 3, 0, lambda entry: entry["keep"] == 30)


# ---------------------------------------------------------------- plant's prescaler
def window_pins(run, code=7):
    return dict(bank=code, vco_en=1, div_rst=0, pfd_rst=1, cp_en=0, preset=1, keep=control.KEEP_MID,
                run=run, trim=16, strobe=0, chop=0, mon_en=0)


def window_count(oscillator, seed, count_error=0):
    """Count of one search window through the plant's prescaler, as the logic
    forms it: 2 rises of pre + state before - state after."""
    model = plant.Plant(oscillator, seed=seed)
    model.count_error = count_error
    for _ in range(8):
        model.interval(window_pins(0))
    before, rises = model.prescaler, model.pre_edges
    for _ in range(control.WINDOW_CYCLES):
        model.interval(window_pins(1))
    for _ in range(4):
        model.interval(window_pins(0))
    return 2 * (model.pre_edges - rises) + before - model.prescaler, before


def test_plant_window_count_quantisation():
    # code 7 at 0.5 step above the target: I at 500 MHz * 1.008^0.5
    oscillator = plant.Oscillator(position=7.5)
    expected = control.TARGET_COUNT * 1.008 ** 0.5
    counts, starts = zip(*(window_count(oscillator, seed) for seed in range(12)))
    assert all(abs(count - expected) < 1 for count in counts)
    assert len(set(counts)) == 2 and set(starts) == {0, 1}


def test_plant_forced_count_errors():
    oscillator = plant.Oscillator(position=7.0)
    base = window_count(oscillator, 3)[0]
    assert window_count(oscillator, 3, -1)[0] == base - 1
    assert window_count(oscillator, 3, +1)[0] == base + 1
    assert abs(base - control.TARGET_COUNT) <= 1


def test_plant_frozen_prescaler_and_dead_oscillator():
    model = plant.Plant(plant.Oscillator(position=7.0), seed=2)
    for _ in range(50):
        events = model.interval(window_pins(0))
        assert not [event for event in events if event[1] == "pre"]
    model = plant.Plant(plant.Oscillator(position=7.0), seed=2)
    pins = dict(window_pins(1), vco_en=0)
    assert not [event for _ in range(50) for event in model.interval(pins) if event[1] == "pre"]


def test_plant_slip_and_held_vctrl():
    model = plant.Plant(plant.Oscillator(position=7.0, drift=500e-6), hold_vctrl=plant.V_MID)
    pins = dict(window_pins(0), preset=0, cp_en=1, pfd_rst=0)
    for _ in range(200):
        model.interval(pins)
    assert model.slip_ppm(control.LOCK_CLEAN_CYCLES) == pytest.approx(500, rel=0.01)
    assert model.v_two == plant.V_MID
    assert plant.Plant().slip_ppm(1) is None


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

    # run read as prdata0, the far end of the list, or as bias_en, its neighbour
    assert len(logic.parse_smoke(smoke_log(run_end=0.0))) == 1
    late = logic.SMOKE_EXPECTED_TIMES_NS["run_rise"]
    assert len(logic.parse_smoke(smoke_log(bias_rise=(late + 0.2) * 1e-9, run_rise=None))) == 2
    early = logic.SMOKE_EXPECTED_TIMES_NS["bias_rise"] - 10.0
    assert len(logic.parse_smoke(smoke_log(bias_rise=(early + 0.2) * 1e-9))) == 1
    assert len(logic.parse_smoke(smoke_log(bank_rise=None))) == 1

    # keep at the low rail tap, 3, read with its bits reversed, and the monitor off
    assert len(logic.parse_smoke(smoke_log(k4_end=1.8, k0_end=0.0))) == 2
    assert len(logic.parse_smoke(smoke_log(mon_en_end=0.0))) == 1


def test_parse_smoke_refuses_unfinished_run():
    with pytest.raises(BenchError):
        logic.parse_smoke(smoke_log().replace("smoke_run_complete", ""))


def test_cosim_block_order():
    text = logic.cosim_block("/lib/albiq_cosim.so")
    assert len(logic.COSIM_INPUTS) == 22 and len(logic.COSIM_OUTPUTS) == 33
    instance = text[text.index("Aalbiq_ctrl"):text.index("albiq_logic\n")]
    nodes = instance.replace("+", " ").replace("[", " ").replace("]", " ").split()[1:]
    assert nodes[0] == "ref_d" and nodes[3] == "pre_d" and nodes[21] == "pwdata0_d"
    assert nodes[22] == "run_d" and nodes[23] == "bias_en_d"
    assert nodes[29:33] == ["b3_d", "b2_d", "b1_d", "b0_d"]
    assert nodes[-1] == "prdata0_d"
    assert "fb_d" not in nodes
    assert 'simulation="/lib/albiq_cosim.so"' in text


def wrapper_vector(text, pattern):
    """Names in the wrapper's concatenation, bits expanded, most significant first."""
    import re
    body = re.search(pattern, text, flags=re.S).group(1)
    widths = dict((name, int(high)) for high, names in re.findall(r"wire \[(\d+):0\] ([\w, ]+);", text)
                  for name in names.replace(" ", "").split(","))
    names = []
    for name in body.replace("\n", " ").replace(" ", "").split(","):
        high = widths.get(name)
        names += [name] if high is None else ["%s%d" % (name, bit) for bit in range(high, -1, -1)]
    return names


def test_cosim_lists_follow_the_wrapper():
    text = logic.WRAPPER.read_text()
    inputs = wrapper_vector(text, r"assign \{([^}]*)\} = in_vec;")
    outputs = wrapper_vector(text, r"assign out_vec = \{([^}]*)\};")
    rename = {"clk": "ref", "bank": "b", "trim": "t", "keep": "k"}
    inputs = [rename.get(name, name) for name in inputs]
    outputs = [rename.get(name.rstrip("0123456789"), name.rstrip("0123456789")) + name[len(name.rstrip("0123456789")):]
               if name.rstrip("0123456789") in rename else name for name in outputs]
    assert inputs == logic.COSIM_INPUTS
    assert ["run"] + outputs == logic.COSIM_OUTPUTS
    assert "output wire        out_run" in text


def test_pwl_edges():
    assert logic.pwl([(0, 0), (41, 1)], 1.8) == "pwl(0 0 41n 0 41.1n 1.8)"


def test_build_cosim_refuses_unknown_setting(tmp_path):
    with pytest.raises(BenchError):
        logic.build_cosim(tmp_path, {"LOCK_CLEAN_CYCLES": 4})
    with pytest.raises(BenchError):
        logic.build_cosim(tmp_path, {"BIAS_WAIT_CYCLES": 0})
