# 400 to 600 MHz FSK transmitter, 10 MHz reference
set fref 10e6
set N 50
set N_min 40
set N_max 60
set Kvco 100e6
set Ip 50e-6
set fn 400e3
set zeta 1.0
set c_over_c1 10

# Ip*Kvco after calibration
set gain_low 0.9
set gain_high 1.1

# capacitance across the outputs besides C1
set c_cm 2e-12
set c_sense 0.2e-12

# device mapping
set r2_segments 4
set c1_units 4
