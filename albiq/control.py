# ----------------------------------------------------------------------------
# control.py : constants shared by albiq_ctrl and the loop model
# ----------------------------------------------------------------------------
# rtl/albiq_ctrl.sv carries the same values as parameter defaults, and the
# logic bench fails when the two differ.

# ---------------------------------------------------------------- reference
REFERENCE_HZ          = 100e6
RATIO                 = 20            # oscillator cycles per feedback cycle
FEEDBACK_RATIO        = 5             # I cycles per feedback cycle

# ---------------------------------------------------------------- sequencer
BIAS_WAIT_CYCLES      = 100           # bias start-up, 1 us
VCO_WAIT_CYCLES       = 20            # oscillator start-up, 200 ns
PUMP_WAIT_CYCLES      = 25            # pump start after enable, 250 ns

# ---------------------------------------------------------------- bank search
BANK_BITS             = 4
STEP_WAIT_CYCLES      = 16            # settling after each trial code
WINDOW_CYCLES         = 256           # reference cycles a count
TARGET_COUNT          = 1280          # I cycles in a window at lock, counted through the divide-by-2
STEP_COUNTS           = 10            # nominal bank step in counts (0.8% of 1280 is 10.24)
LOCK_TIMEOUT_CYCLES   = 400           # 4 us without lock tries the other code once

# ---------------------------------------------------------------- lock detect
LOCK_CLEAN_CYCLES     = 128           # 2 W / M of 2.5 ps a cycle (250 ppm) with W up to 160 ps
UNLOCK_UNCLEAN_CYCLES = 4
COUNT_TOLERANCE       = 2             # a window count off by more loses lock, 0.2 step
RAIL_LOW_TAP          = 3             # vctrl must be above this monitor tap for lock
RAIL_HIGH_TAP         = 30            # and below this one

# ---------------------------------------------------------------- I/Q trim
TRIM_BITS             = 5
IQ_SETTLE_CYCLES      = 40            # sensor settling, 322 ns measured at ss

# ---------------------------------------------------------------- standby
KEEP_BITS             = 5             # kept vctrl code, preset DAC
KEEP_MID              = 16            # preset code for the bank search
MONITOR_WAIT_CYCLES   = 4             # vctrl monitor settling a decision
MONITOR_START_CYCLES  = 60            # monitor soft start of about 0.3 us, twice over
WAKE_TIMEOUT_CYCLES   = 400           # a wake without lock falls back to a cold start

# ---------------------------------------------------------------- logic timing
SYNC_STAGES           = 2             # flip-flops on each asynchronous input
COUNT_STOP_CYCLES     = 4             # window closed to count read; fb above 55 MHz settles
WINDOW_EXTRA_CYCLES   = 3             # arm, capture and decision around each window

# Constants that albiq_ctrl carries as parameters or port widths
RTL_PARAMETERS = (
    "BIAS_WAIT_CYCLES", "VCO_WAIT_CYCLES", "PUMP_WAIT_CYCLES", "STEP_WAIT_CYCLES",
    "WINDOW_CYCLES", "TARGET_COUNT", "STEP_COUNTS", "LOCK_TIMEOUT_CYCLES",
    "LOCK_CLEAN_CYCLES", "UNLOCK_UNCLEAN_CYCLES", "COUNT_TOLERANCE", "IQ_SETTLE_CYCLES",
    "KEEP_MID", "MONITOR_WAIT_CYCLES", "MONITOR_START_CYCLES", "WAKE_TIMEOUT_CYCLES", "SYNC_STAGES",
    "COUNT_STOP_CYCLES", "RAIL_LOW_TAP", "RAIL_HIGH_TAP",
)
RTL_WIDTHS = ("BANK_BITS", "TRIM_BITS", "KEEP_BITS")


# ---------------------------------------------------------------- cold start
def search_cycles():
    """Reference cycles of the bank search, four windows with their settling."""
    return BANK_BITS * (STEP_WAIT_CYCLES + WINDOW_CYCLES + COUNT_STOP_CYCLES + WINDOW_EXTRA_CYCLES)


def trim_cycles():
    """Reference cycles of the I/Q search, straight and chopped."""
    return 2 * TRIM_BITS * (IQ_SETTLE_CYCLES + 1 + SYNC_STAGES)


def rail_check_cycles():
    """Reference cycles of the vctrl check after a clean run, two monitor decisions."""
    return 2 * (MONITOR_WAIT_CYCLES + SYNC_STAGES)


def keep_cycles():
    """Reference cycles of the kept-code search before standby, monitor start included."""
    return MONITOR_START_CYCLES + KEEP_BITS * (MONITOR_WAIT_CYCLES + SYNC_STAGES)


def flag_cycles(lock_cycles):
    """Reference cycles of the lock state, from the release to the edge that
    leaves it with the flag.

    lock_cycles counts reference edges from the release of the dividers to
    the first edge whose early and late flags are clean for good, so it is at
    least 1. The flag follows after the synchroniser, the clean run and the
    rail check.
    """
    if isinstance(lock_cycles, bool) or int(lock_cycles) != lock_cycles or lock_cycles < 1:
        raise ValueError("lock_cycles must be a whole number of cycles, at least 1: %r" % (lock_cycles,))
    return int(lock_cycles) + SYNC_STAGES + LOCK_CLEAN_CYCLES + rail_check_cycles()


def cold_start_cycles(lock_cycles):
    """Reference cycles from bias_en asserted to the ready state, on the path
    with four search windows and no retry."""
    return (BIAS_WAIT_CYCLES + VCO_WAIT_CYCLES + search_cycles() + PUMP_WAIT_CYCLES
            + flag_cycles(lock_cycles) + trim_cycles())
