# DRAWING PRIMITIVES
# The three cells share these. Every coordinate is in microns.

# One rectangle of a layer, corners in any order, on the nanometre grid.
proc paint_rect {layer xa ya xb yb} {
    box values [format %.3fum [expr {min($xa, $xb)}]] [format %.3fum [expr {min($ya, $yb)}]] \
        [format %.3fum [expr {max($xa, $xb)}]] [format %.3fum [expr {max($ya, $yb)}]]
    paint $layer
}

# A cut with both of its metals grown by enc; enc 0 paints the cut alone.
proc paint_via {cut x1 y1 x2 y2 {enc 0.1}} {
    if {$enc > 0} {
        foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}} $cut] {
            paint_rect $metal [expr {$x1 - $enc}] [expr {$y1 - $enc}] [expr {$x2 + $enc}] [expr {$y2 + $enc}]
        }
    }
    paint_rect $cut $x1 $y1 $x2 $y2
}

# SWO_PAIR
proc draw_swo_pair {} {
    units microns
    cellname create swo_pair
    load swo_pair

    # HELPERS
    set stack {{x y from to {half 0.1}} {
        foreach cut [lrange {via1 via2 via3 via4} [expr {$from - 1}] [expr {$to - 2}]] {
            box values [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
            paint [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
            paint [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
            box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            paint $cut
        }
    }}
    set place {{name device x y args} {
        set cell [magic::gencell_makecell sg13g2::$device {*}$args]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
        identify $name
    }}
    # Metal1 from a source contact up to its bus. The NMOS row hops onto Metal2
    # below its guard ring, which is VSS.
    set source_up {{x half y0 bus layer} {
        if {$layer eq "m1"} {
            paint_rect m1 [expr {$x - $half}] [expr {$y0 + 0.4}] [expr {$x + $half}] [expr {$bus + 0.05}]
        } else {
            paint_rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.4}] [expr {$x + 0.13}] [expr {$y0 + 1.2}]
            paint_via via1 [expr {$x - 0.1}] [expr {$y0 + 0.95}] [expr {$x + 0.1}] [expr {$y0 + 1.15}] 0
            paint_rect m2 [expr {$x - $half}] [expr {$y0 + 0.9}] [expr {$x + $half}] [expr {$bus + 0.05}]
        }
    }}
    set pin {{name layer x1 y1 x2 y2} {
        box values $x1 $y1 $x2 $y2
        paint $layer
        label $name c $layer
        select clear
        select area label
        port make
        select clear
    }}

    # FLOORPLAN
    # Rows from the top: PMOS pair, start sink, NMOS pair, hold gates. The gate
    # resistors stand at both sides and set the height. LP is on the left, LN on
    # the right, mirrored about x = 0.
    set pitch 0.51
    set yn 11.145
    set ym [expr {$yn + 3.265}]
    set yp [expr {$ym + 4.09}]
    set edge 20.1
    set xres 19.3
    set yres 10.5
    set xstrap 18.2
    set xtg 12.5
    set xtn 9.2
    set ytg 4.6
    set yinv 5.0
    set xinv 1.7

    # PAIR ROWS
    # One diffusion per row with a dummy at each end. Fingers come in units of
    # two around a shared drain; A drives LP and B drives LN, in common-centroid order.
    # The generators centre the guard ring on the device, not on the diffusion,
    # which leaves 0.25 um to the tap on the side without gate contacts
    # (pSD.i, pSD.j). set_y_to_guard 0.32 moves the ring 0.1 um further out.
    set ring {guard 1 set_y_to_guard 0.32}
    set row_args [list w 2 l 0.13 conn_gates 0 full_metal 0 gbc 0 topc 0 botc 1 \
        viagate 0 viadrn 0 viasrc 0 diffcov 50 {*}$ring]
    apply $place XMN12 sg13_lv_nmos 0 $yn {*}$row_args nf 34 gtc 1
    apply $place XMP12 sg13_lv_pmos 0 $yp {*}$row_args nf 58 gtc 1

    # LP takes the upper drain rail in the NMOS row and the lower one in the
    # PMOS row, so LP and LN see the same neighbours over the pair. Contacts
    # cover half of each finger and the drains climb on short Metal2 pieces,
    # because full-height straps beside the source straps added over 10 fF to
    # the line. The rails are kept narrow and 0.7 um apart for the same reason.
    set rail_hi {0.445 0.745}
    set rail_lo {-0.555 -0.255}
    set gate_hi {-1.95 -1.7}
    set gate_lo {-2.69 -2.44}
    set gate_hi_mid [expr {([lindex $gate_hi 0] + [lindex $gate_hi 1]) / 2}]
    set gate_lo_mid [expr {([lindex $gate_lo 0] + [lindex $gate_lo 1]) / 2}]

    # One gate stub for each unit, from the middle of its two gate contacts,
    # crosses the ring side below the row, which is left without contacts. Two
    # units per row take their gates down on Metal2 instead, to
    # make room for a tap contact there (LU.d: at most 6 um of tie past a contact).
    # Sources reach TAIL on Metal2 and AVDD on Metal1.
    set rows [list \
        n $yn 34 ABBAABBAABBAABBA {2 13} psc m2 0.1 [expr {$yn + 1.305}] \
        p $yp 58 ABBAABBAABBAABBAABBAABBAABBA {8 19} nsc m1 0.13 [expr {$yp + 1.345}]]

    foreach {row y0 nf units taps tap bus_layer half bus} $rows {
        set x0 [expr {-$nf / 2.0 * $pitch}]

        # sources and dummies to the tail or supply bus
        for {set t 1} {$t < $nf} {incr t 2} {
            set x [expr {$x0 + $t * $pitch}]
            apply $source_up $x $half $y0 $bus $bus_layer
        }
        set half_end [expr {$bus_layer eq "m1" ? 0.15 : 0.1}]
        foreach t [list 0 $nf] side {1 -1} {
            set x [expr {$x0 + $t * $pitch}]
            set xg [expr {$x + $side * $pitch / 2}]
            apply $source_up $x $half_end $y0 $bus $bus_layer
            paint_rect m1 [expr {$x - 0.15}] [expr {$y0 - 1.205}] [expr {$x + 0.15}] [expr {$y0 - 0.3}]
            paint_rect m1 [expr {min($x, $xg) - 0.13}] [expr {$y0 - 1.205}] \
                [expr {max($x, $xg) + 0.13}] [expr {$y0 - 1.045}]
        }

        # drains up to the Metal3 rails, gates down to the Metal2 rails
        for {set k 0} {$k < [string length $units]} {incr k} {
            set unit [string index $units $k]
            set xd [expr {$x0 + (2 + 2 * $k) * $pitch}]
            lassign [expr {($unit eq "A") == ($row eq "n") ? $rail_hi : $rail_lo}] r1 r2
            paint_via via2 [expr {$xd - 0.1}] [expr {$y0 + $r1 + 0.05}] \
                [expr {$xd + 0.1}] [expr {$y0 + $r2 - 0.05}] 0
            if {$r1 > 0} {
                paint_via via1 [expr {$xd - 0.1}] [expr {$y0 + 0.31}] [expr {$xd + 0.1}] [expr {$y0 + 0.51}] 0
                paint_rect m2 [expr {$xd - 0.15}] [expr {$y0 + 0.26}] [expr {$xd + 0.15}] [expr {$y0 + $r2}]
            } else {
                paint_via via1 [expr {$xd - 0.1}] [expr {$y0 - 0.32}] [expr {$xd + 0.1}] [expr {$y0 - 0.12}] 0
                paint_rect m2 [expr {$xd - 0.15}] [expr {$y0 + $r1}] [expr {$xd + 0.15}] [expr {$y0 - 0.07}]
            }
            lassign [expr {($unit eq "A") == ($row eq "n") ? $gate_lo : $gate_hi}] g1 g2
            set yc [expr {$y0 + ($g1 + $g2) / 2}]
            if {$k in $taps} {
                foreach xg [list [expr {$xd - $pitch / 2}] [expr {$xd + $pitch / 2}]] {
                    paint_rect m2 [expr {$xg - 0.145}] $yc [expr {$xg + 0.145}] [expr {$y0 - 1.1}]
                    paint_via via1 [expr {$xg - 0.1}] [expr {$y0 - 1.305}] [expr {$xg + 0.1}] [expr {$y0 - 1.105}] 0
                }
            } else {
                paint_rect m1 [expr {$xd - 0.385}] [expr {$y0 - 1.205}] [expr {$xd + 0.385}] [expr {$y0 - 1.045}]
                paint_rect m1 [expr {$xd - 0.13}] [expr {$yc - 0.15}] [expr {$xd + 0.13}] [expr {$y0 - 1.045}]
                paint_via via1 [expr {$xd - 0.1}] [expr {$yc - 0.1}] [expr {$xd + 0.1}] [expr {$yc + 0.1}] 0
            }
            if {$k in $taps} {
                paint_rect m1 [expr {$xd - 0.43}] [expr {$y0 - 1.31}] [expr {$xd + 0.43}] [expr {$y0 - 1.045}]
                paint_rect m1 [expr {$xd - 0.3}] [expr {$y0 - 1.68}] [expr {$xd + 0.3}] [expr {$y0 - 1.51}]
                paint_rect $tap [expr {$xd - 0.08}] [expr {$y0 - 1.675}] [expr {$xd + 0.08}] [expr {$y0 - 1.515}]
            }
        }
    }

    # Drain and gate rails. Each pair of rails has equal lengths; the LP and LN
    # rails reach their own strap, GN and GP run on to their hold gates.
    set xs [expr {$xstrap + 0.35}]
    foreach {y0 left right} [list $yn $rail_hi $rail_lo $yp $rail_lo $rail_hi] xa {7.75 13.87} {
        paint_rect m3 -$xs [expr {$y0 + [lindex $left 0]}] $xa [expr {$y0 + [lindex $left 1]}]
        paint_rect m3 -$xa [expr {$y0 + [lindex $right 0]}] $xs [expr {$y0 + [lindex $right 1]}]
    }
    lassign $gate_hi h1 h2
    lassign $gate_lo l1 l2
    paint_rect m2 -$xstrap [expr {$yn + $h1}] 8.1 [expr {$yn + $h2}]
    paint_rect m2 -8.1 [expr {$yn + $l1}] $xstrap [expr {$yn + $l2}]
    paint_rect m2 -$xs [expr {$yp + $l1}] 14.24 [expr {$yp + $l2}]
    paint_rect m2 -14.24 [expr {$yp + $h1}] $xs [expr {$yp + $h2}]

    # TAIL AND AVDD BUSES
    # Metal3 is kept 0.6 um off the drain rails beside it to limit coupling.
    paint_rect m2 -$edge [expr {$yn + 1.305}] $edge [expr {$yn + 2.25}]
    paint_rect m3 -$edge [expr {$yn + 1.705}] $edge [expr {$yn + 2.25}]
    paint_via via2 -8.7 [expr {$yn + 1.805}] 8.7 [expr {$yn + 2.15}] 0
    paint_rect m1 -15.46 [expr {$yp + 1.345}] 15.46 [expr {$yp + 2.3}]
    paint_rect m1 -15.46 [expr {$yp + 1.2}] -15.22 [expr {$yp + 1.4}]
    paint_rect m1 15.22 [expr {$yp + 1.2}] 15.46 [expr {$yp + 1.4}]
    paint_rect m2 -15.46 [expr {$yp + 1.345}] 15.46 [expr {$yp + 2.3}]
    paint_rect m3 -15.46 [expr {$yp + 1.7}] 15.46 [expr {$yp + 2.3}]
    paint_via via1 -15.34 [expr {$yp + 1.445}] 15.34 [expr {$yp + 2.2}] 0
    paint_via via2 -15.34 [expr {$yp + 1.8}] 15.34 [expr {$yp + 2.2}] 0

    # START SINK
    # Its drains hook straight into the LP gate rail above, so LP gains no rail.
    apply $place XMS sg13_lv_nmos 0 $ym w 1 l 0.3 nf 24 conn_gates 1 full_metal 0 \
        gtc 1 gbc 1 topc 0 botc 1 viagate 100 viasrc 100 viadrn 0 {*}$ring
    for {set t 0} {$t <= 24} {incr t} {
        set x [expr {($t - 12) * 0.68}]
        if {$t % 2} {
            paint_rect m2 [expr {$x - 0.1}] [expr {$ym + 0.4}] [expr {$x + 0.1}] [expr {$yp - 2.4}]
        } else {
            paint_rect m1 [expr {$x - 0.13}] [expr {$ym + 0.5}] [expr {$x + 0.13}] [expr {$ym + 1.05}]
        }
    }
    paint_rect m2 -$edge [expr {$ym - 0.725}] -8.0 [expr {$ym - 0.525}]
    foreach sign {-1 1} {
        set inner [expr {$sign * 8.59}]
        set outer [expr {$sign * 9.26}]
        set mid [expr {$sign * 9.10}]
        paint_rect m1 [expr {min($inner, $outer)}] [expr {$ym - 0.835}] [expr {max($inner, $outer)}] [expr {$ym - 0.535}]
        paint_rect m1 [expr {min($mid, $outer)}] [expr {$yn + 1.1}] [expr {max($mid, $outer)}] [expr {$ym - 0.535}]
    }

    # STRAPS AND COUPLING CAPACITORS
    # LP and LN drop from their top plates to the rails on mirrored Metal4 straps.
    # The plates carry the exits, so a strap is all the wire a side needs.
    # The 16 um capacitors reach down over the hold gates to keep the cell's
    # height, which puts some of the hold wiring under GN and GP.
    apply $place XCC2 cap_cmim -8.9 12.1 w 16 l 16
    apply $place XCC1 cap_cmim 8.9 12.1 w 16 l 16
    foreach sign {-1 1} {
        set xc [expr {$sign * $xstrap}]
        set x1 [expr {$xc - 0.35}]
        set x2 [expr {$xc + 0.35}]
        paint_rect m4 $x1 [expr {$yn + [lindex $rail_lo 0]}] $x2 [expr {$yp + [lindex $rail_hi 1]}]
        foreach y0 [list $yn $yp] rail [expr {$sign < 0 ? [list $rail_hi $rail_lo] : [list $rail_lo $rail_hi]}] {
            lassign $rail r1 r2
            paint_via via3 [expr {$xc - 0.25}] [expr {$y0 + $r1 + 0.05}] [expr {$xc + 0.25}] [expr {$y0 + $r2 - 0.05}] 0
        }
        set ygate [expr {$yp + ($sign < 0 ? $gate_lo_mid : $gate_hi_mid)}]
        paint_rect m3 $x1 [expr {$ygate - 0.2}] $x2 [expr {$ygate + 0.2}]
        paint_via via2 [expr {$xc - 0.25}] [expr {$ygate - 0.1}] [expr {$xc + 0.25}] [expr {$ygate + 0.1}] 0
        paint_via via3 [expr {$xc - 0.25}] [expr {$ygate - 0.1}] [expr {$xc + 0.25}] [expr {$ygate + 0.1}] 0

        # TopVia1 up to the plate, beside the Metal5 bottom plate
        paint_via via4 [expr {$xc - 0.2}] 14.3 [expr {$xc + 0.2}] 14.72 0
        paint_via via5 [expr {$xc - 0.31}] 14.2 [expr {$xc + 0.31}] 14.82 0
        paint_rect m6 [expr {min($sign * 16.7, $sign * 18.93)}] 13.69 [expr {max($sign * 16.7, $sign * 18.93)}] 15.33
        paint_rect m6 [expr {min($sign * 6.4, $sign * 11.4)}] 19.9 [expr {max($sign * 6.4, $sign * 11.4)}] 21.0
    }

    # GATE RESISTORS
    # The bottom plates reach the resistor heads over Metal5 tabs and the gate
    # rails from below; the resistor feet and the hold gates meet on VBN.
    apply $place XRB2 rppd -$xres $yres w 0.5 l 19 bar 0 guard 0
    apply $place XRB1 rppd $xres $yres w 0.5 l 19 bar 0 guard 0
    foreach sign {-1 1} {
        set xr [expr {$sign * $xres}]
        set yhead [expr {$yres + 9.74}]
        apply $stack $xr $yhead 2 5
        paint_rect m5 [expr {min($sign * 17.5, $xr + $sign * 0.3)}] [expr {$yhead - 0.3}] \
            [expr {max($sign * 17.5, $xr + $sign * 0.3)}] 20.7
        set yfoot [expr {$yres - 9.74}]
        apply $stack $xr $yfoot 2 3
        paint_rect m3 [expr {$xr - 0.2}] 0.05 [expr {$xr + 0.2}] [expr {$yfoot + 0.2}]
        set ygate [expr {$yn + ($sign < 0 ? $gate_hi_mid : $gate_lo_mid)}]
        # Via4 keeps 0.81 um from the MIM (MIM.i), so the plate grows a tab.
        apply $stack [expr {$sign * 18.0}] $ygate 2 5
        paint_rect m5 [expr {min($sign * 17.5, $sign * 18.2)}] [expr {$ygate - 0.2}] [expr {max($sign * 17.5, $sign * 18.2)}] [expr {$ygate + 0.2}]
    }

    # HOLD GATES
    # Pass transistors from GN and GP to VBN, mirrored; the inverter sits on the axis.
    apply $place XMH2 sg13_lv_pmos -$xtg $ytg w 4 l 0.13 nf 2 conn_gates 1 topc 0 botc 1 {*}$ring
    apply $place XMH1 sg13_lv_pmos $xtg $ytg w 4 l 0.13 nf 2 conn_gates 1 topc 0 botc 1 {*}$ring
    apply $place XMH4 sg13_lv_nmos -$xtn $ytg w 2 l 0.13 nf 1 topc 0 botc 1 {*}$ring
    apply $place XMH3 sg13_lv_nmos $xtn $ytg w 2 l 0.13 nf 1 topc 0 botc 1 {*}$ring
    apply $place XMI2 sg13_lv_pmos -$xinv $yinv w 1 l 0.13 nf 1 topc 0 botc 1 {*}$ring
    apply $place XMI1 sg13_lv_nmos $xinv $yinv w 0.5 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$ring

    set ygn [expr {$yn + [lindex $gate_hi 1]}]
    set ygp [expr {$yn + [lindex $gate_lo 1]}]
    foreach sign {-1 1} {
        set xp [expr {$sign * $xtg}]
        set xn [expr {$sign * $xtn}]
        set ygate [expr {$sign < 0 ? $ygn : $ygp}]

        # pMOS: middle terminal to the gate rail, outer ones to VBN
        paint_rect m2 [expr {$xp - 0.1}] [expr {$ytg + 1.9}] [expr {$xp + 0.1}] $ygate
        paint_rect m3 [expr {$xp - 0.61}] 0.05 [expr {$xp + 0.61}] [expr {$ytg + 1.4}]
        foreach dx {-0.51 0.51} {
            paint_via via2 [expr {$xp + $dx - 0.1}] [expr {$ytg - 1.3}] [expr {$xp + $dx + 0.1}] [expr {$ytg + 1.3}] 0
        }
        paint_rect m2 [expr {$xp - 0.355}] 1.1 [expr {$xp + 0.355}] [expr {$ytg - 2.2}]

        # nMOS: outer terminal to the gate rail, inner one to VBN
        set xo [expr {$xn + $sign * 0.255}]
        set xi [expr {$xn - $sign * 0.255}]
        paint_rect m2 [expr {$xo - 0.1}] [expr {$ytg + 0.9}] [expr {$xo + 0.1}] $ygate
        paint_via via2 [expr {$xi - 0.1}] [expr {$ytg - 0.6}] [expr {$xi + 0.1}] [expr {$ytg + 0.6}] 0
        paint_rect m3 [expr {$xi - 0.15}] 0.05 [expr {$xi + 0.15}] [expr {$ytg + 0.65}]
        paint_rect m2 [expr {$xn - 0.1}] 1.65 [expr {$xn + 0.1}] [expr {$ytg - 1.0}]

        # nMOS ring to VSS, and the pair's own ring down onto it
        paint_rect m1 [expr {$xn - 0.845}] 0.7 [expr {$xn + 0.845}] [expr {$ytg - 1.6}]
        set side [expr {$sign * 9.18}]
        paint_rect m1 [expr {$side - 0.08}] [expr {$ytg + 1.5}] [expr {$side + 0.08}] [expr {$yn - 1.2}]

        # pMOS ring to AVDD
        set xv [expr {$xp + $sign * 0.9}]
        paint_rect m1 [expr {$xv - 0.2}] [expr {$ytg + 2.5}] [expr {$xv + 0.2}] 8.2
        paint_via via1 [expr {$xv - 0.1}] 7.85 [expr {$xv + 0.1}] 8.05
        paint_via via2 [expr {$xv - 0.1}] 7.85 [expr {$xv + 0.1}] 8.05
    }

    # inverter: HOLD in, hold_b out over a Metal3 jumper
    set xd2 [expr {-$xinv - 0.255}]
    set xd1 [expr {$xinv - 0.255}]
    paint_rect m2 [expr {$xd2 - 0.1}] [expr {$yinv + 0.4}] [expr {$xd2 + 0.1}] 7.0
    paint_rect m2 [expr {$xd1 - 0.1}] [expr {$yinv + 0.05}] [expr {$xd1 + 0.1}] 7.0
    paint_rect m1 [expr {$xd1 - 0.15}] [expr {$yinv + 0.05}] [expr {$xd1 + 0.15}] [expr {$yinv + 0.4}]
    paint_via via1 [expr {$xd1 - 0.1}] [expr {$yinv + 0.1}] [expr {$xd1 + 0.1}] [expr {$yinv + 0.3}] 0
    paint_via via2 [expr {$xd2 - 0.1}] 6.75 [expr {$xd2 + 0.1}] 6.95 0
    paint_via via2 [expr {$xd1 - 0.1}] 6.75 [expr {$xd1 + 0.1}] 6.95 0
    paint_rect m3 [expr {$xd2 - 0.15}] 6.65 [expr {$xd1 + 0.15}] 7.05
    paint_rect m3 -0.15 1.1 0.15 7.05
    paint_via via2 -0.1 1.15 0.1 1.35 0
    paint_rect m2 [expr {-$xinv - 0.1}] 1.65 [expr {-$xinv + 0.1}] [expr {$yinv - 0.5}]
    paint_rect m2 [expr {$xinv - 0.1}] 1.65 [expr {$xinv + 0.1}] [expr {$yinv - 0.25}]
    paint_rect m1 [expr {-$xinv + 0.125}] [expr {$yinv - 0.1}] [expr {-$xinv + 0.845}] [expr {$yinv + 0.2}]
    paint_rect m1 [expr {$xinv + 0.125}] [expr {$yinv + 0.05}] [expr {$xinv + 0.845}] [expr {$yinv + 0.3}]
    paint_rect m1 [expr {$xinv - 0.845}] 0.7 [expr {$xinv + 0.845}] [expr {$yinv - 0.85}]
    paint_rect m1 [expr {-$xinv - 1.55}] [expr {$yinv - 0.25}] [expr {-$xinv - 0.685}] [expr {$yinv + 0.25}]
    paint_rect m2 [expr {-$xinv - 1.55}] [expr {$yinv - 0.25}] [expr {-$xinv - 1.15}] 8.2
    paint_via via1 [expr {-$xinv - 1.45}] [expr {$yinv - 0.1}] [expr {-$xinv - 1.25}] [expr {$yinv + 0.1}] 0
    paint_via via2 [expr {-$xinv - 1.45}] 7.85 [expr {-$xinv - 1.25}] 8.05 0

    # BOTTOM BUSES
    paint_rect m2 -12.6 1.1 12.6 1.4
    paint_rect m2 -9.3 1.65 9.3 1.95
    paint_rect m1 -14.3 0 14.3 0.8
    paint_rect m2 -14.3 0 14.3 0.8
    paint_via via1 -14.2 0.1 14.2 0.7 0
    paint_rect m3 [expr {-$xres - 0.25}] 0.05 [expr {$xres + 0.25}] 0.65
    paint_rect m3 -13.6 7.75 13.6 8.15

    # AVDD feed down the axis, between the two bottom plates
    paint_rect m4 -0.25 7.75 0.25 [expr {$yp + 2.3}]
    paint_via via3 -0.15 7.85 0.15 8.05 0
    paint_via via3 -0.15 [expr {$yp + 1.85}] 0.15 [expr {$yp + 2.15}] 0

    # HOLD down to the bottom edge
    paint_rect m3 3.3 1.6 3.7 2.0
    paint_via via2 3.4 1.7 3.6 1.9 0
    paint_via via3 3.4 1.7 3.6 1.9 0
    paint_rect m4 3.3 0 3.7 2.0

    # PORTS
    apply $pin LP m6 -11.4 20.6 -6.4 21.0
    apply $pin LN m6 6.4 20.6 11.4 21.0
    apply $pin TAIL m2 -$edge [expr {$yn + 1.305}] [expr {-$edge + 0.4}] [expr {$yn + 2.25}]
    apply $pin VBN m3 5.5 0.05 6.5 0.65
    apply $pin HOLD m4 3.3 0 3.7 0.4
    apply $pin NS m2 -$edge [expr {$ym - 0.725}] [expr {-$edge + 0.4}] [expr {$ym - 0.525}]
    apply $pin AVDD m2 -1.0 [expr {$yp + 1.9}] 1.0 [expr {$yp + 2.3}]
    apply $pin VSS m2 -7.0 0 -5.0 0.8
}

# SWO_TAIL
proc draw_swo_tail {} {

    # HELPERS
    # Every coordinate is in microns. Devices are placed by their origin, and
    # a FET is given by the bottom edge of its diffusion.
    # A 0.2 um cut centred on x, y with 0.3 um pads.
    set cut {{via x y} {
        paint_via $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.05
    }}
    # Stacked vias get 0.5 x 0.3 um pads above metal1, for the minimum area,
    # and sit on metal1 no wider than a contact strip.
    set stack {{x y vias} {
        foreach via $vias {
            set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $via]
            foreach metal $metals {
                set half [expr {$metal eq "metal1" ? 0.13 : 0.25}]
                box values [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - 0.15}]] \
                    [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + 0.15}]]
                paint $metal
            }
            box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
                [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
            paint $via
        }
    }}
    set place {{name device x y parameters} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device $name {*}$parameters
        set cell [instance list celldef $name]
        select cell $name
        delete
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
        select clear
    }}
    # Gate contact on top only, no vias from the generator: the wires below
    # bring every terminal to metal2 where this cell needs it. With a single
    # row of gate contacts the generator shifts the device by 0.095 um.
    set fet {{name device x bottom w l nf {extra {}}} {
        upvar place place
        set parameters [dict merge {topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 m 1} \
            [list w $w l $l nf $nf] $extra]
        set y [expr {$bottom + $w / 2.0 + ([dict get $parameters botc] ? -0.095 : 0.095)}]
        apply $place $name $device $x $y $parameters
    }}
    # Source and drain strips reach down to a track, gates reach up to one.
    set down {{x from track} {
        upvar cut cut
        paint_rect metal1 [expr {$x - 0.13}] [expr {$track - 0.15}] [expr {$x + 0.13}] $from
        apply $cut via1 $x $track
    }}
    set up {{x from track} {
        upvar cut cut
        paint_rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$track + 0.15}]
        apply $cut via1 $x $track
    }}
    set track {{y x1 x2} {
        paint_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }}
    set riser {{x y1 y2} {
        paint_rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }}

    cellname create swo_tail
    load swo_tail

    # ROWS AND TRACKS
    set mirror 6.205
    set nrow 10.45
    set prow 19.5
    set t1 8.0
    set t2 8.6
    set t3 9.2
    set t4 9.8
    set g1 15.3
    set g2 15.9
    set g3 16.5
    set p4 17.1
    set p3 17.7
    set p2 18.3
    set p1 18.9
    set h1 24.35
    set h2 24.95
    set h3 25.55

    # MIRROR ROW
    # 37 two-finger units at a 1.36 um pitch, MD in the middle.
    set last 36
    set diode 18
    set row_end [expr {1.32 + 1.36 * ($last + 1)}]   ;# outer edge of the last source strip

    # TAIL AND VSS BUSES
    # Both carry the full tail current, up to 2.1 mA, so each is metal2 and
    # metal3 in parallel, 3 um and 2 um wide.
    foreach metal {metal2 metal3} {
        paint_rect $metal 0.6 0.0 [expr {$row_end + 0.84}] 3.0
        paint_rect $metal 0.3 3.6 [expr {$row_end + 0.84}] 5.6
    }
    paint_rect via2 0.8 0.2 [expr {$row_end + 0.64}] 2.8
    paint_rect via2 0.5 3.8 [expr {$row_end + 0.64}] 5.4

    # SUBSTRATE TAP
    paint_rect psubdiff 0.3 3.6 0.8 15.0
    paint_rect psubdiffcont 0.4 3.7 0.7 14.9
    paint_rect metal1 0.3 3.6 0.8 15.0
    foreach y {4.0 4.6 5.2 9.2} {
        apply $cut via1 0.55 $y
    }

    # CURRENT MIRROR
    # One row of 37 two-finger units sharing their source strips: 18 tail
    # units on each side and the diode unit MD in the middle, so MD sits on
    # the centroid of MT. The end units are tail units rather than dummies,
    # which takes the ratio to 36 without moving MD and its routing.
    for {set k 0} {$k <= $last} {incr k} {
        set x [expr {2.0 + 1.36 * $k}]
        if {$k == $diode} {
            apply $fet MD sg13_lv_nmos $x $mirror 1 0.3 2 {conn_gates 0}
        } else {
            apply $fet MT$k sg13_lv_nmos $x $mirror 1 0.3 2 {conn_gates 0}
        }
    }

    # mirror sources to VSS
    for {set j 0} {$j <= $last + 1} {incr j} {
        set x [expr {1.32 + 1.36 * $j}]
        paint_rect metal1 [expr {$x - 0.13}] 3.85 [expr {$x + 0.13}] [expr {$mirror + 0.3}]
        foreach y {4.0 4.6 5.2} {
            apply $cut via1 $x $y
        }
    }

    # mirror drains to TAIL, gates to NT, diode gates to NB
    for {set k 0} {$k <= $last} {incr k} {
        set x [expr {2.0 + 1.36 * $k}]
        if {$k == $diode} {
            apply $stack $x [expr {$mirror + 0.5}] {via1 via2}
            foreach gate [list [expr {$x - 0.34}] [expr {$x + 0.34}]] {
                apply $up $gate [expr {$mirror + 1.14}] $t2
            }
            continue
        }
        paint_rect metal1 [expr {$x - 0.13}] 0.45 [expr {$x + 0.13}] [expr {$mirror + 0.3}]
        foreach y {0.6 1.5 2.4} {
            apply $cut via1 $x $y
        }
        foreach gate [list [expr {$x - 0.34}] [expr {$x + 0.34}]] {
            apply $up $gate [expr {$mirror + 1.14}] $t1
        }
    }

    # NMOS ROW
    apply $fet MI1 sg13_lv_nmos 2.255 $nrow 0.5 0.13 1
    apply $fet MS1 sg13_lv_nmos 4.02 $nrow 2 0.13 2
    apply $fet MS3 sg13_lv_nmos 5.785 $nrow 1 0.13 1
    apply $fet MI5 sg13_lv_nmos 7.295 $nrow 1 0.13 1
    apply $fet MS4 sg13_lv_nmos 8.805 $nrow 2 0.13 1
    apply $fet MS6 sg13_lv_nmos 10.315 $nrow 1 0.13 1
    apply $fet MS7 sg13_lv_nmos 11.825 $nrow 2 0.13 1
    apply $fet MI7 sg13_lv_nmos 13.59 $nrow 1.5 0.13 2
    apply $fet MS9 sg13_lv_nmos 15.61 $nrow 4 0.13 2
    apply $fet MI3 sg13_lv_nmos 17.375 $nrow 0.5 0.13 1
    apply $fet MV3 sg13_lv_nmos 19.65 $nrow 3 0.13 4
    apply $fet MC sg13_lv_nmos 22.255 $nrow 2.67 0.13 1

    # NMOS sources and drains
    set from [expr {$nrow + 0.3}]
    foreach x {2.51 6.04 7.55 10.57 13.08 14.10 15.10 16.12 17.63 18.63 19.65 20.67} {
        apply $down $x $from $t3
    }
    foreach x {3.51 4.53 5.53 8.55 11.57 22.0} {
        apply $down $x $from $t2
    }
    foreach x {9.06 10.06 12.08 15.61 19.14 20.16 22.51} {
        apply $down $x $from $t4
    }
    foreach {x w} {2.0 0.5 4.02 2 7.04 1 13.59 1.5 17.12 0.5} {
        apply $stack $x [expr {$nrow + $w / 2.0}] {via1 via2}
    }

    # NMOS gates
    foreach {x w level} {
        2.255 0.5 g1   4.02 2 g1     5.785 1 g2    7.295 1 g1
        8.805 2 g1     10.315 1 g2   11.825 2 g2   13.59 1.5 g2
        15.61 4 g3     17.375 0.5 g1 19.65 3 g1    22.255 2.67 g1
    } {
        apply $up $x [expr {$nrow + $w + 0.14}] [set $level]
    }

    # PMOS ROW
    apply $fet MI2 sg13_lv_pmos 2.255 $prow 1 0.13 1
    apply $fet MS2 sg13_lv_pmos 4.02 $prow 2 0.13 2
    apply $fet MB2 sg13_lv_pmos 6.04 $prow 2 0.13 2
    apply $fet MB1 sg13_lv_pmos 7.805 $prow 1 0.13 1
    apply $fet MI6 sg13_lv_pmos 9.315 $prow 2 0.13 1
    apply $fet MS5 sg13_lv_pmos 10.825 $prow 2 0.13 1
    apply $fet MB4 sg13_lv_pmos 12.59 $prow 2 0.13 2
    apply $fet MB3 sg13_lv_pmos 14.355 $prow 1 0.13 1
    apply $fet MS8 sg13_lv_pmos 16.12 $prow 4 0.13 2
    apply $fet MI8 sg13_lv_pmos 18.14 $prow 3 0.13 2
    apply $fet MI4 sg13_lv_pmos 19.905 $prow 1 0.13 1
    apply $fet MV1 sg13_lv_pmos 22.18 $prow 4 0.13 4
    apply $fet MV2 sg13_lv_pmos 25.475 $prow 4 0.13 5

    # PMOS sources and drains
    set from [expr {$prow + 0.3}]
    foreach x {2.51 8.06 9.57 14.61 17.63 18.65 20.16 21.16 22.18 23.20 24.20 25.22 26.24} {
        apply $down $x $from $p1
    }
    foreach x {3.51 4.53 5.53 6.55 10.57 15.61 16.63 21.67 22.69 24.71 25.73 26.75} {
        apply $down $x $from $p2
    }
    foreach x {6.04 7.55 11.08 12.08 13.10} {
        apply $down $x $from $p3
    }
    foreach x {12.59 14.10} {
        apply $down $x $from $p4
    }
    foreach {x w} {2.0 1 4.02 2 9.06 2 16.12 4 18.14 3 19.65 1} {
        apply $stack $x [expr {$prow + $w / 2.0}] {via1 via2}
    }

    # PMOS gates
    foreach {x w level} {
        2.255 1 h1    4.02 2 h2     6.04 2 h2     7.805 1 h1
        9.315 2 h1    10.825 2 h3   12.59 2 h3    14.355 1 h1
        16.12 4 h1    18.14 3 h3    19.905 1 h1   22.18 4 h2
        25.475 4 h3
    } {
        apply $up $x [expr {$prow + $w + 0.14}] [set $level]
    }

    # NWELL AND TAP
    paint_rect nwell 1.3 19.19 27.3 27.35
    paint_rect nsubdiff 1.6 26.1 27.0 27.1
    paint_rect nsubdiffcont 1.8 26.3 26.8 26.9
    paint_rect metal1 1.05 26.2 27.0 27.0

    # TRACKS BELOW THE NMOS ROW
    apply $track $t1 [expr {2.0 - 0.49}] [expr {2.0 + 1.36 * $last + 0.49}]
    apply $track $t2 3.36 26.97
    apply $track $t3 0.3 20.82
    apply $track $t4 8.91 11.35
    apply $track $t4 11.93 16.27
    apply $track $t4 18.99 20.31
    apply $track $t4 22.36 26.63

    # TRACKS BETWEEN THE ROWS
    apply $track $g1 2.105 4.17
    apply $track $g1 7.145 8.955
    apply $track $g1 17.225 20.75
    apply $track $g1 22.105 32.78
    apply $track $g2 1.85 5.935
    apply $track $g2 6.89 13.74
    apply $track $g2 16.97 19.8
    apply $track $g3 13.44 18.29
    apply $track $p4 12.44 14.3
    apply $track $p3 5.89 7.70
    apply $track $p3 10.93 13.25
    apply $track $p2 3.36 16.78
    apply $track $p2 21.52 22.84
    apply $track $p2 24.56 44.45
    apply $track $p1 1.05 26.39

    # TRACKS ABOVE THE PMOS ROW
    apply $track $h1 2.105 7.955
    apply $track $h1 8.25 16.27
    apply $track $h1 19.755 20.75
    apply $track $h2 1.85 22.33
    apply $track $h3 10.675 18.29
    apply $track $h3 19.5 25.625

    # RISERS
    # bias_b
    apply $riser 2.0 10.45 25.1
    apply $cut via2 2.0 $g2
    apply $cut via2 2.0 $h2
    # BIAS_EN
    apply $riser 3.0 15.15 24.5
    apply $cut via2 3.0 $g1
    apply $cut via2 3.0 $h1
    # IREF
    apply $riser 4.02 11.2 20.75
    # NB
    apply $riser 5.0 8.45 18.45
    apply $cut via2 5.0 $t2
    apply $cut via2 5.0 $p2
    # core_b
    apply $riser 7.04 10.7 16.05
    apply $cut via2 7.04 $g2
    apply $riser 9.06 15.75 20.75
    apply $cut via2 9.06 $g2
    apply $riser 12.2 15.75 25.7
    apply $cut via2 12.2 $g2
    apply $cut via2 12.2 $h3
    # CORE_EN
    apply $riser 8.4 15.15 24.5
    apply $cut via2 8.4 $g1
    apply $cut via2 8.4 $h1
    # NT
    apply $riser 11.2 7.85 17.85
    apply $cut via2 11.2 $t1
    apply $cut via2 11.2 $t4
    apply $cut via2 11.2 $p3
    # core_d
    apply $riser 13.59 11.0 16.65
    apply $cut via2 13.59 $g3
    apply $riser 18.14 16.35 21.25
    apply $cut via2 18.14 $g3
    # NS
    apply $riser 16.12 9.65 21.75
    apply $cut via2 16.12 $t4
    # hold_b
    apply $riser 17.12 10.45 16.05
    apply $cut via2 17.12 $g2
    apply $riser 19.65 15.75 25.7
    apply $cut via2 19.65 $g2
    apply $cut via2 19.65 $h3
    # HOLD
    apply $riser 20.6 15.15 24.5
    apply $cut via2 20.6 $g1
    apply $cut via2 20.6 $h1
    # ND from the diode drain to the cascode source
    set x_diode [expr {2.0 + 1.36 * $diode}]
    apply $riser $x_diode 6.45 9.95
    apply $cut via2 $x_diode $t4
    # AVDD from the tap to the sources
    apply $riser 1.2 18.75 26.75
    apply $cut via2 1.2 $p1
    apply $stack 1.2 26.6 {via1 via2}

    # VBN DIVIDERS
    # The light pair (w 1 um) and the stiff pair (w 4 um) each stand side by
    # side, same width and orientation, top heads on one line.
    apply $place RV1 rppd 29.71 26.56 {w 1 l 4.6 m 1 nx 1 bar 0}
    apply $place RV2 rppd 32.63 19.61 {w 1 l 18.5 m 1 nx 1 bar 0}
    apply $place RV4 rppd 37.05 19.61 {w 4 l 18.5 m 1 nx 1 bar 0}
    apply $place RV3 rppd 42.97 27.11 {w 4 l 3.5 m 1 nx 1 bar 0}

    # guard rings joined, RV2 foot to VSS
    paint_rect metal1 30.69 27.0 31.65 27.6
    paint_rect metal1 33.61 15.0 34.57 15.6
    paint_rect metal1 39.53 27.0 40.49 27.6
    paint_rect metal1 32.4 9.35 32.86 10.0
    apply $riser 32.63 5.4 10.27
    apply $cut via2 32.63 10.12

    # VBN network: RV1 foot, RV2 and RV4 heads, RV3 foot, MC gate, CV gate
    apply $riser 32.63 15.15 29.25
    apply $cut via2 32.63 $g1
    apply $cut via2 32.63 29.10
    paint_rect metal3 29.56 23.87 32.78 24.17
    apply $cut via2 29.71 24.02
    paint_rect metal3 32.48 28.95 37.2 29.25
    apply $cut via2 37.05 29.10
    paint_rect metal3 36.9 24.97 37.2 29.25
    paint_rect metal3 36.9 24.97 43.12 25.27
    apply $cut via2 42.97 25.12

    # vtop from MV1 to the RV1 head
    apply $stack 22.2 $p2 {via2 via3}
    paint_rect metal4 22.05 18.15 29.86 18.45
    paint_rect metal4 29.56 18.15 29.86 29.25
    apply $stack 29.71 29.10 {via3 via2}

    # vstop from MV2 to the RV3 head
    apply $stack 44.3 $p2 {via2 via3}
    paint_rect metal4 44.15 18.15 44.45 29.25
    apply $stack 44.3 29.10 {via3 via2}

    # vsbot from MV3 to the RV4 foot
    apply $stack 19.65 $t4 {via2 via3}
    paint_rect metal4 19.5 9.65 37.2 10.27
    apply $stack 37.05 10.12 {via3 via2}

    # VBN DECOUPLING
    apply $fet CV sg13_lv_nmos 22.7 28.4 10 10 1 {topc 0 botc 1}
    apply $cut via1 17.51 38.0
    apply $cut via1 27.89 38.0
    paint_rect metal2 17.36 37.75 28.04 38.25
    paint_rect metal1 27.76 29.0 28.73 29.6
    paint_rect metal1 27.1 27.93 27.4 28.26
    apply $stack 27.25 28.1 {via1 via2}
    paint_rect metal3 27.1 27.95 32.78 28.25

    # CAPACITORS
    # The metal5 plates reach out to via4 columns kept 0.81 um clear of the
    # MIM (MIM.i), and each top plate drops to its net through its own
    # metal5 island outside the plates.
    apply $place CT cap_cmim 9.1 8.4 {w 15 l 15 m 1}
    apply $place CT2 cap_cmim 27.6 5.9 {w 10 l 10 m 1}
    apply $place CB cap_cmim 8.6 31.6 {w 14 l 14 m 1}

    # bottom plates to VSS
    paint_rect metal4 0.3 3.6 0.9 37.0
    paint_rect via3 0.35 3.8 0.85 5.4
    paint_rect metal5 0.2 3.6 1.0 13.0
    paint_rect via4 0.35 3.8 0.75 12.8
    paint_rect metal5 0.2 26.0 1.0 37.0
    paint_rect via4 0.35 26.2 0.75 36.8
    paint_rect metal5 21.3 3.6 22.0 5.6
    paint_rect metal4 21.3 3.6 21.9 5.6
    paint_rect via4 21.4 3.8 21.75 5.4
    paint_rect via3 21.4 3.8 21.8 5.4

    # CT top plate to TAIL
    paint_rect metal6 9.0 0.2 20.1 2.8
    paint_rect metal5 18.0 0.4 19.9 2.6
    paint_rect metal4 18.0 0.4 19.9 2.6
    paint_rect via5 18.2 0.6 19.7 2.4
    paint_rect via4 18.2 0.6 19.7 2.4
    paint_rect via3 18.2 0.6 19.7 2.4

    # CT2 top plate to ntst
    paint_rect metal6 23.2 9.5 26.0 14.9
    paint_rect metal5 23.6 12.2 25.6 14.6
    paint_rect metal4 23.6 12.2 25.6 14.6
    paint_rect via5 23.9 12.5 25.3 14.3
    paint_rect via4 23.8 12.4 25.4 14.4
    paint_rect metal4 14.0 13.15 25.6 13.45
    apply $riser 14.15 13.15 17.25
    apply $cut via3 14.15 13.3
    apply $cut via2 14.15 $p4

    # CB top plate to nbst
    paint_rect metal6 14.5 24.2 19.1 27.2
    paint_rect metal5 16.8 24.5 18.8 26.9
    paint_rect metal4 16.8 24.5 18.8 26.9
    paint_rect via5 17.1 24.9 18.5 26.5
    paint_rect via4 17.0 24.7 18.6 26.7
    paint_rect metal4 6.85 24.6 18.8 25.2
    apply $riser 7.0 17.55 25.05
    apply $cut via2 7.0 $p3
    apply $cut via3 7.0 24.9

    # PORTS
    foreach {name layer x1 y1 x2 y2} {
        IREF    metal3 3.87 13.0 4.17 13.3
        TAIL    metal2 1.0 1.0 2.0 2.0
        NB      metal3 4.85 13.0 5.15 13.3
        VBN     metal3 32.48 20.0 32.78 20.3
        NS      metal3 15.97 13.0 16.27 13.3
        BIAS_EN metal3 2.85 20.0 3.15 20.3
        HOLD    metal3 20.45 20.0 20.75 20.3
        CORE_EN metal3 8.25 20.0 8.55 20.3
        AVDD    metal1 5.0 26.3 6.0 26.9
        VSS     metal2 1.0 4.0 2.0 5.0
    } {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
    }
    select clear
}

# SWO_BANK
proc draw_swo_bank {} {
    units microns
    cellname create swo_bank
    load swo_bank

    # PLACEMENT GRID
    # Rows run up the axis x = 0. Row 0 and row 32 hold dummy capacitors,
    # rows 1 to 31 hold one unit each. The bit table is symmetric about
    # row 16, so every bit has its centroid on the middle row.
    set row_bits {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
    set cap_side 3.07
    set plate_half [expr {$cap_side / 2 + 0.6}]   ;# Metal5 bottom plate, 0.6 um around the MIM
    set shield_gap 1.0                  ;# plate edge to shield
    set shield_width 0.2
    set switch_pitch 5.0                ;# eight fingers and the two lanes

    # The pitch follows the plate, so the shields keep their distance when
    # cap_side changes. The side nodes' coupling to the shields falls with
    # that distance, and the LP and LN buses get longer with it.
    set row_pitch [expr {max(2 * ($plate_half + $shield_gap) + $shield_width, $switch_pitch)}]
    set row_base 15.4
    set top_row 32

    set row_y {}
    for {set row 0} {$row <= $top_row} {incr row} {
        lappend row_y [expr {$row_base + $row * $row_pitch}]
    }
    set cell_top [expr {[lindex $row_y $top_row] + $plate_half}]

    # LP and LN metal stays more than 8 um apart, which is the extractor's
    # coupling halo, so the pads set cap_x.
    set cap_x 5.05

    # Switch fingers run along x, so the finger width sets how far the
    # resistors and the tracks outside them sit from the axis.
    set finger_width 2.0
    set half_finger [expr {$finger_width / 2}]
    set head_x [expr {$half_finger + 1.15}]         ;# inner resistor heads, next to the switch
    set res_x [expr {$head_x + 4.24}]
    # The bit 0 track sits 0.22 um from the outer head pad, just over the
    # Metal2 spacing, to hold the cell width with fingers up to 2 um.
    set bit_track_x [expr {$head_x + 9.05}]         ;# bit_b track of bit 0, pitch outwards
    set bit_track_pitch 0.42
    set gate_track_x [expr {$bit_track_x + 4 * $bit_track_pitch + 0.6}]   ;# gate track of bit 0, pitch outwards
    set gate_track_pitch 0.42
    set tap_x [expr {$gate_track_x + 2.25}]         ;# VSS strip centre, outside the gate tracks
    set avdd_y 0.6                      ;# AVDD rail and n-tap of the drivers
    set p_top 3.605                     ;# top edge of every driver PMOS diffusion
    set n_bottom [expr {$p_top + 1.3}]  ;# bottom edge of every driver NMOS diffusion
    set vss_y 7.86                      ;# VSS rail and p-tap, over the widest NMOS
    set driver_x -11.1                  ;# left edge of the drivers, risers inside the bit_b tracks
    set gate_line_y 8.6                 ;# Metal3 channel, gates below bit_b
    set bit_line_y 11.1

    # MPB, MNB, MPG and MNG of each bit, total width and fingers as in the schematic
    set driver_sizes {
        {{1.2 1} {0.6 1} {0.6 1} {0.3 1}}
        {{2.4 1} {1.2 1} {1.2 1} {0.6 1}}
        {{4.8 2} {2.4 1} {2.4 1} {1.2 1}}
        {{9.6 4} {4.8 2} {4.8 2} {2.4 1}}
        {{19.2 8} {9.6 4} {9.6 4} {4.8 2}}
    }

    # DEVICE MASTERS
    # diffcov 0 leaves the switch one contact a strip and no vias. Its strips
    # are wired in the top cell, so side_a and side_b leave on opposite sides
    # and face each other only across the contacts.
    set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $finger_width l 0.13 nf 8 m 1 topc 1 botc 0 conn_gates 1 diffcov 0 \
        viasrc 0 viadrn 0 viagate 0]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]
    set res [magic::gencell_makecell sg13g2::rhigh w 0.5 l 8 bar 0 guard 0]
    # Driver gate contacts face the other row, and only the output strips get vias.
    set fets {}
    foreach sizes $driver_sizes {
        foreach size $sizes device {pmos nmos pmos nmos} {
            lassign $size w nf
            if {[dict exists $fets "$device $w $nf"]} continue
            set contacts [expr {$device eq "pmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
            dict set fets "$device $w $nf" [magic::gencell_makecell sg13g2::sg13_lv_$device \
                w [format %.3f [expr {$w / $nf}]] l 0.13 nf $nf {*}$contacts conn_gates 1 \
                viagate 0 viadrn 0]
        }
    }
    load swo_bank

    set last_unit_y [lindex $row_y 31]
    set last_lane_y [expr {($last_unit_y + [lindex $row_y $top_row]) / 2}]

    # UNIT ROWS
    # Side nodes stay below Metal5 next to the switch and meet their plates on
    # a short Metal5 strip. Gate and substrate wiring keeps out of the unit,
    # on Metal1 lanes under the gaps between plates.
    for {set row 1} {$row <= 31} {incr row} {
        set y [lindex $row_y $row]
        set bit [lindex $row_bits [expr {$row - 1}]]

        # The switch is turned over above the middle row, so the node with
        # five strips is side_b in half the units of every bit but bit 0.
        # f = 1 puts the gate and the four-strip node on the LP side.
        set f [expr {$row > 16 ? -1 : 1}]

        getcell $cap child 0 0 parent [expr {-$cap_x}] $y
        identify cp_$row
        getcell $cap child 0 0 parent $cap_x $y
        identify cn_$row
        getcell $switch child 0 0 parent 0 $y [expr {$f > 0 ? 270 : 90}]
        identify ms_$row
        getcell $res child 0 0 parent [expr {-$res_x}] $y 90
        identify ra_$row
        getcell $res child 0 0 parent $res_x $y 90
        identify rb_$row

        # four-strip node up to Metal2, over the gate bar and out
        foreach dy {-1.53 -0.51 0.51 1.53} {
            paint_rect m1 [expr {-0.175 * $f}] [expr {$y + $dy - 0.13}] \
                [expr {0.175 * $f}] [expr {$y + $dy + 0.13}]
            paint_rect via1 [expr {-0.08 * $f}] [expr {$y + $dy - 0.1}] \
                [expr {0.12 * $f}] [expr {$y + $dy + 0.1}]
            paint_rect m2 [expr {-($half_finger + 0.65) * $f}] [expr {$y + $dy - 0.1}] \
                [expr {0.17 * $f}] [expr {$y + $dy + 0.1}]
        }
        paint_rect m2 [expr {-($half_finger + 0.65) * $f}] [expr {$y - 1.63}] \
            [expr {-($half_finger + 0.45) * $f}] [expr {$y + 1.63}]
        paint_rect m2 [expr {-($half_finger + 0.65) * $f}] [expr {$y - 0.1}] \
            [expr {-$head_x * $f}] [expr {$y + 0.1}]

        # five-strip node on Metal1 to the other side
        foreach dy {-2.04 -1.02 0 1.02 2.04} {
            paint_rect m1 [expr {0.015 * $f}] [expr {$y + $dy - 0.13}] \
                [expr {($half_finger + 0.68) * $f}] [expr {$y + $dy + 0.13}]
        }
        paint_rect m1 [expr {($half_finger + 0.43) * $f}] [expr {$y - 2.17}] \
            [expr {($half_finger + 0.68) * $f}] [expr {$y + 2.17}]
        paint_rect via1 [expr {($half_finger + 0.455) * $f}] [expr {$y - 0.1}] \
            [expr {($half_finger + 0.655) * $f}] [expr {$y + 0.1}]
        paint_rect m2 [expr {($half_finger + 0.4) * $f}] [expr {$y - 0.1}] \
            [expr {$head_x * $f}] [expr {$y + 0.1}]

        # gate lane out to the track on its own side
        set x_gate [expr {-($gate_track_x + $gate_track_pitch * $bit) * $f}]
        set y_lane [expr {($y + [lindex $row_y [expr {$row + 1}]]) / 2}]
        set x_bar [expr {-($half_finger + 0.125) * $f}]
        paint_rect m1 [expr {$x_bar - 0.08}] [expr {$y + 0.9}] \
            [expr {$x_bar + 0.08}] [expr {$y_lane + 0.1}]
        paint_rect m1 [expr {$x_bar - 0.08 * $f}] [expr {$y_lane - 0.1}] $x_gate [expr {$y_lane + 0.1}]
        paint_rect m1 [expr {$x_gate - 0.15}] [expr {$y_lane - 0.13}] \
            [expr {$x_gate + 0.15}] [expr {$y_lane + 0.13}]
        foreach layer {m2 m3} {
            paint_rect $layer [expr {$x_gate - 0.13}] [expr {$y_lane - 0.28}] \
                [expr {$x_gate + 0.13}] [expr {$y_lane + 0.28}]
        }
        foreach layer {via1 via2 via3} {
            paint_rect $layer [expr {$x_gate - 0.1}] [expr {$y_lane - 0.1}] \
                [expr {$x_gate + 0.1}] [expr {$y_lane + 0.1}]
        }

        # substrate tap in the same gap, its lane out to the other side
        set x_tap [expr {$tap_x * $f}]
        paint_rect psd [expr {0.13 * $f}] [expr {$y_lane - 0.26}] \
            [expr {0.65 * $f}] [expr {$y_lane + 0.26}]
        paint_rect psc [expr {0.3 * $f}] [expr {$y_lane - 0.08}] \
            [expr {0.46 * $f}] [expr {$y_lane + 0.08}]
        paint_rect m1 [expr {0.25 * $f}] [expr {$y_lane - 0.1}] $x_tap [expr {$y_lane + 0.1}]

        # VSS shield below the next row's plates
        # An off unit's side nodes float and would couple to the next unit's
        # plates, so the bit capacitances would no longer add up. Every gap gets
        # a shield, which keeps the units equal. It drops to the tap lane.
        if {$row < 31} {
            set x_shield [expr {($cap_x + $plate_half + 0.55) * $f}]
            paint_rect m5 [expr {-($cap_x + $plate_half + 0.2) * $f}] [expr {$y_lane - $shield_width / 2}] \
                [expr {$x_shield + 0.13 * $f}] [expr {$y_lane + $shield_width / 2}]
            paint_rect m1 [expr {$x_shield - 0.15}] [expr {$y_lane - 0.13}] \
                [expr {$x_shield + 0.15}] [expr {$y_lane + 0.13}]
            foreach layer {m2 m3 m4 m5} {
                paint_rect $layer [expr {$x_shield - 0.13}] [expr {$y_lane - 0.28}] \
                    [expr {$x_shield + 0.13}] [expr {$y_lane + 0.28}]
            }
            foreach layer {via1 via2 via3 via4} {
                paint_rect $layer [expr {$x_shield - 0.1}] [expr {$y_lane - 0.1}] \
                    [expr {$x_shield + 0.1}] [expr {$y_lane + 0.1}]
            }
        }
        foreach side {-1 1} {
            # stack on the inner resistor head, up to a Metal5 strip into the plate
            set xh [expr {$head_x * $side}]
            foreach layer {m3 m4} {
                paint_rect $layer [expr {$xh - 0.2}] [expr {$y - 0.2}] \
                    [expr {$xh + 0.2}] [expr {$y + 0.2}]
            }
            foreach layer {via2 via3 via4} {
                paint_rect $layer [expr {$xh - 0.1}] [expr {$y - 0.1}] \
                    [expr {$xh + 0.1}] [expr {$y + 0.1}]
            }
            paint_rect m5 [expr {$xh - 0.2 * $side}] [expr {$y - 0.2}] \
                [expr {($cap_x - $plate_half + 0.3) * $side}] [expr {$y + 0.2}]

            # outer resistor head to its bit_b track
            # The PCell's end pad on Metal2 is under the minimum area, so it is widened.
            set xo [expr {($res_x + 4.24) * $side}]
            set x_track [expr {($bit_track_x + $bit_track_pitch * $bit) * $side}]
            paint_rect m2 [expr {$xo - 0.25}] [expr {$y - 0.18}] \
                [expr {$xo + 0.25}] [expr {$y + 0.18}]
            paint_rect via2 [expr {$xo - 0.1}] [expr {$y - 0.1}] \
                [expr {$xo + 0.1}] [expr {$y + 0.1}]
            paint_rect m3 [expr {$xo - 0.15 * $side}] [expr {$y - 0.1}] \
                [expr {$x_track + 0.15 * $side}] [expr {$y + 0.1}]
            paint_rect via2 [expr {$x_track - 0.1}] [expr {$y - 0.1}] \
                [expr {$x_track + 0.1}] [expr {$y + 0.1}]
        }
    }

    # DUMMY ROWS
    # Both plates of a dummy are tied to the bus above it. The TopVia1 sits
    # on the outer side to keep LP and LN metal apart.
    foreach row [list 0 $top_row] {
        set y [lindex $row_y $row]
        foreach side {-1 1} {
            getcell $cap child 0 0 parent [expr {$cap_x * $side}] $y
            identify dummy_${row}_[expr {$side > 0 ? "n" : "p"}]
            set x_via [expr {$cap_x + $plate_half + 0.18}]
            paint_rect m5 [expr {($cap_x + $plate_half) * $side}] [expr {$y - 0.5}] \
                [expr {($x_via + 0.8) * $side}] [expr {$y + 0.5}]
            paint_rect via5 [expr {$x_via * $side}] [expr {$y - 0.31}] \
                [expr {($x_via + 0.62) * $side}] [expr {$y + 0.31}]
            paint_rect m6 [expr {($cap_x - 0.95) * $side}] [expr {$y - 1.15}] \
                [expr {($x_via + 0.94) * $side}] [expr {$y + 1.15}]
        }
    }

    # LP AND LN BUSES
    # TopMetal1 at its minimum width down the column, leaving at the top edge.
    # Each capacitor draws its own TopMetal1 over its top plate. Over the gaps
    # the bus faces the shields and the substrate, so it is kept narrow there.
    foreach side {-1 1} {
        paint_rect m6 [expr {($cap_x - 0.82) * $side}] [expr {$row_base - 1.15}] \
            [expr {($cap_x + 0.82) * $side}] $cell_top
    }

    # SUBSTRATE TAPS
    # One strip outside each track bundle, down to the driver VSS rail.
    foreach side {-1 1} {
        set x0 [expr {($tap_x - 0.15) * $side}]
        set x1 [expr {($tap_x + 0.15) * $side}]
        paint_rect psd $x0 [expr {$vss_y - 0.15}] $x1 [expr {$last_lane_y + 0.2}]
        paint_rect m1 $x0 [expr {$vss_y - 0.2}] $x1 [expr {$last_lane_y + 0.2}]
        paint_rect psc [expr {($tap_x - 0.08) * $side}] [expr {$vss_y - 0.08}] \
            [expr {($tap_x + 0.08) * $side}] [expr {$last_lane_y + 0.13}]
        paint_rect m1 [expr {9.0 * $side}] [expr {$vss_y - 0.2}] $x1 [expr {$vss_y + 0.2}]
    }

    # ARRAY TRACKS
    # Every bit has a gate track on both sides, as the switches of one bit
    # face both ways. The gate tracks run outside the bit_b tracks, clear of
    # the side nodes.
    for {set bit 0} {$bit < 5} {incr bit} {
        foreach side {-1 1} {
            set x_gate [expr {($gate_track_x + $gate_track_pitch * $bit) * $side}]
            paint_rect m4 [expr {$x_gate - 0.1}] [expr {$gate_line_y + 0.5 * $bit - 0.15}] \
                [expr {$x_gate + 0.1}] [expr {$last_lane_y + 0.25}]
            set x_track [expr {($bit_track_x + $bit_track_pitch * $bit) * $side}]
            paint_rect m2 [expr {$x_track - 0.1}] [expr {$bit_line_y + 0.5 * $bit - 0.15}] \
                [expr {$x_track + 0.1}] [expr {$last_unit_y + 0.15}]
        }
    }

    # DRIVERS
    # Two inverters a bit, B to bit{k}_b to gate{k}, PMOS row below the NMOS row.
    # Each stage is a column as wide as its PMOS. Even strips go to the rails and
    # odd strips carry the output, which rises on Metal2 over the rightmost odd
    # NMOS strip to the channel.
    set finger_pitch 0.51
    set stage_gap 0.4
    set bit_gap 0.9                     ;# B lane between bits
    set y_mid [expr {($p_top + $n_bottom) / 2}]
    set b_lanes {}
    set x $driver_x
    for {set bit 0} {$bit < 5} {incr bit} {
        set y_gate_line [expr {$gate_line_y + 0.5 * $bit}]
        set y_bit_line [expr {$bit_line_y + 0.5 * $bit}]
        set x_b [expr {$x + $bit_gap / 2}]
        lappend b_lanes $x_b
        set x [expr {$x + $bit_gap}]

        foreach stage {0 1} {
            lassign [lindex $driver_sizes $bit [expr {2 * $stage}]] wp nfp
            lassign [lindex $driver_sizes $bit [expr {2 * $stage + 1}]] wn nfn
            set fp [expr {$wp / $nfp}]
            set fn [expr {$wn / $nfn}]
            set xc [expr {$x + ($finger_pitch * $nfp + 0.3) / 2}]

            # The generator shifts a device with one row of gate contacts by 0.095 um.
            getcell [dict get $fets "pmos $wp $nfp"] child 0 0 parent \
                $xc [expr {$p_top - $fp / 2 + 0.095}]
            identify mp_${bit}_$stage
            getcell [dict get $fets "nmos $wn $nfn"] child 0 0 parent \
                $xc [expr {$n_bottom + $fn / 2 - 0.095}]
            identify mn_${bit}_$stage

            # rail strips
            for {set j 0} {$j <= $nfp} {incr j 2} {
                set xs [expr {$xc + ($j - $nfp / 2.0) * $finger_pitch}]
                paint_rect m1 [expr {$xs - 0.13}] $avdd_y [expr {$xs + 0.13}] [expr {$p_top - $fp + 0.2}]
            }
            for {set j 0} {$j <= $nfn} {incr j 2} {
                set xs [expr {$xc + ($j - $nfn / 2.0) * $finger_pitch}]
                paint_rect m1 [expr {$xs - 0.13}] [expr {$n_bottom + $fn - 0.2}] [expr {$xs + 0.13}] $vss_y
            }

            # output straps and riser
            # The straps sit at the inner edges of the rows, so a riser that is
            # off a PMOS output strip never runs beside one.
            set p_left [expr {$xc + (1 - $nfp / 2.0) * $finger_pitch}]
            set p_right [expr {$xc + (($nfp % 2 ? $nfp : $nfp - 1) - $nfp / 2.0) * $finger_pitch}]
            set n_left [expr {$xc + (1 - $nfn / 2.0) * $finger_pitch}]
            set x_riser [expr {$xc + (($nfn % 2 ? $nfn : $nfn - 1) - $nfn / 2.0) * $finger_pitch}]
            paint_rect m2 [expr {min($p_left, $x_riser) - 0.1}] [expr {$p_top - 0.325}] \
                [expr {max($p_right, $x_riser) + 0.1}] [expr {$p_top - 0.025}]
            paint_rect m2 [expr {$n_left - 0.1}] [expr {$n_bottom + 0.025}] \
                [expr {$x_riser + 0.1}] [expr {$n_bottom + 0.325}]
            set y_line [expr {$stage == 0 ? $y_bit_line : $y_gate_line}]
            paint_rect m2 [expr {$x_riser - 0.1}] [expr {$p_top - 0.325}] \
                [expr {$x_riser + 0.1}] [expr {$y_line + 0.15}]
            paint_rect via2 [expr {$x_riser - 0.1}] [expr {$y_line - 0.1}] \
                [expr {$x_riser + 0.1}] [expr {$y_line + 0.1}]

            # A 0.3 um NMOS output strip is under the Metal1 minimum area and grows upwards.
            if {$fn < 0.45} {
                paint_rect m1 [expr {$x_riser - 0.15}] [expr {$n_bottom + 0.045}] \
                    [expr {$x_riser + 0.15}] [expr {$n_bottom + 0.435}]
            }

            # common gate
            paint_rect m1 [expr {$xc - 0.08}] [expr {$p_top + 0.2}] [expr {$xc + 0.08}] [expr {$n_bottom - 0.2}]

            if {$stage == 0} {
                # B input from the bottom edge
                paint_rect m2 [expr {$x_b - 0.1}] 0 [expr {$x_b + 0.1}] [expr {$y_mid + 0.15}]
                paint_rect via1 [expr {$x_b - 0.1}] [expr {$y_mid - 0.1}] \
                    [expr {$x_b + 0.1}] [expr {$y_mid + 0.1}]
                paint_rect m1 [expr {$x_b - 0.15}] [expr {$y_mid - 0.105}] \
                    [expr {$xc + 0.08}] [expr {$y_mid + 0.105}]
                set x_bit_b $x_riser
            } else {
                # bit_b into the second stage
                set x_via [expr {$x - $stage_gap / 2}]
                paint_rect m2 [expr {$x_bit_b - 0.1}] [expr {$y_mid - 0.1}] \
                    [expr {$x_via + 0.15}] [expr {$y_mid + 0.1}]
                paint_rect via1 [expr {$x_via - 0.1}] [expr {$y_mid - 0.1}] \
                    [expr {$x_via + 0.1}] [expr {$y_mid + 0.1}]
                paint_rect m1 [expr {$x_via - 0.15}] [expr {$y_mid - 0.105}] \
                    [expr {$xc + 0.08}] [expr {$y_mid + 0.105}]
            }
            set x [expr {$x + $finger_pitch * $nfp + 0.3 + ($stage == 0 ? $stage_gap : 0)}]
        }

        # CHANNEL
        set x_track [expr {$bit_track_x + $bit_track_pitch * $bit}]
        paint_rect m3 [expr {-$x_track - 0.15}] [expr {$y_bit_line - 0.1}] \
            [expr {$x_track + 0.15}] [expr {$y_bit_line + 0.1}]
        foreach side {-1 1} {
            paint_rect via2 [expr {$side * $x_track - 0.1}] [expr {$y_bit_line - 0.1}] \
                [expr {$side * $x_track + 0.1}] [expr {$y_bit_line + 0.1}]
        }
        set x_gate [expr {$gate_track_x + $gate_track_pitch * $bit}]
        paint_rect m3 [expr {-$x_gate - 0.15}] [expr {$y_gate_line - 0.1}] \
            [expr {$x_gate + 0.15}] [expr {$y_gate_line + 0.1}]
        foreach side {-1 1} {
            paint_rect via3 [expr {$side * $x_gate - 0.1}] [expr {$y_gate_line - 0.1}] \
                [expr {$side * $x_gate + 0.1}] [expr {$y_gate_line + 0.1}]
        }
    }

    # DRIVER RAILS
    set driver_end $x
    paint_rect nwell [expr {$driver_x - 0.4}] [expr {$avdd_y - 0.45}] \
        [expr {$driver_end + 0.4}] [expr {$p_top + 0.4}]
    paint_rect nsd $driver_x [expr {$avdd_y - 0.15}] $driver_end [expr {$avdd_y + 0.15}]
    paint_rect nsc [expr {$driver_x + 0.07}] [expr {$avdd_y - 0.08}] \
        [expr {$driver_end - 0.07}] [expr {$avdd_y + 0.08}]
    paint_rect m1 [expr {$driver_x - 0.1}] [expr {$avdd_y - 0.2}] \
        [expr {$driver_end + 0.1}] [expr {$avdd_y + 0.2}]
    paint_rect psd $driver_x [expr {$vss_y - 0.15}] $driver_end [expr {$vss_y + 0.15}]
    paint_rect psc [expr {$driver_x + 0.07}] [expr {$vss_y - 0.08}] \
        [expr {$driver_end - 0.07}] [expr {$vss_y + 0.08}]
    paint_rect m1 [expr {$driver_x - 0.1}] [expr {$vss_y - 0.2}] \
        [expr {$driver_end + 0.1}] [expr {$vss_y + 0.2}]

    # PORTS
    set ports [list \
        LP m6 [expr {-$cap_x - 0.82}] [expr {$cell_top - 0.5}] [expr {-$cap_x + 0.82}] $cell_top \
        LN m6 [expr {$cap_x - 0.82}] [expr {$cell_top - 0.5}] [expr {$cap_x + 0.82}] $cell_top]
    foreach x_b $b_lanes bit {0 1 2 3 4} {
        lappend ports B$bit m2 [expr {$x_b - 0.1}] 0 [expr {$x_b + 0.1}] 0.3
    }
    lappend ports \
        AVDD m1 [expr {$driver_x - 0.1}] [expr {$avdd_y - 0.2}] [expr {$driver_x + 0.3}] [expr {$avdd_y + 0.2}] \
        VSS m1 [expr {$driver_x - 0.1}] [expr {$vss_y - 0.2}] [expr {$driver_x + 0.3}] [expr {$vss_y + 0.2}]
    set index 1
    foreach {name layer xa ya xb yb} $ports {
        box $xa $ya $xb $yb
        label $name c $layer
        port make $index
        incr index
    }

    select clear
}

# BUILD
# Run as Magic's script, this writes each cell's GDS into the folder in LAYOUT_OUT.
drc off
foreach cell {swo_pair swo_tail swo_bank} {
    draw_$cell
    gds write [file join $::env(LAYOUT_OUT) $cell.gds]
}
quit -noprompt
