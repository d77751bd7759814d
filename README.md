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
schematic, from the CI run of commit 4c2685c on 2026-12-23
(`build/signoff/aegen/spec/values.csv` of that run). The mismatch rows are the
bias bench with 20 fixed seeds at tt, shown as their range in the tt column.
signoff's own table labels these rows "on the schematic", because the
driver, bypass and combiner are not drawn. Rows marked open stand in
`signoff/pending` with their reasons, and `doc/design.rst` gives the drive
chain's budget and gain book.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | state |
|---|---|---|---|---|---|---|---|
| function_tt (dB) | at most 1 | 1.25 |  |  |  |  | open |
| function (dB) | at most 1 | 1.25 | 1.12 | 1.45 | 1.12 | 1.47 | open |
| p1db (dBm) | at least 14 | 16.7 | 14.8 | 15.4 | 7.81 | 14.5 | open |
| de_p1db (%) | at least 25 | 40.9 | 36.5 | 37.9 | 9.37 | 27.1 | open |
| de_backoff (%) | at least 18 | 29.3 | 25.5 | 26.4 | 5.13 | 17.4 | open |
| gain (dB) | at least 12 | 12.9 | 13.2 | 10.6 | 16.9 | 13.4 | open |
| stability_k | at least 1 | 16.8 | 9.84 | 12.2 | 18.7 | 25.2 | met |
| stability_delta | at most 1 | 0.93 | 0.93 | 0.93 | 0.93 | 0.93 | met |
| settle_enable (ns) | at most 10 | 7.85 | 11.1 | 10.7 | 5.73 | 6.34 | open |
| settle_rf_off (ns) | at most 10 | 11.6 | 1.33 | 14.2 | 10.3 | 8.53 | open |
| iq_low (%) | within 15 | 0.03 | -5.07 | -8.54 | 10.0 | 6.64 | met |
| iq_high (%) | within 15 | 0.03 | -5.07 | -8.54 | 10.0 | 6.64 | met |
| iq_low_mismatch (%) | within 15 | -8.92 to 12.7 |  |  |  |  | met |
| iq_high_mismatch (%) | within 15 | -7.83 to 14.0 |  |  |  |  | met |
| iq_total (mA) | at most 40 | 36.1 |  |  |  |  | met |
| startup (us) | at most 20 | 8.77 | 10.6 | 9.49 | 8.24 | 7.28 | met |
| bias_loop (deg) | at least 45 | 56.2 | 65.8 | 54.2 | 56.3 | 49.0 | met |
| model_p1db (dB) | at most 1 | 0.95 | 1.40 | 0.78 | 1.14 | 4.97 | open |
| im3_backoff (dBc) | at most -30 | -21.6 | -24.4 | -20.3 | -32.2 | -30.1 | stretch |
| ctrl_bench | at most 0 | 0.00 |  |  |  |  | met |
| ctrl_reset | at most 0 | 0.00 |  |  |  |  | met |
| flow_slack_slow (ns) | at least 0 | 0.61 |  |  |  |  | met |
| flow_slack_fast (ns) | at least 0 | 0.15 |  |  |  |  | met |
| flow_violations | at most 0 | 0.00 |  |  |  |  | met |
| settle_rails (ns) | at most 10 | 25.0 | 25.0 | 25.0 | 25.0 | 25.0 | open |
| iq_backoff (%) | within 15 | 0.00 | -0.00 | -0.00 | -0.00 | 0.00 | met |
| startup_enables_low (us) | at most 20 | 0.03 | 0.02 | 0.02 | 0.04 | 0.04 | met |
| off_stage_rail (mA) | at most 0.1 | -0.02 | -0.02 | -0.02 | -0.04 | 0.05 | met |
| combiner_loss (dB) | at most 1.3 | 1.20 |  |  |  |  | met |
| enable_recovery (ns) | at most 40 | 47.8 | 47.8 | 47.8 | 47.8 | 47.8 | open |
| rail_peak (ohm) | at most 35 | 22.9 | 20.7 | 26.3 | 17.5 | 23.8 | met |
| rail_peak_drv (ohm) | at most 35 | 10.1 | 10.6 | 10.7 | 8.93 | 9.40 | met |

The `function` rows are taken at the stated full drive, +8 dBm at every
corner. P1dB is read on a staircase of 10 ns steps; doubling the steps moves
it by 0.06 dB at tt and by -0.57 dB at ss_cold (`doc/design.rst`). The
sequencer's rows (`ctrl_bench`, `ctrl_reset`, `flow_slack_slow`,
`flow_slack_fast`, `flow_violations`) run at no analog corner and are shown
in the tt column.

The typical stage current in the iq rows is the tt result of the bias bench
with the extracted core, 5.03 mA a stage, set in `bench/bias.py`.

The drawn core has its own configuration, `signoff/core.toml`: DRC (KLayout
and Magic) and LVS of both cells, and the core bench, in which stage 1 runs
with the bias generator, both extracted, and the other three stages off. Its
run in the same CI gave SIGNOFF PASS: zero DRC errors, both cells matched in
LVS, and the planted layout fault caught by LVS. The stage and bias cells did not change
in this round.

The crossings of process against passives are recorded in
`doc/crossings.rst` (schematic, before the drive chain was replaced), and the
drive-chain budget, the drawn core and the model in `doc/design.rst`.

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

`.ci/run` on a clean clone of commit 4c2685c, with an empty HOME, took
3,116 s on 8 cores on 2026-12-23, with no other simulation running, and
ended in SIGNOFF OPEN for `signoff/aegen.toml`, with every failure on the
pending list, and SIGNOFF PASS for `signoff/core.toml`. The specification
rows took 2,985 s of it. The longest benches are the compression bench,
whose staircase with four and then two stages on takes 25 to 30 minutes a
corner when all cores are busy, and the model bench, which adds the same
four-on staircase to its four 150 ns ramps. That is over the 30 minutes that
CI aims at. signoff's default limit of 30 minutes a run is raised for those
two benches in `signoff/aegen.toml`.

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design.rst` is the design note for
the drive chain, the drawn core, the real-number model and the sequencer, `doc/crossings.rst`
the crossings record, `doc/design_review.rst` the review tables with the run
that covers each case, and `doc/failures.rst` the design failures met so far
with their causes and fixes or the attempts made. `design/aegen.toml` holds
the design benches (`stage`, `load`) and the crossing corners, outside CI.
