v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IN}
C {opin.sym} -400 80 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VP}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=VP}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=VDD}
T {starve, 5x the bias diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 420 0 0 0 {name=l14 lab=VDD}
T {switch, sets the trip point} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=bottom}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
T {switch, small input load} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.25 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=bottom}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VN}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=VSS}
T {starve, 5x the bias diode} 1140 50 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=0.5f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=top}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=Cw2 value=0.5f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l25 lab=bottom}
C {lab_pin.sym} 2000 30 0 0 {name=l26 lab=VSS}
C {capa.sym} 0 300 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 0 330 0 0 {name=l28 lab=VSS}
