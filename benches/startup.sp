yeltia start-up
.include $ROOT/spice/yeltia.spice

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vgain gsrc 0 pwl(0 0 {tramp} {vdd})
rgain gsrc gain 1k
xdut vdd vdd 0 0 in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.csparam ramp = {tramp}

.control
save v(vdd) i(vsup) i(vsense)
let tend = ramp + 20u
tran 2n $&tend 0 10n

* supply current less the bench capacitor's, against its final value
let icore = -i(vsup) - i(vsense)
let tlast = $&tend - 2u
meas tran idd_final avg icore from=$&tlast to=$&tend
let idd_ma = idd_final*1000
let outside = abs(icore - idd_final) gt 0.02*idd_final
let settle = vecmax(time*outside) - ramp
let settle_us = max(settle, 0)*1e6
print settle_us idd_ma
* the waveform, for the datasheet
set wr_singlescale
set wr_vecnames
let vsupply = v(vdd)
let icore_ma = icore*1000
wrdata startup.txt vsupply icore_ma
.endc
.end
