# ----------------------------------------------------------------------------
# divq.tcl : drawn transmission-gate ring divide-by-4
# ----------------------------------------------------------------------------
# Run from the project root in Magic batch mode. Writes build/layout/divq.gds.

# ---------------------------------------------------------------- grid
set pitch      1.2
set noffset    0.6
set ptop       0.0
set nbottom   -9.5
set trackpitch 0.7
set base(top)    [expr {$ptop + 1.3}]
set base(mid)    [expr {$ptop - 3.9}]
set base(bottom) [expr {$nbottom - 1.3}]

load divq -force
cellname rename divq divq
snap internal

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1 {x y} { via via1 $x $y 0.13 0.16 }
proc via2 {x y} { via via2 $x $y 0.19 0.19 }
proc via3 {x y} { via via3 $x $y 0.19 0.19 }

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# ---------------------------------------------------------------- devices
# Each entry: type, w, l, m, drain, gate, source, as in the schematic. I and
# Q twins differ in net names only; the Q side is drawn mirrored, drain on
# the left.
array set device {
    tg1n   {n 2.0  0.15 1  y4   clk   x1}
    tg1p   {p 4.4  0.15 1  y4   clkb  x1}
    inv1p  {p 5.6  0.15 1  n1   x1    vdd}
    inv1n  {n 1.4  0.15 2  n1   x1    vss}
    nor1pb {p 6.0  0.15 2  s1   rst   vdd}
    nor1pa {p 6.0  0.15 2  y1   n1    s1}
    nor1na {n 2.1  0.15 1  y1   n1    vss}
    nor1nb {n 2.1  0.15 1  y1   rst   vss}
    tg3n   {n 2.0  0.15 1  y2   clk   x3}
    tg3p   {p 4.4  0.15 1  y2   clkb  x3}
    nor3pb {p 6.0  0.15 2  s3   rst   vdd}
    nor3pa {p 6.0  0.15 2  y3   x3    s3}
    nor3na {n 2.1  0.15 1  y3   x3    vss}
    nor3nb {n 2.1  0.15 1  y3   rst   vss}
    tg2n   {n 2.0  0.15 1  y1   clkb  x2}
    tg2p   {p 4.4  0.15 1  y1   clk   x2}
    ring2p {p 4.0  0.15 2  y2   x2    vdd}
    ring2n {n 2.0  0.15 2  y2   x2    vss}
    tap2ap {p 2.0  0.15 2  r2   y2    vdd}
    tap2an {n 1.0  0.15 2  r2   y2    vss}
    tap2bp {p 2.0  0.15 2  s2   r2    vdd}
    tap2bn {n 1.0  0.15 2  s2   r2    vss}
    tap2cp {p 2.0  0.15 1  d2   s2    vdd}
    tap2cn {n 1.0  0.15 1  d2   s2    vss}
    tap2dp {p 2.0  0.15 1  e2   r2    vdd}
    tap2dn {n 1.0  0.15 1  e2   r2    vss}
    tap2ep {p 2.0  0.15 2  f2   s2    vdd}
    tap2en {n 1.0  0.15 2  f2   s2    vss}
    t2sp   {p 2.0  1.0  12 t2p  vbp_i vdd}
    t2wp   {p 3.0  0.15 1  t2   r2    t2p}
    t2dp   {p 3.0  0.15 1  vss  e2    t2p}
    t2wn   {n 1.5  0.15 1  t2   r2    t2n}
    t2dn   {n 1.5  0.15 1  vdd  e2    t2n}
    t2sn   {n 2.0  1.0  15 t2n  vbn_i vss}
    u2sp   {p 2.0  1.0  12 u2p  vbp_i vdd}
    u2wp   {p 3.0  0.15 1  u2   s2    u2p}
    u2dp   {p 3.0  0.15 1  vss  d2    u2p}
    u2wn   {n 1.5  0.15 1  u2   s2    u2n}
    u2dn   {n 1.5  0.15 1  vdd  d2    u2n}
    u2sn   {n 2.0  1.0  15 u2n  vbn_i vss}
    ia1p   {p 2.0  0.15 1  ia   t2    vdd}
    ia1n   {n 2.0  0.3  1  ia   t2    vss}
    ia2p   {p 3.0  0.15 2  i    ia    vdd}
    ia2n   {n 2.0  0.15 1  i    ia    vss}
    ib1p   {p 2.0  0.15 1  ic   u2    vdd}
    ib1n   {n 2.0  0.3  1  ic   u2    vss}
    ib2p   {p 3.0  0.15 2  ib   ic    vdd}
    ib2n   {n 2.0  0.15 1  ib   ic    vss}
    ilp    {p 1.68 0.3  1  ib   i     vdd}
    iln    {n 1.68 0.3  1  ib   i     vss}
    irp    {p 1.68 0.3  1  i    ib    vdd}
    irn    {n 1.68 0.3  1  i    ib    vss}
}

# Columns pair a pfet with the nfet below it, inner first on the I side.
set columns_i {
    {tg2p   tg2n}
    {ring2p ring2n}
    {tap2ap tap2an}
    {tap2bp tap2bn}
    {tap2cp tap2cn}
    {tap2dp tap2dn}
    {tap2ep tap2en}
    {t2wp   t2wn}
    {t2dp   t2dn}
    {t2sp   t2sn}
    {u2dp   u2dn}
    {u2wp   u2wn}
    {u2sp   u2sn}
    {ia1p   ia1n}
    {ia2p   ia2n}
    {irp    irn}
    {ilp    iln}
    {ib2p   ib2n}
    {ib1p   ib1n}
}
set columns_middle {
    {nor1pb nor1nb}
    {nor1pa nor1na}
    {inv1p  inv1n}
    {tg1p   tg1n}
    {tg3p   tg3n}
    {nor3pa nor3na}
    {nor3pb nor3nb}
}

# Each device is drawn as m fingers, and a finger wider than 3 um (pfet) or
# 2.2 um (nfet) as equal parts, so the rows keep their height; LVS merges
# the parallel devices. A pair takes as many columns as its device with more
# fingers, the other standing in the first of them.
array set widest {p 3.0 n 2.2}
proc fingers {name} {
    global device widest
    if {$name eq "-"} { return {} }
    lassign $device($name) type w l m drain gate source
    set parts [expr {int(ceil($w / $widest($type) - 1e-6))}]
    set count [expr {$m * $parts}]
    set spec [list $type [format %.3f [expr {$w / $parts}]] $l $drain $gate $source]
    if {$count == 1} { return [list [list $name $spec]] }
    set result {}
    for {set k 1} {$k <= $count} {incr k} { lappend result [list $name$k $spec] }
    return $result
}
proc expand {pairs} {
    set result {}
    foreach pair $pairs {
        lassign $pair p n
        set pfingers [fingers $p]
        set nfingers [fingers $n]
        set count [expr {max([llength $pfingers], [llength $nfingers])}]
        for {set k 0} {$k < $count} {incr k} {
            lappend result [list [lindex $pfingers $k] [lindex $nfingers $k]]
        }
    }
    return $result
}

# Q twins: stage 4, its taps, launchers and skew block
array set twin {
    y1 y3  x2 x4  y2 y4  r2 r4  s2 s4  d2 d4  e2 e4  f2 f4  t2 t4  t2p t4p  t2n t4n  u2 u4  u2p u4p  u2n u4n
    vbp_i vbp_q  vbn_i vbn_q  ia qa  ic qc  i q  ib qb
}
proc qname {name} {
    regsub {^tg2} $name tg4 name
    regsub {^ring2} $name ring4 name
    regsub {^tap2} $name tap4 name
    regsub {^t2} $name t4 name
    regsub {^u2} $name u4 name
    regsub {^i} $name q name
    return $name
}

# ---------------------------------------------------------------- placement
# Columns left to right: I side (outermost first), stages 1 and 3, a spare
# column, Q side mirrored. pfets hang from ptop, nfets stand on nbottom.
# Columns of devices longer than 0.3 um are wider by the extra length.
set order {}
foreach column [lreverse [expand $columns_i]] { lappend order [list 0 $column] }
foreach column [expand $columns_middle] { lappend order [list 0 $column] }
lappend order {0 {{} {}}}
foreach column [expand $columns_i] { lappend order [list 1 $column] }

set placed {}
set x [expr {-$pitch}]
set previous 0.0
foreach entry $order {
    lassign $entry mirrored column
    set extra 0.0
    foreach finger $column {
        if {$finger ne ""} { set extra [expr {max($extra, [lindex $finger 1 2] - 0.3)}] }
    }
    set x [format %.3f [expr {$x + $pitch + ($previous + $extra) / 2.0}]]
    set previous $extra
    foreach finger $column row {p n} {
        if {$finger eq ""} continue
        lassign $finger name spec
        if {$mirrored} {
            set name [qname $name]
            lassign $spec type w l drain gate source
            set nets {}
            foreach net [list $drain $gate $source] {
                lappend nets [expr {[info exists twin($net)] ? $twin($net) : $net}]
            }
            set spec [concat $type $w $l $nets]
        }
        lappend placed [list $name $x $row $mirrored $spec]
        set anchor($name) $x
    }
}
set width $x

proc place {name type w l x y} {
    if {$type eq "p"} {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set contacts {topc 0 botc 1}
    } else {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set contacts {topc 1 botc 0}
    }
    box 0 0 0 0
    magic::gencell $generator $name w $w l $l nf 1 guard 0 {*}$contacts
    select cell $name
    set bounds [box values]
    box 0 0 1um 1um
    set scale [lindex [box values] 2]
    set cx [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0 / $scale}]
    set cy [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 / $scale}]
    # The gate contact sits on one end only, so the outline is lopsided by
    # half the contact's reach beyond the diffusion.
    set cy [expr {$cy + ($type eq "p" ? 0.095 : -0.155)}]
    select cell $name
    move [um [expr {$x - $cx}]] [um [expr {$y - $cy}]]
    select clear
}

# pins: net -> list of {channel x y}
array set pins {}
foreach entry $placed {
    lassign $entry name x row mirrored spec
    lassign $spec type w l drain gate source
    # A dump switch's drain on the far rail is routed like a signal, as a
    # net of its own that its link ties to that rail.
    if {$row eq "p" && $drain eq "vss" || $row eq "n" && $drain eq "vdd"} {
        set drain ${drain}_[string range $name 0 1]
    }
    if {$row eq "n"} { set x [expr {$x + ($mirrored ? -$noffset : $noffset)}] }
    if {$row eq "p"} {
        set y [expr {$ptop - $w / 2.0}]
    } else {
        set y [expr {$nbottom + $w / 2.0}]
    }
    place $name $type $w $l $x $y

    set strip [expr {$l / 2.0 + 0.145}]
    if {$mirrored} {
        set left $drain
        set right $source
    } else {
        set left $source
        set right $drain
    }
    if {$row eq "p"} {
        set end [expr {$ptop - 0.16}]
        lappend pins($left)  [list top [expr {$x - $strip}] $end]
        lappend pins($right) [list top [expr {$x + $strip}] $end]
        lappend pins($gate)  [list mid $x [expr {$ptop - $w - 0.335}]]
    } else {
        set end [expr {$nbottom + 0.16}]
        lappend pins($left)  [list bottom [expr {$x - $strip}] $end]
        lappend pins($right) [list bottom [expr {$x + $strip}] $end]
        lappend pins($gate)  [list mid $x [expr {$nbottom + $w + 0.335}]]
    }
}

# ---------------------------------------------------------------- wells and taps
# Taps run the whole row, so every device sits within a few um of one.
set left  -1.3
set right [expr {$width + 1.3}]
rect nwell    [expr {$left - 0.4}] [expr {$ptop - 3.7}] [expr {$right + 0.4}] [expr {$ptop + 1.0}]
rect nsd      $left [expr {$ptop + 0.4}] $right [expr {$ptop + 0.81}]
rect nsc      [expr {$left + 0.2}] [expr {$ptop + 0.52}] [expr {$right - 0.2}] [expr {$ptop + 0.69}]
rect li       [expr {$left + 0.1}] [expr {$ptop + 0.52}] [expr {$right - 0.1}] [expr {$ptop + 0.69}]
rect mcon     [expr {$left + 0.2}] [expr {$ptop + 0.52}] [expr {$right - 0.2}] [expr {$ptop + 0.69}]
rect m1       [expr {$left + 0.1}] [expr {$ptop + 0.45}] [expr {$right - 0.1}] [expr {$ptop + 0.76}]
rect psd      $left [expr {$nbottom - 0.81}] $right [expr {$nbottom - 0.4}]
rect psc      [expr {$left + 0.2}] [expr {$nbottom - 0.69}] [expr {$right - 0.2}] [expr {$nbottom - 0.52}]
rect li       [expr {$left + 0.1}] [expr {$nbottom - 0.69}] [expr {$right - 0.1}] [expr {$nbottom - 0.52}]
rect mcon     [expr {$left + 0.2}] [expr {$nbottom - 0.69}] [expr {$right - 0.2}] [expr {$nbottom - 0.52}]
rect m1       [expr {$left + 0.1}] [expr {$nbottom - 0.76}] [expr {$right - 0.1}] [expr {$nbottom - 0.45}]

# Sources on a supply reach their tap rail in metal1 straight from the
# device, so the supplies take no track.
foreach pin $pins(vdd) {
    lassign $pin channel x y
    rect m1 [expr {$x - 0.115}] [expr {$ptop - 0.3}] [expr {$x + 0.115}] [expr {$ptop + 0.5}]
}
foreach pin $pins(vss) {
    lassign $pin channel x y
    rect m1 [expr {$x - 0.115}] [expr {$nbottom - 0.5}] [expr {$x + 0.115}] [expr {$nbottom + 0.3}]
}

# ---------------------------------------------------------------- wiring
# Three channels of metal3 tracks: above the pfets (their drains and
# sources), between the rows (gates) and below the nfets. Metal2 drops from
# each pin to its net's track, and a metal4 link joins a net's tracks across
# the rows, set off from the column of the device named. Tracks count
# outward from the devices; I and Q twins share track numbers and mirrored
# links.
set routes {
    clk       -    2      -     -
    clkb      -    3      -     -
    rst       -    4      -     -
    x1        2    1      2     tg1p1+0.3
    n1        1    0      1     inv1p1+0.3
    s1        2    -      -     -
    y1        1    -      2     nor1pb1+0.3
    x2        2    0      1     tg2p2+0.3
    y2        0    1      0     ring2p4+0.3
    x3        2    0      2     tg3p2+0.3
    s3        0    -      -     -
    y3        2    -      0     nor3pb1+0.3
    x4        0    0      2     tg4p1-0.3
    y4        1    1      1     ring4p4-0.3
    r2        0    3      2     tap2ap2+0.3
    s2        1    4      1     tap2bp2+0.3
    d2        0    0      0     tap2cp+0.3
    e2        1    2      1     tap2dp+0.3
    f2        0    -      0     tap2ep1+0.3
    t2        1    1      1     t2wp+0.3
    t2p       0    -      -     -
    t2n       -    -      0     -
    vss_t2    1    -      -     t2sn1+0.6
    vdd_t2    -    -      1     t2sp2+0
    u2        1    0      1     u2wp+0.3
    u2p       0    -      -     -
    u2n       -    -      0     -
    vss_u2    1    -      -     t2sn15+0.6
    vdd_u2    -    -      1     t2sp12+0
    vbp_i     -    3      -     -
    vbn_i     -    2      -     -
    ia        0    4      0     ia1p+0.3
    ic        0    1      0     ib1p+0.3
    i         0    3      1     irp+0.3
    ib        0    2      0     ilp+0.3
    r4        0    3      2     tap4ap2-0.3
    s4        1    4      1     tap4bp2-0.3
    d4        0    0      0     tap4cp-0.3
    e4        1    2      1     tap4dp-0.3
    f4        0    -      0     tap4ep1-0.3
    t4        1    1      1     t4wp-0.3
    t4p       0    -      -     -
    t4n       -    -      0     -
    vss_t4    1    -      -     t4sn1-0.6
    vdd_t4    -    -      1     t4sp2+0
    u4        1    0      1     u4wp-0.3
    u4p       0    -      -     -
    u4n       -    -      0     -
    vss_u4    1    -      -     t4sn15-0.6
    vdd_u4    -    -      1     t4sp12+0
    vbp_q     -    3      -     -
    vbn_q     -    2      -     -
    qa        0    4      0     qa1p-0.3
    qc        0    1      0     qb1p-0.3
    q         0    3      1     qrp-0.3
    qb        0    2      0     qlp-0.3
}

proc link_x {link} {
    global anchor
    if {$link eq "-"} { return - }
    regexp {^(\w+)([+-][0-9.]+)$} $link -> name offset
    return [expr {$anchor($name) + $offset}]
}

proc track_y {channel index} {
    global base trackpitch
    set step [expr {$channel eq "top" ? $trackpitch : -$trackpitch}]
    return [expr {$base($channel) + $index * $step}]
}

array set span {}
foreach {net top mid bottom link} $routes {
    set link [link_x $link]
    array set track [list top $top mid $mid bottom $bottom]
    array unset reach
    foreach pin $pins($net) {
        lassign $pin channel x y
        set ty [track_y $channel $track($channel)]
        via1 $x $y
        # A drop shorter than its two vias' pads would leave a notch between
        # them, so it is drawn as wide as the via1 pad.
        vertical m2 $x $y $ty [expr {abs($ty - $y) < 0.6 ? 0.26 : 0.14}]
        via2 $x $ty
        lappend reach($channel) $x
    }
    set levels {}
    foreach channel [array names reach] {
        if {$link ne "-"} { lappend reach($channel) $link }
        set xs [lsort -real $reach($channel)]
        set ty [track_y $channel $track($channel)]
        set short [expr {0.7 - ([lindex $xs end] - [lindex $xs 0])}]
        if {$short > 0} {
            lset xs 0 [expr {[lindex $xs 0] - $short / 2.0}]
            lset xs end [expr {[lindex $xs end] + $short / 2.0}]
        }
        horizontal m3 $ty [lindex $xs 0] [lindex $xs end] 0.38
        set span($net,$channel) [list [lindex $xs 0] [lindex $xs end] $ty]
        if {$link ne "-"} {
            via3 $link $ty
            lappend levels $ty
        }
    }
    # A dump net's link ends on its rail over the middle of a 1 um unit,
    # where no metal2 drop crosses the rail.
    if {[regexp {^(vdd|vss)_} $net -> supply]} {
        set rail [expr {$supply eq "vdd" ? $ptop + 0.605 : $nbottom - 0.605}]
        via1 $link $rail
        via2 $link $rail
        via3 $link $rail
        horizontal m3 $rail [expr {$link - 0.35}] [expr {$link + 0.35}] 0.38
        lappend levels $rail
    }
    if {$link ne "-"} {
        set levels [lsort -real $levels]
        vertical m4 $link [lindex $levels 0] [lindex $levels end] 0.3
    }
}

# ---------------------------------------------------------------- labels
# Ports in the subcircuit's order, each near the outer end of one of its
# tracks and clear of its vias. Ring nodes get plain labels on their links
# for the testbench's probes.
proc mark {net channel end} {
    global span
    lassign $span($net,$channel) x1 x2 y
    set x [expr {$end eq "left" ? $x1 + 0.35 : $x2 - 0.35}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
}
set ports {
    clk   mid    left
    clkb  mid    left
    vbp_i mid    left
    vbn_i mid    left
    vbp_q mid    right
    vbn_q mid    right
    rst   mid    left
    i     top    left
    ib    top    left
    q     top    right
    qb    top    right
}
set index 1
foreach {net channel end} $ports {
    mark $net $channel $end
    port make $index
    incr index
}
foreach {net y} [list vdd [expr {$ptop + 0.48}] vss [expr {$nbottom - 0.48}]] {
    box [um [expr {$left + 0.4}]] [um $y] [um [expr {$left + 0.4}]] [um $y]
    label $net c metal1
    port make $index
    incr index
}
foreach {net top mid bottom link} $routes {
    if {$net ni {x1 x2 x3 x4 y1 y2 y3 y4 n1}} continue
    set x [link_x $link]
    set y [expr {[lindex $span($net,top) 2] - 0.4}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c metal4
}

# ---------------------------------------------------------------- output
select top cell
gds write build/layout/divq.gds
quit -noprompt
