* rectifier core at 3.3 GHz through the balun and at 100 MHz from the balun's source resistance
* run from the repository root: ngspice -b benches/blocks/rectifier_rf.sp build/models/tt.sp

.include build/xschem/lattice_balun.spice
.include build/xschem/tail_inject.spice
* the drawn core as extracted, with its wiring capacitance
.include build/extracted/rectifier_core.spice

.param inductor_cpar1=0 inductor_cpar2=0
.param vsup=1.8
.param emf_rf=0
.param emf_qs=0

Vdd vdd 0 {vsup}
Vsum sum 0 1.2

* 3.3 GHZ THROUGH THE BALUN
Vrf src 0 dc 0 sin(0 {emf_rf} 3.3g)
Rrf src rfin 50
Cpad rfin 0 50f
Xbalun rfin inp inn vg 0 lattice_balun
Xinject inp inn tga tgb tail_inject
Xcore inp inn tga tgb a b vg ibt ibg ibl vdd 0 rectifier_core
Ibt vdd ibt 1u
Ibg vdd ibg 1u
Ibl ibl 0 1u
Ra a sum 1Meg
Itest 0 a dc 0 ac 1
Rb b sum 1Meg

* 100 MHZ QUASI-STATIC REFERENCE
* The source resistance is the real part of the balun's differential output impedance at 3.3 GHz (250 ohm).
Vqp qsp vgq dc 0 sin(0 {emf_qs/2} 100meg)
Vqn qsn vgq dc 0 sin(0 {-emf_qs/2} 100meg)
Rqp qsp inpq 125
Rqn qsn innq 125
Rfpq vgq inpq 200k
Rfnq vgq innq 200k
Vgq vgq vgq_core 0
Xinjectq inpq innq tgaq tgbq tail_inject
Xcoreq inpq innq tgaq tgbq aq bq vgq_core ibtq ibgq iblq vdd 0 rectifier_core
Ibtq vdd ibtq 1u
Ibgq vdd ibgq 1u
Iblq iblq 0 1u
Raq aq sum 1Meg
Rbq bq sum 1Meg

* Trapezoidal integration pumps charge into the high-impedance tail and gate bias lines at 3.3 GHz
* and shows a drift of tens of nA that is not there, so Gear is used.
.option method=gear reltol=1e-4

.control
* The rectified current is read as the settled step of V(b) - V(a) over the impedance at A.
op
ac lin 1 1k 1k
let za = mag(v(a))
set za = $&za

save a b aq bq inp inn inpq innq
tran 5p 200n 0 15p
let dv = v(b) - v(a)
let dvq = v(bq) - v(aq)
meas tran dv_off avg dv from=180n to=200n
meas tran dvq_off avg dvq from=180n to=200n
set dvoff = $&dv_off
set dvqoff = $&dvq_off

foreach pin -42 -35
  let emf = sqrt(8*50*1e-3*10^($pin/10))
  alterparam emf_rf = $&emf
  alterparam emf_qs = 0
  reset
  save a b aq bq inp inn inpq innq
  tran 5p 200n 0 15p
  let dv = v(b) - v(a)
  let vd = v(inp) - v(inn)
  meas tran dv_rf avg dv from=180n to=200n
  meas tran vd_max max vd from=190n to=200n
  meas tran vd_min min vd from=190n to=200n
  let drive = (vd_max - vd_min)/2
  let di_rf = 1e9*(dv_rf - $dvoff)/$za
  set dirf = $&di_rf
  set drv = $&drive
  echo rect_na_3p3g_$pin = $&di_rf
  let drive_mv = 1e3*drive
  echo drive_mv_3p3g_$pin = $&drive_mv

  * same gate amplitude at 100 MHz
  alterparam emf_rf = 0
  alterparam emf_qs = $&drive
  reset
  save a b aq bq inp inn inpq innq
  tran 50p 200n 0 50p
  let dvq = v(bq) - v(aq)
  let vdq = v(inpq) - v(innq)
  meas tran dvq_rf avg dvq from=180n to=200n
  meas tran vq_max max vdq from=150n to=200n
  meas tran vq_min min vdq from=150n to=200n
  let driveq = (vq_max - vq_min)/2
  let di_qs = 1e9*(dvq_rf - $dvqoff)/$za
  echo rect_na_100m_$pin = $&di_qs
  let driveq_mv = 1e3*driveq
  echo drive_mv_100m_$pin = $&driveq_mv
  let loss = 10*log10((di_qs/driveq^2)/($dirf/$drv^2))
  echo rf_loss_db_$pin = $&loss
end
.endc
