* ----------------------------------------------------------------------------
* bias.spice : beta multiplier and res_high_po V/R pump reference
* ----------------------------------------------------------------------------
.subckt bias en ibias_cp ibias_vco ibias_trim ibias_iq vdd vss

* ---------------------------------------------------------------- enable
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ static control line only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static control line only

* ---------------------------------------------------------------- beta multiplier
* mirror
xmp1 gatep gatep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA at about 0.25 V overdrive, long for output resistance
xmp2 gaten gatep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twin of xmp1

* core
xmn1 gaten gaten vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit reference device, every nfet mirror copies it
xmn2 gatep gaten degen vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ four units, K = 4
xrdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=32  $ about 8 kOhm sets 10 uA with K = 4

* start-up
xpullup1 pullmid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ two long devices in series, about 1 uA, loses to xdetect once running
xpullup2 sense enb pullmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the pair
xdetect sense gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, strong against the pull-up even at ss cold
xsenseoff sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds start-up off while disabled
xkick gatep sense gaten vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ a few uA kick, off once gaten rises

* disable
xpoff gatep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ switch only
xnoff gaten enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ switch only

* ---------------------------------------------------------------- mirrored outputs
xvco ibias_vco gaten vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ten units, 100 uA
xtrim ibias_trim gaten vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, 20 uA
xiq ibias_iq gaten vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ two units, 20 uA

* ---------------------------------------------------------------- reference voltage
* Half of vdd, so the pump current times the filter resistor moves only with vdd.
xdivsw divtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ about 1 kOhm on, 0.5% of the divider
xdivhigh divtop vref vss sky130_fd_pr__res_high_po w=0.35 l=100   $ twin of xdivlow, about 100 kOhm for 9 uA
xdivlow vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100       $ twin of xdivhigh
xvrefcap vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ 200 fF filters supply steps seen by the amplifier

* ---------------------------------------------------------------- V/R amplifier
* Forces vref across five filter-type units, 45 kOhm for 20 uA.
xtail tail gaten vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ one unit, 10 uA tail
xinsense mirror replica tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ pair at low overdrive, l=1 for offset
xinref drive vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ twin of xinsense
xload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA load
xload2 drive mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ twin of xload1
xcomp drive vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                  $ 0.8 pF dominant pole
xdriveoff drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ switch only

* replica
xpass replica drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20 uA unit, long to match xcopy at other drain voltage
xrep1 replica rep1 vss sky130_fd_pr__res_high_po w=1.41 l=37     $ 9 kOhm unit, the filter resistor's width
xrep2 rep1 rep2 vss sky130_fd_pr__res_high_po w=1.41 l=37        $ 9 kOhm unit
xrep3 rep2 rep3 vss sky130_fd_pr__res_high_po w=1.41 l=37        $ 9 kOhm unit
xrep4 rep3 rep4 vss sky130_fd_pr__res_high_po w=1.41 l=37        $ 9 kOhm unit
xrep5 rep4 vss vss sky130_fd_pr__res_high_po w=1.41 l=37         $ 9 kOhm unit

* ---------------------------------------------------------------- pump output
xcopy cpmirror drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ two units of xpass, 40 uA
xcpdiode cpmirror cpmirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 uA at moderate overdrive
xcp ibias_cp cpmirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four of xcpdiode, 160 uA, keeps the pump's mirror ratio near 5 for its start
xcpoff cpmirror enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ switch only

.ends bias
