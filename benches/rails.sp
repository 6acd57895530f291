yeltia distortion through the supply rails
.include $ROOT/spice/yeltia.spice
.include $ROOT/build/layout/yeltia_rails.spice
.param highgain=1
.param iamp={25e-6 - 12.5e-6*highgain}
.csparam rail_vdd_ohm = {rail_vdd}
.csparam rail_vss_ohm = {rail_vss}
.csparam rail_vddo_ohm = {rail_vddo}
.csparam rail_vsso_ohm = {rail_vsso}

* each pin fed through 0.5 ohm and 1 nH, then the largest pin-to-block resistance of its net
vsup supply 0 {vdd}
rfeed_vdd supply f_vdd 0.5
lfeed_vdd f_vdd r_vdd 1n
rrail_vdd r_vdd vdd {rail_vdd}
rfeed_vddo supply f_vddo 0.5
lfeed_vddo f_vddo r_vddo 1n
rrail_vddo r_vddo vddo {rail_vddo}
rfeed_vss 0 f_vss 0.5
lfeed_vss f_vss r_vss 1n
rrail_vss r_vss vss {rail_vss}
rfeed_vsso 0 f_vsso 0.5
lfeed_vsso f_vsso r_vsso 1n
rrail_vsso r_vsso vsso {rail_vsso}

vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vddo vss vsso in out out gain yeltia

* the transducer returns to the board's ground
ccmut in 0 20.7p
iecho 0 in dc 0 sin(0 {iamp} 15meg)

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
set wr_singlescale
set wr_vecnames
save v(out)
echo "rail resistances are computed from drawn geometry by the layout script, not extracted"
print rail_vdd_ohm rail_vss_ohm rail_vddo_ohm rail_vsso_ohm

* 16 cycles in each range, the last 8 analysed
tran 0.1n 1.0667u 0 0.1n
let vout = v(out)
wrdata thd_hg.txt vout
alterparam highgain=0
reset
tran 0.1n 1.0667u 0 0.1n
let vout = v(out)
wrdata thd_lg.txt vout
.endc
.end
