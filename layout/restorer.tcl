# ----------------------------------------------------------------------------
# restorer.tcl  layout of the keeper, timers, lockout and gate hold
# ----------------------------------------------------------------------------

# A failed run must not leave the previous GDS behind.
set gds build/layout/restorer.gds
file delete -force $gds
file mkdir build/layout

# ============================================================================
# Sizes
# ============================================================================

# w is the width of one finger
#   device   type  w     l     nf  drain   gate    source
set transistors {
    mkp1     p     0.3   1     1   on_b    on      VDD
    mkn1     n     0.5   0.13  1   on_b    on      VSS
    mkp2     p     0.5   0.3   1   on      on_b    VDD
    mkn2     n     0.3   0.5   1   on      on_b    VSS
    mtclr    n     1     0.13  1   tmr     on_b    VSS
    mtxclr   n     1     0.13  1   tmrx    on_b    VSS
    msp1     p     0.15  1     1   sp      tmr     VDD
    msp2     p     0.5   0.13  1   trip_b  tmr     sp
    msp3     p     2     0.13  1   VSS     trip_b  sp
    msn1     n     0.5   0.5   1   sn      tmr     VSS
    msn2     n     0.5   0.13  1   trip_b  tmr     sn
    msn3     n     0.3   0.13  1   VDD     trip_b  sn
    mrip     p     1     0.13  1   rst     trip_b  VDD
    mrin     n     0.5   0.13  1   rst     trip_b  VSS
    mrstn    n     4     0.13  1   on      rst     VSS
    mrstp    p     4     0.13  1   on_b    trip_b  VDD
    mhp      p     0.5   0.13  1   hold    detb    VDD
    mhn      n     0.15  1     1   hold    VDD     VSS
    mth      n     1     0.13  1   tmr     hold    VSS
    mtxh     n     1     0.13  1   tmrx    hold    VSS
    mil1     p     0.15  10    1   il1     VSS     VDD
    mil2     p     0.15  10    1   il2     VSS     il1
    mil3     p     0.15  10    1   il3     VSS     il2
    mil4     p     0.15  10    1   idle    VSS     il3
    mit      n     2     0.13  1   idle    tmr     VSS
    mid      n     2     0.13  1   idle    dets    VSS
    mir      n     0.5   0.13  1   idle    rst     VSS
    mlp2     p     0.15  1     1   lock    lock_b  VDD
    mln1     n     0.3   0.13  1   lock    idle    VSS
    mln2     n     0.3   0.13  1   lock    lock_b  VSS
    mlp4     p     0.15  1     1   lock_b  lock    VDD
    mln3     n     0.3   0.13  1   lock_b  rst     VSS
    mln4     n     0.3   0.13  1   lock_b  lock    VSS
    mhold    n     2     0.13  1   sets    lock    VSS
    mgate    n     2     0.13  1   sets    gate    VSS
    mdp      p     1     0.13  1   dly     on_b    VDD
    mdn      n     0.5   0.13  1   dlyr    on_b    VSS
    mgp1     p     1     1     1   gn1     dly     VDD
    mgp2     p     1     1     1   gpd     on      gn1
    mgn1     n     4     0.13  1   gpd     dly     VSS
    mgn2     n     1     0.13  1   gpd     on      VSS
    mgpd     n     2     0.13  1   gate    gpd     VSS
}

# An even segment count puts both ends of a resistor at the bottom.
#   device   w     l     segments  ends
set resistors {
    rtmr     0.5   79    4         on   tmr
    rdly     0.5   250   10        dly  dlyr
}

# bottom plates on VSS, the first array west of the other two
#   array    w     nx  ny  top
set arrays {
    ctmrx    26.5  3   3   tmrx
    ctmr     25.8  2   2   tmr
    cdly     25.8  2   2   dly
}

# presets, one plate each
#   device   w     top   bottom
set presets {
    cpre     5.8   on    VSS
    cpreb    5.8   VDD   on_b
    cptr     3.6   VDD   trip_b
    cplk     3.6   lock  VSS
    cplkb    3.6   VDD   lock_b
}

# ============================================================================
# Floorplan
# ============================================================================

# Groups share a column start in both rows, so each PMOS sits over its NMOS.
#   group    NMOS row                               PMOS row
set groups {
    keeper   {mkn1 mkn2}                            {mkp1 mkp2}
    reset    {mrstn mtclr mtxclr mrin}              {mrstp mrip}
    schmitt  {msn1 msn2 msn3}                       {msp1 msp2 msp3}
    hold     {mhn mth mtxh}                         {mhp}
    idle     {mit mid mir}                          {mil1 mil2 mil3 mil4}
    lockout  {mln1 mln2 mln3 mln4 mhold mgate}      {mlp2 mlp4}
    pulldown {mdn mgn1 mgn2 mgpd}                   {mdp mgp1 mgp2}
}

set track_pitch     0.6
set column_pitch    0.8
set device_gap      0.8
set segment_pitch   2.0

# ============================================================================
# Helpers
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

# ============================================================================
# Device cells
# ============================================================================

draw_transistors restorer $transistors

foreach {device w l segments end1 end2} $resistors {
    if {$segments % 2} {
        error "$device needs an even segment count"
    }
    set labels [generate rhigh_$device rhigh \
        [list w $w l [expr {double($l) / $segments}] bar 0 guard 0 vias 0 doports 1]]
    set head($device,top)    [lindex [dict get $labels R1] 1]
    set head($device,bottom) [lindex [dict get $labels R2] 1]
}

foreach {array w nx ny top} $arrays {
    generate cap_cmim_$array cap_cmim [list w $w l $w nx $nx ny $ny doports 0]
    set plates($array) [list $w $nx $top]
    lappend array_names $array
}

foreach {device w top bottom} $presets {
    generate cap_cmim_$device cap_cmim [list w $w l $w doports 0]
}

load restorer

# ============================================================================
# Rows
# ============================================================================

start_channels $transistors
foreach {device w l segments end1 end2} $resistors {
    channel_net drain_n $end1
    channel_net drain_n $end2
}
stack_rows $transistors

# The columns of the capacitor nets are set where their plates are placed.
set capacitor_nets {VSS}
foreach {array w nx ny top} $arrays {
    lappend capacitor_nets $top
}
foreach {device w top bottom} $presets {
    lappend capacitor_nets $top $bottom
}
link_columns $capacitor_nets

place_groups restorer $groups
draw_taps

# ============================================================================
# Resistors
# ============================================================================

# Each resistor is drawn as equal straight segments joined at alternate
# ends, east of the rows, with both ends on the NMOS via row.
set x [expr {max($nmos_right, $pmos_right) + 2.5}]
set bottom $drain_via_n
foreach {device w l segments end1 end2} $resistors {
    set y [expr {$bottom - $head($device,bottom)}]
    set top [expr {$y + $head($device,top)}]
    set ends [list $end1 $x $end2 [expr {$x + ($segments - 1) * $segment_pitch}]]
    for {set index 0} {$index < $segments} {incr index} {
        place rhigh_$device $x $y
        if {$index < $segments - 1} {
            set joint [expr {$index % 2 == 0 ? $top : $bottom}]
            rect m1 [expr {$x - 0.23}] [expr {$joint - 0.15}] \
                    [expr {$x + $segment_pitch + 0.23}] [expr {$joint + 0.15}]
        }
        set x [expr {$x + $segment_pitch}]
    }
    foreach {net position} $ends {
        rect m1 [expr {$position - 0.23}] [expr {$bottom - 0.15}] \
                [expr {$position + 0.23}] [expr {$bottom + 0.15}]
        terminal drain_n $net $position $bottom
    }
    set x [expr {$x + $segment_pitch}]
}
set block_right $x

# ============================================================================
# Capacitor array
# ============================================================================

# The first array is west of the second, which sits over the third. All
# bottom plates share one Metal5 plane at VSS over the transistors. The gap
# between the eastern arrays keeps their top plates apart (TM1.b).
lassign $array_names west upper lower
lassign [size cap_cmim_$west]  west_width  west_height
lassign [size cap_cmim_$upper] upper_width upper_height
lassign [size cap_cmim_$lower] lower_width lower_height

set plate_gap    2.0
set array_left   -2.0
set array_bottom [expr {$block_middle - $west_height / 2.0}]
set east_left    [expr {$array_left + $west_width + 0.6}]
set east_x       [expr {$east_left + $upper_width / 2.0}]
set array_right  [expr {$east_left + $upper_width}]
if {$array_right < $block_right} {
    error "the transistors and resistors reach beyond the capacitor array ($block_right > $array_right)"
}

set plate_centre($west)  [list [expr {$array_left + $west_width / 2.0}] $block_middle]
set plate_centre($lower) [list $east_x [expr {$array_bottom + $lower_height / 2.0}]]
set upper_bottom [expr {$array_bottom + $lower_height + $plate_gap}]
set plate_centre($upper) [list $east_x [expr {$upper_bottom + $upper_height / 2.0}]]
set upper_top    [expr {$upper_bottom + $upper_height}]

foreach array [list $west $upper $lower] {
    place cap_cmim_$array {*}$plate_centre($array)
}

# plane over both halves and every gap
rect m5 $array_left $array_bottom $east_left [expr {$array_bottom + $west_height}]
rect m5 $east_left $array_bottom $array_right $upper_top
rect m5 [expr {$east_left - 0.6}] $array_bottom $east_left [expr {min($upper_top, $array_bottom + $west_height)}]

# ============================================================================
# Top plates
# ============================================================================

# Top plate columns of an array join a TopMetal1 bar beyond its edge, which
# keeps 1.7 um from the plates. Each tab is as wide as the generator's own
# joint between rows, and reaches 1.5 um into the array to meet a single row.
proc bar {array side} {
    lassign $::plates($array) w nx
    lassign $::plate_centre($array) x y
    lassign [size cap_cmim_$array] width height
    set pitch [expr {$w + 1.8}]
    set half  [expr {$w / 2.0 - 0.2}]
    set first [expr {$x - ($nx - 1) * $pitch / 2.0}]
    set last  [expr {$x + ($nx - 1) * $pitch / 2.0}]
    set edge  [expr {$y + $side * $height / 2.0}]
    set inner [expr {$edge - $side * 1.5}]
    set near  [expr {$edge + $side * 1.7}]
    set far   [expr {$edge + $side * 3.34}]
    rect m6 [expr {$first - $half}] [expr {min($near, $far)}] [expr {$last + $half}] [expr {max($near, $far)}]
    for {set k 0} {$k < $nx} {incr k} {
        set column_x [expr {$first + $k * $pitch}]
        rect m6 [expr {$column_x - 0.82}] [expr {min($inner, $near)}] \
                [expr {$column_x + 0.82}] [expr {max($inner, $near)}]
    }
    return [list $first $last [expr {($near + $far) / 2.0}]]
}

# The eastern islands take the outer columns, so that their Metal4 columns
# keep apart.
lassign [bar $west -1] first last y
island [lindex $plates($west) 2] [expr {($first + $last) / 2.0}] $y
lassign [bar $lower -1] first last y
island [lindex $plates($lower) 2] $first $y
lassign [bar $upper 1] first last y
island [lindex $plates($upper) 2] $last $y

# ============================================================================
# Presets
# ============================================================================

# The presets are stacked west of the array. Each top plate reaches an
# island beside the stack on TopMetal1, west for the nets of presets over
# VSS and east for the rest, so that a plate over VSS can join the plane on
# Metal5 to the east. The bottom plate nets have their columns under the
# stack.
set preset_pitch 9.0
set top_nets {}
set bottom_nets {}
foreach {device w top bottom} $presets {
    if {$top ni $top_nets} {lappend top_nets $top}
    if {$bottom ni $bottom_nets} {lappend bottom_nets $bottom}
}

set side_count(-1) 0
set side_count(1)  0
foreach net $top_nets {
    set side 1
    foreach {device w top bottom} $presets {
        if {$top eq $net && $bottom eq "VSS"} {set side -1}
    }
    set island_offset($net) [expr {$side * (5.1 + 1.8 * $side_count($side))}]
    incr side_count($side)
}
set east_reach [expr {5.1 + 1.8 * max($side_count(1) - 1, 0) + 1.0}]
set preset_x [expr {$array_left - 2.5 - $east_reach}]

set index 0
foreach net $bottom_nets {
    if {[info exists island_offset($net)]} {
        error "net $net is both a top and a bottom plate of the presets"
    }
    set column($net) [expr {$preset_x + ($index - ([llength $bottom_nets] - 1) / 2.0) * $column_pitch}]
    incr index
}

set count [expr {[llength $presets] / 4}]
set y [expr {$block_middle - ($count - 1) * $preset_pitch / 2.0}]
foreach {device w top bottom} $presets {
    place cap_cmim_$device $preset_x $y
    lappend plate_vias($bottom) $y

    set x [expr {$preset_x + $island_offset($top)}]
    island $top $x $y
    rect m6 [expr {min($x - 0.82, $preset_x)}] [expr {$y - 0.82}] \
            [expr {max($x + 0.82, $preset_x)}] [expr {$y + 0.82}]

    if {$bottom eq "VSS"} {
        set half [expr {[lindex [size cap_cmim_$device] 0] / 2.0}]
        rect m5 [expr {$preset_x + $half - 0.1}] [expr {$y - 1.5}] [expr {$array_left + 0.1}] [expr {$y + 1.5}]
    }
    set y [expr {$y + $preset_pitch}]
}

# ============================================================================
# Wiring
# ============================================================================

draw_tracks
draw_columns
paint_cuts

# ============================================================================
# Ports
# ============================================================================

track_ports {
    VDD   gate_p
    VSS   gate_n
    on    drain_n
    on_b  drain_n
    gate  drain_n
    tmr   drain_n
    tmrx  drain_n
    dets  gate_n
    sets  drain_n
    detb  gate_p
}

# Internal nets keep their names in the extracted netlist, where the
# testbenches probe them. Each label goes on the first track that the net has.
foreach name {rst trip_b lock gpd hold dly} {
    set found {}
    foreach channel {drain_n gate_n gate_p drain_p} {
        if {[info exists track_start($channel,$name)]} {
            set found $channel
            break
        }
    }
    if {$found eq {}} {
        error "net $name has no track to label"
    }
    set x [um [expr {$track_start($found,$name) + 0.1}]]
    set y [um [track_y $found $name]]
    box values $x $y $x $y
    label $name c m3
}

gds write $gds
quit -noprompt
