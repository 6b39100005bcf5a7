SPELNA design notes
===================

SPELNA is four common-emitter npn13G2 stages between 50 ohm ports, biased by one
cell from the chip's PTAT reference. Stages 1 and 2 are degenerated and sized for
noise and power match at 3 mA each. Stages 3 and 4 are plain gain stages at 4 mA
each. Every coil is a lumped inductor of Q = 15 outside the drawn core. These notes
record how the sizes were chosen and what went wrong on the way. Every figure names
the run that made it, and all figures here come from the schematic (the leaf cells
with estimated wire loads in ``spice/spelna_core.sp``). Nothing has been drawn or
extracted yet.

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
  at tt (p1db and tran94 benches). The search placed it there because a series
  trap at 77 GHz cost more in-band gain than it saved in compression.
- Stages 3 and 4 have a 5 pH emitter return coil each (``lreturn``), because their
  emitters reach gnd through real wiring. The emitter is a core pin, so the drawn
  core can replace the estimate.

Results at the typical corner
-----------------------------

TO BE FILLED

Design failures
---------------

TO BE FILLED
