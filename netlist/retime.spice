* ----------------------------------------------------------------------------
* retime.spice : divider and PFD release retimed to the reference
* ----------------------------------------------------------------------------
* Four set-able latches on a local copy of ref. The logic's div_rst, which
* changes just after a rising edge, is taken in on the next falling edge and
* releases the dividers on the rising edge after that. The PFD follows on the
* next falling edge, half a period before the first aligned edge pair.
* The ring takes its reset through three more latches on the oscillator
* clock (ring release, below). div_rst high sets every latch at once, so a
* reset is never delayed.
.subckt retime ref clk clkb div_rst pfd_rst div_hold pfd_hold ring_hold vdd vss

* ---------------------------------------------------------------- local clock
Xclkb_p   ref_clkb      ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ fast local clock, about 4 fF on the PFD's ref
Xclkb_n   ref_clkb      ref       vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ fast local clock, about 4 fF on the PFD's ref
Xclk_p    ref_clk       ref_clkb      vdd       vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ drives eight latch gates, fanout 2
Xclk_n    ref_clk       ref_clkb      vss       vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives eight latch gates, fanout 2

* ---------------------------------------------------------------- latch 1, open while ref is high
Xin1_n    d1        ref_clk       div_rst   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 100 MHz data, minimum
Xin1_p    d1        ref_clkb      div_rst   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 100 MHz data, minimum
Xnor1_pa  nor1_s    d1        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor1_pb  y1        div_rst   nor1_s    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor1_na  y1        d1        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xnor1_nb  y1        div_rst   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set, minimum
Xq1_p     q1        y1        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xq1_n     q1        y1        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xkeep1_n  d1        ref_clkb      q1        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep1_p  d1        ref_clk       q1        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* ---------------------------------------------------------------- latch 2, open while ref is low
Xin2_n    d2        ref_clkb      q1        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 100 MHz data, minimum
Xin2_p    d2        ref_clk       q1        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 100 MHz data, minimum
Xnor2_pa  nor2_s    d2        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor2_pb  y2        div_rst   nor2_s    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor2_na  y2        d2        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xnor2_nb  y2        div_rst   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set, minimum
Xq2_p     q2        y2        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the wide NOR of latch 3
Xq2_n     q2        y2        vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the wide NOR of latch 3
Xkeep2_n  d2        ref_clk       q2        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep2_p  d2        ref_clkb      q2        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* ---------------------------------------------------------------- latch 3, open while ref is high
Xin3_n    d3        ref_clk       q2        vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, the release edge passes here
Xin3_p    d3        ref_clkb      q2        vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice minimum, the release edge passes here
Xnor3_pa  nor3_s    d3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ wide series pair, fast rise of y3 releases the dividers
Xnor3_pb  y3        div_rst   nor3_s    vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ wide series pair, fast rise of y3 releases the dividers
Xnor3_na  y3        d3        vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ratioed with the series pfets
Xnor3_nb  y3        div_rst   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ set, ratioed with the series pfets
Xq3_p     q3        y3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xq3_n     q3        y3        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xkeep3_n  d3        ref_clkb      q3        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep3_p  d3        ref_clk       q3        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* ---------------------------------------------------------------- divider release
Xhold_p   div_hold  y3        vdd       vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ about 25 fF of fbdiv reset gates, ring release latches and wire
Xhold_n   div_hold  y3        vss       vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ falling edge under 50 ps

* ---------------------------------------------------------------- latch 4, open while ref is low
Xin4_n    d4        ref_clkb      q3        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 100 MHz data, minimum
Xin4_p    d4        ref_clk       q3        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 100 MHz data, minimum
Xnor4_pa  nor4_s    d4        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor4_pb  y4        div_rst   nor4_s    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor4_na  y4        d4        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xnor4_nb  y4        div_rst   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set, minimum
Xq4_p     q4        y4        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xq4_n     q4        y4        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xkeep4_n  d4        ref_clk       q4        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep4_p  d4        ref_clkb      q4        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* ---------------------------------------------------------------- PFD release
* pfd_hold is q4 or the logic's own pfd_rst.
Xor_pa    or_s      q4        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xor_pb    or_b      pfd_rst   or_s      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xor_na    or_b      q4        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xor_nb    or_b      pfd_rst   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xpfd_p    pfd_hold  or_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ about 15 fF of PFD reset gates and wire, timing not critical
Xpfd_n    pfd_hold  or_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 15 fF of PFD reset gates and wire, timing not critical

* ---------------------------------------------------------------- ring release
* The ring's reset is retimed again on the oscillator clock, by three
* latches open while clk is high, low and high. The ring then starts on a
* fixed clk edge whatever the reference phase, and the first feedback edge
* comes about one and a half clock periods later than with the reset taken
* straight from div_hold. The PFD's reference replica (refdly) copies the
* divider path's delay, and with this shift it centres the first edge at
* every corner. div_hold high sets every latch at once.
* latch 5, open while clk is high
Xin5_n    d5        clk       div_hold  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ data changes once a release, minimum
Xin5_p    d5        clkb      div_hold  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data changes once a release, minimum
Xnor5_pa  nor5_s    d5        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor5_pb  y5        div_hold  nor5_s    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor5_na  y5        d5        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xnor5_nb  y5        div_hold  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set, minimum
Xq5_p     q5        y5        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xq5_n     q5        y5        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xkeep5_n  d5        clkb      q5        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep5_p  d5        clk       q5        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* latch 6, open while clk is low
Xin6_n    d6        clkb      q5        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ data changes once a release, minimum
Xin6_p    d6        clk       q5        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data changes once a release, minimum
Xnor6_pa  nor6_s    d6        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor6_pb  y6        div_hold  nor6_s    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the inverter pfet
Xnor6_na  y6        d6        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xnor6_nb  y6        div_hold  vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ set, minimum
Xq6_p     q6        y6        vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xq6_n     q6        y6        vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xkeep6_n  d6        clk       q6        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep6_p  d6        clkb      q6        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* latch 7, open while clk is high
Xin7_n    d7        clk       q6        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ data changes once a release, minimum
Xin7_p    d7        clkb      q6        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data changes once a release, minimum
Xnor7_pa  nor7_s    d7        vdd       vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ wide series pair, fast rise of y7 releases the ring
Xnor7_pb  y7        div_hold  nor7_s    vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ wide series pair, fast rise of y7 releases the ring
Xnor7_na  y7        d7        vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ratioed with the series pfets
Xnor7_nb  y7        div_hold  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ set, ratioed with the series pfets
Xring_p   ring_hold y7        vdd       vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ about 30 fF of ring reset gates and wire
Xring_n   ring_hold y7        vss       vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ falling edge under 50 ps, well inside the half period
Xkeep7_n  d7        clkb      ring_hold vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback gate, minimum
Xkeep7_p  d7        clk       ring_hold vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ feedback gate, minimum

* ---------------------------------------------------------------- wire loads
Cw_clk    ref_clk       vss  4f  $ wire, estimate
Cw_clkb   ref_clkb      vss  4f  $ wire, estimate
Cw_y3     y3        vss  2f  $ wire, estimate
Cw_y7     y7        vss  2f  $ wire, estimate
.ends retime
