* ctdsm bias

.subckt ctdsm_bias vdd vss vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
xcore vdd vss vref pwr_on pwr_onb vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp rnode rnode vdump ctdsm_bias_core
.ends ctdsm_bias

* bias core
* The joints into the gates of the ramp V-to-I amplifier and of the dump buffer are ports, so that the
* loop testbench can open both loops without a copy of this circuit.
.subckt ctdsm_bias_core vdd vss vref pwr_on pwr_onb vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ rnode rsense dump_sense

* self-biased PTAT reference, 1 uA a branch
xbm_n1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion at 1 uA
xbm_n2 pgate ngate bms vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; K = 8
xbm_r bms vss vss sky130_fd_pr__res_high_po_0p35 l=73 ; 73 kOhm, n Vt ln 8 / 1 uA
xbm_p1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA unit
xbm_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, released once the reference conducts
xsu_pu su pwr_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, tens of nA
xsu_pd su ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_kick pgate su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_off su pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xoff_pgate pgate pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_ngate ngate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_nbias nbias pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_rgate rgate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pramp pramp pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_prep_a prep_a pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_prep_b prep_b pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pdac pdac pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_ndiff ndiff pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pdump pdump pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vdump vdump pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PTAT outputs
xout_int1 ib_int1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
xout_int2 ib_int2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA
xout_gres ib_gres pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA
xout_sum ib_sum pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA
xout_ptat ib_ramp pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA PTAT share of ib_ramp

* NMOS bias line
xnb_feed nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA unit

* reference divider from vref, cut in power-down
xdiv1 vref vcm vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm a step, 3 uA from vref
xdiv2 vcm vthr vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv3 vthr vq vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv4 vq vdiv vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv_sw vdiv pwr_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.1% of the divider
xdec_vcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 pF against gate kickback
xdec_vthr vss vthr vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdec_vq vss vq vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp current, vref/4 across res_high_po
xra_tail ratail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA
xra_inp radiode vq ratail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra_inn rgate rsense ratail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra_ldp radiode radiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_ldn rgate radiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_comp vss rgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 130 fF compensation
xra_follow pramp rgate rnode vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native, gate below the amplifier ceiling
xra_res rnode vss vss sky130_fd_pr__res_high_po_0p35 l=60 ; 60 kOhm, 5 uA at 0.3 V
xra_diode pramp pramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xra_out ib_ramp pramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA

* DAC current from a replica of the first transconductor
* The replica is the int1 pair scaled down 17 times (native width and tail current down, degeneration up),
* driven by vref/4 between vcm and vthr. Both drains are read by diodes and subtracted, so the output
* carries twice the signal current and none of the tail current.
xrep_tp rep_sp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA, int1 tail / 17
xrep_tn rep_sn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_mp prep_a vcm rep_sp vss sky130_fd_pr__nfet_03v3_nvt w=2.35 l=0.9 ad=0.68 as=0.68 pd=5.28 ps=5.28 ; int1 width / 17
xrep_mn prep_b vthr rep_sn vss sky130_fd_pr__nfet_03v3_nvt w=2.35 l=0.9 ad=0.68 as=0.68 pd=5.28 ps=5.28
xrep_rd rep_sp rep_sn vss sky130_fd_pr__res_high_po_1p41 l=2720 ; int1 degeneration times 17
xrep_da prep_a prep_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low vsg keeps the native saturated at ss_cold
xrep_db prep_b prep_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep_ma ndiff prep_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep_na ndiff ndiff vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_sink pdac ndiff vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_mb pdac prep_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac_diode pdac pdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.7 uA, twice the replica signal
xdac_out ib_dac pdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 nf=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 8.5 uA

* dump buffer, unity-gain follower of vcm
xdu_tail dutail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 nf=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 uA, the DAC mismatch range
xdu_inp pdump vcm dutail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu_inn vdump dump_sense dutail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu_ldp pdump pdump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu_ldn vdump pdump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdu_dec vss vdump vss vss sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 1 pF holds the node through DAC switching
.ends ctdsm_bias_core
