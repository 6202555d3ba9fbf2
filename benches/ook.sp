ook: -42 dBm on-off keyed bits 1-0-1 of 2.6 us after a 0.4 us idle lead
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
* The operating point starts the output settled, so the lead only holds the baseline window.
* Each bit covers the settling after an edge, to 2% of the settled step by 2.2 us at ss_cold.
venv env 0 pwl(0 0 0.4u 0 0.42u 1 3.0u 1 3.02u 0 5.6u 0 5.62u 1)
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
tran 15p 8.2u 0 15p
rusage all
wrdata tran.txt v(out)
delete all
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
rusage time
.endc
.end
