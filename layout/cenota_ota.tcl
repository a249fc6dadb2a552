# GEOMETRY
# Coordinates are in um, snapped to the 5 nm grid.

proc ota_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota_um {value} {
    return [format %.3fum [ota_snap $value]]
}

# the current box becomes a labelled port
proc ota_port {name layer} {
    label $name c $layer
    select area label
    port make
    select clear
}

namespace eval buffers {
    variable xc 0          ;# region centre line
    variable y0 0          ;# region bottom
    variable side 1        ;# 1 draws buffer P (left), -1 mirrors it for buffer N
    variable tracks {}
    variable channels {}

    # Nets that cross the centre line on one track
    variable shared {vdd vss pbias ibias en enb vcp vcn}

    # Lane x of each net of one buffer, left half
    variable lanes {gp -1.6 gn -2.2 lim -2.8 vbn -3.4 vbp -4.6 dn -5.2 dp -5.8 sp -7.0 sn -7.6 outx -8.2 out -8.8 nbl -10.0}
    variable shared_lanes {en -4.0 pbias -6.4 vcp -9.4 enb 4.0 ibias 6.4 vcn 9.4}

    variable pitch 10.38   ;# finger pitch of the 4/10 arrays
    variable row 5.25      ;# array row pitch
    variable rows 9        ;# array rows
    variable slots 14      ;# fingers in an array row
    variable track 0.6
}

# GEOMETRY HELPERS

proc buffers_x {x} {
    return [expr {$::buffers::xc + $::buffers::side * $x}]
}

proc buffers_rect {layer x1 y1 x2 y2} {
    set a [buffers_x $x1]
    set b [buffers_x $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    set c [expr {$::buffers::y0 + min($y1, $y2)}]
    set d [expr {$::buffers::y0 + max($y1, $y2)}]
    box values [ota_um $a] [ota_um $c] [ota_um $b] [ota_um $d]
    paint $layer
}

proc buffers_via1 {x y} {
    buffers_rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    buffers_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    buffers_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc buffers_via2 {x y} {
    buffers_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    buffers_rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    buffers_rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and via2 stacked, with enough Metal2 for its minimum area
proc buffers_stack {x y} {
    buffers_via1 $x $y
    buffers_rect m2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    buffers_via2 $x $y
}

# Devices come out of the generator centred on their own origin, so each is
# placed at the box corner first and then moved onto the wanted origin.
# Array devices carry Via1 on every second contact only, counted from the
# generator's left end. An odd finger count on the mirrored side would put
# them on the other contacts, so there the generator's sources take them.
proc buffers_device {name type w l nf guard ydir x y} {
    if {$guard} {
        set contacts {topc 1 botc 1}
    } elseif {$ydir > 0} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    if {$guard} {
        set vias {viasrc 100 viadrn 100}
    } elseif {$::buffers::side < 0 && $nf % 2} {
        set vias {viasrc 100 viadrn 0}
    } else {
        set vias {viasrc 0 viadrn 100}
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard $guard {*}$contacts \
        viagate 0 {*}$vias doports 0
    select cell $name
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    lassign [box values] bx1 by1
    set ox [expr {($ax1 + $ax2) / 2.0}]
    if {$guard} {
        set oy [expr {($ay1 + $ay2) / 2.0}]
    } elseif {$type eq "pmos"} {
        set oy [expr {$ay1 + 2.715}]
    } else {
        set oy [expr {$ay1 + 2.275}]
    }
    set dx [expr {[buffers_x $x] - $ox}]
    set dy [expr {$::buffers::y0 + $y - $oy}]
    move to [ota_um [expr {$bx1 + $dx}]] [ota_um [expr {$by1 + $dy}]]
    select clear
}

# ROUTING CHANNELS

proc buffers_channel {name base direction nets} {
    dict set ::buffers::channels $name [list $base $direction $nets]
    return [expr {$base + $direction * $::buffers::track * [llength $nets]}]
}

proc buffers_track_y {channel net} {
    lassign [dict get $::buffers::channels $channel] base direction nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} {error "net $net has no track in channel $channel"}
    return [expr {$base + $direction * $::buffers::track * $index}]
}

proc buffers_key {channel net} {
    if {$net in $::buffers::shared} {return "$channel,$net,0"}
    return "$channel,$net,$::buffers::side"
}

proc buffers_reach {channel net x} {
    set key [buffers_key $channel $net]
    set xa [buffers_x $x]
    if {[dict exists $::buffers::tracks $key]} {
        lassign [dict get $::buffers::tracks $key] y low high
        dict set ::buffers::tracks $key [list $y [expr {min($low, $xa)}] [expr {max($high, $xa)}]]
    } else {
        dict set ::buffers::tracks $key [list [buffers_track_y $channel $net] $xa $xa]
    }
}

# Metal2 from a pin at (x, y) to its net's track, with the via onto Metal3
proc buffers_drop {channel net x y} {
    set ty [buffers_track_y $channel $net]
    buffers_rect m2 [expr {$x - 0.15}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ty) + 0.15}]
    buffers_via2 $x $ty
    buffers_reach $channel $net $x
}

# BAND DEVICES

# One guard-ringed device with its pins taken to a channel. The contacts are
# numbered from the outer side, and even contacts are drains. Gate contacts are
# drawn on both ends because with one alone the generator puts the ring too
# close to the far gate edge (pSD.i, pSD.j).
proc buffers_part {name type w l nf ydir x y channel gate pins} {
    set p [expr {$l + 0.38}]
    buffers_device $name $type $w $l $nf 1 $ydir $x $y
    set top [expr {$w / 2.0}]

    set i 0
    foreach net $pins {
        set cx [expr {$x + ($i - $nf / 2.0) * $p}]
        buffers_drop $channel $net $cx $y
        incr i
    }

    if {$nf > 1} {
        buffers_rect m1 [expr {$x - $nf * $p / 2.0 + 0.21}] [expr {$y + $ydir * ($top + 0.14)}] \
            [expr {$x + $nf * $p / 2.0 - 0.21}] [expr {$y + $ydir * ($top + 0.30)}]
    }
    set gx [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set gy [expr {$y + $ydir * ($top + 0.20)}]
    buffers_via1 $gx $gy
    buffers_drop $channel $gate $gx $gy
}

# Width of a guard ring, centre line to centre line
proc buffers_ring {l nf} {
    return [expr {$nf * ($l + 0.38) + 1.02}]
}

# A row of devices, from the centre outwards. Neighbouring rings are bridged
# in Metal1 rather than merged, because merged sides of unequal length give
# contact cuts that break Cnt.b. The inner ring is tied to the supply lane at
# 11.5 um from the centre.
proc buffers_row {type ydir y channel devices} {
    set edge -12.8
    foreach device $devices {
        lassign $device name w l nf gate pins
        set width [buffers_ring $l $nf]
        if {$edge < -12.8} {
            buffers_rect m1 [expr {$edge - 0.68}] [expr {$y - 0.2}] [expr {$edge + 0.08}] [expr {$y + 0.2}]
            set edge [expr {$edge - 0.6}]
        }
        buffers_part $name $type $w $l $nf $ydir [expr {$edge - $width / 2.0}] $y $channel $gate $pins
        set edge [expr {$edge - $width}]
    }
    buffers_rect m1 -12.85 [expr {$y - 0.2}] -11.35 [expr {$y + 0.2}]
    buffers_via1 -11.5 $y
}

proc buffers_half_height {devices} {
    set half 0
    foreach device $devices {
        set half [expr {max($half, ([lindex $device 1] + 1.18) / 2.0 + 0.15)}]
    }
    return $half
}

# OUTPUT ARRAYS

# Rows of 4/10 fingers, 12 active between two dummies. The centre row holds the
# class-AB diode (4 fingers) and the output-stage copy (1 finger), then after a
# break the last 4 array fingers between dummies. Only the drain contacts carry
# Via1, so the drain strap runs on Metal2 across the row and the rows sit at the
# tap and gate-contact rules alone.
proc buffers_array {type prefix ybase direction channel nets} {
    set p $::buffers::pitch
    set row $::buffers::row
    set rows $::buffers::rows
    set n $::buffers::slots
    set last [expr {$rows - 1}]
    set middle [expr {$rows / 2}]
    lassign $nets gate drain diode copy
    for {set i 0} {$i <= $n} {incr i} {set c($i) [expr {-11.5 - ($n - $i) * $p}]}
    set slot2 [expr {$c(2) + $p / 2.0}]
    set slot5 [expr {$c(5) + $p / 2.0}]
    set slot7 [expr {$c(7) + $p / 2.0}]
    set slot9 [expr {$c(9) + $p / 2.0}]
    if {$type eq "pmos"} {set tap {hvnsd hvnsc}} else {set tap {hvpsd hvpsc}}
    set names [lindex $prefix 1]
    set top [expr {$ybase + $last * $row}]

    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$ybase + $r * $row}]
        set rail [expr {$y - 2.685}]

        # rail and well tap
        buffers_rect m1 [expr {$c(0) - 0.6}] [expr {$rail - 0.15}] [expr {$c($n) + 0.6}] [expr {$rail + 0.15}]
        buffers_rect [lindex $tap 0] [expr {$c(0) - 0.4}] [expr {$rail - 0.15}] [expr {$c($n) + 0.4}] [expr {$rail + 0.15}]
        buffers_rect [lindex $tap 1] [expr {$c(0) - 0.3}] [expr {$rail - 0.08}] [expr {$c($n) + 0.3}] [expr {$rail + 0.08}]
        buffers_via1 $c(0) $rail
        buffers_via1 $c($n) $rail

        # dummies at both row ends, tied to the rail
        buffers_dummy $rail $y $c(0) [expr {$c(1) - 0.21}] $c(0)
        buffers_dummy $rail $y [expr {$c([expr {$n - 1}]) + 0.21}] $c($n) $c($n)

        if {$r != $middle} {
            set k [expr {$r < $middle ? $r : $r - 1}]
            buffers_device [lindex $prefix 0]_$k $type 4 10 $n 0 1 [expr {($c(0) + $c($n)) / 2.0}] $y
            for {set i 1} {$i < $n} {incr i 2} {buffers_source $rail $y $c($i)}
            buffers_rect m1 [expr {$c(1) + 0.21}] [expr {$y + 2.045}] [expr {$c([expr {$n - 1}]) - 0.21}] [expr {$y + 2.205}]
            buffers_rect m2 [expr {$c(2) - 0.15}] [expr {$y - 0.3}] [expr {$c([expr {$n - 2}]) + 0.15}] [expr {$y + 0.3}]
            buffers_stack $slot5 [expr {$y + 2.125}]
            buffers_via2 $slot7 $y
            if {$r == $middle + 1} {buffers_stack $slot9 [expr {$y + 2.125}]}
        } else {
            buffers_device [lindex $names 0] $type 4 10 6 0 1 $c(3) $y
            buffers_device [lindex $prefix 0]_$last $type 4 10 [expr {$n - 7}] 0 1 [expr {($c(7) + $c($n)) / 2.0}] $y
            foreach i {1 3 5 8 10} {buffers_source $rail $y $c($i)}
            for {set i 12} {$i < $n} {incr i} {buffers_source $rail $y $c($i)}

            # diode fingers, gate and drain joined in Metal1
            buffers_rect m1 [expr {$c(1) + 0.21}] [expr {$y + 2.045}] [expr {$c(5) - 0.21}] [expr {$y + 2.205}]
            foreach i {2 4} {
                buffers_rect m1 [expr {$c($i) - 0.15}] [expr {$y + 1.8}] [expr {$c($i) + 0.15}] [expr {$y + 2.1}]
            }
            buffers_stack $slot2 [expr {$y + 2.125}]

            # output-stage copy
            buffers_stack $slot5 [expr {$y + 2.125}]
            buffers_via2 $c(6) $y

            # array fingers beyond the break, gate taken up to the next row
            buffers_dummy $rail $y $c(7) [expr {$c(8) - 0.21}] $c(7)
            buffers_dummy $rail $y [expr {$c(12) + 0.21}] $c($n) $c($n)
            buffers_rect m1 [expr {$c(8) + 0.21}] [expr {$y + 2.045}] [expr {$c(12) - 0.21}] [expr {$y + 2.205}]
            buffers_rect m2 [expr {$slot7 - 0.15}] [expr {$y - 0.3}] [expr {$c(11) + 0.15}] [expr {$y + 0.3}]
            buffers_via2 $slot7 $y
            buffers_stack $slot9 [expr {$y + 2.125}]
            buffers_rect m3 [expr {$slot9 - 0.15}] [expr {$y + 1.975}] [expr {$slot9 + 0.15}] [expr {$y + $row + 2.275}]
        }
    }

    # outer rail strap
    buffers_rect m2 [expr {$c(0) - 0.5}] [expr {$ybase - 2.835}] [expr {$c(0) + 0.5}] [expr {$top + 1.9}]

    if {$type eq "pmos"} {
        buffers_rect nwell [expr {$c(0) - 1.3}] [expr {$ybase - 3.5}] [expr {$c($n) + 1.3}] [expr {$top + 2.9}]
    }

    # Metal3 trunks, dropped to Metal2 just outside the array
    set centre [expr {$ybase + $middle * $row}]
    if {$direction < 0} {
        set exit [expr {$ybase - 3.45}]
        set trunks [list $gate $slot5 [expr {$top + 2.125}] $drain $slot7 $top \
            $diode $slot2 [expr {$centre + 2.125}] $copy $c(6) $centre]
    } else {
        set exit [expr {$top + 3.0}]
        set trunks [list $gate $slot5 [expr {$ybase + 2.125}] $drain $slot7 $ybase \
            $diode $slot2 [expr {$centre + 2.125}] $copy $c(6) $centre]
    }
    foreach {net x far} $trunks {
        buffers_rect m3 [expr {$x - 0.15}] [expr {min($far, $exit) - 0.15}] [expr {$x + 0.15}] [expr {max($far, $exit) + 0.15}]
        buffers_via2 $x $exit
        buffers_drop $channel $net $x $exit
    }
}

# Source contact column down to its rail
proc buffers_source {rail y x} {
    buffers_rect m1 [expr {$x - 0.15}] $rail [expr {$x + 0.15}] [expr {$y - 1.995}]
}

# Dummy gates from x1 to x2 tied through the contact column at x to the rail.
# The tie stays 0.3 um wide, so that no wide Metal1 faces the next rail.
proc buffers_dummy {rail y x1 x2 x} {
    buffers_source $rail $y $x
    buffers_rect m1 [expr {$x - 0.15}] [expr {$y + 1.8}] [expr {$x + 0.15}] [expr {$y + 2.205}]
    buffers_rect m1 [expr {min($x1, $x) - 0.15}] [expr {$y + 2.045}] [expr {max($x2, $x) + 0.15}] [expr {$y + 2.205}]
}

# LANES

# Metal2 lane through every channel where the net has a track
proc buffers_lane {net x {bottom {}} {stub_top {}} {span {}}} {
    set ys $span
    dict for {key value} $::buffers::tracks {
        lassign [split $key ,] channel name half
        if {$name ne $net} continue
        if {$half != 0 && $half != $::buffers::side} continue
        lappend ys [lindex $value 0]
        buffers_via2 $x [lindex $value 0]
        buffers_reach $channel $net $x
    }
    if {$bottom ne ""} {lappend ys $bottom}
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [tcl::mathfunc::max {*}$ys]
    if {$bottom ne ""} {set low $bottom}
    buffers_rect m2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$high + 0.15}]
    if {$stub_top ne ""} {
        buffers_rect m2 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $stub_top
    }
}

proc buffers_label {name layer x y} {
    buffers_rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    ota_port $name $layer
}

# REGION

proc draw_buffers {x0 y0} {
    set saved_units [units]
    units microns
    set half [expr {11.5 + $::buffers::slots * $::buffers::pitch + 1.3}]
    set ::buffers::xc [expr {$x0 + $half}]
    set ::buffers::y0 $y0
    set ::buffers::tracks {}
    set ::buffers::channels {}
    set row $::buffers::row

    # Band rows, centre to outside. Each device is {name w l nf gate {contact nets}}.
    foreach side {1 -1} buffer {bufp bufn} stage {P N} {
        set p1($side) [list \
            [list out_MKP$stage 2 10 1 vcp {outx sp}] \
            [list x${buffer}_MOGP 1 1 1 en {gp vdd}] \
            [list x${buffer}_MOBP 1 1 1 en {vbp vdd}] \
            [list x${buffer}_MT1 2 20 1 pbias {gp vdd}] \
            [list x${buffer}_MSN 1.88 80 1 pbias {vbn vdd}] \
            [list x${buffer}_MT3 2 20 1 pbias {gp vdd}]]
        set p2($side) [list \
            [list x${buffer}_MDP 1.1 10 1 vbp {vbp dp}] \
            [list x${buffer}_MFP 1 10 2 vbp {lim gp lim}] \
            [list x${buffer}_MT2 2 20 1 pbias {gp vdd}] \
            [list x${buffer}_MBR 2 40 1 pbias {nbl vdd}]]
        set n1($side) [list \
            [list x${buffer}_MOGN 1 1 1 enb {gn vss}] \
            [list x${buffer}_MOBN 1 1 1 enb {vbn vss}] \
            [list x${buffer}_MK1 1 20 1 ibias {out vss}] \
            [list x${buffer}_ML_1 1 10 8 vbn {lim gn lim gn lim gn lim gn lim}] \
            [list x${buffer}_MOBL 1 1 1 enb {nbl vss}]]
        set n2($side) [list \
            [list x${buffer}_MDN 1.1 10 1 vbn {vbn dn}] \
            [list x${buffer}_MB 2 10 4 nbl {gn vss gn vss gn}] \
            [list x${buffer}_ML_2 1 10 7 vbn {lim gn lim gn lim gn lim gn}]]
        set n3($side) [list \
            [list x${buffer}_MK2 1 20 1 ibias {out vss}] \
            [list x${buffer}_MSP 0.94 80 1 ibias {vbp vss}]]
        set n4($side) [list \
            [list out_MKN$stage 2 10 1 vcn {outx sn}] \
            [list x${buffer}_M1 5 10 2 in {gp out gp}] \
            [list x${buffer}_MFN 1 10 2 vbn {gp gn gp}] \
            [list x${buffer}_MBD 2 10 2 nbl {nbl vss nbl}]]
    }

    # cascode bias, one copy split over the two halves
    lappend p2(1) {out_MBN 1 40 1 pbias {vcn vdd}}
    lappend p2(-1) {out_MDP1 2 10 1 dpo {dpo vdd}} {out_MDP2 2 10 1 vcp {vcp dpo}} {out_MOCP 1 1 1 en {vcp vdd}}
    lappend n4(1) {out_MBP 0.5 40 1 ibias {vcp vss}}
    lappend n4(-1) {out_MDN1 1 10 1 vcn {vcn dno}} {out_MDN2 1 10 1 dno {dno vss}} {out_MOCN 1 1 1 enb {vcn vss}}

    # VERTICAL PLAN
    # Track order matters while en switches. dno and dpo float between two off diodes with en
    # low, so they sit beside their own rail on short tracks, away from en and enb. vcp and vcn
    # are released at a rail, so each lies beside tracks that move it inwards as en rises (vcp
    # beside pbias and enb, vcn beside en) and never beside the other. outx keeps one vcp and
    # one vcn neighbour, so that their opposite steps cancel on the outputs when en falls.
    set m6_base 3.85
    set m6_top [expr {$m6_base + ($::buffers::rows - 1) * $row}]
    set y [buffers_channel cm6 [expr {$m6_top + 3.8}] 1 {gn dn sn out}]
    foreach name {n4 n3 n2 n1} channel {cn4 cn3 cn2 cn1} nets {
        {vss dno gp in out vbn gn outx vcn sn vcp enb ibias nbl}
        {vss ibias out vbp}
        {vss gn ibias vbn dn lim nbl}
        {vss gn enb vbn out ibias lim nbl}
    } {
        set half [expr {max([buffers_half_height [set ${name}(1)]], [buffers_half_height [set ${name}(-1)]])}]
        set centre($name) [expr {$y + 0.5 + $half}]
        set y [buffers_channel $channel [expr {$centre($name) + $half + 0.6}] 1 $nets]
    }
    set vss_top [buffers_track_y cn1 vss]

    set y [expr {$y + 0.8}]
    foreach name {p2 p1} channel {cp2 cp1} nets {
        {vdd dpo gp vbp dp lim vcp pbias en vcn nbl}
        {vdd gp vbn pbias en vbp sp outx vcp}
    } {
        set half [expr {max([buffers_half_height [set ${name}(1)]], [buffers_half_height [set ${name}(-1)]])}]
        set first [expr {$y + $::buffers::track * ([llength $nets] - 1)}]
        buffers_channel $channel $first -1 $nets
        set centre($name) [expr {$first + 0.6 + $half}]
        set y [expr {$centre($name) + $half + 0.6}]
    }
    set first [expr {$y + $::buffers::track * 3}]
    buffers_channel ca $first -1 {gp dp sp out}
    set m5_base [expr {$first + 0.8 + 3.45}]
    set m5_top [expr {$m5_base + ($::buffers::rows - 1) * $row}]
    set height [expr {$m5_top + 4.0}]

    # BOTH BUFFERS
    foreach side {1 -1} buffer {bufp bufn} stage {P N} {
        set ::buffers::side $side
        buffers_array nmos [list x${buffer}_M6 [list x${buffer}_MD6_MCN$stage x${buffer}_M6_dummy]] \
            $m6_base 1 cm6 {gn out dn sn}
        buffers_array pmos [list x${buffer}_M5 [list x${buffer}_MD5_MCP$stage x${buffer}_M5_dummy]] \
            $m5_base -1 ca {gp out dp sp}
        foreach name {n4 n3 n2 n1} channel {cn4 cn3 cn2 cn1} {
            buffers_row nmos 1 $centre($name) $channel [set ${name}($side)]
        }
        foreach name {p2 p1} channel {cp2 cp1} {
            buffers_row pmos -1 $centre($name) $channel [set ${name}($side)]
        }
    }

    # LANES AND STUBS
    set stub_top [expr {$m6_top + 2.6}]
    foreach side {1 -1} {
        set ::buffers::side $side
        dict for {net x} $::buffers::lanes {
            if {$net eq "out"} {
                buffers_lane $net $x 0 $stub_top
            } else {
                buffers_lane $net $x
            }
        }
        buffers_reach cn4 in [expr {-12.8 - 4.0}]

        # supply lanes, the substrate one doubling as the inner strap of the Metal2 array
        buffers_rect m2 -12.5 0 -10.5 [expr {$vss_top + 0.15}]
        foreach channel {cn1 cn2 cn3 cn4} {buffers_via2 -11.5 [buffers_track_y $channel vss]}
        buffers_rect m2 -12.0 [expr {[buffers_track_y cp2 vdd] - 0.15}] -11.0 [expr {$m5_top + 2.2}]
        foreach channel {cp1 cp2} {buffers_via2 -11.5 [buffers_track_y $channel vdd]}
    }
    # The shared lanes run over the same height in pairs (en and enb, pbias and
    # ibias, vcp and vcn), to keep the two outputs' coupling equal.
    set ::buffers::side 1
    set span [list [buffers_track_y cp1 vdd] [buffers_track_y cn4 vss]]
    dict for {net x} $::buffers::shared_lanes {
        if {$net in {vcp vcn}} {
            buffers_lane $net $x {} {} $span
        } else {
            buffers_lane $net $x 0 $stub_top $span
        }
    }
    buffers_rect m2 -1.0 0 1.0 [expr {[buffers_track_y cp2 vdd] + 0.15}]
    buffers_via2 0 [buffers_track_y cp2 vdd]
    foreach net {vdd vss} channels {{cp1 cp2} {cn1 cn2 cn3 cn4}} {
        foreach channel $channels {
            buffers_reach $channel $net -11.5
            set ::buffers::side -1
            buffers_reach $channel $net -11.5
            set ::buffers::side 1
        }
    }

    # Metal3 tracks, those of shared nets made symmetric about the centre line
    set ::buffers::side 1
    dict for {key value} $::buffers::tracks {
        lassign $value y low high
        set low [expr {$low - $::buffers::xc}]
        set high [expr {$high - $::buffers::xc}]
        if {[lindex [split $key ,] 2] == 0} {
            set high [expr {max(-$low, $high)}]
            set low [expr {-$high}]
        }
        buffers_rect m3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
    }

    # PORTS
    foreach side {1 -1} input {inp inn} output {outp outn} {
        set ::buffers::side $side
        buffers_label $input m3 -16.8 [buffers_track_y cn4 in]
        buffers_label $output m3 -8.2 [buffers_track_y cn4 outx]
    }
    set ::buffers::side 1

    set stubs {}
    foreach {net x width} {vss -11.5 2 bufp -8.8 0.5 pbias -6.4 0.5 en -4.0 0.5 vdd 0 2
                           enb 4.0 0.5 ibias 6.4 0.5 bufn 8.8 0.5 vss 11.5 2} {
        lappend stubs [list $net [ota_snap [expr {$::buffers::xc + $x}]] $y0 $width]
    }
    units {*}$saved_units
    set bbox [list $x0 $y0 [ota_snap [expr {$x0 + 2 * $half}]] [ota_snap [expr {$y0 + $height}]]]
    return [dict create bbox $bbox stubs $stubs]
}
proc array_paint {layer x1 y1 x2 y2} {
    lassign $::array_origin x0 y0
    set coords {}
    foreach value [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]] {
        lappend coords [ota_um $value]
    }
    box {*}$coords
    paint $layer
}

# Via1 with square pads on both metals
proc array_via1 {x y} {
    array_paint m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    array_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    array_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc array_via2 {x y} {
    array_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    array_paint m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    array_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc array_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    array_paint $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc array_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    array_paint $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Places one device with its active area centred on (cx, cy) and returns
# {left_pad_x right_pad_x pad_half_height gate_y gate_half_length}. The
# offsets follow the kit generator with topc 1, botc 0 and no vias.
proc array_device {type name w l cx cy {polycov 100}} {
    lassign $::array_origin x0 y0
    if {$type eq "pmos"} {
        set left [expr {$cx - $l / 2.0 - 0.96}]
        set bottom [expr {$cy - $w / 2.0 - 0.62}]
    } else {
        set left [expr {$cx - $l / 2.0 - 0.34}]
        set bottom [expr {$cy - $w / 2.0 - 0.18}]
    }
    box [format %.3fum [expr {$x0 + $left}]] [format %.3fum [expr {$y0 + $bottom}]] \
        [format %.3fum [expr {$x0 + $left}]] [format %.3fum [expr {$y0 + $bottom}]]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 0 topc 1 botc 0 \
        polycov $polycov viasrc 0 viadrn 0 viagate 0 doports 0
    set reach [expr {$l / 2.0 + 0.19}]
    set pad [expr {max($w / 2.0 - 0.07, 0.08)}]
    set gate [expr {(($l - 0.14) * $polycov / 100.0) / 2.0 + 0.05}]
    return [list [expr {$cx - $reach}] [expr {$cx + $reach}] $pad [expr {$cy + $w / 2.0 + 0.22}] $gate]
}

# Substrate or well tap strip with a Metal1 strap on top
proc array_tap {kind x1 x2 y} {
    array_paint hv${kind}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    array_paint hv${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    array_paint m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

proc array_port {name layer x y} {
    lassign $::array_origin x0 y0
    box [format %.3fum [expr {$x0 + $x}]] [format %.3fum [expr {$y0 + $y}]] \
        [format %.3fum [expr {$x0 + $x}]] [format %.3fum [expr {$y0 + $y}]]
    ota_port $name $layer
}

# Spreads the groups of one side evenly. Slot by slot, the group furthest
# behind its share is placed next.
proc array_side_order {counts} {
    set total 0
    foreach {group count} $counts { incr total $count }
    set placed [dict create]
    foreach {group count} $counts { dict set placed $group 0 }
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        set lag -1e9
        foreach {group count} $counts {
            if {[dict get $placed $group] >= $count} continue
            set behind [expr {($slot + 0.5) * $count / double($total) - [dict get $placed $group]}]
            if {$behind > $lag + 1e-9} {
                set best $group
                set lag $behind
            }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

proc draw_array {x0 y0} {
    set ::array_origin [list $x0 $y0]

    # UNIT COUNTS PER HALF
    set base_units 15
    set b0_units 2
    set b1_units 4
    set replica_units 3
    set tap_every 10                      ;# unit rows between substrate taps

    # UNIT GEOMETRY
    set unit_w 0.3
    set unit_l 84
    set pitch 1.1
    set array_left 8.5                    ;# left edge of the unit active
    set unit_cx [expr {$array_left + $unit_l / 2.0 + 0.34}]

    # VERTICAL BUS TRACKS
    set x_vss_left 1.5
    set x_bufp 4.5
    set x_bufn 6.5
    set x_vg $unit_cx
    set x_mid 94.4
    set bus_x [dict create mid $x_mid mid0a 95.6 mid0b 96.8 mid1a 98.0 mid1b 99.2]
    set x_sw2 100.4
    set x_switch 102.6
    set bit_x [dict create b0 105.0 b1 106.2 b2 107.4]
    set x_vss_right 109.4
    set x_ibias 102.5
    set x_enb 29.0
    set x_en 96.5
    set x_vdd 60.0
    set right_edge 110.9

    # ROW ORDER
    # Every group is mirrored about the replica rows with A and B alternating
    # outwards, so both halves of a group share the replica as centroid. A
    # group with an odd count puts its innermost pair A above and B below.
    set side [array_side_order [list b1 $b1_units base $base_units b0 $b0_units]]
    set group_units [dict create base $base_units b0 $b0_units b1 $b1_units]
    set above {}
    set below {}
    set seen [dict create base 0 b0 0 b1 0]
    set units 0
    foreach group $side {
        set index [dict get $seen $group]
        dict incr seen $group
        set odd [expr {[dict get $group_units $group] % 2}]
        if {$odd && $index == 0} {
            set up A
            set down B
        } else {
            set up [expr {($index - $odd) % 2 ? "B" : "A"}]
            set down $up
        }
        lappend above [list $group $up]
        lappend below [list $group $down]
        incr units
        if {$units % $tap_every == 0 && $units < [llength $side]} {
            lappend above tap
            lappend below tap
        }
    }
    set rows [concat tap [lreverse $below] [lrepeat $replica_units {replica R}] $above tap]

    # TRIODE UNITS
    set count [dict create]
    set y 1.0
    set tap_rows {}
    set unit_rows {}
    foreach row $rows {
        if {$row eq "tap"} {
            lappend tap_rows $y
            array_tap p $array_left 104.0 $y
            array_hwire m1 [expr {$x_vss_left - 0.2}] [expr {$x_vss_right + 0.2}] $y 0.3
            array_via1 $x_vss_left $y
            array_via1 $x_vss_right $y
            set y [expr {$y + $pitch}]
            continue
        }
        lassign $row group half
        switch $group {
            base    { set name M$half;   set outer [expr {$half eq "A" ? $x_bufp : $x_bufn}]; set inner mid }
            b0      { set name M${half}16; set outer [expr {$half eq "A" ? $x_bufp : $x_bufn}]; set inner [expr {$half eq "A" ? "mid0a" : "mid0b"}] }
            b1      { set name M${half}17; set outer [expr {$half eq "A" ? $x_bufp : $x_bufn}]; set inner [expr {$half eq "A" ? "mid1a" : "mid1b"}] }
            replica { set name MR;       set outer "";    set inner mid }
        }
        dict incr count $name
        lassign [array_device nmos ${name}_[dict get $count $name] $unit_w $unit_l $unit_cx $y 20] \
            left_pad right_pad pad gate_y
        lappend unit_rows $y

        # drain side
        if {$outer ne ""} {
            array_hwire m1 [expr {$outer - 0.2}] [expr {$left_pad + 0.13}] $y 0.26
            array_via1 $outer $y
        } else {
            # replica drain to its own gate strip
            array_paint m1 [expr {$left_pad - 0.13}] [expr {$y - 0.08}] [expr {$left_pad + 0.13}] [expr {$gate_y + 0.08}]
            array_hwire m1 [expr {$left_pad - 0.13}] $unit_cx $gate_y 0.16
        }

        # midpoint side
        set x_inner [dict get $bus_x $inner]
        array_hwire m1 [expr {$right_pad - 0.13}] [expr {$x_inner + 0.2}] $y 0.26
        array_via1 $x_inner $y

        array_via1 $x_vg $gate_y
        set y [expr {$y + $pitch}]
    }
    set array_top [lindex $tap_rows end]
    set array_bottom [lindex $tap_rows 0]
    set y_center [expr {($array_top + $array_bottom) / 2.0}]
    set low_unit [lindex $unit_rows 0]

    # CODE SWITCHES
    set switch_y [dict create MS1 [expr {$y_center + 3.3}] MS0 $y_center MS2 [expr {$y_center - 3.3}]]
    set gate_y [dict create]
    foreach name {MS0 MS1 MS2} {
        set sy [dict get $switch_y $name]
        lassign [array_device nmos $name 1 1 $x_switch $sy] left_pad right_pad pad gy
        dict set gate_y $name $gy
        array_hwire m1 [expr {$x_switch - 0.48}] [expr {[dict get $bit_x b2] + 0.3}] $gy 0.16
        if {$name eq "MS2"} {
            array_hwire m1 [expr {$x_sw2 - 0.2}] [expr {$left_pad + 0.13}] $sy 0.26
            array_via1 $x_sw2 $sy
            array_hwire m1 [expr {$right_pad - 0.13}] [expr {$x_vss_right + 0.2}] $sy 0.26
            array_via1 $x_vss_right $sy
            continue
        }

        # both sides reach their branch buses on Metal3, over the Metal2 buses
        set bit [string index $name 2]
        set side_a [dict get $bus_x mid${bit}a]
        set side_b [dict get $bus_x mid${bit}b]
        array_via1 $left_pad [expr {$sy + 0.2}]
        array_via2 $left_pad [expr {$sy + 0.2}]
        array_hwire m3 $side_a $left_pad [expr {$sy + 0.2}] 0.3
        array_via2 $side_a [expr {$sy + 0.2}]
        array_via1 $right_pad [expr {$sy - 0.2}]
        array_via2 $right_pad [expr {$sy - 0.2}]
        array_vwire m3 $right_pad [expr {$sy - 0.2}] [expr {$sy - 0.95}] 0.3
        array_hwire m3 $side_b $right_pad [expr {$sy - 0.95}] 0.3
        array_via2 $side_b [expr {$sy - 0.95}]
    }

    # code switch gates, one bit track each
    array_via1 [dict get $bit_x b0] [dict get $gate_y MS0]
    array_via1 [dict get $bit_x b1] [dict get $gate_y MS1]
    array_via1 [dict get $bit_x b2] [dict get $gate_y MS2]

    set bit_low [expr {[dict get $switch_y MS2] - 1.0}]
    set bit_high [expr {[dict get $gate_y MS1] + 1.0}]
    dict for {bit x} $bit_x {
        array_vwire m2 $x $bit_low $bit_high 0.6
        array_port $bit metal2 $x $bit_low
    }

    # UPPER ROWS
    set y_n1 [expr {$array_top + 1.4}]
    set y_sw2_rail [expr {$y_n1 + 1.6}]
    set y_mid_rail [expr {$y_n1 + 2.6}]
    set y_n2 [expr {$y_n1 + 4.0}]
    set y_ptap [expr {$y_n2 + 2.0}]
    set y_vg_rail [expr {$y_ptap + 1.2}]
    set y_pmir_rail [expr {$y_ptap + 2.2}]
    set well_bottom [expr {$y_ptap + 3.0}]
    set y_p [expr {$y_ptap + 4.8}]
    set y_ntap [expr {$y_p + 2.4}]
    set well_top [expr {$y_ntap + 1.0}]
    set top [expr {round(($well_top + 0.5) * 200.0) / 200.0}]

    # b2 current sinks, sw2 shared between MN2R and MN2S2
    lassign [array_device nmos MN2R 1 40 28.84 $y_n1 20] mn2r_left mn2r_right pad gy_n1 mn2r_gate
    lassign [array_device nmos MN2S2 1 40 72.34 $y_n1 20] mn2s2_left mn2s2_right
    array_hwire m1 [expr {$mn2r_right - 0.13}] [expr {$mn2s2_left + 0.13}] $y_n1 0.3
    array_via1 $mn2r_right $y_n1
    array_vwire m2 $mn2r_right $y_n1 $y_sw2_rail 0.4
    array_hwire m1 [expr {$mn2r_right - 0.2}] [expr {$x_sw2 + 0.2}] $y_sw2_rail 0.3
    array_via1 $mn2r_right $y_sw2_rail
    array_via1 $x_sw2 $y_sw2_rail
    array_hwire m1 [expr {$mn2s2_right - 0.13}] [expr {$x_mid + 0.2}] $y_n1 0.3
    array_via1 $x_mid $y_n1
    array_hwire m1 [expr {28.84 - $mn2r_gate}] [expr {$x_ibias + 0.2}] $gy_n1 0.16
    array_via1 $x_ibias $gy_n1
    array_via1 $mn2r_left $y_n1
    array_vwire m2 $mn2r_left $y_n1 $y_pmir_rail 0.4

    # IG sink, b2 return and hold switch
    lassign [array_device nmos MOVG 1 1 26.0 $y_n2] movg_left movg_right pad gy_n2
    lassign [array_device nmos MNG 1 10 75.34 $y_n2] mng_left mng_right pad gy_n2 mng_gate
    lassign [array_device nmos MN2S1 1 10 87.02 $y_n2] mn2s1_left mn2s1_right
    array_via1 $movg_left $y_n2
    array_vwire m2 $movg_left $y_n2 $y_ptap 0.3
    array_via1 $movg_left $y_ptap
    array_via1 $movg_right $y_n2
    array_vwire m2 $movg_right $y_n2 $y_vg_rail 0.3
    array_via1 $movg_right $y_vg_rail
    array_hwire m1 25.52 $x_enb $gy_n2 0.16
    array_via1 $x_enb $gy_n2
    array_via1 $mng_left $y_n2
    array_vwire m2 $mng_left $y_n2 $y_ptap 0.3
    array_via1 $mng_left $y_ptap
    set mid_join [expr {($mng_right + $mn2s1_left) / 2.0}]
    array_hwire m1 [expr {$mng_right - 0.13}] [expr {$mn2s1_left + 0.13}] $y_n2 0.3
    array_via1 $mid_join $y_n2
    array_vwire m2 $mid_join $y_n2 $y_mid_rail 0.4
    array_hwire m1 [expr {$mid_join - 0.2}] [expr {$x_mid + 0.2}] $y_mid_rail 0.3
    array_via1 $mid_join $y_mid_rail
    array_via1 $x_mid $y_mid_rail
    array_hwire m1 [expr {$mn2s1_right - 0.13}] [expr {$x_sw2 + 0.2}] $y_n2 0.3
    array_via1 $x_sw2 $y_n2
    array_hwire m1 [expr {75.34 - $mng_gate}] [expr {$x_ibias + 0.2}] $gy_n2 0.16
    array_via1 $x_ibias $gy_n2

    # midpoint holds beside MOVG, each drain on its own Metal3 rail to its bus
    set hold_x 32.0
    set rail_y [expr {$y_n2 + 1.2}]
    foreach name {MOMID MOM0A MOM0B MOM1A MOM1B} net {mid mid0a mid0b mid1a mid1b} {
        lassign [array_device nmos $name 1 1 $hold_x $y_n2] hold_left hold_right pad gy_hold hold_gate
        array_via1 $hold_left $y_n2
        array_vwire m2 $hold_left $y_n2 $y_ptap 0.3
        array_via1 $hold_left $y_ptap
        array_via1 $hold_right $y_n2
        array_vwire m2 $hold_right $y_n2 $rail_y 0.4
        array_via2 $hold_right $rail_y
        set x_bus [dict get $bus_x $net]
        array_hwire m3 $hold_right $x_bus $rail_y 0.3
        array_via2 $x_bus $rail_y
        array_vwire m2 $x_bus [lindex $unit_rows end] $rail_y 0.6
        set hold_x [expr {$hold_x + 2.5}]
        set rail_y [expr {$rail_y - 0.6}]
    }
    array_hwire m1 $x_enb [expr {$hold_x - 2.5 + $hold_gate}] $gy_n2 0.16

    # substrate tap and rails under the PMOS row
    array_tap p $array_left 93.0 $y_ptap
    array_hwire m1 [expr {$x_vss_left - 0.2}] 93.0 $y_ptap 0.3
    array_via1 $x_vss_left $y_ptap
    array_hwire m1 10.9 81.5 $y_vg_rail 0.3
    array_via1 $x_vg $y_vg_rail
    array_hwire m1 [expr {$mn2r_left - 0.2}] 93.2 $y_pmir_rail 0.3
    array_via1 $mn2r_left $y_pmir_rail

    # PMOS ROW
    array_paint nwell 9.9 $well_bottom 96.0 $well_top
    set pmos_pitch 11.68
    set x_p [expr {11.0 + 5.34}]
    set rails [dict create MPG vg MP2M1 vg MP2M2 vg MP2D pmir MP2M3 vg MP2M4 vg MP2M5 vg]
    set pmir_gate {}
    foreach name {MPG MP2M1 MP2M2 MP2D MP2M3 MP2M4 MP2M5} {
        lassign [array_device pmos $name 2 10 $x_p $y_p] left_pad right_pad pad gy_p
        set rail_y [expr {[dict get $rails $name] eq "vg" ? $y_vg_rail : $y_pmir_rail}]
        array_via1 $left_pad [expr {$y_p - 0.5}]
        array_vwire m2 $left_pad [expr {$y_p - 0.5}] $rail_y 0.3
        array_via1 $left_pad $rail_y
        array_via1 $right_pad [expr {$y_p + 0.5}]
        array_vwire m2 $right_pad [expr {$y_p + 0.5}] $y_ntap 0.3
        array_via1 $right_pad $y_ntap
        if {$name ne "MPG"} { lappend pmir_gate $x_p }
        if {$name eq "MPG"} { set x_pbias $x_p }
        if {$name eq "MP2D"} { set x_diode [expr {$x_p + 2.1}] }
        set x_p [expr {$x_p + $pmos_pitch}]
    }
    array_hwire m1 [expr {[lindex $pmir_gate 0] - 4.98}] [expr {[lindex $pmir_gate end] + 4.98}] $gy_p 0.16
    array_via1 $x_diode $gy_p
    array_vwire m2 $x_diode $gy_p $y_pmir_rail 0.3
    array_via1 $x_diode $y_pmir_rail
    array_via1 $x_pbias $gy_p
    array_vwire m2 $x_pbias $gy_p $top 0.6

    lassign [array_device pmos MOPM 1 1 93.6 $y_p] mopm_left mopm_right pad gy_mopm
    array_via1 $mopm_left [expr {$y_p - 0.2}]
    array_vwire m2 $mopm_left [expr {$y_p - 0.2}] $y_pmir_rail 0.3
    array_via1 $mopm_left $y_pmir_rail
    array_via1 $mopm_right [expr {$y_p + 0.2}]
    array_vwire m2 $mopm_right [expr {$y_p + 0.2}] $y_ntap 0.3
    array_via1 $mopm_right $y_ntap
    array_hwire m1 93.12 [expr {$x_en + 0.2}] $gy_mopm 0.16
    array_via1 $x_en $gy_mopm

    # well tap and supply
    array_tap n 10.6 95.3 $y_ntap
    foreach dx {-0.8 -0.2 0.4} { array_via1 [expr {$x_vdd + $dx}] $y_ntap }

    # VERTICAL BUSES
    array_vwire m2 $x_vss_left $array_bottom $top 2.0
    array_vwire m2 $x_vss_right $array_bottom $array_top 2.0
    array_vwire m2 $x_bufp $low_unit $top 0.6
    array_vwire m2 $x_bufn $low_unit $top 0.6
    array_vwire m2 $x_vg $low_unit $y_vg_rail 0.6
    array_vwire m2 $x_mid $low_unit $y_mid_rail 0.6
    dict for {net x} $bus_x {
        if {$net ne "mid"} { array_vwire m2 $x $low_unit [lindex $unit_rows end] 0.6 }
    }
    array_vwire m2 $x_sw2 [dict get $switch_y MS2] $y_n2 0.6
    array_vwire m2 $x_ibias $gy_n1 $top 0.6
    array_vwire m2 $x_enb $gy_n2 $top 0.6
    array_vwire m2 $x_en $gy_mopm $top 0.6
    array_vwire m2 $x_vdd [expr {$y_ntap - 0.2}] $top 2.0

    select clear
    set edge [format %.3f [expr {$y0 + $top}]]
    set stubs {}
    foreach {net x width} [list vss $x_vss_left 2.0 bufp $x_bufp 0.6 bufn $x_bufn 0.6 pbias $x_pbias 0.6 \
                               enb $x_enb 0.6 vdd $x_vdd 2.0 en $x_en 0.6 ibias $x_ibias 0.6] {
        lappend stubs [list $net [format %.3f [expr {$x0 + $x}]] $edge $width]
    }
    set bbox [list [format %.3f $x0] [format %.3f $y0] [format %.3f [expr {$x0 + $right_edge}]] $edge]
    return [dict create bbox $bbox stubs $stubs]
}
# HELPERS

proc cmfb_paint {layer x1 y1 x2 y2} {
    global cmfb_origin
    lassign $cmfb_origin x0 y0
    box values [ota_um [expr {$x0 + $x1}]] [ota_um [expr {$y0 + $y1}]] \
        [ota_um [expr {$x0 + $x2}]] [ota_um [expr {$y0 + $y2}]]
    paint $layer
}

proc cmfb_via1 {x y} {
    cmfb_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc cmfb_label {net layer x y} {
    global cmfb_origin
    lassign $cmfb_origin x0 y0
    box values [ota_um [expr {$x0 + $x - 0.1}]] [ota_um [expr {$y0 + $y - 0.1}]] \
        [ota_um [expr {$x0 + $x + 0.1}]] [ota_um [expr {$y0 + $y + 0.1}]]
    ota_port $net $layer
}

# track extent
proc cmfb_reach {band net x} {
    global cmfb_span
    set key $band,$net
    if {![info exists cmfb_span($key)]} {
        set cmfb_span($key) [list $x $x]
    }
    lassign $cmfb_span($key) low high
    set cmfb_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# track band, tap strip below (ptap, ntap) or above (ntop)
proc cmfb_band {band tap nets} {
    global cmfb_cursor cmfb_track cmfb_area cmfb_nwell
    lassign $cmfb_area left right
    set base $cmfb_cursor
    set y [expr {$base + 1.15}]
    if {$tap eq "ptap" || $tap eq "ntap"} {
        set tapy [expr {$base + 0.65}]
    }
    foreach net $nets {
        set cmfb_track($band,$net) $y
        set y [expr {$y + 0.5}]
    }
    set top [expr {$y - 0.35}]
    if {$tap eq "ntop"} {
        set tapy [expr {$top + 0.35}]
        # Clear the PMOS row's pSD, which reaches 0.4 um below its diffusion.
        set top [expr {$tapy + 0.55}]
        set cmfb_nwell [expr {$base + 1.0}]
    }
    if {$tap ne "none"} {
        set contact [dict get {ptap hvpsc ntap hvnsc ntop hvnsc} $tap]
        set diffusion [dict get {ptap hvpsd ntap hvnsd ntop hvnsd} $tap]
        set net [expr {$tap eq "ptap" ? "vss" : "vdd"}]
        cmfb_paint $diffusion [expr {$left + 0.53}] [expr {$tapy - 0.15}] [expr {$right - 0.53}] [expr {$tapy + 0.15}]
        cmfb_paint $contact [expr {$left + 0.6}] [expr {$tapy - 0.08}] [expr {$right - 0.6}] [expr {$tapy + 0.08}]
        set cmfb_track($band,$net) $tapy
        cmfb_reach $band $net [expr {$left + 0.53}]
        cmfb_reach $band $net [expr {$right - 0.53}]
    }
    set cmfb_cursor [expr {$top + 0.4}]
}

# device row, returns its diffusion bottom
proc cmfb_row {width} {
    global cmfb_cursor
    set bottom $cmfb_cursor
    set cmfb_cursor [expr {$bottom + $width + 0.44}]
    return $bottom
}

# single-finger device, diffusion corner at (x, bottom)
proc cmfb_mos {name type w l x bottom} {
    global cmfb_origin cmfb_area cmfb_device
    lassign $cmfb_origin x0 y0
    set x [expr {[lindex $cmfb_area 0] + $x}]
    # The cell's box is the N-well for a PMOS and the poly for an NMOS.
    if {$type eq "p"} {
        set dx 0.62
        set dy 0.62
    } else {
        set dx 0.0
        set dy 0.18
    }
    set llx [ota_um [expr {$x0 + $x - $dx}]]
    set lly [ota_um [expr {$y0 + $bottom - $dy}]]
    box values $llx $lly $llx $lly
    magic::gencell sg13g2::sg13_hv_${type}mos cmfb_$name w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    set cmfb_device($name) [list $x $bottom $w $l]
}

# M2 stub to a track
proc cmfb_stub {x y1 band net} {
    global cmfb_track
    set y2 $cmfb_track($band,$net)
    cmfb_via1 $x $y1
    cmfb_via1 $x $y2
    cmfb_paint m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    cmfb_reach $band $net [expr {$x - 0.15}]
    cmfb_reach $band $net [expr {$x + 0.15}]
}

# source or drain end to a track
proc cmfb_sd {name side net band} {
    global cmfb_device cmfb_track
    lassign $cmfb_device($name) x bottom w l
    set x [expr {$side eq "L" ? $x + 0.15 : $x + $l + 0.53}]
    if {$cmfb_track($band,$net) < $bottom} {
        set y [expr {$bottom + 0.25}]
    } else {
        set y [expr {$bottom + $w - 0.25}]
    }
    cmfb_stub $x $y $band $net
}

# gate to the band above
proc cmfb_gate {name net band {offset {}}} {
    global cmfb_device
    lassign $cmfb_device($name) x bottom w l
    if {$offset eq ""} {
        set offset [expr {$l / 2.0}]
    }
    set x [expr {$x + 0.34 + $offset}]
    set y [expr {$bottom + $w + 0.29}]
    cmfb_paint m1 [expr {$x - 0.15}] [expr {$bottom + $w + 0.14}] [expr {$x + 0.15}] [expr {$bottom + $w + 0.44}]
    cmfb_stub $x $y $band $net
}

# M2 trunk over one net's tracks
proc cmfb_trunk {net x width {top {}} {bottom {}}} {
    global cmfb_track
    set ys {}
    foreach key [array names cmfb_track *,$net] {
        lappend ys $cmfb_track($key)
        cmfb_via1 $x $cmfb_track($key)
        cmfb_reach [lindex [split $key ,] 0] $net [expr {$x - 0.15}]
        cmfb_reach [lindex [split $key ,] 0] $net [expr {$x + 0.15}]
    }
    set ys [lsort -real $ys]
    set y1 [expr {$bottom eq "" ? [lindex $ys 0] - 0.15 : $bottom}]
    set y2 [expr {$top eq "" ? [lindex $ys end] + 0.15 : $top}]
    cmfb_paint m2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc draw_cmfb {x0 y0} {
    global cmfb_origin cmfb_area cmfb_cursor cmfb_track cmfb_span cmfb_device cmfb_nwell
    array unset cmfb_track
    array unset cmfb_span
    array unset cmfb_device
    set cmfb_origin [list $x0 $y0]
    set cmfb_area {14.4 184.4}
    set cmfb_cursor 0.5
    set width 198.0

    # HIGH CLAMP SINK
    cmfb_band 1 ptap {vh}
    set y [cmfb_row 1]
    cmfb_mos MHB n 1 160 4.66 $y
    cmfb_sd MHB L vh 1
    cmfb_sd MHB R vss 1

    # FOLLOWER AND TAIL A
    cmfb_band 2 ptap {ls ta nb vdd}
    cmfb_gate MHB nb 2
    set y [cmfb_row 1]
    cmfb_mos MLF n 0.5 100 0 $y
    cmfb_mos MTA n 1 40 101.68 $y
    cmfb_sd MLF L ls 2
    cmfb_sd MLF R vdd 2
    cmfb_sd MTA L ta 2
    cmfb_sd MTA R vss 2

    # DIFFERENCE PAIRS
    # MA1 and MA2 sit on one diagonal, MB1 and MB2 on the other.
    cmfb_band 3 ptap {x ta tb y vcm nb}
    cmfb_gate MLF vcm 3
    cmfb_gate MTA nb 3
    set y [cmfb_row 2]
    cmfb_mos MA1 n 2 80 3.8 $y
    cmfb_mos MB2 n 2 80 85.48 $y
    cmfb_sd MA1 L x 3
    cmfb_sd MA1 R ta 3
    cmfb_sd MB2 L tb 3
    cmfb_sd MB2 R y 3

    cmfb_band 4 ptap {x ta tb y senp vcm}
    cmfb_gate MA1 senp 4
    cmfb_gate MB2 vcm 4
    set y [cmfb_row 2]
    cmfb_mos MB1 n 2 80 3.8 $y
    cmfb_mos MA2 n 2 80 85.48 $y
    cmfb_sd MB1 L x 4
    cmfb_sd MB1 R tb 4
    cmfb_sd MA2 L ta 4
    cmfb_sd MA2 R y 4

    # TAIL B AND LOW REFERENCE SINK
    cmfb_band 5 ptap {ls tb z senn vcm}
    cmfb_gate MB1 senn 5
    cmfb_gate MA2 vcm 5
    set y [cmfb_row 1]
    cmfb_mos MLS n 1 80 0 $y
    cmfb_mos MTB n 1 40 81.68 $y
    cmfb_mos MNZ n 0.5 40 123.36 $y
    cmfb_sd MLS L ls 5
    cmfb_sd MLS R vss 5
    cmfb_sd MTB L tb 5
    cmfb_sd MTB R vss 5
    cmfb_sd MNZ L z 5
    cmfb_sd MNZ R vss 5

    # SINK COPIES
    # MNZP and MNZN alternate over two rows of four fingers.
    cmfb_band 6 ptap {cp cn nb z}
    # Off centre to clear the drains of the row above.
    cmfb_gate MLS nb 6 20
    cmfb_gate MTB nb 6
    cmfb_gate MNZ z 6
    set y [cmfb_row 0.5]
    foreach {name net x} {MNZP_1 cp 0 MNZN_1 cn 41.68 MNZP_2 cp 83.36 MNZN_2 cn 125.04} {
        cmfb_mos $name n 0.5 40 $x $y
        cmfb_sd $name L $net 6
        cmfb_sd $name R vss 6
    }

    cmfb_band 7 ptap {cp cn z}
    foreach name {MNZP_1 MNZN_1 MNZP_2 MNZN_2} {
        cmfb_gate $name z 7
    }
    set y [cmfb_row 0.5]
    foreach {name net x} {MNZN_3 cn 0 MNZP_3 cp 41.68 MNZN_4 cn 83.36 MNZP_4 cp 125.04} {
        cmfb_mos $name n 0.5 40 $x $y
        cmfb_sd $name L $net 7
        cmfb_sd $name R vss 7
    }

    # NMOS CLAMPS AND BIAS
    cmfb_band 8 ptap {hdp ldp senp lm ls z nb vl pbias ldn senn hdn}
    foreach name {MNZN_3 MNZP_3 MNZN_4 MNZP_4} {
        cmfb_gate $name z 8
    }
    set y [cmfb_row 4]
    cmfb_mos MHLP2 n 1 10 36.0 $y
    cmfb_mos MHLP1 n 1 10 48.18 $y
    cmfb_mos MLCP n 4 2 60.36 $y
    cmfb_mos MLR n 4 2 64.54 $y
    cmfb_mos MOZ n 1 1 68.72 $y
    cmfb_mos MOIB n 1 1 71.9 $y
    cmfb_mos MOVL n 1 1 75.08 $y
    cmfb_mos MNB n 1 10 78.26 $y
    cmfb_mos MNP n 1 20 90.44 $y
    cmfb_mos MLC n 4 2 112.62 $y
    cmfb_mos MLCN n 4 2 116.8 $y
    cmfb_mos MHLN1 n 1 10 120.98 $y
    cmfb_mos MHLN2 n 1 10 133.16 $y
    cmfb_mos MOHDP n 1 1 8.0 $y
    cmfb_mos MOHDN n 1 1 150.0 $y
    foreach {name left right} {
        MHLP2 vss hdp  MHLP1 hdp vss  MLCP ldp senp  MLR lm ls
        MOZ z vss  MOIB nb vss  MOVL vl vss  MNB nb vss  MNP pbias vss
        MLC vl lm  MLCN senn ldn  MHLN1 vss hdn  MHLN2 hdn vss
        MOHDP vss hdp  MOHDN vss hdn
    } {
        cmfb_sd $name L $left 8
        cmfb_sd $name R $right 8
    }

    # PMOS CLAMPS AND BIAS
    # vl stays off the enb track, which runs the whole band to reach MOHDN.
    cmfb_band 9 ntop {ldp hdp senp x y pbias senn hdn ldn vl nb lm enb}
    foreach {name net} {
        MHLP2 nb  MHLP1 nb  MLCP vl  MLR lm  MOZ enb  MOIB enb  MOVL enb
        MNB nb  MNP nb  MLC vl  MLCN vl  MHLN1 nb  MHLN2 nb  MOHDP enb  MOHDN enb
    } {
        cmfb_gate $name $net 9
    }
    set y [cmfb_row 8]
    cmfb_mos MLLP2 p 2 10 40.6 $y
    cmfb_mos MLLP1 p 2 10 52.78 $y
    cmfb_mos MHCP p 8 2 64.96 $y
    cmfb_mos MHR p 8 2 69.14 $y
    cmfb_mos MOX p 1 1 73.32 $y
    cmfb_mos MOY p 1 1 76.5 $y
    cmfb_mos MOVH p 1 1 79.68 $y
    cmfb_mos MOPB p 1 1 82.86 $y
    cmfb_mos MPB p 2 20 86.04 $y
    cmfb_mos MHC p 8 2 108.22 $y
    cmfb_mos MHCN p 8 2 112.4 $y
    cmfb_mos MLLN1 p 2 10 116.58 $y
    cmfb_mos MLLN2 p 2 10 128.76 $y
    cmfb_mos MOLDP p 1 1 12.0 $y
    cmfb_mos MOLDN p 1 1 154.0 $y
    foreach {name left right} {
        MLLP2 vdd ldp  MLLP1 ldp vdd  MHCP hdp senp  MOX x vdd  MOY y vdd
        MOPB pbias vdd  MPB pbias vdd  MHCN senn hdn  MLLN1 vdd ldn  MLLN2 ldn vdd
        MOLDP vdd ldp  MOLDN vdd ldn
    } {
        cmfb_sd $name L $left 9
        cmfb_sd $name R $right 9
    }
    cmfb_sd MOVH R vdd 9

    # HIGH REFERENCE FOLLOWER
    cmfb_band 10 ntap {pbias vh hm en hs vss}
    foreach {name net} {
        MLLP2 pbias  MLLP1 pbias  MHCP vh  MHR hm  MOX en  MOY en  MOVH en
        MOPB en  MPB pbias  MHC vh  MHCN vh  MLLN1 pbias  MLLN2 pbias  MOLDP en  MOLDN en
    } {
        cmfb_gate $name $net 10
    }
    # The replica stack and MOVH reach up, since band 9 is full.
    cmfb_sd MHR L hm 10
    cmfb_sd MHR R hs 10
    cmfb_sd MHC L vh 10
    cmfb_sd MHC R hm 10
    cmfb_sd MOVH L vh 10
    set y [cmfb_row 2]
    cmfb_mos MHF p 2 160 4.66 $y
    cmfb_sd MHF L hs 10
    cmfb_sd MHF R vss 10

    # LOW CLAMP SOURCE
    cmfb_band 11 ntap {vcm vl}
    cmfb_gate MHF vcm 11
    set y [cmfb_row 2]
    cmfb_mos MLB p 2 160 4.66 $y
    cmfb_sd MLB L vl 11
    cmfb_sd MLB R vdd 11

    # HIGH REFERENCE SOURCE AND SOURCE COPIES
    cmfb_band 12 ntap {pbias hs cn cp}
    cmfb_gate MLB pbias 12
    set y [cmfb_row 2]
    cmfb_mos MHS p 2 80 0 $y
    cmfb_sd MHS L hs 12
    cmfb_sd MHS R vdd 12
    foreach {name left right x} {MPXN_3 cn vdd 81.68 MPXP_3 cp vdd 103.36 MPXP_4 vdd cp 125.04 MPXN_4 vdd cn 146.72} {
        cmfb_mos $name p 0.5 20 $x $y
        cmfb_sd $name L $left 12
        cmfb_sd $name R $right 12
    }

    # SOURCE MIRRORS
    # MPX sits between the copy fingers, MPXP outermost.
    cmfb_band 13 ntap {pbias x cp cn y z}
    cmfb_gate MHS pbias 13
    foreach name {MPXN_3 MPXP_3 MPXP_4 MPXN_4} {
        cmfb_gate $name x 13
    }
    set y [cmfb_row 0.5]
    foreach {name left right x} {
        MPXP_1 cp vdd 8  MPXN_1 cn vdd 29.68  MPX x vdd 51.36  MPXN_2 vdd cn 73.04
        MPXP_2 vdd cp 94.72  MPY y vdd 116.4  MPYZ z vdd 138.08
    } {
        cmfb_mos $name p 0.5 20 $x $y
        cmfb_sd $name L $left 13
        cmfb_sd $name R $right 13
    }
    set nwell_top [expr {$y + 1.5}]

    cmfb_band 14 none {x y}
    foreach {name net} {MPXP_1 x MPXN_1 x MPX x MPXN_2 x MPXP_2 x MPY y MPYZ y} {
        cmfb_gate $name $net 14
    }
    set height [expr {$cmfb_cursor + 0.3}]

    # LOCAL JUMPERS BESIDE THE CLAMP ROWS
    foreach {net x} {ldp 42.4 hdp 43.4 lm 44.4 ldn 154.4 hdn 155.4} {
        cmfb_trunk $net $x 0.3
    }

    # TRUNKS
    # The sense and common-mode trunks run to the bottom edge as well, so
    # that their ports can be reached from below.
    set stubs {}
    foreach {net x trunk_width port} {
        vss 1.25 2.0 vss  ls 12.6 0.3 {}  ta 11.0 0.3 {}  tb 11.8 0.3 {}  vh 13.4 0.3 {}
        nb 3.5 0.5 ibias  enb 5.5 0.5 enb  en 7.5 0.5 en
        vcm 8.6 0.3 {}  senp 9.4 0.3 {}  senn 10.2 0.3 {}
        z 185.2 0.3 {}  x 186.0 0.3 {}  y 186.8 0.3 {}  vl 187.6 0.3 {}  hs 188.4 0.3 {}
        cn 190.0 0.5 bufn  cp 192.0 0.5 bufp  pbias 194.0 0.5 pbias  vdd 196.5 2.0 vdd
    } {
        if {$net in {senp senn vcm}} {
            cmfb_trunk $net $x $trunk_width {} 0
            cmfb_label $net m2 $x 0.4
        } elseif {$port eq ""} {
            cmfb_trunk $net $x $trunk_width
        } else {
            cmfb_trunk $net $x $trunk_width $height
            lappend stubs [list $port [ota_snap [expr {$x0 + $x}]] [ota_snap [expr {$y0 + $height}]] $trunk_width]
        }
    }

    # TRACKS
    # cp and cn run over the same span in every band, so that bufp and bufn carry equal wiring
    foreach key [array names cmfb_span *,cp] {
        set band [lindex [split $key ,] 0]
        if {[info exists cmfb_span($band,cn)]} {
            lassign $cmfb_span($key) low high
            lassign $cmfb_span($band,cn) other_low other_high
            set cmfb_span($key) [list [expr {min($low, $other_low)}] [expr {max($high, $other_high)}]]
            set cmfb_span($band,cn) $cmfb_span($key)
        }
    }
    foreach key [array names cmfb_span] {
        lassign [split $key ,] band net
        lassign $cmfb_span($key) low high
        set y $cmfb_track($key)
        cmfb_paint m1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    }

    # N-WELL OVER THE PMOS ROWS
    lassign $cmfb_area left right
    cmfb_paint nwell [expr {$left - 0.5}] $cmfb_nwell [expr {$right + 0.5}] $nwell_top

    select clear
    box values [ota_um $x0] [ota_um $y0] [ota_um $x0] [ota_um $y0]
    set bbox [list [ota_snap $x0] [ota_snap $y0] [ota_snap [expr {$x0 + $width}]] [ota_snap [expr {$y0 + $height}]]]
    return [dict create bbox $bbox stubs $stubs]
}

# TOP CELL
# Regions: buffers above a Metal3 channel, the CMFB and the array below it. Every region brings
# its channel nets to the channel edge as Metal2 stubs, and the channel joins them on Metal3.

proc ota_rect {layer x1 y1 x2 y2} {
    box [ota_um [expr {min($x1, $x2)}]] [ota_um [expr {min($y1, $y2)}]] \
        [ota_um [expr {max($x1, $x2)}]] [ota_um [expr {max($y1, $y2)}]]
    paint $layer
}

drc off
crashbackups stop
cellname create cenota_ota
load cenota_ota
units microns

set channel_height 14.8
set cmfb [draw_cmfb 0 [expr {-87.72}]]
set array [draw_array 204.0 [expr {-72.1}]]
# buffers centred over the lower regions
set buffers [draw_buffers -1.295 $channel_height]

# CHANNEL TRACKS
# 1.2 um pitch. bufp and bufn lie between the two supplies, so that each has
# one wide neighbour at the same spacing and their loads stay matched.
set tracks {vss 2.0 3.0 bufp 4.5 0.6 bufn 5.7 0.6 vdd 8.0 3.0 pbias 10.3 0.6 ibias 11.5 0.6 en 12.7 0.6 enb 13.9 0.6}
set stubs [concat [dict get $cmfb stubs] [dict get $array stubs] [dict get $buffers stubs]]

set left 1e9
set right -1e9
foreach stub $stubs {
    lassign $stub net x y width
    set left [expr {min($left, $x - 2.0)}]
    set right [expr {max($right, $x + 2.0)}]
}

foreach {net y width} $tracks {
    set half [expr {$width / 2.0}]
    ota_rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

foreach stub $stubs {
    lassign $stub net x y width
    set ytrack [lindex $tracks [expr {[lsearch -exact $tracks $net] + 1}]]
    set twidth [lindex $tracks [expr {[lsearch -exact $tracks $net] + 2}]]
    set half [expr {$width / 2.0}]
    set thalf [expr {$twidth / 2.0}]
    if {$y > $ytrack} {
        ota_rect m2 [expr {$x - $half}] [expr {$ytrack - $thalf}] [expr {$x + $half}] $y
    } else {
        ota_rect m2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ytrack + $thalf}]
    }
    ota_rect via2 [expr {$x - $half}] [expr {$ytrack - $thalf}] [expr {$x + $half}] [expr {$ytrack + $thalf}]
}

# PORTS ON THE CHANNEL
foreach net {vdd vss ibias en enb} {
    set ytrack [lindex $tracks [expr {[lsearch -exact $tracks $net] + 1}]]
    box [ota_um [expr {$left + 1.0}]] [ota_um $ytrack] [ota_um [expr {$left + 1.0}]] [ota_um $ytrack]
    ota_port $net m3
}

select top cell
gds write cenota_ota.gds
quit -noprompt
