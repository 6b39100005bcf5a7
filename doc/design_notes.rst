SPELNA design notes
===================

SPELNA is four common-emitter npn13G2 stages between 50 ohm ports, biased by one
cell from the chip's PTAT reference. Stages 1 and 2 are degenerated and sized for
noise and power match at 3 mA each. Stages 3 and 4 are plain gain stages at 4 mA
each. Every coil is a lumped inductor of Q = 15 outside the drawn core. These notes
record how the sizes were chosen and what went wrong on the way. Every figure names
the run that made it. Figures before the section on the drawn core come from the
schematic (the leaf cells with the estimated wire loads that ``spice/spelna_core.sp``
held until the core was drawn). That section gives the first figures from the
extracted layout.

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

The coils, the coupling capacitors and the supply decoupling were tuned together on
the whole amplifier. The tuning ran S-parameters at tt, fast_cold and slow_hot with
both coil models and both ends of the supply wiring, and scored S21 and S11 in the
band, noise figure at 94 GHz, the 77 GHz gain, and K and B1 from 1 to 200 GHz. A
differential evolution search set the values below, which were then rounded.

.. list-table:: Coils in ``spice/spelna.sp``
   :header-rows: 1

   * - Coil
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 4
   * - Base (pH)
     - 109.5
     - 48.4
     - 94.6
     - 97.1
   * - Emitter (pH)
     - 18.3
     - 38.5
     - 5 (return)
     - 5 (return)
   * - Collector (pH)
     - 80.4
     - 62.7
     - 56.1
     - 67.9

- The input DC block is 37 fF in stages 1 and 2 and 20 fF in stages 3 and 4. Each is
  the series capacitor of its stage's input match, so its size is a tuning value
  rather than a short at 94 GHz. The output DC block is 38 fF.
- Each collector coil returns to vcc through 12 ohm of rsil and 0.46 pF of cap_cmim.
  The resistor damps the supply loop that the four coils share.
- Stages 3 and 4 carry a 3.4 kohm rppd across their collector coil. Without it, the
  parallel-resistor coil model left K below 1 (see the failures below).
- The branch at the input of stage 3 (512.6 pH to gnd through 37 fF) resonates at
  37 GHz. At 77 and 94 GHz it is a shunt inductance of 190 and 260 ohm, which with
  the 20 fF coupling capacitor forms a high-pass section. Together with the stagger
  of the four collector tunings it holds the 77 GHz gain 12 dB below the 94 GHz gain
  at tt (p1db and tran94 benches). The first cut resonated this branch at 77 GHz.
  The search moved it to 37 GHz, where it scored better on gain, match and 77 GHz
  gain together, so the branch keeps the name trap but is no longer a notch.
- Stages 3 and 4 have a 5 pH emitter return coil each (``lreturn``), because their
  emitters reach gnd through real wiring. The emitter is a core pin, so the drawn
  core can replace the estimate.

Bias and wake-up
----------------

The chip draws its PTAT reference out of iref through M0, a diode-connected pMOS of
two units of W/L = 20/1 um. The gate line reaches M1 to M4 (6, 6, 8 and 8 units)
through a 140 kohm rppd filter with 4 pF of cap_cmim to vcc. With the gate
capacitance of the mirror, the corner from the iref current to a stage current is
120 kHz at tt (98 kHz at slow_hot and 144 kHz at fast_cold, from an AC run of a copy
of the mirror deck with a small current beside the reference). It keeps noise on the
chip's reference line out of the stage currents. Each output reaches its reference
node through a pMOS switch (Mcut1 to Mcut4, 20 um of W/L = 20/0.3 um for each mirror
unit). Each reference is an Nx = 1 npn13G2 with an rppd base resistor and an rppd
emitter resistor, decoupled by 1.5 pF, and feeds its stage base through the stage's
2 kohm rppd.

In power-down the switches open and an nMOS clamps each reference node to gnd. M0
keeps carrying the bench reference and nothing else loads the gate line, so the
filter resistor carries no current and the gate line stays at its operating voltage.
There is no switch at iref, and an external capacitance on the line does not have to
slew. The port table allows up to 50 pF on iref, and every bench puts 50 pF there.
The switches have L = 0.3 um because their leakage at 85 C sets the powered-down
current. The idle bench gives 0.25 uA with fast_cold's transistors, where switches of
L = 0.13 um drew 1.8 uA in a short copy of the mirror deck with en low.

When en rises, the switches close and M1 to M4 go from their linear region into
saturation. That moves charge onto the gate line, which sits 36 mV from its settled
value 5 ns after the edge at slow_cold, and iref also moves by a few millivolts as the
supply drops. The same edge starts a one-shot (193 kohm rppd, 1.7 pF delay and minimum
sg13_lv gates) that closes a transmission gate across the filter resistor for 200 to
310 ns, so the gate line and iref settle together through M0 in tens of nanoseconds.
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
currents follow PTAT. Both resistors were fitted at the four corners in copies
of the mirror deck, to 57 ohm and 33 kohm for stages 1 and 2 and 77 ohm and 51 kohm
for stages 3 and 4, and the table below is from the mirror bench itself. The coils'
DC resistance (0.04 ohm in Le1, 0.08 ohm in Le2) no longer takes part. At slow_cold
M3 and M4 keep 0.19 V from source to drain and Mcut3 and Mcut4 drop 14 mV more. M0
runs at Vds = Vsg (0.63 V there), so the pMOS ratio is 8% low at slow_cold, and the
fit takes that in.

.. list-table:: Mirror (``signoff sim CONFIG mirror --corner C --samples 0``, schematic)
   :header-rows: 1

   * - Corner
     - ic1 (mA)
     - ic2 (mA)
     - ic3 (mA)
     - ic4 (mA)
     - ic1_ptat
     - ic2_ptat
     - ic3_ptat
     - ic4_ptat
   * - tt
     - 3.098
     - 3.090
     - 4.075
     - 4.075
     - 1.033
     - 1.030
     - 1.019
     - 1.019
   * - slow_hot
     - 3.681
     - 3.675
     - 4.869
     - 4.869
     - 1.028
     - 1.027
     - 1.020
     - 1.020
   * - slow_cold
     - 2.515
     - 2.509
     - 3.250
     - 3.250
     - 0.994
     - 0.992
     - 0.963
     - 0.963
   * - fast_cold
     - 2.607
     - 2.598
     - 3.265
     - 3.264
     - 1.030
     - 1.027
     - 0.968
     - 0.968
   * - ss_bcs
     - 3.491
     - 3.484
     - 4.594
     - 4.594
     - 0.975
     - 0.973
     - 0.962
     - 0.962
   * - ff_wcs
     - 2.819
     - 2.809
     - 3.681
     - 3.681
     - 1.114
     - 1.110
     - 1.091
     - 1.091
   * - ff_hot
     - 3.591
     - 3.581
     - 4.658
     - 4.658
     - 1.003
     - 1.000
     - 0.976
     - 0.976

CONFIG is ``signoff/spelna.toml`` for the four corners and
``signoff/spelna_crossings.toml`` for ss_bcs, ff_wcs and ff_hot. The ptat columns are
each current over 3, 3, 4 or 4 mA times (T + 273.15)/300.15 at the simulator's
temperature.

The ratio still rests on the absolute value of rppd, because iref comes from outside
and nothing cancels rppd's spread. We budget it. At tt transistors, wcs and bcs rppd
alone move stages 1 and 2 by +3.3% and -3.4% and stages 3 and 4 by +5.0% and -5.2%
(copies of the mirror deck at tt with the resistor corner changed). The locked
corners pair wcs rppd with wcs transistors, where the two work against each other.
At ff_wcs they add, and the currents run 9 to 11% above PTAT.

The kit draws each npn13G2's area with a 10% sigma, so the stage currents spread
(``signoff sim signoff/spelna.toml mirror --corner tt``, 20 samples, schematic):

.. list-table::
   :header-rows: 1

   * - Stage
     - Mean (mA)
     - Sigma over mean
   * - 1
     - 2.919
     - 0.113
   * - 2
     - 3.016
     - 0.125
   * - 3
     - 4.032
     - 0.091
   * - 4
     - 4.089
     - 0.118

.. list-table:: Wake-up (``signoff sim CONFIG wakeup --corner C --samples 0``, schematic)
   :header-rows: 1

   * - Corner
     - Long power-down (ns)
     - Short power-down (ns)
     - Worst stage
     - One-shot (ns)
   * - tt
     - 44.1
     - 13.5
     - ic2, long
     - 251
   * - slow_hot
     - 33.7
     - 9.7
     - ic2, long
     - 306
   * - slow_cold
     - 91.1
     - 12.0
     - ic2, long
     - 298
   * - fast_cold
     - 54.0
     - 24.3
     - ic4, long
     - 203
   * - ss_bcs
     - 35.2
     - 8.6
     - ic2, long
     - 207
   * - ff_wcs
     - 41.5
     - 48.4
     - ic3, short
     - 301
   * - ff_hot
     - 29.8
     - 16.5
     - ic2, long
     - 210

Each figure is the time from the 50% point of the en edge until every collector
current stays within 2% of its settled value. The wakeup bench holds en high for
800 ns after each edge. ``scripts/settle.py`` takes the settled value at the end of
each window and fails the run when a current still moves by more than 0.1% over the
last 200 ns there. The one-shot width was read from the gate drive of the
transmission gate in a copy of the previous wakeup deck that also saves that node,
at the half-swing crossings. Both enable edges give the same width to 0.1 ns.

The idle bench at 85 C gives 0.018 uA at slow_hot and 0.250 uA at fast_cold with a
quiet input, and 0.024 uA and 0.251 uA with the -20 dBm 77 GHz tone, so the tone does
not turn the stages on (``signoff sim signoff/spelna.toml idle --corner C``,
schematic).

Cold corners
------------

The idle and wakeup benches run HBTs at zero current, where self-heating can stall
ngspice. Both ran to the end at slow_cold and fast_cold, in the sign-off run at their
corner settings (idle at 85 C) and by hand at -20 C for idle, with
``method=gear reltol=1e-4``. Some runs (wakeup and idle at fast_cold) log "temperature
limiting function received NaN" once at the operating point. ngspice then completes
dynamic gmin stepping, and the figures repeat from run to run.

.. list-table:: Idle current by hand at each corner's own temperature (schematic)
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

The table gives the RF figures at each corner from the sign-off run
(``signoff run signoff/spelna.toml``, schematic). The README gives every row with its
limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 94 GHz (dB)
     - Gain at 77 GHz (dB)
     - S21 least (dB)
     - S11 greatest (dB)
     - S22 greatest (dB)
     - NF (dB)
     - K least
   * - tt
     - 24.0
     - 11.9
     - 22.2
     - -16.4
     - -9.97
     - 4.53
     - 17.1
   * - slow_hot
     - 17.7
     - 9.9
     - 15.9
     - -16.4
     - -13.8
     - 6.26
     - 33.0
   * - slow_cold
     - 20.7
     - 12.0
     - 19.0
     - -15.9
     - -13.4
     - 4.64
     - 18.0
   * - fast_cold
     - 28.6
     - 13.1
     - 24.3
     - -12.6
     - -7.6
     - 3.34
     - 10.0

S21 at slow_hot has only 0.9 dB of margin, against the 17 dB that the plan budgets
for that corner. S22 misses its stretch limit of -10 dB at fast_cold, and at tt by
0.03 dB. Both come next, with the corners and mismatch.

Drawn core
----------

The core is drawn by ``layout/spelna_core.py``, a KLayout script that places the
kit's SG13_dev PCells one at a time and draws the metal between them. ``make layout``
writes ``build/spelna_core.gds``, the picture ``doc/spelna_core_layout.png`` and the
LVS schematic ``build/spelna_core.spice`` (``spice/spelna_core.sp`` followed by the
three leaf netlists). The device sizes sit together at the top of the script and
follow the leaf netlists. Every length is drawn on the kit's 5 nm grid, so the
reference emitter resistors are 1.925 and 2.695 um long against 1.924 and 2.694 um
in the netlist. The stages and the RF path are drawn first and the bias cell last, so
a change to the bias cell leaves the RF straps alone. The core is 171.2 um by
216.7 um.

.. image:: spelna_core_layout.png

The four stages sit side by side along the top edge, and every coil terminal is a
Metal3 pin on that edge in the order of the signal path. Each stage transistor sits
directly under its base, emitter and collector pins, with its input DC block to the
left. Its supply rsil sits under the vc pin, and its collector decoupling cap_cmim
lies just below the top row, reaching under the next stage, so the next stage's input
follows the vc pin closely. The damping rppd of stages 3 and 4 runs down between the
collector and vc pins. The other pins are on the left and right edges.

.. list-table:: Core pins
   :header-rows: 1

   * - Pins
     - Edge
     - Metal
   * - b1in b1 e1 c1 vc1, b2in b2 e2 c2 vc2, trap, b3in b3 e3 c3 vc3, b4in b4 e4 c4 vc4
     - top, left to right
     - Metal3
   * - rfin
     - left
     - Metal2
   * - rfout
     - right
     - Metal3
   * - vcc, en, iref
     - left
     - Metal2
   * - gnd
     - left (ground plane)
     - Metal4

The mirror pMOS are one row of 30 units of 20 um by 1 um in two fingers, with a dummy
at each end whose gate, source and drain are on vcc. The units are interleaved
symmetrically about the two M0 units in the middle (D 3 4 1 2 3 4 1 2 3 4 1 2 3 4 0 0
4 3 2 1 4 3 2 1 4 3 2 1 4 3 D, by mirror output). M0's drains go straight to iref,
and each output's drains to its own track, drain1 to drain4.

The switches Mcut1 to Mcut4 sit in a row of their own just under the mirror, in that
order, with ntap1 cells between them. They are drawn upside down in fingers of 5 um
by 0.3 um (24 for stages 1 and 2, 32 for stages 3 and 4), so their strips meet a
channel of their own between the two rows and their gates face the nMOS row, where
release_b runs. Each drainN track in that channel reaches the mirror's drainN track
through one 9.2 um Metal3 link over its switch, so drainN is the mirror's track and
that link.

Each npn13G2 reference sits 13 um below the emitters of its stage transistor (6 um
between the two outlines), in the same orientation and 2.5 um to the right of the
stage's first emitter. Each reference then shares its stage's temperature and the
gradients across it, so that the mirror ratio holds while the stages heat. Its
emitter resistor lies under it. Its base resistor is folded to its right into
segments of about 10 um (6 for stages 1 and 2, 10 for stages 3 and 4), below the
collector decoupling capacitor and clear of the damping resistor, and its 32 um
decoupling capacitor lies below that.

The rest of the bias cell lies under the switch row: the logic nMOS and clamps in one
row, then the filter resistor, the delay resistor, the 52 um filter capacitor and the
34 um delay capacitor side by side. Each end of these passives rises straight to the
gate channel of the nMOS row, which carries the gate line, so the filter capacitor's
plate is 6 um from the gate line's track.

The decoupling capacitors, the reference emitter resistors and the substrate ties
return to one ground plane on Metal4 that covers the core below the RF straps. The
stage emitters leave the core at their own pins (e1 to e4), because their
degeneration and return coils are outside it. The plane has 2 um holes on
a 15 um pitch, because the kit's rules ask for a slit in any metal wider than 30 um.
The substrate is tied to gnd only, through ptap1 cells beside every npn13G2 and in
the nMOS row, and the pMOS NWell is tied to vcc by ntap1 cells within 20 um of every
pMOS.

The straps below become series inductors in ``spice/spelna.sp``. Each is measured from
the device terminal (or capacitor via island) to the pin, on Metal3 unless stated.
The emitter straps are the emitter paths of stages 1 and 2. Each collector decoupling
capacitor also reaches its vc via island through 9 um of 2 um TopMetal1.

.. list-table:: Drawn straps (``make layout``)
   :header-rows: 1

   * - Net
     - Path
     - Length (um)
     - Width (um)
   * - rfin
     - pin to DC block, Metal2
     - 5.5
     - 2
   * - b1in, b2in, b3in, b4in
     - DC block to pin
     - 11.5
     - 2
   * - b3in
     - trap capacitor to b3in strap
     - 13.2
     - 2
   * - b1, b2, b3, b4
     - base to pin
     - 11.1
     - 2
   * - e1, e2, e3, e4
     - emitter to pin
     - 10.0
     - 2
   * - c1, c2, c3, c4
     - collector to pin
     - 8.8
     - 2
   * - c1
     - collector to stage 2 DC block, Metal2
     - 9.9
     - 2
   * - c2
     - collector to stage 3 DC block, Metal2
     - 19.9
     - 2
   * - c3
     - collector to stage 4 DC block, Metal2
     - 12.0
     - 2
   * - c4
     - collector to output DC block, Metal2
     - 12.0
     - 2
   * - vc1, vc2, vc3, vc4
     - decoupling via island to pin
     - 9.5
     - 2
   * - trap
     - trap capacitor to pin
     - 11.5
     - 2
   * - rfout
     - output DC block to pin
     - 7.3
     - 2

Each collector line to the next DC block passes the stage's vc pin first, and the
line from stage 2 also passes the trap capacitor. None of these straps is in
``spice/spelna.sp`` yet.

One run of ``signoff run signoff/spelna_core.toml`` on this layout gave SIGNOFF PASS:
no DRC error, an LVS match of 99 devices and 27 ports, the planted layout fault caught
by LVS, and S21 of the extracted core with its coils as below. The same run reports
37096 um2 of area and 2021 fF of extracted wiring capacitance. The coils and the strap
inductance are as in ``spice/spelna.sp``, which does not yet hold the straps above.

.. list-table:: S21, least from 88 to 100 GHz (``signoff run signoff/spelna_core.toml``, extracted)
   :header-rows: 1

   * - Corner
     - S21 (dB)
   * - tt
     - 22.43
   * - slow_hot
     - 16.02
   * - fast_cold
     - 26.31

``signoff extract signoff/spelna_core.toml`` on this layout gives the capacitance on
each RF net below, in total. The collector nets carry 6.4 to 8.0 fF against the 6 fF
of the schematic's estimate, and the RF pins 2.6 and 2.9 fF against 8 fF.

.. list-table:: Extracted capacitance on the RF nets (fF, ``signoff extract``)
   :header-rows: 1

   * - Net
     - Stage 1
     - Stage 2
     - Stage 3
     - Stage 4
   * - bNin
     - 3.0
     - 3.1
     - 5.1
     - 2.4
   * - bN
     - 3.3
     - 3.3
     - 2.8
     - 2.8
   * - eN
     - 4.0
     - 4.0
     - 3.1
     - 3.1
   * - cN
     - 6.5
     - 8.0
     - 6.4
     - 7.0
   * - vcN
     - 7.5
     - 7.4
     - 11.5
     - 11.7

rfin carries 2.6 fF, rfout 2.9 fF and trap 3.5 fF. The b3in figure includes the trap
capacitor's top plate and its strap, and vc3 and vc4 include the damping resistors'
return line.

Two benches of the models configuration have run on the extracted core, each at one
corner and without mismatch. The mirror bench at tt
(``signoff sim signoff/spelna.toml mirror --corner tt --samples 0``) gives the stage
currents below, against 3.098, 3.090, 4.075 and 4.075 mA on the schematic.

.. list-table:: Mirror at tt (``signoff sim``, extracted)
   :header-rows: 1

   * - Stage
     - Current (mA)
     - Over PTAT
   * - 1
     - 3.114
     - 1.038
   * - 2
     - 3.106
     - 1.035
   * - 3
     - 4.111
     - 1.028
   * - 4
     - 4.111
     - 1.028

The wakeup bench at slow_cold
(``signoff sim signoff/spelna.toml wakeup --corner slow_cold --samples 0``) ran to the
end and its deck printed 14.59 mW of supply power, but ``scripts/settle.py`` gave no
settling time, so neither the settling row nor the power row was judged. The script
takes the settled value at the sample before en crosses half its swing on the falling
edge. On the extracted core every collector current has fallen 0.23% by then, 27 ps
into the edge, and the script reads that as a current still moving. Over the 200 ns
before the edge begins, the currents move 0.02%. Read by hand from the same record,
with the settled value taken at the last sample before the edge, the currents settle
in 79.8 ns after the long power-down and 15.3 ns after the short one, against 91.1
and 12.0 ns on the schematic.

Every figure in the README is still from the schematic. K, B1, S11, noise
figure and the other rows have not been judged on the extracted core. The straps have
not been added to ``spice/spelna.sp`` or swept.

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
  carries no current in power-down would halve the move of iref. We have not tried it.
- **Idle bench would not finish.** ``tran 0.5p 1.02u`` caps the step at the 0.5 ps
  print step, about two million steps, and a run was stopped after 14 minutes. The
  bench now caps the step at 1 ns. During the tone the truncation error still holds
  the step near 0.4 ps, and a run takes 2 to 2.5 minutes. We have not compared it
  with a run forced to 0.25 ps throughout.
- **P1dB bench of 15 minutes a corner.** Four transients to 30 ns took 14.5 minutes
  at tt, because the truncation error holds the step near 0.3 ps whatever the
  maximum step. A run at -20 dBm that kept the whole record showed the 77 GHz output
  envelope steady to 0.02 dB from 2 ns on. The fit window now follows 10 ns, and the
  bench takes about 6 minutes at fast_cold.
- **tran94 bench error.** ngspice does not expand an indexed vector in ``$&``, so
  the EMF amplitude is copied into a scalar before it is printed.
