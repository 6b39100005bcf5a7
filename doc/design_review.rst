SPELNA design review
====================

The plan was reviewed before design work by working concrete cases through it at
the worst corners and by recomputing its budgets. A second reading of the plan and
the specification added three cases. This table keeps each finding in our words,
with its severity, the fix, the run that covers it and its state on the first whole
circuit. States name the run that was read. "Schematic" means the leaf cells with
estimated wire loads, because nothing is drawn yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - With a constant reference, fT and gm fall at slow_hot enough to take S21
       from about 21 dB to between 11 and 15 dB over four stages.
     - serious
     - The reference is PTAT, so gm holds over temperature. Stage sizes come from
       one-device runs at tt and at slow_hot.
     - s21 and main_gain at slow_hot, ``make sizing``
     - Met. S21 is 15.9 dB and the 94 GHz gain 17.7 dB at slow_hot in the sign-off run, a thin margin.
   * - 2
     - A 1:10 area mirror forces Nx = 10 stages, which have too little gain and a
       noise match far from 50 ohm.
     - serious
     - Each reference is an Nx = 1 npn13G2 whose rppd emitter resistor sets the
       10:1 current ratio for any stage size.
     - mirror bench mean currents, s21, nf
     - Fixed. Stages are Nx = 6 and Nx = 4, and the mirror bench puts them within 0.3% of 3, 3, 4 and 4 mA at tt.
   * - 3
     - At fast_cold the 77 GHz gain is high enough to put the input P1dB between
       -30 and -38 dBm.
     - serious
     - The interstage network and the stagger of the collector tunings hold the
       77 GHz gain well below the 94 GHz gain. Stages 3 and 4 run at 4 mA.
     - p1db_77 at every corner
     - Met. No 1 dB compression up to -20 dBm at tt, slow_hot and fast_cold, -20.4 dBm at slow_cold. The 77 GHz gain is 13 dB at fast_cold against 28.6 dB at 94 GHz.
   * - 4
     - At slow_hot NFmin, input loss and lost stage gain add up to about 8.5 dB of
       noise figure.
     - serious
     - PTAT bias holds the stage gain. The budget counts feed resistors and input
       loss at 85 C.
     - nf at slow_hot
     - Met. 6.26 dB at slow_hot and 4.53 dB at tt.
   * - 5
     - Stage currents miss 3, 3, 4 and 4 mA by 8 to 18% through the unmirrored
       emitter coil resistance, unequal self-heating and base current.
     - serious
     - Each reference emitter resistor stands for ten times its stage's emitter
       coil resistance, and M1 to M4 are trimmed against the mirror bench at tt
       with self-heating on.
     - mirror bench, ic spread rows and the project's ic mean rows (3, 3, 4 and 4 mA within 5% over 20 samples at tt)
     - Fixed at tt (3.007, 3.006, 4.000 and 3.998 mA). Stages 3 and 4 stray 8 to 12% from PTAT at the other corners, which no row binds yet.
   * - 6
     - Subtracting a fixed 100 uA leaves the 1 Mohm current of the bench in the
       idle figure, 2.26 uA against 2 uA.
     - serious
     - idle_ua subtracts the measured iref pin current.
     - idle_current at every corner
     - Fixed. ``benches/idle.sp`` subtracts the current of the iref pin's sense
       source.
   * - 7
     - A hold switch that also carries the bench current gives M0 a Vsg, which M1
       to M4 mirror into the grounded reference nodes.
     - serious
     - The gate line has its own hold pMOS, which carries no bench current. M0
       stays diode-connected and carries the bench current in power-down, so no
       switch sits at iref (see case 3 of the second reading).
     - idle_current at every corner at 85 C
     - Fixed. At most 0.114 uA at 85 C at every corner.
   * - 8
     - After a power-down shorter than the one-shot, the delay node is still
       charged, no pulse comes and the gate line takes 3 us to return.
     - serious
     - An nMOS resets the delay node while en is low.
     - wakeup bench, second rising edge after 50 ns of power-down
     - Fixed. The wake after 50 ns of power-down settles in 40 to 147 ns over the corners.
   * - 9
     - A series-resistor coil of Q = 15 at 94 GHz over-damps far below the band, so
       K and B1 can pass on damping that a real coil lacks.
     - serious
     - K and B1 are judged with the series form and with a parallel-resistor coil
       of the same Q at 94 GHz, and the lower of each is printed.
     - rollett_k, stability_b1 at every corner
     - Fixed. K is at least 10.0 and B1 at least 0.00024 over both coil models and both supply inductances. B1 is smallest at 1 GHz, where both ports reflect almost fully through their DC blocks.
   * - 10
     - HBT self-heating can stall ngspice at zero current or when cold, and the idle
       and wakeup benches run there.
     - serious (tool)
     - Both benches run at slow_cold and fast_cold from the first circuit, with gear
       integration and reltol = 1e-4.
     - idle and wakeup at every corner
     - Fixed. Both benches finish at every corner, and idle also by hand at -20 C (design notes, cold corners).
   * - 11
     - Wire loads at the top level would be counted twice after extraction.
     - minor
     - Wire loads sit in ``spice/spelna_core.sp`` while the leaves are the listed
       cells, and go in the change that draws the core.
     - extracted runs
     - Open until the core is drawn, listed in signoff/pending.
   * - 12
     - The CPU estimate missed the model's own compression and wake-up runs.
     - minor
     - Estimate corrected.
     - CI wall time at each landing
     - The sign-off run takes 6 minutes on 8 cores without the model. The p1db bench is the longest, about 6 minutes a corner, after its fit window moved from 30 ns to 10 ns.
   * - 13
     - A -20 dBm 77 GHz tone at the input of the powered-down amplifier must not
       turn the stages on.
     - added
     - The reference nodes are clamped to gnd in power-down.
     - idle bench, idle_tone_ua
     - Met. With the tone, the idle current stays at most 0.119 uA at 85 C.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - An ideal vcc source hides feedback through the shared supply. 50 pH of
       supply wiring is 30 ohm at 94 GHz, and each ohm left on the rail adds 0.1 to
       0.2 of loop gain from stage 4 back to stage 1.
     - serious
     - Every bench feeds vcc through 0.5 ohm and a supply inductance. The sparam
       bench judges S21, K and B1 at 50 pH and at 200 pH, and the port table states
       the supply wiring that the design allows.
     - sparam at every corner
     - Fixed. Every bench feeds vcc through 0.5 ohm and 50 to 200 pH, and S21 moves by less than 0.02 dB between the two at tt.
   * - 2
     - The emitters of stages 3 and 4 were tied to gnd inside the core, and the
       kit's extraction gives no inductance. A 5 pH via stack and strap adds about
       9 ohm to an input resistance near 12 ohm, about 2 dB a stage that no run
       would show.
     - serious
     - The emitters of stages 3 and 4 are core pins, grounded through a 5 pH coil
       each (``lreturn``) in schematic and extracted runs alike.
     - sparam, tran94 and noise at every corner
     - Fixed. At tt the returns cost 1.4 dB of S21 (23.6 dB with them shorted, 22.2 dB with 5 pH, in a copy of the sparam deck), and the tuning includes them.
   * - 3
     - External capacitance on iref must slew with the reference current after
       wake-up, which can take longer than the one-shot. The gate line then
       recovers through R_f, well past 500 ns.
     - serious
     - No switch sits at iref. M0 stays diode-connected and conducting in
       power-down, so iref does not move when en rises. The port table states a
       maximum of 50 pF on iref, and every bench puts 50 pF there.
     - wakeup at every corner with 50 pF on iref
     - Fixed. Settling is 80 to 150 ns over the corners with 50 pF on iref.
