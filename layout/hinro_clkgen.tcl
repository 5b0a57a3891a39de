# ----------------------------------------------------------------------------
# hinro_clkgen.tcl - Magic layout of the clock generator
# ----------------------------------------------------------------------------

drc off
snap internal
cellname rename (UNNAMED) hinro_clkgen
load hinro_clkgen

# Shared wires, vias and device placement
source [file join [file dirname [info script]] geometry.tcl]

# ============================================================================
# Floorplan
# ============================================================================

# Three row pairs stack upwards. In each pair an NMOS and a PMOS row face
# each other across a routing channel, with their rails outside and shared
# with the next pair:
#   A  input stages, p1d delay, gates   vss y0 below, vdd y1 above
#   B  always-on gates, mid inverters   vdd y1 below, vss y2 above
#   C  output drivers                   vss y2 below, vdd y3 above
# Each line is a vertical slice with its gate at the foot. Inputs enter on
# metal3 from below, switch phases leave on metal3 at the top.

# Rail lines and channel edges, each row as tall as its tallest ring
set y0 0.0
set floor(A)   [expr {$y0 + 2.57}]
set ceiling(A) [expr {$floor(A) + 1.7}]
set y1         [expr {$ceiling(A) + 3.31}]
set floor(B)   [expr {$y1 + 3.31}]
set ceiling(B) [expr {$floor(B) + 1.2}]
set y2         [expr {$ceiling(B) + 2.26}]
set floor(C)   [expr {$y2 + 3.26}]
set ceiling(C) [expr {$floor(C) + 1.3}]
set y3         [expr {$ceiling(C) + 5.31}]

# Channel tracks
set level(A0) [expr {$floor(A) + 0.3}]
set level(A1) [expr {$floor(A) + 0.85}]
set level(A2) [expr {$floor(A) + 1.4}]
set level(B0) [expr {$floor(B) + 0.3}]
set level(B1) [expr {$floor(B) + 0.85}]
set level(C0) [expr {$floor(C) + 0.35}]
set level(C1) [expr {$floor(C) + 0.9}]

set bottom [expr {$y0 - 0.7}]
set top    [expr {$y3 + 0.7}]

# Slices from the left, after phi1 and ck in pair B
set x 3.16
foreach {name width} {P1 3.16 P1D 4.74 P2 3.16 FL4 3.16 HD4 3.16 FL3 3.16 HD3 3.16
                      FL2 3.16 HD2 3.16 FL1 3.16 HD1 3.16} {
    set edge($name) $x
    set x [expr {$x + $width}]
}
set right $x

# ============================================================================
# Devices
# ============================================================================

# A device hangs from its rail line by sign (+1 upwards), gate contact on
# the channel side. With one contact the kit's generator draws the ring
# 0.475 um from the diffusion on the rail side. Two fingers at 0.15 um get
# contacts on alternate sides, rings 0.785 um (NMOS) or 0.83 um (PMOS) away
# on both, and a bar pitch of 0.48 um.
proc device {name type w l nf x rail sign {shared 0}} {
    global device y1 y2
    set model [expr {$type eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set gate [expr {$type eq "n" ? 0.275 : 0.32}]
    if {$nf > 1} {
        set inner [expr {$type eq "n" ? 0.785 : 0.83}]
        set outer $inner
        set extra {}
    } else {
        set inner [expr {$type eq "n" ? 0.785 : 0.835}]
        set outer 0.475
        set extra [expr {$sign > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    }
    if {$shared} { lappend extra glc 0 }
    # A rail shared with the row below takes that row's ring contacts.
    if {$sign > 0 && ($rail == $y1 || $rail == $y2)} { lappend extra gbc 0 }
    set half [expr {($w + $inner + $outer) / 2.0}]
    mos $name $model $w $l $nf $x [expr {$rail + $sign * $half}] {*}$extra
    if {abs([get $name halfheight] - $half) > 0.003} { error "$name: ring of [get $name halfheight] um" }
    set base [expr {$rail + $sign * $outer}]
    dict set device($name) sign $sign
    dict set device($name) rail $rail
    dict set device($name) outer $base
    dict set device($name) inner [expr {$base + $sign * $w}]
    dict set device($name) pad [expr {$base + $sign * ($w + $gate)}]
    dict set device($name) railpad [expr {$base - $sign * $gate}]
    if {$nf > 1 && $l < 0.3} { dict set device($name) pitch [expr {$l + 0.33}] }
}

# Ring line on the channel side
proc inside {name} { expr {[get $name rail] + 2.0 * [get $name sign] * [get $name halfheight]} }

# Source bar k to the rail
proc tie {name k} {
    set x [barx $name $k]
    rect m1 [expr {$x - 0.115}] [get $name inner] [expr {$x + 0.115}] [get $name rail]
}

# Via1 along bar k; returns the end heights.
proc drain {name k} {
    set lo [expr {min([get $name inner], [get $name outer]) + 0.2}]
    set hi [expr {max([get $name inner], [get $name outer]) - 0.2}]
    if {$hi - $lo < 0.5} {
        set lo [expr {($lo + $hi) / 2.0}]
        via1 [barx $name $k] $lo n
        return [list $lo $lo]
    }
    set count [expr {int(($hi - $lo) / 0.5 + 1e-6)}]
    for {set i 0} {$i <= $count} {incr i} {
        via1 [barx $name $k] [expr {$lo + ($hi - $lo) * $i / $count}] n
    }
    return [list $lo $hi]
}

# Bar k of both devices joined on metal2; returns the strap's ends.
proc strap {nmos pmos k} {
    set ends [concat [drain $nmos $k] [drain $pmos $k]]
    set lo [tcl::mathfunc::min {*}$ends]
    set hi [tcl::mathfunc::max {*}$ends]
    vwire m2 [barx $nmos $k] $lo $hi 0.26
    return [list $lo $hi]
}

proc gate {nmos pmos} {
    vwire m1 [get $nmos x] [get $nmos pad] [get $pmos pad] 0.23
}

# Metal1 from a gate line at x to a via1 at xv
proc jog {x xv y} {
    via1 $xv $y h
    hwire m1 $x $xv $y 0.26
}

# Ring contact under a metal1 line
proc tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Via2 and via3 on a metal3 pad of legal area
proc hop {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.38}] [expr {$x + 0.165}] [expr {$y + 0.38}]
}

# Inverter column. The NMOS grows from nrail by nsign, the PMOS from prail
# the other way; the output is bar 1, or bar 0 when flipped.
proc inverter {prefix x wn wp l nrail prail nsign shared {flip 0}} {
    device ${prefix}_N n $wn $l 1 $x $nrail $nsign $shared
    device ${prefix}_P p $wp $l 1 $x $prail [expr {-$nsign}] $shared
    set out [expr {$flip ? 0 : 1}]
    tie ${prefix}_N [expr {1 - $out}]
    tie ${prefix}_P [expr {1 - $out}]
    gate ${prefix}_N ${prefix}_P
    return [strap ${prefix}_N ${prefix}_P $out]
}

# ============================================================================
# Slices
# ============================================================================

# Gate of a line in pair A, one two-finger device a row. The rail-side
# fingers take phi2_buf from metal4 lines along the rails, the channel-side
# ones the gain bit. Returns the foot of its metal3 output.
proc nand {prefix xn {shared 0}} {
    global y0 y1 level
    device ${prefix}_GN n 1 0.15 2 $xn $y0 1 $shared
    device ${prefix}_GP p 1 0.15 2 $xn $y1 -1 $shared
    set left [expr {$xn - 0.24}]
    set right [expr {$xn + 0.24}]

    # NMOS stack: bar 0 the output, bar 2 on vss
    tie ${prefix}_GN 2

    # PMOS: bar 1 the output, bars 0 and 2 on vdd. Bar 2 has the rail-side
    # gate contact beside it, so it reaches bar 0 on metal2.
    tie ${prefix}_GP 0
    set link [expr {[get ${prefix}_GP outer] - 0.2}]
    via1 [barx ${prefix}_GP 0] $link n
    via1 [barx ${prefix}_GP 2] $link n
    hwire m2 [barx ${prefix}_GP 0] [barx ${prefix}_GP 2] $link 0.26

    # Output
    set low [expr {[get ${prefix}_GN inner] - 0.2}]
    set high [expr {[get ${prefix}_GP inner] + 0.2}]
    via1 [barx ${prefix}_GN 0] $low n
    via1 $xn $high n
    vwire m2 [barx ${prefix}_GN 0] $low $level(A1) 0.26
    hwire m2 [barx ${prefix}_GN 0] $xn $level(A1) 0.26
    vwire m2 $xn $level(A1) $high 0.26
    via2 $xn $high

    # Gain bit
    vwire m1 $right [get ${prefix}_GN pad] $level(A2) 0.23
    hwire m1 $left $right $level(A2) 0.23
    vwire m1 $left $level(A2) [get ${prefix}_GP pad] 0.23

    # phi2_buf
    set foot [get ${prefix}_GN railpad]
    via1 $left $foot h
    hwire m2 $left [expr {$xn - 0.75}] $foot 0.26
    up [expr {$xn - 0.75}] $foot m4
    set foot [get ${prefix}_GP railpad]
    via1 $right $foot h
    hwire m2 $right [expr {$xn + 0.75}] $foot 0.26
    up [expr {$xn + 0.75}] $foot m4
    return $high
}

# One line: its gate in pair A when it has one, the always-on TG and the
# mid inverter in pair B, the true and complement drivers in pair C. The
# drivers are mirror images and their straps span the same heights, so both
# phases leave on metal3 of equal length. The gate, or the input of a line
# without one, comes up on metal3 at x in. The p1d complement driver is
# split into two columns.
proc line {prefix s sizes in out split shared driven {gated {}}} {
    global y1 y2 y3 level top
    if {$gated ne {}} {
        vwire m3 $in [nand $prefix $in $gated] $level(B0) 0.3
    }
    lassign $sizes wt wmn wmp wdn wdp wbn wbp
    lassign $out true comp
    set xt [expr {$s + 0.79}]
    set xm [expr {$s + 2.37}]

    # TG, each gate tied to the opposite ring across the channel
    device ${prefix}_TP p $wt 0.15 1 $xt $y1 1 $shared
    device ${prefix}_TN n $wt 0.15 1 $xt $y2 -1 $shared
    set pad [get ${prefix}_TP pad]
    hwire m1 [expr {$xt - 0.145}] [expr {$xt + 0.615}] $pad 0.23
    vwire m1 [expr {$xt + 0.5}] $pad [inside ${prefix}_TN] 0.23
    tap [expr {$xt + 0.5}] [inside ${prefix}_TN]
    set pad [get ${prefix}_TN pad]
    hwire m1 [expr {$xt - 0.615}] [expr {$xt + 0.145}] $pad 0.23
    vwire m1 [expr {$xt - 0.5}] $pad [inside ${prefix}_TP] 0.23
    tap [expr {$xt - 0.5}] [inside ${prefix}_TP]
    set pass [lindex [strap ${prefix}_TN ${prefix}_TP 0] 1]
    strap ${prefix}_TN ${prefix}_TP 1

    # Mid inverter
    set mid [lindex [inverter ${prefix}_M $xm $wmn $wmp 0.15 $y2 $y1 -1 1] 1]

    # Gate output to both
    hwire m2 [expr {$xt + 0.22}] [expr {$xm - 0.3}] $level(B0) 0.26
    jog $xm [expr {$xm - 0.3}] $level(B0)
    via2 $in $level(B0)

    # Pass and mid up to pair C
    set xp [expr {$s + 0.5}]
    set xq [expr {$s + 2.66}]
    via2 $xp $pass
    via2 $xq $mid
    vwire m3 $xp $pass $level(C0) 0.3
    vwire m3 $xq $mid $level(C0) 0.3

    # Drivers
    set xd [expr {$s + 0.79}]
    set xb [expr {$s + 2.37}]
    set high [lindex [inverter ${prefix}_D $xd $wdn $wdp 0.15 $y2 $y3 1 $driven] 1]
    inverter ${prefix}_B $xb $wbn $wbp 0.15 $y2 $y3 1 1 1
    jog $xd $xp $level(C0)
    via2 $xp $level(C0)
    jog $xb $xq $level(C0)
    via2 $xq $level(C0)
    if {$split} {
        set xs [expr {$s + 3.95}]
        inverter ${prefix}_S $xs $wbn $wbp 0.15 $y2 $y3 1 1 1
        hwire m1 $xb $xs $level(C0) 0.26
        hwire m2 [expr {$xb - 0.22}] [expr {$xs - 0.22}] $level(C1) 0.26
    }

    # Switch phases
    foreach {net x} [list $true [expr {$xd + 0.22}] $comp [expr {$xb - 0.22}]] {
        via2 $x $high
        vwire m3 $x $high $top 0.3
        pin $net m3 $x [expr {$top - 0.15}]
    }
}

# ============================================================================
# Pair A
# ============================================================================

# ---- p1d delay -------------------------------------------------------------

# The four long-channel stages sit together under the p1 and p1d slices.
set x 0.0
foreach k {1 2 3 4} {
    set delay($k) [expr {$x + 0.965}]
    inverter XDLY$k $delay($k) 0.42 0.84 0.5 $y0 $y1 1 [expr {$k > 1}]
    set x [expr {$x + 1.93}]
}
foreach k {2 3 4} {
    set from [expr {$delay([expr {$k - 1}]) + 0.395}]
    set to [expr {$delay($k) - 0.45}]
    hwire m2 $from $to $level(A1) 0.26
    jog $delay($k) $to $level(A1)
}
set delay_x 7.55
hwire m2 [expr {$delay(4) + 0.395}] $delay_x $level(A1) 0.28
via2 $delay_x $level(A1)
vwire m3 $delay_x $level(A1) $level(B0) 0.3

# ---- phi2 buffers ----------------------------------------------------------

set phi2_x [expr {$x + 0.79}]
set buffer_x [expr {$x + 2.37}]
inverter XPHI2 $phi2_x 0.5 1 0.15 $y0 $y1 1 1
inverter XPHI2B $buffer_x 1 2 0.15 $y0 $y1 1 1
set xin [expr {$phi2_x - 0.3}]
jog $phi2_x $xin $level(A0)
via2 $xin $level(A0)
vwire m3 $xin $bottom $level(A0) 0.3
pin phi2 m3 $xin [expr {$bottom + 0.15}]
hwire m2 [expr {$phi2_x + 0.22}] [expr {$buffer_x - 0.3}] $level(A0) 0.26
jog $buffer_x [expr {$buffer_x - 0.3}] $level(A0)

# phi2_buf onto the metal4 lines along both rails
set trunk(n) [expr {$y0 + 0.51}]
set trunk(p) [expr {$y1 - 0.51}]
set x [expr {$buffer_x + 0.22}]
via2 $x $level(A2)
vwire m3 $x $trunk(n) $trunk(p) 0.3
via3 $x $trunk(n)
via3 $x $trunk(p)

# ---- Gain bits -------------------------------------------------------------

# Each unit's flip and hold gates flank the inverter of its gain bit. The
# bit goes to the flip gate, its inverse to the hold gate.
foreach bit {4 3 2 1} {
    set start [expr {$edge(FL$bit) + 0.27}]
    set gate_x(FL$bit) [expr {$start + 1.05}]
    set gate_x(HD$bit) [expr {$start + 4.73}]
    set xf $gate_x(FL$bit)
    set xh $gate_x(HD$bit)
    set xi [expr {$start + 2.89}]
    inverter XF$bit $xi 0.42 0.84 0.15 $y0 $y1 1 1
    set xb [expr {$xf + 0.95}]
    via2 $xb $level(A2)
    via1 $xb $level(A2) h
    vwire m3 $xb $bottom $level(A2) 0.3
    pin f$bit m3 $xb [expr {$bottom + 0.15}]
    hwire m1 [expr {$xf - 0.24}] $xi $level(A2) 0.23
    set xv [expr {$xi + 0.55}]
    hwire m2 [expr {$xi + 0.22}] $xv $level(A2) 0.26
    via1 $xv $level(A2) v
    hwire m1 $xv [expr {$xh + 0.24}] $level(A2) 0.23
}
set gate_x(P2) [expr {$edge(P2) + 1.58}]
set last [expr {$gate_x(HD1) + 0.75}]
hwire m4 [expr {$buffer_x + 0.22}] $last $trunk(n) 0.4
hwire m4 [expr {$buffer_x + 0.22}] $last $trunk(p) 0.4

# ============================================================================
# Pair B front
# ============================================================================

set phi1_x 0.79
set ck_x 2.37
set phi1_n [inverter XPHI1 $phi1_x 1 2 0.15 $y2 $y1 -1 0]
set ck [inverter XCK $ck_x 0.5 1 0.15 $y2 $y1 -1 1]

# phi1 from below
set xin 1.7
jog $phi1_x $xin $level(B1)
via2 $xin $level(B1)
vwire m3 $xin $bottom $level(B1) 0.3
pin phi1 m3 $xin [expr {$bottom + 0.15}]

# phi1_n to ck, over metal4 to the p1 line and down to the delay
set xs [expr {$phi1_x + 0.22}]
hwire m2 $xs [expr {$ck_x - 0.3}] $level(B0) 0.26
jog $ck_x [expr {$ck_x - 0.3}] $level(B0)
set in(P1) [expr {$edge(P1) + 1.54}]
hop $xs $level(B0)
hop $in(P1) $level(B0)
hwire m4 $xs $in(P1) $level(B0) 0.4
set low [lindex $phi1_n 0]
hwire m2 0.55 $xs $low 0.26
via2 0.55 $low
vwire m3 0.55 $level(A2) $low 0.3
jog $delay(1) 0.55 $level(A2)
via2 0.55 $level(A2)

# ck down to the edge
set low [lindex $ck 0]
set x [expr {$ck_x + 0.22}]
via2 $x $low
vwire m3 $x $bottom $low 0.3
pin ck m3 $x [expr {$bottom + 0.15}]

# ============================================================================
# Lines
# ============================================================================

# Widths: TG, mid NMOS and PMOS, true NMOS and PMOS, complement NMOS and PMOS.
# The p1d complement has two columns of the widths given.
set sizes(P1)   {0.5  0.75 1.5  2   4   2    4  }
set sizes(P1D)  {0.5  0.75 1.5  2   4   2    4  }
set sizes(P2)   {0.5  0.5  1    1.5 3   1.5  3  }
set sizes(unit) {0.5  0.5  1    1   2   1.5  3  }
set sizes(u0b)  {0.42 0.42 0.84 0.5 1   0.75 1.5}

line XP1  $edge(P1)  $sizes(P1)  $in(P1)      {p1 p1b}   0 1 0
line XP1D $edge(P1D) $sizes(P1D) $delay_x     {p1d p1db} 1 1 1
line XP2  $edge(P2)  $sizes(P2)  $gate_x(P2) {p2 p2b}   0 0 1 0
foreach bit {4 3 2 1} {
    set unit [expr {$bit == 4 ? "u0b" : "unit"}]
    foreach kind {fl hd} {
        set name [string toupper $kind]$bit
        line X$name $edge($name) $sizes($unit) $gate_x($name) [list $kind$bit ${kind}b$bit] 0 1 1 \
            [expr {$kind eq "hd"}]
    }
}

# The p2 gate's second input is on vdd through its PMOS ring.
tap [expr {$gate_x(P2) - 0.24}] [inside XP2_GP]

# ============================================================================
# Wells, rails and supply straps
# ============================================================================

set left -1.75
set far [expr {$right + 1.75}]
rect nwell -0.3 [expr {$ceiling(A) - 0.265}] [expr {$right + 0.3}] [expr {$floor(B) + 0.265}]
rect nwell -0.3 [expr {$ceiling(C) - 0.265}] [expr {$right + 0.3}] [expr {$y3 + 0.265}]

# A tap line under each rail joins the rings of both rows and fills the gaps
# between them.
foreach y [list $y0 $y1 $y2 $y3] type {psubdiff nsubdiff psubdiff nsubdiff} {
    hwire $type 0 $right $y 0.17
    hwire li $left $far $y 0.17
    rail $left $far $y
    hwire m2 $left $far $y 0.4
    for {set x [expr {$left + 0.3}]} {$x < $far - 0.2} {set x [expr {$x + 1.0}]} { via1 $x $y h }
}

# Metal3 straps at both ends, vss outside
foreach {x net rails} [list -1.5 vss [list $y0 $y2] -0.7 vdd [list $y1 $y3] \
                            [expr {$right + 0.7}] vdd [list $y1 $y3] [expr {$right + 1.5}] vss [list $y0 $y2]] {
    vwire m3 $x [expr {$y0 - 0.3}] [expr {$y3 + 0.3}] 0.5
    foreach y $rails { via2 $x $y }
    pin $net m3 $x [expr {($y1 + $y2) / 2.0}]
}

select top cell
writeall force
gds write hinro_clkgen.gds
quit -noprompt
