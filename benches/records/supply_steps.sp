supply_steps: out - vref after supply and IREF steps, no RF
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

* SUPPLY WITH A 20 MV STEP UP AT 10 US AND DOWN AT 20 US, 100 NS EDGES
vsupply vdd_source 0 pwl(0 {vdd} 10u {vdd} 10.1u {vdd+0.02} 20u {vdd+0.02} 20.1u {vdd})
rsupply vdd_source vdd 1

* REFERENCE WITH A 5% STEP UP AT 30 US AND DOWN AT 40 US
* The step is a second current source of the bench, beside the SoC's own reference.
xiref iref vdd iref_source scale={iref_scale}
istep vdd iref pwl(0 0 30u 0 30.1u {0.05u*iref_scale} 40u {0.05u*iref_scale} 40.1u 0)

* IDLE 50 OHM SOURCE
rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
save v(out) v(vref) v(vdd) v(iref)
set wr_singlescale
set wr_vecnames
tran 5n 50u 0 5n
wrdata tran.txt v(out) v(vref) v(vdd)
.endc
.end
