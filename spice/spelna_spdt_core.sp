* SPELNA Dicke switch drawn core: shunt devices, their feeds and drivers, reference load
* and plates. The two quarter-wave coils run outside the core from each arm's end to com,
* where the arms and their shared shunt capacitor meet. Each arm's shunt devices have a pin
* of their own (shunt_antenna, shunt_reference), and the reference load its own
* (arm_reference), joined outside the core where the arm's coil lands. The antenna line
* lands there too, so ant is no pin of the core.

.subckt spelna_spdt_core shunt_antenna arm_reference shunt_reference com dicke vcc gnd

* DRIVERS
* dicke high selects the reference, so it turns the antenna arm's shunt devices on.
XMinput_p dicke_b dicke vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMinput_n dicke_b dicke gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMbuffer_p dicke_buffered dicke_b vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMbuffer_n dicke_buffered dicke_b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* ANTENNA ARM
* Three Nx = 9 devices in reverse saturation (emitter on the line, collector on gnd) are
* about 2.2 ohm on with their bases held and 27 fF off, the arm's end of its section.
* The pMOS feed drives the joined bases straight, 1.4 mA in all at typical, and holds them
* at vcc for 94 GHz while it is on. Off, the feed floats and only the long hold nMOS keeps
* the bases at gnd, so the off devices' junctions stay in series and lose little. A 3 kohm
* rppd feed in place of the pMOS cost 0.09 dB.
XQantenna1 gnd base_antenna shunt_antenna gnd npn13G2 Nx=9
XQantenna2 gnd base_antenna shunt_antenna gnd npn13G2 Nx=9
XQantenna3 gnd base_antenna shunt_antenna gnd npn13G2 Nx=9
XMfeed_antenna base_antenna dicke_b vcc vcc sg13_lv_pmos w=13.2u l=0.13u ng=4 ad=1.98p as=2.97p pd=10.2u ps=15.3u
XMhold_antenna base_antenna dicke_b gnd gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u

* REFERENCE ARM
* The 50 ohm reference load sits at the arm's end, at die temperature. It is rppd, whose
* value moves 8% over the corners, where an rsil moved 33% and unbalanced the states at com.
XQreference1 gnd base_reference shunt_reference gnd npn13G2 Nx=9
XQreference2 gnd base_reference shunt_reference gnd npn13G2 Nx=9
XQreference3 gnd base_reference shunt_reference gnd npn13G2 Nx=9
XMfeed_reference base_reference dicke_buffered vcc vcc sg13_lv_pmos w=13.2u l=0.13u ng=4 ad=1.98p as=2.97p pd=10.2u ps=15.3u
XMhold_reference base_reference dicke_buffered gnd gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
XRload arm_reference gnd gnd rppd w=6u l=0.9u b=0

* JUNCTION AND SUPPLY
Xjunction com gnd cap_cmim w=6.2u l=6.2u m=1
Xdecouple vcc gnd cap_cmim w=20u l=20u m=1

.ends spelna_spdt_core
