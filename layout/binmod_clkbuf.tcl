# Draws binmod_clkbuf from its netlist in Magic; run by make layout

set netlist build/binmod_clkbuf.spice
set gdsout build/binmod_clkbuf.gds
random seed 1

source layout/common.tcl

set subckts [read_subckts $netlist]
set devices [leaf_devices $subckts binmod_clkbuf]

# Channel tracks from the bottom up. Nets whose spans lie apart share a
# track. The east ports (DONE, CKE, CKL) take every other track of the lowest
# five because their edge pads are wider than the pitch.
set tracks {
    CLK 0 DONE 0
    clkb 1
    dly 2 CKE 2
    clkd 3 armed_pullup 3
    CKL 4
    dlyb 5 disarmed 5
    ckeb 6 disarmed_pullup 6
    nand_mid 7
    nand_low 8
    armed 9
}
# upper gate line, 0.55 um over the top track
set upper_gates [snap [expr {[track_at $tracks armed] + 0.55}]]

# rows
# Signal flow runs west to east: the input stage, the delay line, the clkd
# and CKL buffers, the NAND3 and CKE driver, and the arming latch at the DONE
# end. The long PMOS M7 stands over its MOS capacitor M9.
set upper {}
set cursor 0.0
foreach name {M1 M7 M10 M3 M5 M12 M13 M18 M16 M21 M20 M25 M24} {
    lappend upper [place_device $devices $name upper 0 cursor]
}
set lower {}
set cursor 0.0
# The MOS capacitor M9 is wide enough to take its gate via under its finger.
foreach name {M2 M9 M8 M11 M4 M6 M14 M15 M19 M17 M22 M23 M27 M26} {
    set via [expr {$name eq "M9" ? "middle" : "beside"}]
    lappend lower [place_device $devices $name lower 0 cursor $via]
}
check_placed $devices [concat $upper $lower]

# both rows start at x = 0
lassign [slots_extent $upper diff] x0 - - -
set upper [move_row $upper [expr {-$x0}] $upper_gates]
lassign [slots_extent $lower diff] x0 - - -
set lower [move_row $lower [expr {-$x0}] 0.0]

# Both ends have ports, so both need room for a pad.
lassign [slots_extent [concat $upper $lower] diff] x0 - x1 -
set left [snap [expr {$x0 - 1.5}]]
set right [snap [expr {$x1 + 1.5}]]

load binmod_clkbuf
foreach slot [concat $upper $lower] { draw_device $slot }

# taps, well and rails
# The taps are set 21.36 um apart, bottom of the substrate tap to top of the
# n-well tap, as in the core, so the VDD and VSS rails line up with its own.
lassign [row_taps binmod_clkbuf $upper $lower $left $right 21.36] ptap_y0 ptap_y1 ntap_y0 ceiling

# device wiring
set reach [dict create]
foreach slot $upper { wire_device $slot VDD [expr {$ntap_y0 + 0.5}] $tracks reach }
foreach slot $lower { wire_device $slot VSS [expr {$ptap_y1 - 0.5}] $tracks reach }

# tracks
dict for {net xs} $reach {
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net eq "CLK"} { set low $left }
    if {$net in {DONE CKE CKL}} { set high $right }
    draw_track $tracks $net $low $high
}

# pads
set pads [dict create]
dict set pads CLK [edge_pad $tracks CLK $left [expr {$left + 0.5}]]
foreach net {CKE CKL DONE} {
    dict set pads $net [edge_pad $tracks $net [expr {$right - 0.5}] $right]
}
dict set pads VDD [list m1 $left $ntap_y0 $right $ceiling]
dict set pads VSS [list m1 $left $ptap_y0 $right $ptap_y1]
label_ports binmod_clkbuf [dict get $subckts binmod_clkbuf ports] $pads [llength [lsort -unique [dict values $tracks]]]

finish $gdsout
quit -noprompt
