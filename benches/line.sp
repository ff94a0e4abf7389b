* Delay line range, gain and stage balance against a forced control voltage

.include spice/dl_core.spice
.include spice/tap_route.spice
.include build/cells/dfxtp_held.spice

.option klu
.param vc=0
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

* capture banks, clocks held low: each flop as its D-side load (build/cells/dfxtp_held.spice,
* generated from the kit cell), the devices that a tap edge moves while the clock is low; the
* two banks' flops on a tap as one doubled instance, as in the lock and loop decks
xcap_0 tap0 0 0 vdd vdd dfxtp_held_pair
xcap_1 tap1 0 0 vdd vdd dfxtp_held_pair
xcap_2 tap2 0 0 vdd vdd dfxtp_held_pair
xcap_3 tap3 0 0 vdd vdd dfxtp_held_pair
xcap_4 tap4 0 0 vdd vdd dfxtp_held_pair
xcap_5 tap5 0 0 vdd vdd dfxtp_held_pair
xcap_6 tap6 0 0 vdd vdd dfxtp_held_pair
xcap_7 tap7 0 0 vdd vdd dfxtp_held_pair
xcap_8 tap8 0 0 vdd vdd dfxtp_held_pair
xcap_9 tap9 0 0 vdd vdd dfxtp_held_pair
xcap_10 tap10 0 0 vdd vdd dfxtp_held_pair
xcap_11 tap11 0 0 vdd vdd dfxtp_held_pair
xcap_12 tap12 0 0 vdd vdd dfxtp_held_pair
xcap_13 tap13 0 0 vdd vdd dfxtp_held_pair
xcap_14 tap14 0 0 vdd vdd dfxtp_held_pair
xcap_15 tap15 0 0 vdd vdd dfxtp_held_pair
xcap_16 tap16 0 0 vdd vdd dfxtp_held_pair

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
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(vdd)
set failed = 0

* Results pass between runs as shell variables, because each run makes a new plot and a vector
* set in one plot is not seen from the next. Nine runs: both ends of the control range, two
* seeds and three secant steps towards a 5 ns line, then 20 mV either side of it for the gain.
set run = 1
set v0 = 0.8
set v1 = 1.0
dowhile $run le 9

  if $run eq 1
    set vc = 5
  end
  if $run eq 2
    set vc = 0
  end
  if $run eq 3
    set vc = $v0
  end
  if $run eq 4
    set vc = $v1
  end
  if $run ge 5
    if $run le 7
      * a step that gives the last delay again (converged) keeps the voltage instead of dividing by zero
      let v2 = $v1 + (5e-9 - $d1)*($v1 - $v0)/($d1 - $d0 + 1e-18*(($d1 - $d0) eq 0))
      let v2 = v2 * (v2 gt 0)
      let v2 = v2 - (v2 - 1.98) * (v2 gt 1.98)
      set v0 = $v1
      set d0 = $d1
      set v1 = "$&v2"
      set vc = $v1
    end
  end
  if $run eq 8
    let side = $v1 - 0.02
    set vc = "$&side"
    set vlow = $vc
  end
  if $run eq 9
    let side = $v1 + 0.02
    set vc = "$&side"
    set vhigh = $vc
  end

  alterparam vc=$vc
  reset
  tran 20p 30n
  let half = v(vdd)[0]/2

* The line starts empty. Tap0's first rise (at 6 ns) and second fall (at 11 ns) each launch an
* edge that tap 16 shows as its own first rise and second fall, for any line under 18 ns.
  let dr = -1
  let df = -1
  meas tran dr trig v(tap0) val=$&half rise=1 targ v(tap16) val=$&half rise=1
  meas tran df trig v(tap0) val=$&half fall=2 targ v(tap16) val=$&half fall=2
  if dr < 0 | df < 0
    set failed = 1
  end
  let d = (dr + df)/2
  set dnow = "$&d"

  if $run eq 1
    set fast = $dnow
  end
  if $run eq 2
    set slow = $dnow
  end
  if $run eq 3
    set d0 = $dnow
  end
  if $run ge 4
    if $run le 7
      set d1 = $dnow
    end
  end
  if $run eq 8
    set dlow = $dnow
  end
  if $run eq 9
    set dhigh = $dnow
  end

* per-stage delays at the 5 ns point: every tap's crossing for both launched edges, each
* looked for from 150 ps before its nominal time
  if $run eq 7
    let ta = vector(17)
    let tb = vector(17)
    meas tran trise0 when v(tap0)=$&half rise=1
    meas tran tfall0 when v(tap0)=$&half fall=2
    let k = 0
    dowhile k le 16
      set tapk = "$&k"
      let tdr = -1
      let tdf = -1
      let start_r = trise0 + k*dr/16 - 150e-12
      let start_f = tfall0 + k*df/16 - 150e-12
      meas tran tdr when v(tap$tapk)=$&half td=$&start_r
      meas tran tdf when v(tap$tapk)=$&half td=$&start_f
      if tdr < 0 | tdf < 0
        set failed = 1
      end
      let ta[k] = tdr
      let tb[k] = tdf
      let k = k + 1
    end

* stage k's output rises on the edge that tap0 launched falling when k is odd, and on the
* rising one when k is even
    let rise_sum = 0
    let fall_sum = 0
    let k = 1
    dowhile k le 16
      let step_a = ta[k] - ta[k-1]
      let step_b = tb[k] - tb[k-1]
      let odd = k - 2*floor(k/2)
      let rise_sum = rise_sum + odd*step_b + (1 - odd)*step_a
      let fall_sum = fall_sum + odd*step_a + (1 - odd)*step_b
      let k = k + 1
    end
    let rise_mean = rise_sum/16
    let fall_mean = fall_sum/16
    set stage_rise = "$&rise_mean"
    set stage_fall = "$&fall_mean"
    set dlock = $dnow
  end

  let next = $run + 1
  set run = "$&next"
end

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
let stage_rise_ps = $stage_rise*1e12
let stage_fall_ps = $stage_fall*1e12
let stage_skew_ps = ($stage_rise - $stage_fall)*1e12
print delay_fast_ns delay_slow_ns vctrl_lock k_ns_per_v stage_rise_ps stage_fall_ps stage_skew_ps lock_miss_ps
.endc

.end
