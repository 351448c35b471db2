* ----------------------------------------------------------------------------
* outbuf.spice : two-inverter output driver for 100 fF
* ----------------------------------------------------------------------------
.subckt outbuf a y vdd vss

* ---------------------------------------------------------------- first inverter
Xin1p  mid a vdd vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ small input load on the skew block
Xin1n  mid a vss vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rise and fall matched with the pfet

* ---------------------------------------------------------------- output inverter
Xout1p y mid vdd vdd  sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 ps edges into 100 fF
Xout1n y mid vss vss  sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout about 4 from the first inverter

Cwmid  mid vss 1f     $ wire, estimate
.ends outbuf
