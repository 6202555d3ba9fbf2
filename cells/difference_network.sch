v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MAIN SIDE} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1a W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit 0.5 MOhm (0.35 x 501.6), R1 2 units, R2 12 units} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R1b W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 -30 0 0 {name=l4 lab=r1_1}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=inm}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2a W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=inm}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=r2_1}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
T {same unit as R1, so G = 6 exactly} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R2b W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=r2_1}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=r2_2}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R2c W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=r2_2}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=r2_3}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 0 0 0 {name=R2d W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 -30 0 0 {name=l16 lab=r2_3}
C {lab_pin.sym} 760 30 0 0 {name=l17 lab=r2_4}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=R2e W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l19 lab=r2_4}
C {lab_pin.sym} 880 30 0 0 {name=l20 lab=r2_5}
C {lab_pin.sym} 860 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2f W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l22 lab=r2_5}
C {lab_pin.sym} 1000 30 0 0 {name=l23 lab=r2_6}
C {lab_pin.sym} 980 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=R2g W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=r2_6}
C {lab_pin.sym} 1120 30 0 0 {name=l26 lab=r2_7}
C {lab_pin.sym} 1100 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=R2h W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l28 lab=r2_7}
C {lab_pin.sym} 1240 30 0 0 {name=l29 lab=r2_8}
C {sky130_fd_pr/res_high_po.sym} 1360 0 0 0 {name=R2i W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -30 0 0 {name=lr2i1 lab=r2_8}
C {lab_pin.sym} 1360 30 0 0 {name=lr2i2 lab=r2_9}
C {lab_pin.sym} 1340 0 0 0 {name=lr2i3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R2j W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 -30 0 0 {name=lr2j1 lab=r2_9}
C {lab_pin.sym} 1480 30 0 0 {name=lr2j2 lab=r2_10}
C {lab_pin.sym} 1460 0 0 0 {name=lr2j3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2k W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=lr2k1 lab=r2_10}
C {lab_pin.sym} 1600 30 0 0 {name=lr2k2 lab=r2_11}
C {lab_pin.sym} 1580 0 0 0 {name=lr2k3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 0 0 0 {name=R2l W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -30 0 0 {name=lr2l1 lab=r2_11}
C {lab_pin.sym} 1720 30 0 0 {name=lr2l2 lab=out}
C {lab_pin.sym} 1700 0 0 0 {name=lr2l3 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2 model=cap_mim_m3_1 W=6.5 L=9.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l31 lab=inm}
C {lab_pin.sym} 400 230 0 0 {name=l32 lab=out}
T {0.12 pF: R2 C2 0.7 us envelope pole, sized with Cc
for a step settled within 2% after 2.2 us and
no undershoot after a -30 dBm burst} 420 180 0 0 0.2 0.2 {}
T {REPLICA SIDE} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R3a W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=b}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=r3_1}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=vss}
T {R1', identical to R1} 20 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 600 0 0 {name=R3b W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 120 570 0 0 {name=l36 lab=r3_1}
C {lab_pin.sym} 120 630 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 100 600 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R4a W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=r4_1}
C {lab_pin.sym} 380 600 0 0 {name=l41 lab=vss}
T {R2', identical to R2} 420 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R4b W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 0 0 {name=l42 lab=r4_1}
C {lab_pin.sym} 520 630 0 0 {name=l43 lab=r4_2}
C {lab_pin.sym} 500 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 600 0 0 {name=R4c W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 570 0 0 {name=l45 lab=r4_2}
C {lab_pin.sym} 640 630 0 0 {name=l46 lab=r4_3}
C {lab_pin.sym} 620 600 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 600 0 0 {name=R4d W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 570 0 0 {name=l48 lab=r4_3}
C {lab_pin.sym} 760 630 0 0 {name=l49 lab=r4_4}
C {lab_pin.sym} 740 600 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 600 0 0 {name=R4e W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 570 0 0 {name=l51 lab=r4_4}
C {lab_pin.sym} 880 630 0 0 {name=l52 lab=r4_5}
C {lab_pin.sym} 860 600 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R4f W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l54 lab=r4_5}
C {lab_pin.sym} 1000 630 0 0 {name=l55 lab=r4_6}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 600 0 0 {name=R4g W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 570 0 0 {name=l57 lab=r4_6}
C {lab_pin.sym} 1120 630 0 0 {name=l58 lab=r4_7}
C {lab_pin.sym} 1100 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=R4h W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 570 0 0 {name=l60 lab=r4_7}
C {lab_pin.sym} 1240 630 0 0 {name=l61 lab=r4_8}
C {sky130_fd_pr/res_high_po.sym} 1360 600 0 0 {name=R4i W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 570 0 0 {name=lr4i1 lab=r4_8}
C {lab_pin.sym} 1360 630 0 0 {name=lr4i2 lab=r4_9}
C {lab_pin.sym} 1340 600 0 0 {name=lr4i3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 600 0 0 {name=R4j W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1480 570 0 0 {name=lr4j1 lab=r4_9}
C {lab_pin.sym} 1480 630 0 0 {name=lr4j2 lab=r4_10}
C {lab_pin.sym} 1460 600 0 0 {name=lr4j3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R4k W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=lr4k1 lab=r4_10}
C {lab_pin.sym} 1600 630 0 0 {name=lr4k2 lab=r4_11}
C {lab_pin.sym} 1580 600 0 0 {name=lr4k3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 600 0 0 {name=R4l W=0.35 L=501.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 570 0 0 {name=lr4l1 lab=r4_11}
C {lab_pin.sym} 1720 630 0 0 {name=lr4l2 lab=vbase}
C {lab_pin.sym} 1700 600 0 0 {name=lr4l3 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C3 model=cap_mim_m3_1 W=6.5 L=9.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l63 lab=inp}
C {lab_pin.sym} 400 830 0 0 {name=l64 lab=vbase}
T {C2', identical to C2} 420 780 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vbase}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=inm}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=inp}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
