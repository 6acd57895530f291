* yeltia top level

.subckt yeltia vdd vddo vss vsso in out fb gain
xbias vdd vss vbp vbn vcas vbb yeltia_bias
xgain vdd vss in gn vbp vcas vbb yeltia_gain
xbuffer vddo vsso vss gn out vbn yeltia_buffer
xfeedback vdd vss fb in gain yeltia_feedback

* estimated wire loads, until the layout is extracted
cw_in in vss 60f
cw_gn gn vss 40f
cw_out out vss 80f
cw_fb fb vss 30f
cw_vbp vbp vdd 20f
cw_vbn vbn vss 20f
cw_vcas vcas vss 20f
cw_vbb vbb vdd 20f

* estimated buffer p-well to deep n-well junction, 56 by 32 um
cw_dnw out vddo 0.19p
.ends
