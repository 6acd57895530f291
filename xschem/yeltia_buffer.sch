v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yeltia output buffer} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=gn}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=vbn}

T {follower} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -340 0 0 {name=M4 L=0.15 W=3000 nf=300 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l4 lab=out}
T {Its p-well sits over deep n-well with the bulk on out,
so there is no body effect. 3000 um wide for a low Vgs
and a small change of Vgs with the load current} 360 -380 0 0 0.2 0.2 {}

T {current sink} 300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=M5 L=0.5 W=200 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l8 lab=vss}
T {40 times the bias diode: 3.6 mA at tt and 3.0 mA at
ss_cold, over twice the 1.15 mA peak load current} 360 -180 0 0 0.2 0.2 {}
