# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
# Rows of single-finger devices from the kit's generators, wired in m1 (strips, gate bars),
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

# One device centred at (x, y). The generator places the cell by its lower left corner.
proc device {name kind w l x y {extra {}}} {
    if {$kind eq "pfet_01v8"} {
        set dx [expr {$l / 2.0 + 0.47}]
        set dy [expr {$w / 2.0 + 0.5}]
    } else {
        set dx [expr {$l / 2.0 + 0.29}]
        set dy [expr {$w / 2.0 + 0.44}]
    }
    # without the bottom gate contact the cell ends 0.31 um higher below
    if {[dict exists $extra botc] && [dict get $extra botc] == 0} {
        set dy [expr {$dy - 0.31}]
    }
    box [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]] \
        [format %.3fum [expr {$x - $dx}]] [format %.3fum [expr {$y - $dy}]]
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf 1 guard 0] $extra]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# LANES (m3), one a net, right of the rows
set lx [dict create vdd 44.0 d1 44.8 x1 45.6 tail 46.4 ib 47.2 vss 48.0 out 48.8 y 49.6]
proc at {net} { global lx; return [dict get $lx $net] }

# PMOS ROW: dummy, M6 x10, mirror x12 (M4 M3 M4 interleaved), M6 x10, dummy
# Strips: source left, drain right. Bars: vdd +3, d1 +1, x1 -1, out -3 about the row.
set yp 20.0
set order [list D]
for {set i 0} {$i < 10} {incr i} { lappend order M6 }
foreach unit {M4 M3 M4 M4 M3 M4 M4 M3 M4 M4 M3 M4} { lappend order $unit }
for {set i 0} {$i < 10} {incr i} { lappend order M6 }
lappend order D
set i 0
foreach unit $order {
    set x [expr {$i * 1.2}]
    device P$i pfet_01v8 10 0.2 $x $yp
    # the generator's 0.28 x 0.23 gate pads are under the m1 minimum area
    rect m1 [expr {$x - 0.14}] [expr {$yp + 5.21}] [expr {$x + 0.14}] [expr {$yp + 5.51}]
    rect m1 [expr {$x - 0.14}] [expr {$yp - 5.51}] [expr {$x + 0.14}] [expr {$yp - 5.21}]
    via1v [expr {$x - 0.245}] [expr {$yp + 3}]
    switch $unit {
        D {
            via1v [expr {$x + 0.245}] [expr {$yp + 3}]
            rect m1 [expr {$x - 0.36}] [expr {$yp + 4.8}] [expr {$x + 0.36}] [expr {$yp + 5.44}]
        }
        M3 { via1v [expr {$x + 0.245}] [expr {$yp + 1}] }
        M4 { via1v [expr {$x + 0.245}] [expr {$yp - 1}] }
        M6 { via1v [expr {$x + 0.245}] [expr {$yp - 3}] }
    }
    incr i
}
set last [expr {($i - 1) * 1.2}]

# gates: M6 on top bars (x1), mirror on the bottom bar (d1)
rect m1 [expr {1.2 - 0.14}] [expr {$yp + 5.21}] [expr {12.0 + 0.14}] [expr {$yp + 5.44}]
rect m1 [expr {27.6 - 0.14}] [expr {$yp + 5.21}] [expr {38.4 + 0.14}] [expr {$yp + 5.44}]
rect m1 [expr {13.2 - 0.14}] [expr {$yp - 5.44}] [expr {26.4 + 0.14}] [expr {$yp - 5.21}]
via1h 6.0 [expr {$yp + 5.325}]
via1h 33.6 [expr {$yp + 5.325}]
rect m2 5.87 [expr {$yp + 5.325}] 6.13 [expr {$yp + 6.5}]
rect m2 33.47 [expr {$yp + 5.325}] 33.73 [expr {$yp + 6.5}]
hbar [expr {$yp + 6.5}] 5.87 [at x1]
via1h 19.8 [expr {$yp - 5.325}]
rect m2 19.67 [expr {$yp - 6.5}] 19.93 [expr {$yp - 5.325}]
hbar [expr {$yp - 6.5}] 19.67 [at d1]

# bars to the lanes
hbar [expr {$yp + 3}] -0.4 [at vdd]
hbar [expr {$yp + 1}] 13.2 [at d1]
hbar [expr {$yp - 1}] 13.2 [at x1]
hbar [expr {$yp - 3}] 1.2 [at out]

# n-tap above the row, in one well with the devices
rect nwell -0.9 [expr {$yp - 5.7}] [expr {$last + 0.9}] [expr {$yp + 8.3}]
rect nsubdiff -0.3 [expr {$yp + 7.2}] [expr {$last + 0.3}] [expr {$yp + 7.8}]
rect nsubdiffcont -0.17 [expr {$yp + 7.33}] [expr {$last + 0.17}] [expr {$yp + 7.67}]
rect li -0.17 [expr {$yp + 7.25}] [expr {$last + 0.17}] [expr {$yp + 7.75}]
rect mcon -0.1 [expr {$yp + 7.415}] [expr {$last + 0.1}] [expr {$yp + 7.585}]
rect m1 -0.17 [expr {$yp + 7.355}] [expr {$last + 0.17}] [expr {$yp + 7.645}]
via1h [expr {$last - 0.6}] [expr {$yp + 7.5}]
hbar [expr {$yp + 7.5}] [expr {$last - 0.76}] [at vdd]

# INPUT PAIR: dummy M1 M2 M2 M1 dummy (ABBA), 5/2 fingers
# Strips: source left (tail), drain right. Bars: d1 +1.5, x1 0, tail -1, vss -2.
set yn 6.0
set i 0
foreach unit {D M1 M2 M2 M1 D} {
    set x [expr {4.0 + $i * 3.2}]
    device N$i nfet_01v8 5 2 $x $yn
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
    device C$i nfet_01v8_lvt 10 0.5 $x $yn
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

# SINK ROW: 2/2 units, dummy M7 M7 M5 M8 MY M8 M5 M7 M7 M7 dummy, gates on one top bar (ib)
# No bottom gate contact, so each source strip runs down to the m1 vss rail.
# Bars: out +0.75, tail +0.25, ib -0.25, y -0.75.
set ys -2.0
set i 0
foreach unit {D M7 M7 M5 M8 MY M8 M5 M7 M7 M7 D} {
    set x [expr {4.0 + $i * 3.2}]
    device S$i nfet_01v8 2 2 $x $ys {botc 0}
    rect m1 [expr {$x - 1.26}] [expr {$ys - 1.8}] [expr {$x - 1.03}] [expr {$ys - 0.9}]
    switch $unit {
        D { rect m1 [expr {$x - 1.26}] [expr {$ys + 0.8}] [expr {$x + 1.26}] [expr {$ys + 1.39}] }
        M7 { via1v [expr {$x + 1.145}] [expr {$ys + 0.75}] }
        M5 { via1v [expr {$x + 1.145}] [expr {$ys + 0.25}] }
        M8 { via1v [expr {$x + 1.145}] [expr {$ys - 0.25}] }
        MY { via1v [expr {$x + 1.145}] [expr {$ys - 0.75}] }
    }
    incr i
}
rect m1 [expr {7.2 - 0.98}] [expr {$ys + 1.16}] [expr {36.0 + 0.98}] [expr {$ys + 1.39}]
via1h 20.0 [expr {$ys + 1.275}]
rect m2 19.87 [expr {$ys + 1.275}] 20.13 [expr {$ys + 2.0}]
hbar [expr {$ys + 2.0}] 19.87 [at ib]
hbar [expr {$ys + 0.75}] 8.0 [at out]
hbar [expr {$ys + 0.25}] 14.0 [at tail]
hbar [expr {$ys - 0.25}] 17.0 [at ib]
hbar [expr {$ys - 0.75}] 20.0 [at y]

# vss rail under the sinks, with a p-tap at its left end
rect m1 1.355 [expr {$ys - 2.3}] 41.7 [expr {$ys - 1.5}]
rect psubdiff 2.2 [expr {$ys - 2.45}] 41.4 [expr {$ys - 1.85}]
rect psubdiffcont 2.33 [expr {$ys - 2.32}] 41.27 [expr {$ys - 1.98}]
rect li 2.33 [expr {$ys - 2.4}] 41.27 [expr {$ys - 1.9}]
rect mcon 2.4 [expr {$ys - 2.235}] 41.2 [expr {$ys - 2.065}]
rect psubdiff 1.2 [expr {$ys - 1.0}] 1.8 [expr {$ys + 1.0}]
rect psubdiffcont 1.33 [expr {$ys - 0.87}] 1.67 [expr {$ys + 0.87}]
rect li 1.33 [expr {$ys - 0.95}] 1.67 [expr {$ys + 0.95}]
rect mcon 1.415 [expr {$ys - 0.7}] 1.585 [expr {$ys + 0.7}]
rect m1 1.355 [expr {$ys - 1.8}] 1.645 [expr {$ys + 0.76}]
via1h 41.5 [expr {$ys - 1.65}]
hbar [expr {$ys - 1.65}] 41.34 [at vss]

# LANES AND THEIR VIAS
foreach {net ys_list} [list \
    vdd  [list [expr {$yp + 3}] [expr {$yp + 7.5}]] \
    d1   [list [expr {$yp + 1}] [expr {$yp - 6.5}] [expr {$yn + 1.5}]] \
    x1   [list [expr {$yp - 1}] [expr {$yp + 6.5}] $yn] \
    tail [list [expr {$yn - 1}] [expr {$ys + 0.25}]] \
    ib   [list [expr {$yn + 6.2}] [expr {$ys + 2.0}] [expr {$ys - 0.25}]] \
    vss  [list [expr {$yn - 2}] [expr {$ys - 1.65}]] \
    out  [list [expr {$yp - 3}] [expr {$ys + 0.75}]] \
    y    [list [expr {$yn - 4}] [expr {$ys - 0.75}]]] {
    set low [tcl::mathfunc::min {*}$ys_list]
    set high [tcl::mathfunc::max {*}$ys_list]
    lane [at $net] $low $high
    foreach y $ys_list { via2 [at $net] $y }
}

# COMPENSATION CAPACITOR: top plate (m4) to out, bottom plate (m3) to y
box 52.5um -4.0um 52.5um -4.0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 20 l 20}]
via3 [at out] 8.0
rect m4 [at out] 7.77 57.0 8.23
rect m3 [at y] -0.19 53.0 0.19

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
