yeltia transimpedance
.include $ROOT/spice/yeltia.spice
.param highgain=1

vsup vdd 0 {vdd}
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0 ac 1

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
set wr_singlescale
set wr_vecnames

* sweep both ranges with this sample's mismatch
ac dec 50 100k 1g
let zt = mag(v(out))
wrdata ac_hg.txt zt

* input Miller factor: one less the gain from in to the cascode node
let miller = mag(1 - v(xdut.xgain.x)/v(in))
meas ac miller_hg find miller at=15meg
alterparam highgain=0
reset
ac dec 50 100k 1g
let zt = mag(v(out))
wrdata ac_lg.txt zt

* sweep again with mismatch off for the corner's nominal
alterparam mc_mm_switch=0
alterparam highgain=1
reset
ac dec 50 100k 1g
let zt = mag(v(out))
wrdata ac_hg_nom.txt zt
alterparam highgain=0
reset
ac dec 50 100k 1g
let zt = mag(v(out))
wrdata ac_lg_nom.txt zt
.endc
.end
