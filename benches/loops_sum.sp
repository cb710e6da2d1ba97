* summer and bias loop gains

* supplies and references
vdd vdd 0 {vdd}
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vcm vcm 0 0.9
vclk clk 0 0

* integrator outputs at their common mode
vx1 x1s 0 0.9
vx2 x2s 0 0.9
rx1p x1s x1p 1k
rx1n x1s x1n 1k
rx2p x2s x2p 1k
rx2n x2s x2n 1k

* Each loop is opened at a gate with a series voltage and a shunt current probe, and the loop gain is
* taken from the two runs below (voltage run, then current run), which includes the loading of the gate.
.param vac = 1
.param iac = 0

* summer differential loop
isum_dm vdd ibdm 5u
xdm vdd 0 x1p x1n x2p x2n dmp dmn vcm ibdm pwr_on pwr_onb dm_xp dm_xn dm_gp dm_gn dm_cm dm_cm ctdsm_sum_core
vdm_p dm_gp dm_xp dc 0 ac {vac}
vdm_n dm_gn dm_xn dc 0 ac {-vac}
idm_p 0 dm_xp dc 0 ac {iac}
idm_n 0 dm_xn dc 0 ac {-iac}
xdm_comp vdd 0 dmp dmn clk pwr_on dm_q dm_qb ctdsm_comp

* summer common-mode loop
isum_cm vdd ibcm 5u
xcm vdd 0 x1p x1n x2p x2n cmp cmn vcm ibcm pwr_on pwr_onb cm_a cm_b cm_a cm_b cm_x cm_g ctdsm_sum_core
vcm_probe cm_g cm_x dc 0 ac {vac}
icm_probe 0 cm_x dc 0 ac {iac}
xcm_comp vdd 0 cmp cmn clk pwr_on cm_q cm_qb ctdsm_comp

* closed summer, x1 in the voltage run and x2 in the current run
isum_cl vdd ibcl 5u
vdd_sum vdd_sum 0 {vdd}
vcl1 x1cp x1s dc 0 ac {vac/2}
vcl1n x1cn x1s dc 0 ac {-vac/2}
vcl2 x2cp x2s dc 0 ac {iac/2}
vcl2n x2cn x2s dc 0 ac {-iac/2}
xcl vdd_sum 0 x1cp x1cn x2cp x2cn clp cln vcm ibcl pwr_on pwr_onb ctdsm_sum
xcl_comp vdd 0 clp cln clk pwr_on cl_q cl_qb ctdsm_comp

.control
* run both probes
op
print v(dmp) v(dmn) v(dm_xp) v(clp) v(cln)
let sum_ua = -i(vdd_sum)*1e6
echo "summer_supply_ua = $&sum_ua"
ac dec 20 1k 10g
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1k 10g

* summer differential loop
let v1 = ac1.v(dm_xp)
let i2 = ac2.i(vdm_p)
let tv = -v1/(v1+1)
let ti = -(1+i2)/i2
let t_dm = (tv*ti-1)/(tv+ti+2)
let t_dm_db = db(t_dm)
let t_dm_ph = 180/pi*cph(t_dm)
meas ac sum_ugf when t_dm_db=0 fall=1
meas ac sum_ph find t_dm_ph at=sum_ugf
let summer_pm_deg = 180 + sum_ph
let summer_ugf_mhz = sum_ugf/1e6
let sum_dc_db = t_dm_db[0]
echo "summer_pm_deg = $&summer_pm_deg"
echo "summer_loop_dc_db = $&sum_dc_db"
echo "summer_ugf_mhz = $&summer_ugf_mhz"

* summer common-mode loop
let v1 = ac1.v(cm_x)
let i2 = ac2.i(vcm_probe)
let tv = -v1/(v1+1)
let ti = -(1+i2)/i2
let t_cm = (tv*ti-1)/(tv+ti+2)
let t_cm_db = db(t_cm)
let t_cm_ph = 180/pi*cph(t_cm)
meas ac cm_ugf when t_cm_db=0 fall=1
meas ac cm_ph find t_cm_ph at=cm_ugf
let summer_cmfb_pm_deg = 180 + cm_ph
let summer_cmfb_ugf_mhz = cm_ugf/1e6
echo "summer_cmfb_pm_deg = $&summer_cmfb_pm_deg"
echo "summer_cmfb_ugf_mhz = $&summer_cmfb_ugf_mhz"

* closed-loop gains and bandwidth
let h1 = ac1.v(clp) - ac1.v(cln)
let h2 = ac2.v(clp) - ac2.v(cln)
let h1_db = db(h1)
let h2_db = db(h2)
let g1_v = mag(h1[0])
let g2_v = mag(h2[0])
let ratio = g2_v/g1_v
let h1_3db = h1_db[0] - 3
meas ac sum_bw when h1_db=h1_3db fall=1
let summer_bw_mhz = sum_bw/1e6
echo "summer_x1_gain = $&g1_v"
echo "summer_x2_gain = $&g2_v"
echo "summer_g2_g1 = $&ratio"
echo "summer_bw_mhz = $&summer_bw_mhz"
.endc
.end
