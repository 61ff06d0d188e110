[header]
* cp_cmfb: common-mode feedback of the pump outputs

.subckt cp_cmfb vdd vss outp outn ibias vcp vcn

* sense resistors with their capacitors, and the vdd/2 divider
[chain xrs_p outp sense]
[chain xrs_n outn sense]
xcs_p outp sense sky130_fd_pr__cap_mim_m3_1 [size xcs_p]
xcs_n outn sense sky130_fd_pr__cap_mim_m3_1 [size xcs_n]
[chain xrv_t vdd vcm]
[chain xrv_b vcm vss]

* fast amplifier, driving the outputs through the coupling capacitors
xfa_in vb sense fa_tail vss sky130_fd_pr__nfet_01v8 [size xfa_in]
xfa_ref fa_m vcm fa_tail vss sky130_fd_pr__nfet_01v8 [size xfa_ref]
xfa_ld fa_m fa_m vdd vdd sky130_fd_pr__pfet_01v8 [size xfa_ld]
xfa_mr vb fa_m vdd vdd sky130_fd_pr__pfet_01v8 [size xfa_mr]
xfa_tail fa_tail ibias vss vss sky130_fd_pr__nfet_01v8 [size xfa_tail]
xcf_p outp vb sky130_fd_pr__cap_mim_m3_1 [size xcf_p]
xcf_n outn vb sky130_fd_pr__cap_mim_m3_1 [size xcf_n]

* driver: pair against vcm, each drain current less a fixed offset into a gate line
xs2_s s2_m sense s2_tail vss sky130_fd_pr__nfet_01v8 [size xs2_s]
xs2_r gp vcm s2_tail vss sky130_fd_pr__nfet_01v8 [size xs2_r]
xs2_tail s2_tail ibias vss vss sky130_fd_pr__nfet_01v8 [size xs2_tail]
xs2_md s2_m s2_m vdd vdd sky130_fd_pr__pfet_01v8 [size xs2_md]
xs2_mm gn s2_m vdd vdd sky130_fd_pr__pfet_01v8 [size xs2_mm]
xx_p gp pb vdd vdd sky130_fd_pr__pfet_01v8 [size xx_p]
xx_n gn ibias vss vss sky130_fd_pr__nfet_01v8 [size xx_n]
xpb_n pb ibias vss vss sky130_fd_pr__nfet_01v8 [size xpb_n]
xpb_d pb pb vdd vdd sky130_fd_pr__pfet_01v8 [size xpb_d]
xd_p_1 d_p_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xd_p_1]
xd_p_2 gp gp d_p_1 vdd sky130_fd_pr__pfet_01v8 [size xd_p_2]
xd_n_1 d_n_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xd_n_1]
xd_n_2 gn gn d_n_1 vss sky130_fd_pr__nfet_01v8 [size xd_n_2]

* common-mode sources and sinks with their cascodes
xcm_sp_1 cm_sp_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xcm_sp_1]
xcm_sp_2 cs_p gp cm_sp_1 vdd sky130_fd_pr__pfet_01v8 [size xcm_sp_2]
xcc_sp outp vcp cs_p vdd sky130_fd_pr__pfet_01v8 [size xcc_sp]
xcm_sn_1 cm_sn_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xcm_sn_1]
xcm_sn_2 cs_n gp cm_sn_1 vdd sky130_fd_pr__pfet_01v8 [size xcm_sn_2]
xcc_sn outn vcp cs_n vdd sky130_fd_pr__pfet_01v8 [size xcc_sn]
xcm_np_1 cm_np_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xcm_np_1]
xcm_np_2 cn_p gn cm_np_1 vss sky130_fd_pr__nfet_01v8 [size xcm_np_2]
xcc_np outp vcn cn_p vss sky130_fd_pr__nfet_01v8 [size xcc_np]
xcm_nn_1 cm_nn_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xcm_nn_1]
xcm_nn_2 cn_n gn cm_nn_1 vss sky130_fd_pr__nfet_01v8 [size xcm_nn_2]
xcc_nn outn vcn cn_n vss sky130_fd_pr__nfet_01v8 [size xcc_nn]

* common-mode capacitors to vss
xccm_p outp vss sky130_fd_pr__cap_mim_m3_1 [size xccm_p]
xccm_n outn vss sky130_fd_pr__cap_mim_m3_1 [size xccm_n]
.ends
