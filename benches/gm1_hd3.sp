* first transconductor distortion at full scale

* supply, reference and controls
vsupply vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* full-scale sine, 0.3 V a pin, through 1 kOhm
vsp sp 0 sin(0.9 0.3 19.53125k)
vsn sn 0 sin(0.9 -0.3 19.53125k)
rsp sp vinp 1k
rsn sn vinn 1k

* outputs held at vcm to read the current
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* transconductor fed by the bias block, unused bias outputs into diode loads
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

.option reltol=1e-5 abstol=1e-13
.tran 25n 153.6u 51.2u 25n

.control
echo "running three periods, keeping the last two"
run
let iout = i(vx1n) - i(vx1p)
let gm_ac_us = (vecmax(iout) - vecmin(iout))/2/0.6*1e6/2
echo "gm1_large_signal_us = $&gm_ac_us"
linearize iout
set wr_singlescale
set wr_vecnames
wrdata gm1_hd3.txt iout
.endc
.end
