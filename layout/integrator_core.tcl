# run from an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc integrator_core.tcl

# current amplifier, as in current_amp.spice with the output copies of integrator_core.spice
# side: both, i or q. nets: d g s b for a transistor, the two ends and the body for a resistor,
# top and bottom plate for a capacitor. Rows count up from the core bus, and each row is filled
# from the axis outward, so the matched devices come first.
set amplifier {
    {xn0    both nfet_01v8_lvt    1       0.5     2  0 {in gn vss vss}}
    {o6_xn  i    nfet_01v8_lvt    5.64    0.5    12  0 {b6 gn vss vss}}
    {o6_xn  q    nfet_01v8_lvt    6       0.5    12  0 {nx gn vss vss}}
    {o6_xna i    nfet_01v8_lvt    5.64    0.75   12  0 {a6 a6 vss vss}}
    {o6_xnb i    nfet_01v8_lvt    5.64    0.75   12  0 {nx a6 vss vss}}
    {od_xn  both nfet_01v8_lvt    0.42    0.505   1  0 {n1 gn vss vss}}
    {o1_xn  both nfet_01v8_lvt    1       0.5     2  0 {b1 gn vss vss}}
    {o1_xna both nfet_01v8_lvt    1       0.75    2  0 {a1 a1 vss vss}}
    {o1_xnb both nfet_01v8_lvt    1       0.75    2  0 {n2 a1 vss vss}}

    {xp0    both pfet_01v8_lvt    2.4     0.5     2  1 {in gp vdd vdd}}
    {o6_xp  i    pfet_01v8_lvt    13.536  0.5    12  1 {a6 gp vdd vdd}}
    {o6_xp  q    pfet_01v8_lvt    14.4    0.5    12  1 {nx gp vdd vdd}}
    {o6_xpa i    pfet_01v8_lvt    13.536  0.75   12  1 {b6 b6 vdd vdd}}
    {o6_xpb i    pfet_01v8_lvt    13.536  0.75   12  1 {nx b6 vdd vdd}}
    {od_xp  both pfet_01v8_lvt    0.9936  0.5     1  1 {n1 gp vdd vdd}}
    {o1_xp  both pfet_01v8_lvt    2.4     0.5     2  1 {a1 gp vdd vdd}}
    {o1_xpa both pfet_01v8_lvt    2.4     0.75    2  1 {b1 b1 vdd vdd}}
    {o1_xpb both pfet_01v8_lvt    2.4     0.75    2  1 {n2 b1 vdd vdd}}

    {xcg    both pfet_01v8_lvt    24      0.5     6  2 {gn c5 in in}}
    {xp5    both pfet_01v8_lvt    8       0.5     2  2 {c5d c5d ref ref}}
    {xcp    both pfet_01v8_lvt    9.6     0.5     4  2 {gn vbp gp vdd}}
    {xpl    both pfet_01v8_lvt    32      2       4  2 {gp pbias spl vdd}}
    {xd1    both pfet_01v8_lvt    4.8     0.5     2  2 {vbpm vbpm vdd vdd}}
    {xd2    both pfet_01v8_lvt    4.8     0.5     2  2 {vbp vbp vbpm vdd}}
    {xp13   both pfet_01v8_lvt    48      2       6  2 {in pbias sp13 vdd}}
    {xpb    both pfet_01v8_lvt    16      2       2  2 {ibias ibias spb vdd}}
    {xpn    both pfet_01v8_lvt    16      2       2  2 {nbiasd pbias spn vdd}}
    {xpvn   both pfet_01v8_lvt    16      2       2  2 {vbn pbias spvn vdd}}

    {xcn    both nfet_01v8_lvt    4       0.5     2  3 {gp vbn gn vss}}
    {xnl    both nfet_01v8        20      2       5  3 {gn nbias snl vss}}
    {xdn1   both nfet_01v8_lvt    2       0.5     1  3 {vbnm vbnm vss vss}}
    {xdn2   both nfet_01v8_lvt    2       0.5     1  3 {vbn vbn vbnm vss}}
    {xnb    both nfet_01v8        4       2       1  3 {nbiasd nbiasd snb vss}}
    {xn5    both nfet_01v8        4       2       1  3 {c5d nbias sn5 vss}}
    {xnvp   both nfet_01v8        4       2       1  3 {vbp nbias snvp vss}}

    {xrp    both res_high_po      0.35    215     1  4 {ibias pbias vss}}
    {xrn    both res_high_po      0.35    215     1  4 {nbiasd nbias vss}}
    {xrc5   both res_high_po      0.35    215     1  4 {c5d c5 vss}}
    {xrp13  both res_high_po      0.35    25.11   1  4 {sp13 vdd vss}}
    {xrpl   both res_high_po      0.35    37.66   1  4 {spl vdd vss}}
    {xrnl   both res_high_po      0.35    21.52   1  4 {snl vss vss}}

    {xrpb   both res_high_po      0.35    75.32   1  5 {spb vdd vss}}
    {xrpn   both res_high_po      0.35    75.32   1  5 {spn vdd vss}}
    {xrnb   both res_high_po      0.35    107.6   1  5 {snb vss vss}}
    {xrn5   both res_high_po      0.35    107.6   1  5 {sn5 vss vss}}
    {xrnvp  both res_high_po      0.35    107.6   1  5 {snvp vss vss}}
    {xrpvn  both res_high_po      0.35    75.32   1  5 {spvn vdd vss}}

    {xcc5   both cap_mim_m3_1     22      22      1  6 {c5 ref}}
    {xcfp   both nfet_01v8_lvt    30      20      1  6 {vss pbias vss vss}}
    {xcfn   both pfet_01v8_lvt    30      20      1  6 {vdd nbias vdd vdd}}
}

# nets of each side outside the amplifier
set outer(i) {in x1i ref vcm ibias ib_i n1 n1i n2 n2i nx n1q vdd vdd vss vss}
set outer(q) {in x1q ref vcm ibias ib_q n1 n1q n2 n2q nx n1i vdd vdd vss vss}

# capacitor array, one letter a unit, top row first. Upper case is the i node and lower case
# the q node: F fixed, A B C bits 0 1 2, D a dummy on vss. Columns 0 and 9 are dummies
# that give the outer columns the same neighbours as the inner ones.
set array {
    DFffFFffFD
    DFffFFffFD
    DCccCCccCD
    DFfbBAabBD
    DBbaABbfFD
    DCccCCccCD
    DFffFFffFD
    DFffFFffFD
}

# integrating capacitor: 18 units for the fixed part and 2, 4 and 8 for the trim bits
set unit 16.26

# resistor segments: i then q, in the order ABBA ABBA
set segments {i q q i i q q i i q q i i q q i}
set segment_length 26.12

set grid_step 0.005

proc ongrid {value} {
    return [expr {round($value / $::grid_step) * $::grid_step}]
}

# local frame of one amplifier: x counts outward from the axis
set mirror 1
proc gx {x} {
    return [ongrid [expr {$::mirror * $x}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [gx $x1]
    set xb [gx $x2]
    box [expr {min($xa, $xb)}] [ongrid [expr {min($y1, $y2)}]] [expr {max($xa, $xb)}] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

# centred shapes snap their centre first, so that a via keeps its full size
proc square {layer x y half {tall {}}} {
    if {$tall eq {}} {set tall $half}
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
}

# each via with the metal around it that the surround rules ask for
proc via {kind x y} {
    switch $kind {
        mcon {
            square m1 $x $y 0.145 0.31
            square mcon $x $y 0.085 0.25
        }
        via1 {
            square m1 $x $y 0.13 0.165
            square m2 $x $y 0.13 0.165
            square via1 $x $y 0.13
        }
        via2 {
            square m2 $x $y 0.15 0.2
            square m3 $x $y 0.2
            square via2 $x $y 0.15
        }
        via3 {
            square m3 $x $y 0.16 0.2
            square m4 $x $y 0.2
            square via3 $x $y 0.16
        }
        via4 {
            square m5 $x $y 0.8
            square via4 $x $y 0.6
        }
    }
}

# one device from the kit's generator, its origin at (x, y)
set generated [dict create]
proc place {type parameters x y} {
    if {![dict exists $::generated $type $parameters]} {
        box 0 0 0 0
        set instance [magic::gencell_create $type sky130 $parameters]
        dict set ::generated $type $parameters [instance list celldef $instance]
        select cell $instance
        delete
    }
    set orientation [expr {$::mirror < 0 ? "h" : "0"}]
    getcell [dict get $::generated $type $parameters] $orientation child 0 0 parent [gx $x] [ongrid $y]
}

# geometry of a device: half width and height of its boundary, and its pins
proc outline {model w l nf} {
    if {[string match *fet* $model]} {
        set finger [ongrid [expr {double($w) / $nf}]]
        set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
        set pfet [string match pfet* $model]
        return [dict create kind mos finger $finger pitch $pitch \
                    half_width [expr {$nf * $pitch / 2 + 0.57}] \
                    half_height [expr {$finger / 2 + ($pfet ? 0.83 : 0.785)}] \
                    pad [expr {$finger / 2 + ($pfet ? 0.32 : 0.275)}]]
    }
    if {$model eq "res_high_po"} {
        # a snake of an even number of segments ends at the bottom on both sides.
        # Magic extracts nx l + 0.13 (nx - 1) - 4.16 along its centre line. A segment length
        # off the 10 nm grid extracts 87.5 nm longer a segment, so lengths are rounded to 10 nm.
        for {set segments 2} {1} {incr segments 2} {
            set part [expr {round(($l + 4.16 - 0.13 * ($segments - 1)) / $segments * 100) / 100.0}]
            if {$part <= 12.0} break
        }
        return [dict create kind res segments $segments part $part \
                    half_width [expr {$segments * 0.83 / 2 + 0.325}] half_height [expr {$part / 2 + 0.565}]]
    }
    return [dict create kind mim half_width [expr {$w / 2 + 0.93}] half_height [expr {$l / 2 + 0.2}]]
}

# draw one device centred at (x, y) and return its pins as {net x y layer}
proc device {model w l nf nets x y} {
    set shape [outline $model $w $l $nf]
    set hw [dict get $shape half_width]
    set hh [dict get $shape half_height]
    set pins {}
    switch [dict get $shape kind] {
        mos {
            lassign $nets drain gate source body
            set finger [dict get $shape finger]
            set pitch [dict get $shape pitch]
            place sky130_fd_pr__$model [list w $finger l $l nf $nf viagt 100] $x $y

            # source and drain strips alternate
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
                set sy [expr {$y + $finger / 2 - 0.2}]
                via via1 $sx $sy
                lappend pins [list [expr {$k % 2 ? $drain : $source}] $sx $sy m2]
            }

            # gate contacts joined above and below the fingers, led out beside the device
            set left [expr {$x - $hw - 0.55}]
            set right [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $l / 2}]
            foreach side {1 -1} {
                set py [expr {$y + $side * [dict get $shape pad]}]
                rect m1 [expr {$left - 0.13}] [expr {$py - 0.115}] $right [expr {$py + 0.115}]
            }
            set top [expr {$y + [dict get $shape pad]}]
            rect m1 [expr {$left - 0.13}] [expr {$y - [dict get $shape pad]}] [expr {$left + 0.13}] $top
            via via1 $left $top
            lappend pins [list $gate $left $top m2]

            # body from the guard ring's top side
            set bx [expr {$x + $hw + 0.55}]
            rect m1 [expr {$x + $hw - 0.5}] [expr {$y + $hh - 0.115}] [expr {$bx + 0.13}] [expr {$y + $hh + 0.115}]
            via via1 $bx [expr {$y + $hh}]
            lappend pins [list $body $bx [expr {$y + $hh}] m2]
        }
        res {
            lassign $nets first second body
            set segments [dict get $shape segments]
            place sky130_fd_pr__res_high_po_0p35 [list l [dict get $shape part] nx $segments snake 1 viagt 100] $x $y
            # Magic does not stack via1 on mcon, so the via sits above the contact
            set ty [expr {$y - $hh + 1.065}]
            foreach net [list $first $second] side {-1 1} {
                set tx [expr {$x + $side * ($segments / 2.0 - 0.5) * 0.83}]
                via mcon $tx $ty
                via via1 $tx [expr {$ty + 0.6}]
                square m1 $tx [expr {$ty + 0.3}] 0.145 0.3
                lappend pins [list $net $tx [expr {$ty + 0.6}] m2]
            }
            set bx [expr {$x + $hw + 0.55}]
            rect m1 [expr {$x + $hw - 0.5}] [expr {$y + $hh - 0.115}] [expr {$bx + 0.13}] [expr {$y + $hh + 0.115}]
            via via1 $bx [expr {$y + $hh}]
            lappend pins [list $body $bx [expr {$y + $hh}] m2]
        }
        mim {
            lassign $nets top bottom
            place sky130_fd_pr__cap_mim_m3_1 [list w $w l $l ccov 15] $x $y
            lappend ::keep_out [list [expr {$x - $hw}] [expr {$x + $hw}] [expr {$y - $hh}]]
            set px [expr {$x - 0.73}]
            set py [expr {$y + $l / 2 - 0.7}]
            lappend pins [list $top $px $py m4]
            set sx [expr {$x + $hw - 0.26}]
            lappend pins [list $bottom $sx [expr {$y + $l / 2}] m4]
        }
    }
    return $pins
}

# track order of a band: the x node and the gate lines never lie side by side, since a few
# femtofarads between them change the amplifier's loop; a supply or an empty track parts them
proc band_order {pins} {
    set sensitive {}
    set others {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net in $sensitive || $net in $others} continue
        if {[regexp {^(x1|gp1|gn1)[iq]$|^[ab]6_[iq]$} $net]} {
            lappend sensitive $net
        } elseif {$net in {vdd vss}} {
            set others [linsert $others 0 $net]
        } else {
            lappend others $net
        }
    }
    set order {}
    foreach net $sensitive {
        if {[llength $order]} {
            if {[llength $others]} {
                set others [lassign $others spacer]
                lappend order $spacer
            } else {
                lappend order {}
            }
        }
        lappend order $net
    }
    return [concat $order $others]
}

# lead every pin straight up to its net's track. Returns {net {y xmin xmax}}.
proc band {pins base layer {order {}}} {
    if {![llength $order]} {
        foreach pin $pins {
            set net [lindex $pin 0]
            if {[lsearch -exact $order $net] < 0} {lappend order $net}
        }
    }
    set pitch [expr {$layer eq "m3" ? 0.8 : 1.2}]
    set tracks [dict create]
    foreach pin $pins {
        lassign $pin net px py stub
        set ty [expr {$base + 0.7 + [lsearch -exact $order $net] * $pitch}]
        if {$stub eq "m2"} {
            rect m2 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$px + 0.13}] $ty
            via via2 $px $ty
            if {$layer eq "m4"} {
                square m3 $px $ty 0.2 0.35
                via via3 $px $ty
            }
        } else {
            rect m4 [expr {$px - 0.24}] $py [expr {$px + 0.24}] $ty
            via via3 $px $ty
        }
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] y low high
            dict set tracks $net [list $y [expr {min($low, $px)}] [expr {max($high, $px)}]]
        } else {
            dict set tracks $net [list $ty $px $px]
        }
    }
    return $tracks
}

proc track {layer y low high} {
    set high [expr {max($high, $low + 0.8)}]
    rect $layer [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
}

# amplifier rows: slots are shared by both sides, so a device of one side only leaves its slot
# empty on the other and the two amplifiers stay mirror images
proc amplifier_plan {} {
    set slot [dict create]
    set order [dict create]
    set height [dict create]
    foreach entry $::amplifier {
        lassign $entry name side model w l nf row nets
        set shape [outline $model $w $l $nf]
        set width [expr {2 * [dict get $shape half_width] + ([dict get $shape kind] eq "mim" ? 0.6 : 1.6)}]
        set tall [expr {2 * [dict get $shape half_height] + 1.0}]
        if {[dict exists $slot $name]} {
            set width [expr {max($width, [lindex [dict get $slot $name] 1])}]
        } else {
            dict lappend order $row $name
        }
        dict set slot $name [list $row $width]
        if {![dict exists $height $row] || [dict get $height $row] < $tall} {
            dict set height $row $tall
        }
    }
    set centre [dict create]
    set widest 0
    dict for {row names} $order {
        set x 2.0
        foreach name $names {
            set width [lindex [dict get $slot $name] 1]
            dict set centre $name [expr {$x + $width / 2}]
            set x [expr {$x + $width + 0.4}]
        }
        set widest [expr {max($widest, $x)}]
    }
    return [dict create order $order height $height centre $centre widest $widest]
}

proc net_name {side net} {
    array set outer $::outer($side)
    if {[info exists outer($net)]} {return $outer($net)}
    return ${net}_$side
}

proc rows_of {side} {
    set rows [dict create]
    foreach entry $::amplifier {
        lassign $entry name which model w l nf row nets
        if {$which ne "both" && $which ne $side} continue
        set named {}
        foreach net $nets {lappend named [net_name $side $net]}
        dict lappend rows $row [list $name $model $w $l $nf $named]
    }
    return $rows
}

proc track_count {side row} {
    set pins {}
    foreach device [dict get [rows_of $side] $row] {
        foreach net [lindex $device 5] {lappend pins [list $net]}
    }
    return [llength [band_order $pins]]
}

# draw one amplifier on its side of the axis and lead its outer nets to the core bus
proc amplifier {side base bus} {
    set ::mirror [expr {$side eq "i" ? -1 : 1}]
    set ::keep_out {}
    set plan [amplifier_plan]
    set rows [rows_of $side]
    set tracks {}
    set y $base
    foreach row [lsort -integer [dict keys [dict get $plan order]]] {
        set height [dict get $plan height $row]
        set pins {}
        foreach device [dict get $rows $row] {
            lassign $device name model w l nf nets
            lappend pins {*}[device $model $w $l $nf $nets [dict get $plan centre $name] [expr {$y + $height / 2}]]
        }
        set top [expr {$y + $height}]
        dict for {net span} [band $pins $top m3 [band_order $pins]] {lappend tracks [list $net {*}$span]}
        set count [expr {max([track_count i $row], [track_count q $row])}]
        set y [expr {$top + 1.0 + $count * 0.8}]
    }

    # a metal4 trunk over the rows joins the tracks of a net, at the middle of its pins so the
    # tracks stay short, and takes the outer nets down to the bus. Trunks keep clear of the
    # node risers on the axis and of the capacitors, which are on metal4 too.
    set trunks {}
    set pins_of [dict create]
    foreach entry $tracks {
        lassign $entry net ty xmin xmax
        dict lappend pins_of $net $xmin $xmax
    }
    dict for {net places} $pins_of {
        set outside [dict exists $bus $net]
        if {[llength $places] < 4 && !$outside} continue
        set low [expr {$outside ? [dict get $bus $net] : 1e9}]
        set high -1e9
        foreach entry $tracks {
            lassign $entry name ty
            if {$name ne $net} continue
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
        set places [lsort -real $places]
        set want [lindex $places [expr {[llength $places] / 2}]]
        for {set step 0} {1} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]
            if {$x < 6.0} continue
            set free 1
            foreach other $trunks {
                if {abs($other - $x) < 0.9} {set free 0}
            }
            foreach keep $::keep_out {
                lassign $keep left right bottom
                if {$high > $bottom && $x > $left - 0.7 && $x < $right + 0.7} {set free 0}
            }
            if {$free} break
        }
        lappend trunks $x
        foreach entry $tracks {
            lassign $entry name ty
            if {$name eq $net} {via via3 $x $ty}
        }
        if {$outside} {
            via via3 $x $low
            bus_reach $net [gx $x]
        }
        rect m4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        dict set trunk $net $x
    }
    foreach entry $tracks {
        lassign $entry net ty xmin xmax
        if {[info exists trunk] && [dict exists $trunk $net]} {
            set xmin [expr {min($xmin, [dict get $trunk $net])}]
            set xmax [expr {max($xmax, [dict get $trunk $net])}]
        }
        track m3 $ty $xmin $xmax
    }
    set ::mirror 1
    return [dict get $plan widest]
}

# core bus: one m3 track a net across the core, drawn once every via on it is known
set reach [dict create]
proc bus_reach {net x} {
    dict lappend ::reach $net $x
}

# resistor array: segments at the generator's pitch
proc segment_x {k} {
    return [expr {($k - ([llength $::segments] - 1) / 2.0) * 3.33}]
}

# capacitor array: code of a unit counting rows from the bottom, its nets and the column tracks
proc unit_code {r c} {
    return [string index [lindex $::array end-$r] $c]
}

proc unit_node {code} {
    return [expr {[string is upper $code] ? "i" : "q"}]
}

proc unit_bottom {code} {
    set net [dict get {F vss D vss A s0 B s1 C s2} [string toupper $code]]
    if {$net eq "vss"} {return vss}
    return $net[unit_node $code]
}

proc column_nets {c} {
    set nets {}
    for {set r 0} {$r < [llength $::array]} {incr r} {
        lappend nets [unit_bottom [unit_code $r $c]]
    }
    return [lsort -unique $nets]
}

proc column_x {c} {
    set columns [string length [lindex $::array 0]]
    return [expr {($c - ($columns - 1) / 2.0) * (2 * ($::unit / 2 + 0.93) + 5.4)}]
}

# bottom plates keep 1.2 um from any other metal3, so the tracks sit in the middle of the gap
proc column_track {c net} {
    set nets [column_nets $c]
    return [expr {[column_x $c] + $::unit / 2 + 0.93 + 1.45 + [lsearch -exact $nets $net] * 0.8}]
}

set bus_nets {x1i x1q n1i n1q vss vdd vcm ib_i ib_q n2i n2q}
set ports {vdd vss vcm ib_i ib_q n1i n1q n2i n2q trim0 trim1 trim2}

if {[catch {
    drc off
    load integrator_core -silent
    select top cell
    edit
    units microns
    snap internal

    # floorplan, bottom to top: trim switches, switch bus, capacitor array, node buses,
    # resistor array, core bus, amplifiers
    set row_pitch [expr {2 * ($unit / 2 + 0.2) + 1.4}]
    set columns [string length [lindex $array 0]]
    set array_rows [llength $array]
    set switch_y 2.6
    set switch_bus 5.2
    set array_base [expr {$switch_bus + 0.7 + 10 * 1.2 + 1.5}]
    set array_top [expr {$array_base + $array_rows * $row_pitch - 1.4}]
    set n1q_bus [expr {$array_top + 3.0}]
    set n1i_bus [expr {$array_top + 6.5}]
    set resistor_half [expr {$segment_length / 2 + 2.6475}]
    set resistor_y [expr {$n1i_bus + 2.0 + $resistor_half + 0.5}]
    set core_bus [expr {$resistor_y + $resistor_half + 1.0}]
    set bus [dict create]
    foreach net $bus_nets {
        dict set bus $net [expr {$core_bus + 0.7 + [lsearch -exact $bus_nets $net] * 0.8}]
    }
    set amplifier_base [expr {$core_bus + 1.0 + [llength $bus_nets] * 0.8 + 0.5}]

    # amplifiers
    set outer_edge 0
    foreach side {i q} {
        set outer_edge [expr {max($outer_edge, [amplifier $side $amplifier_base $bus])}]
    }

    # resistor array, one generator call with its segments wired in series
    place sky130_fd_pr__res_high_po_2p85 [list l $segment_length nx [llength $segments] viagt 100] 0 $resistor_y
    set pad [expr {$segment_length / 2 + 1.0}]
    foreach name {i q} {
        set chain {}
        for {set k 0} {$k < [llength $segments]} {incr k} {
            if {[lindex $segments $k] eq $name} {lappend chain $k}
        }
        # alternate ends from one segment to the next; neighbours join on metal1, others on metal2
        set end -1
        for {set n 0} {$n < [llength $chain] - 1} {incr n} {
            set a [lindex $chain $n]
            set b [lindex $chain [expr {$n + 1}]]
            set py [expr {$resistor_y + $end * $pad}]
            if {$b == $a + 1} {
                rect m1 [segment_x $a] [expr {$py - 0.5}] [segment_x $b] [expr {$py + 0.5}]
            } else {
                via via1 [expr {[segment_x $a] + 0.6}] $py
                via via1 [expr {[segment_x $b] - 0.6}] $py
                rect m2 [expr {[segment_x $a] + 0.47}] [expr {$py - 0.2}] [expr {[segment_x $b] - 0.47}] [expr {$py + 0.2}]
            }
            set end [expr {-$end}]
        }
        set first [lindex $chain 0]
        set last [lindex $chain end]
        if {$name eq "i"} {
            set ends [list x1i $first n1i $last]
        } else {
            set ends [list n1q $first x1q $last]
        }
        foreach {net k} $ends {
            set px [segment_x $k]
            set py [expr {$resistor_y + $pad}]
            via via1 $px $py
            rect m2 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$px + 0.13}] [dict get $bus $net]
            via via2 $px [dict get $bus $net]
            bus_reach $net $px
        }
    }
    set ring_x [expr {[segment_x 0] - 1.7}]
    set ring_y [expr {$resistor_y + $resistor_half}]
    via via1 $ring_x $ring_y
    rect m2 [expr {$ring_x - 0.13}] [expr {$ring_y - 0.18}] [expr {$ring_x + 0.13}] [dict get $bus vss]
    via via2 $ring_x [dict get $bus vss]
    bus_reach vss $ring_x

    # capacitor array
    set half_cell [expr {$unit / 2 + 0.93}]
    set gaps [dict create]
    set node_columns [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [column_x $c]
        for {set r 0} {$r < $array_rows} {incr r} {
            set code [unit_code $r $c]
            set cy [expr {$array_base + $row_pitch / 2 - 0.7 + $r * $row_pitch}]
            place sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit ccov 3] $cx $cy

            # bottom plate to its column track
            set net [unit_bottom $code]
            set tx [column_track $c $net]
            rect m4 [expr {$cx + $half_cell - 0.5}] [expr {$cy - 0.2}] [expr {$tx + 0.2}] [expr {$cy + 0.2}]
            via via3 $tx $cy
            if {![dict exists $gaps $c $net] || [dict get $gaps $c $net] < $cy} {
                dict set gaps $c $net $cy
            }

            # a dummy is shorted and dropped by LVS; every other unit meets its node on metal5
            if {$code in {D d}} {
                rect m4 [expr {$cx - 0.73}] [expr {$cy - 1.0}] [expr {$cx + $half_cell - 0.2}] [expr {$cy + 1.0}]
            } else {
                set vy [expr {$cy + $unit / 2 + 0.9}]
                rect m4 [expr {$cx - 0.97}] [expr {$cy + $unit / 2 - 0.5}] [expr {$cx - 0.49}] $vy
                via via4 [expr {$cx - 0.73}] $vy
                dict set node_columns $c [unit_node $code]
            }
        }
    }

    # node buses above the array: q on metal4, i on metal5 above it
    set edges [dict create i {1e9 -1e9} q {1e9 -1e9}]
    dict for {c node} $node_columns {
        set mx [expr {[column_x $c] - 0.73}]
        set end [expr {$node eq "i" ? $n1i_bus : $n1q_bus}]
        rect m5 [expr {$mx - 0.8}] [expr {$array_base}] [expr {$mx + 0.8}] [expr {$end + 0.8}]
        if {$node eq "q"} {via via4 $mx $end}
        lassign [dict get $edges $node] low high
        dict set edges $node [list [expr {min($low, $mx)}] [expr {max($high, $mx)}]]
    }
    lassign [dict get $edges q] low high
    rect m4 [expr {$low - 0.8}] [expr {$n1q_bus - 1.0}] [expr {$high + 0.8}] [expr {$n1q_bus + 1.0}]
    lassign [dict get $edges i] low high
    rect m5 [expr {$low - 0.8}] [expr {$n1i_bus - 0.8}] [expr {$high + 0.8}] [expr {$n1i_bus + 0.8}]

    # node risers over the resistor array to the core bus
    set riser 4.0
    rect m5 [expr {-$riser - 0.8}] [expr {$n1i_bus - 0.8}] [expr {-$riser + 0.8}] [expr {[dict get $bus n1i] + 0.8}]
    via via4 [expr {-$riser}] [dict get $bus n1i]
    via via3 [expr {-$riser}] [dict get $bus n1i]
    bus_reach n1i [expr {-$riser}]
    rect m4 [expr {$riser - 0.5}] [expr {$n1q_bus - 1.0}] [expr {$riser + 0.5}] [expr {[dict get $bus n1q] + 0.2}]
    via via3 $riser [dict get $bus n1q]
    bus_reach n1q $riser

    # trim switches under the columns next to the dummies, their bus below the array
    set switch_pins {}
    foreach {name c bit} {i 1 0 i 2 1 i 3 2 q 8 0 q 7 1 q 6 2} {
        set cx [expr {[column_x $c] - 0.73}]
        set fingers [expr {2 << $bit}]
        lappend switch_pins {*}[device nfet_01v8 [expr {2.0 * $fingers}] 0.15 $fingers [list s${bit}$name trim$bit vss vss] $cx $switch_y]
    }
    set switch_tracks [band $switch_pins $switch_bus m4]

    # column tracks down to the switch bus
    dict for {c tops} $gaps {
        dict for {net top} $tops {
            set tx [column_track $c $net]
            lassign [dict get $switch_tracks $net] ty low high
            rect m3 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$top + 0.2}]
            via via3 $tx $ty
            dict set switch_tracks $net [list $ty [expr {min($low, $tx)}] [expr {max($high, $tx)}]]
        }
    }

    # vss rises from the switch bus beside the array to the core bus
    set vss_x [expr {min([column_x 0] - $half_cell - 3.0, -$outer_edge - 1.0)}]
    lassign [dict get $switch_tracks vss] vy low high
    dict set switch_tracks vss [list $vy $vss_x $high]
    rect m4 [expr {$vss_x - 0.5}] [expr {$vy - 0.2}] [expr {$vss_x + 0.5}] [expr {[dict get $bus vss] + 0.2}]
    via via3 $vss_x [dict get $bus vss]
    bus_reach vss $vss_x

    dict for {net span} $switch_tracks {
        lassign $span y low high
        track m4 $y $low $high
    }

    # core bus
    dict for {net places} $reach {
        set low [tcl::mathfunc::min {*}$places]
        set high [tcl::mathfunc::max {*}$places]
        track m3 [dict get $bus $net] $low $high
    }

    # ports
    foreach net $ports {
        if {[dict exists $bus $net]} {
            set y [dict get $bus $net]
            set x [tcl::mathfunc::min {*}[dict get $reach $net]]
            box [ongrid [expr {$x - 0.2}]] [ongrid [expr {$y - 0.2}]] [ongrid [expr {$x + 0.2}]] [ongrid [expr {$y + 0.2}]]
            label $net c metal3
        } else {
            lassign [dict get $switch_tracks $net] y low high
            box [ongrid [expr {$low - 0.2}]] [ongrid [expr {$y - 0.2}]] [ongrid [expr {$low + 0.2}]] [ongrid [expr {$y + 0.2}]]
            label $net c metal4
        }
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }

    select top cell
    gds write integrator_core.gds
} message]} {
    puts stderr "integrator_core: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
