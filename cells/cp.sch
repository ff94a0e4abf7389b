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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sinkc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {sink unit, a quarter of the NBIAS diode, 4x the first cut's area} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=sinkc}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {sink unit} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=prefc}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {reference unit for the source mirror} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=prefc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {reference unit} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=sink}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=sinkc}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {low Vt cascode on NBIAS keeps the sinks saturated and flattens down current over VCTRL} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NBIAS}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=prefc}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {matching cascode in the reference} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {p diode unit, W/L 4 for headroom at high VCTRL} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=pgate}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDD}
T {p diode unit} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=source}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDD}
T {source unit, 1:1 with the diode} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=source}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDD}
T {source unit} 1140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M11 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=source}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=up_n}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VCTRL}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
T {UP gate to VCTRL, low Vt so it conducts near 0.7 V at ss cold} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=up_p}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=source}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
T {UP gate to VCTRL} 1940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M13 L=0.35 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=source}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=up_p}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vdum}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {UP gate to the dummy node} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdum}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=up_n}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=source}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
T {UP gate to the dummy node} 340 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=sink}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=dn_n}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=VCTRL}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VDD}
T {DN gate to VCTRL} 740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=VCTRL}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=dn_p}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=sink}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
T {DN gate to VCTRL} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=sink}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=dn_p}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=vdum}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=VDD}
T {DN gate to the dummy node} 1540 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdum}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=dn_n}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=sink}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=VSS}
T {DN gate to the dummy node} 1940 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=UP}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=up_a}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VDD}
T {true path, first inverter} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=up_a}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=UP}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=up_a}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=up_p}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=VDD}
T {true path, second inverter} 740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=up_p}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=up_a}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=UP}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=up_b}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=VDD}
T {always-on pass gate matches the first inverter's delay} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=up_b}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=UP}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=up_b}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=up_n}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VDD}
T {complement path inverter} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=up_n}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=up_b}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=DN}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=dn_a}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=VDD}
T {DN drive, same as UP} 740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=dn_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=DN}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=dn_a}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=dn_p}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=dn_p}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=dn_a}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=DN}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=dn_b}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1470 0 0 {name=l125 lab=dn_b}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 420 1530 0 0 {name=l127 lab=DN}
C {lab_pin.sym} 420 1500 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1470 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=dn_b}
C {lab_pin.sym} 820 1530 0 0 {name=l131 lab=dn_n}
C {lab_pin.sym} 820 1500 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=dn_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=dn_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M35 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1470 0 0 {name=l137 lab=tail}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=NBIAS}
C {lab_pin.sym} 1620 1530 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l140 lab=VSS}
T {tail, two units} 1540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M36 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=NBIAS}
C {lab_pin.sym} 2020 1530 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M37 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=o1}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=VCTRL}
C {lab_pin.sym} 20 1830 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=VSS}
T {low Vt pair for VCTRL down to 0.6 V, 32 um2 for offset} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=M38 L=2 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=amp}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=vdum}
C {lab_pin.sym} 420 1830 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 420 1800 0 0 {name=l152 lab=VSS}
T {feedback input} 340 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=M39 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1770 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=amp}
C {lab_pin.sym} 820 1830 0 0 {name=l155 lab=amp}
C {lab_pin.sym} 820 1800 0 0 {name=l156 lab=VDD}
T {low Vt load keeps the pair saturated up to VCTRL 1.45 V} 740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=M40 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1770 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=amp}
C {lab_pin.sym} 1220 1830 0 0 {name=l159 lab=o1}
C {lab_pin.sym} 1220 1800 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=M41 L=1 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=o1}
C {lab_pin.sym} 1620 1830 0 0 {name=l163 lab=vdum}
C {lab_pin.sym} 1620 1800 0 0 {name=l164 lab=VDD}
T {second stage at four times the load's current density, so o1 sits where amp does} 1540 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=M42 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1770 0 0 {name=l165 lab=vdum}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=NBIAS}
C {lab_pin.sym} 2020 1830 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l168 lab=VSS}
T {second stage sink, four units} 1940 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M43 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 0 {name=l169 lab=vdum}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=NBIAS}
C {lab_pin.sym} 20 2130 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=M44 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2070 0 0 {name=l173 lab=vdum}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=NBIAS}
C {lab_pin.sym} 420 2130 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 420 2100 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=M45 L=3.4 W=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2070 0 0 {name=l177 lab=vdum}
C {lab_pin.sym} 780 2100 0 0 {name=l178 lab=NBIAS}
C {lab_pin.sym} 820 2130 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 820 2100 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2400 0 0 {name=R1
L=8
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l181 lab=o1}
C {lab_pin.sym} 0 2430 0 0 {name=l182 lab=cz}
C {lab_pin.sym} -20 2400 0 0 {name=l183 lab=VSS}
T {about 8.9 kohm: the pole of R1 with M41's gate stays above 100 MHz, the zero sits past the crossing} -60 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l184 lab=cz}
C {lab_pin.sym} 400 2430 0 0 {name=l185 lab=vdum}
T {Miller capacitor, about 0.8 pF: unity gain 8 to 18 MHz, 85 deg or more at the four corners} 340 2450 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l186 lab=o1}
C {lab_pin.sym} 800 2430 0 0 {name=l187 lab=VSS}
C {capa.sym} 1200 2400 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l188 lab=sink}
C {lab_pin.sym} 1200 2430 0 0 {name=l189 lab=VSS}
C {capa.sym} 1600 2400 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l190 lab=source}
C {lab_pin.sym} 1600 2430 0 0 {name=l191 lab=VSS}
C {capa.sym} 2000 2400 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l192 lab=pgate}
C {lab_pin.sym} 2000 2430 0 0 {name=l193 lab=VSS}
C {capa.sym} 2400 2400 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l194 lab=up_n}
C {lab_pin.sym} 2400 2430 0 0 {name=l195 lab=VSS}
C {capa.sym} 2800 2400 0 0 {name=Cw6 value=1f m=1}
C {lab_pin.sym} 2800 2370 0 0 {name=l196 lab=up_p}
C {lab_pin.sym} 2800 2430 0 0 {name=l197 lab=VSS}
C {capa.sym} 3200 2400 0 0 {name=Cw7 value=1f m=1}
C {lab_pin.sym} 3200 2370 0 0 {name=l198 lab=dn_n}
C {lab_pin.sym} 3200 2430 0 0 {name=l199 lab=VSS}
C {capa.sym} 3600 2400 0 0 {name=Cw8 value=1f m=1}
C {lab_pin.sym} 3600 2370 0 0 {name=l200 lab=dn_p}
C {lab_pin.sym} 3600 2430 0 0 {name=l201 lab=VSS}
C {capa.sym} 4000 2400 0 0 {name=Cw9 value=1f m=1}
C {lab_pin.sym} 4000 2370 0 0 {name=l202 lab=amp}
C {lab_pin.sym} 4000 2430 0 0 {name=l203 lab=VSS}
C {capa.sym} 4400 2400 0 0 {name=Cw10 value=1f m=1}
C {lab_pin.sym} 4400 2370 0 0 {name=l204 lab=tail}
C {lab_pin.sym} 4400 2430 0 0 {name=l205 lab=VSS}
C {capa.sym} 4800 2400 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 4800 2370 0 0 {name=l206 lab=vdum}
C {lab_pin.sym} 4800 2430 0 0 {name=l207 lab=VSS}
C {capa.sym} 5200 2400 0 0 {name=Cw12 value=0.5f m=1}
C {lab_pin.sym} 5200 2370 0 0 {name=l208 lab=sinkc}
C {lab_pin.sym} 5200 2430 0 0 {name=l209 lab=VSS}
C {capa.sym} 5600 2400 0 0 {name=Cw13 value=0.5f m=1}
C {lab_pin.sym} 5600 2370 0 0 {name=l210 lab=prefc}
C {lab_pin.sym} 5600 2430 0 0 {name=l211 lab=VSS}
C {capa.sym} 6000 2400 0 0 {name=Cw14 value=1f m=1}
C {lab_pin.sym} 6000 2370 0 0 {name=l212 lab=cz}
C {lab_pin.sym} 6000 2430 0 0 {name=l213 lab=VSS}
