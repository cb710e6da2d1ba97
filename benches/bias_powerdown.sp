* ctdsm bias and DAC current in power-down

* the bias and the DAC on their own supply, the drivers and the first integrator on another
vsupply vdd_analog 0 {vdd}
vdrive vdd 0 {vdd}
vref_source vref_src 0 1.2
rref vref_src vref 1k
vin_source vin_src 0 0.9
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* sequencer outputs in power-down through kit drivers, clock running into the pulse generator
vpwr_source pwr_source 0 0
xpwr_b pwr_source 0 0 vdd vdd pwr_onb sky130_fd_sc_hd__inv_2
xpwr pwr_onb 0 0 vdd vdd pwr_on sky130_fd_sc_hd__inv_4
xrst_b pwr_source 0 0 vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xrst int_rstb 0 0 vdd vdd int_rst sky130_fd_sc_hd__inv_4
vclk clk_source 0 pulse(0 {vdd} 20n 300p 300p 48.53n 97.66n)
xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xq 0 0 0 vdd vdd q sky130_fd_sc_hd__buf_2
xqb vdd 0 0 vdd vdd qb sky130_fd_sc_hd__buf_2

xbias vdd_analog 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ ctdsm_bias
xdac vdd_analog 0 x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac
xpulse vdd 0 clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse
xint1 vdd 0 vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb ctdsm_int1

* stand-ins for the bias inputs of the other blocks
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_gres ib_gres ib_gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_sum ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Take the current from a transient, because a failed operating point turns silently into one.
.tran 1n 1.5u
.control
run
meas tran idle_avg avg i(vsupply) from=0.5u to=1.5u
let bias_dac_idle_ua = -1e6*idle_avg
echo "bias_dac_idle_ua = $&bias_dac_idle_ua"
.endc
.end
