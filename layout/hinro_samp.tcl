# ----------------------------------------------------------------------------
# hinro_samp.tcl - Magic layout of the sampling network
# ----------------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) hinro_samp
load hinro_samp

# Shared wires, vias and device placement
source [file join [file dirname [info script]] geometry.tcl]

# ============================================================================
# Floorplan
# ============================================================================

# P side right of the axis (sign 1), N side mirrored (sign -1)
set edge(side)   52.0
set edge(top)    116.0
set pitchx       12.5
set pitchy       11.04
set innerx       6.5
set arrayy       43.0

# Common-centroid unit map by column and row, dummies elsewhere
set unitat [dict create \
    1,0 2a  2,0 3a \
    1,1 0a  2,1 1b \
    1,2 1a  2,2 0b \
    1,3 3b  2,3 2b]

proc columnx {sign column} { global pitchx innerx; expr {$sign * ($innerx + $column * $pitchx)} }
proc rowy {row} { global pitchy arrayy; expr {$arrayy + ($row + 1) * $pitchy} }
proc along {sign x offset} { expr {$x + $sign * $offset} }

# Plate offsets in a P-side cell from its origin
set cell(topleft)    -5.285
set cell(topright)   3.825
set cell(tophalf)    4.555
set cell(stripleft)  5.18
set cell(stripright) 5.66
set cell(plate)      5.68

# Switch rows and the lines between them
set nmosy     25.285
set pmosy     6.83
set vssrail   28.07
set vddrail   4.0
set netbase   29.4
set trackend  29.0
set bus(outp) 1.2
set bus(vin)  2.0
set bus(outn) 2.8
set nets {p0a p0b p1 p2 p3 n0a n0b n1 n2 n3}
set index 0
foreach net $nets { set netline($net) [expr {$netbase + 0.8 * $index}]; incr index }
set index 0
foreach clock {p1db p2b flb4 flb1 flb2 flb3 hdb4 hdb1 hdb2 hdb3} {
    set clockline($clock) [expr {10.4 + 0.6 * $index}]; incr index
}
set index 0
foreach clock {p1d p2 fl4 fl1 fl2 fl3 hd4 hd1 hd2 hd3} {
    set clockline($clock) [expr {16.4 + 0.6 * $index}]; incr index
}

# ============================================================================
# Capacitor arrays
# ============================================================================

# Each bottom plate drops through one via2 onto its own metal2 track, and all
# tracks run the same length. The via2 of the lowest row keeps the 0.1 um it
# needs from the MIM and that of the highest row the 0.065 um of plate around
# it, which sets the 0.4 um pitch and the 0.14 um tracks.
proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

set tracktop [expr {[rowy 3] + 0.3}]
foreach {sign side orient} {1 P 0 -1 N h} {
    set lower [string tolower $side]
    for {set column 0} {$column < 4} {incr column} {
        for {set row -1} {$row <= 4} {incr row} {
            set x [columnx $sign $column]
            set y [rowy $row]
            if {[dict exists $unitat $column,$row]} {
                set unit [dict get $unitat $column,$row]
                cap XC_$side[string toupper $unit] 9.5 $x $y $orient
                set net $lower[expr {[string index $unit 0] eq "0" ? $unit : [string index $unit 0]}]
                set trackx [along $sign $x [expr {4.27 + 0.4 * $row}]]
                via2 $trackx $y
                vwire m2 $trackx $trackend $tracktop 0.14
                lappend tracks($net) $trackx
                continue
            }

            # Dummy with its top plate joined to the strip, both plates on vss
            cap XDUMMY_$side$column[expr {$row + 1}] 9.5 $x $y $orient
            set low [expr {$y - $cell(tophalf)}]
            set high [expr {$y + $cell(tophalf)}]
            rect m4 [along $sign $x $cell(topright)] $low [along $sign $x $cell(stripleft)] $high
            if {$column < 3} { rect m4 [along $sign $x $cell(stripright)] $low [along $sign $x 6.06] $high }
            rect m4 [along $sign $x [expr {$cell(topleft) - 0.8}]] $low [along $sign $x $cell(topleft)] $high
        }
    }
}

# ---- vss mesh ---------------------------------------------------------------

# Narrow metal4 lines at vss run through the gaps between the cells, so a top
# plate never faces another unit's bottom-plate strip and the summing straps
# cross the gaps over vss. The lines keep 0.4 um from the strips and about
# 0.75 um from the top plates, whose coupling to them loads the summing node.
set meshlow [expr {[rowy -1] - $cell(tophalf)}]
set meshhigh [expr {[rowy 4] + $cell(tophalf)}]
set meshedge [expr {[columnx 1 3] + $cell(plate)}]
rect m4 -0.415 $meshlow 0.415 $meshhigh
foreach sign {1 -1} {
    for {set column 0} {$column < 3} {incr column} {
        set x [columnx $sign $column]
        rect m4 [along $sign $x 6.06] $meshlow [along $sign $x 6.415] $meshhigh
    }
}
for {set row -1} {$row < 4} {incr row} {
    set y [rowy $row]
    rect m4 -$meshedge [expr {$y + 5.29}] $meshedge [expr {$y + 5.75}]
}

# ---- Summing straps ---------------------------------------------------------

# Metal5 spines on the unit columns, joined over the top dummy row. They run
# on into the bottom dummy row so that every unit has a spine crossing the gap
# on both sides.
set spinelow [expr {[rowy -1] + 3.5}]
set joiny [rowy 4]
foreach sign {1 -1} {
    set inner [expr {$sign * 16.0}]
    set outer [expr {$sign * 28.5}]
    rect m5 [expr {$inner - 1.0}] $spinelow [expr {$inner + 1.0}] $edge(top)
    rect m5 [expr {$outer - 1.0}] $spinelow [expr {$outer + 1.0}] [expr {$joiny + 1.0}]
    rect m5 $inner [expr {$joiny - 1.0}] $outer [expr {$joiny + 1.0}]
    for {set row 0} {$row < 4} {incr row} {
        foreach dy {-3.0 0.0 3.0} {
            via4 $inner [expr {[rowy $row] + $dy}]
            via4 $outer [expr {[rowy $row] + $dy}]
        }
    }
}

# ============================================================================
# Switch rows
# ============================================================================

# Transmission gates, NMOS over PMOS, drains (odd bars) on the left vertical
proc strip {name parity dy} {
    set y [expr {[get $name y] + $dy}]
    set x1 [expr {[get $name x] - 0.6}]
    set x2 [expr {[get $name x] + 0.6}]
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        if {$k % 2 != $parity} continue
        set x [barx $name $k]
        via1 $x $y
        set x1 [expr {min($x1, $x - 0.2)}]
        set x2 [expr {max($x2, $x + 0.2)}]
    }
    hwire m2 $x1 $x2 $y
    return $y
}

# Multi-finger 0.15 um devices come out on a 0.48 um bar pitch, not the
# l + 0.29 that geometry.tcl assumes, so their pitch is set from the cell.
proc transistor {name model w l nf x y} {
    global device
    mos $name $model $w $l $nf $x $y
    if {$nf > 1 && $l < 0.2} { dict set device($name) pitch 0.48 }
}

# The generator contacts alternate fingers at opposite ends, so both gate
# bars are drawn and joined by a metal1 strap past the last bar.
proc bars {name} {
    set strap [expr {[barx $name [get $name nf]] + 0.42}]
    set x1 [expr {[fingerx $name 0] - max([get $name l] - 0.04, 0.29) / 2.0}]
    set x2 [expr {$strap + 0.13}]
    set top [gatebar $name t $x1 $x2]
    set bottom [gatebar $name b $x1 $x2]
    vwire m1 $strap [pady $name b] [pady $name t] 0.26
    return [list $bottom $top]
}

proc stub {x from to} {
    vwire m1 $x $from $to 0.26
    via1 $x $to
}

proc transmission {nname pname nf x nclock pclock} {
    global nmosy pmosy clockline clockx
    transistor $nname nfet_01v8_lvt 4 0.15 $nf $x $nmosy
    transistor $pname pfet_01v8_lvt 4 0.35 [expr {2 * $nf}] $x $pmosy
    set drain [expr {$x - 0.4}]
    set source [expr {$x + 0.4}]
    foreach name [list $nname $pname] {
        via2 $drain [strip $name 1 0.8]
        via2 $source [strip $name 0 -0.8]
    }
    vwire m3 $drain [expr {$pmosy + 0.8}] [expr {$nmosy + 0.8}] 0.3
    vwire m3 $source [expr {$pmosy - 0.8}] [expr {$nmosy - 0.8}] 0.3
    stub $x [lindex [bars $nname] 0] $clockline($nclock)
    stub $x [lindex [bars $pname] 1] $clockline($pclock)
    lappend clockx($nclock) $x
    lappend clockx($pclock) $x
}

# Rise from a drain or source vertical to a distribution line, or drop to a bus.
proc rise {x from net} {
    global netline netx
    vwire m3 $x $from $netline($net) 0.3
    via3 $x $netline($net)
    lappend netx($net) $x
}
proc drop {x from name} {
    global bus busx
    vwire m3 $x $bus($name) $from 0.3
    via2 $x $bus($name)
    lappend busx($name) $x
}

# Gates from the axis outwards, clear of the tracks' via stacks
set flipclock {0a {p2 p2b} 0b {fl4 flb4} 1 {fl1 flb1} 2 {fl2 flb2} 3 {fl3 flb3}}
set holdclock {0b {hd4 hdb4} 1 {hd1 hdb1} 2 {hd2 hdb2} 3 {hd3 hdb3}}
set blocked {}
foreach column {1 2} {
    set x [columnx 1 $column]
    lappend blocked [list [expr {$x + 3.57}] [expr {$x + 6.17}]]
}
set verticals {-0.8 0.0 0.8}
foreach {sign side holds} {1 P {2 3} -1 N {0b 1}} {
    set lower [string tolower $side]
    set items {}
    foreach unit $holds { lappend items [list H $unit] }
    foreach unit {0a 0b 1 2 3} { lappend items [list T $unit] [list F $unit] }
    set left 0.25
    foreach item $items {
        lassign $item kind unit
        set nf [expr {[string index $unit 0] eq "0" ? 1 : 2}]
        set half [expr {[ringwidth [expr {2 * $nf}] 0.35] / 2.0}]
        set at [expr {max($left + $half, 2.1)}]
        foreach range $blocked {
            lassign $range low high
            if {$at + 0.4 > $low && $at - 0.4 < $high} { set at [expr {$high + 0.45}] }
        }
        set left [expr {$at + $half + 0.6}]
        set x [expr {$sign * $at}]
        set drain [expr {$x - 0.4}]
        set source [expr {$x + 0.4}]
        lappend verticals $drain $source
        set tag [string toupper $unit]
        switch $kind {
            H {
                lassign [dict get $holdclock $unit] nclock pclock
                transmission XHOLD_${tag}N XHOLD_${tag}P $nf $x $nclock $pclock
                rise $drain [expr {$nmosy + 0.8}] n$unit
                rise $source [expr {$nmosy - 0.8}] p$unit
            }
            T {
                transmission XTRACK_$side${tag}N XTRACK_$side${tag}P $nf $x p1d p1db
                rise $drain [expr {$nmosy + 0.8}] $lower$unit
                drop $source [expr {$pmosy - 0.8}] vin
                if {$unit eq "0a"} {
                    vwire m3 $source 0.0 $bus(vin) 0.3
                    set vinx($side) $source
                }
                lappend vins($side) $source
            }
            F {
                lassign [dict get $flipclock $unit] nclock pclock
                transmission XFLIP_$side${tag}N XFLIP_$side${tag}P $nf $x $nclock $pclock
                drop $drain [expr {$pmosy + 0.8}] [expr {$side eq "P" ? "outp" : "outn"}]
                rise $source [expr {$nmosy - 0.8}] $lower$unit
            }
        }
        set ringedge($side) [expr {$x + $sign * $half}]
    }
}

# ---- Rails and wells --------------------------------------------------------

# Rails as straps to both sides
proc railstrip {x1 x2 y} {
    hwire li $x1 $x2 $y 0.17
    rail $x1 $x2 $y
}
railstrip -$edge(side) $edge(side) $vssrail
railstrip -$edge(side) $edge(side) $vddrail
rect m1 -$edge(side) [expr {$vssrail - 0.15}] $edge(side) [expr {$vssrail + 0.83}]
rect m1 -$edge(side) [expr {$vddrail - 0.45}] $edge(side) [expr {$vddrail + 0.15}]
rect nwell [expr {$ringedge(N) - 0.265}] [expr {$vddrail - 0.265}] [expr {$ringedge(P) + 0.265}] \
    [expr {$pmosy + 2.83 + 0.265}]

# ---- Distribution lines -----------------------------------------------------

# One metal4 line per bottom-plate net
foreach net $nets {
    foreach x $tracks($net) {
        up $x $netline($net) m4
        lappend netx($net) $x
    }
    set xs [lsort -real $netx($net)]
    hwire m4 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $netline($net) 0.4
}

# ---- Buses ------------------------------------------------------------------

# The output of each side crosses under the other side's switches to a riser
# at the far edge, where the OTA's matching output is. The input buses run
# between the two outputs, so each output meets both inputs alike.
foreach side {P N} {
    set xs [lsort -real $vins($side)]
    hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $bus(vin) 0.4
}
set outerriser [expr {$edge(side) - 1.0}]
foreach {name sign} {outp -1 outn 1} {
    set xs [lsort -real $busx($name)]
    set riser [expr {$sign * $outerriser}]
    hwire m2 [expr {min($riser, [lindex $xs 0]) - 0.2}] [expr {max($riser, [lindex $xs end]) + 0.2}] $bus($name) 0.4
    via2 $riser $bus($name)
    vwire m3 $riser $bus($name) $edge(top) 0.4
}

# ---- Clock lines ------------------------------------------------------------

# Clock drops on metal4, clear of the gates' verticals
set slots {}
for {set x -46.0} {$x <= 46.0} {set x [expr {$x + 0.1}]} {
    set clear 1
    foreach vertical $verticals {
        if {abs($x - $vertical) < 0.7} { set clear 0; break }
    }
    if {$clear} { lappend slots [expr {round($x * 10) / 10.0}] }
}
foreach clock {p1d p1db p2 p2b fl1 flb1 fl2 flb2 fl3 flb3 fl4 flb4 hd1 hdb1 hd2 hdb2 hd3 hdb3 hd4 hdb4} {
    set xs [lsort -real $clockx($clock)]
    set target [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set best {}
    foreach x $slots {
        if {$best eq {} || abs($x - $target) < abs($best - $target)} { set best $x }
    }
    set kept {}
    foreach x $slots { if {abs($x - $best) >= 0.8} { lappend kept $x } }
    set slots $kept
    set y $clockline($clock)
    up $best $y m4
    vwire m4 $best 0.0 $y 0.4
    set dropx($clock) $best
    hwire m2 [expr {min($best, [lindex $xs 0]) - 0.2}] [expr {max($best, [lindex $xs end]) + 0.2}] $y
}

# ---- vss ties ---------------------------------------------------------------

# Dummy ring and mesh to the vss strap
foreach sign {1 -1} {
    foreach column {0 3} {
        set x [along $sign [columnx $sign $column] 4.6]
        via2 $x [rowy -1]
        vwire m2 $x $vssrail [rowy -1] 0.3
        via1 $x $vssrail h
    }
}

# ============================================================================
# Centre risers and summing-node reset
# ============================================================================

# p1, vdd and p1b up the axis, on metal2 under the inner dummies
set climb 36.4
set top(p1)  104.8
set top(p1b) 104.8
set top(vdd) 105.6
vwire m3 -0.8 0.0 $climb 0.3
vwire m3 0.8 0.0 $climb 0.3
vwire m3 0.0 $vddrail $climb 0.3
via1 0.0 $vddrail h
via2 0.0 $vddrail
foreach {net x} {p1 -0.8 vdd 0.0 p1b 0.8} {
    via2 $x $climb
    vwire m2 $x $climb $top($net) 0.3
}

set resety 110.1
set line(p1)  114.4
set line(p1b) 115.2
foreach {sign side} {1 P -1 N} {
    set nname XRESET_${side}N
    set pname XRESET_${side}P
    set nx [expr {$sign * 4.5}]
    set px [expr {$sign * 10.0}]
    transistor $nname nfet_01v8_lvt 5 0.15 2 $nx $resety
    transistor $pname pfet_01v8_lvt 5 0.35 4 $px $resety
    foreach name [list $nname $pname] { rail [ringx $name l] [ringx $name r] [ringy $name b] }

    # Drains on the summing spine, sources on the vsum strip
    set drain [strip $nname 1 -1.0]
    strip $pname 1 -1.0
    set spine [expr {$sign * 16.0}]
    hwire m2 $nx $spine $drain
    up $spine $drain m4
    via4 $spine $drain
    strip $nname 0 1.0
    strip $pname 0 1.0

    # Gates up to the clock lines
    stub $nx [lindex [bars $nname] 1] $line(p1)
    stub $px [lindex [bars $pname] 1] $line(p1b)

    # vss from the dummy above the axis, vdd from the axis riser
    set y [ringy $nname b]
    via1 $nx $y h
    via2 $nx $y
    via3 $nx $y
    rect m3 [expr {$nx - 0.25}] [expr {$y - 0.25}] [expr {$nx + 0.25}] [expr {$y + 0.25}]
    vwire m4 $nx [expr {[rowy 4] + 4.4}] [expr {$y + 0.2}] 0.4
    set y [ringy $pname b]
    vwire m2 $px $top(vdd) $y 0.3
    via1 $px $y h

    # The mesh line beside the inner column runs on as a shield between the
    # reset gates and the summing riser.
    set x [columnx $sign 0]
    rect m4 [along $sign $x 6.06] $meshhigh [along $sign $x 6.415] $edge(top)
}
hwire m2 -10.0 10.0 $top(vdd)
hwire m2 -11.6 11.6 [expr {$resety + 1.0}]
foreach net {p1 p1b} {
    set x [expr {$net eq "p1" ? -0.8 : 0.8}]
    via2 $x $top($net)
    vwire m3 $x $top($net) $line($net) 0.3
    via2 $x $line($net)
}
hwire m2 -4.7 4.7 $line(p1)
hwire m2 -10.2 10.2 $line(p1b)
via2 0.0 [expr {$resety + 1.0}]
vwire m3 0.0 [expr {$resety + 1.0}] $edge(top) 0.3

# ============================================================================
# Ports
# ============================================================================

set pintop [expr {$edge(top) - 0.2}]
pin sump m5 16.0 $pintop
pin sumn m5 -16.0 $pintop
pin vsum m3 0.0 $pintop
pin outp m3 -$outerriser $pintop
pin outn m3 $outerriser $pintop
pin vinp m3 $vinx(P) 0.2
pin vinn m3 $vinx(N) 0.2
pin p1 m3 -0.8 0.2
pin p1b m3 0.8 0.2
foreach clock [array names dropx] { pin $clock m4 $dropx($clock) 0.2 }
pin vdd m1 [expr {-$edge(side) + 0.2}] [expr {$vddrail - 0.3}]
pin vss m1 [expr {-$edge(side) + 0.2}] [expr {$vssrail + 0.5}]

select top cell
writeall force
gds write hinro_samp.gds
quit -noprompt
