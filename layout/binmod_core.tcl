# Draws binmod_core from its netlist in Magic; run by make layout

set netlist build/binmod_core.spice
set gdsout build/binmod_core.gds
random seed 1

source layout/common.tcl

# Flattens one level of instances. Device keys are "subckt.mname" and inner
# nets become "instance/net"; top-level nets keep their port names.
proc flatten {subckts top} {
    set devices [dict create]
    foreach words [dict get $subckts $top lines] {
        set name [lindex $words 0]
        set model [lindex $words end]
        if {![string match -nocase x* $name] || ![dict exists $subckts $model]} continue
        set map [dict create]
        foreach port [dict get $subckts $model ports] net [lrange $words 1 end-1] {
            dict set map $port $net
        }
        foreach inner [dict get $subckts $model lines] {
            if {![regexp -nocase {^xm(\d+)$} [lindex $inner 0] -> number]} continue
            set nets {}
            foreach net [lrange $inner 1 4] {
                if {[dict exists $map $net]} {
                    lappend nets [dict get $map $net]
                } else {
                    lappend nets $name/$net
                }
            }
            set params [dict create type [string tolower [lindex $inner 5]]]
            foreach item [lrange $inner 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $item -> key value]} {
                    dict set params [string tolower $key] [magic::spice2float $value]
                }
            }
            dict set params nets $nets
            dict set devices $model.m$number $params
        }
    }
    return $devices
}

set subckts [read_subckts $netlist]
set devices [flatten $subckts binmod_core]
set ports [dict get $subckts binmod_core ports]

# floorplan

# An upper row over a lower row with the routing channel between their gate
# contacts. The comparator is mirrored about x = 0 with its input pairs in
# the middle, and the flip-flop's master and slave halves sit at the two
# ends. The wide input NMOS pair sets the lower row's length, so the latch
# and buffer NMOS stand at the ends of the upper row, outside its n-well.
set comp binmod_comp
set dff binmod_dff
set prow [list \
    $comp.m24 $comp.m23 $comp.m16 $comp.m14 \
    $dff.m1 $dff.m3 $dff.m6 $dff.m7 $dff.m9 $dff.m12 \
    $comp.m32 $comp.m33 $comp.m34 \
    $comp.m21 $comp.m22 $comp.m15 $comp.m13 $comp.m3 $comp.m2 \
    [list pair $comp.m1 $comp.m7] \
    $comp.m8 $comp.m9 $comp.m17 $comp.m19 $comp.m26 $comp.m25 \
    $comp.m31 $comp.m30 $comp.m29 \
    $dff.m14 $dff.m15 $dff.m17 $dff.m20 $dff.m21 $dff.m23 \
    $comp.m18 $comp.m20 $comp.m27 $comp.m28]
set nrow [list \
    $dff.m2 $dff.m4 $dff.m5 $dff.m8 $dff.m10 $dff.m11 \
    $comp.m38 $comp.m39 $comp.m40 \
    $comp.m6 $comp.m5 \
    [list pair $comp.m4 $comp.m10] \
    $comp.m11 $comp.m12 \
    $comp.m37 $comp.m36 $comp.m35 \
    $dff.m13 $dff.m16 $dff.m18 $dff.m19 $dff.m22 $dff.m24]

set placed {}
foreach item [concat $prow $nrow] {
    if {[lindex $item 0] eq "pair"} {
        lappend placed {*}[lrange $item 1 end]
    } else {
        lappend placed $item
    }
}
foreach key [dict keys $devices] {
    if {$key ni $placed} { error "device $key is in the netlist but has no place" }
}
foreach key $placed {
    if {![dict exists $devices $key]} { error "device $key is placed but not in the netlist" }
}

# Expands a row into slots (one device cell each). A pair becomes ABBA: each
# device as two halves in parallel, with a shorted dummy at each end. Slots
# right of the pair are mirrored.
proc rail_of {type} { return [expr {[string match *pmos $type] ? "VDD" : "VSS"}] }

proc row_slots {row} {
    global devices
    set slots {}
    set flip 0
    foreach item $row {
        if {[lindex $item 0] ne "pair"} {
            set device [dict get $devices $item]
            lappend slots [dict create key $item flip $flip nets [dict get $device nets] \
                type [dict get $device type] w [finger_width $device 1] \
                l [snap [expr {[dict get $device l] * 1e6}]] nf [dict get $device ng] dummy 0]
            continue
        }
        set a [dict get $devices [lindex $item 1]]
        set b [dict get $devices [lindex $item 2]]
        foreach param {type w l ng} {
            if {[dict get $a $param] != [dict get $b $param]} {
                error "pair [lrange $item 1 2] differs in $param"
            }
        }
        # Even ng: each half takes half the fingers. Odd ng: each half keeps
        # ng fingers of half the width. A pair whose halves would fall under
        # the minimum width is drawn whole, AB.
        set ng [dict get $a ng]
        set order [list [lindex $item 1] [lindex $item 2] [lindex $item 2] [lindex $item 1]]
        set halves {0 0 1 1}
        if {$ng % 2 == 0} {
            set nf [expr {$ng / 2}]
            set w [finger_width $a 1]
        } elseif {[finger_width $a 1] >= 0.3} {
            set nf $ng
            set w [finger_width $a 2]
        } else {
            set nf $ng
            set w [finger_width $a 1]
            set order [lrange $item 1 2]
            set halves {0 1}
        }
        set l [snap [expr {[dict get $a l] * 1e6}]]
        set type [dict get $a type]
        set rail [rail_of $type]
        set dummy [dict create key dummy flip 0 nets [list $rail $rail $rail $rail] \
            type $type w $w l $l nf 1 dummy 1]
        lappend slots $dummy
        foreach key $order half $halves {
            lappend slots [dict create key $key flip $half nets [dict get $devices $key nets] \
                type $type w $w l $l nf $nf dummy 0]
        }
        dict set dummy flip 1
        lappend slots $dummy
        set flip 1
    }
    return $slots
}

# Finger width on the 5 nm grid; a width off the grid would not match LVS.
proc finger_width {device split} {
    set w [expr {[dict get $device w] * 1e6 / [dict get $device ng] / $split}]
    set snapped [snap $w]
    if {abs($snapped - $w) > 1e-6} { error "finger width $w um is off the 5 nm grid" }
    return $snapped
}

set gap 0.3
set well_gap 1.2
set gate_offset 0.45
set via_margin 0.405

# Places a row: x from left to right with the given gaps, then shifted so
# that the middle of the pair is at x = 0. Each slot gets its cell and its x
# origin.
proc place_row {slots side} {
    global gap well_gap via_margin gate_offset
    set result {}
    set cursor 0
    set previous {}
    set middle {}
    foreach slot $slots {
        set cell [device_cell [dict get $slot type] [dict get $slot w] [dict get $slot l] \
            [dict get $slot nf]]
        dict set slot cell $cell
        # gates face the channel, a dummy's gate faces its rail
        dict set slot vflip [expr {($side eq "p") != [dict get $slot dummy]}]
        set flip [dict get $slot flip]
        set sign [expr {$flip ? -1 : 1}]
        lassign [dict get $cell diff] dx0 - dx1 -
        if {$previous ne "" && $previous ne [dict get $slot type]} {
            set cursor [expr {$cursor + $well_gap}]
        }
        set previous [dict get $slot type]
        set beside [expr {![dict get $slot dummy] && ![inner_gate $slot]}]
        set vialeft [expr {$beside && !$flip}]
        set viaright [expr {$beside && $flip}]
        if {$vialeft} { set cursor [expr {$cursor + $via_margin}] }
        # origin so that the diffusion starts at the cursor
        set ox [expr {$flip ? $cursor + $dx1 : $cursor - $dx0}]
        dict set slot ox $ox
        set left $cursor
        set cursor [expr {$cursor + $dx1 - $dx0}]
        if {[dict get $slot key] eq "dummy"} { lappend middle $left $cursor }
        if {$viaright} { set cursor [expr {$cursor + $via_margin}] }
        set cursor [expr {$cursor + $gap}]
        lappend result $slot
    }
    set shift [expr {-([lindex $middle 0] + [lindex $middle end]) / 2.0}]
    set shifted {}
    foreach slot $result {
        dict set slot ox [snap [expr {[dict get $slot ox] + $shift}]]
        lappend shifted $slot
    }
    return $shifted
}

# Contact pitch of a cell. Where fingers are long and wide, the gate via sits
# under the middle finger instead of beside the device.
proc contact_pitch {cell} {
    lassign [dict get $cell contacts] cx0 - cx1 -
    return [expr {($cx1 - $cx0 - 0.16) / [dict get $cell nf]}]
}
proc inner_gate {slot} {
    return [expr {[contact_pitch [dict get $slot cell]] >= 0.85 && [dict get $slot w] >= 1.0}]
}

# top-level x and y of a point in a slot's cell
proc xt {slot x} {
    if {[dict get $slot flip]} { return [expr {[dict get $slot ox] - $x}] }
    return [expr {[dict get $slot ox] + $x}]
}
proc yt {slot y} {
    if {[dict get $slot vflip]} { return [expr {[dict get $slot oy] - $y}] }
    return [expr {[dict get $slot oy] + $y}]
}
proc origin_y {slot y target} {
    if {[dict get $slot vflip]} { return [snap [expr {$target + $y}]] }
    return [snap [expr {$target - $y}]]
}

set pslots [place_row [row_slots $prow] p]
set nslots [place_row [row_slots $nrow] n]

# Columns and gate of a placed slot in top-level x, cell-level y. Even
# columns are drains, odd ones sources (the generator puts the first drain on
# the left).
proc slot_pins {slot} {
    global gate_offset
    set cell [dict get $slot cell]
    lassign [dict get $cell contacts] cx0 cy0 cx1 cy1
    set nf [dict get $cell nf]
    set pitch [contact_pitch $cell]
    lassign [dict get $slot nets] drain gate source
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [xt $slot [expr {$cx0 + 0.08 + $i * $pitch}]]
        lappend columns [list $x [expr {$i % 2 ? $source : $drain}]]
    }
    set xs [lsort -real [lmap column $columns {lindex $column 0}]]
    lassign [dict get $cell gate] gx0 gy0 gx1 gy1
    if {[inner_gate $slot]} {
        set xg [xt $slot [expr {$cx0 + 0.08 + (($nf - 1) / 2 + 0.5) * $pitch}]]
    } elseif {[dict get $slot flip]} {
        set xg [expr {[lindex $xs end] + $gate_offset}]
    } else {
        set xg [expr {[lindex $xs 0] - $gate_offset}]
    }
    return [dict create columns $columns cy [expr {($cy0 + $cy1) / 2.0}] \
        xg $xg gy [expr {($gy0 + $gy1) / 2.0}] gx [list [xt $slot $gx0] [xt $slot $gx1]] \
        gh [expr {$gy1 - $gy0}] gate $gate]
}

# Vertical origin of each slot: the gate contacts of a row on one line, and
# dummies level with the diffusion of the half next to them.
proc align_row {slots gateline} {
    set result {}
    foreach slot $slots {
        set cell [dict get $slot cell]
        lassign [dict get $cell gate] - gy0 - gy1
        dict set slot oy [origin_y $slot [expr {($gy0 + $gy1) / 2.0}] $gateline]
        lappend result $slot
    }
    set count [llength $result]
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $result $i]
        if {![dict get $slot dummy]} continue
        set j [expr {$i + 1}]
        if {$j >= $count || [dict get [lindex $result $j] dummy]} { set j [expr {$i - 1}] }
        set neighbour [lindex $result $j]
        lassign [dict get $neighbour cell diff] - ny0 - ny1
        lassign [dict get $slot cell diff] - dy0 - dy1
        set centre [yt $neighbour [expr {($ny0 + $ny1) / 2.0}]]
        dict set slot oy [origin_y $slot [expr {($dy0 + $dy1) / 2.0}] $centre]
        lset result $i $slot
    }
    return $result
}

# routing channel

# Every net but the rails gets one horizontal Metal3 track, in the channel
# between the two gate lines or over the upper row. Upper-row pins reach it
# on Metal2 and lower-row pins on Metal4, so the two rows never share a
# vertical layer.
set pitch_track 0.51
set rails {VDD VSS}

proc collect_pins {slots row} {
    global rails
    set pins {}
    foreach slot $slots {
        if {[dict get $slot dummy]} continue
        set pin [slot_pins $slot]
        foreach column [dict get $pin columns] {
            lassign $column x net
            if {$net in $rails} continue
            lappend pins [list $net $x $row]
        }
        if {[dict get $pin gate] in $rails} { error "gate of [dict get $slot key] on a rail" }
        lappend pins [list [dict get $pin gate] [dict get $pin xg] $row]
    }
    return $pins
}

set pins [concat [collect_pins $pslots p] [collect_pins $nslots n]]
set spans [dict create]
foreach pin $pins {
    lassign $pin net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
# The channel holds the comparator's own nets, one track each from the
# bottom up; a pair of nets in braces shares a track (their spans lie apart).
# Twins sit at equal distance from the middle, where the cross-coupled
# outputs run, so each net of a pair has its twin's neighbours. The latch
# outputs are kept a track away from the OAI nets, because their swing after
# each decision would otherwise couple back into the next one.
set channel [list {x1/latp x1/latn} LP x1/setn x1/mp x1/sp INP \
    OAIP OAIN INN x1/sn x1/mn x1/resetn LN {x1/outp_b x1/outn_b}]
set pairs [list {LP LN} {x1/setn x1/resetn} {x1/mp x1/mn} {x1/sp x1/sn} {INP INN} {OAIP OAIN}]
set track_gap 0.9
set partner [dict create]
foreach pair $pairs {
    lassign $pair a b
    if {![dict exists $spans $a] || ![dict exists $spans $b]} continue
    dict set partner $a $b
    dict set partner $b $a
}

# Both tracks of a pair span the same stretch, symmetric about the axis.
# The outer and inner halves of ABBA then see equal wire, and every stub
# crosses the same tracks as its twin.
foreach pair [dict keys $partner] {
    set pair [list $pair [dict get $partner $pair]]
    set reach_ab 0.0
    foreach net $pair {
        foreach x [dict get $spans $net] { set reach_ab [expr {max($reach_ab, abs($x))}] }
    }
    foreach net $pair { dict set spans $net [list [expr {-$reach_ab}] $reach_ab] }
}

set track_of [dict create]
set position 0
foreach entry $channel {
    set nets [lmap net $entry {expr {[dict exists $spans $net] ? $net : [continue]}}]
    if {[llength $nets] == 0} continue
    if {[llength $nets] == 2} {
        lassign [dict get $spans [lindex $nets 0]] a0 a1
        lassign [dict get $spans [lindex $nets 1]] b0 b1
        if {$a0 <= $b1 + $track_gap && $a1 >= $b0 - $track_gap} { error "$nets overlap on one track" }
    }
    foreach net $nets { dict set track_of $net [list channel $position] }
    incr position
}
set tracks $position

# Every other net (clocks and the flip-flop) runs on Metal3 over the upper
# row, which uses no Metal3 itself, packed by the left-edge rule.
set over_ends {}
set others [lmap net [dict keys $spans] {expr {[dict exists $track_of $net] ? [continue] : $net}}]
foreach entry [lsort -real -index 1 [lmap net $others {list $net [lindex [dict get $spans $net] 0]}]] {
    set net [lindex $entry 0]
    lassign [dict get $spans $net] low high
    set chosen -1
    for {set k 0} {$k < [llength $over_ends]} {incr k} {
        if {[lindex $over_ends $k] + $track_gap < $low} { set chosen $k ; break }
    }
    if {$chosen < 0} {
        set chosen [llength $over_ends]
        lappend over_ends $high
    } else {
        lset over_ends $chosen $high
    }
    dict set track_of $net [list over $chosen]
}
set over_tracks [llength $over_ends]

set nline 0.0
set first_track 0.85
set over_first 0.4
set pline [snap [expr {$first_track + ($tracks - 1) * $pitch_track + 0.55}]]
proc track_y {net} {
    global track_of first_track over_first pitch_track nline pline
    lassign [dict get $track_of $net] where position
    if {$where eq "over"} {
        return [snap [expr {$pline + $over_first + $position * $pitch_track}]]
    }
    return [snap [expr {$nline + $first_track + $position * $pitch_track}]]
}

set pslots [align_row $pslots $pline]
set nslots [align_row $nslots $nline]

# cells

load binmod_core
foreach slot [concat $pslots $nslots] {
    set cell [dict get $slot cell]
    lassign [dict get $cell bbox] bx0 by0 bx1 by1
    set ox [dict get $slot ox]
    set oy [dict get $slot oy]
    set flip [dict get $slot flip]
    set vflip [dict get $slot vflip]
    set llx [snap [expr {$flip ? $ox - $bx1 : $ox + $bx0}]]
    set lly [snap [expr {$vflip ? $oy - $by1 : $oy + $by0}]]
    set orient [lindex {{} h v 180} [expr {$flip + 2 * $vflip}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell [dict get $cell def] {*}$orient
}

# row extents
proc row_extent {slots {what diff}} {
    set x0 1e9 ; set x1 -1e9 ; set y0 1e9 ; set y1 -1e9
    foreach slot $slots {
        lassign [dict get $slot cell $what] dx0 dy0 dx1 dy1
        set a [xt $slot $dx0] ; set b [xt $slot $dx1]
        set x0 [expr {min($x0, $a, $b)}] ; set x1 [expr {max($x1, $a, $b)}]
        set c [yt $slot $dy0] ; set d [yt $slot $dy1]
        set y0 [expr {min($y0, $c, $d)}] ; set y1 [expr {max($y1, $c, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}
lassign [row_extent $pslots] px0 py0 px1 py1
lassign [row_extent $nslots] nx0 ny0 nx1 ny1
lassign [row_extent $pslots body] - - - ptop
lassign [row_extent $nslots body] - nbottom - -
lassign [row_extent [lmap slot $pslots {expr {[string match *pmos [dict get $slot type]] ? $slot : [continue]}}]] wx0 - wx1 -
set left [expr {min($px0, $nx0) - 1.2}]
set right [expr {max($px1, $nx1) + 1.2}]

# taps and rails

# The n-well tap runs along the top of the upper row's PMOS and the
# substrate tap along the bottom of the lower row; each carries its rail on
# Metal1. The NMOS at the upper row's ends have substrate taps of their own
# beside the n-well tap, joined to the lower VSS rail by Metal2 straps at the
# cell's edges. Taps are 1 um tall (NBL.a on ntap1).
set tap_gap 0.4
set over_top [expr {$pline + $over_first + ($over_tracks - 1) * $pitch_track + 0.15}]
set ntap_y0 [snap [expr {max($ptop, $over_top) + $tap_gap}]]
set ntap_y1 [snap [expr {$ntap_y0 + 1.0}]]
set ptap_y1 [snap [expr {$nbottom - $tap_gap}]]
set ptap_y0 [snap [expr {$ptap_y1 - 1.0}]]

set nwell_x0 [expr {$wx0 - 0.4}]
set nwell_x1 [expr {$wx1 + 0.4}]
tap nsd nsc [expr {$nwell_x0 + 0.3}] $ntap_y0 [expr {$nwell_x1 - 0.3}] $ntap_y1
tap psd psc $left $ptap_y0 $right $ptap_y1
rect nwell $nwell_x0 [expr {$py0 - 0.4}] $nwell_x1 [expr {$ntap_y1 + 0.4}]
foreach {edge end strap} [list $left [expr {$nwell_x0 - 0.6}] [expr {$left + 0.25}] \
        $right [expr {$nwell_x1 + 0.6}] [expr {$right - 0.25}]] {
    if {abs($end - $edge) < 1.5} continue
    tap psd psc $edge $ntap_y0 $end $ntap_y1
    rect m2 [expr {$strap - 0.15}] [expr {($ptap_y0 + $ptap_y1) / 2.0}] \
        [expr {$strap + 0.15}] [expr {($ntap_y0 + $ntap_y1) / 2.0}]
    via 1 $strap [expr {($ptap_y0 + $ptap_y1) / 2.0}] 0.15 0.15
    via 1 $strap [expr {($ntap_y0 + $ntap_y1) / 2.0}] 0.15 0.15
}

# device wiring

# Rail columns run on Metal1 straight to their tap, away from the channel.
# Every other column gets a short Metal1 stub on the rail side and a Metal2
# pad for the minimum area rule, then a stub to its track. A dummy is one
# block of Metal1 from its contacts to the rail.
set wire [dict create]
proc add_wire {net layer length} {
    global wire
    if {![dict exists $wire $net $layer]} { dict set wire $net $layer 0.0 }
    dict set wire $net $layer [expr {[dict get $wire $net $layer] + abs($length)}]
}

proc wire_row {slots side} {
    global rails ntap_y0 ptap_y1
    if {$side eq "p"} {
        set raily [expr {$ntap_y0 + 0.5}] ; set away 1
    } else {
        set raily [expr {$ptap_y1 - 0.5}] ; set away -1
    }
    foreach slot $slots {
        set rail [rail_of [dict get $slot type]]
        set pin [slot_pins $slot]
        set cy [yt $slot [dict get $pin cy]]
        set xs [lmap column [dict get $pin columns] {lindex $column 0}]
        if {[dict get $slot dummy]} {
            foreach x $xs {
                rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
            }
            rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $cy \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $raily
            continue
        }
        foreach column [dict get $pin columns] {
            lassign $column x net
            rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
            if {$net eq $rail} {
                rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] $raily
                continue
            }
            if {$net in $rails} { error "[dict get $slot key] has $net on a signal column" }
            rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $away * 0.35}]
            stub $side $x $cy $net
        }
        # The gate leaves its end contact toward the channel and turns to a
        # via beside the device. A bar level with the contacts would pass
        # too close to the contact columns of a narrow device.
        set xg [dict get $pin xg]
        set gy [yt $slot [dict get $pin gy]]
        set by [expr {$gy - $away * 0.3}]
        lassign [lsort -real [dict get $pin gx]] ga gb
        if {[inner_gate $slot]} {
            set ga [expr {$xg - 0.105}]
            set gb [expr {$xg + 0.105}]
        } elseif {[dict get $slot nf] == 1} {
            set ga [expr {$ga - 0.05}]
            set gb [expr {$gb + 0.05}]
        } elseif {[dict get $slot flip]} {
            set ga [expr {$gb - 0.16}]
            set gb [tcl::mathfunc::max {*}$xs]
        } else {
            set gb [expr {$ga + 0.16}]
            set ga [tcl::mathfunc::min {*}$xs]
        }
        rect m1 $ga $gy $gb $by
        rect m1 $xg [expr {$by - 0.08}] [expr {$xg < $ga ? $gb : $ga}] [expr {$by + 0.08}]
        # Lower-row gate pads reach away from the channel, so the first track
        # can come closer.
        if {$side eq "p"} {
            via 1 $xg $by
        } else {
            via 1 $xg $by 0.45 0.15
        }
        stub $side $xg $by [dict get $pin gate] [expr {$side eq "n"}]
    }
}

# Vertical from a pin at (x, y) to its net's track: Metal2 from the upper
# row, down to the channel or up to a track over the row, and a via stack
# with Metal4 up from the lower row. Where the partner of a matched net lies
# further on, the stub runs on past its own track to the partner's, so both
# nets have the same length on each layer.
proc stub {side x y net {gate 0}} {
    global partner
    set ty [track_y $net]
    set end $ty
    if {[dict exists $partner $net]} {
        set other [track_y [dict get $partner $net]]
        if {($side eq "p" && $other < $ty) || ($side eq "n" && $other > $ty)} { set end $other }
    }
    if {$side eq "p" && $ty > $y} {
        rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ty + 0.15}]
        via 2 $x $ty 0.15 0.15
        add_wire $net m2 [expr {$ty - $y}]
    } elseif {$side eq "p"} {
        rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$end - 0.15}]
        via 2 $x $ty 0.15 0.15
        add_wire $net m2 [expr {$y - $end}]
    } else {
        if {$gate} {
            via 2 $x $y 0.55 0.15
            via 3 $x $y 0.55 0.15
        } else {
            via 2 $x $y
            via 3 $x $y
        }
        rect m4 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$end + 0.15}]
        via 3 $x $ty 0.15 0.15
        add_wire $net m4 [expr {$end - $y}]
    }
    track_reach $net $x
}

set reach [dict create]
proc track_reach {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}

wire_row $pslots p
wire_row $nslots n

# tracks and port labels
foreach net [dict keys $reach] {
    lassign [dict get $spans $net] low high
    set ty [track_y $net]
    rect m3 [expr {$low - 0.2}] [expr {$ty - 0.15}] [expr {$high + 0.2}] [expr {$ty + 0.15}]
    add_wire $net m3 [expr {$high - $low + 0.4}]
}

set index 1
foreach port $ports {
    if {$port eq "VDD"} {
        box values [snap [expr {$nwell_x0 + 0.3}]]um ${ntap_y0}um [snap [expr {$nwell_x1 - 0.3}]]um ${ntap_y1}um
        label VDD c m1
    } elseif {$port eq "VSS"} {
        box values ${left}um ${ptap_y0}um ${right}um ${ptap_y1}um
        label VSS c m1
    } elseif {[dict exists $reach $port]} {
        lassign [dict get $reach $port] low high
        set ty [track_y $port]
        box values ${low}um [snap [expr {$ty - 0.15}]]um ${high}um [snap [expr {$ty + 0.15}]]um
        label $port c m3
    } else {
        error "port $port has no wire to label"
    }
    select area label
    port make $index
    select clear
    incr index
}

# checks and output

select top cell
set bounds [box values]
set area [expr {([lindex $bounds 2] - [lindex $bounds 0]) * ([lindex $bounds 3] - [lindex $bounds 1])}]
puts [format "binmod_core: %.2f x %.2f um, %.0f um2, %d tracks in the channel and %d over the upper row, rows %.2f and %.2f um long" \
    [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}] $area $tracks $over_tracks \
    [expr {$px1 - $px0}] [expr {$nx1 - $nx0}]]
foreach net [lsort [dict keys $wire]] {
    set parts {}
    foreach layer {m2 m3 m4} {
        if {[dict exists $wire $net $layer]} { lappend parts [format "%s %.2f" $layer [dict get $wire $net $layer]] }
    }
    puts "wire $net: [join $parts {, }] um"
}

finish $gdsout
quit -noprompt
