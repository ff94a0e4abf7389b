* delay line core: replica, 16 stages, end dummy, bias and equal tap loads

.subckt dl_core IN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 TAP0B TAP0N TAP16B TAP16N CK0B CK0N VCTRL IBIAS NBIAS VDD VSS

xbias IBIAS VCTRL VN VP NBIAS VDD VSS dl_bias

* replica stage drives tap0 so tap0 sees the same edge shape as every other tap
xreplica IN TAP0 VN VP VDD VSS dl_stage

* line
xstage1 TAP0 TAP1 VN VP VDD VSS dl_stage
xstage2 TAP1 TAP2 VN VP VDD VSS dl_stage
xstage3 TAP2 TAP3 VN VP VDD VSS dl_stage
xstage4 TAP3 TAP4 VN VP VDD VSS dl_stage
xstage5 TAP4 TAP5 VN VP VDD VSS dl_stage
xstage6 TAP5 TAP6 VN VP VDD VSS dl_stage
xstage7 TAP6 TAP7 VN VP VDD VSS dl_stage
xstage8 TAP7 TAP8 VN VP VDD VSS dl_stage
xstage9 TAP8 TAP9 VN VP VDD VSS dl_stage
xstage10 TAP9 TAP10 VN VP VDD VSS dl_stage
xstage11 TAP10 TAP11 VN VP VDD VSS dl_stage
xstage12 TAP11 TAP12 VN VP VDD VSS dl_stage
xstage13 TAP12 TAP13 VN VP VDD VSS dl_stage
xstage14 TAP13 TAP14 VN VP VDD VSS dl_stage
xstage15 TAP14 TAP15 VN VP VDD VSS dl_stage
xstage16 TAP15 TAP16 VN VP VDD VSS dl_stage
xdummy TAP16 dummy_out VN VP VDD VSS dl_stage

* tap0 and tap 16 buffers
xbuf0 TAP0 VSS VSS VDD VDD TAP0B sky130_fd_sc_hd__buf_1
xinv0 TAP0 VSS VSS VDD VDD TAP0N sky130_fd_sc_hd__inv_1
xbuf16 TAP16 VSS VSS VDD VDD TAP16B sky130_fd_sc_hd__buf_1
xinv16 TAP16 VSS VSS VDD VDD TAP16N sky130_fd_sc_hd__inv_1

* dummy loads on taps 1 to 15 match the buffers on tap0 and tap 16
xdbuf1 TAP1 VSS VSS VDD VDD dbuf1 sky130_fd_sc_hd__buf_1
xdinv1 TAP1 VSS VSS VDD VDD dinv1 sky130_fd_sc_hd__inv_1
xdbuf2 TAP2 VSS VSS VDD VDD dbuf2 sky130_fd_sc_hd__buf_1
xdinv2 TAP2 VSS VSS VDD VDD dinv2 sky130_fd_sc_hd__inv_1
xdbuf3 TAP3 VSS VSS VDD VDD dbuf3 sky130_fd_sc_hd__buf_1
xdinv3 TAP3 VSS VSS VDD VDD dinv3 sky130_fd_sc_hd__inv_1
xdbuf4 TAP4 VSS VSS VDD VDD dbuf4 sky130_fd_sc_hd__buf_1
xdinv4 TAP4 VSS VSS VDD VDD dinv4 sky130_fd_sc_hd__inv_1
xdbuf5 TAP5 VSS VSS VDD VDD dbuf5 sky130_fd_sc_hd__buf_1
xdinv5 TAP5 VSS VSS VDD VDD dinv5 sky130_fd_sc_hd__inv_1
xdbuf6 TAP6 VSS VSS VDD VDD dbuf6 sky130_fd_sc_hd__buf_1
xdinv6 TAP6 VSS VSS VDD VDD dinv6 sky130_fd_sc_hd__inv_1
xdbuf7 TAP7 VSS VSS VDD VDD dbuf7 sky130_fd_sc_hd__buf_1
xdinv7 TAP7 VSS VSS VDD VDD dinv7 sky130_fd_sc_hd__inv_1
xdbuf8 TAP8 VSS VSS VDD VDD dbuf8 sky130_fd_sc_hd__buf_1
xdinv8 TAP8 VSS VSS VDD VDD dinv8 sky130_fd_sc_hd__inv_1
xdbuf9 TAP9 VSS VSS VDD VDD dbuf9 sky130_fd_sc_hd__buf_1
xdinv9 TAP9 VSS VSS VDD VDD dinv9 sky130_fd_sc_hd__inv_1
xdbuf10 TAP10 VSS VSS VDD VDD dbuf10 sky130_fd_sc_hd__buf_1
xdinv10 TAP10 VSS VSS VDD VDD dinv10 sky130_fd_sc_hd__inv_1
xdbuf11 TAP11 VSS VSS VDD VDD dbuf11 sky130_fd_sc_hd__buf_1
xdinv11 TAP11 VSS VSS VDD VDD dinv11 sky130_fd_sc_hd__inv_1
xdbuf12 TAP12 VSS VSS VDD VDD dbuf12 sky130_fd_sc_hd__buf_1
xdinv12 TAP12 VSS VSS VDD VDD dinv12 sky130_fd_sc_hd__inv_1
xdbuf13 TAP13 VSS VSS VDD VDD dbuf13 sky130_fd_sc_hd__buf_1
xdinv13 TAP13 VSS VSS VDD VDD dinv13 sky130_fd_sc_hd__inv_1
xdbuf14 TAP14 VSS VSS VDD VDD dbuf14 sky130_fd_sc_hd__buf_1
xdinv14 TAP14 VSS VSS VDD VDD dinv14 sky130_fd_sc_hd__inv_1
xdbuf15 TAP15 VSS VSS VDD VDD dbuf15 sky130_fd_sc_hd__buf_1
xdinv15 TAP15 VSS VSS VDD VDD dinv15 sky130_fd_sc_hd__inv_1

* each PFD input drives one kit buffer and nothing else; coarse and en_sync hang behind tap0's,
* and the tap 16 twins are there so both PFD paths see the same load
xck0b TAP0B VSS VSS VDD VDD CK0B sky130_fd_sc_hd__buf_1
xck0n TAP0N VSS VSS VDD VDD CK0N sky130_fd_sc_hd__buf_1
xck16b TAP16B VSS VSS VDD VDD ck16b sky130_fd_sc_hd__buf_1
xck16n TAP16N VSS VSS VDD VDD ck16n sky130_fd_sc_hd__buf_1

.ends dl_core
