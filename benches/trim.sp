* trim: pump current at every code, outputs at 0.9 V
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

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let bit0 = 1.8 * ($code - 2 * floor($code / 2))
  let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = 1.8 * floor($code / 4)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vup dc = 0
  alter vdn dc = 0
  op
  wrdata trim_idle_{$code}.txt i(vp) i(vn)
  alter vup dc = 1.8
  op
  wrdata trim_up_{$code}.txt i(vp) i(vn)
  alter vup dc = 0
  alter vdn dc = 1.8
  op
  wrdata trim_dn_{$code}.txt i(vp) i(vn)
end
.endc
.end
