v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=START}
C {ipin.sym} -400 20 0 0 {name=p2 lab=STOP}
C {ipin.sym} -400 40 0 0 {name=p3 lab=RING}
C {ipin.sym} -400 60 0 0 {name=p4 lab=CAL}
C {opin.sym} -400 80 0 0 {name=p5 lab=STARTCK}
C {opin.sym} -400 100 0 0 {name=p6 lab=STOPCK}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VSS}
C {sky130_stdcells/buf_2.sym} 0 0 0 0 {name=xbstart VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=START}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=start_buf}
T {pad input, squares a 200 ps edge} -60 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 300 0 0 0 {name=xmstart VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 -20 0 0 {name=l3 lab=start_buf}
C {lab_pin.sym} 260 20 0 0 {name=l4 lab=RING}
C {lab_pin.sym} 260 60 0 0 {name=l5 lab=CAL}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=STARTCK}
T {ring select for calibration} 240 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 0 300 0 0 {name=xbstop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l7 lab=STOP}
C {lab_pin.sym} 40 300 0 0 {name=l8 lab=stop_buf}
T {same as the START buffer} -60 250 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 300 300 0 0 {name=xmstop VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 280 0 0 {name=l9 lab=stop_buf}
C {lab_pin.sym} 260 320 0 0 {name=l10 lab=tie_lo}
C {lab_pin.sym} 260 360 0 0 {name=l11 lab=tie_lo}
C {lab_pin.sym} 340 300 0 0 {name=l12 lab=STOPCK}
T {dummy mux, matches the START path} 240 250 0 0 0.2 0.2 {}
C {sky130_stdcells/conb_1.sym} 0 600 0 0 {name=xtie VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 60 580 0 0 {name=l13 lab=tie_hi}
C {lab_pin.sym} 60 620 0 0 {name=l14 lab=tie_lo}
T {tie for the dummy mux} -60 550 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cwstartb value=1f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=start_buf}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=VSS}
C {capa.sym} 1660 0 0 0 {name=Cwstopb value=1f m=1}
C {lab_pin.sym} 1660 -30 0 0 {name=l17 lab=stop_buf}
C {lab_pin.sym} 1660 30 0 0 {name=l18 lab=VSS}
C {capa.sym} 1720 0 0 0 {name=Cwstartck value=4f m=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l19 lab=STARTCK}
C {lab_pin.sym} 1720 30 0 0 {name=l20 lab=VSS}
C {capa.sym} 1780 0 0 0 {name=Cwstopck value=4f m=1}
C {lab_pin.sym} 1780 -30 0 0 {name=l21 lab=STOPCK}
C {lab_pin.sym} 1780 30 0 0 {name=l22 lab=VSS}
C {capa.sym} 1840 0 0 0 {name=Cwtielo value=0.5f m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l23 lab=tie_lo}
C {lab_pin.sym} 1840 30 0 0 {name=l24 lab=VSS}
