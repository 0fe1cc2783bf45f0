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

# The small leaves are two rows with a channel of Metal3 tracks between their
# gate contacts: PMOS along the top under the n-well tap, NMOS along the
# bottom over the substrate tap, one track a net. Upper-row pins reach their
# track on Metal2 and lower-row pins on Metal4, as in the core, so any pin can
# reach any track. A row is a list of device names, and those after "|" are
# mirrored.
namespace eval rows {
    variable gap 0.3
    variable gate_offset 0.45
    variable via_margin 0.405
    variable pitch 0.51
    variable first_track 0.85
    variable track_gap 0.9
    variable tap_gap 0.4
}

proc rows::devices {subckts cell} {
    set devices [dict create]
    foreach words [dict get $subckts $cell lines] {
        set name [string tolower [lindex $words 0]]
        if {![regexp {^xm\d+$} $name]} continue
        set params [dict create type [string tolower [lindex $words 5]] nets [lrange $words 1 4]]
        foreach item [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $item -> key value]} {
                dict set params [string tolower $key] [magic::spice2float $value]
            }
        }
        dict set devices [string range $name 1 end] $params
    }
    return $devices
}

proc rows::width {device} {
    set w [expr {[dict get $device w] * 1e6 / [dict get $device ng]}]
    set snapped [snap $w]
    if {abs($snapped - $w) > 1e-6} { error "finger width $w um is off the 5 nm grid" }
    return $snapped
}

proc rows::inner_gate {slot} {
    set cell [dict get $slot cell]
    lassign [dict get $cell contacts] cx0 - cx1 -
    set pitch [expr {($cx1 - $cx0 - 0.16) / [dict get $cell nf]}]
    return [expr {$pitch >= 0.85 && [dict get $slot w] >= 1.0}]
}

proc rows::xt {slot x} {
    if {[dict get $slot flip]} { return [expr {[dict get $slot ox] - $x}] }
    return [expr {[dict get $slot ox] + $x}]
}

proc rows::yt {slot y} {
    if {[dict get $slot vflip]} { return [expr {[dict get $slot oy] - $y}] }
    return [expr {[dict get $slot oy] + $y}]
}

# Slots of one row, left to right, with the gate contacts on one line and
# the gate via beside each device that has no room under a middle finger.
proc rows::place {devices row side} {
    variable gap
    variable via_margin
    set slots {}
    set cursor 0.0
    set flip 0
    foreach name $row {
        if {$name eq "|"} { set flip 1 ; continue }
        set key [string tolower $name]
        if {![dict exists $devices $key]} { error "device $name is placed but not in the netlist" }
        set device [dict get $devices $key]
        set type [dict get $device type]
        if {[string match *pmos $type] != ($side eq "p")} { error "device $name is in the wrong row" }
        set w [rows::width $device]
        set l [snap [expr {[dict get $device l] * 1e6}]]
        set nf [expr {int([dict get $device ng])}]
        set cell [device_cell $type $w $l $nf]
        set slot [dict create key $key nets [dict get $device nets] type $type w $w nf $nf \
            cell $cell flip $flip vflip [expr {$side eq "p"}]]
        lassign [dict get $cell diff] dx0 - dx1 -
        set beside [expr {![rows::inner_gate $slot]}]
        if {$beside && !$flip} { set cursor [expr {$cursor + $via_margin}] }
        dict set slot ox [snap [expr {$flip ? $cursor + $dx1 : $cursor - $dx0}]]
        set cursor [expr {$cursor + $dx1 - $dx0}]
        if {$beside && $flip} { set cursor [expr {$cursor + $via_margin}] }
        set cursor [expr {$cursor + $gap}]
        lappend slots $slot
    }
    return $slots
}

proc rows::shift {slots dx gateline} {
    set result {}
    foreach slot $slots {
        dict set slot ox [snap [expr {[dict get $slot ox] + $dx}]]
        lassign [dict get $slot cell gate] - gy0 - gy1
        set gy [expr {($gy0 + $gy1) / 2.0}]
        dict set slot oy [snap [expr {[dict get $slot vflip] ? $gateline + $gy : $gateline - $gy}]]
        lappend result $slot
    }
    return $result
}

proc rows::extent {slots what} {
    set x0 1e9 ; set x1 -1e9 ; set y0 1e9 ; set y1 -1e9
    foreach slot $slots {
        lassign [dict get $slot cell $what] dx0 dy0 dx1 dy1
        foreach x [list [rows::xt $slot $dx0] [rows::xt $slot $dx1]] {
            set x0 [expr {min($x0, $x)}] ; set x1 [expr {max($x1, $x)}]
        }
        foreach y [list [rows::yt $slot $dy0] [rows::yt $slot $dy1]] {
            set y0 [expr {min($y0, $y)}] ; set y1 [expr {max($y1, $y)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Source and drain columns (drain first, from the generator's left), the
# gate via and the gate contact of a placed slot
proc rows::pins {slot} {
    variable gate_offset
    set cell [dict get $slot cell]
    lassign [dict get $cell contacts] cx0 cy0 cx1 cy1
    set nf [dict get $cell nf]
    set pitch [expr {($cx1 - $cx0 - 0.16) / $nf}]
    lassign [dict get $slot nets] drain gate source
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [list [rows::xt $slot [expr {$cx0 + 0.08 + $i * $pitch}]] \
            [expr {$i % 2 ? $source : $drain}]]
    }
    set xs [lsort -real [lmap column $columns {lindex $column 0}]]
    lassign [dict get $cell gate] gx0 gy0 gx1 gy1
    if {[rows::inner_gate $slot]} {
        set xg [rows::xt $slot [expr {$cx0 + 0.08 + (($nf - 1) / 2 + 0.5) * $pitch}]]
    } elseif {[dict get $slot flip]} {
        set xg [expr {[lindex $xs end] + $gate_offset}]
    } else {
        set xg [expr {[lindex $xs 0] - $gate_offset}]
    }
    return [dict create columns $columns xs $xs cy [rows::yt $slot [expr {($cy0 + $cy1) / 2.0}]] \
        xg $xg gy [rows::yt $slot [expr {($gy0 + $gy1) / 2.0}]] \
        gx [lsort -real [list [rows::xt $slot $gx0] [rows::xt $slot $gx1]]] gate $gate]
}

# Draws a leaf from its netlist. options: cell, netlist, prow, nrow, top
# (the n-well and upper rail), bottom (the lower rail), order (tracks from the
# bottom up, a pair in braces sharing one), ports (net to west, east or
# north), align (centre or left) and tap_span (the distance from the bottom
# of the substrate tap to the top of the n-well tap, where a height is set).
proc rows::draw {options} {
    variable pitch
    variable first_track
    variable track_gap
    variable tap_gap
    set cell [dict get $options cell]
    set subckts [read_subckts [dict get $options netlist]]
    set devices [rows::devices $subckts $cell]
    set ports [dict get $subckts $cell ports]
    set top [dict get $options top]
    set bottom [dict get $options bottom]
    set edges [dict get $options ports]
    set rails [list $top $bottom]

    # placement
    set pslots [rows::place $devices [dict get $options prow] p]
    set nslots [rows::place $devices [dict get $options nrow] n]
    set placed [lmap slot [concat $pslots $nslots] {dict get $slot key}]
    foreach key [dict keys $devices] {
        if {$key ni $placed} { error "device $key is in the netlist but has no place" }
    }
    foreach slot [concat $pslots $nslots] {
        set body [lindex [dict get $slot nets] 3]
        set rail [expr {[string match *pmos [dict get $slot type]] ? $top : $bottom}]
        if {$body ne $rail} { error "body of [dict get $slot key] is on $body, not $rail" }
    }
    set align centre
    if {[dict exists $options align]} { set align [dict get $options align] }
    foreach side {p n} {
        set slots [set ${side}slots]
        lassign [rows::extent [rows::shift $slots 0 0] diff] x0 - x1 -
        set dx [expr {$align eq "left" ? -$x0 : -($x0 + $x1) / 2.0}]
        set ${side}slots [rows::shift $slots $dx 0]
    }

    # tracks
    set spans [dict create]
    foreach slot [concat $pslots $nslots] {
        set pin [rows::pins $slot]
        foreach column [dict get $pin columns] {
            lassign $column x net
            if {$net in $rails} continue
            dict lappend spans $net $x
        }
        dict lappend spans [dict get $pin gate] [dict get $pin xg]
    }
    # A side with ports gets room for their pads beyond the gate vias.
    lassign [rows::extent [concat $pslots $nslots] diff] dx0 - dx1 -
    set sides [dict values $edges]
    set left [snap [expr {$dx0 - ("west" in $sides ? 1.5 : 1.2)}]]
    set right [snap [expr {$dx1 + ("east" in $sides ? 1.5 : 1.2)}]]
    foreach net [dict keys $spans] {
        set xs [dict get $spans $net]
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $edges $net]} {
            switch [dict get $edges $net] {
                west { set low $left }
                east { set high $right }
            }
        }
        dict set spans $net [list $low $high]
    }
    set track_of [dict create]
    set ends {}
    set order {}
    if {[dict exists $options order]} { set order [dict get $options order] }
    foreach entry $order {
        foreach net $entry {
            if {![dict exists $spans $net]} { error "track for $net, which has no pin" }
            lassign [dict get $spans $net] a0 a1
            foreach other $entry {
                if {$other eq $net} break
                lassign [dict get $spans $other] b0 b1
                if {$a0 <= $b1 + $track_gap && $a1 >= $b0 - $track_gap} { error "$entry overlap on one track" }
            }
            dict set track_of $net [llength $ends]
        }
        lappend ends 1e9
    }
    set rest [lmap net [dict keys $spans] {expr {[dict exists $track_of $net] ? [continue] : $net}}]
    set fixed [llength $ends]
    foreach entry [lsort -real -index 1 [lmap net $rest {list $net [lindex [dict get $spans $net] 0]}]] {
        lassign $entry net low
        set chosen -1
        for {set k $fixed} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $track_gap < $low} { set chosen $k ; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends 0
        }
        lset ends $chosen [lindex [dict get $spans $net] 1]
        dict set track_of $net $chosen
    }
    set tracks [llength $ends]
    foreach a [dict keys $edges] {
        foreach b [dict keys $edges] {
            if {$a ne $b && [dict get $edges $a] eq [dict get $edges $b] && [dict get $edges $a] ne "north" &&
                abs([dict get $track_of $a] - [dict get $track_of $b]) < 2} {
                error "ports $a and $b need a track between them for their pads"
            }
        }
    }
    set nline 0.0
    set pline [snap [expr {$first_track + ($tracks - 1) * $pitch + 0.55}]]
    set pslots [rows::shift $pslots 0 $pline]
    set nslots [rows::shift $nslots 0 $nline]

    # cells
    load $cell
    foreach slot [concat $pslots $nslots] {
        set def [dict get $slot cell]
        lassign [dict get $def bbox] bx0 by0 bx1 by1
        set ox [dict get $slot ox]
        set oy [dict get $slot oy]
        set flip [dict get $slot flip]
        set vflip [dict get $slot vflip]
        set llx [snap [expr {$flip ? $ox - $bx1 : $ox + $bx0}]]
        set lly [snap [expr {$vflip ? $oy - $by1 : $oy + $by0}]]
        box values ${llx}um ${lly}um ${llx}um ${lly}um
        getcell [dict get $def def] {*}[lindex {{} h v 180} [expr {$flip + 2 * $vflip}]]
    }

    # taps, well and rails
    lassign [rows::extent $pslots diff] - py0 - -
    lassign [rows::extent $pslots body] - - - ptop
    lassign [rows::extent $nslots body] - nbottom - -
    set ptap_y1 [snap [expr {$nbottom - $tap_gap}]]
    set ptap_y0 [snap [expr {$ptap_y1 - 1.0}]]
    set ntap_y0 [snap [expr {$ptop + $tap_gap}]]
    if {[dict exists $options tap_span]} {
        set stretched [snap [expr {$ptap_y0 + [dict get $options tap_span] - 1.0}]]
        if {$stretched < $ntap_y0} { error "$cell needs [expr {$ntap_y0 + 1.0 - $ptap_y0}] um between its taps" }
        set ntap_y0 $stretched
    }
    set ntap_y1 [snap [expr {$ntap_y0 + 1.0}]]
    set ceiling [snap [expr {$ntap_y1 + 0.4}]]
    # The well stops 0.6 um short of the sides, so a neighbour's substrate
    # tap can abut.
    tap psd psc $left $ptap_y0 $right $ptap_y1
    tap nsd nsc [expr {$left + 1.0}] $ntap_y0 [expr {$right - 1.0}] $ntap_y1
    rect nwell [expr {$left + 0.6}] [expr {$py0 - 0.4}] [expr {$right - 0.6}] $ceiling
    rect m1 $left $ntap_y0 $right $ceiling

    # device wiring
    set reach [dict create]
    foreach side {p n} {
        set slots [set ${side}slots]
        if {$side eq "p"} {
            set raily [expr {$ntap_y0 + 0.5}] ; set away 1 ; set rail $top
        } else {
            set raily [expr {$ptap_y1 - 0.5}] ; set away -1 ; set rail $bottom
        }
        foreach slot $slots {
            set pin [rows::pins $slot]
            set cy [dict get $pin cy]
            foreach column [dict get $pin columns] {
                lassign $column x net
                rect m2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
                if {$net eq $rail} {
                    rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] $raily
                    continue
                }
                if {$net in $rails} { error "[dict get $slot key] has $net on a signal column" }
                rect m1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $away * 0.35}]
                rows::stub $side $x $cy [rows::track_y [dict get $track_of $net]] 0
                dict lappend reach $net [list $side $x $cy]
            }
            # gate: from its end contact toward the channel, then to a via
            set xg [dict get $pin xg]
            set gy [dict get $pin gy]
            set by [expr {$gy - $away * 0.3}]
            set xs [dict get $pin xs]
            lassign [dict get $pin gx] ga gb
            if {[rows::inner_gate $slot]} {
                set ga [expr {$xg - 0.105}]
                set gb [expr {$xg + 0.105}]
            } elseif {[dict get $slot nf] == 1} {
                set ga [expr {$ga - 0.05}]
                set gb [expr {$gb + 0.05}]
            } elseif {[dict get $slot flip]} {
                set ga [expr {$gb - 0.16}]
                set gb [lindex $xs end]
            } else {
                set gb [expr {$ga + 0.16}]
                set ga [lindex $xs 0]
            }
            rect m1 $ga $gy $gb $by
            rect m1 $xg [expr {$by - 0.08}] [expr {$xg < $ga ? $gb : $ga}] [expr {$by + 0.08}]
            set gate [dict get $pin gate]
            if {$gate in $rails} { error "gate of [dict get $slot key] on a rail" }
            if {$side eq "p"} {
                via 1 $xg $by
            } else {
                via 1 $xg $by 0.45 0.15
            }
            rows::stub $side $xg $by [rows::track_y [dict get $track_of $gate]] [expr {$side eq "n"}]
        }
    }

    # tracks
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] low high
        set ty [rows::track_y [dict get $track_of $net]]
        rect m3 $low [expr {$ty - 0.15}] $high [expr {$ty + 0.15}]
    }

    # North ports rise on Metal2 from a drain column of the upper row, whose
    # column has no other Metal2 above it, to a 0.6 um pad on the edge.
    set pads [dict create]
    foreach net [dict keys $edges] {
        set edge [dict get $edges $net]
        if {$edge eq "north"} {
            set columns [lmap item [dict get $reach $net] {expr {[lindex $item 0] eq "p" ? $item : [continue]}}]
            if {![llength $columns]} { error "north port $net has no column in the upper row" }
            lassign [lindex $columns [expr {[llength $columns] / 2}]] - x cy
            rect m2 [expr {$x - 0.1}] $cy [expr {$x + 0.1}] $ceiling
            rect m2 [expr {$x - 0.3}] [expr {$ntap_y0 - 0.2}] [expr {$x + 0.3}] $ceiling
            dict set pads $net [list m2 [snap [expr {$x - 0.3}]] [snap [expr {$ntap_y0 - 0.2}]] [snap [expr {$x + 0.3}]] $ceiling]
        } else {
            set ty [rows::track_y [dict get $track_of $net]]
            if {$edge eq "west"} {
                set x0 $left ; set x1 [expr {$left + 0.5}]
            } else {
                set x0 [expr {$right - 0.5}] ; set x1 $right
            }
            rect m3 $x0 [expr {$ty - 0.25}] $x1 [expr {$ty + 0.25}]
            dict set pads $net [list m3 [snap $x0] [snap [expr {$ty - 0.25}]] [snap $x1] [snap [expr {$ty + 0.25}]]]
        }
    }
    dict set pads $top [list m1 $left $ntap_y0 $right $ceiling]
    dict set pads $bottom [list m1 $left $ptap_y0 $right $ptap_y1]

    # labels
    set index 1
    foreach port $ports {
        if {![dict exists $pads $port]} { error "port $port has no pad" }
        lassign [dict get $pads $port] layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $port c $layer
        select area label
        port make $index
        select clear
        incr index
    }

    lassign [cell_box] bx0 by0 bx1 by1
    puts [format "%s: %.2f x %.2f um, %d tracks" $cell [expr {$bx1 - $bx0}] [expr {$by1 - $by0}] $tracks]
    foreach port $ports {
        lassign [dict get $pads $port] layer x0 y0 x1 y1
        puts [format "port %s %s: (%.3f, %.3f) to (%.3f, %.3f) um from the lower-left corner" $port $layer \
            [expr {$x0 - $bx0}] [expr {$y0 - $by0}] [expr {$x1 - $bx0}] [expr {$y1 - $by0}]]
    }
}

proc rows::track_y {position} {
    variable first_track
    variable pitch
    return [snap [expr {$first_track + $position * $pitch}]]
}

# Metal2 from an upper-row pin down to its track, or a via stack and Metal4
# up from a lower-row pin
proc rows::stub {side x y ty gate} {
    if {$side eq "p"} {
        rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ty - 0.15}]
        via 2 $x $ty 0.15 0.15
        return
    }
    if {$gate} {
        via 2 $x $y 0.55 0.15
        via 3 $x $y 0.55 0.15
    } else {
        via 2 $x $y
        via 3 $x $y
    }
    rect m4 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ty + 0.15}]
    via 3 $x $ty 0.15 0.15
}
