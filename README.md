# Aegen

Aegen is a 2.4 GHz linear power-amplifier driver IP for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. Four class-AB push-pull stages drive the
primaries of four transformers whose secondaries are in series, so their
voltages add at the 50 ohm output. Back-off is done by switching whole stages
off: an off stage turns both its NMOS on and shorts its primary, so the chain
stays closed, and the output power goes as the square of the number of stages
on (2.5, 6 and 12 dB steps).

```
                vdd_drv/vss_drv       vdd/vss          vdd_pa1..4, vss_pa1..4 (each with pa_bypass)
                      |                  |                       |
rf_inp/rf_inn --> pa_driver --drv_p/n--> | ----------> pa_stage x4 --out1..4--> pa_combiner --> rf_out (50 ohm)
                      ^             pa_bias --vbn/vbp-->    ^                              --> rf_gnd
                     vbd <------------'             en1..en4
```

The cells are hand-written SPICE in `cells/`, one block a file:
`pa_driver` (pseudo-differential class-AB common-source pair with its 100 ohm
termination), `pa_stage` (complementary push-pull pair with its input switches,
gate clamps, dummy load and neutralisation), `pa_bias` (CTAT plus PTAT
reference and replica loops for the stage gates and the driver),
`pa_bypass` (4 pF de-Q'd bypass, five of them for 20 pF) and `pa_combiner`
(lumped transformers, k = 0.75, Q = 12, m = 0.28). `cells/aegen_pa.spice` wires
them into the 20-pin top level. The benches are plain ngspice decks in
`bench/`, all placed in the same package (`bench/package.spice`: 1 nH and
0.5 ohm on every pad, 100 ohm differential source, 50 ohm load, enables through
1 kohm with 100 ps edges). The measurements that turn their waveforms into
figures are in `measure/`, with tests in `tests/`.

## Results

Schematic figures (no layout yet) from `signoff run signoff/aegen.toml`, run
on this machine on 2026-12-22 before the last commit of that day. Rows marked
open stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt, back-off step error (dB) | at most 1 | 0.81 | | | | | met |
| function (dB) | at most 1 | 0.81 | 0.06 | 0.71 | 0.88 | 1.43 | open |
| p1db (dBm) | at least 14 | 10.5 | 4.4 | 11.8 | 3.7 | 7.0 | open |
| de_p1db (%) | at least 25 | 26.2 | 14.8 | 34.3 | 11.3 | 12.5 | open |
| de_backoff (%) | at least 18 | 16.0 | 8.1 | 22.9 | 6.6 | 6.8 | open |
| gain, S21 at 2.4 GHz (dB) | at least 12 | 13.7 | 18.5 | 10.8 | 17.7 | 12.4 | open |
| stability_k | at least 1 | 4.66 | -2.05 | 0.21 | 7.33 | 13.5 | open |
| stability_delta | at most 1 | 0.88 | 0.84 | 0.83 | 0.91 | 0.91 | met |
| settle_enable (ns) | at most 10 | 1.5 | 1.5 | 1.6 | 3.9 | 1.3 | met |
| settle_rf_off (ns) | at most 10 | 3.5 | 1.2 | 1.5 | 2.6 | 2.5 | met |
| iq_low and iq_high (%) | within 15 | 0.0 | 17.8 | -15.4 | 11.1 | 14.1 | open |
| iq mismatch, 20 seeds at tt (%) | within 15 | -8.2 to 10.4 | | | | | met |
| iq_total (mA) | at most 40 | 37.0 | | | | | met |
| startup (us) | at most 20 | 10.1 | no value | no value | 10.3 | 10.3 | open |
| bias_loop (deg) | at least 45 | 94 | 83 | no value | 93 | 93 | open |

The typical stage current in the iq rows is the tt result of the bias bench,
3.345 mA a stage, set in `bench/bias.py`. The iq and start-up figures are from
a second run made after that value was set. The datasheet's extra figures at tt, from the
compression bench of the same run: drain efficiency with the driver included
is printed as `de_driver_p1db_pct`, and the driver draws several tens of mA at
P1dB, which the specification's drain efficiency leaves out.

Our own rows, in `signoff/aegen.toml`: `settle_rails` (stage rails and drains'
common mode within 1 mV after any step, 25 ns or more at every corner, open),
`iq_backoff` (stages left on keep their current with others off, within 0.4%,
met), `startup_enables_low` (4.0 us at tt, open with startup), `off_stage_rail` (a disabled
stage's rail at full drive, under 0.04 mA, met) and `combiner_loss` (1.21 dB at
four on, at most 1.3, met).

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

`.ci/run` on a clean clone took 172 s on 8 cores. The whole
`signoff run signoff/aegen.toml` took 2 min 56 s of wall time and
21.8 core-minutes on 8 cores (the run above). Per corner, single-threaded
ngspice: compression about 85 s, ringdown about 45 s, function about 26 s,
startup about 15 s, bias about 5 s, sparam, bias_loop and combiner about 2 s
each; the 20 mismatch samples of the bias bench add about 2 core-minutes.

## Documents

`doc/design_review.rst` holds the review table with the run that covers each
case, and `doc/failures.rst` the design failures met so far with their causes
and fixes.
