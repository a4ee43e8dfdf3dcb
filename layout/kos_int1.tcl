#------------------------------------------------------------------------------
# kos_int1.tcl   Magic layout of the stage-1 integrator
#------------------------------------------------------------------------------
# Run from an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc kos_int1.tcl

#==============================================================================
# sizes from the schematic
#==============================================================================
# MOS entries are {finger width, length, fingers} in um, as in the SPICE
# files (finger width = w / ng there). The OTA is drawn in two-finger units;
# a device with an odd finger count adds one single-finger unit.

#                        finger  length  fingers
set ota_tail           {5.0     1.0     30}     ;# kos_ota XMT
set ota_input          {5.0     0.3     24}     ;# XM1, XM2
set ota_sink           {4.0     1.0     9}      ;# XM3, XM4 on VBN
set ota_cmfb_sink      {4.0     1.0     9}      ;# XM5, XM6 on CMC
set ota_ncascode       {5.0     1.0     6}      ;# XM7, XM8
set ota_pcascode       {4.0     1.0     21}     ;# XM9, XM10
set ota_source         {5.0     1.0     15}     ;# XM11, XM12

# Switches: {finger width, length, fingers}
#                        finger  length  fingers
set sample_switch      {2.0     0.13    1}      ;# kos_int1 XM1..XM4
set dac_pswitch        {4.0     0.13    2}      ;# XM5, XM7
set dac_nswitch        {4.0     0.13    1}      ;# XM6, XM8
set vg_reset           {1.0     0.13    1}      ;# XM9, XM10
set out_reset          {2.0     0.13    1}      ;# XM11, XM12
set cmfb_switch        {1.0     0.13    1}      ;# kos_cmfb XM1..XM12
set cmfb_out_reset     {4.0     0.13    1}      ;# XM13..XM16
set cmfb_cmc_reset     {1.0     0.13    1}      ;# XM17
set boot_switch        {1.0     0.13    1}      ;# kos_bootswitch XMA..XME
set boot_feed_gate     {1.0     0.13    1}      ;# XMG, XMH, which drive XMF's gate
set boot_feed          {1.0     0.3     1}      ;# XMF
set boot_main          {2.0     0.13    1}      ;# XMS

# MIM capacitors: {width, length} in um.
set cap_unit           {11.5    11.5}           ;# Cs1 1 unit, Ci1 4 units a side
set cap_sense          {8.0     8.0}            ;# kos_cmfb XCSP, XCSN
set cap_refresh        {5.6     5.6}            ;# XCRP, XCRN
set cap_boost          {8.0     8.0}            ;# kos_bootswitch XCB

#==============================================================================
# drawing rules
#==============================================================================
set unit_gap           0.6      ;# diffusion gap between OTA units
set strap_height       0.45     ;# Metal3 straps over the OTA rows
set track_pitch        0.7      ;# Metal3 routing channels
set track_width        0.3
set cap_gap            2.0      ;# Metal5 gap between MIM units, wide for little edge coupling
set iso_hole           0.4      ;# NWell ring clear of isolated p-well Activ (nmosi.c 0.39)
set iso_ring           1.25     ;# ring and nBuLay outer edge beyond that Activ (nmosi.b 1.24)

drc off
crashbackups stop
set pdk $::env(PDK_ROOT)/ihp-sg13g2

# The kit cells keep their own GDS, so every layer of them survives.
gds readonly true
gds read $pdk/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

#==============================================================================
# drawing helpers
#==============================================================================
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hbar {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via n joins metal n to metal n+1 (6 is TopMetal1, 7 is TopMetal2). The
# landing pads meet the minimum areas, so a via may stand alone in a stack.
proc via {n x y} {
    set upper [expr {$n + 1}]
    switch $n {
        5 {
            square m5 $x $y 0.62
            square m6 $x $y 1.64
            square via5 $x $y 0.62
        }
        6 {
            square m6 $x $y 2.0
            square m7 $x $y 2.0
            square via6 $x $y 1.9
        }
        default {
            square m$n $x $y 0.39
            square m$upper $x $y 0.39
            square via$n $x $y 0.2
        }
    }
}

proc stack {lower upper x y} {
    for {set n $lower} {$n < $upper} {incr n} {
        via $n $x $y
    }
}

# Label of an inner net on metal already drawn, so that the extracted
# netlist keeps its name
proc tag {name layer x y} {
    set xa [snap [expr {$x - 0.05}]]
    set ya [snap [expr {$y - 0.05}]]
    box values ${xa}um ${ya}um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Substrate (p) or well (n) tie along x at height y, with Metal1 on it
proc tap {kind x1 x2 y} {
    rect ${kind}sc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# Device cells come from the kit's generators, one cell for each parameter
# set. The generators name a cell by a short hash of its parameters, and a
# second parameter set with the same hash would be drawn into the first
# cell, so every cell is renamed as soon as it is made.
array set generated {}
proc generate {device args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        set made [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
        set name ${device}_[array size generated]
        cellname rename $made $name
        set generated($key) $name
    }
    return $generated($key)
}

# OTA units take their gates on Metal1 (viagate 0), switches on Metal2.
proc mos {type w l nf topc botc viagate} {
    return [generate sg13_lv_${type}mos w $w l $l nf $nf topc $topc botc $botc viagate $viagate]
}

proc mim {w l} {
    return [generate cap_cmim w $w l $l]
}

# A device with its gate contact on one side only is centred on its poly, so
# its diffusion sits 0.095 um off the cell origin, away from the contact.
proc place_mos {type w l nf topc botc viagate x y {orient 0}} {
    set shift [expr {0.095 * ($topc - $botc)}]
    place [mos $type $w $l $nf $topc $botc $viagate] $x [expr {$y + $shift}] $orient
}

set instance_count 0
proc place {cell x y {orient 0}} {
    global instance_count
    load kos_int1
    set x [snap $x]
    set y [snap $y]
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify I[incr instance_count]
}

#==============================================================================
# common-centroid patterns
#==============================================================================
# A pair of n units each: ABBA repeated when n is even. For odd n the left
# half is searched so that the right half is its mirror with A and B swapped
# and the centroids of A and B are closest.
proc pair_pattern {n} {
    if {$n % 2 == 0} {
        return [string repeat ABBA [expr {$n / 2}]]
    }
    set ideal [expr {$n * (2 * $n - 1) / 2.0}]
    set best ""
    set best_score 1e9
    for {set mask 0} {$mask < (1 << $n)} {incr mask} {
        set left ""
        set sum 0
        for {set i 0} {$i < $n} {incr i} {
            if {($mask >> $i) & 1} {
                append left A
                incr sum $i
            } else {
                append left B
                incr sum [expr {2 * $n - 1 - $i}]
            }
        }
        set changes 0
        for {set i 1} {$i < $n} {incr i} {
            if {[string index $left $i] ne [string index $left [expr {$i - 1}]]} {incr changes}
        }
        set score [expr {abs($sum - $ideal) * 100 - $changes}]
        if {$score < $best_score} {
            set best_score $score
            set best $left
        }
    }
    set right [string map {A B B A} [string reverse $best]]
    return $best$right
}

# Pattern of a matched pair of devices with the given finger count and
# length each. An odd number of two-finger units is drawn as one unit less
# and two single-finger units, so that the pattern stays a palindrome. An
# odd finger count puts one single-finger unit of each device at the
# centre, in the order that keeps the two centroids closest.
proc unit_pattern {fingers l} {
    set units [expr {$fingers / 2}]
    if {$fingers % 2 == 0 && $units % 2 == 1} {
        set half [pair_pattern [expr {$units - 1}]]
        set middle [expr {[string length $half] / 2}]
        return [string range $half 0 [expr {$middle - 1}]]baab[string range $half $middle end]
    }
    set half [pair_pattern $units]
    if {$fingers % 2 == 0} {
        return $half
    }
    set middle [expr {[string length $half] / 2}]
    set best ""
    foreach singles {ab ba} {
        set pattern [string range $half 0 [expr {$middle - 1}]]$singles[string range $half $middle end]
        set a [finger_x $pattern $l A]
        set b [finger_x $pattern $l B]
        set error [expr {abs(([tcl::mathop::+ {*}$a] - [tcl::mathop::+ {*}$b]) / $fingers)}]
        if {$best eq "" || $error < $best_error} {
            set best $pattern
            set best_error $error
        }
    }
    return $best
}

# A single device: two-finger units, an odd finger count adds one
# single-finger unit at the centre
proc single_pattern {fingers} {
    set units [string repeat A [expr {$fingers / 2}]]
    if {$fingers % 2} {
        set middle [expr {[string length $units] / 2}]
        set units [string range $units 0 [expr {$middle - 1}]]a[string range $units $middle end]
    }
    return $units
}

#==============================================================================
# OTA rows
#==============================================================================
# Centres of the units of a row, which is centred on x = 0. An upper-case
# letter of a pattern is a two-finger unit (drain, source, drain), a
# lower-case one a single-finger unit (drain, source) of the same device.
proc unit_centres {pattern l} {
    global unit_gap
    set p [expr {$l + 0.38}]
    set xs {}
    set x 0.0
    set previous 0.0
    foreach letter [split $pattern ""] {
        set width [expr {([string is upper $letter] ? 2 : 1) * $p + 0.3}]
        if {[llength $xs]} {
            set x [expr {$x + ($previous + $width) / 2.0 + $unit_gap}]
        }
        lappend xs $x
        set previous $width
    }
    set first [expr {([string is upper [string index $pattern 0]] ? 2 : 1) * $p + 0.3}]
    set shift [expr {-([lindex $xs 0] - $first / 2.0 + $x + $previous / 2.0) / 2.0}]
    return [lmap x $xs {expr {$x + $shift}}]
}

# Gate fingers of one device letter in a row
proc finger_x {pattern l letter} {
    set p [expr {$l + 0.38}]
    set xs {}
    foreach unit [split $pattern ""] x [unit_centres $pattern $l] {
        if {[string toupper $unit] ne $letter} continue
        set fingers [expr {[string is upper $unit] ? 2 : 1}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend xs [expr {$x + ($finger - ($fingers - 1) / 2.0) * $p}]
        }
    }
    return $xs
}

# One row of units. devices maps an upper-case letter to {drain source
# gate_side}. straps lists the Metal3 straps laid over the row from top to
# bottom; every stripe of a unit drops a via on the strap of its net. A
# dummy net adds a unit at each end with every terminal on that net.
# Returns the row's geometry.
proc ota_row {type w l pattern devices straps y {dummy ""}} {
    global strap_height
    set p [expr {$l + 0.38}]
    # The left dummy takes its gate contact at the top and the right one at
    # the bottom, so that the gate lines leave the row past the dummies'
    # open poly ends: the top line to the right, the bottom line to the left.
    if {$dummy ne ""} {
        set pattern X${pattern}Y
        dict set devices X [list $dummy $dummy top]
        dict set devices Y [list $dummy $dummy bottom]
    }
    set n [string length $pattern]
    set xs [unit_centres $pattern $l]
    set first [expr {([string is upper [string index $pattern 0]] ? 2 : 1) * $p + 0.3}]
    set last [expr {([string is upper [string index $pattern end]] ? 2 : 1) * $p + 0.3}]
    set left [expr {[lindex $xs 0] - $first / 2.0}]
    set right [expr {[lindex $xs end] + $last / 2.0}]

    # Straps are narrow and spread over the finger width, because their
    # coupling to each other loads the output and folding nodes.
    set k [llength $straps]
    set top [expr {$y + $w / 2.0 - 0.35 - $strap_height / 2.0}]
    set spacing [expr {$k > 1 ? ($w - 0.7 - $strap_height) / ($k - 1) : 0}]
    set strap_y [dict create]
    for {set j 0} {$j < $k} {incr j} {
        dict set strap_y [lindex $straps $j] [expr {$top - $j * $spacing}]
    }
    foreach net $straps {
        hbar m3 [expr {$left - 0.15}] [expr {$right + 0.15}] [dict get $strap_y $net] $strap_height
    }

    # units and their vias
    set gate_x [dict create top {} bottom {}]
    for {set i 0} {$i < $n} {incr i} {
        set letter [string index $pattern $i]
        set fingers [expr {[string is upper $letter] ? 2 : 1}]
        lassign [dict get $devices [string toupper $letter]] drain source side
        set x [lindex $xs $i]
        set topc [expr {$side eq "top"}]
        place_mos $type $w $l $fingers $topc [expr {!$topc}] 0 $x $y
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set net [expr {$stripe % 2 ? $source : $drain}]
            via 2 [expr {$x + ($stripe - $fingers / 2.0) * $p}] [dict get $strap_y $net]
        }
        if {$letter in {X Y}} {
            # dummy gate tied to its outer drain stripe
            set out [expr {$letter eq "X" ? -1 : 1}]
            set up [expr {$topc ? 1 : -1}]
            set yg [expr {$y + $up * ($w / 2.0 + 0.22)}]
            hbar m1 [expr {$x - $out * ($p / 2.0 + 0.1)}] [expr {$x + $out * ($p + 0.15)}] $yg 0.21
            rect m1 [expr {$x + $out * $p - 0.15}] [expr {$y + $up * ($w / 2.0 - 0.3)}] \
                [expr {$x + $out * $p + 0.15}] [expr {$yg + $up * 0.105}]
        } else {
            for {set finger 0} {$finger < $fingers} {incr finger} {
                dict lappend gate_x $side [expr {$x + ($finger - ($fingers - 1) / 2.0) * $p}]
            }
        }
    }

    # gate lines on Metal1 through every gate contact of a side
    set gate_y [dict create top [expr {$y + $w / 2.0 + 0.22}] bottom [expr {$y - $w / 2.0 - 0.22}]]
    set gate_span [dict create]
    foreach side {top bottom} {
        set xs [dict get $gate_x $side]
        if {[llength $xs] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
        hbar m1 $x1 $x2 [dict get $gate_y $side] 0.21
        dict set gate_span $side [list $x1 $x2]
    }
    return [dict create y $y w $w strap_y $strap_y strap_h $strap_height gate_y $gate_y gate_span $gate_span \
        left $left right $right]
}

# Gate line from the row end to a via stack up to Metal4 at x
proc gate_tap {row side x} {
    set yg [dict get $row gate_y $side]
    lassign [dict get $row gate_span $side] x1 x2
    if {$x < $x1} {
        hbar m1 [expr {$x - 0.2}] $x1 $yg 0.21
    } else {
        hbar m1 $x2 [expr {$x + 0.2}] $yg 0.21
    }
    stack 1 4 $x $yg
}

# Gate line of the input pair to a via stack up to Metal4 at x. The stack is
# set off from the row, so that its pads clear the drain stripes. Returns
# the height of the stack.
proc gate_drop {row side x} {
    set yg [dict get $row gate_y $side]
    set ys [expr {$yg + ($side eq "top" ? 0.55 : -0.55)}]
    vbar m1 $x $yg $ys 0.21
    stack 1 4 $x $ys
    return $ys
}

proc strap {row net} {
    return [dict get $row strap_y $net]
}

#==============================================================================
# switch bands
#==============================================================================
# A band holds a row of single-finger NMOS switches over a row of PMOS
# switches. From the bottom up: PMOS gate tracks, well ties, PMOS (gate
# contact below), source and drain channel, NMOS (gate contact above),
# substrate tie, NMOS gate tracks. Every terminal drops a Metal2 stub onto a
# Metal3 track of its net. A track entry "A|B" carries two nets on one line,
# which must not overlap in x.
#
# devices: {type x w l drain gate source flip well}; flip mirrors the device
# so that its drain is on the right. An NMOS with a well net sits in its own
# p-well on that net. reach: {group:NET {x ...}} stretches a track to those
# x, where other layers land on it.

proc cut {n x y} {
    square via$n $x $y 0.2
}

# Metal2 stub of a net, refused where it would touch another net's stub
proc stub_clash {x y1 y2 net} {
    global stubs
    foreach other $stubs {
        lassign $other xo ya yb neto
        if {$neto ne $net && abs($x - $xo) < 0.41 && min($y1, $y2) < max($ya, $yb) + 0.21 \
                && max($y1, $y2) > min($ya, $yb) - 0.21} {
            return $neto
        }
    }
    return ""
}

proc stub {x y1 y2 net} {
    global stubs
    set other [stub_clash $x $y1 $y2 $net]
    if {$other ne ""} {
        error "Metal2 stubs of $net and $other meet at x = $x"
    }
    lappend stubs [list $x $y1 $y2 $net]
    vbar m2 $x $y1 $y2 0.2
}

# First x along a tie, from either end, where its stub is free
proc tie_stub_x {x1 x2 y1 y2 net} {
    for {set step 0.25} {$step <= 0.75} {set step [expr {$step + 0.1}]} {
        foreach x [list [expr {$x1 + $step}] [expr {$x2 - $step}]] {
            if {[stub_clash $x $y1 $y2 $net] eq ""} {return $x}
        }
    }
    error "no free place for the $net tie stub between x = $x1 and $x2"
}

# Stub from a tie at y_tie, found between x1 and x2, to the net's channel
# track of the band being drawn
proc tie_to_track {x1 x2 y_tie net} {
    upvar ctracks ctracks points points
    set yt [dict get $ctracks $net]
    set ya [expr {min($yt, $y_tie) - 0.15}]
    set yb [expr {max($yt, $y_tie) + 0.15}]
    set xt [tie_stub_x $x1 $x2 $ya $yb $net]
    stub $xt $ya $yb $net
    cut 1 $xt $y_tie
    cut 2 $xt $yt
    dict lappend points chan:$net $xt
}

# Isolated p-well of an NMOS: a p+ tap beside the outer terminal on the
# well net, strapped to it on Metal1, then an NWell ring over nBuLay around
# both. Returns the Activ box and the height of the ring's n+ tie, which
# runs along the bottom side.
proc isolate {x yc w nf pitch terminals well} {
    global iso_hole iso_ring
    set half_width [expr {$nf * $pitch / 2.0 + 0.15}]
    lassign [lrange $terminals 0 1] x_first first
    lassign [lrange $terminals end-1 end] x_last last
    if {$first eq $well} {
        set xt $x_first
    } elseif {$last eq $well} {
        set xt $x_last
    } else {
        error "no outer terminal of the NMOS at x = $x is on its well net $well"
    }
    set side [expr {$xt < $x ? -1 : 1}]

    # p+ tap
    set inner [expr {$x + $side * ($half_width + 0.3)}]
    set outer [expr {$inner + $side * 0.3}]
    set half_height [expr {$w / 2.0}]
    rect psd $inner [expr {$yc - $half_height}] $outer [expr {$yc + $half_height}]
    rect psc [expr {$inner + $side * 0.07}] [expr {$yc - $half_height + 0.15}] [expr {$outer - $side * 0.07}] [expr {$yc + $half_height - 0.15}]
    rect m1 $inner [expr {$yc - $half_height + 0.05}] $outer [expr {$yc + $half_height - 0.05}]
    rect m1 [expr {$xt - $side * 0.055}] [expr {$yc - $half_height + 0.2}] $outer [expr {$yc + $half_height - 0.2}]

    # ring and buried layer
    set ax1 [expr {min($x - $half_width, $outer)}]
    set ax2 [expr {max($x + $half_width, $outer)}]
    set ay1 [expr {$yc - $half_height}]
    set ay2 [expr {$yc + $half_height}]
    set x1 [expr {$ax1 - $iso_ring}]
    set x2 [expr {$ax2 + $iso_ring}]
    set y1 [expr {$ay1 - $iso_ring}]
    set y2 [expr {$ay2 + $iso_ring}]
    rect nwell $x1 $y1 $x2 [expr {$ay1 - $iso_hole}]
    rect nwell $x1 [expr {$ay2 + $iso_hole}] $x2 $y2
    rect nwell $x1 $y1 [expr {$ax1 - $iso_hole}] $y2
    rect nwell [expr {$ax2 + $iso_hole}] $y1 $x2 $y2
    rect dnwell $x1 $y1 $x2 $y2

    set y_tie [expr {$ay1 - ($iso_hole + $iso_ring) / 2.0}]
    tap n [expr {$ax1 - 0.5}] [expr {$ax2 + 0.5}] $y_tie
    return [list $ax1 $ax2 $y2 $y_tie]
}

proc track_lines {entries base} {
    global track_pitch
    set lines [dict create]
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$base + 0.35 + ($count - 1 - $i) * $track_pitch}]
        foreach net [split [lindex $entries $i] |] {
            dict set lines $net $y
        }
    }
    return $lines
}

proc switch_band {y0 devices chan ngate pgate reach} {
    global track_pitch track_width stubs
    set isolated {}
    set stubs {}
    set points [dict create]
    set nx {}
    set px {}
    set wn 0
    set wp 0
    foreach device $devices {
        lassign $device type x w
        if {$type eq "n"} {
            lappend nx $x
            set wn [expr {max($wn, $w)}]
        } else {
            lappend px $x
            set wp [expr {max($wp, $w)}]
        }
    }

    # heights
    set y $y0
    set ptracks [track_lines $pgate $y]
    if {[llength $px]} {
        set y [expr {$y + [llength $pgate] * $track_pitch}]
        set y_ntap [expr {$y + 0.4}]
        set y_ptop [expr {$y_ntap + 1.02 + $wp}]
        set y [expr {$y_ptop + 0.6}]
    }
    set ctracks [track_lines $chan [expr {$y - 0.2}]]
    set y [expr {$y - 0.2 + [llength $chan] * $track_pitch + 0.6}]
    set y_nbot $y
    set y_ptap [expr {$y_nbot + $wn + 1.02}]
    set gtracks [track_lines $ngate [expr {$y_ptap + 0.2}]]
    set y_top [expr {$y_ptap + 0.2 + [llength $ngate] * $track_pitch}]

    # devices and stubs
    foreach device $devices {
        lassign $device type x w l drain gate source flip well nf
        if {$nf eq ""} {set nf 1}
        set pitch [expr {$l + 0.38}]
        set orient [expr {$flip ? "h" : 0}]
        set terminals {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xt [expr {$x + ($k - $nf / 2.0) * $pitch * ($flip ? -1 : 1)}]
            lappend terminals $xt [expr {$k % 2 ? $source : $drain}]
        }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        }
        if {$type eq "n"} {
            set yc [expr {$y_nbot + $w / 2.0}]
            place_mos n $w $l $nf 1 0 100 $x $yc $orient
            foreach {xt net} $terminals {
                set yt [dict get $ctracks $net]
                stub $xt [expr {$yt - 0.15}] [expr {$yc - $w / 2.0 + 0.3}] $net
                cut 2 $xt $yt
                dict lappend points chan:$net $xt
            }
            set yt [dict get $gtracks $gate]
            set yg [expr {$yc + $w / 2.0 + 0.22}]
            foreach xg $gates {
                vbar m2 $xg [expr {$yc + $w / 2.0 + 0.1}] [expr {$yt + 0.15}] 0.2
                cut 2 $xg $yt
                dict lappend points n:$gate $xg
            }
            if {$well ne ""} {
                lappend isolated [isolate $x $yc $w $nf $pitch $terminals $well]
            }
        } else {
            set yc [expr {$y_ptop - $w / 2.0}]
            place_mos p $w $l $nf 0 1 100 $x $yc $orient
            foreach {xt net} $terminals {
                set yt [dict get $ctracks $net]
                stub $xt [expr {$yc + $w / 2.0 - 0.3}] [expr {$yt + 0.15}] $net
                cut 2 $xt $yt
                dict lappend points chan:$net $xt
            }
            set yt [dict get $ptracks $gate]
            set yg [expr {$yc - $w / 2.0 - 0.22}]
            foreach xg $gates {
                vbar m2 $xg [expr {$yt - 0.15}] [expr {$yc - $w / 2.0 - 0.1}] 0.2
                cut 2 $xg $yt
                dict lappend points p:$gate $xg
            }
        }
        # The generator leaves the gate contacts of short fingers closer
        # than the Metal1 spacing, so they are joined.
        if {$nf > 1} {
            hbar m1 [tcl::mathfunc::min {*}$gates] [tcl::mathfunc::max {*}$gates] $yg 0.21
        }
    }

    # substrate tie over the NMOS row, tied down to the VSS track
    if {[llength $nx]} {
        set x1 [expr {[tcl::mathfunc::min {*}$nx] - 1.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$nx] + 1.2}]
        tap p $x1 $x2 $y_ptap
        tie_to_track $x1 $x2 $y_ptap VSS
    }

    # The isolation rings sit on VDD. nBuLay must stay 0.5 um clear of the
    # substrate tie (NBL.f), which the NMOS row height has to allow.
    foreach ring $isolated {
        lassign $ring x1 x2 y_buried y_tie
        if {$y_buried > $y_ptap - 0.65} {
            error "nBuLay between x = $x1 and $x2 comes too close to the substrate tie"
        }
        tie_to_track [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $y_tie VDD
    }

    # one well and tie for each run of nearby PMOS on the same well net
    set groups {}
    foreach device [lsort -real -index 1 $devices] {
        lassign $device type x w l drain gate source flip well
        if {$type ne "p"} continue
        if {[llength $groups] && [lindex $groups end 0] eq $well && $x - [lindex $groups end 2] < 4.0} {
            lset groups end 2 $x
        } else {
            lappend groups [list $well $x $x]
        }
    }
    foreach group $groups {
        lassign $group well xa xb
        set x1 [expr {$xa - 1.2}]
        set x2 [expr {$xb + 1.2}]
        tap n $x1 $x2 $y_ntap
        rect nwell [expr {$x1 - 0.5}] [expr {$y_ntap - 0.5}] [expr {$x2 + 0.5}] [expr {$y_ptop + 0.31}]
        tie_to_track $x1 $x2 $y_ntap $well
    }

    # tracks
    foreach {group lines} [list chan $ctracks n $gtracks p $ptracks] {
        dict for {net yt} $lines {
            set key $group:$net
            set xs {}
            if {[dict exists $points $key]} {lappend xs {*}[dict get $points $key]}
            if {[dict exists $reach $key]} {lappend xs {*}[dict get $reach $key]}
            if {![llength $xs]} {
                error "track $key has no connection"
            }
            hbar m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] \
                $yt $track_width
        }
    }
    set geometry [dict create chan $ctracks n $gtracks p $ptracks bottom $y0 top $y_top \
        nmos_bottom $y_nbot]
    if {[llength $px]} {
        dict set geometry well_tie $y_ntap
        dict set geometry pmos_top $y_ptop
    }
    return $geometry
}

proc track {band group net} {
    return [dict get $band $group $net]
}

proc band_height {chan ngate pgate wn wp} {
    global track_pitch
    set height [expr {([llength $chan] + [llength $ngate]) * $track_pitch + 0.4 + $wn + 1.02 + 0.2}]
    if {$wp > 0} {
        set height [expr {$height + [llength $pgate] * $track_pitch + 0.4 + 1.02 + $wp + 0.6}]
    }
    return $height
}

#==============================================================================
# floor plan
#==============================================================================
# x = 0 is the axis of symmetry: the P half of the integrator (INP, Cs1 and
# Ci1 into OUTP) is on the left, the N half on the right. The capacitor array
# is centred on y = 0, the input band below it, the virtual-ground and CMFB
# band above it, then the OTA.

lassign $cap_unit cap_w cap_l
set plate       [expr {$cap_w + 1.2}]
set cap_pitch   [expr {$plate + $cap_gap}]
set array_half  [expr {3 * $cap_pitch + $plate / 2.0}]

set x_p1b       [expr {-$array_half - 4.0}]     ;# band-to-band clock lines left of the array
set x_p2        [expr {-$array_half - 5.0}]
set x_p1        [expr {-$array_half - 6.0}]
set vdd_ring_x  [expr {$array_half + 7.5}]      ;# centre lines of the supply rings
set vss_ring_x  [expr {$array_half + 10.5}]
set ring_width  2.0
set edge_x      [expr {$array_half + 12.0}]

# Metal4 columns of the OTA, mirrored about x = 0 for P and N
set x_tail       0.0
set x_fold       3.0
set x_out        6.0
set x_src        9.0
set x_supply    12.0
set x_vss       15.0
set x_vbn       30.0
set x_cmc       31.0

# The virtual grounds rise to the input pair's gate lines next to their
# switches, which keeps their band track short.
set x_vgp       10.0
set x_vgn      -10.0

load kos_int1

#==============================================================================
# Cs1 and Ci1 array
#==============================================================================
# Seven columns by four rows, cap_gap apart. The outer ring is dummy
# units with both plates on VSS. The ten working units sit in common
# centroid, mirrored about x = 0:
#   CiP CiN CsP CiN CiP
#   CiP CiN CsN CiN CiP
# The two units of a Ci column share one TopMetal2 strip (top plates) and
# one Metal4 strip (bottom plates) at the column's centre, so that no strip
# passes a unit of the other half. The Cs column has a strip of each kind
# for each half, 2.5 um either side of its centre. The Ci units are not
# joined plate to plate, because a join adds about 0.2% to Ci and none to
# Cs, which shifts g1.

set top_half  [expr {$cap_w / 2.0 - 0.2}]
set strip_offset 2.5

proc cap_x {column} {
    global cap_pitch
    return [expr {($column - 3) * $cap_pitch}]
}

proc cap_y {row} {
    global cap_pitch
    return [expr {(1.5 - $row) * $cap_pitch}]
}

set unit_nets [dict create CiP {VGN OUTP} CiN {VGP OUTN} CsP {CSPT CSPB} CsN {CSNT CSNB}]
set core [dict create \
    1,1 CiP 1,2 CiN 1,3 CsP 1,4 CiN 1,5 CiP \
    2,1 CiP 2,2 CiN 2,3 CsN 2,4 CiN 2,5 CiP]

set unit_cell [mim $cap_w $cap_l]
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        place $unit_cell [cap_x $column] [cap_y $row]
    }
}

# array edge and the buses above it
set array_top   [expr {[cap_y 0] + $plate / 2.0}]
set array_bot   [expr {-$array_top}]
set outn_bus    [expr {$array_top + 1.0}]
set outp_bus    [expr {$outn_bus + 2.0}]
set vgp_bus     [expr {$outp_bus + 2.5}]
set vgn_bus     [expr {$vgp_bus + 5.0}]

set strips [dict create]
dict for {place kind} $core {
    lassign [split $place ,] row column
    lassign [dict get $unit_nets $kind] top_net bottom_net
    set x [cap_x $column]
    set y [cap_y $row]
    if {$column == 3} {
        set x [expr {$x + ($row == 1 ? -$strip_offset : $strip_offset)}]
    }
    via 6 $x $y
    cut 4 $x $y
    dict lappend strips $top_net [list $x $y]
    dict lappend strips $bottom_net [list $x $y]
}

# top plates: TopMetal2 strips down to Metal5 buses, which reach the
# virtual-ground columns; Cs1 goes further up
proc column_strips {net} {
    global strips
    set columns [dict create]
    foreach point [dict get $strips $net] {
        lassign $point x y
        if {![dict exists $columns $x] || $y < [dict get $columns $x]} {
            dict set columns $x $y
        }
    }
    return $columns
}

foreach {net bus column} [list VGN $vgn_bus $x_vgn VGP $vgp_bus $x_vgp] {
    set xs [list $column]
    dict for {x y} [column_strips $net] {
        vbar m7 $x [expr {$y - 1.0}] [expr {$bus + 1.0}] 2.0
        stack 5 7 $x $bus
        lappend xs $x
    }
    hbar m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.31}] [expr {[tcl::mathfunc::max {*}$xs] + 0.31}] $bus 0.62
}

# bottom plates: Metal4 strips up to Metal3 buses, which reach the OTA's
# output columns
foreach {net bus column} [list OUTN $outn_bus $x_out OUTP $outp_bus -$x_out] {
    set xs [list $column]
    dict for {x y} [column_strips $net] {
        vbar m4 $x [expr {$y - 0.25}] [expr {$bus + 0.25}] 0.5
        via 3 $x $bus
        lappend xs $x
    }
    hbar m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $bus 0.5
}

# dummy ring: plates joined across the gaps, top tied to bottom at both
# lower corners and on to the VSS ring
set ring_units {}
for {set column 0} {$column < 7} {incr column} {
    lappend ring_units [list 0 $column] [list 3 $column]
}
foreach row {1 2} {
    lappend ring_units [list $row 0] [list $row 6]
}
foreach unit $ring_units {
    lassign $unit row column
    set x [cap_x $column]
    set y [cap_y $row]
    if {$column < 6 && ($row == 0 || $row == 3)} {
        rect m6 [expr {$x + $top_half - 0.1}] [expr {$y - 1.0}] [expr {$x + $cap_pitch - $top_half + 0.1}] [expr {$y + 1.0}]
        rect m5 [expr {$x + $plate / 2.0 - 0.1}] [expr {$y - 1.0}] [expr {$x + $cap_pitch - $plate / 2.0 + 0.1}] [expr {$y + 1.0}]
    }
    if {($column == 0 || $column == 6) && $row < 3} {
        rect m6 [expr {$x - 1.0}] [expr {$y - $top_half + 0.1}] [expr {$x + 1.0}] [expr {$y - $cap_pitch + $top_half - 0.1}]
        rect m5 [expr {$x - 1.0}] [expr {$y - $plate / 2.0 + 0.1}] [expr {$x + 1.0}] [expr {$y - $cap_pitch + $plate / 2.0 - 0.1}]
    }
}
foreach side {-1 1} {
    set x [expr {$side * ([cap_x 6] + $plate / 2.0 + 2.55)}]
    set y [cap_y 3]
    rect m6 [expr {$side * ([cap_x 6] + $top_half - 0.1)}] [expr {$y - 1.0}] [expr {$x + $side * 0.9}] [expr {$y + 1.0}]
    rect m5 [expr {$side * ([cap_x 6] + $plate / 2.0 - 0.1)}] [expr {$y - 1.0}] [expr {$x + $side * 0.6}] [expr {$y + 1.0}]
    via 5 $x $y
    stack 3 5 $x $y
    hbar m3 $x [expr {$side * ($vss_ring_x + 0.5)}] $y 1.0
}

#==============================================================================
# input band: bootstrapped switches, DAC switches and decode
#==============================================================================
# Each half (P shown, N mirrored) has kos_bootswitch and the DAC pair.
# Bootstrap nets carry the half's suffix, as BT_P. XMD has its p-well on
# GOFF, because its drain sits on the boosted gate, and a junction to the
# substrate would see VDD + IN.

proc mirror_devices {devices names} {
    set mirrored {}
    foreach device $devices {
        lassign $device type x w l drain gate source flip well nf
        lappend mirrored [list $type [expr {-$x}] $w $l \
            [string map $names $drain] [string map $names $gate] [string map $names $source] \
            [expr {!$flip}] [string map $names $well] $nf]
    }
    return $mirrored
}

lassign $boot_switch wb lb
lassign $boot_feed wbf lbf
lassign $boot_feed_gate wg lg
lassign $boot_main wm lm
lassign $dac_pswitch wdp ldp fdp
lassign $dac_nswitch wdn ldn

set input_half [list \
    [list n -25.0 $wb $lb BB_P   P1B    VSS    0 {}] \
    [list n -23.0 $wg $lg FG_P   P1     BB_P   0 {}] \
    [list n -21.0 $wb $lb GOFF_P P1B    VSS    0 {}] \
    [list n -17.0 $wb $lb GATE_P VDD    GOFF_P 0 GOFF_P] \
    [list n -13.0 $wb $lb BB_P   GATE_P INP    0 {}] \
    [list n -11.0 $wm $lm CSPB   GATE_P INP    0 {}] \
    [list n  -7.0 $wdn $ldn CSPB SELPN  VREFN  0 {}] \
    [list p -20.0 $wb $lb BT_P   GATE_P VDD    0 BT_P] \
    [list p -18.0 $wbf $lbf GATE_P FG_P BT_P   0 BT_P] \
    [list p -12.0 $wg $lg FG_P   P1     VDD    0 VDD] \
    [list p  -9.0 $wdp $ldp CSPB SELPP  VREFP  0 VDD $fdp]]
set input_names {_P _N INP INN CSPB CSNB SELPN SELNN SELPP SELNP}
set input_devices [concat $input_half [mirror_devices $input_half $input_names]]

set input_chan  {VSS VDD CSPB|CSNB INP|INN BB_P|BB_N GATE_P|GATE_N GOFF_P|GOFF_N BT_P|BT_N FG_P|FG_N VREFP VREFN}
set input_ngate {P1B P1 VDD GATE_P|GATE_N SELPN|SELNN}
set input_pgate {GATE_P|GATE_N FG_P|FG_N P1 SELPP|SELNP P2 Y1 Y1B}

set x_gate       11.75          ;# bootstrap gate jumper
set x_feed_gate  14.75          ;# jumper of XMF's gate
set x_boost      31.0           ;# boost capacitor
set input_top    [expr {$array_bot - 1.0}]
set input_bottom [expr {$input_top - [band_height $input_chan $input_ngate $input_pgate \
    [expr {max($wb, $wm, $wdn)}] [expr {max($wb, $wdp)}]]}]
set vdd_ring_bot [expr {$input_bottom - 1.5}]
set vss_ring_bot [expr {$vdd_ring_bot - 3.0}]
set edge_bot     [expr {$vss_ring_bot - 2.0}]

# kit cells of the DAC decode (XG4, XG1, XG2, XG3), abutted and mirrored
# about x = 0; pins reach their tracks on Metal2 stubs
set decode {
    sg13g2_and2_1  -4.32 0 {A P2 B Y1B X SELPN}
    sg13g2_nand2_1 -1.92 0 {A P2 B Y1  Y SELPP}
    sg13g2_nand2_1  1.92 h {A P2 B Y1B Y SELNP}
    sg13g2_and2_1   4.32 h {A P2 B Y1  X SELNN}
}
set pin_x [dict create \
    sg13g2_nand2_1 {A 1.435 B 0.475 Y 0.96} \
    sg13g2_and2_1  {A 0.44 B 0.975 X 2.025}]
set pin_y [dict create \
    sg13g2_nand2_1 {A 1.685 B 1.685 Y 2.6} \
    sg13g2_and2_1  {A 0.68 B 1.65 X 2.65}]

set reach [dict create \
    chan:VSS [list -$vss_ring_x $vss_ring_x] \
    chan:VDD [list -$vdd_ring_x $vdd_ring_x] \
    chan:CSPB [list -$strip_offset] chan:CSNB [list $strip_offset] \
    chan:INP [list -$edge_x] chan:INN [list $edge_x] \
    chan:VREFP [list -$edge_x] chan:VREFN [list -$edge_x] \
    chan:BB_P [list -$x_boost] chan:BB_N [list $x_boost] \
    chan:BT_P [list -$x_boost] chan:BT_N [list $x_boost] \
    chan:GATE_P [list -$x_gate] chan:GATE_N [list $x_gate] \
    n:GATE_P [list -$x_gate] n:GATE_N [list $x_gate] \
    p:GATE_P [list -$x_gate] p:GATE_N [list $x_gate] \
    chan:FG_P [list -$x_feed_gate] chan:FG_N [list $x_feed_gate] \
    p:FG_P [list -$x_feed_gate] p:FG_N [list $x_feed_gate] \
    n:VDD [list -$vdd_ring_x $vdd_ring_x] \
    n:P1B [list -$edge_x] n:P1 [list $x_p1] p:P1 [list $x_p1] \
    p:P2 [list -$edge_x]]
foreach {cell x orient pins} $decode {
    set sign [expr {$orient eq "h" ? -1 : 1}]
    dict for {pin net} $pins {
        set px [expr {$x + $sign * [dict get $pin_x $cell $pin]}]
        set group [expr {$net in {SELPN SELNN} ? "n" : "p"}]
        dict lappend reach $group:$net $px
    }
}

set input_band [switch_band $input_bottom $input_devices $input_chan $input_ngate $input_pgate $reach]

# decode cells sit beside the PMOS row, rails tied to the channel
set cell_y [expr {[dict get $input_band well_tie] + 1.0}]
foreach {cell x orient pins} $decode {
    place $cell $x $cell_y $orient
    set sign [expr {$orient eq "h" ? -1 : 1}]
    dict for {pin net} $pins {
        set px [expr {$x + $sign * [dict get $pin_x $cell $pin]}]
        set py [expr {$cell_y + [dict get $pin_y $cell $pin]}]
        cut 1 $px $py
        if {$net in {SELPN SELNN}} {
            set yt [track $input_band n $net]
            vbar m2 $px [expr {$py - 0.15}] [expr {$yt + 0.15}] 0.2
        } else {
            set yt [track $input_band p $net]
            vbar m2 $px [expr {$yt - 0.15}] [expr {$py + 0.15}] 0.2
        }
        cut 2 $px $yt
    }
}
foreach side {-1 1} {
    set x_end [expr {$side * 4.32}]
    foreach {rail net yr} [list VSS VSS $cell_y VDD VDD [expr {$cell_y + 3.78}]] {
        set xt [expr {$side * ($net eq "VSS" ? 5.4 : 4.9)}]
        hbar m1 $x_end [expr {$side * 5.6}] $yr 0.44
        set yt [track $input_band chan $net]
        vbar m2 $xt [expr {$yr - 0.15}] [expr {$yt + 0.15}] 0.2
        cut 1 $xt $yr
        cut 2 $xt $yt
    }
}

# gate jumpers and boost capacitor of each bootstrapped switch
lassign $cap_boost wc lc
set boost_plate [expr {$wc / 2.0 + 0.6}]
set boost_y [expr {([track $input_band chan BB_P] + [track $input_band chan BT_P]) / 2.0}]
foreach {side suffix} {-1 P 1 N} {
    set x [expr {$side * $x_gate}]
    set ys [list [track $input_band chan GATE_$suffix] [track $input_band n GATE_$suffix] \
        [track $input_band p GATE_$suffix]]
    vbar m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    foreach y $ys {via 3 $x $y}

    set x [expr {$side * $x_feed_gate}]
    set ys [list [track $input_band chan FG_$suffix] [track $input_band p FG_$suffix]]
    vbar m4 $x [lindex $ys 1] [lindex $ys 0] 0.4
    foreach y $ys {via 3 $x $y}

    set x [expr {$side * $x_boost}]
    place [mim $wc $lc] $x $boost_y
    set y_bb [track $input_band chan BB_$suffix]
    cut 4 $x $y_bb
    via 3 $x $y_bb
    set xt [expr {$x - $side * ($boost_plate + 2.0)}]
    set y_bt [track $input_band chan BT_$suffix]
    rect m6 [expr {$x - $side * ($wc / 2.0 - 0.3)}] [expr {$boost_y - 1.0}] [expr {$xt - $side * 0.9}] [expr {$boost_y + 1.0}]
    via 5 $xt $boost_y
    via 4 $xt $boost_y
    vbar m4 $xt $y_bt $boost_y 0.4
    via 3 $xt $y_bt
}

# Cs1 bottom plates come down to the channel
foreach {side net} {-1 CSPB 1 CSNB} {
    set x [expr {$side * $strip_offset}]
    set y [track $input_band chan $net]
    lassign [lindex [dict get $strips $net] 0] xu yu
    vbar m4 $x $y [expr {$yu + 0.25}] 0.5
    via 3 $x $y
}

#==============================================================================
# virtual-ground band: transfer and reset switches, CMFB switches
#==============================================================================
lassign $sample_switch ws ls
lassign $vg_reset wv lv
lassign $out_reset wo lo
lassign $cmfb_switch wf lf
lassign $cmfb_out_reset wr lr
lassign $cmfb_cmc_reset wq lq

set vg_half [list \
    [list n  -4.5 $ws $ls CSPT P1E VCMI 0 {}] \
    [list n  -7.0 $ws $ls CSPT P2E VGN  0 {}] \
    [list n  -9.5 $wv $lv VGN  RST VCMI 0 {}] \
    [list n -47.0 $wr $lr OUTP RST VCMO 0 {}] \
    [list n -45.0 $wf $lf RTP  P1  OUTP 0 {}] \
    [list n -43.0 $wf $lf RTP  P2  VCMO 0 {}] \
    [list n -41.0 $wf $lf RBP  P2  VBN  0 {}] \
    [list n -39.0 $wf $lf RBP  P1  CMC  0 {}] \
    [list p -47.0 $wr $lr OUTP RSTB VCMO 0 VDD] \
    [list p -45.0 $wf $lf RTP  P1B OUTP 0 VDD] \
    [list p -43.0 $wf $lf RTP  P2B VCMO 0 VDD]]
set vg_names {CSPT CSNT VGN VGP OUTP OUTN RTP RTN RBP RBN}

# The CMC reset (kos_cmfb XM17) serves both halves and has no mirror. The
# output reset pair sits on the axis.
set vg_devices [concat $vg_half [mirror_devices $vg_half $vg_names] [list \
    [list n -37.0 $wq $lq CMC RST VBN 0 {}] \
    [list n   0.0 $wo $lo OUTP RST  OUTN 0 {}] \
    [list p   0.0 $wo $lo OUTP RSTB OUTN 0 VDD]]]

# Empty lines around the outputs keep their neighbours at a distance.
set vg_chan  {VSS VDD CSPT|CSNT VGN|VGP VCMI {} OUTP OUTN {} RTP|RTN RBP|RBN VCMO VBN CMC}
set vg_ngate {P1E P2E RST P1 P2}
set vg_pgate {RSTB P1B P2B}

# CMFB capacitors stand above the band, beside the input pair and tail rows
lassign $cap_sense wsense lsense
lassign $cap_refresh wref lref
set x_cmfb_cap  45.0
set x_cmc_drop  49.0            ;# sense capacitor bottom plate (CMC)
set x_rbp_drop  45.0            ;# refresh capacitor bottom plate
set x_rtp_drop  38.5            ;# refresh capacitor top plate
set x_outp_drop 36.5            ;# sense capacitor top plate

set vg_bottom [expr {$vgn_bus + 2.0}]
set reach [dict create \
    chan:VSS [list -$vss_ring_x $vss_ring_x] \
    chan:VDD [list -$vdd_ring_x $vdd_ring_x] \
    chan:CSPT [list -$strip_offset] chan:CSNT [list $strip_offset] \
    chan:VGN [list $x_vgn] chan:VGP [list $x_vgp] \
    chan:VCMI [list -$edge_x] \
    chan:OUTP [list -$x_out -$x_outp_drop] chan:OUTN [list $x_out $x_outp_drop] \
    chan:RTP [list -$x_rtp_drop] chan:RTN [list $x_rtp_drop] \
    chan:RBP [list -$x_rbp_drop] chan:RBN [list $x_rbp_drop] \
    chan:VCMO [list -$edge_x] \
    chan:VBN [list -$x_vbn $x_vbn] \
    chan:CMC [list -$x_cmc -$x_cmc_drop $x_cmc $x_cmc_drop] \
    n:P1E [list -$edge_x] n:P2E [list -$edge_x] n:RST [list -$edge_x] n:P1 [list -$edge_x] \
    n:P2 [list $x_p2] \
    p:RSTB [list -$edge_x] p:P1B [list $x_p1b] p:P2B [list -$edge_x]]
set vg_band [switch_band $vg_bottom $vg_devices $vg_chan $vg_ngate $vg_pgate $reach]

# Cs1 top plates come up to the channel
foreach {side net} {-1 CSPT 1 CSNT} {
    set x [expr {$side * $strip_offset}]
    set y [track $vg_band chan $net]
    lassign [lindex [dict get $strips $net] 0] xu yu
    vbar m7 $x [expr {$yu - 1.0}] [expr {$y + 1.0}] 2.0
    stack 3 7 $x $y
}

# clock lines from the input band
vbar m4 $x_p1b [track $input_band n P1B] [track $vg_band p P1B] 0.4
foreach y [list [track $input_band n P1B] [track $vg_band p P1B]] {
    via 3 $x_p1b $y
}
vbar m4 $x_p1 [track $input_band p P1] [track $vg_band n P1] 0.4
foreach y [list [track $input_band p P1] [track $input_band n P1] [track $vg_band n P1]] {
    via 3 $x_p1 $y
}
vbar m4 $x_p2 [track $input_band p P2] [track $vg_band n P2] 0.4
foreach y [list [track $input_band p P2] [track $vg_band n P2]] {
    via 3 $x_p2 $y
}
#==============================================================================
# OTA
#==============================================================================
# Rows from the bottom: input pair, tail, NMOS sinks and cascodes, PMOS
# cascodes and sources. The input pair sits next to the band below, which
# keeps the virtual-ground wiring short.
lassign $ota_input w4 l4 f4
lassign $ota_tail w3 l3 f3
lassign $ota_cmfb_sink w7 l7 f7
lassign $ota_sink w6 l6 f6
lassign $ota_ncascode w5 l5 f5
lassign $ota_pcascode w2 l2 f2
lassign $ota_source w1 l1 f1

set y4 [expr {[dict get $vg_band top] + 1.5 + $w4 / 2.0}]
set y3 [expr {$y4 + $w4 / 2.0 + 4.7 + $w3 / 2.0}]
set y7 [expr {$y3 + $w3 / 2.0 + 4.6 + $w7 / 2.0}]
set y6 [expr {$y7 + $w7 / 2.0 + 1.4 + $w6 / 2.0}]
set y5 [expr {$y6 + $w6 / 2.0 + 1.4 + $w5 / 2.0}]
set y2 [expr {$y5 + $w5 / 2.0 + 2.4 + $w2 / 2.0}]
set y1 [expr {$y2 + $w2 / 2.0 + 1.4 + $w1 / 2.0}]

set row4 [ota_row p $w4 $l4 [unit_pattern $f4 $l4] \
    {A {FOLDN TAIL top} B {FOLDP TAIL bottom}} {FOLDN TAIL FOLDP} $y4 TAIL]
set row3 [ota_row p $w3 $l3 [single_pattern $f3] \
    {A {TAIL VDD top}} {VDD TAIL} $y3]
set row7 [ota_row n $w7 $l7 [unit_pattern $f7 $l7] \
    {A {FOLDN VSS top} B {FOLDP VSS top}} {FOLDN VSS FOLDP} $y7]
set row6 [ota_row n $w6 $l6 [unit_pattern $f6 $l6] \
    {A {FOLDN VSS top} B {FOLDP VSS top}} {FOLDN VSS FOLDP} $y6]
set row5 [ota_row n $w5 $l5 [unit_pattern $f5 $l5] \
    {A {OUTN FOLDN top} B {OUTP FOLDP top}} {OUTN FOLDN FOLDP OUTP} $y5]
set row2 [ota_row p $w2 $l2 [unit_pattern $f2 $l2] \
    {A {OUTN SRCN top} B {OUTP SRCP top}} {OUTN SRCN SRCP OUTP} $y2]
set row1 [ota_row p $w1 $l1 [unit_pattern $f1 $l1] \
    {A {SRCN VDD top} B {SRCP VDD top}} {SRCN VDD SRCP} $y1]

proc half_width {row} {
    return [expr {max(-[dict get $row left], [dict get $row right])}]
}

proc row_top {row} {
    return [expr {[dict get $row y] + [dict get $row w] / 2.0}]
}

proc row_bottom {row} {
    return [expr {[dict get $row y] - [dict get $row w] / 2.0}]
}

# bias columns, outside the rows that they feed
set x_vbp  [expr {-max([half_width $row1], [half_width $row3]) - 1.5}]
set x_vbpc [expr {-[half_width $row2] - 1.5}]
set x_vbnc [expr {$x_vbpc - 1.0}]

#------------------------------------------------------------------------------
# wells and ties
#------------------------------------------------------------------------------
set pwide [expr {max([half_width $row1], [half_width $row2])}]
set nwide [expr {max([half_width $row5], [half_width $row6], [half_width $row7])}]
set twide [half_width $row3]
set iwide [half_width $row4]

set tail_tap      [expr {[row_top $row4] + 1.6}]         ;# clear of the virtual-ground gate line
set vdd_tap_mid   [expr {[row_top $row3] + 1.3}]
set vss_tap       [expr {[row_top $row3] + 3.1}]
set vdd_tap_top   [expr {[row_top $row1] + 1.2}]

tap n [expr {-$iwide + 0.2}] [expr {$iwide - 0.2}] $tail_tap
tap n -$twide $twide $vdd_tap_mid
tap p [expr {-$nwide}] $nwide $vss_tap
tap n [expr {-[half_width $row1]}] [half_width $row1] $vdd_tap_top

rect nwell [expr {-$iwide - 0.31}] [expr {[row_bottom $row4] - 0.31}] \
    [expr {$iwide + 0.31}] [expr {$tail_tap + 0.6}]
rect nwell [expr {-$twide - 0.5}] [expr {[row_bottom $row3] - 0.31}] \
    [expr {$twide + 0.5}] [expr {$vdd_tap_mid + 0.6}]
rect nwell [expr {-$pwide - 0.5}] [expr {[row_bottom $row2] - 0.31}] \
    [expr {$pwide + 0.5}] [expr {$vdd_tap_top + 0.6}]

#------------------------------------------------------------------------------
# vertical Metal4 between rows
#------------------------------------------------------------------------------
foreach row [list $row6 $row7] {
    foreach side {-1 1} {
        hbar m3 [expr {$side * [half_width $row]}] [expr {$side * ($x_vss + 0.5)}] \
            [strap $row VSS] [dict get $row strap_h]
    }
}

vbar m4 $x_tail [strap $row4 TAIL] [strap $row3 TAIL] 0.5
via 3 $x_tail [strap $row4 TAIL]
via 3 $x_tail [strap $row3 TAIL]
stack 1 4 $x_tail $tail_tap

foreach {side suffix} {-1 P 1 N} {
    set x [expr {$side * $x_fold}]
    vbar m4 $x [strap $row4 FOLD$suffix] [strap $row5 FOLD$suffix] 0.5
    foreach row [list $row4 $row7 $row6 $row5] {
        via 3 $x [strap $row FOLD$suffix]
    }

    set x [expr {$side * $x_src}]
    vbar m4 $x [strap $row2 SRC$suffix] [strap $row1 SRC$suffix] 0.5
    via 3 $x [strap $row2 SRC$suffix]
    via 3 $x [strap $row1 SRC$suffix]

    set x [expr {$side * $x_out}]
    foreach row [list $row2 $row5] {
        via 3 $x [strap $row OUT$suffix]
    }

    set x [expr {$side * $x_supply}]
    vbar m4 $x [strap $row3 VDD] $vdd_tap_top 1.0
    foreach y [list [strap $row1 VDD] [strap $row3 VDD]] {
        via 3 $x $y
    }
    stack 1 4 $x $vdd_tap_top
    stack 1 4 $x $vdd_tap_mid

    set x [expr {$side * $x_vss}]
    vbar m4 $x $vss_tap [strap $row6 VSS] 1.0
    foreach y [list [strap $row6 VSS] [strap $row7 VSS]] {
        via 3 $x $y
    }
    stack 1 4 $x $vss_tap
}

#------------------------------------------------------------------------------
# gate lines to their Metal4 columns
#------------------------------------------------------------------------------
gate_tap $row1 top $x_vbp
gate_tap $row3 top $x_vbp
gate_tap $row2 top $x_vbpc
gate_tap $row5 top $x_vbnc
set vgp_gate [gate_drop $row4 top $x_vgp]
set vgn_gate [gate_drop $row4 bottom $x_vgn]
foreach side {-1 1} {
    gate_tap $row6 top [expr {$side * $x_vbn}]
    gate_tap $row7 top [expr {$side * $x_cmc}]
}

#------------------------------------------------------------------------------
# OTA to the bands and the array
#------------------------------------------------------------------------------
foreach {side suffix} {-1 P 1 N} {
    set x [expr {$side * $x_out}]
    set bus [expr {$suffix eq "P" ? $outp_bus : $outn_bus}]
    vbar m4 $x $bus [strap $row2 OUT$suffix] 0.5
    via 3 $x [track $vg_band chan OUT$suffix]
    via 3 $x $bus
}

foreach {net x bus gate} [list VGN $x_vgn $vgn_bus $vgn_gate VGP $x_vgp $vgp_bus $vgp_gate] {
    vbar m4 $x $bus $gate 0.4
    via 3 $x [track $vg_band chan $net]
    via 4 $x $bus
    tag $net m4 $x [expr {([track $vg_band chan $net] + $gate) / 2.0}]
}

foreach side {-1 1} {
    set x [expr {$side * $x_vbn}]
    vbar m4 $x [track $vg_band chan VBN] [dict get $row6 gate_y top] 0.4
    via 3 $x [track $vg_band chan VBN]
    set x [expr {$side * $x_cmc}]
    vbar m4 $x [track $vg_band chan CMC] [dict get $row7 gate_y top] 0.4
    via 3 $x [track $vg_band chan CMC]
}

# VSS of the sinks leaves along the bottom strap to the ring
hbar m3 -$vss_ring_x $vss_ring_x [strap $row7 VSS] [dict get $row7 strap_h]
foreach side {-1 1} {
    via 3 [expr {$side * $vss_ring_x}] [strap $row7 VSS]
}

#==============================================================================
# CMFB capacitors
#==============================================================================
set sense_plate   [expr {$wsense / 2.0 + 0.6}]
set refresh_plate [expr {$wref / 2.0 + 0.6}]
set y_refresh [expr {[dict get $vg_band top] + 1.0 + $refresh_plate}]
set y_sense   [expr {$y_refresh + $refresh_plate + 1.0 + $sense_plate}]

proc top_plate_drop {x y w side x_drop y_end} {
    rect m6 [expr {$x + $side * ($w / 2.0 - 0.3)}] [expr {$y - 1.0}] [expr {$x_drop + $side * 0.9}] [expr {$y + 1.0}]
    via 5 $x_drop $y
    via 4 $x_drop $y
    vbar m4 $x_drop $y_end $y 0.4
    via 3 $x_drop $y_end
}

proc bottom_plate_drop {x y y_end} {
    cut 4 $x $y
    square m4 $x $y 0.39
    vbar m4 $x $y_end $y 0.4
    via 3 $x $y_end
}

foreach {side suffix} {-1 P 1 N} {
    set x [expr {$side * $x_cmfb_cap}]
    place [mim $wref $lref] $x $y_refresh
    place [mim $wsense $lsense] $x $y_sense
    bottom_plate_drop [expr {$side * $x_rbp_drop}] $y_refresh [track $vg_band chan RB$suffix]
    bottom_plate_drop [expr {$side * $x_cmc_drop}] $y_sense [track $vg_band chan CMC]
    top_plate_drop $x $y_refresh $wref [expr {-$side}] [expr {$side * $x_rtp_drop}] [track $vg_band chan RT$suffix]
    top_plate_drop $x $y_sense $wsense [expr {-$side}] [expr {$side * $x_outp_drop}] [track $vg_band chan OUT$suffix]
}

#==============================================================================
# supply rings
#==============================================================================
# Metal4 at the sides and Metal3 at the top and bottom, VDD inside VSS.
set vdd_ring_top [expr {$vdd_tap_top + 2.5}]
set vss_ring_top [expr {$vdd_ring_top + 3.0}]
set edge_top     [expr {$vss_ring_top + 2.0}]

proc ring {x y_bot y_top width} {
    set half [expr {$width / 2.0}]
    foreach side {-1 1} {
        vbar m4 [expr {$side * $x}] [expr {$y_bot - $half}] [expr {$y_top + $half}] $width
    }
    foreach y [list $y_bot $y_top] {
        hbar m3 [expr {-$x - $half}] [expr {$x + $half}] $y $width
        foreach side {-1 1} {
            set xc [expr {$side * $x}]
            rect via3 [expr {$xc - $half + 0.1}] [expr {$y - $half + 0.1}] [expr {$xc + $half - 0.1}] [expr {$y + $half - 0.1}]
        }
    }
}

ring $vdd_ring_x $vdd_ring_bot $vdd_ring_top $ring_width
ring $vss_ring_x $vss_ring_bot $vss_ring_top $ring_width

foreach side {-1 1} {
    foreach band [list $input_band $vg_band] {
        via 3 [expr {$side * $vdd_ring_x}] [track $band chan VDD]
        via 3 [expr {$side * $vss_ring_x}] [track $band chan VSS]
    }
    via 3 [expr {$side * $vdd_ring_x}] [track $input_band n VDD]
    via 3 [expr {$side * $vss_ring_x}] [cap_y 3]
    set x [expr {$side * $x_supply}]
    vbar m4 $x $vdd_tap_top $vdd_ring_top 1.0
    via 3 $x $vdd_ring_top
}

#==============================================================================
# ports
#==============================================================================
proc edge_pin {name band group net side} {
    global edge_x
    set y [track $band $group $net]
    set x [expr {$side * $edge_x}]
    pin $name m3 $x [expr {$y - 0.15}] [expr {$x - $side * 0.4}] [expr {$y + 0.15}]
}

foreach {name group} {VCMI chan VCMO chan P1E n P2E n RST n P1 n RSTB p P2B p} {
    edge_pin $name $vg_band $group $name -1
}
foreach {name group} {INP chan VREFP chan VREFN chan P1B n P2 p} {
    edge_pin $name $input_band $group $name -1
}
edge_pin INN $input_band chan INN 1

# outputs and bias columns leave through the top edge
foreach {name x y} [list \
    OUTP -$x_out [strap $row2 OUTP] \
    OUTN $x_out  [strap $row2 OUTN] \
    VBP  $x_vbp  [dict get $row3 gate_y top] \
    VBPC $x_vbpc [dict get $row2 gate_y top] \
    VBNC $x_vbnc [dict get $row5 gate_y top] \
    VBN  -$x_vbn [dict get $row6 gate_y top]] {
    vbar m4 $x $y $edge_top 0.4
    pin $name m4 [expr {$x - 0.2}] [expr {$edge_top - 0.4}] [expr {$x + 0.2}] $edge_top
}

# decode inputs leave through the bottom edge, under the left pair of cells
foreach {cell x orient pins} [lrange $decode 0 7] {
    set px [expr {$x + [dict get $pin_x $cell B]}]
    set net [dict get $pins B]
    vbar m2 $px $edge_bot [track $input_band p $net] 0.2
    pin $net m2 [expr {$px - 0.1}] $edge_bot [expr {$px + 0.1}] [expr {$edge_bot + 0.4}]
}

# supplies on the rings
pin VDD m4 [expr {-$vdd_ring_x - 1.0}] [expr {$vdd_ring_top - 1.0}] [expr {-$vdd_ring_x + 1.0}] [expr {$vdd_ring_top + 1.0}]
pin VSS m4 [expr {-$vss_ring_x - 1.0}] [expr {$vss_ring_top - 1.0}] [expr {-$vss_ring_x + 1.0}] [expr {$vss_ring_top + 1.0}]

# The early-phase complements reach no device in the integrator; their
# pins stand alone at the left edge.
set y [expr {$y_sense + 8.0}]
foreach name {P1EB P2EB} {
    pin $name m3 -$edge_x [expr {$y - 0.2}] [expr {-$edge_x + 0.4}] [expr {$y + 0.2}]
    set y [expr {$y + 1.0}]
}

#==============================================================================
# output
#==============================================================================
load kos_int1
select top cell
gds write kos_int1.gds
quit -noprompt
