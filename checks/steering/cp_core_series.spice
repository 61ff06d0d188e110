* cp_core_series: always-on pump sources, each branch a series switch followed by a cascode with a static gate

.subckt cp_core_series vdd vss up dn outp outn vbp vcp vcpoff vbn vcn vcnoff
* vcpoff and vcnoff are unused, they keep the port list of cp_core

* up: output steering (up_out) rises early and falls late, dump steering (up_dump) the reverse
xup_inv1n up_b up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xup_inv1p up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xup_inv2n up_d up_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4
xup_inv2p up_d up_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=8
xup_nor1 up_out_b up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xup_nor2 up_out_b up_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xup_nor3 up_out_b up up_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xup_nor4 up_nor up_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xup_outn up_out up_out_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4
xup_outp up_out up_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8
xup_nand1 up_dump up up_nand vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xup_nand2 up_nand up_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xup_nand3 up_dump up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
xup_nand4 up_dump up_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
xup_dumpn up_dump_b up_dump vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4
xup_dumpp up_dump_b up_dump vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8

* dn: the same
xdn_inv1n dn_b dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xdn_inv1p dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xdn_inv2n dn_d dn_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4
xdn_inv2p dn_d dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=8
xdn_nor1 dn_out_b dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xdn_nor2 dn_out_b dn_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xdn_nor3 dn_out_b dn dn_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xdn_nor4 dn_nor dn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
xdn_outn dn_out dn_out_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4
xdn_outp dn_out dn_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8
xdn_nand1 dn_dump dn dn_nand vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xdn_nand2 dn_nand dn_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4
xdn_nand3 dn_dump dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
xdn_nand4 dn_dump dn_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
xdn_dumpn dn_dump_b dn_dump vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4
xdn_dumpp dn_dump_b dn_dump vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8

* sources, the same as in cp_core
xsrc_p_up s_p_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=40
xsrc_n_up s_n_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=40
xsrc_p_dn s_p_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=20
xsrc_n_dn s_n_dn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=20

* series switches, sized to drop about 35 mV at code 7, ss and 125 C
xsw_p_up_out mid_p_up_out up_out_b s_p_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2
xsw_p_up_dump mid_p_up_dump up_dump_b s_p_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2
xsw_n_up_out mid_n_up_out dn_out_b s_n_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2
xsw_n_up_dump mid_n_up_dump dn_dump_b s_n_up vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2
xsw_p_dn_out mid_p_dn_out dn_out s_p_dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xsw_p_dn_dump mid_p_dn_dump dn_dump s_p_dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xsw_n_dn_out mid_n_dn_out up_out s_n_dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xsw_n_dn_dump mid_n_dn_dump up_dump s_n_dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15

* cascodes with static gates
xcas_p_up_out outp vcp mid_p_up_out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10
xcas_p_up_dump dump vcp mid_p_up_dump vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10
xcas_n_up_out outn vcp mid_n_up_out vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10
xcas_n_up_dump dump vcp mid_n_up_dump vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=10
xcas_p_dn_out outp vcn mid_p_dn_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 m=10
xcas_p_dn_dump dump vcn mid_p_dn_dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 m=10
xcas_n_dn_out outn vcn mid_n_dn_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 m=10
xcas_n_dn_dump dump vcn mid_n_dn_dump vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 m=10

* dump clamp
xclamp_p dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2
xclamp_n dump dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
