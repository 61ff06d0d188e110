* supply: vdd current of chargepump with the pump idle, and the steered pump current
xdut vdd vss up dn trim0 trim1 trim2 ibias outp outn chargepump
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 10u
vtrim0 trim0 0 1.8
vtrim1 trim1 0 1.8
vtrim2 trim2 0 1.8
vup up 0 0
vdn dn 0 0

* floating source, i(vd) is the current into outp from the block
vd outp outn 0

* common-mode hold, open (1e15 ohm) while the CMFB sets the outputs and closed (1e-3 ohm) to hold
* them at 0.9 V. Once closed, i(vhold) is the current into both outputs from the block.
rhold outn hold 1e15
vhold hold 0 0.9

.option klu

.control
set wr_singlescale
set wr_vecnames
op
wrdata supply_cmfb.txt i(vdd) v(outp) v(outn)

* outputs held at 0.9 V
alter rhold = 1e-3
op
wrdata supply_idle.txt i(vd) i(vhold)
alter vup dc = 1.8
op
wrdata supply_up.txt i(vd) i(vhold)
alter vup dc = 0
alter vdn dc = 1.8
op
wrdata supply_dn.txt i(vd) i(vhold)
.endc
.end
