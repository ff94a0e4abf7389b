* Calibration ring oscillator from enable, in each dither and trim state

.include build/cells/dl_bias.spice

vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}

* NBIAS comes from the line's bias cell, as in the macro, with VCTRL near its locked value at
* tt. The bias leaf is drawn device for device (its halves are m=2 in the schematic), and the
* ring needs only this DC node, so the line's 200 devices stay out of the bench.
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vctrl vctrl_source 0 0.85
rctrl vctrl_source vctrl 50
xbias ibias vctrl vn vp nbias vdd 0 dl_bias

* EN runs the ring four times; DITHER and TRIM change only while it is off. Each window holds
* five periods of a ring four times slower than normal, so a starved ring still gets a frequency.
ven en_source 0 pwl(0 0 20n 0 20.2n {vdd} 220n {vdd} 220.2n 0 250n 0 250.2n {vdd} 450n {vdd} 450.2n 0
+ 480n 0 480.2n {vdd} 680n {vdd} 680.2n 0 710n 0 710.2n {vdd} 910n {vdd} 910.2n 0)
ren en_source en 50
vdither dither_source 0 pwl(0 0 235n 0 235.2n {vdd} 465n {vdd} 465.2n 0 695n 0 695.2n {vdd})
rdither dither_source dither 50
vtrim trim_source 0 pwl(0 0 465n 0 465.2n {vdd})
rtrim trim_source trim 50

xring en dither trim nbias out vdd_ring 0 ring

* calibration mux selecting the ring, and the logic's clock buffer
xmux 0 out vdd 0 0 vdd vdd ring_clk sky130_fd_sc_hd__mux2_1
xbuf out 0 0 vdd vdd ring_logic sky130_fd_sc_hd__buf_1
cclk ring_clk 0 5f
clogic ring_logic 0 2f

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(dither) v(trim) v(out) i(vring)
tran 20p 960n 0 40p
wrdata ring_waves.txt v(vdd) v(en) v(dither) v(trim) v(out) i(vring)
.endc

.end
