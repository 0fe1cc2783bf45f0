# Draws binmod_dac from its netlist in Magic; run by make layout

set netlist build/binmod_dac.spice
set gdsout build/binmod_dac.gds
random seed 1

source layout/common.tcl

set subckts [read_subckts $netlist]
set devices [leaf_devices $subckts binmod_dac]

# Channel tracks from the bottom up. Each output and each pre-driver net
# shares its track with its twin, so both have the same wire. Q and QB sit a
# track apart because their edge pads are wider than the pitch.
set tracks {DACP 0 DACN 0 QB 1 predp 2 predn 2 Q 3}
# upper gate line, 0.55 um over the top track
set upper_gates [snap [expr {[track_at $tracks Q] + 0.55}]]

# rows
# The P side (M1 to M4) stands left of x = 0 and the N side (M5 to M8) is its
# mirror image, drivers outside and pre-drivers next to the axis.
set upper {}
set cursor 0.0
foreach {name mirrored} {M3 0 M1 0 M5 1 M7 1} {
    lappend upper [place_device $devices $name upper $mirrored cursor]
}
set lower {}
set cursor 0.0
foreach {name mirrored} {M4 0 M2 0 M6 1 M8 1} {
    lappend lower [place_device $devices $name lower $mirrored cursor]
}
check_placed $devices [concat $upper $lower]

# both rows centred on x = 0
lassign [slots_extent $upper diff] x0 - x1 -
set upper [move_row $upper [expr {-($x0 + $x1) / 2.0}] $upper_gates]
lassign [slots_extent $lower diff] x0 - x1 -
set lower [move_row $lower [expr {-($x0 + $x1) / 2.0}] 0.0]

# Q and QB enter from the west, which needs room for their pads.
lassign [slots_extent [concat $upper $lower] diff] x0 - x1 -
set left [snap [expr {$x0 - 1.5}]]
set right [snap [expr {$x1 + 1.2}]]

load binmod_dac
foreach slot [concat $upper $lower] { draw_device $slot }

# taps, well and rails
# Every PMOS, the pre-drivers too, sits in one n-well whose tap is VREF.
lassign [row_taps binmod_dac $upper $lower $left $right] ptap_y0 ptap_y1 ntap_y0 ceiling

# device wiring
set reach [dict create]
foreach slot $upper { wire_device $slot VREF [expr {$ntap_y0 + 0.5}] $tracks reach }
foreach slot $lower { wire_device $slot VSS [expr {$ptap_y1 - 0.5}] $tracks reach }

# tracks
dict for {net xs} $reach {
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in {Q QB}} { set low $left }
    draw_track $tracks $net $low $high
}

# pads
set pads [dict create]
foreach net {Q QB} {
    dict set pads $net [edge_pad $tracks $net $left [expr {$left + 0.5}]]
}

# DACP and DACN rise on Metal2 from the middle drain of their driver PMOS (M3
# and M7) to a 0.6 um pad on the north edge. Nothing else uses Metal2 above
# those columns.
foreach {net slot} [list DACP [lindex $upper 0] DACN [lindex $upper end]] {
    lassign [dict get $slot cell contacts] cx0 cy0 cx1 cy1
    set x [slot_x $slot [expr {($cx0 + $cx1) / 2.0}]]
    set cy [slot_y $slot [expr {($cy0 + $cy1) / 2.0}]]
    rect m2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] $ceiling
    rect m2 [expr {$x - 0.3}] [expr {$ntap_y0 - 0.2}] [expr {$x + 0.3}] $ceiling
    dict set pads $net [list m2 [snap [expr {$x - 0.3}]] [snap [expr {$ntap_y0 - 0.2}]] [snap [expr {$x + 0.3}]] $ceiling]
}
dict set pads VREF [list m1 $left $ntap_y0 $right $ceiling]
dict set pads VSS [list m1 $left $ptap_y0 $right $ptap_y1]
label_ports binmod_dac [dict get $subckts binmod_dac ports] $pads [llength [lsort -unique [dict values $tracks]]]

finish $gdsout
quit -noprompt
