v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 80 0 0 {name=p2 lab=CAP_RSTN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=VSS}
T {0.5 pF, bottom plate on VSS} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VCTRL}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=CAP_RSTN}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VDD}
T {reset to the fast end} 340 50 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
