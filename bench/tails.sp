* Aegen loop tails: drain-source voltage beyond saturation of the stage's
* common-mode loop tail and the vbn loop amplifier's tail, at the operating
* point with all four stages on. Device names are the schematic's, so run it
* with --schematic.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 0

.control
set num_threads=1
op
let stage_vds = @m.xdut.xstage1.xtail.msky130_fd_pr__nfet_01v8[vds]
let stage_vdsat = @m.xdut.xstage1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let bias_vds = @m.xdut.xbias.xta_n.msky130_fd_pr__nfet_01v8[vds]
let bias_vdsat = @m.xdut.xbias.xta_n.msky130_fd_pr__nfet_01v8[vdsat]
let stage_margin = 1e3 * (stage_vds - stage_vdsat)
let bias_margin = 1e3 * (bias_vds - bias_vdsat)
let stage_vds_mv = 1e3 * stage_vds
let bias_vds_mv = 1e3 * bias_vds
echo "stage_tail_vds_mv = $&stage_vds_mv"
echo "stage_tail_margin_mv = $&stage_margin"
echo "bias_tail_vds_mv = $&bias_vds_mv"
echo "bias_tail_margin_mv = $&bias_margin"
.endc
.end
