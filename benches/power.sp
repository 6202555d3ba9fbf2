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

xdut rfin out iref vdd 0 envelope_detector
cadc out 0 2p

.save v(out) v(vdd_source) i(vsupply)
.control
tran 10n 40u
meas tran supply_current avg i(vsupply) from=30u to=40u
meas tran supply_voltage avg v(vdd_source) from=30u to=40u
meas tran out_idle avg v(out) from=30u to=40u
let power_uw = -supply_current*supply_voltage*1e6
echo "power_uw = $&power_uw"
echo "out_idle_v = $&out_idle"
.endc
.end
