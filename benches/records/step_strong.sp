strong_step: burst at 3.3 GHz strong enough to rail the output, into 2 pF
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear with a tight reltol: trapezoidal integration drifts the megohm bias and load nodes at 3.3 GHz.
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 100n 0 120n 1)
xgen emf env 0 rf_generator fin={fin} pin={pin}
vac emf emf_ac dc 0 ac 1
rsource emf_ac rfin 50
crouting rfin 0 50f

* DEVICE UNDER TEST, ADC AND NEXT-STAGE LOADS
xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
save v(out)
set wr_singlescale
set wr_vecnames
* The run ends once the output has settled to 1% of the step at ss_cold, about 2.5 us after the edge.
tran 15p 2.9u 0 15p
rusage all
wrdata tran.txt v(out)
.endc
.end
