* ----------------------------------------------------------------------------
* refbuf.spice : reference input buffer with hysteresis
* ----------------------------------------------------------------------------

.subckt refbuf ref_in ref vdd vss

* --------------------------------------------- schmitt trigger
* Feedback devices set the hysteresis, about 0.3 V each way around mid-supply.
Xtrig_p1    trig_ps  ref_in   vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ small input load on the 50 ohm line
Xtrig_p2    trig     ref_in   trig_ps  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ small input load on the 50 ohm line
Xtrig_pf    trig_ps  trig     vss      vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ feedback, sets the falling threshold
Xtrig_n1    trig_ns  ref_in   vss      vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ small input load on the 50 ohm line
Xtrig_n2    trig     ref_in   trig_ns  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ small input load on the 50 ohm line
Xtrig_nf    trig_ns  trig     vdd      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback, sets the rising threshold

* ----------------------------------------------- output buffer
Xbuffer_p   ref      trig     vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3    $ under 100 ps edges into about 45 fF of PFD, retimer and wire
Xbuffer_n   ref      trig     vss      vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ under 100 ps edges into about 45 fF of PFD, retimer and wire
Cwref      ref vss 3f $ wire, estimate

.ends refbuf
