* ctdsm pulse generator

.subckt ctdsm_pulse vdd vss clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb

* ramp bias, self-biased cascode mirrors from ib_ramp
* Every PMOS on pbias and the detector pair is lvt, because a regular PMOS needs about 1.3 V of
* gate drive at ss_cold, which leaves the cascode mirror and the detector tail in triode at 1.62 V.
* 64 um2 units, so the ramp current matches within about 0.5 %
xmn_ref nmid0 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_refc nbias ib_ramp nmid0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.3 V cascode offset at 6 uA
xrn_ref ib_ramp nbias vss sky130_fd_pr__res_high_po_0p35 l=54
xmn_fold nmid1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_foldc pcas ib_ramp nmid1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6 uA unit of every PMOS source
xmp_ref pmid0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* quarter of xmp_rampc, so that pmid0 sits at pmid1 and the ramp gets four full units
xmp_refc pbias pcas pmid0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.3 V cascode offset at 6 uA
xrp_ref pbias pcas vss sky130_fd_pr__res_high_po_0p35 l=54

* ramp current, four units for 24 uA
* 24 uA in all, td2 jitter
xmp_ramp1 pmid1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_ramp2 pmid1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_ramp3 pmid1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_ramp4 pmid1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow drain, little vdd-referred C on the ramp
xmp_rampc ramp pcas pmid1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp capacitor
* The NMOS gate capacitance rises about 30 % from -40 to 105 C on the way to vthr, and the PMOS
* capacitance (well tied to vss) falls about 24 %. Their area ratio of 0.35 makes the charge per
* pulse fall with Gm1 (about -850 ppm/K), which holds the density gain flat without a PTAT share.
* The ratio and the size are set on the extracted core, whose wiring adds about 50 fF to the ramp
* and whose detector takes about 6 ns of td2 at tt, so the schematic alone gives a shorter pulse.
* 52 um2 NMOS gate
xcn_ramp1 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.28 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn_ramp2 vss ramp vss vss sky130_fd_pr__nfet_01v8 w=8 l=3.28 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 150 um2 PMOS
xcp_ramp1 vss ramp vss vss sky130_fd_pr__pfet_01v8 w=8 l=6.24 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp_ramp2 vss ramp vss vss sky130_fd_pr__pfet_01v8 w=8 l=6.24 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp_ramp3 vss ramp vss vss sky130_fd_pr__pfet_01v8 w=8 l=6.24 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ramp reset
* The ramp is held until delay_clock falls, so the detector and the latch's clear stay asserted for the
* rest of the clock's high phase. Where td2 outlasts that phase, the delay cell still holds the clear for
* 1.8 ns at ff_cold. The reset releases at once when a pulse starts, so neither delay enters td2.
xdly_reset pulse_b vss vss vdd vdd pulse_late_b sky130_fd_sc_hd__dlygate4sd3_1
xand_reset pulse_b pulse_late_b delay_b vss vss vdd vdd ramp_reset sky130_fd_sc_hd__and3_1
* empties 2.4 pC within 6 ns
xmn_reset ramp ramp_reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold detector
* The detector's delay rises with temperature at tt and ff but not at ss, so every ns of it spreads
* the gain's temperature coefficient over the corners by about 30 ppm/K. It is kept short for that.
* 24 uA tail
xmp_tail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_tail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_tail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_tail4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um2 pair; a wider pair loads the ramp with a gate capacitance of the wrong temperature slope
xmp_inramp detect_a ramp tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_inthr detect_b vthr tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long loads for matching
xmn_loada detect_a detect_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_loadb detect_b detect_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* detect_b sits near 0.2 V until the ramp passes vthr, and a low-threshold device with little gate
* capacitance trips near 0.7 V, where a copy of the loads needed about 1 V.
xmn_gain detect_c detect_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12 uA, flows only while tripped
xmp_gain1 detect_c pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_gain2 detect_c pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinv_clear detect_c vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
xnor_reset clear pwr_onb vss vss vdd vdd reset_b sky130_fd_sc_hd__nor2_1

* clock gate and td1 ramp
xnand_clock clk pwr_on vss vss vdd vdd clock_b sky130_fd_sc_hd__nand2_1
* 6 uA, td1 tracks the ramp bias
xmp_delay pmid2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_delays delay_ramp clock_b pmid2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_delays delay_ramp clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* td1 near 8 ns
xcn_delay1 vss delay_ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_delay2 vss delay_ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_delay1 delay_ramp vss vss vdd vdd delay_b sky130_fd_sc_hd__inv_1
xinv_delay2 delay_b vss vss vdd vdd delay_clock sky130_fd_sc_hd__inv_1

* pulse latch, set by the td1 edge and cleared by the detector
* Two reset-dominant NOR latches replace the kit flop, whose master-to-slave hand-over lasts about
* 100 ps. The arm latch is set while delay_clock is low and cleared with the pulse, so a delay_clock
* still high after td2 cannot start a second pulse.
xinv_reset reset_b vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xnor_arm_hold delay_b armed vss vss vdd vdd arm_hold_n sky130_fd_sc_hd__nor2_1
xnor_arm arm_hold_n reset vss vss vdd vdd armed sky130_fd_sc_hd__nor2_1
xand_set delay_clock armed vss vss vdd vdd set sky130_fd_sc_hd__and2_1
xnor_pulse_hold set pulse vss vss vdd vdd pulse_hold_n sky130_fd_sc_hd__nor2_1
xnor_pulse pulse_hold_n reset vss vss vdd vdd pulse sky130_fd_sc_hd__nor2_1
xinv_pulse pulse vss vss vdd vdd pulse_b sky130_fd_sc_hd__inv_1

* steering drives
* The switch that turns on leads the one that turns off by the pulse_late delay,
* so the DAC current always has a path.
xbuf_late1 pulse vss vss vdd vdd pulse_mid sky130_fd_sc_hd__buf_1
xbuf_late2 pulse_mid vss vss vdd vdd pulse_late sky130_fd_sc_hd__buf_1
xor_any pulse pulse_late vss vss vdd vdd pulse_any sky130_fd_sc_hd__or2_1
xnand_up q pulse_any vss vss vdd vdd upb sky130_fd_sc_hd__nand2_1
xinv_up upb vss vss vdd vdd up sky130_fd_sc_hd__inv_1
xnand_dn qb pulse_any vss vss vdd vdd dnb sky130_fd_sc_hd__nand2_1
xinv_dn dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_1
xnand_dump pulse pulse_late vss vss vdd vdd dump sky130_fd_sc_hd__nand2_1
xinv_dump dump vss vss vdd vdd dumpb sky130_fd_sc_hd__inv_1

* power-down clamps
xmn_offn nbias pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_offp pbias pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_offb detect_b pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_offc detect_c pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ctdsm_pulse
