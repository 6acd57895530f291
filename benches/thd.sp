yeltia distortion
.include $ROOT/spice/yeltia.spice
.param highgain=1
* scale = 1 is full scale; the amplitude sweep of make thd-sweep sets others
.param scale=1
.param iamp={scale*(25e-6 - 12.5e-6*highgain)}
.csparam supply = {vdd}
* the sink drive's tail and offset currents, which also return on vsso, as a share of
* the vsso pin's quiescent current. In yeltia_buffer the tail M10 and the offset M14
* are 28 and 13 units of 4 um, and the sink M5 carries 20 times the offset, 260 units,
* so 41 of 301. The share holds over the cycle because tail and offset are constant.
.param drive_share={41/301}
.csparam drive_share = {drive_share}

vsup vdd 0 {vdd}
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
vret vsso 0 0
xdut vdd vdd 0 vsso in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0 sin(0 {iamp} 15meg)

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.gn) i(vret) i(vsense)

* quiescent vsso current, from which the drive's constant share is taken
op
let iret_q = i(vret)
set iret_q = "$&iret_q"

* 16 cycles, the last 8 analysed
tran 0.1n 1.0667u 0 0.1n
let vout = v(out)
wrdata thd_hg.txt vout

* headroom at both ends over the analysed cycles
meas tran gn_peak_hg_v max v(xdut.gn) from=0.5333u to=1.0667u
meas tran out_min_hg_v min v(out) from=0.5333u to=1.0667u
let load_vsd_min_hg_v = supply - gn_peak_hg_v
let sink_vds_min_hg_v = out_min_hg_v
print load_vsd_min_hg_v sink_vds_min_hg_v

* least current in the sink and the follower over the analysed cycles
let isink = (i(vret) - drive_share*$iret_q)*1000
let ifollow = isink + i(vsense)*1000
meas tran isink_min_hg_ma min isink from=0.5333u to=1.0667u
meas tran ifollow_min_hg_ma min ifollow from=0.5333u to=1.0667u

alterparam highgain=0
reset
op
let iret_q = i(vret)
set iret_q = "$&iret_q"
tran 0.1n 1.0667u 0 0.1n
let vout = v(out)
wrdata thd_lg.txt vout
meas tran gn_peak_lg_v max v(xdut.gn) from=0.5333u to=1.0667u
meas tran out_min_lg_v min v(out) from=0.5333u to=1.0667u
let load_vsd_min_lg_v = supply - gn_peak_lg_v
let sink_vds_min_lg_v = out_min_lg_v
print load_vsd_min_lg_v sink_vds_min_lg_v

* least current in the sink and the follower over the analysed cycles
let isink = (i(vret) - drive_share*$iret_q)*1000
let ifollow = isink + i(vsense)*1000
meas tran isink_min_lg_ma min isink from=0.5333u to=1.0667u
meas tran ifollow_min_lg_ma min ifollow from=0.5333u to=1.0667u
.endc
.end
