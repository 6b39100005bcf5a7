* Stage transistors joined straight to their core pins, for the configurations that extract
* capacitance only and so count no wiring resistance anywhere.
.subckt stage_paths b1_device b1 e1_device e1 c1_device c1 b2_device b2 e2_device e2 c2_device c2
+ b3_device b3 e3_device e3 c3_device c3 b4_device b4 e4_device e4 c4_device c4
Vb1 b1_device b1 0
Ve1 e1_device e1 0
Vc1 c1_device c1 0
Vb2 b2_device b2 0
Ve2 e2_device e2 0
Vc2 c2_device c2 0
Vb3 b3_device b3 0
Ve3 e3_device e3 0
Vc3 c3_device c3 0
Vb4 b4_device b4 0
Ve4 e4_device e4 0
Vc4 c4_device c4 0
.ends stage_paths
