# Aegen

Aegen is a 2.4 GHz linear power-amplifier driver IP for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. Four class-AB push-pull stages drive the
primaries of four transformers whose secondaries are in series, so their
voltages add at the 50 ohm output. Back-off is done by switching whole stages
off, so the output power goes as the square of the number of stages on (2.5,
6 and 12 dB steps). Only a last line of SIGNOFF PASS from `signoff run` is a
sign-off; the rows marked open below stand in `signoff/pending`.

```
                vdd_drv/vss_drv       vdd/vss          vdd_pa1..4, vss_pa1..4 (pa_bypass on all five rails)
                      |                  |                       |
rf_inp/rf_inn --> pa_driver --drv_p/n--> | ----------> pa_stage x4 --out1..4--> pa_combiner --> rf_out (50 ohm)
                      ^             pa_bias ----vbn---->    ^                              --> rf_gnd
                     vbd <------------'             en1..en4
                                                            |
                        clk, rst_n, pa_en, backoff[1:0] --> aegen_ctrl (sequencer, 32 MHz)
```

## Results

Figures from `signoff run signoff/aegen.toml` at commit f1d0c24 on
2026-12-23 (`build/signoff/aegen/spec/values.csv` of that run), with the
drawn stage and bias generator extracted (Magic, capacitance only, fingers
merged by `layout/merge.py`) and the driver, bypass and combiner on their
schematics. signoff's own table labels every row "on the schematic",
because those three blocks are not drawn. The mismatch rows are the bias
bench with 20 fixed seeds at tt, shown as their range. The sequencer's rows
run at no analog corner and stand in the tt column.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | at most 1 | 1.24 |  |  |  |  | open |
| function (dB) | at most 1 | 1.24 | 1.38 | 1.48 | 1.11 | 1.43 | open |
| p1db (dBm) | at least 14 | 16.65 | 14.72 | 15.36 | 10.28 | 14.67 | open |
| de_p1db (%) | at least 25 | 40.9 | 36.09 | 37.86 | 14 | 27.69 | open |
| de_backoff (%) | at least 18 | 29.29 | 25.18 | 26.38 | 8.47 | 17.81 | open |
| gain (dB) | at least 12 | 12.95 | 13.22 | 10.6 | 16.93 | 13.41 | open |
| stability_k | at least 1 | 16.82 | 9.84 | 12.24 | 18.74 | 25.2 | met |
| stability_delta | at most 1 | 0.932 | 0.933 | 0.929 | 0.933 | 0.928 | met |
| settle_enable (ns) | at most 10 | 7.85 | 11.08 | 10.71 | 5.73 | 6.34 | open |
| settle_rf_off (ns) | at most 10 | 11.55 | 1.33 | 14.16 | 10.33 | 8.53 | open |
| iq_low (%) | within 15 | 0.0349 | -5.07 | -8.54 | 10 | 6.64 | met |
| iq_high (%) | within 15 | 0.0349 | -5.07 | -8.54 | 10 | 6.64 | met |
| iq_low_mismatch (%) | within 15 | -8.92 to 12.73 |  |  |  |  | met |
| iq_high_mismatch (%) | within 15 | -7.83 to 13.96 |  |  |  |  | met |
| iq_total (mA) | at most 40 | 36.13 |  |  |  |  | met |
| startup (us) | at most 20 | 8.77 | 10.6 | 9.49 | 8.24 | 7.28 | met |
| bias_loop (deg) | at least 45 | 56.2 | 65.84 | 54.22 | 56.32 | 48.96 | met |
| model_p1db (dB) | at most 1 | 0.932 | 1.33 | 0.764 | 3.61 | 5.1 | open |
| im3_backoff (dBc) | at most -30 | -21.55 | -24.42 | -20.33 | -32.16 | -30.13 | stretch |
| ctrl_bench | at most 0 | 0.00 |  |  |  |  | met |
| ctrl_reset | at most 0 | 0.00 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | 0.614 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | 0.152 |  |  |  |  | met |
| flow_violations | at most 0 | 0.00 |  |  |  |  | met |
| settle_rails (ns) | at most 10 | 25 | 25 | 25 | 25 | 25 | open |
| iq_backoff (%) | within 15 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| startup_enables_low (us) | at most 20 | 0.0314 | 0.0183 | 0.0155 | 0.0423 | 0.0411 | met |
| off_stage_rail (mA) | at most 0.1 | -0.0133 | -0.0111 | -0.0071 | -0.0217 | 0.0632 | met |
| combiner_loss (dB) | at most 1.3 | 1.2 |  |  |  |  | met |
| enable_recovery (ns) | at most 40 | 47.79 | 47.79 | 47.79 | 47.79 | 47.79 | open |
| rail_peak (ohm) | at most 35 | 22.85 | 20.73 | 26.31 | 17.52 | 23.78 | met |
| rail_peak_drv (ohm) | at most 35 | 10.13 | 10.57 | 10.73 | 8.93 | 9.4 | met |

The `function` rows are taken at the stated full drive, +8 dBm at every
corner, each pattern read after 60 ns once its output has stopped moving.
P1dB is read on a staircase of 17 ns steps, 1 dB apart near compression,
with the crossing interpolated. The typical stage current in the iq rows is
the tt result of the bias bench with the extracted core, 5.03 mA a stage,
set in `bench/bias.py`.

## Blocks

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

An off stage keeps its output NMOS biased at `vbn`, pulls its PMOS gates
to its rail, opens its input switches and shorts its primary with a separate
160 um NMOS, so the series chain stays closed and the stage draws under
0.1 mA at full drive (`off_stage_rail`). The specification's off stage turns
both output NMOS on instead; that form is not built yet and stands in
`signoff/pending` as `stage_off_form`.

`pa_stage` and `pa_bias` are also drawn, by the klayout.db scripts in
`layout/`, and simulated from their extraction in every bench.
`doc/pa_stage.png` and `doc/pa_bias.png` show them, drawn from the GDS by
`layout/plot.py` (`make plots`).

The drawn core has its own configuration, `signoff/core.toml`: DRC (KLayout
and Magic) and LVS of both cells, and the core bench, in which stage 1 runs
with the bias generator, both extracted, and the other three stages off. The
stage and bias cells did not change in this round. The crossings of process
against passives are in `doc/crossings.rst`, and the drive chain's budget,
its bias nodes' time constants, the drawn core and the model in
`doc/design.rst`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45, Magic, netgen, KLayout and the sky130A PDK under
`$PDK_ROOT`, plus Python 3 with numpy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off;
SIGNOFF OPEN means every failure is on the pending list.

```
make          # whole amplifier at typical: function, compression, sparam, bias
make test     # measurement tests, then signoff run on every configuration in signoff/
```

`make` runs all four benches at tt whatever rows they miss, then prints a
table of their rows that names each missed row and whether `signoff/pending`
holds it. It fails only when a bench cannot run or prints no figures.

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

`.ci/run` on a clean clone of commit c5dd064, with an empty HOME, took
1,022 s on 8 cores on 2026-12-23, while three compression runs of the dwell
test (at the lowest priority) and a `make` on another clone ran beside it.
It ended in SIGNOFF OPEN for `signoff/aegen.toml`, with every failure on the
pending list, and SIGNOFF PASS for `signoff/core.toml`. The sign-off run of
f1d0c24 took 16 min and 101 core-minutes, with five short design runs and
three low-priority compression runs beside it. The longest benches are the compression bench (four
on and two on, 7 to 10 minutes a corner alone) and the model bench, which
repeats the four-on staircase; both have raised limits in
`signoff/aegen.toml`, because signoff stops a bench after 30 minutes.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design.rst` is the design note for
the drive chain, the drawn core, the real-number model and the sequencer, `doc/crossings.rst`
the crossings record, `doc/design_review.rst` the review tables with the run
that covers each case, and `doc/failures.rst` the design failures met so far
with their causes and fixes or the attempts made. `design/aegen.toml` holds
the design benches (`stage`, `load`) and the crossing corners, outside CI.
