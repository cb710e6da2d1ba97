* sequencer supply current while converting
.include build/seq/ctdsm_seq_gates.spice

* supplies: the drivers have their own
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* clock, enable and a bitstream at density 0.75 through kit buffers
vclk_source clk_s 0 pulse(0 {vdd} 20n 300p 300p 48.53n 97.66n)
xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4
ven_source en_s 0 pwl(0 0 100n 0 100.3n {vdd})
xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
vdout_source dout_s 0 pulse(0 {vdd} 25n 300p 300p 292.68n 390.64n)
xdout dout_s 0 0 vdrv vdrv dout sky130_fd_sc_hd__buf_2

* sequencer gates, outputs loaded as in ctdsm
xseq clk en dout pwr_on int_rst valid ovr vdd 0 ctdsm_seq
cpwr pwr_on 0 10f
crst int_rst 0 10f
cvalid valid 0 20f
covr ovr 0 20f

.tran 1n 4.5u

.control
run

* average over 20 cycles after valid
meas tran t_valid when v(valid)=0.9 rise=1
meas tran i_seq avg i(vsupply) from=2.5u to=4.453u
let seq_ua = -1e6 * i_seq
let valid_us = 1e6 * t_valid
echo "valid_us = $&valid_us"
echo "seq_ua = $&seq_ua"
.endc
.end
