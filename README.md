# Aegen

Aegen is a 2.4 GHz linear power-amplifier driver IP for a SKY130 Bluetooth Low
Energy and IEEE 802.15.4 transceiver. Four class-AB push-pull stages drive the
primaries of four transformers whose secondaries are in series, so their
voltages add at the 50 ohm output. Back-off is done by switching whole stages
off. At full drive, where the stages left on keep their full swing, the
output power goes as the square of the number of stages on (2.5, 6 and 12 dB
steps). Below compression the steps are smaller: each stage on is then a
transconductor into its primary, whose load rises as stages go off. Only a
last line of SIGNOFF PASS from `signoff run` is a sign-off; the rows marked
open below stand in `signoff/pending`.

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

Figures from `signoff run signoff/aegen.toml` at commit 45af9ba on
2026-12-23 (`build/signoff/aegen/spec/values.csv` of that run), with the
drawn stage and bias generator extracted (Magic, capacitance only, fingers
merged by `layout/merge.py`) and the driver, bypass and combiner on their
schematics. signoff's own table labels every row "on the schematic",
because those three blocks are not drawn. The mismatch rows are the bias
bench with 20 fixed seeds at tt, shown as their range. The sequencer's rows
run at no analog corner and stand in the tt column. The CI run of commit
1094cda on 2026-12-24, whose circuits are those of 45af9ba and whose benches
differ only in where the bond-wire model is written, gave the same figure in
every row; the datasheet's table and the reference gains below are from its
build folder.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | at most 1 | 0.99 |  |  |  |  | met |
| function (dB) | at most 1 | 0.99 | 0.906 | 1.22 | 0.919 | 1.35 | open |
| p1db (dBm) | at least 14 | 17.16 | 16.34 | 15.83 | 16.85 | 16.65 | met |
| de_p1db (%) | at least 25 | 46.38 | 46.05 | 43.02 | 39.61 | 39.49 | met |
| de_backoff (%) | at least 18 | 33.95 | 35 | 31.33 | 25.69 | 25.28 | met |
| gain (dB) | at least 12 | 12.68 | 12.77 | 10.48 | 16.46 | 13.14 | open |
| stability_k | at least 1 | 16.14 | 9.56 | 11.51 | 18.52 | 24.15 | met |
| stability_delta | at most 1 | 0.932 | 0.935 | 0.931 | 0.933 | 0.928 | met |
| settle_enable (ns) | at most 10 | 6.48 | 8.95 | 9.05 | 5.28 | 7.35 | met |
| settle_rf_off (ns) | at most 10 | 20.26 | 13.82 | 11.93 | 17.54 | 7.11 | open |
| iq_low (%) | within 15 | 0.0554 | -8.19 | -9.39 | 11.65 | 13.07 | met |
| iq_high (%) | within 15 | 0.0554 | -8.19 | -9.39 | 11.65 | 13.07 | met |
| iq_low_mismatch (%) | within 15 | -9.37 to 6.36 |  |  |  |  | met |
| iq_high_mismatch (%) | within 15 | -7.08 to 8.32 |  |  |  |  | met |
| iq_total (mA) | at most 40 | 34.91 |  |  |  |  | met |
| startup (us) | at most 20 | 8.29 | 10.14 | 8.97 | 7.8 | 10.01 | met |
| bias_loop (deg) | at least 45 | 63.28 | 62.03 | 58.9 | 66.81 | 68.35 | met |
| model_p1db (dB) | at most 1 | 0.171 | 0.244 | 0.278 | 7.5 | 4.19 | open |
| im3_backoff (dBc) | at most -30 | -16.29 | -15.44 | -16.52 | -31.39 | -29.38 | stretch |
| ctrl_bench | at most 0 | 0.00 |  |  |  |  | met |
| ctrl_reset | at most 0 | 0.00 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | 0.614 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | 0.152 |  |  |  |  | met |
| flow_violations | at most 0 | 0.00 |  |  |  |  | met |
| settle_rails (ns) | at most 10 | 24.9 | 25 | 25 | 24.9 | 25 | open |
| iq_backoff (%) | within 15 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| startup_enables_low (us) | at most 20 | 0.0193 | 0.0558 | 0.0073 | 0.031 | 0.0381 | met |
| off_stage_rail (mA) | at most 0.1 | 0.000362 | -0.00223 | -0.000253 | 0.0017 | 0.0771 | met |
| combiner_loss (dB) | at most 1.3 | 1.2 |  |  |  |  | met |
| enable_recovery (ns) | at most 40 | 47.79 | 47.79 | 47.79 | 22.74 | 47.78 | open |
| rail_peak (ohm) | at most 35 | 22.77 | 20.88 | 25.97 | 17.63 | 23.32 | met |
| rail_peak_drv (ohm) | at most 35 | 10.21 | 10.8 | 10.79 | 9.04 | 9.42 | met |
| bypass_peak_drv (ohm) | at most 35 | 29.21 | 26.87 | 26.97 | 33.18 | 32.77 | met |

The `function` rows are taken at the stated full drive, +8 dBm at every
corner, from the package's floating 100 ohm source (no ground at its
centre), each pattern read after 60 ns once its output has stopped moving.

P1dB is read on a staircase of 17 ns steps, 1 dB apart near compression,
with the crossing interpolated, as the output where the gain first falls
1 dB under a reference gain. The reference is the gain of the staircase's
first step, -20 dBm available, read over its last 8 cycles, which end 17 ns
after the run starts from rest, while the drive chain's bias is still
settling. That step's gain (`gain_ref_db` of the compression bench) sits
under the small-signal gain S21 (`s21_db` of the sparam bench, the gain
row): by 0.03 dB at tt, 0.09 at ss_cold, 0.05 at ss_hot, 0.11 at ff_cold
and 0.03 at ff_hot in the CI run of 1094cda. So P1dB and DE at P1dB are read
deeper into compression than the 1 dB point against S21, and DE at P1dB
reads higher than it would against S21.

The `settle_rf_off` figures are for RF at +3.9 dBm available (1.4 V of EMF
amplitude, about the P1dB drive) removed 15 ns after it starts, with a
100 ps edge, in each pattern of stages on (`bench/ringdown.sp`). The row is
open at every corner, ff_hot included, where 7.11 ns is for that drive
alone: with the stated full drive (+8 dBm available) removed, the output
stays over 1 mV for longer than 10 ns at every corner. That case was run in
a review of these documents, outside the project's benches; no bench of the
project runs it yet, so no figure of it is given here.

The gain row is met at four of the five corners above, but it also fails at
1.62 V and 85 C, with typical devices and with fast devices (res and cap
low), neither of them a sign-off corner. The fast one is in the crossings
record (`crossing_gain`); the typical one was found in the same review, and
no bench of the project runs it yet (`signoff/pending`, `gain`).

The typical stage current in the iq rows is the tt result of the bias bench
with the extracted core, 4.94 mA a stage, set in `bench/bias.py`.

## Blocks

The cells are hand-written SPICE in `cells/`, one block a file:
`pa_driver` (complementary class-AB common-source pair, NMOS and PMOS
AC-coupled from the pins, with a 400 ohm termination leg a side, a 300 ohm
load and a common-mode loop that holds its drains near mid-rail), `pa_stage`
(complementary push-pull pair with its input switches, a common-mode loop
that holds its drains at mid-rail through its PMOS gates, a primary short
for the off state, a dummy load and neutralisation), `pa_bias` (CTAT plus
PTAT reference, a replica loop for the stage NMOS gates with its replica's
drain at mid-rail, and a diode for the driver's NMOS gates), `pa_bypass` (the 20 pF of de-Q'd
bypass, 14 pF on the driver's rail and 1.5 pF on each stage rail; the
bypass bench puts it alone on its bond wires) and `pa_combiner` (lumped
transformers, k = 0.75, Q = 12, m = 0.38, with the primary's MIM tuned
against the extracted stage's drain capacitance).
`cells/aegen_pa.spice` wires them into the 20-pin top level. The benches are plain ngspice decks in
`bench/`, all placed in the same package (`bench/package.spice`: 1 nH and
0.5 ohm on every pad, a floating 100 ohm differential source, 50 ohm load, enables through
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
stage gained its common-mode loop and lost its self-bias network, and the
bias generator lost its `vbp` loop; both were redrawn in the stage loop
round. The gain round after it measured where the extraction's 3.7 dB of
gain at ss_hot goes and which levers pay (`doc/design.rst`, gain book;
`doc/failures.rst`, gain round). The crossings of process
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

`.ci/run` on a clean clone of commit fe879f0, with an empty HOME, took
1,282 s (140 core-minutes of user time) on 8 cores on 2026-12-24, with
nothing else running on the machine but file reads. It ended in SIGNOFF OPEN for
`signoff/aegen.toml`, with every failure on the pending list, and SIGNOFF
PASS for `signoff/core.toml`. The longest benches are the compression bench (four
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
