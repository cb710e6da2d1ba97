* ctdsm drawn core, netlist for LVS
* The same netlist as ctdsm_core.spice without its estimated wire loads, which the layout replaces.
.subckt ctdsm_core vdd vss vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb

* first integrator
xint1 vdd vss vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb ctdsm_int1

* feedback DAC
xdac vdd vss x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac

* pulse timing
xpulse vdd vss clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse

.ends ctdsm_core
