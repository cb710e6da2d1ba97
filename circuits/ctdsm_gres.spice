* ctdsm resonator transconductor

.subckt ctdsm_gres vdd vss x2p x2n x1p x1n ib pwr_on pwr_onb

* bias input, 1.97 uA
xib ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 nf=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.25 uA a finger

* split tails
xtail_p sp ib vss vss sky130_fd_pr__nfet_01v8 w=3 nf=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.74 uA
xtail_n sn ib vss vss sky130_fd_pr__nfet_01v8 w=3 nf=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* native pair, x2p on the side that feeds x1p
* A rising x2p draws more of fold_p's current, so less reaches x1p and the loop closes with
* negative sign around the two integrators.
xin_p fold_p x2p sp vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion, 2/gm about 90 kOhm
xin_n fold_n x2n sn vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, 1.03 uS with the pair
xrd_p sp rd_mid vss sky130_fd_pr__res_high_po_0p35 l=368 ; 425 kOhm
xrd_n rd_mid sn vss sky130_fd_pr__res_high_po_0p35 l=368

* folding sources
xtop_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.24 uA, weak inversion keeps the drop small
xtop_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current divider, one unit to x1 and nine to vss
* Long cascodes hold the split at 1:9 although their drains sit 0.9 V apart.
xdiv_p x1p vbc fold_p vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 of the signal current
xdiv_n x1n vbc fold_n vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_p vss vbc fold_p vdd sky130_fd_pr__pfet_01v8 w=9 nf=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; nine units
xdump_n vss vbc fold_n vdd sky130_fd_pr__pfet_01v8 w=9 nf=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* folding source bias
xbp_sink vbp ib vss vss sky130_fd_pr__nfet_01v8 w=5 nf=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.24 uA
xbp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 nf=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* divider gate bias
* The replica diode runs at the divider's current density, so the fold nodes sit one resistor drop
* (0.3 V) below vdd at every corner and the folding sources stay saturated at 1.62 V.
xbc_res vdd bc_a vss sky130_fd_pr__res_high_po_0p35 l=600 ; 600 kOhm
xbc_diode vbc vbc bc_a vdd sky130_fd_pr__pfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.05 uA a unit, as the divider
xbc_sink vbc ib vss vss sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.49 uA

* wire estimates
cwire_x1p x1p vss 10f
cwire_x1n x1n vss 10f

* power-down clamps
xoff_ib ib pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbp vbp pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbc vbc pwr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_sp sp pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_sn sn pwr_onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctdsm_gres
