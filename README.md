# Aegen

Aegen is a 2.4 GHz linear power-amplifier driver IP for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. Four class-AB push-pull stages drive the
primaries of four transformers whose secondaries are in series, so their
voltages add at the 50 ohm output. Back-off is done by switching whole stages
off: an off stage shorts its primary with its own NMOS, so the chain stays
closed, and the output power goes as the square of the number of stages on
(2.5, 6 and 12 dB steps).

```
                vdd_drv/vss_drv       vdd/vss          vdd_pa1..4, vss_pa1..4 (each with pa_bypass)
                      |                  |                       |
rf_inp/rf_inn --> pa_driver --drv_p/n--> | ----------> pa_stage x4 --out1..4--> pa_combiner --> rf_out (50 ohm)
                      ^             pa_bias ----vbn---->    ^                              --> rf_gnd
                     vbd <------------'             en1..en4
```

The cells are hand-written SPICE in `cells/`, one block a file:
`pa_driver` (pseudo-differential class-AB common-source pair with its 100 ohm
termination and a common-mode keeper), `pa_stage` (complementary push-pull
pair with its input switches, a PMOS self-biased from its drain, a primary
short for the off state, a dummy load and neutralisation), `pa_bias` (CTAT
plus PTAT reference and replica loops for the stage NMOS gates and the
driver),
`pa_bypass` (4 pF de-Q'd bypass, five of them for 20 pF) and `pa_combiner`
(lumped transformers, k = 0.75, Q = 12, m = 0.28). `cells/aegen_pa.spice` wires
them into the 20-pin top level. The benches are plain ngspice decks in
`bench/`, all placed in the same package (`bench/package.spice`: 1 nH and
0.5 ohm on every pad, 100 ohm differential source, 50 ohm load, enables through
1 kohm with 100 ps edges). The measurements that turn their waveforms into
figures are in `measure/`, with tests in `tests/`.

## Results

Schematic figures (no layout yet) from `signoff sim signoff/aegen.toml BENCH
--corner CORNER --samples 0`, one bench at one corner, run on 2026-12-22 at
commit f481bdb, whose circuit is the one committed here. The mismatch row is
the bias bench with `--samples 20` at tt. Rows marked open stand in
`signoff/pending` with their reasons. The CI run's own figures are in its log
(`build/signoff/aegen/report.json`), and agree with the table where both exist.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt, back-off step error (dB) | at most 1 | 0.92 | | | | | met |
| function (dB) | at most 1 | 0.92 | 1.01 | 1.16 | 0.83 | 1.34 | open |
| p1db (dBm) | at least 14 | 11.2 | 6.1 | 11.5 | 3.9 | 7.2 | open |
| de_p1db (%) | at least 25 | 22.1 | 11.8 | 26.9 | 8.0 | 9.4 | open |
| de_backoff (%) | at least 18 | 12.1 | 8.5 | 15.2 | 4.3 | 6.3 | open |
| gain, S21 at 2.4 GHz (dB) | at least 12 | 13.92 | 14.41 | 12.32 | 17.83 | 14.34 | met |
| stability_k | at least 1 | 12.1 | 3.45 | 5.25 | 14.2 | 19.6 | met |
| stability_delta | at most 1 | 0.865 | 0.873 | 0.868 | 0.857 | 0.853 | met |
| settle_enable (ns) | at most 10 | 5.7 | 8.4 | 8.1 | 4.1 | 4.6 | met |
| settle_rf_off (ns) | at most 10 | 11.13 | 1.39 | 1.46 | 7.66 | 5.10 | open |
| iq_low and iq_high (%) | within 15 | 0.0 | -4.7 | -8.8 | 10.3 | 6.2 | met |
| iq mismatch, 20 seeds at tt (%) | within 15 | -7.9 to 10.5 | | | | | met |
| iq_total (mA), judged at tt | at most 40 | 38.6 | 32.0 | 34.8 | 44.2 | 49.8 | met |
| startup (us) | at most 20 | 8.3 | 10.1 | 9.0 | 7.9 | 6.9 | met |
| bias_loop (deg) | at least 45 | 59.3 | 58.2 | 53.5 | 60.4 | 54.3 | met |

The typical stage current in the iq rows is the tt result of the bias bench,
5.39 mA a stage, set in `bench/bias.py`. Drain efficiency with the driver
included is printed by the compression bench as `de_driver_p1db_pct` (12.8%
at tt), because the driver draws 24 mA at P1dB, which the specification's
drain efficiency leaves out.

Our own rows, in `signoff/aegen.toml`:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| settle_rails (ns) | at most 10 | 25 | 25 | 25 | 25 | 25 | open (25 ns is the record) |
| enable_recovery (ns) | at most 40 | 47.8 | 47.8 | 47.8 | 41.4 | 47.8 | open |
| rail_peak (ohm) | at most 35 | 20.4 | 18.1 | 22.4 | 16.2 | 21.9 | met |
| iq_backoff (%) | within 15 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | met |
| startup_enables_low (us) | at most 20 | 0.010 | 0.024 | 0.006 | 0.035 | 0.034 | met |
| off_stage_rail (mA) | at most 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.057 | met |
| combiner_loss (dB) | at most 1.3 | 1.21 | | | | | met |

The crossings of process against passives are recorded in
`doc/crossings.rst`, and the drive-chain budget in `doc/design.rst`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the sky130A PDK under `$PDK_ROOT`, plus Python 3 with numpy
and pytest. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off;
SIGNOFF OPEN means every failure is on the pending list.

```
make          # whole amplifier at typical: function, compression, sparam, bias
make test     # measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing and calls `make test`.

## Run time

`.ci/run` on a clean clone of commit fc65ad7 took 315 s on 8 cores on
2026-12-22, and ended in SIGNOFF OPEN with every failure on the pending list.
Its spec check took 313 s of wall time, most of it in the compression bench,
whose 215 ns staircase with four and then two stages on is the longest run
at each corner. The core-minutes of that run were not measured.

## Documents

`doc/design.rst` is the design note for the drive chain, `doc/crossings.rst`
the crossings record, `doc/design_review.rst` the review tables with the run
that covers each case, and `doc/failures.rst` the design failures met so far
with their causes and fixes or the attempts made. `design/aegen.toml` holds
the design benches (`stage`, `load`) and the crossing corners, outside CI.
