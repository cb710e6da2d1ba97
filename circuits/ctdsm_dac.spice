* ctdsm feedback DAC

.subckt ctdsm_dac vdd vss x1p x1n vdump ib up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb

* NMOS reference, self-biased cascode
* Every mirror unit is 50 um2 (NMOS) or 56 um2 (PMOS) at about 0.3 V of overdrive, for the charge
* mismatch and the flicker noise.
xrn_cas ib ndiode vss sky130_fd_pr__res_high_po_0p35 l=50 ; 0.5 V at 9.86 uA, keeps the sink units saturated
xmn_dcas ndiode ib nd_mid vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98 ; current density of the sink cascode
xmn_d1 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_d2 nd_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS line filter, bypassed until 0.45 us after reset
* The filter resistance is a PMOS pseudo-resistor in weak inversion, biased by a replica 760 times wider
* at 0.05 uA, about 800 MOhm against 5 pF (pole near 40 Hz). Only gates and PMOS terminals in a well tied
* to ngate touch the filtered node, so no junction leakage sets its level. One 3.4 pF capacitor, not two,
* so that the line settles within reset.
xmn_nrs1 nrep_ns1 ndiode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.05 uA replica bias
xmn_nrs2 nrep_ns2 ndiode nrep_ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_nrs3 nrep_ns3 ndiode nrep_ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn_nrs4 nrep_n ndiode nrep_ns3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_nrep nrep_n nrep_n ndiode ndiode sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_nres1 ndiode nrep_n nres1 ngate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_nres2 nres1 nrep_n nres2 ngate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_nres3 nres2 nrep_n nres3 ngate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_nres4 nres3 nrep_n ngate ngate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_nbyp ndiode bypass_b ngate ngate sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; own well at ngate, conducts at 0.8 V
xcn_filt1 vss ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 3.4 pF

* PMOS reference, fed by a copy of the NMOS diode
xmn_c1 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_c2 nc_mid ndiode vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_ccas pcas ib nc_mid vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
xrp_cas pdiode pcas vss sky130_fd_pr__res_high_po_0p35 l=33 ; 0.3 V, keeps the source units saturated
xmp_dcas pdiode pcas pd_mid pd_mid sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; current density of the source cascode
xmp_d1 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_d2 pd_mid pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS line filter, bypassed until 0.45 us after reset
* The pseudo-resistor's gate sits on pcas, 0.3 V below pdiode, which settles with the diode. A replica
* fed by a few tens of nA took microseconds to settle and moved pgate through the channel capacitance
* after the bypass opened.
xmp_pres1 pdiode pcas pres1 pgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pres2 pres1 pcas pres2 pgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pres3 pres2 pcas pres3 pgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pres4 pres3 pcas pgate pgate sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp_pbyp pdiode bypass_b pgate pgate sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; own well at pgate, conducts down to 0.6 V
xcp_filt1 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 3.4 pF

* NMOS sink, 7 units against the 2 of the diode for 34.5 uA from 9.86 uA
xmn_u1 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u2 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u3 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u4 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u5 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u6 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_u7 nsrc ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one cascode, shared drain keeps the switched node small
xmn_cas nout ib nsrc vss sky130_fd_pr__nfet_01v8 w=6 nf=2 l=0.5 ad=0.87 as=1.74 pd=6.58 ps=13.16

* PMOS source, 7 units against the 2 of the diode
xmp_u1 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u2 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u3 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u4 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u5 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u6 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_u7 psrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* own well, no body effect on the cascode
xmp_cas pout pcas psrc psrc sky130_fd_pr__pfet_01v8_lvt w=12 nf=2 l=0.5 ad=1.74 as=3.48 pd=12.58 ps=25.16

* steering switches
* The sink side uses thin-oxide NMOS, because nout sits low and sees a full gate drive.
* The source side uses native NMOS, because near 1.1 V at 1.62 V neither thin-oxide
* device has the overdrive to pass I_dac with a small drop.
xms_pup x1p up nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_pdn x1n dn nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_pdump vdump dump nout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_nup pout up x1n vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms_ndn pout dn x1p vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms_ndump pout dump vdump vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bypass release, 0.45 us after reset
* The reference lines are still settling when reset falls, so the filters take their level later. The
* hold node charges at once when reset rises and decays through the resistor after it falls.
xhold_up hold int_rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_r hold int_rst vss sky130_fd_pr__res_high_po_0p35 l=600 ; 600 kOhm, no current outside the decay
xhold_c vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.85 pF
xhold_invp bypass_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, little current while hold passes the threshold
xhold_invn bypass_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbyp_c vss bypass_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; slow edge, so the bypass channel empties into the diode side

* power-down clamps
* The filtered gates get no clamp of their own, to keep junctions off them. Their pseudo-resistors
* follow the clamped diode nodes, and the cascodes (gate at ib) cut the units.
xoff_ndiode ndiode pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_nsrc nsrc pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_nrep nrep_n pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_pdiode pdiode pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_psrc psrc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ctdsm_dac
