v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input DC block,
series C of the match} -420 -140 0 0 0.2 0.2 {}
T {Lb off the core} -165 30 0 0 0.2 0.2 {}
T {base feed, 2 kohm keeps its
noise 0.1 dB below the source} -170 -230 0 0 0.2 0.2 {}
T {Nx = 4 at 4 mA, 1 mA an
emitter for fT} 60 100 0 0 0.2 0.2 {}
T {e to gnd through
its strap off the core} 260 60 0 0 0.2 0.2 {}
T {Lc off the core} 250 -130 0 0 0.2 0.2 {}
T {supply damping for
the collector coil} 740 -180 0 0 0.2 0.2 {}
T {0.46 pF, with R2
about 12 ohm} 740 -30 0 0 0.2 0.2 {}
T {COIL RETURN} 500 -300 0 0 0.35 0.35 {}
T {to its own strap
to the coils' ground} 680 -10 0 0 0.2 0.2 {}
T {damps the collector coil
below the band} 140 -290 0 0 0.2 0.2 {}
N -440 0 -330 0 {lab=in}
N -270 0 -200 0 {lab=bin}
N -100 -140 0 -140 {lab=vbias}
N 0 -140 0 -100 {lab=vbias}
N 0 -40 0 0 {lab=b}
N -40 0 0 0 {lab=b}
N 0 0 80 0 {lab=b}
N 120 0 200 0 {lab=gnd}
N 120 30 120 80 {lab=e}
N 120 80 220 80 {lab=e}
N 120 -100 120 -30 {lab=c}
N 120 -100 220 -100 {lab=c}
N 380 -100 460 -100 {lab=vc}
N 460 -100 560 -100 {lab=vc}
N 560 -130 560 -100 {lab=vc}
N 560 -100 560 -70 {lab=vc}
N 560 -220 560 -190 {lab=vcc}
N 560 -220 660 -220 {lab=vcc}
N 560 -10 560 40 {lab=ground}
N 560 40 660 40 {lab=ground}
N 120 -320 120 -100 {lab=c}
N 120 -320 270 -320 {lab=c}
N 330 -320 460 -320 {lab=vc}
N 460 -320 460 -100 {lab=vc}
C {ipin.sym} -440 0 0 0 {name=p1 lab=in}
C {iopin.sym} -200 0 0 0 {name=p2 lab=bin}
C {iopin.sym} -40 0 0 1 {name=p3 lab=b}
C {iopin.sym} 220 80 0 0 {name=p4 lab=e}
C {iopin.sym} 220 -100 0 0 {name=p5 lab=c}
C {iopin.sym} 380 -100 0 1 {name=p6 lab=vc}
C {ipin.sym} -100 -140 0 0 {name=p7 lab=vbias}
C {iopin.sym} 660 -220 0 0 {name=p8 lab=vcc}
C {iopin.sym} 660 40 0 0 {name=p9 lab=ground}
C {iopin.sym} 660 100 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -300 0 3 1 {name=C1 model=cap_cmim w=3.31e-6 l=3.31e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -70 0 0 {name=R1 model=rppd w=0.5e-6 l=3.6e-6 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 200 0 0 1 {name=l1 lab=gnd}
C {sg13g2_pr/rsil.sym} 560 -160 0 0 {name=R2 model=rsil w=13e-6 l=22.98e-6 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -40 0 0 {name=C2 model=cap_cmim w=17.38e-6 l=17.38e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -320 1 1 {name=R3 model=rppd w=2e-6 l=26.44e-6 b=0 m=1 body=gnd spiceprefix=X}
