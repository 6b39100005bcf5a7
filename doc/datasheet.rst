SPELNA datasheet
================

SPELNA is a 94 GHz low-noise amplifier hard macro in IHP SG13G2 for a Dicke
passive-imaging radiometer. Four common-emitter npn13G2 stages give more than 15 dB of
gain from 88 to 100 GHz between 50 ohm ports at every corner, 16.21 dB at slow_hot
with every piece of its wiring counted. A bias cell mirrors the chip's PTAT reference current into each stage, so the
stage currents track absolute temperature.
The enable pin powers the amplifier down between image lines and wakes it within a
known time. The core, every device but the coils, is drawn by one KLayout script and
takes 56365 um2 (218.1 um by 258.4 um). The coils are lumped inductors of Q = 15
outside the core.

::

    vcc ──────┬───────────────┬───────────────┬───────────────┐
           R2,C2           R2,C2           R2,C2           R2,C2     coil return, in each stage
             Lc1             Lc2             Lc3             Lc4
    rfin ─C1─Lb1─Q1──C1─Lb2─Q2──C1─┬─Lb3─Q3──C1─Lb4─Q4──Cout──────── rfout
                 │           │     Ctrap
                Le1         Le2    Ltrap
    iref ─┐
    en ───┴── lna_bias ── vb1..vb4, each into its stage base through 2 kohm rppd

Unless a figure says otherwise, it comes from the fresh clone's run of ``bash
.ci/run`` named in the README (``signoff run`` on the configurations in
``signoff/``), on the extracted core with its coils and a series inductor for each
drawn strap. The sign-off configurations extract the core with its capacitance, and
``signoff/spelna_wiring.toml`` counts all of its wiring: the extraction with
resistance and each stage transistor's drawn path to its pins. Figures marked model come from
the Verilog-A model, fitted in that same run to block simulations of the extracted
amplifier at the same corner. Nothing in this datasheet comes from silicon.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rfin
     - input
     - RF input from a 50 ohm source, DC blocked inside
   * - rfout
     - output
     - RF output into 50 ohm, DC blocked inside
   * - vcc
     - supply
     - 1.14 to 1.26 V, through at most 0.5 ohm and 200 pH of supply wiring
   * - gnd
     - ground
     - the Metal4 plane and every npn13G2 substrate terminal, pin on Metal4 at the
       core's top edge, where the plane meets the coils' ground
   * - gnd1 to gnd4
     - ground
     - each stage's decoupling return, a TopMetal1 pin on the top edge beside its vc
       pin, joined to the coils' ground outside the core
   * - en
     - input
     - enable, 1.2 V CMOS level, high is on
   * - iref
     - input
     - PTAT reference drawn out of the pin, 100 uA at 27 C, at most 50 pF on the line

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vcc (V)
     - Temperature (C)
     - Resistors, capacitors, HBTs
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - slow_hot
     - slow
     - 1.14
     - 85
     - worst case
   * - slow_cold
     - slow
     - 1.14
     - -20
     - worst case
   * - fast_cold
     - fast
     - 1.26
     - -20
     - best case

Every bench feeds vcc through 0.5 ohm and 50 to 200 pH, draws the PTAT reference out
of iref with 50 pF on its line, drives en through 50 ohm with 50 ps edges, and puts
50 ohm at both RF ports. The crossings of slow and fast devices with the other
passives (ss_bcs, ff_wcs, ff_hot) are judged in ``signoff/spelna_crossings.toml`` on the
core extracted with capacitance. Its rows there are the stage currents over PTAT
(crossing_ic1_ptat to crossing_ic4_ptat), the settling after en rises (crossing_settle)
and the least S21 from 88 to 100 GHz (crossing_s21) at all three crossings, the input
P1dB at 77 GHz (crossing_p1db_77) at ff_wcs alone, and the Dicke switch's loss, isolation,
S11 and S22, reflection balance and supply current (crossing_spdt_loss to
crossing_spdt_supply). ``signoff/spelna_wiring_crossings.toml`` judges ss_bcs and
ff_wcs with all of the wiring counted, over both coil forms: the least S21 from 88 to
100 GHz at ss_bcs (crossing_wiring_s21), and Rollett K and B1 at both
(crossing_wiring_rollett_k and crossing_wiring_stability_b1). S21 at ss_bcs is 16.61 dB
on the capacitance extraction and 15.14 dB with all of the wiring counted, against 15
dB (extracted, the fresh clone's run of commit ca8cef7 named in the README).

Performance
-----------

``make datasheet-tables`` (``scripts/datasheet_tables.py``) writes the tables of every
row at every corner into ``doc/datasheet_tables.rst`` from a complete run of ``make
test`` (here from the fresh clone's run). Each cell is the worst value at its corner.
A row over mismatch samples gives the worst sample, a mean row the mean of its
samples, and a spread row sigma over mean, and the last column says which netlist
made the figure.

.. include:: datasheet_tables.rst

The input P1dB at 94 GHz comes from the model alone. With all of the wiring counted,
S21 is 16.21 dB at slow_hot and every one of 20 mismatch samples there is above 15.3
dB. The input P1dB at 77 GHz is missed at the ff_wcs crossing, where it is -28.77 dBm
against the specification's -25 dBm. There wcs capacitors move the pass band's lower
skirt down towards 77 GHz and fast transistors at -20 C add gain, and coils that lower
that gain further lose S21 at 88 GHz at ss_bcs, where bcs capacitors move the skirt up.
After seven recorded attempts the row is out of reach (design notes, Compression at
ff_wcs). At the four locked corners it is -23.06 dBm at worst (slow_cold). That row
and the stage 3 and 4 currents at ff_wcs (1.142 of PTAT against 1.12) are listed in
``signoff/pending``. The stretch row S22 is missed at fast_cold alone.

Summary at tt, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - Supply power
     - 18.73 mW
     - extracted, wakeup bench
   * - Stage currents, settled
     - 3.01, 3.01, 4.05 and 4.05 mA
     - extracted, mirror bench without mismatch
   * - Core area
     - 56365 um2
     - drawn core, ``signoff run signoff/spelna_core.toml``
   * - NETD, LNA alone
     - 0.093 K (0.135 K at slow_hot, the worst corner)
     - model, ``scripts/netd.py``

Curves
------

.. figure:: datasheet_sparameters.png

   S21, S11 and S22 at tt, slow_hot and fast_cold, extracted core with its coils, from
   the first run of the sparam bench (series coil model, 50 pH of supply wiring),
   drawn by ``make plots``.

.. figure:: datasheet_noise.png

   Noise figure against a 290 K source from 80 to 110 GHz at the same corners, from
   the noise bench on the extracted core, drawn by ``make plots``.

.. figure:: datasheet_compression.png

   Gain against input power at 77 and 94 GHz, from the Verilog-A model at tt, fitted
   to the extracted amplifier by the model bench and swept from -40 to 0 dBm, drawn by
   ``make plots``. The dotted lines are 1 dB below the gain at -40 dBm.

.. figure:: datasheet_wakeup.png

   The four stage currents after en rises, from the wakeup bench at tt on the
   extracted core, first rising edge, drawn by ``make plots``.

.. figure:: spelna_core_layout.png

   The drawn core, from ``make layout``.

Wake-up
-------

After en rises the currents stay off for a few nanoseconds while the gate line of the
mirror switches swings, then rise with a short peak above their settled value, and
every current is within 2% of its settled value within the settling figure of the
results table. The supply must carry that peak. The settling row takes the worst
stage over a rising edge after a long power-down and one after 50 ns of power-down.
The peak currents of the earlier core are in the design notes, and have not been
read again since the core was redrawn.

Noise and NETD
--------------

The noise figure row is taken at 94 GHz. The model takes the noise temperature over
88 to 100 GHz weighted by the power gain, which is what the radiometer integrates, so
its noise figure is flat across the band and a little above the figure at 94 GHz.

NETD is estimated by ``scripts/netd.py`` from the model at each corner as
2 (T_scene + T_rec) / sqrt(B tau), with T_rec from the model's noise figure referred
to 290 K, a 300 K scene, B = 12 GHz, and tau the 30 ms line less the model's settling
time, since the amplifier is powered down once per line. It is the LNA's alone. The
Dicke switch in front of the amplifier raises T_rec by its loss and the noise of what
follows, and the front end's NETD is given under Dicke switch.

Stage currents and mismatch
---------------------------

Each stage current follows PTAT, 3, 3, 4 and 4 mA at 27 C, within the trim of the
stage currents over PTAT table. Over 20 mismatch samples at tt the stage currents
spread by the sigma over mean of the spread rows. The kit draws the area of every
npn13G2 with a 10% sigma whatever its size, so a stage current follows the area of its
own reference transistor, and larger devices do not reduce the spread.

Behavioural model
-----------------

``va/spelna.va`` is a Verilog-A model of the whole macro for system simulation, with
the ports rfin, rfout, vcc, gnd and en. It covers gain and match around the band,
noise figure, compression at 77 and 94 GHz, supply current, and the wake-up after en
rises as a continuous response. It has no iref pin and stands for the macro fed with
its PTAT reference at the corner of its card. It does not model temperature or supply
within a corner. ``make views`` compiles it and writes a card for each corner, and the
README says how to load them. The design notes describe its equations and fit.

Dicke switch
------------

spelna_spdt is the radiometer's Dicke switch, placed in front of the amplifier. It
connects com, the amplifier's input, either to ant or to an on-chip 50 ohm reference
load at die temperature. Each arm is a quarter-wave section of a coil from the arm's end
to com and the shunt devices' capacitance, with three npn13G2 (Nx = 9) to ground at the
arm's end in reverse saturation. A shunt coil at each arm's end resonates the wiring's
capacitance there. Two sg13_lv inverters from dicke drive a pMOS feed for each arm's
bases. The core (every device but the coils) is drawn by ``layout/spelna_spdt.py`` and
takes 3547 um2 (77.7 um by 45.6 um).

::

              Lquarter             Lquarter
    ant ─┬──────────────┬─ com ─┬──────────────┬───────┐
         │              │       │              │       │
      Lshunt  Q1..Q3   Cj     spelna        Lshunt  Q4..Q6  Rload 50 ohm (rppd)
         │      │       │     rfin..rfout      │       │       │
        gnd    gnd     gnd                    gnd     gnd     gnd

.. list-table:: Switch ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ant
     - input
     - antenna, 50 ohm, DC-coupled at 0 V through the switch
   * - com
     - output
     - to the amplifier's rfin, 50 ohm, at 0 V DC
   * - dicke
     - input
     - 1.2 V CMOS, high selects the reference load
   * - vcc
     - supply
     - 1.14 to 1.26 V, as the amplifier's
   * - gnd
     - ground
     - the core's Metal4 plane, whose pin on the top edge meets the coils' ground

Figures below come from ``signoff/spelna_spdt.toml`` (both cores extracted with
capacitance, with their coils and straps) at the amplifier's four corners, and in the
last column from ``signoff/spelna_wiring.toml``, where both cores are extracted with their
wiring resistance, both in the fresh clone's run of ``bash .ci/run`` named in the README.
The generated tables give every row at every corner.

.. list-table:: Switch and front end
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst (corner)
     - Wiring counted, worst
   * - Insertion loss at 94 GHz (dB)
     - at most 1.3 at tt
     - 1.52, open
     -
     - 1.89 (tt), open
   * - Insertion loss, 88 to 100 GHz (dB)
     - at most 2.0
     - 1.55
     - 1.87 (slow_hot)
     - 2.37 (slow_hot), open
   * - Isolation, 88 to 100 GHz and 77 GHz (dB)
     - at least 20
     - 22.67
     - 21.32 (slow_hot)
     - 20.90 (slow_hot)
   * - Reference load's share of the noise at com, antenna state (%)
     - at most 1
     - 0.47
     - 0.63 (slow_hot)
     - 0.87 (slow_hot)
   * - Worst S11 at ant and S22 at com (dB)
     - at most -10
     - -13.6
     - -12.9 (slow_hot)
     - -12.7 (slow_hot)
   * - States apart at com: reflection, loss (dB)
     - 0.1, 0.2
     - 0.059, 0.11
     - 0.065, 0.14 (slow_cold)
     - 0.052, 0.34 (fast_cold), open
   * - Switching after a dicke edge (ns)
     - at most 20
     - 0.56
     - 0.86 (slow_hot)
     -
   * - Input P1dB at 77 GHz, antenna state (dBm)
     - at least 0
     - above 10
     - above 10
     -
   * - Supply current (mA)
     - at most 3
     - 1.40
     - 2.05 (fast_cold)
     -
   * - Noise figure of switch and amplifier (dB)
     - 6.0 at tt, 8.5
     - 6.20, open
     - 8.22 (slow_hot)
     - 6.76 (tt) and 8.91 (slow_hot), open
   * - NETD of the front end, amplifier alone (K)
     -
     - 0.129, 0.092
     - 0.204, 0.134 (slow_hot)
     -

Open rows stand in ``signoff/pending`` with these figures. The isolation is least at
77 GHz, where the radar leaks, and the match is worst at com in the reference state.
The front end's gain from the selected source is 25.39 dB in the antenna state and
25.32 dB in the reference state at tt, and a Dicke radiometer reading the antenna at die
temperature sees an offset of 24.1 K at tt (20.2 to 35.6 K over the corners), a
calibration constant. The input P1dB row prints +10 dBm as a lower bound, since the
loss moves by 0.01 dB up to +10 dBm.

.. figure:: datasheet_switch.png

   S21 in both states, S11 at ant in the antenna state and S22 at com in the reference
   state at tt, slow_hot and fast_cold, from the switch's sparam bench on the extracted
   core with its coils, drawn by ``make plots``.

.. figure:: spelna_spdt_core_layout.png

   The drawn switch core, from ``make layout``.
