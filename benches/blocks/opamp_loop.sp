opamp loop gain, envelope step and output noise with stand-in rectifier loads
* Corner files given after this deck override vsup, iref_scale and .temp.
.param vsup=1.8 iref_scale=1
.temp 27
.option sparse
.include build/xschem/opamp.spice
.include build/xschem/difference_network.spice

* SUPPLY AND BIAS
vdd vdd 0 {vsup}
vamp vdd vdda 0
iib 0 ib {1u*iref_scale}

* NODE A AND NODE B STAND-INS
* The loads are noiseless, so noise_uv covers the op-amp and network only.
* The -1.2 V step at 40 us drives out into the rail for the recovery check.
va srca 0 dc {vsup-0.25} ac 0 pwl(0 {vsup-0.25} 20u {vsup-0.25} 20.01u {vsup-0.4} 30u {vsup-0.4} 30.01u {vsup-0.25}
+ 40u {vsup-0.25} 40.01u {vsup-1.45} 50u {vsup-1.45} 50.01u {vsup-0.25})
rla srca a 1meg noisy=0
cla a vdd 0.15p
vb srcb 0 {vsup-0.25}
rlb srcb b 1meg noisy=0
clb b vdd 0.15p

* BASELINE
vbs vbsrc 0 0.4
rbs vbsrc vbase 10k noisy=0
cbs vbase 0 5p

* AMPLIFIER, PROBE AND LOAD
* The probe sits between the op-amp output (x) and everything it drives (out).
xnet a b out vbase inm inp 0 difference_network
xamp inp inm x ib vdda 0 opamp
vprobe out x dc 0 ac 0
iprobe 0 x dc 0 ac 0
cload out 0 2p

.control
* OPERATING POINT
op
echo "input_cm_v = $&v(inm)"
echo "out_dc_v = $&v(out)"
echo "ib_pin_v = $&v(ib)"
let i_tail = 1e6 * @m.xamp.xm5.msky130_fd_pr__nfet_01v8[id]
let i_second = 1e6 * @m.xamp.xm7.msky130_fd_pr__nfet_01v8[id]
echo "first_stage_ua = $&i_tail"
echo "second_stage_sink_ua = $&i_second"

* LOOP GAIN, TIAN
alter @vprobe[acmag] = 1
ac dec 40 100 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg
alter @iprobe[acmag] = 0
let tv = -ac1.v(x) / ac1.v(out)
let ti = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
let crossover_hz = -1
let phase_at_crossover = 0
meas ac crossover_hz when loop_mag = 1 fall = 1
meas ac phase_at_crossover find loop_phase at = crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let dc_loop_db = db(loop_mag[0])
echo "dc_loop_gain_db = $&dc_loop_db"
if crossover_hz < 0
  echo "crossover_hz = FAILED"
else
  echo "crossover_hz = $&crossover_hz"
  echo "phase_margin_deg = $&phase_margin_deg"
end

* ENVELOPE STEP AND CLIPPING
tran 10n 60u
let base = -1
let top = -1
meas tran base find v(out) at = 19.9u
meas tran top find v(out) at = 29.9u
meas tran iamp avg i(vamp) from = 15u to = 19.9u
let lo = base + 0.1 * (top - base)
let hi = base + 0.9 * (top - base)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when v(out) = lo rise = 1 from = 20u
meas tran t2 when v(out) = hi rise = 1 from = 20u
meas tran t3 when v(out) = hi fall = 1 from = 30u
meas tran t4 when v(out) = lo fall = 1 from = 30u
let rise_us = (t2 - t1) * 1e6
let fall_us = (t4 - t3) * 1e6
let iamp_ua = iamp * 1e6
echo "opamp_supply_ua = $&iamp_ua"
echo "baseline_v = $&base"
echo "step_top_v = $&top"
if t1 > 20u and t2 > t1
  echo "rise_us = $&rise_us"
else
  echo "rise_us = FAILED"
end
if t3 > 30u and t4 > t3
  echo "fall_us = $&fall_us"
else
  echo "fall_us = FAILED"
end
let clip = -1
let t5 = -1
meas tran clip find v(out) at = 49.9u
let back = base + 0.1 * (clip - base)
meas tran t5 when v(out) = back fall = 1 from = 50u
let recover_us = (t5 - 50u) * 1e6
echo "clip_v = $&clip"
if t5 > 50u
  echo "recover_us = $&recover_us"
else
  echo "recover_us = FAILED"
end

* OUTPUT NOISE
noise v(out) va dec 20 1k 1meg
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
