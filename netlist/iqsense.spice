* ----------------------------------------------------------------------------
* iqsense.spice : XOR and XNOR phase sensor with chopped comparator
* ----------------------------------------------------------------------------
.subckt iqcomp inp inm chop strobe cmp vdd vss

* ---------------------------------------------------------------- chop
xchopbp chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ static control input
xchopbn chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control input

* straight when chop is low
xsw1n inp    chopb plus  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw1p inp    chop  plus  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw2n inm    chopb minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw2p inm    chop  minus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike

* swapped when chop is high
xsw3n inp    chop  minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw3p inp    chopb minus vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw4n inm    chop  plus  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike
xsw4p inm    chopb plus  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ transmission gate at mid-rail, all four alike

* ---------------------------------------------------------------- comparator
* StrongARM latch, evaluates while strobe is high
xtail   tail   strobe vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ fast regeneration
xinp    node_p plus   tail  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ l=0.5 and 2 um^2 for offset under 10 mV
xinm    node_m minus  tail  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ twin of xinp
xlatnp  out_m  out_p  node_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ cross-coupled pair
xlatnm  out_p  out_m  node_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ twin of xlatnp
xlatpp  out_m  out_p  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ cross-coupled pair
xlatpm  out_p  out_m  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ twin of xlatpp

* precharge
xpreop  out_p  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset only
xpreom  out_m  strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset only
xprenp  node_p strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset only, clears memory of the last decision
xprenm  node_m strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset only, clears memory of the last decision

* ---------------------------------------------------------------- decision buffers
* Two matched inverters on each output isolate out_p and out_m from the
* latch. Without them the latch loads the two outputs unequally by the state
* it holds, and the next decision leans towards the last one by up to 5 mV.
xbuf1pp mid_p  out_p  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, equal small load on out_p
xbuf1pn mid_p  out_p  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, equal small load on out_p
xbuf2pp last_p mid_p  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ second stage hides the latch state
xbuf2pn last_p mid_p  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ second stage hides the latch state
xbuf1mp mid_m  out_m  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of xbuf1pp
xbuf1mn mid_m  out_m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twin of xbuf1pn
xbuf2mp last_m mid_m  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twin of xbuf2pp
xbuf2mn last_m mid_m  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ twin of xbuf2pn

* ---------------------------------------------------------------- output latch
* NAND set-reset latch holds the decision while the comparator resets
xnand1pa hold_p last_m vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, slow decision is fine
xnand1pb hold_p hold_m vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, slow decision is fine
xnand1na hold_p last_m nand1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, slow decision is fine
xnand1nb nand1  hold_m vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, slow decision is fine
xnand2pa hold_m last_p vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the first gate
xnand2pb hold_m hold_p vdd      vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the first gate
xnand2na hold_m last_p nand2    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the first gate
xnand2nb nand2  hold_p vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twin of the first gate

* output buffer
xbufp  cmp   hold_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ drives the logic input
xbufn  cmp   hold_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ drives the logic input
xbufdp dummy hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ balances the latch load
xbufdn dummy hold_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ balances the latch load
.ends iqcomp

.subckt iqsense i q ib qb chop strobe cmp ibias vdd vss

* ---------------------------------------------------------------- bias
* The comparator needs no bias current. The diode keeps the port's interface.
xbiasdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA at moderate overdrive

* ---------------------------------------------------------------- xor
* Every phase drives one upper and one lower nfet across the two gates.
xxorpa  xor_p1  i   vdd    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ twice the nfet for mobility
xxorpb  xor_p1  q   vdd    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ twin of xxorpa
xxorpc  xor     ib  xor_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ twin of xxorpa
xxorpd  xor     qb  xor_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ twin of xxorpa
xxorna  xor     i   xor_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ stack resistance well under the filter's
xxornb  xor_n1  q   vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ twin of xxorna
xxornc  xor     ib  xor_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ twin of xxorna
xxornd  xor_n2  qb  vss    vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ twin of xxorna

* ---------------------------------------------------------------- xnor
xxnorpa xnor_p1 ib  vdd     vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ twin of xxorpa
xxnorpb xnor_p1 q   vdd     vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ twin of xxorpa
xxnorpc xnor    i   xnor_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ twin of xxorpa
xxnorpd xnor    qb  xnor_p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ twin of xxorpa
xxnorna xnor    qb  xnor_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ twin of xxorna
xxnornb xnor_n1 i   vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ twin of xxorna
xxnornc xnor    q   xnor_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ twin of xxorna
xxnornd xnor_n2 ib  vss     vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       $ twin of xxorna

* ---------------------------------------------------------------- low-pass
* xor path
xrxor1  xor     xor_f1 vss sky130_fd_pr__res_high_po w=1.41 l=25.5  $ 6 kOhm, with the gate's 3 kOhm about 30 ns
xcxor1  xor_f1  vss    sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8     $ 3.5 pF, seven times the second cap to keep the poles apart
xrxor2  xor_f1  xor_f  vss sky130_fd_pr__res_high_po w=1.41 l=128   $ 30 kOhm, 15 ns with 0.5 pF
xcxor2  xor_f   vss    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8     $ 0.5 pF, large against the comparator's kickback

* xnor path
xrxnor1 xnor    xnor_f1 vss sky130_fd_pr__res_high_po w=1.41 l=25.5 $ twin of xrxor1
xcxnor1 xnor_f1 vss     sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8    $ twin of xcxor1
xrxnor2 xnor_f1 xnor_f  vss sky130_fd_pr__res_high_po w=1.41 l=128  $ twin of xrxor2
xcxnor2 xnor_f  vss     sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8    $ twin of xcxor2

* ---------------------------------------------------------------- comparator
Xcomp   xor_f xnor_f chop strobe cmp vdd vss  iqcomp

Cwxor  xor  vss 5f   $ wire, estimate
Cwxnor xnor vss 5f   $ wire, estimate
.ends iqsense
