ook_old: -42 dBm on-off keyed pattern 0-1-0-1 with 4 us bits, the 16 us pattern that the ook bench replaced
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear with a tight reltol: trapezoidal integration drifts the megohm bias and load nodes at 3.3 GHz.
.option method=gear reltol=1e-4
.option sparse

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 4u 0 4.02u 1 8u 1 8.02u 0 12u 0 12.02u 1)
xgen emf env 0 rf_generator fin={fin} pin=-42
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
tran 15p 16u 0 15p
rusage all
wrdata tran.txt v(out)
delete all
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
rusage time
.endc
.end
