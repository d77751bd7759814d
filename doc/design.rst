Drive chain
===========

This note walks through the drive chain as it stands: the driver, the four
push-pull stages and the combiner, and the budget that ties them together. It
is meant for a colleague who picks the design up next, so it says where the
budget closes and where it does not.

Every figure comes from a run of the schematic at commit f481bdb (the circuit
is unchanged since), made with ``signoff sim``. A run is named as
*bench, corner*. Benches in ``signoff/aegen.toml`` are the sign-off benches;
``stage`` and ``load`` live in ``design/aegen.toml``, which CI does not run.
For example, "stage, ss_cold" is::

    signoff sim design/aegen.toml stage --corner ss_cold --samples 0

The chain
---------

The pins feed a pseudo-differential class-AB NMOS pair (``pa_driver``,
800 um a side, 300 ohm between the drains, a PMOS keeper that holds the drains'
common mode). Its two outputs ``drv_p`` and ``drv_n`` go to all four stages.
Each stage side couples the drive through 20 pF and a series NMOS switch onto
5.5 pF into the NMOS gate and 11 pF into the PMOS gate. The output devices are
a 320 um NMOS and a 960 um PMOS a side. The drains drive the primary of one
transformer. The four secondaries are in series into 50 ohm, with an effective
ratio m = 0.28, so each primary sees about 159 ohm with four stages on.

Two things changed in the stage during this round, and both shape the budget
below. The NMOS gate is now tied to ``vbn`` through 2 kohm at all times, and an
off stage shorts its primary with a 160 um NMOS across it. Enabling a stage
therefore moves no charge on ``vbn``. The PMOS gate is self-biased from its own
drain through 11 kohm, switched and filtered at its middle, so the drains'
common mode sits at ``vdd_pa`` minus the PMOS's Vsg and the PMOS carries the
NMOS's current. ``pa_bias`` holds its NMOS replica's drain at ``vbp``, the same
Vsg below the supply, so the replica sees the stage's own drain level.

Stage knee and saturated output
-------------------------------

The stage bench drives the four stages and the combiner from a source of
6.25 ohm a side (25 ohm a stage, about the driver's output impedance), with the
real bias block, bond wires and bypasses, and steps the drive from 0.02 to
0.8 V.

.. list-table::
   :header-rows: 1

   * - figure, four stages on
     - tt, 1.8 V
     - ss_hot, 1.62 V
     - ss_cold, 1.62 V
   * - output 1 dB compressed (dBm)
     - 14.2
     - 12.7
     - 11.2
   * - output at 0.8 V drive (dBm)
     - 15.7
     - 14.7
     - 15.0
   * - drain minimum at 0.8 V drive (V)
     - -0.06
     - -0.06
     - -0.09
   * - rail droop at 0.8 V drive (mV)
     - 64
     - 56
     - 78
   * - drains' common mode, small signal (V)
     - 1.00
     - 0.87
     - 0.63
   * - NMOS gate amplitude at the 1 dB point (V)
     - 0.27
     - 0.23
     - 0.16
   * - stage current at the 1 dB point (mA)
     - 9.0
     - 7.8
     - 6.8

At saturation the drains swing from slightly below ground to the rail at every
corner, so the knee target is met and the stage is limited by its load line,
not by its devices. The saturated output at 1.62 V (14.7 to 15.0 dBm) is the
figure that 159 ohm allows. At ss_cold the 1 dB point comes early because the
self-biased drains sit at 0.63 V, 0.18 V under mid-rail, and clip at ground
first.

Load and ratio
--------------

The budget in the plan asks for 89 ohm or less per primary once the knee is
met, which is m of about 0.37. We built and ran that ratio first. With the
larger stage and driver, m = 0.37 gave a P1dB of 14.6 dBm at tt, but the
back-off steps at full drive then missed by 1.8 to 1.9 dB at tt (function
bench), because with four stages on the stages no longer reach the rails at
+6 dBm in. m = 0.32 gave 12.4 dBm and 1.27 dB. Those two runs were made in
variant folders of the previous working session and are not in the project;
the failures log records them. ``function_tt`` was met when the first cut
landed, so we kept m = 0.28, where it holds (0.92 dB, function, tt). The
price is P1dB, which is the open question of this design.

Gate drive and the driver
-------------------------

The load bench is an AC run at 2.4 GHz of the four stages seen from the
driver's outputs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - run
   * - load per driver side, conductance (mS)
     - 8.8
     - 12.3
     - load
   * - load per driver side, capacitance (pF)
     - 5.77
     - 5.61
     - load
   * - coupling ratio, driver to NMOS gate
     - 0.83
     - 0.84
     - load
   * - coupling ratio, driver to PMOS gate
     - 0.85
     - 0.86
     - load
   * - driver current, idle (mA, both sides)
     - 14.6
     - 12.8
     - bias
   * - driver current at the chain's P1dB (mA)
     - 24.0
     - 25.8
     - compression

At 2.4 GHz 5.77 pF is 87 mS, so abs(Y) is about 87.5 mS a side. The stages
alone compress at an NMOS gate amplitude of 0.27 V at tt, which with a
coupling ratio of 0.83 needs 0.32 V at the driver's drains and about 28 mA of
peak current a side, 1.9 pC a side per cycle. The driver's average current at
the chain's P1dB is 12.0 mA a side, so its swing bound is 12.0 mA / 87.5 mS =
0.14 V, 0.43 of the swing needed against the plan's 1.2. The driver's upswing
is the weak half: it is pulled up only by the 150 ohm load half and the
keeper, whose current does not follow the envelope. This is why the whole
chain compresses at 11.2 dBm at tt (compression, tt) while the stages alone
reach 14.2 dBm. The coupling ratio is also short of the plan's 0.9: the gate
nodes carry the switch, precharge and feedback devices as well as the gates.

Combiner loss per enable pattern
--------------------------------

The combiner bench (tt) drives each active primary with a balanced unit
voltage and loads an off stage with its 3 ohm primary short and its two NMOS
idling with no drain voltage (about 6 ohm a side).

=========== ======= ======= ======= =======
stages on   4       3       2       1
=========== ======= ======= ======= =======
loss (dB)   1.21    1.54    2.05    3.15
=========== ======= ======= ======= =======

The extra loss with stages off is 0.33, 0.84 and 1.94 dB, so the 2.5, 6 and
12 dB steps grow to about 2.8, 6.8 and 13.9 dB before the stages' own
compression at four on pulls them back.

Quiescent budget at tt
----------------------

From the bias bench at tt, with every stage on and no RF:

=============================== =========== ==========
block                           budget (mA) tt (mA)
=============================== =========== ==========
four stages                     8           21.6
driver                          26          14.6
bias generator                  1.5         2.4
total (at most 40)              40          38.6
=============================== =========== ==========

The stages take 5.39 mA each, well over the plan's 2 mA, and the driver less
than its share. At ff the driver's PTAT bias raises it to 18.0 mA (ff_cold)
and 24.9 mA (ff_hot), and the total to 44.2 and 49.8 mA (bias, ff_cold and
ff_hot). The specification bounds the total at tt only, so the row is met,
but a transceiver budget will see the fast corners' figure.

What is left
------------

The stage meets its knee, and gain and stability hold at every corner. The
budget does not close at the driver: its swing bound is less than half of what
the stages need, and a resistively loaded pair cannot deliver the reactive
current of 5.8 pF a side at 2.4 GHz on the upswing. The levers we see are a
driver that pulls up as hard as it pulls down (a complementary or tuned
driver), and a common-mode loop that centres the stage drains at mid-rail and
settles faster than the self-bias, which takes tens of ns (enable bench). Both
are changes to the plan and need a review before they are built.
