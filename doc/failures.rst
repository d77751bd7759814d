Design failures
===============

Each entry is a failure met while building the design, with its cause and
the fix that went in, or the attempts made where the row is still open.
Figures name the bench and corner that showed them. The entries from
"P1dB of the drive chain" on are from the drive-chain round. Their runs were
made with ``signoff sim`` on the schematic, one bench at one corner, at
commit 14d0d06 unless an entry says otherwise, and the last bias changes
(commit f481bdb) are in their own entry. Runs marked "variant" were
made in a copy of the project with the change named, and are not kept.

Back-off steps compressed at full drive
---------------------------------------

With the planned ratio m = 0.53 (45 ohm per primary, four on) the function
bench at tt gave 13.7, 13.5, 11.8 and 7.0 dBm for 4, 3, 2 and 1 stages on, a
worst step error of 5.4 dB. The stages were current-limited at four on, so
the output hardly fell as stages switched off. The cause is device strength:
at L = 0.15 um the kit's nfet_01v8 has a threshold near 0.7 V and the
pfet_01v8 near 0.8 V, so 30 mA at a 0.25 V knee needs far more gate swing
than the resistively loaded driver can give into the stages' gate
capacitance. We lowered m to 0.28 (159 ohm per primary, four on), so the
stages reach the rails in every pattern, and raised the primary inductance to
5.4 nH so that the primary tank keeps a loaded Q near 2. The step error at tt
became 0.8 dB and the small-signal gain rose by about 4 dB. The price is
output power. In the first cut's CI run the output at +6 dBm in was 14.0 dBm
at tt, but P1dB (compression bench, tt) was only 10.5 dBm.

Drive depended on the enable pattern
------------------------------------

With the series switches open, an off stage took its gate load off the
driver, so one stage on got more drive than four. The stage then saturated
harder with one on than with four, which added about 1 dB to the 12 dB step
(function bench, tt, m = 0.30: 1.76 dB before, 0.76 dB after). Each stage now
switches a dummy capacitor onto its input node when it is off, so the driver
sees the same load in every pattern.

Primary tank too sharp at low m
-------------------------------

Lowering m with the primary left at 1.5 nH put a 22 ohm magnetising
reactance across a 139 ohm load, a loaded Q near 6, and the winding loss
(Q = 12) ate the gain: 9.1 dB at tt in the sparam bench. Scaling the primary
with 1/m^2 restored a loaded Q near 2 and gave 11.5 dB before the bias was
finished.

Start-up kick held the CTAT loop down
-------------------------------------

The first start-up devices (1 um by 0.5 um) sank more than the reference's
own current from the PMOS mirror gate and held the Vgs/R loop in a false
state with 3.3 mA drawn by the bias block at tt. The kick devices are now
1/20 of a square, so they only nudge the mirror.

Vgs/R stack too tall for 1.62 V
-------------------------------

The CTAT leg stacks the Vgs of the sensing device on the Vgs of the
reference device under a PMOS mirror. At 25 uA that is about 1.85 V, so the
loop never reached its operating point. We cut the leg to 5 uA, ran the upper
device wide in weak inversion and widened the mirror. The loop starts at tt,
ss_hot, ff_cold and ff_hot. At ss_cold it still does not: the start-up leg
stays on and sets the current, so the quiescent current there is held by the
kick, not by the reference. This is open.

Floating nodes between the secondary capacitors
-----------------------------------------------

The series tuning capacitors left the nodes between them with no DC path, so
the operating point was singular and ngspice fell back to a transient
operating point. Each transformer now ties that node to rf_gnd through
100 kohm of res_high_po.

Bench faults met on the way
---------------------------

Two faults were in the benches, not the circuit. An ``.if`` block in the
package broke the kit's parameter evaluation, so the source and load are now
``.sp`` ports that also serve the transients. A deck's own ``.param`` placed
before the package include was overridden by the package's default, so the
ring-down steps never happened and the first start-up run measured nothing.
Every deck now sets its own parameters after the includes.

P1dB of the drive chain
-----------------------

The first cut's P1dB was 10.5 dBm at tt. Three attempts are recorded, and the
row is open.

1. Stage to 320 um NMOS and 960 um PMOS a side, driver to 800 um a side with a
   common-mode keeper, m = 0.37 (variant, earlier working session): 14.6 dBm at
   tt and 13.7 dBm at ss_hot (compression), but the back-off steps missed by
   1.8 to 1.9 dB at tt (function), which broke ``function_tt``. Rejected.
2. The same at m = 0.32 (variant): 12.4 dBm at tt, 13.2 dBm at ss_hot, steps
   1.27 dB at tt. Rejected.
3. m = 0.28 with the self-biased stage (commit 14d0d06): 11.5 dBm at tt, 11.5 at
   ss_hot, 6.1 at ss_cold, 3.9 at ff_cold and 8.6 at ff_hot (compression).

The stages alone compress at 14.2, 12.7 and 11.2 dBm at tt, ss_hot and
ss_cold (stage), with their drains swinging rail to rail at saturation, so at
m = 0.28 the load line caps the stage below 14 dBm at 1.62 V. The chain loses
another 2.7 dB at tt in the driver, whose swing bound is 0.45 of what the
stages need (design note). At ss_cold and ff_cold the gain is already 1 to
2 dB under its -20 dBm value at -6 dBm in (compression, step by step), while
the driver's mean current rises from 8.9 to 12.9 mA (ss_cold). We have not
separated how much of that early drop is the driver's class-AB crossover and
how much is the stages' common mode still settling in the staircase.

Back-off steps at the corners
-----------------------------

The first cut's worst step error was 1.43 dB at ff_hot. The ``function`` row
is open after three attempts.

1. Larger stage and driver at m = 0.28 (variant, earlier session): 0.95 dB at
   tt, 1.65 dB at ff_hot.
2. The self-biased stage (commit 14d0d06): 0.95 at tt, 1.02 at ss_cold, 1.15 at
   ss_hot, 0.86 at ff_cold and 1.40 dB at ff_hot (function).
3. The self-bias resistors at 2.9 kohm a half instead of 5.5 kohm (variant):
   1.32 dB at ss_hot. Rejected.

The one-on step carries the error. With four on the stages are limited at
+6 dBm in (primary swing 1.54 V at ss_hot against 1.82 V with one on), so the
four-on output falls short of the one-on output plus 12 dB, and the combiner's
extra 1.94 dB of loss at one on is not enough to make up for it.

Precharge and trim switches cost gain
-------------------------------------

The first precharge for an enabling stage tied its gates to local copies of
``vbn`` and ``vbp`` and then, for 1.5 ns, straight to the lines. Its switches
on the gate nodes and drains took the gain at tt from 13.88 to 12.49 dB
(sparam, tt, variant). Quartering them gave 13.49 dB. The stage now has no
switch on the NMOS gate and only the drain-tie precharge on the PMOS gate, and
reads 13.60 dB at tt and 12.32 dB at ss_hot (sparam).

Mid-rail bias switches did not conduct at ss_cold
-------------------------------------------------

With the bias switches closed and RF on, the NMOS gate's mean sat at 1.17 to
1.30 V against 0.81 V on ``vbn`` at ss_cold (enable deck with the gate nodes
saved, variant). An NMOS switch with its gate at 1.62 V passing 0.81 V has
about 0.8 V of Vgs less its body effect, so it is off, and the RF on the gate
side pumped the node up through it. The stage ran far over its idle current
with its drains near 0.5 V. The fix removes the switch: the NMOS gate stays on
``vbn`` through 2 kohm, an off stage shorts its primary with a 160 um NMOS,
and the one switch left at mid-rail, in the PMOS self-bias, is a low-Vt pair.

Stage current followed the drains' level
----------------------------------------

With the self-biased PMOS the stage current is the NMOS's at the drains'
level, vdd minus the PMOS's Vsg, while the replica in ``pa_bias`` held its
drain at vdd/2. At L = 0.15 um that gap moved the current by -19.6% at ss_cold
and +29.8% at ff_hot (bias, commit 179a1ea). The replica's drain now follows
``vbp``: -2.2% at ss_cold and +3.4% at ff_hot (bias).

Quiescent total at the fast corners
-----------------------------------

The quiescent total read 37.5 mA at tt, where the specification bounds it,
but 42.1 mA at ff_cold and 48.0 mA at ff_hot (bias, commit 14d0d06; 38.6, 44.2
and 49.8 mA at f481bdb), because the driver's bias
is taken from the PTAT leg and rises to 18.0 and 24.9 mA there. Taking the
driver's bias from the flat master instead (variant) brought ff_hot to
43.7 mA but dropped the gain at ss_hot to 11.61 dB (sparam). Rejected. The
``iq_total`` row is met, and the fast corners' figure is noted here.

Enable recovery and the drains' common mode
-------------------------------------------

``enable_recovery`` and ``settle_rails`` are open after three attempts.

1. Precharge from local copies and a trim pulse, switches quartered (variant):
   the enable bench at ss_cold ran to its end (47.8 ns) with stage 4 not on,
   from the mid-rail switch failure above.
2. Self-biased PMOS with 2.9 kohm halves (variant): 47.8 ns at ss_cold. The
   stages already on recovered in 16 ns, the enabled stage's common mode did
   not settle within 20 mV of stage 1's.
3. 5.5 kohm halves and a 48 um low-Vt precharge switch (commit 14d0d06): 47.8 ns
   at tt, ss_cold and ss_hot, 44.2 ns at ff_cold (enable). ``vbn`` now moves
   6 to 25 mV, against 120 mV expected for the first cut, and ``vbp`` under
   1 mV, but ``vbn`` still leaves its 2 mV band for most of the run.

``settle_rails`` stays at the ring-down record's 25 ns at every corner
(ringdown). The self-bias loop has a DC gain of 4 to 7 and an open-loop time
constant near 86 ns at the PMOS gate (review finding 16), and the driver's
mean drain voltage steps by 0.3 to 0.4 V when RF comes or goes, which lands on
both gates as common mode.

RF removal leaves a slow bump at the output
-------------------------------------------

``settle_rf_off`` was 3.5 ns at tt in the first cut and is 11.07 ns at commit
14d0d06 and 11.13 ns at f481bdb (ringdown, tt). The output does not ring:
it carries a baseband bump of 1.07 mV peak 7 to 10 ns after RF is removed, the drains' common mode settling
through the transformers' interwinding capacitance. Faster self-bias halves of
2.9 kohm made it 11.92 ns (ringdown, tt, variant). Open.

Ring-down bench stopped at ff_cold
----------------------------------

At ff_cold one stage rail entered its 1 mV band 0.96 ns before the end of the
record, inside the 1 ns hold, and the bench's script stopped with an error
instead of a figure (ringdown, ff_cold). Such a signal has not shown that it
stays settled, so it now counts as unsettled and prints the record's length,
which fails its row.

Stage current spread with mismatch
----------------------------------

With 20 mismatch samples at tt one sample read -18.7% (-18.7% to +12.7%,
bias, tt, 20 samples, commit 14d0d06), against -8.2% to +10.4% for the first
cut. Two attempts:

1. The NMOS replica doubled, with its source current (variant): -18.6% to
   +11.9%, no change.
2. The CTAT device ``mc1`` four times wider (0.42 to 1.68 um), its resistor
   trimmed from 160 to 132 um for the same typical current (variant, then
   commit fb635c0): -8.1% to +9.2%, met. But the stage current at ss_hot fell
   to 9.9% under tt and the gain there to 11.91 dB (sparam, ss_hot), under the
   12 dB row.

The PTAT trim into the master (``xsum_p``) was then doubled, which lifts the
hot corners (commit f481bdb): the spread is -7.9% to +10.5% (bias, tt,
20 samples), the corners read -8.8% (ss_hot) to +10.3% (ff_cold) against the
new typical of 5.39 mA, and the gain at ss_hot is back at 12.32 dB. Both rows
are met. The quiescent total at tt rose to 38.6 mA (bias, tt).

The crossings of process against passives still move the stage current by
+29.7% (ss, cold, res and cap low) and -22.1% (ff, hot, res and cap high), see
the crossings record. That is open.

The planted de-Q short is not caught
------------------------------------

``fault_deq_short`` wires the bypass's damping capacitor straight to ground,
which shorts its 30 ohm. Against the earlier stage it raised the rail bench's
peak past 35 ohm at ss_hot and ff_hot. With the present stage the rail peak
with all stages on reads 17.6 to 24.3 ohm with the fault against 17.0 to
22.8 ohm without it (``signoff run signoff/aegen.toml --only faults``), because
the stages' own current now damps the rail loop. The output ring-down does not
see it either (ringdown with the fault, tt, ss_cold and ss_hot: the same
figures as without it). With stage 1 off the rail peak is 54 ohm at tt without
the fault and 63 ohm with it (rail deck with en1 low, scratch run), so the
damping branch does little in either case. The fault stays in as a listed
miss. It should be caught by ``settle_rails`` once that row is met, or by a
bypass whose damping branch carries enough of the 4 pF to hold the off-stage
rail under 35 ohm.

In the gain round the fault was re-aimed at a bench whose row it really
moves: the bypass bench puts the bypass alone on the bond wires, with no
device across the rails, and its row ``bypass_peak_drv`` bounds the driver's
rail at 35 ohm. Without the fault the peak is 26.9 (ss_cold) to 33.2 ohm
(ff_cold); with it, 94.4 ohm at tt (bypass, scratch runs). The stage rails'
single damping branch leaves them at 89 to 118 ohm on their own, so no row is
set there: a stage rail is damped by its own devices when on (``rail_peak``)
and carries no current when off.

NMOS loop tail out of saturation at ss_cold
-------------------------------------------

Referring the NMOS replica's drain to ``vbp`` put the NMOS loop amplifier's
inputs at ``vbp``, which is 0.61 V at ss_cold and 1.44 V at ff_hot. An
operating-point run of the bias deck (scratch, commit 14d0d06) shows the
amplifier's tail at 36 mV at ss_cold against a Vdsat of 118 mV (35 mV against
119 mV at f481bdb), so the tail
is in triode there, although the loop still holds the stage current
(-2.2%, bias, ss_cold) with 71 degrees of margin (bias_loop, ss_cold). Three
attempts, none kept:

1. Low-Vt input pair, 40 um, with 8 um loads (variant): the tail rose to
   101 mV at ss_cold, but at ff_hot the output-side input device was left
   with 7 mV across it (fn at 0.949 V over a tail at 0.942 V), where the
   committed design has 0.13 V.
2. Low-Vt pairs of 60, 80 and 160 um (variants): the loop gain at ff_hot
   collapsed (unity gain at 0.58 MHz with 60 um, no crossing with 80 and
   160 um), and the stage current fell by up to 22%.
3. A replica stack (NMOS under a PMOS diode, as a stage side) whose current
   a PMOS copy compares with the reference at mid-supply (variant): the short
   copy device's drain-voltage dependence moved the stage current from +26%
   (ss_cold) to -51% (ff_hot). Rejected.

The amplifier needs an input range from 0.6 V to 1.45 V at the two supplies,
which a single NMOS pair under a PMOS diode load cannot give. It is open in
``signoff/pending``.

Drawn core
----------

The entries below are from the runs of the extracted stage and bias
(``signoff sim``, one bench at one corner, on the commit that adds the
layouts). Runs marked "variant" changed a copy of the merged netlist.

Extraction one device a finger
------------------------------

Magic's netlist has one device for each gate finger, about 3,100 in the
whole amplifier. A compression run at tt of the schematic split into single
fingers the same way took 30 minutes (variant) against 4 minutes, so CI could
not have run the corners. ``layout/merge.py`` now joins parallel fingers
into one device with nf fingers, as the schematic writes it, and keeps every
parasitic capacitor. The extracted compression run at tt takes 4 min 42 s.

Bias loop margin lost to wiring
-------------------------------

On the first extraction the vbp loop kept only 34.7 degrees at tt and 26.0 at
ss_cold (bias_loop), against 59.3 and 58.2 on the schematic. Dropping the
capacitors of one net at a time showed the cause at the loop amplifier's
mirror node ``ap_l``: 11 fF from it to ``cd``, a node of the reference that
sets the tail and sink currents, gives the loop a second path
(variants, tt: 50.6 degrees without that capacitor, 52.6 without any on
``ap_l``). We added a second 30 x 30 um compensation MIM on the feeder gate
``fp`` (``xcfp2``), which halves the loop's crossover. The vbp loop now has
56.0 to 75.5 degrees over the corners (bias_loop), and the bias loop row
holds with the vbn loop's 48.9 degrees at ff_hot as its worst.

Gain lost to the layout's wiring
--------------------------------

With the extracted core the gain at tt fell from 13.92 to 10.04 dB and at
ss_hot from 12.32 to 7.88 dB (sparam), so the gain row, met on the schematic,
is missed at four corners. The driver's load rose from 8.8 mS and 5.77 pF a
side to 15.4 mS and 8.17 pF, and the coupling ratio fell from 0.83 to 0.79
(load, tt). That accounts for 3.5 of the 3.9 dB (the design note gives the
sums). One attempt, not kept: neutralisation caps enlarged by the extra gate
to drain coupling (47 fF on the PMOS side, 9 fF on the NMOS side) with the
primary retuned for the extra drain capacitance (4.6 nH, 7 x 7 um shunt MIM)
gave 10.81 dB at tt (variant, sparam). The row stands in ``signoff/pending``.
The lever is a driver that holds its swing into a larger capacitive load,
which is the drive chain's open question already.

Model and sequencer
-------------------

The model bench's transistor ramps (``bench/model.py``, 150 ns from -25 to
+10 dBm) compress much earlier than the compression bench's staircase: at tt
the k = 4 ramp gives a P1dB of 4.4 dBm against 8.8 dBm, and a 240 ns ramp gave
7.0 dBm (variant). A 40 ns ramp even folded back, its output falling as the
drive rose (variant). We take the cause to be the driver's envelope-following
bias lagging the drive; no run has isolated it. The model is fitted to, and
checked against, the 150 ns ramp, because a slower one does not fit the CI
budget, so it underestimates the static P1dB by about 4 dB at tt. The design
note and the datasheet say so.

The first fit used the whole ramp, and the model's P1dB came out 1.6 to 2.4
dB away from the transistors' (variants), because beyond 3 dB of compression
the class-AB driver's rising current lifts the transistor curve again. The fit
now stops at 3 dB of compression, and model_p1db is 0.01 to 0.54 dB over the
corners.

Drive chain after the drawn core
================================

These entries come from the round that replaced the driver, the combiner
ratio and the bypass split. Their runs are ``signoff sim`` runs at commit
c5b7df3 with the extracted stage and bias, one bench at one corner, unless
an entry names a variant.

P1dB with the complementary driver
----------------------------------

Before this round P1dB was 8.8 dBm at tt and 0.1 dBm at ss_hot (CI run of
a104b8b). Three changes were made and run.

1. m = 0.38 with the complementary driver: 16.67 dBm at tt, 14.79 at
   ss_cold, 15.38 at ss_hot, 14.53 at ff_hot and 7.81 at ff_cold
   (compression). Kept.
2. m = 0.42, primary 2.40 nH (variant): 17.31, 14.92 and 15.87 dBm at tt,
   ss_cold and ss_hot, but 0.6 to 0.8 dB less gain and a step error of
   1.22 dB at ff_hot. Rejected.
3. The driver's common-mode loop moved into range at the cold corners (next
   entry), which is part of the figures in item 1.

The row is open at ff_cold alone. There the gain falls from the lowest
drive on, 1 dB by -8 dBm in. The stages alone do not do this (stage, ff_cold:
1 dB point at 16.5 dBm out), and a fixed -8 dBm drive from rest shows the
output still rising by 0.8 dB over 150 ns while the driver's current climbs
from 17.8 to 19.4 mA and the stages' drains' common mode moves by 0.1 V
(scratch runs of the compression deck at ff_cold with a constant drive). The
staircase's 10 ns steps read that settling as compression. Two slow nodes
were found: the stage's self-biased PMOS gates, and the driver's NMOS gate
level, whose feed from ``vbd`` (1.9 kohm into the termination mid-point)
settles with a time constant near 70 ns. A 290 ohm feed settled the second
in about 20 ns (same scratch run, variant), but the stage's drains still
moved as before, so the change was not made in this round. The stage's
common-mode loop replaces its self-bias next.

Driver common-mode loop out of range at the cold corners
--------------------------------------------------------

The first loop sensed the drains' mean directly with an NMOS pair on a
16 um tail and a 1:96 mirror. Its tail ran at 69 mV at ss_cold, and at
ff_cold the pair was steered all the way over, so the drains idled 47 and
95 mV under mid-rail and the ``bias_loop`` bench found no crossover at
ff_cold (gain_book and bias_loop, variants). The mean and the reference are
now lifted to two thirds of ``vdd_drv``, the tail is 64 um and the mirror
1:48. The drains idle within 55 mV of mid-rail at every corner, and the loop
has 90 to 116 degrees of margin (bias_loop).

Back-off steps at full drive
----------------------------

The ``function`` rows stay open. Full drive is now +8 dBm, 2 dB over the
highest input P1dB (5.8 dBm at ss_hot). At that drive the worst step error
is 1.25 dB at tt and 1.47 dB at ff_hot (function). It falls only slowly
with drive: 1.00 and 0.90 dB at tt at +11 and +14 dBm, 0.86 dB at +14 dBm
with each pattern run for 100 ns instead of 30 ns, and 0.96 dB at ff_hot at
+17 dBm (variants). Each of those drives puts several
volts across the driver's gates, so none was kept. m = 0.42 made it worse
(1.08 dB at tt at +14 dBm, variant). The cause is the stage: with four on it
does not reach full swing into 87 ohm (primary 1.9 V at tt against 2.14 V
with one on, where the drains overshoot the rails), so the one-on step comes
out short of 12 dB.

RF removal with the stronger drive
----------------------------------

``settle_rf_off`` was met at the last landing (5.54 ns at ff_cold) and now
reads 11.55 ns at tt, 14.16 ns at ss_hot and 10.33 ns at ff_cold
(ringdown). The bench starts the stages at the P1dB drive from rest. With
the new driver's larger swing on their gates, the stages' self-biased PMOS
turn off over the first 15 ns and the drains' common mode falls from 1.1 V
to ground by the time RF is removed, then recovers over 20 ns. That
recovery reaches the output through the interwinding capacitance as a
1.7 mV bump (ringdown, ss_hot, stage 1's drains from the run's record). The
stage's common-mode loop is the fix, so the row stands in the pending list.

Model judged against the staircase
----------------------------------

The model bench now compares the model's P1dB with the compression
staircase run in the same command. The model is still fitted to 150 ns
ramps, which compress earlier than the settled drive, and the row misses at
three corners: 1.40 dB at ss_cold, 1.14 dB at ff_cold and 4.97 dB at ff_hot,
where the ramp compresses at 9.7 dBm against the staircase's 14.5 dBm
(model, every corner; 0.95 dB at tt and 0.78 dB at ss_hot). The fit moves to
settled drive with the model's own round of work.

Stage round
-----------

The entries below are from the round that was to give each stage a
common-mode loop. Runs are ``signoff sim`` runs of commit 81e5b26 or later,
one bench at one corner, with the stage and bias extracted unless an entry
says "schematic".

Stage loop built on the schematic but not drawn
-----------------------------------------------

A common-mode loop per stage was built on the schematic (variant): the
drains' mean through three 30 kohm bars, lifted a third of the way to
``vdd_pa``, against two thirds of ``vdd_pa``, an NMOS pair on a tail fed from
``vbn`` and switched with the stage, a PMOS mirror load whose output feeds
both PMOS gates through 2 kohm, no low-Vt device left in the cell. A diode
load as in the driver did not hold the drains, because the diode and the
output PMOS run at very different Vds (-71 mV at ss_cold, +65 mV at
ff_hot). With the mirror load the loop crossed over at 19 to 40 MHz with 81
to 101 degrees of margin at the five corners (bias_loop, schematic), the
tail had 196 mV beyond Vdsat at ss_cold (operating point), and the drains
idled within 11 mV of mid-rail at every corner. Three things were still
wrong when the round closed, so the variant did not land:

- Under full drive the drains' mean sat 47 mV (ss_cold) to 82 mV (ff_hot)
  under mid-rail after 30 ns (function, schematic): the pair was fully
  steered and the 170 uA tail slewed the 12 pF gate nodes at about 7 mV/ns.
- ``enable_recovery`` still read the record's 47.8 ns, now set by ``vbn``
  (27 mV excursion at tt) after all four enable.
- The stage current at ss_cold rose to +17% of typical, because the drains
  moved from 0.63 V to mid-rail while the bias replica's drain stayed at
  ``vbp``.

The layout of the stage was not redrawn in the round, and without it the
extracted core cannot hold the new schematic. The variant kept the step
error at 1.02 dB at tt (1.25 dB as landed), 0.83 dB at ss_cold and 1.41 dB at
ff_hot, with S21 at 15.9 dB at tt and 14.1 dB at ss_hot (function, sparam,
schematic).

Bias replica at mid-rail without the stage loop
-----------------------------------------------

``pa_bias`` was redrawn (variant) with its replica's drain at mid-rail behind
a lifted loop (the tail 268 mV beyond Vdsat at ss_cold), the ``vbp`` loop
removed and a five times larger ``vbd`` diode. DRC, LVS and the layout fault
passed in the core configuration, but with the landed self-biased stage the
stage current no longer followed the replica: -15.1% at ss_cold, +27.6% at
ff_cold and +47.4% at ff_hot (bias), and the core bench failed at ss_cold
and ff_hot. The stages' drains sit at 0.64 V at ss_cold and 1.34 V at ff_hot
against the replica's mid-rail, and short devices follow that difference.
The replica's move must land together with the stage loop, so it was not
taken.

Back-off step error and the bypass split
----------------------------------------

With the stages' bias settled (each pattern now runs 60 ns, and its output
moves by 0.004 dB over its last two windows), the step error at tt is
1.24 dB (function), the same as on 30 ns runs. The four-on primary is 1.42 dB
under the one-on primary. Stage 1's drains span 0.03 to 1.74 V with four on
and -0.03 to 1.89 V with one on, 102 mV over the rail's mean, so the one-on
stage is pushed into a square wave by its tuned primary while the four-on
stage is not. Moving the bypass to 4 pF on the driver and 4 pF on each stage
rail (20 pF in all) gave 1.22 dB at tt with the same primary ratio, the rail
rows at 20.9 and 12.1 ohm (function, rail, variant), so the split is not
the lever. The stage's loop on the schematic gave 1.02 dB at tt (entry
above).

Faster driver loop not kept
---------------------------

The driver's termination mid-point was put straight on ``vbd``, the loop's
tail given a filtered copy of ``vbd``, and the PMOS gate feed cut from
2 kohm to about 360 ohm with a 1:24 mirror and a weak-inversion pair. The
driver's gate level then settled with 9.4 ns at ss_cold after a step of
drive (driver_step; 48 ns with the landed cell), and the loop closed with 1.1 to 1.8 ns (bias_loop, ss_cold and
ff_hot). The whole amplifier was worse with it in the sign-off run of
commit 2c9cd36:

- S21 fell by 0.4 dB (12.53 dB at tt, 10.21 dB at ss_hot), from the feed's
  loading of the input.
- The four-on primary at full drive fell from 1.75 to 1.68 V at tt, and the
  step error rose to 1.52 dB at tt and 1.79 dB at ss_cold (function).
- P1dB at ss_cold fell to 12.4 dBm, 11.9 dBm with the dwell doubled
  (compression), and back-off DE to 16.8% there.

The driver drains' mean falls under drive in both forms (0.79 to 0.24 V at
ss_cold for a step to +4 dBm, driver_step), because the loop's gain of 2 to
5 cannot follow the class-AB rise of the NMOS current. Why the faster
loop costs swing was not isolated in the round. The cell went back to the landed loop. The stiffer ``vbd`` that the plan books for
the mid-point waits for the bias redraw.

Stage loop round
================

The stage's common-mode loop landed with its layout, together with the
redrawn bias generator. Runs are ``signoff sim`` runs of the named bench and
corner with the stage and bias extracted, unless they say "schematic";
"sign-off run" is the ``signoff run`` of commit 1a24782.

Stage current up 14% once the replica moved to mid-rail
-------------------------------------------------------

With the replica's drain at mid-rail and the stage's drains held there by
the loop, the stage drew 5.74 mA at tt against 5.03 mA before (bias, tt,
schematic), and 20 mismatch samples ran to +27.8%. The replica's feed had
been set against the self-biased stage. The PMOS master's NMOS
(``xnm_p``) went from 10 to 9.2 um, which gives 4.94 mA a stage at tt with
the extracted core, the new typical value in the bias and core benches.
Over the corners the stage current spans -9.4% (ss_hot) to +13.1% (ff_hot)
of it, and the mismatch samples -9.4% to +8.3% (sign-off run).

The vbn loop lost its margin to the lift
----------------------------------------

The redrawn bias generator senses its replica's drain through a 67 and
134 kohm divider, whose tap carries the pair's gate and the bars' own
capacitance. Extracted, the ``vbn`` loop had 44.3 degrees at ss_cold
(bias_loop), under the row's 45. A 0.5 pF MIM across the lower bar
(``xcff``), about twice the tap's capacitance, makes the divider flat
through crossover: 62.0 degrees at ss_cold and 58.9 to 68.4 degrees over
the corners (sign-off run).

The driver's idle current fell with the new vbd diode
-----------------------------------------------------

The ``vbd`` diode grew to 20 fingers with a 26-finger feed, and the
driver's idle current fell from 13.7 to 12.5 mA at tt (bias), which cost
0.54 dB of driver gain (gain_book, tt) and brought S21 to 12.16 dB at tt and
9.70 dB at ss_hot (sign-off run of aff73f4). A
28-finger feed restored 13.4 mA and gave 12.49 and 10.07 dB (sparam, tt and
ss_hot).

The enable bench compared unlike histories
------------------------------------------

The enable bench took the all-on step against stage 1 of the en4 run, which
had been on since the RF started, and took each active stage's current
after en4 against the three-on current. Both read as never settling: with
four on each stage draws more at full drive than with three, and the two
runs' drains drift apart with the RF start's own transient. The all-on
step is now taken against a run with all four on from the start, and each
current against its own new level. Both runs still carry the RF start's
transient, which decays with 15 to 20 ns, so the all-on figure remains a
comparison of two settling runs.

Enable ring-down and the precharge pulse
----------------------------------------

After all four enable without RF, the output rang above 1 mV for 10.84 ns
at ss_cold and 10.60 ns at ss_hot (ringdown). The second disturbance comes
when the precharge pulse ends and the loop's tail turns on, 8.5 ns after
the step at ss_cold, because the pulse is an RC delay that follows the
resistor and cap corners. The delay cap went from 10.5 to 8.5 um a side,
which brings ``settle_enable`` to 8.94 ns (ss_cold) and 9.07 ns (ss_hot); a
9.5 um cap gave 10.37 ns at ss_cold. The shorter pulse leaves the enabled
stages' drains further from their final level, and ``enable_recovery``
then reads the record's 47.8 ns at tt, ss_cold, ss_hot and ff_hot against
21.8 to 42.5 ns with the longer pulse (sign-off run of aff73f4), where it was missed at ss_cold and
ff_hot already. At tt the enabled stages end 21 mV from the reference
against a 20 mV band.

RF removal kicks the stages' gates
----------------------------------

``settle_rf_off`` reads 20.4 ns at tt and 17.5 ns at ff_cold (sign-off run).
A run that saved the internal nodes (ringdown deck, rf_off_k4, ss_cold,
schematic) shows the sequence: when the RF stops, the driver drains' mean
jumps from 0.65 to 1.17 V, because the driver's loop, with a gain of about
4.5, had let it sag under drive. The step passes the 20 pF and the gate
coupling caps, lifts ``sw_out`` by 0.45 V and both gates with it, and the
stages' drains fall to ground for about 6 ns. The loop then swings them up
to 1.29 V and back, and the interwinding capacitance of the transformers
carries that common-mode swing to the output as a 3 to 5 mV bump. The
lever is the driver's common mode under drive, which the faster driver loop
of the last round did not hold either; the row stays open.

Gain round
==========

The entries below are from the round that went after the gain at ss_hot
(10.07 dB against 12 in the sign-off run of 1a24782). Every variant was an
S-parameter run at ss_hot (``signoff sim signoff/aegen.toml sparam --corner
ss_hot``) of a scratch copy, with the extracted stage and bias edited in the
merged netlists and the schematics alike, unless an entry says otherwise.

Where the extraction's 3.7 dB goes
----------------------------------

The same corner on the schematics gives 13.75 dB. Taking the extraction's
capacitors off one group at a time gave 11.73 dB without those on the gate
nodes (1.66 dB), 11.13 dB without those on the drains (1.06 dB) and 10.86 dB
with the output devices' junction areas back at the schematic's (0.79 dB).
Inside those groups, the gate nodes to the rails cost 0.81 dB, the gate to
drain coupling 0.76 dB and the switch nodes to the rails (mostly the 20 pF's
bottom plate, 153 fF a side) 0.69 dB. The driver is a current into about
8 pF a side, so every 10 fF a stage adds costs about 0.05 dB.

The gate network without the series switch
------------------------------------------

Without the 20 pF, the series switch and the dummy, the gate caps hang
straight on the driver drains, and S21 at ss_hot rose to 12.07 dB. But an off
stage then carries the RF on its gates: it drew 21.8 mA at full drive at
ff_hot and 2.8 mA at tt (``off_stage_rail``, limit 0.1 mA), its current
reached the output through its shorted primary, and the one-on step came out
2.89 dB short at ff_hot (function, tt and ff_hot, scratch copy). The enable
bench showed the gate charge of an enabling stage on the shared drains: the
driver drains' common mode moved by 148 mV after en4 (enable, tt). The switch
stays. Its smaller parts pay little: no dummy 0.11 dB, the 20 pF cut to 11 pF
0.15 dB, a switch half as wide 0.05 dB, and neutralisation caps of 10.5 and
6 um 0.09 dB with the least K falling from 12.4 to 7.1. Each of those needs
the stage redrawn, so none was built.

More driver current
-------------------

The driver's idle current is the strongest lever: 34 and 40 feed fingers in
place of 28 gave 11.01 and 11.76 dB at ss_hot, about 0.36 dB a milliampere,
with 37.5 and 40.1 mA in all at tt (bias, tt). A stage current 10% lower cost
0.69 dB, the same rate. With 38 fingers and the trimmed primary below, S21
reached 11.93 dB at ss_hot, but at ff_cold P1dB fell from 16.76 to 14.72 dBm
and the back-off efficiency from 26.8 to 17.6% (compression, ff_cold): the
driver's own class-AB rise, which masks the stages' soft compression there,
fades when it idles higher. The feed stays at 28 fingers. A driver current
that rises at ss and 85 C alone, without rising at ff, -40 C, is the lever
left on this path.

The primary tuning
------------------

The extracted stage adds drain capacitance, so the primaries were tuned low.
Trimming the primary MIM from 19.3 to 16 um a side gave 10.48 dB at ss_hot
(+0.41) and 12.68 at tt (+0.19). P1dB moved by +0.09 to +0.12 dB, the step
error by -0.01 dB at tt and ss_hot and +0.03 dB at ff_hot, and back-off
efficiency at ff_cold fell from 26.8 to 25.7% (compression at tt, ss_hot and
ff_cold; function at tt, ss_hot and ff_hot). It was kept. Trimming the secondary too (29.5 to
24 um) gave another 0.1 to 0.2 dB but raised the load per primary, so the
step error at tt rose from 0.99 to 1.12 dB (function, tt); not kept.

The driver's termination leg at 800 ohm gave 0.16 dB, at twice the time
constant of the driver's gate level, which is already the slowest bias node;
not kept.

The driver's mid-point on the stiff ``vbd``
-------------------------------------------

With the bias redraw ``vbd`` is a 20-finger diode of about 100 ohm, so the
driver's termination mid-point was put straight on it (``xrmid`` and
``xcmid`` gone) and the loop's tail given its own copy of ``vbd`` through
10 kohm and 1.8 pF, with the PMOS feed left at 2 kohm (scratch copy, commit
10eb067). S21 at ss_hot stayed at 10.48 dB, but with all four on at P1dB
drive the driver drains' mean settled at 0.38 V instead of 0.86 V at tt
(enable, tt), and neither row it was aimed at moved: ``enable_recovery``
47.78 ns and ``settle_rf_off`` 20.95 ns at tt (enable and ringdown, tt),
and the step error at tt rose from 0.99 to 1.29 dB (function, tt). The
driver's loop, with its gain of about 4.5, holds the drains' mean only while
the gate level lags the drive; a faster gate level lets the NMOS's class-AB
rise pull the mean down at once. The mid-point went back to its 1.9 kohm and
4 pF. A driver loop with more gain comes before a faster gate level.

Faster switch nodes for the enable recovery
-------------------------------------------

After all four enable, the stages' drains stay more than 20 mV from the run
with all four on from the start (``enable_recovery``, 47.8 ns, the record).
The coupling nodes ``sw_in`` and ``sw_out`` settle through about 1.8 kohm into
20 pF, about 40 ns, so their resistors were widened fourfold
(res_high_po_1p41, scratch copy of 10eb067). S21 at ss_hot fell by 0.19 dB
and ``enable_recovery`` stayed at 47.79 ns (enable, tt), so the coupling
nodes are not what holds it. Read cycle by cycle, stage 1's drains' mean in
that run came to 864 mV at the end of the record against 893 mV in the
reference, which had itself moved from 602 to 877 mV between 10 and 30 ns:
both runs are still settling from the RF start at 0 ns, 6 ns before the
enable step, and the stage current differs by 0.4 mA between them. Not kept.
