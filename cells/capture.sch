v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 20 0 0 {name=p2 lab=D0}
C {ipin.sym} -400 40 0 0 {name=p3 lab=D1}
C {ipin.sym} -400 60 0 0 {name=p4 lab=D2}
C {ipin.sym} -400 80 0 0 {name=p5 lab=D3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=D4}
C {ipin.sym} -400 120 0 0 {name=p7 lab=D5}
C {ipin.sym} -400 140 0 0 {name=p8 lab=D6}
C {ipin.sym} -400 160 0 0 {name=p9 lab=D7}
C {ipin.sym} -400 180 0 0 {name=p10 lab=D8}
C {ipin.sym} -400 200 0 0 {name=p11 lab=D9}
C {ipin.sym} -400 220 0 0 {name=p12 lab=D10}
C {ipin.sym} -400 240 0 0 {name=p13 lab=D11}
C {ipin.sym} -400 260 0 0 {name=p14 lab=D12}
C {ipin.sym} -400 280 0 0 {name=p15 lab=D13}
C {ipin.sym} -400 300 0 0 {name=p16 lab=D14}
C {ipin.sym} -400 320 0 0 {name=p17 lab=D15}
C {opin.sym} -400 340 0 0 {name=p18 lab=Q0}
C {opin.sym} -400 360 0 0 {name=p19 lab=Q1}
C {opin.sym} -400 380 0 0 {name=p20 lab=Q2}
C {opin.sym} -400 400 0 0 {name=p21 lab=Q3}
C {opin.sym} -400 420 0 0 {name=p22 lab=Q4}
C {opin.sym} -400 440 0 0 {name=p23 lab=Q5}
C {opin.sym} -400 460 0 0 {name=p24 lab=Q6}
C {opin.sym} -400 480 0 0 {name=p25 lab=Q7}
C {opin.sym} -400 500 0 0 {name=p26 lab=Q8}
C {opin.sym} -400 520 0 0 {name=p27 lab=Q9}
C {opin.sym} -400 540 0 0 {name=p28 lab=Q10}
C {opin.sym} -400 560 0 0 {name=p29 lab=Q11}
C {opin.sym} -400 580 0 0 {name=p30 lab=Q12}
C {opin.sym} -400 600 0 0 {name=p31 lab=Q13}
C {opin.sym} -400 620 0 0 {name=p32 lab=Q14}
C {opin.sym} -400 640 0 0 {name=p33 lab=Q15}
C {iopin.sym} -400 660 0 0 {name=p34 lab=VDD}
C {iopin.sym} -400 680 0 0 {name=p35 lab=VSS}
C {sky130_stdcells/clkbuf_2.sym} -600 0 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -560 0 0 0 {name=l2 lab=ck_trunk}
T {root, one small load on CK} -660 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 0 0 0 {name=xck0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 0 0 0 {name=l3 lab=ck_trunk}
C {lab_pin.sym} -260 0 0 0 {name=l4 lab=ck0}
T {branch, four clock pins} -360 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 200 0 0 {name=xck1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 200 0 0 {name=l5 lab=ck_trunk}
C {lab_pin.sym} -260 200 0 0 {name=l6 lab=ck1}
T {branch, four clock pins} -360 150 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 400 0 0 {name=xck2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 400 0 0 {name=l7 lab=ck_trunk}
C {lab_pin.sym} -260 400 0 0 {name=l8 lab=ck2}
T {branch, four clock pins} -360 350 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 600 0 0 {name=xck3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 600 0 0 {name=l9 lab=ck_trunk}
C {lab_pin.sym} -260 600 0 0 {name=l10 lab=ck3}
T {branch, four clock pins} -360 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 200 0 0 0 {name=xq0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 -10 0 0 {name=l11 lab=ck0}
C {lab_pin.sym} 110 10 0 0 {name=l12 lab=D0}
C {lab_pin.sym} 290 -10 0 0 {name=l13 lab=Q0}
T {smallest kit flop, least tap load} 140 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 550 0 0 0 {name=xq1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 -10 0 0 {name=l14 lab=ck0}
C {lab_pin.sym} 460 10 0 0 {name=l15 lab=D1}
C {lab_pin.sym} 640 -10 0 0 {name=l16 lab=Q1}
T {smallest kit flop, least tap load} 490 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 0 0 0 {name=xq2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -10 0 0 {name=l17 lab=ck0}
C {lab_pin.sym} 810 10 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 990 -10 0 0 {name=l19 lab=Q2}
T {smallest kit flop, least tap load} 840 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1250 0 0 0 {name=xq3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 -10 0 0 {name=l20 lab=ck0}
C {lab_pin.sym} 1160 10 0 0 {name=l21 lab=D3}
C {lab_pin.sym} 1340 -10 0 0 {name=l22 lab=Q3}
T {smallest kit flop, least tap load} 1190 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 200 200 0 0 {name=xq4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 190 0 0 {name=l23 lab=ck1}
C {lab_pin.sym} 110 210 0 0 {name=l24 lab=D4}
C {lab_pin.sym} 290 190 0 0 {name=l25 lab=Q4}
T {smallest kit flop, least tap load} 140 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 550 200 0 0 {name=xq5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 190 0 0 {name=l26 lab=ck1}
C {lab_pin.sym} 460 210 0 0 {name=l27 lab=D5}
C {lab_pin.sym} 640 190 0 0 {name=l28 lab=Q5}
T {smallest kit flop, least tap load} 490 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 200 0 0 {name=xq6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 190 0 0 {name=l29 lab=ck1}
C {lab_pin.sym} 810 210 0 0 {name=l30 lab=D6}
C {lab_pin.sym} 990 190 0 0 {name=l31 lab=Q6}
T {smallest kit flop, least tap load} 840 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1250 200 0 0 {name=xq7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 190 0 0 {name=l32 lab=ck1}
C {lab_pin.sym} 1160 210 0 0 {name=l33 lab=D7}
C {lab_pin.sym} 1340 190 0 0 {name=l34 lab=Q7}
T {smallest kit flop, least tap load} 1190 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 200 400 0 0 {name=xq8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 390 0 0 {name=l35 lab=ck2}
C {lab_pin.sym} 110 410 0 0 {name=l36 lab=D8}
C {lab_pin.sym} 290 390 0 0 {name=l37 lab=Q8}
T {smallest kit flop, least tap load} 140 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 550 400 0 0 {name=xq9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 390 0 0 {name=l38 lab=ck2}
C {lab_pin.sym} 460 410 0 0 {name=l39 lab=D9}
C {lab_pin.sym} 640 390 0 0 {name=l40 lab=Q9}
T {smallest kit flop, least tap load} 490 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 400 0 0 {name=xq10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 390 0 0 {name=l41 lab=ck2}
C {lab_pin.sym} 810 410 0 0 {name=l42 lab=D10}
C {lab_pin.sym} 990 390 0 0 {name=l43 lab=Q10}
T {smallest kit flop, least tap load} 840 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1250 400 0 0 {name=xq11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 390 0 0 {name=l44 lab=ck2}
C {lab_pin.sym} 1160 410 0 0 {name=l45 lab=D11}
C {lab_pin.sym} 1340 390 0 0 {name=l46 lab=Q11}
T {smallest kit flop, least tap load} 1190 350 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 200 600 0 0 {name=xq12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 110 590 0 0 {name=l47 lab=ck3}
C {lab_pin.sym} 110 610 0 0 {name=l48 lab=D12}
C {lab_pin.sym} 290 590 0 0 {name=l49 lab=Q12}
T {smallest kit flop, least tap load} 140 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 550 600 0 0 {name=xq13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 590 0 0 {name=l50 lab=ck3}
C {lab_pin.sym} 460 610 0 0 {name=l51 lab=D13}
C {lab_pin.sym} 640 590 0 0 {name=l52 lab=Q13}
T {smallest kit flop, least tap load} 490 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 600 0 0 {name=xq14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 590 0 0 {name=l53 lab=ck3}
C {lab_pin.sym} 810 610 0 0 {name=l54 lab=D14}
C {lab_pin.sym} 990 590 0 0 {name=l55 lab=Q14}
T {smallest kit flop, least tap load} 840 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1250 600 0 0 {name=xq15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 590 0 0 {name=l56 lab=ck3}
C {lab_pin.sym} 1160 610 0 0 {name=l57 lab=D15}
C {lab_pin.sym} 1340 590 0 0 {name=l58 lab=Q15}
T {smallest kit flop, least tap load} 1190 550 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cwtrunk value=3f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l59 lab=ck_trunk}
C {lab_pin.sym} 1600 30 0 0 {name=l60 lab=VSS}
C {capa.sym} 1660 0 0 0 {name=Cwck0 value=2f m=1}
C {lab_pin.sym} 1660 -30 0 0 {name=l61 lab=ck0}
C {lab_pin.sym} 1660 30 0 0 {name=l62 lab=VSS}
C {capa.sym} 1720 0 0 0 {name=Cwck1 value=2f m=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l63 lab=ck1}
C {lab_pin.sym} 1720 30 0 0 {name=l64 lab=VSS}
C {capa.sym} 1780 0 0 0 {name=Cwck2 value=2f m=1}
C {lab_pin.sym} 1780 -30 0 0 {name=l65 lab=ck2}
C {lab_pin.sym} 1780 30 0 0 {name=l66 lab=VSS}
C {capa.sym} 1840 0 0 0 {name=Cwck3 value=2f m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l67 lab=ck3}
C {lab_pin.sym} 1840 30 0 0 {name=l68 lab=VSS}
C {capa.sym} 1900 0 0 0 {name=Cwq0 value=2f m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l69 lab=Q0}
C {lab_pin.sym} 1900 30 0 0 {name=l70 lab=VSS}
C {capa.sym} 1960 0 0 0 {name=Cwq1 value=2f m=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l71 lab=Q1}
C {lab_pin.sym} 1960 30 0 0 {name=l72 lab=VSS}
C {capa.sym} 2020 0 0 0 {name=Cwq2 value=2f m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=Q2}
C {lab_pin.sym} 2020 30 0 0 {name=l74 lab=VSS}
C {capa.sym} 2080 0 0 0 {name=Cwq3 value=2f m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l75 lab=Q3}
C {lab_pin.sym} 2080 30 0 0 {name=l76 lab=VSS}
C {capa.sym} 2140 0 0 0 {name=Cwq4 value=2f m=1}
C {lab_pin.sym} 2140 -30 0 0 {name=l77 lab=Q4}
C {lab_pin.sym} 2140 30 0 0 {name=l78 lab=VSS}
C {capa.sym} 1600 100 0 0 {name=Cwq5 value=2f m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l79 lab=Q5}
C {lab_pin.sym} 1600 130 0 0 {name=l80 lab=VSS}
C {capa.sym} 1660 100 0 0 {name=Cwq6 value=2f m=1}
C {lab_pin.sym} 1660 70 0 0 {name=l81 lab=Q6}
C {lab_pin.sym} 1660 130 0 0 {name=l82 lab=VSS}
C {capa.sym} 1720 100 0 0 {name=Cwq7 value=2f m=1}
C {lab_pin.sym} 1720 70 0 0 {name=l83 lab=Q7}
C {lab_pin.sym} 1720 130 0 0 {name=l84 lab=VSS}
C {capa.sym} 1780 100 0 0 {name=Cwq8 value=2f m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l85 lab=Q8}
C {lab_pin.sym} 1780 130 0 0 {name=l86 lab=VSS}
C {capa.sym} 1840 100 0 0 {name=Cwq9 value=2f m=1}
C {lab_pin.sym} 1840 70 0 0 {name=l87 lab=Q9}
C {lab_pin.sym} 1840 130 0 0 {name=l88 lab=VSS}
C {capa.sym} 1900 100 0 0 {name=Cwq10 value=2f m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l89 lab=Q10}
C {lab_pin.sym} 1900 130 0 0 {name=l90 lab=VSS}
C {capa.sym} 1960 100 0 0 {name=Cwq11 value=2f m=1}
C {lab_pin.sym} 1960 70 0 0 {name=l91 lab=Q11}
C {lab_pin.sym} 1960 130 0 0 {name=l92 lab=VSS}
C {capa.sym} 2020 100 0 0 {name=Cwq12 value=2f m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l93 lab=Q12}
C {lab_pin.sym} 2020 130 0 0 {name=l94 lab=VSS}
C {capa.sym} 2080 100 0 0 {name=Cwq13 value=2f m=1}
C {lab_pin.sym} 2080 70 0 0 {name=l95 lab=Q13}
C {lab_pin.sym} 2080 130 0 0 {name=l96 lab=VSS}
C {capa.sym} 2140 100 0 0 {name=Cwq14 value=2f m=1}
C {lab_pin.sym} 2140 70 0 0 {name=l97 lab=Q14}
C {lab_pin.sym} 2140 130 0 0 {name=l98 lab=VSS}
C {capa.sym} 1600 200 0 0 {name=Cwq15 value=2f m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l99 lab=Q15}
C {lab_pin.sym} 1600 230 0 0 {name=l100 lab=VSS}
