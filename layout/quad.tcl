source [file join [file dirname [info script]] ports.tcl]

proc draw_quad {} {
    set rect {{layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}

    # DEVICES
    # Each switch is two pieces of nine 2 um fingers, each piece inside its own Metal1 gate ring
    load quad_switch -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] {
        w 2 l 0.13 nf 9 guard 0 gate_ring 1 conn_gates 1 viagate 0 doports 0}]
    load quad_dummy -silent
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] {
        w 2 l 0.13 nf 2 guard 0 gate_ring 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0}]
    load quad -silent

    # PLACEMENT
    # Common-centroid cross with row 1 as xm1 xm4 xm3 xm2 and row 2 as xm2 xm3 xm4 xm1, so each switch sits on a diagonal
    set columns {-9.6 -3.2 3.2 9.6}
    set row_y {2.5 -2.5}
    set rows {{xm1 xm4 xm3 xm2} {xm2 xm3 xm4 xm1}}
    set gate {xm1 LOP xm2 LON xm3 LOP xm4 LON}
    foreach y $row_y {
        foreach x $columns {
            box values ${x}um ${y}um ${x}um ${y}um
            getcell quad_switch child 0 0
        }
        foreach x {-14.0 14.0} {
            box values ${x}um ${y}um ${x}um ${y}um
            getcell quad_dummy child 0 0
        }
    }

    # SUBSTRATE TIE RING
    foreach {x1 y1 x2 y2} {-17.5 6.8 17.5 7.3  -17.5 -7.3 17.5 -6.8  -17.5 -7.3 -17.0 7.3  17.0 -7.3 17.5 7.3} {
        apply $rect psd $x1 $y1 $x2 $y2
        apply $rect m1 $x1 $y1 $x2 $y2
        apply $rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # DUMMIES
    # End dummies have gate, source and drain under one Metal1 plate tied to the ring
    foreach y $row_y {
        apply $rect m1 -17.2 [expr {$y - 1.37}] -13.0 [expr {$y + 1.37}]
        apply $rect m1 13.0 [expr {$y - 1.37}] 17.2 [expr {$y + 1.37}]
    }

    # SOURCE AND DRAIN FINGERS
    # Drains run on Metal2 to the outer channels and sources to the middle one, mirrored between the rows
    foreach y $row_y outward {1 -1} {
        foreach x $columns {
            for {set k 0} {$k < 10} {incr k} {
                set strip [expr {$x - 2.295 + 0.51 * $k}]
                if {$k % 2 == 0} {
                    set reach [expr {$y + $outward * 1.6}]
                } else {
                    set reach [expr {$y - $outward * 1.6}]
                }
                apply $rect m2 [expr {$strip - 0.1}] [expr {min($y, $reach)}] \
                    [expr {$strip + 0.1}] [expr {max($y, $reach)}]
            }
        }
    }

    # DRAIN STRAPS
    # IFQP plates sit top left and bottom right, IFQN plates top right and bottom left, each with Via2 to its IF track
    set drain_plates {
        IFQP  {-9.6 4.0 5.12  -3.2 4.0 5.12  3.2 -6.0 -4.88  9.6 -6.0 -4.88}
        IFQN  {3.2 4.0 4.0  9.6 4.0 4.0  -9.6 -6.0 -6.0  -3.2 -6.0 -6.0}
    }
    foreach {net plates} $drain_plates {
        foreach {x plate track} $plates {
            apply $rect m2 [expr {$x - 2.45}] $plate [expr {$x + 2.45}] [expr {$plate + 2.0}]
            apply $rect via2 [expr {$x - 2.3}] [expr {$track + 0.15}] [expr {$x + 2.3}] [expr {$track + 0.75}]
        }
    }

    # SOURCE STRAPS
    # One plate a column joins the sources of both rows, RFP in the outer columns and RFN in the inner ones
    foreach {x track} {-9.6 0.12  -3.2 -1.0  3.2 -1.0  9.6 0.12} {
        apply $rect m2 [expr {$x - 2.45}] -1.0 [expr {$x + 2.45}] 1.0
        apply $rect via2 [expr {$x - 2.3}] [expr {$track + 0.15}] [expr {$x + 2.3}] [expr {$track + 0.75}]
    }

    # IF AND RF TRACKS
    # Each IF net takes one outer and one inner Metal3 track and climbs on Metal4 at its own edge, and RF runs in the middle
    foreach {y1 y2} {5.12 6.0  4.0 4.88  -4.88 -4.0  -6.0 -5.12} {
        apply $rect m3 -16.4 $y1 16.4 $y2
    }
    foreach {y1 y2} {0.12 1.0  -1.0 -0.12} {
        apply $rect m3 -12.5 $y1 12.5 $y2
    }
    foreach {x1 x2 taps} {-16.4 -15.2 {5.12 -4.88}  15.2 16.4 {4.0 -6.0}} {
        apply $rect m4 $x1 -6.0 $x2 6.0
        foreach track $taps {
            apply $rect via3 [expr {$x1 + 0.15}] [expr {$track + 0.15}] [expr {$x2 - 0.15}] [expr {$track + 0.75}]
        }
    }

    # LO TRACKS
    # LOP takes the upper Metal4 track of each row and LON the lower one, and each climbs on Metal5 at its own edge
    foreach y $row_y rowlist $rows {
        set lo_center [dict create LOP [expr {$y + 0.6}] LON [expr {$y - 0.6}]]
        foreach center [dict values $lo_center] {
            apply $rect m4 -14.6 [expr {$center - 0.25}] 14.6 [expr {$center + 0.25}]
        }
        foreach x $columns device $rowlist {
            set center [dict get $lo_center [dict get $gate $device]]
            foreach side {-1 1} {
                set tap [expr {$x + $side * 2.865}]
                foreach {layer half_width half_height} {
                    m1 0.24 0.3  m2 0.17 0.3  m3 0.17 0.3  via1 0.1 0.2  via2 0.1 0.2  via3 0.1 0.2
                } {
                    apply $rect $layer [expr {$tap - $half_width}] [expr {$center - $half_height}] \
                        [expr {$tap + $half_width}] [expr {$center + $half_height}]
                }
            }
        }
        foreach {net x1 x2} {LOP -14.6 -13.4  LON 13.4 14.6} {
            set center [dict get $lo_center $net]
            apply $rect via4 [expr {$x1 + 0.15}] [expr {$center - 0.15}] [expr {$x2 - 0.15}] [expr {$center + 0.15}]
        }
    }
    apply $rect m5 -14.6 -3.5 -13.4 3.5
    apply $rect m5 13.4 -3.5 14.6 3.5

    # PORTS
    write_with_ports quad {
        RFP  m3 -12.5 0.12 -11.5 1.0
        RFN  m3 -12.5 -1.0 -11.5 -0.12
        LOP  m5 -14.6 -0.5 -13.4 0.5
        LON  m5 13.4 -0.5 14.6 0.5
        IFQP m4 -16.4 -0.5 -15.2 0.5
        IFQN m4 15.2 -0.5 16.4 0.5
        VSS  m1 -17.5 -0.5 -17.0 0.5
    }
}

if {[info exists argv] && [lindex $argv end] eq [info script]} {
    draw_quad
    quit -noprompt
}
