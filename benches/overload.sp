yeltia overload recovery
.include $ROOT/spice/yeltia.spice
.param highgain=1
* four times full scale: 100 uApp in high gain, 200 uApp in low gain, for ten cycles of 15 MHz
.param iamp={4*(25e-6 - 12.5e-6*highgain)}
.param tstart=0.2u
.param tburst={10/15meg}

vsup vdd 0 {vdd}
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out out gain yeltia

ccmut in 0 20.7p
* a burst: the second sine, a whole number of cycles later, cancels the first
iburst 0 in dc 0 sin(0 {iamp} 15meg {tstart})
istop 0 in dc 0 sin(0 {-iamp} 15meg {tstart + tburst})

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n 2u 0 0.1n
let vout = v(out)
wrdata overload_hg.txt vout
alterparam highgain=0
reset
tran 0.1n 2u 0 0.1n
let vout = v(out)
wrdata overload_lg.txt vout
.endc
.end
