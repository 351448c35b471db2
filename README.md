# Albiq

Albiq is a four-phase 500 MHz clock IP for the quarter-rate 2.0 Gb/s serializer of a system-on-chip, on SKY130 at
1.8 V (1.71 to 1.89 V, -40 to 125 C). An integer-N charge-pump PLL multiplies a 100 MHz reference by 20 with a
complementary LC oscillator at 2.0 GHz. A transmission-gate ring divide-by-4 of current-source inverters gives I, Q,
Ib and Qb, which are buffered into 100 fF each. The feedback divider (TSPC divide-by-5) is clocked by I at its
buffer output, so the quadrature divider sits inside the loop. Every analog block is a hand-written SPICE
subcircuit on the kit's devices (sky130_fd_pr), simulated in ngspice.

## 1. Block diagram

```
 ref_in -> refbuf -> pfd ==up/dn==> cp --vctrl--+-- lf (9 kOhm, 40 pF)
  (50 ohm source)     ^  early/late              |
                      fb                         v
                      |                         vco <-- bank b[3:0]       coil (pi model, outside)
                    fbdiv /5 <-- I               | tank_p, tank_n
                                               vcobuf -- clk, clkb --> divq /4 (ring, skew block)
                                                                          ^ trim biases    | i q ib qb
                                                          trimdac <-- t[4:0]               v
                                                                                    outbuf x4 -> I Q Ib Qb (100 fF)
                                                                                          |
                                                                         iqsense <--------+ --> cmp
 bias (beta multiplier, V/R pump current) -> cp, vco, trimdac, iqsense
```

The control logic (sequencer, bank search, lock detection, registers, I/Q search and standby) is not written yet.
In every bench, static levels and reset pulses from bench sources stand in for its outputs (bank and trim codes,
enables, the pump's preset, the PFD's and dividers' resets, chop and strobe). The pending list says so under
`logic`.

## 2. Results

The table below gives each figure of the specification that is built. Every figure comes from one whole run of
`signoff run signoff/albiq.toml` (the run that CI makes) on 2026-12-21, on schematics with estimated wire loads. None
comes from the model or from an extracted layout. The lock bench runs the whole transistor loop for 1 us from a
feedback edge 99.3 ps late, with bank code 7 and trim code 16. The loop settles to a static error of -12.5 ps
within 200 ns (doc/lock.png), and doc/tuning.png shows the 16 tuning curves at tt.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| osc_low (GHz) | at most 1.95 | 1.783 | 1.699 | 1.868 | osc |
| osc_high (GHz) | at least 2.05 | 2.280 | 2.191 | 2.351 | osc |
| osc_overlap (%) | at least 20 | 86.9 | 64.0 | 72.1 | osc |
| divider_fmax (GHz) | at least 2.3 | 3.5 | 2.6 | 3.2 | divider |
| spur (dBc) | at most -42 | -75.5 | -69.1 | -65.4 | pump |
| spur_mismatch (dBc, worst of 10 samples) | at most -42 | -49.7 | | | pump |
| static_phase (ps, stretch) | -20 to 20 | -5.5 | 5.3 | -6.3 | pump |
| lock_typical (ps) | at most 5 | 0.062 | | | lock |
| lock_typical_frequency (ppm) | -100 to 100 | -0.66 | | | lock |
| power (mW) | at most 36 | 11.7 | | | lock |

The loop was first closed on behavioural blocks (`python3 -m bench.behavioural.run`: 1.3 ps of wander, 11.8 ps of
overshoot from a 100 ps step), and the transistor blocks were then swapped in by stages with `make swap`. The table
below gives the swap stages at tt, from runs of bench/behavioural/swap.py on 2026-12-21 (400 ns each, schematic
blocks with behavioural ones). Wander there has a floor of one time step, set by the adc_bridge.

| Stage | Transistor blocks | Start (ps) | Wander (ps) | Frequency error (ppm) |
|---|---|---|---|---|
| a | cp, lf, bias | 100.6 | 1.0 | -19.9 |
| b | as a, with refbuf and pfd | 98.0 | 2.0 | -19.9 |
| c | as b, with vco, coil and vcobuf | 98.2 | 4.0 | 59.9 |
| d | every block (the lock bench) | 99.3 | 0.062 | -0.66 |

Stage c had not finished settling at 400 ns (24 ps of phase error, falling). Rows that are not built yet, and
figures that are not met, are printed by CI from `signoff/pending`, with their reasons.

## 3. Use

Two commands serve day to day. The first runs the main job, the whole transistor loop at the typical corner
(about 20 minutes on one core). The second passes the tests: pytest, then `signoff run` on the whole configuration,
which then prints `signoff/pending`.

```
make lock
make test
```

`make blocks CORNER=ss` runs the block benches (osc, divider, pump, pfd, fbdiv, drift) at one corner. Targets of the
specification that are not built yet (`model`, `logic`, `layout`, `datasheet`, `sweep-mismatch`, `sweep-temp`, and
`loop` at a corner other than tt) stop with a message that names their pending row.

## 4. Tools

The project needs the tools below. `.ci/run` installs the Python packages and the Debian packages that it uses.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list) |
| ngspice 45 | every bench |
| sky130A under $PDK_ROOT | device models (libs.tech/combined) |
| Python 3.11 with numpy, scipy, control, pytest, matplotlib | benches, measurements and tests |
| GNU make | targets |

## 5. CPU time

Each bench's CPU time at tt on one thread is given below beside the plan's budget.

| Bench | CPU at tt | Plan's budget |
|---|---|---|
| osc | 2 min 51 s | 4 min |
| divider | 2 min 28 s | 1 min |
| pump | 1 min 26 s | 2 min |
| pfd | 30 s | none |
| fbdiv | 26 s | none |
| drift | 24 s | none |
| lock (1 us of loop) | 17 min 30 s (wall, in the sign-off run) | 25 min |

Whole `.ci/run` runs on a clean clone with an empty HOME took 21 min 50 s (62 min of CPU) and, on a busier
machine, about 27 minutes, on 8 cores against the 40 minutes allowed. Both gave the same figures.

## 6. Files

| Path | Contents |
|---|---|
| netlist/ | one subcircuit a block, the coil's pi model and the top level albiq.spice |
| bench/ | command benches of signoff/albiq.toml (Python modules that write and run ngspice decks) |
| bench/behavioural/ | the loop closed on behavioural blocks (`python3 -m bench.behavioural.run`) and the swap stages (`make swap`) |
| albiq/ | ngspice runs, waveform measurements and oscillator runs shared by the benches |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| doc/ | the design review table and the failure log |
