* routes from the 17 taps to the capture banks, an estimate until the banks are drawn

.subckt tap_route TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 TAP16 VSS
* about 60 um of met2 and met1 to the two banks, each about 7 fF
c0 TAP0 VSS 7f
c1 TAP1 VSS 7f
c2 TAP2 VSS 7f
c3 TAP3 VSS 7f
c4 TAP4 VSS 7f
c5 TAP5 VSS 7f
c6 TAP6 VSS 7f
c7 TAP7 VSS 7f
c8 TAP8 VSS 7f
c9 TAP9 VSS 7f
c10 TAP10 VSS 7f
c11 TAP11 VSS 7f
c12 TAP12 VSS 7f
c13 TAP13 VSS 7f
c14 TAP14 VSS 7f
c15 TAP15 VSS 7f
c16 TAP16 VSS 7f
.ends tap_route
