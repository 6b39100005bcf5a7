v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=en}
C {opin.sym} -300 -360 0 0 {name=p3 lab=vb1}
C {opin.sym} -300 -340 0 0 {name=p4 lab=vb2}
C {opin.sym} -300 -320 0 0 {name=p5 lab=vb3}
C {opin.sym} -300 -300 0 0 {name=p6 lab=vb4}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=vcc}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0_1 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=vcc}
T {M0, 2 units of W/L = 20/1 um, ng = 2, diode-connected at iref} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M0_2 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 30 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 120 0 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 160 -30 0 1 {name=l8 lab=vcc}
C {lab_pin.sym} 160 0 0 1 {name=l9 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M1_1 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=drain1}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=vcc}
C {lab_pin.sym} 20 160 0 1 {name=l13 lab=vcc}
T {M1, 6 units, 0.3 mA} -20 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 160 0 0 {name=M1_2 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 190 0 1 {name=l14 lab=drain1}
C {lab_pin.sym} 120 160 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 160 130 0 1 {name=l16 lab=vcc}
C {lab_pin.sym} 160 160 0 1 {name=l17 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 160 0 0 {name=M1_3 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 190 0 1 {name=l18 lab=drain1}
C {lab_pin.sym} 260 160 0 0 {name=l19 lab=gate}
C {lab_pin.sym} 300 130 0 1 {name=l20 lab=vcc}
C {lab_pin.sym} 300 160 0 1 {name=l21 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 160 0 0 {name=M1_4 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 1 {name=l22 lab=drain1}
C {lab_pin.sym} 400 160 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 440 130 0 1 {name=l24 lab=vcc}
C {lab_pin.sym} 440 160 0 1 {name=l25 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=M1_5 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 190 0 1 {name=l26 lab=drain1}
C {lab_pin.sym} 540 160 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 580 130 0 1 {name=l28 lab=vcc}
C {lab_pin.sym} 580 160 0 1 {name=l29 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=M1_6 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 190 0 1 {name=l30 lab=drain1}
C {lab_pin.sym} 680 160 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 720 130 0 1 {name=l32 lab=vcc}
C {lab_pin.sym} 720 160 0 1 {name=l33 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M2_1 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 350 0 1 {name=l34 lab=drain2}
C {lab_pin.sym} -20 320 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 20 290 0 1 {name=l36 lab=vcc}
C {lab_pin.sym} 20 320 0 1 {name=l37 lab=vcc}
T {M2, 6 units, 0.3 mA} -20 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 320 0 0 {name=M2_2 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 350 0 1 {name=l38 lab=drain2}
C {lab_pin.sym} 120 320 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 160 290 0 1 {name=l40 lab=vcc}
C {lab_pin.sym} 160 320 0 1 {name=l41 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 320 0 0 {name=M2_3 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 350 0 1 {name=l42 lab=drain2}
C {lab_pin.sym} 260 320 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 300 290 0 1 {name=l44 lab=vcc}
C {lab_pin.sym} 300 320 0 1 {name=l45 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M2_4 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 350 0 1 {name=l46 lab=drain2}
C {lab_pin.sym} 400 320 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 440 290 0 1 {name=l48 lab=vcc}
C {lab_pin.sym} 440 320 0 1 {name=l49 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 320 0 0 {name=M2_5 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 350 0 1 {name=l50 lab=drain2}
C {lab_pin.sym} 540 320 0 0 {name=l51 lab=gate}
C {lab_pin.sym} 580 290 0 1 {name=l52 lab=vcc}
C {lab_pin.sym} 580 320 0 1 {name=l53 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=M2_6 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 350 0 1 {name=l54 lab=drain2}
C {lab_pin.sym} 680 320 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 720 290 0 1 {name=l56 lab=vcc}
C {lab_pin.sym} 720 320 0 1 {name=l57 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M3_1 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 510 0 1 {name=l58 lab=drain3}
C {lab_pin.sym} -20 480 0 0 {name=l59 lab=gate}
C {lab_pin.sym} 20 450 0 1 {name=l60 lab=vcc}
C {lab_pin.sym} 20 480 0 1 {name=l61 lab=vcc}
T {M3, 8 units, 0.4 mA} -20 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 480 0 0 {name=M3_2 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 510 0 1 {name=l62 lab=drain3}
C {lab_pin.sym} 120 480 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 160 450 0 1 {name=l64 lab=vcc}
C {lab_pin.sym} 160 480 0 1 {name=l65 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 480 0 0 {name=M3_3 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 510 0 1 {name=l66 lab=drain3}
C {lab_pin.sym} 260 480 0 0 {name=l67 lab=gate}
C {lab_pin.sym} 300 450 0 1 {name=l68 lab=vcc}
C {lab_pin.sym} 300 480 0 1 {name=l69 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 480 0 0 {name=M3_4 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 510 0 1 {name=l70 lab=drain3}
C {lab_pin.sym} 400 480 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 440 450 0 1 {name=l72 lab=vcc}
C {lab_pin.sym} 440 480 0 1 {name=l73 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 480 0 0 {name=M3_5 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 510 0 1 {name=l74 lab=drain3}
C {lab_pin.sym} 540 480 0 0 {name=l75 lab=gate}
C {lab_pin.sym} 580 450 0 1 {name=l76 lab=vcc}
C {lab_pin.sym} 580 480 0 1 {name=l77 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=M3_6 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 510 0 1 {name=l78 lab=drain3}
C {lab_pin.sym} 680 480 0 0 {name=l79 lab=gate}
C {lab_pin.sym} 720 450 0 1 {name=l80 lab=vcc}
C {lab_pin.sym} 720 480 0 1 {name=l81 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=M3_7 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 510 0 1 {name=l82 lab=drain3}
C {lab_pin.sym} 820 480 0 0 {name=l83 lab=gate}
C {lab_pin.sym} 860 450 0 1 {name=l84 lab=vcc}
C {lab_pin.sym} 860 480 0 1 {name=l85 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 480 0 0 {name=M3_8 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 510 0 1 {name=l86 lab=drain3}
C {lab_pin.sym} 960 480 0 0 {name=l87 lab=gate}
C {lab_pin.sym} 1000 450 0 1 {name=l88 lab=vcc}
C {lab_pin.sym} 1000 480 0 1 {name=l89 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M4_1 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l90 lab=drain4}
C {lab_pin.sym} -20 640 0 0 {name=l91 lab=gate}
C {lab_pin.sym} 20 610 0 1 {name=l92 lab=vcc}
C {lab_pin.sym} 20 640 0 1 {name=l93 lab=vcc}
T {M4, 8 units, 0.4 mA} -20 685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 640 0 0 {name=M4_2 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 160 670 0 1 {name=l94 lab=drain4}
C {lab_pin.sym} 120 640 0 0 {name=l95 lab=gate}
C {lab_pin.sym} 160 610 0 1 {name=l96 lab=vcc}
C {lab_pin.sym} 160 640 0 1 {name=l97 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 640 0 0 {name=M4_3 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 670 0 1 {name=l98 lab=drain4}
C {lab_pin.sym} 260 640 0 0 {name=l99 lab=gate}
C {lab_pin.sym} 300 610 0 1 {name=l100 lab=vcc}
C {lab_pin.sym} 300 640 0 1 {name=l101 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=M4_4 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 670 0 1 {name=l102 lab=drain4}
C {lab_pin.sym} 400 640 0 0 {name=l103 lab=gate}
C {lab_pin.sym} 440 610 0 1 {name=l104 lab=vcc}
C {lab_pin.sym} 440 640 0 1 {name=l105 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 640 0 0 {name=M4_5 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 670 0 1 {name=l106 lab=drain4}
C {lab_pin.sym} 540 640 0 0 {name=l107 lab=gate}
C {lab_pin.sym} 580 610 0 1 {name=l108 lab=vcc}
C {lab_pin.sym} 580 640 0 1 {name=l109 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 640 0 0 {name=M4_6 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 670 0 1 {name=l110 lab=drain4}
C {lab_pin.sym} 680 640 0 0 {name=l111 lab=gate}
C {lab_pin.sym} 720 610 0 1 {name=l112 lab=vcc}
C {lab_pin.sym} 720 640 0 1 {name=l113 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M4_7 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 860 670 0 1 {name=l114 lab=drain4}
C {lab_pin.sym} 820 640 0 0 {name=l115 lab=gate}
C {lab_pin.sym} 860 610 0 1 {name=l116 lab=vcc}
C {lab_pin.sym} 860 640 0 1 {name=l117 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 640 0 0 {name=M4_8 model=sg13_lv_pmos spiceprefix=X w=2e-05 l=1e-06 ng=2 m=1 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1000 670 0 1 {name=l118 lab=drain4}
C {lab_pin.sym} 960 640 0 0 {name=l119 lab=gate}
C {lab_pin.sym} 1000 610 0 1 {name=l120 lab=vcc}
C {lab_pin.sym} 1000 640 0 1 {name=l121 lab=vcc}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rfilter model=rppd w=5e-07 l=0.000269 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 1400 30 0 0 {name=l123 lab=gate}
T {about 140 kohm} 1380 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=Cfilter model=cap_cmim w=5.2e-05 l=5.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l124 lab=vcc}
C {lab_pin.sym} 1700 30 0 0 {name=l125 lab=gate}
T {4 pF. With the mirror gates, a corner of 120 kHz at tt} 1680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 1 {name=l130 lab=vb1}
C {lab_pin.sym} -20 1100 0 0 {name=l131 lab=base1}
C {lab_pin.sym} 20 1130 0 1 {name=l132 lab=emitter1}
C {lab_pin.sym} 20 1100 0 1 {name=l133 lab=gnd}
T {Nx = 1, a tenth of stage current} -20 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=Rbase1 model=rppd w=5e-07 l=6.395e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l134 lab=vb1}
C {lab_pin.sym} 200 1130 0 0 {name=l135 lab=base1}
T {33 kohm, more than 10 x the 2 kohm stage feed, so the reference gains on the stage as beta falls} 180 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=Remitter1 model=rppd w=1e-05 l=1.6e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l136 lab=emitter1}
C {lab_pin.sym} 0 1330 0 0 {name=l137 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=Cdecouple1 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l138 lab=vb1}
C {lab_pin.sym} 200 1330 0 0 {name=l139 lab=gnd}
T {1.5 pF, 3 ns with the 2 kohm feed} 180 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=Mclamp1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1070 0 1 {name=l140 lab=vb1}
C {lab_pin.sym} 380 1100 0 0 {name=l141 lab=en_b}
C {lab_pin.sym} 420 1130 0 1 {name=l142 lab=gnd}
C {lab_pin.sym} 420 1100 0 1 {name=l143 lab=gnd}
T {pulls the reference to gnd when off} 380 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 700 1100 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1070 0 1 {name=l144 lab=vb2}
C {lab_pin.sym} 680 1100 0 0 {name=l145 lab=base2}
C {lab_pin.sym} 720 1130 0 1 {name=l146 lab=emitter2}
C {lab_pin.sym} 720 1100 0 1 {name=l147 lab=gnd}
T {Nx = 1, a tenth of stage current} 680 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 1100 0 0 {name=Rbase2 model=rppd w=5e-07 l=6.395e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l148 lab=vb2}
C {lab_pin.sym} 900 1130 0 0 {name=l149 lab=base2}
T {33 kohm, more than 10 x the 2 kohm stage feed, so the reference gains on the stage as beta falls} 880 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 1300 0 0 {name=Remitter2 model=rppd w=1e-05 l=1.6e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 700 1270 0 0 {name=l150 lab=emitter2}
C {lab_pin.sym} 700 1330 0 0 {name=l151 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 1300 0 0 {name=Cdecouple2 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l152 lab=vb2}
C {lab_pin.sym} 900 1330 0 0 {name=l153 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=Mclamp2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1070 0 1 {name=l154 lab=vb2}
C {lab_pin.sym} 1080 1100 0 0 {name=l155 lab=en_b}
C {lab_pin.sym} 1120 1130 0 1 {name=l156 lab=gnd}
C {lab_pin.sym} 1120 1100 0 1 {name=l157 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1100 0 0 {name=Qref3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1070 0 1 {name=l158 lab=vb3}
C {lab_pin.sym} 1380 1100 0 0 {name=l159 lab=base3}
C {lab_pin.sym} 1420 1130 0 1 {name=l160 lab=emitter3}
C {lab_pin.sym} 1420 1100 0 1 {name=l161 lab=gnd}
T {Nx = 1, a tenth of stage current} 1380 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=Rbase3 model=rppd w=5e-07 l=9.898e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l162 lab=vb3}
C {lab_pin.sym} 1600 1130 0 0 {name=l163 lab=base3}
T {51 kohm, more than 10 x the 2 kohm stage feed, so the reference gains on the stage as beta falls} 1580 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1300 0 0 {name=Remitter3 model=rppd w=1e-05 l=2.694e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l164 lab=emitter3}
C {lab_pin.sym} 1400 1330 0 0 {name=l165 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=Cdecouple3 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l166 lab=vb3}
C {lab_pin.sym} 1600 1330 0 0 {name=l167 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=Mclamp3 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1070 0 1 {name=l168 lab=vb3}
C {lab_pin.sym} 1780 1100 0 0 {name=l169 lab=en_b}
C {lab_pin.sym} 1820 1130 0 1 {name=l170 lab=gnd}
C {lab_pin.sym} 1820 1100 0 1 {name=l171 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 1100 0 0 {name=Qref4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l172 lab=vb4}
C {lab_pin.sym} 2080 1100 0 0 {name=l173 lab=base4}
C {lab_pin.sym} 2120 1130 0 1 {name=l174 lab=emitter4}
C {lab_pin.sym} 2120 1100 0 1 {name=l175 lab=gnd}
T {Nx = 1, a tenth of stage current} 2080 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 1100 0 0 {name=Rbase4 model=rppd w=5e-07 l=9.898e-05 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 2300 1070 0 0 {name=l176 lab=vb4}
C {lab_pin.sym} 2300 1130 0 0 {name=l177 lab=base4}
T {51 kohm, more than 10 x the 2 kohm stage feed, so the reference gains on the stage as beta falls} 2280 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=Remitter4 model=rppd w=1e-05 l=2.694e-06 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 0 {name=l178 lab=emitter4}
C {lab_pin.sym} 2100 1330 0 0 {name=l179 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2300 1300 0 0 {name=Cdecouple4 model=cap_cmim w=3.2e-05 l=3.2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 1270 0 0 {name=l180 lab=vb4}
C {lab_pin.sym} 2300 1330 0 0 {name=l181 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1100 0 0 {name=Mclamp4 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 1070 0 1 {name=l182 lab=vb4}
C {lab_pin.sym} 2480 1100 0 0 {name=l183 lab=en_b}
C {lab_pin.sym} 2520 1130 0 1 {name=l184 lab=gnd}
C {lab_pin.sym} 2520 1100 0 1 {name=l185 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Menable_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 30 0 1 {name=l186 lab=en_b}
C {lab_pin.sym} 2180 0 0 0 {name=l187 lab=en}
C {lab_pin.sym} 2220 -30 0 1 {name=l188 lab=vcc}
C {lab_pin.sym} 2220 0 0 1 {name=l189 lab=vcc}
T {minimum inverters, small leakage when off} 2180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=Menable_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 130 0 1 {name=l190 lab=en_b}
C {lab_pin.sym} 2180 160 0 0 {name=l191 lab=en}
C {lab_pin.sym} 2220 190 0 1 {name=l192 lab=gnd}
C {lab_pin.sym} 2220 160 0 1 {name=l193 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=Mon_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 30 0 1 {name=l194 lab=en_on}
C {lab_pin.sym} 2480 0 0 0 {name=l195 lab=en_b}
C {lab_pin.sym} 2520 -30 0 1 {name=l196 lab=vcc}
C {lab_pin.sym} 2520 0 0 1 {name=l197 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 160 0 0 {name=Mon_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 130 0 1 {name=l198 lab=en_on}
C {lab_pin.sym} 2480 160 0 0 {name=l199 lab=en_b}
C {lab_pin.sym} 2520 190 0 1 {name=l200 lab=gnd}
C {lab_pin.sym} 2520 160 0 1 {name=l201 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=Mrelease_p model=sg13_lv_pmos spiceprefix=X w=4e-06 l=1.3e-07 ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 430 0 1 {name=l202 lab=release_b}
C {lab_pin.sym} 1380 400 0 0 {name=l203 lab=en_on}
C {lab_pin.sym} 1420 370 0 1 {name=l204 lab=vcc}
C {lab_pin.sym} 1420 400 0 1 {name=l205 lab=vcc}
T {drives the output switches, 4/2 um} 1380 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=Mrelease_n model=sg13_lv_nmos spiceprefix=X w=2e-06 l=1.3e-07 ng=1 m=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 530 0 1 {name=l206 lab=release_b}
C {lab_pin.sym} 1380 560 0 0 {name=l207 lab=en_on}
C {lab_pin.sym} 1420 590 0 1 {name=l208 lab=gnd}
C {lab_pin.sym} 1420 560 0 1 {name=l209 lab=gnd}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=Rdelay model=rppd w=5e-07 l=0.000376 b=0 m=1 body=gnd spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l212 lab=en_on}
C {lab_pin.sym} 2200 730 0 0 {name=l213 lab=delay}
T {about 193 kohm} 2180 745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 700 0 0 {name=Cdelay model=cap_cmim w=3.4e-05 l=3.4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l214 lab=delay}
C {lab_pin.sym} 2400 730 0 0 {name=l215 lab=gnd}
T {1.7 pF, 250 ns pulse at tt. Only its least width matters (about 100 ns)} 2380 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=Mreset model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 670 0 1 {name=l216 lab=delay}
C {lab_pin.sym} 2580 700 0 0 {name=l217 lab=en_b}
C {lab_pin.sym} 2620 730 0 1 {name=l218 lab=gnd}
C {lab_pin.sym} 2620 700 0 1 {name=l219 lab=gnd}
T {re-arms the one-shot while off} 2580 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 700 0 0 {name=Mlate_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 730 0 1 {name=l220 lab=late_b}
C {lab_pin.sym} 2880 700 0 0 {name=l221 lab=delay}
C {lab_pin.sym} 2920 670 0 1 {name=l222 lab=vcc}
C {lab_pin.sym} 2920 700 0 1 {name=l223 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 860 0 0 {name=Mlate_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 830 0 1 {name=l224 lab=late_b}
C {lab_pin.sym} 2880 860 0 0 {name=l225 lab=delay}
C {lab_pin.sym} 2920 890 0 1 {name=l226 lab=gnd}
C {lab_pin.sym} 2920 860 0 1 {name=l227 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=Mpulse_p1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 730 0 1 {name=l228 lab=charge_b}
C {lab_pin.sym} 3180 700 0 0 {name=l229 lab=en_on}
C {lab_pin.sym} 3220 670 0 1 {name=l230 lab=vcc}
C {lab_pin.sym} 3220 700 0 1 {name=l231 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=Mpulse_p2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 730 0 1 {name=l232 lab=charge_b}
C {lab_pin.sym} 3380 700 0 0 {name=l233 lab=late_b}
C {lab_pin.sym} 3420 670 0 1 {name=l234 lab=vcc}
C {lab_pin.sym} 3420 700 0 1 {name=l235 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 860 0 0 {name=Mpulse_n1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 830 0 1 {name=l236 lab=charge_b}
C {lab_pin.sym} 3180 860 0 0 {name=l237 lab=en_on}
C {lab_pin.sym} 3220 890 0 1 {name=l238 lab=pulse_mid}
C {lab_pin.sym} 3220 860 0 1 {name=l239 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1020 0 0 {name=Mpulse_n2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 990 0 1 {name=l240 lab=pulse_mid}
C {lab_pin.sym} 3180 1020 0 0 {name=l241 lab=late_b}
C {lab_pin.sym} 3220 1050 0 1 {name=l242 lab=gnd}
C {lab_pin.sym} 3220 1020 0 1 {name=l243 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 700 0 0 {name=Mcharge_p model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 730 0 1 {name=l244 lab=charge}
C {lab_pin.sym} 3680 700 0 0 {name=l245 lab=charge_b}
C {lab_pin.sym} 3720 670 0 1 {name=l246 lab=vcc}
C {lab_pin.sym} 3720 700 0 1 {name=l247 lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 860 0 0 {name=Mcharge_n model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 830 0 1 {name=l248 lab=charge}
C {lab_pin.sym} 3680 860 0 0 {name=l249 lab=charge_b}
C {lab_pin.sym} 3720 890 0 1 {name=l250 lab=gnd}
C {lab_pin.sym} 3720 860 0 1 {name=l251 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 700 0 0 {name=Mswitch_n model=sg13_lv_nmos spiceprefix=X w=4e-06 l=1.3e-07 ng=1 m=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 670 0 1 {name=l252 lab=iref}
C {lab_pin.sym} 3980 700 0 0 {name=l253 lab=charge}
C {lab_pin.sym} 4020 730 0 1 {name=l254 lab=gate}
C {lab_pin.sym} 4020 700 0 1 {name=l255 lab=gnd}
T {transmission gate across Rfilter, 4/8 um so the gate line follows iref in tens of ns} 3980 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=Mswitch_p model=sg13_lv_pmos spiceprefix=X w=8e-06 l=1.3e-07 ng=1 m=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 930 0 1 {name=l256 lab=iref}
C {lab_pin.sym} 3980 900 0 0 {name=l257 lab=charge_b}
C {lab_pin.sym} 4020 870 0 1 {name=l258 lab=gate}
C {lab_pin.sym} 4020 900 0 1 {name=l259 lab=vcc}
T {units are separate instances, so each draws its own mismatch} 0 740 0 0 0.15 0.15 {}
T {49 ohm, trimmed with Rbase1 for PTAT stage current at the four corners, centred at tt} -20 1345 0 0 0.15 0.15 {}
T {49 ohm, as Remitter1. Le2 adds only 0.08 ohm of DC resistance.} 680 1345 0 0 0.15 0.15 {}
T {77 ohm, trimmed with Rbase3 for PTAT stage current at the four corners} 1380 1345 0 0 0.15 0.15 {}
T {77 ohm, trimmed with Rbase3 for PTAT stage current at the four corners} 2080 1345 0 0 0.15 0.15 {}
T {1.5 pF, 3 ns with the 2 kohm feed} 880 1345 0 0 0.15 0.15 {}
T {1.5 pF, 3 ns with the 2 kohm feed} 1580 1345 0 0 0.15 0.15 {}
T {1.5 pF, 3 ns with the 2 kohm feed} 2280 1345 0 0 0.15 0.15 {}
T {pulls the reference to gnd when off} 1080 1145 0 0 0.15 0.15 {}
T {pulls the reference to gnd when off} 1780 1145 0 0 0.15 0.15 {}
T {pulls the reference to gnd when off} 2480 1145 0 0 0.15 0.15 {}
T {minimum inverter} 2180 205 0 0 0.15 0.15 {}
T {minimum inverter} 2480 45 0 0 0.15 0.15 {}
T {minimum inverter} 2480 205 0 0 0.15 0.15 {}
T {closes the output switches at wake} 1380 605 0 0 0.15 0.15 {}
T {minimum inverter} 2880 745 0 0 0.15 0.15 {}
T {minimum inverter} 2880 905 0 0 0.15 0.15 {}
T {minimum NAND of en_on and late_b} 3180 745 0 0 0.15 0.15 {}
T {minimum NAND} 3380 745 0 0 0.15 0.15 {}
T {minimum NAND} 3180 905 0 0 0.15 0.15 {}
T {minimum NAND} 3180 1065 0 0 0.15 0.15 {}
T {minimum inverter} 3680 745 0 0 0.15 0.15 {}
T {minimum inverter} 3680 905 0 0 0.15 0.15 {}
T {twice the nMOS width} 3980 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 160 0 0 {name=Mcut1 model=sg13_lv_pmos spiceprefix=X w=0.00012 l=3e-07 ng=24 m=1 as=2.21e-11 ad=2.04e-11 ps=0.0001388 pd=0.0001282
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1170 190 0 1 {name=l304 lab=vb1}
C {lab_pin.sym} 1130 160 0 0 {name=l305 lab=release_b}
C {lab_pin.sym} 1170 130 0 1 {name=l306 lab=drain1}
C {lab_pin.sym} 1170 160 0 1 {name=l307 lab=vcc}
T {120/0.3 um, ng = 24. Cuts M1 when off, 10 to 25 mV when on. L = 0.3 um for low leakage at 85 C.} 1130 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 320 0 0 {name=Mcut2 model=sg13_lv_pmos spiceprefix=X w=0.00012 l=3e-07 ng=24 m=1 as=2.21e-11 ad=2.04e-11 ps=0.0001388 pd=0.0001282
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1170 350 0 1 {name=l308 lab=vb2}
C {lab_pin.sym} 1130 320 0 0 {name=l309 lab=release_b}
C {lab_pin.sym} 1170 290 0 1 {name=l310 lab=drain2}
C {lab_pin.sym} 1170 320 0 1 {name=l311 lab=vcc}
T {120/0.3 um, ng = 24. Cuts M2 when off, 10 to 25 mV when on. L = 0.3 um for low leakage at 85 C.} 1130 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 480 0 0 {name=Mcut3 model=sg13_lv_pmos spiceprefix=X w=0.00016 l=3e-07 ng=32 m=1 as=2.89e-11 ad=2.72e-11 ps=0.0001816 pd=0.0001709
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1170 510 0 1 {name=l312 lab=vb3}
C {lab_pin.sym} 1130 480 0 0 {name=l313 lab=release_b}
C {lab_pin.sym} 1170 450 0 1 {name=l314 lab=drain3}
C {lab_pin.sym} 1170 480 0 1 {name=l315 lab=vcc}
T {160/0.3 um, ng = 32. Cuts M3 when off, 10 to 25 mV when on. L = 0.3 um for low leakage at 85 C.} 1130 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 640 0 0 {name=Mcut4 model=sg13_lv_pmos spiceprefix=X w=0.00016 l=3e-07 ng=32 m=1 as=2.89e-11 ad=2.72e-11 ps=0.0001816 pd=0.0001709
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1170 670 0 1 {name=l316 lab=vb4}
C {lab_pin.sym} 1130 640 0 0 {name=l317 lab=release_b}
C {lab_pin.sym} 1170 610 0 1 {name=l318 lab=drain4}
C {lab_pin.sym} 1170 640 0 1 {name=l319 lab=vcc}
T {160/0.3 um, ng = 32. Cuts M4 when off, 10 to 25 mV when on. L = 0.3 um for low leakage at 85 C.} 1130 685 0 0 0.15 0.15 {}
T {In power-down the gate line stays at its operating voltage and Mswitch1 to Mswitch4 cut the outputs.} 0 -260 0 0 0.15 0.15 {}
T {MIRROR} 0 -200 0 0 0.3 0.3 {}
T {REFERENCE FILTER} 1400 -200 0 0 0.3 0.3 {}
T {REFERENCES} 0 900 0 0 0.3 0.3 {}
T {ENABLE} 2200 -200 0 0 0.3 0.3 {}
T {FAST CHARGE} 2200 500 0 0 0.3 0.3 {}
