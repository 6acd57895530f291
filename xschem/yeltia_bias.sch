v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {yeltia bias generator} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -640 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -610 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -580 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 0 -550 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 0 -520 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} 0 -490 0 0 {name=p6 lab=vbb}

T {beta multiplier} 200 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MB3 L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l2 lab=vpm}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l3 lab=vn}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=MB4 L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l6 lab=vpm}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l7 lab=vpm}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l8 lab=vdd}
T {strong inversion, L=2 for mirror accuracy} 460 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MB1 L=2 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l9 lab=vn}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -420 0 0 {name=MB2 L=2 W=400 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l13 lab=vpm}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l15 lab=sr}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l16 lab=vss}
T {K=4 against MB1. Both in weak inversion at 16 uA, so the
current is n kT ln4 / RB and gm1 follows 1/R, the way
the feedback resistors move} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -300 0 0 {name=RB W=1.41 L=11.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 lab=sr}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l19 lab=vss}
T {about 2.8 kohm of the feedback units' poly} 460 -340 0 0 0.2 0.2 {}

T {start-up} 800 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l22 lab=st}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l23 lab=vdd}
T {weak pull-up, under 1 uA} 860 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=MS2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l24 lab=st}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l25 lab=vnr}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l27 lab=vss}
T {senses the strong-inversion diode, since vn
sits too low to overpower MS1} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l28 lab=vpm}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l31 lab=vss}
T {pulls vpm down from the zero-current state} 1060 -460 0 0 0.2 0.2 {}

T {NMOS reference} 1400 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=MB13 L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l33 lab=vpm}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l34 lab=vnr}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MB14 L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l36 lab=vnr}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l37 lab=vnr}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l39 lab=vss}
T {strong inversion, so the NMOS mirrors match} 1460 -460 0 0 0.2 0.2 {}

T {load reference} 200 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MB6 L=1 W=54 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l41 lab=vbpr}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l42 lab=vbpr}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l43 lab=vdd}
T {1/44 of the load, same L} 260 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB5 L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l44 lab=vbpr}
C {devices/lab_pin.sym} 180 0 0 0 {name=l45 lab=vnr}
C {devices/lab_pin.sym} 220 30 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l47 lab=vss}

T {bleed reference} 600 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -140 0 0 {name=MB12 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l49 lab=vbbr}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l50 lab=vbbr}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l51 lab=vdd}
T {1/37.5 of the bleed, same L} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB11 L=2 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l52 lab=vbbr}
C {devices/lab_pin.sym} 580 0 0 0 {name=l53 lab=vnr}
C {devices/lab_pin.sym} 620 30 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l55 lab=vss}

T {sink reference} 1000 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 0 {name=MB7 L=2 W=44 nf=22 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l57 lab=vpm}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l59 lab=vdd}
T {5.5 times MB4, 90 uA} 1060 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB8 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l63 lab=vss}
T {1/40 of the sink, same L} 1060 -40 0 0 0.2 0.2 {}

T {cascode reference} 1400 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -140 0 0 {name=MB9 L=2 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l65 lab=vpm}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l66 lab=vcasr}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MB10 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l68 lab=vcasr}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l69 lab=vcasr}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l70 lab=cm}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l71 lab=vss}
T {the cascode's current density, so vcas
sits one IR drop above its Vgs} 1460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 100 0 0 {name=RC W=1.41 L=65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l72 lab=cm}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l74 lab=vss}
T {15 kohm, 0.29 V across the input device} 1460 60 0 0 0.2 0.2 {}

T {bias line filters} 1800 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1820 -140 0 0 {name=RBF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l75 lab=vbpr}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 1800 -140 0 0 {name=l77 lab=vss}
T {20 kohm into 45 pF with the load's own gate:
a 180 kHz corner and 0.9 us for start-up} 1860 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -140 0 0 {name=MCB L=10 W=300 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l81 lab=vdd}
T {25 pF, lvt so it stays inverted at ss_cold.
Holds vbp against the load's Cgd, whose
coupling acts as a conductance at the gain node} 2160 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RBB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l82 lab=vbbr}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l83 lab=vbb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MCBB L=10 W=100 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l86 lab=vbb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l88 lab=vdd}
T {8 pF with the bleed's own gate, a 250 kHz corner} 2160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 140 0 0 {name=RCF W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l89 lab=vcasr}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l90 lab=vcas}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 140 0 0 {name=MCC L=10 W=100 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 110 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2080 140 0 0 {name=l93 lab=vcas}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2120 140 0 1 {name=l95 lab=vss}
T {the same corner for vcas} 2160 100 0 0 0.2 0.2 {}
