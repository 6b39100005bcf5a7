* Shunt devices joined straight to their pins, for the configurations that extract
* capacitance only and so count no wiring resistance anywhere.
.subckt spdt_paths shunt_antenna_device shunt_antenna shunt_reference_device shunt_reference
Vantenna shunt_antenna_device shunt_antenna 0
Vreference shunt_reference_device shunt_reference 0
.ends spdt_paths
