v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=bin}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=b}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=e}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=c}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vc}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=vbias}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=gnd}
T {Nx = 6 puts Re Zopt near 50 ohm at 3 mA} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=4.54e-6 l=4.54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l104 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l105 lab=bin}
T {input DC block, series C of the match} 240 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 model=rppd w=0.5e-6 l=3.6e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l106 lab=vbias}
C {lab_pin.sym} 520 30 0 0 {name=l107 lab=b}
T {base feed, 2 kohm keeps its noise 0.1 dB below the source} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 780 0 0 0 {name=R2 model=rsil w=2e-6 l=3.45e-6 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 780 30 0 0 {name=l109 lab=vc}
T {supply damping for the collector coil} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2 model=cap_cmim w=17.38e-6 l=17.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l110 lab=vc}
C {lab_pin.sym} 1040 30 0 0 {name=l111 lab=gnd}
T {coil return, 0.46 pF, with R2 about 12 ohm} 1020 45 0 0 0.15 0.15 {}
