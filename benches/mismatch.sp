* mismatch: up/down current mismatch and dump voltage of chargepump at the codes and outputs that bound it
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 {1.8*st_up}
vdn dn 0 {1.8*st_dn}

* outp forced to v and outn to vdd - v; both sense currents flow out of the pump
vp outp 0 0.9
eoutn outn_force 0 vdd outp 1
vn outn outn_force 0

.include benches/nodesets.sp
.option klu

.control
set wr_singlescale
set wr_vecnames
echo short > mismatch_mode.txt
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
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn rp rn rpg rng d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* ends and middle of the control range at the codes of least and greatest Ip
foreach state idle up dn
  strcmp up_cmp $state up
  strcmp dn_cmp $state dn
  let up_on = ($up_cmp = 0)
  let dn_on = ($dn_cmp = 0)
  alterparam st_up = $&up_on
  alterparam st_dn = $&dn_on
  reset
  echo newton reset
  foreach code 0 7
    let bit0 = 1.8 * ($code - 2 * floor($code / 2))
    let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = 1.8 * floor($code / 4)
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    dc vp 0.4 1.4 0.5
    echo newton dc 3
    rusage totiter
    wrdata mismatch_{$state}_{$code}.txt i(vp) i(vn) v(xdut.xcore.dump)
  end
end
.endc
.end
