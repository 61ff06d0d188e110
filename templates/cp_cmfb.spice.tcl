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

* pmos bias
xpb_n pb ibias vss vss sky130_fd_pr__nfet_01v8 [size xpb_n]
xpb_d pb pb vdd vdd sky130_fd_pr__pfet_01v8 [size xpb_d]

* preamplifier with resistor loads
xpa_s pa_a sense pa_tail vss sky130_fd_pr__nfet_01v8 [size xpa_s]
xpa_r pa_b vcm pa_tail vss sky130_fd_pr__nfet_01v8 [size xpa_r]
xpa_tail pa_tail ibias vss vss sky130_fd_pr__nfet_01v8 [size xpa_tail]
[chain xrl_a vdd pa_a]
[chain xrl_b vdd pa_b]

* fast stage, driving the outputs through the coupling capacitors
xfa_a fa_m pa_a fa_tail vss sky130_fd_pr__nfet_01v8 [size xfa_a]
xfa_b vb pa_b fa_tail vss sky130_fd_pr__nfet_01v8 [size xfa_b]
xfa_tail fa_tail ibias vss vss sky130_fd_pr__nfet_01v8 [size xfa_tail]
xfa_ld fa_m fa_m vdd vdd sky130_fd_pr__pfet_01v8 [size xfa_ld]
xfa_mr vb fa_m vdd vdd sky130_fd_pr__pfet_01v8 [size xfa_mr]
[chain xrvb vb fa_m]
xcf_p outp vb sky130_fd_pr__cap_mim_m3_1 [size xcf_p]
xcf_n outn vb sky130_fd_pr__cap_mim_m3_1 [size xcf_n]

* driver pair into diodes; mirrors split each side between its gate line and its range copy
xd_a da pa_a d_tail vss sky130_fd_pr__nfet_01v8 [size xd_a]
xd_b db pa_b d_tail vss sky130_fd_pr__nfet_01v8 [size xd_b]
xd_tail d_tail ibias vss vss sky130_fd_pr__nfet_01v8 [size xd_tail]
xda_d da da vdd vdd sky130_fd_pr__pfet_01v8 [size xda_d]
xda_m na da vdd vdd sky130_fd_pr__pfet_01v8 [size xda_m]
xna_d na na vss vss sky130_fd_pr__nfet_01v8 [size xna_d]
xna_m gp na vss vss sky130_fd_pr__nfet_01v8 [size xna_m]
xna_r rp na vss vss sky130_fd_pr__nfet_01v8 [size xna_r]
xdb_d db db vdd vdd sky130_fd_pr__pfet_01v8 [size xdb_d]
xdb_m gn db vdd vdd sky130_fd_pr__pfet_01v8 [size xdb_m]
xdb_r rn db vdd vdd sky130_fd_pr__pfet_01v8 [size xdb_r]

* gate lines of the matched devices, each with a floor current
xfl_n gp ibias vss vss sky130_fd_pr__nfet_01v8 [size xfl_n]
xfl_p gn pb vdd vdd sky130_fd_pr__pfet_01v8 [size xfl_p]
xd_p_1 d_p_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xd_p_1]
xd_p_2 gp gp d_p_1 vdd sky130_fd_pr__pfet_01v8 [size xd_p_2]
xd_n_1 d_n_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xd_n_1]
xd_n_2 gn gn d_n_1 vss sky130_fd_pr__nfet_01v8 [size xd_n_2]

* range lines: the copy less a threshold, then a low-pass to the range gates
xth_p rp pb vdd vdd sky130_fd_pr__pfet_01v8 [size xth_p]
xrg_pd rp rp vdd vdd sky130_fd_pr__pfet_01v8 [size xrg_pd]
xth_n rn ibias vss vss sky130_fd_pr__nfet_01v8 [size xth_n]
xrg_nd rn rn vss vss sky130_fd_pr__nfet_01v8 [size xrg_nd]
[chain xrf_p rp rpg]
[chain xrf_n rn rng]
xcr_p rpg vdd sky130_fd_pr__cap_mim_m3_1 [size xcr_p]
xcr_n rng vss sky130_fd_pr__cap_mim_m3_1 [size xcr_n]

* common-mode sources and sinks: matched pairs, range devices beside them, cascodes
xcm_sp_1 cm_sp_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xcm_sp_1]
xcm_sp_2 cs_p gp cm_sp_1 vdd sky130_fd_pr__pfet_01v8 [size xcm_sp_2]
xcm_sn_1 cm_sn_1 gp vdd vdd sky130_fd_pr__pfet_01v8 [size xcm_sn_1]
xcm_sn_2 cs_n gp cm_sn_1 vdd sky130_fd_pr__pfet_01v8 [size xcm_sn_2]
xcm_np_1 cm_np_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xcm_np_1]
xcm_np_2 cn_p gn cm_np_1 vss sky130_fd_pr__nfet_01v8 [size xcm_np_2]
xcm_nn_1 cm_nn_1 gn vss vss sky130_fd_pr__nfet_01v8 [size xcm_nn_1]
xcm_nn_2 cn_n gn cm_nn_1 vss sky130_fd_pr__nfet_01v8 [size xcm_nn_2]
xrg_sp cs_p rpg vdd vdd sky130_fd_pr__pfet_01v8 [size xrg_sp]
xrg_sn cs_n rpg vdd vdd sky130_fd_pr__pfet_01v8 [size xrg_sn]
xrg_np cn_p rng vss vss sky130_fd_pr__nfet_01v8 [size xrg_np]
xrg_nn cn_n rng vss vss sky130_fd_pr__nfet_01v8 [size xrg_nn]
xcc_sp outp vcp cs_p vdd sky130_fd_pr__pfet_01v8 [size xcc_sp]
xcc_sn outn vcp cs_n vdd sky130_fd_pr__pfet_01v8 [size xcc_sn]
xcc_np outp vcn cn_p vss sky130_fd_pr__nfet_01v8 [size xcc_np]
xcc_nn outn vcn cn_n vss sky130_fd_pr__nfet_01v8 [size xcc_nn]

* common-mode capacitors to vss
xccm_p outp vss sky130_fd_pr__cap_mim_m3_1 [size xccm_p]
xccm_n outn vss sky130_fd_pr__cap_mim_m3_1 [size xccm_n]
.ends
