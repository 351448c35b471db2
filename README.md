# Albiq

Albiq is a four-phase 500 MHz clock IP for the quarter-rate 2.0 Gb/s serializer of a system-on-chip, on SKY130 at
1.8 V (1.71 to 1.89 V, -40 to 125 C). An integer-N charge-pump PLL multiplies a 100 MHz reference by 20 with a
complementary LC oscillator at 2.0 GHz. A transmission-gate ring divide-by-4 of current-source inverters gives I, Q,
Ib and Qb, which are buffered into 100 fF each. The feedback divider (TSPC divide-by-5) is clocked by I at its
buffer output, so the quadrature divider sits inside the loop. Every analog block is a hand-written SPICE
subcircuit on the kit's devices (sky130_fd_pr), simulated in ngspice. The control logic, albiq_ctrl, is
synthesisable SystemVerilog on the reference clock (rtl/albiq_ctrl.rst).

## 1. Block diagram

```
 ref_in -> refbuf -> pfd ==up/dn==> cp --vctrl--+-- lf (4.65 kOhm, 78.4 pF)
  (50 ohm source)     ^  early/late    ^         |
                      fb               | tap     v
                      |              vkeep     vco <-- bank b[3:0]       coil (pi model, outside)
                    fbdiv /5 <-- I   (k[4:0])    | tank_p, tank_n
                      ^                        vcobuf -- clk, clkb --> divq /4 (ring, skew block)
        retime -------+-- div_hold ---------------------------------------^   ^ trim biases  | i q ib qb
   (ref, div_rst, pfd_rst)  pfd_hold -> pfd               trimdac <-- t[4:0]                v
                                                                                    outbuf x4 -> I Q Ib Qb (100 fF)
                                                                                          |
 albiq_ctrl (APB3, sequencer, bank and I/Q searches,                    iqsense <---------+ --> cmp
             lock detection, standby) drives every enable and code                        |
             counts pre <-- prescaler /2 (gated by run) <---------------------------------+ I
 bias (beta multiplier, V/R pump current) -> cp, vco, trimdac, iqsense
```

At power-up the logic starts the bias, then the oscillator with vctrl preset to a kept voltage, searches the bank
code by counting I over 256-cycle windows through a gated divide-by-2 prescaler (1280 counts a window, 10 a bank
step), starts the pump and lets the PFD and dividers go through the retimer beside them. The ring takes its release through three latches on the oscillator clock, and the PFD
and the logic take the reference through refdly, a transistor copy of the path from the retimer's input to fb, so
the first feedback edge after a release lands near its reference edge at every corner. Lock is flagged after 128
clean cycles of the PFD's early/late window (124 to 136 ps over the corners, so the slip is under 250 ppm) and a
check through the vkeep monitor that vctrl lies away from both rails. In standby every code is kept and vctrl is held at its kept voltage through the preset
path, so a wake relocks without a search.

## 2. Results

The tables below give each figure of the specification that is built, from schematics with estimated wire loads.
divq is simulated as its wired view, the schematic with the planned tile layout's wire loads (3 fF a ring node with
its coupling to the neighbouring links, 2 fF on the outputs and launcher nodes, 4 fF on each clock track), which
`make wired` builds from netlist/divq.spice. No figure comes from an extracted layout. Every figure is from the
`signoff run` of the albiq configuration in the clean-clone CI run of 2026-12-25 on commit 25638d5 (`time bash
.ci/run` with TERM unset), except where a note names another run.
The model rows are the phase-domain model's estimates from block measurements at the corner. The loop filter is
4.65 kOhm with 78.4 pF, and the pump gives 880 uA from a 160 uA reference.

The rows from the block benches and the model bench are given below. A row marked missed stands in the pending
list. static_phase, crossover_low and jitter_stretch are stretch rows, which gate nothing.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 1.95 | 1.855 | 1.773 | 1.938 | osc |
| osc_high (GHz) | at least 2.05 | 2.193 | 2.112 | 2.273 | osc |
| osc_overlap (%) | at least 20 | 262 | 231 | 244 | osc |
| divider_fmax (GHz, wired divq) | at least 2.3 | 4.00 | 3.60 | 4.00 | divider |
| spur (dBc) | at most -42 | -65.6 | -61.2 | -66.8 | pump |
| static_phase (ps, stretch) | -20 to 20 | -17.2 (pump bench); -36.6 whole loop (missed) | -7.0 (pump bench); -38.4 whole loop (missed) | -20.6 (pump bench, missed); -32.2 whole loop (missed) | pump, lock |
| bandwidth_low (MHz) | at least 2.5 | 3.88 | 3.98 | 4.03 | model |
| bandwidth_high (MHz) | at most 6 | 4.82 | 4.66 | 5.78 | model |
| phase_margin (deg) | at least 55 | 62.2 | 62.1 | 60.4 | model |
| crossover_low (MHz, stretch) | at least 2.5 | 2.45 (missed) | 2.55 | 2.54 | model |
| jitter (ps, 10 kHz to 40 MHz) | at most 1.5 | 0.94 | 0.79 | 1.01 | model |
| jitter_stretch (ps) | at most 1.2 | 0.94 | 0.79 | 1.01 | model |
| relock (us) | at most 1.5 | 1.07 | 1.27 | 0.90 | model |
| cold_start (us) | at most 25 | 18.90 | 18.96 | 18.79 | model |

spur_mismatch is run by the pump bench in ten fixed-seed samples at tt; the worst sample gave -64.1 dBc (limit
-42). The least C1/C2 over the range in use (project row filter_c1_c2, at least
28) is 36.7, 40.2 and 34.1 at tt, ss and ff. The cold start follows the logic's own path, with the bank search on the
prescaled count and the lock flag's 128 clean cycles and rail check.

The loop and lock rows are given below. The loop bench's ten transistor cycles start in lock, 100 ps late and early.
Its settling run closes the transistor refbuf, PFD, pump, filter and bias around a behavioural oscillator and
dividers fitted at the corner, and runs until the phase has settled. The lock bench runs the whole transistor loop
with albiq_ctrl co-simulated through d_cosim and Verilator, from reset through the logic's register writes and
sequence (with the bias wait cut to 50 cycles for the bench). The reference keeps 100 MHz from its source with only
its first edge placed, so the run acquires the preset's frequency error, and it goes on until the mean of its last
20 errors has moved by less than 1 ps over 100 ns, no sooner than 130 cycles after the first edge pair, and until
the logic's lock flag is high. Each model row compares the model's settling time (10 ps band) and overshoot with the
run's on the same whole record, with the model started as far from its own settled phase as the run and with the
run's start frequency error. The model takes the pump's charge a cycle as a curve of the phase error and the
answer of its current matching to a train of pulses, both measured by the loop bench on the settling run's deck
with the oscillator replaced by its vctrl load.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_settled (ps) | at most 5 | 0.25 | 2.67 | 0.14 | loop |
| lock_frequency (ppm) | -100 to 100 | -1.4 | -3.3 | -0.6 | loop |
| lock_count | 19.99 to 20.01 | 20.00 | 20.00 | 20.00 | loop |
| lock_late (ps) | at least 10 | 162.6 | 166.7 | 150.2 | loop |
| lock_early (ps) | at least 10 | 50.7 | 37.6 | 59.5 | loop |
| model_settling (%) | -20 to 20 | 4.0 | 0.0 | 3.3 | loop |
| model_overshoot (%) | -20 to 20 | 1.4 | 3.3 | 2.2 | loop |
| lock_corner (ps) | at most 5 | 1.14 | 1.17 | 1.08 | lock |
| lock_corner_frequency (ppm) | -100 to 100 | 0.3 | -6.2 | -0.4 | lock |
| lock_corner_detect | 1 | 1 | 1 | 1 | lock |
| lock_typical_model_settling (%) | -20 to 20 | -8.3 |  |  | lock |
| lock_typical_model_overshoot (%) | -20 to 20 | -44.0 (missed) |  |  | lock |
| power (mW) | at most 36 | 17.4 |  |  | lock |

At ss the loop bench's settled wander is 2.67 ps on the wired view, against 4.22 ps on the bare schematic in the CI
run of 2a68971 and 0.55 ps with the old estimated loads; the review traced it to time-step alignment on ref, which is
not repaired yet (crossings). At tt the rows lock_typical, lock_typical_frequency and lock_typical_detect take the
same figures as lock_corner.
The lock bench's model comparison at tt gives -8.3% on settling (the run settles in 120 ns, the model in 110 ns)
and -44.0% on overshoot (0.64% in the run, 0.36% in the model). The run starts 100 ps late and -509 ppm off, read from
the tank, and that frequency error pulls the phase the same way as the loop, so neither record overshoots by more
than about the run's wander of 1.14 ps. The lock runs start -509, +1544, +711 ppm off at tt, ss and ff, raise the flag
1426, 1405, 1425 ns after the PFD's release (128 clean cycles and the rail check), and stop after 150, 170, 150
cycles. The power in lock is 17.4 mW against 14.4 before the quadrature path's resize, most of the rise in divq's
always-on launcher currents.

The settled runs and the pump bench give the static phases below (ps), each read at the PFD's inputs. In the lock
bench the reference comes through refdly and fb from the transistor fbdiv, in the settling run fb comes from the
behavioural divider through a 1 kOhm stand-in for fbdiv's output, and the pump bench drives fb through 50 Ohm with
vctrl held at the worst point of the range in use. The edges that reach the PFD differ between the three, and the
offsets between them are not yet resolved into their parts.

| Run | tt | ss | ff |
|---|---|---|---|
| lock bench, whole transistor loop | -36.6 | -38.4 | -32.2 |
| loop bench, settling run | -5.9 | 4.4 | -11.7 |
| pump bench, static_phase (worst of the range in use) | -17.2 | -7.0 | -20.6 |

The PFD's lock window is 136.0, 132.0 and 124.1 ps each way at tt, ss and ff (pfd bench, project rows
pfd_window_late and pfd_window_early), and the pump bench's static phase lies 115.2, 117.9 and 102.0 ps inside it
(pump_window_margin, at least 45 ps), and 93.9 ps in the worst of its ten mismatch samples at tt. The prescaler
counts correctly up to the 2.3 GHz row at every corner and draws 40.3, 37.7 and 43.7 uW; its load on I is matched on
Q, Ib and Qb within 0.44, 0.60 and 0.36 ps (prescaler bench).

The project's own rows (design-review cases and the repairs' rows) are met at every corner except drift_gain_high
(95.3 and 103.6 MHz/V at -40 C at tt and ss against 95). Among them, the least gain over the range in use is 71.6, 83.4, 66.8
MHz/V at tt, ss and ff and the greatest 89.2, 95.0 and 94.2 against 95 (osc_gain_use_high, 94.98 at ss, moved from
94.1 with vcobuf's wider last stage), the tank swing 0.97, 0.83, 1.17 V, and the comparator reverses at 0.25 to 0.5 mV.
The divider rows on the wired view are given with the quadrature path below. The quad rows and the trim's headroom
row are judged by the quad bench, which is built on the branch quad but not yet in CI, because a run takes 29 to 35
CPU minutes (Albiq design failures, section 22); the pending list gives its figures.

The logic bench (cocotb and Icarus, closed around the Python model of the plant) ran 65 cases with no failure, and the
reset test in Icarus found no unknown output after reset. The plant counts I through the prescaler with a random
phase of the window against the counted clock, and the cases cover the target at ten positions across a bank step
with counts off by -1, 0 and +1 (the nearest code, no retry), every code too fast or too slow (search_fail), a loop
held at its tuning limit 100 to 2000 ppm off and one slipping at 500 ppm (no flag), and a wake far off its kept
frequency. Its cold start takes 1862 reference cycles (18.6 us) on the plant.

The quadrature path was resized for speed and mismatch on the wired view. The ring's widths are doubled and stage 3
is a single NOR, the launchers steer the currents of always-on sources and sinks drawn in units with their own
mismatch draws, and trimdac's mirrors are drawn in the same units, with a half unit steered by chop so that the
logic's two searches round to the nearest code. The divider bench gives the figures below (`signoff sim` runs of
2026-12-24 on 07cd3ec, wired view); the clean-clone CI run gives the same rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| divider f_max (GHz, highest sweep point 4.0) | 4.0 | 3.6 | 4.0 |
| I high time less Q's (ps, row ±5) | -0.60 | -1.30 | -0.01 |
| duty cycle (%) | 50.23 to 50.46 | 51.03 to 51.17 | 49.73 to 49.96 |
| trim step (deg, row at most 0.25) | 0.235 | 0.182 | 0.239 |
| Ib-to-Qb over I-to-Q trim slope (row 0.9 to 1.1) | 0.943 | 0.921 | 0.982 |
| chopped half step (codes, row 0.35 to 0.65) | 0.472 | 0.475 | 0.470 |
| trim range (deg) | 3.25 | 2.43 | 3.44 |
| divq power (mW) | 2.49 | 2.31 | 2.72 |

Over 40 fixed mismatch seeds at tt (`make sweep-divq`, wired view, doc/divq_mismatch.rst) the I-to-Q and Ib-to-Qb
spacings spread 0.55 and 0.53 degree, their difference, which no trim can change, 0.61 degree (3.96 before the
resize, 0.6 aimed for) and their mean 0.44 degree (sigma). The quad rows that judge the trimmed error are not in CI
yet (pending row `quad`).

divq is drawn (layout/divq.tcl, run by `make layout` in Magic, doc/layout.png) in one pfet row and one nfet row,
with the I and Q halves as mirrored twins and stages 1 and 3 between them, and its device table follows the resized
schematic. Its own configuration, signoff/divq.toml, finds no DRC error, an LVS match, 3150.7 um2 and 603.9 fF of
extracted wiring, and catches its layout fault. On the extracted netlist divq_fmax reaches 3.5, 2.8 and 4.0 GHz at
tt, ss and ff (clean-clone CI run of 2026-12-25 on 25638d5, extracted layout), with the launchers at the trim DAC's
final current; with the DAC's earlier current it gave 2.6 and 2.3 GHz and no figure at ff (Albiq design failures,
section 21). The true launcher's output carries 20.3 fF of wiring against the complement's 12.3 fF in this
floorplan, and with it the drawn divq misses duty_low at ff, 125 C and 1.71 V for I and Q, which its wired view
meets. The albiq configuration therefore simulates the wired view until the tiled drawing replaces it (pending rows
`layout` and duty_low).

doc/tuning.png shows the tuning curves at tt, doc/lock.png the phase error of the whole transistor loop at tt (lock
bench, schematic, `signoff sim` run of 2026-12-24 with the prescaler and the 128-cycle lock flag), and doc/phase_noise.png the model's phase
noise by source at tt. Figures that are not met, and rows not built yet, are printed by CI from `signoff/pending`
with their reasons.

## 3. Use

The test command runs pytest, builds divq's layout and its wired view, then runs `signoff run` on every
configuration in signoff/, and prints the pending list. A bench can be run alone at one corner with the targets
below, or with `signoff sim signoff/albiq.toml BENCH --corner CORNER` after `make wired`.

```
make test
make wired                # divq's wired view, which the albiq benches simulate
make blocks CORNER=ss     # block benches, then the model bench
make model CORNER=tt      # model bench and doc/phase_noise.png
make loop CORNER=ff       # settling run, ten transistor cycles and the model comparison
make lock CORNER=tt       # the whole transistor loop with albiq_ctrl co-simulated
make logic                # logic bench
make swap                 # behavioural loop with transistor blocks swapped in
make layout               # divq's layout in Magic, build/layout/divq.gds
make layout-plot          # doc/layout.png from it, with $PYTHON_EXE's klayout module
```

`datasheet`, `sweep-mismatch` and `sweep-temp` are not built yet and stop with a message that names their pending
row.

## 4. Tools

The project needs the tools below. `.ci/run` installs the Python packages and the Debian packages that it uses, and
stops if a tool on the machine is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list) |
| ngspice 45 | every bench, with d_cosim for the co-simulated logic |
| sky130A under $PDK_ROOT | device models (libs.tech/combined) |
| Verilator and g++ | albiq_ctrl compiled for d_cosim (vlnggen) |
| Icarus Verilog 13 | logic bench and reset test |
| Yosys | synthesis check of albiq_ctrl in the logic bench |
| Magic | divq's layout (`make layout`), and signoff's extraction |
| KLayout's Python module ($PYTHON_EXE) | doc/layout.png |
| Python 3.11 with numpy, scipy, control, pytest, matplotlib, cocotb | benches, the model, measurements and tests |
| GNU make | targets |

## 5. CPU time

The clean-clone CI run of 2026-12-25 on commit 25638d5 (`time env -u TERM HOME=<empty> CI=true bash .ci/run`, on a
machine of 8 cores) took 45 min 49 s of wall time and 218.0 core-minutes (user 215.2 plus system 2.8 minutes). The
table gives each bench's time a run in that run, from signoff's run folders. Each run is one ngspice thread and
signoff ran 8 at once on the 8 cores, so each time is close to that run's CPU time; the lock, loop and model benches
also print their own CPU time (`cpu_s`). The planted faults of the albiq configuration took 4 min 49 s of wall time
after the spec runs.

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| lock | 33 min 16 s | 33 min 8 s | 36 min 7 s | own CPU 1993, 1985, 2163 s |
| loop | 8 min 52 s | 8 min 32 s | 11 min 29 s | own CPU 531, 511, 688 s |
| model | 5 min 54 s | 5 min 36 s | 5 min 47 s | own CPU 353, 334, 344 s |
| divider | 4 min 2 s | 4 min 23 s | 5 min 14 s | wired divq, 0.1 GHz sweep steps |
| osc | 1 min 53 s | 1 min 39 s | 2 min 17 s |  |
| pump | 1 min 13 s | 1 min 5 s | 1 min 44 s | nominal; the ten mismatch samples at tt take 1 min 3 s to 1 min 10 s each, 11 min 6 s in all |
| standby | 1 min 4 s | 55 s | 58 s |  |
| drift | 1 min 0 s | 43 s | 46 s |  |
| pfd | 27 s | 27 s | 39 s |  |
| comparator | 25 s | 32 s | 22 s |  |
| fbdiv | 17 s | 19 s | 22 s |  |
| prescaler | 18 s | 15 s | 18 s |  |
| logic | 44 s |  |  | no corners |
| divider, divq configuration | 2 min 47 s | 1 min 41 s | 3 min 57 s | extracted divq |

The quad bench is not in the table: a run took 1993, 1713 and 2114 s of CPU at tt, ss and ff, and 1851 s on a
mismatch sample (`signoff sim` runs of 2026-12-24 on the branch quad), against its budget of 12 minutes a run
(Albiq design failures, section 22).

The albiq configuration's runs sum to 194.1 core-minutes, 102.5 of them the three lock runs. The whole CI run lies
inside the plan's budget for the work built so far (about 250 core-minutes before the faults' reruns, without the
quad bench and the flow) and its wall time inside the plan's 75 minutes, but three runs exceed their own budget:
the loop bench at ff (11.5 minutes against 10), the divider bench at ff (5.2 against 4.5) and the divq
configuration's divider runs (8.4 minutes for the three corners against 3). These stand in the pending list (`ci-time`). The same design took 308.6
core-minutes and 66 min 36 s in the CI run of ccdcf7a, with the tt lock run's own CPU at 3151 s against 1993 s
here; a scratch model run shared the machine for part of that run, and this one ran alone. In the CI run of 00c65d2
the tt lock run's transient took 2433 s for 174 817 time points, most of them near 10 ps over the 1.5 us after the
release, because trapezoidal integration slows the tank by (omega h) squared over 12 and the oscillator's tables
are made at the same step; the run covers the logic's start, the release and the 128 clean cycles and rail check
that the lock flag needs. The pump bench's window search adds about 30 s a run. Because one lock run takes more
than 30 minutes, every time-out stays doubled (patience = 2).

Each cut of CPU time was checked against the figures of the code before it, on paired runs at the same corner, as
below (Albiq design failures, section 17, gives the figures).

| Cut | Check |
|---|---|
| Runs that share a deck in one ngspice session, operating points started from one converged point | model rows within 0.04%, osc, divider and drift rows identical or within 0.01% |
| Chain run at 5 ps, then on KLU at 10 ps | each path's edge noise within 3.5%, latency within 1.5 ps, model rows within 0.002 of their units |
| First-edge range in one top-level session | range ends within 1.0 ps, relock unchanged |
| Oscillator start and settling runs cut to 50 and 450 ns | start time unchanged, settling time within 4 ns and inside the pump's wait |
| Comparator step fine only near the strobes | all 128 decisions unchanged at ss |
| Sensor segments of 600 ns | settling figure 322 ns unchanged |
| Pump bench from its enabled operating point, spur points in one session, reference 40 ns after the oscillator's kick | static phase unchanged at every corner; the kick's disturbance of the dump node is within 3 mV by 28 ns at every corner |
| Loop and lock benches measure the loop quantities at the lock voltage only | the comparison reads the model at the lock voltage alone, so none of its inputs was dropped |

## 6. Files

The repository holds the files below.

| Path | Contents |
|---|---|
| netlist/ | one subcircuit a block, the coil's pi model and the top level albiq.spice |
| rtl/ | albiq_ctrl, its co-simulation wrapper and its description |
| tb/ | the logic bench (cocotb) and the reset test |
| albiq/ | ngspice runs, measurements, oscillator runs, the release measurement, the control constants and the loop model |
| bench/ | command benches of the configurations (Python modules that write and run ngspice decks) |
| bench/behavioural/ | the loop closed on behavioural blocks (`python3 -m bench.behavioural.run`) and the swap stages (`make swap`) |
| layout/ | divq.tcl, the Magic script that draws divq |
| tests/ | pytest tests, the planted faults (tests/faults/) and test inputs (tests/cases/) |
| signoff/ | the configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | the design review table, the failure log, the plots and their scripts |
