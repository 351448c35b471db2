* ----------------------------------------------------------------------------
* divq.spice : transmission-gate ring divide-by-4 with skew block
* ----------------------------------------------------------------------------
* The ring is a two-bit Johnson counter of four latches (a transmission gate
* and an inverting stage each), after Three Microwave Frequency Dividers Using
* Current Source/Sink and Modified Current Source Inverters, sections 2 and 4.
* Stages 2 and 4 launch I and Q on the same clkb edge one input period apart.
* They are current-source/sink inverters biased by the trim DAC, and the
* stages that feed them are identical NOR gates driven from static inverters.
* rst loads y2 = y4 = 1 and must be held for one input period or more with
* the clock running.
.subckt divq clk clkb vbp_i vbn_i vbp_q vbn_q rst i ib q qb vdd vss

* ---------------------------------------------------------------- stage 1 (clk)
Xtg1n    y4   clk   x1   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ passes the low level
Xtg1p    y4   clkb  x1   vdd  sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98   $ 2.2x the nfet so x rises as fast as it falls
Xinv1p   n1   x1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ same gate load on x1 as the inverter on x3
Xinv1n   n1   x1    vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38  $ about half the pfet drive, fast fall into n1
Xnor1pa  s1   n1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ series pair recharges the next x through its TG
Xnor1pb  y1   rst   s1   vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58   $ reset opens the pull-up
Xnor1na  y1   n1    vss  vss  sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68   $ fall about equal to the series rise
Xnor1nb  y1   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68   $ reset holds y low

* ---------------------------------------------------------------- stage 2 (clkb), launches I
Xtg2n    y1   clkb  x2   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twin of TG1
Xtg2p    y1   clk   x2   vdd  sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98  $ twin of TG1
Xsrc2p   sp2  vbp_i vdd  vdd  sky130_fd_pr__pfet_01v8 w=16.0 l=0.3  ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 16x the DAC pfet diode, 500 uA sets the rise
Xsw2p    y2   x2    sp2  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twice the nfet switch, mid-rail trip point
Xsw2n    y2   x2    sn2  vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ well above the sink current
Xsrc2n   sn2  vbn_i vss  vss  sky130_fd_pr__nfet_01v8 w=8.0  l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 16x the DAC nfet diode, 500 uA sets the fall

* ---------------------------------------------------------------- stage 3 (clk)
* Two inverters ahead of the NOR give the ring its odd inversion and drive
* NOR3 exactly as the static n1 drives NOR1.
Xtg3n    y2   clk   x3   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twin of TG1
Xtg3p    y2   clkb  x3   vdd  sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98  $ twin of TG1
Xinv3ap  n3a  x3    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ twin of the stage 1 inverter
Xinv3an  n3a  x3    vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38  $ twin of the stage 1 inverter
Xinv3bp  n3b  n3a   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18  ps=6.18   $ loads n3a as NOR1 loads n1
Xinv3bn  n3b  n3a   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406 as=0.406 pd=3.38  ps=3.38  $ twin of the stage 1 inverter
Xnor3pa  s3   n3b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twin of the stage 1 NOR
Xnor3pb  y3   rst   s3   vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twin of the stage 1 NOR
Xnor3na  y3   n3b   vss  vss  sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68  $ twin of the stage 1 NOR
Xnor3nb  y3   rst   vss  vss  sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68  $ twin of the stage 1 NOR

* ---------------------------------------------------------------- stage 4 (clkb), launches Q
Xtg4n    y3   clkb  x4   vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twin of TG1
Xtg4p    y3   clk   x4   vdd  sky130_fd_pr__pfet_01v8 w=2.2  l=0.15 ad=0.638 as=0.638 pd=4.98  ps=4.98  $ twin of TG1
Xsrc4p   sp4  vbp_q vdd  vdd  sky130_fd_pr__pfet_01v8 w=16.0 l=0.3  ad=4.64  as=4.64  pd=32.58 ps=32.58  $ twin of stage 2
Xsw4p    y4   x4    sp4  vdd  sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58  $ twin of stage 2
Xsw4n    y4   x4    sn4  vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ twin of stage 2
Xsrc4n   sn4  vbn_q vss  vss  sky130_fd_pr__nfet_01v8 w=8.0  l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ twin of stage 2

* ---------------------------------------------------------------- skew block, I
* The true phase goes through two small inverters and the complement through
* one weak inverter, so both arrive together. The weak cross-coupled pair
* pulls the two crossings into line.
Xia1p    ia   y2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small first inverter
Xia1n    ia   y2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ half the pfet for a mid-rail trip point
Xia2p    i    ia    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the output buffer
Xia2n    i    ia    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ half the pfet for a mid-rail trip point
Xibp     ib   y2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98   $ weak, one stage as slow as the two of the true path
Xibn     ib   y2    vss  vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62  ps=1.62   $ sized with the pfet for equal rise and fall
Xilp     ib   i     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak latch, loses to every driver
Xiln     ib   i     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak latch, twin of Xilp
Xirp     i    ib    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak latch, twin of Xilp
Xirn     i    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak latch, twin of Xilp

* ---------------------------------------------------------------- skew block, Q
Xqa1p    qa   y4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twin of the I block
Xqa1n    qa   y4    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ twin of the I block
Xqa2p    q    qa    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ twin of the I block
Xqa2n    q    qa    vss  vss  sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ twin of the I block
Xqbp     qb   y4    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98  $ twin of the I block
Xqbn     qb   y4    vss  vss  sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62  ps=1.62  $ twin of the I block
Xqlp     qb   q     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I block
Xqln     qb   q     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I block
Xqrp     q    qb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I block
Xqrn     q    qb    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I block

* ---------------------------------------------------------------- wiring
Cwy2     y2   vss  3f    $ wire, estimate
Cwy4     y4   vss  3f    $ wire, estimate
Cwi      i    vss  2f    $ wire, estimate
Cwib     ib   vss  2f    $ wire, estimate
Cwq      q    vss  2f    $ wire, estimate
Cwqb     qb   vss  2f    $ wire, estimate
.ends divq
