# natural frequency 0.5 % inside the 35 degree bound at N = 40 and Ip*Kvco x 1.1
set fref 10e6
set N 50
set N_min 40
set N_max 60
set Kvco 100e6
set Ip 50e-6
set fn 876e3
set zeta 1.0
set c_over_c1 10
set gain_low 0.9
set gain_high 1.1
set c_cm 0.2e-12
set c_sense 0.02e-12
