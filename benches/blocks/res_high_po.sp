res_high_po temperature coefficient and thermal noise, one 0.35 x 501.6 um unit
.option sparse
vbias a 0 dc 1 ac 1
xr a b 0 sky130_fd_pr__res_high_po W=0.35 L=501.6 mult=1 m=1
vsense b 0 0
xopen a c 0 sky130_fd_pr__res_high_po W=0.35 L=501.6 mult=1 m=1
rload c 0 1e15 noisy=0

.control
foreach t -20 27 85
  set temp = $t
  op
  let r_kohm = 1e-3/i(vsense)
  echo "r_kohm_$t = $&r_kohm"
end

* Noise at the open end of the second unit is its own 4kTR.
set temp = 27
op
let r_ohm = 1/i(vsense)
let expected_nv = 1e9*sqrt(4*1.380649e-23*300.15*r_ohm)
set expected = "$&expected_nv"
noise v(c) vbias dec 1 1k 10k
setplot previous
let density_nv = 1e9*onoise_spectrum[0]
echo "noise_nv_rthz = $&density_nv"
echo "thermal_nv_rthz = $expected"
.endc
.end
