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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode, 10 uA; two interleaved halves as drawn} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {gate feed, no DC current} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=0.68 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {floor current, sets the slow end; two halves as drawn} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VCTRL}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {control, long L for a gentle K} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 L=0.35 W=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VP}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {p diode, two halves as drawn} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=2 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=VN}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VQ}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {copies VQ to the n diode; same size as M10, so the pair needs no match to the starvers and its 16 um2 each hold it to about 4 mV sigma; two halves as drawn} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.75 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VN}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {n diode: 7 times the area of a 0.5 x 0.25 diode, whose 25 mV sigma spread the slow end; at this W and L the starvers' n current at VCTRL 0.85 V is within 5% of that diode's at tt} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=VDD}
T {VP decoupled to VDD} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l31 lab=VN}
C {lab_pin.sym} 800 330 0 0 {name=l32 lab=VSS}
T {VN decoupled to VSS} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=1 W=0.68 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=VQ}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=NBIAS}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=VSS}
T {floor copy for the n path, as M3; two halves as drawn} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 L=2 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=VQ}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 1620 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l40 lab=VSS}
T {control copy for the n path, as M4} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M10 L=2 W=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 330 0 0 {name=l41 lab=VQ}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=VQ}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=VDD}
T {n path's own p diode: the n side no longer copies VP through a pair of 0.5 x 0.35 um pfets of 27 mV sigma each; long L, because only M6 has to match it; two halves as drawn} 1940 350 0 0 0.2 0.2 {}
