* ----------------------------------------------------------------------------
* cp.spice : current-steering charge pump with replica amplifier
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb ibias vctrl preset tap en vdd vss

* ---------------------------------------------------------------- enable
Xen_inv_p        en_b        en          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xen_inv_n        en_b        en          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xen_pass         bias_p      en          ibias       vss   sky130_fd_pr__nfet_01v8      w=4 l=0.15             ad=1.16 as=1.16 pd=8.58 ps=8.58  $ passes 160 uA with a small drop
Xen_park_p       bias_p      en          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the pmos mirror off
Xen_park_n       bias_n      en_b        vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the nmos mirror off
Xen_park_x       amp_x       en_b        vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output device off

* ---------------------------------------------------------------- pmos mirror
* One unit carries 10 uA, so every count below is a current in tens of uA.
Xmirror_p        bias_p      bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=16 mult=16 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 16 units take the 160 uA input
Xmirror_p_copy   bias_n      bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=4 mult=4  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 4 units feed the nmos mirror
* The source and sink are drawn as fingers that share their diffusions, so
* their junction areas are half of a lone unit's, which keeps the tail
* capacitance and the charge it trades at each switching small.
Xsource_up       up_tail     bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=88 mult=88 ad=2.175 as=2.175 pd=15.29 ps=15.29  $ 880 uA, sets Icp*R with the 4.65 kOhm filter resistor, wide for headroom at 1.35 V
Xamp_p_tail      amp_ps      bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=4 mult=4  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 40 uA tail, the pmos pair works alone below 0.6 V
Xamp_out_p       dump        bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=27 mult=27 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 270 uA class-A pull-up, sets the output pole
Xmatch_p_tail    match_ps    bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6             ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 10 uA tail of the pmos pair
Xreplica_up      replica_p   bias_p      vdd         vdd   sky130_fd_pr__pfet_01v8      w=15 l=1.6 m=4 mult=4  ad=2.175 as=2.175 pd=15.29 ps=15.29  $ 4 of the 88 units of Xsource_up

* ---------------------------------------------------------------- nmos mirror
Xmirror_n        bias_n      bias_n      vss         vss   sky130_fd_pr__nfet_01v8      w=6 l=1.6 m=4 mult=4   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 4 units take 40 uA
Xsink_dn         dn_tail     bias_n      vss         vss   sky130_fd_pr__nfet_01v8      w=6 l=1.6 m=88 mult=88 ad=0.87 as=0.87 pd=6.29 ps=6.29  $ 880 uA
Xamp_n_tail      amp_ns      bias_n      vss         vss   sky130_fd_pr__nfet_01v8      w=6 l=1.6 m=2 mult=2   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 20 uA tail of the nmos pair
Xmatch_n_tail    match_ns    bias_n      vss         vss   sky130_fd_pr__nfet_01v8      w=6 l=1.6              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 10 uA tail of the nmos pair
Xreplica_dn      replica_n   bias_n      vss         vss   sky130_fd_pr__nfet_01v8      w=6 l=1.6 m=4 mult=4   ad=0.87 as=0.87 pd=6.29 ps=6.29  $ 4 of the 88 units of Xsink_dn

* ---------------------------------------------------------------- steering switches
Xswitch_up       vctrl       upb         up_tail     vdd   sky130_fd_pr__pfet_01v8      w=29.36 l=0.15 nf=8    ad=4.79 as=4.79 pd=35.64 ps=35.64  $ 60 mV drop at 880 uA
Xswitch_up_dump  dump        up          up_tail     vdd   sky130_fd_pr__pfet_01v8      w=29.36 l=0.15 nf=8    ad=4.79 as=4.79 pd=35.64 ps=35.64  $ twin of Xswitch_up
Xswitch_dn       vctrl       dn          dn_tail     vss   sky130_fd_pr__nfet_01v8      w=14.68 l=0.15 nf=4    ad=2.66 as=2.66 pd=19.8 ps=19.8  $ 60 mV drop at 880 uA
Xswitch_dn_dump  dump        dnb         dn_tail     vss   sky130_fd_pr__nfet_01v8      w=14.68 l=0.15 nf=4    ad=2.66 as=2.66 pd=19.8 ps=19.8  $ twin of Xswitch_dn

* Half-size dummies, shorted and driven in antiphase, take back the channel
* charge that each switch gives vctrl or dump at its edges. That charge
* changes sign across the range, so it would move the static phase there.
Xdummy_up        vctrl       up          vctrl       vdd   sky130_fd_pr__pfet_01v8      w=14.68 l=0.15 nf=4    ad=2.66 as=2.66 pd=19.8 ps=19.8  $ half of Xswitch_up
Xdummy_up_dump   dump        upb         dump        vdd   sky130_fd_pr__pfet_01v8      w=14.68 l=0.15 nf=4    ad=2.66 as=2.66 pd=19.8 ps=19.8  $ half of Xswitch_up_dump, evens the load on up and upb
Xdummy_dn        vctrl       dnb         vctrl       vss   sky130_fd_pr__nfet_01v8      w=7.34 l=0.15 nf=2     ad=1.6 as=1.6 pd=11.88 ps=11.88  $ half of Xswitch_dn
Xdummy_dn_dump   dump        dn          dump        vss   sky130_fd_pr__nfet_01v8      w=7.34 l=0.15 nf=2     ad=1.6 as=1.6 pd=11.88 ps=11.88  $ half of Xswitch_dn_dump, evens the load on dn and dnb

* ---------------------------------------------------------------- replica amplifier
* Two-stage follower from vctrl to dump. The nmos pair covers the top of the
* range and the pmos pair the bottom, and mirrors sum both into amp_x.

* input pairs
Xamp_n_in        amp_na      vctrl       amp_ns      vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low vt, works up from about 0.6 V
Xamp_n_fb        amp_nb      dump        amp_ns      vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xamp_n_in
Xamp_p_in        amp_pa      vctrl       amp_ps      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low vt, works down to 0.35 V
Xamp_p_fb        amp_pb      dump        amp_ps      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twin of Xamp_p_in

* nmos pair loads and their copies
Xamp_na_load     amp_na      amp_na      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ low vt keeps the nmos pair saturated at 1.35 V
Xamp_nb_load     amp_nb      amp_nb      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twin of Xamp_na_load
Xamp_na_copy     amp_nx      amp_na      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ turned into a pull-down by Xamp_nx
Xamp_nb_copy     amp_x       amp_nb      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-up of amp_x
Xamp_nx          amp_nx      amp_nx      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the turned copy
Xamp_nx_copy     amp_x       amp_nx      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-down of amp_x

* pmos pair loads and their copies
Xamp_pa_load     amp_pa      amp_pa      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps the pmos pair saturated at 0.35 V
Xamp_pb_load     amp_pb      amp_pb      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xamp_pa_load
Xamp_pa_copy     amp_px      amp_pa      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turned into a pull-up by Xamp_px
Xamp_pb_copy     amp_x       amp_pb      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-down of amp_x
Xamp_px          amp_px      amp_px      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ diode of the turned copy
Xamp_px_copy     amp_x       amp_px      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=6 l=1.5              ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-up of amp_x

* output stage and compensation
Xamp_out_n       dump        amp_x       vss         vss   sky130_fd_pr__nfet_01v8      w=29.4 l=0.5 nf=2      ad=6.39 as=6.39 pd=44.97 ps=44.97  $ stays saturated with dump at 0.35 V, scaled with Xamp_out_p
Xamp_zero        amp_x       amp_rc      vss         sky130_fd_pr__res_high_po          w=2 l=2                $ 525 Ohm, near 1/gm of Xamp_out_n
Xamp_comp        amp_rc      dump                    sky130_fd_pr__cap_mim_m3_1         w=27 l=27              $ 1.5 pF Miller capacitor, slows the follower to suit the larger Xdump_c
Xdump_c          dump        vss                     sky130_fd_pr__cap_mim_m3_1         w=42 l=42              $ 3.5 pF, takes each steered edge with a few mV at 880 uA

* ---------------------------------------------------------------- current matching
* The replica branch sits at vctrl like the output, and the amplifier steers
* bias_n until the replica's middle node matches vctrl, so the sink equals
* the source at every vctrl.
Xreplica_sw_p    replica     vss         replica_p   vdd   sky130_fd_pr__pfet_01v8      w=1.33 l=0.15          ad=0.3857 as=0.3857 pd=3.24 ps=3.24  $ 4/88 of Xswitch_up, so its drop is the output's, always on
Xreplica_sw_n    replica     vdd         replica_n   vss   sky130_fd_pr__nfet_01v8      w=0.67 l=0.15          ad=0.1943 as=0.1943 pd=1.92 ps=1.92  $ 4/88 of Xswitch_dn, so its drop is the output's, always on
Xreplica_c       replica     vss                     sky130_fd_pr__cap_mim_m3_1         w=63 l=63              $ 8 pF, dominant pole of the matching loop

* The amplifier sees vctrl through a 0.2 us low-pass, so the reference ripple
* on vctrl does not reach bias_n and the sink.
Xmatch_rin       vctrl       match_in    vss         sky130_fd_pr__res_high_po          w=0.35 l=105           $ 100 kOhm
Xmatch_cin       match_in    vss                     sky130_fd_pr__cap_mim_m3_1         w=31 l=31              $ 2 pF

* While the pump is off, both slow nodes are held at vctrl, so the loop
* starts balanced and the sink reaches its current with the source.
Xhold_rep_n      replica     en_b        vctrl       vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
Xhold_rep_p      replica     en          vctrl       vdd   sky130_fd_pr__pfet_01v8      w=2 l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch only
Xhold_in_n       match_in    en_b        vctrl       vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
Xhold_in_p       match_in    en          vctrl       vdd   sky130_fd_pr__pfet_01v8      w=2 l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch only

* input pairs
Xmatch_n_in      match_na    match_in    match_ns    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xamp_n_in
Xmatch_n_fb      match_nb    replica     match_ns    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmatch_n_in
Xmatch_p_in      match_pa    match_in    match_ps    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as Xamp_p_in
Xmatch_p_fb      match_pb    replica     match_ps    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twin of Xmatch_p_in

* loads, and copies summed into bias_n
Xmatch_na_load   match_na    match_na    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xamp_na_load
Xmatch_nb_load   match_nb    match_nb    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmatch_na_load
Xmatch_na_copy   match_nx    match_na    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turned into a pull-down by Xmatch_nx
Xmatch_nb_copy   bias_n      match_nb    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pushes into bias_n
Xmatch_nx        match_nx    match_nx    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the turned copy
Xmatch_nx_copy   bias_n      match_nx    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pulls from bias_n
Xmatch_pa_load   match_pa    match_pa    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as Xamp_pa_load
Xmatch_pb_load   match_pb    match_pb    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmatch_pa_load
Xmatch_pa_copy   match_px    match_pa    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turned into a pull-up by Xmatch_px
Xmatch_pb_copy   bias_n      match_pb    vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pulls from bias_n
Xmatch_px        match_px    match_px    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the turned copy
Xmatch_px_copy   bias_n      match_px    vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pushes into bias_n

* ---------------------------------------------------------------- preset
Xpreset_inv_p    preset_b    preset      vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xpreset_inv_n    preset_b    preset      vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xpreset_n        vctrl       preset      tap         vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with Xpreset_p, a few kOhm, small next to the tap
Xpreset_p        vctrl       preset_b    tap         vdd   sky130_fd_pr__pfet_01v8      w=4 l=0.15             ad=1.16 as=1.16 pd=8.58 ps=8.58  $ with Xpreset_n, a few kOhm, small next to the tap

Cw_vctrl       vctrl       vss         15f  $ wire, estimate
Cw_dump        dump        vss         8f   $ wire, estimate

.ends cp
