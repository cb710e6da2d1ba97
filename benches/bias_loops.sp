* loop gains of the bias amplifiers

.include circuits/ctdsm_core.spice

* supply and references
vdd vdd 0 {vdd}
vref vref_src 0 1.2
vin vin_src 0 0.9
rref vref_src vref 1k
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* Every loop carries a series voltage probe and a shunt current probe at a gate. Each pair is excited
* alone, once as a voltage and once as a current, and Middlebrook's method combines the two runs into
* a loop gain that includes the loading on both sides of the break.
xbias vdd 0 vref pwr_on pwr_onb vcm vthr ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ dump_x dump_y dacref_x dacref_y ctdsm_bias_core

* reference amplifier of the DAC, first integrator and ramp currents
vp_dacref dacref_y dacref_x dc 0 ac 0
ip_dacref 0 dacref_x dc 0 ac 0

* dump buffer
vp_dump dump_y dump_x dc 0 ac 0
ip_dump 0 dump_x dc 0 ac 0

* blocks fed by the open bias
xopen_load vdd vinp vinn vcm vthr dump_x ib_int1 ib_int2 ib_gres ib_sum open_dac ib_ramp
+ int_rst int_rstb pwr_on pwr_onb clk bias_loads
vm_open_dac ib_dac open_dac 0

* closed copy, to show that the probes leave the operating point alone
xclosed vdd 0 vref pwr_on pwr_onb int_rst closed_vcm closed_vthr closed_vdump closed_int1 closed_int2
+ closed_gres closed_sum closed_ib_dac closed_ramp ctdsm_bias
xclosed_load vdd vinp vinn closed_vcm closed_vthr closed_vdump closed_int1 closed_int2 closed_gres closed_sum
+ closed_dac closed_ramp int_rst int_rstb pwr_on pwr_onb clk bias_loads
vm_closed_dac closed_ib_dac closed_dac 0

* blocks fed by the bias, converting between pulses
.subckt bias_loads vdd vinp vinn vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp
+ int_rst int_rstb pwr_on pwr_onb clk
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb ctdsm_core
xint2 vdd 0 x1p x1n x2p x2n vcm ib_int2 int_rst int_rstb pwr_on pwr_onb ctdsm_int2
xgres vdd 0 vcm vcm x1p x1n ib_gres pwr_on pwr_onb ctdsm_gres
xsum vdd 0 x1p x1n x2p x2n vsp vsn vcm ib_sum pwr_on pwr_onb ctdsm_sum
xcomp vdd 0 vsp vsn clk pwr_on q qb ctdsm_comp
cw_vcm vcm 0 30f
cw_vthr vthr 0 10f
cw_vdump vdump 0 20f
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
.ends bias_loads

* static controls
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}
vclk clk 0 0

.control
save dump_x dacref_x vp_dump#branch vp_dacref#branch vm_open_dac#branch vm_closed_dac#branch

* compare the open bias with the closed one
op
let probe_shift = 100*(i(vm_open_dac)/i(vm_closed_dac) - 1)
let ib_dac_ua = i(vm_closed_dac)*1e6
echo "ib_dac_ua = $&ib_dac_ua"
echo "probe_shift_pct = $&probe_shift"

* open each loop in turn, voltage run then current run
foreach loop dacref dump
  echo "opening loop $loop"
  alter @vp_{$loop}[acmag] = 1
  ac dec 20 1 10g
  set voltage_run = $curplot
  alter @vp_{$loop}[acmag] = 0
  alter @ip_{$loop}[acmag] = 1
  ac dec 20 1 10g
  alter @ip_{$loop}[acmag] = 0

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
    let dc_gain = gain_db[0]
    echo "{$loop}_pm_deg = $&pm"
    echo "{$loop}_dc_gain_db = $&dc_gain"
  else
    echo "loop $loop never falls through unity gain"
  end
end
.endc
.end
