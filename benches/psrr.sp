yeltia supply rejection
.include $ROOT/spice/yeltia.spice
.param highgain=1

vsup vdd 0 dc {vdd} ac 0
vsupo vddo 0 dc {vdd} ac 0
vreto vsso 0 dc 0 ac 0
vgain gsrc 0 dc {highgain*vdd}
rgain gsrc gain 1k
xdut vdd vddo 0 vsso in out out gain yeltia

ccmut in 0 20.7p
iecho 0 in dc 0 ac 0

cc out ol 4.7n
vsense ol ol2 0
rload ol2 0 200
cload ol2 0 15p

.control
* ripple on each supply pin to the output, then the transimpedance, in each range
foreach level 1 0
  set range = lg
  if $level = 1
    set range = hg
  end
  alterparam highgain=$level
  reset

  alter vsup ac=1
  ac lin 1 15meg 15meg
  let ripple_vdd = mag(v(out))
  set ripple_vdd = "$&ripple_vdd"
  alter vsup ac=0
  alter vsupo ac=1
  ac lin 1 15meg 15meg
  let ripple_vddo = mag(v(out))
  set ripple_vddo = "$&ripple_vddo"
  alter vsupo ac=0
  alter vreto ac=1
  ac lin 1 15meg 15meg
  let ripple_vsso = mag(v(out))
  set ripple_vsso = "$&ripple_vsso"
  alter vreto ac=0
  alter iecho ac=1
  ac lin 1 15meg 15meg
  let zt = mag(v(out))
  set zt = "$&zt"
  alter iecho ac=0

  * dB at out, and vdd's ripple referred to the input
  let psr_vdd_{$range}_db = 20*log10($ripple_vdd)
  let psr_vddo_{$range}_db = 20*log10($ripple_vddo)
  let psr_vsso_{$range}_db = 20*log10($ripple_vsso)
  let psr_in_{$range}_na_per_mv = $ripple_vdd/$zt*1e6
  print psr_vdd_{$range}_db psr_vddo_{$range}_db psr_vsso_{$range}_db psr_in_{$range}_na_per_mv
end
.endc
.end
