# one operating point: no range, default c_cm, c_sense and gains
set fref 16e6
set N 32 ;# 512 MHz
set Kvco 250e6
set Ip 40e-6
set fn 450e3
set zeta 0.6
set c_over_c1 15
set r2_segments 2
set c1_units 8
