* ENVELOPE DETECTOR TOP LEVEL

* Self-capacitance of the balun's off-core inductors; the rows use the specification's model, which has none.
.param inductor_cpar1=0 inductor_cpar2=0

.subckt envelope_detector rfin out vref iref vdd vss
xbody rfin out out vref inp inn tga tgb iref vdd vss detector_body
xinject inp inn tga tgb tail_inject
.ends envelope_detector

* Everything but the injection capacitors, with the op-amp output (drive) apart from out,
* so that benches can remove tail_inject or break the loop without a copy of this wiring.
.subckt detector_body rfin out drive vref inp inn tga tgb iref vdd vss

* RF PATH
xbalun rfin inp inn vg vss lattice_balun
xcore inp inn tga tgb a b vg ibt ibg ibl vdd vss rectifier_core

* BIAS
xbias iref ibt ibg ibl ibo vref vdd vss bias

* DIFFERENCE AMPLIFIER
xnetwork a b out vref inm inp_amp vss difference_network
xamp inp_amp inm drive ibo vdd vss opamp

* ESTIMATED WIRE LOADS
cw_a a vss 10f
cw_b b vss 10f
cw_out out vss 20f
.ends detector_body
