* ctdsm drawn core
.subckt ctdsm_core vdd vss vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb

* first integrator
xint1 vdd vss vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb ctdsm_int1

* feedback DAC
xdac vdd vss x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac

* pulse timing
xpulse vdd vss clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse

* wire estimates: steering drives from the pulse generator to the DAC
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
cw_dump dump vss 6f
cw_dumpb dumpb vss 6f

.ends ctdsm_core
