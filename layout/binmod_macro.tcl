# Assembles the binmod macro from its drawn leaves; run by make layout

set gdsout build/binmod_macro.gds
set lefout build/binmod_macro.lef

source layout/common.tcl

# leaves

# The filter is read as it stands, so that its GDS goes out unchanged with
# the pSD and EXTBlock over its strips, which Magic would otherwise redraw
# strip by strip. Every other leaf script draws its devices with the same
# random seed, so two leaves can bring different device cells of one name.
# Each of those leaves' cells gets the leaf's name as a prefix before the
# next leaf is read.
set leaves {binmod_lf binmod_clkbuf binmod_core binmod_dac binmod_inmux}
gds readonly true
gds read build/binmod_lf.gds
gds readonly false
foreach leaf [lrange $leaves 1 end] {
    set before [cellname list allcells]
    gds read build/$leaf.gds
    foreach cell [cellname list allcells] {
        if {$cell ni $before && $cell ne $leaf && $cell ne "(UNNAMED)"} {
            cellname rename $cell ${leaf}_$cell
        }
    }
}

# Each leaf's box and the box and layer of each port label, in its own
# coordinates
set shape [dict create]
foreach leaf $leaves {
    load $leaf
    dict set shape $leaf bbox [cell_box]
    select top cell
    select area labels
    foreach item [lindex [what -list] 1] {
        lassign $item text layer
        dict set shape $leaf pin $text layer $layer
    }
    foreach text [dict keys [dict get $shape $leaf pin]] {
        goto $text
        dict set shape $leaf pin $text box [box values]
    }
    select clear
}

load binmod_macro

set origin [dict create]
proc place {leaf x y} {
    global origin shape
    lassign [dict get $shape $leaf bbox] x0 y0
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $leaf
    dict set origin $leaf [list [expr {$x - $x0}] [expr {$y - $y0}]]
}

# a leaf's port label in macro coordinates, and its layer
proc pin {leaf name} {
    global origin shape
    lassign [dict get $origin $leaf] dx dy
    lassign [dict get $shape $leaf pin $name box] x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
proc pin_layer {leaf name} {
    global shape
    return [dict get $shape $leaf pin $name layer]
}
proc width_of {leaf} {
    global shape
    lassign [dict get $shape $leaf bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# A square via between two metals with 0.4 um pads, which meet the minimum
# area of every metal; stack climbs from one metal to another.
set metal {m1 m2 m3 m4 m5}
proc cut {level x y} {
    global metal
    rect [lindex $metal [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metal $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc stack {from to x y} {
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} {
        cut $level $x $y
    }
}
proc level_of {layer} {
    return [dict get {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5 m1 1 m2 2 m3 3 m4 4 m5 5} $layer]
}

# Cuts of one via level along a strap that both metals already cover,
# in blocks that Magic fills with arrays
proc via_row {level x0 y0 x1 y1} {
    for {set x [expr {$x0 + 0.5}]} {$x + 1.2 < $x1} {set x [expr {$x + 3.0}]} {
        rect via$level $x [expr {$y0 + 0.3}] [expr {$x + 1.2}] [expr {$y1 - 0.3}]
    }
}

# A wire of width w on one metal along a list of points, one straight run
# after another
proc wire {layer w args} {
    set half [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

# floorplan

# The filter fills the top. Below it one row, west to east: the clock
# buffer, the core, the DAC and the input matrix, with their substrate rails
# on one line and a VSS strap under them. The matrix is the tallest leaf of
# the row and sets the filter's height. The channels come in on the east
# edge, the clock on the west edge, and BS, VREF and the matrix's selects on
# the south edge.
set strap 2.0
set row_y $strap
set clock_gap 3.2
set q_gap 2.6
set east_margin 4.0
set inmux_margin 1.0
set run_gap 0.6

# Rails line up on the bottom of each leaf's VSS label
proc rail_base {leaf} {
    global shape
    lassign [dict get $shape $leaf pin VSS box] x0 y0
    lassign [dict get $shape $leaf bbox] bx0 by0
    return [expr {$y0 - $by0}]
}
# The core's centre lies midway between the filter's OUTP and OUTN, so that
# each input climbs straight from its tap, 1.2 um either side of the centre.
lassign [dict get $shape binmod_lf bbox] lx0 ly0 lx1 ly1
set macro_east [expr {$lx1 - $lx0 + $east_margin}]
set inmux_x [expr {$macro_east - $inmux_margin - [width_of binmod_inmux]}]
set inmux_y [expr {$row_y - [rail_base binmod_inmux]}]
lassign [dict get $shape binmod_inmux bbox] - iy0 - iy1
set inmux_top [expr {$inmux_y + $iy1 - $iy0}]
set run_y [list [expr {$inmux_top + $run_gap}] [expr {$inmux_top + $run_gap + 1.0}]]
set lf_y [expr {[lindex $run_y 1] + 0.9}]
place binmod_lf 0 $lf_y
lassign [pin binmod_lf OUTP] outp_x0
lassign [pin binmod_lf OUTN] - - outn_x1
lassign [dict get $shape binmod_core bbox] core_x0
set core_x [expr {($outp_x0 + $outn_x1) / 2.0 + $core_x0}]
set clkbuf_x [expr {$core_x - $clock_gap - [width_of binmod_clkbuf]}]
place binmod_clkbuf $clkbuf_x [expr {$row_y - [rail_base binmod_clkbuf]}]
place binmod_core $core_x [expr {$row_y - [rail_base binmod_core]}]
set dac_x [expr {$core_x + [width_of binmod_core] + $q_gap}]
place binmod_dac $dac_x [expr {$row_y - [rail_base binmod_dac]}]
place binmod_inmux $inmux_x $inmux_y

# the middle of a leaf's port label in macro coordinates
proc middle_y {leaf name} {
    lassign [pin $leaf $name] x0 y0 x1 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# core coordinates to macro coordinates
lassign [dict get $origin binmod_core] core_dx core_dy
proc core {x y} {
    global core_dx core_dy
    return [list [expr {$x + $core_dx}] [expr {$y + $core_dy}]]
}

# clock buffer to core

# CKE, CKL and DONE leave the clock buffer on Metal3, climb to Metal4 in the
# gap, and run east over the core's upper row to a tap on each one's track,
# where the core has no Metal4 above y = 11.64. The track that runs farthest
# east lies highest, so no two of them cross.
set gap_x [expr {$clkbuf_x + [width_of binmod_clkbuf]}]
set taps {DONE {0.7 -40.0 13.5} CKE {1.5 -50.0 12.9} CKL {2.3 -57.6 12.3}}
dict for {net tap} $taps {
    lassign $tap column tap_x track_y
    set core_y [middle_y binmod_core $net]
    lassign [pin binmod_clkbuf $net] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    set x [expr {$gap_x + $column}]
    wire m3 0.5 $x0 $y $x $y
    cut 3 $x $y
    lassign [core $tap_x $track_y] east high
    set low $core_y
    wire m4 0.3 $x $y $x $high $east $high $east $low
    via 3 $east $low 0.15 0.15
}

# core to DAC, and BS

# Q and QB leave the core's east end on their own tracks, drop on Metal4 in
# the gap and enter the DAC on Metal3. Q's column goes on down to the BS pin
# on the south edge.
set core_east [expr {$dac_x - $q_gap}]
set q_x [expr {$core_east + 0.8}]
set qb_x [expr {$core_east + 1.7}]
foreach {net column} [list Q $q_x QB $qb_x] {
    lassign [pin binmod_core $net] - - x
    set y [middle_y binmod_core $net]
    wire m3 0.3 $x $y $column $y
    cut 3 $column $y
    lassign [pin binmod_dac $net] x0 y0 x1 y1
    set pin_y [expr {($y0 + $y1) / 2.0}]
    set bottom [expr {$net eq "Q" ? 0.2 : $pin_y}]
    wire m4 0.4 $column $y $column $bottom
    cut 3 $column $pin_y
    wire m3 0.5 $column $pin_y $x1 $pin_y
}
rect m4 [expr {$q_x - 0.2}] 0 [expr {$q_x + 0.2}] 0.6
label BS s m4

# filter output to the core's inputs

# OUTP and OUTN climb on Metal5 from a tap on each input track, 1.2 um
# either side of the core's centre, straight up to the filter. VSS lines on
# Metal5 run beside them, and a VSS plate on Metal4 lies under them from
# above the core's own Metal4 to just under the filter, so CKE, DONE and the
# other tracks of the upper row see ground instead of x2. Two fingers of the
# plate reach the filter's VSS rail.
set center [expr {$core_x - $core_x0}]
set lf_bottom [lindex [pin binmod_lf VSS] 1]
set land_y [expr {$lf_bottom - 0.7}]
set plate_top [expr {$lf_bottom - 1.4}]
lassign [core 0 5.9] - plate_bottom
foreach {net port side} {OUTP INP -1 OUTN INN 1} {
    set x [expr {$center + 1.2 * $side}]
    set y [middle_y binmod_core $port]
    via 3 $x $y 0.15 0.15
    rect m4 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire m5 0.4 $x $y $x $land_y
    cut 4 $x $land_y
    lassign [pin binmod_lf $net] x0 y0 x1 y1
    wire m4 0.4 $x $land_y $x $y1
}
foreach offset {-2.4 0 2.4} {
    set x [expr {$center + $offset}]
    wire m5 0.4 $x $plate_bottom $x $plate_top
    for {set y [expr {$plate_bottom + 1.0}]} {$y < $plate_top - 0.5} {set y [expr {$y + 4.0}]} {
        cut 4 $x $y
    }
}
rect m4 [expr {$center - 2.9}] $plate_bottom [expr {$center + 2.9}] $plate_top
foreach side {-1 1} {
    set x [expr {$center + 2.6 * $side}]
    wire m4 0.6 $x $plate_top $x [expr {$lf_bottom + 0.5}]
    stack 1 4 $x [expr {$lf_bottom + 0.5}]
}

# DAC to filter

# DACP and DACN climb out of the DAC on Metal4, run east on Metal3 along the
# filter's lower edge, above the input matrix, and rise into the filter on
# Metal4. The two runs differ by about 3 um in about 100 um.
foreach net {DACP DACN} run_y $run_y {
    lassign [pin binmod_dac $net] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    stack 2 4 $x [expr {$y1 - 0.2}]
    wire m4 0.4 $x [expr {$y1 - 0.2}] $x $run_y
    cut 3 $x $run_y
    lassign [pin binmod_lf $net] lx0 ly0 lx1 ly1
    set lx [expr {($lx0 + $lx1) / 2.0}]
    wire m3 0.4 $x $run_y $lx $run_y
    cut 3 $lx $run_y
    wire m4 0.4 $lx $run_y $lx $ly1
}

# supplies

# VSS runs under the row on Metal1 and Metal2 and reaches up into each
# leaf's substrate rail, and up the west edge to the filter's rail. VDD runs
# above the clock buffer and the core, where Metal1 reaches down into both
# n-well taps (not across the core's upper corners, which are substrate
# taps). VREF leaves the DAC's rail on Metal3 for its pin on the south edge.
set row_east [expr {$dac_x + [width_of binmod_dac]}]
rect m1 0 0 $macro_east [expr {$row_y + 0.5}]
rect m2 0 0 $macro_east $strap
via_row 1 0 0 $macro_east $strap
set west 3.0
rect m1 0 0 $west [expr {$lf_bottom + 1.0}]
rect m2 0 0 $west [expr {$lf_bottom + 1.0}]
for {set y [expr {$strap + 0.5}]} {$y < $lf_bottom - 1.5} {set y [expr {$y + 3.0}]} {
    rect via1 0.9 $y 2.1 [expr {$y + 1.2}]
}

lassign [pin binmod_clkbuf VDD] x0 vdd_y0 x1 vdd_y1
lassign [pin binmod_core VDD] core_vdd_x0 core_vdd_y0 core_vdd_x1 core_vdd_y1
set vdd_y [expr {max($vdd_y1, $core_vdd_y1) + 0.6}]
set vdd_w 2.0
set vdd_x [expr {$west + 0.5}]
rect m1 $vdd_x $vdd_y $core_east [expr {$vdd_y + $vdd_w}]
rect m2 $vdd_x $vdd_y $core_east [expr {$vdd_y + $vdd_w}]
via_row 1 $vdd_x $vdd_y $core_east [expr {$vdd_y + $vdd_w}]
rect m1 $x0 $vdd_y0 $x1 $vdd_y
rect m1 $core_vdd_x0 $core_vdd_y0 $core_vdd_x1 $vdd_y

lassign [pin binmod_dac VREF] vref_x0 vref_y0 vref_x1 vref_y1
set vref_x [expr {$vref_x1 + 1.0}]
rect m1 $vref_x1 $vref_y0 [expr {$vref_x + 0.5}] $vref_y1
rect m2 [expr {$vref_x - 0.5}] $vref_y0 [expr {$vref_x + 0.5}] $vref_y1
rect m3 [expr {$vref_x - 0.5}] 0 [expr {$vref_x + 0.5}] $vref_y1
rect via1 [expr {$vref_x - 0.3}] [expr {$vref_y0 + 0.2}] [expr {$vref_x + 0.3}] [expr {$vref_y1 - 0.2}]
rect via2 [expr {$vref_x - 0.3}] [expr {$vref_y0 + 0.2}] [expr {$vref_x + 0.3}] [expr {$vref_y1 - 0.2}]

# The matrix takes VDD from the bar on its Metal2 strap at its west edge,
# and VSS from the row's rail.
lassign [pin binmod_inmux VDD] inmux_x0
rect m2 $core_east $vdd_y [expr {$inmux_x0 + 0.4}] [expr {$vdd_y + $vdd_w}]

# input matrix to filter and pins

# INP and INN leave the matrix's north edge on Metal4, east of the filter,
# climb to the filter's input pads and turn west into them.
foreach net {INP INN} {
    lassign [pin binmod_inmux $net] x0 - x1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [middle_y binmod_lf $net]
    set level [level_of [pin_layer binmod_lf $net]]
    lassign [pin binmod_lf $net] pad_x0 - pad_x1
    wire m4 0.3 $x $inmux_top $x $y
    stack $level 4 $x $y
    wire m$level 0.4 $pad_x1 $y $x $y
}

# each channel pin runs east on Metal3 to a pin on the macro's edge
set channels {VIN0P VIN0N VIN1P VIN1N VIN2P VIN2N VIN3P VIN3N}
foreach net $channels {
    lassign [pin binmod_inmux $net] x0 y0 x1 y1
    rect m3 $x0 $y0 $macro_east $y1
}

# the selects drop on Metal4 to the south edge
foreach net {SEL0 SEL1 CHOP} {
    lassign [pin binmod_inmux $net] x0 y0 x1 y1
    rect m4 $x0 0 $x1 $y1
}

# pins

# CLK, VDD and VSS on the west edge, BS, VREF and the selects on the south
# edge, and the channels on the east edge.
lassign [pin binmod_clkbuf CLK] x0 y0 x1 y1
wire m3 0.5 0.25 [expr {($y0 + $y1) / 2.0}] $x1 [expr {($y0 + $y1) / 2.0}]
set clk_y [expr {($y0 + $y1) / 2.0}]

stack 2 3 [expr {$vdd_x + 0.5}] [expr {$vdd_y + $vdd_w / 2.0}]
wire m3 0.8 0.4 [expr {$vdd_y + $vdd_w / 2.0}] [expr {$vdd_x + 0.5}] [expr {$vdd_y + $vdd_w / 2.0}]

set pins {}
foreach net $channels {
    lassign [pin binmod_inmux $net] - y0 - y1
    lappend pins $net [list m3 [expr {$macro_east - 0.5}] $y0 $macro_east $y1]
}
foreach net {SEL0 SEL1 CHOP} {
    lassign [pin binmod_inmux $net] x0 - x1
    lappend pins $net [list m4 $x0 0 $x1 0.5]
}
lappend pins \
    CLK [list m3 0 [expr {$clk_y - 0.25}] 0.5 [expr {$clk_y + 0.25}]] \
    BS [list m4 [expr {$q_x - 0.2}] 0 [expr {$q_x + 0.2}] 0.5] \
    VDD [list m3 0 [expr {$vdd_y + $vdd_w / 2.0 - 0.4}] 0.5 [expr {$vdd_y + $vdd_w / 2.0 + 0.4}]] \
    VREF [list m3 [expr {$vref_x - 0.5}] 0 [expr {$vref_x + 0.5}] 0.5] \
    VSS [list m2 0 0 $west 0.5]
set uses {VIN0P {input analog} VIN0N {input analog} VIN1P {input analog} VIN1N {input analog} \
    VIN2P {input analog} VIN2N {input analog} VIN3P {input analog} VIN3N {input analog} \
    SEL0 {input signal} SEL1 {input signal} CHOP {input signal} CLK {input signal} BS {output signal} \
    VDD {inout power} VREF {inout power} VSS {inout ground}}
set index 1
foreach {net geometry} $pins {
    lassign $geometry layer x0 y0 x1 y1
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c $layer
    select area label
    port make $index
    lassign [dict get $uses $net] class use
    port $net class $class
    port $net use $use
    select clear
    incr index
}

# checks and output

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {$x1 - $x0}]
set height [expr {$y1 - $y0}]
puts [format "binmod_macro: %.2f x %.2f um, %.4f mm2" $width $height [expr {$width * $height * 1e-6}]]
# Magic reads the filter's cap_cmim back from its GDS with TopMetal1 apart
# from the MIM layer and then flags MIM.e around the units, which it does
# not on the filter as drawn (its own script counts no error). The macro
# draws no MIM or TopMetal1 of its own, so MIM.e flags are counted apart, and
# the kit's KLayout deck judges the whole macro.
drc euclidean on
drc style drc(full)
drc check
drc catchup
set errors 0
set readback 0
foreach {why boxes} [drc listall why] {
    if {[string match "*MIM.e*" $why]} {
        incr readback [llength $boxes]
        continue
    }
    puts "Magic DRC rule $why: [llength $boxes], first at [lindex $boxes 0]"
    incr errors [llength $boxes]
}
puts "Magic DRC errors: $errors"
puts "MIM.e flags on the filter as read back from its GDS, not counted: $readback"
gds write $gdsout
puts "wrote $gdsout"
lef write $lefout -hide -pinonly
puts "wrote $lefout"
quit -noprompt
