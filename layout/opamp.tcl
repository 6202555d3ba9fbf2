# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
# Rows of devices from the kit's generators, wired in m1 (strips, gate bars),
# m2 (one horizontal bar a net inside each row) and m3 (one vertical lane a net, between the
# NMOS rows and the PMOS row).
cellname rename (UNNAMED) opamp

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# via1 on a vertical m1 strip, and on a horizontal m1 bar
proc via1v {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc via1h {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# via1 on mcon on a bare li strip
proc via1li {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.16}] [expr {$x + 0.085}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1v $x $y
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}
proc hbar {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
proc lane {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.19}] [expr {$x + 0.19}] [expr {$y2 + 0.19}]
}

# One device centred on its diffusion at (x, y). The generator places the cell by its lower left corner.
proc device {name kind w l nf x y {extra {}}} {
    set dx [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0}]
    if {$kind eq "pfet_01v8"} {
        set dx [expr {$dx + 0.18}]
        set dy [expr {$w / 2.0 + 0.5}]
    } elseif {[dict exists $extra botc] && [dict get $extra botc] == 0} {
        # without the bottom gate contact the cell ends 0.31 um higher below
        set dy [expr {$w / 2.0 + 0.13}]
    } else {
        set dy [expr {$w / 2.0 + 0.44}]
    }
    box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] \
        [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0] $extra]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# LANES (m3), one a net, between the NMOS rows and the PMOS row
# y is the leftmost lane, so that Cc's bottom plate reaches it in m3 without crossing another lane.
set lx [dict create y 66.0 vdd 66.8 d1 67.6 x1 68.4 tail 69.2 ib 70.0 vss 70.8 out 71.6]
proc at {net} { global lx; return [dict get $lx $net] }

# PMOS ROW: M6 M4 M3 M4 M6, 40 um fingers in the mirror and 50 um in M6, at the same current density
# Right of the lanes. Strips S D S; bars: vdd +12, d1 +4, x1 -4, out -12 about the row.
# Gate pads alternate bottom and top, so each group has a bar on both sides, joined by an
# m1 riser in the gap left of the group.
set yp 22.0
set gap 0.55
set edge 74.5
set units {}
set i 0
foreach {unit w nf} {M6 50 4 M4 40 2 M3 40 2 M4 40 2 M6 50 4} {
    set width [expr {$nf * 0.49 + 0.29}]
    set x [expr {$edge + $width / 2.0}]
    # source and drain on li only, so that no m1 strip of vdd runs beside one of out
    device P$i pfet_01v8 $w 0.2 $nf $x $yp {viasrc 0 viadrn 0}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * 0.49}]
        if {$k % 2 == 0} {
            via1li $xs [expr {$yp + 12}]
        } else {
            switch $unit {
                M3 { via1li $xs [expr {$yp + 4}] }
                M4 { via1li $xs [expr {$yp - 4}] }
                M6 { via1li $xs [expr {$yp - 12}] }
            }
        }
    }
    lappend units [list $unit $w $edge [expr {$edge + $width}]]
    set edge [expr {$edge + $width + $gap}]
    incr i
}
set row_left 74.5
set row_right [expr {$edge - $gap}]

proc gate_group {first final yp half gap} {
    set left [expr {[lindex $first 2] - $gap / 2.0}]
    set right [expr {[lindex $final 3] - 0.1}]
    rect m1 [expr {$left - 0.115}] [expr {$yp + $half + 0.21}] $right [expr {$yp + $half + 0.44}]
    rect m1 [expr {$left - 0.115}] [expr {$yp - $half - 0.44}] $right [expr {$yp - $half - 0.21}]
    rect m1 [expr {$left - 0.115}] [expr {$yp - $half - 0.44}] [expr {$left + 0.115}] [expr {$yp + $half + 0.44}]
}
gate_group [lindex $units 0] [lindex $units 0] $yp 25 $gap
gate_group [lindex $units 1] [lindex $units 3] $yp 20 $gap
gate_group [lindex $units 4] [lindex $units 4] $yp 25 $gap

# x1 to the M6 gates and d1 to the mirror gates, both over the top
# The mirror is 10 um shorter than M6, so its bar passes over M6 below the x1 bar.
set gl [expr {([lindex $units 0 2] + [lindex $units 0 3]) / 2.0}]
set gr [expr {([lindex $units 4 2] + [lindex $units 4 3]) / 2.0}]
set gm [expr {([lindex $units 2 2] + [lindex $units 2 3]) / 2.0}]
foreach xg [list $gl $gr] {
    via1h $xg [expr {$yp + 25.325}]
    rect m2 [expr {$xg - 0.13}] [expr {$yp + 25.325}] [expr {$xg + 0.13}] [expr {$yp + 26.5}]
}
hbar [expr {$yp + 26.5}] [at x1] [expr {$gr + 0.13}]
via1h $gm [expr {$yp + 20.325}]
rect m2 [expr {$gm - 0.13}] [expr {$yp + 20.325}] [expr {$gm + 0.13}] [expr {$yp + 23}]
hbar [expr {$yp + 23}] [at d1] [expr {$gm + 0.13}]

# bars to the lanes
hbar [expr {$yp + 12}] [at vdd] [expr {$row_right + 1.46}]
hbar [expr {$yp + 4}] [at d1] [expr {[lindex $units 2 3] + 0.2}]
hbar [expr {$yp - 4}] [at x1] [expr {[lindex $units 3 3] + 0.2}]
hbar [expr {$yp - 12}] [at out] [expr {$row_right + 0.2}]

# n-taps above the row and along both sides, in one well with the devices
# The side taps keep the middle of the 50 um fingers within the 15 um latch-up limit.
set tl [expr {$row_left + 0.1}]
set tr [expr {$row_right - 0.1}]
rect nwell [expr {$row_left - 1.9}] [expr {$yp - 25.7}] [expr {$row_right + 1.9}] [expr {$yp + 28.3}]
foreach xt [list [expr {$row_left - 1.3}] [expr {$row_right + 1.3}]] {
    rect nsubdiff [expr {$xt - 0.3}] [expr {$yp - 25.0}] [expr {$xt + 0.3}] [expr {$yp + 25.0}]
    rect nsubdiffcont [expr {$xt - 0.17}] [expr {$yp - 24.87}] [expr {$xt + 0.17}] [expr {$yp + 24.87}]
    rect li [expr {$xt - 0.17}] [expr {$yp - 24.95}] [expr {$xt + 0.17}] [expr {$yp + 24.95}]
    rect mcon [expr {$xt - 0.085}] [expr {$yp - 24.8}] [expr {$xt + 0.085}] [expr {$yp + 24.8}]
    rect m1 [expr {$xt - 0.145}] [expr {$yp - 24.86}] [expr {$xt + 0.145}] [expr {$yp + 24.86}]
    via1v $xt [expr {$yp + 12}]
}
rect nsubdiff $tl [expr {$yp + 27.2}] $tr [expr {$yp + 27.8}]
rect nsubdiffcont [expr {$tl + 0.13}] [expr {$yp + 27.33}] [expr {$tr - 0.13}] [expr {$yp + 27.67}]
rect li [expr {$tl + 0.13}] [expr {$yp + 27.25}] [expr {$tr - 0.13}] [expr {$yp + 27.75}]
rect mcon [expr {$tl + 0.2}] [expr {$yp + 27.415}] [expr {$tr - 0.2}] [expr {$yp + 27.585}]
rect m1 [expr {$tl + 0.13}] [expr {$yp + 27.355}] [expr {$tr - 0.13}] [expr {$yp + 27.645}]
via1h [expr {$tr - 0.4}] [expr {$yp + 27.5}]
hbar [expr {$yp + 27.5}] [at vdd] [expr {$tr - 0.24}]

# INPUT PAIR: M1 M2 M2 M1 (ABBA), 5/2 fingers, between two dummy gates
# The dummy gates are poly over field, tied to vss, so the outer fingers see the same gate
# pitch as the inner ones without adding a device. Strips: source left (tail), drain right.
# Bars: d1 +1.5, x1 0, tail -1, vss -2.
set yn 6.0
set i 0
foreach unit {D M1 M2 M2 M1 D} {
    set x [expr {4.0 + $i * 3.2}]
    switch $unit {
        D {
            rect poly [expr {$x - 1.0}] [expr {$yn - 2.63}] [expr {$x + 1.0}] [expr {$yn + 2.63}]
            rect polycont [expr {$x - 0.085}] [expr {$yn - 1.485}] [expr {$x + 0.085}] [expr {$yn - 1.315}]
            rect li [expr {$x - 0.085}] [expr {$yn - 2.16}] [expr {$x + 0.085}] [expr {$yn - 1.235}]
            via1li $x [expr {$yn - 2}]
            incr i
            continue
        }
        M1 {
            device N$i nfet_01v8 5 2 1 $x $yn
            via1v [expr {$x - 1.145}] [expr {$yn - 1}]
            via1v [expr {$x + 1.145}] [expr {$yn + 1.5}]
            via1h $x [expr {$yn + 2.775}]
        }
        M2 {
            device N$i nfet_01v8 5 2 1 $x $yn
            via1v [expr {$x - 1.145}] [expr {$yn - 1}]
            via1v [expr {$x + 1.145}] $yn
        }
    }
    incr i
}
# inm joins the top gates of M1 in m2; inp joins the bottom gates of M2 in m1
hbar [expr {$yn + 2.775}] 7.04 16.96
rect m1 [expr {10.4 - 0.98}] [expr {$yn - 2.89}] [expr {13.6 + 0.98}] [expr {$yn - 2.66}]
via1h 12.0 [expr {$yn - 2.775}]
hbar [expr {$yn - 2.775}] 11.5 12.5
hbar [expr {$yn + 1.5}] 8.0 [at d1]
hbar $yn 11.2 [at x1]
hbar [expr {$yn - 1}] 5.0 [at tail]
hbar [expr {$yn - 2}] 1.34 [at vss]

# p-tap left of the pair
rect psubdiff 1.2 [expr {$yn - 2.4}] 1.8 [expr {$yn + 2.4}]
rect psubdiffcont 1.33 [expr {$yn - 2.27}] 1.67 [expr {$yn + 2.27}]
rect li 1.33 [expr {$yn - 2.35}] 1.67 [expr {$yn + 2.35}]
rect mcon 1.415 [expr {$yn - 2.1}] 1.585 [expr {$yn + 2.1}]
rect m1 1.355 [expr {$yn - 2.16}] 1.645 [expr {$yn + 2.16}]
via1v 1.5 [expr {$yn - 2}]

# COMMON GATE MC: two lvt 10/0.5 fingers, source left (y), drain right (x1), gates to ib
foreach i {0 1} {
    set x [expr {24.0 + $i * 2.0}]
    device C$i nfet_01v8_lvt 10 0.5 1 $x $yn
    via1v [expr {$x - 0.395}] [expr {$yn - 4}]
    via1v [expr {$x + 0.395}] $yn
}
rect psubdiff 28.2 [expr {$yn - 4.4}] 28.8 [expr {$yn + 4.4}]
rect psubdiffcont 28.33 [expr {$yn - 4.27}] 28.67 [expr {$yn + 4.27}]
rect li 28.33 [expr {$yn - 4.35}] 28.67 [expr {$yn + 4.35}]
rect mcon 28.415 [expr {$yn - 4.1}] 28.585 [expr {$yn + 4.1}]
rect m1 28.355 [expr {$yn - 4.16}] 28.645 [expr {$yn + 4.16}]
via1v 28.5 [expr {$yn - 2}]
rect m1 23.77 [expr {$yn + 5.16}] 26.23 [expr {$yn + 5.39}]
via1h 25.0 [expr {$yn + 5.275}]
rect m2 24.87 [expr {$yn + 5.275}] 25.13 [expr {$yn + 6.2}]
hbar [expr {$yn + 6.2}] 24.87 [at ib]
hbar [expr {$yn - 4}] 23.4 [at y]

# SINK ROW: 4/4 units, M7 M7 M5 M8 MY M8 M5 M7 M7 M7, gates on one top bar (ib)
# The outer units are M7, whose current needs no matching, so the row has no dummies.
# No bottom gate contact, so each source strip runs down to the m1 vss rail.
# Bars: out +1.2, tail +0.4, ib -0.4, y -1.2.
set ys -3.0
set i 1
foreach unit {M7 M7 M5 M8 MY M8 M5 M7 M7 M7} {
    set x [expr {4.0 + $i * 5.2}]
    device S$i nfet_01v8 4 4 1 $x $ys {botc 0}
    rect m1 [expr {$x - 2.26}] [expr {$ys - 2.6}] [expr {$x - 2.03}] [expr {$ys - 1.8}]
    switch $unit {
        M7 { via1v [expr {$x + 2.145}] [expr {$ys + 1.2}] }
        M5 { via1v [expr {$x + 2.145}] [expr {$ys + 0.4}] }
        M8 { via1v [expr {$x + 2.145}] [expr {$ys - 0.4}] }
        MY { via1v [expr {$x + 2.145}] [expr {$ys - 1.2}] }
    }
    incr i
}
set sinks_end [expr {4.0 + ($i - 1) * 5.2}]
rect m1 [expr {9.2 - 1.98}] [expr {$ys + 2.16}] [expr {56.0 + 1.98}] [expr {$ys + 2.39}]
via1h 30.0 [expr {$ys + 2.275}]
rect m2 29.87 [expr {$ys + 2.275}] 30.13 [expr {$ys + 3.2}]
hbar [expr {$ys + 3.2}] 29.87 [at ib]
hbar [expr {$ys + 1.2}] 10.0 [at out]
hbar [expr {$ys + 0.4}] 20.0 [at tail]
hbar [expr {$ys - 0.4}] 25.0 [at ib]
hbar [expr {$ys - 1.2}] 30.0 [at y]

# vss rail under the sinks on a p-tap strip
set rail_end [expr {$sinks_end + 3.5}]
rect m1 1.355 [expr {$ys - 3.3}] $rail_end [expr {$ys - 2.5}]
rect psubdiff 1.2 [expr {$ys - 3.45}] [expr {$sinks_end + 2.8}] [expr {$ys - 2.85}]
rect psubdiffcont 1.33 [expr {$ys - 3.32}] [expr {$sinks_end + 2.67}] [expr {$ys - 2.98}]
rect li 1.33 [expr {$ys - 3.4}] [expr {$sinks_end + 2.67}] [expr {$ys - 2.9}]
rect mcon 1.4 [expr {$ys - 3.235}] [expr {$sinks_end + 2.6}] [expr {$ys - 3.065}]
via1h [expr {$rail_end - 0.2}] [expr {$ys - 2.9}]
hbar [expr {$ys - 2.9}] [expr {$rail_end - 0.36}] [at vss]

# LANES AND THEIR VIAS
foreach {net ys_list} [list \
    vdd  [list [expr {$yp + 12}] [expr {$yp + 27.5}]] \
    d1   [list [expr {$yp + 4}] [expr {$yp + 23}] [expr {$yn + 1.5}]] \
    x1   [list [expr {$yp - 4}] [expr {$yp + 26.5}] $yn] \
    tail [list [expr {$yn - 1}] [expr {$ys + 0.4}]] \
    ib   [list [expr {$yn + 6.2}] [expr {$ys + 3.2}] [expr {$ys - 0.4}]] \
    vss  [list [expr {$yn - 2}] [expr {$ys - 2.9}]] \
    out  [list [expr {$yp - 12}] [expr {$ys + 1.2}]] \
    y    [list [expr {$yn - 4}] [expr {$ys - 1.2}]]] {
    set low [tcl::mathfunc::min {*}$ys_list]
    set high [tcl::mathfunc::max {*}$ys_list]
    lane [at $net] $low $high
    foreach y $ys_list { via2 [at $net] $y }
}

# COMPENSATION CAPACITOR: above the NMOS rows, left of the lanes; top plate (m4) to out,
# bottom plate (m3) to y
set cc_length 16.4 ;# 22 x 16.4 um, 0.72 pF
box 39.0um 14.0um 39.0um 14.0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 22 l $cc_length]]
# The generator ties the bottom plate to an m4 column along the cap's right side, so the
# top plate is reached over the top of the cap.
lane [at out] [expr {$ys + 1.2}] 38.5
via3 [at out] 38.5
rect m4 49.77 38.27 [at out] 38.73
rect m4 49.77 [expr {14.0 + $cc_length - 2.0}] 50.23 38.73
lane [at y] [expr {$yn - 4}] 24.0
rect m3 60.0 23.81 [at y] 24.19

# PORTS
pin inp m2 12.0 [expr {$yn - 2.775}]
pin inm m2 12.0 [expr {$yn + 2.775}]
pin out m3 [at out] 4.0
pin ib m3 [at ib] 4.0
pin vdd m3 [at vdd] [expr {$yp + 20}]
pin vss m3 [at vss] 0.0

select top cell
file mkdir build/layout
gds write build/layout/opamp.gds
quit -noprompt
