# ============================================================================
# gm1.tcl  layout of gm1, eight slices with their switches
# ============================================================================
# Devices come from the kit's Magic generators. Every terminal is brought to an
# access point on metal1, dropped on metal2 and joined on a metal3 track.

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
set channel {VCMFB1 ntail ndrainB ndrainA ncasc VBNC O1N O1P outB outA ENB EN
             FLPB FLP gateB gateA VBPC pcasc pdrainB pdrainA ptail VBP VCM}
set globals {VDD VSS VGP VGN O1P O1N VBP VBPC VBNC VCMFB1 VCM}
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
# Splits keep each schematic device's total width and length. The input
# devices of the two sides are split in halves and placed A B tail B A, so that
# the two sides of a slice share one centroid.
set row_p_devices {
    {mpenb  pfet_01v8     0.84 0.15 1 ENB     EN     VDD}
    {mpflb  pfet_01v8     0.84 0.15 1 FLPB    FLP    VDD}
    {mpoff  pfet_01v8     0.42 0.15 1 pcasc   EN     VDD}
    {mpep   pfet_01v8     0.42 0.15 1 VBPC    ENB    pcasc}
    {mpen   pfet_01v8     0.42 0.15 1 VBNC    ENB    ncasc}
    {mpca   pfet_01v8     2    0.5  2 outA    pcasc  pdrainA}
    {mpia1  pfet_01v8_lvt 5    1    2 pdrainA gateA  ptail}
    {mpib1  pfet_01v8_lvt 5    1    2 pdrainB gateB  ptail}
    {mpt    pfet_01v8     4    4    4 ptail   VBP    VDD}
    {mpib2  pfet_01v8_lvt 5    1    2 pdrainB gateB  ptail}
    {mpia2  pfet_01v8_lvt 5    1    2 pdrainA gateA  ptail}
    {mpcb   pfet_01v8     2    0.5  2 outB    pcasc  pdrainB}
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
    {mnia1  nfet_01v8_lvt 5    2    1 ndrainA gateA  ntail}
    {mnib1  nfet_01v8_lvt 5    2    1 ndrainB gateB  ntail}
    {mnt    nfet_01v8     1    1    8 ntail   VCMFB1 VSS}
    {mnib2  nfet_01v8_lvt 5    2    1 ndrainB gateB  ntail}
    {mnia2  nfet_01v8_lvt 5    2    1 ndrainA gateA  ntail}
    {mncb   nfet_01v8     2    0.5  1 outB    ncasc  ndrainB}
    {mnoa0  nfet_01v8     0.42 0.15 1 outA    FLPB   O1P}
    {mnoa1  nfet_01v8     0.42 0.15 1 outA    FLP    O1N}
    {mnob0  nfet_01v8     0.42 0.15 1 outB    FLPB   O1N}
    {mnob1  nfet_01v8     0.42 0.15 1 outB    FLP    O1P}
}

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
# Slice
# ----------------------------------------------------------------------------
load slice
set drops {}

# row of p devices in the well of VDD
set x 2.0
foreach d $row_p_devices {
    lassign $d name model w l nf drain gate source
    set x [expr {$x + [footprint $l $nf]}]
    foreach a [device $name $model $w $l $nf $drain $gate $source $x $row_p] {
        lappend drops [concat $a p]
    }
    set x [expr {$x + [footprint $l $nf]}]
}
set vdd_well_hi [expr {$x - $gap}]

# island of input switches in the well of VCM
set island_lo [expr {$vdd_well_hi + 1.4}]
set x [expr {$island_lo + 0.6}]
foreach d $island_devices {
    lassign $d name model w l nf drain gate source
    set x [expr {$x + [footprint $l $nf]}]
    foreach a [device $name $model $w $l $nf $drain $gate $source $x $row_p] {
        lappend drops [concat $a p]
    }
    set x [expr {$x + [footprint $l $nf]}]
}
set x [expr {$x + 0.4}]
lappend drops [list VCM $x [well_tap $x [expr {$row_p + 1.6}]] p]
set island_hi [expr {$x + 0.8}]
set width [expr {$island_hi + 1.4}]

# row of n devices; a device moves right until no drop of it meets a drop of
# the row above inside the channel
proc channel_span {net y row} {
    global track
    if {$row eq "p"} { return [list $track($net) $y] }
    return [list $y $track($net)]
}

proc clashes {mine others} {
    global track dropw
    foreach a $mine {
        lassign $a net x y row
        if {![info exists track($net)] || $net in {VDD VSS}} continue
        lassign [channel_span $net $y $row] lo hi
        foreach b $others {
            lassign $b onet ox oy orow
            if {$orow eq $row || $onet eq $net || $onet in {VDD VSS VGP VGN}} continue
            lassign [channel_span $onet $oy $orow] olo ohi
            if {abs($x - $ox) < $dropw + 0.2 && $lo < $ohi + 0.5 && $olo < $hi + 0.5} {
                return 1
            }
        }
    }
    return 0
}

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
    foreach a [device $name $model $w $l $nf $drain $gate $source $x $row_n] {
        lappend drops [concat $a n]
    }
    set x [expr {$x + [footprint $l $nf]}]
}
if {$x > $width} { set width [expr {$x + 0.4}] }

# wells and taps
rect nwell 0 [expr {$row_p - 1.0}] $vdd_well_hi [expr {$vdd_lo + 1.0}]
rect nwell $island_lo [expr {$row_p - 1.0}] $island_hi [expr {$row_p + 2.4}]
tap_strip nsd nsc 1.4 [expr {$vdd_well_hi - 0.6}] [expr {$vdd_lo + 0.3}]
tap_strip psd psc 1.4 [expr {$width - 1.4}] [expr {$vss_lo + 0.3}]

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
        set xs {}
        foreach a $drops { if {[lindex $a 0] eq $net} { lappend xs [lindex $a 1] } }
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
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
# Ends of the rows
# ----------------------------------------------------------------------------
# A dummy input device of each kind, every terminal on its supply, ends each
# row on both sides of the eight slices.
set edge_width 10.0
load edge
set xc [expr {$edge_width / 2}]
foreach a [device dummyp pfet_01v8_lvt 5 1 4 VDD VDD VDD $xc $row_p] { drop {*}$a }
foreach a [device dummyn nfet_01v8_lvt 5 2 2 VSS VSS VSS $xc $row_n] { drop {*}$a }
rect nwell 0 [expr {$row_p - 1.0}] $edge_width [expr {$vdd_lo + 1.0}]
tap_strip nsd nsc 1.4 [expr {$edge_width - 1.4}] [expr {$vdd_lo + 0.3}]
tap_strip psd psc 1.4 [expr {$edge_width - 1.4}] [expr {$vss_lo + 0.3}]
rect m3 0 $vss_lo $edge_width $vss_hi
rect m3 0 $vdd_lo $edge_width $vdd_hi
box 0 0 0 0

# ----------------------------------------------------------------------------
# gm1: eight slices, ports on metal3
# ----------------------------------------------------------------------------
# Slices are placed whole in a mirrored order that puts the centroid of every
# binary group of the trim search near the middle of the row.
set order {0 7 2 5 3 4 1 6}
load gm1
box 0 0 0 0
getcell edge
box [u [expr {$edge_width + 8 * $width}]] 0 [u [expr {$edge_width + 8 * $width}]] 0
getcell edge
set pos 0
foreach k $order {
    set x0 [expr {$edge_width + $pos * $width}]
    box [u $x0] 0 [u $x0] 0
    getcell slice
    foreach {port net} [list EN$k EN FLP$k FLP] {
        set xs {}
        foreach a $drops { if {[lindex $a 0] eq $net} { lappend xs [lindex $a 1] } }
        set xl [expr {$x0 + [tcl::mathfunc::min {*}$xs]}]
        rect m3 [expr {$xl - 0.25}] [expr {$track($net) - $trackw / 2}] \
                [expr {$xl + 0.25}] [expr {$track($net) + $trackw / 2}]
        label $port c m3
    }
    incr pos
}
foreach net $globals {
    set tw [expr {$net in {VGP VGN} ? $pairw : $trackw}]
    rect m3 $edge_width [expr {$track($net) - $tw / 2}] \
            [expr {$edge_width + 0.5}] [expr {$track($net) + $tw / 2}]
    label $net c m3
}
box 0 0 0 0

gds write gm1.gds
quit -noprompt
