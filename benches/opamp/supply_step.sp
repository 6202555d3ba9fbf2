opamp and difference network: out - vref after a 20 mV supply step
* Run with a corner file after this deck (make opamp-supply-step): it sets the models, vsup, iref_scale and .temp.
.option sparse
.include build/xschem/opamp.spice
.include build/xschem/difference_network.spice

* SUPPLY STEP
* 20 mV in 100 ns at 10 us, on the op-amp and on the stand-ins' capacitors alike.
vdd vdd 0 pwl(0 {vsup} 10u {vsup} 10.1u {vsup+0.02})
iib 0 ib {1u*iref_scale}

* NODE A AND NODE B STAND-INS
* Fixed sources behind 1 MOhm, so that only the op-amp and the network see the step
* apart from CL, which returns to vdd as in the core. The level puts the op-amp's inputs near 1.09 V.
va srca 0 1.26
rla srca a 1meg
cla a vdd 0.15p
vb srcb 0 1.26
rlb srcb b 1meg
clb b vdd 0.15p

* BASELINE
vbs vbsrc 0 0.41
rbs vbsrc vref 10k
cbs vref 0 5p

xnet a b out vref inm inp 0 difference_network
xamp inp inm out ib vdd 0 opamp
cload out 0 2p

.control
tran 5n 20u
let envelope = v(out) - v(vref)
meas tran before avg envelope from = 9u to = 10u
let moved = 1000 * (envelope - before)
meas tran highest max moved from = 10u to = 20u
meas tran lowest min moved from = 10u to = 20u
meas tran settled find moved at = 19.9u
let peak = max(abs(highest), abs(lowest))
echo "supply_step_high_mv = $&highest"
echo "supply_step_low_mv = $&lowest"
echo "supply_step_settled_mv = $&settled"
echo "supply_step_mv = $&peak"
.endc
.end
