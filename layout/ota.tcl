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
    apply $mosfet ota_bias sg13_lv_pmos 2.5 0.4 2
    apply $mosfet ota_input sg13_lv_pmos 5 0.5 20
    apply $mosfet ota_dummy sg13_lv_pmos 5 0.5 2
    apply $mosfet ota_cmfb_input sg13_lv_pmos 5 0.25 4
    apply $mosfet ota_sink sg13_lv_nmos 4.32 0.7 17
    apply $mosfet ota_diode sg13_lv_nmos 4.23 0.7 3
    apply $mosfet ota_driver sg13_lv_nmos 5 0.35 80
    apply $mosfet ota_icm_tail sg13_lv_pmos 2.5 0.4 11
    apply $mosfet ota_icm_source sg13_lv_pmos 2.25 0.4 10
    apply $mosfet ota_icm_feed sg13_lv_pmos 1.8 0.4 1
    # Contacts on the middle 40% of each error amplifier finger, and source M2 shorter still, keep
    # the drains' coupling to icm_tail low
    apply $mosfet ota_icm_pair sg13_lv_pmos 10 0.25 2 {viasrc 40 viadrn 12 diffcov 40}
    apply $mosfet ota_icm_sink sg13_lv_nmos 3.75 0.13 4
    apply $mosfet ota_icm_mirror sg13_lv_nmos 2.5 0.5 2
    apply $mosfet ota_icm_diode sg13_lv_nmos 1.2 0.13 1
    apply $mosfet ota_park_n sg13_lv_nmos 5 0.13 2
    apply $mosfet ota_ocm_pair sg13_lv_pmos 4 1 1
    apply $mosfet ota_ocm_mirror sg13_lv_nmos 2 2 1
    # A quarter-micron finger is too narrow for a gate contact at each end, so the tail has one on top
    apply $mosfet ota_ocm_tail sg13_lv_pmos 0.25 1.2 1 {botc 0 viagate 0 viasrc 0 viadrn 0}
    # Gate pads and drain and source pads of the switches grown to the minimum metal areas
    foreach {name type w pad} {ota_switch_n sg13_lv_nmos 0.5 0.47 ota_switch_p sg13_lv_pmos 1 0.72 ota_hold sg13_lv_nmos 1 0.72} {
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
    apply $passive ota_ocm_cap cap_cmim {w 11.5 l 11.5}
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
    foreach {x nf} {0 2 -9.09 20 9.09 20 -19.35 4 19.35 4 -22.59 2 22.59 2 -43.77 50 43.77 50} {
        apply $strap $x $nf 0.78 1 0.2 0.75
        set half [expr {$nf * 0.39}]
        apply $rect m2 [expr {$x - $half}] -2.0 [expr {$x + $half}] -1.4
        apply $strap $x $nf 0.78 0 -0.75 -0.2
    }
    apply $rect m2 -63.2 -2.35 63.2 -1.95
    apply $rect m3 -0.6 -2.35 -0.18 -0.2
    apply $via 2 -0.55 -2.3 -0.23 -2.0
    apply $pin IBIAS m2 -63.2 -2.35 -62.2 -1.95

    # INPUT COMMON-MODE LOOP
    # Above the VDDA tap, the loop tail sits on the axis and the injector sources at each side on an extension
    # of the VDDA well. The error amplifier has its own well above the tail, and the nMOS half is beside it
    set yt 5.9
    apply $place ota_icm_tail 0 $yt
    apply $place ota_icm_feed 6.2 5.3
    apply $rect nwell -34.0 3.6 34.0 7.5
    # The IBIAS bus steps down under the feed, whose stripes reach lower than the tail's
    apply $rect m2 -25.4 3.95 25.4 4.46
    apply $rect m2 -25.4 4.46 5.45 4.575
    apply $rect m2 6.95 4.46 25.4 4.575
    apply $stack 2 4 -12.5 -2.15
    apply $rect m4 -12.8 -2.45 -12.2 4.55
    apply $stack 2 4 -12.5 4.25
    apply $strap 0 11 0.78 1 [expr {$yt - 0.85}] [expr {$yt - 0.3}]
    apply $rect m3 -4.45 3.3 4.45 [expr {$yt - 0.3}]
    apply $strap 0 11 0.78 0 [expr {$yt + 0.3}] [expr {$yt + 0.85}]
    apply $rect m2 5.35 5.1 5.91 5.5
    apply $rect m2 6.49 5.1 7.05 5.5
    apply $via 2 5.71 5.2 5.91 5.4
    apply $rect m3 5.665 3.3 5.955 5.5
    apply $stack 2 4 6.59 5.3

    # injector sources
    foreach side {-1 1} {
        set x [expr {$side * 21.5}]
        apply $place ota_icm_source $x $yt
        apply $strap $x 10 0.78 0 [expr {$yt - 0.75}] [expr {$yt - 0.2}]
        apply $rect m3 [expr {$x - 4.045}] 3.3 [expr {$x + 4.045}] [expr {$yt - 0.2}]
        apply $strap $x 10 0.78 1 [expr {$yt + 0.2}] [expr {$yt + 0.75}]
    }

    # Error amplifier in ABBA ABBA pieces with sense as A and ref as B, shorted dummies at both ends.
    # INN reaches its pieces from below on M2, INP from above on M2 and VCM from above on M3
    set ye 15.3
    set pieces {INP VCM VCM INN INN VCM VCM INP}
    for {set k -1} {$k <= 8} {incr k} {
        set x [expr {($k - 3.5) * 2.6}]
        apply $place ota_icm_pair $x $ye
        if {$k < 0 || $k > 7} {
            apply $rect m2 [expr {$x - 0.73}] [expr {$ye - 5.365}] [expr {$x + 0.73}] [expr {$ye + 5.365}]
            apply $strap $x 2 0.63 1 [expr {$ye - 0.35}] [expr {$ye + 0.35}]
            apply $strap $x 2 0.63 0 [expr {$ye - 0.35}] [expr {$ye + 0.35}]
            continue
        }
        apply $strap $x 2 0.63 0 [expr {$ye - 0.35}] [expr {$ye + 0.35}]
        switch [lindex $pieces $k] {
            INP {
                apply $strap $x 2 0.63 1 [expr {$ye + 1.05}] [expr {$ye + 1.75}]
                apply $rect m2 [expr {$x - 0.63}] [expr {$ye + 5.3}] [expr {$x + 0.63}] [expr {$ye + 5.7}]
            }
            INN {
                apply $strap $x 2 0.63 1 [expr {$ye + 1.05}] [expr {$ye + 1.75}]
                apply $rect m2 [expr {$x - 0.63}] [expr {$ye - 5.7}] [expr {$x + 0.63}] [expr {$ye - 5.3}]
            }
            VCM {
                apply $strap $x 2 0.63 1 [expr {$ye - 1.75}] [expr {$ye - 1.05}]
                apply $via 2 [expr {$x - 0.3}] [expr {$ye + 5.12}] [expr {$x + 0.3}] [expr {$ye + 5.32}]
                apply $rect m3 [expr {$x - 0.35}] [expr {$ye + 5.0}] [expr {$x + 0.35}] [expr {$ye + 6.65}]
            }
        }
    }
    apply $rect nwell -14.45 9.95 14.45 20.65
    apply $tap n -14.0 11.0 -13.0 19.6
    apply $tap n 13.0 11.0 14.0 19.6
    apply $rect m3 -13.5 [expr {$ye - 0.35}] 13.5 [expr {$ye + 0.35}]
    apply $rect m3 -9.9 [expr {$ye + 1.05}] 9.9 [expr {$ye + 1.75}]
    apply $rect m3 -7.3 [expr {$ye - 1.75}] 7.3 [expr {$ye - 1.05}]
    apply $rect m2 -1.93 9.3 15.95 9.65
    apply $rect m2 -15.95 20.95 9.73 21.3
    apply $rect m3 -7.15 21.55 7.15 21.95

    # gates from the input rails and VCM
    apply $stack 2 4 -15.8 -5.2
    apply $rect m4 -16.1 -5.5 -15.5 21.4
    apply $stack 2 4 -15.8 21.125
    apply $stack 2 4 15.8 -12.0
    apply $rect m4 15.5 -12.3 16.1 9.775
    apply $stack 2 4 15.8 9.475
    apply $rect m4 4.2 -13.7 4.8 22.05
    apply $stack 3 4 4.5 21.75

    # tail to the pair sources, error outputs up to the M5 buses
    apply $stack 3 4 -3.0 [expr {$yt + 0.575}]
    apply $rect m4 -3.3 [expr {$yt + 0.275}] -2.7 [expr {$ye + 0.3}]
    apply $stack 3 4 -3.0 $ye
    apply $rect m4 6.29 5.0 6.89 19.1
    apply $stack 3 4 6.59 [expr {$ye - 1.4}]
    apply $stack 4 5 6.59 18.8
    apply $stack 3 4 -9.1 [expr {$ye + 1.4}]
    apply $rect m4 -9.4 [expr {$ye + 1.1}] -8.8 20.9
    apply $stack 4 5 -9.1 20.6

    # Mirror pair, park switches, sinks and the diode, each gate up to its M5 bus on M4
    set yn 13.7
    set ym 12.45
    foreach side {-1 1} {
        set x [expr {$side * 18.4}]
        apply $place ota_icm_mirror $x $ym
        apply $strap $x 2 0.88 1 11.55 12.1
        apply $strap $x 2 0.88 0 12.6 13.15
        apply $rect m3 [expr {$x - 0.15}] 13.15 [expr {$x + 0.15}] 17.4
        apply $rect m2 [expr {$side * 17.8 - 0.3}] 10.78 [expr {$side * 17.8 + 0.3}] 11.18
        apply $stack 2 4 [expr {$side * 17.8}] 10.98
        apply $rect m4 [expr {$side * 17.5}] 10.68 [expr {$side * 18.1}] 20.9
        apply $stack 4 5 [expr {$side * 17.8}] 20.6
        apply $stack 3 4 [expr {$side * 19.1}] 11.825
        set bus [expr {$side > 0 ? 18.8 : 20.6}]
        apply $rect m4 [expr {$side * 18.8}] 11.525 [expr {$side * 19.4}] [expr {$bus + 0.3}]
        apply $stack 4 5 [expr {$side * 19.1}] $bus

        set x [expr {$side * 21.3}]
        apply $place ota_park_n $x $yn
        apply $strap $x 2 0.51 1 12.3 12.85
        apply $strap $x 2 0.51 0 14.8 15.35
        apply $rect m3 [expr {$x - 0.655}] 15.35 [expr {$x + 0.655}] 16.8
        apply $rect m2 [expr {$x - 0.3}] 10.78 [expr {$x + 0.3}] 11.18
        apply $stack 2 4 $x 10.98
        apply $rect m4 [expr {$x - 0.3}] 10.68 [expr {$x + 0.3}] 22.7
        apply $stack 4 5 $x 22.4

        set x [expr {$side * 24.0}]
        apply $place ota_icm_sink $x $yn
        apply $strap $x 4 0.51 1 12.85 13.4
        apply $strap $x 4 0.51 0 14.0 14.55
        apply $rect m3 [expr {$x - $side * 1.165}] 14.55 [expr {$x - $side * 0.1}] 17.4
        apply $rect m3 [expr {$side * 21.9}] 12.3 [expr {$side * 23.2}] 13.4
        apply $stack 2 4 [expr {$side * 24.9}] 15.795
        apply $rect m4 [expr {$side * 24.6}] 15.495 [expr {$side * 25.2}] 19.1
        apply $stack 4 5 [expr {$side * 24.9}] 18.8

        # injector node
        set x [expr {$side * 23.05}]
        apply $stack 3 4 $x [expr {$yt + 0.475}]
        apply $rect m4 [expr {$x - 0.3}] [expr {$yt + 0.175}] [expr {$x + 0.3}] 12.875
        apply $stack 3 4 $x 12.575
    }
    apply $place ota_icm_diode 26.9 11.5
    apply $rect m2 26.545 11.28 26.745 12.325
    apply $rect m2 26.3 11.95 26.85 12.35
    apply $rect m2 26.645 10.3 27.155 10.78
    apply $rect m2 27.055 11.3 27.6 11.7
    apply $stack 2 4 26.6 12.15
    apply $rect m4 26.3 11.85 26.9 19.1
    apply $stack 4 5 26.6 18.8
    apply $via 2 27.38 11.4 27.58 11.6
    apply $rect m3 27.335 11.35 27.625 17.4
    # Vias only where ground leaves the tap, to keep the icm_x bus clear of ground metal
    apply $tap p -59.0 17.2 -16.9 18.2 {-58.5 -23.3 -18.4}
    apply $tap p 16.9 17.2 59.0 18.2 {18.4 23.3 27.48 31.255 33.255 58.5}
    foreach side {-1 1} {
        apply $stack 3 4 [expr {$side * 58.5}] 17.7
        apply $rect m4 [expr {$side * 58.5 - 0.3}] -39.4 [expr {$side * 58.5 + 0.3}] 18.0
        apply $stack 3 4 [expr {$side * 58.5}] -39.1
    }

    # reset inverters, pMOS under nMOS at the right end
    set yp 6.3
    set yq 9.9
    foreach x {31.0 33.0} {
        apply $place ota_switch_p $x $yp
        apply $place ota_switch_n $x $yq
        apply $rect m1 [expr {$x - 0.105}] [expr {$yp + 0.62}] [expr {$x + 0.105}] [expr {$yq - 0.4}]
        apply $rect m3 [expr {$x - 0.4}] [expr {$yp - 0.2}] [expr {$x - 0.11}] [expr {$yq + 0.2}]
        apply $via 2 [expr {$x - 0.355}] [expr {$yp - 0.2}] [expr {$x - 0.155}] [expr {$yp + 0.2}]
        apply $via 2 [expr {$x - 0.355}] [expr {$yq - 0.15}] [expr {$x - 0.155}] [expr {$yq + 0.15}]
        apply $rect m3 [expr {$x + 0.11}] 3.3 [expr {$x + 0.4}] [expr {$yp + 0.2}]
        apply $via 2 [expr {$x + 0.155}] [expr {$yp - 0.2}] [expr {$x + 0.355}] [expr {$yp + 0.2}]
        apply $rect m3 [expr {$x + 0.11}] [expr {$yq - 0.2}] [expr {$x + 0.4}] 17.4
        apply $via 2 [expr {$x + 0.155}] [expr {$yq - 0.15}] [expr {$x + 0.355}] [expr {$yq + 0.15}]
        apply $stack 3 4 [expr {$x - 0.255}] 9.2
    }
    apply $rect nwell 29.4 3.6 34.2 7.5
    apply $rect m2 30.895 8.0 36.0 8.3
    apply $via 1 30.9 8.05 31.1 8.25
    apply $rect m2 30.6 8.6 33.105 8.9
    apply $via 2 30.645 8.65 30.845 8.85
    apply $via 1 32.9 8.65 33.1 8.85
    apply $rect m4 30.445 -22.5 31.045 9.5
    apply $rect m4 32.445 8.9 33.045 22.7
    apply $stack 4 5 32.745 22.4
    apply $pin RSTN m2 35.0 8.0 36.0 8.3

    # icm_x, icm_mirror and release buses
    # Spread apart to keep the error amplifier's outputs off each other and off release
    apply $rect m5 -25.2 18.6 26.9 19.0
    apply $rect m5 -19.4 20.4 18.1 20.8
    apply $rect m5 -21.6 22.2 33.045 22.6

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
    apply $place ota_rdegen 0 -23.0 90
    foreach side {-1 1} {
        apply $rect m2 [expr {$side * 24.9}] -23.18 [expr {$side * 25.425}] -22.82
        apply $rect m3 [expr {$side * 19.2}] -23.15 [expr {$side * 25.385}] -22.85
        apply $via 2 [expr {$side * 25.24 - 0.1}] -23.1 [expr {$side * 25.24 + 0.1}] -22.9
    }

    # OUTPUT LEVEL INTEGRATOR
    # Right of the CMFB amplifier: the pair on its own well above the nMOS mirror, the tail and its park switch
    # on a VDDA well, and the capacitor over the enable inverters
    set yp -15.6
    set yn -20.2
    apply $place ota_ocm_pair 24.6 $yp
    apply $place ota_ocm_pair 27.6 $yp
    apply $place ota_ocm_mirror 24.1 $yn
    apply $place ota_ocm_mirror 27.1 $yn
    apply $place ota_hold 21.35 $yn
    apply $place ota_ocm_tail 33.0 $yp
    apply $place ota_switch_p 35.0 $yp
    apply $place ota_ocm_cap 39.8 -18.6
    apply $rect nwell 21.8 -18.0 29.0 -13.25
    apply $tap n 22.2 -17.6 23.2 -14.0
    apply $rect nwell 31.5 -17.3 37.5 -14.0
    apply $tap n 36.2 -17.0 37.2 -15.0
    apply $tap p 29.0 -21.6 30.0 -18.8

    # pair sources to the tail
    apply $rect m3 22.4 -14.6 31.92 -14.1
    foreach x {23.91 26.81} {
        apply $via 2 [expr {$x - 0.1}] -14.45 [expr {$x + 0.1}] -14.25
    }
    apply $rect m1 31.55 -16.3 32.31 -15.615
    apply $stack 1 3 31.775 -16.05
    apply $rect m3 31.63 -16.35 31.92 -14.1

    # drains to the mirror, mirror gates on top
    foreach x {25.29 28.29} {
        apply $via 2 [expr {$x - 0.1}] -16.7 [expr {$x + 0.1}] -16.5
        apply $via 2 [expr {$x - 0.1}] -20.3 [expr {$x + 0.1}] -20.1
        apply $rect m3 [expr {$x - 0.145}] -20.4 [expr {$x + 0.145}] -16.4
    }
    apply $rect m2 25.2 -19.125 26.0 -18.835
    apply $rect m2 28.19 -19.5 28.39 -18.835
    apply $rect m2 27.8 -19.125 28.39 -18.835
    foreach x {22.91 25.91} {
        apply $via 2 [expr {$x - 0.1}] -20.85 [expr {$x + 0.1}] -20.65
        apply $rect m3 [expr {$x - 0.145}] -21.9 [expr {$x + 0.145}] -20.55
    }
    apply $rect m3 22.765 -21.9 30.0 -21.3
    apply $stack 3 4 29.5 -20.2
    apply $rect m4 29.2 -31.6 29.8 -19.9
    apply $stack 3 4 29.5 -31.3

    # tail, park switch and their supplies
    apply $rect m1 33.69 -15.775 34.7 -15.615
    apply $via 2 35.155 -15.7 35.355 -15.5
    apply $rect m3 35.11 -15.75 39.65 -15.45
    apply $stack 3 4 39.5 -15.6
    apply $rect m1 32.9 -15.43 33.1 -14.35
    apply $via 1 32.9 -14.6 33.1 -14.4
    apply $rect m2 32.85 -14.65 37.9 -14.35
    apply $stack 2 4 37.745 -14.5

    # reset to the park and hold gates
    apply $rect m1 34.895 -14.985 35.105 -12.8
    apply $via 1 34.9 -13.05 35.1 -12.85
    apply $rect m2 30.6 -13.1 35.15 -12.8
    apply $stack 2 4 30.745 -12.95
    apply $rect m1 21.2 -22.45 21.5 -20.9
    apply $via 1 21.25 -22.3 21.45 -22.1
    apply $rect m2 21.15 -22.35 30.89 -22.05
    apply $stack 2 4 30.745 -22.2

    # VCM to the reference gate and the hold switch
    apply $stack 3 4 4.5 -13.4
    apply $rect m3 4.355 -13.6 27.9 -13.2
    apply $via 2 27.5 -13.48 27.7 -13.28
    apply $via 2 20.995 -20.4 21.195 -20.2
    apply $rect m3 20.95 -20.5 21.24 -13.2

    # sense from the CMFB input on M5
    apply $stack 4 5 0 -23.9
    apply $rect m5 -0.2 -24.1 20.4 -23.7
    apply $rect m5 20.0 -24.1 20.4 -17.62
    apply $stack 2 5 20.2 -17.82
    apply $rect m2 20.05 -17.965 24.0 -17.675

    # cmfb_ref on TopMetal1 from the capacitor plate to the CMFB reference gate, the pair and the hold switch
    foreach {x y level} {25.29 -18.4 3 21.605 -20.0 2 4.45 -22.0 2} {
        apply $stack $level 5 $x $y
        apply $rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        box values [format %.3fum [expr {$x - 0.31}]] [format %.3fum [expr {$y - 0.31}]] \
            [format %.3fum [expr {$x + 0.31}]] [format %.3fum [expr {$y + 0.31}]]
        sg13g2::via5_draw
    }
    apply $rect m6 3.55 -19.3 35.0 -17.5
    apply $rect m6 3.55 -22.9 5.35 -17.5
    apply $rect m6 20.7 -20.9 22.5 -17.5

    # capacitor plate to ground
    apply $rect m5 42.2 -25.6 42.8 -24.8
    apply $rect m4 42.2 -31.6 42.8 -25.0
    apply $stack 4 5 42.5 -25.3
    apply $stack 3 4 42.5 -31.3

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
    apply $rect m3 -26.5 -31.7 43.0 -30.9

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
        apply $rect m5 [expr {$side * 48.5}] -50.8 [expr {$side * 50.2}] -49.2
        apply $stack 4 5 $x -50.0

        # sense resistor and capacitor ends, out to the SENSE pins
        set x [expr {$side * 52.0}]
        apply $rect m2 [expr {$side * 49.4}] [expr {$yr - 0.18}] [expr {$side * 52.2}] [expr {$yr + 0.18}]
        apply $stack 2 4 $x $yr
        apply $rect m4 [expr {$x - 0.3}] -44.4 [expr {$x + 0.3}] [expr {$yr + 0.3}]
        apply $rect m5 [expr {$x - 0.7}] -44.8 [expr {$x + 0.7}] -43.4
        apply $stack 4 5 $x -44.1
        box values [format %.3fum [expr {$x - 0.31}]] -44.41um [format %.3fum [expr {$x + 0.31}]] -43.79um
        sg13g2::via5_draw
        apply $rect m6 [expr {$side * 52.8}] -45.0 [expr {$side * 11.0}] -43.2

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
    apply $pin SENSEP m4 -52.3 -43.0 -51.7 -42.0
    apply $pin SENSEN m4 51.7 -43.0 52.3 -42.0
    apply $pin INJP m3 -21.955 15.8 -20.645 16.8
    apply $pin INJN m3 20.645 15.8 21.955 16.8
    apply $pin VCM m4 4.2 -13.0 4.8 -12.4

    select top cell
    file mkdir build/layout
    gds write build/layout/ota.gds
    units {*}$saved_units
}

if {[lindex $argv end] eq [info script]} {
    draw_ota
    quit -noprompt
}
