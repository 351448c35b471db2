* ----------------------------------------------------------------------------
* trimdac.spice : differential current DAC biasing the I and Q launchers
* ----------------------------------------------------------------------------
* Raising the code moves current from the Q side to the I side, so I is
* launched earlier and the I-to-Q spacing widens. The Q side carries one
* extra unit so that code 16 balances the two sides.
*
* A half unit goes to I while chop is low and to Q while it is high, against
* a fixed half unit on Q. One code moves two units of difference, so chop
* high runs the DAC half a code low: the chopped search then ends half a code
* above the straight one, and the logic's rounded mean of the two codes is
* the code nearest the balance point.
.subckt trimdac t0 t1 t2 t3 t4 chop ibias vbp_i vbn_i vbp_q vbn_q vdd vss

* ---------------------------------------------------------------- reference
Xref       ibias  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=36 mult=36   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 36 units of 0.56 uA from the 20 uA input

* ---------------------------------------------------------------- base currents
* A base of 137 units sets the launchers' current and so the step, which
* falls as the square of the side's current. Each side stays within 11% of
* its mid-code current.
Xbase_i    vbn_i  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=137 mult=137 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ unit width matches the reference, no narrow-width error
Xbase_q    vbn_q  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=138 mult=138 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one extra unit balances code 16

* ---------------------------------------------------------------- bit inverters
Xinv0p     t0b    t0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinv0n     t0b    t0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only
Xinv1p     t1b    t1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinv1n     t1b    t1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only
Xinv2p     t2b    t2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinv2n     t2b    t2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only
Xinv3p     t3b    t3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinv3n     t3b    t3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only
Xinv4p     t4b    t4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinv4n     t4b    t4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only

* ---------------------------------------------------------------- binary cells
Xcell0     tail0  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=1 mult=1   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ LSB, 0.56 uA
Xcell1     tail1  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=2 mult=2   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ binary weight
Xcell2     tail2  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=4 mult=4   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ binary weight
Xcell3     tail3  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=8 mult=8   ad=0.145  as=0.145  pd=1.58  ps=1.58  $ binary weight
Xcell4     tail4  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2    m=16 mult=16  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ MSB, 8.9 uA

* ---------------------------------------------------------------- steering
Xsteer0i   vbn_i  t0b    tail0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ switch only, bit high steers to I
Xsteer0q   vbn_q  t0     tail0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I switch
Xsteer1i   vbn_i  t1b    tail1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ switch only, bit high steers to I
Xsteer1q   vbn_q  t1     tail1  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I switch
Xsteer2i   vbn_i  t2b    tail2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ switch only, bit high steers to I
Xsteer2q   vbn_q  t2     tail2  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I switch
Xsteer3i   vbn_i  t3b    tail3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ switch only, bit high steers to I
Xsteer3q   vbn_q  t3     tail3  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I switch
Xsteer4i   vbn_i  t4b    tail4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ switch only, bit high steers to I
Xsteer4q   vbn_q  t4     tail4  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ twin of the I switch

* ---------------------------------------------------------------- chop half unit
Xinvcp     chopb  chop   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ static levels only
Xinvcn     chopb  chop   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static levels only
* Two units in series rather than one at twice the length: the kit's
* threshold moves with length, which made a 0.5/4 device 0.45 to 0.83 of a
* unit over the corners.
Xhalfa     halfm  ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2          ad=0.145  as=0.145  pd=1.58  ps=1.58  $ upper unit of the switched half
Xhalfb     tailh  ibias  halfm  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2          ad=0.145  as=0.145  pd=1.58  ps=1.58  $ lower unit, the pair carries half a unit
Xhalfqa    halfqm ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2          ad=0.145  as=0.145  pd=1.58  ps=1.58  $ fixed half on Q while chop is low
Xhalfqb    vbn_q  ibias  halfqm vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=2          ad=0.145  as=0.145  pd=1.58  ps=1.58  $ lower unit of the fixed half
Xsteerhi   vbn_i  chop   tailh  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chop low steers to I
Xsteerhq   vbn_q  chopb  tailh  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ chop high steers to Q

* ---------------------------------------------------------------- I side bias
* The diode and copy hold six launcher units each: their mismatch moves both
* launchers of a side at once, and so the mean spacing. Sinks run at 2.5 and
* sources at 2 times the side's current, about 213 and 171 uA at mid code,
* and the faster launcher ramps keep the skew block's thresholds out of the
* spacings.
Xdiode_ni  vbn_i  vbn_i  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six launcher sink units, a draw each
Xcopy_i    vbp_i  vbn_i  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy into the pfet diode
Xdiode_pi  vbp_i  vbp_i  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ six launcher source units, a draw each
Xdec_ni    vbn_i  vss    sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF holds vbn against the launchers' kickback
Xdec_pi    vbp_i  vdd    sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF holds vbp against the launchers' kickback

* ---------------------------------------------------------------- Q side bias
Xdiode_nq  vbn_q  vbn_q  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the I side
Xcopy_q    vbp_q  vbn_q  vss    vss  sky130_fd_pr__nfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the I side
Xdiode_pq  vbp_q  vbp_q  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=1    m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twin of the I side
Xdec_nq    vbn_q  vss    sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ twin of the I side
Xdec_pq    vbp_q  vdd    sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ twin of the I side
.ends trimdac
