* cm: output common mode, idle leak and common-mode ringing of chargepump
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

* common-mode load, positive into each output
iload_p 0 outp dc 0
iload_n 0 outn dc 0

* 1 in Monte Carlo samples, which judge the error, the leak and the ringing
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
  echo corner > cm_mode.txt
else
  echo sample > cm_mode.txt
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

* the ends and the middle of the control range in every pump state at code 7, which bounds the
* common-mode error at every corner and within 0.8 mV in every sample (doc/ci.rst, section Short
* and long forms); the long form adds code 2. reset sets the trim sources back to code 0, so
* code 7 is applied after it
foreach state idle up dn both
  strcmp up_cmp $state up
  strcmp dn_cmp $state dn
  strcmp both_cmp $state both
  strcmp idle_cmp $state idle
  let up_on = ($up_cmp = 0) + ($both_cmp = 0)
  let dn_on = ($dn_cmp = 0) + ($both_cmp = 0)
  alterparam st_up = $&up_on
  alterparam st_dn = $&dn_on

  * the range source line is guessed between on and off from the pmos bias: nearest off at
  * idle, nearer on with one source steered and nearest on with both. reset reloads the
  * guesses but costs about 2 s on the extracted block, so it runs once a state.
  let guess = $rest_pb + 0.6 - 0.15 * (($up_cmp = 0) + ($dn_cmp = 0)) - 0.3 * ($both_cmp = 0)
  alterparam nsc_rp = $&guess
  alterparam nsc_rpg = $&guess
  reset
  echo newton reset
  alter vtrim0 dc = 1.8
  alter vtrim1 dc = 1.8
  alter vtrim2 dc = 1.8
  echo "v-sweep v(outp) v(outn) i(vd)" > cm_{$state}_7.txt
  foreach vd -1 0 1
    alter vd dc = $vd
    op
    echo newton op 1
    rusage totiter
    let point_outp = v(outp)
    let point_outn = v(outn)
    let point_vd = i(vd)
    echo "$vd $&point_outp $&point_outn $&point_vd" >> cm_{$state}_7.txt
  end

  * ringing with the pump idle, from the operating point at Vd = 0 and the guesses of this
  * state, so it needs no reset of its own; the undershoot comes about 60 ns after the kick, so
  * steps of 10 ns, and the loop has settled 5 us after it (doc/ci.rst). The next state's reset
  * starts the iteration count again.
  if $idle_cmp = 0
    alter vd dc = 0
    tran 10n 5.5u 0 10n
    let cm = (v(outp) + v(outn)) / 2
    wrdata cm_ringing.txt cm
  end
end

* 5 uA drawn from and pushed into both outputs, pump idle at code 7, corners only
if sample < 0.5
  alterparam st_up = 0
  alterparam st_dn = 0
  echo "load v-sweep v(outp) v(outn)" > cm_range.txt
  foreach load -5e-6 5e-6
    * the amplifier outputs and the range lines move far from rest under a load, so their
    * guesses move with it, in proportion to the load and from the first operating point
    let load_now = $load
    let vpb = $rest_pb
    let vibias = $rest_ibias
    let drawn = -load_now / 5e-6 * (load_now lt 0)
    let pushed = load_now / 5e-6 * (load_now gt 0)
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
end

.endc
.end
