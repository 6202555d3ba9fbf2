loop: loop gain of the whole detector, broken at the op-amp output, for the op-amp's own configuration
* signoff supplies the op-amp and the difference network, so the other blocks come from their schematics.
.include $ROOT/build/xschem/lattice_balun.spice
.include $ROOT/build/xschem/tail_inject.spice
.include $ROOT/build/xschem/rectifier_core.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/measure/tian_probe.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

rsource rfin 0 50
crouting rfin 0 50f

* the probe sits between the op-amp output (drive) and all that it drives (out)
xdut rfin out drive vref inp inn tga tgb iref vdd 0 detector_body
xinject inp inn tga tgb tail_inject
xloop out drive tian_probe
cadc out 0 2p
cnext vref 0 20f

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
