* ctdsm power-down current
.include circuits/ctdsm_core.spice
.include circuits/ctdsm.spice
.include build/seq/ctdsm_seq_gates.spice

* one modulator with the clock running, one stopped high, one stopped low
vsupply_run vdd_run 0 {vdd}
vsupply_high vdd_high 0 {vdd}
vsupply_low vdd_low 0 {vdd}
vdriver vdrv 0 {vdd}

* reference and input at mid scale
vref_source vref_s 0 1.2
rref vref_s vref 1k
vin_source in_s 0 0.9
rinp in_s vinp 1k
rinn in_s vinn 1k

* clocks through kit buffers
vclk_source clk_s 0 pulse(0 {vdd} 20n 300p 300p 48.53n 97.66n)
xclk clk_s 0 0 vdrv vdrv clk_run sky130_fd_sc_hd__buf_4
xhigh vdrv 0 0 vdrv vdrv clk_high sky130_fd_sc_hd__buf_4
xlow 0 0 0 vdrv vdrv clk_low sky130_fd_sc_hd__buf_4

* enable held low through a kit buffer
xen 0 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

xrun vdd_run 0 vinp vinn vref clk_run en dout_run valid_run ovr_run ctdsm
xhold_high vdd_high 0 vinp vinn vref clk_high en dout_high valid_high ovr_high ctdsm
xhold_low vdd_low 0 vinp vinn vref clk_low en dout_low valid_low ovr_low ctdsm

.save i(vsupply_run) i(vsupply_high) i(vsupply_low)
.tran 1n 2.5u

.control
run
rusage time
meas tran i_run avg i(vsupply_run) from=1.5u to=2.5u
meas tran i_high avg i(vsupply_high) from=1.5u to=2.5u
meas tran i_low avg i(vsupply_low) from=1.5u to=2.5u
let run_ua = -1e6 * i_run
let high_ua = -1e6 * i_high
let low_ua = -1e6 * i_low
compose cases values $&run_ua $&high_ua $&low_ua
let idle = vecmax(cases)
echo "clock_running_ua = $&run_ua"
echo "clock_high_ua = $&high_ua"
echo "clock_low_ua = $&low_ua"
echo "idle_ua = $&idle"
.endc
.end
