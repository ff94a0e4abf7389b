* Delay line range, gain and stage balance against a forced control voltage

.include spice/dl_core.spice

.param vc=0
vdd vdd 0 {vdd}
vctrl vctrl 0 {min(vc, vdd)}

* bias reference and line input
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vin in_source 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rin in_source in 50

xcore in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap0b tap0n tap16b tap16n vctrl ibias nbias vdd 0 dl_core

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

* counter and en_sync clocks on the tap0 buffers
xclk_tap0b_0 tap0b 0 0 0 vdd vdd qclk_tap0b_0 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_1 tap0b 0 0 0 vdd vdd qclk_tap0b_1 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_2 tap0b 0 0 0 vdd vdd qclk_tap0b_2 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_3 tap0b 0 0 0 vdd vdd qclk_tap0b_3 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_4 tap0b 0 0 0 vdd vdd qclk_tap0b_4 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_5 tap0b 0 0 0 vdd vdd qclk_tap0b_5 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_6 tap0b 0 0 0 vdd vdd qclk_tap0b_6 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_0 tap0n 0 0 0 vdd vdd qclk_tap0n_0 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_1 tap0n 0 0 0 vdd vdd qclk_tap0n_1 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_2 tap0n 0 0 0 vdd vdd qclk_tap0n_2 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_3 tap0n 0 0 0 vdd vdd qclk_tap0n_3 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_4 tap0n 0 0 0 vdd vdd qclk_tap0n_4 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_5 tap0n 0 0 0 vdd vdd qclk_tap0n_5 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_6 tap0n 0 0 0 vdd vdd qclk_tap0n_6 sky130_fd_sc_hd__dfxtp_1

* phase detector inputs
xpfd_tap0b tap0b vdd vdd 0 0 vdd vdd qpfd_tap0b sky130_fd_sc_hd__dfrtp_1
xpfd_tap0n tap0n vdd vdd 0 0 vdd vdd qpfd_tap0n sky130_fd_sc_hd__dfrtp_1
xpfd_tap16b tap16b vdd vdd 0 0 vdd vdd qpfd_tap16b sky130_fd_sc_hd__dfrtp_1
xpfd_tap16n tap16n vdd vdd 0 0 vdd vdd qpfd_tap16n sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(xcore.tap16) v(vdd)
set failed = 0

* Results pass between runs as shell variables, because each run makes a new plot
* and a vector set in one plot is not seen from the next.

* ends of the control range
alterparam vc=5
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set fast = "$&d"
alterparam vc=0
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set slow = "$&d"

* secant search for a 5 ns line
set v0 = 0.8
alterparam vc=$v0
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set d0 = "$&d"
set v1 = 1.2
alterparam vc=$v1
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set d1 = "$&d"
repeat 6
  let v2 = $v1 + (5e-9 - $d1)*($v1 - $v0)/($d1 - $d0)
  let v2 = v2 * (v2 gt 0)
  let v2 = v2 - (v2 - 1.98) * (v2 gt 1.98)
  set v0 = $v1
  set d0 = $d1
  set v1 = "$&v2"
  alterparam vc=$v1
  reset
  tran 20p 45n
  let half = v(vdd)[0]/2
  let dr = -1
  let df = -1
  meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
  meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
  if dr < 0 | df < 0
    set failed = 1
  end
  let d = (dr + df)/2
  set d1 = "$&d"
end

* gain from 20 mV either side
let vside = $v1 - 0.02
set vlow = "$&vside"
alterparam vc=$vlow
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set dlow = "$&d"
let vside = $v1 + 0.02
set vhigh = "$&vside"
alterparam vc=$vhigh
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set dhigh = "$&d"

* stage delays at the 5 ns point, output rising and falling
alterparam vc=$v1
reset
tran 20p 45n
let half = v(vdd)[0]/2
let dr = -1
let df = -1
meas tran dr trig v(tap0) val=$&half rise=3 targ v(xcore.tap16) val=$&half rise=3
meas tran df trig v(tap0) val=$&half fall=3 targ v(xcore.tap16) val=$&half fall=3
if dr < 0 | df < 0
  set failed = 1
end
let d = (dr + df)/2
set dlock = "$&d"
let rise_sum = 0
let fall_sum = 0
let tr = -1
let tf = -1
meas tran tr trig v(tap0) val=$&half fall=3 targ v(tap1) val=$&half rise=3
meas tran tf trig v(tap0) val=$&half rise=3 targ v(tap1) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap1) val=$&half fall=3 targ v(tap2) val=$&half rise=3
meas tran tf trig v(tap1) val=$&half rise=3 targ v(tap2) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap2) val=$&half fall=3 targ v(tap3) val=$&half rise=3
meas tran tf trig v(tap2) val=$&half rise=3 targ v(tap3) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap3) val=$&half fall=3 targ v(tap4) val=$&half rise=3
meas tran tf trig v(tap3) val=$&half rise=3 targ v(tap4) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap4) val=$&half fall=3 targ v(tap5) val=$&half rise=3
meas tran tf trig v(tap4) val=$&half rise=3 targ v(tap5) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap5) val=$&half fall=3 targ v(tap6) val=$&half rise=3
meas tran tf trig v(tap5) val=$&half rise=3 targ v(tap6) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap6) val=$&half fall=3 targ v(tap7) val=$&half rise=3
meas tran tf trig v(tap6) val=$&half rise=3 targ v(tap7) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap7) val=$&half fall=3 targ v(tap8) val=$&half rise=3
meas tran tf trig v(tap7) val=$&half rise=3 targ v(tap8) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap8) val=$&half fall=3 targ v(tap9) val=$&half rise=3
meas tran tf trig v(tap8) val=$&half rise=3 targ v(tap9) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap9) val=$&half fall=3 targ v(tap10) val=$&half rise=3
meas tran tf trig v(tap9) val=$&half rise=3 targ v(tap10) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap10) val=$&half fall=3 targ v(tap11) val=$&half rise=3
meas tran tf trig v(tap10) val=$&half rise=3 targ v(tap11) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap11) val=$&half fall=3 targ v(tap12) val=$&half rise=3
meas tran tf trig v(tap11) val=$&half rise=3 targ v(tap12) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap12) val=$&half fall=3 targ v(tap13) val=$&half rise=3
meas tran tf trig v(tap12) val=$&half rise=3 targ v(tap13) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap13) val=$&half fall=3 targ v(tap14) val=$&half rise=3
meas tran tf trig v(tap13) val=$&half rise=3 targ v(tap14) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap14) val=$&half fall=3 targ v(tap15) val=$&half rise=3
meas tran tf trig v(tap14) val=$&half rise=3 targ v(tap15) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf
let tr = -1
let tf = -1
meas tran tr trig v(tap15) val=$&half fall=3 targ v(xcore.tap16) val=$&half rise=3
meas tran tf trig v(tap15) val=$&half rise=3 targ v(xcore.tap16) val=$&half fall=3
if tr < 0 | tf < 0
  set failed = 1
end
let rise_sum = rise_sum + tr
let fall_sum = fall_sum + tf

* a missing measurement voids every figure
if $failed > 0
  echo line bench failed, a measurement is missing
  quit 1
end
let delay_fast_ns = $fast*1e9
let delay_slow_ns = $slow*1e9
let vctrl_lock = $v1
let lock_miss_ps = ($dlock - 5e-9)*1e12
let k_ns_per_v = ($dlow - $dhigh)/($vhigh - $vlow)*1e9
let stage_skew_ps = (rise_sum - fall_sum)/16*1e12
print delay_fast_ns delay_slow_ns vctrl_lock k_ns_per_v stage_skew_ps lock_miss_ps
.endc

.end
