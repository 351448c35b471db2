* ----------------------------------------------------------------------------
* prescaler.spice : gated TSPC divide-by-2 on I for the bank count
* ----------------------------------------------------------------------------
.subckt prescaler i run pre vdd vss

* ---------------------------------------------------------------- enable latch
* Transparent while i is low, so the gate below only opens on a level of run
* that was settled before the rising edge.
xpin      i_n     i       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ latch clock inverter, least load on i
xnin      i_n     i       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ latch clock inverter, least load on i
xplr      lat_s   run     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ input pull-up
xplc      lat     i       lat_s   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ input pull-up, open while i is low
xnlc      lat     i_n     lat_m   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ input pull-down, open while i is low
xnlr      lat_m   run     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ input pull-down
xpen      en      lat     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ latch forward inverter
xnen      en      lat     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ latch forward inverter
xpfe      fb_s    en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ feedback pull-up
xpfc      lat     i_n     fb_s    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ feedback pull-up, holds while i is high
xnfc      lat     i       fb_m    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ feedback pull-down, holds while i is high
xnfe      fb_m    en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ feedback pull-down

* ---------------------------------------------------------------- clock gate
xpgi      gate_n  i       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ nand pull-up
xpge      gate_n  en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ nand pull-up
xngi      gate_n  i       gate_m  vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ i on top, it arrives last
xnge      gate_m  en      vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ off while frozen
xpgc      gclk    gate_n  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ drives four clocked gates
xngc      gclk    gate_n  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ drives four clocked gates

* ---------------------------------------------------------------- divide-by-2
* Nine-transistor TSPC flip-flop whose inverting output is its own input.
xp1s      s1      state   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ first stage pull-up
xp1c      x1      gclk    s1      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ first stage pull-up, clocked
xn1       x1      state   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ first stage pull-down
xp2       y       gclk    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ precharge
xn2x      y       x1      m2      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ evaluate
xn2c      m2      gclk    vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ evaluate foot
xp3       state   y       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ output stage pull-up
xn3c      state   gclk    m3      vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ output stage clock
xn3y      m3      y       vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ output stage pull-down

* ---------------------------------------------------------------- state keeper
* state floats while gclk is low, and it is frozen for microseconds between
* windows. An inverter from state_n holds it, switched on by the latch only
* while frozen, so it never fights the output stage while counting.
xpkeepe   keep_p  en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off while counting
xpkeep    state   state_n keep_p  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ keeper, least size
xnkeep    state   state_n keep_n  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ keeper, least size
xnkeepe   keep_n  lat     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off while counting

* ---------------------------------------------------------------- output
xpsn      state_n state   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ light load on state
xnsn      state_n state   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ light load on state
xppre     pre     state_n vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ two logic inputs and their wire
xnpre     pre     state_n vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86       $ two logic inputs and their wire

Cwi     i     vss 2f   $ wire, estimate
Cwgclk  gclk  vss 1f   $ wire, estimate
Cwstate state vss 1f   $ wire, estimate
.ends prescaler
