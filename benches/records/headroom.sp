headroom: operating point of the op-amp input pair, no RF
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

.control
op
* INPUT PAIR XM1 (GATE INM) AND XM2 (GATE INP) OF CELLS/OPAMP.SCH
let vds_m1 = @m.xdut.xbody.xamp.xm1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m1 = @m.xdut.xbody.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_m2 = @m.xdut.xbody.xamp.xm2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_m2 = @m.xdut.xbody.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m1 = 1e3*(vds_m1 - vdsat_m1)
let margin_m2 = 1e3*(vds_m2 - vdsat_m2)
let common_mode = v(xdut.xbody.inm)
let node_a = v(xdut.xbody.a)
let node_b = v(xdut.xbody.b)
echo "pair_margin_mv_m1 = $&margin_m1"
echo "pair_margin_mv_m2 = $&margin_m2"
echo "pair_vds_m1 = $&vds_m1"
echo "pair_vdsat_m1 = $&vdsat_m1"
echo "pair_vds_m2 = $&vds_m2"
echo "pair_vdsat_m2 = $&vdsat_m2"
echo "common_mode_v = $&common_mode"
echo "a_v = $&node_a"
echo "b_v = $&node_b"
.endc
.end
