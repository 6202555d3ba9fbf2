# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/difference_network.tcl
# One row of res_high_po units from the kit's generator, joined in m2 over their heads, with
# C2 and C2' under the row and the terminals on m3 lanes between them.
cellname rename (UNNAMED) difference_network

# SIZES
set unit_l 501.6
set c_width 6.5
set c_length 9.0
set pitch 0.9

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
proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}
proc hbar {y x1 x2} { rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
proc vlane {x y1 y2} { rect m3 [expr {$x - 0.19}] [expr {$y1 - 0.19}] [expr {$x + 0.19}] [expr {$y2 + 0.19}] }

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# RESISTOR ROW
# 30 strips: dummy, 28 units, dummy, mirrored about the middle, so that every resistor has its
# centroid there. R2 (A) and R2' (B) alternate in pairs, R1 (M) and R1' (P) sit in the middle.
set order {D B A A B B A A B B A A B M P P M B A A B B A A B B A A B D}
proc x_of {k} { global pitch; return [expr {0.45 + $pitch * $k}] }
set low 2.08
set high [expr {$low + $unit_l}]
set k 0
foreach unit $order {
    set x [x_of $k]
    box [format %.3fum [expr {$x - 0.175}]] 0um [format %.3fum [expr {$x - 0.175}]] 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R$unit$k {*}[dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $unit_l guard 0]]
    incr k
}
set last [expr {$k - 1}]

# Tracks in m2 over the heads, 0.45 um apart, counted outward from the resistor body
proc track {head t} {
    global low high
    if {$head eq "top"} { return [expr {$high + 0.23 + 0.45 * $t}] }
    return [expr {$low - 0.23 - 0.45 * $t}]
}
# A strip's m1 head runs 2.1 um beyond the body, which holds tracks 0 to 4. Further tracks
# are reached by an m1 riser.
proc head_via {k head t} {
    global low high
    set x [x_of $k]
    set y [track $head $t]
    if {$head eq "bottom" && $t > 4} {
        rect m1 [expr {$x - 0.125}] [expr {$y - 0.16}] [expr {$x + 0.125}] [expr {$low - 0.2}]
    }
    via1 $x $y
    return $x
}
proc jumper {k1 k2 head t} {
    set y [track $head $t]
    hbar $y [head_via $k1 $head $t] [head_via $k2 $head $t]
}

# STRINGS
# Each string starts at the bottom head and runs out from the middle, so the inm and inp
# bars are two pitches long. The one jump across the row is at the bottom, on a track of its own.
# Columns: strips in string order, top track, bottom track, crossing track.
set strings [dict create \
    R1 {{16 13} 1 - -} \
    R2 {{11 10 7 6 3 2 27 26 23 22 19 18} 0 1 2} \
    R1' {{14 15} 0 - -} \
    R2' {{17 20 21 24 25 28 1 4 5 8 9 12} 1 0 3}]
dict for {name plan} $strings {
    lassign $plan strips top_t bottom_t cross_t
    for {set s 0} {$s < [llength $strips] - 1} {incr s} {
        set k1 [lindex $strips $s]
        set k2 [lindex $strips [expr {$s + 1}]]
        if {$s % 2 == 0} {
            jumper $k1 $k2 top $top_t
        } elseif {($k1 - $last / 2.0) * ($k2 - $last / 2.0) < 0} {
            jumper $k1 $k2 bottom $cross_t
        } else {
            jumper $k1 $k2 bottom $bottom_t
        }
    }
}

# Summing nodes on the track next to the body
jumper 11 13 bottom 0
jumper 15 17 bottom 0

# MIMs
# C2 under the left half, C2' (C3) under the right; the generator puts the cell's lower left at the
# box. Top plates (m4) to inm and inp, bottom plates (m3) to out and vbase.
set y_cap [expr {-4.0 - $c_length - 0.4}]
foreach {name x} {C2 5.2 C3 14.8} {
    box [format %.3fum $x] [format %.3fum $y_cap] [format %.3fum $x] [format %.3fum $y_cap]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $c_width l $c_length]]
}
set plate_top [expr {$y_cap + $c_length + 0.4}]

# TERMINALS
# inm and inp drop on m3 from their tracks and step onto the top plates in m4. Their lanes end
# 1.4 um above the bottom plates, which is the MIM's spacing to unrelated m3. out and vbase
# leave their last strips on tracks 5 and 6 and drop onto the bottom plates. a and b leave on
# tracks 7 and 8 to the row's edges.
set y_top_plate [expr {$plate_top - 2.0}]
foreach {net x} {inm 10.8 inp 15.6} {
    set y_via [expr {$plate_top + 1.6}]
    via2 $x [track bottom 0]
    vlane $x $y_via [track bottom 0]
    via3 $x $y_via
    rect m4 [expr {$x - 0.3}] $y_top_plate [expr {$x + 0.3}] [expr {$y_via + 0.23}]
    pin $net m3 $x [expr {$y_via + 0.6}]
}
foreach {net k t x} {out 18 5 13.0 vbase 12 6 22.0} {
    set y [track bottom $t]
    hbar $y [head_via $k bottom $t] $x
    via2 $x $y
    vlane $x [expr {$plate_top - 0.3}] $y
    pin $net m3 $x [expr {$y - 0.6}]
}
set x_left -2.6
set x_right [expr {[x_of $last] + 3.0}]
foreach {net k t x} [list a 16 7 $x_right b 14 8 $x_left] {
    set y [track bottom $t]
    hbar $y [head_via $k bottom $t] $x
    pin $net m2 [expr {$x + ($x > 0 ? -0.2 : 0.2)}] $y
}

# SUBSTRATE TAPS AND DUMMIES
# A p-tap column on each side of the row, with both heads of each dummy strip tied to it, and
# an m1 bar over the top heads joining the columns
set y_join [expr {$high + $low + 0.6}]
rect m1 [expr {[x_of 0] - 2.145}] [expr {$y_join - 0.15}] [expr {[x_of $last] + 2.145}] [expr {$y_join + 0.15}]
foreach {k x} [list 0 [expr {[x_of 0] - 2.0}] $last [expr {[x_of $last] + 2.0}]] {
    rect m1 [expr {$x - 0.145}] [expr {$high + $low - 0.24}] [expr {$x + 0.145}] $y_join
    set y1 0.0
    set y2 [expr {$high + $low}]
    rect psubdiff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect psubdiffcont [expr {$x - 0.17}] [expr {$y1 + 0.13}] [expr {$x + 0.17}] [expr {$y2 - 0.13}]
    rect li [expr {$x - 0.17}] [expr {$y1 + 0.05}] [expr {$x + 0.17}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.145}] [expr {$y1 + 0.24}] [expr {$x + 0.145}] [expr {$y2 - 0.24}]
    foreach y [list [expr {$low - 1.0}] [expr {$high + 1.0}]] {
        rect m1 $x [expr {$y - 0.15}] [x_of $k] [expr {$y + 0.15}]
    }
}
pin vss m1 [expr {[x_of 0] - 2.0}] 10.0

select top cell
file mkdir build/layout
gds write build/layout/difference_network.gds
quit -noprompt
