* Stage spread of the drawn delay-line core at half a reference period

.include spice/dl_core.spice
.include spice/tap_route.spice

.option klu
.param vc=0.9
vdd vdd 0 {vdd}
vctrl vctrl 0 {min(vc, vdd)}

* bias reference and line input
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vin in_source 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rin in_source in 50

xcore in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap0b tap0n tap16b tap16n ck0b ck0n vctrl ibias nbias vdd 0 dl_core
xroute tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 0
+ tap_route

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
xcap1_16 0 tap16 0 0 vdd vdd qcap1_16 sky130_fd_sc_hd__dfxtp_1
xcap2_16 0 tap16 0 0 vdd vdd qcap2_16 sky130_fd_sc_hd__dfxtp_1

* counter and en_sync clocks behind the tap0 buffers
xclk_tap0b_0 ck0b 0 0 0 vdd vdd qclk_tap0b_0 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_1 ck0b 0 0 0 vdd vdd qclk_tap0b_1 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_2 ck0b 0 0 0 vdd vdd qclk_tap0b_2 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_3 ck0b 0 0 0 vdd vdd qclk_tap0b_3 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_4 ck0b 0 0 0 vdd vdd qclk_tap0b_4 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_5 ck0b 0 0 0 vdd vdd qclk_tap0b_5 sky130_fd_sc_hd__dfxtp_1
xclk_tap0b_6 ck0b 0 0 0 vdd vdd qclk_tap0b_6 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_0 ck0n 0 0 0 vdd vdd qclk_tap0n_0 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_1 ck0n 0 0 0 vdd vdd qclk_tap0n_1 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_2 ck0n 0 0 0 vdd vdd qclk_tap0n_2 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_3 ck0n 0 0 0 vdd vdd qclk_tap0n_3 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_4 ck0n 0 0 0 vdd vdd qclk_tap0n_4 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_5 ck0n 0 0 0 vdd vdd qclk_tap0n_5 sky130_fd_sc_hd__dfxtp_1
xclk_tap0n_6 ck0n 0 0 0 vdd vdd qclk_tap0n_6 sky130_fd_sc_hd__dfxtp_1

* phase detector inputs
xpfd_tap0b tap0b vdd vdd 0 0 vdd vdd qpfd_tap0b sky130_fd_sc_hd__dfrtp_1
xpfd_tap0n tap0n vdd vdd 0 0 vdd vdd qpfd_tap0n sky130_fd_sc_hd__dfrtp_1
xpfd_tap16b tap16b vdd vdd 0 0 vdd vdd qpfd_tap16b sky130_fd_sc_hd__dfrtp_1
xpfd_tap16n tap16n vdd vdd 0 0 vdd vdd qpfd_tap16n sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(vdd)
set failed = 0

* Secant search for a 5 ns line: two seeds and three steps. Values pass between runs as shell
* variables, because each run makes a new plot. The last run's taps go to the post script.
set run = 1
set v0 = 0.8
set v1 = 1.0
dowhile $run le 5
  if $run eq 1
    set vc = $v0
  end
  if $run eq 2
    set vc = $v1
  end
  if $run ge 3
    * a step that gives the last delay again (converged) keeps the voltage instead of dividing by zero
    let v2 = $v1 + (5e-9 - $d1)*($v1 - $v0)/($d1 - $d0 + 1e-18*(($d1 - $d0) eq 0))
    let v2 = v2 * (v2 gt 0)
    let v2 = v2 - (v2 - 1.98) * (v2 gt 1.98)
    set v0 = $v1
    set d0 = $d1
    set v1 = "$&v2"
    set vc = $v1
  end

  alterparam vc=$vc
  reset
  tran 20p 30n
  let half = v(vdd)[0]/2

* tap0's first rise and second fall each launch an edge that tap 16 shows as its own first
* rise and second fall
  let dr = -1
  let df = -1
  meas tran dr trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
  meas tran df trig v(tap0) val=$&half fall=2 targ v(tap16) val=$&half fall=2
  if dr < 0 | df < 0
    set failed = 1
  end
  let d = (dr + df)/2
  if $run eq 1
    set d0 = "$&d"
  end
  if $run ge 2
    set d1 = "$&d"
  end

  if $run eq 5
    let supply = v(vdd)[0]
    let start = 5e-9
    print supply start > core_point.txt
    wrdata core_taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
  end

  let next = $run + 1
  set run = "$&next"
end

if $failed > 0
  echo core bench failed, a line delay is missing
  quit 1
end
let vctrl_lock = $v1
let lock_miss_ps = ($d1 - 5e-9)*1e12
print vctrl_lock lock_miss_ps
.endc

.end
