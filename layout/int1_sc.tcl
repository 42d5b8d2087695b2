# int1_sc, the first integrator's switches and capacitors

source [file join [file dirname [info script]] draw.tcl]

# Unit counts of one side
set sample_units 4
set integrate_units 16
set c1_units 8
set c2_units 6
set c3_units 13
set trim_units {1 2 4}

# Trim units in the two shunt rows under the trim switches, top row first, by column from the seam
set trim_rows {{t1 t1 dummy t0} {t2 t2 t2 t2}}

# Unit capacitors. The 4 fF unit is drawn 1.58 um by 1.59 um, which has the area and perimeter of the
# schematic's 1.585 um square; a centred 1.585 um square would fall off the 5 nm grid.
set big_side 6.40
set small_width 1.58
set small_length 1.59

# Switches of the p side, from the seam outwards; the n side is the mirror image
# name, model, width, length, fingers, row, drain, gate, source
set devices {
    tipap  sg13_lv_pmos  8    0.3  2 upper inp   phi1d_b   lpa
    tipbp  sg13_lv_pmos  8    0.3  2 upper inp   phi1d_b   lpb
    dpah   sg13_lv_pmos  16   0.13 4 upper lpa   gpah_b    vrefp
    dpbh   sg13_lv_pmos  16   0.13 4 upper lpb   gpbh_b    vrefp
    dpal   sg13_lv_nmos  10   0.13 2 upper lpa   gpal      vrefn
    dpbl   sg13_lv_nmos  10   0.13 2 upper lpb   gpbl      vrefn
    tipan  sg13_lv_nmos  4    0.3  1 upper inp   phi1d     lpa
    tipbn  sg13_lv_nmos  4    0.3  1 upper inp   phi1d     lpb
    rpv    sg13_lv_nmos  8    0.13 2 upper rp    phi1      vcmi
    rps    sg13_lv_nmos  8    0.13 2 upper rp    phi2_run  sumn
    rstn   sg13_lv_nmos  2    0.13 1 upper sumn  reset     vcmi
    st1pv  sg13_lv_nmos  0.3  0.13 1 trim  t1p   trim1     vcmi
    st1pm  sg13_lv_nmos  0.3  0.13 1 trim  t1p   trim1_b   mp
    st2pv  sg13_lv_nmos  0.6  0.13 1 trim  t2p   trim2     vcmi
    st2pm  sg13_lv_nmos  0.6  0.13 1 trim  t2p   trim2_b   mp
    st0pv  sg13_lv_nmos  0.15 0.13 1 trim  t0p   trim0     vcmi
    st0pm  sg13_lv_nmos  0.15 0.13 1 trim  t0p   trim0_b   mp
    rmp    sg13_lv_nmos  1    0.13 1 lower mp    phi1      vcmi
    rbpv   sg13_lv_nmos  1    0.13 1 lower bp    phi1      vcmi
    rbps   sg13_lv_nmos  2    0.13 1 lower bp    phi2_run  sumn
    rapb   sg13_lv_nmos  1    0.13 1 lower apb   phi2d     vrefn
    tapan  sg13_lv_nmos  1    0.3  1 lower v2n   phi1d     apa
    tapbn  sg13_lv_nmos  1    0.3  1 lower v2n   phi1d     apb
    tapap  sg13_lv_pmos  2    0.3  1 lower v2n   phi1d_b   apa
    tapbp  sg13_lv_pmos  2    0.3  1 lower v2n   phi1d_b   apb
    rapa   sg13_lv_pmos  2    0.13 1 lower apa   phi2d_b   vrefp
}

# Horizontal M2 tracks of each band, top first. S1, S2 and S3 take the rows' sources and drains and
# the arrays' drops, G1, G2 and G3 the rows' gates. Quiet nets sit beside sumn and mp.
set tracks {
    g1 {phi1d phi1d_b gpah_b gpal gpbh_b gpbl phi1 phi2_run reset}
    s1 {lpa lpb inp vrefp vrefn rp vss sumn vcmi vdda}
    g2 {phi1d phi1d_b phi2d phi2d_b phi1 phi2_run}
    s2 {mp vcmi sumn bp vss apa apb v2n vrefp vrefn vdda}
    g3 {trim1 trim1_b trim2 trim2_b trim0 trim0_b}
    s3 {t1p t2p t0p mp vcmi vss}
}
set track_pitch {g1 0.9 s1 0.8 g2 0.9 s2 0.9 g3 0.9 s3 0.9}

# Nets that cross to the n half, nets joined between bands at the outer edge, and pins at that edge
set shared {vcmi vrefp vrefn vss vdda phi1d phi1d_b phi1 phi2_run reset phi2d phi2d_b
    trim0 trim0_b trim1 trim1_b trim2 trim2_b}
set jumpers {
    sumn s1 s2  vcmi s1 s2  vrefp s1 s2  vrefn s1 s2  vss s1 s2  vdda s1 s2
    phi1d g1 g2  phi1d_b g1 g2  phi1 g1 g2  phi2_run g1 g2
}
set pins {
    s1 {inp vrefp vrefn vcmi vss vdda}
    g1 {phi1d phi1d_b gpah_b gpal gpbh_b gpbl phi1 phi2_run reset}
    g2 {phi2d phi2d_b}
    g3 {trim0 trim0_b trim1 trim1_b trim2 trim2_b}
    s2 {v2n}
}
set n_side {inp inn gpah_b gnah_b gpal gnal gpbh_b gnbh_b gpbl gnbl v2n v2p}

# Pitches and gaps
set big_pitch {8.2 11.0}
set small_pitch {3.6 5.1}
set small_seam 2.0
set device_gap 0.7
set well_gap 1.5
set band_gap 1.2

# Generated cells
foreach {name model width length fingers row drain gate source} $devices {
    dict set device_of $name [list $model $row $drain $gate $source]
    set finger_count($name) $fingers
    set cell($name) [kit_cell $model w [expr {$width / $fingers}] l $length nf $fingers \
        botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
}
set reset_devices {
    rston  sg13_lv_nmos  8   0.3  4  -3.0   outp  reset    outn
    rstop  sg13_lv_pmos  16  0.3  8   3.65  outp  reset_b  outn
}
foreach {name model width length fingers x drain gate source} $reset_devices {
    set finger_count($name) $fingers
    set cell($name) [kit_cell $model w [expr {$width / $fingers}] l $length nf $fingers \
        botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
}
set big_cell [kit_cell cap_cmim w $big_side l $big_side]
set small_cell [kit_cell cap_cmim w $small_width l $small_length]

cellname create int1_sc_half
load int1_sc_half
foreach name [array names finger_count] {
    set terminals($name) [mos_terminals $cell($name) $finger_count($name) int1_sc_half]
}

# Common-centroid fills. The big array holds C_S1 in its middle row and C_I1 in the rows around it.
# In the small array M is the top plate of every unit, and each row holds one kind of bottom plate:
# plate rows (the C1 halves or C2) placed symmetrically among C3 rows, and two trim rows on top.
set big_cols $sample_units
set big_rows [expr {$integrate_units / $big_cols + 1}]
set sample_row [expr {($big_rows + 1) / 2}]
set half [expr {$sample_units / 2}]
set sample_fill [centroid $big_cols 1 [list lpa $half lpb $half]]

set small_cols 4
set c3_rows [expr {max(5, int(ceil(double($c3_units) / $small_cols)))}]
set small_rows [expr {4 + $c3_rows + [llength $trim_rows]}]
if {$c1_units > 2 * $small_cols || $c2_units > 2 * $small_cols} {
    error "the small array is laid out for C1 and C2 in two rows each"
}
if {[llength $trim_rows] != 2} {
    error "the trim takes two rows"
}

# The plate rows sit symmetrically in the common-centroid rows, under the two trim rows
set middle [expr {($small_rows - 2) / 2}]
if {$small_rows % 2} {
    set plate_places [list [expr {$middle - 3}] [expr {$middle - 1}] [expr {$middle + 1}] [expr {$middle + 3}]]
} else {
    set plate_places [list [expr {$middle - 3}] [expr {$middle - 1}] $middle [expr {$middle + 2}]]
}

# C2 takes the middle plate rows and the C1 halves the outer ones, with C3 rows in between, so that
# no A plate lies beside a B plate. A capacitance between them would act as a second C_R.
set c1_half [expr {$c1_units / 2}]
set c1_fill [centroid $small_cols 2 [list apa $c1_half apb $c1_half]]
set c2_fill [centroid $small_cols 2 [list bp $c2_units]]
set small_fill [dict create]
foreach index $plate_places fill [list $c1_fill $c2_fill $c2_fill $c1_fill] row {0 0 1 1} {
    for {set k 0} {$k < $small_cols} {incr k} {
        dict set small_fill [list $k $index] [dict get $fill [list $k $row]]
    }
}

# The trim units fill the two shunt rows next to the trim switch row, because every femtofarad on a
# trim node comes and goes with its bit. C3 and the dummies fill the other shunt rows in common centroid.
set shunt_places {}
for {set index 0} {$index < $small_rows} {incr index} {
    if {$index ni $plate_places} {
        lappend shunt_places $index
    }
}
set trim_places [lrange $shunt_places end-1 end]
set c3_places [lrange $shunt_places 0 end-2]
foreach bit {0 1 2} units $trim_units {
    if {[llength [lsearch -all -exact [concat {*}$trim_rows] t$bit]] != $units} {
        error "trim_rows holds a different number of t$bit units than trim_units"
    }
}
set c3_fill [centroid $small_cols [llength $c3_places] [list c3 $c3_units]]
foreach index $c3_places {
    for {set k 0} {$k < $small_cols} {incr k} {
        dict set small_fill [list $k $index] [dict get $c3_fill [list $k [lsearch $c3_places $index]]]
    }
}
foreach index [lreverse $trim_places] kinds $trim_rows {
    for {set k 0} {$k < $small_cols} {incr k} {
        dict set small_fill [list $k $index] [lindex $kinds $k]
    }
}

# Vertical stack, bottom up: small array, S3, trim row, G3, S2, lower row, G2, S1, upper row, G1, big
# array, top
lassign $big_pitch big_dx big_dy
lassign $small_pitch small_dx small_dy
set small_y0 0.0
set small_top [expr {$small_y0 + ($small_rows + 1) * $small_dy + 2.6}]
set band_top(s3) [expr {$small_top + $band_gap + [band_height s3]}]
lassign [row_extent trim] low high
set row_y(trim) [expr {$band_top(s3) + $band_gap - $low}]
set band_top(g3) [expr {$row_y(trim) + $high + $band_gap + [band_height g3]}]
set band_top(s2) [expr {$band_top(g3) + $band_gap + [band_height s2]}]
lassign [row_extent lower] low high
set row_y(lower) [expr {$band_top(s2) + $band_gap - $low}]
set band_top(g2) [expr {$row_y(lower) + $high + $band_gap + [band_height g2]}]
set band_top(s1) [expr {$band_top(g2) + $band_gap + [band_height s1]}]
lassign [row_extent upper] low high
set row_y(upper) [expr {$band_top(s1) + $band_gap - $low}]
set band_top(g1) [expr {$row_y(upper) + $high + $band_gap + [band_height g1]}]
set big_y0 [expr {$band_top(g1) + $band_gap + 5.0 + $big_side / 2 + 0.6}]
set big_top [expr {$big_y0 + ($big_rows + 1) * $big_dy + $big_side / 2 + 3.8}]
set bands {upper {s1 g1} lower {s2 g2} trim {s3 g3}}

# Switch rows
foreach row {upper lower trim} {
    lassign [row_places $row] places taps wells
    lassign [dict get $bands $row] sd g
    set y $row_y($row)
    foreach {name origin} $places {
        lassign [dict get $device_of $name] model - drain gate source
        place $cell($name) $origin $y
        wire_device $name $origin $y $sd $g $drain $gate $source
    }
    foreach {kind x} $taps {
        tie $kind $x $y $sd
    }
    lassign [row_extent $row] low high
    foreach well $wells {
        rect nwell {*}[lindex $well 0] [expr {$y + $low}] [lindex $well 1] [expr {$y + $high}]
    }
}

# Big array. Dummies ring it (bottom row, top row, outer column), their Metal5 merged into one ring
# on vss and each top plate tied to the ring. Each C_I1 row joins its bottom plates (outp) on an M4
# strip under the row and its top plates (sumn) on TopMetal1, taken out on an arm in the gap above the
# row to a TopMetal1 spine. The C_S1 row takes rp out the same way and drops each bottom plate to an
# M3 line down to S1.
set big_plate [expr {$big_side / 2 + 0.6}]
set big_pad [expr {$big_side / 2 - 0.2}]
for {set k 0} {$k <= $big_cols} {incr k} {
    set bx($k) [expr {-($big_dx / 2 + $k * $big_dx)}]
}
for {set j 0} {$j <= $big_rows + 1} {incr j} {
    set by($j) [expr {$big_y0 + $j * $big_dy}]
    for {set k 0} {$k <= $big_cols} {incr k} {
        place $big_cell $bx($k) $by($j)
    }
}
set outer $bx($big_cols)
set last [expr {$big_rows + 1}]
foreach j [list 0 $last] {
    rect m5 [expr {$outer - $big_plate}] [expr {$by($j) - $big_plate}] 0 [expr {$by($j) + $big_plate}]
    set yv [expr {$by($j) + ($j == 0 ? -1 : 1) * ($big_side / 2 + 0.66)}]
    for {set k 0} {$k <= $big_cols} {incr k} {
        rect m6 [expr {$bx($k) - 0.82}] $by($j) [expr {$bx($k) + 0.82}] $yv
        topvia $bx($k) $yv
    }
}
rect m5 [expr {$outer - $big_plate - 1.1}] [expr {$by(0) - $big_plate}] \
    [expr {$outer + $big_plate}] [expr {$by($last) + $big_plate}]
set x_rp [expr {$outer - $big_plate - 2.1}]
set x_sumn [expr {$outer - $big_plate - 5.4}]
set x_outp [expr {$outer - $big_plate - 7.4}]
for {set j 1} {$j <= $big_rows} {incr j} {
    rect m6 [expr {$outer - $big_pad}] [expr {$by($j) - 0.82}] \
        [expr {$outer - $big_plate - 1.1}] [expr {$by($j) + 0.82}]
    topvia [expr {$outer - $big_plate - 0.5}] $by($j)
    set y $by($j)
    set inner $bx(0)
    set outmost $bx([expr {$big_cols - 1}])
    rect m6 $outmost [expr {$y - 0.82}] $inner [expr {$y + 0.82}]
    set arm_low [expr {$y + $big_pad + 1.64}]
    set arm_high [expr {$arm_low + 1.64}]
    rect m6 [expr {$outmost - 0.82}] $y [expr {$outmost + 0.82}] $arm_high
    if {$j == $sample_row} {
        rect m6 [expr {$x_rp - 0.82}] $arm_low $outmost $arm_high
        topvia $x_rp [expr {$arm_low + 0.82}]
        stack $x_rp [expr {$arm_low + 0.82}] 3 5
        drop $x_rp [expr {$arm_low + 0.82}] s1 rp
        for {set k 0} {$k < $big_cols} {incr k} {
            set net [dict get $sample_fill [list $k 0]]
            if {$k > 0 && [dict get $sample_fill [list [expr {$k - 1}] 0]] eq $net} {
                rect m5 $bx($k) [expr {$y - $big_plate}] $bx([expr {$k - 1}]) [expr {$y + $big_plate}]
            }
            stack $bx($k) $y 3 5
            drop $bx($k) $y s1 $net
        }
    } else {
        rect m6 [expr {$x_sumn - 0.82}] $arm_low $outmost $arm_high
        hwire m4 $y [expr {$x_outp - 0.15}] [expr {$inner + 0.2}] 0.3
        for {set k 0} {$k < $big_cols} {incr k} {
            square via4 $bx($k) $y 0.26
        }
    }
}

# sumn spine, down to S1 and up to the top; outp spine up to the top
set spine_low [expr {$by(0) - $big_plate - 1.2}]
vwire m6 $x_sumn $spine_low [expr {$big_top - 1.0}] 1.64
topvia $x_sumn [expr {$spine_low + 0.82}]
stack $x_sumn [expr {$spine_low + 0.82}] 3 5
drop $x_sumn [expr {$spine_low + 0.82}] s1 sumn
vwire m4 $x_outp [expr {$by(1) - 0.15}] $big_top 0.3

# Small array, ringed by dummies: the bottom and top rows on vss, and the outer column of each active
# row on M as part of that row. M gathers on a Metal5 spine outside the outer column.
set small_plate_x [expr {$small_width / 2 + 0.6}]
set small_plate_y [expr {$small_length / 2 + 0.6}]
for {set k 0} {$k <= $small_cols} {incr k} {
    set sx($k) [expr {-($small_seam + $small_dx / 2 + $k * $small_dx)}]
}
set outer $sx($small_cols)
set x_mp [expr {$outer - $small_plate_x - 1.1}]
set drops {bp 1.2 vcmi 2.2 apa 3.2 apb 3.8}
set strips {apa 0.5 apb -0.5 bp 0 vcmi -0.7}
# Each trim node has one M3 drop up to S3 between two columns, fed by an M4 rail under its units
set trim_drops [dict create]
foreach net {t1p t2p t0p} column {1 2 3} {
    dict set trim_drops $net [expr {-($small_seam + $column * $small_dx)}]
}
set last [expr {$small_rows + 1}]
set m_low {}
set rail_ends [dict create]
set rail_rows [dict create]
for {set j 0} {$j <= $last} {incr j} {
    set y [expr {$small_y0 + $j * $small_dy}]
    set sy($j) $y
    for {set k 0} {$k <= $small_cols} {incr k} {
        place $small_cell $sx($k) $y
    }
    if {$j == 0 || $j == $last} {
        set yv [expr {$y + ($j == 0 ? -1 : 1) * ($small_length / 2 + 0.66)}]
        rect m5 [expr {$outer - $small_plate_x}] [expr {$y - $small_plate_y}] 0 [expr {$y + $small_plate_y}]
        for {set k 0} {$k <= $small_cols} {incr k} {
            rect m6 [expr {$sx($k) - 0.82}] $y [expr {$sx($k) + 0.82}] $yv
            topvia $sx($k) $yv
        }
        continue
    }
    set index [expr {$j - 1}]
    if {$m_low eq {}} {
        set m_low [expr {$y - $small_plate_y}]
    }

    # top plates joined on M, and the outer dummy's bottom plate on the spine
    rect m6 [expr {$x_mp - 0.82}] [expr {$y - 0.82}] $sx(0) [expr {$y + 0.82}]
    topvia $x_mp $y
    rect m5 [expr {$x_mp - 0.5}] [expr {$y - $small_plate_y}] \
        [expr {$outer - $small_plate_x}] [expr {$y + $small_plate_y}]

    # bottom plates down to an M4 strip of their net under the row, or to their bit's rail
    set inner [dict create]
    for {set k 0} {$k < $small_cols} {incr k} {
        set kind [dict get $small_fill [list $k $index]]
        set x $sx($k)
        if {$kind eq "dummy"} {
            topvia [expr {$x - $small_plate_x}] $y
        } elseif {[string match {t[0-9]} $kind]} {
            set net ${kind}p
            square via4 $x $y 0.26
            dict lappend rail_ends [list $net $y] $x [dict get $trim_drops $net]
        } else {
            set net [expr {$kind eq "c3" ? "vcmi" : $kind}]
            square via4 $x [expr {$y + [dict get $strips $net]}] 0.26
            if {![dict exists $inner $net] || $x > [dict get $inner $net]} {
                dict set inner $net $x
            }
        }
    }
    dict for {net x} $inner {
        set ys [expr {$y + [dict get $strips $net]}]
        hwire m4 $ys [expr {$x_mp - [dict get $drops $net] - 0.2}] [expr {$x + 0.2}] 0.26
        lappend drop_rows($net) $ys
    }
}
set small_top_row $sy($last)

# An M5 line on M between the two trim rows and M3 lines on M on both sides of each trim drop, so that
# the trim nodes face M and not each other. The lines stand closer to the t1 drop and further from the
# t0 drop, which gives every trim unit about the same gain from them against the loss to its switches;
# the extracted steps are even within 6 % with these distances.
set y [expr {$sy([expr {$last - 2}]) + $small_dy / 2}]
rect m5 [expr {$x_mp - 0.5}] [expr {$y - 0.25}] [expr {$sx(0) + $small_plate_x}] [expr {$y + 0.25}]
set shields {}
foreach net {t1p t2p t0p} gap {0.9 1.0 1.8} {
    set x [dict get $trim_drops $net]
    lappend shields [expr {$x + $gap}] [expr {$x - $gap}]
}
foreach x $shields {
    set y [expr {$sy($last) - $small_plate_y}]
    vwire m3 $x $y [expr {[track_y s3 mp] + 0.15}] 0.3
    tap $x s3 mp
}
dict for {key ends} $rail_ends {
    lassign $key net y
    set xd [dict get $trim_drops $net]
    hwire m4 $y [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] 0.26
    square via3 $xd $y 0.26
    dict lappend rail_rows $net $y
}
dict for {net rows} $rail_rows {
    drop [dict get $trim_drops $net] [expr {[tcl::mathfunc::min {*}$rows] - 0.05}] s3 $net
}

# M spine and its drop to S2; the drops of the plate and vcmi strips
vwire m5 $x_mp $m_low [expr {$small_top_row + $small_plate_y + 1.5}] 1.0
set y_drop [expr {$small_top_row + $small_plate_y + 1.1}]
stack $x_mp $y_drop 3 5
drop $x_mp $y_drop s2 mp
tap $x_mp s3 mp
dict for {net offset} $drops {
    set x [expr {$x_mp - $offset}]
    foreach y $drop_rows($net) {
        square via3 $x $y 0.26
    }
    drop $x [tcl::mathfunc::min {*}$drop_rows($net)] s2 $net
    if {$net eq "vcmi"} {
        tap $x s3 vcmi
    }
}
# The top ring row ties to vss at the seam, the bottom one through the outer channel
stack 0 $sy($last) 3 5
drop 0 $sy($last) s2 vss
tap 0 s3 vss
set x [expr {$x_mp - 4.6}]
rect m5 [expr {$x - 0.3}] [expr {$sy(0) - $small_plate_y}] \
    [expr {$outer - $small_plate_x}] [expr {$sy(0) + $small_plate_y}]
stack $x $sy(0) 3 5
drop $x $sy(0) s2 vss

# Jumpers between bands and pins at the outer edge
set outer_edge [expr {min($x_outp, $x_sumn - 0.82, $x_mp - 5.0)}]
foreach {row} {upper lower trim} {
    set outer_edge [expr {min($outer_edge, [lindex [row_places $row] 3])}]
}
set jump_x [expr {$outer_edge - 1.0}]
foreach {net one two} $jumpers {
    set y1 [track_y $one $net]
    set y2 [track_y $two $net]
    vwire m3 $jump_x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}] 0.3
    square via2 $jump_x $y1 0.26
    square via2 $jump_x $y2 0.26
    attach $one $net $jump_x
    attach $two $net $jump_x
    set jump_x [expr {$jump_x - 0.8}]
}
set pin_x [expr {$jump_x + 0.3}]
set pin_places {}
dict for {band nets} $pins {
    foreach net $nets {
        attach $band $net $pin_x
        lappend pin_places $net m2 [expr {$pin_x + 0.2}] [track_y $band $net]
    }
}
draw_tracks $shared

# Top cell: the half and its mirror image, the outputs' reset switches above the big array, and pins
cellname create int1_sc
load int1_sc
place int1_sc_half 0 0
place int1_sc_half 0 0 h

# sumn and outp come in from the spines above the big array
set y_sumn [expr {$big_top + 0.82}]
set y_outp [expr {$big_top + 3.0}]
foreach side {1 -1} {
    hwire m6 $y_sumn [expr {$side * ($x_sumn - 0.82)}] [expr {$side * -2.5}] 1.64
    vwire m6 [expr {$side * $x_sumn}] [expr {$big_top - 1.2}] [expr {$y_sumn + 0.82}] 1.64
    vwire m4 [expr {$side * $x_outp}] [expr {$big_top - 0.2}] [expr {$y_outp + 0.15}] 0.3
    hwire m4 $y_outp [expr {$side * ($x_outp - 0.15)}] [expr {$side * -1.5}] 0.3
}

dict set tracks st {outp outn vss vdda}
dict set tracks gt {reset reset_b}
dict set track_pitch st 0.8
dict set track_pitch gt 0.9
set band_top(st) [expr {$y_outp + 1.5 + [band_height st]}]
set row_y(top) [expr {$band_top(st) + $band_gap + 1.5}]
set band_top(gt) [expr {$row_y(top) + 3.0 + $band_gap + [band_height gt]}]
set top_edge [expr {$band_top(gt) + $band_gap}]

foreach {name model width length fingers x drain gate source} $reset_devices {
    place $cell($name) $x $row_y(top)
    wire_device $name $x $row_y(top) st gt $drain $gate $source
}
tie ptap -5.0 $row_y(top) st
tie ntap 7.2 $row_y(top) st
rect nwell 0.2 [expr {$row_y(top) + [dict get $terminals(rstop) bottom]}] 7.7 \
    [expr {$row_y(top) + [dict get $terminals(rstop) top]}]
foreach side {1 -1} name {outp outn} {
    set x [expr {$side * -1.8}]
    vwire m4 $x $y_outp [expr {[track_y st $name] + 0.15}] 0.26
    stack $x [track_y st $name] 2 4
    attach st $name $x
}

# seam risers for the supplies and reset; the vss riser also ties the big array's dummy ring
foreach j [list 0 [expr {$big_rows + 1}]] {
    square via4 -0.6 [expr {$big_y0 + $j * $big_dy}] 0.26
}
foreach {net x from to} {vss -0.6 s1 st  vdda 0.6 s1 st  reset 0 g1 gt} {
    set y1 [track_y $from $net]
    set y2 [track_y $to $net]
    vwire m4 $x [expr {$y1 - 0.15}] [expr {$y2 + 0.15}] 0.26
    stack $x $y1 2 4
    stack $x $y2 2 4
    attach $to $net $x
}
draw_tracks {}

# pins
foreach {net layer x y} $pin_places {
    pin $net $layer $x $y
    if {[dict exists $n_side $net]} {
        pin [dict get $n_side $net] $layer [expr {-$x}] $y
    }
}
pin sumn m6 -3.0 $y_sumn
pin sump m6 3.0 $y_sumn
pin outp m4 -2.0 $y_outp
pin outn m4 2.0 $y_outp
pin reset_b m2 [expr {[lindex $reset_devices 14] + [lindex [dict get $terminals(rstop) gate] 0]}] \
    [track_y gt reset_b]

set output int1_sc.gds
if {[info exists env(LAYOUT_GDS)]} {
    set output $env(LAYOUT_GDS)
}
gds_write_fixed $output
quit -noprompt
