v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yeltia gain stage} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 0 -490 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} 0 -460 0 0 {name=p7 lab=vbb}

T {PMOS load} 300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M3 L=1 W=2400 nf=240 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l3 lab=gn}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l4 lab=vdd}
T {A quarter of the input current at this width puts the load near
weak inversion, so its Vdsat of 85 mV at ss_cold leaves it
saturated at the top of the swing. gm3 is a fifth of gm1} 360 -520 0 0 0.2 0.2 {}

T {bleed} 800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -480 0 0 {name=M6 L=2 W=300 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l6 lab=vbb}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l8 lab=vdd}
T {Carries three quarters of the input current into the
cascode node. lvt and L=2 for about 0.6 V of overdrive,
so its gm stays an eighth of gm1 while vbb keeps
0.48 V for its reference at ss_cold} 860 -520 0 0 0.2 0.2 {}

T {cascode} 300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -220 0 0 {name=M2 L=0.5 W=400 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l10 lab=vcas}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l11 lab=x}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l12 lab=vss}
T {Runs in weak inversion at the load current. L=0.5 as
its replica MB10, which gives 0.6 MHz more bandwidth at
ff, 85 C and 1.62 V with high resistors and capacitors.
The input Miller factor is 1 + gm1/gm2 and is printed
by the ac bench} 360 -260 0 0 0.2 0.2 {}

T {input device} 300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 20 0 0 {name=M1 L=0.35 W=1600 nf=160 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 280 20 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 320 50 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 20 0 1 {name=l16 lab=vss}
T {L=0.35 needs 50 mV less gate-source voltage than
L=0.15 at ss_cold, which the gain node's headroom needs.
The extra 1.6 pF of gate is 7 percent of the input} 360 -20 0 0 0.2 0.2 {}

T {gain node shunt} 800 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 -220 0 0 {name=RZ W=1.41 L=11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l17 lab=gn}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l18 lab=gz}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l19 lab=vss}
T {2.8 kohm sets the gain node's impedance from 3 MHz up,
so the loop is a single integrator through crossover.
Half the earlier 5.5 kohm lowers the loop gain at 15 MHz,
so the loop's lift there varies less between the
resistor and capacitor corners} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MZ L=10 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l21 lab=gz}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l23 lab=vss}
T {20 pF, inverted at the gain node's level, keeps the
shunt's corner near 3 MHz with the shorter RZ} 860 -100 0 0 0.2 0.2 {}

T {supply decoupling} 1200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=MD L=4 W=500 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1180 -220 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l27 lab=vss}
T {17 pF between vdd and vss at the load and the input
device. Fingers of 4 um keep its series resistance
near 5 ohm, so it still acts above 100 MHz} 1260 -260 0 0 0.2 0.2 {}
