* top: whole legtdc on transistors with tdc_digital's RTL, lock from reset and eight conversions

.include spice/legtdc.spice
.include spice/dll.spice
.include spice/dl_core.spice
.include spice/tap_route.spice
.include spice/tdc_digital.spice
.include spice/path_char.spice

* START phases within a REF period. Tap0 rises 6.49 ns after each REF edge at tt, and the model
* finds the worst conversions before calibration 0.29 ns after it (27.6 ns, codes 3 and 26) and
* 0.075 ns after it (9.3 ns, codes 1 and 0), each pairing codes of opposite data sense.
.param phase_a=6.78n phase_b=6.57n

* The first START comes 560 ns after EN, after lock at every corner. STARTs follow 60 ns apart
* (80 ns after the first 27.6 ns one), whole REF periods, so that each phase keeps its place
* against tap0. Each comes at least 50.5 ns after the previous STOP, past the 4 to 5 periods from
* which tdc_digital always takes a START (make holdoff).
.param enable=10n first=570n

* supply, measured
vdd vdd 0 {vdd}

* bench current reference into IBIAS
vbench bench 0 {vdd}
ibias bench ibias 10u

* reference, enable, START and STOP through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0.9n 200p 200p 4.8n 10n)
rref ref_src ref 50
ven en_src 0 pwl(0 0 {enable} 0 {enable+0.2n} {vdd})
ren en_src en 50

* each interval at both start phases
vstart start_src 0 pwl(0 0
+ {first+phase_a-0.1n} 0 {first+phase_a+0.1n} {vdd} {first+phase_a+2.9n} {vdd} {first+phase_a+3.1n} 0
+ {first+60n+phase_b-0.1n} 0 {first+60n+phase_b+0.1n} {vdd} {first+60n+phase_b+2.9n} {vdd} {first+60n+phase_b+3.1n} 0
+ {first+120n+phase_a-0.1n} 0 {first+120n+phase_a+0.1n} {vdd} {first+120n+phase_a+2.9n} {vdd} {first+120n+phase_a+3.1n} 0
+ {first+180n+phase_b-0.1n} 0 {first+180n+phase_b+0.1n} {vdd} {first+180n+phase_b+2.9n} {vdd} {first+180n+phase_b+3.1n} 0
+ {first+240n+phase_a-0.1n} 0 {first+240n+phase_a+0.1n} {vdd} {first+240n+phase_a+2.9n} {vdd} {first+240n+phase_a+3.1n} 0
+ {first+300n+phase_b-0.1n} 0 {first+300n+phase_b+0.1n} {vdd} {first+300n+phase_b+2.9n} {vdd} {first+300n+phase_b+3.1n} 0
+ {first+360n+phase_a-0.1n} 0 {first+360n+phase_a+0.1n} {vdd} {first+360n+phase_a+2.9n} {vdd} {first+360n+phase_a+3.1n} 0
+ {first+440n+phase_b-0.1n} 0 {first+440n+phase_b+0.1n} {vdd} {first+440n+phase_b+2.9n} {vdd} {first+440n+phase_b+3.1n} 0)
rstart start_src start 50
vstop stop_src 0 pwl(0 0
+ {first+phase_a+1.1n-0.1n} 0 {first+phase_a+1.1n+0.1n} {vdd} {first+phase_a+1.1n+2.9n} {vdd} {first+phase_a+1.1n+3.1n} 0
+ {first+60n+phase_b+1.1n-0.1n} 0 {first+60n+phase_b+1.1n+0.1n} {vdd} {first+60n+phase_b+1.1n+2.9n} {vdd} {first+60n+phase_b+1.1n+3.1n} 0
+ {first+120n+phase_a+4.7n-0.1n} 0 {first+120n+phase_a+4.7n+0.1n} {vdd} {first+120n+phase_a+4.7n+2.9n} {vdd} {first+120n+phase_a+4.7n+3.1n} 0
+ {first+180n+phase_b+4.7n-0.1n} 0 {first+180n+phase_b+4.7n+0.1n} {vdd} {first+180n+phase_b+4.7n+2.9n} {vdd} {first+180n+phase_b+4.7n+3.1n} 0
+ {first+240n+phase_a+9.3n-0.1n} 0 {first+240n+phase_a+9.3n+0.1n} {vdd} {first+240n+phase_a+9.3n+2.9n} {vdd} {first+240n+phase_a+9.3n+3.1n} 0
+ {first+300n+phase_b+9.3n-0.1n} 0 {first+300n+phase_b+9.3n+0.1n} {vdd} {first+300n+phase_b+9.3n+2.9n} {vdd} {first+300n+phase_b+9.3n+3.1n} 0
+ {first+360n+phase_a+27.6n-0.1n} 0 {first+360n+phase_a+27.6n+0.1n} {vdd} {first+360n+phase_a+27.6n+2.9n} {vdd} {first+360n+phase_a+27.6n+3.1n} 0
+ {first+440n+phase_b+27.6n-0.1n} 0 {first+440n+phase_b+27.6n+0.1n} {vdd} {first+440n+phase_b+27.6n+2.9n} {vdd} {first+440n+phase_b+27.6n+3.1n} 0)
rstop stop_src stop 50

* Copies of the receiver and a START bank for the model, run during lock. Each START edge of
* the copy samples sixteen data edges 40 ps apart, all of one sense, and each later pair of edges
* moves the data 4 ps, so each sense's sampling delay is bracketed to 4 ps between 0 and 0.64 ns.
* The copies have their own supply, so the macro's current is measured without them.
.param char_start=30n char_gap=25n char_events=20 char_step=40p char_early=20p char_vernier=4p
+ char_ramp=560p
vcs cs_source 0 pulse(0 {vdd} {char_start-100p} 200p 200p 4.8n {char_gap} {char_events})
rcs cs_source cstart 50
rcp cs_source cstop 50
vcd0 cd0_source 0 pulse(0 {vdd} {char_start+0*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd0 cd0_source cd0 50
vcd1 cd1_source 0 pulse(0 {vdd} {char_start+1*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd1 cd1_source cd1 50
vcd2 cd2_source 0 pulse(0 {vdd} {char_start+2*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd2 cd2_source cd2 50
vcd3 cd3_source 0 pulse(0 {vdd} {char_start+3*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd3 cd3_source cd3 50
vcd4 cd4_source 0 pulse(0 {vdd} {char_start+4*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd4 cd4_source cd4 50
vcd5 cd5_source 0 pulse(0 {vdd} {char_start+5*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd5 cd5_source cd5 50
vcd6 cd6_source 0 pulse(0 {vdd} {char_start+6*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd6 cd6_source cd6 50
vcd7 cd7_source 0 pulse(0 {vdd} {char_start+7*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd7 cd7_source cd7 50
vcd8 cd8_source 0 pulse(0 {vdd} {char_start+8*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd8 cd8_source cd8 50
vcd9 cd9_source 0 pulse(0 {vdd} {char_start+9*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd9 cd9_source cd9 50
vcd10 cd10_source 0 pulse(0 {vdd} {char_start+10*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd10 cd10_source cd10 50
vcd11 cd11_source 0 pulse(0 {vdd} {char_start+11*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd11 cd11_source cd11 50
vcd12 cd12_source 0 pulse(0 {vdd} {char_start+12*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd12 cd12_source cd12 50
vcd13 cd13_source 0 pulse(0 {vdd} {char_start+13*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd13 cd13_source cd13 50
vcd14 cd14_source 0 pulse(0 {vdd} {char_start+14*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd14 cd14_source cd14 50
vcd15 cd15_source 0 pulse(0 {vdd} {char_start+15*char_step-char_early-char_ramp/2} {char_ramp}
+ {char_ramp} {char_gap-char_ramp} {2*char_gap+char_vernier} {char_events/2})
rcd15 cd15_source cd15 50
xchar cstart cstop cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 cq9 cq10 cq11 cq12 cq13 cq14 cq15 cstartck cstopck vdd_char 0
+ path_char
vchar vdd_char 0 {vdd}

xa ref en start stop ibias cal ring_en dither trim qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11
+ qs12 qs13 qs14 qs15 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 rs0 rs1
+ rs2 rs3 fs0 fs1 fs2 fs3 rp0 rp1 rp2 rp3 fp0 fp1 fp2 fp3 refb startck stopck rstn ringb vdd 0
+ legtdc_analog

* calibration bypassed: the logic keeps START on its bank and the ring stopped
vbypass bypass 0 {vdd}
xdigital refb ringb rstn bypass startck stopck qs0 qs1 qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11
+ qs12 qs13 qs14 qs15 qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 qp14 qp15 rs0 rs1
+ rs2 rs3 fs0 fs1 fs2 fs3 rp0 rp1 rp2 rp3 fp0 fp1 fp2 fp3 cal ring_en dither trim code0 code1 code2
+ code3 code4 code5 code6 code7 code8 cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5
+ cal_code6 cal_code7 cal_code8 cal_code9 cal_code10 cal_code11 valid ready cal_err ovf
+ tdc_digital_rtl

* logic loads: REF into a kit clock gate, 3 fF on each bank and count bit
xrefgate refb 0 0 0 vdd vdd refgclk sky130_fd_sc_hd__dlclkp_1
cl_qs0 qs0 0 3f
cl_qs1 qs1 0 3f
cl_qs2 qs2 0 3f
cl_qs3 qs3 0 3f
cl_qs4 qs4 0 3f
cl_qs5 qs5 0 3f
cl_qs6 qs6 0 3f
cl_qs7 qs7 0 3f
cl_qs8 qs8 0 3f
cl_qs9 qs9 0 3f
cl_qs10 qs10 0 3f
cl_qs11 qs11 0 3f
cl_qs12 qs12 0 3f
cl_qs13 qs13 0 3f
cl_qs14 qs14 0 3f
cl_qs15 qs15 0 3f
cl_qp0 qp0 0 3f
cl_qp1 qp1 0 3f
cl_qp2 qp2 0 3f
cl_qp3 qp3 0 3f
cl_qp4 qp4 0 3f
cl_qp5 qp5 0 3f
cl_qp6 qp6 0 3f
cl_qp7 qp7 0 3f
cl_qp8 qp8 0 3f
cl_qp9 qp9 0 3f
cl_qp10 qp10 0 3f
cl_qp11 qp11 0 3f
cl_qp12 qp12 0 3f
cl_qp13 qp13 0 3f
cl_qp14 qp14 0 3f
cl_qp15 qp15 0 3f
cl_rs0 rs0 0 3f
cl_rs1 rs1 0 3f
cl_rs2 rs2 0 3f
cl_rs3 rs3 0 3f
cl_fs0 fs0 0 3f
cl_fs1 fs1 0 3f
cl_fs2 fs2 0 3f
cl_fs3 fs3 0 3f
cl_rp0 rp0 0 3f
cl_rp1 rp1 0 3f
cl_rp2 rp2 0 3f
cl_rp3 rp3 0 3f
cl_fp0 fp0 0 3f
cl_fp1 fp1 0 3f
cl_fp2 fp2 0 3f
cl_fp3 fp3 0 3f

* trtol=1 as in the lock and loop decks; the XSPICE readout would force it anyway
.option klu trtol=1

.control
set num_threads=1
save v(vdd) i(vdd) en start stop valid ovf ready code0 code1 code2 code3 code4 code5 code6 code7
+ code8 xa.tap0 xa.tap1 xa.tap2 xa.tap3 xa.tap4 xa.tap5 xa.tap6 xa.tap7 xa.tap8 xa.tap9 xa.tap10 xa.tap11
+ xa.tap12 xa.tap13 xa.tap14 xa.tap15 xa.xdll.tap16 xa.xstart.ck0 xa.xstop.ck0
+ cstart cstop cstartck cstopck cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 cq9 cq10 cq11 cq12 cq13 cq14 cq15
tran 50p 1150n
set wr_singlescale
set wr_vecnames
let idd = -i(vdd)
let tap0 = v(xa.tap0)
let tap1 = v(xa.tap1)
let tap2 = v(xa.tap2)
let tap3 = v(xa.tap3)
let tap4 = v(xa.tap4)
let tap5 = v(xa.tap5)
let tap6 = v(xa.tap6)
let tap7 = v(xa.tap7)
let tap8 = v(xa.tap8)
let tap9 = v(xa.tap9)
let tap10 = v(xa.tap10)
let tap11 = v(xa.tap11)
let tap12 = v(xa.tap12)
let tap13 = v(xa.tap13)
let tap14 = v(xa.tap14)
let tap15 = v(xa.tap15)
let tap16 = v(xa.xdll.tap16)
let bankck_start = v(xa.xstart.ck0)
let bankck_stop = v(xa.xstop.ck0)
wrdata top.txt vdd en start stop bankck_start bankck_stop idd valid ovf ready code0 code1 code2 code3 code4 code5
+ code6 code7 code8 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16
wrdata char.txt cstart cstop cstartck cstopck cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14 cd15
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 cq9 cq10 cq11 cq12 cq13 cq14 cq15
.endc

.end
