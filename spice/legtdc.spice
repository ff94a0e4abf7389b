* legtdc analog macro: every transistor block of the converter; tdc_digital runs beside it as RTL

.subckt legtdc_analog REF EN START STOP IBIAS CAL RING_EN DITHER TRIM QS0 QS1 QS2 QS3 QS4 QS5 QS6
+ QS7 QS8 QS9 QS10 QS11 QS12 QS13 QS14 QS15 QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12
+ QP13 QP14 QP15 RS0 RS1 RS2 RS3 FS0 FS1 FS2 FS3 RP0 RP1 RP2 RP3 FP0 FP1 FP2 FP3 REFB STARTCK STOPCK
+ RSTN RINGB VDD VSS

* reference and enable
xref REF LINE_EN REFG REFB VDD VSS ref_rx
xsync EN REFB CK0B CK0N LINE_EN REL_A REL_B CAP_RSTN RSTN VDD VSS en_sync

* delay-locked line
xdll REFG REL_A REL_B CAP_RSTN IBIAS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11
+ TAP12 TAP13 TAP14 TAP15 TAP0B TAP0N CK0B CK0N NBIAS VCTRL VDD VSS dll

* edges and capture
xedge START STOP RING CAL STARTCK STOPCK VDD VSS edge_rx
xstart STARTCK TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QS10 QS11 QS12 QS13 QS14 QS15 VDD VSS capture
xstop STOPCK TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ QP0 QP1 QP2 QP3 QP4 QP5 QP6 QP7 QP8 QP9 QP10 QP11 QP12 QP13 QP14 QP15 VDD VSS capture
xcoarse CK0B CK0N RSTN STARTCK STOPCK RS0 RS1 RS2 RS3 FS0 FS1 FS2 FS3 RP0 RP1 RP2 RP3 FP0 FP1 FP2
+ FP3 VDD VSS coarse

* calibration ring, its second load is the buffer into the logic
xring RING_EN DITHER TRIM NBIAS RING VDD VSS ring
xringbuf RING VSS VSS VDD VDD RINGB sky130_fd_sc_hd__buf_1
.ends legtdc_analog
