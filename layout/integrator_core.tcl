# run from an empty folder that holds devices.tcl from layout/devices.py (make layout does both):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc integrator_core.tcl

# amplifier table: its rows, the nets kept apart and every device, from the schematics
source devices.tcl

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
set segment_length 25.99

set grid_step 0.005

proc ongrid {value} {
    return [expr {round($value / $::grid_step) * $::grid_step}]
}

# frame of one device: a mirrored device is drawn at -x and flipped
set mirror 1
proc gx {x} {
    return [ongrid [expr {$::mirror * $x}]]
}

# the planner runs the drawing procedures dry to learn where the pins fall
set dry 0

proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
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
    if {$::dry} return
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
        # A very long resistor takes segments up to 40 um, as tall as the capacitors beside it.
        set longest [expr {$l > 300 ? 40.0 : 12.0}]
        for {set segments 2} {1} {incr segments 2} {
            set part [expr {round(($l + 4.16 - 0.13 * ($segments - 1)) / $segments * 100) / 100.0}]
            if {$part <= $longest} break
        }
        return [dict create kind res segments $segments part $part \
                    half_width [expr {$segments * 0.83 / 2 + 0.325}] half_height [expr {$part / 2 + 0.565}]]
    }
    # the kit's rules allow no capm over 40 um both ways, so a larger plate is drawn as
    # strips side by side, which LVS adds up as parallel devices
    set pieces [expr {$w > 40 && $l > 40 ? int(ceil($w / 40.0)) : 1}]
    set strip [ongrid [expr {$w / $pieces}]]
    set pitch [expr {$strip + 1.86 + 1.4}]
    return [dict create kind mim pieces $pieces strip $strip pitch $pitch \
                half_width [expr {$pieces * $pitch / 2 - 0.7}] half_height [expr {$l / 2 + 1.0}]]
}

# draw one device centred at (x, y) in its own frame and return its pins as {net x y layer},
# x on the core's axis. A list of drains is taken strip by strip, so one device can hold
# a mirror's diode and output fingers.
proc device {model w l nf nets x y} {
    set shape [outline $model $w $l $nf]
    set hw [dict get $shape half_width]
    set hh [dict get $shape half_height]
    set pins {}
    switch [dict get $shape kind] {
        mos {
            lassign $nets drains gate source body
            set finger [dict get $shape finger]
            set pitch [dict get $shape pitch]
            place sky130_fd_pr__$model [list w $finger l $l nf $nf viagt 100] $x $y

            # source and drain strips alternate
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
                set sy [expr {$y + $finger / 2 - 0.2}]
                via via1 $sx $sy
                set net [expr {$k % 2 ? [lindex $drains [expr {($k / 2) % [llength $drains]}]] : $source}]
                lappend pins [list $net [gx $sx] $sy m2]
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
            lappend pins [list $gate [gx $left] $top m2]

            # body from the guard ring's top side
            set bx [expr {$x + $hw + 0.55}]
            rect m1 [expr {$x + $hw - 0.5}] [expr {$y + $hh - 0.115}] [expr {$bx + 0.13}] [expr {$y + $hh + 0.115}]
            via via1 $bx [expr {$y + $hh}]
            lappend pins [list $body [gx $bx] [expr {$y + $hh}] m2]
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
                lappend pins [list $net [gx $tx] [expr {$ty + 0.6}] m2]
            }
            set bx [expr {$x + $hw + 0.55}]
            rect m1 [expr {$x + $hw - 0.5}] [expr {$y + $hh - 0.115}] [expr {$bx + 0.13}] [expr {$y + $hh + 0.115}]
            via via1 $bx [expr {$y + $hh}]
            lappend pins [list $body [gx $bx] [expr {$y + $hh}] m2]
        }
        mim {
            lassign $nets top bottom
            set pieces [dict get $shape pieces]
            set strip [dict get $shape strip]
            set pitch [dict get $shape pitch]
            for {set k 0} {$k < $pieces} {incr k} {
                set cx [expr {$x + ($k - ($pieces - 1) / 2.0) * $pitch}]
                # a narrow top contact, since Magic counts metal4 over the plate as wiring
                place sky130_fd_pr__cap_mim_m3_1 [list w $strip l $l wmax $strip lmax $l ccov 3] $cx $y
                set px [expr {$cx - 0.73}]
                set py [expr {$y + $l / 2 - 0.7}]
                lappend pins [list $top [gx $px] $py m4]
                set sx [expr {$cx + $strip / 2 + 0.93 - 0.26}]
                lappend pins [list $bottom [gx $sx] [expr {$y + $l / 2}] m4]
            }
        }
    }
    return $pins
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

# footprint of one device in its row: slot width and row height
proc footprint {model w l nf} {
    set shape [outline $model $w $l $nf]
    set width [expr {2 * [dict get $shape half_width] + ([dict get $shape kind] eq "mim" ? 0.6 : 1.6)}]
    return [list $width [expr {2 * [dict get $shape half_height] + 1.0}]]
}

# x of every amplifier device. A centre row runs left to right across the axis in its table
# order, a sides row fills each side outward from a channel on the axis with the two sides'
# devices in mirrored slots, and an aligned row puts each device over the device it is named
# after.
proc amplifier_places {} {
    set x [dict create]
    set members [dict create]
    foreach entry $::amplifier {
        dict lappend members [lindex $entry 6] $entry
    }
    set aligned {}
    foreach row_mode $::rows {
        lassign $row_mode row mode channel
        if {![dict exists $members $row]} continue
        set entries [dict get $members $row]
        switch $mode {
            centre {
                set entries [lsort -integer -index 7 $entries]
                set total -0.4
                foreach entry $entries {
                    set total [expr {$total + [lindex [footprint {*}[lrange $entry 1 4]] 0] + 0.4}]
                }
                set left [expr {-$total / 2}]
                foreach entry $entries {
                    set width [lindex [footprint {*}[lrange $entry 1 4]] 0]
                    dict set x [lindex $entry 0] [expr {$left + $width / 2}]
                    set left [expr {$left + $width + 0.4}]
                }
            }
            sides {
                set slots [dict create]
                foreach entry $entries {
                    set order [lindex $entry 7 1]
                    set width [lindex [footprint {*}[lrange $entry 1 4]] 0]
                    if {[dict exists $slots $order]} {
                        set width [expr {max($width, [dict get $slots $order])}]
                    }
                    dict set slots $order $width
                }
                set centre [dict create]
                set out $channel
                foreach order [lsort -integer [dict keys $slots]] {
                    set width [dict get $slots $order]
                    dict set centre $order [expr {$out + $width / 2}]
                    set out [expr {$out + $width + 0.4}]
                }
                foreach entry $entries {
                    lassign [lindex $entry 7] side order
                    dict set x [lindex $entry 0] [expr {($side eq "i" ? -1 : 1) * [dict get $centre $order]}]
                }
            }
            aligned {
                lappend aligned {*}$entries
            }
        }
    }
    foreach entry $aligned {
        dict set x [lindex $entry 0] [dict get $x [lindex $entry 7]]
    }
    return $x
}

# pack the tracks of one band into levels, several nets to a level where their spans part.
# A net kept apart (x node, gate line, mirror node) never has another such net on its own
# level or the next ones over the same stretch.
proc pack_band {spans} {
    set kept {}
    set others {}
    dict for {net span} $spans {
        if {$net in $::sensitive} {lappend kept $net} else {lappend others $net}
    }
    set placed {}
    set levels [dict create]
    foreach net [concat [lsort $kept] [lsort $others]] {
        lassign [dict get $spans $net] low high
        set low [expr {$low - 0.25}]
        set high [expr {max($high, $low + 0.8) + 0.25}]
        set apart [expr {$net in $::sensitive}]
        for {set level 0} {1} {incr level} {
            set free 1
            foreach other $placed {
                lassign $other name at from to
                set both [expr {$apart && $name in $::sensitive}]
                set gap [expr {$both ? 3.0 : 0.5}]
                set reach [expr {$both ? 1 : 0}]
                if {abs($at - $level) <= $reach && $low < $to + $gap && $high > $from - $gap} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend placed [list $net $level $low $high]
        dict set levels $net $level
    }
    return $levels
}

# the amplifiers of both sides as one block of rows above the core bus. Pins lead straight up
# on metal2 to a metal3 track of their net in the band above their row, and a metal4 trunk
# joins a net's tracks in several bands and takes the outer nets down to the core bus.
proc amplifiers {base bus} {
    set places [amplifier_places]
    set row_names {}
    foreach row_mode $::rows {lappend row_names [lindex $row_mode 0]}

    # rows, their heights and the pins of a dry run
    set height [dict create]
    set row_pins [dict create]
    set keep_out {}
    set edge 0
    foreach entry $::amplifier {
        lassign $entry name model w l nf nets row
        set index [lsearch -exact $row_names $row]
        lassign [footprint $model $w $l $nf] width tall
        if {![dict exists $height $index] || [dict get $height $index] < $tall} {
            dict set height $index $tall
        }
        set x [dict get $places $name]
        set edge [expr {max($edge, abs($x) + $width / 2)}]
        if {[string match cap_mim* $model]} {
            lappend keep_out [list [expr {$x - $width / 2}] [expr {$x + $width / 2}] $index]
        }
        set ::dry 1
        set ::mirror [expr {$x < 0 ? -1 : 1}]
        foreach pin [device $model $w $l $nf $nets [expr {abs($x)}] 0] {
            dict lappend row_pins $index [lindex $pin 0] [lindex $pin 1]
        }
        set ::dry 0
        set ::mirror 1
    }
    set rows_used [lsort -integer [dict keys $height]]

    # trunks: nets kept apart choose first, each at the middle of its pins
    set spread [dict create]
    set bands [dict create]
    foreach index $rows_used {
        foreach {net px} [dict get $row_pins $index] {
            dict lappend spread $net $px
            if {![dict exists $bands $net] || [lsearch -exact [dict get $bands $net] $index] < 0} {
                dict lappend bands $net $index
            }
        }
    }
    set trunk [dict create]
    set chosen {}
    set nets [dict keys $spread]
    set order [concat [lsort [lmap net $nets {expr {$net in $::sensitive ? $net : [continue]}}]] \
                      [lsort [lmap net $nets {expr {$net in $::sensitive ? [continue] : $net}}]]]
    foreach net $order {
        set outside [dict exists $bus $net]
        set used [dict get $bands $net]
        if {[llength $used] < 2 && !$outside} continue
        set low [expr {$outside ? -1 : [tcl::mathfunc::min {*}$used]}]
        set high [tcl::mathfunc::max {*}$used]
        set xs [lsort -real [dict get $spread $net]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        for {set step 0} {1} {incr step} {
            set x [ongrid [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
            set free 1
            foreach other $chosen {
                lassign $other name at
                set gap [expr {$net in $::sensitive && $name in $::sensitive ? 2.5 : 0.9}]
                if {abs($at - $x) < $gap} {set free 0; break}
            }
            foreach keep $keep_out {
                lassign $keep left right index
                if {$index >= $low && $index <= $high && $x > $left - 0.7 && $x < $right + 0.7} {set free 0}
            }
            if {$free} break
        }
        lappend chosen [list $net $x]
        dict set trunk $net $x
    }

    # levels of each band, with every track reaching its trunk
    set levels [dict create]
    set y $base
    set row_base [dict create]
    foreach index $rows_used {
        set spans [dict create]
        foreach {net px} [dict get $row_pins $index] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
            } else {
                set low $px
                set high $px
                if {[dict exists $trunk $net]} {
                    set low [dict get $trunk $net]
                    set high $low
                }
            }
            dict set spans $net [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
        }
        set packed [pack_band $spans]
        set count [expr {[tcl::mathfunc::max {*}[dict values $packed]] + 1}]
        dict set row_base $index $y
        set top [expr {$y + [dict get $height $index]}]
        dict for {net level} $packed {
            lassign [dict get $spans $net] low high
            dict set levels $index $net [list [expr {$top + 0.7 + $level * 0.8}] $low $high]
        }
        set y [expr {$top + 1.0 + $count * 0.8}]
    }

    # devices and their leads
    foreach entry $::amplifier {
        lassign $entry name model w l nf nets row
        set index [lsearch -exact $row_names $row]
        set x [dict get $places $name]
        set ::mirror [expr {$x < 0 ? -1 : 1}]
        set centre [expr {[dict get $row_base $index] + [dict get $height $index] / 2}]
        set pins [device $model $w $l $nf $nets [expr {abs($x)}] $centre]
        set ::mirror 1
        foreach pin $pins {
            lassign $pin net px py stub
            set ty [lindex [dict get $levels $index $net] 0]
            if {$stub eq "m2"} {
                rect m2 [expr {$px - 0.13}] [expr {$py - 0.18}] [expr {$px + 0.13}] $ty
                via via2 $px $ty
            } else {
                rect m4 [expr {$px - 0.24}] $py [expr {$px + 0.24}] $ty
                via via3 $px $ty
            }
        }
    }

    # tracks and trunks
    dict for {index nets} $levels {
        dict for {net span} $nets {
            track m3 {*}$span
        }
    }
    dict for {net x} $trunk {
        set ys {}
        dict for {index nets} $levels {
            if {[dict exists $nets $net]} {
                set ty [lindex [dict get $nets $net] 0]
                lappend ys $ty
                via via3 $x $ty
            }
        }
        if {[dict exists $bus $net]} {
            set ty [dict get $bus $net]
            lappend ys $ty
            via via3 $x $ty
            bus_reach $net $x
        }
        rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    return $edge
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

    # floorplan, bottom to top: trim switches, switch bus, capacitor array, capacitor node
    # buses, resistor array and lead resistors, core bus, amplifiers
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

    set outer_edge [amplifiers $amplifier_base $bus]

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

    # lead resistors beside the resistor array, from each capacitor node up to its integrator node
    set lead_x 36.0
    set lead_pad [expr {$lead_length / 2 + 1.0}]
    foreach side {-1 1} node {n1i n1q} {
        set x [expr {$side * $lead_x}]
        place sky130_fd_pr__res_high_po_2p85 [list l $lead_length nx 1 viagt 100] $x $resistor_y
        set foot [expr {$resistor_y - $lead_pad}]
        set landing [expr {$foot - 1.5}]
        if {$node eq "n1i"} {
            rect m5 [expr {$x - 0.8}] [expr {$n1i_bus - 0.8}] [expr {$x + 0.8}] [expr {$landing + 0.8}]
            via via4 $x $landing
        } else {
            rect m4 [expr {$x - 0.5}] [expr {$n1q_bus - 1.0}] [expr {$x + 0.5}] [expr {$landing + 0.2}]
        }
        via via3 $x $landing
        via via2 $x $landing
        square m3 $x $landing 0.2 0.35
        rect m2 [expr {$x - 0.13}] [expr {$landing - 0.18}] [expr {$x + 0.13}] [expr {$foot + 0.18}]
        via via1 $x $foot
        set head [expr {$resistor_y + $lead_pad}]
        via via1 $x $head
        rect m2 [expr {$x - 0.13}] [expr {$head - 0.18}] [expr {$x + 0.13}] [dict get $bus $node]
        via via2 $x [dict get $bus $node]
        bus_reach $node $x
        set ring_x [expr {$x - 1.7}]
        set ring_y [expr {$resistor_y + $lead_length / 2 + 2.6475}]
        via via1 $ring_x $ring_y
        rect m2 [expr {$ring_x - 0.13}] [expr {$ring_y - 0.18}] [expr {$ring_x + 0.13}] [dict get $bus vss]
        via via2 $ring_x [dict get $bus vss]
        bus_reach vss $ring_x
    }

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
