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

T {current budget} 0 -420 0 0 0.3 0.3 {}
T {Supply current of the channel at tt, 1.8 V: input branch 2.60 mA
(bleed 1.89, load 0.71), bias 0.22, follower and sink 1.29, sink
drive 0.24 (tail 0.14, offset 0.07, reference 0.04), 4.35 mA or
7.84 mW. At ss_cold, 1.62 V: input branch 1.99 (bleed 1.44, load
0.54), bias 0.18, follower and sink 0.97, sink drive 0.18, 3.32 mA.
The load takes 1.16 mA peak at ss_cold, more than the sink's
quiescent current, so the sink must follow the signal} 0 -380 0 0 0.2 0.2 {}

T {follower} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -340 0 0 {name=M4 L=0.15 W=2000 nf=200 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 lab=vddo}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l4 lab=out}
T {Its p-well sits over deep n-well with the bulk on out,
so there is no body effect. The drain and the deep
n-well are on vddo. 2000 um, not 3000: at 1.3 mA the
smaller gate-drain capacitance to vddo gives back the
phase margin and vddo rejection, and Vgs rises 15 mV} 360 -380 0 0 0.2 0.2 {}

T {current sink} 300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -140 0 0 {name=M5 L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l7 lab=vsso}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l8 lab=vss}
T {20 times its diode M6, 1.3 mA at tt. The body stays
on the substrate, vss, since two grounds that both
tap it are one net} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M6 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=vsso}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {one finger of the sink, on vsso, so the sink's gate
follows vsso ripple. lvt keeps ng low enough for M7
to stay saturated with its gate near vss} 360 -40 0 0 0.2 0.2 {}

T {sink drive} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=M7 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l13 lab=ps}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l15 lab=ng}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l16 lab=ps}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=M11 L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l17 lab=ps}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l19 lab=nm}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l20 lab=ps}
T {A pair, so its drain currents carry no even
harmonics, which a single square-law device
puts into the sink. Both gates sit at vss, so
vddo ripple is common mode. 40/0.5 keeps the
tail 0.4 V of headroom at ss_cold} 1060 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -160 0 0 {name=M12 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l21 lab=nm}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l22 lab=nm}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l23 lab=vsso}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=M13 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l25 lab=ng}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l26 lab=nm}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l27 lab=vsso}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l28 lab=vss}
T {M11's current taken back out of ng, so M6 gets
the offset plus twice the pair's swing} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -340 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l29 lab=pg}
C {devices/lab_pin.sym} 600 -310 0 1 {name=l30 lab=gn}
T {0.3 pF, bottom plate on gn} 560 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -200 0 0 {name=RG W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l31 lab=pg}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l57 lab=pg}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l58 lab=vss}
T {0.47 pF to vss. M7's gate gets a third of gn's
swing above the high-pass corner} 360 -280 0 0 0.2 0.2 {}
T {10 kohm puts the high-pass corner near 20 MHz, so
the drive leads by about 50 degrees at 15 MHz, ahead
of the load's 15 pF current, and is 0.6 of its full
value. With 24 kohm the sink cut off at the positive
peak at ss_cold and THD read 5 dB worse there} 560 -120 0 0 0.2 0.2 {}

T {drive bias} 1400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=M8 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l34 lab=vddo}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l36 lab=pb}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l37 lab=vddo}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.5 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l38 lab=pb}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l41 lab=vss}
T {half of the bias diode, 40 uA. Its current
returns on vss and carries no signal} 1460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -340 0 0 {name=RF W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l42 lab=pb}
C {devices/lab_pin.sym} 1600 -310 0 1 {name=l43 lab=pf}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MF L=10 W=20 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l45 lab=vddo}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l46 lab=pf}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l47 lab=vddo}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l48 lab=vddo}
T {50 kohm into 1.7 pF to vddo, so the tail and
offset sources hold their current against
ripple on vddo and on vbn} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=M10 L=1 W=112 nf=28 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l49 lab=vddo}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l50 lab=pf}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l51 lab=ps}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l52 lab=vddo}
T {tail, 3.5 times M8. The pair's swing stays near
half of it at ss_cold, where it is still linear} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=M14 L=1 W=52 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l53 lab=vddo}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l54 lab=pf}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l55 lab=ng}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l56 lab=vddo}
T {offset into M6, 13/8 of M8. It sets the quiescent
current of the sink and the follower} 1660 -70 0 0 0.2 0.2 {}
