v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CI1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tgb}
T {about 11x tail Cg, drives the tail in antiphase to its small gate} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CI2 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=tga}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=tga}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tgb}
