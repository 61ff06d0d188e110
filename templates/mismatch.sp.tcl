* current mismatch of device pairs for piloop tables --mismatch, seed $seed
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $models/continuous/parameters_fet_tt.spice
.include $models/continuous/parameters_res_nom.spice
.include $models/continuous/parameters_cap_nom.spice
.include $models/continuous/models_global.spice
.include $models/continuous/models_fet.spice
.include $models/continuous/models_bjt.spice
.include $models/continuous/models_diodes.spice
.include $models/continuous/models_resistors.spice
.include $models/continuous/models_capacitors.spice
.include $models/corners/tt.spice
.include $models/corners/tt/specialized_cells.spice
.include $models/rescap/res_typical__cap_typical.spice
.include $models/rescap/res_typical__cap_typical__lin.spice
.option seed=$seed
.temp 27

vdd vdd 0 $vdd
vdrain_n drain_n 0 $drain_n
vdrain_p drain_p 0 $drain_p

$instances

.control
set filetype=ascii
op
write $output
.endc
.end
