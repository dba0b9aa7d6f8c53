# lna_stage1 layout

drc off
load lna_stage1
select top cell

# Draw a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Grow a box on every side
proc grow {x1 y1 x2 y2 margin} {
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

# Draw one via with the metals around it
proc cut {level x1 y1 x2 y2 {lower 0.06} {upper 0.06}} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    rect [lindex $metals [expr {$level - 1}]] {*}[grow $x1 $y1 $x2 $y2 $lower]
    rect [lindex $metals $level] {*}[grow $x1 $y1 $x2 $y2 $upper]
    rect via$level $x1 $y1 $x2 $y2
}

# Stack vias between two metals
proc stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            # TopVia1 cuts sit 0.1 inside the box and need 0.42 of TopMetal1 around them
            cut 5 $x1 $y1 $x2 $y2 0.15 0.35
        } else {
            cut $level $x1 $y1 $x2 $y2
        }
    }
}

# Extend the TopMetal1 tabs of a MIM array down to a strap
proc mim_tabs {x0 unit columns y1 y2} {
    for {set column 0} {$column < $columns} {incr column} {
        set center [expr {$x0 + $column * ($unit + 1.8) + ($unit + 1.2) / 2.0}]
        rect metal6 [expr {$center - 0.82}] $y1 [expr {$center + 0.82}] $y2
    }
}

# Place a device by its lower left corner
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Draw a substrate tie ring
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] \
                            $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 \
                            [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# Set the row geometry
set unit_gap 1.2
set m1_units 12
set m2_units 10
set m3_units 6
set m1_y 0.0
set pmos_y 10.5
set m2_y [expr {$pmos_y + 8.8}]

# Find the left edge of unit k
proc unit_left {units k} {
    global unit_gap
    set pitch [expr {2.34 + $unit_gap}]
    return [expr {($k - ($units - 1) / 2.0) * $pitch - 1.17}]
}

# Find the dummy positions
proc dummy_lefts {units} {
    global unit_gap
    set first [expr {[unit_left $units 0] - $unit_gap - 1.32}]
    set last [expr {[unit_left $units [expr {$units - 1}]] + 2.34 + $unit_gap}]
    return [list $first $last]
}

proc pmos_left {i} {
    global m3_units
    return [expr {(-$m3_units / 2.0 + $i) * 1.8 + 0.185}]
}

# Tell the half of unit k
proc half {k} {
    return [expr {$k % 2 == 0 ? "p" : "n"}]
}

# Find the span of one half's units
proc half_span {units side} {
    set lefts {}
    for {set k 0} {$k < $units} {incr k} {
        if {[half $k] eq $side} {lappend lefts [unit_left $units $k]}
    }
    return [list [lindex $lefts 0] [expr {[lindex $lefts end] + 2.34}]]
}

# Place M1, gates at the top
# Each unit holds four fingers of one half, 1.2 um from the next unit, with
# Metal2 only on part of its source strips. Two-finger units 0.48 um apart with
# full Metal2 strips had twice the wiring on each node X (122 fF against 58 fF).
for {set k 0} {$k < $m1_units} {incr k} {
    device m1_$k sg13_lv_nmos [unit_left $m1_units $k] $m1_y w 5 l 0.13 nf 4 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0
}
foreach left [dummy_lefts $m1_units] end {left right} {
    device m1_dummy_$end sg13_lv_nmos $left $m1_y w 5 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
}

# Place M2, gates at the bottom
# The dummies get no Metal2 on their gates, so that the VCAS strip can cross one.
for {set k 0} {$k < $m2_units} {incr k} {
    device m2_$k sg13_lv_nmos [unit_left $m2_units $k] $m2_y w 5 l 0.13 nf 4 topc 0 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0
}
foreach left [dummy_lefts $m2_units] end {left right} {
    device m2_dummy_$end sg13_lv_nmos $left $m2_y w 5 l 0.13 nf 2 topc 0 botc 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
}

# Place M3, one finger a unit
for {set i 0} {$i < $m3_units} {incr i} {
    set gate_via [expr {($i == 0 || $i == $m3_units - 1) ? 0 : 100}]
    device m3_$i sg13_lv_pmos [pmos_left $i] $pmos_y w 5 l 0.13 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate $gate_via
}

# Set a bus track at an offset from a row
proc track_at {row net y0 y1 y2} {
    global track
    set track($row,$net) [list [expr {$y0 + $y1}] [expr {$y0 + $y2}]]
}

# Set the bus tracks
# Sources of M1 and drains of M2 leave their fingers in Metal1 combs for buses
# beside the rows. Each bus is 2.2 um wide, which holds 4.2 mA (the most a half
# draws at any crossing) within 2 mA/um. Only node X is tapped over the fingers.
track_at m1 xp $m1_y 0.45 1.45
track_at m1 xn $m1_y 3.85 4.85
track_at m1 sp $m1_y -3.20 -1.00
track_at m1 sn $m1_y -6.60 -4.40
track_at m1 an $m1_y 6.60 7.20
track_at m1 ap $m1_y 7.95 8.55
track_at m3 xp $pmos_y 0.60 1.20
track_at m3 vdd3 $pmos_y 2.45 3.05
track_at m3 xn $pmos_y 4.30 4.90
track_at m3 gp $pmos_y 6.30 6.90
track_at m3 gn $pmos_y 7.65 8.25
track_at m2 xp $m2_y 0.55 1.55
track_at m2 xn $m2_y 4.15 5.15
track_at m2 yp $m2_y 6.50 8.70
track_at m2 yn $m2_y 9.90 12.10

# Draw a bus on a track
proc bus {row net x1 x2 {layer metal3}} {
    global track
    lassign $track($row,$net) y1 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Tap a finger strip onto a metal3 bus
proc column_tap {row net x1} {
    global track
    lassign $track($row,$net) y1 y2
    set x2 [expr {$x1 + 0.2}]
    rect metal2 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    rect via1 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
}
proc nmos_tap {row net left column} {
    column_tap $row $net [expr {$left + 0.05 + 0.51 * $column}]
}

# Run a finger strip out to a bus beside the row
# A middle strip carries two fingers, over 1 mA/um in Metal1 alone, so Metal2
# doubles the 1.4 um of it nearest the bus and its comb is wider past the fingers.
# The far half rises to Metal4 at the fingers' edge, which keeps its comb away
# from the substrate and lets it cross the near bus.
proc comb {row net left column edge bridge near_half} {
    global track
    lassign $track($row,$net) y1 y2
    set x1 [expr {$left + 0.02 + 0.51 * $column}]
    set x2 [expr {$x1 + 0.26}]
    set v1 [expr {$x1 + 0.03}]
    set v2 [expr {$x2 - 0.03}]
    set sign [expr {$y1 < $edge ? -1 : 1}]
    set near [expr {$sign < 0 ? $y2 - 0.05 : $y1 + 0.05}]
    set far [expr {$bridge - 1.4 * $sign}]
    if {$column == 2} {
        rect metal2 $v1 [expr {min($bridge, $far) - 0.05}] $v2 [expr {max($bridge, $far) + 0.05}]
        rect via1 $v1 [expr {min($bridge, $far)}] $v2 [expr {max($bridge, $far)}]
    }
    if {$near_half} {
        set bus_end [expr {$sign < 0 ? $y1 + 0.05 : $y2 - 0.05}]
        rect metal1 $x1 [expr {min($bus_end, $edge)}] $x2 [expr {max($bus_end, $edge)}]
        if {$column == 2} {
            set clear [expr {$edge + 0.3 * $sign}]
            rect metal1 [expr {$x1 - 0.08}] [expr {min($bus_end, $clear)}] [expr {$x2 + 0.08}] [expr {max($bus_end, $clear)}]
        }
        rect metal2 [expr {$v1 - 0.05}] [expr {$y1 + 0.1}] [expr {$v2 + 0.05}] [expr {$y2 - 0.1}]
        rect via1 $v1 [expr {$y1 + 0.1}] $v2 [expr {$y2 - 0.1}]
        rect via2 $v1 [expr {$y1 + 0.1}] $v2 [expr {$y2 - 0.1}]
        return
    }
    set s1 [expr {min($edge + 0.2 * $sign, $edge + 0.7 * $sign)}]
    set s2 [expr {max($edge + 0.2 * $sign, $edge + 0.7 * $sign)}]
    rect metal1 $x1 [expr {min($edge, $s1 - 0.05)}] $x2 [expr {max($edge, $s2 + 0.05)}]
    rect metal2 [expr {$v1 - 0.05}] [expr {$s1 - 0.06}] [expr {$v2 + 0.05}] [expr {$s2 + 0.06}]
    if {$column == 2} {
        rect metal2 $v1 [expr {min($s1, $bridge)}] $v2 [expr {max($s2, $bridge)}]
    }
    rect metal3 [expr {$v1 - 0.05}] [expr {$s1 - 0.06}] [expr {$v2 + 0.05}] [expr {$s2 + 0.06}]
    rect metal4 [expr {$v1 - 0.05}] [expr {min($s1 - 0.06, $near)}] [expr {$v2 + 0.05}] [expr {max($s2 + 0.06, $near)}]
    rect via1 $v1 $s1 $v2 $s2
    rect via2 $v1 $s1 $v2 $s2
    rect via3 $v1 $s1 $v2 $s2
}

# Wire the M1 row, drains on the inner columns
lassign [half_span $m1_units p] p_first p_last
lassign [half_span $m1_units n] n_first n_last
lassign [dummy_lefts $m1_units] dummy_first dummy_last
bus m1 sp [expr {$p_first - 0.2}] $p_last
bus m1 sn $n_first [expr {$n_last + 0.2}] metal4
set s_ends [list [expr {$p_first - 0.2}] [expr {$n_last + 0.2}]]
bus m1 xp [expr {$dummy_first + 1.32}] $p_last
bus m1 xn $n_first [expr {$dummy_last}]
bus m1 an $n_first 34.2
bus m1 ap -34.2 $p_last
for {set k 0} {$k < $m1_units} {incr k} {
    set left [unit_left $m1_units $k]
    set side [half $k]
    foreach column {0 2 4} {comb m1 s$side $left $column [expr {$m1_y + 0.25}] [expr {$m1_y + 0.415}] [expr {$side eq "p"}]}
    foreach column {1 3} {nmos_tap m1 x$side $left $column}
    lassign $track(m1,a$side) y1 y2
    set center [expr {$left + 1.17}]
    rect metal2 [expr {$center - 0.21}] [expr {$m1_y + 5.3}] [expr {$center + 0.21}] $y2
    rect via2 [expr {$center - 0.21}] $y1 [expr {$center + 0.21}] $y2
}
foreach left [list $dummy_first $dummy_last] ring {-24.8 24.8} {
    rect metal1 [expr {$left + 0.02}] [expr {$m1_y + 0.25}] [expr {$left + 1.30}] [expr {$m1_y + 5.505}]
    rect metal1 [expr {min($ring, $left + 0.3)}] [expr {$m1_y + 2.0}] [expr {max($ring, $left + 1.0)}] [expr {$m1_y + 3.0}]
}

# Wire the M2 row, sources on the inner columns
# Node X takes the inner columns because two fingers share each of them.
lassign [half_span $m2_units p] p_first p_last
lassign [half_span $m2_units n] n_first n_last
lassign [dummy_lefts $m2_units] dummy_first dummy_last
bus m2 xp -19.4 $p_last
bus m2 xn $n_first 19.4
bus m2 yp [expr {$p_first - 0.2}] $p_last
bus m2 yn $n_first [expr {$n_last + 0.2}] metal4
set y_ends [list [expr {$p_first - 0.2}] [expr {$n_last + 0.2}]]
for {set k 0} {$k < $m2_units} {incr k} {
    set left [unit_left $m2_units $k]
    set side [half $k]
    foreach column {0 2 4} {comb m2 y$side $left $column [expr {$m2_y + 5.30}] [expr {$m2_y + 5.24}] [expr {$side eq "p"}]}
    foreach column {1 3} {nmos_tap m2 x$side $left $column}
}
foreach left [list $dummy_first $dummy_last] ring {-24.8 24.8} {
    rect metal1 $left [expr {$m2_y + 0.07}] [expr {$left + 1.32}] [expr {$m2_y + 5.30}]
    rect metal1 [expr {min($ring, $left + 0.3)}] [expr {$m2_y + 2.0}] [expr {max($ring, $left + 1.0)}] [expr {$m2_y + 3.0}]
}

# Tie the cascode gates to VCAS
set vcas_y1 [expr {$m2_y + 0.005}]
set vcas_y2 [expr {$m2_y + 0.295}]
rect metal2 [expr {[unit_left $m2_units 0] + 0.15}] $vcas_y1 31.7 $vcas_y2

# Wire the M3 row, sources to VDD3
# The drains of the two halves face each other only at the middle boundary.
bus m3 xp -5.6 5.6
bus m3 vdd3 -5.6 23.1
bus m3 xn -5.6 5.6
bus m3 gp -29.1 1.3
bus m3 gn -1.3 29.1
for {set i 0} {$i < $m3_units} {incr i} {
    set left [pmos_left $i]
    set col_a [expr {$left + 0.36}]
    set col_b [expr {$left + 0.87}]
    if {$i == 0 || $i == $m3_units - 1} {
        rect metal1 [expr {$left + 0.33}] [expr {$pmos_y + 0.38}] [expr {$left + 1.10}] [expr {$pmos_y + 5.635}]
        column_tap m3 vdd3 $col_a
        column_tap m3 vdd3 $col_b
        continue
    }
    set side [expr {$i % 2 == 1 ? "p" : "n"}]
    if {$side eq "p"} {
        column_tap m3 xp $col_a
        column_tap m3 vdd3 $col_b
    } else {
        column_tap m3 vdd3 $col_a
        column_tap m3 xn $col_b
    }
    lassign $track(m3,g$side) y1 y2
    rect metal2 [expr {$left + 0.505}] [expr {$pmos_y + 5.5}] [expr {$left + 0.925}] $y2
    rect via2 [expr {$left + 0.505}] $y1 [expr {$left + 0.925}] $y2
}

# Draw the M3 well and tie
rect nwell -5.6 [expr {$pmos_y - 1.9}] 5.6 [expr {$pmos_y + 5.62}]
rect nsd -5.0 [expr {$pmos_y - 1.5}] 5.0 [expr {$pmos_y - 0.5}]
rect metal1 -4.88 [expr {$pmos_y - 1.43}] 4.88 [expr {$pmos_y - 0.57}]
rect nsc -4.83 [expr {$pmos_y - 1.38}] 4.83 [expr {$pmos_y - 0.62}]
stack 1 4 -0.3 [expr {$pmos_y - 1.3}] 0.3 [expr {$pmos_y - 0.7}]
lassign $track(m3,vdd3) y1 y2
rect metal4 -0.3 [expr {$pmos_y - 1.3}] 0.3 $y2
rect via3 -0.3 $y1 0.3 $y2

# Join the cascode nodes X of the three rows
foreach x {19.0 12.5 -2.5} {
    foreach side {p n} sign {-1 1} {
        set xc [expr {$sign * $x}]
        set x1 [expr {$xc - 0.55}]
        set x2 [expr {$xc + 0.55}]
        rect metal4 $x1 [lindex $track(m1,xp) 0] $x2 [lindex $track(m2,xn) 1]
        foreach row {m1 m2 m3} {
            if {$row eq "m3" && abs($x) > 5} continue
            lassign $track($row,x$side) y1 y2
            rect via3 $x1 $y1 $x2 $y2
        }
    }
}

# Ring the transistors with substrate ties
set ring_top [expr {[lindex $track(m2,yn) 1] + 2.0}]
substrate_ring -25.2 [expr {[lindex $track(m1,sn) 0] - 2.0}] 25.2 $ring_top

# Place Rb3, VB3 at the top
lassign $track(m3,gp) gp_y1 gp_y2
lassign $track(m3,gn) gn_y1 gn_y2
set rb_y $gp_y1
device rb3_p rppd -29.0 $rb_y w 1 l 24 bar 0 guard 0
device rb3_n rppd 28.0 $rb_y w 1 l 24 bar 0 guard 0
rect metal2 -29.0 $rb_y -28.0 $gp_y2
rect via2 -28.9 $rb_y -28.1 $gp_y2
rect metal2 28.0 $rb_y 29.0 $gn_y2
rect via2 28.1 $gn_y1 28.9 $gn_y2
set vb3_y1 [expr {$rb_y + 25.3}]
set vb3_y2 [expr {$vb3_y1 + 0.6}]
rect metal3 -29.1 $vb3_y1 31.7 $vb3_y2
foreach x {-29.0 28.0} {
    rect metal2 $x [expr {$rb_y + 24.485}] [expr {$x + 1.0}] $vb3_y2
    rect via2 [expr {$x + 0.1}] $vb3_y1 [expr {$x + 0.9}] $vb3_y2
}

# Place CB beside the M3 row
set cb_y [expr {$gp_y1 - 2.7}]
device cb_p cap_cmim -10.9 $cb_y w 3.6 l 3.6
device cb_n cap_cmim 6.1 $cb_y w 3.6 l 3.6
stack 3 5 -6.65 $gp_y1 -6.15 $gp_y2
stack 3 5 6.15 $gn_y1 6.65 $gn_y2

# Feed node A up to the CB top plates
foreach side {p n} sign {-1 1} {
    lassign $track(m1,a$side) y1 y2
    set xc [expr {$sign * 8.5}]
    stack 3 5 [expr {$xc - 0.7}] $y1 [expr {$xc + 0.7}] $y2
    stack 5 6 [expr {$xc - 0.47}] $y1 [expr {$xc + 0.47}] [expr {$y1 + 0.94}]
    rect metal6 [expr {$xc - 0.82}] [expr {$y1 - 0.35}] [expr {$xc + 0.82}] [expr {$cb_y + 3.0}]
}

# Place the input DC blocks
set cin_y -8.0
device cin_p cap_cmim -56.5 $cin_y w 22.3 l 22.3
device cin_n cap_cmim 33.0 $cin_y w 22.3 l 22.3
lassign $track(m1,ap) y1 y2
stack 3 5 -33.5 $y1 -33.1 $y2
lassign $track(m1,an) y1 y2
stack 3 5 33.1 $y1 33.5 $y2

# Place RL, halves alternating
set track(rl,rn) [list [expr {$ring_top + 0.7}] [expr {$ring_top + 2.9}]]
set track(rl,rp) [list [expr {$ring_top + 3.5}] [expr {$ring_top + 5.7}]]
set rl_y [expr {$ring_top + 6.3}]
bus rl rp -26.8 5.63
bus rl rn -5.63 26.8
foreach center {-9.6 -3.2 3.2 9.6} side {p n p n} {
    set left [expr {$center - 2.5}]
    device rl_${side}_$center rppd $left $rl_y w 5 l 2.8 bar 0 guard 0
    lassign $track(rl,r$side) y1 y2
    rect metal2 [expr {$center - 2.43}] $y1 [expr {$center + 2.43}] [expr {$rl_y + 0.2}]
    rect via2 [expr {$center - 2.3}] $y1 [expr {$center + 2.3}] $y2
}

# Place RF3
set rf_x 14.0
set spine_x 22.0
device rf3 rppd $rf_x $rl_y w 10 l 0.88 bar 0 guard 0

# Draw the VDD rail
set vdd_y1 [expr {$rl_y + 3.1}]
set vdd_y2 [expr {$vdd_y1 + 4.4}]
rect metal2 -12.1 $vdd_y1 23.93 $vdd_y2
rect metal2 [expr {$rf_x + 0.07}] [expr {$rl_y + 1.37}] [expr {$rf_x + 9.93}] $vdd_y2

# Run VDD3 up to the bank
set bank_y [expr {$vb3_y2 + 8.0}]
rect metal3 [expr {$rf_x + 0.07}] [expr {$rl_y + 0.01}] [expr {$rf_x + 9.93}] [expr {$rl_y + 0.37}]
rect via2 [expr {$rf_x + 0.1}] [expr {$rl_y + 0.01}] [expr {$rf_x + 9.9}] [expr {$rl_y + 0.37}]
rect metal4 $spine_x [lindex $track(m3,vdd3) 0] [expr {$spine_x + 1.0}] [expr {$bank_y - 2.3}]
lassign $track(m3,vdd3) y1 y2
rect via3 $spine_x $y1 [expr {$spine_x + 1.0}] $y2
rect via3 [expr {$spine_x + 0.1}] [expr {$rl_y + 0.01}] [expr {$spine_x + 0.9}] [expr {$rl_y + 0.37}]
stack 4 6 [expr {$spine_x + 0.03}] [expr {$bank_y - 3.4}] [expr {$spine_x + 0.97}] [expr {$bank_y - 2.46}]

# Place the VDD3 filter bank
# The TopMetal1 strap stops 1.64 um short of the plates and meets them through
# lengthened tabs, because a narrower gap is a notch under TM1.b.
device cf3 cap_cmim -122.18 $bank_y w 28.82 l 28.82 nx 8 ny 2
rect metal5 -122.18 [expr {$bank_y - 1.5}] 122.18 [expr {$bank_y + 0.3}]
rect metal6 -121.38 [expr {$bank_y - 4.0}] 121.38 [expr {$bank_y - 0.54}]
mim_tabs -122.18 28.82 8 [expr {$bank_y - 0.7}] [expr {$bank_y + 0.2}]

# Return the substrate ring to the bank's VSS strap
foreach x1 {-25.2 24.6} {
    set x2 [expr {$x1 + 0.6}]
    rect metal2 $x1 [expr {$ring_top - 0.6}] $x2 [expr {$vb3_y2 + 1.8}]
    cut 1 [expr {$x1 + 0.1}] [expr {$ring_top - 0.5}] [expr {$x2 - 0.1}] [expr {$ring_top - 0.1}] 0.05
    stack 2 5 [expr {$x1 + 0.05}] [expr {$vb3_y2 + 0.7}] [expr {$x2 - 0.05}] [expr {$vb3_y2 + 1.8}]
    rect metal5 [expr {$x1 - 0.1}] [expr {$vb3_y2 + 0.7}] [expr {$x2 + 0.1}] [expr {$bank_y - 1.4}]
}

# Place the bias decoupling banks
set decap_top [expr {$bank_y - 10.0}]
set decap_y [expr {$decap_top - 86.48}]
set cd3_x 59.5
set cdcas_x 86.67
device cd1 cap_cmim -102.44 $decap_y w 19.97 l 19.97 nx 2 ny 4
device cd3 cap_cmim $cd3_x $decap_y w 19.97 l 19.97 nx 1 ny 4
device cdcas cap_cmim $cdcas_x $decap_y w 19.97 l 19.97 nx 1 ny 4
rect metal5 -102.44 [expr {$decap_top - 0.3}] -59.5 [expr {$bank_y - 1.3}]
rect metal5 $cdcas_x [expr {$decap_top - 0.3}] [expr {$cdcas_x + 21.17}] [expr {$bank_y - 1.3}]
rect metal5 $cd3_x [expr {$decap_top - 0.3}] [expr {$cd3_x + 21.17}] [expr {$bank_y - 2.2}]
stack 5 6 [expr {$cd3_x + 0.5}] [expr {$bank_y - 3.4}] [expr {$cd3_x + 20.67}] [expr {$bank_y - 2.46}]
rect metal6 -101.64 [expr {$decap_y - 3.2}] -60.3 [expr {$decap_y - 0.54}]
mim_tabs -102.44 19.97 2 [expr {$decap_y - 0.7}] [expr {$decap_y + 0.2}]

# Feed VB3 to the top of its decoupling column
set feed_y1 [expr {$decap_top + 1.2}]
set feed_y2 [expr {$decap_top + 2.9}]
rect metal3 30.0 [expr {$feed_y1 + 0.1}] 31.7 $vb3_y2
stack 3 6 30.1 [expr {$feed_y1 + 0.35}] 31.04 [expr {$feed_y1 + 1.29}]
rect metal6 29.75 $feed_y1 [expr {$cd3_x + 11.4}] $feed_y2
mim_tabs $cd3_x 19.97 1 [expr {$decap_top - 0.2}] [expr {$feed_y1 + 0.2}]

# Feed VCAS under the VB3 column, then up between the columns
set riser [expr {$cd3_x + 21.17 + 3.0}]
rect metal4 30.5 [expr {$vcas_y1 - 0.45}] [expr {$riser + 0.7}] [expr {$vcas_y2 + 0.45}]
stack 2 4 30.6 $vcas_y1 31.6 $vcas_y2
stack 4 6 [expr {$riser - 0.47}] [expr {$vcas_y1 - 0.35}] [expr {$riser + 0.47}] [expr {$vcas_y1 + 0.59}]
rect metal6 [expr {$riser - 0.82}] [expr {$vcas_y1 - 0.7}] [expr {$riser + 0.82}] $feed_y2
rect metal6 [expr {$riser - 0.82}] $feed_y1 [expr {$cdcas_x + 11.4}] $feed_y2
mim_tabs $cdcas_x 19.97 1 [expr {$decap_top - 0.2}] [expr {$feed_y1 + 0.2}]

# Label the ports
pin rfin_p metal6 -50.0 [expr {$cin_y + 5.0}] -40.0 [expr {$cin_y + 15.0}]
pin rfin_n metal6 40.0 [expr {$cin_y + 5.0}] 50.0 [expr {$cin_y + 15.0}]
foreach {name row net layer x1 x2} {
    ap m1 ap metal3 -32.0 -30.0
    an m1 an metal3 30.0 32.0
    rp rl rp metal3 -26.8 -25.8
    rn rl rn metal3 25.8 26.8
} {
    lassign $track($row,$net) y1 y2
    pin $name $layer $x1 $y1 $x2 $y2
}
lassign $s_ends left right
pin sp metal3 $left [lindex $track(m1,sp) 0] [expr {$left + 1.0}] [lindex $track(m1,sp) 1]
pin sn metal4 [expr {$right - 1.0}] [lindex $track(m1,sn) 0] $right [lindex $track(m1,sn) 1]
lassign $y_ends left right
pin yp metal3 $left [lindex $track(m2,yp) 0] [expr {$left + 1.0}] [lindex $track(m2,yp) 1]
pin yn metal4 [expr {$right - 1.0}] [lindex $track(m2,yn) 0] $right [lindex $track(m2,yn) 1]
pin vb1 metal6 -90.0 [expr {$decap_y - 3.2}] -70.0 [expr {$decap_y - 0.54}]
pin vcas metal2 26.0 $vcas_y1 28.0 $vcas_y2
pin vb3 metal3 -20.0 $vb3_y1 -18.0 $vb3_y2
pin vdd3 metal6 -40.0 [expr {$bank_y - 4.0}] -30.0 [expr {$bank_y - 1.0}]
pin vdd metal2 -10.0 $vdd_y1 -8.0 $vdd_y2
pin vss metal5 -40.0 [expr {$bank_y - 1.5}] -30.0 [expr {$bank_y + 0.3}]

# Write the GDS
select top cell
gds write lna_stage1
quit -noprompt
