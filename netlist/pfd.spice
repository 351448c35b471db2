* ----------------------------------------------------------------------------
* pfd.spice : tristate PFD with reset delay and lock sense
* ----------------------------------------------------------------------------

.subckt pfd ref fb rst up upb dn dnb early late vdd vss

* ----------------------------------------- reference flip-flop
Xref_pre_p1 ref_stack ref      vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ precharge, series pair keeps rst free of contention
Xref_pre_p2 ref_pre  reset    ref_stack vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ precharge, series pair keeps rst free of contention
Xref_pre_n  ref_pre  reset    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ clears precharge node in one gate delay
Xref_set_p  ref_set_b ref_pre  vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ restores set node fast at reset, about 30 fF
Xref_set_n1 ref_set_b ref      ref_foot vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ stacked pull-down fires on the clock edge
Xref_set_n2 ref_foot ref_pre  vss      vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38     $ stacked pull-down fires on the clock edge
* Weak keeper holds the set node while the clock is low and nothing drives it.
Xref_keep_p ref_set_b ref_setd vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak, long channel, loses to every driver
Xref_keep_n ref_set_b ref_setd vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak, long channel, loses to every driver
Cwref_set ref_set_b vss 3f $ wire, estimate

* ------------------------------------------------- ref outputs
Xref_pass_n ref_pass vdd      ref_set_b vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ always-on pass gate matches one inverter delay
Xref_pass_p ref_pass vss      ref_set_b vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ always-on pass gate matches one inverter delay
Xref_out_p  up       ref_pass vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives a pump switch gate, about 25 fF
Xref_out_n  up       ref_pass vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ drives a pump switch gate, about 25 fF
Xref_inv_p  ref_setd ref_set_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ small first stage of the complement
Xref_inv_n  ref_setd ref_set_b vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ small first stage of the complement
Xref_outb_p upb      ref_setd vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives a pump switch gate, about 25 fF
Xref_outb_n upb      ref_setd vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ drives a pump switch gate, about 25 fF

* ------------------------------------------ feedback flip-flop
Xfb_pre_p1  fb_stack fb       vdd      vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ precharge, series pair keeps rst free of contention
Xfb_pre_p2  fb_pre   reset    fb_stack vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ precharge, series pair keeps rst free of contention
Xfb_pre_n   fb_pre   reset    vss      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ clears precharge node in one gate delay
Xfb_set_p   fb_set_b fb_pre   vdd      vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ restores set node fast at reset, about 30 fF
Xfb_set_n1  fb_set_b fb       fb_foot  vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38     $ stacked pull-down fires on the clock edge
Xfb_set_n2  fb_foot  fb_pre   vss      vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38     $ stacked pull-down fires on the clock edge
* Weak keeper holds the set node while the clock is low and nothing drives it.
Xfb_keep_p  fb_set_b fb_setd  vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, long channel, loses to every driver
Xfb_keep_n  fb_set_b fb_setd  vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, long channel, loses to every driver
Cwfb_set fb_set_b vss 3f $ wire, estimate

* -------------------------------------------------- fb outputs
Xfb_pass_n  fb_pass  vdd      fb_set_b vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ always-on pass gate matches one inverter delay
Xfb_pass_p  fb_pass  vss      fb_set_b vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ always-on pass gate matches one inverter delay
Xfb_out_p   dn       fb_pass  vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives a pump switch gate, about 25 fF
Xfb_out_n   dn       fb_pass  vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ drives a pump switch gate, about 25 fF
Xfb_inv_p   fb_setd  fb_set_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ small first stage of the complement
Xfb_inv_n   fb_setd  fb_set_b vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ small first stage of the complement
Xfb_outb_p  dnb      fb_setd  vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ drives a pump switch gate, about 25 fF
Xfb_outb_n  dnb      fb_setd  vss      vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ drives a pump switch gate, about 25 fF

* -------------------------------------------------- reset path
Xhold_inv_p rst_b    rst      vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, rst is slow
Xhold_inv_n rst_b    rst      vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, rst is slow
* One complex gate makes reset = (up and dn) or rst from the set nodes, to keep the loop short.
Xboth_p1    both_s   ref_set_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ series pull-up sets the pulse's first edge
Xboth_p2    reset_fast fb_set_b both_s   vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ series pull-up sets the pulse's first edge
Xhold_p     reset_fast rst_b    vdd      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ hold path, not timed
Xboth_n1    reset_fast ref_set_b hold_s   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ either set node high releases reset
Xboth_n2    reset_fast fb_set_b hold_s   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ either set node high releases reset
Xhold_n     hold_s   rst_b    vss      vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ in series with the release pair
* Poly resistor and MIM cap add a delay that moves less over corners than gate delay does.
Xdelay_r   reset_fast reset vss sky130_fd_pr__res_high_po w=0.35 l=2.6 $ about 3.3 kOhm
Xdelay_c   reset vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ about 2 fF beside the flip-flops' gates
Cwreset    reset vss 4f $ wire, estimate

* late is fb not yet high at ref plus the window, early is ref not yet high
* at fb plus the window. The clock side delays by a poly resistor into a gate
* capacitance through two inverters, and the sampled input passes four
* inverters. The kit's poly resistors and MIM capacitors are both high at ss
* and low at ff, and high_po's temperature coefficient is positive, so an RC
* of the two moves to 1.37 and 0.72 times its tt value (the devices alone,
* kit models at ss and ff). A gate capacitance moves about 2% against the
* resistor, and the two spare inverters take back at ss about what the RC
* adds, so the window is 136, 132 and 124 ps at tt, ss and ff on both sides
* (pfd bench, schematic, 2026-12-24).

* -------------------------------------------------- late sense
Xlate_dly1_p   late_dly_in    ref            vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the RC node, edge not timed
Xlate_dly1_n   late_dly_in    ref            vss        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, so the resistor sets the edge
Xsense_late_r late_dly_in late_dly_rc vss sky130_fd_pr__res_high_po w=0.35 l=4.1 $ about 5.0 kOhm, with the capacitor sets the window
Xsense_late_c  vss            late_dly_rc    vss        vss  sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate capacitance, about 23 fF, drops slightly at ss
Cwlate_rc late_dly_rc vss 1f $ wire, estimate
Xlate_dly2_p   late_clk       late_dly_rc    vdd        vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switches near mid-supply, clocks the flip-flop
Xlate_dly2_n   late_clk       late_dly_rc    vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ switches near mid-supply, clocks the flip-flop
Cwlate_clk late_clk vss 2f $ wire, estimate
Xlate_data1_p  late_data1     fb             vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xlate_data1_n  late_data1     fb             vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xlate_data2_p  late_data2     late_data1     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xlate_data2_n  late_data2     late_data1     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xlate_data3_p  late_data3     late_data2     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xlate_data3_n  late_data3     late_data2     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xlate_data4_p  late_data      late_data3     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xlate_data4_n  late_data      late_data3     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Cwlate_data late_data vss 1f $ wire, estimate
Xlate_a_p1     late_a_m       late_data      vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data stage, minimum plus
Xlate_a_p2     late_s1        late_clk       late_a_m   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ data stage, minimum plus
Xlate_a_n      late_s1        late_data      vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xlate_b_p      late_s2        late_clk       vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge stage
Xlate_b_n1     late_s2        late_s1        late_b_m   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ evaluate stack
Xlate_b_n2     late_b_m       late_clk       vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ evaluate stack
Xlate_c_p      late_s3        late_s2        vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
Xlate_c_n1     late_s3        late_clk       late_c_m   vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ output stack
Xlate_c_n2     late_c_m       late_s2        vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ output stack
Xlate_q1_p     late_q         late_s3        vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, flag is read once a cycle
Xlate_q1_n     late_q         late_s3        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, flag is read once a cycle
Xlate_keep_p   late_s3        late_q         vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak keeper, flag holds while the other clock stops
Xlate_keep_n   late_s3        late_q         vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ weak keeper, flag holds while the other clock stops
Xlate_q2_p     late           late_q         vdd        vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ drives the logic input
Xlate_q2_n     late           late_q         vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ drives the logic input

* ------------------------------------------------- early sense
Xearly_dly1_p  early_dly_in   fb             vdd        vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the RC node, edge not timed
Xearly_dly1_n  early_dly_in   fb             vss        vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, so the resistor sets the edge
Xsense_early_r early_dly_in early_dly_rc vss sky130_fd_pr__res_high_po w=0.35 l=4.1 $ about 5.0 kOhm, with the capacitor sets the window
Xsense_early_c vss            early_dly_rc   vss        vss  sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate capacitance, about 23 fF, drops slightly at ss
Cwearly_rc early_dly_rc vss 1f $ wire, estimate
Xearly_dly2_p  early_clk      early_dly_rc   vdd        vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switches near mid-supply, clocks the flip-flop
Xearly_dly2_n  early_clk      early_dly_rc   vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ switches near mid-supply, clocks the flip-flop
Cwearly_clk early_clk vss 2f $ wire, estimate
Xearly_data1_p early_data1    ref            vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xearly_data1_n early_data1    ref            vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xearly_data2_p early_data2    early_data1    vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xearly_data2_n early_data2    early_data1    vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xearly_data3_p early_data3    early_data2    vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xearly_data3_n early_data3    early_data2    vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Xearly_data4_p early_data     early_data3    vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum plus, one of four gate delays
Xearly_data4_n early_data     early_data3    vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one of four gate delays
Cwearly_data early_data vss 1f $ wire, estimate
Xearly_a_p1    early_a_m      early_data     vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data stage, minimum plus
Xearly_a_p2    early_s1       early_clk      early_a_m  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data stage, minimum plus
Xearly_a_n     early_s1       early_data     vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xearly_b_p     early_s2       early_clk      vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge stage
Xearly_b_n1    early_s2       early_s1       early_b_m  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ evaluate stack
Xearly_b_n2    early_b_m      early_clk      vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ evaluate stack
Xearly_c_p     early_s3       early_s2       vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output stage
Xearly_c_n1    early_s3       early_clk      early_c_m  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ output stack
Xearly_c_n2    early_c_m      early_s2       vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78    $ output stack
Xearly_q1_p    early_q        early_s3       vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, flag is read once a cycle
Xearly_q1_n    early_q        early_s3       vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, flag is read once a cycle
Xearly_keep_p  early_s3       early_q        vdd        vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper, flag holds while the other clock stops
Xearly_keep_n  early_s3       early_q        vss        vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper, flag holds while the other clock stops
Xearly_q2_p    early          early_q        vdd        vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98     $ drives the logic input
Xearly_q2_n    early          early_q        vss        vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78     $ drives the logic input

.ends pfd
