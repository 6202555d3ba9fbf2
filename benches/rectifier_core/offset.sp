offset: idle output against the baseline, one mismatch sample, for the rectifier core's own configuration
* signoff supplies only the rectifier core, so the other blocks come from their schematics.
.include $ROOT/build/xschem/lattice_balun.spice
.include $ROOT/build/xschem/tail_inject.spice
.include $ROOT/build/xschem/rectifier_core.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/opamp.spice
.include $ROOT/build/xschem/difference_network.spice
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
save v(out) v(vref)
set wr_singlescale
set wr_vecnames
tran 10n 10u
wrdata tran.txt v(out) v(vref)
.endc
.end
