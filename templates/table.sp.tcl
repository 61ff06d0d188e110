* piloop tables: $cell, process $process, $temp C, $vdd V, one finger of W = $width um at each L
.lib "$library" $process
.temp $temp

$sources

$devices

.control
set wr_singlescale
set wr_vecnames
dc vd 0 $drain_stop $drain_step vg 0 $gate_stop $gate_step
wrdata $output $currents
.endc
.end
