* ctdsm modulator top
.subckt ctdsm vdd vss vinp vinn vref clk en dout valid ovr

* drawn core: first integrator, DAC and pulse generator
xcore vdd vss vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb ctdsm_core

* loop filter and quantiser
xint2 vdd vss x1p x1n x2p x2n vcm ib_int2 int_rst int_rstb pwr_on pwr_onb ctdsm_int2
xgres vdd vss x2p x2n x1p x1n ib_gres pwr_on pwr_onb ctdsm_gres
xsum vdd vss x1p x1n x2p x2n vsp vsn vcm ib_sum pwr_on pwr_onb ctdsm_sum
xcomp vdd vss vsp vsn clk pwr_on q qb ctdsm_comp

* references and bias currents
xbias vdd vss vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ ctdsm_bias

* sequencer
xseq clk en q seq_pwr_on seq_int_rst valid ovr vdd vss ctdsm_seq

* control drivers
xpwr seq_pwr_on vss vss vdd vdd pwr_onb sky130_fd_sc_hd__inv_2
xpwrb pwr_onb vss vss vdd vdd pwr_on sky130_fd_sc_hd__inv_4
xrst seq_int_rst vss vss vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xrstb int_rstb vss vss vdd vdd int_rst sky130_fd_sc_hd__inv_4

* output driver
xdout q vss vss vdd vdd dout sky130_fd_sc_hd__buf_4

* wire estimates: control lines run across the macro
cw_pwr pwr_on vss 20f
cw_pwrb pwr_onb vss 20f
cw_rst int_rst vss 20f
cw_rstb int_rstb vss 20f
cw_q q vss 5f
cw_qb qb vss 5f

* wire estimates: loop nodes and references between blocks
cw_x1p x1p vss 20f
cw_x1n x1n vss 20f
cw_x2p x2p vss 15f
cw_x2n x2n vss 15f
cw_vsp vsp vss 5f
cw_vsn vsn vss 5f
cw_vcm vcm vss 30f
cw_vthr vthr vss 10f
cw_vdump vdump vss 20f
cw_ib_int1 ib_int1 vss 10f
cw_ib_int2 ib_int2 vss 10f
cw_ib_gres ib_gres vss 10f
cw_ib_sum ib_sum vss 10f
cw_ib_dac ib_dac vss 10f
cw_ib_ramp ib_ramp vss 10f

.ends ctdsm
