yeltia loop gain
.include $ROOT/spice/yeltia.spice
.param highgain=1

vsup vdd 0 {vdd}
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out fb gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

* Tian's probe between out and fb
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control

* high gain
* voltage injection, then current injection
alter vprobe ac=1
alter iprobe ac=0
ac dec 50 100k 2g
set injv = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 50 100k 2g
let vv = {$injv}.v(fb)
let iv = {$injv}.i(vprobe)
let t = -1/(1 - 1/(2*(iv*v(fb) - vv*i(vprobe)) + vv + i(vprobe)))
let tmag = mag(t)
let tdeg = 180/pi*cph(t)
meas ac fcross_hg when tmag=1 fall=1
meas ac phase_hg find tdeg when tmag=1 fall=1
let pm_hg_deg = 180 + phase_hg
let fc_hg_mhz = fcross_hg/1e6
print pm_hg_deg fc_hg_mhz

* low gain
alterparam highgain=0
reset
* voltage injection, then current injection
alter vprobe ac=1
alter iprobe ac=0
ac dec 50 100k 2g
set injv = $curplot
alter vprobe ac=0
alter iprobe ac=1
ac dec 50 100k 2g
let vv = {$injv}.v(fb)
let iv = {$injv}.i(vprobe)
let t = -1/(1 - 1/(2*(iv*v(fb) - vv*i(vprobe)) + vv + i(vprobe)))
let tmag = mag(t)
let tdeg = 180/pi*cph(t)
meas ac fcross_lg when tmag=1 fall=1
meas ac phase_lg find tdeg when tmag=1 fall=1
let pm_lg_deg = 180 + phase_lg
let fc_lg_mhz = fcross_lg/1e6
print pm_lg_deg fc_lg_mhz
.endc
.end
