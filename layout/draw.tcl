# Drawing helpers for the Magic layout scripts (IHP SG13G2)

# coordinates in um, on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# square of side size around a point
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cuts from metal level "from" up to level "to" at one point. Each inner metal gets a pad that is
# narrow in x, so that stacks on neighbouring vertical tracks keep their spacing.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        square via$level $x $y 0.26
    }
}

# kit device generators
proc kit_cell {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# Terminals of a generated MOS, relative to its origin: the x of every source and drain strip (drain
# first, alternating), the y where the strips are labelled, the gate contact and the cell's extent.
# Magic is left editing the cell parent.
proc mos_terminals {cell nf parent} {
    load $cell
    select top cell
    set extent [box values]
    if {$nf == 1} {
        set names {D S}
    } else {
        set names {D0 S1}
    }
    set places {}
    foreach name [concat $names G] {
        findlabel $name
        lappend places [lrange [box values] 0 1]
    }
    load $parent
    lassign [lindex $places 0] x0 ystrip
    set pitch [expr {[lindex $places 1 0] - $x0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x0 + $k * $pitch}]
    }
    return [dict create strips $strips ystrip $ystrip gate [lindex $places 2] \
        bottom [lindex $extent 1] top [lindex $extent 3] left [lindex $extent 0] right [lindex $extent 2]]
}

# A common-centroid fill of a cols x rows grid. Groups are placed from the centre outwards, smallest
# first, each unit with its partner at the point reflection. An odd group's last unit takes one cell of
# a pair and leaves the other as a dummy, and the centre cell (odd grids only) goes to the smallest odd
# group. Returns a dict {col row} -> group, with "dummy" for the cells left over.
proc centroid {cols rows groups} {
    set cx [expr {($cols - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set pairs {}
    set centre {}
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set partner [list [expr {$cols - 1 - $c}] [expr {$rows - 1 - $r}]]
            if {$partner eq [list $c $r]} {
                set centre $partner
            } elseif {[lindex $partner 0] > $c || ([lindex $partner 0] == $c && [lindex $partner 1] > $r)} {
                set distance [expr {hypot($c - $cx, $r - $cy)}]
                set angle [expr {atan2($r - $cy, $c - $cx)}]
                lappend pairs [list $distance $angle [list $c $r] $partner]
            }
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    set order [lsort -integer -stride 2 -index 1 $groups]
    set fill [dict create]
    if {$centre ne {}} {
        foreach {name count} $order {
            if {$count % 2} {
                dict set fill $centre $name
                dict set order $name [expr {$count - 1}]
                break
            }
        }
    }
    set next 0
    foreach {name count} $order {
        while {$count > 0} {
            if {$next >= [llength $pairs]} {
                error "centroid: $cols x $rows cells are too few for $groups"
            }
            lassign [lindex $pairs $next] - - one two
            incr next
            dict set fill $one $name
            dict set fill $two [expr {$count > 1 ? $name : "dummy"}]
            incr count -2
        }
    }
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            if {![dict exists $fill [list $c $r]]} {
                dict set fill [list $c $r] dummy
            }
        }
    }
    return $fill
}

# Magic stamps each structure with the time it was written. Copy the (zeroed) creation date over
# that stamp so that the same script always writes the same bytes.
proc gds_write_fixed {path} {
    gds nodatestamp yes
    gds write $path
    set file [open $path rb]
    set data [read $file]
    close $file
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data "@${at}Sucuc" length kind format
        set length [expr {$length & 0xffff}]
        if {$length == 0} {
            break
        }
        if {$kind == 1 || $kind == 5} {
            set stamp [string range $data [expr {$at + 4}] [expr {$at + 15}]]
            set data [string replace $data [expr {$at + 16}] [expr {$at + 27}] $stamp]
        }
        incr at $length
    }
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# Band routing for the cell scripts. A script sets tracks (band -> nets, top first), track_pitch,
# band_top, device_of (name -> model row drain gate source), terminals, device_gap and well_gap.
set attached [dict create]
proc attach {band net x} {
    dict lappend ::attached [list $band $net] $x
}
proc track_y {band net} {
    set index [lsearch -exact [dict get $::tracks $band] $net]
    if {$index < 0} {
        error "no track for $net in $band"
    }
    return [expr {$::band_top($band) - $index * [dict get $::track_pitch $band]}]
}
proc band_height {band} {
    return [expr {([llength [dict get $::tracks $band]] - 1) * [dict get $::track_pitch $band]}]
}

# Tracks run from their outermost to their innermost attachment; shared ones run on to the seam
proc draw_tracks {shared} {
    dict for {key places} $::attached {
        lassign $key band net
        set x1 [expr {[tcl::mathfunc::min {*}$places] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$places] + 0.3}]
        if {$net in $shared} {
            set x2 0
        }
        hwire m2 [track_y $band $net] $x1 $x2 0.3
    }
    set ::attached [dict create]
}

# A device's strips go down to its source and drain band, its gate up to its gate band
proc wire_device {name origin y sd g drain gate source} {
    set extent $::terminals($name)
    set k 0
    foreach strip [dict get $extent strips] {
        set net [expr {$k % 2 ? $source : $drain}]
        set x [expr {$origin + $strip}]
        set yt [track_y $sd $net]
        vwire m1 $x [expr {$yt - 0.15}] [expr {$y + [dict get $extent ystrip]}] 0.26
        square via1 $x $yt 0.26
        attach $sd $net $x
        incr k
    }
    lassign [dict get $extent gate] gx gy
    set x [expr {$origin + $gx}]
    set yt [track_y $g $gate]
    vwire m1 $x [expr {$y + $gy}] [expr {$yt + 0.15}] 0.26
    square via1 $x $yt 0.26
    attach $g $gate $x
}

# Substrate and well ties, with their strap down to the band's supply track
proc tie {kind x y band} {
    lassign [expr {$kind eq "ptap" ? "psc psd vss" : "nsc nsd vdda"}] contact implant net
    rect $implant [expr {$x - 0.22}] [expr {$y - 0.47}] [expr {$x + 0.22}] [expr {$y + 0.47}]
    rect $contact [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    set yt [track_y $band $net]
    vwire m1 $x [expr {$yt - 0.15}] [expr {$y + 0.45}] 0.3
    square via1 $x $yt 0.26
    attach $band $net $x
}

# Places along a row from the seam outwards: a substrate tie at each end, and each run of PMOS in one
# well with its tie at the run's outer end
proc row_places {row} {
    set x -1.5
    set places {}
    set taps [list ptap [expr {$x - 0.3}]]
    set wells {}
    set x [expr {$x - 1.0}]
    set well {}
    foreach {name info} $::device_of {
        lassign $info model placed
        if {$placed ne $row} {
            continue
        }
        set pmos [expr {$model eq "sg13_lv_pmos"}]
        if {$pmos && $well eq {}} {
            set x [expr {$x - $::well_gap}]
            set well $x
        } elseif {!$pmos && $well ne {}} {
            lappend taps ntap [expr {$x - 0.3}]
            set x [expr {$x - 0.9}]
            lappend wells [list $x $well]
            set x [expr {$x - $::well_gap}]
            set well {}
        }
        set origin [expr {$x - [dict get $::terminals($name) right]}]
        lappend places $name $origin
        set x [expr {$origin + [dict get $::terminals($name) left] - $::device_gap}]
    }
    if {$well ne {}} {
        lappend taps ntap [expr {$x - 0.3}]
        set x [expr {$x - 0.9}]
        lappend wells [list $x $well]
        set x [expr {$x - $::well_gap}]
    }
    lappend taps ptap [expr {$x - 0.3}]
    return [list $places $taps $wells [expr {$x - 0.6}]]
}

proc row_extent {row} {
    set low -0.9
    set high 0.9
    foreach {name info} $::device_of {
        if {[lindex $info 1] eq $row} {
            set low [expr {min($low, [dict get $::terminals($name) bottom])}]
            set high [expr {max($high, [dict get $::terminals($name) top])}]
        }
    }
    return [list $low $high]
}

# A TopVia1 between a TopMetal1 patch and Metal5
proc topvia {x y} {
    square m5 $x $y 0.62
    square via5 $x $y 0.62
    square m6 $x $y 1.64
}

# An M3 line from height y to a band's track, ending on a Via2
proc drop {x y band net} {
    set yt [track_y $band $net]
    set step [expr {$yt > $y ? 0.2 : -0.2}]
    vwire m3 $x [expr {$y - $step}] [expr {$yt + $step}] 0.3
    square via2 $x $yt 0.26
    attach $band $net $x
}

# A Via2 where an M3 line crosses a band's track
proc tap {x band net} {
    square via2 $x [track_y $band $net] 0.26
    attach $band $net $x
}

# A pin: a label on metal in the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.26
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
