# ----------------------------------------------------------------------------
# railclamp.tcl  whole clamp macro, Magic batch script
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] rows.tcl]

set gds build/layout/railclamp.gds
file delete -force $gds

# ============================================================================
# Bus table
# ============================================================================

set table [open [file join [file dirname [info script]] bus.txt]]
foreach line [split [read $table] \n] {
    if {[string match #* $line] || [string trim $line] eq ""} {
        continue
    }
    lassign $line name layer width length count
    set bus($name) [list $width $length $count]
}
close $table

lassign $bus(vdd_strap)  - unit_pitch units
lassign $bus(gate_feed)  feed_width feed_length
lassign $bus(gate_stub)  stub_width stub_length

# ============================================================================
# Current rating
# ============================================================================

# The rails are the TopMetal1 (VDD) and TopMetal2 (VSS) straps of the unit
# column, sized for 1 A for 100 ns at 125 C. The kit gives DC limits only
# (11 years at 105 C) and no pulse or 125 C figure, so the DC limits are
# applied to the pulse unchanged. Fed at one end of the column, the whole
# 1 A runs along 112 um of strap: 8.9 mA/um against JMAXM6 15 mA/um
# (margin 1.7) and JMAXM7 16 mA/um (margin 1.8).

# ============================================================================
# Floorplan
# ============================================================================

# The control blocks are stacked west of the column, with the gate end of
# the units facing them. Their signals meet on Metal4 columns in a channel
# at the west edge, and their supplies run east on Metal3 into the Metal3
# rails of the units.
set column_x  184.0                      ;# west edge of the unit column
set unit_x    [expr {$column_x + 47.5}]  ;# unit origin
set strap_x   [expr {$column_x + 1.8}]   ;# east edge of the unit's west gate strap
set feed_x    179.0                      ;# centre of the gate feed
set turn_x    174.0                      ;# detector supplies up to Metal3
set feed_low  12.0

# block origins, the detector mirrored so that its signals leave westward
set origin(driver)      {16.0  36.7  1}
set origin(restorer)    {34.5  90.0  1}
set origin(mode_switch) {15.9  196.0 1}
set origin(detector)    {101.6 244.0 -1}

# west channel columns
set nets {gate_drv on on_b sets dets detb tmr tmrx}
foreach net $nets {
    set track($net) [expr {2.0 + 1.2 * [lsearch $nets $net]}]
}

# ============================================================================
# Helpers
# ============================================================================

# block point in macro coordinates
proc at {block x y} {
    lassign $::origin($block) x0 y0 flip
    return [list [expr {$x0 + $flip * $x}] [expr {$y0 + $y}]]
}

# block rectangle in macro coordinates
proc block_rect {layer block x1 y1 x2 y2} {
    lassign [at $block $x1 $y1] ax ay
    lassign [at $block $x2 $y2] bx by
    rect $layer [expr {min($ax, $bx)}] $ay [expr {max($ax, $bx)}] $by
}

# Metal2 or Metal3 stub from a block port west to its channel column,
# with the cuts up to Metal4
proc tap {block layer x y net} {
    lassign [at $block $x $y] px py
    set cx $::track($net)
    rect $layer [expr {$cx - 0.25}] [expr {$py - 0.15}] $px [expr {$py + 0.15}]
    if {$layer eq "m2"} {
        rect m3 [expr {$cx - 0.25}] [expr {$py - 0.25}] [expr {$cx + 0.85}] [expr {$py + 0.25}]
        via 2 [expr {$cx + 0.6}] $py
    }
    via 3 $cx $py
    lappend ::taps($net) $py
}

# Metal3 supply wire from a block east into the unit rails
proc supply {y1 y2 from} {
    rect m3 $from $y1 [expr {$::column_x + 1.5}] $y2
}

# ============================================================================
# Cells
# ============================================================================

# Read back unchanged, so the resistor layers added after Magic stay in.
gds readonly true
foreach block {clamp_unit detector restorer driver mode_switch} {
    gds read build/layout/$block.gds
}

load railclamp -quiet
box values 0 0 0 0

# unit column, abutted along y
for {set index 0} {$index < $units} {incr index} {
    place clamp_unit $unit_x [expr {$index * $unit_pitch + 10.5}]
}

foreach block {driver restorer mode_switch} {
    lassign $origin($block) x0 y0
    place $block $x0 $y0
}
lassign $origin(detector) x0 y0
box values [um $x0] [um $y0] [um $x0] [um $y0]
getcell detector h child 0 0 parent [um $x0] [um $y0]

# ============================================================================
# Gate bus
# ============================================================================

# Metal4 feed beside the column, into the unit straps at both ends of it
set feed_high [expr {$feed_low + $feed_length}]
rect m4 [expr {$feed_x - $feed_width / 2}] [expr {$feed_low - 0.5}] \
        [expr {$feed_x + $feed_width / 2}] [expr {$feed_high + 0.5}]
foreach y [list $feed_low $feed_high] {
    set low  [expr {$y - $stub_width / 2}]
    set high [expr {$y + $stub_width / 2}]
    rect m2 [expr {$strap_x - $stub_length}] $low $strap_x $high
    rect m3 [expr {$strap_x - $stub_length - 0.3}] $low [expr {$feed_x + 1.0}] $high
    via 2 [expr {$strap_x - $stub_length + 0.3}] $y
    via 3 $feed_x $y
}

# driver output to the feed
lassign [at driver 40.0 -11.95] x1 y1
lassign [at driver 40.0 -9.95] - y2
rect m3 $x1 $y1 [expr {$feed_x + 1.0}] $y2
via 3 $feed_x [expr {($y1 + $y2) / 2}] 0.7

# ============================================================================
# Supplies
# ============================================================================

# Each wire meets the VDD (upper) or VSS (lower) Metal3 rail of one unit.
# driver
supply [lindex [at driver 0 8.6] 1] [lindex [at driver 0 10.6] 1] [lindex [at driver 79.0 0] 0]
supply [lindex [at driver 0 -36.0] 1] [lindex [at driver 0 -34.0] 1] [lindex [at driver 79.0 0] 0]

# restorer, widened from its tracks east of its rows
block_rect m3 restorer 92.0 38.0 139.0 44.79
block_rect m3 restorer 92.0 -15.0 139.0 0.45
supply [lindex [at restorer 0 41.0] 1] [lindex [at restorer 0 43.0] 1] [lindex [at restorer 138.0 0] 0]
supply [lindex [at restorer 0 -15.0] 1] [lindex [at restorer 0 -13.0] 1] [lindex [at restorer 138.0 0] 0]

# mode_switch
block_rect m3 mode_switch 15.0 17.0 33.0 21.19
block_rect m3 mode_switch 25.0 -2.0 33.0 0.45
supply [lindex [at mode_switch 0 17.0] 1] [lindex [at mode_switch 0 19.0] 1] [lindex [at mode_switch 32.0 0] 0]
supply [lindex [at mode_switch 0 -2.0] 1] [lindex [at mode_switch 0 0.0] 1] [lindex [at mode_switch 32.0 0] 0]

# detector, on Metal2 past its west edge (east here), then Metal3
foreach {low high} {14.0 18.0 -1.5 1.0} {
    lassign [at detector 1.0 $low] x1 y1
    lassign [at detector 1.0 $high] - y2
    rect m2 $x1 $y1 [expr {$turn_x + 0.7}] $y2
    set wire_low [expr {$y2 - 2.0}]
    supply $wire_low $y2 [expr {$turn_x - 0.7}]
    via 2 $turn_x [expr {$wire_low + 1.0}] 0.6
}

# ============================================================================
# Signals
# ============================================================================

# block    layer  x       y       net
set ports {
    driver      m2  1.40  -15.00  on
    driver      m3  40.00 -10.95  gate_drv
    restorer    m3  -15.90 17.62  on
    restorer    m3  -11.20 16.42  on_b
    restorer    m3  0.20   26.02  gate_drv
    restorer    m3  11.86  18.22  tmr
    restorer    m3  13.47  18.82  tmrx
    restorer    m3  31.54  5.10   dets
    restorer    m3  85.15  24.22  sets
    restorer    m3  24.48  47.64  detb
    mode_switch m3  1.00   9.72   dets
    mode_switch m3  3.40   10.32  sets
    mode_switch m3  4.20   11.52  tmr
    mode_switch m3  5.00   10.92  tmrx
    detector    m2  10.80  9.00   on
    detector    m2  1.90   5.00   on_b
    detector    m2  3.00   7.00   sets
}
foreach {block layer x y net} $ports {
    tap $block $layer $x $y $net
}

# detector edge nodes leave on Metal3 over the capacitors, then west
foreach {net x turn} {dets 44.0 79.0 detb 14.0 80.0} {
    lassign [at detector $x 18.0] px py
    lassign [at detector $x $turn] - ty
    rect m3 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$ty + 0.15}]
    rect m3 [expr {$track($net) - 0.25}] [expr {$ty - 0.15}] [expr {$px + 0.15}] [expr {$ty + 0.15}]
    via 3 $track($net) $ty
    lappend taps($net) $ty
}

# channel columns
foreach net $nets {
    set ys [lsort -real $taps($net)]
    rect m4 [expr {$track($net) - 0.25}] [expr {[lindex $ys 0] - 0.25}] \
            [expr {$track($net) + 0.25}] [expr {[lindex $ys end] + 0.25}]
}

# MODE out to the west edge
lassign [at mode_switch 12.36 1.50] px py
rect m3 0.5 [expr {$py - 0.15}] $px [expr {$py + 0.15}]

paint_cuts

# ============================================================================
# Ports
# ============================================================================

# VDD and VSS on a solid part of the top unit's straps
set top_unit [expr {($units - 1) * $unit_pitch + 10.5}]
rect m6 [expr {$unit_x - 10.0}] [expr {$top_unit + 11.0}] [expr {$unit_x + 10.0}] [expr {$top_unit + 13.0}]
rect m7 [expr {$unit_x - 10.0}] [expr {$top_unit + 11.0}] [expr {$unit_x + 10.0}] [expr {$top_unit + 13.0}]
port_label VDD  m6 $unit_x [expr {$top_unit + 12.0}]
port_label VSS  m7 $unit_x [expr {$top_unit + 12.0}]
port_label MODE m3 1.0 $py

# ============================================================================
# Output
# ============================================================================

select top cell
gds write $gds
quit -noprompt
