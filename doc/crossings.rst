Crossings
=========

The sign-off corners move the devices and the passives together (ss with
resistors and capacitors high, ff with them low). Here each block's shortest
bench was run once where they cross, and where fast devices meet the low
supply. These runs are outside CI. The corners are defined in
``design/aegen.toml``, and every run was made on the schematic at commit
f481bdb with::

    signoff sim design/aegen.toml BENCH --corner CORNER --samples 0

The slow, cold corner at 1.62 V is the sign-off corner ``ss_cold``, so it is
not repeated here.

============================ ======= ====== ====== ======== ==========
corner                       process temp   vdd    res, cap
============================ ======= ====== ====== ======== ==========
ss_cold_rc_low               ss      -40 C  1.62 V low
ff_hot_rc_high               ff      85 C   1.98 V high
ff_hot_low_supply            ff      85 C   1.62 V low
============================ ======= ====== ====== ======== ==========

Results
-------

.. list-table::
   :header-rows: 1

   * - bench, figure (block)
     - limit
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ff_hot_low_supply
   * - bias, stage current against tt (pa_bias)
     - within 15%
     - +29.7%
     - -22.1%
     - +3.6%
   * - bias, quiescent total (mA)
     - at most 40 at tt
     - 42.9
     - 38.6
     - 43.4
   * - sparam, S21 at 2.4 GHz (dB) (pa_driver, pa_stage)
     - at least 12
     - 15.29
     - 13.15
     - 11.66
   * - sparam, K minimum
     - at least 1
     - 19.2
     - 8.40
     - 28.5
   * - rail, peak impedance (ohm) (pa_bypass)
     - at most 35
     - 16.7
     - 23.3
     - 22.5
   * - function, step error (dB) (whole chain)
     - at most 1
     - 1.55
     - 1.44
     - 1.55

What fails
----------

The bias reference does not hold the stage current where process and
passives cross. The CTAT leg's current is a device's Vgs over a
``res_high_po`` resistor, so with slow devices and low resistors it rises by
30%, and with fast devices and high resistors it falls by 22%. The
sign-off corners hide this, because there the two move the same way and
cancel. It is listed in ``signoff/pending`` as ``crossing_bias``.

Fast devices at 1.62 V lose the gain row (11.66 dB), because the driver's and
the stages' currents no longer rise with the supply that the fast corners
normally carry. It is listed as ``crossing_gain``. The back-off step error is
over 1 dB at all three crossings, as at the sign-off corners, and is part of
the open ``function`` row.

The rail's damping holds at every crossing, and K stays well above 1.

Rerun with the extracted core
-----------------------------

The same benches were run again at commit f1d0c24, with the drawn stage and
bias generator extracted and the drive chain of the landing before it
(complementary driver, m = 0.38), with::

    signoff sim design/aegen.toml BENCH --corner CORNER --samples 0

.. list-table::
   :header-rows: 1

   * - bench, figure
     - limit
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ff_hot_low_supply
   * - bias, stage current against tt
     - within 15%
     - +28.9%
     - -21.6%
     - +3.9%
   * - bias, quiescent total (mA)
     - at most 40 at tt
     - 41.7
     - 33.6
     - 39.8
   * - sparam, S21 at 2.4 GHz (dB)
     - at least 12
     - 15.82
     - 10.67
     - 11.50
   * - sparam, K minimum
     - at least 1
     - 27.3
     - 12.6
     - 30.3
   * - rail, stage rail peak (ohm)
     - at most 35
     - 17.9
     - 27.7
     - 24.4
   * - rail, driver rail peak (ohm)
     - at most 35
     - 10.5
     - 9.5
     - 10.4
   * - function, step error (dB)
     - at most 1
     - 1.50
     - 1.40
     - 1.63

The bias still fails where process and passives cross, by the same amounts
as on the schematic, because the reference is unchanged. The gain now fails
at both fast crossings: with high passives the stage current falls by 22%
and S21 with it, and at 1.62 V the fast devices lose their supply's boost.
Both stay listed as ``crossing_bias`` and ``crossing_gain``, and the step
error is part of the open ``function`` row.

Rerun with the stage loop and the redrawn bias
----------------------------------------------

The bias, sparam and function benches were run once more at commit 1a24782,
with the stage's common-mode loop and the redrawn bias generator, both
extracted, with the same command. The stage current is taken against the
new typical value, 4.94 mA.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - limit
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ff_hot_low_supply
   * - bias, stage current against tt
     - within 15%
     - +24.4%
     - -16.2%
     - +7.1%
   * - bias, quiescent total (mA)
     - at most 40 at tt
     - 38.3
     - 34.2
     - 39.7
   * - bias, drains' common mode at idle (mV)
     - within 50
     - -6.5
     - +11.1
     - +1.1
   * - sparam, S21 at 2.4 GHz (dB)
     - at least 12
     - 15.19
     - 10.43
     - 11.15
   * - sparam, K minimum
     - at least 1
     - 28.2
     - 12.7
     - 30.7
   * - function, step error (dB)
     - at most 1
     - 1.09
     - 1.23
     - 1.52

The bias spread at the crossings narrowed by 4.5 and 5.4 points but still
fails at both, because the reference's CTAT leg is unchanged; the loop holds
the drains within 11 mV of mid-rail at all three. S21 is still short at both
fast crossings. Both stay listed as ``crossing_bias`` and ``crossing_gain``,
and the step error is part of the open ``function`` row. The rail benches
were not rerun.
