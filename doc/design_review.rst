Design review
=============

The plan was reviewed before circuit work, and a second reading of the plan
added four cases. Each row gives the failing case, its severity, the fix that
went in (or the reason for none) and the run that covers it. "Run exists"
says whether that run is in the project now.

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
