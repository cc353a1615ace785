proc draw_ota {} {
    drc off
    set saved_units [units]
    units internal
    set mosfet {{name type w l nf {extra {}}} {
        load $name -silent
        box values 0 0 0 0
        set options [list w $w l $l nf $nf guard 0 doports 0 conn_gates 1 viasrc 80 viadrn 80]
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $options $extra]
    }}
    set passive {{name type params} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params {guard 0 doports 0}]
    }}
    set place {{name x y {orient {}}} {
        load $name -silent
        select top cell
        set bbox [lmap value [box values] {magic::i2u $value}]
        load ota -silent
        if {$orient in {90 270}} {
            set llx [expr {$x - [lindex $bbox 3]}]
            set lly [expr {$y + [lindex $bbox 0]}]
        } else {
            set llx [expr {$x + [lindex $bbox 0]}]
            set lly [expr {$y + [lindex $bbox 1]}]
        }
        box values [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $llx] [format %.3fum $lly]
        getcell $name {*}$orient
    }}
    set rect {{layer x1 y1 x2 y2} {
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }}
    set via {{level x1 y1 x2 y2} {
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        sg13g2::via${level}_draw
    }}
    set stack {{from to x y} {
        for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
            box values [format %.3fum [expr {$x - 0.145}]] [format %.3fum [expr {$y - 0.3}]] \
                [format %.3fum [expr {$x + 0.145}]] [format %.3fum [expr {$y + 0.3}]]
            paint m$level
        }
        for {set level $from} {$level < $to} {incr level} {
            box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
                [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
            sg13g2::via${level}_draw
        }
    }}
    # Stripes of one parity (0 drains, 1 sources) onto an M3 strap across the device
    set strap {{x nf pitch parity y1 y2 {flip 1}} {
        set half [expr {$nf * $pitch / 2.0}]
        box values [format %.3fum [expr {$x - $half - 0.145}]] [format %.3fum $y1] \
            [format %.3fum [expr {$x + $half + 0.145}]] [format %.3fum $y2]
        paint m3
        for {set j $parity} {$j <= $nf} {incr j 2} {
            set stripe [expr {$x + $flip * ($j * $pitch - $half)}]
            box values [format %.3fum [expr {$stripe - 0.1}]] [format %.3fum [expr {$y1 + 0.05}]] \
                [format %.3fum [expr {$stripe + 0.1}]] [format %.3fum [expr {$y2 - 0.05}]]
            sg13g2::via2_draw
        }
    }}
    set tap {{kind x1 y1 x2 y2 {stacks {}}} {
        box values [format %.3fum [expr {$x1 + 0.07}]] [format %.3fum [expr {$y1 + 0.07}]] \
            [format %.3fum [expr {$x2 - 0.07}]] [format %.3fum [expr {$y2 - 0.07}]]
        paint ${kind}sc
        box grow e 0.05um
        box grow w 0.05um
        paint m1
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint ${kind}sd
        if {$stacks eq {}} {
            set spans [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
        } else {
            set spans [concat {*}[lmap x $stacks {list [expr {$x - 0.4}] [expr {$x + 0.4}]}]]
        }
        foreach {left right} $spans {
            box values [format %.3fum $left] [format %.3fum [expr {$y1 + 0.2}]] \
                [format %.3fum $right] [format %.3fum [expr {$y2 - 0.2}]]
            sg13g2::via1_draw
            sg13g2::via2_draw
        }
    }}
    set pin {{name layer x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
    }}

    # DEVICE CELLS
    apply $mosfet ota_load sg13_lv_pmos 2.5 0.4 50
    apply $mosfet ota_tail sg13_lv_pmos 2.5 0.4 20
    apply $mosfet ota_cmfb_tail sg13_lv_pmos 2.5 0.4 4
    apply $mosfet ota_pullup sg13_lv_pmos 2.5 0.4 2
    apply $mosfet ota_bias sg13_lv_pmos 2.5 0.4 1
    apply $mosfet ota_input sg13_lv_pmos 5 0.5 20
    apply $mosfet ota_dummy sg13_lv_pmos 5 0.5 2
    apply $mosfet ota_cmfb_input sg13_lv_pmos 5 0.25 4
    apply $mosfet ota_sink sg13_lv_nmos 4.32 0.7 17
    apply $mosfet ota_diode sg13_lv_nmos 4.23 0.7 3
    apply $mosfet ota_driver sg13_lv_nmos 5 0.35 80
    # Gate pads and drain and source pads of the switches grown to the minimum metal areas
    foreach {name type w pad} {ota_switch_n sg13_lv_nmos 0.5 0.47 ota_switch_p sg13_lv_pmos 1 0.72} {
        apply $mosfet $name $type $w 0.13 1 {viagate 0}
        foreach sign {-1 1} {
            apply $rect m1 -0.255 [expr {$sign * $pad - 0.105}] 0.255 [expr {$sign * $pad + 0.105}]
            apply $rect m2 [expr {$sign * 0.155}] -0.4 [expr {$sign * 0.355}] 0.4
        }
    }
    apply $passive ota_rsense rppd {w 0.5 l 48 bar 0}
    apply $passive ota_rdegen rppd {w 0.5 l 50 bar 0}
    apply $passive ota_rzero rppd {w 2 l 2.4 bar 0}
    apply $passive ota_cmiller cap_cmim {w 16.3 l 16.3}
    apply $passive ota_csense cap_cmim {w 7 l 7}
    load ota -silent

    # FIRST-STAGE AND OUTPUT LOADS
    # Mirror pairs about x = 0 on one VDDA well: bias diode, tail halves, CMFB tails, pull-ups, loads
    set y1 0.0
    apply $place ota_bias 0 $y1
    foreach side {-1 1} {
        apply $place ota_tail [expr {$side * 9.09}] $y1
        apply $place ota_cmfb_tail [expr {$side * 19.35}] $y1
        apply $place ota_pullup [expr {$side * 22.59}] $y1
        apply $place ota_load [expr {$side * 43.77}] $y1
    }
    apply $rect nwell -63.8 -1.56 63.8 3.6
    apply $tap n -63.3 2.3 63.3 3.3
    apply $rect m3 -63.4 0.2 63.4 3.3
    foreach {x nf} {0 1 -9.09 20 9.09 20 -19.35 4 19.35 4 -22.59 2 22.59 2 -43.77 50 43.77 50} {
        apply $strap $x $nf 0.78 1 0.2 0.75
        set half [expr {$nf * 0.39}]
        if {$nf == 1} {set half 0.255}
        apply $rect m2 [expr {$x - $half}] -2.0 [expr {$x + $half}] -1.4
        if {$x != 0} {
            apply $strap $x $nf 0.78 0 -0.75 -0.2
        }
    }
    apply $rect m2 -63.2 -2.35 63.2 -1.95
    apply $rect m3 -0.6 -2.35 -0.18 -0.2
    apply $via 2 -0.49 -0.7 -0.29 -0.25
    apply $via 2 -0.55 -2.3 -0.23 -2.0
    apply $pin IBIAS m2 -63.2 -2.35 -62.2 -1.95

    # INPUT PAIR
    # ABBA ABBA in 20-finger pieces on the tail well, shorted dummies at both ends
    # The tail strap runs between the two drain straps and reaches its tap on M4, so no tail metal lies over a gate line
    set y2 -8.6
    set pieces {A B B A A B B A}
    set fingers {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($k - 3.5) * 18.5}]
        lappend fingers $x
        apply $place ota_input $x $y2
        apply $strap $x 20 0.88 1 [expr {$y2 - 0.35}] [expr {$y2 + 0.35}]
        if {[lindex $pieces $k] eq "A"} {
            apply $strap $x 20 0.88 0 [expr {$y2 + 1.05}] [expr {$y2 + 1.75}]
            apply $rect m2 [expr {$x - 8.8}] [expr {$y2 + 2.65}] [expr {$x + 8.8}] [expr {$y2 + 3.45}]
        } else {
            apply $strap $x 20 0.88 0 [expr {$y2 - 1.75}] [expr {$y2 - 1.05}]
            apply $rect m2 [expr {$x - 8.8}] [expr {$y2 - 3.5}] [expr {$x + 8.8}] [expr {$y2 - 2.65}]
        }
        apply $rect m4 [expr {$x - 0.3}] [expr {$y2 - 0.3}] [expr {$x + 0.3}] -4.0
        apply $stack 3 4 $x $y2
        apply $stack 3 4 $x -4.3
    }
    foreach side {-1 1} {
        set x [expr {$side * 75.33}]
        apply $place ota_dummy $x $y2
        apply $rect m2 [expr {$x - 0.88}] [expr {$y2 - 2.865}] [expr {$x + 0.88}] [expr {$y2 + 2.865}]
        apply $strap $x 2 0.88 0 [expr {$y2 - 0.35}] [expr {$y2 + 0.35}]
        apply $strap $x 2 0.88 1 [expr {$y2 - 0.35}] [expr {$y2 + 0.35}]
    }
    apply $rect nwell -76.7 -11.41 76.7 -3.5
    apply $tap n -76.3 -4.8 76.3 -3.8 $fingers
    apply $rect m3 -76.3 [expr {$y2 - 0.35}] 76.3 [expr {$y2 + 0.35}]
    apply $rect m3 -73.9 [expr {$y2 + 1.05}] 73.9 [expr {$y2 + 1.75}]
    apply $rect m3 -73.9 [expr {$y2 - 1.75}] 73.9 [expr {$y2 - 1.05}]
    apply $rect m2 -74.0 -5.4 74.0 -5.0
    apply $rect m2 -74.0 -12.2 74.0 -11.8
    apply $pin INP m2 -74.0 -5.4 -73.0 -5.0
    apply $pin INN m2 73.0 -12.2 74.0 -11.8

    # CMFB ERROR AMPLIFIER
    # Each input on its own well, tied to its tail; the degeneration resistor spans the axis below
    set yc -19.0
    foreach side {-1 1} {
        set x [expr {$side * 3.48}]
        apply $place ota_cmfb_input $x $yc
        apply $rect nwell [expr {$x - 1.72}] [expr {$yc - 2.81}] [expr {$x + 1.72}] -14.3
        apply $tap n [expr {$x - 1.42}] -15.6 [expr {$x + 1.42}] -14.6
        apply $strap $x 4 0.63 1 [expr {$yc + 1.05}] [expr {$yc + 1.75}]
        apply $rect m3 [expr {$x - 1.4}] [expr {$yc + 1.05}] [expr {$x + 1.4}] -14.65
        apply $rect m3 [expr {$side * 19.5}] -15.5 $x -14.7
        apply $strap $x 4 0.63 0 [expr {$yc - 1.75}] [expr {$yc - 1.05}]
        apply $rect m2 [expr {$x - 1.26}] [expr {$yc - 3.45}] [expr {$x + 1.26}] [expr {$yc - 2.6}]
    }
    apply $rect m2 -3.48 [expr {$yc - 3.45}] 0.3 [expr {$yc - 3.05}]
    apply $stack 2 4 0 [expr {$yc - 3.25}]
    apply $pin VCM m2 2.22 [expr {$yc - 3.45}] 4.74 [expr {$yc - 2.6}]
    apply $place ota_rdegen 0 -23.0 90
    foreach side {-1 1} {
        apply $rect m2 [expr {$side * 24.9}] -23.18 [expr {$side * 25.425}] -22.82
        apply $rect m3 [expr {$side * 19.2}] -23.15 [expr {$side * 25.385}] -22.85
        apply $via 2 [expr {$side * 25.24 - 0.1}] -23.1 [expr {$side * 25.24 + 0.1}] -22.9
    }

    # FIRST-STAGE SINKS AND CMFB DIODES
    # Mirror pairs: CMFB and dump switches on the axis, then the diodes, the sinks and the stage switches
    set y3 -28.0
    foreach side {-1 1} {
        set flip [expr {$side > 0 ? "h" : ""}]
        set sign [expr {-$side}]
        apply $place ota_switch_n [expr {$side * 0.7}] $y3 $flip
        apply $place ota_diode [expr {$side * 3.48}] $y3 $flip
        apply $place ota_sink [expr {$side * 15.18}] $y3 $flip
        apply $place ota_switch_n [expr {$side * 25.7}] $y3 [expr {$side > 0 ? "" : "h"}]

        set x [expr {$side * 3.48}]
        apply $strap $x 3 1.08 1 [expr {$y3 - 1.55}] [expr {$y3 - 0.35}] $sign
        apply $strap $x 3 1.08 0 [expr {$y3 + 0.35}] [expr {$y3 + 1.55}] $sign
        apply $rect m3 [expr {$x - 1.7}] [expr {$y3 + 0.35}] [expr {$x + 1.7}] [expr {$y3 + 2.5}]
        apply $via 2 [expr {$x - 1.5}] [expr {$y3 + 2.26}] [expr {$x + 1.5}] [expr {$y3 + 2.46}]
        apply $rect m3 [expr {$side * 0.81}] [expr {$y3 - 0.05}] [expr {$side * 1.8}] [expr {$y3 + 1.55}]
        apply $via 2 [expr {$side * 0.855}] [expr {$y3 - 0.05}] [expr {$side * 1.055}] [expr {$y3 + 0.2}]
        apply $rect m3 [expr {$side * 0.3}] [expr {$y3 - 0.4}] [expr {$side * 0.59}] [expr {$y3 + 0.2}]
        apply $via 2 [expr {$side * 0.345}] [expr {$y3 - 0.2}] [expr {$side * 0.545}] [expr {$y3 + 0.2}]
        apply $rect m1 [expr {$side * 0.7 - 0.105}] [expr {$y3 + 0.4}] [expr {$side * 0.7 + 0.105}] [expr {$y3 + 3.9}]
        apply $via 1 [expr {$side * 0.7 - 0.1}] [expr {$y3 + 3.65}] [expr {$side * 0.7 + 0.1}] [expr {$y3 + 3.85}]

        set x [expr {$side * 15.18}]
        apply $strap $x 17 1.08 1 [expr {$y3 - 1.55}] [expr {$y3 - 0.35}] $sign
        apply $strap $x 17 1.08 0 [expr {$y3 + 0.35}] [expr {$y3 + 1.55}] $sign
        apply $rect m2 [expr {$x - 9.18}] [expr {$y3 + 2.3}] [expr {$x + 9.18}] [expr {$y3 + 3.0}]
        apply $rect m3 [expr {$side * 24.4}] [expr {$y3 + 0.35}] [expr {$side * 25.6}] [expr {$y3 + 1.55}]
        apply $rect m3 [expr {$side * 25.3}] [expr {$y3 - 0.05}] [expr {$side * 25.59}] [expr {$y3 + 1.55}]
        apply $via 2 [expr {$side * 25.345}] [expr {$y3 - 0.05}] [expr {$side * 25.545}] [expr {$y3 + 0.2}]
        apply $rect m3 [expr {$side * 25.81}] [expr {$y3 - 0.4}] [expr {$side * 26.1}] [expr {$y3 + 0.2}]
        apply $via 2 [expr {$side * 25.855}] [expr {$y3 - 0.2}] [expr {$side * 26.055}] [expr {$y3 + 0.2}]
        apply $rect m1 [expr {$side * 25.7 - 0.105}] [expr {$y3 + 0.4}] [expr {$side * 25.7 + 0.105}] [expr {$y3 + 3.9}]
        apply $via 1 [expr {$side * 25.7 - 0.1}] [expr {$y3 + 3.65}] [expr {$side * 25.7 + 0.1}] [expr {$y3 + 3.85}]
    }
    apply $rect m2 -5.1 [expr {$y3 + 2.3}] -1.86 [expr {$y3 + 3.0}]
    apply $rect m2 -24.36 [expr {$y3 + 2.86}] 24.36 [expr {$y3 + 3.26}]
    apply $rect m2 -25.85 [expr {$y3 + 3.55}] 33.9 [expr {$y3 + 3.95}]
    apply $rect m3 -26.5 -31.7 26.5 [expr {$y3 - 0.35}]
    apply $tap p -26.5 -31.8 40.0 -30.8
    apply $rect m3 -26.5 -31.7 40.0 -30.9

    # ENABLE INVERTERS AND BIAS SWITCH
    # pMOS over nMOS on shared gate straps, at the right edge
    set yp -25.6
    set yn -28.6
    foreach x {34.0 36.0} {
        apply $place ota_switch_p $x $yp
        apply $place ota_switch_n $x $yn
        apply $rect m1 [expr {$x - 0.105}] [expr {$yn + 0.4}] [expr {$x + 0.105}] [expr {$yp - 0.62}]
        apply $rect m3 [expr {$x - 0.4}] [expr {$yn - 0.1}] [expr {$x - 0.11}] [expr {$yp + 0.2}]
        apply $via 2 [expr {$x - 0.355}] [expr {$yn - 0.05}] [expr {$x - 0.155}] [expr {$yn + 0.2}]
        apply $via 2 [expr {$x - 0.355}] [expr {$yp - 0.2}] [expr {$x - 0.155}] [expr {$yp + 0.2}]
        apply $rect m3 [expr {$x + 0.11}] [expr {$yn - 0.2}] [expr {$x + 0.4}] -30.9
        apply $via 2 [expr {$x + 0.155}] [expr {$yn - 0.2}] [expr {$x + 0.355}] [expr {$yn + 0.2}]
        apply $rect m3 [expr {$x + 0.11}] [expr {$yp - 0.2}] [expr {$x + 0.4}] -22.45
        apply $via 2 [expr {$x + 0.155}] [expr {$yp - 0.2}] [expr {$x + 0.355}] [expr {$yp + 0.2}]
    }
    apply $place ota_switch_p 38.0 $yp
    apply $rect m1 37.895 -27.85 38.105 [expr {$yp - 0.62}]
    apply $rect m3 38.11 [expr {$yp - 0.2}] 38.4 -22.45
    apply $via 2 38.155 [expr {$yp - 0.2}] 38.355 [expr {$yp + 0.2}]
    apply $stack 2 4 37.745 $yp
    apply $rect nwell 33.0 -26.41 39.0 -22.1
    apply $tap n 33.3 -23.4 38.7 -22.4
    apply $rect m3 33.3 -23.35 39.8 -22.45
    apply $rect m3 33.6 [expr {$yp + 0.2}] 33.89 -24.05
    apply $via 2 33.645 -24.4 33.845 -24.1
    apply $rect m2 33.645 -27.05 36.105 -26.75
    apply $via 2 33.645 -27.0 33.845 -26.8
    apply $via 1 35.9 -27.0 36.1 -26.8
    apply $rect m2 32.3 -27.85 34.105 -27.55
    apply $via 1 33.9 -27.8 34.1 -27.6
    apply $rect m2 35.645 -27.85 38.105 -27.55
    apply $via 2 35.645 -27.8 35.845 -27.6
    apply $via 1 37.9 -27.8 38.1 -27.6
    apply $pin EN m2 32.3 -27.85 33.0 -27.55

    # OUTPUT DRIVERS
    set y4 -35.6
    foreach side {-1 1} {
        set x [expr {$side * 29.65}]
        apply $place ota_driver $x $y4
        apply $strap $x 80 0.73 1 [expr {$y4 - 1.6}] [expr {$y4 - 0.35}]
        apply $strap $x 80 0.73 0 [expr {$y4 + 0.35}] [expr {$y4 + 1.6}]
        apply $rect m2 [expr {$x - 29.2}] [expr {$y4 + 2.65}] [expr {$x + 29.2}] [expr {$y4 + 3.6}]
    }
    apply $rect m3 -59.1 -39.5 59.1 [expr {$y4 - 0.35}]
    apply $tap p -59.1 -39.6 59.1 -38.6
    apply $pin VSS m3 -59.1 -39.5 -58.1 -38.7

    # SENSE RESISTORS AND COMPENSATION
    # Sense resistors meet at the sense node on the axis; Miller and sense capacitors mirrored below
    set yr -41.0
    foreach side {-1 1} {
        apply $place ota_rsense [expr {$side * 25.5}] $yr 90
        apply $place ota_csense [expr {$side * 8.5}] -46.5
        apply $place ota_cmiller [expr {$side * 40.0}] -57.0
        apply $place ota_rzero [expr {$side * 22.6}] -46.0
    }
    apply $rect m2 -1.445 [expr {$yr - 0.18}] 1.445 [expr {$yr + 0.18}]
    apply $stack 2 4 0 $yr
    apply $rect m5 -4.5 -47.5 4.5 -45.5
    apply $stack 4 5 0 -46.5

    # VERTICAL WIRING
    foreach side {-1 1} {
        # outputs
        set x [expr {$side * 49.74}]
        apply $rect m4 [expr {$x - 0.3}] -50.3 [expr {$x + 0.3}] -0.2
        apply $stack 3 4 $x -0.475
        apply $stack 3 4 $x [expr {$y4 + 0.975}]
        apply $rect m2 [expr {$side * 49.4}] [expr {$yr - 0.18}] [expr {$side * 49.925}] [expr {$yr + 0.18}]
        apply $stack 2 4 $x $yr
        apply $rect m5 [expr {$x - 0.7}] -44.8 [expr {$x + 0.7}] -43.4
        apply $stack 4 5 $x -44.1
        box values [format %.3fum [expr {$x - 0.31}]] -44.41um [format %.3fum [expr {$x + 0.31}]] -43.79um
        sg13g2::via5_draw
        apply $rect m6 [expr {$side * 50.6}] -45.0 [expr {$side * 11.0}] -43.2
        apply $rect m5 [expr {$side * 48.5}] -50.8 [expr {$side * 50.2}] -49.2
        apply $stack 4 5 $x -50.0

        # first-stage outputs
        set x [expr {$side * 22.6}]
        apply $rect m4 [expr {$x - 0.3}] -44.8 [expr {$x + 0.3}] -0.2
        apply $stack 3 4 $x -0.475
        apply $stack 3 4 $x [expr {$y2 - $side * 1.4}]
        apply $stack 3 4 $x [expr {$y3 + 0.95}]
        apply $stack 2 4 $x [expr {$y4 + 3.125}]
        apply $stack 2 4 $x -44.56

        # zero resistor to Miller capacitor top plate
        apply $stack 2 4 $x -47.44
        apply $rect m4 [expr {$x - 0.3}] -50.6 [expr {$x + 0.3}] -47.1
        apply $rect m5 [expr {$x - 0.6}] -50.9 [expr {$x + 0.6}] -49.7
        apply $stack 4 5 $x -50.3
        box values [format %.3fum [expr {$x - 0.31}]] -50.61um [format %.3fum [expr {$x + 0.31}]] -49.99um
        sg13g2::via5_draw
        apply $rect m6 [expr {$side * 32.5}] -51.6 [expr {$side * 21.5}] -49.0

        # CMFB tails
        set x [expr {$side * 19.35}]
        apply $rect m4 [expr {$x - 0.3}] -23.3 [expr {$x + 0.3}] -0.2
        apply $stack 3 4 $x -0.475
        apply $stack 3 4 $x -15.1
        apply $stack 3 4 $x -23.0

        # tail
        set x [expr {$side * 9.25}]
        apply $rect m4 [expr {$x - 0.3}] -4.2 [expr {$x + 0.3}] -0.2
        apply $stack 3 4 $x -0.475

        # CMFB drains to diodes
        set x [expr {$side * 3.48}]
        apply $rect m4 [expr {$x - 0.3}] [expr {$y3 + 0.5}] [expr {$x + 0.3}] [expr {$yc - 1.1}]
        apply $stack 3 4 $x [expr {$yc - 1.4}]
        apply $stack 3 4 $x [expr {$y3 + 0.95}]

        # ground between the sink and driver rows
        set x [expr {$side * 12.0}]
        apply $rect m4 [expr {$x - 0.3}] [expr {$y4 - 1.6}] [expr {$x + 0.3}] [expr {$y3 - 0.4}]
        apply $stack 3 4 $x [expr {$y3 - 0.9}]
        apply $stack 3 4 $x [expr {$y4 - 1.0}]
    }
    apply $rect m4 -0.3 -46.8 0.3 [expr {$yc - 3.1}]
    apply $rect m4 37.445 [expr {$yp - 0.3}] 38.045 -1.9
    apply $stack 2 4 37.745 -2.15
    apply $rect m4 39.2 -23.35 39.8 2.0
    apply $stack 3 4 39.5 -22.9
    apply $stack 3 4 39.5 1.5

    # PORTS
    apply $pin VDDA m3 -63.4 2.3 -62.4 3.3
    apply $pin OUTP m4 -50.04 -20.0 -49.44 -19.0
    apply $pin OUTN m4 49.44 -20.0 50.04 -19.0

    select top cell
    file mkdir build/layout
    gds write build/layout/ota.gds
    units {*}$saved_units
}

if {[lindex $argv end] eq [info script]} {
    draw_ota
    quit -noprompt
}
