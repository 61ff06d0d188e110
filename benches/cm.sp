* cm: output common mode, idle leak and common-mode ringing of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vup up 0 0
vdn dn 0 0

* floating source, i(vd) is positive from outp through vd to outn
vd outp outn 0

* 20 fC into each output at 500 ns
ikick_p 0 outp dc 0 pulse(0 20u 500n 10p 10p 990p 100u)
ikick_n 0 outn dc 0 pulse(0 20u 500n 10p 10p 990p 100u)

* in a few Monte Carlo samples the inner nodes of the sense resistor chains run away in the
* dc sweeps and void the run; 1e15 Ohm from every node to ground (under 2 fA per node)
* holds them
.option klu rshunt=1e15

.control
set wr_singlescale
set wr_vecnames
foreach code 2 7
  let bit0 = 1.8 * ($code - 2 * floor($code / 2))
  let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = 1.8 * floor($code / 4)
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  foreach state idle up dn both
    strcmp up_cmp $state up
    strcmp dn_cmp $state dn
    strcmp both_cmp $state both
    let up_level = 1.8 * (($up_cmp = 0) + ($both_cmp = 0))
    let dn_level = 1.8 * (($dn_cmp = 0) + ($both_cmp = 0))
    alter vup dc = $&up_level
    alter vdn dc = $&dn_level
    dc vd -1 1 1
    wrdata cm_{$state}_{$code}.txt v(outp) v(outn) i(vd)
  end
end

* ringing at code 7, pump idle, from the operating point
alter vtrim0 dc = 1.8
alter vtrim1 dc = 1.8
alter vtrim2 dc = 1.8
alter vup dc = 0
alter vdn dc = 0
alter vd dc = 0
tran 10n 20.5u 0 10n
let cm = (v(outp) + v(outn)) / 2
wrdata cm_ringing.txt cm
.endc
.end
