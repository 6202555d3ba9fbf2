v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MA1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
T {unit 5/1: 1 of 1:3, area for offset} 300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MA2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {unit of the large side} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MA2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=s1}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MA2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CSA1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=s1}
T {gate to source, 1 unit: source follows at RF} 1320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CSA2a model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CSA2b model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1820 30 0 0 {name=l22 lab=s1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CSA2c model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 2080 30 0 0 {name=l24 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MA5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 2320 0 0 0 {name=l26 lab=tga}
C {lab_pin.sym} 2360 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l28 lab=vss}
T {tail 10/0.5: weak inversion, 1/f, Cg vs Cinj} 2380 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 220 0 0 {name=CWS1 m=1 value=2f}
C {lab_pin.sym} 0 190 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 0 250 0 0 {name=l30 lab=vss}
T {estimated wire load} 20 200 0 0 0.2 0.2 {}
C {capa.sym} 260 220 0 0 {name=CWTGA m=1 value=2f}
C {lab_pin.sym} 260 190 0 0 {name=l31 lab=tga}
C {lab_pin.sym} 260 250 0 0 {name=l32 lab=vss}
T {estimated wire load} 280 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MB1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=a}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MB2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=s2}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MB2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MB2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 220 0 0 {name=CSB1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 1560 250 0 0 {name=l50 lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 220 0 0 {name=CSB2a model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l51 lab=inp}
C {lab_pin.sym} 1820 250 0 0 {name=l52 lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 220 0 0 {name=CSB2b model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 190 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 2080 250 0 0 {name=l54 lab=s2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 220 0 0 {name=CSB2c model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 190 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 2340 250 0 0 {name=l56 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MB5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l57 lab=s2}
C {lab_pin.sym} -20 440 0 0 {name=l58 lab=tgb}
C {lab_pin.sym} 20 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l60 lab=vss}
C {capa.sym} 260 440 0 0 {name=CWS2 m=1 value=2f}
C {lab_pin.sym} 260 410 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 260 470 0 0 {name=l62 lab=vss}
T {estimated wire load} 280 420 0 0 0.2 0.2 {}
C {capa.sym} 520 440 0 0 {name=CWTGB m=1 value=2f}
C {lab_pin.sym} 520 410 0 0 {name=l63 lab=tgb}
C {lab_pin.sym} 520 470 0 0 {name=l64 lab=vss}
T {estimated wire load} 540 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MC1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l65 lab=b}
C {lab_pin.sym} 760 440 0 0 {name=l66 lab=vg}
C {lab_pin.sym} 800 470 0 0 {name=l67 lab=s1r}
C {lab_pin.sym} 800 440 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MC2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 440 0 0 {name=l70 lab=vg}
C {lab_pin.sym} 1060 470 0 0 {name=l71 lab=s1r}
C {lab_pin.sym} 1060 440 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MC2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l74 lab=vg}
C {lab_pin.sym} 1320 470 0 0 {name=l75 lab=s1r}
C {lab_pin.sym} 1320 440 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MC2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1540 440 0 0 {name=l78 lab=vg}
C {lab_pin.sym} 1580 470 0 0 {name=l79 lab=s1r}
C {lab_pin.sym} 1580 440 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 440 0 0 {name=CSC1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l81 lab=vg}
C {lab_pin.sym} 1820 470 0 0 {name=l82 lab=s1r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 440 0 0 {name=CSC2a model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 410 0 0 {name=l83 lab=vg}
C {lab_pin.sym} 2080 470 0 0 {name=l84 lab=s1r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 440 0 0 {name=CSC2b model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 410 0 0 {name=l85 lab=vg}
C {lab_pin.sym} 2340 470 0 0 {name=l86 lab=s1r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CSC2c model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l87 lab=vg}
C {lab_pin.sym} 0 690 0 0 {name=l88 lab=s1r}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MC5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l89 lab=s1r}
C {lab_pin.sym} 240 660 0 0 {name=l90 lab=tgar}
C {lab_pin.sym} 280 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l92 lab=vss}
C {capa.sym} 520 660 0 0 {name=CWS1R m=1 value=2f}
C {lab_pin.sym} 520 630 0 0 {name=l93 lab=s1r}
C {lab_pin.sym} 520 690 0 0 {name=l94 lab=vss}
T {estimated wire load} 540 640 0 0 0.2 0.2 {}
C {capa.sym} 780 660 0 0 {name=CWTGAR m=1 value=2f}
C {lab_pin.sym} 780 630 0 0 {name=l95 lab=tgar}
C {lab_pin.sym} 780 690 0 0 {name=l96 lab=vss}
T {estimated wire load} 800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MD1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l97 lab=b}
C {lab_pin.sym} 1020 660 0 0 {name=l98 lab=vg}
C {lab_pin.sym} 1060 690 0 0 {name=l99 lab=s2r}
C {lab_pin.sym} 1060 660 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MD2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 660 0 0 {name=l102 lab=vg}
C {lab_pin.sym} 1320 690 0 0 {name=l103 lab=s2r}
C {lab_pin.sym} 1320 660 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MD2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1540 660 0 0 {name=l106 lab=vg}
C {lab_pin.sym} 1580 690 0 0 {name=l107 lab=s2r}
C {lab_pin.sym} 1580 660 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MD2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1800 660 0 0 {name=l110 lab=vg}
C {lab_pin.sym} 1840 690 0 0 {name=l111 lab=s2r}
C {lab_pin.sym} 1840 660 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 660 0 0 {name=CSD1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 630 0 0 {name=l113 lab=vg}
C {lab_pin.sym} 2080 690 0 0 {name=l114 lab=s2r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 660 0 0 {name=CSD2a model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2340 630 0 0 {name=l115 lab=vg}
C {lab_pin.sym} 2340 690 0 0 {name=l116 lab=s2r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=CSD2b model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l117 lab=vg}
C {lab_pin.sym} 0 910 0 0 {name=l118 lab=s2r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 880 0 0 {name=CSD2c model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l119 lab=vg}
C {lab_pin.sym} 260 910 0 0 {name=l120 lab=s2r}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MD5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l121 lab=s2r}
C {lab_pin.sym} 500 880 0 0 {name=l122 lab=tgbr}
C {lab_pin.sym} 540 910 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 540 880 0 0 {name=l124 lab=vss}
C {capa.sym} 780 880 0 0 {name=CWS2R m=1 value=2f}
C {lab_pin.sym} 780 850 0 0 {name=l125 lab=s2r}
C {lab_pin.sym} 780 910 0 0 {name=l126 lab=vss}
T {estimated wire load} 800 860 0 0 0.2 0.2 {}
C {capa.sym} 1040 880 0 0 {name=CWTGBR m=1 value=2f}
C {lab_pin.sym} 1040 850 0 0 {name=l127 lab=tgbr}
C {lab_pin.sym} 1040 910 0 0 {name=l128 lab=vss}
T {estimated wire load} 1060 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MT0 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l129 lab=ibt}
C {lab_pin.sym} 1280 880 0 0 {name=l130 lab=ibt}
C {lab_pin.sym} 1320 910 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1320 880 0 0 {name=l132 lab=vss}
T {same as tails, 1:1} 1340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 880 0 0 {name=RT0 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 850 0 0 {name=l133 lab=ibt}
C {lab_pin.sym} 1560 910 0 0 {name=l134 lab=tline}
C {lab_pin.sym} 1540 880 0 0 {name=l135 lab=vss}
T {line filter} 1580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 880 0 0 {name=CT0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l136 lab=tline}
C {lab_pin.sym} 1820 910 0 0 {name=l137 lab=vss}
T {line filter} 1840 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 880 0 0 {name=RI1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 850 0 0 {name=l138 lab=tline}
C {lab_pin.sym} 2080 910 0 0 {name=l139 lab=tga}
C {lab_pin.sym} 2060 880 0 0 {name=l140 lab=vss}
T {100k: isolates the injected tail gate} 2100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 880 0 0 {name=RI2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2340 850 0 0 {name=l141 lab=tline}
C {lab_pin.sym} 2340 910 0 0 {name=l142 lab=tgb}
C {lab_pin.sym} 2320 880 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RI3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l144 lab=tline}
C {lab_pin.sym} 0 1130 0 0 {name=l145 lab=tgar}
C {lab_pin.sym} -20 1100 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 1100 0 0 {name=RI4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1070 0 0 {name=l147 lab=tline}
C {lab_pin.sym} 260 1130 0 0 {name=l148 lab=tgbr}
C {lab_pin.sym} 240 1100 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MG1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l150 lab=ibg}
C {lab_pin.sym} 500 1100 0 0 {name=l151 lab=ibg}
C {lab_pin.sym} 540 1130 0 0 {name=l152 lab=gmid}
C {lab_pin.sym} 540 1100 0 0 {name=l153 lab=vss}
T {4 pair units: pair Vgs at rest} 560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MG2 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l154 lab=ibg}
C {lab_pin.sym} 760 1100 0 0 {name=l155 lab=ibg}
C {lab_pin.sym} 800 1130 0 0 {name=l156 lab=gmid}
C {lab_pin.sym} 800 1100 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MG3 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l158 lab=ibg}
C {lab_pin.sym} 1020 1100 0 0 {name=l159 lab=ibg}
C {lab_pin.sym} 1060 1130 0 0 {name=l160 lab=gmid}
C {lab_pin.sym} 1060 1100 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MG4 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l162 lab=ibg}
C {lab_pin.sym} 1280 1100 0 0 {name=l163 lab=ibg}
C {lab_pin.sym} 1320 1130 0 0 {name=l164 lab=gmid}
C {lab_pin.sym} 1320 1100 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1100 0 0 {name=MG0 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=l166 lab=gmid}
C {lab_pin.sym} 1540 1100 0 0 {name=l167 lab=gmid}
C {lab_pin.sym} 1580 1130 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l169 lab=vss}
T {lvt: tail Vds above 0.2 V, ibg pin low at ss} 1600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 1100 0 0 {name=RG0 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l170 lab=ibg}
C {lab_pin.sym} 1820 1130 0 0 {name=l171 lab=vg}
C {lab_pin.sym} 1800 1100 0 0 {name=l172 lab=vss}
T {line filter} 1840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1100 0 0 {name=CG0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1070 0 0 {name=l173 lab=vg}
C {lab_pin.sym} 2080 1130 0 0 {name=l174 lab=vss}
T {line filter} 2100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1100 0 0 {name=MP0 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1130 0 0 {name=l175 lab=ibl}
C {lab_pin.sym} 2320 1100 0 0 {name=l176 lab=ibl}
C {lab_pin.sym} 2360 1070 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2360 1100 0 0 {name=l178 lab=vdd}
T {unit 8/4: matching and 1/f, Vdsat under 0.15 V} 2380 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l179 lab=ibl}
C {lab_pin.sym} -20 1320 0 0 {name=l180 lab=ibl}
C {lab_pin.sym} 20 1290 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=MP2 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1350 0 0 {name=l183 lab=ibl}
C {lab_pin.sym} 240 1320 0 0 {name=l184 lab=ibl}
C {lab_pin.sym} 280 1290 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1320 0 0 {name=MP3 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1350 0 0 {name=l187 lab=ibl}
C {lab_pin.sym} 500 1320 0 0 {name=l188 lab=ibl}
C {lab_pin.sym} 540 1290 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 540 1320 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1320 0 0 {name=MP4 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1350 0 0 {name=l191 lab=ibl}
C {lab_pin.sym} 760 1320 0 0 {name=l192 lab=ibl}
C {lab_pin.sym} 800 1290 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 800 1320 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MLA0 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l195 lab=a}
C {lab_pin.sym} 1020 1320 0 0 {name=l196 lab=ibl}
C {lab_pin.sym} 1060 1290 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l198 lab=vdd}
T {3 of 5 units: most of the idle current} 1080 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=MLA1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 0 {name=l199 lab=a}
C {lab_pin.sym} 1280 1320 0 0 {name=l200 lab=ibl}
C {lab_pin.sym} 1320 1290 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1320 1320 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1320 0 0 {name=MLA2 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1350 0 0 {name=l203 lab=a}
C {lab_pin.sym} 1540 1320 0 0 {name=l204 lab=ibl}
C {lab_pin.sym} 1580 1290 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1580 1320 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1820 1320 0 0 {name=RLA W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1290 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1820 1350 0 0 {name=l208 lab=a}
C {lab_pin.sym} 1800 1320 0 0 {name=l209 lab=vss}
T {1 Meg load} 1840 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1320 0 0 {name=CLA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1290 0 0 {name=l210 lab=a}
C {lab_pin.sym} 2080 1350 0 0 {name=l211 lab=vdd}
T {carrier only, pole above 5 MHz} 2100 1300 0 0 0.2 0.2 {}
C {capa.sym} 2340 1320 0 0 {name=CWA m=1 value=15f}
C {lab_pin.sym} 2340 1290 0 0 {name=l212 lab=a}
C {lab_pin.sym} 2340 1350 0 0 {name=l213 lab=vss}
T {estimated wire and RL body load} 2360 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MLB0 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l214 lab=b}
C {lab_pin.sym} -20 1540 0 0 {name=l215 lab=ibl}
C {lab_pin.sym} 20 1510 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 20 1540 0 0 {name=l217 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 1540 0 0 {name=MLB1 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l218 lab=b}
C {lab_pin.sym} 240 1540 0 0 {name=l219 lab=ibl}
C {lab_pin.sym} 280 1510 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 280 1540 0 0 {name=l221 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1540 0 0 {name=MLB2 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l222 lab=b}
C {lab_pin.sym} 500 1540 0 0 {name=l223 lab=ibl}
C {lab_pin.sym} 540 1510 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 540 1540 0 0 {name=l225 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 780 1540 0 0 {name=RLB W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1510 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 780 1570 0 0 {name=l227 lab=b}
C {lab_pin.sym} 760 1540 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1540 0 0 {name=CLB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 0 {name=l229 lab=b}
C {lab_pin.sym} 1040 1570 0 0 {name=l230 lab=vdd}
C {capa.sym} 1300 1540 0 0 {name=CWB m=1 value=15f}
C {lab_pin.sym} 1300 1510 0 0 {name=l231 lab=b}
C {lab_pin.sym} 1300 1570 0 0 {name=l232 lab=vss}
T {estimated wire and RL body load} 1320 1520 0 0 0.2 0.2 {}
C {capa.sym} 1560 1540 0 0 {name=CWINP m=1 value=5f}
C {lab_pin.sym} 1560 1510 0 0 {name=l233 lab=inp}
C {lab_pin.sym} 1560 1570 0 0 {name=l234 lab=vss}
T {estimated wire load} 1580 1520 0 0 0.2 0.2 {}
C {capa.sym} 1820 1540 0 0 {name=CWINN m=1 value=5f}
C {lab_pin.sym} 1820 1510 0 0 {name=l235 lab=inn}
C {lab_pin.sym} 1820 1570 0 0 {name=l236 lab=vss}
T {estimated wire load} 1840 1520 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=tga}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tgb}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=a}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=b}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vg}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=ibt}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=ibg}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=ibl}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vss}
