Design review
=============

The plan was reviewed before circuit work, and a second reading of the plan
added four cases. After the first cut a third round revised the budgets
(findings 9 to 13), and two changes to the plan made during the drive-chain
round were each reviewed by hand before they were built. Each row gives the
failing case, its severity, the fix that went in (or the reason for none) and
the run that covers it. "Run exists" says whether that run is in the project
now. Runs are ``signoff sim`` runs of the schematic at commit f481bdb, named
*bench, corner*; ``stage`` and ``load`` are in ``design/aegen.toml``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - Stage devices could not carry the budgeted current, and a class-A
       driver could not pay for bigger ones.
     - serious
     - Class-AB pseudo-differential driver whose current rises with drive.
       With this kit's thresholds even that was not enough at m = 0.53, so
       the ratio went to m = 0.28 (see the failures log).
     - compression bench prints gate swing and driver current; rows p1db and
       iq_total
     - yes
   * - Disabled stages loaded the shared driver, or saw RF on their gates.
     - serious
     - Series switch on each input, gate clamps when off, and a dummy load so
       the driver sees the same load in every pattern.
     - function and de_backoff rows; function bench prints a disabled stage's
       gate swing and rail current at full drive (row off_stage_rail)
     - yes
   * - The transformer's effective ratio was k m, not m.
     - serious
     - m is the effective ratio, L_s = (m / 0.75)^2 L_p.
     - combiner bench prints each primary's impedance per pattern
     - yes
   * - Output and return bond wires were left untuned.
     - serious
     - Each secondary capacitor also resonates a quarter of the 2 nH.
     - combiner bench prints each primary's phase per pattern
     - yes
   * - The de-Q resistor carried the 2f0 supply current, and the stages
       shared one ground bond.
     - serious
     - Own ground pad per stage, and a bypass with a 2f0 branch and a
       damping branch.
     - compression bench prints rail ripple; stability and ring-down rows at
       every corner
     - yes
   * - The benches could not see a common-mode oscillation.
     - serious
     - Interwinding capacitance in the combiner; the ring-down bench times
       the rails and the drains' common mode.
     - row settle_rails; a planted fault shorting a de-Q resistor
     - row yes, fault not yet
   * - The quiescent-current spread did not close.
     - serious
     - Typical value is the tt result; CTAT leg from a short, narrow NMOS,
       mixed about 3:1 with a PTAT leg.
     - iq rows at every corner and with 20 mismatch seeds; the reference
       alone at the process and resistor crossings
     - iq rows yes, crossings run not yet
   * - The CI time budget was inconsistent.
     - moderate
     - One ramped run per pattern, faults aimed at short benches.
     - the README records CI time and each bench's core-minutes
     - yes

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - Disabled stages push current into vbn and vbp and upset the stages
       still on.
     - serious
     - A switch in series with each gate-bias resistor opens when the stage
       is off.
     - bias bench measures the stages left on with three, two and one on (row
       iq_backoff); start-up bench ramps once with every enable low (row
       startup_enables_low)
     - yes
   * - Series transmission gates stop conducting at the driver's output
       level at low supply.
     - serious
     - The switch is an NMOS between two coupling capacitors, its nodes held
       near ground, and its gate fed through 10 kohm so that it follows the
       channel. The switch and capacitors are part of the driver's load.
     - function and compression rows at ss_cold
     - yes
   * - Ring-down was only tested with four, three or no stages on.
     - serious
     - The ring-down bench steps through 4, 3, 2, 1 and 0 stages on and back,
       and removes RF in each pattern with stages on.
     - rows settle_enable and settle_rf_off, worst over all steps
     - yes
   * - The class-AB driver had no bypass, so its bond wires blocked the
       half-cycle currents.
     - serious
     - A fifth pa_bypass on the driver's rail. Each bypass is 4 pF, so the
       five make the 20 pF of the specification.
     - compression bench (driver current, efficiency with the driver)
     - yes

Third round: the budgets revised after the first cut
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix, or the reason for none
     - Run and what it printed
     - Run exists
   * - 9. A class-A driver cannot pay for the stage that 14 dBm at 1.62 V
       needs.
     - serious
     - The driver is class AB with a common-mode keeper. Its idle current
       (14.6 mA at tt) sits in the quiescent table, but its bias does not
       follow the envelope, and its swing bound is 0.43 of what the stages
       need. Open, with ``p1db``.
     - compression, every corner: driver current at P1dB 24.0 mA at tt,
       12.6 to 27.8 mA over the corners, NMOS gate swing 0.34 V peak to peak
       at tt; ringdown prints the rails and drains' common mode after RF
       removal
     - yes
   * - 10. At 1.62 V the knee leaves almost no room, and 100 ohm per primary
       cannot reach 15.5 dBm.
     - serious
     - Stage at 320 um NMOS and 960 um PMOS a side. The drains swing rail to
       rail at saturation at ss_hot and ss_cold, so the knee is met. The load
       stayed at 159 ohm (m = 0.28), because m = 0.37 broke the back-off
       steps at tt. Saturated output 14.7 dBm at ss_hot.
     - stage, tt, ss_hot and ss_cold: 1 dB points 14.2, 12.7, 11.2 dBm,
       outputs at full drive 15.7, 14.7, 15.0 dBm, drain minimum -0.06 to
       -0.09 V; p1db row at every corner (compression)
     - yes
   * - 11. An enabling stage dumps its gate-node charge onto the shared bias
       lines.
     - serious
     - The NMOS gate stays on ``vbn`` when the stage is off, so it moves no
       charge, and the PMOS gate no longer uses ``vbp``. An off stage shorts
       its primary with its own 160 um NMOS.
     - enable, every corner (row ``enable_recovery``): ``vbn`` moves -5 to
       -25 mV, ``vbp`` under 1 mV; recovery 41 to 48 ns against 40 ns,
       open, because of the drains' common mode
     - yes
   * - 12. A fast gate-bias RC loads the driver.
     - moderate
     - The NMOS gate resistor is 2 kohm and the PMOS self-bias 11 kohm, so
       no gate node is held by a low resistance, and the enable transient is
       handled by the precharge.
     - load, tt: 8.8 mS and 5.77 pF a driver side at 2.4 GHz (12.3 mS at
       ss_hot)
     - yes
   * - 13. Losses with stages off can put the 6 dB back-off point out of
       reach.
     - moderate
     - The combiner loss is stated per pattern, and an off stage's primary
       short (about 3 ohm) is well under the primary's 6.8 ohm.
     - combiner, tt: 1.21, 1.54, 2.05 and 3.15 dB with four, three, two and
       one on; compression prints the outputs at +10 dBm in with four and
       two on next to P1dB
     - yes

Review of the line-driver plan
------------------------------

Before the bias lines were given line drivers and the ratio was tried at
0.37, that change was worked through by hand against the specification. The
findings were numbered on their own and are listed here as L1 to L9.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix, or the reason for none
     - Run and what it printed
     - Run exists
   * - L1. The quiescent budget is tight once the stages grow.
     - moderate
     - Stage and driver currents set from the tt run.
     - bias, every corner: 38.6 mA at tt (the row is judged at tt, met),
       44.2 and 49.8 mA at ff_cold and ff_hot
     - yes
   * - L2. m = 0.37 leaves the saturated output short at ss.
     - serious
     - The ratio went back to 0.28 for the back-off steps, which makes the
       saturated output shorter still. Open with ``p1db``.
     - stage, ss_hot: 14.7 dBm at full drive
     - yes
   * - L3. The line drivers need compensation.
     - serious
     - Feeder gate capacitors as the dominant pole.
     - bias_loop, every corner: 53 to 60 degrees
     - yes
   * - L4. A common-mode loop on the stage drains has little margin.
     - moderate
     - Not built. The stage uses a self-biased PMOS instead (review of the
       changed stage plan below).
     - none
     - no
   * - L5. That loop's headroom at 1.62 V is short.
     - moderate
     - Not built, as L4.
     - none
     - no
   * - L6. The ``vbp`` line driver sinks only about 1 mA while an enabling
       stage moves about 15 pC.
     - moderate
     - The stages no longer draw on ``vbp``.
     - enable, every corner: ``vbp`` moves under 1 mV
     - yes
   * - L7. The gain row fails at ss_hot.
     - serious
     - Neutralisation and bias reset. 12.32 dB at ss_hot.
     - sparam, every corner: 12.32 to 17.83 dB, K at least 3.4
     - yes
   * - L8. The coupling ratio is about 0.8, and the dummy load should be
       about 1.6 pF a side.
     - moderate
     - Not changed. The ratio is 0.83 to 0.85, short of 0.9.
     - load, tt and ss_hot
     - yes
   * - L9. The switch nodes' time constant is about 42 ns.
     - moderate
     - Not changed. It adds to the slow common-mode recovery.
     - enable, ss_cold
     - yes

Review of the changed stage plan
--------------------------------

The self-biased PMOS, the unswitched NMOS gate bias and the primary short
were reviewed by hand before they went in, by a reviewer who had the
specification, the plan, the earlier findings and the two stage netlists. The
reviewer's own decks were scratch runs outside the project; the runs named
here are the project's.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix, or the reason for none
     - Run and what it printed
     - Run exists
   * - 14. With only the NMOS referenced, the stage current follows the
       drains' level: -19.6% at ss_cold, +28% at ff_hot.
     - high
     - The NMOS replica's drain follows ``vbp``.
     - bias, every corner: -8.8% to +10.3% (met)
     - yes
   * - 15. The drains sit at 40% of the rail at ss_cold and 68% at ff_hot,
       so one device clips early.
     - high
     - None yet. A common-mode loop to mid-rail is the fix, a change to the
       plan. Open with ``p1db``.
     - stage, ss_cold: small-signal drains at 0.63 V, swing reaches ground
       with 0.3 V left at the top
     - yes
   * - 16. The self-bias loop is stable but slow (DC gain 4 to 7, about
       86 ns at the PMOS gate), and the driver's mean-drain step throws the
       drains to a rail when RF comes or goes.
     - high
     - None yet. Open with ``settle_rails`` and ``enable_recovery``.
     - enable and ringdown, every corner: recovery 41 to 48 ns, rails 25 ns
       (the record)
     - yes
   * - 17. After RF removal the output stays above 1 mV for 11 to 16 ns.
     - high
     - None yet. Open with ``settle_rf_off``.
     - ringdown, tt: 11.13 ns
     - yes
   * - 18. The precharge pulse is too short at ss_cold and overshoots at
       ff_hot, and one ladder node is left at the supply.
     - moderate
     - The low-Vt precharge NMOS was widened to 48 um. The pulse length is
       unchanged.
     - enable, ss_cold and ff_hot
     - yes
   * - 19. The quiescent total at tt is 40.65 mA.
     - moderate
     - Fixed with 14: 38.6 mA at tt, after the later PTAT trim.
     - bias, tt
     - yes
   * - 20. The feedback ladder loads each primary with about 5.7 kohm.
     - moderate
     - The ladder halves were raised to 5.5 kohm, which halves the loss and
       slows the loop.
     - compression, tt: drain efficiency 22.1% at P1dB
     - yes
   * - 21. No bench shows the stage's own loop stable.
     - moderate
     - Not built. Listed in ``signoff/pending``.
     - none
     - no
   * - 22. An off stage draws 96 uA at ff_hot, near the 0.1 mA row.
     - moderate
     - None. Most of it is the output PMOS's own leakage.
     - function, ff_hot: 0.057 mA at full drive
     - yes
   * - 23. Each corner relies on one half of the low-Vt switch, and layout
       needs the low-Vt implant.
     - low
     - None. Noted for the drawn stage.
     - none
     - no
   * - 24. Mismatch between halves is harmless, but the shared replica
       spreads the stages by about -19% to +16%.
     - low
     - Doubling the NMOS replica did not move it (variant). Widening the
       CTAT device four times did, and its PTAT trim was doubled to keep
       the gain at ss_hot.
     - bias, tt, 20 samples: -7.9% to +10.5% (met); before the change
       -18.7% to +12.7% (commit 14d0d06)
     - yes
   * - 25. The ring-down bench removes RF before the new loop settles, and
       judges against the record's last 1 ns.
     - low
     - A signal that enters its band in the last 1 ns now counts as
       unsettled.
     - ringdown, every corner
     - yes


Fourth round: the drive chain after the drawn core
--------------------------------------------------

The plan was revised after the drawn core was simulated extracted (a
complementary driver, m of about 0.38, a settled compression bench and a
model judged against it) and reviewed by hand once more. Findings 14 and 15
of that round and the faults R1 to R6 found in the landed drive chain are
covered here; findings 16 to 18 and R7 to R11 concern the stage. The runs are
``signoff sim`` runs at commit c5b7df3 with the extracted stage and bias,
named *bench, corner*.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix, or the reason for none
     - Run and what it printed
     - Run exists
   * - 14. The gain gap was measured on a driver the plan did not describe,
       and a PMOS sized for symmetry would cost 7 dB at the driver's gates.
     - serious
     - The PMOS is 480 um a side, sized for the pull-up at ss, and the
       driver's input is 1.40 pF a side. The gain book is closed on the
       variant whose compression was run.
     - gain_book, every corner: input network -4.95 to -5.63 dB, driver
       -0.16 to +3.83 dB; compression, ss_hot: P1dB 15.38 dBm
     - yes
   * - 15. The driver gets a stage's bypass but several times a stage's
       2f0 current.
     - serious
     - 14 pF of the 20 pF on the driver's rail (7 pF with 2 ohm, 7 pF with
       24 ohm damping), 1.5 pF on each stage rail. A row of our own holds the
       driver's rail peak to 35 ohm, like the stage's.
     - rail, every corner: driver rail peak 8.9 to 10.7 ohm, 3.6 to 4.0 ohm
       at 4.8 GHz (9.8 ohm before); compression, tt: driver rail ripple
       162 mV peak to peak at P1dB
     - yes
   * - R1. The load line capped P1dB below 14 dBm at 1.62 V.
     - serious
     - m = 0.38, 84 to 90 ohm per primary with four on. m = 0.42 was also run
       and gave at most 0.6 dB more P1dB for 0.6 dB less gain and a worse
       step error.
     - compression, ss_cold and ss_hot: P1dB 14.79 and 15.38 dBm (0.1 dBm at
       ss_hot before)
     - yes
   * - R2. The driver's pull-up was a resistor and a fixed current.
     - serious
     - Complementary driver: the PMOS gates are AC-coupled from the pins and
       biased by the common-mode loop.
     - compression, tt: DE at P1dB 40.9%, pull-up peak 60.6 mA against
       61 mA of reactive load current
     - yes
   * - R3. The model was compared with the run it was fitted to.
     - serious
     - The model bench now simulates the compression bench's staircase in
       the same command and compares the model's P1dB with it. The model is
       still fitted to 150 ns ramps, so the row fails at three corners, and
       it stands in the pending list until the model is fitted to settled
       drive.
     - model, every corner: 0.95 dB at tt, 0.78 at ss_hot, 1.40 at ss_cold,
       1.14 at ff_cold, 4.97 at ff_hot
     - yes
   * - R4. The staircase read a settling sag as compression.
     - serious
     - Every step, the reference included, dwells 10 ns, the first steps are
       4 dB apart, and the bench reads each step's drive from the source
       envelope. Doubling the dwell is a command-line change
       (``--at dwell=20n``). The stage's self-bias and the driver's gate
       bias still settle over tens of ns, which shows most at ss_cold and
       ff_cold, and a 20 ns dwell doubles the bench's 30 minutes.
     - compression, tt and ss_cold, 10 and 20 ns dwell: P1dB 16.67 and
       16.73 dBm at tt (0.06 dB), 14.79 and 14.22 dBm at ss_cold (0.57 dB,
       over the 0.3 dB the plan allows); settle_drift_db 0.15 to 0.45 dB at
       10 ns
     - yes
   * - R5. The back-off efficiency was taken where the stages idle.
     - serious
     - With the drive chain no longer driver-limited, two stages reach full
       swing near the four-on P1dB drive. The bench prints the efficiency
       both 6 dB under the four-on P1dB (the row) and at the four-on P1dB
       drive.
     - compression, ss_cold: 25.5% and 30.7%; tt: 29.3% and 33.4%
     - yes
   * - R6. The gain peaks below the band.
     - moderate
     - The output network is centred at 2.4 GHz. The peak near 1.9 GHz
       comes from the driver's current into a capacitance and the input
       pole, which no allowed device can resonate. Detuning the secondary
       to pull the peak in raises the load per primary to 129 ohm, so it was
       not kept.
     - sparam, tt: peak at 1.91 GHz, 2.3 dB above 2.4 GHz; gain_book, tt:
       stage and combiner within 0.2 dB of their maximum at 2.4 GHz
     - yes

Stage round: reviews of the drive chain's landing
-------------------------------------------------

The drive chain's landing was reviewed twice: the stage round's own review
(R7 to R11, with fourth-round findings 16 to 18 that belong to the stage)
and a fifth round on the revised plan (R12 to R18, findings 19 to 23). The
rows are keyed by round (4 for the fourth, 5 for the fifth) so that they
stay apart from the project's own R1 to R6. Runs are of commit 1a24782 with
the stage and bias extracted (sign-off run on 2026-12-23, after the stage
loop and the bias redraw landed) unless a row names another commit or a
variant, which was run on the schematic in a copy and is described in the
failures log.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 22 8

   * - Case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - 4.R7. The drains idle off mid-rail at 1.62 V (0.63 V at ss_cold).
     - serious
     - A common-mode loop per stage, drawn and extracted: the drains idle
       within 9 mV of mid-rail at every corner (-20 to +9 mV over 20
       mismatch samples at tt) and sit 21 to 46 mV under it at full drive
       with four on, 6 to 15 mV with one on.
     - bias prints ``drain_cm_idle_mv``; function prints ``drain_cm_k*_mv``
       per pattern, every corner
     - yes
   * - 4.R8. The stage bias is slow, so the output depends on its history.
     - serious
     - The same loop: 79 to 98 degrees at 19 to 31 MHz, closed with 5.1 to
       7.9 ns. P1dB now reads 15.7 to 17.1 dBm and ``settle_enable`` is met
       at every corner. ``settle_rails`` stays open, because 1 mV after a
       0.8 V rise needs a 1.5 ns loop; ``enable_recovery`` stays open.
     - bias_loop prints the stage loop's margin, crossover and time constant;
       ringdown rails_ns 25 ns (the record) at every corner; enable
       recovery_ns 47.8 ns at four corners
     - yes
   * - 4.R9. Low-Vt devices in ``pa_stage``.
     - moderate
     - None left: the self-bias network went with the loop, and the
       precharge NMOS is a standard device. LVS of the drawn stage matches
       the schematic.
     - core configuration, LVS; enable and ringdown, ss_cold
     - yes
   * - 4.R10 and 4.16. The off state differs from the specification's.
     - serious
     - The landed form stays: the output NMOS at ``vbn`` and a 160 um NMOS
       across the primary. The specification's form needs the NMOS gates'
       path to ``vbn`` opened without a mid-rail switch, which means a
       per-stage bias fed as a current, a change of ``pa_bias``'s outputs
       and of the drawn core that was not built in the round. The README
       and datasheet say what an off stage does; listed as
       ``stage_off_form``.
     - bias prints ``vbn`` and each stage's idle current per pattern:
       ``vbn`` 0.735 V at tt in every pattern, the stages left on at 5.032 mA, an off stage 0.2 uA (0.07 mA at ff_hot)
     - yes
   * - 4.R11. The gate network costs gain.
     - serious
     - Kept: the series switch, its 20 pF and the dummy stay. Without them
       an off stage drew 21.8 mA at ff_hot with the RF on its gates and the
       one-on step came out 2.89 dB short. The new MIMs of the loop have
       their bottom plates on ``vss_pa``; the coupling MIMs were not moved,
       since a bottom plate costs the driver alike on either side of the
       20 pF. The primary MIM was trimmed for the extracted drain
       capacitance. Gain at ss_hot open (design note, gain book; failures
       log, gain round).
     - sparam, ss_hot: S21 10.07 dB at 1a24782, 10.48 dB with the trimmed
       primary (10eb067); without the switch 12.07 dB; function, ff_hot,
       without the switch: ``off_stage_rail`` 21.8 mA, step error 2.89 dB
     - yes
   * - 4.17. A 10 ns loop needs RF-blocking resistors of tens of ohms.
     - serious
     - No 10 ns target. The loop has 2 kohm feeds (0.02 dB of S21 at tt
       against open feeds). A tail three times wider did not shorten the
       enable or RF-removal figures, so the loop is not slew-limited.
     - sparam, tt, feed open against 2 kohm (variant); enable and
       ringdown, ss_cold, wider tail (variant)
     - yes
   * - 4.18. An enabling stage drags the shared driver drains.
     - serious
     - The two-phase enable stays, now presetting the loop's output too.
       The enable bench times the driver drains' common mode (20 mV band)
       and each active stage's current (4% band, against its own new level
       with four on) inside ``enable_recovery``, and prints stage 4's loop
       output.
     - enable, every corner: the driver drains' common mode is back within
       20 mV 0 to 8.4 ns after en4 and 6.1 to 14.1 ns after all four; the
       active stages' currents within 4% 4.9 to 17.5 ns after en4; stage
       4's loop output within 20 mV of its level 5.7 to 16.9 ns after en4
     - yes
   * - 5.R12. P1dB at ff_cold was read off a settling sag.
     - serious
     - The staircase dwells 17 ns a step with 1 dB steps from -6 dBm, and
       the bench prints each step's drift. At f1d0c24 a doubled dwell moved
       P1dB by +0.06, -0.62 and +2.43 dB at tt, ss_cold and ff_cold. With
       the stage loop P1dB at ff_cold reads 16.76 dBm, and the doubled
       dwell moves it by +0.05 dB at tt, -0.05 dB at ss_cold and +0.22 dB at
       ff_cold.
     - compression at 17 and 34 ns, tt, ss_cold, ff_cold
     - yes
   * - 5.R13. With four on, the primary falls short of the one-on primary.
     - serious
     - Each pattern runs 60 ns and is read after its drift (under 0.1 dB).
       The bypass split (4 pF on the driver and on each stage) moved the
       error by 0.02 dB, so it was not kept. With the stage loop the error
       is met at tt, ss_cold and ff_cold and still open at ss_hot and
       ff_hot.
     - function, every corner: primary_ratio_db -0.90 dB (ff_cold) to -1.57 dB (ss_hot); step error 0.90 to 1.32 dB (1.11 to 1.48 dB at f1d0c24)
     - yes
   * - 5.R14. No bench showed the drains within the rails.
     - moderate
     - The function bench prints stage 1's drains' highest and lowest
       voltage and their height over the rail's mean, per pattern.
     - function, every corner: with one on the drains span -0.03 to 2.11 V, up to 143 mV over the rail's mean (ff_cold); with four on they stay inside
     - yes
   * - 5.R15. The main job stopped at the first missed row.
     - serious
     - ``make`` runs all four benches, prints the results table with each
       missed row and whether ``signoff/pending`` holds it, and fails only
       when a bench prints no figures. The README opens with the IP, its
       diagram and its results.
     - tests/test_results.py; ``make`` on a fresh clone
     - yes
   * - 5.R16. The S21 peak.
     - moderate
     - Accepted as the driver's slope. ``sparam`` prints S21 at 2.400 and
       2.4835 GHz and the flatness across the band.
     - sparam, every corner: S21 12.95 and 12.39 dB at the band edges at tt, 10.61 and 10.00 dB at ss_hot, flatness 0.50 to 0.61 dB
     - yes
   * - 5.R17. The model cannot follow the class-AB gain rise.
     - serious
     - Goes with the model's own round (expansion term, dwelling fit
       staircases). Open as ``model_p1db``.
     - model, every corner: 0.76 dB (ss_hot) to 5.10 dB (ff_hot)
     - yes
   * - 5.R18. CI time on a shared machine.
     - moderate
     - The README records CI time with the machine's load, and each bench
       is booked in core-minutes in the design note.
     - the clean-clone CI run
     - yes
   * - 5.19. A lower ``vbd`` feed alone cannot bring the driver's gate level
       inside the dwell.
     - serious
     - Built and measured: the mid-point straight on ``vbd`` with a filtered
       tail copy settled the gate level in 9 to 21 ns against 24 to 92 ns,
       but with the faster loop it cost 0.4 dB of S21 and 2.3 dB of P1dB at
       ss_cold, so it was not kept. The stiff ``vbd`` diode (20 fingers)
       landed with the bias redraw; the driver's gate level still settles
       with 62 to 96 ns, but the staircase no longer reads it (5.R12).
       Tried again on the stiff ``vbd`` with the landed loop (gain round):
       the drains' mean fell to 0.38 V under drive at tt and the step error
       rose to 1.29 dB, with ``enable_recovery`` and ``settle_rf_off``
       unchanged, so it was not kept (failures log).
     - driver_step, every corner, both cells; sign-off run of 2c9cd36;
       enable, ringdown and function, tt, scratch copy of 10eb067
     - yes
   * - 5.20. The drift is set by a node of about 5 ns.
     - serious
     - Every node is booked in the design note (Bias nodes after a step of
       drive). The driver loop closes in 2.6 to 3.8 ns; the slowest node is the
       driver's gate level.
     - driver_step and bias_loop, every corner
     - yes
   * - 5.21. The stage loop would fight the off clamp.
     - serious
     - The loop's tail is off with its stage and the clamp sits on the
       loop's side of the feeds: an off stage draws 0.2 uA at tt idle and
       0.077 mA at full drive at ff_hot.
     - bias, every corner; function, every corner (``off_stage_rail``)
     - yes
   * - 5.22. A stage loop sensing mid-rail directly runs out of headroom.
     - serious
     - The stage loop lifts its sense a third of the way to ``vdd_pa``: its
       tail has 210 mV beyond Vdsat at ss_cold. The redrawn bias generator
       does the same for the ``vbn`` loop (268 mV).
     - tails, ss_cold (design bench, schematic device names)
     - yes
   * - 5.23. Dwelling fit runs for the model had no room in CI.
     - serious
     - Goes with the model's own round.
     - model
     - yes
   * - D1. A review of the documents: they claimed more than their runs hold.
     - moderate
     - README, datasheet and pending list corrected; stale table regenerated.
       P1dB's reference, RF-removal drive, gain corners, full-drive steps,
       floating source stated.
     - none: documents only
     - no
