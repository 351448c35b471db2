# ----------------------------------------------------------------------------
# test_albiq_ctrl.py : albiq_ctrl cases closed around the plant model
# ----------------------------------------------------------------------------
import functools
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

import plant
import record
from albiq import control

# ---------------------------------------------------------------- register map
CTRL, BANK, TRIM, STATUS, COUNT_LOW, COUNT_HIGH = range(6)
ENABLE, STANDBY, RESTART, BANK_OVERRIDE, TRIM_OVERRIDE = 0x01, 0x02, 0x04, 0x08, 0x10
LOCKED, LOST_LOCK, SEARCH_FAIL, CAL_FAIL, WAKE_FALLBACK = 0x01, 0x02, 0x04, 0x08, 0x10

STATES = ["OFF", "BIAS", "VCO", "SEARCH", "PUMP", "LOCK", "RETRY", "TRIM", "READY",
          "KEEP", "STANDBY", "WAKE_VCO", "WAKE_LOCK", "FAIL"]
STATE = {name: code for code, name in enumerate(STATES)}
PHASE = {"OFF": 0, "READY": 5, "FAIL": 7}

OUTPUTS = ["bias_en", "vco_en", "cp_en", "preset", "pfd_rst", "div_rst", "run", "bank", "trim", "keep",
           "mon_en", "chop", "strobe", "locked", "irq"]
COLD_LIMIT = 6000
WINDOW_SPAN = control.WINDOW_CYCLES + control.COUNT_STOP_CYCLES + control.WINDOW_EXTRA_CYCLES
TRIM_MID = 1 << (control.TRIM_BITS - 1)
KEEP_HALF = 1 << (control.KEEP_BITS - 1)
KEEP_FIRST = [KEEP_HALF // 2, KEEP_HALF + KEEP_HALF // 2]
SLIP_BOUND_PPM = 2 * plant.LOCK_SENSE_PS / (control.LOCK_CLEAN_CYCLES * plant.PERIOD_PS) * 1e6
HELD_CYCLES = 1000
MONITOR_START = round(plant.MONITOR_START_PS / plant.PERIOD_PS)


class CaseAbort(RuntimeError):
    pass


# ---------------------------------------------------------------- bench
class Bench:
    def __init__(self, dut, name, oscillator=None, sensor=None, plant_options=None):
        self.dut = dut
        self.name = name
        self.plant = plant.Plant(oscillator, sensor, **(plant_options or {}))
        self.trace = []
        self.checks = 0
        self.misses = []
        self.notes = []
        self.tick = Event()
        self.outputs = [getattr(dut, name) for name in OUTPUTS]

    # ------------------------------------------------------------ bookkeeping
    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.misses.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return bool(condition)

    def note(self, message):
        self.notes.append(message)
        self.dut._log.info("%s: %s", self.name, message)

    def report(self):
        path = os.environ.get("ALBIQ_LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.name, "checks": self.checks,
                                         "misses": self.misses, "notes": self.notes}) + "\n")
        if self.misses:
            raise AssertionError("%s: %d failed checks" % (self.name, len(self.misses)))

    # ------------------------------------------------------------ clock, reset, plant
    async def start(self):
        dut = self.dut
        for pin in ("rst_n", "standby", "pre", "early", "late", "cmp", "above",
                    "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, pin).value = 0
        dut.pre.value = self.plant.prescaler
        Clock(dut.clk, plant.PERIOD_PS, unit="ps").start()
        for _ in range(3):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.drive())
        await self.cycles(4)

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            entry = {name: int(handle.value) for name, handle in zip(OUTPUTS, self.outputs)}
            entry["state"] = int(dut.state.value)
            entry["flag"] = int(dut.early.value) | int(dut.late.value)
            entry["window_done"] = int(dut.window_done.value)
            entry["count"] = int(dut.count_last.value)
            entry["rail"] = int(dut.rail.value)
            entry["vctrl"] = self.plant.v_two
            entry["slip"] = self.plant.slip_ppm(control.LOCK_CLEAN_CYCLES)
            self.trace.append(entry)
            events = self.plant.interval(entry)
            waiting, self.tick = self.tick, Event()
            waiting.set()
            elapsed = 0
            for time, pin, level in events:
                if time > elapsed:
                    await Timer(time - elapsed, unit="ps")
                    elapsed = time
                getattr(dut, pin).value = level

    async def cycles(self, count):
        for _ in range(count):
            await self.tick.wait()
        return self.trace[-1]

    async def until(self, predicate, limit, what):
        for _ in range(limit):
            entry = await self.cycles(1)
            if predicate(entry):
                return len(self.trace) - 1
        self.check(False, "no %s within %d cycles (state %s)" % (what, limit, STATES[self.trace[-1]["state"]]))
        raise CaseAbort(what)

    async def until_state(self, names, limit):
        codes = [STATE[name] for name in names]
        return await self.until(lambda entry: entry["state"] in codes, limit, "/".join(names))

    async def set_pin(self, pin, level):
        await FallingEdge(self.dut.clk)
        getattr(self.dut, pin).value = level

    # ------------------------------------------------------------ APB
    async def access(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        read, error = int(dut.prdata.value), int(dut.pslverr.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read, error

    async def write(self, address, data):
        _, error = await self.access(address, data)
        return error

    async def read(self, address):
        return await self.access(address)

    async def registers(self):
        values = []
        for address in (CTRL, BANK, TRIM, STATUS, COUNT_LOW, COUNT_HIGH):
            data, error = await self.read(address)
            self.check(error == 0, "read of 0x%x answered pslverr" % address)
            values.append(data)
        return values

    async def status(self):
        data, _ = await self.read(STATUS)
        return data

    # ------------------------------------------------------------ common sequences
    async def cold_start(self, ctrl=ENABLE):
        start = len(self.trace)
        self.check(await self.write(CTRL, ctrl) == 0, "write of CTRL answered pslverr")
        end = await self.until_state(["READY", "FAIL"], COLD_LIMIT)
        return start, end

    async def quick_start(self, code, trim=TRIM_MID):
        await self.write(BANK, code)
        await self.write(TRIM, trim)
        return await self.cold_start(ENABLE | BANK_OVERRIDE | TRIM_OVERRIDE)

    def check_ready(self, status, expect_flags=0):
        self.check(status & 0xE0 == PHASE["READY"] << 5, "STATUS.state %d, expected ready" % (status >> 5))
        self.check(status & LOCKED, "not locked when ready")
        self.check(status & 0x1E == expect_flags,
                   "flags 0x%02x, expected 0x%02x" % (status & 0x1E, expect_flags))

    def check_vctrl(self):
        offset = self.plant.v_two - plant.V_MID
        self.check(abs(offset) <= 0.3, "lock point %.3f V from mid-range" % offset)
        self.note("lock point %+.3f V from mid-range" % offset)

    def check_flag_slips(self):
        """The slip over the clean run before every rise of the flag is within the bound."""
        rises = [index for index in range(1, len(self.trace))
                 if self.trace[index]["locked"] and not self.trace[index - 1]["locked"]]
        for index in rises:
            slip = self.trace[index]["slip"]
            self.check(slip is not None and abs(slip) <= SLIP_BOUND_PPM,
                       "lock flag at edge %d after a slip of %s ppm" % (index, slip))
        return rises

    async def held_start(self, code, cycles=HELD_CYCLES):
        """Overrides on, then cycles in the loop with no time-out; returns the
        edge of the release."""
        await self.quick_start_only(code)
        start = len(self.trace)
        await self.cycles(cycles)
        return record.first(self.trace, lambda entry: entry["state"] == STATE["LOCK"], start, "release")

    def clean_runs(self, start):
        """Longest run of clean flag samples from start on, and the number of rail checks."""
        longest = current = 0
        for entry in self.trace[start:]:
            current = 0 if entry["flag"] else current + 1
            longest = max(longest, current)
        checks = sum(1 for index in range(start + 1, len(self.trace))
                     if self.trace[index]["rail"] and not self.trace[index - 1]["rail"])
        return longest, checks

    def check_monitor_lead(self, start, decided_codes, what):
        """The first decision after mon_en's rise is read from a started monitor."""
        decided = lambda entry: entry["keep"] in decided_codes
        try:
            lead = record.monitor_lead(self.trace, start, decided)
        except record.TraceError as error:
            self.check(False, "%s: %s" % (what, error))
            return None
        self.check(lead - control.SYNC_STAGES >= MONITOR_START,
                   "%s decided %d cycles after mon_en, the monitor starts in %d" % (what, lead, MONITOR_START))
        self.note("%s: first decision %d cycles after mon_en" % (what, lead))
        return lead

    async def quick_start_only(self, code, trim=TRIM_MID):
        await self.write(BANK, code)
        await self.write(TRIM, trim)
        self.check(await self.write(CTRL, ENABLE | BANK_OVERRIDE | TRIM_OVERRIDE) == 0,
                   "write of CTRL answered pslverr")

    def search_counts(self, start):
        return [entry["count"] for entry in self.trace[start:]
                if entry["window_done"] and entry["state"] == STATE["SEARCH"]]

    def visited(self, start, stop=None):
        return [STATES[code] for code in record.states_after(self.trace, start, stop)]


def case(**options):
    """Run body as a cocotb test on a fresh bench; every miss is recorded."""
    def wrap(body):
        @functools.wraps(body)
        async def run(dut):
            made = {name: factory() for name, factory in options.items()}
            bench = Bench(dut, body.__name__, **made)
            try:
                await bench.start()
                await body(bench)
            except CaseAbort:
                pass
            except Exception as error:
                bench.check(False, "bench error %s: %s" % (type(error).__name__, error))
            bench.check_flag_slips()
            bench.report()
        return cocotb.test()(run)
    return wrap


# ---------------------------------------------------------------- parameters
@case()
async def parameters(bench):
    for name in control.RTL_PARAMETERS + control.RTL_WIDTHS:
        try:
            actual = int(getattr(bench.dut, name).value)
        except AttributeError:
            bench.check(False, "albiq_ctrl has no parameter %s" % name)
            continue
        expected = getattr(control, name)
        bench.check(actual == expected, "%s is %d in albiq_ctrl and %d in control.py" % (name, actual, expected))


# ---------------------------------------------------------------- cold start
@case(oscillator=lambda: plant.Oscillator(position=7.4))
async def cold_start(bench):
    start, end = await bench.cold_start()
    trace = bench.trace
    measured = record.cold_start(trace[start:], STATE["READY"], control.SYNC_STAGES, control.rail_check_cycles())
    expected = control.cold_start_cycles(measured["lock_cycles"])
    bench.check(measured["cycles"] == expected,
                "cold start %d cycles, cold_start_cycles gives %d" % (measured["cycles"], expected))
    bench.check(measured["clean_run"] == control.LOCK_CLEAN_CYCLES,
                "lock after %d clean samples" % measured["clean_run"])
    bench.note("cold start %d cycles (%.2f us), plant lock %d cycles"
               % (measured["cycles"], measured["cycles"] / control.REFERENCE_HZ * 1e6, measured["lock_cycles"]))

    # monitor on from the release, low tap until the check's second decision
    acquiring = trace[start + measured["release"]:start + measured["lock"] + 1]
    bench.check(all(entry["mon_en"] for entry in acquiring), "mon_en low during lock acquisition")
    taps = [entry["keep"] for entry in acquiring]
    half = control.rail_check_cycles() // 2
    expected_taps = ([control.KEEP_MID] + [control.RAIL_LOW_TAP] * (len(taps) - 2 - half)
                     + [control.RAIL_HIGH_TAP] * half + [control.RAIL_LOW_TAP])
    bench.check(taps == expected_taps, "keep codes during lock acquisition %s" % sorted(set(taps)))
    bench.check_monitor_lead(start + measured["release"] - 1, [control.RAIL_HIGH_TAP], "rail check")

    # order and length of each step
    stays = dict()
    for state, length in record.durations(trace, start + measured["bias"]):
        stays.setdefault(STATES[state], length)
    for name, expected_length in (("BIAS", control.BIAS_WAIT_CYCLES), ("VCO", control.VCO_WAIT_CYCLES),
                                  ("SEARCH", control.search_cycles()), ("PUMP", control.PUMP_WAIT_CYCLES),
                                  ("LOCK", control.flag_cycles(measured["lock_cycles"])),
                                  ("TRIM", control.trim_cycles())):
        bench.check(stays.get(name) == expected_length,
                    "%s lasted %s cycles, expected %d" % (name, stays.get(name), expected_length))
    bench.check(bench.visited(start + measured["bias"], end + 1)
                == ["BIAS", "VCO", "SEARCH", "PUMP", "LOCK", "TRIM", "READY"],
                "sequence %s" % bench.visited(start + measured["bias"], end + 1))

    # outputs in each step
    expected_levels = {
        "BIAS":   dict(bias_en=1, vco_en=0, preset=0, cp_en=0, div_rst=1, pfd_rst=1),
        "VCO":    dict(bias_en=1, vco_en=1, preset=1, cp_en=0, div_rst=1, pfd_rst=1, keep=control.KEEP_MID),
        "SEARCH": dict(bias_en=1, vco_en=1, preset=1, cp_en=0, div_rst=0, pfd_rst=1, keep=control.KEEP_MID),
        "PUMP":   dict(bias_en=1, vco_en=1, preset=0, cp_en=1, div_rst=1, pfd_rst=1),
        "LOCK":   dict(bias_en=1, vco_en=1, preset=0, cp_en=1, div_rst=0, pfd_rst=0, mon_en=1),
        "TRIM":   dict(bias_en=1, vco_en=1, preset=0, cp_en=1, div_rst=0, pfd_rst=0, mon_en=0),
        "READY":  dict(bias_en=1, vco_en=1, preset=0, cp_en=1, div_rst=0, pfd_rst=0, mon_en=0),
    }
    wrong = set()
    for entry in trace[start + measured["bias"]:end + 1]:
        levels = expected_levels.get(STATES[entry["state"]], {})
        for pin, level in levels.items():
            if entry[pin] != level:
                wrong.add("%s %s=%d" % (STATES[entry["state"]], pin, entry[pin]))
    bench.check(not wrong, "outputs: %s" % ", ".join(sorted(wrong)))

    # result
    nearest = bench.plant.oscillator.nearest_codes()[0]
    bench.check(trace[end]["bank"] == nearest, "bank %d, nearest %d" % (trace[end]["bank"], nearest))
    balance = bench.plant.sensor.balance()
    bench.check(abs(trace[end]["trim"] - balance) <= 1.0, "trim %d, balance %.2f" % (trace[end]["trim"], balance))
    bench.check_vctrl()
    bench.check_ready(await bench.status())
    await bench.cycles(WINDOW_SPAN + 2)
    low, _ = await bench.read(COUNT_LOW)
    high, _ = await bench.read(COUNT_HIGH)
    count = low | high << 8
    bench.check(abs(count - control.TARGET_COUNT) <= 1, "COUNT %d in lock" % count)
    bench.note("COUNT %d in lock" % count)


# ---------------------------------------------------------------- prescaler count (P2)
# The bench drives pre itself: n toggles inside each window, from the state
# that the last window left. The count must be n for every start state and
# parity, and zero for a frozen prescaler.
PRE_TOGGLES = [0, 1, 2, 3, 1280, 1279, 0, 1281, 6, 5]


@case(oscillator=lambda: plant.Oscillator(position=7.0))
async def count_identity(bench):
    bench.plant.drive_pre = False
    await bench.quick_start_only(7)
    await bench.until(lambda entry: entry["run"], 2000, "first window")
    await bench.until(lambda entry: entry["window_done"], WINDOW_SPAN + 2, "end of the first window")
    level = int(bench.dut.pre.value)
    covered = set()
    for toggles in PRE_TOGGLES:
        await bench.until(lambda entry: entry["run"], 10, "next window")
        start = level
        for _ in range(toggles):
            await Timer(1800, unit="ps")
            level ^= 1
            bench.dut.pre.value = level
        entry = bench.trace[await bench.until(lambda entry: entry["window_done"], WINDOW_SPAN + 2, "window end")]
        bench.check(entry["count"] == toggles, "count %d for %d toggles from state %d" % (entry["count"], toggles, start))
        covered.add((start, toggles % 2))
    bench.check(len(covered) == 4, "start states and parities covered %s" % sorted(covered))


# ---------------------------------------------------------------- search failure
@case(oscillator=lambda: plant.Oscillator(position=19.0))
async def every_code_fast(bench):
    _, end = await bench.cold_start()
    status = await bench.status()
    bench.check(status >> 5 == PHASE["FAIL"], "STATUS.state %d, expected fail" % (status >> 5))
    bench.check(status & SEARCH_FAIL, "search_fail low")
    bench.check(not status & LOCKED, "locked")
    entry = await bench.cycles(2)
    bench.check(entry["irq"] == 1, "irq low after search_fail")
    bench.check(entry["cp_en"] == 0 and entry["div_rst"] == 1, "pump or dividers running after search_fail")
    bench.check(entry["bank"] == (1 << control.BANK_BITS) - 1, "bank %d" % entry["bank"])


@case(oscillator=lambda: plant.Oscillator(position=-4.0))
async def every_code_slow(bench):
    await bench.cold_start()
    status = await bench.status()
    bench.check(status >> 5 == PHASE["FAIL"] and status & SEARCH_FAIL and not status & LOCKED,
                "STATUS 0x%02x, expected search_fail" % status)
    bench.check(bench.trace[-1]["bank"] == 0, "bank %d" % bench.trace[-1]["bank"])


def beyond_case(name, position, count_error, fails):
    """Target beyond an end code by a fraction of a step; 0.6 step decides."""
    async def body(bench):
        bench.plant.count_error = count_error
        start, end = await bench.cold_start()
        status = await bench.status()
        end_code = 0 if position < 0 else (1 << control.BANK_BITS) - 1
        bench.check(bench.trace[end]["bank"] == end_code, "bank %d" % bench.trace[end]["bank"])
        if fails:
            bench.check(status & SEARCH_FAIL and status >> 5 == PHASE["FAIL"], "STATUS 0x%02x, expected search_fail" % status)
        else:
            bench.check_ready(await bench.status())
        bench.note("search counts %s" % bench.search_counts(start))
    body.__name__ = name
    body.__qualname__ = name
    return case(oscillator=lambda: plant.Oscillator(position=position, overlap=0.2))(body)


last = (1 << control.BANK_BITS) - 1
beyond_last_code_03_step = beyond_case("beyond_last_code_03_step", last + 0.3, 1, False)
beyond_last_code_09_step = beyond_case("beyond_last_code_09_step", last + 0.9, -1, True)
below_first_code_03_step = beyond_case("below_first_code_03_step", -0.3, -1, False)
below_first_code_09_step = beyond_case("below_first_code_09_step", -0.9, 1, True)
del last


# ---------------------------------------------------------------- target between codes (R2, N4)
# Either code is accepted within 0.2 step of the middle, where the window's
# quantisation and the forced error (one count each) can tip the pick.
TARGET_POSITIONS = [(3, 0.05), (12, 0.15), (6, 0.25), (9, 0.35), (5, 0.45),
                    (10, 0.55), (2, 0.65), (13, 0.75), (8, 0.85), (11, 0.95)]


def target_case(code, fraction, count_error):
    async def body(bench):
        bench.plant.count_error = count_error
        start, end = await bench.cold_start()
        entry = bench.trace[end]
        status = await bench.status()
        nearest = bench.plant.oscillator.nearest_codes()[0]
        accepted = [code - 1, code] if abs(fraction - 0.5) < 0.2 else [nearest]
        visited = bench.visited(start, end + 1)
        bench.check(entry["state"] == STATE["READY"], "ended in %s" % STATES[entry["state"]])
        bench.check(entry["bank"] in accepted, "bank %d, expected %s" % (entry["bank"], accepted))
        bench.check("RETRY" not in visited, "retry in %s" % " ".join(visited))
        bench.check(not status & SEARCH_FAIL, "search_fail set")
        bench.check(status & LOCKED, "not locked")
        bench.check_vctrl()
        bench.note("bank %d, search counts %s" % (entry["bank"], bench.search_counts(start)))
    name = "target_%03d_above_%d_count%+d" % (round(fraction * 100), code, count_error)
    body.__name__ = name
    body.__qualname__ = name
    return name, case(oscillator=lambda: plant.Oscillator(position=code - fraction, overlap=0.2),
                      plant_options=lambda: {"seed": code})(body)


for _code, _fraction in TARGET_POSITIONS:
    for _error in (-1, 0, 1):
        _name, _test = target_case(_code, _fraction, _error)
        globals()[_name] = _test
del _code, _fraction, _error, _name, _test


# ---------------------------------------------------------------- I/Q search
@case(sensor=lambda: plant.Sensor(stuck=1))
async def sensor_stuck(bench):
    _, end = await bench.cold_start()
    status = await bench.status()
    bench.check(status & CAL_FAIL, "cal_fail low")
    bench.check(status >> 5 == PHASE["READY"], "STATUS.state %d" % (status >> 5))
    bench.check(bench.trace[end]["trim"] == TRIM_MID, "trim %d, expected mid-range" % bench.trace[end]["trim"])
    entry = await bench.cycles(2)
    bench.check(entry["irq"] == 1, "irq low after cal_fail")


def offset_case(offset_mv):
    async def body(bench):
        _, end = await bench.cold_start()
        trim = bench.trace[end]["trim"]
        balance = bench.plant.sensor.balance()
        first = int(bench.dut.trim_first.value)
        bench.check(abs(trim - balance) <= 1.0, "trim %d, balance %.2f" % (trim, balance))
        bench.check(not (await bench.status()) & CAL_FAIL, "cal_fail set")
        bench.note("straight run %d, mean %d, balance %.2f" % (first, trim, balance))
    name = "sensor_offset_%s15mv" % ("plus" if offset_mv > 0 else "minus")
    body.__name__ = name
    body.__qualname__ = name
    return case(sensor=lambda: plant.Sensor(error_deg=1.3, offset_mv=offset_mv))(body)


sensor_offset_plus15mv = offset_case(15.0)
sensor_offset_minus15mv = offset_case(-15.0)


# ---------------------------------------------------------------- lock detect (R5, R10)
@case(oscillator=lambda: plant.Oscillator(position=7.0))
async def dither_in_lock(bench):
    await bench.quick_start(7)
    await bench.until(lambda entry: entry["locked"], 2000, "lock")
    await bench.cycles(WINDOW_SPAN + 2)
    bench.plant.dither = True
    start = len(bench.trace)
    counts = []
    while len(counts) < 20:
        entry = await bench.cycles(1)
        if entry["window_done"]:
            counts.append(entry["count"])
        if len(bench.trace) - start > 25 * WINDOW_SPAN:
            bench.check(False, "only %d windows" % len(counts))
            break
    lost = [entry for entry in bench.trace[start:] if not entry["locked"]]
    bench.check(not lost, "lock dropped in %d cycles of dither" % len(lost))
    bench.check(not (await bench.status()) & LOST_LOCK, "lost_lock set by dither")
    bench.check(min(counts) < max(counts), "window ends never resolved both ways, counts %s" % sorted(set(counts)))
    bench.note("counts %s" % sorted(set(counts)))


@case(oscillator=lambda: plant.Oscillator(position=7.0))
async def lost_lock_cleared(bench):
    await bench.quick_start(7)
    await bench.until(lambda entry: entry["locked"], 2000, "lock")

    # phase loss
    bench.plant.oscillator.drift = 0.03
    await bench.until(lambda entry: not entry["locked"], 200, "loss of lock")
    entry = await bench.cycles(2)
    bench.check(entry["irq"] == 1, "irq low after loss of lock")
    bench.plant.oscillator.drift = 0.0
    await bench.until(lambda entry: entry["locked"], 2000, "relock")
    status = await bench.status()
    bench.check(status & LOST_LOCK, "lost_lock not sticky")

    # read-only bits and a write of 0 leave it
    await bench.write(STATUS, 0x00)
    await bench.write(STATUS, 0xFD)
    after = await bench.status()
    bench.check(after == status, "STATUS 0x%02x after writes without bit 1, was 0x%02x" % (after, status))
    error = await bench.write(STATUS, LOST_LOCK)
    bench.check(error == 0, "write of STATUS answered pslverr")
    after = await bench.status()
    bench.check(not after & LOST_LOCK, "lost_lock not cleared by a write of 1")
    bench.check(after & LOCKED and after >> 5 == PHASE["READY"], "STATUS 0x%02x after the clear" % after)
    entry = await bench.cycles(2)
    bench.check(entry["irq"] == 0, "irq high after the clear")

    # count loss with clean flags, in a window that opened while locked
    await bench.until(lambda entry: entry["window_done"], WINDOW_SPAN + 2, "end of a window")
    await bench.cycles(10)
    start = len(bench.trace)
    bench.plant.extra_pulses = 2 * control.COUNT_TOLERANCE
    await bench.until(lambda entry: not entry["locked"], 2 * WINDOW_SPAN, "loss by count")
    flags = [entry["flag"] for entry in bench.trace[start:]]
    bench.check(not any(flags), "flags unclean during the count loss")
    bench.check((await bench.status()) & LOST_LOCK, "lost_lock low after a count loss")


# A loss in READY brings the flag back through the rail check, and a standby
# request then starts the monitor afresh. Each first decision must come from a
# monitor that has finished its start, since the plant's answers are wrong
# until then.
@case(oscillator=lambda: plant.Oscillator(position=7.0))
async def monitor_start(bench):
    await bench.quick_start(7)
    ready = await bench.until(lambda entry: entry["locked"], 2000, "lock")
    await bench.cycles(20)
    bench.check(not bench.trace[-1]["mon_en"], "mon_en high in lock")

    # loss and return of the flag in READY
    bench.plant.oscillator.drift = 0.03
    lost = await bench.until(lambda entry: not entry["locked"], 200, "loss of lock")
    bench.plant.oscillator.drift = 0.0
    back = await bench.until(lambda entry: entry["locked"], 2000, "relock")
    bench.check_monitor_lead(lost, [control.RAIL_HIGH_TAP], "rail check after a loss")
    enabled = record.rise(bench.trace, "mon_en", lost)
    bench.check(all(entry["mon_en"] for entry in bench.trace[enabled:back + 1]),
                "mon_en fell before the flag returned")
    bench.check(all(entry["state"] == STATE["READY"] for entry in bench.trace[ready:back + 1]),
                "left READY during the loss")

    # kept code from a monitor started at the request
    await bench.cycles(20)
    vctrl = bench.plant.v_two
    request = len(bench.trace)
    await bench.write(CTRL, ENABLE | BANK_OVERRIDE | TRIM_OVERRIDE | STANDBY)
    entered = await bench.until_state(["STANDBY"], 200)
    bench.check_monitor_lead(request, KEEP_FIRST, "kept-code search")
    keep = bench.trace[entered]["keep"]
    expected = max(code for code in range(1 << control.KEEP_BITS) if plant.monitor_tap(code) < vctrl)
    bench.check(keep == expected, "kept code %d for vctrl %.3f V, expected %d" % (keep, vctrl, expected))


# ---------------------------------------------------------------- slip bound and rail check (N5, P1)
def limit_oscillator(residual_ppm, code=7, overlap=1.0):
    """Oscillator whose tuning range at code ends residual_ppm short of the
    target, too slow for a positive residual and too fast for a negative one."""
    reach = (1.0 + overlap) / 2.0 * plant.BANK_STEP
    end = 1.0 + reach if residual_ppm > 0 else 1.0 - reach
    return plant.Oscillator(position=code, overlap=overlap, drift=(1.0 - residual_ppm * 1e-6) / end - 1.0)


# Once vctrl has reached its rail, the feedback edge is placed 20 ps outside the
# early/late window on the side that the slip comes from, as a cycle slip
# brings it once every 1/slip cycles, so the phase then crosses the whole window
# at the rail. Only at 100 ppm is that crossing (2 W / slip, 320 cycles) longer
# than the clean run, so there the rail check alone keeps the flag low.
def tuning_limit_case(residual_ppm, vdd):
    async def body(bench):
        slip_ps = residual_ppm * 1e-6 * plant.PERIOD_PS
        crossing = 2 * plant.LOCK_SENSE_PS / abs(slip_ps)
        release = await bench.held_start(7)
        railed = [entry["vctrl"] for entry in bench.trace[-100:]]
        bench.check(min(railed) > plant.V_HIGH - 0.01 or max(railed) < plant.V_LOW + 0.01,
                    "vctrl %.3f to %.3f V before the crossing, not at a rail" % (min(railed), max(railed)))
        slip = bench.trace[-1]["slip"]
        side = -1 if residual_ppm > 0 else 1
        bench.plant.place_feedback(side * (plant.LOCK_SENSE_PS + 20), 7)
        crossed = len(bench.trace)
        await bench.cycles(round(crossing) + 100)
        flagged = [entry for entry in bench.trace[release:] if entry["locked"]]
        bench.check(not flagged, "lock flag for %d cycles at the tuning limit" % len(flagged))
        longest, checks = bench.clean_runs(crossed)
        if crossing > control.LOCK_CLEAN_CYCLES + control.SYNC_STAGES:
            bench.check(checks > 0, "no rail check although the phase crossed the window at the rail")
        bench.note("vctrl %.3f V, slip %.0f ppm, clean run at the rail %d cycles, %d rail checks"
                   % (bench.trace[-1]["vctrl"], slip, longest, checks))
    name = "tuning_limit_%s_%dppm" % ("slow" if residual_ppm > 0 else "fast", abs(residual_ppm))
    body.__name__ = name
    body.__qualname__ = name
    return name, case(oscillator=lambda: limit_oscillator(residual_ppm),
                      plant_options=lambda: {"vdd": vdd})(body)


# The high tap is lowest against the rail at the highest supply, and the low
# tap is highest above its rail at the lowest one.
for _residual in (100, 300, 800, 2000):
    for _sign, _vdd in ((1, 1.89), (-1, 1.71)):
        _name, _test = tuning_limit_case(_sign * _residual, _vdd)
        globals()[_name] = _test
del _residual, _sign, _vdd, _name, _test


@case(oscillator=lambda: plant.Oscillator(position=7.0, drift=500e-6),
      plant_options=lambda: {"hold_vctrl": plant.V_MID})
async def slip_500ppm_mid_range(bench):
    release = await bench.held_start(7, HELD_CYCLES + 2200)
    flagged = [entry for entry in bench.trace[release:] if entry["locked"]]
    bench.check(not flagged, "lock flag for %d cycles while slipping 500 ppm" % len(flagged))
    bench.check(all(abs(entry["vctrl"] - plant.V_MID) < 1e-6 for entry in bench.trace[release:]),
                "vctrl left mid-range")
    longest, _ = bench.clean_runs(release)
    bench.check(longest >= 2 * plant.LOCK_SENSE_PS / 5 - 2, "phase never crossed the window (longest clean run %d)"
                % longest)
    bench.note("slip %.0f ppm with vctrl at %.3f V, longest clean run %d cycles"
               % (bench.trace[-1]["slip"], plant.V_MID, longest))


def lock_point_case(name, vctrl, vdd):
    """A lock point at an end of the range in use, at the supply where its
    rail-check tap is nearest, must still raise the flag."""
    async def body(bench):
        start, end = await bench.quick_start(7)
        bench.check_ready(await bench.status())
        bench.check(abs(bench.plant.v_two - vctrl) < 0.01, "lock point %.3f V" % bench.plant.v_two)
        bench.note("lock point %.3f V at %.2f V supply, taps %.3f and %.3f V"
                   % (bench.plant.v_two, vdd, plant.monitor_tap(control.RAIL_LOW_TAP, vdd),
                      plant.monitor_tap(control.RAIL_HIGH_TAP, vdd)))
    body.__name__ = name
    body.__qualname__ = name
    offset = plant.Oscillator().gain * (vctrl - plant.V_MID) / plant.TARGET_HZ
    return case(oscillator=lambda: plant.Oscillator(position=7.0, overlap=2.5, drift=-offset),
                plant_options=lambda: {"vdd": vdd})(body)


lock_point_117v_at_171v = lock_point_case("lock_point_117v_at_171v", 1.17, 1.71)
lock_point_057v_at_189v = lock_point_case("lock_point_057v_at_189v", 0.57, 1.89)


# ---------------------------------------------------------------- registers
@case(oscillator=lambda: plant.Oscillator(position=7.0))
async def apb_errors(bench):
    await bench.quick_start(7, 21)
    before = await bench.registers()
    bench.check(before[BANK] == 7 and before[TRIM] == 21, "BANK %d, TRIM %d read back" % (before[BANK], before[TRIM]))
    start = len(bench.trace)
    for address, data in ((COUNT_LOW, 0xA5), (COUNT_HIGH, 0x5A), (6, 0xFF), (7, 0x00)):
        bench.check(await bench.write(address, data) == 1, "write of 0x%x without pslverr" % address)
    for address in (6, 7):
        data, error = await bench.read(address)
        bench.check(error == 1 and data == 0, "read of 0x%x gave 0x%02x, pslverr %d" % (address, data, error))
    after = await bench.registers()
    windows = sum(entry["window_done"] for entry in bench.trace[start:])
    compared = 4 if windows else 6
    bench.check(after[:compared] == before[:compared],
                "registers %s after refused writes, were %s" % (after, before))
    entry = bench.trace[-1]
    bench.check(entry["bank"] == 7 and entry["trim"] == 21 and entry["state"] == STATE["READY"],
                "pins changed by refused writes")


@case(oscillator=lambda: plant.Oscillator(position=3.2))
async def overrides(bench):
    start, end = await bench.quick_start(3, 9)
    visited = bench.visited(start, end + 1)
    bench.check("SEARCH" not in visited and "TRIM" not in visited, "sequence %s" % visited)
    entry = bench.trace[end]
    bench.check(entry["bank"] == 3 and entry["trim"] == 9, "pins bank %d trim %d" % (entry["bank"], entry["trim"]))
    bench.check_ready(await bench.status())


# ---------------------------------------------------------------- standby (R8)
@case(oscillator=lambda: plant.Oscillator(position=9.3))
async def standby_and_wake(bench):
    _, end = await bench.cold_start()
    ready = dict(bench.trace[end])
    vctrl = bench.plant.v_two

    await bench.set_pin("standby", 1)
    entered = await bench.until_state(["STANDBY"], 200)
    keep = bench.trace[entered]["keep"]
    expected = max(code for code in range(1 << control.KEEP_BITS) if plant.monitor_tap(code) < vctrl)
    bench.check(keep == expected, "kept code %d for vctrl %.3f V, expected %d" % (keep, vctrl, expected))
    monitor = [entry["mon_en"] for entry in bench.trace[end + 1:entered + 1]]
    bench.check(any(monitor) and monitor[-1] == 0, "mon_en not asserted during the kept-code search only")
    bench.check_monitor_lead(end, KEEP_FIRST, "kept-code search")
    stays = dict(record.durations(bench.trace, end, entered + 1))
    bench.check(stays.get(STATE["KEEP"]) == control.keep_cycles(),
                "KEEP lasted %s cycles, expected %d" % (stays.get(STATE["KEEP"]), control.keep_cycles()))
    entry = await bench.cycles(50)
    bench.check((entry["vco_en"], entry["cp_en"], entry["preset"], entry["div_rst"], entry["pfd_rst"])
                == (0, 0, 1, 1, 1), "standby outputs %s" % entry)
    bench.check(entry["bank"] == ready["bank"] and entry["trim"] == ready["trim"], "codes lost in standby")
    bench.check(abs(bench.plant.v_two - plant.tap(keep)) < 0.01, "vctrl %.3f V not at the kept tap" % bench.plant.v_two)

    # a little drift while asleep, then wake
    bench.plant.oscillator.drift = -0.003
    await bench.cycles(200)
    await bench.set_pin("standby", 0)
    woke = len(bench.trace)
    back = await bench.until_state(["READY", "FAIL"], COLD_LIMIT)
    visited = bench.visited(woke, back + 1)
    bench.check(visited[-4:] == ["STANDBY", "WAKE_VCO", "WAKE_LOCK", "READY"]
                or visited[-3:] == ["WAKE_VCO", "WAKE_LOCK", "READY"], "wake sequence %s" % visited)
    entry = bench.trace[back]
    bench.check(entry["bank"] == ready["bank"] and entry["trim"] == ready["trim"], "codes changed by the wake")
    bench.check_ready(await bench.status())
    bench.note("relock %d cycles from the standby pin's fall" % (back - woke))


@case(oscillator=lambda: plant.Oscillator(position=9.3))
async def wake_far_off_relocks(bench):
    _, end = await bench.cold_start()
    code = bench.trace[end]["bank"]
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.until_state(["STANDBY"], 200)

    # 0.5% slower, inside the varactor's reach from the kept voltage
    bench.plant.oscillator.drift = -0.005
    await bench.cycles(100)
    woke = len(bench.trace)
    await bench.write(CTRL, ENABLE)
    back = await bench.until_state(["READY", "FAIL"], COLD_LIMIT)
    visited = bench.visited(woke, back + 1)
    bench.check("BIAS" not in visited and visited[-2:] == ["WAKE_LOCK", "READY"], "sequence %s" % visited)
    bench.check(bench.trace[back]["bank"] == code, "bank changed by the wake")
    bench.check_ready(await bench.status())
    release = record.first(bench.trace, lambda entry: entry["state"] == STATE["WAKE_LOCK"], woke, "wake lock")
    slips = [entry["slip"] for entry in bench.trace[release:back]
             if entry["slip"] is not None and abs(entry["slip"]) > SLIP_BOUND_PPM]
    bench.note("flag %d cycles after the release, %d cycles slipping beyond %.0f ppm first"
               % (back - release, len(slips), SLIP_BOUND_PPM))


@case(oscillator=lambda: plant.Oscillator(position=9.3))
async def wake_hot_falls_back(bench):
    _, end = await bench.cold_start()
    cold_code = bench.trace[end]["bank"]
    await bench.write(CTRL, ENABLE | STANDBY)
    await bench.until_state(["STANDBY"], 200)

    # 125 C after a search at -40 C: two steps slower
    bench.plant.oscillator.drift = -0.03
    await bench.cycles(100)
    woke = len(bench.trace)
    await bench.write(CTRL, ENABLE)
    back = await bench.until_state(["READY", "FAIL"], COLD_LIMIT + control.WAKE_TIMEOUT_CYCLES)
    visited = bench.visited(woke, back + 1)
    fallback = record.first(bench.trace, lambda entry: entry["state"] == STATE["BIAS"], woke, "fall-back")
    bench.check(not any(entry["locked"] for entry in bench.trace[woke:fallback]), "lock flag before the fall-back")
    bench.check("WAKE_LOCK" in visited and visited[visited.index("WAKE_LOCK") + 1] == "BIAS",
                "sequence %s" % visited)
    stays = dict(record.durations(bench.trace, woke, back + 1))
    bench.check(stays.get(STATE["WAKE_LOCK"]) == control.WAKE_TIMEOUT_CYCLES,
                "wake waited %s cycles for lock" % stays.get(STATE["WAKE_LOCK"]))
    hot_code = bench.trace[back]["bank"]
    nearest = bench.plant.oscillator.nearest_codes()[0]
    bench.check(hot_code == nearest, "bank %d after the fall-back, nearest %d" % (hot_code, nearest))
    bench.check_ready(await bench.status(), WAKE_FALLBACK)
    bench.note("code %d cold, %d hot" % (cold_code, hot_code))


# ---------------------------------------------------------------- restart
@case(oscillator=lambda: plant.Oscillator(position=6.6))
async def restart_in_search(bench):
    await bench.write(CTRL, ENABLE)
    await bench.until_state(["SEARCH"], 500)
    await bench.cycles(400)
    restart = len(bench.trace)
    await bench.write(CTRL, ENABLE | RESTART)
    end = await bench.until_state(["READY", "FAIL"], COLD_LIMIT)
    off = record.first(bench.trace, lambda entry: entry["state"] == STATE["OFF"], restart, "off state")
    entry = bench.trace[off]
    bench.check((entry["bias_en"], entry["vco_en"], entry["cp_en"], entry["preset"], entry["div_rst"],
                 entry["pfd_rst"], entry["chop"], entry["strobe"]) == (0, 0, 0, 0, 1, 1, 0, 0),
                "outputs in the off state %s" % entry)
    visited = bench.visited(off, end + 1)
    bench.check(visited == ["OFF", "BIAS", "VCO", "SEARCH", "PUMP", "LOCK", "TRIM", "READY"],
                "sequence after restart %s" % visited)
    stays = dict(record.durations(bench.trace, off, end + 1))
    bench.check(stays.get(STATE["SEARCH"]) == control.search_cycles(),
                "search after restart lasted %s cycles" % stays.get(STATE["SEARCH"]))
    nearest = bench.plant.oscillator.nearest_codes()[0]
    bench.check(bench.trace[end]["bank"] == nearest, "bank %d, nearest %d" % (bench.trace[end]["bank"], nearest))
    bench.check_ready(await bench.status())


# ---------------------------------------------------------------- lock time-out (R2)
@case(oscillator=lambda: plant.Oscillator(position=7.3, stiff_codes=[7]))
async def retry_other_code(bench):
    start, end = await bench.cold_start()
    visited = bench.visited(start, end + 1)
    bench.check(visited.count("RETRY") == 1, "sequence %s" % visited)
    bench.check(bench.trace[end]["bank"] == 8, "bank %d, expected 8" % bench.trace[end]["bank"])
    bench.check_ready(await bench.status())


@case(oscillator=lambda: plant.Oscillator(position=7.3, stiff_codes=[7, 8]))
async def retry_fails(bench):
    start, end = await bench.cold_start()
    visited = bench.visited(start, end + 1)
    bench.check(visited.count("RETRY") == 1 and visited[-1] == "FAIL", "sequence %s" % visited)
    status = await bench.status()
    bench.check(status & SEARCH_FAIL and not status & LOCKED, "STATUS 0x%02x" % status)
