# Draws binmod_inmux from its netlist in Magic; run by make layout

set netlist build/binmod_inmux.spice
set gdsout build/binmod_inmux.gds
random seed 1

source layout/common.tcl

set subckts [read_subckts $netlist]
set devices [leaf_devices $subckts binmod_inmux]

# The matrix is three two-row strips stacked in one column, each drawn in a
# cell of its own because the track positions of common.tcl start at y = 0.
# From the bottom: the decoder, the gates of channels 2 and 3 upside down
# (sharing the decoder's n-well tap), and the gates of channels 0 and 1
# (sharing the substrate tap of the strip below).
set left 0.0
set right 104.2

# tracks

# The decoder's nets local to one NAND3 and its inverter share four tracks
# with the other seven groups, and the six select nets run the whole strip.
set groups {0s 0x 1s 1x 2s 2x 3s 3x}
set decoder_tracks {SEL0 4 sel0_b 5 SEL1 6 sel1_b 7 CHOP 8 chop_b 9}
foreach group $groups {
    dict set decoder_tracks en${group}_m2 0
    dict set decoder_tracks en${group}_m1 1
    dict set decoder_tracks en$group 2
    dict set decoder_tracks en${group}_b 3
}

# Gate strips: the NMOS enables near the NMOS row, the PMOS enables near the
# PMOS row, and the channel pins on every other track, because their edge
# pads are wider than the pitch. The upside-down strip takes its pins in the
# reverse order, so the east edge reads VIN0P to VIN3N from the top down.
set gate_tracks [dict create]
dict set gate_tracks 01 {
    en0s 0 en0x 1 en1s 2 en1x 3
    VIN1N 4 INN 5 VIN1P 6 INP 7 VIN0N 8 en0s_b 9 VIN0P 10 en0x_b 11 en1s_b 12 en1x_b 13
}
dict set gate_tracks 23 {
    en2s 0 en2x 1 en3s 2 en3x 3
    VIN2P 4 INN 5 VIN2N 6 INP 7 VIN3P 8 en2s_b 9 VIN3N 10 en2x_b 11 en3s_b 12 en3x_b 13
}

# upper gate line, 0.55 um over the top track
proc upper_gate_line {tracks} {
    return [snap [expr {0.85 + [tcl::mathfunc::max {*}[dict values $tracks]] * 0.51 + 0.55}]]
}

# gate rows

# A channel is four gates: VINkP to INP and to INN, then VINkN to INP and to
# INN, the VINkN half the mirror image of the VINkP half. The straight gates
# stand outside and the crossed ones inside, so both phases see the same
# wiring, and each PMOS row repeats the order of its NMOS row.
proc gate_row {devices channels row start} {
    set slots {}
    set cursor 0.0
    set offset [expr {$row eq "upper" ? 2 : 1}]
    foreach channel $channels {
        set base [expr {8 * $channel + $offset}]
        foreach {step mirrored} {0 0 2 0 4 1 6 1} {
            lappend slots [place_device $devices M[expr {$base + $step}] $row $mirrored cursor]
        }
    }
    lassign [slots_extent $slots diff] x0
    return [list $slots [expr {$start - $x0}]]
}

# The PMOS rows start 2.2 um in, which leaves the west margin to the supply
# straps. The NMOS of channels 0 and 1 stand at the west end and those of
# channels 2 and 3 at the east end, so the decoder's enables can climb past
# each NMOS row to the strip that needs them.
set strips [dict create]
foreach {name channels nmos_start} {01 {0 1} 2.205 23 {2 3} 47.505} {
    set gate_line [upper_gate_line [dict get $gate_tracks $name]]
    lassign [gate_row $devices $channels upper 2.205] upper dx
    set upper [move_row $upper $dx $gate_line]
    lassign [gate_row $devices $channels lower $nmos_start] lower dx
    set lower [move_row $lower $dx 0.0]
    dict set strips $name [dict create upper $upper lower $lower tracks [dict get $gate_tracks $name]]
}

# decoder rows

# Each group is the NAND3 of one enable and its inverter: the inverter NMOS,
# then the long stack from the output down to VSS, and above them the
# inverter PMOS and the three pull-ups. The groups of channels 2 and 3 stand
# west and those of channels 0 and 1 east, under the strips they drive, with
# the three input inverters between, so that every enable climbs past the
# NMOS row of the lower gate strip and lands on its track where no NMOS
# stands. The long NMOS take the gate via under their middle.
set group_start {2s 4.195 2x {} 3s {} 3x {} inputs {} 0s 56.4 0x {} 1s {} 1x {}}
set upper {}
set lower {}
set cursor 0.0
set riser_pins [dict create]
foreach {group start} $group_start {
    if {$start ne ""} { set cursor $start }
    set upper_cursor $cursor
    if {$group eq "inputs"} {
        foreach {p n} {M33 M34 M35 M36 M37 M38} {
            lappend upper [place_device $devices $p upper 0 upper_cursor]
            lappend lower [place_device $devices $n lower 0 cursor]
        }
        continue
    }
    set base [expr {39 + 8 * [lsearch $groups $group]}]
    foreach step {6 0 1 2} {
        lappend upper [place_device $devices M[expr {$base + $step}] upper 0 upper_cursor]
    }
    lappend lower [place_device $devices M[expr {$base + 7}] lower 0 cursor]
    foreach step {3 4 5} {
        lappend lower [place_device $devices M[expr {$base + $step}] lower 0 cursor middle]
    }
    dict set riser_pins en$group [lindex $lower end-3]
    dict set riser_pins en${group}_b [lindex $lower end-2]
}
set upper [move_row $upper 0.0 [upper_gate_line $decoder_tracks]]
set lower [move_row $lower 0.0 0.0]
dict set strips decoder [dict create upper $upper lower $lower tracks $decoder_tracks]

set all {}
dict for {name strip} $strips { lappend all {*}[dict get $strip upper] {*}[dict get $strip lower] }
check_placed $devices $all

# The x of a slot's first (drain) column
proc drain_x {slot} {
    lassign [dict get $slot cell contacts] cx0
    return [slot_x $slot [expr {$cx0 + 0.08}]]
}

# strips

# Draws one strip in its own cell and returns its taps and the reach of its
# nets. Extra reach stretches a track to a riser or a pin column.
proc draw_strip {cell strip extra} {
    global left right
    load $cell
    foreach slot [concat [dict get $strip upper] [dict get $strip lower]] { draw_device $slot }
    set taps [row_taps $cell [dict get $strip upper] [dict get $strip lower] $left $right]
    lassign $taps ptap_y0 ptap_y1 ntap_y0 ceiling
    set tracks [dict get $strip tracks]
    set reach [dict create]
    foreach slot [dict get $strip upper] { wire_device $slot VDD [expr {$ntap_y0 + 0.5}] $tracks reach }
    foreach slot [dict get $strip lower] { wire_device $slot VSS [expr {$ptap_y1 - 0.5}] $tracks reach }
    dict for {net xs} $extra { dict lappend reach $net {*}$xs }
    dict for {net xs} $reach {
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[string match VIN* $net]} { set high $right }
        # An inverter's output pins can sit one over the other, which leaves
        # a stub under the minimum area of Metal3.
        if {$high - $low < 0.5} { set high [expr {$low + 0.5}] }
        draw_track $tracks $net $low $high
    }
    return $taps
}

# Columns that leave the strips: the select inputs drop to the south edge at
# the decoder's west end, INP and INN climb from the lower gate strip to the
# north edge east of every NMOS, and each enable climbs on Metal5 from its
# driver's drain.
set select_x {SEL0 1.9 SEL1 2.6 CHOP 3.3}
set output_x {INP 102.0 INN 102.7}
set risers [dict create]
dict for {net slot} $riser_pins { dict set risers $net [snap [drain_x $slot]] }

set extra [dict create]
dict for {net x} $select_x { dict set extra $net $x }
set taps [dict create decoder [draw_strip binmod_inmux_decoder [dict get $strips decoder] $extra]]
foreach name {01 23} {
    set extra [dict create]
    dict for {net x} $output_x { dict set extra $net $x }
    dict for {net x} $risers {
        if {[dict exists $gate_tracks $name $net]} { dict set extra $net $x }
    }
    dict set taps $name [draw_strip binmod_inmux_gates$name [dict get $strips $name] $extra]
}

# assembly

# Places a strip so that sub-cell y maps to top-cell y as offset + y, or as
# offset - y upside down; x is kept.
proc place_strip {cell offset flipped} {
    load $cell
    lassign [cell_box] bx0 by0 bx1 by1
    load binmod_inmux
    set y [expr {$flipped ? $offset - $by1 : $offset + $by0}]
    box values ${bx0}um ${y}um ${bx0}um ${y}um
    getcell $cell {*}[expr {$flipped ? "v" : ""}]
}

lassign [dict get $taps decoder] ptap_y0 - ntap_y0
set decoder_y [expr {-$ptap_y0}]
set gates23_y [expr {$ntap_y0 + $decoder_y + [lindex [dict get $taps 23] 2] + 1.0}]
set gates01_y [expr {$gates23_y - [lindex [dict get $taps 23] 0] - 1.0 - [lindex [dict get $taps 01] 0]}]
place_strip binmod_inmux_decoder $decoder_y 0
place_strip binmod_inmux_gates23 $gates23_y 1
place_strip binmod_inmux_gates01 $gates01_y 0

proc decoder_track_y {net} {
    global decoder_tracks decoder_y
    return [expr {$decoder_y + [track_at $decoder_tracks $net]}]
}
proc gate_track_y {name net} {
    global gate_tracks gates23_y gates01_y
    set y [track_at [dict get $gate_tracks $name] $net]
    return [expr {$name eq "23" ? $gates23_y - $y : $gates01_y + $y}]
}
proc strip_of {net} {
    global gate_tracks
    if {[dict exists $gate_tracks 01 $net]} { return 01 }
    return 23
}

# Metal4 pad, via3 and via4 where a Metal5 riser meets a track
proc landing {x y} {
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# enables
# The riser starts on the driver's own Metal4 stub, which ends at its track.
dict for {net x} $risers {
    set y0 [decoder_track_y $net]
    set y1 [gate_track_y [strip_of $net] $net]
    rect via4 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
    rect m5 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
    landing $x $y1
}

# outputs
lassign [dict get $taps 01] - - - ceiling
set top [expr {$gates01_y + $ceiling}]
set pads [dict create]
dict for {net x} $output_x {
    set y [gate_track_y 23 $net]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
    via 3 $x $y 0.15 0.15
    via 3 $x [gate_track_y 01 $net] 0.15 0.15
    dict set pads $net [list m4 [snap [expr {$x - 0.15}]] [snap [expr {$top - 0.5}]] [snap [expr {$x + 0.15}]] [snap $top]]
}

# select inputs
dict for {net x} $select_x {
    set y [decoder_track_y $net]
    rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.15}]
    via 3 $x $y 0.15 0.15
    dict set pads $net [list m4 [snap [expr {$x - 0.15}]] 0.000 [snap [expr {$x + 0.15}]] 0.500]
}

# channel pins
foreach name {01 23} {
    dict for {net index} [dict get $gate_tracks $name] {
        if {![string match VIN* $net]} continue
        set y [gate_track_y $name $net]
        rect m3 [expr {$right - 0.5}] [expr {$y - 0.25}] $right [expr {$y + 0.25}]
        dict set pads $net [list m3 [snap [expr {$right - 0.5}]] [snap [expr {$y - 0.25}]] $right [snap [expr {$y + 0.25}]]]
    }
}

# supplies

# The VSS rail at the bottom and the one between the two gate strips are
# joined by a Metal2 strap at the west edge, and the VDD rail that the
# decoder shares with the lower gate strip and the top rail by another,
# outside it, so VDD can also be reached from the west.
lassign [dict get $taps 23] ptap23_y0 ptap23_y1 ntap23_y0 ceiling23
set vss_low [list 0.0 1.0]
set vss_mid [list [expr {$gates23_y - $ptap23_y1}] [expr {$gates23_y - $ptap23_y0}]]
set vdd_mid [list [expr {$gates23_y - $ceiling23}] [expr {$gates23_y - $ntap23_y0}]]
lassign [dict get $taps 01] - - ntap01_y0
set vdd_top [list [expr {$gates01_y + $ntap01_y0}] $top]
foreach {net x0 x1 low high} [list VSS 0.9 1.5 $vss_low $vss_mid VDD 0.0 0.6 $vdd_mid $vdd_top] {
    rect m2 $x0 [lindex $low 0] $x1 [lindex $high 1]
    foreach rail [list $low $high] {
        lassign $rail y0 y1
        rect m1 $x0 $y0 $x1 $y1
        rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$y1 - 0.2}]
    }
}
rect m1 $left 0.0 $right 1.0
rect m1 $left [lindex $vdd_top 0] $right $top
dict set pads VSS [list m1 $left 0.000 $right 1.000]
dict set pads VDD [list m1 $left [snap [lindex $vdd_top 0]] $right [snap $top]]

set track_count [expr {[llength [lsort -unique [dict values $decoder_tracks]]] + 2 * [llength [lsort -unique [dict values [dict get $gate_tracks 01]]]]}]
label_ports binmod_inmux [dict get $subckts binmod_inmux ports] $pads $track_count
finish $gdsout
quit -noprompt
