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
# The n half is the p half mirrored about the middle of the row and moved one
# gate pitch to the right, so a shape of the p half at y appears in the n
# half at height - y.
set pitch 0.51
set x0 16.53
set y0 41.0
set groups 32
set last [expr {3 * $groups + 1}]
set width 69.5
set height [expr {2 * $y0 + 2.5}]
set cap 31.2
set cap_y 5.0
set cap_top [expr {$cap_y + $cap}]

proc gate_x {i} {
    return [expr {$::x0 + $::pitch * $i}]
}

proc diffusion_x {j} {
    return [expr {$::x0 + $::pitch * $j - 0.255}]
}

# Row of fingers
# One diffusion strip holds 98 gates. Groups of three gates alternate between
# the halves: gp, gn, gp over vss, dp, dp, vss, then gn, gp, gn over vss, dn,
# dn, vss. The middle gate of a group is the neutralizing device of the other
# half and shares the drains of the Ms fingers beside it.
proc gate_net {i} {
    if {$i == 0 || $i == $::last} {
        return vss
    }
    set group [expr {($i - 1) / 3}]
    set middle [expr {($i - 1) % 3 == 1}]
    if {($group % 2 == 0) != $middle} {
        return gp
    }
    return gn
}

proc diffusion_net {j} {
    if {$j == 0 || $j == $::last + 1 || ($j - 1) % 3 == 0} {
        return vss
    }
    if {(($j - 1) / 3) % 2 == 0} {
        return dp
    }
    return dn
}

# Place the fingers
# Contacts cover only the middle 30 % of each strip and the generator draws no
# vias, because drain metal beside source metal is most of the drain wiring
# capacitance and the balun primary is tuned by device capacitance alone.
# gp is contacted below the row and gn above it, and each dummy on the side
# that its neighbour leaves free.
set finger {w 2.5 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0 diffcov 30}
for {set i 0} {$i <= $last} {incr i} {
    if {[gate_net $i] eq "gn" || $i == 0} {
        place [expr {[gate_x $i] - 0.405}] [expr {$y0 - 0.18}] sg13g2::sg13_lv_nmos f$i \
            {*}$finger topc 1 botc 0
    } else {
        place [expr {[gate_x $i] - 0.405}] [expr {$y0 - 0.37}] sg13g2::sg13_lv_nmos f$i \
            {*}$finger topc 0 botc 1
    }
}

# Draw the gate straps
rect m1 [expr {[gate_x 1] - 0.13}] [expr {$y0 - 0.50}] [expr {[gate_x 95] + 0.40}] [expr {$y0 - 0.14}]
rect m1 [expr {[gate_x 2] - 0.13}] [expr {$y0 + 2.64}] [expr {[gate_x 96] + 0.40}] [expr {$y0 + 3.00}]

# Tie the dummy gates to their sources
rect m1 [expr {[gate_x 0] - 0.405}] [expr {$y0 + 1.50}] [expr {[gate_x 0] + 0.405}] [expr {$y0 + 2.80}]
rect m1 [expr {[gate_x $last] - 0.405}] [expr {$y0 - 0.30}] [expr {[gate_x $last] + 0.405}] [expr {$y0 + 1.00}]

# Lay substrate ties and source rails
foreach {low high tie_end} [list -2.00 -1.70 [gate_x 94] 4.20 4.50 [gate_x 95]] {
    box values [um 1.0] [um [expr {$y0 + $low}]] [um [expr {$tie_end + 0.10}]] [um [expr {$y0 + $high}]]
    sg13g2::subconn_draw
    rect m2 0.6 [expr {$y0 + $low - 0.05}] [expr {$width - 0.6}] [expr {$y0 + $high + 0.05}]
    rect m3 0.6 [expr {$y0 + $low - 0.05}] [expr {$width - 0.6}] [expr {$y0 + $high + 0.05}]
    rect via1 0.7 [expr {$y0 + $low + 0.05}] $tie_end [expr {$y0 + $high - 0.05}]
    rect via1 [expr {$width - 1.3}] [expr {$y0 + $low + 0.05}] [expr {$width - 0.7}] [expr {$y0 + $high - 0.05}]
    rect via2 0.7 [expr {$y0 + $low + 0.05}] [expr {$width - 0.7}] [expr {$y0 + $high - 0.05}]
}

# Draw the drain lines
rect m3 14.0 [expr {$y0 + 1.95}] [gate_x 95] [expr {$y0 + 2.45}]
rect m3 14.51 [expr {$y0 + 0.05}] [gate_x 96] [expr {$y0 + 0.55}]

# Connect each diffusion strip
# Drain metal stays in its own band, dp at the top of the row and dn at the
# bottom. Each source strip leaves towards one rail only, alternating from
# group to group, so every drain strip has exactly one source strip beside
# it over its band.
for {set j 0} {$j <= $last + 1} {incr j} {
    set x [diffusion_x $j]
    set x1 [expr {$x - 0.10}]
    set x2 [expr {$x + 0.10}]
    switch [diffusion_net $j] {
        vss {
            rect via1 $x1 [expr {$y0 + 1.15}] $x2 [expr {$y0 + 1.35}]
            if {(($j + 2) / 3) % 2 == 1 || $j == $last + 1} {
                rect m2 $x1 [expr {$y0 + 1.10}] $x2 [expr {$y0 + 4.55}]
            } else {
                rect m2 $x1 [expr {$y0 - 2.05}] $x2 [expr {$y0 + 1.40}]
            }
        }
        dp {
            rect m2 $x1 [expr {$y0 + 1.30}] $x2 [expr {$y0 + 2.47}]
            rect via1 $x1 [expr {$y0 + 1.35}] $x2 [expr {$y0 + 1.55}]
            rect via2 $x1 [expr {$y0 + 2.05}] $x2 [expr {$y0 + 2.40}]
        }
        dn {
            rect m2 $x1 [expr {$y0 + 0.03}] $x2 [expr {$y0 + 1.20}]
            rect via1 $x1 [expr {$y0 + 0.95}] $x2 [expr {$y0 + 1.15}]
            rect via2 $x1 [expr {$y0 + 0.10}] $x2 [expr {$y0 + 0.45}]
        }
    }
}

# Place the coupling capacitors
set c4_x 35.8
place $c4_x $cap_y sg13g2::cap_cmim c4p w 30 l 30
place [expr {$c4_x + $pitch}] [expr {$height - $cap_top}] sg13g2::cap_cmim c4n w 30 l 30

# Drop the gate straps to the bottom plates
foreach {x y_strap flip} [list [gate_x 95] [expr {$y0 - 0.50}] 0 [gate_x 96] [expr {$y0 + 3.00}] 1] {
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
set rb_x 26.57
set rb_length 38.86
set rb_pad 0.375
place 0 0 sg13g2::rppd rbp w 1 l 38 bar 0 guard 0
turn rbp $rb_x 2.5
place 0 0 sg13g2::rppd rbn w 1 l 38 bar 0 guard 0
turn rbn [expr {$rb_x + $pitch}] [expr {$height - 3.5}]

# Join the gate ends to the bottom plates
foreach {shift y1 y2 plate} [list 0 2.5 3.5 $cap_y $pitch [expr {$height - 3.5}] [expr {$height - 2.5}] [expr {$height - $cap_y}]] {
    set x [expr {$rb_x + $rb_length - $rb_pad + $shift}]
    rect m2 $x [expr {$y1 + 0.07}] [expr {$x + 1.0}] [expr {$y2 - 0.07}]
    stack [expr {$x + 0.45}] $y1 [expr {$x + 1.45}] $y2 2 5
    if {$plate > $y2} {
        rect m5 [expr {$x + 0.45}] $y1 [expr {$x + 1.45}] $plate
    } else {
        rect m5 [expr {$x + 0.45}] $plate [expr {$x + 1.45}] $y2
    }
}

# Place the VB4 decoupling
place 3.0 $cap_y sg13g2::cap_cmim cdec w 30 l 30

# Bring the VB4 ends up to TopMetal1
set vb4_end [expr {$rb_x + $rb_pad}]
foreach {shift yc} [list 0 3.0 $pitch [expr {$height - 3.0}]] {
    set x [expr {$vb4_end + $shift}]
    rect m2 [expr {$x - 1.4}] [expr {$yc - 0.43}] $x [expr {$yc + 0.43}]
    stack [expr {$x - 2.1}] [expr {$yc - 0.5}] [expr {$x - 0.9}] [expr {$yc + 0.5}] 2 5
    topvia [expr {$x - 1.5}] $yc
}
rect m6 [expr {$vb4_end - 2.5}] 2.1 [expr {$vb4_end - 0.5}] 6.0

# Run VB4 up beside yn
# The line keeps to yn the same 3.2 um gap that the decoupling plate keeps to
# yp, so both halves of node Y see the same coupling to VB4. It is 2.15 um
# wide so that its step onto the plate does not break the TopMetal1 width.
rect m6 31.76 [expr {$cap_top - 0.8}] 33.91 [expr {$height - 2.1}]
rect m6 [expr {$vb4_end + $pitch - 2.4}] [expr {$height - 3.9}] 33.91 [expr {$height - 2.1}]

# Tie the decoupling bottom plate to the ring
stack 6.0 0.7 12.0 1.3 1 5
rect m5 6.0 0.7 12.0 $cap_y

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
pin yp m6 50.0 19.0 53.0 22.0
pin yn m6 [expr {50.0 + $pitch}] [expr {$height - 22.0}] [expr {53.0 + $pitch}] [expr {$height - 19.0}]
pin dp m3 14.0 [expr {$y0 + 1.95}] 15.0 [expr {$y0 + 2.45}]
pin dn m3 14.51 [expr {$y0 + 0.05}] 15.51 [expr {$y0 + 0.55}]
pin vb4 m6 32.27 60.0 33.91 62.0
pin vss m1 0.6 [expr {$y0 - 3.0}] 1.4 [expr {$y0 - 2.5}]

# Leave stubs for the unused ports
foreach {name y} {vdd 60.0 out 63.0 ref 66.0} {
    rect m3 8.0 $y 10.0 [expr {$y + 0.5}]
    pin $name m3 8.0 $y 10.0 [expr {$y + 0.5}]
}

select top cell
gds write lna_driver
quit -noprompt
