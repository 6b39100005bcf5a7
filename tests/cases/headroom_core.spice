* spelna_core cut down to a few devices of each bias group, with its nets split into wiring pieces
.subckt spelna_core rfin rfout vcc gnd en iref b1in b1 e1 c1 vc1 gnd1 in2 b2in b2 e2 c2 vc2 gnd2 in3 b3in b3 e3 c3 vc3 gnd3 in4 b4in b4 e4 c4 vc4 gnd4 cout trap
Rw0 vcc vcc__label23xt0 0.2
Rw1 vcc__label23xt0 vcc__label23xt1 1.5
Rw2 iref iref__label25xt0 0.3
* reference units, one with its source listed first
X0 iref__label25xt0 iref__label25xt1 vcc__label23xt2 vcc__label23xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
X1 vcc__label23xt3 iref iref__label25xt2 vcc__label23xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
* mirror units
X2 xbias_drain1__a_4224_22320t0 xbias_gate__a_2520_22284t0 vcc__label23xt4 vcc__label23xt0 sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=1u pre_layout=0
X3 vcc__label23xt5 xbias_gate__a_2520_22284t1 xbias_drain1__a_4224_22320t1 vcc__label23xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
X4 xbias_drain2 xbias_gate vcc__label23xt6 vcc__label23xt0 sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=20u l=1u pre_layout=0
X5 xbias_drain3__a_2720_22320t0 xbias_gate__a_2520_22284t2 vcc__label23xt7 vcc__label23xt0
+ sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u
+ w=20u l=1u pre_layout=0
X6 vcc__label23xt8 xbias_gate__a_2520_22284t3 xbias_drain4__a_3472_22320t0 vcc__label23xt0 sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
* dummy
X7 vcc__label23xt9 vcc__label23xt9 vcc__label23xt9 vcc__label23xt0 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=20u l=1u pre_layout=0
* cut switch fingers
X8 xbias_drain1__a_4224_22320t2 xbias_release_b__a_4226_14560t0 vb1__a_1794_14760t0 vcc__label23xt1 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X9 vb1__a_1794_14760t1 xbias_release_b xbias_drain1__a_4224_22320t3 vcc__label23xt1 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X10 xbias_drain2 xbias_release_b vb2 vcc__label23xt1 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X11 vb3__a_2438_14760t0 xbias_release_b__a_4226_14560t1 xbias_drain3__a_2720_22320t1 vcc__label23xt1 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X12 xbias_drain4__a_3472_22320t1 xbias_release_b__a_4226_14560t2 vb4__a_2760_14760t0 vcc__label23xt1 sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
* collector resistors, one with its vcc end first
X13 vc1__label4xt0 vcc__label23xt10 gnd__label26xt0 rsil l=3.45u w=2u postsim=1
X14 vcc__label23xt11 vc2__label9xt0 gnd__label26xt1 rsil l=3.45u w=2u postsim=1
X15 vc3 vcc__label23xt12 gnd rsil l=3.45u w=2u postsim=1
X16 vc4__label20xt1 vcc__label23xt13 gnd__label26xt2 rsil l=3.45u w=2u postsim=1
* devices of no group
X17 iref__label25xt3 xbias_charge_b__a_5192_14760t4 xbias_gate__a_2520_22284t4 vcc__label23xt0 sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X18 xbias_en_b xbias_en gnd__label26xt3 gnd__label26xt3 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X19 b1 vb1__a_1794_14760t2 gnd__label26xt4 rppd l=3.6u w=0.5u b=0
X20 vb1__a_1794_14760t3 gnd__label26xt5 cap_cmim l=32u w=32u
Xbias_XQref1 vb1 xbias_base1 xbias_emitter1 gnd npn13g2 nx=1
C0 vcc__label23xt0 gnd 2.5f
Rfloat0 net_108_265_170_9 0 1e15
.ends spelna_core
