sensitivity: -42 dBm rectified signal of the whole detector against a probe current out of A, and its output noise
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear with reltol 1e-5, because at 1e-4 the short RF run reads A - B up to 10% high at ss_cold.
.option method=gear reltol=1e-5
.option sparse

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
save v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
set wr_singlescale
set wr_vecnames

* RF RUN
* It stops at the end of the read window (0.2 to 0.25 us). The chain from A on is linear, so
* the probe run below carries the response to its settled output.
tran 15p 0.25u 0 15p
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
