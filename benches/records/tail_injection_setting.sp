tail_injection_setting: the tail injection bench under a chosen transient setting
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

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref_with iref_with vdd iref_source scale={iref_scale}
xiref_without iref_without vdd iref_source scale={iref_scale}

* TWO 50 OHM SOURCES
venv env 0 pwl(0 0 100n 0 120n 1)
xgen_with emf_with env 0 rf_generator fin={fin} pin=-42
vac_with emf_with emf_ac_with dc 0 ac 1
rsource_with emf_ac_with rfin_with 50
crouting_with rfin_with 0 50f
xgen_without emf_without env 0 rf_generator fin={fin} pin=-42
vac_without emf_without emf_ac_without dc 0 ac 1
rsource_without emf_ac_without rfin_without 50
crouting_without rfin_without 0 50f

* DETECTORS
xwith rfin_with out_with vref_with iref_with vdd 0 envelope_detector
cadc_with out_with 0 2p
cnext_with vref_with 0 20f
* tail_inject left out, so the tail gates see only their bias feed
xwithout rfin_without out_without out_without vref_without inp_without inn_without tga_without tgb_without iref_without vdd 0 detector_body
cadc_without out_without 0 2p
cnext_without vref_without 0 20f

.control
option reltol=$&rtol
save v(out_with) v(out_without) v(xwith.inp) v(xwith.inn) v(inp_without) v(inn_without)
save v(vref_with) v(vref_without) v(xwith.xbody.a) v(xwith.xbody.b) v(xwithout.a) v(xwithout.b)
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata tran_with.txt v(out_with) v(xwith.inp) v(xwith.inn) v(vref_with) v(xwith.xbody.a) v(xwith.xbody.b)
wrdata tran_without.txt v(out_without) v(inp_without) v(inn_without) v(vref_without) v(xwithout.a) v(xwithout.b)
rusage time
delete all
option reltol=1e-4
noise v(out_with) vac_with dec 20 100 10meg
setplot previous
wrdata noise_with.txt onoise_spectrum
noise v(out_without) vac_without dec 20 100 10meg
setplot previous
wrdata noise_without.txt onoise_spectrum
.endc
.end
