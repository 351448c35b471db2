* ----------------------------------------------------------------------------
* vcobuf.spice : tank to rail-to-rail complementary clocks
* ----------------------------------------------------------------------------
.subckt vcobuf tank_p tank_n clk clkb en vdd vss

* ---------------------------------------------------------------- tank_p to clkb
* The first inverter is self-biased at its trip point through a res_high_po and
* takes the tank through a small MIM, so the tank's common mode does not matter.
Xcouple_p   tank_p    in_p      sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                        $ 50 fF, under 15 fF of tank load in series with the gate
Xself_p     in_p      first_p   vss    sky130_fd_pr__res_high_po w=0.35 l=30                                            $ about 29 kOhm, high-pass corner near 100 MHz
Xfirst_pp   first_p   in_p      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ small gate on the tank, 2:1 for a mid-rail trip point
Xfirst_np   first_p   in_p      foot_p vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ small gate on the tank
Xfoot_p     foot_p    en        vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 4x the inverter so it adds little resistance
Xpark_p     first_p   en        vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ switch only, parks the chain in standby
Xsecond_pp  second_p  first_p   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ fan-out 3, into the last stage
Xsecond_np  second_p  first_p   vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ fan-out 3, into the last stage
Xthird_pp   clkb      second_p  vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5x for the ring's doubled gates and 4 fF track
Xthird_np   clkb      second_p  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1.5x for the ring's doubled gates and 4 fF track

* ---------------------------------------------------------------- tank_n to clk
Xcouple_n   tank_n    in_n      sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                        $ twin of Xcouple_p
Xself_n     in_n      first_n   vss    sky130_fd_pr__res_high_po w=0.35 l=30                                            $ twin of Xself_p
Xfirst_pn   first_n   in_n      vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ twin of Xfirst_pp
Xfirst_nn   first_n   in_n      foot_n vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ twin of Xfirst_np
Xfoot_n     foot_n    en        vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ twin of Xfoot_p
Xpark_n     first_n   en        vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ switch only
Xsecond_pn  second_n  first_n   vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ twin of Xsecond_pp
Xsecond_nn  second_n  first_n   vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ twin of Xsecond_np
Xthird_pn   clk       second_n  vdd    vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twin of Xthird_pp
Xthird_nn   clk       second_n  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ twin of Xthird_np

.ends vcobuf
