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
TARGET_COUNT          = 256           # feedback cycles in a window at lock
STEP_COUNTS           = 4             # nominal bank step in counts (1.5% of 256)
LOCK_TIMEOUT_CYCLES   = 400           # 4 us without lock tries the other code once

# ---------------------------------------------------------------- lock detect
LOCK_CLEAN_CYCLES     = 32
UNLOCK_UNCLEAN_CYCLES = 4
COUNT_TOLERANCE       = 2             # a window count off by more loses lock

# ---------------------------------------------------------------- I/Q trim
TRIM_BITS             = 5
IQ_SETTLE_CYCLES      = 30            # sensor settling, 225 ns measured at ss

# ---------------------------------------------------------------- standby
KEEP_BITS             = 4             # kept vctrl code, preset DAC
KEEP_MID              = 8             # preset code for the bank search
MONITOR_WAIT_CYCLES   = 4             # vctrl monitor settling a decision
WAKE_TIMEOUT_CYCLES   = 400           # a wake without lock falls back to a cold start
