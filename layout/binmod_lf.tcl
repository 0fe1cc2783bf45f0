# Draws binmod_lf from its netlist in Magic; run by make layout

set netlist build/binmod_lf.spice
set gdsout build/binmod_lf.gds

source layout/common.tcl

set subckts [read_subckts $netlist]
set ports [dict get $subckts binmod_lf ports]

# devices by name: rppd strips by role, side and unit, cap_cmim by number
set strips [dict create]
set caps [dict create]
foreach words [dict get $subckts binmod_lf lines] {
    set name [lindex $words 0]
    set at [lsearch -all -not -glob $words *=*]
    set at [lindex $at end]
    set model [lindex $words $at]
    set params [dict create]
    foreach item [lrange $words [expr {$at + 1}] end] {
        if {[regexp {^(\w+)=(\S+)$} $item -> key value]} {
            dict set params [string tolower $key] [magic::spice2float $value]
        }
    }
    set nets [lrange $words 1 2]
    set w [snap [expr {[dict get $params w] * 1e6}]]
    set l [snap [expr {[dict get $params l] * 1e6}]]
    if {$model eq "rppd"} {
        if {[dict get $params b] != 0} { error "$name is bent, the script draws straight unit strips" }
        if {[regexp {^XR(rin|rfb|rsh|r2|rz)([pn])(\d+)$} $name -> role side unit]} {
            dict set strips $role$side $unit [list $nets $w $l]
        } elseif {[regexp {^XRdummy(\d+)$} $name -> unit]} {
            dict set strips dummy $unit [list $nets $w $l]
        } else {
            error "rppd $name has no role"
        }
    } elseif {$model eq "cap_cmim"} {
        if {![regexp {^XC(\d+)$} $name -> number]} { error "cap_cmim $name has no number" }
        dict set caps $number [list $nets $w $l]
    } else {
        error "$name: the script draws no $model"
    }
}

# resistor order

# One row of strips, west to east: dummies, rsh matched p against n with rz
# in its middle, then rin, rfb and r2 of both sides mirrored in blocks of
# twelve so that every one of the six chains has its centroid at the middle
# of the block run, and dummies again.
proc repeat {pattern count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result {*}$pattern }
    return $result
}
proc unit_count {key} {
    global strips
    return [dict size [dict get $strips $key]]
}

set dummies [unit_count dummy]
if {$dummies % 2} { error "odd number of dummy strips" }
set shunt [unit_count rshp]
if {$shunt != [unit_count rshn] || $shunt % 4} { error "rsh needs a multiple of 4 units a side" }
set chain [unit_count rinp]
foreach key {rfbp r2p rinn rfbn r2n} {
    if {[unit_count $key] != $chain} { error "$key has [unit_count $key] units, rinp has $chain" }
}
if {$chain % 2} { error "rin, rfb and r2 need an even number of units" }
if {[unit_count rzp] != 1 || [unit_count rzn] != 1} { error "rz must be one unit a side" }

set order [concat \
    [repeat dummy [expr {$dummies / 2}]] \
    [repeat {rshp rshn rshn rshp} [expr {$shunt / 4}]] \
    {rzp rzn} \
    [repeat {rshp rshn rshn rshp} [expr {$shunt / 4}]] \
    [repeat {rinp rfbp r2p rinn rfbn r2n r2n rfbn rinn r2p rfbp rinp} [expr {$chain / 2}]] \
    [repeat dummy [expr {$dummies / 2}]]]

# Each chain runs west to east. Unit k has its first net at the bottom
# when k is odd, so consecutive units meet at alternate ends and a chain of
# an even count has both its ends at the bottom.
set placed [dict create]
set slots {}
foreach key $order {
    if {![dict exists $placed $key]} { dict set placed $key 0 }
    dict incr placed $key
    set unit [dict get $placed $key]
    lassign [dict get $strips $key $unit] nets w l
    lassign $nets first second
    if {$key eq "dummy" || $unit % 2} {
        lappend slots [list $key $unit $first $second $w $l]
    } else {
        lappend slots [list $key $unit $second $first $w $l]
    }
}
foreach key [dict keys $strips] {
    if {[dict get $placed $key] != [dict size [dict get $strips $key]]} { error "$key is not fully placed" }
}

# floorplan

# The cap_cmim array covers the whole cell and the resistor row lies under
# its lowest row. Channels between rows 0 and 1 and between rows 2 and 3
# carry the plate buses on Metal4; x1p and x1n rise on Metal5 spines at the
# east edge, zp and zn at the west edge.
set spine_width 1.0
set spine_pitch 2.2
set plate_gap 1.2
set channel 8.0
set bus_step 1.6
set buses {x1p x1n zp zn}

set side_max 0.0
dict for {number cap} $caps {
    lassign $cap nets w l
    set side_max [expr {max($side_max, $w, $l)}]
}
set slot [snap [expr {$side_max + 1.2}]]
set west_inner [expr {0.6 + $spine_pitch}]
set array_x0 [snap [expr {$west_inner + $spine_width / 2 + $plate_gap}]]
set array_x1 [snap [expr {$array_x0 + 4 * $slot + 3 * $plate_gap}]]
set east_inner [snap [expr {$array_x1 + $plate_gap + $spine_width / 2}]]
set east_outer [snap [expr {$east_inner + $spine_pitch}]]
set width [snap [expr {$east_outer + $spine_width / 2}]]
set spine_x [dict create zp $west_inner zn 0.6 x1p $east_inner x1n $east_outer]

set row_y [list 0.0 [expr {$slot + $channel}] [expr {2 * $slot + $channel + $plate_gap}] \
    [expr {3 * $slot + 2 * $channel + $plate_gap}]]
set channel_y [list $slot [expr {3 * $slot + $channel + $plate_gap}]]

proc bus_y {channel_index net} {
    global channel_y buses bus_step
    return [snap [expr {[lindex $channel_y $channel_index] + $bus_step * (1 + [lsearch $buses $net])}]]
}

# resistor row geometry
set pitch 1.2
set track_pitch 0.6
set rail 1.0
set bank_x0 8.0
set first_strip [expr {$bank_x0 + 2.5}]
set via_reach 0.45

set strip_cells [dict create]
proc strip_cell {w l} {
    global strip_cells
    set key "$w $l"
    if {[dict exists $strip_cells $key]} { return [dict get $strip_cells $key] }
    load scratch
    box values 0 0 0 0
    set instance strip[dict size $strip_cells]
    magic::gencell sg13g2::rppd $instance w $w l $l m 1 nx 1 guard 0 bar 0 vias 0
    set def [instance list celldef $instance]
    load $def
    set cell [dict create def $def bbox [cell_box] metal [bbox_of m1]]
    dict set strip_cells $key $cell
    return $cell
}

# pins of every strip end, by side
set pins [dict create top {} bottom {}]
set strip_half 0.0
set index 0
foreach entry $slots {
    lassign $entry key unit bottom top w l
    set cell [strip_cell $w $l]
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    set strip_half [expr {max($strip_half, $by1)}]
    set x [snap [expr {$first_strip + $index * $pitch}]]
    dict lappend pins bottom [list $bottom $x]
    dict lappend pins top [list $top $x]
    incr index
}
set bank_x1 [snap [expr {$first_strip + ($index - 1) * $pitch + 2.5}]]
load binmod_lf_placed

# port positions
set out_x {108.0 110.4}
set dac_x [list [snap [expr {$width - 21.0}]] [snap [expr {$width - 18.6}]]]
set port_x [dict create OUTP [lindex $out_x 0] OUTN [lindex $out_x 1] \
    DACP [lindex $dac_x 0] DACN [lindex $dac_x 1] INP $width INN $width]

# tracks

# Every net but VSS gets a horizontal Metal3 track on its side of the row,
# packed by the left-edge rule. Nets that leave the row stretch their track
# to their spine or port.
proc pack_tracks {pinlist reach} {
    set spans [dict create]
    foreach pin $pinlist {
        lassign $pin net x
        if {$net eq "VSS"} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net x} $reach {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set ends {}
    set tracks [dict create]
    foreach entry [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]] {
        set net [lindex $entry 0]
        lassign [dict get $spans $net] low high
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.5 < $low} { set chosen $k ; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net [list $chosen $low $high]
    }
    return [list $tracks [llength $ends]]
}

# a track ends 0.2 um past its reach, so the input tracks meet the east edge
set bottom_reach [dict merge $port_x [dict create x1p $east_inner x1n $east_outer]]
dict set bottom_reach INP [expr {$width - 0.2}]
dict set bottom_reach INN [expr {$width - 0.2}]
lassign [pack_tracks [dict get $pins bottom] $bottom_reach] bottom_tracks bottom_count
lassign [pack_tracks [dict get $pins top] [dict create zp $west_inner zn 0.6]] top_tracks top_count

# Track 0 on each side is the one nearest the strips.
set bottom_first [snap [expr {$rail + 0.8 + ($bottom_count - 1) * $track_pitch}]]
set strip_y0 [snap [expr {$bottom_first + 0.6 + $via_reach + 0.6}]]
set strip_centre [snap [expr {$strip_y0 + $strip_half}]]
set strip_y1 [snap [expr {$strip_y0 + 2 * $strip_half}]]
set top_first [snap [expr {$strip_y1 + $via_reach + 0.6 + 0.6}]]
set ring_y0 [snap [expr {$top_first + ($top_count - 1) * $track_pitch + 0.9}]]
set ring_y1 [snap [expr {$ring_y0 + 1.0}]]

proc track_y {side net} {
    global bottom_tracks top_tracks bottom_first top_first track_pitch
    if {$side eq "bottom"} {
        return [snap [expr {$bottom_first - [lindex [dict get $bottom_tracks $net] 0] * $track_pitch}]]
    }
    return [snap [expr {$top_first + [lindex [dict get $top_tracks $net] 0] * $track_pitch}]]
}

# The zp and zn spines meet their tracks under channel A, where the zn bus
# passes the zp spine, so their vias must stay clear of that bus.
foreach net {zp zn} {
    if {[track_y top $net] > [bus_y 0 zn] - 1.2} { error "$net track at [track_y top $net] runs into channel A" }
}
if {$ring_y1 > $slot + $channel} { error "the resistor row reaches row 1 of the capacitors" }

# strips

set index 0
foreach entry $slots {
    lassign $entry key unit bottom top w l
    set cell [strip_cell $w $l]
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    lassign [dict get $cell metal] - my0 - my1
    set x [snap [expr {$first_strip + $index * $pitch}]]
    box values [snap [expr {$x + $bx0}]]um [snap [expr {$strip_centre + $by0}]]um \
        [snap [expr {$x + $bx0}]]um [snap [expr {$strip_centre + $by0}]]um
    getcell [dict get $cell def]

    foreach side {bottom top} net [list $bottom $top] {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set head [expr {$strip_centre + ($side eq "top" ? $my1 : $my0)}]
        if {$net eq "VSS"} {
            set goal [expr {$side eq "top" ? $ring_y0 + 0.5 : $rail / 2}]
            rect m1 [expr {$x - 0.23}] [expr {$head - $sign * 0.2}] [expr {$x + 0.23}] $goal
            continue
        }
        set vy [snap [expr {$head + $sign * $via_reach}]]
        rect m1 [expr {$x - 0.23}] [expr {$head - $sign * 0.2}] [expr {$x + 0.23}] [expr {$vy + $sign * 0.15}]
        via 1 $x $vy 0.15 0.15
        set ty [track_y $side $net]
        set low [expr {min($vy, $ty) - 0.15}]
        set high [expr {max($vy, $ty) + 0.15}]
        rect m2 [expr {$x - 0.105}] $low [expr {$x + 0.105}] [expr {max($high, $low + 0.75)}]
        via 2 $x $ty 0.15 0.15
    }
    incr index
}

foreach side {bottom top} {
    set tracks [expr {$side eq "bottom" ? $bottom_tracks : $top_tracks}]
    dict for {net track} $tracks {
        lassign $track - low high
        set ty [track_y $side $net]
        rect m3 [expr {$low - 0.2}] [expr {$ty - 0.15}] [expr {$high + 0.2}] [expr {$ty + 0.15}]
    }
}

# substrate ties

# A ring of ptap around the row, whose south side is the cell's VSS rail
# along the whole south edge. The pSD around a tap reaches 0.03 um past its
# diffusion, so the rail's diffusion stops that far inside the cell's edge.
tap psd psc 0.03 0.03 [expr {$width - 0.03}] $rail
rect m1 0 0 $width $rail
tap psd psc [expr {$bank_x0 - 1.0}] $rail $bank_x0 $ring_y1
tap psd psc $bank_x1 $rail [expr {$bank_x1 + 1.0}] $ring_y1
tap psd psc $bank_x0 $ring_y0 $bank_x1 $ring_y1

# ports of the row

# A via stack from a Metal3 track up to Metal5
proc stack {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

foreach net {OUTP OUTN DACP DACN} {
    set x [dict get $port_x $net]
    set ty [track_y bottom $net]
    rect m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$ty + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# capacitor array

# Rows from the south: c1, c2, c2, c1. In each row the halves alternate
# (top plate on p, then on n), and rows 2 and 3 start with the other half,
# so both halves of c1 and of c2 share the array's centre. Rows 0 and 1 face
# channel A above row 0, rows 2 and 3 channel B below row 3.
set c1 [lsort -integer [lmap {number cap} $caps {expr {[lindex $cap 0] in {{x1p x1n} {x1n x1p}} ? $number : [continue]}}]]
set c2 [lsort -integer [lmap {number cap} $caps {expr {[lindex $cap 0] in {{zp zn} {zn zp}} ? $number : [continue]}}]]
if {[llength $c1] != 8 || [llength $c2] != 8} { error "c1 and c2 need eight units each" }
proc halves {numbers net} {
    global caps
    set first {} ; set second {}
    foreach number $numbers {
        if {[lindex [dict get $caps $number] 0 0] eq $net} { lappend first $number } else { lappend second $number }
    }
    if {[llength $first] != 4} { error "units $numbers are not four a plate orientation" }
    return [list $first $second]
}
lassign [halves $c1 x1p] c1p c1n
lassign [halves $c2 zp] c2p c2n
set rows [list \
    [list [lindex $c1p 0] [lindex $c1n 0] [lindex $c1p 1] [lindex $c1n 1]] \
    [list [lindex $c2p 0] [lindex $c2n 0] [lindex $c2p 1] [lindex $c2n 1]] \
    [list [lindex $c2n 2] [lindex $c2p 2] [lindex $c2n 3] [lindex $c2p 3]] \
    [list [lindex $c1n 2] [lindex $c1p 2] [lindex $c1n 3] [lindex $c1p 3]]]

# The kit's generator stops at 30 um a side, and its TopMetal1 over a wider
# MIM breaks Magic's slot rule, which the kit's own deck waives over MIM. We
# paint each unit ourselves with the top plate contact in strips under 30 um.
proc draw_cap {x0 y0 w l} {
    rect m5 $x0 $y0 [expr {$x0 + $w + 1.2}] [expr {$y0 + $l + 1.2}]
    set mx0 [expr {$x0 + 0.6}]
    set my0 [expr {$y0 + 0.6}]
    rect mimcap $mx0 $my0 [expr {$mx0 + $w}] [expr {$my0 + $l}]
    foreach {a b} [contact_strips $w] {
        rect mimcc [expr {$mx0 + $a}] [expr {$my0 + 0.2}] [expr {$mx0 + $b}] [expr {$my0 + $l - 0.2}]
    }
}

# x ranges of the top plate contact strips, from the MIM's west edge
proc contact_strips {w} {
    set usable [expr {$w - 0.4}]
    set count [expr {max(1, int(ceil($usable / 25.0)))}]
    set strip [expr {($usable - ($count - 1) * 2.0) / $count}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {0.2 + $k * ($strip + 2.0)}]
        lappend result $a [expr {$a + $strip}]
    }
    return $result
}

# Top plate tabs leave over the middle of a contact strip of the largest
# unit: the first strip for the lower row of a pair, the middle one for the
# upper row.
set strips_x [contact_strips $side_max]
set count [expr {[llength $strips_x] / 2}]
set middle [expr {2 * ($count / 2)}]
set tab_lower [expr {0.6 + ([lindex $strips_x 0] + [lindex $strips_x 1]) / 2}]
set tab_upper [expr {0.6 + ([lindex $strips_x $middle] + [lindex $strips_x [expr {$middle + 1}]]) / 2}]
if {abs($tab_upper - $tab_lower) < 10} { error "top plate tabs of the two rows too close" }

# Each unit reaches its channel with its top plate on TopMetal1 and its
# bottom plate on Metal5 at fixed places in its slot, so a smaller unit
# keeps the same buses.
proc plate_tabs {number row column} {
    global caps row_y slot array_x0 plate_gap tab_lower tab_upper
    lassign [dict get $caps $number] nets w l
    lassign $nets top bottom
    set sx [expr {$array_x0 + $column * ($slot + $plate_gap)}]
    set sy [lindex $row_y $row]
    set lower [expr {$row % 2 == 0}]
    # plate centred in x and on the channel side of its slot
    set px0 [snap [expr {$sx + ($slot - $w - 1.2) / 2}]]
    set px1 [snap [expr {$px0 + $w + 1.2}]]
    set py0 [snap [expr {$lower ? $sy + $slot - $l - 1.2 : $sy}]]
    set py1 [snap [expr {$py0 + $l + 1.2}]]
    set mx0 [expr {$px0 + 0.6}]
    set my0 [expr {$py0 + 0.6}]
    set mx1 [expr {$mx0 + $w}]
    set my1 [expr {$my0 + $l}]

    set channel_index [expr {$row / 2}]
    set sign [expr {$lower ? 1 : -1}]
    set plate_edge [expr {$lower ? $py1 : $py0}]
    set mim_edge [expr {$lower ? $my1 - 0.2 : $my0 + 0.2}]
    set xt [snap [expr {$sx + ($lower ? $tab_lower : $tab_upper)}]]
    set xb [snap [expr {$sx + $slot * ($lower ? 0.33 : 0.67)}]]

    # bottom plate
    set mx [expr {($px0 + $px1) / 2}]
    if {$xb - 0.5 < $px0 || $xb + 0.5 > $px1} {
        rect m5 $mx [expr {$plate_edge - $sign * 1.0}] $xb $plate_edge
    }
    set by [bus_y $channel_index $bottom]
    rect m5 [expr {$xb - 0.5}] [expr {$plate_edge - $sign * 1.0}] [expr {$xb + 0.5}] [expr {$by + $sign * 0.45}]
    rect via4 [expr {$xb - 0.15}] [expr {$by - 0.15}] [expr {$xb + 0.15}] [expr {$by + 0.15}]

    # top plate
    set cx [expr {($mx0 + $mx1) / 2}]
    set inner [expr {$mim_edge - $sign * min(2.0, $my1 - $my0 - 0.4)}]
    if {$xt - 1.0 < $mx0 || $xt + 1.0 > $mx1} {
        rect m6 $cx $inner $xt $mim_edge
        rect m6 [expr {$cx - 0.82}] $inner [expr {$cx + 0.82}] $mim_edge
    }
    set ty [bus_y $channel_index $top]
    rect m6 [expr {$xt - 1.0}] $inner [expr {$xt + 1.0}] [expr {$ty + $sign * 0.7}]
    rect m5 [expr {$xt - 0.45}] [expr {$ty - 0.45}] [expr {$xt + 0.45}] [expr {$ty + 0.45}]
    rect via5 [expr {$xt - 0.31}] [expr {$ty - 0.31}] [expr {$xt + 0.31}] [expr {$ty + 0.31}]
    rect via4 [expr {$xt - 0.15}] [expr {$ty - 0.15}] [expr {$xt + 0.15}] [expr {$ty + 0.15}]

    # Painting TopMetal1 over the plate contact would cut it, so the unit
    # goes in after its tabs. Magic counts TopMetal1 over the MIM's rim as
    # unrelated metal (MIM.e), so the contact reaches the rim under the tab.
    draw_cap $px0 $py0 $w $l
    if {$xt - 1.6 < $mx0 || $xt + 1.6 > $mx1} {
        rect mimcc $mx0 $my0 $mx1 $my1
    } else {
        set rim [expr {$lower ? $my1 : $my0}]
        rect mimcc [expr {$xt - 1.6}] $rim [expr {$xt + 1.6}] [expr {$rim - $sign * 0.2}]
    }
}

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        plate_tabs [lindex $rows $row $column] $row $column
    }
}

# buses and spines
foreach channel_index {0 1} {
    foreach net $buses {
        set y [bus_y $channel_index $net]
        set sx [dict get $spine_x $net]
        set x0 [expr {min($sx, $array_x0)}]
        set x1 [expr {max($sx, $array_x1)}]
        rect m4 [expr {$x0 - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.3}] [expr {$y + 0.3}]
        rect via4 [expr {$sx - 0.15}] [expr {$y - 0.15}] [expr {$sx + 0.15}] [expr {$y + 0.15}]
    }
}
foreach net $buses {
    set sx [dict get $spine_x $net]
    set side [expr {[string match x1* $net] ? "bottom" : "top"}]
    set ty [track_y $side $net]
    stack $sx $ty
    rect m5 [expr {$sx - $spine_width / 2}] [expr {$ty - 0.3}] [expr {$sx + $spine_width / 2}] [expr {[bus_y 1 $net] + 0.3}]
}

# labels

proc port_label {net layer x0 y0 x1 y1 index} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c $layer
    select area label
    port make $index
    select clear
}

set index 1
foreach port $ports {
    switch $port {
        VSS { port_label VSS m1 0 0 $width $rail $index }
        INP - INN {
            # The x1 spines' vias crowd the input tracks at the east edge,
            # so each input leaves its track for a Metal2 pad there.
            set ty [track_y bottom $port]
            set px [expr {$width - 0.75}]
            rect via2 [expr {$px - 0.1}] [expr {$ty - 0.1}] [expr {$px + 0.1}] [expr {$ty + 0.1}]
            rect m2 [expr {$width - 1.5}] [expr {$ty - 0.3}] $width [expr {$ty + 0.3}]
            port_label $port m2 [expr {$width - 1.5}] [expr {$ty - 0.3}] $width [expr {$ty + 0.3}] $index
        }
        default {
            set x [dict get $port_x $port]
            port_label $port m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0 $index
        }
    }
    incr index
}
foreach net {x1p x1n} {
    set ty [track_y bottom $net]
    set x [dict get $spine_x $net]
    box values [snap [expr {$x - 0.3}]]um [snap [expr {$ty - 0.15}]]um [snap [expr {$x + 0.3}]]um [snap [expr {$ty + 0.15}]]um
    label $net c m3
}
foreach net {zp zn} {
    set ty [track_y top $net]
    set x [dict get $spine_x $net]
    box values [snap [expr {$x - 0.3}]]um [snap [expr {$ty - 0.15}]]um [snap [expr {$x + 0.3}]]um [snap [expr {$ty + 0.15}]]um
    label $net c m3
}

# checks and output

select top cell
set bounds [box values]
set cell_w [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
set cell_h [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
puts [format "binmod_lf: %.2f x %.2f um, %.0f um2, %d strips, %d tracks below and %d above the row" \
    $cell_w $cell_h [expr {$cell_w * $cell_h}] [llength $slots] $bottom_count $top_count]
puts "binmod_lf origin: [lrange $bounds 0 1]"
foreach port $ports {
    if {$port eq "VSS"} continue
    if {$port in {INP INN}} {
        puts [format "port %s: Metal2, east edge, y %.3f" $port [track_y bottom $port]]
    } else {
        puts [format "port %s: Metal4, south edge, x %.3f" $port [dict get $port_x $port]]
    }
}

# Magic writes the pSD of close strips partly into the parent cell and
# leaves the strip cells without it, so the GDS is written flat.
flatten binmod_lf
load binmod_lf
finish $gdsout
quit -noprompt
