* ----------------------------------------------------------------------------
* vco.spice : complementary LC oscillator core with bank and varactor
* ----------------------------------------------------------------------------
.subckt vco tank_p tank_n vctrl b0 b1 b2 b3 ibias en vdd vss

* ---------------------------------------------------------------- enable
Xen_p       enb       en        vdd       vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static control only
Xen_n       enb       en        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static control only

* ---------------------------------------------------------------- tail reference
* Most of the reference is a V/R current on a res_high_po, so the tail does not
* follow the beta multiplier's spread. The ibias share is 50 of the 120 uA.
Xbias_load  ibias     ibias     vdd       vdd    sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 100 uA with 0.5 V left for the bias output
Xbias_copy  bias_sw   ibias     vdd       vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of ibias, 50 uA
Xbias_sw    tail_gate enb       bias_sw   vdd    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch only
Xres_sw     res_top   enb       vdd       vdd    sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ switch only, about 30 mV drop
Xres        res_top   tail_gate vss       sky130_fd_pr__res_high_po w=1 l=40  $ about 13 kOhm, 70 uA from vdd less one vgs
Xref        tail_gate tail_gate vss       vss    sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ tail is 32 of these
Xtail_off   tail_gate enb       vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only

* ---------------------------------------------------------------- core
Xtail       tail      tail_gate vss       vss    sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=16 ad=55.68 as=55.68 pd=388.64 ps=388.64  $ 3.9 mA, saturated down to 0.2 V
Xpos_n      tank_p    tank_n    tail      vss    sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32  $ low vt, keeps the tail in saturation at ss
Xneg_n      tank_n    tank_p    tail      vss    sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=8 ad=13.92 as=13.92 pd=98.32 ps=98.32  $ twin of Xpos_n
Xpos_p      tank_p    tank_n    vdd       vdd    sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ vsg sets the tank common mode near 1.1 V
Xneg_p      tank_n    tank_p    vdd       vdd    sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32  $ twin of Xpos_p

* ---------------------------------------------------------------- varactor bias
* Two thirds of each tap voltage come from vdd and a third from a copy of ibias,
* so the taps rise about 1.2 mV/K, two thirds of the drift of the varactor's C-V
* edge. The rest offsets part of the core's own capacitance, which grows when hot.
* The string is a few kOhm because the tank's common mode falls about 0.7 V at
* vco_en and kicks the gates through their MIMs, and the taps must take that
* charge back within the logic's 200 ns oscillator wait. The string has the
* filter resistor's width, so the ibias share tracks the V/R reference.
Xvb_copy    vb_high   ibias     vdd       vdd    sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=20 ad=4.205 as=4.205 pd=34.8 ps=34.8  $ 20 fingers of the former 1.45 um copy, about 210 uA
Xvb_sw      vb_top    enb       vdd       vdd    sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ switch only, about 1% of the top resistor
Xvb_rtop    vb_top    vb_high   vss       sky130_fd_pr__res_high_po w=1.41 l=18.66  $ 4.6 kOhm, vdd share of the taps
Xvb_rmid    vb_high   vb_low    vss       sky130_fd_pr__res_high_po w=1.41 l=5.70  $ 1.6 kOhm, sets the 0.5 V stagger
Xvb_rbot    vb_low    vss       vss       sky130_fd_pr__res_high_po w=1.41 l=8.51  $ 2.2 kOhm, low tap near 0.73 V at tt
Xvb_high_c  vb_high   vss       sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ tap decoupling
Xvb_low_c   vb_low    vss       sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ tap decoupling

* ---------------------------------------------------------------- varactor
* Each slice is a pfet with its body on vctrl and its gate coupled to the tank by
* a MIM. Source and drain sit on vss, so the channel can never invert and the
* C-V falls monotonically as vctrl rises. The gate resistors are small, so the
* gates settle within the logic's 200 ns wait after the kick at vco_en. Their
* noise, about 10 nV/rtHz on each gate, is estimated by hand to add under
* 0.05 ps to the jitter; the model leaves it out.
Xcc_high_p  tank_p    gate_high_p  sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5  $ about 1.7 pF, keeps most of the varactor's swing
Xcc_high_n  tank_n    gate_high_n  sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5  $ twin of Xcc_high_p
Xcc_low_p   tank_p    gate_low_p   sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5  $ as Xcc_high_p
Xcc_low_n   tank_n    gate_low_n   sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5  $ as Xcc_high_p
Xrg_high_p  gate_high_p  vb_high   vss    sky130_fd_pr__res_high_po w=0.35 l=5.5  $ about 6.4 kOhm, with 2.5 pF of gate a 16 ns time constant
Xrg_high_n  gate_high_n  vb_high   vss    sky130_fd_pr__res_high_po w=0.35 l=5.5  $ twin of Xrg_high_p
Xrg_low_p   gate_low_p   vb_low    vss    sky130_fd_pr__res_high_po w=0.35 l=5.5  $ as Xrg_high_p
Xrg_low_n   gate_low_n   vb_low    vss    sky130_fd_pr__res_high_po w=0.35 l=5.5  $ as Xrg_high_p
Xvar_high_p vss  gate_high_p  vss  vctrl  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ slice edge near vctrl 1.1 V
Xvar_high_n vss  gate_high_n  vss  vctrl  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ twin of Xvar_high_p
Xvar_low_p  vss  gate_low_p   vss  vctrl  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ slice edge near vctrl 0.6 V
Xvar_low_n  vss  gate_low_n   vss  vctrl  sky130_fd_pr__pfet_01v8 w=96 l=1 nf=16 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ twin of Xvar_low_p

* ---------------------------------------------------------------- fixed capacitance
Xfix        tank_p    tank_n    sky130_fd_pr__cap_mim_m3_1 w=30.85 l=30.85  $ puts code 8 near 2.0 GHz at tt

* ---------------------------------------------------------------- bank
* Each bit has a MIM on each side and a differential switch between the bottom
* plates. An off bit pulls its plates to vdd to shrink the switch junctions.
Xb0_cap_p   tank_p    plate0_p  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75  $ 120 fF a side, unit step of about 16 MHz at 2.0 GHz
Xb0_cap_n   tank_n    plate0_n  sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75  $ twin of Xb0_cap_p
Xb0_switch  plate0_p  b0        plate0_n  vss    sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16  $ scaled with its MIM, Q over 30 when on
Xb0_down_p  plate0_p  b0        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb0_down_n  plate0_n  b0        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb0_up_p    plate0_p  b0        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb0_up_n    plate0_n  b0        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only

Xb1_cap_p   tank_p    plate1_p  sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92  $ 2 units
Xb1_cap_n   tank_n    plate1_n  sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92  $ twin of Xb1_cap_p
Xb1_switch  plate1_p  b1        plate1_n  vss    sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=8.7 as=8.7 pd=62.32 ps=62.32  $ scaled with its MIM, Q over 30 when on
Xb1_down_p  plate1_p  b1        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb1_down_n  plate1_n  b1        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb1_up_p    plate1_p  b1        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb1_up_n    plate1_n  b1        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only

Xb2_cap_p   tank_p    plate2_p  sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48  $ 4 units
Xb2_cap_n   tank_n    plate2_n  sky130_fd_pr__cap_mim_m3_1 w=15.48 l=15.48  $ twin of Xb2_cap_p
Xb2_switch  plate2_p  b2        plate2_n  vss    sky130_fd_pr__nfet_01v8 w=122 l=0.15 nf=16 ad=17.69 as=17.69 pd=126.64 ps=126.64  $ scaled with its MIM, Q over 30 when on
Xb2_down_p  plate2_p  b2        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb2_down_n  plate2_n  b2        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb2_up_p    plate2_p  b2        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb2_up_n    plate2_n  b2        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only

Xb3_cap_p   tank_p    plate3_p  sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92  $ 8 units
Xb3_cap_n   tank_n    plate3_n  sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92  $ twin of Xb3_cap_p
Xb3_switch  plate3_p  b3        plate3_n  vss    sky130_fd_pr__nfet_01v8 w=244 l=0.15 nf=32 ad=35.38 as=35.38 pd=253.28 ps=253.28  $ scaled with its MIM, Q over 30 when on
Xb3_down_p  plate3_p  b3        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb3_down_n  plate3_n  b3        vss       vss    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb3_up_p    plate3_p  b3        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only
Xb3_up_n    plate3_n  b3        vdd       vdd    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plate bias only

.ends vco
