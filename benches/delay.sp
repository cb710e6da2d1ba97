* ctdsm_pulse delays td1 and td2

* supplies
vdd vdd 0 {vdd}
vdd_pulse vdd_pulse 0 {vdd}
vthr vthr 0 0.6
von pwr_on 0 {vdd}
vonb pwr_onb 0 0

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 48.63n 97.66n)
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, q toggles 3 ns after each edge
vpat pattern_source 0 pulse(0 {vdd} 23n 200p 200p 97.46n 195.32n)
rpat pattern_source pattern 100
xinv_qb pattern 0 0 vdd vdd qb sky130_fd_sc_hd__inv_1
xinv_q qb 0 0 vdd vdd q sky130_fd_sc_hd__inv_1

* ramp bias stand-in
iramp vdd ib_ramp 6u

xdut vdd_pulse 0 clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse

* switch gates of the DAC
cup up 0 4f
cupb upb 0 4f
cdn dn 0 4f
cdnb dnb 0 4f
cdump dump 0 6f
cdumpb dumpb 0 6f

.csparam half={vdd/2}

* cap the step, gear integration stops at the second clock edge
.tran 20p 800n 0 50p
.control
save v(clk) v(dump) v(up) v(dn) v(xdut.ramp) v(xdut.pulse) i(vdd_pulse)
run
meas tran t_edge when v(clk)=half rise=6
let drive = v(up) + v(dn)
meas tran t_start when drive=half rise=6
meas tran t_end when drive=half fall=6
meas tran q_supply integ i(vdd_pulse) from=210.66n to=795.62n
let td1_ns = (t_start - t_edge)*1e9
let td2_ns = (t_end - t_start)*1e9
let idd_ua = -q_supply/(795.62n-210.66n)*1e6
echo "td1_ns = $&td1_ns"
echo "td2_ns = $&td2_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
