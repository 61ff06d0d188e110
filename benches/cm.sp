* cm: output common mode, idle leak and common-mode ringing of chargepump
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 {bit0}
vtrim1 trim1 0 {bit1}
vtrim2 trim2 0 {bit2}
vup up 0 {up_level}
vdn dn 0 {dn_level}

* floating source, i(vd) is positive from outp through vd to outn
vd outp outn 0

* 20 fC into each output at 500 ns
ikick_p 0 outp dc 0 pulse(0 20u 500n 10p 10p 990p 100u)
ikick_n 0 outn dc 0 pulse(0 20u 500n 10p 10p 990p 100u)

* trim code and pump state, set by alterparam in the control block
.param bit0=0 bit1=0 bit2=0 up_level=0 dn_level=0

* every analysis starts from a fresh operating point (reset after alterparam). In the CI run of
* 98c47cb, with rshunt = 1e15 Ohm and each analysis started from the last solution of another
* state, the solver found false solutions with about 1 mA through vd in 12 of 30 Monte Carlo
* samples (in sample 13 in the run's first analysis too): the bodies of the kit's res_xhigh_po
* segments lose resistance with the voltage across them and go negative near 1 kV. Which of the
* two set it off was not separated; without rshunt and with fresh operating points none appeared
* in the 35 runs of the CI run of d9875c9. cm.py refuses such a point. Signoff keeps a run's
* mismatch across alterparam and reset.
* noopiter goes to gmin stepping at once, which every operating point of this bench needs anyway:
* the direct Newton iterations first tried drove a segment past 1e150 V in samples 2, 17 and 29,
* and ngspice's "out of range" message voids a run
.option klu noopiter

.control
set wr_singlescale
set wr_vecnames
foreach code 2 7
  let bit0 = 1.8 * ($code - 2 * floor($code / 2))
  let bit1 = 1.8 * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = 1.8 * floor($code / 4)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  foreach state idle up dn both
    strcmp up_cmp $state up
    strcmp dn_cmp $state dn
    strcmp both_cmp $state both
    let up_level = 1.8 * (($up_cmp = 0) + ($both_cmp = 0))
    let dn_level = 1.8 * (($dn_cmp = 0) + ($both_cmp = 0))
    alterparam up_level = $&up_level
    alterparam dn_level = $&dn_level
    reset
    dc vd -1 1 1
    wrdata cm_{$state}_{$code}.txt v(outp) v(outn) i(vd)
  end
end

* ringing at code 7, pump idle, from the operating point at Vd = 0
alterparam bit0 = 1.8
alterparam bit1 = 1.8
alterparam bit2 = 1.8
alterparam up_level = 0
alterparam dn_level = 0
reset
tran 10n 20.5u 0 10n
let cm = (v(outp) + v(outn)) / 2
wrdata cm_ringing.txt cm
.endc
.end
