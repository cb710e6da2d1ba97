* loop gains of the integrators and the summer

* supply and references
vdd vdd 0 {vdd}
vref vref_src 0 1.2
vin vin_src 0 0.9

* Every loop of the open chain carries a series voltage probe and a shunt current probe at a gate.
* Each pair is excited alone, once as a voltage and once as a current, and Middlebrook's method
* combines the two runs into a loop gain that includes the loading on both sides of the break.
xopen vdd open_vinp open_vinn open_vref open_x1p open_x1n open_x2p open_x2n open_x2p open_x2n open_vcm
+ int1_cmfb_x int1_cmfb_y int2_cmfb_x int2_cmfb_y summer_x summer_xn summer_y summer_yn
+ summer_cmfb_x summer_cmfb_y
+ pwr_on pwr_onb int_rst int_rstb clk up upb dn dnb dump dumpb open_chain
rin_openp vin_src open_vinp 1k
rin_openn vin_src open_vinn 1k
rref_open vref_src open_vref 1k

* first integrator common-mode loop
vp_int1_cmfb int1_cmfb_y int1_cmfb_x dc 0 ac 0
ip_int1_cmfb 0 int1_cmfb_x dc 0 ac 0

* second integrator common-mode loop
vp_int2_cmfb int2_cmfb_y int2_cmfb_x dc 0 ac 0
ip_int2_cmfb 0 int2_cmfb_x dc 0 ac 0

* summer differential loop, both halves in antiphase
vp_summer summer_y summer_x dc 0 ac 0
ip_summer 0 summer_x dc 0 ac 0
vp_summer_n summer_yn summer_xn dc 0 ac 0 180
ip_summer_n 0 summer_xn dc 0 ac 0 180

* summer common-mode loop
vp_summer_cmfb summer_cmfb_y summer_cmfb_x dc 0 ac 0
ip_summer_cmfb 0 summer_cmfb_x dc 0 ac 0

* The closed chain holds the resonator input at vcm, because the resonator loop around both
* integrators would otherwise take away the first integrator's gain at low frequency.
xclosed vdd closed_vinp closed_vinn closed_vref closed_x1p closed_x1n closed_x2p closed_x2n
+ closed_vcm closed_vcm closed_vcm
+ pwr_on pwr_onb int_rst int_rstb clk up upb dn dnb dump dumpb closed_chain
vgain_p gain_p vin_src dc 0 ac 0.5
vgain_n gain_n vin_src dc 0 ac 0.5 180
rin_closedp gain_p closed_vinp 1k
rin_closedn gain_n closed_vinn 1k
rref_closed vref_src closed_vref 1k

* static controls, converting between pulses
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}
vclk clk 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vdump_on dump 0 {vdd}
vdump_onb dumpb 0 0

* modulator less its sequencer, every loop opened at its probe ports
.subckt open_chain vdd vinp vinn vref x1p x1n x2p x2n gres_p gres_n vcm
+ i1_out i1_in i2_out i2_in ap an gp gn cmd cms
+ pwr_on pwr_onb int_rst int_rstb clk up upb dn dnb dump dumpb
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ ctdsm_bias
xint1 vdd 0 vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb i1_out i1_in ctdsm_int1_core
xdac vdd 0 x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac
xint2 vdd 0 x1p x1n x2p x2n vcm ib_int2 int_rst int_rstb pwr_on pwr_onb i2_out i2_in ctdsm_int2_core
xgres vdd 0 gres_p gres_n x1p x1n ib_gres pwr_on pwr_onb ctdsm_gres
xsum vdd 0 x1p x1n x2p x2n vsp vsn vcm ib_sum pwr_on pwr_onb ap an gp gn cmd cms ctdsm_sum_core
xcomp vdd 0 vsp vsn clk pwr_on q qb ctdsm_comp
xloads x1p x1n x2p x2n vcm vthr vdump ib_ramp chain_loads
.ends open_chain

* modulator less its sequencer, every loop closed
.subckt closed_chain vdd vinp vinn vref x1p x1n x2p x2n gres_p gres_n vcm
+ pwr_on pwr_onb int_rst int_rstb clk up upb dn dnb dump dumpb
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ ctdsm_bias
xint1 vdd 0 vinp vinn x1p x1n vcm ib_int1 int_rst int_rstb pwr_on pwr_onb ctdsm_int1
xdac vdd 0 x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac
xint2 vdd 0 x1p x1n x2p x2n vcm ib_int2 int_rst int_rstb pwr_on pwr_onb ctdsm_int2
xgres vdd 0 gres_p gres_n x1p x1n ib_gres pwr_on pwr_onb ctdsm_gres
xsum vdd 0 x1p x1n x2p x2n vsp vsn vcm ib_sum pwr_on pwr_onb ctdsm_sum
xcomp vdd 0 vsp vsn clk pwr_on q qb ctdsm_comp
xloads x1p x1n x2p x2n vcm vthr vdump ib_ramp chain_loads
.ends closed_chain

* pulse generator inputs and wire estimates
.subckt chain_loads x1p x1n x2p x2n vcm vthr vdump ib_ramp
xramp_ref ib_ramp ramp_mid 0 sky130_fd_pr__res_high_po_0p35 l=54
xramp_diode ramp_mid ramp_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cthr vthr 0 10f
cw_x1p x1p 0 30f
cw_x1n x1n 0 30f
cw_x2p x2p 0 20f
cw_x2n x2n 0 20f
cw_vcm vcm 0 30f
cw_vdump vdump 0 20f
.ends chain_loads

.control
save int1_cmfb_x int2_cmfb_x summer_x summer_cmfb_x closed_x1p closed_x1n
+ vp_int1_cmfb#branch vp_int2_cmfb#branch vp_summer#branch vp_summer_cmfb#branch

* open each loop in turn, voltage run then current run
* The differential summer loop also excites the probes of its second half.
foreach loop int1_cmfb int2_cmfb summer summer_cmfb
  echo "opening loop $loop"
  strcmp unlike_summer "$loop" "summer"
  alter @vp_{$loop}[acmag] = 1
  if $unlike_summer = 0
    alter @vp_summer_n[acmag] = 1
  end
  ac dec 20 0.01 10g
  set voltage_run = $curplot
  alter @vp_{$loop}[acmag] = 0
  alter @ip_{$loop}[acmag] = 1
  if $unlike_summer = 0
    alter @vp_summer_n[acmag] = 0
    alter @ip_summer_n[acmag] = 1
  end
  ac dec 20 0.01 10g
  alter @ip_{$loop}[acmag] = 0
  if $unlike_summer = 0
    alter @ip_summer_n[acmag] = 0
  end

  * combine both runs into the loop gain
  let v_return = {$voltage_run}.v({$loop}_x)
  let i_load = i(vp_{$loop})
  let t_voltage = -v_return/(v_return + 1)
  let t_current = -(1 + i_load)/i_load
  let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)

  * find the first fall through 0 dB, interpolated in log frequency
  let points = length(gain_db)
  let above = gain_db ge 0
  let falls = above[0,points-2]*(1 - above[1,points-1])
  let first = vecmin(vector(points-1) + 1e9*(1 - falls))
  if first < 1e9
    let share = gain_db[first]/(gain_db[first] - gain_db[first+1])
    let phase_ugf = phase_deg[first] + share*(phase_deg[first+1] - phase_deg[first])
    let pm = 180 + phase_ugf
    echo "{$loop}_pm_deg = $&pm"
  else
    echo "loop $loop never falls through unity gain"
  end
end

* first integrator gain at 0.01 Hz, 1 V differential input
let gain = mag(v(closed_x1p) - v(closed_x1n))
let int1_dc_gain_db = db(gain[0])
echo "int1_dc_gain_db = $&int1_dc_gain_db"
.endc
.end
