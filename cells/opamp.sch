v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOAD MIRROR} 140 -420 0 0 0.3 0.3 {}
T {SECOND STAGE} 760 -420 0 0 0.3 0.3 {}
T {INPUT PAIR AND TAIL} 140 -80 0 0 0.3 0.3 {}
T {COMPENSATION} 600 -80 0 0 0.3 0.3 {}
T {BIAS MIRROR} -240 40 0 0 0.3 0.3 {}
N 100 -300 220 -300 {lab=vdd}
N 220 -300 520 -300 {lab=vdd}
N 520 -300 820 -300 {lab=vdd}
N 220 -300 220 -250 {lab=vdd}
N 520 -300 520 -250 {lab=vdd}
N 820 -300 820 -250 {lab=vdd}
N 220 -190 220 -150 {lab=d1}
N 220 -150 220 -30 {lab=d1}
N 180 -220 150 -220 {lab=d1}
N 150 -220 150 -150 {lab=d1}
N 150 -150 220 -150 {lab=d1}
N 220 -150 460 -150 {lab=d1}
N 460 -150 460 -220 {lab=d1}
N 460 -220 480 -220 {lab=d1}
N 520 -190 520 -120 {lab=x1}
N 520 -120 520 -30 {lab=x1}
N 520 -120 670 -120 {lab=x1}
N 670 -120 740 -120 {lab=x1}
N 740 -120 740 -220 {lab=x1}
N 740 -220 780 -220 {lab=x1}
N 670 -120 670 -30 {lab=x1}
N 670 30 670 100 {lab=y}
N 670 100 670 130 {lab=y}
N 745 70 745 100 {lab=y}
N 745 100 670 100 {lab=y}
N 820 -190 820 -20 {lab=out}
N 820 -20 820 60 {lab=out}
N 820 60 820 130 {lab=out}
N 745 10 745 -20 {lab=out}
N 745 -20 820 -20 {lab=out}
N 820 60 900 60 {lab=out}
N 220 30 220 60 {lab=tail}
N 220 60 370 60 {lab=tail}
N 370 60 520 60 {lab=tail}
N 520 60 520 30 {lab=tail}
N 370 60 370 130 {lab=tail}
N -120 160 -140 160 {lab=ib}
N -140 160 -140 100 {lab=ib}
N -140 100 -80 100 {lab=ib}
N -80 100 -80 130 {lab=ib}
N -80 100 -20 100 {lab=ib}
N -200 300 -80 300 {lab=vss}
N -80 300 370 300 {lab=vss}
N 370 300 670 300 {lab=vss}
N 670 300 820 300 {lab=vss}
N -80 190 -80 300 {lab=vss}
N 370 190 370 300 {lab=vss}
N 670 190 670 300 {lab=vss}
N 820 190 820 300 {lab=vss}
C {lab_pin.sym} 100 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 300 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 900 60 0 1 {name=l3 lab=out}
C {lab_pin.sym} -20 100 0 1 {name=l4 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M3 L=0.2 W=80 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 1 {name=l5 lab=vdd}
T {80/0.2 in 40 um fingers: short for a low Vsg, so the
pair keeps 100 mV over vdsat at 1.3 V in; no wider,
since M6 follows and its Cgd couples vdd into out} 240 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=M4 L=0.2 W=160 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -220 0 1 {name=l6 lab=vdd}
T {two units of M3: 0.5 uA of M2
and 0.5 uA of the MC branch; 40 um fingers} 540 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=M6 L=0.2 W=400 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -220 0 1 {name=l7 lab=vdd}
T {five times M3 at the same density, 2.5 uA,
so Vsg6 = Vsg3 and x1 sits at d1; 50 um fingers} 840 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=inm}
C {lab_pin.sym} 220 0 0 1 {name=l9 lab=vss}
T {10/2, 2 fingers: 0.7 mV sigma,
weak inversion; drawn ABBA} 20 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 520 0 0 1 {name=l11 lab=vss}
T {matched to M1} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 160 0 0 {name=M5 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 160 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 370 160 0 1 {name=l13 lab=vss}
T {copy of M8: 1 uA tail} 390 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=M8 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 160 0 1 {name=l14 lab=vss}
T {two 4/4 fingers, the sink unit:
1 uA from ib, 0.6 mV sigma} -240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 0 0 0 {name=MC L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 670 0 0 1 {name=l16 lab=vss}
T {common gate for Cc: the Miller current
reaches x1 without tying x1 to out, so
x1 follows vdd and M6 rejects a supply step.
lvt 20/0.5 holds y about 100 mV over
the vdsat of MY} 560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 160 0 0 {name=MY L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 160 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 670 160 0 1 {name=l18 lab=vss}
T {one sink unit: 0.5 uA} 540 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M7 L=4 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 820 160 0 1 {name=l20 lab=vss}
T {five sink units: 2.5 uA,
slew 0.9 V/us into 2 pF} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 745 40 0 0 {name=CC model=cap_mim_m3_1 W=22 L=16.4 MF=1 spiceprefix=X}
T {0.72 pF, top plate on out:
crossover near 1 MHz, no nulling
resistor needed with the common gate} 880 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inm}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
