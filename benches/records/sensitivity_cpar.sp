sensitivity_cpar: the sensitivity bench with the inductors' self-resonance as a parameter
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Each inductor gets the self-capacitance that puts its own resonance at srf; 1e30 is none.
.param srf=1e30
.csparam srf={srf}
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
let l1 = @l.xdut.xbody.xbalun.l1[inductance]
let l2 = @l.xdut.xbody.xbalun.l2[inductance]
let c1 = 1/((2*pi*srf)^2*l1)
let c2 = 1/((2*pi*srf)^2*l2)
alterparam inductor_cpar1 = $&c1
alterparam inductor_cpar2 = $&c2
reset
let cpar1_ff = c1*1e15
echo "cpar1_ff = $&cpar1_ff"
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
