v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VCTRL}
C {opin.sym} -400 120 0 0 {name=p3 lab=VN}
C {opin.sym} -400 160 0 0 {name=p4 lab=VP}
C {opin.sym} -400 200 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VSS}
T {reference diode, 10 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=VSS}
T {gate feed, no DC current} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=VP}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=NBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=VSS}
T {floor current, bounds the slow end} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=VP}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VCTRL}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=VSS}
T {control, long L for a gentle K} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.25 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 0 {name=l24 lab=VP}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VP}
C {lab_pin.sym} 1620 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l27 lab=VDD}
T {p diode, a fifth of a starve device} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.25 W=0.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l28 lab=VN}
C {lab_pin.sym} 1980 0 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 2020 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l31 lab=VDD}
T {copies the sum to the n side} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l32 lab=VN}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=VN}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l35 lab=VSS}
T {n diode, a fifth of a starve device} -60 350 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l36 lab=VP}
C {lab_pin.sym} 400 330 0 0 {name=l37 lab=VSS}
C {capa.sym} 800 300 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l38 lab=VN}
C {lab_pin.sym} 800 330 0 0 {name=l39 lab=VSS}
C {capa.sym} 1200 300 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l40 lab=NBIAS}
C {lab_pin.sym} 1200 330 0 0 {name=l41 lab=VSS}
C {capa.sym} 1600 300 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 1600 330 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l44 lab=VP}
C {lab_pin.sym} 0 630 0 0 {name=l45 lab=VDD}
T {VP decoupled to VDD, its noise sets the jitter} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l46 lab=VN}
C {lab_pin.sym} 400 630 0 0 {name=l47 lab=VSS}
T {VN decoupled to VSS} 340 650 0 0 0.2 0.2 {}
