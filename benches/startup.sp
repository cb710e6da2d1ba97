* bias start-up from zero state and after a supply ramp
.include circuits/ctdsm_core.spice
.param period=97.66n

* enable at 100 ns with the supply up, zero state
vdd_en vdd_en 0 {vdd}
ven en_src 0 pwl(0 0 100n 0 100.5n {vdd})
ren en_src pwr_en 1k
vref_en vref_en_src 0 1.2
rref_en vref_en_src vref_en 1k
xen vdd_en vref_en pwr_en clk_en en_vcm en_vthr en_vdump analog_blocks

* supply ramp from zero over 1 us, pwr_on following the supply
* The bandgap output ramps with the supply and reaches 1.2 V with it, so settling is timed from the end
* of the ramp, when every input of the bias has stopped moving.
vdd_ramp vdd_ramp 0 pwl(0 0 100n 0 1.1u {vdd})
vref_ramp vref_ramp_src 0 pwl(0 0 100n 0 1.1u 1.2)
rref_ramp vref_ramp_src vref_ramp 1k
rpwr_ramp vdd_ramp pwr_ramp 1k
xrp vdd_ramp vref_ramp pwr_ramp clk_rp rp_vcm rp_vthr rp_vdump analog_blocks

* oscillator clock through a kit buffer, running through the wake-up as on the chip
vclk_source clk_s 0 pulse(0 {vdd} 20n 300p 300p {period/2-300p} {period})
xclk_en clk_s 0 0 vdd_en vdd_en clk_en sky130_fd_sc_hd__buf_4
xclk_rp clk_s 0 0 vdd_ramp vdd_ramp clk_rp sky130_fd_sc_hd__buf_4

* every block that the bias feeds, as in ctdsm, with the sequencer held in wake-up
* The sequencer asserts pwr_on and holds int_rst through the wake-up, so pwr_on comes from the bench and
* int_rst from vdd, each through the control drivers of ctdsm. Zero-volt sources in each bias line give
* the currents that the blocks draw, and one in the bias supply its own current.
.subckt analog_blocks vdd vref pwr_en clk vcm vthr vdump
xpwr pwr_en 0 0 vdd vdd pwr_onb sky130_fd_sc_hd__inv_2
xpwrb pwr_onb 0 0 vdd vdd pwr_on sky130_fd_sc_hd__inv_4
xrst vdd 0 0 vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xrstb int_rstb 0 0 vdd vdd int_rst sky130_fd_sc_hd__inv_4

* input at zero, 0.9 V common mode through 1 kOhm
vin in_s 0 0.9
rinp in_s vinp 1k
rinn in_s vinn 1k

* bias and its lines
vmb vdd vdd_bias 0
xbias vdd_bias 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ ctdsm_bias
vm1 ib_int1 int1 0
vm2 ib_int2 int2 0
vmg ib_gres gres 0
vms ib_sum sum 0
vmd ib_dac dac 0
vmr ib_ramp ramp 0

* drawn core, loop filter and quantiser
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump int1 dac ramp vthr int_rst int_rstb pwr_on pwr_onb
+ ctdsm_core
xint2 vdd 0 x1p x1n x2p x2n vcm int2 int_rst int_rstb pwr_on pwr_onb ctdsm_int2
xgres vdd 0 x2p x2n x1p x1n gres pwr_on pwr_onb ctdsm_gres
xsum vdd 0 x1p x1n x2p x2n vsp vsn vcm sum pwr_on pwr_onb ctdsm_sum
xcomp vdd 0 vsp vsn clk pwr_on q qb ctdsm_comp
.ends

* Use Gear integration, because trapezoidal ringing in the diode currents outlives every edge and is
* only cleared at the next breakpoint, which reads as a late excursion.
.option method=gear
.tran 1n 3.1u 0 5n uic
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
run

* write the bias lines for their cycle means
wrdata startup.txt v(clk_s) i(vref_en) i(v.xen.vmb)
+ v(en_vcm) v(en_vthr) v(en_vdump) i(v.xen.vm1) i(v.xen.vm2) i(v.xen.vmg) i(v.xen.vms) i(v.xen.vmd) i(v.xen.vmr)
+ v(rp_vcm) v(rp_vthr) v(rp_vdump) i(v.xrp.vm1) i(v.xrp.vm2) i(v.xrp.vmg) i(v.xrp.vms) i(v.xrp.vmd) i(v.xrp.vmr)
.endc
.end
