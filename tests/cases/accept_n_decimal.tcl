# whole divide ratio written with a decimal point
set fref 10e6
set N 50.0
set N_min 40
set N_max 60
set Kvco 100e6
set Ip 50e-6
set fn 400e3
set zeta 1.0
set c_over_c1 10
set gain_low 0.9
set gain_high 1.1
