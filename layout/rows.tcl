# ----------------------------------------------------------------------------
# rows.tcl  shared drawing helpers and two-row transistor placement
# ----------------------------------------------------------------------------

# The procedures work on global variables, as the block scripts that source
# this file do. A block sets track_pitch, column_pitch and device_gap before
# it calls the row procedures.

# ============================================================================
# Drawing helpers
# ============================================================================

# um on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# painted rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# subcell instance
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# one cut
# Cuts are painted last, so that no later metal covers one.
proc via {level x y {half 0.1}} {
    lappend ::cuts [list $level $x $y $half]
}

# deferred cuts
proc paint_cuts {} {
    foreach item $::cuts {
        lassign $item level x y half
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# tap strip
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# port label
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# generator cell
# Draws a generator cell with its terminal labels, then reads and removes
# them, so that the cell keeps no duplicate finger labels.
proc generate {cell generator params} {
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params]
    select top cell
    set found [dict create bounds [box values]]
    set ::bounds($cell) [dict get $found bounds]
    box values -500um -500um 500um 500um
    select area labels
    foreach text [setlabel text] where [setlabel box] {
        if {![dict exists $found $text]} {
            dict set found $text [lrange $where 0 1]
        }
    }
    erase labels
    select clear
    return $found
}

# width and height of a generated cell
proc size {cell} {
    lassign $::bounds($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# top plate island
# TopVia1 needs 0.1 um of Metal5 and 0.42 um of TopMetal1 around its cut.
# The TopMetal1 over it is painted by the caller.
proc island {net x y} {
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.3}] [expr {$x + 1.0}] [expr {$y + 0.7}]
    via 5 $x $y 0.31
    set ::column($net) $x
    lappend ::plate_vias($net) [expr {$y - 0.9}]
}

# ============================================================================
# Transistor cells
# ============================================================================

# one cell for each transistor
# The generator's vias are left out, since their Metal2 pads fail M2.d. The
# gate is contacted on the side away from the source and drain wiring.
proc draw_transistors {prefix transistors} {
    global mos
    foreach {device type w l nf drain gate source} $transistors {
        set generator [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set params [list w $w l $l nf $nf guard 0 doports 1 \
            viasrc 0 viadrn 0 viagate 0 conn_gates [expr {$nf > 1}] \
            topc [expr {$type eq "p"}] botc [expr {$type eq "n"}]]
        set labels [generate ${prefix}_$device $generator $params]
        set first  [dict get $labels [expr {$nf > 1 ? "D0" : "D"}]]
        set second [dict get $labels [expr {$nf > 1 ? "S1" : "S"}]]
        lassign [dict get $labels bounds] x1 y1 x2 y2

        set mos($device,type)   $type
        set mos($device,nets)   [list $drain $gate $source]
        set mos($device,nf)     $nf
        set mos($device,strip)  [lindex $first 0]
        set mos($device,pitch)  [expr {[lindex $second 0] - [lindex $first 0]}]
        set mos($device,centre) [lindex $first 1]
        set mos($device,half)   [expr {max($w, 0.3) / 2.0}]   ;# contacts widen narrow fingers
        set mos($device,gate)   [lindex [dict get $labels G] 1]
        set mos($device,width)  [expr {$x2 - $x1}]
    }
}

# ============================================================================
# Channels
# ============================================================================

# Four channels of Metal3 tracks, one track for each net: NMOS gates below
# the NMOS row, NMOS and PMOS sources and drains between the rows, and PMOS
# gates above the PMOS row. Metal2 stubs rise to the tracks, and Metal4
# columns join the tracks of a net in different channels.

# net on a channel
proc channel_net {channel net} {
    if {$net ni $::channel_nets($channel)} {
        lappend ::channel_nets($channel) $net
    }
}

# channels of the transistor nets
proc start_channels {transistors} {
    global channels channel_nets terminals
    set channels {gate_n drain_n drain_p gate_p}
    foreach channel $channels {
        set channel_nets($channel) {}
        set terminals($channel) {}
    }
    channel_net gate_n VSS
    channel_net gate_p VDD
    foreach {device type w l nf drain gate source} $transistors {
        channel_net gate_$type $gate
        channel_net drain_$type $drain
        channel_net drain_$type $source
    }
}

# track centre
proc track_y {channel net} {
    return [expr {$::first_track($channel) \
        + [lsearch $::channel_nets($channel) $net] * $::track_pitch}]
}

# last track centre
proc channel_last {channel} {
    return [expr {$::first_track($channel) \
        + ([llength $::channel_nets($channel)] - 1) * $::track_pitch}]
}

# stub to a track
proc terminal {channel net x y} {
    lappend ::terminals($channel) [list $net $x $y]
}

# ============================================================================
# Rows
# ============================================================================

# row heights
# Heights, bottom to top. NMOS are aligned at the top of the diffusion and
# PMOS at the bottom, next to their source and drain channels, and the gate
# legs take up the difference.
proc stack_rows {transistors} {
    global mos track_pitch first_track
    global ptap_low ptap_high gate_via_n nmos_top drain_via_n
    global drain_via_p pmos_bottom gate_via_p ntap_low ntap_high
    global block_top block_middle

    set drop 0
    set rise 0
    foreach {device type w l nf drain gate source} $transistors {
        set edge [expr {$mos($device,centre) + ($type eq "n" ? 1 : -1) * $mos($device,half)}]
        if {$type eq "n"} {
            set drop [expr {max($drop, $edge - $mos($device,gate))}]
        } else {
            set rise [expr {max($rise, $mos($device,gate) - $edge)}]
        }
    }

    set first_track(gate_n)  0.3
    set ptap_low             [expr {[channel_last gate_n] + 0.8}]
    set ptap_high            [expr {$ptap_low + 0.4}]
    set gate_via_n           [expr {$ptap_high + 0.55}]
    set nmos_top             [expr {$gate_via_n + 0.4 + $drop}]
    set drain_via_n          [expr {$nmos_top + 0.45}]
    set first_track(drain_n) [expr {$drain_via_n + 0.9}]
    set first_track(drain_p) [expr {[channel_last drain_n] + $track_pitch}]
    set drain_via_p          [expr {[channel_last drain_p] + 0.9}]
    set pmos_bottom          [expr {$drain_via_p + 0.45}]
    set gate_via_p           [expr {$pmos_bottom + 0.4 + $rise}]
    set ntap_low             [expr {$gate_via_p + 0.55}]
    set ntap_high            [expr {$ntap_low + 0.4}]
    set first_track(gate_p)  [expr {$ntap_high + 0.9}]

    set block_top    [expr {[channel_last gate_p] + 0.3}]
    set block_middle [expr {$block_top / 2.0}]
}

# link columns
# Nets in more than one channel get a Metal4 column at the west end of the
# rows. The columns of the capacitor nets are set where their plates are
# placed, so those nets are left out here.
proc link_columns {capacitor_nets} {
    global channels channel_nets column column_pitch rows_left

    set every_net {}
    foreach channel $channels {
        lappend every_net {*}$channel_nets($channel)
    }

    set x 0.4
    foreach net [lsort -unique $every_net] {
        if {$net in $capacitor_nets} {
            continue
        }
        set count 0
        foreach channel $channels {
            if {$net in $channel_nets($channel)} {incr count}
        }
        if {$count > 1} {
            set column($net) $x
            set x [expr {$x + $column_pitch}]
        }
    }
    set rows_left [expr {$x + 0.4}]
}

# ============================================================================
# Transistors
# ============================================================================

# groups along both rows
proc place_groups {prefix groups} {
    global mos rows_left device_gap nmos_right pmos_right
    global nmos_top pmos_bottom drain_via_n drain_via_p gate_via_n gate_via_p

    set cursor(n) $rows_left
    set cursor(p) $rows_left
    foreach {group nmos pmos} $groups {
        set start [expr {max($cursor(n), $cursor(p))}]
        set cursor(n) $start
        set cursor(p) $start
        foreach device [concat $nmos $pmos] {
            set type $mos($device,type)
            set x [expr {$cursor($type) + $mos($device,width) / 2.0}]
            set cursor($type) [expr {$x + $mos($device,width) / 2.0 + $device_gap}]
            lassign $mos($device,nets) drain gate source

            if {$type eq "n"} {
                set y [expr {$nmos_top - $mos($device,centre) - $mos($device,half)}]
                set drain_via $drain_via_n
                set gate_via  $gate_via_n
                set outward   1
            } else {
                set y [expr {$pmos_bottom - $mos($device,centre) + $mos($device,half)}]
                set drain_via $drain_via_p
                set gate_via  $gate_via_p
                set outward   -1
            }
            place ${prefix}_$device $x $y

            # strips out to the via row, even strips drains
            set centre [expr {$y + $mos($device,centre)}]
            set end [expr {$drain_via + $outward * 0.15}]
            for {set k 0} {$k <= $mos($device,nf)} {incr k} {
                set strip [expr {$x + $mos($device,strip) + $k * $mos($device,pitch)}]
                rect m1 [expr {$strip - 0.13}] [expr {min($centre, $end)}] \
                        [expr {$strip + 0.13}] [expr {max($centre, $end)}]
                terminal drain_$type [expr {$k % 2 == 0 ? $drain : $source}] $strip $drain_via
            }

            # gate leg out to the via row
            set pad [expr {$y + $mos($device,gate)}]
            set end [expr {$gate_via - $outward * 0.15}]
            rect m1 [expr {$x - 0.13}] [expr {min($pad, $end)}] [expr {$x + 0.13}] [expr {max($pad, $end)}]
            terminal gate_$type $gate $x $gate_via
        }
    }
    set nmos_right [expr {$cursor(n) - $device_gap}]
    set pmos_right [expr {$cursor(p) - $device_gap}]
}

# ptap under the whole NMOS row, ntap over the whole PMOS row
proc draw_taps {} {
    global rows_left nmos_right pmos_right pmos_bottom
    global ptap_low ptap_high ntap_low ntap_high

    set tap_left [expr {$rows_left - 0.6}]

    tap p $tap_left $ptap_low [expr {$nmos_right + 0.6}] $ptap_high
    foreach x [list [expr {$tap_left + 0.2}] [expr {$nmos_right + 0.4}]] {
        terminal gate_n VSS $x [expr {($ptap_low + $ptap_high) / 2.0}]
    }

    rect nwell [expr {$tap_left - 0.4}] [expr {$pmos_bottom - 0.6}] \
               [expr {$pmos_right + 1.0}] [expr {$ntap_high + 0.5}]
    tap n $tap_left $ntap_low [expr {$pmos_right + 0.6}] $ntap_high
    foreach x [list [expr {$tap_left + 0.2}] [expr {$pmos_right + 0.4}]] {
        terminal gate_p VDD $x [expr {($ntap_low + $ntap_high) / 2.0}]
    }
}

# ============================================================================
# Wiring
# ============================================================================

# Metal3 tracks and the Metal2 stubs up to them
proc draw_tracks {} {
    global channels channel_nets terminals column column_tracks track_start

    foreach channel $channels {
        foreach net $channel_nets($channel) {
            set span {}
            foreach item $terminals($channel) {
                lassign $item name x y
                if {$name eq $net} {lappend span $x}
            }
            set y [track_y $channel $net]
            if {[info exists column($net)]} {
                lappend span $column($net)
                lappend column_tracks($net) $y
            }
            set low  [expr {min([tcl::mathfunc::min {*}$span] - 0.3, [tcl::mathfunc::max {*}$span] - 0.7)}]
            set high [expr {max([tcl::mathfunc::max {*}$span] + 0.3, $low + 1.0)}]
            rect m3 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
            set track_start($channel,$net) $low
        }
        foreach item $terminals($channel) {
            lassign $item net x from
            set to [track_y $channel $net]
            rect m2 [expr {$x - 0.1}] [expr {min($from, $to) - 0.15}] [expr {$x + 0.1}] [expr {max($from, $to) + 0.15}]
            via 1 $x $from
            via 2 $x $to
        }
    }
}

# Metal4 columns down to the tracks and up to the plates
proc draw_columns {} {
    global column column_tracks plate_vias

    foreach net [array names column] {
        set x $column($net)
        set tracks {}
        set plate {}
        if {[info exists column_tracks($net)]} {
            set tracks $column_tracks($net)
        }
        if {[info exists plate_vias($net)]} {
            set plate $plate_vias($net)
        }
        if {$tracks eq {}} {
            error "net $net has a column but no track"
        }
        set ys [concat $tracks $plate]
        rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach y $tracks {
            via 3 $x $y
        }
        foreach y $plate {
            via 4 $x $y
        }
    }
}

# ports on tracks
# Labels sit at the west end of a track, clear of its vias.
proc track_ports {ports} {
    foreach {name channel} $ports {
        port_label $name m3 [expr {$::track_start($channel,$name) + 0.1}] [track_y $channel $name]
    }
}
