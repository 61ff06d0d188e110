* supply: vdd current of chargepump with the pump idle, and the steered pump current
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 {1.8*st_up}
vdn dn 0 {1.8*st_dn}

* floating source, i(vd) is the current into outp from the block
vd outp outn 0

* common-mode hold, open (1e15 ohm) while the CMFB sets the outputs and closed (1e-3 ohm) to hold
* them at 0.9 V. Once closed, i(vhold) is the current into both outputs from the block.
rhold outn hold {st_hold}
vhold hold 0 0.9
.param st_hold=1e15

.include benches/nodesets.sp
.nodeset v(outp)=0.9 v(outn)=0.9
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
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn rp rn rpg rng d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* code 7, the outputs set by the CMFB
reset
echo newton reset
alter vtrim0 dc = 1.8
alter vtrim1 dc = 1.8
alter vtrim2 dc = 1.8
op
echo newton op 1
rusage totiter
wrdata supply_cmfb.txt i(vdd) v(outp) v(outn)

* outputs held at 0.9 V
alterparam st_hold = 1e-3
foreach state idle up dn
  strcmp up_cmp $state up
  strcmp dn_cmp $state dn
  let up_on = ($up_cmp = 0)
  let dn_on = ($dn_cmp = 0)
  alterparam st_up = $&up_on
  alterparam st_dn = $&dn_on
  reset
  echo newton reset
  alter vtrim0 dc = 1.8
  alter vtrim1 dc = 1.8
  alter vtrim2 dc = 1.8
  op
  echo newton op 1
  rusage totiter
  wrdata supply_{$state}.txt i(vd) i(vhold)
end
.endc
.end
