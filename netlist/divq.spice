* ----------------------------------------------------------------------------
* divq.spice : transmission-gate ring divide-by-4 with trimmed outputs
* ----------------------------------------------------------------------------
* The ring is a two-bit Johnson counter of four latches (a transmission gate
* and an inverting stage each), after Three Microwave Frequency Dividers Using
* Current Source/Sink and Modified Current Source Inverters, sections 2 and 4.
* Stages 2 and 4 take I and Q on the same clkb edge one input period apart.
* rst loads y2 = y4 = 1 and must be held for one input period or more with
* the clock running.
*
* The trim sits outside the ring, so the ring's timing does not move with the
* code. Each true and complement output is launched by its own current-source
* inverter, and every measured spacing is a rising edge of one of them, so the
* I-to-Q and Ib-to-Qb spacings see the same pull-up current.
*
* The launchers' current devices always conduct and switch pairs steer their
* current into the output or into the other rail. A source or sink switched
* off at its drain rests in triode at the rail, and its channel charge then
* sets the next edge in place of the DAC's current. Each pair's second gate
* lags its first by one tap inverter, so the current is never left unsteered.
.subckt divq clk clkb vbp_i vbn_i vbp_q vbn_q rst i ib q qb vdd vss

* ---------------------------------------------------------------- stage 1 (clk)
* The reset pfet sits at the rail, so the data pfet's source is already high
* when n1 falls and y1 rises through one on device.
Xtg1n    y4   clk   x1   vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58        $ passes the low level
Xtg1p    y4   clkb  x1   vdd  sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.276  as=1.276  pd=9.38  ps=9.38        $ 2.2x the nfet so x rises as fast as it falls
Xinv1p   n1   x1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.6  l=0.15 ad=1.624  as=1.624  pd=11.78 ps=11.78       $ drives the NOR's 12 um data pfet
Xinv1n   n1   x1    vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ two fingers, half the pfet drive
Xnor1pb  s1   rst   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset opens the pull-up
Xnor1pa  y1   n1    s1   vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ late input next to the output
Xnor1na  y1   n1    vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78        $ fall about equal to the series rise
Xnor1nb  y1   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78        $ reset holds y low

* ---------------------------------------------------------------- stage 2 (clkb), launches I
Xtg2n    y1   clkb  x2   vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58        $ twin of TG1
Xtg2p    y1   clk   x2   vdd  sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.276  as=1.276  pd=9.38  ps=9.38        $ twin of TG1
Xring2p  y2   x2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ carries the taps and their wire
Xring2n  y2   x2    vss  vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half the pfet for a mid-rail trip point

* output taps
Xtap2ap   r2    y2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the true launcher, s2's and e2's inverters
Xtap2an   r2    y2     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ half the pfet
Xtap2bp   s2    r2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ drives the complement launcher, d2's inverter and the dummy
Xtap2bn   s2    r2     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ half the pfet
Xtap2cp   d2    s2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ d2 for the complement launcher's dump switches
Xtap2cn   d2    s2     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ half the pfet
Xtap2dp   e2    r2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ e2 for the true launcher's dump switches, kept off s2
Xtap2dn   e2    r2     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ half the pfet
Xtap2ep   f2    s2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ dummy, loads s2 as s2's own inverter loads r2
Xtap2en   f2    s2     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ dummy, half the pfet

* true launcher
Xt2sp     t2p   vbp_i  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=12 mult=12 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ always on, twice the DAC's pfet diode, a draw per unit
Xt2wp     t2    r2     t2p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers the source into t2 while r2 is low
Xt2dp     vss   e2     t2p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ dumps it while r2 is high, so t2p never rests at the rail
Xt2wn     t2    r2     t2n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ steers the sink out of t2 while r2 is high
Xt2dn     vdd   e2     t2n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ dumps it while r2 is low, so t2n never rests at the rail
Xt2sn     t2n   vbn_i  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=15 mult=15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ always on, 2.5 times the DAC's nfet diode, a draw per unit

* complement launcher
Xu2sp     u2p   vbp_i  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=12 mult=12 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of the true launcher
Xu2wp     u2    s2     u2p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ steers the source into u2 while s2 is low
Xu2dp     vss   d2     u2p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ d2 lags s2, so the source is never left unsteered
Xu2wn     u2    s2     u2n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ steers the sink out of u2 while s2 is high
Xu2dn     vdd   d2     u2n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ d2 lags s2, so the sink is never left unsteered
Xu2sn     u2n   vbn_i  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=15 mult=15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of the true launcher

* ---------------------------------------------------------------- stage 3 (clk)
* The NOR takes x3 straight, which gives the ring its odd inversion with
* five gates in all. y3 is the complement of x3 while rst is low.
Xtg3n    y2   clk   x3   vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58        $ twin of TG1
Xtg3p    y2   clkb  x3   vdd  sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.276  as=1.276  pd=9.38  ps=9.38        $ twin of TG1
Xnor3pb  s3   rst   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of the stage 1 NOR
Xnor3pa  y3   x3    s3   vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of the stage 1 NOR
Xnor3na  y3   x3    vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78        $ twin of the stage 1 NOR
Xnor3nb  y3   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=2.1  l=0.15 ad=0.609  as=0.609  pd=4.78  ps=4.78        $ twin of the stage 1 NOR

* ---------------------------------------------------------------- stage 4 (clkb), launches Q
Xtg4n    y3   clkb  x4   vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58        $ twin of TG1
Xtg4p    y3   clk   x4   vdd  sky130_fd_pr__pfet_01v8 w=4.4  l=0.15 ad=1.276  as=1.276  pd=9.38  ps=9.38        $ twin of TG1
Xring4p  y4   x4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twin of stage 2
Xring4n  y4   x4    vss  vss  sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twin of stage 2

Xtap4ap   r4    y4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of stage 2
Xtap4an   r4    y4     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ twin of stage 2
Xtap4bp   s4    r4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of stage 2
Xtap4bn   s4    r4     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ twin of stage 2
Xtap4cp   d4    s4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of stage 2
Xtap4cn   d4    s4     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ twin of stage 2
Xtap4dp   e4    r4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of stage 2
Xtap4dn   e4    r4     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ twin of stage 2
Xtap4ep   f4    s4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 m=2 mult=2 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of stage 2
Xtap4en   f4    s4     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 m=2 mult=2 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ twin of stage 2

Xt4sp     t4p   vbp_q  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=12 mult=12 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of stage 2
Xt4wp     t4    r4     t4p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ twin of stage 2
Xt4dp     vss   e4     t4p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ twin of stage 2
Xt4wn     t4    r4     t4n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ twin of stage 2
Xt4dn     vdd   e4     t4n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ twin of stage 2
Xt4sn     t4n   vbn_q  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=15 mult=15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of stage 2

Xu4sp     u4p   vbp_q  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=12 mult=12 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of stage 2
Xu4wp     u4    s4     u4p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ twin of stage 2
Xu4dp     vss   d4     u4p   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15              ad=0.87   as=0.87   pd=6.58  ps=6.58  $ twin of stage 2
Xu4wn     u4    s4     u4n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ twin of stage 2
Xu4dn     vdd   d4     u4n   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15              ad=0.435  as=0.435  pd=3.58  ps=3.58  $ twin of stage 2
Xu4sn     u4n   vbn_q  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=15 mult=15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of stage 2

* ---------------------------------------------------------------- skew block, I
Xia1p     ia    t2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twice the nfet's W/L, trip point near mid-rail
Xia1n     ia    t2     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sets the rising edges, sized for 6 mV sigma
Xia2p     i     ia     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=2  mult=2  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ drives the output buffer, sets 50% duty
Xia2n     i     ia     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ drives the output buffer
Xib1p     ic    u2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twice the nfet's W/L, trip point near mid-rail
Xib1n     ic    u2     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sets the rising edges, sized for 6 mV sigma
Xib2p     ib    ic     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=2  mult=2  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ twin of the true path
Xib2n     ib    ic     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of the true path
Xilp      ib    i      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ cross-coupled pair ties each fall to the complement rise
Xiln      ib    i      vss   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of Xilp
Xirp      i     ib     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of Xilp
Xirn      i     ib     vss   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of Xilp

* ---------------------------------------------------------------- skew block, Q
Xqa1p     qa    t4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of the I block
Xqa1n     qa    t4     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of the I block
Xqa2p     q     qa     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=2  mult=2  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ twin of the I block
Xqa2n     q     qa     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of the I block
Xqb1p     qc    u4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of the I block
Xqb1n     qc    u4     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twin of the I block
Xqb2p     qb    qc     vdd   vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 m=2  mult=2  ad=0.87   as=0.87   pd=6.58  ps=6.58    $ twin of the I block
Xqb2n     qb    qc     vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ twin of the I block
Xqlp      qb    q      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of the I block
Xqln      qb    q      vss   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of the I block
Xqrp      q     qb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of the I block
Xqrn      q     qb     vss   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ twin of the I block

.ends divq
