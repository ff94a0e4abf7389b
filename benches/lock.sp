* DLL lock from the slow end with the capacitor reset off

.include spice/dl_core.spice
.include spice/dll.spice

vdd vdd 0 {vdd}

* bias reference, REF and EN through 50 ohm
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref 50
ven en_source 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
ren en_source en 50

xrx ref line_en refg refb vdd 0 ref_rx
xsync en refb tap0b tap0n line_en rel_a rel_b cap_rstn rstn vdd 0 en_sync
xdll refg rel_a rel_b vdd ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap0b tap0n nbias vctrl vdd 0 dll

* logic clock and reset loads
xrefb0 refb 0 0 0 vdd vdd qrefb0 sky130_fd_sc_hd__dfxtp_1
xrefb1 refb 0 0 0 vdd vdd qrefb1 sky130_fd_sc_hd__dfxtp_1
xrefb2 refb 0 0 0 vdd vdd qrefb2 sky130_fd_sc_hd__dfxtp_1
xrefb3 refb 0 0 0 vdd vdd qrefb3 sky130_fd_sc_hd__dfxtp_1
crstn rstn 0 10f

* capture banks, clocks held low
xcap1_0 0 tap0 0 0 vdd vdd qcap1_0 sky130_fd_sc_hd__dfxtp_1
xcap2_0 0 tap0 0 0 vdd vdd qcap2_0 sky130_fd_sc_hd__dfxtp_1
xcap1_1 0 tap1 0 0 vdd vdd qcap1_1 sky130_fd_sc_hd__dfxtp_1
xcap2_1 0 tap1 0 0 vdd vdd qcap2_1 sky130_fd_sc_hd__dfxtp_1
xcap1_2 0 tap2 0 0 vdd vdd qcap1_2 sky130_fd_sc_hd__dfxtp_1
xcap2_2 0 tap2 0 0 vdd vdd qcap2_2 sky130_fd_sc_hd__dfxtp_1
xcap1_3 0 tap3 0 0 vdd vdd qcap1_3 sky130_fd_sc_hd__dfxtp_1
xcap2_3 0 tap3 0 0 vdd vdd qcap2_3 sky130_fd_sc_hd__dfxtp_1
xcap1_4 0 tap4 0 0 vdd vdd qcap1_4 sky130_fd_sc_hd__dfxtp_1
xcap2_4 0 tap4 0 0 vdd vdd qcap2_4 sky130_fd_sc_hd__dfxtp_1
xcap1_5 0 tap5 0 0 vdd vdd qcap1_5 sky130_fd_sc_hd__dfxtp_1
xcap2_5 0 tap5 0 0 vdd vdd qcap2_5 sky130_fd_sc_hd__dfxtp_1
xcap1_6 0 tap6 0 0 vdd vdd qcap1_6 sky130_fd_sc_hd__dfxtp_1
xcap2_6 0 tap6 0 0 vdd vdd qcap2_6 sky130_fd_sc_hd__dfxtp_1
xcap1_7 0 tap7 0 0 vdd vdd qcap1_7 sky130_fd_sc_hd__dfxtp_1
xcap2_7 0 tap7 0 0 vdd vdd qcap2_7 sky130_fd_sc_hd__dfxtp_1
xcap1_8 0 tap8 0 0 vdd vdd qcap1_8 sky130_fd_sc_hd__dfxtp_1
xcap2_8 0 tap8 0 0 vdd vdd qcap2_8 sky130_fd_sc_hd__dfxtp_1
xcap1_9 0 tap9 0 0 vdd vdd qcap1_9 sky130_fd_sc_hd__dfxtp_1
xcap2_9 0 tap9 0 0 vdd vdd qcap2_9 sky130_fd_sc_hd__dfxtp_1
xcap1_10 0 tap10 0 0 vdd vdd qcap1_10 sky130_fd_sc_hd__dfxtp_1
xcap2_10 0 tap10 0 0 vdd vdd qcap2_10 sky130_fd_sc_hd__dfxtp_1
xcap1_11 0 tap11 0 0 vdd vdd qcap1_11 sky130_fd_sc_hd__dfxtp_1
xcap2_11 0 tap11 0 0 vdd vdd qcap2_11 sky130_fd_sc_hd__dfxtp_1
xcap1_12 0 tap12 0 0 vdd vdd qcap1_12 sky130_fd_sc_hd__dfxtp_1
xcap2_12 0 tap12 0 0 vdd vdd qcap2_12 sky130_fd_sc_hd__dfxtp_1
xcap1_13 0 tap13 0 0 vdd vdd qcap1_13 sky130_fd_sc_hd__dfxtp_1
xcap2_13 0 tap13 0 0 vdd vdd qcap2_13 sky130_fd_sc_hd__dfxtp_1
xcap1_14 0 tap14 0 0 vdd vdd qcap1_14 sky130_fd_sc_hd__dfxtp_1
xcap2_14 0 tap14 0 0 vdd vdd qcap2_14 sky130_fd_sc_hd__dfxtp_1
xcap1_15 0 tap15 0 0 vdd vdd qcap1_15 sky130_fd_sc_hd__dfxtp_1
xcap2_15 0 tap15 0 0 vdd vdd qcap2_15 sky130_fd_sc_hd__dfxtp_1

* coarse counter clocks, four flops on each tap0 buffer as in coarse, held in reset
xclk_tap0b_0 tap0b 0 0 0 0 vdd vdd qclk_tap0b_0 sky130_fd_sc_hd__dfrtp_1
xclk_tap0b_1 tap0b 0 0 0 0 vdd vdd qclk_tap0b_1 sky130_fd_sc_hd__dfrtp_1
xclk_tap0b_2 tap0b 0 0 0 0 vdd vdd qclk_tap0b_2 sky130_fd_sc_hd__dfrtp_1
xclk_tap0b_3 tap0b 0 0 0 0 vdd vdd qclk_tap0b_3 sky130_fd_sc_hd__dfrtp_1
xclk_tap0n_0 tap0n 0 0 0 0 vdd vdd qclk_tap0n_0 sky130_fd_sc_hd__dfrtp_1
xclk_tap0n_1 tap0n 0 0 0 0 vdd vdd qclk_tap0n_1 sky130_fd_sc_hd__dfrtp_1
xclk_tap0n_2 tap0n 0 0 0 0 vdd vdd qclk_tap0n_2 sky130_fd_sc_hd__dfrtp_1
xclk_tap0n_3 tap0n 0 0 0 0 vdd vdd qclk_tap0n_3 sky130_fd_sc_hd__dfrtp_1

ccap_rstn cap_rstn 0 2f

* start at the slow end
.ic v(vctrl)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap0) v(xdll.xcore.tap16) v(vctrl)
tran 50p 0.82u
wrdata lock_waves.txt v(tap0) v(xdll.xcore.tap16) v(vctrl)
.endc

.end
