# ----------------------------------------------------------------------------
# clamp_unit.tcl  clamp unit with its rail and coupling capacitors
# ----------------------------------------------------------------------------

# Coordinates are in um, with the origin at the centre of the finger row.
# Units abut along y, so that the TopMetal1 (VDD) and TopMetal2 (VSS) straps
# of a column of units form the array bus.

# ============================================================================
# Dimensions
# ============================================================================

# transistor, 40 fingers of 10 um
set fingers        40
set finger_width   10.0
set finger_length  0.45
set contact_cols   5         ;# sets the strip pitch
set finger_pitch   2.19
set first_strip   -43.80     ;# centre of the leftmost diffusion strip
set strip_half     0.81      ;# half width of the Metal1 on a strip
set strip_end      4.83      ;# Metal2 end of a strip
set guard_space    1.03      ;# room for the gate bus, thick oxide still merged

# gate bus, one on each side of the row
set gate_m1_inner  5.14
set gate_m1_outer  5.60
set gate_m2_inner  5.10
set gate_m2_outer  6.40
set gate_strap_x   45.7      ;# inner edge of the full-height Metal2 straps
set gate_strap_w   1.0

# unit outline, with the coupling part beyond the right end of the row
set unit_left     -47.5
set unit_right     76.5
set unit_bottom   -10.5
set unit_top       13.5
set rail_inset     0.5
set rail_gap       0.3       ;# half the 0.6 um wide-metal space

# capacitor parts, 3 x 27.2 x 14.3 um = 1.75 pF to VSS and
# 27.2 x 18.4 um = 0.75 pF to the gate
set mim_w          27.2
set mim_l          14.3
set gate_mim_l     18.4
set mim_pitch      32.8
set gate_mim_x     61.8      ;# 1.8 um from the last rail part, room for the Metal5 split
set mim_top        10.8      ;# common top edge of every part
set plate_margin   0.6       ;# Metal5 beyond the MIM (MIM.c)
set gate_stack_w   2.0       ;# Metal2 to Metal5 at the coupling part

# Metal5 band that takes VDD up to TopMetal1
set band_bottom    12.0
set band_top       13.2

# TopMetal1 islands that take VSS up to TopMetal2, one in each MIM gap
set island_half    1.1
set island_bottom -8.5
set island_top     9.4
set island_clear   1.9       ;# TopMetal1 space, taken inside the MIM edge
set hole_top       11.45     ;# 0.6 um above the MIM (MIM.e)

# TopMetal2 slots
set slot_half      1.5
set slot_pitch     30.0
set slot_bottom   -8.3
set slot_top       9.5

# ============================================================================
# Helpers
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc strip_x {index} {
    global first_strip finger_pitch
    return [expr {$first_strip + $index * $finger_pitch}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ============================================================================
# Capacitor parts
# ============================================================================

load clamp_unit_cmim -quiet
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $mim_w l $mim_l doports 0]]

load clamp_unit_cgate -quiet
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $mim_w l $gate_mim_l doports 0]]

# ============================================================================
# Clamp transistor and capacitor parts
# ============================================================================

# The generator's vias are left out, since their Metal2 pads fail M2.d.
# diffcov 97 ends the strip Metal1 0.36 um short of the gate row (M1.e).
load clamp_unit -quiet
box values 0 0 0 0
sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
    [list w $finger_width l $finger_length nf $fingers ccols $contact_cols \
         diffcov 97 guard 1 set_y_to_guard $guard_space \
         viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0]]

foreach index {-1 0 1} {
    box values 0 0 0 0
    getcell clamp_unit_cmim child 0 0 parent [expr {$index * $mim_pitch}]um \
        [expr {$mim_top - $mim_l / 2}]um
}
box values 0 0 0 0
getcell clamp_unit_cgate child 0 0 parent ${gate_mim_x}um [expr {$mim_top - $gate_mim_l / 2}]um

# The rails and the VSS plate end at the row, which leaves the right end
# for the coupling part's own Metal5.
set left       [strip_x 0]
set right      [strip_x $fingers]
set rail_left  [expr {$unit_left + $rail_inset}]
set rail_right [expr {-$rail_left}]
set gate_left  [expr {$gate_mim_x - $mim_w / 2 - $plate_margin}]
set gate_right [expr {$unit_right - $rail_inset}]

# ============================================================================
# Current rating
# ============================================================================

# The kit gives DC limits only (11 years at 105 C). They are applied to the
# 100 ns pulse unchanged, with 0.4 mA a cut for Via1 to Via4, 1.4 mA for
# TopVia1 and 10 mA for TopVia2. The scarcest cuts are the 80 TopVia1 under
# the VSS islands, rated 112 mA against the unit's 62.5 mA.

# ============================================================================
# Strips
# ============================================================================

# Even strips, both ends included, are sources on VSS and odd strips drains
# on VDD. Each strip rises to its rail over its own half of the finger.
set via_half [expr {$strip_half - 0.11}]
for {set index 0} {$index <= $fingers} {incr index} {
    set x [strip_x $index]
    rect m2   [expr {$x - $strip_half}] -$strip_end [expr {$x + $strip_half}] $strip_end
    rect via1 [expr {$x - $via_half}] [expr {0.15 - $strip_end}] \
              [expr {$x + $via_half}] [expr {$strip_end - 0.15}]
    if {$index % 2 == 0} {
        rect via2 [expr {$x - $via_half}] [expr {0.1 - $strip_end}] [expr {$x + $via_half}] -0.8
    } else {
        rect via2 [expr {$x - $via_half}] 0.8 [expr {$x + $via_half}] [expr {$strip_end - 0.1}]
    }
}

# end sources to the ptap ring
rect m1 [expr {$left - 1.25}]  -2.0 [expr {$left - 0.5}]   2.0
rect m1 [expr {$right + 0.5}]  -2.0 [expr {$right + 1.25}] 2.0

# ============================================================================
# Gate bus
# ============================================================================

# Every finger is contacted at both poly ends. Each contact row is widened
# to take vias to a Metal2 bus, and both buses join the full-height Metal2
# straps at the two ends of the row, which abutted units share.
foreach side {1 -1} {
    set m1_low  [expr {min($side * $gate_m1_inner, $side * $gate_m1_outer)}]
    set m1_high [expr {max($side * $gate_m1_inner, $side * $gate_m1_outer)}]
    set m2_low  [expr {min($side * $gate_m2_inner, $side * $gate_m2_outer)}]
    set m2_high [expr {max($side * $gate_m2_inner, $side * $gate_m2_outer)}]
    rect m1   $left $m1_low $right $m1_high
    rect m2   [expr {-$gate_strap_x - $gate_strap_w}] $m2_low \
              [expr {$gate_strap_x + $gate_strap_w}] $m2_high
    rect via1 [expr {$left + 0.2}] [expr {$m1_low + 0.06}] \
              [expr {$right - 0.2}] [expr {$m1_high - 0.06}]
}
foreach side {-1 1} {
    set inner [expr {$side * $gate_strap_x}]
    set outer [expr {$side * ($gate_strap_x + $gate_strap_w)}]
    rect m2 [expr {min($inner, $outer)}] $unit_bottom [expr {max($inner, $outer)}] $unit_top
}

# coupling part from the right strap
set stack_right  [expr {$gate_left + $gate_stack_w}]
set stack_bottom [expr {$mim_top - $gate_mim_l}]
rect m2 $gate_strap_x $stack_bottom $stack_right $mim_top
foreach layer {m3 m4} {
    rect $layer $gate_left $stack_bottom $stack_right $mim_top
}
foreach via {via2 via3 via4} {
    rect $via [expr {$gate_left + 0.2}] [expr {$stack_bottom + 0.2}] \
              [expr {$stack_right - 0.2}] [expr {$mim_top - 0.2}]
}

# ============================================================================
# Rails
# ============================================================================

# 62.5 mA against JMAXM3/M4 2 mA/um: it crosses each 94 um rail, 0.7 mA/um.
foreach layer {m3 m4} {
    rect $layer $rail_left [expr {$unit_bottom + $rail_gap}] $rail_right -$rail_gap
    rect $layer $rail_left $rail_gap $rail_right $band_top
}
rect via3 [expr {$rail_left + 0.4}] [expr {$unit_bottom + 0.7}] [expr {$rail_right - 0.4}] -0.8
rect via3 [expr {$rail_left + 0.4}] 0.8 [expr {$rail_right - 0.4}] [expr {$band_bottom - 0.4}]

# ============================================================================
# Metal5
# ============================================================================

# The rail parts' bottom plates are merged across the gaps into one VSS
# plate, which carries at most 21 mA to an island across 21.6 um (JMAXM5
# 2 mA/um). It keeps its full height below the shorter parts to reach the
# VSS rail.
set plate_bottom [expr {$unit_bottom + $rail_gap}]
set plate_top    [expr {$mim_top + $plate_margin}]
rect m5   $rail_left $plate_bottom $rail_right $plate_top
rect via4 [expr {$rail_left + 0.4}] [expr {$plate_bottom + 0.4}] [expr {$rail_right - 0.4}] -0.8

# gate plate
rect m5 $gate_left [expr {$mim_top - $gate_mim_l - $plate_margin}] $gate_right $plate_top

# VDD band above the plates
rect m5   $rail_left $band_bottom $rail_right $band_top
rect via4 [expr {$rail_left + 0.06}] [expr {$band_bottom + 0.06}] \
          [expr {$rail_right - 0.06}] [expr {$band_top - 0.06}]
rect via5 $rail_left $band_bottom $rail_right $band_top

# ============================================================================
# TopMetal1 strap (VDD)
# ============================================================================

# 1 A against JMAXM6 15 mA/um: 8.9 mA/um over the 112 um beside the islands.
rect m6 $unit_left $unit_bottom $unit_right $unit_top
foreach side {-1 1} {
    set x [expr {$side * $mim_pitch / 2}]
    clear m6 [expr {$x - $island_half - $island_clear}] $unit_bottom \
             [expr {$x + $island_half + $island_clear}] $hole_top
    rect m6   [expr {$x - $island_half}] $island_bottom [expr {$x + $island_half}] $island_top
    rect via5 [expr {$x - $island_half + 0.32}] [expr {$island_bottom + 0.32}] \
              [expr {$x + $island_half - 0.32}] [expr {$island_top - 0.32}]
    rect via6 [expr {$x - $island_half}] $island_bottom [expr {$x + $island_half}] $island_top
}

# ============================================================================
# TopMetal2 strap (VSS)
# ============================================================================

# 1 A against JMAXM7 16 mA/um: 8.9 mA/um over the 112 um beside the slots.
# The slots keep every solid stretch under 30 um wide (Slt.c).
rect m7 $unit_left $unit_bottom $unit_right $unit_top
foreach index {-1 0 1 2} {
    set x [expr {$index * $slot_pitch}]
    clear m7 [expr {$x - $slot_half}] $slot_bottom [expr {$x + $slot_half}] $slot_top
}

# ============================================================================
# Ports
# ============================================================================

port_label VDD  m6 -10.0 11.0 10.0 13.0 1
port_label VSS  m7 -10.0 11.0 10.0 13.0 2
port_label gate m2 [expr {-$gate_strap_x - $gate_strap_w}] -1.0 -$gate_strap_x 1.0 3

# ============================================================================
# Output
# ============================================================================

select top cell
gds write build/layout/clamp_unit.gds
quit -noprompt
