v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yeltia feedback network} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=fb}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=in}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=gain}

T {input-side unit, 20 segments} 200 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 220 -560 0 0 {name=RI[19:0] W=5.73 L=5.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l1 lab=in,ri[18:0]}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l2 lab=ri[18:0],mid}
C {devices/lab_pin.sym} 200 -560 0 0 {name=l3 lab=vss}
T {about 389 ohm and 32 um2 a segment, 0.4 percent
sigma each. 20 against 22 segments centres the step,
which the node between the units lifts by 0.4 dB} 260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -560 0 0 {name=CI model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l4 lab=mid}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l5 lab=in}
T {0.13 pF, a third of CO, puts this unit's zero near
160 MHz. High gain then takes its damping from the
gain node's shunt rather than from the MIM, whose
corners moved the 15 MHz lift by 0.3 dB; bottom plate on in} 660 -600 0 0 0.2 0.2 {}

T {output-side unit, 22 segments} 200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 220 -320 0 0 {name=RO[21:0] W=5.73 L=5.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l6 lab=mid,ro[20:0]}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l7 lab=ro[20:0],fb}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l8 lab=vss}
T {the length centres both ranges on their spreads
over the crossed resistor and capacitor corners} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -320 0 0 {name=CO model=cap_mim_m3_1 W=14.0 L=14.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l10 lab=fb}
T {0.42 pF across the unit, with the drawn
fringe, sets the feedback zero near 45 MHz;
bottom plate on fb} 660 -360 0 0 0.2 0.2 {}

T {range switch} 200 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=in}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=gainb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l14 lab=vss}
T {W/L of 530 for under 50 ohm at ss_hot. Both
ends sit near 0.55 V, so the PMOS beside it
never turns on and the NMOS alone is sized} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=gain}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l18 lab=vdd}
T {minimum, for the gate's other half} 660 -140 0 0 0.2 0.2 {}

T {range inverter} 1000 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MIP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l20 lab=gain}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l21 lab=gaind}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 lab=gaind}
C {devices/lab_pin.sym} 980 0 0 0 {name=l24 lab=gain}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l26 lab=vss}
T {static, so minimum size} 1060 -40 0 0 0.2 0.2 {}

T {switch gate filter} 1400 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RG W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l27 lab=gaind}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l28 lab=gainb}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=MG L=10 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l31 lab=gainb}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1420 40 0 1 {name=l33 lab=vss}
T {50 kohm into 2 pF, a 1.6 MHz corner. In low gain the
switch's gate sits at vdd, and its overlap capacitance
put vdd ripple straight into in} 1460 -140 0 0 0.2 0.2 {}
