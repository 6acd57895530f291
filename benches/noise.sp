yeltia input noise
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

* contributors over the band, high gain
noise v(out) iecho dec 40 7.5meg 22.5meg 1
print all > noise_parts_hg.txt

* spectrum, high gain
noise v(out) iecho dec 40 1meg 100meg
setplot previous
wrdata noise_hg.txt inoise_spectrum

* spectrum, low gain
alterparam highgain=0
reset
noise v(out) iecho dec 40 1meg 100meg
setplot previous
wrdata noise_lg.txt inoise_spectrum
.endc
.end
