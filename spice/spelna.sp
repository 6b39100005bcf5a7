* SPELNA top: drawn core and its coils
.include spelna_core.sp

* COIL MODELS
* Each coil has Q = 15 at 94 GHz. Its DC resistance is that of a drawn TopMetal2
* line, 2.2 mohm for each pH, and the rest of its 94 GHz loss sits in Rskin, which
* Lskin bypasses at DC and below the band like skin effect. The series form still
* over-damps the coil below the band, so the stability rows also run the parallel
* form (coil_parallel = 1) with the same DC resistance.
*
* The form is switched by an inductance and a capacitance alone, which put nothing in
* the DC matrix, so a bench that runs both forms after a reset solves the same operating
* point along the same path. A resistor switched between the forms changed that path,
* and on the core extracted with its resistance some mismatch samples then failed their
* operating point. In the parallel form Lskin shrinks to 1e-18 H (under 1.3 uohm up to
* 200 GHz) and shorts Rskin, and Cparallel (1 nF) puts Rparallel across the coil. In the
* series form Cparallel (1e-30 F) leaves Rparallel open.
.param coil_parallel = 0
.subckt coil a b inductance = 100p
.param reactance = {2*3.14159265*94e9*inductance}
.param resistance = {2.2e9*inductance}
.param loss = {reactance/15 - resistance}
L1 a mid {inductance}
Rdc mid skin {resistance}
Rskin skin b {loss}
Lskin skin b {(1 - coil_parallel)*10*loss/(2*3.14159265*94e9) + coil_parallel*1e-18}
Rparallel a shunt {15*reactance}
Cparallel shunt b {coil_parallel*1e-9 + (1 - coil_parallel)*1e-30}
.ends coil

* STRAPS
* The kit's extraction gives capacitance and resistance only, so every strap between a
* device or plate and its core pin is a series inductor here, of its drawn length and
* width. Each strap is a TopMetal1 line 1.83 um over the Metal4 plane (technology LEF:
* Metal4 at 3.88 um and 0.45 um thick, TopMetal1 at 6.16 um), and its inductance an um
* is that of a microstrip line in air, L = Z0/c, by the formula for its W/d (Pozar,
* Microwave Engineering, section 3.8). A 3 um strap has 0.33 pH an um, a 4 um strap 0.28
* and a 9.3 um strap 0.16. Strap losses are left to the extraction, which holds each
* strap's resistance as drawn. A strap over a cleared plane gives its own height.
.param strap_height = 1.83
.param strap_scale = 1
.subckt strap a b length = 20 width = 5 height = {strap_height}
.param ratio = {width/height}
.param narrow = {60*ln(8/ratio + ratio/4)}
.param wide = {120*3.14159265/(ratio + 1.393 + 0.667*ln(ratio + 1.444))}
L1 a b {strap_scale*(ratio < 1 ? narrow : wide)/2.99792458e8*1e-6*length}
.ends strap

* STRAP LENGTHS AND WIDTHS (um)
* As drawn on TopMetal1 by layout/spelna_core.py, which prints them. Each collector and
* the next DC block meet outside the core where the collector coil lands, so the line
* between them is two straps (cN, then inN+1 or cout). Each ground strap runs from the top
* edge to its stage's decoupling bottom plate, which no other path reaches. The emitter
* straps of stages 3 and 4 are their whole return to ground.
.param strap_rfin = 7.27 strap_rfin_w = 3.78 strap_rfout = 3.6 strap_rfout_w = 6.22
.param strap_trap = 8.22 strap_ground = 13.6 strap_ground_w = 6
.param strap_b1in = 7.77 strap_b1 = 14.14 strap_e1 = 9.5 strap_e1_w = 9.3 strap_c1 = 6.05 strap_vc1 = 18
.param strap_in2 = 7.77 strap_in2_w = 3.78
.param strap_b2in = 7.77 strap_b2 = 14.14 strap_e2 = 9.5 strap_e2_w = 9.3 strap_c2 = 6.05 strap_vc2 = 18
.param strap_in3 = 7.16 strap_in3_w = 2.55
.param strap_b3in = 7.16 strap_b3 = 14.64 strap_e3 = 9.5 strap_e3_w = 5.6 strap_c3 = 5.27 strap_vc3 = 18
.param strap_in4 = 7.16 strap_in4_w = 2.55
.param strap_b4in = 7.16 strap_b4 = 14.64 strap_e4 = 9.5 strap_e4_w = 5.6 strap_c4 = 5.27 strap_vc4 = 18
.param strap_cout = 8.01 strap_cout_w = 4.26
.param strap_bin_w = 5.3 strap_b_w = 3.4 strap_c_w = 4 strap_vc_w = 3 strap_trap_w = 5.3

* COIL VALUES
* Each coil is tuned net of the straps at its ends by make tuning, which lowers the 77 GHz
* gain at ff_wcs while S21 in the band keeps its budgets with both coil forms: with all of
* the wiring counted at slow_hot, tt and ss_bcs, and with the straps at half their
* estimate at slow_hot.
.param lb1 = 92.19p le1 = 11.88p lc1 = 52.56p
.param lb2 = 42.36p le2 = 11.20p lc2 = 53.36p
.param ltrap = 542.74p
.param lb3 = 82.77p lc3 = 45.50p
.param lb4 = 86.97p lc4 = 56.40p

.subckt spelna rfin rfout vcc gnd en iref
Xcore core_rfin core_rfout vcc gnd en iref
+ b1in b1_device e1_device c1_device vc1 gnd1
+ in2 b2in b2_device e2_device c2_device vc2 gnd2
+ in3 b3in b3_device e3_device c3_device vc3 gnd3
+ in4 b4in b4_device e4_device c4_device vc4 gnd4
+ cout trap spelna_core

* TRANSISTOR PATHS
* Each configuration includes one definition of stage_paths: the resistance of each stage
* transistor's drawn path to its pin where the wiring is judged, a plain joint elsewhere.
Xpaths b1_device b1 e1_device e1 c1_device c1 b2_device b2 e2_device e2 c2_device c2
+ b3_device b3 e3_device e3 c3_device c3 b4_device b4 e4_device e4 c4_device c4 stage_paths

* PORTS
* The Metal4 plane meets the coils' ground along the core's top edge, so the core's gnd
* pin is gnd itself.
Xstrap_rfin rfin core_rfin strap length = {strap_rfin} width = {strap_rfin_w}
Xstrap_rfout core_rfout rfout strap length = {strap_rfout} width = {strap_rfout_w}

* STAGE 1
Xstrap_b1in b1in coil_b1in strap length = {strap_b1in} width = {strap_bin_w}
Xlb1 coil_b1in coil_b1 coil inductance = {lb1}
Xstrap_b1 coil_b1 b1 strap length = {strap_b1} width = {strap_b_w}
Xstrap_e1 e1 coil_e1 strap length = {strap_e1} width = {strap_e1_w}
Xle1 coil_e1 gnd coil inductance = {le1}
Xstrap_vc1 vc1 coil_vc1 strap length = {strap_vc1} width = {strap_vc_w}
Xlc1 coil_vc1 coil_c1 coil inductance = {lc1}
Xstrap_c1 coil_c1 c1 strap length = {strap_c1} width = {strap_c_w}
Xstrap_gnd1 gnd1 gnd strap length = {strap_ground} width = {strap_ground_w}

* STAGE 2
Xstrap_in2 coil_c1 in2 strap length = {strap_in2} width = {strap_in2_w}
Xstrap_b2in b2in coil_b2in strap length = {strap_b2in} width = {strap_bin_w}
Xlb2 coil_b2in coil_b2 coil inductance = {lb2}
Xstrap_b2 coil_b2 b2 strap length = {strap_b2} width = {strap_b_w}
Xstrap_e2 e2 coil_e2 strap length = {strap_e2} width = {strap_e2_w}
Xle2 coil_e2 gnd coil inductance = {le2}
Xstrap_vc2 vc2 coil_vc2 strap length = {strap_vc2} width = {strap_vc_w}
Xlc2 coil_vc2 coil_c2 coil inductance = {lc2}
Xstrap_c2 coil_c2 c2 strap length = {strap_c2} width = {strap_c_w}
Xstrap_gnd2 gnd2 gnd strap length = {strap_ground} width = {strap_ground_w}

* TRAP
Xstrap_trap trap coil_trap strap length = {strap_trap} width = {strap_trap_w}
Xltrap coil_trap gnd coil inductance = {ltrap}

* STAGE 3
Xstrap_in3 coil_c2 in3 strap length = {strap_in3} width = {strap_in3_w}
Xstrap_b3in b3in coil_b3in strap length = {strap_b3in} width = {strap_bin_w}
Xlb3 coil_b3in coil_b3 coil inductance = {lb3}
Xstrap_b3 coil_b3 b3 strap length = {strap_b3} width = {strap_b_w}
Xstrap_e3 e3 gnd strap length = {strap_e3} width = {strap_e3_w}
Xstrap_vc3 vc3 coil_vc3 strap length = {strap_vc3} width = {strap_vc_w}
Xlc3 coil_vc3 coil_c3 coil inductance = {lc3}
Xstrap_c3 coil_c3 c3 strap length = {strap_c3} width = {strap_c_w}
Xstrap_gnd3 gnd3 gnd strap length = {strap_ground} width = {strap_ground_w}

* STAGE 4
Xstrap_in4 coil_c3 in4 strap length = {strap_in4} width = {strap_in4_w}
Xstrap_b4in b4in coil_b4in strap length = {strap_b4in} width = {strap_bin_w}
Xlb4 coil_b4in coil_b4 coil inductance = {lb4}
Xstrap_b4 coil_b4 b4 strap length = {strap_b4} width = {strap_b_w}
Xstrap_e4 e4 gnd strap length = {strap_e4} width = {strap_e4_w}
Xstrap_vc4 vc4 coil_vc4 strap length = {strap_vc4} width = {strap_vc_w}
Xlc4 coil_vc4 coil_c4 coil inductance = {lc4}
Xstrap_c4 coil_c4 c4 strap length = {strap_c4} width = {strap_c_w}
Xstrap_gnd4 gnd4 gnd strap length = {strap_ground} width = {strap_ground_w}

* OUTPUT
Xstrap_cout coil_c4 cout strap length = {strap_cout} width = {strap_cout_w}
.ends spelna
