* ----------------------------------------------------------------------------
* cp.spice : current-steering charge pump with replica amplifier
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb ibias vctrl preset en vdd vss

* ------------------------------------------------------ enable
Xenable_inv_p en_b     en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
Xenable_inv_n en_b     en       vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
Xenable_pass bias_p   en       ibias    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ passes 40 uA with a small drop
Xenable_offp bias_p   en       vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the pmos mirror off
Xenable_offn bias_n   en_b     vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the nmos mirror off

* ------------------------------------------------- pmos mirror
* Unit device carries 10 uA, so every ratio below is a count of units.
Xmirror_p_diode bias_p   bias_p   vdd      vdd  sky130_fd_pr__pfet_01v8 w=15 l=1.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=4 $ 4 units take the 40 uA input, Vdsat about 0.2 V
Xmirror_p_copy bias_n   bias_p   vdd      vdd  sky130_fd_pr__pfet_01v8 w=15 l=1.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=4 $ 4 units feed the nmos mirror
Xsource_up  up_tail  bias_p   vdd      vdd  sky130_fd_pr__pfet_01v8 w=15 l=1.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=48  $ 48 units give 480 uA, long channel for output resistance
Xamp_p_tail amp_p_src bias_p   vdd      vdd  sky130_fd_pr__pfet_01v8 w=15 l=1.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=2  $ 2 units, 20 uA tail of the pmos pair

* ------------------------------------------------- nmos mirror
Xmirror_n_diode bias_n   bias_n   vss      vss  sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 4 units take 40 uA, Vdsat about 0.18 V
Xsink_dn    dn_tail  bias_n   vss      vss  sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=48   $ 48 units sink 480 uA
Xamp_n_tail amp_n_src bias_n   vss      vss  sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2   $ 2 units, 20 uA tail of the nmos pair

* ------------------------------------------- steering switches
Xswitch_up  vctrl    upb      up_tail  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58      $ about 60 mV drop at 480 uA, keeps headroom at 1.35 V
Xswitch_up_dump dump     up       up_tail  vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twin of switch_up so the tail sees the same drop
Xswitch_dn  vctrl    dn       dn_tail  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ about 60 mV drop at 480 uA, keeps headroom at 0.35 V
Xswitch_dn_dump dump     dnb      dn_tail  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twin of switch_dn so the tail sees the same drop

* ------------------------------------------- replica amplifier
* Unity-gain follower from vctrl to the dump node. An nmos pair and a pmos pair feed the
* same output, so one of them works at each end of the 0.35 to 1.35 V range.
Xamp_n_in   amp_n_diode vctrl    amp_n_src vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair reaches down to about 0.55 V
Xamp_n_fb   dump     dump     amp_n_src vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ lvt pair reaches down to about 0.55 V
Xamp_n_load_d amp_n_diode amp_n_diode vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ long mirror load for gain
Xamp_n_load dump     amp_n_diode vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ long mirror load for gain
Xamp_p_in   amp_p_diode vctrl    amp_p_src vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair reaches up to about 1.0 V
Xamp_p_fb   dump     dump     amp_p_src vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt pair reaches up to about 1.0 V
Xamp_p_load_d amp_p_diode amp_p_diode vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long mirror load for gain
Xamp_p_load dump     amp_p_diode vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ long mirror load for gain
* The dump capacitor absorbs each steered pulse, so the amplifier only has to follow slowly.
Xdump_c    dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, dominant pole of the follower

* ------------------------------------------------------ preset
Xpreset_inv_p preset_b preset   vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
Xpreset_inv_n preset_b preset   vss      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
* Divider draws about 90 uA and only while preset is high.
Xdivider_top divider_t preset_b vdd      vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ switch, small next to 10 kOhm
Xdivider_rt divider_t divider_mid vss sky130_fd_pr__res_high_po w=1 l=31.1 $ 10.5 kOhm, mid about 0.85 V
Xdivider_rb divider_mid divider_b vss sky130_fd_pr__res_high_po w=1 l=28 $ 9.5 kOhm, mid about 0.85 V
Xdivider_bot divider_b preset   vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ switch, small next to 9.5 kOhm
Xpreset_n   vctrl    preset   divider_mid vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ transmission gate, small next to 5 kOhm
Xpreset_p   vctrl    preset_b divider_mid vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ transmission gate, small next to 5 kOhm
Cwvctrl    vctrl vss 10f $ wire, estimate

.ends cp
