# 2 MHz reference, large divide ratio: a 0.1 % band is a quarter of the step
set fref 2e6
set N 250
set N_min 200
set N_max 300
set Kvco 100e6
set Ip 20e-6
set fn 60e3
set zeta 0.8
set c_over_c1 12

set gain_low 0.85
set gain_high 1.2

set c_cm 2e-12
set c_sense 0.2e-12

set r2_segments 8
set c1_units 4
