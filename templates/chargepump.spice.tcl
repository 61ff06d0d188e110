[header]
* chargepump: differential charge pump with trimmed current, its bias and common-mode feedback

.subckt chargepump vdd vss up dn trim0 trim1 trim2 ibias outp outn
xbias vdd vss ibias trim0 trim1 trim2 vbp vcp vcpoff vbn vcn vcnoff cp_bias
xcore vdd vss up dn outp outn vbp vcp vcpoff vbn vcn vcnoff cp_core
xcmfb vdd vss outp outn ibias vcp vcn cp_cmfb
.ends
