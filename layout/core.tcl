drc off
snap internal
units microns
load core -silent

# PRIMITIVES

proc snap5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts from metal lo to metal hi, each cut area 0.4 um so that the inner pads meet M2.d to M4.d.
proc stack {x y lo hi} {
    for {set v $lo} {$v < $hi} {incr v} {
        if {$v == 5} {
            square m5 $x $y 1.2
            square via5 $x $y 0.62
            square m6 $x $y 1.7
        } else {
            square via$v $x $y 0.4
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    label $name c $layer
    port make
}

# DEVICES
# The generator puts the cell's lower left corner at the box. Its gate row sits 1.275 um
# from the device centre on the contacted side, the same for both kinds.

proc cell_width {kind nf} {
    if {$kind eq "n"} { return [expr {$nf * 0.51 + 0.3}] }
    return [expr {$nf * 0.51 + 0.92}]
}

proc mos {kind name nf w l cx cy} {
    set x [expr {$cx - [cell_width $kind $nf] / 2.0}]
    box values [snap5 $x] [snap5 [expr {$cy - 1.275}]] [snap5 $x] [snap5 [expr {$cy - 1.275}]]
    if {$kind eq "n"} {
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf conn_gates 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0 diffcov 80
    } else {
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf conn_gates 1 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0 doports 0 diffcov 80
    }
}

# Finger of a 2 um wide, 0.13 um device with its source, drain and gate strapped on Metal2.
# The NMOS gate row is up (side 1), the PMOS one down (side -1).
proc finger_x {cx nf k} { return [expr {$cx + ($k - $nf / 2.0) * 0.51}] }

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

proc mim {name x y} {
    box values [snap5 $x] [snap5 $y] [snap5 $x] [snap5 $y]
    magic::gencell sg13g2::cap_cmim $name w $::cap l $::cap doports 0
}

# Top plate down to a bus on Metal4, on a 2 um TopMetal1 strap.
proc top_plate_to {x y_bus} {
    stack $x $y_bus 4 6
    rect m6 [expr {$x - 1.0}] [expr {$y_bus - 0.85}] [expr {$x + 1.0}] [expr {$::y_cap + 1.5}]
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

# substrate tie along the whole core
box values 0 [snap5 [expr {$y_tie - 0.18}]] [snap5 $rect_right] [snap5 [expr {$y_tie + 0.18}]]
sg13g2::subconn_draw
rect m1 0 [expr {$y_tie - 0.3}] $rect_right [expr {$y_tie + 0.3}]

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
