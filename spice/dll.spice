* delay-locked loop: line, two phase detectors, two pumps and the loop capacitor

.subckt dll REFG REL_A REL_B CAP_RSTN IBIAS TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP0B TAP0N CK0B CK0N NBIAS VCTRL VDD VSS

xcore REFG TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ tap16 TAP0B TAP0N tap16b tap16n CK0B CK0N VCTRL IBIAS NBIAS VDD VSS dl_core

* routes from the taps to the capture banks, estimated until the banks are drawn
xroute TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 tap16
+ VSS tap_route

* tap 16 carries the load of the two bank inputs that the other taps have
xbank16a VSS tap16 VSS VSS VDD VDD bank16a sky130_fd_sc_hd__dfxtp_1
xbank16b VSS tap16 VSS VSS VDD VDD bank16b sky130_fd_sc_hd__dfxtp_1

* tap16 rising against tap0 falling
xpfd_a TAP0N tap16b REL_A up_a dn_a VDD VSS pfd
xcp_a up_a dn_a NBIAS VCTRL VDD VSS cp

* tap16 falling against tap0 rising
xpfd_b TAP0B tap16n REL_B up_b dn_b VDD VSS pfd
xcp_b up_b dn_b NBIAS VCTRL VDD VSS cp

xcap VCTRL CAP_RSTN VDD VSS loop_cap

.ends dll
