# lna_bias layout

drc off
snap internal
load lna_bias -silent
box values 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generator cell by its bottom centre
proc place {name generator xc y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$xc - ($x2 - $x1) / 2.0}]] [um $y]
    select clear
}

# Join two metals through a square via
proc stack {xc yc low high} {
    for {set m $low} {$m <= $high} {incr m} {
        rect m$m [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
    }
    for {set m $low} {$m < $high} {incr m} {
        rect via$m [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
    }
}

# Finger lists
proc repeat {count items} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$items
    }
    return $result
}

proc pairs {rail drains} {
    set strips [list $rail]
    foreach drain $drains {
        lappend strips $drain $rail
    }
    return $strips
}

proc mirrored {half middle} {
    return [concat $half $middle [lreverse $half]]
}

# Floor geometry
# Every terminal drops on Metal2 to its own Metal3 track in the channel under
# its row, and nets that leave a row rise on Metal4 at the right edge.
set track_pitch 0.8
set island_gap 2.0
set well_gap 4.0
set resistor_pitch 2.0
set cursor_y 0.0
set row_index 0
set row_right 0.0
set finger_count 0
set resistor_count 0
set rows_of {}
set riser_span {}

proc half_pitch {w l} {
    return [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
}

proc row_nets {items} {
    set nets {}
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind type w l body gates strips
            set found [concat $gates $strips]
        } else {
            lassign $item kind first last
            set found [list $first $last]
        }
        foreach net $found {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Drop a terminal to its track
proc stub {net x top} {
    global row_index track tracks
    set y [dict get $track($row_index) $net]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $top
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    dict lappend tracks($row_index) $net $x
}

# Draw one diffusion of fingers
# Each finger is its own generator cell, abutted so that neighbours share a
# source or drain strip. Gate contacts sit below the diffusion, joined on
# Metal1 along every run of fingers with one gate net.
proc island {base x type w l gates strips} {
    global finger_count
    set half [half_pitch $w $l]

    # Leave room for a gate drop left of a short finger
    # Below 0.5 um of length there is no room for a drop between the strips.
    if {$l < 0.5} {
        set x [expr {$x + 1.0}]
    }
    set first [expr {$x + 0.15}]
    set generator [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set count [llength $gates]

    # Place the fingers
    # Below 0.3 um the diffusion is a dogbone, and a full-width poly contact
    # comes too close to its heads on Metal1, so it is drawn at 90%.
    set pad [expr {max($l / 2.0 - 0.06, 0.215)}]
    set options {}
    if {$w < 0.3} {
        set pad [expr {$l / 2.0 - 1.0}]
        set options {polycov 90}
    }
    for {set i 0} {$i < $count} {incr i} {
        set xg [expr {$first + (2 * $i + 1) * $half}]
        place f[incr finger_count] $generator $xg $base w $w l $l nf 1 topc 0 botc 1 viagate 0 {*}$options
    }

    # Drop every strip
    # Narrow fingers get longer strips on Metal1 to meet the least area.
    for {set j 0} {$j <= $count} {incr j} {
        set xs [expr {$first + 2 * $j * $half}]
        if {$w < 0.45} {
            rect m1 [expr {$xs - 0.15}] [expr {$base + ($w < 0.3 ? 0.35 : 0.44)}] [expr {$xs + 0.15}] [expr {$base + 0.85}]
        }
        stub [lindex $strips $j] $xs [expr {$base + 0.5}]
    }

    # Join and drop the gate runs
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $gates $i] eq [lindex $gates $start]} {
            continue
        }
        set x1 [expr {$first + (2 * $start + 1) * $half - $pad}]
        set x2 [expr {$first + (2 * $i - 1) * $half + $pad}]
        if {$l < 0.5} {
            set xv [expr {$first - 0.6}]
            set x1 [expr {$xv - 0.145}]
        } else {
            set xv [expr {$first + (2 * (($start + $i - 1) / 2) + 1) * $half}]
        }
        rect m1 $x1 [expr {$base + 0.045}] $x2 [expr {$base + 0.255}]
        rect via1 [expr {$xv - 0.1}] [expr {$base + 0.05}] [expr {$xv + 0.1}] [expr {$base + 0.25}]
        stub [lindex $gates $start] $xv [expr {$base + 0.295}]
        set start $i
    }
    return [expr {$first + 2 * $count * $half + 0.15}]
}

# Draw one resistor as a chain of vertical segments
# Each segment joins the next at the top and bottom heads in turn, and the
# chain ends drop from their heads. The generator draws no vias on the heads,
# because its Metal2 there would short an end that drops past a head.
proc chain {base x first last count l w} {
    global resistor_pitch resistor_count
    set top_head [expr {$base + $l + 0.67}]
    set center [expr {$x + $w / 2.0}]
    set head [expr {$w / 2.0 - 0.07}]
    for {set k 0} {$k < $count} {incr k} {
        set xk [expr {$center + $k * $resistor_pitch}]
        place r[incr resistor_count] rppd $xk $base w $w l $l bar 0 guard 0 vias 0
        foreach y [list [expr {$base + 0.19}] $top_head] {
            rect m1 [expr {$xk - $head}] [expr {$y - 0.185}] [expr {$xk + $head}] [expr {$y + 0.185}]
        }
        if {$k < $count - 1} {
            set y [expr {$k % 2 == 0 ? $top_head : $base + 0.19}]
            rect m1 [expr {$center + $k * $resistor_pitch}] [expr {$y - 0.185}] \
                [expr {$center + ($k + 1) * $resistor_pitch}] [expr {$y + 0.185}]
        }
    }

    # Drop the chain ends
    set ends [list $center [expr {$base + 0.19}] $first]
    set end_x [expr {$center + ($count - 1) * $resistor_pitch}]
    if {$count % 2 == 1} {
        lappend ends [expr {$end_x + ($count == 1 ? 0.5 : 0.0)}] $top_head $last
    } else {
        lappend ends $end_x [expr {$base + 0.19}] $last
    }
    if {$count == 1} {
        lset ends 0 [expr {$center - 0.5}]
    }
    foreach {xe ye net} $ends {
        rect via1 [expr {$xe - 0.1}] [expr {$ye - 0.1}] [expr {$xe + 0.1}] [expr {$ye + 0.1}]
        stub $net $xe [expr {$ye + 0.145}]
    }
    return [expr {$center + ($count - 1) * $resistor_pitch + $w / 2.0}]
}

# Tie a well or the substrate along a group of islands
# The tie is joined on Metal1 to every strip of the body net below it.
proc tie {type body x1 x2 base height strips} {
    set y1 [expr {$base + 0.37 + $height + 0.6}]
    set y2 [expr {$y1 + 1.0}]
    if {$type eq "p"} {
        rect nwell [expr {$x1 - 0.6}] $base [expr {$x2 + 0.6}] [expr {$y2 + 0.3}]
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    } else {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    }
    rect m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    foreach {x top} $strips {
        rect m1 [expr {$x - 0.15}] [expr {$top - 0.2}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
    }
    return [expr {$y2 + 0.3}]
}

# Draw a row of islands over its channel
proc row {items} {
    global cursor_y row_index track tracks track_pitch island_gap well_gap row_right
    incr row_index
    set nets [row_nets $items]
    puts "drawing row $row_index with [llength $nets] tracks"
    set base [expr {$cursor_y + $track_pitch * [llength $nets] + 1.5}]
    set track($row_index) {}
    set tracks($row_index) {}
    set k 0
    foreach net $nets {
        dict set track($row_index) $net [expr {$base - 1.0 - $track_pitch * $k}]
        incr k
    }

    set x 0.0
    set top $base
    set group {}
    set groups {}
    foreach item $items {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind type w l body gates strips
            if {$group ne "" && [lindex $group 1] ne $body} {
                lappend groups $group
                set group {}
                set x [expr {$x + $well_gap - $island_gap}]
            }
            set right [island $base $x $type $w $l $gates $strips]
            set half [half_pitch $w $l]
            set first [expr {$right - 0.15 - 2 * [llength $gates] * $half}]
            set ties {}
            for {set j 0} {$j < [llength $strips]} {incr j} {
                if {[lindex $strips $j] eq $body} {
                    lappend ties [expr {$first + 2 * $j * $half}] [expr {$base + 0.37 + $w}]
                }
            }
            if {$group eq ""} {
                set group [list $type $body $x $right $w $ties]
            } else {
                lset group 3 $right
                lset group 4 [expr {max([lindex $group 4], $w)}]
                lset group 5 [concat [lindex $group 5] $ties]
            }
        } else {
            if {$group ne ""} {
                lappend groups $group
                set group {}
            }
            lassign $item kind first last count l w
            set right [chain $base $x $first $last $count $l $w]
            set top [expr {max($top, $base + $l + 1.2)}]
        }
        set x [expr {$right + $island_gap}]
    }
    if {$group ne ""} {
        lappend groups $group
    }
    foreach group $groups {
        lassign $group type body x1 x2 height ties
        set top [expr {max($top, [tie $type $body $x1 $x2 $base $height $ties])}]
    }
    set row_right [expr {max($row_right, $x)}]
    set cursor_y [expr {$top + 1.0}]
}

# Trim mirrors, replicas and the VCAS source
# The half patterns are mirrored about the middle of each row, so every
# device of a mirror has its centroid there.
set trim_half {ntrim midp vb3 ntrim midp midv ntrim midp vb3 pcas ntrim midp}
set trim_strips [concat vss [pairs vss [mirrored $trim_half vb3 ]] vss vb3]
set trim_gates [concat vss [repeat 50 itrim] vss itrim]
set vcas_strips [concat vdd [pairs vdd [repeat 16 {vcas prefc vcas}]] vdd]
set vcas_gates [concat vdd [repeat 96 prefc] vdd]
row [list \
    [list mos n 4 4 vss $trim_gates $trim_strips] \
    [list mos n 0.4 1 vss vnc {rnc vnc}] \
    [list mos n 5 0.13 vss vb1 {s1 vb1}] \
    [list mos n 2.5 0.13 vss vb4 {vss vb4}] \
    [list mos n 0.5 0.13 vss vcas {xrep vcas}] \
    [list mos p 5 0.13 vdd3 vb3 {vdd3 vb3}] \
    [list mos p 4 1 vdd $vcas_gates $vcas_strips] \
    [list mos p 4 1 vdd [repeat 10 vpc] [concat [repeat 5 {p1d core}] p1d]] \
    [list mos p 4 1 vdd [repeat 10 vpc] [concat [repeat 5 {rpc vpc}] rpc]] \
    [list mos p 4 0.5 vdd [repeat 16 pcas] [concat [repeat 8 {rtop irep}] rtop]] \
    [list mos p 4.5 4 vdd pcas {vdd pcas}] \
    [list mos p 1 2 vdd {kick kick} {core vdd vnc}] \
    [list mos p 8 4 vdd {vbp vbp vbp} {vdd kick vdd kick}]]

# Core, its copies, the cascodes and the resistors
# The 1:4 core pair is common-centroid, xmn2 in two halves either side of
# xmn1, with a tied-off finger at each end.
set core_half {n2d rb n2d rb n2d}
set copy_strips [concat [pairs vss [concat [repeat 8 {nmd ncd}] nmd]] vpc]
row [list \
    [list mos n 4 4 vss vss {vss vss}] \
    [list mos n 4 4 vss [repeat 4 core] $core_half] \
    [list mos n 4 4 vss {core core} {vss core vss}] \
    [list mos n 4 4 vss [repeat 4 core] $core_half] \
    [list mos n 4 4 vss vss {vss vss}] \
    [list mos n 4 4 vss [repeat 35 core] $copy_strips] \
    [list mos n 0.15 20 vss vdd {kick vss}] \
    [list mos n 0.15 20 vss vdd {vss vpc}] \
    [list mos n 16 1 vss [repeat 8 vnc] [concat [repeat 4 {n2d pcore}] n2d]] \
    [list mos n 16 1 vss [repeat 16 vnc] [concat [repeat 8 {ncd ctat}] ncd]] \
    [list mos n 16 1 vss [repeat 18 vnc] [concat [repeat 9 {nmd vbp}] nmd]] \
    [list mos n 16 1 vss [repeat 32 vnc] [concat [repeat 16 {ntrim itrim}] ntrim]] \
    [list mos n 16 1 vss [repeat 16 vnc] [concat [repeat 8 {midp pref}] midp]] \
    [list mos n 16 1 vss [repeat 4 vnc] [concat [repeat 2 {midv prefc}] midv]] \
    {res rb vss 3 18.485 1} \
    {res vdd ctat 8 18.515 1} \
    {res rnc vss 5 19.785 1} \
    {res vdd rpc 20 18.745 1} \
    {res xrep vss 3 19.82 1} \
    {res s1 vss 1 0.6 2}]

# VSG/R pair and the core PMOS
set ctat_strips [pairs vdd [repeat 10 {ctat vbp vbp ctat}]]
set pcore_strips [pairs vdd {pcore p1d p1d pcore vnc p1d pcore vnc pcore p1d p1d pcore}]
row [list [list mos p 4 4 vdd \
    [concat vdd [repeat 80 ctat] vdd [repeat 24 pcore] vdd] \
    [concat vdd $ctat_strips $pcore_strips vdd]]]

# Source mirrors and master units under one gate line
set source_half [repeat 4 {vb1 vb4 vb1 vb4 pref vb1 vb4 vb1 vb4 rtop}]
row [list \
    [list mos p 6 2 vdd [concat vdd [repeat 162 pref] vdd] [concat vdd [pairs vdd [mirrored $source_half vb1]] vdd]] \
    [list mos p 8 4 vdd [concat vdd [repeat 14 vbp] vdd] [concat vdd [pairs vdd [repeat 7 vbp]] vdd]]]

# Rise between the channels
# Nets that reach more than one channel, and every port, get a Metal4 riser.
set ports {vdd vdd3 vss vbp itrim vb1 vcas vb3 vb4 irep}
set riser_x [expr {$row_right + 2.0}]
set risers {}
for {set r 1} {$r <= $row_index} {incr r} {
    dict for {net xs} $tracks($r) {
        dict lappend rows_of $net $r
    }
}
dict for {net rows} $rows_of {
    if {[llength [lsort -unique $rows]] > 1 || $net in $ports} {
        dict set risers $net $riser_x
        set riser_x [expr {$riser_x + $track_pitch}]
    }
}

# Draw the tracks
# Inner nets are labelled on their first track, so that benches that probe
# them by name still find them when the layout no longer matches.
set labelled $ports
for {set r 1} {$r <= $row_index} {incr r} {
    dict for {net xs} $tracks($r) {
        set y [dict get $track($r) $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[dict exists $risers $net]} {
            set x2 [expr {[dict get $risers $net] + 0.25}]
            set xr [dict get $risers $net]
            rect via3 [expr {$xr - 0.1}] [expr {$y - 0.1}] [expr {$xr + 0.1}] [expr {$y + 0.1}]
            dict lappend riser_span $net $y
        }
        rect m3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        if {$net ni $labelled} {
            box values [um $x1] [um [expr {$y - 0.19}]] [um [expr {$x1 + 0.5}]] [um [expr {$y + 0.19}]]
            label $net c m3
            lappend labelled $net
        }
    }
}

# Draw the substrate ring
set ring_x1 -3.0
set ring_y1 -3.0
set ring_x2 [expr {$riser_x + 2.5}]
set ring_y2 [expr {$cursor_y + 1.0}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.0}] \
        $ring_x1 [expr {$ring_y2 - 1.0}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] $ring_y2 \
        [expr {$ring_x2 - 1.0}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect m1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
set ring_middle [expr {$ring_y1 + 0.5}]
dict lappend riser_span vss $ring_middle
stack [dict get $risers vss] $ring_middle 1 4

# Draw the risers and label the ports
dict for {net xr} $risers {
    set ys [dict get $riser_span $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    rect m4 [expr {$xr - 0.19}] $y1 [expr {$xr + 0.19}] $y2
    if {$net in $ports} {
        pin $net m4 [expr {$xr - 0.19}] $y1 [expr {$xr + 0.19}] [expr {$y1 + 0.5}]
    }
}

puts "writing lna_bias.gds, [dict size $risers] risers"
select top cell
gds write lna_bias
quit -noprompt
