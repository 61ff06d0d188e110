* cm_startup, long form: common mode of chargepump through power-up and while up is held under a common-mode load
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump

* supply, bias and trim code, steady at ramp = 0 and ramped from 0 over 2 us at ramp = 1; the
* trim pins follow the supply as they would from a register on vdd
.param ramp=0 high=0 load=0 held=0
vdd vdd 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 2u {vdd})
vss vss 0 0
ibias 0 ibias dc {10u*(1-ramp)} pwl(0 {10u*(1-ramp)} 2u 10u)
vtrim0 trim0 0 dc {1.8*high*(1-ramp)} pwl(0 {1.8*high*(1-ramp)} 2u {1.8*high})
vtrim1 trim1 0 dc {1.8*high*(1-ramp)} pwl(0 {1.8*high*(1-ramp)} 2u {1.8*high})
vtrim2 trim2 0 dc {1.8*high*(1-ramp)} pwl(0 {1.8*high*(1-ramp)} 2u {1.8*high})

* up held alone from 1 us to 4 us at held = 1
vup up 0 dc 0 pulse(0 {1.8*held} 1u 100p 100p 3u 100u)
vdn dn 0 0

* floating source, Vd = 0
vd outp outn 0
.nodeset v(outp)=0.9 v(outn)=0.9

* common-mode load drawn from both outputs
iload_p outp 0 {load}
iload_n outn 0 {load}

.include benches/nodesets.sp
.option klu

.control
set wr_singlescale
set wr_vecnames
op
echo newton op 1
rusage totiter

* guesses from the first operating point
foreach node vbp vcp vcpoff vbn vcn vcnoff
  let guess = v(xdut.$node)
  alterparam ns_$node = $&guess
end
foreach node bias_p leg_base mirror_p pump_n pump_p vcn_tri vcp_tri
  let guess = v(xdut.xbias.$node)
  alterparam nsb_$node = $&guess
end
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* slewing at code 7 with 3 % of Ip (2.4375 uA) drawn from each output; the load is in the
* operating point that starts the transient, so up is the only step the run sees
alterparam high = 1
alterparam load = 2.4375u
alterparam held = 1
* the load turns the range sources on, so their line and the cascode sources are guessed on
let guess = v(xdut.xcmfb.pb) + 0.18
alterparam nsc_rp = $&guess
alterparam nsc_rpg = $&guess
let guess = v(xdut.xcmfb.cs_p) + 0.05
alterparam nsc_cs_p = $&guess
alterparam nsc_cs_n = $&guess
reset
echo newton reset
op
echo newton op 1
rusage totiter
tran 10n 19u 0 10n
let cm = (v(outp) + v(outn)) / 2
wrdata cm_slew.txt cm

* start-up at code 7, pump idle, without the load
alterparam load = 0
alterparam held = 0
alterparam ramp = 1
reset
echo newton reset
op
echo newton op 1
rusage totiter
tran 10n 30u 0 10n
let cm = (v(outp) + v(outn)) / 2
wrdata cm_startup.txt cm
.endc
.end
