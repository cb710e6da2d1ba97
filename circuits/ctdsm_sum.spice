* ctdsm feed-forward summer

.subckt ctdsm_sum vdd vss x1p x1n x2p x2n vsp vsn vcm ib pwr_on pwr_onb
xcore vdd vss x1p x1n x2p x2n vsp vsn vcm ib pwr_on pwr_onb ap an ap an cmd cmd ctdsm_sum_core
.ends ctdsm_sum

* summer core
* The joints from the summing nodes to the OTA gates and from the common-mode detector to the CMFB gate
* are ports, so that the loop testbench can open both loops at a gate without a copy of this circuit.
.subckt ctdsm_sum_core vdd vss x1p x1n x2p x2n vsp vsn vcm ib pwr_on pwr_onb ap an gp gn cmd cms

* bias from ib, clamped in power-down
xbias_n ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA, 0.5 uA per 1 um finger
xbias_off ib pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsrc_ref psrc_tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, one unit tail
xsrc_casc psrc vcm psrc_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; copy of a unit input device
xsrc_diode psrc psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xsrc_off psrc pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feed-forward transconductors, two units from x1 and three from x2
xg1a vdd vss x1p x1n ap an ib ctdsm_sum_unit
xg1b vdd vss x1p x1n ap an ib ctdsm_sum_unit
xg2a vdd vss x2p x2n ap an ib ctdsm_sum_unit
xg2b vdd vss x2p x2n ap an ib ctdsm_sum_unit
xg2c vdd vss x2p x2n ap an ib ctdsm_sum_unit

* return the unit bias current at the summing nodes
* The source diode is fed through a copy of a unit input device with its gate at vcm, so that its
* reference tail sees the drain voltage of the unit tails. Any difference flows through the feedback
* resistors and moves the summing nodes away from the output common mode.
xsrc_p ap psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=5 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA, five unit tails
xsrc_n an psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 nf=5 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* feedback resistors
xrf_p vsp ap vss sky130_fd_pr__res_high_po_0p35 l=100 ; 100 kOhm, vs peak 0.8 V differential
xrf_n vsn an vss sky130_fd_pr__res_high_po_0p35 l=100
xcf_p vsp ap sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, closed-loop pole near 40 MHz
xcf_n vsn an sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
cwire_ap ap vss 5f ; wire estimate
cwire_an an vss 5f ; wire estimate

* OTA
xota_tail tail ib vss vss sky130_fd_pr__nfet_01v8 w=32 nf=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 16 uA, twice the peak feedback current
xota_inp vsp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 nf=2 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt keeps the tail saturated at ss_cold
xota_inn vsn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 nf=2 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_ldp vsp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 uA, four CMFB diodes
xota_ldn vsn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xota_fixp vsp psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fixed 4 uA halves the CMFB loop gain
xota_fixn vsn psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 nf=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_vsp vsp vss 5f ; wire estimate
cwire_vsn vsn vss 5f ; wire estimate

* output common-mode detector
xcm_p vsp cmd vss sky130_fd_pr__res_high_po_0p35 l=100
xcm_n vsn cmd vss sky130_fd_pr__res_high_po_0p35 l=100
xcm_cp vsp cmd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF, cancels the detector pole in the CMFB loop
xcm_cn vsn cmd sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* CMFB amplifier into the load diode
xcmfb_tail cmtail ib vss vss sky130_fd_pr__nfet_01v8 w=4 nf=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xcmfb_sense vdd cms cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_ref cmfb vcm cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmfb_diode cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA, mirror 1:4
xcmfb_off cmfb pwr_on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode loop compensation
* The Miller capacitors split the output pole from the load mirror pole, which left the common-mode
* loop 34 degrees at tt without them. The mirror gate carries no differential signal, so the
* differential loop sees only 40 fF more on each output.
xcc_p vsp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF, 74 degrees at tt, 73 at ff_cold
xcc_n vsn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* hold the outputs high in power-down
* With the outputs at vdd, the off lvt loads and sources see no drain voltage. Held low, they leaked
* 0.15 uA at ff and 105 C.
xout_offp vsp pwr_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_offn vsn pwr_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctdsm_sum_core

* degenerated transconductor unit
.subckt ctdsm_sum_unit vdd vss inp inn outp outn ib
xin_p outp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion, small summing-node load
xin_n outn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdeg sp sn vss sky130_fd_pr__res_high_po_0p35 l=600 ; 600 kOhm, 0.8 uA at 0.5 V differential
xtail_p sp ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA a side
xtail_n sn ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctdsm_sum_unit
