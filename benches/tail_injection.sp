tail_injection: the detector with and without its injection capacitors at -42 dBm, each against a probe current out of A
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Gear with reltol 1e-5, because at 1e-4 the short RF run reads A - B up to 10% high at ss_cold.
.option method=gear reltol=1e-5
.option sparse

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref_with iref_with vdd iref_source scale={iref_scale}
xiref_without iref_without vdd iref_source scale={iref_scale}

* TWO 50 OHM SOURCES
venv env 0 pwl(0 0 20n 0 40n 1)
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

* CALIBRATION PROBES OUT OF A
* Off in the RF run. Each draws 20 nA, about the rectified current at -42 dBm, in the same direction.
iprobe_with xwith.xbody.a 0 pwl(0 0 1 0)
iprobe_without xwithout.a 0 pwl(0 0 1 0)

.control
save v(out_with) v(vref_with) v(xwith.xbody.a) v(xwith.xbody.b) v(xwith.inp) v(xwith.inn)
save v(out_without) v(vref_without) v(xwithout.a) v(xwithout.b) v(inp_without) v(inn_without)
set wr_singlescale
set wr_vecnames

* RF RUN
* It stops at the end of the read window (0.2 to 0.25 us). The chain from A on is linear, so
* the probe run below carries the response to its settled output.
tran 15p 0.25u 0 15p
wrdata rf_with.txt v(xwith.xbody.a) v(xwith.xbody.b) v(xwith.inp) v(xwith.inn)
wrdata rf_without.txt v(xwithout.a) v(xwithout.b) v(inp_without) v(inn_without)
destroy all

* PROBE RUN WITHOUT RF
alter @venv[pwl] = [ 0 0 1 0 ]
alter @iprobe_with[pwl] = [ 0 0 20n 0 40n 20n ]
alter @iprobe_without[pwl] = [ 0 0 20n 0 40n 20n ]
tran 10n 8u 0 10n
wrdata probe_with.txt v(out_with) v(vref_with) v(xwith.xbody.a) v(xwith.xbody.b)
wrdata probe_without.txt v(out_without) v(vref_without) v(xwithout.a) v(xwithout.b)
delete all
destroy all

* OUTPUT NOISE
alter @iprobe_with[pwl] = [ 0 0 1 0 ]
alter @iprobe_without[pwl] = [ 0 0 1 0 ]
noise v(out_with) vac_with dec 20 100 10meg
setplot previous
wrdata noise_with.txt onoise_spectrum
noise v(out_without) vac_without dec 20 100 10meg
setplot previous
wrdata noise_without.txt onoise_spectrum
rusage time
.endc
.end
