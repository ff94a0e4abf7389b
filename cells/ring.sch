v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=EN}
C {ipin.sym} -600 40 0 0 {name=p2 lab=DITHER}
C {ipin.sym} -600 80 0 0 {name=p3 lab=TRIM}
C {ipin.sym} -600 120 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -600 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {enable inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 20 180 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {enable inverter} -60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 150 0 0 {name=M3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 120 0 0 {name=l9 lab=x}
C {lab_pin.sym} 270 180 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 230 150 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 270 150 0 0 {name=l12 lab=VSS}
T {copy of the NBIAS diode, 10 uA} 190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M4 L=5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 120 0 0 {name=l13 lab=xd}
C {lab_pin.sym} 520 180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 480 150 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} 520 150 0 0 {name=l16 lab=VSS}
T {dither leg, W/L 1/20 of M3} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l18 lab=xd}
C {lab_pin.sym} 480 0 0 0 {name=l19 lab=DITHER}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VSS}
T {dither switch} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=M6 L=5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 120 0 0 {name=l21 lab=xt}
C {lab_pin.sym} 770 180 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 730 150 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 770 150 0 0 {name=l24 lab=VSS}
T {trim leg, W/L 1/10 of M3} 690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 770 30 0 0 {name=l26 lab=xt}
C {lab_pin.sym} 730 0 0 0 {name=l27 lab=TRIM}
C {lab_pin.sym} 770 0 0 0 {name=l28 lab=VSS}
T {trim switch} 690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -30 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 270 30 0 0 {name=l30 lab=x}
C {lab_pin.sym} 230 0 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 270 0 0 0 {name=l32 lab=VSS}
T {enable switch} 190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -180 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -120 0 0 {name=l34 lab=e1}
C {lab_pin.sym} 980 -150 0 0 {name=l35 lab=ENB}
C {lab_pin.sym} 1020 -150 0 0 {name=l36 lab=VDD}
T {same drop as a stage switch} 940 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=e1}
C {lab_pin.sym} 1020 30 0 0 {name=l38 lab=VP}
C {lab_pin.sym} 980 0 0 0 {name=l39 lab=VP}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=VDD}
T {p diode, unit of the starvers} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 120 0 0 {name=l41 lab=VP}
C {lab_pin.sym} 1020 180 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 980 150 0 0 {name=l43 lab=ENB}
C {lab_pin.sym} 1020 150 0 0 {name=l44 lab=VSS}
T {holds VP low when off} 940 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -150 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -180 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1270 -120 0 0 {name=l46 lab=e2}
C {lab_pin.sym} 1230 -150 0 0 {name=l47 lab=ENB}
C {lab_pin.sym} 1270 -150 0 0 {name=l48 lab=VDD}
T {same drop as a stage switch} 1190 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -30 0 0 {name=l49 lab=e2}
C {lab_pin.sym} 1270 30 0 0 {name=l50 lab=VN}
C {lab_pin.sym} 1230 0 0 0 {name=l51 lab=VP}
C {lab_pin.sym} 1270 0 0 0 {name=l52 lab=VDD}
T {p unit, feeds the n diode} 1190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -180 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 -120 0 0 {name=l54 lab=VN}
C {lab_pin.sym} 1480 -150 0 0 {name=l55 lab=EN}
C {lab_pin.sym} 1520 -150 0 0 {name=l56 lab=VDD}
T {holds VN high when off} 1440 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=VN}
C {lab_pin.sym} 1520 30 0 0 {name=l58 lab=e3}
C {lab_pin.sym} 1480 0 0 0 {name=l59 lab=VN}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=VSS}
T {n diode, unit of the starvers} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 120 0 0 {name=l61 lab=e3}
C {lab_pin.sym} 1520 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 1520 150 0 0 {name=l64 lab=VSS}
T {same drop as a stage switch} 1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 0 {name=l65 lab=VP}
C {lab_pin.sym} 1750 30 0 0 {name=l66 lab=VDD}
T {VP decoupling, 50 fF} 1690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l67 lab=VN}
C {lab_pin.sym} 2000 30 0 0 {name=l68 lab=VSS}
T {VN decoupling, 50 fF} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l70 lab=p1}
C {lab_pin.sym} -20 500 0 0 {name=l71 lab=nx}
C {lab_pin.sym} 20 500 0 0 {name=l72 lab=VDD}
T {switch at the rail, no charge sharing} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 620 0 0 {name=l73 lab=p1}
C {lab_pin.sym} 20 680 0 0 {name=l74 lab=m1}
C {lab_pin.sym} -20 650 0 0 {name=l75 lab=VP}
C {lab_pin.sym} 20 650 0 0 {name=l76 lab=VDD}
T {starver, 10 uA} -60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l77 lab=m1}
C {lab_pin.sym} 20 830 0 0 {name=l78 lab=q1}
C {lab_pin.sym} -20 800 0 0 {name=l79 lab=VN}
C {lab_pin.sym} 20 800 0 0 {name=l80 lab=VSS}
T {starver, 10 uA} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 920 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 20 980 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -20 950 0 0 {name=l83 lab=nx}
C {lab_pin.sym} 20 950 0 0 {name=l84 lab=VSS}
T {switch at the rail, no charge sharing} -60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 650 0 0 {name=M21 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 620 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 270 680 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 230 650 0 0 {name=l87 lab=m1}
C {lab_pin.sym} 270 650 0 0 {name=l88 lab=VDD}
T {restorer, L sets the stage C} 190 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=M22 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 770 0 0 {name=l89 lab=a1}
C {lab_pin.sym} 270 830 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 230 800 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 270 800 0 0 {name=l92 lab=VSS}
T {restorer, L sets the stage C} 190 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 470 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 520 530 0 0 {name=l94 lab=p2}
C {lab_pin.sym} 480 500 0 0 {name=l95 lab=a1}
C {lab_pin.sym} 520 500 0 0 {name=l96 lab=VDD}
T {switch at the rail, no charge sharing} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 650 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 620 0 0 {name=l97 lab=p2}
C {lab_pin.sym} 520 680 0 0 {name=l98 lab=m2}
C {lab_pin.sym} 480 650 0 0 {name=l99 lab=VP}
C {lab_pin.sym} 520 650 0 0 {name=l100 lab=VDD}
T {starver, 10 uA} 440 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M25 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 770 0 0 {name=l101 lab=m2}
C {lab_pin.sym} 520 830 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 480 800 0 0 {name=l103 lab=VN}
C {lab_pin.sym} 520 800 0 0 {name=l104 lab=VSS}
T {starver, 10 uA} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 920 0 0 {name=l105 lab=q2}
C {lab_pin.sym} 520 980 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 480 950 0 0 {name=l107 lab=a1}
C {lab_pin.sym} 520 950 0 0 {name=l108 lab=VSS}
T {switch at the rail, no charge sharing} 440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 650 0 0 {name=M27 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 620 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 770 680 0 0 {name=l110 lab=a2}
C {lab_pin.sym} 730 650 0 0 {name=l111 lab=m2}
C {lab_pin.sym} 770 650 0 0 {name=l112 lab=VDD}
T {restorer, L sets the stage C} 690 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=M28 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 770 0 0 {name=l113 lab=a2}
C {lab_pin.sym} 770 830 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 730 800 0 0 {name=l115 lab=m2}
C {lab_pin.sym} 770 800 0 0 {name=l116 lab=VSS}
T {restorer, L sets the stage C} 690 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1020 530 0 0 {name=l118 lab=p3}
C {lab_pin.sym} 980 500 0 0 {name=l119 lab=a2}
C {lab_pin.sym} 1020 500 0 0 {name=l120 lab=VDD}
T {switch at the rail, no charge sharing} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=M30 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 620 0 0 {name=l121 lab=p3}
C {lab_pin.sym} 1020 680 0 0 {name=l122 lab=m3}
C {lab_pin.sym} 980 650 0 0 {name=l123 lab=VP}
C {lab_pin.sym} 1020 650 0 0 {name=l124 lab=VDD}
T {starver, 10 uA} 940 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M31 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 0 {name=l125 lab=m3}
C {lab_pin.sym} 1020 830 0 0 {name=l126 lab=q3}
C {lab_pin.sym} 980 800 0 0 {name=l127 lab=VN}
C {lab_pin.sym} 1020 800 0 0 {name=l128 lab=VSS}
T {starver, 10 uA} 940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 920 0 0 {name=l129 lab=q3}
C {lab_pin.sym} 1020 980 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 980 950 0 0 {name=l131 lab=a2}
C {lab_pin.sym} 1020 950 0 0 {name=l132 lab=VSS}
T {switch at the rail, no charge sharing} 940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 650 0 0 {name=M33 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 620 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1270 680 0 0 {name=l134 lab=a3}
C {lab_pin.sym} 1230 650 0 0 {name=l135 lab=m3}
C {lab_pin.sym} 1270 650 0 0 {name=l136 lab=VDD}
T {restorer, L sets the stage C} 1190 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=M34 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 770 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 1270 830 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1230 800 0 0 {name=l139 lab=m3}
C {lab_pin.sym} 1270 800 0 0 {name=l140 lab=VSS}
T {restorer, L sets the stage C} 1190 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l142 lab=p4}
C {lab_pin.sym} 1480 500 0 0 {name=l143 lab=a3}
C {lab_pin.sym} 1520 500 0 0 {name=l144 lab=VDD}
T {switch at the rail, no charge sharing} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 650 0 0 {name=M36 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 620 0 0 {name=l145 lab=p4}
C {lab_pin.sym} 1520 680 0 0 {name=l146 lab=m4}
C {lab_pin.sym} 1480 650 0 0 {name=l147 lab=VP}
C {lab_pin.sym} 1520 650 0 0 {name=l148 lab=VDD}
T {starver, 10 uA} 1440 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M37 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=m4}
C {lab_pin.sym} 1520 830 0 0 {name=l150 lab=q4}
C {lab_pin.sym} 1480 800 0 0 {name=l151 lab=VN}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=VSS}
T {starver, 10 uA} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 950 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 920 0 0 {name=l153 lab=q4}
C {lab_pin.sym} 1520 980 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1480 950 0 0 {name=l155 lab=a3}
C {lab_pin.sym} 1520 950 0 0 {name=l156 lab=VSS}
T {switch at the rail, no charge sharing} 1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 650 0 0 {name=M39 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 620 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1770 680 0 0 {name=l158 lab=a4}
C {lab_pin.sym} 1730 650 0 0 {name=l159 lab=m4}
C {lab_pin.sym} 1770 650 0 0 {name=l160 lab=VDD}
T {restorer, L sets the stage C} 1690 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 800 0 0 {name=M40 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 770 0 0 {name=l161 lab=a4}
C {lab_pin.sym} 1770 830 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1730 800 0 0 {name=l163 lab=m4}
C {lab_pin.sym} 1770 800 0 0 {name=l164 lab=VSS}
T {restorer, L sets the stage C} 1690 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 470 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 2020 530 0 0 {name=l166 lab=p5}
C {lab_pin.sym} 1980 500 0 0 {name=l167 lab=a4}
C {lab_pin.sym} 2020 500 0 0 {name=l168 lab=VDD}
T {switch at the rail, no charge sharing} 1940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 650 0 0 {name=M42 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 620 0 0 {name=l169 lab=p5}
C {lab_pin.sym} 2020 680 0 0 {name=l170 lab=m5}
C {lab_pin.sym} 1980 650 0 0 {name=l171 lab=VP}
C {lab_pin.sym} 2020 650 0 0 {name=l172 lab=VDD}
T {starver, 10 uA} 1940 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M43 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 770 0 0 {name=l173 lab=m5}
C {lab_pin.sym} 2020 830 0 0 {name=l174 lab=q5}
C {lab_pin.sym} 1980 800 0 0 {name=l175 lab=VN}
C {lab_pin.sym} 2020 800 0 0 {name=l176 lab=VSS}
T {starver, 10 uA} 1940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 950 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 920 0 0 {name=l177 lab=q5}
C {lab_pin.sym} 2020 980 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 1980 950 0 0 {name=l179 lab=a4}
C {lab_pin.sym} 2020 950 0 0 {name=l180 lab=VSS}
T {switch at the rail, no charge sharing} 1940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 650 0 0 {name=M45 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 620 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2270 680 0 0 {name=l182 lab=a5}
C {lab_pin.sym} 2230 650 0 0 {name=l183 lab=m5}
C {lab_pin.sym} 2270 650 0 0 {name=l184 lab=VDD}
T {restorer, L sets the stage C} 2190 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 800 0 0 {name=M46 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 770 0 0 {name=l185 lab=a5}
C {lab_pin.sym} 2270 830 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 2230 800 0 0 {name=l187 lab=m5}
C {lab_pin.sym} 2270 800 0 0 {name=l188 lab=VSS}
T {restorer, L sets the stage C} 2190 850 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1280 0 0 {name=l189 lab=EN}
C {lab_pin.sym} -60 1320 0 0 {name=l190 lab=a5}
C {lab_pin.sym} 60 1300 0 0 {name=l191 lab=nx}
T {enable gate closes the loop} -60 1350 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 300 1300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 1300 0 0 {name=l192 lab=nx}
C {lab_pin.sym} 340 1300 0 0 {name=l193 lab=OUT}
T {keeps the OUT load off the loop} 240 1350 0 0 0.2 0.2 {}
T {Each stage ramps its output at the starved current until the restorer trips, so the rise and fall} 0 1750 0 0 0.2 0.2 {}
T {ramps of a stage add up to a full swing and the period is close to 5 C VDD / I whatever the thresholds.} 0 1780 0 0 0.2 0.2 {}
T {The starving current is a copy of IBIAS, so the frequency holds over temperature.} 0 1810 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=Cw1 value=0.5f m=1}
C {lab_pin.sym} 600 1270 0 0 {name=l194 lab=ENB}
C {lab_pin.sym} 600 1330 0 0 {name=l195 lab=VSS}
C {capa.sym} 700 1300 0 0 {name=Cw2 value=0.5f m=1}
C {lab_pin.sym} 700 1270 0 0 {name=l196 lab=x}
C {lab_pin.sym} 700 1330 0 0 {name=l197 lab=VSS}
C {capa.sym} 800 1300 0 0 {name=Cw3 value=0.5f m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l198 lab=xd}
C {lab_pin.sym} 800 1330 0 0 {name=l199 lab=VSS}
C {capa.sym} 900 1300 0 0 {name=Cw4 value=0.5f m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l200 lab=xt}
C {lab_pin.sym} 900 1330 0 0 {name=l201 lab=VSS}
C {capa.sym} 1000 1300 0 0 {name=Cw5 value=0.5f m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l202 lab=e1}
C {lab_pin.sym} 1000 1330 0 0 {name=l203 lab=VSS}
C {capa.sym} 1100 1300 0 0 {name=Cw6 value=0.5f m=1}
C {lab_pin.sym} 1100 1270 0 0 {name=l204 lab=e2}
C {lab_pin.sym} 1100 1330 0 0 {name=l205 lab=VSS}
C {capa.sym} 1200 1300 0 0 {name=Cw7 value=0.5f m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l206 lab=e3}
C {lab_pin.sym} 1200 1330 0 0 {name=l207 lab=VSS}
C {capa.sym} 1300 1300 0 0 {name=Cw8 value=0.5f m=1}
C {lab_pin.sym} 1300 1270 0 0 {name=l208 lab=p1}
C {lab_pin.sym} 1300 1330 0 0 {name=l209 lab=VSS}
C {capa.sym} 1400 1300 0 0 {name=Cw9 value=0.5f m=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l210 lab=p2}
C {lab_pin.sym} 1400 1330 0 0 {name=l211 lab=VSS}
C {capa.sym} 1500 1300 0 0 {name=Cw10 value=0.5f m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l212 lab=p3}
C {lab_pin.sym} 1500 1330 0 0 {name=l213 lab=VSS}
C {capa.sym} 600 1450 0 0 {name=Cw11 value=0.5f m=1}
C {lab_pin.sym} 600 1420 0 0 {name=l214 lab=p4}
C {lab_pin.sym} 600 1480 0 0 {name=l215 lab=VSS}
C {capa.sym} 700 1450 0 0 {name=Cw12 value=0.5f m=1}
C {lab_pin.sym} 700 1420 0 0 {name=l216 lab=p5}
C {lab_pin.sym} 700 1480 0 0 {name=l217 lab=VSS}
C {capa.sym} 800 1450 0 0 {name=Cw13 value=0.5f m=1}
C {lab_pin.sym} 800 1420 0 0 {name=l218 lab=q1}
C {lab_pin.sym} 800 1480 0 0 {name=l219 lab=VSS}
C {capa.sym} 900 1450 0 0 {name=Cw14 value=0.5f m=1}
C {lab_pin.sym} 900 1420 0 0 {name=l220 lab=q2}
C {lab_pin.sym} 900 1480 0 0 {name=l221 lab=VSS}
C {capa.sym} 1000 1450 0 0 {name=Cw15 value=0.5f m=1}
C {lab_pin.sym} 1000 1420 0 0 {name=l222 lab=q3}
C {lab_pin.sym} 1000 1480 0 0 {name=l223 lab=VSS}
C {capa.sym} 1100 1450 0 0 {name=Cw16 value=0.5f m=1}
C {lab_pin.sym} 1100 1420 0 0 {name=l224 lab=q4}
C {lab_pin.sym} 1100 1480 0 0 {name=l225 lab=VSS}
C {capa.sym} 1200 1450 0 0 {name=Cw17 value=0.5f m=1}
C {lab_pin.sym} 1200 1420 0 0 {name=l226 lab=q5}
C {lab_pin.sym} 1200 1480 0 0 {name=l227 lab=VSS}
C {capa.sym} 1300 1450 0 0 {name=Cw18 value=1f m=1}
C {lab_pin.sym} 1300 1420 0 0 {name=l228 lab=nx}
C {lab_pin.sym} 1300 1480 0 0 {name=l229 lab=VSS}
C {capa.sym} 1400 1450 0 0 {name=Cw19 value=1f m=1}
C {lab_pin.sym} 1400 1420 0 0 {name=l230 lab=m1}
C {lab_pin.sym} 1400 1480 0 0 {name=l231 lab=VSS}
C {capa.sym} 1500 1450 0 0 {name=Cw20 value=1f m=1}
C {lab_pin.sym} 1500 1420 0 0 {name=l232 lab=m2}
C {lab_pin.sym} 1500 1480 0 0 {name=l233 lab=VSS}
C {capa.sym} 600 1600 0 0 {name=Cw21 value=1f m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l234 lab=m3}
C {lab_pin.sym} 600 1630 0 0 {name=l235 lab=VSS}
C {capa.sym} 700 1600 0 0 {name=Cw22 value=1f m=1}
C {lab_pin.sym} 700 1570 0 0 {name=l236 lab=m4}
C {lab_pin.sym} 700 1630 0 0 {name=l237 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=Cw23 value=1f m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l238 lab=m5}
C {lab_pin.sym} 800 1630 0 0 {name=l239 lab=VSS}
C {capa.sym} 900 1600 0 0 {name=Cw24 value=1f m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l240 lab=a1}
C {lab_pin.sym} 900 1630 0 0 {name=l241 lab=VSS}
C {capa.sym} 1000 1600 0 0 {name=Cw25 value=1f m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l242 lab=a2}
C {lab_pin.sym} 1000 1630 0 0 {name=l243 lab=VSS}
C {capa.sym} 1100 1600 0 0 {name=Cw26 value=1f m=1}
C {lab_pin.sym} 1100 1570 0 0 {name=l244 lab=a3}
C {lab_pin.sym} 1100 1630 0 0 {name=l245 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=Cw27 value=1f m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l246 lab=a4}
C {lab_pin.sym} 1200 1630 0 0 {name=l247 lab=VSS}
C {capa.sym} 1300 1600 0 0 {name=Cw28 value=1f m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l248 lab=a5}
C {lab_pin.sym} 1300 1630 0 0 {name=l249 lab=VSS}
C {capa.sym} 1400 1600 0 0 {name=Cw29 value=3f m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l250 lab=VP}
C {lab_pin.sym} 1400 1630 0 0 {name=l251 lab=VSS}
C {capa.sym} 1500 1600 0 0 {name=Cw30 value=3f m=1}
C {lab_pin.sym} 1500 1570 0 0 {name=l252 lab=VN}
C {lab_pin.sym} 1500 1630 0 0 {name=l253 lab=VSS}
C {capa.sym} 600 1750 0 0 {name=Cw31 value=2f m=1}
C {lab_pin.sym} 600 1720 0 0 {name=l254 lab=OUT}
C {lab_pin.sym} 600 1780 0 0 {name=l255 lab=VSS}
