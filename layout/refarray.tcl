# Reference resistor array

# Unit and array geometry in um
set unit_w 0.69
set unit_l 83.82
set column_pitch 1.2
set head_span 43.99
set head_metal_in 41.855
set head_metal_out 43.96
set middle_gap 1.0
set channel_gap 5.2
set track_pitch 0.6
set track_first 1.1
set via_half 0.13
set ring_gap 1.5
set ring_width 0.6

# Tracks of the channel above the upper row and below the lower row, inside out
set upper_tracks {SENSE RLT RPB RP RMa RMb}
set lower_tracks {RMT RP RMa RMb RL}

# Each active column holds two units in series, one in each row.
# The left half takes 64 columns of RP, 25 of RM and 8 adjacent pairs of RL, interleaved
# so that each runs evenly along the half. The right half mirrors it with RM's two strings
# exchanged, so every string sits on the array's centre and RM's strings get 25 columns each.
set half_columns 105
set kinds {P 64 M 25 L 8}
set slots [expr {64 + 25 + 8}]
set placed [dict create P 0 M 0 L 0]
set half {}
set m_count 0
for {set i 0} {$i < $slots} {incr i} {
    set best ""
    set best_lead -1e9
    foreach {kind total} $kinds {
        set lead [expr {double($i + 1) * $total / $slots - [dict get $placed $kind]}]
        if {$lead > $best_lead + 1e-9} {
            set best $kind
            set best_lead $lead
        }
    }
    dict incr placed $best
    switch $best {
        P {lappend half P}
        M {lappend half [expr {$m_count % 2 == 0 ? "Ma" : "Mb"}]; incr m_count}
        L {lappend half L1 L2}
    }
}
if {[llength $half] != $half_columns} {
    error "left half has [llength $half] columns, expected $half_columns"
}
set columns $half
foreach kind [lreverse $half] {
    switch $kind {
        Ma {lappend columns Mb}
        Mb {lappend columns Ma}
        L1 {lappend columns L2}
        L2 {lappend columns L1}
        default {lappend columns $kind}
    }
}
set column_count [llength $columns]

# Row centres, the dummy rows -1 and 2 outside the channels
set row_pitch_inner [expr {2 * $head_span + $middle_gap}]
set row_pitch_outer [expr {2 * $head_span + $channel_gap}]
set row_y [dict create 0 0.0 1 $row_pitch_inner -1 [expr {-$row_pitch_outer}] 2 [expr {$row_pitch_inner + $row_pitch_outer}]]

proc column_x {c} {
    global column_pitch
    return [expr {$c * $column_pitch}]
}

# Check the counts and centroids
set centre_x [expr {([column_x -1] + [column_x $column_count]) / 2.0}]
set centre_y [expr {([dict get $row_y -1] + [dict get $row_y 2]) / 2.0}]
set expected {RM 100 RL 64 RP 256}
foreach {string count} $expected {
    set n 0
    set sum_x 0.0
    set sum_y 0.0
    foreach r {0 1} {
        for {set c 0} {$c < $column_count} {incr c} {
            set owner [switch -glob [lindex $columns $c] {M* {list RM} L* {list RL} P {list RP}}]
            if {$owner ne $string} continue
            incr n
            set sum_x [expr {$sum_x + [column_x $c]}]
            set sum_y [expr {$sum_y + [dict get $row_y $r]}]
        }
    }
    if {$n != $count} {
        error "$string has $n units, expected $count"
    }
    set offset_x [expr {$sum_x / $n - $centre_x}]
    set offset_y [expr {$sum_y / $n - $centre_y}]
    if {abs($offset_x) > $column_pitch || abs($offset_y) > $row_pitch_inner} {
        error [format "%s centroid lies %.3f, %.3f um from the centre" $string $offset_x $offset_y]
    }
    puts [format "%s: %d units, centroid %.3f, %.3f um from the centre" $string $n $offset_x $offset_y]
}
foreach kind {Ma Mb} {
    set n [llength [lsearch -all $columns $kind]]
    if {$n != 25} {
        error "RM string $kind has [expr {2 * $n}] units, expected 50"
    }
}

proc um {value} {
    return [magic::u2i $value]
}

proc rect {x0 y0 x1 y1 layer} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Start the top cell
load refarray -silent
select top cell
erase *
units internal
box values 0 0 0 0

# Generate the unit once and place every copy from it
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 unit w $unit_w l $unit_l guard 0 nx 1
set unit_cell [instance list celldef unit]
select cell unit
delete

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

set units 0
set dummies 0
foreach r {-1 0 1 2} {
    set y [dict get $row_y $r]
    for {set c -1} {$c <= $column_count} {incr c} {
        set active [expr {$r >= 0 && $r <= 1 && $c >= 0 && $c < $column_count}]
        if {$active} {
            place $unit_cell R_${r}_$c [column_x $c] $y
            incr units
        } else {
            place $unit_cell D_${r}_[expr {$c + 1}] [column_x $c] $y
            incr dummies
        }
    }
}
if {$units != 420} {
    error "placed $units active units, expected 420"
}
puts "placed $units units and $dummies dummies"

# Join the two units of every column across the middle gap
set y0 [dict get $row_y 0]
set y1 [dict get $row_y 1]
for {set c -1} {$c <= $column_count} {incr c} {
    set x [column_x $c]
    rect [expr {$x - 0.15}] [expr {$y0 + $head_metal_in}] [expr {$x + 0.15}] [expr {$y1 - $head_metal_in}] m1
}

# Track heights
proc track_y {channel net} {
    global upper_tracks lower_tracks row_y head_span track_first track_pitch
    if {$channel eq "upper"} {
        set i [lsearch -exact $upper_tracks $net]
        return [expr {[dict get $row_y 1] + $head_span + $track_first + $i * $track_pitch}]
    }
    set i [lsearch -exact $lower_tracks $net]
    return [expr {[dict get $row_y 0] - $head_span - $track_first - $i * $track_pitch}]
}

# Drop a stub from a column's outer head onto a track
proc stub {channel c net} {
    global row_y head_metal_in via_half
    set x [column_x $c]
    set ty [track_y $channel $net]
    if {$channel eq "upper"} {
        set y0 [expr {[dict get $row_y 1] + $head_metal_in}]
        set y1 [expr {$ty + $via_half + 0.07}]
    } else {
        set y0 [expr {$ty - $via_half - 0.07}]
        set y1 [expr {[dict get $row_y 0] - $head_metal_in}]
    }
    rect [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 m1
    rect [expr {$x - $via_half}] [expr {$ty - $via_half}] [expr {$x + $via_half}] [expr {$ty + $via_half}] via1
    return $x
}

proc segment {channel net xa xb} {
    global via_half
    set ty [track_y $channel $net]
    rect [expr {min($xa, $xb) - 0.25}] [expr {$ty - $via_half}] [expr {max($xa, $xb) + 0.25}] [expr {$ty + $via_half}] m2
}

# Wire the strings
# A column entered at its upper head leaves at its lower one and the other way round, so
# a string's links alternate between the two channels. Ends collects each port's stubs.
set ends [dict create]
proc chain {kinds} {
    global columns
    set list {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {[lindex $columns $c] in $kinds} {
            lappend list $c
        }
    }
    return $list
}

proc wire_string {net order start_channel first last} {
    global ends
    set channel $start_channel
    set other [expr {$channel eq "upper" ? "lower" : "upper"}]
    dict lappend ends $first [list $channel [lindex $order 0]]
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set a [lindex $order $k]
        set b [lindex $order [expr {$k + 1}]]
        set xa [stub $other $a $net]
        set xb [stub $other $b $net]
        segment $other $net $xa $xb
        lassign [list $other $channel] channel other
    }
    dict lappend ends $last [list $other [lindex $order end]]
}

# RP runs from SENSE in at the upper channel to RPB, RM's strings from RMT in at the lower
# channel to SENSE, and each RL string from RLT over its pair of columns to SENSE.
set rp_order [chain P]
wire_string RP $rp_order upper SENSE RPB
foreach kind {Ma Mb} {
    wire_string R$kind [chain $kind] lower RMT SENSE
}
set rl_count 0
for {set c 0} {$c < $column_count} {incr c} {
    if {[lindex $columns $c] ne "L1"} continue
    set partner [expr {[lindex $columns [expr {$c + 1}]] eq "L2" ? $c + 1 : $c - 1}]
    if {[lindex $columns $partner] ne "L2"} {
        error "RL column $c has no partner"
    }
    wire_string RL [list $c $partner] upper RLT SENSE
    incr rl_count
}
if {$rl_count != 16} {
    error "RL has $rl_count strings, expected 16"
}
if {[llength $rp_order] * 2 != 256} {
    error "RP chains [expr {[llength $rp_order] * 2}] units, expected 256"
}

# Ring geometry
set left [expr {[column_x -1] - $unit_w / 2 - $ring_gap - $ring_width}]
set right [expr {[column_x $column_count] + $unit_w / 2 + $ring_gap + $ring_width}]
set bottom [expr {[dict get $row_y -1] - $head_span - $ring_gap - $ring_width}]
set top [expr {[dict get $row_y 2] + $head_span + $ring_gap + $ring_width}]

# Port tracks run out through the right side of the ring
set port_x [expr {$right + 1.5}]
dict for {net places} $ends {
    set xs {}
    foreach place $places {
        lassign $place channel c
        lappend xs [stub $channel $c $net]
    }
    set channel [lindex $places 0 0]
    foreach place $places {
        if {[lindex $place 0] ne $channel} {
            error "$net ends in both channels"
        }
    }
    set ty [track_y $channel $net]
    rect [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - $via_half}] $port_x [expr {$ty + $via_half}] m2
    box values [um [expr {$port_x - 0.5}]] [um [expr {$ty - $via_half}]] [um $port_x] [um [expr {$ty + $via_half}]]
    label $net e m2
    puts "$net: [llength $places] ends"
}

# Substrate ring on VSS
proc ring {left bottom right top width} {
    set sides [list \
        [list $left $bottom [expr {$left + $width}] $top] \
        [list [expr {$right - $width}] $bottom $right $top] \
        [list $left $bottom $right [expr {$bottom + $width}]] \
        [list $left [expr {$top - $width}] $right $top]]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect $x0 $y0 $x1 $y1 psubdiff
        rect $x0 $y0 $x1 $y1 li
        rect $x0 $y0 $x1 $y1 m1
    }
    set inset [expr {($width - 0.17) / 2}]
    foreach side $sides {
        lassign $side x0 y0 x1 y1
        rect [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] psc
        rect [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}] mcon
    }
}
ring $left $bottom $right $top $ring_width

# Tie the dummies to the ring
# The dummy rows get a bar along each row of heads, and the dummy columns a strap from
# each head out to the ring's side.
foreach r {-1 2} {
    set y [dict get $row_y $r]
    foreach sign {-1 1} {
        set ya [expr {$y + $sign * $head_metal_in}]
        set yb [expr {$y + $sign * $head_metal_out}]
        rect $left [expr {min($ya, $yb)}] $right [expr {max($ya, $yb)}] m1
    }
}
foreach r {0 1} {
    set y [dict get $row_y $r]
    foreach sign {-1 1} {
        set ya [expr {$y + $sign * $head_metal_in}]
        set yb [expr {$y + $sign * $head_metal_out}]
        rect $left [expr {min($ya, $yb)}] [expr {[column_x -1] + 0.295}] [expr {max($ya, $yb)}] m1
        rect [expr {[column_x $column_count] - 0.295}] [expr {min($ya, $yb)}] $right [expr {max($ya, $yb)}] m1
    }
}
box values [um $left] [um [expr {$top - $ring_width}]] [um $right] [um $top]
label VSS c m1

# Write the GDS
select top cell
lassign [box values] ax0 ay0 ax1 ay1
puts [format "array %.2f by %.2f um" [magic::i2u [expr {$ax1 - $ax0}]] [magic::i2u [expr {$ay1 - $ay0}]]]
file mkdir build/layout
gds write build/layout/refarray.gds
puts "wrote build/layout/refarray.gds"
quit -noprompt
