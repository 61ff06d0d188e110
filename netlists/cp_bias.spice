* cp_bias: ibias mirror, binary trim legs and the pump and cascode bias voltages

.subckt cp_bias vdd vss ibias trim0 trim1 trim2 vbp vcp vcpoff vbn vcn vcnoff

* ibias diode and trim legs of 2.5 uA units into the pump bias diode
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
xleg_base leg_base ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=6
xsw_base vbp vdd leg_base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6
xleg_trim0 leg_trim0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xsw_trim0 vbp trim0 leg_trim0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xleg_trim1 leg_trim1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2
xsw_trim1 vbp trim1 leg_trim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xleg_trim2 leg_trim2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
xsw_trim2 vbp trim2 leg_trim2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4

* pump bias diode, cascoded like the up sources at 2/5 of one source
xpump_p pump_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=16
xpump_p_cas vbp vcp pump_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4

* mirror leg into the nmos pump bias diode
xmirror_p mirror_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=16
xmirror_p_cas vbn vcp mirror_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4
xpump_n_cas vbn vcn pump_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 m=4
xpump_n pump_n vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8

* 10 uA pmos bias for the cascode bias branches
xbias_n bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2

* pmos cascode bias, a triode device under a cascode replica, and the off level 0.6 V above it
xvcp_tri vcp_tri vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=2
xvcp_rep vcp vcp vcp_tri vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.5
xvcp_sink vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=11
xvcpoff_src vcpoff bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8
xvcpoff_shift vcpoff vcpoff vcp vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=32

* nmos cascode bias the same way, and its off level 0.6 V below it
xvcn_src vcn bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=11
xvcn_tri vcn_tri vcn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1
xvcn_rep vcn vcn vcn_tri vss sky130_fd_pr__nfet_01v8 w=1.875 l=0.2
xvcnoff_shift vcn vcn vcnoff vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=32
xvcnoff_sink vcnoff ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8
.ends
