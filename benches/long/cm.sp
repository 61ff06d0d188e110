* cm, long form: output common mode over the control range, idle leak and common-mode ringing of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 {1.8*st_up}
vdn dn 0 {1.8*st_dn}

* floating source, i(vd) is positive from outp through vd to outn
vd outp outn 0
.nodeset v(outp)=0.9 v(outn)=0.9

* 20 fC into each output at 500 ns
ikick_p 0 outp dc 0 pulse(0 20u 500n 10p 10p 990p 100u)
ikick_n 0 outn dc 0 pulse(0 20u 500n 10p 10p 990p 100u)

.include benches/nodesets.sp
.option klu

.control
set wr_singlescale
set wr_vecnames
op
echo newton op 1
rusage totiter
echo long > cm_mode.txt

* guesses from the first operating point
foreach node vbp vcp vcpoff vbn vcn vcnoff
  let guess = v(xdut.$node)
  alterparam ns_$node = $&guess
end
foreach node bias_p leg_base mirror_p pump_n pump_p vcn_tri vcp_tri
  let guess = v(xdut.xbias.$node)
  alterparam nsb_$node = $&guess
end
foreach node vb fa_m fa_tail s2_m s2_tail pb gp gn d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* the control range in quarters in every pump state, at codes 2 and 7
foreach state idle up dn both
  strcmp up_cmp $state up
  strcmp dn_cmp $state dn
  strcmp both_cmp $state both
  let up_on = ($up_cmp = 0) + ($both_cmp = 0)
  let dn_on = ($dn_cmp = 0) + ($both_cmp = 0)
  alterparam st_up = $&up_on
  alterparam st_dn = $&dn_on
  reset
  echo newton reset
  foreach code 2 7
    let bit0 = 1.8 * ($code - 2 * floor($code / 2))
    let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = 1.8 * floor($code / 4)
    alter vtrim0 dc = $&bit0
    alter vtrim1 dc = $&bit1
    alter vtrim2 dc = $&bit2
    echo "v-sweep v(outp) v(outn) i(vd)" > cm_{$state}_{$code}.txt
    foreach vd -1 -0.5 0 0.5 1
      alter vd dc = $vd
      op
      echo newton op 1
      rusage totiter
      let point_outp = v(outp)
      let point_outn = v(outn)
      let point_vd = i(vd)
      echo "$vd $&point_outp $&point_outn $&point_vd" >> cm_{$state}_{$code}.txt
    end
  end
end

* ringing at code 7, pump idle, from the operating point at Vd = 0
alterparam st_up = 0
alterparam st_dn = 0
reset
alter vtrim0 dc = 1.8
alter vtrim1 dc = 1.8
alter vtrim2 dc = 1.8
tran 10n 20.5u 0 10n
let cm = (v(outp) + v(outn)) / 2
wrdata cm_ringing.txt cm
.endc
.end
