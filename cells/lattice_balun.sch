v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ind.sym} 0 0 0 0 {name=L1 m=1 value=23n}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=l1m}
T {band-centred lattice arm, off core} 20 -20 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=RL1 m=1 value=47.7}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=l1m}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=l1b}
T {L1 loss, Q = 10 at 3.3 GHz} 20 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CB1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=l1b}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=inp}
T {DC block, 1.3 pF: sized with the replica gate capacitors for power-up} 20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=rfin}
C {lab_pin.sym} 260 30 0 0 {name=l8 lab=inn}
T {lattice arm, gate load takes the other C} 280 -20 0 0 0.2 0.2 {}
C {ind.sym} 520 0 0 0 {name=L2 m=1 value=12n}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=l2m}
T {lattice arm to ground} 540 -20 0 0 0.2 0.2 {}
C {res.sym} 520 200 0 0 {name=RL2 m=1 value=24.9}
C {lab_pin.sym} 520 170 0 0 {name=l11 lab=l2m}
C {lab_pin.sym} 520 230 0 0 {name=l12 lab=l2b}
T {L2 loss, Q = 10 at 3.3 GHz} 540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CB2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l13 lab=l2b}
C {lab_pin.sym} 520 430 0 0 {name=l14 lab=vss}
T {DC block, 1.3 pF} 540 380 0 0 0.2 0.2 {}
C {capa.sym} 160 100 0 0 {name=CP1 m=1 value=\{inductor_cpar1\}}
C {lab_pin.sym} 160 70 0 0 {name=l21 lab=rfin}
C {lab_pin.sym} 160 130 0 0 {name=l22 lab=l1b}
T {self-capacitance of L1, set by the global inductor_cpar1 (0 in the rows)} 180 90 0 0 0.2 0.2 {}
C {capa.sym} 680 100 0 0 {name=CP2 m=1 value=\{inductor_cpar2\}}
C {lab_pin.sym} 680 70 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 680 130 0 0 {name=l24 lab=l2b}
T {self-capacitance of L2} 700 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RFP W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l15 lab=vg}
C {lab_pin.sym} 780 30 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 760 0 0 0 {name=l17 lab=vss}
T {200k: far above the 10k resonant load} 800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=RFN W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 170 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 780 230 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 760 200 0 0 {name=l20 lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vg}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
