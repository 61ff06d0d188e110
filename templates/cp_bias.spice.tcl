[header]
* cp_bias: ibias mirror, binary trim legs and the pump and cascode bias voltages

.subckt cp_bias vdd vss ibias trim0 trim1 trim2 vbp vcp vcpoff vbn vcn vcnoff

* ibias diode and trim legs of 2.5 uA units into the pump bias diode
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 [size xibias]
xleg_base leg_base ibias vss vss sky130_fd_pr__nfet_01v8 [size xleg_base]
xsw_base vbp vdd leg_base vss sky130_fd_pr__nfet_01v8 [size xsw_base]
xleg_trim0 leg_trim0 ibias vss vss sky130_fd_pr__nfet_01v8 [size xleg_trim0]
xsw_trim0 vbp trim0 leg_trim0 vss sky130_fd_pr__nfet_01v8 [size xsw_trim0]
xleg_trim1 leg_trim1 ibias vss vss sky130_fd_pr__nfet_01v8 [size xleg_trim1]
xsw_trim1 vbp trim1 leg_trim1 vss sky130_fd_pr__nfet_01v8 [size xsw_trim1]
xleg_trim2 leg_trim2 ibias vss vss sky130_fd_pr__nfet_01v8 [size xleg_trim2]
xsw_trim2 vbp trim2 leg_trim2 vss sky130_fd_pr__nfet_01v8 [size xsw_trim2]

* pump bias diode, cascoded like the up sources at 2/5 of one source
xpump_p pump_p vbp vdd vdd sky130_fd_pr__pfet_01v8 [size xpump_p]
xpump_p_cas vbp vcp pump_p vdd sky130_fd_pr__pfet_01v8 [size xpump_p_cas]

* mirror leg into the nmos pump bias diode
xmirror_p mirror_p vbp vdd vdd sky130_fd_pr__pfet_01v8 [size xmirror_p]
xmirror_p_cas vbn vcp mirror_p vdd sky130_fd_pr__pfet_01v8 [size xmirror_p_cas]
xpump_n_cas vbn vcn pump_n vss sky130_fd_pr__nfet_01v8 [size xpump_n_cas]
xpump_n pump_n vbn vss vss sky130_fd_pr__nfet_01v8 [size xpump_n]

* 10 uA pmos bias for the cascode bias branches
xbias_n bias_p ibias vss vss sky130_fd_pr__nfet_01v8 [size xbias_n]
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 [size xbias_p]

* pmos cascode bias, a triode device under a cascode replica, and the off level 0.6 V above it
xvcp_tri vcp_tri vcp vdd vdd sky130_fd_pr__pfet_01v8 [size xvcp_tri]
xvcp_rep vcp vcp vcp_tri vdd sky130_fd_pr__pfet_01v8 [size xvcp_rep]
xvcp_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8 [size xvcp_sink]
xvcpoff_src vcpoff bias_p vdd vdd sky130_fd_pr__pfet_01v8 [size xvcpoff_src]
xvcpoff_shift vcpoff vcpoff vcp vss sky130_fd_pr__nfet_01v8 [size xvcpoff_shift]

* nmos cascode bias the same way, and its off level 0.6 V below it
xvcn_src vcn bias_p vdd vdd sky130_fd_pr__pfet_01v8 [size xvcn_src]
xvcn_tri vcn_tri vcn vss vss sky130_fd_pr__nfet_01v8 [size xvcn_tri]
xvcn_rep vcn vcn vcn_tri vss sky130_fd_pr__nfet_01v8 [size xvcn_rep]
xvcnoff_shift vcn vcn vcnoff vss sky130_fd_pr__nfet_01v8 [size xvcnoff_shift]
xvcnoff_sink vcnoff ibias vss vss sky130_fd_pr__nfet_01v8 [size xvcnoff_sink]
.ends
