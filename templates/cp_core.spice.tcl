[header]
* cp_core: four always-on pump sources steered by their own cascodes

.subckt cp_core vdd vss up dn outp outn vbp vcp vcpoff vbn vcn vcnoff

* up: output steering (up_out) rises early and falls late, dump steering (up_dump) the reverse
xup_inv1n up_b up vss vss sky130_fd_pr__nfet_01v8 [size xup_inv1n]
xup_inv1p up_b up vdd vdd sky130_fd_pr__pfet_01v8 [size xup_inv1p]
xup_inv2n up_d up_b vss vss sky130_fd_pr__nfet_01v8 [size xup_inv2n]
xup_inv2p up_d up_b vdd vdd sky130_fd_pr__pfet_01v8 [size xup_inv2p]
xup_nor1 up_out_b up vss vss sky130_fd_pr__nfet_01v8 [size xup_nor1]
xup_nor2 up_out_b up_d vss vss sky130_fd_pr__nfet_01v8 [size xup_nor2]
xup_nor3 up_out_b up up_nor vdd sky130_fd_pr__pfet_01v8 [size xup_nor3]
xup_nor4 up_nor up_d vdd vdd sky130_fd_pr__pfet_01v8 [size xup_nor4]
xup_outn up_out up_out_b vss vss sky130_fd_pr__nfet_01v8 [size xup_outn]
xup_outp up_out up_out_b vdd vdd sky130_fd_pr__pfet_01v8 [size xup_outp]
xup_nand1 up_dump up up_nand vss sky130_fd_pr__nfet_01v8 [size xup_nand1]
xup_nand2 up_nand up_d vss vss sky130_fd_pr__nfet_01v8 [size xup_nand2]
xup_nand3 up_dump up vdd vdd sky130_fd_pr__pfet_01v8 [size xup_nand3]
xup_nand4 up_dump up_d vdd vdd sky130_fd_pr__pfet_01v8 [size xup_nand4]
xup_dumpn up_dump_b up_dump vss vss sky130_fd_pr__nfet_01v8 [size xup_dumpn]
xup_dumpp up_dump_b up_dump vdd vdd sky130_fd_pr__pfet_01v8 [size xup_dumpp]

* dn: the same
xdn_inv1n dn_b dn vss vss sky130_fd_pr__nfet_01v8 [size xdn_inv1n]
xdn_inv1p dn_b dn vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_inv1p]
xdn_inv2n dn_d dn_b vss vss sky130_fd_pr__nfet_01v8 [size xdn_inv2n]
xdn_inv2p dn_d dn_b vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_inv2p]
xdn_nor1 dn_out_b dn vss vss sky130_fd_pr__nfet_01v8 [size xdn_nor1]
xdn_nor2 dn_out_b dn_d vss vss sky130_fd_pr__nfet_01v8 [size xdn_nor2]
xdn_nor3 dn_out_b dn dn_nor vdd sky130_fd_pr__pfet_01v8 [size xdn_nor3]
xdn_nor4 dn_nor dn_d vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_nor4]
xdn_outn dn_out dn_out_b vss vss sky130_fd_pr__nfet_01v8 [size xdn_outn]
xdn_outp dn_out dn_out_b vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_outp]
xdn_nand1 dn_dump dn dn_nand vss sky130_fd_pr__nfet_01v8 [size xdn_nand1]
xdn_nand2 dn_nand dn_d vss vss sky130_fd_pr__nfet_01v8 [size xdn_nand2]
xdn_nand3 dn_dump dn vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_nand3]
xdn_nand4 dn_dump dn_d vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_nand4]
xdn_dumpn dn_dump_b dn_dump vss vss sky130_fd_pr__nfet_01v8 [size xdn_dumpn]
xdn_dumpp dn_dump_b dn_dump vdd vdd sky130_fd_pr__pfet_01v8 [size xdn_dumpp]

* sources: the outp half is steered by up (source) and dn (sink), the outn half the other way
xsrc_p_up s_p_up vbp vdd vdd sky130_fd_pr__pfet_01v8 [size xsrc_p_up]
xsrc_n_up s_n_up vbp vdd vdd sky130_fd_pr__pfet_01v8 [size xsrc_n_up]
xsrc_p_dn s_p_dn vbn vss vss sky130_fd_pr__nfet_01v8 [size xsrc_p_dn]
xsrc_n_dn s_n_dn vbn vss vss sky130_fd_pr__nfet_01v8 [size xsrc_n_dn]

* steering cascodes
xcas_p_up_out outp g_p_up_out s_p_up vdd sky130_fd_pr__pfet_01v8 [size xcas_p_up_out]
xcas_p_up_dump dump g_p_up_dump s_p_up vdd sky130_fd_pr__pfet_01v8 [size xcas_p_up_dump]
xcas_n_up_out outn g_n_up_out s_n_up vdd sky130_fd_pr__pfet_01v8 [size xcas_n_up_out]
xcas_n_up_dump dump g_n_up_dump s_n_up vdd sky130_fd_pr__pfet_01v8 [size xcas_n_up_dump]
xcas_p_dn_out outp g_p_dn_out s_p_dn vss sky130_fd_pr__nfet_01v8 [size xcas_p_dn_out]
xcas_p_dn_dump dump g_p_dn_dump s_p_dn vss sky130_fd_pr__nfet_01v8 [size xcas_p_dn_dump]
xcas_n_dn_out outn g_n_dn_out s_n_dn vss sky130_fd_pr__nfet_01v8 [size xcas_n_dn_out]
xcas_n_dn_dump dump g_n_dn_dump s_n_dn vss sky130_fd_pr__nfet_01v8 [size xcas_n_dn_dump]

* feedthrough dummies: half a cascode on each output, gate driven the opposite way
xft_p_up outp g_p_up_dump outp vdd sky130_fd_pr__pfet_01v8 [size xft_p_up]
xft_n_up outn g_n_up_dump outn vdd sky130_fd_pr__pfet_01v8 [size xft_n_up]
xft_p_dn outp g_p_dn_dump outp vss sky130_fd_pr__nfet_01v8 [size xft_p_dn]
xft_n_dn outn g_n_dn_dump outn vss sky130_fd_pr__nfet_01v8 [size xft_n_dn]

* pmos cascode drivers, vcp (on) and vcpoff (off); the nfet helps the pull-up where the pfet is weak
xdrv_p_up_out_n g_p_up_out up_out vcp vss sky130_fd_pr__nfet_01v8 [size xdrv_p_up_out_n]
xdrv_p_up_out_p g_p_up_out up_out vcpoff vdd sky130_fd_pr__pfet_01v8 [size xdrv_p_up_out_p]
xdrv_p_up_out_h g_p_up_out up_out_b vcpoff vss sky130_fd_pr__nfet_01v8 [size xdrv_p_up_out_h]
xdrv_p_up_dump_n g_p_up_dump up_dump vcp vss sky130_fd_pr__nfet_01v8 [size xdrv_p_up_dump_n]
xdrv_p_up_dump_p g_p_up_dump up_dump vcpoff vdd sky130_fd_pr__pfet_01v8 [size xdrv_p_up_dump_p]
xdrv_p_up_dump_h g_p_up_dump up_dump_b vcpoff vss sky130_fd_pr__nfet_01v8 [size xdrv_p_up_dump_h]
xdrv_n_up_out_n g_n_up_out dn_out vcp vss sky130_fd_pr__nfet_01v8 [size xdrv_n_up_out_n]
xdrv_n_up_out_p g_n_up_out dn_out vcpoff vdd sky130_fd_pr__pfet_01v8 [size xdrv_n_up_out_p]
xdrv_n_up_out_h g_n_up_out dn_out_b vcpoff vss sky130_fd_pr__nfet_01v8 [size xdrv_n_up_out_h]
xdrv_n_up_dump_n g_n_up_dump dn_dump vcp vss sky130_fd_pr__nfet_01v8 [size xdrv_n_up_dump_n]
xdrv_n_up_dump_p g_n_up_dump dn_dump vcpoff vdd sky130_fd_pr__pfet_01v8 [size xdrv_n_up_dump_p]
xdrv_n_up_dump_h g_n_up_dump dn_dump_b vcpoff vss sky130_fd_pr__nfet_01v8 [size xdrv_n_up_dump_h]

* nmos cascode drivers, vcn (on) and vcnoff (off)
xdrv_p_dn_out_h g_p_dn_out dn_out vcn vss sky130_fd_pr__nfet_01v8 [size xdrv_p_dn_out_h]
xdrv_p_dn_out_l g_p_dn_out dn_out_b vcnoff vss sky130_fd_pr__nfet_01v8 [size xdrv_p_dn_out_l]
xdrv_p_dn_dump_h g_p_dn_dump dn_dump vcn vss sky130_fd_pr__nfet_01v8 [size xdrv_p_dn_dump_h]
xdrv_p_dn_dump_l g_p_dn_dump dn_dump_b vcnoff vss sky130_fd_pr__nfet_01v8 [size xdrv_p_dn_dump_l]
xdrv_n_dn_out_h g_n_dn_out up_out vcn vss sky130_fd_pr__nfet_01v8 [size xdrv_n_dn_out_h]
xdrv_n_dn_out_l g_n_dn_out up_out_b vcnoff vss sky130_fd_pr__nfet_01v8 [size xdrv_n_dn_out_l]
xdrv_n_dn_dump_h g_n_dn_dump up_dump vcn vss sky130_fd_pr__nfet_01v8 [size xdrv_n_dn_dump_h]
xdrv_n_dn_dump_l g_n_dn_dump up_dump_b vcnoff vss sky130_fd_pr__nfet_01v8 [size xdrv_n_dn_dump_l]

* reservoirs for the driver rails
xres_vcp vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 [size xres_vcp]
xres_vcpoff vss vcpoff vss vss sky130_fd_pr__nfet_01v8 [size xres_vcpoff]
xres_vcn vss vcn vss vss sky130_fd_pr__nfet_01v8 [size xres_vcn]
xres_vcnoff vdd vcnoff vdd vdd sky130_fd_pr__pfet_01v8 [size xres_vcnoff]

* dump clamp
xclamp_p dump dump vdd vdd sky130_fd_pr__pfet_01v8 [size xclamp_p]
xclamp_n dump dump vss vss sky130_fd_pr__nfet_01v8 [size xclamp_n]
.ends
