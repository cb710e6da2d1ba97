* ctdsm second integrator

* The common-mode loop is open at cfb so that the loop-gain bench can probe it: cmfb_out carries the
* error amplifier and its diode, cmfb_in the gates of the common-mode sinks.
.subckt ctdsm_int2_core vdd vss x1p x1n x2p x2n vcm ib int_rst int_rstb pwr_on pwr_onb cmfb_out cmfb_in

* bias input, 4.9 uA
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; two 1 um units, the reference of every sink

* split tails
xtail_p sp ib vss vss sky130_fd_pr__nfet_01v8 w=3 nf=3 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; 7.4 uA, three units so it tracks ib
xtail_n sn ib vss vss sky130_fd_pr__nfet_01v8 w=3 nf=3 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* native pair, drains crossed so x1 > 0 raises x2
xin_p fold_n x1p sp vss sky130_fd_pr__nfet_03v3_nvt w=10 nf=2 l=0.9 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; moderate inversion, wider loses linearity
xin_n fold_p x1n sn vss sky130_fd_pr__nfet_03v3_nvt w=10 nf=2 l=0.9 ad=1.45 as=2.9 pd=10.6 ps=21.2

* degeneration, split around the centre
xrd_p sp rd_mid vss sky130_fd_pr__res_high_po_1p41 l=146 ; Gm2 10.26 uS at tt with the pair's gm and body effect
xrd_n rd_mid sn vss sky130_fd_pr__res_high_po_1p41 l=146

* folding sources
xtop_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=63 nf=18 l=2 ad=9.13 as=10.2 pd=68.2 ps=75.8 ; 14.7 uA, six times the replica
xtop_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=63 nf=18 l=2 ad=9.13 as=10.2 pd=68.2 ps=75.8

* output cascodes
xcp_p x2p vbc fold_p fold_p sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=3.48 pd=17.2 ps=25.7 ; own well, weak inversion for headroom
xcp_n x2n vbc fold_n fold_n sky130_fd_pr__pfet_01v8 w=16 nf=4 l=1 ad=2.32 as=3.48 pd=17.2 ps=25.7
xcn_p x2p vnc cs_p vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn_n x2n vnc cs_n vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks, fixed part and common-mode part
xsk_p cs_p ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 4.7 uA, two units
xsk_n cs_n ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xskc_p cs_p cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; 2.6 uA, x2 at vcm at tt
xskc_n cs_n cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18

* PMOS cascode bias, self-cascoded replica
xbc_top bc_a vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, keeps xbc_sink saturated at ss_cold
xbc_cas vbc vbc bc_a bc_a sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; cascode density
xbc_sink vbc ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 1.1 uA

* folding source bias, cascoded replica
xbp_top bp_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 nf=3 l=2 ad=2.03 as=2.03 pd=15.2 ps=15.2 ; three fingers of the top
xbp_cas vbp vbc bp_a bp_a sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xbp_sink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 uA, one unit, so the top tracks the tails

* NMOS cascode bias
xbn_src vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.01 as=1.01 pd=7.58 ps=7.58 ; 0.8 uA, one finger
xbn_cas vnc vnc bn_a vss sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 ; cascode density
xbn_bot bn_a vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; triode, 50 mV margin on xskc at ff_cold

* switched rail of the common-mode detector
* A native device still conducts about 1 uA at zero gate-source voltage, and vcm rises to vref in
* power-down, so the followers and the error amplifier lose their supply instead of their gates.
xsense_sw sense_top pwr_onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for low leakage at ff and 105 C

* common-mode sense followers
xfol_p sense_top x2p fol_p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfol_n sense_top x2n fol_n vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfol_r sense_top vcm fol_r vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; reference follower
xfs_p fol_p ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.28 uA
xfs_n fol_n ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfs_r fol_r ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* average of the follower outputs
xavg_p fol_p cms vss sky130_fd_pr__res_high_po_0p35 l=800 ; 800 kOhm, 0.3 uA at full swing
xavg_n fol_n cms vss sky130_fd_pr__res_high_po_0p35 l=800

* error pair, PMOS diode loads
* The pair's drains sit a PMOS gate-source voltage below the rail, because the natives' sources
* rise to about 0.8 V at ff and 105 C and an NMOS diode load left them without drain voltage.
xerr_s load_s cms err_t vss sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xerr_r load_r fol_r err_t vss sky130_fd_pr__nfet_03v3_nvt w=0.5 l=0.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xerr_t err_t ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4 uA, one unit for loop gain
xload_s load_s load_s sense_top sense_top sky130_fd_pr__pfet_01v8 w=18 nf=6 l=1 ad=2.61 as=3.48 pd=19.7 ps=26.3 ; wide, keeps the pair's drains up at ss_hot
xload_r load_r load_r sense_top sense_top sky130_fd_pr__pfet_01v8 w=18 nf=6 l=1 ad=2.61 as=3.48 pd=19.7 ps=26.3

* mirror into the common-mode sink diode
xmir cmfb_out load_s sense_top sense_top sky130_fd_pr__pfet_01v8 w=18 nf=6 l=1 ad=2.61 as=3.48 pd=19.7 ps=26.3 ; 1.2 uA at balance, equal to each load
xsteal_a cmfb_out ib steal_b vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.8 uA, three units in series, leaves 0.4 uA to the diode
xsteal_b steal_b ib steal_c vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteal_c steal_c ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfb cmfb_out cmfb_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; xskc at about six times its current

* integration capacitors to vss
xc2p x2p vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF
xc2n x2n vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* differential reset
* The common-mode loop sets the level during reset. Switches to vcm would load the divider with
* the integration capacitors and hold vcm near ground for microseconds after power-up.
* Low-threshold switches, because regular ones barely conduct near vcm at ss_cold and 1.62 V.
xrs_pn x2p int_rst x2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_pp x2p int_rstb x2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xoff_ib ib pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_cfb cmfb_out pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_ls load_s pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_lr load_r pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vnc vnc pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vbp vbp pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vbc vbc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_fp fold_p pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_fn fold_n pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_x2p x2p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_x2n x2n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_csp cs_p pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_csn cs_n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_sense sense_top pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_cms cms pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_fr fol_r pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_et err_t pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ctdsm_int2_core

.subckt ctdsm_int2 vdd vss x1p x1n x2p x2n vcm ib int_rst int_rstb pwr_on pwr_onb
xcore vdd vss x1p x1n x2p x2n vcm ib int_rst int_rstb pwr_on pwr_onb cfb cfb ctdsm_int2_core
.ends ctdsm_int2
