* ctdsm_pulse delays td1 and td2

* supplies
vdd vdd 0 {vdd}
vdd_pulse vdd_pulse 0 {vdd}
vthr vthr 0 0.599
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

* ramp bias at its typical value
iramp vdd ib_ramp 6.163u

xdut vdd_pulse 0 clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse

* second copy fed by the bias block, so that td2 follows the resistor and its PTAT share
vref vref_source 0 1.2
rref vref_source vref 1k
xbias vdd 0 vref pwr_on pwr_onb 0 bias_vcm bias_vthr bias_vdump bias_int1 bias_int2 bias_gres bias_sum bias_dac bias_ramp ctdsm_bias
xload vdd bias_vcm bias_vthr bias_vdump bias_int1 bias_int2 bias_gres bias_sum bias_dac bias_load
xdut_bias vdd 0 clk q qb bias_ramp bias_vthr pwr_on pwr_onb up2 upb2 dn2 dnb2 dump2 dumpb2 ctdsm_pulse

* stand-ins for the other blocks fed by the bias
.subckt bias_load vdd vcm vthr vdump int1 int2 gres sum dac
xd1 int1 int1 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=4 l=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd2 int2 int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdg gres gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds sum sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdd dac dac 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvcm vcm 0 300f
cvthr vthr 0 100f
cdump vdump 0 200f
idump vdump 0 1u
.ends

* switch gates of the DAC
cup up 0 4f
cupb upb 0 4f
cdn dn 0 4f
cdnb dnb 0 4f
cdump dump 0 6f
cdumpb dumpb 0 6f
cup2 up2 0 4f
cupb2 upb2 0 4f
cdn2 dn2 0 4f
cdnb2 dnb2 0 4f
cdump2 dump2 0 6f
cdumpb2 dumpb2 0 6f

.csparam half={vdd/2}

* cap the step at 50 ps for the delay edges
.tran 20p 800n 0 50p
.control
save v(clk) v(dump) v(up) v(dn) v(up2) v(dn2) v(bias_ramp) v(bias_vthr) i(vdd_pulse)
run
meas tran t_edge when v(clk)=half rise=6
let drive = v(up) + v(dn)
meas tran t_start when drive=half rise=6
meas tran t_end when drive=half fall=6
meas tran q_supply integ i(vdd_pulse) from=210.66n to=795.62n
let drive_bias = v(up2) + v(dn2)
meas tran t_start_bias when drive_bias=half rise=6
meas tran t_end_bias when drive_bias=half fall=6
let td1_ns = (t_start - t_edge)*1e9
let td2_ns = (t_end - t_start)*1e9
let idd_ua = -q_supply/(795.62n-210.66n)*1e6
let td2_bias_ns = (t_end_bias - t_start_bias)*1e9
echo "td1_ns = $&td1_ns"
echo "td2_ns = $&td2_ns"
echo "idd_ua = $&idd_ua"
echo "td2_bias_ns = $&td2_bias_ns"
.endc
.end
