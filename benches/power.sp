power: supply power after power-up, no RF
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

* SUPPLY RAMP AND REFERENCE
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
save v(out) v(vdd_source) i(vsupply) v(xdut.xbody.a) v(xdut.xbody.b) v(xdut.xbody.inm)
tran 10n 40u
meas tran supply_current avg i(vsupply) from=30u to=40u
meas tran supply_voltage avg v(vdd_source) from=30u to=40u
meas tran out_idle avg v(out) from=30u to=40u
meas tran a_idle avg v(xdut.xbody.a) from=30u to=40u
meas tran b_idle avg v(xdut.xbody.b) from=30u to=40u
meas tran amplifier_input_idle avg v(xdut.xbody.inm) from=30u to=40u
let power_uw = -supply_current*supply_voltage*1e6
echo "power_uw = $&power_uw"
echo "out_idle_v = $&out_idle"
echo "a_idle_v = $&a_idle"
echo "b_idle_v = $&b_idle"
echo "amplifier_input_idle_v = $&amplifier_input_idle"
.endc
.end
