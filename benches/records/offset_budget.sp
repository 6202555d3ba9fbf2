offset_budget: output shift for a step of each device's threshold or resistance, no RF
.include $ROOT/spice/envelope_detector.spice
.include $ROOT/benches/stimulus.spice
* Tight tolerances: the default vntol of 1 uV would leave each operating point that uncertain.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
xiref iref vdd iref_source scale={iref_scale}

rsource rfin 0 50
crouting rfin 0 50f

xdut rfin out vref iref vdd 0 envelope_detector
cadc out 0 2p
cnext vref 0 20f

* The control section is written by measure/offset_budget.py from records/offset_budget.toml.
.control
* STEPS
.endc
.end
