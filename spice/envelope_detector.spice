* ENVELOPE DETECTOR TOP LEVEL
.subckt envelope_detector rfin out iref vdd vss

* RF PATH
xbalun rfin inp inn vg vss lattice_balun
xinject inp inn tga tgb tail_inject
xcore inp inn tga tgb a b vg ibt ibg ibl vdd vss rectifier_core

* BIAS
xbias iref ibt ibg ibl ibo vbase vdd vss bias

* DIFFERENCE AMPLIFIER
xnetwork a b out vbase inm inp_amp vss difference_network
xamp inp_amp inm out ibo vdd vss opamp

* ESTIMATED WIRE LOADS
cw_a a vss 10f
cw_b b vss 10f
cw_out out vss 20f
.ends envelope_detector
