* Capture bank sampling offsets for rising and falling data, through the START receiver

vdd vdd 0 {vdd}

* START through 50 ohm with 200 ps edges: the first rising edge stores the old data, the second
* samples the new data
vstart start_source 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rstart start_source start 50
vlow low_source 0 0
rstop low_source stop 50
rring low_source ring 50
rcal low_source cal 50
rck0b low_source ck0b 50
rck0n low_source ck0n 50
rrstn low_source rstn 50

xrx start stop ring cal startck stopck vdd 0 edge_rx

* data edges like a tap's at lock (about 340 ps from 20 to 80%), their times set from the
* second START edge at 5.1 ns by rise_at and fall_at
.param rise_at=0 fall_at=0 ramp=560p
vrise rise_source 0 pwl(0 0 {5.1n+rise_at-ramp/2} 0 {5.1n+rise_at+ramp/2} {vdd})
vfall fall_source 0 pwl(0 {vdd} {5.1n+fall_at-ramp/2} {vdd} {5.1n+fall_at+ramp/2} 0)
rd0 rise_source d0 50
rd1 fall_source d1 50
rd2 rise_source d2 50
rd3 fall_source d3 50
rd4 rise_source d4 50
rd5 fall_source d5 50
rd6 rise_source d6 50
rd7 fall_source d7 50
rd8 rise_source d8 50
rd9 fall_source d9 50
rd10 rise_source d10 50
rd11 fall_source d11 50
rd12 rise_source d12 50
rd13 fall_source d13 50
rd14 rise_source d14 50
rd15 fall_source d15 50

xbank startck d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 capture

* the coarse counter's START captures share STARTCK, held in reset
xcoarse ck0b ck0n rstn startck stopck rs0 rs1 rs2 rs3 fs0 fs1 fs2 fs3 rp0 rp1 rp2 rp3 fp0 fp1 fp2 fp3
+ vdd 0 coarse

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bisection by count on each data sense: early data is captured, so a captured sample moves
* the early bound up. A sense counts as captured when at least four of its eight flops hold it.
* The bounds live in variables because vectors do not outlive their run.
set early_rise = -600p
set late_rise = 1.4n
set early_fall = -600p
set late_fall = 1.4n
repeat 11
  let mid_rise = ($early_rise + $late_rise) / 2
  let mid_fall = ($early_fall + $late_fall) / 2
  set mid_rise = "$&mid_rise"
  set mid_fall = "$&mid_fall"
  alterparam rise_at = $mid_rise
  alterparam fall_at = $mid_fall
  reset
  tran 20p 8n
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let risen = 0
  let fallen = 0
  let risen = risen + (v(q0)[last] gt half)
  let fallen = fallen + (v(q1)[last] lt half)
  let risen = risen + (v(q2)[last] gt half)
  let fallen = fallen + (v(q3)[last] lt half)
  let risen = risen + (v(q4)[last] gt half)
  let fallen = fallen + (v(q5)[last] lt half)
  let risen = risen + (v(q6)[last] gt half)
  let fallen = fallen + (v(q7)[last] lt half)
  let risen = risen + (v(q8)[last] gt half)
  let fallen = fallen + (v(q9)[last] lt half)
  let risen = risen + (v(q10)[last] gt half)
  let fallen = fallen + (v(q11)[last] lt half)
  let risen = risen + (v(q12)[last] gt half)
  let fallen = fallen + (v(q13)[last] lt half)
  let risen = risen + (v(q14)[last] gt half)
  let fallen = fallen + (v(q15)[last] lt half)
  if risen ge 4
    set early_rise = $mid_rise
  else
    set late_rise = $mid_rise
  end
  if fallen ge 4
    set early_fall = $mid_fall
  else
    set late_fall = $mid_fall
  end
end

* the two bounds of each sense, each moved 3 ps outward so that neither run sits in the flops'
* metastable window, kept as waveforms for the post script
let outer = $early_rise - 3p
set early_rise = "$&outer"
let outer = $early_fall - 3p
set early_fall = "$&outer"
let outer = $late_rise + 3p
set late_rise = "$&outer"
let outer = $late_fall + 3p
set late_fall = "$&outer"
alterparam rise_at = $early_rise
alterparam fall_at = $early_fall
reset
tran 20p 8n
wrdata capture_early.txt v(start) v(xbank.ck0) v(xbank.ck1) v(xbank.ck2) v(xbank.ck3) v(d0) v(d1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
alterparam rise_at = $late_rise
alterparam fall_at = $late_fall
reset
tran 20p 8n
wrdata capture_late.txt v(start) v(xbank.ck0) v(xbank.ck1) v(xbank.ck2) v(xbank.ck3) v(d0) v(d1) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
