# underdamped loop with a large C1, range only above N, gain only upward
set fref 12e6
set N 42
set N_min 42
set N_max 50
set Kvco 80e6
set Ip 60e-6
set fn 250e3
set zeta 0.7
set c_over_c1 6
set gain_low 1
set gain_high 1.25
set r2_segments 5
set c1_units 10
