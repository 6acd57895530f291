yeltia neighbour pickup
.include $ROOT/spice/yeltia.spice
.param highgain=1
* full scale of the range for ten cycles of 15 MHz on channel a; channel b is silent
.param iamp={25e-6 - 12.5e-6*highgain}
.param tstart=0.1u
.param tburst={10/15meg}
* transducers returned to the board's ground (chip=0) or to the chip's vss (chip=1)
.param chip=0

* both channels on one feed of 0.5 ohm and 1 nH on each pin
vsup supply 0 {vdd}
rfeed_vdd supply f_vdd 0.5
lfeed_vdd f_vdd vdd 1n
rfeed_vddo supply f_vddo 0.5
lfeed_vddo f_vddo vddo 1n
rfeed_vss 0 f_vss 0.5
lfeed_vss f_vss vss 1n
rfeed_vsso 0 f_vsso 0.5
lfeed_vsso f_vsso vsso 1n

vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xa vdd vddo vss vsso ina outa outa gain yeltia
xb vdd vddo vss vsso inb outb outb gain yeltia

rboard ret 0 {1m + chip*1g}
rchip ret vss {1g - chip*1g + 1m}
ccmut_a ina ret 20.7p
iburst ret ina dc 0 sin(0 {iamp} 15meg {tstart})
istop ret ina dc 0 sin(0 {-iamp} 15meg {tstart + tburst})
ccmut_b inb ret 20.7p

cc_a outa la 4.7n
rload_a la 0 200
cload_a la 0 15p
cc_b outb lb 4.7n
rload_b lb 0 200
cload_b lb 0 15p

.control
set wr_singlescale
set wr_vecnames
save v(outa) v(outb) v(vss) v(vsso)

* each range with the board's return, then the chip's
foreach level 1 0
  set range = lg
  if $level = 1
    set range = hg
  end
  foreach return 0 1
    set place = board
    if $return = 1
      set place = chip
    end
    alterparam highgain=$level
    alterparam chip=$return
    reset
    tran 0.1n 0.8u 0 0.1n
    let driven = v(outa)
    let silent = v(outb)
    let vss_silent = v(vss)
    let vsso_silent = v(vsso)
    wrdata neighbour_{$range}_{$place}.txt driven silent vss_silent vsso_silent
  end
end
.endc
.end
