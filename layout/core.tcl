drc off
snap internal
units microns
load core -silent

# LIMITER SIZES
# Finger width, length and fingers, um, as in xschem/limiter.sch. M1 and MN1 are drawn as two
# single-finger units on either side of M2 and M3.
set lim(MPB) {1 4 4}
set lim(MPT) {1 2 1}
set lim(MEN) {0.5 0.5 1}        ;# MEB, MEZ, MIP and MIN
set lim(PAIR) {2 4 1}           ;# one unit of M1, M2, M3
set lim(MIRROR) {2 16 1}        ;# one unit of MN1, MN2, MN3
set lim(MN4) {0.5 2 1}          ;# MN4 and MN5
set lim(MPZ) {1 1 1}
set lim(MPA) {1 1 4}
set lim(MC) {4 1 4}
set lim(MGD) {0.5 4 1}
set lim(CC) 60
set lim(MTN) {0.3 0.13 1}
set lim(MTP) {0.6 0.13 1}
set lim(MX) {0.5 0.13 1}

# rhigh segment length (um) and bends, RS1 to RS15 in order
set lim(RTOP) {59.552 79}
set lim(RS) {
    {52.405 1} {50.670 1} {48.991 1} {47.367 1} {45.797 1}
    {89.234 0} {86.297 0} {83.456 0} {80.709 0} {78.052 0}
    {75.482 0} {72.997 0} {70.594 0} {68.270 0} {66.022 0}
}
set lim(RBOT) {60.108 31}

# PRIMITIVES

# Every x is taken from the origin ox, which the limiter moves.
set ox 0.0

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc place {x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} { set x2 $x1; set y2 $y1 }
    box values [snap5 [expr {$x1 + $::ox}]] [snap5 $y1] [snap5 [expr {$x2 + $::ox}]] [snap5 $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts from metal lo to metal hi. Cut areas are 0.4 um so that the inner pads meet
# M2.d to M4.d; the lowest may be smaller where it lands on a thin gate row.
proc stack {x y lo hi {first 0.4}} {
    for {set v $lo} {$v < $hi} {incr v} {
        if {$v == 5} {
            square m5 $x $y 1.2
            square via5 $x $y 0.62
            square m6 $x $y 1.7
        } else {
            square via$v $x $y [expr {$v == $lo ? $first : 0.4}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# DEVICES
# The generator puts the cell's lower left corner at the box. A device's S/D columns sit at a
# pitch of l + 0.38 um, its diffusion 0.095 um off the cell centre away from the gate row, and
# the gate row 0.22 um beyond the diffusion. Long gates get a short contact (polycov) so that
# it clears the S/D pads.

proc pitch {l} { return [expr {$l + 0.38}] }

proc cell_width {kind nf {l 0.13}} {
    return [expr {$nf * [pitch $l] + ($kind eq "n" ? 0.3 : 0.92)}]
}

proc mos {kind name nf w l cx cy {side ""}} {
    if {$side eq ""} { set side [expr {$kind eq "n" ? 1 : -1}] }
    set x [expr {$cx - [cell_width $kind $nf $l] / 2.0}]
    # a PMOS turned gate row up has its well 0.13 um deeper below the diffusion
    set drop [expr {$kind eq "p" && $side > 0 ? 0.13 : 0.0}]
    place $x [expr {$cy - ($w + 0.55) / 2.0 - $drop}]
    set common [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 doports 0 diffcov 80]
    if {$l > 2} { lappend common polycov 30 full_metal 0 } else { lappend common conn_gates 1 }
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name {*}$common botc 0
    } else {
        set up [expr {$side > 0}]
        magic::gencell sg13g2::sg13_lv_pmos $name {*}$common topc $up botc [expr {1 - $up}]
    }
}

proc column {cx nf l k} { return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}] }

# y of the diffusion centre and of the gate row
proc diff_y {kind cy} { return [expr {$kind eq "n" ? $cy - 0.095 : $cy + 0.095}] }
proc gate_y {kind w cy} {
    set s [expr {$kind eq "n" ? 1 : -1}]
    return [expr {[diff_y $kind $cy] + $s * ($w / 2.0 + 0.22)}]
}

# the same for a device with its gate row on side 1 (up) or -1 (down)
proc diff_at {side cy} { return [expr {$cy - 0.095 * $side}] }
proc gate_at {side w cy} { return [expr {[diff_at $side $cy] + $side * ($w / 2.0 + 0.22)}] }

# Finger of a 2 um wide, 0.13 um device with its source, drain and gate strapped on Metal2.
# The NMOS gate row is up (side 1), the PMOS one down (side -1).
proc finger_x {cx nf k} { return [column $cx $nf 0.13 $k] }

proc strapped {kind name nf cx cy} {
    mos $kind $name $nf 2 0.13 $cx $cy
    set s [expr {$kind eq "n" ? 1 : -1}]
    set centre [expr {$cy - 0.095 * $s}]
    set left [expr {[finger_x $cx $nf 0] - 0.13}]
    set right [expr {[finger_x $cx $nf $nf] + 0.13}]
    foreach role {source drain} sign {-1 1} {
        set y1 [expr {$centre + $sign * $s * 0.25}]
        set y2 [expr {$centre + $sign * $s * 0.7}]
        rect m2 $left $y1 $right $y2
        for {set k [expr {$role eq "source" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
            set x [finger_x $cx $nf $k]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
    set y1 [expr {$cy + $s * 0.975}]
    set y2 [expr {$cy + $s * 1.275}]
    rect m2 [expr {[finger_x $cx $nf 0.5] - 0.15}] $y1 [expr {[finger_x $cx $nf [expr {$nf - 0.5}]] + 0.15}] $y2
    for {set k 0} {$k < $nf} {incr k} {
        set x [finger_x $cx $nf [expr {$k + 0.5}]]
        rect via1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
}

# Dummy with gate, source and drain all on Metal1 towards the tie at y_tie.
proc dummy {kind name cx cy y_tie} {
    mos $kind $name 2 2 0.13 $cx $cy
    set s [expr {$kind eq "n" ? 1 : -1}]
    set end [expr {$cy - $s * 1.3}]
    for {set k 0} {$k <= 2} {incr k} {
        set x [finger_x $cx 2 $k]
        rect m1 [expr {$x - 0.13}] [expr {$cy - $s * 0.8}] [expr {$x + 0.13}] $end
    }
    rect m1 [expr {$cx - 0.64}] $end [expr {$cx + 0.64}] $y_tie
    rect m1 [expr {$cx - 0.13}] [expr {$cy + $s * 0.6}] [expr {$cx + 0.13}] [expr {$cy + $s * 1.1}]
}

# Vertical Metal3 line from y1 to y2, with contacts to the given metals at its ends.
proc riser {x y1 metal1 y2 metal2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y [list $y1 $y2] metal [list $metal1 $metal2] {
        if {$metal < 3} { stack $x $y $metal 3 } else { stack $x $y 3 $metal }
    }
}

# FLOORPLAN
# Rows from the bottom: substrate tie, VIN bus, NMOS, A and B buses, PMOS, VOUT bus over
# the n-well tie, RFN bus, caps, RFP bus. All buses run on Metal4 but the RF ones on Metal5.

set cap 25.82
set cap_cell 27.02
set cap_gap 3.0
set y_tie 0.5
set y_vin 2.3
set y_nmos 4.5
set y_bus(A) 6.65
set y_bus(B) 7.75
set y_pmos 10.0
set y_vout 12.3
set y_ntap 13.7
set y_rfn 17.5
set y_cap 20.5
set y_rfp [expr {$y_cap + $cap_cell + 3.0}]
set stage_width [expr {2 * $cap_cell + $cap_gap}]

# Magic's generator stops at 30 um a side unless told otherwise, well under the kit's own
# bound of 5625 um2 for one MIM (MIM.g), so the bound is passed in.
proc mim {name x y {size 25.82}} {
    place $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75 doports 0
}

# Top plate down to a bus on Metal4, on a 2 um TopMetal1 strap.
proc top_plate_to {x y_bus {y_plate ""}} {
    if {$y_plate eq ""} { set y_plate $::y_cap }
    stack $x $y_bus 4 6
    rect m6 [expr {$x - 1.0}] [expr {$y_bus - 0.85}] [expr {$x + 1.0}] [expr {$y_plate + 1.5}]
}

# STAGE
# NMOS and PMOS pairs in ABBA order with a dummy at each end. A drain goes to its own
# node and a gate to the other one.

proc stage {index x0} {
    global y_tie y_vin y_nmos y_bus y_pmos y_vout y_ntap y_rfn y_cap y_rfp cap_cell cap_gap
    set xc [expr {$x0 + $::stage_width / 2.0}]
    set other(A) B
    set other(B) A

    foreach kind {n p} y [list $y_nmos $y_pmos] nf {6 3} gap {0.8 0.4} d {0.65 0.65} {
        set widths [list [cell_width $kind 2] {*}[lrepeat 4 [cell_width $kind $nf]] [cell_width $kind 2]]
        set total [expr [join $widths +] + 5 * $gap]
        set x [expr {$xc - $total / 2.0}]
        if {$kind eq "n"} {
            set y_source $y_vin
            set y_far $y_tie
            set s 1
        } else {
            set y_source $y_vout
            set y_far $y_ntap
            set s -1
        }
        set centre [expr {$y - 0.095 * $s}]
        set y_src [expr {$centre - $s * 0.475}]
        set y_drn [expr {$centre + $s * 0.475}]
        set y_gate [expr {$y + $s * 1.125}]
        foreach role {D A B B A D} width $widths part {1 1 1 2 2 2} {
            set cx [expr {$x + $width / 2.0}]
            set name x${index}m$kind[string tolower $role]$part
            if {$role eq "D"} {
                dummy $kind $name $cx $y $y_far
            } else {
                strapped $kind $name $nf $cx $y
                riser $cx $y_src 2 $y_source 4
                riser [expr {$cx - $d}] $y_drn 2 $y_bus($role) 4
                riser [expr {$cx + $d}] $y_gate 2 $y_bus($other($role)) 4
            }
            set x [expr {$x + $width + $gap}]
        }
        if {$kind eq "n"} { set row_left [expr {$xc - $total / 2.0}] }
    }

    # buses and the n-well with its tie
    set left [expr {$row_left - 0.5}]
    set right [expr {2 * $xc - $left}]
    foreach net {A B} { rect m4 $left [expr {$y_bus($net) - 0.25}] $right [expr {$y_bus($net) + 0.25}] }
    rect m4 $left [expr {$y_vin - 0.3}] $right [expr {$y_vin + 0.3}]
    rect m4 $left [expr {$y_vout - 0.3}] $right [expr {$y_ntap + 0.3}]
    rect nwell [expr {$left - 0.5}] [expr {$y_pmos - 1.7}] [expr {$right + 0.5}] [expr {$y_ntap + 0.9}]
    rect nsd $left [expr {$y_ntap - 0.5}] $right [expr {$y_ntap + 0.5}]
    rect nsc [expr {$left + 0.3}] [expr {$y_ntap - 0.18}] [expr {$right - 0.3}] [expr {$y_ntap + 0.18}]
    rect m1 $left [expr {$y_ntap - 0.3}] $right [expr {$y_ntap + 0.3}]
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 4.0}]} {
        stack $x $y_ntap 1 4
    }

    # coupling caps, each fed by an equal Metal5 tab from its own RF bus
    set x_b [expr {$x0 + $cap_cell + $cap_gap}]
    mim x${index}ca $x0 $y_cap
    mim x${index}cb $x_b $y_cap
    set xa [expr {$x0 + $cap_cell / 2.0}]
    set xb [expr {$x_b + $cap_cell / 2.0}]
    rect m5 [expr {$xa - 3.0}] [expr {$y_cap + $cap_cell - 0.5}] [expr {$xa + 3.0}] [expr {$y_rfp - 0.5}]
    rect m5 [expr {$xb - 3.0}] [expr {$y_rfn + 0.5}] [expr {$xb + 3.0}] [expr {$y_cap + 0.5}]
    top_plate_to [expr {$xc - 6.0}] $y_bus(A)
    top_plate_to [expr {$xc + 6.0}] $y_bus(B)
    return [list $left $right]
}

# HOLD CAP
# Top plate on the lower stage's VOUT, bottom plate down to the substrate tie on Metal4 and
# Metal3, which pass under the RFN bus.

proc hold {index x0} {
    global y_tie y_cap y_vout y_rfn
    mim xhold$index $x0 $y_cap
    set xc [expr {$x0 + $::cap_cell / 2.0}]
    rect m5 [expr {$xc - 1.0}] [expr {$y_cap - 1.3}] [expr {$xc + 1.0}] [expr {$y_cap + 0.5}]
    stack $xc [expr {$y_cap - 0.8}] 4 5
    rect m4 [expr {$xc - 0.3}] [expr {$y_cap - 0.8}] [expr {$xc + 0.3}] [expr {$y_vout + 2.7}]
    riser $xc [expr {$y_vout + 2.7}] 4 $y_tie 1
    top_plate_to [expr {$xc - 6.0}] $y_vout
}

# CORE
# Stages and hold caps alternate. Each stage's VOUT bus runs on to the next stage's VIN bus
# through a Metal3 riser under the hold cap.

set x 0.0
set spans {}
for {set k 1} {$k <= 3} {incr k} {
    lappend spans [stage $k $x]
    set x [expr {$x + $stage_width + $cap_gap}]
    if {$k < 3} {
        hold $k $x
        set x [expr {$x + $cap_cell + $cap_gap}]
    }
}
set rect_right [expr {$x - $cap_gap}]

for {set k 1} {$k <= 2} {incr k} {
    set right [lindex $spans [expr {$k - 1}] 1]
    set left [lindex $spans $k 0]
    set xh [expr {($right + $left) / 2.0}]
    set x_riser [expr {$xh - 3.5}]
    rect m4 $right [expr {$y_vout - 0.3}] [expr {$x_riser + 0.3}] [expr {$y_vout + 0.3}]
    rect m4 [expr {$x_riser - 0.3}] [expr {$y_vin - 0.3}] $left [expr {$y_vin + 0.3}]
    riser $x_riser $y_vout 4 $y_vin 4
}

# stage 1 sources on the substrate tie
lassign [lindex $spans 0] left right
for {set x [expr {$left + 0.5}]} {$x < $right} {set x [expr {$x + 5.0}]} {
    riser $x $y_vin 4 $y_tie 1
}

# LIMITER
# Local x from the limiter's left edge. Columns from the left: the amplifier and bias block
# followed by the clamp and adaptive-tail NMOS, with CC over the amplifier and RBOT beside it,
# then the trim inverters and the pass tree under RS15 to RS1, and RTOP at full height. Tracks
# on Metal4 run right from the amplifier along the bottom. The array at carries positions from
# one part to the next.

set rpitch 0.7          ;# rhigh stripe pitch
set rgap 1.3            ;# poly gap between resistors, wide enough for their own implant blocks

# Stripe lengths match the schematic's resistance, not its length: each bend in the model
# adds 0.677 um (2 w_eff / kappa + ps), and each extra stripe adds two 160 ohm heads, which
# rhigh's 2957 ohm/um puts at 0.108 um.
proc stripe_plan {segment bends longest} {
    set total [expr {($bends + 1) * $segment + 0.677 * $bends}]
    set n [expr {2 * int(ceil($total / (2.0 * $longest)))}]
    set total [expr {$total - 0.108 * ($n - 1)}]
    return [list $n [snap5 [expr {$total / $n}]]]
}

# n stripes from the poly corner (x, y), joined on Metal2 at alternate ends so that both ends
# of the resistor are at the bottom. Returns the x of the first and last stripe centres.
proc stripes {name n length x y} {
    set top [expr {$y + $length + 0.86 - 0.19}]
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + $k * $::rpitch}]
        place $xk $y
        magic::gencell sg13g2::rhigh ${name}_$k w 0.5 l $length nx 1 snake 0 bar 0 guard 0
        if {$k == $n - 1} { break }
        set yj [expr {$k % 2 ? $y + 0.19 : $top}]
        rect m2 [expr {$xk + 0.07}] [expr {$yj - 0.185}] [expr {$xk + $::rpitch + 0.43}] [expr {$yj + 0.185}]
    }
    return [list [expr {$x + 0.25}] [expr {$x + ($n - 1) * $::rpitch + 0.25}]]
}

proc well_tie {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect nsc [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc track {x1 x2 y} { hline m4 [expr {min($x1, $x2) - 0.3}] [expr {max($x1, $x2) + 0.3}] $y 0.25 }

# Metal1 from a single-finger device's left (dir -1) or right (dir 1) S/D out to cx + 0.9 dir.
proc jog {cx y dir} {
    set yd [diff_at 1 $y]
    hline m1 [expr {$cx + $dir * 0.125}] [expr {$cx + $dir * 1.03}] $yd 0.08
}

# AMPLIFIER
# Units M1 M2 M3 M1 over MN1 MN2 MN3 MN1. Each drain rises on Metal3 to the PMOS drain above
# it; the NMOS gates share N1 on Metal2, the PMOS gates VP and VT.

proc amplifier {} {
    global lim y_tie at
    lassign $lim(PAIR) w lp
    lassign $lim(MIRROR) w ln
    set unit [cell_width p 1 [expr {max($lp, $ln)}]]
    set half_n [expr {[pitch $ln] / 2.0}]
    set half_p [expr {[pitch $lp] / 2.0}]
    set y_n [expr {1.495 + $w / 2.0}]
    set y_gn [gate_at 1 $w $y_n]
    set y_gp [expr {$y_gn + 1.4}]
    set y_p [expr {$y_gp + $w / 2.0 + 0.125}]
    set dn [diff_at 1 $y_n]
    set dp [diff_at -1 $y_p]
    set y_cs [expr {$dp + $w / 2.0 + 0.6}]
    set y_vp [expr {$y_gp - 0.7}]
    foreach net {G Y VP Z} k {0 1 2 3} { set at(track_$net) [expr {$y_gn + 0.75 * $k}] }

    # each PMOS unit sits with its drain over the NMOS drain, so one Metal3 line joins them
    set cx {}
    set cp {}
    foreach role {m1 m2 m3 m1} i {0 1 2 3} {
        set x [expr {0.5 + $unit / 2.0 + $i * ($unit + 1.0)}]
        set xd [expr {$x + $half_n}]
        set xp [expr {$xd - $half_p}]
        set xs [expr {$xp - $half_p}]
        lappend cx $x
        lappend cp $xp
        mos n xlim_n$i 1 $w $ln $x $y_n
        mos p xlim_p$i 1 $w $lp $xp $y_p
        vline m1 [expr {$x - $half_n}] $y_tie $dn
        vline m1 $xs $dp $y_cs
        square via1 $xs $y_cs 0.3
        stack $xd $dn 1 3
        stack $xd $dp 1 3
        vline m3 $xd $dn $dp 0.2
        square via1 $x $y_gn 0.3
        if {$role eq "m1"} {
            vline m1 $xp $y_gp $y_vp 0.15
            square via1 $xp $y_vp 0.3
            square via2 $xd $y_gn 0.4
        } else {
            square via1 $xp $y_gp 0.3
        }
        set drain($i) $xd
        set source($i) $xs
    }
    lassign $cx c0 c1 c2 c3
    lassign $cp p0 p1 p2 p3
    set at(vp) [expr {$p3 - 1.0}]
    hline m2 [expr {$c0 - 0.3}] [expr {$drain(3) + 0.2}] $y_gn
    hline m2 [expr {$p0 - 0.15}] [expr {$p3 + 0.15}] $y_vp
    hline m2 [expr {$p1 - 0.15}] [expr {$p2 + 0.15}] $y_gp
    pin VT m2 [expr {$p1 - 0.15}] [expr {$y_gp - 0.15}] [expr {$p1 + 0.15}] [expr {$y_gp + 0.15}]
    hline m2 [expr {$source(0) - 0.15}] [expr {$source(3) + 0.15}] $y_cs
    square via3 $drain(1) $at(track_G) 0.4
    square via3 $drain(2) $at(track_Y) 0.4
    riser $at(vp) $y_vp 2 $at(track_VP) 4
    set at(g) $drain(1)
    set at(y) $drain(2)
    set left [expr {$c0 - $unit / 2.0}]
    set right [expr {$c3 + $unit / 2.0}]
    set y_t0 [expr {$y_cs + 1.0}]
    well_tie $left $right $y_t0

    # BIAS MIRROR
    # MPB in two rows of half its fingers, gate rows facing over one ILIM strap on Metal2.
    # Each PMOS row keeps its diffusion 0.45 um off the well tie, so that the pSD drawn 0.3 um
    # around it clears the tie's N+.
    lassign $lim(MPB) wb lb nb
    set nf [expr {$nb / 2}]
    set xb [expr {($c0 + $c3) / 2.0}]
    set y_a [expr {$y_t0 + 1.045 + $wb / 2.0}]
    set y_ga [gate_at 1 $wb $y_a]
    set y_gb [expr {$y_ga + 0.8}]
    set y_b [expr {$y_gb + $wb / 2.0 + 0.125}]
    set y_ilim [expr {($y_ga + $y_gb) / 2.0}]
    set y_t1 [expr {[diff_at -1 $y_b] + $wb / 2.0 + 0.95}]
    mos p xlim_mpb_a $nf $wb $lb $xb $y_a 1
    mos p xlim_mpb_b $nf $wb $lb $xb $y_b -1
    set da [diff_at 1 $y_a]
    set db [diff_at -1 $y_b]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [column $xb $nf $lb $k]
        if {$k % 2} {
            vline m1 $x $da $db
            square via1 $x $y_ilim 0.3
        } else {
            vline m1 $x $y_t0 $da
            vline m1 $x $db $y_t1
        }
        if {$k < $nf} {
            set xg [column $xb $nf $lb [expr {$k + 0.5}]]
            square via1 $xg $y_ga 0.3
            square via1 $xg $y_gb 0.3
        }
    }
    set x1 [expr {[column $xb $nf $lb 0] - 0.2}]
    set x2 [expr {[column $xb $nf $lb $nf] + 0.2}]
    rect m2 $x1 [expr {$y_ga - 0.15}] $x2 [expr {$y_gb + 0.15}]
    set ilim_x1 $x1
    set ilim_x2 $x2
    pin ILIM m2 $x1 [expr {$y_ga - 0.15}] [expr {$x1 + 1.0}] [expr {$y_gb + 0.15}]
    well_tie $left $right $y_t1

    # TAIL, ADAPTIVE MIRROR AND ENABLES
    # One row, sources down to the tie, gates strapped on Metal2 just above the gate row and
    # drains on Metal2 over the diffusion.
    set wide 0
    foreach key {MPT MPA MPZ MEN} { set wide [expr {max($wide, [lindex $lim($key) 0])}] }
    set y_gc [expr {$y_t1 + 0.95 + $wide + 0.22}]
    set y_strap [expr {$y_gc + 0.1}]
    set y_dc [expr {$y_gc - 0.47}]
    set x [expr {$left + 0.5}]
    foreach key {MPT MPA MPZ MEN MEN MEN} name {mpt mpa mpz mez meb mip} {
        lassign $lim($key) wd ld nd
        set width [cell_width p $nd $ld]
        set c [expr {$x + $width / 2.0}]
        mos p xlim_$name $nd $wd $ld $c [expr {$y_gc - $wd / 2.0 - 0.22 + 0.095}] 1
        for {set k 0} {$k <= $nd} {incr k} {
            set xk [column $c $nd $ld $k]
            if {$k % 2} {
                square via1 $xk $y_dc 0.3
                lappend drains($name) $xk
            } else {
                vline m1 $xk $y_t1 $y_dc
            }
            if {$k < $nd} {
                set xg [column $c $nd $ld [expr {$k + 0.5}]]
                square via1 $xg $y_strap 0.3
                lappend gates($name) $xg
            }
        }
        set x [expr {$x + $width + 1.0}]
    }
    set x_mpzd [lindex $drains(mpz) 0]
    vline m1 $x_mpzd $y_dc $y_strap
    square via1 $x_mpzd $y_strap 0.3
    hline m2 [expr {[lindex $gates(mpt) 0] - 0.6}] [expr {[lindex $gates(mpt) end] + 0.6}] $y_strap
    hline m2 [expr {[lindex $gates(mpa) 0] - 0.6}] [expr {$x_mpzd + 0.2}] $y_strap
    set x1 [expr {[lindex $gates(mez) 0] - 0.3}]
    set at(x_en) [expr {[lindex $gates(mip) end] + 1.2}]
    set x2 [expr {$at(x_en) + 0.3}]
    hline m2 $x1 $x2 $y_strap
    pin EN m2 $x1 [expr {$y_strap - 0.15}] $x2 [expr {$y_strap + 0.15}]
    hline m2 [expr {[lindex $drains(mpt) 0] - 0.15}] [expr {[lindex $drains(mpa) end] + 0.15}] $y_dc
    hline m2 [expr {$x_mpzd - 0.15}] [expr {[lindex $drains(mez) 0] + 0.15}] $y_dc
    riser [lindex $gates(mpt) 0] $y_strap 2 $y_ilim 2
    riser [lindex $drains(meb) 0] $y_dc 2 $y_ilim 2
    # the ILIM strap reaches both risers, wherever the bias rows end
    foreach xr [list [lindex $gates(mpt) 0] [lindex $drains(meb) 0]] {
        hline m2 [expr {min($ilim_x1, $xr - 0.2)}] [expr {max($ilim_x2, $xr + 0.2)}] $y_ilim
    }
    riser [lindex $drains(mpt) 0] $y_dc 2 $y_cs 2
    hline m2 [lindex $drains(mpt) 0] $source(0) $y_cs

    # Z goes down from the point of its strap farthest from the pair's drain lines
    set best -1.0
    set x_mezd [lindex $drains(mez) 0]
    foreach x [list $x_mpzd [expr {($x_mpzd + $x_mezd) / 2.0}] $x_mezd] {
        set clear 1e9
        foreach i {0 1 2 3} { set clear [expr {min($clear, abs($x - $drain($i)))}] }
        if {$clear > $best} {
            set best $clear
            set at(z) $x
        }
    }
    riser $at(z) $y_dc 2 $at(track_Z) 4

    # EN and ENB run right to the clamp row on Metal4 just under the enable row. The EN strap
    # goes on past MIP so that its riser clears the ENB riser on MIP's drain.
    set at(track_ENB) [expr {$y_dc - 0.7}]
    set at(track_EN) [expr {$y_dc + 0.1}]
    set at(x_enb) [lindex $drains(mip) 0]
    riser $at(x_enb) $y_dc 2 $at(track_ENB) 4
    riser $at(x_en) $y_strap 2 $at(track_EN) 4

    set at(well_top) [expr {$y_gc + 0.8}]
    rect nwell [expr {$left - 0.3}] [expr {$y_gp - 0.6}] [expr {$right + 0.3}] $at(well_top)
    foreach y [list $y_t0 $y_t1] { riser [expr {$right - 0.5}] $y 1 $::y_vout 4 }
    set at(amp_right) [expr {$right + 0.3}]
}

# CLAMP, ADAPTIVE TAIL AND ENABLE NMOS
# In a row after the amplifier. CC covers the amplifier, and RBOT sits above the rest of it
# and the clamp. MGD and MIN fill the room under RBOT, their gates rising on Metal1 first because
# a contact stack on a 0.5 um gate would crowd its S/D contacts.

proc clamp {} {
    global lim y_tie y_vout y_rfp at
    set x [expr {$at(amp_right) + 1.0}]
    foreach key {MN4 MN4 MC MGD MEN} name {mn4 mn5 mc mgd min} {
        lassign $lim($key) wd ld nd
        set width [cell_width n $nd $ld]
        set c [expr {$x + $width / 2.0}]
        set y [expr {1.495 + $wd / 2.0}]
        mos n xlim_$name $nd $wd $ld $c $y
        set yd [diff_at 1 $y]
        set yg [gate_at 1 $wd $y]
        for {set k 0} {$k <= $nd} {incr k 2} { vline m1 [column $c $nd $ld $k] $y_tie $yd }
        set xd [column $c $nd $ld 1]
        switch $name {
            mn4 {
                vline m1 $xd $yd [expr {$yg + 0.08}]
                rect m1 $c [expr {$yg - 0.08}] [expr {$xd + 0.13}] [expr {$yg + 0.08}]
                riser $c $yg 1 $at(track_Y) 4
            }
            mn5 {
                riser $c $yg 1 $at(track_Y) 4
                riser $xd $yd 1 $at(track_Z) 4
                track $at(y) $c $at(track_Y)
                track $at(z) $xd $at(track_Z)
            }
            mc {
                rect m1 [column $c $nd $ld 0.5] [expr {$yg - 0.1}] [column $c $nd $ld [expr {$nd - 0.5}]] [expr {$yg + 0.1}]
                set x_gate [column $c $nd $ld 0.5]
                riser $x_gate $yg 1 $at(track_G) 4
                for {set k 1} {$k <= $nd} {incr k 2} { riser [column $c $nd $ld $k] $yd 1 $y_vout 4 }
                track $at(g) $x_gate $at(track_G)
            }
            mgd {
                vline m1 $c $yg [expr {$yg + 0.8}]
                riser $c [expr {$yg + 0.8}] 1 $at(track_ENB) 4
                hline m1 $xd [expr {$c + 1.15}] $yd 0.13
                riser [expr {$c + 1.0}] $yd 1 $at(track_G) 4
                track $x_gate [expr {$c + 1.0}] $at(track_G)
            }
            min {
                vline m1 $c $yg [expr {$yg + 0.9}]
                riser $c [expr {$yg + 0.9}] 1 $at(track_EN) 4
                hline m1 $xd [expr {$c + 1.15}] $yd 0.08
                riser [expr {$c + 1.0}] $yd 1 $at(track_ENB) 4
                track $at(x_en) $c $at(track_EN)
                track $at(x_enb) [expr {$c + 1.0}] $at(track_ENB)
            }
        }
        set x [expr {$x + $width + 1.0}]
    }

    # CC over the amplifier at full height. The bottom plate takes G straight from its track,
    # and the top plate reaches the rail bus in the gap left of the limiter.
    set size [expr {$lim(CC) + 1.2}]
    mim xlim_cc 0 [expr {$y_rfp + 1.0 - $size}] $lim(CC)
    stack [expr {$at(g) + 3.0}] $at(track_G) 4 5
    set x_rail -2.5
    stack $x_rail $y_vout 4 6
    rect m6 [expr {$x_rail - 0.85}] [expr {$y_vout - 1.0}] 1.5 [expr {$y_vout + 1.0}]

    # RBOT right of CC, above the amplifier's well
    set at(rbot) [expr {$size + 1.0}]
    set at(y_rb) [expr {$at(well_top) + 0.6}]
    lassign $lim(RBOT) segment bends
    lassign [stripe_plan $segment $bends [expr {$y_rfp + 1.0 - $at(y_rb) - 0.86}]] n length
    set at(rbot_plan) [list $n $length]
    set rbot_right [expr {$at(rbot) + ($n - 1) * $::rpitch + 0.5}]
    set at(clamp_right) [expr {max($x, $rbot_right + 0.5)}]
}

# DIVIDER AND TAP SELECT
# The taps T15 to T0 come out at the bottom of RS15 to RS1. Under each sits its first-level
# pass device, and each level below halves the count, its input rising on Metal1 at the middle
# of the pair above. Each level has a TRIMB and a TRIM gate line on Metal2 that starts at its
# inverter on the left.

proc divider {} {
    global lim y_tie y_vout y_rfp rpitch rgap at
    set y_hi [expr {$y_rfp + 1.0}]
    lassign $lim(MX) wx lx
    lassign $lim(MTN) wn ln
    lassign $lim(MTP) wp lp

    # rows of the tree from the bottom
    for {set level 3} {$level >= 0} {incr level -1} {
        set y_link($level) [expr {1.5 + (3 - $level) * 3.05}]
        set y_dev($level) [expr {$y_link($level) + 0.9}]
        set y_line($level,1) [expr {$y_dev($level) + 0.95}]
        set y_line($level,0) [expr {$y_dev($level) + 1.55}]
    }
    set y_tap [expr {$y_line(0,0) + 0.6}]
    set y_rs [expr {$y_tap - 0.19}]

    # inverters
    set x_n [expr {$at(clamp_right) + 1.5}]
    set x_p [expr {$x_n + 1.8}]
    set x_ntap [expr {$x_p + 1.5}]
    for {set level 0} {$level < 4} {incr level} {
        set y $y_dev($level)
        mos n xlim_mtn$level 1 $wn $ln $x_n $y
        mos p xlim_mtp$level 1 $wp $lp $x_p $y 1
        jog $x_n $y -1
        jog $x_n $y 1
        jog $x_p $y -1
        hline m1 [expr {$x_p + 0.125}] [expr {$x_ntap - 0.3}] [diff_at 1 $y] 0.08
        vline m1 [expr {$x_n + 0.9}] [diff_at 1 $y] $y_line($level,0)
        square via1 [expr {$x_n + 0.9}] $y_line($level,0) 0.3
        foreach x [list $x_n $x_p] w [list $wn $wp] {
            vline m1 $x [gate_at 1 $w $y] $y_line($level,1)
            square via1 $x $y_line($level,1) 0.3
        }
        pin TRIM$level m2 [expr {$x_n - 0.3}] [expr {$y_line($level,1) - 0.15}] [expr {$x_n + 0.3}] [expr {$y_line($level,1) + 0.15}]
    }
    vline m1 [expr {$x_n - 0.9}] $y_tie [diff_at 1 $y_dev(0)]
    set y1 [expr {$y_dev(3) - 0.6}]
    set y2 [expr {$y_dev(0) + 0.6}]
    rect nsd [expr {$x_ntap - 0.5}] $y1 [expr {$x_ntap + 0.5}] $y2
    rect nsc [expr {$x_ntap - 0.18}] [expr {$y1 + 0.3}] [expr {$x_ntap + 0.18}] [expr {$y2 - 0.3}]
    vline m1 $x_ntap $y1 $y2 0.3
    rect nwell [expr {$x_p - 0.75}] [expr {$y1 - 0.3}] [expr {$x_ntap + 0.8}] [expr {$y2 + 0.3}]
    riser $x_ntap [expr {$y1 + 0.4}] 1 $y_vout 4

    # RS15 to RS1, left to right
    set x [expr {$x_ntap + 0.8 + 0.31 + 0.405 + 1.0 + 1.8 - 0.25}]
    set longest [expr {$y_hi - $y_rs - 0.86}]
    set last [expr {$x - 1.55}]
    for {set k 15} {$k >= 1} {incr k -1} {
        lassign [lindex $lim(RS) [expr {$k - 1}]] segment bends
        lassign [stripe_plan $segment $bends $longest] n length
        set from [expr {$k == 15 ? $last + 0.9 : $last}]
        lassign [stripes xlim_rs$k $n $length $x $y_rs] first last
        set tap($k) [expr {$first - 0.9}]
        hline m2 $from $first $y_tap 0.185
        set x [expr {$last + 0.25 + $rgap}]
    }
    set tap(0) [expr {$last + 0.9}]
    hline m2 $last $tap(0) $y_tap 0.185

    # RTOP at full height, T0 end first
    set y_rt 1.35
    lassign $lim(RTOP) segment bends
    lassign [stripe_plan $segment $bends [expr {$y_hi - $y_rt - 0.86}]] n length
    lassign [stripes xlim_rtop $n $length $x $y_rt] first last
    vline m1 $tap(0) [expr {$y_rt + 0.19}] $y_dev(0)
    hline m1 $tap(0) $first [expr {$y_rt + 0.19}] 0.145
    hline m2 [expr {$first - 0.5}] $first [expr {$y_rt + 0.19}] 0.185
    riser $last [expr {$y_rt + 0.19}] 2 $y_vout 4
    set at(right) [expr {$last + 0.25}]

    # first level under the taps, then each level under the middle of its pairs
    for {set k 0} {$k < 16} {incr k} { lappend inputs $tap($k) }
    for {set level 0} {$level < 4} {incr level} {
        set outputs {}
        set y $y_dev($level)
        set top [expr {$level == 0 ? $y_tap : $y_link([expr {$level - 1}])}]
        set k 0
        foreach input $inputs {
            set c [expr {$input - 0.9}]
            mos n xlim_mx${level}_$k 1 $wx $lx $c $y
            jog $c $y 1
            vline m1 $input [diff_at 1 $y] $top
            square via1 $input $top 0.3
            jog $c $y -1
            set out [expr {$c - 0.9}]
            vline m1 $out [diff_at 1 $y] $y_link($level)
            square via1 $out $y_link($level) 0.3
            lappend outputs $out
            set line [expr {$k % 2}]
            vline m1 $c [gate_at 1 $wx $y] $y_line($level,$line)
            square via1 $c $y_line($level,$line) 0.3
            incr k
        }
        set c [expr {[lindex $inputs 0] - 0.9}]
        foreach line {0 1} { hline m2 [expr {$x_n - 0.3}] [expr {$c + 0.15}] $y_line($level,$line) }
        set inputs {}
        foreach {a b} $outputs {
            hline m2 $a $b $y_link($level)
            lappend inputs [expr {($a + $b) / 2.0}]
        }
    }
    riser [lindex $inputs 0] $y_link(3) 2 $at(track_VP) 4
    track $at(vp) [lindex $inputs 0] $at(track_VP)

    # RBOT, T15 end over to its tap and VSS end down to the substrate tie
    lassign $at(rbot_plan) n length
    lassign [stripes xlim_rbot $n $length $at(rbot) $at(y_rb)] first last
    set y_t15 [expr {$at(y_rb) + 0.19}]
    riser $last $y_t15 2 $y_tie 1
    stack $first $y_t15 2 4
    track $first $tap(15) $y_t15
    riser $tap(15) $y_t15 4 $y_tap 2
}

proc limiter {} {
    amplifier
    clamp
    divider
    track [expr {$::rail_from - $::ox}] $::at(right) $::y_vout
    return $::at(right)
}

set rail_from [lindex $spans 2 1]

set ox [expr {$rect_right + 5.0}]
set core_right [expr {$ox + [limiter] + 1.0}]
set ox 0.0

# substrate tie along the whole core
set tie_right $core_right
place 0 [expr {$y_tie - 0.18}] $tie_right [expr {$y_tie + 0.18}]
sg13g2::subconn_draw
rect m1 0 [expr {$y_tie - 0.3}] $tie_right [expr {$y_tie + 0.3}]

# RF buses
rect m5 0 [expr {$y_rfn - 1.0}] $rect_right [expr {$y_rfn + 1.0}]
rect m5 0 [expr {$y_rfp - 1.0}] $rect_right [expr {$y_rfp + 1.0}]

# PORTS

pin RFP m5 0 [expr {$y_rfp - 1.0}] 2 [expr {$y_rfp + 1.0}]
pin RFN m5 0 [expr {$y_rfn - 1.0}] 2 [expr {$y_rfn + 1.0}]
pin VSS m1 0 [expr {$y_tie - 0.3}] 2 [expr {$y_tie + 0.3}]
lassign [lindex $spans 2] left right
pin VRAIL m4 [expr {$right - 2.0}] [expr {$y_vout - 0.3}] $right [expr {$y_vout + 0.3}]

select top cell
file mkdir build
gds write build/core.gds
quit -noprompt
