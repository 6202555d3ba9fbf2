recovery: output undershoot and settling after a strong 4 us burst
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
.option method=gear reltol=1e-4

* Results are written on a 1 ns grid; the step limit stays at 15 ps.
.option interp

* The -20 dBm recovery is the slower one, so its run is a microsecond longer.
.param burst_end=4.1u
.csparam stop_time={burst_end + (pin > -25 ? 5.5u : 4.5u)}

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

* 50 OHM SOURCE WITH ROUTING
venv env 0 pwl(0 0 100n 0 120n 1 {burst_end} 1 {burst_end + 20n} 0)
xgen emf env 0 rf_generator fin={fin} pin={pin}
vac emf emf_ac dc 0 ac 1
rsource emf_ac rfin 50
crouting rfin 0 50f

* DEVICE UNDER TEST, ADC AND NEXT-STAGE LOADS
xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

* CARRIER FILTERS ON THE INNER NODES
* Bench probes with no load on the circuit: a 2 ns RC removes the carrier before the 1 ns grid samples it.
.subckt averaging_probe node probe
eprobe sense 0 node 0 1
rprobe sense probe 1k
cprobe probe 0 2p
.ends averaging_probe

xprobe_a xdut.xbody.a probe_a averaging_probe
xprobe_b xdut.xbody.b probe_b averaging_probe
xprobe_inm xdut.xbody.inm probe_inm averaging_probe
xprobe_inp_amp xdut.xbody.inp_amp probe_inp_amp averaging_probe
xprobe_inp xdut.inp probe_inp averaging_probe
xprobe_inn xdut.inn probe_inn averaging_probe
xprobe_tga xdut.tga probe_tga averaging_probe
xprobe_tgb xdut.tgb probe_tgb averaging_probe
xprobe_vg xdut.xbody.vg probe_vg averaging_probe
xprobe_ibt xdut.xbody.ibt probe_ibt averaging_probe
xprobe_ibg xdut.xbody.ibg probe_ibg averaging_probe
xprobe_ibl xdut.xbody.ibl probe_ibl averaging_probe
xprobe_ibo xdut.xbody.ibo probe_ibo averaging_probe
xprobe_s1 xdut.xbody.xcore.s1 probe_s1 averaging_probe
xprobe_s2 xdut.xbody.xcore.s2 probe_s2 averaging_probe
xprobe_ta xdut.xbody.xcore.ta probe_ta averaging_probe
xprobe_tb xdut.xbody.xcore.tb probe_tb averaging_probe
xprobe_tline xdut.xbody.xcore.tline probe_tline averaging_probe
xprobe_t0 xdut.xbody.xcore.t0 probe_t0 averaging_probe
xprobe_gmid xdut.xbody.xcore.gmid probe_gmid averaging_probe
xprobe_dla xdut.xbody.xcore.dla probe_dla averaging_probe
xprobe_dlb xdut.xbody.xcore.dlb probe_dlb averaging_probe

.control
save v(out) v(vref) v(probe_a) v(probe_b) v(probe_inm) v(probe_inp_amp) v(probe_inp) v(probe_inn) v(probe_tga) v(probe_tgb) v(probe_vg) v(probe_ibt) v(probe_ibg) v(probe_ibl) v(probe_ibo) v(probe_s1) v(probe_s2) v(probe_ta) v(probe_tb) v(probe_tline) v(probe_t0) v(probe_gmid) v(probe_dla) v(probe_dlb)
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time 0 15p
wrdata tran.txt v(out) v(vref) v(probe_a) v(probe_b) v(probe_inm) v(probe_inp_amp) v(probe_inp) v(probe_inn) v(probe_tga) v(probe_tgb) v(probe_vg) v(probe_ibt) v(probe_ibg) v(probe_ibl) v(probe_ibo) v(probe_s1) v(probe_s2) v(probe_ta) v(probe_tb) v(probe_tline) v(probe_t0) v(probe_gmid) v(probe_dla) v(probe_dlb)
.endc
.end
