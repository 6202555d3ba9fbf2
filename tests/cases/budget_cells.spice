* Two cells in the form of build/xschem netlists, for the offset budget's parser
.subckt rectifier_core a b vdd vss
XMA1 a g1 s vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=2 ad='int((nf+2)/2) * W/nf * 0.29' as='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMA2a vdd g2 s vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=2 mult=1 m=1
XMA2b vdd g2 s vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=2 mult=1 m=1
XMLA0 a ibl vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=8 nf=2 mult=1 m=1
XRLA a vdd vss sky130_fd_pr__res_high_po W=0.35 L=1210 mult=1 m=1
CWA a vss 15f m=1
.ends
.subckt opamp inp inm out vdd vss
XM1 d1 inm tail vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 mult=1 m=1
XM2 x1 inp tail vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 mult=1 m=1
XM5 tail ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
.ends
