* initial guesses for the operating points of chargepump
*
* The kit's start-up file puts ngspice in HSPICE compatibility, where every point of a .dc sweep
* is solved from a cold start like a fresh .op, and from the devices' junction defaults Newton
* finds the block only through gmin stepping (doc/ci.rst, section Convergence). The ns, nsb, nsc
* and nsk parameters start between the corners, the pmos rails and the nmos pair tails low and
* the nmos rails high, and a bench replaces them with its first operating point. st_up and st_dn
* set the logic and the cascode gates of a pump state, so a bench changes state with alterparam
* and reset. The trim legs take no guess, because a guess of the wrong code stops Newton.

.param st_up=0 st_dn=0

* bias rails
.param ns_vbp=0.60 ns_vcp=0.48 ns_vcpoff=1.19 ns_vbn=0.64 ns_vcn=0.91 ns_vcnoff=0.29
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.vcp)={ns_vcp} v(xdut.vcpoff)={ns_vcpoff}
.nodeset v(xdut.vbn)={ns_vbn} v(xdut.vcn)={ns_vcn} v(xdut.vcnoff)={ns_vcnoff}

* bias and trim
.param nsb_bias_p=0.65 nsb_leg_base=0.69 nsb_mirror_p=1.59 nsb_pump_n=0.19 nsb_pump_p=1.63
.param nsb_vcn_tri=0.17 nsb_vcp_tri=1.60
.nodeset v(xdut.xbias.bias_p)={nsb_bias_p} v(xdut.xbias.leg_base)={nsb_leg_base}
.nodeset v(xdut.xbias.mirror_p)={nsb_mirror_p} v(xdut.xbias.pump_n)={nsb_pump_n}
.nodeset v(xdut.xbias.pump_p)={nsb_pump_p} v(xdut.xbias.vcn_tri)={nsb_vcn_tri}
.nodeset v(xdut.xbias.vcp_tri)={nsb_vcp_tri}

* common-mode feedback; the range lines start between on and off, from where Newton finds either
.param nsc_pb=0.63 nsc_pa_a=0.87 nsc_pa_b=0.87 nsc_pa_tail=0.16 nsc_fa_m=0.60 nsc_vb=0.58
.param nsc_fa_tail=0.17 nsc_d_tail=0.21 nsc_da=0.70 nsc_na=0.58 nsc_db=0.75 nsc_gp=0.61
.param nsc_gn=0.69 nsc_rp=1.00 nsc_rn=0.15 nsc_rpg=1.00 nsc_rng=0.15 nsc_d_p_1=1.75
.param nsc_d_n_1=0.05 nsc_cm_sp_1=1.75 nsc_cm_sn_1=1.75 nsc_cs_p=1.47 nsc_cs_n=1.47 nsc_cm_np_1=0.05
.param nsc_cm_nn_1=0.05 nsc_cn_p=0.29 nsc_cn_n=0.29
.nodeset v(xdut.xcmfb.pb)={nsc_pb} v(xdut.xcmfb.pa_a)={nsc_pa_a} v(xdut.xcmfb.pa_b)={nsc_pa_b}
.nodeset v(xdut.xcmfb.pa_tail)={nsc_pa_tail} v(xdut.xcmfb.fa_m)={nsc_fa_m} v(xdut.xcmfb.vb)={nsc_vb}
.nodeset v(xdut.xcmfb.fa_tail)={nsc_fa_tail} v(xdut.xcmfb.d_tail)={nsc_d_tail} v(xdut.xcmfb.da)={nsc_da}
.nodeset v(xdut.xcmfb.na)={nsc_na} v(xdut.xcmfb.db)={nsc_db} v(xdut.xcmfb.gp)={nsc_gp}
.nodeset v(xdut.xcmfb.gn)={nsc_gn} v(xdut.xcmfb.rp)={nsc_rp} v(xdut.xcmfb.rn)={nsc_rn}
.nodeset v(xdut.xcmfb.rpg)={nsc_rpg} v(xdut.xcmfb.rng)={nsc_rng} v(xdut.xcmfb.d_p_1)={nsc_d_p_1}
.nodeset v(xdut.xcmfb.d_n_1)={nsc_d_n_1} v(xdut.xcmfb.cm_sp_1)={nsc_cm_sp_1} v(xdut.xcmfb.cm_sn_1)={nsc_cm_sn_1}
.nodeset v(xdut.xcmfb.cs_p)={nsc_cs_p} v(xdut.xcmfb.cs_n)={nsc_cs_n} v(xdut.xcmfb.cm_np_1)={nsc_cm_np_1}
.nodeset v(xdut.xcmfb.cm_nn_1)={nsc_cm_nn_1} v(xdut.xcmfb.cn_p)={nsc_cn_p} v(xdut.xcmfb.cn_n)={nsc_cn_n}

* pump sources and dump node
.param nsk_dump=0.69 nsk_s_p_up=1.59 nsk_s_n_up=1.59 nsk_s_p_dn=0.2 nsk_s_n_dn=0.2
.nodeset v(xdut.xcore.dump)={nsk_dump}
.nodeset v(xdut.xcore.s_p_up)={nsk_s_p_up} v(xdut.xcore.s_n_up)={nsk_s_n_up}
.nodeset v(xdut.xcore.s_p_dn)={nsk_s_p_dn} v(xdut.xcore.s_n_dn)={nsk_s_n_dn}

* steering logic; a stack node of the nand or nor gate is held only by leakage when both of its
* devices are off
.nodeset v(xdut.xcore.up_b)={1.8*(1-st_up)} v(xdut.xcore.up_d)={1.8*st_up}
.nodeset v(xdut.xcore.up_out)={1.8*st_up} v(xdut.xcore.up_out_b)={1.8*(1-st_up)}
.nodeset v(xdut.xcore.up_dump)={1.8*(1-st_up)} v(xdut.xcore.up_dump_b)={1.8*st_up}
.nodeset v(xdut.xcore.up_nand)={0.03*(1-st_up)} v(xdut.xcore.up_nor)={1.8-0.14*st_up}
.nodeset v(xdut.xcore.dn_b)={1.8*(1-st_dn)} v(xdut.xcore.dn_d)={1.8*st_dn}
.nodeset v(xdut.xcore.dn_out)={1.8*st_dn} v(xdut.xcore.dn_out_b)={1.8*(1-st_dn)}
.nodeset v(xdut.xcore.dn_dump)={1.8*(1-st_dn)} v(xdut.xcore.dn_dump_b)={1.8*st_dn}
.nodeset v(xdut.xcore.dn_nand)={0.03*(1-st_dn)} v(xdut.xcore.dn_nor)={1.8-0.14*st_dn}

* cascode gates, on at the cascode bias and off at the off level
.nodeset v(xdut.xcore.g_p_up_out)={st_up*ns_vcp+(1-st_up)*ns_vcpoff}
.nodeset v(xdut.xcore.g_p_up_dump)={st_up*ns_vcpoff+(1-st_up)*ns_vcp}
.nodeset v(xdut.xcore.g_n_up_out)={st_dn*ns_vcp+(1-st_dn)*ns_vcpoff}
.nodeset v(xdut.xcore.g_n_up_dump)={st_dn*ns_vcpoff+(1-st_dn)*ns_vcp}
.nodeset v(xdut.xcore.g_p_dn_out)={st_dn*ns_vcn+(1-st_dn)*ns_vcnoff}
.nodeset v(xdut.xcore.g_p_dn_dump)={st_dn*ns_vcnoff+(1-st_dn)*ns_vcn}
.nodeset v(xdut.xcore.g_n_dn_out)={st_up*ns_vcn+(1-st_up)*ns_vcnoff}
.nodeset v(xdut.xcore.g_n_dn_dump)={st_up*ns_vcnoff+(1-st_up)*ns_vcn}

* every guessed node also hangs from ground through 1e15 Ohm, a thousandth of the gmin that ngspice
* puts across each junction. The extracted block of a layout fault names only the nets labelled in
* the top cell, and ngspice stops on a guess given by a parameter at a node that does not exist.
ranchor_vbp xdut.vbp 0 1e15
ranchor_vcp xdut.vcp 0 1e15
ranchor_vcpoff xdut.vcpoff 0 1e15
ranchor_vbn xdut.vbn 0 1e15
ranchor_vcn xdut.vcn 0 1e15
ranchor_vcnoff xdut.vcnoff 0 1e15
ranchor_xbias_bias_p xdut.xbias.bias_p 0 1e15
ranchor_xbias_leg_base xdut.xbias.leg_base 0 1e15
ranchor_xbias_mirror_p xdut.xbias.mirror_p 0 1e15
ranchor_xbias_pump_n xdut.xbias.pump_n 0 1e15
ranchor_xbias_pump_p xdut.xbias.pump_p 0 1e15
ranchor_xbias_vcn_tri xdut.xbias.vcn_tri 0 1e15
ranchor_xbias_vcp_tri xdut.xbias.vcp_tri 0 1e15
ranchor_xcore_dump xdut.xcore.dump 0 1e15
ranchor_xcore_s_p_up xdut.xcore.s_p_up 0 1e15
ranchor_xcore_s_n_up xdut.xcore.s_n_up 0 1e15
ranchor_xcore_s_p_dn xdut.xcore.s_p_dn 0 1e15
ranchor_xcore_s_n_dn xdut.xcore.s_n_dn 0 1e15
ranchor_xcore_up_b xdut.xcore.up_b 0 1e15
ranchor_xcore_up_d xdut.xcore.up_d 0 1e15
ranchor_xcore_up_out xdut.xcore.up_out 0 1e15
ranchor_xcore_up_out_b xdut.xcore.up_out_b 0 1e15
ranchor_xcore_up_dump xdut.xcore.up_dump 0 1e15
ranchor_xcore_up_dump_b xdut.xcore.up_dump_b 0 1e15
ranchor_xcore_up_nand xdut.xcore.up_nand 0 1e15
ranchor_xcore_up_nor xdut.xcore.up_nor 0 1e15
ranchor_xcore_dn_b xdut.xcore.dn_b 0 1e15
ranchor_xcore_dn_d xdut.xcore.dn_d 0 1e15
ranchor_xcore_dn_out xdut.xcore.dn_out 0 1e15
ranchor_xcore_dn_out_b xdut.xcore.dn_out_b 0 1e15
ranchor_xcore_dn_dump xdut.xcore.dn_dump 0 1e15
ranchor_xcore_dn_dump_b xdut.xcore.dn_dump_b 0 1e15
ranchor_xcore_dn_nand xdut.xcore.dn_nand 0 1e15
ranchor_xcore_dn_nor xdut.xcore.dn_nor 0 1e15
ranchor_xcore_g_p_up_out xdut.xcore.g_p_up_out 0 1e15
ranchor_xcore_g_p_up_dump xdut.xcore.g_p_up_dump 0 1e15
ranchor_xcore_g_n_up_out xdut.xcore.g_n_up_out 0 1e15
ranchor_xcore_g_n_up_dump xdut.xcore.g_n_up_dump 0 1e15
ranchor_xcore_g_p_dn_out xdut.xcore.g_p_dn_out 0 1e15
ranchor_xcore_g_p_dn_dump xdut.xcore.g_p_dn_dump 0 1e15
ranchor_xcore_g_n_dn_out xdut.xcore.g_n_dn_out 0 1e15
ranchor_xcore_g_n_dn_dump xdut.xcore.g_n_dn_dump 0 1e15
ranchor_xcmfb_pb xdut.xcmfb.pb 0 1e15
ranchor_xcmfb_pa_a xdut.xcmfb.pa_a 0 1e15
ranchor_xcmfb_pa_b xdut.xcmfb.pa_b 0 1e15
ranchor_xcmfb_pa_tail xdut.xcmfb.pa_tail 0 1e15
ranchor_xcmfb_fa_m xdut.xcmfb.fa_m 0 1e15
ranchor_xcmfb_vb xdut.xcmfb.vb 0 1e15
ranchor_xcmfb_fa_tail xdut.xcmfb.fa_tail 0 1e15
ranchor_xcmfb_d_tail xdut.xcmfb.d_tail 0 1e15
ranchor_xcmfb_da xdut.xcmfb.da 0 1e15
ranchor_xcmfb_na xdut.xcmfb.na 0 1e15
ranchor_xcmfb_db xdut.xcmfb.db 0 1e15
ranchor_xcmfb_gp xdut.xcmfb.gp 0 1e15
ranchor_xcmfb_gn xdut.xcmfb.gn 0 1e15
ranchor_xcmfb_rp xdut.xcmfb.rp 0 1e15
ranchor_xcmfb_rn xdut.xcmfb.rn 0 1e15
ranchor_xcmfb_rpg xdut.xcmfb.rpg 0 1e15
ranchor_xcmfb_rng xdut.xcmfb.rng 0 1e15
ranchor_xcmfb_d_p_1 xdut.xcmfb.d_p_1 0 1e15
ranchor_xcmfb_d_n_1 xdut.xcmfb.d_n_1 0 1e15
ranchor_xcmfb_cm_sp_1 xdut.xcmfb.cm_sp_1 0 1e15
ranchor_xcmfb_cm_sn_1 xdut.xcmfb.cm_sn_1 0 1e15
ranchor_xcmfb_cs_p xdut.xcmfb.cs_p 0 1e15
ranchor_xcmfb_cs_n xdut.xcmfb.cs_n 0 1e15
ranchor_xcmfb_cm_np_1 xdut.xcmfb.cm_np_1 0 1e15
ranchor_xcmfb_cm_nn_1 xdut.xcmfb.cm_nn_1 0 1e15
ranchor_xcmfb_cn_p xdut.xcmfb.cn_p 0 1e15
ranchor_xcmfb_cn_n xdut.xcmfb.cn_n 0 1e15
