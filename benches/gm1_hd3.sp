* first transconductor distortion at full scale

* supplies and bias
vsupply vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 10u
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}
vcm vcm 0 0.9

* full-scale sine, 0.3 V a pin, through 1 kOhm
vsp sp 0 sin(0.9 0.3 19.53125k)
vsn sn 0 sin(0.9 -0.3 19.53125k)
rsp sp vinp 1k
rsn sn vinn 1k

* outputs held at vcm to read the current
vx1p x1p 0 0.9
vx1n x1n 0 0.9
xint vdd 0 vinp vinn x1p x1n vcm ib int_rst int_rstb pwr_on pwr_onb ctdsm_int1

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
