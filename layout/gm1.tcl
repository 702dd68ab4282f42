# ============================================================================
# gm1.tcl  layout of gm1, eight slices with their switches
# ============================================================================
# Devices come from the kit's Magic generators. Every terminal is brought to an
# access point on metal1, dropped on metal2 and joined on a metal3 track.
# Metal4 joins the tracks of a slice to its tracks in the common-centroid core.

snap internal
drc off

# ----------------------------------------------------------------------------
# Geometry helpers (microns)
# ----------------------------------------------------------------------------
proc u {v} { return [expr {int(round($v / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    square m1 $x $y 0.36
    square m2 $x $y 0.40
    square via1 $x $y 0.26
}

proc via2_at {x y} {
    square m2 $x $y 0.40
    square m3 $x $y 0.50
    square via2 $x $y 0.28
}

proc via3_at {x y} {
    square m3 $x $y 0.50
    square m4 $x $y 0.40
    square via3 $x $y 0.32
}

proc li_to_m1_at {x y} {
    square li $x $y 0.33
    square m1 $x $y 0.36
    square mcon $x $y 0.17
}

# ----------------------------------------------------------------------------
# Floorplan of one slice
# ----------------------------------------------------------------------------
set access   0.75
set dropw    0.40
set trackw   0.50
set pitch    0.90
set gap      0.40

set vss_lo   0.0
set vss_hi   2.4
set row_n    3.6
set chan_lo  11.2

# Tracks of the channel, from the bottom up
set channel {ndrainB ndrainA ncasc VBNC O1N O1P outB outA ENB EN FLPB FLP
             gateB gateA VBPC pcasc pdrainB pdrainA VCM}
set globals {VDD VSS VGP VGN O1P O1N VBPC VBNC VCM}
set y 0
foreach net $channel {
    set track($net) [expr {$chan_lo + $y * $pitch}]
    incr y
}
set chan_hi [expr {$chan_lo + ([llength $channel] - 1) * $pitch}]
set row_p   [expr {$chan_hi + 1.9}]
set vdd_lo  [expr {$row_p + 6.6}]
set vdd_hi  [expr {$vdd_lo + 2.4}]

# VGP and VGN run as a pair above the supply, between two grounded tracks.
# They are drawn at minimum width and spaced apart, because every femtofarad
# on them lowers the loop gain.
set pairw     0.30
set shield_lo [expr {$vdd_hi + 0.9}]
set track(VGP) [expr {$shield_lo + 1.0}]
set track(VGN) [expr {$track(VGP) + 1.6}]
set shield_hi [expr {$track(VGN) + 1.0}]
set track(VDD) [expr {($vdd_lo + $vdd_hi) / 2.0}]
set track(VSS) [expr {($vss_lo + $vss_hi) / 2.0}]
set height [expr {$shield_hi + 0.6}]

# ----------------------------------------------------------------------------
# Devices of one slice: name, model, w, l, nf, drain, gate, source
# ----------------------------------------------------------------------------
set row_p_devices {
    {mpenb  pfet_01v8     0.84 0.15 1 ENB     EN     VDD}
    {mpflb  pfet_01v8     0.84 0.15 1 FLPB    FLP    VDD}
    {mpoff  pfet_01v8     0.42 0.15 1 pcasc   EN     VDD}
    {mpep   pfet_01v8     0.42 0.15 1 VBPC    ENB    pcasc}
    {mpen   pfet_01v8     0.42 0.15 1 VBNC    ENB    ncasc}
    {mpca   pfet_01v8_lvt 2    0.5  2 outA    pcasc  pdrainA}
    {mpcb   pfet_01v8_lvt 2    0.5  2 outB    pcasc  pdrainB}
    {mpoa0  pfet_01v8     0.42 0.15 1 outA    FLP    O1P}
    {mpoa1  pfet_01v8     0.42 0.15 1 outA    FLPB   O1N}
    {mpob0  pfet_01v8     0.42 0.15 1 outB    FLP    O1N}
    {mpob1  pfet_01v8     0.42 0.15 1 outB    FLPB   O1P}
}
# Input switches sit in their own well, tied to VCM
set island_devices {
    {msa0   pfet_01v8_lvt 0.42 0.35 1 VGP     FLP    gateA}
    {msa1   pfet_01v8_lvt 0.42 0.35 1 VGN     FLPB   gateA}
    {msb0   pfet_01v8_lvt 0.42 0.35 1 VGN     FLP    gateB}
    {msb1   pfet_01v8_lvt 0.42 0.35 1 VGP     FLPB   gateB}
}
set row_n_devices {
    {mnenb  nfet_01v8     0.42 0.15 1 ENB     EN     VSS}
    {mnflb  nfet_01v8     0.42 0.15 1 FLPB    FLP    VSS}
    {mnoff  nfet_01v8     0.42 0.15 1 ncasc   ENB    VSS}
    {mnep   nfet_01v8     0.42 0.15 1 VBPC    EN     pcasc}
    {mnen   nfet_01v8     0.42 0.15 1 VBNC    EN     ncasc}
    {mnca   nfet_01v8     2    0.5  1 outA    ncasc  ndrainA}
    {mncb   nfet_01v8     2    0.5  1 outB    ncasc  ndrainB}
    {mnoa0  nfet_01v8     0.42 0.15 1 outA    FLPB   O1P}
    {mnoa1  nfet_01v8     0.42 0.15 1 outA    FLP    O1N}
    {mnob0  nfet_01v8     0.42 0.15 1 outB    FLPB   O1N}
    {mnob1  nfet_01v8     0.42 0.15 1 outB    FLP    O1P}
    {mnda   nfet_01v8     0.42 0.5  1 pdrainA ENB    VSS}
    {mndb   nfet_01v8     0.42 0.5  1 pdrainB ENB    VSS}
}

# ----------------------------------------------------------------------------
# Core units of one slice
# ----------------------------------------------------------------------------
# Each input and tail device of the schematic is split into two units of equal
# size, one in each half of the core. A unit's nets other than the shared ones
# belong to its slice.
set core_p_units {
    {mpia   pfet_01v8_lvt 5    1    2 pdrainA gateA  ptail}
    {mpib   pfet_01v8_lvt 5    1    2 pdrainB gateB  ptail}
    {mpt    pfet_01v8     4    4    2 ptail   VBP    VDD}
}
set core_n_units {
    {mnia   nfet_01v8_lvt 5    2    1 ndrainA gateA  ntail}
    {mnib   nfet_01v8_lvt 5    2    1 ndrainB gateB  ntail}
    {mnt    nfet_01v8     1    1    4 ntail   VCMFB1 VSS}
}
set core_shared {VDD VSS VBP VCMFB1}
set dummy_p {pfet_01v8_lvt 5 1 2}
set dummy_n {nfet_01v8_lvt 5 2 1}

# ----------------------------------------------------------------------------
# Access points of a device
# ----------------------------------------------------------------------------
# Stripes alternate drain and source, the drain first. The gates are joined on
# local interconnect and leave on the left, the drains are joined below the
# diffusion and leave on the right, the sources are joined above the gates.
proc half_span {l nf} { return [expr {$nf * ($l + 0.29) / 2.0}] }

proc footprint {l nf} {
    global access dropw gap
    return [expr {[half_span $l $nf] + $access + $dropw / 2.0 + $gap}]
}

proc access_points {xc ybot w l nf} {
    global access
    set hs [half_span $l $nf]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$xc - $hs + $i * ($l + 0.29)}]
    }
    set sources {}
    for {set i 1} {$i <= $nf} {incr i 2} { lappend sources [lindex $xs $i] }
    set xsrc [lindex $sources [expr {[llength $sources] / 2}]]
    return [list [expr {$xc + $hs + $access}] [expr {$xc - $hs - $access}] $xsrc $xs]
}

# ----------------------------------------------------------------------------
# Measurement of a placed device
# ----------------------------------------------------------------------------
proc probe {layer x1 y1 x2 y2} {
    select clear
    box $x1 $y1 $x2 $y2
    select area $layer
    set b [select bbox]
    select clear
    if {$b eq "0 0 1 1"} { error "nothing of $layer at $x1 $y1 $x2 $y2" }
    return $b
}

# Place a device centred on xc with its diffusion bottom at ybot, draw its
# local straps and return its access points: {net x y} for drain, gate, source.
proc device {name model w l nf drain gate source xc ybot} {
    # generate far away, measure, then move into place
    box [u -2000] [u -2000] [u -2000] [u -2000]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 0 topc 1 botc 0 viagate 0 full_metal 1
    select cell $name
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set hs [u [half_span $l $nf]]
    set x0 [expr {$cx - $hs}]
    set stripe [probe m1 [expr {$x0 - 2}] [lindex $bb 1] [expr {$x0 + 2}] [lindex $bb 3]]
    set gx [expr {$x0 + [u [expr {($l + 0.29) / 2.0}]]}]
    set pad [probe pc [expr {$gx - 2}] [lindex $bb 1] [expr {$gx + 2}] [lindex $bb 3]]
    set dx [expr {[u $xc] - $cx}]
    set dy [expr {[u $ybot] - [lindex $stripe 1]}]
    select cell $name
    move to [expr {[lindex $bb 0] + $dx}] [expr {[lindex $bb 1] + $dy}]
    select clear

    set ylo  $ybot
    set yhi  [expr {([lindex $stripe 3] + $dy) * 0.005}]
    set gylo [expr {([lindex $pad 1] + $dy) * 0.005}]
    set gyhi [expr {([lindex $pad 3] + $dy) * 0.005}]
    set gyc  [expr {($gylo + $gyhi) / 2.0}]
    lassign [access_points $xc $ybot $w $l $nf] xdrn xgate xsrc xs

    # gates
    set glast [expr {[lindex $xs end] - ($l + 0.29) / 2.0}]
    rect li [expr {$xgate - 0.165}] $gylo $glast $gyhi
    li_to_m1_at $xgate $gyc
    via1_at $xgate $gyc

    # sources above the gates
    set ys [expr {$gyhi + 0.55}]
    set first ""
    for {set i 1} {$i <= $nf} {incr i 2} {
        set x [lindex $xs $i]
        if {$first eq ""} { set first $x }
        rect m1 [expr {$x - 0.115}] $yhi [expr {$x + 0.115}] [expr {$ys + 0.18}]
        set last $x
    }
    rect m1 [expr {$first - 0.115}] [expr {$ys - 0.18}] [expr {$last + 0.115}] [expr {$ys + 0.18}]
    via1_at $xsrc $ys

    # drains below the diffusion
    set yd [expr {$ylo - 0.6}]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.115}] [expr {$yd - 0.18}] [expr {$x + 0.115}] $ylo
    }
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {$yd - 0.18}] [expr {$xdrn + 0.18}] [expr {$yd + 0.18}]
    via1_at $xdrn $yd

    return [list [list $drain $xdrn $yd] [list $gate $xgate $gyc] [list $source $xsrc $ys]]
}

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------
# A strip of substrate or well contacts under a supply rail, joined to the
# rail through a row of via1 and via2 beside the contacts.
proc tap_strip {diff cont x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.08}] [expr {$y - 0.165}] [expr {$x2 - 0.08}] [expr {$y + 0.8}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.5}] [expr {$x2 - 0.12}] [expr {$y + 0.67}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y + 0.4}] [expr {$x2 - 0.05}] [expr {$y + 1.4}]
    rect via1 [expr {$x1 + 0.12}] [expr {$y + 1.0}] [expr {$x2 - 0.12}] [expr {$y + 1.26}]
    rect m2 [expr {$x1 + 0.05}] [expr {$y + 0.9}] [expr {$x2 - 0.05}] [expr {$y + 1.9}]
    rect via2 [expr {$x1 + 0.12}] [expr {$y + 1.5}] [expr {$x2 - 0.12}] [expr {$y + 1.78}]
}

# A drop on metal2 from an access point to the track of its net
proc drop {net x y args} {
    global track dropw
    set yt $track($net)
    rect m2 [expr {$x - $dropw / 2}] [expr {min($y, $yt) - 0.2}] \
            [expr {$x + $dropw / 2}] [expr {max($y, $yt) + 0.2}]
    via2_at $x $yt
}

proc well_tap {x y} {
    square nsd $x $y 0.41
    square nsc $x $y 0.17
    square li $x $y 0.33
    rect li [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y - 0.6}]
    li_to_m1_at $x [expr {$y - 0.6}]
    via1_at $x [expr {$y - 0.6}]
    return [expr {$y - 0.6}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Place a device centred on xc and keep its access points, tagged with its row,
# in the list named by into.
proc place {into d xc ybot row} {
    upvar #0 $into list
    lassign $d name model w l nf drain gate source
    foreach a [device $name $model $w $l $nf $drain $gate $source $xc $ybot] {
        lappend list [concat $a $row]
    }
}

# Place devices side by side from x on, and return where the row ends
proc place_row {into devices x ybot row} {
    foreach d $devices {
        lassign $d name model w l nf
        set x [expr {$x + [footprint $l $nf]}]
        place $into $d $x $ybot $row
        set x [expr {$x + [footprint $l $nf]}]
    }
    return $x
}

# A drop of one row must not cross a drop of the other row inside the channel
proc channel_span {net y} {
    global track
    return [list [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]
}

proc clashes {mine others} {
    global track dropw
    foreach a $mine {
        lassign $a net x y row
        if {![info exists track($net)] || $net in {VDD VSS}} continue
        lassign [channel_span $net $y] lo hi
        foreach b $others {
            lassign $b onet ox oy orow
            if {$orow eq $row || $onet eq $net || $onet in {VDD VSS VGP VGN}} continue
            lassign [channel_span $onet $oy] olo ohi
            if {abs($x - $ox) < $dropw + 0.2 && $lo < $ohi + 0.5 && $olo < $hi + 0.5} {
                return 1
            }
        }
    }
    return 0
}

proc track_span {net points} {
    set xs {}
    foreach a $points { if {[lindex $a 0] eq $net} { lappend xs [lindex $a 1] } }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] \
                 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
}

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
load slice
set drops {}

# row of p devices in the well of VDD
set vdd_well_hi [expr {[place_row drops $row_p_devices 2.0 $row_p p] - $gap}]

# island of input switches in the well of VCM
set island_lo [expr {$vdd_well_hi + 1.4}]
set x [place_row drops $island_devices [expr {$island_lo + 0.6}] $row_p p]
set x [expr {$x + 0.4}]
lappend drops [list VCM $x [well_tap $x [expr {$row_p + 1.6}]] p]
set island_hi [expr {$x + 0.8}]
set width [expr {$island_hi + 1.4}]

# row of n devices; a device moves right until no drop of it meets a drop of
# the row above inside the channel
set x 2.0
foreach d $row_n_devices {
    lassign $d name model w l nf drain gate source
    set x [expr {$x + [footprint $l $nf]}]
    while 1 {
        lassign [access_points $x $row_n $w $l $nf] xd xg xs
        set guess [list [list $drain $xd [expr {$row_n - 0.6}] n] \
                        [list $gate $xg [expr {$row_n + $w + 0.4}] n] \
                        [list $source $xs [expr {$row_n + $w + 0.9}] n]]
        if {![clashes $guess $drops]} break
        set x [expr {$x + 0.1}]
    }
    place drops $d $x $row_n n
    set x [expr {$x + [footprint $l $nf]}]
}
if {$x > $width} { set width [expr {$x + 0.4}] }

# wells and taps
rect nwell 0 [expr {$row_p - 1.0}] $vdd_well_hi [expr {$vdd_lo + 1.0}]
rect nwell $island_lo [expr {$row_p - 1.0}] $island_hi [expr {$row_p + 2.4}]
tap_strip nsd nsc 1.4 [expr {$vdd_well_hi - 0.6}] [expr {$vdd_lo + 0.3}]
tap_strip psd psc 1.4 [expr {$width - 1.4}] [expr {$vss_lo + 0.3}]

# Nets that continue in the core leave their tracks on metal4, side by side
# near the middle of the slice.
set core_nets {gateA gateB pdrainA pdrainB ndrainA ndrainB}
set i 0
foreach net $core_nets {
    set riser($net) [expr {$width / 2.0 - 3.0 + $i * 1.2}]
    incr i
}

# supplies, tracks and the shielded pair
rect m3 0 $vss_lo $width $vss_hi
rect m3 0 $vdd_lo $width $vdd_hi
foreach y [list $shield_lo $shield_hi] {
    rect m3 0 [expr {$y - $trackw / 2}] $width [expr {$y + $trackw / 2}]
}
foreach net [concat $channel VGP VGN] {
    if {$net in $globals} {
        set lo 0
        set hi $width
    } else {
        set points $drops
        if {$net in $core_nets} { lappend points [list $net $riser($net)] }
        lassign [track_span $net $points] lo hi
    }
    set tw [expr {$net in {VGP VGN} ? $pairw : $trackw}]
    rect m3 $lo [expr {$track($net) - $tw / 2}] $hi [expr {$track($net) + $tw / 2}]
}

# grounded shield tracks reach the ground rail at the left edge
rect m2 0.4 [expr {$track(VSS)}] 0.8 $shield_hi
via2_at 0.6 $track(VSS)
via2_at 0.6 $shield_lo
via2_at 0.6 $shield_hi

foreach a $drops { drop {*}$a }
box 0 0 0 0
puts [format "slice %.2f x %.2f um" $width $height]

# ----------------------------------------------------------------------------
# gm1: eight slices above the core, ports on metal3
# ----------------------------------------------------------------------------
# Slices are placed whole in a mirrored order that puts the centroid of every
# binary group of the trim search near the middle of the row.
set order {0 7 2 5 3 4 1 6}
set band [expr {8 * $width}]
load gm1
set pos 0
foreach k $order {
    set x0($k) [expr {$pos * $width}]
    box [u $x0($k)] 0 [u $x0($k)] 0
    getcell slice
    foreach {port net} [list EN$k EN FLP$k FLP] {
        set xs {}
        foreach a $drops { if {[lindex $a 0] eq $net} { lappend xs [lindex $a 1] } }
        set xl [expr {$x0($k) + [tcl::mathfunc::min {*}$xs]}]
        rect m3 [expr {$xl - 0.25}] [expr {$track($net) - $trackw / 2}] \
                [expr {$xl + 0.25}] [expr {$track($net) + $trackw / 2}]
        label $port c m3
    }
    incr pos
}
set slice_track(VDD) $track(VDD)
foreach net $core_nets { set slice_track($net) $track($net) }

# ----------------------------------------------------------------------------
# Core: input and tail devices on a common centroid
# ----------------------------------------------------------------------------
# Each half of a row holds one unit of every input and tail device of every
# slice, and the right half mirrors the left, so all units of a kind share the
# centre of the row. A dummy ends each row. Slices far from the middle of the
# slice band take the outer units, which keeps their tracks short.
set core_order {0 6 7 1 2 4 5 3}

proc core_unit {d k half} {
    global core_shared
    set unit [list [lindex $d 0]${half}_$k {*}[lrange $d 1 4]]
    foreach net [lrange $d 5 7] {
        lappend unit [expr {$net in $core_shared ? $net : "$net$k"}]
    }
    return $unit
}

set core_p [list [list dummyp1 {*}$dummy_p VDD VDD VDD]]
set core_n [list [list dummyn1 {*}$dummy_n VSS VSS VSS]]
foreach k $core_order {
    foreach d $core_p_units { lappend core_p [core_unit $d $k 1] }
    foreach d $core_n_units { lappend core_n [core_unit $d $k 1] }
}
foreach k [lreverse $core_order] {
    foreach d [lreverse $core_p_units] { lappend core_p [core_unit $d $k 2] }
    foreach d [lreverse $core_n_units] { lappend core_n [core_unit $d $k 2] }
}
lappend core_p [list dummyp2 {*}$dummy_p VDD VDD VDD]
lappend core_n [list dummyn2 {*}$dummy_n VSS VSS VSS]

# centres of the p units; the n row follows them shifted so that the gate
# access points of the input units line up
set core_width 0
foreach d $core_p {
    set core_width [expr {$core_width + 2 * [footprint [lindex $d 3] [lindex $d 4]]}]
}
set x [expr {($band - $core_width) / 2.0}]
set centres {}
foreach d $core_p {
    set f [footprint [lindex $d 3] [lindex $d 4]]
    lappend centres [expr {$x + $f}]
    set x [expr {$x + 2 * $f}]
}
set shift [expr {[half_span {*}[lrange [lindex $core_n 1] 3 4]] - \
                 [half_span {*}[lrange [lindex $core_p 1] 3 4]]}]

# tracks from the n row down: n nets, gates, p nets
set core_channel VCMFB1
foreach k $core_order { lappend core_channel ndrainA$k ndrainB$k ntail$k }
foreach k $core_order { lappend core_channel gateA$k }
foreach k $core_order { lappend core_channel gateB$k }
foreach k $core_order { lappend core_channel pdrainA$k pdrainB$k ptail$k }
lappend core_channel VBP

set core_vss_lo -2.4
set core_row_n  -10.2
set y [expr {$core_row_n - 1.9}]
foreach net $core_channel {
    set track($net) $y
    set y [expr {$y - $pitch}]
}
set core_chan_lo [expr {$y + $pitch}]
set core_row_p [expr {$core_chan_lo - 1.4 - 7.0}]
set core_vdd_hi [expr {$core_row_p - 1.8}]
set core_vdd_lo [expr {$core_vdd_hi - 2.4}]
set track(VSS) [expr {$core_vss_lo / 2.0}]
set track(VDD) [expr {($core_vdd_lo + $core_vdd_hi) / 2.0}]

set core_drops {}
foreach d $core_p xc $centres {
    place core_drops $d $xc $core_row_p p
}
foreach d $core_n xc $centres {
    lassign $d name model w l nf drain gate source
    set xc [expr {$xc + $shift}]
    lassign [access_points $xc $core_row_n $w $l $nf] xd xg xs
    set guess [list [list $drain $xd [expr {$core_row_n - 0.6}] n] \
                    [list $gate $xg [expr {$core_row_n + $w + 0.4}] n] \
                    [list $source $xs [expr {$core_row_n + $w + 0.9}] n]]
    if {[clashes $guess $core_drops]} { error "core unit $name meets a drop of the p row" }
    place core_drops $d $xc $core_row_n n
}

# wells and taps
rect nwell 0 [expr {$core_vdd_lo - 0.4}] $band [expr {$core_row_p + 6.2}]
tap_strip nsd nsc 1.4 [expr {$band - 1.4}] [expr {$core_vdd_lo + 0.3}]
tap_strip psd psc 1.4 [expr {$band - 1.4}] [expr {$core_vss_lo + 0.3}]
rect m3 0 $core_vss_lo $band 0
rect m3 0 $core_vdd_lo $band $core_vdd_hi

# Risers on metal4 join each slice's tracks to its tracks in the core
foreach k $order {
    foreach net $core_nets {
        set x [expr {$x0($k) + $riser($net)}]
        lappend core_drops [list $net$k $x 0 riser]
        rect m4 [expr {$x - 0.2}] $track($net$k) [expr {$x + 0.2}] $slice_track($net)
        via3_at $x $slice_track($net)
        via3_at $x $track($net$k)
    }
}

# VDD of the core reaches the slices' supply rail at both ends and between
# slices 5 and 3.
foreach x [list 1.5 [expr {4 * $width}] [expr {$band - 1.5}]] {
    rect m4 [expr {$x - 1.0}] $core_vdd_lo [expr {$x + 1.0}] [expr {$slice_track(VDD) + 1.0}]
    foreach y [list $track(VDD) $slice_track(VDD)] {
        foreach dx {-0.5 0.5} { via3_at [expr {$x + $dx}] $y }
    }
}

# Gate tracks are drawn narrow, like the pair, to keep their load on VGP and VGN
foreach net $core_channel {
    lassign [track_span $net $core_drops] lo hi
    set tw [expr {[string match gate* $net] ? $pairw : $trackw}]
    rect m3 $lo [expr {$track($net) - $tw / 2}] $hi [expr {$track($net) + $tw / 2}]
}
foreach a $core_drops {
    if {[lindex $a 3] ne "riser"} { drop {*}$a }
}
puts [format "core %.2f x %.2f um" $core_width [expr {-$core_vdd_lo}]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set track(VDD) $slice_track(VDD)
set track(VSS) [expr {($vss_lo + $vss_hi) / 2.0}]
foreach net $globals {
    set tw [expr {$net in {VGP VGN} ? $pairw : $trackw}]
    rect m3 0 [expr {$track($net) - $tw / 2}] 0.5 [expr {$track($net) + $tw / 2}]
    label $net c m3
}
foreach net {VBP VCMFB1} {
    set lo [lindex [track_span $net $core_drops] 0]
    rect m3 $lo [expr {$track($net) - $trackw / 2}] [expr {$lo + 0.5}] \
            [expr {$track($net) + $trackw / 2}]
    label $net c m3
}
box 0 0 0 0

gds write gm1.gds
quit -noprompt
