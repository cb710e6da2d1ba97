* first integrator in-band noise estimate

* supply and references
vsupply vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* input at mid-scale through the source impedances, excited on vinp alone
vsp sp 0 dc 0.9 ac 1
vsn sn 0 dc 0.9 ac 0
rsp sp vinp 1k
rsn sn vinn 1k

* bias and integrator, unused bias outputs into diode loads
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias
xint vdd 0 vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb ctdsm_int1
xload ib_int2 ib_gres ib_sum ib_dac ib_ramp unused_bias_load

.subckt unused_bias_load int2 gres sum dac ramp
xd_int2 int2 int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd_gres gres gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_sum sum sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd_dac dac dac 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=4 l=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd_ramp ramp ramp 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=4 l=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
.ends unused_bias_load

* The KLU solver returns wrong noise densities, so this deck uses the sparse solver.
.option sparse

.control
echo "running .noise of int1 from 200 Hz to 80 kHz"
noise v(x1p,x1n) vsp dec 50 200 80k

* integrate the input-referred density, and compare with the total of ngspice
* The figure is an estimate, as every .noise figure of a clocked circuit is.
setplot noise1
let power = inoise_spectrum^2
let cumulative = integ(power)
let uvrms = sqrt(cumulative[length(cumulative) - 1])*1e6
echo "int1_noise_uvrms = $&uvrms"
let at_2k = inoise_spectrum[50]*1e9
let at_20k = inoise_spectrum[100]*1e9
echo "input noise $&at_2k nV/rtHz at 2 kHz, $&at_20k nV/rtHz at 20 kHz"
setplot noise2
let total_uvrms = inoise_total*1e6
echo "ngspice total $&total_uvrms uVrms"
.endc
.end
