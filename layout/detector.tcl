# ----------------------------------------------------------------------------
# detector.tcl  layout of the fast and slow edge detector
# ----------------------------------------------------------------------------

# A failed run must not leave the previous GDS behind.
set gds build/layout/detector.gds
file delete -force $gds

# ============================================================================
# Helpers
# ============================================================================

# Cells are named after their generator, as magic::gencell names them,
# because res_layers.py tells rhigh from rppd by the cell name.
proc device {name generator params} {
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
}

proc place {name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut from Metal level to level + 1
proc via {level x y {lower 0.2}} {
    set upper [expr {$level + 1}]
    if {$lower > 0} {
        rect m$level [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
    }
    rect m$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m3_to_m5 {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
    via 3 $x $y
    via 4 $x [expr {$y + 0.6}]
}

# TopVia1 needs 0.1 um of Metal5 and 0.42 um of TopMetal1 around its cut.
# The TopMetal1 above it is painted by the caller.
proc m3_to_tm1 {x y} {
    m3_to_m5 $x $y
    rect m5 [expr {$x - 1.0}] [expr {$y + 0.2}] [expr {$x + 1.0}] [expr {$y + 2.2}]
    rect via5 [expr {$x - 0.31}] [expr {$y + 1.39}] [expr {$x + 0.31}] [expr {$y + 2.01}]
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ============================================================================
# Devices
# ============================================================================

set mos {l 0.13 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}
set res {bar 0 guard 0 vias 0 doports 0}

device sg13_lv_nmos_set sg13_lv_nmos [dict merge $mos {w 1 nf 1}]
device sg13_lv_pmos_set sg13_lv_pmos [dict merge $mos {w 3 nf 2}]
device rhigh_fast       rhigh        [dict merge $res {w 1 l 11}]
device rhigh_slow       rhigh        [dict merge $res {w 0.5 l 12}]

# Both caps are split into 25.8 um plates, under the generator's 30 um limit.
device cap_cmim_fast    cap_cmim     {w 25.8 l 25.8 nx 1 ny 2 doports 0}
device cap_cmim_slow    cap_cmim     {w 25.8 l 25.8 nx 2 ny 2 doports 0}

# ============================================================================
# Placement
# ============================================================================

load detector

place sg13_lv_nmos_set  3.0  5.0
place sg13_lv_pmos_set  8.5  9.0
place rhigh_fast       16.0  9.0

# slow resistor as seven equal 12 um segments in series
set segments 7
for {set index 0} {$index < $segments} {incr index} {
    place rhigh_slow [expr {32.0 + 2.0 * $index}] 9.0
}

place cap_cmim_fast 14.0 49.6
place cap_cmim_slow 58.3 49.6

# ============================================================================
# Rails
# ============================================================================

# VSS below the devices, VDD between them and the caps
rect m2 0.5  0.0 85.6  1.0
rect m2 0.5 17.0 85.6 18.0

# ============================================================================
# Set NMOS
# ============================================================================

# source to the ptap ring
rect m1 3.385 4.8 3.685 5.2

# ring to VSS
rect m1 2.8 3.5 3.2 3.99
via 1 3.0 3.7 0
rect m2 2.8 0.5 3.2 3.9

# The bottom gate bar alone is under the Metal1 minimum area.
rect m1 2.7 4.2 3.3 4.36

# drain to on_b
via 1 2.745 5.0
rect m2 1.7 4.8 2.945 5.2

# The gate bar sits 0.21 um from the ring and the drain, so its pad only
# grows to 0.21 um tall.
rect m1 2.745 5.61 3.255 5.82
via 1 3.0 5.715 0
rect m2 2.8 5.515 3.2 7.2

# ============================================================================
# Set PMOS
# ============================================================================

# outer fingers as sources, to the ring
rect m1 7.56 8.8 7.86 9.2
rect m1 9.14 8.8 9.44 9.2

# ring to VDD
rect m1 7.0 8.8 7.56 9.2
via 1 7.2 9.0 0
rect m2 7.0 8.8 7.4 17.5

# middle finger as drain, to on
via 1 8.5 9.0
rect m2 8.3 8.8 11.0 9.2

# gate to detb
rect m1 7.99 10.61 9.01 10.82
via 1 8.5 10.715 0
rect m2 8.3 10.515 14.2 10.915
via 2 14.0 10.715

# ============================================================================
# Fast edge RC
# ============================================================================

# resistor from VDD to detb, end pads widened for the vias
rect m1 15.52 14.63 16.48 14.93
via 1 16.0 14.78 0
rect m2 15.8 14.58 16.2 17.5
rect m1 15.52 3.07 16.48 3.37
via 1 16.0 3.22 0
rect m2 13.8 3.02 16.2 3.42
via 2 14.0 3.22

# detb up to the top plates, VSS up to the bottom plates
rect m3 13.8 3.02 14.2 18.8
m3_to_tm1 14.0 18.6
rect m6 13.18 19.4 14.82 22.0

via 2 1.5 0.5
rect m3 1.3 0.3 1.7 18.8
m3_to_m5 1.5 18.6
rect m5 1.0 19.0 2.0 22.3

# ============================================================================
# Slow edge RC
# ============================================================================

# segments joined at alternate ends
set top    [expr {9.0 + 6.28}]
set bottom [expr {9.0 - 6.28}]
for {set index 0} {$index < $segments - 1} {incr index} {
    set y [expr {$index % 2 == 0 ? $top : $bottom}]
    set x [expr {32.0 + 2.0 * $index}]
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 2.23}] [expr {$y + 0.15}]
}

# first segment to VSS
rect m1 31.77 [expr {$bottom - 0.15}] 32.23 [expr {$bottom + 0.15}]
via 1 32.0 $bottom 0
rect m2 31.8 0.5 32.2 [expr {$bottom + 0.2}]

# last segment to dets, then up to the bottom plates
rect m1 43.77 [expr {$top - 0.15}] 44.23 [expr {$top + 0.15}]
via 1 44.0 $top 0
rect m2 43.8 [expr {$top - 0.2}] 44.2 [expr {$top + 0.6}]
via 2 44.0 [expr {$top + 0.4}]
rect m3 43.8 [expr {$top + 0.2}] 44.2 18.8
m3_to_m5 44.0 18.6
rect m5 43.5 19.0 44.5 22.3

# Columns of the slow caps are joined on Metal5 and, below the array, on
# TopMetal1. The TopMetal1 bar keeps 1.7 um from the plates to avoid a notch.
rect m5 58.0 22.3 58.6 76.9
rect m6 43.68 19.4 72.92 21.4
rect m6 43.68 21.4 45.32 22.0
rect m6 71.28 21.4 72.92 22.0

# top plates to VDD
m3_to_tm1 72.1 18.6
rect m3 71.9 17.3 72.3 18.8
via 2 72.1 17.5

# ============================================================================
# Ports
# ============================================================================

port_label VDD  m2 40.0 17.5
port_label VSS  m2 40.0  0.5
port_label on   m2 10.8  9.0
port_label on_b m2  1.9  5.0
port_label detb m3 14.0 12.0
port_label dets m3 44.0 17.0
port_label sets m2  3.0  7.0

gds write $gds
quit -noprompt
