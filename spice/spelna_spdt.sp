* SPELNA Dicke switch: drawn core, its quarter-wave coils and its shunt coils
* The coil and strap subcircuits are those of the amplifier in spelna.sp, which every deck
* includes ahead of this file.
.include spelna_spdt_core.sp

* STRAPS (um)
* As drawn by layout/spelna_spdt.py, which prints them. The core clears its Metal4 plane 3 um
* around every RF net, so each strap's height is TopMetal1's over the substrate, 6.16 um.
* Each arm's three shunt devices join on one TopMetal1 strap across their pads, and the
* middle pad rises 5.98 um to the pin; the outer two cross 7 and 9.6 um to it in parallel,
* so the arm's strap is the rise and a third of their mean crossing. The reference load's
* strap runs from its upper end to arm_reference.
.param strap_spdt_height = 6.16
.param strap_spdt_arm = 2.6 strap_spdt_arm_w = 6.6
.param strap_spdt_shunt = 7.82 strap_spdt_shunt_w = 5
.param strap_spdt_com = 4.3 strap_spdt_com_w = 5.1

* COIL VALUES
* Tuned to the drawn core as extracted, whose wiring and PCell metal put about 30 fF more
* at each arm's end than the devices' own off capacitance, at slow_hot for the least loss
* in the band with at least 21 dB of isolation at 77 GHz. The shunt coil at each arm's
* landing resonates that excess, which no quarter-wave section of 50 ohm can hold.
.param lquarter = 73.9p lshunt = 177p

.subckt spelna_spdt ant com dicke vcc gnd
Xcore shunt_antenna_device arm_reference shunt_reference_device core_com dicke vcc gnd spelna_spdt_core

* SHUNT DEVICE PATHS
* Each configuration includes one definition of spdt_paths: the resistance of the shunt
* devices' drawn paths where the wiring is judged, a plain joint elsewhere.
Xpaths shunt_antenna_device shunt_antenna shunt_reference_device shunt_reference spdt_paths

* JUNCTION
Xstrap_com core_com com strap length = {strap_spdt_com} width = {strap_spdt_com_w}
+ height = {strap_spdt_height}

* ANTENNA ARM
* The antenna line, the strap from the shunt devices and the arm's two coils meet at ant.
Xstrap_shunt_antenna shunt_antenna ant strap length = {strap_spdt_shunt} width = {strap_spdt_shunt_w}
+ height = {strap_spdt_height}
Xlantenna ant com coil inductance = {lquarter}
Xlshunt_antenna ant gnd coil inductance = {lshunt}

* REFERENCE ARM
Xstrap_reference arm_reference coil_reference strap length = {strap_spdt_arm} width = {strap_spdt_arm_w}
+ height = {strap_spdt_height}
Xstrap_shunt_reference shunt_reference coil_reference strap length = {strap_spdt_shunt} width = {strap_spdt_shunt_w}
+ height = {strap_spdt_height}
Xlreference coil_reference com coil inductance = {lquarter}
Xlshunt_reference coil_reference gnd coil inductance = {lshunt}
.ends spelna_spdt
