# ----------------------------------------------------------------------------
# geometry.tcl - wires, vias and kit devices for the layout scripts
# ----------------------------------------------------------------------------

# ============================================================================
# Geometry helpers
# ============================================================================

# Every coordinate is rounded to the 5 nm grid here.
proc um {value} { format %.3fum [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ---- Vias -----------------------------------------------------------------

# Each via carries its own end enclosures, so it may end a wire. dir names
# the layers whose pads run vertically: v metal1, h metal2, n both.
proc via1 {x y {dir v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    switch $dir {
        v { set along m1; set across m2 }
        h { set along m2; set across m1 }
        n { set along {m1 m2}; set across {} }
    }
    foreach layer $along { rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] }
    foreach layer $across { rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}] }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Stack from metal2 up to metal3 or metal4 at one point.
proc up {x y top} {
    via2 $x $y
    if {$top eq "m4"} {
        via3 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# ============================================================================
# Devices
# ============================================================================

# Place a kit generator with its origin at x y and keep its sizes. The
# generator places a cell at the box corner, so the instance is placed again
# by its origin.
proc mos {name model w l nf x y args} {
    global device
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    set ring [cellname list property $def FIXED_BBOX]
    set gate [expr {[string match p* $model] ? 0.32 : 0.275}]
    set device($name) [dict create w $w l $l nf $nf x $x y $y pitch [expr {$l + 0.29}] \
        gate $gate halfwidth [expr {[lindex $ring 2] * 0.005}] halfheight [expr {[lindex $ring 3] * 0.005}]]
}

proc get {name key} { global device; dict get $device($name) $key }
proc ringwidth {nf l} { expr {$nf * ($l + 0.29) + 1.14} }

# ---- Terminal positions ---------------------------------------------------

# Bar k of a device (0 to nf) is a drain when k is even.
proc barx {name k} { expr {[get $name x] + ($k - [get $name nf] / 2.0) * [get $name pitch]} }
proc fingerx {name k} { expr {[get $name x] + ($k + 0.5 - [get $name nf] / 2.0) * [get $name pitch]} }
proc ringx {name side} { expr {[get $name x] + ($side eq "r" ? 1 : -1) * [get $name halfwidth]} }
proc ringy {name side} { expr {[get $name y] + ($side eq "t" ? 1 : -1) * [get $name halfheight]} }
proc pady {name side} {
    set offset [expr {[get $name w] / 2.0 + [get $name gate]}]
    expr {[get $name y] + ($side eq "t" ? $offset : -$offset)}
}

# ---- Straps ---------------------------------------------------------------

# Metal1 bar over the gate contacts of one side, 0.3 um tall; returns the
# height of a via on it.
proc gatebar {name side {x1 {}} {x2 {}}} {
    set half [expr {max([get $name l] - 0.04, 0.29) / 2.0}]
    if {$x1 eq {}} { set x1 [expr {[fingerx $name 0] - $half}] }
    if {$x2 eq {}} { set x2 [expr {[fingerx $name [expr {[get $name nf] - 1}]] + $half}] }
    set y [pady $name $side]
    set sign [expr {$side eq "t" ? 1 : -1}]
    rect m1 $x1 [expr {$y - 0.115 * $sign}] $x2 [expr {$y + 0.185 * $sign}]
    expr {$y + 0.035 * $sign}
}

# Via1 on the drain (d), source (s) or every (a) bar at height dy.
proc barvias {name which dy} {
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        if {$which eq "d" && $k % 2} continue
        if {$which eq "s" && !($k % 2)} continue
        via1 [barx $name $k] [expr {[get $name y] + $dy}]
    }
}

# Contacts on a ring's local interconnect, under a metal1 rail.
proc rail {x1 x2 y} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Metal1 over a dummy from rail to rail ties every terminal to its ring.
proc dummy {name} {
    rect m1 [expr {[barx $name 0] - 0.13}] [ringy $name b] [expr {[barx $name [get $name nf]] + 0.13}] [ringy $name t]
}

# ---- Rows -----------------------------------------------------------------

# Place items {name model w l nf} left to right from x, sharing ring sides;
# every device after the first leaves the shared side's contacts to its
# neighbour. Returns the right end.
proc row {x y items} {
    set first 1
    foreach item $items {
        lassign $item name model w l nf
        set half [expr {[ringwidth $nf $l] / 2.0}]
        if {$first} { set extra {} } else { set extra {glc 0} }
        mos $name $model $w $l $nf [expr {$x + $half}] $y {*}$extra
        set x [expr {$x + 2 * $half}]
        set first 0
    }
    return $x
}

proc rowwidth {items} {
    set width 0
    foreach item $items { set width [expr {$width + [ringwidth [lindex $item 4] [lindex $item 3]]}] }
    return $width
}

# Rails on both ring lines of a placed row, from its first to its last item.
proc rails {first last} {
    foreach side {b t} { rail [ringx $first l] [ringx $last r] [ringy $first $side] }
}

# ---- Capacitors -----------------------------------------------------------

# A size is one side, or {w l} with l along y.
proc cap {name size x y {orient 0}} {
    global device
    lassign $size w l
    if {$l eq {}} { set l $w }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    set device($name) [dict create w $w l $l x $x y $y sign [expr {$orient eq "h" ? -1 : 1}]]
}
# Extents of the metal3 bottom plate or the metal4 top plate.
proc plate {name which} {
    set x [get $name x]
    set y [get $name y]
    set sign [get $name sign]
    set half [expr {[get $name w] / 2.0}]
    set halfl [expr {[get $name l] / 2.0}]
    if {$which eq "bottom"} {
        return [list [expr {$x - $half - 0.93}] [expr {$y - $halfl - 0.2}] [expr {$x + $half + 0.93}] [expr {$y + $halfl + 0.2}]]
    }
    set a [expr {$x - $sign * ($half + 0.535)}]
    set b [expr {$x + $sign * ($half - 0.925)}]
    return [list [expr {min($a, $b)}] [expr {$y - $halfl + 0.195}] [expr {max($a, $b)}] [expr {$y + $halfl - 0.195}]]
}

# ---- Ports ------------------------------------------------------------------

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
