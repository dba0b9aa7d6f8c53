# lna_driver layout

drc off
snap internal
load lna_driver -silent
box values 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Stack metals with vias between
proc stack {x1 y1 x2 y2 low high} {
    for {set m $low} {$m <= $high} {incr m} {
        rect m$m $x1 $y1 $x2 $y2
    }
    for {set m $low} {$m < $high} {incr m} {
        rect via$m [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Join Metal5 to TopMetal1
proc topvia {xc yc} {
    rect m5 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
    rect m6 [expr {$xc - 0.9}] [expr {$yc - 0.9}] [expr {$xc + 0.9}] [expr {$yc + 0.9}]
    rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generator cell by its lower left corner
proc place {x y generator name args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $name {*}$args
    select clear
}

# Turn a placed cell and move its corner
proc turn {name x y} {
    select cell $name
    rotate 90
    set bounds [box values]
    move [um [expr {$x - [lindex $bounds 0]}]] [um [expr {$y - [lindex $bounds 1]}]]
    select clear
}

# Block outline
# One diffusion row holds both halves. Each unit is eight gates of one half,
# Ms, six cascode fingers and Ms, and p and n units alternate. The n half is
# the p half mirrored about the middle of the row and moved one unit to the
# right, so a shape of the p half at x, y appears in the n half at
# x + shift, height - y.
set pitch 0.51
set x0 6.0
set y0 43.0
set units 20
set last [expr {8 * $units + 1}]
set shift [expr {8 * $pitch}]
set height [expr {2 * $y0 + 5.0}]
set cap 31.2
set cap_y 5.0
set cap_top [expr {$cap_y + $cap}]
set c4_x [expr {$x0 + $pitch * ($last - 9) - 29.84}]
set width [expr {$c4_x + $shift + $cap + 2.72}]

proc gate_x {i} {
    return [expr {$::x0 + $::pitch * $i}]
}

proc diffusion_x {j} {
    return [expr {$::x0 + $::pitch * $j - 0.255}]
}

# Mirror a height into the n half
proc flip {y} {
    return [expr {$::height - $y}]
}

# Name the gates and diffusion strips
# Gates: dummy, or ms or cas of a half. Strips: vss between units, the
# cascode drain d in the even places of a unit and the shared node m between
# Ms and cascode, and between cascode fingers, in the odd places.
proc half {index} {
    return [expr {(($index - 1) / 8) % 2 == 0 ? "p" : "n"}]
}

proc gate_role {i} {
    if {$i == 0 || $i == $::last} {
        return dummy
    }
    set place [expr {($i - 1) % 8}]
    if {$place == 0 || $place == 7} {
        return ms
    }
    return cas
}

proc diffusion_net {j} {
    if {$j == 0 || $j == $::last + 1 || ($j - 1) % 8 == 0} {
        return vss
    }
    if {($j - 1) % 2 == 0} {
        return d[half $j]
    }
    return m[half $j]
}

# Place the fingers
# Contacts cover only the middle 30 % of each strip and the generator draws no
# vias, because drain metal beside source metal is most of the drain wiring
# capacitance and the balun primary is tuned by device capacitance alone.
# The p half has its Ms gates contacted below the row and its cascode gates
# above, and the n half the reverse. Each dummy is contacted on the side that
# its neighbour leaves free.
set finger {w 5 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0 diffcov 30}
for {set i 0} {$i <= $last} {incr i} {
    set role [gate_role $i]
    if {$role eq "dummy"} {
        set top [expr {$i == 0}]
    } else {
        set top [expr {($role eq "ms") == ([half $i] eq "n")}]
    }
    if {$top} {
        place [expr {[gate_x $i] - 0.405}] [expr {$y0 - 0.18}] sg13g2::sg13_lv_nmos f$i \
            {*}$finger topc 1 botc 0
    } else {
        place [expr {[gate_x $i] - 0.405}] [expr {$y0 - 0.37}] sg13g2::sg13_lv_nmos f$i \
            {*}$finger topc 0 botc 1
    }
}

# Draw the gate straps
# gp runs below the row and gn above it, on Metal1, one band further out
# than the VCAS strap on Metal3.
set gp_end [gate_x [expr {$last - 9}]]
set gn_end [gate_x [expr {$last - 1}]]
rect m1 [expr {[gate_x 1] - 0.13}] [expr {$y0 - 1.70}] [expr {$gp_end + 0.40}] [expr {$y0 - 1.45}]
rect m1 [expr {[gate_x 9] - 0.13}] [flip [expr {$y0 - 1.45}]] [expr {$gn_end + 0.40}] [flip [expr {$y0 - 1.70}]]
for {set i 1} {$i < $last} {incr i} {
    if {[gate_role $i] ne "ms"} continue
    set x [gate_x $i]
    if {[half $i] eq "p"} {
        rect m1 [expr {$x - 0.13}] [expr {$y0 - 1.45}] [expr {$x + 0.13}] [expr {$y0 - 0.14}]
    } else {
        rect m1 [expr {$x - 0.13}] [flip [expr {$y0 - 0.14}]] [expr {$x + 0.13}] [flip [expr {$y0 - 1.45}]]
    }
}

# Tie the cascode gates to VCAS
set vcas_x1 [expr {$x0 - 2.2}]
set vcas_x2 [expr {$x0 - 1.2}]
rect m3 $vcas_x1 [expr {$y0 - 1.25}] [expr {[gate_x [expr {$last - 2}]] + 0.3}] [expr {$y0 - 0.85}]
rect m3 $vcas_x1 [flip [expr {$y0 - 0.85}]] [expr {[gate_x [expr {$last - 10}]] + 0.3}] [flip [expr {$y0 - 1.25}]]
for {set i 1} {$i < $last} {incr i} {
    if {[gate_role $i] ne "cas"} continue
    set x [gate_x $i]
    set shapes [list m1 -0.13 -0.70 0.13 -0.14 via1 -0.10 -0.64 0.10 -0.44 \
        m2 -0.10 -1.20 0.10 -0.38 via2 -0.10 -1.15 0.10 -0.95]
    foreach {layer dx1 dy1 dx2 dy2} $shapes {
        set y1 [expr {$y0 + $dy1}]
        set y2 [expr {$y0 + $dy2}]
        if {[half $i] eq "p"} {
            lassign [list [flip $y2] [flip $y1]] y1 y2
        }
        rect $layer [expr {$x + $dx1}] $y1 [expr {$x + $dx2}] $y2
    }
}

# Join the two VCAS straps beside the row
rect m4 $vcas_x1 [expr {$y0 - 1.25}] $vcas_x2 [expr {$height - $cap_top - 2.0}]
rect via3 [expr {$vcas_x1 + 0.1}] [expr {$y0 - 1.20}] [expr {$vcas_x2 - 0.1}] [expr {$y0 - 0.90}]
rect via3 [expr {$vcas_x1 + 0.1}] [flip [expr {$y0 - 0.90}]] [expr {$vcas_x2 - 0.1}] [flip [expr {$y0 - 1.20}]]

# Tie the dummy gates to their sources
rect m1 [expr {[gate_x 0] - 0.405}] [expr {$y0 + 3.0}] [expr {[gate_x 0] + 0.405}] [expr {$y0 + 5.30}]
rect m1 [expr {[gate_x $last] - 0.405}] [expr {$y0 - 0.30}] [expr {[gate_x $last] + 0.405}] [expr {$y0 + 2.0}]

# Lay substrate ties and source rails
# Each tie stops short of the gate drop on its side of the row and keeps
# 1.7 um from the gate strap, because capacitance on gp and gn loads node Y.
foreach {low high tie_end} [list -4.00 -3.40 [expr {$gp_end - 0.9}] 8.40 9.00 [expr {$gn_end - 0.9}]] {
    box values [um 1.0] [um [expr {$y0 + $low}]] [um [expr {$tie_end + 0.10}]] [um [expr {$y0 + $high}]]
    sg13g2::subconn_draw
    rect m2 0.6 [expr {$y0 + $low - 0.05}] [expr {$width - 0.6}] [expr {$y0 + $high + 0.05}]
    rect m3 0.6 [expr {$y0 + $low - 0.05}] [expr {$width - 0.6}] [expr {$y0 + $high + 0.05}]
    rect via1 0.7 [expr {$y0 + $low + 0.05}] $tie_end [expr {$y0 + $high - 0.05}]
    rect via1 [expr {$width - 1.3}] [expr {$y0 + $low + 0.05}] [expr {$width - 0.7}] [expr {$y0 + $high - 0.05}]
    rect via2 0.7 [expr {$y0 + $low + 0.05}] [expr {$width - 0.7}] [expr {$y0 + $high - 0.05}]
}

# Draw the drain lines
# Each line is Metal3 and Metal4 together, because it carries the whole
# current of its half at the pin end. dn keeps to the bottom edge of the row
# and dp to the top edge, 0.8 um from the node m wiring in the middle.
set dp_end [expr {[diffusion_x [expr {$last - 10}]] + 0.3}]
set dn_end [expr {$dp_end + $shift}]
foreach {x1 x2 y1 y2} [list [expr {[diffusion_x 3] - 0.3}] $dp_end [flip [expr {$y0 + 1.05}]] [flip [expr {$y0 + 0.05}]] \
        [expr {[diffusion_x 11] - 0.3}] $dn_end [expr {$y0 + 0.05}] [expr {$y0 + 1.05}]] {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Connect each diffusion strip
# Source strips run the full height between the rails. Drain strips stay
# over the row and reach only their own line. The strips of node m rise to a
# Metal3 jumper over the middle of their unit.
for {set j 0} {$j <= $last + 1} {incr j} {
    set x [diffusion_x $j]
    set x1 [expr {$x - 0.10}]
    set x2 [expr {$x + 0.10}]
    switch [diffusion_net $j] {
        vss {
            rect m2 $x1 [expr {$y0 - 4.05}] $x2 [expr {$y0 + 9.05}]
            rect via1 $x1 [expr {$y0 + 1.85}] $x2 [expr {$y0 + 3.15}]
        }
        dp {
            rect m2 $x1 [expr {$y0 + 2.70}] $x2 [expr {$y0 + 4.90}]
            rect via1 $x1 [expr {$y0 + 2.75}] $x2 [expr {$y0 + 3.15}]
            rect via2 $x1 [expr {$y0 + 4.05}] $x2 [expr {$y0 + 4.85}]
        }
        dn {
            rect m2 $x1 [expr {$y0 + 0.10}] $x2 [expr {$y0 + 2.30}]
            rect via1 $x1 [expr {$y0 + 1.85}] $x2 [expr {$y0 + 2.25}]
            rect via2 $x1 [expr {$y0 + 0.15}] $x2 [expr {$y0 + 0.95}]
        }
        default {
            rect m2 $x1 [expr {$y0 + 2.125}] $x2 [expr {$y0 + 2.875}]
            rect via1 $x1 [expr {$y0 + 2.20}] $x2 [expr {$y0 + 2.80}]
            rect via2 $x1 [expr {$y0 + 2.20}] $x2 [expr {$y0 + 2.80}]
        }
    }
}

# Join node m of every unit
# Each jumper meets the bus of its half on Metal4 between the two drain
# lines, mn near dn and mp near dp, so that node m of one half stays away
# from the drain line of the other.
foreach {low high} {1.85 2.15 2.85 3.15} {
    rect m4 [expr {[diffusion_x 1] - 0.1}] [expr {$y0 + $low}] [expr {[diffusion_x $last] + 0.1}] [expr {$y0 + $high}]
}
for {set u 0} {$u < $units} {incr u} {
    set x1 [expr {[diffusion_x [expr {8 * $u + 2}]] - 0.10}]
    set x2 [expr {[diffusion_x [expr {8 * $u + 8}]] + 0.10}]
    rect m3 $x1 [expr {$y0 + 1.85}] $x2 [expr {$y0 + 3.15}]
    if {$u % 2 == 0} {
        rect via3 $x1 [expr {$y0 + 2.85}] $x2 [expr {$y0 + 3.15}]
    } else {
        rect via3 $x1 [expr {$y0 + 1.85}] $x2 [expr {$y0 + 2.15}]
    }
}

# Place the coupling capacitors
place $c4_x $cap_y sg13g2::cap_cmim c4p w 30 l 30
place [expr {$c4_x + $shift}] [expr {$height - $cap_top}] sg13g2::cap_cmim c4n w 30 l 30

# Drop the gate straps to the bottom plates
foreach {x y_strap flip} [list $gp_end [expr {$y0 - 1.45}] 0 $gn_end [flip [expr {$y0 - 1.45}]] 1] {
    set y1 [expr {$cap_top + 0.4}]
    set y2 [expr {$cap_top + 1.7}]
    if {$flip} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        rect m1 [expr {$x - 0.13}] $y_strap [expr {$x + 0.40}] $y1
        rect m5 [expr {$x - 0.5}] $y1 [expr {$x + 1.0}] [expr {$height - $cap_top}]
    } else {
        rect m1 [expr {$x - 0.13}] $y2 [expr {$x + 0.40}] $y_strap
        rect m5 [expr {$x - 0.5}] $cap_top [expr {$x + 1.0}] $y2
    }
    stack [expr {$x - 0.5}] $y1 [expr {$x + 1.0}] $y2 1 5
}

# Place the gate bias resistors
# The body is 38 um between two 0.43 um heads, and the inner edge of each
# contact pad lies 0.375 um in from its end.
set rb_x [expr {$c4_x - 12.5}]
set rb_length 38.86
set rb_pad 0.375
place 0 0 sg13g2::rppd rbp w 1 l 38 bar 0 guard 0
turn rbp $rb_x 2.5
place 0 0 sg13g2::rppd rbn w 1 l 38 bar 0 guard 0
turn rbn [expr {$rb_x + $shift}] [expr {$height - 3.5}]

# Join the gate ends to the bottom plates
foreach {dx y1 y2 plate} [list 0 2.5 3.5 $cap_y $shift [expr {$height - 3.5}] [expr {$height - 2.5}] [expr {$height - $cap_y}]] {
    set x [expr {$rb_x + $rb_length - $rb_pad + $dx}]
    rect m2 $x [expr {$y1 + 0.07}] [expr {$x + 1.0}] [expr {$y2 - 0.07}]
    stack [expr {$x + 0.45}] $y1 [expr {$x + 1.45}] $y2 2 5
    if {$plate > $y2} {
        rect m5 [expr {$x + 0.45}] $y1 [expr {$x + 1.45}] $plate
    } else {
        rect m5 [expr {$x + 0.45}] $plate [expr {$x + 1.45}] $y2
    }
}

# Place the VB4 and VCAS decoupling
place 3.0 $cap_y sg13g2::cap_cmim cdec w 30 l 30
place 3.0 [expr {$height - $cap_top}] sg13g2::cap_cmim cdcas w 30 l 30

# Bring the VB4 ends up to TopMetal1
set vb4_end [expr {$rb_x + $rb_pad}]
foreach {dx yc} [list 0 3.0 $shift [expr {$height - 3.0}]] {
    set x [expr {$vb4_end + $dx}]
    rect m2 [expr {$x - 1.4}] [expr {$yc - 0.43}] $x [expr {$yc + 0.43}]
    stack [expr {$x - 2.1}] [expr {$yc - 0.5}] [expr {$x - 0.9}] [expr {$yc + 0.5}] 2 5
    topvia [expr {$x - 1.5}] $yc
}

# Run VB4 across the row to the far resistor
# The line passes between the capacitors and steps onto the decoupling plate
# beside the near resistor.
set riser_x1 [expr {$vb4_end - 2.4}]
set riser_x2 [expr {$vb4_end - 0.6}]
rect m6 $riser_x1 2.1 $riser_x2 [expr {$height - 2.1}]
rect m6 $riser_x1 [expr {$height - 3.9}] [expr {$vb4_end + $shift - 0.6}] [expr {$height - 2.1}]
rect m6 32.0 6.0 $riser_x2 8.0

# Bring VCAS up to its decoupling plate
set vcas_y [expr {$height - $cap_top - 2.5}]
stack $vcas_x1 [expr {$vcas_y - 0.5}] $vcas_x2 [expr {$vcas_y + 0.5}] 4 5
topvia [expr {($vcas_x1 + $vcas_x2) / 2}] $vcas_y
rect m6 [expr {$vcas_x1 - 0.4}] [expr {$vcas_y - 0.9}] [expr {$vcas_x2 + 0.4}] [expr {$vcas_y + 0.9}]
rect m6 3.8 [expr {$vcas_y - 0.9}] 5.6 [expr {$height - $cap_top + 1.5}]

# Tie the decoupling bottom plates to the ring
stack 6.0 0.7 12.0 1.3 1 5
rect m5 6.0 0.7 12.0 $cap_y
stack 6.0 [expr {$height - 1.3}] 12.0 [expr {$height - 0.7}] 1 5
rect m5 6.0 [expr {$height - $cap_y}] 12.0 [expr {$height - 0.7}]

# Draw the substrate ring
box values [um 1.0] [um 1.0] [um [expr {$width - 1.0}]] [um [expr {$height - 1.0}]]
sg13g2::subconn_guard_draw
foreach {x1 y1 x2 y2} [list 0.6 0.6 [expr {$width - 0.6}] 1.4 \
        0.6 [expr {$height - 1.4}] [expr {$width - 0.6}] [expr {$height - 0.6}] \
        0.6 0.6 1.4 [expr {$height - 0.6}] \
        [expr {$width - 1.4}] 0.6 [expr {$width - 0.6}] [expr {$height - 0.6}]] {
    rect m1 $x1 $y1 $x2 $y2
}

# Label the ports
pin yp m6 [expr {$c4_x + 14.0}] 19.0 [expr {$c4_x + 17.0}] 22.0
pin yn m6 [expr {$c4_x + $shift + 14.0}] [expr {$height - 22.0}] [expr {$c4_x + $shift + 17.0}] [expr {$height - 19.0}]
pin dp m3 [expr {$dp_end - 1.0}] [flip [expr {$y0 + 1.05}]] $dp_end [flip [expr {$y0 + 0.05}]]
pin dn m3 [expr {$dn_end - 1.0}] [expr {$y0 + 0.05}] $dn_end [expr {$y0 + 1.05}]
pin vb4 m6 $riser_x1 20.0 $riser_x2 22.0
pin vcas m4 $vcas_x1 [expr {$y0 + 2.0}] $vcas_x2 [expr {$y0 + 3.0}]
pin vss m1 0.6 [expr {$y0 - 5.0}] 1.4 [expr {$y0 - 4.5}]

# Leave stubs for the unused ports
foreach {name y} {vdd 60.0 out 63.0 ref 66.0} {
    rect m3 47.0 $y 49.0 [expr {$y + 0.5}]
    pin $name m3 47.0 $y 49.0 [expr {$y + 0.5}]
}

select top cell
gds write lna_driver
quit -noprompt
