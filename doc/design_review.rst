==========================
Albiq design review table
==========================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below was shown with a worked failing case. A second reading of the plan
and the specification added the cases S1 to S5, found by calculation with no simulation. Severity is serious where
a binding row or lock itself is lost, and minor otherwise.

2. Findings
===========

The table below lists each finding with its fix and the test or run that covers it. A finding that has no covering
test yet names its row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactors on vctrl give 0.5 to 1.4 pF, most of C2. With the 0.16 pF first planned, the phase margin
       falls to 27 to 52 degrees and a model built on the drawn MIM misses the overshoot.
     - serious
     - C2 is taken as the measured capacitance of the vctrl node with the oscillator running. The filter is R
       9 kOhm, C1 40 pF, Icp 480 uA, with C1/C2 of 28 or more.
     - osc bench (cvctrl_low_pf, cvctrl_mid_pf, cvctrl_high_pf at every corner). The model bench measures C2 at five
       points over the range in use and the model takes it (rows bandwidth_low, bandwidth_high, phase_margin). The
       overshoot comparison is in the loop bench (row model_overshoot).
   * - R2
     - A binary bank search can stop up to 1.26 steps from the target, which puts the lock point at the pump's
       rail, where the current is low and the bandwidth falls under 2.5 MHz.
     - serious
     - After the fourth bit the last count picks the nearer neighbour. search_fail is set beyond 0.6 step, and a
       lock time-out of 4 us tries the other bracketing code once.
     - Logic bench cases target_005_above_5, target_050_above_12 and target_095_above_9, each with a count of -1, 0
       and +1 on a 20% overlap plant, and every_code_fast (row logic_failures).
   * - R3
     - The XOR and XNOR sensor nulls the mean of the I-to-Q and Ib-to-Qb spacings, so a difference of the I and Q
       high times stays in the trimmed error. 1% of duty difference leaves 1.8 degrees.
     - serious
     - I and Q paths are twins whose high times match within 5 ps, and the trim moves both edges of each
       launching stage from one DAC current.
     - divider bench, row divider_high_time (I high time less Q high time within 5 ps at every corner), with
       trim_rise_ps and trim_fall_ps printed. The quad bench prints both spacings and the high-time difference, and
       its planted fault makes I fall 22.9 ps late, but both are on the branch quad and not yet in CI because of
       the bench's run time (pending: ``quad``, ``fault-circuit``, ``albiq:spec:iq_trimmed``).
   * - R4
     - Two chopped comparator decisions a bit leave up to 0.73 degree of offset, and ripple sampled at a fixed
       phase does not average.
     - serious
     - The whole 5-bit search runs once straight and once chopped, and the trim is set to the mean. The filter has
       two poles, with ripple under 0.05 degree.
     - Logic bench cases sensor_offset_plus15mv and sensor_offset_minus15mv (averaged code within one step). The
       quad bench prints both codes (15 and 15, 15 and 15, 16 and 16 at tt, ss and ff, and 5 and 3 on mismatch
       sample 1), on the branch quad and not yet in CI (pending: ``quad``, ``albiq:spec:iq_trimmed``).
   * - R5
     - Lock from two exact 256-cycle window counts takes 5.12 us, and a synchronised count in lock reads 255 or 257.
     - serious
     - Lock is declared on phase from early and late flip-flops in the PFD block, after 32 clean cycles.
     - pfd bench, rows pfd_late_500ps, pfd_early_500ps and pfd_clean_100ps at every corner. Logic bench case
       dither_in_lock (20 windows, no lost_lock). The lock bench reads the co-simulated logic's flag (rows lock_typical_detect
       and lock_corner_detect).
   * - R6
     - The start error's tail decays at the filter zero, so a 2 ns wake error takes 1.6 us to settle to 10 ps.
     - serious
     - The ring and the feedback divider are released together on one reference edge, early by their latency.
     - fbdiv bench, row fbdiv_latency (hold, then release on a reference edge: three clock edges to the first
       feedback edge at every corner), and model bench row relock (1.18, 1.55 and 0.98 us at tt, ss and ff, so ss
       is still open in ``albiq:spec:relock``).
   * - R7
     - Quad runs at the lock run's rate would take about 480 core-minutes.
     - serious
     - The quad bench is clocked from a source, faults aim at short benches, and the budget is about 260
       core-minutes.
     - CPU time of each bench at tt is recorded in the README beside the plan's budget. A quad run takes 29 to 35
       CPU minutes against the plan's 3, so the bench is not yet in CI (pending: ``quad``, ``ci-time``; Albiq
       design failures, section 22).
   * - R8
     - A code found cold and kept through standby can need 0.68 V of vctrl when woken hot.
     - serious
     - A wake that does not lock in 4 us falls back to a cold start, and the varactor bias centres its C-V curve in
       the pump's range.
     - Logic bench case wake_hot_falls_back (relock or fall back, flagged by wake_fallback), and drift bench rows
       drift_hot and drift_cold with the logic's count search. The temperature sweep is not built yet (pending:
       ``sweep-temp``).
   * - R9
     - A loop centred on a 3.9 MHz unity gain has a -3 dB bandwidth of 6.5 MHz.
     - minor
     - The rows use the closed-loop -3 dB bandwidth of the jitter transfer, centred at 3.9 MHz.
     - Model unit test test_second_order_bandwidth_closed_form (four damping factors, within 1%).
   * - R10
     - Without byte strobes, a write of 1 to lost_lock also writes read-only bits and was refused.
     - minor
     - Read-only bits ignore writes, and pslverr is kept for unmapped addresses and COUNT.
     - Logic bench cases lost_lock_cleared and apb_errors (row logic_failures).
   * - R11
     - A beta-multiplier tail current moves -40% to +80% at the crossings, and Kvco follows the swing.
     - minor
     - The tail current is regulated.
     - osc bench, row osc_swing (at least 0.8 V at every corner), with kvco_mhz_per_v printed. The crossing runs
       are not done yet (pending: ``crossings``).
   * - S1
     - The PFD has no reset, so a reference edge while the feedback divider is held leaves up set. A first
       feedback edge 0.4 ns early then reads as 9.6 ns late.
     - serious
     - The PFD has a reset input that holds both state flip-flops clear until half a reference cycle before the
       first aligned edge pair.
     - pfd bench, rows pfd_wake_early_up, pfd_wake_early_dn, pfd_wake_late_up and pfd_wake_late_dn at every
       corner (a 0.4 ns correction of the right sign in the first cycle).
   * - S2
     - vctrl floats on the filter in standby and leaks, so a long standby wakes 1 to 3% off frequency and relocks
       in about 1.8 us.
     - serious
     - The preset path is a 16-tap resistor-string DAC (vkeep) with a vctrl monitor. Before standby the logic finds
       the tap nearest vctrl by successive approximation, and preset holds vctrl there for all of standby.
     - standby bench, row standby_drift (under 0.1 uV in 100 us at 125 C at every corner) and kept_error_mv (32 to
       38 mV); logic bench case standby_and_wake; the model's relock starts from the kept error (row relock).
   * - S3
     - A code searched at one temperature extreme needs 0.58 V of vctrl at the other, beyond the pump's range.
     - serious
     - The varactor's C-V edge is centred by the tank's common mode, and a row takes the code searched at each
       extreme and holds vctrl in the pump's range at the other.
     - drift bench, rows drift_hot and drift_cold at every corner. Each code that the logic's count search can end
       on with a count off by one either way is tried (albiq/oscillator.py mirrors the search of albiq_ctrl), and the
       lock voltage furthest from the preset is held to the pump's range.
   * - S4
     - Logic on 10 ns reference edges cannot release the dividers early by a latency of a few ns, so the first
       feedback edge can be up to 2 ns off and relock exceeds 1.5 us.
     - serious
     - The release is retimed beside the dividers from refbuf (retime), with ring and divider preset states that
       make the latency one reference period. The model bench measures the first-edge error on the top level at
       four release phases at every corner and starts the model's relock from it.
     - fbdiv bench, row fbdiv_latency. model bench, start_error_ps (388, 716 and 377 ps at tt, ss and ff with the
       480 uA pump) and row relock at every corner.
   * - S5
     - I/Q and duty rows are bound to the extracted divider, but the plan ran them on the schematic, so a 20 ps
       routing difference would pass.
     - serious
     - Not built yet. The rule: the quad bench runs the extracted divq for every I/Q and duty row, at three corners
       and ten mismatch samples, labelled as extracted.
     - Not covered yet (pending: ``layout``, ``albiq:spec:iq_trimmed``).

3. Review of the first transistor loop
======================================

The landed first cut was reviewed by reading its netlists and benches and by rerunning its decks at the corners with
finer steps. The table below lists each finding with the fix that was chosen and the rows that cover it. Figures are
from ``signoff sim`` runs on schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss the gain fell to zero at 1.28 V and to -10 MHz/V at 1.35 V, because the varactor (source, drain and
       body on vctrl) entered inversion.
     - serious
     - The varactor's source and drain go to vss and its body to vctrl, so it cannot invert. Its gate is coupled to
       the tank through a MIM and biased through 500 kOhm. A threshold-tracking bias alone was tried and rejected,
       because it moved the core's own -27 MHz temperature drift into the lock voltage.
     - osc bench, row osc_gain_local (lowest local gain over 0.35 to 1.35 V of the searched code and both
       neighbours: 54.8, 46.7 and 39.8 MHz/V at tt, ss and ff).
   * - L2
     - The gain at the reachable lock points was 19 to 46 MHz/V, under the model's window.
     - serious
     - Two varactor slices with staggered gate taps that follow two thirds of the C-V edge's temperature shift, and a
       bank step halved to about 16 MHz, which narrows the range in use. A pump current set from a measured gain was
       not chosen, since a 256-cycle count resolves the gain to about 20% only.
     - Rows osc_gain_use_low and osc_gain_use_high (69.9 to 91.9, 80.7 to 92.5 and 63.8 to 85.8 MHz/V over the range
       in use at tt, ss and ff), drift_gain_low and drift_gain_high, and the model's rows bandwidth_low,
       bandwidth_high and phase_margin over every operating point in use. drift_gain_high at ss (103.8 MHz/V at
       -40 C) stays open after three attempts (signoff/pending).
   * - L3
     - Five vctrl points and one gain figure could not see L1 or L2, and overlap counted flat stretches.
     - serious
     - 50 mV steps over the pump's range for the searched code and both neighbours, a range in use (the search's
       residue of half a step and one count, widened by the drift from -40 to 125 C), and overlap counted only where
       the gain reaches the model's minimum of 60 MHz/V.
     - osc and drift benches at every corner; the osc tests include a curve with a flat stretch.
   * - L4
     - One trim code moved I-to-Q by 0.45 degree and Ib-to-Qb by 0.74 degree at ff, and the range was ±3.8 degrees
       at ss.
     - serious
     - The trim moved out of the ring into twin starved launchers whose pull-up edges time both spacings.
     - divider bench rows divider_trim_slope_ratio (0.978, 1.001, 0.967) and divider_trim_step (0.245, 0.219 and
       0.238 degree). divider_trim_range (3.51, 3.22 and 3.38 degrees) stays open, since a 5-bit code at 0.25 degree
       a step reaches at most 3.75 degrees either side.
   * - L5
     - The divider bench loaded each phase with 5 fF, Ib's duty at ff was 48.44%, benches assumed a 0.85 V preset,
       and ff decks failed their operating point.
     - minor
     - The divider bench loads each phase as the top level does (fbdiv on I, dummies on Q, Ib and Qb). Every bench
       takes the preset from a run of the preset DAC. The tank is started by a current kick after the operating
       point, since an .ic across the coil made the operating point fail at -40 C.
     - divider bench at every corner (duty 49.4 to 50.2%); osc bench at ff runs every code and point. The quad bench
       loads the phases the same way and gives duty 49.38 to 50.16% at tt, ss and ff, on the branch quad and not
       yet in CI (pending: ``quad``).
   * - L6
     - The sensor's comparator repeated its last decision for inputs up to 5 mV.
     - serious
     - Two matched minimum inverters between the StrongARM's outputs and the set-reset latch.
     - comparator bench, rows comparator_reverse_up and comparator_reverse_down (0.25, 0.5 and 0.25 mV at tt, ss and
       ff).
   * - L7
     - The dump node strayed from vctrl by up to -214 mV at the range ends, and the pump bench ran only at 0.85 V.
     - serious
     - A two-stage rail-to-rail replica follower, a current-matching loop for the sink, and switch dummies.
     - pump bench row pump_dump (3.9, 4.5 and 3.9 mV at tt, ss and ff with the 560 uA pump), with spur and static phase at 0.35, 0.85 and 1.35 V, nominal
       and in ten mismatch samples (rows spur, spur_mismatch, static_phase).
   * - L8
     - With preset off the divider's middle node floated and leaked 8.9 nA into vctrl at ff and 125 C.
     - serious
     - The preset path is a resistor-string DAC that never floats, and preset holds vctrl at a kept tap for all of
       standby (see S2).
     - standby bench, row standby_drift.
   * - L9
     - Mismatch samples hung at ff, C1/C2 used a nominal C1, the relock budget had no pump start, and the trim
       reference's spread moved the trim step.
     - minor
     - The pump bench bounds every operating point by iteration counts and runs one pump in both states. The model
       takes C1 and C2 from the corner's runs and the pump's start from the pump bench. The trim step at the
       crossings is recorded for the crossing runs (0.417 degree at ss and -40 C).
     - pump bench samples at ff finish; model bench rows relock and phase_margin; the trim at the crossings is still
       open (pending: ``crossings``).

4. Findings from the loop and lock runs
=======================================

The loop bench's settling runs and the co-simulated lock runs showed the faults below, which no block bench could.
Figures are from ``signoff sim`` and ``signoff run`` runs of 2026-12-22 and 2026-12-23 on schematics with estimated
wire loads, and from scratch decks on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model took the pump's held currents and the oscillator's load alone as C2. The PFD's pulses deliver 11 to
       14% more charge a second of error, and the pump, vkeep and wire add 0.16 to 0.19 pF, so the model's
       bandwidth was low and its overshoot was a third under the settling run's.
     - serious
     - The model bench measures the pulse gain and the static phase at the lock voltage, and the node's load beside
       the oscillator; the pump went from 560 to 480 uA to keep bandwidth_high under 6 MHz.
     - Model rows bandwidth_low, bandwidth_high and phase_margin; loop bench rows model_settling and model_overshoot
       (model_overshoot open at ss).
   * - M2
     - The varactor's gates are biased through 460 kOhm (about 1.2 us with their 2.5 pF), their taps are switched
       by vco_en, and the tank's common mode falls from vdd to about 1.12 V when the core starts. After vco_en the
       oscillator runs 2.4% fast and drifts down for microseconds: 2.049 GHz 50 ns after the enable, 2.036 GHz at
       0.65 us and 2.012 GHz at 1.85 us (code 8, vctrl held at 0.868 V, tt). The bank search's first window starts
       0.36 us after the enable, and a wake from standby starts the gates from far off, so both the search and the
       relock meet a frequency that moves by more than a bank step.
     - serious
     - The tap string is cut to a twentieth of its resistance and the gate resistors to 6.4 kOhm, so gates and taps
       settle with a time constant of about 30 ns. In scratch decks the clock is within 47 ppm of its final frequency
       200 to 250 ns after the enable at every corner. The model bench measures the settling to 1 ps of phase
       (osc_settle_ns: 195, 243 and 146 ns at tt, ss and ff), and the relock takes the longer of it and the logic's
       wait. Switches across the gate resistors were not needed.
     - Model bench (osc_settle_ns, relock); lock bench rows lock_corner and lock_corner_frequency.
   * - M3
     - The whole-loop run's uic start left the pump's 8 pF replica node at 0 V. Tied to vctrl while the pump is
       off, it took a share of C1's charge, and vctrl began 0.1 V under its kept voltage.
     - minor
     - The run's initial conditions set the replica node with vctrl and C1.
     - lock bench (vctrl at the release).
   * - M4
     - The model took the oscillator's gain from tuning curves measured at DC, but vctrl reaches the varactor's
       gate-to-body voltage through the gate network, which the taps and gate resistors load. An AC analysis of the
       oscillator (tank held at its running common mode, scratch decks of 2026-12-23) gives, at 2.5 MHz, 0.96 to
       0.98 of the DC gain with 2.8 to 5.8 degrees of lag. With the former 500 kOhm gate resistors the gain above
       1 MHz was 0.72 to 0.87 of the DC gain, so the model's bandwidth was optimistic before.
     - serious
     - The model bench and the loop bench measure the oscillator's frequency after a 20 mV step of vctrl at the
       lock point and fit the part that comes at once and the time constant of the rest (0.84, 0.84 and 0.83 with
       32, 36 and 25 ns at tt, ss and ff). The model and the settling run's behavioural oscillator take it as a pole and a zero. With it
       the phase margin misses its row, which stays open.
     - Model rows phase_margin, bandwidth_low and bandwidth_high; loop bench rows model_settling and
       model_overshoot.
   * - M5
     - The model's overshoot was 2.4 to 3.5 points under the settled runs' at every corner (loop bench runs of
       2026-12-24). The pump's current matching follows vctrl through its 0.2 us input low-pass and its replica,
       so the sink falls while vctrl rises after the first pulses, by 16.7 uA at tt and 10.7 uA at ss, which a
       copy of the PFD, pump and filter driven with the run's own edges showed, and the pump's charge a cycle is
       not linear in the phase error. The model had no term for either.
     - serious
     - The loop bench measures the pump on the settling run's own deck, with the fitted oscillator replaced by its
       vctrl load and fb by a source: a charge curve from single pulses either way, and the answer to a train
       along the model's own path, solved into 20 lags of extra charge per coulomb. The model's step response
       takes both, and starts as far from its own settled phase as the run does. model_settling and
       model_overshoot are met at every corner. The frequency-domain rows do not take the terms.
     - Loop bench rows model_settling and model_overshoot at tt, ss and ff; the lock bench's model rows at tt.

5. Findings from the review of the logic, model and corner loop
===============================================================

The design with the control logic, the model and the loop at every corner was reviewed by reading its netlists,
benches, logic and model, and its planned repairs were reviewed by calculation before any design work. The table
below gives each finding with its fix and the rows or runs that cover it. Figures are from ``signoff sim`` runs of
2026-12-23 and 2026-12-24 on schematics with estimated wire loads; the README gives the clean-clone sign-off run's.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - C1/C2 was 19.2, 21.1 and 17.8 at the largest C2 in use at tt, ss and ff, because the body-driven varactor
       puts 2.0 to 2.2 pF on vctrl. The third pole took 20 degrees at ss, and the phase margin was 52.7 to 55.0
       degrees.
     - serious
     - Cutting the varactor's load was tried first and not kept: its source and drain junctions are about 0.07 pF,
       and smaller slices took the gain window's margin. The filter's impedance was scaled instead: R 4.65 kOhm,
       C1 78.4 pF and the pump at 880 uA, with its switches, dummies, output stage and dump capacitor sized for
       the current. C1/C2 is 36.7, 40.4 and 34.0, and the phase margin 61.8, 61.7 and 60.6 degrees.
     - Model bench rows phase_margin, bandwidth_low, bandwidth_high and filter_c1_c2 at every corner.
   * - N2
     - The first feedback edge after the release was late at every release phase (centred at +402 ps at ss),
       because nothing took out the retimer, ring, output buffer and fbdiv delay. relock was 1.55 us at ss.
     - serious
     - The ring takes its release through three latches on the oscillator clock, and the PFD and the logic take
       the reference through refdly, a transistor copy of the path from the retimer's input to fb. The release
       then leads the PFD's reference by a delay that tracks the corner, and the first-edge error spans about
       -250 to +270 ps at every corner. The keep DAC has 5 bits (32 taps about 28 mV apart).
     - Model bench figures start_error_low_ps and start_error_high_ps (found by bisection at the sawtooth's jump)
       and row relock at every corner; standby bench kept_error_mv at ss and ff; the pfd and fbdiv benches' rows;
       the logic bench.
   * - N3
     - The whole-loop runs stopped about 380 ns after the first edge pair, inside the closed loop's slow tail
       (about 430 ns), so their wander was mostly ramp, and the model comparison cut both records inside the tail.
     - serious
     - The lock and settling runs go on until the mean of the last 20 errors has moved by less than 1 ps over
       100 ns, no sooner than 130 reference cycles after the first edge pair, and until the logic's lock flag is
       high, within 300 cycles. An unsettled record or a missing flag fails. The wander is the peak-to-peak of the
       last 20 errors, and the model is compared on the same whole record.
     - Lock bench rows lock_corner, lock_corner_frequency and lock_corner_detect at every corner and lock_typical*
       at tt; loop bench rows model_settling and model_overshoot at every corner; doc/lock.png. The lock bench's
       overshoot row at tt stays open, since neither record's overshoot can be told from its wander (Albiq design
       failures, section 18).
   * - N4
     - A bank step of 2 counts lets a count off by one move the search's last decision by half a step.
     - serious
     - I is counted through a gated TSPC divide-by-2 (prescaler), whose frozen state before and after the
       window gives the count's least significant bit: 1280 counts a window, 10 a step. A count equal to the target
       ends the search on the trial code, and search_fail is set only beyond 0.6 step on the finer count.
     - Logic bench cases count_identity, target_* (30: ten positions across a step, counts off by -1, 0 and +1),
       beyond_*, below_* and every_code_slow/fast; model bench row cold_start on the path without a retry.
   * - N5
     - The lock flag rises on phase alone, so a loop slipping by up to about 1700 ppm, or held at its tuning
       limit, is flagged locked.
     - serious
     - Lock needs 128 clean cycles in a window of 124 to 136 ps (a slip under 250 ppm), then two decisions of
       the vkeep monitor that vctrl lies between taps 3 and 30, with the monitor on for the whole acquisition.
     - Logic bench cases tuning_limit_* (8), slip_500ppm_mid_range, lock_point_117v_at_171v,
       lock_point_057v_at_189v, wake_far_off_relocks, wake_hot_falls_back and monitor_start; lock bench rows
       lock_corner_detect and lock_typical_detect on transistors.
   * - N6
     - One CI run took about 170 core-minutes, and the model's block measurements ran ten times in it.
     - serious
     - Shared ngspice sessions for decks that differ in a source or a temperature, operating points started from
       one converged point, coarser steps where a figure allows, the loop and lock benches measuring only the loop
       quantities at the lock point, the pump bench started from its enabled operating point, the first-edge
       range in one top-level session, the chain on KLU at a 10 ps step, and the oscillator's start and settling
       runs cut to 50 and 450 ns.
     - The README's CPU table, from the clean-clone CI run; the model bench at tt, ss and ff (schematic,
       2026-12-24) took 271, 245 and 294 s of CPU against 521, 635 and 686 s, with every model row within 0.002
       of its unit; pending ``ci-time`` while the sum exceeds its budget, after the three attempts at the lock
       run's cost in Albiq design failures, section 19.
   * - N7
     - The whole-loop run set its reference period to 20 oscillator periods, so it started in frequency lock and
       never acquired the preset's frequency error.
     - serious
     - The reference keeps 100 MHz from its source and only its first edge is placed. The run prints the start's
       frequency error, read from the tank after the dividers' release (-732, +1299 and +668 ppm at tt, ss and ff).
     - Lock bench rows lock_corner_frequency and lock_typical_frequency, against 100 MHz.
   * - P1
     - A 100 ppm lock rule needs about 600 clean cycles with a ±300 ps window, beyond the 4 us time-outs.
     - serious
     - A 250 ppm bound: M = 128 and a window held at 124 to 136 ps over the corners by an RC of high_po into a
       gate capacitance less two spare gate delays; the static phase is held inside it with a margin of at least
       45 ps, and the lock and wake time-outs stay above the time to the flag (about 171 cycles on the plant).
     - Rows pfd_window_late and pfd_window_early (102 to 160 ps) at every corner; pump_window_margin at every
       corner and pump_window_margin_mismatch in ten samples at tt; the logic bench's flag cases.
   * - P2
     - Counting I directly misses setup at the slow corner, and a longer window breaks the cold start.
     - serious
     - The divide-by-2 prescaler of N4, with a glitch-free gate on run and its load on I matched on Q, Ib and Qb.
     - Prescaler bench rows prescaler_count, prescaler_count_far, prescaler_levels, prescaler_edge,
       prescaler_gate_runts, prescaler_hold, prescaler_fmax, prescaler_power and prescaler_load_match at every
       corner; the counter's clock is constrained when the flow is written (pending flow rows).
   * - P3
     - A larger pump raises its per-cycle charge errors, because C2 does not scale with the filter.
     - minor
     - The pump bench was rerun at both ends of the range in use and mid-range, nominal at every corner and in ten
       mismatch samples, before the factor was fixed. The worst sample's spur went from -63.4 to -61.5 dBc. The
       dump capacitor and the replica's Miller capacitor were raised to hold the dump error under 5 mV.
     - Pump bench rows spur, spur_mismatch, pump_dump and static_phase.
   * - P4
     - A whole-loop run cut at 1.3 us ends before a lock flag that needs 128 clean cycles.
     - serious
     - The runs go on until the flag has risen, within a fixed cycle limit, and the detector is never preset.
     - Lock bench rows lock_corner_detect and lock_typical_detect.
   * - P5
     - The benches' CPU budgets were set one by one and never summed.
     - minor
     - One summed table, recounted at every landing.
     - The README's CPU table.

6. Findings from the review of the drawn divider, the quad bench and the landed loop
====================================================================================

The first drawing of divq, the quad bench and the landed loop were reviewed by reading, by reruns of the loop and
pfd benches, by a mismatch analysis of the quadrature path and by a timed clean-clone CI run, and the planned
repairs were reviewed again before work began. The table below gives the findings repaired so far with the runs
that cover them. Figures are from ``signoff sim`` runs of 2026-12-24 on divq's wired view unless a row says
otherwise. D2, D5, D6, D8, D9, D10 and E1 are not repaired yet; the pending list carries them under layout, quad,
fault-circuit and crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With its estimated wire loads gone to LVS, every albiq bench simulated a bare divq. On a view with the
       planned layout's wiring the divider divided to 2.3 GHz at ss against 2.8 bare, with I's high time 19.2 ps
       longer than Q's.
     - serious
     - ``make wired`` builds divq's wired view from the schematic and a table of wire loads (3 fF a ring node with
       its coupling to the neighbouring links, 2 fF on the outputs and launcher nodes, 1 fF on the tap and skew
       nodes, 4 fF on each clock track), and the albiq configuration takes divq from it. The divq configuration's
       LVS still sees the schematic. The benches' netlist reader follows the include that carries the view.
     - Every albiq bench that holds divq; divider rows at tt, ss and ff; tests/test_wired.py (table, missing node,
       missing include).
   * - D3
     - 40 mismatch seeds at tt spread the spacing difference 3.0 degrees (sigma), which no trim can change.
     - serious
     - The launchers steer currents from sources and sinks of 2/1 um units with mult (15 sinks, 12 sources), the
       skew block's first nfets are 2/0.3, outbuf's first nfets 1.7/0.3 twice, and trimdac's cells carry mult.
       Six attempts are recorded. The difference is 0.61 degree sigma and the mean spacing 0.44 against 3.96 and
       3.71 before on the wired view (0.6 and 0.9 aimed for).
     - ``make sweep-divq`` and the divq mismatch record (not in CI); the quad rows stay pending (quad).
   * - D4
     - The ring divided to 2.8 GHz at ss on its schematic, with no speed to lose to a layout.
     - serious
     - Twice the ring's widths, stage 3 a single NOR, the NORs' reset pfets at the rail, vcobuf's last stage 1.5
       times wider.
     - divider_fmax: 3.6 GHz at ss and 4.0 GHz or more at tt and ff, wired view; osc rows at every corner.
   * - D7
     - With TERM unset, the pfd and pump benches read ngspice's scrolled echo of a long alter as a refusal.
     - serious
     - The session starts ngspice with a terminal of its own and splits its output at line feeds only, and returns
       only ngspice's own messages.
     - tests/test_spice.py (TERM unset, dumb and xterm, a scrolled echo); the clean-clone CI run with TERM unset.
   * - D9
     - The pump bench's static phase is not the product's: the whole transistor loop settles at -36.6, -38.4 and
       -32.2 ps at tt, ss and ff, outside the stretch row.
     - minor
     - Not made yet.
     - Pending row static-phase.
   * - E2
     - Resizing the schematic alone breaks divq's LVS before it is redrawn.
     - serious
     - layout/divq.tcl's device table follows the resize in the present floorplan.
     - The divq configuration's DRC, LVS and layout fault at every landing.
   * - E3
     - The trim step was at its limit and rises with wiring, and trimdac's single diodes put their mismatch into the
       mean spacing.
     - serious
     - trimdac's diode, copy and pfet diode are six launcher units with mult, and its reference and base (36 and
       137 units) set the step under 0.25 degree at every corner. A half unit steered by chop makes the search
       round to the nearest code.
     - Rows divider_trim_step and divider_trim_half_step at every corner; the sweep's mean-spacing sigma.
   * - E4
     - A planted fault in the schematic would not reach a second divq view.
     - serious
     - The wired view is rebuilt from the schematic on every make, before signoff runs.
     - The Makefile's test target; the circuit fault itself lands with the quad bench (fault-circuit).
   * - E5
     - Doubling the widths alone gives about 3.05 GHz bare, because stage 3's chain carries no fixed load.
     - serious
     - Stage 3's two inverters are removed; the wired and bare maximum frequencies were measured before the sizes
       were fixed.
     - divider_fmax on the wired view at ss.
