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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.7 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sink}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {sink unit, 2.5 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1.7 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=sink}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {sink unit, 2.5 uA} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1.7 W=0.85 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {one unit feeds the p diode} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {p diode unit} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=source}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {source unit, twice the diode} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=source}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {source unit, twice the diode} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=source}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=up_n}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VCTRL}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {UP steers source to VCTRL} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=source}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=UP}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=vdum}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
T {source to dummy node} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=VCTRL}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=dn_p}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=sink}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
T {DN steers sink to VCTRL} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vdum}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=dn_n}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=sink}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {sink to dummy node} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=UP}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=up_n}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VDD}
T {UP inverter} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=up_n}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=UP}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=VSS}
T {UP inverter} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=DN}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=dn_n}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=VDD}
T {DN inverter} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=dn_n}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=DN}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=VSS}
T {DN inverter} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=dn_n}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=dn_p}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=VDD}
T {copy of the UP inverter} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 0 {name=l61 lab=dn_p}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=dn_n}
C {lab_pin.sym} 2020 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l64 lab=VSS}
T {copy of the UP inverter} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=DN}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=VDD}
T {DN gets the M8 gate load} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 870 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=up_n}
C {lab_pin.sym} 420 930 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=VSS}
T {up_n gets the M9 gate load} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=dn_p}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=VDD}
T {dn_p gets the M7 gate load} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M20 L=1.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l77 lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=NBIAS}
C {lab_pin.sym} 20 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=VSS}
T {1.2 uA tail} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 0 {name=l81 lab=amp}
C {lab_pin.sym} 380 1200 0 0 {name=l82 lab=VCTRL}
C {lab_pin.sym} 420 1230 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 420 1200 0 0 {name=l84 lab=VSS}
T {low Vt pair for VCTRL down to 0.5 V} 340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 0 {name=l85 lab=vdum}
C {lab_pin.sym} 780 1200 0 0 {name=l86 lab=vdum}
C {lab_pin.sym} 820 1230 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 820 1200 0 0 {name=l88 lab=VSS}
T {low Vt pair for VCTRL down to 0.5 V} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M23 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=amp}
C {lab_pin.sym} 1220 1230 0 0 {name=l91 lab=amp}
C {lab_pin.sym} 1220 1200 0 0 {name=l92 lab=VDD}
T {mirror load} 1140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M24 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l94 lab=amp}
C {lab_pin.sym} 1620 1230 0 0 {name=l95 lab=vdum}
C {lab_pin.sym} 1620 1200 0 0 {name=l96 lab=VDD}
T {mirror load} 1540 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l97 lab=vdum}
C {lab_pin.sym} 0 1530 0 0 {name=l98 lab=VSS}
T {100 fF holds vdum through an event} -60 1550 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l99 lab=sink}
C {lab_pin.sym} 400 1530 0 0 {name=l100 lab=VSS}
C {capa.sym} 800 1500 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l101 lab=source}
C {lab_pin.sym} 800 1530 0 0 {name=l102 lab=VSS}
C {capa.sym} 1200 1500 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l103 lab=pgate}
C {lab_pin.sym} 1200 1530 0 0 {name=l104 lab=VSS}
C {capa.sym} 1600 1500 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l105 lab=up_n}
C {lab_pin.sym} 1600 1530 0 0 {name=l106 lab=VSS}
C {capa.sym} 2000 1500 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l107 lab=dn_n}
C {lab_pin.sym} 2000 1530 0 0 {name=l108 lab=VSS}
C {capa.sym} 2400 1500 0 0 {name=Cw6 value=1f m=1}
C {lab_pin.sym} 2400 1470 0 0 {name=l109 lab=dn_p}
C {lab_pin.sym} 2400 1530 0 0 {name=l110 lab=VSS}
C {capa.sym} 2800 1500 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l111 lab=vdum}
C {lab_pin.sym} 2800 1530 0 0 {name=l112 lab=VSS}
C {capa.sym} 3200 1500 0 0 {name=Cw8 value=1f m=1}
C {lab_pin.sym} 3200 1470 0 0 {name=l113 lab=amp}
C {lab_pin.sym} 3200 1530 0 0 {name=l114 lab=VSS}
C {capa.sym} 3600 1500 0 0 {name=Cw9 value=1f m=1}
C {lab_pin.sym} 3600 1470 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 3600 1530 0 0 {name=l116 lab=VSS}
