=======================
Albiq design failures
=======================

1. Use
======

Each failure met while the first cut was built is kept below with its cause and its fix. The runs were the block
benches under ``signoff sim`` and scratch decks on the same netlists, all on schematics with estimated wire loads.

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

7. Open
=======

The following shortfalls against the plan's first-cut budgets are not yet mended. None of them misses a binding row
that is run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Shortfall
     - Cause and next step
   * - Oscillator core power 7.2 mW at tt against 5.4 mW.
     - 3.9 mA keeps 0.88 V of swing at ss. An amplitude loop would let the current fall at the fast corners.
   * - vctrl capacitance 1.62 pF at ff and 0.35 V, above the 0.6 to 1.4 pF planned.
     - The varactor is larger than planned. C1/C2 is 24.7 there against 28, and the model must take it from the osc bench.
   * - Pump up/down match 3.0 to 4.0% at the range ends against 3%.
     - The replica amplifier holds the dump node but does no current matching. A replica branch that trims the down current is the next step.
   * - Trim rising and falling shifts 46% apart at ff against 10%.
     - The heavily starved end of the range. A narrower span with a less starved launcher, or cascoded mirrors.
   * - divq f_max 2.6 GHz at ss against the 2.8 GHz target.
     - Stage 3 does not settle within half a period at 2.8 GHz. A NAND pull-down reset would shorten it.
   * - I/Q sensor settling 225 ns at ss against the 200 ns wait.
     - The logic's wait or the filter poles must move. The ripple has margin (0.021 degree worst case).
