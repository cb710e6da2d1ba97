* ctdsm feedback DAC

.subckt ctdsm_dac vdd vss x1p x1n vdump ib up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb

* NMOS reference, self-biased cascode
xrn_cas ib ndiode vss sky130_fd_pr__res_high_po_0p35 l=33 ; 0.3 V at 9.1 uA
xmn_dcas ndiode ib nd_mid vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; current density of the sink cascode
xmn_d1 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 5 units of 1.8 uA
xmn_d2 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d3 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d4 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_d5 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS line filter, bypassed in reset
xrn_filt1 ndiode nf_mid vss sky130_fd_pr__res_high_po_0p35 l=220 ; 400 kOhm in two halves
xrn_filt2 nf_mid ngate vss sky130_fd_pr__res_high_po_0p35 l=220
xmn_byp ndiode int_rst ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_filt1 vss ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 4 pF with the mirror gates
xcn_filt2 vss ngate vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* PMOS reference, fed by a copy of the NMOS diode
* The copy is cascoded from ib so that its drain sits at nd_mid. At ss_cold the PMOS gates sit
* near 0.45 V (|Vth| near 1.1 V), the copy cascode leaves saturation and the source gives about
* 2% less than the sink.
xmn_c1 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy, 5 units
xmn_c2 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c3 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c4 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_c5 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_ccas pcas ib nc_mid vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
xrp_cas pdiode pcas vss sky130_fd_pr__res_high_po_0p35 l=22 ; 0.2 V at 9.1 uA
* The source units run near 0.1 V of source-drain voltage, where 10 mV moves their current by
* about 2%. The diode cascode is narrower than the current ratio asks, so that pd_mid sits at psrc
* although its drain is 0.2 V further away.
xmp_dcas pdiode pcas pd_mid pd_mid sky130_fd_pr__pfet_01v8 w=2.85 l=0.5 ad=0.83 as=0.83 pd=7.08 ps=7.08
xmp_d1 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode, 5 units
xmp_d2 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_d3 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_d4 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_d5 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS line filter, bypassed in reset
xrp_filt1 pdiode pf_mid vss sky130_fd_pr__res_high_po_0p35 l=220
xrp_filt2 pf_mid pgate vss sky130_fd_pr__res_high_po_0p35 l=220
xmp_byp pdiode int_rstb pgate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_filt1 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
xcp_filt2 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* NMOS sink, 19 units against the 5 of the diode for 34.5 uA from 9.12 uA
xmn_u1 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u2 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u3 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u4 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u5 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u6 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u7 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u8 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u9 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u10 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u11 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u12 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u13 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u14 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u15 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u16 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u17 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u18 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_u19 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one cascode, shared drain keeps the switched node small
xmn_cas nout ib nsrc vss sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.5 ad=0.87 as=1.74 pd=3.58 ps=7.16

* PMOS source, 19 units against the 5 of the diode
xmp_u1 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u2 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u3 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u4 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u5 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u6 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u7 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u8 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u9 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u10 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u11 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u12 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u13 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u14 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u15 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u16 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u17 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u18 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u19 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* own well, no body effect on the cascode
xmp_cas pout pcas psrc psrc sky130_fd_pr__pfet_01v8 w=12 nf=2 l=0.5 ad=1.74 as=3.48 pd=6.58 ps=13.16

* steering switches
* The sink side uses thin-oxide NMOS, because nout sits low and sees a full gate drive.
* The source side uses native NMOS, because near 1.1 V at 1.62 V neither thin-oxide
* device has the overdrive to pass I_dac with a small drop.
xms_pup x1p up nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_pdn x1n dn nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_pdump vdump dump nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_nup pout up x1n vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xms_ndn pout dn x1p vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xms_ndump pout dump vdump vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* power-down clamps
xoff_ndiode ndiode pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_ngate ngate pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_nsrc nsrc pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pdiode pdiode pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pgate pgate pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_psrc psrc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ctdsm_dac
