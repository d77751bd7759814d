Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix that went in. Figures name the bench and corner that showed them.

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
output power: P1dB at tt sits near 14 dBm instead of the planned 16 dBm.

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
