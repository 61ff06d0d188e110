* mismatch: up/down current mismatch, pulse gain and dump voltage of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* up pulses of 0.25, 0.35, 0.95, 1.05, 2.95 and 3.05 ns between their half-swing points, 20 ns apart
vup up 0 dc 0 pwl(0 0
+ 2n 0 2.05n 1.8 2.25n 1.8 2.3n 0
+ 22n 0 22.05n 1.8 22.35n 1.8 22.4n 0
+ 42n 0 42.05n 1.8 42.95n 1.8 43n 0
+ 62n 0 62.05n 1.8 63.05n 1.8 63.1n 0
+ 82n 0 82.05n 1.8 84.95n 1.8 85n 0
+ 102n 0 102.05n 1.8 105.05n 1.8 105.1n 0)
vdn dn 0 dc 0

* outp forced to v and outn to vdd - v; both sense currents flow out of the pump
vp outp 0 0.9
eoutn outn_force 0 vdd outp 1
vn outn outn_force 0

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
      tran 10p 124n
      wrdata mismatch_pulse_{$code}_{$out}.txt v(up) i(vp) i(vn)
    end
  end
end
.endc
.end
