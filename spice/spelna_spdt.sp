* SPELNA Dicke switch: drawn core and its two quarter-wave coils
* The coil and strap subcircuits are those of the amplifier in spelna.sp, which every deck
* includes ahead of this file.
.include spelna_spdt_core.sp

* STRAPS (um)
* As drawn on TopMetal1 by layout/spelna_spdt.py, which prints them.
.param strap_spdt_ant = 10 strap_spdt_ant_w = 6
.param strap_spdt_arm = 10 strap_spdt_arm_w = 6
.param strap_spdt_shunt = 10 strap_spdt_shunt_w = 6
.param strap_spdt_com = 10 strap_spdt_com_w = 6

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
