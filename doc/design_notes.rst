SPELNA design notes
===================

SPELNA is four common-emitter npn13G2 stages between 50 ohm ports, biased by one
cell from the chip's PTAT reference. Stages 1 and 2 are degenerated and sized for
noise and power match at 3 mA each. Stages 3 and 4 are plain gain stages at 4 mA
each. Every coil is a lumped inductor of Q = 15 outside the drawn core, joined to it
through strap inductors that stand for the drawn lines. These notes record how the
sizes were chosen and what went wrong on the way. Every figure names the run that
made it and says whether it comes from the schematic or the extracted core. Unless a
figure says otherwise, it comes from the sign-off run of ``make test`` on the
extracted core (``signoff run`` on ``signoff/spelna.toml``,
``signoff/spelna_core.toml``, ``signoff/spelna_crossings.toml`` and
``signoff/spelna_wiring.toml``). The first three extract the core with its
capacitance, and the last with its wiring resistance as well.

Device sizing
-------------

We swept one npn13G2 at 94 GHz against its emitter multiple Nx and collector current
with ``make sizing`` (``sizing/device_sweep.py``, table in ``build/sizing/table.txt``).
The emitter is fed by a current source and bypassed, so each point sits at its
current without a search. The card is valid up to Nx = 10 and 3 mA an emitter, and
the sweep stays inside that. The device alone has K below 1 at every point, so the
gain column is MSG.

.. list-table:: One npn13G2 at 94 GHz (``make sizing``, schematic)
   :header-rows: 1

   * - Corner
     - Nx
     - Ic (mA)
     - MSG (dB)
     - NFmin (dB)
     - Zopt (ohm)
   * - tt
     - 4
     - 4.0
     - 11.62
     - 2.56
     - 74.6 + j63.4
   * - tt
     - 6
     - 3.0
     - 10.12
     - 2.31
     - 50.4 + j52.7
   * - tt
     - 8
     - 3.0
     - 9.37
     - 2.26
     - 37.1 + j42.1
   * - tt
     - 10
     - 3.0
     - 8.75
     - 2.24
     - 29.3 + j34.9
   * - slow_hot
     - 4
     - 4.0
     - 10.36
     - 3.30
     - 70.5 + j57.7
   * - slow_hot
     - 6
     - 3.0
     - 8.90
     - 2.99
     - 47.4 + j47.4
   * - slow_hot
     - 8
     - 3.0
     - 8.17
     - 2.93
     - 34.9 + j37.6

We chose these sizes:

- Stages 1 and 2 are Nx = 6 at 3 mA. The real part of Zopt is 50.4 ohm at tt and
  47.4 ohm at slow_hot, so the noise match needs no real-part transformation. NFmin
  is within 0.1 dB of the sparser devices, which lose 0.8 to 1.4 dB of MSG.
- Stages 3 and 4 are Nx = 4 at 4 mA (1 mA an emitter). They give 1.5 dB more MSG
  than Nx = 6 at the same current, and their higher output resistance puts the load
  line near 100 ohm for compression at 77 GHz.

Matching and tuning
-------------------

The coils, the coupling capacitors and the supply decoupling are tuned together on
the whole amplifier by ``make tuning`` (``sizing/rf_tuning.py``). It runs
S-parameters at the four corners, ss_bcs and ff_wcs with both coil forms, .noise at 94
GHz at tt and slow_hot, and an AC run of the 77 GHz tone's drive at the bases of stages
3 and 4. It lowers the 77 GHz gain at ff_wcs while S21 and S11 in the band, S22 where
it is met, the noise figure, K and B1 from 1 to 200 GHz and the drive at the other
corners keep their budgets (see Compression at ff_wcs). S21 at ss_bcs is held with all
of the wiring counted, at 15 dB with 0.1 dB to spare. The search is a differential evolution with a
fixed seed and a fixed number of generations. ``make tuning-report`` reruns the score
and the strap sweep of the committed values.

Each coil is an inductor of Q = 15 at 94 GHz. Its DC resistance is that of a drawn
TopMetal2 line, 2.2 mohm for each pH, and the rest of its 94 GHz loss sits in a
resistor that a small inductor bypasses below the band, the way skin effect does.
The bias cell sees only the DC resistance (0.026 ohm in Le1 and 0.025 ohm in Le2),
so the reference emitter resistors no longer stand for any coil loss. The stability
rows also run the parallel form of the same coil, which keeps the DC resistance.
The two forms differ only in an inductance and a capacitance, so they share one DC
matrix and one operating point (Mismatch with all of the wiring counted).

The kit's extraction gives no inductance, so every strap from a device or plate to its
core pin is a series inductor in ``spice/spelna.sp``, of its drawn length and width.
Each strap is TopMetal1 1.83 um over the Metal4 plane (technology LEF: Metal4 at 3.88
um, 0.45 um thick, TopMetal1 at 6.16 um), and its inductance an um is the microstrip
formula for its W/d at that height (Pozar, Microwave Engineering, section 3.8), with L
= Z0/c in air. It gives 0.33 pH an um for the 3 um straps, 0.28 pH for 4 um and 0.16
pH for the 9.3 um emitter straps of stages 1 and 2. Until the plane reached the top
edge the rule took a height of 9.7 um (0.55 to 0.65 pH an um), which the self-inductance
of a straight bar (Grover, Inductance Calculations) had matched. Besides the straps
from each device to its pin, three kinds of line are straps:

- the line from each collector to the next DC block, which is the collector strap to
  the c pin and then the in strap (or cout) from the same coil terminal to the block,
- the return of each stage's decoupling capacitor, its own strap from the bottom
  plate to its gnd pin,
- the emitter returns of stages 3 and 4, which take the strap model with no loss.

The coils are tuned with this rule and each stage's own ground strap (see Gain with
all of the wiring counted).

Each coil is the tuned inductance less the straps at its ends, and Lb1 also takes up
the rfin strap.

.. list-table:: Coils in ``spice/spelna.sp``, net of the drawn straps (pH)
   :header-rows: 1

   * - Coil
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 4
   * - Base
     - 92.2
     - 42.4
     - 82.8
     - 87.0
   * - Emitter
     - 11.9
     - 11.2
     - 2.2 (strap)
     - 2.2 (strap)
   * - Collector
     - 52.6
     - 53.4
     - 45.5
     - 56.4

- The input DC block is 31.6 fF in stages 1 and 2 and 17.0 fF in stages 3 and 4 (an
  AC run at tt). Each is the series capacitor of its stage's input match, so its size
  is a tuning value rather than a short at 94 GHz. The output DC block is 38 fF.
- Each collector coil returns to vcc through 12 ohm of rsil and 0.46 pF of cap_cmim.
  The resistor damps the supply loop that the four coils share.
- Stages 3 and 4 carry a 3.4 kohm rppd across their collector coil. Without it, the
  parallel coil form left K below 1 (see the failures below).
- The branch at the input of stage 3 (543 pH and its 8 um strap to gnd through
  19.6 fF) resonates near 49 GHz. At 77 and 94 GHz it is a shunt inductance, which
  with the 17 fF coupling capacitor forms a high-pass section. With the stagger of
  the four collector tunings it holds the 77 GHz gain 8.4 to 20.4 dB below the 94 GHz
  gain over the four corners and 11.0 dB below at ff_wcs, with all wiring counted
  (the report of ``make tuning`` for the committed coils). The branch keeps the name
  trap, but it is no longer a notch.

Before the core was redrawn for its wiring resistance, the coils were tuned on the
schematic with wire loads, then raised 7% together on the capacitance-extracted core
to centre the band between the capacitor corners. That core gave 16.70 dB of S21 at
slow_hot and 15.39 dB at ss_bcs. Those figures rested on a line from each collector to
the next DC block with no inductance and on a core whose wiring resistance no run saw.

The redrawn core moved the band down. With the old coils, the core extracted with its
resistance peaked at 88 GHz at slow_hot and gave 14.19 dB of S21 there and 19.62 dB at
tt (``signoff sim signoff/spelna_wiring.toml sparam``). ``make tuning`` now tunes the
coils on that extraction (``signoff extract signoff/spelna_wiring.toml``, then
``sizing/rf_tuning.py --extracted``), where the leaf capacitors are fixed. A quick
sweep (the series coil at 50 pH of supply wiring, on a 1 GHz grid) scores each
candidate. We made three attempts at the plan's budgets for this extraction (16 dB at
slow_hot and 20 dB at tt), recorded in the table below (the search's own report of its
best values, quick sweep).

.. list-table:: Tuning attempts on the core extracted with its resistance (S21 least, dB, quick sweep)
   :header-rows: 1

   * - Attempt
     - slow_hot
     - tt
     - ss_bcs
     - slow_hot, straps x0.5
     - slow_hot, straps x1.5
   * - Base and collector coils scaled together (0.88, 0.91, 0.94)
     - 14.82 at best
     -
     -
     -
     -
   * - Search, 8 generations of 12 from the old coils
     - 16.08
     - 20.88
     -
     - 14.12
     - 15.82
   * - Search with the tt budget in the score, 6 generations
     - 16.25
     - 20.44
     -
     - 13.34
     - 15.99
   * - Search with ss_bcs and the straps at x0.5 in the score, 6 generations
     - 15.88
     - 21.67
     - 13.85
     - 16.14
     - 15.51

The first two searches met both budgets but lost 2 to 3 dB when every strap was half
its estimate, because the band then moved up past 100 GHz. The committed coils come
from the third, which holds the straps in either direction. ss_bcs peaks at 15.15 dB
at 94 GHz there, so no tuning puts its whole band above 15 dB. The redrawn core has
about 0.8 dB less gain at slow_hot than the figure of the old core, from the
collector lines' inductance and the drawn wiring. The sign-off figures of the
coils of that time were in Results at every corner. They were replaced by the retune
with every piece of wiring counted (Gain with all of the wiring counted).

A coil with the same inductance and Q at 94 GHz but half its loss in series and half
in shunt, with its self-resonance at 250 GHz, gave 15.05 dB at slow_hot on the old
core (a copy of the sparam deck with that coil, series form only). We have not rerun
it on the redrawn core.

Bias and wake-up
----------------

The chip draws its PTAT reference out of iref through M0, a diode-connected pMOS of
two units of W/L = 40/1 um. The gate line reaches M1 to M4 (6, 6, 8 and 8 units)
through a 140 kohm rppd filter with 4 pF of cap_cmim to vcc. With the gate
capacitance of the mirror, the corner from the iref current to a stage current is
120 kHz at tt (98 kHz at slow_hot and 144 kHz at fast_cold, from an AC run of a copy
of the mirror deck with a small current beside the reference, schematic). It keeps noise on the
chip's reference line out of the stage currents. Each output reaches its reference
node through a pMOS switch (Mcut1 to Mcut4, 40 um of W/L = 5/0.3 um fingers for each
mirror unit). Each reference is an Nx = 1 npn13G2 with an rppd base resistor and an rppd
emitter resistor, decoupled by 1.5 pF, and feeds its stage base through the stage's
2 kohm rppd.

In power-down the switches open and an nMOS clamps each reference node to gnd. M0
keeps carrying the bench reference and nothing else loads the gate line, so the
filter resistor carries no current and the gate line stays at its operating voltage.
There is no switch at iref, and an external capacitance on the line does not have to
slew. The port table allows up to 50 pF on iref, and every bench puts 50 pF there.
The switches have L = 0.3 um because their leakage at 85 C sets the powered-down
current. Switches of L = 0.13 um drew 1.8 uA with fast_cold's transistors in a short
copy of the mirror deck with en low, when the switches were half their present width.

When en rises, the switches close and M1 to M4 go from their linear region into
saturation. That moves charge onto the gate line, which sits 36 mV from its settled
value 5 ns after the edge at slow_cold, and iref also moves by a few millivolts as the
supply drops. The same edge starts a one-shot (193 kohm rppd, 1.7 pF delay and minimum
sg13_lv gates) that closes a transmission gate across the filter resistor (8 um nMOS
and 16 um pMOS, L = 0.13 um) for 200 to 310 ns, so the gate line and iref settle
together through M0 in tens of nanoseconds.
The wake-up rests on the pulse lasting longer than about 100 ns, and on no capacitance
ratio. We ran copies of the previous 3 us wakeup deck at slow_cold with smaller delay
capacitors (the first of them is also the source of the 36 mV above). A 177 ns pulse
gave 98 ns of settling and a 107 ns pulse 105 ns, against 91 ns with the drawn 298 ns
pulse, and left 0.7% and 1.7% at 250 ns against 0.4%. An nMOS discharges the delay
node while en is low, so the one-shot re-arms after any power-down, however short.

Each stage runs at about ten times its reference current. The emitter resistor and a
base resistor larger than ten times the stage feed set the ratio together. The base
resistor gains on the stage feed as beta falls (hot, and wcs transistors), which
makes up for the stage's larger internal emitter drop and its self-heating, so the
currents follow PTAT. The base resistor sets the balance between the slow and fast
corners and the emitter resistor the level. With the redrawn core both were fitted at
the four corners in the mirror bench on the core extracted with and without its wiring
resistance, to 54 ohm and 31 kohm for stages 1 and 2 and 86 ohm and 41 kohm for
stages 3 and 4 (``signoff sim`` of the mirror bench on ``signoff/spelna.toml`` and
``signoff/spelna_wiring.toml``, three rounds). The base resistor is folded in ten
segments of equal length.

The mirror units were 20/1 um. With the supply on its own line, the headroom bench put
M3 and M4 at slow_cold 0.177 V from source to drain against a vdss of 0.198 V, so
they ran 21 mV inside their triode region, and the cut switches dropped 19 mV. In
one-device runs of sg13_lv_pmos at each unit's current, vdss at slow_cold is 0.197 V
for 20/1 um, 0.156 V for 40/1 um, 0.139 V for 60/1 um and 0.132 V for 40/0.5 um.
Units of 40/0.5 um, which keep the gate area, widened the spread of the stage
currents over the corners to 13% (stages 3 and 4 at 1.10 of PTAT at slow_hot),
because their output conductance moves the ratio with the reference's Vbe. The
units are 40/1 um and the switches twice their former width. The headroom bench then
gives 29.7 mV above vdss at slow_cold and 11.3 mV across the cut switches, before the
last trim (the sign-off figures are in Results at every corner).

.. list-table:: Stage currents (mirror bench, core extracted with capacitance, fresh clone's run of bash .ci/run)
   :header-rows: 1

   * - Corner
     - ic1 (mA)
     - ic2 (mA)
     - ic3 (mA)
     - ic4 (mA)
     - ic1_ptat
     - ic3_ptat
   * - tt
     - 3.014
     - 3.013
     - 4.055
     - 4.054
     - 1.005
     - 1.014
   * - slow_hot
     - 3.630
     - 3.630
     - 4.863
     - 4.863
     - 1.014
     - 1.019
   * - slow_cold
     - 2.451
     - 2.450
     - 3.237
     - 3.237
     - 0.969
     - 0.960
   * - fast_cold
     - 2.544
     - 2.542
     - 3.409
     - 3.409
     - 1.005
     - 1.010

The ptat columns are each current over 3 or 4 mA times (T + 273.15)/300.15 at the
simulator's temperature. Stage 2 follows stage 1 and stage 4 follows stage 3 within
0.1%. The rows ic1_ptat to ic4_ptat hold all four between 0.95 and 1.05 at every
corner, and stages 3 and 4 come closest to a limit at slow_cold.

The ratio still rests on the absolute value of rppd, because iref comes from outside
and nothing cancels rppd's spread. We budget it. At tt transistors, wcs and bcs rppd
alone move stages 1 and 2 by +3.3% and -3.4% and stages 3 and 4 by +5.0% and -5.2%
(copies of the mirror deck at tt with the resistor corner changed, schematic, before
the last trim). The locked corners pair wcs rppd with ss transistors and bcs with ff,
where the two work against each other. At ff_wcs they add, and stages 3 and 4 run
9.7% above PTAT. The crossing rows hold 12%, the 5% of the locked corners and up to
7% for rppd.

.. list-table:: Wake-up (wakeup bench, core extracted with capacitance, fresh clone's run of bash .ci/run)
   :header-rows: 1

   * - Corner
     - Long power-down (ns)
     - Short power-down (ns)
     - Worst stage
   * - tt
     - 99.9
     - 77.1
     - ic3, long
   * - slow_hot
     - 88.7
     - 73.4
     - ic2, long
   * - slow_cold
     - 157.2
     - 92.4
     - ic3, long
   * - fast_cold
     - 113.2
     - 79.2
     - ic3, long
   * - ss_bcs
     - 94.4
     - 69.5
     - ic2, long
   * - ff_wcs
     - 107.9
     - 84.0
     - ic3, long
   * - ff_hot
     - 107.9
     - 59.5
     - ic3, long

With all of the wiring counted the wakeup bench gives 85.9 ns at tt, 82.6 ns at
slow_hot, 153.7 ns at slow_cold and 95.9 ns at fast_cold (same run).

Each figure is the time from the 50% point of the en edge until every collector
current stays within 2% of its settled value. The wakeup bench holds en high for 3 us
after each edge, with steps of at most 0.5 ns. ``scripts/settle.py`` fits one
exponential to each current's averages over the three thirds of the last 400 ns of a
window and judges the current against where that exponential ends up. A run fails
when a sample strays more than 0.05% from the fit, when the last 200 ns alone fit to
another value, or when that value lies more than 0.5% from the last sample. The tail
left after the one-shot has a time constant near 2.2 us and lies within 0.13% of the
settled value at the end of each window. On the schematic the one-shot lasts 251 ns
at tt, 306 ns at slow_hot, 298 ns at slow_cold, 203 ns at fast_cold, 207 ns at
ss_bcs, 301 ns at ff_wcs and 210 ns at ff_hot (read from the gate drive of the
transmission gate in a copy of an earlier wakeup deck that also saves that node, at
the half-swing crossings).

Until this method, the script took the settled value at the end of an 800 ns window
and accepted a current still moving 0.1% over its last 200 ns. Judged against the
fitted end point, the core with a 4/8 um transmission gate settled in 305.3 ns at
slow_cold (307.8 ns with resistance), because the gate is barely on there and the gate
line followed iref through it with a time constant near 100 ns. Lengthening the
one-shot does not help, since the 2% crossing falls inside the pulse. On copies of the
extracted netlist at slow_cold, a gate twice as wide gave 187.3 ns and four times as
wide 124.0 ns. We drew it twice as wide, the first attempt, which gives 157.3 ns at
slow_cold (153.5 ns with resistance, ``signoff sim`` of the wakeup bench). At
slow_cold with resistance the mirror keeps 31.4 mV of headroom and the stage currents
stay at 0.97 to 0.99 of PTAT.

The idle bench at 85 C gives 0.128 uA at tt, 0.036 uA at slow_hot and slow_cold and
0.479 uA at fast_cold with a quiet input (the same with all wiring counted, within
0.001 uA). The idle_tone bench adds a -20 dBm 77 GHz tone at the input at fast_cold and
85 C and gives 0.481 uA, so the tone does not turn the stages on. The switches'
leakage sets the fast_cold figure.

Stage-current spread
--------------------

The kit draws each npn13G2's area with a 10% sigma whatever its Nx, and the area
also scales its capacitances. A stage current goes with the ratio of its stage's
area to its reference's, so the spread of about 10% is the kit's, and neither a
larger stage nor a larger reference reduces it. Only DC degeneration in the stage
emitter would, and that costs gain at 94 GHz and headroom at 1.14 V, so we have none
beyond the coils' 0.04 ohm. The design takes the spread as it is. The mirror trims
only the means, the rows ic1_mean to ic4_mean hold the mean over 20 samples at tt
within 5%, and the RF rows hold every sample (s21_mismatch at tt, and
wiring_s21_mismatch_slow_hot at slow_hot with all of the wiring counted).

.. list-table:: Stage currents over 20 mismatch samples at tt (extracted with capacitance, fresh clone's run of bash .ci/run)
   :header-rows: 1

   * - Stage
     - Mean (mA)
     - Sigma over mean
   * - 1
     - 3.004
     - 0.109
   * - 2
     - 3.054
     - 0.115
   * - 3
     - 4.017
     - 0.131
   * - 4
     - 4.136
     - 0.099

The mean of 20 samples has a standard error near 2.5% at this spread, so each mean
row sits about two standard errors wide of a centred trim. Over the 20 samples at tt
S21 runs from 22.95 to 24.26 dB on the capacitance extraction, and at slow_hot with all
wiring counted from 15.37 to 16.58 dB (Mismatch with all of the wiring counted).

Cold corners
------------

The idle and wakeup benches run HBTs at zero current, where self-heating can stall
ngspice. Both ran to the end at slow_cold and fast_cold, in the sign-off run at their
corner settings (idle at 85 C) and by hand at -20 C for idle, with
``method=gear reltol=1e-4`` (``rshunt=1e12`` has joined them since, see the failures below). Some runs (wakeup and idle at fast_cold) log "temperature
limiting function received NaN" once at the operating point. ngspice then completes
dynamic gmin stepping, and the figures repeat from run to run.

.. list-table:: Idle current by hand at each corner's own temperature (first circuit, schematic)
   :header-rows: 1

   * - Corner
     - idle_ua
     - idle_tone_ua
     - Run time (s)
   * - slow_cold, -20 C
     - 0.00017
     - 0.0028
     - 150
   * - fast_cold, -20 C
     - 0.0031
     - 0.0074
     - 121
   * - tt, 27 C
     - 0.0025
     - 0.0097
     - 133

Results at every corner
-----------------------

The table gives the RF figures at each corner of the core with its coils and straps,
extracted with its capacitance (the sign-off configurations) and with all of its
wiring counted (``signoff/spelna_wiring.toml``), from the fresh clone's run of ``bash .ci/run`` named
in the README, which gives every row with its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 94 GHz (dB)
     - S21 least (dB)
     - S11 greatest (dB)
     - S22 greatest (dB)
     - NF (dB)
     - K least
     - Input P1dB at 77 GHz (dBm)
   * - tt
     - 26.3 (25.1 with all wiring)
     - 23.78 (22.73)
     - -13.3 (-13.2)
     - -10.7 (-11.2)
     - 4.75 (4.96)
     - 16.9 (29.3)
     - -21.43
   * - slow_hot
     - 19.9 (18.7)
     - 17.33 (16.21)
     - -13.7 (-14.0)
     - -12.1 (-12.7)
     - 6.39 (6.67)
     - 29.0 (53.4)
     - above -20
   * - slow_cold
     - 22.4 (21.2)
     - 19.77 (18.74)
     - -13.0 (-13.2)
     - -11.3 (-11.8)
     - 4.86 (5.09)
     - 15.5 (28.8)
     - -23.06 (-21.80)
   * - fast_cold
     - 32.1 (30.8)
     - 29.50 (27.71)
     - -10.6 (-10.7)
     - -9.4 (-10.1)
     - 3.61 (3.76)
     - 11.3 (14.1)
     - -22.90

Figures in brackets count all of the wiring. The wiring costs 1.12 dB of S21 at
slow_hot and 0.28 dB of noise figure. "Above -20" means that the gain falls by less
than 1 dB up to the bench's highest power. The p1db bench with all wiring counted runs
at slow_cold alone. S22 is missed at fast_cold alone, on the capacitance extraction.

.. list-table:: Stage currents over PTAT (mirror bench, the same run)
   :header-rows: 1

   * - Corner
     - Stages 1, 2
     - Stages 3, 4
     - Stages 1, 2, all wiring
     - Stages 3, 4, all wiring
   * - tt
     - 1.005
     - 1.014
     - 1.014 to 1.015
     - 1.015 to 1.016
   * - slow_hot
     - 1.014
     - 1.019
     - 1.018
     - 1.011 to 1.013
   * - slow_cold
     - 0.968 to 0.969
     - 0.960
     - 0.976 to 0.977
     - 0.959 to 0.960
   * - fast_cold
     - 1.005
     - 1.010 to 1.011
     - 1.019 to 1.020
     - 1.015

With the wiring counted, stages 3 and 4 at slow_cold sit at 0.959 to 0.960 of PTAT, against
0.954 before the redraw, because their emitter paths fell from 0.304 to 0.253 ohm.
The wake-up figures are under Bias and wake-up.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the three crossings
in ``signoff/spelna_crossings.toml``: ss transistors with bcs resistors and
capacitors at 85 C and 1.14 V (ss_bcs), ff transistors with wcs ones at -20 C and
1.26 V (ff_wcs), and ff transistors at 85 C and 1.14 V (ff_hot). slow_cold is a
locked corner. The same configuration holds the stage currents, the wake-up and S21
at the crossings, and the input P1dB at 77 GHz at ff_wcs, as rows of our own, which CI
runs. ``signoff/spelna_wiring_crossings.toml`` holds S21 at ss_bcs and K and B1 at
ss_bcs and ff_wcs with all of the wiring counted. The figures below come from the sign-off runs of those configurations
in the fresh clone's run of ``bash .ci/run`` named in the README, K and S11 from the
sparam runs. ``make crossings`` has not been run on the current core, so the crossings'
idle current is not given.

.. list-table:: Crossings (extracted with capacitance)
   :header-rows: 1

   * - Crossing
     - S21 least (dB)
     - S11 greatest (dB)
     - ic1_ptat
     - ic3_ptat
     - Settling (ns)
     - K least
     - Input P1dB at 77 GHz (dBm)
   * - ss_bcs
     - 16.61 (15.14 with all wiring)
     - -12.1
     - 0.965
     - 0.954
     - 94.5
     - 17.5 (30.2 with all wiring)
     -
   * - ff_wcs
     - 30.80
     - -12.7
     - 1.080
     - 1.142
     - 107.9
     - 7.37 (10.3 with all wiring)
     - -28.77
   * - ff_hot
     - 27.16
     - -10.9
     - 0.986
     - 1.000
     - 108.0
     - 17.8
     -

Stages 3 and 4 run 14.2% above PTAT at ff_wcs, against the rows' 12%, which stands in
``signoff/pending``. The reference resistors were refitted for both extractions at the
locked corners, where stage 3 runs at 0.960 at slow_cold, so a lower trim trades this
crossing for that row. bcs capacitors put the pass band at its highest at ss_bcs, so
S21 there is least at 88 GHz, and the wiring resistance takes 1.47 dB of it. The input
P1dB at ff_wcs is missed, as the next part tells.

Compression at ff_wcs
~~~~~~~~~~~~~~~~~~~~~

The crossing_p1db_77 row runs the p1db bench at ff_wcs and holds it to the
specification's -25 dBm. With the coils landed before it, the bench gave -29.98 dBm
there (``signoff sim signoff/spelna_crossings.toml p1db --corner ff_wcs``), against
-24.59 dBm at fast_cold, the worst locked corner.

- **Where it compresses.** Copies of the p1db deck with every collector and base
  saved put the compression in stages 3 and 4, whose base swing at 77 GHz nears the
  thermal voltage (21.8 mV at -20 C). At ff_wcs and -30 dBm their bases swing 61 and
  74 mV, where fast_cold reached 50 and 42 mV only at -25 dBm. Stage 4's 77 GHz output
  current is then near its bias current. With the coils of attempt 2 below, base feed
  and reference base resistors of stages 3 and 4 a quarter as long moved the
  compression at -25 dBm by 0.07 dB only, so the bias feed is not the cause.
- **Why ff_wcs.** Every coupling and decoupling capacitor is cap_cmim, 10% larger at
  wcs, and most of them sit in the series and tank resonances that set the pass band's
  lower skirt. On the capacitance extraction at fast_cold, each DC block of stages 2 to
  4 made 22% larger alone raised the 77 GHz gain by 2.2 to 2.7 dB, the four decoupling
  capacitors together by 1.9 dB, and the DC blocks, trap and output capacitor together
  by 8.5 dB (landed coils). The trap capacitor alone moved it by less than 0.01 dB.
  Fast transistors at -20 C and 1.26 V add their gain on top.
- **Proxy.** ``make tuning`` takes the 77 GHz gain at ff_wcs and the tone's drive at the
  bases of stages 3 and 4 from AC runs, because the bench takes about 6 CPU-minutes.
  The drive (dB over the source's EMF) was 9.3 and 11.4 dB at ff_wcs with the landed
  coils, against 2.4 and 1.3 dB at fast_cold.

We made seven attempts, the first five on copies of the tuning deck, with the figures
that the search's own report gives (quick sweeps, both coil forms, and the full sweeps
for 6 and 7), and ran the p1db bench on the candidates named. The records of attempts
2, 4, 6 and 7 are in ``signoff/out_of_reach``, named by the row's out_of_reach.

.. list-table:: Attempts at the input P1dB at ff_wcs
   :header-rows: 1

   * - Attempt
     - P1dB at ff_wcs (dBm)
     - S21 at slow_hot, all wiring (dB)
     - Held back by
   * - Landed coils
     - -29.98
     - 16.33
     -
   * - 1. Coils searched with the drive at the bases of stages 3 and 4 at ff_wcs and
       fast_cold in the score
     - about -25.1 (1.03 dB of compression at -25 dBm, 1.5 ns transients of a copy)
     - 16.25
     - S11 of -6.21 dB at fast_cold, against the specification's -7 dB
   * - 2. The same with S11 held at -10 dB (-8.5 dB at the fast corners) and S22 at the
       three corners where it is met
     - -24.93 (``signoff sim`` on a copy)
     - 15.75
     - the 16 dB budget row at slow_hot
   * - 3. DC blocks of stages 2 to 4 and the decoupling capacitors 1.5 times larger, base
       and collector coils shortened by their lost reactance
     - drive at stage 4's base 5.1 dB before any search
     - 15.65
     - the spread of that drive from fast_cold to ff_wcs fell from 10.1 to 8.7 dB only,
       as the skirt grew less steep. Not pursued
   * - 4. Trap capacitor moved to the input of stage 4 (drawn on a copy, DRC and LVS
       clean), coils searched
     - -25.85 (``signoff sim`` on the copy)
     - 15.76
     - no better than the coils alone
   * - 5. Output DC block and the DC blocks of stages 3 and 4 searched with the coils
     - 77 GHz gain at ff_wcs 19.02 dB against 19.24 dB with the coils alone
     - 16.14
     - 0.22 dB was not worth a redrawn core
   * - 6. ``make tuning`` from the best of a search that held every budget, with ss_bcs
       held on the capacitance extraction alone (commit 4927546)
     - -25.82 (fresh clone's run)
     - 16.17
     - crossing_wiring_s21: 13.48 dB at ss_bcs with all wiring counted, against 15 dB
   * - 7. ``make tuning`` with ss_bcs held at 15.1 dB with all wiring counted, twice,
       from the coils landed before attempt 6 (committed)
     - -29.09 after the first run, -28.77 after the second (``signoff sim``)
     - 16.21
     - crossing_wiring_s21, 15.14 dB at ss_bcs

Attempts 1 to 6 lowered the 77 GHz gain at ff_wcs by moving the pass band's lower skirt
up. Between attempt 2 and attempt 6 each dB of P1dB at ff_wcs cost about 0.5 dB of S21
at slow_hot with all wiring counted, where both corners have wcs capacitors. At ss_bcs
bcs capacitors put the band at its highest, and slow transistors at 85 C give the least
gain, so the same skirt reached 88 GHz there. ff_wcs and ss_bcs lie at the two ends of
the capacitor corners, and the 77 GHz gain at ff_wcs falls only as far as the skirt at
ss_bcs leaves 88 GHz above 15 dB with all of the wiring counted. With that held, the
two runs of attempt 7 reach -28.77 dBm, 1.21 dB above the coils landed before attempt 6
and 3 dB short of attempt 6. The second run's score still fell by 0.12 in its last
generation, so a longer search may add a few tenths of a dB, not the 3.8 dB that the
row needs. The 77 GHz drive at the bases of stages 3 and 4 at ff_wcs is
5.7 and 8.5 dB (report of ``make tuning``, capacitance extraction). The row stays in
``signoff/pending`` as out of reach at -28.77 dBm. At the four locked corners the input
P1dB is -23.06 dBm at worst (slow_cold), -21.43 dBm at tt and -22.90 dBm at fast_cold,
and at slow_hot the gain falls less than 1 dB up to -20 dBm, so the bench gives -20 dBm
as a lower bound there.

Schematics
----------

The three leaves, ``xschem/lna_stage_nm.sch``, ``xschem/lna_stage_gain.sch`` and
``xschem/lna_bias.sch``, are drawn with wires. The stages read left to right from the
input DC block through the base, the device and the emitter to the collector and its
coil return. The bias cell is drawn in titled groups (REFERENCE DIODE, REFERENCE
FILTER, MIRROR, DRAIN SWITCHES, REFERENCES, BASE FEEDS, DECOUPLING AND CLAMPS, ENABLE,
ONE-SHOT), with the four stages as four columns from mirror to base feed. The matched
mirror units are instance arrays (``M1[5:0]`` and so on), which netlist as separate
devices, each with its own mismatch draw. When the pages were drawn with wires, each
new netlist was compared with the one before, device by device with its nets, and
they were equal apart from the array names. LVS of the drawn core matched, and the
mirror bench on the schematic (``signoff sim ... mirror --corner tt --samples 0
--schematic``) gave the same four currents.

Drawn core
----------

The core is drawn by ``layout/spelna_core.py``, a KLayout script that places the
kit's SG13_dev PCells one at a time and draws the metal between them. ``make layout``
writes ``build/spelna_core.gds``, the picture ``doc/spelna_core_layout.png``, the
LVS schematic ``build/spelna_core.spice`` (``spice/spelna_core.sp`` followed by the
three leaf netlists) and the wiring table ``build/spelna_core_wiring.txt``. The device
sizes sit together at the top of the script and follow the leaf netlists. The script
draws through one ``Drawing`` object of ``layout/drawing.py``, which holds the kit's
setup, the via rules and the generic primitives (boxes, via arrays, towers, stacks,
resistors, capacitors and their plates), so that each layout script keeps its shapes
apart from the others'. Every length is drawn on the kit's 5 nm grid. The stages and
the RF path are drawn first and the bias cell last. The core is 218.1 um by 258.4 um
(56365 um2).

.. image:: spelna_core_layout.png

At 94 GHz the wiring is part of the circuit. A cut of Via1 to Via4 is 9 ohm, TopVia1
2.2 ohm and TopVia2 1.1 ohm, and Metal1 to Metal5 are 0.088 to 0.11 ohm a square (the
kit's parasitic tables), while 1/gm of a 3 mA stage is 8.6 ohm. The core is drawn to
these rules:

- Every RF strap runs on TopMetal1 (0.018 ohm a square) from its device or plate to
  its pin on the top edge. The DC blocks and the collector decoupling capacitors have
  their top plates on TopMetal1, so their straps join the plates with no via at all.
- Each terminal of a stage transistor reaches TopMetal1 through full via arrays, and
  its Metal2 and higher levels keep 1.5 um from the other terminals' metal, because at
  94 GHz the capacitance at the base and collector costs more gain than their last
  tenths of an ohm. The base's Metal1 is drawn out below its bar to a tower under the
  device, whose strap rises at the left. The emitter's own Metal2 is drawn out sideways
  into wings with Metal3 and Metal4 stacked over it, and Metal4 and Metal5 cover the
  device above it under the emitter strap. The collector's Metal1 takes three rows of
  Via1 above its bar into a Metal2 plate only as tall as its current needs, which rises
  in a small tower at the right, so no emitter metal lies on Metal3 over it.
- Each bottom plate (DC blocks, trap, output block, decoupling capacitors) reaches
  its TopMetal1 strap through a TopVia1 array beside its capacitor.
- A Metal4 ground plane covers the core up to its top edge, under every strap, and is
  cleared 0.6 um around every other net's Metal4 and 3 um around the stage
  transistors' base and collector towers.
- vcc is a TopMetal1 bus 8 um wide from the pin on the left edge, under the four
  collector rsil. The mirror has a TopMetal1 line of its own from the same pin, over
  its source track, with a stack from each source riser.
- Every DC path is sized for two thirds of the kit's current density at its current
  at 85 C and 1.26 V, and wires wider than 1.4 um take at least two cuts.

The four stages sit side by side along the top edge. Each stage's pins run, left to
right, in (the input DC block's top plate), bNin (its bottom plate), b, e, c, vc and a
gnd strap. Each collector and the next DC block meet outside the core, where the
collector coil lands, so the line between them is two straps that ``spice/spelna.sp``
models. The trap capacitor of stage 3 sits between b3in and b3, its top plate bridged
to the b3in strap on TopMetal1. Each collector decoupling capacitor lies under its vc
pin, reaching under the next stage. The ground strap of each stage lands on a tab of
that capacitor's bottom plate, which is a net of its own (gnd1 to gnd4), so each
stage's decoupling returns to the coils' ground through its own strap. The plane has
its own pin on Metal4 at the top edge.

.. list-table:: Core pins
   :header-rows: 1

   * - Pins
     - Edge
     - Metal
   * - b1in b1 e1 c1 vc1 gnd1, in2 b2in b2 e2 c2 vc2 gnd2, in3 b3in trap b3 e3 c3 vc3 gnd3, in4 b4in b4 e4 c4 vc4 gnd4, cout
     - top, left to right
     - TopMetal1
   * - gnd
     - top
     - Metal4
   * - rfin, vcc
     - left
     - TopMetal1
   * - rfout
     - right
     - TopMetal1
   * - en, iref
     - left
     - Metal2

Each collector rsil lies on its side in a row under the reference capacitors. Those of
stages 1 and 2 are 9 um wide and 15.5 um long, and those of stages 3 and 4 13 um wide
and 23.0 um long, all 13.05 ohm on the kit's model (typical, 27 C). Each end then takes
22 or 31 Via1 cuts for the stage's highest current at 85 C (5.6 or 7.4 mA). Its vc end rises to TopMetal2, which runs up to a tab of the decoupling
capacitor's top plate, and its vcc end rises to the TopMetal1 bus.

The bias cell is as before in its arrangement. The mirror pMOS are one row of 30
units, now of W/L = 40/1 um in two fingers of 20 um, with a dummy at each end, and the
switches Mcut1 to Mcut4 (240, 240, 320 and 320 um of W/L = 5/0.3 um fingers) lie in a
row of their own just under it, each drawn as two halves with an NWell tie between
them so that no part of it lies more than 20 um from a tie. Each reference npn13G2
sits 13 um below its stage transistor, in the same orientation, with its emitter
resistor under it and its base resistor folded in ten beside it. Both ends of the
emitter resistor take a Via1 row across its 10 um width, and its ground end a tower
into the plane.

The reference current enters on M0's drain track from the left edge and leaves it at
M0. The filter resistor and M0's gates meet M0's drains at the far end of that track,
where it carries no current, so the gate line sees M0's drain voltage (see the
failures below).

The straps below become series inductors in ``spice/spelna.sp``, each of its drawn
length and width (see Matching and tuning).

.. include:: spelna_core_straps.rst

The two tables of straps and wiring below are written by ``make layout`` into
``doc/spelna_core_straps.rst`` and ``doc/spelna_core_wiring.rst``, so they always show
the committed drawing.


Wiring resistance
-----------------

The sign-off configurations extract the core with its capacitance alone, as the kit
notes advise. ``signoff/spelna_wiring.toml`` extracts the same GDS with its wiring
resistance as well (``parasitics = "rc"``, each via cut at the kit's value) and holds
the specification's rows at the four locked corners as rows of its own: S21, S11, K,
B1, the noise figure, the 94 GHz transient gain, settling, the powered-down current,
power and the four stage currents over PTAT at every corner, and the input P1dB at
77 GHz at slow_cold. Its headroom bench (``scripts/mirror_headroom.py``) reads the
bias cell's operating point from the same netlist: the drop from the vcc pin to every
mirror source and to the vcc end of every collector rsil at slow_cold and slow_hot,
and at slow_cold the least Vds above vdsat (the PSP model's vdss) over the mirror
units M1 to M4 and the largest Vds of a cut switch finger.

Before the redraw, this configuration on the core as it then stood (``signoff run
signoff/spelna_wiring.toml`` on the committed core, before any change) gave these
figures against the capacitance extraction's:

.. list-table:: The earlier core extracted with its wiring resistance
   :header-rows: 1

   * - Row
     - Capacitance only (sign-off run of that core)
     - With resistance, worst corner
   * - S21, 88 to 100 GHz (dB)
     - 22.53 tt, 16.70 slow_hot
     - -13.31 (slow_hot), -1.85 at best
   * - 94 GHz transient gain (dB)
     - 18.8 slow_hot
     - -12.74 (slow_hot)
   * - Noise figure at 94 GHz (dB)
     - 5.95 slow_hot
     - 19.56 (slow_hot), 10.75 at best
   * - Stage currents over PTAT
     - 0.956 to 1.029
     - 0.790 (stage 4, slow_hot) to 1.139 (stage 1, fast_cold)
   * - Settling after en rises
     - 80.5 ns
     - no value: ic1 still moved 0.9% over the last 200 ns of its 800 ns window
   * - S11, K, B1, idle current, P1dB at 77 GHz
     - met
     - met (S11 -12.3 dB, idle 0.243 uA, P1dB -20 dBm at slow_cold)

The single-corner runs that first showed it gave -6.96 dB of S21 at tt, -13.31 dB and
7.97 dB of S22 at slow_hot, 19.56 dB of noise figure at slow_hot, and 0.854 and 0.851
for stages 3 and 4 at slow_cold. The headroom bench, run on that core, put the mirror
sources 85 mV below the pin at slow_cold (110 mV at slow_hot), the vcc ends of the
rsil 166 mV below it, the M4 units 89 mV inside their triode region and the cut
switches at 17 mV.

The causes were one via cut a level in every RF stack (29.5 ohm from rfin to the
input DC block, 39 ohm from c1 to the stage 2 DC block, 21 ohm from vc1 to its
decoupling plate), a 2 um Metal2 supply bus 171 um long with its pin at the far left,
and DC paths up to 12 times over the kit's current density. The drawing rules of the
section above mend each of them.

The layout script keeps a table of every path's resistance from its cuts and squares,
and of each DC path's current against its capacity, and ``make layout`` prints it and
writes it to ``build/spelna_core_wiring.txt``. ``tests/test_wiring.py`` holds every
path to its budget (0.3 ohm for each base path, 0.2 ohm for the emitter paths of
stages 1 and 2 and each plate, 0.26 ohm for the emitter returns of stages 3 and 4 and
1.1 ohm for each collector path, 0.5 and 1.5 ohm before the redraw of Gain with all of
the wiring counted), holds every DC path to two thirds of the LEF density and two cuts
under any wire wider than 1.4 um, and fails when a path is missing from the table. Its
budgets are typed into the test, apart from the script's.

.. include:: spelna_core_wiring.rst

All of the wiring counted
-------------------------

The resistance-extracted netlist ties every npn13G2 to its net's port node
(``Xstage3_XQ1 c3 b3 e3 gnd npn13g2 nx=4``), while MOSFETs and resistors keep their
terminal nodes. So the wiring from a stage transistor's Metal1 base and collector bars
and its Metal2 emitter to its pin, which the wiring table holds, was in no run. ``make
layout`` now writes those twelve paths from the table to
``build/spelna_core_paths.inc`` as the subcircuit stage_paths, whose first line names
its generator, and ``spice/spelna.sp`` puts stage_paths between each transistor's
terminals and its pins. ``signoff/spelna_wiring.toml`` includes that file, and the
configurations that extract capacitance alone include
``spice/stage_paths_joined.inc``, which joins each terminal to its pin. The gap stands
in ``signoff/pending`` as a row whose reason starts with 'tool:'.

The same include on the landed core, before any other change (``signoff sim
signoff/spelna_wiring.toml BENCH --samples 0``), gave the starting point below,
beside the review's runs on copies of that core.

.. list-table:: The landed redrawn core with its transistors' paths
   :header-rows: 1

   * - Run
     - Figure
   * - sparam at slow_hot, as landed
     - S21 15.29 dB
   * - sparam at slow_hot, with the twelve paths
     - S21 13.99 dB
   * - sparam at tt, with the twelve paths
     - S21 19.69 dB
   * - noise at slow_hot, with the twelve paths
     - NF 6.91 dB (6.55 dB as landed)
   * - mirror at slow_cold, with the twelve paths
     - stage currents 0.958 to 0.979 of PTAT
   * - sparam at slow_hot, as landed, 6.06 pH more in each stage's return (review)
     - S21 14.98 dB
   * - sparam at slow_hot, as landed, twenty mismatch samples (review)
     - 14.74 to 16.04 dB over the 18 that finished, three under 15 dB

The plan's path budgets were too loose for this. A Q = 15 coil of 45 to 92 pH has
only 1.8 to 3.6 ohm of loss at 94 GHz, so the 1.36 ohm of base wiring of stage 3 takes
its base coil from Q = 15 to about 11, and 1.5 ohm was allowed.

Two more pieces of the wiring are now in the runs:

- **Ground returns.** Each decoupling capacitor's bottom plate is a net of its own
  (gnd1 to gnd4) that reaches the coils' ground only through its own 13.6 um by 4 um
  TopMetal1 strap and pin, with its own strap inductor in ``spice/spelna.sp`` and its
  resistance in the extraction. The four straps were one shared inductor of a quarter
  of one strap's before. The Metal4 plane, which holds the bias cell and the substrate
  taps, reaches the top edge, where its pin meets the coils' ground. The emitters of
  stages 3 and 4 return through their own straps as before.
- **Strap inductance from the stack.** The plane now runs under every strap up to the
  top edge, so each TopMetal1 strap is a line 1.83 um over Metal4 (technology LEF).
  Its inductance an um is the microstrip formula for its W/d at that height, 0.33 pH
  an um at 3 um, 0.28 at 4 um and 0.16 at 9.3 um, where the first drawing's 9.7 um
  gave 0.55 to 0.65.

With all of the wiring counted the landed core gave the figures below (the fresh
clone's run of ``bash .ci/run`` on that core). The redraw and retune that won the gain
back are in Gain with all of the wiring counted.

.. list-table:: Both extractions at the four corners (capacitance / all wiring counted)
   :header-rows: 1

   * - Corner
     - S21, 88 to 100 GHz (dB)
     - Noise figure at 94 GHz (dB)
     - Transient gain at 94 GHz (dB)
     - Stage currents over PTAT, all wiring counted
   * - tt
     - 22.27 / 20.17
     - 5.15 / 5.56
     - 24.7 / 22.3
     - 1.010 to 1.013
   * - slow_hot
     - 16.16 / 14.04
     - 6.81 / 7.36
     - 18.6 / 16.3
     - 1.004 to 1.016
   * - slow_cold
     - 18.49 / 16.45
     - 5.27 / 5.71
     - 20.9 / 18.7
     - 0.954 to 0.975
   * - fast_cold
     - 27.89 / 25.47
     - 3.94 / 4.26
     - 30.0 / 27.5
     - 1.009 to 1.019

At slow_hot the gain went as follows (``signoff sim`` of the sparam bench, and for
the strap rule a copy of that run's deck):

.. list-table:: S21 at slow_hot, least from 88 to 100 GHz
   :header-rows: 1

   * - Core and count
     - S21 (dB)
     - Change (dB)
   * - Landed, resistance extracted, no transistor paths
     - 15.29
     -
   * - The twelve transistor paths in series
     - 13.99
     - -1.30
   * - Own ground strap for each stage, plane under the straps, strap rule at 1.83 um
     - 14.04
     - +0.05
   * - The same with the 9.7 um strap rule
     - 13.64
     - -0.40
   * - The same with the ground straps of no length
     - 13.75
     - -0.29

The strap sweep of the tuning report (``sizing/rf_tuning.py --report-only
--extracted``, all wiring counted) gives 13.88 dB at slow_hot with every strap at half
its estimate and 13.94 dB at one and a half times, against 14.04 dB, and 12.90 dB at
ss_bcs.

Each stage's own return strap costs stability where nothing damps it. On the core
extracted with capacitance alone the strap has no resistance, and at the ff_wcs
crossing the parallel coil form gives K = -6.1 at 61 GHz, where S11 rises to +0.07 dB
(``signoff sim signoff/spelna_crossings.toml sparam``). Only stage 1's return matters:
with its strap alone shortened to 5 um K is 2.3, and with it at no length 5.8 (copies
of that deck). With all wiring counted K was 14.3 at ff_wcs (a copy of
``signoff/spelna_wiring.toml`` with that corner). No row judged K at the crossings,
and the locked corners kept K above 6 in both extractions. With the redrawn stage
wiring and the coils retuned for the wiring the same cases gave K = -0.27 on the
capacitance extraction at ff_wcs (the crossings' sparam run) and K = 4.93 with all wiring counted (a copy of ``signoff/spelna_wiring.toml`` with
that corner, ``signoff sim`` of sparam), while the locked corners kept K above 8. The
committed coils give 7.37 and 10.3 there, and crossing_wiring_rollett_k now holds the
case with all wiring counted (Crossings).

Mismatch with all of the wiring counted
---------------------------------------

The mismatch row at slow_hot is judged on the core extracted with its resistance and
with each stage transistor's paths in series (wiring_s21_mismatch_slow_hot in
``signoff/spelna_wiring.toml``), at the specification's 15 dB over 20 samples. It was
held on the capacitance extraction in ``signoff/spelna.toml`` before, where it is no
longer.

- **Band deck.** ``benches/sparam_band.sp`` runs the four cases of the sparam bench
  (both coil forms, 50 and 200 pH of supply wiring) from 88 to 100 GHz on the same
  0.5 GHz points and prints s21_min_db alone. A sample takes about 25 CPU-seconds
  against 38 for the full bench. The four operating points take most of the time, so
  the band alone saves only a third.
- **Operating point.** Each ``reset`` reloads the circuit, and ``noopiter`` solves the
  operating point again from zero by gmin stepping. The supply inductance puts nothing
  in the DC matrix, so both wirings of one coil form take the same path. The old coil
  model switched Rskin between its loss and 1e-6 ohm, so the two forms did not. With
  that model, 9 of 20 samples took a different path for the parallel form than for the
  series form on each of two extractions (the count of the rppd vmax warnings on the
  way differs, 468 against 624 in one). A sample whose series form converged could thus
  fail in the parallel form, as two did in the review. The hang itself did not come back
  in those 40 runs.
- **Coil model.** The form is now switched by an inductance and a capacitance alone
  (``spice/spelna.sp``, coil models), which put nothing in the DC matrix. Every sweep of
  a sample then solves the same operating point along the same path, so a later reset
  cannot fail where the first sweep converged. The first operating point of a sample
  still rests on gmin stepping, as in every bench of this configuration.

The runs below are ``signoff sim signoff/spelna_wiring.toml BENCH --corner slow_hot
--samples 20``, each with a new extraction. Every sample converged by gmin stepping in
all four sweeps, with the same count of warnings in each of its sweeps.

.. list-table:: Twenty mismatch samples at slow_hot, all wiring counted
   :header-rows: 1

   * - Bench
     - Samples finished
     - S21, least, mean and most (dB)
     - Wall time
     - CPU time
   * - sparam_band, first run
     - 20 of 20
     - 13.40, 14.03, 14.51
     - 2 min 29 s
     - 516 s
   * - sparam_band, second run
     - 20 of 20
     - 13.40, 14.03, 14.51
     - 1 min 44 s
     - 514 s
   * - sparam, nominal and 20 samples
     - 21 of 21
     - 13.40, 14.03, 14.51
     - 2 min 33 s
     - 800 s

These three runs are on the core before the redraw of the next section. On the
redrawn and retuned core the same band run gave 15.73 to 16.76 dB, 16.28 dB on
average, with the least at sample 11 (``signoff sim`` of sparam_band at slow_hot with
20 samples, 1 min 44 s of wall time and 597 CPU-seconds), and every sample finished.
With the committed coils the row gives 15.37 to 16.58 dB, again least at sample 11, in
the fresh clone's run named in the README.

The least before the redraw is sample 5. The two decks give each sample the same figure to the four
decimals printed. On copies of the decks with one extracted netlist, every band point
of every sweep of the band deck equals the full deck's at slow_hot and fast_cold, and
the new coil model against the old one moves no S-parameter from 1 to 200 GHz in any
sweep by more than 6.1e-5 dB at slow_hot and 5.7e-4 dB at fast_cold. S21 stays 14.04 dB
at slow_hot and 25.47 dB at fast_cold.

Gain with all of the wiring counted
-----------------------------------

We redrew the wiring from each stage transistor's PCell pins to its core pin to the
plan's tighter budgets, then cut the capacitance that the first redraw put at the
terminals, and retuned the coils with every piece of wiring counted. The paths are
counted from the npn13G2 PCell's Metal1 base and collector bars and its Metal2
emitter, and each DC path is held at 1.12 of its PTAT current at 85 C times one plus
three sigma of 13%, 7.43 mA in stages 3 and 4 and 5.57 mA in stages 1 and 2.

- **Base.** Metal1 is drawn out below the bar and carries a Via1 array of many rows.
  Only the Metal1 reaches the bar. The Metal2 to TopMetal1 tower sits under the
  device with its top 1.5 um below the emitter's Metal2, deeper at Nx = 4 than at Nx =
  6 so that each level holds enough cuts.
- **Emitter.** The device's own Metal2 has wings to the sides, 5.5 um on the left and
  2.5 um on the right, with Metal3 and Metal4 over them. Metal4 and Metal5 cover the
  device under the strap's TopVia1 array, and no emitter Metal3 lies over the
  collector.
- **Collector.** Metal1 drawn out above the bar holds three rows of Via1. More rows
  would take the stage 3 and 4 current across the Metal1 at the bar's edge over its
  density. The Metal2 plate is as tall as the DC rule needs and 10% more, and the
  tower starts 1.5 um above the emitter's wings.
- **Plates and returns.** Each DC block's bottom plate rises through a 5.3 um
  TopMetal1 column, and each decoupling return through a 6 um strap.
- **Plane.** The Metal4 plane clears the base and collector towers by 3 um, which was
  0.5 fF better on each than 2 um.
- **Supply resistors.** The rsil of stages 3 and 4 is 13 um by 23.0 um, 13.05 ohm on
  the kit's model at typical, as is the 9 um one of stages 1 and 2, so each end holds 31
  Via1 cuts.

.. list-table:: Stage transistor paths and plates (ohm, wiring table of make layout)
   :header-rows: 1

   * - Path
     - Landed core
     - First redraw
     - As drawn
     - Budget
   * - Base, stages 1 and 2
     - 1.237
     - 0.225
     - 0.281
     - 0.3
   * - Base, stages 3 and 4
     - 1.357
     - 0.261
     - 0.284
     - 0.3
   * - Emitter, stages 1 and 2
     - 0.194
     - 0.157
     - 0.182
     - 0.2
   * - Emitter, stages 3 and 4
     - 0.304
     - 0.228
     - 0.253
     - 0.26
   * - Collector, stages 1 and 2
     - 0.985
     - 0.522
     - 0.872
     - 1.1
   * - Collector, stages 3 and 4
     - 1.072
     - 0.541
     - 0.654
     - 1.1
   * - Worst DC block or trap plate
     - 0.290 (b3in)
     - 0.183
     - 0.183
     - 0.2
   * - Decoupling return
     - 0.336
     - 0.132
     - 0.132
     - 0.2

The most loaded DC paths are the collector paths and the rsil ends at 0.90 to 0.95 of
two thirds of the LEF density. The PCell's own emitter Via1 rows (48 cuts at Nx = 6, 32
at Nx = 4) carry 0.44 and 0.87 of it.

.. list-table:: Extracted capacitance from each terminal to the other nets (fF, capacitance extraction)
   :header-rows: 1

   * - Terminal
     - Landed core
     - First redraw
     - As drawn
   * - b1 (to e1, to gnd)
     - 14.5 (6.8, 6.8)
     - 27.0 (13.3, 12.8)
     - 15.1 (5.1, 9.0)
   * - c1 (to e1, to gnd)
     - 15.5 (8.1, 6.6)
     - 21.4 (13.3, 7.3)
     - 12.3 (6.5, 5.1)
   * - b3 (to e3, to gnd)
     - 12.2 (5.1, 6.2)
     - 21.9 (9.7, 11.4)
     - 13.8 (4.1, 8.8)
   * - c3 (to e3, to gnd)
     - 12.8 (6.2, 6.3)
     - 18.3 (10.7, 7.3)
     - 11.1 (5.3, 5.4)

The first redraw met every budget with plates on all levels beside the emitter's and a
collector plate under the emitter's, and lost 3.3 dB at slow_hot to that capacitance
(see Design failures). The stage transistor's own capacitances are tens of fF, so a
few fF at a terminal costs as much as an ohm in its path.

Ledger
~~~~~~

S21 at slow_hot, least from 88 to 100 GHz with all wiring counted. The first rows are
copies of the tuning deck (``sizing/rf_tuning.py``, the sparam sweeps on a 1 GHz grid)
on the extraction named. The retuned figures come from the tuning report of ``make
tuning``.

.. list-table:: Gain ledger at slow_hot
   :header-rows: 1

   * - Core, coils and count
     - S21 (dB)
     - Change (dB)
   * - Landed core, landed coils, all wiring counted
     - 14.04
     -
   * - The same with the paths at their budgets (base 0.3 ohm, emitter of stages 3 and 4 0.26 ohm)
     - 14.65
     - +0.61
   * - First redraw, landed coils
     - 12.32
     - -2.33
   * - First redraw with the landed core's capacitances put back at the terminals
     - 15.61
     - +3.29
   * - Redraw with the capacitance cut, landed coils (``signoff sim`` of sparam)
     - 15.66
     - +0.05
   * - Coils retuned with both coil forms (``make tuning``)
     - 16.33
     - +0.67
   * - The same without the transistors' paths (resistance extraction alone)
     - 17.07
     - +0.74
   * - The same on the capacitance extraction
     - 17.45
     - +0.38
   * - The retuned core with the PCell's own emitter Via1 rows added to the emitter paths
     - 16.21
     - -0.12 against 16.33
   * - Committed coils, which lower the 77 GHz gain at ff_wcs and hold ss_bcs with all
       wiring counted (``make tuning``, Compression at ff_wcs), all wiring counted
     - 16.21
     - -0.12 against 16.33
   * - The same on the capacitance extraction
     - 17.33
     - +1.12

The plan asked for about 17 dB at slow_hot on the capacitance extraction, and the
core gives 17.33 dB there with the committed coils. The wiring costs 1.12 dB at
slow_hot, of which the twelve transistor paths took 0.74 dB with the coils of the
redraw.

The PCell's own Via1 rows under each emitter (0.188 ohm at Nx = 6 and 0.281 ohm at Nx
= 4) belong to the device as the kit draws it, and no kit document says whether the
card holds them. The recorded run above adds them in series with the emitter paths
(0.369 and 0.534 ohm in all). With the coils before the retune for ff_wcs, S21 at
slow_hot fell by 0.12 dB to 16.21 dB and the noise figure rose from 6.64 to 6.66 dB, so
the budgets held either way. We have not rerun it with the committed coils.

Levers
~~~~~~

Each lever below was measured at slow_hot with all wiring counted, on copies of the
tuning deck unless named otherwise.

.. list-table:: Levers tried for the gain at slow_hot
   :header-rows: 1

   * - Lever
     - Figure
     - Taken
   * - Base paths to 0.3 ohm and the stage 3 and 4 emitter returns to 0.26 ohm, landed extraction
     - +0.61 dB
     - yes
   * - The same paths drawn for their capacitance as well
     - 15.66 dB against 12.32 dB with landed coils
     - yes
   * - Stage 3 base drawn as before, one Via1 row on the bar (1.357 ohm)
     - 16.23 dB against 16.33 dB (``signoff sim`` on a copy with the planted fault)
     - no, kept at 0.284 ohm
   * - Emitter multiple of stages 3 and 4 at Nx = 3, the extracted netlist edited, coils not retuned
     - +0.47 dB on the landed extraction with the budget paths, +0.35 dB on the retuned core while tt fell 1.25 dB
     - no
   * - All coils scaled together by 0.96, 0.92 and 0.88 to move the band up, landed extraction with the budget paths
     - 14.84, 14.99 and 15.09 dB against 14.65 dB, while ss_bcs on the capacitance extraction fell from 15.17 to 14.79, 13.17 and 11.27 dB
     - no
   * - Coils retuned against both coil forms, ss_bcs held on the capacitance extraction
     - +0.67 dB (15.66 to 16.33)
     - yes
   * - S22 stretch row left out of the score
     - part of the retune. S22 is -14.89 dB at slow_hot and -9.14 dB at fast_cold
     - yes
   * - 77 GHz gain at fast_cold held at 14.5 dB in place of the 94 GHz gain at 26 dB
     - part of the retune. The 77 GHz gain at fast_cold was 13.02 dB, and the 94 GHz gain 31.07 dB
     - yes
   * - Straps at half and one and a half times their estimate (tuning report)
     - 16.22 and 16.20 dB against 16.33 dB
     - the nominal is kept

Nx = 3 in stages 3 and 4 was not taken. Its PCell has 24 emitter Via1 cuts, which
would carry 7.43 mA at 1.16 of two thirds of the LEF density, and tt loses more than
slow_hot gains with these coils. The 94 GHz gain at fast_cold is above the plan's
26 dB budget, as it was before (27.7 dB with the landed coils). That budget stands for
the P1dB at 77 GHz, which the specification judges, and the 77 GHz gain at fast_cold was
lower than with the landed coils (13.47 dB).

The tuning search (``make tuning``) runs both coil forms at 50 pH of supply wiring,
because the parallel form sets the band's least S21 and the series form alone read
0.7 dB high at slow_hot. It lowers the 77 GHz gain at ff_wcs on the capacitance
extraction and half the larger drive at the bases of stages 3 and 4 there, and costs 10
for each dB that a budget is missed: S21 at slow_hot (16.1 dB), tt (20.3 dB) and ss_bcs
(15.1 dB) with all wiring counted, the straps at half their estimate at slow_hot (15 dB),
S11, K and B1 at the four corners and ff_wcs, the noise figure, the drive at fast_cold and
slow_cold, and S22 on the capacitance extraction at tt, slow_hot and slow_cold (-10.1 dB),
where its stretch row is met. The committed coils come from two runs of ``make tuning``
(ten generations of fourteen, about 40 minutes each with seven ngspice runs at once), the
first from the coils landed before the retune of commit 4927546 and the second from the
first's coils. The first run took S22 on the resistance extraction, which the second
mended (Design failures). ``make tuning`` starts from the committed coils.

.. list-table:: Report of make tuning for the committed coils (series and parallel coil forms)
   :header-rows: 1

   * - Case
     - S21 (dB)
     - S11 (dB)
     - NF at 94 GHz (dB)
     - Gain at 77 GHz (dB)
   * - tt, all wiring counted
     - 22.73
     - -13.15
     - 4.96
     - 11.21
   * - slow_hot, all wiring counted
     - 16.21
     - -13.96
     - 6.67
     - 10.69
   * - slow_cold, all wiring counted
     - 18.74
     - -13.20
     - 5.09
     - 12.01
   * - fast_cold, all wiring counted
     - 27.72
     - -10.71
     - 3.76
     - 10.61
   * - ss_bcs, all wiring counted
     - 15.14
     - -12.02
     - 7.30
     - 0.41
   * - ss_bcs, capacitance extraction
     - 16.61
     - -12.12
     - 6.97
     - 1.63
   * - ff_wcs, all wiring counted
     - 29.83
     - -12.98
     - 3.36
     - 22.12
   * - ff_wcs, capacitance extraction
     - 30.80
     - -12.74
     - 3.22
     - 23.58

The straps at half and one and a half times their estimate give 16.20 and 16.02 dB at
slow_hot with all wiring counted. At ff_wcs on the capacitance extraction the drive at
the bases of stages 3 and 4 is 5.73 and 8.53 dB over the source's EMF.

With every piece of wiring counted and on the capacitance extraction the core gives the
figures below (the fresh clone's run of ``bash .ci/run`` named in the README).

.. list-table:: Both extractions at the four corners (capacitance / all wiring counted)
   :header-rows: 1

   * - Corner
     - S21, 88 to 100 GHz (dB)
     - Noise figure at 94 GHz (dB)
     - Transient gain at 94 GHz (dB)
     - Stage currents over PTAT, all wiring counted
   * - tt
     - 23.78 / 22.73
     - 4.75 / 4.96
     - 26.3 / 25.1
     - 1.014 to 1.016
   * - slow_hot
     - 17.33 / 16.21
     - 6.39 / 6.67
     - 19.9 / 18.7
     - 1.011 to 1.019
   * - slow_cold
     - 19.77 / 18.74
     - 4.86 / 5.09
     - 22.4 / 21.2
     - 0.959 to 0.977
   * - fast_cold
     - 29.50 / 27.71
     - 3.61 / 3.76
     - 32.1 / 30.8
     - 1.015 to 1.020

The input P1dB at 77 GHz on the capacitance extraction is -23.06 dBm at slow_cold, the
worst corner, -21.43 dBm at tt and -22.90 dBm at fast_cold, and -21.80 dBm at slow_cold
with all wiring counted. At slow_hot the gain falls by less than 1 dB up to -20 dBm. The
stretch row S22 is missed at fast_cold alone (-9.36 dB), and met at the other three
corners.

Reference temperature
---------------------

From the kit's thermal resistances (rth = 3.26 kK/W x (4/Nx)^0.9 with self-heating
on) and each device's power at tt, stages 1 and 2 run 7.7 K above the die, stages 3
and 4 15.1 K, and their references 2.7 and 3.7 K. Each device's own thermal node in
ngspice gives the same figures. No run couples a reference to the heat of its stage
transistor 13 um away, and each kelvin that reaches a reference lowers its Vbe by
about 0.85 mV and its stage current with it. ``make reference-temperature`` runs the
mirror bench (``benches/reference_temperature.sp``) with each reference alone set
5 K warmer and 5 K cooler than modelled (``alter`` of the npn13G2's dtemp), on the
core extracted with its capacitance.

.. list-table:: Stage currents over PTAT with each reference offset (make reference-temperature, extracted)
   :header-rows: 1

   * - Corner
     - Stage
     - As modelled
     - Reference +5 K
     - Reference -5 K
   * - tt
     - 1, 2
     - 1.004
     - 0.926
     - 1.084
   * - tt
     - 3, 4
     - 1.014
     - 0.965
     - 1.062
   * - slow_hot
     - 1, 2
     - 1.014
     - 0.976
     - 1.052
   * - slow_hot
     - 3, 4
     - 1.019
     - 1.002
     - 1.036
   * - slow_cold
     - 1, 2
     - 0.968
     - 0.898
     - 1.040
   * - slow_cold
     - 3, 4
     - 0.960
     - 0.920
     - 0.999
   * - fast_cold
     - 1, 2
     - 1.005
     - 0.880
     - 1.139
   * - fast_cold
     - 3, 4
     - 1.011
     - 0.919
     - 1.105

A reference 5 K off moves its stage by 0.3 to 2.5% a kelvin, least at slow_hot and
most at fast_cold, and more in stages 1 and 2, whose references drop 15 mV across
their emitter resistors against 26 mV in stages 3 and 4. Only slow_hot keeps every
stage within the 5% rows. Neither placement nor trim can hold a 5 K offset in both
directions within 5%, since 5 K moves a stage by up to 12%. The case is open: the
trim assumes that each reference sits at its own modelled temperature, and a
reference that takes 3 K of its stage's heat would leave the 5% rows at fast_cold. A
drawing that couples each reference to its stage's heat, or emitter degeneration of
a few tens of millivolts in both stage and reference, would reduce it. Both change
the RF stages, and neither was tried.

Behavioural model
-----------------

``va/spelna.va`` models the whole macro between rfin, rfout, vcc, gnd and en, and
OpenVAF compiles it for ngspice. The model has no iref pin. It stands for the macro fed
with its PTAT reference at the corner of its card, because each card is fitted at one
corner. It is built only from ``ddt``, ``tanh`` and ``white_noise``, since OpenVAF's
cross, timer, transition, idtmod and absdelay compile and then behave wrongly.

The fit figures and the comparison table of the next section come from the model
bench of the fresh clone's run of ``bash .ci/run`` named in the README, with the
committed coils, where model_gain is at most 0.140 dB. The figures of Second circuit
fault come from a patched copy before the core was redrawn and have not been read again
since.

The model reads block by block like the amplifier.

- **Input port.** A ladder seen from the pin: Cp to ground, a series L1, C2 to ground,
  then a series R, L2 and C3 to ground. It is fitted to the input impedance of the
  extracted amplifier from 75 to 115 GHz by its reflection coefficient.
- **Noise.** One noise voltage in series with the input. It sees the same divider as
  the source, so the model's noise figure is flat across the band. Its temperature is
  the transistors' noise temperature from 88 to 100 GHz weighted by the power gain,
  which is what the radiometer integrates.
- **Front section.** Stages 1 and 2, from the input pin voltage to the stage 2
  collector voltage. It is an eighth-order rational function of s/(2 pi 94 GHz) whose
  denominator is four resonances (f, q), realised with eight state nodes in
  controllable canonical form, and a tanh limiter on its output.
- **Back section.** Stages 3 and 4, from the stage 2 collector voltage to the current
  into the output pin, with a tanh limiter on that current.
- **Output port.** The input's ladder, from the output pin to ground, fitted to the
  output impedance. The back section drives the pin as a Norton current.
- **Bias.** The enable input switches at half of vcc. The mirror switches release when
  their gate line, a lag of gate_time on en, crosses half way, and the bias follows in
  rise_time. Each of three terms is the bias less a lag of itself, which gives the
  spike, the overshoot and the tail after wake-up, each decaying in its own time. Each
  section's gain goes as the square of the bias, one factor for each stage's
  transconductance, and the supply current goes from its powered-down to its operating
  value with the bias.

Both sections and both ports are linear and noiseless apart from the limiters and
the one noise source, so the model runs a transient of 3 ns in well under a second.

Fit
~~~

The model bench is one command bench, ``model`` in ``signoff/spelna.toml``, run by
``scripts/model_bench.py``. It lists spelna_core as its cell, so signoff gives it the
extracted core, and it runs its own decks from ``benches/model`` through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the corner of the run, four at a time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run on the extracted amplifier with its coils
     - Sets
   * - circuit_forward, circuit_reverse
     - AC from 60 to 130 GHz, driven from each port, with v(rfin), v(rfout) and the
       stage 2 collector
     - both ports, both sections
   * - circuit_noise
     - .noise from 88 to 100 GHz against a noiseless 50 ohm source
     - noise_temperature
   * - circuit_tone
     - four transients of 3 ns, at 77 and 94 GHz at -40 dBm, at 77 GHz at -20 dBm and
       at 94 GHz at -22 dBm
     - both limiters, and the transistor gain that model_gain compares
   * - circuit_wakeup
     - the stage and supply currents around one enable pulse of 400 ns from the
       operating point
     - the bias times and amplitudes, supply_on and supply_off

``scripts/model_fit.py`` does the fits and has its own tests in
``tests/test_model_fit.py``.

- The ports are fitted from sixty fixed random starts by least squares on the
  reflection coefficient. At tt the input's reflection is within 0.097 of the
  transistors' and the output's within 0.073. The input ladder cannot follow the
  double-tuned dip of the match, so the model's S11 at 90 GHz is -17 dB where the
  amplifier has -22 dB.
- Each section is fitted by Sanathanan-Koerner iteration on the relative error, from
  60 to 130 GHz. The back section is what is left of S21 once the model's ports and
  the front are divided out. At tt the fits hold within 0.244 dB and 0.96 degrees
  (front) and 0.118 dB and 0.56 degrees (back). A fit that finds a pole in the right
  half plane fails the bench.
- The limiters are found from the compression of the two large tones against the
  small ones at the same frequency, through the describing function of tanh. At tt
  the transistors compress by 0.78 dB at 77 GHz and -20 dBm and by 1.58 dB at 94 GHz
  and -22 dBm. The fit puts the output current limit at 30.2 mA and the front limit
  at 0.205 V at the stage 2 collector.
- The wake-up is fitted to the mean of the four stage currents, each over its value
  at the end of the pulse, for 300 ns after en rises. The three amplitudes are solved
  by non-negative least squares inside the search over the four times. At tt the
  gate line lags 10.7 ns, the overshoot is 0.187 decaying in 10.9 ns, the tail 0.052
  decaying in 75 ns, and the RMS error is 0.0090. The spike is held at the least
  time that the fit allows (0.1 ns), where it stands for the 1 ns peak of stages 3
  and 4 at 2.2 times their current. The fall time comes from the half-way time after
  en falls (1.24 ns at tt).

The model is then simulated itself, with the same source, load, record and step as
the transistor tones, over -40 to 0 dBm at 77 and 94 GHz, and its S-parameters,
noise and wake-up are run as the transistor benches run them. The bench prints
``gain_error_db``, the magnitude of the model's transient gain at 94 GHz and -40 dBm
less the transistors', for the locked row model_gain, and the model's own figures,
each named ``model_...``. ``make plots`` draws the model's compression curves.

The table compares the model with the transistors at each corner, from the fresh
clone's run of ``bash .ci/run`` named in the README, with the transistors' P1dB at 77 GHz
from the p1db bench and their compression at 94 GHz from the model bench's tones. The
transistor gain is the model bench's own tone at -40 dBm,
which matches the tran94 bench to 0.001 dB. The transistor settling is the wakeup
bench's after the long power-down, the edge that the model is fitted to.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 94 GHz, extracted / model (dB)
     - P1dB at 77 GHz, extracted / model (dBm)
     - Compression of the -22 dBm tone at 94 GHz, extracted (dB) / model P1dB at 94 GHz (dBm)
     - Noise figure at 94 GHz, extracted / model (dB)
     - Settling, long power-down, extracted / model (ns)
   * - tt
     - 26.35 / 26.32
     - -21.4 / -21.9
     - 1.58 / -23.6
     - 4.75 / 4.80
     - 99.9 / 79.8
   * - slow_hot
     - 19.91 / 19.93
     - above -20 / -19.5
     - 0.44 / -17.6
     - 6.39 / 6.42
     - 88.7 / 71.6
   * - slow_cold
     - 22.38 / 22.39
     - -23.1 / -23.2
     - 0.95 / -21.1
     - 4.86 / 4.90
     - 157.2 / 140.7
   * - fast_cold
     - 32.05 / 31.91
     - -22.9 / -23.3
     - 4.87 / -29.9
     - 3.61 / 3.64
     - 113.2 / 86.7

The gain agrees within 0.14 dB at every corner against the locked 1 dB. The P1dB at
77 GHz agrees within 0.45 dB at tt, slow_cold and fast_cold, where the transistors
compress by 1 dB below -20 dBm, and the model puts it at -19.5 dBm at slow_hot, where they
compress by less than 1 dB up to -20 dBm. The model's noise figure sits 0.03 to 0.05 dB
above the figure at 94 GHz, because it is the band's. The model settles 16 to 27 ns
sooner than the transistors after the long power-down. It does not know the short power-down of the wakeup bench, after which the
transistors take 77.1 ns at tt and 79.2 ns at fast_cold, because its fit sees one edge.

NETD
~~~~

``scripts/netd.py`` estimates the Dicke radiometer's NETD from the model as
2 (T_scene + T_rec) / sqrt(B tau), with T_rec = 290 (F - 1) from the model's noise
figure, a 300 K scene, B = 12 GHz, and tau the 30 ms line less the model's settling
time, since the amplifier is powered down once per line. The model bench prints it
as ``netd_k`` at every corner. It is the LNA's alone. The front end's NETD, with the
Dicke switch's loss in front of the amplifier, is printed by the frontend_noise bench
(Dicke switch, Front end). The settling time is at most 256 ns
of a 30 ms line, so it moves NETD by about ten parts in a million, and the noise
figure sets NETD.

Second circuit fault
~~~~~~~~~~~~~~~~~~~~

``tests/faults/swapped_base_coils.patch`` swaps the base coils of stages 1 and 2 in
the coil table of ``spice/spelna.sp``, as if the two values had been typed into each
other's places. The [[fault]] entry expects the S11 row to fail, on the short sparam
bench. On a patched copy at tt, ``signoff sim`` of sparam gave S11 of -3.7 dB against
-15.7 dB, and of the model bench a model gain of 21.78 dB against 24.35 dB, a model
noise figure of 5.25 dB against 4.23 dB, a model S11 of -3.9 dB against -16.0 dB and
NETD of 0.103 K against 0.082 K. The model follows the slip, as it is fitted to the
amplifier, and model_gain still holds (0.04 dB), so the fault is caught by the
amplifier's own row.

Dicke switch
------------

The Dicke switch (spelna_spdt) sits in front of the amplifier and connects com, the
amplifier's input, either to ant or to an on-chip 50 ohm reference load. Each arm is a
lumped quarter-wave section (a coil of Q = 15 outside the core between the arm's pin and
com, with the shunt devices' off capacitance at the arm's end and the junction
capacitor at com), and three npn13G2 to ground at the arm's end. A shunt device that
is on shorts its arm's end, which the section turns into an open at com, so that arm
drops out. dicke high selects the reference, which turns the antenna arm's devices on.
The core is ``spice/spelna_spdt_core.sp``, the switch with its coils and straps
``spice/spelna_spdt.sp``, and the switch in front of the amplifier
``spice/spelna_frontend.sp``.

Device choice
~~~~~~~~~~~~~

``make sizing-switch`` (``sizing/switch_device.py``, table in
``build/sizing_switch/table.txt``) runs one device as a shunt switch at 94 GHz on the
schematic: a 1 A current into the switched terminal reads its impedance. The npn13G2 is
driven on by a base current into a base that is either floating at 94 GHz or held to
ground by 1 pF, and off through 10 kohm to 0 V, with its emitter on the line (reverse
saturation) or its collector (forward). The nMOS is driven through 10 kohm.

.. list-table:: One shunt device at 94 GHz (``make sizing-switch``, schematic)
   :header-rows: 1

   * - Corner
     - Device
     - Drive
     - Ron (ohm)
     - Coff (fF)
     - Ron Coff (fs)
   * - tt
     - npn13G2 Nx = 9, reverse
     - 0.5 mA, base floating
     - 10.61
     - 9.13
     - 97
   * - tt
     - npn13G2 Nx = 9, reverse
     - 0.5 mA, base held
     - 6.68
     - 9.13 (floating when off)
     - 61
   * - tt
     - npn13G2 Nx = 9, forward
     - 0.5 mA, base floating
     - 10.63
     - 13.65
     - 145
   * - tt
     - sg13_lv nMOS, 50 um, 25 fingers
     - 1.2 V
     - 12.36
     - 29.63
     - 366
   * - slow_hot
     - npn13G2 Nx = 9, reverse
     - 0.5 mA, base held
     - 8.89
     - 10.31 (floating when off)
     - 92
   * - slow_hot
     - sg13_lv nMOS, 50 um, 25 fingers
     - 1.2 V
     - 14.02
     - 31.51
     - 442

- Reverse saturation wins: the off device's base-emitter and base-collector junctions
  stay in series when the base floats, and the emitter side is the smaller.
- The nMOS needs four to six times the product, so the switch uses npn13G2.
- A base held to ground at 94 GHz takes the on resistance from 10.6 to 6.7 ohm, but a
  held base doubles the off capacitance (19.3 fF) and its Q falls from 15 to 6. So the
  base is held only while the device is on.

Drive
~~~~~

Each arm's three bases are joined and fed straight from a pMOS (13.2 um, four fingers)
whose source sits on vcc. While it is on, it passes the base current (1.4 mA for the
arm at tt, 2.05 mA at fast_cold) and holds the bases to vcc, which the core decouples,
so the on devices see a held base. While it is off, the bases float behind its drain
capacitance and a hold nMOS (0.15 um by 0.5 um) keeps them at gnd. Two sg13_lv
inverters from dicke drive the two feeds in opposite polarity.

Tuning and loss on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quarter-wave coil (``lquarter``) and the junction capacitor were first tuned on the
schematic for the least loss at 94 GHz with at least 22.5 dB of isolation and S11 and
S22 under -14 dB, on copies of the sparam deck at tt (scipy's Nelder-Mead over the
deck's figures). The coils dominate: with ideal coils the loss falls by 0.73 dB, 0.46 dB
of it in the through coil and 0.27 dB in the on arm's coil, which sets how open the on
arm is at com. These schematic attempts at the 1.3 dB row at tt came first:

.. list-table:: Insertion loss at 94 GHz, schematic attempts (copies of the sparam deck, tt)
   :header-rows: 1

   * - Attempt
     - Loss (dB)
     - Isolation (dB)
   * - Three Nx = 10 an arm, 3 kohm rppd base feeds from the inverters, 40 um DC block
     - 1.39
     - 24.2
   * - A pMOS feed with an rppd and a bypass capacitor at the bases
     - 1.32
     - 24.2
   * - The pMOS feed straight on the joined bases
     - 1.30
     - 24.5
   * - Sizes searched again with that feed: three Nx = 9, a 13.2 um feed
     - 1.275
     - 23.0 (77 GHz)

The drawn core
~~~~~~~~~~~~~~

``layout/spelna_spdt.py`` draws the core with the primitives that it shares with the
amplifier's script (``layout/drawing.py``). Each arm's three devices stand side by side
with short emitter stacks on one TopMetal1 strap, the Metal4 plane keeps 3 um from
every RF net, and the collectors reach it through Metal1 to Metal3 towers between the
devices. The feed and hold sit under the bases, and the coil pins on the top edge. The
wiring table of ``make layout`` (``doc/spelna_spdt_core_wiring.rst``) holds each path to
its budget: 0.5 ohm for each device's emitter and collector, 0.5 ohm at the load's ends
and 0.2 ohm at the junction's plates, and each DC path at the highest current a row
allows (3 mA in a feed, the supply row's limit).

Extracted, the first drawing lost 4.37 dB at 94 GHz against 1.33 dB for its schematic.
Each arm's end held about 38 fF of wiring and PCell metal beyond the devices' own
27 fF, where a quarter-wave section of 50 ohm holds 34 fF in all. Redrawn for
capacitance (devices in a row, the plane cleared, the fewest cuts that the budgets
allow), each shunt net still holds 13.7 fF to gnd and 5.0 fF to its base, and about
12 fF of the PCells' own bars alone. With the coils retuned the loss was 1.85 dB.
Copies of the extracted netlist with groups of capacitors taken out, each retuned, show
where it goes: the shunt nets' capacitance to gnd costs 0.33 dB, the DC block's plates
0.2 dB and the base nets 0.14 dB.

- The excess capacitance at each arm's end is resonated by a shunt coil of Q = 15 at the
  arm's landing (``lshunt``, outside the core like the others). This took the loss to
  1.56 dB, with the 77 GHz isolation as the limit.
- The DC block is gone. The line rests at 0 V through the reference load and the on
  devices, and com feeds the amplifier's own DC block, so the block only cost loss
  (0.13 dB at equal isolation) and band flatness. ant is DC-coupled at 0 V.
- The coils were then tuned at slow_hot for the least loss in the band with at least
  21 dB of isolation at 77 GHz, since slow_hot sets both limits (the on resistance rises
  33% at 85 C).

.. list-table:: Insertion loss, extracted attempts (copies of the extracted netlist, retuned)
   :header-rows: 1

   * - Attempt
     - Loss at 94 GHz, tt (dB)
     - Worst in band, slow_hot (dB)
     - Isolation, 77 GHz, slow_hot (dB)
   * - First drawing
     - 4.37
     -
     -
   * - Redrawn for capacitance, 20 um DC block
     - 1.85
     -
     -
   * - With shunt coils
     - 1.56
     - 1.92
     - 19.8
   * - Without the DC block, tuned at tt
     - 1.50
     - 1.95
     - 21.4
   * - Tuned at slow_hot
     - 1.52
     - 1.87
     - 21.3

A last drawing gave each row of shunt devices a ground pin of its own on the top edge, so
that the return currents leave the Metal4 plane (the plane's resistance to the single gnd
pin costs 0.2 dB with the wiring resistance). Its ground straps ran 12.3 um to the pins,
and with their inductance in series with the on devices the capacitance extraction lost
2.00 dB at slow_hot in the band with 20.5 dB of isolation, against 1.87 and 21.3 dB
without them. We went back to the plane. The plane meets the coils' ground at the gnd pin,
as the amplifier's does, and no run holds an inductance in that return.

The 1.3 dB row at tt stays missed at 1.52 dB, with its best figure in ``signoff/pending``.

Corners and crossings
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: The switch with capacitance extracted (``signoff sim signoff/spelna_spdt.toml``)
   :header-rows: 1

   * - Corner
     - Loss at 94 GHz (dB)
     - Worst loss in band (dB)
     - Least isolation (dB)
     - Worst match (dB)
     - Reflection apart
     - Loss apart (dB)
     - Reference share (%)
     - Switching (ns)
     - Supply (mA)
   * - tt
     - 1.52
     - 1.55
     - 22.67
     - -13.63
     - 0.059
     - 0.11
     - 0.47
     - 0.56
     - 1.40
   * - slow_hot
     - 1.79
     - 1.87
     - 21.32
     - -12.92
     - 0.063
     - 0.14
     - 0.63
     - 0.86
     - 1.02
   * - slow_cold
     - 1.75
     - 1.82
     - 21.77
     - -13.08
     - 0.065
     - 0.14
     - 0.55
     - 0.65
     - 0.86
   * - fast_cold
     - 1.30
     - 1.33
     - 24.08
     - -13.73
     - 0.064
     - 0.11
     - 0.37
     - 0.50
     - 2.05

- The least isolation is at 77 GHz at every corner. The worst match is S22 at com in the
  reference state.
- The input P1dB at 77 GHz is above +10 dBm at every corner: the gain falls by 0.01 dB
  from -10 to +10 dBm, so the p1db bench prints +10 dBm as a lower bound.
- The switch's sparam bench ran once at the three crossings on the capacitance
  extraction (``signoff sim signoff/spelna_crossings.toml spdt_sparam``, as
  ``make crossings`` runs it). The worst is ss_bcs: 1.96 dB worst in band, 21.2 dB of
  isolation and S22 at com of -11.0 dB in the reference state. ff_wcs and ff_hot lose
  1.37 dB. Each figure is a row of ``signoff/spelna_crossings.toml``.

With the wiring resistance (``signoff/spelna_wiring.toml``, the shunt devices' drawn
paths in series at their pins) the loss rises by 0.37 dB at tt and 0.5 dB at slow_hot:
1.89 dB at 94 GHz at tt and 2.37 dB worst in band at slow_hot, with 20.9 dB of isolation.
Copies of that extraction with one net's resistors shorted put 0.2 dB in the Metal4 plane
between the shunt devices' collectors and the gnd pin, 0.07 dB in the base nets and 0.06
dB in the shunt devices' paths. The reference load's wiring (about 1.3 ohm at each end)
lifts the reference state's loss more than the antenna state's, 0.34 dB apart at
fast_cold. A load 0.8 um long in place of 0.9 um, to make up for that wiring, put the
states 0.38 dB apart at fast_cold and 0.29 dB at slow_hot (copies of the configurations),
since the difference lies at the band's edges rather than in the load's value, so the
load stayed as it was. These rows (wiring_spdt_loss, wiring_spdt_balance_loss and the two at tt)
stand in ``signoff/pending`` with their figures.

Drive, switching and current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The switching bench (``benches/spdt/switching.sp``) runs a -30 dBm tone at 94 GHz into
  ant for 41 ns, with dicke rising at 1 ns and falling at 21 ns. ``scripts/envelope.py``
  takes the tone's amplitude at com in each whole period and the time from each edge
  until the envelope last leaves 10% of its final value (the mean over the last
  nanosecond before the next edge). Both edges settle within 0.86 ns at every corner.
- The hold nMOS was first 2 um long. At fast_cold the reference arm's bases then took
  the whole 20 ns to discharge, and with it the reference state's leakage moved for
  20 ns. At 0.5 um the base nets discharge within a nanosecond and the loss is the same.
- The supply current is the arm's base current and is at most 2.05 mA (fast_cold).

Front end
~~~~~~~~~

``spice/spelna_frontend.sp`` puts the switch in front of the amplifier. The
frontend_noise bench (``scripts/spdt_noise.py frontend``) runs three 94 GHz noise runs:
the front end in each state with ant terminated in 50 ohm at die temperature, and the
amplifier alone beside it on its own supply. It prints the noise figure from ant, the
gain from the selected source in each state (the antenna, or the reference load, from
their noise at rfout), the offset between the states referred to the input in kelvin,
and the NETD of ``scripts/netd.py`` from the front end's noise figure beside the
amplifier's alone (tau is the 30 ms line less the specification's 500 ns of wake-up).

.. list-table:: The front end with capacitance extracted (frontend_noise in the fresh clone's run named in the README, committed coils)
   :header-rows: 1

   * - Corner
     - NF from ant (dB)
     - Amplifier alone (dB)
     - Gain, antenna / reference state (dB)
     - Offset (K)
     - NETD, front end / amplifier alone (K)
   * - tt
     - 6.20
     - 4.75
     - 25.39 / 25.32
     - 24.1
     - 0.129 / 0.092
   * - slow_hot
     - 8.22
     - 6.39
     - 18.68 / 18.56
     - 35.6
     - 0.204 / 0.134
   * - slow_cold
     - 6.56
     - 4.86
     - 21.23 / 21.13
     - 24.4
     - 0.139 / 0.095
   * - fast_cold
     - 4.71
     - 3.61
     - 31.30 / 31.24
     - 20.2
     - 0.092 / 0.071

- The offset is what a Dicke radiometer reads with the antenna at die temperature. It
  comes from the states' different source impedance at com (the amplifier's noise
  follows it) and the switch's own losses, and it is a calibration constant, judged by
  no row.
- With all wiring counted the noise figure is 6.76 dB at tt and 8.91 dB at slow_hot, so
  wiring_frontend_nf and wiring_frontend_nf_tt stand in ``signoff/pending``.
- K of the front end is at least 10.8 (fast_cold) and B1 at least 0.00020 from 1 to
  200 GHz in both states with both coil models.

Switch faults
~~~~~~~~~~~~~

- ``tests/faults/reference_feed_on_input.patch`` taps the reference feed's gate from the
  buffer inverter's input line in the layout, and the schematic carries the same slip, so
  LVS still matches. Both arms then follow dicke_b, neither is shorted in the antenna
  state, and on a patched copy at tt the loss was 4.73 dB. spdt_loss of
  ``signoff/spelna_spdt.toml`` catches it.
- ``tests/faults/ground_pin_without_topvia.patch`` leaves out the TopVia1 array under the
  gnd pin, so the pin never reaches the plane. LVS of ``signoff/spelna_spdt_core.toml``
  finds the gnd port open.

Design failures
---------------

Each entry gives what went wrong, its cause and its fix.

- **Gain peak at 45 GHz.** The first-cut coils gave 42 dB of gain at 45 GHz. The
  input DC block and the base coil of each stage were in series resonance below the
  band. We retuned the whole amplifier with the gain outside the band in the score.
- **K below 1 with the parallel coil model.** With the first retune, K was above 1
  with the series-resistor coil and -0.98 with the parallel-resistor coil. The series
  resistor over-damped the coils below the band and hid the instability. The score
  now takes the lower K and B1 of both coil models, and stages 3 and 4 carry a
  3.4 kohm rppd across their collector coil.
- **Coupling through the supply.** Once vcc was fed through the supply wiring, the
  four collector coils coupled through the rail. Each coil returns to vcc through its
  own 0.46 pF of cap_cmim with 12 ohm of rsil in series, which damps the rail
  resonance, and S21, K and B1 are judged at 50 pH and 200 pH.
- **Mirror currents printed negative.** The mirror bench negated the collector coil
  current, which is already positive from vc into the collector. The sign was removed.
- **Trim in the wrong direction.** A larger reference emitter resistor raises the
  reference's base voltage, and with it the stage current (about +0.55% an ohm),
  so the first trim step raised ic1 from 3.13 to 3.22 mA. The resistors were cut
  instead. The first cut also gave stages 1 and 2 equal resistors, which put their
  currents 4.6% apart because their emitter coils differ.
- **One-shot of 279 ns.** The delay resistor was 360 kohm where 200 kohm was meant.
  It is now 193 kohm, which gives 149 ns at tt.
- **Wake-up of 489 ns at fast_cold after the short power-down.** The iref node moves
  13 to 15 mV between power-down and operation (the supply drop across 0.5 ohm and
  the 4 uA that the filter resistor carries from the held gate line). With 50 pF on
  iref and M0's 0.5 mS, that takes 90 to 100 ns. A 4.7 pF kick over-drove the gate
  line and dragged iref 4 mV low, which was still 2.5 mV low when the 120 ns pulse
  ended, so the gate line crept back through the filter over about 1 us. Sweeping
  the kick from 50 to 56 um a side showed that a smaller kick leaves iref high at
  slow_hot and a larger one fails fast_cold. It is 52 um a side (4.1 pF), which
  gives 79.5 ns at fast_cold and 149.7 ns at slow_hot. A filter resistor that
  carries no current in power-down would halve the move of iref. The bias cell now has
  one (see the entries on the drain switches below).
- **Idle bench would not finish.** ``tran 0.5p 1.02u`` caps the step at the 0.5 ps
  print step, about two million steps, and a run was stopped after 14 minutes. The
  bench now caps the step at 1 ns. During the tone the truncation error still holds
  the step near 0.4 ps, and a run takes 2 to 2.5 minutes. We have not compared it
  with a run forced to 0.25 ps throughout.
- **P1dB bench of 15 minutes a corner.** Four transients to 30 ns took 14.5 minutes
  at tt, because the truncation error holds the step near 0.3 ps whatever the
  maximum step. A run at -20 dBm that kept the whole record showed the 77 GHz output
  envelope steady to 0.02 dB from 2 ns on. The fit window then followed 10 ns, and the
  bench took about 6 minutes at fast_cold on the schematic.
- **P1dB bench of 12.6 minutes a corner on the extracted core.** The extracted
  netlist slowed every transient. At tt, a -20 dBm run kept to 10.3 ns gave the same
  77 GHz output tone to 0.004 dB from fits ending at 6.3 and 10.3 ns, so the fit now
  follows 6 ns.
- **tran94 bench error.** ngspice does not expand an indexed vector in ``$&``, so
  the EMF amplitude is copied into a scalar before it is printed.
- **Gate line off by 37 mV with drain switches alone.** Cutting M1 to M4 by switches
  in their drains kept the gate line still in power-down, but M1 to M4 going from
  their linear region into saturation at wake pulled it 37 mV at slow_hot, and the
  stage currents were 13.8% low at 250 ns. The one-shot bypass of the filter stays.
- **Charge-cancelling dummy.** A matched pMOS dummy that took the opposite charge was
  right at the slow corners and left 3.6 mV (4.5%) at fast_cold. It was dropped.
- **Weak bypass gate.** A 1/2 um transmission gate across the filter left 10% at
  slow_cold against the 20/1 um mirror units. It stays at 4/8 um.
- **Wide switch in one finger.** A 320 um pMOS of one finger behaved like 40 um
  (85 ohm, 34 mV of drop). The Mcut switches have 5 um fingers.
- **Switch leakage.** Mcut switches of L = 0.13 um drew 1.8 uA at ff and 85 C. They
  are 0.3 um long, which gives 0.25 uA.
- **Rdrop left M3 at the edge of saturation.** The 3 kohm resistor gave M0 0.35 V of
  Vds at slow_cold against 0.20 V at the outputs. It was removed, and the references
  were refitted.
- **Stage 1 mean over the samples.** On the extracted core the stage 1 and 2 trim sat
  3.8% high at tt, and the mean of stage 1 over 20 samples came to 3.285 mA against
  3.15 mA. Their emitter resistors went from 57 to 49 ohm.
- **Settled value read on the falling edge.** ``scripts/settle.py`` took the settled
  value at the last sample before en crossed half its swing. On the extracted core
  the currents had already fallen 0.23% there, 27 ps into the edge, and the script
  failed the run as unsettled. Each window now ends at its last sample with en within
  1% of its high level, and a test has a current that falls with en.
- **No operating point at slow_hot.** On the extracted core tran94, p1db and one
  sparam sample at slow_hot stopped with "timestep too small" after gmin and source
  stepping failed, with singular-matrix warnings at the joints of the folded base
  resistors. ``rshunt=1e12`` in the configurations' options lets them converge. It
  adds 1.2 pA a node at most, far below the idle figure.
- **Coils cut by the strap sums alone.** Taking the assumed straps out of the old
  coils held 17.4 dB at slow_hot but gave 31.1 dB at fast_cold at 94 GHz and -7.1 dB
  of S22. The whole amplifier was retuned with the straps in.
- **Score that traded slow_hot for fast_cold.** The first search capped its reward at
  17.6 dB at slow_hot and traded it against fast_cold gain above 26 dB, and stopped at
  16.63 dB. A penalty of 5 for each dB below 17.3 dB at slow_hot fixed it.
- **Tuning runs on the wrong kit.** The environment set PDK to another kit, so the
  first tuning runs found no models. ``sizing/rf_tuning.py`` sets PDK=ihp-sg13g2 for
  its own runs.
- **Layout, DRC and LVS on the way.** The first drawings missed the rsil end of the
  vc straps and the trap capacitor's top plate (both LVS opens), put mirror units
  0.14 um apart (pSD.b), via pads under 0.144 um2 (M2.d to M4.d), TopMetal1 islands
  too close to a MIM (MIM.e), a Metal4 plane without slits (Slt.c.M4), segment
  lengths off the 5 nm grid, and the damping rppd too close to an npn13G2 (npnG2.d1).
  Each was mended in the script. The slip in the trap capacitor's line became the
  planted layout fault.
- **DRC after the DC blocks shrank.** Input DC blocks of 3.31 um left the via
  island's TopMetal1 0.54 um from the plate (MIM.e) and a notch (TM1.b), and moved the
  32 um reference capacitors of stages 3 and 4 within 1.64 um (TM1.b). Each block's
  plate now has its top edge where the island overlaps it, and keeps a slot of at
  least 3.6 um.
- **Model wake-up fitted to the spike.** With two lags and one decaying overshoot, the
  least-squares fit chased the 1 ns spike of stages 3 and 4 and gave an overshoot of
  5.9 decaying in 2 ns, which settled in 31 ns against the transistors' 36 ns. The
  bias now has the gate-line delay and three decaying terms whose amplitudes are
  solved by non-negative least squares, and it settles in 39 ns at tt.
- **Sections of fourth order.** A fourth-order back section left 0.9 dB of error in
  the band, and a sixth-order one 0.37 dB once the port ladders were in, because the
  ladder's own resonances enter what the back section must make up. The output now
  drives the pin as a Norton current and each section is of eighth order, which
  leaves 0.044 dB.
- **Input port of four elements.** Cp beside a series R, L and C followed the input
  impedance only to 0.32 in reflection. The six-element ladder follows it to 0.11.
- **Mirrored poles.** The first section fit mirrored an unstable pole into the left
  half plane and solved the numerator again. Its test showed a fit 25 dB off, since a
  mirrored pole keeps the magnitude only with an all-pass that the numerator cannot
  make. An unstable pole now fails the bench.
- **Model noise of one point.** The model's noise deck wrote one frequency, and the
  data reader refuses a record of fewer than two rows. The deck sweeps 88 to 100 GHz
  and the bench reads 94 GHz from it.
- **Keyword in the model.** OpenVAF refused ``release`` as a variable name, which is a
  keyword of Verilog-AMS. The variable is ``released``.
- **Swept noise deck read no spectrum.** After a swept ``noise`` analysis ngspice
  leaves the integrated plot current, so ``inoise_spectrum`` was not found. The decks
  run ``setplot noise1`` first.
- **Global supply symbols.** The first drawing with wires used xschem's gnd and vdd
  symbols, which are global labels and added a ``.GLOBAL gnd`` line to the leaf
  netlist. The pages use plain labels named vcc and gnd.
- **Touchstone file not written.** ngspice's ``wrs2p`` stops with "No Rbase vector
  given" unless the deck sets ``.csparam Rbase = 50``.
- **One via cut a level in the RF path.** The first drawing took every RF junction
  through one cut of each via level, 9 ohm a cut of Via1 to Via4. Extracted with its
  resistance, that core gave -13.3 dB of S21 and 19.6 dB of noise figure at slow_hot.
  Every RF strap now runs on TopMetal1, the DC blocks and decoupling plates join their
  straps on TopMetal1 with no via, and every other RF junction is a full via array.
- **Supply on one Metal2 bus.** A 2 um Metal2 bus 171 um long fed the whole core from
  its left end, and put the mirror sources 85 mV and the rsil ends 166 mV below the
  pin at slow_cold. vcc is now an 8 um TopMetal1 bus, and the mirror has its own
  TopMetal1 line from the pin.
- **DC paths over the kit's current density.** The collector taps and rsil ends of
  stages 3 and 4 carried 4.9 mA through one Via1 cut. Each terminal now takes a Via1
  row along its whole bar, and the rsil is 9 um wide so that each end takes 22 cuts.
- **Reference current through the gate reference.** On the core extracted with its
  resistance every stage ran 8 to 15% above PTAT. The iref pin fed a track of the
  nMOS row from which the filter resistor also took the gate line's reference, and the
  84 to 119 uA of the bench's reference crossed 60 ohm of tracks between there and
  M0, which lowered the gate line by 5 mV against M0's gate. The pin now joins M0's
  drain track, and the filter and M0's gates meet it where no current flows. Shorting
  the iref net's wiring in a copy of the mirror deck found it.
- **Mirror units of 40/0.5 um.** They kept the gate area of the 20/1 um units and gave
  30 mV above vdss, but their output conductance widened the stage currents' spread
  over the corners to 13%. The units are 40/1 um.
- **Cut switches far from a tie.** Twice as wide, the switches reached more than 20 um
  from an NWell tie (LU.a). Each is drawn in two halves with a tie between them.
- **A cut switch row wider than the mirror row.** Centred under the mirror, the wider
  switch row reached 20 um past the core's left edge, and the rfout line ended short of
  the grown right edge. The row starts at the bias cell's left edge, and the rfout line
  is drawn once the core's width is known.
- **Four ground straps in parallel.** Modelled as four inductors between the same two
  nodes, they made an inductor loop, and the operating point was singular until
  ngspice fell back to a transient one. They are one strap of a quarter of the
  inductance.
- **No operating point at slow_hot with resistance.** The mirror bench on the core
  extracted with its resistance failed its operating point in three of six runs at
  slow_hot ("timestep too small" after gmin and source stepping), since the element
  order changes at every extraction. ``noopiter`` in that configuration's options,
  which goes to gmin stepping at once, found it in every failed case with the same
  currents to five digits.
- **A fault that the extraction cannot see.** The first wiring fault cut the stage 1
  emitter to one cut a level, 29 ohm, and the noise figure at slow_hot did not move.
  The extraction with resistance ties each npn13G2 to its net's port node, so no run
  puts the wiring from a stage transistor to its pins in series. The wiring table
  holds those paths, and that fault is planted against its test. The fault of the
  wiring configuration cuts the input line to one cut a level instead, where the
  capacitor's connection is extracted.
- **Layout on the way.** Via arrays off the 5 nm grid (V2.a, TV1.a), the wide Metal2
  plates 0.21 um from the emitter's own Metal2 (the rule is 0.24 um beside metal
  wider than 0.39 um), a TopMetal1 gnd strap 1.1 um above a decoupling plate's
  TopMetal1, and straps 1.6 um from the output block, whose plate TopMetal1 reaches
  the MIM's edge (TM1.b). Each was mended in the script.
- **Wiring that no run counted.** With every row of the resistance-extracted
  configuration met, the amplifier still lacked the wiring from each stage
  transistor to its pins (1.30 dB of S21 at slow_hot), a ground strap for each stage
  and the strap inductance of the drawn stack. The causes were the tool's netlist,
  which ties each npn13G2 to its net's port node, and path budgets of 1.5 ohm that a
  Q = 15 coil's 1.8 to 3.6 ohm of loss cannot carry. The paths are now in series in
  every run of ``signoff/spelna_wiring.toml``, each stage has its own return strap,
  and the straps take their inductance over the plane. The misses are listed in
  ``signoff/pending`` until the redraw of Gain with all of the wiring counted met them.
- **Ground straps as one inductor.** Four straps in parallel between the same two
  nodes made a loop of inductors that left the operating point singular, so they were
  one inductor of a quarter of one strap's, which no stage had. Each decoupling plate
  is now a net of its own with its own strap and pin.
- **Settling read at the end of a short window.** ``scripts/settle.py`` took the
  settled value at the end of an 800 ns window whose current still moved, so every
  corner read about 30 ns early, and at slow_cold with resistance no figure came at
  all. Judged against the end point of a fitted tail in 3 us windows, slow_cold took
  305 ns, and the transmission gate across the bias filter, which was barely on
  there, was doubled.
- **Benches past their time-outs.** On a busy machine the p1db bench with resistance
  ran past 90 minutes and the idle bench past 60, and CI failed. Most of the idle
  bench's time went to a 77 GHz tone that no row judged, and the p1db bench kept
  6.3 ns at powers that settle by 1.5 ns. The tone is a bench of its own with a row at
  fast_cold, and the p1db benches stop the powers that have settled at 1.5 ns.
- **A flat tail read as a slow one.** The first full run with the fitted settled value
  gave no wake-up figure at fast_cold with all wiring counted: ic4 moved 0.0004% over
  the last 200 ns, and the fit over half spans, whose steps were a few nA of solver
  jitter on the bench reference's 50 us creep, put its end point 0.94% away. A tail
  whose steps are under 0.001% of the current is now taken as flat, and three seeded
  cases of that jitter are in the tests.
- **Capacitance bought with resistance.** The first redraw to the tighter path
  budgets met every one of them and lost 3.3 dB of S21 at slow_hot (12.32 against
  15.61 dB with the landed capacitances put back). The base's plates on every level
  sat 0.235 um from the emitter's along the whole device, the collector's Metal2 plate
  ran under the emitter's plates, and the Metal4 plane came within 0.6 um of the base
  tower, which doubled b1 to 27 fF. Only the base's Metal1 now reaches the bar, its
  upper levels stand 1.5 um back, the collector plate is as small as its DC rule
  allows, and the plane clears both towers by 3 um.
- **Tuned on one coil form.** A quick tuning sweep of the series coil form alone read
  0.7 dB above the least of the four sweeps at slow_hot, because the parallel form
  sets the band's least S21. The quick sweep now runs both forms.
- **A fault that no gain row saw.** Stage 3's base drawn as before the redraw, one Via1
  row on the PCell's bar, costs only 0.10 dB at slow_hot, because the single row adds
  less capacitance than the array. The paths that the runs take are now rows of their
  own in ``signoff/spelna_wiring.toml`` (benches/paths.sp), which the planted fault
  fails.
- **The model's tone stalled.** With the retuned coils the model bench at fast_cold
  ran past its 30 minute time-out in the first full run. The model's 94 GHz tone at
  -35 dBm stopped its timestep at 2.72 ns and never moved on, while -40 dBm and every
  77 GHz power ran. An abstol of 1e-14 took the deck through, but the -40 dBm record
  then held one time point 15 times over, which the tone measurement refuses. At a
  reltol of 1e-3 in place of the configuration's 1e-4 the deck runs all 32 powers in
  17 s with every record's time increasing, and the -40 dBm tone moves by 0.02 dB
  (copies of that run's folder). The tone deck now sets that reltol.
- **A fault patch that no longer applied.** The planted swapped_base_coils patch held
  the old coil values, so it failed to apply after the retune and the faults check of
  ``signoff/spelna.toml`` failed. It is regenerated for the retuned coils, and still
  fails S11 (-2.44 dB at tt, -2.05 dB at fast_cold, ``signoff sim`` on a copy). The
  retune for ff_wcs broke it the same way in the first fresh clone's run. The patch is
  now regenerated in the commit of each retune, and the fresh clone's run named in the
  README caught it.
- **Layout faults built side by side.** The first fresh clone's CI of the retuned core
  failed the planted fault single_cut_input of ``signoff/spelna_wiring.toml``, because
  its layout build ran beside another fault's and the kit's PCell library, which writes
  and deletes its preprocessed modules under fixed names in the temporary directory,
  lost a file to the other run. The third layout fault of that configuration made the
  clash likely. The layout script now gives the library a temporary directory of its
  own for each run, and two runs at once both finish.
- **A crossing held on one extraction alone.** The retune for ff_wcs held S21 at ss_bcs
  on the core extracted with capacitance alone, which read 15.3 dB, and no run took
  ss_bcs with all of the wiring counted, where it was 13.48 dB. The wiring resistance
  took about 1.8 dB there with those coils. ss_bcs with all of the wiring counted is now a
  row of ``signoff/spelna_wiring_crossings.toml`` (crossing_wiring_s21), and the tuning
  search holds it at 15.1 dB.
- **S22 scored on the other extraction.** The first search that held ss_bcs with all of
  the wiring counted read S22 at tt as -10.46 dB on the resistance extraction, while the
  capacitance extraction, where the stretch row is judged, gave -9.96 dB. The score now
  takes S22 on the capacitance extraction at tt, slow_hot and slow_cold, at full weight.
- **Views and plots side by side.** ``make views plots`` stopped at plot-model with
  "another run is using build/signoff/spelna.sim.model", because make ran view-model and
  plot-model at once and both used the model bench's default run folder. The model runs of
  ``make views`` now have a folder of their own, build/views/model_runs, and both targets
  finish together.
- **The reference load unbalanced the states.** The first reference load was rsil, which
  moves from 37 to 66 ohm over the corners (bcs at -20 C to wcs at 85 C), so the
  reflection at com was 0.115 apart between the states at fast_cold on the schematic.
  rppd of 6 um by 0.9 um moves 46 to 55 ohm, and the states now lie at most 0.065 apart.
- **The switch's tone decks stalled.** At reltol 1e-4 with a 0.25 ps print step the
  transient stopped at its first time point at slow_cold and fast_cold, on a saturated
  shunt device, and at slow_hot on the second dicke edge with a step of 3e-25 s. At
  fast_cold the p1db deck also collapsed on its last time point at 1.5 ns. The switching
  deck now runs at reltol 1e-3 with a 1 ps print step and a 0.25 ps largest step, and
  the p1db deck at reltol 1e-3 with a 0.5 ps print step to 1.51 ns.
- **A switching time of 20 ns.** At fast_cold the switching measurement gave 19.99 ns
  for the edge into the reference state, where the envelope had settled within 2 ns. The
  last whole period before the next edge reached into that edge's 50 ps ramp, and the
  response there is complete within a period. Periods within 0.1 ns of the next edge are
  now left out, with a test of an edge in the middle of a period.
- **Slow turn-off.** With a hold nMOS 2 um long the reference arm's bases took about
  10 ns to fall below 0.4 V, so the reference state's leakage moved for the whole 20 ns
  at fast_cold. The hold is now 0.5 um long.
- **The drawn switch lost 4.37 dB.** The first drawing put about 38 fF of wiring and
  PCell metal on each arm's end beyond the devices' 27 fF. The core was redrawn for
  capacitance, the DC block taken out and a shunt coil added at each arm's end (Dicke
  switch, The drawn core).
- **The main job stopped on an open row.** ``make sim`` failed on the switch's sparam
  bench because spdt_loss_94, an open row, is missed at tt and ``signoff sim`` then exits
  non-zero. The switch's benches in the main job and its plot now go on past missed rows
  and stop on any other failure.
- **P1dB at 77 GHz lost at ff_wcs.** The tuning search scored the 77 GHz gain at tt,
  slow_hot and fast_cold only, and the crossings judged S21 alone of the RF figures, so
  no run paired wcs capacitors with fast transistors at 77 GHz. There the input P1dB was
  -29.98 dBm against -25 dBm. The p1db bench now runs at ff_wcs as a row, and the search
  scores the 77 GHz gain and the drive at the bases of stages 3 and 4 there. The row is
  still missed, at -28.77 dBm, and out of reach (Crossings, Compression at ff_wcs).
