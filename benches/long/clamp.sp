* clamp, long form: dump voltage of chargepump with the sinks strong or weak against the sources
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 0
vdn dn 0 0
vp outp 0 0.9
vn outn 0 0.9

* a share of Ip drawn from each sink's drain makes the sinks strong (positive) or weak (negative)
ioffset_p xdut.xcore.s_p_dn 0 0
ioffset_n xdut.xcore.s_n_dn 0 0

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
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn rp rn rpg rng d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
end
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* idle pump at the ends of the code range
reset
echo newton reset
foreach code 0 7
  let bit0 = 1.8 * ($code - 2 * floor($code / 2))
  let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = 1.8 * floor($code / 4)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  echo "share dump" > clamp_{$code}.txt
  foreach share -0.06 -0.03 0 0.03 0.06
    let offset = $share * (6 + $code) * 6.25e-6
    alter ioffset_p dc = $&offset
    alter ioffset_n dc = $&offset
    op
    echo newton op 1
    rusage totiter
    let point_dump = v(xdut.xcore.dump)
    echo "$share $&point_dump" >> clamp_{$code}.txt
  end
end
.endc
.end
