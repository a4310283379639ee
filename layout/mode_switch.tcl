# ----------------------------------------------------------------------------
# mode_switch.tcl  layout of the mode decode and transmission gates
# ----------------------------------------------------------------------------

# A failed run must not leave the previous GDS behind.
set gds build/layout/mode_switch.gds
file delete -force $gds
file mkdir build/layout

# ============================================================================
# Sizes
# ============================================================================

# w is the width of one finger
#   device   type  w     l     nf  drain   gate    source
set transistors {
    mpull    n     0.15  4     1   MODE    fast_b  VSS
    mip      p     0.5   0.13  1   fast_b  MODE    VDD
    min      n     0.15  0.5   1   fast_b  MODE    VSS
    mbp      p     0.3   0.3   1   fast    fast_b  VDD
    mbn      n     0.15  0.13  1   fast    fast_b  VSS
    mdsn     n     0.5   0.13  1   dets    fast_b  sets
    mdsp     p     0.5   0.13  1   dets    fast    sets
    mdsh     n     0.3   0.13  1   sets    fast    VSS
    mtxn     n     1.5   0.13  2   tmrx    fast_b  tmr
    mtxp     p     1.5   0.13  2   tmrx    fast    tmr
    mtxh     n     0.3   0.13  1   tmrx    fast    VSS
}

# MODE cap, bottom plate on VSS
#   device   w     top
set capacitor {
    cmode    5     MODE
}

# ============================================================================
# Floorplan
# ============================================================================

# Groups share a column start in both rows, so each PMOS sits over its NMOS.
# The two transmission gates are drawn alike, side by side.
#   group    NMOS row             PMOS row
set groups {
    decode   {mpull min mbn}      {mip mbp}
    slow     {mdsn mdsh}          {mdsp}
    timer    {mtxn mtxh}          {mtxp}
}

set track_pitch     0.6
set column_pitch    0.8
set device_gap      0.8

# ============================================================================
# Helpers
# ============================================================================

source [file join [file dirname [info script]] rows.tcl]

# ============================================================================
# Device cells
# ============================================================================

draw_transistors mode_switch $transistors

lassign $capacitor cap_device cap_w cap_top
generate cap_cmim_$cap_device cap_cmim [list w $cap_w l $cap_w doports 0]

load mode_switch

# ============================================================================
# Rows
# ============================================================================

start_channels $transistors
stack_rows $transistors

# The columns of the cap nets are set where the cap is placed.
link_columns [list VSS $cap_top]

place_groups mode_switch $groups
draw_taps

# ============================================================================
# Capacitor
# ============================================================================

# The cap sits east of the rows, with its top plate taken west on TopMetal1
# to an island over Metal5. The bottom plate meets the VSS column under the
# cap centre.
set island_x [expr {max($nmos_right, $pmos_right) + 2.0}]
set cap_x    [expr {$island_x + 5.1}]
set cap_y    $block_middle

place cap_cmim_$cap_device $cap_x $cap_y

island $cap_top $island_x $cap_y
rect m6 [expr {$island_x - 0.82}] [expr {$cap_y - 0.82}] $cap_x [expr {$cap_y + 0.82}]

set column(VSS) $cap_x
lappend plate_vias(VSS) $cap_y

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
    MODE  gate_n
    dets  drain_n
    sets  drain_n
    tmr   drain_n
    tmrx  drain_n
}

gds write $gds
quit -noprompt
