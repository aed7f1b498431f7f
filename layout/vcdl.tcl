# vcdl: eight starved stages in a row with their band capacitors above, the two trimmed cells at the end

# drawing helpers, coordinates in um

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# cuts, painted last over the finished metal
set cuts {}

proc via {level x y {lower {0.3 0.3}} {upper {0.3 0.3}}} {
    global cuts
    pad m$level $x $y {*}$lower
    pad m[expr {$level + 1}] $x $y {*}$upper
    lappend cuts [list via$level $x $y 0.2]
}

# via stack from metal a up to metal b at one point, 0.4 um pads above the first
proc stack {x y from to {first {0.3 0.3}}} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == $from} {
            via $level $x $y $first {0.4 0.4}
        } else {
            via $level $x $y {0.4 0.4} {0.4 0.4}
        }
    }
}

proc paint_cuts {} {
    global cuts
    foreach cut $cuts {
        lassign $cut layer x y size
        pad $layer $x $y $size $size
    }
    set cuts {}
}

# kit device placed with its gate area centred on x and its channel starting at y0;
# side t or b puts the gate contacts on top or bottom
proc mos {name type x y0 w l nf side {extra {}}} {
    set top [expr {$side eq "t"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf topc $top botc [expr {!$top}] \
        conn_gates [expr {$nf > 1}] guard 0 viasrc 0 viadrn 0 viagate 0 {*}$extra
    pushstack [instance list celldef $name]
    select top cell
    set outline [box values]
    select area [expr {$type eq "sg13_lv_pmos" ? "pfet" : "nfet"}]
    set gate [select bbox]
    select clear
    popstack
    set gx [expr {([lindex $gate 0] + [lindex $gate 2]) / 2.0}]
    select cell $name
    move to [snap [expr {$x - $gx + [lindex $outline 0]}]]um \
        [snap [expr {$y0 - [lindex $gate 1] + [lindex $outline 1]}]]um
    select clear
}

proc mim {name x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 3.05 l 3.05
    select cell $name
    move to [snap [expr {$x - 2.125}]]um [snap [expr {$y - 2.125}]]um
    select clear
}

# Substrate tap with the kit's own routine. That routine paints p+ even inside a well,
# so the well tap is the same strip painted here in n type.
proc subtap {x1 x2 y} {
    box values [snap $x1]um [snap [expr {$y - 0.08}]]um [snap $x2]um [snap [expr {$y + 0.08}]]um
    sg13g2::subconn_draw
}

proc welltap {x1 x2 y} {
    pad nsd [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1 + 0.14}] 0.3
    pad nsc [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1}] 0.16
}

proc mid {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
}

# row heights
set pitch 15.5
set rail_a {0.0 0.5}
set rail_b {9.4 9.9}
set rail_vdd {7.55 8.05}
set well {3.25 8.25}
set top_n 2.35
set bottom_p 3.95
set keeper_y 6.25
set switch_y 8.6
set track_y 3.3
set sn_y 1.24
set sp_y 5.1
set tie_y 5.73
set vctrl_y 0.85
array set band_y {0 6.9 1 7.35 2 7.8}
set out_y 4.55
set row_a {0.55 4.8}
set row_b {5.1 9.35}

# One stage at x0. The inverter sits at the left edge; its output runs along the channel
# to the next stage's gate column, 15.5 um on.
proc stage {n x0 keepers} {
    global top_n bottom_p keeper_y switch_y track_y sn_y sp_y tie_y vctrl_y band_y out_y row_a row_b rail_a rail_b rail_vdd
    set vss_low [mid $rail_a]
    set vss_high [mid $rail_b]
    set vdd_y [mid $rail_vdd]

    # Inverter pair, each device as two fingers around one shared drain, which keeps the
    # output's junction small. Contacts cover 30% of each diffusion: the drain strip then
    # couples less to the source strips beside it, and the stage current is small.
    mos x${n}_m1 sg13_lv_pmos [expr {$x0 + 1.255}] $bottom_p 2.0 0.13 2 b {diffcov 30}
    mos x${n}_m2 sg13_lv_nmos [expr {$x0 + 1.255}] [expr {$top_n - 1.0}] 1.0 0.13 2 t {diffcov 30}

    # Starving mirrors. M7 and M3 are three taller fingers rather than four, to keep the pitch.
    set p [expr {$x0 + 9.1}]
    mos x${n}_m7 sg13_lv_pmos [expr {$x0 + 7.22}] $bottom_p 3.2 0.26 3 b
    mos x${n}_m6 sg13_lv_pmos $p $bottom_p 0.6 0.26 1 b
    mos x${n}_m8 sg13_lv_pmos [expr {$x0 + 10.7}] $bottom_p 3.2 1 1 b
    mos x${n}_m3 sg13_lv_nmos [expr {$x0 + 3.26}] [expr {$top_n - 1.6}] 1.6 0.26 3 t
    mos x${n}_m5 sg13_lv_nmos $p [expr {$top_n - 0.3}] 0.3 0.26 1 t
    mos x${n}_m4 sg13_lv_nmos [expr {$x0 + 12.8}] [expr {$top_n - 1.6}] 1.6 1 1 t

    # band switches
    mos x${n}_m20 sg13_lv_nmos [expr {$x0 + 4.0}] $switch_y 0.3 0.13 1 b
    mos x${n}_m21 sg13_lv_nmos [expr {$x0 + 8.5}] $switch_y 0.3 0.13 2 b
    mos x${n}_m22 sg13_lv_nmos [expr {$x0 + 12.0}] $switch_y 0.3 0.13 4 b

    # gate column and drain column of the inverter
    set gate_x [expr {$x0 + 0.4}]
    set drain_x [expr {$x0 + 1.255}]
    rect m1 [expr {$gate_x - 0.08}] [expr {$top_n + 0.14}] [expr {$x0 + 1.13}] [expr {$top_n + 0.3}]
    rect m1 [expr {$gate_x - 0.08}] [expr {$bottom_p - 0.3}] [expr {$x0 + 1.13}] [expr {$bottom_p - 0.14}]
    rect m1 [expr {$gate_x - 0.08}] [expr {$top_n + 0.14}] [expr {$gate_x + 0.08}] [expr {$bottom_p - 0.14}]
    via 1 $gate_x $track_y
    set drain_n [expr {$top_n - 0.5}]
    rect m2 [expr {$drain_x - 0.1}] $drain_n [expr {$drain_x + 0.1}] $out_y
    via 1 $drain_x $drain_n {0.26 0.4}
    via 1 $drain_x $out_y {0.26 0.3}

    # output along the channel to the next gate column
    rect m2 $drain_x [expr {$track_y - 0.1}] [expr {$x0 + 15.9}] [expr {$track_y + 0.1}]

    # sn below the drain column, sp above the output stack
    rect m2 [expr {$x0 + 0.745}] [expr {$sn_y - 0.1}] [expr {$x0 + 13.49}] [expr {$sn_y + 0.1}]
    foreach x {0.745 1.765} {
        rect m1 [expr {$x0 + $x - 0.13}] [expr {$sn_y - 0.15}] [expr {$x0 + $x + 0.13}] $drain_n
    }
    foreach x {0.745 1.765 2.3 3.58 13.49} {
        via 1 [expr {$x0 + $x}] $sn_y {0.26 0.3}
    }
    rect m2 [expr {$x0 + 0.745}] [expr {$sp_y - 0.1}] [expr {$x0 + 11.39}] [expr {$sp_y + 0.1}]
    foreach x {0.745 1.765 6.26 7.54 11.39} {
        via 1 [expr {$x0 + $x}] $sp_y {0.26 0.3}
    }

    # sources to the rails
    foreach x {2.94 4.22 9.45 12.11} top {1.3 1.3 2.3 1.0} {
        rect m1 [expr {$x0 + $x - 0.13}] $vss_low [expr {$x0 + $x + 0.13}] $top
    }
    foreach x {6.9 8.18 9.42 10.01} {
        rect m1 [expr {$x0 + $x - 0.13}] [expr {$bottom_p + 0.1}] [expr {$x0 + $x + 0.13}] $vdd_y
    }

    # vp: diode, mirror gate and the replica's drain
    rect m1 [expr {$p - 0.45}] [expr {$bottom_p - 0.3}] [expr {$p - 0.19}] [expr {$bottom_p + 0.39}]
    rect m1 [expr {$x0 + 7.54}] [expr {$bottom_p - 0.3}] [expr {$p + 0.13}] [expr {$bottom_p - 0.14}]
    rect m1 [expr {$p - 0.57}] [expr {$top_n - 0.195}] [expr {$p - 0.31}] [expr {$bottom_p - 0.14}]
    rect m1 [expr {$p - 0.57}] [expr {$top_n - 0.195}] [expr {$p - 0.22}] [expr {$top_n - 0.035}]

    # floor gates: M8 to vss, M4 to vdd
    rect m1 [expr {$x0 + 10.62}] $vss_low [expr {$x0 + 10.78}] [expr {$bottom_p - 0.14}]
    rect m1 [expr {$x0 + 12.72}] [expr {$top_n + 0.14}] [expr {$x0 + 12.88}] $vdd_y

    # vctrl to the mirror gates
    foreach x [list [expr {$x0 + 3.26}] $p] y [list [expr {$top_n + 0.22}] [expr {$top_n + 0.31}]] m1 {{0.29 0.21} {0.21 0.29}} {
        via 1 $x $y $m1 {0.4 0.4}
        via 2 $x $y {0.4 0.4} {0.3 0.3}
        rect m3 [expr {$x - 0.1}] $vctrl_y [expr {$x + 0.1}] $y
    }
    rect m1 [expr {$p - 0.105}] [expr {$top_n + 0.165}] [expr {$p + 0.105}] [expr {$top_n + 0.61}]

    # band switches: drains up to the plates, sources to the top rail, gates down to the band straps
    set drains {{3.745} {7.99 9.01} {10.98 12.0 13.02}}
    set sources {{4.255} {8.5} {11.49 12.51}}
    set gates {4.0 8.5 12.0}
    for {set band 0} {$band < 3} {incr band} {
        foreach x [lindex $drains $band] {
            rect m1 [expr {$x0 + $x - 0.13}] [expr {$switch_y + 0.07}] [expr {$x0 + $x + 0.13}] [expr {$switch_y + 0.6}]
            via 1 [expr {$x0 + $x}] [expr {$switch_y + 0.45}] {0.26 0.3}
        }
        set first [lindex $drains $band 0]
        set last [lindex $drains $band end]
        rect m2 [expr {$x0 + $first - 0.15}] [expr {$switch_y + 0.3}] [expr {$x0 + $last + 0.15}] [expr {$switch_y + 0.6}]
        foreach x [lindex $sources $band] {
            rect m1 [expr {$x0 + $x - 0.13}] [expr {$switch_y + 0.07}] [expr {$x0 + $x + 0.13}] $vss_high
        }
        set g [expr {$x0 + [lindex $gates $band]}]
        via 1 $g [expr {$switch_y - 0.22}] {0.44 0.21} {0.2 0.29}
        rect m2 [expr {$g - 0.1}] $band_y($band) [expr {$g + 0.1}] [expr {$switch_y - 0.22}]
        via 2 $g $band_y($band) {0.2 0.29} {0.29 0.2}
    }
    stack [expr {$x0 + 3.745}] [expr {$switch_y + 0.45}] 2 5 {0.4 0.4}
    stack [expr {$x0 + 8.5}] [expr {$switch_y + 0.45}] 2 5
    stack [expr {$x0 + 12.0}] [expr {$switch_y + 0.45}] 2 4
    rect m4 [expr {$x0 + 11.85}] 4.3 [expr {$x0 + 12.15}] [expr {$switch_y + 0.45}]
    via 4 [expr {$x0 + 12.0}] 4.3

    # Plate keepers, odd stages only. Their drains reach the inverter's drain on a Metal1 line
    # at tie_y that clears the inverter's right source strip, so the keepers sit above it.
    if {$keepers} {
        set k0 [expr {$x0 + 2.3}]
        for {set band 0} {$band < 3} {incr band} {
            set k [expr {$k0 + 1.5 * $band}]
            mos x${n}_mk$band sg13_lv_pmos $k $keeper_y 0.15 0.13 1 t
            rect m1 [expr {$k - 0.415}] [expr {$tie_y - 0.08}] [expr {$k - 0.155}] [expr {$keeper_y + 0.155}]
            rect m1 [expr {$k - 0.55}] [expr {$keeper_y + 0.345}] [expr {$k + 0.13}] [expr {$keeper_y + 0.565}]
            via 1 [expr {$k - 0.4}] [expr {$keeper_y + 0.455}] {0.3 0.22} {0.2 0.29}
            rect m2 [expr {$k - 0.5}] $keeper_y [expr {$k - 0.3}] $band_y($band)
            via 2 [expr {$k - 0.4}] $band_y($band) {0.2 0.29} {0.29 0.2}
            rect m1 [expr {$k + 0.155}] [expr {$keeper_y - 0.055}] [expr {$k + 0.6}] [expr {$keeper_y + 0.155}]
            stack [expr {$k + 0.45}] [expr {$keeper_y + 0.05}] 1 4 {0.3 0.21}
        }
        rect m1 [expr {$drain_x - 0.13}] $out_y [expr {$drain_x + 0.13}] [expr {$tie_y + 0.08}]
        rect m1 [expr {$drain_x - 0.13}] [expr {$tie_y - 0.08}] [expr {$k0 + 3.0 - 0.155}] [expr {$tie_y + 0.08}]
        via 4 [expr {$k0 + 0.45}] [expr {$keeper_y + 0.05}]
        set k1 [expr {$k0 + 1.95}]
        rect m4 [expr {$k1 - 0.15}] [expr {$keeper_y + 0.05}] [expr {$k1 + 0.15}] 6.9
        rect m4 [expr {$k1 - 0.15}] 6.75 [expr {$x0 + 6.95}] 7.05
        via 4 [expr {$x0 + 6.8}] 6.9
        set k2 [expr {$k0 + 3.45}]
        rect m4 [expr {$k2 - 0.15}] 4.3 [expr {$k2 + 0.15}] [expr {$keeper_y + 0.05}]
        via 4 $k2 4.3
    }

    # output up to the top plates, stepping up on Metal4 to the TopMetal1 strip of row B
    stack $drain_x $out_y 2 4

    # the two vss rails joined on Metal4 at the stage's right end
    stack [expr {$x0 + 14.3}] $vss_high 1 4
    stack [expr {$x0 + 14.3}] $vss_low 1 4
    rect m4 [expr {$x0 + 14.1}] $vss_low [expr {$x0 + 14.5}] $vss_high

    # band capacitors: row A holds band 2, row B the band 0 unit and the band 1 pair
    set ya [mid $row_a]
    set yb [mid $row_b]
    foreach i {0 1 2 3} {
        mim x${n}_c[expr {4 + $i}] [expr {$x0 + 2.125 + 3.65 * $i}] $ya
    }
    rect m5 $x0 [lindex $row_a 0] [expr {$x0 + 15.2}] [lindex $row_a 1]
    mim x${n}_c1 [expr {$x0 + 3.99}] $yb
    rect m5 [expr {$x0 + 1.865}] [lindex $row_b 0] [expr {$x0 + 6.115}] [lindex $row_b 1]
    mim x${n}_c2 [expr {$x0 + 8.54}] $yb
    mim x${n}_c3 [expr {$x0 + 12.19}] $yb
    rect m5 [expr {$x0 + 6.415}] [lindex $row_b 0] [expr {$x0 + 14.315}] [lindex $row_b 1]

    # top plates, tied through TopMetal1 to the output stack
    rect m4 [expr {$drain_x - 0.2}] $out_y [expr {$drain_x + 0.2}] $yb
    via 4 $drain_x $yb {0.4 0.4} {0.62 0.62}
    lappend ::cuts [list via5 $drain_x $yb 0.62]
    rect m6 [expr {$x0 + 0.435}] [expr {$yb - 1.325}] [expr {$x0 + 13.515}] [expr {$yb + 1.325}]
    rect m6 [expr {$x0 + 0.8}] [expr {$ya - 1.325}] [expr {$x0 + 14.4}] [expr {$ya + 1.325}]
    rect m6 [expr {$x0 + 3.17}] $ya [expr {$x0 + 4.81}] $yb
}

# Squarer at x0 between tap 4 and stage 5: two inverters on the rails, each drawn like the
# stage's inverter (two fingers around a shared drain), wired in on the line's Metal2 track.
proc squarer {x0 width} {
    global top_n bottom_p track_y out_y rail_a rail_vdd sq_size
    set vss_low [mid $rail_a]
    set vdd_y [mid $rail_vdd]
    foreach name {a b} offset {0.0 2.6} {
        set gate_x [expr {$x0 + $offset + 0.4}]
        set drain_x [expr {$x0 + $offset + 1.255}]
        lassign $sq_size($name) wp wn
        mos xsq${name}_p sg13_lv_pmos $drain_x $bottom_p [expr {$wp / 2.0}] 0.13 2 b
        mos xsq${name}_n sg13_lv_nmos $drain_x [expr {$top_n - $wn / 2.0}] [expr {$wn / 2.0}] 0.13 2 t

        # gates
        rect m1 [expr {$gate_x - 0.08}] [expr {$top_n + 0.14}] [expr {$drain_x - 0.125}] [expr {$top_n + 0.3}]
        rect m1 [expr {$gate_x - 0.08}] [expr {$bottom_p - 0.3}] [expr {$drain_x - 0.125}] [expr {$bottom_p - 0.14}]
        rect m1 [expr {$gate_x - 0.08}] [expr {$top_n + 0.14}] [expr {$gate_x + 0.08}] [expr {$bottom_p - 0.14}]
        via 1 $gate_x $track_y

        # drains
        set drain_n [expr {$top_n - 0.3}]
        set drain_p [expr {$bottom_p + 0.3}]
        rect m2 [expr {$drain_x - 0.1}] $drain_n [expr {$drain_x + 0.1}] $drain_p
        via 1 $drain_x $drain_n {0.26 0.3}
        via 1 $drain_x $drain_p {0.26 0.3}

        # sources to the rails
        foreach x {-0.51 0.51} {
            rect m1 [expr {$drain_x + $x - 0.13}] $vss_low [expr {$drain_x + $x + 0.13}] [expr {$top_n - 0.1}]
            rect m1 [expr {$drain_x + $x - 0.13}] [expr {$bottom_p + 0.1}] [expr {$drain_x + $x + 0.13}] $vdd_y
        }
    }
    # a's drain to b's gate, b's drain on to the next stage's gate column
    rect m2 [expr {$x0 + 1.155}] [expr {$track_y - 0.1}] [expr {$x0 + 3.1}] [expr {$track_y + 0.1}]
    rect m2 [expr {$x0 + 3.755}] [expr {$track_y - 0.1}] [expr {$x0 + $width + 0.4}] [expr {$track_y + 0.1}]
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Trimmed cell at x0, its input taken from the Metal3 line at in_y. M4 (14 um) is drawn
# as four fingers so that it fits below the cell's own well; netgen adds the
# widths of parallel fingers.
proc tcell {name x0 in_y out} {
    global rail_a rail_vdd tc_m4_w
    set vss_low [mid $rail_a]
    set vdd_y [mid $rail_vdd]
    set t 4.25
    set p 5.2
    mos ${name}_m4 sg13_lv_nmos [expr {$x0 + 1.5}] [expr {$t - $tc_m4_w}] $tc_m4_w 0.13 4 t
    mos ${name}_m3 sg13_lv_nmos [expr {$x0 + 3.4}] [expr {$t - 0.4}] 0.4 0.3 1 t
    mos ${name}_m2 sg13_lv_nmos [expr {$x0 + 4.9}] [expr {$t - 3.5}] 3.5 0.13 2 t
    mos ${name}_m6 sg13_lv_nmos [expr {$x0 + 6.5}] [expr {$t - 0.6}] 0.6 0.13 1 t
    mos ${name}_m1 sg13_lv_pmos [expr {$x0 + 4.9}] $p 0.6 0.13 1 b
    mos ${name}_m5 sg13_lv_pmos [expr {$x0 + 6.5}] $p 2.0 0.13 2 b
    rect nwell [expr {$x0 + 4.15}] 4.65 [expr {$x0 + 7.6}] 8.25
    welltap [expr {$x0 + 4.5}] [expr {$x0 + 7.15}] $vdd_y

    # vss and vdd
    set m4_low [expr {$t - $tc_m4_w + 0.25}]
    foreach x {0.48 1.5 2.52 3.74 6.245} top [list $m4_low $m4_low $m4_low 4.0 3.8] {
        rect m1 [expr {$x0 + $x - 0.13}] $vss_low [expr {$x0 + $x + 0.13}] $top
    }
    foreach x {4.645 6.5} {
        rect m1 [expr {$x0 + $x - 0.13}] [expr {$p + 0.1}] [expr {$x0 + $x + 0.13}] $vdd_y
    }
    rect m1 [expr {$x0 + 3.32}] [expr {$t + 0.14}] [expr {$x0 + 3.48}] $vdd_y

    # s: M4, M3 and M2 sources
    rect m2 [expr {$x0 + 0.84}] 3.95 [expr {$x0 + 5.56}] 4.15
    foreach x {0.99 2.01 3.06 4.39 5.41} {
        via 1 [expr {$x0 + $x}] 4.05 {0.26 0.3}
    }
    rect m1 [expr {$x0 + 2.93}] 3.7 [expr {$x0 + 3.19}] 4.2

    # input pair gates, tied to the in line above
    rect m1 [expr {$x0 + 4.75}] [expr {$t + 0.14}] [expr {$x0 + 5.05}] [expr {$p - 0.14}]
    stack [expr {$x0 + 4.9}] $in_y 1 3

    # x: M2 drain, M1 drain, output stage gates
    via 1 [expr {$x0 + 4.9}] 2.0 {0.26 0.3}
    rect m2 [expr {$x0 + 4.8}] 1.9 [expr {$x0 + 6.1}] 2.1
    rect m2 [expr {$x0 + 5.9}] 1.9 [expr {$x0 + 6.1}] 5.55
    via 1 [expr {$x0 + 5.155}] 5.45 {0.26 0.3}
    rect m2 [expr {$x0 + 5.155}] 5.35 [expr {$x0 + 6.1}] 5.55
    rect m1 [expr {$x0 + 6.35}] [expr {$t + 0.14}] [expr {$x0 + 6.65}] [expr {$p - 0.14}]
    rect m2 [expr {$x0 + 5.9}] [expr {$in_y - 0.1}] [expr {$x0 + 6.5}] [expr {$in_y + 0.1}]
    via 1 [expr {$x0 + 6.5}] $in_y

    # output: M6 drain up to the M5 drains, down to the row's lower edge
    rect m1 [expr {$x0 + 6.625}] [expr {$t - 0.53}] [expr {$x0 + 7.58}] [expr {$t - 0.27}]
    rect m1 [expr {$x0 + 7.32}] [expr {$t - 0.53}] [expr {$x0 + 7.58}] [expr {$p + 0.6}]
    rect m1 [expr {$x0 + 6.88}] [expr {$p + 0.4}] [expr {$x0 + 7.58}] [expr {$p + 0.6}]
    rect m2 [expr {$x0 + 5.84}] 6.4 [expr {$x0 + 7.16}] 6.6
    foreach x {5.99 7.01} {
        via 1 [expr {$x0 + $x}] 6.5 {0.26 0.3}
    }
    via 1 [expr {$x0 + 6.755}] 4.0 {0.26 0.3}
    rect m2 [expr {$x0 + 6.655}] 0.0 [expr {$x0 + 6.855}] 4.0
    pin $out metal2 [expr {$x0 + 6.755}] 0.1

    # vc1 to the floor-current gate
    rect m1 [expr {$x0 + 1.35}] [expr {$t + 0.14}] [expr {$x0 + 1.65}] 4.9
    via 1 [expr {$x0 + 1.5}] 4.75
    rect m2 [expr {$x0 + 1.4}] 4.75 [expr {$x0 + 1.6}] 8.8
}

suspendall
load vcdl -silent
tech unlock *
units microns

# squarer widths, p and n in um (see spice/vcdl.sp)
array set sq_size {a {1.6 1.6} b {2.4 1.2}}
set sq_width 5.2

# the second half of the row starts after the squarer
set stages 8
proc stage_x {i} {
    global pitch sq_width
    return [expr {($i - 1) * $pitch + ($i > 4 ? $sq_width : 0.0)}]
}
for {set i 1} {$i <= $stages} {incr i} {
    stage $i [stage_x $i] [expr {$i % 2}]
}
squarer [expr {4 * $pitch}] $sq_width
set left -0.5
set line_end [expr {[stage_x $stages] + $pitch}]

# taps out to the lower edge
foreach stage {4 8} name {t4 t8} {
    set x [expr {[stage_x $stage] + 15.0}]
    rect m2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] $track_y
    pin $name metal2 $x 0.1
}

# trimmed cells, fed from tap 8 on Metal3; M4's finger width (see xschem/tcell.sch)
set tc_m4_w 3.5
set cells_x [expr {$line_end + 0.5}]
set in_y 4.65
tcell xtc $cells_x $in_y tc
tcell xtr [expr {$cells_x + 8.0}] $in_y tr
set right [expr {$cells_x + 16.0}]
via 2 [expr {$line_end + 0.2}] $track_y
rect m3 [expr {$line_end + 0.1}] $track_y [expr {$line_end + 0.3}] $in_y
rect m3 [expr {$line_end + 0.1}] [expr {$in_y - 0.1}] [expr {$cells_x + 12.9}] [expr {$in_y + 0.1}]
rect m2 [expr {$cells_x + 1.4}] 8.6 $right 8.8
pin vc1 metal2 [expr {$right - 0.1}] 8.7

# rails, taps, well and straps along the row
rect m1 $left [lindex $rail_a 0] $right [lindex $rail_a 1]
rect m1 $left [lindex $rail_b 0] $right [lindex $rail_b 1]
rect m1 $left [lindex $rail_vdd 0] $right [lindex $rail_vdd 1]
subtap [expr {$left + 0.2}] [expr {$right - 0.2}] [mid $rail_a]
subtap [expr {$left + 0.2}] [expr {$right - 0.2}] [mid $rail_b]
rect nwell $left [lindex $well 0] $line_end [lindex $well 1]
welltap [expr {$left + 0.35}] [expr {$line_end - 0.35}] [mid $rail_vdd]
rect m3 $left [expr {$vctrl_y - 0.15}] $line_end [expr {$vctrl_y + 0.15}]
foreach band {0 1 2} {
    rect m3 $left [expr {$band_y($band) - 0.1}] $line_end [expr {$band_y($band) + 0.1}]
    pin b$band metal3 [expr {$left + 0.1}] $band_y($band)
}
rect m2 $left [expr {$track_y - 0.1}] 0.4 [expr {$track_y + 0.1}]

# ports
pin in metal2 [expr {$left + 0.1}] $track_y
pin vctrl metal3 [expr {$left + 0.1}] $vctrl_y
pin vss metal1 [expr {$left + 0.1}] [mid $rail_a]
pin vdd metal1 [expr {$left + 0.1}] [mid $rail_vdd]

paint_cuts
resumeall

select top cell
puts "vcdl: [box values]"
gds write vcdl.gds
quit -noprompt
