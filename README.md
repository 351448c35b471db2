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

The table below gives each figure of the specification that is built, from the sign-off run named in its column.
Every figure comes from schematics with estimated wire loads; none comes from the model or from an extracted layout.

RESULTS_TABLE

Rows that are not built yet, and figures that are not met, are printed by CI from `signoff/pending`, with their
reasons.

## 3. Use

Two commands serve day to day. The first runs the main job, the whole transistor loop at the typical corner
(about 20 minutes on one core). The second passes the tests: pytest, then `signoff run` on the whole configuration,
which then prints `signoff/pending`.

```
make lock
make test
```

`make blocks CORNER=ss` runs the block benches (osc, divider, pump, pfd, fbdiv) at one corner. Targets of the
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

CPU_TABLE

## 6. Files

| Path | Contents |
|---|---|
| netlist/ | one subcircuit a block, the coil's pi model and the top level albiq.spice |
| bench/ | command benches of signoff/albiq.toml (Python modules that write and run ngspice decks) |
| bench/behavioural/ | the loop closed on behavioural blocks, run with `python3 -m bench.behavioural.run` |
| albiq/ | ngspice runs, waveform measurements and oscillator runs shared by the benches |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| doc/ | the design review table and the failure log |
