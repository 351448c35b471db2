* ----------------------------------------------------------------------------
* outbuf.spice : two-inverter output driver for 100 fF
* ----------------------------------------------------------------------------
.subckt outbuf a y vdd vss

* ---------------------------------------------------------------- first inverter
Xin1p  mid a vdd vdd  sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ twice the nfet's W/L
Xin1n  mid a vss vss  sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 m=2 mult=2 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ sets the output's rise, about 5 mV sigma

* ---------------------------------------------------------------- output inverter
Xout1p y mid vdd vdd  sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 60 ps edges into 100 fF
Xout1n y mid vss vss  sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ fanout about 2 from the first inverter

Cwmid  mid vss 1f     $ wire, estimate
.ends outbuf
