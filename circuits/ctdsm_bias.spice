* ctdsm bias

.subckt ctdsm_bias vdd vss vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
xcore vdd vss vref pwr_on pwr_onb vcm vthr ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp rnode rnode vdump vdump ctdsm_bias_core
.ends ctdsm_bias

* bias core
* The feedback joints of the ramp amplifier (rnode to rsense) and of the dump buffer (vdump to dump_sense)
* are ports, so that the loop testbench can open each loop at a gate without a copy of this circuit.
.subckt ctdsm_bias_core vdd vss vref pwr_on pwr_onb vcm vthr ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ rnode rsense vdump dump_sense

* PTAT reference, 1 uA a branch
xbm_n1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion
xbm_n2 pgate ngate bms vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; K = 8
xbm_r bms vss vss sky130_fd_pr__res_high_po_0p35 l=75 ; n Vt ln 8 over 1 uA
xbm_p1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 1 uA
xbm_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick, released once ngate rises
xsu_en su_top pwr_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_pu su ngate su_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, off once ngate is up
xsu_pd su ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_kick pgate su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_off su pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xoff_pgate pgate pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_ngate ngate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_nbias nbias pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_rgate rgate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pramp pramp pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fold_a fold_a pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_fold_b fold_b pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_na rep_na pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_nb rep_nb pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_px rep_px pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pdac pdac pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pdump pdump pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vdump vdump pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PTAT outputs, one unit per uA
xout_int1 ib_int1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 nf=10 l=1 ad=2.9 as=3.48 pd=23.16 ps=27.84 ; 10 uA
xout_int2 ib_int2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 nf=5 l=1 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 uA
xout_gres ib_gres pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 uA
xout_sum ib_sum pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 nf=5 l=1 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 uA
xout_ptat ib_ramp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; PTAT share of ib_ramp

* NMOS bias line
xnb_feed nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit

* reference taps from vref, 3 uA, cut in power-down
xdiv1 vref vcm vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv2 vcm vthr vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv3 vthr vq vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv4 vq vdiv vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv_sw vdiv pwr_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.1% of the divider
xdec_vcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 130 fF against gate kickback
xdec_vthr vss vthr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp current, vref/4 across res_high_po
xra_tail ratail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xra_inp radiode vq ratail vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; wide, low vsg for tail headroom
xra_inn rgate rsense ratail vdd sky130_fd_pr__pfet_01v8 w=8 nf=2 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xra_ldp radiode radiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra_ldn rgate radiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra_comp vss rgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dominant pole
xra_follow pramp rgate rnode vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native, low gate
xra_res rnode vss vss sky130_fd_pr__res_high_po_0p35 l=230 ; 1.3 uA at 0.3 V
xra_diode pramp pramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 nf=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; wide, keeps the native saturated
xra_out ib_ramp pramp vdd vdd sky130_fd_pr__pfet_01v8 w=32 nf=16 l=1 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; times 4, 5.2 uA

* DAC reference from a replica of the first transconductor
* The replica is the int1 pair scaled by N = 20 (width and tails divided, degeneration multiplied), driven
* by vref/4 between vcm and vthr. Its drains are folded through PMOS cascodes with grounded gates, because
* a PMOS diode at ss_cold would put the native drain below its source.
xrep_ta rep_sa nbias vss vss sky130_fd_pr__nfet_01v8 w=3.6 nf=2 l=2 ad=0.52 as=1.04 pd=4.22 ps=8.44 ; 1.8 uA, int1 tail / 20
xrep_tb rep_sb nbias vss vss sky130_fd_pr__nfet_01v8 w=3.6 nf=2 l=2 ad=0.52 as=1.04 pd=4.22 ps=8.44
xrep_ma fold_a vcm rep_sa vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; int1 pair / 20
xrep_mb fold_b vthr rep_sb vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_ra rep_sa rep_mid vss sky130_fd_pr__res_high_po_1p41 l=1760 ; int1 degeneration times 20
xrep_rb rep_mid rep_sb vss sky130_fd_pr__res_high_po_1p41 l=1760
xrep_sa fold_a pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=3 l=1 ad=0.87 as=1.16 pd=6.87 ps=9.16 ; 3 uA, above the tail at every corner
xrep_sb fold_b pgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 nf=3 l=1 ad=0.87 as=1.16 pd=6.87 ps=9.16
xrep_ca rep_na vss fold_a vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fold node one vsg above ground
xrep_cb rep_nb vss fold_b vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_da rep_na rep_na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_db rep_nb rep_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* subtract the folded currents, pdac carries twice the replica signal
xrep_ka rep_px rep_na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_kx rep_px rep_px vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_kp pdac rep_px vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_kb pdac rep_nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_diode pdac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.6 uA
xdac_out ib_dac pdac vdd vdd sky130_fd_pr__pfet_01v8 w=30 nf=15 l=1 ad=4.35 as=4.35 pd=34.9 ps=34.9 ; times 15, I_dac / 4

* dump buffer, unity follower of vcm
xdu_tail dutail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 nf=4 l=2 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 uA
xdu_inp pdump vcm dutail vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdu_inn vdump dump_sense dutail vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdu_ldp pdump pdump vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdu_ldn vdump pdump vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdu_dec vss vdump vss vss sky130_fd_pr__nfet_01v8 w=12 nf=2 l=10 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 1 pF takes the switching edges
.ends ctdsm_bias_core
