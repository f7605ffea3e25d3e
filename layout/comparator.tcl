# Comparator

# Pair sizes
set nmos_finger_w 8.75
set nmos_fingers 8
set pmos_finger_w 20
set pmos_fingers 16
set pair_l 8
set switch_finger_w 16

# Router pitches
set track_pitch 1.0
set bus_pitch 1.0
set bus_half 0.2
set via_half 0.13
set stub_half 0.13
set device_gap 0.5
set tap_gap 0.6
set tap_height 0.6
set channel_margin 0.7
set well_gap 2.0

# Nets that keep a label in the flat extraction
set ports {INP VDAC VCM SELV CLK OUT IBIAS VDD VSS}
set probed {la lb q qb pa pb}

proc um {value} {
    return [magic::u2i $value]
}

proc rect {x0 y0 x1 y1 layer} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Device records
# A transistor is {mos name model w l left right gate}, where left and right are the nets of its
# two diffusions, and mos takes them in the order left, gate, right. A resistor unit is
# {res name model w l bottom top}. Every row lists its devices from left to right.
proc mos {name model w l left gate right} {
    return [list mos $name $model $w $l $left $right $gate]
}
proc res {name model w l bottom top} {
    return [list res $name $model $w $l $bottom $top]
}

# Pattern of a pair row, dummies at both ends
# Row 0 reads A B B A ..., row 1 B A A B ..., so each side sits on the centre in both axes.
proc pair_pattern {fingers row} {
    set out {}
    for {set i 0} {$i < $fingers} {incr i} {
        set a [expr {(($i + 1) / 2) % 2 == 0}]
        if {$row == 1} {set a [expr {!$a}]}
        lappend out [expr {$a ? "A" : "B"}]
    }
    return $out
}

proc pair_row {pattern prefix model w l a_nets b_nets dummy_net {centre {}}} {
    set devices [list [mos ${prefix}_dl $model $w $l $dummy_net $dummy_net $dummy_net]]
    set counts {A 0 B 0}
    set middle [expr {[llength $pattern] / 2}]
    foreach side $pattern {
        if {[dict get $counts A] + [dict get $counts B] == $middle && $centre ne ""} {
            lappend devices $centre
        }
        dict incr counts $side
        set nets [expr {$side eq "A" ? $a_nets : $b_nets}]
        lassign $nets drain gate source
        set index [dict get $counts $side]
        # Alternate the drain side, so that each side has both orientations
        if {$index % 2} {
            lappend devices [mos ${prefix}$side$index $model $w $l $source $gate $drain]
        } else {
            lappend devices [mos ${prefix}$side$index $model $w $l $drain $gate $source]
        }
    }
    lappend devices [mos ${prefix}_dr $model $w $l $dummy_net $dummy_net $dummy_net]
    return $devices
}

# Pattern of an interdigitated resistor string pair
proc string_pattern {units} {
    set out {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        lappend out [expr {(($i + 1) / 2) % 2 == 0 ? "A" : "B"}]
    }
    return $out
}

# Series units of each string, in pattern order
# Unit k of a string runs from node k to node k + 1 and turns at alternate ends.
proc string_units {pattern model w l prefix a_nodes b_nodes} {
    set devices {}
    set next {A 0 B 0}
    foreach side $pattern {
        set k [dict get $next $side]
        dict incr next $side
        set nodes [expr {$side eq "A" ? $a_nodes : $b_nodes}]
        set from [lindex $nodes $k]
        set to [lindex $nodes [expr {$k + 1}]]
        if {$k % 2} {
            lappend devices [res ${prefix}$side$k $model $w $l $to $from]
        } else {
            lappend devices [res ${prefix}$side$k $model $w $l $from $to]
        }
    }
    return $devices
}

proc string_nodes {first last inner units} {
    set nodes [list $first]
    for {set k 1} {$k < $units} {incr k} {
        lappend nodes ${inner}_$k
    }
    lappend nodes $last
    return $nodes
}

# Check the counts and centroids of a pattern
proc check_centroid {label patterns} {
    foreach side {A B} {
        set n 0
        set sum_x 0
        set sum_y 0
        set y 0
        foreach pattern $patterns {
            set x 0
            set width [llength $pattern]
            foreach entry $pattern {
                if {$entry eq $side} {
                    incr n
                    incr sum_x [expr {2 * $x - ($width - 1)}]
                    incr sum_y [expr {2 * $y - ([llength $patterns] - 1)}]
                }
                incr x
            }
            incr y
        }
        if {$sum_x != 0 || $sum_y != 0} {
            error "$label side $side is not centred"
        }
        lappend counts $n
    }
    puts "$label: [join $counts " and "] units, both sides centred"
    return [lindex $counts 0]
}

# Input pairs
set nmos_rows [list [pair_pattern $nmos_fingers 0] [pair_pattern $nmos_fingers 1]]
set pmos_rows [list [pair_pattern $pmos_fingers 0] [pair_pattern $pmos_fingers 1]]
if {[check_centroid "NMOS pair" $nmos_rows] != $nmos_fingers} {
    error "NMOS pair has the wrong finger count"
}
if {[check_centroid "PMOS pair" $pmos_rows] != $pmos_fingers} {
    error "PMOS pair has the wrong finger count"
}
if {abs($nmos_finger_w * $nmos_fingers - 70) > 1e-6} {
    error "NMOS pair is not 70 um a side"
}
if {abs($pmos_finger_w * $pmos_fingers - 320) > 1e-6} {
    error "PMOS pair is not 320 um a side"
}

# Resistor strings, eight units each
set units 8
set fold_pattern [string_pattern $units]
check_centroid "fold resistors" [list $fold_pattern]
set fold_l 142.24
set load_l 192.42
set load2_l 73.87
set fold_a [string_nodes fa VSS folda $units]
set fold_b [string_nodes fb VSS foldb $units]
set load_a [string_nodes VDD oa loada $units]
set load_b [string_nodes VDD ob loadb $units]
set load2_a [string_nodes VDD pa load2a $units]
set load2_b [string_nodes VDD pb load2b $units]
set cares [string_nodes fref VSS cares $units]

# The cascode reference string takes four units at each end of the fold pair's row.
set res_2p85 sky130_fd_pr__res_high_po_2p85
set res_0p69 sky130_fd_pr__res_high_po_0p69
set cares_left {}
set cares_right {}
for {set k 0} {$k < $units} {incr k} {
    set from [lindex $cares $k]
    set to [lindex $cares [expr {$k + 1}]]
    set unit [expr {$k % 2 ? [res xcaresC$k $res_2p85 2.85 $fold_l $to $from] : [res xcaresC$k $res_2p85 2.85 $fold_l $from $to]}]
    if {$k < $units / 2} {
        lappend cares_left $unit
    } else {
        set cares_right [linsert $cares_right 0 $unit]
    }
}
set fold_row [concat $cares_left [string_units $fold_pattern $res_2p85 2.85 $fold_l xfold $fold_a $fold_b] $cares_right]

# The second-stage loads take half their pattern at each side of the first-stage loads.
set load_row [concat \
    [string_units [lrange $fold_pattern 0 7] $res_0p69 0.69 $load2_l xload2 $load2_a $load2_b] \
    [string_units $fold_pattern $res_2p85 2.85 $load_l xload $load_a $load_b] \
    [string_units [lrange $fold_pattern 8 15] $res_0p69 0.69 $load2_l xload2h [lrange $load2_a 4 end] [lrange $load2_b 4 end]]]

# Rows from the bottom up
# A row is {well devices ?axis?}: well is "" for the substrate, else the net of its n-well. A row
# with axis devices is centred on them instead of on its own width.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set rows {}
lappend rows [list "" [list \
    [mos xdecn $nfet 10 10 VSS IBIAS VSS] \
    [mos xbias $nfet 16 4 VSS IBIAS IBIAS] \
    [mos xtailn $nfet 16 4 VSS IBIAS tn] \
    [mos xcadiode $nfet 20 8 fref vbn vbn] \
    [mos xtail2 $nfet 16 4 t2 IBIAS VSS] \
    [mos xbpsink $nfet 8 4 vbp IBIAS VSS]]]
lappend rows [list "" $load_row]
set row 0
foreach pattern $nmos_rows {
    lappend rows [list "" [pair_row $pattern xinn$row $nlvt $nmos_finger_w $pair_l {oa INP tn} {ob inm tn} VSS]]
    incr row
}
lappend rows [list "" [list \
    [mos xcapa $nfet 10 2 VSS pa VSS] \
    [mos xin2a1 $nfet 20 8 pa oa t2] \
    [mos xin2a2 $nfet 20 8 t2 oa pa] \
    [mos xcasa1 $nfet 20 16 fa vbn oa] \
    [mos xcasa2 $nfet 20 16 oa vbn fa] \
    [mos xcasb2 $nfet 20 16 fb vbn ob] \
    [mos xcasb1 $nfet 20 16 ob vbn fb] \
    [mos xin2b2 $nfet 20 8 pb ob t2] \
    [mos xin2b1 $nfet 20 8 t2 ob pb] \
    [mos xcapb $nfet 10 2 VSS pb VSS]]]

# The fold resistors sit between their cascodes and the PMOS pair.
lappend rows [list "" $fold_row]

# The tail current switch takes the centre of each PMOS row, on the well's axis.
set row 0
foreach pattern $pmos_rows {
    set switch [mos xcsw$row $plvt $switch_finger_w $pair_l VSS VCM tp]
    lappend rows [list tp [pair_row $pattern xinp$row $plvt $pmos_finger_w $pair_l {fa INP tp} {fb inm tp} tp $switch]]
    incr row
}
lappend rows [list VDD [list \
    [mos xdecp $pfet 10 10 VDD vbp VDD] \
    [mos xbpdiode $pfet 8 4 VDD vbp vbp] \
    [mos xtailp $pfet 16 4 VDD vbp tp] \
    [mos xcasrc $pfet 12 4 vbn vbp VDD]]]

# StrongARM, its inverters and the set-reset latch, mirrored about x = 0
# The clock, select and reference switches sit at the outer ends.
lappend rows [list "" [list \
    [mos xselinvn $nfet 0.5 0.15 selb SELV VSS] \
    [mos xclkinvn $nfet 0.42 0.5 clkb CLK VSS] \
    [mos xtgdn $nlvt 1 0.15 VDAC selb inm] \
    [mos xtgcn $nlvt 0.5 1 VCM SELV inm] \
    [mos xobn $nfet 0.5 0.15 VSS qb OUT] \
    [mos xqna $nfet 0.42 0.5 q ib VSS] \
    [mos xqnb $nfet 0.42 0.5 VSS qb q] \
    [mos xian $nfet 0.42 0.5 ia la VSS] \
    [mos xlna $nfet 1 0.5 la lb xa] \
    [mos xla $nfet 4 2 xa pa tl] \
    [mos xlt $nfet 0.5 8 tl clkb VSS] \
    [mos xlb $nfet 4 2 tl pb xb] \
    [mos xlnb $nfet 1 0.5 xb la lb] \
    [mos xibn $nfet 0.42 0.5 VSS lb ib] \
    [mos xbnb $nfet 0.42 0.5 qb q VSS] \
    [mos xbna $nfet 0.42 0.5 VSS ia qb]] xlt]
lappend rows [list VDD [list \
    [mos xselinvp $pfet 1 0.15 selb SELV VDD] \
    [mos xclkinvp $pfet 0.42 0.5 clkb CLK VDD] \
    [mos xtgdp $plvt 1 0.35 VDAC SELV inm] \
    [mos xtgcp $plvt 0.5 1 VCM selb inm] \
    [mos xobp $pfet 1 0.15 VDD qb OUT] \
    [mos xqpa $pfet 0.84 0.5 VDD ib qp] \
    [mos xqpb $pfet 0.84 0.5 qp qb q] \
    [mos xiap $pfet 0.42 0.5 ia la VDD] \
    [mos xrxa $pfet 1 0.15 xa clkb VDD] \
    [mos xrla $pfet 0.42 0.15 la clkb VDD] \
    [mos xlpa $pfet 1 0.5 VDD lb la] \
    [mos xlpb $pfet 1 0.5 lb la VDD] \
    [mos xrlb $pfet 0.42 0.15 VDD clkb lb] \
    [mos xrxb $pfet 1 0.15 VDD clkb xb] \
    [mos xibp $pfet 0.42 0.5 VDD lb ib] \
    [mos xbpb $pfet 0.84 0.5 bp q qb] \
    [mos xbpa $pfet 0.84 0.5 bp ia VDD]] {xlpa xlpb}]

# Start the top cell
load comparator -silent
select top cell
erase *
units internal
box values 0 0 0 0

# Generate each distinct device once
# Gates are contacted at the top only, so the diffusions leave downwards and the gates upwards.
set cells [dict create]
proc device_cell {kind model w l} {
    global cells
    set key "$model $w $l"
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name G[dict size $cells]
    if {$kind eq "mos"} {
        magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell sky130::$model $name l $l guard 0
    }
    set cell [instance list celldef $name]
    select cell $name
    delete
    dict set cells $key $cell
    return $cell
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

# Geometry of a device, relative to the bottom of its row
# A transistor's diffusion starts at the row's base, and its gate contact sits 0.16 to 0.39 um
# above the diffusion. A resistor's lower contact starts at the base.
proc half_width {record} {
    lassign $record kind name model w l
    if {$kind eq "mos"} {
        return [expr {$l / 2.0 + 0.45}]
    }
    return [expr {$w / 2.0 + 0.24}]
}
proc height {record} {
    lassign $record kind name model w l
    if {$kind eq "mos"} {
        return [expr {$w + 0.4}]
    }
    return [expr {$l + 4.1}]
}

# Lay out the rows in x
# Each entry of terminals is {net x edge direction}, edge relative to the row's base.
set row_data {}
set max_x 0
foreach entry $rows {
    lassign $entry well devices axis
    set total 0
    foreach record $devices {
        set total [expr {$total + 2 * [half_width $record]}]
    }
    set total [expr {$total + $device_gap * ([llength $devices] - 1)}]
    set x [expr {-$total / 2}]
    set placed {}
    set terminals {}
    set top 0
    foreach record $devices {
        set hw [half_width $record]
        set cx [expr {$x + $hw}]
        set x [expr {$x + 2 * $hw + $device_gap}]
        lassign $record kind name model w l a b c
        set top [expr {max($top, [height $record])}]
        if {$kind eq "mos"} {
            set sd [expr {$l / 2.0 + 0.145}]
            lappend terminals [list $a [expr {$cx - $sd}] 0 down]
            lappend terminals [list $b [expr {$cx + $sd}] 0 down]
            lappend terminals [list $c $cx [expr {$w + 0.39}] up]
        } else {
            lappend terminals [list $a $cx 0 down]
            lappend terminals [list $b $cx [expr {$l + 4.1}] up]
        }
        lappend placed [list $record $cx]
    }
    set left [expr {-$total / 2}]
    set right [expr {$total / 2}]

    # Shift a row onto its axis devices
    if {$axis ne ""} {
        set sum 0
        foreach item $placed {
            if {[lindex $item 0 1] in $axis} {
                set sum [expr {$sum + [lindex $item 1]}]
            }
        }
        set shift [expr {-$sum / [llength $axis]}]
        set moved {}
        foreach item $placed {
            lappend moved [list [lindex $item 0] [expr {[lindex $item 1] + $shift}]]
        }
        set placed $moved
        set moved {}
        foreach terminal $terminals {
            lset terminal 1 [expr {[lindex $terminal 1] + $shift}]
            lappend moved $terminal
        }
        set terminals $moved
        set left [expr {$left + $shift}]
        set right [expr {$right + $shift}]
    }
    set max_x [expr {max($max_x, $right)}]
    set has_tap [expr {[lindex $devices 0 0] eq "mos"}]
    if {$has_tap} {
        set tap_net [expr {$well eq "" ? "VSS" : $well}]
        lappend terminals [list $tap_net [expr {$left - 1.2}] [expr {-$tap_gap - 0.15}] down]
        lappend terminals [list $tap_net [expr {$left - 1.2}] [expr {$top + $tap_gap + 0.3}] up]
        set top [expr {$top + $tap_gap + $tap_height}]
    }
    lappend row_data [dict create well $well placed $placed terminals $terminals top $top left $left right $right tap $has_tap]
}

# Nets that get a bus on metal 3: those in more than one channel, and every labelled net
set channel_nets [dict create]
set index 0
foreach data $row_data {
    foreach terminal [dict get $data terminals] {
        lassign $terminal net x edge direction
        dict lappend channel_nets $net $index,$direction
    }
    incr index
}
set buses {}
dict for {net channels} $channel_nets {
    if {[llength [lsort -unique $channels]] > 1 || $net in $ports || $net in $probed} {
        lappend buses $net
    }
}
foreach net [concat $ports $probed] {
    if {$net ni $buses} {
        error "net $net has no device"
    }
}
# Nets within two neighbouring rows get a short strap among their own stubs instead of a bus
set net_rows [dict create]
set net_xs [dict create]
set index 0
foreach data $row_data {
    foreach terminal [dict get $data terminals] {
        lassign $terminal net x
        dict lappend net_rows $net $index
        dict lappend net_xs $net $x
    }
    incr index
}
set local {}
foreach net $buses {
    set rows_of [dict get $net_rows $net]
    if {$net ni $ports && [tcl::mathfunc::max {*}$rows_of] - [tcl::mathfunc::min {*}$rows_of] <= 1} {
        lappend local $net
    }
}

# Strap positions, a pair's two sides mirrored about x = 0
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
proc strap_free {x} {
    global bus_x
    dict for {net used} $bus_x {
        if {abs($used - $x) < 1.0} {
            return 0
        }
    }
    return 1
}
set bus_x [dict create]
set left_buses {INP fa oa pa q xa la ia}
set right_buses {inm fb ob pb qb xb lb ib}
foreach a $left_buses b $right_buses {
    if {$a ni $local} continue
    set x [expr {round(2 * [mean [dict get $net_xs $a]]) / 2.0}]
    while {![strap_free $x] || ![strap_free [expr {-$x}]] || abs($x) < 0.5} {
        set x [expr {$x - 0.5}]
    }
    dict set bus_x $a $x
    dict set bus_x $b [expr {-$x}]
}
# The latch's clock takes the axis, so that its edges reach both halves alike.
if {"clkb" in $local} {
    dict set bus_x clkb 0.0
}
foreach net $local {
    if {[dict exists $bus_x $net]} continue
    set x [expr {round(2 * [mean [dict get $net_xs $net]]) / 2.0}]
    for {set step 0} {![strap_free $x]} {incr step} {
        set x [expr {$x + ($step % 2 ? 1 : -1) * 0.5 * $step}]
    }
    dict set bus_x $net $x
}

# Buses of the two sides of the signal path mirrored about x = 0, the rest on the right
set i 0
foreach a $left_buses b $right_buses {
    if {$a in $local} continue
    dict set bus_x $a [expr {-$max_x - 4.0 - $i * $bus_pitch}]
    dict set bus_x $b [expr {$max_x + 4.0 + $i * $bus_pitch}]
    incr i
}
foreach net [lsort $buses] {
    if {$net ni $left_buses && $net ni $right_buses && $net ni $local} {
        dict set bus_x $net [expr {$max_x + 4.0 + $i * $bus_pitch}]
        incr i
    }
}
puts "[llength $local] nets strapped locally, [expr {[llength $buses] - [llength $local]}] on buses"

# Assign tracks in each channel
# The two sides of a pair share a track, so that their wires see mirrored neighbours. Nets whose
# spans do not overlap share a track too.
proc assign_tracks {stubs} {
    global bus_x left_buses right_buses
    set spans [dict create]
    dict for {net xs} $stubs {
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set lo [expr {min($lo, $bx - 0.4)}]
            set hi [expr {max($hi, $bx + 0.4)}]
        }
        dict set spans $net [list $lo $hi]
    }

    # Pairs first, then the other nets from the left
    set items {}
    set paired {}
    foreach a $left_buses b $right_buses {
        set item {}
        foreach net [list $a $b] {
            if {[dict exists $spans $net]} {
                lappend item $net
                lappend paired $net
            }
        }
        if {[llength $item] == 2} {
            lassign [dict get $spans $a] a0 a1
            lassign [dict get $spans $b] b0 b1
            if {$a0 < $b1 + 0.4 && $b0 < $a1 + 0.4} {
                lappend items [list $a] [list $b]
                continue
            }
        }
        if {[llength $item]} {
            lappend items $item
        }
    }
    set rest {}
    dict for {net span} $spans {
        if {$net ni $paired} {
            lappend rest [list $net [lindex $span 0]]
        }
    }
    foreach entry [lsort -real -index 1 $rest] {
        lappend items [list [lindex $entry 0]]
    }

    # First track where every span of the item fits
    set slots {}
    set tracks [dict create]
    foreach item $items {
        set intervals {}
        foreach net $item {
            lappend intervals [dict get $spans $net]
        }
        set slot 0
        while {$slot < [llength $slots]} {
            set free 1
            foreach used [lindex $slots $slot] {
                foreach interval $intervals {
                    if {[lindex $interval 0] < [lindex $used 1] + 0.4 && [lindex $used 0] < [lindex $interval 1] + 0.4} {
                        set free 0
                    }
                }
            }
            if {$free} break
            incr slot
        }
        if {$slot == [llength $slots]} {
            lappend slots {}
        }
        lset slots $slot [concat [lindex $slots $slot] $intervals]
        foreach net $item {
            dict set tracks $net $slot
        }
    }
    return [list [llength $slots] $tracks]
}

# Stack the rows in y
set y 0
set previous_well none
set index 0
set stacked {}
foreach data $row_data {
    set down [dict create]
    set up [dict create]
    foreach terminal [dict get $data terminals] {
        lassign $terminal net x edge direction
        if {$direction eq "down"} {
            dict lappend down $net $x
        } else {
            dict lappend up $net $x
        }
    }
    lassign [assign_tracks $down] down_count down_tracks
    lassign [assign_tracks $up] up_count up_tracks
    set well [dict get $data well]
    if {$well ne $previous_well && $index > 0} {
        set y [expr {$y + $well_gap}]
    }
    set previous_well $well
    set bottom $y
    set tap_space [expr {[dict get $data tap] ? $tap_gap + $tap_height : 0}]
    set base [expr {$y + $channel_margin + $down_count * $track_pitch + $tap_space + 0.3}]
    set top [expr {$base + [dict get $data top]}]
    set y [expr {$top + $channel_margin + $up_count * $track_pitch + 0.3}]
    dict set data bottom $bottom
    dict set data base $base
    dict set data ceiling $y
    dict set data down_tracks $down_tracks
    dict set data up_tracks $up_tracks
    dict set data down_count $down_count
    lappend stacked $data
    incr index
}

# Place the devices
set placed_count 0
foreach data $stacked {
    set base [dict get $data base]
    foreach item [dict get $data placed] {
        lassign $item record cx
        lassign $record kind name model w l
        set cell [device_cell $kind $model $w $l]
        if {$kind eq "mos"} {
            set offset [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
            place $cell $name $cx [expr {$base + $w / 2.0 + $offset}]
        } else {
            place $cell $name $cx [expr {$base + $l / 2.0 + 2.05}]
        }
        incr placed_count
    }
}
puts "placed $placed_count devices"

# Draw the taps and wells
foreach data $stacked {
    set well [dict get $data well]
    set left [dict get $data left]
    set right [dict get $data right]
    set base [dict get $data base]
    if {![dict get $data tap]} continue

    # Tap strips below and above the devices, each with its own stub at the left end
    set top_tap [expr {$base + [dict get $data top] - $tap_height}]
    foreach t0 [list [expr {$base - $tap_gap - $tap_height}] $top_tap] {
        set t1 [expr {$t0 + $tap_height}]
        set x0 [expr {$left - 1.5}]
        set diff [expr {$well eq "" ? "psubdiff" : "nsubdiff"}]
        set contact [expr {$well eq "" ? "psc" : "nsc"}]
        rect $x0 $t0 [expr {$right + 0.5}] $t1 $diff
        rect $x0 $t0 [expr {$right + 0.5}] $t1 li
        for {set cx [expr {$x0 + 0.3}]} {$cx < $right} {set cx [expr {$cx + 2.0}]} {
            rect $cx [expr {$t0 + 0.215}] [expr {$cx + 0.17}] [expr {$t1 - 0.215}] $contact
        }
        set sx [expr {$left - 1.2}]
        rect [expr {$sx - 0.085}] [expr {$t0 + 0.215}] [expr {$sx + 0.085}] [expr {$t1 - 0.215}] mcon
    }
}
# Wells cover the devices and taps of consecutive rows that share a net, not the outer channels
set wells {}
set previous ""
foreach data $stacked {
    set well [dict get $data well]
    if {$well eq ""} {
        set previous ""
        continue
    }
    set base [dict get $data base]
    set box [list [expr {[dict get $data left] - 2.5}] [expr {$base - $tap_gap - $tap_height - 0.5}] \
        [expr {[dict get $data right] + 1.5}] [expr {$base + [dict get $data top] + 0.5}]]
    if {$well eq $previous} {
        lassign [lindex $wells end] net x0 y0 x1 y1
        set box [list [expr {min($x0, [lindex $box 0])}] $y0 [expr {max($x1, [lindex $box 2])}] [lindex $box 3]]
        lset wells end [concat $net $box]
    } else {
        lappend wells [concat $well $box]
    }
    set previous $well
}
set well_area 0
foreach entry $wells {
    lassign $entry net x0 y0 x1 y1
    rect $x0 $y0 $x1 $y1 nwell
    if {$net eq "tp"} {
        set well_area [expr {$well_area + ($x1 - $x0) * ($y1 - $y0)}]
    }
}
puts [format "tp well %.0f um2" $well_area]

# Draw the stubs, tracks and bus taps
set bus_span [dict create]
foreach data $stacked {
    set base [dict get $data base]
    set bottom [dict get $data bottom]
    set ceiling [dict get $data ceiling]
    set spans [dict create]
    foreach terminal [dict get $data terminals] {
        lassign $terminal net x edge direction
        if {$direction eq "down"} {
            set slot [dict get [dict get $data down_tracks] $net]
            set ty [expr {$bottom + $channel_margin + $slot * $track_pitch}]
        } else {
            set slot [dict get [dict get $data up_tracks] $net]
            set ty [expr {$ceiling - $channel_margin - $slot * $track_pitch}]
        }
        set ey [expr {$base + $edge}]
        if {$direction eq "down"} {
            set lo [expr {$ty - $via_half - 0.07}]
            set hi [expr {$ey + 0.3}]
        } else {
            set lo [expr {$ey - 0.15}]
            set hi [expr {$ty + $via_half + 0.07}]
        }
        rect [expr {$x - $stub_half}] $lo [expr {$x + $stub_half}] $hi m1
        rect [expr {$x - $via_half}] [expr {$ty - $via_half}] [expr {$x + $via_half}] [expr {$ty + $via_half}] via1
        dict lappend spans $net,$ty $x
    }
    dict for {key xs} $spans {
        lassign [split $key ,] net ty
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $bus_x $net]} {
            set bx [dict get $bus_x $net]
            set x0 [expr {min($x0, $bx - $bus_half)}]
            set x1 [expr {max($x1, $bx + $bus_half)}]
            rect [expr {$bx - 0.3}] [expr {$ty - 0.19}] [expr {$bx + 0.3}] [expr {$ty + 0.19}] m2
            rect [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}] via2
            dict lappend bus_span $net $ty
        }
        rect $x0 [expr {$ty - $via_half}] $x1 [expr {$ty + $via_half}] m2
    }
}

# Draw the buses on metal 3 and label them
dict for {net ys} $bus_span {
    set bx [dict get $bus_x $net]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect [expr {$bx - $bus_half}] $lo [expr {$bx + $bus_half}] $hi m3
    box values [um [expr {$bx - $bus_half}]] [um [expr {$hi - 0.4}]] [um [expr {$bx + $bus_half}]] [um $hi]
    label $net c m3
}

# Write the GDS
select top cell
lassign [box values] ax0 ay0 ax1 ay1
puts [format "comparator %.2f by %.2f um" [magic::i2u [expr {$ax1 - $ax0}]] [magic::i2u [expr {$ay1 - $ay0}]]]
file mkdir build/layout
gds write build/layout/comparator.gds
puts "wrote build/layout/comparator.gds"
quit -noprompt
