Aegen datasheet
===============

Aegen is a 2.4 GHz linear power-amplifier driver for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. A complementary class-AB driver feeds
four class-AB push-pull stages, and each stage drives the primary of its own
transformer. The four secondaries are in series into the 50 ohm load, so the
stage voltages add. Output power is backed off by switching whole stages
off: an off stage shorts its primary with a 160 um NMOS across it, keeps its
output NMOS gates at ``vbn`` and pulls its PMOS gates to its rail, so it
draws no current and its secondary stays in the chain. At full drive, where
the stages left on keep their full swing, the output power goes as the
square of the number of stages on, for steps of 2.5, 6 and 12 dB. Below
compression the steps are smaller, because each stage on is then a
transconductor into its primary, whose load rises as stages go off. A
sequencer turns a back-off code into the four stage enables, one stage at a
time.

Every figure below names the run that made it. Unless a row says otherwise,
the stage and the bias generator are simulated from their extracted layout
(Magic, capacitance only) and the driver, bypass and combiner from their
schematics.

Pins
----

=================================== ========= ==============================================
pin                                 direction description
=================================== ========= ==============================================
``rf_inp``, ``rf_inn``              input     differential RF input, AC-coupled (see below)
``en1`` to ``en4``                  input     stage enables, 1.8 V CMOS, high turns a stage on
``rf_out``                          output    single-ended output into 50 ohm
``rf_gnd``                          ground    cold end of the secondary chain
``vdd_pa1`` to ``vdd_pa4``          supply    stage rails, one pad each
``vss_pa1`` to ``vss_pa4``          ground    stage grounds, one pad each
``vdd_drv``, ``vss_drv``            supply    driver rail and ground
``vdd``, ``vss``                    supply    bias generator rail and ground
=================================== ========= ==============================================

Operating conditions
--------------------

========================== ====================================================
supply                     1.62 to 1.98 V, 1.8 V typical
temperature                -40 to 85 C
carrier                    2.4 GHz
source                     100 ohm differential, floating (no ground at its
                           centre)
full drive                 +8 dBm available from the source, at every corner
input impedance            391 ohm in parallel with 0.70 pF across the pins
                           (1.40 pF a side), tt at 2.4 GHz (gain_book, tt,
                           at c5b7df3); S11 is -2.1 dB at tt (sparam, tt,
                           ``make`` at fe879f0) and was -1.9 to -2.4 dB over
                           the corners at c5b7df3, because the input is fed
                           on chip and its legs are set for gain
load                       50 ohm, through a 1 nH, Q 30 bond wire
package                    1 nH, Q 30 bond wire on every supply and ground pad,
                           20 pF of on-chip bypass: 14 pF on the driver's
                           rail, 1.5 pF on each stage rail
corners                    tt (1.8 V, 27 C); ss with res and cap high at 1.62 V,
                           -40 and 85 C; ff with res and cap low at 1.98 V,
                           -40 and 85 C
========================== ====================================================

The back-off step error (the ``function`` rows) is taken with the source
floating. With each side of the source returned to ground through 50 ohm
instead, the step error at tt reaches its 1 dB limit. That case was run in a
review of these documents; no bench of the project runs it yet.

Sequencer
---------

The enable sequencer ``aegen_ctrl`` is a small synchronous block on a 32 MHz
clock. Stages switch on from ``en1`` up and off from ``en4`` down, one stage
every 125 ns.

=================== ========= ======================================================
pin                 direction description
=================== ========= ======================================================
``clk``             input     32 MHz clock
``rst_n``           input     asynchronous reset, active low, released synchronously
``pa_en``           input     PA enable, asynchronous, synchronised inside
``backoff[1:0]``    input     back-off code: 0, 1, 2, 3 for 0, 2.5, 6 and 12 dB
``en1`` to ``en4``  output    stage enables, to the pins of the same name
=================== ========= ======================================================

The back-off column gives each code's step at full drive; below compression
the steps are smaller (see the first section).

======= ========== =================================
code    back-off   stages on
======= ========== =================================
0       0 dB       ``en1`` to ``en4``
1       2.5 dB     ``en1`` to ``en3``
2       6 dB       ``en1``, ``en2``
3       12 dB      ``en1``
======= ========== =================================

A request reaches the first step three clocks after it arrives, once two
samples of it agree. Reset turns every enable off at once.

Performance
-----------

Each row's worst figure over the five corners (and the 20 fixed mismatch
seeds at tt where the row has them), as the CI run named in the table's
first line printed it; the README's results table, from the sign-off run
of 45af9ba, gives the same figures for its rows. "Extracted core" means the
stage and bias generator from their extracted layout with the other blocks
on their schematics. Missed rows stand in the project's pending list with
their reasons. The sequencer's rows have no analog corner, and signoff
prints them under tt.

P1dB is the output where the gain first falls 1 dB under the gain of the
compression staircase's first step (-20 dBm available, read over its last
8 cycles, which end 17 ns after the run starts from rest). That step's gain
sits 0.03 to 0.11 dB under S21 over the corners in the same run, so P1dB and
DE at P1dB are read deeper into compression than the 1 dB point against S21.
The README's results table gives every row at each corner, the drive at
which ``settle_rf_off`` is timed, and the corners outside these five at
which the gain row also fails.

.. include:: datasheet_rows.rst

Curves
------

The curves are drawn by ``design/curves.py`` (``make curves``) from
``signoff sim`` runs at tt, with the extracted core, on the commit that adds
this datasheet (2cd139b). They show the drive chain before the complementary
driver, the 0.38 ratio and the bypass split, and have not been redrawn
since.

.. figure:: curve_power.png

   Output power and efficiency (all six supply pads) against input power, for
   4, 3, 2 and 1 stages on, from the model bench's 150 ns drive ramps at
   2cd139b. At that commit the ramp compressed earlier than a static drive,
   and the compression bench's staircase gave a P1dB of 8.8 dBm at tt with
   four stages on; the current figures are in the Performance section.

.. figure:: curve_sparam.png

   Small-signal gain (S21) and Rollett K against frequency for each enable
   pattern, from the sparam bench.

.. figure:: curve_ringdown.png

   Output after stage 4 is enabled, after all four are enabled, and after the
   RF input is removed, from the ringdown bench.

.. figure:: pa_stage.png

   Layout of one stage, 649 x 176 um (``layout/pa_stage.py``).

.. figure:: pa_bias.png

   Layout of the bias generator, 294 x 171 um (``layout/pa_bias.py``).
