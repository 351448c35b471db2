# ----------------------------------------------------------------------------
# plant.py : analog plant around albiq_ctrl for the logic bench
# ----------------------------------------------------------------------------
import math
import random

from albiq import control

# ---------------------------------------------------------------- loop constants
PERIOD_PS      = round(1e12 / control.REFERENCE_HZ)
TARGET_HZ      = control.REFERENCE_HZ * control.RATIO
ICP            = 880e-6
R_ZERO         = 4.65e3
C_ONE          = 78.4e-12
C_TWO          = 1.7e-12
V_LOW          = 0.35
V_HIGH         = 1.35
VDD            = 1.8
LOCK_SENSE_PS  = 160           # early/late window W at the slowest corner, the widest
PRESET_TAU_PS  = 20e3
FB_HIGH_PS     = 5000
SUBSTEP_PS     = 250
START_ERROR_PS = 200
BANK_STEP      = 0.008         # nominal bank step, 10.24 counts against the logic's 10

# ---------------------------------------------------------------- prescaler constants
I_RATIO        = control.RATIO // control.FEEDBACK_RATIO     # oscillator cycles an I cycle
RUN_DELAY_PS   = 300           # run after the reference edge
PRE_DELAY_PS   = 150           # pre after the I edge that toggles it

# ---------------------------------------------------------------- sensor constants
SENSOR_MV_PER_DEG = 20.0
TRIM_DEG_PER_CODE = 0.25
SENSOR_POLES_PS   = (50e3, 20e3)
CMP_DELAY_PS      = 2000
MONITOR_START_PS  = 300e3     # vkeep's soft start after mon_en
TRIM_MID          = 1 << (control.TRIM_BITS - 1)
KEEP_TAPS         = 1 << control.KEEP_BITS

# ---------------------------------------------------------------- kept-voltage DAC
# vkeep's string is 61 units. Tap k sits 13.5 + k units up with preset on and
# 13 + k with mon_en high, so the monitor rounds vctrl to the nearest tap.
STRING_UNITS   = 61.0
PRESET_BOTTOM  = 13.5
MONITOR_BOTTOM = 13.0


def tap(code, vdd=VDD):
    """Preset tap of the kept-voltage DAC."""
    return vdd * (PRESET_BOTTOM + code) / STRING_UNITS


def monitor_tap(code, vdd=VDD):
    """Tap that the vctrl monitor compares with while mon_en is high."""
    return vdd * (MONITOR_BOTTOM + code) / STRING_UNITS


V_MID = tap(control.KEEP_MID)


# ---------------------------------------------------------------- oscillator
class Oscillator:
    """Bank of BANK_STEP steps, higher code slower, and a varactor range of
    (1 + overlap) steps centred on V_MID.

    position is the fractional code that runs at the target with vctrl at
    V_MID, so a target 0.05 step above code 5 is position 4.95.
    """

    def __init__(self, position=7.4, overlap=1.0, gain=75e6, step=BANK_STEP, drift=0.0, stiff_codes=()):
        self.position = position
        self.overlap = overlap
        self.gain = gain
        self.step = step
        self.drift = drift
        self.stiff_codes = set(stiff_codes)

    def centre(self, code):
        return TARGET_HZ * (1.0 + self.step) ** (self.position - code) * (1.0 + self.drift)

    def frequency(self, code, vctrl):
        centre = self.centre(code)
        if code in self.stiff_codes:
            return centre
        half = (1.0 + self.overlap) / 2.0 * self.step * centre / self.gain
        return centre + self.gain * min(max(vctrl - V_MID, -half), half)

    def nearest_codes(self):
        """Codes whose range holds the target, nearest first."""
        codes = [code for code in range(1 << control.BANK_BITS)
                 if abs(self.centre(code) - TARGET_HZ) <= (1.0 + self.overlap) / 2.0 * self.step * self.centre(code)]
        return sorted(codes, key=lambda code: abs(self.centre(code) - TARGET_HZ))


# ---------------------------------------------------------------- I/Q sensor
class Sensor:
    """XOR and XNOR sensor after its two-pole filter, with a comparator
    whose inputs swap when chop is high."""

    def __init__(self, error_deg=1.3, offset_mv=0.0, stuck=None):
        self.error_deg = error_deg
        self.offset_mv = offset_mv
        self.stuck = stuck
        self.first = 0.0
        self.second = 0.0

    def spacing_error(self, trim):
        return self.error_deg + TRIM_DEG_PER_CODE * (trim - TRIM_MID)

    def balance(self):
        """Trim code, as a real number, that nulls the spacing error."""
        return TRIM_MID - self.error_deg / TRIM_DEG_PER_CODE

    def settle(self, trim, duration_ps):
        target = SENSOR_MV_PER_DEG * self.spacing_error(trim)
        self.first += (target - self.first) * (1.0 - math.exp(-duration_ps / SENSOR_POLES_PS[0]))
        self.second += (self.first - self.second) * (1.0 - math.exp(-duration_ps / SENSOR_POLES_PS[1]))

    def decide(self, chop):
        if self.stuck is not None:
            return int(self.stuck)
        signal = -self.second if chop else self.second
        return int(signal + self.offset_mv > 0.0)


# ---------------------------------------------------------------- loop
class Plant:
    """Phase-domain loop driven one reference period at a time.

    interval() takes the logic's outputs just after a reference edge and
    returns the pin changes until the next edge as (offset_ps, pin, value).
    """

    def __init__(self, oscillator=None, sensor=None, seed=1, vdd=VDD, window_ps=LOCK_SENSE_PS, hold_vctrl=None):
        self.oscillator = oscillator or Oscillator()
        self.sensor = sensor or Sensor()
        self.random = random.Random(seed)
        self.vdd = vdd
        self.window_ps = window_ps
        self.hold_vctrl = hold_vctrl
        self.v_one = V_MID
        self.v_two = V_MID
        self.phase = 0.0
        self.pfd = 0
        self.pfd_from = None
        self.running = False
        self.first_edge = None
        self.samples = []
        self.flags = {"early": 0, "late": 0}
        self.carry = []
        self.cmp = 0
        self.above = 0
        self.monitor_cycles = 0
        self.last_strobe = 0
        self.count_error = 0
        self.window_cycle = 0
        self.extra_pulses = 0
        self.dither = False
        self.dither_next = 1
        self.fb_edges = 0
        self.fb_times = []
        self.now = 0
        self.i_phase = self.random.random()
        self.i_edges = []
        self.prescaler = self.random.randrange(2)
        self.run_before = 0
        self.pre_edges = 0
        self.drive_pre = True

    # ------------------------------------------------------------ one period
    def interval(self, pins):
        shifted = [(time - PERIOD_PS, pin, value) for time, pin, value in self.carry]
        events = [event for event in shifted if event[0] < PERIOD_PS]
        self.carry = [event for event in shifted if event[0] >= PERIOD_PS]
        self.samples = [(time - PERIOD_PS, kind) for time, kind in self.samples]

        code = pins["bank"]
        vco_on = bool(pins["vco_en"])
        if pins["div_rst"]:
            self.running = False
            self.first_edge = None
        elif not self.running:
            self.running = True
            self.first_edge = PERIOD_PS + START_ERROR_PS
        if pins["pfd_rst"]:
            self.pfd = 0
            self.pfd_from = None
        elif self.pfd_from is None:
            self.pfd_from = PERIOD_PS // 2
        pfd_active = self.pfd_from is not None and self.pfd_from <= 0
        pump_on = bool(pins["cp_en"]) and not pins["preset"] and pfd_active

        self.i_edges = []
        if self.dither:
            pulses = self._dither(events)
        else:
            pulses = self._loop(pins, code, vco_on, pfd_active, pump_on, events)

        if self.pfd_from is not None:
            self.pfd_from -= PERIOD_PS
        if self.first_edge is not None:
            self.first_edge -= PERIOD_PS
        self.fb_times += [self.now + rise for rise, _ in pulses]
        del self.fb_times[:-(control.LOCK_CLEAN_CYCLES + 64)]
        self._prescale(pins, events)
        self._sensor_and_monitor(pins, events)
        self.now += PERIOD_PS
        return self._finish(events)

    def slip_ppm(self, cycles):
        """Feedback frequency error over the last cycles feedback periods, or None."""
        if len(self.fb_times) <= cycles:
            return None
        span = self.fb_times[-1] - self.fb_times[-1 - cycles]
        return (cycles * PERIOD_PS / span - 1.0) * 1e6

    def place_feedback(self, offset_ps, code):
        """Move the feedback phase so that the next edge falls offset_ps after
        a reference edge (negative: before it), as a cycle slip would bring it."""
        rate = self.oscillator.frequency(code, self.v_two) / control.RATIO / 1e12
        wanted = self.now + (offset_ps - self.now) % PERIOD_PS
        if wanted - self.now < 1.0:
            wanted += PERIOD_PS
        self.phase = 1.0 - (wanted - self.now) * rate

    def _loop(self, pins, code, vco_on, pfd_active, pump_on, events):
        # reference edge
        if pfd_active:
            self.pfd = 0 if self.pfd == -1 else 1
        self.samples.append((self.window_ps, "late"))

        pulses = []
        time = 0.0
        while time < PERIOD_PS:
            frequency = self.oscillator.frequency(code, self.v_two) if vco_on else 0.0
            fb_rate = frequency / control.RATIO / 1e12
            if not self.running or fb_rate <= 0.0:
                to_edge = math.inf
            elif self.first_edge is not None:
                to_edge = max(self.first_edge - time, 0.0)
            else:
                to_edge = (1.0 - self.phase) / fb_rate
            to_sample = min([sample - time for sample, _ in self.samples] + [math.inf])
            busy = pins["preset"] or self._current(pump_on) != 0.0 or abs(self.v_two - self.v_one) > 1e-6
            step = min(to_edge, max(to_sample, 0.0), PERIOD_PS - time, SUBSTEP_PS if busy else math.inf)

            self._filter(step, pins, pump_on)
            if self.running and self.first_edge is None:
                self.phase += fb_rate * step
            if self.running and fb_rate > 0.0:
                self._advance_i(time, control.FEEDBACK_RATIO * fb_rate, step)
            time += step

            if step == to_edge:
                pulses.append((time, FB_HIGH_PS))
                self.phase = 0.0
                self.first_edge = None
                self.fb_edges += 1
                if pfd_active:
                    self.pfd = 0 if self.pfd == 1 else -1
                self.samples.append((time + self.window_ps, "early"))
            if self.pfd_from is not None and not pfd_active and time >= self.pfd_from:
                pfd_active = True
            self._take_samples(time, pfd_active, events)
        return pulses

    # ------------------------------------------------------------ filter and pump
    def _filter(self, step, pins, pump_on):
        if step <= 0.0:
            return
        if pins["preset"]:
            target = tap(pins["keep"], self.vdd)
            weight = 1.0 - math.exp(-step / PRESET_TAU_PS)
            self.v_one += (target - self.v_one) * weight
            self.v_two += (target - self.v_two) * weight
            return
        if self.hold_vctrl is not None:
            self.v_one = self.v_two = self.hold_vctrl
            return
        current = self._current(pump_on)
        remaining = step
        while remaining > 0.0:
            dt = min(remaining, SUBSTEP_PS) * 1e-12
            through = (self.v_two - self.v_one) / R_ZERO
            self.v_two += (current - through) / C_TWO * dt
            self.v_one += through / C_ONE * dt
            remaining -= SUBSTEP_PS
        self.v_two = min(max(self.v_two, V_LOW - 0.05), V_HIGH + 0.05)

    def _current(self, pump_on):
        """Pump current into vctrl; none beyond a rail or while vctrl is held."""
        current = ICP * self.pfd if pump_on and self.hold_vctrl is None else 0.0
        if (current > 0 and self.v_two >= V_HIGH) or (current < 0 and self.v_two <= V_LOW):
            current = 0.0
        return current

    # ------------------------------------------------------------ lock-sense flip-flops
    def _take_samples(self, time, pfd_active, events):
        due = [sample for sample in self.samples if sample[0] <= time]
        self.samples = [sample for sample in self.samples if sample[0] > time]
        for sample_time, kind in due:
            if kind == "late":
                value = int(pfd_active and self.pfd == 1)
            else:
                value = int(pfd_active and self.pfd == -1)
            if value != self.flags[kind]:
                self.flags[kind] = value
                events.append((sample_time, kind, value))

    # ------------------------------------------------------------ I and the prescaler
    def _advance_i(self, time, rate, step):
        """I rising edges while the phase advances by rate * step."""
        start = self.i_phase
        self.i_phase += rate * step
        edge = math.floor(start) + 1
        while edge <= self.i_phase:
            self.i_edges.append((time + (edge - start) / rate, 0.5 / rate))
            edge += 1
        if self.i_phase > 1e6:
            self.i_phase -= 1e6

    # The prescaler's latch passes an I edge when run was high at the I
    # low phase before it. A dropped or added edge mid-window stands for the
    # window's ends resolving the other way, and added edges sit half an I
    # low phase after a real one.
    def _prescale(self, pins, events):
        if not self.drive_pre:
            return
        run = pins["run"]
        searching = run and pins["pfd_rst"]
        self.window_cycle = self.window_cycle + 1 if searching else 0
        enabled = []
        for time, half in self.i_edges:
            level = run if time - half >= RUN_DELAY_PS else self.run_before
            if level:
                enabled.append(time)
        if enabled and self.count_error and self.window_cycle == control.WINDOW_CYCLES // 2:
            if self.count_error < 0:
                enabled = enabled[1:]
            else:
                self.extra_pulses += self.count_error
        if enabled and self.extra_pulses:
            self.extra_pulses -= 1
            enabled.append(enabled[0] + 250)
            enabled.sort()
        for time in enabled:
            self.prescaler ^= 1
            self.pre_edges += self.prescaler
            events.append((time + PRE_DELAY_PS, "pre", self.prescaler))
        self.run_before = run

    # ------------------------------------------------------------ dithered feedback
    def _dither(self, events):
        """fb edges 1 ps either side of each reference edge, flags clean."""
        pulses = []
        if self.dither_next > 0:
            pulses.append((1, FB_HIGH_PS))
        self.dither_next = self.random.choice((-1, 1))
        if self.dither_next < 0:
            pulses.append((PERIOD_PS - 1, FB_HIGH_PS))
        for kind in ("early", "late"):
            if self.flags[kind]:
                self.flags[kind] = 0
                events.append((self.window_ps, kind, 0))
        self.samples = []

        # I edges 1 ps either side of the latch's decision point, so the
        # window's ends resolve both ways
        half = PERIOD_PS / control.RATIO * I_RATIO / 2
        for index in range(control.FEEDBACK_RATIO):
            self.i_edges.append((RUN_DELAY_PS + half + index * 2 * half + self.dither_next, half))
        return pulses

    # ------------------------------------------------------------ sensor and monitor
    def _sensor_and_monitor(self, pins, events):
        self.sensor.settle(pins["trim"], PERIOD_PS)
        if pins["strobe"] and not self.last_strobe:
            value = self.sensor.decide(pins["chop"])
            if value != self.cmp:
                self.cmp = value
                events.append((CMP_DELAY_PS, "cmp", value))
        self.last_strobe = pins["strobe"]
        # Until its bias is up the monitor gives the wrong answer, which is
        # harder on the logic than the transistor monitor's parked low.
        self.monitor_cycles = self.monitor_cycles + 1 if pins["mon_en"] else 0
        above = int(bool(pins["mon_en"]) and self.v_two > monitor_tap(pins["keep"], self.vdd))
        if self.monitor_cycles and (self.monitor_cycles - 1) * PERIOD_PS + CMP_DELAY_PS < MONITOR_START_PS:
            above = 1 - above
        if above != self.above:
            self.above = above
            events.append((CMP_DELAY_PS, "above", above))

    def _finish(self, events):
        now = []
        for time, pin, value in events:
            time = int(round(time))
            if time >= PERIOD_PS:
                self.carry.append((time, pin, value))
            else:
                now.append((max(time, 1), pin, value))
        now.sort(key=lambda event: event[0])
        return now
