v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=A}
C {ipin.sym} -400 80 0 0 {name=p2 lab=B}
C {ipin.sym} -400 120 0 0 {name=p3 lab=REL}
C {opin.sym} -400 160 0 0 {name=p4 lab=UP}
C {opin.sym} -400 200 0 0 {name=p5 lab=DN}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p7 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l8 lab=A}
C {lab_pin.sym} -90 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l10 lab=reset_n}
C {lab_pin.sym} 90 -20 0 0 {name=l11 lab=UP}
T {UP on A rising} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -20 0 0 {name=l12 lab=B}
C {lab_pin.sym} 310 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 310 20 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 490 -20 0 0 {name=l15 lab=DN}
T {DN on B rising} 340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 -40 0 0 {name=l16 lab=UP}
C {lab_pin.sym} 720 0 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 720 40 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 880 0 0 0 {name=l19 lab=reset_n}
T {one gate in the reset loop} 740 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l20 lab=REL}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=hold}
T {static, off the reset loop} 1140 50 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 1600 30 0 0 {name=l23 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l24 lab=DN}
C {lab_pin.sym} 2000 30 0 0 {name=l25 lab=VSS}
C {capa.sym} 0 300 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 0 330 0 0 {name=l27 lab=VSS}
C {capa.sym} 400 300 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=reset_n}
C {lab_pin.sym} 400 330 0 0 {name=l29 lab=VSS}
