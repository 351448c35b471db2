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
             lock detection, standby) drives every enable and code
 bias (beta multiplier, V/R pump current) -> cp, vco, trimdac, iqsense
```

At power-up the logic starts the bias, then the oscillator with vctrl preset to a kept voltage, searches the bank
code by counting feedback cycles over 256-cycle windows, starts the pump and lets the PFD and dividers go through
the retimer beside them. The ring takes its release through three latches on the oscillator clock, and the PFD
and the logic take the reference through refdly, a transistor copy of the path from the retimer's input to fb, so
the first feedback edge after a release lands near its reference edge at every corner. Lock is flagged after 32
clean early/late cycles. In standby every code is kept and vctrl
is held at its kept voltage through the preset path, so a wake relocks without a search.

## 2. Results

The tables below give each figure of the specification that is built, from schematics with estimated wire loads;
none comes from an extracted layout. The block benches, the drift bench and the lock bench are from the `signoff run`
of the albiq configuration on 2026-12-23, made after the varactor's bias was changed (Albiq design review table,
finding M2). The model, loop and pump rows are from `signoff sim` runs of those benches at each corner later on
2026-12-23, made after the model and the settling run took in the oscillator's control lag (finding M4) and the spur
run enabled the oscillator 300 ns ahead. The model rows are the phase-domain model's estimates from block
measurements at the corner. The model takes the pump's current as the PFD's pulses deliver it (1.144, 1.139 and
1.110 times the held current at tt, ss and ff) and the oscillator's response to a vctrl step, 0.84, 0.84 and 0.83
of it at once and the rest with 32, 36 and 25 ns.

The specification's rows from the block benches and the model bench are given below. A row marked missed stands in
the pending list. static_phase, crossover_low and jitter_stretch are stretch rows, which gate nothing.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 1.95 | 1.86 | 1.77 | 1.94 | osc |
| osc_high (GHz) | at least 2.05 | 2.19 | 2.11 | 2.27 | osc |
| osc_overlap (%) | at least 20 | 252 | 235 | 244 | osc |
| divider_fmax (GHz) | at least 2.3 | 3.60 | 2.80 | 4.00 | divider |
| spur (dBc) | at most -42 | -70.6 | -66.6 | -69.7 | pump |
| static_phase (ps, stretch) | -20 to 20 | -27.1 (missed) | -20.4 (missed) | -28.8 (missed) | pump |
| bandwidth_low (MHz) | at least 2.5 | 4.39 | 4.63 | 4.15 | model |
| bandwidth_high (MHz) | at most 6 | 5.44 | 5.33 | 5.42 | model |
| phase_margin (deg) | at least 55 | 54.06 (missed) | 52.70 (missed) | 54.96 (missed) | model |
| crossover_low (MHz, stretch) | at least 2.5 | 2.52 | 2.63 | 2.42 (missed) | model |
| jitter (ps, 10 kHz to 40 MHz) | at most 1.5 | 0.99 | 0.81 | 1.07 | model |
| relock (us) | at most 1.5 | 1.19 | 1.55 (missed) | 0.98 | model |
| cold_start (us) | at most 25 | 17.6 | 17.6 | 17.6 | model |

spur_mismatch is run by the pump bench in ten fixed-seed samples at tt; the worst sample gave -63.4 dBc (limit -42).
In those samples the dump error, which no specification row holds, reaches 16.2 mV (the pump_dump row, 5 mV, holds
the nominal runs: 1.7, 2.5 and 2.3 mV). The oscillator settles after vco_en in 195, 243 and 146 ns at tt, ss and
ff, to 1 ps of phase (osc_settle_ns), and the relock takes that into account.

The loop and lock rows are given below. The loop bench's ten transistor cycles start in lock, 100 ps late and early,
and its settling run closes the transistor refbuf, PFD, pump, filter and bias around a behavioural oscillator and
dividers fitted at the corner, over 1.2 us. Its model rows compare the model's settling time and overshoot with that
run's, each by the model's definitions on a record of the same length. The lock bench runs the whole transistor loop
with albiq_ctrl co-simulated through d_cosim and Verilator, from reset through the logic's register writes and
sequence (with the bias wait cut to 50 cycles for the bench), and reads the lock flag from the logic.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_settled (ps) | at most 5 | 0.15 | 0.18 | 0.08 | loop |
| lock_frequency (ppm) | -100 to 100 | -1.7 | -2.0 | -0.9 | loop |
| lock_count | 19.99 to 20.01 | 20 | 20 | 20 | loop |
| lock_late (ps) | at least 10 | 145 | 141 | 143 | loop |
| lock_early (ps) | at least 10 | 65.0 | 67.2 | 69.5 | loop |
| model_settling (%) | -20 to 20 | 0.0 | -4.2 | -3.0 | loop |
| model_overshoot (%) | -20 to 20 | -16.1 | -20.2 (missed) | -13.4 | loop |
| lock_corner (ps) | at most 5 | 4.50 | 2.23 | 4.67 | lock |
| lock_corner_frequency (ppm) | -100 to 100 | -53 | -26 | -54 | lock |
| lock_corner_detect | 1 | 1 | 1 | 1 | lock |
| power (mW) | at most 36 | 13.0 | | | lock |

At tt the rows lock_typical, lock_typical_frequency and lock_typical_detect take the same figures as lock_corner.
The lock bench's model comparison at tt gives -57.1% on settling (lock_typical_model_settling, missed) and -18.2% on
overshoot (lock_typical_model_overshoot, met): the run undershoots to -54.6 ps and then creeps to -40.7 ps over its
last 200 ns, a tail that the model does not have. The whole-loop runs end 4.5 and 4.7 ps from settled at tt and ff,
near the 5 ps row, which is why the pump was not cut to win back phase margin (Albiq design failures, section 14).

The project's own rows (design-review cases and the repairs' rows) are met at every corner except
divider_trim_range (3.51, 3.22 and 3.38 degrees against 4, out of reach with a 5-bit trim whose step is at most
0.25 degree) and drift_gain_high (96.0 and 106.3 MHz/V at -40 C at tt and ss against 95). Among them, the least gain
over the range in use is 72.2, 82.9 and 66.3 MHz/V at tt, ss and ff, the tank swing 0.97, 0.83 and 1.17 V, and the
comparator reverses at 0.25 to 0.5 mV.

The logic bench (cocotb and Icarus, closed around the Python model of the plant) ran 25 cases with no failure, and the
reset test in Icarus found no unknown output after reset.

doc/tuning.png shows the tuning curves at tt, doc/lock.png the phase error of the whole transistor loop at tt, and
doc/phase_noise.png the model's phase noise by source at tt. Figures that are not met, and rows not built yet, are
printed by CI from `signoff/pending` with their reasons.

## 3. Use

The test command runs pytest and then `signoff run` on every configuration in signoff/, and prints the pending
list. A bench can be run alone at one corner with the targets below.

```
make test
make blocks CORNER=ss     # block benches, then the model bench
make model CORNER=tt      # model bench and doc/phase_noise.png
make loop CORNER=ff       # settling run, ten transistor cycles and the model comparison
make lock CORNER=tt       # the whole transistor loop with albiq_ctrl co-simulated
make logic                # logic bench
make swap                 # behavioural loop with transistor blocks swapped in
```

`layout`, `datasheet`, `sweep-mismatch` and `sweep-temp` are not built yet and stop with a message that names their
pending row.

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
| Python 3.11 with numpy, scipy, control, pytest, matplotlib, cocotb | benches, the model, measurements and tests |
| GNU make | targets |

## 5. CPU time

Each bench's wall time in one `signoff sim` run a corner is given below, from the runs of 2026-12-22 except where
the note gives a later run. Those runs shared the 8 cores with up to 15 other simulations at times, so each bench's
CPU time is at most its wall time.

| Bench | tt | ss | ff | Note |
|---|---|---|---|---|
| osc | 7 min 47 s | 10 min 44 s | 6 min 36 s | |
| divider | 8 min 58 s | 5 min 23 s | 5 min 57 s | |
| pump | 5 min 55 s | 8 min 53 s | 7 min 1 s | nominal; each of the ten mismatch samples at tt takes 4 to 8 min; the spur runs are longer since 2026-12-23 (oscillator enabled 300 ns ahead) |
| drift | 3 min 52 s | 2 min 29 s | 4 min 49 s | |
| sensor | 3 min 22 s | 3 min 19 s | 4 min 58 s | |
| standby | 2 min 10 s | 2 min 13 s | 2 min 20 s | |
| comparator | 1 min 50 s | 1 min 30 s | 1 min 25 s | |
| pfd | 54 s | 50 s | 54 s | |
| fbdiv | 1 min 3 s | 1 min | 54 s | |
| bias | 5 s | 4 s | 8 s | |
| model | 11 min 9 s | 10 min 58 s | 12 min 3 s | `signoff sim` runs of 2026-12-23 with up to 8 simulations on the machine, before the oscillator's settling and step runs were added (each a few minutes more) |
| loop | 17 min 13 s | 15 min 44 s | 18 min 48 s | the same runs; 1.2 us settling run, model's loop parameters without noise; two step runs more since |
| lock | 43 min 4 s | 30 min 48 s | 39 min 54 s | inside the `signoff run` of 2026-12-23; bias wait cut to 50 cycles, KLU |
| logic | 53 s | | | no corners |

The whole `.ci/run` on a clean clone with an empty HOME took 85 min 15 s on 8 cores on 2026-12-22 and about 82
minutes on 2026-12-23. The rows of the albiq configuration alone took 73 minutes (4388 s, as signoff reports them) in
its `signoff run` of 2026-12-23, against the 40 minutes that the specification allows, so the pending list holds
`ci-time`. The three lock runs took most of it.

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
| tests/ | pytest tests, the planted faults (tests/faults/) and test inputs (tests/cases/) |
| signoff/ | the configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | the design review table, the failure log, the plots and their scripts |
