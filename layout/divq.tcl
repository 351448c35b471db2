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
# Each entry: name, type, w, l, drain, gate, source. I and Q twins differ in
# net names only; the Q side is drawn mirrored, drain on the left.
set columns_i {
    {tg2p   tg2n}
    {ring2p ring2n}
    {ring2q -}
    {tap2ap tap2an}
    {tap2bp tap2bn}
    {t2wp   t2wn}
    {t2sp1  t2sn1}
    {t2sp2  t2sn2}
    {t2sp3  t2sn3}
    {t2sp4  t2sn4}
    {-      t2sn5}
    {u2wp   u2wn}
    {u2sp1  u2sn1}
    {u2sp2  u2sn2}
    {u2sp3  u2sn3}
    {u2sp4  u2sn4}
    {-      u2sn5}
    {ia1p   ia1n}
    {ia2p   ia2n}
    {irp    irn}
    {ilp    iln}
    {ib2p   ib2n}
    {ib1p   ib1n}
}

set columns_middle {
    {nor1qb -}
    {nor1pb nor1nb}
    {nor1pa nor1na}
    {nor1qa -}
    {inv1p  inv1n}
    {tg1p   tg1n}
    {tg3p   tg3n}
    {inv3ap inv3an}
    {inv3bp inv3bn}
    {nor3qa -}
    {nor3pa nor3na}
    {nor3pb nor3nb}
    {nor3qb -}
}

array set device {
    tg1n   {n 1.0  0.15 y4   clk   x1}
    tg1p   {p 2.2  0.15 y4   clkb  x1}
    inv1p  {p 2.8  0.15 n1   x1    vdd}
    inv1n  {n 1.4  0.15 n1   x1    vss}
    nor1pa {p 3.0  0.15 s1   n1    vdd}
    nor1pb {p 3.0  0.15 y1   rst   s1}
    nor1na {n 1.05 0.15 y1   n1    vss}
    nor1nb {n 1.05 0.15 y1   rst   vss}
    tg3n   {n 1.0  0.15 y2   clk   x3}
    tg3p   {p 2.2  0.15 y2   clkb  x3}
    inv3ap {p 2.8  0.15 n3a  x3    vdd}
    inv3an {n 1.4  0.15 n3a  x3    vss}
    inv3bp {p 2.8  0.15 n3b  n3a   vdd}
    inv3bn {n 1.4  0.15 n3b  n3a   vss}
    nor3pa {p 3.0  0.15 s3   n3b   vdd}
    nor3pb {p 3.0  0.15 y3   rst   s3}
    nor3na {n 1.05 0.15 y3   n3b   vss}
    nor3nb {n 1.05 0.15 y3   rst   vss}
    tg2n   {n 1.0  0.15 y1   clkb  x2}
    tg2p   {p 2.2  0.15 y1   clk   x2}
    ring2p {p 2.0  0.15 y2   x2    vdd}
    ring2n {n 2.0  0.15 y2   x2    vss}
    tap2ap {p 2.0  0.15 r2   y2    vdd}
    tap2an {n 1.0  0.15 r2   y2    vss}
    tap2bp {p 2.0  0.15 s2   r2    vdd}
    tap2bn {n 1.0  0.15 s2   r2    vss}
    t2wp   {p 3.0  0.15 t2   r2    t2p}
    t2wn   {n 1.5  0.15 t2   r2    t2n}
    u2wp   {p 3.0  0.15 u2   s2    u2p}
    u2wn   {n 1.5  0.15 u2   s2    u2n}
    ia1p   {p 1.0  0.15 ia   t2    vdd}
    ia1n   {n 0.5  0.15 ia   t2    vss}
    ia2p   {p 3.0  0.15 i    ia    vdd}
    ia2n   {n 1.0  0.15 i    ia    vss}
    ib1p   {p 1.0  0.15 ic   u2    vdd}
    ib1n   {n 0.5  0.15 ic   u2    vss}
    ib2p   {p 3.0  0.15 ib   ic    vdd}
    ib2n   {n 1.0  0.15 ib   ic    vss}
    ilp    {p 0.84 0.15 ib   i     vdd}
    iln    {n 0.84 0.15 ib   i     vss}
    irp    {p 0.84 0.15 i    ib    vdd}
    irn    {n 0.84 0.15 i    ib    vss}
}
# Pfets over 3 um wide are drawn as two parallel halves, which LVS merges,
# so the pfet row and the gate drops below it stay short.
foreach {name half} {nor1pa nor1qa nor1pb nor1qb nor3pa nor3qa nor3pb nor3qb ring2p ring2q} {
    set device($half) $device($name)
}
foreach unit {1 2 3 4} {
    set device(t2sp$unit) {p 1.0 0.3 t2p vbp_i vdd}
    set device(u2sp$unit) {p 1.0 0.3 u2p vbp_i vdd}
}
foreach unit {1 2 3 4 5} {
    set device(t2sn$unit) {n 0.5 0.3 t2n vbn_i vss}
    set device(u2sn$unit) {n 0.5 0.3 u2n vbn_i vss}
}

# Q twins: stage 4, its taps, launchers and skew block
array set twin {
    y1 y3  x2 x4  y2 y4  r2 r4  s2 s4  t2 t4  t2p t4p  t2n t4n  u2 u4  u2p u4p  u2n u4n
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
set placed {}
set column 0
foreach pair [lreverse $columns_i] {
    foreach name $pair row {p n} {
        if {$name ne "-"} { lappend placed [list $name $column $row 0 $device($name)] }
    }
    incr column
}
foreach pair $columns_middle {
    foreach name $pair row {p n} {
        if {$name ne "-"} { lappend placed [list $name $column $row 0 $device($name)] }
    }
    incr column
}
incr column
foreach pair $columns_i {
    foreach name $pair row {p n} {
        if {$name eq "-"} continue
        lassign $device($name) type w l drain gate source
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [expr {[info exists twin($net)] ? $twin($net) : $net}]
        }
        lappend placed [list [qname $name] $column $row 1 [concat $type $w $l $nets]]
    }
    incr column
}
set columns $column
set width [expr {($columns - 1) * $pitch}]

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
    lassign $entry name column row mirrored spec
    lassign $spec type w l drain gate source
    set x [expr {$column * $pitch + ($row eq "n" ? ($mirrored ? -$noffset : $noffset) : 0)}]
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
# each pin to its net's track, and a metal4 link at the given x joins a net's
# tracks across the rows. Tracks count outward from the devices; I and Q
# twins share track numbers and mirrored links.
set routes {
    clk       -    2      -     -
    clkb      -    3      -     -
    rst       -    4      -     -
    x1        1    0      2  33.9
    n1        2    0      1  31.5
    s1        1    -      -     -
    y1        2    -      2  29.1
    x2        1    1      1  26.7
    y2        0    0      0  24.3
    x3        2    0      1  35.7
    n3a       0    1      0  37.5
    n3b       1    0      1  39.9
    s3        0    -      -     -
    y3        2    -      2  42.3
    x4        1    1      1  44.1
    y4        3    0      3  47.1
    r2        0    1      2  21.9
    s2        1    4      1  20.7
    t2        0    1      0  19.5
    t2p       2    -      -     -
    t2n       -    -      2     -
    u2        0    0      0  13.5
    u2p       1    -      -     -
    u2n       -    -      1     -
    vbp_i     -    3      -     -
    vbn_i     -    2      -     -
    ia        0    2      1   6.3
    ic        0    1      0   1.5
    i         0    2      0   3.9
    ib        1    1      1   2.7
    r4        0    1      2  48.9
    s4        1    4      1  50.1
    t4        0    1      0  51.3
    t4p       2    -      -     -
    t4n       -    -      2     -
    u4        0    0      0  57.3
    u4p       1    -      -     -
    u4n       -    -      1     -
    vbp_q     -    3      -     -
    vbn_q     -    2      -     -
    qa        0    2      1  64.5
    qc        0    1      0  69.3
    q         0    2      0  66.9
    qb        1    1      1  68.1
}

proc track_y {channel index} {
    global base trackpitch
    set step [expr {$channel eq "top" ? $trackpitch : -$trackpitch}]
    return [expr {$base($channel) + $index * $step}]
}

array set span {}
foreach {net top mid bottom link} $routes {
    array set track [list top $top mid $mid bottom $bottom]
    array unset reach
    foreach pin $pins($net) {
        lassign $pin channel x y
        set ty [track_y $channel $track($channel)]
        via1 $x $y
        vertical m2 $x $y $ty 0.14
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
    if {$net ni {x1 x2 x3 x4 y1 y2 y3 y4 n1 n3a n3b}} continue
    set y [expr {[lindex $span($net,top) 2] - 0.4}]
    box [um $link] [um $y] [um $link] [um $y]
    label $net c metal4
}

# ---------------------------------------------------------------- output
select top cell
gds write build/layout/divq.gds
quit -noprompt
