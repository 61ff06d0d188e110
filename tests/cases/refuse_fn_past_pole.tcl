# natural frequency just past discrete-time stability, no range
set fref 10e6
set N 50
set Kvco 100e6
set Ip 50e-6
set fn 1.542e6
set zeta 1.0
set c_over_c1 10
set c_cm 0.1e-12
set c_sense 0.01e-12
