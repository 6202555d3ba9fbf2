sensitivity_cpar: the sensitivity bench with the inductors' self-capacitance as parameters
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* These follow the top level's own zero values, so that a run with no parameter is the sensitivity bench.
.param cpar1=0 cpar2=0
.param inductor_cpar1={cpar1} inductor_cpar2={cpar2}
* Gear with a tight reltol: trapezoidal integration drifts the megohm bias and load nodes at 3.3 GHz.
.option method=gear reltol=1e-4
.option sparse

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 100n 0 120n 1)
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
tran 15p 5u 0 15p
wrdata tran.txt v(out)
delete all
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
