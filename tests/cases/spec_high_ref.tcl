# 25 MHz reference, small divide ratio, overdamped, high Ip
set fref 25e6
set N 20
set N_min 16
set N_max 24
set Kvco 200e6
set Ip 100e-6
set fn 900e3
set zeta 1.3
set c_over_c1 8

set gain_low 0.8
set gain_high 1.15

set c_cm 1.5e-12
set c_sense 0.3e-12

set r2_segments 3
set c1_units 2
