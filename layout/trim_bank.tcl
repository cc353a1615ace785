source [file join [file dirname [info script]] ports.tcl]

proc draw_trim_bank {} {
    set rect {{layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }}
    set pad {{layer x y w h} {
        box values [expr {$x - $w / 2.0}]um [expr {$y - $h / 2.0}]um \
            [expr {$x + $w / 2.0}]um [expr {$y + $h / 2.0}]um
        paint $layer
    }}

    # DEVICES
    load trim_bank_var -silent
    sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] {
        w 3.55 l 0.5 nf 2 guard 0 topc 1 botc 0 conn_gates 1
        viasrc 0 viadrn 0 viagate 0 doports 0}]
    load trim_bank_mim -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {
        w 18 l 18 guard 0 doports 0}]
    load trim_bank_invp -silent
    sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] {
        w 1.0 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0}]
    load trim_bank_invn -silent
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] {
        w 0.3 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}]
    load trim_bank -silent

    # UNIT ARRAY
    # Three rows of five units, each bit symmetric about the middle unit: 3 2 3 2 3 / 3 1 0 1 3 / 3 2 3 2 3
    set pitch_x 22.0
    set pitch_y 20.0
    set bits {{3 2 3 2 3} {3 1 0 1 3} {3 2 3 2 3}}
    set columns {}
    foreach column {-2 -1 0 1 2} {
        lappend columns [expr {$column * $pitch_x}]
    }
    set rows [list $pitch_y 0.0 -$pitch_y]
    foreach y $rows {
        foreach x $columns {
            foreach cell {trim_bank_var trim_bank_mim} {
                box values ${x}um ${y}um ${x}um ${y}um
                getcell $cell child 0 0
            }
        }
    }

    # DUMMY RING
    # Shorted varactors just outside the outer bottom plates, all terminals on VDDA
    set ring_x 57.0
    set ring_y 30.0
    set dummies {}
    foreach x $columns {
        lappend dummies $x $ring_y 0 1 $x -$ring_y 0 -1
    }
    foreach y [concat $ring_y $rows -$ring_y] {
        lappend dummies -$ring_x $y -1 0 $ring_x $y 1 0
    }
    foreach {x y toward_x toward_y} $dummies {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell trim_bank_var child 0 0
        apply $rect m1 [expr {$x - 1.01}] [expr {$y - 1.8}] [expr {$x + 1.01}] [expr {$y + 1.98}]
        if {$toward_y != 0} {
            apply $rect m1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $toward_y * 3.5}]
        } else {
            apply $rect m1 $x [expr {$y - 0.3}] [expr {$x + $toward_x * 3.0}] [expr {$y + 0.3}]
        }
    }

    # WELL AND TAP RINGS
    # One N-well under the array and the inverter pMOS, ntap ring and row strips on VDDA, ptap ring on VSS
    apply $rect nwell -61.2 -36.1 61.2 34.4
    foreach {x1 y1 x2 y2} {-60.3 33.0 60.3 34.0  -60.3 -34.2 60.3 -33.2
                           -60.3 -34.2 -59.3 34.0  59.3 -34.2 60.3 34.0
                           -60.3 9.5 60.3 10.5  -60.3 -10.5 60.3 -9.5} {
        apply $rect nsd $x1 $y1 $x2 $y2
        apply $rect m1 $x1 $y1 $x2 $y2
        apply $rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    foreach {x1 y1 x2 y2} {-63.0 35.0 63.0 36.0  -63.0 -39.0 63.0 -38.0
                           -63.0 -39.0 -62.0 36.0  62.0 -39.0 63.0 36.0} {
        apply $rect psd $x1 $y1 $x2 $y2
        apply $rect m1 $x1 $y1 $x2 $y2
        apply $rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # UNIT WIRING
    # Gates up to the column's LOM line, sources and drains on a Metal2 bar to the bit line and the island
    foreach y $rows row_bits $bits {
        foreach x $columns bit $row_bits {
            # gate stack
            apply $rect m1 [expr {$x - 0.25}] [expr {$y + 1.82}] [expr {$x + 0.25}] [expr {$y + 2.55}]
            apply $rect m2 [expr {$x - 0.25}] [expr {$y + 2.05}] [expr {$x + 0.25}] [expr {$y + 2.55}]
            apply $pad via1 $x [expr {$y + 2.3}] 0.3 0.3
            apply $pad via2 $x [expr {$y + 2.3}] 0.3 0.3

            # source and drain bar
            foreach strip {-0.88 0.0 0.88} {
                apply $pad via1 [expr {$x + $strip}] [expr {$y - 1.5}] 0.25 0.3
            }
            apply $rect m2 [expr {$x - 5.25}] [expr {$y - 1.75}] [expr {$x + 10.75}] [expr {$y - 1.25}]
            if {$bit == 3 || $bit == 2} {
                apply $pad via2 [expr {$x - 5.0}] [expr {$y - 1.5}] 0.3 0.3
            } else {
                apply $pad via2 [expr {$x + 5.0}] [expr {$y - 1.5}] 0.3 0.3
            }
        }
    }

    # MIM TOP PLATES
    # Each top plate drops through a Metal5 island beside its bottom plate to the unit's bar
    foreach y $rows {
        foreach x $columns {
            set island [expr {$x + 10.5}]
            set bar [expr {$y - 1.5}]
            apply $pad via2 $island $bar 0.3 0.3
            apply $pad m3 $island $bar 0.5 0.5
            apply $pad via3 $island $bar 0.3 0.3
            apply $pad m4 $island $bar 0.5 0.5
            apply $pad via4 $island $bar 0.3 0.3
            apply $pad via5 $island $bar 0.62 0.62
            apply $rect m6 [expr {$x + 8.8}] [expr {$bar - 0.9}] [expr {$x + 11.2}] [expr {$bar + 0.9}]
        }
    }

    # VSS PLATE
    # Bottom plates join in columns, and bars above and below reach the ptap ring at the corners
    foreach x $columns {
        apply $rect m5 [expr {$x - 9.6}] -29.6 [expr {$x + 9.6}] 29.6
    }
    apply $rect m5 -63.0 29.6 63.0 31.6
    apply $rect m5 -63.0 -31.6 63.0 -29.6
    foreach x {-62.5 62.5} {
        foreach y {30.6 -30.6} {
            foreach layer {m2 m3 m4} {
                apply $pad $layer $x $y 1.0 1.0
            }
            foreach layer {via1 via2 via3 via4} {
                apply $pad $layer $x $y 0.6 0.6
            }
        }
    }

    # LOM TREE
    # Trunk down the middle column from the pin, a Metal4 spine on the middle row, a Metal3 branch each column
    foreach x $columns {
        set top [expr {$x == 0.0 ? 36.5 : [lindex $rows 0] + 2.55}]
        apply $rect m3 [expr {$x - 0.25}] [expr {[lindex $rows 2] + 2.05}] [expr {$x + 0.25}] $top
        apply $pad via3 $x 2.3 0.3 0.3
    }
    apply $rect m4 [expr {[lindex $columns 0] - 0.25}] 2.05 [expr {[lindex $columns end] + 0.25}] 2.55

    # BIT LINES
    # Metal3 lines down to one Metal4 rail a bit, the outer rows' bit at x - 5 and the middle row's at x + 5
    set rail_y {3 -31.0 2 -32.0 1 -33.0 0 -34.0}
    set taps {}
    foreach x $columns middle [lindex $bits 1] outer [lindex $bits 0] {
        set lines [list [expr {$x - 5.0}] $outer [lindex $rows 0]]
        if {$middle != $outer} {
            lappend lines [expr {$x + 5.0}] $middle [lindex $rows 1]
        }
        foreach {line bit row} $lines {
            set rail [dict get $rail_y $bit]
            apply $rect m3 [expr {$line - 0.25}] [expr {$rail - 0.25}] [expr {$line + 0.25}] [expr {$row - 1.25}]
            dict lappend taps $bit $line
        }
    }

    # INVERTERS
    # One a bit in a row under the rails, pMOS in the array's well, input down to its pin, output up to its rail
    set inverters {3 -33.0 2 -11.0 1 11.0 0 33.0}
    set p_y -35.35
    set n_y -37.2
    foreach {bit x} $inverters {
        box values ${x}um ${p_y}um ${x}um ${p_y}um
        getcell trim_bank_invp child 0 0
        box values ${x}um ${n_y}um ${x}um ${n_y}um
        getcell trim_bank_invn child 0 0

        # gates, supply and ground
        apply $rect m1 [expr {$x - 0.13}] [expr {$n_y + 0.195}] [expr {$x + 0.13}] [expr {$p_y - 0.545}]
        apply $rect m1 [expr {$x - 0.385}] [expr {$p_y - 0.335}] [expr {$x - 0.125}] -33.2
        apply $rect m1 [expr {$x - 0.385}] -38.0 [expr {$x - 0.125}] [expr {$n_y - 0.015}]

        # drains
        apply $rect m1 [expr {$x + 0.125}] [expr {$p_y - 0.335}] [expr {$x + 0.91}] [expr {$p_y - 0.175}]
        apply $rect m1 [expr {$x + 0.125}] [expr {$n_y - 0.175}] [expr {$x + 0.91}] [expr {$n_y - 0.015}]
        apply $rect m1 [expr {$x + 0.51}] [expr {$n_y - 0.175}] [expr {$x + 0.91}] [expr {$p_y - 0.175}]

        # input and output
        set middle [expr {($p_y + $n_y) / 2.0}]
        apply $pad via1 $x $middle 0.25 0.3
        apply $rect m2 [expr {$x - 0.2}] -39.3 [expr {$x + 0.2}] [expr {$middle + 0.25}]
        apply $pad via1 [expr {$x + 0.71}] $middle 0.3 0.3
        apply $pad m2 [expr {$x + 0.71}] $middle 0.5 0.5
        apply $pad via2 [expr {$x + 0.71}] $middle 0.3 0.3
        set rail [dict get $rail_y $bit]
        apply $rect m3 [expr {$x + 0.46}] [expr {$middle - 0.25}] [expr {$x + 0.96}] [expr {$rail + 0.25}]
        dict lappend taps $bit [expr {$x + 0.71}]
    }

    # RAILS
    dict for {bit lines} $taps {
        set rail [dict get $rail_y $bit]
        set left [expr {[::tcl::mathfunc::min {*}$lines] - 0.25}]
        set right [expr {[::tcl::mathfunc::max {*}$lines] + 0.25}]
        apply $rect m4 $left [expr {$rail - 0.25}] $right [expr {$rail + 0.25}]
        foreach line $lines {
            apply $pad via3 $line $rail 0.3 0.3
        }
    }

    # PORTS
    write_with_ports trim_bank {
        LOM   m3 -0.25 35.5 0.25 36.5
        TRIM0 m2 32.8 -39.3 33.2 -38.8
        TRIM1 m2 10.8 -39.3 11.2 -38.8
        TRIM2 m2 -11.2 -39.3 -10.8 -38.8
        TRIM3 m2 -33.2 -39.3 -32.8 -38.8
        VDDA  m1 -60.3 -0.5 -59.3 0.5
        VSS   m1 -63.0 -0.5 -62.0 0.5
    }
}

if {[info exists argv] && [lindex $argv end] eq [info script]} {
    draw_trim_bank
    quit -noprompt
}
