* ctdsm bias

.subckt ctdsm_bias vdd vss vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
xcore vdd vss vref pwr_on pwr_onb vcm vthr ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp vdump vdump dnode dnode
+ ctdsm_bias_core
.ends ctdsm_bias

* bias core
* The feedback joints of the dump buffer (vdump to dump_sense) and the reference amplifier (dnode to
* dsense) are ports, so that a loop testbench can open each loop at a gate without a copy of this circuit.
.subckt ctdsm_bias_core vdd vss vref pwr_on pwr_onb vcm vthr ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ vdump dump_sense dnode dsense

* PTAT reference, 2 uA a branch
xbm_n1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion
xbm_n2 pgate ngate bms vss sky130_fd_pr__nfet_01v8 w=64 nf=8 l=2 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; K = 8
xbm_r bms vss vss sky130_fd_pr__res_high_po_0p35 l=37 ; n Vt ln 8 over 2 uA
xbm_p1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 2 uA in 1 um fingers
xbm_p2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16

* start-up kick, released once ngate rises
xsu_en su_top pwr_onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_pu su ngate su_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, off once ngate is up
xsu_pd su ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_kick pgate su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu_off su pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps
xoff_pgate pgate pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_ngate ngate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_nbias nbias pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_dgate dgate pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_dout dout pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_dmirror dmirror pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_pdump pdump pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_vdump vdump pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PTAT outputs, one 1 um finger per uA
xout_int2 ib_int2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=5 l=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 ; 5 uA
xout_gres ib_gres pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 2 uA
xout_sum ib_sum pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=5 l=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 ; 5 uA

* NMOS bias line
xnb_feed nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit

* reference taps from vref, 3 uA, cut in power-down
xdiv1 vref vcm vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv2 vcm vthr vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv3 vthr vq vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv4 vq vdiv vss sky130_fd_pr__res_high_po_0p35 l=100
xdiv_sw vdiv pwr_on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.1% of the divider
xdec_vcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 130 fF against gate kickback
xdec_vthr vss vthr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdec_vq vss vq vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC, first integrator and ramp reference, vref/4 across res_high_po_1p41
* The pair is lvt in its own well, because at ss_cold a regular PMOS at 0.3 V of input would leave
* the tail no headroom.
xdr_tail dtail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 2 uA
xdr_inp dmirror vq dtail dtail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 128 um2, offset well below 0.5% of 0.3 V
xdr_inn dout dsense dtail dtail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdr_ldp dmirror dmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; near weak inversion, below the follower gate
xdr_ldn dout dmirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr_comp vdd dzero vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; dominant pole, 0.5 pF in inversion
xdr_zero dout dzero vss sky130_fd_pr__res_high_po_0p35 l=100 ; zero near the crossover
* The native follower conducts with its gate at 0 V, so its drain is switched off in power-down.
xdr_switch dgate pwr_on dfollow vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdr_follow dfollow dout dnode vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, lifts dout above the load gates
xdr_res dnode vss vss sky130_fd_pr__res_high_po_1p41 l=162 ; 37.5 kOhm, 8 uA at 0.3 V
xdr_diode dgate dgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=8.4 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 100 um2, strong inversion
xout_int1 ib_int1 dgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=8.4 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; 10 uA
xout_ramp ib_ramp dgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.3 l=8.4 ad=2.7 as=2.7 pd=19.18 ps=19.18 ; all of ib_ramp, 6.2 uA
xout_dac ib_dac dgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.07 l=8.4 ad=4.08 as=4.08 pd=28.72 ps=28.72 ; 9.37 uA, I_dac / 3.5, sets the half-scale density to about 0.737

* dump buffer, unity follower of vcm
* The DAC dumps 34.5 uA from each side into vdump, and at wake-up its source and sink reach their
* levels at different times. The tail is 16 uA so that the buffer holds vdump through most of that.
xdu_tail dutail nbias vss vss sky130_fd_pr__nfet_01v8 w=32 nf=16 l=2 ad=4.64 as=5.22 pd=36.6 ps=41.2 ; 16 uA
xdu_inp pdump vcm dutail vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.5 ad=4.64 as=5.8 pd=34.3 ps=42.9
xdu_inn vdump dump_sense dutail vss sky130_fd_pr__nfet_01v8 w=32 nf=8 l=0.5 ad=4.64 as=5.8 pd=34.3 ps=42.9
xdu_ldp pdump pdump vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=8 l=1 ad=2.32 as=2.9 pd=18.3 ps=22.9
xdu_ldn vdump pdump vdd vdd sky130_fd_pr__pfet_01v8 w=16 nf=8 l=1 ad=2.32 as=2.9 pd=18.3 ps=22.9
xdu_dec vss vdump vss vss sky130_fd_pr__nfet_01v8 w=12 nf=2 l=10 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 1 pF takes the switching edges
.ends ctdsm_bias_core
