* ----------------------------------------------------------------------------
* vkeep.spice : preset DAC and vctrl monitor for standby
* ----------------------------------------------------------------------------

.subckt vkeep k0 k1 k2 k3 k4 preset mon_en vctrl tap above vdd vss

* ---------------------------------------------------------------- controls
Xk0_inv_p        k0_b        k0          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xk0_inv_n        k0_b        k0          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xk1_inv_p        k1_b        k1          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xk1_inv_n        k1_b        k1          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xk2_inv_p        k2_b        k2          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xk2_inv_n        k2_b        k2          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xk3_inv_p        k3_b        k3          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xk3_inv_n        k3_b        k3          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xk4_inv_p        k4_b        k4          vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xk4_inv_n        k4_b        k4          vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control
Xmon_inv_p       mon_b       mon_en      vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static control
Xmon_inv_n       mon_b       mon_en      vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static control

* string on while preset or mon_en is high
Xon_nor_p1       on_mid      preset      vdd         vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR of preset and mon_en
Xon_nor_p2       string_on_b mon_en      on_mid      vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR of preset and mon_en
Xon_nor_n1       string_on_b preset      vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of preset and mon_en
Xon_nor_n2       string_on_b mon_en      vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR of preset and mon_en

* ---------------------------------------------------------------- resistor string
* 60 equal units of about 500 Ohm and three half units, each a pair of
* units in parallel. Taps t0 to t31 sit one unit apart, and the half unit
* under the top keeps tap 16 at the 16-tap string's middle tap (30/62 of
* the supply), where the bank search has its preset. One of the two half
* units at the ends is always shorted. With mon_en high the short moves
* from the top one to the bottom one, so every tap drops half a step and the
* monitor's decision rounds vctrl to the nearest kept tap.
Xstring_sw       top         string_on_b vdd         vdd   sky130_fd_pr__pfet_01v8      w=40 l=0.15            ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 50 Ohm, equal in both modes
Xshort_top       top         mon_en      upper       vdd   sky130_fd_pr__pfet_01v8      w=80 l=0.15 nf=4       ad=14.5 as=14.5 pd=101.45 ps=101.45  $ about 25 Ohm against the 250 Ohm half unit
Xhalf_top_a      top         upper       vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, shorted while mon_en is low
Xhalf_top_b      top         upper       vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, shorted while mon_en is low
Xhalf_bottom_a   t0          lower       vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, shorted while mon_en is high
Xhalf_bottom_b   t0          lower       vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, shorted while mon_en is high
Xhalf_upper_a    upper       a1          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, sets the middle code's tap
Xhalf_upper_b    upper       a1          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ half unit, sets the middle code's tap
Xunit01          a1          a2          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit02          a2          a3          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit03          a3          a4          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit04          a4          a5          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit05          a5          a6          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit06          a6          a7          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit07          a7          a8          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit08          a8          a9          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit09          a9          a10         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit10          a10         a11         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit11          a11         a12         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit12          a12         a13         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit13          a13         a14         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit14          a14         a15         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit15          a15         a16         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit16          a16         t31         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit17          t31         t30         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit18          t30         t29         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit19          t29         t28         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit20          t28         t27         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit21          t27         t26         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit22          t26         t25         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit23          t25         t24         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit24          t24         t23         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit25          t23         t22         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit26          t22         t21         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit27          t21         t20         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit28          t20         t19         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit29          t19         t18         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit30          t18         t17         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit31          t17         t16         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit32          t16         t15         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit33          t15         t14         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit34          t14         t13         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit35          t13         t12         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit36          t12         t11         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit37          t11         t10         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit38          t10         t9          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit39          t9          t8          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit40          t8          t7          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit41          t7          t6          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit42          t6          t5          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit43          t5          t4          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit44          t4          t3          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit45          t3          t2          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit46          t2          t1          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit47          t1          t0          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit48          lower       b1          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit49          b1          b2          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit50          b2          b3          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit51          b3          b4          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit52          b4          b5          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit53          b5          b6          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit54          b6          b7          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit55          b7          b8          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit56          b8          b9          vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit57          b9          b10         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit58          b10         b11         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit59          b11         b12         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xunit60          b12         vss         vss         sky130_fd_pr__res_high_po          w=5.73 l=7.5           $ unit, wide for matching
Xshort_bottom    t0          mon_en      lower       vss   sky130_fd_pr__nfet_01v8      w=80 l=0.15 nf=4       ad=14.5 as=14.5 pd=101.45 ps=101.45  $ about 15 Ohm against the 250 Ohm half unit

* ---------------------------------------------------------------- tap select
* Binary tree of transmission gates, k0 at the taps and k4 at the output.
Xsel0_0_lo_n     t0          k0_b        s0_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_0_lo_p     t0          k0          s0_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_0_hi_n     t1          k0          s0_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_0_hi_p     t1          k0_b        s0_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_1_lo_n     t2          k0_b        s0_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_1_lo_p     t2          k0          s0_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_1_hi_n     t3          k0          s0_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_1_hi_p     t3          k0_b        s0_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_2_lo_n     t4          k0_b        s0_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_2_lo_p     t4          k0          s0_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_2_hi_n     t5          k0          s0_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_2_hi_p     t5          k0_b        s0_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_3_lo_n     t6          k0_b        s0_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_3_lo_p     t6          k0          s0_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_3_hi_n     t7          k0          s0_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_3_hi_p     t7          k0_b        s0_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_4_lo_n     t8          k0_b        s0_4        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_4_lo_p     t8          k0          s0_4        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_4_hi_n     t9          k0          s0_4        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_4_hi_p     t9          k0_b        s0_4        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_5_lo_n     t10         k0_b        s0_5        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_5_lo_p     t10         k0          s0_5        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_5_hi_n     t11         k0          s0_5        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_5_hi_p     t11         k0_b        s0_5        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_6_lo_n     t12         k0_b        s0_6        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_6_lo_p     t12         k0          s0_6        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_6_hi_n     t13         k0          s0_6        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_6_hi_p     t13         k0_b        s0_6        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_7_lo_n     t14         k0_b        s0_7        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_7_lo_p     t14         k0          s0_7        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_7_hi_n     t15         k0          s0_7        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_7_hi_p     t15         k0_b        s0_7        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_8_lo_n     t16         k0_b        s0_8        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_8_lo_p     t16         k0          s0_8        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_8_hi_n     t17         k0          s0_8        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_8_hi_p     t17         k0_b        s0_8        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_9_lo_n     t18         k0_b        s0_9        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_9_lo_p     t18         k0          s0_9        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_9_hi_n     t19         k0          s0_9        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_9_hi_p     t19         k0_b        s0_9        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_10_lo_n    t20         k0_b        s0_10       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_10_lo_p    t20         k0          s0_10       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_10_hi_n    t21         k0          s0_10       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_10_hi_p    t21         k0_b        s0_10       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_11_lo_n    t22         k0_b        s0_11       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_11_lo_p    t22         k0          s0_11       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_11_hi_n    t23         k0          s0_11       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_11_hi_p    t23         k0_b        s0_11       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_12_lo_n    t24         k0_b        s0_12       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_12_lo_p    t24         k0          s0_12       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_12_hi_n    t25         k0          s0_12       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_12_hi_p    t25         k0_b        s0_12       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_13_lo_n    t26         k0_b        s0_13       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_13_lo_p    t26         k0          s0_13       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_13_hi_n    t27         k0          s0_13       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_13_hi_p    t27         k0_b        s0_13       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_14_lo_n    t28         k0_b        s0_14       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_14_lo_p    t28         k0          s0_14       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_14_hi_n    t29         k0          s0_14       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_14_hi_p    t29         k0_b        s0_14       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel0_15_lo_n    t30         k0_b        s0_15       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k0 is low
Xsel0_15_lo_p    t30         k0          s0_15       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k0 is low
Xsel0_15_hi_n    t31         k0          s0_15       vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k0 is high
Xsel0_15_hi_p    t31         k0_b        s0_15       vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k0 is high
Xsel1_0_lo_n     s0_0        k1_b        s1_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_0_lo_p     s0_0        k1          s1_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_0_hi_n     s0_1        k1          s1_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_0_hi_p     s0_1        k1_b        s1_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_1_lo_n     s0_2        k1_b        s1_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_1_lo_p     s0_2        k1          s1_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_1_hi_n     s0_3        k1          s1_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_1_hi_p     s0_3        k1_b        s1_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_2_lo_n     s0_4        k1_b        s1_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_2_lo_p     s0_4        k1          s1_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_2_hi_n     s0_5        k1          s1_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_2_hi_p     s0_5        k1_b        s1_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_3_lo_n     s0_6        k1_b        s1_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_3_lo_p     s0_6        k1          s1_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_3_hi_n     s0_7        k1          s1_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_3_hi_p     s0_7        k1_b        s1_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_4_lo_n     s0_8        k1_b        s1_4        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_4_lo_p     s0_8        k1          s1_4        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_4_hi_n     s0_9        k1          s1_4        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_4_hi_p     s0_9        k1_b        s1_4        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_5_lo_n     s0_10       k1_b        s1_5        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_5_lo_p     s0_10       k1          s1_5        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_5_hi_n     s0_11       k1          s1_5        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_5_hi_p     s0_11       k1_b        s1_5        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_6_lo_n     s0_12       k1_b        s1_6        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_6_lo_p     s0_12       k1          s1_6        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_6_hi_n     s0_13       k1          s1_6        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_6_hi_p     s0_13       k1_b        s1_6        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel1_7_lo_n     s0_14       k1_b        s1_7        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k1 is low
Xsel1_7_lo_p     s0_14       k1          s1_7        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k1 is low
Xsel1_7_hi_n     s0_15       k1          s1_7        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k1 is high
Xsel1_7_hi_p     s0_15       k1_b        s1_7        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k1 is high
Xsel2_0_lo_n     s1_0        k2_b        s2_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k2 is low
Xsel2_0_lo_p     s1_0        k2          s2_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k2 is low
Xsel2_0_hi_n     s1_1        k2          s2_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k2 is high
Xsel2_0_hi_p     s1_1        k2_b        s2_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k2 is high
Xsel2_1_lo_n     s1_2        k2_b        s2_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k2 is low
Xsel2_1_lo_p     s1_2        k2          s2_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k2 is low
Xsel2_1_hi_n     s1_3        k2          s2_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k2 is high
Xsel2_1_hi_p     s1_3        k2_b        s2_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k2 is high
Xsel2_2_lo_n     s1_4        k2_b        s2_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k2 is low
Xsel2_2_lo_p     s1_4        k2          s2_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k2 is low
Xsel2_2_hi_n     s1_5        k2          s2_2        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k2 is high
Xsel2_2_hi_p     s1_5        k2_b        s2_2        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k2 is high
Xsel2_3_lo_n     s1_6        k2_b        s2_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k2 is low
Xsel2_3_lo_p     s1_6        k2          s2_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k2 is low
Xsel2_3_hi_n     s1_7        k2          s2_3        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k2 is high
Xsel2_3_hi_p     s1_7        k2_b        s2_3        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k2 is high
Xsel3_0_lo_n     s2_0        k3_b        s3_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k3 is low
Xsel3_0_lo_p     s2_0        k3          s3_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k3 is low
Xsel3_0_hi_n     s2_1        k3          s3_0        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k3 is high
Xsel3_0_hi_p     s2_1        k3_b        s3_0        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k3 is high
Xsel3_1_lo_n     s2_2        k3_b        s3_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k3 is low
Xsel3_1_lo_p     s2_2        k3          s3_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k3 is low
Xsel3_1_hi_n     s2_3        k3          s3_1        vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k3 is high
Xsel3_1_hi_p     s2_3        k3_b        s3_1        vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k3 is high
Xsel4_0_lo_n     s3_0        k4_b        tap         vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the lower tap while k4 is low
Xsel4_0_lo_p     s3_0        k4          tap         vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the lower tap while k4 is low
Xsel4_0_hi_n     s3_1        k4          tap         vss   sky130_fd_pr__nfet_01v8      w=3 l=0.15             ad=0.87 as=0.87 pd=6.58 ps=6.58  $ passes the upper tap while k4 is high
Xsel4_0_hi_p     s3_1        k4_b        tap         vdd   sky130_fd_pr__pfet_01v8      w=6 l=0.15             ad=1.74 as=1.74 pd=12.58 ps=12.58  $ passes the upper tap while k4 is high

* ---------------------------------------------------------------- monitor
* Continuous-time comparator with complementary input pairs, so it works over
* the whole pump range. Its input pairs drain into diodes, which keeps their
* drains still and the kick on vctrl small.

* bias, off with mon_en
Xref_sw          ref_top     mon_b       vdd         vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
* The capacitor makes the monitor's currents rise over about 0.3 us, so the
* charge that its pairs draw through their gates at enable reaches vctrl
* slowly enough for the loop filter to absorb it.
Xref_r1          ref_top     ref_soft    vss         sky130_fd_pr__res_high_po          w=0.35 l=67            $ 62 kOhm, half of the 10 uA reference
Xref_r2          ref_soft    ref_n       vss         sky130_fd_pr__res_high_po          w=0.35 l=67            $ 62 kOhm, other half
Xref_soft        ref_soft    vss                     sky130_fd_pr__cap_mim_m3_1         w=44 l=44              $ 4 pF soft start
Xref_n           ref_n       ref_n       vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference diode
Xref_n_park      ref_n       mon_b       vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the nmos bias off
Xref_p_copy      ref_p       ref_n       vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy for the pmos bias
Xref_p           ref_p       ref_p       vdd         vdd   sky130_fd_pr__pfet_01v8      w=8 l=2                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pmos bias diode
Xref_p_park      ref_p       mon_en      vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the pmos bias off
Xmon_n_tail      mon_ns      ref_n       vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA tail
Xmon_p_tail      mon_ps      ref_p       vdd         vdd   sky130_fd_pr__pfet_01v8      w=8 l=2                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA tail

* input pairs
* The series resistors slow the charge that the pairs' source nodes draw
* through the gates at enable and at each decision.
Xmon_rin         vctrl       mon_in      vss         sky130_fd_pr__res_high_po          w=0.35 l=52            $ 50 kOhm
Xmon_rref        tap         mon_ref     vss         sky130_fd_pr__res_high_po          w=0.35 l=52            $ 50 kOhm, twin of Xmon_rin
Xmon_n_in        mon_na      mon_in      mon_ns      vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low vt, works up from about 0.6 V
Xmon_n_ref       mon_nb      mon_ref     mon_ns      vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmon_n_in
Xmon_p_in        mon_pa      mon_in      mon_ps      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low vt, works down to 0.35 V
Xmon_p_ref       mon_pb      mon_ref     mon_ps      vdd   sky130_fd_pr__pfet_01v8_lvt  w=8 l=1                ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twin of Xmon_p_in

* loads, and copies summed into mon_x
Xmon_na_load     mon_na      mon_na      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode load
Xmon_nb_load     mon_nb      mon_nb      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmon_na_load
Xmon_na_copy     mon_nx      mon_na      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turned into a pull-down by Xmon_nx
Xmon_nb_copy     mon_x       mon_nb      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-up of mon_x
Xmon_nx          mon_nx      mon_nx      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the turned copy
Xmon_nx_copy     mon_x       mon_nx      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-down of mon_x
Xmon_pa_load     mon_pa      mon_pa      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode load
Xmon_pb_load     mon_pb      mon_pb      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twin of Xmon_pa_load
Xmon_pa_copy     mon_px      mon_pa      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ turned into a pull-up by Xmon_px
Xmon_pb_copy     mon_x       mon_pb      vss         vss   sky130_fd_pr__nfet_01v8      w=4 l=2                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-down of mon_x
Xmon_px          mon_px      mon_px      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode of the turned copy
Xmon_px_copy     mon_x       mon_px      vdd         vdd   sky130_fd_pr__pfet_01v8_lvt  w=4 l=1                ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pull-up of mon_x
Xmon_x_park      mon_x       mon_en      vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds mon_x high, above low

* output, high while vctrl is above the tap
Xout1_p          out1        mon_x       vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, light load on mon_x
Xout1_n          out1        mon_x       vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on mon_x
Xout2_p          out2        out1        vdd         vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
Xout2_n          out2        out1        vss         vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15          ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xout3_p          above       out2        vdd         vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15          ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives the logic input
Xout3_n          above       out2        vss         vss   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15          ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the logic input

Cw_tap         tap         vss         20f  $ wire, estimate: tree to pump and monitor
Cw_above       above       vss         5f   $ wire, estimate: logic input

.ends vkeep
