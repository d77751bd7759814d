# Aegen

Aegen is a 2.4 GHz linear power-amplifier driver IP for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. Four class-AB push-pull stages drive the
primaries of four transformers whose secondaries are in series, so their
voltages add at the 50 ohm output. Back-off is done by switching whole stages
off: an off stage shorts its primary with a 160 um NMOS across it, while its
output NMOS stay biased at `vbn` and its PMOS gates are pulled to the rail, so
the chain stays closed, and the output power goes as the square of the number of stages on
(2.5, 6 and 12 dB steps).

```
                vdd_drv/vss_drv       vdd/vss          vdd_pa1..4, vss_pa1..4 (pa_bypass on all five rails)
                      |                  |                       |
rf_inp/rf_inn --> pa_driver --drv_p/n--> | ----------> pa_stage x4 --out1..4--> pa_combiner --> rf_out (50 ohm)
                      ^             pa_bias ----vbn---->    ^                              --> rf_gnd
                     vbd <------------'             en1..en4
                                                            |
                        clk, rst_n, pa_en, backoff[1:0] --> aegen_ctrl (sequencer, 32 MHz)
```

The cells are hand-written SPICE in `cells/`, one block a file:
`pa_driver` (complementary class-AB common-source pair, NMOS and PMOS
AC-coupled from the pins, with a 400 ohm termination leg a side, a 300 ohm
load and a common-mode loop that holds its drains near mid-rail), `pa_stage`
(complementary push-pull pair with its input switches, a PMOS self-biased
from its drain, a primary short for the off state, a dummy load and
neutralisation), `pa_bias` (CTAT plus PTAT reference and replica loops for
the stage NMOS gates and the driver), `pa_bypass` (the 20 pF of de-Q'd
bypass, 14 pF on the driver's rail and 1.5 pF on each stage rail) and
`pa_combiner` (lumped transformers, k = 0.75, Q = 12, m = 0.38).
`cells/aegen_pa.spice` wires them into the 20-pin top level. The benches are plain ngspice decks in
`bench/`, all placed in the same package (`bench/package.spice`: 1 nH and
0.5 ohm on every pad, 100 ohm differential source, 50 ohm load, enables through
1 kohm with 100 ps edges). The measurements that turn their waveforms into
figures are in `measure/`, with tests in `tests/`.

The enable sequencer `rtl/aegen_ctrl.sv` turns a PA enable and a 2-bit
back-off code (0, 2.5, 6 and 12 dB) into `en1` to `en4`, one stage at a time
with 125 ns between steps. Its self-checking testbench and reset test run in
Icarus (`bench/ctrl.sh`), and `flow/run.sh` takes it through the kit's
OpenROAD flow on sky130hd and times it at the slow and fast corners.

`pa_stage` and `pa_bias` are also drawn, by the klayout.db scripts in
`layout/`, and simulated from their extraction in every bench.
`doc/pa_stage.png` and `doc/pa_bias.png` show them, drawn from the GDS by
`layout/plot.py` (`make plots`).

## Results

Figures with the drawn stage and bias generator extracted (Magic, capacitance
only, fingers merged by `layout/merge.py`) and every other block on its
schematic, from the CI run of commit a104b8b on 2026-12-23
(`build/signoff/aegen/spec/values.csv` of that run; the CI runs of 43c2190
and d8cb418 gave the same analog figures within 0.01 dB). The mismatch row is the
bias bench with 20 fixed seeds at tt. signoff's own table labels these rows
"on the schematic", because the driver, bypass and combiner are not drawn. Rows marked open stand in `signoff/pending` with their
reasons. `doc/design.rst` lists the rows that moved against the schematic.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt, back-off step error (dB) | at most 1 | 1.59 | | | | | open (extracted only) |
| function (dB) | at most 1 | 1.59 | 1.88 | 2.13 | 1.39 | 2.53 | open |
| p1db (dBm) | at least 14 | 8.8 | 1.7 | 0.1 | 1.6 | 6.5 | open |
| de_p1db (%) | at least 25 | 14.4 | 4.8 | 3.4 | 5.2 | 8.0 | open |
| de_backoff (%) | at least 18 | 7.7 | 3.9 | 2.9 | 3.0 | 5.2 | open |
| gain, S21 at 2.4 GHz (dB) | at least 12 | 10.03 | 9.74 | 7.88 | 14.46 | 11.07 | open (extracted only) |
| stability_k | at least 1 | 63.7 | 38.2 | 43.6 | 61.9 | 85.7 | met |
| stability_delta | at most 1 | 0.864 | 0.873 | 0.868 | 0.857 | 0.853 | met |
| settle_enable (ns) | at most 10 | 7.84 | 10.93 | 10.70 | 5.68 | 5.82 | open (extracted only) |
| settle_rf_off (ns) | at most 10 | 1.11 | 1.66 | 1.10 | 5.54 | 3.32 | met |
| iq_low and iq_high (%) | within 15 | 0.0 | -5.1 | -8.5 | 10.0 | 6.6 | met |
| iq mismatch, 20 seeds at tt (%) | within 15 | -4.7 to 11.8 | | | | | met |
| iq_total (mA), judged at tt | at most 40 | 37.0 | 30.4 | 33.4 | 42.3 | 48.2 | met |
| startup (us) | at most 20 | 8.8 | 10.6 | 9.5 | 8.2 | 7.3 | met |
| bias_loop (deg) | at least 45 | 56.2 | 65.8 | 54.2 | 56.3 | 48.9 | met |
| model_p1db, model against transistors (dB) | at most 1 | 0.09 | 0.54 | 0.07 | 0.26 | 0.01 | met |
| im3_backoff, on the model (dBc) | at most -30 | -33.2 | -34.1 | -35.1 | -31.3 | -30.9 | met (stretch) |

The sequencer's rows, at no analog corner: `ctrl_bench` 0 failures,
`ctrl_reset` 0 unknown outputs, `flow_slack_slow` 0.614 ns and
`flow_slack_fast` 0.152 ns (both hold, with a 5% derate), `flow_violations`
0, all met. The model's P1dB is compared with a 150 ns drive ramp, which
compresses about 4 dB earlier than the compression bench's staircase at tt
(`doc/design.rst`). Two-tone IM3 on transistors at tt (`make two_tone`, at
the compression bench's 6 dB back-off drive) is -24.4 dBc.

The typical stage current in the iq rows is the tt result of the bias bench
with the extracted core, 5.03 mA a stage (5.39 mA on the schematic), set in
`bench/bias.py`. Drain efficiency with the driver included is printed by the
compression bench as `de_driver_p1db_pct` (7.3% at tt).

Our own rows, in `signoff/aegen.toml`:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| settle_rails (ns) | at most 10 | 25 | 25 | 25 | 25 | 25 | open (25 ns is the record) |
| enable_recovery (ns) | at most 40 | 47.8 | 47.8 | 47.8 | 47.8 | 47.8 | open |
| rail_peak (ohm) | at most 35 | 21.3 | 18.9 | 23.4 | 16.9 | 22.8 | met |
| iq_backoff (%) | within 15 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | met |
| startup_enables_low (us) | at most 20 | 0.031 | 0.019 | 0.016 | 0.042 | 0.041 | met |
| off_stage_rail (mA) | at most 0.1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.058 | met |
| combiner_loss (dB) | at most 1.3 | 1.21 | | | | | met |

The drawn core has its own configuration, `signoff/core.toml`: DRC (KLayout
and Magic) and LVS of both cells, and the core bench, in which stage 1 runs
with the bias generator, both extracted, and the other three stages off. Its
last run gave SIGNOFF PASS: zero DRC errors, both cells matched (73 devices
and 5 ports for `pa_bias`, 107 devices and 8 ports for `pa_stage` before
the merge), the stage current within 0.0, -5.1 and +6.6% of typical at tt,
ss_cold and ff_hot, start-up in 8.8, 10.6 and 7.3 us, and the planted layout
fault caught by LVS.

The crossings of process against passives are recorded in
`doc/crossings.rst` (schematic), and the drive-chain budget and the drawn
core in `doc/design.rst`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Magic, netgen, KLayout and the sky130A PDK under
`$PDK_ROOT`, plus Python 3 with numpy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off;
SIGNOFF OPEN means every failure is on the pending list.

```
make          # whole amplifier at typical: function, compression, sparam, bias
make test     # measurement tests, then signoff run on every configuration in signoff/
```

Both draw the core first: `make layout` runs the klayout.db scripts in
`layout/` into `build/gds`, and `make extract` has `signoff extract` write
Magic's netlists and merges their fingers into `build/merged`. The scripts
need a Python with the klayout module (`$PYTHON_EXE`, or set
`KLAYOUT_PYTHON`). `make plots` redraws the layout pictures in `doc/` from
the GDS.

Three targets run outside CI: `make curves` redraws the datasheet's curves
from `signoff sim` runs at tt (it needs matplotlib), `make two_tone` runs the
two-tone IM3 on transistors at 6 dB back-off, and `make datasheet
COMMIT=...` writes the datasheet's table of rows from the `build/` folder
of a `make test` run of that commit.

`.ci/run` installs what is missing and calls `make test`.

## Run time

`.ci/run` on a clean clone of commit a104b8b, with an empty HOME, took 636 s
on 8 cores on 2026-12-23 (72 core-minutes of user time, from `time`), with
nothing else running, and ended in SIGNOFF OPEN for `signoff/aegen.toml`,
with every failure on the pending list, and SIGNOFF PASS for
`signoff/core.toml`. Most of it is the compression bench (4 min 42 s at tt
with the extracted core) and the model bench (about 3 CPU-minutes a corner);
the sequencer's flow takes about 70 s.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design.rst` is the design note for
the drive chain, the drawn core, the real-number model and the sequencer, `doc/crossings.rst`
the crossings record, `doc/design_review.rst` the review tables with the run
that covers each case, and `doc/failures.rst` the design failures met so far
with their causes and fixes or the attempts made. `design/aegen.toml` holds
the design benches (`stage`, `load`) and the crossing corners, outside CI.
