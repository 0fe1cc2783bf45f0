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
