=======================
Albiq design failures
=======================

1. Use
======

Each failure met while the first cut was built, and while the review of the first transistor loop was repaired, is
kept below with its cause and its fix. The runs were the block benches under ``signoff sim`` and scratch decks on the
same netlists, all on schematics with estimated wire loads. Sections 2 to 6 are the first cut, sections 7 to 10 the
repairs, section 11 the loop at every corner, section 12 the loop model against the runs and the oscillator's start,
section 13 the varactor's bias after the oscillator's enable, sections 14 to 17 the repairs of the review of the
logic, model and corner loop, section 18 the model against the settled runs, section 19 the whole-loop run's cost,
section 20 the search resolution and lock detection, section 21 the layout of the quadrature divider, whose runs
are ``signoff run signoff/divq.toml`` on its extracted netlist, section 22 the quadrature bench, section 23 the sessions without a terminal, sections 24 to 26 the wired divider
view, the ring's speed and the quadrature mismatch and trim, and section 27 what is still open.

2. Oscillator
=============

The following failures were met on the oscillator and its buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Code 0 ran at 4.6 GHz.
     - The bank had been sized for its own step, with no fixed tank capacitance.
     - A 1.7 pF MIM across the tank.
   * - The ibias diode could not carry 100 uA.
     - A pfet of 4/1 needs more than 1.8 V of Vsg for that current.
     - The diode is 16/0.5.
   * - The tail sat at 65 mV, deep in triode.
     - With a regular pfet pair the tank common mode fell to 0.87 V.
     - lvt pfet and nfet pairs raise the common mode to 1.1 V, and the tail is wider.
   * - The swing was 0.47 V at tt and the core did not start at ss.
     - At 2.6 mA the tail was in triode and gave less than its mirror ratio.
     - Tail of 384 um and 3.9 mA at tt.
   * - The first start-up kick overshot to 1.7 V and settled slowly.
     - A 0.2 V .ic across the coil is 80 mA of initial coil current.
     - A 40 mV kick, settled within 3 ns.

3. Quadrature divider and trim
==============================

The following failures were met on divq, outbuf and trimdac.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring did not toggle.
     - A fixed pfet gate bias of 0.95 V gave 1 uA, since the pfet threshold is near 1 V.
     - The launching stages are biased only as mirrors of the DAC's diodes.
   * - Ib's duty cycle was 45.9%.
     - The long-channel complement inverter rose in 153 ps and fell in 96 ps.
     - A minimum-length 1.2/0.52 inverter, and longer latch pfets (0.6 um).
   * - The launching stage's falling edge was 20 to 38 ps late.
     - x2 rose slowly through its gate from a NOR with weak series pfets.
     - Gate pfet at 2.2 times the nfet, and wider NOR pfets.
   * - The trim range was 6 to 7 ps at ss, against 44 ps needed.
     - A starved inverter's delay barely follows its current, because the source and sink nodes precharge.
     - DAC span widened to 1 uA steps on a 15 uA base.
   * - I and Q high times were 4 to 5 ps apart.
     - One NOR was fed from a dynamic node and its twin from a static inverter.
     - The odd inversion moved to two inverters ahead of the stage 3 NOR. The difference is now under 1.1 ps.
   * - The ring's duty was off by 26 ps after a resize.
     - An edit changed one NOR and missed its twin.
     - Twins are edited and checked together.
   * - f_max at ss fell from 2.8 to 2.3 GHz.
     - The two added inverters lengthened stage 3.
     - Wider NORs, giving 2.6 GHz.
   * - The divider bench failed at ff with trim code 31.
     - The 10 degree phase check was applied to the runs at the ends of the trim range, where Q moves on purpose.
     - 25 degrees for those two runs only.

4. Phase detector, pump and filter
==================================

The following failures were met on refbuf, pfd, cp and lf.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The early and late flags sampled on the wrong edge.
     - The clock path of the lock-sense flip-flops had an odd number of inversions.
     - An inverter, RC and inverter in that path.
   * - up never rose.
     - The reset gate had the wrong polarity.
     - The reset gate is driven directly from the RC node.
   * - The reset pulse was 470 ps, then 335 ps, at tt.
     - The reset loop had seven stages with heavy loads.
     - One complex gate from the set nodes, a stronger restore and a short RC. Now 168 to 282 ps over the corners.
   * - Internal nodes floated at mid-rail with a clock stopped, drawing 146 uA at ff.
     - Dynamic nodes had no keeper.
     - Weak long-channel keepers.
   * - 500 ps errors read clean at ss.
     - The lock-sense delay grew to 430 ps behind refbuf's slower edge.
     - A shorter RC in the sense delay.
   * - Pump mismatch was 6% at the ends of the range.
     - 0.8 um current sources had too little output resistance.
     - 1.6 um sources and wider switches. The ends are still 3.0 to 4.0% (section 7).
   * - Pump and spur runs took over 10 minutes.
     - The default maximum step of 2 ps ran through the 1.2 us bias start-up.
     - An explicit maximum step, and the oscillator enabled 60 ns before the reference starts.

5. Bias, feedback divider and I/Q sensor
========================================

The following failures were met on bias, fbdiv and iqsense.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice stopped at ss with "Pclm is not positive".
     - A pfet of w 0.42 l 20 lies outside the model's bins.
     - Two w 0.42 l 8 pfets in series.
   * - The beta multiplier stuck at 1.2 uA and 21 uA at -40 C.
     - The start-up sense node stayed high and kept injecting.
     - A weaker pull-up and an lvt detector.
   * - The XNOR drew 28 mA.
     - Its pull-up grouped complementary phases, so it was always on.
     - Pull-up groups are the duals of the nfet pairs.
   * - The sensor filter settled in 285 ns at tt and 335 ns at ss.
     - The two sections loaded each other, and the gate's resistance added to the first resistor.
     - Gates widened 1.5 times and the filter re-ratioed. Settling is now 125 to 225 ns (section 7).
   * - One fbdiv sweep run stopped with "Timestep too small".
     - A 2 ps maximum step on that deck.
     - Steps of a two-hundredth and a fiftieth of the period.

6. Loop
=======

The following failures were met while the loop was closed, first on behavioural blocks and then on transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The behavioural loop's first feedback edge came 2 ns before the reference.
     - The behavioural oscillator started exactly on its threshold, so the dividers clocked at once.
     - The oscillator starts at a quarter of its cycle.
   * - The behavioural phase error moved in 2 ps jumps.
     - adc_bridge sees the oscillator only at accepted time points.
     - A 1 ps step limit in the behavioural deck.
   * - A swap run stopped with "Timestep too small" at its stop time.
     - A stop time on the 1 ps step grid left a last step of a rounding residual.
     - The stop time lies half a step off the grid.
   * - A swap run stopped with "Timestep too small" in mid-run.
     - Probably XSPICE event times a few ulps from analog time points once the transistor blocks made the steps
       uneven (not confirmed).
     - Maximum steps set off whole picoseconds (0.9973 ps and 1.9973 ps).
   * - The swap stage with the transistor oscillator overshot to -126 ps and had not settled at 400 ns.
     - While the PFD is held, the oscillator's start-up lifts vctrl by about 80 mV, and the short oscillator runs put
       the lock point 70 mV high, so the loop was released 0.44% fast.
     - The start voltage is corrected from a probe's feedback period, as in the lock bench.
   * - The transistor loop started 0.4% fast and pulled vctrl down by 90 mV.
     - The lock voltage came from oscillator runs without the divider's real load on vcobuf.
     - The lock bench corrects the lock voltage from the feedback period of a whole-loop run with the PFD held.
   * - The transistor loop started 49 ps late instead of 100 ps.
     - The reference buffer's delay was taken from the source's start and not from its mid-swing.
     - The delay is measured from the source's mid-swing.
   * - The first feedback edge moved between runs of the same deck.
     - The ring's reset could end inside a clock edge's window.
     - The reset is released halfway between two clk crossings found in a short run.
   * - The whole-loop run took 27.5 minutes for 1.5 us, close to its 30-minute limit.
     - About 600 transistors at a 10 ps step cost about 6 ms a time point, and parallel runs slow it further.
     - The run is 1 us after the first edge pair, by which the phase error has settled within 0.2 ps. It takes
       17.5 minutes in the sign-off run.
   * - The dummy clock loads stopped ngspice.
     - Eight fingers of 0.84 um fell outside the model's bins.
     - Single-finger devices.

7. Oscillator gain
==================

The following failures were met while the varactor was redesigned for a positive gain inside the loop's window
(review findings L1 to L3).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain fell to zero at 1.28 V and to -10 MHz/V at 1.35 V at ss.
     - A pfet with source, drain and body on vctrl and its gate on the tank is a U-shaped MOS varactor, whose
       inversion branch entered the pump's range at 125 C.
     - Source and drain on vss and body on vctrl, so the device cannot invert. The gate is coupled to the tank through
       a MIM and biased through 500 kOhm.
   * - A single slice with a fixed bias gave 14 to 68 MHz/V (first attempt at the gain rows).
     - One C-V edge is narrower than the range in use.
     - Two slices with staggered gate biases.
   * - With taps that followed the C-V edge fully, the range in use grew to 0.33 to 1.50 V and the least gain to
       50 MHz/V at tt (second attempt).
     - The core itself drifts -27 MHz from -40 to 125 C, and a bias that holds the varactor's curve in place moves
       all of that drift into the lock voltage.
     - The taps follow two thirds of the edge (+1.17 mV/K), from a ladder fed two thirds from vdd and one third from
       a copy of ibias.
   * - The search window alone spanned about ±0.3 V.
     - A 30 MHz bank step with a count of 7.8 MHz leaves up to 23 MHz for the varactor.
     - Bank capacitors at 0.6 of their area, a step of about 16 MHz.
   * - The swing fell to 0.70 V at tt and -40 C with a tail fed from ibias alone.
     - ibias follows the beta multiplier, 80 to 126 uA from -40 to 125 C.
     - The V/R tail reference is kept.
   * - Three slices at a 0.33 V stagger still peaked at 107.5 MHz/V at ss and -40 C (third attempt).
     - The C-V is steeper cold.
     - Reverted to two slices. The gain rows at the temperature ends stay open (section 27).
   * - Decks with a bank bit on at -40 C needed source stepping for their operating point (130 of 146 at ff).
     - Not found. It needs an on switch with the plate pull-downs, all at 0 V, and it shows at tt and -40 C with an
       ideal ibias as well. Every deck converges by source stepping.
     - Open. The top-level decks enable the oscillator just after the operating point.

8. Quadrature trim and sensor
=============================

The following failures were met while the trim was made symmetric and the comparator's memory was removed (review
findings L4 to L6).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Trim slopes were 1.66 times apart at ff (first attempt at the trim rows).
     - I-to-Q was set by pull-up edges and Ib-to-Qb by pull-down edges, seen through inverters whose trip points move
       with the corner.
     - Both spacings are timed by pull-up edges of twin starved launchers placed outside the ring.
   * - Current sources beside the output gave a third of their mirrored current.
     - The off side's source node dumped charge against each edge, and the switch drop starved the pfet.
     - Sources stay at the rails.
   * - A DAC cell of w 1.5 gave 1.44 times a cell of w 0.5, not 3 times.
     - The narrow-width threshold shift.
     - Every DAC and mirror device is a multiple of one unit width.
   * - A trimmed launcher inside the ring made the stage delay 150 ps at ss and put Q late.
     - The starved stage set the ring's own timing.
     - The ring keeps a plain 4/2 inverter, and the trim moved outside it.
   * - f_max at ss was 2.3 GHz with a 2/1 ring inverter.
     - Q was 11 degrees late at 2.8 GHz.
     - A 4/2 inverter, giving 2.8 GHz.
   * - The complement launcher fed from y2 was 9% less sensitive than the true one.
     - Unequal drive into the two launchers.
     - Both launchers are fed from inverter taps.
   * - Trim steps jumped between 0.06 and 0.48 degree in the bench.
     - The feedback divider loads I in a five-cycle pattern, and the sensor filter started at a rail.
     - Spacings are averaged over exactly five cycles, the filter starts at mid-supply, and one start serves every
       trim code.
   * - Rising and falling trim shifts were 12% apart at ff, and Ib rose about 10 degrees after I fell at ss and -40 C.
     - The skew block's latch was too weak.
     - Latch of 0.84/0.15.
   * - The trim range reached 3.56, 3.37 and 3.32 degrees at base 130 (second attempt), and 3.66 degrees at tt with a
       0.253 degree step with the stronger latch (third attempt).
     - 31 steps of at most 0.25 degree span at most 7.75 degrees.
     - Base 133 keeps every step under 0.25 degree. The range row was replaced by the trim's headroom (section 27).
   * - The comparator showed 1.5 mV of memory with its latch disconnected.
     - ngspice's default reltol of 1e-3 and a 1 ns step.
     - The comparator bench runs at reltol 1e-5, vntol 1e-8 and a 0.1 ns maximum step. Under these the first-cut
       latch still gave no reversal up to 6 mV at tt, and the buffered latch reverses at 0.25 to 0.5 mV.
   * - The sensor appeared to settle in 652 ns.
     - PWL times written with six significant digits round to 10 ps after 1 us.
     - The sensor bench writes its times with eight digits.
   * - The sensor settled in 322 ns at ss against the logic's 300 ns wait.
     - The two-pole filter at the slow corner.
     - IQ_SETTLE_CYCLES is 40 (400 ns).
   * - The divider bench ran past 10 minutes at tt with the top-level loads.
     - Two random starts at every sweep frequency and long trim runs.
     - One start off the timing frequency, short trim runs, and timing figures from the mid-code run.

9. Logic, model and model bench
===============================

The following failures were met on albiq_ctrl, its co-simulation, the loop model and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Ports wider than 32 bits came through d_cosim wrong.
     - The d_cosim shim shifts an int.
     - out_vec is 32 bits, with pready and pslverr kept inside the wrapper.
   * - A broken co-simulation build passed.
     - vlnggen exits 0 when Verilator or the compiler fails.
     - The build checks for the library and for %Error in its log.
   * - Icarus refused the first RTL.
     - Icarus 13 refuses a ternary between enum values and unpacked array parameters.
     - if/else in the RTL and per-port masks in the reset test.
   * - A slow count at code 0 would have moved the search to code 15.
     - The neighbour check guarded only the top code.
     - Both ends are guarded.
   * - The wake waited 450 ns before the loop closed.
     - The oscillator's and the pump's waits ran one after the other.
     - Both start together, since the PFD is still held and preset still holds vctrl.
   * - Time comparisons in seconds passed in the tests whatever their value.
     - pytest.approx's default absolute tolerance of 1e-12.
     - The model's tests compare with abs=0.
   * - Closed-loop poles lost precision.
     - Polynomial coefficients in SI seconds span about 1e50.
     - Poles are found with time in reference periods.
   * - divq and outbuf jitter added outside the loop read 12 to 18% low in variance.
     - They sit inside the loop, since I clocks fbdiv, and the loop's peaking raises them.
     - The larger of the in-loop and outside transfers is taken.
   * - The model bench's top-level operating point failed at ff (code 10, vctrl 0.87 V).
     - gmin and source stepping failed with the oscillator enabled.
     - The chain run enables the oscillator 0.1 ns after the operating point.
   * - Noise tables read NaN at ff and -40 C.
     - vcobuf's fully-on foot nfets give NaN channel noise in .noise.
     - vcobuf is counted at its own switching nodes, and any NaN or device total more than 2% off fails the run.
   * - The pump's noise read 4 times high in amplitude at 1 MHz.
     - A plain time average counts wideband noise at full weight outside the reset pulse.
     - Gated by the reset pulse, with the plain average printed beside it.

10. Pump, preset and standby
============================

The following failures were met while the pump's replica amplifier was rebuilt and the preset path was made to keep
vctrl in standby (review findings L7 to L9).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The dump node strayed from vctrl by +119 to -214 mV away from mid-range at ss.
     - The first cut's replica amplifier could not source or sink the pump's up and down mismatch current at the ends
       of the range.
     - A two-stage rail-to-rail follower with a 150 uA class-A output.
   * - The follower rang to ±8 mV while switching (first attempt at the dump row).
     - Its loop and the matching loop interacted.
     - vctrl is low-passed (0.2 us) into the matching amplifier, with 8 pF on the replica node (second attempt,
       3.9 mV worst), and the output device and pmos tail are larger (third attempt, at most 3.9 mV at every corner).
   * - The sink lost 3.5% of its current below 0.85 V.
     - Its knee.
     - A replica branch at vctrl and a matching amplifier trim the sink's bias, so up and down match at every vctrl
       (at most 1.4% nominal, against 3.0 to 4.0% in the first cut).
   * - The slow matching loop delayed the sink's start to 663 ns at ss.
     - Its nodes started from a rail at enable.
     - The replica and filter nodes are held at vctrl while the pump is off (147 ns at ss).
   * - Switch charge injection changed sign across the range.
     - Unbalanced channel charge of the steering switches.
     - Half-size dummies switched in antiphase.
   * - Mismatch samples gave 9.2% up/down mismatch.
     - m= on a kit device gives the mismatch of one unit, since the kit scales mismatch by its own mult.
     - mult= is passed beside m= in cp and bias.
   * - ngspice's default transient fallback for the operating point ran for over 9 minutes on ff decks.
     - The fallback's default length.
     - The pump bench cuts the fallback short, rejects a point found that way (the bias has not started) and reruns
       with fixed gmin and source ladders.
   * - vctrl drifted +25 mV in 100 us in standby at ff, 125 C and 1.89 V.
     - The preset divider's middle node floated to 1.65 to 1.80 V and leaked into vctrl through the preset gate.
     - A 16-tap resistor-string DAC (vkeep) whose bottom is always tied to vss, with preset on for all of standby.
       The drift is now under 0.1 uV in 100 us.
   * - The monitor kicked vctrl by about 4 mV at enable.
     - Its floating pair sources.
     - A 0.3 us soft start of its bias (1.0 to 1.6 mV now).
   * - The spur read high.
     - The 2 GHz ripple that the varactors put on vctrl entered the spur's transform.
     - vctrl is averaged over one tank period first.


11. Loop, lock and run time
===========================

The following failures were met while the loop bench, the co-simulated lock bench and the model bench were run at
every corner for the first time.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop bench's rows were not measured in a sign-off run.
     - A merge dropped the bench from signoff/albiq.toml.
     - The bench is listed again.
   * - The loop bench's settling deck stopped at its first line.
     - The pump instance had no ``tap`` port, which the preset path added to cp.
     - The deck gives the port and holds it at the start voltage.
   * - The co-simulated lock run from reset stopped at its first time step at ss.
     - A uic start with the tank set 40 mV apart and every other node at 0.
     - The tank has no initial condition and starts from its 1 fF end imbalance when vco_en rises.
   * - The model's relock used a first-edge error of 0.5 ns, a stand-in.
     - The retimed release was not measured yet.
     - The model bench measures it on the top level at four release phases (388, 716 and 377 ps worst at tt, ss and
       ff, one phase step included).
   * - crossover_low missed at every corner: 2.25, 2.42 and 2.21 MHz against 2.5, with a 480 uA pump. relock missed
       at ss, 1.61 us against 1.5 (first attempt at both rows).
     - The least gain in use (64 to 81 MHz/V) sets the least crossover, and the slower loop also lengthens relock
       from the 716 ps first-edge error at ss.
     - The pump's source and sink are 56 units instead of 48 (560 uA), with the replica switches scaled to match.
   * - The lock bench ran past 30 minutes at tt, ss and ff, and so did the loop bench at tt.
     - About 1.3 us of the whole top level ran after the logic's full waits, at about 40 ms a time point with SPARSE
       and with a 10 ps step for 50 points an oscillator cycle.
     - The whole-top decks use KLU, which halved the time a point. The lock bench builds the co-simulation with a
       bias wait of 50 cycles (the bias starts in 0.39 us), and every time-out is doubled.
   * - A lock run with the oscillator and pump waits cut to 6 and 3 cycles drifted 290 ppm and never settled.
     - Preset is off through the bias wait, so vctrl sagged from 0.87 to 0.72 V, and the pump, which starts in 125 ns,
       was let go 30 ns after its enable.
     - The lock bench keeps the product's oscillator and pump waits. The run still drifts (section 16).
   * - The loop bench stopped at its model comparison at every corner, and no loop row was measured.
     - It read the settling band under a key that the model's checked parameters do not have, and its test fed it
       the same wrong shape.
     - The band is read where the model puts it, and the test gives the checked shape.
   * - An unsettled whole-loop run would stop the lock bench and void its transistor rows.
     - The model's settling time raises an error when the phase never stays in the band.
     - The two comparison figures are left out and their rows fail as not measured, while the run's own rows count.
   * - CI failed twice on its pending list.
     - Rows that the varactor and drift repairs had met (osc_gain_use_low and drift_gain_low at ff) were still
       listed, and two stretch rows (static_phase and crossover_low), which gate nothing, were listed under the
       specification's key.
     - The list is written from one ``signoff sim`` of every bench at every corner, and the static_phase miss stands
       under a key of the project's own.

12. Loop model and oscillator start
===================================

The following failures were met while the model was held to the loop bench's settling runs, and while the lock
bench's drift was traced. Figures are from ``signoff sim`` and ``signoff run`` runs of 2026-12-22 and 2026-12-23 on
schematics, and from scratch decks on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model settled a 100 ps step in 80 ns with 7.0% overshoot at tt, where the settling run took 190 ns with
       11.0% (model_settling -57.9%, model_overshoot -35.9%).
     - Three parts. The model took the pump's held currents, but the PFD's pulses deliver 11 to 14% more charge for
       each second of phase error (1.144, 1.139 and 1.110 times the held current at tt, ss and ff, fitted on the
       pump bench's static-phase run at the lock voltage). C2 held only the oscillator's load, while the pump, vkeep
       and wire add 0.16 to 0.19 pF (9 to 12%). And the run's 600 ns record ended inside the slow tail of the filter's
       zero, while the model settled on 0 and the run on its static phase, so the two final phases were not alike and
       a 2 ps excursion past the 10 ps band doubled the run's settling time.
     - The model bench measures the pulse gain and the static phase at the lock voltage and scales each point's
       pump currents by that gain; it adds the measured pump, vkeep and wire load to each point's C2; the model
       settles on the measured static phase beyond what the currents' mismatch gives; the settling run is 1.2 us.
       model_settling is then met at every corner; model_overshoot stayed open at ss until section 18.
   * - With the pulse gain, bandwidth_high came out at 6.13 MHz at tt with the pump at 500 uA.
     - The held currents had understated the loop gain, so the 560 uA chosen for crossover_low was too much.
     - The pump's source and sink are 48 units (480 uA held), with the replica switches at 4/48 of the output
       switches, so their drop is the output's. bandwidth_high is 5.84, 5.55 and 5.53 MHz at tt, ss and ff.
       crossover_low, a stretch row, is then 2.41 MHz at ff.
   * - The whole-loop run began with vctrl 0.1 V under its kept voltage.
     - The pump's replica node is tied to vctrl while the pump is off. Its 8 pF started at 0 V in the run's uic
       start and took a share of C1's charge.
     - The run's initial conditions set the replica node with vctrl and C1.

13. Varactor bias and start
===========================

The failures below were traced with scratch oscillator decks of 2026-12-23 (bias, oscillator, coil and vcobuf,
vctrl held at 0.868 V on code 8, vco_en rising at 50 ns) and checked by the ``signoff run`` and the ``signoff sim``
runs of the model, loop and pump benches of the same day.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After vco_en the oscillator ran 2.4% fast and slowed for microseconds: 2.049 GHz 50 ns after the enable,
       2.036 GHz at 0.65 us and 2.012 GHz at 1.85 us at tt. The co-simulated lock runs chased that drift and ended
       25 to 29 ps from settled with the feedback about 300 ppm slow, and the bank search's first windows and every
       wake met it.
     - The tank's common mode falls from vdd to about 1.13 V when the core starts, and kicks each varactor gate
       down through its 1.7 pF MIM. The gates came back through 500 kOhm from taps of about 40 kOhm, so the
       gates and taps settled together with a time constant of about a microsecond.
     - The tap string is cut to a twentieth (4.6, 1.6 and 2.2 kOhm at the filter resistor's width, with the ibias
       copy at twenty fingers), and the gate resistors to 6.4 kOhm. The taps keep their voltages within 4 mV at tt
       and ss and 16 mV at ff, and the string adds about 0.2 mA. The model bench measures the time from vco_en until
       every clock edge stays within 1 ps of its final line: 195, 243 and 146 ns at tt, ss and ff. The relock takes
       the longer of that and the logic's wait. The lock runs then end with 4.50, 2.23 and 4.67 ps of wander and
       -53, -26 and -54 ppm, and meet lock_corner and lock_typical.
   * - With that change the pump bench's dump error came out at 7.1 and 9.1 mV at tt and ss against 5 mV, at the
       low end of the range in use.
     - The spur run enabled the oscillator 60 ns before the reference started, so the gates were still settling,
       and their current through the varactors moved vctrl faster than the replica amplifier follows.
     - The spur run enables the oscillator 300 ns ahead, after the measured settling. The dump error is then 2.5
       and 2.3 mV at ss and ff, and the spur -66.6 and -69.7 dBc.
   * - Once the gates settled quickly, the model's phase margin (57.7, 56.3 and 58.6 degrees) no longer held for
       the transistors (design review M4).
     - The model took the oscillator's gain from tuning curves measured at DC. A vctrl step moves the gates
       through the varactors' own capacitance, and they come back through the gate resistors and the taps, so
       0.83 to 0.84 of the frequency change comes at once and the rest with a time constant of 25 to 36 ns.
     - The model and loop benches measure the clock's frequency after a 20 mV step of vctrl at the lock point and
       fit the part at once and the time constant. The model takes them as a pole and a zero of the oscillator,
       and the settling run's behavioural oscillator reads vctrl through the same lag. The phase margin is then
       54.06, 52.70 and 54.96 degrees, which misses its row (section 14, since mended), and model_overshoot at ss goes from
       -24.9% to -20.2%.

14. Loop filter and pump scaling
================================

The failures below were met while the phase margin was restored (Albiq design review table, findings N1 and P3).
The figures are from ``signoff sim`` runs of the model, osc, pump, pfd, bias and standby benches of 2026-12-23 on
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - phase_margin was 54.06, 52.70 and 54.96 degrees at tt, ss and ff against 55.
     - C1/C2 was 19.2, 21.1 and 17.8 at the largest C2 in use, because the body-driven varactor puts 2.0 to
       2.2 pF on vctrl, so the third pole took about 20 degrees at ss.
     - The filter's impedance is scaled: R 4.65 kOhm, C1 78.4 pF and the pump at 880 uA from a 160 uA reference,
       so the zero and the bandwidth stay. C1/C2 is 36.7, 40.4 and 34.0, and the phase margin 61.8, 61.7 and
       60.6 degrees. Cutting the varactor's load was tried first: its source and drain junctions are about 0.07 of
       its 3 pF, and larger coupling MIMs with narrower slices took C2 at ss from 2.14 to 1.82 pF but the gain in
       use from 82.9 to 78.4 MHz/V and the overlap from 235 to 220%, for a C1/C2 of about 24. It was not kept.
   * - With R at 4.9 kOhm and C1 at 74.6 pF, bandwidth_high at ff was 5.90 MHz.
     - The larger switches raise the PFD's pulse gain at ff to 1.227 times the held current.
     - R was cut 5% more than the pump was raised, with C1 raised to keep the zero. bandwidth_high at ff is
       5.55 MHz.
   * - The scaled pump's dump error reached 5.12 mV at ss and vctrl 1.35 V against 5 mV.
     - Each cycle's pump dipole on C2 grows with the pump, and the replica follower recovers from the steering kick
       only in part within the cycle.
     - The dump capacitor is 3.5 pF and the follower's Miller capacitor 1.5 pF (1.8/1, 1/0.6, 3.5/1, 6/2 and
       6/1.5 pF gave 5.12, 5.91, 4.94, 4.30 and 4.28 mV). The dump error is 3.47, 4.21 and 2.60 mV at tt, ss and ff.
   * - The pump bench took 180 to 264 s of CPU a nominal run and about 156 s a mismatch sample.
     - 1.2 us bias lead-ins at fine steps, 12 us transient staircases for the held currents and a 300 ns
       oscillator lead in each spur run.
     - Every deck starts from its enabled operating point, the held currents and the idle dump come from DC
       sweeps, and the spur run's oscillator is enabled in its operating point and kicked at 1 ns. The static
       phase matched the old deck within 0.01 ps at tt once both wrote their edge times with 12 digits.
   * - The old pump bench's static phase was off by up to 1.7 ps.
     - Edge times written with 6 digits were rounded to 10 ps beyond 1 us.
     - The edges now lie below 220 ns.

15. Release and kept voltage
============================

The failures below were met while the relock was repaired (Albiq design review table, finding N2). The figures are
from ``signoff sim`` runs of the model, standby, pfd, fbdiv and logic benches of 2026-12-24 on schematics, and the
first-edge ranges from top-level decks of the model bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first feedback edge after a release was late at every corner, and relock was 1.55 us at ss.
     - The retimer releases the ring and fbdiv on a reference edge, and nothing took out the retimer, ring, output
       buffer and fbdiv delay. The sawtooth's centre was +402 ps at ss, +76 ps at tt and -70 ps at ff, so no delay
       added to the PFD's reference alone could centre it (ff needs a negative one).
     - The ring's reset is retimed by three set-able latches on the oscillator clock, which moves the first
       feedback edge about one and a half clock periods later at every corner. The PFD and the logic take the
       reference through refdly, a transistor copy of the path from the retimer's input to fb, trimmed so that its
       delay (1155, 848 and 637 ps at ss, tt and ff) centres the error. The first-edge range is found by bisection
       at the sawtooth's jump to within 16 ps: -251 to +265 ps at tt, -245 to +272 ps at ss and -265 to +251 ps at
       ff. relock is 1.06, 1.23 and 0.90 us at tt, ss and ff with the old filter. The replica adds 0.08 to 0.12 ps
       of reference jitter.
   * - One flip-flop on the oscillator clock with no replica left the centres at 895, 574 and 433 ps at ss, tt and
       ff; two flip-flops with a whole-path replica left +112 ps at ss and +154 ps at ff.
     - A replica of gates slows 1.6 to 1.8 times from ff to ss, where the first attempt needed 2.07, and an RC
       stage added to flatten it slowed 1.94 times itself.
     - Three latches with the replica trimmed, as above.
   * - The kept voltage was up to 32 to 38 mV off after standby.
     - The keep DAC had 16 taps about 55 mV apart.
     - 32 taps one string unit apart, with the monitor's half-step shift made of half units at both ends and a
       third half unit under the top, which keeps tap 16 at the former middle tap. The kept error is 17.99 mV at ss
       and 22.44 mV at ff, 125 C. The first 32-tap string moved the preset tap 7.6 mV and the range in use with it,
       and was redrawn.
   * - The chain run stopped before its feedback edge at ss.
     - The ring's release latches move the first feedback edge later.
     - The chain run stops 1.5 ns later, and placed runs predict the first feedback edge from the third I edge.

16. Whole-loop runs that settle
===============================

The failures below were met while the whole-loop runs were made to settle (Albiq design review table, findings N3,
N7 and P4). The figures are from ``signoff sim`` runs of the lock and loop benches of 2026-12-23 and 2026-12-24 on
schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lock runs ended inside the loop's slow tail with their reference matched to the oscillator: 4.50, 2.23
       and 4.67 ps of wander and -53, -26 and -54 ppm.
     - A fixed 380 ns record and a reference period set from the first I periods.
     - The reference keeps 100 MHz from its source and only its first edge is placed. From 130 cycles on the run
       is checked every 10 cycles, and it stops once the mean of its last 20 errors has moved by less than 1 ps
       in 100 ns and the logic's flag is high. It fails at 300 cycles. The runs start -732, +1299 and +668 ppm off
       and end with 0.58, 1.63 and 0.62 ps of wander and +1.7, -8.6 and -0.1 ppm (old filter).
   * - The co-simulated deck took 9 minutes to reach the release.
     - ngspice sets trtol to 1 for the whole circuit once an XSPICE device is present.
     - ``set xtrtol=7``, the value every other deck runs with.
   * - Pacing with an XSPICE clock doubled the cost of a time point and moved the record by 3 ps.
     - Each event breakpoint cuts the next step to first order.
     - Three bench sines at 12.6 GHz, 120 degrees apart, whose truncation error holds the step near 10 ps once
       the dividers run, and the simulator's own steps (up to 1 ns) before that.
   * - The start frequency read -3300 to -5600 ppm.
     - Steps of 18 to 31 ps before the release slow the tank by (omega h) squared over 12, up to 1%, and the clock
       buffer's delay moves as the dividers start.
     - The start frequency is read from tank crossings from 1 ns after the dividers' release to the first edge
       pair, where the step is held near 10 ps.
   * - The settling run took 143 s at a 10 ps step.
     - Fine steps through the whole reference cycle.
     - The step is held near 10 ps within about 1 ns of each reference edge and up to 200 ps elsewhere: 41 s, and
       the record lies within 0.35 ps of a 5 ps run.
   * - The loop bench measured the whole model set, 194 s at tt.
     - It called the model bench's measurements, with the range in use at both temperature ends and a 2.5 ps chain
       run.
     - The loop quantities are measured at the lock voltage only, and the latency and reset overlap come from the
       bench's own runs: 24 s.

17. Run time
============

The failures below were met while CI's CPU time was cut (Albiq design review table, findings N6 and P5). Each cut
was checked on paired ``signoff sim`` runs of the old and new code at the same corner on 2026-12-23, which the
README's CPU table gives.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench took 393 to 462 s of CPU a corner, and the osc bench up to 338 s.
     - Most short decks were separate ngspice runs, each rebuilding the kit's binned models, and at ff and -40 C
       every oscillator operating point fell back to a transient operating point.
     - Runs that share a deck are made in one session with ``alter`` and ``option temp``, and each session starts
       its operating points from one converged point by ``.nodeset``. Model rows moved by 0.04% or less, and the
       osc, divider and drift rows were identical or within 0.01%.
   * - The chain run held a 2.5 ps step over 36 ns.
     - Its figures are bias points and slews, not edge times.
     - A 5 ps step from a release at 1 ns: each path's edge noise moved by 2.2% or less and the latency by 0.5 ps
       or less at ss and ff.
   * - The comparator bench held a 0.1 ns step over 12.8 us.
     - Only the strobes need a fine step.
     - The step is held fine from 0.5 ns before to 2 ns after each strobe. All 128 decisions at ss were unchanged.
   * - The sensor bench's 800 ns segments were longer than its settling needs.
     - The settling figure is 322 ns at ss.
     - 600 ns segments (500 ns moved the settling figure from 322 to 318 ns and was not taken).
   * - The model bench took 521, 635 and 686 s of CPU at tt, ss and ff.
     - Each reference phase of the first-edge range was a new top-level run, the chain held a 5 ps step without
       KLU, every frozen-edge noise deck and standby monitor run was its own ngspice run, the standby figures took
       a kick run that the model does not use, the temperature-end curves ran over the whole grid, and the
       oscillator's start and settling ran to 60 and 650 ns.
     - The first-edge range is found in one KLU session of later releases, the chain runs on KLU at 10 ps, noise
       decks and monitor runs share one session each, the kick run is left out, the end curves run near the lock
       point only, and the start and settling runs stop at 50 and 450 ns. The model bench takes 271, 245 and
       294 s. Against runs of the previous code on the same day, model rows moved by 0.002 of their units or less
       (jitter by 0.0011 ps), the first-edge range ends by 1.0 ps or less, the latency by 1.5 ps, each path's
       edge noise by 3.5% or less, and the operating points not at all.
   * - An oscillator start run cut at 40 ns moved the tt start time one 0.5 ns window later (13.75 to 14.25 ns).
     - The final swing is read from the last tenth of the run, which at 40 ns still comes down from the overshoot.
     - 50 ns, which gives the 60 ns run's start time at tt, ss and ff (13.75, 18.75 and 10.75 ns). The settling
       run cut to 450 ns moves the settling time by 2.5, 0.5 and 4 ns at tt, ss and ff, inside the pump's 250 ns
       wait, so the relock time does not move.

18. Model against the settled runs
==================================

The failures below were met when the model was compared with the settled whole-loop runs of the scaled filter. The
figures are from ``signoff sim`` runs of the loop bench at tt, ss and ff on 2026-12-24 and of the lock bench at tt on
2026-12-23, on schematics, and from the model replayed against the runs' saved phase records.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - model_overshoot was -27.8% at ss (8.9% in the model against 12.4% in the settling run), and the model's
       overshoot was 2.4 to 3.5 points under the run's at every corner (10.9 against 13.2% at tt, 13.2 against
       15.7% at ff).
     - The pump's current matching follows vctrl through its 0.2 us input low-pass and its replica, so the sink
       falls while vctrl rises after the first pulses (by 16.7 uA at tt and 10.7 uA at ss over cycles 2 to 8)
       and adds about 2.5 fC a cycle over cycles 3 to 11. This was found by driving a copy of the PFD, pump and
       filter with the run's own reference and feedback edges, which reproduced v(vctrl) within 0.7 mV. The
       model had no term for it. The two records also settle on phases about 16 ps apart, so they saw steps of
       107 and 91 ps at ss.
     - First, the start's frequency error was taken against the run's settled vctrl in place of the table's lock
       voltage (0.07 mV apart at ss), which moved ss from -28.7 to -27.8% only. Second, the loop bench measured
       the pump's answer to a held vctrl step of 20 mV and the model added it, with the model started as far
       from its own settled phase as the run: -2.7, -14.8 and -12.0% at tt, ss and ff, and model_settling 0.0,
       -52.6 and -12.9%. The third attempt is the next row.
   * - model_settling was -52.6% at ss (190 ns in the run, 90 ns in the model) and model_overshoot -14.8%, with the
       pump's answer to vctrl taken from a held vctrl step.
     - The pump's charge a cycle is not linear in the phase error, and a train of pulses gives more than single
       pulses. Each pulse lifts C2 by tens of mV and the dump follower lags those bumps by 6 to 12 mV at the next
       edges, so the switching adds 2 to 4 fC a cycle in the first cycles. A held vctrl has no bumps. The pump
       bench's front end (held vctrl, fb through 50 Ohm) also balances 28 to 29 ps of fb away from where the
       settling run settles. Both records undershoot by close to the relock row's 10 ps band, so a small
       difference in undershoot moved the settling time by the whole undershoot.
     - The loop bench measures the pump on the settling run's own deck, with the fitted oscillator replaced by
       its vctrl load and fb by a source behind the same output stage. A charge curve comes from single pulses of
       10 to 170 ps either way, and the answer to a train along the model's own path from a 100 ps start is
       solved into 20 lags (the matching amplifier's input low-pass in reference cycles) of extra charge per
       coulomb. The model takes both in place of the held step, and its settled phase lands within 1.4 ps of the
       run's. model_settling is 0.0, +5.3 and 0.0%, and model_overshoot +1.5, +2.6 and +4.2%, at tt, ss and ff.
       With 8 to 30 lags ss stays within -0.2 to +3.2% on overshoot and 0 to +10.5% on settling. The bench takes
       95 to 115 s more CPU a corner.
   * - lock_typical_model_overshoot was -86.2% at tt (0.14% in the run against 0.02% in the model), and
       lock_typical_model_settling +25.0% (120 ns against 150 ns).
     - The lock run starts 93 ps late with vctrl 11 mV under the lock point (-496 ppm, read from the tank), and
       that frequency error pulls the phase the same way as the loop, so neither record overshoots by more than
       the run's 0.30 ps wander. The model replayed with that start follows the run within 2.0 ps rms, where a start
       with no frequency error gives 8.4 ps rms and 10.9% overshoot.
     - The two model repairs above apply here too. In the clean-clone CI run of 2026-12-24 the settling row gives
       -8.3% (110 ns against 120 ns, met) and the overshoot row -92.1% (0.14% against 0.01%), which stays open,
       since neither overshoot can be told from the wander. With the earlier filter the overshoot was met (-18.2%)
       and the settling time missed (-57.1%). With the prescaler and the 128-cycle flag (clean-clone CI run of
       00c65d2) the rows give -8.3% and -47.8% (0.68% against 0.35%, with a wander of 1.16 ps).

19. Whole-loop run cost
=======================

The failures below were met while the co-simulated lock run's CPU time was attacked at its cause (Albiq design
review table, findings N6 and P5). The run at tt spends 1549 s in its transient: 171 000 time points, 700 000
Newton iterations of 4578 equations, and 1119 s of it in loading the equations of about 820 transistors. The
attempts below were ``signoff sim`` runs of the lock bench at tt and of the loop bench at tt, and a scratch deck of
the lock run's first microsecond, on schematics on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice's ``bypass`` option, which skips the model equations of devices whose voltages have not moved,
       cut the first microsecond's CPU by 37% (131 against 208 s) but moved the loop bench's figures at tt: the
       reference matched to the oscillator read 98.87 against 99.65 MHz, and the ten transistor cycles removed
       57.0 against 152.6 ps (late) and 120.3 against 54.7 ps (early).
     - A bypassed device keeps its last currents and charges while its voltages move within the Newton
       tolerance, and over an oscillator cycle that error slows the tank by 0.8%.
     - Not taken.
   * - A pacing step near 20 ps in place of 10 ps cut the lock run's CPU by 20% (1389 against 1742 s) and gave a
       wander of 6.77 ps against the row's 5 ps (0.30 ps at 10 ps) and a start frequency error of -3725 ppm
       (-496 ppm).
     - Trapezoidal integration slows the tank by (omega h) squared over 12, 0.53% at 20 ps against 0.13% at the
       10 ps of the oscillator's tables, and the step's own wobble modulates it. Most time points lie on edges,
       where the truncation error and not the pacing sets the step, so 2 times the step saves 20%.
     - Not taken.
   * - A pacing step near 15 ps cut the lock run's CPU by 6% (1644 against 1742 s) and gave a wander of 1.68 ps
       and a start frequency error of -1973 ppm.
     - As above.
     - Not taken. The Newton tolerances were tried on the first microsecond as well: an abstol of 1e-10 A left
       the iteration count as it was (111 500 against 112 400), a vntol of 0.1 mV cut it by 4%, and a chgtol of
       1e-13 C halved the time points by loosening the truncation error, like a coarser step. None was taken.
   * - The three lock runs took 87 to 95 core-minutes against their budget of 50, and the whole CI 164 to 182
       against about 130. With the prescaler and the lock flag's 128 clean cycles and rail check they take 136, and
       the whole CI 242.5 (clean-clone CI run of 00c65d2).
     - The run's cost a simulated microsecond is set by its transistor count and the step that its wander needs,
       and the run must cover the logic's start, the release and at least 130 settled cycles with the flag (150 to
       170 cycles with the 128-cycle flag). The
       plan's 12 to 16 minutes a run were measured on runs that started at the release with the tank set going
       and stopped at 1.3 us.
     - Open after the three attempts above, with the figures of the last clean-clone CI run in the
       README.

20. Search resolution and lock detection
========================================

The failures below were met while the bank search was given a finer count and the lock flag a bound on slip
(Albiq design review table, findings N4, N5, P1 and P2). The figures are from the logic bench on its plant, and
from ``signoff sim`` runs of the prescaler, pfd and pump benches at tt, ss and ff on 2026-12-24, on schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - One count of window error moved the search's last decision by half a step, and a count equal to the
       target was taken as slow.
     - A 256-cycle window of fb gave 2 counts a bank step of 0.8%.
     - I is counted through the divide-by-2 prescaler, gated by run, and the count is 2r + s0 - s1 from the
       prescaler's rising edges r and its frozen state before (s0) and after (s1) the window: 1280 a window, 10 a
       step. A tie ends the search on the trial code. The 30 target cases of the logic bench (ten positions a
       tenth of a step apart, counts off by -1, 0 and +1) pick the nearest code with no retry. Cold start is
       18.91, 18.98 and 18.77 us at tt, ss and ff in the model.
   * - The lock flag rose while the loop slipped or sat at a rail.
     - Lock was declared on 32 clean cycles of a window of about 300 ps.
     - 128 clean cycles (250 ppm with the window at 160 ps or less) and a check that vctrl lies between vkeep's
       taps 3 and 30. The tuning-limit cases at 100 to 2000 ppm and a 500 ppm slip with vctrl at mid-range raise
       no flag, and a wake 0.5% off relocks in 175 cycles.
   * - The tuning-limit cases reached no clean run at the rail in 1350 cycles, so they tested nothing.
     - The phase crosses the window once a slip period, 10 000 cycles at 100 ppm.
     - Once vctrl is at the rail the plant places the feedback edge 20 ps outside the window, which gives clean
       runs of 160 and 159 cycles, and the rail check refuses them.
   * - The rail check and the kept-code search read their first decision 60 ns after mon_en, from a monitor
       that had not started.
     - vkeep's monitor bias rises over about 0.3 us so that its enable kick reaches vctrl slowly, and its output
       stays low until then, so every clean run would have been refused on transistors.
     - mon_en is held high, with keep at the low rail tap, whenever the flag is low in a state that can set it,
       so the first decision follows mon_en by 164 cycles at cold start and 202 after a loss. The kept-code search
       waits 60 cycles before its first decision. The plant's monitor answers wrongly for 0.3 us after mon_en,
       and the old logic gave 175 misses on it. The string and monitor draw about 120 uA while the flag is low,
       estimated from the schematic and not simulated.
   * - The lock window was about 300 ps at tt, 410 to 440 ps at ss and 210 to 220 ps at ff.
     - The delay was an inverter's own resistance into high_po and a MIM, mostly gate delay. An RC of the kit's
       high_po and MIM cannot hold it, because both are high at ss and low at ff (1.37 and 0.72 times tt) and
       high_po's temperature coefficient is positive.
     - A strong inverter drives high_po (w 0.35, l 4.1) into an nfet gate capacitance, which moves by about 2%
       against the resistor, and the sampled input passes four inverters, whose spare two slow down at ss by
       about what the RC adds. The window is 136.0, 132.0 and 124.1 ps at tt, ss and ff on both sides, and the
       static phase margin inside it is 115.2, 117.9 and 102.0 ps, and 93.9 to 121.9 ps over the ten mismatch
       samples at tt. A coarser step than 10 ps moved the bisected edge by 3 to 12 ps.
   * - The pump bench's window search stopped on mismatch sample 5 at tt with a flag read at 1.41 V.
     - The bisection reached the late flip-flop's aperture, where its dynamic stage holds a level between the
       rails until the next clock.
     - A level between 20% and 80% of the supply is taken as unclean for the flag under test, which can only
       narrow the window found; on the other flag, and in the lead cycle, it still stops the run. All ten
       samples then ran.
   * - The prescaler drew 43.5 uW and its state reached pre 741 ps after I at ss.
     - An always-on weak keeper on the TSPC state fought the output stage on every toggle.
     - The keeper is switched on by the enable latch only while frozen: 37.8 uW and 676 ps at ss (40.6 uW and
       484 ps at tt).
   * - Dummies on Q, Ib and Qb matched the prescaler's load on I within 1.08 ps only.
     - They carried the input devices' gate area but not the 2 fF input wire.
     - Each dummy is a pfet of 2.52 um and an nfet of 1.48 um with a 2 fF wire: 0.41, 0.52 and 0.31 ps at tt, ss
       and ff.
   * - The first near-edge sweep of the prescaler never reached the point where the count changes at ss.
     - The enable latch needs run 113 ps (rise) and 200 ps (fall) ahead of I's crossing at ss.
     - The sweep spans -250 to +50 ps and two passes bisect to 0.7 ps, and a sweep with no change fails the run.
   * - In the clean-clone CI run of ab3ca8a the planted pump fault's model bench at ff did not end within its
       40 minutes, so the fault was not shown caught and CI failed.
     - The first-edge session's operating point failed gmin and source stepping under the fault at ff and -40 C
       (the product's own deck there needs source stepping), and ngspice fell back to a transient from zero of
       10 us, on a top level whose tank rings.
     - Every session allows 1000 Newton iterations a stepping step (itl1) in place of 100, with which dynamic gmin
       stepping finds the faulted deck's point, and cuts the fallback to 1 ns and refuses a point found by it, so
       such a deck stops the bench at once. The faulted model bench at ff then ends with bandwidth_low at
       2.24 MHz. The product's pfd and pump benches at ff gave the same figures, and its model bench at ff the same but for the
       first-edge range's upper end, 264.617 against 264.631 ps (``signoff sim`` runs of 2026-12-24).

21. Quadrature divider layout
=============================

divq is drawn by layout/divq.tcl in Magic, in one pfet row and one nfet row with metal3 tracks above, between and
below them. The failures below were met on the way. The figures come from ``signoff run signoff/divq.toml`` on
2026-12-24, on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS refused the schematic.
     - The schematic still held its estimated wire capacitors, which are ideal elements.
     - They are removed, and the extraction supplies the wiring.
   * - LVS found y2 and y4 merged.
     - The I and Q twins share track numbers, which assumes that their tracks lie on separate halves. y2 and y4
       both cross the middle to reach stages 3 and 1, so their tracks overlapped.
     - y2 and y4 are given tracks of their own.
   * - DRC: nwell spacing (nwell.2a, hvi.5) under the 6 um pfets.
     - The kit's generator draws each pfet's own well 0.5 um beyond its diffusion, below the well drawn for the row,
       which left notches.
     - The row's well encloses every device's well.
   * - DRC: metal3 spacing (m3.2) and area (m3.6).
     - Via pads 0.37 um wide on 0.3 um tracks left notches, and a net with one pin and its link gave a stub.
     - Tracks are as wide as the via pads (0.38 um) and at least 0.7 um long.
   * - The first planted layout fault (y4's metal4 link left out) broke the build.
     - The ring nodes' labels are placed on their links, so a missing link stopped the script, which is no catch.
     - The fault puts clkb on clk's track, which LVS reports as shorted ports.
   * - divq_fmax: 2.3 GHz at tt, 2.8 at ff, no figure at ss, where the bench stops at 2.0 GHz with q off its phase
       by 22 deg (first layout, 1412 um2, 297 fF of wiring).
     - The ring nodes carry 6.7 to 12.7 fF of wiring. Every ring node has pins in all three channels and a metal4 link
       of up to 19 um across both rows, and the 6 um NOR pfets stretched the pfet row.
     - Pfets over 3 um are drawn as two parallel halves, the supply sources reach the tap rails in metal1 so the
       supplies take no track, and the ring nodes take the tracks nearest the rows.
   * - divq_fmax after that fix: 2.3 GHz at tt, 2.8 at ff, no figure at ss, where q is off its phase by 15.0 deg
       at 2.0 GHz (1238 um2, 238 fF of wiring).
     - The ring nodes still carry 5.4 to 11.9 fF each, and about half of it is coupling to other ring nets on
       neighbouring tracks and links (y2 5.9 of 11.7 fF, x2 3.8 of 6.0 fF). Q's phase fails before the division
       does.
     - Open. Stacking each stage's pfet over its nfet, with drains joined straight across and the ring nets kept
       in the cell, should remove the links from the ring.
   * - Drawing TG3 ahead of TG1 in the middle, so that y2 and y4 could take mirrored tracks nearest the rows,
       moved q 19.1 deg off its phase at 2.0 GHz at ss (1186 um2, signoff run of the trial layout).
     - x1 and x3 each grew by a column, and n3a and s3 were pushed to outer tracks. Stage 3's chain of x3, n3a,
       n3b and y3 is the slow path into stage 4, which launches Q, and each of its nodes gained 0.3 to 0.9 fF.
     - Reverted. Stages 1 and 3 keep their order.
   * - The largest coupling of x2, x3 and x4 was to the output of their own inverter (x2 to y2 2.4 fF, x3 to
       n3a 1.4 fF), which the inverter's gain multiplies.
     - Each inverter's input and output links were 1.2 um apart on metal4 over the whole height of both rows.
     - The links of x2 and x4 are moved out to 2.4 um from those of y2 and y4, x3's and n3b's out to 1.8 and
       2.4 um from n3a's, and y3's out to 2.4 um from n3b's. x3 to n3a falls to 1.0 fF and n3a to n3b from 1.3
       to 1.0 fF, but y3 to x4 rises from 1.4 to 1.8 fF.
   * - divq_fmax after that fix: 2.3 GHz at tt, 3.2 at ff, no figure at ss, where q is off its phase by 13.5 deg
       at 2.0 GHz (1238 um2, 237 fF of wiring, signoff run on 3d0c417).
     - The ring nodes still carry 5.2 to 11.6 fF each (y2 11.3 fF, y4 11.6 fF), because every ring node still has
       pins in all three channels and a metal4 link across both rows.
     - Open. Stacking each stage's pfet over its nfet, with drains joined straight across and the ring nets kept
       in the stage, is not drawn yet.
   * - The divider bench of the whole design at tt, which now loads the extracted divider, stops at trim code 30
       with qb off its phase by 10.1 deg at 2.0 GHz, so its rows give no figure (``signoff sim`` of the divider
       bench at tt on 2026-12-24; ss and ff not run).
     - The same slow ring as the row above.
     - Open with it. Until the drawn divider meets its rows, divq has no layout key in the albiq configuration, so
       its benches simulate the schematic, which no longer holds the estimated wire loads.
   * - After the ring was resized (widths doubled, stage 3 a single NOR, devices with mult), LVS of the old drawing
       failed, and the redrawn one gave DRC m2.2 errors under the nfets' gates.
     - The script drew the first cut's sizes. Once redrawn, the 2.0 and 2.1 um nfets' gate vias sit 0.015 to
       0.115 um from the via pads of the track nearest them, and the 0.14 um drop between left a notch.
     - The script draws each device as m fingers, splits fingers over 3 um (pfet) or 2.2 um (nfet) into equal
       parts, widens the columns of the 1 um launcher units and places each link beside a named device. A drop
       shorter than its two vias is drawn as wide as the via1 pad.
   * - divq_fmax on the redrawn divider: 3.6 GHz at tt, 2.9 at ss (ib off its phase by 18.2 deg at 3.0 GHz),
       4.0 at ff (2277 um2, 424 fF of wiring, signoff run on 9fa7267).
     - Met, although the ring nodes carry 8.0 to 19.2 fF of wiring (y2 18.6, y4 19.2 fF): the wider ring devices
       drive it. The launcher outputs t2 and u2 carry 13.8 and 10.1 fF: t2's switch sits by the taps, across both
       launchers' 1 um source units from the skew block, and u2's across its own.
     - The launcher wiring is left for the tiled drawing; the trim step of the albiq configuration does not see
       it yet, since its benches simulate the schematic.
   * - The current-steering launchers' dump switches drain into the far rail (the pfet into vss, the nfet into
       vdd), which no pin of the drawing could reach.
     - Supplies take no track: a source reaches its own row's tap rail in metal1 only.
     - Such a drain is routed as a net of its own (vss_t2, vdd_t2 and their twins) on a track of its channel,
       and its metal4 link ends on the far rail over the middle of a 1 um source unit, where no metal2 drop
       crosses the rail.
   * - divq_fmax with the launchers: 2.0 GHz at tt, 2.6 at ss, no figure at ff with the dump switches on s2
       (2967 um2, signoff run on 610fd27); 3.6, 2.9 and 4.0 GHz with them on e2 (3041 um2, 588 fF, on 25c0275);
       2.6 at tt (qb 10.5 deg off at 2.7 GHz), 2.3 at ss and no figure at ff (ib 10.1 deg off at 2.0 GHz) with
       the taps doubled (3151 um2, 604 fF, on 1797e7a).
     - In the last run ib and qb lead i and q by 8 to 10 deg at 2.0 GHz at tt and ff, against a tolerance of
       10. t2 and t4 carry 20.3 fF of wiring and u2 and u4 12.3 fF (63 and 40 um of metal3), and the launcher
       nodes are charged by the source current alone, so i and q are likely the late ones; not yet confirmed
       on the schematic.
     - Open. Bringing both switches beside the skew block needs more tracks between the rows than the source
       units leave free (bias, launcher and tap nets already fill all five), so it waits for the tiled drawing.
   * - With trimdac's final current (1.5 times the launchers' earlier current), divq_fmax is 3.5, 2.8 and 4.0 GHz
       at tt, ss and ff on the same drawing (clean-clone CI run of 2026-12-25 on ccdcf7a), so its pending row was
       left with nothing to cover and failed the divq configuration.
     - The stronger launchers drive the uneven launcher wiring fast enough.
     - The pending row is removed. The uneven wiring stays open under the row layout.

22. Quadrature bench
====================

The quad bench runs the logic's straight and chopped I/Q searches on divq, its output buffers, the trim DAC and the
sensor, clocked at 2.0 GHz. It is built on the branch quad (be7bb2b) and is not yet in the albiq configuration,
because of its run time (below). At tt, ss and ff every row is met (``signoff sim`` runs of 2026-12-24, schematic). On
mismatch sample 1 at tt the spacings at mid code were far apart, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Mid code
     - Final code 4
     - Row
   * - I-to-Q spacing (deg)
     - 89.77
     - 86.04
     - iq_trimmed_mismatch
   * - Ib-to-Qb spacing (deg)
     - 93.65
     - 90.66
     - iq_trimmed_mismatch
   * - High time of I less that of Q (ps)
     - -41.2
     - -47.0
     -
   * - Lowest duty cycle (%)
     - 47.49
     -
     - duty_low_mismatch

The trim moved the two spacings by 0.31 and 0.25 degrees a code from code 16 to code 4, both the same way, so it
cannot close the 3.9 degree gap between them. The two searches gave codes 5 and 3, so the comparator's offset is
about one code. The sensor balanced at a mean spacing of 88.35 degrees rather than 90. The XOR and XNOR gates read
the falling edges as well as the rising ones, and I's high time is 41 ps short, which can account for that, but no
run has separated the two yet. The spread comes from mismatch of the small devices of divq's skew block and launchers (0.5 to 1 um at
0.15 um length), which set each output's edges separately. The mend is larger devices in those stages, or a
duty and Ib-to-Qb correction of their own. No attempt has been made yet, and samples 2 to 10 have not been run.

A run takes 29 to 35 minutes of CPU (1993, 1713 and 2114 s at tt, ss and ff, 1851 s on sample 1), against the
plan's 3 minutes. The run covers about 4.8 us at about 135 time points a nanosecond, of which 4.3 us are the two
searches at the product's 40 reference cycles a bit, and each point costs about 2.5 ms. A run at a 5 ps maximum step
moved the spacings by 0.04 and 0.18 degree against the bench's 100 ps, under one trim step, so the simulator's own
step control holds the edges and the step is not the cause. Thirteen runs and the planted fault's three reruns,
which start after the spec runs, would take CI past its 120-minute limit, so the bench has not landed. The wait a
bit follows the sensor's filter, whose poles near 50 and 20 ns settle in 322 ns at ss (sensor bench). Two poles
near 10 and 5 ns would still hold the ripple at 1 GHz to about 0.03 degree by calculation, and would let the wait
shrink to about a quarter. That change to iqsense and to the logic's wait is the next attempt; none has been made.

23. Sessions without a terminal
===============================

A clean-clone CI run started with TERM unset failed every row of the pfd bench and the spur rows of the pump bench,
while the same clone passed with TERM set. ngspice in pipe mode still runs its line editor, which without a
terminal type echoes a long ``alter`` line in scrolled form, a carriage return and a ``<`` before the line's tail.
The pfd bench read that echo as ngspice refusing the command. The session now starts ngspice with a terminal of
its own (TERM=xterm and an empty readline set-up), splits its output at line feeds only, so a scrolled echo stays
on the prompt's line, and returns only ngspice's own messages. A test runs a session with TERM unset, set to dumb
and set to xterm, and one reads a scrolled echo as the prompt. Both fail on the old session.

24. Wired divider view
======================

Once the estimated wire capacitors had left divq's schematic for its LVS (section 21), every albiq bench simulated
a bare ring. The divider bench at ss on a view that carries the planned tile layout's wiring (3 fF on each ring
node with its coupling to the neighbouring links, 2 fF on the outputs and launcher nodes, 4 fF on each clock track)
divides to 2.3 GHz against 2.8 bare, and I's high time is 19.2 ps longer than Q's against the ±5 ps row
(``signoff sim`` of the divider bench at ss, 2026-12-24, wired view of 6e44dd9). The bare figures had hidden a ring
with no speed to lose to its layout.

The albiq configuration now takes divq from that view, which ``make wired`` builds from the schematic and a table of
loads, so that a patch to the schematic reaches it. The model bench's netlist reader had read signoff's cell
netlist as plain text and would not have seen a cell that the netlist includes from another file. It now follows
each include, and a missing file stops the bench with its name.

25. Ring speed
==============

The ring was sped up on the wired view before its sizes were fixed. Its widths were doubled and stage 3's chain of
two inverters ahead of the NOR was removed. The NOR takes x3 straight, which leaves y3 the complement of x3 while
rst is low, so the division, the reset state and the I-before-Q order are unchanged with five inversions in the
ring. The NORs' reset pfets sit at the rail, so the data pfet's source is already high when its input falls.
vcobuf's last stage is 1.5 times wider for the doubled transmission gates and the 4 fF clock tracks. The divider
bench's sweep now steps by 0.1 GHz from 2.6 to 3.6 GHz and stops at the first miss above 2.0 GHz.

The figures below are from ``signoff sim`` runs of the divider bench on 2026-12-24, each on the view named.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ring
     - ss, wired (GHz)
     - ss, bare (GHz)
     - I less Q high time, ss, wired (ps)
   * - as first cut
     - 2.3
     - 2.8
     - 19.2
   * - doubled widths, stage 3 a single NOR
     - 3.6
     - 4.0 or more
     - -1.1

The failures below were met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the current-steering launchers of section 26, the divider divided only to 2.3 GHz at ss, where Ib fell
       10.1 degrees off its phase at 2.6 GHz, and stopped at trim code 31 at 2.0 GHz with Qb 10.0 degrees off.
     - The taps (2/1 um) drove the launchers' steering switches, the next tap and the dump switches' inverters,
       about 10.5 um of gate on r2 and s2, so the complement path's edges were slow.
     - The r and s taps are twice as wide, the true launcher's dump switches take a tap of their own (e2), and a
       dummy inverter loads s2 as s2's inverter loads r2. The ring divides to 3.6 GHz at ss and 4.0 GHz or more
       at tt and ff.
   * - After vcobuf's last stage was widened, the model bench stopped at ss and ff with the oscillator's control
       step misfit by 2.8% of its change against the fit's 2%.
     - At the 10 ps step of the oscillator runs the clock's edges scatter by about 0.1 ps, which the 5 ns
       frequency windows read as 50 kHz on a 1.8 MHz change. The scatter moves with anything that moves the
       simulator's steps.
     - The control step alone runs at a 5 ps step, which leaves 0.7% at ss. The gain it gives moved from 1.76 to
       1.81 MHz for the 20 mV step at ss.
   * - refdly's copy of the path to fb still had the first cut's ring, launcher and buffer, so the first-edge
       range was centred at +52, +48 and +62 ps at tt, ss and ff.
     - The ring, taps, launchers and outbuf had been resized. The launchers' delay now hardly moves over the
       corners (136, 135 and 138 ps from r2 to t2 at tt, ss and ff), because their source current stays within
       about 4%, while the copy's launcher, held fully on, slows with its gates.
     - The copy follows the new sizes and the wired view's loads, with stage 1's pull-down in the release latch
       copy and its hold trim emptied. The centres are -17.8, +8.5 and -13.7 ps and relock 1.07, 1.27 and 0.90 us
       at tt, ss and ff (model bench, ``signoff sim`` of 2026-12-25 on bf3e987, wired view). A copy biased by the
       DAC would track better, but needs its bias brought into refdly.
   * - In the first clean-clone CI run of this resize (a021cae) the planted pump fault was not caught: its model
       bench at ff stopped at the first-edge operating point, which gmin and source stepping failed to find and
       the transient fallback found with the bias block's beta multiplier in its other state. tt and ss read
       bandwidth_low at 2.12 and 1.97 MHz, under the row.
     - The top-level deck's operating point is marginal at ff under that fault, and the retuned refdly tipped it,
       while the earlier refdly converged by gmin stepping.
     - Sessions add a shunt of 1e12 Ohm on every node (rshunt). The faulted model bench at ff then finds its
       operating point and reads bandwidth_low at 2.26 MHz (``signoff sim`` on a patched copy of 44c92f0).
   * - A second ``signoff sim`` of one bench at another corner was refused while the first ran.
     - Both used the same run folder.
     - Runs made at once take their own ``--out``.

26. Quadrature mismatch and trim
================================

The I/Q row cannot be met by the one trim while the spacing difference (Ib-to-Qb less I-to-Q), on which the trim
does not act, spreads 3.9 degrees (sigma), so the devices that set each output edge were enlarged and trimdac was
redrawn in the launchers' units. Each attempt is a ``make sweep-divq`` run of 40 fixed seeds at tt on the wired view,
recorded with its commit in the divq mismatch record, which gives every figure. The sigma of the two figures that
matter is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Sweep
     - Difference (deg)
     - Mean spacing (deg)
   * - before
     - 3.96
     - 3.71
   * - attempt 1, launcher units 2/0.5 with mult, skew-block first nfets 2/0.3, outbuf's first nfet 1.7/0.3 twice
     - 1.29
     - 2.31
   * - attempt 2, launcher units 2/1, trimdac's cells with mult
     - 1.21
     - 0.73
   * - attempt 3, attempt 2 with a wider skew block (trim collapsed, below)
     - 0.77
     - 0.47
   * - attempt 4, current-steering launchers
     - 0.89
     - 0.75
   * - attempt 5, taps of section 25 and the half unit in series
     - 0.74
     - 0.92
   * - attempt 6, trimdac's diode and copy at six launcher units and 1.5 times the launcher current
     - 0.61
     - 0.44

A run that shifts each device's threshold alone by its sigma (tt, mismatch off, 153 runs of the sweep's deck)
accounts for 0.75 degree of the difference before attempt 6, 0.71 of it in divq: the launcher switches, the skew
block's first stage, the taps and the launchers' current devices, then outbuf's output pfet at 0.20. trimdac's
diode, copy and pfet diode carried 80% of the mean's variance, which attempt 6 halved. No outbuf resize tried lowered
the difference on the 40 seeds. The difference stays 0.01 degree over the 0.6 aimed for, and the same run predicts
about 0.60 with the launchers at 1.7 to 2 times their current, at more power.

The failures below were met on the way.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The mean spacing kept 2.3 degrees of sigma after the launchers were enlarged (attempt 1).
     - trimdac's base sources were 133 units written with m= alone, which the kit draws as one device, about 1.3
       degrees a side.
     - Every multi-unit device carries mult equal to m.
   * - With launcher units of 2/1 um the trim step fell from about 0.23 to 0.03 to 0.06 degree and the range to
       0.4 to 0.85 degree (attempts 2 and 3).
     - The current device rested in triode at the rail while its switch was off, and its channel charge jumped
       onto the launcher node when the switch closed: t2 rose 1.1 V in about 40 ps while t2p fell only 0.3 V. That
       charge grows with the area that mismatch needs, whatever the units' shape, and putting the switch at the
       rail instead moved it to the device's source.
     - The launchers steer their currents: the sources and sinks always conduct, into the output or into the
       other rail through dump switches, so no current device rests at a rail.
   * - With the steering the Ib-to-Qb slope was 0.73 to 0.85 of the I-to-Q slope.
     - The complement launcher's pair was left unsteered for a moment while its dump switches turned.
     - The dump switches of each launcher turn one inverter after its steering switches.
   * - The chopped half unit, one unit device at twice its length, moved the DAC by 0.45, 0.58 and 0.84 of a code
       at ss, tt and ff.
     - The kit's threshold moves with length, most at -40 C.
     - Two unit devices in series: 0.50, 0.49 and 0.49 of a code, from operating points, because half a step is
       about 0.15 ps of spacing, near the resolution of the transient runs.
   * - A static half-step offset in the DAC would not make the search round to the nearest code.
     - The searched and the applied codes see the same offset.
     - The half unit is steered by chop, so the chopped search alone runs half a code low and the logic's rounded
       mean of its two searches ends on the nearest code.

27. Open
========

The failures below are not mended yet. Each stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - State
   * - lock_typical_model_overshoot is -47.8% at tt.
     - The lock run's start frequency error cancels the overshoot of its phase step, so neither record overshoots
       beyond the run's wander (section 18).
     - Open after the attempts of sections 13 and 18.
   * - static_phase, a stretch row, is missed by the whole transistor loop at every corner. The lock bench
       settles at -36.6, -38.4 and -32.2 ps at tt, ss and ff (clean-clone CI run of ccdcf7a, schematic with the
       wired divq view), while the pump bench gives -17.2, -7.0 and -20.6 ps.
     - Not found. The pump bench drives fb through 50 Ohm and ref through refbuf alone, with vctrl held, so its PFD
       does not see the product's edges and its figure does not stand for the loop.
     - Open, no attempt yet.
   * - crossover_low, a stretch row, is missed at tt (2.45 MHz against 2.5, clean-clone CI run of ccdcf7a).
     - The pump was cut so that bandwidth_high stays under 6 MHz with the pulse gain (section 12), and the control
       lag lowers the crossover a little more.
     - Open, no attempt yet.
   * - At ff, 125 C and 1.71 V the drawn divq misses duty_low for I and Q, which its wired view meets. The case is
       the extracted divq clocked by the oscillator through vcobuf at the bank code nearest 2.0 GHz, vctrl at the
       preset, trimdac at code 16 with chop low, the sensor, fbdiv and prescaler as albiq wires them, and the four
       buffers into 100 fF. I and Q are high for just under 48% of the period and Ib and Qb near 49.5%, and a
       finer time step gives the same (transient run outside CI).
     - The two-row floorplan loads the true launchers with 20.3 fF of wiring and the complements with 12.3 fF
       (section 21).
     - Open until the tiled drawing replaces the floorplan. The albiq benches simulate the wired view until then.
   * - drift_gain_high is 96.0 and 106.3 MHz/V at tt and ss and -40 C against 95 (103.8 at ss before the
       varactor's bias was changed in section 13).
     - The varactor's C-V is steeper cold.
     - Open after three attempts (section 7).
   * - On mismatch sample 1 at tt the phase error after trim is -3.96 degrees and the lowest duty cycle 47.49%.
     - Mismatch between the I and Ib chains of divq, which the one trim cannot take out (section 22).
     - divq's edge stages and trimdac were resized in five recorded attempts (section 26). The spacing difference
       is 0.61 degree sigma over 40 seeds against 3.96 before, just above the 0.6 aimed for, and the quad bench
       that judges the row has not run on the new sizes.
   * - Decks with a bank bit on at -40 C need source stepping for their operating point.
     - Not found (section 7).
     - Every deck converges by source stepping.
