SPELNA stage transistor paths, as the runs with all wiring counted take them
* Each path carries 1 A into its transistor end with its pin end grounded, so the
* transistor end sits at the path's resistance in volts.
Xpaths b1 0 e1 0 c1 0 b2 0 e2 0 c2 0 b3 0 e3 0 c3 0 b4 0 e4 0 c4 0 stage_paths

* ONE AMPERE INTO EACH PATH
Ib1 0 b1 1
Ie1 0 e1 1
Ic1 0 c1 1
Ib2 0 b2 1
Ie2 0 e2 1
Ic2 0 c2 1
Ib3 0 b3 1
Ie3 0 e3 1
Ic3 0 c3 1
Ib4 0 b4 1
Ie4 0 e4 1
Ic4 0 c4 1

.control
op
let base = max(max(v(b1), v(b2)), max(v(b3), v(b4)))
let emitter_12 = max(v(e1), v(e2))
let emitter_34 = max(v(e3), v(e4))
let collector = max(max(v(c1), v(c2)), max(v(c3), v(c4)))
echo "base_path_ohm = $&base"
echo "emitter_path_12_ohm = $&emitter_12"
echo "emitter_path_34_ohm = $&emitter_34"
echo "collector_path_ohm = $&collector"
.endc
.end
