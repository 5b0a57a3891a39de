# ----------------------------------------------------------------------------
# hinro_core.tcl - Magic layout of the OTA core
# ----------------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) hinro_core
load hinro_core

# Shared wires, vias and device placement
source [file join [file dirname [info script]] geometry.tcl]

# ============================================================================
# OTA column
# ============================================================================

# Rows stack upwards from y = 0 with 0.6 um between ring lines, or 1.5 um
# where the n-well starts.
set gap   0.6
set wellgap 1.5
# The row below is named by its first and last device.
proc nextrow {below w type spacing} {
    lassign $below first last
    set half [expr {($w + ($type eq "p" ? 1.66 : 1.57)) / 2.0}]
    set y [expr {[ringy $first t] + $spacing + $half}]
    # Stacked PMOS rows get one n-well across the gap.
    if {$type eq "p" && $spacing < 1} {
        rect nwell [expr {[ringx $first l] - 0.265}] [ringy $first t] [expr {[ringx $last r] + 0.265}] [expr {$y - $half}]
    }
    return $y
}

# ---- Tail rows ------------------------------------------------------------

# The mirrors of ibias sit in the middle of the first tail row, in the tail's
# orientation, and their cascodes in the bias row below them.
set tailn {nfet_01v8 2.5 1}
set mirrors {XMS3T 2 XMS1T 2 XMBNT 4 XMNCK 4 XMS2T 2 XMS4T 2 XMBXN 2}
set items [list [list XMTAIL1 {*}$tailn 15]]
foreach {name nf} $mirrors { lappend items [list $name {*}$tailn $nf] }
lappend items [list XMTAIL2 {*}$tailn 15]
set y1 2.035
row [expr {-[rowwidth $items] / 2.0}] $y1 $items
rails XMTAIL1 XMTAIL2
set y2 [nextrow {XMTAIL1 XMTAIL2} 2.5 n $gap]
set items [list [list XMTAIL3 {*}$tailn 25] [list XMTAIL4 {*}$tailn 25]]
row [expr {-[rowwidth $items] / 2.0}] $y2 $items
rails XMTAIL3 XMTAIL4

# Gates on the outer bars, sources into the plate between the rows.
set ibias1 [gatebar XMTAIL1 b [expr {[ringx XMTAIL1 l] + 0.5}] [expr {[ringx XMTAIL2 r] - 0.5}]]
set ibias2 [gatebar XMTAIL3 t [expr {[ringx XMTAIL3 l] + 0.5}] [expr {[ringx XMTAIL4 r] - 0.5}]]
foreach name [list XMTAIL1 {*}[dict keys $mirrors] XMTAIL2] { barvias $name s 0.6; barvias $name d -0.6 }
foreach name {XMTAIL3 XMTAIL4} { barvias $name s -0.6; barvias $name d 0.6 }
set tailleft  [ringx XMTAIL1 l]
set tailright [ringx XMTAIL2 r]
rect m1 [ringx XMTAIL3 l] [ringy XMTAIL1 t] [ringx XMTAIL4 r] [ringy XMTAIL3 b]
rect m2 $tailleft [expr {$y1 + 0.44}] $tailright [expr {$y2 - 0.44}]
for {set x [expr {[ringx XMTAIL3 l] + 0.6}]} {$x < [ringx XMTAIL4 r] - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [ringy XMTAIL1 t] h; via1 $x [ringy XMTAIL3 b] h
}

# Drain tracks, one per device; the two halves of the second row share one.
proc drains {name dy} {
    set y [expr {[get $name y] + $dy}]
    hwire m2 [expr {[barx $name 0] - 0.2}] [expr {[barx $name [expr {[get $name nf] & ~1}]] + 0.2}] $y
    return $y
}
foreach name [list XMTAIL1 {*}[dict keys $mirrors] XMTAIL2] { set drainy($name) [drains $name -0.6] }
hwire m2 -17.5 -16.8 $drainy(XMTAIL1)
hwire m2 16.8 17.5 $drainy(XMTAIL2)
set ntail2 [expr {$y2 + 0.6}]
hwire m2 [expr {[barx XMTAIL3 0] - 0.2}] [expr {[barx XMTAIL4 24] + 0.2}] $ntail2

# ---- Bias row --------------------------------------------------------------

# The mirror cascodes, the vbnc follower and the vsum replica hang below the
# first tail row with their top ring lines at -0.6, so each mirror drain drops
# on metal2 into the source beneath it.
set cascoden {nfet_01v8 3.2 0.4}
set y0 -2.985
row -14.655 $y0 [list [list XMS3C {*}$cascoden 1] [list XMS1C {*}$cascoden 1] [list XMBNC {*}$cascoden 2]]
row 8.15 $y0 [list [list XMS2C {*}$cascoden 1] [list XMS4C {*}$cascoden 1] [list XMSUMA {*}$cascoden 1]]
mos XMNCF nfet_01v8_lvt 10 0.5 5 1.29 -6.385
mos XMNCA nfet_01v8 10.5 0.75 1 6.46 -6.635
mos XMSUMB nfet_01v8 0.8 1 1 15.455 -1.785
rails XMS3C XMBNC
rails XMS2C XMSUMA
foreach name {XMNCF XMNCA XMSUMB} { rails $name $name }
rect m1 [ringx XMS3C l] [ringy XMS3C t] [ringx XMTAIL2 r] [ringy XMTAIL1 b]

# Gates: vsum on the bottom bars, joined below the row.
foreach {first last} {XMS3C XMBNC XMS2C XMSUMA} {
    gatebar $first t [expr {[fingerx $first 0] - 0.18}] [expr {[fingerx $last [expr {[get $last nf] - 1}]] + 0.18}]
    set vsumbar [gatebar $first b [expr {[fingerx $first 0] - 0.18}] [expr {[fingerx $last [expr {[get $last nf] - 1}]] + 0.18}]]
}
gatebar XMNCF t
set vsumfollower [gatebar XMNCF b]
gatebar XMSUMB t
set vsumtriode [gatebar XMSUMB b 14.2]
gatebar XMNCA t
gatebar XMNCA b [expr {[barx XMNCA 0] - 0.115}]
rect m1 [expr {[barx XMNCA 0] - 0.115}] [pady XMNCA b] [expr {[barx XMNCA 0] + 0.115}] [expr {[get XMNCA y] - 3.5}]
rect m1 [expr {[barx XMSUMA 0] - 0.115}] [pady XMSUMA b] [expr {[barx XMSUMA 0] + 0.115}] [expr {$y0 - 1.6}]
set vsumline -13.0
hwire m2 -12.1 14.6 $vsumline
foreach {x y} [list -11.91 $vsumbar 1.29 $vsumfollower 10.895 $vsumbar] {
    via1 $x $y h
    vwire m2 $x $vsumline $y 0.32
}

# Sources up to the mirror drains.
foreach name {XMS3C XMS1C XMBNC XMS2C XMS4C} { barvias $name s 0.9 }
barvias XMNCF s 4.0
via1 [barx XMNCA 1] -2.385
hwire m2 [expr {[barx XMNCF 1] - 0.2}] [expr {[barx XMNCA 1] + 0.2}] -2.385
foreach x [list [barx XMS3C 1] [barx XMS1C 1] [barx XMS4C 1] [barx XMNCF 3] [barx XMNCF 5]] {
    vwire m2 $x [expr {$y0 + 0.74}] [expr {$y1 - 0.6}] 0.32
}
hwire m2 [expr {[barx XMBNC 1] - 0.2}] -7.44 [expr {$y0 + 0.9}]
vwire m2 -7.6 [expr {$y0 + 0.74}] [expr {$y1 - 0.6}] 0.32
hwire m2 7.54 [expr {[barx XMS2C 1] + 0.2}] [expr {$y0 + 0.9}]
vwire m2 7.7 [expr {$y0 + 0.74}] [expr {$y1 - 0.6}] 0.32
via1 [barx XMSUMA 1] [get XMSUMB y]
via1 [barx XMSUMB 0] [get XMSUMB y]
hwire m2 [expr {[barx XMSUMA 1] - 0.2}] [expr {[barx XMSUMB 0] + 0.2}] [get XMSUMB y]
via1 [barx XMSUMB 1] [get XMSUMB y]
vwire m2 [barx XMSUMB 1] [get XMSUMB y] [ringy XMSUMB t] 0.32
via1 [barx XMSUMB 1] [ringy XMSUMB t] h

# Drains out to the bias bus.
foreach {name dy x1 x2} {XMS3C -0.6 -14.6 {} XMS1C -1.2 -13.79 {} XMBNC -0.6 -12.99 {} XMS2C -0.6 {} 15.39 XMS4C -1.2 {} 16.19} {
    set y [expr {$y0 + $dy}]
    barvias $name d $dy
    set x0 [barx $name 0]
    set x3 [barx $name [expr {[get $name nf] & ~1}]]
    if {$x1 eq {}} { set x1 [expr {$x0 - 0.2}] }
    if {$x2 eq {}} { set x2 [expr {$x3 + 0.2}] }
    hwire m2 $x1 $x2 $y
    set drainy($name) $y
}
barvias XMNCF d -2.0
hwire m2 [expr {[barx XMNCF 0] - 0.2}] [expr {[barx XMNCF 4] + 0.2}] -8.385
via1 [barx XMNCA 0] -7.5
up [barx XMNCA 0] -7.5 m4
up [barx XMNCF 0] -8.385 m4

# ---- NMOS input pair ------------------------------------------------------

# ABBAABBA in one row, a dummy at each end. P side (A) gates on the top bars,
# N side (B) on the bottom bars.
proc pattern {prefix_a prefix_b units} {
    set names {}
    set count(a) 0
    set count(b) 0
    foreach letter [split $units ""] {
        set side [string tolower $letter]
        incr count($side)
        lappend names [expr {$side eq "a" ? $prefix_a : $prefix_b}]$count($side)
    }
    return $names
}

set pair [list XDNL {*}[pattern XMINP XMINN ABBAABBA] XDNR]
set items {}
foreach name $pair { lappend items [list $name nfet_01v8 8 0.4 2] }
set y3 [nextrow {XMTAIL3 XMTAIL4} 8 n $gap]
row [expr {-[rowwidth $items] / 2.0}] $y3 $items
rails XDNL XDNR
dummy XDNL; dummy XDNR
foreach name [lrange $pair 1 end-1] {
    set up [gatebar $name t]
    set down [gatebar $name b]
    if {[string match XMINP* $name]} {
        via1 [get $name x] $up h
        barvias $name d 3.0
    } else {
        via1 [get $name x] $down h
        barvias $name d 2.2
    }
    barvias $name s -2.6
}
set inp_y $up
set inn_y $down
hwire m2 [ringx XDNL l] [ringx XDNR r] $inp_y
hwire m2 [ringx XDNL l] [ringx XDNR r] $inn_y
hwire m2 -9.8 9.8 [expr {$y3 + 3.0}]
hwire m2 -9.8 9.8 [expr {$y3 + 2.2}]
hwire m2 -11.2 11.2 [expr {$y3 - 2.6}]

# ---- NMOS cascodes --------------------------------------------------------

# ABBAABBA in units of three 12 um fingers.
set cascn [pattern XMNCP XMNCN ABBAABBA]
set items {}
foreach name $cascn { lappend items [list $name nfet_01v8 12 0.75 3] }
set y4 [nextrow {XDNL XDNR} 12 n $gap]
row [expr {-[rowwidth $items] / 2.0}] $y4 $items
rails [lindex $cascn 0] [lindex $cascn end]
rect m1 [ringx XDNL l] [ringy XMTAIL3 t] [ringx XDNR r] [ringy XDNL b]
rect m1 [ringx XDNL l] [ringy XDNL t] [ringx XDNR r] [ringy [lindex $cascn 0] b]
set vbnc_y [gatebar [lindex $cascn 0] t [expr {[fingerx [lindex $cascn 0] 0] - 0.355}] \
    [expr {[fingerx [lindex $cascn end] 2] + 0.355}]]

# A unit of three fingers ends on a source bar, so the units right of the
# axis take their drains on the odd bars and the row stays mirror-symmetric.
foreach name $cascn {
    if {[get $name x] < 0} { lassign {d s} drain source } else { lassign {s d} drain source }
    if {[string match XMNCP* $name]} {
        barvias $name $drain 3.0; barvias $name $source -2.2
    } else {
        barvias $name $drain 2.2; barvias $name $source -3.0
    }
}
set x1 [barx [lindex $cascn 0] 0]
set x2 [barx [lindex $cascn end] 3]
foreach dy {3.0 2.2 -2.2 -3.0} { hwire m2 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y4 + $dy}] }

# ---- PMOS input pair ------------------------------------------------------

set ppair [list XDPL {*}[pattern XMPINP XMPINN ABBAABBA] XDPR]
set items {}
foreach name $ppair { lappend items [list $name pfet_01v8 9 0.5 2] }
set y5 [nextrow [list [lindex $cascn 0] [lindex $cascn end]] 9 p $wellgap]
row [expr {-[rowwidth $items] / 2.0}] $y5 $items
rails XDPL XDPR
dummy XDPL; dummy XDPR
foreach name [lrange $ppair 1 end-1] {
    set up [gatebar $name t]
    set down [gatebar $name b]
    if {[string match XMPINP* $name]} {
        via1 [get $name x] $up h
        barvias $name d -3.6
    } else {
        via1 [get $name x] $down h
        barvias $name d -2.8
    }
    barvias $name s 3.0
    barvias $name s 2.2
}
set pgp_y $up
set pgn_y $down
hwire m2 [ringx XDPL l] [ringx XDPR r] $pgp_y
hwire m2 [ringx XDPL l] [ringx XDPR r] $pgn_y
hwire m2 -10.8 10.8 [expr {$y5 - 3.6}]
hwire m2 -10.8 10.8 [expr {$y5 - 2.8}]
hwire m2 -12.2 12.2 [expr {$y5 + 3.0}]
hwire m2 -12.2 12.2 [expr {$y5 + 2.2}]

# ---- PMOS tail rows -------------------------------------------------------

set tailp {pfet_01v8 5 1}
set y6 [nextrow {XDPL XDPR} 5 p $gap]
set items [list [list XMPTAIL1 {*}$tailp 14] [list XMBPT1 {*}$tailp 2] [list XMPTAIL2 {*}$tailp 14]]
row [expr {-[rowwidth $items] / 2.0}] $y6 $items
rails XMPTAIL1 XMPTAIL2
set y7 [nextrow {XMPTAIL1 XMPTAIL2} 5 p $gap]
set items [list [list XMPTAIL3 {*}$tailp 14] [list XMBPT2 {*}$tailp 2] [list XMPTAIL4 {*}$tailp 14]]
row [expr {-[rowwidth $items] / 2.0}] $y7 $items
rails XMPTAIL3 XMPTAIL4
set ptailleft  [ringx XMPTAIL1 l]
set ptailright [ringx XMPTAIL2 r]
set vbpt1 [gatebar XMPTAIL1 b [expr {$ptailleft + 0.5}] [expr {$ptailright - 0.5}]]
set vbpt2 [gatebar XMPTAIL3 t [expr {$ptailleft + 0.5}] [expr {$ptailright - 0.5}]]
foreach name {XMPTAIL1 XMBPT1 XMPTAIL2} { barvias $name s 1.2; set drainy($name) [drains $name -1.2]; barvias $name d -1.2 }
foreach name {XMPTAIL3 XMBPT2 XMPTAIL4} { barvias $name s -1.2; set drainy($name) [drains $name 1.2]; barvias $name d 1.2 }
rect m1 $ptailleft [ringy XMPTAIL1 t] $ptailright [ringy XMPTAIL3 b]
rect m2 $ptailleft [expr {$y6 + 1.04}] $ptailright [expr {$y7 - 1.04}]
for {set x [expr {$ptailleft + 0.6}]} {$x < $ptailright - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [ringy XMPTAIL1 t] h; via1 $x [ringy XMPTAIL3 b] h
}

# ---- PMOS cascodes --------------------------------------------------------

set cascp [pattern XMPCP XMPCN ABBAABBA]
set items {}
foreach name $cascp { lappend items [list $name pfet_01v8 10 0.5 4] }
set y8 [nextrow {XMPTAIL3 XMPTAIL4} 10 p $gap]
row [expr {-[rowwidth $items] / 2.0}] $y8 $items
rails [lindex $cascp 0] [lindex $cascp end]
set vbpc_y [gatebar [lindex $cascp 0] t [expr {[fingerx [lindex $cascp 0] 0] - 0.23}] \
    [expr {[fingerx [lindex $cascp end] 3] + 0.23}]]
foreach name $cascp {
    if {[string match XMPCP* $name]} {
        barvias $name d -4.0; barvias $name s 3.2
    } else {
        barvias $name d -3.2; barvias $name s 4.0
    }
}
set x1 [barx [lindex $cascp 0] 0]
set x2 [barx [lindex $cascp end] 4]
foreach dy {-4.0 -3.2 3.2 4.0} { hwire m2 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y8 + $dy}] }

# ---- PMOS loads -----------------------------------------------------------

# Thirteen fingers split 7 + 6 so each side's half sits at both ends.
set loadp {pfet_01v8 6 0.5}
set y9 [nextrow [list [lindex $cascp 0] [lindex $cascp end]] 6 p $gap]
set items [list [list XMPLP1 {*}$loadp 7] [list XMPLN1 {*}$loadp 6] [list XMPLN2 {*}$loadp 7] [list XMPLP2 {*}$loadp 6]]
row [expr {-[rowwidth $items] / 2.0}] $y9 $items
rails XMPLP1 XMPLP2
set y10 [nextrow {XMPLP1 XMPLP2} 6 p $gap]
set items [list [list XMPMP1 {*}$loadp 6] [list XMPMN1 {*}$loadp 7] [list XMPMN2 {*}$loadp 6] [list XMPMP2 {*}$loadp 7]]
row [expr {-[rowwidth $items] / 2.0}] $y10 $items
rails XMPMP1 XMPMP2
set loadleft  [ringx XMPLP1 l]
set loadright [ringx XMPLP2 r]
set vbp_y [gatebar XMPLP1 b [expr {[fingerx XMPLP1 0] - 0.23}] [expr {[fingerx XMPLP2 5] + 0.23}]]
set cmc_y [gatebar XMPMP1 t [expr {[fingerx XMPMP1 0] - 0.23}] [expr {[fingerx XMPMP2 6] + 0.23}]]
foreach name {XMPLP1 XMPLN1 XMPLN2 XMPLP2} {
    barvias $name s 1.5
    barvias $name d [expr {[string match XMPLP* $name] ? -2.0 : -1.2}]
}
foreach name {XMPMP1 XMPMN1 XMPMN2 XMPMP2} {
    barvias $name s -1.5
    barvias $name d [expr {[string match XMPMP* $name] ? 2.0 : 1.2}]
}
hwire m2 [expr {[barx XMPLP1 0] - 0.2}] [expr {[barx XMPLP2 6] + 0.2}] [expr {$y9 - 2.0}]
hwire m2 [expr {[barx XMPLP1 0] - 0.2}] [expr {[barx XMPLP2 6] + 0.2}] [expr {$y9 - 1.2}]
hwire m2 [expr {[barx XMPMP1 0] - 0.2}] [expr {[barx XMPMP2 6] + 0.2}] [expr {$y10 + 2.0}]
hwire m2 [expr {[barx XMPMP1 0] - 0.2}] [expr {[barx XMPMP2 6] + 0.2}] [expr {$y10 + 1.2}]
rect m1 $loadleft [ringy XMPLP1 t] $loadright [ringy XMPMP1 b]
rect m2 $loadleft [expr {$y9 + 1.34}] $loadright [expr {$y10 - 1.34}]
for {set x [expr {$loadleft + 0.6}]} {$x < $loadright - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [ringy XMPLP1 t] h; via1 $x [ringy XMPMP1 b] h
}

# ---- Bias PMOS row ---------------------------------------------------------

# Diode: a bottom gate bar run out to drain bar k and joined to it.
proc diode {name k x2} {
    set bar [barx $name $k]
    set y [gatebar $name b [expr {min($bar - 0.115, [fingerx $name 0] - 0.23)}] $x2]
    rect m1 [expr {$bar - 0.115}] [expr {[pady $name b] + 0.115}] [expr {$bar + 0.115}] \
        [expr {[get $name y] - [get $name w] / 2.0}]
    return $y
}

set y11 [nextrow {XMPMP1 XMPMP2} 6 p $gap]
set items [list [list XMSLA pfet_01v8 6 1 1] [list XMSLB pfet_01v8 6 1 1]]
foreach name {XMBPL XMBPC XMPCA XMBXP XMSUMS XMNCS} { lappend items [list $name {*}$loadp 2] }
row [expr {-[rowwidth $items] / 2.0}] $y11 $items
rails XMSLA XMNCS
diode XMSLA 0 [expr {[fingerx XMSLB 0] + 0.48}]
set vbpload [gatebar XMBPL b]
gatebar XMBPC b [expr {[fingerx XMBPC 0] - 0.23}] [expr {[barx XMPCA 2] + 0.115}]
rect m1 [expr {[barx XMPCA 2] - 0.115}] [expr {[pady XMPCA b] + 0.115}] [expr {[barx XMPCA 2] + 0.115}] [expr {$y11 - 3.0}]
diode XMBXP 0 [expr {[fingerx XMNCS 1] + 0.23}]

# Sources on the vdd plate above the drain levels.
foreach name {XMSLA XMSLB XMBPL XMBXP XMSUMS XMNCS} { barvias $name s 2.3 }
rect m2 [ringx XMSLA l] [expr {$y11 + 2.14}] [ringx XMNCS r] [expr {[ringy XMSLA t] + 0.15}]
for {set x [expr {[ringx XMSLA l] + 0.6}]} {$x < [ringx XMNCS r] - 0.5} {set x [expr {$x + 2.0}]} {
    via1 $x [ringy XMSLA t] h
}

# Drains at four levels, each run out to its bus riser.
foreach {name which dy} {XMSLA d -0.5 XMSLB d -0.5 XMBPL d -0.5 XMBPC s -0.5 XMBPC d -2.3
                         XMPCA d -2.3 XMPCA s -0.5 XMBXP d -1.7 XMSUMS d -1.1 XMNCS d -0.5} {
    barvias $name $which $dy
}
set sva11 [expr {$y11 - 0.5}]
hwire m2 [expr {[barx XMSLA 0] - 0.2}] [expr {[barx XMSLA 0] + 0.2}] $sva11
hwire m2 [expr {[barx XMSLB 0] - 0.2}] [expr {[barx XMSLB 0] + 0.2}] $sva11
hwire m2 [expr {[barx XMBPL 0] - 0.2}] [expr {[barx XMBPC 1] + 0.2}] [expr {$y11 - 0.5}]
hwire m2 -13.79 [expr {[barx XMBPC 2] + 0.2}] [expr {$y11 - 2.3}]
via1 [get XMBPL x] $vbpload h
vwire m2 [get XMBPL x] $vbpload [expr {$y11 - 2.3}] 0.32
hwire m2 [expr {[barx XMPCA 0] - 0.2}] 15.39 [expr {$y11 - 2.3}]
hwire m2 [expr {[barx XMPCA 1] - 0.2}] 2.72 [expr {$y11 - 0.5}]
hwire m2 [expr {[barx XMBXP 0] - 0.2}] 13.79 [expr {$y11 - 1.7}]
hwire m2 [expr {[barx XMSUMS 0] - 0.2}] 14.59 [expr {$y11 - 1.1}]
hwire m2 [expr {[barx XMNCS 0] - 0.2}] 12.99 [expr {$y11 - 0.5}]

# ---- Replica and cascode-gate PMOS ----------------------------------------

set base12 [expr {[ringy XMSLA t] + $gap}]
row -4.08 [expr {$base12 + 3.33}] [list [list XMPMA pfet_01v8 5 0.5 2] [list XMBPI pfet_01v8 5 0.5 2]]
mos XMPMB pfet_01v8 1.8 1 1 -5.895 [expr {$base12 + 1.73}]
mos XMPCB pfet_01v8 2.7 1 1 3.175 [expr {$base12 + 2.18}]
rect nwell [expr {[ringx XMSLA l] - 0.265}] [ringy XMSLA t] [expr {[ringx XMNCS r] + 0.265}] $base12
rect nwell [expr {[ringx XMPMB l] - 0.265}] $base12 [expr {[ringx XMPCB r] + 0.265}] [ringy XMPMA t]
rails XMPMA XMBPI
rails XMPMB XMPMB
rails XMPCB XMPCB

# vpcm on one bottom bar across the replica, its cascode and its triode device.
gatebar XMPMB b [expr {[fingerx XMPMB 0] - 0.48}] [expr {[fingerx XMBPI 1] + 0.23}]
rect m1 [expr {[barx XMPMA 0] - 0.115}] [expr {[pady XMPMA b] + 0.115}] [expr {[barx XMPMA 0] + 0.115}] \
    [expr {[get XMPMA y] - 2.5}]
set vbpcgate [gatebar XMPCB t]
gatebar XMPCB b
gatebar XMPMB t
via1 [get XMPCB x] $vbpcgate h
hwire m2 [get XMPCB x] 15.39 $vbpcgate

set drain12 [expr {$base12 + 4.5}]
barvias XMPMA d [expr {$drain12 - [get XMPMA y]}]
barvias XMBPI d [expr {$drain12 - [get XMPMA y]}]
hwire m2 -14.59 [expr {[barx XMPMA 2] + 0.2}] $drain12
hwire m2 [expr {[barx XMBPI 0] - 0.2}] 16.19 $drain12
set pm1 [expr {[get XMPMB y] + 0.5}]
via1 [barx XMPMB 0] $pm1
via1 [barx XMPMA 1] $pm1
hwire m2 [expr {[barx XMPMB 0] - 0.2}] [expr {[barx XMPMA 1] + 0.2}] $pm1
via1 [barx XMBPI 1] $pm1
via1 [barx XMPCB 0] $pm1
foreach name {XMPMB XMPCB} {
    set x [barx $name 1]
    set y [expr {[get $name y] - 0.5}]
    via1 $x $y
    vwire m2 $x [expr {$y + 0.16}] [expr {[ringy XMSLA t] - 0.1}] 0.32
}

# ---- CMFB servo NMOS ------------------------------------------------------

set base13 [expr {[ringy XMPMA t] + $wellgap}]
row -5.72 [expr {$base13 + 2.785}] [list [list XMSA nfet_01v8 4 2 2] [list XMSB nfet_01v8 4 2 2]]
mos XMSVT nfet_01v8 2.5 2 2 9.18 [expr {$base13 + 2.035}]
rails XMSA XMSB
rails XMSVT XMSVT
set y13 [get XMSA y]

# The tail's outer bars are its sources, on vss; its middle bar meets the
# pair's sources.
set svs [expr {$y13 - 1.2}]
foreach name {XMSA XMSB} { barvias $name s -1.2 }
via1 [barx XMSVT 1] $svs
hwire m2 [expr {[barx XMSA 1] - 0.2}] [expr {[barx XMSVT 1] + 0.2}] $svs
foreach k {0 2} {
    set x [barx XMSVT $k]
    via1 $x [expr {[get XMSVT y] + 0.9}]
    vwire m2 $x [expr {[get XMSVT y] + 0.74}] [ringy XMSVT t] 0.32
    via1 $x [ringy XMSVT t] h
}
barvias XMSA d 1.2
barvias XMSB d 0.6
set sva13 [expr {$y13 + 1.2}]
set vcmb13 [expr {$y13 + 0.6}]
hwire m2 [expr {[barx XMSLA 0] - 0.2}] [expr {[barx XMSA 2] + 0.2}] $sva13
hwire m2 [expr {[barx XMSLB 0] - 0.2}] [expr {[barx XMSB 2] + 0.2}] $vcmb13
set gs13 [gatebar XMSA t]
set vocm13 [gatebar XMSB t]

# ---- Links between the rows -----------------------------------------------

# Metal3 riser at x: via2 landings at heights, via3 to metal4 at tops.
proc riser {x heights {tops {}}} {
    set all [lsort -real [concat $heights $tops]]
    vwire m3 $x [expr {[lindex $all 0] - 0.21}] [expr {[lindex $all end] + 0.21}]
    foreach y $heights { via2 $x $y }
    foreach y $tops { via3 $x $y }
}

foreach sign {-1 1} {
    riser [expr {$sign * 17.0}] [list [expr {$y1 - 0.6}] $ntail2]
    riser [expr {$sign * 9.5}] [list $ntail2 [expr {$y3 - 2.6}]]
    riser [expr {$sign * 12.0}] [list [expr {$y5 + 3.0}] [expr {$y6 - 1.2}] [expr {$y7 + 1.2}]]
}
riser -1.0 [list [expr {$y3 + 3.0}] [expr {$y4 - 3.0}] [expr {$y5 - 3.6}]]
riser 1.0 [list [expr {$y3 + 2.2}] [expr {$y4 - 2.2}] [expr {$y5 - 2.8}]]
riser -2.5 [list [expr {$y4 + 3.0}] [expr {$y8 - 4.0}]]
riser 2.5 [list [expr {$y4 + 2.2}] [expr {$y8 - 3.2}]]
riser -4.0 [list [expr {$y8 + 3.2}] [expr {$y9 - 2.0}] [expr {$y10 + 2.0}]]
riser 4.0 [list [expr {$y8 + 4.0}] [expr {$y9 - 1.2}] [expr {$y10 + 1.2}]]
riser 0.0 [list [expr {$y6 - 1.2}] [expr {$y7 + 1.2}] $pm1]
riser [barx XMPCB 0] [list [expr {$y11 - 0.5}] $pm1]

# ---- Bias bus -------------------------------------------------------------

# The bus risers stand 0.8 um apart from |x| = 12.8 outwards, ibias, vbp,
# vpcm and vdd on the left and vbnc, vbpx, vsum, vbpc and vbpt on the right.
# Gate bar tap: via1 and via2 under a riser.
proc tap {x y} { via1 $x $y h; via2 $x $y }

set vbncjog -7.5
set vddjog -8.385
hwire m4 [barx XMNCA 0] 12.8 $vbncjog 0.4
via3 12.8 $vbncjog
hwire m4 -15.2 [barx XMNCF 0] $vddjog 0.4
via3 -15.2 $vddjog
set servotail [expr {[pady XMSVT b] - 0.035}]
gatebar XMSVT t
gatebar XMSVT b [expr {[fingerx XMSVT 0] - 0.98}] [expr {[fingerx XMSVT 1] + 0.98}]
via1 [get XMSVT x] $servotail h
hwire m2 -12.99 [expr {[get XMSVT x] + 0.16}] $servotail
riser -12.8 [list $drainy(XMBNC) $servotail]
tap -12.8 $ibias1
tap -12.8 $ibias2
rect m1 -13.8 [expr {$vbp_y - 0.15}] [expr {[fingerx XMPLP1 0] - 0.2}] [expr {$vbp_y + 0.15}]
riser -13.6 [list $drainy(XMS1C) [expr {$y11 - 2.3}]]
tap -13.6 $vbp_y
riser -14.4 [list $drainy(XMS3C) $drain12]
vwire m3 -15.2 $vddjog [expr {$y11 + 2.5}]
rect m2 -15.4 [expr {$y9 + 1.34}] $loadleft [expr {$y10 - 1.34}]
rect m2 -15.4 [expr {$y11 + 2.14}] [ringx XMSLA l] [ringy XMSLA t]
foreach y [list [expr {($y6 + $y7) / 2.0}] [expr {($y9 + $y10) / 2.0}] [expr {$y11 + 2.5}]] { via2 -15.2 $y }
riser [barx XMSLA 0] [list $sva11 $sva13]
riser [barx XMSLB 0] [list $sva11 $vcmb13]
riser 12.8 [list $vbncjog [expr {$y11 - 0.5}]]
tap 12.8 $vbnc_y
riser 13.6 [list $drainy(XMBXN) [expr {$y11 - 1.7}]]
riser 14.4 [list $vsumline [expr {$y11 - 1.1}]]
riser 15.2 [list $drainy(XMS2C) $vbpcgate]
via2 15.2 [expr {$y11 - 2.3}]
tap 15.2 $vbpc_y
riser 16.0 [list $drainy(XMS4C) $drain12]
tap 14.4 $vsumtriode
tap 16.0 $vbpt1
tap 16.0 $vbpt2

# ============================================================================
# CMFB switch blocks
# ============================================================================

# One block a side, mirrored by sign (-1 left for the P side, 1 right). Each
# column is an NMOS switch over its PMOS partner, their bars joined by two
# metal2 verticals through the 2 um gap. The inner vertical rises on metal3
# to the upper metal4 lines and the outer one drops to the lower ones. Gates
# reach metal2 tracks through metal1 stubs past the rings.

set cmfb(first)      21.3
set cmfb(pitch)      2.4
set cmfb(columns)    8
set cmfb(outer)      [expr {$cmfb(first) + $cmfb(columns) * $cmfb(pitch) - 1.2}]
set cmfb(base)       62.8
set cmfb(pmostop)    [expr {$cmfb(base) + 10.7}]
set cmfb(nmosbottom) [expr {$cmfb(pmostop) + 2.0}]
foreach {net dy} {cmc 0 outp 0.8 vcmb 1.6 otie 2.4 vocm 3.2} { set lower($net) [expr {$cmfb(base) + $dy}] }
foreach {net dy} {p1b -6.3 p2b -6.9 p1 -7.5} { set pgate($net) [expr {$cmfb(pmostop) + $dy}] }
foreach {net dy} {p1 4.2 p2 4.8 p1b 5.4} { set ngate($net) [expr {$cmfb(nmosbottom) + $dy}] }
foreach {net dy} {outp 6.2 gs 7.0 rbp 7.8 rtp 8.6} { set upper($net) [expr {$cmfb(nmosbottom) + $dy}] }

proc railstrip {x1 x2 y} {
    hwire li $x1 $x2 $y 0.17
    rail $x1 $x2 $y
}

# A column takes {name model w l clock} for its NMOS and for its PMOS (or {}),
# then the nets of the inner and outer bars. An NMOS alone takes two outer
# nets.
proc column {sign index nmos pmos inner outer} {
    global cmfb lower upper ngate pgate
    set x [expr {$sign * ($cmfb(first) + $index * $cmfb(pitch))}]
    set in [expr {$x - $sign * 0.27}]
    set out [expr {$x + $sign * 0.27}]
    set low [expr {$cmfb(pmostop) + 0.6}]
    set high [expr {$cmfb(pmostop) + 1.4}]

    lassign $nmos name model w l nclock
    set half [expr {($w + 1.57) / 2.0}]
    mos $name $model $w $l 1 $x [expr {$cmfb(nmosbottom) + $half}]
    set top [gatebar $name t]
    gatebar $name b
    vwire m1 $x $top $ngate($nclock) 0.26
    via1 $x $ngate($nclock) h
    set ny [get $name y]
    foreach k {0 1} { via1 [barx $name $k] $ny n }

    if {$pmos ne {}} {
        lassign $pmos pname pmodel pw pl pclock
        set half [expr {($pw + 1.66) / 2.0}]
        mos $pname $pmodel $pw $pl 1 $x [expr {$cmfb(pmostop) - $half}]
        set bottom [gatebar $pname b]
        gatebar $pname t
        vwire m1 $x $bottom $pgate($pclock) 0.26
        via1 $x $pgate($pclock) h
        set py [get $pname y]
        foreach k {0 1} { via1 [barx $pname $k] $py n }
    } else {
        set py $low
    }
    vwire m2 $in $py $ny 0.36
    vwire m2 $out [expr {min($py, $low)}] $ny 0.36

    if {[llength $outer] == 1} {
        riser $in $high $upper($inner)
        riser $out $low $lower($outer)
    } elseif {[lindex $outer 0] eq [lindex $outer 1]} {
        hwire m2 $in $out $low
        riser $out $low $lower([lindex $outer 0])
    } else {
        set far [expr {$x + $sign * 1.07}]
        hwire m2 $out $far $low
        riser $in $low $lower([lindex $outer 0])
        riser $far $low $lower([lindex $outer 1])
    }
}

proc block {sign columns} {
    global cmfb lower upper ngate pgate
    set index 0
    foreach item $columns {
        column $sign $index {*}$item
        incr index
    }
    set inner [expr {$sign * ($cmfb(first) - 1.2)}]
    set outer [expr {$sign * $cmfb(outer)}]
    set last [expr {$sign * ($cmfb(first) + $index * $cmfb(pitch) - 1.2)}]
    railstrip $inner $outer $cmfb(nmosbottom)
    railstrip $inner $last $cmfb(pmostop)
    rect nwell $inner [expr {$pgate(p1b) + 0.2}] $last [expr {$cmfb(pmostop) + 0.265}]
    foreach net [array names ngate] { hwire m2 $inner $outer $ngate($net) }
    foreach net [array names pgate] { hwire m2 $inner $outer $pgate($net) }
    foreach net [array names lower] { hwire m4 $inner $outer $lower($net) 0.4 }
    foreach net [array names upper] { hwire m4 $inner $outer $upper($net) 0.4 }
}

set switchn {nfet_01v8_lvt 0.42 0.15}
set switchp {pfet_01v8_lvt 0.84 0.35}
block -1 [list \
    [list [list XMONP nfet_01v8_lvt 2 0.15 p1] [list XMOPP pfet_01v8_lvt 4 0.35 p1b] outp otie] \
    [list [list XMGNP {*}$switchn p1] [list XMGPP {*}$switchp p1b] gs outp] \
    [list [list XM2NBP {*}$switchn p2] [list XM2PBP {*}$switchp p2b] rbp outp] \
    [list [list XM1NBP {*}$switchn p1] [list XM1PBP {*}$switchp p1b] rbp vocm] \
    [list [list XM1NTP {*}$switchn p1] [list XM1PTP {*}$switchp p1b] rtp vcmb] \
    [list [list XM2NTP {*}$switchn p2] [list XM2PTP {*}$switchp p2b] rtp cmc] \
    [list [list XM1NC nfet_01v8_lvt 1.5 0.15 p1] {} {} {cmc vcmb}] \
    [list [list XM1ND nfet_01v8_lvt 0.75 0.15 p1b] {} {} {cmc cmc}]]
block 1 [list \
    [list [list XMONN nfet_01v8_lvt 2 0.15 p1] [list XMOPN pfet_01v8_lvt 4 0.35 p1b] outp otie] \
    [list [list XMGNN {*}$switchn p1] [list XMGPN {*}$switchp p1b] gs outp] \
    [list [list XM2NBN {*}$switchn p2] [list XM2PBN {*}$switchp p2b] rbp outp] \
    [list [list XM1NBN {*}$switchn p1] [list XM1PBN {*}$switchp p1b] rbp vocm] \
    [list [list XM1NTN {*}$switchn p1] [list XM1PTN {*}$switchp p1b] rtp vcmb] \
    [list [list XM2NTN {*}$switchn p2] [list XM2PTN {*}$switchp p2b] rtp cmc] \
    [list [list XMHN {*}$switchn p1b] [list XMHP {*}$switchp p1] gs vocm]]

# ---- Output tie resistor --------------------------------------------------

# XRTIE takes the free eighth column of the N side block, out of its n-well,
# with the top side of its guard ring on the NMOS rail. The kit generates a
# 0.35 um wide high-resistance poly resistor as its 0p35 cell, which Magic
# extracts under that name and LVS matches to the schematic's res_high_po.
set x [expr {$cmfb(first) + 7 * $cmfb(pitch)}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRTIE w 0.35 l 1.3
set def [instance list celldef XRTIE]
select cell XRTIE
delete
set y [expr {$cmfb(nmosbottom) - [lindex [cellname list property $def FIXED_BBOX] 3] * 0.005}]
getcell $def child 0 0 parent [um $x] [um $y]
identify XRTIE

# Each end contact reaches its lower line on a riser beside the body.
foreach {dy dx net} {1.68 -0.75 vocm -1.68 0.75 otie} {
    set end [expr {$y + $dy}]
    via1 $x $end
    hwire m2 $x [expr {$x + $dx}] $end
    riser [expr {$x + $dx}] $end $lower($net)
}

# ---- Links of the blocks --------------------------------------------------

# Clocks: the gate tracks of a block meet in its inner margin and rise to
# metal4 lines across the core.
set clock(p1)  [expr {$upper(rtp) + 0.8}]
set clock(p1b) [expr {$upper(rtp) + 1.6}]
set clock(p2)  [expr {$upper(rtp) + 2.4}]
set clock(p2b) [expr {$upper(rtp) + 3.2}]
foreach sign {-1 1} {
    foreach {net x ys} [list p1b 19.7 [list $pgate(p1b) $ngate(p1b)] p1 18.9 [list $pgate(p1) $ngate(p1)] \
                            p2 18.1 [list $ngate(p2)] p2b 17.3 [list $pgate(p2b)]] {
        set x [expr {$sign * $x}]
        riser $x $ys $clock($net)
        foreach y $ys { hwire m2 $x [expr {$sign * ($cmfb(first) - 1.2)}] $y }
    }
}
foreach net {p1 p1b p2 p2b} { hwire m4 -19.9 19.9 $clock($net) 0.4 }

# Lines that cross the core.
foreach net {vcmb otie vocm} { hwire m4 -20.1 20.1 $lower($net) 0.4 }
hwire m4 -20.1 20.1 $upper(gs) 0.4
foreach sign {-1 1} {
    set x [expr {$sign * 2.5}]
    hwire m4 $x [expr {$sign * 20.1}] $lower(outp) 0.4
    hwire m4 $x [expr {$sign * 20.1}] $upper(outp) 0.4
    riser $x [expr {$y8 + ($sign < 0 ? -4.0 : -3.2)}] [list $lower(outp) $upper(outp)]
    set x [expr {$sign * 11.9}]
    hwire m4 $x [expr {$sign * 20.1}] $lower(cmc) 0.4
    riser $x $cmc_y $lower(cmc)
    tap $x $cmc_y
}
rect m1 -12.1 [expr {$cmc_y - 0.15}] 12.1 [expr {$cmc_y + 0.15}]

# Servo gates and output reach the lines on their own risers.
rect m1 -6.7 [expr {$gs13 - 0.15}] [expr {[fingerx XMSA 0] - 0.98}] [expr {$gs13 + 0.15}]
rect m1 [expr {[fingerx XMSB 1] + 0.98}] [expr {$vocm13 - 0.15}] 7.2 [expr {$vocm13 + 0.15}]
riser -6.5 $gs13 $upper(gs)
tap -6.5 $gs13
riser 7.0 $vocm13 $lower(vocm)
tap 7.0 $vocm13
riser [barx XMSLB 0] $sva11 $lower(vcmb)

# vdd across the gap between the PMOS cascodes and loads, to both blocks.
set vddline [expr {([ringy XMPCP1 t] + [ringy XMPLP1 b]) / 2.0}]
hwire m2 -20.5 20.5 $vddline
via2 -15.2 $vddline
foreach sign {-1 1} {
    vwire m2 [expr {$sign * 20.3}] $cmfb(pmostop) $vddline 0.32
    via1 [expr {$sign * 20.3}] $cmfb(pmostop)
    rect m1 [expr {$sign * 20.1}] [expr {$cmfb(pmostop) - 0.15}] [expr {$sign * 20.45}] [expr {$cmfb(pmostop) + 0.15}]
}

# ---- CMFB capacitors ------------------------------------------------------

# Sense and refresh capacitors mirror about the axis, bottom-plate strips
# towards it, each plate on its own short stub.
foreach {sign side orient} {-1 P 0 1 N h} {
    set sense XCS$side
    set refresh XCR$side
    cap $sense 11.05 [expr {$sign * 31.0}] [expr {$lower(cmc) - 1.5 - 5.725}] $orient
    cap $refresh 4.85 [expr {$sign * 34.5}] [expr {$upper(rtp) + 1.6 + 2.625}] $orient
    set top [plate $sense top]
    vwire m4 [expr {$sign * 33.0}] [lindex $top 3] $lower(cmc)
    set bottom [plate $sense bottom]
    vwire m3 [expr {$sign * 28.6}] [expr {[lindex $bottom 3] - 0.1}] [expr {$lower(outp) + 0.21}]
    via3 [expr {$sign * 28.6}] $lower(outp)
    set top [plate $refresh top]
    vwire m4 [expr {$sign * 35.5}] $upper(rtp) [lindex $top 1]
    set bottom [plate $refresh bottom]
    vwire m3 [expr {$sign * 32.0}] [expr {$upper(rbp) - 0.21}] [expr {[lindex $bottom 1] + 0.1}]
    via3 [expr {$sign * 32.0}] $upper(rbp)
}

# ============================================================================
# Coupling capacitors
# ============================================================================

# Cc sits beside the two input pairs with its top plate on metal4 towards
# the axis and its bottom-plate strip outwards, where the restore switches
# are. The PMOS-gate riser of each side climbs to the top track of the PMOS
# pair, so both sides carry the same length of metal3.
set couplingy 17.15
cap XCCP 15.5 -26.5 $couplingy h
cap XCCN 15.5 26.5 $couplingy
foreach {sign name summing} [list -1 XCCP $inp_y 1 XCCN $inn_y] {
    set x [expr {$sign * 11.9}]
    up $x $summing m4
    hwire m4 $x [expr {$sign * 18.4}] $summing 0.4
    set bottom [plate $name bottom]
    set x [expr {$sign * 17.0}]
    rect m3 [expr {$sign * 18.3}] [expr {[lindex $bottom 3] - 0.8}] [expr {$sign * 16.8}] [lindex $bottom 3]
    vwire m3 $x [expr {[lindex $bottom 3] - 0.8}] [expr {$pgp_y + 0.21}]
    hwire m2 [expr {$sign * 13.4}] [expr {$sign * 17.19}] [expr {$sign < 0 ? $pgp_y : $pgn_y}]
    via2 $x [expr {$sign < 0 ? $pgp_y : $pgn_y}]
}

# ---- Restore switches -----------------------------------------------------

# Their p1 and p1b feeds come down from the switch block on metal2, which
# may pass under the capacitors where metal3 may not.
set vpcmline 8.5
hwire m4 -38.8 38.8 $vpcmline 0.4
via3 -14.4 $vpcmline
foreach {sign set reset} {-1 XMRSP XMRDP 1 XMRSN XMRDN} {
    set x [expr {$sign * 37.6}]
    mos $set nfet_01v8 0.42 0.15 1 $x 19.0
    mos $reset nfet_01v8 0.42 0.15 1 $x 16.4
    set p1y [gatebar $set t]
    gatebar $set b
    gatebar $reset t
    set p1by [gatebar $reset b]
    rails $set $set
    rails $reset $reset
    set in [expr {$x - $sign * 0.22}]
    set out [expr {$x + $sign * 0.22}]
    foreach {px py} [list $in 19.0 $out 19.0 $in 16.4 $out 16.4] { via1 $px $py n }
    vwire m2 $in 16.24 19.16 0.26
    hwire m2 $in $out 16.4 0.26
    hwire m2 $in [expr {$x - $sign * 1.0}] 17.7
    up [expr {$x - $sign * 1.0}] 17.7 m4
    hwire m4 [expr {$x - $sign * 1.0}] [expr {$sign * 34.9}] 17.7 0.4
    hwire m2 $out [expr {$x + $sign * 1.0}] 19.0 0.26
    riser [expr {$x + $sign * 1.0}] 19.0 $vpcmline
    foreach {net at y} [list p1 40.0 $p1y p1b 40.8 $p1by] {
        set xr [expr {$sign * $at}]
        vwire m2 $xr $y $ngate($net) 0.32
        hwire m2 $xr [expr {$sign * 36.5}] $ngate($net)
        hwire m2 $xr $x $y
        via1 $x $y h
    }
}

# ============================================================================
# Decoupling capacitors
# ============================================================================

# Bottom plates tie to the supply plates of the tail rows (vss), the PMOS
# tails (vdd) and the bias PMOS row (vdd) through tabs beside the MIM, since
# via2 may not sit under it. XCDNC, beside the PMOS pair on the left, taps
# the left vss trunk instead.
proc tab {x1 y1 x2 y2 vias} {
    rect m3 $x1 $y1 $x2 $y2
    foreach {x y} $vias { via2 $x $y }
}

set cornerx 30.33
cap XCDBN 22 -$cornerx -4.2 h
cap XCDPM 22 $cornerx -4.2
cap XCDNC 22 -$cornerx 37.5 h
cap XCDPT 22 $cornerx 37.5
set topy [expr {[lindex [plate XCRP bottom] 3] + 1.35 + 11.2}]
cap XCDBP 22 -$cornerx $topy h
cap XCDPC 22 $cornerx $topy
rect m2 [ringx XMNCS r] [expr {$y11 + 2.14}] 19.0 [ringy XMSLA t]
rect m2 -19.0 [expr {$y11 + 2.14}] -15.4 [ringy XMSLA t]
foreach sign {-1 1} {
    tab [expr {$sign * 18.4}] 3.4 [expr {$sign * 17.7}] 5.6 [list [expr {$sign * 18.05}] 3.9 [expr {$sign * 18.05}] 5.1]
    tab [expr {$sign * 19.0}] 91.0 [expr {$sign * 18.4}] [expr {$topy - 11.0}] [list [expr {$sign * 18.7}] 91.7]
    # Bias row vdd plate down to the tab
    rect m2 [expr {$sign * 19.0}] 91.5 [expr {$sign * 18.4}] [expr {$y11 + 2.3}]
}
set y [expr {$y6 + 1.44}]
tab 21.0 48.7 18.4 [expr {$y + 0.3}] [list 20.6 $y 19.8 $y 19.0 $y]

# Top plates from the bias bus and the CMFB lines.
via3 -12.8 -3.0
hwire m4 -12.8 -19.0 -3.0 0.4
vwire m4 30.0 [expr {$vpcmline + 0.2}] [lindex [plate XCDPM top] 3]
via3 12.8 46.0
hwire m4 12.8 -19.0 46.0 0.4
via3 16.0 37.5
hwire m4 16.0 19.0 37.5 0.4
vwire m3 -13.6 [expr {$y11 - 2.3}] [expr {$topy + 0.7}]
via3 -13.6 [expr {$topy + 0.5}]
hwire m4 -13.6 -19.0 [expr {$topy + 0.5}] 0.4
via3 15.2 $vbpcgate
hwire m4 15.2 19.0 $vbpcgate 0.4

# ---- Capacitor column -----------------------------------------------------

# The column stacks upwards from the bottom-right corner. Bottom plates on
# one net are joined by a 0.5 um strip of metal3 as wide as the plate below,
# which keeps the MIMs 0.9 um apart. XCDCM2 (vss) and XCSV1 (vdd) keep
# 1.14 um between plates, the 1.34 um that unrelated metal3 needs from a MIM
# less the 0.2 um margin.
proc stack {name size x below gap} {
    set edge [lindex [plate $below bottom] 3]
    set l [lindex $size end]
    cap $name $size $x [expr {$edge + $gap + $l / 2.0 + 0.2}]
    if {$gap < 1.0} {
        set bottom [plate $below bottom]
        rect m3 [lindex $bottom 0] $edge [lindex $bottom 2] [lindex [plate $name bottom] 1]
    }
}

set columnx 59.33
cap XCDSM 30 $columnx -1.57
stack XCDCM1 30 $columnx XCDSM 0.5
stack XCDCM2 30 $columnx XCDCM1 0.5
rect m3 42.1 -2.0 43.7 2.0
vwire m4 46.0 [expr {[lindex [plate XCDCM1 top] 3] - 0.5}] [expr {[lindex [plate XCDCM2 top] 1] + 0.5}]
vwire m3 14.4 -16.21 $vsumline
via3 14.4 -16.0
hwire m4 14.4 44.2 -16.0 0.4
hwire m4 20.1 44.2 $lower(vocm) 0.4

# ---- Servo capacitor ------------------------------------------------------

# The generator draws no MIM over 30 um a side, so the servo capacitor is
# the 30 um square XCSV1 with the 12 x 5.6 um XCSV2 above it, at the top of
# the column. Their bottom plates join that of XCDPC (vdd).
stack XCSV1 30 $columnx XCDCM2 1.14
stack XCSV2 {12 5.6} [expr {$columnx - 9.0}] XCSV1 0.5
vwire m4 46.0 [expr {[lindex [plate XCSV1 top] 3] - 0.5}] [expr {[lindex [plate XCSV2 top] 1] + 0.5}]
rect m3 42.1 [expr {[lindex [plate XCDPC bottom] 1] + 0.7}] 43.7 [expr {[lindex [plate XCSV1 bottom] 3] - 0.5}]

set feed [expr {[lindex [plate XCSV1 top] 1] + 0.6}]
hwire m4 $cmfb(outer) 41.2 $lower(vcmb) 0.4
riser 41.2 {} [list $lower(vcmb) $feed]
hwire m4 41.2 44.2 $feed 0.4

# ============================================================================
# vss trunks
# ============================================================================

# The rings of the switch blocks and restore switches, the tie resistor's
# guard and the servo tail have no vss metal nearby. A metal2 trunk each
# side leaves the tail plate and runs under the capacitors to them.
set trunk 41.8
foreach {sign set reset} {-1 XMRSP XMRDP 1 XMRSN XMRDN} {
    set x [expr {$sign * $trunk}]
    set top [expr {$sign < 0 ? $cmfb(nmosbottom) : [ringy XMSVT t]}]
    rect m2 [expr {$sign < 0 ? $tailleft : $tailright}] [expr {$y1 + 0.44}] [expr {$x + $sign * 0.2}] [expr {$y2 - 0.44}]
    vwire m2 $x [expr {$y1 + 0.44}] [expr {$top + 0.16}]

    # Restore switch rings
    set edge [expr {[get $reset x] + $sign * 0.5}]
    rect m1 $edge [ringy $reset t] [ringx $reset [expr {$sign < 0 ? "l" : "r"}]] [ringy $set b]
    via1 $edge [ringy $reset b]
    hwire m2 $edge $x [ringy $reset b] 0.26

    # Switch block NMOS rail
    rect m1 [expr {$sign * $cmfb(outer)}] [expr {$cmfb(nmosbottom) - 0.15}] [expr {$x + $sign * 0.16}] [expr {$cmfb(nmosbottom) + 0.15}]
    via1 $x $cmfb(nmosbottom)
}
hwire m2 [barx XMSVT 2] [expr {$trunk + 0.2}] [ringy XMSVT t]
# XCDNC bottom plate
tab [expr {-$trunk - 0.46}] 25.4 [expr {-$trunk + 0.5}] [lindex [plate XCDNC bottom] 1] [list -$trunk 25.8]

# ============================================================================
# Ports and output
# ============================================================================

pin vss   m2 -30.0 [expr {($y1 + $y2) / 2.0}]
pin vdd   m2 0.0 $vddline
pin ibias m4 -16.0 -3.0
pin vsum  m4 30.0 -16.0
pin vocm  m4 40.0 $lower(vocm)
pin inp   m4 -16.0 $inp_y
pin inn   m4 16.0 $inn_y
pin outp  m4 -15.0 $lower(outp)
pin outn  m4 15.0 $lower(outp)
foreach net {p1 p1b p2 p2b} { pin $net m4 0.0 $clock($net) }

select top cell
writeall force
gds write hinro_core.gds
quit -noprompt
