* mismatch: up/down current mismatch, pulse gain and dump voltage of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* up pulses 100 ns apart as in lock: one of 0.3 ns to settle the rails, then 0.25, 0.35, 0.95,
* 1.05, 2.95 and 3.05 ns between their half-swing points
vup up 0 dc 0 pwl(0 0
+ 2n 0 2.05n 1.8 2.3n 1.8 2.35n 0
+ 102n 0 102.05n 1.8 102.25n 1.8 102.3n 0
+ 202n 0 202.05n 1.8 202.35n 1.8 202.4n 0
+ 302n 0 302.05n 1.8 302.95n 1.8 303n 0
+ 402n 0 402.05n 1.8 403.05n 1.8 403.1n 0
+ 502n 0 502.05n 1.8 504.95n 1.8 505n 0
+ 602n 0 602.05n 1.8 605.05n 1.8 605.1n 0)
vdn dn 0 dc 0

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

.option klu

* 1 in Monte Carlo samples, which judge worst_pct only
vsample sample 0 {MC_MM_SWITCH}

.control
set wr_singlescale
set wr_vecnames
op
let sample = v(sample)
if sample < 0.5
  echo corner > mismatch_mode.txt
else
  echo sample > mismatch_mode.txt
end

foreach code 0 2 7
  let bit0 = 1.8 * ($code - 2 * floor($code / 2))
  let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = 1.8 * floor($code / 4)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2

  alter vup dc = 0
  alter vdn dc = 0
  dc vp 0.4 1.4 0.1
  wrdata mismatch_idle_{$code}.txt i(vp) i(vn) v(xdut.xcore.dump)
  alter vup dc = 1.8
  dc vp 0.4 1.4 0.1
  wrdata mismatch_up_{$code}.txt i(vp) i(vn) v(xdut.xcore.dump)
  alter vup dc = 0
  alter vdn dc = 1.8
  dc vp 0.4 1.4 0.1
  wrdata mismatch_dn_{$code}.txt i(vp) i(vn) v(xdut.xcore.dump)
  alter vdn dc = 0
end

if sample < 0.5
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
