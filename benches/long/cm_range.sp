* cm_range, long form: output common-mode error of chargepump with a common-mode load on both outputs
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 0
vdn dn 0 0
vd outp outn 0
.nodeset v(outp)=0.9 v(outn)=0.9

* the load, positive into each output
iload_p 0 outp 0
iload_n 0 outn 0

.include benches/nodesets.sp
.option klu

.control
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
foreach node vb fa_m fa_tail s2_m s2_tail pb gp gn d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* drawn from and pushed into both outputs, idle pump at code 7
reset
echo newton reset
alter vtrim0 dc = 1.8
alter vtrim1 dc = 1.8
alter vtrim2 dc = 1.8
echo "load v(outp) v(outn)" > cm_range.txt
foreach load -5e-6 -2.5e-6 -1e-6 0 1e-6 2.5e-6 5e-6
  alter iload_p dc = $load
  alter iload_n dc = $load
  op
  echo newton op 1
  rusage totiter
  let point_outp = v(outp)
  let point_outn = v(outn)
  echo "$load $&point_outp $&point_outn" >> cm_range.txt
end
.endc
.end
