loop: loop gain of the whole detector, broken at the op-amp output
.include $ROOT/benches/stimulus.spice
.include $ROOT/measure/tian_probe.spice

* The detector's own wiring with the probe between the op-amp output (drive) and all it drives (out).
.subckt detector_broken_loop rfin out drive iref vdd vss
xbalun rfin inp inn vg vss lattice_balun
xinject inp inn tga tgb tail_inject
xcore inp inn tga tgb a b vg ibt ibg ibl vdd vss rectifier_core
xbias iref ibt ibg ibl ibo vbase vdd vss bias
xnetwork a b out vbase inm inp_amp vss difference_network
xamp inp_amp inm drive ibo vdd vss opamp
cw_a a vss 10f
cw_b b vss 10f
cw_out out vss 20f
.ends detector_broken_loop

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out drive iref vdd 0 detector_broken_loop
xloop out drive tian_probe
cadc out 0 2p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 1g
let v1 = v(out)
let i1 = i(v.xloop.vinj)
alter @v.xloop.vinj[acmag] = 0
alter @i.xloop.iinj[acmag] = 1
ac dec 20 100 1g
let v2 = v(out)
let i2 = i(v.xloop.vinj)
let v1 = ac1.v1
let i1 = ac1.i1
wrdata loop.txt v1 i1 v2 i2
.endc
.end
