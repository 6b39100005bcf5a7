# SPELNA

SPELNA is a 94 GHz low-noise amplifier hard macro in IHP SG13G2 for a Dicke
passive-imaging radiometer. Four common-emitter npn13G2 stages give more than 15 dB
of gain from 88 to 100 GHz between 50 ohm ports. A bias cell mirrors the chip's PTAT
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
51670 um2 (206.1 um by 250.7 um). Every RF strap runs on TopMetal1 over a Metal4 ground
plane that reaches the top edge, every RF junction that is not joined on TopMetal1 is a
full via array, vcc is a TopMetal1 bus and the mirror has its own supply line from the
pin. Each stage's decoupling capacitor returns to the coils' ground through a strap and
a pin of its own (gnd1 to gnd4), and the emitters of stages 3 and 4 through theirs.

The runs count the wiring as follows:

| Configurations | Extraction of the core | Each stage transistor's path to its pins | Straps and ground returns |
|---|---|---|---|
| `signoff/spelna.toml`, `signoff/spelna_core.toml`, `signoff/spelna_crossings.toml` (sign-off) | capacitance | joined, `spice/stage_paths_joined.inc` | series inductors of their drawn length and width over the plane |
| `signoff/spelna_wiring.toml` | capacitance and wiring resistance, each via cut at the kit's value | in series, from `build/spelna_core_paths.inc` | the same inductors |

The extraction with resistance ties each npn13G2 to its net's port node, so it holds
no wiring between a stage transistor's bars and its pins. `make layout` writes those
twelve paths (base, emitter and collector of each stage) from its wiring table to
`build/spelna_core_paths.inc`, and `spice/spelna.sp` puts them in series at the
transistor's terminals through the subcircuit stage_paths, so `signoff/spelna_wiring.toml`
counts every piece of the drawn wiring. The gap in the tool stands in `signoff/pending`
as a row whose reason starts with 'tool:'. `tests/test_stage_paths.py` checks that the
include matches the table and that each configuration takes exactly one definition.

![The drawn core](doc/spelna_core_layout.png)

## Results

The figures below come from one run of `make test` in the working tree on 8 cores
(`signoff run` on the four configurations in signoff/, side by side), except where a
row names the fresh clone's run of `bash .ci/run` (the same circuit, with more time
for the p1db and idle benches). The worst column gives the corner where the figure is
worst. The datasheet (`doc/datasheet.rst`) gives every row at every corner.

| Row | Limit | tt | Worst | Corner |
|---|---|---|---|---|
| Transient gain at 94 GHz (dB) | at least 15 | 23.0 | 17.7 | slow_hot |
| S21, 88 to 100 GHz (dB) | at least 15 | 21.20 | 15.56 | slow_hot |
| S21 over 20 mismatch samples (dB) | at least 15 | | 20.46 | tt sample 5 |
| S21 over 20 mismatch samples at slow_hot (dB, own row) | at least 15 | | 15.01 | slow_hot sample 5 |
| S21 at the crossings (dB, own row) | at least 15 | | 14.13, open | ss_bcs |
| S11, 88 to 100 GHz (dB) | at most -7 | -9.6 | -9.2 | fast_cold |
| S22, 88 to 100 GHz (dB), stretch | at most -10 | -11.8 | -10.9 | fast_cold |
| Rollett K, 1 to 200 GHz | at least 1 | 18.9 | 13.2 | fast_cold |
| B1, 1 to 200 GHz | at least 0 | 0.00033 | 0.00021 | fast_cold |
| Noise figure at 94 GHz (dB) | at most 8, stretch 6.5 at tt | 4.78 | 6.47 | slow_hot |
| Input P1dB at 77 GHz (dBm) | at least -25 | above -20, a lower bound (fresh clone) | -21.3 | fast_cold (fresh clone) |
| Settling after en rises (ns) | at most 500, own budget 250 | 115.4 | 259.4, budget open | slow_cold |
| Settling at the crossings (ns, own row) | at most 250 | | 133.7 | ss_bcs |
| Powered-down current at 85 C (uA) | at most 2 | 0.128 | 0.479 | fast_cold |
| Supply power (mW) | at most 37 at tt | 18.76 | | |
| Stage currents over PTAT (own rows) | 0.95 to 1.05 | 1.004 to 1.014 | 0.960 | slow_cold |
| Stage currents over PTAT at the crossings (own rows) | 0.88 to 1.12 | | 1.142, open | ff_wcs |
| Mean stage currents over 20 samples (mA, own rows) | 3, 3, 4, 4 within 5% | 3.059, 2.979, 4.097, 4.063 | | tt |
| Stage current spread, sigma over mean | none | 0.088 to 0.127 | | tt, 20 samples |
| Drawn core: DRC, LVS, S21 (dB) | zero errors, match, at least 15 | pass, pass, 21.20 | 15.56 | slow_hot |
| Verilog-A model's gain at 94 GHz against the extracted transistors (dB) | at most 1 | 0.029 | 0.029 | tt |

With the wiring resistance extracted (`signoff/spelna_wiring.toml`, same run):

| Row | Limit | tt | Worst | Corner |
|---|---|---|---|---|
| Transient gain at 94 GHz (dB) | at least 15 | 22.7 | 17.3 | slow_hot |
| S21, 88 to 100 GHz (dB) | at least 15, budget 16 at slow_hot and 20 at tt | 21.02 | 15.29, budget open | slow_hot |
| S11, 88 to 100 GHz (dB) | at most -7 | -9.9 | -9.6 | fast_cold |
| Rollett K and B1, 1 to 200 GHz | at least 1 and 0 | 29.1, 0.00040 | 19.6, 0.00027 | fast_cold |
| Noise figure at 94 GHz (dB) | at most 8, budget 7.3 at slow_hot | 4.82 | 6.55 | slow_hot |
| Input P1dB at 77 GHz (dBm) | at least -25 | | -20.6 (fresh clone) | slow_cold |
| Settling after en rises (ns) | at most 500 | 105.9 | 135.9, no figure at slow_cold | slow_hot |
| Powered-down current at 85 C (uA) | at most 2 | 0.128 (fresh clone) | 0.479 (fresh clone) | fast_cold |
| Supply power (mW) | at most 37 | 19.11 | 21.41 | fast_cold |
| Stage currents over PTAT | 0.95 to 1.05 | 1.030 to 1.033 | 1.043 | fast_cold |
| Drop from the vcc pin to a mirror source (mV) | at most 5 | | 2.42 | slow_hot |
| Drop from the vcc pin to an rsil (mV) | at most 15 | | 9.60 | slow_hot |
| Mirror Vds above vdsat (mV) | at least 30 | | 31.4 | slow_cold |
| Cut switch drop (mV) | at most 15 | | 11.4 | slow_cold |

Before the redraw the same configuration gave -13.3 dB of S21, -12.7 dB of transient
gain and 19.6 dB of noise figure at slow_hot, and stage currents from 0.79 to 1.14 of
PTAT (design notes, Wiring resistance). The extraction with resistance ties each
npn13G2 to its net's port node, so no run puts the wiring from a stage transistor to
its pins in series. `make layout` prints the resistance of every path from its cuts
and squares and each DC path's current against its capacity, and
`tests/test_wiring.py` holds them to their budgets (at most 0.30 ohm in an emitter
path, 1.36 ohm in a base path and 1.07 ohm in a collector path).

The rows in `signoff/pending` are the ones that the redrawn core misses, each with
its best figure: S21 at ss_bcs (14.13 dB), the stage 3 and 4 currents at ff_wcs
(1.142 of PTAT against 1.12), the 250 ns settling budget at slow_cold (259.4 ns), the
16 dB budget for S21 at slow_hot with resistance (15.29 dB), and settling and power
at slow_cold with resistance, where the wakeup bench's window shows no settled
current. In the fresh clone's run of `bash .ci/run` (exit 0 after 59.8 minutes on 8
cores, 212 tests passed) the verdicts were SIGNOFF PASS for `signoff/spelna_core.toml`
and SIGNOFF OPEN for `signoff/spelna.toml`, `signoff/spelna_crossings.toml` and
`signoff/spelna_wiring.toml`, everything that failed being on the pending list, and
all six planted faults were caught. With the resistance extracted the idle bench
takes more than 30 CPU-minutes a corner and the p1db bench about 45, so CI runs well
past the 30 minutes that the specification aims at. The longest jobs have not yet
been shortened, and no check was dropped.

The model's own figures and the NETD estimate, from the model bench in the run of
`make test` above:

| Figure (model) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gain at 94 GHz (dB) | 23.07 | 17.74 | 19.86 | 27.21 |
| Noise figure, 88 to 100 GHz (dB) | 4.80 | 6.48 | 4.91 | 3.59 |
| Input P1dB at 77 GHz (dBm) | -19.8 | -17.1 | -20.7 | -21.6 |
| Input P1dB at 94 GHz (dBm) | -20.5 | -15.4 | -19.5 | -22.9 |
| Settling after en rises (ns) | 101.5 | 127.0 | 255.8 | 89.9 |
| NETD of the LNA alone (K) | 0.093 | 0.137 | 0.096 | 0.071 |

NETD is 2 (T_scene + T_rec) / sqrt(B tau) from `scripts/netd.py`, with a 300 K scene,
B = 12 GHz and a 30 ms line less the model's settling time. It is the LNA's alone:
the Dicke switch in front of it comes later and will add its loss.

Five planted faults are caught: a copied reference trim by ic3_ptat, swapped base
coils of stages 1 and 2 by S11, the trap bridge drawn on Metal5 by LVS, the stage 1
input line taken up to its DC block with one via cut a level by the noise figure with
the resistance extracted (8.45 dB at slow_hot), and the stage 1 emitter drawn with one
cut a level by the wiring table's test. The design notes in `doc/design_notes.rst`
give the sizing, the tuning, the bias cell, the crossings, the drawn core and its
wiring, the reference temperature, the model and each design failure, and
`doc/design_review.rst` the review table.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | RF output into 50 ohm, DC blocked inside |
| vcc | supply | 1.14 to 1.26 V, through at most 0.5 ohm and 200 pH of supply wiring |
| gnd | ground | the Metal4 plane and every npn13G2 substrate terminal, with its pin on Metal4 at the top edge, where the plane meets the coils' ground |
| en | input | enable, 1.2 V CMOS level, high is on |
| iref | input | PTAT bias reference drawn out of the pin, 100 uA at 27 C (84 uA at -20 C, 119 uA at 85 C), at most 50 pF on the line |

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
is that of a drawn TopMetal2 line (2.2 mohm for each pH). Stages 3 and 4 reach gnd
through their emitter straps alone.

| Coil | Inductance (pH) | DC resistance (ohm) |
|---|---|---|
| Lb1, Lb2, Lb3, Lb4 | 79.8, 43.9, 91.7, 88.4 | 0.176, 0.097, 0.202, 0.194 |
| Le1, Le2 | 11.0, 13.8 | 0.024, 0.030 |
| Lc1, Lc2, Lc3, Lc4 | 66.0, 48.3, 45.9, 62.3 | 0.145, 0.106, 0.101, 0.137 |
| Ltrap | 525.5 | 1.156 |

Each 0.1 ohm more in Le1 or Le2 lowers its stage's current by about 1.2% (the 0.3 mV
that it drops at 3 mA over the thermal voltage, not simulated).

## Running it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run sim` | the main job: every bench at the typical corner, then the table of results |
| `bash .ci/run` | the tests, as CI runs them: netlists, pytest, `signoff run` on every configuration in signoff/, then the open items |

`.ci/run` installs what it uses (make, python3 and pip from apt where missing, then
`requirements.txt`) and takes the kit from `$PDK_ROOT` (default /opt/pdk). With the
set-up done, `make sim` (add `CORNER=slow_hot` for another corner) and `make test`
run the same steps directly. Other targets:

| Target | What it does |
|---|---|
| `make layout` | the netlists, the GDS of the core in build/ and its picture |
| `make crossings` | the shortest bench of each block at the three crossings, once, outside CI |
| `make views` | the Touchstone files and the compiled model in build/views (see Views) |
| `make reference-temperature` | the stage currents with each bias reference 5 K warmer and 5 K cooler than modelled, at tt, slow_hot, slow_cold and fast_cold, once, outside CI |
| `make plots` | the datasheet plots in doc/ from the extracted core and the model (about 4 minutes) |
| `make datasheet-tables` | the datasheet's tables from the last run of `make test` |
| `make tuning` | the tuning search of the coils on the core extracted with its wiring resistance (about 20 minutes) |
| `make tuning-report` | the score, the strap sweep at slow_hot and ss_bcs of the committed coils on that extraction |
| `make sizing` | the one-device sweep behind the stage sizes |

`make plots` runs the sparam and noise benches at tt, slow_hot and fast_cold and the
wakeup and model benches at tt, each with `signoff sim --samples 0` on the extracted core, keeps
each run's data in build/plots, and draws them with `scripts/datasheet_plots.py`:

| Plot | Run |
|---|---|
| `doc/datasheet_sparameters.png` | sparam, first run (coil_parallel 0, supply_l 50p), 60 to 130 GHz |
| `doc/datasheet_noise.png` | noise, 80 to 110 GHz |
| `doc/datasheet_wakeup.png` | wakeup at tt, stage currents for 300 ns after the first rising edge of en |
| `doc/datasheet_compression.png` | model at tt, gain against input power at 77 and 94 GHz from -40 to 0 dBm |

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

`make views` has not been run on the redrawn core, so no figure read back from its
files is given here.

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
| `spice/` | spelna_core (the core) and spelna (the core with its coils) |
| `layout/` | the KLayout script that draws the core (`make layout`), and the arithmetic of its wiring table |
| `va/` | the Verilog-A model of the whole macro |
| `benches/` | one ngspice deck for each bench, the supply and reference they share, and in `benches/model` the decks of the model bench |
| `scripts/` | the P1dB and settling measurements run after the p1db and wakeup benches, the bias cell's headroom bench on the core extracted with its resistance, the model bench and its fit, the radiometer's NETD from the model's noise figure and wake-up time, and the datasheet's plots and tables |
| `tests/` | pytest tests of the measurements, the headroom bench, the model fit, the NETD script, the datasheet's plots and tables, the tuning score and the drawn core's wiring table, which build their own input records or read them from `tests/cases/`, and the planted faults in `tests/faults/` |
| `sizing/` | the one-device sweep behind the stage sizes and the tuning search |
| `signoff/` | the sign-off configurations of the whole amplifier, of the drawn core, of the crossings and of the core extracted with its wiring resistance, the specification's locked rows and the open items |
| `doc/` | the datasheet with its generated tables and plots, the design notes and the review table |
