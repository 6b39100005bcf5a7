* SPELNA Dicke switch: drawn core and its two quarter-wave coils
* The coil and strap subcircuits are those of the amplifier in spelna.sp, which every deck
* includes ahead of this file.
.include spelna_spdt_core.sp

* STRAPS (um)
* As drawn on TopMetal1 by layout/spelna_spdt.py, which prints them. The arm strap is the
* reference arm's, from the load to its pin, which is longer than the antenna arm's (1.3 um
* by 41.2 um from the block's bottom plate). Each arm's three shunt devices share one
* strap 3.98, 11.58 and 19.18 um from the pin, and the middle one's stands for all three.
.param strap_spdt_ant = 22 strap_spdt_ant_w = 39.24
.param strap_spdt_arm = 2.5 strap_spdt_arm_w = 7
.param strap_spdt_shunt = 11.58 strap_spdt_shunt_w = 19.5
.param strap_spdt_com = 3.73 strap_spdt_com_w = 6.25

* COIL VALUES
.param lquarter = 78.9p

.subckt spelna_spdt ant com dicke vcc gnd
Xcore core_ant arm_antenna shunt_antenna_device arm_reference shunt_reference_device core_com dicke vcc gnd
+ spelna_spdt_core

* SHUNT DEVICE PATHS
* Each configuration includes one definition of spdt_paths: the resistance of the shunt
* devices' drawn paths where the wiring is judged, a plain joint elsewhere.
Xpaths shunt_antenna_device shunt_antenna shunt_reference_device shunt_reference spdt_paths

* PORTS
Xstrap_ant ant core_ant strap length = {strap_spdt_ant} width = {strap_spdt_ant_w}
Xstrap_com core_com com strap length = {strap_spdt_com} width = {strap_spdt_com_w}

* QUARTER-WAVE SECTIONS
* Each arm's coil lands where the strap from its shunt devices meets the strap from the
* rest of the arm.
Xstrap_antenna arm_antenna coil_antenna strap length = {strap_spdt_arm} width = {strap_spdt_arm_w}
Xstrap_shunt_antenna shunt_antenna coil_antenna strap length = {strap_spdt_shunt} width = {strap_spdt_shunt_w}
Xlantenna coil_antenna com coil inductance = {lquarter}
Xstrap_reference arm_reference coil_reference strap length = {strap_spdt_arm} width = {strap_spdt_arm_w}
Xstrap_shunt_reference shunt_reference coil_reference strap length = {strap_spdt_shunt} width = {strap_spdt_shunt_w}
Xlreference coil_reference com coil inductance = {lquarter}
.ends spelna_spdt
