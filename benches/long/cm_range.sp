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
foreach node pb pa_a pa_b pa_tail fa_m vb fa_tail d_tail da na db gp gn d_p_1 d_n_1 cm_sp_1 cm_sn_1 cs_p cs_n cm_np_1 cm_nn_1 cn_p cn_n
  let guess = v(xdut.xcmfb.$node)
  alterparam nsc_$node = $&guess
  set rest_{$node} = $&guess
end
let guess = v(ibias)
set rest_ibias = $&guess
foreach node dump s_p_up s_n_up s_p_dn s_n_dn
  let guess = v(xdut.xcore.$node)
  alterparam nsk_$node = $&guess
end

* drawn from and pushed into both outputs at the ends and the middle of the control range,
* idle pump at code 7; loads of 1 and 2.5 uA still need gmin stepping from these guesses, and
* since the res_high_po loads they land on the solution that the 0 and 5 uA points bracket
* (doc/ci.rst, section Short and long forms)
echo "load v-sweep v(outp) v(outn)" > cm_range.txt
foreach load -5e-6 -2.5e-6 -1e-6 0 1e-6 2.5e-6 5e-6
  * the amplifier outputs and the range lines move far from rest under a load, so their
  * guesses move with it, in proportion to the load and from the first operating point
  let load_now = $load
  let vpb = $rest_pb
  let vibias = $rest_ibias
  let drawn = -load_now / 5e-6 * (load_now lt 0)
  let pushed = load_now / 5e-6 * (load_now gt 0)

  * below 5 uA a range line may be on or off, so the guesses stay at rest and the range
  * lines are guessed between on and off, as in the pump states of the cm bench
  let partial = abs(load_now) lt 4.9e-6
  let drawn = drawn * (1 - partial)
  let pushed = pushed * (1 - partial)
  let move_pa_a = $rest_pa_a + 0.02 * drawn - 0.02 * pushed
  let move_pa_b = $rest_pa_b - 0.02 * drawn + 0.02 * pushed
  let move_vb = $rest_vb + 0.17 * drawn - 0.12 * pushed
  let move_gp = $rest_gp - 0.03 * drawn + 0.03 * pushed
  let move_gn = $rest_gn - 0.03 * drawn + 0.02 * pushed
  let move_da = $rest_da - 0.03 * drawn + 0.03 * pushed
  let move_na = $rest_na + 0.02 * drawn - 0.02 * pushed
  let move_db = $rest_db + 0.04 * drawn - 0.02 * pushed
  let move_cs = $rest_cs_p + 0.1 * drawn - 0.02 * pushed
  let move_cn = $rest_cn_p + 0.01 * drawn - 0.08 * pushed
  let move_rp = 1.72 + (vpb - 1.54) * drawn
  let move_rn = 0.06 + (vibias - 0.12) * pushed
  let move_rp = move_rp * (1 - partial) + ($rest_pb + 0.6) * partial
  let move_rn = move_rn * (1 - partial) + 0.15 * partial
  alterparam nsc_pa_a = $&move_pa_a
  alterparam nsc_pa_b = $&move_pa_b
  alterparam nsc_vb = $&move_vb
  alterparam nsc_gp = $&move_gp
  alterparam nsc_gn = $&move_gn
  alterparam nsc_da = $&move_da
  alterparam nsc_na = $&move_na
  alterparam nsc_db = $&move_db
  alterparam nsc_cs_p = $&move_cs
  alterparam nsc_cs_n = $&move_cs
  alterparam nsc_cn_p = $&move_cn
  alterparam nsc_cn_n = $&move_cn
  alterparam nsc_rp = $&move_rp
  alterparam nsc_rpg = $&move_rp
  alterparam nsc_rn = $&move_rn
  alterparam nsc_rng = $&move_rn
  reset
  echo newton reset
  alter vtrim0 dc = 1.8
  alter vtrim1 dc = 1.8
  alter vtrim2 dc = 1.8
  alter iload_p dc = $load
  alter iload_n dc = $load
  foreach vd -1 0 1
    alter vd dc = $vd
    op
    echo newton op 1
    rusage totiter
    let point_outp = v(outp)
    let point_outn = v(outn)
    echo "$load $vd $&point_outp $&point_outn" >> cm_range.txt
  end
end
.endc
.end
