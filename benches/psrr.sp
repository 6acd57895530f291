yeltia supply rejection
.include $ROOT/spice/yeltia.spice
.param highgain=1

vsup vdd 0 dc {vdd} ac 0
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd 0 in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0 ac 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
* ripple on the supply to the output, then the transimpedance, in each range
* the supply's own input-referred current is the first over the second
alter vsup ac=1
alter iecho ac=0
ac dec 20 1meg 100meg
meas ac sup_hg find vm(out) at=15meg
set supply_hg = $curplot
alter vsup ac=0
alter iecho ac=1
ac dec 20 1meg 100meg
meas ac zt_hg find vm(out) at=15meg
let sup = {$supply_hg}.sup_hg
let psr_hg_db = 20*log10(sup)
let psr_in_hg_na_per_mv = sup/zt_hg*1e6
print psr_hg_db psr_in_hg_na_per_mv
alterparam highgain=0
reset
alter vsup ac=1
alter iecho ac=0
ac dec 20 1meg 100meg
meas ac sup_lg find vm(out) at=15meg
set supply_lg = $curplot
alter vsup ac=0
alter iecho ac=1
ac dec 20 1meg 100meg
meas ac zt_lg find vm(out) at=15meg
let sup = {$supply_lg}.sup_lg
let psr_lg_db = 20*log10(sup)
let psr_in_lg_na_per_mv = sup/zt_lg*1e6
print psr_lg_db psr_in_lg_na_per_mv
.endc
.end
