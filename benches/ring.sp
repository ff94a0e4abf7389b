* Calibration ring oscillator from enable, in each dither and trim state

vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* bias reference
ibias vdd ibias 10u
vctrl vctrl_source 0 {vdd/2}
rctrl vctrl_source vctrl 50
xbias ibias vctrl vn_line vp_line nbias vdd 0 dl_bias

* EN runs the ring four times; DITHER and TRIM change only while it is off
ven en_source 0 pwl(0 0 20n 0 20.2n {vdd} 190n {vdd} 190.2n 0 220n 0 220.2n {vdd} 390n {vdd} 390.2n 0
+ 420n 0 420.2n {vdd} 590n {vdd} 590.2n 0 620n 0 620.2n {vdd} 790n {vdd} 790.2n 0)
ren en_source en 50
vdither dither_source 0 pwl(0 0 205n 0 205.2n {vdd} 405n {vdd} 405.2n 0 605n 0 605.2n {vdd})
rdither dither_source dither 50
vtrim trim_source 0 pwl(0 0 405n 0 405.2n {vdd})
rtrim trim_source trim 50

xring en dither trim nbias out vdd_ring 0 ring

* calibration mux selecting the ring, and the logic's clock buffer
xmux 0 out vdd 0 0 vdd vdd ring_clk sky130_fd_sc_hd__mux2_1
xbuf out 0 0 vdd vdd ring_logic sky130_fd_sc_hd__buf_1
cclk ring_clk 0 5f
clogic ring_logic 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(dither) v(trim) v(out) i(vring)
tran 20p 840n
wrdata ring_waves.txt v(vdd) v(en) v(dither) v(trim) v(out) i(vring)
.endc

.end
