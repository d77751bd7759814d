Drive chain
===========

This note walks through the drive chain: the driver, the four push-pull
stages and the combiner, and the budget that ties them together. It is
written for a colleague who picks the design up next, so it says where the
budget closes and where it does not.

Every figure in this part comes from ``signoff sim`` runs at commit
c5b7df3, with the stage and bias generator simulated from their merged
extraction and the other blocks on their schematics. The compression runs
at tt, ss_cold, ss_hot, ff_cold and ff_hot were made on that circuit with a
deck that did not yet save the driver's device currents, so the driver's
peak current comes from the CI run named in the README. A run is named as
*bench, corner*. Benches in ``signoff/aegen.toml`` are the sign-off benches;
``stage``, ``load`` and ``gain_book`` live in ``design/aegen.toml``, which CI
does not run. For example, "gain_book, ss_hot" is::

    signoff sim design/aegen.toml gain_book --corner ss_hot --samples 0

The chain
---------

The pins feed a complementary class-AB driver (``pa_driver``). Each side is
an 800 um NMOS and a 480 um PMOS with joined drains, and both gates are
AC-coupled from that side's pin (9 pF to the NMOS, 5.4 pF to the PMOS). The
NMOS gate sits at ``vbd`` through a 400 ohm leg, which also terminates the
input, so the NMOS is a 40:1 copy of the driver replica in ``pa_bias``. The
PMOS gates are fed through 2 kohm from the driver's common-mode loop. A
300 ohm resistor between the drains is the differential load. The two outputs
``drv_p`` and ``drv_n`` go to all four stages, whose gate network is
unchanged: 20 pF and a series switch, then 5.5 pF to the NMOS gate and 11 pF
to the PMOS gate of each side. The stages drive the primaries of four
transformers with k = 0.75 and Q = 12 whose secondaries are in series into
50 ohm. The effective ratio is now m = 0.38, so each primary sees about
87 ohm with four stages on.

Driver common-mode loop
-----------------------

The loop compares the drains' mean with mid-rail and sets the PMOS current.
The mean is taken through 10 kohm from each drain and lifted a third of the
way to ``vdd_drv`` by a third 10 kohm resistor, and the reference is two
thirds of ``vdd_drv``. The lift keeps the NMOS input pair's tail saturated
at ss, -40 C and 1.62 V, where a pair sensing 0.81 V directly left its tail
at 69 mV and the loop ran out of range (gain_book, ss_cold, in a variant
without the lift). The pair's output side is a diode of two 5 um PMOS
fingers, which with the driver's 96 fingers a side forms a 1:48 mirror. The
loop therefore has a single high-impedance node, the PMOS gates through
their 2 kohm, and needs no compensation capacitor. Its tail (64 um from
``vbd``) carries about twice what balance needs, so the pair can steer
either way over the corners.

================================ ===== ======= ====== ======= ======
figure                           tt    ss_cold ss_hot ff_cold ff_hot
================================ ===== ======= ====== ======= ======
drains' common mode, idle (V)    0.915 0.790   0.861  0.935   1.028
mid-rail (V)                     0.900 0.810   0.810  0.990   0.990
driver idle current (mA)         13.7  9.4     13.0   14.8    20.8
================================ ===== ======= ====== ======= ======

The rows come from gain_book at each corner. The ``bias_loop`` bench opens
this loop at the pair's sensing gate beside the two replica loops of
``pa_bias``. It crosses over at 29 to 36 MHz with 90 to 116 degrees of phase
margin over the corners (bias_loop), and its gain at low frequency is only
about 4.5 (bias_loop, tt), which is why the drains sit up to 55 mV from
mid-rail. Closed, it settles with 2.6 to 3.8 ns over the corners (bias_loop,
sign-off run of f1d0c24).

Load line and power
-------------------

At 1.62 V the drains' differential swing is at most about 1.4 V, so four
stages need 89 ohm or less per primary for 15.5 dBm saturated. The combiner
now has m = 0.38 (primary 2.93 nH, secondary 0.752 nH as before), and the
primary MIM (0.78 pF) resonates the primary with the extracted stage's
0.66 pF of differential drain capacitance. The combiner bench now loads each
primary with that capacitance and gives 84 to 90 ohm per primary with four
stages on, within 15 degrees of real, and a loss of 1.20 dB.

The compression bench steps the drive in a staircase of 10 ns dwells: a
-20 dBm reference, -16, -12 and -8 dBm, then -6 to +10 dBm in 0.5 dB steps.
Each figure is taken over the last 8 cycles of its step.

============================================ ===== ======= ====== ======= ======
figure, four stages on                       tt    ss_cold ss_hot ff_cold ff_hot
============================================ ===== ======= ====== ======= ======
gain at -20 dBm in (dB)                      12.90 13.14   10.55  16.79   13.37
input P1dB (dBm)                             4.77  2.65    5.82   -7.98   2.17
output P1dB (dBm)                            16.67 14.79   15.38  7.81    14.53
drain efficiency at P1dB (%)                 40.9  36.5    37.9   9.4     27.1
largest gain rise up to P1dB (dB)            0.63  0.19    1.17   0       0
output at +10 dBm in (dBm)                   17.55 16.25   16.04  18.74   18.14
two on, 6 dB under the four-on P1dB (%)      29.3  25.5    26.4   5.1     17.4
two on, at the four-on P1dB drive (%)        33.4  30.7    30.1   10.1    24.7
driver average current at P1dB (mA)          43.3  30.6    41.9   18.1    38.6
============================================ ===== ======= ====== ======= ======

The dwell test doubles every step (``--at dwell=20n``, compression, tt and
ss_cold). P1dB moves from 16.67 to 16.73 dBm at tt, inside the 0.3 dB that
the plan allows, but from 14.79 to 14.22 dBm at ss_cold, and the output's
drift over a step's last two windows falls from 0.27 and 0.34 dB to 0.04 and
0.07 dB. So at ss_cold the 10 ns staircase still reads the bias settling,
and its P1dB there is 0.57 dB optimistic. A 20 ns dwell would double the
bench's 30 minutes. The slow parts are the stage's self-biased PMOS (about
86 ns) and the driver's gate level (below), so we keep 10 ns until the
stage's common-mode loop replaces the self-bias.

The ff_cold column is the one miss. There the gain falls from the lowest
drive on, by 1 dB at -8 dBm in, while no node is near a rail. The stages
alone do not do this (stage, ff_cold: their 1 dB point is at 16.5 dBm out).
A constant -8 dBm drive from rest (scratch runs of the compression deck at
ff_cold) shows the output still rising by 0.8 dB over 150 ns, while the
driver's current climbs from 17.8 to 19.4 mA and the stages' drains' common
mode moves by 0.1 V, so the staircase reads the settling as compression.
The driver's NMOS gate level is one slow node: its feed from ``vbd``
(1.9 kohm into the termination mid-point, with the gates' coupling
capacitance behind it) settles in about 70 ns, and a 290 ohm feed brought
that to about 20 ns in a variant. The stage's drains moved as before, so we
did not change the feed in this round. At tt and ss_hot the gain rises by
0.63 and 1.17 dB before it compresses, more than the plan's 0.5 dB, which
is the class-AB stages' and driver's expansion at their idle current.

We also ran m = 0.42 (2.40 nH primary, compression, tt, ss_cold and ss_hot,
in a variant). It raised P1dB by 0.64, 0.13 and 0.49 dB, lowered the gain
by about 0.6 dB at every corner and made the function bench's step error
worse (1.08 dB at tt and 1.22 dB at ff_hot against 0.86 and 1.03 at
m = 0.38, at +14 dBm in). We kept m = 0.38.

Driver sizing
-------------

The driver drives the four stages' gate networks, 8.17 pF and 15.4 mS a side
at tt with the extracted stage (load, tt). At P1dB the driver drains swing
0.50 V peak at tt and 0.47 V at ss_hot (compression), so the reactive
current is omega C v = 61 and 58 mA, and the two PMOS arrays of one side
reach 60.6 and 58.2 mA at their peak. The pull-up therefore just covers the
load's current at P1dB, without the 1.2 margin that the plan's budget asks
for, and the driver compresses with the stages. The PMOS is 480 um, sized
for that pull-up at ss rather than for symmetry with the NMOS, because each
picofarad at the driver's gates costs gain twice over (finding 14): more
PMOS would buy margin on the pull-up with gain at ss_hot, where the gain row
is already short. The driver's input is 1.40 pF a side in parallel with
391 ohm across the pins at tt (gain_book, tt), against a budget of about
2 pF.

Supply bypass
-------------

The specification's 20 pF is now split by 2f0 current. Driving a
capacitance, the complementary driver draws a full-wave current whose
4.8 GHz part is several times a stage's, so the driver's rail gets 14 pF:
seven 1 pF branches with 14 ohm each (7 pF with 2 ohm) and fourteen damping
branches of 0.5 pF with 336 ohm (7 pF with 24 ohm, about 1.45 times
sqrt(L/C) of its 2 nH loop, which flattens the peak best with equal
capacitance in the two). Each stage rail keeps one branch of each, 1.5 pF,
because the stage's own devices put about 2 pF and 25 ohm across it. The
branches are counted as drawn MIM area at 2 fF/um2: 10,000 um2 in all.

=============================================== ===== ======= ====== ======= ======
figure                                          tt    ss_cold ss_hot ff_cold ff_hot
=============================================== ===== ======= ====== ======= ======
stage 1 rail, peak 0.3 to 10 GHz (ohm)          22.9  20.7    26.3   17.5    23.8
stage 1 rail at 4.8 GHz (ohm)                   11.3  10.7    11.5   10.5    11.8
driver rail, peak 0.3 to 10 GHz (ohm)           10.1  10.6    10.7   8.9     9.4
driver rail at 4.8 GHz (ohm)                    3.8   3.6     3.7    3.8     4.0
=============================================== ===== ======= ====== ======= ======

Those rail figures include the damping that the driver's and stages' own
conductance adds. The bypass bench puts the bypass alone on the bond wires,
with no device across the rails, so it shows what the damping branches do by
themselves: the driver's rail peaks at 26.9 (ss_cold) to 33.2 ohm (ff_cold)
on its bypass alone (bypass, sign-off run of 45af9ba), and at 94.4 ohm at
tt with the damping resistors shorted (``fault_deq_short``, scratch run), so its row ``bypass_peak_drv`` (at most 35 ohm) is
the one that the planted short is aimed at. A stage rail's single branch
leaves it at 89 to 118 ohm alone, which is why no row is set there: on, the
stage damps its own rail (``rail_peak``); off, it draws no current.

At P1dB the driver's rail ripples by 162 mV peak to peak at tt and 157 mV
at ss_hot, and a stage rail by 123 and 103 mV (compression). Each is inside
the budget's 20% current margin; the stage ripple is the price of moving the
capacitance to the driver.

Gain book
---------

The gain book is one AC run at 2.4 GHz with four stages on (gain_book). It
gives the voltage gain of each step from the source EMF: the input network
(driver gate over EMF), the driver (its drains over its gates), the coupling
to stage 1's NMOS gates, the stage (its primary over its gates) and the
combiner (the load over stage 1's primary). With the 100 ohm source and
50 ohm load, S21 is the sum plus 9.03 dB. The table is from commit 10eb067
(gain_book at each corner, extracted stage and bias, the primary MIM
trimmed to 16 um).

=============================== ======= ======= ======= ======= =======
step (dB)                       tt      ss_cold ss_hot  ff_cold ff_hot
=============================== ======= ======= ======= ======= =======
input network                   -5.22   -5.02   -4.95   -5.62   -5.52
driver                          +1.08   -0.23   -0.22   +3.64   +2.80
coupling to the stage gates     -1.83   -1.67   -1.79   -1.96   -2.08
stage                           +6.15   +7.53   +5.11   +8.33   +5.70
combiner                        +3.48   +3.13   +3.29   +3.03   +3.21
S21 (sum + 9.03)                12.69   12.77   10.48   16.45   13.14
driver idle current (mA)        13.36   8.83    12.67   14.35   20.58
=============================== ======= ======= ======= ======= =======

The input network loses 5 dB because the source's 50 ohm a side forms a pole
near 2.3 GHz on the driver's 1.4 pF. The 400 ohm leg already leaves the
resistive divider at 0.9, so raising it further gains little (800 ohm:
0.16 dB at ss_hot, at twice the time constant of the driver's gate level).
The driver's gain is small because its load is a capacitance: 8.17 pF a
side is 123 mS at 2.4 GHz, against 15 mS of real part, so the gain falls at
6 dB an octave. The primary MIM was trimmed from 19.3 to 16 um because the
extracted stage adds drain capacitance (failures log, the primary tuning);
the combiner bench's stand-in for the drain capacitance rose from 0.66 to
0.89 pF with it, and keeps each primary within 15 degrees of real.

The gain at ss_hot is 1.5 dB short. Against tt it loses 1.3 dB in the
driver (its transconductance per milliampere at 85 C and ss) and 1.0 dB in
the stage. The extraction costs 3.7 dB there: S21 at ss_hot is 13.75 dB with
the stage and bias on their schematics. The gain round took that apart
(failures log, gain round): the gate nodes' wiring costs 1.66 dB, the
drains' 1.06 dB and the output devices' junctions 0.79 dB, and the driver, a
current into about 8 pF a side, loses about 0.05 dB for every 10 fF that a
stage adds. The levers measured in that round:

=============================================== ============= ===========
variant (scratch copy, sparam, ss_hot)          S21 at ss_hot kept
=============================================== ============= ===========
landed (1a24782)                                10.07         
no series switch, no 20 pF, no dummy            12.07         no: an off stage draws 21.8 mA at ff_hot
no dummy                                        10.18         no: redraw for 0.11 dB
20 pF cut to 11 pF                              10.22         no: redraw for 0.15 dB
neutralisation 10.5 and 6 um                    10.16         no: K falls to 7.1
driver feed 34 fingers (37.5 mA in all at tt)   11.01         no: see below
driver feed 40 fingers (40.1 mA in all at tt)   11.76         no: over the 40 mA
primary MIM 16 um                               10.48         yes
primary 16 um and driver feed 38 fingers        11.93         no: P1dB at ff_cold 14.72 dBm
=============================================== ============= ===========

The driver's idle current buys about 0.36 dB a milliampere at ss_hot, but
the same current at ff_cold takes away the driver's class-AB rise, which
there masks the stages' soft compression: with 38 fingers P1dB at ff_cold
fell from 16.76 to 14.72 dBm and the back-off efficiency from 26.8 to 17.6%
(compression, ff_cold). The levers left are a driver current that rises at
ss and 85 C without rising at ff and -40 C, and a redrawn stage with less
gate and drain wiring; the gain row stays open.

S21 peaks near 1.9 GHz, 2.3 dB above its value at 2.4 GHz (sparam, tt).
The output network is centred: the stage's and combiner's steps together
are within 0.2 dB of their maximum at 2.4 GHz (gain_book, tt, over the
band), and the combiner bench gives each primary within 15 degrees of real.
The slope comes from the driver, whose current into a capacitance falls at
6 dB an octave, and from the input pole. No allowed device can resonate
either. Moving the output network's peak up to pull the S21 peak into the
band works only by detuning the secondary, which raised the load per
primary to 129 ohm and the gain at 2.4 GHz by 1.1 dB (sparam and combiner,
tt, secondary MIM 30 x 15 um, variant) at the cost of the load line that
sets P1dB. We kept the network centred.

Bias nodes after a step of drive
--------------------------------

The compression staircase reads every step after one dwell, so each bias
node that a step of drive moves is booked with its time constant. The
``driver_step`` bench in ``design/aegen.toml`` steps the whole amplifier
from -20 to +4 dBm with four stages on and follows the cycle mean of each
node. A node's time is taken from the step until its mean stays within 1/e
of its largest deviation from the final value, so a node with a fast and a
slow part reads by the larger part. The loops' closed time constants come
from ``bias_loop`` (one dominant pole fitted to each return ratio), and
``vbn`` after an enable from the enable bench. All runs are of commit
1a24782, stage and bias extracted, in ns.

================================== ===== ======= ====== ======= ======
node                               tt    ss_cold ss_hot ff_cold ff_hot
================================== ===== ======= ====== ======= ======
driver NMOS gate level             79.6  92.8    96.1   62.1    62.0
driver drains' common mode         61.3  101.0   99.9   54.9    46.8
driver loop, closed (bias_loop)    3.6   4.5     4.4    2.8     2.8
stage NMOS gate level (``xrbn``)   3.8   6.1     5.8    2.8     3.0
stage PMOS gate level (loop)       13.8  6.0     5.6    14.5    14.2
stage loop, closed (bias_loop)     5.9   5.1     5.8    6.5     7.9
``vbn`` loop, closed (bias_loop)   14.2  12.0    17.6   10.5    18.2
``vbn`` after en4, recovery        16.8  12.4    3.3    15.9    18.6
================================== ===== ======= ====== ======= ======

The driver's gate level is still the slowest node, 62 to 96 ns, and the
driver drains' mean now follows it: it falls by 0.14 to 0.30 V under the
step and takes its slow part from the gate level, because the driver loop's
gain of about 4.5 cannot hold it. At f1d0c24 the drains' mean read 0.5 to
4.7 ns, its fast part being the larger then. The stage's gates settle
within 15 ns. With the stage loop the staircase's 17 ns dwell no longer
reads a sag: doubling it to 34 ns moves P1dB by +0.05 dB at tt (17.07 to
17.12 dBm), -0.05 dB at ss_cold (16.25 to 16.20 dBm) and +0.22 dB at
ff_cold (16.76 to 16.98 dBm), inside the 0.3 dB allowed (compression with ``--at dwell=34n``, commit 1a24782). At f1d0c24
the same test moved it by +0.06, -0.62 and +2.43 dB at tt, ss_cold and
ff_cold.

Stage common-mode loop
----------------------

Each stage now holds its drains at mid-rail with a loop of its own, in place
of the PMOS self-bias from its drain. The drains' mean is taken through two
30 kohm bars (``xrcm_p``, ``xrcm_n``) to ``cm``, which a third equal bar from
the loop's supply lifts a third of the way up, so ``cm`` is
(2 Vd + vdd_pa) / 3. A 0.1 pF MIM keeps the drains' 2f0 common mode off the
pair. The reference is two thirds of the supply from three 30 kohm bars, with
its two caps split as the bars are, so it starts at its level. The pair is
two 40/0.5 um NMOS on a 30 um tail whose gate is switched between ``vbn`` and
ground, so the tail tracks the stage bias (135 to 180 uA) and is off with
the stage. A PMOS mirror load (two 30 um devices) turns the pair's output
into ``pb``, which feeds both PMOS gates through 2 kohm (``xrfeed``). The
loop has one high-impedance node, ``pb`` with the gate nodes behind their
feeds, and needs no compensation cap. A diode load as in the driver did
not hold the drains, because its diode and the output PMOS run at very
different Vds.

Off, the PMOS switch ``xlsw`` takes the supply from both dividers and the
clamp ``xclp`` holds ``pb`` at ``vdd_pa`` on the loop's side of the feeds,
so no DC flows in them. At enable, the first phase ties each PMOS gate to
its drain and ``xpcb`` presets ``pb`` to that level; then the tail turns on
and the loop closes. The precharge NMOS (``xpcp_n``) is now a standard
device, so the cell holds no low-Vt device.

The figures below are from the sign-off run of 1a24782 (bias_loop,
function, bias) and the ``tails`` design bench at ss_cold on the schematic.

======================================= ===== ======= ====== ======= ======
figure                                  tt    ss_cold ss_hot ff_cold ff_hot
======================================= ===== ======= ====== ======= ======
phase margin (degrees)                  86.6  79.0    79.3   96.6    97.8
crossover (MHz)                         26.2  31.0    27.1   23.3    19.2
closed-loop time constant (ns)          5.9   5.1     5.8    6.5     7.9
drains at full drive, four on (mV)      -27.9 -45.6   -39.9  -30.8   -21.2
drains at full drive, one on (mV)       -5.6  -9.3    -15.3  -7.5    -7.6
======================================= ===== ======= ====== ======= ======

The drains are read against half the stage rail, as a cycle mean over the
last 10 cycles of each 60 ns function pattern at +8 dBm in. At idle they sit
1.4 mV under mid-rail at tt (bias). At ss_cold the tail has 273 mV of Vds,
210 mV beyond its Vdsat, and the ``vbn`` loop's tail 268 mV beyond
(``signoff sim design/aegen.toml tails --corner ss_cold --schematic``).

The loop's speed is the trade of finding 17. A 10 ns settle to 1 mV would
need a closed time constant near 1.5 ns, so 2 kohm feeds were kept, which
cost about 0.02 dB of S21 at tt against open feeds (schematic variant, failures
log). ``settle_rails`` therefore reads the record's 25 ns at every corner:
after an enable step the drains rise by about 0.8 V, which takes 6 to 8 time
constants to come within 1 mV. The loop is not slew-limited: a tail three
times wider (pair and mirror doubled) crossed over at 56 MHz at ss_cold but
left the enable and RF-removal figures where they were (enable, ringdown,
ss_cold, schematic variant), so it was not kept.

The gate network is unchanged: the 20 pF, the 120 um series switch and the
dummy stay. Without them (extracted stage edited to match, gain round) S21
at ss_hot rose from 10.07 to 12.07 dB, but an off stage with the RF on its
gates drew 21.8 mA at ff_hot and 2.8 mA at tt against the 0.1 mA of
``off_stage_rail``, the one-on step came out 2.89 dB short at ff_hot
(function, ff_hot), and an enabling stage moved the driver drains' common
mode by 148 mV (enable, tt). With the switch an off stage's gates swing 105
to 222 mV peak to peak at full drive (function, k = 3 run), and it draws
0.077 mA at ff_hot (``off_stage_rail``).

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

``pa_stage`` is 683 x 176 um. The two halves are mirror images about the
vertical centre line, so the primary sees a balanced pair. From each outer
edge inwards: the input coupling MIMs (11 of 30 x 30 um plus the dummy pair),
a column with the series switch, the dummy and precharge switches and their
resistors, the gate coupling MIMs, the output devices (the NMOS at the
bottom, the two PMOS arrays at the top), a column of small devices
(precharge pair, ``pb`` preset, feed ``xrfeed``), and the met4 out bus. The
common-mode loop sits on the centre line between the halves: below the
primary short the pair (``xcm_b`` and ``xcm_a`` side by side, in one
orientation, symmetric about the line), the tail with a dummy at each end
and its two gate switches, and the 14 x 14 and 7 x 7 um MIMs on
``vss_pa``; above the short the six 30 kohm bars in a row at 2.2 um pitch
(the sense bars from ``out_p`` and ``out_n`` mirror-symmetric) and the
20 x 20 um reference MIM; at the top, in one n-well, the loop switch, the
clamp and the mirror pair with dummies. The neutralisation caps sit on the
centre line too, and the enable logic below it. ``vss_pa`` runs along the
bottom edge on met3 and met4, and ``vdd_pa`` along the top edge. The nets
``cm``, ``ca`` and ``pb`` are labelled, so the extraction keeps their names
for the loop bench.

``pa_bias`` is 294 x 171 um. Its decoupling and compensation MIMs fill the
left part, a met3 rail column and one met3 trunk per shared net follow, and
the devices sit in rows on the right, resistors at the bottom, then two NMOS
rows and four PMOS rows. The two replicas (``xrep_n`` and ``xrep_d``) sit at
the right end of their rows, on the edge that faces the stages, with the
``vbn`` and ``vbd`` pins beside them. The loop amplifier's input pair and
its mirror pair are placed side by side in the same orientation. The lift's
0.5 pF feed-forward MIM takes the empty slot of the compensation bank.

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

What moved with the stage loop
------------------------------

The stage loop and the redrawn bias generator landed together, both drawn
and extracted. The worst figures over the five corners, from the sign-off
runs of f1d0c24 and 1a24782:

==================================== =============== ===============
row (limit)                          f1d0c24         1a24782
==================================== =============== ===============
p1db, dBm (at least 14)              10.28 ff_cold   15.71 ss_hot
de_p1db, % (at least 25)             14.0 ff_cold    38.3 ff_hot
de_backoff, % (at least 18)          8.5 ff_cold     26.4 ff_hot
function, dB (at most 1)             1.48 ss_hot     1.32 ff_hot
gain, dB (at least 12)               10.60 ss_hot    10.07 ss_hot
settle_enable, ns (at most 10)       11.08 ss_cold   9.07 ss_hot
settle_rf_off, ns (at most 10)       14.16 ss_hot    20.38 tt
enable_recovery, ns (at most 40)     47.8 all        47.8 four corners
bias_loop, degrees (at least 45)     48.96 ff_hot    58.9 ss_hot
iq_total at tt, mA (at most 40)      36.13           34.91
==================================== =============== ===============

P1dB and both efficiencies rise because the drains now sit at mid-rail at
every corner instead of 0.63 V at ss_cold and 1.34 V at ff_hot, so both
devices swing symmetrically before either clips, and because the PMOS bias
no longer drifts under drive (86 ns with the self-bias), so the staircase
reads a settled curve at ff_cold. The gain at ss_hot lost 0.53 dB, most of
it the driver's idle current, which fell with the new ``vbd`` diode and was
then restored to 13.4 mA at tt (failures log). The RF-removal ring-down got
worse at tt and ff_cold: the stages' loop now answers the driver's
common-mode jump at RF removal with a swing of its own (failures log). The
extracted stage has 46 transistors after the fingers are merged (295 NMOS
and 465 PMOS fingers from Magic), 20 resistors and 52 MIMs, and 6.6 pF of
wiring capacitance.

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
no Rapp curve follows. The model then runs in Icarus. Since the drive chain
was replaced, the bench also runs the compression bench's staircase with four
stages on in the same command and compares the model's P1dB with that, never
with the ramp it was fitted to (the ramp's own P1dB is printed beside it). It
takes a two-tone IM3 from the model at 6 dB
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
and underestimates its static P1dB, and now that it is judged against the
staircase the ``model_p1db`` row misses at three corners (model, every
corner: 0.95 dB at tt, 0.78 at ss_hot, 1.40 at ss_cold, 1.14 at ff_cold and
4.97 dB at ff_hot, where the ramp compresses at 9.7 dBm against the
staircase's 14.5 dBm). Fitting it to settled
drive is the model's next round of work. The figures in the table above are
from the commit that added the model, with the earlier drive chain.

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
