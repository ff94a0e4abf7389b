v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 80 0 0 {name=p2 lab=REFB}
C {ipin.sym} -400 120 0 0 {name=p3 lab=TAP0B}
C {ipin.sym} -400 160 0 0 {name=p4 lab=TAP0N}
C {opin.sym} -400 200 0 0 {name=p5 lab=LINE_EN}
C {opin.sym} -400 240 0 0 {name=p6 lab=REL_A}
C {opin.sym} -400 280 0 0 {name=p7 lab=REL_B}
C {opin.sym} -400 320 0 0 {name=p8 lab=CAP_RSTN}
C {opin.sym} -400 360 0 0 {name=p9 lab=RSTN}
C {iopin.sym} -400 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p11 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l12 lab=REFB}
C {lab_pin.sym} -90 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -90 20 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 90 -20 0 0 {name=l15 lab=armed}
T {EN is asynchronous} -60 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -20 0 0 {name=l16 lab=REFB}
C {lab_pin.sym} 310 0 0 0 {name=l17 lab=armed}
C {lab_pin.sym} 310 20 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 490 -20 0 0 {name=l19 lab=LINE_EN}
T {opens on REF falling} 340 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -20 0 0 {name=l20 lab=TAP0N}
C {lab_pin.sym} 710 0 0 0 {name=l21 lab=LINE_EN}
C {lab_pin.sym} 710 20 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 890 -20 0 0 {name=l23 lab=REL_B}
T {first tap0 fall} 740 50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 -20 0 0 {name=l24 lab=TAP0B}
C {lab_pin.sym} 1110 0 0 0 {name=l25 lab=REL_B}
C {lab_pin.sym} 1110 20 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1290 -20 0 0 {name=l27 lab=REL_A}
T {first tap0 rise} 1140 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1600 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=LINE_EN}
C {lab_pin.sym} 1640 0 0 0 {name=l29 lab=CAP_RSTN}
T {one gate load} 1540 50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2000 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 0 0 0 {name=l30 lab=LINE_EN}
C {lab_pin.sym} 2040 0 0 0 {name=l31 lab=RSTN}
T {logic reset tree} 1940 50 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw1 value=1f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=armed}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=VSS}
C {capa.sym} 400 300 0 0 {name=Cw2 value=1f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l34 lab=LINE_EN}
C {lab_pin.sym} 400 330 0 0 {name=l35 lab=VSS}
C {capa.sym} 800 300 0 0 {name=Cw3 value=1f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l36 lab=REL_A}
C {lab_pin.sym} 800 330 0 0 {name=l37 lab=VSS}
C {capa.sym} 1200 300 0 0 {name=Cw4 value=1f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=REL_B}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=VSS}
C {capa.sym} 1600 300 0 0 {name=Cw5 value=1f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l40 lab=CAP_RSTN}
C {lab_pin.sym} 1600 330 0 0 {name=l41 lab=VSS}
C {capa.sym} 2000 300 0 0 {name=Cw6 value=1f m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l42 lab=RSTN}
C {lab_pin.sym} 2000 330 0 0 {name=l43 lab=VSS}
