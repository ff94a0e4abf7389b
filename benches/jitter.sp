* Last-tap jitter of the locked delay line, an estimate from .noise

* The drawn core is flat, so a stage cannot be held mid-edge inside it. The stage and bias
* here are the schematic leaf cells of the core.
.include build/cells/dl_stage.spice
.include build/cells/dl_bias.spice

.option sparse

.param vc=1.0
vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vctrl vctrl_source 0 {vc}
rctrl vctrl_source vctrl 50
xbias ibias vctrl vn vp nbias vdd 0 dl_bias

* five stages with tap loads; stage 3 is the one measured
vin in_source 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rin in_source in 50
xs1 in t1 vn vp vdd 0 dl_stage
xs2 t1 t2 vn vp vdd 0 dl_stage
xs3 t2 t3 vn vp vdd 0 dl_stage
xs4 t3 t4 vn vp vdd 0 dl_stage
xs5 t4 t5 vn vp vdd 0 dl_stage
xbuf1 t1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
xinv1 t1 0 0 vdd vdd i1 sky130_fd_sc_hd__inv_1
xcapa1 0 t1 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xcapb1 0 t1 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xbuf2 t2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
xinv2 t2 0 0 vdd vdd i2 sky130_fd_sc_hd__inv_1
xcapa2 0 t2 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xcapb2 0 t2 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
xbuf3 t3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
xinv3 t3 0 0 vdd vdd i3 sky130_fd_sc_hd__inv_1
xcapa3 0 t3 0 0 vdd vdd qa3 sky130_fd_sc_hd__dfxtp_1
xcapb3 0 t3 0 0 vdd vdd qb3 sky130_fd_sc_hd__dfxtp_1
xbuf4 t4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_1
xinv4 t4 0 0 vdd vdd i4 sky130_fd_sc_hd__inv_1
xcapa4 0 t4 0 0 vdd vdd qa4 sky130_fd_sc_hd__dfxtp_1
xcapb4 0 t4 0 0 vdd vdd qb4 sky130_fd_sc_hd__dfxtp_1

* route estimate to the capture banks, as in spice/tap_route.spice
croute1 t1 0 7f
croute2 t2 0 7f
croute3 t3 0 7f
croute4 t4 0 7f

* Noise copies of stage 3, output held at mid-supply and input at a rail, as in the middle of an edge.
* A 1 ohm transresistance turns the short-circuit noise current into a voltage that .noise can report.
vrise_in rise_source 0 dc 0 ac 1
rrise_in rise_source rise_in 50
xrise rise_in rise_out vn vp vdd 0 dl_stage
vrise_hold rise_out rise_held 0
vrise_mid rise_mid_source 0 {vdd/2}
rrise_mid rise_mid_source rise_held 50
hrise rise_sense 0 vrise_hold 1

vfall_in fall_source 0 dc {vdd} ac 1
rfall_in fall_source fall_in 50
xfall fall_in fall_out vn vp vdd 0 dl_stage
vfall_hold fall_out fall_held 0
vfall_mid fall_mid_source 0 {vdd/2}
rfall_mid fall_mid_source fall_held 50
hfall fall_sense 0 vfall_hold 1

* the same two copies on a noiseless bias, to split own noise from the bias noise that every stage shares
vvn_quiet vn_quiet_source 0 0.8
rvn_quiet vn_quiet_source vn_quiet 50
vvp_quiet vp_quiet_source 0 0.7
rvp_quiet vp_quiet_source vp_quiet 50
xrise_own rise_in rise_own_out vn_quiet vp_quiet vdd 0 dl_stage
vrise_own_hold rise_own_out rise_held 0
hrise_own rise_own_sense 0 vrise_own_hold 1
xfall_own fall_in fall_own_out vn_quiet vp_quiet vdd 0 dl_stage
vfall_own_hold fall_own_out fall_held 0
hfall_own fall_own_sense 0 vfall_own_hold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(t2) v(t3)
set failed = 0

* lock point: stage 3 delay, mean of rise and fall, at 312.5 ps
set v0 = 0.8
alterparam vc=$v0
reset
tran 10p 12n
let half = v(vdd)[0]/2
let tr = -1
let tf = -1
meas tran tr trig v(t2) val=$&half fall=1 targ v(t3) val=$&half rise=1
meas tran tf trig v(t2) val=$&half rise=1 targ v(t3) val=$&half fall=1
if tr < 0 | tf < 0
  set failed = 1
end
let d = (tr + tf)/2
set d0 = "$&d"
set v1 = 1.2
alterparam vc=$v1
reset
tran 10p 12n
let half = v(vdd)[0]/2
let tr = -1
let tf = -1
meas tran tr trig v(t2) val=$&half fall=1 targ v(t3) val=$&half rise=1
meas tran tf trig v(t2) val=$&half rise=1 targ v(t3) val=$&half fall=1
if tr < 0 | tf < 0
  set failed = 1
end
let d = (tr + tf)/2
set d1 = "$&d"
repeat 6
  * a step that gives the last delay again (converged) keeps the voltage instead of dividing by zero
  let v2 = $v1 + (312.5e-12 - $d1)*($v1 - $v0)/($d1 - $d0 + 1e-18*(($d1 - $d0) eq 0))
  let v2 = v2 * (v2 gt 0)
  let v2 = v2 - (v2 - 1.98) * (v2 gt 1.98)
  set v0 = $v1
  set d0 = $d1
  set v1 = "$&v2"
  alterparam vc=$v1
  reset
  tran 10p 12n
  let half = v(vdd)[0]/2
  let tr = -1
  let tf = -1
  meas tran tr trig v(t2) val=$&half fall=1 targ v(t3) val=$&half rise=1
  meas tran tf trig v(t2) val=$&half rise=1 targ v(t3) val=$&half fall=1
  if tr < 0 | tf < 0
    set failed = 1
  end
  let d = (tr + tf)/2
  set d1 = "$&d"
end
set t_rise = "$&tr"
set t_fall = "$&tf"
if $failed > 0
  echo jitter bench failed, a stage delay is missing
  quit 1
end

* noiseless bias at the locked operating point
op
let vn_lock = v(vn)
let vp_lock = v(vp)
alter vvn_quiet dc = $&vn_lock
alter vvp_quiet dc = $&vp_lock
let current = abs(i(vrise_hold))*1e6
set charge_rise = "$&current"
let current = abs(i(vfall_hold))*1e6
set charge_fall = "$&current"

* noise current spectra of the edge's charging path; the spectrum is the plot before the integrated one
noise v(rise_sense) vrise_in dec 20 1e6 1e11
setplot previous
wrdata jitter_rise.txt onoise_spectrum
noise v(fall_sense) vfall_in dec 20 1e6 1e11
setplot previous
wrdata jitter_fall.txt onoise_spectrum
noise v(rise_own_sense) vrise_in dec 20 1e6 1e11
setplot previous
wrdata jitter_rise_own.txt onoise_spectrum
noise v(fall_own_sense) vfall_in dec 20 1e6 1e11
setplot previous
wrdata jitter_fall_own.txt onoise_spectrum

* the quiet copies carry their own current only once their bias is altered
op
let current = abs(i(vrise_own_hold))*1e6
set charge_rise_own = "$&current"
let current = abs(i(vfall_own_hold))*1e6
set charge_fall_own = "$&current"

let vctrl_lock = $v1
let stage_rise_ps = $t_rise*1e12
let stage_fall_ps = $t_fall*1e12
let charge_rise_ua = $charge_rise
let charge_fall_ua = $charge_fall
let charge_rise_own_ua = $charge_rise_own
let charge_fall_own_ua = $charge_fall_own
print stage_rise_ps stage_fall_ps charge_rise_ua charge_fall_ua charge_rise_own_ua charge_fall_own_ua > jitter_point.txt
print vctrl_lock stage_rise_ps stage_fall_ps charge_rise_ua charge_fall_ua charge_rise_own_ua charge_fall_own_ua
echo jitter is estimated from .noise at a mid-edge operating point, since ngspice has no periodic noise analysis
.endc

.end
