* SPELNA top: drawn core and its coils
.include spelna_core.sp

* COIL MODELS
* Each coil has Q = 15 at 94 GHz. Its DC resistance is that of a drawn TopMetal2
* line, 2.2 mohm for each pH, and the rest of its 94 GHz loss sits in Rskin, which
* Lskin bypasses at DC and below the band like skin effect. The series form still
* over-damps the coil below the band, so the stability rows also run the parallel
* form (coil_parallel = 1) with the same DC resistance.
.param coil_parallel = 0
.subckt coil a b inductance = 100p
.param reactance = {2*3.14159265*94e9*inductance}
.param resistance = {2.2e9*inductance}
.param loss = {reactance/15 - resistance}
L1 a mid {inductance}
Rdc mid skin {resistance}
Rskin skin b {(1 - coil_parallel)*loss + coil_parallel*1e-6}
Lskin skin b {10*loss/(2*3.14159265*94e9)}
Rparallel a b {coil_parallel*15*reactance + (1 - coil_parallel)*1e12}
.ends coil

* STRAPS
* The kit's extraction gives capacitance only, so every strap between a device and its
* core pin is a series inductor here, of its drawn length times 0.55 pH an um. That is a
* line of 165 ohm, the microstrip formula for W/d below 1 (Pozar, Microwave Engineering,
* section 3.8) for 5 um of TopMetal2 9.7 um above Metal1 in the kit's typical stack, with
* L = Z0/c. The drawn straps are 2 um of Metal3 whose return runs at the edge of the
* Metal4 plane, and the self-inductance of a straight bar of that section (Grover,
* Inductance Calculations, the formula for a bar of rectangular cross section) gives
* 0.53 pH an um over 10 um, close enough that one rule serves both. Strap losses are left
* out, because the skin resistance of a strap gives it a Q near 50 at 94 GHz against the
* coils' 15.
.param strap_width = 5
.param strap_height = 9.7
.param strap_per_um = {60*ln(8*strap_height/strap_width + strap_width/(4*strap_height))/2.99792458e8*1e-6}
.param strap_scale = 1
.subckt strap a b length = 20
L1 a b {strap_scale*strap_per_um*length}
.ends strap

* STRAP LENGTHS (um)
* As drawn by layout/spelna_core.py, which prints them. The trap strap adds the 12.5 um
* line from the trap capacitor to the b3in strap, and each vc strap the 9 um of TopMetal1
* from its decoupling capacitor. The emitter lengths of stages 3 and 4 are their return
* coils. The lines from each collector to the next DC block (10 to 19 um of Metal2) lie
* inside the core between two of its devices, so no run gives them inductance.
.param strap_rfin = 5.5 strap_rfout = 7.26 strap_trap = 23.98
.param strap_b1in = 11.5 strap_b1 = 11.14 strap_e1 = 10 strap_c1 = 8.76 strap_vc1 = 18.5
.param strap_b2in = 11.5 strap_b2 = 11.14 strap_e2 = 10 strap_c2 = 8.76 strap_vc2 = 18.5
.param strap_b3in = 11.5 strap_b3 = 11.14 strap_e3 = 10 strap_c3 = 8.76 strap_vc3 = 18.5
.param strap_b4in = 11.5 strap_b4 = 11.14 strap_e4 = 10 strap_c4 = 8.76 strap_vc4 = 18.5

* COIL VALUES
* Each coil is tuned net of the straps at its ends. Lb1 also takes up the rfin strap.
* The base and collector coils sit 7% above the tuning, which centres the band between
* the bcs and wcs capacitors at ss transistors.
.param lb1 = 109.0p le1 = 15.9p lc1 = 75.4p
.param lb2 = 37.8p le2 = 16.9p lc2 = 49.6p
.param ltrap = 504.3p
.param lb3 = 75.3p lc3 = 54.0p
.param lb4 = 77.9p lc4 = 66.9p

.subckt spelna rfin rfout vcc gnd en iref
Xcore core_rfin core_rfout vcc gnd en iref
+ b1in b1 e1 c1 vc1
+ b2in b2 e2 c2 vc2
+ b3in b3 e3 c3 vc3
+ b4in b4 e4 c4 vc4
+ trap spelna_core

* PORTS
Xstrap_rfin rfin core_rfin strap length = {strap_rfin}
Xstrap_rfout core_rfout rfout strap length = {strap_rfout}

* STAGE 1
Xstrap_b1in b1in coil_b1in strap length = {strap_b1in}
Xlb1 coil_b1in coil_b1 coil inductance = {lb1}
Xstrap_b1 coil_b1 b1 strap length = {strap_b1}
Xstrap_e1 e1 coil_e1 strap length = {strap_e1}
Xle1 coil_e1 gnd coil inductance = {le1}
Xstrap_vc1 vc1 coil_vc1 strap length = {strap_vc1}
Xlc1 coil_vc1 coil_c1 coil inductance = {lc1}
Xstrap_c1 coil_c1 c1 strap length = {strap_c1}

* STAGE 2
Xstrap_b2in b2in coil_b2in strap length = {strap_b2in}
Xlb2 coil_b2in coil_b2 coil inductance = {lb2}
Xstrap_b2 coil_b2 b2 strap length = {strap_b2}
Xstrap_e2 e2 coil_e2 strap length = {strap_e2}
Xle2 coil_e2 gnd coil inductance = {le2}
Xstrap_vc2 vc2 coil_vc2 strap length = {strap_vc2}
Xlc2 coil_vc2 coil_c2 coil inductance = {lc2}
Xstrap_c2 coil_c2 c2 strap length = {strap_c2}

* TRAP
Xstrap_trap trap coil_trap strap length = {strap_trap}
Xltrap coil_trap gnd coil inductance = {ltrap}

* STAGE 3
Xstrap_b3in b3in coil_b3in strap length = {strap_b3in}
Xlb3 coil_b3in coil_b3 coil inductance = {lb3}
Xstrap_b3 coil_b3 b3 strap length = {strap_b3}
Xle3 e3 gnd coil inductance = {strap_scale*strap_per_um*strap_e3}
Xstrap_vc3 vc3 coil_vc3 strap length = {strap_vc3}
Xlc3 coil_vc3 coil_c3 coil inductance = {lc3}
Xstrap_c3 coil_c3 c3 strap length = {strap_c3}

* STAGE 4
Xstrap_b4in b4in coil_b4in strap length = {strap_b4in}
Xlb4 coil_b4in coil_b4 coil inductance = {lb4}
Xstrap_b4 coil_b4 b4 strap length = {strap_b4}
Xle4 e4 gnd coil inductance = {strap_scale*strap_per_um*strap_e4}
Xstrap_vc4 vc4 coil_vc4 strap length = {strap_vc4}
Xlc4 coil_vc4 coil_c4 coil inductance = {lc4}
Xstrap_c4 coil_c4 c4 strap length = {strap_c4}
.ends spelna
