v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 80 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 120 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VCTRL}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.7 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=sink}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VSS}
T {5 uA sink, W L sized so its leftover charge cancels M7} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=sink}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=DN}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VSS}
T {DN switch at the rail, small drop} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1.7 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=nref}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
T {matches M1, feeds the p mirror} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=nref}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=VSS}
T {copy of M2, always on} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=pgate}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=pref}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=VDD}
T {p diode, matches M7} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l27 lab=pref}
C {lab_pin.sym} 1980 0 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2020 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l30 lab=VDD}
T {copy of M8, always on} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=VCTRL}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=source}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VDD}
T {5 uA source} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=source}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=up_n}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=VDD}
T {UP switch at the rail, small drop} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 330 0 0 {name=l39 lab=up_n}
C {lab_pin.sym} 780 300 0 0 {name=l40 lab=UP}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l42 lab=VDD}
T {UP inverter} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=up_n}
C {lab_pin.sym} 1180 300 0 0 {name=l44 lab=UP}
C {lab_pin.sym} 1220 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l46 lab=VSS}
T {UP inverter} 1140 350 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l47 lab=sink}
C {lab_pin.sym} 1600 330 0 0 {name=l48 lab=VSS}
C {capa.sym} 2000 300 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l49 lab=nref}
C {lab_pin.sym} 2000 330 0 0 {name=l50 lab=VSS}
C {capa.sym} 0 600 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l51 lab=pgate}
C {lab_pin.sym} 0 630 0 0 {name=l52 lab=VSS}
C {capa.sym} 400 600 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 400 570 0 0 {name=l53 lab=pref}
C {lab_pin.sym} 400 630 0 0 {name=l54 lab=VSS}
C {capa.sym} 800 600 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=source}
C {lab_pin.sym} 800 630 0 0 {name=l56 lab=VSS}
C {capa.sym} 1200 600 0 0 {name=Cw6 value=1f m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l57 lab=up_n}
C {lab_pin.sym} 1200 630 0 0 {name=l58 lab=VSS}
