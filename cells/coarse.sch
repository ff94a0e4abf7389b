v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TAP0B}
C {ipin.sym} -400 20 0 0 {name=p2 lab=TAP0N}
C {ipin.sym} -400 40 0 0 {name=p3 lab=RSTN}
C {ipin.sym} -400 60 0 0 {name=p4 lab=STARTCK}
C {ipin.sym} -400 80 0 0 {name=p5 lab=STOPCK}
C {opin.sym} -400 100 0 0 {name=p6 lab=RS0}
C {opin.sym} -400 120 0 0 {name=p7 lab=RS1}
C {opin.sym} -400 140 0 0 {name=p8 lab=RS2}
C {opin.sym} -400 160 0 0 {name=p9 lab=RS3}
C {opin.sym} -400 180 0 0 {name=p10 lab=FS0}
C {opin.sym} -400 200 0 0 {name=p11 lab=FS1}
C {opin.sym} -400 220 0 0 {name=p12 lab=FS2}
C {opin.sym} -400 240 0 0 {name=p13 lab=FS3}
C {opin.sym} -400 260 0 0 {name=p14 lab=RP0}
C {opin.sym} -400 280 0 0 {name=p15 lab=RP1}
C {opin.sym} -400 300 0 0 {name=p16 lab=RP2}
C {opin.sym} -400 320 0 0 {name=p17 lab=RP3}
C {opin.sym} -400 340 0 0 {name=p18 lab=FP0}
C {opin.sym} -400 360 0 0 {name=p19 lab=FP1}
C {opin.sym} -400 380 0 0 {name=p20 lab=FP2}
C {opin.sym} -400 400 0 0 {name=p21 lab=FP3}
C {iopin.sym} -400 420 0 0 {name=p22 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p23 lab=VSS}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xr0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=TAP0B}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=cr_next0}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RSTN}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=cr0}
T {count_r bit, one clock pin on TAP0B} -60 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xf0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 180 0 0 {name=l5 lab=TAP0N}
C {lab_pin.sym} -90 200 0 0 {name=l6 lab=cr0}
C {lab_pin.sym} -90 220 0 0 {name=l7 lab=RSTN}
C {lab_pin.sym} 90 180 0 0 {name=l8 lab=cf0}
T {count_f bit, one clock pin on TAP0N} -60 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=xr1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -20 0 0 {name=l9 lab=TAP0B}
C {lab_pin.sym} 210 0 0 0 {name=l10 lab=cr_next1}
C {lab_pin.sym} 210 20 0 0 {name=l11 lab=RSTN}
C {lab_pin.sym} 390 -20 0 0 {name=l12 lab=cr1}
T {count_r bit, one clock pin on TAP0B} 240 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 300 200 0 0 {name=xf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 180 0 0 {name=l13 lab=TAP0N}
C {lab_pin.sym} 210 200 0 0 {name=l14 lab=cr1}
C {lab_pin.sym} 210 220 0 0 {name=l15 lab=RSTN}
C {lab_pin.sym} 390 180 0 0 {name=l16 lab=cf1}
T {count_f bit, one clock pin on TAP0N} 240 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 0 0 0 {name=xr2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -20 0 0 {name=l17 lab=TAP0B}
C {lab_pin.sym} 510 0 0 0 {name=l18 lab=cr_next2}
C {lab_pin.sym} 510 20 0 0 {name=l19 lab=RSTN}
C {lab_pin.sym} 690 -20 0 0 {name=l20 lab=cr2}
T {count_r bit, one clock pin on TAP0B} 540 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 200 0 0 {name=xf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 180 0 0 {name=l21 lab=TAP0N}
C {lab_pin.sym} 510 200 0 0 {name=l22 lab=cr2}
C {lab_pin.sym} 510 220 0 0 {name=l23 lab=RSTN}
C {lab_pin.sym} 690 180 0 0 {name=l24 lab=cf2}
T {count_f bit, one clock pin on TAP0N} 540 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 900 0 0 0 {name=xr3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -20 0 0 {name=l25 lab=TAP0B}
C {lab_pin.sym} 810 0 0 0 {name=l26 lab=cr_next3}
C {lab_pin.sym} 810 20 0 0 {name=l27 lab=RSTN}
C {lab_pin.sym} 990 -20 0 0 {name=l28 lab=cr3}
T {count_r bit, one clock pin on TAP0B} 840 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 900 200 0 0 {name=xf3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 180 0 0 {name=l29 lab=TAP0N}
C {lab_pin.sym} 810 200 0 0 {name=l30 lab=cr3}
C {lab_pin.sym} 810 220 0 0 {name=l31 lab=RSTN}
C {lab_pin.sym} 990 180 0 0 {name=l32 lab=cf3}
T {count_f bit, one clock pin on TAP0N} 840 150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=xinc0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 400 0 0 {name=l33 lab=cr0}
C {lab_pin.sym} 40 400 0 0 {name=l34 lab=cr_next0}
T {bit 0 toggles} -60 350 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 300 400 0 0 {name=xinc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 380 0 0 {name=l35 lab=cr1}
C {lab_pin.sym} 240 420 0 0 {name=l36 lab=cr0}
C {lab_pin.sym} 360 400 0 0 {name=l37 lab=cr_next1}
T {half period of slack} 240 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 600 400 0 0 {name=xcarry1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 380 0 0 {name=l38 lab=cr1}
C {lab_pin.sym} 540 420 0 0 {name=l39 lab=cr0}
C {lab_pin.sym} 660 400 0 0 {name=l40 lab=carry1}
T {carry into bit 2} 540 350 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 900 400 0 0 {name=xinc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 380 0 0 {name=l41 lab=cr2}
C {lab_pin.sym} 840 420 0 0 {name=l42 lab=carry1}
C {lab_pin.sym} 960 400 0 0 {name=l43 lab=cr_next2}
T {half period of slack} 840 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 400 0 0 {name=xcarry2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 380 0 0 {name=l44 lab=cr2}
C {lab_pin.sym} 1140 420 0 0 {name=l45 lab=carry1}
C {lab_pin.sym} 1260 400 0 0 {name=l46 lab=carry2}
T {carry into bit 3} 1140 350 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1500 400 0 0 {name=xinc3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 380 0 0 {name=l47 lab=cr3}
C {lab_pin.sym} 1440 420 0 0 {name=l48 lab=carry2}
C {lab_pin.sym} 1560 400 0 0 {name=l49 lab=cr_next3}
T {half period of slack} 1440 350 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -600 600 0 0 {name=xcks VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 600 0 0 {name=l50 lab=STARTCK}
C {lab_pin.sym} -560 600 0 0 {name=l51 lab=cks_trunk}
T {root, same depth as capture} -660 550 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 600 0 0 {name=xcks0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 600 0 0 {name=l52 lab=cks_trunk}
C {lab_pin.sym} -260 600 0 0 {name=l53 lab=cks0}
T {branch, four clock pins} -360 550 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 800 0 0 {name=xcks1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 800 0 0 {name=l54 lab=cks_trunk}
C {lab_pin.sym} -260 800 0 0 {name=l55 lab=cks1}
T {branch, four clock pins} -360 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 600 0 0 {name=xrs0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 590 0 0 {name=l56 lab=cks0}
C {lab_pin.sym} -90 610 0 0 {name=l57 lab=cr0}
C {lab_pin.sym} 90 590 0 0 {name=l58 lab=RS0}
T {capture of count_r} -60 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 800 0 0 {name=xfs0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 790 0 0 {name=l59 lab=cks1}
C {lab_pin.sym} -90 810 0 0 {name=l60 lab=cf0}
C {lab_pin.sym} 90 790 0 0 {name=l61 lab=FS0}
T {capture of count_f} -60 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 600 0 0 {name=xrs1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 590 0 0 {name=l62 lab=cks0}
C {lab_pin.sym} 210 610 0 0 {name=l63 lab=cr1}
C {lab_pin.sym} 390 590 0 0 {name=l64 lab=RS1}
T {capture of count_r} 240 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 800 0 0 {name=xfs1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 790 0 0 {name=l65 lab=cks1}
C {lab_pin.sym} 210 810 0 0 {name=l66 lab=cf1}
C {lab_pin.sym} 390 790 0 0 {name=l67 lab=FS1}
T {capture of count_f} 240 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 600 0 0 {name=xrs2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 590 0 0 {name=l68 lab=cks0}
C {lab_pin.sym} 510 610 0 0 {name=l69 lab=cr2}
C {lab_pin.sym} 690 590 0 0 {name=l70 lab=RS2}
T {capture of count_r} 540 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 800 0 0 {name=xfs2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 790 0 0 {name=l71 lab=cks1}
C {lab_pin.sym} 510 810 0 0 {name=l72 lab=cf2}
C {lab_pin.sym} 690 790 0 0 {name=l73 lab=FS2}
T {capture of count_f} 540 750 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 600 0 0 {name=xrs3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 590 0 0 {name=l74 lab=cks0}
C {lab_pin.sym} 810 610 0 0 {name=l75 lab=cr3}
C {lab_pin.sym} 990 590 0 0 {name=l76 lab=RS3}
T {capture of count_r} 840 550 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 800 0 0 {name=xfs3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 790 0 0 {name=l77 lab=cks1}
C {lab_pin.sym} 810 810 0 0 {name=l78 lab=cf3}
C {lab_pin.sym} 990 790 0 0 {name=l79 lab=FS3}
T {capture of count_f} 840 750 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -600 1000 0 0 {name=xckp VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 1000 0 0 {name=l80 lab=STOPCK}
C {lab_pin.sym} -560 1000 0 0 {name=l81 lab=ckp_trunk}
T {root, same depth as capture} -660 950 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 1000 0 0 {name=xckp0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 1000 0 0 {name=l82 lab=ckp_trunk}
C {lab_pin.sym} -260 1000 0 0 {name=l83 lab=ckp0}
T {branch, four clock pins} -360 950 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} -300 1200 0 0 {name=xckp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 1200 0 0 {name=l84 lab=ckp_trunk}
C {lab_pin.sym} -260 1200 0 0 {name=l85 lab=ckp1}
T {branch, four clock pins} -360 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 1000 0 0 {name=xrp0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 990 0 0 {name=l86 lab=ckp0}
C {lab_pin.sym} -90 1010 0 0 {name=l87 lab=cr0}
C {lab_pin.sym} 90 990 0 0 {name=l88 lab=RP0}
T {capture of count_r} -60 950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 0 1200 0 0 {name=xfp0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 1190 0 0 {name=l89 lab=ckp1}
C {lab_pin.sym} -90 1210 0 0 {name=l90 lab=cf0}
C {lab_pin.sym} 90 1190 0 0 {name=l91 lab=FP0}
T {capture of count_f} -60 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 1000 0 0 {name=xrp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 990 0 0 {name=l92 lab=ckp0}
C {lab_pin.sym} 210 1010 0 0 {name=l93 lab=cr1}
C {lab_pin.sym} 390 990 0 0 {name=l94 lab=RP1}
T {capture of count_r} 240 950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 1200 0 0 {name=xfp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 1190 0 0 {name=l95 lab=ckp1}
C {lab_pin.sym} 210 1210 0 0 {name=l96 lab=cf1}
C {lab_pin.sym} 390 1190 0 0 {name=l97 lab=FP1}
T {capture of count_f} 240 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 1000 0 0 {name=xrp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 990 0 0 {name=l98 lab=ckp0}
C {lab_pin.sym} 510 1010 0 0 {name=l99 lab=cr2}
C {lab_pin.sym} 690 990 0 0 {name=l100 lab=RP2}
T {capture of count_r} 540 950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 1200 0 0 {name=xfp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 1190 0 0 {name=l101 lab=ckp1}
C {lab_pin.sym} 510 1210 0 0 {name=l102 lab=cf2}
C {lab_pin.sym} 690 1190 0 0 {name=l103 lab=FP2}
T {capture of count_f} 540 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 1000 0 0 {name=xrp3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 990 0 0 {name=l104 lab=ckp0}
C {lab_pin.sym} 810 1010 0 0 {name=l105 lab=cr3}
C {lab_pin.sym} 990 990 0 0 {name=l106 lab=RP3}
T {capture of count_r} 840 950 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 1200 0 0 {name=xfp3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 1190 0 0 {name=l107 lab=ckp1}
C {lab_pin.sym} 810 1210 0 0 {name=l108 lab=cf3}
C {lab_pin.sym} 990 1190 0 0 {name=l109 lab=FP3}
T {capture of count_f} 840 1150 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cwcr0 value=3f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l110 lab=cr0}
C {lab_pin.sym} 1600 30 0 0 {name=l111 lab=VSS}
C {capa.sym} 1660 0 0 0 {name=Cwcr1 value=3f m=1}
C {lab_pin.sym} 1660 -30 0 0 {name=l112 lab=cr1}
C {lab_pin.sym} 1660 30 0 0 {name=l113 lab=VSS}
C {capa.sym} 1720 0 0 0 {name=Cwcr2 value=3f m=1}
C {lab_pin.sym} 1720 -30 0 0 {name=l114 lab=cr2}
C {lab_pin.sym} 1720 30 0 0 {name=l115 lab=VSS}
C {capa.sym} 1780 0 0 0 {name=Cwcr3 value=3f m=1}
C {lab_pin.sym} 1780 -30 0 0 {name=l116 lab=cr3}
C {lab_pin.sym} 1780 30 0 0 {name=l117 lab=VSS}
C {capa.sym} 1840 0 0 0 {name=Cwcf0 value=2f m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l118 lab=cf0}
C {lab_pin.sym} 1840 30 0 0 {name=l119 lab=VSS}
C {capa.sym} 1900 0 0 0 {name=Cwcf1 value=2f m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l120 lab=cf1}
C {lab_pin.sym} 1900 30 0 0 {name=l121 lab=VSS}
C {capa.sym} 1960 0 0 0 {name=Cwcf2 value=2f m=1}
C {lab_pin.sym} 1960 -30 0 0 {name=l122 lab=cf2}
C {lab_pin.sym} 1960 30 0 0 {name=l123 lab=VSS}
C {capa.sym} 2020 0 0 0 {name=Cwcf3 value=2f m=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l124 lab=cf3}
C {lab_pin.sym} 2020 30 0 0 {name=l125 lab=VSS}
C {capa.sym} 2080 0 0 0 {name=Cwnext0 value=0.5f m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l126 lab=cr_next0}
C {lab_pin.sym} 2080 30 0 0 {name=l127 lab=VSS}
C {capa.sym} 2140 0 0 0 {name=Cwnext1 value=0.5f m=1}
C {lab_pin.sym} 2140 -30 0 0 {name=l128 lab=cr_next1}
C {lab_pin.sym} 2140 30 0 0 {name=l129 lab=VSS}
C {capa.sym} 1600 100 0 0 {name=Cwnext2 value=0.5f m=1}
C {lab_pin.sym} 1600 70 0 0 {name=l130 lab=cr_next2}
C {lab_pin.sym} 1600 130 0 0 {name=l131 lab=VSS}
C {capa.sym} 1660 100 0 0 {name=Cwnext3 value=0.5f m=1}
C {lab_pin.sym} 1660 70 0 0 {name=l132 lab=cr_next3}
C {lab_pin.sym} 1660 130 0 0 {name=l133 lab=VSS}
C {capa.sym} 1720 100 0 0 {name=Cwcarry1 value=0.5f m=1}
C {lab_pin.sym} 1720 70 0 0 {name=l134 lab=carry1}
C {lab_pin.sym} 1720 130 0 0 {name=l135 lab=VSS}
C {capa.sym} 1780 100 0 0 {name=Cwcarry2 value=0.5f m=1}
C {lab_pin.sym} 1780 70 0 0 {name=l136 lab=carry2}
C {lab_pin.sym} 1780 130 0 0 {name=l137 lab=VSS}
C {capa.sym} 1840 100 0 0 {name=Cwcks value=3f m=1}
C {lab_pin.sym} 1840 70 0 0 {name=l138 lab=cks_trunk}
C {lab_pin.sym} 1840 130 0 0 {name=l139 lab=VSS}
C {capa.sym} 1900 100 0 0 {name=Cwckp value=3f m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l140 lab=ckp_trunk}
C {lab_pin.sym} 1900 130 0 0 {name=l141 lab=VSS}
C {capa.sym} 1960 100 0 0 {name=Cwcks0 value=2f m=1}
C {lab_pin.sym} 1960 70 0 0 {name=l142 lab=cks0}
C {lab_pin.sym} 1960 130 0 0 {name=l143 lab=VSS}
C {capa.sym} 2020 100 0 0 {name=Cwcks1 value=2f m=1}
C {lab_pin.sym} 2020 70 0 0 {name=l144 lab=cks1}
C {lab_pin.sym} 2020 130 0 0 {name=l145 lab=VSS}
C {capa.sym} 2080 100 0 0 {name=Cwckp0 value=2f m=1}
C {lab_pin.sym} 2080 70 0 0 {name=l146 lab=ckp0}
C {lab_pin.sym} 2080 130 0 0 {name=l147 lab=VSS}
C {capa.sym} 2140 100 0 0 {name=Cwckp1 value=2f m=1}
C {lab_pin.sym} 2140 70 0 0 {name=l148 lab=ckp1}
C {lab_pin.sym} 2140 130 0 0 {name=l149 lab=VSS}
C {capa.sym} 1600 200 0 0 {name=Cwrs0 value=2f m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l150 lab=RS0}
C {lab_pin.sym} 1600 230 0 0 {name=l151 lab=VSS}
C {capa.sym} 1660 200 0 0 {name=Cwrs1 value=2f m=1}
C {lab_pin.sym} 1660 170 0 0 {name=l152 lab=RS1}
C {lab_pin.sym} 1660 230 0 0 {name=l153 lab=VSS}
C {capa.sym} 1720 200 0 0 {name=Cwrs2 value=2f m=1}
C {lab_pin.sym} 1720 170 0 0 {name=l154 lab=RS2}
C {lab_pin.sym} 1720 230 0 0 {name=l155 lab=VSS}
C {capa.sym} 1780 200 0 0 {name=Cwrs3 value=2f m=1}
C {lab_pin.sym} 1780 170 0 0 {name=l156 lab=RS3}
C {lab_pin.sym} 1780 230 0 0 {name=l157 lab=VSS}
C {capa.sym} 1840 200 0 0 {name=Cwfs0 value=2f m=1}
C {lab_pin.sym} 1840 170 0 0 {name=l158 lab=FS0}
C {lab_pin.sym} 1840 230 0 0 {name=l159 lab=VSS}
C {capa.sym} 1900 200 0 0 {name=Cwfs1 value=2f m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l160 lab=FS1}
C {lab_pin.sym} 1900 230 0 0 {name=l161 lab=VSS}
C {capa.sym} 1960 200 0 0 {name=Cwfs2 value=2f m=1}
C {lab_pin.sym} 1960 170 0 0 {name=l162 lab=FS2}
C {lab_pin.sym} 1960 230 0 0 {name=l163 lab=VSS}
C {capa.sym} 2020 200 0 0 {name=Cwfs3 value=2f m=1}
C {lab_pin.sym} 2020 170 0 0 {name=l164 lab=FS3}
C {lab_pin.sym} 2020 230 0 0 {name=l165 lab=VSS}
C {capa.sym} 2080 200 0 0 {name=Cwrp0 value=2f m=1}
C {lab_pin.sym} 2080 170 0 0 {name=l166 lab=RP0}
C {lab_pin.sym} 2080 230 0 0 {name=l167 lab=VSS}
C {capa.sym} 2140 200 0 0 {name=Cwrp1 value=2f m=1}
C {lab_pin.sym} 2140 170 0 0 {name=l168 lab=RP1}
C {lab_pin.sym} 2140 230 0 0 {name=l169 lab=VSS}
C {capa.sym} 1600 300 0 0 {name=Cwrp2 value=2f m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l170 lab=RP2}
C {lab_pin.sym} 1600 330 0 0 {name=l171 lab=VSS}
C {capa.sym} 1660 300 0 0 {name=Cwrp3 value=2f m=1}
C {lab_pin.sym} 1660 270 0 0 {name=l172 lab=RP3}
C {lab_pin.sym} 1660 330 0 0 {name=l173 lab=VSS}
C {capa.sym} 1720 300 0 0 {name=Cwfp0 value=2f m=1}
C {lab_pin.sym} 1720 270 0 0 {name=l174 lab=FP0}
C {lab_pin.sym} 1720 330 0 0 {name=l175 lab=VSS}
C {capa.sym} 1780 300 0 0 {name=Cwfp1 value=2f m=1}
C {lab_pin.sym} 1780 270 0 0 {name=l176 lab=FP1}
C {lab_pin.sym} 1780 330 0 0 {name=l177 lab=VSS}
C {capa.sym} 1840 300 0 0 {name=Cwfp2 value=2f m=1}
C {lab_pin.sym} 1840 270 0 0 {name=l178 lab=FP2}
C {lab_pin.sym} 1840 330 0 0 {name=l179 lab=VSS}
C {capa.sym} 1900 300 0 0 {name=Cwfp3 value=2f m=1}
C {lab_pin.sym} 1900 270 0 0 {name=l180 lab=FP3}
C {lab_pin.sym} 1900 330 0 0 {name=l181 lab=VSS}
