yeltia operating point
.include $ROOT/spice/yeltia.spice
.param highgain=1

vsup vdd 0 {vdd}
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control

* supply current and output level in each range
op
let idd_hg_ma = -i(vsup)*1000
let vout_hg_v = v(out)
print idd_hg_ma vout_hg_v
alterparam highgain=0
reset
op
let idd_lg_ma = -i(vsup)*1000
let vout_lg_v = v(out)
print idd_lg_ma vout_lg_v
.endc
.end
