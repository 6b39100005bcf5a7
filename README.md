# SPELNA

SPELNA is a 94 GHz low-noise amplifier hard macro in IHP SG13G2 for a Dicke
passive-imaging radiometer. Four common-emitter npn13G2 stages give more than 15 dB
of gain from 88 to 100 GHz between 50 ohm ports at every corner, 16.21 dB at slow_hot
with every piece of its wiring counted. A bias cell mirrors the chip's PTAT
reference current into each stage, and an enable pin powers the amplifier down
between image lines and wakes it within a known time. Coils are lumped inductors of
Q = 15 outside the drawn core.

```
 vcc ──────┬───────────────┬───────────────┬───────────────┐
        R2,C2           R2,C2           R2,C2           R2,C2     coil return, in each stage
          Lc1             Lc2             Lc3             Lc4
 rfin ─C1─Lb1─Q1──C1─Lb2─Q2──C1─┬─Lb3─Q3──C1─Lb4─Q4──Cout──────── rfout
              │           │     Ctrap
             Le1         Le2    Ltrap    Q3, Q4 emitters to gnd through their drawn straps
 iref ─┐
 en ───┴── lna_bias ── vb1..vb4, each into its stage base through 2 kohm rppd
```

The core (every device but the coils) is drawn by `layout/spelna_core.py` and is
56365 um2 (218.1 um by 258.4 um). Every RF strap runs on TopMetal1 over a Metal4 ground
plane that reaches the top edge, every RF junction that is not joined on TopMetal1 is a
full via array, vcc is a TopMetal1 bus and the mirror has its own supply line from the
pin. Each stage's decoupling capacitor returns to the coils' ground through a strap and
a pin of its own (gnd1 to gnd4), and the emitters of stages 3 and 4 through theirs.

The runs count the wiring as follows:

| Configurations | Extraction of the core | Each stage transistor's path to its pins | Straps and ground returns |
|---|---|---|---|
| `signoff/spelna.toml`, `signoff/spelna_core.toml`, `signoff/spelna_crossings.toml` (sign-off) | capacitance | joined, `spice/stage_paths_joined.inc` | series inductors of their drawn length and width over the plane |
| `signoff/spelna_wiring.toml`, and `signoff/spelna_wiring_crossings.toml` for S21 at ss_bcs and K and B1 at ss_bcs and ff_wcs | capacitance and wiring resistance, each via cut at the kit's value | in series, from `build/spelna_core_paths.inc` | the same inductors |

The extraction with resistance ties each npn13G2 to its net's port node, so it holds
no wiring between a stage transistor's bars and its pins. `make layout` writes those
twelve paths (base, emitter and collector of each stage) from its wiring table to
`build/spelna_core_paths.inc`, and `spice/spelna.sp` puts them in series at the
transistor's terminals through the subcircuit stage_paths, so `signoff/spelna_wiring.toml`
counts every piece of the drawn wiring. The gap in the tool stands in `signoff/pending`
as a row whose reason starts with 'tool:'. `tests/test_stage_paths.py` checks that the
include matches the table and that each configuration takes exactly one definition.

![The drawn core](doc/spelna_core_layout.png)

The radiometer's Dicke switch, spelna_spdt, sits in front of the amplifier and connects
its input either to the antenna or to an on-chip 50 ohm reference load at die
temperature. Each arm is a lumped quarter-wave section (a coil of Q = 15 to com and the
shunt devices' capacitance) with three npn13G2 (Nx = 9) to ground at its end in reverse
saturation, and a shunt coil that resonates the wiring's capacitance there. A pMOS feed
for each arm, driven by two inverters from dicke, passes the base current and holds the
bases while the arm is on. Its core is drawn by `layout/spelna_spdt.py` and is 3547 um2
(77.7 um by 45.6 um). `spice/spelna_frontend.sp` is the switch and the amplifier
together, the front of the receiver.

```
           Lquarter             Lquarter
 ant ─┬──────────────┬─ com ─┬──────────────┬───────┐
      │              │       │              │       │
   Lshunt  Q1..Q3   Cj     spelna        Lshunt  Q4..Q6  Rload 50 ohm (rppd)
      │      │       │     rfin..rfout      │       │       │
     gnd    gnd     gnd                    gnd     gnd     gnd
 dicke ── inverters ── pMOS feeds: Q1..Q3 on while dicke is high, Q4..Q6 while it is low
```

![The drawn switch core](doc/spelna_spdt_core_layout.png)

## Results

The figures below come from the fresh clone's run of `bash .ci/run` on 8 cores
(`signoff run` on the seven configurations in signoff/, side by side, on commit
ca8cef7), on the extracted core, with the coils tuned to hold S21 at the ss_bcs
crossing with all of the wiring counted. The worst column gives the corner where the figure is
worst. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| Row | Limit | tt | Worst | Corner |
|---|---|---|---|---|
| Transient gain at 94 GHz (dB) | at least 15 | 26.3 | 19.9 | slow_hot |
| S21, 88 to 100 GHz (dB) | at least 15 | 23.78 | 17.33 | slow_hot |
| S21 over 20 mismatch samples (dB) | at least 15 | | 22.95 | tt sample 11 |
| S21 at the crossings (dB, own rows) | at least 15 | | 16.61, and 15.14 with all of the wiring counted | ss_bcs |
| S11, 88 to 100 GHz (dB) | at most -7 | -13.3 | -10.6 | fast_cold |
| S22, 88 to 100 GHz (dB), stretch | at most -10 | -10.7 | -9.4, missed | fast_cold |
| Rollett K, 1 to 200 GHz | at least 1 | 16.9 | 11.3 | fast_cold |
| B1, 1 to 200 GHz | at least 0 | 0.00033 | 0.00021 | fast_cold |
| Noise figure at 94 GHz (dB) | at most 8, stretch 6.5 at tt | 4.75 | 6.39 | slow_hot |
| Input P1dB at 77 GHz (dBm) | at least -25 | -21.43 | -23.06 | slow_cold |
| Input P1dB at 77 GHz at the ff_wcs crossing (dBm, own row) | at least -25 | | -28.77, missed, open, out of reach | ff_wcs |
| Settling after en rises (ns) | at most 500, own budget 250 | 99.9 | 157.2 | slow_cold |
| Settling at the crossings (ns, own row) | at most 250 | | 107.9 | ff_hot |
| Powered-down current at 85 C (uA) | at most 2 | 0.128 | 0.479 | fast_cold |
| Powered-down current at 85 C with a -20 dBm 77 GHz tone (uA, own row) | at most 2 | | 0.479 | fast_cold |
| Supply power (mW) | at most 37 at tt | 18.73 | | |
| Stage currents over PTAT (own rows) | 0.95 to 1.05 | 1.005 to 1.014 | 0.960 | slow_cold |
| Stage currents over PTAT at the crossings (own rows) | 0.88 to 1.12 | | 1.142, open | ff_wcs |
| Mean stage currents over 20 samples (mA, own rows) | 3, 3, 4, 4 within 5% | 3.001, 3.054, 4.017, 4.136 | | tt |
| Stage current spread, sigma over mean | none | 0.099 to 0.131 | | tt, 20 samples |
| Drawn core: DRC, LVS, S21 (dB) | zero errors, match, at least 15 | pass, pass, 23.78 | 17.33 | slow_hot |
| Verilog-A model's gain at 94 GHz against the extracted transistors (dB) | at most 1 | 0.028 | 0.140 | fast_cold |

With every piece of the wiring counted (`signoff/spelna_wiring.toml`, same run):

| Row | Limit | tt | Worst | Corner |
|---|---|---|---|---|
| Transient gain at 94 GHz (dB) | at least 15 | 25.1 | 18.7 | slow_hot |
| S21, 88 to 100 GHz (dB) | at least 15, budget 16 at slow_hot and 20 at tt | 22.73 | 16.21 | slow_hot |
| S21 over 20 mismatch samples at slow_hot (dB, own row) | at least 15 | | 15.37 | slow_hot sample 11 |
| S11, 88 to 100 GHz (dB) | at most -7 | -13.2 | -10.7 | fast_cold |
| Rollett K and B1, 1 to 200 GHz | at least 1 and 0 | 29.3, 0.00039 | 14.1, 0.00026 | fast_cold |
| Rollett K and B1, 1 to 200 GHz, at the ss_bcs and ff_wcs crossings (own rows, `signoff/spelna_wiring_crossings.toml`) | at least 1 and 0 | | 10.3, 0.00033 | ff_wcs, ss_bcs |
| Noise figure at 94 GHz (dB) | at most 8, budget 7.3 at slow_hot | 4.96 | 6.67 | slow_hot |
| Input P1dB at 77 GHz (dBm) | at least -25 | | -21.80 | slow_cold |
| Settling after en rises (ns) | at most 500 | 85.9 | 153.7 | slow_cold |
| Powered-down current at 85 C (uA) | at most 2 | 0.128 | 0.479 | fast_cold |
| Supply power (mW) | at most 37 | 18.82 | 21.28 | slow_hot |
| Stage currents over PTAT | 0.95 to 1.05 | 1.014 to 1.016 | 0.959 | slow_cold |
| Drop from the vcc pin to a mirror source (mV) | at most 5 | | 2.40 | slow_hot |
| Drop from the vcc pin to an rsil (mV) | at most 15 | | 8.34 | slow_hot |
| Mirror Vds above vdsat (mV) | at least 30 | | 35.3 | slow_cold |
| Cut switch drop (mV) | at most 15 | | 11.3 | slow_cold |
| Stage transistor paths, base, emitter 1 and 2, emitter 3 and 4, collector (ohm) | at most 0.3, 0.2, 0.26, 1.1 | 0.284, 0.182, 0.253, 0.872 | | every corner alike |

The stage wiring was redrawn to the plan's tighter path budgets, drawn again for the
capacitance that the first redraw put at the transistor terminals, and the coils were
retuned with every piece of wiring counted (design notes, Gain with all of the wiring
counted). With all wiring counted S21 at slow_hot went from 14.04 to 16.33 dB and the
noise figure there from 7.36 to 6.64 dB. The committed coils give 16.21 dB and 6.67 dB
there, and the capacitance extraction 17.33 dB at slow_hot. `make layout` prints the resistance of every path from
its cuts and squares and each DC path's current at the highest current a row allows against its capacity,
and `tests/test_wiring.py` holds them to their budgets. The paths that the runs take
are rows of `signoff/spelna_wiring.toml` too (`benches/paths.sp`).

The input P1dB at 77 GHz is missed at the ff_wcs crossing (ff transistors with wcs
resistors and capacitors, -20 C and 1.26 V): -28.77 dBm against the specification's
-25 dBm, from the p1db bench on the core extracted with capacitance. wcs capacitors move
the pass band's lower skirt down towards 77 GHz, and fast transistors add gain there.
bcs capacitors move the same skirt up at ss_bcs, where S21 at 88 GHz must hold 15 dB
with all of the wiring counted, so coils that lower the 77 GHz gain at ff_wcs further
lose the band's lower edge there. After seven recorded attempts the row stands in
`signoff/pending` as out of reach, with its records in `signoff/out_of_reach` (design
notes, Compression at ff_wcs).

### Dicke switch and front end

From `signoff/spelna_spdt.toml` (both cores extracted with capacitance, with their coils
and straps), the project's own rows at the amplifier's four corners, in the same fresh
clone's run. The wiring column
comes from `signoff/spelna_wiring.toml`, where both cores are extracted with their
wiring resistance and the shunt devices' drawn paths are in series at their pins.
Rows marked open stand in `signoff/pending` with these figures.

| Row | Limit | tt | Worst | Corner | Wiring counted, worst |
|---|---|---|---|---|---|
| Insertion loss ant to com at 94 GHz (dB) | at most 1.3 at tt | 1.52, open | | | 1.89 at tt, open |
| Insertion loss, 88 to 100 GHz (dB) | at most 2.0 | 1.55 | 1.87 | slow_hot | 2.37 at slow_hot, open |
| Isolation in the reference state, 88 to 100 GHz and 77 GHz (dB) | at least 20 | 22.67 | 21.32 | slow_hot | 20.90 at slow_hot |
| Share of the reference load in the noise at com, antenna state, 94 GHz (%) | at most 1 | 0.47 | 0.63 | slow_hot | 0.87 at slow_hot |
| S11 at ant, antenna state (dB) | at most -10 | -16.8 | -16.1 | slow_hot | -17.4 |
| S22 at com, antenna state and reference state (dB) | at most -10 | -16.0, -13.6 | -12.9 | slow_hot, reference state | -12.7 |
| Reflection at com apart between the states | at most 0.1 | 0.059 | 0.065 | slow_cold | 0.052 |
| Loss apart between the states (dB) | at most 0.2 | 0.11 | 0.14 | slow_cold | 0.34 at fast_cold, open |
| Switching, 94 GHz envelope within 10% after a dicke edge (ns) | at most 20 | 0.56 | 0.86 | slow_hot | |
| Input P1dB at 77 GHz, antenna state (dBm) | at least 0 | above 10 | above 10 | every corner | |
| Supply current, either state (mA) | at most 3 | 1.40 | 2.05 | fast_cold | |
| Noise figure of switch and amplifier from ant at 94 GHz (dB) | at most 6.0 at tt, 8.5 | 6.20, open | 8.22 | slow_hot | 6.76 at tt and 8.91 at slow_hot, open |
| Rollett K and B1 of switch and amplifier, 1 to 200 GHz, both states | above 1 and 0 | 22.1, 0.00033 | 10.8, 0.00020 | fast_cold | |
| Drawn switch core: DRC, LVS, loss in band (dB) | zero, match, at most 2.0 | pass, pass, 1.55 | 1.87 | slow_hot | |
| Switch at the crossings: loss in band (dB), isolation (dB), match (dB) | 2.0, 20, -10 | | 1.96, 21.2, -11.0 | ss_bcs | |

Beside the rows, the frontend_noise bench prints the front end's gain at 94 GHz from the
selected source in each state, the offset between the states referred to the input (ant
terminated at die temperature) and the NETD with the switch's loss beside the
amplifier's alone:

| Corner | Gain, antenna / reference state (dB) | Offset (K) | NETD, front end / amplifier alone (K) |
|---|---|---|---|
| tt | 25.39 / 25.32 | 24.1 | 0.129 / 0.092 |
| slow_hot | 18.68 / 18.56 | 35.6 | 0.204 / 0.134 |
| slow_cold | 21.23 / 21.13 | 24.4 | 0.139 / 0.095 |
| fast_cold | 31.30 / 31.24 | 20.2 | 0.092 / 0.071 |

The insertion loss misses its 1.3 dB at tt after four attempts on the schematic (best
1.275 dB) and five on the drawn core: the coils of Q = 15 alone take 0.73 dB, and the
wiring and PCell metal at each arm's end hold about 30 fF more than a quarter-wave
section of 50 ohm allows, which a shunt coil resonates at some loss. The front end's
noise figure at tt follows it. With the wiring resistance, 0.2 dB more goes in the Metal4
plane between the shunt devices and the core's gnd pin (design notes, Dicke switch).

![Dicke switch S-parameters](doc/datasheet_switch.png)

The rows in `signoff/pending` are the input P1dB at 77 GHz and the stage 3 and 4
currents at ff_wcs (1.142 of PTAT against 1.12), the switch's rows above that are marked
open, the tool row for the bipolar terminals of the resistance-extracted netlist, and the
detector and the sequencer, which are not built yet. In that run (287 tests passed) the
verdicts were SIGNOFF PASS for `signoff/spelna.toml`, `signoff/spelna_core.toml`,
`signoff/spelna_spdt_core.toml` and `signoff/spelna_wiring_crossings.toml`, and SIGNOFF
OPEN for `signoff/spelna_crossings.toml`, `signoff/spelna_spdt.toml` and
`signoff/spelna_wiring.toml`, with everything that failed on the pending list.

The slow_hot mismatch row is judged with all of the wiring counted
(wiring_s21_mismatch_slow_hot, 20 samples on the band-only deck
`benches/sparam_band.sp`), and every sample finished.

The model's own figures and the NETD estimate, from the model bench in the same run:

| Figure (model) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gain at 94 GHz (dB) | 26.32 | 19.93 | 22.39 | 31.91 |
| Noise figure, 88 to 100 GHz (dB) | 4.80 | 6.42 | 4.90 | 3.64 |
| Input P1dB at 77 GHz (dBm) | -21.9 | -19.5 | -23.2 | -23.3 |
| Input P1dB at 94 GHz (dBm) | -23.6 | -17.6 | -21.1 | -29.9 |
| Settling after en rises (ns) | 79.8 | 71.6 | 140.7 | 86.7 |
| NETD of the LNA alone (K) | 0.093 | 0.135 | 0.096 | 0.072 |

The model's P1dB at 77 GHz lies 0.12 to 0.45 dB under the transistors' at tt,
slow_cold and fast_cold (-21.43, -23.06 and -22.90 dBm, which the p1db row judges), and
at slow_hot the transistors compress by less than 1 dB up to -20 dBm. NETD is 2 (T_scene + T_rec) / sqrt(B tau) from
`scripts/netd.py`, with a 300 K scene, B = 12 GHz and a 30 ms line less the model's
settling time. It is the LNA's alone. The front end's NETD with the switch's loss is in
the table of the Dicke switch above.

Eight planted faults are caught: a copied reference trim by ic3_ptat, swapped base
coils of stages 1 and 2 by S11, the trap bridge drawn on Metal5 by LVS, the stage 1
input line taken up to its DC block with one via cut a level by the noise figure with
the wiring counted, the stage 1 emitter drawn with one cut a level by the wiring
table's test, the stage 3 base drawn with a single row of Via1 on its bar by the
base path row with the wiring counted, the switch's reference feed tapped from the
wrong inverter (in layout and schematic alike) by the switch's loss row, and the
switch core's gnd pin left off its plane by LVS. The design notes in `doc/design_notes.rst`
give the sizing, the tuning, the bias cell, the crossings, the drawn core and its
wiring, the gain ledger, the reference temperature, the model and each design failure,
and `doc/design_review.rst` the review table.

### Bench times

Each bench's time for one corner, from `signoff sim CONFIG BENCH --corner C --samples
0` under `/usr/bin/time` at its slowest measured corner, on a machine shared with
other runs, so a quiet machine is faster. ngspice runs on one thread, so the user time
is the CPU time. The benches were timed before the transistors' paths and the ground
straps went in, which add 16 elements to a netlist of about 6000.

| Bench | Capacitance extracted (CPU s) | Wiring counted (CPU s) |
|---|---|---|
| tran94 | 162 (slow_cold) | 429 (slow_cold) |
| sparam | 17 | 29, 22 at ff_wcs and 25 at ss_bcs in `signoff/spelna_wiring_crossings.toml` |
| noise | 10 | 16 |
| p1db | 679 (fast_cold), 351 at ff_wcs in `signoff/spelna_crossings.toml` (its only corner there) | 808 (slow_cold, its only corner) |
| wakeup | 172 (tt) | 374 (slow_cold) |
| idle | 23 (slow_cold, 85 C) | 45 (slow_cold, 85 C) |
| idle_tone | 242 (fast_cold, 85 C, its only corner) | not judged |
| mirror | 33 a sample | 76 |
| headroom | | 70 (slow_cold) |
| sparam_band | | 30 a sample, 597 for the 20 samples at slow_hot |
| paths | | under 1 (tt, its only corner) |
| model | 776 (slow_cold, three decks at once) | |
| switch sparam (`signoff/spelna_spdt.toml`, spdt_sparam elsewhere) | 3 | 5 |
| switch noise (command, spdt_noise with the wiring) | 6 | 7 |
| frontend_noise (command) | 45 (fast_cold) | 72 (slow_hot) |
| switching | 94 (slow_hot) | not judged |
| switch p1db | 21 (slow_hot) | not judged |
| frontend_sparam | 29 (slow_hot) | not judged |

The sparam_band and paths rows were timed on the redrawn core, the two benches at
ff_wcs on the core before the retune for that crossing, and sparam at ss_bcs on the
committed coils, with the shell's `time` around `signoff sim`, before they joined CI. The switch's rows were
timed on its drawn core before the benches joined CI, with `/usr/bin/time` around
`signoff sim` at every corner, and give the slowest. No bench takes more
than 15 CPU-minutes a corner. The fresh clone's `bash .ci/run` of commit ca8cef7 (a clone
with a copy of the shared folder beside it and an empty HOME) took 16.1 minutes of wall
time on 8 cores with the seven configurations, against the 45 minutes that CI must stay
under and the specification's aim of 30. It passed 287 tests, gave the verdicts above
and caught all eight planted faults. The datasheet's generated tables come from that
run. The p1db and model benches at fast_cold are the longest single jobs.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | RF output into 50 ohm, DC blocked inside |
| vcc | supply | 1.14 to 1.26 V, through at most 0.5 ohm and 200 pH of supply wiring |
| gnd | ground | the Metal4 plane and every npn13G2 substrate terminal, with its pin on Metal4 at the top edge, where the plane meets the coils' ground |
| en | input | enable, 1.2 V CMOS level, high is on |
| iref | input | PTAT bias reference drawn out of the pin, 100 uA at 27 C (84 uA at -20 C, 119 uA at 85 C), at most 50 pF on the line |

The Dicke switch, `spelna_spdt ant com dicke vcc gnd`:

| Port | Direction | Function |
|---|---|---|
| ant | input | antenna, 50 ohm, DC-coupled and at 0 V through the switch's line, so a DC-grounded antenna is fine and no DC may be applied |
| com | output | to the amplifier's rfin, 50 ohm, at 0 V DC |
| dicke | input | 1.2 V CMOS, high selects the reference load, low the antenna |
| vcc | supply | 1.14 to 1.26 V, the switch's drivers and base current, at most 2.05 mA |
| gnd | ground | the core's Metal4 plane, with its pin on the top edge where the plane meets the coils' ground |

Its core has TopMetal1 pins on the top edge for shunt_antenna, com, gnd, shunt_reference
and arm_reference. `spice/spelna_spdt.sp` joins them through the coils and straps:
the antenna line, the antenna arm's shunt strap, its quarter-wave coil (Lquarter, 73.9 pH,
to com) and its shunt coil (Lshunt, 177 pH, to gnd) meet at ant, and the reference arm's
load strap, shunt strap and two coils meet the same way. The coils are the amplifier's
coil model (Q = 15 at 94 GHz with a drawn line's DC resistance).

The benches feed vcc through 0.5 ohm and 50 to 200 pH, and judge the stability rows at
both ends of that range. The reference pMOS M0 conducts the iref current in power-down
too, so the iref line does not slew when en rises. Every bench puts 50 pF on iref to
show that the wake-up time holds with the largest capacitance allowed.

The core has a TopMetal1 pin for each coil terminal (b1in, b1, e1, c1 and vc1 for
stage 1, and so on, and trap), all on its top edge in the order of the signal path, and
`spice/spelna.sp` joins them through the coils and the strap inductors. Each collector
pin and the pin of the next DC block (in2, in3, in4 and cout) are joined where the
collector coil lands. The ground pins gnd1 to gnd4, one beside each vc pin, are the
decoupling capacitors' bottom plates, and each must be joined to the coils' ground
where it leaves the core. The bias assumes the coils' DC resistance given below, which
is that of a drawn TopMetal2 line (2.2 mohm for each pH). The inductances are those of
`spice/spelna.sp`, net of the drawn straps at each end. Stages 3 and 4 reach gnd
through their emitter straps alone.

| Coil | Inductance (pH) | DC resistance (ohm) |
|---|---|---|
| Lb1, Lb2, Lb3, Lb4 | 92.2, 42.4, 82.8, 87.0 | 0.203, 0.093, 0.182, 0.191 |
| Le1, Le2 | 11.9, 11.2 | 0.026, 0.025 |
| Lc1, Lc2, Lc3, Lc4 | 52.6, 53.4, 45.5, 56.4 | 0.116, 0.117, 0.100, 0.124 |
| Ltrap | 542.7 | 1.194 |

Each 0.1 ohm more in Le1 or Le2 lowers its stage's current by about 1.2% (the 0.3 mV
that it drops at 3 mA over the thermal voltage, not simulated).

## Running it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run sim` | the main job: every bench at the typical corner, then the table of the rows judged there (rows judged only at other corners are named under it) |
| `bash .ci/run` | the tests, as CI runs them: netlists, pytest, `signoff run` on every configuration in signoff/, then the open items |

`.ci/run` installs what it uses (make, python3 and pip from apt where missing, then
`requirements.txt`) and takes the kit from `$PDK_ROOT` (default /opt/pdk). With the
set-up done, `make sim` (add `CORNER=slow_hot` for another corner) and `make test`
run the same steps directly. Other targets:

| Target | What it does |
|---|---|
| `make layout` | the netlists, the GDS of both cores in build/ and their pictures |
| `make crossings` | the shortest bench of each block (the amplifier's and the switch's) at the three crossings, once, outside CI |
| `make views` | the Touchstone files and the compiled model in build/views (see Views) |
| `make reference-temperature` | the stage currents with each bias reference 5 K warmer and 5 K cooler than modelled, at tt, slow_hot, slow_cold and fast_cold, once, outside CI |
| `make plots` | the datasheet plots in doc/ from the extracted core and the model (about 4 minutes) |
| `make datasheet-tables` | the datasheet's tables from the last run of `make test` |
| `make tuning` | the tuning search of the coils, which lowers the 77 GHz gain at ff_wcs while S21 with all of the wiring counted at slow_hot, tt and ss_bcs, S11, S22 where it is met, K, B1 and the noise figure keep their budgets (about 40 minutes) |
| `make tuning-report` | the committed coils at every corner, ss_bcs and ff_wcs with all wiring counted and on the capacitance extraction, and the strap sweep at slow_hot |
| `make sizing` | the one-device sweep behind the stage sizes |
| `make sizing-switch` | the one-device runs of Ron and Coff at 94 GHz behind the switch's shunt devices |

`make plots` runs the sparam and noise benches at tt, slow_hot and fast_cold and the
wakeup and model benches at tt, each with `signoff sim --samples 0` on the extracted core, keeps
each run's data in build/plots, and draws them with `scripts/datasheet_plots.py`:

| Plot | Run |
|---|---|
| `doc/datasheet_sparameters.png` | sparam, first run (coil_parallel 0, supply_l 50p), 60 to 130 GHz |
| `doc/datasheet_noise.png` | noise, 80 to 110 GHz |
| `doc/datasheet_wakeup.png` | wakeup at tt, stage currents for 300 ns after the first rising edge of en |
| `doc/datasheet_compression.png` | model at tt, gain against input power at 77 and 94 GHz from -40 to 0 dBm |
| `doc/datasheet_switch.png` | the switch's sparam bench (`signoff/spelna_spdt.toml`) at tt, slow_hot and fast_cold, both states, 60 to 130 GHz |

The project needs these tools from the machine image, and CI stops if one is missing:

- `signoff`, the sign-off command. It runs the benches at every corner, judges each
  row of the specification and prints a verdict as its last line. Only SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed is on the list of
  open items in `signoff/pending`.
- ngspice, OpenVAF, xschem, KLayout, Magic, Netgen and the IHP SG13G2 kit. The layout script
  runs under `$PYTHON_EXE` where it is set, else under `python3` with the klayout
  package from `requirements.txt`.

## Views

`make views` writes what an integrator takes away into build/views. It takes about
10 minutes, most of it the model bench at four corners in turn.

| File | Contents |
|---|---|
| `spelna_tt.s2p`, `spelna_slow_hot.s2p`, `spelna_slow_cold.s2p`, `spelna_fast_cold.s2p` | S-parameters of the whole amplifier at each corner of signoff/spelna.toml |
| `spelna.osdi` | the Verilog-A model `va/spelna.va` compiled by OpenVAF |
| `spelna_tt.mod`, `spelna_slow_hot.mod`, `spelna_slow_cold.mod`, `spelna_fast_cold.mod` | the model's card at each corner, fitted by the model bench |

Each Touchstone file is a 2-port in 50 ohm with port 1 at rfin and port 2 at rfout, as
real and imaginary parts from 1 to 200 GHz in steps of 0.5 GHz (399 rows). It comes
from the touchstone bench (`benches/touchstone.sp`), which `signoff sim` runs on the
extracted core with its coils and straps from `spice/spelna.sp`, with the kit models,
supply and temperature of the corner. The coils take the series model (coil_parallel =
0), vcc is fed through 0.5 ohm and 100 pH, en is held high through 50 ohm, and iref
draws the PTAT reference with 50 pF on its line. The files are small-signal at that
bias, so they hold no noise, compression or wake-up, which the model covers. No row reads the
bench, so `signoff run` leaves it out and `make test` is unchanged. The target checks
that each file has the option line `# Hz S RI R 50` and 399 frequency rows before it
copies it.

`make views` was run on the committed coils, at commit ca8cef7.
It wrote the four Touchstone files, the compiled model and the model cards of all four
corners. No figure read back from the view files is given here.

The model has the pins rfin, rfout, vcc, gnd and en, in that order, and no iref pin:
it stands for the macro fed with its PTAT reference at the corner of its card. Each
card names its model after its corner. In ngspice:

```
.include build/views/spelna_tt.mod
Nlna rfin rfout vcc 0 en spelna_tt
.control
pre_osdi build/views/spelna.osdi
...
.endc
```

or put `osdi build/views/spelna.osdi` in .spiceinit in place of `pre_osdi`. The
design notes (Behavioural model) give the model's equations and how the model bench
fits each card to block simulations of the extracted amplifier at its corner, and
the datasheet gives what the model covers.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells lna_stage_nm, lna_stage_gain and lna_bias |
| `spice/` | spelna_core (the core), spelna (the core with its coils), spelna_spdt_core and spelna_spdt (the Dicke switch's core and the switch with its coils), spelna_frontend (the switch and the amplifier), and the joined forms of stage_paths and spdt_paths for the configurations that extract capacitance alone |
| `layout/` | the KLayout scripts that draw the amplifier's core and the switch's core (`make layout`), the module of drawing primitives that they share, and the arithmetic of their wiring tables |
| `va/` | the Verilog-A model of the whole macro |
| `benches/` | one ngspice deck for each bench, the supply and reference they share, in `benches/model` the decks of the model bench, and in `benches/spdt` the switch's and the front end's decks |
| `scripts/` | the P1dB, settling and switching measurements run after the p1db, wakeup and switching benches, the switch's and the front end's noise benches, the bias cell's headroom bench on the core extracted with its resistance, the model bench and its fit, the radiometer's NETD from the model's noise figure and wake-up time, the datasheet's plots and tables, and the main job's table of one corner |
| `tests/` | pytest tests of the measurements, the headroom bench, the model fit, the NETD script, the datasheet's plots and tables, the tuning score, the main job's table, the drawn core's wiring table, the stage transistors' paths and the bench that reads them, which build their own input records or read them from `tests/cases/`, and the planted faults in `tests/faults/` |
| `sizing/` | the one-device sweeps behind the stage sizes and the switch's shunt devices, and the tuning search |
| `signoff/` | the sign-off configurations of the whole amplifier, of the drawn core, of the crossings, of the cores extracted with their wiring resistance at the locked corners and at ff_wcs, of the switch with the front end and of the switch's drawn core, the specification's locked rows and the open items |
| `doc/` | the datasheet with its generated tables and plots, the design notes and the review table |
