* ctdsm second integrator

.subckt ctdsm_int2 vdd vss x1p x1n x2p x2n vcm ib int_rst int_rstb pwr_on pwr_onb

* bias input, 5 uA
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split tails
xtail_p sp ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; 8 uA
xtail_n sn ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78

* native pair, drains crossed so x1 > 0 raises x2
xin_p fold_n x1p sp vss sky130_fd_pr__nfet_03v3_nvt w=10 nf=2 l=0.9 ad=1.45 as=2.9 pd=11.45 ps=22.9 ; weak inversion
xin_n fold_p x1n sn vss sky130_fd_pr__nfet_03v3_nvt w=10 nf=2 l=0.9 ad=1.45 as=2.9 pd=11.45 ps=22.9

* degeneration, split around the centre
xrd_p sp rd_mid vss sky130_fd_pr__res_high_po_1p41 l=165 ; Rd + 2/gm = 97.7 kOhm
xrd_n rd_mid sn vss sky130_fd_pr__res_high_po_1p41 l=165

* folding sources
xtop_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35 nf=14 l=2 ad=5.08 as=5.8 pd=75.6 ps=86.1 ; 16 uA, 14 fingers of the replica
xtop_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=35 nf=14 l=2 ad=5.08 as=5.8 pd=75.6 ps=86.1

* output cascodes
xcp_p x2p vbc fold_p fold_p sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=3.48 pd=19.16 ps=28.74 ; own well, weak inversion for headroom
xcp_n x2n vbc fold_n fold_n sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=3.48 pd=19.16 ps=28.74
xcn_p x2p vnc cs_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn_n x2n vnc cs_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks, fixed part and common-mode part
xsk_p cs_p ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA
xsk_n cs_n ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskc_p cs_p cfb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.64 as=0.64 pd=5.08 ps=5.08 ; 3 uA at balance
xskc_n cs_n cfb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.64 as=0.64 pd=5.08 ps=5.08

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
xfol_p vdd x2p fol_p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfol_n vdd x2n fol_n vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfol_r vdd vcm fol_r vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; reference follower
xfs_p fol_p ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.25 uA
xfs_n fol_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfs_r fol_r ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* average of the follower outputs
xavg_p fol_p cms vss sky130_fd_pr__res_high_po_0p35 l=800 ; 800 kOhm, 0.3 uA at full swing
xavg_n fol_n cms vss sky130_fd_pr__res_high_po_0p35 l=800

* error pair into the common-mode sink diode
xerr_s vdd cms err_t vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerr_r cfb fol_r err_t vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xerr_t err_t ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.75 uA
xerr_src cfb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58 ; 1.2 uA, 0.8 uA to the diode
xcfb cfb cfb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=2.18 ps=2.18

* integration capacitors to vss
xc2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF
xc2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* reset to vcm
xrs_pn x2p int_rst x2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_pp x2p int_rstb x2n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_np x2p int_rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_pcp x2p int_rstb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_nn x2n int_rst vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_pcn x2n int_rstb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xoff_ib ib pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_cfb cfb pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vnc vnc pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbp vbp pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbc vbc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fp fold_p pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fn fold_n pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_x2p x2p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_x2n x2n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_csp cs_p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_csn cs_n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_cms cms pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fr fol_r pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_et err_t pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctdsm_int2
