drc off
snap internal
load trim_dac

proc rect {layer x1 y1 x2 y2} {
    box values {*}[format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc pin {name layer x1 y1 x2 y2} {
    box values {*}[format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
}

# unit grid
set pitch_x 1.8
set pitch_y 12.3
set columns 47
set rows 10
set centre_column 23
set array_right [expr {$columns * $pitch_x}]
set array_top [expr {$rows * $pitch_y}]

# row tracks on metal2
# The ramp node iout and the bit nodes c0 to c7 carry their wiring into the ramp, so they
# take the lowest tracks, largest bit first, to keep their strips short, iout has an empty
# slot above it, and every track stops at the last unit that needs it.
set row_nets {iout {} c7 c6 c5 c4 c3 c2 c1 c0 pdac pcas a_on a0 a1 a2 a3 a4 a5 a6 a7}
set index 0
foreach net $row_nets {
    if {$net ne ""} { set track($net) [expr {1.35 + 0.46 * $index}] }
    incr index
}

# metal3 columns beside the array
set left_nets {pdac pcas a_on a0 a1 a2 a3 a4 a5 a6 a7}
set right_nets {c0 c1 c2 c3 c4 c5 c6 c7}
set index 0
foreach net $left_nets {
    set column($net) [expr {-1.9 - 0.5 * $index}]
    incr index
}
set column(iout) [expr {$array_right + 1.8}]
set index 0
foreach net $right_nets {
    set column($net) [expr {$array_right + 2.8 + 0.5 * $index}]
    incr index
}

# common-centroid assignment
# Slots in the four lower active rows are dealt in order of distance from the centre, and each
# slot's point mirror gets the same group. Bit 0 and the odd always-on unit share the centre pair.
set active_rows 8
set active_columns 44
set centre_x [expr {($active_columns - 1) / 2.0 * $pitch_x}]
set centre_y [expr {($active_rows - 1) / 2.0 * $pitch_y}]
set slots {}
for {set r 0} {$r < $active_rows / 2} {incr r} {
    for {set c 0} {$c < $active_columns} {incr c} {
        if {$r == 3 && $c == 21} continue
        set dx [expr {$c * $pitch_x - $centre_x}]
        set dy [expr {$r * $pitch_y - $centre_y}]
        lappend slots [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $r $c]
    }
}
set slots [lsort -real -index 1 $slots]
set slots [lsort -real -index 0 $slots]

set groups {on b1 b2 b3 b4 b5 b6 b7}
array set pairs {on 48 b1 1 b2 2 b3 4 b4 8 b5 16 b6 32 b7 64}
foreach group $groups { set dealt($group) 0 }
set unit(3,21) b0
set unit(4,22) on
set count 0
foreach slot $slots {
    incr count
    set best ""
    set best_lag -1e9
    foreach group $groups {
        set lag [expr {$pairs($group) * $count / 175.0 - $dealt($group)}]
        if {$lag > $best_lag} {
            set best $group
            set best_lag $lag
        }
    }
    incr dealt($best)
    lassign $slot distance angle r c
    set unit($r,$c) $best
    set unit([expr {$active_rows - 1 - $r}],[expr {$active_columns - 1 - $c}]) $best
}

proc group_nets {group} {
    if {$group eq "on"} { return {a_on iout} }
    set bit [string range $group 1 end]
    return [list a$bit c$bit]
}

# nwell and row rails
rect nwell -0.5 -0.5 [expr {$array_right + 0.5}] [expr {$array_top + 0.5}]
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {$i * $pitch_y}]
    rect nsd 0.1 [expr {$y + 11.7}] [expr {$array_right - 0.1}] [expr {$y + 12.0}]
    rect nsc 0.17 [expr {$y + 11.77}] [expr {$array_right - 0.17}] [expr {$y + 11.93}]
    rect m1 -1.2 [expr {$y + 11.05}] [expr {$array_right + 1.2}] [expr {$y + 12.05}]
}
set top_rail [expr {($rows - 1) * $pitch_y + 12.05}]
rect m1 -1.2 0 -0.4 $top_rail
rect m1 [expr {$array_right + 0.4}] 11.05 [expr {$array_right + 1.2}] $top_rail

# one unit: current source over cascode on a single strip
proc unit_strip {x y} {
    rect pdiff [expr {$x + 0.35}] $y [expr {$x + 0.85}] [expr {$y + 11.36}]
    foreach bottom {0.07 0.75 11.13} {
        rect pdc [expr {$x + 0.52}] [expr {$y + $bottom}] [expr {$x + 0.68}] [expr {$y + $bottom + 0.16}]
    }
    rect m1 [expr {$x + 0.47}] [expr {$y + 0.02}] [expr {$x + 1.54}] [expr {$y + 0.28}]
    rect m1 [expr {$x + 0.47}] [expr {$y + 0.70}] [expr {$x + 1.14}] [expr {$y + 0.96}]
}

proc active_unit {x y group} {
    global track
    unit_strip $x $y
    lassign [group_nets $group] a c
    rect m1 [expr {$x + 0.93}] [expr {$y + 0.70}] [expr {$x + 1.14}] [expr {$y + $track($a) + 0.145}]
    rect m1 [expr {$x + 1.5}] [expr {$y + 0.02}] [expr {$x + 1.71}] [expr {$y + $track($c) + 0.145}]
    rect m1 [expr {$x + 1.5}] [expr {$y + 0.02}] [expr {$x + 1.71}] [expr {$y + 0.28}]
    via1 [expr {$x + 1.035}] [expr {$y + $track($a)}]
    via1 [expr {$x + 1.605}] [expr {$y + $track($c)}]
}

# dummies are off: both gates, both inner nodes and the source sit on vdd
proc dummy_unit {x y} {
    unit_strip $x $y
    rect poly [expr {$x + 0.17}] [expr {$y + 0.34}] [expr {$x + 1.6}] [expr {$y + 0.64}]
    rect poly [expr {$x + 0.17}] [expr {$y + 1.02}] [expr {$x + 1.6}] [expr {$y + 11.02}]
    rect pc [expr {$x + 1.355}] [expr {$y + 0.41}] [expr {$x + 1.515}] [expr {$y + 0.57}]
    rect pc [expr {$x + 1.355}] [expr {$y + 5.0}] [expr {$x + 1.515}] [expr {$y + 5.16}]
    rect m1 [expr {$x + 0.93}] [expr {$y + 0.70}] [expr {$x + 1.14}] [expr {$y + 11.5}]
    rect m1 [expr {$x + 1.33}] [expr {$y + 0.02}] [expr {$x + 1.54}] [expr {$y + 11.5}]
}

# gate contacts of one active row
proc gate_contacts {x y} {
    global track
    rect pc [expr {$x + 0.3}] [expr {$y + 0.41}] [expr {$x + 0.46}] [expr {$y + 0.57}]
    rect m1 [expr {$x + 0.275}] [expr {$y + 0.36}] [expr {$x + 0.485}] [expr {$y + $track(pcas) + 0.145}]
    via1 [expr {$x + 0.38}] [expr {$y + $track(pcas)}]
    set t [expr {$y + $track(pdac)}]
    rect pc [expr {$x + 0.9}] [expr {$t - 0.08}] [expr {$x + 1.06}] [expr {$t + 0.08}]
    rect m1 [expr {$x + 0.85}] [expr {$t - 0.13}] [expr {$x + 1.5}] [expr {$t + 0.13}]
    via1 [expr {$x + 1.3}] $t
}

# unit array
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {$i * $pitch_y}]
    set r [expr {$i - 1}]
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$j * $pitch_x}]
        if {$i == 0 || $i == $rows - 1 || $j == 0 || $j == $columns - 1} {
            dummy_unit $x $y
        } elseif {$j == $centre_column} {
            gate_contacts $x $y
            set reach(pdac) [expr {$x + 1.3}]
            set reach(pcas) [expr {$x + 0.38}]
        } else {
            set c [expr {$j < $centre_column ? $j - 1 : $j - 2}]
            active_unit $x $y $unit($r,$c)
            lassign [group_nets $unit($r,$c)] a_net c_net
            set reach($a_net) [expr {$x + 1.035}]
            if {![info exists reach($c_net)]} { set reach($c_net) [expr {$x + 1.605}] }
        }
    }
    if {$i == 0 || $i == $rows - 1} continue

    # shared gate lines of the row
    rect poly $pitch_x [expr {$y + 0.34}] [expr {$array_right - $pitch_x - 0.2}] [expr {$y + 0.64}]
    rect poly $pitch_x [expr {$y + 1.02}] [expr {$array_right - $pitch_x - 0.2}] [expr {$y + 11.02}]

    # tracks run from each net's metal3 column to its farthest unit
    foreach net [array names reach] {
        set t [expr {$y + $track($net)}]
        if {$column($net) < 0} {
            rect m2 [expr {$column($net) - 0.2}] [expr {$t - 0.11}] [expr {$reach($net) + 0.145}] [expr {$t + 0.11}]
        } else {
            rect m2 [expr {$reach($net) - 0.145}] [expr {$t - 0.11}] [expr {$column($net) + 0.2}] [expr {$t + 0.11}]
        }
        via2 $column($net) $t
        if {![info exists lowest($net)]} { set lowest($net) $t }
        set highest($net) $t
    }
    array unset reach
}

foreach net $left_nets {
    set top [expr {$net eq "pdac" || $net eq "pcas" ? $array_top : $highest($net) + 0.4}]
    rect m3 [expr {$column($net) - 0.105}] [expr {$lowest($net) - 0.4}] [expr {$column($net) + 0.105}] $top
}

# switches and inverters below the array
set lane_nets {iout {} vdd c0 c1 c2 c3 c4 c5 c6 c7 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 trimb7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vss}
set index 0
foreach net $lane_nets {
    if {$net ne ""} { set lane($net) [expr {-1.6 - 0.48 * $index}] }
    incr index
}
set base -15.4

# one device with its source, drain and gate taken up to their lanes
proc device {type centre width bottom top gate} {
    global lane base span
    if {$type eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    set x [expr {$centre - $width / 2.0}]
    set y $base
    set gate_y [expr {$y + 0.405}]
    rect $diffusion $x $y [expr {$x + $width}] [expr {$y + 0.81}]
    rect poly [expr {$x - 0.18}] [expr {$y + 0.34}] [expr {$x + $width + 0.18}] [expr {$y + 0.47}]
    rect poly [expr {$x + $width + 0.175}] [expr {$gate_y - 0.15}] [expr {$x + $width + 0.475}] [expr {$gate_y + 0.15}]
    rect $contact [expr {$centre - 0.08}] [expr {$y + 0.07}] [expr {$centre + 0.08}] [expr {$y + 0.23}]
    rect $contact [expr {$centre - 0.08}] [expr {$y + 0.58}] [expr {$centre + 0.08}] [expr {$y + 0.74}]
    rect pc [expr {$x + $width + 0.245}] [expr {$gate_y - 0.08}] [expr {$x + $width + 0.405}] [expr {$gate_y + 0.08}]

    rect m1 [expr {$centre - 0.53}] [expr {$y + 0.02}] [expr {$centre + 0.13}] [expr {$y + 0.28}]
    rect m1 [expr {$centre - 0.53}] [expr {$y + 0.02}] [expr {$centre - 0.32}] [expr {$lane($bottom) + 0.145}]
    via1 [expr {$centre - 0.425}] $lane($bottom)
    lappend span($bottom) [expr {$centre - 0.425}]
    rect m1 [expr {$centre - 0.105}] [expr {$y + 0.53}] [expr {$centre + 0.105}] [expr {$lane($top) + 0.145}]
    via1 $centre $lane($top)
    lappend span($top) $centre
    set strip [expr {$x + $width + 0.22}]
    rect m1 $strip [expr {$gate_y - 0.13}] [expr {$strip + 0.21}] [expr {$lane($gate) + 0.145}]
    via1 [expr {$strip + 0.105}] $lane($gate)
}

# inverters, nmos half outside the well
set x -6.5
for {set bit 0} {$bit < 8} {incr bit} {
    device n $x 0.3 vss trimb$bit trim$bit
    set x [expr {$x + 1.5}]
}
rect psd -7.0 [expr {$base - 0.75}] 4.6 [expr {$base - 0.45}]
rect psc -6.93 [expr {$base - 0.68}] 4.53 [expr {$base - 0.52}]
rect m1 -7.6 [expr {$base - 0.75}] 4.6 [expr {$base - 0.45}]
rect m1 -7.6 [expr {$base - 0.75}] -7.39 [expr {$lane(vss) + 0.145}]
via1 -7.495 $lane(vss)

set x 6.2
for {set bit 0} {$bit < 8} {incr bit} {
    device p $x 0.6 vdd trimb$bit trim$bit
    set x [expr {$x + 1.5}]
}

# steering pairs, one column per unit of switch width, low bits nearest their columns
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set copies [expr {$bit < 4 ? 1 : 1 << ($bit - 3)}]
    for {set n 0} {$n < $copies} {incr n} {
        device p $x 0.5 c$bit iout trimb$bit
        set x [expr {$x + 1.5}]
        device p $x 0.5 c$bit vss trim$bit
        set x [expr {$x + 1.5}]
    }
}
rect nwell 5.2 [expr {$base - 1.05}] [expr {$x + 0.5}] [expr {$base + 1.3}]
rect nsd 5.6 [expr {$base - 0.75}] [expr {$x - 0.2}] [expr {$base - 0.45}]
rect nsc 5.67 [expr {$base - 0.68}] [expr {$x - 0.27}] [expr {$base - 0.52}]
rect m1 5.6 [expr {$base - 0.75}] [expr {$x + 0.21}] [expr {$base - 0.45}]
rect m1 $x [expr {$base - 0.75}] [expr {$x + 0.21}] [expr {$lane(vdd) + 0.145}]
via1 [expr {$x + 0.105}] $lane(vdd)

foreach net [concat iout $right_nets] {
    lappend span($net) $column($net)
    set span($net) [lsort -real $span($net)]
    set t $lane($net)
    rect m2 [expr {[lindex $span($net) 0] - 0.2}] [expr {$t - 0.11}] [expr {[lindex $span($net) end] + 0.2}] [expr {$t + 0.11}]
    rect m3 [expr {$column($net) - 0.105}] [expr {$t - 0.2}] [expr {$column($net) + 0.105}] [expr {$highest($net) + 0.2}]
    via2 $column($net) $t
}
foreach net [lrange $lane_nets 2 end] {
    if {[string match c* $net]} continue
    rect m2 -7.7 [expr {$lane($net) - 0.11}] [expr {$x + 0.5}] [expr {$lane($net) + 0.11}]
}
rect m1 -1.2 [expr {$lane(vdd) - 0.145}] -0.4 0
via1 -0.8 $lane(vdd)

# ports in the schematic's order
set m3_top [expr {$array_top - 0.6}]
pin vdd m1 -1.2 20.0 -0.4 21.0
pin vss m2 -7.7 [expr {$lane(vss) - 0.11}] -7.2 [expr {$lane(vss) + 0.11}]
pin pdac m3 [expr {$column(pdac) - 0.105}] $m3_top [expr {$column(pdac) + 0.105}] $array_top
pin pcas m3 [expr {$column(pcas) - 0.105}] $m3_top [expr {$column(pcas) + 0.105}] $array_top
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set t $lane(trim$bit)
    pin trim$bit m2 -7.7 [expr {$t - 0.11}] -7.2 [expr {$t + 0.11}]
}
pin iout m3 [expr {$column(iout) - 0.105}] [expr {$highest(iout) - 0.4}] [expr {$column(iout) + 0.105}] [expr {$highest(iout) + 0.2}]

select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc listall count total]"
file mkdir build/layout
cd build/layout
save trim_dac
gds write trim_dac

# The channel benches take this netlist, with the units of each bit merged into one device,
# because the unmerged array adds about 900 devices to every run. The analog configuration
# extracts every unit.
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o trim_dac_merged.spice
cd ../..
quit -noprompt
