power_up: settling of the bias, node A and out - vref after the supply ramps from 0
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

* SUPPLY RAMP FROM 0 IN 1 US AND REFERENCE
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* IDLE 50 OHM SOURCE
rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
save v(out) v(vref) v(xdut.xbody.vg) v(xdut.xbody.a)
set wr_singlescale
set wr_vecnames
tran 10n 80u 0 10n
wrdata tran.txt v(out) v(vref) v(xdut.xbody.vg) v(xdut.xbody.a)
.endc
.end
