opamp input offset of one mismatch sample, as a follower at the typical input level
* Run with the mismatch corner file and a seed file after this deck (make opamp-offset).
.include build/xschem/opamp.spice

vdd vdd 0 {vsup}
iib 0 ib {1u*iref_scale}
vin inp 0 1.09

xamp inp out out ib vdd 0 opamp
cload out 0 2p

.control
op
let offset = 1000 * (v(out) - v(inp))
echo "offset_mv = $&offset"
.endc
.end
