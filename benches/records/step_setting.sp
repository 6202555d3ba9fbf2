step_setting: output step of an RF burst under a chosen transient setting
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* CI's own setting by default (Gear, reltol 1e-4); the maximum step, the Newton and truncation
* tolerance reltol (rtol), the method (trap = 1 for trapezoidal) and the stop time are parameters.
.option method=gear reltol=1e-4
.param pin=-35 tmax=15p tstop=5u rtol=1e-4 trap=0
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam rtol={rtol}
.csparam trap={trap}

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
option reltol=$&rtol
if trap > 0
  option method=trapezoidal
end
save v(out)
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata tran.txt v(out)
.endc
.end
