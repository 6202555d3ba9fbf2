v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -40 -520 0 0 0.4 0.4 {}
T {MIRRORS} 500 -520 0 0 0.4 0.4 {}
T {BASELINE} 1400 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/4 diode: iref pin near 0.67 V, long L for mirror accuracy} -100 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RNG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {about 200k with CNG: 0.4 MHz gate-line filter} 230 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CNG model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l8 lab=ngate}
C {lab_pin.sym} 200 230 0 0 {name=l9 lab=vss}
C {capa.sym} 300 200 0 0 {name=CW1 m=1 value=15f}
T {estimated wire load} 320 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 170 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 300 230 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit of MN0: feeds the pfet reference} 430 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l12 lab=pdiode}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 520 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN2 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit of MN0: ibl sink} 630 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 0 {name=l16 lab=ibl}
C {lab_pin.sym} 680 0 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 720 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP0 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4/4 pfet diode: wide to keep Vsg low at ss_cold} 430 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -270 0 0 {name=l20 lab=pdiode}
C {lab_pin.sym} 480 -300 0 0 {name=l21 lab=pdiode}
C {lab_pin.sym} 520 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l23 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RPG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {about 200k with CPG: 0.4 MHz gate-line filter} 730 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -330 0 0 {name=l24 lab=pdiode}
C {lab_pin.sym} 700 -270 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 680 -300 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CPG model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 900 -270 0 0 {name=l28 lab=pgate}
C {capa.sym} 1000 -300 0 0 {name=CW2 m=1 value=15f}
T {estimated wire load} 1020 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -330 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 1000 -270 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -450 0 0 {name=MP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit of MP0: tail reference} 430 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -420 0 0 {name=l31 lab=ibt}
C {lab_pin.sym} 480 -450 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 520 -480 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 520 -450 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=MP2 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit of MP0: pair gate bias} 630 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -420 0 0 {name=l35 lab=ibg}
C {lab_pin.sym} 680 -450 0 0 {name=l36 lab=pgate}
C {lab_pin.sym} 720 -480 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 720 -450 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MP3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit of MP0: op-amp reference} 830 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -420 0 0 {name=l39 lab=ibo}
C {lab_pin.sym} 880 -450 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 920 -480 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 920 -450 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MP4 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit of MP0: baseline current} 1330 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -420 0 0 {name=l43 lab=vbase}
C {lab_pin.sym} 1380 -450 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 1420 -480 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1420 -450 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=RB W=0.35 L=345 model=res_high_po spiceprefix=X mult=1}
T {sets the baseline with the network's return current} 1430 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -230 0 0 {name=l47 lab=vbase}
C {lab_pin.sym} 1400 -170 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -200 0 0 {name=CB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {3 pf: filters RB and mirror noise, appears 1:1 at out} 1630 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -230 0 0 {name=l50 lab=vbase}
C {lab_pin.sym} 1600 -170 0 0 {name=l51 lab=vss}
C {capa.sym} 1700 -200 0 0 {name=CW3 m=1 value=15f}
T {estimated wire load} 1720 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -230 0 0 {name=l52 lab=vbase}
C {lab_pin.sym} 1700 -170 0 0 {name=l53 lab=vss}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 -480 0 0 {name=p2 lab=ibt}
C {iopin.sym} -300 -460 0 0 {name=p3 lab=ibg}
C {iopin.sym} -300 -440 0 0 {name=p4 lab=ibl}
C {iopin.sym} -300 -420 0 0 {name=p5 lab=ibo}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vbase}
C {iopin.sym} -300 -380 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p8 lab=vss}
