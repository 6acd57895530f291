yeltia function from power-up
.include $ROOT/spice/yeltia.spice

vsup vdd 0 pwl(0 0 1u {vdd})
vgain gsrc 0 pwl(0 0 1u {vdd} 9u {vdd} 9.001u 0)
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out out gain yeltia

* echo bursts of 10 cycles at 15 MHz, 25 uApp in high gain and 50 uApp in low gain
ccmut in 0 20.7p
becho 0 in i = (time > 7u && time < 7.6667u) ? 12.5u*sin(2*pi*15meg*(time - 7u)) :
+ (time > 12u && time < 12.6667u) ? 25u*sin(2*pi*15meg*(time - 12u)) : 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
save v(out) v(vdd) i(vsup) i(vsense)

* 13 us at a 0.25 ns step bound: about 52,000 points
tran 0.25n 13u 0 0.25n

* supply power less the bench capacitor's current
let pcore = v(vdd)*(-i(vsup) - i(vsense))
meas tran power_hg avg pcore from=6u to=7u
meas tran power_lg avg pcore from=11u to=12u
let power_hg_mw = power_hg*1000
let power_lg_mw = power_lg*1000

* burst amplitudes over cycles 3 to 10
meas tran hg_max max v(out) from=7.133u to=7.667u
meas tran hg_min min v(out) from=7.133u to=7.667u
meas tran lg_max max v(out) from=12.133u to=12.667u
meas tran lg_min min v(out) from=12.133u to=12.667u
let vout_hg_mvpp = (hg_max - hg_min)*1000
let vout_lg_mvpp = (lg_max - lg_min)*1000

print vout_hg_mvpp vout_lg_mvpp power_hg_mw power_lg_mw
.endc
.end
