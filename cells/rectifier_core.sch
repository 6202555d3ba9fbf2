v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN RECTIFIER} 0 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N 120 30 120 80 {}
N 120 -30 120 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 2 0 {name=CSA1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 100 120 100 80 {}
C {lab_pin.sym} 100 180 0 0 {name=l3 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MA2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 280 30 280 80 {}
N 280 -30 280 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 150 2 0 {name=CSA2a model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 260 120 260 80 {}
C {lab_pin.sym} 260 180 0 0 {name=l6 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MA2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
N 440 30 440 80 {}
N 440 -30 440 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 150 2 0 {name=CSA2b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 420 120 420 80 {}
C {lab_pin.sym} 420 180 0 0 {name=l9 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MA2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 0 0 1 {name=l11 sig_type=std_logic lab=vss}
N 600 30 600 80 {}
N 600 -30 600 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 150 2 0 {name=CSA2c model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 580 120 580 80 {}
C {lab_pin.sym} 580 180 0 0 {name=l12 sig_type=std_logic lab=inn}
N 100 80 760 80 {}
C {lab_wire.sym} 430 80 0 0 {name=l13 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 740 220 0 0 {name=MA5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l14 sig_type=std_logic lab=tga}
C {lab_pin.sym} 760 220 0 1 {name=l15 sig_type=std_logic lab=vss}
N 760 190 760 80 {}
N 760 250 760 300 {}
N 760 300 760 330 {}
N 760 300 860 300 {}
N 860 300 860 330 {}
C {lab_wire.sym} 810 300 0 0 {name=l16 sig_type=std_logic lab=ta}
C {sky130_fd_pr/res_high_po.sym} 760 360 0 0 {name=RSA W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 360 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 360 0 0 {name=CSTA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 760 390 760 520 {}
N 860 390 860 520 {}
T {unit 5/1 nf=2: 1 of the 1:3 pair, area for offset} 130 -80 0 0 0.2 0.2 {}
T {large side, 3 units} 290 -80 0 0 0.2 0.2 {}
T {1x1 gate-source MIMs: small, so tail RF current steers the pair} 120 200 0 0 0.2 0.2 {}
T {tail 10/0.5: weak inversion, Cg small against Cinj} 800 160 0 0 0.2 0.2 {}
T {33 um, 30k: gm Rs 0.7 cuts tail mismatch 1.7x and keeps 2 dB of injection} 920 350 0 0 0.2 0.2 {}
T {16x16 MIM, 0.5 pF: bypass corner near 10 MHz} 920 380 0 0 0.2 0.2 {}
T {} 1000 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MB1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1120 0 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1120 30 1120 80 {}
N 1120 -30 1120 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 2 0 {name=CSB1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1100 120 1100 80 {}
C {lab_pin.sym} 1100 180 0 0 {name=l20 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MB2a L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 0 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1280 30 1280 80 {}
N 1280 -30 1280 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 150 2 0 {name=CSB2a model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1260 120 1260 80 {}
C {lab_pin.sym} 1260 180 0 0 {name=l23 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MB2b L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 0 0 0 {name=l24 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1440 0 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1440 30 1440 80 {}
N 1440 -30 1440 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 150 2 0 {name=CSB2b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1420 120 1420 80 {}
C {lab_pin.sym} 1420 180 0 0 {name=l26 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MB2c L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1600 0 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1600 30 1600 80 {}
N 1600 -30 1600 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 150 2 0 {name=CSB2c model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1580 120 1580 80 {}
C {lab_pin.sym} 1580 180 0 0 {name=l29 sig_type=std_logic lab=inp}
N 1100 80 1760 80 {}
C {lab_wire.sym} 1430 80 0 0 {name=l30 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 1740 220 0 0 {name=MB5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 220 0 0 {name=l31 sig_type=std_logic lab=tgb}
C {lab_pin.sym} 1760 220 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1760 190 1760 80 {}
N 1760 250 1760 300 {}
N 1760 300 1760 330 {}
N 1760 300 1860 300 {}
N 1860 300 1860 330 {}
C {lab_wire.sym} 1810 300 0 0 {name=l33 sig_type=std_logic lab=tb}
C {sky130_fd_pr/res_high_po.sym} 1760 360 0 0 {name=RSB W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 360 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 360 0 0 {name=CSTB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1760 390 1760 520 {}
N 1860 390 1860 520 {}
N 120 -200 2200 -200 {}
C {lab_pin.sym} 2200 -200 0 1 {name=l35 sig_type=std_logic lab=a}
C {sky130_fd_pr/res_high_po.sym} 1900 -350 0 0 {name=RLA W=0.35 L=1210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -350 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1900 -380 1900 -520 {}
N 1900 -320 1900 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -350 2 0 {name=CLA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2000 -320 2000 -200 {}
N 2000 -380 2000 -520 {}
C {sky130_fd_pr/res_high_po.sym} 2120 -440 0 0 {name=RDA W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -440 0 0 {name=l37 sig_type=std_logic lab=vss}
N 2120 -470 2120 -520 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=MLA L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -340 0 0 {name=l38 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 2120 -340 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 2120 -410 2120 -370 {}
C {lab_wire.sym} 2120 -390 0 0 {name=l40 sig_type=std_logic lab=dla}
N 2120 -310 2120 -200 {}
T {1.1 Meg: transimpedance with R1 and G} 1920 -300 0 0 0.2 0.2 {}
T {800 um, about 0.75 Meg: gm R near 3, load mismatch set by the resistor} 2140 -470 0 0 0.2 0.2 {}
T {8/8, 1 of 4 diode units: 0.25 uA, A about 165 mV lower} 2140 -260 0 0 0.2 0.2 {}
T {REPLICA, NO RF} 2500 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MC1 L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l41 sig_type=std_logic lab=vgra}
C {lab_pin.sym} 2620 0 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2620 30 2620 80 {}
N 2620 -30 2620 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 150 2 0 {name=CSC1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2600 120 2600 80 {}
C {lab_pin.sym} 2600 180 0 0 {name=l43 sig_type=std_logic lab=vgra}
C {sky130_fd_pr/nfet_01v8.sym} 2760 0 0 0 {name=MC2a L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 0 0 0 {name=l44 sig_type=std_logic lab=vgrb}
C {lab_pin.sym} 2780 0 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2780 30 2780 80 {}
N 2780 -30 2780 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 150 2 0 {name=CSC2a model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2760 120 2760 80 {}
C {lab_pin.sym} 2760 180 0 0 {name=l46 sig_type=std_logic lab=vgrb}
C {sky130_fd_pr/nfet_01v8.sym} 2920 0 0 0 {name=MC2b L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 0 0 0 {name=l47 sig_type=std_logic lab=vgrb}
C {lab_pin.sym} 2940 0 0 1 {name=l48 sig_type=std_logic lab=vss}
N 2940 30 2940 80 {}
N 2940 -30 2940 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 150 2 0 {name=CSC2b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2920 120 2920 80 {}
C {lab_pin.sym} 2920 180 0 0 {name=l49 sig_type=std_logic lab=vgrb}
C {sky130_fd_pr/nfet_01v8.sym} 3080 0 0 0 {name=MC2c L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 0 0 0 {name=l50 sig_type=std_logic lab=vgrb}
C {lab_pin.sym} 3100 0 0 1 {name=l51 sig_type=std_logic lab=vss}
N 3100 30 3100 80 {}
N 3100 -30 3100 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 150 2 0 {name=CSC2c model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 3080 120 3080 80 {}
C {lab_pin.sym} 3080 180 0 0 {name=l52 sig_type=std_logic lab=vgrb}
N 2600 80 3260 80 {}
C {lab_wire.sym} 2930 80 0 0 {name=l53 sig_type=std_logic lab=s1r}
C {sky130_fd_pr/nfet_01v8.sym} 3240 220 0 0 {name=MC5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 220 0 0 {name=l54 sig_type=std_logic lab=tgar}
C {lab_pin.sym} 3260 220 0 1 {name=l55 sig_type=std_logic lab=vss}
N 3260 190 3260 80 {}
N 3260 250 3260 300 {}
N 3260 300 3260 330 {}
N 3260 300 3360 300 {}
N 3360 300 3360 330 {}
C {lab_wire.sym} 3310 300 0 0 {name=l56 sig_type=std_logic lab=tar}
C {sky130_fd_pr/res_high_po.sym} 3260 360 0 0 {name=RSC W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3240 360 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 360 0 0 {name=CSTC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 3260 390 3260 520 {}
N 3360 390 3360 520 {}
T {units 10/2: the main pairs' current density at 4x the area, so half their mismatch; no RF reaches these gates} 2630 -80 0 0 0.2 0.2 {}
T {tails and degeneration as in the main rectifier} 3280 160 0 0 0.2 0.2 {}
T {} 3500 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MD1 L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l58 sig_type=std_logic lab=vgrb}
C {lab_pin.sym} 3620 0 0 1 {name=l59 sig_type=std_logic lab=vss}
N 3620 30 3620 80 {}
N 3620 -30 3620 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 150 2 0 {name=CSD1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 3600 120 3600 80 {}
C {lab_pin.sym} 3600 180 0 0 {name=l60 sig_type=std_logic lab=vgrb}
C {sky130_fd_pr/nfet_01v8.sym} 3760 0 0 0 {name=MD2a L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 0 0 0 {name=l61 sig_type=std_logic lab=vgra}
C {lab_pin.sym} 3780 0 0 1 {name=l62 sig_type=std_logic lab=vss}
N 3780 30 3780 80 {}
N 3780 -30 3780 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 150 2 0 {name=CSD2a model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 3760 120 3760 80 {}
C {lab_pin.sym} 3760 180 0 0 {name=l63 sig_type=std_logic lab=vgra}
C {sky130_fd_pr/nfet_01v8.sym} 3920 0 0 0 {name=MD2b L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 0 0 0 {name=l64 sig_type=std_logic lab=vgra}
C {lab_pin.sym} 3940 0 0 1 {name=l65 sig_type=std_logic lab=vss}
N 3940 30 3940 80 {}
N 3940 -30 3940 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 150 2 0 {name=CSD2b model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 3920 120 3920 80 {}
C {lab_pin.sym} 3920 180 0 0 {name=l66 sig_type=std_logic lab=vgra}
C {sky130_fd_pr/nfet_01v8.sym} 4080 0 0 0 {name=MD2c L=2 W=10 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4060 0 0 0 {name=l67 sig_type=std_logic lab=vgra}
C {lab_pin.sym} 4100 0 0 1 {name=l68 sig_type=std_logic lab=vss}
N 4100 30 4100 80 {}
N 4100 -30 4100 -520 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4080 150 2 0 {name=CSD2c model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 4080 120 4080 80 {}
C {lab_pin.sym} 4080 180 0 0 {name=l69 sig_type=std_logic lab=vgra}
N 3600 80 4260 80 {}
C {lab_wire.sym} 3930 80 0 0 {name=l70 sig_type=std_logic lab=s2r}
C {sky130_fd_pr/nfet_01v8.sym} 4240 220 0 0 {name=MD5 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 220 0 0 {name=l71 sig_type=std_logic lab=tgbr}
C {lab_pin.sym} 4260 220 0 1 {name=l72 sig_type=std_logic lab=vss}
N 4260 190 4260 80 {}
N 4260 250 4260 300 {}
N 4260 300 4260 330 {}
N 4260 300 4360 300 {}
N 4360 300 4360 330 {}
C {lab_wire.sym} 4310 300 0 0 {name=l73 sig_type=std_logic lab=tbr}
C {sky130_fd_pr/res_high_po.sym} 4260 360 0 0 {name=RSD W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4240 360 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4360 360 0 0 {name=CSTD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 4260 390 4260 520 {}
N 4360 390 4360 520 {}
N 2620 -200 4700 -200 {}
C {lab_pin.sym} 4700 -200 0 1 {name=l75 sig_type=std_logic lab=b}
C {sky130_fd_pr/res_high_po.sym} 4400 -350 0 0 {name=RLB W=0.35 L=1210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4380 -350 0 0 {name=l76 sig_type=std_logic lab=vss}
N 4400 -380 4400 -520 {}
N 4400 -320 4400 -200 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 -350 2 0 {name=CLB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 4500 -320 4500 -200 {}
N 4500 -380 4500 -520 {}
C {sky130_fd_pr/res_high_po.sym} 4620 -440 0 0 {name=RDB W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -440 0 0 {name=l77 sig_type=std_logic lab=vss}
N 4620 -470 4620 -520 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -340 0 0 {name=MLB L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -340 0 0 {name=l78 sig_type=std_logic lab=ibl}
C {lab_pin.sym} 4620 -340 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 4620 -410 4620 -370 {}
C {lab_wire.sym} 4620 -390 0 0 {name=l80 sig_type=std_logic lab=dlb}
N 4620 -310 4620 -200 {}
T {1.1 Meg: transimpedance with R1 and G} 4420 -300 0 0 0.2 0.2 {}
T {800 um, about 0.75 Meg: gm R near 3, load mismatch set by the resistor} 4640 -470 0 0 0.2 0.2 {}
T {8/8, 1 of 4 diode units: 0.25 uA, A about 165 mV lower} 4640 -260 0 0 0.2 0.2 {}
N -100 -520 4900 -520 {}
C {lab_pin.sym} -100 -520 0 0 {name=l81 sig_type=std_logic lab=vdd}
N -100 520 4900 520 {}
C {lab_pin.sym} -100 520 0 0 {name=l82 sig_type=std_logic lab=vss}
T {TAIL BIAS} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MT0 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 800 0 1 {name=l83 sig_type=std_logic lab=vss}
N 80 800 80 770 {}
N 80 770 120 770 {}
N 120 770 300 770 {}
C {lab_pin.sym} 120 770 0 0 {name=l84 sig_type=std_logic lab=ibt}
N 120 830 120 860 {}
C {lab_wire.sym} 120 845 0 0 {name=l85 sig_type=std_logic lab=t0}
C {sky130_fd_pr/res_high_po.sym} 120 890 0 0 {name=RST0 W=0.35 L=33 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 890 0 0 {name=l86 sig_type=std_logic lab=vss}
N 120 920 120 960 {}
C {lab_pin.sym} 120 960 0 0 {name=l87 sig_type=std_logic lab=vss}
T {same degeneration as the tails, 1:1} 140 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=RT0 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 800 0 0 {name=l88 sig_type=std_logic lab=vss}
N 300 770 300 770 {}
N 300 830 300 860 {}
N 300 860 900 860 {}
C {lab_pin.sym} 900 860 0 1 {name=l89 sig_type=std_logic lab=tline}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 920 0 0 {name=CT0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 400 860 400 890 {}
N 400 950 400 980 {}
C {lab_pin.sym} 400 980 0 0 {name=l90 sig_type=std_logic lab=vss}
T {line filter} 320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 950 0 0 {name=RI1 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 950 0 0 {name=l91 sig_type=std_logic lab=vss}
N 520 920 520 860 {}
N 520 980 520 1020 {}
C {lab_pin.sym} 520 1020 0 0 {name=l92 sig_type=std_logic lab=tga}
C {sky130_fd_pr/res_high_po.sym} 630 950 0 0 {name=RI2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 610 950 0 0 {name=l93 sig_type=std_logic lab=vss}
N 630 920 630 860 {}
N 630 980 630 1020 {}
C {lab_pin.sym} 630 1020 0 0 {name=l94 sig_type=std_logic lab=tgb}
C {sky130_fd_pr/res_high_po.sym} 740 950 0 0 {name=RI3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 950 0 0 {name=l95 sig_type=std_logic lab=vss}
N 740 920 740 860 {}
N 740 980 740 1020 {}
C {lab_pin.sym} 740 1020 0 0 {name=l96 sig_type=std_logic lab=tgar}
C {sky130_fd_pr/res_high_po.sym} 850 950 0 0 {name=RI4 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 830 950 0 0 {name=l97 sig_type=std_logic lab=vss}
N 850 920 850 860 {}
N 850 980 850 1020 {}
C {lab_pin.sym} 850 1020 0 0 {name=l98 sig_type=std_logic lab=tgbr}
T {100k each: isolates the injected tail gate} 520 1060 0 0 0.2 0.2 {}
T {PAIR GATE BIAS} 1200 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MG1 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 800 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1220 770 1220 740 {}
N 1180 800 1180 740 {}
N 1220 830 1220 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MG2 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 800 0 1 {name=l100 sig_type=std_logic lab=vss}
N 1380 770 1380 740 {}
N 1340 800 1340 740 {}
N 1380 830 1380 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 800 0 0 {name=MG3 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 800 0 1 {name=l101 sig_type=std_logic lab=vss}
N 1540 770 1540 740 {}
N 1500 800 1500 740 {}
N 1540 830 1540 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=MG4 L=1 W=5 nf=2 mult=1
ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'"
as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 800 0 1 {name=l102 sig_type=std_logic lab=vss}
N 1700 770 1700 740 {}
N 1660 800 1660 740 {}
N 1700 830 1700 870 {}
N 1180 740 1920 740 {}
C {lab_pin.sym} 1180 740 0 0 {name=l103 sig_type=std_logic lab=ibg}
N 1220 870 1800 870 {}
C {lab_wire.sym} 1510 870 0 0 {name=l104 sig_type=std_logic lab=gmid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 960 0 0 {name=MG0 L=0.5 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 960 0 1 {name=l105 sig_type=std_logic lab=vss}
N 1800 930 1800 870 {}
N 1760 960 1740 960 {}
N 1740 960 1740 870 {}
N 1800 990 1800 1030 {}
C {lab_pin.sym} 1800 1030 0 0 {name=l106 sig_type=std_logic lab=vss}
T {4 pair units: pair Vgs at rest} 1230 700 0 0 0.2 0.2 {}
T {lvt: tail Vds above 0.2 V, ibg pin low at ss} 1820 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 800 0 0 {name=RG0 W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 800 0 0 {name=l107 sig_type=std_logic lab=vss}
N 1920 770 1920 740 {}
N 1920 830 1920 860 {}
N 1920 860 2700 860 {}
C {lab_pin.sym} 2700 860 0 1 {name=l108 sig_type=std_logic lab=vg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 920 0 0 {name=CG0 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 2020 860 2020 890 {}
N 2020 950 2020 980 {}
C {lab_pin.sym} 2020 980 0 0 {name=l109 sig_type=std_logic lab=vss}
T {line filter} 1940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 920 0 0 {name=RGA W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 920 0 0 {name=l110 sig_type=std_logic lab=vss}
N 2200 890 2200 860 {}
N 2200 950 2200 1000 {}
N 2200 1000 2300 1000 {}
N 2300 1000 2300 1030 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1060 0 0 {name=CGA model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2300 1090 2300 1120 {}
C {lab_pin.sym} 2300 1120 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 1000 0 0 {name=l112 sig_type=std_logic lab=vgra}
C {sky130_fd_pr/res_high_po.sym} 2460 920 0 0 {name=RGB W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2440 920 0 0 {name=l113 sig_type=std_logic lab=vss}
N 2460 890 2460 860 {}
N 2460 950 2460 1000 {}
N 2460 1000 2560 1000 {}
N 2560 1000 2560 1030 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1060 0 0 {name=CGB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2560 1090 2560 1120 {}
C {lab_pin.sym} 2560 1120 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 1000 0 0 {name=l115 sig_type=std_logic lab=vgrb}
T {200k and 1.3 pF (25x25 MIM): the same bias impedance as the main gates through the balun} 2200 1160 0 0 0.2 0.2 {}
T {LOAD SOURCE DIODE} 3500 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 3520 710 0 0 {name=RDP0 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 710 0 0 {name=l116 sig_type=std_logic lab=vss}
N 3520 680 3520 650 {}
C {lab_pin.sym} 3520 650 0 0 {name=l117 sig_type=std_logic lab=vdd}
N 3520 740 3520 770 {}
C {lab_wire.sym} 3520 755 0 0 {name=l118 sig_type=std_logic lab=dp0}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=MP0 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 800 0 1 {name=l119 sig_type=std_logic lab=vdd}
N 3480 800 3480 860 {}
N 3520 830 3520 860 {}
C {sky130_fd_pr/res_high_po.sym} 3720 710 0 0 {name=RDP1 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 710 0 0 {name=l120 sig_type=std_logic lab=vss}
N 3720 680 3720 650 {}
C {lab_pin.sym} 3720 650 0 0 {name=l121 sig_type=std_logic lab=vdd}
N 3720 740 3720 770 {}
C {lab_wire.sym} 3720 755 0 0 {name=l122 sig_type=std_logic lab=dp1}
C {sky130_fd_pr/pfet_01v8.sym} 3700 800 0 0 {name=MP1 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 800 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 3680 800 3680 860 {}
N 3720 830 3720 860 {}
C {sky130_fd_pr/res_high_po.sym} 3920 710 0 0 {name=RDP2 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3900 710 0 0 {name=l124 sig_type=std_logic lab=vss}
N 3920 680 3920 650 {}
C {lab_pin.sym} 3920 650 0 0 {name=l125 sig_type=std_logic lab=vdd}
N 3920 740 3920 770 {}
C {lab_wire.sym} 3920 755 0 0 {name=l126 sig_type=std_logic lab=dp2}
C {sky130_fd_pr/pfet_01v8.sym} 3900 800 0 0 {name=MP2 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 800 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 3880 800 3880 860 {}
N 3920 830 3920 860 {}
C {sky130_fd_pr/res_high_po.sym} 4120 710 0 0 {name=RDP3 W=0.35 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4100 710 0 0 {name=l128 sig_type=std_logic lab=vss}
N 4120 680 4120 650 {}
C {lab_pin.sym} 4120 650 0 0 {name=l129 sig_type=std_logic lab=vdd}
N 4120 740 4120 770 {}
C {lab_wire.sym} 4120 755 0 0 {name=l130 sig_type=std_logic lab=dp3}
C {sky130_fd_pr/pfet_01v8.sym} 4100 800 0 0 {name=MP3 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 800 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 4080 800 4080 860 {}
N 4120 830 4120 860 {}
N 3480 860 4140 860 {}
C {lab_pin.sym} 4140 860 0 1 {name=l132 sig_type=std_logic lab=ibl}
T {4 units at 1 uA, each degenerated like the load sources} 3540 900 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -880 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -860 0 0 {name=p3 lab=tga}
C {iopin.sym} -400 -840 0 0 {name=p4 lab=tgb}
C {iopin.sym} -400 -820 0 0 {name=p5 lab=a}
C {iopin.sym} -400 -800 0 0 {name=p6 lab=b}
C {iopin.sym} -400 -780 0 0 {name=p7 lab=vg}
C {iopin.sym} -400 -760 0 0 {name=p8 lab=ibt}
C {iopin.sym} -400 -740 0 0 {name=p9 lab=ibg}
C {iopin.sym} -400 -720 0 0 {name=p10 lab=ibl}
C {iopin.sym} -400 -700 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p12 lab=vss}
