drc off
snap internal
units microns
load core -silent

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

proc mos {kind name nf w l cx cy} {
    set x [expr {$cx - [cell_width $kind $nf $l] / 2.0}]
    place $x [expr {$cy - ($w + 0.55) / 2.0}]
    set common [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 doports 0 diffcov 80]
    if {$l > 2} { lappend common polycov 30 full_metal 0 } else { lappend common conn_gates 1 }
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name {*}$common botc 0
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name {*}$common topc 0 botc 1
    }
}

proc column {cx nf l k} { return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}] }

# y of the diffusion centre and of the gate row
proc diff_y {kind cy} { return [expr {$kind eq "n" ? $cy - 0.095 : $cy + 0.095}] }
proc gate_y {kind w cy} {
    set s [expr {$kind eq "n" ? 1 : -1}]
    return [expr {[diff_y $kind $cy] + $s * ($w / 2.0 + 0.22)}]
}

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

proc mim {name x y {size 25.82}} {
    place $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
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
# Local x from the limiter's left edge. Tracks on Metal4 run between the NMOS row and the
# PMOS row, whose well is the rail. The divider stripes stand to the right: RZ, RS1, then RS2
# upside down so that both its ends are at the top beside RS1's far end.

set y_track(Z) 7.3
set y_track(D) 8.3
set y_track(ILIM) 9.3
set y_track(N1) 10.3
set y_track(T) 11.3
set y_track(E) 13.3
set y_track(VRAIL) $y_vout
set rail_from [lindex $spans 2 1]
set y_top(T) 54.3
set y_top(ILIM) 55.3
set y_top(VSS) 56.3

proc track {net x1 x2} {
    set y $::y_track($net)
    rect m4 [expr {$x1 - 0.3}] [expr {$y - 0.25}] [expr {$x2 + 0.3}] [expr {$y + 0.25}]
}

# Rise from a device terminal (metal 1 or 2) to a track.
proc to_track {x y metal net {first 0.4}} {
    stack $x $y $metal 3 $first
    riser $x $y 3 $::y_track($net) 4
}

# Divider of n straight 50 um stripes, joined on Metal2 at alternate ends. The stripes of one
# resistor share their implant and salicide block, which rhigh_layers.py adds to the GDS.
# Flipped, both ends of an even count come out at the top. Returns the box in local x.
proc divider {name n x {flip 0}} {
    set y1 2.0
    set y2 52.86
    for {set k 0} {$k < $n} {incr k} {
        set xk [expr {$x + $k * 0.98}]
        place $xk $y1
        magic::gencell sg13g2::rhigh ${name}_$k w 0.5 l 50 nx 1 snake 0 bar 0 guard 0
        if {$k == $n - 1} { break }
        set y [expr {($k % 2 == $flip) ? $y2 - 0.19 : $y1 + 0.19}]
        rect m2 [expr {$xk + 0.07}] [expr {$y - 0.185}] [expr {$xk + 1.41}] [expr {$y + 0.185}]
    }
    return [list $x $y1 [expr {$x + ($n - 1) * 0.98 + 0.5}] $y2]
}

proc limiter {} {
    global y_tie y_track y_top y_vout

    # clamp and error amplifier input
    set y_n 4.5
    mos n xlim_mc 1 3 0.3 2.0 $y_n
    mos n xlim_ma 1 0.7 8 8.5 $y_n
    set yd [diff_y n $y_n]
    foreach x {1.66 4.31} { rect m1 [expr {$x - 0.13}] $y_tie [expr {$x + 0.13}] [expr {$yd - 0.1}] }
    stack 2.34 $yd 1 2
    rect m2 2.34 [expr {$yd - 0.2}] 3.4 [expr {$yd + 0.2}]
    to_track 3.2 $yd 2 VRAIL
    to_track 2.0 [gate_y n 3 $y_n] 1 Z 0.3
    to_track 12.69 $yd 1 D 0.3
    to_track 8.5 [gate_y n 0.7 $y_n] 1 ILIM 0.3

    # PMOS row in the rail's well, sources strapped up to the well tie on Metal1
    set y_p 16.5
    set y_ntap 20.0
    set yd [diff_y p $y_p]
    mos p xlim_ms1 2 4 1 2.5 $y_p
    mos p xlim_men 2 4 1 7.0 $y_p
    mos p xlim_mpd 1 0.5 0.5 10.8 $y_p
    mos p xlim_mpo 8 0.5 0.5 16.5 $y_p
    foreach x {1.12 3.88 5.62 8.38} { rect m1 [expr {$x - 0.13}] [expr {$yd + 1.4}] [expr {$x + 0.13}] [expr {$y_ntap - 0.2}] }
    rect nwell 0.2 [expr {$y_p - 2.7}] 21.0 [expr {$y_ntap + 0.9}]
    rect nsd 0.5 [expr {$y_ntap - 0.5}] 20.5 [expr {$y_ntap + 0.5}]
    rect nsc 0.8 [expr {$y_ntap - 0.18}] 20.2 [expr {$y_ntap + 0.18}]
    rect m1 0.5 [expr {$y_ntap - 0.3}] 20.5 [expr {$y_ntap + 0.3}]
    stack 0.6 $y_ntap 1 3
    riser 0.6 $y_ntap 3 $y_vout 4

    set y_gate [gate_y p 4 $y_p]
    stack 2.5 $y_gate 1 3
    to_track 2.5 $yd 1 N1
    to_track 7.0 $yd 1 E
    to_track 6.31 $y_gate 1 T

    set y_gate [gate_y p 0.5 $y_p]
    rect m1 11.11 [expr {$y_gate - 0.08}] 11.37 $yd
    rect m1 11.1 [expr {$y_gate - 0.08}] 13.1 [expr {$y_gate + 0.08}]
    to_track 11.24 $yd 1 D 0.3
    rect m1 10.23 $yd 10.49 [expr {$yd + 0.4}]
    to_track 10.36 $yd 1 E 0.3

    set y_source [expr {$yd + 0.75}]
    rect m2 13.6 [expr {$yd - 0.15}] 19.4 [expr {$yd + 0.15}]
    rect m2 12.85 [expr {$y_source - 0.15}] 20.15 [expr {$y_source + 0.15}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [column 16.5 8 0.5 $k]
        if {$k % 2} {
            rect m1 [expr {$x - 0.13}] $yd [expr {$x + 0.13}] [expr {$yd + 0.4}]
            square via1 $x $yd 0.3
        } else {
            rect m1 [expr {$x - 0.13}] $yd [expr {$x + 0.13}] [expr {$y_source + 0.15}]
            rect via1 [expr {$x - 0.13}] [expr {$y_source - 0.15}] [expr {$x + 0.13}] [expr {$y_source + 0.15}]
        }
    }
    to_track 13.86 $yd 2 Z
    to_track 12.98 $y_source 2 E

    # loop capacitor, top plate on the rail
    mim xlim_cf 4.0 23.0 12
    top_plate_to 10.6 $y_vout 23.0
    rect m5 17.0 29.0 21.9 30.2
    stack 21.6 29.6 3 5

    # start-up leak in its own well on ILIM
    set x_q 4.05
    set y_q 40.65
    place $x_q $y_q
    magic::gencell sg13g2::sg13_lv_pmos xlim_mq w 0.15 l 12 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 \
        viagate 0 doports 0 diffcov 80 polycov 30 full_metal 0
    rect nwell 3.5 [expr {$y_q - 0.4}] 17.9 [expr {$y_q + 2.9}]
    rect nsd 4.0 [expr {$y_q + 1.5}] 17.4 [expr {$y_q + 2.5}]
    rect nsc 4.3 [expr {$y_q + 1.82}] 17.1 [expr {$y_q + 2.18}]
    rect m1 4.0 [expr {$y_q + 1.7}] 17.4 [expr {$y_q + 2.3}]
    rect m1 4.38 [expr {$y_q + 0.38}] 4.64 [expr {$y_q + 1.8}]
    stack 16.9 [expr {$y_q + 2.0}] 1 2
    rect m2 16.7 [expr {$y_q + 1.8}] 21.8 [expr {$y_q + 2.2}]
    stack 21.6 [expr {$y_q + 2.0}] 2 3
    square via1 16.95 [expr {$y_q + 0.46}] 0.3
    square via1 10.73 [expr {$y_q + 0.155}] 0.3
    rect m2 10.5 [expr {$y_q - 0.05}] 23.2 [expr {$y_q + 0.65}]
    stack 23.0 [expr {$y_q + 0.3}] 2 3

    # divider
    set rz [divider xlim_rz 3 25.0]
    set rs1 [divider xlim_rs1 49 [expr {[lindex $rz 2] + 3.0}]]
    set rs2 [divider xlim_rs2 90 [expr {[lindex $rs1 2] + 3.0}] 1]
    lassign $rz x1 y1 x2 y2
    set yb [expr {$y1 + 0.19}]
    stack [expr {$x1 + 0.25}] $yb 2 3
    rect m3 24.0 [expr {$yb - 0.2}] [expr {$x1 + 0.45}] [expr {$yb + 0.2}]
    riser 24.2 $yb 3 $y_track(Z) 4
    riser [expr {$x2 - 0.25}] [expr {$y2 - 0.19}] 2 $y_top(VSS) 4
    set x_vss [expr {$x2 - 0.25}]
    lassign $rs1 x1 y1 x2 y2
    stack [expr {$x1 + 0.25}] $yb 2 3
    set x_n1 [expr {$x1 - 1.5}]
    rect m3 [expr {$x_n1 - 0.2}] [expr {$yb - 0.2}] [expr {$x1 + 0.45}] [expr {$yb + 0.2}]
    riser $x_n1 $yb 3 $y_track(N1) 4
    riser [expr {$x2 - 0.25}] [expr {$y2 - 0.19}] 2 $y_top(T) 4
    lassign $rs2 x1 y1 x2 y2
    riser [expr {$x1 + 0.25}] [expr {$y2 - 0.19}] 2 $y_top(T) 4
    riser [expr {$x2 - 0.25}] [expr {$y2 - 0.19}] 2 $y_top(ILIM) 4
    rect m4 21.3 [expr {$y_top(T) - 0.25}] [expr {$x1 + 0.55}] [expr {$y_top(T) + 0.25}]
    rect m4 21.3 [expr {$y_top(ILIM) - 0.25}] [expr {$x2 + 0.05}] [expr {$y_top(ILIM) + 0.25}]
    rect m4 22.7 [expr {$y_top(VSS) - 0.25}] [expr {$x_vss + 0.3}] [expr {$y_top(VSS) + 0.25}]
    riser 21.6 $y_track(ILIM) 4 $y_top(ILIM) 4
    riser 22.3 $y_track(T) 4 $y_top(T) 4
    riser 23.0 $y_tie 1 $y_top(VSS) 4

    # tracks
    track Z 2.0 24.2
    track D 11.24 12.69
    track ILIM 8.5 21.6
    track N1 2.5 $x_n1
    track T 6.31 22.3
    track E 7.0 12.98
    track VRAIL [expr {$::rail_from - $::ox}] 10.6

    # ports
    pin ILIM m4 8.5 [expr {$y_track(ILIM) - 0.25}] 10.5 [expr {$y_track(ILIM) + 0.25}]
    set y 45.0
    foreach name {VT EN TRIM0 TRIM1 TRIM2 TRIM3} {
        rect m4 0.5 $y 2.5 [expr {$y + 0.5}]
        pin $name m4 0.5 $y 2.5 [expr {$y + 0.5}]
        set y [expr {$y + 1.2}]
    }
    return [lindex $rs2 2]
}

set ox [expr {$rect_right + 5.0}]
set core_right [expr {$ox + [limiter] + 1.0}]
set ox 0.0

# substrate tie along the whole core
set tie_right [expr {$rect_right + 5.0 + 23.5}]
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
