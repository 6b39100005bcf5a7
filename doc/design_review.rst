SPELNA design review
====================

The plan was reviewed before design work by working concrete cases through it at
the worst corners and by recomputing its budgets. A second reading of the plan and
the specification added three cases. This table keeps each finding in our words,
with its severity, the fix, the run that covers it and its state now. States come
from the sign-off run of ``make test`` unless they name another run. "Extracted"
means the drawn core with its coils and strap inductors, and "schematic" the leaf
cells with the wire-load estimates that the core had before it was drawn.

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
     - Met with capacitance extracted: S21 is 17.33 dB and the 94 GHz gain 19.9 dB at slow_hot. With all wiring counted they were 14.04 and 16.3 dB before the stage wiring was redrawn and the coils retuned, and are now 16.21 and 18.7 dB with the committed coils (Reading of the revised plan).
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
     - p1db_77 at every corner, crossing_p1db_77 at ff_wcs
     - In part. The input P1dB is -23.06 dBm at worst over the four corners (slow_cold),
       extracted, in the fresh clone's run named in the README. At the ff_wcs crossing,
       where wcs capacitors move the band's lower skirt down, it is -28.77 dBm, open in
       ``signoff/pending`` and out of reach after seven recorded attempts.
   * - 4
     - At slow_hot NFmin, input loss and lost stage gain add up to about 8.5 dB of
       noise figure.
     - serious
     - PTAT bias holds the stage gain. The budget counts feed resistors and input
       loss at 85 C.
     - nf at slow_hot
     - Met. 5.95 dB at slow_hot and 4.21 dB at tt, extracted.
   * - 5
     - Stage currents miss 3, 3, 4 and 4 mA by 8 to 18% through the unmirrored
       emitter coil resistance, unequal self-heating and base current.
     - serious
     - Each reference emitter resistor stands for ten times its stage's emitter
       coil resistance, and M1 to M4 are trimmed against the mirror bench at tt
       with self-heating on.
     - mirror bench, ic spread rows and the project's ic mean rows (3, 3, 4 and 4 mA within 5% over 20 samples at tt)
     - Fixed. Rows ic1_ptat to ic4_ptat hold every stage within 5% of PTAT at every corner (0.960 to 1.019, extracted, and 0.972 to 1.043 with the wiring resistance).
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
     - Fixed. At most 0.479 uA at 85 C at every corner, extracted. The gate line no longer has a hold pMOS, because pMOS switches in the mirror drains now cut M1 to M4.
   * - 8
     - After a power-down shorter than the one-shot, the delay node is still
       charged, no pulse comes and the gate line takes 3 us to return.
     - serious
     - An nMOS resets the delay node while en is low.
     - wakeup bench, second rising edge after 50 ns of power-down
     - Fixed. The wake after 50 ns of power-down settles in 13 to 62 ns over the corners, extracted.
   * - 9
     - A series-resistor coil of Q = 15 at 94 GHz over-damps far below the band, so
       K and B1 can pass on damping that a real coil lacks.
     - serious
     - K and B1 are judged with the series form and with a parallel-resistor coil
       of the same Q at 94 GHz, and the lower of each is printed.
     - rollett_k, stability_b1 at every corner
     - Fixed. K is at least 9.0 and B1 at least 0.00026 over both coil models and both supply inductances, extracted. B1 is smallest at 1 GHz, where both ports reflect almost fully through their DC blocks.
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
     - Fixed. ``spice/spelna_core.sp`` has no wire loads, and every bench simulates the extracted core.
   * - 12
     - The CPU estimate missed the model's own compression and wake-up runs.
     - minor
     - Estimate corrected.
     - CI wall time at each landing
     - Open. ``bash .ci/run`` in a fresh clone took 59.8 minutes on 8 cores on the
       redrawn core, and the p1db and idle benches with the resistance extracted take
       30 CPU-minutes or more a corner.
   * - 13
     - A -20 dBm 77 GHz tone at the input of the powered-down amplifier must not
       turn the stages on.
     - added
     - The reference nodes are clamped to gnd in power-down.
     - idle bench, idle_tone_ua
     - Met. With the tone, the idle current stays at most 0.250 uA at 85 C, extracted.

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
     - Fixed. At tt the returns cost 1.4 dB of S21 (23.6 dB with them shorted, 22.2 dB with 5 pH, in a copy of the sparam deck, schematic). The returns are now the drawn emitter straps, 10 um or 5.5 pH each, and the tuning includes them.
   * - 3
     - External capacitance on iref must slew with the reference current after
       wake-up, which can take longer than the one-shot. The gate line then
       recovers through R_f, well past 500 ns.
     - serious
     - No switch sits at iref. M0 stays diode-connected and conducting in
       power-down, so iref does not move when en rises. The port table states a
       maximum of 50 pF on iref, and every bench puts 50 pF there.
     - wakeup at every corner with 50 pF on iref
     - Fixed. Settling is at most 157.2 ns over the corners with 50 pF on iref, extracted, against 500 ns.

Review of the first whole circuit
---------------------------------

The landed circuit was read as netlists and benches, rerun at every corner, and held
against runs longer than the benches and against a second coil model. One more
reading covered the plan for the drawn core. Each finding below names the run that
now covers it. "Extracted" means the drawn core with its coils and strap inductors.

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
     - The wakeup bench took each current's final value at the end of its 1 us
       window, still 1.1 to 1.8% short of the settled current. Against the current
       after 8 us, ic1 at slow_hot entered the 2% band at about 845 ns.
     - serious
     - The gate line stays at its operating voltage in power-down, because pMOS
       switches in the mirror drains cut the outputs, so the filter carries no
       current and little charge moves at wake. ``scripts/settle.py`` takes the
       settled value at the end of each 800 ns window and fails the run when a
       current still moves by more than 0.1% over its last 200 ns.
     - settle and settle_budget at every corner, ``tests/test_settle.py``
     - Met. 157.2 ns at slow_cold, extracted (153.7 ns with all wiring counted), judged against a current shown settled, after the transmission gate across the filter was doubled (Review of the redrawn core).
   * - 2
     - The one-shot width and the kick capacitor were sized on the locked corners
       only, and both weaken at the passive crossings.
     - serious
     - The kick capacitor is gone. The wake-up needs only a pulse longer than about
       100 ns (203 to 306 ns over the corners and crossings, schematic).
     - crossing_settle in ``signoff/spelna_crossings.toml`` at ss_bcs, ff_wcs and
       ff_hot
     - Met. At most 77.0 ns at ff_wcs, extracted.
   * - 3
     - S21 at slow_hot was 15.9 dB on the schematic against the plan's 17 dB, and
       stages 3 and 4 ran 11.6% below their PTAT current there.
     - serious
     - Coils, DC blocks and trap retuned by ``make tuning``, and the stage
       currents follow PTAT within 5%.
     - s21 at every corner, ``make tuning-report``
     - Met. 17.34 dB at slow_hot on the schematic with wire-load estimates and assumed straps, before the core was drawn. On the extracted core with the drawn straps it was 17.01 dB, and it was 16.70 dB once the coils went up 7% to hold 15 dB at the ss_bcs crossing. The redrawn core, with its collector lines as straps, gave 15.56 dB (15.29 dB with the wiring resistance). With each stage's own ground strap and the strap inductance over the plane it gives 16.16 dB, and 14.04 dB with all wiring counted, against the plan's 16 dB. The redraw of the stage wiring and the retune gave 17.45 dB on the capacitance extraction and 16.33 dB with all wiring counted (Reading of the revised plan), and the committed coils give 17.33 and 16.21 dB.
   * - 4
     - Twenty mismatch samples at slow_hot spanned 15.36 to 16.86 dB.
     - serious
     - The project row s21_mismatch_slow_hot holds every sample at slow_hot.
     - s21_mismatch_slow_hot
     - Met. 15.99 to 17.02 dB over the 20 samples, extracted.
   * - 5
     - A coil with split loss and a 250 GHz self-resonance gave 15.1 dB at
       slow_hot.
     - serious
     - The coil model now keeps its DC resistance apart from its 94 GHz loss, and
       the tuning has 2 dB more gain at slow_hot.
     - a copy of the sparam deck with that coil, slow_hot, extracted
     - 15.05 dB with that coil against 16.70 dB with the project's, on the core before the redraw, not rerun since. It held 15 dB
       with 0.05 dB to spare, which is the design's thinnest margin on the coil model.
   * - 6
     - Stage currents strayed 8 to 12% from PTAT at the locked corners, with no row
       on them.
     - serious
     - Base and emitter resistors of the references refitted at the four corners.
       The mirror bench prints each current over its PTAT value.
     - ic1_ptat to ic4_ptat (0.95 to 1.05) at every corner
     - Met. 0.960 to 1.019 over the four corners, extracted. Stages 3 and 4 come within 1% of the limit at slow_cold.
   * - 7
     - The mirror ratio rests on the absolute value of rppd, which nothing cancels
       because iref comes from outside. The locked corners hide part of it.
     - serious
     - Budgeted. The crossing rows allow 5% for the trim and 7% for rppd.
     - crossing_ic1_ptat to crossing_ic4_ptat (0.88 to 1.12)
     - Open. 0.954 to 1.142 at ss_bcs, ff_wcs and ff_hot, extracted. Stages 3 and 4 run 14.2% high at ff_wcs, against 12% (pending).
   * - 8
     - The coil model put its whole 94 GHz loss in the DC path, and the reference
       emitter resistors were trimmed to ten times it, so stage 2 would run about 7%
       high on silicon.
     - minor
     - Each coil has the DC resistance of a drawn line (2.2 mohm for each pH), and
       the references were retrimmed to it. The port table gives it.
     - mirror at every corner
     - Fixed. With the new coil and the old trim, ic2 ran 9% high at tt. It is now
       within 1% of 3 mA at tt, extracted.
   * - 9
     - The extraction gives no inductance, so straps from each device to its pin and
       the emitter paths of stages 1 and 2 were missing from every run.
     - serious
     - Each strap and emitter path is a series inductor of 0.55 pH an um of its drawn
       length, and the coils are tuned net of them.
     - every RF bench, strap sweep at slow_hot
     - Met. With the straps scaled from 0.5 to 1.5 times, S21 at slow_hot stays between 16.04 and 17.14 dB and S11 below -11.7 dB, extracted. The collector lines to the next DC block are inside the core and have no inductance in any run.
   * - 10
     - The sign-off took about 68 CPU-minutes before the extraction slowed every run,
       with the p1db bench the longest.
     - minor
     - The P1dB fit follows 6 ns instead of 10 ns, the wakeup record is 1.75 us
       instead of 3 us, and ``make test`` runs the three configurations side by side.
     - CI wall time in the README
     - Open. The redrawn core and the configuration with resistance take CI past the 30
       minutes that the specification aims at (see the README); no check was dropped,
       and the longest jobs have not yet been shortened.

Review of the drawn core
------------------------

The landed core was read as layout script, netlists, benches and model, and the same
GDS was extracted with its wiring resistance for single-corner runs. Each finding
below was mended in the redrawn core. "With resistance" means the core extracted with
its wiring resistance in ``signoff/spelna_wiring.toml``; its figures come from the
sign-off run of ``make test`` at the landing of the redrawn core. The review of the
redrawn core below gives the figures with all of the wiring counted.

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
     - Every via stack in the RF path had one cut a level (9 ohm a cut). With
       resistance, S21 was -6.96 dB at tt and -13.3 dB at slow_hot, and the noise
       figure 19.6 dB at slow_hot.
     - fatal
     - RF straps on TopMetal1, plates joined on TopMetal1 with no via, full via
       arrays at every other RF junction, and a wiring table of every path against
       its budget.
     - every row of ``signoff/spelna_wiring.toml``, ``tests/test_wiring.py``, the
       faults single_cut_input and single_cut_emitter
     - Met for the specification's rows with resistance: S21 15.29 dB and noise figure
       6.55 dB at slow_hot, 21.02 dB at tt. The plan's 16 dB at slow_hot was missed
       then (best of three tuning searches), and is met since the redraw of the stage
       wiring (Reading of the revised plan). Every path meets its budget in the wiring
       table.
   * - 2
     - One 2 um Metal2 supply bus fed the whole core from its left end. With
       resistance the mirror sources sat 85 mV below the pin at slow_cold and stages
       3 and 4 ran at 0.85 of PTAT.
     - serious
     - vcc on an 8 um TopMetal1 bus, and the mirror on its own TopMetal1 line from the
       pin.
     - wiring_supply_drop_mirror and wiring_supply_drop_rsil, wiring_ic1_ptat to
       wiring_ic4_ptat
     - Met. 2.4 mV to the mirror sources and 9.6 mV to the rsil at worst (slow_hot),
       31.4 mV above vdsat and 11.4 mV across the cut switches at slow_cold, stage
       currents 0.972 to 1.043 of PTAT with resistance.
   * - 3
     - DC paths carried up to 12 times the kit's current density at 85 C.
     - serious
     - Every DC path sized for two thirds of the LEF density at its current at 85 C
       and 1.26 V, and two cuts under every wire wider than 1.4 um.
     - the DC rows of the wiring table, ``tests/test_wiring.py``
     - Met. The most loaded DC path takes 0.97 of its two thirds (the stage 3 and 4
       collector plates), from ``make layout``.
   * - 4
     - The coils' ground was an ideal node apart from the core's Metal4 plane.
     - serious
     - Four gnd straps from the top edge to the decoupling plates, which join the
       plane, modelled as one strap of a quarter of one strap's inductance and swept
       with the others.
     - sparam and noise, the strap sweep of ``make tuning-report``
     - Modelled. The strap sweep is in the design notes (Matching and tuning).
   * - 5
     - Each reference shares its stage's temperature only in the design notes. Stage
       3 rises about 15 K and its reference about 4 K, and no run couples them.
     - serious
     - ``make reference-temperature`` runs the mirror bench with each reference 5 K
       warmer and 5 K cooler.
     - ``make reference-temperature``, outside CI
     - Open. 5 K moves a stage by up to 12% at fast_cold, and only slow_hot holds
       the 5% rows (design notes, Reference temperature).
   * - 6
     - The lines from each collector to the next DC block had no inductance in any
       run.
     - minor
     - The collector and the next DC block have pins of their own, and the line is
       two straps from the coil terminal.
     - every RF bench
     - Modelled.
   * - 7
     - The emitter returns of stages 3 and 4 used the coil subcircuit with its loss.
     - minor
     - They take the strap model.
     - every RF bench
     - Fixed.
   * - 8
     - The model's limiters and supply current follow neither the bias nor vcc.
     - minor
     - To be done with the front end's models.
     - model bench
     - Open, not part of this work.

The extraction with resistance ties each npn13G2 to its net's port node, so no run
puts the wiring from a stage transistor to its pins in series. The wiring table holds
those paths (at most 0.30 ohm in an emitter path, 1.36 ohm in a base path and 1.07 ohm
in a collector path), and the fault single_cut_emitter shows its test catching a stage
1 emitter drawn with one cut a level.

Review of the redrawn core
--------------------------

The redrawn core was read as layout script, netlists, benches and notes, and its
figures were rerun in copies with the wiring that the runs did not yet count. Each
finding below is mended here. "All wiring counted" means ``signoff/spelna_wiring.toml``
as it now stands: the core extracted with its resistance, each stage transistor's drawn
paths in series at its terminals and each stage's own ground strap. Its states come
from the fresh clone's run of ``bash .ci/run`` named in the README.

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
     - The resistance-extracted netlist ties every npn13G2 to its net's port node,
       while MOSFETs and resistors keep their terminal nodes, so the wiring from each
       stage transistor to its pins (base 1.24 to 1.36 ohm, emitter 0.19 to 0.30 ohm,
       collector 0.99 to 1.07 ohm by the wiring table) was in no run. With those
       twelve paths in series, S21 fell from 15.29 to 13.99 dB at slow_hot and from
       21.02 to 19.69 dB at tt.
     - fatal
     - A pending row whose reason starts with 'tool:'. ``make layout`` writes the
       paths from its table to ``build/spelna_core_paths.inc``, which only the
       resistance-extracted configuration includes, and ``spice/spelna.sp`` puts them
       in series at the transistor's terminals through stage_paths. The tighter path
       budgets and the retune that win the gain back are the next piece of work.
     - every row of ``signoff/spelna_wiring.toml``, ``tests/test_stage_paths.py``
     - Counted. S21 was 14.04 dB at slow_hot and 20.17 dB at tt with all wiring
       counted, under the specification's 15 dB. The redraw and retune of rows 10 to
       13 give 16.33 and 22.89 dB, 16.21 and 22.73 dB with the committed coils, and the
       tool row stays in ``signoff/pending``.
   * - 2
     - The four ground straps were one inductor of a quarter of one strap's, shared by
       every stage, while each stage returned through its own strap (6.06 pH more in
       each stage's return gave 14.98 dB at slow_hot against 15.29 dB).
     - serious
     - Each decoupling bottom plate is a net of its own (gnd1 to gnd4) that reaches
       the coils' ground through its own 13.6 um TopMetal1 strap and pin, with its own
       strap inductor and its extracted resistance. The Metal4 plane reaches the top
       edge and has a pin of its own there. The emitters of stages 3 and 4 keep their
       own straps.
     - sparam at every corner, the strap sweep at slow_hot
     - Modelled. At slow_hot with all wiring counted the straps at half and one and a
       half times their estimate give 16.20 and 16.02 dB against 16.21 dB with the
       committed coils (report of ``make tuning``). At the ff_wcs crossing K is 7.37 on the
       capacitance extraction and 10.3 with all wiring counted, which
       crossing_wiring_rollett_k holds (design notes, Crossings).
   * - 3
     - The strap inductance an um was the microstrip figure at 9.7 um height (0.55 pH
       an um for 4 um), while the straps are TopMetal1 1.83 um above Metal4.
     - moderate
     - The Metal4 plane now runs under every strap up to the top edge, and each
       strap's inductance an um comes from its width over the plane at 1.83 um (0.33,
       0.28 and 0.16 pH an um at 3, 4 and 9.3 um).
     - sparam at slow_hot with the 50% strap sweep
     - Modelled. At slow_hot with all wiring counted the old rule would give 13.64 dB
       against 14.04 dB.
   * - 4
     - The wakeup bench took each current's settled value at the end of an 800 ns
       window that still moved, so every corner read about 30 ns early and slow_cold
       with resistance gave no figure. Against a current shown settled the core took
       305 ns at slow_cold.
     - moderate
     - 3 us windows, and ``scripts/settle.py`` judges against the end point of an
       exponential fitted to each window's tail, refusing a run whose tail does not
       follow it. The transmission gate across the bias filter is twice as wide (8/16
       um), because it was barely on at slow_cold.
     - settle, settle_budget, wiring_settle, crossing_settle
     - Met at every corner of both configurations: 157.2 ns at slow_cold
       (153.7 ns with resistance) against the 250 ns budget.
   * - 5
     - The idle bench spent most of its time on a 20 ns 77 GHz tone that no row
       judged, 13 to 16 CPU-minutes a corner with resistance.
     - minor
     - The idle bench judges the quiet current alone. The tone is a bench of its own
       (``benches/idle_tone.sp``), judged by the row idle_tone_current at fast_cold
       and 85 C against the specification's 2 uA.
     - idle_current, wiring_idle_current, idle_tone_current
     - Met. 0.481 uA with the tone at fast_cold.
   * - 6
     - On a machine shared with other runs CI passed the p1db bench's 90 minute
       time-out with resistance at slow_cold and the idle bench's 60 minutes at three
       corners, and exited 2 after about 100 minutes.
     - serious
     - The p1db bench stops its three low powers at 1.5 ns, where they have settled,
       and the resistance-extracted configuration has a deck of its own that stops all
       four there, judged at slow_cold. The tone left the idle bench. No bench has a
       minutes key.
     - CI wall time and each bench's time in the README
     - Met. No bench takes more than 15 CPU-minutes a corner (p1db 13.5 with all
       wiring counted, model 12.9), and the fresh clone's ``bash .ci/run`` took 34.2
       minutes on 8 cores (README, Bench times).
   * - 7
     - Twenty mismatch samples at slow_hot with the resistance extracted (before the
       transistors' paths and the own ground straps were counted) gave 14.74 to 16.04
       dB over the eighteen that finished, three of them under 15 dB, and no row judged
       mismatch with resistance.
     - serious
     - The slow_hot mismatch row moved to ``signoff/spelna_wiring.toml``
       (wiring_s21_mismatch_slow_hot, 20 samples at the specification's 15 dB) on a
       band-only deck, ``benches/sparam_band.sp``, which gives the full bench's figure
       for every sample.
     - wiring_s21_mismatch_slow_hot
     - Met. 15.37 to 16.58 dB over the 20 samples with all wiring counted, every
       one finished.
   * - 8
     - The wiring table took 1.05 of PTAT for the stage currents, while the crossings
       allow 1.12 and the mismatch sigma is 9 to 13%. The stage 3 and 4 collector plate
       would carry 1.04 of its capacity at 1.12 of PTAT.
     - moderate
     - The table takes 1.12 of PTAT at 85 C times one plus three sigma of 13%, 7.43 mA
       for stages 3 and 4 and 5.57 mA for stages 1 and 2. The collector's Metal1 is
       drawn out above the bar with three rows of Via1, and the rsil of stages 3 and 4
       is 13 um by 23.0 um (13.05 ohm, as the 9 um one), so each end takes 31 cuts.
     - ``tests/test_wiring.py``
     - Met. The most loaded DC paths are at 0.91 of two thirds of the LEF density
       (design notes, Gain with all of the wiring counted).
   * - 9
     - With the resistance extracted two of twenty samples at slow_hot never finished
       the sparam bench. Each converged for the first sweeps and failed its operating
       point on a later reset whose change leaves the DC circuit the same.
     - serious
     - The coil model switches between its series and parallel forms by an inductance
       and a capacitance alone, which put nothing in the DC matrix, so every sweep of a
       sample solves one operating point along one path.
     - wiring_s21_mismatch_slow_hot, every sparam run with resistance
     - Met. All 20 samples finished in each of three runs with different
       extractions before the redraw, and in the fresh clone's run of ``bash .ci/run`` named in the
       README (design notes, Mismatch with all of the wiring counted).

Reading of the revised plan
---------------------------

The revised plan for the drawn core's wiring was then read against the kit's PCell and
the landed figures. These rows close with the redraw and retune of the stage wiring
(design notes, Gain with all of the wiring counted). Figures with all wiring counted
come from ``signoff/spelna_wiring.toml`` in the fresh clone's run of ``bash .ci/run`` named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 10
     - Wiring only subtracts gain. The core with its resistance gave 15.29 dB at slow_hot
       before any transistor path was counted, and the budgets alone would end near
       14.6 to 14.9 dB nominal and 14.0 to 14.4 dB for the worst sample.
     - serious
     - A gain ledger at slow_hot in the design notes, the stage wiring drawn for its
       capacitance as well as its resistance, and the coils retuned with both coil
       forms and every piece of wiring counted.
     - wiring_s21, wiring_s21_budget_slow_hot, wiring_s21_mismatch_slow_hot
     - Met. With all wiring counted S21 is 16.21 dB at slow_hot and 22.73 dB at
       tt, and the noise figure 6.67 dB at slow_hot, with the committed coils. The
       capacitance extraction gives 17.33 dB at slow_hot.
   * - 11
     - The PCell puts the emitter on Metal2 over 8 Via1 cuts a finger (0.281 ohm at Nx
       = 4, 0.188 ohm at Nx = 6), so 0.15 ohm counted from Metal1 is out of reach.
     - serious
     - Emitter paths are counted from the PCell's Metal2 pin, at most 0.2 ohm for
       stages 1 and 2 and 0.26 ohm for stages 3 and 4, and one recorded run at
       slow_hot adds the PCell's own Via1 rows.
     - ``tests/test_wiring.py``, the recorded run
     - Met. 0.182 and 0.253 ohm. With the PCell's rows added, S21 at slow_hot is
       16.21 dB and the noise figure 6.66 dB (design notes, Ledger).
   * - 12
     - Each PCell bar takes one row of Via1 (18 base cuts at Nx = 4, 0.50 ohm), and at
       7.4 mA stage 3's collector needs 28 cuts where its bar holds 21, while the 22-cut
       rsil ends reach 1.26 of their capacity.
     - serious
     - Base Metal1 drawn out below the bar with a Via1 array of many rows, the base's
       upper levels set 1.5 um back from the emitter's Metal2, and the rsil of stages 3
       and 4 widened.
     - ``tests/test_wiring.py``, the fault single_row_base
     - Met. 0.281 and 0.284 ohm, judged by wiring_base_paths on the include that
       the runs take, and the rsil ends at 0.90 of their capacity. The planted fault
       single_row_base, stage 3's base drawn as before (1.357 ohm), fails that row.
   * - 13
     - The collector budget assumed that the tank's current crosses the collector
       wiring, but that wiring carries the device's signal current and only its own
       output capacitance's current loses there.
     - moderate
     - Collector paths follow the DC rule within 1.1 ohm, with the least metal over
       the device, and their area goes to the base.
     - ``tests/test_wiring.py``
     - Met. 0.872 ohm in stages 1 and 2 and 0.654 ohm in stages 3 and 4, with 6.5 and
       5.3 fF to the emitter.
   * - 14
     - The retune for ff_wcs left S21 at ss_bcs 13.48 dB with all wiring counted, which no
       row judged.
     - serious
     - A row there, held by the tuning search.
     - crossing_wiring_s21
     - Met. 15.14 dB.

Review of the front end plan
----------------------------

The plan's sections on the Dicke switch, the detector and the sequencer were read
against the specification and worked by hand and by short Python models. The rows below
are those findings as they stand now that the switch and the switch with the amplifier
(the front end) are built. The detector and the sequencer are not built yet and stand in
``signoff/pending``. Switch figures come from ``signoff/spelna_spdt.toml`` (both cores
extracted with capacitance) and ``signoff/spelna_wiring.toml`` (with their wiring
resistance) in the fresh clone's run of ``bash .ci/run`` named in the README.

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
     - One iref pin for the amplifier and the detector: a detector diode the size of M0
       leaves the amplifier 50 uA, and cutting it with en steps M0's current at every
       wake.
     - serious
     - The detector has its own PTAT reference pin, iref_det.
     - amplifier stage currents with the detector on
     - Open. The detector is not built (``signoff/pending``).
   * - 2
     - At slow_hot, with 2.0 dB of switch loss, an amplifier noise figure of 6 dB and a
       detector of 0.5 pW/sqrt(Hz), the NETD is 0.316 K against 0.3 K.
     - serious
     - Detector NEP at most 0.3 pW/sqrt(Hz) at its input, and tau less the blanking
       at every dicke edge as well as the wake-up.
     - NETD at every corner
     - In part. The front end's NETD with the switch's loss is printed by the
       frontend_noise bench at every corner: 0.128 K at tt and 0.203 K at slow_hot with
       capacitance extracted, against 0.092 and 0.134 K for the amplifier alone. The detector's NEP and the
       blanking come with the detector and the sequencer.
   * - 3
     - 1% video settling after a dicke edge needs a 94 GHz transient of about 4 us,
       11 to 19 CPU-hours a corner.
     - serious
     - Video settling from the video path's small-signal response, the whole front end
       at transistors for about 60 ns around one dicke edge, and every new bench in the
       CPU table first.
     - CI wall time
     - In part. The switch's own switching bench runs 41 ns through both dicke edges
       at 94 GHz (86 to 94 CPU-seconds a corner), and every switch bench entered the README's
       CPU table before it joined CI. The video path comes with the detector.
   * - 4
     - 150 mV above saturation on both the mirror pMOS and its cut switch needs 0.30 V,
       and slow_cold leaves 0.195 V.
     - serious
     - At slow_cold each mirror pMOS keeps 30 mV above vdsat and each cut switch drops
       at most 15 mV, from the resistance-extracted operating point.
     - wiring_mirror_headroom and wiring_cut_drop at slow_cold
     - Met. 35.3 mV above vdsat and 11.3 mV of cut switch drop at slow_cold.
   * - 5
     - A -25 dBm 77 GHz leak at ant reaches the detector at about -6 dBm in the antenna
       state and -26 dBm in the reference state.
     - minor
     - Switch isolation at 77 GHz, detector gain stages 15 dB lower at 77 GHz than at
       94 GHz, and a detector overload transient.
     - spdt_isolation, which takes the least of 88 to 100 GHz and 77 GHz
     - In part. The switch isolates at least 21.3 dB at 77 GHz at every corner with
       capacitance extracted and 20.9 dB with its wiring resistance. The detector's
       rows come with the detector.
