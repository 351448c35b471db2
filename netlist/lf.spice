* ----------------------------------------------------------------------------
* lf.spice : passive second-order loop filter
* ----------------------------------------------------------------------------

.subckt lf vctrl vss
* C2 is the oscillator's own varactor load on vctrl, so none is drawn here.
Xzero_r    vctrl zero vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9 kOhm, wide for noise and matching
Xzero_c    zero vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32 $ 40 pF in 32 equal plates
Cwzero     zero vss 20f $ wire, estimate

.ends lf
