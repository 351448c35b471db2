* ----------------------------------------------------------------------------
* fbdiv.spice : TSPC divide-by-5 with retimed reset
* ----------------------------------------------------------------------------
.subckt fbdiv clk rst fb vdd vss

* ---------------------------------------------------------------- reset retiming
* Asserted at once through the output pull-up, released on the first clk rise.
xprstb    rstb    rst     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ static control input
xnrstb    rstb    rst     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ static control input
xphx      hold_x  rstb    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ static first stage, follows rst
xnhx      hold_x  rstb    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ static first stage, follows rst
* sampling stages
xpholdy   hold_y  clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ precharge, twin of every stage
xnholdy   hold_y  hold_x  hold_m  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate
xnholdyc  hold_m  clk     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xpholdo   hold    hold_y  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ output latch pull-up
xnholdo   hold    clk     hold_o  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch clock
xnholdoy  hold_o  hold_y  vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch pull-down
xphset    hold    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ asserts hold while rst is high

* hold buffers
xpholdb   holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ drives three reset gates
xnholdb   holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ drives three reset gates
xpholdn   holdn   holdb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ drives one reset gate
xnholdn   holdn   holdb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ drives one reset gate

* ---------------------------------------------------------------- stage a
* a takes not b, and is held high
xpas      a_s     b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ input pull-up
xpax      a_x     clk     a_s     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ clocked pull-up
xpaset    a_x     holdb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ static set of the first stage
xnax      a_x     b       a_r     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ series pair, wider
xnar      a_r     holdb   vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ series pair, off while held
* sampling stages
xpay      a_y     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ precharge, twin of every stage
xnay      a_y     a_x     a_m     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate
xnayc     a_m     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xpao      a       a_y     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ output latch pull-up
xnao      a       clk     a_o     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch clock
xnaoy     a_o     a_y     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch pull-down
xpareset  a       holdb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds a high, only against leakage

* ---------------------------------------------------------------- stage b
* b takes not c, and is held high
xpbs      b_s     c       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ input pull-up
xpbx      b_x     clk     b_s     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ clocked pull-up
xnbx      b_x     c       vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ input pull-down
* sampling stages
xpby      b_y     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ precharge, twin of every stage
xnby      b_y     b_x     b_m     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate
xnbyc     b_m     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xpbo      b       b_y     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ output latch pull-up
xnbo      b       clk     b_o     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch clock
xnboy     b_o     b_y     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch pull-down
xpbreset  b       holdb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds b high, only against leakage

* ---------------------------------------------------------------- stage c
* c takes a nor not b, and is held low
xpbinv    bn      b       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ small, one gate pair of load
xnbinv    bn      b       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ small, one gate pair of load
xpcs1     c_s1    a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ three pfets in series, wider
xpcs2     c_s2    bn      c_s1    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ three pfets in series, wider
xpcx      c_x     clk     c_s2    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ three pfets in series, wider
xncxa     c_x     a       vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ nor pull-down
xncxb     c_x     bn      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ nor pull-down
* sampling stages
xpcy      c_y     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ precharge, twin of every stage
xncy      c_y     c_x     c_m     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate
xncyc     c_m     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ evaluate foot
xpco      c       c_y     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ output latch pull-up
xnco      c       clk     c_o     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch clock
xncoy     c_o     c_y     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ output latch pull-down
xncreset  c       holdn   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds c low, only against leakage

* ---------------------------------------------------------------- output
xpfbb     fbb     a       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ light load on the dynamic a
xnfbb     fbb     a       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ light load on the dynamic a
xpfb      fb      fbb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62       $ drives the pfd and logic inputs
xnfb      fb      fbb     vss     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ drives the pfd and logic inputs

Cwclk  clk vss 2f   $ wire, estimate
Cwfb   fb  vss 5f   $ wire, estimate
.ends fbdiv
