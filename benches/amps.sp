* Pump amplifier loop gain by double injection at its feedback input

.include spice/dl_core.spice
.include build/amps/cp_open.spice

vdd vdd 0 {vdd}

* NBIAS from the line core as in the macro, line input held low
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 10u
vin in_source 0 0
rin in_source in 50
xcore in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap0b tap0n tap16b tap16n ck0b ck0n vctrl ibias nbias vdd 0 dl_core

* VCTRL on the loop capacitor and the other pump, set through 1 Mohm so the capacitor holds it
* at the amplifier's frequencies
.param vcfrac=0.6 steer=0
vset ctrl_source 0 {vcfrac*vdd}
rset ctrl_source vctrl 1meg
vhigh cap_rstn 0 {vdd}
xcap vctrl cap_rstn vdd 0 loop_cap
vidle idle_source 0 0
ridle idle_source idle 50
xother idle idle nbias vctrl vdd 0 cp

* pump under test in one of its two states at lock: both sources on the dummy node, or UP and DN
* together with both on VCTRL. A lone UP or DN would pull VCTRL off through the 1 Mohm feed.
vsteer steer_source 0 {steer*vdd}
rsteer steer_source steer 50
xamp steer steer nbias vctrl vdd 0 vdum fb cp_open

* the series source keeps the DC path; the current source injects at the cut gate
vinj fb vdum dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach frac 0.4 0.6 0.8
  foreach state 0 1
    alterparam vcfrac=$frac
    alterparam steer=$state
    reset
    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 20 100 10g
    wrdata amps_s{$state}_{$frac}_v.txt v(vdum) v(fb)
    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 20 100 10g
    wrdata amps_s{$state}_{$frac}_i.txt i(vinj)
  end
end
.endc

.end
