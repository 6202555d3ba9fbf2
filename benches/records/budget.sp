budget: sensitivity bench with the balun's power balance and the output noise of each device
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* The same settings as the sensitivity bench, so that both read the same figure.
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
iprobe xdut.xbody.a 0 pwl(0 0 1 0)

* AC RUN AT THE CARRIER
* Started by run below. Three points, because ngspice 45 makes one point of ac lin 2; the first is the carrier.
.ac lin 3 {fin} {1.01*fin}

.control
save v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b) v(xdut.inp) v(xdut.inn)
set wr_singlescale
set wr_vecnames

* RF RUN
tran 15p 0.25u 0 15p
wrdata rf.txt v(xdut.xbody.a) v(xdut.xbody.b) v(xdut.inp) v(xdut.inn)
destroy all

* PROBE RUN WITHOUT RF
alter @venv[pwl] = [ 0 0 1 0 ]
alter @iprobe[pwl] = [ 0 0 20n 0 40n 20n ]
tran 10n 8u 0 10n
wrdata probe.txt v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)
delete all
destroy all

* POWER BALANCE OF THE BALUN AT THE CARRIER
* A 1 V EMF (the AC source sits in series with the generator, so its phase is reversed); the
* power into rfin and the loss in each inductor's series resistor and in the gate feed resistors.
alter @iprobe[pwl] = [ 0 0 1 0 ]
run
let into_rfin = v(rfin)
let into_current = i(vac)
let l1_drop = v(xdut.xbody.xbalun.l1m) - v(xdut.xbody.xbalun.l1b)
let l1_current = l.xdut.xbody.xbalun.l1#branch
let l2_drop = v(xdut.xbody.xbalun.l2m) - v(xdut.xbody.xbalun.l2b)
let l2_current = l.xdut.xbody.xbalun.l2#branch
let feed_p = v(xdut.inp) - v(xdut.xbody.vg)
let feed_p_current = feed_p / (@r.xdut.xbody.xbalun.xrfp.rhead[resistance] + @r.xdut.xbody.xbalun.xrfp.rbody[resistance])
let feed_n = v(xdut.inn) - v(xdut.xbody.vg)
let feed_n_current = feed_n / (@r.xdut.xbody.xbalun.xrfn.rhead[resistance] + @r.xdut.xbody.xbalun.xrfn.rbody[resistance])
let gate_p = v(xdut.inp)
let gate_n = v(xdut.inn)
wrdata match.txt into_rfin into_current l1_drop l1_current l2_drop l2_current feed_p feed_p_current feed_n feed_n_current gate_p gate_n
destroy all

* OUTPUT NOISE, AS THE SENSITIVITY BENCH
noise v(out) vac dec 20 100 10meg
setplot previous
wrdata noise.txt onoise_spectrum
destroy all

* OUTPUT NOISE OF EACH DEVICE OVER 1 KHZ TO 1 MHZ
noise v(out) vac dec 20 1k 1meg 1
print all > devices.txt
rusage time
.endc
.end
