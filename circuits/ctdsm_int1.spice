* ctdsm first integrator

.subckt ctdsm_int1 vdd vss vinp vinn x1p x1n vcm ib int_rst int_rstb pwr_on pwr_onb
xcore vdd vss vinp vinn x1p x1n vcm ib int_rst int_rstb pwr_on pwr_onb cfb cfb ctdsm_int1_core
.ends ctdsm_int1

* integrator core
* The common-mode loop is split at node cfb into cmfb_out (error amplifier and diode) and cmfb_in
* (common-mode sink gates), so that the loop testbench can open it without a copy of this circuit.
.subckt ctdsm_int1_core vdd vss vinp vinn x1p x1n vcm ib int_rst int_rstb pwr_on pwr_onb cmfb_out cmfb_in

* bias input, 10 uA unit
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tails
xtail_p sp ib vss vss sky130_fd_pr__nfet_01v8 w=7.2 nf=4 l=2 ad=1.04 as=1.57 pd=8.44 ps=12.66 ; 36 uA
xtail_n sn ib vss vss sky130_fd_pr__nfet_01v8 w=7.2 nf=4 l=2 ad=1.04 as=1.57 pd=8.44 ps=12.66

* native pair, drains crossed so vin > 0 raises x1
xin_p fold_n vinp sp vss sky130_fd_pr__nfet_03v3_nvt w=40 nf=8 l=0.9 ad=5.8 as=6.96 pd=47.2 ps=56.64 ; gm near 0.7 mS
xin_n fold_p vinn sn vss sky130_fd_pr__nfet_03v3_nvt w=40 nf=8 l=0.9 ad=5.8 as=6.96 pd=47.2 ps=56.64

* degeneration, split around the centre
xrd_p sp rd_mid vss sky130_fd_pr__res_high_po_1p41 l=88 ; Rd + 2/gm = 50 kOhm
xrd_n rd_mid sn vss sky130_fd_pr__res_high_po_1p41 l=88

* folding sources
xtop_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 nf=48 l=2 ad=17.4 as=17.8 pd=259.2 ps=264.8 ; 56 uA, low Vdsat for headroom
xtop_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 nf=48 l=2 ad=17.4 as=17.8 pd=259.2 ps=264.8

* output cascodes
xcp_p x1p vbc fold_p fold_p sky130_fd_pr__pfet_01v8 w=40 nf=8 l=1 ad=5.8 as=6.96 pd=47.2 ps=56.64 ; own well, weak inversion for headroom
xcp_n x1n vbc fold_n fold_n sky130_fd_pr__pfet_01v8 w=40 nf=8 l=1 ad=5.8 as=6.96 pd=47.2 ps=56.64
xcn_p x1p vnc cs_p vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=1 ad=1.45 as=2.9 pd=11.45 ps=22.9
xcn_n x1n vnc cs_n vss sky130_fd_pr__nfet_01v8 w=10 nf=2 l=1 ad=1.45 as=2.9 pd=11.45 ps=22.9

* output sinks, fixed part and common-mode part
xsk_p cs_p ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA
xsk_n cs_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskc_p cs_p cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.89 as=1.89 pd=13.58 ps=13.58 ; 7 uA at balance
xskc_n cs_n cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.89 as=1.89 pd=13.58 ps=13.58

* PMOS cascode bias, self-cascoded replica
xbc_top bc_a vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, sets the fold headroom
xbc_cas vbc vbc bc_a bc_a sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; cascode density
xbc_sink vbc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=19.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 uA, unit width

* folding source bias, cascoded replica
xbp_top bp_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58 ; one finger of the top
xbp_cas vbp vbc bp_a bp_a sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbp_sink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=19.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.2 uA, unit width

* NMOS cascode bias
xbn_src vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58 ; 1.2 uA
xbn_cas vnc vnc bn_a vss sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; cascode density
xbn_bot bn_a vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; triode, sets the sink headroom

* common-mode sense followers
xfol_p vdd x1p fol_p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfol_n vdd x1n fol_n vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfol_r vdd vcm fol_r vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; reference follower
xfs_p fol_p ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xfs_n fol_n ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs_r fol_r ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* average of the follower outputs
xavg_p fol_p cms vss sky130_fd_pr__res_high_po_0p35 l=800 ; 800 kOhm, 0.3 uA at full swing
xavg_n fol_n cms vss sky130_fd_pr__res_high_po_0p35 l=800

* error pair into the common-mode sink diode
* The native sense device conducts at zero gate drive, so its drain is switched off in power-down.
xerr_s err_d cms err_t vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerr_sw err_d pwr_onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.3 uA leak at ss_hot without it
xerr_r cmfb_out fol_r err_t vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerr_t err_t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=13.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.5 uA
xerr_src cmfb_out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=2 l=2 ad=0.72 as=1.45 pd=5.58 ps=11.16 ; 2.3 uA, 1.6 uA to the diode
xcfb cmfb_out cmfb_out vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08

* integration capacitors to vss
xc1p_a x1p vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1p_b x1p vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1n_a x1n vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1n_b x1n vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* differential reset
* The common-mode loop sets the level during reset. Switches to vcm would load the divider with
* the integration capacitors and hold vcm near ground for microseconds after power-up.
xrs_pn x1p int_rst x1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_pp x1p int_rstb x1n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xoff_ib ib pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_cfb cmfb_out pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vnc vnc pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbp vbp pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbc vbc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fp fold_p pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fn fold_n pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_x1p x1p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_x1n x1n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_csp cs_p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_csn cs_n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_cms cms pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_et err_t pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctdsm_int1_core
