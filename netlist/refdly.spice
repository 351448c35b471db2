* ----------------------------------------------------------------------------
* refdly.spice : reference replica of the divider path
* ----------------------------------------------------------------------------
* The PFD and its lock-sense flip-flops take the reference through this
* chain, which copies, stage by stage, the path from the retimer's reference
* input to fb: retimer, ring release latch, ring stage and its taps,
* launcher, skew block, output buffer and TSPC stage. The first feedback
* edge after a release therefore tracks the PFD's reference edge over
* process, supply and temperature. Clocked devices are held on, and the two
* loads marked trimmed set the total delay so that the first-edge error is
* centred at tt, ss and ff.
.subckt refdly a y vdd vss

* ---------------------------------------------------------------- retimer copy
Xclkb_p    c1       a        vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twin of the retimer's local clock
Xclkb_n    c1       a        vss      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ twin of the retimer's local clock
Xclk_p     c2       c1       vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ twin of the retimer's local clock
Xclk_n     c2       c1       vss      vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twin of the retimer's local clock
Xtg3_n     c2       vdd      c3       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on twin of the latch 3 input gate
Xtg3_p     c2       vss      c3       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ always-on twin of the latch 3 input gate
Xnor3_pa   s3       c3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ twin of the latch 3 series pair
Xnor3_pb   y3       vss      s3       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ twin of the latch 3 series pair, always on
Xnor3_na   y3       c3       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the latch 3 pull-down
Xnor3_nb   y3       vss      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off twin of the set device, same load
Xhold_p    hold     y3       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ twin of the div_hold driver
Xhold_n    hold     y3       vss      vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ twin of the div_hold driver

* ---------------------------------------------------------------- ring release copy
Xtg7_n     hold     vdd      d7       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always-on twin of the latch 7 input gate
Xtg7_p     hold     vss      d7       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on twin of the latch 7 input gate
Xnor7_pa   s7       d7       vdd      vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ twin of the latch 7 series pair
Xnor7_pb   y7       vss      s7       vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ twin of the latch 7 series pair, always on
Xnor7_na   y7       d7       vss      vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ stage 1's NOR pull-down, drives the TG2 twin
Xnor7_nb   y7       vss      vss      vss  sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ off twin of the set device, same load

* ---------------------------------------------------------------- ring stage copy
* y7 stands for stage 1's output as well as latch 7's, so its pull-down is
* stage 1's. With latch 7's own 0.84 um device the doubled TG2 made the
* copy too slow at ss against tt and ff.
Xtg2_n     y7       vdd      x2       vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ always-on twin of TG2
Xtg2_p     y7       vss      x2       vdd  sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ always-on twin of TG2
Xring2_p   y2       x2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of the stage 2 inverter
Xring2_n   y2       x2       vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the stage 2 inverter

* ---------------------------------------------------------------- tap copy
Xtap2_p    r2       y2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the true tap
Xtap2_n    r2       y2       vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the true tap
Xtap2b_p   s2       r2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the complement tap, load on r2
Xtap2b_n   s2       r2       vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the complement tap, load on r2
Xtap2d_p   e2       r2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the dump tap, load on r2
Xtap2d_n   e2       r2       vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the dump tap, load on r2

* ---------------------------------------------------------------- launcher copy
* The real launcher's current comes from the trim DAC, whose bias holds it
* within 4% over the corners, so its delay barely moves; this copy has no
* such bias and holds its units fully on. The trimmed loads take up the
* difference.
Xt2sp      t2p      vss      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four source units, held fully on
Xt2wp      t2       r2       t2p      vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twin of the steering switch
Xt2wn      t2       r2       t2n      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ twin of the steering switch
Xt2sn      t2n      vdd      vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four sink units, held fully on

* ---------------------------------------------------------------- skew block copy
Xia1_p     ia       t2       vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the skew block's first inverter
Xia1_n     ia       t2       vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the skew block's first inverter
Xia2_p     i        ia       vdd      vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twin of the skew block's driver
Xia2_n     i        ia       vss      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the skew block's driver
Xil_p      ibd      i        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ gate load of the cross-coupled pair
Xil_n      ibd      i        vss      vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ gate load of the cross-coupled pair
Xir_p      i        vdd      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ off, drain load of the cross-coupled pair
Xir_n      i        vss      vss      vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ off, drain load of the cross-coupled pair

* ---------------------------------------------------------------- output buffer copy
Xbuf1_p    mid      i        vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ twin of outbuf
Xbuf1_n    mid      i        vss      vss  sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 m=2 mult=2 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ twin of outbuf
Xbuf2_p    out      mid      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of outbuf
Xbuf2_n    out      mid      vss      vss  sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ twin of outbuf
Xload      out      vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ trimmed, about 13 fF where I carries 100 fF

* ---------------------------------------------------------------- TSPC copy
Xay_p      ay       out      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ twin of the precharge device
Xay_n1     ay       out      aym      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the evaluate stack
Xay_n2     aym      vdd      vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the evaluate stack, always on
Xa_p       aa       ay       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ twin of the output latch pull-up
Xa_n1      aa       vdd      am       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the output latch stack, always on
Xa_n2      am       ay       vss      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the output latch stack
Xfbb_p     fbb      aa       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of the fbdiv output
Xfbb_n     fbb      aa       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twin of the fbdiv output
Xy_p       y        fbb      vdd      vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twin of the fbdiv output, drives the PFD
Xy_n       y        fbb      vss      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ twin of the fbdiv output, drives the PFD

* ---------------------------------------------------------------- wire loads
* Ring, tap, launcher and skew nodes carry divq's wired-view loads. A ring
* link's coupling to its neighbours is counted to ground, which the top
* level's operating point at ff needs.
Cw_c2    c2    vss  6f     $ wire and latch gates, estimate
Cw_hold  hold  vss  0f     $ trimmed, now empty
Cw_y7    y7    vss  3f     $ ring link with its two neighbours' coupling
Cw_x2    x2    vss  3f     $ ring link with its two neighbours' coupling
Cw_y2    y2    vss  3f     $ ring link with its two neighbours' coupling
Cw_r2    r2    vss  1f     $ tap, inside one tile
Cw_s2    s2    vss  1f     $ tap, inside one tile
Cw_e2    e2    vss  1f     $ tap, inside one tile
Cw_t2    t2    vss  2f     $ launcher node into the skew block
Cw_ia    ia    vss  1f     $ skew node, inside one tile
Cw_i     i     vss  2f     $ output run to its port
Cw_mid   mid   vss  1f     $ wire, as in outbuf
Cw_y     y     vss  5f     $ wire, estimate
.ends refdly
