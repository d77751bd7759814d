Drive chain
===========

This note walks through the drive chain as it stands: the driver, the four
push-pull stages and the combiner, and the budget that ties them together. It
is meant for a colleague who picks the design up next, so it says where the
budget closes and where it does not.

Every figure up to the drawn core comes from a run of the schematic at
commit f481bdb, made with ``signoff sim``, before the stage and bias were
drawn. A run is named as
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

Drawn core
==========

One stage and the bias generator are drawn by ``layout/pa_stage.py`` and
``layout/pa_bias.py``, which write their GDS into ``build/gds`` (``make
layout``). Both are short klayout.db scripts built on a few kit shapes in
``layout/primitives.py`` (a multi-finger transistor with its tap, a MIM, a
res_high_po_0p35 and via stacks). Every figure in this part comes from the
extracted netlists at the commit that adds them, with ``signoff sim`` runs
named as above, unless it says "schematic", which means commit f481bdb.

Floorplan
---------

``pa_stage`` is 649 x 176 um. The two halves are mirror images about the
vertical centre line, so the primary sees a balanced pair. From each outer
edge inwards: the input coupling MIMs (11 of 30 x 30 um plus the dummy pair),
a column with the series switch, the dummy and precharge switches and their
resistors, the gate coupling MIMs with the feedback filter caps, the output
devices (the NMOS at the bottom, the two PMOS arrays at the top), a column of
small devices (precharge pair, feedback switch pair, clamp, feedback
resistors), and the met4 out bus. The primary short and the four
neutralisation caps sit on the centre line, and the enable logic below it.
``vss_pa`` runs along the bottom edge on met3 and met4, and ``vdd_pa`` along
the top edge on met3 and met4.

``pa_bias`` is 294 x 171 um. Its decoupling and compensation MIMs fill the
left part, a met3 rail column and one met3 trunk per shared net follow, and
the devices sit in rows on the right, resistors at the bottom, then two NMOS
rows and four PMOS rows. The three replicas (``xrep_n``, ``xrep_d`` and
``xrep_p``) sit at the right end of their rows, on the edge that faces the
stages, with the ``vbn``, ``vbd`` and ``vbp`` pins beside them. The loop
amplifiers' input pairs and the mirror pairs are placed side by side in the
same orientation.

Output devices, gate resistance and straps
------------------------------------------

The output devices use 5 um fingers, the finger width of the replicas in
``pa_bias``: 64 for the NMOS and two arrays of 96 for the PMOS, each array
with a shorted dummy finger at both ends. The replicas have the same dummies.
Each gate finger is contacted at its top end only, to a poly bar that is
strapped to met1 along its whole length.

With 48.2 ohm/sq poly (the kit's Magic extraction rules), a 5 x 0.15 um
finger is 1.61 kohm end to end, or 536 ohm as seen from its contacted end
(one third of it, for a distributed gate). The NMOS's 64 fingers in parallel
give 8.4 ohm and the PMOS's 192 give 2.8 ohm. With about 0.5 pF and 1.5 pF
of gate capacitance, both gates have a time constant near 4 ps, a pole near
38 GHz, above the 20 GHz to which the stability rows are judged. The
extraction is capacitance only, so the sparam runs do not hold this
resistance. A series gate resistance adds loss to the input, which raises K
rather than lowering it.

The straps were sized from the current at full drive. The compression bench
at tt reaches 14.6 dBm with four stages on (``pout_top_k4_dbm``), 7.2 mW a
stage, which into the 159 ohm primary is a 9.5 mA fundamental. A class-B
half-wave device current with that fundamental peaks at about 19 mA, with
9.5 mA rms and 6 mA average. The kit's technology LEF for the
sky130_fd_sc_hd library gives, at 90 C junction, 2.8 mA/um average and
6.1 mA/um rms on met2, and 6.8 and 14.9 mA/um on met3 and met4.

============================== =========== ============= =============
strap                          width (um)  limit (mA)    need (mA)
============================== =========== ============= =============
NMOS drain exit, met2          4.4         26.8 rms      9.5 rms
PMOS drain exit, met2 (each)   1.9         11.6 rms      4.8 rms
source straps, met2            1.9         5.3 average   3.0 average
out bus, met4                  6.0         89 rms        9.5 rms
============================== =========== ============= =============

The PMOS is two arrays, so each exit carries half of its current, and the
source straps leave through three or four met3 risers along their length.

Extraction
----------

``signoff`` extracts with Magic, which gives one device a gate finger: 716
transistors for the stage and 279 for the bias generator, about 3,100 in the
whole amplifier against 210 on the schematic. A compression run of the
schematic with its devices split into single fingers in that way (a variant,
no wiring) took 30 minutes at tt, against 4 minutes for the schematic.
``layout/merge.py`` therefore joins the fingers that share model, nodes,
width and length into one device with the schematic's total width, nf and
total junction areas, and leaves every parasitic capacitor as it is (``make
extract``). Both configurations name the merged netlists as ``extracted``,
so ``signoff`` checks them against the schematic and against its own
extraction's capacitance before it simulates them. The compression run at
tt then took 4 min 42 s against 3 min 56 s on the schematic.

The extraction adds 6.7 pF of wiring capacitance to the stage and 3.7 pF to
the bias generator. The largest parts on the stage are the MIM bottom plates
(``sw_in`` to ``vss_pa`` 153 fF, the gate nodes to the rails 66 and 163 fF
a side), the gate to drain coupling along the output fingers (``gp_p`` to
``out_p`` 55 fF, ``gn_p`` to ``out_p`` 12 fF), and the drains to the rails
through the finger strips (``out_p`` to ``vdd_pa`` 209 fF, to ``vss_pa``
116 fF).

What moved
----------

The worst figures over the five corners, schematic against extracted, are
below. Every row was run again with the extracted stage and bias; rows that
did not move by more than a few percent are left out.

==================================== =============== ===============
row (limit)                          schematic       extracted
==================================== =============== ===============
gain, dB (at least 12)               12.32 ss_hot    7.88 ss_hot
function, dB (at most 1)             1.34 ff_hot     2.53 ff_hot
function_tt, dB (at most 1)          0.92            1.59
p1db, dBm (at least 14)              3.9 ff_cold     0.10 ss_hot
de_p1db, % (at least 25)             8.0 ff_cold     3.4 ss_hot
de_backoff, % (at least 18)          4.3 ff_cold     2.9 ss_hot
settle_enable, ns (at most 10)       8.4 ss_cold     10.93 ss_cold
settle_rf_off, ns (at most 10)       11.13 tt        5.54 ff_cold
bias_loop, degrees (at least 45)     53.5 ss_hot     48.9 ff_hot
stability_k (at least 1)             3.45 ss_cold    38.1 ss_cold
typical stage current, mA            5.39            5.03
==================================== =============== ===============

The gain falls by 3.9 dB at tt (sparam, tt: 13.92 to 10.04 dB). The load
bench shows why: the four stages now load each driver output with 15.4 mS
and 8.17 pF, against 8.8 mS and 5.77 pF on the schematic, and the coupling
ratio to the gates falls from 0.83 to 0.79 (load, tt). The driver is a
current source into a mostly capacitive load at 2.4 GHz, so its swing falls
by the ratio of the admittances, 3.0 dB, and the coupling costs another
0.5 dB. The added load is the wiring listed above, seen through the coupling
caps: the MIM bottom plates and the gate to drain coupling, which the stage's
voltage gain multiplies. Removing, in a copy of the merged netlist, the
capacitors of the gate nodes gave 12.31 dB at tt, and those of the drains
11.37 dB (variants, sparam, tt). Enlarging the neutralisation caps to cancel
the extra gate to drain coupling and retuning the primary for the extra drain
capacitance gave only 10.81 dB (variant), so we did not build it. The lever
is the one the drive chain already lacks, a driver that can drive a larger
capacitive load.

The rows that follow the gain (function, p1db and the two efficiencies) fall
with it. K rises because the stages have less gain and more loss. The
settling after enabling all four stages lengthens at ss to 10.7 and 10.93 ns,
and the ring-down after RF removal shortens to at most 5.54 ns, so that row
is now met.

The vbp loop lost its margin on the first extraction (bias_loop, tt: 34.7
degrees, 26.0 at ss_cold). Removing the capacitors of single nets in a copy
of the netlist pointed at the loop amplifier's mirror node ``ap_l``, whose
11 fF to ``cd`` gives a second path from the loop's output back into the
reference (variants, bias_loop, tt: 50.6 degrees without that capacitor). We
doubled the feeder gate compensation instead of moving wires (``xcfp2``, a
second 30 x 30 um MIM), which brings the loop's crossover down from 21 to 11 MHz at tt and
gives it 56.0 (ss_hot) to 75.5 degrees (ff_cold) over the corners. The vbn loop is now the
worse of the two, 48.9 degrees at ff_hot.

Real-number model
=================

``model/aegen_pa.sv`` works on the complex envelope at 2.4 GHz. With k
stages on, a source envelope x gives the load envelope

.. code-block:: text

    r     = G_k |x| / V_k
    |y|   = G_k |x| / (1 + r^(2 p_k))^(1 / (2 p_k))
    arg y = arg x + phi_k + dphi_k r^2 / (1 + r^2)
    I_dd  = I0_k + I1_k |y| + I2_k |y|^2

where G_k is the small-signal voltage gain, V_k the saturated load amplitude,
p_k the Rapp smoothness, dphi_k the AM-PM at saturation and I_dd the sum of
the six supply currents. The enables set k, and k = 0 gives no output.

The model bench (``bench/model.py``) fits these at the corner being judged.
It runs one drive ramp of the whole amplifier per k, from -25 to +10 dBm in
150 ns, takes the output phasor and the mean supply current of every cycle,
and fits the Rapp curve up to 3 dB of compression (``measure/rapp.py``).
Beyond that the class-AB driver's rising current lifts the curve again, which
no Rapp curve follows. The model then runs in Icarus, and the bench compares
its P1dB with the k = 4 ramp's and takes a two-tone IM3 from it at 6 dB
back-off with two stages on. The whole bench costs about 3 CPU-minutes a
corner.

====================== ======= ======= ======= ======= =======
figure                 tt      ss_cold ss_hot  ff_cold ff_hot
====================== ======= ======= ======= ======= =======
model_p1db (dB)        0.09    0.54    0.07    0.26    0.01
im3_backoff (dBc)      -33.2   -34.1   -35.1   -31.3   -30.9
gain, k = 4 (dB)       10.06   9.88    7.79    14.52   11.00
smoothness, k = 4      0.60    0.41    0.91    0.65    0.93
AM-PM, k = 4 (deg)     -14.9   -13.3   -11.6   -4.9    -2.7
====================== ======= ======= ======= ======= =======

These are from ``signoff sim signoff/aegen.toml model`` at each corner on the
commit that adds the model.

The ramp is not a static curve. At tt the k = 4 ramp compresses at 4.4 dBm,
while the compression bench's staircase, which dwells at each level, gives
8.8 dBm, and a 240 ns ramp gave 7.0 dBm (variant). We take the cause to be
the driver's envelope-following bias, which lags the drive, but no run has
isolated it. The model therefore describes the amplifier under a 150 ns ramp
and underestimates its static P1dB by about 4 dB at tt. A longer ramp does
not fit the CI budget.

The two-tone run on transistors (``make two_tone``: 10 MHz spacing, two stages
on, -4.625 dBm in, the compression bench's 6 dB back-off drive at tt) gives
2.6 dBm out and IM3 of -24.4 dBc (lower product; -26.2 dBc upper), on the
commit that adds the model. The model's -33.2 dBc is taken 6 dB under its own, lower, P1dB,
so at a lower drive. At the transistor run's drive the model's equations give
-25.7 dBc, so the two agree to about 1 dB where they are compared at the same
drive (the model's equations evaluated in Python with the tt fit), and the
stretch row is missed on transistors.

Enable sequencer
================

``rtl/aegen_ctrl.sv`` synchronises the PA enable and the back-off code, acts
on a new code once two samples agree, and walks ``en1`` to ``en4`` toward
the pattern for it one stage at a time. Stages switch on from ``en1`` up and
off from ``en4`` down, and four clocks of 32 MHz (125 ns) separate the steps.
The enable bench gives 47.8 ns for the bias lines and the drains' common mode
to recover after an enable step and the ring-down rows at most 10.9 ns, so the
spacing is more than twice the recovery. A request takes three clocks (94 ns)
to reach the first step.

The self-checking testbench (``bench/ctrl/tb_ctrl.sv``) checks every code
change from every code, enable toggling, changes in the middle of a walk and
resets in the middle of a walk against its own reference model, 55,989 checks
in all, with no failure. The reset test finds no unknown output. The flow
(``flow/run.sh``, ORFS on sky130hd, slow and fast Liberty corners with a 5%
derate) places and routes the 58 cells in about 70 s and leaves 0.614 ns of
slack at the slow corner and 0.152 ns at the fast corner, both hold, with no
violation.
