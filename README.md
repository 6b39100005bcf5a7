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
             Le1         Le2    Ltrap    Q3, Q4 emitters to gnd through 5 pH returns
 iref ─┐
 en ───┴── lna_bias ── vb1..vb4, each into its stage base through 2 kohm rppd
```

## Results

Every figure below comes from the schematic (the leaf cells with estimated wire loads)
in one run of `signoff run signoff/spelna.toml`, the run that CI makes. The mean stage
currents come from `signoff sim signoff/spelna.toml mirror --corner tt` after the
project's own rows for them were added. These runs predate
the drawn core. The core is now drawn and passes its own configuration
(`signoff/spelna_core.toml`, extracted, see the design notes), but the rows below have
not been rerun on it. The worst column gives the corner where the figure is worst.

| Row | Limit | tt | Worst | Corner |
|---|---|---|---|---|
| Transient gain at 94 GHz (dB) | at least 15 | 24.0 | 17.7 | slow_hot |
| S21, 88 to 100 GHz (dB) | at least 15 | 22.2 | 15.9 | slow_hot |
| S21 over 20 mismatch samples (dB) | at least 15 | | 20.5 | tt sample 5 |
| S11, 88 to 100 GHz (dB) | at most -7 | -16.4 | -12.6 | fast_cold |
| S22, 88 to 100 GHz (dB), stretch | at most -10 | -9.97 | -7.6 | fast_cold |
| Rollett K, 1 to 200 GHz | at least 1 | 17.1 | 10.0 | fast_cold |
| B1, 1 to 200 GHz | at least 0 | 0.00038 | 0.00024 | fast_cold |
| Noise figure at 94 GHz (dB) | at most 8, stretch 6.5 at tt | 4.53 | 6.26 | slow_hot |
| Input P1dB at 77 GHz (dBm) | at least -25 | -20 or more | -20.4 | slow_cold |
| Settling after en rises (ns) | at most 500 | 102 | 150 | slow_hot |
| Powered-down current at 85 C (uA) | at most 2 | 0.033 | 0.114 | fast_cold |
| Supply power (mW) | at most 37 at tt | 18.6 | | |
| Stage current spread, sigma over mean | none | 0.106 to 0.115 | | tt, 20 samples |
| Mean stage currents over 20 samples (mA) | 3, 3, 4, 4 within 5% (own rows) | 2.97, 2.97, 3.95, 4.05 | | tt, 20 samples |
| Verilog-A model against transistors (dB) | at most 1 | not built | | |

The P1dB bench finds no 1 dB compression up to -20 dBm at tt, slow_hot and fast_cold,
so -20 dBm is a lower bound there. The same run reports a 77 GHz gain of 10 to 13 dB
against 17.7 to 28.6 dB at 94 GHz, and an idle current of at most 0.12 uA with a
-20 dBm 77 GHz tone at the input. The open items that CI prints are in
`signoff/pending`. The design notes in `doc/design_notes.rst` give the sizing, the
bias cell and each design failure, and `doc/design_review.rst` the review table.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC blocked inside |
| rfout | output | RF output into 50 ohm, DC blocked inside |
| vcc | supply | 1.14 to 1.26 V, through at most 0.5 ohm and 200 pH of supply wiring |
| gnd | ground | also every npn13G2 substrate terminal |
| en | input | enable, 1.2 V CMOS level, high is on |
| iref | input | PTAT bias reference drawn out of the pin, 100 uA at 27 C (84 uA at -20 C, 119 uA at 85 C), at most 50 pF on the line |

The benches feed vcc through 0.5 ohm and 50 to 200 pH, and judge the stability rows at
both ends of that range. The reference pMOS M0 conducts the iref current in power-down
too, so the iref line does not slew when en rises. Every bench puts 50 pF on iref to
show that the wake-up time holds with the largest capacitance allowed.

The core has a pin for each coil terminal (b1in, b1, e1, c1 and vc1 for stage 1, and so
on, and trap), and `spice/spelna.sp` joins them through the coils. Stages 3 and 4 reach
gnd through a 5 pH emitter return coil each (`lreturn`), which stands for the via stack
and strap until the core is drawn.

## Running it

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash .ci/run sim` | the main job: every bench at the typical corner, then the table of results |
| `bash .ci/run` | the tests, as CI runs them: netlists, pytest, `signoff run` on every configuration in signoff/, then the open items |

`.ci/run` installs what it uses (make, python3 and pip from apt where missing, then
`requirements.txt`) and takes the kit from `$PDK_ROOT` (default /opt/pdk). With the
set-up done, `make sim` (add `CORNER=slow_hot` for another corner), `make test` and
`make sizing` run the same steps directly.

The project needs these tools from the machine image, and CI stops if one is missing:

- `signoff`, the sign-off command. It runs the benches at every corner, judges each
  row of the specification and prints a verdict as its last line. Only SIGNOFF PASS
  is signed off. SIGNOFF OPEN means that everything that failed is on the list of
  open items in `signoff/pending`.
- ngspice, xschem and the IHP SG13G2 kit.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the leaf cells lna_stage_nm, lna_stage_gain and lna_bias |
| `spice/` | spelna_core (the core) and spelna (the core with its coils) |
| `layout/` | the KLayout script that draws the core (`make layout`) |
| `benches/` | one ngspice deck for each bench, and the supply and reference they share |
| `scripts/` | the P1dB and settling measurements run after the p1db and wakeup benches |
| `tests/` | pytest tests of those measurements, which build their own input records, and the planted layout fault |
| `sizing/` | the one-device sweep behind the stage sizes |
| `signoff/` | the sign-off configurations of the whole amplifier and of the drawn core, the specification's locked rows and the open items |
| `doc/` | design notes and the review table |
