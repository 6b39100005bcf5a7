v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DIODE} 60 -420 0 0 0.35 0.35 {}
T {2 units of W/L = 40/1 um,
ng = 2, diode-connected
at iref} 40 -60 0 0 0.2 0.2 {}
T {REFERENCE FILTER} 520 -470 0 0 0.35 0.35 {}
T {about 140 kohm} 500 -80 0 0 0.2 0.2 {}
T {transmission gate across Rfilter, 8/16 um,
wide enough to be well on at slow_cold} 640 -420 0 0 0.2 0.2 {}
T {4 pF. With the mirror gates,
a corner of 120 kHz at tt} 1140 -440 0 0 0.2 0.2 {}
T {M1, 6 units, 0.3 mA} 1690 -215 0 0 0.2 0.2 {}
T {M2, 6 units, 0.3 mA} 2390 -215 0 0 0.2 0.2 {}
T {M3, 8 units, 0.4 mA} 3090 -215 0 0 0.2 0.2 {}
T {M4, 8 units, 0.4 mA} 3790 -215 0 0 0.2 0.2 {}
T {MIRROR} 1500 -470 0 0 0.35 0.35 {}
T {Each unit of an array is its own device
and draws its own mismatch. 40/1 um units
keep 30 mV above vdsat at slow_cold.} 1500 -420 0 0 0.2 0.2 {}
T {cuts M1 when off,
at most 15 mV when on} 1700 -60 0 0 0.2 0.2 {}
T {cuts M2 when off,
at most 15 mV when on} 2400 -60 0 0 0.2 0.2 {}
T {cuts M3 when off,
at most 15 mV when on} 3100 -60 0 0 0.2 0.2 {}
T {cuts M4 when off,
at most 15 mV when on} 3800 -60 0 0 0.2 0.2 {}
T {DRAIN SWITCHES} 900 -60 0 0 0.35 0.35 {}
T {L = 0.3 um for low leakage
at 85 C. In power-down the gate
line stays at its operating
voltage and Mcut1 to Mcut4
cut the outputs.} 900 -20 0 0 0.2 0.2 {}
T {31 kohm} 1430 170 0 0 0.2 0.2 {}
T {54 ohm, trimmed with Rbase1
for PTAT stage current at the
four corners, extracted with and
without wiring resistance} 1540 350 0 0 0.2 0.2 {}
T {31 kohm} 2130 170 0 0 0.2 0.2 {}
T {54 ohm, as Remitter1} 2240 350 0 0 0.2 0.2 {}
T {41 kohm} 2830 170 0 0 0.2 0.2 {}
T {86 ohm, trimmed with Rbase3
for PTAT stage current at the
four corners} 2940 350 0 0 0.2 0.2 {}
T {41 kohm} 3530 170 0 0 0.2 0.2 {}
T {86 ohm, as Remitter3} 3640 350 0 0 0.2 0.2 {}
T {REFERENCES} 900 60 0 0 0.35 0.35 {}
T {Nx = 1, a tenth of
stage current} 900 100 0 0 0.2 0.2 {}
T {BASE FEEDS} 900 160 0 0 0.35 0.35 {}
T {more than 10 x the 2 kohm
stage feed, so the reference
gains on the stage as beta falls} 900 200 0 0 0.2 0.2 {}
T {DECOUPLING AND CLAMPS} 900 280 0 0 0.35 0.35 {}
T {1.5 pF, 3 ns with the 2 kohm feed.
The clamps pull the reference
to gnd when off.} 900 320 0 0 0.2 0.2 {}
T {ENABLE} 60 480 0 0 0.35 0.35 {}
T {minimum inverters,
small leakage when off} 150 860 0 0 0.2 0.2 {}
T {drives the output switches,
4/2 um, closes them at wake} 640 860 0 0 0.2 0.2 {}
T {ONE-SHOT} 1000 480 0 0 0.35 0.35 {}
T {about 193 kohm} 960 625 0 0 0.2 0.2 {}
T {1.7 pF, 250 ns pulse at tt. Only its
least width matters (about 100 ns)} 1120 840 0 0 0.2 0.2 {}
T {re-arms the one-shot
while off} 1400 900 0 0 0.2 0.2 {}
T {minimum inverter} 1600 820 0 0 0.2 0.2 {}
T {minimum NAND of
en_on and late_b} 1880 960 0 0 0.2 0.2 {}
T {minimum inverter} 2240 820 0 0 0.2 0.2 {}
N 200 -240 200 -220 {lab=vcc}
N 200 -240 220 -240 {lab=vcc}
N 200 -190 220 -190 {lab=vcc}
N 220 -240 220 -190 {lab=vcc}
N 0 -100 160 -100 {lab=iref}
N 160 -100 200 -100 {lab=iref}
N 160 -190 160 -100 {lab=iref}
N 200 -160 200 -100 {lab=iref}
N 200 -100 560 -100 {lab=iref}
N 560 -100 760 -100 {lab=iref}
N 760 -100 1020 -100 {lab=iref}
N 560 -170 560 -100 {lab=iref}
N 560 -310 560 -230 {lab=gate}
N 760 -170 760 -100 {lab=iref}
N 760 -310 760 -230 {lab=gate}
N 760 -200 790 -200 {lab=gnd}
N 790 -260 790 -200 {lab=gnd}
N 1020 -170 1020 -100 {lab=iref}
N 1020 -310 1020 -230 {lab=gate}
N 1020 -200 1050 -200 {lab=vcc}
N 1050 -260 1050 -200 {lab=vcc}
N 1180 -390 1180 -370 {lab=vcc}
N 560 -310 760 -310 {lab=gate}
N 760 -310 1020 -310 {lab=gate}
N 1020 -310 1180 -310 {lab=gate}
N 1180 -310 1360 -310 {lab=gate}
N 1360 -310 1560 -310 {lab=gate}
N 1560 -310 2260 -310 {lab=gate}
N 2260 -310 2960 -310 {lab=gate}
N 2960 -310 3660 -310 {lab=gate}
N 1600 -240 1600 -220 {lab=vcc}
N 1600 -240 1620 -240 {lab=vcc}
N 1600 -190 1620 -190 {lab=vcc}
N 1620 -240 1620 -190 {lab=vcc}
N 1560 -310 1560 -190 {lab=gate}
N 2300 -240 2300 -220 {lab=vcc}
N 2300 -240 2320 -240 {lab=vcc}
N 2300 -190 2320 -190 {lab=vcc}
N 2320 -240 2320 -190 {lab=vcc}
N 2260 -310 2260 -190 {lab=gate}
N 3000 -240 3000 -220 {lab=vcc}
N 3000 -240 3020 -240 {lab=vcc}
N 3000 -190 3020 -190 {lab=vcc}
N 3020 -240 3020 -190 {lab=vcc}
N 2960 -310 2960 -190 {lab=gate}
N 3700 -240 3700 -220 {lab=vcc}
N 3700 -240 3720 -240 {lab=vcc}
N 3700 -190 3720 -190 {lab=vcc}
N 3720 -240 3720 -190 {lab=vcc}
N 3660 -310 3660 -190 {lab=gate}
N 1600 -160 1600 -110 {lab=drain1}
N 1600 -110 1600 -70 {lab=drain1}
N 1600 -40 1620 -40 {lab=vcc}
N 1620 -80 1620 -40 {lab=vcc}
N 2300 -160 2300 -110 {lab=drain2}
N 2300 -110 2300 -70 {lab=drain2}
N 2300 -40 2320 -40 {lab=vcc}
N 2320 -80 2320 -40 {lab=vcc}
N 3000 -160 3000 -110 {lab=drain3}
N 3000 -110 3000 -70 {lab=drain3}
N 3000 -40 3020 -40 {lab=vcc}
N 3020 -80 3020 -40 {lab=vcc}
N 3700 -160 3700 -110 {lab=drain4}
N 3700 -110 3700 -70 {lab=drain4}
N 3700 -40 3720 -40 {lab=vcc}
N 3720 -80 3720 -40 {lab=vcc}
N 1600 -10 1600 60 {lab=vb1}
N 1500 60 1600 60 {lab=vb1}
N 1600 60 1800 60 {lab=vb1}
N 1800 60 2000 60 {lab=vb1}
N 2000 60 2080 60 {lab=vb1}
N 1500 60 1500 90 {lab=vb1}
N 1500 150 1555 150 {lab=base1}
N 1555 150 1560 150 {lab=base1}
N 1600 60 1600 120 {lab=vb1}
N 1600 150 1660 150 {lab=gnd}
N 1600 180 1600 210 {lab=emitter1}
N 1600 210 1600 230 {lab=emitter1}
N 1600 290 1600 320 {lab=gnd}
N 1800 60 1800 90 {lab=vb1}
N 1800 150 1800 180 {lab=gnd}
N 2000 60 2000 210 {lab=vb1}
N 2000 270 2000 290 {lab=gnd}
N 2000 290 2020 290 {lab=gnd}
N 2000 240 2020 240 {lab=gnd}
N 2020 240 2020 290 {lab=gnd}
N 2300 -10 2300 60 {lab=vb2}
N 2200 60 2300 60 {lab=vb2}
N 2300 60 2500 60 {lab=vb2}
N 2500 60 2700 60 {lab=vb2}
N 2700 60 2780 60 {lab=vb2}
N 2200 60 2200 90 {lab=vb2}
N 2200 150 2255 150 {lab=base2}
N 2255 150 2260 150 {lab=base2}
N 2300 60 2300 120 {lab=vb2}
N 2300 150 2360 150 {lab=gnd}
N 2300 180 2300 210 {lab=emitter2}
N 2300 210 2300 230 {lab=emitter2}
N 2300 290 2300 320 {lab=gnd}
N 2500 60 2500 90 {lab=vb2}
N 2500 150 2500 180 {lab=gnd}
N 2700 60 2700 210 {lab=vb2}
N 2700 270 2700 290 {lab=gnd}
N 2700 290 2720 290 {lab=gnd}
N 2700 240 2720 240 {lab=gnd}
N 2720 240 2720 290 {lab=gnd}
N 3000 -10 3000 60 {lab=vb3}
N 2900 60 3000 60 {lab=vb3}
N 3000 60 3200 60 {lab=vb3}
N 3200 60 3400 60 {lab=vb3}
N 3400 60 3480 60 {lab=vb3}
N 2900 60 2900 90 {lab=vb3}
N 2900 150 2955 150 {lab=base3}
N 2955 150 2960 150 {lab=base3}
N 3000 60 3000 120 {lab=vb3}
N 3000 150 3060 150 {lab=gnd}
N 3000 180 3000 210 {lab=emitter3}
N 3000 210 3000 230 {lab=emitter3}
N 3000 290 3000 320 {lab=gnd}
N 3200 60 3200 90 {lab=vb3}
N 3200 150 3200 180 {lab=gnd}
N 3400 60 3400 210 {lab=vb3}
N 3400 270 3400 290 {lab=gnd}
N 3400 290 3420 290 {lab=gnd}
N 3400 240 3420 240 {lab=gnd}
N 3420 240 3420 290 {lab=gnd}
N 3700 -10 3700 60 {lab=vb4}
N 3600 60 3700 60 {lab=vb4}
N 3700 60 3900 60 {lab=vb4}
N 3900 60 4100 60 {lab=vb4}
N 4100 60 4180 60 {lab=vb4}
N 3600 60 3600 90 {lab=vb4}
N 3600 150 3655 150 {lab=base4}
N 3655 150 3660 150 {lab=base4}
N 3700 60 3700 120 {lab=vb4}
N 3700 150 3760 150 {lab=gnd}
N 3700 180 3700 210 {lab=emitter4}
N 3700 210 3700 230 {lab=emitter4}
N 3700 290 3700 320 {lab=gnd}
N 3900 60 3900 90 {lab=vb4}
N 3900 150 3900 180 {lab=gnd}
N 4100 60 4100 210 {lab=vb4}
N 4100 270 4100 290 {lab=gnd}
N 4100 290 4120 290 {lab=gnd}
N 4100 240 4120 240 {lab=gnd}
N 4120 240 4120 290 {lab=gnd}
N 160 640 160 700 {lab=en}
N 160 700 160 760 {lab=en}
N 200 670 200 700 {lab=en_b}
N 200 700 200 730 {lab=en_b}
N 200 590 200 610 {lab=vcc}
N 200 590 220 590 {lab=vcc}
N 200 640 220 640 {lab=vcc}
N 220 590 220 640 {lab=vcc}
N 200 790 200 810 {lab=gnd}
N 200 810 220 810 {lab=gnd}
N 200 760 220 760 {lab=gnd}
N 220 760 220 810 {lab=gnd}
N 410 640 410 700 {lab=en_b}
N 410 700 410 760 {lab=en_b}
N 450 670 450 700 {lab=en_on}
N 450 700 450 730 {lab=en_on}
N 450 590 450 610 {lab=vcc}
N 450 590 470 590 {lab=vcc}
N 450 640 470 640 {lab=vcc}
N 470 590 470 640 {lab=vcc}
N 450 790 450 810 {lab=gnd}
N 450 810 470 810 {lab=gnd}
N 450 760 470 760 {lab=gnd}
N 470 760 470 810 {lab=gnd}
N 660 640 660 700 {lab=en_on}
N 660 700 660 760 {lab=en_on}
N 700 670 700 700 {lab=release_b}
N 700 700 700 730 {lab=release_b}
N 700 590 700 610 {lab=vcc}
N 700 590 720 590 {lab=vcc}
N 700 640 720 640 {lab=vcc}
N 720 590 720 640 {lab=vcc}
N 700 790 700 810 {lab=gnd}
N 700 810 720 810 {lab=gnd}
N 700 760 720 760 {lab=gnd}
N 720 760 720 810 {lab=gnd}
N 0 700 160 700 {lab=en}
N 200 700 300 700 {lab=en_b}
N 300 700 410 700 {lab=en_b}
N 450 700 550 700 {lab=en_on}
N 550 700 660 700 {lab=en_on}
N 700 700 800 700 {lab=release_b}
N 1100 590 1100 610 {lab=en_on}
N 1100 670 1100 700 {lab=delay}
N 1100 700 1200 700 {lab=delay}
N 1200 700 1340 700 {lab=delay}
N 1340 700 1460 700 {lab=delay}
N 1460 700 1620 700 {lab=delay}
N 1200 760 1200 790 {lab=gnd}
N 1460 700 1460 730 {lab=delay}
N 1460 790 1460 810 {lab=gnd}
N 1460 810 1480 810 {lab=gnd}
N 1460 760 1480 760 {lab=gnd}
N 1480 760 1480 810 {lab=gnd}
N 1620 640 1620 700 {lab=delay}
N 1620 700 1620 760 {lab=delay}
N 1660 670 1660 700 {lab=late_b}
N 1660 700 1660 730 {lab=late_b}
N 1660 590 1660 610 {lab=vcc}
N 1660 590 1680 590 {lab=vcc}
N 1660 640 1680 640 {lab=vcc}
N 1680 590 1680 640 {lab=vcc}
N 1660 790 1660 810 {lab=gnd}
N 1660 810 1680 810 {lab=gnd}
N 1660 760 1680 760 {lab=gnd}
N 1680 760 1680 810 {lab=gnd}
N 1660 700 1720 700 {lab=late_b}
N 1720 700 1740 700 {lab=late_b}
N 1740 540 1740 700 {lab=late_b}
N 1740 540 2040 540 {lab=late_b}
N 2040 540 2040 640 {lab=late_b}
N 1740 700 1740 880 {lab=late_b}
N 1740 880 1840 880 {lab=late_b}
N 1880 590 1880 610 {lab=vcc}
N 1880 590 1900 590 {lab=vcc}
N 1880 640 1900 640 {lab=vcc}
N 1900 590 1900 640 {lab=vcc}
N 2080 590 2080 610 {lab=vcc}
N 2080 590 2100 590 {lab=vcc}
N 2080 640 2100 640 {lab=vcc}
N 2100 590 2100 640 {lab=vcc}
N 1840 640 1840 700 {lab=en_on}
N 1840 700 1840 760 {lab=en_on}
N 1880 670 1880 700 {lab=charge_b}
N 1880 700 1880 730 {lab=charge_b}
N 1880 700 2080 700 {lab=charge_b}
N 2080 670 2080 700 {lab=charge_b}
N 1880 760 1910 760 {lab=gnd}
N 1910 760 1910 810 {lab=gnd}
N 1880 790 1880 830 {lab=pulse_mid}
N 1880 830 1880 850 {lab=pulse_mid}
N 1880 910 1880 930 {lab=gnd}
N 1880 930 1900 930 {lab=gnd}
N 1880 880 1900 880 {lab=gnd}
N 1900 880 1900 930 {lab=gnd}
N 2080 700 2200 700 {lab=charge_b}
N 2200 700 2260 700 {lab=charge_b}
N 2260 640 2260 700 {lab=charge_b}
N 2260 700 2260 760 {lab=charge_b}
N 2300 670 2300 700 {lab=charge}
N 2300 700 2300 730 {lab=charge}
N 2300 590 2300 610 {lab=vcc}
N 2300 590 2320 590 {lab=vcc}
N 2300 640 2320 640 {lab=vcc}
N 2320 590 2320 640 {lab=vcc}
N 2300 790 2300 810 {lab=gnd}
N 2300 810 2320 810 {lab=gnd}
N 2300 760 2320 760 {lab=gnd}
N 2320 760 2320 810 {lab=gnd}
N 2300 700 2420 700 {lab=charge}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 700 0 0 {name=p2 lab=en}
C {opin.sym} 2080 60 0 0 {name=p3 lab=vb1}
C {opin.sym} 2780 60 0 0 {name=p4 lab=vb2}
C {opin.sym} 3480 60 0 0 {name=p5 lab=vb3}
C {opin.sym} 4180 60 0 0 {name=p6 lab=vb4}
C {iopin.sym} 0 -560 0 0 {name=p7 lab=vcc}
C {iopin.sym} 0 -520 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -190 0 0 {name=M0[1:0] model=sg13_lv_pmos spiceprefix=X w=4e-05 l=1e-06 ng=2 m=1 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -240 0 1 {name=l1 lab=vcc}
C {sg13g2_pr/rppd.sym} 560 -200 2 0 {name=Rfilter model=rppd w=5e-07 l=0.000269 b=0 m=1 body=gnd spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 2 1 {name=Mswitch_n model=sg13_lv_nmos spiceprefix=X w=8e-06 l=1.3e-07 ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -200 0 0 {name=l2 lab=charge}
C {lab_pin.sym} 790 -260 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mswitch_p model=sg13_lv_pmos spiceprefix=X w=1.6e-05 l=1.3e-07 ng=1 m=1 as=5.44e-12 ad=5.44e-12 ps=3.268e-05 pd=3.268e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 -200 0 0 {name=l4 lab=charge_b}
C {lab_pin.sym} 1050 -260 0 1 {name=l5 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1180 -340 0 0 {name=Cfilter model=cap_cmim w=5.2e-05 l=5.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -390 0 0 {name=l6 lab=vcc}
C {lab_wire.sym} 1360 -310 0 0 {name=l7 lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -190 0 0 {name=M1[5:0] model=sg13_lv_pmos spiceprefix=X w=4e-05 l=1e-06 ng=2 m=1 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -240 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -190 0 0 {name=M2[5:0] model=sg13_lv_pmos spiceprefix=X w=4e-05 l=1e-06 ng=2 m=1 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -240 0 1 {name=l9 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -190 0 0 {name=M3[7:0] model=sg13_lv_pmos spiceprefix=X w=4e-05 l=1e-06 ng=2 m=1 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -240 0 1 {name=l10 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -190 0 0 {name=M4[7:0] model=sg13_lv_pmos spiceprefix=X w=4e-05 l=1e-06 ng=2 m=1 as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 -240 0 1 {name=l11 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -40 0 0 {name=Mcut1 model=sg13_lv_pmos spiceprefix=X w=0.00024 l=3e-07 ng=48 m=1 as=4.71e-11 ad=4.56e-11 ps=0.00026884 pd=0.00025824
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} 1600 -110 0 0 {name=l12 lab=drain1}
C {lab_pin.sym} 1560 -40 0 0 {name=l13 lab=release_b}
C {lab_pin.sym} 1620 -80 0 1 {name=l14 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -40 0 0 {name=Mcut2 model=sg13_lv_pmos spiceprefix=X w=0.00024 l=3e-07 ng=48 m=1 as=4.71e-11 ad=4.56e-11 ps=0.00026884 pd=0.00025824
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} 2300 -110 0 0 {name=l15 lab=drain2}
C {lab_pin.sym} 2260 -40 0 0 {name=l16 lab=release_b}
C {lab_pin.sym} 2320 -80 0 1 {name=l17 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 -40 0 0 {name=Mcut3 model=sg13_lv_pmos spiceprefix=X w=0.00032 l=3e-07 ng=64 m=1 as=6.23e-11 ad=6.08e-11 ps=0.00035492 pd=0.00034432
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} 3000 -110 0 0 {name=l18 lab=drain3}
C {lab_pin.sym} 2960 -40 0 0 {name=l19 lab=release_b}
C {lab_pin.sym} 3020 -80 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -40 0 0 {name=Mcut4 model=sg13_lv_pmos spiceprefix=X w=0.00032 l=3e-07 ng=64 m=1 as=6.23e-11 ad=6.08e-11 ps=0.00035492 pd=0.00034432
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_wire.sym} 3700 -110 0 0 {name=l21 lab=drain4}
C {lab_pin.sym} 3660 -40 0 0 {name=l22 lab=release_b}
C {lab_pin.sym} 3720 -80 0 1 {name=l23 lab=vcc}
C {sg13g2_pr/rppd.sym} 1500 120 0 1 {name=Rbase1 model=rppd w=5e-07 l=5.6600e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 1555 150 0 0 {name=l24 lab=base1}
C {sg13g2_pr/npn13G2.sym} 1580 150 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 150 0 1 {name=l25 lab=gnd}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=Remitter1 model=rppd w=1e-05 l=1.7800e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 1600 210 0 0 {name=l26 lab=emitter1}
C {lab_pin.sym} 1600 320 0 0 {name=l27 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=Cdecouple1 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 180 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 240 0 0 {name=Mclamp1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1960 240 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 2020 290 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/rppd.sym} 2200 120 0 1 {name=Rbase2 model=rppd w=5e-07 l=5.6600e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 2255 150 0 0 {name=l31 lab=base2}
C {sg13g2_pr/npn13G2.sym} 2280 150 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 150 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/rppd.sym} 2300 260 0 0 {name=Remitter2 model=rppd w=1e-05 l=1.7800e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 2300 210 0 0 {name=l33 lab=emitter2}
C {lab_pin.sym} 2300 320 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2500 120 0 0 {name=Cdecouple2 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 180 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 240 0 0 {name=Mclamp2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2660 240 0 0 {name=l36 lab=en_b}
C {lab_pin.sym} 2720 290 0 1 {name=l37 lab=gnd}
C {sg13g2_pr/rppd.sym} 2900 120 0 1 {name=Rbase3 model=rppd w=5e-07 l=7.6600e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 2955 150 0 0 {name=l38 lab=base3}
C {sg13g2_pr/npn13G2.sym} 2980 150 0 0 {name=Qref3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3060 150 0 1 {name=l39 lab=gnd}
C {sg13g2_pr/rppd.sym} 3000 260 0 0 {name=Remitter3 model=rppd w=1e-05 l=3.0600e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 3000 210 0 0 {name=l40 lab=emitter3}
C {lab_pin.sym} 3000 320 0 0 {name=l41 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3200 120 0 0 {name=Cdecouple3 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 180 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 240 0 0 {name=Mclamp3 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3360 240 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 3420 290 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/rppd.sym} 3600 120 0 1 {name=Rbase4 model=rppd w=5e-07 l=7.6600e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 3655 150 0 0 {name=l45 lab=base4}
C {sg13g2_pr/npn13G2.sym} 3680 150 0 0 {name=Qref4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3760 150 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/rppd.sym} 3700 260 0 0 {name=Remitter4 model=rppd w=1e-05 l=3.0600e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 3700 210 0 0 {name=l47 lab=emitter4}
C {lab_pin.sym} 3700 320 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3900 120 0 0 {name=Cdecouple4 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 180 0 1 {name=l49 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 240 0 0 {name=Mclamp4 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4060 240 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 4120 290 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 640 0 0 {name=Menable_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 760 0 0 {name=Menable_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 590 0 1 {name=l52 lab=vcc}
C {lab_pin.sym} 220 810 0 1 {name=l53 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 640 0 0 {name=Mon_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 760 0 0 {name=Mon_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 590 0 1 {name=l54 lab=vcc}
C {lab_pin.sym} 470 810 0 1 {name=l55 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 640 0 0 {name=Mrelease_p model=sg13_lv_pmos spiceprefix=X w=4e-06 l=1.3e-07 ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 760 0 0 {name=Mrelease_n model=sg13_lv_nmos spiceprefix=X w=2e-06 l=1.3e-07 ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 590 0 1 {name=l56 lab=vcc}
C {lab_pin.sym} 720 810 0 1 {name=l57 lab=gnd}
C {lab_wire.sym} 300 700 0 0 {name=l58 lab=en_b}
C {lab_wire.sym} 550 700 0 0 {name=l59 lab=en_on}
C {lab_pin.sym} 800 700 0 1 {name=l60 lab=release_b}
C {lab_pin.sym} 1100 590 0 0 {name=l61 lab=en_on}
C {sg13g2_pr/rppd.sym} 1100 640 0 0 {name=Rdelay model=rppd w=5e-07 l=0.000376 b=0 m=1 body=gnd spiceprefix=X}
C {lab_wire.sym} 1340 700 0 0 {name=l62 lab=delay}
C {sg13g2_pr/cap_cmim.sym} 1200 730 0 0 {name=Cdelay model=cap_cmim w=3.4e-05 l=3.4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 790 0 1 {name=l63 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 760 0 0 {name=Mreset model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 760 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 1480 810 0 1 {name=l65 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 640 0 0 {name=Mlate_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 760 0 0 {name=Mlate_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 590 0 1 {name=l66 lab=vcc}
C {lab_pin.sym} 1680 810 0 1 {name=l67 lab=gnd}
C {lab_wire.sym} 1720 700 0 0 {name=l68 lab=late_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 640 0 0 {name=Mpulse_p1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 640 0 0 {name=Mpulse_p2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1900 590 0 1 {name=l69 lab=vcc}
C {lab_pin.sym} 2100 590 0 1 {name=l70 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 760 0 0 {name=Mpulse_n1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 880 0 0 {name=Mpulse_n2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1840 700 0 0 {name=l71 lab=en_on}
C {lab_pin.sym} 1910 810 0 1 {name=l72 lab=gnd}
C {lab_wire.sym} 1880 830 0 0 {name=l73 lab=pulse_mid}
C {lab_pin.sym} 1900 930 0 1 {name=l74 lab=gnd}
C {lab_wire.sym} 2200 700 0 0 {name=l75 lab=charge_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 640 0 0 {name=Mcharge_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 760 0 0 {name=Mcharge_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 590 0 1 {name=l76 lab=vcc}
C {lab_pin.sym} 2320 810 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 2420 700 0 1 {name=l78 lab=charge}
