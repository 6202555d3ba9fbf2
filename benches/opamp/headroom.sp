opamp input-pair headroom over the input common mode
* Run with a corner file after this deck (make opamp-headroom): it sets the models, vsup, iref_scale and .temp.
.include build/xschem/opamp.spice
.include build/xschem/difference_network.spice

* SUPPLY AND BIAS
vdd vdd 0 {vsup}
vamp vdd vdda 0
iib 0 ib {1u*iref_scale}

* NODE A AND NODE B AT THE SAME LEVEL
* The op-amp's inputs sit at 0.8 A + 0.2 vref with a network gain of 4.
va a 0 1.1
vb b 0 1.1
vbs vbase 0 0.41

xnet a b out vbase inm inp 0 difference_network
xamp inp inm out ib vdda 0 opamp
cload out 0 2p

.control
let common_mode = vector(5)
compose common_mode values 0.95 1.05 1.15 1.25 1.30
let worst = 1e9
let index = 0
while index < length(common_mode)
  let level = (common_mode[index] - 0.2 * 0.41) / 0.8
  alter va dc = level
  alter vb dc = level
  op
  let m1 = @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000 * min(m1, m2)
  let cm_mv = 1000 * v(inp)
  let tag = floor(cm_mv + 0.5)
  echo "pair_margin_mv_cm$&tag = $&margin"
  if margin < worst
    let worst = margin
  end
  let index = index + 1
end
echo "pair_margin_mv_worst = $&worst"

* REST OF THE OP-AMP AT 1.30 V
let tail_margin = 1000 * (@m.xamp.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin = 1000 * (@m.xamp.xmy.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xmy.msky130_fd_pr__nfet_01v8[vdsat])
let supply_ua = 1e6 * i(vamp)
echo "tail_margin_mv = $&tail_margin"
echo "cg_sink_margin_mv = $&sink_margin"
echo "opamp_supply_ua = $&supply_ua"
.endc
.end
