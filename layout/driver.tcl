# ----------------------------------------------------------------------------
# driver.tcl  gate driver layout, Magic batch script
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

# ============================================================================
# Drawing helpers
# ============================================================================

proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc horizontal {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

# landing pad stack
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# stacked bus plates
proc bus {x1 y1 x2 y2 top} {
    for {set level 2} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level 2} {$level < $top} {incr level} {
        rect via$level [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}

# resistor segments in series, the first top end up to upper and the last
# bottom end down to lower
proc serpentine {cell x y top bottom segments pitch upper lower} {
    set y_top    [expr {$y + $top}]
    set y_bottom [expr {$y + $bottom}]
    for {set index 0} {$index < $segments} {incr index} {
        set x_segment [expr {$x + $index * $pitch}]
        place $cell $x_segment $y
        if {$index < $segments - 1} {
            set joint [expr {$index % 2 == 0 ? $y_bottom : $y_top}]
            rect m1 [expr {$x_segment - 0.23}] [expr {$joint - 0.15}] \
                    [expr {$x_segment + $pitch + 0.23}] [expr {$joint + 0.15}]
        }
    }
    set x_end [expr {$x + ($segments - 1) * $pitch}]
    stack $x $y_top 1 2
    vertical m2 $x $y_top $upper
    stack $x_end $y_bottom 1 2
    vertical m2 $x_end $y_bottom $lower
}

# ============================================================================
# Device geometry
# ============================================================================

# source and drain centres
proc strips {name} {
    lassign $::place($name) x y
    lassign $::size($name) width length fingers
    set pitch [expr {$length + 0.72}]
    set centres {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend centres [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }
    return $centres
}

# gate bar centre line
proc bar_y {name side} {
    lassign $::place($name) x y
    lassign $::size($name) width
    return [expr {$y + $side * ($width / 2.0 + 0.22)}]
}

# gate bar to a landing
proc bar_out {name side x_end top} {
    set y [bar_y $name $side]
    set centres [strips $name]
    if {$x_end < [lindex $centres 0]} {
        rect m1 $x_end [expr {$y - 0.08}] [lindex $centres 0] [expr {$y + 0.08}]
    } else {
        rect m1 [lindex $centres end] [expr {$y - 0.08}] $x_end [expr {$y + 0.08}]
    }
    stack $x_end $y 1 $top
}

# source or drain strap
proc strip {name k y_end top} {
    lassign $::place($name) x y
    lassign $::size($name) width
    set centre [lindex [strips $name] $k]
    set reach  [expr {$width / 2.0 - 0.07}]
    set low    [expr {min($y - $reach, $y_end)}]
    set high   [expr {max($y + $reach, $y_end)}]
    for {set level 2} {$level <= $top} {incr level} {
        rect m$level [expr {$centre - 0.28}] $low [expr {$centre + 0.28}] $high
    }
    for {set level 1} {$level < $top} {incr level} {
        rect via$level [expr {$centre - 0.1}] [expr {$y - $reach + 0.06}] \
            [expr {$centre + 0.1}] [expr {$y + $reach - 0.06}]
    }
}

proc fingers {name y_drain y_source top} {
    set count [llength [strips $name]]
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            strip $name $k $y_drain $top
        } else {
            strip $name $k $y_source $top
        }
    }
}

# ============================================================================
# Device cells
# ============================================================================

# The generator's via stacks leave Metal2 pads under minimum area, so every
# device is drawn without them and the block's own strips carry the vias.
# Both gate bars are drawn and the wiring lands on one of them. Magic adds
# the ThickGateOx marker round the thick mp4 when it writes the GDS.
set common {ccols 2 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0 guard 0 topc 1 botc 1}

#   cell           kind          width length fingers
set cells {
    driver_p1      sg13_lv_pmos  1     0.13   1
    driver_p3      sg13_lv_pmos  3     0.13   1
    driver_p4      sg13_lv_pmos  4     0.13   1
    driver_p4x2    sg13_lv_pmos  4     0.13   2
    driver_hp10x56 sg13_hv_pmos  10    0.4    56
    driver_n1      sg13_lv_nmos  1     0.13   1
    driver_n4x2    sg13_lv_nmos  4     0.13   2
    driver_n5x8    sg13_lv_nmos  5     0.13   8
}

foreach {cell kind width length count} $cells {
    generate $cell $kind [dict merge $common [list w $width l $length nf $count]]
    set dimensions($cell) [list $width $length $count]
}

# one segment of a resistor drawn as equal segments in series, and the
# heights of its two ends
proc segment {cell width length segments} {
    set labels [generate $cell rhigh [list w $width l [expr {$length / $segments}] \
        bar 0 guard 0 vias 0 doports 1]]
    return [list [lindex [dict get $labels R1] 1] [lindex [dict get $labels R2] 1]]
}

# rfall and rhold
set fall_segments 5
set fall_pitch    2.0
lassign [segment rhigh_rfall 1.0 19.0 $fall_segments] fall_top fall_bottom

set hold_segments 5
set hold_pitch    2.0
lassign [segment rhigh_rhold 0.5 55.0 $hold_segments] hold_top hold_bottom

load driver

# ============================================================================
# Placement
# ============================================================================

# row centres
# The 10 um fingers of mp4 sit 2.5 um above the taper row, so that their
# lower gate bar stays clear of the gate bus.
set y_pmos    0.0
set y_large   2.5
set y_last  -14.2
set y_foot  -26.4

# columns
set x_stage1  3.0
set x_stage2  6.4
set x_stage3 10.0
set x_d3     15.6
set x_large  48.16
set x_tail   20.2
set x_hold   28.0
set x_detb   79.2

#   device  cell           x                            y
set placement [list \
    mp1     driver_p1      $x_stage1                    $y_pmos \
    mp2     driver_p3      $x_stage2                    $y_pmos \
    mp3     driver_p4      [expr {$x_stage3 - 0.425}]   $y_pmos \
    mp3on   driver_p4x2    [expr {$x_stage3 + 2.55}]    $y_pmos \
    mp4     driver_hp10x56 $x_large                     $y_large \
    mn1     driver_n1      $x_stage1                    $y_foot \
    mn2     driver_n1      $x_stage2                    $y_foot \
    mn3     driver_n4x2    $x_stage3                    $y_foot \
    mn4     driver_n5x8    $x_tail                      $y_last \
]

foreach {name cell x y} $placement {
    place $cell $x $y
    set place($name) [list $x $y]
    set size($name)  $dimensions($cell)
}

# ============================================================================
# Wells and taps
# ============================================================================

set x_west  0.0
set x_east 81.0

# one n-well for every PMOS
rect nwell $x_west -2.9 $x_east 9.6
tap n 0.5 8.8 80.5 9.2

# ptap ring round the NMOS
tap p 0.2  -3.8  80.6 -3.4
tap p 0.2  -30.7 80.6 -30.3
tap p 0.2  -30.7 0.6  -3.4
tap p 80.2 -30.7 80.6 -3.4

# ============================================================================
# Buses
# ============================================================================

set vdd_bottom    8.6
set vdd_top      16.6
set gate_top     -3.1
set gate_bottom -11.1
set foot_top    -17.3
set foot_bottom -23.3
set vss_top     -30.0
set vss_bottom  -36.0

set x_gate_west [expr {[lindex [strips mp4] 0] - 0.3}]
set x_gate_east [expr {[lindex [strips mp4] end] + 0.3}]
set x_foot_east [expr {[lindex [strips mn4] end] + 0.3}]

# The 40 mA gate current needs 20 um of metal width at 2 mA/um (SG13G2 process
# specification, 2.15), so gate and VDD stack four 8 um plates for 64 mA.
bus $x_west      $vdd_bottom  $x_east      $vdd_top   5
bus $x_gate_west $gate_bottom $x_gate_east $gate_top  5
bus $x_gate_west $foot_bottom $x_foot_east $foot_top  5
bus $x_west      $vss_bottom  $x_east      $vss_top   5

# taps to rails
rect via1 0.6 8.9   80.4 9.1
rect via1 0.3 -30.6 80.5 -30.4

# ============================================================================
# Large devices
# ============================================================================

# A PMOS strip carries up to 1.6 mA of the 40 mA turn-on peak, and Metal2 to
# Metal5 give every strip 4.5 mA.
fingers mp4 [expr {$gate_top - 1.0}]    [expr {$vdd_bottom + 1.0}] 5
fingers mn4 [expr {$gate_bottom + 1.0}] [expr {$foot_top - 1.0}]   5

# ============================================================================
# Fall resistor
# ============================================================================

# An odd segment count leaves the first segment's top end under the foot bus
# and the last segment's bottom end over the VSS bus.
set x_fall [expr {$x_gate_west + 1.0}]
set y_fall [expr {($foot_bottom + $vss_top) / 2.0}]

serpentine rhigh_rfall $x_fall $y_fall $fall_top $fall_bottom $fall_segments $fall_pitch \
    $foot_bottom $vss_top

# ============================================================================
# Hold resistor
# ============================================================================

# Same odd count as rfall, from the gate bus down to the VSS bus
set y_hold [expr {($gate_bottom + $vss_top) / 2.0}]

serpentine rhigh_rhold $x_hold $y_hold $hold_top $hold_bottom $hold_segments $hold_pitch \
    $gate_bottom $vss_top

# ============================================================================
# Taper
# ============================================================================

# sources to rails
foreach name {mp1 mp2 mp3 mp3on} {
    strip $name 1 [expr {$vdd_bottom + 1.0}] 2
}
foreach name {mn1 mn2 mn3} {
    strip $name 1 [expr {$vss_top - 1.0}] 2
}

# d1 and d2, drain to drain
foreach {pmos nmos} {mp1 mn1 mp2 mn2} {
    strip $pmos 0 [lindex $place($nmos) 1] 2
    strip $nmos 0 [lindex $place($pmos) 1] 2
}

# stage inputs
set x_in1 [expr {$x_stage1 - 1.6}]
set x_in2 [expr {$x_stage2 - 1.6}]
set x_in3 [expr {$x_stage3 - 2.05}]
foreach {pmos nmos x_in} [list mp1 mn1 $x_in1 mp2 mn2 $x_in2 mp3 mn3 $x_in3] {
    bar_out $pmos -1 $x_in 2
    bar_out $nmos 1 $x_in 2
    vertical m2 $x_in [bar_y $pmos -1] [bar_y $nmos 1]
}

# Metal3 tracks across the taper
set y_d3  -6.0
set y_hop -8.0
set y_on -10.0

# stage to stage
foreach {from to} [list [lindex [strips mp1] 0] $x_in2 [lindex [strips mp2] 0] $x_in3] {
    stack $from $y_hop 2 3
    stack $to   $y_hop 2 3
    horizontal m3 $y_hop $from $to
}

# d3 drains
strip mp3   0 $y_d3 2
strip mp3on 0 $y_d3 2
strip mp3on 2 $y_d3 2
strip mn3   0 $y_d3 2
strip mn3   2 $y_d3 2
set x_d3_west [expr {[lindex [strips mn3] 0] - 0.28}]
set x_d3_east [expr {[lindex [strips mp3on] end] + 0.28}]
rect m2 $x_d3_west [expr {$y_d3 - 0.25}] $x_d3_east [expr {$y_d3 + 0.25}]

# d3 to mp4 and mn4
set x_d3_tap [lindex $place(mp3on) 0]
bar_out mp4 -1 $x_d3 2
bar_out mn4 -1 $x_d3 2
vertical m2 $x_d3 [bar_y mp4 -1] [bar_y mn4 -1]
stack $x_d3_tap $y_d3 2 3
stack $x_d3     $y_d3 2 3
horizontal m3 $y_d3 $x_d3_tap $x_d3

# on to mp3on
set x_on [expr {[lindex [strips mp3on] end] + 1.2}]
bar_out mp3on -1 $x_on 2
vertical m2 $x_on [bar_y mp3on -1] $y_on
stack $x_on  $y_on 2 3
stack $x_in1 $y_on 2 3
horizontal m3 $y_on $x_in1 $x_on

# ============================================================================
# detb
# ============================================================================

# The schematic leaves detb unconnected inside, so the port is a bare pad.
vertical m2 $x_detb -16.0 -14.0

# ============================================================================
# Ports
# ============================================================================

# Bus labels sit in the plate margin, because Magic moves a label inside a via
# array onto the via.
port_label VDD  m3 34.0    [expr {$vdd_top - 0.15}]
port_label VSS  m3 34.0    [expr {$vss_bottom + 0.15}]
port_label on   m2 $x_in1  -15.0
port_label detb m2 $x_detb -15.0
port_label gate m3 40.0    [expr {$gate_bottom + 0.15}]

# ============================================================================
# Output
# ============================================================================

file mkdir build/layout
gds write build/layout/driver.gds
quit -noprompt
