# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rectifier_core.tcl
# Every device comes from the kit's generators, split into single fingers or resistor segments.
# Wiring: m1 strips, m2 bars (horizontal), m3 lanes (vertical, one a net, most of them in a bus
# left of the devices) and m4 to the MIM top plates.
cellname rename (UNNAMED) rectifier_core

# SIZES
set main_w 5.0                 ;# each main pair device, drawn as two fingers
set main_l 1.0
set replica_w 10.0             ;# each replica pair device
set replica_l 2.0
set tail_w 10.0
set tail_l 0.5
set tail_rs 33.0               ;# degeneration of the four tails and of MT0
set bias_w 5.0                 ;# MG1 to MG4
set bias_l 1.0
set mg0_w 10.0
set mg0_l 0.5
set load_w 8.0
set load_l 8.0
set load_rs 800.0              ;# RDP0 to RDP3, RDA, RDB
set rl 1210.0
set rt0 55.0
set ri 110.0
set rg0 55.0
set rgr 220.0                  ;# RGA, RGB
set strip_l 55.0               ;# bias resistor segment, except the tails'
set load_strip_l 220.0         ;# RL and load degeneration segment
set c_gs 1.0
set c_bypass 16.0
set c_line 16.0                ;# CT0, CG0
set c_gr 25.0                  ;# CGA, CGB
set c_load 2.0

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    set xa [tcl::mathfunc::min $x1 $x2]
    set xb [tcl::mathfunc::max $x1 $x2]
    set ya [tcl::mathfunc::min $y1 $y2]
    set yb [tcl::mathfunc::max $y1 $y2]
    box [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# m2 pad long along the bars, so that bars 0.45 um apart pass under another lane's via
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}
proc strip_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}
proc hbar {y x1 x2} { rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc thin_hbar {y x1 x2} { rect m2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }
proc vlane {x y1 y2} { rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.19}] [expr {$x + 0.19}] [expr {$y2 + 0.19}] }
proc m4bar {y x1 x2} { rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc thin_m4bar {y x1 x2} { rect m4 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# One finger centred at (x, y); the generators place a cell by its lower left corner. An nfet
# finger can keep only its upper or lower gate contact (pad top or bottom), because every unused
# pad is wiring capacitance on the gate. A bare finger has no m1 on its strips, only li, and
# takes an mcon under each via1 (strip_via), to keep m1 strips from coupling to their neighbours.
proc mos {name kind w l x y {pad both} {bare 0}} {
    set contacts [expr {$bare ? {viasrc 0 viadrn 0} : {}}]
    if {$kind eq "pfet_01v8"} {
        set dx [expr {$l / 2.0 + 0.47}]
        set dy [expr {$w / 2.0 + 0.5}]
    } else {
        set dx [expr {$l / 2.0 + 0.29}]
        set dy [expr {$w / 2.0 + 0.44}]
        if {$pad eq "top"} {
            set dy [expr {$w / 2.0 + 0.13}]
            lappend contacts botc 0
        } elseif {$pad eq "bottom"} {
            lappend contacts topc 0
        }
    }
    box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] \
        [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}[dict merge \
        [sky130::sky130_fd_pr__${kind}_defaults] [list w $w l $l nf 1 guard 0] $contacts]
}

# Finger geometry: strip centres either side of the gate, gate pads above and below
proc strip {kind l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_pad {kind w} { return [expr {$w / 2.0 + ($kind eq "pfet_01v8" ? 0.32 : 0.275)}] }

# Dummy gate at each end of a row: poly only, contacted at the lower gate pads' level and tied
# to the row's tap, so that the end fingers see the same poly neighbourhood as the inner ones
# and the extracted core carries neither dummy transistors nor floating nets
proc dummy {name kind w l x y} {
    set yc [expr {$y - [gate_pad $kind $w]}]
    rect poly [expr {$x - $l / 2.0}] [expr {$yc - 0.165}] [expr {$x + $l / 2.0}] [expr {$y + $w / 2.0 + 0.2}]
    rect pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect li [expr {$x - 0.25}] [expr {$yc - 0.085}] [expr {$x + 0.25}] [expr {$yc + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect m1 [expr {$x - 0.23}] [expr {$yc - 0.115}] [expr {$x + 0.23}] [expr {$yc + 0.115}]
}

proc tap {kind x y1 y2} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $cont [expr {$x - 0.17}] [expr {$y1 + 0.13}] [expr {$x + 0.17}] [expr {$y2 - 0.13}]
    rect li [expr {$x - 0.17}] [expr {$y1 + 0.05}] [expr {$x + 0.17}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.24}] [expr {$x + 0.145}] [expr {$y2 - 0.24}]
}

# Taps 0.9 um beyond the dummy gates, joined to them in m1 at the lower gate pads' level
proc tap_offset {l} { return [expr {$l / 2.0 + 0.9}] }
proc row_taps {kind w l x_first x_last y} {
    set pad [gate_pad [expr {$kind eq "n" ? "pfet_01v8" : "nfet_01v8"}] $w]
    set d [tap_offset $l]
    foreach {xt xd} [list [expr {$x_first - $d}] $x_first [expr {$x_last + $d}] $x_last] {
        tap $kind $xt [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
        rect m1 $xt [expr {$y - $pad - 0.115}] $xd [expr {$y - $pad + 0.115}]
        rect m1 [expr {$xt - 0.145}] [expr {$y - $pad - 0.115}] [expr {$xt + 0.145}] [expr {$y - $w / 2.0 + 0.4}]
    }
}

# MIM centred at (x, y). The generator's 2 um minimum is lowered for the 1 um units.
proc mim {name w l x y} {
    box [format %.3fum [expr {$x - $w / 2.0 - 0.93}]] [format %.3fum [expr {$y - $l / 2.0 - 0.2}]] \
        [format %.3fum [expr {$x - $w / 2.0 - 0.93}]] [format %.3fum [expr {$y - $l / 2.0 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l wmin 1 lmin 1]]
}

# BUS
# An m3 lane a net. A connection is an m2 bar that ends on the lane with a via2 (tie), or an
# m4 bar that ends on it with a via3 (reach). The tail gates carry RF in antiphase from the
# injection capacitors. Their lanes come first, next to the array, so that their bars are short,
# and empty lanes (the names in capitals) keep them off each other and off vdd.
set bus_nets {tga GAP1 GAP2 tgb GAP3 GAP4 vdd ibl dp0 dp1 dp2 dp3 dla dlb ibt t0 tar tbr ta tb
    vss tgar tgbr tline vg vgra vgrb ibg gmid}
set lanes [dict create]
set i 0
foreach net $bus_nets {
    dict set lanes $net [expr {-2.2 - 0.8 * $i}]
    incr i
}
set vias [dict create]
set spans [dict create]
proc at {net} { global lanes; return [dict get $lanes $net] }
proc tie {net y x} {
    global vias spans
    hbar $y $x [at $net]
    dict lappend vias $net $y
    dict lappend spans $net $y
}
# Minimum-width m2 bar
proc thin_tie {net y x} {
    global vias spans
    rect m2 $x [expr {$y - 0.07}] [at $net] [expr {$y + 0.07}]
    dict lappend vias $net $y
    dict lappend spans $net $y
}
proc reach {net y} {
    global spans
    dict lappend spans $net $y
}

# a and b run on their own lanes near the small devices' drains, up to RL and CL
set load_lanes [dict create]
set load_spans [dict create]
proc local {net y} {
    global load_lanes load_spans
    via2 [dict get $load_lanes $net] $y
    dict lappend load_spans $net $y
}

# Bars of a row: each net's bar runs from the rightmost via on it to its lane
proc bars {row_vias} {
    dict for {key xs} $row_vias {
        lassign $key net y
        tie $net $y [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    }
}

# Resistor bank: vertical segments 0.9 um apart, each resistor's segments spread over the bank
# in alternating order (A B C C B A A B C ...). A resistor owns one m2 track in each head, for
# its jumpers and its terminals: the first terminal leaves to the left from the lower head (the
# upper head if flipped), the second to the right. The tracks follow the plan unless a track
# order is given, and the terminal head's tracks can be spread wider. Returns the left terminals
# {net y ...}, the right terminals' y and the right edge.
proc bank {name x0 y0 seg_l plan {tracks {}} {term_pitch 0.45} {flip 0}} {
    set names {}
    set left {}
    foreach {res count lnet} $plan {
        lappend names $res
        dict set remain $res $count
        dict set track $res [llength $names]
        dict set lnets $res $lnet
    }
    set t 0
    foreach res $tracks { dict set track $res [incr t] }
    set order {}
    set j 0
    while {[tcl::mathop::+ {*}[dict values $remain]] > 0} {
        set pass [expr {$j % 2 ? [lreverse $names] : $names}]
        foreach res $pass {
            if {[dict get $remain $res] > 0} {
                lappend order $res
                dict incr remain $res -1
            }
        }
        incr j
    }
    set low [expr {$y0 + 2.08}]
    set high [expr {$y0 + 2.08 + $seg_l}]
    set k 0
    foreach res $order {
        set x [expr {$x0 + 0.45 + 0.9 * $k}]
        box [format %.3fum [expr {$x - 0.175}]] [format %.3fum $y0] [format %.3fum [expr {$x - 0.175}]] [format %.3fum $y0]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R${name}$k {*}[dict merge \
            [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $seg_l guard 0]]
        dict lappend strips $res $x
        incr k
    }
    set right_edge [expr {$x0 + 0.9 * $k}]
    set rights {}
    foreach res $names {
        set t [expr {[dict get $track $res] - 1}]
        set y_low [expr {$low - 0.23 - ($flip ? 0.45 : $term_pitch) * $t}]
        set y_high [expr {$high + 0.23 + ($flip ? $term_pitch : 0.45) * $t}]
        set xs [dict get $strips $res]
        set n [llength $xs]
        foreach x $xs {
            rect m1 [expr {$x - 0.125}] $y_low [expr {$x + 0.125}] [expr {$low - 0.2}]
            rect m1 [expr {$x - 0.125}] $y_high [expr {$x + 0.125}] [expr {$high + 0.2}]
        }
        if {$flip} {
            set yb $y_high
            set yt $y_low
        } else {
            set yb $y_low
            set yt $y_high
        }
        via1 [lindex $xs 0] $yb
        lappend left [dict get $lnets $res] $yb [lindex $xs 0]
        for {set s 0} {$s < $n - 1} {incr s} {
            set y [expr {$s % 2 ? $yb : $yt}]
            set xa [lindex $xs $s]
            set xb [lindex $xs [expr {$s + 1}]]
            via1 $xa $y
            via1 $xb $y
            hbar $y $xa $xb
        }
        set y [expr {$n % 2 ? $yt : $yb}]
        via1 [lindex $xs end] $y
        hbar $y [lindex $xs end] [expr {$right_edge + 0.6}]
        lappend rights $y
    }
    return [list $left $rights [expr {$right_edge + 0.6}]]
}

# Left terminals to the bus, right terminals to one lane at the bank's right edge
proc bank_ties {result {y_extra {}}} {
    lassign $result left rights x_right
    foreach {net y x} $left { tie $net $y $x }
    set ys [concat $rights $y_extra]
    vlane $x_right [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $rights { via2 $x_right $y }
}

proc segments {total seg} { return [expr {max(1, round($total / $seg))}] }

# PAIR ARRAY AND TAILS
# One row a pair: main rows inside, next to the tail row, and replica rows outside (C A tails
# B D), every row centred on x_mid, so that main and replica share a centroid and the main
# common sources, which carry RF, get the shortest climbs from their tails. In a pair row the
# small device's two fingers sit in the middle and each large device's mirror about them. Odd
# fingers are flipped (source right), so that every device has one finger each way and sources
# face sources. The fingers stand at the generator's own nf > 1 pitch, so that neighbours share
# their source and drain strips and a common source has four source strips, as in the
# schematic. The dummy gates stand 0.6 um or more off the end fingers' diffusion.
set sizes [dict create main [list $main_w $main_l] replica [list $replica_w $replica_l]]
proc row_geometry {kind w l} {
    set finger [expr {$w / 2.0}]
    set pad [gate_pad nfet_01v8 $finger]
    set pitch [expr {$l + 0.29}]
    return [list $finger $pitch [strip nfet_01v8 $l] $pad [expr {max($pad + 0.13, 1.8)}] \
        [expr {max($pitch, $l + 0.6)}]]
}
lassign [row_geometry main $main_w $main_l] - - - - main_half
lassign [row_geometry replica $replica_w $replica_l] - replica_pitch - - replica_half
set x_mid [expr {4.5 * max($main_l, $replica_l) + 5.4}]
set tail_finger [expr {$tail_w / 2.0}]
set tail_pitch [expr {$tail_l + 1.7}]
set ts [strip nfet_01v8 $tail_l]
set tp [gate_pad nfet_01v8 $tail_finger]
set tail_half [expr {$tp + 0.45 + 0.13}]

set y_c 0.0
set y_a [expr {$y_c + $replica_half + 2.4 + $main_half}]
set y_t [expr {$y_a + $main_half + 2.1 + $tail_half}]
set y_b [expr {$y_t + $tail_half + 1.2 + $main_half}]
set y_d [expr {$y_b + $main_half + 2.4 + $replica_half}]

# Tail row: X T0 C D A B B A D C T0 X. Each tail's drain climbs on m3 to its pair's source bar.
# The main tails stand in the middle, so that their climbs land inside the main rows.
set tail_order {X T0 C D A B B A D C T0 X}
set tail_net [dict create A [list s1 ta tga 0] B [list s2 tb tgb 1] \
    C [list s1r tar tgar 2] D [list s2r tbr tgbr 3] T0 [list ibt t0 ibt 4]]
set drops [dict create]
set i -1
foreach unit $tail_order {
    set x [expr {$x_mid + ($i - 4.5) * $tail_pitch}]
    if {$unit in {A B C D}} {
        dict lappend drops [lindex [dict get $tail_net $unit] 0] [expr {$x - ($i % 2 ? -1 : 1) * $ts}]
    }
    incr i
}

# a rises over the small devices' drains; b climbs between two tail drops, 4.4 um from a,
# and steps next to a only above the load rows
lassign [row_geometry main $main_w $main_l] - main_pitch main_strip
dict set load_lanes a [expr {$x_mid - $main_pitch / 2.0 + $main_strip}]
dict set load_lanes b [expr {[dict get $load_lanes a] + 4.4}]
dict set load_lanes b_up [expr {[dict get $load_lanes a] + 0.9}]
# The main gate lanes clear the main rows and the replica tails' climbs, 2.4 um apart. The
# replica gate lanes run right of the gate-to-source MIMs, so that they keep off inp and inn.
set gate_x0 [expr {$x_mid + 4.5 * $main_pitch + 3.0}]
set mim_x0 [expr {$gate_x0 + 2.4 + 0.23 + 1.3 + 1.43 + 0.1}]
set mim_pitch 3.0
set x_replica_gates [expr {$mim_x0 + 3 * $mim_pitch + 1.43 + 1.3 + 0.23 + 0.1}]
set gate_lanes [dict create inp $gate_x0 inn [expr {$gate_x0 + 2.4}] \
    vgra $x_replica_gates vgrb [expr {$x_replica_gates + 0.8}]]
set gate_spans [dict create]

set rows [list \
    C $y_c replica b vgra vgrb s1r \
    A $y_a main a inp inn s1 \
    B $y_b main a inn inp s2 \
    D $y_d replica b vgrb vgra s2r]
set order {X 2a 2b 2c 1 1 2c 2b 2a X}
set source_y [dict create]

foreach {pair y kind drain gate_small gate_large source} $rows {
    lassign [dict get $sizes $kind] w l
    lassign [row_geometry $kind $w $l] finger pitch ps pp - dummy_gap
    dict set source_y $source $y
    set x0 [expr {$x_mid - 4.5 * $pitch}]
    set x_first [expr {$x0 + $pitch - $dummy_gap}]
    set x_end [expr {$x0 + 8 * $pitch + $dummy_gap}]
    set first_source 1e9
    foreach xd [expr {[dict exists $drops $source] ? [dict get $drops $source] : {}}] {
        set first_source [tcl::mathfunc::min $first_source $xd]
    }
    set i 0
    foreach unit $order {
        set x [expr {$x0 + $i * $pitch}]
        if {$unit eq "X"} {
            set x [expr {$i == 0 ? $x_first : $x_end}]
            dummy M${pair}X$i nfet_01v8 $finger $l $x $y
        } else {
            mos M$pair$unit$i nfet_01v8 $finger $l $x $y [expr {$unit eq "1" ? "top" : "bottom"}] 1
            set side [expr {$i % 2 ? 1 : -1}]
            set xs [expr {$x + $side * $ps}]
            set xd [expr {$x - $side * $ps}]
            set first_source [tcl::mathfunc::min $first_source $xs]
            strip_via $xs $y
            if {$unit eq "1"} {
                strip_via $xd [expr {$y + 0.9}]
                via1 $x [expr {$y + $pp}]
            } else {
                strip_via $xd [expr {$y - 0.9}]
                via1 $x [expr {$y - $pp}]
            }
        }
        incr i
    }
    row_taps p $finger $l $x_first $x_end $y
    set xt [expr {$x_first - [tap_offset $l]}]
    via1 $xt $y
    tie vss $y $xt
    hbar [expr {$y + 0.9}] [expr {$x0 + 4 * $pitch + $ps - 0.16}] \
        [expr {max($x0 + 5 * $pitch - $ps + 0.16, [dict get $load_lanes $drain])}]
    local $drain [expr {$y + 0.9}]
    thin_tie vdd [expr {$y - 0.9}] [expr {$x0 + 8 * $pitch + $ps + 0.16}]

    # gates to the lanes right of the array
    thin_hbar [expr {$y + $pp}] [expr {$x0 + 4 * $pitch}] [dict get $gate_lanes $gate_small]
    thin_hbar [expr {$y - $pp}] [expr {$x0 + $pitch}] [dict get $gate_lanes $gate_large]
    via2 [dict get $gate_lanes $gate_small] [expr {$y + $pp}]
    via2 [dict get $gate_lanes $gate_large] [expr {$y - $pp}]
    # MIM bars: in the main rows inp takes the side towards the tail row in both rows, so that
    # its lane ends between the rows
    set up [expr {$kind eq "main" ? 1 : -1}]
    dict lappend gate_spans $gate_small [expr {$y + $pp}] [expr {$y + $up * 1.5}]
    dict lappend gate_spans $gate_large [expr {$y - $pp}] [expr {$y - $up * 1.5}]

    # gate-to-source MIMs beside the row, bottom plates on the source bar
    set k 0
    foreach unit {2a 1 2b 2c} {
        set xm [expr {$mim_x0 + $k * $mim_pitch}]
        mim CS$pair$unit $c_gs $c_gs $xm $y
        via2 [expr {$xm + 0.4}] $y
        set top_x [expr {$xm - $c_gs / 2.0 - 0.535}]
        if {$unit eq "1"} {
            rect m4 $top_x [expr {$y + $up * 1.8}] [expr {$top_x + 0.61}] $y
        } else {
            rect m4 $top_x $y [expr {$top_x + 0.61}] [expr {$y - $up * 1.8}]
        }
        incr k
    }
    set mim_end [expr {$mim_x0 + 3 * $mim_pitch}]
    rect m3 [expr {$mim_x0 - 0.5}] [expr {$y - 0.7}] [expr {$mim_end + 0.5}] [expr {$y + 0.7}]
    if {$kind eq "main"} {
        thin_hbar $y [expr {$first_source - 0.2}] [expr {$mim_end + 0.6}]
    } else {
        hbar $y [expr {$first_source - 0.2}] [expr {$mim_end + 0.6}]
    }
    if {$kind eq "main"} {
        thin_m4bar [expr {$y + 1.5}] [expr {[dict get $gate_lanes $gate_small] - 0.23}] \
            [expr {$mim_x0 + $mim_pitch - $c_gs / 2.0 + 0.2}]
        thin_m4bar [expr {$y - 1.5}] [expr {[dict get $gate_lanes $gate_large] - 0.23}] \
            [expr {$mim_end - $c_gs / 2.0 + 0.2}]
    } else {
        m4bar [expr {$y - 1.5}] [expr {[dict get $gate_lanes $gate_small] + 0.23}] \
            [expr {$mim_x0 + $mim_pitch - $c_gs / 2.0 - 0.535}]
        m4bar [expr {$y + 1.5}] [expr {[dict get $gate_lanes $gate_large] + 0.23}] \
            [expr {$mim_x0 - $c_gs / 2.0 - 0.535}]
    }
    via3 [dict get $gate_lanes $gate_small] [expr {$y + $up * 1.5}]
    via3 [dict get $gate_lanes $gate_large] [expr {$y - $up * 1.5}]
}

# Tail row bars: ibt +2.0, drains +1.2 (no bar), sources ta +0.5 tb 0 tar -0.5 tbr -1.0 t0 -1.5,
# vss -2.0 at the taps only; gates tga above, tgb, tgar and tgbr below. tga and tgb leave on
# minimum-width bars, with no supply bar beside them.
set row_vias [dict create]
set gate_xs [dict create]
set i -1
foreach unit $tail_order {
    set x [expr {$x_mid + ($i - 4.5) * $tail_pitch}]
    if {$unit eq "X"} {
        dummy M5X$i nfet_01v8 $tail_finger $tail_l $x $y_t
        incr i
        continue
    }
    mos M5$unit$i nfet_01v8 $tail_finger $tail_l $x $y_t [expr {$unit in {A T0} ? "top" : "bottom"}]
    lassign [dict get $tail_net $unit] drain source gate index
    set side [expr {$i % 2 ? -1 : 1}]
    set xs [expr {$x + $side * $ts}]
    set xd [expr {$x - $side * $ts}]
    set ys [expr {$y_t + 0.5 - 0.5 * $index}]
    via1 $xs $ys
    dict lappend row_vias [list $source $ys] $xs
    if {$unit eq "T0"} {
        via1 $xd [expr {$y_t + 2.0}]
        dict lappend row_vias [list ibt [expr {$y_t + 2.0}]] $xd
        rect m1 [expr {$x - $side * 0.1}] [expr {$y_t + 1.84}] \
            [expr {$xd - $side * 0.115}] [expr {$y_t + $tp + 0.115}]
    } else {
        set yd [expr {$y_t + 1.2}]
        via1 $xd $yd
        via2 $xd $yd
        set yr [dict get $source_y $drain]
        vlane $xd [tcl::mathfunc::min $yd $yr] [tcl::mathfunc::max $yd $yr]
        via2 $xd $yr
        switch $unit {
            A { set yg [expr {$y_t + $tp + 0.45}] }
            B { set yg [expr {$y_t - $tp}] }
            C { set yg [expr {$y_t - $tp - 1.8}] }
            D { set yg [expr {$y_t - $tp - 2.25}] }
        }
        rect m1 [expr {$x - 0.13}] [expr {$y_t + ($yg > $y_t ? $tp : -$tp)}] [expr {$x + 0.13}] $yg
        via1 $x $yg
        if {$gate in {tga tgb}} {
            dict lappend gate_xs $gate $x
        } else {
            dict lappend row_vias [list $gate $yg] $x
        }
    }
    incr i
}
bars $row_vias
thin_tie tga [expr {$y_t + $tp + 0.45}] [expr {[tcl::mathfunc::max {*}[dict get $gate_xs tga]] + 0.16}]
thin_tie tgb [expr {$y_t - $tp}] [expr {[tcl::mathfunc::max {*}[dict get $gate_xs tgb]] + 0.16}]
set x0 [expr {$x_mid - 5.5 * $tail_pitch}]
row_taps p $tail_finger $tail_l $x0 [expr {$x_mid + 5.5 * $tail_pitch}] $y_t
set xt [expr {$x0 - [tap_offset $tail_l]}]
via1 $xt [expr {$y_t - 2.0}]
tie vss [expr {$y_t - 2.0}] $xt

# Gate lanes right of the array; the replica gates continue below row C to the bus
foreach net {inp inn vgra vgrb} {
    set ys [dict get $gate_spans $net]
    if {$net in {vgra vgrb}} {
        set yret [expr {$y_c - $replica_half - ($net eq "vgra" ? 1.0 : 1.45)}]
        lappend ys $yret
        via2 [dict get $gate_lanes $net] $yret
        tie $net $yret [dict get $gate_lanes $net]
    }
    vlane [dict get $gate_lanes $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
set core_bottom [expr {$y_c - $replica_half - 1.45 - 0.6}]
set core_top [expr {$y_d + $replica_half}]

# LOAD SOURCES
# Two rows: X LA LB P0 P1 P2 P3 X over X LB LA P3 P2 P1 P0 X. MLA and MLB cross-couple
# next to the a and b lanes; each diode keeps its own centroid in the middle.
# Bars 0.45 um apart from the top: dp0, a, dp1, dp2, ibl, dp3, dla, b, dlb, so that a and b are
# kept apart and away from the gate bar. vdd runs on the lower gate pads.
set load_finger [expr {$load_w / 2.0}]
set load_pitch [expr {$load_l + 1.3}]
set ls [strip pfet_01v8 $load_l]
set lp [gate_pad pfet_01v8 $load_finger]
set y_l1 [expr {$core_top + 1.2 + $lp + 0.13}]
set y_l2 [expr {$y_l1 + 2 * ($lp + 0.13) + 1.2}]
set load_net [dict create P0 {ibl dp0} P1 {ibl dp1} P2 {ibl dp2} P3 {ibl dp3} LA {a dla} LB {b dlb}]
set bar_y [dict create dp0 1.8 a 1.35 dp1 0.9 dp2 0.45 ibl 0.0 dp3 -0.45 dla -0.9 b -1.35 dlb -1.8]
set load_last [expr {7 * $load_pitch}]
set vdd_bars {}
foreach {y row} [list $y_l1 {X LA LB P0 P1 P2 P3 X} $y_l2 {X LB LA P3 P2 P1 P0 X}] {
    set row_vias [dict create]
    set i 0
    foreach unit $row {
        set x [expr {$i * $load_pitch}]
        if {$unit eq "X"} {
            dummy ML$i$unit[expr {int($y)}] pfet_01v8 $load_finger $load_l $x $y
        } else {
            mos ML$unit$i[expr {int($y)}] pfet_01v8 $load_finger $load_l $x $y
            lassign [dict get $load_net $unit] drain source
            set yd [expr {$y + [dict get $bar_y $drain]}]
            set ys [expr {$y + [dict get $bar_y $source]}]
            if {$unit in {LA LB}} {
                set side [expr {$i == 1 ? -1 : 1}]
            } else {
                set side [expr {$i % 2 ? 1 : -1}]
            }
            set xs [expr {$x + $side * $ls}]
            set xd [expr {$x - $side * $ls}]
            via1 $xd $yd
            via1 $xs $ys
            via1 $x [expr {$y + $lp}]
            if {$unit in {LA LB}} {
                hbar $yd $xd [dict get $load_lanes $drain]
                local $drain $yd
            } else {
                dict lappend row_vias [list $drain $yd] $xd
            }
            dict lappend row_vias [list $source $ys] $xs
            dict lappend row_vias [list ibl [expr {$y + $lp}]] $x
        }
        incr i
    }
    bars $row_vias
    row_taps n $load_finger $load_l 0 $load_last $y
    set xt [tap_offset $load_l]
    via1 [expr {-$xt}] [expr {$y - $lp}]
    via1 [expr {$load_last + $xt}] [expr {$y - $lp}]
    hbar [expr {$y - $lp}] [expr {-$xt}] [expr {$load_last + $xt}]
    tie vdd [expr {$y - $lp}] $load_last
    lappend vdd_bars [expr {$y - $lp}]
}
set y_mid [expr {($y_l1 + $y_l2) / 2.0}]
set xt [tap_offset $load_l]
rect nsubdiff [expr {-$xt}] [expr {$y_mid - 0.2}] [expr {$load_last + $xt}] [expr {$y_mid + 0.2}]
rect nsubdiffcont [expr {-$xt + 0.13}] [expr {$y_mid - 0.085}] [expr {$load_last + $xt - 0.13}] [expr {$y_mid + 0.085}]
rect li [expr {-$xt + 0.05}] [expr {$y_mid - 0.17}] [expr {$load_last + $xt - 0.05}] [expr {$y_mid + 0.17}]
rect mcon [expr {-$xt + 0.3}] [expr {$y_mid - 0.085}] [expr {$load_last + $xt - 0.3}] [expr {$y_mid + 0.085}]
rect m1 [expr {-$xt}] [expr {$y_mid - 0.145}] [expr {$load_last + $xt}] [expr {$y_mid + 0.145}]
foreach x [list [expr {-$xt}] [expr {$load_last + $xt}]] {
    rect m1 [expr {$x - 0.145}] $y_l1 [expr {$x + 0.145}] $y_l2
}
rect nwell [expr {-[tap_offset $load_l] - 0.8}] [expr {$y_l1 - $load_finger / 2.0 - 0.9}] [expr {$load_last + [tap_offset $load_l] + 0.8}] \
    [expr {$y_l2 + $load_finger / 2.0 + 0.9}]

# LOADS AND LOAD DEGENERATION
# RL and RL' interdigitated (A B B A ...) above the load sources, their first segments on the
# a and b lanes; the six degeneration resistors interleaved right of them, 3 um lower so that
# their left terminals pass under RL to the bus. The vdd ends meet on one lane right of the
# banks, which the load rows' vdd bars reach. Long segments keep the number of inner nodes,
# and so the simulation time of the extracted core, down.
set y_rl [expr {$y_l2 + $load_finger / 2.0 + 5.5}]
set n_rl [segments $rl $load_strip_l]
set rl_bank [bank LA [expr {[dict get $load_lanes a] - 0.45}] $y_rl [expr {$rl / $n_rl}] [list RLA $n_rl a RLB $n_rl b]]
set n_rd [segments $load_rs $load_strip_l]
set rd_bank [bank LD [expr {[lindex $rl_bank 2] + 0.6}] [expr {$y_rl - 3.0}] [expr {$load_rs / $n_rd}] [list \
    RDP0 $n_rd dp0 RDP1 $n_rd dp1 RDA $n_rd dla RDP2 $n_rd dp2 RDB $n_rd dlb RDP3 $n_rd dp3]]
set x_vdd [tcl::mathfunc::max [lindex $rl_bank 2] [lindex $rd_bank 2]]
foreach {net y x} [lindex $rl_bank 0] { local [expr {$net eq "b" ? "b_up" : $net}] $y }
set y_jog [expr {$y_l2 + $lp + 1.1}]
hbar $y_jog [dict get $load_lanes b_up] [dict get $load_lanes b]
local b $y_jog
local b_up $y_jog
foreach result [list $rl_bank $rd_bank] {
    lassign $result left rights x_right
    if {$result eq $rd_bank} { foreach {net y x} $left { tie $net $y $x } }
    foreach y $rights {
        hbar $y $x_right $x_vdd
        via2 $x_vdd $y
    }
}
set ys [concat $vdd_bars [lindex $rl_bank 1] [lindex $rd_bank 1]]
vlane $x_vdd [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
foreach y $vdd_bars {
    hbar $y $load_last [expr {max($load_last + [tap_offset $load_l], $x_vdd)}]
    via2 $x_vdd $y
}

# BIAS RESISTORS
# Three banks below the core: tail degeneration (to vss), the tail-gate feed RI1-RI4 with RT0
# (to tline), and the pair-gate feed RG0, RGA, RGB (to vg). Their right lanes return to the bus
# below. The tail-gate feed is flipped, so that tga and tgb leave from its upper head, just
# under the core, and reach the bus above the tail degeneration; their lanes then end there
# instead of running the height of the bank. tga and tgb take the outer tracks of that head,
# 2.25 um apart, to keep off each other and off the replica feeds. The pair-gate feed's left
# terminals pass under the other two banks.
set n_ts [segments $tail_rs $strip_l]
set seg_ts [expr {$tail_rs / $n_ts}]
set feed_pitch 2.25
set y_b2 [expr {$core_bottom - 0.8 - $strip_l - 4.16 - (4 * $feed_pitch - 1.8)}]
set y_b1 [expr {$y_b2 + $strip_l + 2.31 - 0.6 - $seg_ts - 4.11}]
set y_b3 [expr {$y_b2 - 6.6}]
set y_ret [expr {$y_b3 - 1.4}]
set tail_bank [bank TS 0 $y_b1 $seg_ts [list \
    RSA $n_ts ta RSC $n_ts tar RSB $n_ts tb RSD $n_ts tbr RS0 $n_ts t0]]
set x_b2 [expr {[lindex $tail_bank 2] + 1.2}]
set line_bank [bank TL $x_b2 $y_b2 $strip_l [list \
    RI1 [segments $ri $strip_l] tga RI3 [segments $ri $strip_l] tgar \
    RI2 [segments $ri $strip_l] tgb RI4 [segments $ri $strip_l] tgbr \
    RT0 [segments $rt0 $strip_l] ibt] {RI1 RI3 RT0 RI4 RI2} $feed_pitch 1]
set x_b3 [expr {[lindex $line_bank 2] + 1.2}]
set gate_bank [bank GB $x_b3 $y_b3 $strip_l [list \
    RGA [segments $rgr $strip_l] vgra RG0 [segments $rg0 $strip_l] ibg RGB [segments $rgr $strip_l] vgrb]]
foreach result [list $tail_bank $line_bank $gate_bank] net {vss tline vg} k {0 1 2} {
    set y [expr {$y_ret - 0.45 * $k}]
    bank_ties $result [list $y]
    via2 [lindex $result 2] $y
    tie $net $y [lindex $result 2]
}

# PAIR-GATE BIAS
# X MG1 MG2 MG3 MG4 MG0 MG0 MG4 MG3 MG2 MG1 X; MG0 (lvt) is kept 1 um further from its neighbours.
# Bars: ibg +0.6 and on the upper pads, gmid 0 and on MG0's lower pads, vss -0.6.
set y_mg [expr {$y_ret - 0.9 - 0.4 - ($mg0_w / 2.0 / 2.0 + 0.275 + 0.13)}]
set bias_finger [expr {$bias_w / 2.0}]
set mg0_finger [expr {$mg0_w / 2.0}]
set bs [strip nfet_01v8 $bias_l]
set bp [gate_pad nfet_01v8 $bias_finger]
set zs [strip nfet_01v8 $mg0_l]
set zp [gate_pad nfet_01v8 $mg0_finger]
set row_vias [dict create]
set x 0.0
set i 0
foreach unit {X G G G G Z Z G G G G X} {
    if {$unit eq "Z"} {
        if {$i == 5} { set x [expr {$x + 1.0}] }
        mos MG0$i nfet_01v8_lvt $mg0_finger $mg0_l $x $y_mg
        via1 [expr {$x + $zs}] $y_mg
        via1 [expr {$x - $zs}] [expr {$y_mg - 0.6}]
        via1 $x [expr {$y_mg - $zp}]
        dict lappend row_vias [list gmid $y_mg] [expr {$x + $zs}]
        dict lappend row_vias [list vss [expr {$y_mg - 0.6}]] [expr {$x - $zs}]
        dict lappend row_vias [list gmid [expr {$y_mg - $zp}]] $x
        set x [expr {$x + $mg0_l + 1.2 + ($i == 6 ? 1.0 : 0.0)}]
    } elseif {$unit eq "X"} {
        dummy MGX$i nfet_01v8 $bias_finger $bias_l $x $y_mg
        if {$i == 0} { set x_first $x } else { set x_end $x }
        set x [expr {$x + $bias_l + 1.2}]
    } else {
        mos MG$i nfet_01v8 $bias_finger $bias_l $x $y_mg
        via1 [expr {$x + $bs}] [expr {$y_mg + 0.6}]
        via1 [expr {$x - $bs}] $y_mg
        via1 $x [expr {$y_mg + $bp}]
        dict lappend row_vias [list ibg [expr {$y_mg + 0.6}]] [expr {$x + $bs}]
        dict lappend row_vias [list gmid $y_mg] [expr {$x - $bs}]
        dict lappend row_vias [list ibg [expr {$y_mg + $bp}]] $x
        set x [expr {$x + $bias_l + 1.2}]
    }
    incr i
}
bars $row_vias
row_taps p $bias_finger $bias_l $x_first $x_end $y_mg
set block_bottom [expr {$y_mg - $mg0_finger / 2.0 - 1.0}]

# MIM COLUMN
# Left of the bus, bottom plates on a vss spine in m3; each top plate climbs in m4 above its
# capacitor and runs right to its lane.
set col_x [expr {[at gmid] - 0.23 - 1.3 - $c_gr - 1.86}]
set caps [list CGB $c_gr vgrb CGA $c_gr vgra CG0 $c_line vg CT0 $c_line tline \
    CBD $c_bypass tbr CBC $c_bypass tar CBB $c_bypass tb CBA $c_bypass ta]
set y $block_bottom
set previous 0.0
set stubs {}
foreach {name size net} $caps {
    set y [expr {$y + $previous / 2.0 + $size / 2.0 + 1.8}]
    set previous $size
    set x [expr {$col_x + $size / 2.0 + 0.93}]
    mim $name $size $size $x $y
    set top_x [expr {$x - $size / 2.0 - 0.5}]
    set y_stub [expr {$y + $size / 2.0 + 0.9}]
    rect m4 $top_x $y [expr {$top_x + 0.6}] [expr {$y_stub + 0.3}]
    m4bar $y_stub $top_x [expr {[at $net] + 0.23}]
    via3 [at $net] $y_stub
    reach $net $y_stub
    lappend stubs $y_stub
}
set col_top [expr {$y + $previous / 2.0 + 0.2}]
rect m3 [expr {$col_x - 1.0}] [expr {$block_bottom - 1.0}] [expr {$col_x + 0.2}] $col_top
via2 [expr {$col_x - 0.5}] [expr {$block_bottom - 0.6}]
tie vss [expr {$block_bottom - 0.6}] [expr {$col_x - 0.5}]

# CLA and CLB left of the a lane, beside RL's first segments; the bottom plate returns to vdd
# through the generator's m4 side strip.
set x_cl [expr {[dict get $load_lanes a] - 0.19 - 1.2 - $c_load / 2.0 - 0.93}]
set y_cl [expr {$y_rl + 4.0}]
foreach {name net} {CLA a CLB b_up} {
    mim $name $c_load $c_load $x_cl $y_cl
    set top_x [expr {$x_cl - $c_load / 2.0 - 0.5}]
    set y_stub [expr {$y_cl + $c_load / 2.0 + 0.9}]
    rect m4 $top_x $y_cl [expr {$top_x + 0.6}] [expr {$y_stub + 0.3}]
    m4bar $y_stub $top_x [expr {[dict get $load_lanes $net] + 0.23}]
    via3 [dict get $load_lanes $net] $y_stub
    dict lappend load_spans $net $y_stub
    set x_strip [expr {$x_cl + $c_load / 2.0 + 0.67}]
    set y_low [expr {$y_cl - $c_load / 2.0 - 0.9}]
    rect m4 [expr {$x_strip - 0.24}] $y_low [expr {$x_strip + 0.24}] $y_cl
    m4bar $y_low [expr {[at vdd] - 0.23}] [expr {$x_strip + 0.24}]
    via3 [at vdd] $y_low
    reach vdd $y_low
    set y_cl [expr {$y_cl + $c_load + 3.6}]
}

# LANES
dict for {net ys} $load_spans {
    vlane [dict get $load_lanes $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
dict for {net ys} $spans {
    vlane [at $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
dict for {net ys} $vias {
    foreach y $ys { via2 [at $net] $y }
}

# PORTS
proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach net {inp inn} {
    pin $net m3 [dict get $gate_lanes $net] [lindex [dict get $gate_spans $net] 0]
}
foreach net {a b} {
    pin $net m3 [dict get $load_lanes $net] [lindex [dict get $load_spans $net] 0]
}
foreach net {tga tgb vg ibt ibg ibl vdd vss} {
    pin $net m3 [at $net] [lindex [dict get $vias $net] 0]
}

select top cell
file mkdir build/layout
gds write build/layout/rectifier_core.gds
quit -noprompt
