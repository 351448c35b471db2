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
 ref_in -> refbuf -> pfd ==up/dn==> cp --vctrl--+-- lf (9 kOhm, 40 pF)
  (50 ohm source)     ^  early/late    ^         |
                      fb               | tap     v
                      |              vkeep     vco <-- bank b[3:0]       coil (pi model, outside)
                    fbdiv /5 <-- I   (k[3:0])    | tank_p, tank_n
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
the retimer beside them. Lock is flagged after 32 clean early/late cycles. In standby every code is kept and vctrl
is held at its kept voltage through the preset path, so a wake relocks without a search.

## 2. Results

The tables below give each figure of the specification that is built, from the `signoff run` of the albiq
configuration on 2026-12-23 (schematics with estimated wire loads, pump at 480 uA). The model rows and the loop
bench's model comparison come from `signoff sim` runs of the model and loop benches at each corner on 2026-12-23,
made after the model's C2 took in the pump, vkeep and wire load, which that `signoff run` did not yet have. None
comes from an extracted layout. The model rows are the phase-domain model's estimates from block measurements at
the corner; the model takes the pump's current as the PFD's pulses deliver it (1.144, 1.139 and 1.110 times the
held current at tt, ss and ff).

The specification's rows from the block benches and the model bench are given below. A row marked missed stands in
the pending list. static_phase, crossover_low and jitter_stretch are stretch rows, which gate nothing.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 1.95 | 1.85 | 1.77 | 1.94 | osc |
| osc_high (GHz) | at least 2.05 | 2.19 | 2.11 | 2.27 | osc |
| osc_overlap (%) | at least 20 | 247 | 223 | 216 | osc |
| divider_fmax (GHz) | at least 2.3 | 3.60 | 2.80 | 4.00 | divider |
| spur (dBc) | at most -42 | -64.3 | -62.3 | -61.9 | pump |
| static_phase (ps, stretch) | -20 to 20 | -27.1 (missed) | -20.4 (missed) | -28.8 (missed) | pump |
| bandwidth_low (MHz) | at least 2.5 | 4.31 | 4.70 | 3.99 | model |
| bandwidth_high (MHz) | at most 6 | 5.84 | 5.53 | 5.53 | model |
| phase_margin (deg) | at least 55 | 58.5 | 57.2 | 58.9 | model |
| crossover_low (MHz, stretch) | at least 2.5 | 2.52 | 2.69 | 2.41 (missed) | model |
| jitter (ps, 10 kHz to 40 MHz) | at most 1.5 | 1.04 | 0.82 | 1.09 | model |
| relock (us) | at most 1.5 | 1.20 | 1.57 (missed) | 0.99 | model |
| cold_start (us) | at most 25 | 17.6 | 17.6 | 17.6 | model |

spur_mismatch is run by the pump bench in ten fixed-seed samples at tt. The worst sample gave -59.2 dBc (limit
-42). The model's relock leaves out the varactor's start after a wake (design review M2), so its figures at tt and
ff are optimistic.

The loop and lock rows are given below. The loop bench's ten transistor cycles start in lock, 100 ps late and early,
and its settling run closes the transistor refbuf, PFD, pump, filter and bias around a behavioural oscillator and
dividers fitted at the corner, over 1.2 us. Its model rows compare the model's settling time and overshoot with that
run's, each by the model's definitions on a record of the same length. The lock bench runs the whole transistor loop
with albiq_ctrl co-simulated through d_cosim and Verilator, from reset through the logic's register writes and
sequence (with the bias wait cut to 50 cycles for the bench), and reads the lock flag from the logic.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lock_settled (ps) | at most 5 | 0.17 | 0.19 | 0.08 | loop |
| lock_frequency (ppm) | -100 to 100 | -1.9 | -2.1 | -0.9 | loop |
| lock_count | 19.99 to 20.01 | 20 | 20 | 20 | loop |
| lock_late (ps) | at least 10 | 125 | 119 | 127 | loop |
| lock_early (ps) | at least 10 | 66.1 | 73.7 | 63.8 | loop |
| model_settling (%) | -20 to 20 | 3.6 | -9.1 | -2.9 | loop |
| model_overshoot (%) | -20 to 20 | -18.5 | -24.9 (missed) | -13.3 | loop |
| lock_corner (ps) | at most 5 | 27.3 (missed) | 29.2 (missed) | 25.0 (missed) | lock |
| lock_corner_frequency (ppm) | -100 to 100 | -310 (missed) | -330 (missed) | -287 (missed) | lock |
| lock_corner_detect | 1 | 1 | 1 | 1 | lock |
| power (mW) | at most 36 | 12.5 | | | lock |

At tt the lock rows lock_typical, lock_typical_frequency and lock_typical_detect take the same figures as
lock_corner. lock_typical_model_settling and lock_typical_model_overshoot are not measured, since the run has not
settled within the model's 10 ps band in its last ten edges. The whole-loop run starts with the varactor's gate bias
still settling after vco_en, so the oscillator runs 1.35 to 1.64% fast when the PFD is let go and slows through the
run, and the loop chases it (Albiq design review table, finding M2; Albiq design failures, section 13).

The project's own rows (design-review cases and the repairs' rows) are met at every corner except
divider_trim_range (3.51, 3.22 and 3.38 degrees against 4, out of reach with a 5-bit trim whose step is at most
0.25 degree) and drift_gain_high at ss (103.8 MHz/V at -40 C against 95). Among them, the least gain over the range
in use is 69.9, 80.7 and 63.8 MHz/V at tt, ss and ff, the dump error 3.9, 4.5 and 3.9 mV, and the comparator
reverses at 0.25 to 0.5 mV.

The logic bench (cocotb and Icarus, closed around the Python model of the plant) ran 25 cases with no failure, and the
reset test in Icarus found no unknown output after reset.

doc/tuning.png shows the tuning curves at tt, doc/lock.png the phase error of the whole transistor loop at tt (the
`signoff run` of 2026-12-23, which shows the drift of finding M2), and doc/phase_noise.png the model's phase noise by
source at tt (the model bench's `signoff sim` run of 2026-12-23). Figures that are not met, and rows not built yet, are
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
| pump | 5 min 55 s | 8 min 53 s | 7 min 1 s | nominal; each of the ten mismatch samples at tt takes 4 to 8 min |
| drift | 3 min 52 s | 2 min 29 s | 4 min 49 s | |
| sensor | 3 min 22 s | 3 min 19 s | 4 min 58 s | |
| standby | 2 min 10 s | 2 min 13 s | 2 min 20 s | |
| comparator | 1 min 50 s | 1 min 30 s | 1 min 25 s | |
| pfd | 54 s | 50 s | 54 s | |
| fbdiv | 1 min 3 s | 1 min | 54 s | |
| bias | 5 s | 4 s | 8 s | |
| model | 11 min 9 s | 10 min 58 s | 12 min 3 s | `signoff sim` runs of 2026-12-23 with up to 8 simulations on the machine |
| loop | 17 min 13 s | 15 min 44 s | 18 min 48 s | the same runs; 1.2 us settling run, model's loop parameters without noise |
| lock | 43 min 4 s | 30 min 48 s | 39 min 54 s | inside the `signoff run` of 2026-12-23; bias wait cut to 50 cycles, KLU |
| logic | 53 s | | | no corners |

The whole `.ci/run` on a clean clone with an empty HOME took 85 min 15 s on 8 cores on 2026-12-22, and the
`signoff run` of the albiq configuration alone took 82 minutes on 2026-12-23 (68 min 13 s of rows and 11 min 58 s
of faults, as signoff reports them), against the 40 minutes that the specification allows, so the pending list holds `ci-time`. Its three lock
runs took most of it.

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
