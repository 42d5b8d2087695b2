# ota, the first integrator's two-stage Miller OTA with its switched-capacitor CMFB

source [file join [file dirname [info script]] draw.tcl]

# Device types: model, width per finger, length, fingers
set types {
    bank    sg13_lv_pmos  2.25  1    24
    tail12  sg13_lv_pmos  2.25  1    12
    mirror8 sg13_lv_pmos  2.25  1    8
    diode2  sg13_lv_pmos  2.25  1    2
    pair    sg13_lv_pmos  2.5   0.4  2
    out6    sg13_lv_nmos  4.5   0.2  6
    casc    sg13_lv_nmos  2.25  0.2  1
    load    sg13_lv_nmos  3     0.5  1
    short   sg13_lv_nmos  4     0.13 1
    dcasc   sg13_lv_nmos  0.75  0.2  1
    dload   sg13_lv_nmos  1     0.5  1
    steer   sg13_lv_nmos  2     0.5  1
    rdiode  sg13_lv_nmos  1.52  0.5  1
    ctail   sg13_lv_nmos  0.2   0.5  1
    nswitch sg13_lv_nmos  0.5   0.3  1
    pswitch sg13_lv_pmos  1     0.3  1
    keeper  sg13_lv_pmos  0.15  10   1
}

# Twin nets of the two halves; a half is drawn once with p names and mirrored with n names
set twins {
    inp inn  xp xn  yp yn  cp cn  outp outn  za zb  senp senn  tp1 tn1  tp2 tn2  bp bn
    kp1 kn1  kp2 kn2  kp3 kn3  kp4 kn4
}
foreach {p n} $twins {
    dict set twin $p $n
    dict set twin $n $p
}
proc twin_of {net} {
    if {[dict exists $::twin $net]} {
        return [dict get $::twin $net]
    }
    return $net
}

# Generated cells
cellname create ota
foreach {type model width length fingers} $types {
    set model_of($type) $model
    # On fingers narrower than 0.3 um the joined gate line comes too close to the strips
    set joined [expr {$width >= 0.3}]
    set cell($type) [kit_cell $model w $width l $length nf $fingers \
        botc 0 conn_gates $joined viasrc 0 viadrn 0 viagate 0]
    set terminals($type) [mos_terminals $cell($type) $fingers ota]
}
set miller_cell [kit_cell cap_cmim w 8 l 8]
set nulling_cell [kit_cell rppd w 1 l 10 bar 0]
set ground_cell [kit_cell cap_cmim w 25 l 25]
set sense_cell [kit_cell cap_cmim w 3.5 l 3.5]
set charge_cell [kit_cell cap_cmim w 1.75 l 1.75]
load ota

# ---------------------------------------------------------------------------------------------------
# Bands of horizontal Metal2 tracks. A slot is one height and may hold several nets side by side.

set pitch 0.8
set band_gap 1.0
set attached [dict create]
set segments {}

proc band {name bottom slots} {
    set ::slots($name) $slots
    set ::band_top($name) [expr {$bottom + ([llength $slots] - 1) * $::pitch}]
    return $::band_top($name)
}

proc track_y {band net} {
    set index 0
    foreach slot $::slots($band) {
        if {$net in $slot} {
            return [expr {$::band_top($band) - $index * $::pitch}]
        }
        incr index
    }
    error "no track for $net in $band"
}

proc attach {band net x} {
    dict lappend ::attached [list $band $net] $x
}

# Keep a record of each wire so that two nets never come too close on one layer
proc record {layer net x1 y1 x2 y2} {
    lappend ::segments [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc wire {layer net x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
        record $layer $net [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
        record $layer $net [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    }
}

proc draw_bands {} {
    dict for {key places} $::attached {
        lassign $key band net
        set x1 [expr {[tcl::mathfunc::min {*}$places] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$places] + 0.2}]
        wire m2 $net $x1 [track_y $band $net] $x2 [track_y $band $net] 0.3
    }
    set ::attached [dict create]
}

# An M3 column of one net through the tracks of that net in the given bands, and on to extra heights
proc column {net x bands {extra {}}} {
    set heights $extra
    foreach band $bands {
        set y [track_y $band $net]
        lappend heights $y
        square via2 $x $y 0.26
        attach $band $net $x
    }
    set low [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    wire m3 $net $x $low $x $high 0.3
}

# Fail on two nets closer than the layer's spacing
proc check_spacing {} {
    set space {m1 0.2 m2 0.25 m3 0.25 m4 0.25 m5 0.25 m6 1.7}
    set count [llength $::segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::segments $i] layer net ax1 ay1 ax2 ay2
        set gap [dict get $space $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::segments $j] other net2 bx1 by1 bx2 by2
            if {$other ne $layer || $net2 eq $net} {
                continue
            }
            if {$bx1 < $ax2 + $gap && $ax1 < $bx2 + $gap && $by1 < $ay2 + $gap && $ay1 < $by2 + $gap} {
                error "$layer: $net ($ax1 $ay1 $ax2 $ay2) too close to $net2 ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
}

# ---------------------------------------------------------------------------------------------------
# Rows. An item is {dev TYPE DRAIN GATE SOURCE}, {tap ptap|ntap NET} or {gap WIDTH}. A mirrored row
# lists its centre left to right and one half from the centre outwards with p names; the left half
# is that list mirrored, the right half takes the n names. flip turns the row upside down, so that its
# gates face down.

set device_gap 0.7

proc item_width {item} {
    switch [lindex $item 0] {
        dev {
            set extent $::terminals([lindex $item 1])
            return [expr {[dict get $extent right] - [dict get $extent left]}]
        }
        tap {return 0.44}
        gap {return [lindex $item 1]}
    }
}

proc span_width {items} {
    set total 0
    set previous {}
    foreach item $items {
        if {$previous ne {} && [lindex $item 0] ne "gap" && [lindex $previous 0] ne "gap"} {
            set total [expr {$total + $::device_gap}]
        }
        set total [expr {$total + [item_width $item]}]
        set previous $item
    }
    return $total
}

proc rename_item {item} {
    switch [lindex $item 0] {
        dev {
            lassign $item - type drain gate source
            return [list dev $type [twin_of $drain] [twin_of $gate] [twin_of $source]]
        }
        tap {return [list tap [lindex $item 1] [twin_of [lindex $item 2]]]}
        gap {return $item}
    }
}

# Places a list of items left to right from x; mirror 1 draws each one mirrored
proc place_items {items x y flip mirror sd g} {
    set previous {}
    set placed {}
    foreach item $items {
        if {$previous ne {} && [lindex $item 0] ne "gap" && [lindex $previous 0] ne "gap"} {
            set x [expr {$x + $::device_gap}]
        }
        set width [item_width $item]
        switch [lindex $item 0] {
            dev {
                lassign $item - type drain gate source
                set extent $::terminals($type)
                if {$mirror} {
                    set origin [expr {$x + [dict get $extent right]}]
                } else {
                    set origin [expr {$x - [dict get $extent left]}]
                }
                put_device $type $origin $y $flip $mirror $sd $g $drain $gate $source
                lappend placed [list $::model_of($type) $x [expr {$x + $width}]]
            }
            tap {
                lassign $item - kind net
                tie_to $kind [expr {$x + 0.22}] $y $sd $net
                lappend placed [list $kind $x [expr {$x + $width}]]
            }
        }
        set x [expr {$x + $width}]
        set previous $item
    }
    return $placed
}

proc device_orient {flip mirror} {
    return [lindex {0 h v 180} [expr {$mirror + 2 * $flip}]]
}

# A device's strips go to its source and drain band, its gate to its gate band
proc put_device {type x y flip mirror sd g drain gate source} {
    place $::cell($type) $x $y [device_orient $flip $mirror]
    set extent $::terminals($type)
    set sx [expr {$mirror ? -1 : 1}]
    set sy [expr {$flip ? -1 : 1}]
    set ys [expr {$y + $sy * [dict get $extent ystrip]}]
    set k 0
    foreach strip [dict get $extent strips] {
        set net [expr {$k % 2 ? $source : $drain}]
        set xs [expr {$x + $sx * $strip}]
        set yt [track_y $sd $net]
        wire m1 $net $xs [expr {$yt + ($yt < $ys ? -0.15 : 0.15)}] $xs $ys 0.26
        square via1 $xs $yt 0.26
        attach $sd $net $xs
        incr k
    }
    lassign [dict get $extent gate] gx gy
    set xg [expr {$x + $sx * $gx}]
    set yg [expr {$y + $sy * $gy}]
    set yt [track_y $g $gate]
    wire m1 $gate $xg $yg $xg [expr {$yt + ($yt < $yg ? -0.15 : 0.15)}] 0.26
    square via1 $xg $yt 0.26
    attach $g $gate $xg
}

# Substrate and well ties, strapped to a track of their net
proc tie_to {kind x y band net} {
    lassign [expr {$kind eq "ptap" ? "psc psd" : "nsc nsd"}] contact implant
    rect $implant [expr {$x - 0.22}] [expr {$y - 0.47}] [expr {$x + 0.22}] [expr {$y + 0.47}]
    rect $contact [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
    set yt [track_y $band $net]
    if {$yt < $y} {
        wire m1 $net $x [expr {$yt - 0.15}] $x [expr {$y + 0.45}] 0.3
    } else {
        wire m1 $net $x [expr {$y - 0.45}] $x [expr {$yt + 0.15}] 0.3
    }
    square via1 $x $yt 0.26
    attach $band $net $x
}

# A row mirrored about x = 0. Its halves start at inner, or next to the centre if that is wider.
# Returns the placed items with their extents in x.
proc mirrored_row {y flip sd g centre half {inner 0}} {
    set centre_width [span_width $centre]
    set start [expr {max($inner, $centre_width / 2.0 + $::device_gap)}]
    set placed [place_items $centre [expr {-$centre_width / 2.0}] $y $flip 0 $sd $g]
    set renamed {}
    foreach item $half {
        lappend renamed [rename_item $item]
    }
    lappend placed {*}[place_items $renamed $start $y $flip 0 $sd $g]
    set width [span_width $half]
    lappend placed {*}[place_items [lreverse $half] [expr {-$start - $width}] $y $flip 1 $sd $g]
    return $placed
}

# Lowest and highest extent of a row's devices about its origin
proc row_extent {items flip} {
    set low -0.9
    set high 0.9
    foreach item $items {
        if {[lindex $item 0] eq "dev"} {
            set extent $::terminals([lindex $item 1])
            set low [expr {min($low, [dict get $extent bottom])}]
            set high [expr {max($high, [dict get $extent top])}]
        }
    }
    if {$flip} {
        return [list [expr {-$high}] [expr {-$low}]]
    }
    return [list $low $high]
}

# An n-well over each run of PMOS and n-taps of a placed row
proc wells {placed y low high} {
    set run {}
    foreach entry [concat [lsort -real -index 1 $placed] {{end 0 0}}] {
        lassign $entry kind x1 x2
        if {$kind in {sg13_lv_pmos ntap}} {
            if {$run eq {}} {
                set run [list $x1 $x2]
            } else {
                lset run 1 $x2
            }
        } elseif {$run ne {}} {
            rect nwell [expr {[lindex $run 0] - 0.4}] [expr {$y + $low}] [expr {[lindex $run 1] + 0.4}] [expr {$y + $high}]
            set run {}
        }
    }
}

# ---------------------------------------------------------------------------------------------------
# Rows, bottom up. The output stage and the bias devices (N2) share their gate band
# with the loads and the reset short (N1). The input pair is a cross-quad of two rows in a well of
# its own on tail, and the PMOS sources sit in three rows below the CMFB.

set n2_centre {
    {dev rdiode vbref vbref vss} {dev steer vg ctrl vss} {dev dcasc vg vcn yd} {dev dload yd vg vss}
    {dev dcasc vcn vcn cb} {dev ctail cb vcn vss}
}
set n2_half {{tap ptap vss} {dev out6 vss xp cp} {dev out6 cp vcn outp} {tap ptap vss}}
set n1_centre {{dev short xp reset xn}}
set n1_half {{dev casc xp vcn yp} {dev load yp vg vss} {tap ptap vss}}
set q1_items {
    {tap ntap tail} {dev pair tail tail tail} {gap 1.0} {dev pair tail inp xp} {gap 1.2}
    {dev pair tail inn xn} {gap 1.0} {dev pair tail tail tail} {tap ntap tail}
}
set q2_items {
    {tap ntap tail} {dev pair tail tail tail} {gap 1.0} {dev pair tail inn xn} {gap 1.2}
    {dev pair tail inp xp} {gap 1.0} {dev pair tail tail tail} {tap ntap tail}
}
set bank_half {{tap ntap vdda} {dev bank vdda ibias outp} {tap ntap vdda}}
set b1_centre {{dev tail12 tail ibias vdda}}
set b2_centre {{dev tail12 vg ibias vdda}}
set b3_centre {{dev diode2 ibias ibias vdda} {dev mirror8 vbref ibias vdda} {dev diode2 vcn ibias vdda}}
set bank_inner [expr {[span_width $b3_centre] / 2.0 + $device_gap}]

# Band slots, top first. The empty slots keep the first-stage outputs' tracks away from their neighbours.
set y 2.0
set y [band sdn2 $y {{cp vg cn} {outp yd outn} {vbref cb} {vcn} {vss}}]
lassign [row_extent $n2_centre 0] low high
lassign [row_extent $n2_half 0] low2 high2
set low [expr {min($low, $low2)}]
set high [expr {max($high, $high2)}]
set row_y(n2) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(n2) + $high + $band_gap}]
set y [band ns $y {{xp} {} {xn} {} {vss} {yp yn} {vcn} {vg} {ctrl} {vbref}}]
lassign [row_extent [concat $n1_centre $n1_half] 0] low high
set row_y(n1) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(n1) + $high + $band_gap}]
set y [band mid $y {{xp xn} {} {tail} {reset} {vcn} {vg}}]
lassign [row_extent $q1_items 0] low high
set row_y(q1) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(q1) + $high + $band_gap}]
set y [band gq $y {{tail} {inp} {inn}}]
lassign [row_extent $q2_items 1] low high
set row_y(q2) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(q2) + $high + $band_gap}]
set y [band sdb $y {{vdda} {outp outn} {tail} {} {xp} {} {xn}}]
lassign [row_extent [concat $b1_centre $bank_half] 0] low high
set row_y(b1) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(b1) + $high + $band_gap}]
set y [band g12 $y {{ibias}}]
lassign [row_extent [concat $b2_centre $bank_half] 1] low high
set row_y(b2) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(b2) + $high + $band_gap}]
set y [band sd23 $y {{ibias vcn} {vbref} {vdda} {outp vg outn}}]
lassign [row_extent [concat $b3_centre $bank_half] 0] low high
set row_y(b3) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(b3) + $high + $band_gap}]
set y [band g3 $y {{ibias}}]
set bank_top $y

# Placement
set placed [mirrored_row $row_y(n2) 0 sdn2 ns $n2_centre $n2_half]
set placed [mirrored_row $row_y(n1) 0 ns mid $n1_centre $n1_half]
set placed [mirrored_row $row_y(q1) 0 mid gq $q1_items {}]
lassign [row_extent $q1_items 0] low high
wells $placed $row_y(q1) $low $high
set quad_low [expr {$row_y(q1) + $low}]
set width [span_width $q2_items]
set placed [place_items $q2_items [expr {-$width / 2.0}] $row_y(q2) 1 1 sdb gq]
lassign [row_extent $q2_items 1] low high
wells $placed $row_y(q2) $low $high
rect nwell [expr {-$width / 2.0 - 0.4}] $quad_low [expr {$width / 2.0 + 0.4}] [expr {$row_y(q2) + $high}]

set bank_rows [list b1 0 sdb g12 $b1_centre  b2 1 sd23 g12 $b2_centre  b3 0 sd23 g3 $b3_centre]
set bank_edge 0
foreach {row flip sd g centre} $bank_rows {
    set placed [mirrored_row $row_y($row) $flip $sd $g $centre $bank_half $bank_inner]
    foreach entry $placed {
        set bank_edge [expr {max($bank_edge, abs([lindex $entry 1]), abs([lindex $entry 2]))}]
    }
}
lassign [row_extent [concat $b1_centre $bank_half] 0] low -
lassign [row_extent [concat $b3_centre $bank_half] 0] - high
rect nwell [expr {-$bank_edge - 0.4}] [expr {$row_y(b1) + $low}] [expr {$bank_edge + 0.4}] [expr {$row_y(b3) + $high}]

# ---------------------------------------------------------------------------------------------------
# CMFB zone above the bank: the ground capacitor Cg in the middle, each half's switches, sense and
# charge capacitors and keepers beside it

set zone [expr {$bank_top + 1.5}]
set cg_half [expr {25 / 2.0 + 0.6}]
set cg_y [expr {$zone + $cg_half + 0.5}]
set caps_y [expr {$zone + 3.0}]
set cmfb_half {
    {tap ptap vss} {dev nswitch bp phi1 ctrl} {dev nswitch bp phi2 vbref} {dev nswitch tp1 phi1 senp}
    {dev nswitch tp2 phi1 senp} {dev nswitch tp2 phi2 vrefn} {tap ptap vss} {gap 1.2}
    {tap ntap vdda} {dev pswitch bp phi1_b ctrl} {dev pswitch bp phi2_b vbref} {dev pswitch tp1 phi1_b senp}
    {dev pswitch tp2 phi1_b senp} {dev pswitch tp1 phi2_b vrefp} {tap ntap vdda}
}
set cmfb_inner [expr {$cg_half + 1.9}]
set y [band sdc [expr {$zone + 12.8}] {{vss} {vdda} {vrefn} {vrefp} {ctrl} {vbref} {senp senn} {tp1 tn1} {tp2 tn2} {bp bn}}]
lassign [row_extent $cmfb_half 0] low high
set row_y(s) [expr {$y + $band_gap - $low}]
set y [expr {$row_y(s) + $high + $band_gap}]
set y [band gc $y {{phi1} {phi2} {phi1_b} {phi2_b}}]
set top_edge [expr {max($y + 1.5, $cg_y + $cg_half + 0.8)}]

set placed [mirrored_row $row_y(s) 0 sdc gc {} $cmfb_half $cmfb_inner]
wells $placed $row_y(s) $low $high
place $ground_cell 0 $cg_y

# Each half's capacitors: the bottom plate drops to M3 under the plate, the top plate leaves on a
# TopMetal1 tab past the Metal5 plate. Both go up on M3 to their tracks.
set half_caps [list $sense_cell 2.35 17.8 senp ctrl  $charge_cell 1.475 23.5 tp1 bp  $charge_cell 1.475 28.0 tp2 bp]
foreach side {-1 1} {
    foreach {unit extent distance top bottom} $half_caps {
        if {$side > 0} {
            set top [twin_of $top]
            set bottom [twin_of $bottom]
        }
        set x [expr {$side * $distance}]
        place $unit $x $caps_y
        set xb [expr {$x - $side * 0.5}]
        set xt [expr {$x + $side * 0.5}]
        set yt [expr {$caps_y + $extent + 1.3}]
        stack $xb $caps_y 3 5
        column $bottom $xb sdc [list $caps_y]
        rect m6 [expr {min($x, $xt) - 0.82}] $caps_y [expr {max($x, $xt) + 0.82}] [expr {$yt + 0.82}]
        topvia $xt $yt
        stack $xt $yt 3 5
        column $top $xt sdc [list $yt]
    }
}

# Keepers: each side's chain of five long PMOS from the sense input to ctrl, stacked as rows with
# their gates up, each row's end strip linked to the next row's on M2, and the gates joined on M2.
set x_senp 40.5
set x_vdda [expr {$bank_edge - 0.6}]
set keeper_x 38.5
set keeper_pitch 1.6
set keeper_chain {senp kp1 kp2 kp3 kp4 ctrl}
lassign [dict get $terminals(keeper) strips] strip_left strip_right
lassign [dict get $terminals(keeper) gate] - gate_y
foreach side {-1 1} {
    set xc [expr {$side * $keeper_x}]
    set xl [expr {$xc - $side * $strip_left}]
    set xr [expr {$xc - $side * $strip_right}]
    for {set k 0} {$k < 5} {incr k} {
        set y [expr {$zone + 1.5 + $k * $keeper_pitch}]
        set keeper_row($k) $y
        place $cell(keeper) $xc $y [device_orient 0 [expr {$side > 0}]]
        foreach x [list $xl $xr] {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.45}] [expr {$x + 0.13}] [expr {$y - 0.02}]
            square via1 $x [expr {$y - 0.25}] 0.26
        }
        square m1 $xc [expr {$y + $gate_y}] 0.3
        square via1 $xc [expr {$y + $gate_y}] 0.26
    }

    # links: right ends of rows 0-1 and 2-3, left ends of rows 1-2 and 3-4
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k % 2 ? $xl : $xr}]
        set net [lindex $keeper_chain [expr {$k + 1}]]
        wire m2 $net $x [expr {$keeper_row($k) - 0.4}] $x [expr {$keeper_row([expr {$k + 1}]) - 0.1}] 0.3
    }

    # chain ends: the sense input under the first row, ctrl up from the last
    set sense [expr {$side < 0 ? "senp" : "senn"}]
    set y [expr {$keeper_row(0) - 0.9}]
    wire m2 $sense $xl [expr {$keeper_row(0) - 0.1}] $xl [expr {$y - 0.15}] 0.3
    wire m2 $sense $xl $y [expr {$side * ($x_senp - 0.2)}] $y 0.3
    square via2 [expr {$side * $x_senp}] $y 0.26
    wire m2 ctrl $xr [expr {$keeper_row(4) - 0.5}] $xr $keeper_row(4) 0.3
    stack $xr [expr {$keeper_row(4) - 0.25}] 2 3
    column ctrl $xr sdc [list [expr {$keeper_row(4) - 0.25}]]

    # gates on vss
    wire m2 vss $xc [expr {$keeper_row(0) + $gate_y - 0.2}] $xc [expr {$keeper_row(4) + $gate_y + 0.2}] 0.3
    stack $xc [expr {$keeper_row(4) + $gate_y}] 2 3
    column vss $xc sdc [list [expr {$keeper_row(4) + $gate_y}]]

    # the well and its tap
    set x [expr {$xl + $side * 1.2}]
    set low [expr {$keeper_row(0) - 0.5}]
    set high [expr {$keeper_row(4) + 0.3}]
    rect nsd [expr {$x - 0.22}] $low [expr {$x + 0.22}] $high
    rect nsc [expr {$x - 0.15}] [expr {$low + 0.07}] [expr {$x + 0.15}] [expr {$high - 0.07}]
    set y [expr {$keeper_row(2) - 0.25}]
    square via1 $x $y 0.26
    wire m2 vdda [expr {$x - $side * 0.2}] $y [expr {$side * ($x_vdda + 0.2)}] $y 0.3
    square via2 [expr {$side * $x_vdda}] $y 0.26
    rect nwell [expr {min($x, $xr) - 0.7}] [expr {$keeper_row(0) - 1.0}] \
        [expr {max($x, $xr) + 0.7}] [expr {$keeper_row(4) + 0.8}]
}

# Cg: the bottom plate on vss from the centre column, the top plate on ctrl through a tab at each side
foreach side {-1 1} {
    set y [track_y sdc ctrl]
    set x [expr {$side * ($cg_half + 1.1)}]
    rect m6 [expr {$side * ($cg_half - 1.0)}] [expr {$y - 0.82}] [expr {$x + $side * 0.82}] [expr {$y + 0.82}]
    topvia $x $y
    stack $x $y 2 5
    attach sdc ctrl $x
}

# ---------------------------------------------------------------------------------------------------
# Miller network at each side: the capacitor's bottom plate on the first-stage output, its top
# plate through a TopMetal1 tab to the nulling resistor, whose other end joins the output column

set miller_x 12.7
set miller_y [track_y mid xp]
set x_xp [expr {$miller_x - 4.2}]
set x_out 34.0
set resistor_x 31.0
set resistor_y [expr {$miller_y + 2.0 - 5.24}]
foreach side {-1 1} {
    set pair [expr {$side < 0 ? {xp outp za} : {xn outn zb}}]
    lassign $pair first out z
    place $miller_cell [expr {$side * $miller_x}] $miller_y
    place $nulling_cell [expr {$side * $resistor_x}] $resistor_y
    set x [expr {$side * $x_xp}]
    stack $x $miller_y 3 5
    column $first $x {ns mid sdb}

    set x [expr {$side * $resistor_x}]
    set y [expr {$miller_y + 2.0}]
    rect m6 [expr {$side * ($miller_x - 3.0)}] [expr {$y - 0.82}] [expr {$x - $side * 0.82}] [expr {$y + 0.82}]
    topvia $x $y
    stack $x $y 2 5
    set y [expr {$resistor_y - 5.24}]
    set xo [expr {$side * $x_out}]
    wire m2 $out $x $y [expr {$xo + $side * 0.2}] $y 0.37
    square via2 $xo $y 0.26
    column $out $xo {sdn2 sdb sd23} [list 0.4 $y]

    # guard ring strapped to vss
    set y [expr {$resistor_y - 6.0}]
    attach sdn2 vss $x
    wire m1 vss $x [expr {[track_y sdn2 vss] - 0.15}] $x $y 0.3
    square via1 $x [track_y sdn2 vss] 0.26
}

# ---------------------------------------------------------------------------------------------------
# Columns of the centre and the supplies

column tail 0 {mid gq sdb}
column inn -3.2 {gq} {0.4}
column inp 3.2 {gq} {0.4}
column vg -0.8 {sd23 mid ns sdn2}
column vcn 0.8 {sd23 mid ns sdn2}
column vbref -1.6 {sd23 ns sdn2 sdc}
column ctrl 1.6 {ns sdc}
column reset 2.4 {mid} [list $top_edge]
column vss -2.4 {ns sdn2 sdc} [list $top_edge]
column ibias -8.0 {sd23 g12 g3} [list $top_edge]
stack -2.4 $cg_y 3 5
foreach side {-1 1} {
    column [expr {$side < 0 ? "senp" : "senn"}] [expr {$side * $x_senp}] {sdc} {0.4}
    column vdda [expr {$side * $x_vdda}] {sdb sd23 sdc} [list $top_edge]
}
foreach net {phi1 phi2 phi1_b phi2_b} x {-20.0 -21.6 -33.0 -34.6} {
    column $net $x {gc} [list $top_edge]
}
column vrefn -23.2 {sdc} [list $top_edge]
column vrefp -36.2 {sdc} [list $top_edge]

draw_bands
check_spacing

# Pins: the inputs and outputs on the edge that faces int1_sc, the rest on the opposite edge
foreach {net x} [list inn -3.2 inp 3.2 outp -$x_out outn $x_out senp -$x_senp senn $x_senp] {
    pin $net m3 $x 0.4
}
foreach {net x} [list vss -2.4 reset 2.4 ibias -8.0 vdda -$x_vdda phi1 -20.0 phi2 -21.6 phi1_b -33.0 \
        phi2_b -34.6 vrefn -23.2 vrefp -36.2] {
    pin $net m3 $x $top_edge
}

set output ota.gds
if {[info exists env(LAYOUT_GDS)]} {
    set output $env(LAYOUT_GDS)
}
gds_write_fixed $output
quit -noprompt
