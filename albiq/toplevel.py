# ----------------------------------------------------------------------------
# toplevel.py : decks of the whole albiq top level
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from albiq import measure, oscillator, spice

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
REFERENCE_EDGE = 100e-12
REFERENCE_OHMS = 50
LOGIC_OHMS = 1000              # standard-cell output driving an IP pin
LOGIC_EDGE = 100e-12
LOAD = "100f"                  # serializer input on each phase
STEP = 10e-12                  # 50 points an oscillator cycle
TRIM_MID = 16
LOGIC_DELAY = 0.3e-9           # logic's outputs after its reference edge
HOLD_CYCLES = 4                # reference cycles before bench sources let go
HELD_BY = 5e-9                 # the logic's reset values reach the pins by then

LOGIC_OUTPUTS = (["bias_en", "vco_en", "cp_en", "preset", "pfd_rst", "div_rst"]
                 + ["b%d" % bit for bit in range(4)]
                 + ["t%d" % bit for bit in range(5)]
                 + ["k%d" % bit for bit in range(5)]
                 + ["mon_en", "chop", "strobe", "run"])
LOGIC_INPUTS = ["ref", "pre", "early", "late", "cmp", "above"]

PINS = ("ref_in i q ib qb tank_p tank_n bias_en vco_en cp_en preset pfd_rst div_rst"
        " b0 b1 b2 b3 t0 t1 t2 t3 t4 k0 k1 k2 k3 k4 mon_en above"
        " chop strobe run pre ref fb early late cmp vdd vss").split()


class DeckError(RuntimeError):
    pass


# ---------------------------------------------------------------- levels
def code_bits(prefix, code, count):
    """Pin name and 0 or 1 for each bit of code, least significant first."""
    if int(code) != code or not 0 <= code < (1 << count):
        raise DeckError("code %r does not fit %d bits" % (code, count))
    return [("%s%d" % (prefix, bit), (int(code) >> bit) & 1) for bit in range(count)]


def static_levels(code, trim=TRIM_MID, keep=16):
    """Logic output levels (0 or 1) for a running loop at one bank code."""
    levels = {"bias_en": 1, "vco_en": 1, "cp_en": 1, "preset": 0, "pfd_rst": 1,
              "div_rst": 1, "mon_en": 0, "chop": 0, "strobe": 0, "run": 0}
    for name, bit in code_bits("b", code, 4) + code_bits("t", trim, 5) + code_bits("k", keep, 5):
        levels[name] = bit
    return levels


def falling(vdd, at, edge=LOGIC_EDGE):
    return "pwl(0 %g %.12e %g %.12e 0)" % (vdd, at, vdd, at + edge)


def let_go(source_delay):
    """When bench sources drop div_rst and pfd_rst, just after a reference edge.

    The oscillator's start moves vctrl by tens of millivolts through the
    varactors, and that charge spreads into C1 through R in about 9 ns
    (R times C2), so the loop is let go HOLD_CYCLES periods in, once vctrl
    has settled. Otherwise the reference that is matched at the release
    would be off by the rest of that relaxation.
    """
    return source_delay + HOLD_CYCLES * REFERENCE_PERIOD + REFERENCE_EDGE + LOGIC_DELAY


# ---------------------------------------------------------------- preset voltage
def preset_voltage():
    """vctrl preset of the bank search at this corner.

    albiq.oscillator.preset_voltage() gives it once the preset DAC is
    simulated there. Until then the plan's 0.85 V stands in, and a note
    says so on every run that uses it.
    """
    if hasattr(oscillator, "preset_voltage"):
        return float(oscillator.preset_voltage())
    print("note: preset voltage 0.85 V is a stand-in, albiq.oscillator.preset_voltage() is missing",
          flush=True)
    return 0.85


# ---------------------------------------------------------------- deck lines
def logic_lines(levels, vdd):
    """Bench sources in place of the logic's outputs, each through its own
    output resistance. A value is a level (0 or 1) or a source text."""
    missing = [name for name in LOGIC_OUTPUTS if name not in levels]
    unknown = [name for name in levels if name not in LOGIC_OUTPUTS]
    if missing or unknown:
        raise DeckError("logic levels missing %s, unknown %s" % (missing, unknown))
    lines = ["* logic outputs from bench sources"]
    for name in LOGIC_OUTPUTS:
        value = levels[name]
        if value in (0, 1):
            value = "%g" % (vdd * value)
        lines.append("Vl_%-8s l_%-8s 0  %s" % (name, name, value))
        lines.append("Rl_%-8s l_%-8s %-8s %d" % (name, name, name, LOGIC_OHMS))
    return lines


def reference_lines(delay, vdd, period=REFERENCE_PERIOD):
    """Reference pulse through its 50 ohm source, first edge starting at delay."""
    high = period / 2 - REFERENCE_EDGE
    return ["* reference through its 50 ohm source",
            "Vref ref_src 0 pulse(0 %g %.12e %.4e %.4e %.12e %.12e)"
            % (vdd, delay, REFERENCE_EDGE, REFERENCE_EDGE, high, period),
            "Rref ref_src ref_in %d" % REFERENCE_OHMS]


def device_lines(vdd, vctrl, load=LOAD, tank_ic=True):
    """albiq, its coil and the serializer loads, started near lock.

    tank_ic False leaves the tank's initial voltages out, and the tank then
    starts from Cimbalance once vco_en rises. A uic run that set the tank
    apart with every other node at 0 stopped at its first step at ss.
    """
    lines = [
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "* device under test, coil and serializer loads",
        "Xdut %s albiq" % " ".join(PINS),
        "Xcoil tank_p tank_n vss coil",
        "Cimbalance tank_p 0 1f  $ coil end mismatch, starts the tank when vco_en rises",
        "Cload_i  i  0 %s" % load,
        "Cload_q  q  0 %s" % load,
        "Cload_ib ib 0 %s" % load,
        "Cload_qb qb 0 %s" % load,
        "Cw_early early 0 5f  $ wire, estimate: logic input",
        "Cw_late  late  0 5f  $ wire, estimate: logic input",
        "Cw_cmp   cmp   0 5f  $ wire, estimate: logic input",
        "Cw_above above 0 5f  $ wire, estimate: logic input",
        "Cl_pre   pre   0 4f  $ counter clock buffer and synchroniser inputs",
        "Rabove   above 0 1meg  $ keeps the monitor output defined while nothing drives it",
    ]
    # The pump's replica node is tied to vctrl while the pump is off, and its
    # 8 pF would take a share of C1's charge if it started at 0.
    initial = ".ic v(xdut.vctrl)=%.4f v(xdut.xlf.zero)=%.4f v(xdut.xcp.replica)=%.4f" % (vctrl, vctrl, vctrl)
    if tank_ic:
        lines.append("* tank kicked so the oscillator starts at once")
        initial += " v(tank_p)=%.4f v(tank_n)=%.4f" % (0.6 * vdd + 0.02, 0.6 * vdd - 0.02)
    return lines + [initial]


# ---------------------------------------------------------------- step pacing
PACE_HZ = 12.6e9               # sets the simulator's own step near 10 ps
PACE_PHASES = 3


def pacing_lines(gate):
    """Bench sines whose truncation error holds the simulator's step near
    STEP while gate (an expression from 0 to 1) is high.

    A maximum step would hold the whole run at 10 ps, the quiet bias wait
    too, and an XSPICE clock's events cut the integration to first order at
    every step they force. Three sines 120 degrees apart on their own
    capacitors keep the error estimate, and with it the step, at 9.4 to
    10.8 ps (mean 10.0 ps) with trtol at 7, where the tuning runs put 50
    points an oscillator cycle.
    """
    lines = ["* step pacing, bench nodes only"]
    for index in range(PACE_PHASES):
        lines += ["Bpace%d pace%d 0 V = (%s) * sin(%.9g * time + %.9g)"
                  % (index, index, gate, 2 * np.pi * PACE_HZ, 2 * np.pi * index / PACE_PHASES),
                  "Cpace%d pace%d 0 1p" % (index, index)]
    return lines


# ---------------------------------------------------------------- placed release
def placed_control(outfile, vectors, vdd, source_delay, fbdiv_delay, start_error,
                   settle, match_reference=False, rule=None):
    """Control block that places the loop's first edge pair while it runs.

    The run stops when the retimer lets go of the PFD, and again 3 ns
    later, after the third I edge from the release. The ring's release
    latches put the fourth I edge as late as 3.5 to 4 ns at ss, too near
    the moved reference edge to wait for. The PFD is watched only from
    HELD_BY on, because co-simulated logic drives its reset values from its
    first evaluation and not from t = 0. The fifth I edge and the first
    feedback edge are predicted from the I period and fbdiv_delay, and the
    reference source is moved once so that its next edge reaches the PFD
    start_error ahead of that feedback edge (negative for an early feedback).
    With match_reference the reference period is also set to 20 oscillator
    periods as measured after the release, so the loop starts in lock. The
    run ends settle after that edge, or, with a SettleRule, once the rule
    is met or its cycle limit is reached.
    """
    half = vdd / 2
    period = "%.12e" % REFERENCE_PERIOD
    if match_reference:
        period = "5 * (i_third - i_first) / 2"
    # KLU halves the time of a whole top-level transient against SPARSE;
    # these decks run no .noise, which KLU breaks.
    return [
        ".option num_threads=1 klu",
        ".control",
        "set num_threads=1",
        # ngspice lowers trtol from 7 to 1 for the whole circuit once an
        # XSPICE device is in it, which shortens every step that the
        # truncation error sets, quiet stretches and the tank alike, and
        # would quarter the pacing's step. The default of every other deck
        # is kept; the logic's bridges have their own 100 ps edges.
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",

        "* PFD let go, half a period before the first edge pair",
        "stop when time > %.4e" % HELD_BY,
        "run",
        "delete all",
        "stop when v(xdut.pfd_hold) < %g" % half,
        "resume",
        "let pfd_release = time[length(time) - 1]",
        "if pfd_release < %.4e" % (HELD_BY + 0.1e-9),
        "  echo \"placement failed: the PFD was not held\"",
        "  quit 1",
        "end",
        "let stop_at = pfd_release + 3e-9",
        "delete all",
        "stop when time > $&stop_at",
        "resume",

        "* release edge and I edges so far",
        "let since = pfd_release - 6e-9",
        "meas tran ref_release when v(ref)=%g rise=last" % half,
        "meas tran i_first when v(i)=%g rise=1 td=$&since" % half,
        "meas tran i_third when v(i)=%g rise=3 td=$&since" % half,

        "* reference moved once",
        "let release_index = floor((ref_release - %.12e) / %.12e + 0.5)" % (source_delay, REFERENCE_PERIOD),
        "let buffer_delay = ref_release - (%.12e + release_index * %.12e + %.4e)"
        % (source_delay, REFERENCE_PERIOD, REFERENCE_EDGE / 2),
        "let feedback_first = i_third + (i_third - i_first) + %.12e" % fbdiv_delay,
        "let source_edge = feedback_first - (%.12e) - buffer_delay - %.4e" % (start_error, REFERENCE_EDGE / 2),
        "let new_period = %s" % period,
        "let new_high = new_period / 2 - %.4e" % REFERENCE_EDGE,
        "let now = time[length(time) - 1]",
        "if source_edge < now + 10e-12",
        "  echo \"placement failed: the reference edge would lie in the past\"",
        "  quit 1",
        "end",
        "alter @vref[pulse] = [ 0 %g $&source_edge %.4e %.4e $&new_high $&new_period ]"
        % (vdd, REFERENCE_EDGE, REFERENCE_EDGE),
        "echo \"placement: release $&ref_release buffer $&buffer_delay feedback $&feedback_first"
        " source $&source_edge period $&new_period\"",
    ] + (settle_lines(settle) if rule is None else rule.lines(half)) + [
        "rusage all",
        "wrdata %s %s" % (outfile, " ".join(vectors)),
        ".endc",
        ".end",
    ]


def settle_lines(settle):
    return ["* settling",
            "let stop_at = source_edge + %.12e" % settle,
            "delete all",
            "stop when time > $&stop_at",
            "resume"]


# ---------------------------------------------------------------- settling rule
@dataclass(frozen=True)
class SettleRule:
    """When a whole-loop run may stop, counted in reference cycles from the
    first edge pair.

    The run goes on in chunks of chunk cycles from least on, and stops at
    the first check at which the mean of the last window errors has moved
    by less than tolerance since the check chunk cycles earlier, and the
    flag vector (if any) is high. At limit cycles it stops whatever it found,
    and the bench must judge the record itself (settle_movement).
    """
    least: int = 130
    chunk: int = 10
    limit: int = 300
    window: int = 20
    tolerance: float = 1e-12
    flag: str = ""

    def __post_init__(self):
        if not (0 < self.chunk < self.window and self.window + self.chunk <= self.least <= self.limit):
            raise DeckError("settling rule %r does not fit together" % (self,))
        if not self.tolerance > 0:
            raise DeckError("settling tolerance must be positive")

    def lines(self, half):
        """Control lines that run on from the placed reference edge."""
        pairs = self.window + self.chunk
        period = "%.12e" % REFERENCE_PERIOD
        lines = [
            "* settling, checked every chunk of cycles",
            "let checked_cycles = %d" % self.least,
            "let verdict = 0",
            "while verdict eq 0",
            # Stop half a period after a source edge, so every edge pair
            # counted below is complete.
            "  let stop_at = source_edge + (checked_cycles + 0.5) * " + period,
            "  delete all",
            "  stop when time > $&stop_at",
            "  resume",
            "  let window_start = source_edge + (checked_cycles - %d.5) * %s" % (pairs - 1, period),
            "  let sum_old = 0",
            "  let sum_new = 0",
        ]
        for index in range(1, pairs + 1):
            lines += [
                "  meas tran edge_ref when v(ref)=%g rise=%d td=$&window_start" % (half, index),
                "  meas tran edge_fb when v(fb)=%g rise=%d td=$&window_start" % (half, index),
            ]
            if index <= self.window:
                lines.append("  let sum_old = sum_old + edge_fb - edge_ref")
            if index > self.chunk:
                lines.append("  let sum_new = sum_new + edge_fb - edge_ref")
        lines += ["  let movement = (sum_new - sum_old) / %d" % self.window]
        if self.flag:
            lines += ["  let flag_level = %s[length(time) - 1]" % self.flag]
        else:
            lines += ["  let flag_level = %g" % (2 * half)]
        lines += [
            "  echo \"settle check: cycle $&checked_cycles movement $&movement flag $&flag_level\"",
            "  if abs(movement) < %.4e" % self.tolerance,
            "    if flag_level gt %g" % half,
            "      let verdict = 1",
            "    end",
            "  end",
            "  if checked_cycles ge %d" % self.limit,
            "    let verdict = 2",
            "  end",
            "  let checked_cycles = checked_cycles + %d" % self.chunk,
            "end",
            "echo \"settle verdict $&verdict\"",
        ]
        return lines


def settle_movement(errors, window=20, shift=10):
    """Change of the mean of the last window errors over the last shift edges.

    The record is cut at its last edge pair; the mean over the window that
    ends there less the mean over the window that ends shift edges earlier.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window + shift or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a settling check needs %d finite errors" % (window + shift))
    if not (shift > 0 and window > 0):
        raise measure.MeasureError("window and shift must be positive")
    return float(np.mean(errors[-window:]) - np.mean(errors[-window - shift:-shift]))


def deck(name, body, control, extra_includes=()):
    """Header, cells, top level, body and a control block."""
    env = spice.corner()
    lines = ["* " + name,
             ".include %s" % env["header"],
             ".include %s" % env["netlist"]]
    lines += [".include %s" % (spice.ROOT / path) for path in extra_includes]
    lines += [".include %s" % (spice.ROOT / path) for path in spice.schematics_missing(["retime"])]
    lines += [".include %s" % (spice.ROOT / "netlist/albiq.spice"), body]
    return "\n".join(lines + control) + "\n"


def run_placed(name, body, vectors, settle, source_delay, fbdiv_delay, start_error,
               match_reference=False, rule=None):
    vdd = spice.corner()["vdd"]
    control = placed_control("%s.dat" % name, vectors, vdd, source_delay, fbdiv_delay,
                             start_error, settle, match_reference, rule)
    # A stop condition only sees saved vectors.
    body += "\n.save v(xdut.pfd_hold) v(ref) v(i)"
    text = deck(name, body, control)
    return spice.execute(spice.corner()["dir"], name, text, vectors)


# ---------------------------------------------------------------- phase record
def phase_record(time, ref_wave, fb_wave, start, level):
    """Reference edges from start, the feedback edge beside each, and the errors.

    Every reference edge from start must have exactly one feedback edge
    within half a period of it, so a missing edge or a slipped cycle fails.
    """
    reference = measure.edges_after(measure.crossings(time, ref_wave, level, "rise"), start)
    feedback = measure.crossings(time, fb_wave, level, "rise")
    if reference.size < 2:
        raise measure.MeasureError("only %d reference edges after %.4g s" % (reference.size, start))
    period = float(np.median(np.diff(reference)))
    feedback = feedback[(feedback >= reference[0] - period / 2)
                        & (feedback < reference[-1] + period / 2)]
    slots = np.searchsorted(reference - period / 2, feedback, side="right") - 1
    counts = np.bincount(slots, minlength=reference.size)
    if np.any(counts != 1):
        slot = int(np.nonzero(counts != 1)[0][0])
        raise measure.MeasureError("%d feedback edges beside reference edge %d at %.4g s"
                                   % (counts[slot], slot, reference[slot]))
    return reference, feedback, feedback - reference
