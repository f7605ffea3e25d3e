# IDAC unit array

set column_pitch 7.0
set row_pitch 4.6
set rows 23
set columns 17

# unit cell, relative to the column centre and the row's bottom edge
set mirror_y 3.5
set cascode_x 2.25
set cascode_y 1.2
set vdd_x -3.145
set vbp_x -1.0
set x_x 1.355
set vbc_x 2.25
set y_x 3.145
set via_half 0.13

# track slots of each row
set slot_y {0.35 0.9 1.45 2.0 2.55 3.1 3.65 4.2}
set vbp_slot 7
set vbc_slot 3
set x_slots {0 1 2}
set y_slots {4 5 6}

# Unit map, lower half and centre row
# R is the reference leg, a digit is that bit, a dot is a spare unit drawn as a dummy.
# Rows 0 to 6 are a checkerboard of R and 7. Rows 12 to 22 are the lower rows turned
# through 180 degrees, so every bit's centroid falls on the centre unit.
set map_rows {
    7 76R676R676R676R67
    8 66666666666666666
    9 64646454645464646
    10 55555552125555555
    11 ....333303333....
}

proc um {value} {
    return [magic::u2i $value]
}

proc rect {x0 y0 x1 y1 layer} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Build the map
set map [dict create]
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        dict set map $r,$c [expr {($r + $c) % 2 == 0 ? "R" : "7"}]
    }
}
foreach {r text} $map_rows {
    for {set c 0} {$c < $columns} {incr c} {
        dict set map $r,$c [string index $text $c]
    }
}
for {set r 12} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        dict set map $r,$c [dict get $map [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]]
    }
}

# Check the counts and centroids
set expected {R 128 7 128 6 64 5 32 4 16 3 8 2 4 1 2 0 1 . 8}
foreach {leg count} $expected {
    set n 0
    set sum_r 0
    set sum_c 0
    dict for {key value} $map {
        if {$value eq $leg} {
            lassign [split $key ,] r c
            incr n
            incr sum_r $r
            incr sum_c $c
        }
    }
    if {$n != $count} {
        error "leg $leg has $n units, expected $count"
    }
    if {$sum_r * 2 != $n * ($rows - 1) || $sum_c * 2 != $n * ($columns - 1)} {
        error "leg $leg is not centred"
    }
}
puts "unit map: [dict size $map] places, every leg centred"

# Net names of a unit
proc y_net {leg} {
    return [expr {$leg eq "R" ? "YR" : "Y$leg"}]
}
proc x_net {leg} {
    return [expr {$leg eq "R" ? "VBP" : "X$leg"}]
}

# Start the top cell
load idac -silent
select top cell
erase *
units internal
box values 0 0 0 0

# Generate the two devices
# Gates are contacted on li only, at the top, so that metal 1 stays free for the stubs.
# The generated instances are deleted, and every unit is placed from the two cells below.
set options {nf 1 guard 0 topc 1 botc 0 viagate 0}
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mirror w 1.2 l 6 {*}$options
set mirror_cell [instance list celldef mirror]
select cell mirror
delete
magic::gencell sky130::sky130_fd_pr__pfet_01v8 cascode w 1.5 l 1.5 {*}$options
set cascode_cell [instance list celldef cascode]
select cell cascode
delete

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Place the units and the dummy ring
# Tracks collects, for each row and net, the stub positions that the row's track must reach.
set units 0
set dummies 0
set tracks [dict create]
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$c * $column_pitch}]
        set y0 [expr {$r * $row_pitch}]
        set ym [expr {$y0 + $mirror_y}]
        set leg .
        if {[dict exists $map $r,$c]} {
            set leg [dict get $map $r,$c]
        }

        # Strap a dummy's gate, source and drain to VDD on li
        if {$leg eq "."} {
            place $mirror_cell MD_${r}_$c $x $ym
            rect [expr {$x - 3.23}] [expr {$ym + 0.3}] [expr {$x - 2.9}] [expr {$ym + 0.825}] li
            rect [expr {$x + 2.9}] [expr {$ym + 0.3}] [expr {$x + 3.23}] [expr {$ym + 0.825}] li
            incr dummies
            continue
        }
        place $mirror_cell MU_${r}_$c $x $ym
        place $cascode_cell CU_${r}_$c [expr {$x + $cascode_x}] [expr {$y0 + $cascode_y}]
        incr units

        # Drop the gate contacts onto metal 1
        set gate_y [expr {$ym + 0.74}]
        rect [expr {$x + $vbp_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$x + $vbp_x + 0.085}] [expr {$gate_y + 0.085}] mcon
        set gate_y [expr {$y0 + $cascode_y + 0.89}]
        rect [expr {$x + $vbc_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$x + $vbc_x + 0.085}] [expr {$gate_y + 0.085}] mcon

        # Record the stubs that this unit needs
        dict lappend tracks $r,VBP [list [expr {$x + $vbp_x}] gate]
        dict lappend tracks $r,VBC [list [expr {$x + $vbc_x}] cascode_gate]
        dict lappend tracks $r,[y_net $leg] [list [expr {$x + $y_x}] middle]
        dict lappend tracks $r,[x_net $leg] [list [expr {$x + $x_x}] drain]
    }
}
puts "placed $units units and $dummies dummies"

# Ring geometry
set device_left [expr {-$column_pitch - 3.47}]
set device_right [expr {$columns * $column_pitch + 3.47}]
set device_bottom [expr {-$row_pitch + $mirror_y - 1.09}]
set device_top [expr {$rows * $row_pitch + $mirror_y + 0.92}]
set ntap_in 0.5
set tap_width 0.6
set well_over 0.5
set ptap_in 0.7

proc ring {left bottom right top width diff contact} {
    set sides [list \
        [list $left $bottom [expr {$left + $width}] $top] \
        [list [expr {$right - $width}] $bottom $right $top] \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top]]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect $x0 $y0 $x1 $y1 $diff
        rect $x0 $y0 $x1 $y1 li
        rect $x0 $y0 $x1 $y1 m1
    }
    set inset [expr {($width - 0.17) / 2}]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] $contact
        rect [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] mcon
    }
}

# Draw the n-well, its tap ring on VDD and the substrate ring on VSS
set nl [expr {$device_left - $ntap_in - $tap_width}]
set nb [expr {$device_bottom - $ntap_in - $tap_width}]
set nr [expr {$device_right + $ntap_in + $tap_width}]
set nt [expr {$device_top + $ntap_in + $tap_width}]
rect [expr {$nl - $well_over}] [expr {$nb - $well_over}] [expr {$nr + $well_over}] [expr {$nt + $well_over}] nwell
ring $nl $nb $nr $nt $tap_width nsubdiff nsc
set pl [expr {$nl - $well_over - $ptap_in - $tap_width}]
set pb [expr {$nb - $well_over - $ptap_in - $tap_width}]
set pr [expr {$nr + $well_over + $ptap_in + $tap_width}]
set pt [expr {$nt + $well_over + $ptap_in + $tap_width}]
ring $pl $pb $pr $pt $tap_width psubdiff psc

# Tap the well beside every cascode, under the VDD line
# The n-well tap of the outer ring is too far from the middle of the array (LU.3 asks for
# 15 um), so every unit carries a tap of its own.
for {set r 0} {$r < $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [expr {$c * $column_pitch + $vdd_x}]
        set y [expr {$r * $row_pitch + $cascode_y}]
        rect [expr {$x - 0.21}] [expr {$y - 0.4}] [expr {$x + 0.21}] [expr {$y + 0.4}] nsubdiff
        rect [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}] nsc
        rect [expr {$x - 0.13}] [expr {$y - 0.38}] [expr {$x + 0.13}] [expr {$y + 0.38}] li
        rect [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}] mcon
    }
}

# Run VDD down every column on metal 1
for {set c -1} {$c <= $columns} {incr c} {
    set x [expr {$c * $column_pitch + $vdd_x}]
    rect [expr {$x - 0.13}] [expr {$nb + 0.1}] [expr {$x + 0.13}] [expr {$nt - 0.1}] m1
}

# Bus positions, Y nets on the left and the rest on the right
set bus_pitch 0.9
set bus_half 0.2
set left_nets {YR Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0}
set right_nets {VBP VBC X7 X6 X5 X4 X3 X2 X1 X0}
set bus_x [dict create]
set i 0
foreach net $left_nets {
    dict set bus_x $net [expr {$pl - 1.0 - $i * $bus_pitch}]
    incr i
}
set i 0
foreach net $right_nets {
    dict set bus_x $net [expr {$pr + 1.0 + $i * $bus_pitch}]
    incr i
}

proc slot_of {net index} {
    global vbp_slot vbc_slot x_slots y_slots
    switch -glob $net {
        VBP {return $vbp_slot}
        VBC {return $vbc_slot}
        X* {return [lindex $x_slots $index]}
        Y* {return [lindex $y_slots $index]}
    }
}

# Draw the stubs, tracks and bus taps of every row
set bus_span [dict create]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $row_pitch}]
    set x_index 0
    set y_index 0
    foreach net [concat {VBP VBC} $left_nets [lrange $right_nets 2 end]] {
        if {![dict exists $tracks $r,$net]} continue
        set stubs [dict get $tracks $r,$net]
        switch -glob $net {
            X* {set slot [slot_of $net $x_index]; incr x_index}
            Y* {set slot [slot_of $net $y_index]; incr y_index}
            default {set slot [slot_of $net 0]}
        }
        if {$slot eq ""} {
            error "row $r has more nets than track slots"
        }
        set ty [expr {$y0 + [lindex $slot_y $slot]}]

        # Stubs on metal 1, one via each
        set stub_xs {}
        foreach stub $stubs {
            lassign $stub sx kind
            lappend stub_xs $sx
            switch $kind {
                gate {set lo [expr {$y0 + $mirror_y + 0.5}]; set hi [expr {$y0 + $mirror_y + 0.98}]}
                cascode_gate {set lo [expr {$y0 + $cascode_y + 0.75}]; set hi [expr {$y0 + $cascode_y + 1.035}]}
                middle {set lo [expr {$y0 + $cascode_y - 0.93}]; set hi [expr {$y0 + $mirror_y + 0.42}]}
                drain {set lo [expr {$y0 + $cascode_y - 0.93}]; set hi [expr {$y0 + $cascode_y + 0.57}]}
            }
            set lo [expr {min($lo, $ty - $via_half - 0.07)}]
            set hi [expr {max($hi, $ty + $via_half + 0.07)}]
            rect [expr {$sx - 0.13}] $lo [expr {$sx + 0.13}] $hi m1
            rect [expr {$sx - $via_half}] [expr {$ty - $via_half}] [expr {$sx + $via_half}] [expr {$ty + $via_half}] via1
        }

        # Track on metal 2 out to the net's bus
        set bx [dict get $bus_x $net]
        if {[string match Y* $net]} {
            set x0 [expr {$bx - $bus_half}]
            set x1 [expr {[tcl::mathfunc::max {*}$stub_xs] + 0.25}]
        } else {
            set x0 [expr {[tcl::mathfunc::min {*}$stub_xs] - 0.25}]
            set x1 [expr {$bx + $bus_half}]
        }
        rect $x0 [expr {$ty - $via_half}] $x1 [expr {$ty + $via_half}] m2
        rect [expr {$bx - 0.3}] [expr {$ty - 0.19}] [expr {$bx + 0.3}] [expr {$ty + 0.19}] m2
        rect [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}] via2
        dict lappend bus_span $net $ty
    }
}

# Draw the buses on metal 3 and label the ports
dict for {net ys} $bus_span {
    set bx [dict get $bus_x $net]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect [expr {$bx - $bus_half}] $lo [expr {$bx + $bus_half}] $hi m3
    if {[string match Y* $net]} continue
    box values [um [expr {$bx - $bus_half}]] [um [expr {$hi - 0.4}]] [um [expr {$bx + $bus_half}]] [um $hi]
    label $net c m3
}
box values [um $nl] [um [expr {$nt - $tap_width}]] [um $nr] [um $nt]
label VDD c m1
box values [um $pl] [um [expr {$pt - $tap_width}]] [um $pr] [um $pt]
label VSS c m1

# Write the GDS
select top cell
lassign [box values] ax0 ay0 ax1 ay1
puts [format "array %.2f by %.2f um" [magic::i2u [expr {$ax1 - $ax0}]] [magic::i2u [expr {$ay1 - $ay0}]]]
file mkdir build/layout
gds write build/layout/idac.gds
puts "wrote build/layout/idac.gds"
quit -noprompt
