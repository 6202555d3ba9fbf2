burst: -30 dBm burst, rise and fall of the output
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear with a tight reltol: trapezoidal integration drifts the megohm bias and load nodes at 3.3 GHz.
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 100n 0 120n 1 2.9u 1 2.92u 0)
xgen emf env 0 rf_generator fin={fin} pin=-30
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
* The burst lasts until the output has settled to 1% (about 2.5 us at ss_cold). The run ends
* 2.4 us after it, past the fall's 10% crossing at every corner and crossing; the slowest fall,
* ff with high R and C, slews from 1.19 V and crosses about 2.1 us after the burst.
tran 15p 5.3u 0 15p
rusage all
wrdata tran.txt v(out)
.endc
.end
