* ----------------------------------------------------------------------------
* albiq.spice : Albiq top level, every analog block joined
* ----------------------------------------------------------------------------
* The coil stays outside: the bench places it across tank_p and tank_n. The
* control pins are driven by albiq_ctrl in the product.
.subckt albiq ref_in i q ib qb tank_p tank_n
+ bias_en vco_en cp_en preset pfd_rst div_rst b0 b1 b2 b3 t0 t1 t2 t3 t4
+ k0 k1 k2 k3 k4 mon_en above
+ chop strobe run pre ref fb early late cmp vdd vss

* ---------------------------------------------------------------- bias
Xbias   bias_en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss  bias

* ---------------------------------------------------------------- reference and phase detector
Xrefbuf ref_in ref_early vdd vss  refbuf
Xrefdly ref_early ref vdd vss  refdly
Xpfd    ref fb pfd_hold up upb dn dnb early late vdd vss  pfd

* ---------------------------------------------------------------- kept vctrl
Xvkeep  k0 k1 k2 k3 k4 preset mon_en vctrl tap above vdd vss  vkeep

* ---------------------------------------------------------------- pump and filter
Xcp     up upb dn dnb ibias_cp vctrl preset tap cp_en vdd vss  cp
Xlf     vctrl vss  lf

* ---------------------------------------------------------------- oscillator
Xvco    tank_p tank_n vctrl b0 b1 b2 b3 ibias_vco vco_en vdd vss  vco
Xvcobuf tank_p tank_n clk clkb vco_en vdd vss  vcobuf

* ---------------------------------------------------------------- quadrature divider and trim
Xtrim   t0 t1 t2 t3 t4 chop ibias_trim vbp_i vbn_i vbp_q vbn_q vdd vss  trimdac
Xdivq   clk clkb vbp_i vbn_i vbp_q vbn_q ring_hold ri rib rq rqb vdd vss  divq

* ---------------------------------------------------------------- output buffers
Xbuf_i  ri  i  vdd vss  outbuf
Xbuf_q  rq  q  vdd vss  outbuf
Xbuf_ib rib ib vdd vss  outbuf
Xbuf_qb rqb qb vdd vss  outbuf

* ---------------------------------------------------------------- feedback divider
Xfbdiv  i div_hold fb vdd vss  fbdiv
Xpresc  i run pre vdd vss  prescaler

* ---------------------------------------------------------------- release retimer
* Placed beside the dividers. The logic's div_rst and pfd_rst reach the
* dividers and the PFD only through it. The retimer takes the reference
* straight from refbuf, while the PFD and the logic's ref pin take it
* through refdly, so the dividers are released early against the PFD by
* refdly's delay. The logic then samples early and late against the same
* edge as before, and its div_rst still reaches the retimer about 3.5 ns ahead of
* the falling edge that takes it in, at ss.
Xretime ref_early clk clkb div_rst pfd_rst div_hold pfd_hold ring_hold vdd vss  retime

* ---------------------------------------------------------------- matching dummies
* Q, Ib and Qb carry the gate area that the feedback divider's clocked devices
* put on I (pfet 9.24 um, nfet 6.72 um, about 19 fF).
Xdum_qp  vdd q  vdd vdd  sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06  $ fbdiv clock load on q
Xdum_qn  vss q  vss vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02    $ fbdiv clock load on q
Xdum_ibp vdd ib vdd vdd  sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06  $ fbdiv clock load on ib
Xdum_ibn vss ib vss vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02    $ fbdiv clock load on ib
Xdum_qbp vdd qb vdd vdd  sky130_fd_pr__pfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06  $ fbdiv clock load on qb
Xdum_qbn vss qb vss vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02    $ fbdiv clock load on qb

* ---------------------------------------------------------------- I/Q sensor
Xdum_pqp  vdd q  vdd vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ prescaler clock load on q
Xdum_pqn  vss q  vss vss  sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54  $ prescaler clock load on q
Xdum_pibp vdd ib vdd vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ prescaler clock load on ib
Xdum_pibn vss ib vss vss  sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54  $ prescaler clock load on ib
Xdum_pqbp vdd qb vdd vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ prescaler clock load on qb
Xdum_pqbn vss qb vss vss  sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54  $ prescaler clock load on qb
Cw_pq    q   vss  2f    $ wire, estimate: as the prescaler's input wire
Cw_pib   ib  vss  2f    $ wire, estimate: as the prescaler's input wire
Cw_pqb   qb  vss  2f    $ wire, estimate: as the prescaler's input wire
Xiqs    i q ib qb chop strobe cmp ibias_iq vdd vss  iqsense

* ---------------------------------------------------------------- wire loads
Cw_clk   clk   vss  15f   $ wire, estimate: vcobuf to divq, 60 um
Cw_clkb  clkb  vss  15f   $ wire, estimate: vcobuf to divq, 60 um
Cw_vctrl vctrl vss  30f   $ wire, estimate: pump, filter and varactors, 150 um
Cw_tap   tap   vss  10f   $ wire, estimate: vkeep to pump, 50 um
Cw_ref   ref   vss  10f   $ wire, estimate: refdly to pfd and logic, 40 um
Cw_early ref_early vss 10f $ wire, estimate: refbuf to refdly, 40 um
Cw_fb    fb    vss  20f   $ wire, estimate: fbdiv to pfd, 100 um
Cw_pre   pre   vss  5f    $ wire, estimate: prescaler to logic, 25 um
Cw_refr  ref_early vss  15f   $ wire, estimate: refbuf to retimer, 80 um
Cw_hold  div_hold vss 10f   $ wire, estimate: retimer to fbdiv, 50 um
Cw_ringh ring_hold vss 10f  $ wire, estimate: retimer to divq, 50 um
Cw_rclk  clk   vss  3f    $ wire, estimate: clk to the retimer beside divq, 15 um
Cw_rclkb clkb  vss  3f    $ wire, estimate: clkb to the retimer beside divq, 15 um
Cw_pfdh  pfd_hold vss 15f   $ wire, estimate: retimer to pfd, 80 um
Cw_up    up    vss  5f    $ wire, estimate
Cw_upb   upb   vss  5f    $ wire, estimate
Cw_dn    dn    vss  5f    $ wire, estimate
Cw_dnb   dnb   vss  5f    $ wire, estimate
.ends albiq
