* lattice balun drive into the rectifier core
* run from the repository root: ngspice -b benches/blocks/balun_drive.sp build/models/tt.sp

.include build/xschem/lattice_balun.spice
.include build/xschem/tail_inject.spice
* the drawn core as extracted, with its wiring capacitance
.include build/extracted/rectifier_core.spice

.param vsup=1.8
.param inductor_cpar1=0 inductor_cpar2=0
.param pin_dbm=-42
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* SOURCE AND ROUTING
Vs src 0 dc 0 ac {emf}
Rs src sense 50
Vsense sense rfin 0
Cpad rfin 0 50f

* BALUN AND CORE
Vdd vdd 0 {vsup}
Xbalun rfin inp inn vg 0 lattice_balun
Xinject inp inn tga tgb tail_inject
Xcore inp inn tga tgb a b vg ibt ibg ibl vdd 0 rectifier_core
Ibt vdd ibt 1u
Ibg vdd ibg 1u
Ibl ibl 0 1u

* difference network stand-in
Ra a sum 1Meg
Rb b sum 1Meg
Vsum sum 0 1.2

* SAME CHAIN WITHOUT THE INJECTION CAPACITORS
Vs0 src0 0 dc 0 ac {emf}
Rs0 src0 rfin0 50
Cpad0 rfin0 0 50f
Xbalun0 rfin0 inp0 inn0 vg0 0 lattice_balun
Xcore0 inp0 inn0 tga0 tgb0 a0 b0 vg0 ibt0 ibg0 ibl0 vdd 0 rectifier_core
Ibt0 vdd ibt0 1u
Ibg0 vdd ibg0 1u
Ibl0 ibl0 0 1u
Ra0 a0 sum 1Meg
Rb0 b0 sum 1Meg

.control
op
ac lin 7 2.7g 3.9g
let drive = 1e3*mag(v(inp) - v(inn))
let drive0 = 1e3*mag(v(inp0) - v(inn0))
let zin = v(rfin)/i(vsense)
let s11 = 20*log10(mag((zin - 50)/(zin + 50)))
let drive_mv_2p7g = drive[0]
echo drive_mv_2p7g = $&drive_mv_2p7g
let drive_mv_3p3g = drive[3]
echo drive_mv_3p3g = $&drive_mv_3p3g
let drive_mv_3p9g = drive[6]
echo drive_mv_3p9g = $&drive_mv_3p9g
let s11_db_2p7g = s11[0]
echo s11_db_2p7g = $&s11_db_2p7g
let s11_db_3p3g = s11[3]
echo s11_db_3p3g = $&s11_db_3p3g
let s11_db_3p9g = s11[6]
echo s11_db_3p9g = $&s11_db_3p9g
let drive_mv_2p7g_no_inject = drive0[0]
echo drive_mv_2p7g_no_inject = $&drive_mv_2p7g_no_inject
let drive_mv_3p3g_no_inject = drive0[3]
echo drive_mv_3p3g_no_inject = $&drive_mv_3p3g_no_inject
let drive_mv_3p9g_no_inject = drive0[6]
echo drive_mv_3p9g_no_inject = $&drive_mv_3p9g_no_inject
.endc
