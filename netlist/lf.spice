* ----------------------------------------------------------------------------
* lf.spice : passive second-order loop filter
* ----------------------------------------------------------------------------

.subckt lf vctrl vss
* C2 is the oscillator's own varactor load on vctrl, so none is drawn here.
Xzero_r    vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=19.0 $ 4.65 kOhm, the width of the pump reference's replica so Icp*R tracks
Xzero_c    zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=62 $ 78.4 pF in 62 equal plates, at least 28 times the largest C2 in use
Cwzero     zero vss 35f $ wire, estimate: across the larger plate array

.ends lf
