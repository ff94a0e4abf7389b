v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 80 0 0 {name=p2 lab=LINE_EN}
C {opin.sym} -400 120 0 0 {name=p3 lab=REFG}
C {opin.sym} -400 160 0 0 {name=p4 lab=REFB}
C {iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l7 lab=REF}
C {lab_pin.sym} 40 0 0 0 {name=l8 lab=ref_n}
T {squares the pad edge} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l9 lab=ref_n}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=REFB}
T {drives the logic clock} 340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=ref_n}
C {lab_pin.sym} 840 0 0 0 {name=l12 lab=ref_p}
T {line branch} 740 50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -20 0 0 {name=l13 lab=ref_p}
C {lab_pin.sym} 1140 20 0 0 {name=l14 lab=LINE_EN}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=refg_n}
T {gate} 1140 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l16 lab=refg_n}
C {lab_pin.sym} 1640 0 0 0 {name=l17 lab=REFG}
T {drives the replica} 1540 50 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l18 lab=ref_n}
C {lab_pin.sym} 2000 30 0 0 {name=l19 lab=VSS}
C {capa.sym} 0 300 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l20 lab=ref_p}
C {lab_pin.sym} 0 330 0 0 {name=l21 lab=VSS}
C {capa.sym} 400 300 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l22 lab=refg_n}
C {lab_pin.sym} 400 330 0 0 {name=l23 lab=VSS}
C {capa.sym} 800 300 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l24 lab=REFB}
C {lab_pin.sym} 800 330 0 0 {name=l25 lab=VSS}
C {capa.sym} 1200 300 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l26 lab=REFG}
C {lab_pin.sym} 1200 330 0 0 {name=l27 lab=VSS}
