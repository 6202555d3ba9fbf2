# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
# Rows of devices from the kit's generators, wired in m1 (strips, gate bars),
# m2 (one horizontal bar a net inside each row) and m3 (one vertical lane a net on the right).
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

# LANES (m3), one a net, right of the rows
set lx [dict create vdd 66.0 d1 66.8 x1 67.6 tail 68.4 ib 69.2 vss 70.0 out 70.8 y 71.6]
proc at {net} { global lx; return [dict get $lx $net] }

# PMOS ROW: dummy, M6 x5, mirror x6 (M4 M3 M4 M4 M3 M4), M6 x5, dummy, in units of 4 fingers
# of 10/0.2. Strips S D S D S; bars: vdd +3, d1 +1, x1 -1, out -3 about the row.
# Gate pads alternate top and bottom, so each group has a bar on both sides, joined by an
# m1 riser in the gap left of the group.
set yp 20.0
set pitch 2.8
set order [list D]
for {set i 0} {$i < 5} {incr i} { lappend order M6 }
foreach unit {M4 M3 M4 M4 M3 M4} { lappend order $unit }
for {set i 0} {$i < 5} {incr i} { lappend order M6 }
lappend order D
set i 0
foreach unit $order {
    set x [expr {$i * $pitch}]
    if {$unit eq "D"} {
        device P$i pfet_01v8 10 0.2 4 $x $yp
        foreach dx {-0.975 0 0.975} { via1v [expr {$x + $dx}] [expr {$yp + 3}] }
        rect m1 [expr {$x - 1.09}] [expr {$yp + 4.8}] [expr {$x + 1.09}] [expr {$yp + 5.44}]
        rect m1 [expr {$x - 1.09}] [expr {$yp - 5.44}] [expr {$x + 1.09}] [expr {$yp - 4.8}]
        incr i
        continue
    }
    # source and drain on li only, so that no m1 strip of vdd runs beside one of out
    device P$i pfet_01v8 10 0.2 4 $x $yp {viasrc 0 viadrn 0}
    foreach dx {-0.98 0 0.98} { via1li [expr {$x + $dx}] [expr {$yp + 3}] }
    switch $unit {
        M3 { foreach dx {-0.495 0.495} { via1li [expr {$x + $dx}] [expr {$yp + 1}] } }
        M4 { foreach dx {-0.495 0.495} { via1li [expr {$x + $dx}] [expr {$yp - 1}] } }
        M6 { foreach dx {-0.495 0.495} { via1li [expr {$x + $dx}] [expr {$yp - 3}] } }
    }
    incr i
}
set last [expr {($i - 1) * $pitch}]

proc gate_group {first final yp pitch} {
    set left [expr {$first * $pitch - 1.4}]
    set right [expr {$final * $pitch}]
    rect m1 [expr {$left - 0.115}] [expr {$yp + 5.21}] [expr {$right + 0.88}] [expr {$yp + 5.44}]
    rect m1 [expr {$left - 0.115}] [expr {$yp - 5.44}] [expr {$right + 0.39}] [expr {$yp - 5.21}]
    rect m1 [expr {$left - 0.115}] [expr {$yp - 5.44}] [expr {$left + 0.115}] [expr {$yp + 5.44}]
}
gate_group 1 5 $yp $pitch
gate_group 6 11 $yp $pitch
gate_group 12 16 $yp $pitch

# x1 to the M6 gates over the top, d1 to the mirror gates under the bottom
set gl [expr {3 * $pitch + 0.245}]
set gr [expr {14 * $pitch + 0.245}]
set gm [expr {8 * $pitch + 0.245}]
via1h $gl [expr {$yp + 5.325}]
via1h $gr [expr {$yp + 5.325}]
rect m2 [expr {$gl - 0.13}] [expr {$yp + 5.325}] [expr {$gl + 0.13}] [expr {$yp + 6.5}]
rect m2 [expr {$gr - 0.13}] [expr {$yp + 5.325}] [expr {$gr + 0.13}] [expr {$yp + 6.5}]
hbar [expr {$yp + 6.5}] [expr {$gl - 0.13}] [at x1]
via1h $gm [expr {$yp - 5.325}]
rect m2 [expr {$gm - 0.13}] [expr {$yp - 6.5}] [expr {$gm + 0.13}] [expr {$yp - 5.325}]
hbar [expr {$yp - 6.5}] [expr {$gm - 0.13}] [at d1]

# bars to the lanes
hbar [expr {$yp + 3}] -1.2 [at vdd]
hbar [expr {$yp + 1}] [expr {6 * $pitch - 0.8}] [at d1]
hbar [expr {$yp - 1}] [expr {6 * $pitch - 0.8}] [at x1]
hbar [expr {$yp - 3}] [expr {$pitch - 0.8}] [at out]

# n-tap above the row, in one well with the devices
rect nwell -1.6 [expr {$yp - 5.7}] [expr {$last + 1.6}] [expr {$yp + 8.3}]
rect nsubdiff -1.0 [expr {$yp + 7.2}] [expr {$last + 1.0}] [expr {$yp + 7.8}]
rect nsubdiffcont -0.87 [expr {$yp + 7.33}] [expr {$last + 0.87}] [expr {$yp + 7.67}]
rect li -0.87 [expr {$yp + 7.25}] [expr {$last + 0.87}] [expr {$yp + 7.75}]
rect mcon -0.8 [expr {$yp + 7.415}] [expr {$last + 0.8}] [expr {$yp + 7.585}]
rect m1 -0.87 [expr {$yp + 7.355}] [expr {$last + 0.87}] [expr {$yp + 7.645}]
via1h [expr {$last}] [expr {$yp + 7.5}]
hbar [expr {$yp + 7.5}] [expr {$last - 0.16}] [at vdd]

# INPUT PAIR: dummy M1 M2 M2 M1 dummy (ABBA), 5/2 fingers
# Strips: source left (tail), drain right. Bars: d1 +1.5, x1 0, tail -1, vss -2.
set yn 6.0
set i 0
foreach unit {D M1 M2 M2 M1 D} {
    set x [expr {4.0 + $i * 3.2}]
    device N$i nfet_01v8 5 2 1 $x $yn
    switch $unit {
        D {
            via1v [expr {$x - 1.145}] [expr {$yn - 2}]
            rect m1 [expr {$x - 1.26}] [expr {$yn + 2.3}] [expr {$x + 1.26}] [expr {$yn + 2.89}]
        }
        M1 {
            via1v [expr {$x - 1.145}] [expr {$yn - 1}]
            via1v [expr {$x + 1.145}] [expr {$yn + 1.5}]
            via1h $x [expr {$yn + 2.775}]
        }
        M2 {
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

# SINK ROW: 4/4 units, dummy M7 M7 M5 M8 MY M8 M5 M7 M7 M7 dummy, gates on one top bar (ib)
# No bottom gate contact, so each source strip runs down to the m1 vss rail.
# Bars: out +1.2, tail +0.4, ib -0.4, y -1.2.
set ys -3.0
set i 0
foreach unit {D M7 M7 M5 M8 MY M8 M5 M7 M7 M7 D} {
    set x [expr {4.0 + $i * 5.2}]
    device S$i nfet_01v8 4 4 1 $x $ys {botc 0}
    rect m1 [expr {$x - 2.26}] [expr {$ys - 2.6}] [expr {$x - 2.03}] [expr {$ys - 1.8}]
    switch $unit {
        D { rect m1 [expr {$x - 2.26}] [expr {$ys + 1.8}] [expr {$x + 2.26}] [expr {$ys + 2.39}] }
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
    vdd  [list [expr {$yp + 3}] [expr {$yp + 7.5}]] \
    d1   [list [expr {$yp + 1}] [expr {$yp - 6.5}] [expr {$yn + 1.5}]] \
    x1   [list [expr {$yp - 1}] [expr {$yp + 6.5}] $yn] \
    tail [list [expr {$yn - 1}] [expr {$ys + 0.4}]] \
    ib   [list [expr {$yn + 6.2}] [expr {$ys + 3.2}] [expr {$ys - 0.4}]] \
    vss  [list [expr {$yn - 2}] [expr {$ys - 2.9}]] \
    out  [list [expr {$yp - 3}] [expr {$ys + 1.2}]] \
    y    [list [expr {$yn - 4}] [expr {$ys - 1.2}]]] {
    set low [tcl::mathfunc::min {*}$ys_list]
    set high [tcl::mathfunc::max {*}$ys_list]
    lane [at $net] $low $high
    foreach y $ys_list { via2 [at $net] $y }
}

# COMPENSATION CAPACITOR: top plate (m4) to out, bottom plate (m3) to y
box 74.5um -4.0um 74.5um -4.0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 22 l 22}]
via3 [at out] 8.0
rect m4 [at out] 7.77 79.0 8.23
rect m3 [at y] -0.19 75.0 0.19

# PORTS
pin inp m2 12.0 [expr {$yn - 2.775}]
pin inm m2 12.0 [expr {$yn + 2.775}]
pin out m3 [at out] 4.0
pin ib m3 [at ib] 4.0
pin vdd m3 [at vdd] 25.0
pin vss m3 [at vss] 0.0

select top cell
file mkdir build/layout
gds write build/layout/opamp.gds
quit -noprompt
