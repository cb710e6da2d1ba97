* ctdsm DAC charge per pulse against clock period and duty cycle
.include circuits/ctdsm_core.spice
.include circuits/ctdsm_bias.spice

.param period=97.66n duty=0.5

* supply, reference and static controls
vdd vdd 0 {vdd}
vref_source vref_src 0 1.2
rref vref_src vref 1k
von pwr_on 0 {vdd}
vonb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* input at the common mode through its source impedance
vin_source vin_src 0 0.9
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* first integrator outputs held at the common mode
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p {duty*period-200p} {period})
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, a toggle flop so that up and dn pulses alternate
vstart start 0 pwl(0 0 5n 0 5.2n {vdd})
xflop_q clk qb start 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

* drawn core fed by the bias
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb ctdsm_core
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias

* stand-ins for the bias inputs of the other blocks
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_gres ib_gres ib_gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_sum ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates between the bias and the core
cw_vcm vcm 0 30f
cw_vthr vthr 0 10f
cw_vdump vdump 0 20f
cw_ib_int1 ib_int1 0 10f
cw_ib_dac ib_dac 0 10f
cw_ib_ramp ib_ramp 0 10f

.csparam half={vdd/2}

* Tighten reltol, because at the default the step control leaves about 0.15% of noise on the charge
* of a pulse, a third of the limit.
.option reltol=3e-4
.tran 20p 580n 0 100p
.control
save v(clk) v(xcore.up) v(xcore.dn) i(vx1p) i(vx1n) v(xcore.xpulse.reset_b) v(xcore.xpulse.delay_clock)

* list the runs, nominal period, 0.9 and 1.1 times it, then 40% and 60% duty
compose periods values 97.66n 87.894n 107.426n 97.66n 97.66n
compose duties values 0.5 0.5 0.5 0.4 0.6
compose charge values 0 0 0 0 0
compose pulse_end values 0 0
let missing = 0
let narrowest = 1
let run_index = 0
while run_index < 5
  let period_now = periods[run_index]
  let duty_now = duties[run_index]
  alterparam period = $&period_now
  alterparam duty = $&duty_now
  reset
  echo "run $&run_index at period $&period_now s and duty $&duty_now"
  run

  * take four cycles, two up and two down pulses, after the first
  * The bench starts from an operating point with pwr_on high, where the pulse latch may settle set and
  * cut the first cycle's pulse short. On the chip pwr_on rises with the latch held clear.
  meas tran edge2 when v(clk)=half rise=2
  meas tran edge3 when v(clk)=half rise=3
  meas tran edge4 when v(clk)=half rise=4
  meas tran edge5 when v(clk)=half rise=5
  meas tran edge6 when v(clk)=half rise=6
  compose edges values $&edge2 $&edge3 $&edge4 $&edge5 $&edge6
  let injected = (i(vx1n) - i(vx1p))/2
  let charge_sum = 0
  let cycle = 0
  while cycle < 4
    let start_now = edges[cycle]
    let stop_now = edges[cycle + 1]
    meas tran q_cycle integ injected from=$&start_now to=$&stop_now
    let charge_sum = charge_sum + abs(q_cycle)

    * count the pulse of this cycle
    * A failed measure keeps its old value, so each is preset to a time after the cycle.
    let up_rise = stop_now + 1
    let dn_rise = stop_now + 1
    meas tran up_rise when v(xcore.up)=half rise=1 td=$&start_now
    meas tran dn_rise when v(xcore.dn)=half rise=1 td=$&start_now
    if min(up_rise, dn_rise) gt stop_now
      let missing = missing + 1
    end

    * time the self-timed clear at RESET_B and the set pulse at CLK of the latch
    let clear_fall = stop_now + 1
    let clear_rise = stop_now + 1
    let set_rise = stop_now + 1
    let set_fall = stop_now + 1
    meas tran clear_fall when v(xcore.xpulse.reset_b)=half fall=1 td=$&start_now
    meas tran clear_rise when v(xcore.xpulse.reset_b)=half rise=1 td=$&clear_fall
    meas tran set_rise when v(xcore.xpulse.delay_clock)=half rise=1 td=$&start_now
    meas tran set_fall when v(xcore.xpulse.delay_clock)=half fall=1 td=$&set_rise
    if clear_rise gt stop_now
      let missing = missing + 1
    else
      let narrowest = min(narrowest, clear_rise - clear_fall)
    end
    if set_fall gt stop_now
      let missing = missing + 1
    else
      let narrowest = min(narrowest, set_fall - set_rise)
    end
    let cycle = cycle + 1
  end
  let charge_now = charge_sum/4
  let charge[run_index] = charge_now
  echo "run $&run_index charge per pulse $&charge_now C"

  * time the end of the third measured pulse to the next edge at the short period
  if run_index eq 1
    let drive = v(xcore.up) + v(xcore.dn)
    meas tran pulse_fall when drive=half fall=1 td=$&edge4
    let pulse_end[0] = edge5 - pulse_fall
  end
  destroy all
  let run_index = run_index + 1
end

* The figures stay unprinted when a pulse or a latch edge is missing, so that every row fails.
echo "missing_events = $&missing"
if missing eq 0
  let period_shift = 100*max(abs(charge[1]/charge[0] - 1), abs(charge[2]/charge[0] - 1))
  let duty_shift = 100*max(abs(charge[3]/charge[0] - 1), abs(charge[4]/charge[0] - 1))
  let pulse_end_ns = pulse_end[0]*1e9
  let charge_pc = charge[0]*1e12
  let latch_pulse_ns = narrowest*1e9
  let latch_pulse_ratio = latch_pulse_ns/0.84
  echo "charge_shift_pct = $&period_shift"
  echo "duty_shift_pct = $&duty_shift"
  echo "pulse_end_ns = $&pulse_end_ns"
  echo "charge_pc = $&charge_pc"
  echo "latch_pulse_ns = $&latch_pulse_ns"
  echo "latch_pulse_ratio = $&latch_pulse_ratio"
end
.endc
.end
