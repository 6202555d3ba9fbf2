sensitivity_probe_setting: the sensitivity bench under a chosen transient setting
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear, 15 ps and reltol 1e-4 by default, the setting of the long RF benches. The maximum step
* of the RF run and reltol (rtol) are parameters.
.option method=gear reltol=1e-4
.option sparse
.param tmax=15p rtol=1e-4
.csparam tmax={tmax}
.csparam rtol={rtol}

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 20n 0 40n 1)
xgen emf env 0 rf_generator fin={fin} pin=-42
vac emf emf_ac dc 0 ac 1
rsource emf_ac rfin 50
crouting rfin 0 50f

* DEVICE UNDER TEST, ADC AND NEXT-STAGE LOADS
xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

* CALIBRATION PROBE OUT OF A
* Off in the RF run. It draws 20 nA, about the rectified current at -42 dBm, in the same direction.
iprobe xdut.xbody.a 0 pwl(0 0 1 0)

.control
option reltol=$&rtol
save v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
set wr_singlescale
set wr_vecnames

* RF RUN
* It stops at the end of the read window (0.2 to 0.25 us). The chain from A on is linear, so
* the probe run below carries the response to its settled output.
tran $&tmax 0.25u 0 $&tmax
wrdata rf.txt v(xdut.xbody.a) v(xdut.xbody.b)
destroy all

* PROBE RUN WITHOUT RF
alter @venv[pwl] = [ 0 0 1 0 ]
alter @iprobe[pwl] = [ 0 0 20n 0 40n 20n ]
tran 10n 8u 0 10n
wrdata probe.txt v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
delete all
destroy all

* OUTPUT NOISE
alter @iprobe[pwl] = [ 0 0 1 0 ]
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
rusage time
.endc
.end
