# Multiplier core drawn from the kit's device generators

# device sizes (um)
set core_w 10.0          ;# one finger; each core device is ng = 10
set core_l 4.0
set core_fingers 10
set tail_w 2.0
set tail_l 10.0
set tail_units 4
set enable_w 1.0
set enable_l 1.0
set res_w 0.5
set adder_segment_l 77.13 ;# four straight segments: 1 Mohm, as 76.7u with b = 3
set adder_segments 4      ;# even: both ends on the left
set load_segment_l 71.0   ;# two straight segments: 460 kohm, as 70.7u with b = 1
set load_segments 2       ;# even

# placement (um)
set unit_gap 0.6
set bar_pitch 1.2          ;# between horizontal bars
set strap_pitch 0.8        ;# between the array's vertical straps
set bus_pitch 1.0
set bus_width 0.5
set via 0.3
set strap 0.3
set tie_width 1.0

# core row, common centroid: ABCD DCBA repeated, a dummy at each end
set core_pattern {}
for {set i 0} {$i < $core_fingers / 2} {incr i} {
    lappend core_pattern M1 M2 M3 M4 M4 M3 M2 M1
}
set core_nets {
    M1 {OUTN S G1} M2 {OUTN S G2} M3 {OUTP S G3} M4 {OUTP S G4}
    DUMMY {VSS VSS VSS}
}

# resistor array: horizontal bars in three columns, blocks of {name segments first_net last_net}
# from the bottom; each adder pair and the two loads sit point-symmetric about the array's
# centre, and every column has a dummy bar at each end
set res_columns [list \
    [list {DUMMY 1 VSS VSS} [list RH5 $adder_segments XP G3] [list RH3 $adder_segments XN G2] \
        [list RH1 $adder_segments XP G1] {DUMMY 1 VSS VSS}] \
    [list {DUMMY 1 VSS VSS} [list RH8 $adder_segments YP G4] [list RM2 $load_segments VDD OUTN] \
        [list RM1 $load_segments VDD OUTP] [list RH7 $adder_segments XN G4] {DUMMY 1 VSS VSS}] \
    [list {DUMMY 1 VSS VSS} [list RH2 $adder_segments YP G1] [list RH4 $adder_segments YN G2] \
        [list RH6 $adder_segments YN G3] {DUMMY 1 VSS VSS}]]

# buses, from the row outwards
set lower_buses {S OUTN OUTP T VSS}
set upper_buses {VSS NBIAS EN G1 G2 G3 G4 XP XN YP YN VDD OUTP OUTN}
set ports {XP XN YP YN OUTP OUTN NBIAS EN VDD VSS}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

proc cut {layer x y} {
    global via
    set h [expr {$via / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc bounds {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc place {generator name x y args} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$args
    return [bounds $name]
}

drc off
load multiplier
units microns
box 0 0 0 0

# links between the bus blocks at the left, buses end at their last tap
set bus_start 0.0
set x 0.5
foreach net {OUTP OUTN VSS} {
    dict set link_x $net $x
    set x [expr {$x + 1.0}]
}
set links_end [expr {$x - 0.5}]
set reach [dict create]
proc reach {block net x} {
    global reach
    dict lappend reach "$block $net" $x
}

# transistor row: tail and enable switch, then the core
set x [expr {$links_end + 1.5}]
set devices {}
for {set i 1} {$i <= $tail_units} {incr i} {
    set b [place sg13_lv_nmos tail_$i $x 0 w $tail_w l $tail_l nf 1 m 1 botc 0 topc 1 guard 0]
    lappend devices [list $b {T VSS NBIAS}]
    set x [expr {[lindex $b 2] + $unit_gap}]
}
set b [place sg13_lv_nmos enable $x 0 w $enable_w l $enable_l nf 1 m 1 botc 0 topc 1 guard 0]
lappend devices [list $b {S T EN}]
set x [expr {[lindex $b 2] + $unit_gap + 2.0}]
set index 0
foreach role [concat DUMMY $core_pattern DUMMY] {
    incr index
    set name "core_[string tolower $role]_$index"
    set b [place sg13_lv_nmos $name $x 0 w $core_w l $core_l nf 1 m 1 botc 0 topc 1 guard 0]
    lappend devices [list $b [dict get $core_nets $role]]
    set x [expr {[lindex $b 2] + $unit_gap}]
}
set row_end $x
set row_top 0.0
foreach device $devices {
    set top [lindex $device 0 3]
    if {$top > $row_top} {set row_top $top}
}

# bus heights
set y [expr {-1.5}]
foreach net $lower_buses {
    dict set lower_y $net $y
    set y [expr {$y - $bus_pitch}]
}
set lower_edge [expr {$y + $bus_pitch - $bus_width / 2.0}]
set y [expr {$row_top + 1.5}]
foreach net $upper_buses {
    dict set upper_y $net $y
    set y [expr {$y + $bus_pitch}]
}
set upper_edge [expr {$y - $bus_pitch + $bus_width / 2.0}]

# resistor array
proc place_bar {name x y length} {
    global res_w
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::rhigh $name w $res_w l $length nx 1 bar 0 guard 0
    select cell $name
    rotate 90
    move to [snap $x] [snap $y]
    return [bounds $name]
}

set res_bottom [expr {$upper_edge + 1.5}]
set x [expr {$links_end + 1.0}]
set bars 0
set resistors {}
set res_top $res_bottom
foreach column $res_columns {
    set terminals 0
    foreach block $column {
        incr terminals 2
    }
    set bars_x [expr {$x + $terminals * $strap_pitch + 0.5}]
    set y $res_bottom
    set straps {}
    for {set k 0} {$k < $terminals} {incr k} {
        lappend straps [expr {$x + $k * $strap_pitch + $strap / 2.0}]
    }
    set column_end $bars_x
    foreach block $column {
        lassign $block role segments first last
        set length [expr {[string match RM* $role] ? $load_segment_l : $adder_segment_l}]
        set chain {}
        for {set s 1} {$s <= $segments} {incr s} {
            incr bars
            set b [place_bar "[string tolower $role]_$bars" $bars_x $y $length]
            lappend chain $b
            set y [expr {$y + $bar_pitch}]
            set column_end [expr {max($column_end, [lindex $b 2])}]
        }
        lappend resistors [list $role $chain $first $last [lrange $straps 0 1]]
        set straps [lrange $straps 2 end]
    }
    set res_top [expr {max($res_top, $y)}]
    set x [expr {$column_end + 1.5}]
}

# links between the lower and the upper buses
dict for {net x} $link_x {
    set y0 [dict get $lower_y $net]
    set y1 [dict get $upper_y $net]
    rect metal3 [expr {$x - $strap / 2.0}] [expr {$y0 - $strap / 2.0}] [expr {$x + $strap / 2.0}] [expr {$y1 + $strap / 2.0}]
    cut via2 $x $y0
    cut via2 $x $y1
    reach lower $net $x
    reach upper $net $x
}

# transistor straps: drain and source down, gate up
set h [expr {$strap / 2.0}]
foreach device $devices {
    lassign [lindex $device 0] x0 y0 x1 y1
    lassign [lindex $device 1] drain source gate
    foreach {xs net} [list [expr {$x0 + 0.15}] $drain [expr {$x1 - 0.15}] $source] {
        set yb [dict get $lower_y $net]
        rect metal1 [expr {$xs - $h}] [expr {$yb - $h}] [expr {$xs + $h}] [expr {$y0 + 1.0}]
        cut via1 $xs $yb
        reach lower $net $xs
    }
    set xg [expr {($x0 + $x1) / 2.0}]
    set yb [dict get $upper_y $gate]
    rect metal1 [expr {$xg - $h}] [expr {$y1 - 0.2}] [expr {$xg + $h}] [expr {$yb + $h}]
    cut via1 $xg $yb
    reach upper $gate $xg
}

# resistor chains: segments joined at alternate ends, both terminals on the left, each taken
# by its own vertical strap down to its bus
proc pad {b end} {
    lassign $b x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    if {$end eq "right"} {
        return [list [expr {$x1 - 0.15}] $y]
    }
    return [list [expr {$x0 + 0.15}] $y]
}

proc terminal {b net xs} {
    global upper_y strap
    lassign [pad $b left] x y
    set yb [dict get $upper_y $net]
    set h [expr {$strap / 2.0}]
    rect metal2 [expr {$xs - 0.25}] [expr {$y - 0.185}] [expr {$x + 0.18}] [expr {$y + 0.185}]
    rect metal3 [expr {$xs - $h}] [expr {$yb - $h}] [expr {$xs + $h}] [expr {$y + $h}]
    cut via2 $xs $y
    cut via2 $xs $yb
    reach upper $net $xs
}

foreach resistor $resistors {
    lassign $resistor role chain first last straps
    if {$role eq "DUMMY"} {
        # both ends on VSS, joined over the bar
        set b [lindex $chain 0]
        lassign [pad $b left] xl y
        lassign [pad $b right] xr y
        rect metal2 [expr {$xr - 0.25}] [expr {$y - 0.25}] [expr {$xr + 0.25}] [expr {$y + 0.25}]
        rect metal2 [expr {$xl - 0.25}] [expr {$y - 0.25}] [expr {$xl + 0.25}] [expr {$y + 0.25}]
        rect metal3 [expr {$xl - $strap / 2.0}] [expr {$y - $strap / 2.0}] [expr {$xr + $strap / 2.0}] [expr {$y + $strap / 2.0}]
        cut via2 $xr $y
        cut via2 $xl $y
        terminal $b VSS [lindex $straps 0]
        continue
    }
    terminal [lindex $chain 0] $first [lindex $straps 0]
    terminal [lindex $chain end] $last [lindex $straps 1]
    for {set s 1} {$s < [llength $chain]} {incr s} {
        set end [expr {$s % 2 ? "right" : "left"}]
        lassign [pad [lindex $chain [expr {$s - 1}]] $end] x ya
        lassign [pad [lindex $chain $s] $end] x yb
        rect metal2 [expr {$x - 0.18}] [expr {$ya - 0.185}] [expr {$x + 0.18}] [expr {$yb + 0.185}]
    }
}

# buses; ports reach the left edge for their labels
set bus_end 0.0
dict for {key taps} $reach {
    lassign $key block net
    set y [dict get [set ${block}_y] $net]
    set x0 [expr {[tcl::mathfunc::min {*}$taps] - 0.3}]
    if {[lsearch $ports $net] >= 0} {set x0 $bus_start}
    set x1 [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    rect metal2 $x0 [expr {$y - $bus_width / 2.0}] $x1 [expr {$y + $bus_width / 2.0}]
    dict set bus_left $key $x0
    if {$x1 > $bus_end} {set bus_end $x1}
    if {$x0 < $bus_start} {set bus_start $x0}
}

# substrate tie ring on VSS (LU.b)
set ring_x0 [expr {$bus_start - 1.5 - $tie_width}]
set ring_x1 [expr {$bus_end + 1.0 + $tie_width}]
set ring_y0 [expr {$lower_edge - 0.75 - $tie_width}]
set ring_y1 [expr {$res_top + 1.5 + $tie_width}]
foreach side [list \
        [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $tie_width}]] \
        [list $ring_x0 [expr {$ring_y1 - $tie_width}] $ring_x1 $ring_y1] \
        [list $ring_x0 $ring_y0 [expr {$ring_x0 + $tie_width}] $ring_y1] \
        [list [expr {$ring_x1 - $tie_width}] $ring_y0 $ring_x1 $ring_y1]] {
    lassign $side x0 y0 x1 y1
    rect psd $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
}
set yv [dict get $lower_y VSS]
foreach x [list [expr {$bus_start + 0.2}] [expr {$bus_end - 0.3}]] {
    rect metal1 [expr {$x - $h}] [expr {$ring_y0 + 0.5}] [expr {$x + $h}] [expr {$yv + $h}]
    cut via1 $x $yv
}

# labels on the buses' left ends: ports, and inner nets for probes
proc tag {block net} {
    global bus_left ports
    set x [dict get $bus_left "$block $net"]
    set y [dict get [set ::${block}_y] $net]
    box [snap [expr {$x + 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.3}]] [snap [expr {$y + 0.1}]]
    label $net c metal2
    if {[lsearch $ports $net] >= 0} {
        port make
    }
}
foreach net $upper_buses {
    if {$net ne "VSS"} {
        tag upper $net
    }
}
foreach net $lower_buses {
    if {$net ni {OUTP OUTN}} {
        tag lower $net
    }
}

select top cell
save multiplier
gds write multiplier_magic.gds
puts "multiplier: [box values]"
quit -noprompt
