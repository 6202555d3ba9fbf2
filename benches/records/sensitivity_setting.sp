sensitivity_setting: the sensitivity bench under a chosen transient setting
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* CI's own setting by default (Gear, 15 ps, reltol 1e-4). The maximum step, reltol (rtol) and
* the stop time are parameters.
.option method=gear reltol=1e-4
.option sparse
.param tmax=15p tstop=5u rtol=1e-4
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam rtol={rtol}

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
option reltol=$&rtol
save v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata tran.txt v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
rusage time
delete all
option reltol=1e-4
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
