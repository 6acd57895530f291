v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yeltia output buffer} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=vddo}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=vsso}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 0 -490 0 0 {name=p6 lab=vbn}

T {follower} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -340 0 0 {name=M4 L=0.15 W=3000 nf=300 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 lab=vddo}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l4 lab=out}
T {Its p-well sits over deep n-well with the bulk on out,
so there is no body effect. 3000 um wide for a low Vgs
and a small change of Vgs with the load current. The
drain and the deep n-well are on vddo, so neither the
load current nor the well's swing reaches vdd} 360 -380 0 0 0.2 0.2 {}

T {current sink} 300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M5 L=0.5 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l6 lab=vbnf}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l7 lab=vsso}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l8 lab=vss}
T {40 times the bias diode: 3.6 mA at tt and 3.0 mA at
ss_cold, over twice the 1.15 mA peak load current.
The source returns on vsso and the body stays on the
substrate, vss, since two grounds that both tap it
are one net} 360 -180 0 0 0.2 0.2 {}

T {sink gate filter} 800 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -140 0 0 {name=RN W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l10 lab=vbnf}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MC L=10 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l12 lab=vsso}
C {devices/lab_pin.sym} 780 0 0 0 {name=l13 lab=vbnf}
C {devices/lab_pin.sym} 820 30 0 1 {name=l14 lab=vsso}
C {devices/lab_pin.sym} 820 0 0 1 {name=l15 lab=vss}
T {vbn comes from a diode on vss. 50 kohm into 8 pF to vsso
makes the sink's gate follow vsso above 400 kHz, so ripple
on vsso leaves the sink's current alone} 860 -180 0 0 0.2 0.2 {}
