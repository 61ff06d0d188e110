* mismatch, long form: up/down mismatch over the control range, pulse gain and dump voltage of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* up pulses 100 ns apart as in lock: one of 0.3 ns to settle the rails, then 0.25, 0.35, 0.95,
* 1.05, 2.95 and 3.05 ns between their half-swing points
vup up 0 dc {1.8*st_up} pwl(0 0
+ 2n 0 2.05n 1.8 2.3n 1.8 2.35n 0
+ 102n 0 102.05n 1.8 102.25n 1.8 102.3n 0
+ 202n 0 202.05n 1.8 202.35n 1.8 202.4n 0
+ 302n 0 302.05n 1.8 302.95n 1.8 303n 0
+ 402n 0 402.05n 1.8 403.05n 1.8 403.1n 0
+ 502n 0 502.05n 1.8 504.95n 1.8 505n 0
+ 602n 0 602.05n 1.8 605.05n 1.8 605.1n 0)
vdn dn 0 {1.8*st_dn}

* outp forced to v and outn to vdd - v; both sense currents flow out of the pump
vp outp 0 0.9
eoutn outn_force 0 vdd outp 1
vn outn outn_force 0

* the charge out of the pump into each output, as the voltage on 1 pF
fcharge_p 0 charge_p vp 1
ccharge_p charge_p 0 1p
rcharge_p charge_p 0 1g
fcharge_n 0 charge_n vn 1
ccharge_n charge_n 0 1p
rcharge_n charge_n 0 1g

* 1 in Monte Carlo samples, which skip the pulses
vsample sample 0 {MC_MM_SWITCH}

.include benches/nodesets.sp
.option klu

.control
set wr_singlescale
set wr_vecnames
op
echo newton op 1
rusage totiter
let sample = v(sample)
if sample < 0.5
  echo long > mismatch_mode.txt
else
  echo long_sample > mismatch_mode.txt
end

* guesses from the first operating point
foreach node vbp vcp vcpoff vbn vcn vcnoff
  let guess = v(xdut.$node)
  alterparam ns_$node = $&guess
end
foreach node bias_p leg_base mirror_p pump_n pump_p vcn_tri vcp_tri
  let guess = v(xdut.xbias.$node)
  alterparam nsb_$node = $&guess
end
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn rp rn rpg rng d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

foreach state idle up dn
  strcmp up_cmp $state up
  strcmp dn_cmp $state dn
  let up_on = ($up_cmp = 0)
  let dn_on = ($dn_cmp = 0)
  alterparam st_up = $&up_on
  alterparam st_dn = $&dn_on
  reset
  echo newton reset
  foreach code 0 2 7
    let bit0 = 1.8 * ($code - 2 * floor($code / 2))
    let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = 1.8 * floor($code / 4)
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    dc vp 0.4 1.4 0.1
    echo newton dc 11
    rusage totiter
    wrdata mismatch_{$state}_{$code}.txt i(vp) i(vn) v(xdut.xcore.dump)
  end
end

* pulse gain at the ends of the code range and three outputs, from the idle pump
if sample < 0.5
  alterparam st_up = 0
  alterparam st_dn = 0
  reset
  foreach code 0 7
    let bit0 = 1.8 * ($code - 2 * floor($code / 2))
    let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = 1.8 * floor($code / 4)
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    foreach out 0.45 0.9 1.35
      alter vp dc = $out
      tran 1n 702n
      wrdata mismatch_pulse_{$code}_{$out}.txt v(up) v(charge_p) v(charge_n)
    end
  end
end
.endc
.end
