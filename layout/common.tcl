# Procedures that the block scripts share; each script sources this file

# netlist reading

proc read_subckts {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] "\n"] {
        set line [string trim $line]
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    set subckts [dict create]
    set current ""
    foreach line $lines {
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            dict set subckts $current ports [lrange $words 2 end]
            dict set subckts $current lines {}
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with subckts $current { lappend lines $words }
        }
    }
    return $subckts
}

# geometry helpers

proc snap {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A via with a vertical pad of each metal, reaching down and up from the
# via's centre. Pads of 0.7 um meet the minimum area rule alone; a pad that
# lies on a track is kept to the track's width.
proc via {level x y {down 0.35} {up 0.35}} {
    set lower [dict get {1 m1 2 m2 3 m3} $level]
    set upper [dict get {1 m2 2 m3 3 m4} $level]
    rect $lower [expr {$x - 0.105}] [expr {$y - $down}] [expr {$x + 0.105}] [expr {$y + $up}]
    rect $upper [expr {$x - 0.105}] [expr {$y - $down}] [expr {$x + 0.105}] [expr {$y + $up}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc cell_box {} {
    select top cell
    set b [box values]
    select clear
    return $b
}

proc bbox_of {types} {
    set result {}
    foreach type $types {
        select top cell
        select area $type
        set b [select bbox]
        select clear
        if {[llength $b] != 4} continue
        if {$result eq {}} {
            set result $b
        } else {
            set result [list [expr {min([lindex $result 0], [lindex $b 0])}] \
                [expr {min([lindex $result 1], [lindex $b 1])}] \
                [expr {max([lindex $result 2], [lindex $b 2])}] \
                [expr {max([lindex $result 3], [lindex $b 3])}]]
        }
    }
    return $result
}

# device cells

# Draws one device cell with the kit's generator in a scratch cell and
# measures it: cell box, diffusion, contact columns and gate contacts, all in
# the cell's own coordinates. Every cell has its gate contacts on top, and a
# cell whose gate must face down is placed upside down. The generator's own
# bottom contacts come too close to the contact columns of a narrow device.
set cellcache [dict create]
proc device_cell {type w l nf} {
    global cellcache
    set key "$type $w $l $nf"
    if {[dict exists $cellcache $key]} { return [dict get $cellcache $key] }
    # A finger under 0.3 um has dog-bone contacts, which the generator puts
    # too close to the gate contact; move the gate contact out.
    set extra {}
    if {$w < 0.3} { set extra {gate_to_polycont 0.3} }
    load scratch
    box values 0 0 0 0
    set instance scratch[dict size $cellcache]
    magic::gencell sg13g2::$type $instance \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viagate 0 viasrc 100 viadrn 100 conn_gates [expr {$nf > 1}] full_metal 1 {*}$extra
    select cell $instance
    set def [instance list celldef $instance]
    load $def
    set p [string index $type end-3]
    set cell [dict create def $def nf $nf \
        bbox [cell_box] \
        diff [bbox_of [list ${p}diff ${p}dc ${p}fet]] \
        body [bbox_of [list ${p}diff ${p}dc ${p}fet poly pc]] \
        contacts [bbox_of ${p}dc] \
        gate [bbox_of pc]]
    dict set cellcache $key $cell
    return $cell
}

# A tap: diffusion, its contact array and Metal1 over it
proc tap {diffusion contact xa y0 xb y1} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect m1 $x0 $y0 $x1 $y1
}

# Magic's DRC count on the top cell, then the GDS
proc finish {gdsout} {
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    puts "Magic DRC errors: $errors"
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts "Magic DRC rule $why: [llength $boxes], first at [lindex $boxes 0]"
        }
    }
    gds write $gdsout
    puts "wrote $gdsout"
}

# two-row leaves

# The DAC and the clock buffer are two rows with a channel of Metal3 tracks
# between their gate contacts. A slot is one placed device.

proc leaf_devices {subckts cell} {
    set devices [dict create]
    foreach words [dict get $subckts $cell lines] {
        if {![regexp -nocase {^x(m\d+)$} [lindex $words 0] -> name]} continue
        set params [dict create type [string tolower [lindex $words 5]] nets [lrange $words 1 4]]
        foreach item [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $item -> key value]} { dict set params [string tolower $key] [magic::spice2float $value] }
        }
        dict set devices [string tolower $name] $params
    }
    return $devices
}

proc check_placed {devices slots} {
    foreach key [dict keys $devices] {
        if {$key ni [lmap slot $slots {dict get $slot key}]} { error "device $key is in the netlist but has no place" }
    }
}

# Places one device of the upper (PMOS, upside down) or lower row right of
# the cursor and moves the cursor on. The gate via goes beside the device,
# which takes 0.405 um, or under its middle finger.
proc place_device {devices name row mirrored cursor_name {via beside}} {
    upvar $cursor_name cursor
    set key [string tolower $name]
    if {![dict exists $devices $key]} { error "device $name is placed but not in the netlist" }
    set device [dict get $devices $key]
    set type [dict get $device type]
    if {[string match *pmos $type] != ($row eq "upper")} { error "device $name is in the wrong row" }
    set nf [expr {int([dict get $device ng])}]
    set w [expr {[dict get $device w] * 1e6 / $nf}]
    if {abs([snap $w] - $w) > 1e-6} { error "finger width $w um of $name is off the 5 nm grid" }
    set cell [device_cell $type [snap $w] [snap [expr {[dict get $device l] * 1e6}]] $nf]
    lassign [dict get $cell diff] dx0 - dx1 -
    if {$via eq "beside" && !$mirrored} { set cursor [expr {$cursor + 0.405}] }
    set ox [snap [expr {$mirrored ? $cursor + $dx1 : $cursor - $dx0}]]
    set cursor [expr {$cursor + $dx1 - $dx0 + ($via eq "beside" && $mirrored ? 0.405 : 0) + 0.3}]
    return [dict create key $key nets [dict get $device nets] nf $nf cell $cell via $via \
        flip $mirrored vflip [expr {$row eq "upper"}] ox $ox oy 0.0]
}

proc slot_x {slot x} { expr {[dict get $slot flip] ? [dict get $slot ox] - $x : [dict get $slot ox] + $x} }
proc slot_y {slot y} { expr {[dict get $slot vflip] ? [dict get $slot oy] - $y : [dict get $slot oy] + $y} }

# Shifts a row by dx and puts its gate contacts on one line
proc move_row {slots dx gateline} {
    lmap slot $slots {
        dict set slot ox [snap [expr {[dict get $slot ox] + $dx}]]
        lassign [dict get $slot cell gate] - gy0 - gy1
        set gy [expr {($gy0 + $gy1) / 2.0}]
        dict set slot oy [snap [expr {[dict get $slot vflip] ? $gateline + $gy : $gateline - $gy}]]
    }
}

# Box of the slots' diffusion (diff) or diffusion and poly (body)
proc slots_extent {slots what} {
    set xs {} ; set ys {}
    foreach slot $slots {
        lassign [dict get $slot cell $what] x0 y0 x1 y1
        lappend xs [slot_x $slot $x0] [slot_x $slot $x1]
        lappend ys [slot_y $slot $y0] [slot_y $slot $y1]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc draw_device {slot} {
    lassign [dict get $slot cell bbox] bx0 by0 bx1 by1
    dict with slot {
        set llx [snap [expr {$flip ? $ox - $bx1 : $ox + $bx0}]]
        set lly [snap [expr {$vflip ? $oy - $by1 : $oy + $by0}]]
        box values ${llx}um ${lly}um ${llx}um ${lly}um
        getcell [dict get $cell def] {*}[lindex {{} h v 180} [expr {$flip + 2 * $vflip}]]
    }
}

proc track_at {tracks net} {
    if {![dict exists $tracks $net]} { error "net $net has no track" }
    return [snap [expr {0.85 + [dict get $tracks $net] * 0.51}]]
}

proc draw_track {tracks net x0 x1} {
    set y [track_at $tracks $net]
    rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Metal2 down from an upper-row pin, or a via stack and Metal4 up from a
# lower-row pin, to the track at ty
proc pin_to_track {upper x y ty {gate 0}} {
    if {$upper} {
        rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ty - 0.15}]
    } else {
        via 2 $x $y [expr {$gate ? 0.55 : 0.35}] [expr {$gate ? 0.15 : 0.35}]
        via 3 $x $y [expr {$gate ? 0.55 : 0.35}] [expr {$gate ? 0.15 : 0.35}]
        rect m4 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ty + 0.15}]
    }
    via [expr {$upper ? 2 : 3}] $x $ty 0.15 0.15
}

# Wires one device: rail columns to the tap at rail_y, the other columns and
# the gate to their tracks. Each pin's x goes into reach under its net.
proc wire_device {slot rail rail_y tracks reach_name} {
    upvar $reach_name reach
    if {[lindex [dict get $slot nets] 3] ne $rail} { error "body of [dict get $slot key] is not on $rail" }
    lassign [dict get $slot nets] drain gate source
    lassign [dict get $slot cell contacts] cx0 cy0 cx1 cy1
    set nf [dict get $slot nf]
    set pitch [expr {($cx1 - $cx0 - 0.16) / $nf}]
    set upper [dict get $slot vflip]
    set away [expr {$upper ? 1 : -1}]
    set cy [slot_y $slot [expr {($cy0 + $cy1) / 2.0}]]

    # columns, drain first from the generator's left
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [slot_x $slot [expr {$cx0 + 0.08 + $i * $pitch}]]
        set net [expr {$i % 2 ? $source : $drain}]
        lappend xs $x
        rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
        if {$net eq $rail} {
            rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] $rail_y
            continue
        }
        rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $away * 0.35}]
        pin_to_track $upper $x $cy [track_at $tracks $net]
        dict lappend reach $net $x
    }
    set xs [lsort -real $xs]

    # gate, from its end contact toward the channel and across to the via
    lassign [dict get $slot cell gate] gx0 gy0 gx1 gy1
    lassign [lsort -real [list [slot_x $slot $gx0] [slot_x $slot $gx1]]] ga gb
    set gy [slot_y $slot [expr {($gy0 + $gy1) / 2.0}]]
    set by [expr {$gy - $away * 0.3}]
    set flip [dict get $slot flip]
    set xg [expr {$flip ? [lindex $xs end] + 0.45 : [lindex $xs 0] - 0.45}]
    if {[dict get $slot via] eq "middle"} {
        set xg [slot_x $slot [expr {$cx0 + 0.08 + (($nf - 1) / 2 + 0.5) * $pitch}]]
        lassign [list [expr {$xg - 0.105}] [expr {$xg + 0.105}]] ga gb
    } elseif {$nf == 1} {
        lassign [list [expr {$ga - 0.05}] [expr {$gb + 0.05}]] ga gb
    } elseif {$flip} {
        lassign [list [expr {$gb - 0.16}] [lindex $xs end]] ga gb
    } else {
        lassign [list [lindex $xs 0] [expr {$ga + 0.16}]] ga gb
    }
    rect m1 $ga $gy $gb $by
    rect m1 $xg [expr {$by - 0.08}] [expr {$xg < $ga ? $gb : $ga}] [expr {$by + 0.08}]
    via 1 $xg $by [expr {$upper ? 0.35 : 0.45}] [expr {$upper ? 0.35 : 0.15}]
    pin_to_track $upper $xg $by [track_at $tracks $gate] [expr {!$upper}]
    dict lappend reach $gate $xg
}

# A 0.5 um Metal3 pad on a track's end, from x0 to x1
proc edge_pad {tracks net x0 x1} {
    set y [track_at $tracks $net]
    rect m3 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    return [list m3 [snap $x0] [snap [expr {$y - 0.25}]] [snap $x1] [snap [expr {$y + 0.25}]]]
}

# Port labels in the netlist's order, with the cell's size and pins in the log
proc label_ports {cell ports pads tracks} {
    lassign [cell_box] bx0 by0 bx1 by1
    puts [format "%s: %.2f x %.2f um, %d tracks" $cell [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $tracks]
    set index 0
    foreach port $ports {
        if {![dict exists $pads $port]} { error "port $port has no pad" }
        lassign [dict get $pads $port] layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $port c $layer
        select area label
        port make [incr index]
        select clear
        puts [format "port %s %s: (%.3f, %.3f) to (%.3f, %.3f) um from the lower-left corner" $port $layer \
            [expr {$x0 - $bx0}] [expr {$y0 - $by0}] [expr {$x1 - $bx0}] [expr {$y1 - $by0}]]
    }
}

# The substrate tap 0.4 um under the lower row and the n-well tap 0.4 um over
# the upper row or, given a pitch, that far above the bottom of the
# substrate tap. The well stops 0.6 um short of the sides, so a neighbour's
# substrate tap can abut. Returns ptap_y0 ptap_y1 ntap_y0 ceiling.
proc row_taps {cell upper lower left right {pitch ""}} {
    lassign [slots_extent $upper diff] - well_y0 - -
    lassign [slots_extent $upper body] - - - upper_top
    lassign [slots_extent $lower body] - lower_bottom - -
    set ptap_y1 [snap [expr {$lower_bottom - 0.4}]]
    set ptap_y0 [snap [expr {$ptap_y1 - 1.0}]]
    if {$pitch eq ""} {
        set ntap_y0 [snap [expr {$upper_top + 0.4}]]
    } else {
        set ntap_y0 [snap [expr {$ptap_y0 + $pitch - 1.0}]]
        if {$ntap_y0 < $upper_top + 0.4} { error "$cell needs more than $pitch um between its taps" }
    }
    set ntap_y1 [snap [expr {$ntap_y0 + 1.0}]]
    set ceiling [snap [expr {$ntap_y1 + 0.4}]]
    tap psd psc $left $ptap_y0 $right $ptap_y1
    tap nsd nsc [expr {$left + 1.0}] $ntap_y0 [expr {$right - 1.0}] $ntap_y1
    rect nwell [expr {$left + 0.6}] [expr {$well_y0 - 0.4}] [expr {$right - 0.6}] $ceiling
    rect m1 $left $ntap_y0 $right $ceiling
    return [list $ptap_y0 $ptap_y1 $ntap_y0 $ceiling]
}
